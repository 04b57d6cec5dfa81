# bandgap datasheet (first draft)

## 1 Description

The bandgap block is a curvature-compensated reference for IHP SG13G2 at 2.7 V to 3.6 V. It is a Brokaw-type core with a source follower, an HBT amplifier with NMOS cascodes, the compensation current ICQ5 of the paper's section 2.3, a 4-bit magnitude trim and a 3-bit curvature trim. doc/core.md describes the circuit. This draft gives the sizes of the first solve and the first schematic runs. It is not a sign-off datasheet, since signoff has not passed and most rows are open (signoff/pending).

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

`hoptrim size bandgap` wrote designs/bandgap.toml at commit 14aa54c, in one run of about 10 minutes on one core. The table lists its main sizes.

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

The model's figures of the same run are listed below. They come from the [sizing] tables of the design file, and each is a prediction, not a simulation.

| figure | value | the sizer's bound |
|---|---|---|
| untrimmed Vref at tt, 27 C | 1.1731 V | 1.17 V to 1.28 V |
| box TC at tt, reset code | 27.6 ppm/C | objective, none |
| supply current at 27 C, ff_hot | 9.25 uA | 12 uA |
| PM8's VSD at ss_cold, 2.7 V | 0.46 V | at least 0.15 V |
| largest HBT VCE, estimated | 0.93 V | at most 1.4 V |
| sigma of Vref at 27 C | 12.2 mV | none, it sets the trim reach |
| trim reach below and above reset | 6.18 % and 5.44 % | the need, 4.87 % and 4.18 % |
| mean magnitude step | 0.77 % | at most 0.8 % |
| worst trim condition number | 12.4 | at most 30 |
| supply sensitivity at 125 C | 0.24 mV/V | at most 0.5 mV/V |

## 4 Results on the schematic

One whole `signoff run signoff/bandgap.toml` on the committed design, before commit 14aa54c and with the same netlists, ended SIGNOFF FAIL. The rows were then listed in signoff/pending. The op bench printed the figures below where its first .op converged. A run is void when any later .op of the same deck fails, so none of these values counts for its row.

| corner and point | vref_v | idd_ua | vce_max_v |
|---|---|---|---|
| tt, 3.3 V, 27 C | 1.1738 | 7.78 | void |
| fs_cold_high, 3.3 V, 27 C | 1.1799 | 7.76 | 0.958 |
| sf_hot_low, 3.3 V, 27 C | 1.1731 | 8.03 | void |
| ff_hot, 3.6 V | 1.1903 | 10.28 | 0.870 |
| fs_cold_high, 3.6 V | 1.1911 | 8.03 | 1.029 |
| sf_hot_low, 3.6 V | 1.1860 | 9.17 | 0.839 |

The same run gave these temperature figures at the reset code.

| bench | corner | figure |
|---|---|---|
| tc | sf_hot_low | 91.3 ppm/C, no extremum |
| tc | fs_cold_high | 71.8 ppm/C, minimum at 112.5 C |
| tc | 40 samples at tt | 19.9 ppm/C to 41.8 ppm/C, untrimmed |
| model | fs_cold_high | 0.28 % Vref error, 17.9 C extremum error against 15 C |

At tt the op bench's Vref lies 0.7 mV from the model's 1.1731 V.

## 5 Known faults and open items

The table lists what this draft does not meet.

| item | state |
|---|---|
| .op convergence | the first .op fails at tt and at several corners and codes. The failure moves when the netlist is perturbed, and no ngspice option tried fixed it (section 6) |
| untrimmed TC | 27.6 ppm/C in the model at tt, 20 ppm/C to 42 ppm/C over the 40 samples, against 15 ppm/C after trim |
| trim | the two-temperature trim is not built, so trim_error_pct is not printed |
| loop compensation | no capacitor on the amplifier output, since cap_cmim there made .op fail more often. The stability bench is a later step |
| layout | only npn_array and rstring are laid out |

## 6 Convergence study

The op points of the bring-up runs were taken at 7 corner and supply points and 5 trim codes, 35 in all. The first two variants ran without setting ngspice's thread count, and the rest ran one thread each. The decks and the runner were kept outside the repository. The table lists the variants and how many points failed.

| variant | failed points of 35 |
|---|---|
| hand sizes, four cap_cmim units on the amplifier output | 6 |
| hand sizes, no capacitor on the amplifier output | 0 |
| solved sizes, as committed | 4 |
| solved sizes, self-heating of every npn13G2 off (selft = 0) | 2 |
| solved sizes, C0 removed | 4 |
| solved sizes, R3 as 7 long strips | 5 |
| solved sizes, gmin of 1e-10 | 8 |
| solved sizes, optran 1 1 1 1u 2m 0 | 4 |
| solved sizes, optran with no Newton, gmin or source stepping | 35 |

The failing points differ from variant to variant, so no single element was shown to cause them. A convergence aid that holds at every corner, code and sample is the next step before any row can be measured.
