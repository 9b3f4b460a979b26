# RETAB

RETAB sizes analog blocks on the IHP SG13G2 kit from a YAML specification table and carries each sized block through layout, extraction and sign-off. The first block is the spike row driver: the improved presynapse of the Delft 28 nm thesis with a rail-to-rail class-AB unity-gain buffer that drives the shared V_syn track of a 32-synapse row. The driver is built from 3.3 V thick-oxide MOS devices, cap_cmim capacitors and, in its bias cell, rppd resistors.

The first cell built is the presynapse, retab_presyn, which holds MOS devices and cap_cmim units only. Its sizes are chosen by hand in design/driver.yaml, its committed netlist views/retab_presyn.spice is rendered from templates/retab_presyn.sp.j2, and its layout is drawn with the kit's SG13_dev PCells into build/gds/. The device rows, the routing channel with its shields and the placement of cmim units over the rows are layout parts in retab/layout/rows.py that the later cells share. The cell and its bench are described in doc/presyn.rst, and the review of the plan is tracked in doc/design_review.rst.

The second cell is the class-AB buffer, retab_buffer, rendered from templates/retab_buffer.sp.j2 into views/retab_buffer.spice with the buffer table of design/driver.yaml. It has no layout yet, so its rows are judged on the schematic. The cell and its eight benches are described in doc/buffer.rst.

The tool sweeps the kit's thick-oxide devices into gm/ID tables with a lookup API, described in doc/tables.rst. Its equation models, `retab estimate presyn` and `retab estimate buffer`, give hand estimates of the presynapse charge and of the buffer's operating point, noise, offset, loop gain and settling from those tables, and print each beside a fresh simulation at the nine corners, as described in doc/models.rst. It has no search yet. signoff/pending lists every cell, bench, row and fault of the specification that is not built or not met, each part of the tool and each view that has no locked limit, and the phase 2 blocks.

## Getting started

Two commands run everything on a fresh machine, from the repository's root. Each creates the virtual environment .venv on first use.

| Command | Does |
|---|---|
| `make presyn` | the main job: builds the presynapse netlist and layout into build/, runs its bench at tt_27 on the extracted layout with the 40 mismatch samples of its mismatch rows, and prints each row's figures with its limit and whether it is met |
| `make check` | runs the builds, the tests and the whole sign-off run, then the pending step, which holds signoff/pending against the sign-off report and the tests' JUnit report, prints the time of each group, and fails if any group fails |

The machine must have ngspice, Magic, Netgen, KLayout and OpenVAF on PATH, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which the project needs and does not carry. CI runs `.ci/run`, which installs the Debian packages it uses, creates the virtual environment, calls `make check` with an empty HOME and prints signoff/pending.

## Commands

| Command | Does |
|---|---|
| `make builds` | renders the netlists into build/views/ and draws the layout into build/gds/ |
| `make views` | renders the committed views/ from design/driver.yaml |
| `make tests` | runs the pytest tests, writes their JUnit report to build/tests/junit.xml and prints the ten slowest, with the model tests at the corners of doc/models.rst (Tests) |
| `make signoff` | runs the builds, then `signoff run signoff/driver.toml` |
| `make pending` | runs `retab pending` on the report of the last sign-off run and the JUnit report of the last `make tests` |
| `make buffer` | runs the buffer's benches on the schematic at the corners of their rows, the offset with 40 mismatch samples at tt_27, and prints their figures |
| `make results` | writes doc/presyn_results.rst and doc/buffer_results.rst from the last sign-off run in build/signoff/driver/ |
| `make wiring` | prints the wiring capacitance of D and VSYN in the netlist that the last sign-off run extracted |
| `make crossings` | runs the presyn bench and the buffer's four benches at the nine corners and the crossings of signoff/crossings.toml, the offset with its 40 mismatch samples at each, outside CI, and writes doc/presyn_crossings.rst and doc/buffer_crossings.rst |
| `make tables` | sweeps the full gm/ID tables and cap_cmim figures into build/tables/, then runs the table tests against them |
| `make figures` | copies the gm/ID plots of the last `make tables` into doc/figures/ |
| `make estimate` | runs `retab estimate presyn` and `retab estimate buffer` with the tables of build/tables, sweeping the sign-off set there first when it holds none, and writes doc/models_presyn.rst and doc/models_buffer.rst |
| `.venv/bin/retab pending` | prints each row of signoff/pending that the sign-off report and the JUnit report decide, and fails when a row that must stand is missing, a met row still stands, or a row is undecided |
| `.venv/bin/retab corners` | prints the corner names of a signoff configuration and the files it includes, as `signoff sim --corner` takes them |
| `.venv/bin/retab lookup` | prints one point of a gm/ID table, at a VGS or at a gm/ID |
| `.venv/bin/retab estimate presyn` | prints the hand estimates of the presynapse charge beside fresh runs of its bench at the nine corners or those given by `--corners`, and appends every run to build/estimate/records.jsonl |
| `.venv/bin/retab estimate buffer` | prints the hand operating point, noise, offset, phase margins and settling of the buffer beside fresh runs of its noise, static, offset, loop and step benches at the nine corners or those given by `--corners`, and appends every run to build/estimate_buffer/records.jsonl |

CI builds into build/ only and never writes views/. After a change of design/driver.yaml or of a template, `make views` must be run and views/ committed with the change, since the rebuilt check of the sign-off fails while a committed view differs from the one built. After a change that moves a figure, `make check` and then `make results` renew the results of doc/presyn.rst and doc/buffer.rst, which are committed with the change.

