# hoptrim

## 1 Overview

hoptrim sizes, draws, trims and signs off a curvature-compensated bandgap reference on IHP SG13G2 at 3.3 V. The circuit follows the high-order curvature-compensated bandgap of Li and Feng ("Design of a CMOS bandgap reference circuit with high-order curvature compensation", sections 2.1 to 2.3). One reference and bias block serves several sensor chips and is trimmed per part from two temperature readings.

The bandgap exists as a schematic, and two of its cells are laid out. The table lists what is built now.

| part | state |
|---|---|
| designs/bandgap.toml | sizes solved by `hoptrim size bandgap` from the limits and the fits, with the loop's compensation from the sizer's loop model |
| bandgap schematic | the whole block from hoptrim/templates/bandgap.spice.j2, with one operating point at every corner and a compensated loop (doc/core.md) |
| npn_array | Q1 and Q2 as a 1:8 common centroid with dummies and a substrate-tie ring, laid out |
| rstring | R5 to R9 and the 16 magnitude-trim taps as interdigitated rppd strips, laid out |
| guard-ring check | the project's own check that every matched array sits inside a closed tie ring |
| device model | npn13G2 VBE and nF fits per HBT corner, sg13_hv MOS fits per MOS corner (models/fit) |
| derivation | the chosen core's equations in sympy against the paper's (reports/derivation.md, core in doc/core.md) |
| prediction | Vref(T) of the design from the fits (reports/model.md) |
| trim | `hoptrim trim`, the codes of a part from its 27 C and 85 C readings (doc/core.md section 11) |
| benches | op, tc (after the trim), trim, model, stab and startup on the schematic at every corner (doc/bandgap-datasheet.md) |
| crossings analysis | the loop opened at the follower's gate, one crossing at every corner and supply |
| convergence study | the plain .op over 275 points, on the design before the compensation's repair (reports/study-op.md) |
| compensation studies | the trials that chose the repaired compensation (reports/compensation-study.md), Q5 and T1 over 40 mismatch samples (reports/compensation-samples.md) and the start-up ramps (reports/startup-study.md), all outside CI |

Everything not yet built or met stands in signoff/pending, which CI prints on every run.

## 2 Commands

The make targets below run from the project's root. Each installs what it uses into build/venv.

| command | what it does |
|---|---|
| `make` | the main job, which remakes the fits, solves the sizes into designs/bandgap.toml and writes the cells' GDS and netlists. Fits that differ from the committed ones in their last digits leave the whole units as they are and may move the file's figures in their last digit (`make size-check`) |
| `make size` | solves the bandgap's sizes from signoff/bandgap.limits.toml and models/fit with `hoptrim size bandgap -j N`, a whole-unit descent from a fixed start, in about 6 minutes on 6 cores, and exits non-zero naming a constraint that the result misses or a descent that did not settle |
| `make size-check` | solves from the committed fits and from every fitted number moved up and down in its sixth significant digit, and fails unless the first gives designs/bandgap.toml byte for byte and the others its whole units. It runs three solves and stays outside CI |
| `make cells` | writes the cells' GDS to build/gds and the netlists of npn_array, rstring and bandgap to build/netlist from designs/bandgap.toml |
| `make fit` | fits the HBT and MOS models from the kit's ngspice models and writes models/fit |
| `make derive` | derives the core's equations and writes reports/derivation.md |
| `make report` | runs the model's comparisons with ngspice and writes reports/model.md |
| `make crossings` | opens the loop at the follower's gate and counts the operating points at every corner at 2.7 V and 3.6 V, and fails unless each has exactly one (build/crossings.md) |
| `make study-op` | runs the convergence study of the .op over 225 corner points and 50 mismatch points, with one second attempt at a failed point, and writes reports/study-op.md, outside CI, in about 3 minutes on 4 workers |
| `make trim-check` | holds the trim's picks at ss_cold and in two mismatch samples at tt to a brute-force ngspice search over all 128 codes and writes reports/trim.md, outside CI, in about 1 hour on 4 workers |
| `make startup-study` | runs the start-up bench's deck at ramps of 1 us, 10 us, 100 us and 1 ms at every corner, with counted changes at each stop, and writes reports/startup-study.md, outside CI |
| `make startup-mismatch` | runs the start-up bench's two ramps over 24 mismatch samples at ss_cold and 8 at sf_hot_low, on each corner's own mismatch sections, and fails a sample whose Vref ends outside 1 % of its own .op, outside CI, in about 3 minutes on 7 workers |
| `build/venv/bin/python studies/compensation/samples.py -j N` | reads Q5's current and T1 at tt over 40 mismatch samples and writes reports/compensation-samples.md, outside CI |
| `make test` | runs pytest, remakes every fit and the derivation and holds them to the committed files, remakes every layout and netlist from the committed design, runs the own checks and the crossings analysis, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending, and fails when sign-off fails |

