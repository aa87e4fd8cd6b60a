Design review
=============

The plan of the bias-flip bridge was reviewed before any of the bridge was
designed, and again after each change. The first review led to the changes
listed as R1 to R10. The second read the plan with its VRECT limiter and found S1
to S5, after which the limiter became a shunt clamp and the MDDE sensing rule
changed. The review of the shunt clamp read the clamp and the new sensing rules
and found F1 to F5, the third review read the plan after the MDDE design
study and found T1 to T5, and the fourth read the change to synchronous steering
(V1 to V5). The reviews worked cases by hand and with short probes on the kit's models. The MDDE
design study simulates the elements with a stand-in flip network, and the bridge
schematic (``cells/mdde_bridge.spice``) with its ``operate`` bench now runs the
flip network of the plan. Neither has a layout yet, so no row below has been run
on an extracted netlist.

Every finding keeps the test or run that covers it in its last column. Where that
test belongs to a part that is not built yet, the entry names the part and says
that the test does not exist yet. Rows of ``signoff/bridge.rows.toml`` are held
by both the bridge and its pre-extraction view, so sign-off runs and prints them,
and each stands in ``signoff/pending`` until its part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - MDDE gates that follow the sign of VP - VN keep the conducting pair on
       through the first half of each flip and turn the next pair on inside the
       rails. A behavioural probe at 600 uA and 20 kohm gave 31% reverse charge at
       tt 27 C and up to 35.5% at ss -40 C, against the 1% limit.
     - critical
     - Each element turns on by its own forward bias and latches, releases at the
       start of each flip from the clock and on a polarity reversal without a
       clock, and keeps its series diode in the release or hold path. An unmet
       row stays listed with its best figure after three recorded attempts.
     - The MDDE design study (``doc/mdde_study.rst``, ``make study``) holds
       elements that latch on their own forward voltage and release at the flip
       clock and on their own reversal, and gives the reverse charge per element
       inside and outside the flip windows at tt 27 C, ss -40 C, ss 125 C and
       ff 125 C with a stand-in flip network. ``operate`` on the extracted
       bridge, at all nine corners, does not exist yet.
   * - R2
     - A flip pulse referenced to ground loses its drive because the source of
       the conducting switch rises with the flip. At ss -40 C the gate-source
       voltage falls to 0.35 to 0.9 V while 40 mA flows, Vf falls to 1.3 to
       3.0 V, and LX or LY reaches 8.8 to 14.7 V against the 10.5 V drain rating.
     - critical
     - A bootstrap driver per switch, referenced to its source and fed from
       VRECT_A, with ground-referenced clock inputs and a pull-down that holds
       the switch off without supply.
     - ``operate`` prints the highest V(LX) - V(VP) and V(LY) - V(VN) as
       ``lx_over_vp_v`` and ``ly_over_vn_v`` at every corner it runs. The
       lowest gate-source voltage of the conducting switch needs the inner gate
       net, so the bridge study reads it from the saved waveforms of the
       schematic at tt 27 C and ss -40 C (``doc/bridge.rst``). On the extracted
       netlist it comes with the stress post script of bridge step 3.
   * - R3
     - The off switch's gate at 0 V sees its source at VRECT + VD. When a
       steering junction blocks, LX or LY rings near 4 MHz up to 7.0 to 8.1 V
       against a grounded gate, and a coarse time step hides the ring.
     - critical
     - The driver holds the off gate at its source, a poly resistor of about
       10 kohm damps LX to LY, the time step is limited after each flip, and one
       run at a tenth of that step confirms the stress figure. A 20 us pulse that
       ends with current flowing stays a listed case.
     - ``oxide_stress`` at 10, 20 and 200 kohm on all corners, and the fine-step
       run at tt 27 C and ss -40 C. Built with the bridge benches (release 0.2),
       and does not exist yet.
   * - R4
     - A shunt clamp aimed at 5.5 V ignores that the main PMOS gate sees
       VRECT + 2 VD, so VRECT must stay below about 5.1 V. A six-device threshold
       stack set to 5 V at tt moves to about 5.9 V at ss -40 C and to 3.3 to 3.6 V
       at ff 125 C, and its current was booked as reverse charge.
     - major
     - The clamp and the drivers draw from their own pin VRECT_A, so no control
       current is booked as reverse charge. Flip skipping on a
       temperature-compensated threshold first replaced the clamp, and after S1
       to S4 a shunt clamp referred to a temperature-compensated reference
       replaced the skipping. Its threshold must lie between 4.6 and 5.1 V at
       every corner.
     - ``clamp_threshold`` (bench ``clamp_dc``) at every corner, ``vrect_peak``
       from ``operate`` at 200 kohm, and ``rl_sweep`` at ff 125 C with the best
       load. Built with the clamp (release 0.2), and does not exist yet.
   * - R5
     - The kit's model adds fixed body resistors to every instance, so one wide
       flip switch instance puts about 31 ohm into the flip loop where the
       layout's fingers give 0.8 ohm, and Vf falls from 3.4 V to 1.75 V. With the
       default zero junction areas the schematic has no junction current.
     - major
     - The schematic writes each switch finger by finger with the ``ad``,
       ``as``, ``pd`` and ``ps`` that the layout proc draws. The p-well spreading
       resistance is estimated by hand and added where it exceeds 0.5 ohm.
     - Each switch is one instance of one 25 um finger with ``m = 40`` and the
       junction sizes that ``lieflip::switch_junctions`` gives for the proc
       call. A DC sweep of one switch's drain junction, with its gate on its
       source as the driver holds it, on the schematic gave 0.61, 0.71, 0.77
       and 0.80 V at 1, 10, 30 and 50 mA at tt 27 C (0.90 V at 50 mA at
       ss -40 C, 0.67 V at ff 125 C). Vf from ``operate`` at tt 27 C on the
       schematic is set beside the damped LC estimate in ``doc/bridge.rst``.
       Both comparisons on the extracted netlist come with the bridge layout,
       and with it the hand estimate of the p-well spreading resistance.
   * - R6
     - Cold start at ss -40 C and 10 kohm runs through the p+ drain of the P-type
       main in its n-well, which is a vertical PNP with a forward gain near 16.
       About 1/17 of the current reaches CL and VRECT stalls near 0.15 V in
       silicon, while the simulated row passes because Magic extracts neither the
       PNP nor the deep n-well diodes.
     - major
     - A cold-start junction per element that cannot inject (n+ in an isolated
       p-well whose deep n-well is tied to the p-well). Every bridge bench adds
       the vertical PNPs and the deep n-well diodes at the pins, sized from the
       drawn areas.
     - ``cold_start`` on the bridge schematic with the generated
       ``benches/bridge_parasitics.inc`` reaches 1 V in 0.76 to 0.90 cycles at
       the nine corners (row at most 20). At ss -40 C and 10 kohm it took
       0.8986 cycles with the include and 0.9033 cycles without it, and the
       PNPs sent 0.63 nC to the substrate against 1.22 uC through the P-type
       elements (``doc/bridge.rst``, Cold start). The run on the extracted
       bridge waits for its layout.
   * - R7
     - ``oxide_stress`` read inner nets by their schematic names, but Magic names
       unlabelled nets itself, so the extracted figure would abort or cover only
       the pins.
     - major
     - A post script reads the device list from the netlist that ran and the
       node voltages that the deck wrote, and fails when the device count
       differs from the schematic's.
     - A test on an extracted copy with one inner label removed, which must still
       cover every device. Built with the stress post script of the bridge
       benches, and does not exist yet.
   * - R8
     - A naive bridge run holds about 700 transients, 30 to 70 core-minutes at
       the probe's speed and about 150 minutes at a 20 s cap per run, far over
       the 60 minutes of CI on two cores.
     - major
     - Fewer loads per sweep around each best, stretch rows at tt 27 C only, cold
       start stopping at 1 V, settled initial conditions, and coarse steps
       between flips.
     - A measured table of run count and time per bench on the extracted netlist,
       built with the bridge benches, which does not exist yet, and a timed whole
       CI run on two cores. The CI run of release 0.1 is timed in the README.
   * - R9
     - With switch B's gate tied to its source one flip per cycle remains. The
       best POUT is about 600 uW at 3.4 to 3.6 V, so the power ratio stays at 2.8
       to 5 and both efficiencies above 70%. No power row can fail.
     - minor
     - None, because the limit is locked and the design is never weakened. The
       fault entry stays as a listed miss with this calculation, and the
       symmetry row catches the fault.
     - The patched copy through ``rl_sweep`` at tt 27 C and ff 125 C. Built with
       the bridge faults, and does not exist yet.
   * - R10
     - With the series diode in the gate-drive path, opening it leaves the main
       device off. The element then conducts through its junction at about
       0.7 V, which breaks the drop row and not the reverse-charge row.
     - minor
     - The series diode sits in the release or hold path. If the fault still
       breaks the drop row, a second entry names that row and the
       reverse-charge entry stays listed.
     - The MDDE schematics of the design study put the series diode in series
       with the one pull-off device of the main gate. The patched copy through
       ``operate`` at tt 27 C comes with the bridge faults and does not exist
       yet.

