* MDDE bridge in operation, clocked and settled
.param vdd=5.0
.param cycles=2 max_step=1u trtol=1 gear=1 save=0 settle=5u vclock={vdd}
.param vdrop=0.05

* start VRECT near where each load settles
*
* A start from 5.0 V at 200 kohm stopped with 'timestep too small' within the
* first 0.2 us at ss -40 C, where starts from 4.6 and 4.8 V ran.
.param vinit={rl < 15k ? 3.6 : (rl < 50k ? 4.6 : 4.8)}

.include transducer.inc
.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include ../cells/flip_driver.spice
.include ../cells/mdde_bridge.spice

* transducer, inductor with its pad capacitors, and load
Xsource vp vn xducer delay={settle}
Xinductor lx_join ly flip_inductor
Sjoin lx lx_join join 0 join_switch
Vjoin join 0 pwl(0 0 2u 0 2.1u 1)
.model join_switch sw vt=0.5 vh=0 ron=1m roff=1g
Clx lx 0 10p
Cly ly 0 10p
Xload vrect load

* bridge with an ammeter on every element rail and on its supply
Xbridge vp vn lx ly vrect_p vrect_n vss_p vss_n 0 vrect_a vss_c clk_a clk_b mdde_bridge
Vam_pp vrect_p vrect 0
Vam_pn vrect_n vrect 0
Vam_np 0 vss_p 0
Vam_nn 0 vss_n 0
Vsupply vrect vrect_a 0
Vclamp vss_c 0 0

* junction devices that extraction leaves out
.include bridge_parasitics.inc

* flip clocks at the zero crossings of Ip, both falling at the start
*
* The falling edges reset both driver latches, whose state the operating
* point leaves open. The inductor is joined only after those resets, so no
* current flows in it at the operating point whatever the latches hold.
Vclk_a_run clk_a_run 0 pulse(0 {vclock} {settle} 10n 10n 45u {1/fp})
Vclk_b_run clk_b_run 0 pulse(0 {vclock} {settle + 0.5/fp} 10n 10n 45u {1/fp})
Bclk_a clk_a 0 v = v(clk_a_run) + (time < 10n ? {vclock} * (1 - time / 10n) : 0)
Bclk_b clk_b 0 v = v(clk_b_run) + (time < 10n ? {vclock} * (1 - time / 10n) : 0)

* start settled, just before the flip that raises VP
.ic v(vrect)={vinit} v(vp)={-vdrop} v(vn)={vinit + vdrop}

* step marks from each clock edge until the ring has decayed
*
* Every corner of a PWL source is a breakpoint, so this source, which drives
* nothing, keeps the step at 1 us or less for 60 us from each flip when a run
* sets max_step coarser than that. It repeats every half period.
Vmarks marks 0 pwl(
+ 0u 0 1u 1 2u 0 3u 1 4u 0 5u 1 6u 0 7u 1 8u 0 9u 1
+ 10u 0 11u 1 12u 0 13u 1 14u 0 15u 1 16u 0 17u 1 18u 0 19u 1
+ 20u 0 21u 1 22u 0 23u 1 24u 0 25u 1 26u 0 27u 1 28u 0 29u 1
+ 30u 0 31u 1 32u 0 33u 1 34u 0 35u 1 36u 0 37u 1 38u 0 39u 1
+ 40u 0 41u 1 42u 0 43u 1 44u 0 45u 1 46u 0 47u 1 48u 0 49u 1
+ 50u 0 51u 1 52u 0 53u 1 54u 0 55u 1 56u 0 57u 1 58u 0 59u 1
+ 60u 0
+ {0.5/fp} 0) r=0 td={settle}
Rmarks marks 0 1meg

.csparam fp={fp}
.csparam cycles={cycles}
.csparam max_step={max_step}
.csparam trtol={trtol}
.csparam gear={gear}
.csparam save={save}
.csparam settle={settle}

