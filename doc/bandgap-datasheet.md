# bandgap datasheet (second draft)

## 1 Description

The bandgap block is a curvature-compensated reference for IHP SG13G2 at 2.7 V to 3.6 V. It is a Brokaw-type core with a source follower, an HBT amplifier with NMOS cascodes, the compensation current ICQ5 of the paper's section 2.3, a 4-bit magnitude trim and a 3-bit curvature trim. doc/core.md describes the circuit. This draft gives the sizes after the repair of the compensation (issue 21), the loop's compensation, the two-temperature trim and the schematic runs of that design. It is not a sign-off datasheet, since signoff has not passed and most rows are open (signoff/pending).

## 2 Ports

The ports are listed below, in the order of the subcircuit.

| port | direction | description |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | supply | ground and substrate |
| vref | output | reference, loaded by no more than 1 pF |
| trim_mag[0] to trim_mag[3] | input | magnitude trim, static CMOS input referred to vdd (high at vdd, low at vss), reset code 8 |
| trim_curv[0] to trim_curv[2] | input | curvature trim, static CMOS input referred to vdd (high at vdd, low at vss), reset code 4 |

Both trim buses drive the block's own inverters on vdd, so trim logic on a lower supply needs level shifters.

A larger trim_mag raises Vref. A larger trim_curv raises alpha and ICQ5, so it raises Vref on the hot side, where Q5 conducts.

## 3 Design from the solve

`hoptrim size bandgap` (`make size`) solves the whole units of designs/bandgap.toml from the limits and the fits. The solve is a descent over whole units from a fixed start, which hoptrim/size.py holds as a table. Because the start does not come from the fits, fits that differ in their last digits give the same path. Each round scores every candidate within one step of the current one in eight free units. These are R5, R9, R8 and Rc in strips, PM15 in mirror units, Rd in strips, M, and NM18's width in 50 nm steps. The descent moves to the best candidate and goes on along that move while the score falls. R7, R6 and the tail follow from R8 by the rules of doc/core.md. PM14 (40 units), PM16 (28 units), NM17 (3.2 um by 2 um), Q8 (8 emitters), Q9 (1 emitter) and the feeds PM19 and PM20 (1 and 3 units) are fixed choices taken from trial p10 of reports/compensation-study.md.

The score is the model's box TC at tt and the reset code, plus 1000 ppm/C for each relative miss of a constraint that the solve can steer. Among the constraints, Q5's current must lie at least 2 % of alpha ICTAT below NM18's capacity at 39 C and the top curvature code, and at least 2 % above it at 73 C and code 0, at every corner. That holds T1 inside 39 C to 73 C, the two trim temperatures moved in by 3 sigma of T1. A candidate is out when the model fails at any point of the grid of the convergence study. Scores within 0.02 ppm/C count as equal. Among equal scores the descent stays where it is, and otherwise it takes the candidate with the fewest units. It stops when no candidate of the box beats the current one by more than 0.02 ppm/C, and a descent that has not stopped after 40 rounds fails the solve. The trim segment is then the least that covers the trim need, and the descent runs again if the segment changed.

`make size-check JOBS=4` on the tree of commit aca7e06 ran the solve from the committed fits and from the fits moved up and down in their sixth digit, in 1063 s. The committed fits gave designs/bandgap.toml byte for byte and the fits moved up gave its whole units. The fits moved down gave M of 7 instead of 6 and NM18 1.30 um wide instead of 1.35 um, so the solve's path follows the fits there, and review CR6 is open again.

The start of the descent is the compensation of trial p10 at L = 2 um, with the core, Rd and alpha moved in scratch scans of the model until every constraint held. From it the solve ran 8 rounds over 44070 candidates in 6 min 28 s on 4 jobs and ended at a model box TC of 3.69 ppm/C, against 11.2 ppm/C at its start. The table lists the main sizes.

| item | value |
|---|---|
| Q2 and Q1 | 8 and 64 npn13G2 units |
| Q3 and Q4 | 16 units each |
| Q10 | 1 unit beside Q4, on the same tail |
| rppd strip | 1 um by 20 um, 5239 ohm at res_typ |
| R5, R8, R9 | 17, 6 and 8 strips |
| R7 and R6 | 13 strips, and 12 strips above a 3-strip trim segment |
| Rc | 181 strips, so G = 1 + (R5 + R9)/Rc = 1.138 |
| alpha at codes 0 to 7, beta | 12/40 to 19/40, and 28/40 of PM14 |
| M | 6 |
| NM17, NM18 | 3.2 um and 1.35 um wide, 2 um long |
| Rd, Q8, Q9 | 69 strips, 8 emitters and 1 emitter |
| PM13, PM12, PM19, PM20 | 8, 1, 1 and 3 units of the 2 um by 10 um mirror unit |
| PM6 | 2 copies of the load PM7, 2 um by 10 um |
| PM22, PM23 | Q10's diode and 2 copies of it, each one load unit |
| C1 | 5 cap_cmim units of 10 um by 10 um from g to vss, 0.76 pF at cap_typ |

