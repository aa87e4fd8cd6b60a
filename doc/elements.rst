MDDE elements
=============

Each bridge element is a minuscule-drop diode equivalent (MDDE): a main transistor
held in deep triode while the element conducts forward, a common-gate set
comparator that turns the main on a little above 0 V forward, a release comparator
that lets it go just before the current reverses or at the flip clock, and a
cold-start junction that carries the current while the sense supply VRECT_A is
down. The N-type element ``mdde_n`` conducts from its rail VSS to its terminal X,
and the P-type element ``mdde_p`` from X to its rail VRECT. Both share the bias
cell ``mdde_bias``. The circuits are those of the design study (see "MDDE design
study"), with the repaired latch of the fourth turn. The pictures are rendered from
the GDS by ``make pictures``.

Layout
------

Every element is a block of ``lieflip::block`` (see "Blocks" in the primitives
guide). Its NMOS stand in rows below a routing channel and its PMOS in rows above
it, each group in a ring of its own kind, and every terminal reaches its net's
metal2 track in the channel.

.. figure:: images/mdde_n.png

   ``mdde_n``, the cold-start junction and the main at the left, NMOS below the channel and PMOS above it

.. figure:: images/mdde_p.png

   ``mdde_p``, the cold-start junction, the main in its switched well WELL, the series diode in Q and the other PMOS above the channel, NMOS below it

.. list-table::
   :header-rows: 1

   * - part
     - N-type ``mdde_n``
     - P-type ``mdde_p``
   * - main transistor
     - ``lieflip::power_switch``, 4 fingers of 5 um, L = 0.5 um, straps rated
       0.6 mA, in the p-tap ring of the NMOS row
     - ``lieflip::power_switch``, 6 fingers of 10 um, L = 0.5 um, straps rated
       0.6 mA, in the n-well ring of its switched well WELL
   * - cold-start junction
     - ``lieflip::cold_junction``, 10 um by 10 um of n+ drain on X in an isolated
       p-well on VSS, left of the main
     - the same on VRECT, in an isolated p-well on X, left of the main and 5 um from
       its well
   * - well switch
     -
     - XWA, XWB and XWG beside the main in WELL
   * - gate hold
     - XHO in an n-well ring of its own on the gate G
     - XHO beside the main in WELL
   * - series diode
     - XDS with the pull-off XPO in the NMOS row
     - XDS in an n-well ring of its own on Q, XPO with the other PMOS
   * - sense circuit, logic and driver
     - one device row below the channel (NMOS) and one above it (PMOS)
     - the same, with the types exchanged

The main's drain and source straps run on metal2 to the pins on the left, across
the cold-start junction. The drain strap of ``mdde_n`` meets the junction's drain
column with four via1 cuts, and its source strap meets the junction's outer ring
through a via1 strip 2.9 um long, so the junction's full current never flows in a
channel track. In ``mdde_p`` the source strap (VRECT) crosses the junction's drain
column, and the drain strap (X) ends on the junction's outer ring, because the
junction's drain riser stands left of it. The junction of ``mdde_p`` sits 2.7 um
lower than its row (``lift``), so that its drain column meets the main's source
strap.

The sense comparators are common-gate stages whose reference device and comparator
devices have different sources (VSS or VRECT against X), so neither
``lieflip::matched_pair`` nor ``lieflip::mirror``, whose devices share one source,
fits them. Their 16 and 12 units are drawn as multi-finger devices of the device
row, and their schematic lines carry the junctions of those shared columns. The
bias cell's 1:1 NMOS mirror (XNR, XNP) would fit ``lieflip::mirror``, but a block
cannot take that cell's ports as stubs yet, so it is drawn as two row devices.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
   * - ``mdde_n``
     - 216.0
     - 39.2
     - 8471
   * - ``mdde_p``
     - 231.0
     - 40.1
     - 9261
   * - ``mdde_bias``
     - 126.8
     - 24.1
     - 3057

The sizes are the bounding boxes of the GDS that ``make`` writes. The channel and
the 16 um and 20 um gates of the sense and bias devices set most of the area. The
mains take under 1% of their element (38 um2 and 82 um2), and the cold-start
junction with its two rings about 4% (339 um2).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - ``mdde_n``
     - ``mdde_p``
     - layer
   * - X
     - terminal, the main's drain
     - terminal, the main's drain
     - metal2 bus
   * - VSS or VRECT
     - rail, the main's source
     - rail, the main's source
     - metal2 bus
   * - VSUB
     - substrate and the p-tap rings
     - substrate and the p-tap ring
     - metal2 track
   * - VRECT_A
     - sense supply
     - sense supply
     - metal2 track
   * - CLK
     - release clock
     - release clock
     - metal2 track
   * - PB or NB
     - bias input from ``mdde_bias``
     - bias input from ``mdde_bias``
     - metal2 track

Test instances
--------------

``mdde_n_test`` and ``mdde_p_test`` are each an element with a bias cell of its
own, beside it on the right, with their tracks joined through the gap between
them. Their schematics instantiate the element and the bias as the bridge does.
``signoff/elements.toml`` signs them off with the locked
``signoff/elements.limits.toml``: DRC on the kit's full deck, LVS with pins and
sizes, extraction, and the ``element_dc`` bench on the extracted netlists at nine
corners.

.. figure:: images/mdde_n_test.png

   ``mdde_n_test``, the element on the left and its bias raised on the right

.. figure:: images/mdde_p_test.png

   ``mdde_p_test``

The bench ``benches/element_dc.sp`` reads only pins and its own sources. With the
supply, the rail and the clock at 0 V it sweeps each terminal forward and reads the
forward voltage of the junctions in parallel with the element at 600 uA, the main
held off by its gate hold. Each terminal also carries the deep n-well of a flip
switch (3600 um2, the area that the bridge's switch will draw), and the P-type
terminal the vertical PNPs of its p+ diffusions. With the supply up it ramps each
element slowly forward to 450 mV and reads the turn-on where the terminal current
first reaches 60 uA, falls to 15 mV and reads the drop where the current falls
through 600 uA, and crosses the release slowly. The release is where the terminal
current last falls below 6 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - printed as
     - row
   * - worse drop of the two types at 600 uA
     - ``drop_mv``
     - ``mdde_drop``, at most 360 mV
   * - smaller junction drop less turn-on voltage of the two types
     - ``sense_margin_mv``
     - ``mdde_sense_margin``, at least 100 mV
   * - N-type release voltage
     - ``release_mv``
     - ``mdde_release_mc``, sigma over 40 samples at tt 27 C, recorded

Results
-------

The figures below are those of ``signoff run signoff/elements.toml`` (signoff 1.6c)
on 2026-12-21 on the extracted netlists of the final cells, which ended in SIGNOFF
PASS. All are in mV. The N-type sets both rows at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - drop N, P
     - turn-on N, P
     - junctions N, P
     - sense margin
     - release N, P
   * - tt -40 C
     - 42.8, 41.5
     - 151.1, 171.0
     - 732.1, 801.1
     - 581.0
     - 0.8, 1.1
   * - tt 27 C
     - 52.0, 50.4
     - 186.1, 190.2
     - 597.7, 685.0
     - 411.5
     - 1.1, 1.3
   * - tt 125 C
     - 68.0, 62.6
     - 232.5, 218.8
     - 385.5, 503.8
     - 153.1
     - 1.3, 1.5
   * - ss -40 C
     - 45.8, 45.6
     - 157.5, 170.7
     - 734.7, 803.5
     - 577.2
     - 0.4, 1.1
   * - ss 27 C
     - 56.3, 55.6
     - 194.6, 189.8
     - 598.2, 686.2
     - 403.6
     - 0.6, 1.2
   * - ss 125 C
     - 74.5, 69.3
     - 241.9, 219.9
     - 385.6, 504.1
     - 143.7
     - 0.7, 1.4
   * - ff -40 C
     - 41.6, 40.0
     - 142.0, 164.6
     - 728.3, 798.4
     - 586.4
     - 1.0, 1.0
   * - ff 27 C
     - 50.3, 48.6
     - 176.4, 183.0
     - 596.7, 683.4
     - 420.3
     - 1.3, 1.2
   * - ff 125 C
     - 65.4, 60.4
     - 222.0, 212.3
     - 385.4, 503.3
     - 163.5
     - 1.6, 1.6

``mdde_drop`` holds with 74.5 mV against its 360 mV and ``mdde_sense_margin`` with
143.7 mV against its 100 mV, both at ss 125 C, where the deep n-well of the flip
switch is the lowest junction on the N-type terminal. Over the 40 mismatch samples
at tt 27 C the P-type release, which ``release_mv`` prints, has a mean of 1.05 mV
and a sigma of 1.46 mV, the figure of ``mdde_release_mc``. The N-type's of the same
samples are 1.33 mV and 1.57 mV. Some samples release on the reverse side, down to
-2.3 mV (N-type) and -1.9 mV (P-type).

The same bench on the schematics (``signoff sim signoff/elements.toml element_dc
--schematic``, two cores, 2026-12-21) read the drop within 0.4 mV of these figures
and the junctions within 0.1 mV. The extracted elements turn on 9 to 23 mV later
and release 1.7 to 4 mV nearer to 0 V, and the margin is 9 to 16 mV smaller after
extraction. The wiring capacitance is the only difference between the two
netlists. On the schematics
the P-type release spread twice as much as the N-type's (sigma 4.8 mV against
2.5 mV).

Comparison with the design study
--------------------------------

The study's bench ``benches/mdde_study_dc.sp`` (then ``benches/mdde_dc.sp``) was run by hand with sign-off's model
header at tt 27 C and ss 125 C, beside ``element_dc`` on the schematics.

.. list-table::
   :header-rows: 1

   * - figure (mV)
     - tt 27 C, study
     - tt 27 C, ``element_dc``
     - ss 125 C, study
     - ss 125 C, ``element_dc``
   * - N-type drop at 600 uA
     - 52.24
     - 52.21
     - 75.04
     - 74.86
   * - P-type drop at 600 uA
     - 50.70
     - 50.49
     - 70.08
     - 69.43
   * - sense margin
     - 435.9
     - 423.8
     - 147.9
     - 159.2

The drops agree within 0.7 mV. The new bench reads them on a 2 us fall, which
couples the gate a little further on. The margins differ in both parts. The new
bench reads the turn-on 0.5 to 3.6 mV higher, from the terminal current on a
1.3 mV/us ramp where the study read the gate on a 0.42 mV/us ramp. At a quarter of
the ramp rate the turn-on reads 4 to 12 mV lower, so the figure carries a lag of
that size and errs towards a smaller margin. The study's deep n-well figure is off
because its bench wires the kit's diode straight to a 0 V ammeter, whose current
then comes in steps of about 0.24 mA. Behind 1 ohm, as ``element_dc`` and
``benches/bridge_parasitics.inc`` place it, the same diode reads 601.6 mV at tt
27 C and 388.6 mV at ss 125 C, against the study's 607.2 and 370.7 mV. The study's
148 mV margin at ss 125 C was therefore about 18 mV low.

Time step
---------

The bench runs at a 0.5 us maximum step and holds the step near 5 ns in two
windows, after the clock edge that releases the reset and at the end of the fall,
with a 10 MHz sine into a capacitor whose truncation error sets the step. It uses
the trap method and ``chgtol=1e-17``. A latch node holds about 10 fC, under the
default ``chgtol``, so without these a latch whose input let go inside one long
step sometimes flipped or rested at its saddle, in about one run in nine at any
maximum step from 1 us to 0.05 us. Such a run read a drop of 110 to 175 mV with no
release, or a turn-on near 25 mV. At a tenth of the step (0.05 us, 0.5 ns windows)
the schematic figures agreed within 0.02 mV on the drop, 0.2 mV on the margin and
0.01 mV on the release at tt 27 C and ss 125 C.

Quarter-width main
------------------

``tests/faults/main_quarter_width.patch`` narrows both mains to a quarter of their
width in the layout scripts and the schematics. Applied to a copy and run with
``signoff sim signoff/elements.toml element_dc --samples 0`` on the extracted
netlists, it read these drops (mV, worse type first):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
   * - -40 C
     - 175.6 (N), 167.5 (P)
     - 188.2, 184.3
     - 170.4, 161.5
   * - 27 C
     - 213.4, 202.8
     - 231.3, 223.8
     - 206.2, 195.4
   * - 125 C
     - 261.9, 249.7
     - 280.4, 275.1
     - 257.4, 241.0

The drop of 170 to 280 mV lies a little below the plan's estimate of 190 to 300 mV
and inside the 360 mV of ``mdde_drop`` at every corner, so the fault survives the
drop row, as the plan expected. Its ``[[fault]]`` entry comes with the bridge
layout, where it stays a listed miss with these drops.

Run time
--------

.. list-table::
   :header-rows: 1

   * - run
     - seconds
   * - one ``element_dc`` run on the extracted netlists, one quiet core, tt 27 C
     - 11.0
   * - the same at ss 125 C
     - 12.2
   * - one ``element_dc`` run on the schematics, one quiet core, tt 27 C
     - 7.0
   * - ``signoff run signoff/elements.toml`` (9 corners and 40 samples), two cores
     - 447
   * - the elements' spec check inside ``.ci/run``, two cores
     - 437
   * - ``.ci/run`` on a clean clone with an empty HOME, two cores
     - 2478

The extracted netlists hold 169 devices and 594 wiring capacitors and simulate
about 1.6 times slower than the schematics. The sign-off run took 7.5 minutes on
two cores while other simulations shared the machine, against the plan's 5 minutes
for the primitives, the elements and the flip network together. At the quiet
figures above its 49 runs need about 4.7 minutes on two cores. The ``.ci/run``
figures are of one run on 2026-12-21 at the change that added this guide, in which
``bridge_ci`` took 1867 s (see "Run time" in the bridge guide).


Open points
-----------

- The bench reads the deep n-well of the flip switch on each terminal, as the row
  asks. In the bridge the N-type's terminal also carries the isolated p-well of
  the P-type's cold-start junction (about 400 um2 of deep n-well), which would
  lower the N-type junction figure by about 3 to 4 mV. ``mdde_dc`` reads the
  margin on the bridge itself, with every junction of each terminal, and its
  least margin on the schematic is 164.4 mV at ss 125 C (see "Sensing at the
  terminals" in the bridge guide).
- The latch upset that this bench guards against by its step windows and
  ``chgtol`` may also reach ``benches/operate.sp``, which uses gear at ``abstol``
  1e-10 and the default ``chgtol``. Its step comparison (see "Time step" in the
  bridge guide) agreed at 16 points, but no run there looked for a single upset
  run, and bridge step 2 did not either. It stays open. ``mdde_dc`` on the
  bridge met such an upset under the trapezoidal rule and runs gear.
- ``benches/mdde_study_dc.sp`` of the design study still wires its deep n-well diode
  straight to its ammeter, so its ``deep_nwell_mv`` and the study's margins at
  125 C that rest on it read off by up to 18 mV.
- With the gear method the simulator sometimes stalled in this bench, taking steps
  near 1 ps with no error. The windows are placed so that no run of the final bench
  here stalled (58 on the schematics and 58 on the extracted netlists), but a stall
  would run into sign-off's 30-minute limit rather than fail at once.
- The elements' sign-off took 7.5 minutes on two cores with other simulations on
  the machine, over the plan's
  5 minutes for the primitives, the elements and the flip network. The lever is
  the run time of the sense circuit, which the extracted netlists simulate 1.6
  times slower than the schematics.
