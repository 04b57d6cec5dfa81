# bandgap datasheet (second draft)

## 1 Description

The bandgap block is a curvature-compensated reference for IHP SG13G2 at 2.7 V to 3.6 V. It is a Brokaw-type core with a source follower, an HBT amplifier with NMOS cascodes, the compensation current ICQ5 of the paper's section 2.3, a 4-bit magnitude trim and a 3-bit curvature trim. doc/core.md describes the circuit. This draft gives the sizes of the first solve, the loop's compensation and the schematic runs after the repair of the operating point. It is not a sign-off datasheet, since signoff has not passed and most rows are open (signoff/pending).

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

`hoptrim size bandgap` solved the whole units of designs/bandgap.toml at commit 14aa54c, in one run of about 10 minutes on one core. The repair of the operating point added PM13, moved PM6 and PM12 onto it and changed the fits' body-bias window to 0.7 V (commit 32580bb). On the new fits the solve lands on another design, with a model box TC of 47.8 ppm/C (review finding CR6, open). The committed file therefore keeps the solved whole units, and designs/rewrite.py writes them with the sizer's writer, which adds the new devices, sizes C1 from the loop model and refreshes every figure on the new fits. The table lists the main sizes.

| item | value |
|---|---|
| Q2 and Q1 | 8 and 64 npn13G2 units |
| Q3 and Q4 | 16 units each |
| rppd strip | 1 um by 20 um, 5239 ohm at res_typ |
| R5, R8, R9 | 8, 5 and 13 strips |
| R7 and R6 | 11 strips, and 10 strips above a 3-strip trim segment |
| Rc | open, so G = 1 |
| alpha, beta at reset | 14/20 and 25/20 of PM14 |
| M | 11 |
| NM17, NM18 | 1.85 um and 2.0 um wide, 2 um long |
| PM13, PM12, PM6 | 8, 1 and 2 units of the 2 um by 10 um mirror unit |
| C1 | 5 cap_cmim units of 10 um by 10 um from g to vss, 0.76 pF at cap_typ |

The model's figures of the same file are listed below. They come from the [sizing] tables of the design file, and each is a prediction, not a simulation.

| figure | value | the sizer's bound |
|---|---|---|
| untrimmed Vref at tt, 27 C | 1.1731 V | 1.17 V to 1.28 V |
| box TC at tt, reset code | 27.7 ppm/C | objective, none |
| supply current at 27 C, ff_hot | 9.12 uA | 12 uA |
| PM8's VSD at ss_cold, 2.7 V | 0.46 V | at least 0.15 V |
| NM10's VDS at ss_cold, 2.7 V | 0.53 V | at least 0.2 V |
| largest HBT VCE, estimated | 0.93 V | at most 1.4 V |
| sigma of Vref at 27 C | 12.2 mV | none, it sets the trim reach |
| trim reach below and above reset | 6.18 % and 5.44 % | the need, 4.87 % and 4.19 % |
| mean magnitude step | 0.77 % | at most 0.8 % |
| worst trim condition number | 12.5 | at most 30 |
| supply sensitivity at 125 C | 0.24 mV/V | at most 0.5 mV/V |
| loop phase and gain margin, worst corner | 64.0 deg and 18.3 dB, sf_hot_low | at least 60 deg and 16 dB |

## 4 Results on the schematic

The `signoff run signoff/bandgap.toml` of .ci/run on a clean clone of commit 704dd1e measured the schematic at every corner. It ended SIGNOFF OPEN (spec and faults open), with every failing item in signoff/pending. The op bench printed the figures below. Each deck runs five .op analyses, at the reset code and at the four ends of the codes, and vce_max_v is the largest VCE of any npn13G2 over all five.

| corner and point | vref_v | idd_ua | vce_max_v |
|---|---|---|---|
| tt, 3.3 V, 27 C | 1.1738 | 7.78 | 0.946 |
| tt, 3.6 V | 1.1739 | 7.81 | 0.946 |
| ss_cold, 3.3 V, 27 C | 1.1615 | 6.32 | 0.922 |
| ss_cold, 3.6 V | 1.1559 | 5.96 | 0.984 |
| ff_hot, 3.3 V, 27 C | 1.1937 | 9.88 | 0.973 |
| ff_hot, 3.6 V | 1.1903 | 10.27 | 0.870 |
| sf_hot_low, 3.3 V, 27 C | 1.1731 | 8.03 | 0.938 |
| sf_hot_low, 3.6 V | 1.1860 | 9.17 | 0.839 |
| fs_cold_high, 3.3 V, 27 C | 1.1799 | 7.76 | 0.958 |
| fs_cold_high, 3.6 V | 1.1911 | 8.03 | 1.029 |

