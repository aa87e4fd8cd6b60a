* MDDE bridge after the flip clock stops
.param vdd=5.0
.param cycles=1 max_step=1u trtol=1 settle=5u vclock={vdd}
.param vinit=3 vdrop=0.05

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

* last flip, which raises VP, and no clock after it
*
* Both clocks start high and fall at once, which resets both drivers, as in
* the operate bench. The flip that would lower VP half a period later is the
* first one missed, so the clock stops there.
Vclk_a_run clk_a_run 0 pwl(0 0 {settle} 0 {settle + 10n} {vclock} {settle + 45u} {vclock}
+ {settle + 45u + 10n} 0)
Bclk_a clk_a 0 v = v(clk_a_run) + (time < 10n ? {vclock} * (1 - time / 10n) : 0)
Bclk_b clk_b 0 v = time < 10n ? {vclock} * (1 - time / 10n) : 0

* start at VRECT = 3 V just before the last flip
.ic v(vrect)={vinit} v(vp)={-vdrop} v(vn)={vinit + vdrop}

.csparam fp={fp}
.csparam cycles={cycles}
.csparam max_step={max_step}
.csparam trtol={trtol}
.csparam settle={settle}

.control
set num_threads=1
option reltol=1e-4 abstol=1e-10
option rshunt=1e10
option trtol=$&trtol
option method=gear

* run from the last flip over whole cycles after the stop
let period = 1 / fp
let stopped = settle + period / 2
let stop = stopped + cycles * period
tran 0.2u $&stop 0 $&max_step

* split each rail current into forward and reverse after the stop
let reached = time[length(time) - 1]
if reached < $&stop - 1n
  echo "reverse_charge_pct = not measured, the run ended at $&reached s"
else
  foreach element pp pn np nn
    let fwd_{$element} = (i(vam_{$element}) + abs(i(vam_{$element}))) / 2
    let rev_{$element} = (abs(i(vam_{$element})) - i(vam_{$element})) / 2
    meas tran qf_{$element} integ fwd_{$element} from=$&stopped to=$&stop
    meas tran qr_{$element} integ rev_{$element} from=$&stopped to=$&stop
  end
  let qr_pp_nc = qr_pp * 1e9
  let qr_pn_nc = qr_pn * 1e9
  let qr_np_nc = qr_np * 1e9
  let qr_nn_nc = qr_nn * 1e9
  echo "reverse_pp_nc = $&qr_pp_nc"
  echo "reverse_pn_nc = $&qr_pn_nc"
  echo "reverse_np_nc = $&qr_np_nc"
  echo "reverse_nn_nc = $&qr_nn_nc"
  let qf = qf_pp + qf_pn + qf_np + qf_nn
  let qr = qr_pp + qr_pn + qr_np + qr_nn
  let qf_uc = qf * 1e6
  let qr_uc = qr * 1e6
  echo "forward_charge_uc = $&qf_uc"
  echo "reverse_charge_uc = $&qr_uc"
  if qf > 1e-15
    let reverse_pct = 100 * qr / qf
    echo "reverse_charge_pct = $&reverse_pct"
  else
    echo "reverse_charge_pct = not measured, no forward charge flowed after the stop"
  end

  * read VRECT at the stop and at the end
  meas tran vrect_stop find v(vrect) at=$&stopped
  let vrect_end = v(vrect)[length(time) - 1]
  echo "vrect_stop_v = $&vrect_stop"
  echo "vrect_end_v = $&vrect_end"
end
.endc
.end
