MDDE bias-flip bridge
=====================

The bridge rectifies the current of a piezoelectric transducer onto VRECT with
four minuscule-drop diode equivalents (MDDE) and flips the transducer voltage at
each zero crossing of its current through one off-chip inductor, as the rectifier
paper's single-inductor bias-flip network does. The block is ``mdde_bridge`` in
``cells/mdde_bridge.spice``. It exists as a schematic only, and its VRECT clamp is
not built yet.

Design
------

.. list-table::
   :header-rows: 1

   * - pin
     - meaning
   * - VP, VN
     - transducer terminals
   * - LX, LY
     - off-chip flip inductor
   * - VRECT_P, VRECT_N
     - rails of the P-type elements on VP and VN, joined to VRECT outside the block
   * - VSS_P, VSS_N
     - rails of the N-type elements on VP and VN, joined to ground outside the block
   * - VSUB
     - substrate and the bodies of the substrate devices
   * - VRECT_A
     - supply of the drivers, the element sense circuits and the bias, joined to
       VRECT outside the block
   * - VSS_C
     - source of the clamp's shunt device, joined to ground outside the block;
       unconnected inside until the clamp is built
   * - CLK_A, CLK_B
     - flip clocks, 0 V to the corner supply, 45 us from each zero crossing of Ip

The elements are those of the MDDE design study (``doc/mdde_study.rst``) with
their shared bias. Every element is released at both flips: a NOR gate and an
inverter on VRECT_A join CLK_A and CLK_B into the elements' clock.

Flip switch A connects LX to VP and switch B connects LY to VN. Each is a
thick-oxide NMOS of 1000 um, 40 fingers of 25 um at L = 0.5 um, in an isolated
p-well whose p-well and deep n-well are both tied to its own terminal, so that its
drain junction is the steering diode of the other flip. The schematic writes each
switch as one instance of one finger with ``m = 40`` and the junction sizes that
``lieflip::switch_junctions`` gives for that proc call (``ad = 3.5``,
``as = 3.6813``, ``pd = 25.28``, ``ps = 26.5445``). A high-resistance poly
resistor of 1.41 um by 45 um, about 10 kohm, damps the ring of LX and LY after each
flip.

Each switch has a bootstrap driver (``flip_driver``) whose ground is the switch's
source S and whose supply is a boot node BOOT on a 25 pF MIM capacitor.

* The boot capacitor charges from VRECT_A through one PMOS gated by a flag F. F is
  set while the switch is on and cleared only once S has come down to ground,
  where the element on S holds it. The boot capacitor therefore never returns its
  charge to VRECT_A while S sits high, and it takes its charge only after the
  other switch's flip has ended.
* The gate is held at S by a half latch: the gate's own inverter keeps a weak
  hold device on while the gate is low. The high gate needs no holding device,
  because it keeps its charge on the switch's own 7 pF for the 45 us of a pulse,
  and it rises with S as the flip lifts S.
* A current mirror of about a hundred to one sets the gate from the boot node, and
  a second mirror drives a pull-down that resets it. Each mirror's input current
  comes from the ground domain through an NMOS cascode whose gate sits at VRECT_A,
  so no device between the domains sees more than BOOT - VRECT_A.
* The set pulse is the clock while a copy delayed by about 1.5 us is still low,
  and the reset pulse is the delayed copy while the clock is already low. Each is
  made by an inverter that the other signal supplies, so neither depends on
  VRECT_A. The set current comes from a long device at a few uA, and the reset
  charge is held to what 2 pF takes up.

The transducer floats. Its common mode is held only by about 10 pF from each
terminal to ground, so any charge that the drivers exchange with a terminal during
a flip moves both terminals by about 50 mV per pC, and a terminal pushed into its
element's clamp before the flip has ended loses the rest of the flip. This shaped
the driver. Drivers that charged the boot capacitor while S was falling, or that
drew their set current from S for the whole pulse, pushed VP into VRECT before the
flip had ended and flipped about half of the voltage. Those that kept a
floating latch powered at a fraction of a volt between flips turned a switch on
without a clock at 125 C. The design of ``cells/flip_driver.spice`` avoids both.

At 1.3 V of VRECT_A at ss -40 C, the case of finding T2 of the design review, the
drivers still turn their switches on, because the set path needs only one
threshold: the set current comes from the clock's own level, and the boot node
charges through one PMOS whose gate the flag pulls down to S. They do not hold
the off state there, and the flip network gains nothing from its flips at that
voltage (see Low supply).

Running the bench
-----------------

