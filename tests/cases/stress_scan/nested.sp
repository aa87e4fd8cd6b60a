* Stress scan case of nested subcircuits
.param supply=5
.include "cells/gates.spice"

Vdd vdd 0 {supply}
Vin in 0 pulse(0 {supply} 1u 0.1u 0.1u 2u 5u)
Xbuf in mid vdd 0 buffer w=2
XINV2 mid
+ out vdd gnd inv
* a device straight on the top level, its body on ground
Xn1 out in tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rtail tail 0 10k

.control
tran 0.1u 10u
x this control line is no instance
.endc
.end
