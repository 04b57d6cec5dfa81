# CI budget

## 1 Rule

CI must end within 60 minutes on a machine with 2 cores (architecture section 14). Each part of `make test` is measured on 2 cores and written here. The plan's figures stand for the parts that are not built yet, and are replaced by measured ones as each part lands.

## 2 Measured run

The run with the model step was timed on a clean clone of commit 753dc87 on 2026-12-24. The machine has 8 cores, and every command was pinned to two of them with `taskset -c 0,1`, so `nproc` and the Makefile's job count gave 2. Each line was timed alone with `/usr/bin/time`, whose user and system times include the child processes. The pip cache was empty, so the install includes the downloads. A whole run of .ci/run with an empty HOME on the same two cores took 101 s of wall time, with 128 s user and 15 s system time.

The table lists the parts of that run.

| part | command | wall | user + system CPU |
|---|---|---|---|
| install | `make install` (venv and PyPI packages) | 24.7 s | 23.9 s |
| pytest | `pytest -q`, 688 tests, with the ngspice comparisons | 21.8 s | 26.0 s |
| fit check | `hoptrim fit --check -j 2`, every HBT and MOS fit remade from the kit | 38.3 s | 74.5 s |
| derivation check | `hoptrim derive` and the diff with reports/derivation.md | 3.5 s | 3.6 s |
| netlists and layout | `make all`, two cells | 1.2 s | 1.2 s |
| own checks | `make checks`, the guard-ring check | 0.2 s | 0.2 s |
| signoff bandgap | drc, lvs and pex of npn_array and rstring, spec rows all pending | 8.8 s | 13.1 s |
| signoff bias | spec rows all pending | 0.6 s | 0.7 s |
| total | | 99.1 s | 143.2 s |

The fit check is the largest part. It runs 489 ngspice sweeps (450 MOS and 39 HBT), two at a time.

## 3 Budget for 2 cores

The table below keeps the plan's budget for the parts still to come, beside the figure measured so far. The sign-off figure covers two cells without benches, so it says little about the extracted bandgap at five corners with 40 samples and the faults. It is measured again with the sizer's first netlist.

| part | planned | measured now |
|---|---|---|
| install | 4 min | 0.4 min |
| pytest | 4 min | 0.4 min |
| model check (fits and derivation) | not in the plan | 0.7 min |
| netlists, layout, views | 3 min | under 0.1 min |
| signoff bandgap (drc, lvs, pex, spec at 5 corners, 40 samples, faults) | 25 min | 0.2 min, cells only |
| signoff bias | 12 min | under 0.1 min, no schematic yet |
| total | 48 min | 1.7 min |

The model check was not in the plan's budget. At 0.7 min it leaves the total well inside 48 min.

## 4 First run with the bandgap's schematic benches

The sizer's first design added the cell bandgap with the benches op, tc and model to signoff/bandgap.toml. A clean clone of commit 14aa54c ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 0,1`. It ended with exit 0 and SIGNOFF OPEN on both configurations after 3232 s of wall time. The table lists its parts, read from the run's log.

| part | wall |
|---|---|
| install, pytest (853 tests), fit check, derivation check, cells | about 5 min |
| signoff bandgap, drc of npn_array and rstring | 149 s |
| signoff bandgap, spec at five corners with 40 samples | 2989 s |
| signoff bandgap, faults | 85 s |
| whole .ci/run | 3232 s (53.9 min) |

The run stays under the 60-minute budget by about 6 minutes, against the plan's 48 minutes. Most of the spec time goes to the tc bench of the 40 Monte Carlo samples, at about 4 CPU minutes per sample, and to .op runs that fail through every fallback of ngspice (doc/bandgap-datasheet.md section 6). The rows vref_trimmed_mc and tc_trimmed_mc_stretch run those 40 samples even though the trim that they measure is not built yet. The margin is too small for the benches still to come, so the convergence and the tc bench's cost come first in the next issue.

## 5 Run after the repair of the operating point

A clean clone of commit 193d9fc ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 6,7`, on 2026-12-25. It ended with exit 0 and SIGNOFF OPEN on both configurations after 1846 s of wall time. Other runs shared the machine's other cores at the time. The table lists its parts, read from the run's log.

| part | wall |
|---|---|
| install, pytest (955 tests), fit check, derivation check, cells, guard-ring check, crossings | about 8 min |
| signoff bandgap, drc of npn_array and rstring | 29 s |
| signoff bandgap, spec at five corners with 40 samples | 1224 s |
| signoff bandgap, faults | 62 s |
| whole .ci/run | 1846 s (30.8 min) |

The run is inside the plan's 48 minutes. The spec part fell from 2989 s to 1224 s, because a failing .op now ends after the gmin stepping in about 20 s instead of running every fallback for minutes. The tc bench now runs one .op per temperature, 34 in each of its 45 runs. The commits after 193d9fc change only documents, the pending reasons and reports/study-op.md, and .ci/run was not run on them again.

## 6 Run with the loop's compensation and the stab and start-up benches

A clean clone of commit 704dd1e ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 6,7`, on 2026-12-25. It ended with exit 0 and SIGNOFF OPEN on both configurations after 1854 s of wall time. Scratch ngspice runs shared the machine's other cores at the time. The table lists its parts, read from the run's log.

| part | wall |
|---|---|
| install, pytest (1047 tests in 277 s), fit check, derivation check, cells, guard-ring check, crossings | about 10.4 min |
| signoff bandgap, drc, lvs and pex of npn_array and rstring | 28 s |
| signoff bandgap, spec at five corners with 40 samples, now with the stab and startup benches | 1107 s |
| signoff bandgap, faults, four of them bound to the stab and start-up tests | 95 s |
| whole .ci/run | 1854 s (30.9 min) |

The run stays inside the plan's 48 minutes. The spec part took 1107 s against 1224 s at commit 193d9fc, although it now also runs the stab and startup benches at five corners, which took about 6 s and 20 s per deck when run alone with `signoff sim`. The run's log does not split the spec time by bench, so the fall is not explained here.

A second run, on a clean clone of commit 2a63334 with the same pins, which changes only the bench tests' shared inputs and test names, ended with exit 0 and SIGNOFF OPEN after 1780 s (29.7 min), with 1047 tests passed and the spec part at 1084 s.

## 7 Run with the design of the whole-unit descent

A clean clone of commit 0f0efd2 ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 6,7`, on 2026-12-25. It ended with exit 0 and SIGNOFF OPEN on both configurations after 1355 s of wall time. No other run shared the machine at the time. The table lists its parts, read from the run's log, with the first part taken as the rest of the whole.

| part | wall |
|---|---|
| install, pytest (1088 tests in 182 s), fit check, derivation check, cells, guard-ring check, crossings | about 6.6 min |
| signoff bandgap, drc, lvs and pex of npn_array and rstring | 18 s |
| signoff bandgap, spec at five corners with 40 samples | 854 s |
| signoff bandgap, faults | 70 s |
| whole .ci/run | 1355 s (22.6 min) |

The run stays inside the plan's 48 minutes. The solve itself and `make size-check` are not part of CI. The size check ran 1831 s with 6 jobs on a clean clone of f995dd6, while a CI run shared the machine (doc/bandgap-datasheet.md section 3). The commits after 0f0efd2 change only documents.

## 8 Run with the trim

A clean clone of commit dc5d508 ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 6,7`, on 2026-12-26. It ended with exit 0 and SIGNOFF OPEN on both configurations after 2740 s of wall time. Scratch model runs and a solve shared the machine's other six cores at the time. The table lists its parts, read from the run's log, with the first part taken as the rest of the whole.

| part | wall |
|---|---|
| install, pytest (1319 tests in 360 s), fit check, derivation check, cells, guard-ring check, crossings | about 10.5 min |
| signoff bandgap, drc, lvs and pex of npn_array and rstring | 11 s |
| signoff bandgap, spec at five corners with 40 samples, with the trimmed tc bench and the trim bench | 1932 s |
| signoff bandgap, faults, now with trim_bits_swapped | 179 s |
| whole .ci/run | 2740 s (45.7 min) |

The run stays inside the plan's 48 minutes, with 2.3 minutes to spare. The spec part grew from 854 s at commit 0f0efd2 to 1932 s, since each of the 45 tc runs now reads its part at the reset code, trims it and sweeps it again at the picked codes, and the trim bench runs 24 operating points at each corner. The next bench that CI runs needs time taken from another part.

## 9 Run after the repair of the compensation

A clean clone of commit f367e51 ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-26. It ended with exit 0 and SIGNOFF OPEN on both configurations after 3472 s of wall time. No other run shared the machine during its sign-off part, and a sign-off run on six other cores overlapped its first 15 minutes. The table lists its parts, read from the run's log, with the first part taken as the rest of the whole.

