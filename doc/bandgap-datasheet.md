# bandgap datasheet (second draft)

## 1 Description

The bandgap block is a curvature-compensated reference for IHP SG13G2 at 2.7 V to 3.6 V. It is a Brokaw-type core with a source follower, an HBT amplifier with NMOS cascodes, the compensation current ICQ5 of the paper's section 2.3, a 4-bit magnitude trim and a 3-bit curvature trim. doc/core.md describes the circuit. This draft gives the sizes of the whole-unit descent, the loop's compensation, the two-temperature trim and the schematic runs of that design. It is not a sign-off datasheet, since signoff has not passed and most rows are open (signoff/pending).

## 2 Ports

The ports are listed below, in the order of the subcircuit.

| port | direction | description |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | supply | ground and substrate |
| vref | output | reference, loaded by no more than 1 pF |
| trim_mag[0] to trim_mag[3] | input | magnitude trim, static logic, reset code 8 |
| trim_curv[0] to trim_curv[2] | input | curvature trim, static logic, reset code 4 |

A larger trim_mag raises Vref. A larger trim_curv raises beta and lowers ICQ5, so it lowers Vref on the hot side where Q5 conducts.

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

The tc bench trims each run as a tester would and then measures Vref from -40 C to 125 C in 5 C steps at the picked codes (section 10). A `signoff run signoff/bandgap.toml` on the tree of commit 257a981 printed the figures below.

| corner | codes | trimmed box TC | trim error | untrimmed box TC |
|---|---|---|---|---|
| tt | 8, 6 | 21.49 ppm/C | -0.004 % | 19.83 ppm/C |
| ss_cold | 9, 0 | 100.85 ppm/C | -0.245 % | 85.15 ppm/C |
| ff_hot | 6, 7 | 119.08 ppm/C | +0.062 % | 80.04 ppm/C |
| sf_hot_low | 8, 0 | 81.69 ppm/C | +0.048 % | 87.22 ppm/C |
| fs_cold_high | 7, 7 | 90.84 ppm/C | -0.275 % | 74.16 ppm/C |
| 40 samples at tt | | 14.77 ppm/C to 43.69 ppm/C | -0.398 % to +0.385 % | 14.99 ppm/C to 92.36 ppm/C |

The trim holds Vref at 27 C inside 0.5 % of the target at every corner and in all 40 samples, so vref_trimmed_mc holds on the schematic. The box TC misses tc_typical at tt and tc_corners at the other four corners. At ss_cold, ff_hot and fs_cold_high the trimmed TC is worse than the untrimmed one. The cause is the first-order term R9 ICTAT of this realization, which the MOS corner moves and which neither trim can take out (review CR8). Its repair is the next design step.

The model bench compares the prediction with ngspice over the same temperatures at the reset code. The figures at tt, ss_cold, ff_hot and fs_cold_high come from the run on the tree of f995dd6, whose netlist is the same. The figure at sf_hot_low comes from `signoff sim signoff/bandgap.toml model --corner sf_hot_low --schematic` at commit e147495, after the model bench took up the second attempt of section 8. The whole run at 257a981 gave the same largest figures, 0.350 % and 9.1 C at ff_hot.

| corner | vref_error_pct | extremum_error_c |
|---|---|---|
| tt | 0.136 | 6.9 |
| ss_cold | 0.023 | 0, no extremum in either |
| ff_hot | 0.350 | 9.1 |
| sf_hot_low | 0.087 | 0, no extremum in either |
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

`make study-op` ran the .op with the benches' procedure over 225 corner points and 50 mismatch points at commit b18de4f (reports/study-op.md). A point whose first .op fails runs once more with OP_RETRY, the same procedure after `option gminfactor=3` (doc/core.md section 9). The table lists its summary.

| figure | value |
|---|---|
| points | 275 |
| converged at the first attempt | 274 |
| converged only at the second attempt | 1, ss_cold at 27 C, 2.7 V and codes 8 and 4 |
| failures | 0 |
| wrong states | 0 |
| median and worst time | 1.8 s and 10.6 s |
| median and worst Newton iterations | 406 and 3162 |
| largest gap to the prediction | 3.08 %, mismatch sample 6 at codes 0 and 7 |

The point that needs the second attempt fails at the first every time it runs. Dynamic gmin stepping closes there onto a turning point of the path that the shunts make, and a factor of 3 takes other steps past it. Wider counts fail at about one fresh .op in 200 to 400 at 2.7 V under the first attempt alone, and in two counts of 1660 points no point failed under both step sequences (doc/core.md section 9). A pass of the study is no proof that every .op converges.

