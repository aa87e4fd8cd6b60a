* MDDE sensing and drop at DC
.param vdd=5.0
.param ip=600u

.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice

* supply and bias
Vsupply supply 0 {vdd}
Vsense_n supply sense_n 0
Vsense_p supply sense_p 0
Vbias supply bias 0
Vclk clk 0 0
Xbias bias 0 pb nb mdde_bias

* elements driven by their forward voltage
Vn 0 xn pwl(0 -0.02 0.1m -0.02 1.1m 0.4 5.1m -0.02)
Xn xn 0 0 sense_n clk pb mdde_n
Vrail rail 0 {vdd}
Vp xp rail pwl(0 -0.02 0.1m -0.02 1.1m 0.4 5.1m -0.02)
Xp xp rail 0 sense_p clk nb mdde_p

* junctions in parallel with the elements, each on its own ammeter
*
* The cold-start junction and the main drains are drawn as the drains of devices
* held off, with the element's own junction sizes. The deep n-well is that of a
* flip switch of about 60 um by 60 um.
Vj j 0 0
Vj_cold j j_cold 0
Xj_cold 0 j_cold j_cold j_cold sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=100 pd=40 as=0 ps=0
Vj_ndrain j j_ndrain 0
Xj_ndrain 0 j_ndrain j_ndrain j_ndrain sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=10 pd=44 as=0 ps=0
Vj_dnw j j_dnw 0
Xj_dnw j_dnw 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=240
Vj_pdrain j j_pdrain 0
Xj_pdrain j_pdrain 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=30 pd=126 as=0 ps=0

.csparam ip={ip}
.csparam vdd={vdd}

.control
set num_threads=1
option reltol=1e-4
let ipneg = -ip

* sweep the junctions to the peak current
dc vj 0.1 1.2 1m
meas dc cold find v(j) when i(vj_cold)=$&ip rise=1
set cold = "$&cold"
meas dc ndrain find v(j) when i(vj_ndrain)=$&ip rise=1
set ndrain = "$&ndrain"
meas dc dnw find v(j) when i(vj_dnw)=$&ip rise=1
set dnw = "$&dnw"
meas dc pdrain find v(j) when i(vj_pdrain)=$&ip rise=1
set pdrain = "$&pdrain"

* ramp each element from reverse to 400 mV forward and slowly back
*
* A slow transient keeps the latch state, which a DC sweep may lose when the
* set comparator lets go. The way back takes 4 ms, so that the release reads
* within about 1 mV of its static value.
tran 0.05u 5.2m
let vfp = v(xp) - v(rail)
meas tran n_on find v(xn) when v(xn.g)=2.5 rise=1
set n_on = "$&n_on"
meas tran p_on find vfp when v(xp.g)=2.5 fall=1
set p_on = "$&p_on"
meas tran n_drop find v(xn) when i(vn)=$&ipneg td=1.1m rise=1
set n_drop = "$&n_drop"
meas tran p_drop find vfp when i(vp)=$&ipneg td=1.1m rise=1
set p_drop = "$&p_drop"
meas tran n_release find v(xn) when v(xn.g)=2.5 td=1.1m fall=1
set n_release = "$&n_release"
meas tran p_release find vfp when v(xp.g)=2.5 td=1.1m rise=1
set p_release = "$&p_release"
meas tran n_idle avg i(vsense_n) from=0.05m to=0.1m
set n_idle = "$&n_idle"
meas tran p_idle avg i(vsense_p) from=0.05m to=0.1m
set p_idle = "$&p_idle"
meas tran n_busy find i(vsense_n) when i(vn)=$&ipneg td=1.1m rise=1
set n_busy = "$&n_busy"
meas tran p_busy find i(vsense_p) when i(vp)=$&ipneg td=1.1m rise=1
set p_busy = "$&p_busy"
meas tran bias avg i(vbias) from=0.05m to=0.1m
set bias = "$&bias"
meas tran p_rail avg i(vrail) from=0.05m to=0.1m
set p_rail = "$&p_rail"

* print the figures, forward voltages positive
let n_junction = min($cold, min($ndrain, $dnw))
let p_junction = min($cold, $pdrain)
let n_on_mv = -$n_on * 1000
let p_on_mv = $p_on * 1000
let n_margin = n_junction * 1000 - n_on_mv
let p_margin = p_junction * 1000 - p_on_mv
let margin = min(n_margin, p_margin)
let n_drop_mv = -$n_drop * 1000
let p_drop_mv = $p_drop * 1000
let n_release_mv = -$n_release * 1000
let p_release_mv = $p_release * 1000
let cold_mv = $cold * 1000
let ndrain_mv = $ndrain * 1000
let dnw_mv = $dnw * 1000
let pdrain_mv = $pdrain * 1000
let sense_ua = max(max($n_idle, $n_busy), max($p_idle, $p_busy)) * 1e6
let bias_ua = $bias * 1e6
echo "n_on_mv = $&n_on_mv"
echo "p_on_mv = $&p_on_mv"
echo "n_release_mv = $&n_release_mv"
echo "p_release_mv = $&p_release_mv"
echo "cold_junction_mv = $&cold_mv"
echo "n_drain_junction_mv = $&ndrain_mv"
echo "deep_nwell_mv = $&dnw_mv"
echo "p_drain_junction_mv = $&pdrain_mv"
echo "n_sense_margin_mv = $&n_margin"
echo "p_sense_margin_mv = $&p_margin"
echo "sense_margin_mv = $&margin"
echo "n_drop_mv = $&n_drop_mv"
echo "p_drop_mv = $&p_drop_mv"
echo "sense_current_ua = $&sense_ua"
echo "bias_current_ua = $&bias_ua"
let n_idle_ua = $n_idle * 1e6
let n_busy_ua = $n_busy * 1e6
let p_idle_ua = $p_idle * 1e6
let p_busy_ua = $p_busy * 1e6
echo "n_idle_ua = $&n_idle_ua"
echo "n_busy_ua = $&n_busy_ua"
echo "p_idle_ua = $&p_idle_ua"
echo "p_busy_ua = $&p_busy_ua"
let p_rail_ua = -$p_rail * 1e6
echo "p_rail_idle_ua = $&p_rail_ua"
.endc
.end