The model's figures of the same file are listed below. They come from the [sizing] tables of the design file, and each is a prediction, not a simulation.

| figure | value | the sizer's bound |
|---|---|---|
| untrimmed Vref at tt, 27 C | 1.1830 V | 1.17 V to 1.28 V |
| box TC at tt, reset code | 3.69 ppm/C | objective, none |
| supply current at 27 C, ff_hot | 8.09 uA | 12 uA |
| PM8's VSD at ss_cold, 2.7 V | 0.43 V | at least 0.15 V |
| NM10's VDS at ss_cold, 2.7 V | 0.50 V | at least 0.2 V |
| largest HBT VCE, estimated | 0.84 V | at most 1.4 V |
| sigma of Vref at 27 C | 10.0 mV | none, it sets the trim reach |
| trim reach below and above reset | 4.30 % and 3.73 % | the need |
| mean magnitude step | 0.54 % | at most 0.8 % |
| worst trim condition number | 2.83 | at most 30 |
| least curvature step of one code | 0.117 mV, ss_cold | at least 0.1 mV |
| Q5's margin at 39 C, top code | -0.43 to -1.14 of alpha ICTAT | at most -0.02 |
| Q5's margin at 73 C, code 0 | 0.038 to 0.148 of alpha ICTAT, least at sf_hot_low | at least 0.02 |
| supply sensitivity at 125 C | 0.19 mV/V | at most 0.5 mV/V |
| loop phase and gain margin, worst corner | 60.4 deg and 17.0 dB, sf_hot_low | at least 60 deg and 16 dB |
| grid points where the model fails | 0 | none |

## 4 Results on the schematic

A `signoff run signoff/bandgap.toml` on this machine, on the working tree that became commit 94ddfd8, measured the schematic at every corner and ended SIGNOFF OPEN. Each op deck runs five .op analyses, at the reset code and at the four ends of the codes, and vce_max_v is the largest VCE of any npn13G2 over all five. vce_core_min_v is the least VCE of Q1 and Q2 over the same five. The deck then reads Q5's current at 27 C and code 7 and at 85 C and code 0.

| corner and point | vref_v | idd_ua | vce_max_v | vce_core_min_v | Q5 at 27 C, code 7 | Q5 at 85 C, code 0 |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.1830 | 7.28 | 0.822 | 0.432 | 0.0 nA | 19.2 nA |
| tt, 3.6 V | 1.1831 | 7.30 | 0.823 | 0.432 | 0.0 nA | 19.3 nA |
| ss_cold, 3.3 V, 27 C | 1.1892 | 6.59 | 0.826 | 0.437 | 0.0 nA | 9.4 nA |
| ss_cold, 3.6 V, -40 C | 1.1874 | 5.56 | 0.882 | 0.577 | 0.0 nA | 9.4 nA |
| ff_hot, 3.3 V, 27 C | 1.1792 | 8.22 | 0.821 | 0.428 | 0.0 nA | 35.9 nA |
| ff_hot, 3.6 V, 125 C | 1.1794 | 10.82 | 0.736 | 0.213 | 0.0 nA | 36.1 nA |
| sf_hot_low, 3.3 V, 27 C | 1.1952 | 8.04 | 0.837 | 0.443 | 0.0 nA | 13.3 nA |
| sf_hot_low, 3.6 V, 125 C | 1.1990 | 10.30 | 0.757 | 0.232 | 0.0 nA | 13.4 nA |
| fs_cold_high, 3.3 V, 27 C | 1.1732 | 6.69 | 0.811 | 0.423 | 0.0 nA | 26.9 nA |
| fs_cold_high, 3.6 V, -40 C | 1.1750 | 5.58 | 0.870 | 0.566 | 0.0 nA | 27.1 nA |