Second review
-------------

The second review read the plan with its VRECT limiter, which masked flips. None
of its cases was simulated. S1 to S4 all come from masking the flip clock, so the
plan replaced flip skipping with a shunt clamp, and S5 changed the MDDE sensing
rule.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - S1
     - The limiter unmasks a clock pulse mid-pulse when VRECT falls through its
       threshold. The switch conducts for the rest of the pulse, about 50 mA
       builds in the inductor, and the switch opens with no path for it, so its
       drain avalanches.
     - critical
     - Flips are never masked. A shunt clamp on VRECT_A limits VRECT instead.
     - ``oxide_stress`` from ``operate`` at 10, 20 and 200 kohm with every pulse
       whole, with the peak LX and LY, and ``start_up_stress`` over a start from
       0 V and a load step. Built with the bridge benches, and does not exist
       yet.
   * - S2
     - With a flip skipped, the latched pair ties Cp to CL and VP - VN never
       reverses, so MDDEs that wait for that reversal pass about 0.86 uC
       backwards. A clock that stops does the same.
     - critical
     - An element releases on its own drain-source reversal and at the flip
       clock edge, never on the sign of VP - VN alone. No flip is ever skipped.
     - ``reverse_charge_no_clock``: the reverse charge per cycle after the clock
       stops at VRECT = 3 V, at most 1% (bench ``clock_stop``). On the bridge
       schematic it is met at tt -40 C, ff -40 C and ff 27 C and missed at the
       other corners (40.3% at tt 27 C), because the flip drivers do not hold
       their switches off once the clock stops (C1). With each switch's gate
       held at its source the elements give 0.081% to 0.108% at the four
       ``bridge_ci`` corners, so they release on their own reversal. The row
       stays listed.
   * - S3
     - One permitted flip lifts VRECT about 0.66 V above the limiter threshold at
       200 kohm, past the 5.5 V stress limit, and a short run that starts near
       the settled mean may never see it.
     - major
     - The shunt clamp acts within a fraction of a cycle, so VRECT settles at the
       clamp threshold, which must lie between 4.6 and 5.1 V at every corner.
     - ``clamp_threshold`` from 4.6 to 5.1 V (bench ``clamp_dc``), ``vrect_peak``
       from ``operate`` at 200 kohm, and ``start_up_peak``, whose run passes the
       clamp's onset from 0 V. Built with the clamp and the benches, and does not
       exist yet.
   * - S4
     - Skipping single flips at 20 kohm leaves the next flips starting away from
       the rails, about 20% of VRECT apart against 10% allowed, and a one-cycle
       figure passes or fails by where the run ends.
     - major
     - No flip is skipped. ``operate`` also prints the worst asymmetry over every
       whole cycle after the first.
     - ``flip_symmetry_worst`` at most 10% of VRECT at 20 kohm, held on the
       schematic in ``bridge_ci`` at four corners and in ``bridge_schematic``
       at nine, and met there (``doc/bridge.rst``). The post-extraction item
       waits for the bridge layout.
   * - S5
     - The control device senses forward bias at about 0.9 V at ss -40 C, but the
       cold-start junction and the flip switch's deep n-well clamp the terminal
       near 0.65 V, so the main never latches and the drop is about 650 mV.
     - critical
     - Each element senses its own drain-source voltage with a comparator that
       trips at least 100 mV below the drop of every parallel junction at
       600 uA, at every corner.
     - ``mdde_sense_margin`` at least 100 mV for each element at every corner
       (bench ``mdde_dc`` on the bridge, read at its terminals), beside the
       locked ``mdde_drop`` row. On the schematic the least margin is 164.4 mV
       at ss 125 C and 171.0 mV at tt 125 C, set by the N side of each
       terminal, whose junctions pass 600 uA at 390.7 mV. The run on the
       extracted bridge waits for its layout.

