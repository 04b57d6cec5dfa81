Design review
=============

1 Scope
-------

This table tracks the findings DR1 to DR11 of the design review of the plan,
the second-review case R2-1, the review of the chosen core (section 3) and
the findings CR1 to CR7 of the first whole schematic (section 4) and
the findings CR8 to CR15 of the trimmed figures and later runs (section 5) and the
departures of the repaired compensation (section 6). A
finding is closed only when the test or run in its row exists and passes. A
row that names a later step stays open until that step lands.

2 Findings
----------

The findings are listed below in the review's order. Severity is the
review's own ranking, most severe first within DR1 to DR11.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 26 10

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - DR1
     - at tt a sizer that minimises TC gives 1.04 V and fails vref_untrimmed
     - blocks a row
     - Vref = G VBG with G from Rc across Q2's junction (doc/core.md)
     - derivation half: tests/test_derive.py
       (test_first_order_vref_reduces_to_the_paper_under_the_mapping,
       test_a_gain_other_than_one_differs,
       test_first_order_vref_scales_vbe2_by_g). Sizer half: the solve at tt
       in 1.15 V to 1.30 V with a model box TC below 15 ppm/C
     - closed. The solve of the repaired design (commit 8c5cf53) lands at
       1.183 V in the model with a box TC of 3.69 ppm/C at tt and the reset
       code, with Rc of 181 strips (G = 1.138). Before the repair the solve
       found Rc open best and raised Vref with R9 ICTAT instead (CR8)
   * - DR2
     - a model without nF(T) is 1.5 % low at 125 C and fails model_vref
     - blocks a row
     - nF(T) fitted per HBT corner and carried through the derivation and
       `hoptrim vbe`
     - tests/test_vbe.py (``hoptrim vbe`` against fresh ngspice runs within
       0.3 mV, and 0.3 % at 125 C, at every HBT corner, and a model without
       nF(T) that must fail), tests/test_predict.py (first-order Vref against
       a pair run within 0.1 %), and reports/model.md section 4
     - closed for the fits, model_vref stays open until the whole netlist
       exists
   * - DR3
     - at ff, or with alpha 10 % high, T1 falls below 27 C and the curvature
       code is invisible in the two readings
     - blocks a row
     - the trim knows only the two readings, the reset code and the design;
       the sizer holds T1 in place at every corner
     - trim tests (equal readings under two corner names, a tie, T1 below
       27 C exits non-zero) and the brute-force comparison at every corner.
       Sizer half: hoptrim/size.py holds, at every corner and every
       curvature code, the column-normalised condition number of the 27 C
       and 85 C reading sensitivities at 30 or less and the reading change
       of one curvature code at 0.1 mV or more
     - sizer half met in the model by the committed design (condition 7.1
       to 10.1, least curvature step 0.19 mV, [sizing.checks] of
       designs/bandgap.toml). The repaired design gives condition numbers
       of 2.79 to 2.83 and a least curvature step of 0.117 mV in the model,
       and 0.158 mV on the schematic (CR5, CR12). Trim half
       closed: ``hoptrim trim`` knows only the two readings and the design
       file, and tests/test_trim.py holds equal readings under two corner
       names, the tie rule and a part whose Q5 is off at both readings,
       which must exit non-zero. A part whose T1 lies below 27 C is
       trimmed, not refused, since the trim's model carries Q5 at 27 C as
       review CR11 asks. ``make trim-check`` (reports/trim.md) holds the
       picks to a brute-force ngspice search at ss_cold and in two samples
   * - DR4
     - an extracted netlist at ss_cold with 10 degrees of phase margin passes
       every row
     - blocks a row
     - stability bench with loop-breaking injection at NM10's gate, rows
       loop_phase_margin and loop_gain_margin
     - benches/stab.py with benches/stab.sp (Middlebrook's double injection
       at NM10's gate, vref loaded by 1 pF), and tests/test_stab.py, whose
       test_the_unity_gain_frequency_matches_the_loop_model_at_tt holds the
       bench to the sizer's loop equations within 30 % at tt
     - schematic half closed: 71.7 to 74.9 degrees and 20.3 to 24.0 dB at
       the five corners, at the commit that adds benches/stab.py
       (doc/bandgap-datasheet.md section 5). Open for the layout (pending
       bandgap:spec:loop_phase_margin)
   * - DR5
     - at 3.6 V VCE(Q4) is 1.6 V to 2.0 V and hbt_vce fails
     - blocks a row
     - cascode every npn13G2 whose VCE can pass 1.3 V, with a headroom line
       at ss_cold and 2.7 V
     - the op bench's largest VCE at the trim codes' ends (row hbt_vce),
       benches/op.sp, and the sizer's VCE estimate (0.93 V)
     - cascodes NM7 and NM8 drawn (doc/core.md section 6). The row holds on
       the schematic where the op bench converges (doc/bandgap-datasheet.md
       section 4); it stays open for the layout
   * - DR6
     - a dead core prints 0 us, and a good core on the 1 ms ramp prints a
       negative time
     - blocks a row
     - final value from an .op in the same deck, settle time at least 0,
       void run when Vref is outside the band at the window's end
     - benches/startup.sp and tests/test_startup.py: the core without its
       injector PM5 (tests/faults/startup_injector_removed.patch) voids both
       ramps, the 1 ms ramp of the committed design prints 0, and an RC in
       place of the bandgap holds the 1 % band, the 10 % target window and
       the settle times to hand figures. signoff's faults
       startup_injector_removed and startup_injector_removed_slow bind the
       patch to startup_fast and startup_slow
     - schematic half closed: 2.1 us to 7.1 us on the 1 us ramp and 0 us on
       the 1 ms ramp at the five corners (doc/bandgap-datasheet.md section
       6). Open for the layout (pending bandgap:spec:startup_fast and the
       layout fault hoptrim:fault:startup_opened)
   * - DR7
     - the guard-ring patch passes LVS and LU.b
     - risks a fault
     - own closed-ring check, with a 1 um gap that must fail
     - tests/test_guard_ring.py, run on npn_array and rstring in
       ``make test`` (rules and cases in doc/cells.md section 5)
     - check built and run; the fault entries stay open until the top cell
       exists (pending hoptrim:fault:guard_ring_removed)
   * - DR8
     - with a single-emitter Q2 the worst of 40 samples lies about 4 % off
       and a 16-code trim cannot reach it
     - blocks a row
     - the sizer computes sigma(Vref) from the kit's mismatch and sets the
       unit count, range and graded steps
     - the sizer's sigma(Vref) against a 40-sample ngspice run at tt
     - sizer half built. hoptrim/size.py takes sigma(Vref) from the HBT area
       spread of Q1, Q2, Q3 and Q4 and the rppd strip spread (0.40 % per
       strip, from a 300-strip ngspice run), and picks Q2 = 8 units. The
       committed design gives sigma 12.0 mV (1.02 %), a reach of -6.1 % and
       +5.3 % against the need of 3 sigma plus the corner spread, and a mean
       step of 0.76 %. MOS mirror mismatch is left out of sigma. The
       40-sample comparison is open until the trim exists (pending
       bandgap:spec:vref_trimmed_mc)
   * - DR9
     - at 125 C the Early voltage and PMOS conductance put psrr_1khz below
       60 dB
     - blocks a row
     - cascodes on the pair, its loads and the compensation mirrors, and
       the supply sensitivity as a sizer constraint
     - the sizer's supply sensitivity against the line bench at tt and
       ff_hot
     - sizer half built: 0.23 mV/V at tt and 125 C in the committed design,
       from PM8's and PM15's conductance with Early voltages scaled from the
       2 um PMOS fit. NMOS cascodes on Q3, Q4 and NM17 are drawn, PMOS
       cascodes are not (doc/core.md section 6). The comparison with the
       line bench is open (pending bandgap:spec:line_regulation)
   * - DR10
     - a 44-minute plan on 8 cores takes about 150 minutes on 2
     - risks CI
     - a 2-core budget of 48 minutes
     - CPU times measured on 2 cores in doc/ci-budget.md
     - measured again after the repair of the operating point: .ci/run on
       2 cores took 30.8 minutes, inside the plan's 48 (doc/ci-budget.md
       section 5); open until the benches still to come fit
   * - DR11
     - a derivation from a composite loop cannot reduce to the paper's
       printed equation
     - blocks a test
     - three realizations allowed; the Brokaw-type one is chosen and the
       mapping of the paper's resistor names is stated (doc/core.md)
     - tests/test_derive.py, and the review of the chosen core (section 3)
     - closed for the derivation; the core review's faults are listed in
       section 3
   * - R2-1
     - NM5 too weak, the .op converges to the dead state and the start-up
       bench passes it
     - blocks a row
     - a run is void unless its .op final value lies within 10 % of the
       design target
     - the start-up bench (not built)
     - open (reasons of pending bandgap:spec:startup_fast and startup_slow)

