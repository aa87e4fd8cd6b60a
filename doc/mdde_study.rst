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
voltage, a latch on the main gate and one pull-off path with a series diode. The
N-type element connects its rail VSS to a transducer terminal X and conducts when
X falls below VSS. The P-type element connects X to its rail VRECT and conducts
when X rises above VRECT.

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
reference width on X, so it trips when the forward voltage is about 4 nVt, and
turns the main fully on through the set device. The release comparator has 12 of
the 16 units, so it reports the element as forward only above a few mV. A Schmitt
trigger follows each comparator, so that the latch sees clean edges even when X
moves slowly. The release comparator's output and the flip clock meet in one
gate that drives one pull-off device, and the series diode (a diode-connected
thick-oxide device) sits in series with it. An opened series diode therefore
leaves the main on through the flip. A keeper holds the gate between set and
release. The pull-off leaves the gate a diode drop short of the off rail, up to
about 1.8 V at ss -40 C, so the latch inverter's threshold is skewed towards the
on rail and the keeper completes the turn-off once it trips. A PMOS whose gate is
VRECT_A holds the main gate at its source while VRECT_A has no supply.

The cold-start junction of each element is the drain of a thick-oxide NMOS held
off, in an isolated p-well on the element's anode side, with ad = 100 um2. It
does not inject into the substrate, because its deep n-well is tied to the
p-well. The kit's own junction diode models could not be used for it in
simulation: their series resistance is 981e-12 ohm, and a diode of that model
between two nodes near VRECT showed tens of uA at 20 mV of reverse bias, with a
different value under the other matrix solver.

``mdde_bias`` draws about 0.8 uA from VRECT_A through a stack of ten long PMOS
and serves all four elements.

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
   * - ``benches/mdde_dc.sp``
     - one element of each type with a forced forward voltage, ramped from 20 mV
       reverse to 400 mV forward in 1 ms and back in 4 ms, and the junctions in
       parallel with the elements forced to 600 uA. The ramp carries the elements
       well past 600 uA, and the drop is read where the current passes 600 uA on
       the way back
   * - ``benches/mdde_study.sp``
     - four elements with the transducer of ``benches/transducer.inc``, CL, RL
       and a stand-in flip network (ideal switches and diodes with the 1 mH, 5 ohm
       inductor and a 10 kohm damping resistor), started settled and run for whole
       cycles
   * - ``benches/mdde_cold_start.sp``
     - the same bridge with no clock and CL from 0 V, stopped at 1 V
   * - ``benches/mdde_parasitics.inc``
     - the vertical PNPs of the P-type elements' p+ diffusions on VP, VN and
       VRECT and the deep n-well diodes on VP and VN, sized from the schematics
       and included by both bridge testbenches

The figures below are from ``make study`` on 2026-12-20 with the cells as
committed, five runs at a time, each ngspice run on one core.

Results at the corners
----------------------

The bridge runs use 600 uA and 20 kohm. VRECT is not clamped in this testbench,
so it settles at 5.1 to 5.3 V, above the 5.1 V that the clamp will hold.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 27 C
     - ss -40 C
     - ss 125 C
     - ff 125 C
   * - N-type turn-on (mV forward)
     - 170
     - 143
     - 220
     - 206
   * - P-type turn-on (mV forward)
     - 166
     - 143
     - 185
     - 194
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
     - 438, 519
     - 603, 660
     - 151, 319
     - 165, 310
   * - drop at 600 uA, DC, N-type and P-type (mV)
     - 52.2, 50.7
     - 45.9, 45.9
     - 75.0, 70.1
     - 65.7, 60.9
   * - drop at the Ip peak in the bridge, worst element (mV)
     - 48.4
     - 41.4
     - 65.0
     - 60.2
   * - reverse charge, clocked (% of forward)
     - 0.058
     - 0.073
     - 0.084
     - 0.056
   * - of which inside the flip windows (%)
     - 0.005
     - 0.005
     - 0.042
     - 0.006
   * - reverse charge after the clock stops at VRECT = 3 V (%)
     - 0.042
     - 0.049
     - 0.036
     - 0.047
   * - forward charge per element and cycle (nC)
     - 715
     - 698
     - 742
     - 742
   * - Vf1, Vf2 (V) and their asymmetry (% of VRECT)
     - -3.28, 3.22, 1.10
     - -2.98, 2.93, 1.00
     - -3.67, 3.61, 1.17
     - -3.65, 3.58, 1.24
   * - sense supply of the four elements and the bias, clocked (uA)
     - 2.48
     - 2.55
     - 1.76
     - 2.37
   * - sense current of one element at DC (uA), bias cell (uA)
     - 0.22, 0.83
     - 0.19, 0.75
     - 0.13, 0.46
     - 0.19, 0.72
   * - cold start to 1 V at 10 kohm, 200 kohm, 10 kohm without the parasitic
       devices (cycles)
     - 0.84, 0.77, 0.84
     - 0.89, 0.79, 0.89
     - 0.86, 0.77, 0.86
     - 0.84, 0.75, 0.84

The sense margin is the smallest junction drop at 600 uA minus the forward
voltage at which the main turns on. The deep n-well of a flip switch (3600 um2)
is the lowest junction at every corner, and at 125 C it leaves 151 mV, against
the 100 mV that the row asks. The turn-on voltage rises with temperature and the
junction falls, so 125 C is the tight end. The reverse charge of about 0.4 nC per
element and cycle outside the flip windows includes the current of the P-type
sense references, about 0.15 uA from VRECT into the rail pin at DC, and of the
N-type references into VSS. It was not broken down further. Inside the flip
windows the reverse charge stays at 0.042% of the forward charge or less.

