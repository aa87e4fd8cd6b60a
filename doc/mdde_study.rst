MDDE design study
=================

The minuscule-drop diode equivalent (MDDE) is the bridge element of the bias-flip
rectifier. This study designs its P-type and N-type forms at schematic level on
the thick-oxide devices and shows, with runs at four corners, how they meet the
drop and reverse-charge rows. The cells are ``cells/mdde_p.spice``,
``cells/mdde_n.spice``, their shared bias ``cells/mdde_bias.spice`` and the logic
gates in ``cells/mdde_gates.spice``. None of them has a layout yet.

Element
-------

Each element has a main transistor, a sense circuit on its own drain-source
voltage, a latch that drives the main gate and one pull-off path with a series
diode. The N-type element connects its rail VSS to a transducer terminal X and
conducts when X falls below VSS. The P-type element connects X to its rail VRECT
and conducts when X rises above VRECT.

.. list-table::
   :header-rows: 1

   * - pin
     - N-type (``mdde_n``)
     - P-type (``mdde_p``)
   * - X
     - transducer terminal, drain of the main NMOS
     - transducer terminal, drain of the main PMOS
   * - rail
     - VSS, source of the main NMOS
     - VRECT, source of the main PMOS
   * - VSUB
     - substrate, body of the NMOS devices and return of the logic
     - substrate and return of the logic
   * - VRECT_A
     - supply of the sense circuit, the latch and the logic
     - the same
   * - CLK
     - flip clock, high from the start of each flip for the pulse width
     - the same
   * - PB or NB
     - gate bias of the PMOS current sources, from ``mdde_bias``
     - gate bias of the NMOS current sinks, from ``mdde_bias``

The main transistors are an NMOS of 20 um and a PMOS of 60 um, both at
L = 0.5 um, the widths that the plan's first sizing gives. The P-type main sits
on a switched n-well, which two small PMOS tie to the higher of X and VRECT and a
third ties to VRECT while the main is on.

The sense circuit is a pair of common-gate comparators referred to the element's
own rail. A diode-connected reference of 16 units carries about 0.2 uA from a
current source mirrored from ``mdde_bias``. The set comparator has 1/64 of the
reference width on X, so it trips when the forward voltage is about 4 nVt. The
release comparator has 12 of the 16 units, so it reports the element as forward
only above a few mV. A Schmitt trigger follows each comparator, so that the
logic sees clean edges even when X moves slowly. The release comparator's output
and the flip clock meet in one gate that forms the release signal.

The set and release signals drive a reset-dominant set-reset latch of two logic
gates (``mdde_latch_nor`` in the N-type element, ``mdde_latch_nand`` in the
P-type). An inverter after the latch drives the main gate through two paths:

- the set device, in series with a current source of one bias unit (about
  20 nA), is the only path that turns the main on;
- the pull-off device with the series diode (a diode-connected thick-oxide
  device) in series is the only path that turns it off.

The main gate has no keeper, so it rises (N-type) or falls (P-type) only through
the set device, and an opened series diode leaves it floating in the on state
through the flip. Because the set current is small, the gate ramps over a few
microseconds, and the set comparator stays tripped until the latch has long
settled. The pull-off is not limited and releases the gate within tens of ns. A
PMOS whose gate is VRECT_A holds the main gate at its source while VRECT_A has
no supply. The latch replaces the study's first latch on the main gate itself,
as described under `Latch`_.

The cold-start junction of each element is the drain of a thick-oxide NMOS held
off, in an isolated p-well on the element's anode side, with ad = 100 um2. It
does not inject into the substrate, because its deep n-well is tied to the
p-well. The kit's own junction diode models could not be used for it in
simulation: their series resistance is 981e-12 ohm, and a diode of that model
between two nodes near VRECT showed tens of uA at 20 mV of reverse bias, with a
different value under the other matrix solver.

``mdde_bias`` draws about 0.8 uA from VRECT_A through a stack of ten long PMOS
and serves all four elements.

Latch
-----

