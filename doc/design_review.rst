Design review
=============

The plan of the bias-flip bridge was reviewed twice before any of the bridge was
designed. Each review worked concrete cases through the plan at the worst corner,
with the real loads, parasitics and start-up conditions, and reported only faults
that it could show with a failing case. The first review led to the changes
listed as R1 to R10. The second review found cases 1 to 5 in the plan as amended,
and each of them holds against it when worked through by hand. No case of either
review has been simulated in this project yet, because the bridge, its benches and
its limiter do not exist.

Every finding keeps the test or run in its last column. Where that test belongs to
a part that is not built yet, the entry names the part and says that the test does
not exist yet. The second review's cases are also rows of ``signoff/bridge.toml``,
so sign-off runs and prints them, and each stands in ``signoff/pending`` until its
part is built.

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
     - ``operate`` prints the reverse charge of each element inside and outside
       the flip windows at all nine corners. Built with the MDDE design study and
       the bridge (release 0.2), and does not exist yet.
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
     - Flip skipping on a temperature-compensated threshold replaces the clamp,
       so no power is burnt, and the limiter and the drivers draw from their own
       pin VRECT_A.
     - ``operate`` at 200 kohm on ss -40 C and ff 125 C for ``vrect_peak`` and
       ``oxide_stress``, and ``rl_sweep`` at ff 125 C with the best load and
       whether skipping was active there. Built with the limiter (release 0.2),
       and does not exist yet.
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
     - ``cold_start`` at ss -40 C and 10 kohm with the parasitic include, and the
       same run without it, both recorded. Built with the MDDE design study and
       the bridge benches, and does not exist yet.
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
     - The patched copy through ``operate`` at tt 27 C. Built with the bridge
       faults, and does not exist yet.

Second review
-------------

Each case was worked through the plan by hand. The suggested fix is one way to
meet the rule, and the rule is what the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - case
     - failing case
     - severity
     - rule for the part
     - row that covers it
   * - 1
     - The limiter masks a clock pulse and then unmasks it mid-pulse when the
       load pulls VRECT below the threshold. Switch B conducts for the rest of
       the pulse, the inductor current reaches about 50 mA, and the switch opens
       with it. No junction carries the current into LY, and the 10 kohm damping
       resistor would need 500 V, so B avalanches. The crossing falls inside a
       pulse in about 2% of the half cycles in which VRECT decays through the
       threshold, which a bench of a few cycles will rarely see.
     - critical
     - The limiter decides before each clock edge and holds its decision to the
       end of the pulse, so that only whole pulses pass. Current interrupted at
       LX or LY must have a clamp path.
     - ``limiter_whole_pulse``: the inductor current when a flip switch opens,
       at most 1 mA, with VRECT crossing the threshold at every point of a pulse
       (bench ``limiter_edge``). Pending, because the limiter and the bench do
       not exist yet.
   * - 2
     - With VP high and its pair latched, a masked flip sends no clock release,
       and the latched mains tie Cp to CL. The negative half cycle of Ip moves
       VP - VN by only 0.955 uC / 1.11 uF = 0.86 V, so it never reverses and the
       mains never release. About 0.86 uC then flows back out of CL. A clock that
       stops at 3 V does the same.
     - critical
     - The MDDEs release from the unmasked clock. Without a clock each element
       releases when its own current or drain-source voltage reverses, not when
       VP - VN reverses.
     - ``reverse_charge_skipped`` over the cycles whose flip was masked, at
       200 kohm, and ``reverse_charge_no_clock`` after the clock stops at 3 V
       (bench ``clock_stop``), each at most 1%. Pending, because the MDDE and the
       benches do not exist yet.
   * - 3
     - With a 5.0 V threshold and 200 kohm, a flip allowed at 4.99 V delivers
       0.72 uC in the next half cycle and lifts VRECT to about 5.65 V, over the
       5.5 V ceiling. VRECT then falls by only 0.06 V per half cycle, so a short
       run started near the settled mean can end before any flip is allowed and
       report its starting value as the peak.
     - major
     - The highest threshold over the corners lies at least 0.7 V below the
       5.5 V ceiling. The 200 kohm run starts just below the threshold with a
       flip due and covers at least one whole limiter period.
     - ``limiter_threshold`` at most 4.8 V (bench ``limiter_dc``) and
       ``limiter_period`` at least one whole period at 10, 20 and 200 kohm.
       Pending, because the limiter and the benches do not exist yet.
   * - 4
     - At 20 kohm the flipped bridge delivers about 290 uA at 5 V against the
       load's 250 uA, so the limiter skips flips at the load where drop, reverse
       charge and symmetry are held. A single skipped flip leaves the next two
       flips about 20% of VRECT apart, against 10% allowed, and a figure taken
       from one cycle passes or fails by where the run ends.
     - major
     - The limiter skips whole transducer cycles, so that flips always come in
       pairs. The asymmetry is the worst over every flipped cycle of at least one
       whole limiter period.
     - ``flip_symmetry_worst`` at most 10% of VRECT over every flipped cycle at
       20 kohm, with ``limiter_period``. Pending, because the limiter and the
       ``operate`` bench do not exist yet.
   * - 5
     - At ss -40 C the control device senses forward bias near 0.9 V, but the
       cold-start junction across each element conducts the full 600 uA near
       0.65 V. The control never trips, the main never latches, and the drop is
       650 mV against 360 mV. Switching the main's well removes neither this
       clamp nor the deep n-well clamp of the flip switches at about -0.65 V.
     - critical
     - The turn-on sensing trips well below the junction drop at every corner
       (for example a biased common-gate comparator). The junctions serve start-up
       only.
     - ``mdde_sense_margin``: the cold-start junction's drop at 600 uA minus the
       drop at which the main latches, at least 100 mV at every corner (bench
       ``mdde_dc``), beside the locked ``mdde_drop`` row. Pending, because the
       MDDE and the bench do not exist yet.