The rows that the op bench measures hold on the schematic at every corner where they apply. vref_untrimmed gives 1.1830 V at tt, supply_current 8.22 uA at most, and hbt_vce 0.882 V at most, at ss_cold and 3.6 V. Q5 carries less than 1e-7 nA at 27 C at the largest alpha and 9.4 nA to 36.1 nA at 85 C at the least, at every corner. The least VCE of Q1 is 0.213 V at ff_hot and 125 C, under the 0.35 V that review CR4 asks (section 9).

The tc bench trims each run as a tester would and then measures Vref from -40 C to 125 C in 5 C steps at the picked codes (section 10). At each corner it also sweeps the reset code for the untrimmed box TC. A mismatch sample reads the reset code at 27 C and 85 C alone, since no row of the specification reads its untrimmed curve. The same run printed the figures below. It ran before that change, so its samples still have an untrimmed figure.

| corner | codes | trimmed box TC | trim error | untrimmed box TC |
|---|---|---|---|---|
| tt | 8, 3 | 3.37 ppm/C | -0.000 % | 3.78 ppm/C |
| ss_cold | 7, 7 | 4.49 ppm/C | -0.024 % | 15.35 ppm/C |
| ff_hot | 8, 3 | 7.30 ppm/C | -0.319 % | 7.90 ppm/C |
| sf_hot_low | 6, 7 | 4.17 ppm/C | -0.053 % | 34.82 ppm/C |
| fs_cold_high | 9, 4 | 6.01 ppm/C | -0.292 % | 23.03 ppm/C |
| 40 samples at tt | | 3.32 ppm/C to 8.26 ppm/C | -0.308 % to +0.254 % | 3.55 ppm/C to 106.2 ppm/C |

tc_typical (at most 15 ppm/C) and tc_corners (at most 30 ppm/C at each corner) hold on the schematic after trim, and so does vref_trimmed_mc in all 40 samples. The stretch rows tc_typical_stretch (7 ppm/C) and tc_trimmed_mc_stretch (15 ppm/C) hold too. Before the repair the same bench gave 21.49 ppm/C at tt and 81.7 ppm/C to 119.1 ppm/C at the other corners (review CR8). No tc run took the second attempt of section 8. Two earlier sign-off runs, on the trees of 8c5cf53 and 5bf6e5d, gave 7.67 ppm/C and 7.34 ppm/C at ff_hot with the same codes. Their sweeps were not kept, so the runs were not compared point by point and the difference was not traced.

An earlier sign-off run of the repaired compensation, before the bench tolerance of section 8, gave 21.99 ppm/C in sample 24. One of its operating points, at 120 C, had converged falsely, 3.9 mV high. The same point gives the true value with reltol 1e-4, and the benches now run every point of hoptrim.spice.run_points at that tolerance (section 8).

The model bench compares the prediction with ngspice over the same temperatures at the reset code. The same run printed the figures below.

| corner | vref_error_pct | extremum_error_c |
|---|---|---|
| tt | 0.040 | none, the prediction has 3 extrema and ngspice 4 |
| ss_cold | 0.041 | none, the prediction has 3 extrema and ngspice 2 |
| ff_hot | 0.034 | 3.3 |
| sf_hot_low | 0.031 | 0, no extremum in either |
| fs_cold_high | 0.037 | 0.9 |

model_vref holds at every corner. model_extremum has no value at tt and ss_cold. The curve at tt spans 0.67 mV from -40 C to 125 C, and the model's error in shape is 0.3 mV to 0.7 mV, so extrema of a few tens of microvolts appear on one side only. At tt ngspice shows a dip of 40 uV at 120 C that the model lacks, and at ss_cold the model shows a maximum at 99.7 C that ngspice lacks. The row stays open in signoff/pending.

## 5 Loop

The stab bench breaks the regulation loop at NM10's gate with vref loaded by 1 pF and keeps the closed loop's DC point (doc/core.md section 10). The loop carries 5 cap_cmim units of C1 on g, which the sizer chose from its loop model. The sign-off run of section 4 printed the figures below, at each corner's own supply and temperature and the reset code. The model's figures come from the [sizing.checks] table of the design file.

| corner | phase margin | gain margin | unity-gain frequency | loop gain at 1 Hz | model PM, GM |
|---|---|---|---|---|---|
| tt | 71.3 deg | 36.9 dB | 542 kHz | 70.7 dB | 63.6 deg, 18.2 dB |
| ss_cold | 71.2 deg | 36.7 dB | 496 kHz | 63.5 dB | 65.8 deg, 19.0 dB |
| ff_hot | 71.5 deg | 36.5 dB | 595 kHz | 70.5 dB | 60.4 deg, 17.0 dB |
| sf_hot_low | 70.3 deg | 35.2 dB | 578 kHz | 55.7 dB | 60.4 deg, 17.0 dB |
| fs_cold_high | 72.2 deg | 37.9 dB | 506 kHz | 75.8 dB | 65.9 deg, 19.1 dB |