The study's first latch held the main gate with a pair of inverters on the gate
itself: a latch inverter from the gate, skewed towards the on rail, and a keeper
of L = 4 um back onto the gate. The set device raised the gate past the
inverter's threshold, and the pull-off through the series diode brought it back
below. A run of the bridge testbench away from the rows' points with a 5 us
maximum step found an N-type element resting with its gate near 2.7 V and the
latch inverter's output near 1.9 V for about 1.4 ms, drawing 34 to 40 uA from
VRECT_A (finding L1 of the plan's review). Its drop stayed low, so no row of the
study saw it.

Loop analysis
~~~~~~~~~~~~~

``benches/mdde_latch_loop.sp`` opens each latch at one node, drives that node
from 0.2 V below ground to 0.2 V above the corner supply, and reads the voltage
that returns to it. The first latch is opened at the keeper's input, and its gate
carries every DC load that it has in the element. The element's latch is opened
at the feedback input of its first gate. A point where the returned voltage
equals the applied one is an equilibrium, and the slope of the return there is
the loop gain. Each cell gives the number of equilibria, the middle one as the
opened node and the other latch node (the gate, for the first latch), and the
loop gain there.

.. list-table::
   :header-rows: 1

   * - corner
     - first latch, N-type
     - first latch, P-type
     - element latch, N-type
     - element latch, P-type
   * - tt -40 C
     - 3; 1.99 V, 3.11 V; 1406
     - 3; 2.00 V, 1.98 V; 2824
     - 3; 1.78 V, 1.78 V; 1441
     - 3; 1.99 V, 1.99 V; 940
   * - tt 27 C
     - 3; 2.00 V, 3.21 V; 845
     - 3; 2.02 V, 1.99 V; 2646
     - 3; 1.79 V, 1.79 V; 1059
     - 3; 2.01 V, 2.01 V; 659
   * - tt 125 C
     - 3; 2.02 V, 3.37 V; 197
     - 3; 2.04 V, 2.03 V; 2182
     - 3; 1.81 V, 1.81 V; 701
     - 3; 2.06 V, 2.06 V; 422
   * - ss -40 C
     - 3; 1.84 V, 2.73 V; 2020
     - 3; 1.85 V, 1.81 V; 3021
     - 3; 1.67 V, 1.67 V; 1641
     - 3; 1.84 V, 1.84 V; 1218
   * - ss 27 C
     - 3; 1.85 V, 2.83 V; 1440
     - 3; 1.86 V, 1.83 V; 2583
     - 3; 1.68 V, 1.68 V; 1304
     - 3; 1.86 V, 1.86 V; 903
   * - ss 125 C
     - 3; 1.86 V, 2.98 V; 527
     - 3; 1.88 V, 1.85 V; 2174
     - 3; 1.69 V, 1.69 V; 906
     - 3; 1.90 V, 1.90 V; 590
   * - ff -40 C
     - 3; 1.97 V, 3.13 V; 1227
     - 3; 1.98 V, 1.97 V; 2852
     - 3; 1.75 V, 1.75 V; 1235
     - 3; 1.97 V, 1.97 V; 816
   * - ff 27 C
     - 3; 1.98 V, 3.23 V; 599
     - 3; 1.99 V, 1.98 V; 2571
     - 3; 1.75 V, 1.75 V; 922
     - 3; 1.99 V, 1.99 V; 569
   * - ff 125 C
     - 3; 1.99 V, 3.39 V; 133
     - 3; 2.02 V, 2.02 V; 2078
     - 3; 1.77 V, 1.77 V; 610
     - 3; 2.04 V, 2.04 V; 353

Every loop has exactly three equilibria at every corner. The outer two sit at the
rails with a loop gain below 2e-9, so they are the two stable states. The middle
one is the saddle, with a loop gain of 133 to 3021. Both latches are therefore
bistable with a loop gain well above one at the switching point, and neither has
a stable third state.

The state that the probe found is the first latch's saddle. At tt 27 C and 5 V
the N-type saddle lies at 2.00 V on the keeper input and 3.21 V on the gate, 0.40
and 0.64 of the supply. The run ``trace_former_tt_27`` below rested at 1.98 V and
3.10 V with 4.85 V on VRECT_A, 0.41 and 0.64 of the supply. A saddle is unstable
in the circuit, but a simulation can hold it. The latch's own time constant is a
few ns, and over a step hundreds or thousands of times longer the trapezoidal
rule amplifies a departure from the saddle by barely more than one per step, and
the gear method damps it.

``trace_former_tt_27`` runs the first element at the rows' own point (600 uA,
20 kohm, tt 27 C) with the study's step and keeps its waveforms. At 25.7994 ms
the N-type element on VN had tripped its set comparator (D1 at 1.17 V), but its
Schmitt trigger had not switched, so the set device was off. The next step,
1.3 us long, ended with the gate at 4.82 V and the latch inverter's output at
0 V, while the trigger's output and the set device's gate had not moved. The
latch had flipped by itself. Its keeper PMOS carries about 11 uA with the gate
at 2 V (tt 27 C, 3.91 V supply), and the 23 to 34 fF of the gate need about
0.1 uA to move 4 V in 1.3 us, so a step of that length has a solution in which
the keeper alone raises the gate. The P-type element on VP, whose set comparator
had not tripped yet, flipped in the same step. The next step, 1.0 us long, left
both gates at their saddles (3.10 V and 1.95 V). There they stayed, alternating
by about 0.07 V from step to step, until the next clock edge 1.7 ms later, and
drew 68 uA. The worst cycle's mean supply was 43.7 uA against 2.3 uA in each of
the four cycles before it.

The element's latch takes the gate out of the loop. The main gate has no keeper,
so nothing but the set device can raise it, and the latch state lives on the
small nodes of two logic gates, which move only while the set or the reset input
is driven. The set current of one bias unit (about 20 nA) ramps the gate over
several microseconds: into the 23 to 34 fF of the N-type gate it takes about
6 us to reach 4 V, and the P-type gate, three times wider, takes about three
times longer. The set comparator therefore stays tripped until the main
conducts, many steps after the latch has flipped, so the latch passes its saddle
with its set input still driven. The gate's pull-off is not limited and releases
within tens of ns.

The new latch's own saddle can still be held by a step far longer than its time
constant, though for far shorter times. ``probe_operate_ff_125``, a copy of
``operate_ff_125`` that kept its waveforms (run by hand, 2026-12-21), rested with
both latch nodes of two elements at 1.7 to 2.0 V for 0.26 ms, and drew about
100 uA meanwhile. It got there when the release trigger of one element switched
within one 0.11 us step and its latch flipped by itself in the next. That cycle's mean supply was 5.6 uA against 2.3 to 2.6 uA in
the other two. A latch whose set-side gate ran on one bias unit each way and
drove 75 fF, so that it regenerated over about 10 us, longer than the step, was
also tried in the study's runs (2026-12-21). It removed that hold at ff 125 C
and 20 kohm, but its 12.5 to 20 nA
were too close to the leakage at ff 125 C: at 200 uA and 200 kohm it drew
21.6 uA, at 300 uA and 200 kohm it left a drop of 315 mV, and its runs there took
up to ten times as long. It was not kept.

The repair keeps the release of the study. Both releases act through the one
pull-off device with the series diode in series, and the hold device still holds
the gate off without supply. With the series diode removed from a copy of both
cells, ``operate`` at tt 27 C (run by hand on the copy, 2026-12-21) gave 100% of
reverse charge and a drop of 154 mV, so the opened diode still breaks the
reverse-charge row and not the drop row.

Running the study
-----------------

Run ``make study`` (``tclsh scripts/mdde_study.tcl``). It writes each run's deck
into its own folder under ``build/study/``, appends the corner's library line,
temperature and supply, runs ngspice with one thread, and keeps the printed
figures in ``figures.txt``. A figure whose measure failed, a run that printed
none and a non-zero exit of ngspice are listed as problems. Two runs go at once,
or ``LIEFLIP_STUDY_WORKERS`` of them. Name runs on the command line to run only
those.

.. list-table::
   :header-rows: 1

   * - testbench
     - what it does
   * - ``benches/mdde_study_dc.sp``, called ``mdde_dc`` below
     - one element of each type with a forced forward voltage, ramped from 20 mV
       reverse to 400 mV forward in 1 ms and back in 4 ms, and the junctions in
       parallel with the elements forced to 600 uA. The ramp carries the elements
       well past 600 uA, and the drop is read where the current passes 600 uA on
       the way back
   * - ``benches/mdde_study.sp``
     - four elements with the transducer of ``benches/transducer.inc``, CL, RL,
       a stand-in clamp and a stand-in flip network (switches of 1 ohm that
       follow their clocks smoothly, and diodes, with the 1 mH, 5 ohm inductor
       and a 10 kohm damping resistor), started near settled and run for whole
       cycles. It prints the mean current from VRECT_A over each whole cycle
       after the first and the largest of them, ``sense_supply_worst_ua``
   * - ``benches/mdde_cold_start.sp``
     - the same bridge with no clock and CL from 0 V, stopped at 1 V
   * - ``benches/bridge_parasitics.inc``
     - the vertical PNPs of the P-type elements' p+ diffusions on VP, VN and
       VRECT and the deep n-well diodes on VP and VN, included by both study
       testbenches and by every bridge bench. The runs of this study took the
       hand-written version of that time, under its earlier name
       ``mdde_parasitics.inc``, with PNPs of 3, 1 and 1 units per P-type element
       and switch wells of 3600 um2. The include is now generated from the
       schematics and layouts (see the bridge guide, Junction devices at the
       pins), with smaller devices
   * - ``benches/mdde_latch_loop.sp``
     - the element's latch and the study's first latch, each with its loop
       opened at one node, swept past both rails at the corner supply

The bridge runs use a maximum step of 5 us between flips, the step of the
sign-off benches when the study ran. The bridge's sign-off bench ``operate`` has
since moved to the gear method at 1 us (``doc/bridge.rst``, Time step), and the
study's runs were not repeated at that step. Step marks (the corners of a PWL source that drives
nothing) hold the step to 1 us or less for 60 us from each clock edge, so the
flip and the ring of LX and LY are resolved. The runs named ``_1u`` use 1 us
everywhere, and the runs named ``_gear`` use the gear method instead of the
trapezoidal one.

The stand-in clamp sinks up to 1 mA from VRECT around 5.1 V, the top of the
range that the plan allows the clamp's threshold. Without it VRECT would settle
at 5.1 to 5.3 V at 20 kohm and far above the stress row at 100 and 200 kohm.
Three settings keep runs away from 20 kohm going where the first study's bench
stopped with 'timestep too small' at clock edges and during flips: the deep
n-well diodes hang on 1 ohm each instead of 0 V ammeters, the flip switches are
smooth conductances instead of the ngspice switch with hysteresis, and every node
has 10 Gohm to ground (``rshunt``). The last adds at most 0.5 nA a node, and in a
run without it (by hand, 2026-12-21) the clocked reverse charge at tt 27 C was
0.049% instead of 0.071%.

The figures below are from ``make study`` on 2026-12-21 with the cells as
committed, seven runs at a time, each ngspice run on one core, unless a run is
named as made by hand.

