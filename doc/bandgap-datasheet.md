# bandgap datasheet (second draft)

## 1 Description

The bandgap block is a curvature-compensated reference for IHP SG13G2 at 2.7 V to 3.6 V. It is a Brokaw-type core with a source follower, an HBT amplifier with NMOS cascodes, the compensation current ICQ5 of the paper's section 2.3, a 4-bit magnitude trim and a 3-bit curvature trim. doc/core.md describes the circuit. This draft gives the sizes of the whole-unit descent, the loop's compensation and the schematic runs of that design. It is not a sign-off datasheet, since signoff has not passed and most rows are open (signoff/pending).

## 2 Ports

The ports are listed below, in the order of the subcircuit.

| port | direction | description |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | supply | ground and substrate |
| vref | output | reference, loaded by no more than 1 pF |
| trim_mag[0] to trim_mag[3] | input | magnitude trim, static logic, reset code 8 |
| trim_curv[0] to trim_curv[2] | input | curvature trim, static logic, reset code 4 |

A larger trim_mag raises Vref. A larger trim_curv raises beta and lowers ICQ5.

## 3 Design from the solve

`hoptrim size bandgap` (`make size`) solves the whole units of designs/bandgap.toml from the limits and the fits. The solve is a descent over whole units from a fixed start, the units that the solve of commit 14aa54c found, which hoptrim/size.py holds as a table. Because the start does not come from the fits, fits that differ in their last digits give the same path. Each round scores every candidate within one step of the current one in eight free units. These are R5, R9 and R8 in strips, PM15 and PM16 in mirror units, M, and NM17's and NM18's widths in 50 nm steps. The descent moves to the best candidate and goes on along that move while the score falls. R7, R6 and the tail follow from R8 by the rules of doc/core.md, and Rc stays open.

The score is the model's box TC at tt and the reset code, plus 1000 ppm/C for each relative miss of a constraint that the solve can steer. A candidate is out when the model fails at any point of the grid of the convergence study (five corners, -40 C, 27 C and 125 C, and the five trim codes of section 8). Scores within 0.02 ppm/C count as equal. Among equal scores the descent stays where it is, and otherwise it takes the candidate with the fewest units, each width counted in 50 nm steps. It stops when no candidate of the box beats the current one by more than 0.02 ppm/C, and a descent that has not stopped after 40 rounds fails the solve. The trim segment is then the least that covers the trim need, and the descent runs again if the segment changed.

Moving every fitted number of models/fit by one in its sixth significant digit moves a score by about 0.007 ppm/C. `make size-check` solves from the committed fits and from the fits moved up and down. On a clean clone of commit f995dd6 it passed all three cases in 1831 s with 6 jobs, while other runs shared the machine. The committed fits gave designs/bandgap.toml byte for byte, and the moved fits gave its whole units. The committed file is the output of a scratch run of that solve with `--out`, whose first line was then written as `hoptrim size bandgap` writes it. The first case of `make size-check` shows that `hoptrim size bandgap` writes the same file byte for byte. That run took 7 rounds over 19572 candidates and ended at a model box TC of 22.1 ppm/C, against 27.7 ppm/C at its start. The table lists the main sizes.

| item | value |
|---|---|
| Q2 and Q1 | 8 and 64 npn13G2 units |
| Q3 and Q4 | 16 units each |
| rppd strip | 1 um by 20 um, 5239 ohm at res_typ |
| R5, R8, R9 | 8, 5 and 13 strips |
| R7 and R6 | 11 strips, and 10 strips above a 3-strip trim segment |
| Rc | open, so G = 1 |
| alpha, beta at reset | 8/20 and 14/20 of PM14 |
| M | 16, the bound of the descent |
| NM17, NM18 | 1.8 um and 1.1 um wide, 2 um long |
| PM13, PM12, PM6 | 8, 1 and 2 units of the 2 um by 10 um mirror unit |
| C1 | 5 cap_cmim units of 10 um by 10 um from g to vss, 0.76 pF at cap_typ |

