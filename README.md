# lieflip

lieflip is a Tcl library of Magic layout procedures for the SKY130 thick-oxide
transistors (`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`)
and for the piezoelectric harvester front end built from them. The front end is a
bias-flip rectifier whose four bridge elements are minuscule-drop diode
equivalents (MDDE), followed by a supply monitor with a load switch.

Release 0.1 holds the primitives: the power switch, the diode-connected MOS, the
matched pair, the mirror and the two guard rings, each with a test instance that
is drawn, checked and signed off here. The bridge (release 0.2) and the monitor
(release 0.3) have their specifications and sign-off configurations. The bridge
exists as a schematic (`cells/mdde_bridge.spice`): the four MDDE elements of the
design study in `doc/mdde_study.rst`, the two flip switches with their bootstrap
drivers and the damping resistor, described in `doc/bridge.rst`. Its clamp is not
built yet. The two MDDE element types and their bias are laid out and signed off
alone on their extracted netlists (`doc/elements.rst`), and the rest of the bridge
is not laid out yet.

## Setting up

You need Magic, netgen, KLayout and ngspice on the path, tclsh 8.6, GNU make, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine (`signoff help`). The project needs no Python package. Two commands
do the whole set-up on a fresh checkout:

| command | what it does |
|---|---|
| `make signoff` | draws every cell from its script in Magic, writes the GDS and `.mag` views under `build/`, regenerates `benches/bridge_parasitics.inc` from the schematics and layouts, and runs `signoff run` on `primitives`, `elements`, `bridge_ci`, `monitor` and `monitor_schematic`, which extracts the netlists and signs them off |
| `make check` | runs the tcltest suite, the strap check and the ring check, then the sign-off of `make signoff`, and fails when any of them fails; CI runs this through `.ci/run` |

Before every release, and at every review, `make signoff-full` runs everything
that `make check` runs and then the nine-corner bridge configurations `bridge`
and `bridge_schematic` with their 40 mismatch samples. They are too long for CI,
so `bridge_ci` holds every bridge row at tt 27 C, ss -40 C, ss 125 C and
ff 125 C with 10 samples on every landing.

The pre-extraction views (`signoff/bridge_schematic.toml` and
`signoff/monitor_schematic.toml`) include the same locked limits, cells and
benches as their blocks but list no layout, because sign-off holds a row on the
schematic only while the cell has no layout. Each row's post-extraction item can
never be measured there, so it stands in `signoff/pending` as a `tool:` row, and
the block's own configuration holds it. The benches and the project's own rows of
the bridge live in `signoff/bridge.rows.toml`, which all three bridge
configurations include. Until the bridge is laid out, `bridge_ci` lists no layout
either, so it holds each row on the schematic at its four corners.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every item that failed stands in `signoff/pending`, which CI prints.

## Using the procedures

Source the library in Magic with the kit's start-up file:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% source lib/lieflip.tcl
% lieflip::power_switch -type nfet_g5v0d10v5 -width 40 -finger 5 -length 0.5 -current 3
```

The user guide in `doc/primitives.rst` describes every procedure with its
options and ports, the strap and ring checks, and the test instances with their
pictures and sign-off figures. `doc/elements.rst` describes the element layouts
and their sign-off.

Straps, columns and vias are sized for current. The SKY130 rule manual gives no
electromigration rules, so the metal figures are the estimates that the open_pdks
maintainer gave on the open-source silicon forum (2022), and the per-cut figures
for via1 and via2 are the average-current limits of the kit's own technology LEF
for the high-density cells. `lib/rules.tcl` holds both with their sources.

## Checks and tests

| command | what it runs |
|---|---|
| `make test` | the tcltest suite in `tests/`, in Magic through `tests/all.tcl`; set `LIEFLIP_TESTS=devices.test` to run one file |
| `make straps` | `checks/straps.tcl`, which holds every strap, column and via array of each power switch and diode-connected device to its rated current |
| `make rings` | `checks/rings.tcl`, which requires a closed ring of the right kind around every MOS gate of every cell |
| `make pictures` | renders the layout pictures of the user guide from the GDS |
| `make characterise` | the matched pair's mismatch at 40 fixed seeds, outside CI |
| `make study` | the MDDE design study of `doc/mdde_study.rst`, outside CI, with one folder per run under `build/study/` |
| `make bridge-study` | the switch sizing, low-supply, step comparison, oxide stress and waveform runs of `doc/bridge.rst`, outside CI, with one folder per run under `build/bridge_study/` |
| `tclsh scripts/transducer.tcl vp\|pin\|pout ...` | the open-circuit amplitude Ip / (2 pi fp Cp), the rectifier paper's maximum input power 2 Cp fp Vp^2 and its output-power equation 12, printed as `name = value` |
| `tclsh scripts/stress_scan.tcl -deck DECK -raw RAW` | the largest gate-source and gate-drain voltage of every MOSFET of the netlist that a run simulated, read from the waves it wrote (`write waves.raw`), printed as `oxide_stress_v`, its device and its time, with the worst devices below |

The suite covers the rule limits of every procedure, a size sweep under Magic's
full DRC, the strap and ring checks on cases drawn for them, the extraction of
the ring test instances, the junction areas of every schematic device against the
proc or rule that draws it, and the stress scan on small netlists and waves.

## Folders

| folder | holds |
|---|---|
| `lib/` | the procedures and the rule table |
| `cells/` | one layout script and one schematic per cell |
| `benches/` | ngspice decks and their include files, among them `transducer.inc` with the transducer of the rectifier paper's Table 2 (`xducer vp vn`, and `xducer_dip` with its current lowered for whole cycles), the flip inductor (`flip_inductor lx ly`) and the load (`load vrect`), each reading the corner parameters ip, fp, cp, rp, lflip, resr, cl and rl, `bridge_parasitics.inc`, the PNPs and deep n-well diodes that extraction leaves out, generated by `scripts/bridge_parasitics.tcl`, and the bridge's benches `operate.sp`, `cold_start.sp`, `clock_stop.sp`, `mdde_dc.sp` and `dip_recovery.sp` |
| `checks/` | the strap and ring checks |
| `scripts/` | build and picture helpers, the transducer script and the study driver |
| `signoff/` | configurations, the copied lock and `pending` |
| `tests/` | tcltest files, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` |
| `doc/` | the user guide of the primitives and the design review table |
| `build/` | everything generated, never committed |

## Run time

`.ci/run` on a clean clone placed beside `../shared`, held to two cores with
`taskset -c 0,1` and an empty `HOME`, ran `make check` in 2576 s (run of
2026-12-21 at e447d47), of which the bridge on its schematic at four corners
(`bridge_ci`) took 2073 s, about 158 s per `operate` run, and the element
sign-off 336 s. The nine-corner
`bridge_schematic` with its 40 samples, which `make signoff-full` adds, took
2057 s on six cores, beside a CI run on the other two. `doc/bridge.rst` has the time of each bench and why it
grew. `make study` runs 132 simulations outside CI and took 16 minutes with
seven at a time on eight cores (run of 2026-12-21, before the bench step
changed). `make bridge-study` runs 126 simulations, 32 of them at 0.1 us, and
its runs of 2026-12-21, in several parts, took about 100 minutes with seven or
eight at a time.