* Bootstrap driver of a flip switch
.subckt flip_driver G S BOOT CLK VRECT_A VSUB PB NB
* boot capacitor, charged from VRECT_A while F is low
*
* F is set while the switch is on and cleared only once S has come down to
* ground, where the element on S holds it. The boot capacitor so neither returns
* its charge to VRECT_A while S sits high nor takes charge while S is still
* falling during the other switch's flip, when its charge current would drag
* the common mode of the floating transducer. A charger gated by the switch
* alone emptied the boot capacitor every half cycle, and the driver, powered up
* again at a fraction of a volt, let leakage turn the switch on at 125 C.
XCB BOOT S sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=20
XCF BOOT F VRECT_A BOOT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
* charge flag, set while the switch is on and cleared once S is at ground
*
* The clearing device is a bias unit with its source on S, so it conducts only
* while S is within a few tens of mV of ground. Its cascode keeps it below
* VRECT_A, a junction holds the node between them below VRECT_A + 0.6 V, and F
* keeps its state on 0.2 pF between events.
XFP F H BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XFC F VRECT_A FC VSUB sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
XFN FC NB S VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=4 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XFJ FC VRECT_A VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XFK F S sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* gate held at S by a half latch
*
* The gate's own inverter keeps the hold device on while the gate is low, which
* is the only state that holds without a pulse. The gate stays high on its own
* capacitance for the 45 us of a clock pulse, so the driver has no latch that
* could power up on.
XHP H G BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHN H G S S sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHO G H S S sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* set mirror, about a hundred times the set current into the gate
*
* The weak pull-up, off once the gate is high, holds the mirror off between
* set pulses. Without it the mirror leaked about 20 nA from the boot capacitor
* at 125 C.
XZD Z Z BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XZP Z G BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XZM G Z BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=4 ad=2.85 as=2.85 pd=20.57 ps=20.57
* reset mirror into the gate pull-down
XWD W W BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XWM RS W BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
XRN RS BOOT S S sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRO G RS S S sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.14 as=1.14 pd=8.57 ps=8.57
* set and reset pulses from the clock edges
*
* D is the clock delayed by about 1.5 us. The set pulse is the clock while D is
* still low and the reset pulse is D while the clock is already low, each made
* by an inverter that the other signal supplies, so neither pulse depends on
* VRECT_A. Each pulse current runs through its mirror's diode from the boot
* capacitor, and in the end from S. A long set device holds the set current to
* a few uA without the bias, which does not run at 1.3 V of VRECT_A, and the
* reset pulse, which comes while S is free of its element, is held to the
* charge that 2 pF takes up. The clock empties that capacitor during each
* pulse, so the reset does not wait for the bias either.
XRD CLK D VSUB sky130_fd_pr__res_xhigh_po_0p35 L=120
XCD VSUB D VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 m=2 ad=5.7 as=5.7 pd=40.57 ps=40.57
XSP SP D CLK CLK sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSN SP D VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSH SP NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRP RP CLK D D sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRN2 RP CLK VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRH RP NB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSI SC SP VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRI RC RP CR VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCR CR VSUB sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XBR CR CLK VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* cascodes into the boot domain
*
* Their gates sit at VRECT_A or above, so no device between the ground and boot
* domains sees more than the boot node's height above VRECT_A. Between pulses a
* weak pull-up holds each cascode's source at VRECT_A, which turns the cascode
* off, where a floating source drifted above 10 V in the transient. The
* pull-up's gate sits on NB rather than ground, because the clock edge kicks
* the source up to 0.9 V above VRECT_A through the pulse device's gate.
XSC Z VRECT_A SC VSUB sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
XRC W CG RC VSUB sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
XSU SC NB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRU RC NB VRECT_A VRECT_A sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* reset cascode gate at the higher of VRECT_A and D
*
* The reset then passes its current at any VRECT_A, down to 0 V, where a gate
* at VRECT_A alone would leave the switch on after a pulse that the set still
* drove. D is at the full clock level during the reset pulse, and the boot node
* is low whenever VRECT_A is, so the cascode stays inside its rating.
XGA CG D VRECT_A CG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XGD CG VRECT_A D CG sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends
