* MDDE bridge study, clocked and settled
.param vdd=5.0
.param cycles=4 measured=1
.param vclock={vdd} clock_stop=1 vinit=4.6 vdrop=0.05 pulse=45u lead=0 release_delay=0 separate_supply=0
.param max_step=5u gear=0 save=0

.include transducer.inc
.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include mdde_bridge_study.inc
.include bridge_parasitics.inc

.csparam fp={fp}
.csparam cycles={cycles}
.csparam measured={measured}
.csparam lead={lead}
.csparam max_step={max_step}
.csparam gear={gear}
.csparam save={save}

.control
set num_threads=1
* relax reltol
*
* At reltol 1e-4 several corners stopped with 'timestep too small'. Steps far
* longer than a latch's own time constant can hold a latch at its metastable
* point under either method, which the element's latch is built to avoid.
option reltol=1e-3

* tie every node to ground through 10 Gohm, at most 0.5 nA a node
*
* Without it, runs whose VRECT sat near the elements' supply limit stopped with
* 'timestep too small' during a flip.
option rshunt=1e10
if gear > 0
  option method=gear
end

* run whole cycles and measure the last ones
*
* The maximum step holds between flips only. The step marks of the flip windows
* keep the step at 1 us or less from each clock edge until the ring has decayed.
let period = 1 / fp
let stop = cycles * period
let start = stop - measured * period
tran 0.2u $&stop 0 $&max_step

* split each rail current into forward and reverse, and mark the flip windows of
* the flip switches
let window = (v(clk_a) + v(clk_b)) gt 2.5
foreach element pp pn np nn
  let fwd_{$element} = (i(vam_{$element}) + abs(i(vam_{$element}))) / 2
  let rev_{$element} = (abs(i(vam_{$element})) - i(vam_{$element})) / 2
  let rev_in_{$element} = rev_{$element} * window
  meas tran qf_{$element} integ fwd_{$element} from=$&start to=$&stop
  meas tran qr_{$element} integ rev_{$element} from=$&start to=$&stop
  meas tran qri_{$element} integ rev_in_{$element} from=$&start to=$&stop
end

* read the drops at the two peaks of Ip in the last cycle
let t_pos = stop - 3 * period / 4
let t_neg = stop - period / 4
let drop_pp = v(vp) - v(vrect_p)
let drop_nn = v(vss_nn) - v(vn)
let drop_pn = v(vn) - v(vrect_n)
let drop_np = v(vss_np) - v(vp)
meas tran d_pp find drop_pp at=$&t_pos
meas tran d_nn find drop_nn at=$&t_pos
meas tran d_pn find drop_pn at=$&t_neg
meas tran d_np find drop_np at=$&t_neg

* read VRECT, the flipped voltages at the end of each pulse and the sense supply
let t_vf2 = stop - period + 45u
let t_vf1 = stop - period / 2 + 45u
let vpn = v(vp) - v(vn)
meas tran vf2 find vpn at=$&t_vf2
meas tran vf1 find vpn at=$&t_vf1
meas tran vrect_mean avg v(vrect) from=$&start to=$&stop
meas tran vrect_high max v(vrect) from=$&start to=$&stop
meas tran isupply avg i(vsupply) from=$&start to=$&stop

* time the release of the P-type element on VP at the last flip that ends its
* conduction, and read the loop voltage that drives the inductor then
if lead > 0
  let t_flip = stop - period / 2 - lead
  let t_look = t_flip - 1n
  meas tran t_released when v(xpp.g)=2.5 rise=1 td=$&t_look
  meas tran v_loop find vpn at=$&t_look
  let release_us = (t_released - t_flip) * 1e6
  echo "release_delay_us = $&release_us"
  echo "loop_voltage_v = $&v_loop"
end

* print the figures
let qf = qf_pp + qf_pn + qf_np + qf_nn
let qr = qr_pp + qr_pn + qr_np + qr_nn
let qri = qri_pp + qri_pn + qri_np + qri_nn
let reverse_pct = 100 * qr / qf
let per_cycle = 1 / measured
let reverse_in_pct = 100 * qri / qf
let reverse_out_pct = 100 * (qr - qri) / qf
let drop_mv = 1000 * max(max(d_pp, d_nn), max(d_pn, d_np))
let asym_pct = 100 * abs(abs(vf1) - abs(vf2)) / vrect_mean
let sense_ua = isupply * 1e6
echo "mdde_drop_mv = $&drop_mv"
echo "reverse_charge_pct = $&reverse_pct"
echo "reverse_in_flips_pct = $&reverse_in_pct"
echo "reverse_outside_flips_pct = $&reverse_out_pct"
foreach element pp pn np nn
  let qf_nc = qf_{$element} * 1e9 * per_cycle
  let qr_nc = qr_{$element} * 1e9 * per_cycle
  let qri_nc = qri_{$element} * 1e9 * per_cycle
  echo "forward_{$element}_nc = $&qf_nc"
  echo "reverse_{$element}_nc = $&qr_nc"
  echo "reverse_in_flips_{$element}_nc = $&qri_nc"
end
echo "vrect_v = $&vrect_mean"
echo "vrect_peak_v = $&vrect_high"
echo "vf1_v = $&vf1"
echo "vf2_v = $&vf2"
echo "flip_asym_pct = $&asym_pct"
echo "sense_supply_ua = $&sense_ua"

* find the largest mean sense supply over the whole cycles after the first
*
* A run that stopped early, or that has no whole cycle after the first, prints
* no number for them. Compare the end of the run with $&stop, not with the
* vector, and compute each cycle's end as stop is computed. The substitution
* keeps six significant digits, so tran stops where $&stop prints, and the last
* cycle's end must print the same.
let reached = time[length(time) - 1]
let whole = cycles - 1
if reached < $&stop - 1n
  let whole = 0
end
if whole < 1
  echo "sense_supply_worst_ua = no whole cycle after the first"
else
  let cycle = 1
  let worst = 0
  while cycle < cycles
    let from = cycle * period
    let to = (cycle + 1) * period
    meas tran cycle_supply avg i(vsupply) from=$&from to=$&to
    let cycle_ua = cycle_supply * 1e6
    echo "sense_supply_cycle_$&cycle = $&cycle_ua"
    if cycle_ua > worst
      let worst = cycle_ua
    end
    let cycle = cycle + 1
  end
  echo "sense_supply_worst_ua = $&worst"
end

* keep the waveforms of a run that is read node by node
if save > 0
  write waves.raw
end
.endc
.end
