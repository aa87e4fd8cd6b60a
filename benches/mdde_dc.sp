* MDDE bridge sensing and drop at its terminals
.param vdd=5.0
.param ip=600u
.param max_step=0.5u

.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include ../cells/flip_driver.spice
.include ../cells/mdde_bridge.spice
.include transducer.inc

* supply, rails and clocks
*
* Both clocks are high at the operating point, which holds the elements
* released, and fall together, which resets both drivers without a flip.
.param settle=10u
Vsupply vrect_a 0 {vdd}
Vrail_p vrect_p 0 {vdd}
Vrail_n vrect_n 0 {vdd}
Vss_p vss_p 0 0
Vss_n vss_n 0 0
Vclamp vss_c 0 0
Vclk_a clk_a 0 pwl(0 {vdd} {settle} {vdd} {settle + 10n} 0)
Vclk_b clk_b 0 pwl(0 {vdd} {settle} {vdd} {settle + 10n} 0)

* bridge with the inductor and the pad capacitors of LX and LY
Xbridge vp vn lx ly vrect_p vrect_n vss_p vss_n 0 vrect_a vss_c clk_a clk_b mdde_bridge
Xinductor lx ly flip_inductor
Clx lx 0 10p
Cly ly 0 10p

* junction devices that extraction leaves out
.include bridge_parasitics.inc

* terminals driven by the forward voltage of one element each
*
* The first phase ramps the P-type element on VP and the N-type on VN, the
* second the N-type on VP and the P-type on VN. Each ramp rises slowly through
* every turn-on voltage, falls in 2 us to 30 mV, passing 600 uA while the set
* comparator still holds its output, and crosses the release slowly. The second
* phase starts 20 mV reverse, where the release comparators reset the latches
* that the clock reset in the first.
.param start=20u rise=300u fall=2u tail=250u gap=20u
.param vstart=0.06 vtop=0.45 vknee=0.03 vlow=-0.02
.param top={start + rise} knee={top + fall} finish={knee + tail}
.param shift={finish + gap} jump={shift + settle}
.param start2={shift + start} top2={shift + top} knee2={shift + knee} finish2={shift + finish}
Vdrive_p vp 0 pwl(0 {vdd + vstart} {start} {vdd + vstart} {top} {vdd + vtop} {knee} {vdd + vknee}
+ {finish} {vdd + vlow} {finish + 10u} {-vlow} {jump} {-vlow} {jump + 1u} {-vstart}
+ {start2} {-vstart} {top2} {-vtop} {knee2} {-vknee} {finish2} {-vlow})
Vdrive_n vn 0 pwl(0 {-vstart} {start} {-vstart} {top} {-vtop} {knee} {-vknee}
+ {finish} {-vlow} {finish + 10u} {vdd + vlow} {jump} {vdd + vlow} {jump + 1u} {vdd + vstart}
+ {start2} {vdd + vstart} {top2} {vdd + vtop} {knee2} {vdd + vknee} {finish2} {vdd + vlow})

* hold the step near 5 ns where a latch input lets go
*
* A latch whose reset or set input falls inside a long step can settle in the
* wrong state, and the truncation error does not see it. In a window after each
* reset and one from the end of each fall, this source drives a sine into a
* capacitor, whose truncation error then sets the step.
.param mark_freq=10meg hold=3.3u
.param reset_from={floor((settle - 0.2u) * mark_freq) / mark_freq}
.param reset_to={reset_from + floor(1u * mark_freq) / mark_freq}
.param set_from={floor((knee - 0.3u) * mark_freq) / mark_freq}
.param set_to={set_from + floor(hold * mark_freq) / mark_freq}
.param reset2_from={floor((jump - 0.2u) * mark_freq) / mark_freq}
.param reset2_to={reset2_from + floor(2u * mark_freq) / mark_freq}
.param set2_from={floor((knee2 - 0.3u) * mark_freq) / mark_freq}
.param set2_to={set2_from + floor(hold * mark_freq) / mark_freq}
Bmark mark 0 v = ((time > {reset_from} && time < {reset_to}) || (time > {set_from} && time < {set_to})
+ || (time > {reset2_from} && time < {reset2_to}) || (time > {set2_from} && time < {set2_to}))
+ ? sin(2 * pi * {mark_freq} * time) : 0
Cmark mark 0 1p

.csparam vdd={vdd}
.csparam ip={ip}
.csparam max_step={max_step}
.csparam start={start}
.csparam top={top}
.csparam knee={knee}
.csparam finish={finish}
.csparam start2={start2}
.csparam top2={top2}
.csparam knee2={knee2}
.csparam finish2={finish2}

.control
set num_threads=1
* integrate with gear and a charge tolerance below a logic node's
*
* A logic node holds a few fC, under the default chgtol of 10 fC. With the
* trapezoidal rule the latch of the P-type element on VN set itself at ss 125 C
* as its reset let go at the start of the second phase, with no set input.
option reltol=1e-4 chgtol=1e-17
option method=gear

* sweep the junctions on each terminal with the supply, rails and clocks at 0 V
*
* With VRECT_A at 0 V the mains are held off, so the terminal current is that of
* the junctions in parallel with the element. The current is read on its
* logarithm, which a junction makes a straight line in voltage.
alter vsupply dc = 0
alter vrail_p dc = 0
alter vrail_n dc = 0
let ln_ip = ln(ip)
set junction_missing = 0
dc vdrive_p 0.3 1.0 20m
let ln_i = ln(abs(i(vdrive_p)) + 1e-18)
let j_pp = 1e30
set missing_pp = 0
meas dc j_pp find v(vp) when ln_i=$&ln_ip cross=1
let j_pp_mv = j_pp * 1000
set j_pp_mv = "$&j_pp_mv"
if j_pp > 1e29
  set junction_missing = 1
  set missing_pp = 1
  set j_pp_mv = "not reached in the sweep"
end
dc vdrive_p -0.3 -1.0 -20m
let ln_i = ln(abs(i(vdrive_p)) + 1e-18)
let j_np = 1e30
set missing_np = 0
meas dc j_np find v(vp) when ln_i=$&ln_ip cross=1
let j_np_mv = -j_np * 1000
set j_np_mv = "$&j_np_mv"
if j_np > 1e29
  set junction_missing = 1
  set missing_np = 1
  set j_np_mv = "not reached in the sweep"
end
dc vdrive_n 0.3 1.0 20m
let ln_i = ln(abs(i(vdrive_n)) + 1e-18)
let j_pn = 1e30
set missing_pn = 0
meas dc j_pn find v(vn) when ln_i=$&ln_ip cross=1
let j_pn_mv = j_pn * 1000
set j_pn_mv = "$&j_pn_mv"
if j_pn > 1e29
  set junction_missing = 1
  set missing_pn = 1
  set j_pn_mv = "not reached in the sweep"
end
dc vdrive_n -0.3 -1.0 -20m
let ln_i = ln(abs(i(vdrive_n)) + 1e-18)
let j_nn = 1e30
set missing_nn = 0
meas dc j_nn find v(vn) when ln_i=$&ln_ip cross=1
let j_nn_mv = -j_nn * 1000
set j_nn_mv = "$&j_nn_mv"
if j_nn > 1e29
  set junction_missing = 1
  set missing_nn = 1
  set j_nn_mv = "not reached in the sweep"
end

* ramp the elements with the supply up
alter vsupply dc = $&vdd
alter vrail_p dc = $&vdd
alter vrail_n dc = $&vdd
tran 0.1u $&finish2 0 $&max_step

* forward voltage and current of each element, zero outside its own phase
*
* The terminal current is that of the whole terminal, the other element's
* junctions included, and each figure is read only inside its own phase.
let phase_one = (time gt start - 1u) * (time lt finish + 1u)
let phase_two = (time gt start2 - 1u) * (time lt finish2 + 1u)
let vf_pp = v(vp) - v(vrect_p)
let vf_nn = v(vss_n) - v(vn)
let vf_np = v(vss_p) - v(vp)
let vf_pn = v(vn) - v(vrect_n)
let if_pp = -i(vdrive_p) * phase_one
let if_nn = i(vdrive_n) * phase_one
let if_np = i(vdrive_p) * phase_two
let if_pn = -i(vdrive_n) * phase_two
let ion = ip / 10
let irelease = ip / 100

* turn-on where the terminal current first reaches a tenth of ip
*
* Junction current stays far below that until the main conducts, so a junction
* that takes it first reads as a margin of 60 to 80 mV, which fails.
meas tran on_pp find vf_pp when if_pp=$&ion rise=1 td=$&start
meas tran on_nn find vf_nn when if_nn=$&ion rise=1 td=$&start
meas tran on_np find vf_np when if_np=$&ion rise=1 td=$&start2
meas tran on_pn find vf_pn when if_pn=$&ion rise=1 td=$&start2