| part | wall |
|---|---|
| install, pytest (1411 tests in 429 s), fit check, derivation check, cells, guard-ring check, crossings | about 14.4 min |
| signoff bandgap, drc, lvs and pex of npn_array and rstring | 24 s |
| signoff bandgap, spec at five corners with 40 samples | 2338 s |
| signoff bandgap, faults | 224 s |
| whole .ci/run | 3472 s (57.9 min) |

The run misses the plan's 48 minutes and lies 2.1 minutes inside CI's limit of 60 minutes. The spec part grew from 1932 s to 2338 s. The repaired design adds Rc as 181 strips, Rd as 69 strips, Q8, Q9 and their feeds, which gives the netlist 250 more rppd instances, each with internal nodes of the kit's model. That is the likely cause, since every .op of the 3240 in the tc runs solves the larger matrix, but the time per .op was not measured. Drawing Rc and Rd from longer strips would shrink the netlist. It changes the design and needs a new solve, and it is not done yet. Until then the next bench that CI runs cannot be added.

## 10 Run after the start-up repair

A clean clone of commit 29c5da0 ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-26. It ended with exit 0 and SIGNOFF OPEN on both configurations after 3708 s of wall time, past CI's 60 minutes. A scratch ngspice run on four other cores overlapped its first minute. The table lists its parts, read from the run's log, with the first part taken as the rest of the whole.

| part | wall |
|---|---|
| install, pytest (1441 tests in 488 s), fit check, derivation check, cells, guard-ring check, crossings | about 15.9 min |
| signoff bandgap, drc, lvs and pex of npn_array and rstring | 18 s |
| signoff bandgap, spec at five corners with 40 samples | 2486 s |
| signoff bandgap, faults | 253 s |
| whole .ci/run | 3708 s (61.8 min) |

Every part took a few percent longer than at commit f367e51 (section 9), the spec part 2486 s against 2338 s and 2403 s. The design change of issue 27 adds seven devices and removes one and one unit of C1, against about 1500 instances.

The tc bench takes about 85 % of the spec part. From the run folders' file times, its 45 runs took about 4212 s of CPU time, about 1.2 s for each fresh .op. The rppd strips of Rc and Rd are not the cause that section 9 supposed. In a scratch run, 17 fresh .op of the bandgap at tt took 21.7 s as drawn and 20.0 s with Rc and Rd drawn as 36 and 14 strips of 100 um in place of 181 and 69 strips of 20 um. 17 .op in one deck without a reset between them took 20.6 s, so the reload at each reset is not the cause either.

pytest runs alone and keeps one core idle for about 8 minutes. A schedule that ran it beside the crossings analysis and sign-off was tried on the tree of c0958c9 and left out. In that run KLayout's DRC took 192 s against 16 s, and a test that expects no git repository around its folder failed, since the folder lay in build/. The run was stopped before its end. The faults part runs two entries at a time.

The tc bench now skips the untrimmed curve of a mismatch sample and reads the reset code at 27 C and 85 C alone. No row of the specification reads that curve. In `signoff sim signoff/bandgap.toml tc --schematic --samples 2` on four cores, the two samples took 58 s and 66 s against 101 s to 165 s for the corners, each of which still sweeps both curves. Over 40 samples that is about 32 fewer .op each, about 1500 s of CPU time.

A clean clone of commit 7dc007c, with that change, ran .ci/run with an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-26. It ended with exit 0 and SIGNOFF OPEN on both configurations after 2711 s of wall time. No other run shared the machine at the time. The table lists its parts, read from the run's log, with the first part taken as the rest of the whole.

| part | wall |
|---|---|
| install, pytest (1444 tests in 423 s), fit check, derivation check, cells, guard-ring check, crossings | about 14.8 min |
| signoff bandgap, drc, lvs and pex of npn_array and rstring | 16 s |
| signoff bandgap, spec at five corners with 40 samples | 1567 s |
| signoff bandgap, faults | 242 s |
| whole .ci/run | 2711 s (45.2 min) |

The run lies inside the plan's 48 minutes and 14.8 minutes inside CI's 60. The 40 samples gave the same trimmed figures as the sign-off run of 94ddfd8 (doc/bandgap-datasheet.md section 4), 3.32 ppm/C to 8.26 ppm/C and a trim error of -0.308 % to +0.254 %. The commits after 7dc007c change only documents, and .ci/run was not run on them again.
