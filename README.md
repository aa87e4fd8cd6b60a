# lieflip

lieflip is a Tcl library of Magic layout procedures for the SKY130 thick-oxide
transistors (`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`)
and for the piezoelectric harvester front end built from them. The front end is a
bias-flip rectifier whose four bridge elements are minuscule-drop diode
equivalents (MDDE), followed by a supply monitor with a load switch.

Release 0.1 holds the primitives. The power switch and the two guard rings are
drawn, checked and signed off here. The matched pair, the diode-connected MOS and
the mirror follow, and their test instances are already listed for sign-off. The
bridge (release 0.2) and the monitor (release 0.3) have their specifications and
sign-off configurations, but none of their cells exists yet.

## Setting up

You need Magic, netgen, KLayout and ngspice on the path, tclsh 8.6, GNU make, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine (`signoff help`). The project needs no Python package. Two commands
do the whole set-up on a fresh checkout:

| command | what it does |
|---|---|
| `make signoff` | draws every cell from its script in Magic, writes the GDS and `.mag` views under `build/`, and runs `signoff run` on the primitives, bridge and monitor configurations, which extracts the netlists and signs them off |
| `make check` | runs the tcltest suite and the strap check, then `signoff run` on every configuration, and fails when any of them fails; CI runs this through `.ci/run` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every item that failed stands in `signoff/pending`, which CI prints.

## Using the procedures

Source the library in Magic with the kit's start-up file:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% source lib/lieflip.tcl
% lieflip::power_switch -type nfet_g5v0d10v5 -width 40 -finger 5 -length 0.5 -current 3
```

Each procedure checks its parameters against the rule table in `lib/rules.tcl`,
draws a new cell and returns a list of the cell name and its ports. The ports map
each name to `{layer x1 y1 x2 y2}` in um. A parameter outside the rules is
refused with a message that names the value and the rule, and no cell is left
behind.

### Power switch

`lieflip::power_switch` draws a multi-finger thick-oxide NMOS or PMOS. The gate
fingers are vertical. Each source and drain diffusion carries a metal1 column,
the source columns join a source strap below the fingers and the drain columns a
drain strap above them. The gates meet in a poly strap under the diffusion with
its pad on the left, and body ties run above and below the fingers and are joined
on the right. A PMOS sits in its own n-well.

| option | meaning | allowed |
|---|---|---|
| `-type` | `nfet_g5v0d10v5` or `pfet_g5v0d10v5` (the kit's full names are accepted too) | |
| `-width` | total width in um | a whole number of fingers |
| `-finger` | finger width in um | 0.42 um (difftap.2) to 27.7 um, so that the middle of a finger stays within 15 um of a body tie (LU.2) |
| `-length` | gate length in um | 0.5 um or more (hvpoly.13) |
| `-current` | rated current in mA | positive |
| `-straps` | strap layers | `metal2`, or `{metal2 metal3}` stacked |
| `-name` | cell name | default from the parameters |
| `-kit` | process kit | `sky130A` only |

| port | layer | meaning |
|---|---|---|
| S | top strap layer | source strap |
| D | top strap layer | drain strap |
| G | metal1 | gate pad |
| B | metal1 | body tie |

The straps and columns are sized for the rated current. SkyWater publishes no
electromigration rules for SKY130, so the project uses the estimates that the
open_pdks maintainer gave on the open-source silicon forum (2022): 0.65 mA per um
of width on metal1 and metal2, 1.5 mA/um on metal3 and metal4 and 2.3 mA/um on
metal5, with no current in li1 beyond contact landing. Each strap carries the
whole rated current, and each column the current of its two neighbouring fingers.
Vias are not sized for current.

The rated current of a switch is the current that it carries with no more than
200 mV across it at full gate drive. The `switch_drop` bench holds both test
instances to that at every corner of the primitives configuration.

The isolated p-well that the flip switches of the bridge need is not an option
yet. It comes with the bridge.

### Guard rings

`lieflip::ptap_ring` and `lieflip::nwell_ring` draw a closed ring of p-tap, or of
n-tap in n-well, around a box. The ring is contacted from the tap up to metal1 by
contacts at a fixed pitch, and its port is a label on the metal1 ring.

| option | meaning | default | allowed |
|---|---|---|---|
| `-box` | `{x1 y1 x2 y2}` in um that the ring surrounds | | on the 0.005 um grid |
| `-clearance` | gap from the box to the tap | 0.43 um (p-tap), 0.33 um (n-tap) | at least the default (hvdifftap.20, hvdifftap.19) |
| `-width` | tap width | 0.41 um | at least 0.41 um (licon.7 on both sides of a contact) |
| `-pitch` | contact pitch | 0.5 um | at least 0.36 um (ct.1, ct.2) |
| `-fill` | n-well under the whole inside of an n-well ring | 1 | 0 leaves an open ring, whose well hole must be at least 2 um (hvnwell.8) |
| `-net` | port name | VSUB (p-tap), VNW (n-tap) | |
| `-name`, `-kit` | as for the power switch | | |

A PMOS is placed in a filled n-well ring, so that its well and the ring's well are
one. An NMOS is placed in a p-tap ring.

## Test instances

| cell | contents | rated current |
|---|---|---|
| `switch_n_test` | NMOS, 8 fingers of 5 um, L = 0.5 um, metal2 straps, in a p-tap ring | 3 mA |
| `switch_p_test` | PMOS, 8 fingers of 10 um, L = 0.5 um, metal2 and metal3 straps, in an n-well ring | 2 mA |
| `ring_p_test` | bare p-tap ring around a 4 um by 3 um box | |
| `ring_n_test` | bare n-well ring around a 4 um by 3 um box | |

Each cell has a layout script `cells/CELL.tcl` and a schematic `cells/CELL.spice`
written apart from the layout. The switch schematics list every finger.

Sign-off cannot compare the bare rings in LVS, because it refuses a schematic that
holds no device. Their LVS items stand in `signoff/pending` as `tool:` rows, and
`tests/rings.test` extracts each ring in Magic and requires exactly one port and
no device in its place.

## Checks

`checks/straps.tcl` reads the `.mag` views of a built power switch and holds each
strap and each column to the switch's rated current at the layer densities above.
Run it with `make straps`, or on any cell that contains a switch:

```
tclsh checks/straps.tcl build/mag/switch_n_test.mag
```

It prints a line for every strap and column and ends with `straps: PASS` or
`straps: FAIL`. A file it cannot read, a missing property or label, or a missing
subcell fails the check.

The tcltest suite in `tests/` runs in Magic through `tests/all.tcl`. It covers the
rule limits of every procedure, a size sweep under Magic's full DRC, the strap
check and the bare-ring extraction. Set `LIEFLIP_TESTS=procs.test` to run one file.

## Folders

| folder | holds |
|---|---|
| `lib/` | the procedures and the rule table |
| `cells/` | one layout script and one schematic per cell |
| `benches/` | ngspice decks |
| `checks/` | the strap check |
| `scripts/` | build helpers |
| `signoff/` | configurations, the copied lock and `pending` |
| `tests/` | tcltest files, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` |
| `doc/` | the design review table |
| `build/` | everything generated, never committed |

## Run time

`.ci/run` on a clean clone, held to two cores with `taskset -c 0,1` and an empty
`HOME`, ran `make check` in 15 s (run of 2026-12-20). Drawing the four cells takes
about 2 s, the test suite about 6 s and the three sign-off runs about 8 s, so CI
is far inside its 60 minutes until the bridge benches arrive.