``benches/operate.sp`` runs the bridge with the transducer, the flip inductor,
10 pF on each of VP, VN, LX and LY, the load and the junction devices of
``benches/bridge_parasitics.inc`` that extraction leaves out. It reads only the
block's pins and its own testbench nets. Sign-off runs it on the schematic in
``bridge_ci`` and ``bridge_schematic``, and you can run it alone with

::

    signoff sim signoff/bridge_ci.toml operate --corner tt_27 --schematic

The run starts settled just before the flip that raises VP, with VRECT from
``vinit`` (3.6, 4.6 or 4.8 V for loads below 15 kohm, below 50 kohm and above).
Both clocks start high and fall at once, which resets both drivers, and the
inductor is joined only after those resets, because the operating point leaves the
driver's gate state open. The transducer current and the clock start after
``settle`` (5 us). Two whole cycles follow, with a maximum step of 5 us and PWL
marks that hold the step at 1 us or less for 60 us from each clock edge, at
reltol 1e-4 and abstol 0.1 nA.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``mdde_drop_mv``
     - largest forward drop of the four elements at the peaks of Ip in the last cycle
   * - ``reverse_charge_pct``
     - reverse charge of the four elements over their forward charge in the last
       cycle, and its parts inside and outside the clock windows
   * - ``vf1_v``, ``vf2_v``
     - flipped voltage at the end of each clock pulse of the last cycle, and
       ``vstart1_v``, ``vstart2_v`` at its start
   * - ``flip_loss_pct``
     - mean of 1 - Vf / Vstart over the two flips of the last cycle
   * - ``flip_asym_pct``, ``flip_asym_worst_pct``
     - \|Vf1 - Vf2\| over the cycle's mean VRECT, in the last cycle and the
       largest over the cycles after the first
   * - ``sense_supply_worst_ua``
     - largest mean current from VRECT_A over a cycle after the first
   * - ``vrect_v``, ``vrect_peak_v``
     - mean VRECT of the last cycle and the highest over the run
   * - ``lx_over_vp_v``, ``ly_over_vn_v``
     - highest V(LX) - V(VP) and V(LY) - V(VN) over the run

A per-cycle reading that fails is printed as not measured, and the worst figures
print no number for a run that stopped early or has no whole cycle after the
first. ``tests/operate.test`` holds these rules on made-up waveforms.

Switch size
-----------

The flip switches are 1000 um wide. A sweep of 500, 1000 and 2000 um at 20 kohm,
with the boot capacitor scaled with the switch (12.5, 25 and 50 pF), gave the
figures below on the schematic (``make bridge-study``, run of 2026-12-21).

.. list-table::
   :header-rows: 1

   * - width
     - corner
     - Vf1 / Vf2 (V)
     - flip loss (%)
     - VRECT (V)
   * - 500 um
     - tt 27 C
     - 2.67 / 2.60
     - 45.9
     - 4.83
   * - 1000 um
     - tt 27 C
     - 2.89 / 2.81
     - 41.9
     - 4.87
   * - 2000 um
     - tt 27 C
     - 3.04 / 2.95
     - 39.3
     - 4.90
   * - 500 um
     - ss 125 C
     - 2.88 / 2.80
     - 42.2
     - 4.87
   * - 1000 um
     - ss 125 C
     - 3.17 / 3.07
     - 37.1
     - 4.93
   * - 2000 um
     - ss 125 C
     - 3.35 / 3.25
     - 33.9
     - 4.97

Doubling the switch from 1000 to 2000 um lowers the flip loss by 2.6 points at
tt 27 C and 3.2 points at ss 125 C and raises VRECT by 30 to 40 mV, while it
doubles the switch's area, its gate charge and the boot capacitor. Most of the
loss is the steering junction, which drops about 0.7 V twice in each flip, so a
wider channel gains little, and 1000 um stays.

The flipped voltage agrees with the damped LC estimate. At tt 27 C the flip that
raises VP starts from |VP - VN| = 4.86 V. The steering junction drops
0.69 V plus 2.2 ohm of dynamic resistance (from a DC sweep of one switch's drain
junction with its gate on its source: 0.61, 0.71, 0.77 and 0.80 V at 1, 10, 30
and 50 mA), the switch at a gate-source voltage of 4.0 V adds about 2.2 ohm and
the inductor 5 ohm. With Z0 = sqrt(L / Cp) = 95.3 ohm the estimate is
(4.86 - 0.69) exp(-pi 9.4 / (2 95.3)) - 0.69 = 2.88 V, against 2.81 V in the run,
and the estimated peak of 40.6 mA against 40.1 mA.

Results
-------

