* MDDE bridge cold start without a flip clock
.param vdd=5.0
.param cycles_max=25 max_step=20u

.include transducer.inc
.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include ../cells/flip_driver.spice
.include ../cells/mdde_bridge.spice

* transducer, inductor with its pad capacitors, and load from 0 V
Xsource vp vn xducer
Xinductor lx ly flip_inductor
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

* flip clocks at the corner supply, whose first edge comes after the run
.param clock_start={cycles_max / fp + 1m}
Vclk_a clk_a 0 pulse(0 {vdd} {clock_start} 10n 10n 45u {1 / fp})
Vclk_b clk_b 0 pulse(0 {vdd} {clock_start + 0.5 / fp} 10n 10n 45u {1 / fp})

.csparam fp={fp}
.csparam cycles_max={cycles_max}
.csparam max_step={max_step}

.control
set num_threads=1
option reltol=1e-4 abstol=1e-10
option rshunt=1e10

* integrate with trap and a charge tolerance of 1 pC
*
* With the default charge tolerance, and with gear, runs stopped with 'timestep
* too small' on a deep n-well diode as its terminal passed about 0.33 V below
* ground at -40 C. The same runs with the diodes' perimeter at zero went
* through, so the trouble lies in the kit model's sidewall part.
option method=trap chgtol=1e-12

* charge CL from 0 V and stop at 1 V or at the last cycle
let stop = cycles_max / fp
stop when v(vrect) > 1
tran 1u $&stop 0 $&max_step

* print the crossing of 1 V in cycles, or why there is none
let crossed = 0
if vecmax(v(vrect)) > 1
  let crossed = 1
end
if crossed > 0
  meas tran t_1v when v(vrect)=1 rise=1
  let cycles = t_1v * fp
  echo "cycles_to_1v = $&cycles"
else
  let last = length(time) - 1
  let vrect_end = v(vrect)[last]
  let ended = time[last] * fp
  echo "cycles_to_1v = not reached, VRECT at $&vrect_end V when the run ended after $&ended cycles"
end
.endc
.end
