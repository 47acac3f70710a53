<!-- ----------------------------------------------------------------------------
     README.md : TONIQ, cell characterisation near and below threshold
     ---------------------------------------------------------------------------- -->

# TONIQ

TONIQ (Threshold-Operation Near-threshold Inventory and Qualification) characterises standard cells of sky130_fd_sc_hd and sg13g2_stdcell so that always-on logic at reduced supply can be placed in the kit that suits it. It reads each kit's shipped Liberty only for what a cell does and for the header thresholds, runs its own ngspice decks on the kit's plain transistor netlists, which carry no layout parasitics, and writes Liberty that OpenSTA and Yosys read. Every delay, slew and capacitance it writes comes from those runs.

## 1. Commands

The two commands below set up a fresh virtual environment from a clone. The first runs the main job, the `ci` profile, which records every cell of both kits by function, matches the cells across the kits (build/match/pairs.csv), measures the threshold voltage of every transistor flavour and sets the reduced supplies from it (build/threshold/), characterises the profile's cells at each of its corners, samples every delay arc with the kits' mismatch models (100 samples, one deck a sample, build/mc/), checks the sampled sigma against a second simulation, a hand estimate and a second seed set, writes one median Liberty file per kit and corner under build/lib/, times a chain of the cells, two chains of one cell with a fan-out of 16 and two chains of one inverting cell at a fan-out of 1 at every corner in OpenSTA against ngspice, maps a small design with Yosys, and writes the Monte Carlo statistics and histograms under build/report/. The second runs the unit tests.

| Purpose | Command |
| --- | --- |
| Set up and run the main job | `python3.11 -m venv .venv && .venv/bin/pip install -q -e . && .venv/bin/toniq run --profile ci` |
| Set up and run the tests | `python3.11 -m venv .venv && .venv/bin/pip install -q -e . && .venv/bin/python -m pytest -q -p no:cacheprovider` |

The stages can be run alone as `toniq inventory`, `toniq match`, `toniq threshold`, `toniq characterise`, `toniq montecarlo`, `toniq sigma`, `toniq liberty`, `toniq paths`, `toniq mapping` and `toniq report`, each with `--profile NAME` and `--jobs N` (ngspice runs at once, at least 1, default the usable cores). The profile `ci` runs three corners a kit (nominal supply at 27 C, 1.0 x Vth_kit at 27 C and 0.8 x Vth_kit at -40 C), and the profile `release` runs 15 (the nominal supply and 0.8, 1.0, 1.25 and 1.5 x Vth_kit, each at -40, 27 and 125 C). Each command is a run whose record, build/runs/RUN/run.json, is printed at the end, and a stage reads only outputs of its own run or of a run that passed (Characterisation method, section 9). `toniq match --report` also rewrites reports/matching.md, and `toniq liberty --report` rewrites reports/cells.md (every cell, arc and side state of each corner with its sense, the slowest state and the spread between states), both committed from a clean commit. `toniq report --report` also rewrites reports/montecarlo.md (each cell's widest arc at each Monte Carlo corner, and the sigma checks). `toniq convergence` repeats the time-step study of reports/convergence.md, and `toniq convergence --montecarlo` its Monte Carlo section. `toniq threshold --report` (profile ci only) also rewrites reports/threshold.md and the committed corner table signoff/corners.csv, and `python -m toniq.signoff_config` regenerates the signoff configurations from that table and its profile. For another profile's run, `python -m toniq.signoff_config --table build/threshold/corners.csv --folder build/signoff-release` writes configurations for that run's corners outside signoff/, and `signoff run` takes them from there.

## 2. Tools

The tools below must be on PATH. The Python packages are installed by the commands above from the package definition (numpy, scipy, pandas, matplotlib, liberty-parser, sympy and pytest).

| Tool | Use |
| --- | --- |
| ngspice 45 | every measurement, in batch mode with generated decks and `.measure` |
| OpenSTA (`sta`) | timing of the chain designs with each written library |
| Yosys | mapping of a small combinational design onto each written library |
| `signoff` | sign-off of the written libraries (kind models) |
| Python 3.11 | the tool itself, its statistics, and the histograms (matplotlib) |

The kits are read from $PDK_ROOT (sky130A and ihp-sg13g2).

## 3. Sign-off

Sign-off is the `signoff` command on the configurations in signoff/, which are generated from the committed corner table of the ci profile. CI runs `signoff run` on each of them after building. Only a last line SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that all stand in signoff/pending, which also lists every part of the statement of work that is not built yet, and CI prints that list at the end. No release is made while it holds a row.

## 4. Layout

The repository is laid out as listed in the following table.

| Path | Contents |
| --- | --- |
| toniq/ | the package |
| decks/ | SPICE deck templates |
| sta/ | Tcl for OpenSTA |
| designs/ | small Verilog designs for OpenSTA and Yosys |
| config/ | kit descriptions and profiles |
| signoff/ | generated signoff configurations, locked limits and the pending list |
| liberty/ | committed Liberty samples, compared with each fresh build |
| reports/ | short reports, each naming the run that made it |
| doc/ | method datasheet and the design review table |
| tests/ | unit tests, with inputs written for them in tests/cases/ and files from elsewhere in tests/fixtures/ |