Review of the shunt clamp
-------------------------

The third review read the plan with the shunt clamp and the new MDDE rules. F3, F5
and the bridge currents of F2 and F4 are hand calculations, and the plan's review
records the probes behind F1 and F2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - F1
     - A lower-bound ``operate`` run of five cycles with 80 switch fingers took
       26 s on one core. The trimmed bridge run still holds about 364 transients,
       about 79 minutes on two cores against the 30 planned.
     - major
     - About 10 s per run including the model load: cycles cut to what each
       figure needs, settled starts, the fine step only around the flip and its
       ring, switches in the schematic as one instance with ``m``, and a measured
       table of run count and time on the extracted netlist early.
     - The timed table per bench on the extracted netlist, built with the bridge
       benches, which does not exist yet, and a timed CI run on two cores. The CI
       run of release 0.1 is timed in the README.
   * - F2
     - At ss -40 C the reference needs about 2.2 V to regulate. A comparator that
       reads VRECT as high below that turns the clamp on, which sinks 185 to
       320 uA at 2 V, so VRECT stalls near 1.7 V at 10 kohm and 2.1 V at
       200 kohm, while every bench that starts settled or stops at 1 V passes.
     - major
     - The clamp is held off until its reference reports itself valid.
       ``clamp_dc`` ramps from 0 V, and a ``start_up`` bench runs from 0 V with
       the clock to settled at 10 and 200 kohm and then steps the load.
     - ``clamp_early_current`` at most 1 uA below 4.5 V at every corner, and
       ``start_up_settled`` (at least 4.6 V at 200 kohm), ``start_up_peak`` and
       ``start_up_stress`` (at most 5.5 V) at ss -40 C and ff 125 C. Built with
       the clamp and the benches, and does not exist yet.
   * - F3
     - The boot node reaches about 10.4 V at VRECT = 5.1 V. A level-shifter NMOS
       with its gate in the ground domain sees a gate-drain voltage of 10.4 V,
       against the 5.5 V of the stress row.
     - major
     - Every device between the ground and boot domains is cascoded with its gate
       at VRECT_A, or the clock is coupled through a capacitor, so the driver's
       bound is BOOT - VRECT_A = VRECT + 2 VD.
     - ``oxide_stress`` from ``operate`` at 200 kohm with the device named, and a
       hand-placed probe on the shifter's input device. Built with the drivers,
       and does not exist yet.
   * - F4
     - A release that trips 5 mV on the reverse side passes about 2.4% reverse
       charge after the clock stops, and a clamp at 5.3 V passes ``vrect_peak``,
       while no locked row reads those figures.
     - major
     - The project's own rows hold the clock-stop reverse charge to 1%, the
       sense margin to at least 100 mV and the clamp threshold to 4.6 to 5.1 V,
       in the block's configuration and its pre-extraction view.
     - The rows ``reverse_charge_no_clock``, ``mdde_sense_margin`` and
       ``clamp_threshold`` in ``signoff/bridge.rows.toml``, which both views
       include, and ``tests/faults/release_trip_reverse.patch``, which moves the
       release trip of both elements 5 mV towards reverse (``element_dc`` reads
       -1.5 and -1.3 mV against 3.5 and 3.7 mV at tt 27 C). At tt 27 C, with the
       driver before its reset change, the patched bridge gave 3.66% after the
       clock stops and the bridge without the patch 8.47%, so the row does not
       tell them apart (C1). With the
       switch gates held at their sources the patched copy gives 0.0828%
       against 0.0838% unpatched, so the patch survives the row (C2). Its fault
       entry comes with the bridge layout and is expected to stay a listed miss.
   * - F5
     - With two release paths, a series diode in one of them is bypassed by the
       other, so the opened-diode fault cannot catch. With switch B's gate tied
       to its source no current flows in CLK_B, the Vf1 measure fails and voids
       the run, and a void run is no catch.
     - minor
     - Both releases act through one pull-off device with the diode in series.
       Vf is read at the end of each clock pulse, so a missing flip prints an
       unflipped voltage.
     - Both patched copies of the schematic ran once through ``operate`` at
       tt 27 C, and each printed its figures. With the series diode opened in
       both element types the reverse charge was 100.1%, and with switch B's
       gate tied to its source Vf1 read 4.06 V, the unflipped voltage, and the
       asymmetry 76.0%. The fault entries come with the layouts.