The model's figures of the same file are listed below. They come from the [sizing] tables of the design file, and each is a prediction, not a simulation.

| figure | value | the sizer's bound |
|---|---|---|
| untrimmed Vref at tt, 27 C | 1.1700 V | 1.17 V to 1.28 V |
| box TC at tt, reset code | 22.1 ppm/C | objective, none |
| supply current at 27 C, ff_hot | 7.97 uA | 12 uA |
| PM8's VSD at ss_cold, 2.7 V | 0.46 V | at least 0.15 V |
| NM10's VDS at ss_cold, 2.7 V | 0.53 V | at least 0.2 V |
| largest HBT VCE, estimated | 0.93 V | at most 1.4 V |
| sigma of Vref at 27 C | 12.0 mV | none, it sets the trim reach |
| trim reach below and above reset | 6.07 % and 5.33 % | the need, 4.78 % and 4.14 % |
| mean magnitude step | 0.76 % | at most 0.8 % |
| worst trim condition number | 10.1 | at most 30 |
| supply sensitivity at 125 C | 0.23 mV/V | at most 0.5 mV/V |
| loop phase and gain margin, worst corner | 64.1 deg and 18.4 dB, sf_hot_low | at least 60 deg and 16 dB |
| grid points where the model fails | 0 | none |

Untrimmed Vref sits on the sizer's lower bound of 1.17 V, 20 mV above the specification's 1.15 V, since a lower Vref gave a lower box TC in the model.

## 4 Results on the schematic

A `signoff run signoff/bandgap.toml` on this machine, on the tree of commit f995dd6, measured the schematic at every corner. It ended SIGNOFF OPEN (spec and faults open), with every failing item in signoff/pending. The op bench printed the figures below. Each deck runs five .op analyses, at the reset code and at the four ends of the codes, and vce_max_v is the largest VCE of any npn13G2 over all five.

| corner and point | vref_v | idd_ua | vce_max_v |
|---|---|---|---|
| tt, 3.3 V, 27 C | 1.1706 | 7.05 | 0.923 |
| tt, 3.6 V | 1.1707 | 7.08 | 0.923 |
| ss_cold, 3.3 V, 27 C | 1.1579 | 5.88 | 0.895 |
| ss_cold, 3.6 V | 1.1529 | 5.34 | 0.966 |
| ff_hot, 3.3 V, 27 C | 1.1904 | 8.70 | 0.952 |
| ff_hot, 3.6 V | 1.1861 | 9.52 | 0.835 |
| sf_hot_low, 3.3 V, 27 C | 1.1697 | 7.39 | 0.913 |
| sf_hot_low, 3.6 V | 1.1816 | 8.72 | 0.798 |
| fs_cold_high, 3.3 V, 27 C | 1.1771 | 6.90 | 0.937 |
| fs_cold_high, 3.6 V | 1.1872 | 6.82 | 1.011 |

The rows that the op bench measures hold on the schematic at every corner where they apply. vref_untrimmed gives 1.1706 V at tt, supply_current 8.70 uA at most, and hbt_vce 1.011 V at most. The lowest Vref of the table, 1.1529 V at ss_cold and 3.6 V, is 2.9 mV above the 1.15 V of vref_untrimmed, which the specification asks at tt only.

The tc bench measures Vref from -40 C to 125 C in 5 C steps at the reset code, since the two-temperature trim is not built yet. The figures below are therefore untrimmed.

| corner | untrimmed box TC | extremum |
|---|---|---|
| tt | 19.83 ppm/C | minimum at 20 C |
| ss_cold | 85.15 ppm/C | none |
| ff_hot | 80.04 ppm/C | minimum at 118.8 C |
| sf_hot_low | no value | the .op failed at -10 C and at -30 C |
| fs_cold_high | 74.16 ppm/C | minimum at 120.5 C |
| 40 samples at tt | 14.99 ppm/C to 92.36 ppm/C over 39 samples | sample 16 gave no value, its .op failed at 75 C |

The model bench compares the prediction with ngspice over the same temperatures at the reset code. Its figures are listed below.

