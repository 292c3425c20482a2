<!-- ------------------------------------------------------------------------------
README.md    diorite-cells: SG13G2 RF layout primitives
------------------------------------------------------------------------------- -->

# diorite-cells

diorite-cells is a library of Python layout primitives for IHP SG13G2 1.2 V RF
blocks. Each primitive is a generator that takes string parameters in the
kit's PCell form and returns a layout cell together with a SPICE subcircuit
written from the parameters alone. The library is proved on a 2.4 GHz
dual-mode PA driver, whose core (the main pair, the auxiliary pair and the main
replica in one guard ring) is drawn here from the sizes in
design/pa_driver.toml, together with its bias network (a replica loop fed from
a common-centroid mirror, with rail switches and a comparator drawn from the
library's common-centroid pairs). The sizing code writes that
file, and the small-signal, large-signal and quiescent-current benches measure
the driver after extraction.

## 1 Commands

Two commands are used. Both put the project's venv first on PATH.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds every layout and netlist from source, runs the layout rule check, then `signoff run` on each configuration |
| `make test` | builds, runs the unit tests, then runs the same sign-off and the datasheet |
| `make datasheet` | holds the schematic figures of every bench to the specification and writes build/datasheet/pa_driver.md (doc/driver.rst, section 8) |
| `make layout-check` | builds, then checks guard rings and end dummies of every listed cell (doc/primitives.rst, section 11) |
| `make sizing` | measures the device data and writes the driver's sizes (committed files) |
| `make characterise` | runs the long power sweep for the datasheet, outside CI         |
| `make stability` | runs the small-signal bench under changed bench assumptions, outside CI |
| `make crossings` | runs the sign-off benches at tt and the four corner crossings, outside CI (doc/crossings.rst) |
| `make iq-study` | runs the iq bench over 200 mismatch samples at tt, ss, ff and slow and cold, outside CI (doc/bias.rst, section 4) |
| `make bias-terms` | splits the main-pair current error of the schematic into the bias loop's terms at tt, ss, ff and the crossings, outside CI (doc/bias.rst, section 4) |
| `make bias-loop` | measures the bias loop's return ratio and margins through a Tian probe at the replica drain, on the schematic at tt, ss, ff and the crossings, outside CI (doc/bias.rst, section 1) |
| `make efficiency` | prints the dual-mode efficiency study and redraws doc/efficiency.svg, outside CI |

Both `make` and `make test` create the venv (.venv, Python 3.11) when it is
missing, with `make venv`, which CI calls too. `make size-draw` runs a seeded
draw of random primitive sizes through the kit's DRC and LVS, outside CI.

Every package named for the project was served by PyPI, so no substitute is
used.

## 2 Sign-off

The project needs the command `signoff`, which is installed on the machine
and is the project's sign-off. It runs the kit's DRC, LVS with device sizes and
parasitic extraction on what `make` has just built, and holds the figures to
the locked specification. The configurations are signoff/primitives.toml and
signoff/pa_driver.toml, and each includes its locked limits file.

Only a run whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
one list of what is unmet or not built yet. CI prints that list at the end of
every run, and no release is cut while it holds a row.

## 3 Tools

The machine provides the tools below, and CI uses them where they lie.

| Tool      | Use                                                           |
|-----------|---------------------------------------------------------------|
| signoff   | DRC, LVS, extraction and specification rows                   |
| klayout   | runs the generators, with the kit's SG13_dev PCells           |
| magic, netgen | called by signoff                                   |
| ngspice   | called by signoff, and by the sizing's device characterisation, the bench-model tests and the efficiency study |
| Python 3.11 | venv for the unit tests and post scripts                    |

The kit is IHP SG13G2 under $PDK_ROOT (default /opt/pdk). KLAYOUT_PATH is set
by the Makefile to the kit's KLayout folder, so that `klayout -zz` loads the
SG13_dev library. No Debian package is needed beyond what the machine holds.

## 4 Layout

| Folder      | Contents                                                  |
|-------------|-----------------------------------------------------------|
| diorite/    | package: pdk, params, cells, blocks, rules, design, build |
| design/     | driver sizes and device data, written by `make sizing`    |
| schematics/ | SPICE schematics of the blocks, written apart from layout |
| signoff/    | configurations, locked limits, pending list               |
| doc/        | primitives datasheet, design review                       |
| tests/      | pytest; own inputs in tests/cases/, fault patches in tests/faults/ |

The primitives, the core and the bias block are described in
doc/primitives.rst, the driver's sizing, bench models and measured figures in
doc/driver.rst, the bias network's design, mismatch budget and quiescent
current in doc/bias.rst, the dual-mode efficiency study against the reference
paper in doc/efficiency.rst, and the design review with the cover of each
finding in doc/design_review.rst.
