* MDDE bridge cold start without a clock
.param vdd=5.0
.param vclock=0 clock_stop=0 vinit=0 vdrop=0 pulse=45u lead=0 release_delay=0 separate_supply=0 cycles_max=25

.include transducer.inc
.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include mdde_bridge_study.inc
.include mdde_parasitics.inc

.csparam fp={fp}
.csparam cycles_max={cycles_max}

.control
set num_threads=1
* relax reltol and keep the trapezoidal method
*
* At reltol 1e-4 several corners stopped with 'timestep too small', and with the
* gear method at 1e-3 the main gate latches settled at their metastable point.
option reltol=1e-3

* charge CL from 0 V and stop at 1 V or at the last cycle
let stop = cycles_max / fp
stop when v(vrect) > 1
tran 1u $&stop 0 10u
meas tran t_1v when v(vrect)=1 rise=1
let cycles = t_1v * fp
echo "cycles_to_1v = $&cycles"
.endc
.end