The table gives the figures of ``operate`` on the schematic at 600 uA, from the run
of ``signoff run signoff/bridge_schematic.toml`` on 2026-12-21. The figures at
20 kohm come from a start at 4.6 V after two cycles, and VRECT is still rising
there, because the clamp that holds it near 5 V is not built yet. The sense supply
is the largest over the loads of the row; at 200 kohm, without the clamp, VRECT
reaches 7.0 to 7.1 V in the run.

.. list-table::
   :header-rows: 1

   * - corner
     - drop (mV)
     - reverse charge (%)
     - Vf1 / Vf2 (V)
     - asymmetry (%)
     - VRECT at 20 kohm (V)
     - sense supply (uA)
   * - tt -40 C
     - 40.8
     - 0.080
     - 2.71 / 2.64
     - 1.54
     - 4.83
     - 6.61
   * - tt 27 C
     - 49.7
     - 0.068
     - 2.89 / 2.81
     - 1.68
     - 4.87
     - 7.00
   * - tt 125 C
     - 65.1
     - 0.069
     - 3.17 / 3.08
     - 1.92
     - 4.93
     - 4.17
   * - ss -40 C
     - 42.1
     - 0.078
     - 2.70 / 2.63
     - 1.55
     - 4.83
     - 5.89
   * - ss 27 C
     - 51.5
     - 0.068
     - 2.89 / 2.81
     - 1.69
     - 4.87
     - 4.84
   * - ss 125 C
     - 67.8
     - 0.062
     - 3.17 / 3.08
     - 1.96
     - 4.94
     - 8.12
   * - ff -40 C
     - 39.6
     - 0.087
     - 2.72 / 2.64
     - 1.54
     - 4.83
     - 7.30
   * - ff 27 C
     - 47.9
     - 0.083
     - 2.90 / 2.82
     - 1.67
     - 4.87
     - 5.85
   * - ff 125 C
     - 62.5
     - 0.093
     - 3.17 / 3.08
     - 1.90
     - 4.93
     - 5.63

Each of the two cycles gave the same asymmetry, so the worst over the cycles after
the first equals the last. The 40 mismatch samples at tt 27 C gave asymmetries
from 0.05% to 3.47%. The same rows at the four ``bridge_ci`` corners with 10
samples gave the same figures at those corners. Every row of the table meets its
limit on the schematic: the drop at most 360 mV, the reverse charge under 1%, the
asymmetry at most 10% and the sense supply at most 10 uA. ``vrect_peak`` fails
(6.97 to 7.12 V at 200 kohm) until the clamp is built, and ``oxide_stress`` waits
for its post script.

The gate of the conducting switch stays high through each flip. The bridge study
read the saved waveforms of the last cycle at 20 kohm: while the inductor carried
more than 1 mA, the lowest gate-source voltage was 4.03 V (switch A) and 4.10 V
(switch B) at tt 27 C, and 4.02 V and 4.12 V at ss -40 C, with peaks of 39 to
41 mA. V(LX) - V(VP) stayed below 4.94 V and V(LY) - V(VN) below 4.85 V.

Time step
---------

The default step (5 us between flips and 1 us marks for 60 us from each clock
edge) was compared with 1 us everywhere and with 0.1 us everywhere, at 20 kohm
(bridge study, run of 2026-12-21).

.. list-table::
   :header-rows: 1

   * - corner and step
     - VRECT (V)
     - drop (mV)
     - reverse charge (%)
     - Vf1 / Vf2 (V)
     - seconds
   * - tt 27 C, default
     - 4.874
     - 49.67
     - 0.0680
     - 2.893 / 2.811
     - 28.5
   * - tt 27 C, 1 us
     - 4.875
     - 49.67
     - 0.0796
     - 2.894 / 2.812
     - 49.0
   * - tt 27 C, 0.1 us
     - 4.876
     - 49.67
     - 0.0688
     - 2.897 / 2.813
     - 177.9
   * - ss -40 C, default
     - 4.832
     - 42.08
     - 0.0749
     - 2.694 / 2.619
     - 36.9
   * - ss -40 C, 1 us
     - 4.833
     - 42.08
     - 0.0741
     - 2.695 / 2.622
     - 51.5
   * - ss -40 C, 0.1 us
     - 4.833
     - 42.08
     - 0.0745
     - 2.695 / 2.624
     - 195.7

VRECT and the drop agree within 0.02%, and Vf within 5 mV. The reverse charge of
the default agrees with the 0.1 us run within 1.2% at both corners, but the 1 us
run read 17% more at tt 27 C, which misses the 2% that the comparison asks.
Nearly all of that charge lies outside the flip windows, where it comes from the
elements' latch edges, and at 0.07% of the forward charge it scatters by that much
between step settings. The part inside the flip windows agrees within 1%. The
stress figure, which R3 asks to confirm at a tenth of the fine step, comes with
its post script.