Results at the corners
----------------------

The bridge runs use 600 uA and 20 kohm, and the stand-in clamp holds VRECT near
5.0 V. Each ``operate`` run simulates four cycles and measures the last one,
except the sense supply, which it prints for each of the last three.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 27 C
     - ss -40 C
     - ss 125 C
     - ff 125 C
   * - N-type turn-on (mV forward)
     - 171
     - 144
     - 222
     - 207
   * - P-type turn-on (mV forward)
     - 173
     - 149
     - 195
     - 201
   * - N-type and P-type release (mV forward)
     - 4.2, 4.2
     - 3.4, 3.9
     - 5.7, 6.6
     - 5.6, 5.6
   * - smallest parallel junction drop at 600 uA (mV)
     - 607 (deep n-well)
     - 745 (deep n-well)
     - 371 (deep n-well)
     - 371 (deep n-well)
   * - sense margin (mV), N-type and P-type
     - 436, 513
     - 601, 654
     - 148, 310
     - 163, 303
   * - drop at 600 uA, DC, N-type and P-type (mV)
     - 52.2, 50.7
     - 45.9, 45.9
     - 75.0, 70.1
     - 65.8, 60.9
   * - drop at the Ip peak in the bridge, worst element (mV)
     - 49.0
     - 41.5
     - 66.7
     - 61.6
   * - reverse charge, clocked (% of forward)
     - 0.071
     - 0.079
     - 0.059
     - 0.084
   * - of which inside the flip windows (%)
     - 0.002
     - 0.003
     - 0.002
     - 0.002
   * - reverse charge after the clock stops at VRECT = 3 V (%)
     - 0.062
     - 0.060
     - 0.061
     - 0.083
   * - forward charge per element and cycle (nC)
     - 724
     - 704
     - 754
     - 754
   * - VRECT (V)
     - 5.01
     - 5.00
     - 5.02
     - 5.02
   * - Vf1, Vf2 (V) and their asymmetry (% of VRECT)
     - -3.08, 3.08, 0.03
     - -2.90, 2.90, 0.01
     - -3.36, 3.36, 0.01
     - -3.36, 3.36, 0.03
   * - sense supply of the four elements and the bias, mean and worst cycle (uA)
     - 3.09, 3.22
     - 2.79, 2.79
     - 1.65, 2.39
     - 2.35, 5.65
   * - sense current of one element at DC (uA), bias cell (uA)
     - 0.22, 0.83
     - 0.19, 0.75
     - 0.13, 0.46
     - 0.19, 0.72
   * - cold start to 1 V at 10 kohm, 200 kohm, 10 kohm without the parasitic devices (cycles)
     - 0.86, 0.79, 0.87
     - 0.87, 0.79, 0.87
     - 0.83, 0.76, 0.84
     - 0.83, 0.77, 0.84

The sense margin is the smallest junction drop at 600 uA minus the forward
voltage at which the main turns on. The deep n-well of a flip switch (3600 um2)
is the lowest junction at every corner, and at ss 125 C it leaves 148 mV, against
the 100 mV that the row asks. The turn-on voltage rises with temperature and the
junction falls, so 125 C is the tight end. The reverse charge outside the flip
windows, 0.057% to 0.082% of the forward charge, includes the current of the
P-type sense references, about 0.17 uA from VRECT into the rail pin at DC, and of
the N-type references into VSS. It was not broken down further. Inside the flip
windows it stays at 0.003% or less.

Cold start takes less than one cycle with and without the parasitic devices,
because the cold-start junctions cannot inject and the P-type main's well is
switched. The hold device keeps every main gate off while VRECT_A rises from 0 V
in these runs.

Step and method
~~~~~~~~~~~~~~~

``operate`` at each corner was run with the step of the sign-off benches and
with 1 us everywhere, each with the trapezoidal and the gear method. The sense
supply of each measured cycle is given.