Cold start takes less than one cycle with and without the parasitic devices,
because the cold-start junctions cannot inject and the P-type main's well is
switched.

Drop against Ip
~~~~~~~~~~~~~~~

The sweep runs at tt 27 C and 20 kohm for eight cycles, from a start near each
settled VRECT. The sense circuits were fed from a separate 5 V supply so that
they would work at low VRECT.

.. list-table::
   :header-rows: 1

   * - Ip (uA)
     - 20
     - 50
     - 100
     - 200
     - 400
     - 600
   * - VRECT (V)
     - 1.25
     - 1.26
     - 1.31
     - 1.99
     - 3.58
     - 5.21
   * - drop at the Ip peak (mV)
     - 590
     - 595
     - 593
     - 547
     - 39.7
     - 48.4

Below about 2 V of VRECT the elements did not turn on and conducted through their
junctions, and the separate supply then drew about 75 uA. The P-type sense
reference sits on VRECT with its body on VRECT_A, so with VRECT 3 V or more below
VRECT_A its threshold is far off, which is the likely cause. This was not
investigated further. In the bridge VRECT_A is VRECT, so at 20 kohm the elements
work only from about 300 uA, where VRECT passes 2.5 V. The rectifier paper's
MDDE keeps a low drop down to about 30 uA. A lower load or a smaller Ip needs a
sense circuit that works from a lower supply.

Cross-checks
~~~~~~~~~~~~

The drop at the Ip peak in the bridge (48.4 mV at tt 27 C, about 595 uA) agrees
with the DC drop at 600 uA (52.2 mV N-type, 50.7 mV P-type) within 8%. The bridge
run drives the main gates from a VRECT of 5.21 V against 5.0 V in the DC
testbench.

For the reverse charge, the run ``late_release_tt_27`` starts each flip 100 us
before the zero crossing of Ip and delays the elements' release by 1.5 us, so the
conducting pair is still on when the inductor current builds. It measured a
release 1.51 us after the flip, a loop voltage of 4.75 V, and 60.5 pC (P-type on
VP) and 77.0 pC (N-type on VN) of reverse charge inside that flip window. By hand,
the inductor current grows at k = (4.75 V - 0.70 V diode) / 1 mH = 4050 A/s. Cp
supplies it and collapses by k t^2 / (2 Cp), and the pair (87 + 84.5 ohm) turns
that into an element current I0 - k t^2 / (2 Cp R). With I0 about 70 uA, the
element reverses at t0 = 0.81 us and passes k (T^3 - t0^3) / (6 Cp R) -
I0 (T - t0) = 55 pC by T = 1.51 us. The two agree within a factor of 1.4. The
plan's estimate of about 6 nC for a release 1.5 us late assumed that the
elements carry the whole inductor current, but Cp carries nearly all of it, so
the release delay costs about a hundred times less than the plan assumed.

Run time
~~~~~~~~

The times are those of the tt 27 C runs, timed again with six runs at a time on
an eight-core machine, each ngspice run on one core.

.. list-table::
   :header-rows: 1

   * - run
     - devices
     - simulated
     - maximum step
     - time (s)
   * - ``operate_tt_27``
     - 127 MOSFETs, 6 PNPs, 4 deep n-well diodes, the stand-in network
     - 4 cycles, 20 ms
     - 1 us
     - 83.8
   * - ``late_release_tt_27``
     - the same
     - 3 cycles, 15 ms
     - 1 us
     - 62.1
   * - ``clock_stop_tt_27``
     - the same
     - 4 cycles
     - 1 us
     - 76.2
   * - ``cold_10k_tt_27``, with and without the parasitic devices
     - the same
     - to 1 V, under one cycle
     - 10 us
     - 12.7, 11.7
   * - ``dc_tt_27``
     - 58 MOSFETs, 4 junctions
     - 5.2 ms of ramp
     - 0.05 us
     - 97.7

A bridge run costs about 20 s per simulated cycle, with about 7 s of model load
on top. The review of the clamp change counted about 364 transients for the
bridge sign-off. At three cycles each that is about 65 s per run and 6.6
core-hours in all, or about 3.3 hours on two cores, against the 30 minutes that
the plan allows. The extracted bridge adds the flip switches as fingers, the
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
       most; works only from about 2.5 V of VRECT

Between candidates 3 and 4, Schmitt triggers at L = 16 um cut the clocked sense
supply at tt 27 C from 8.5 to 2.2 uA, but the cold-start transient at ss 125 C
then advanced only about 20 us of simulated time in 20 s, so L = 4 um was kept.
Two simulator settings matter for these latches. With the gear method at
reltol 1e-3 the main gate latches settled at their metastable point, and with a
maximum step of 0.2 us in ``mdde_dc`` the N-type latch let go when its set
comparator did. The testbenches therefore use the trapezoidal method at reltol
1e-3 and, for ``mdde_dc``, a step of 0.05 us.

Choice and open points
----------------------

Candidate 4 is the MDDE of the bridge. Its figures at the four corners meet the
drop row (at most 360 mV), the reverse-charge rows (at most 1%, clocked and after
the clock stops) and the sense margin row (at least 100 mV) with margin, in this
schematic-level study. What remains open:

- The study uses a stand-in flip network of ideal switches and diodes, no clamp
  and no layout. Every figure must be measured again on the extracted bridge.
- The elements need about 2.5 V of VRECT_A to work, so at 20 kohm they conduct
  through their junctions below about 300 uA of Ip.
- The opened-diode and quarter-width faults are not planted yet.
- Mismatch of the release comparator is not simulated. Its offset sets how far
  the release lies from zero, and the reverse charge stays small on either side
  because the current slope at the release is slow.
- The bridge sign-off budget does not hold at these run times.
