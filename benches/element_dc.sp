* MDDE element drop, turn-on and release
.param vdd=5.0
.param ip=600u
.param max_step=0.5u

* supply, rail and clock
Vsupply vrect_a 0 {vdd}
Vrail vrect 0 {vdd}
Vclk clk 0 pwl(0 {vdd} {settle} {vdd} {settle + 10n} 0)

* elements driven by their forward voltage
*
* The clock holds both latches reset until the ramp has passed the release
* trip. The ramp rises slowly through every turn-on voltage, falls in 2 us to
* 30 mV, passing 600 uA while the set comparator still holds its output, and
* crosses the release slowly.
.param settle=10u start=20u rise=300u fall=2u tail=250u
.param vstart=0.06 vtop=0.45 vknee=0.03 vlow=-0.02
.param top={start + rise} knee={top + fall} finish={knee + tail}
Vforward_n 0 x_n pwl(0 {vstart} {start} {vstart} {top} {vtop} {knee} {vknee} {finish} {vlow})
Xn x_n 0 0 vrect_a clk mdde_n_test
Vforward_p x_p vrect pwl(0 {vstart} {start} {vstart} {top} {vtop} {knee} {vknee} {finish} {vlow})
Xp x_p vrect 0 vrect_a clk mdde_p_test

* hold the step near 5 ns where a latch input lets go
*
* A latch whose reset or set input falls inside a long step can settle in the
* wrong state, and the truncation error does not see it. In a window after the
* clock edge and one from the end of the fall, this source drives a sine into
* a capacitor, whose truncation error then sets the step. Fine steps during
* the fall itself, and a train of breakpoints, stalled the integration.
.param mark_freq=10meg hold=3.3u
.param reset_from={floor((settle - 0.2u) * mark_freq) / mark_freq}
.param reset_to={reset_from + floor(1u * mark_freq) / mark_freq}
.param set_from={floor((knee - 0.3u) * mark_freq) / mark_freq}
.param set_to={set_from + floor(hold * mark_freq) / mark_freq}
Bmark mark 0 v = ((time > {reset_from} && time < {reset_to}) || (time > {set_from} && time < {set_to}))
+ ? sin(2 * pi * {mark_freq} * time) : 0
Cmark mark 0 1p

* deep n-well of the flip switch on each terminal
*
* The 1 ohm stands for the well's spreading resistance. Wired straight to a
* 0 V source, the kit's diode returned its current in steps of about 0.24 mA.
Rdnw_n x_n dnw_n 1
Xdnw_n 0 dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=240
Rdnw_p x_p dnw_p 1
Xdnw_p 0 dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=240

* vertical PNPs of the P-type's p+ on X
*
* The main drain's base is the switched well, taken as VRECT where it sits
* while the main conducts.
Xq_drain 0 vrect x_p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=3
Xq_sense 0 vrect_a x_p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1

.csparam vdd={vdd}
.csparam ip={ip}
.csparam max_step={max_step}
.csparam start={start}
.csparam top={top}
.csparam knee={knee}
.csparam finish={finish}

.control
set num_threads=1
* integrate with trap and a charge tolerance below a logic node's
*
* A logic node holds a few fC, under the default chgtol of 10 fC. The gear
* method stalled at fine steps at -40 C.
option reltol=1e-4 chgtol=1e-17
option method=trap

* sweep the junctions with the supply, rail and clock at 0 V
*
* The rail follows the supply down, because the P-type's reference source on
* VRECT sits in a well on VRECT_A. The sweep is coarse, and the current is
* read on its logarithm, which a junction makes a straight line in voltage.
alter vsupply dc = 0
alter vrail dc = 0
alter vclk dc = 0
let ln_ip = ln(ip)
dc vforward_n 0.3 0.9 20m
let vf_n = -v(x_n)
let ln_if_n = ln(abs(i(vforward_n)) + 1e-18)
meas dc n_junction_v find vf_n when ln_if_n=$&ln_ip cross=1
let n_junction_mv = n_junction_v * 1000
set n_junction_mv = "$&n_junction_mv"
dc vforward_p 0.3 0.9 20m
let vf_p = v(x_p) - v(vrect)
let ln_if_p = ln(abs(i(vforward_p)) + 1e-18)
meas dc p_junction_v find vf_p when ln_if_p=$&ln_ip cross=1
let p_junction_mv = p_junction_v * 1000
set p_junction_mv = "$&p_junction_mv"

* ramp both elements with the supply up
alter vsupply dc = $&vdd
alter vrail dc = $&vdd
alter vclk dc = $&vdd
tran 0.1u $&finish 0 $&max_step
let vf_n = -v(x_n)
let vf_p = v(x_p) - v(vrect)
let if_n = -i(vforward_n)
let if_p = -i(vforward_p)
let ia_n = abs(if_n)
let ia_p = abs(if_p)
let ion = ip / 10
let irelease = ip / 100

* turn-on where the terminal current first reaches a tenth of ip
*
* Junction current stays far below that until the main conducts, and a
* junction that takes it first reads as a margin of 60 to 80 mV, which fails.
meas tran n_on_v find vf_n when if_n=$&ion rise=1 td=$&start
meas tran p_on_v find vf_p when if_p=$&ion rise=1 td=$&start

* drop at ip on the fall, the gate long settled
meas tran n_drop_v find vf_n when if_n=$&ip fall=1 td=$&top
meas tran p_drop_v find vf_p when if_p=$&ip fall=1 td=$&top

* release where the terminal current last falls below a hundredth of ip
*
* The main current follows the forward voltage through zero, so the last
* fall of its magnitude is the release on either side of zero.
meas tran n_release_v find vf_n when ia_n=$&irelease fall=last td=$&knee
meas tran p_release_v find vf_p when ia_p=$&irelease fall=last td=$&knee

* print the figures in mV forward
*
* The mismatch row reads the P-type's release. Over 40 samples at tt 27 C its
* spread was twice the N-type's on the schematics and about the same after
* extraction.
let n_drop_mv = n_drop_v * 1000
let p_drop_mv = p_drop_v * 1000
let n_on_mv = n_on_v * 1000
let p_on_mv = p_on_v * 1000
let n_release_mv = n_release_v * 1000
let p_release_mv = p_release_v * 1000
let drop_mv = max(n_drop_mv, p_drop_mv)
let sense_margin_mv = min($n_junction_mv - n_on_mv, $p_junction_mv - p_on_mv)
echo "n_drop_mv = $&n_drop_mv"
echo "p_drop_mv = $&p_drop_mv"
echo "n_on_mv = $&n_on_mv"
echo "p_on_mv = $&p_on_mv"
echo "n_junction_mv = $n_junction_mv"
echo "p_junction_mv = $p_junction_mv"
echo "n_release_mv = $&n_release_mv"
echo "p_release_mv = $&p_release_mv"
echo "drop_mv = $&drop_mv"
echo "sense_margin_mv = $&sense_margin_mv"
echo "release_mv = $&p_release_mv"
.endc
.end