| corner | vref_error_pct | extremum_error_c |
|---|---|---|
| tt | 0.136 | 6.9 |
| ss_cold | 0.023 | 0, no extremum in either |
| ff_hot | 0.350 | 9.1 |
| sf_hot_low | no value, the .op failed at -10 C and at -30 C | no value |
| fs_cold_high | 0.224 | 4.1 |

## 5 Loop

The stab bench breaks the regulation loop at NM10's gate with vref loaded by 1 pF and keeps the closed loop's DC point (doc/core.md section 10). The loop carries 5 cap_cmim units of C1 on g, which the sizer chose from its loop model. The run of section 4 printed the figures below, at each corner's own supply and temperature and the reset code. The model's figures come from hoptrim.size.loop_model for the same design.

| corner | phase margin | gain margin | unity-gain frequency | loop gain at 1 Hz | model PM, GM, f_u |
|---|---|---|---|---|---|
| tt | 73.5 deg | 22.1 dB | 499 kHz | 69.5 dB | 68.4 deg, 20.1 dB, 544 kHz |
| ss_cold | 74.3 deg | 21.4 dB | 421 kHz | 63.3 dB | 71.2 deg, 21.4 dB, 468 kHz |
| ff_hot | 72.4 deg | 24.4 dB | 592 kHz | 69.4 dB | 64.6 deg, 18.5 dB, 651 kHz |
| sf_hot_low | 71.6 deg | 23.5 dB | 574 kHz | 55.8 dB | 64.1 deg, 18.4 dB, 665 kHz |
| fs_cold_high | 74.1 deg | 20.3 dB | 448 kHz | 73.6 dB | 71.3 deg, 21.5 dB, 464 kHz |

Both rows, at least 45 degrees and 10 dB, hold on the schematic at every corner. Two planted loops fail the bench (tests/test_stab.py). With NM11's gate back on g the loop is of positive sense, and the bench prints no margin. With the amplifier's inputs swapped the DC point latches far from the target, and the bench voids the run.

## 6 Start-up

The start-up bench ramps the supply from zero state and counts the settling of Vref into 1 % of the final value of an .op at the end supply (doc/core.md section 8). The run of section 4 printed the figures below.

| corner | 1 us ramp, from its end | 1 ms ramp, from its end |
|---|---|---|
| tt | 2.60 us | 0 us |
| ss_cold | 7.02 us | 0 us |
| ff_hot | 1.86 us | 0 us |
| sf_hot_low | 3.83 us | 0 us |
| fs_cold_high | 2.06 us | 0 us |

Both rows, at most 1000 us, and the stretch row of 100 us hold on the schematic at every corner. On the slow ramp the core settles while the supply still rises, so the bench prints 0. Without the injector PM5 the core stays dead and the bench voids both ramps (tests/test_startup.py, and the signoff faults startup_injector_removed and startup_injector_removed_slow).

## 7 One operating point

`hoptrim crossings` (`make crossings`) opens the loop at NM10's gate, sweeps that gate from 0 V to vdd and back in 1 mV steps, and counts the crossings of the amplifier's output with the swept gate (doc/core.md section 9). A run on the tree of commit f995dd6 found exactly one crossing at every corner and supply, with the up and down sweeps in agreement. The table lists the crossings.

| corner | vdd | gate at the crossing | vref there |
|---|---|---|---|
| tt, 27 C | 2.7 V | 2.1182 V | 1.1701 V |
| tt, 27 C | 3.6 V | 2.1144 V | 1.1707 V |
| ss_cold, -40 C | 2.7 V | 2.1712 V | 1.1525 V |
| ss_cold, -40 C | 3.6 V | 2.1670 V | 1.1529 V |
| ff_hot, 125 C | 2.7 V | 2.0441 V | 1.1857 V |
| ff_hot, 125 C | 3.6 V | 2.0396 V | 1.1860 V |
| sf_hot_low, 125 C | 2.7 V | 2.1231 V | 1.1811 V |
| sf_hot_low, 125 C | 3.6 V | 2.1186 V | 1.1815 V |
| fs_cold_high, -40 C | 2.7 V | 2.1293 V | 1.1866 V |
| fs_cold_high, -40 C | 3.6 V | 2.1254 V | 1.1872 V |