The rows that the op bench measures hold on the schematic at every corner where they apply. vref_untrimmed gives 1.1738 V at tt, supply_current 10.27 uA at most, and hbt_vce 1.029 V at most.

The tc bench measures Vref from -40 C to 125 C in 5 C steps at the reset code, since the two-temperature trim is not built yet. The figures below are therefore untrimmed.

| corner | untrimmed box TC | extremum |
|---|---|---|
| tt | 26.95 ppm/C | minimum at 13.6 C |
| ss_cold | 92.18 ppm/C | none |
| ff_hot | 86.13 ppm/C | minimum at 109.3 C |
| sf_hot_low | 91.29 ppm/C | none |
| fs_cold_high | 71.97 ppm/C | minimum at 112.6 C |
| 40 samples at tt | 19.5 ppm/C to 90.8 ppm/C over 38 samples | samples 15 and 38 gave no value (section 8) |

The model bench compares the prediction with ngspice over the same temperatures at the reset code. Its figures are listed below.

| corner | vref_error_pct | extremum_error_c | note |
|---|---|---|---|
| tt | 0.177 | 11.4 | minimum at 25.0 C predicted, 13.6 C simulated |
| ss_cold | 0.043 | 0 | no extremum in either |
| ff_hot | 0.416 | 10.4 | minimum at 98.9 C predicted, 109.3 C simulated |
| sf_hot_low | no value | no value | the prediction has a minimum at -29.0 C and ngspice none, so the run fails |
| fs_cold_high | 0.279 | 17.5 | minimum at 95.1 C predicted, 112.6 C simulated, against 15 C |

## 5 Loop

The stab bench breaks the regulation loop at NM10's gate with vref loaded by 1 pF and keeps the closed loop's DC point (doc/core.md section 10). The loop carries 5 cap_cmim units of C1 on g, which the sizer chose from its loop model. `signoff sim signoff/bandgap.toml stab --corner NAME --schematic`, run at each corner at the commit that adds benches/stab.py, printed the figures below, at the corner's own supply and temperature and the reset code.

| corner | phase margin | gain margin | unity-gain frequency | loop gain at 1 Hz | model PM, GM, f_u |
|---|---|---|---|---|---|
| tt | 74.1 deg | 21.8 dB | 497 kHz | 69.3 dB | 68.3 deg, 20.1 dB, 545 kHz |
| ss_cold | 74.9 deg | 21.2 dB | 419 kHz | 63.0 dB | 71.1 deg, 21.4 dB, 470 kHz |
| ff_hot | 72.7 deg | 24.0 dB | 594 kHz | 69.2 dB | 64.6 deg, 18.5 dB, 652 kHz |
| sf_hot_low | 71.7 deg | 23.2 dB | 577 kHz | 55.3 dB | 64.0 deg, 18.3 dB, 668 kHz |
| fs_cold_high | 74.7 deg | 20.3 dB | 443 kHz | 73.4 dB | 71.2 deg, 21.4 dB, 468 kHz |

Both rows, at least 45 degrees and 10 dB, hold on the schematic at every corner. Two planted loops fail the bench. With NM11's gate back on g the loop is of positive sense, with a return ratio of -211 at 1 Hz, and the bench prints no margin. With the amplifier's inputs swapped the DC point latches at vref 0.614 V, 48 % from the target, and the bench voids the run.

## 6 Start-up

The start-up bench ramps the supply from zero state and counts the settling of Vref into 1 % of the final value of an .op at the end supply (doc/core.md section 8). `signoff sim signoff/bandgap.toml startup --corner NAME --schematic`, run at each corner at the same commit, printed the figures below. Each deck takes about 20 s.

| corner | 1 us ramp, from its end | 1 ms ramp, from its end |
|---|---|---|
| tt | 2.66 us | 0 us |
| ss_cold | 7.10 us | 0 us |
| ff_hot | 2.76 us | 0 us |
| sf_hot_low | 3.78 us | 0 us |
| fs_cold_high | 2.13 us | 0 us |