.control
set num_threads=1
* hold reltol at 1e-4 and abstol at 0.1 nA
*
* At reltol 1e-3 the per-cycle mean of the supply current read up to 6.0 uA
* where runs at 1e-4 and at a 0.2 us step read 2.5 uA. At the default abstol of
* 1 pA the current of an element ammeter near zero failed the convergence test
* and stopped the run with 'timestep too small' at ss -40 C, 200 kohm.
option reltol=1e-4 abstol=1e-10
option rshunt=1e10

* integrate with gear at 1 us and the truncation error held to its estimate
*
* A step far longer than a latch's regeneration time lets the trapezoidal rule
* carry a clock or reset edge into an element's latch. After a reset edge that
* completed inside one 4.5 us step, the next step put the latch of the P-type
* element on VP at its saddle for 350 us at 92 uA. At 1 us with trtol 1 a reset
* edge still set the latch of the P-type element on VN with no set input, and
* its main conducted for 300 us early. The gear method carries no derivative
* from the step before, and with it the drop, Vf, VRECT, reverse charge and
* per-cycle supply agree with a run at 0.1 us at the rows' points.
option trtol=$&trtol
if gear > 0
  option method=gear
end

* run whole cycles
let period = 1 / fp
let stop = settle + cycles * period
let start = stop - period
tran 0.2u $&stop 0 $&max_step

* split each rail current into forward and reverse over the last cycle
let window = (v(clk_a) + v(clk_b)) gt 2
foreach element pp pn np nn
  let fwd_{$element} = (i(vam_{$element}) + abs(i(vam_{$element}))) / 2
  let rev_{$element} = (abs(i(vam_{$element})) - i(vam_{$element})) / 2
  let rev_in_{$element} = rev_{$element} * window
  meas tran qf_{$element} integ fwd_{$element} from=$&start to=$&stop
  meas tran qr_{$element} integ rev_{$element} from=$&start to=$&stop
  meas tran qri_{$element} integ rev_in_{$element} from=$&start to=$&stop
end
let qf = qf_pp + qf_pn + qf_np + qf_nn
let qr = qr_pp + qr_pn + qr_np + qr_nn
let qri = qri_pp + qri_pn + qri_np + qri_nn
let reverse_pct = 100 * qr / qf
let reverse_in_pct = 100 * qri / qf
let reverse_out_pct = 100 * (qr - qri) / qf
echo "reverse_charge_pct = $&reverse_pct"
echo "reverse_in_flips_pct = $&reverse_in_pct"
echo "reverse_outside_flips_pct = $&reverse_out_pct"

* read the drops at the two peaks of Ip in the last cycle
let t_pos = stop - 3 * period / 4
let t_neg = stop - period / 4
let drop_pp = v(vp) - v(vrect_p)
let drop_nn = v(vss_n) - v(vn)
let drop_pn = v(vn) - v(vrect_n)
let drop_np = v(vss_p) - v(vp)
meas tran d_pp find drop_pp at=$&t_pos
meas tran d_nn find drop_nn at=$&t_pos
meas tran d_pn find drop_pn at=$&t_neg
meas tran d_np find drop_np at=$&t_neg
let drop_mv = 1000 * max(max(d_pp, d_nn), max(d_pn, d_np))
echo "mdde_drop_mv = $&drop_mv"

* read VRECT and the peaks on the inductor pins over the whole run
let lx_over = v(lx) - v(vp)
let ly_over = v(ly) - v(vn)
meas tran vrect_mean avg v(vrect) from=$&start to=$&stop
meas tran vrect_high max v(vrect)
meas tran lx_high max lx_over
meas tran ly_high max ly_over
echo "vrect_v = $&vrect_mean"
echo "vrect_peak_v = $&vrect_high"
echo "lx_over_vp_v = $&lx_high"
echo "ly_over_vn_v = $&ly_high"