Third review
------------

The third review read the plan after the MDDE design study, with the study's
schematics, its testbench and the locked specification, and worked by hand
calculation. T1 rests on the study's measured run times, and T2 on the charge
balance of a junction bridge over a half cycle.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - T1
     - Nine corners with 40 samples, start-up and four fault entries come to
       about 71 core-minutes at the stand-in's speed, and the extracted bridge
       roughly doubles that, about 62 minutes on two cores for the bridge alone
       against 60 for all of CI.
     - critical
     - The rows live once in the locked ``bridge.spec.toml``. CI runs
       ``bridge_ci`` (tt 27 C and three extremes, 10 samples, every row and
       fault), and ``make signoff-full`` runs the nine-corner ``bridge`` and
       ``bridge_schematic`` with 40 samples at every review and before every
       release.
     - ``signoff/bridge_ci.toml`` runs in ``make check``, and ``make
       signoff-full`` runs ``bridge`` and ``bridge_schematic``. The time table
       per bench and configuration on the schematic, and the time of
       ``.ci/run`` on two cores, are in ``doc/bridge.rst``. The table on the
       extracted netlist comes with the bridge layout.
   * - T2
     - At 10 kohm and ss -40 C a junction bridge without flips settles near
       1.33 V, below the 2.5 V that the elements need. A driver that needs two
       stacked thresholds never flips there, while ``cold_start`` reaches 1 V,
       ``start_up_settled`` is held only at 200 kohm and ``operate`` starts
       settled.
     - major
     - The drivers flip from about 1.3 V of VRECT_A at ss -40 C, and a row
       holds ``start_up.settled_v`` at 10 kohm to at least 2.5 V.
     - The bridge study runs ``operate`` at ss -40 C and 10 kohm from a VRECT
       of 1.3 V, with the clock and without it (``doc/bridge.rst``). The
       drivers turn their switches on there, but the flips gain nothing, so the
       fix is not met (B1). The start-up row at 10 kohm comes with the
       ``start_up`` bench of bridge step 3 and does not exist yet.
   * - T3
     - The clamp sinks from VRECT_A to VSUB, which also carry the element and
       bias currents, so after extraction ``clamp_early_current`` either fails a
       correct design or reads something other than the clamp.
     - major
     - The clamp's shunt NMOS has its source on its own pin VSS_C, and
       ``clamp_dc`` reads the current in VSS_C.
     - ``mdde_bridge`` has the pin VSS_C, unconnected inside until the clamp
       comes, and ``operate`` ties it to ground through its own 0 V source.
       ``clamp_dc`` on both views, and once with the clamp device removed, come
       with the clamp of bridge step 3 and do not exist yet.
   * - T4
     - ``operate`` read the conducting switch's gate for the lowest Vgs. Under
       the gate-tied patch that net merges into VN, so the run is void and the
       fault entry fails CI instead of catching. The same holds for any inner
       net under the other layout faults.
     - major
     - Decks read only pins and top-cell labels, and figures on inner nets come
       from a post script that reads the written vectors and the netlist that
       ran.
     - ``benches/operate.sp`` reads only the bridge pins and its own testbench
       nets, and the operate tests hold its figures to a made-up circuit with
       only those nets. The gate-tied and opened-diode copies of the schematic
       each printed their figures (F5). The lowest Vgs is read from saved
       waveforms in the bridge study, and the post script and the fault entries
       come with bridge step 3 and the layouts.
   * - T5
     - ``fbr_ref`` with its PMOS wells on VRECT forward-biases the p+ source on
       VP or VN near 0.7 V, and the vertical PNP sends about 16/17 of the P-side
       current into the substrate, so ``power_ratio`` passes whatever the
       bridge does.
     - major
     - The reference PMOS get the switched well of the MDDE main, and the
       reference's best POUT is compared once with fp Cp (Vp - 2 VD)^2.
     - ``rl_sweep`` with ``fbr_ref`` comes with bridge step 4 and does not exist
       yet.