Both rows, at least 45 degrees and 10 dB, hold on the schematic at every corner. The gain margin is about 36 dB against about 22 dB before the repair of the compensation, since NM17 no longer sits between vref and F. The model books the non-dominant poles of that earlier design, so its gain margin lies well under the bench's. Two planted loops fail the bench (tests/test_stab.py). With the cascode NM7's gate on g the loop is of positive sense, and the bench prints no margin (signoff's fault cascode_on_g). With the amplifier's inputs swapped the DC point latches far from the target, and the bench voids the run. NM11's gate on g, the fault of review CR3 on the first schematic, closes no loop through the repaired core and is no longer caught (section 9).

## 6 Start-up

The start-up bench ramps the supply from zero state and counts the settling of Vref into 1 % of the final value of an .op at the end supply (doc/core.md section 8). The sign-off run of section 4 printed the figures below.

| corner | 1 us ramp, from its end | 1 ms ramp, from its end |
|---|---|---|
| tt | 1.14 us | 0 us |
| ss_cold | 2.32 us | 0 us |
| ff_hot | 1.31 us | 0 us |
| sf_hot_low | 2.59 us | 0 us |
| fs_cold_high | 1.75 us | 0 us |

Both rows, at most 1000 us, and the stretch row of 100 us hold on the schematic at every corner. On the slow ramp the core settles while the supply still rises, so the bench prints 0. Without the injector PM5 the core stays dead and the bench voids both ramps (tests/test_startup.py, and the signoff faults startup_injector_removed and startup_injector_removed_slow).

Every part carries mismatch, so both rows must hold for every draw. `make startup-mismatch` (tests/startup_mismatch.py) runs the same deck over 24 samples at ss_cold and 8 at sf_hot_low, with seeds 1 to 24 and 1 to 8. Each sample runs on its corner's own mismatch sections of the kit, mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch and hbt_wcs_mismatch at ss_cold. A sample fails when Vref ends outside 1 % of its own .op on either ramp, or when a settle time passes 1000 us. The run stays outside CI, since its 32 samples take about 17 minutes of CPU time and CI has no time left for them (doc/ci-budget.md section 9). A run on the working tree of commit 94ddfd8, on 7 workers in 2 min 42 s, passed all 64 cases. The table lists its settle times.

| corner | samples that start on both ramps | 1 us ramp, from its end | 1 ms ramp, from its end |
|---|---|---|---|
| ss_cold | 24 of 24 | 2.22 us to 2.38 us | 0 us in every sample |
| sf_hot_low | 8 of 8 | 2.46 us to 2.62 us | 0 us in 7 samples, 5.88 us in one |

`make startup-study` ran the bench's deck with ramps of 1 us, 10 us, 100 us and 1 ms at every corner on commit 94ddfd8 (reports/startup-study.md). 18 of the 20 ramps settled, the longest 2.59 us after a 1 us ramp at sf_hot_low. At ss_cold the 10 us ramp stopped at 6.4 us with "timestep too small" at node dn, and the 100 us ramp at 43.5 us at node g. A maximum step of a 300th or a 1000th of the ramp ran both to their end, and so did 100 segments of the ramp and reltol 1e-3 or 1e-5. In a scratch run that is not committed, the same netlist with 6 units of C1 instead of 5 ran the 10 us ramp to its end, so the place where the step collapses moves with small changes. No device has been found (review CR13). A user's deck that ramps this block's supply should therefore give its transient a maximum step of at most a 300th of the ramp, with Gear integration and reltol 1e-4 as the bench does.

## 7 One operating point

`hoptrim crossings` (`make crossings`) opens the loop at NM10's gate, sweeps that gate from 0 V to vdd and back in 1 mV steps, and counts the crossings of the amplifier's output with the swept gate (doc/core.md section 9). `make crossings JOBS=2` on the working tree of commit 94ddfd8 found exactly one crossing at every corner and supply, with the up and down sweeps in agreement. The table lists the crossings.

| corner | vdd | gate at the crossing | vref there |
|---|---|---|---|
| tt, 27 C | 2.7 V | 2.1323 V | 1.1825 V |
| tt, 27 C | 3.6 V | 2.1284 V | 1.1831 V |
| ss_cold, -40 C | 2.7 V | 2.2162 V | 1.1869 V |
| ss_cold, -40 C | 3.6 V | 2.2117 V | 1.1872 V |
| ff_hot, 125 C | 2.7 V | 2.0282 V | 1.1788 V |
| ff_hot, 125 C | 3.6 V | 2.0244 V | 1.1795 V |
| sf_hot_low, 125 C | 2.7 V | 2.1371 V | 1.1984 V |
| sf_hot_low, 125 C | 3.6 V | 2.1328 V | 1.1989 V |
| fs_cold_high, -40 C | 2.7 V | 2.1177 V | 1.1747 V |
| fs_cold_high, -40 C | 3.6 V | 2.1134 V | 1.1750 V |

The analysis counts DC crossings with g forced, so it cannot see a state that only a transient holds, such as a start-up that cycles without reaching the operating point. The start-up bench and `make startup-mismatch` cover that (section 6). A copy of the first schematic's bias, with NM17's gate on vref, PM6 and PM12 on the ICTAT mirror and NM11's gate on g, fails the same analysis with two branches of v(g), the second state of review finding CR1 (tests/test_crossings.py).

## 8 Convergence study

`make study-op` ran the .op with the benches' procedure over 225 corner points and 50 mismatch points at commit b18de4f (reports/study-op.md), on the design before the repair of the compensation. It was not run again on the repaired design. A point whose first .op fails runs once more with OP_RETRY, the same procedure after `option gminfactor=3` (doc/core.md section 9). The table lists its summary.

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

The tc, trim and model benches run every .op through the same second attempt, and each run prints the points that took it. In the run of section 4 all 45 tc runs gave their figures, and no point of the tc, trim or model benches took the second attempt. The re-reading of the reset code after each tc sweep agreed with the first reading to 0 uV in all 45 runs.

Every point of hoptrim.spice.run_points now runs at reltol 1e-4, the line OP_TOLERANCE, set after the point's reset. At the default of 1e-3 one point of an earlier run (sample 24, 120 C, codes 10 and 5) converged with 4.4 mV across the 35 ohm head of one rppd strip of R5 at an unchanged current, which put Vref 3.9 mV high. At 1e-4 the same deck gave the true value at that point and moved the other 35 points by less than 2 uV, in 44 s against 49 s. The plain op deck keeps the default, since at 1e-4 one of its points at ss_cold and 3.6 V failed.

A chip's deck that simulates this block should run its .op with `option reltol=1e-4` and `optran 0 1 0 0 10u 0` before `op`, and run a failed point once more after `option gminfactor=3`. ngspice's default procedure fails at some points where these two pass, and its transient fallback ran for minutes at one point (doc/core.md section 9).

## 9 Known faults and open items

The table lists what this draft does not meet or has not run.

| item | state |
|---|---|
| PSRR at 1 kHz | fails the specification's 60 dB on the schematic at sf_hot_low (2.7 V, 125 C), and by more at the higher magnitude codes; no bench of the project measures it yet |
| least VCE of Q1 and Q2 | 0.213 V at ff_hot and 0.232 V at sf_hot_low at 125 C, under the 0.35 V of review CR4 (section 4) |
| model extremum | no value at tt and ss_cold, since extrema of a few tens of microvolts appear on one side only (section 4) |
| sizer objective | the solve minimises the untrimmed box TC at tt; the trimmed TC at every corner is measured by the benches but is not yet the solve's objective (issue 21, item 5) |
| share of each term in the corner spread | not computed |
| trim check and convergence study | reports/trim.md and reports/study-op.md belong to the design before the repair and were not run again |
| NM11's gate on g | the fault of review CR3 closes no loop in the repaired core, so tests/test_stab.py keeps it as a listed miss, and the fault cascode_on_g stands for CR3 in signoff |
| beta_mirror_doubled | signoff reports that tc_typical fails without the fault too, so the fault catches nothing; not yet explained |
| 10 us and 100 us supply ramps at ss_cold | stop the transient at 6.4 us and 43.5 us under the bench's settings, run with a maximum step of a 300th of the ramp; no device found (section 6) |
| layout | only npn_array and rstring are laid out |

## 10 Trim

A part is trimmed from two readings of Vref at the reset code, at 27 C and at 85 C. On a tester the steps are the following.

1. Hold trim_mag at 8 and trim_curv at 4, and read Vref at 27 C and at 85 C.
2. Write the readings into a CSV file with the header `part,vref_27c_v,vref_85c_v`, one row per part.
3. Run `hoptrim trim readings.csv --out table.csv`. The command writes one row per trimmed part and exits non-zero, with the reason, for each part it refuses.
4. Program the codes of the table's columns mag_code and curv_code.

The trim fits two errors of the part to its readings with the typical model, a PTAT gain error and an error of NM17's current, and picks the code pair of least predicted box TC whose predicted Vref at 27 C lies within 0.4 % of 1.183 V. doc/core.md section 11 gives the model, the window and the tie rule. The trim table lists both readings, the codes, the predicted Vref at 27 C, the predicted box TC and extrema, and the two fitted errors.

The trim bench runs an .op at all 16 magnitude codes at 27 C and at all 8 curvature codes at 125 C. The curvature sweep runs hot, since Q5 conducts on the hot side and every curvature code gives the same Vref where it is off (review CR12). A larger curvature code raises Vref at 125 C. The run of section 4 printed the figures below, the least step of each sweep in units of its average step and the average steps.

| corner | magnitude least step | magnitude step | curvature least step | curvature step | curvature least step |
|---|---|---|---|---|---|
| tt | 0.990 LSB | 6.33 mV | 1.000 LSB | 0.268 mV | 0.268 mV |
| ss_cold | 0.988 LSB | 6.33 mV | 1.000 LSB | 0.158 mV | 0.158 mV |
| ff_hot | 0.991 LSB | 6.33 mV | 1.000 LSB | 0.452 mV | 0.452 mV |
| sf_hot_low | 0.988 LSB | 6.33 mV | 1.000 LSB | 0.206 mV | 0.206 mV |
| fs_cold_high | 0.991 LSB | 6.33 mV | 1.000 LSB | 0.362 mV | 0.362 mV |

Both rows, at least 0.5 LSB, hold on the schematic at every corner. The least magnitude step is 0.99 of the average, about 0.54 % of Vref. Each curvature code adds one unit of PM15 to alpha, so the curvature steps are equal, and the least, 0.158 mV at ss_cold, lies above the 0.1 mV of architecture section 7.1. With trim_mag bits 0 and 1 swapped the magnitude sweep gives -1.01 LSB and signoff's fault trim_bits_swapped is caught. tests/test_trim_bench.py holds a sweep with two curvature bits swapped.

studies/compensation/oracle.py sets the trim's picks beside the model's code oracle, the code pair of least predicted box TC among all 128 whose predicted Vref at 27 C lies within 0.5 % of the target (reports/code-oracle.md, at commit 93e9628). Each pick comes from the two readings that the corner's model predicts at the reset code. The table gives the model's figures, which are predictions and not simulations.

| corner | pick | pick's TC | oracle | oracle's TC |
|---|---|---|---|---|
| tt | 8, 4 | 3.69 ppm/C | 8, 4 | 3.69 ppm/C |
| ss_cold | 7, 7 | 7.67 ppm/C | 7, 7 | 7.67 ppm/C |
| ff_hot | 8, 4 | 7.81 ppm/C | 8, 3 | 7.79 ppm/C |
| sf_hot_low | 6, 7 | 5.89 ppm/C | 6, 7 | 5.89 ppm/C |
| fs_cold_high | 9, 4 | 6.46 ppm/C | 9, 4 | 6.46 ppm/C |

The pick equals the oracle at four corners and lies 0.02 ppm/C above it at ff_hot. On the schematic the tc bench picked the same codes at ss_cold, sf_hot_low and fs_cold_high, and 8, 3 at tt and ff_hot (section 4), since it trims from the simulated readings.

`make trim-check` holds the trim's picks to a brute-force search over all 128 code pairs in ngspice at ss_cold and in two mismatch samples at tt (reports/trim.md). It ran on the design before the repair and was not run again, so the figures below belong to that design. At ss_cold and in sample 2 the pick lies within 2 ppm/C of the best code whose simulated Vref lies within 0.5 % of the target. In sample 1 the pick (10, 2) gives 22.83 ppm/C against 20.05 ppm/C at the best code (9, 0), whose Vref lies 0.498 % low, and 20.73 ppm/C at the best code inside the trim's 0.4 % window. The model's Vref at 27 C lay within 0.06 % of ngspice at every code of the window in the three cases, inside the 0.1 % that the window books.
