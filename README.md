# hoptrim

## 1 Overview

hoptrim sizes, draws, trims and signs off a curvature-compensated bandgap reference on IHP SG13G2 at 3.3 V. The circuit follows the high-order curvature-compensated bandgap of Li and Feng ("Design of a CMOS bandgap reference circuit with high-order curvature compensation", sections 2.1 to 2.3). One reference and bias block serves several sensor chips and is trimmed per part from two temperature readings.

The project is at its first cells. The table lists what is built now.

| part | state |
|---|---|
| designs/bandgap.toml | provisional sizes from a hand calculation (doc/provisional-sizing.md) |
| npn_array | Q1 and Q2 as a 1:8 common centroid with dummies and a substrate-tie ring |
| rstring | R5 to R9 and the 16 magnitude-trim taps as interdigitated rppd strips |
| guard-ring check | the project's own check that every matched array sits inside a closed tie ring |

Everything not yet built or met stands in signoff/pending, which CI prints on every run.

## 2 Commands

The project has two commands, run from its root. Both install what they use into build/venv.

| command | what it does |
|---|---|
| `make` | writes the cells' GDS to build/gds and their schematic netlists to build/netlist |
| `make test` | runs pytest, remakes every layout and netlist from source, runs the own checks, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending, and fails when sign-off fails |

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
| hoptrim/ | the Python package (design reader, netlists, layout generators, own rule checks) |
| hoptrim/templates/ | jinja2 netlist templates |
| designs/ | design files, read by the netlist and layout generators |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | the cells datasheet, notes, the design review table and the CI budget |
| tests/ | pytest, with tests/cases for the project's own test inputs |

build/ holds everything generated and is never committed.