Probe of the MDDE latch
-----------------------

A run of the study's bridge testbench away from the rows' points, with the 5 us
maximum step that the plan proposes between flips, was read node by node after
the third review.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - L1
     - The N-type element's set comparator tripped without its Schmitt trigger
       switching, and the main gate rested near 2.7 V with the latch inverter's
       output near 1.9 V for about 1.4 ms, drawing 34 to 40 uA from VRECT_A
       until the next clock edge. The mean supply over a cycle rose from about
       2 uA to 9 to 17 uA in three of six cycles, and the drop stayed low, so no
       row saw it.
     - major
     - The latch has exactly two stable states at every corner with a loop gain
       well above one at its switching point, and the main gate rises only
       through the set device. ``operate`` prints the largest per-cycle mean
       current from VRECT_A.
     - The loop analysis of the latch at nine corners and the sweep of Ip and RL
       at three corners in the MDDE design study, both run. The row
       ``sense_supply_worst`` (at most 10 uA at 10, 20 and 200 kohm) is held on
       the bridge schematic in ``bridge_ci`` and ``bridge_schematic``
       (``doc/bridge.rst``).

Found while building the flip network
-------------------------------------

The bridge schematic with its flip switches and drivers was run with ``operate``
at its four ``bridge_ci`` corners and in the bridge study (``doc/bridge.rst``).
Two cases came up that no review had worked, and one of them reaches into the
plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - B1
     - T2's fix asks the drivers to flip from 1.3 V of VRECT_A at ss -40 C, on
       the charge balance of a flip with ideal elements. In the plan's network
       the steering path is a drain junction, which drops about 0.7 V at ss
       -40 C at 1 mA, and a flip from 1.4 V loses twice that. The drivers turn
       their switches on (gate-source 0.9 to 1.5 V), but VP - VN moves by less
       than 0.1 V in a flip. Between flips the driver's PMOS devices, at a boot
       voltage of about 1.2 V, sit below their threshold of 1.33 V, so neither
       the gate's hold nor the charge flag stays up: the boot capacitor empties
       into VRECT_A while its terminal sits high, the gate follows the boot node,
       and the off switch rests 0.7 to 1.1 V above its source. It conducts
       weakly and pulls VP - VN at the clock edges down to about 0.6 V. VRECT at
       10 kohm stays near 1.25 V. Stronger hold and reset devices in a copy of
       the driver changed none of this.
     - major
     - Open. A steering path without a junction drop at low VRECT, or another
       start-up path to 2.5 V, is a change to the plan that the next review must
       read, and the driver's off state needs a hold that works below the PMOS
       threshold. Until then the start-up row of T2 is expected to fail at
       10 kohm when it comes with bridge step 3.
     - The low-supply runs of the bridge study at ss -40 C and 10 kohm from
       1.3 V, with the clock and without it. Run again on 2026-12-21 with
       junction areas on every device, the switches carry at most 0.62 mA,
       \|VP - VN\| reads 1.51 and 1.24 V at the edges, and neither flip
       happens. The run without the clock no longer finishes
       (``doc/bridge.rst``, Low supply).
   * - B2
     - The transducer floats, and only about 10 pF from each terminal holds its
       common mode. Charge that a driver exchanges with a terminal during a flip
       moves both terminals by about 50 mV per pC. Drivers that recharged the
       boot capacitor while its terminal fell, or drew the set current from the
       terminal for a whole pulse, pushed VP into VRECT before the flip ended
       and flipped about half the voltage. A driver whose boot capacitor
       emptied every half cycle powered up its latch at a fraction of a volt and
       turned a switch on without a clock at ff 125 C.
     - major
     - The boot capacitor charges only once its terminal sits at ground, the
       set current comes from the boot node through a hundred-to-one mirror for
       about 1 us, the reset charge is held to 2 pF's worth, and the gate holds
       its own charge while on, with a hold device only for the off state.
     - ``operate`` at the four ``bridge_ci`` corners and at the nine of
       ``bridge_schematic``, where the two flips at 20 kohm stayed within 2% of
       VRECT of each other and flipped 2.6 to 3.2 V.