.. list-table::
   :header-rows: 1

   * - corner
     - step and method
     - sense supply, cycles 2 to 4 (uA)
     - drop (mV)
     - reverse charge (%)
     - Vf1, Vf2 (V)
     - time (s)
   * - tt 27 C
     - 5 us, trapezoidal
     - 2.72, 3.22, 3.09
     - 49.0
     - 0.071
     - -3.081, 3.080
     - 39
   * - 
     - 5 us, gear
     - 2.80, 3.06, 3.50
     - 49.0
     - 0.070
     - -3.076, 3.075
     - 40
   * - 
     - 1 us, trapezoidal
     - 2.50, 3.12, 2.87
     - 49.0
     - 0.075
     - -3.079, 3.079
     - 62
   * - 
     - 1 us, gear
     - 4.55, 2.82, 3.39
     - 49.0
     - 0.070
     - -3.075, 3.075
     - 61
   * - ss -40 C
     - 5 us, trapezoidal
     - 2.63, 2.48, 2.79
     - 41.5
     - 0.079
     - -2.895, 2.896
     - 46
   * - 
     - 5 us, gear
     - 2.76, 2.86, 3.09
     - 41.5
     - 0.079
     - -2.891, 2.890
     - 45
   * - 
     - 1 us, trapezoidal
     - 2.93, 2.91, 2.51
     - 41.5
     - 0.080
     - -2.895, 2.894
     - 72
   * - 
     - 1 us, gear
     - 2.75, 2.48, 2.97
     - 41.5
     - 0.079
     - -2.890, 2.890
     - 76
   * - ss 125 C
     - 5 us, trapezoidal
     - 1.77, 2.39, 1.65
     - 66.7
     - 0.059
     - -3.362, 3.361
     - 40
   * - 
     - 5 us, gear
     - 3.02, 2.17, 3.63
     - 66.7
     - 0.059
     - -3.356, 3.358
     - 42
   * - 
     - 1 us, trapezoidal
     - 2.27, 1.61, 1.55
     - 66.7
     - 0.063
     - -3.361, 3.361
     - 61
   * - 
     - 1 us, gear
     - 1.50, 2.04, 2.35
     - 66.7
     - 0.059
     - -3.356, 3.356
     - 60
   * - ff 125 C
     - 5 us, trapezoidal
     - 2.59, 5.65, 2.35
     - 61.6
     - 0.084
     - -3.360, 3.361
     - 31
   * - 
     - 5 us, gear
     - 4.20, 5.49, 2.42
     - 61.6
     - 0.084
     - -3.358, 3.357
     - 38
   * - 
     - 1 us, trapezoidal
     - 2.26, 2.29, 3.09
     - 61.6
     - 0.086
     - -3.361, 3.361
     - 50
   * - 
     - 1 us, gear
     - 2.28, 3.24, 2.78
     - 61.6
     - 0.083
     - -3.356, 3.356
     - 52

Every cycle of every run lies between 1.5 and 5.7 uA. The worst cycles of the
four runs of a corner agree within 0.3 uA at ss -40 C, 1.4 uA at tt 27 C and
ss 125 C, and 2.6 uA at ff 125 C, and the same cycle differs between runs by up
to 3.4 uA, about as much as the cycles of one run differ. The largest figures,
5.6 and 5.5 uA in the second cycle at ff 125 C with the 5 us step, come from the
short rest at the latch's saddle described under `Latch`_. The drop agrees
within 0.04 mV, the reverse charge within 0.005% of the forward charge, and Vf
within 7 mV. With the same step the first latch drew up to 43.7 uA in one cycle
at the rows' own point (``trace_former_tt_27``).

Sense supply over Ip and RL
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each point runs six cycles with the step of the sign-off benches, from a start
near its settled VRECT by a charge balance over a half cycle, and measures the
five cycles after the first. Each cell gives the largest mean current from
VRECT_A over one whole cycle, the reverse charge, the drop at the last Ip peak
and the mean VRECT. A drop marked "off" was read while the elements were not
conducting, and where VRECT sits at the clamp the elements turn on near the Ip
peak, so the drop there is read during the turn-on and is not the element's
drop.

Element at tt 27 C:

.. list-table::
   :header-rows: 1

   * - Ip (uA)
     - 10 kohm
     - 20 kohm
     - 50 kohm
     - 100 kohm
     - 200 kohm
   * - 200
     - 0.00 uA, 0.010%, 480 mV, 0.47 V
     - 0.10 uA, 0.019%, 248 mV, 1.45 V
     - 0.88 uA, 0.165%, 5 mV, 2.98 V
     - 3.35 uA, 0.522%, 1 mV, 4.33 V
     - 7.18 uA, 0.735%, 0 mV, 5.07 V
   * - 300
     - 0.05 uA, 0.038%, 566 mV, 0.94 V
     - 0.44 uA, 0.035%, 45 mV, 2.45 V
     - 3.01 uA, 0.214%, 45 mV, 4.81 V
     - 4.27 uA, 0.238%, 180 mV, 5.07 V
     - 5.62 uA, 0.244%, 159 mV, 5.08 V
   * - 500
     - 0.33 uA, 0.015%, 72 mV, 2.44 V
     - 1.97 uA, 0.070%, 43 mV, 4.46 V
     - 3.18 uA, 0.098%, 42 mV, 5.07 V
     - 4.61 uA, 0.104%, 43 mV, 5.08 V
     - 4.33 uA, 0.098%, 43 mV, 5.09 V
   * - 600
     - 0.60 uA, 0.020%, 70 mV, 3.01 V
     - 3.39 uA, 0.071%, 49 mV, 5.01 V
     - 3.89 uA, 0.074%, 51 mV, 5.07 V
     - 4.07 uA, 0.075%, 51 mV, 5.09 V
     - 3.12 uA, 0.077%, 51 mV, 5.09 V

Element at ss -40 C:

.. list-table::
   :header-rows: 1

   * - Ip (uA)
     - 10 kohm
     - 20 kohm
     - 50 kohm
     - 100 kohm
     - 200 kohm
   * - 200
     - 0.00 uA, 0.043%, 419 mV, 0.41 V
     - 0.00 uA, 0.022%, 324 mV, 0.58 V
     - 0.80 uA, 0.166%, 2 mV, 2.88 V
     - 4.19 uA, 0.565%, off, 4.22 V
     - 4.49 uA, 1.024%, off, 4.99 V
   * - 300
     - 0.04 uA, 0.054%, 466 mV, 0.88 V
     - 0.35 uA, 0.034%, 46 mV, 2.37 V
     - 4.31 uA, 0.239%, 132 mV, 4.71 V
     - 4.64 uA, 0.308%, 41 mV, 5.06 V
     - 4.18 uA, 0.292%, 11 mV, 5.08 V
   * - 500
     - 0.30 uA, 0.014%, 67 mV, 2.38 V
     - 1.94 uA, 0.076%, 37 mV, 4.38 V
     - 3.26 uA, 0.110%, 34 mV, 5.06 V
     - 3.10 uA, 0.114%, 36 mV, 5.08 V
     - 3.66 uA, 0.113%, 36 mV, 5.09 V
   * - 600
     - 0.55 uA, 0.020%, 61 mV, 2.95 V
     - 2.87 uA, 0.080%, 41 mV, 5.00 V
     - 2.71 uA, 0.084%, 44 mV, 5.07 V
     - 3.44 uA, 0.085%, 44 mV, 5.09 V
     - 3.06 uA, 0.086%, 44 mV, 5.09 V

Element at ff 125 C:

.. list-table::
   :header-rows: 1

   * - Ip (uA)
     - 10 kohm
     - 20 kohm
     - 50 kohm
     - 100 kohm
     - 200 kohm
   * - 200
     - 0.04 uA, 0.024%, 329 mV, 0.81 V
     - 0.15 uA, 0.040%, 308 mV, 1.57 V
     - 0.75 uA, 0.174%, 60 mV, 3.14 V
     - 5.20 uA, 0.441%, 14 mV, 4.48 V
     - 5.97 uA, 0.652%, 17 mV, 5.07 V
   * - 300
     - 0.09 uA, 0.024%, 348 mV, 1.38 V
     - 0.55 uA, 0.054%, 49 mV, 2.58 V
     - 6.11 uA, 0.234%, 42 mV, 4.95 V
     - 4.91 uA, 0.254%, 153 mV, 5.07 V
     - 3.49 uA, 0.263%, 77 mV, 5.08 V
   * - 500
     - 0.35 uA, 0.024%, 83 mV, 2.53 V
     - 4.11 uA, 0.087%, 54 mV, 4.58 V
     - 3.90 uA, 0.112%, 54 mV, 5.07 V
     - 6.12 uA, 0.113%, 54 mV, 5.08 V
     - 5.41 uA, 0.113%, 54 mV, 5.09 V
   * - 600
     - 0.56 uA, 0.029%, 83 mV, 3.10 V
     - 5.23 uA, 0.085%, 62 mV, 5.01 V
     - 6.07 uA, 0.087%, 65 mV, 5.08 V
     - 5.34 uA, 0.088%, 65 mV, 5.09 V
     - 5.16 uA, 0.088%, 65 mV, 5.09 V

The first latch at tt 27 C, from the cells of revision 988c131:

.. list-table::
   :header-rows: 1

   * - Ip (uA)
     - 10 kohm
     - 20 kohm
     - 50 kohm
     - 100 kohm
     - 200 kohm
   * - 200
     - 0.03 uA, 0.120%, 372 mV, 0.68 V
     - 1.75 uA, 9.912%, 62 mV, 1.27 V
     - 0.87 uA, 0.154%, 82 mV, 2.98 V
     - 9.69 uA, 0.391%, 5 mV, 4.32 V
     - 10.26 uA, 0.638%, off, 5.07 V
   * - 300
     - 1.22 uA, 18.781%, 306 mV, 1.09 V
     - 0.41 uA, 0.032%, 45 mV, 2.45 V
     - 18.67 uA, 0.168%, 40 mV, 4.74 V
     - 3.31 uA, 0.203%, 162 mV, 5.07 V
     - 3.19 uA, 0.192%, 150 mV, 5.08 V
   * - 500
     - 0.39 uA, 0.013%, 72 mV, 2.44 V
     - 13.45 uA, 0.054%, 43 mV, 4.40 V
     - 25.95 uA, 0.079%, 50 mV, 5.07 V
     - 19.07 uA, 0.077%, 53 mV, 5.08 V
     - 19.11 uA, 0.079%, 43 mV, 5.09 V
   * - 600
     - 0.61 uA, 0.017%, 70 mV, 3.01 V
     - 43.71 uA, 0.055%, 70 mV, 5.00 V
     - 27.34 uA, 0.056%, 71 mV, 5.07 V
     - 20.08 uA, 0.056%, 51 mV, 5.09 V
     - 20.01 uA, 0.065%, 51 mV, 5.09 V