3 Review of the chosen core
---------------------------

The core is the Brokaw-type realization of architecture section 2.3, in
which equal branch currents add in the shared string R5 and R9
(doc/core.md). It was chosen because it is the reading that the paper's
section 2.2 gives in words, it keeps R6 = R7, and it keeps the amplifier pair
out of the PTAT voltage. The composite connection puts the pair's mismatch
into that voltage, and one junction difference at ratio n squared needs R6
and R7 in a ratio of 8.

A helper that had no part in the choice worked the core through its worst
corners by hand and with ngspice on the kit's models. It was given only the
specification, the architecture, the kit notes and doc/core.md. doc/core.md gives no sizes, so the review took the plan's
currents and its own values (1 uA per branch, R6 = R7 = 40 kohm,
R8 = 55 kohm, R5 = R9 = 113 kohm, Rc = 1.15 Mohm, ideal cascode gates and a
start-up of its own). Its decks were kept outside the repository and are not
part of it. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - C1
     - with Q3's base on X and the output at Q4's collector, the loop is
       positive (about +440 V/V opened at NM10's gate at tt), the crossing
       at 1.24 V to 1.25 V is unstable, and vref ends at 0.50 V to 0.73 V
       from zero at every corner
     - blocks every Vref row
     - Q4's base on the tap at X and Q3's base on Y (doc/core.md section 2);
       with that sense the review found one stable crossing at 1.241 V to
       1.254 V at every corner
     - the op bench's vref_untrimmed and the stability bench (DR4)
     - drawn in hoptrim/templates/bandgap.spice.j2; the op bench at tt
       settles at the model's Vref (doc/bandgap-datasheet.md section 4).
       The loop's phase margin stays open with DR4
   * - C2
     - at 3.6 V the NMOS cascode gates need 1.89 V at -40 C and 2.04 V at
       125 C, 0.78 V above vref; tied to vref, Q3 and Q4 saturate and Vref
       is 1.306 V at tt (fails vref_untrimmed by 6 mV); without cascodes
       VCE(Q3) is 2.28 V (fails hbt_vce by 0.68 V)
     - blocks a row
     - the cascode gate from a diode-connected sg13_hv_nmos stacked on vref
       and fed by the cascode-bias branch, about 2.2 V to 2.35 V
     - the op bench's vce_max_v at the trim codes' ends (row hbt_vce)
     - drawn as NM9 on vref. PM12 feeds it from NM10's own current since
       the repair of CR1, and NM11's gate is on vc again (CR3, doc/core.md
       sections 6 and 7). The op bench's vce_max_v holds at every corner on
       the schematic (doc/bandgap-datasheet.md section 4)
   * - C3
     - NM10 carries 2.0 uA to 3.45 uA, so at 2.7 V its gate leaves only
       0.26 V to 0.39 V for PM8 and its cascode; the loop holds down to
       2.760 V at ff_hot and 2.885 V at sf_hot_low, and line regulation is
       0.286 % and 1.68 % against 0.1 %
     - blocks a row
     - a wider NM10 (20u/2u held sf_hot_low down to 2.630 V to 2.645 V in
       the review's runs), and the headroom line held by the sizer at the
       hot corners as well as at ss_cold
     - the line bench at every corner (row line_regulation) and the sizer's
       headroom constraint
     - open (pending bandgap:spec:line_regulation, hoptrim:sizer:solve)
   * - C4
     - the amplifier's pull-up on NM10's gate is 1 nA at vref 0.75 V at the
       cold corners, and a release on vref with a grounded-source NMOS trips
       at 0.49 V to 0.73 V; at fs_cold_high on the 1 ms ramp, vref settles
       1493 us after the ramp (fails startup_slow by 493 us)
     - blocks a row
     - a small standing tail current for Q3 and Q4 from the start-up
       branch, or a release on vref above about 1.0 V or on a sensed
       amplifier current
     - the start-up benches at every corner (rows startup_fast and
       startup_slow)
     - open (pending bandgap:spec:startup_slow)
   * - C5
     - with a 40 mV drop across R6, 1 mV of amplifier offset moves Vref by
       12.45 mV; 40 samples of the kit's mismatch (seed 17) give a Vref
       sigma of 45.5 mV and a span of 17.3 %, which 16 codes cannot trim
       to 0.5 %
     - blocks a row
     - a larger drop across R6 and R7, several units for Q3 and Q4 and a
       larger PM7 and PM8; the sizer's sigma(Vref) includes the amplifier
       (doc/core.md section 2)
     - the 40-sample trim bench (row vref_trimmed_mc) and the sizer's
       sigma(Vref) against it (DR8)
     - the committed design has a 120 mV drop and 16 units each for Q3 and
       Q4, for a pair share of 4.5 mV in the sizer's sigma. On the
       schematic the trimmed Vref at 27 C lay within -0.398 % and +0.385 %
       of the target in all 40 samples (doc/bandgap-datasheet.md section
       4), so the trim reaches the spread. Open for the layout (pending
       bandgap:spec:vref_trimmed_mc)
   * - C6
     - Vref moves 9.98 mV per mV of Q2's VBE, so a single-emitter Q2 gives
       a sigma of 2.0 %, not the 1.3 % of architecture section 2.5
     - minor
     - the sizer takes the unit count and the trim range from this
       sensitivity (Q2 is eight units in the committed design)
     - as DR8
     - open with DR8

The review also reported the checks below, in which it found no fault, with
its own values.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - check
     - result
   * - Q1 and Q2 VCE at 3.6 V
     - at most 0.729 V at -40 C, 0.87 V inside hbt_vce
   * - Q3 and Q4 VCE at 3.6 V with cascode gates at 2.0 V
     - at most 0.598 V, given the bias of C2
   * - ss_cold at 2.7 V
     - the loop holds down to 2.665 V, 35 mV to spare
   * - zero state
     - exists at every corner, so the start-up is needed
   * - start-up on the 1 us ramp, inputs as in C1's fix
     - settles in 7.7 us to 10.1 us at every corner
   * - untrimmed Vref at tt
     - 1.2486 V, inside 1.15 V to 1.30 V
   * - core and amplifier supply current at 3.3 V and 27 C
     - at most 4.53 uA against 5.0 uA planned for these branches
   * - magnitude trim law (1 + r) ln(8 r)
     - steps equal within 0.3 % for r from 0.69 to 1.31

4 Review of the first whole schematic
-------------------------------------

An outside reviewer ran the first whole schematic (the design of the first
solve, commit 83a285a) with plain ngspice decks at the five corners and
reported seven faults (../shared/design-review.md section 5). They are
listed below with the state that the repair of the operating point left.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 26 10

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - CR1
     - the start-up releases on ICTAT, which flows in the dead state, and a
       transient op at tt, codes 0 and 0, settles at vref 0.486 V
     - blocks every row
     - the release PM6 and PM23 copy the amplifier's tail, the cascode
       bias PM12 mirrors NM10's current, and no bias of the core is taken
       from ICTAT (doc/core.md sections 6 and 8)
     - ``hoptrim crossings`` (``make crossings``, run in ``make test``),
       tests/test_crossings.py with a planted second crossing, and the
       convergence study ``make study-op`` (reports/study-op.md)
     - circuit half closed: one crossing at every corner at 2.7 V and
       3.6 V (doc/bandgap-datasheet.md section 7). The planted CR1 circuit
       is not caught by its crossing count, since its up sweep stops at a
       fold; it fails the analysis as incomplete with 1.9 V of hysteresis
       instead, and the count case stays a listed miss (strict xfail). The
       convergence study at 43b6cf5, with C1, converged at 275 of 275
       points in the right state. On the design of the whole-unit descent
       (f995dd6) it failed at one point, ss_cold at 27 C, 2.7 V and codes
       8 and 4, and the tc and model benches failed at sf_hot_low at
       -10 C and -30 C. Wider scratch counts fail about one fresh .op in
       200 to 400 at 2.7 V (doc/bandgap-datasheet.md section 8), and no
       device has been found. With the bounded second attempt of
       doc/core.md section 9 the study at b18de4f converged at 275 of 275
       points, all in the right state, one of them only at the second
       attempt, so the study half is closed by that procedure and not by
       the circuit. From zero state the start-up bench starts the core at
       every corner on both ramps (DR6)
   * - CR2
     - the loop has no compensation; at tt, codes 8 and 4, its phase passes
       -180 degrees near 2.5 MHz with 24 dB of gain left
     - blocks a row
     - dominant-pole compensation on the amplifier output, sized by the
       sizer at every corner
     - the stab bench and its test against the loop equations at tt
       (DR4). C1 is 5 cap_cmim units from g to vss, PLUS on vss, sized by
       the sizer for 60 degrees and 16 dB of model margin at every corner
       (doc/core.md section 10)
     - closed on the schematic: 71.7 degrees and 20.3 dB at the worst
       corners. The 1 us start-up settles without ringing (DR6). ngspice's
       transient fallback of the .op stays off, since at one point of a
       scratch run it ran 21 minutes (doc/core.md section 9)
   * - CR3
     - NM11's gate on g closes a positive loop inside the regulation loop,
       +43 dB at 180 degrees at 10 Hz broken at NM10's gate
     - blocks a row
     - NM11's gate on vc, which PM12 feeds from NM10's own current, so vc
       has its own start path and does not follow g
     - the crossings analysis (up and down sweeps must agree), and the stab
       bench's sense check: with NM11's gate back on g
       (tests/faults/nm11_on_g.patch) the return ratio at 1 Hz is -211,
       the bench prints no margin and fails (tests/test_stab.py and
       signoff's fault nm11_on_g). With the amplifier's inputs swapped
       (tests/faults/amplifier_inputs_swapped.patch) the DC point latches at
       vref 0.614 V and the bench fails on its 10 % window
     - closed on the schematic: NM11's gate is on vc, and the loop is of
       negative sense at every corner. Since the repair of the compensation
       NM11 on g closes no loop (NM17 has its gate on p17 and its source on
       vss), so tests/test_stab.py keeps that case as a strict listed miss,
       and signoff's fault cascode_on_g (NM7's gate on g,
       tests/faults/cascode_on_g.patch) stands for CR3: the stab bench
       finds T = -3593 at 1 Hz and fails on positive sense
   * - CR4
     - Q1 runs near saturation at the hot corners, VCE1 0.218 V at ff_hot
     - blocks a row
     - a least VCE of Q1 and Q2 at every corner, held by the sizer and
       checked in ngspice
     - the op bench's least core VCE at every corner (vce_core_min_v of
       benches/op.sp, over the five code points at the corner's temperature)
     - open. On the repaired design the op bench gives 0.213 V at ff_hot
       and 0.232 V at sf_hot_low, both at 125 C. VCE1 = VBE1 - I R7, and
       Q1 runs at about 16 nA per emitter, where VBE1 is about 0.39 V at
       125 C, so the drop must stay under about 40 mV there. Four attempts
       in the model on the committed design (a scratch script, not
       committed) gave the least VCE1 at 125 C and sigma of Vref: 0.225 V
       and 10.0 mV as committed, 0.300 V and 12.0 mV with the drop at
       60 mV, 0.338 V and 16.0 mV at 35 mV, 0.345 V and 10.9 mV at 35 mV
       with 4 Q2 units, and 0.352 V and 11.8 mV at 30 mV with 4 Q2 units.
       The last is the next solve to try, with a constraint row in the
       sizer; none was run in ngspice
   * - CR5
     - Q5 conducts at 27 C at tt, so the curvature code moves the 27 C
       reading
     - blocks a row
     - T1 inside its window at every corner, checked in ngspice from Q5's
       current
     - the op bench's Q5 current at 27 C and code 7 and at 85 C and code 0
       at every corner, and studies/compensation/samples.py over 40
       samples at tt (reports/compensation-samples.md)
     - closed on the schematic: Q5 carries under 1e-7 nA at 27 C and 9.4 nA
       to 36.1 nA at 85 C at the five corners (doc/bandgap-datasheet.md
       section 4), and is off at 27 C and on at 85 C in 40 of 40 samples
   * - CR6
     - ``make`` remade the fits, which differed in their seventh digit, and
       the solve went to another design with a model box TC of 47.5 ppm/C
     - risks a row
     - a solve whose path does not follow the fits. hoptrim/size.py
       descends over whole units from a fixed start (the units solved at
       14aa54c), through boxes of one step in eight free units with a line
       search along each move. Scores within 0.02 ppm/C count as equal,
       and the descent then stays, or else takes the fewest units. The
       differential evolution and its seed are gone, and so is
       designs/rewrite.py
     - ``make size-check`` (tests/size_check.py) solves from the committed
       fits and from every fitted number moved up and down in its sixth
       significant digit. The first must give designs/bandgap.toml byte for
       byte and the others its whole units. tests/test_size.py tests the
       tie rule, the box, the bounds and the descent on a bowl
     - closed: ``make size-check`` on a clean clone of f995dd6 passed all
       three cases in 1831 s with 6 jobs. Scratch solves of the same code
       from the same three sets of fits each ran 7 rounds, and the moved
       fits moved the final score by 0.007 ppm/C. The new design has
       a model box TC of 22.1 ppm/C and 19.83 ppm/C untrimmed at tt in
       ngspice (doc/bandgap-datasheet.md sections 3 and 4). Reopened by the
       repair of the compensation: ``make size-check JOBS=4`` on the tree
       of aca7e06 passed 2 of 3 cases in 1063 s. The committed fits and the
       fits moved up gave the committed design, and the fits moved down
       gave M of 7 for 6 and NM18 1.30 um wide for 1.35 um, a listed miss
   * - CR7
     - a clean clone ran .ci/run in 69 min 26 s on 2 cores, with 25 of 40
       tc samples giving no value
     - risks CI
     - an .op that converges by design, a procedure bounded by counts, and
       the 2-core budget of DR10
     - the CI time on 2 cores in doc/ci-budget.md
     - closed: a clean clone of 193d9fc ran .ci/run in 1846 s on 2
       cores (doc/ci-budget.md section 5), and a clean clone of 704dd1e,
       with the stab and start-up benches, in 1854 s (section 6)

5 Review of the trimmed figures
-------------------------------

An outside reviewer checked the trimmed figures of the design of the
whole-unit descent and the changed plan (../shared/design-review.md section
6). Its findings are listed below with the state that the trim left. The
repair of the compensation, which CR8, CR10, CR11 and CR13 name, is the
design step after the trim.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 26 10

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - CR8
     - NM17's current returns through R9 and adds R9 ICTAT to Vref, 34 mV
       to 89 mV at 27 C over the MOS corners, so no code pair meets the TC
       rows with Vref at its target
     - blocks a row
     - NM17's current leaves the string, G comes from Rc, and the sizer's
       objective is the worst trimmed TC over the corners with the trim's
       own picker (architecture sections 2.3 and 5)
     - the trimmed tc bench at every corner and over 40 samples, and the
       model's code oracle at every corner
     - closed for the rows, open for the objective. NM17's current flows to
       vss, G comes from Rc (181 strips) and ICQ5 R9 is the only MOS term
       (doc/core.md sections 3 and 7). The trimmed tc bench gives
       3.42 ppm/C at tt, 4.27 ppm/C to 7.34 ppm/C at the other corners and
       3.35 ppm/C to 8.77 ppm/C over 40 samples, against 21.49 ppm/C and
       81.7 ppm/C to 119.1 ppm/C before the repair
       (doc/bandgap-datasheet.md section 4). The solve still minimises the
       untrimmed box TC at tt, and the model's code oracle and the table of
       term shares are not built
   * - CR9
     - without a seed ngspice draws the mismatch again at every reset, so
       a bench can trim one part and sweep another
     - blocks a row
     - benches/tc.py reads the two readings and runs the sweep in two
       ngspice processes that include signoff's header with its seed, and
       reads the reset code at 27 C again after the sweep
     - tests/test_tc_bench.py: the re-reading check just inside and past
       10 uV, two seeds that give different readings, and the deliberate
       patch tests/faults/tc_seed_dropped.patch, whose re-reading lay
       32 mV from the first reading in a scratch run and fails the check
     - closed: the re-reading agreed to 0 uV in all 45 runs of the
       sign-off run at 257a981
   * - CR10
     - the MOS corner moves T1 from -5 C at ss_cold to 84 C at ff_hot in
       the reviewer's scratch circuit
     - blocks a row
     - a compensation whose two currents see the threshold alike, with T1
       between 27 C and 85 C at every corner as a sizer constraint checked
       in ngspice
     - Q5's current at 27 C and 85 C at five corners, and the sizer's rows
       q5_off and q5_on at every corner
     - closed on the schematic: NM17 and NM18 both have their sources on
       vss and run in weak inversion, NM17's gate on a PTAT voltage and
       NM18's on a VBE, so the threshold shift acts on both alike. The
       model puts T1 at 54.6 C to 61.4 C at the reset code over the corners, and the op bench
       finds Q5 off at 27 C and on at 85 C at every corner. Issue 21's
       CTAT gate for NM17 was tried as trial a0 of
       reports/compensation-study.md, where T1 ran from 14.6 C to 101.7 C
   * - CR11
     - mismatch alone gives T1 a sigma of 24.5 K, and Q5 conducts at 27 C
       in 17 of 40 samples of the scratch circuit
     - blocks a row
     - T1 held over 3 sigma of mismatch, and a picker that models Q5 at
       27 C
     - a 40-sample run at tt with Q5 off at 27 C and on at 85 C in every
       sample and every trimmed Vref inside the window
     - closed on the schematic at tt: T1 has a mean of 56.3 C and a sigma
       of 3.7 K over 40 samples, 50.3 C to 65.8 C, and Q5 is off at 27 C
       and on at 85 C in all 40 (reports/compensation-samples.md). The
       samples ran at tt and 3.3 V only. Picker half closed as before
   * - CR12
     - once Q5 is off at 27 C it is off at -40 C too, so a curvature sweep
       there gives steps of 0 over 0
     - blocks a row
     - the curvature sweep at 125 C, with a least step above 0.1 mV
     - benches/trim.py at five corners, and tests/test_trim_bench.py, where
       two swapped curvature bits (tests/faults/trim_curv_bits_swapped.patch)
       give -1.08 LSB and fail
     - closed: with the curvature code on alpha every code adds one unit of
       PM15, and the sweep gives 1.000 LSB at every corner with a least
       step of 0.158 mV at ss_cold
   * - CR13
     - a 100 us supply ramp stops the start-up transient at ss_cold with
       "timestep too small" at 39.5 us
     - risks a row
     - find the device and mend the circuit, or state the simulator
       settings that a user's deck needs
     - the start-up study at 1 us, 10 us, 100 us and 1 ms at every corner
       (``make startup-study``, reports/startup-study.md)
     - open, with the settings stated. On the design of 94ddfd8, 18 of 20
       ramps settle. At ss_cold the 10 us ramp stops at 6.4 us at node dn
       and the 100 us ramp at 43.5 us at node g (reports/startup-study.md).
       The stops move between dn, g, y, Q3, Q10 and Q2 as settings and
       models change. A maximum step of a 300th or a 1000th of the ramp,
       100 segments or reltol 1e-3 or 1e-5 run both to their end. No
       device has been found, and doc/bandgap-datasheet.md section 6
       states the step that a user's deck needs
   * - CR14
     - about one fresh .op in 340 fails with the benches' procedure, so
       about 4 of 40 trimmed samples lose their value in each run
     - blocks a row
     - a bounded second attempt, OP_RETRY of hoptrim/spice.py, whose use
       each run prints (doc/core.md section 9)
     - tests/test_spice.py (a point that fails its first attempt gives the
       same value at its second, a point that fails twice fails the run,
       an error outside every point fails the run), and every .op of the
       45 trimmed tc runs of the sign-off run
     - bench half closed: all 45 tc runs of the sign-off run at 257a981
       gave their figures, 8 of their 3195 operating points at the second
       attempt. The datasheet states the procedure for a chip's deck
       (doc/bandgap-datasheet.md section 8). No device has been found
   * - CR15
     - after a 1 ms ramp, 6 of 24 mismatch samples at ss_cold cycle near
       vref 0.66 V
     - blocks a row
     - release on the amplifier's tail alone (doc/core.md section 8)
     - ``make startup-mismatch``
     - closed, 32 of 32 start

6 Departures of the repaired compensation
-----------------------------------------

The repair of issue 21 and the changes after it depart from the
architecture's wording in the points listed below. Each needs the review that an architecture change gets,
and none has had it yet.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - point
     - architecture or brief
     - drawn, and the reason
   * - NM17's gate
     - a CTAT voltage, a VBE of the core or of a diode fed from the core
       (section 2.4, issue 21)
     - a PTAT voltage on Rd, fed by PM20 from NM10's mirror and clamped by
       Q9. With both gates on one VBE, Q5 conducted below T1 and T1 ran over
       87 K of corners (trial a0, doc/core.md section 7.2)
   * - curvature trim
     - three bits on beta, units of PM16 (section 2.5)
     - three bits on alpha, units of PM15. On beta a code moved the 85 C
       reading by less than 0.03 mV at ss_cold (trial p9)
   * - start-up release
     - releases on the core's own branch current or on vref
       (section 2.6)
     - PM6 copies PM7, the amplifier's load, and PM23 copies Q10, a unit
       beside Q4. Both carry shares of the amplifier's tail, which flows
       only once the core's collectors have risen. NM10's current flows
       through Rc in the dead state, so no part of the release copies it
       (doc/core.md section 8)
   * - T1 window
     - T1 between the trim temperatures at every corner and over 3 sigma
     - the sizer holds 39 C to 73 C, the window moved in by 3 sigma of T1,
       with the sigma of 4 K from trial p10's 20 samples
   * - tc bench figures
     - the untrimmed TC of every run (section 6)
     - the untrimmed TC at the five corners only. A mismatch sample reads
       the reset code at 27 C and 85 C alone, since no row reads its
       untrimmed curve, and the 40 samples' curves took about 13 minutes of
       CI's two cores (doc/ci-budget.md section 10)
   * - bench tolerance
     - none stated
     - reltol 1e-4 at every point of hoptrim.spice.run_points, after a false
       convergence at the default (doc/bandgap-datasheet.md section 8)

7 Notes
-------

Case R2-1 comes from the second review of the plan, which was made by
reading. Where NM5 is too weak, the dead state is a valid DC solution, and
the bench's .op can converge to it. The transient from the zero state then
ends inside the band around that dead value, so the bench prints a short
settle time and the row passes. The planted fault startup_opened can pass for
the same reason. A start-up run is therefore void unless its .op final value
lies within 10 % of the design target in designs/bandgap.toml. The bias
block's start-up bench takes the same rule for its output currents. Both
rules stand in the reasons of the pending rows bandgap:spec:startup_fast,
bandgap:spec:startup_slow and bias:spec:startup_fast until the benches are
built.

The lone cell npn_array has no substrate tie but its ring. A trial run on
commit cf47ec1, with the ring replaced by bare Metal1, failed LVS with an
untied substrate under the npn13G2 devices. This does not answer DR7, since
the top cell will hold other ties that keep the substrate on vss. The fault
entries of DR7 are therefore built with the top cell, where the review's
analysis applies.
