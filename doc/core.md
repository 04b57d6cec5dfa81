# Core realization of the bandgap

## 1 Choice

The core is the Brokaw-type realization of architecture section 2.3, the first of its three. Q1 (eight times Q2's units) and Q2 carry equal collector currents at the reset code. The junction difference sits on Q1's emitter resistor R8, and both emitter currents add in the shared emitter string R5 and R9. This is the reading that the paper's section 2.2 gives in words (dVBE on one resistor, equal currents in R6 and R7), and it keeps R6 = R7 as the architecture asks.

The two loop readings were set aside for the reasons below.

| realization | reason it was not chosen |
|---|---|
| composite connection, Q3 and Q4 ratioed like Q1 and Q2 | the amplifier pair's mismatch and base currents enter the PTAT voltage directly, and Q3 and Q4 would need n times the units and a second guard-ringed array |
| one junction difference at ratio n squared | Q1 at one eighth of Q2's current needs R6 and R7 in a ratio of 8, against R6 = R7, and its lower current density takes Q1 further below the card's measured VBE range |

## 2 Circuit

The table lists the core's devices and nodes. Node T is the source of the follower NM10, and the output vref is node T.

| device | from | to | role |
|---|---|---|---|
| NM10 | dn (drain), gate at the amplifier output | T (source) | source follower that feeds the core |
| PM13 | vdd to dn, diode, sense_units of the mirror unit | | carries NM10's current, the core's own, for the cascode bias and the compensation's gate feeds |
| R6 | T | X | collector load of Q1, a tapped segment for the magnitude trim |
| R7 | T | Y | collector load of Q2 |
| Q1, 8 q2_units instances | collector X, base B | emitter E1 | large side of the pair |
| Q2, q2_units instances | collector Y, base B | emitter E | small side of the pair |
| R8 | E1 | E | carries Q1's emitter current, holds the junction difference |
| R5 | E | F | upper part of the shared emitter string |
| R9 | F | vss | lower part of the shared string, into which ICQ5 flows |
| Rc (named R4 in the netlist) | B | E | across Q2's base-emitter junction, makes the gain G |
| B to T | wire | | the bases sit on the output |

The amplifier (Q3, Q4, R3, PM7 and PM8, with cascodes) holds X and Y equal and drives NM10's gate. Q4's base is on the tap of R6 at X and Q3's base is on Y. PM7 is the mirror's diode on Q3's collector, and NM10's gate is on Q4's collector. When vref rises above its balance point, Q2's current grows faster than Q1's, Y falls below X, and Q4 pulls NM10's gate down, so the loop is negative. The first draft of this note put Q3 on X, which made the loop positive (review case C1 in doc/design_review.rst).

Q1 and Q2 run with their collectors below their bases by the drop I R6. That drop divides the amplifier's input offset into the ratio r, so a drop of 40 mV gives Vref about 12 mV per mV of offset (review case C5). The sizer takes the drop as large as the base-collector forward bias allows at 125 C.

## 3 Equations

With base currents set to zero, r = I2/I1 the ratio of the collector currents (1 at the reset code) and nF(T) the emission coefficient, the loop B-E1-E and the nodes E and F give the equations below.

    I1     = nF VT ln(n r) / R8
    V(E)   = (R5 + R9) [(1 + r) I1 + VBE2/Rc] + R9 ICQ5
    vref   = VBE2 + V(E)
           = G VBE2 + (1 + r) nF VT ln(n r) (R5 + R9)/R8 + R9 ICQ5
    G      = 1 + (R5 + R9)/Rc

Only ICQ5 of the compensation returns to vss through R9. NM17's current flows from the mirror PM14 to vss and never in the string (review CR8). G comes from Rc alone. reports/derivation.md gives the node equations of the drawn circuit, NM10's current and NM17's gate voltage, and their reduction to the paper's total Vref.

## 4 Mapping onto the paper

With G = 1 (Rc open), nF = 1, r = 1, base currents zero and the compensation off, the drawn core gives vref = VBE2 + (2 VT ln n / R8)(R5 + R9). The paper's section 2.2 prints VBE2 + (2 VT ln n / R8)(R5 + R8 + R9). In a Brokaw cell R8 carries only Q1's current, so no realization carries both branch currents through R8. The paper's sum R5 + R8 + R9 is read as the whole resistance that carries both branch currents, which is R5 + R9 here. The mapping is therefore paper R5 to drawn R5 - R8, and paper R8 and R9 to drawn R8 and R9.

## 5 Trim

The magnitude trim moves the amplifier's X input along a divider. R6 is drawn as its upper part (r6a to r6m) and a short trim segment (r6m to r6b, the collector of Q1). A divider of 15 equal strips spans the segment, with the taps tap0 at r6m and tap15 at r6b. A binary tree of 30 NMOS switches connects tap number trim_mag to Q4's base xt, and an inverter on each bit drives the other half of each pair. The input draws only Q4's base current, so no switch carries a branch current. The divider in parallel makes the segment's effective value segment x 15/(segment + 15) strips, so one code moves R6eff by a fifteenth of that, which is a finer step than one strip. A larger code takes a tap further from vref, makes R6eff larger and raises Vref. This departs from the wording of architecture section 2.5 (a tapped segment between R8 and R9), because a tap there would carry a branch current.

The curvature trim is on alpha through PM15. PM15 has fixed units and three binary groups of 1, 2 and 4 units. A group is switched by its gate, which a PMOS pass device joins to the mirror line p14 when the bit is high, and a PMOS pull-up holds at vdd when the bit is low. A larger trim_curv gives a larger alpha, more ICQ5 above T1 and a higher Vref at 125 C. Section 7 gives the reason for alpha rather than beta.

## 6 Amplifier, follower and cascode bias

The table lists the amplifier and its bias.

| device | connection | role |
|---|---|---|
| Q3, Q4 | bases on Y and xt, emitters on et | the input pair, pair_units instances each |
| R3 | et to vss | the tail, no separate bias current, shared with Q10 of the start-up (section 8) |
| NM7, NM8 | gates on vc, on the collectors of Q3 and Q4 | cascodes that hold VCE of the pair below 1.3 V at every supply |
| PM7, PM8 | mirror load, PM8's drain is node g | the load, long channel for output resistance |
| C1 | miller_units of cap_cmim from g to vss, each with its PLUS pin on vss | the dominant pole of the loop |
| NM9 | diode from vc to vref | the cascode gate, one VGS above vref |
| PM12 | bias_units of the mirror unit, gate on dn, into vc | NM9's current, a copy of NM10's |
| NM10 | drain vdd, gate g, source vref | the source follower that feeds the core |

C1 sets the loop's dominant pole, and section 10 gives its sizing. Every unit has its PLUS pin on vss. The kit's cap_cmim ties an internal node to PLUS through 55 mohm, and with PLUS on g, a node of a few pS, four units made the .op fail at 6 of 35 corner and code points of the bring-up runs (kit notes, section 3). With PLUS on vss that node hangs on the reference node instead. The kit's model file names PLUS the top plate, so the bottom plate and its substrate capacitance sit on g, where they add to C1.

NM9's current comes from PM12, which mirrors PM13 and so NM10's own current. It flows only while the follower feeds the core, and it returns into vref, so it adds nothing to the supply current. NM10's drain sits one PMOS VSG below vdd, which the sizer holds against NM10's saturation at ss_cold and 2.7 V.

PMOS cascodes on PM7 and PM8 do not fit under 2.7 V at ss and -40 C, where NM10's gate sits about 2.3 V above vss (kit notes, section 1). PM7 and PM8 use a long channel instead, and the supply sensitivity that their conductance gives is a constraint of the sizer (architecture 2.3).

## 7 Curvature compensation

### 7.1 Circuit

The table lists the compensation as drawn. No current of the compensation other than ICQ5 flows in R5, R8 or R9 (review CR8).

| device | connection | role |
|---|---|---|
| PM20 | rd_feed_units of the mirror unit, gate on dn, drain p17 | feeds Rd and Q9 from a copy of NM10's current |
| Rd | rd_units rppd strips from p17 to vss | makes NM17's gate voltage, a PTAT voltage |
| Q9 | q9_units emitters, diode from p17 to vss | clamps p17 above T1, which bounds ICQ5 at 125 C |
| NM17 | gate p17, source vss, drain d17 | I17, a current that grows steeply with temperature |
| NM11 | gate vc, source d17, drain p14 | cascode that holds NM17's drain near vref |
| PM14 | diode on p14, pm14_units | the mirror's input |
| PM15 | pm15_units fixed units and the switched units of trim_curv, drain k | alpha I17, alpha = (pm15_units + code)/pm14_units |
| PM16 | pm16_units, drain g7 | beta I17, beta fixed |
| PM19 | q8_feed_units of the mirror unit, gate on dn, drain q8 | feeds Q8 from a copy of NM10's current |
| Q8 | q8_units emitters, diode from q8 to vss | NM18's gate, a CTAT voltage |
| Q7 | one unit, diode on g7 | Q6's base |
| Q6 | m_ratio units, collector k, base g7, emitter d18 | holds NM18's drain at the VBE step between Q7 and Q6 |
| NM18 | gate q8, drain d18, source vss | INM18 |
| Q5 | diode from k to F | carries ICQ5 = alpha I17 - INM18 into R9 where that is positive |

### 7.2 Operation

Vref is the first-order term of section 3 plus ICQ5 R9. Below the crossover T1, NM18 can sink more than alpha I17, so Q6 saturates, node k sits near vss and Q5 is off. Above T1, I17 has grown faster than INM18 and the difference flows through Q5 into R9, which raises the hot end of Vref. Q5 therefore conducts on the hot side of T1, which architecture section 2.4 allows. The sizer holds T1 inside 39 C to 73 C at every corner, the two trim temperatures moved in by 3 sigma of T1, so the curvature code moves the 85 C reading and not the 27 C one (review findings CR5 and DR3).

NM17 and NM18 both have their sources on vss and both run in weak inversion, so a threshold shift of the MOS corner scales both currents alike and moves T1 only through the slope factor. Their gate voltages move apart by about 3 mV/K, the PTAT rise of p17 against the CTAT fall of q8, so a few millivolts of threshold difference move T1 by a few kelvin. Issue 21 named a CTAT voltage for NM17's gate. With both gates on one VBE (trial a0 of reports/compensation-study.md) the ratio of INM18 to I17 rose with temperature, so Q5 conducted below T1, and T1 ran from 14.6 C at ss_cold to 101.7 C at ff_hot. A gate pair whose voltages move together keeps the crossing at a fixed inversion level, where the corner's threshold shift acts as a temperature change. The PTAT gate on NM17 turns the sense and steepens the difference, and in the study's trial p10 T1 stayed between 50.3 C and 61.5 C over the five corners, with a sigma of 3.7 K over 20 mismatch samples at tt.

The curvature trim switches units of alpha and not of beta as architecture section 2.5 states. With beta acting through NM18's drain voltage alone, a code moved INM18 by a few percent of itself and the reading by less than 0.03 mV at ss_cold (trial p9). A unit of alpha moves Q5's current by I17/pm14_units directly. A larger trim_curv gives a larger alpha, more ICQ5 and a higher Vref at 125 C.

In the zero state NM10 carries no current, so PM19 and PM20 give none, p17 and q8 stay at vss, and NM17 and NM18 are off. No bias of the core comes from the compensation (review CR1).

## 8 Start-up

The start-up keeps node a low while the core is off, so that PM5 injects current into NM10's gate. It releases on the amplifier's tail, which flows only once the core's collector nodes Y and Xt sit a VBE above the tail node et. The table lists its devices.

| device | connection | role |
|---|---|---|
| NM1 | pulldown_devices long NMOS in series, gates on vdd, from a to vss | a weak pull-down of node a |
| C0 | a to vss, cap_cmim | holds a low while vdd ramps |
| PM5 | source vdd, gate a, drain g | injects current into NM10's gate while a is low |
| PM6 | release_units copies of the load PM7, gate on d3 | pulls a up with Q3's share of the tail |
| Q10 | q10_units npn13G2 beside Q4, base on xt, emitter on et | takes a share of the tail with Q4 |
| NM12 | gate on vc, Q10's cascode | holds Q10's VCE below 1.3 V, as NM8 does for Q4 |
| PM22 | one load unit, diode on Q10's cascoded collector | carries Q10's current |
| PM23 | q10_copy_units copies of PM22, drains on a | pulls a up with Q10's current |

Q3, Q4 and Q10 share the tail by their units, 16, 16 and 1. At the operating point PM7 carries 16 of the 33 parts, PM6 twice that and PM23 two parts. When vref stands above its balance, the amplifier leans wholly to Q4, and PM7 and PM6 carry nothing. Q10 then carries a 17th of the tail and PM23 holds node a high, so PM5 is off and cannot hold g against Q4's pull-down. With the loop opened, the crossings analysis finds one operating point at every corner and supply (doc/bandgap-datasheet.md section 7).

No part of the release copies NM10's current. With Rc drawn from vref to E, NM10 feeds Rc, R5 and R9 while Q1 and Q2 are off, so a copy of its current flows in the dead state. Rc's current lifts E while the core is off, so Q3 and Q4 can conduct a little before Q1 and Q2 do, and the tail in the dead state is small but not zero. Each copy of Q10 adds a 33rd of that tail to the dead state's release, against the weak pull-down, so the two copies add 2 parts to PM6's 32. No bias of the core is taken from NM17's current. PM12 and the cascode gate vc follow NM10's current, and the release follows the amplifier's tail.

The start-up bench (benches/startup.sp) ramps the supply from zero state in 1 us and in 1 ms, with the trim inputs on the same ramp, and takes the final value from an .op of the same deck at the end supply. A settle time counts to the last sample outside 1 % of that value, from the ramp's end, and is 0 when the core settles before the ramp ends. A ramp whose Vref at the window's end lies outside the band, or more than 10 % from the design's target, prints no figure and fails the run. `make startup-mismatch` runs the same deck over mismatch samples at ss_cold and sf_hot_low, on each corner's own mismatch sections of the kit, and fails a sample whose Vref ends outside the band of its own .op on either ramp. doc/bandgap-datasheet.md section 6 gives both runs' figures. Without PM5 the core stays dead and both ramps fail.

The ramp is drawn as 50 straight segments, whose corners are breakpoints that keep ngspice's steps short while the supply rises. As one segment with 0.1 us steps, the 1 us ramp stopped at 145 ns with "timestep too small" at Q5, and at Q6 when Q5's self-heating was off in a scratch run. Nodes k and d18 carry no DC current until ICTAT flows, and capacitance alone moves them then. After the ramp, the default trapezoidal rule with reltol 1e-3 stopped at Q1 at ff_hot and sf_hot_low, and at Q5 at ss_cold, where p14's fall at the core's start pulls k and d18 below vss through PM15's and PM16's gate-drain capacitance. Each npn13G2's self-heating node has a time constant of about 5 ns against steps of microseconds. With Gear integration and reltol 1e-4 every corner ran. The model and the circuit are unchanged by these bench settings.

The pull-down sets the standing current of the start-up after start. One ngspice run of its 16 devices (0.3 um by 50 um) gave 0.22 uA at mos_ff, 3.6 V and -40 C and 0.13 uA at mos_tt, 3.3 V and 27 C, and the sizer books 0.25 uA. The sizer gives PM6 enough units to source twice that at the least share of Q3 in the tail of any corner. Q10's unit and its two copies are fixed choices of the sizer. The paper's start-up of section 2.1 uses NM1 to NM6, R1 and R2, and its figure survives only as device names. Its text has NM6 pull node A low as the reference voltage rises. The drawn start-up keeps the roles of injector, release and hold capacitor, and releases on the amplifier's tail instead of on the reference voltage.

## 9 One operating point

The circuit has one DC operating point at every corner and supply when the analysis of the opened loop finds one crossing. `hoptrim crossings` opens the loop at NM10's gate, sweeps that gate from 0 V to vdd and counts the crossings of the amplifier's output with it. doc/bandgap-datasheet.md gives the result with the run that made it.

Every bench runs the operating point with the same procedure, the line OP_SOLVER of hoptrim/spice.py. It skips ngspice's direct Newton step from the all-zero guess and starts with dynamic gmin stepping. In the failing runs the direct step ended with NaN in every node voltage, next to the self-heating network's message "The temperature limiting function received NaN", and the gmin stepping that followed did not recover. In a scratch run of the op bench's 25 corner and code points on this netlist, the default procedure failed at sf_hot_low with codes 0 and 0 after 67 s and with codes 0 and 7 after 288 s, each through gmin stepping, source stepping and the transient fallback. Without the direct step all 25 points converged by dynamic gmin stepping, in 0.8 s to 2.7 s each. Source stepping failed in every failed run that was read and took minutes, so the procedure leaves it out. The transient fallback is off as well. Inside a .control block ngspice runs it with delmin = 0, and at one point of the crossings analysis it ran for 12 minutes. While the loop has no compensation it cannot settle, and with compensation it could end on a state that still moves. A point that fails therefore ends its run with an error after the gmin stepping, in about 20 s. No nodeset or element is added for the solver, and the HBT self-heating stays on.

The failures that remain are rare and fall at 2.7 V. Scratch counts of fresh .op runs over the five corners, -40 C to 124 C in 2 C steps and codes 0,0 and 8,4 (1660 points each, from a scratch script that is not committed) gave the results below. 13 of the 14 failures were at 2.7 V. Each failing log holds the self-heating network's NaN message and singular matrices on strip nodes of R3 and the string, with vref and the string's nodes at hundreds of volts in the last Newton iterate.

| netlist and procedure | points | failed |
|---|---|---|
| no C1, OP_SOLVER | 1660 | 6 |
| no C1, C0 with its PLUS pin on vss | 1660 | 4 |
| no C1, a nodeset of vref at 1.17 V | 1660 | 4 |
| 5 units of C1, OP_SOLVER, 2.7 V only, 1 C steps | 1660 | 4 |
| 5 units of C1, OP_SOLVER, 2.7 V only, 1 C steps, self-heating off in every npn13G2 | 1660 | 2 |
| 5 units of C1, ngspice's transient fallback with a 20 us supply ramp, 2.7 V only | 830 | 1, stopped after 21 minutes |

Neither the hold capacitor's orientation, nor a nodeset on the port vref, nor switching off the self-heating of every HBT changed the count beyond chance. The self-heating off is a diagnosis only, since the layout's netlist keeps the kit's default. Without it the NaN message is gone, and in a failing log the last iterate holds g, the amplifier's high-impedance output, at 88 V. ngspice's transient fallback rescued three of the four failing points, in 85 s to 135 s each, but at ff_hot, 84 C, codes 0 and 0 it ran for 21 minutes until it was stopped, so a failure would no longer end in a bounded time. A plain transient of the same point with the start-up bench's ramp and options settled at vref 1.105 V in 6 s, and an .op that followed it in the same run failed again. The procedure therefore stays as it is, and no device has been found.

Scratch runs on the netlist of commit f995dd6, the design of the whole-unit descent, found where the procedure fails but no device that causes it. Two points fail every time they are run, ss_cold at 26 C to 28 C, 2.7 V and codes 8 and 4, and sf_hot_low at -10 C and -30 C, 2.7 V and the reset code. Sweeping ngspice's gshunt at the first point traces the path that gmin stepping follows. With large shunts on every node the core is off, with vref at 0.50 V and the amplifier's tail near 10 uV at 1e-7 S. The start-up sees the follower's current there and stays released. That off branch ends at a turning point near 6.28e-8 S, where the solution jumps to the working branch. Dynamic gmin stepping passes the turning point or not depending on where its steps land, and at the failing points a step falls short and the stepping closes onto it.

Every cut that was tried made both failing points converge. The cuts were self-heating off in any group of HBTs, R3 or the string as one ideal resistor, no C1 or no hold capacitor, the loop opened at the follower's gate, the KLU solver and a gmin factor of 3. Two of them leave the circuit's equations as they are, self-heating off in the dummies, whose terminals all sit on vss, and the KLU solver. Temperature scans at the two corners were run for five of the cuts. Self-heating off in the dummies, the KLU solver and R3 as one ideal resistor moved the failures to other temperatures. Self-heating off everywhere and the gmin factor of 3 gave no failure in the scans, but the first fails elsewhere in the table above and the second in the counts below. A .dc sweep of temperature from a converged neighbour converged at every failing point without gmin stepping. The counts below ran over the five corners from -40 C to 125 C in 1 C steps at 2.7 V, codes 0,0 and 8,4, on the same netlist.

| procedure | points | failed |
|---|---|---|
| OP_SOLVER | 1660 | 8 |
| OP_SOLVER with option gminfactor=3 | 1660 | 5, none of them among the 8 |

No point failed under both step sequences. The benches and the study that hoptrim drives therefore give a failed point one bounded second attempt, OP_RETRY of hoptrim/spice.py, which is OP_SOLVER after `option gminfactor=3`. hoptrim.spice.run_points echoes a marker before and after each point's .op, so the ngspice log tells which point an error line belongs to, and the failed op's leftover plot is never read. The failed points run once more in a second deck of their own, with the same netlist, sections and seed. A point that fails twice fails the run, and each run prints the points that took the second attempt. The second attempt changes the sequence of gmin steps and not the circuit. The convergence study at b18de4f converged at 275 of 275 points, one of them (ss_cold, 27 C, 2.7 V, codes 8 and 4) only at the second attempt (reports/study-op.md). The plain decks that signoff runs directly (op, startup and stab) keep one attempt, since signoff voids a run whose log holds an error line.

Every point that hoptrim.spice.run_points runs sets reltol to 1e-4 after its reset, the line OP_TOLERANCE. On the repaired design one .op of a tc sweep (tt sample 24, 120 C) converged at the default reltol with 4.4 mV across the 35 ohm head of one rppd strip of R5 at an unchanged current, which put Vref 3.9 mV high and the sample's TC at 22 ppm/C. At 1e-4 the point gave the true value, and the other points of the deck moved by less than 2 uV. The plain op deck keeps the default, since at 1e-4 one of its points failed at ss_cold and 3.6 V.

The turning point also suggests a circuit cause. On the shunt-loaded path the follower carries current while the core is off, and a start-up that watched the core's own branch current might remove the off branch. That was not tried.

A .dc sweep of temperature solves a fresh operating point at its first point, and in the runs of this netlist it failed there at fs_cold_high and in some samples where a fresh .op at the same temperature converged. The tc and model benches therefore run one fresh .op per temperature.

## 10 Loop and compensation

The regulation loop is broken at NM10's gate, as the specification's rows loop_phase_margin and loop_gain_margin ask. From the gate, NM10 follows onto vref with gain a_f. The core turns a change of vref into a difference between Q4's base Xt and Q3's base Y with the factor beta_c. The pair turns that difference into a current gm4 (Xt - Y) into node g, where the mirror PM7 and PM8 and the cascodes leave a high resistance. Node g is the loop's dominant pole.

    T(s)    = gm4 beta_c a_f / (s C_g)  x  (parasitic poles)
    f_u     = gm4 beta_c a_f / (2 pi C_g)
    beta_c  = (gm2 R7 - q1 R6t) / [1 + (R5 + R9) K]
    q1      = gm1 / (1 + gm1 R8),   K = gm2 + q1 + 1/Rc
    a_f     = gm10 / (gm10 + g_core)

Here gm1 and gm2 are Q1's and Q2's transconductances and R6t is R6 down to the magnitude tap. NM17's gate hangs on a copy of NM10's current and its drain current leaves the string, so it adds no path inside the loop. The first schematic had NM17 between vref and F, which lowered beta_c by about a fifth at tt. hoptrim/loop.py holds the equations, and hoptrim/size.py evaluates them at each corner from the model's operating point.

The table lists the loop's nodes.

| node | what sets it | role |
|---|---|---|
| g | PM8 and NM8's output resistance, C1, NM10's gate | dominant pole |
| vref | gm10 against 1 pF, the bases of Q1 and Q2 | non-dominant pole |
| X and Y | R6 and R7 against the collector capacitance of Q1 (64 units) and Q2 | non-dominant poles |
| d3 | PM7's transconductance against the gates of PM7 and PM8 | mirror pole and zero |

The model does not compute the non-dominant poles. It books two equal poles at 2.75 MHz, the frequency where the stab bench's phase passed -180 degrees at tt with 8 units of C1, and g's own capacitance as 0.15 pF. With two equal poles at f_p, the phase margin is 90 degrees less twice atan(f_c / f_p) at the crossing f_c, and the gain margin is 20 log(2 f_p / f_u).

C1 is a shunt capacitance from g to vss. The follower has unity gain, so a Miller capacitance across it would split no poles, and a shunt capacitance has no right-half-plane zero to null. The sizer takes the least count of cap_cmim units (10 um by 10 um, 0.152 pF at cap_typ) for which the model gives at least 60 degrees and 16 dB at every corner, 15 degrees and 6 dB over the specification. For the committed design that is 5 units, bound by sf_hot_low.

The table compares the model with the stab bench's method at tt with 0 to 12 units of C1, on the design that the whole-unit descent later replaced. The bench figures come from scratch runs of the same injection on build/netlist/bandgap.spice at the commit that added C1. doc/bandgap-datasheet.md section 5 compares the model with the bench at every corner on the present design.

| C1 units | model f_u (kHz) | bench f_u (kHz) | model PM (deg) | bench PM (deg) | model GM (dB) | bench GM (dB) |
|---|---|---|---|---|---|---|
| 2 | 1093 | 1049 | 51.1 | 54.7 | 14.0 | 14.3 |
| 4 | 655 | 607 | 64.5 | 70.3 | 18.5 | 19.9 |
| 8 | 363 | 321 | 75.2 | 80.0 | 23.6 | 25.8 |
| 12 | 251 | 217 | 79.6 | 83.4 | 26.8 | 29.2 |

The model's unity-gain frequency lies 4 % to 16 % above the bench's, and its margins lie below the bench's, so the sizing errs on the side of margin. Without C1 the bench gave -20.7 degrees of phase margin at 2.88 MHz, which is the oscillation the first schematic showed.

The stab bench (benches/stab.py with the deck benches/stab.sp) opens the netlist at NM10's gate as `hoptrim crossings` does, with the closed loop's DC point kept by a 0 V source from g to the gate. Middlebrook's double injection, a voltage through that source and then a current into the gate, gives the return ratio T from 1 Hz to 10 GHz. The bench prints pm_deg, gm_db, ugf_khz and dc_gain_db. It prints no margin, and fails, when T at 1 Hz is not near a positive real number (a loop of positive sense), when the gain never falls through unity or the phase never reaches -180 degrees, and when vref at the DC point lies more than 10 % from the design's target. doc/bandgap-datasheet.md gives its results at the five corners.

## 11 Trim of a part

A part is trimmed from two readings of Vref at the reset code (8, 4), at 27 C and at 85 C, as a tester takes them. `hoptrim trim` (hoptrim/trim.py) knows those two readings, the reset code and designs/bandgap.toml. It knows nothing of the part's corner or mismatch, so equal readings give equal codes at any corner.

The part is the typical model of hoptrim/predict.py with two errors of its own. The table lists them.

| error | how the model applies it | reference step |
|---|---|---|
| PTAT gain error | R8 divided by (1 + error), so Q1's current, the PTAT drop on R5 and R9, NM10's current and NM17's gate move together | 1 % |
| curvature error | NM17's drawn current multiplied by (1 + error), so I17, alpha I17, beta I17, ICQ5 and T1 move together | 10 % |

Architecture section 6 names the second error the curvature error. NM17 runs in weak inversion, so the MOS corner and NM17's mismatch act on I17 as a factor, which moves ICQ5 and T1 together. The first schematic returned ICTAT through R9, and there an error of alpha alone could not reach the corner parts (review CR8).

The fit solves the two readings for the two errors by Newton steps, with the sensitivities taken over a tenth of each reference step. It stops when both readings agree within 0.1 uV, and fails after 30 steps or outside 20 % of gain error and 90 % of current error. The readings separate the errors only when the smallest singular value of the sensitivity matrix, in volts per reference step, is at least 0.1 mV, the measurement resolution of architecture section 2.4. The test is made at every step and again at the solution. The curvature code must then move one of the two readings by 0.1 mV between codes 0 and 7 at the reset magnitude code. A part whose Q5 is off at both temperatures fails there (review DR3).

The model carries ICQ5 at every temperature. A part whose T1 lies below 27 C therefore has the curvature code in both readings and in its prediction (review CR11). In the committed design Q5 is off at 27 C and conducts at 85 C at every corner in the model, with T1 at 54.6 C to 61.4 C at the reset code (`hoptrim predict` at commit 8c5cf53).

The search predicts Vref at 27 C at all 128 code pairs. A pair counts when that prediction lies within the window around [target] vref_v of the design file. The window is the specification's 0.5 % (row vref_trimmed_mc) less the model's own error at 27 C, MODEL_ERROR_PCT of hoptrim/trim.py. For each pair in the window the search predicts the box TC from -40 C to 125 C in 5 C steps. It takes the least. Pairs within 0.01 ppm/C of the least count as tied, and the tie goes to the pair nearest the reset code in the sum of the two code distances, then to the lower magnitude code and then to the lower curvature code. A pair at which the model fails is left out.

The command refuses a part, writes no row for it and exits non-zero, in the cases below. The other parts of the file still get their rows.

| case | reason printed |
|---|---|
| the readings cannot separate the two errors | the smallest singular value in mV |
| the fit needs an error outside its bounds, or does not settle | the errors it reached |
| the curvature code moves neither reading | Q5 off at both temperatures |
| no code pair brings the prediction at 27 C inside the window | the window and the target |
| a missing or unreadable file, a wrong header or field count, a repeated or empty part name, a reading that is not a finite positive number | the file, line and field |

The readings file is a CSV with the header `part,vref_27c_v,vref_85c_v`. The trim table is a CSV with one row per trimmed part, holding both readings, the two codes, the predicted Vref at 27 C, the predicted box TC, the predicted extrema and the two fitted errors. One part takes 1 s to 2.5 s on one core.
