* MDDE latch loop, opened
.param vdd=5.0

.include ../cells/mdde_gates.spice

* latch of the study's fourth candidate, with the keeper input K on its own pin
*
* The gate G carries its DC loads: the set device held off, the pull-off and
* the series diode with the release inactive, and the hold device. The P-type
* side has the same loads mirrored.
.subckt former_latch_n G GB K VDD VSS
XSET G VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XI5P GB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=0.5
XI5N GB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
XKP G K VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XKN G K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
XDS G G P VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XPO P VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XHO VSS VDD G G sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
.ends
.subckt former_latch_p G GB K VDD VSS
XSET G VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XI5P GB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XI5N GB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
XKP G K VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XKN G K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
XPO Q VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XDS G G Q Q sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XHO G VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
.ends

* supply and the four opened loops, all driven from one sweep
Vdd vdd 0 {vdd}
Vloop loop 0 0
Xn_former n_former_inner n_former loop vdd 0 former_latch_n
Xp_former p_former_inner p_former loop vdd 0 former_latch_p
Xn 0 0 n_new n_new_inner loop vdd 0 mdde_latch_nor
Xp vdd vdd p_new_inner p_new loop vdd 0 mdde_latch_nand

* latch drivers as loads
Xn_driver n_new n_new_drive vdd 0 mdde_inv
Xp_driver p_new p_new_drive vdd 0 mdde_inv

.csparam vdd={vdd}

.control
set num_threads=1
option reltol=1e-5

* sweep the opened input a little past both rails
let low = -0.2
let high = vdd + 0.2
dc vloop $&low $&high 0.5m

* count the points where the returned voltage equals the one applied, and read
* the loop gain and the other latch node at the middle one, and the larger gain
* of the outer two
foreach loop n_former p_former n_new p_new
  let returned = v($loop)
  let excess = returned - v(loop)
  let gain = deriv(returned)
  let above = excess gt 0
  let last = length(above) - 1
  let change = abs(above[1,last] - above[0,last - 1])
  let crossings = mean(change) * length(change)
  meas dc saddle when excess=0 cross=2
  meas dc saddle_gain find gain when excess=0 cross=2
  meas dc saddle_inner find v({$loop}_inner) when excess=0 cross=2
  meas dc low_gain find gain when excess=0 cross=1
  meas dc high_gain find gain when excess=0 cross=last
  let stable_gain = max(abs(low_gain), abs(high_gain))
  echo "{$loop}_crossings = $&crossings"
  echo "{$loop}_saddle_v = $&saddle"
  echo "{$loop}_saddle_gain = $&saddle_gain"
  echo "{$loop}_saddle_inner_v = $&saddle_inner"
  echo "{$loop}_stable_gain = $&stable_gain"
end
.endc
.end