Low supply
----------

Finding T2 asks the drivers to flip from 1.3 V of VRECT_A at ss -40 C. The bridge
study ran ``operate`` there at 10 kohm from a VRECT of 1.3 V for three cycles,
with the clock and without it.

.. list-table::
   :header-rows: 1

   * - run
     - \|VP - VN\| at the edges (V)
     - Vf1 / Vf2 (V)
     - mean VRECT, last cycle (V)
     - VRECT at the end (V)
   * - with the clock
     - 0.63 / 0.58
     - 0.61 / 0.57
     - 1.245
     - 1.322
   * - without the clock
     - 1.56 / 1.38
     - 1.53 / 1.33
     - 1.274
     - 1.164

The drivers turn their switches on: in the run with the clock the gate-source
voltage of the conducting switch reached 0.9 to 1.5 V. The flips gain nothing,
for two reasons. The steering junction drops about 0.7 V at ss -40 C twice in a
flip, which is as much as a flip from 1.4 V can spare, and between flips the
gate of the off switch rests 0.7 to 1.1 V above its source. At a boot voltage of
about 1.2 V the driver's PMOS devices sit below their threshold of 1.33 V, so the
charge flag falls, the boot capacitor empties into VRECT_A while its terminal sits
high, and the gate follows the boot node because its hold is off. That switch then
conducts weakly through the inductor loop and pulls \|VP - VN\| at the clock
edges down to about 0.6 V. T2 is therefore not met by
the bridge, and the design review lists the case as B1.

Run time
--------

Every run of ``operate`` on the schematic takes about 32 s of one core: two whole
cycles after a settle of 5 us, about 28 to 37 s in the bridge study and 32 s in
the check on two cores. The table counts the runs of each configuration that runs
the bridge, from the runs of 2026-12-21.

.. list-table::
   :header-rows: 1

   * - configuration
     - runs in
     - bench
     - runs per sign-off
     - seconds per run
     - core-minutes
     - time of the configuration
   * - ``bridge_ci``
     - ``make check``, CI
     - ``operate``
     - 22: 4 corners at 10, 20 and 200 kohm, and 10 samples
     - 32
     - 12
     - 353 s on two cores
   * - ``bridge_schematic``
     - ``make signoff-full``
     - ``operate``
     - 67: 9 corners at 10, 20 and 200 kohm, and 40 samples
     - 33
     - 37
     - 370 s on six cores
   * - ``bridge``
     - ``make signoff-full``
     - none until the bridge is laid out
     - 0
     - none
     - 0
     - under 1 s

The seconds per run are the configuration's time times its cores over its runs.

``.ci/run`` on a clean clone with an empty HOME, held to two cores, ran
``make check`` in 399 s, of which ``bridge_ci`` took 353 s. The plan gives
``bridge_ci`` 35 minutes on two cores. The extracted bridge will be slower than the
schematic by an amount that only its first run shows.

Open points
-----------

* The bridge has no layout, so every row stands in ``signoff/pending`` for its
  post-extraction item, and LVS, DRC and extraction wait for the layout.
* The VRECT clamp is not built. At 200 kohm VRECT rises to about 7 V over the two
  cycles of ``operate``, so ``vrect_peak`` fails on the schematic, and the sense
  supply at 200 kohm is read at that voltage.
* ``oxide_stress_v`` is not printed yet. A scan of the saved waveforms of the four
  ``bridge_ci`` corners at 20 kohm, with VRECT up to 5.06 V, gave no driver or
  switch device more than 5.2 V between gate and source or drain. The same scan
  found the series node of the elements' NAND gates, held only by two devices
  that are off, at up to 126 V in the transient at tt 27 C. That node is a
  simulation artefact of a node with no conducting path, and the stress post
  script of bridge step 3 will read it.
* At 1.3 V of VRECT_A at ss -40 C the off switch is not held and the flips gain
  nothing (Low supply, and B1 in ``doc/design_review.rst``).
* The operating point leaves the state of each driver's gate open, so the bench
  resets both drivers with a falling clock edge before it joins the inductor. A
  run that started from 5.0 V at 200 kohm stopped with 'timestep too small'
  within 0.2 us at ss -40 C, so the bench starts loads above 50 kohm from 4.8 V.
* The clock-stop and cold-start benches come with bridge step 2, so a stopped
  clock has not been run on the bridge yet.
