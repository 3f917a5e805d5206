# COBRIL

COBRIL (Centroid-Oriented Bandgap Reference and Integrated Layout library) is
a library of matched analog layout primitives for the IHP SG13G2 PDK, and of
the blocks built from them: a 3.3 V bandgap reference and a 1 uA bias
distribution. Every cell is drawn by a Magic Tcl generator, has a SPICE
schematic (hand-written, or for the arrays typed out by a short script from
the generator's own map), and is signed off on its extracted netlist.

## 1 Set-up

Two commands build and test the library from a clean checkout.

    make          # every layout (build/gds) and netlist from source
    make test     # the tcltest suite, closing with 'N passed, N failed'

`make sizing` runs the bandgap sizing study and checks that the unit counts
in design/bandgap_values.tcl are the ones it writes. Its figures are given in
the datasheet "COBRIL bandgap sizing".

`make check-rings` and `make check-centroid` run the library's own layout
checks on the built cells: every guard ring closed, tied and around every
device, and every matched group of an array on one common centroid.
`make check-models` holds every MOS and npn13G2 of the schematics to the
valid ranges in its model card's header (L, W per finger, Nx) and refuses
any setting of selft, so that the schematics keep the kit's self-heating.

`make signoff` runs `signoff run` on each configuration in signoff/. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the open list in signoff/pending, which
must be empty before a release.

The tools below must be on the PATH. The PDK is read from `$PDK_ROOT`
(default /opt/pdk), and the Makefile sets `PDK=ihp-sg13g2`.

| tool | used for |
|---|---|
| Magic 8.3 | layout generators, extraction inside signoff |
| KLayout 0.30 with its Python module (`$PYTHON_EXE`) | ring and centroid checks, the EXTBlock step of the build, layout tests |
| ngspice 45 | benches |
| tclsh 8.6 with tcltest | tests and netlist generators |
| signoff | DRC, LVS, extraction and the specification over corners and mismatch |

## 2 Cells

The cells built so far are listed below. Their figures are given in the
datasheets "COBRIL matched primitives" and "COBRIL bandgap reference".

| cell | contents | configuration |
|---|---|---|
| npn_array | 8 x 8 npn13G2 array: Q1 (4 units) and Q2 (32 units) in common centroid inside 28 dummies, in a substrate guard ring | signoff/primitives.toml |
| npn_array (q16) | the same generator at a 12 x 12 core: Q1 16 units, Q2 128 | signoff/primitives.toml -D size=q16 -D folder=q16 |
| npn_array (q36) | the same generator at an 18 x 18 core: Q1 36 units, Q2 288, the bandgap's array | signoff/primitives.toml -D size=q36 -D folder=q36 |
| rppd_array | two series chains of eight rppd units (1 x 8 um) interleaved in common centroid between dummies, in a substrate guard ring | signoff/primitives.toml |
| guard_ring | closed pSD substrate ring tied to vss | signoff/primitives.toml |
| bandgap | 3.3 V bandgap reference, schematic only: npn_array (q36) core, rppd unit chains, amplifier and start-up | signoff/bandgap.toml |
| bandgap_amp | folded-cascode amplifier with NMOS pass follower and replica bias, schematic only | signoff/bandgap.toml |
| bandgap_startup | start-up sensing the Q1 current, with a current-limited pass-gate pull-up, schematic only | signoff/bandgap.toml |

## 3 Layout of the repository

| folder | contents |
|---|---|
| cells/ | SPICE schematics, one subcircuit per file |
| layout/ | Magic Tcl generators, one cell per file, and shared procedures |
| bench/ | ngspice benches, one folder per configuration |
| design/ | the bandgap sizing study and the values it writes, review studies, the crossing configurations (run outside CI) |
| check/ | the library's own layout checks |
| signoff/ | configurations, copies of the locked specification, open items |
| tests/ | tcltest suites, test inputs (cases/), planted faults (faults/) |
| doc/ | datasheets and the design review table |

The locked specification is copied from the shared lock with
`rsync -rl --exclude pending ../shared/lock/ .` and is never edited here.