The tc, trim and model benches run every .op through the same second attempt, and each run prints the points that took it. In the run of section 4 all 45 tc runs gave their figures. Six of them took the second attempt at 8 of their 3195 operating points, ss_cold and sf_hot_low at two points each, and fs_cold_high and samples 7, 16 and 25 at one each. The model bench took it at sf_hot_low at -10 C and -30 C, and the trim bench at ss_cold at codes 8 and 4 and at sf_hot_low at codes 8 and 7. The re-reading of the reset code after each tc sweep agreed with the first reading to 0 uV in all 45 runs.

A chip's deck that simulates this block should run its .op with `optran 0 1 0 0 10u 0` before `op`, and run a failed point once more after `option gminfactor=3`. ngspice's default procedure fails at some points where these two pass, and its transient fallback ran for minutes at one point (doc/core.md section 9).

## 9 Known faults and open items

The table lists what this draft does not meet.

| item | state |
|---|---|
| trimmed TC | 21.49 ppm/C at tt and 81.7 ppm/C to 119.1 ppm/C at the other corners, against 15 ppm/C and 30 ppm/C (section 4, review CR8) |
| curvature step | the least step of the curvature sweep at ss_cold is 0.096 mV, below the 0.1 mV that architecture section 7.1 asks (section 10) |
| trim pick | in one of three brute-force cases the pick's simulated TC lies 2.79 ppm/C above the best code in the window (section 10) |
| first attempt of the .op | one point of the study and about one fresh .op in 200 to 400 at 2.7 V need the second attempt (section 8) |
| layout | only npn_array and rstring are laid out |

## 10 Trim

A part is trimmed from two readings of Vref at the reset code, at 27 C and at 85 C. On a tester the steps are the following.

1. Hold trim_mag at 8 and trim_curv at 4, and read Vref at 27 C and at 85 C.
2. Write the readings into a CSV file with the header `part,vref_27c_v,vref_85c_v`, one row per part.
3. Run `hoptrim trim readings.csv --out table.csv`. The command writes one row per trimmed part and exits non-zero, with the reason, for each part it refuses.
4. Program the codes of the table's columns mag_code and curv_code.

The trim fits two errors of the part to its readings with the typical model, a PTAT gain error and an error of the compensation current, and picks the code pair of least predicted box TC whose predicted Vref at 27 C lies within 0.4 % of 1.17 V. doc/core.md section 11 gives the model, the window and the tie rule. The trim table lists both readings, the codes, the predicted Vref at 27 C, the predicted box TC and extrema, and the two fitted errors.

The trim bench runs an .op at all 16 magnitude codes at 27 C and at all 8 curvature codes at 125 C. The curvature sweep runs hot, since Q5 conducts on the hot side and every curvature code gives the same Vref where it is off (review CR12). A larger curvature code lowers Vref at 125 C. The run of section 4 printed the figures below, the least step of each sweep in units of its average step and the average steps.

| corner | magnitude least step | magnitude step | curvature least step | curvature step | curvature least step |
|---|---|---|---|---|---|
| tt | 0.999 LSB | 8.88 mV | 0.890 LSB | 0.190 mV | 0.169 mV |
| ss_cold | 0.999 LSB | 8.59 mV | 0.911 LSB | 0.105 mV | 0.096 mV |
| ff_hot | 0.999 LSB | 9.20 mV | 0.870 LSB | 0.312 mV | 0.272 mV |
| sf_hot_low | 0.999 LSB | 8.66 mV | 0.895 LSB | 0.143 mV | 0.128 mV |
| fs_cold_high | 0.999 LSB | 9.16 mV | 0.882 LSB | 0.261 mV | 0.230 mV |

Both rows, at least 0.5 LSB, hold on the schematic at every corner, and the least magnitude step is 0.999 of the average, about 0.76 % of Vref, at every corner. The curvature steps fall from code 0 to code 7 at every corner, and at ss_cold the last two lie under 0.1 mV. With trim_mag bits 0 and 1 swapped the magnitude sweep gives -1.00 LSB and signoff's fault trim_bits_swapped is caught. With two curvature bits swapped the curvature sweep gives -1.08 LSB at tt (tests/test_trim_bench.py).

`make trim-check` holds the trim's picks to a brute-force search over all 128 code pairs in ngspice at ss_cold and in two mismatch samples at tt (reports/trim.md). At ss_cold and in sample 2 the pick lies within 2 ppm/C of the best code whose simulated Vref lies within 0.5 % of the target. In sample 1 the pick (10, 2) gives 22.83 ppm/C against 20.05 ppm/C at the best code (9, 0), whose Vref lies 0.498 % low, and 20.73 ppm/C at the best code inside the trim's 0.4 % window. The model's Vref at 27 C lay within 0.06 % of ngspice at every code of the window in the three cases, inside the 0.1 % that the window books.
