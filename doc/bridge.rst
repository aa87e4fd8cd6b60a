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
     - flip clocks, 0 V to the corner supply, 45 us from each zero crossing of Ip.
       CLK_A pulses at the crossing after which Ip flows into VP, the flip that
       raises VP, and CLK_B at the other. Switch B's drain junction steers the
       flip that raises VP and switch A's the one that lowers it, so with the
       clocks the other way round no current path exists and neither flip
       happens.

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
  comes from the ground domain through an NMOS cascode. The set cascode's gate
  sits at VRECT_A. The reset cascode's gate sits at the higher of VRECT_A and the
  delayed clock, which two small PMOS select, so the reset acts at any VRECT_A
  down to 0 V. No device between the domains sees more than BOOT - VRECT_A.
* The set pulse is the clock while a copy delayed by about 1.5 us is still low,
  and the reset pulse is the delayed copy while the clock is already low. Each is
  made by an inverter that the other signal supplies, so neither depends on
  VRECT_A. The set current comes from a long device at a few uA, and the reset
  charge is held to what 2 pF takes up. The clock empties that capacitor during
  each pulse, so the reset does not wait for the bias either.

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
charges through one PMOS whose gate the flag pulls down to S. The flip network
gains nothing from its flips at that voltage (see Low supply).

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
``settle`` (5 us). Two whole cycles follow, with a maximum step of 1 us and the
truncation-error factor trtol at 1, at reltol 1e-4 and abstol 0.1 nA (see Time
step). A run that sets ``max_step`` coarser keeps 1 us for 60 us from each clock
edge, by the corners of a PWL source that drives nothing. The run ends at the
stop time that ``tran`` receives, and every per-cycle window is computed the same
way, so a period that is no whole number of microseconds (fp = 150 Hz) still
gives both worst figures.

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

Junction devices at the pins
----------------------------

Magic's extraction leaves out the vertical PNP under every p+ diffusion in an
n-well and the diode from each deep n-well to the substrate, so every bridge bench
includes ``benches/bridge_parasitics.inc``. ``scripts/bridge_parasitics.tcl``
generates it in Magic, and ``make`` runs it whenever a cell schematic, the library
or the P-type element's layout changes. The include says so in its first line, and
``tests/parasitics.test`` compares it with a fresh run.

The PNPs come from the written junction areas of the schematic. The script
flattens ``cells/mdde_bridge.spice`` and takes every thick-oxide PMOS drain or
source on VP, VN, VRECT_P, VRECT_N or VRECT_A whose well is another net, with the
well as the base and the substrate as the collector. Each group of one element's
diffusions on one emitter over one base becomes one instance of the kit's
``pnp_05v5`` at 11.56 um2, with a fractional ``m`` equal to its area over that.
A well that is an inner net must be named in the script's table with the pin that
stands for it, or the script stops.

.. list-table::
   :header-rows: 1

   * - emitter, base
     - diffusions of each P-type element
     - area (um2)
     - m
   * - X, VRECT
     - main drain (in the switched well, taken at VRECT, where it sits while the
       main conducts) and the well switch's source
     - 8.685
     - 0.7513
   * - X, VRECT_A
     - sources of the set and release comparators
     - 4.082
     - 0.3531
   * - VRECT, VRECT_A
     - source of the sense reference
     - 5.059
     - 0.4376

The boot chargers' sources on VRECT_A sit in the boot node's well, which no pin
reaches, and are left out, because the boot node rides at or above VRECT_A once
its capacitor is charged.

The deep n-wells are those drawn or planned. Each P-type element's cold-start
junction has a deep n-well of 17.49 um by 16.94 um (296.3 um2, 68.9 um of
perimeter) on its terminal, read from ``build/mag/mdde_p.mag``. Each flip switch
sits in an isolated p-well on its own terminal, which is not laid out yet. Its
deep n-well is estimated as the bounding box of ``lieflip::power_switch`` for the
bridge's switch (32.51 um by 40.39 um) grown by the rings that
``lieflip::isolation_boxes`` places around the cold-start junction, which gives
38.53 um by 46.41 um (1788 um2, 169.9 um of perimeter). Each diode hangs on
1 ohm for the well's spreading resistance. The areas were checked by hand
against ``cells/mdde_p.spice`` and the drawn rectangle.

Cold start
----------

``benches/cold_start.sp`` charges CL from 0 V with Ip = 600 uA and no flip clock
(its first edge lies after the end of the run), at the row's loads of 10 and
200 kohm, and stops at the first crossing of 1 V or after 25 cycles. It prints
``cycles_to_1v``, the time of that crossing over the period. Without VRECT_A the
elements hold their mains off, and each terminal conducts through the cold-start
junction of its element, an n+ drain in an isolated p-well that cannot inject.

VRECT reaches 1 V within the first cycle at every corner (see Results). At
ss -40 C and 10 kohm it took 0.8986 cycles with the include and 0.9033 cycles
without it (``signoff sim`` with a copy of the bench without the include, run of
2026-12-21). A run that routed each PNP's collector through an ammeter found
0.63 nC sent to the substrate against 1.22 uC through the P-type elements' rails
up to the crossing, 0.05%. The drawn cold-start junction therefore carries the
current that finding R6 of the design review feared the main's p+ drain would
inject into the substrate.

Clock stop
----------

``benches/clock_stop.sp`` starts settled at VRECT = 3 V just before the flip that
raises VP, at 600 uA and 20 kohm, runs that last flip, and then gives no clock.
The flip that would have lowered VP half a period later is the first one missed,
and the bench prints ``reverse_charge_pct``, the reverse charge of the four
elements over their forward charge in the whole cycles after it (one by default),
with each element's reverse charge, the forward charge and VRECT at the stop and at
the end. It prints no ratio when no forward charge flowed.