Fourth turn: the flip network and the bench step
------------------------------------------------

B1 above led the plan to synchronous steering, which one reviewer read by hand
calculation (V1 to V5). L2 and L3 came from probes of ``operate`` away from the
rows' points, run with ``signoff sim`` and ``--at`` on the bridge schematic at
95e1334.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - L2
     - At tt 27 C, 500 uA and 200 kohm, ``operate`` at its step of then (5 us
       between flips, 1 us marks for 60 us from each clock edge) printed a
       per-cycle supply of 3.34 and 12.04 uA, against 3.38 and 5.49 uA at 1 us
       and 3.34 and 5.46 uA at 0.1 us. Read node by node, the set-reset latch
       of the P-type element on VP held ON and OFF both at 2.25 V (0.40 of
       VRECT_A) from 5.61 to 5.97 ms of the run, drawing 92 uA. Its reset was
       released inside one 2.5 us step as VP passed VRECT by 10 mV, the next
       step of 4.5 us put the latch on its saddle, the one after took it back,
       and the next put it there again, where 5 us steps held it until the set
       comparator tripped. The same run also read VRECT 25 mV and Vf1 28 mV
       below the 0.1 us run. Nothing in the circuit holds that state. It is the
       trapezoidal rule over a step thousands of times longer than the latch's
       regeneration time.
     - major
     - ``operate`` integrates with the gear method at a maximum step of 1 us
       and trtol at 1. The trapezoidal rule at 1 us and trtol 1, which spends
       the fine step where the elements switch, still set a latch from its
       reset edge in steps of 2 ns and missed by 1.5 uA at two points, and at
       1 us alone its largest difference was 0.92 uA. The gear method carries
       no derivative across an edge, and with trtol at 7 it missed by up to
       4.7 uA. The circuit is not changed, because no circuit state holds a
       latch at its saddle.
     - The step comparison of ``make bridge-study`` (``doc/bridge.rst``, Time
       step), run on 2026-12-21: at the rows' points and at this case, at the
       four ``bridge_ci`` corners, every figure agrees with a run at 0.1 us
       within the tolerances of V5, the per-cycle supply within 0.83 uA. At
       this case the bench reads 3.28 and 5.34 uA against 3.23 and 5.35 uA.
   * - L3
     - At fp = 150 Hz ``operate`` printed ``flip_asym_worst_pct`` and
       ``sense_supply_worst_ua`` as "no whole measured cycle after the first",
       although both cycles were read. A ``$&`` substitution prints six
       significant digits, so ``tran`` stopped 33 ns before the stop that the
       completeness test compared with.
     - minor
     - The completeness test compares the end of the run with the stop that
       ``tran`` receives, and each cycle's end is computed as the stop is, in
       ``operate`` and in the study's bench.
     - ``operate-4.4`` and ``operate-4.5`` (a made-up run at 150 Hz, whole and
       1 us short), ``study-5.5`` and ``study-5.6``, and ``operate`` at 150 and
       250 Hz at tt 27 C and 20 kohm, which printed both worst figures
       (2.68% and 2.76 uA at 150 Hz, 0.93% and 2.08 uA at 250 Hz, with
       ``signoff sim`` on 2026-12-21).
   * - V1
     - A partner switch that releases 1.5 us after the inductor current has
       passed zero traps about 6 mA in the inductor, and LX rises about 5 V per
       trapped mA. A partner that never releases opens at the end of its pulse
       with about 0.9 of the peak current flowing.
     - critical
     - The partner trips ahead of zero current by its worst delay plus its
       offset at Vf / (0.8 L), at every corner.
     - ``flip_once`` with L and Cp at 0.8 and 1.2 times nominal and with the
       release delayed, and the patched copy without the partner's release.
       Neither exists yet.
   * - V2
     - At the clock edge the inductor current is zero, so a trip placed ahead
       of zero already holds, and the partner releases at once.
     - major
     - The release is armed only after the partner's drain-source voltage has
       passed a set level once in the pulse.
     - The flip network study's table of release time against the zero of the
       inductor current, which does not exist yet.
   * - V3
     - The partner acts on the charge left on its boot capacitor half a period
       earlier, about 0.69 of VRECT_A, and its sense needs the bias, which does
       not run at 1.3 V.
     - major
     - The boot capacitor holds two pulses per recharge, and synchronous
       steering runs only while a supply-valid flag says that the release sense
       runs. ``flip_once`` runs the sequence that a boot capacitor sees, with NB
       from an ``mdde_bias`` cell.
     - ``flip_once`` at nine corners, which does not exist yet.
   * - V4
     - The hold rule of the off switch had no row, and its bench stepped
       VRECT_A only from 1.3 V, so B1's 0.7 to 1.1 V would have passed.
     - major
     - A project row holds ``flip_once.off_gate_v`` at 0.3 V or less at nine
       corners, with VRECT_A stepped from 0 to 5.1 V.
     - The row in ``signoff/flip.toml``, which is not written yet.
   * - V5
     - The step rule gave only the supply a tolerance. At 1 us the reverse
       charge read 16% above the 0.1 us run, and 0.1 us everywhere costs about
       65 core-minutes for ``bridge_ci`` on the schematic alone.
     - major
     - Every printed figure has a tolerance in its own unit: the per-cycle
       supply within 1 uA, the drop within 1 mV, Vf1 and Vf2 within 20 mV,
       VRECT within 10 mV and the reverse charge within 0.02 percentage points.
       The runs at a tenth of the step are study runs, not CI.
     - The step comparison of ``make bridge-study``, run on 2026-12-21: all
       7 figures at 16 points within their tolerances. The former step missed
       at 4 of the 16 points, by up to 9.3 uA and 23 mV of VRECT.

