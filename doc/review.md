# Design review tracking

## 1 Scope

This table tracks the findings DR1 to DR10 of the design review of the plan. Each row names the test or run that covers the finding and its state. A finding is closed only when that test or run exists and passes. Section 3 holds the cases of the second review of the plan.

## 2 Findings DR1 to DR10

The findings are listed below in the review's order.

| finding | subject | test or run that covers it | state |
|---|---|---|---|
| DR1 | zero-TC voltage of the npn13G2 below the untrimmed range | the sizer's solve at tt lands in 1.15 V to 1.30 V with a model box TC below 15 ppm/C, and the derivation reduces to the paper's form at G = 1 | open, covered by the sizing and derivation steps (pending hoptrim:sizer:solve, hoptrim:model:derivation) |
| DR2 | emission coefficient nF(T) left out of the model | the model against ngspice at 125 C within 0.3 %, and the hand check of the VBE fit at three temperatures | open, covered by the fit step (pending hoptrim:model:vbe_fit) |
| DR3 | curvature code not visible in the 27 C and 85 C readings | trim tests with equal readings under two corner names, a tie, a T1 below 27 C case that exits non-zero, and the brute-force comparison at every corner | open, covered by the trim step (pending hoptrim:trim:table) |
| DR4 | loop stability never measured | the stab bench with the rows loop_phase_margin and loop_gain_margin, and its unity-gain frequency against a hand calculation at tt | open, covered by the benches step (pending bandgap:spec:loop_phase_margin) |
| DR5 | amplifier pair above the HBT's 1.6 V | the op bench's largest VCE at the trim codes' ends (row hbt_vce) | open, covered by the benches step (pending bandgap:spec:hbt_vce) |
| DR6 | start-up figures that pass a dead core | a dead core must fail and an early start prints 0, with the final value from an .op in the same deck | open, covered by the start-up bench (pending bandgap:spec:startup_fast) |
| DR7 | removed guard ring invisible to LVS and LU.b | the own closed-ring check with a 1 um gap case that must fail (tests/test_guard_ring.py), run on npn_array and rstring in `make test`, with the rules and cases of doc/cells.md section 5 | check built and run; the fault entries stay open until the top cell exists (pending hoptrim:fault:guard_ring_removed, hoptrim:fault:guard_ring_removed_layout_check), see below |
| DR8 | trim range and step not derived from HBT mismatch | the sizer's sigma(Vref) against a 40-sample ngspice run at tt | open; Q2 is four units and Q1 32 from the hand estimate of doc/provisional-sizing.md section 5 |
| DR9 | supply errors inside the PTAT loop | the sizer's supply sensitivity against the line bench at tt and ff_hot | open, covered by the sizer and the line bench (pending bandgap:spec:line_regulation) |
| DR10 | CI budget set for 8 cores | the first whole sign-off's CPU times, written into doc/ci-budget.md | measured on 2 cores for the first two cells (35.5 s for all of .ci/run); to be measured again on the first extracted bandgap |

## 3 Cases from the second review

The second review of the plan was made by reading. Each case below was checked against the plan and this repository, and is tracked like a finding.

| case | subject | result | state |
|---|---|---|---|
| R2-1 | the start-up bench can pass a dead core | holds for the plan | not built yet, see below |

Case R2-1 holds for the plan. Where NM5 is too weak, the dead state is a valid DC solution, and the bench's .op can converge to it. The transient from the zero state then ends inside the band around that dead value, so the bench prints a short settle time and the row passes. The planted fault startup_opened can pass for the same reason.

The rule for the start-up bench is therefore that a run is void unless its .op final value lies within 10 % of the design target in designs/bandgap.toml. The bias block's start-up bench takes the same rule for its output currents. Both rules stand in the reasons of the pending rows bandgap:spec:startup_fast, bandgap:spec:startup_slow and bias:spec:startup_fast until the benches are built.

## 4 Notes on DR7

The lone cell npn_array has no substrate tie but its ring. A trial run on commit cf47ec1, with the ring replaced by bare Metal1, failed LVS with an untied substrate under the npn13G2 devices. This does not answer DR7, since the top cell will hold other ties that keep the substrate on vss. The fault entries are therefore built with the top cell, where the review's analysis applies.

