# Bandgap cells

## 1 Overview

The bandgap's first two cells are npn_array and rstring. Both are drawn by KLayout Python generators from designs/bandgap.toml, with the kit's SG13_dev PCells. Their schematics come from jinja2 templates in hoptrim/templates and are written apart from the layout. The sizes are provisional (doc/provisional-sizing.md).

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

## 5 Guard-ring check

### 5.1 Rules

The project's own check hoptrim/rules/guard_ring.py holds every matched array inside a closed substrate-tie ring. `make checks` runs it on the GDS of every cell. A matched device is an instance of a cell that draws a TRANS marker (npn13G2) or a PolyRes marker (rppd). The devices are grouped by the innermost ring hole that holds their marker, and each group is judged by the rules below. The limits are the kit's DRC values in its KLayout rule decks.

| rule | statement | limit | source |
|---|---|---|---|
| tie closed | Activ under pSD and outside NWell forms a closed ring around the devices. Corners that meet at one point stay apart, and every part narrower than the limit in any direction is cut out before the ring is traced. The devices' own Activ does not count as ring. | 0.15 um | Act.a, least Activ width |
| contact | At least one contact lies inside both the ring's diffusion and Metal1. | one contact | |
| Metal1 closed | The Metal1 that covers the ring's contacts is closed around every device of the group, with the same treatment of points and narrow parts. | 0.16 um | M1.a, least Metal1 width |
| port | That Metal1 reaches the vss port through metals and vias. A via joins two metals only where it overlaps both by some area. | overlap above zero | the port label that signoff reads, a text on the metal's datatype 25 in the top cell (kit notes, section 2) |
| clearance | The Activ that each device's own cell draws keeps the limit from the ring. Closer than that, it either breaks Act.b or merges with the ring, and a merged frame can form a ring hole of its own around the device. | 0.21 um | Act.b, least Activ space |

The check cannot judge a file whose top cell draws a device marker itself, or whose device cell holds more than one marker, because the devices' own Activ cannot then be told from the ring. Such a file exits 2, as do a missing or unreadable file, a layout without one top cell, no matched device and no vss label.

### 5.2 Cases

Each rule has a drawn case just inside and just past its limit, typed by tests/cases/ring_cases.py. The table lists them.

| rule | just inside, passes | just past, fails |
|---|---|---|
| tie closed | abutting_pieces, activ_corner_0.150um, activ_diagonal_0.107um, psd_leaves_0.150um, nwell_leaves_0.150um | gap_1dbu, activ_corner_point, activ_corner_0.149um, activ_diagonal_0.106um, psd_corner_point, psd_gap_1dbu, psd_leaves_0.149um, nwell_leaves_0.149um |
| contact | single_contact | no_contacts, contacts_beside_ring |
| Metal1 closed | metal1_leaves_0.160um | metal1_corner_point, metal1_gap_1dbu, metal1_leaves_0.159um, metal1_open_plate |
| port | port_via_overlap_1dbu | port_via_touching, port_on_other_metal1 |
| clearance | npn_clearance_0.210um | npn_clearance_0.209um, npn_touching_ring, npn_merged_into_ring |

The diagonal cases run each side 0.106 um or 0.107 um into the cut corner, so the sides meet across a neck of 0.106 times root 2 (0.1499 um) or 0.107 times root 2 (0.1513 um). The corner cases put back one square of 0.149 um or 0.150 um, which is the neck's width. The case metal1_open_plate leaves the Metal1 ring open and joins a plate over the lower half of every bar to it, so that each bar lies partly on the Metal1 and none lies wholly outside it. The cases npn_nearest_right and npn_nearest_top put the nearest side of the ring at 0.209 um on one side and 0.3 um on the other, and both must report 0.209 um.

### 5.3 Damaged cells

tests/cases/cell_cases.py damages a copy of a cell's GDS as drawn from the design file. The table lists what tests/test_guard_ring.py makes of each case, from its pytest run.

| case | damage | npn_array | rstring |
|---|---|---|---|
| open_side | every ring layer cut over 1 um of the right side | fails, no closed tie ring | fails, no closed tie ring |
| drop_contacts | every contact of the top cell removed | fails, no contact | fails, no contact |
| corner_removed | the ring's Activ without its top right corner square, so two sides meet at a point | fails, no closed tie ring | fails, no closed tie ring |
| metal1_island | the ring's Metal1 removed but for an island over two contacts of the right side | fails, Metal1 not closed and not joined to vss | fails, Metal1 not closed and not joined to vss |
| device_moved_1.500um | the device nearest the middle of the right side moved 1.5 um towards the ring | fails, npn13G2 at (48.400, 21.555) um 0.000 um from the ring | fails, one rppd outside the ring |
| device_moved_0.990um | the same device moved 0.990 um | passes, 0.210 um by hand | not run |
| device_moved_0.991um | the same device moved 0.991 um | fails, npn13G2 at (47.891, 21.555) um 0.209 um from the ring | not run |

The distances follow from the drawing by hand. The npn13G2 PCell draws its own Activ 0.2 um inside its outline, and npn_array leaves 1.0 um from the outline to the ring, so the clearance is 1.2 um less the shift. The device in column 7 and row 3 sits at 7 times 6.70 um and 3 times 7.11 um, and its TRANS centre lies 0.225 um above the PCell origin.

### 5.4 Known limit

The check counts one contact as enough to tie the ring. It does not check contact density along the ring, so a ring with a single contact passes (case single_contact).
