# CI budget

## 1 Rule

CI must end within 60 minutes on a machine with 2 cores (architecture section 14). Each part of `make test` is measured on 2 cores and written here. The plan's figures stand for the parts that are not built yet, and are replaced by measured ones as each part lands.

## 2 Measured run

The first whole sign-off was timed on a clean clone of commit dde4009 on 2026-12-24. The machine has 8 cores, and every command was pinned to two of them with `taskset -c 0,1`. Each line was timed alone with `/usr/bin/time`, whose user and system times include the child processes. The pip cache was empty, so the install includes the downloads. A second whole run of .ci/run with an empty HOME on the same two cores took 35.5 s of wall time, with 33.8 s user and 5.4 s system time.

The table lists the parts of that run.

| part | command | wall | user + system CPU |
|---|---|---|---|
| install | `make install` (venv and PyPI packages) | 27.5 s | 26.5 s |
| pytest | `pytest -q`, 80 tests | 1.4 s | 1.4 s |
| netlists and layout | `make all`, two cells | 1.1 s | 1.1 s |
| own checks | `make checks`, the guard-ring check | 0.2 s | 0.2 s |
| signoff bandgap | drc, lvs and pex of npn_array and rstring, lock, spec rows all pending | 8.9 s | 13.9 s |
| signoff bias | lock, spec rows all pending | 0.6 s | 0.7 s |
| total | | 39.7 s | 43.8 s |

## 3 Budget for 2 cores

The table below keeps the plan's budget for the parts still to come, beside the figure measured so far. The sign-off figure covers two cells without benches, so it says little about the extracted bandgap at five corners with 40 samples and the faults. It is measured again on the first extracted bandgap.

| part | planned | measured now |
|---|---|---|
| install | 4 min | 0.5 min |
| pytest | 4 min | under 0.1 min |
| netlists, layout, views | 3 min | under 0.1 min |
| signoff bandgap (drc, lvs, pex, spec at 5 corners, 40 samples, faults) | 25 min | 0.2 min, cells only |
| signoff bias | 12 min | under 0.1 min, no schematic yet |
| total | 48 min | 0.7 min |