The model is also read through the hoptrim command, for example as below.

| command | what it prints |
|---|---|
| `build/venv/bin/hoptrim vbe --corner hbt_typ --bias constant --current 2e-6 --temp -40 27 125` | one line `<temp_c> <vbe_v>` per temperature, from the fits, for 0.1 uA to 10 uA |
| `build/venv/bin/hoptrim predict designs/bandgap.toml --corner tt --codes 8,4` | Vref(T) from -40 C to 125 C in 5 C steps, the box TC, the extrema and T1 |
| `build/venv/bin/hoptrim trim readings.csv --out table.csv` | one row of codes and predicted figures per part of a readings file (`part,vref_27c_v,vref_85c_v` at the reset code), and the reason for each part it refuses, with a non-zero exit |

`make test` remakes every fit in build/fit and compares it with models/fit at 5 significant digits. A value that differs is named with its fit kind, corner and key, and the run fails.

A bad input, a failed ngspice run or a fit that does not converge ends a command with a one-line reason and a non-zero exit. No committed file is overwritten by a partial result.

CI runs .ci/run, which installs the system packages it needs and calls `make test`.

## 3 Sign-off

The project is signed off by the machine's `signoff` command. It is a tool the project needs and does not own. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, and it is not a sign-off.

The configurations are listed below.

| file | block |
|---|---|
| signoff/bandgap.toml | the bandgap reference and its cells |
| signoff/bias.toml | the bias distribution, with no schematic or layout yet |

The specification is signoff/bandgap.limits.toml and signoff/bias.limits.toml. Both are copies of the locked specification and are never edited here.

## 4 Tools

The tools below must be on the machine. The Python packages come from PyPI through pyproject.toml.

| tool | use |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction, specification, faults) |
| KLayout 0.30 and the klayout Python module | layout generators, the kit's DRC deck, own rule checks |
| Magic and Netgen | extraction and LVS inside signoff |
| ngspice 45 | benches, through signoff and spicelib |
| IHP SG13G2 kit | in $PDK_ROOT/ihp-sg13g2, with the SG13_dev PCells |
| Python 3.11 | numpy, scipy, sympy, optuna, jinja2, spicelib, pytest, klayout |

## 5 Repository

The folders are listed below.

| folder | content |
|---|---|
| hoptrim/ | the Python package (fits, derivation, prediction, sizer, design reader, netlists, layout generators, own rule checks) |
| hoptrim/templates/ | jinja2 netlist templates |
| designs/ | design files, written by `hoptrim size` and read by the netlist and layout generators and by the prediction |
| benches/ | the sign-off benches op, tc, trim, model, stab and startup, as plain ngspice decks and Python scripts, all with the operating-point procedure OP_SOLVER of hoptrim/spice.py, and the Python benches with its second attempt OP_RETRY |
| models/fit/ | the fitted device models, generated by `make fit` and committed |
| reports/ | the derivation and model reports, generated and committed |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | the bandgap and cells datasheets, notes, the design review table and the CI budget |
| tests/ | pytest, with tests/cases for the project's own test inputs and tests/faults for the planted faults |

build/ holds everything generated and is never committed.