On the bridge the row fails at six of the nine corners (see Results), and the
elements are not the cause. Once a boot capacitor has run down below about 1 V
while its terminal sits high, the 10 Gohm that the bench's ``option rshunt``
puts from every node to ground draws current at the driver's set mirror input,
and the mirror multiplies it about a hundred times into the switch gate. The
switches then pass current through the inductor, the elements pass almost no
forward charge after the stop, and the ratio has no meaning there. Without
``rshunt`` the bench read 0.060% to 0.079% at tt -40 C, tt 125 C and ff 125 C
under sign-off's settings, and it stopped with 'timestep too small' on a deep
n-well diode at tt 27 C and ff 27 C (runs of 2026-12-22), so the bench keeps
``rshunt`` and the row stays listed. A copy of the bridge in which an ideal
conductance held each switch's gate at its source from 5 us after the last pulse
gave 0.081% to 0.108% at the four ``bridge_ci`` corners (run of 2026-12-21,
with the driver before its reset change). Most of the elements' reverse charge
is then the sense circuit's quiescent current drawn from the rail through the
ammeter (about 58 nA for a P-type element and 26 nA for an N-type). How much
leakage at the set mirror's input the off state must withstand is a case for
the flip network study (V4 and C1 in ``doc/design_review.rst``).

Dip of the transducer current
-----------------------------

``benches/dip_recovery.sp`` checks that the bridge takes up again after the
transducer current dips with the clock running. Its clock pulses at every zero
crossing of Ip through 500 ohm with 20 ns edges, CLK_A at the crossing after
which Ip flows into VP, and the transducer (``xducer_dip`` in
``benches/transducer.inc``) steps its amplitude at zero crossings. The bench has
two forms.

* The short form, which sign-off runs, starts where the dip left the bridge
  while the driver's reset did not act at low VRECT_A: VRECT at 0.44 V, both
  terminals just below it, each boot node and gate 1 V above its terminal, and
  both clocks falling at the start as the last pulses of the dip end. It then
  runs three cycles at 600 uA and 20 kohm.
* The whole sequence (``full=1``) starts settled at 4.6 V as ``operate`` does
  at 20 kohm, runs 2 cycles at 600 uA, 10 at 20 uA and 12 at 600 uA again.
  It does not start from 0 V, because there the gear method stops in the cold
  start at -40 C whatever the tolerances, and ``cold_start`` covers that part.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``reverse_charge_cycle_N``, ``vrect_cycle_N``
     - reverse over forward charge of the four elements, and mean VRECT, in the
       Nth cycle after the return of the current
   * - ``reverse_charge_pct``, ``vrect_v``
     - the same for the last cycle, with ``forward_charge_uc`` and
       ``reverse_charge_uc``
   * - ``gate_off_v``
     - largest mean over 100 us of either switch's gate-source voltage outside
       its pulses, from 5 us after each falling clock edge to the next rising
       one, over the whole run
   * - ``vrect_return_v``, ``gate_a_return_v`` and the like
     - VRECT, VP, VN, and each gate and boot node above its terminal, at the
       return of the current

The 100 us mean leaves out the kick of a few microseconds that the other
switch's flip couples into a gate through the switch's own drain (0.39 V at
most in the short form at tt 27 C), while a gate that rests above its source
counts whole. ``tests/dip_recovery.test`` holds the figure code on made-up
waveforms.

The bench integrates with gear at 1 us, at reltol 1e-3 and a voltage tolerance
of 0.3 mV, and without ``rshunt``. ngspice 45 writes the sidewall charge of a
diode above half its sidewall potential with the area junction's coefficient,
so the kit's deep n-well diode steps its charge by a few fC where its terminal
passes 0.267 V below ground at 27 C (0.324 V at -40 C). A floating terminal
that settles there stops the run with 'timestep too small', and at reltol 1e-4
every short form did. ``rshunt`` would set the gates at low boot voltage, as
under Clock stop.

The short form at tt 27 C and ff 27 C, in the ``bridge_schematic`` run of
2026-12-22, gives the figures below. On a copy of the driver whose reset cascode
has its gate at VRECT_A alone, the same bench leaves both gates 1.00 V above their
sources, VRECT falls to 0.236 V by the third cycle, and the reverse charge of that
cycle reads 8.19% at tt 27 C and 15.05% at ff 27 C.

.. list-table::
   :header-rows: 1

   * - corner
     - VRECT, cycles 1 / 2 / 3 (V)
     - reverse charge, cycles 1 / 2 / 3 (%)
     - ``gate_off_v`` (V)
   * - tt 27 C
     - 1.008 / 2.121 / 2.924
     - 0.0015 / 0.0048 / 0.0128
     - 0.0076
   * - ff 27 C
     - 1.010 / 2.130 / 2.933
     - 0.0005 / 0.0054 / 0.0140
     - 0.0052

The whole sequence was run with ``signoff sim ... --at full=1`` and each corner's
temperature (runs of 2026-12-22), once on that copy and once as committed. The
table gives VRECT and the reverse
charge in the twelfth cycle after the return, and ``gate_off_v`` over the whole
run.

