# Bandgap cells

## 1 Overview

The bandgap's first two cells are npn_array and rstring. Both are drawn by KLayout Python generators from designs/bandgap.toml, with the kit's SG13_dev PCells. Their schematics come from jinja2 templates in hoptrim/templates and are written apart from the layout. The sizes are provisional (docs/provisional-sizing.md).

The commands below write the views into build/.

| view | command | file |
|---|---|---|
| layout | `make layout` | build/gds/npn_array.gds, build/gds/rstring.gds |
| schematic | `make netlist` | build/netlist/npn_array.spice, build/netlist/rstring.spice |

## 2 npn_array

### 2.1 Content

npn_array holds Q1 and Q2 of the core. Each unit is one npn13G2 instance with Nx = 1. Q2 is q2_units instances and Q1 is ratio times as many, from the design file. With the provisional design that is 4 and 32 units on a 6 by 6 active grid. Q2 takes the four centre places, so the centroids of Q1 and Q2 coincide. A full ring of 28 dummies surrounds the active grid, so every active unit has a neighbour on all four sides. Each dummy has its collector, base and emitter tied to vss, and LVS drops it as a shorted dummy. A closed p+ substrate-tie ring surrounds the array.

The ring is drawn from the layers of the kit's ptap1 (Activ, pSD, Cont and Metal1) as one closed frame, because the ptap1 PCell draws only a rectangle. Magic extracts it as the substrate tie. A trial run on commit cf47ec1 with the ring replaced by bare Metal1 failed LVS with an untied substrate under the npn13G2 devices.

### 2.2 Ports

The ports are listed below. The collector, base and emitter ports are labelled on Metal2 spines at the left edge. vss is labelled on the spine over the ring and on the ring's Metal1.

| port | layer | description |
|---|---|---|
| c1, b1, e1 | Metal2 | collector, base and emitter of Q1 |
| c2, b2, e2 | Metal2 | collector, base and emitter of Q2 |
| vss | Metal2, Metal1 | substrate, guard ring and dummies |

## 3 rstring

### 3.1 Content

rstring holds R5, R6, R7, R8, R9 and the magnitude-trim segment as one row of equal rppd strips (w = 1 um, l = 20 um with the provisional design). Every resistor is a series string of units, so ratios are unit counts. The units of all six strings are interleaved by their ideal place along the row, and each string's centroid lies on the row centre. Two dummy strips at each end have both heads and the body on vss. A closed p+ substrate-tie ring surrounds the row.

The trim segment runs from tap0 at R8 to tap15 at R9, with the design's step_units between neighbouring taps. The provisional design has one unit per step.

### 3.2 Ports

The ports are listed below. Each is led out on Metal2 across the ring and labelled there, except vss, which is labelled on the ring's Metal1.

| port | description |
|---|---|
| r5a, r5b | ends of R5 |
| r6a, r6b | ends of R6 |
| r7a, r7b | ends of R7 |
| r8a | first end of R8 |
| tap0 to tap15 | magnitude-trim taps, tap0 at R8 and tap15 at R9 |
| r9b | second end of R9 |
| vss | substrate, guard ring and dummies |

## 4 Results

The figures below were printed by `signoff run signoff/bandgap.toml -v` on commit f2c80cf. The run ended SIGNOFF OPEN, because every specification row is pending until the bandgap's benches exist. The guard-ring line comes from `make checks` on the same build.

| cell | size | drc | lvs | wiring capacitance | guard ring |
|---|---|---|---|---|---|
| npn_array | 62.5 um by 60.1 um, 3761 um2 | no violation | 64 devices and 7 ports match | 181.7 fF | 64 npn13G2 inside one closed tie ring |
| rstring | 204.7 um by 35.9 um, 7339 um2 | no violation | 101 devices and 25 ports match | 521.6 fF | 101 rppd inside one closed tie ring |

The extraction keeps capacitance only (parasitics "c"), so it reports no wire resistance.