The element draws at most 7.2 uA from VRECT_A over any whole cycle at every point
and corner, against the 10 uA of the ``sense_supply_worst`` row. The first latch
drew more than 10 uA at ten of its twenty points, up to 43.7 uA at 600 uA and
20 kohm, and where VRECT stays near the elements' supply limit (200 uA at
20 kohm, 300 uA at 10 kohm) it passed 9.9% and 18.8% of reverse charge, against
0.02% and 0.04% for the element. Below about 2.5 V of VRECT the elements do not
sense and the junctions conduct, so the supply there is near zero and the drop is
a junction's. At 200 uA and 200 kohm the reverse charge reaches 0.74% at tt 27 C,
0.65% at ff 125 C and 1.02% at ss -40 C, because the elements conduct for only a
short part of each half cycle while the clamp holds VRECT, so the reverse charge
of the sense references weighs more.

Drop against Ip
~~~~~~~~~~~~~~~

The sweep runs at tt 27 C and 20 kohm for eight cycles, from a start near each
settled VRECT. The sense circuits were fed from a separate 5 V supply so that
they would work at low VRECT. The 600 uA figure is ``operate_tt_27``.

.. list-table::
   :header-rows: 1

   * - Ip (uA)
     - VRECT (V)
     - drop (mV)
   * - 20
     - 1.18
     - 588.7
   * - 50
     - 1.19
     - 593.4
   * - 100
     - 1.24
     - 591.5
   * - 200
     - 1.96
     - 534.9
   * - 400
     - 3.46
     - 40.9
   * - 600
     - 5.01
     - 49.0

Below about 2 V of VRECT the elements did not turn on and conducted through their
junctions, and the separate supply then drew about 64 to 70 uA. The P-type sense
reference sits on VRECT with its body on VRECT_A, so with VRECT 3 V or more below
VRECT_A its threshold is far off, which is the likely cause. This was not
investigated further. In the bridge VRECT_A is VRECT, so at 20 kohm the elements
work only from about 300 uA, where VRECT passes 2.5 V. The rectifier paper's
MDDE keeps a low drop down to about 30 uA. A lower load or a smaller Ip needs a
sense circuit that works from a lower supply.

Cross-checks
~~~~~~~~~~~~

The drop at the Ip peak in the bridge (49.0 mV at tt 27 C, about 595 uA) agrees
with the DC drop at 600 uA (52.2 mV N-type, 50.7 mV P-type) within 7%.

For the reverse charge, the run ``late_release_tt_27`` starts each flip 100 us
before the zero crossing of Ip and delays the elements' release by 1.5 us, so the
conducting pair is still on when the inductor current builds. It measured a
release 1.50 us after the flip, a loop voltage of 4.75 V, and 71.2 pC (P-type on
VP) and 71.0 pC (N-type on VN) of reverse charge inside that flip window. By
hand, the inductor current grows at k = (4.75 V - 0.70 V diode) / 1 mH =
4050 A/s. Cp supplies it and collapses by k t^2 / (2 Cp), and the pair
(87 + 84.5 ohm) turns that into an element current I0 - k t^2 / (2 Cp R). With I0
about 70 uA, the element reverses at t0 = 0.81 us and passes
k (T^3 - t0^3) / (6 Cp R) - I0 (T - t0) = 55 pC by T = 1.51 us. The two agree
within a factor of 1.3. The plan's estimate of about 6 nC for a release 1.5 us
late assumed that the elements carry the whole inductor current, but Cp carries
nearly all of it, so the release delay costs about a hundred times less than the
plan assumed.

Run time
~~~~~~~~

The times are those of the tt 27 C runs of ``make study``, seven runs at a time on
an eight-core machine, each ngspice run on one core.

.. list-table::
   :header-rows: 1

   * - run
     - devices
     - simulated
     - maximum step
     - time (s)
   * - ``operate_tt_27``, ``operate_gear_tt_27``
     - 179 MOSFET instances, 6 PNPs, 4 deep n-well diodes, the stand-in network
     - 4 cycles, 20 ms
     - 5 us, 1 us in the flip windows
     - 39.3, 39.8
   * - ``operate_1u_tt_27``, ``operate_1u_gear_tt_27``
     - the same
     - 4 cycles
     - 1 us
     - 62.3, 60.8
   * - ``supply_tt_27_600u_20k``
     - the same
     - 6 cycles
     - 5 us, 1 us in the flip windows
     - 52.9
   * - ``late_release_tt_27``
     - the same
     - 3 cycles
     - 5 us, 1 us in the flip windows
     - 34.0
   * - ``clock_stop_tt_27``
     - the same
     - 4 cycles
     - 5 us, 1 us in the flip windows
     - 30.8
   * - ``cold_10k_tt_27``, with and without the parasitic devices
     - the same
     - to 1 V, under one cycle
     - 10 us
     - 10.7, 9.7
   * - ``dc_tt_27``
     - 99 MOSFET instances, 1 deep n-well diode
     - 5.2 ms of ramp
     - 0.05 us
     - 73.5
   * - ``loop_tt_27``
     - the four opened latches
     - DC sweep in 0.5 mV steps
     - none
     - 10.0

