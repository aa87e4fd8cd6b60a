* MDDE bridge cold start without a clock
.param vdd=5.0
.param vclock=0 clock_stop=0 vinit=0 vdrop=0 pulse=45u lead=0 release_delay=0 separate_supply=0 cycles_max=25

.include transducer.inc
.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include mdde_bridge_study.inc
.include bridge_parasitics.inc

.csparam fp={fp}
.csparam cycles_max={cycles_max}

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

* charge CL from 0 V and stop at 1 V or at the last cycle
let stop = cycles_max / fp
stop when v(vrect) > 1
tran 1u $&stop 0 10u
meas tran t_1v when v(vrect)=1 rise=1
let cycles = t_1v * fp
echo "cycles_to_1v = $&cycles"
.endc
.end