* drop at ip on the fall, the gate long settled
meas tran drop_pp find vf_pp when if_pp=$&ip fall=1 td=$&top
meas tran drop_nn find vf_nn when if_nn=$&ip fall=1 td=$&top
meas tran drop_np find vf_np when if_np=$&ip fall=1 td=$&top2
meas tran drop_pn find vf_pn when if_pn=$&ip fall=1 td=$&top2

* release where the terminal current last falls below a hundredth of ip
*
* The main current follows the forward voltage through zero, so the last fall
* of its magnitude inside the phase is the release on either side of zero.
let ia_pp = abs(if_pp) + irelease * 2 * (1 - phase_one)
let ia_nn = abs(if_nn) + irelease * 2 * (1 - phase_one)
let ia_np = abs(if_np) + irelease * 2 * (1 - phase_two)
let ia_pn = abs(if_pn) + irelease * 2 * (1 - phase_two)
meas tran release_pp find vf_pp when ia_pp=$&irelease fall=last td=$&knee
meas tran release_nn find vf_nn when ia_nn=$&irelease fall=last td=$&knee
meas tran release_np find vf_np when ia_np=$&irelease fall=last td=$&knee2
meas tran release_pn find vf_pn when ia_pn=$&irelease fall=last td=$&knee2

* print the figures in mV forward, and no margin without every junction
echo "junction_pp_mv = $j_pp_mv"
echo "junction_nn_mv = $j_nn_mv"
echo "junction_np_mv = $j_np_mv"
echo "junction_pn_mv = $j_pn_mv"
let on_pp_mv = on_pp * 1000
let on_nn_mv = on_nn * 1000
let on_np_mv = on_np * 1000
let on_pn_mv = on_pn * 1000
let drop_pp_mv = drop_pp * 1000
let drop_nn_mv = drop_nn * 1000
let drop_np_mv = drop_np * 1000
let drop_pn_mv = drop_pn * 1000
let release_pp_mv = release_pp * 1000
let release_nn_mv = release_nn * 1000
let release_np_mv = release_np * 1000
let release_pn_mv = release_pn * 1000
echo "on_pp_mv = $&on_pp_mv"
echo "on_nn_mv = $&on_nn_mv"
echo "on_np_mv = $&on_np_mv"
echo "on_pn_mv = $&on_pn_mv"
echo "drop_pp_mv = $&drop_pp_mv"
echo "drop_nn_mv = $&drop_nn_mv"
echo "drop_np_mv = $&drop_np_mv"
echo "drop_pn_mv = $&drop_pn_mv"
echo "release_pp_mv = $&release_pp_mv"
echo "release_nn_mv = $&release_nn_mv"
echo "release_np_mv = $&release_np_mv"
echo "release_pn_mv = $&release_pn_mv"
let drop_mv = max(max(drop_pp_mv, drop_nn_mv), max(drop_np_mv, drop_pn_mv))
echo "drop_mv = $&drop_mv"
if $missing_pp > 0
  echo "sense_margin_pp_mv = not measured, its junction sweep did not reach ip"
else
  let margin_pp_mv = $j_pp_mv - on_pp_mv
  echo "sense_margin_pp_mv = $&margin_pp_mv"
end
if $missing_nn > 0
  echo "sense_margin_nn_mv = not measured, its junction sweep did not reach ip"
else
  let margin_nn_mv = $j_nn_mv - on_nn_mv
  echo "sense_margin_nn_mv = $&margin_nn_mv"
end
if $missing_np > 0
  echo "sense_margin_np_mv = not measured, its junction sweep did not reach ip"
else
  let margin_np_mv = $j_np_mv - on_np_mv
  echo "sense_margin_np_mv = $&margin_np_mv"
end
if $missing_pn > 0
  echo "sense_margin_pn_mv = not measured, its junction sweep did not reach ip"
else
  let margin_pn_mv = $j_pn_mv - on_pn_mv
  echo "sense_margin_pn_mv = $&margin_pn_mv"
end
if $junction_missing > 0
  echo "sense_margin_mv = not measured, a junction sweep did not reach ip"
else
  let sense_margin_mv = min(min(margin_pp_mv, margin_nn_mv), min(margin_np_mv, margin_pn_mv))
  echo "sense_margin_mv = $&sense_margin_mv"
end
.endc
.end