A four-cycle run with the sign-off step takes about two thirds of the time at
1 us everywhere, about 8 s per simulated cycle after a model load of a few
seconds. All 132 runs of ``make study`` took 16 minutes
with seven at a time. The review of the clamp change counted about 364
transients for the bridge sign-off. At three cycles each and this speed that is
about 30 s per run and 3 core-hours in all, against the 30 minutes on two cores
that the plan allows. The extracted bridge adds the flip switches as fingers, the
drivers, the clamp and the wiring capacitance, so its runs will be slower still.
The run count has to fall by about an order of magnitude before the bridge fits
its budget, and the first bridge issue must measure it on the extracted netlist.

Candidates
----------

Each candidate was simulated with ``mdde_dc`` and, from the third on, with the
bridge testbench. Only the chosen one has every figure at every corner.

.. list-table::
   :header-rows: 1

   * - candidate
     - what was tried
     - what limited it
   * - 1
     - set device at 1/8 of the reference, release comparator balanced (8 of 8),
       comparators at L = 2 um, current sources at L = 4 um, plain inverters after
       the comparators, the kit's p+ junction diode (``diode_pd2nw_05v5``) as the
       series diode, the kit's n+ junction diode as the cold-start junction
     - the transient stopped with 'timestep too small' on the main gate's rising
       edge with the junction series diode; the P-type latch started on at idle,
       because the balanced release comparator read zero volts as forward; the
       P-type turn-on (53 mV) lay at its own drop at 600 uA (50 mV), so its
       comparator sat mid-rail and its inverter drew 13.6 uA
   * - 2
     - set device at 1/64, release at 14 of 16, a diode-connected device as the
       series diode, long first inverters
     - the release tripped on the reverse side: N-type up to 12.5 mV at ff 125 C,
       P-type 3 to 12 mV at every corner, from the drain-voltage difference
       between the comparator and its reference
   * - 3
     - comparators at L = 4 um, current sources at L = 16 um, release at 12 of 16
     - thresholds right (turn-on 143 to 220 mV, release 2 to 6 mV forward), but
       the kit's n+ junction diode between two nodes near VRECT showed tens of uA
       of reverse current in simulation, so the cold-start junction became the
       drain of a gated device; the clock-stop run at ss -40 C then gave 62.8%
       reverse charge, because the pull-off through the series diode lifted the
       P-type gate only to 0.78 V at VRECT_A of 3 V, short of the latch inverter
   * - 4 (chosen)
     - Schmitt triggers after both comparators, latch inverters skewed towards the
       on rail, keepers at L = 4 um, series diodes 4 um wide
     - meets the sense margin (151 mV at least) and 1% of reverse charge, clocked
       and after the clock stops, at all four corners, with a drop of 65 mV at
       most; works only from about 2.5 V of VRECT; its latch, on the main gate,
       was replaced as described under `Latch`_

Between candidates 3 and 4, Schmitt triggers at L = 16 um cut the clocked sense
supply at tt 27 C from 8.5 to 2.2 uA, but the cold-start transient at ss 125 C
then advanced only about 20 us of simulated time in 20 s, so L = 4 um was kept.
Two simulator settings mattered for the first latch. With the gear method at
reltol 1e-3 the main gate latches settled at their metastable point, and with a
maximum step of 0.2 us in ``mdde_dc`` the N-type latch let go when its set
comparator did. The testbenches therefore use the trapezoidal method at reltol
1e-3 and, for ``mdde_dc``, a step of 0.05 us. `Latch`_ explains the first and
shows the element's latch with both methods.

Choice and open points
----------------------

Candidate 4, with the latch of `Latch`_, is the MDDE of the bridge. Its figures
at the four corners meet the drop row (at most 360 mV), the reverse-charge rows
(at most 1%, clocked and after the clock stops), the sense margin row (at least
100 mV) and the ``sense_supply_worst`` row (at most 10 uA) with margin, in this
schematic-level study. What remains open:

- The study uses a stand-in flip network of smooth switches and diodes, a
  stand-in clamp and no layout. Every figure must be measured again on the
  extracted bridge.
- The elements need about 2.5 V of VRECT_A to work, so at 20 kohm they conduct
  through their junctions below about 300 uA of Ip.
- The element's latch can still rest at its saddle for a fraction of a
  millisecond under the 5 us step, which added 3.4 uA to one cycle of
  ``operate`` at ff 125 C. No point of the sweep passes 10 uA (the largest is
  7.2 uA, at tt 27 C, 200 uA and 200 kohm), and no point of the sweep is listed
  as over the row.
- At 200 uA and 200 kohm the clocked reverse charge reaches 1.02% at ss -40 C,
  where the elements conduct for a short part of each half cycle. The row holds
  600 uA and 20 kohm, where it is 0.08%.
- The bench needed three settings to run away from 20 kohm (smooth switches,
  1 ohm on the deep n-well diodes, ``rshunt``), and the study driver runs a
  stopped run once more with gmin 1e-10. No run of ``make study`` on 2026-12-21
  needed that retry.
- The opened-diode and quarter-width faults are not planted yet.
- Mismatch of the release comparator is not simulated. Its offset sets how far
  the release lies from zero, and the reverse charge stays small on either side
  because the current slope at the release is slow.
- The bridge sign-off budget does not hold at these run times.