## Sign-off

`signoff run signoff/driver.toml` judges the built netlists, layouts and benches against the locked limits in signoff/driver.limits.toml, which is copied unchanged from the project's lock. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows of signoff/pending, which lists everything that is not met or not built yet, each with its reason. `make check` fails unless the last line of the run is SIGNOFF PASS or SIGNOFF OPEN, and CI prints the pending list on every run.

No release is cut while signoff/pending holds a row, other than a row that analysis and three recorded attempts show to be out of reach, printed with its best figure. A binding row, one of rows 1 to 6 of the specification, is never such a row. The driver's milestone is SIGNOFF OPEN with driver:faults:buffer_quarter_width as its only driver: row, whose reason gives the analysis by which the fault cannot be caught without a weaker design. The buffer's own rows buffer_settling and buffer_hold_step are not met within the plan's input area and static current (doc/buffer.rst, Settling inside the pulse), so that milestone also waits for a change of the plan. The release itself is cut once the phase 2 blocks are built too.

signoff judges the rows under driver: and leaves the rows under retab: to the project. After the sign-off run, `make check` runs `retab pending`, which reads signoff's report build/signoff/driver/report.json and the JUnit report build/tests/junit.xml of the tests group. A row that the run does not show met must stand in the list, and a row that it shows met must be removed.

| Key | Shown met by |
|---|---|
| retab:stretch:NAME | a note "stretch row NAME, met:" of the spec check, so a stretch row met only on the schematic stays listed |
| driver:spec:NAME | a passed item NAME of the spec check, for each own row of signoff/driver.toml |
| retab:tool:, retab:bench:psrr, retab:view:, retab:rule:, retab:layout:shielded_track, retab:phase2: | the evidence of the part in the table PARTS of retab/pending.py, a configured check that runs the part and passes |

The presence of a file never clears a row. A stretch row that the spec check notes in no known form, or not exactly once, is undecided and fails the step, and so does a missing or unreadable report or JUnit file. The rows that only the configuration decides, the unbuilt cells, benches, planned own rows and planted faults, are held by tests/test_pending.py.

## Layout of the repository

| Path | Holds |
|---|---|
| spec/driver.yaml | specification table, held equal to the locked limits by tests |
| design/driver.yaml | chosen sizes |
| templates/ | Jinja2 SPICE templates |
| views/ | committed netlists, checked against rebuilt ones by signoff |
| retab/ | the Python package (sizing file, specification table, netlists, layout, results, gm/ID tables, and the equation models in retab/models/) |
| benches/ | ngspice decks that signoff runs |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, their inputs in tests/cases/, files from elsewhere in tests/fixtures/ and planted faults in tests/faults/ |
| doc/ | cell description, its generated results, the gm/ID tables guide with its plots, the equation models with their generated comparison, and the design review table |

## CI budget

CI must end within 60 minutes on a 2-core machine. `.ci/run` prints the wall time of the install, builds, tests, sign-off and pending groups.

One extracted run of benches/presyn.sp at tt_27, both pulse widths, took 19.3 s of wall time and 19.3 s of CPU with one ngspice thread. It was timed with `/usr/bin/time` on a copy of the deck and extracted netlist that `signoff sim` left for tt_27 on the layout of commit e03fd22, held to one core of the 8-core machine by `taskset`. The sign-off run simulates 58 such runs, nine for the rows at the corners, 40 mismatch samples at tt_27 and nine for the planted C_syn fault. Beside them it runs the buffer's benches on the schematic, which take seconds to tens of seconds each: the noise, gm, loop, step, hold and swing benches at the nine corners, the static bench at tt_27 and 40 samples of the offset bench, and the two quarter-width faults run the noise bench again at the nine corners and the offset bench at 40 samples.

| Group | 8 cores | 2 cores |
|---|---|---|
| install | 34 s | 21 s |
| builds | 1 s | 1 s |
| tests | 176 s | 288 s |
| sign-off | 552 s | 831 s |
| pending | 1 s | 0 s |
| whole `.ci/run` | 763 s | 1,141 s |

The 2-core column comes from `.ci/run` with an empty HOME on a fresh clone of commit 360284c beside the shared lock, held to two cores by `taskset -c 0,1`, with nothing else running on the machine. The 8-core column comes from the same on a fresh clone of commit 57c2d9a, before the buffer's loop, step, hold and swing benches were added, while `make crossings` ran on the same machine, and was not run again. The sign-off group includes the five planted faults, which signoff builds and runs in copies of the project. The tests group sweeps the short gm/ID tables for the table tests and the sign-off set at tt_27, tt_85, ss_85 and ff_m40 into build/model_tables/. It runs `retab estimate presyn` at tt_27, ss_85 and ff_m40 for the tests of the charge model, again at tt_27 on two other sides of the boost capacitor, and the presyn bench at tt_27 with a lagging follower, and `retab estimate buffer` at the four corners with its 40 offset samples at tt_27 and its loop and step benches at tt_27 for the tests of the buffer model (doc/models.rst, Tests). It also runs the gm bench once on the cell with VDD at 3.0 V and the buffer model once at the crossing ss_85_3v6, and prints its ten slowest tests. The tests group must stay within 300 s held to two cores, so that the sign-off runs still to come have the rest of the 60 minutes, and it took 288 s in that run. The run of commit d4d9829 on the same machine took 436 s for the tests and 1,308 s for the sign-off, and the cause of the difference was not looked into. CI does not build the full tables, whose times are given in doc/tables.rst, nor run `make crossings` or the model tests at all nine corners.