.. list-table::
   :header-rows: 1

   * - corner
     - reset gate at VRECT_A: VRECT (V) / reverse charge (%)
     - reset gate at VRECT_A: ``gate_off_v`` (V)
     - as committed: VRECT (V) / reverse charge (%)
     - as committed: ``gate_off_v`` (V)
   * - tt -40 C
     - did not finish within 30 minutes
     - none
     - did not finish within 30 minutes
     - none
   * - tt 27 C
     - 0.023 / 16.86
     - 0.93
     - 5.332 / 0.05771
     - 0.34
   * - tt 125 C
     - 5.487 / 0.06217
     - 0.82
     - 5.492 / 0.06238
     - 0.50
   * - ss -40 C
     - did not finish within 30 minutes
     - none
     - stopped with 'timestep too small' at 60.6 ms
     - none
   * - ss 27 C
     - stopped with 'timestep too small' at 0.8 ms
     - none
     - stopped with 'timestep too small' at 80.8 ms
     - none
   * - ss 125 C
     - 5.231 / 0.04471
     - 0.95
     - 5.495 / 0.05076
     - 0.54
   * - ff -40 C
     - stopped with 'timestep too small' at 60.7 ms
     - none
     - did not finish within 30 minutes
     - none
   * - ff 27 C
     - 0.239 / 0.0009417
     - 0.78
     - 5.287 / 0.06055
     - 0.69
   * - ff 125 C
     - 5.486 / 0.08267
     - 0.70
     - 5.485 / 0.08286
     - 0.38

The run at ff -40 C as committed was paused for part of its 30 minutes to give
cores to other runs, and the others that did not finish ran their 30 minutes
whole.

Where it ran, the whole sequence reads as the short form does. At tt 27 C its
third cycle after the return gave 2.912 V and 0.0127% against 2.924 V and
0.0128% in the short form, and with the reset gate at VRECT_A alone both stay
stuck (0.221 V and 3.36% against 0.236 V and 8.19%). At ff 27 C the whole sequence leaves each
gate 0.25 to 0.33 V above its terminal at the return, and its third cycle reached
2.425 V against 2.933 V. Note that the reverse charge alone does not show the
fault at every corner: with the reset gate at VRECT_A alone, VRECT at ff 27 C
stays at 0.24 V after twelve cycles with a reverse charge of 0.0009%, because
almost no charge flows either way, and only ``gate_off_v`` (0.78 V) catches it.

With the driver as committed, the whole sequence still misses 0.3 V of
``gate_off_v`` during the dip itself. At VRECT_A below about 1 V the boot voltage
is 0.5 to 1 V, a clock pulse can still set the gate partly, and the driver's half
latch then rests with the gate up to 0.7 V above its source until VRECT_A rises
again. The switch then conducts weakly, and the bridge takes up after the
return at every corner where the run finished (5.29 to 5.50 V). ``dip_gate_off`` holds the short
form, which starts after the dip, so this case stands under Open points.

The step of the bench was not compared with a run at a tenth of it. At 0.1 us
both short forms stopped with 'timestep too small' after 0.55 ms, on the deep
n-well diode as above, and at 0.5 us neither finished within sign-off's
30 minutes.

Sensing at the terminals
------------------------