Both rows, at most 1000 us, and the stretch row of 100 us hold on the schematic at every corner. On the slow ramp the core settles while the supply still rises, so the bench prints 0. Without the injector PM5 the core stays at 0.054 V and the bench voids both ramps (tests/test_startup.py, and the signoff faults startup_injector_removed and startup_injector_removed_slow).

## 7 One operating point

`hoptrim crossings` (`make crossings`) opens the loop at NM10's gate, sweeps that gate from 0 V to vdd and back in 1 mV steps, and counts the crossings of the amplifier's output with the swept gate (doc/core.md section 9). The run at commit 193d9fc found exactly one crossing at every corner and supply, with the up and down sweeps in agreement. The table lists the crossings.

| corner | vdd | gate at the crossing | vref there |
|---|---|---|---|
| tt, 27 C | 2.7 V | 2.1222 V | 1.1733 V |
| tt, 27 C | 3.6 V | 2.1183 V | 1.1740 V |
| ss_cold, -40 C | 2.7 V | 2.1750 V | 1.1556 V |
| ss_cold, -40 C | 3.6 V | 2.1705 V | 1.1558 V |
| ff_hot, 125 C | 2.7 V | 2.0491 V | 1.1898 V |
| ff_hot, 125 C | 3.6 V | 2.0447 V | 1.1902 V |
| sf_hot_low, 125 C | 2.7 V | 2.1286 V | 1.1854 V |
| sf_hot_low, 125 C | 3.6 V | 2.1243 V | 1.1861 V |
| fs_cold_high, -40 C | 2.7 V | 2.1342 V | 1.1906 V |
| fs_cold_high, -40 C | 3.6 V | 2.1302 V | 1.1912 V |

A copy of the first schematic's bias, with PM6 and PM12 on the ICTAT mirror and NM11's gate on g, fails the same analysis. Its upward sweep stops at a fold near 2.13 V of gate, and its two sweeps differ by 1.9 V in v(g), which is the second state of review finding CR1 (tests/test_crossings.py).

## 8 Convergence study

`make study-op` ran the plain .op with the benches' procedure over 225 corner points and 50 mismatch points on the netlist with C1 at commit 43b6cf5 (reports/study-op.md). The table lists its summary.

| figure | value |
|---|---|
| points | 275 |
| converged | 275 |
| in the right state | 275 of the converged |
| failures | 0 |
| wrong states | 0 |
| median and worst time | 1.1 s and 5.8 s |
| median and worst Newton iterations | 424 and 854 |
| largest gap to the prediction | 2.99 %, mismatch sample 6 at codes 0 and 0 |

The study passes. The same study on the netlist without C1 failed at one point, ss_cold at 27 C, 2.7 V and codes 0 and 0, and a wider count on the netlist with C1 still fails at about one point in 200 to 400 at 2.7 V (doc/core.md section 9). The pass of this study is therefore not a proof that every .op converges.

The fresh .op runs of the tc and model benches cover more points, 34 temperatures in each of 45 runs. In the run of section 4, two of them failed, sample 15 at 55 C and sample 38 at 65 C, and those samples' tc runs gave no value. C1's cap_cmim units draw their own mismatch, so the samples of that run are other draws than those of the runs before C1. In the run at commit 36593e7, without C1, sample 26 failed at 75 C, and in the run before it, with PM6 at 4 units, ss_cold and sample 33 failed, both at 45 C. The tried changes of the netlist or the solver moved the failures rather than removed them. The table lists those trials on the tc bench, each a whole run of 5 corners and 40 samples.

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
| rare .op failures | About one fresh .op in 200 to 400 fails at 2.7 V and far fewer at 3.6 V, at points that move with any change (section 8 and doc/core.md section 9). The study of section 8 passed, but a run that holds a failure gives no value for its row |
| sizing reproducibility | review finding CR6 is open. designs/bandgap.toml keeps the units solved at 14aa54c, since a fresh solve on the current fits lands on other designs |
| untrimmed TC | 26.95 ppm/C at tt and up to 92.2 ppm/C at the other corners, against 15 ppm/C and 30 ppm/C after trim |
| model | model_vref holds at 0.42 % at most, but sf_hot_low gives no value, since the prediction has a minimum at -29 C and ngspice none. model_extremum misses at fs_cold_high with 17.5 C against 15 C |
| trim | the two-temperature trim is not built, so trim_error_pct is not printed |
| layout | only npn_array and rstring are laid out |