* read both flips and the sense supply of every cycle
*
* Each flipped voltage is read at the end of its clock pulse, so a flip that
* does not happen reads as the unflipped voltage. The worst figures run over the
* whole cycles after the first, and a run that stopped early or has no such
* cycle prints no number for them.
*
* Compare the end of the run with $&stop, not with the vector, and compute each
* cycle's end as stop is computed. The substitution keeps six significant
* digits, so tran stops where $&stop prints, 33 ns short of the vector at
* fp = 150 Hz, and the last cycle's end must print the same.
let vpn = v(vp) - v(vn)
let reached = time[length(time) - 1]
let complete = 1
if reached < $&stop - 1n
  let complete = 0
end
if cycles < 2
  let complete = 0
end
let cycle = 0
let valid = 1
let missing = 1e30
while cycle < cycles
  let from = settle + cycle * period
  let to = settle + (cycle + 1) * period
  let t_vf2 = from + 45u
  let t_start1 = from + period / 2
  let t_vf1 = t_start1 + 45u

  * read the cycle, with each reading first set to a mark that a failed measure
  * leaves in place
  let vf2_now = missing
  let vf1_now = missing
  let start2_now = missing
  let start1_now = missing
  let vrect_now = missing
  let supply_now = missing
  meas tran start2_now find vpn at=$&from
  meas tran vf2_now find vpn at=$&t_vf2
  meas tran start1_now find vpn at=$&t_start1
  meas tran vf1_now find vpn at=$&t_vf1
  meas tran vrect_now avg v(vrect) from=$&from to=$&to
  meas tran supply_now avg i(vsupply) from=$&from to=$&to
  let readings = vector(6)
  let readings[0] = vf2_now
  let readings[1] = vf1_now
  let readings[2] = start2_now
  let readings[3] = start1_now
  let readings[4] = vrect_now
  let readings[5] = supply_now
  let read_now = 1
  if vecmax(abs(readings)) >= missing
    let read_now = 0
    let valid = 0
  end

  * print the cycle and keep its worst figures
  let asym_now = 100 * abs(abs(vf1_now) - abs(vf2_now)) / vrect_now
  let supply_ua = supply_now * 1e6
  if read_now > 0
    echo "flip_asym_cycle_$&cycle = $&asym_now"
    echo "sense_supply_cycle_$&cycle = $&supply_ua"
  else
    echo "flip_asym_cycle_$&cycle = not measured"
    echo "sense_supply_cycle_$&cycle = not measured"
  end
  if cycle = 1
    let asym_worst = asym_now
    let supply_worst = supply_ua
  end
  if cycle > 1
    if asym_now > asym_worst
      let asym_worst = asym_now
    end
    if supply_ua > supply_worst
      let supply_worst = supply_ua
    end
  end
  let vstart1 = abs(start1_now)
  let vstart2 = abs(start2_now)
  let vf1 = abs(vf1_now)
  let vf2 = abs(vf2_now)
  let asym_pct = asym_now
  let loss_pct = 50 * ((1 - vf1 / vstart1) + (1 - vf2 / vstart2))
  let last_read = read_now
  let cycle = cycle + 1
end

* print the last cycle, and the worst figures of a whole run
if last_read > 0
  echo "vstart1_v = $&vstart1"
  echo "vstart2_v = $&vstart2"
  echo "vf1_v = $&vf1"
  echo "vf2_v = $&vf2"
  echo "flip_loss_pct = $&loss_pct"
  echo "flip_asym_pct = $&asym_pct"
else
  echo "vstart1_v = not measured"
  echo "vstart2_v = not measured"
  echo "vf1_v = not measured"
  echo "vf2_v = not measured"
  echo "flip_loss_pct = not measured"
  echo "flip_asym_pct = not measured"
end
if complete * valid > 0
  echo "flip_asym_worst_pct = $&asym_worst"
  echo "sense_supply_worst_ua = $&supply_worst"
else
  echo "flip_asym_worst_pct = no whole measured cycle after the first"
  echo "sense_supply_worst_ua = no whole measured cycle after the first"
end

* keep the waveforms of a run that is read node by node
if save > 0
  write waves.raw
end
.endc
.end
