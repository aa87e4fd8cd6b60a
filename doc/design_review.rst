Design review
=============

The plan of the bias-flip bridge was reviewed three times before any of the bridge
was designed. The first review led to the changes listed as R1 to R10. The second
read the plan with its VRECT limiter and found S1 to S5, after which the limiter
became a shunt clamp and the MDDE sensing rule changed. The third read the clamp
and the new sensing rules and found F1 to F5. The reviews worked cases by hand and
with short probes on the kit's models, as the plan's design review describes. No
case has been simulated on the bridge yet, because the bridge and its benches do
not exist. The MDDE design study simulates the elements with a stand-in flip
network, and the rows below point at its runs where they apply.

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
     - ``operate`` prints the lowest gate-source voltage of the conducting switch
       while the inductor carries more than 1 mA, and the highest V(LX) - V(VP)
       and V(LY) - V(VN), at ss -40 C and tt 27 C. Built with the flip network
       (release 0.2), and does not exist yet.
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
     - Vf from ``operate`` in both views at tt 27 C against the damped LC
       estimate, and a 50 mA DC sweep of one switch junction in both netlists.
       Built with the flip switch, which needs the isolated p-well option of
       ``lieflip::power_switch`` (release 0.2), and does not exist yet. The power
       switch test instances of release 0.1 already have finger-by-finger
       schematics, which LVS holds to the layout.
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
     - The MDDE design study runs cold start at 10 and 200 kohm with the
       vertical PNPs and deep n-well diodes of ``benches/mdde_parasitics.inc``,
       and at 10 kohm without them, at its four corners. ``cold_start`` on the
       extracted bridge does not exist yet.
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
       stops at VRECT = 3 V, at most 1% (bench ``clock_stop``). The MDDE design
       study runs the same case at its four corners. The signed-off bench, on the
       extracted bridge, does not exist yet.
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
     - ``flip_symmetry_worst`` at most 10% of VRECT at 20 kohm on every corner.
       Built with the flip network and ``operate``, and does not exist yet.
   * - S5
     - The control device senses forward bias at about 0.9 V at ss -40 C, but the
       cold-start junction and the flip switch's deep n-well clamp the terminal
       near 0.65 V, so the main never latches and the drop is about 650 mV.
     - critical
     - Each element senses its own drain-source voltage with a comparator that
       trips at least 100 mV below the drop of every parallel junction at
       600 uA, at every corner.
     - ``mdde_sense_margin`` at least 100 mV for each element type at every
       corner (bench ``mdde_dc``), beside the locked ``mdde_drop`` row.
       ``benches/mdde_dc.sp`` exists with the MDDE design study and gives the
       margin at its four corners. Sign-off runs it only on the bridge, which does
       not exist yet.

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
       include, and a test patch that moves the release trip 5 mV towards
       reverse and must fail the clock-stop row. The patch comes with the MDDE
       and does not exist yet.
   * - F5
     - With two release paths, a series diode in one of them is bypassed by the
       other, so the opened-diode fault cannot catch. With switch B's gate tied
       to its source no current flows in CLK_B, the Vf1 measure fails and voids
       the run, and a void run is no catch.
     - minor
     - Both releases act through one pull-off device with the diode in series.
       Vf is read at the end of each clock pulse, so a missing flip prints an
       unflipped voltage.
     - Both patched copies through ``operate`` at tt 27 C, each printing a
       figure. The MDDE schematics of the design study already release through
       one pull-off device with the diode in series, and the study's bench reads
       Vf at the end of each pulse. The patched copies come with the bridge
       faults and do not exist yet.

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
       ``sense_supply_worst`` (at most 10 uA at 10, 20 and 200 kohm) in
       ``signoff/bridge.rows.toml`` waits for the ``operate`` bench of the
       bridge.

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