Found by the benches of bridge step 2
-------------------------------------

``cold_start``, ``clock_stop`` and ``mdde_dc`` were run on the bridge schematic
at the four ``bridge_ci`` corners and at nine corners (``doc/bridge.rst``), and
``dip_recovery`` came with D1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - After the clock stops at VRECT = 3 V, each boot capacitor runs down while
       its terminal sits high. Below about 1 V of boot voltage the driver's set
       mirror multiplies any current drawn at its input about a hundred times
       into the switch gate, and the 10 Gohm that the bench's ``rshunt`` puts
       from every node to ground draws such a current. The switches then pass
       current through the inductor and the other switch's junction, so
       \|VP - VN\| never reaches VRECT after the stop.
     - critical
     - Open. Without ``rshunt`` the row reads 0.060% to 0.079% where the bench
       runs, but it stops with 'timestep too small' at tt 27 C and ff 27 C. The
       flip network must hold each gate within 0.3 V of its source with the
       clock stopped at every VRECT_A from 0 to 5.1 V against such a leak, as
       V4 asks. This goes to the flip network study.
     - ``reverse_charge_no_clock`` on the bridge, listed with its figures
       (met at 3 of 9 corners on the schematic), and ``flip_once`` with its
       ``off_gate_v`` row once the flip network is built.
   * - C2
     - F4's estimate of 2.4% for a release 5 mV late does not hold for this
       element. By hand, a release 1.5 mV into reverse with the main at about
       85 ohm (50 mV at 600 uA) would let about 17 uA flow back at each zero
       crossing of the element's current, about 0.2 nC, or 0.04% of the forward
       charge per cycle. The run showed no rise at all (0.0828% against 0.0838%
       with the switches held off). Its waves at tt 27 C show why. At the first
       zero crossing after the stop the P-type element on VP released at
       +5.7 mV without the patch and at +0.7 mV with it, 65 us later, still
       with 6.5 uA flowing forward, and at most 0.44 uA flowed back afterwards.
       On that slow fall each element trips about 2 mV further forward than
       ``element_dc`` reads on its own ramp (+3.7 and -1.3 mV), so the
       patched trip still lies on the forward side.
     - minor
     - None. The release is not moved to make the patch fail. The patch stays,
       and its fault entry, when it comes with the layout, is a listed miss with
       this calculation.
     - ``tests/faults/release_trip_reverse.patch`` through ``clock_stop`` at
       tt 27 C, with and without the switch gates held.
   * - D1
     - After Ip dips to 20 uA, VRECT_A falls to 0.44 V, the reset cascode passes
       nothing, and both switches stay on.
     - critical
     - Reset cascode gate at the higher of VRECT_A and D.
     - ``dip_recovery``, ``dip_gate_off``.


Retired rows
------------

The limiter rows of the second review went with the limiter. Each case they
guarded is now held by the rows below.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - retired row or bench
     - why it went
     - what guards its case now
   * - ``limiter_whole_pulse`` (bench ``limiter_edge``)
     - Flips are never masked, so no limiter can cut a pulse (S1).
     - ``oxide_stress`` and ``start_up_stress``, with every pulse whole.
   * - ``reverse_charge_skipped``
     - No flip is skipped, so no cycle runs without its clock release (S2).
     - ``reverse_charge_no_clock`` for a stopped clock, and the locked
       ``reverse_charge`` at every corner.
   * - ``limiter_threshold`` (bench ``limiter_dc``)
     - The limiter is gone, and the clamp's threshold sets the settled VRECT (S3).
     - ``clamp_threshold`` from 4.6 to 5.1 V, ``clamp_early_current``,
       ``vrect_peak`` and ``start_up_peak``.
   * - ``limiter_period``
     - No limiter period exists, so no run needs to cover one (S3, S4).
     - ``flip_symmetry_worst`` over every whole cycle after the first, and
       ``start_up_peak``, whose run passes the clamp's onset.
