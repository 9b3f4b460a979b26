# RETAB

RETAB sizes analog blocks on the IHP SG13G2 kit from a YAML specification table and carries each sized block through layout, extraction and sign-off. The first block is the spike row driver: the improved presynapse of the Delft 28 nm thesis with a rail-to-rail class-AB unity-gain buffer that drives the shared V_syn track of a 32-synapse row. Every device is a 3.3 V thick-oxide device, a cap_cmim or an rppd resistor.

The first cell built is the presynapse, retab_presyn. Its sizes are in design/driver.yaml, its netlist is rendered from templates/retab_presyn.sp.j2 into views/retab_presyn.spice, and its layout is drawn with the kit's SG13_dev PCells into build/gds/. The cell and its bench are described in doc/presyn.rst, and the review of the plan is tracked in doc/design_review.rst.

## Set-up

Two commands do all the set-up on a fresh machine, from the repository's root.

| Command | Does |
|---|---|
| `make presyn` | creates the virtual environment, builds the presynapse netlist and layout, and runs its bench at tt_27 on the extracted layout, printing the figures |
| `make check` | runs the tests and the whole sign-off run, and prints the time of each group |

The machine must have ngspice, Magic, Netgen and KLayout on PATH, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which the project needs and does not carry. CI runs `.ci/run`, which installs the Debian packages it uses, creates the virtual environment and calls `make check` with an empty HOME.

## Sign-off

`signoff run signoff/driver.toml` judges the built netlists, layouts and benches against the locked limits in signoff/driver.limits.toml, which is copied unchanged from the project's lock. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows of signoff/pending, which lists everything that is not met or not built yet, each with its reason. CI prints that list on every run and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Layout of the repository

| Path | Holds |
|---|---|
| spec/driver.yaml | specification table, held equal to the locked limits by tests |
| design/driver.yaml | chosen sizes |
| templates/ | Jinja2 SPICE templates |
| views/ | committed netlists, checked against rebuilt ones by signoff |
| retab/ | the Python package (sizing file, specification table, netlists, layout) |
| benches/ | ngspice decks that signoff runs |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | cell description and design review table |

## CI budget

CI must end within 60 minutes on a 2-core machine. `.ci/run` prints the wall time of the install, builds, tests and sign-off groups.

One extracted run of benches/presyn.sp at tt_27, both pulse widths, took 10.1 s of wall time and 10.0 s of CPU with one ngspice thread. It was timed with `/usr/bin/time` on the deck and extracted netlist that the sign-off run of 2026-12-22 left in build/signoff/driver/spec/presyn/tt_27, on the 8-core machine of that session. The sign-off run simulates 18 such runs, nine for the rows and nine for the planted C_syn fault.

| Group | 8 cores | 2 cores |
|---|---|---|
| install | 25 s | 27 s |
| builds | 1 s | 0 s |
| tests | 2 s | 3 s |
| sign-off | 58 s | 161 s |
| whole `.ci/run` | 85 s | 191 s |

Both columns come from `.ci/run` on a fresh clone on 2026-12-22, the 2-core column with the run held to two cores by `taskset -c 0,1`.