``benches/mdde_dc.sp`` drives the bridge's terminals with ideal sources and reads
only their currents. With VRECT_A and both rails at 0 V the mains are held off,
and a DC sweep of each terminal above VRECT and below ground reads the voltage at
which the junctions in parallel with that element (the cold-start junction, the
main's drain, the deep n-wells and the PNPs) pass 600 uA. With the supply up, a
transient ramps one element of each terminal at a time, the P-type on VP and
the N-type on VN first, then the other two. Each ramp rises slowly from 60 mV to
450 mV forward, falls in 2 us to 30 mV and crosses zero slowly, as in the
elements' own bench ``element_dc``. The element turns on where its terminal
current first reaches a tenth of 600 uA, its drop is read at 600 uA on the fall,
and it releases where the current last falls below a hundredth of 600 uA.
``sense_margin_mv`` is the smallest junction drop less turn-on voltage over the
four elements.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``junction_EL_mv``
     - forward drop of the junctions in parallel with element EL (pp, nn, np, pn)
       at 600 uA, supply off
   * - ``on_EL_mv``, ``drop_EL_mv``, ``release_EL_mv``
     - turn-on, drop at 600 uA and release of each element, forward positive
   * - ``sense_margin_EL_mv``, ``sense_margin_mv``
     - junction drop less turn-on, for each element and the smallest

The bench was compared once with the design study's bench
(``benches/mdde_study_dc.sp``, run by hand with sign-off's model header, run of
2026-12-21), which reads the elements' gates and sweeps its own junctions.

.. list-table::
   :header-rows: 1

   * - corner
     - study: on, N / P (mV)
     - bridge: on, N / P (mV)
     - study: smallest junction (mV)
     - bridge: smallest junction (mV)
     - study margin (mV)
     - bridge margin (mV)
   * - tt 27 C
     - 171.4 / 172.8
     - 174.1 to 174.5 / 173.8 to 177.5
     - 607.2 (deep n-well)
     - 603.9 (N side)
     - 435.9
     - 429.3
   * - ss 125 C
     - 222.8 / 195.4
     - 226.1 to 226.3 / 197.9 to 198.3
     - 370.7 (deep n-well)
     - 390.7 (N side)
     - 147.9
     - 164.4

The turn-on voltages agree within 5 mV. The junction side differs because the
study's deep n-well diode is a 3600 um2 well alone, while the bridge's N side is
the switch's and the cold-start junction's wells (2084 um2 together) in parallel
with the element's own junctions. By the diode law the smaller area adds
kT/q ln(3600 / 2084), 18.8 mV at 125 C, which accounts for the 20 mV at ss 125 C.


Switch size
-----------

The flip switches are 1000 um wide. A sweep of 500, 1000 and 2000 um at 20 kohm,
with the boot capacitor scaled with the switch (12.5, 25 and 50 pF), gave the
figures below on the schematic (``make bridge-study``, run of 2026-12-21 at the
bench's step).

.. list-table::
   :header-rows: 1

   * - width
     - corner
     - Vf1 / Vf2 (V)
     - flip loss (%)
     - VRECT (V)
   * - 500 um
     - tt 27 C
     - 2.66 / 2.59
     - 46.0
     - 4.83
   * - 1000 um
     - tt 27 C
     - 2.89 / 2.81
     - 41.9
     - 4.88
   * - 2000 um
     - tt 27 C
     - 3.04 / 2.95
     - 39.3
     - 4.91
   * - 500 um
     - ss 125 C
     - 2.88 / 2.80
     - 42.2
     - 4.87
   * - 1000 um
     - ss 125 C
     - 3.16 / 3.07
     - 37.1
     - 4.93
   * - 2000 um
     - ss 125 C
     - 3.35 / 3.24
     - 33.9
     - 4.97

Doubling the switch from 1000 to 2000 um lowers the flip loss by 2.6 points at
tt 27 C and 3.2 points at ss 125 C and raises VRECT by 30 to 40 mV, while it
doubles the switch's area, its gate charge and the boot capacitor. Most of the
loss is the steering junction, which drops about 0.7 V twice in each flip, so a
wider channel gains little, and 1000 um stays.

The flipped voltage agrees with the damped LC estimate. At tt 27 C the flip that
raises VP starts from \|VP - VN\| = 4.86 V. The steering junction drops
0.69 V plus 2.2 ohm of dynamic resistance (from a DC sweep of one switch's drain
junction with its gate on its source: 0.61, 0.71, 0.77 and 0.80 V at 1, 10, 30
and 50 mA), the switch at a gate-source voltage of 4.0 V adds about 2.2 ohm and
the inductor 5 ohm. With Z0 = sqrt(L / Cp) = 95.3 ohm the estimate is
(4.86 - 0.69) exp(-pi 9.4 / (2 95.3)) - 0.69 = 2.88 V, against 2.81 V in the run,
and the estimated peak of 40.6 mA against 40.1 mA.

Results
-------

The table gives the figures of ``operate`` on the schematic at 600 uA, from the run
of ``signoff run signoff/bridge_schematic.toml`` on 2026-12-22, with the junction
areas on every device, the generated junction include and the bench's step of
gear at 1 us. The figures at 20 kohm come from a start at 4.6 V after two cycles,
and VRECT is still rising there, because the clamp that holds it near 5 V is not
built yet. Once settled at 20 kohm VRECT peaks above 5.5 V (the whole sequence of
the dip bench reaches cycle means of 5.29 to 5.50 V there), so ``vrect_peak`` and
``oxide_stress`` fail on the schematic, and the bridge must not run at light load
before the clamp is built. The sense supply is the largest over the loads of the
row. At 200 kohm VRECT reaches 7.0 to 7.1 V at the end of the two-cycle run and
keeps rising after it, past the 10.5 V drain rating of the devices.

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
     - 2.70 / 2.63
     - 1.49
     - 4.83
     - 6.50
   * - tt 27 C
     - 49.7
     - 0.068
     - 2.89 / 2.81
     - 1.69
     - 4.87
     - 6.82
   * - tt 125 C
     - 65.1
     - 0.068
     - 3.17 / 3.07
     - 1.96
     - 4.93
     - 4.43
   * - ss -40 C
     - 42.1
     - 0.075
     - 2.69 / 2.62
     - 1.52
     - 4.83
     - 7.33
   * - ss 27 C
     - 51.5
     - 0.064
     - 2.89 / 2.81
     - 1.69
     - 4.88
     - 4.67
   * - ss 125 C
     - 67.8
     - 0.060
     - 3.17 / 3.08
     - 1.95
     - 4.94
     - 4.56
   * - ff -40 C
     - 39.6
     - 0.086
     - 2.71 / 2.64
     - 1.51
     - 4.83
     - 7.20
   * - ff 27 C
     - 47.9
     - 0.073
     - 2.89 / 2.81
     - 1.67
     - 4.87
     - 5.92
   * - ff 125 C
     - 62.5
     - 0.084
     - 3.17 / 3.07
     - 1.93
     - 4.93
     - 4.67

Each of the two cycles gave the same asymmetry, so the worst over the cycles after
the first equals the last. The 40 mismatch samples at tt 27 C gave asymmetries
from 0.077% to 3.56%. ``bridge_ci`` gave the same figures at its four corners.
Every row of the table meets its limit on the schematic: the drop at most 360 mV,
the reverse charge under 1%, the asymmetry at most 10%, and the sense supply at
most 10 uA over the two cycles of the run. Settled at 200 kohm without the clamp,
where VRECT keeps rising, the sense supply exceeds 10 uA, so that case fails
until the clamp is built. ``vrect_peak`` fails (6.97 to 7.13 V at the end of the
two cycles at 200 kohm), and ``oxide_stress`` fails on the schematic (Oxide
stress) while its post script is still to come.

The rows of the cold start, the clock stop and the sense margin were run in the
same ``bridge_schematic`` run. The cold start is given at 10 / 200 kohm. The sense
margin and drop are those of ``mdde_dc``, the least margin over the four elements
and the largest drop. The clock-stop figure is the reverse charge over the forward
charge in the cycle after the stop, with the forward charge beside it.

.. list-table::
   :header-rows: 1

   * - corner
     - cold start (cycles)
     - sense margin (mV)
     - drop at 600 uA (mV)
     - clock stop (%)
     - forward charge after the stop (uC)
   * - tt -40 C
     - 0.892 / 0.813
     - 596.5
     - 43.3
     - 0.287
     - 0.31
   * - tt 27 C
     - 0.869 / 0.794
     - 429.7
     - 52.7
     - 40.3
     - 0.0021
   * - tt 125 C
     - 0.827 / 0.762
     - 171.1
     - 68.9
     - not measured
     - 0
   * - ss -40 C
     - 0.899 / 0.817
     - 593.4
     - 46.4
     - 2966
     - 3e-05
   * - ss 27 C
     - 0.883 / 0.799
     - 424.3
     - 57.0
     - 1125
     - 7.3e-05
   * - ss 125 C
     - 0.834 / 0.764
     - 164.4
     - 75.6
     - not measured
     - 0
   * - ff -40 C
     - 0.887 / 0.811
     - 600.7
     - 42.0
     - 0.099
     - 0.96
   * - ff 27 C
     - 0.862 / 0.789
     - 437.5
     - 50.8
     - 0.312
     - 0.27
   * - ff 125 C
     - 0.829 / 0.763
     - 179.9
     - 66.2
     - 22804
     - 4.6e-06

The cold start meets its row of at most 20 cycles and the sense margin its row
of at least 100 mV at every corner. The least margin is that of the N side of
each terminal at 125 C, where the terminal's junctions pass 600 uA at 390.5 to
390.7 mV and the elements turn on at 210 to 226 mV. The clock-stop row is met
only at the three corners where the switches leaked least, and fails elsewhere
for the reason given under Clock stop.

The gate of the conducting switch stays high through each flip. The bridge study
read the saved waveforms of the last cycle at 20 kohm: while the inductor carried
more than 1 mA, the lowest gate-source voltage was 4.02 V (switch A) and 4.11 V
(switch B) at tt 27 C, and 4.00 V and 4.07 V at ss -40 C, with peaks of 39 to
41 mA. V(LX) - V(VP) stayed below 4.94 V and V(LY) - V(VN) below 4.85 V.

Time step
---------

``operate`` integrates with the gear method at a maximum step of 1 us, with the
truncation-error factor trtol at 1 instead of 7. Every figure that it prints was
compared with a run at 0.1 us, a tenth of that step, with the same settings
otherwise, at the rows' points (600 uA at 10, 20 and 200 kohm) and at 500 uA and
200 kohm, where finding L2 of the design review saw a latch rest at its saddle,
at the four ``bridge_ci`` corners. The tolerances are absolute and sized to the
rows.

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
   * - per-cycle supply (``sense_supply_cycle_N``)
     - 1 uA
   * - ``mdde_drop_mv``
     - 1 mV
   * - ``vf1_v``, ``vf2_v``
     - 20 mV
   * - ``vrect_v``
     - 10 mV
   * - ``reverse_charge_pct``
     - 0.02 percentage points

Every figure lies within its tolerance at all 16 points. The table gives the
bench's figure minus the fine run's (``make bridge-study``, run of 2026-12-21,
with the kit's process corners and nominal resistors and capacitors). The
largest difference is 0.83 uA of per-cycle supply at 600 uA, 200 kohm and
ss 125 C, where VRECT reaches 6.5 V without the clamp.

.. list-table::
   :header-rows: 1

   * - point
     - supply, cycle 0 / 1 (uA)
     - drop (mV)
     - Vf1 / Vf2 (mV)
     - VRECT (mV)
     - reverse charge (points)
   * - 600 uA, 10 kohm, tt 27 C
     - -0.00 / -0.00
     - +0.011
     - -2.9 / -2.5
     - -0.5
     - +0.0000
   * - 600 uA, 20 kohm, tt 27 C
     - +0.01 / +0.04
     - +0.004
     - -4.6 / -3.4
     - -1.1
     - +0.0000
   * - 600 uA, 200 kohm, tt 27 C
     - +0.06 / -0.01
     - +0.003
     - -6.7 / -5.0
     - -1.5
     - -0.0000
   * - 500 uA, 200 kohm, tt 27 C
     - +0.05 / -0.01
     - +0.003
     - -5.7 / -5.3
     - -1.4
     - +0.0000
   * - 600 uA, 10 kohm, ss -40 C
     - -0.00 / -0.00
     - +0.009
     - -1.7 / -2.5
     - -0.5
     - +0.0000
   * - 600 uA, 20 kohm, ss -40 C
     - +0.01 / +0.06
     - +0.002
     - -3.0 / -2.3
     - -0.7
     - +0.0000
   * - 600 uA, 200 kohm, ss -40 C
     - -0.01 / +0.00
     - +0.001
     - -4.0 / -3.7
     - -0.7
     - +0.0000
   * - 500 uA, 200 kohm, ss -40 C
     - +0.02 / +0.10
     - +0.002
     - -4.7 / -3.5
     - -1.2
     - +0.0000
   * - 600 uA, 10 kohm, ss 125 C
     - -0.00 / -0.00
     - +0.014
     - -3.0 / -3.0
     - -0.6
     - +0.0000
   * - 600 uA, 20 kohm, ss 125 C
     - +0.07 / +0.02
     - +0.008
     - -4.9 / -3.9
     - -1.2
     - +0.0000
   * - 600 uA, 200 kohm, ss 125 C
     - +0.06 / +0.83
     - +0.005
     - -6.8 / -5.8
     - -2.6
     - -0.0004
   * - 500 uA, 200 kohm, ss 125 C
     - +0.10 / -0.01
     - +0.006
     - -7.0 / -5.0
     - -1.8
     - -0.0000
   * - 600 uA, 10 kohm, ff 125 C
     - -0.00 / -0.00
     - +0.012
     - -3.0 / -3.0
     - -0.6
     - +0.0000
   * - 600 uA, 20 kohm, ff 125 C
     - +0.04 / +0.03
     - +0.007
     - -5.7 / -4.7
     - -1.3
     - +0.0000
   * - 600 uA, 200 kohm, ff 125 C
     - +0.03 / +0.05
     - +0.006
     - -8.1 / -5.4
     - -1.9
     - -0.0001
   * - 500 uA, 200 kohm, ff 125 C
     - +0.01 / +0.46
     - +0.011
     - -8.2 / -5.6
     - -3.3
     - +0.0002

The step was chosen by the same comparison. The former step (5 us between
flips, 1 us marks for 60 us from each clock edge, trapezoidal rule, trtol 7)
missed at 4 of the 16 points, by up to 9.3 uA of per-cycle supply and 23 mV of
VRECT at 600 uA, 200 kohm and ss 125 C, against a trapezoidal run at 0.1 us.
Two mechanisms were found in the waves.

* At 500 uA, 200 kohm and tt 27 C (the case of L2, on the cells of 95e1334,
  before their junction areas), the reset of the P-type element on VP was
  released inside one 2.5 us step as VP passed VRECT by 10 mV, and the next step
  of 4.5 us put its set-reset latch on its saddle, with ON and OFF both at 0.40
  of VRECT_A. The 5 us steps that followed held it there for 350 us at 92 uA,
  until the set comparator tripped.
* With the trapezoidal rule at 1 us and trtol 1, the reset edge of the P-type
  element on VN, resolved in steps of 2 ns, still set its latch with no set
  input at 600 uA, 200 kohm and tt 27 C. Its main then turned on at 10 mV of
  forward voltage, and its release comparator sat inside the Schmitt trigger's
  band for 300 us at 22 uA, so the cycle read 6.76 uA against 5.23 uA at
  0.1 us. The same settings missed at ff 125 C by 1.5 uA.

Both come from the trapezoidal rule, which carries the derivative of the step
before across an edge, on a latch that by a hand estimate (a few fF over some
tens of uA/V) regenerates in about 0.1 ns. Neither state exists in the circuit.
The gear method carries no derivative from the step before. With the
trapezoidal rule, 1 us alone (trtol 7) stayed within the tolerances with a
largest difference of 0.92 uA, and 1 us with trtol 1 missed twice, so trtol
alone, which spends the fine step where the elements switch, was not enough. The gear method with trtol at 7
missed at 2 points, by up to 4.7 uA of per-cycle supply at 500 uA, 200 kohm and
ss 125 C, so trtol 1 stays, at about 40% more run time. The fine gear and
trapezoidal runs agree within 0.07 uA of supply and 0.2 mV of Vf at every
point, so the fine reference does not depend on the method.

The benches of the cold start, the clock stop and the sense margin were compared
in the same way at the four ``bridge_ci`` corners (runs of 2026-12-21).

* ``cold_start`` runs the trapezoidal rule at a maximum step of 20 us with a
  charge tolerance of 1 pC. Runs at 2 us gave ``cycles_to_1v`` within 0.0002
  cycles at both loads. With gear, or with the default charge tolerance, runs at
  1 and 0.5 us stopped with 'timestep too small' on a deep n-well diode as its
  terminal passed about 0.33 V below ground, at ss -40 C and once at tt 27 C,
  and at 0.5 us one run at ss -40 C still does with the bench's settings. The
  same runs with the diodes' perimeter at zero went through, so the trouble lies
  in the sidewall part of the kit's diode model.
* ``clock_stop`` runs as ``operate`` does (gear at 1 us, trtol 1). On the copy
  with the switch gates held, runs at 0.1 us agreed within 0.0002 percentage
  points of reverse charge and 0.5 mV of VRECT. On the bridge itself the
  forward charge after the stop is near zero, so the ratio moves with it (8.47%
  against 7.31% at tt 27 C), while the reverse charge agreed within 0.001 nC and
  VRECT within 1 mV.
* ``mdde_dc`` runs gear at a maximum step of 0.5 us, with steps near 5 ns
  around each reset and the end of each fall. Runs at 0.05 us gave the sense
  margin within 0.06 mV at tt 27 C, ss 125 C and ff 125 C. At ss -40 C the
  0.05 us run stopped with 'timestep too small' on switch B's deep n-well diode,
  and a run at 0.1 us agreed within 0.01 mV. With the trapezoidal rule, which
  ``element_dc`` uses, the latch of the P-type element on VN set itself at
  ss 125 C as its reset let go at the start of the second phase, with no set
  input, and the element read a turn-on of 64 mV.
* ``dip_recovery`` runs gear at 1 us and was not compared at a finer step, for
  the reason given under Dip of the transducer current.

Oxide stress
------------

``scripts/stress_scan.tcl`` reads the netlist that a run simulated, with every
file that it includes, flattens it, and reads every MOSFET's gate, drain and
source from the waves that the run wrote, inner nets included. It fails on a
terminal with no vector, a garbled raw file or an unexpected device count, and
a test compares it with a hand-placed ``meas`` on one device. The bridge study
keeps the waves of ``operate`` at 600 uA and scans them over the whole run
(``make bridge-study``, run of 2026-12-21). All 245 devices of the schematic are
read.

.. list-table::
   :header-rows: 1

   * - corner, load
     - VRECT peak (V)
     - largest \|Vgs\| (V), device
     - largest \|Vgd\| (V), device
   * - tt 27 C, 20 kohm
     - 5.06
     - 5.68, ``xbridge.xpp.xi3.xn1``
     - 5.88, ``xbridge.xpn.xg1.xpa``
   * - tt 27 C, 200 kohm
     - 7.04
     - 7.15, ``xbridge.xpp.xi3.xn1``
     - 7.75, ``xbridge.xpn.xg1.xpa``
   * - ss -40 C, 20 kohm
     - 5.01
     - 5.76, ``xbridge.xpp.xi3.xn1``
     - 5.88, ``xbridge.xnp.xdc``
   * - ss -40 C, 200 kohm
     - 6.97
     - 7.29, ``xbridge.xpp.xi3.xn1``
     - 7.66, ``xbridge.xpn.xg1.xpa``

Outside the flip drivers, whose boot nodes swing to about twice VRECT by
design, every inner node of the four runs stays between -1.25 V and 0.94 V above
VRECT. The highest are the release comparators' outputs D2 of the P-type elements, whose
pull-up comes from the element's terminal, which rises above VRECT during each
flip, and the lowest is the series node of a clock NOR gate, pushed down by the
clock's falling edge. The series node of the elements' NAND gates, which reached
126 V before the schematic carried junction areas, and 30 V with the junctions
but the trapezoidal rule, stays between -0.65 V and 0.85 V above VRECT. At
200 kohm, where VRECT reaches 7 V at the end of the two cycles and keeps rising
after them without the clamp, the stress follows VRECT.
At 20 kohm the largest \|Vgd\|, 5.88 V, exceeds the 5.5 V of the stress row with
VRECT at 5.06 V. Both the clamp and the stress row come with bridge step 3.

Low supply
----------

Finding T2 asks the drivers to flip from 1.3 V of VRECT_A at ss -40 C. The bridge
study runs ``operate`` there at 10 kohm from a VRECT of 1.3 V for three cycles,
with the clock and without it. These runs take the trapezoidal rule with trtol 7,
because with trtol 1 the run with the clock stopped with 'timestep too small' at
0.81 ms on the deep n-well diode of switch B, with gmin at 1e-12 and at 1e-10,
and with the gear method the run without the clock stopped the same way at
6.0 ms.

With the clock (run of 2026-12-21), \|VP - VN\| at the clock edges was 1.51 and
1.24 V and at the end of the pulses 1.45 and 1.12 V, so neither flip happened.
The inductor current peaked at 0.62 mA in one flip and 0.15 mA in the other, and
VRECT averaged 1.08 V over the last cycle and ended at 1.29 V. The same run at
the former step of 5 us (by hand, 2026-12-21) gave the same edges and flipped
voltages within 5 mV, so the change from the run before (edges near 0.6 V, the
switches on with 0.9 to 1.5 V of gate drive) comes from the junction areas that
the schematic now carries, not from the step.

The run without the clock did not finish. With the trapezoidal rule it crawled
on steps too short to show progress from 2.62 ms at 1 us and from 7.54 ms at
5 us, and it was stopped after 34 and 11 minutes. With the gear method it
stopped with 'timestep too small' at 6.0 ms. It printed no figures.

T2 is therefore not met by the bridge, and the design review lists the case as
B1. The flip network study of synchronous steering is to cover this supply.

Run time
--------

A run of ``operate`` on the schematic at tt 27 C and 20 kohm took 141 s with
``signoff sim``, side by side with the same run at the former step, which took
69 s (2026-12-21). Before the schematic carried junction areas it took 32 s. The
junctions roughly double the time and the step doubles it again. The table
counts the runs of each configuration that runs the bridge, from the runs of
2026-12-21, with the seconds per run read from each run's folder.

.. list-table::
   :header-rows: 1

   * - configuration
     - runs in
     - bench
     - runs per sign-off
     - seconds per run
     - core-minutes
   * - ``bridge_ci``
     - ``make check``, CI
     - ``operate``
     - 22: 4 corners at 10, 20 and 200 kohm, and 10 samples
     - 115 to 201, mean 158
     - 58
   * - ``bridge_ci``
     - ``make check``, CI
     - ``cold_start``
     - 8: 4 corners at 10 and 200 kohm
     - 4 to 6
     - 0.7
   * - ``bridge_ci``
     - ``make check``, CI
     - ``clock_stop``
     - 4: 4 corners at 20 kohm
     - 39 to 63
     - 3.4
   * - ``bridge_ci``
     - ``make check``, CI
     - ``mdde_dc``
     - 4: 4 corners
     - 48 to 101
     - 5.3
   * - ``bridge_ci``
     - ``make check``, CI
     - ``dip_recovery``
     - 2: tt 27 C and ff 27 C
     - about 35
     - 1.2
   * - ``bridge_schematic``
     - ``make signoff-full``
     - ``operate``
     - 67: 9 corners at 10, 20 and 200 kohm, and 40 samples
     - 179
     - 200
   * - ``bridge_schematic``
     - ``make signoff-full``
     - ``cold_start``, ``clock_stop``, ``mdde_dc``
     - 18, 9 and 9
     - 7, 91 and 111, with seven at a time on eight cores
     - 32
   * - ``bridge``
     - ``make signoff-full``
     - none until the bridge is laid out
     - 0
     - none
     - 0

The ``bridge_ci`` figures come from the ``.ci/run`` of 2026-12-21 at e447d47,
whose ``bridge_ci`` took 2073 s on two cores, and those of ``dip_recovery`` from a
``signoff sim`` of its two runs side by side on two cores, which took 37 s
(2026-12-22). The same two runs sit in ``bridge_schematic``. The ``operate`` figures of
``bridge_schematic`` come from its run before bridge step 2, which took 2057 s on
six cores beside a CI run on the other two, and the new benches of that view were
run bench by bench with ``signoff sim`` (runs of 2026-12-21).

``.ci/run`` on a clean clone with an empty HOME, held to two cores, ran
``make check`` in 1237 s (run of 2026-12-21 at fe85d28), of which ``bridge_ci``
took 1149 s. An earlier run beside the nine-corner ``bridge_schematic`` on the
other six cores took 1662 s. A run on 2026-12-21 after the element layouts took
2478 s, of which ``bridge_ci`` took 1867 s, with its ``operate`` runs at 116 to
209 s each. The only change to the bridge's netlist in between was the junction
sizes of the sense comparators' reference and release devices, and a run of
``operate`` at tt 27 C and 20 kohm with the new and with the former sizes took
140 s and 141 s on one core each, side by side, so the change does not account
for the longer runs. With the benches of bridge step 2, ``.ci/run`` on a clean
clone at e447d47 took 2576 s, of which ``bridge_ci`` took 2073 s and the
elements 336 s. The plan gives ``bridge_ci`` 35 minutes on two cores, so it is
now at its share, and bridge steps 3 and 4 add their benches to it. The
extracted bridge will be slower than the schematic by an amount that only its
first run shows. If ``bridge_ci`` passes 35 minutes, the next lever is
the run time of the elements' sense circuits, not the step.

Open points
-----------

* The bridge has no layout, so every row stands in ``signoff/pending`` for its
  post-extraction item, and LVS, DRC and extraction wait for the layout.
* The VRECT clamp is not built. At 200 kohm VRECT reaches about 7 V at the end
  of the two cycles of ``operate`` and keeps rising after them, past the 10.5 V
  drain rating, and at 20 kohm it settles with peaks above 5.5 V. So
  ``vrect_peak`` and ``oxide_stress`` fail on the schematic, the sense supply
  holds its row at 200 kohm only over the two cycles, and the bridge must not
  run at light load before the clamp is built.
* ``oxide_stress_v`` is not printed by ``operate`` yet. The stress scan of the
  bridge study reads every device (Oxide stress), and at 20 kohm its largest
  \|Vgd\| is 5.88 V, above the 5.5 V of the stress row, with VRECT at 5.06 V
  and no clamp. The post script and the row come with bridge step 3.
* At 1.3 V of VRECT_A at ss -40 C the flips gain nothing (Low supply, and B1
  in ``doc/design_review.rst``), and the run without the clock does not finish
  with any step or method tried.
* With trtol 1 or the gear method, the low-supply runs stop with 'timestep too
  small' on the deep n-well diode of switch B, which hangs on 1 ohm. The cold
  start showed the same as a terminal passed about 0.33 V below ground at
  -40 C. The cause is ngspice's sidewall charge above half the sidewall
  potential (Dip of the transducer current), which steps by a few fC.
  ``cold_start`` steps over it with the trapezoidal rule and a charge tolerance
  of 1 pC, but a run at 0.5 us still stops at ss -40 C, and ``dip_recovery``
  needs reltol 1e-3. The start-up bench of bridge step 3 charges from 0 V
  through the same state.
* The operating point leaves the state of each driver's gate open, so the bench
  resets both drivers with a falling clock edge before it joins the inductor. A
  run that started from 5.0 V at 200 kohm stopped with 'timestep too small'
  within 0.2 us at ss -40 C, so the bench starts loads above 50 kohm from 4.8 V.
* After the clock stops, the flip drivers do not hold their switches off
  against the bench's ``rshunt`` once a boot capacitor is below about 1 V
  (Clock stop, and C1 in ``doc/design_review.rst``), so
  ``reverse_charge_no_clock`` fails at six of the nine corners on the schematic
  and stays in ``signoff/pending`` with its figures. The fix belongs to the flip
  network study.
* During a dip of the transducer current, while VRECT_A is below about 1 V, a
  driver's half latch can rest with its gate 0.3 to 0.7 V above its source
  between pulses (Dip of the transducer current). The switch is then in weak
  inversion, the reverse charge after the return meets its row, and the
  rule that each gate stays at its source at every VRECT_A is not met there.
  ``dip_gate_off`` holds the gate only after the return, where it is met.
* ``tests/faults/release_trip_reverse.patch``, the test patch of finding F4,
  does not fail the clock-stop row: with the switch gates held it reads 0.0828%
  against 0.0838% at tt 27 C (C2). Its fault entry comes with the bridge layout
  and is expected to stay a listed miss. These runs were made with the driver
  before its reset change and were not repeated, and the patched copy without
  ``rshunt`` stops with 'timestep too small' in its first 50 ns.
* The flip switches' deep n-wells in ``benches/bridge_parasitics.inc`` are
  estimates until the flip network is laid out, and the bridge study's switch
  size sweep keeps the 1000 um switch's wells at 500 and 2000 um.
* ``benches/element_dc.sp`` of the element sign-off keeps its own PNPs and deep
  n-well diodes, written by hand and larger than those of the generated include
  (3 units of PNP on the main's drain, 3600 um2 of deep n-well), so its
  junction drops differ from those of ``mdde_dc`` on the bridge.
