Primitives
==========

The primitives are Tcl procedures that draw SKY130 thick-oxide devices
(``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``) in Magic.
Each procedure paints its geometry from the rule table in ``lib/rules.tcl``, where
every value carries the name of the kit rule it comes from, and calls no device
generator of the kit. A procedure checks its parameters first, refuses a value
outside the rules with a message that names the value and the rule, and then
draws a new cell. It returns a list of the cell name and its ports, where each
port maps to ``{layer x1 y1 x2 y2}`` in um.

Source the library in Magic with the kit's start-up file:

::

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
   % source lib/lieflip.tcl
   % lieflip::matched_pair -type nfet_g5v0d10v5 -width 8 -length 1 -fingers 4

Every procedure takes ``-name`` for the cell name (a default is built from the
parameters) and ``-kit``, which accepts ``sky130A`` only. The device type is
``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``, and the kit's full names are accepted
too.

Power switch
------------

``lieflip::power_switch`` draws a multi-finger NMOS or PMOS. The gate fingers are
vertical. Each source and drain diffusion carries a metal1 column, the source
columns join a source strap below the fingers and the drain columns a drain strap
above them. The gates meet in a poly strap under the diffusion with its pad on
the left, and body ties run above and below the fingers and are joined on the
right. A PMOS sits in its own n-well.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - allowed
   * - ``-width``
     - total width in um
     - a whole number of fingers
   * - ``-finger``
     - finger width in um
     - 0.42 um (difftap.2) to 27.7 um, so that the middle of a finger stays
       within 15 um of a body tie (LU.2) with 0.5 um in hand
   * - ``-length``
     - gate length in um
     - 0.5 um or more (hvpoly.13)
   * - ``-current``
     - rated current in mA
     - positive
   * - ``-straps``
     - strap layers
     - ``metal2``, or ``{metal2 metal3}`` stacked

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - S
     - top strap layer
     - source strap
   * - D
     - top strap layer
     - drain strap
   * - G
     - metal1
     - gate pad
   * - B
     - metal1
     - body tie

The straps and columns are sized for the rated current. SkyWater publishes no
electromigration rules for SKY130, so the project uses the estimates that the
open_pdks maintainer gave on the open-source silicon forum (2022): 0.65 mA per um
of width on metal1 and metal2, 1.5 mA/um on metal3 and metal4 and 2.3 mA/um on
metal5, with no current in li1 beyond contact landing. Each strap carries the
whole rated current, and each column the current of its two neighbouring fingers.

The via1 array between each column and its strap, and the via2 band between the
layers of a stacked strap, are sized for current too. The per-cut figures are the
average-current limits of the kit's technology LEF for the high-density cells
(``DCCURRENTDENSITY AVERAGE`` at Tj = 90 C): 0.29 mA for via1 and 0.48 mA for via2.
A column's array carries the column's current, and a via2 band carries the whole
rated current. The metal figures above are about a quarter of that LEF's own metal
figures, so the vias have less margin than the straps. With columns as wide as the
metal1 figure makes them, one row of via1 across a column and one row of via2 along
a strap already carry the current, so the sizing widens a band only if the figures
change.

The rated current of a switch is the current that it carries with no more than
200 mV across it at full gate drive. The ``switch_drop`` testbench holds both
switch test instances to that at every corner of the primitives configuration.
The isolated p-well that the flip switches of the bridge need is not an option
yet.

Junctions for the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lieflip::switch_junctions`` takes the options of ``lieflip::power_switch``,
refuses the same values with the same messages under its own name, and draws
nothing. It returns the finger count and the junction areas and perimeters per
finger of the switch that ``lieflip::power_switch`` would draw with those options.
You write the switch in a schematic as one instance of one finger, with ``W`` the
finger width, ``m`` the finger count and these four values, so that ``m`` times
each value is the drawn total.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - unit
   * - ``fingers``
     - finger count, the ``m`` of the instance
     -
   * - ``ad``
     - drain area per finger
     - um2
   * - ``as``
     - source area per finger
     - um2
   * - ``pd``
     - drain perimeter per finger
     - um
   * - ``ps``
     - source perimeter per finger
     - um

The values follow Magic's extraction. Each source or drain column has the area of
its width times the finger width and the perimeter of its whole outline, gate
edges included. The source columns are the even ones counted from the left end
and the drain columns the odd ones, so with an even finger count both end columns
are source, and with an odd count the source and the drain hold one each. The
totals of each side are divided by the finger count and rounded to 1e-4. For the
flip switch of the bridge you get:

::

   % lieflip::switch_junctions -type nfet_g5v0d10v5 -width 2000 -finger 25 -length 0.5 -current 5
   fingers 80 ad 3.5 as 3.5906 pd 25.28 ps 25.9122

which you write as

::

   XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 m=80 ad=3.5 as=3.5906 pd=25.28 ps=25.9122

A drawn switch or diode records the same four values as the cell properties
``lieflip_ad``, ``lieflip_as``, ``lieflip_pd`` and ``lieflip_ps``, next to
``lieflip_fingers``. To compare them with an extracted netlist, add up the
junctions of the nets D and S. Magic writes the drain and the source of each
device in either order, so the ``ad`` column alone mixes both nets.

A device of a matched pair or a mirror shares both of its columns with a
neighbour or a dummy, so it has about half the junction of a switch finger.
``lieflip::row_junctions`` takes the name of the row proc (``matched_pair`` or
``mirror``) and its options, and returns the same keys for each device, keyed by
its drain net (``DA`` and ``DB`` for the pair, ``IN`` and ``OUT`` for the mirror).
Magic's extraction of ``pair_test``, ``mirror_test`` and the ring test instances
gives the same values.

Every other device of a schematic, such as a gate or a bias device that no proc
draws yet, takes the single-finger rule ``lieflip::device_junctions -type TYPE
-width W -length L``. Its end columns reach 0.285 um past the gate (a contact at
licon.11 from the gate and licon.5c to the diffusion end), so one finger has
``ad = as = 0.285 W`` and ``pd = ps = 2 (W + 0.285)``. A width above 25.16 um, the
widest finger that a row keeps within LU.2 of its ring, is drawn as equal fingers
that share their inner columns of 0.28 um. The values are totals for the width on
the line, so ``m`` multiplies them. ``tests/junctions.test`` holds every device
line of ``cells/*.spice`` to the proc that draws it or to this rule.

Diode-connected MOS
-------------------

``lieflip::diode_mos`` draws a power switch whose first drain column runs down to
the gate strap and is contacted to it, so the gate is tied to the drain inside the
cell. It keeps the switch's straps, columns and body ties, and it records its
rated current in the same way, so the strap check holds it to that current. It is
the element of the full-bridge reference, which needs 600 uA.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - allowed
   * - ``-width``
     - total width in um
     - splits into fingers on the 0.005 um grid
   * - ``-fingers``
     - number of fingers
     - 1 or more, each finger 0.42 um to 27.7 um wide as for the power switch
   * - ``-length``
     - gate length in um
     - 0.5 um or more (hvpoly.13)
   * - ``-current``
     - rated current in mA
     - positive
   * - ``-straps``
     - strap layers
     - ``metal2``, or ``{metal2 metal3}`` stacked

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - D
     - top strap layer
     - drain strap, also the gate
   * - S
     - top strap layer
     - source strap
   * - B
     - metal1
     - body tie

Matched pair
------------

``lieflip::matched_pair`` draws two equal devices A and B in one diffusion row.
Each device is built from units of two fingers around one drain column, and the
units are ordered ABBA (ABBAABBA for eight fingers per device), so both devices
share one centroid and both drains lie in inner columns. Every finger of a device
meets its own drain on one side and the common source on the other, and each
device has as many fingers pointing left as right. A dummy finger stands at both
ends with its gate tied to the source.

The gates of A meet in a poly bar above the row and the gates of B in a bar below
it, each with its metal1 pad on the left. The drain columns of A rise to a metal2
strap above the row and those of B fall to one below it, so the two devices are
wired as mirror images. The source strap runs on metal2 across the middle of the
row.

The pair has no body tie of its own. You place it inside a p-tap ring (NMOS) or a
filled n-well ring (PMOS), which is its body contact, for example with
``lieflip::place_in_ring``. Alone it fails the latch-up rules (LU.2, LU.3) and,
as a PMOS, nwell.4.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - allowed
   * - ``-width``
     - width of each device in um
     - splits into fingers on the 0.005 um grid of 0.42 um (difftap.2) to
       25.16 um
   * - ``-length``
     - gate length in um
     - 0.5 um or more (hvpoly.13)
   * - ``-fingers``
     - fingers per device
     - a whole multiple of 4

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - GA, GB
     - metal1
     - gate pads, GA above the row and GB below it
   * - DA, DB
     - metal2
     - drain straps, DA above the row and DB below it
   * - S
     - metal2
     - common source

The widest finger is smaller than the switch's because the ring lies beyond the
gate bar and the drain strap, 1.92 um from the diffusion at the default ring
clearance. A ring drawn farther out needs narrower fingers.

Mirror
------

``lieflip::mirror`` draws a two-transistor mirror with an integer ratio. Every
unit device has two fingers around one drain column. The input unit stands in the
middle of the output units (half a unit left of centre for an odd ratio), and a
dummy finger stands at both ends with its gate tied to the source. All gates meet
in one poly bar below the row, and the input's drain column runs down to that bar
and is contacted to it. The output drains rise to a metal2 strap above the row,
and the source strap runs on metal2 across the middle.

Like the pair, the mirror has no body tie and must be placed inside a ring of its
kind.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - allowed
   * - ``-width``
     - width of one unit in um
     - two fingers on the 0.005 um grid, each 0.42 um (difftap.2) to 25.16 um
   * - ``-length``
     - gate length in um
     - 0.5 um or more (hvpoly.13)
   * - ``-ratio``
     - output units per input unit
     - a whole number from 1 to 64

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - IN
     - metal1
     - gate pad, also the input drain
   * - OUT
     - metal2
     - output drain strap
   * - S
     - metal2
     - common source

Guard rings
-----------

``lieflip::ptap_ring`` and ``lieflip::nwell_ring`` draw a closed ring of p-tap, or
of n-tap in n-well, around a box. The ring is contacted from the tap up to metal1
by contacts at a fixed pitch, and its port is a label on the bottom side of the
metal1 ring.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
     - allowed
   * - ``-box``
     - ``{x1 y1 x2 y2}`` in um that the ring surrounds
     -
     - on the 0.005 um grid
   * - ``-clearance``
     - gap from the box to the tap
     - 0.43 um (p-tap), 0.33 um (n-tap)
     - at least the default (hvdifftap.20, hvdifftap.19)
   * - ``-width``
     - tap width
     - 0.41 um
     - at least 0.41 um (licon.7 on both sides of a contact)
   * - ``-pitch``
     - contact pitch
     - 0.5 um
     - at least 0.36 um (ct.1, ct.2)
   * - ``-fill``
     - n-well under the whole inside of an n-well ring
     - 1
     - 0 leaves an open ring, whose well hole must be at least 2 um (hvnwell.8)
   * - ``-net``
     - port name
     - VSUB (p-tap), VNW (n-tap)
     -

A PMOS is placed in a filled n-well ring, so that its well and the ring's well are
one. An NMOS is placed in a p-tap ring.

``lieflip::place_in_ring CELL KIND TOP ?OFFSET?`` draws a ring of kind ``p`` or
``n`` around the bounding box of ``CELL`` moved by ``OFFSET``, places both in the
cell ``TOP`` (created if it does not exist) and returns the ring's ports.
``lieflip::shift_ports PORTS OFFSET`` moves a port list by the same offset.

Device rows
-----------

``lieflip::device_row`` draws a row of separate thick-oxide devices of one type,
left to right, each on its own diffusion. A device is a list of keys:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - allowed
   * - ``name``
     - device name, unique in the row
     -
   * - ``w``
     - width of each finger in um
     - 0.42 um (difftap.2) up to the widest finger of a ring, as for the pair
   * - ``l``
     - gate length in um
     - 0.5 um or more (hvpoly.13)
   * - ``nf``
     - finger count, 1 by default
     - a whole number; the columns alternate source and drain from the left
   * - ``d``, ``g``, ``s``
     - drain, gate and source nets
     -
   * - ``drain_length``
     - a drain drawn long on purpose, for a junction of set area
     - single-finger devices only

The fingers of a device meet in a poly bar above the diffusion, contacted at its
right end under the gate stub. Every source and drain column and every gate rises
as a stub to the top of the row, on metal1 by default, or with ``-stubs metal3``
through via1 and via2 at a common height, for the side of a block that lies above
its channel. The row has no body tie and no well, so it is always placed in a
ring. The proc returns the cell and its stubs as ``{net layer x y}``, where ``y``
is the top end of the stub.

``lieflip::gate_devices TYPE GATE PREFIX PINS`` lists the devices of one type of
a 5 V gate of ``cells/mdde_gates.spice`` (``inv``, ``nand2``, ``nor2`` or
``schmitt``) for a row, named after the instance (``XI1.XN1``) and wired to the
nets given for its pins ``A``, ``B``, ``Y``, ``VDD`` and ``VSS``. Its inner nodes
become ``PREFIX.M``, ``PREFIX.PM`` and ``PREFIX.NM``. ``lieflip::logic_devices TYPE
GATES`` joins the lists of several gates, each given as gate, prefix and pins, so
that one list of gates gives both rows of a block.

``lieflip::device_row_junctions DEVICES`` returns the junction areas and
perimeters per finger of each device, drawing nothing, for the schematic. Each
finger takes an equal share of every column beside it. A two-finger device of
2 um by 4 um, for example, has ``ad=0.28 as=0.57 pd=2.28 ps=4.57`` per finger.

Blocks
------

``lieflip::block`` builds a cell from two sides around a routing channel. Each side
is a list of groups placed left to right, and each group is a list of members in
one ring: a p-tap ring (``kind p``), a filled n-well ring (``kind n``) or none for
a member that brings its own rings (``kind none``). The bottom side takes metal1
stubs and its rings are open on the channel side, with tap and local interconnect
but no metal1 there. The top side takes metal3 stubs and is placed upside down, so
its stubs point down into the channel.

In the channel every net has a metal2 track. Nets whose stubs do not overlap share
a track, and every port has one across the whole block, labelled at its left end.
Each stub runs to its net's track and ends in via1 (from below) or via2 (from
above). Metal1 and metal3 stubs never meet, so the channel needs no other rule.
Every ring also sends a stub of its own net, so bodies and wells join their nets
in the channel.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``-name``
     - cell name; the sides are drawn as ``NAME_bottom`` and ``NAME_top``
   * - ``-bottom``, ``-top``
     - the groups of each side, dictionaries of ``kind``, ``net`` (the ring's),
       ``members`` (``{cell stubs}`` each) and optionally ``space`` (um before the
       group, 2.5 um by default) and ``lift`` (um of the members off the side's
       edge)
   * - ``-ports``
     - nets that get a labelled track across the block
   * - ``-channel``
     - smallest channel height in um

A p-tap ring of a group keeps 1.1 um from its members. Magic grows the thick-oxide
marker 0.185 um around each 5 V diffusion and closes gaps below 0.69 um, so a ring
at its smallest clearance half merges with the devices beside it and leaves a notch
under the 0.7 um of hvi.2a. An n-well ring is marked whole and keeps its default
clearance. A net with a single stub that is not a port is refused, because it is
nearly always a misspelt net.

The proc returns the cell, its port tracks and the offset of every member, which
``lieflip::block_rect`` turns into the block's coordinates for the buses that a
cell script draws afterwards. ``lieflip::switch_member`` wraps a power switch with
stubs on its gate pad and its first drain column, so that it can be a member, and
leaves the source strap for such a bus. ``lieflip::via1_join`` places via1 cuts
where a metal2 bus crosses a metal1 rectangle, and ``lieflip::join_tracks`` joins
the tracks of two blocks that stand side by side.

Cold-start junction
-------------------

``lieflip::cold_junction`` draws a junction as the long drain of a thick-oxide
NMOS held off, in an isolated p-well. The gate and the source are tied to the
inner p-tap ring, the deep n-well is tied to the same net through an open n-tap
ring over its edge, and the two rings meet on the left. The parasitic NPN of the
junction then has its collector on its base and cannot inject into the substrate.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``-width``, ``-length``
     - width and gate length of the device held off
   * - ``-drain``
     - drain length in um; the junction area is width times drain length
   * - ``-drain_net``, ``-well_net``
     - net names of the drain and of the well
   * - ``-stubs``
     - ``metal1`` or ``metal3``, for the side of a block

The n-tap ring is 0.77 um wide, so that its n-well band overlaps the deep n-well
edge by 0.4 um outside and 1.03 um inside (nwell.5a, nwell.7). The drain leaves on
metal2 across both rings, and its metal1 column is widened to 0.92 um over the
drain so that a crossing bus meets it with four via1 cuts for the junction's full
current. The proc returns the cell, its stubs, and as ports the drain column and
the right side of the outer ring, where the buses of the cell above join them.
A deep n-well must keep 4.5 um from any other n-well (nwell.7), so give the next
group a ``space`` of 5 um.

Checks
------

``checks/straps.tcl`` reads the ``.mag`` views of a built cell and holds each strap,
each column and each via array of every power switch and diode-connected device to
its rated current at the figures above. It counts the cuts of each contact area as
Magic places them in the GDS (the enclosure, size and spacing of the via rules), and
a test compares its count with the cuts in the GDS of the built test instances. Run it with ``make straps``, or on any cell:

::

   tclsh checks/straps.tcl build/mag/switch_n_test.mag

``checks/rings.tcl`` runs in Magic on built layouts and finds every MOS gate of
the listed cells. Each NMOS gate must lie inside a closed ring of p-tap and each
PMOS gate inside a closed ring of n-tap, with no gap. Tap pieces that meet only at
a corner do not close a ring, and a gate that touches its tap fails. Extraction
cannot see a missing ring, so this check is the only guard. Run it with
``make rings``, or on chosen cells:

::

   LIEFLIP_RING_CELLS="pair_test mirror_test" LIEFLIP_RING_PATH=build/mag \
     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
     checks/rings.tcl </dev/null

It prints each gate with its ring and ends with ``rings: PASS`` or
``rings: FAIL``, naming every gate that has no ring. A missing or unreadable
layout, a layer that Magic does not know, a missing subcell or an empty cell list
fails the check. It checks the outline of the tap only, not that the ring is
contacted, that an n-tap sits in n-well or the latch-up distance, which DRC
covers.

Both checks end with a non-zero exit status on failure, and ``make check`` runs
them on every cell in ``cells/``. The ``ring_deleted`` fault of
``signoff/primitives.toml`` applies ``tests/faults/ring_deleted.patch``, which
deletes the ring of ``pair_test``, and requires ``make rings`` to fail.

Test instances
--------------

Each test instance has a layout script ``cells/CELL.tcl`` and a schematic
``cells/CELL.spice`` written apart from the layout, finger by finger.
``signoff/primitives.toml`` signs them off with DRC, LVS, extraction and the
testbenches below, at tt 27 C, ss -40 C and ff 125 C. The pair's and the mirror's
dummies are shorted devices, which LVS drops, so the schematics do not list them.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area (um2)
     - wiring (fF)
   * - ``switch_n_test``
     - NMOS switch, 8 fingers of 5 um, L = 0.5 um, metal2 straps, rated 3 mA, in a
       p-tap ring
     - 238.11
     - 24.1
   * - ``switch_p_test``
     - PMOS switch, 8 fingers of 10 um, L = 0.5 um, metal2 and metal3 straps, rated
       2 mA, in an n-well ring
     - 172.31
     - 53.2
   * - ``diode_test``
     - NMOS diode, 4 fingers of 5 um, and PMOS diode, 6 fingers of 10 um, both
       L = 0.5 um and rated 0.6 mA, each in its own ring
     - 236.07
     - 41.1
   * - ``pair_test``
     - NMOS pair, 8 um per device as 4 fingers of 2 um, L = 1 um, in a p-tap ring
     - 110.77
     - 13.1
   * - ``mirror_test``
     - PMOS mirror 1:4, units of 4 um, L = 1 um, in an n-well ring
     - 124.59
     - 31.2
   * - ``ring_p_test``
     - NMOS mirror 1:1 of 1 um units, L = 0.5 um, whose body is reached only
       through its p-tap ring
     - 38.91
     - 3.5
   * - ``ring_n_test``
     - PMOS mirror 1:1 of 1 um units, L = 0.5 um, whose body is reached only
       through its n-well ring
     - 41.16
     - 9.9
   * - ``block_test``
     - a block of a 5 V inverter and a NAND gate, NMOS below the channel and PMOS
       above it, beside a cold-start junction of 10 um by 10 um
     - 1090.17
     - 108.0

The areas and wiring capacitances are the ``CELL.area_um2`` and
``CELL.wiring_fF`` figures of ``signoff run signoff/primitives.toml`` (signoff
1.6c) on 2026-12-20, on the change that added the pair, the diode and the mirror,
and for ``block_test`` of the same command on 2026-12-21, on the change that added
the device rows and blocks.
The wiring capacitance is the extracted capacitance of the cell's wires without
resistance.

In ``ring_p_test`` and ``ring_n_test`` the ring is the only body contact, and the
schematic names the ring's net as the body, so LVS proves that the ring contacts
the body.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 27 C
     - ss -40 C
     - ff 125 C
     - limit
   * - NMOS switch drop at 3 mA (mV)
     - 134.7
     - 118.5
     - 170.9
     - at most 200
   * - PMOS switch drop at 2 mA (mV)
     - 130.0
     - 118.1
     - 156.5
     - at most 200
   * - NMOS diode forward voltage at 600 uA (mV)
     - 1234.5
     - 1296.1
     - 1169.5
     - none
   * - PMOS diode forward voltage at 600 uA (mV)
     - 1363.9
     - 1488.5
     - 1203.0
     - none
   * - mirror ratio error, output at the input voltage (%)
     - below 1e-10
     - below 1e-10
     - below 1e-10
     - within 1

These come from the same sign-off run, on the extracted netlists. The diode's
rating comes from its straps, so its forward voltage is a recorded figure with no
limit. Note that it is 0.3 to 0.6 V above the 0.9 V drop that the plan's first
estimate of the full-bridge reference power assumes, so the reference will deliver
less than that estimate. The mirror's ratio error with the output held at the input
voltage shows only that the drawn units and their wiring give 1:4, because both
sides then see the same drain voltage.

Matched pair mismatch
~~~~~~~~~~~~~~~~~~~~~

The threshold mismatch of ``pair_test`` is characterised outside CI with
``make characterise``, which runs ``signoff sim`` on ``signoff/pair_mismatch.toml``
for the extracted netlist and again with ``--schematic``. Its one row runs
``benches/pair_offset.sp`` at tt 27 C with the mismatch seeds 1 to 40 that signoff
sets (``.option seed=N`` for sample N) and gates nothing. The testbench
diode-connects each half at 10 uA, about 0.12 V above threshold, and prints
VGS_A - VGS_B as ``offset_mv``. The kit's mismatch moves only the threshold, and
the offset moved by less than 0.3 mV between 1 uA and 100 uA.

.. list-table::
   :header-rows: 1

   * - netlist
     - mean (mV)
     - sigma (mV)
     - largest magnitude (mV)
   * - extracted
     - -0.24
     - 4.99
     - 12.64 (seed 2)
   * - schematic
     - 0.25
     - 4.34
     - 11.15 (seed 2)

These are the runs of 2026-12-20, about 20 s each on one core. The same seed gives
different draws on the two netlists, because the extracted netlist holds its
devices in another order and its two dummies draw too, so only the statistics
compare.

The hand estimate comes from the kit's model cards. In
``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`` every instance
adds ``sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)``
to its ``delvto``, with w and l in um. ``models_global.spice`` sets
``sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5`` to 8.2 mV um, and the ``tt_mm`` section
of ``sky130.lib.spice`` sets both factors to 1. A 2 um by 1 um finger then has a
sigma of 8.2 / sqrt(2) = 5.80 mV. Each half averages four fingers and the offset
is the difference of two halves, so sigma(VGS_A - VGS_B) = 5.80 x sqrt(2/4) =
4.10 mV. The two runs lie 22% and 6% above it, inside the 95% spread of a
40-sample sigma (0.78 to 1.22 times the true value), and 200 samples gave 4.20 mV
(extracted) and 4.45 mV (schematic). Extraction changes nothing, because the
extracted fingers keep w = 2 um and l = 1 um.

Pictures
~~~~~~~~

The pictures are rendered from each test instance's GDS by
``scripts/render_layout.py`` with the kit's KLayout layer colours. Run
``make pictures`` to render them again after a layout changes.

.. figure:: images/switch_n_test.png

   ``switch_n_test``

.. figure:: images/switch_p_test.png

   ``switch_p_test``

.. figure:: images/diode_test.png

   ``diode_test``, the NMOS on the left and the PMOS on the right

.. figure:: images/pair_test.png

   ``pair_test``, device A wired above the row and device B below it

.. figure:: images/mirror_test.png

   ``mirror_test``, with the input unit in the middle

.. figure:: images/ring_p_test.png

   ``ring_p_test``

.. figure:: images/ring_n_test.png

   ``ring_n_test``

.. figure:: images/block_test.png

   ``block_test``, the cold-start junction on the left, the NMOS row below the
   channel and the PMOS row above it