A copy of the first schematic's bias, with PM6 and PM12 on the ICTAT mirror and NM11's gate on g, fails the same analysis. Its upward sweep stops at a fold near 2.13 V of gate, and its two sweeps differ by 1.9 V in v(g), which is the second state of review finding CR1 (tests/test_crossings.py).

## 8 Convergence study

`make study-op` ran the plain .op with the benches' procedure over 225 corner points and 50 mismatch points at commit 172d908, whose netlist is that of f995dd6 (reports/study-op.md). The table lists its summary.

| figure | value |
|---|---|
| points | 275 |
| converged | 274 |
| in the right state | 274 of the converged |
| failures | 1, ss_cold at 27 C, 2.7 V and codes 8 and 4 |
| wrong states | 0 |
| median and worst time | 0.8 s and 4.1 s |
| median and worst Newton iterations | 405.5 and 1162 |
| largest gap to the prediction | 3.08 %, mismatch sample 6 at codes 0 and 7 |

The study fails at one point. The same study on the design before the descent (commit 43b6cf5) passed at all 275 points, and the first netlist without C1 failed at one. Counts over wider grids fail at about one point in 200 to 400 at 2.7 V (doc/core.md section 9), so one failure in 275 is what that rate gives, and a pass of this study is no proof that every .op converges.

The fresh .op runs of the tc and model benches cover more points, 34 temperatures in each of 45 runs. In the run of section 4, three of them failed, sf_hot_low at -10 C and at -30 C (in the tc and the model bench alike) and sample 16 at 75 C. In the CI run at commit 704dd1e, on the design before the descent, sample 15 at 55 C and sample 38 at 65 C failed. C1's cap_cmim units draw their own mismatch, so the samples of that run are other draws than those of the runs before C1. In the run at commit 36593e7, without C1, sample 26 failed at 75 C, and in the run before it, with PM6 at 4 units, ss_cold and sample 33 failed, both at 45 C. The tried changes of the netlist or the solver moved the failures rather than removed them. The table lists those trials on the tc bench, each a whole run of 5 corners and 40 samples.

| trial | runs with a failed point, of 45 | points |
|---|---|---|
| PM6 at 2 units, no C1, ngspice's SPARSE solver | 1 | sample 26 at 75 C |
| PM6 at 4 units, SPARSE | 2 | ss_cold at 45 C, sample 33 at 45 C |
| PM6 at 4 units, R3 as 7 strips of 300 um in place of 105 of 20 um | 2 | tt at 85 C, sample 30 at 110 C |
| PM6 at 4 units, KLU solver | 20 | at every corner and in 15 samples |

With PM6 at 4 units, the point of sample 33 at 45 C converged with the HBT self-heating off, with KLU, and at 44 C, 45.01 C and 46 C, while a raised Newton limit per step (itl1 of 300 and 1000) did not help. At ss_cold, 45 C failed while 44.999 C and 45.001 C converged. No device was found that causes these failures, so they stand as an open item (section 9).

## 9 Known faults and open items

The table lists what this draft does not meet.

| item | state |
|---|---|
| rare .op failures | About one fresh .op in 200 to 400 fails at 2.7 V and far fewer at 3.6 V (section 8 and doc/core.md section 9). On this design the failures fall at sf_hot_low at -10 C and -30 C, at ss_cold at 27 C and 2.7 V in the study, and in one tc sample. A run that holds a failure gives no value for its row |
| untrimmed TC | 19.83 ppm/C at tt and up to 85.15 ppm/C at the other corners, against 15 ppm/C and 30 ppm/C after trim |
| model | model_vref holds at 0.35 % at most and model_extremum at 9.1 C at most, but sf_hot_low gives no value, since its .op fails at two temperatures |
| trim | the two-temperature trim is not built, so trim_error_pct is not printed |
| layout | only npn_array and rstring are laid out |
