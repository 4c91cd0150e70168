# wisket

Static timing treats the net that a cell drives as one capacitor. It looks up delay and slew in the driver's table at that load and passes the slew on to the next stage. wisket measures how far that holds when the net is a distributed RC line with a switching neighbour, on IHP SG13G2, for nets that the kit's flip-flops and latches drive and receive. Every number comes from our own ngspice runs on the kit's transistor netlists, extracted from its layout.

The first model it ships is our own Liberty at the typical corner (tt, 1.20 V, 25 C) of the flip-flops sg13g2_dfrbp_1 and sg13g2_dfrbp_2, the scan flip-flop sg13g2_sdfbbp_1 and the latches sg13g2_dlhq_1 and sg13g2_dllrq_1, with their delays, constraints, pin capacitances, internal energy and leakage. sg13g2_sdfbbp_1 has its delays, pulse widths, pin capacitances, energy and leakage, while its setup, hold, recovery and removal tables are still being characterised, and signoff/pending lists each of them. The study's 24 coupled RC nets at tt stand in tests/cases/, each a victim and an aggressor line in SPICE, in detailed SPEF and in reduced SPEF, with layer RC from the kit's Magic extraction rules. The reduced nets hold each line's quiet neighbour through its driver's quiet Q, from models/quiet_tt.json, and each line is a small `*D_NET` that OpenSTA reduces to our pi and Elmore delays on both edges at min and max. OpenSTA times every case's whole paths with our Liberty under lumped_cap, dmp_ceff_elmore and arnoldi, reading each SPEF with read_spef and nothing else, and wisket results (Whole timed paths) sets each against transistor level. On the reduced nets dmp_ceff_elmore comes within 9.02% of transistor level on every path edge of the 24 cases, rising and falling, and within 1.98% at the median (wisket results, the paths study of 22 December 2026 at 0f10982). The ss and ff corners, the Thevenin drivers and the crosstalk predictors follow. signoff/pending lists everything that is not built or not met yet.

## Commands

| command | what it does |
|---|---|
| `make library` | sets up a virtual environment in build/venv, checks the cell names against the kit, extracts the cells with `signoff extract` and characterises the library at tt into lib/wisket_tt.lib and lib/sample/ |
| `make test` | sets up the same environment, extracts the cells, runs the pytest tests, characterises the CI sample (the CLK arcs, setup of D rising, the CLK low pulse width, pin capacitance and leakage of sg13g2_dfrbp_1 at tt) afresh into build/lib/sample/ on the index points of the committed lib/wisket_tt.lib, and maps or links small designs onto that sample and the committed library with Yosys, then checks the committed net cases with `wisket check nets` |

Both run from the repository's root on a fresh clone. `wisket characterize` keeps each finished table in build/characterize/CORNER/CELL/, and run again it simulates only the tables that are not kept under the same netlist, corner, index points and code, so a void costs one table. A table being refined is also kept after each round, and a run that ends part way goes on from its last round. `wisket characterize --cells ...` characterises some cells alone and keeps their results, and `wisket liberty --corner tt --cells ...` writes lib/wisket_tt.lib and its sample again, with no simulation, from the results kept for the cells named. With `--replace` it writes only the groups of the cells named again in lib/wisket_tt.lib, and keeps every other cell as the file has it. `wisket nets` draws the net cases of tests/cases/plan.toml with its fixed seed and writes them again, and `wisket study layers` sets our layer RC beside Magic's extraction of wire pairs and the kit's other RC sources. `wisket quiet --corner tt` measures the quiet Q pins again into models/quiet_tt.json, which `wisket nets` reads. `wisket playback CASE...` runs the transistor-level path of some cases, and `wisket study paths` times every case in OpenSTA under each calculator against those runs and writes build/report/paths.csv. `wisket study trials` gives the CPU seconds and time points of a fixed list of search trials of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1. `wisket study references --cell CELL --write` runs the reference at every point of a flip-flop's constraint tables and keeps the tables whose points may share one in models/shared_references_tt.json, which `wisket characterize` reads. CI runs `.ci/run`, which calls `make test`, then `signoff run signoff/wisket.toml` and prints the open items.

## Tools

wisket needs these tools on PATH, with the kit in $PDK_ROOT/ihp-sg13g2:

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation, through ctypes |
| OpenSTA (`sta`) | reads each Liberty we write, and every net case's SPEF with it, and times the cases' paths and writes and reads back their SDF |
| Yosys | maps and links designs against our Liberty |
| Magic, through `signoff extract` and on its own | extracts the cells with their capacitances, and the wire pairs that check our layer RC |
| `signoff` | the project's sign-off |

`signoff` is a tool the project needs. It re-simulates our Liberty against ngspice, compares it with the kit's tables and runs our own benches. The first of these, `wisket bench constraints`, holds the setup, hold, recovery, removal and pulse width tables of each cell to direct searches at points between their index points, as the spec rows constraint_between (sg13g2_dfrbp_1), constraint_between_sg13g2_dfrbp_2, constraint_between_sg13g2_dlhq_1, constraint_between_sg13g2_dllrq_1 and constraint_between_sg13g2_sdfbbp_1. The second, `wisket bench paths`, times the whole paths of five fixed cases in OpenSTA on their reduced nets and holds them to transistor level as the spec row path_delay. It also plants the net writer's two faults, coupling tied to ground and a receiver left off its net, each in a copy of the project, and `wisket check nets` must fail on the nets that the copy writes. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. signoff judges what is built, so it can pass while parts are still missing. Those parts, the 16 setup, hold, recovery and removal tables of sg13g2_sdfbbp_1 among them, stand in signoff/pending too, which CI prints, and no release is cut while it holds a row.

The work names InSpice as a way into ngspice. The package index serves it only as 1.6.3.3, which fails to import on Python 3.11 (wisket architecture, section ngspice sessions), so wisket calls libngspice through ctypes (wisket/spice/ngspice.py). We did not install InSpice here, since the project does not import it.

## Documents

doc/design.rst, wisket design as built, describes the design and the figures that justify it. doc/runs.rst, wisket runs, logs the runs behind those figures by date, with their commits, workers, run counts and times. doc/results.rst, wisket results, gives the study's figures with the run that made them. doc/design_review.rst, Design review, keeps the review findings and what covers each.
