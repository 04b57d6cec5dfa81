* startup bench of the bandgap
* ----------------------------------------------------------------------------
* startup.sp    Settling of Vref from zero state on two supply ramps
* ----------------------------------------------------------------------------

* ============================================================================
* Trim codes and ramp
* ============================================================================

.param mag  = 8
.param curv = 4
.param ramp = 1u

* Vref of the design at tt, 27 C and the reset code, [target] vref_v of
* designs/bandgap.toml; tests/test_startup.py holds the two equal
.csparam vref_target = 1.183

* ============================================================================
* Circuit
* ============================================================================

* The ramp is drawn as 50 equal segments. Each corner is a breakpoint, so
* ngspice keeps its steps short while the supply rises. As one segment with
* 0.1 us steps, the 1 us ramp stopped at 145 ns with "timestep too small" at
* Q5, and at Q6 when Q5's self-heating was off in a scratch run.
VDD   vdd  0  dc {vdd} pwl(
+ 0 0  {1*ramp/50} {1*vdd/50}  {2*ramp/50} {2*vdd/50}  {3*ramp/50} {3*vdd/50}  {4*ramp/50} {4*vdd/50}  {5*ramp/50} {5*vdd/50}
+ {6*ramp/50} {6*vdd/50}  {7*ramp/50} {7*vdd/50}  {8*ramp/50} {8*vdd/50}  {9*ramp/50} {9*vdd/50}  {10*ramp/50} {10*vdd/50}  {11*ramp/50} {11*vdd/50}
+ {12*ramp/50} {12*vdd/50}  {13*ramp/50} {13*vdd/50}  {14*ramp/50} {14*vdd/50}  {15*ramp/50} {15*vdd/50}  {16*ramp/50} {16*vdd/50}  {17*ramp/50} {17*vdd/50}
+ {18*ramp/50} {18*vdd/50}  {19*ramp/50} {19*vdd/50}  {20*ramp/50} {20*vdd/50}  {21*ramp/50} {21*vdd/50}  {22*ramp/50} {22*vdd/50}  {23*ramp/50} {23*vdd/50}
+ {24*ramp/50} {24*vdd/50}  {25*ramp/50} {25*vdd/50}  {26*ramp/50} {26*vdd/50}  {27*ramp/50} {27*vdd/50}  {28*ramp/50} {28*vdd/50}  {29*ramp/50} {29*vdd/50}
+ {30*ramp/50} {30*vdd/50}  {31*ramp/50} {31*vdd/50}  {32*ramp/50} {32*vdd/50}  {33*ramp/50} {33*vdd/50}  {34*ramp/50} {34*vdd/50}  {35*ramp/50} {35*vdd/50}
+ {36*ramp/50} {36*vdd/50}  {37*ramp/50} {37*vdd/50}  {38*ramp/50} {38*vdd/50}  {39*ramp/50} {39*vdd/50}  {40*ramp/50} {40*vdd/50}  {41*ramp/50} {41*vdd/50}
+ {42*ramp/50} {42*vdd/50}  {43*ramp/50} {43*vdd/50}  {44*ramp/50} {44*vdd/50}  {45*ramp/50} {45*vdd/50}  {46*ramp/50} {46*vdd/50}  {47*ramp/50} {47*vdd/50}
+ {48*ramp/50} {48*vdd/50}  {49*ramp/50} {49*vdd/50}  {50*ramp/50} {50*vdd/50}
+ )

* Trim inputs follow the supply, as logic tied to vdd does. Behavioural
* sources of v(vdd) here made the slow ramp's initial time point fail at Q1
* in a scratch run, so they are PWL sources on the same ramp.
VTM0  tm0  0  dc {vdd * (floor(mag / 1) - 2 * floor(mag / 2))}   pwl(0 0 {ramp} {vdd * (floor(mag / 1) - 2 * floor(mag / 2))})
VTM1  tm1  0  dc {vdd * (floor(mag / 2) - 2 * floor(mag / 4))}   pwl(0 0 {ramp} {vdd * (floor(mag / 2) - 2 * floor(mag / 4))})
VTM2  tm2  0  dc {vdd * (floor(mag / 4) - 2 * floor(mag / 8))}   pwl(0 0 {ramp} {vdd * (floor(mag / 4) - 2 * floor(mag / 8))})
VTM3  tm3  0  dc {vdd * (floor(mag / 8) - 2 * floor(mag / 16))}  pwl(0 0 {ramp} {vdd * (floor(mag / 8) - 2 * floor(mag / 16))})
VTC0  tc0  0  dc {vdd * (floor(curv / 1) - 2 * floor(curv / 2))}  pwl(0 0 {ramp} {vdd * (floor(curv / 1) - 2 * floor(curv / 2))})
VTC1  tc1  0  dc {vdd * (floor(curv / 2) - 2 * floor(curv / 4))}  pwl(0 0 {ramp} {vdd * (floor(curv / 2) - 2 * floor(curv / 4))})
VTC2  tc2  0  dc {vdd * (floor(curv / 4) - 2 * floor(curv / 8))}  pwl(0 0 {ramp} {vdd * (floor(curv / 4) - 2 * floor(curv / 8))})

XDUT  vdd 0 vref tm0 tm1 tm2 tm3 tc0 tc1 tc2 bandgap
CL    vref 0 1p

* ============================================================================
* Runs
* ============================================================================

.control
set num_threads = 1

* Final value, an .op of the same deck at the end supply
optran 0 1 0 0 10u 0
op
let vref_op = v(vref)
setplot const
let final = op1.vref_op
let band  = 0.01 * final
let limit = 0.1 * vref_target
let void  = 0

* Gear integration and a tenfold tighter reltol, set after each reset,
* since set before it they did not reach the runs. Each npn13G2's
* self-heating node has a time constant of about 5 ns against steps of
* microseconds, and there the trapezoidal rule rang until the step collapsed
* at Q1 (ff_hot, sf_hot_low). Nodes k and d18 carry no DC current until
* ICTAT flows. As p14 falls at the core's start, PM15's and PM16's
* gate-drain capacitance pulls them below vss, and with the default reltol
* the step then collapsed at Q5 (ss_cold).
* Fast ramp, 1 us, from zero state
alterparam ramp = 1u
reset
option method=gear reltol=1e-4
tran 1u 1500u uic
let outside = abs(v(vref) - final) gt band
let fast_settle_us = vecmax(time * outside) * 1e6 - 1
if fast_settle_us lt 0
  let fast_settle_us = 0
end
let last = v(vref)[length(time) - 1]
let good = 1
if abs(last - final) gt band
  echo "startup: fast ramp, Vref $&last V at 1500 us is outside 1 % of the final $&final V"
  let good = 0
end
if abs(last - vref_target) gt limit
  echo "startup: fast ramp, Vref $&last V at 1500 us is more than 10 % from the target"
  let good = 0
end
if good
  echo "fast_settle_us = $&fast_settle_us"
else
  let const.void = 1
end

* Slow ramp, 1 ms, counted from the ramp's end
alterparam ramp = 1m
reset
option method=gear reltol=1e-4
tran 1u 2500u uic
let outside = abs(v(vref) - final) gt band
let slow_settle_us = vecmax(time * outside) * 1e6 - 1000
if slow_settle_us lt 0
  let slow_settle_us = 0
end
let last = v(vref)[length(time) - 1]
let good = 1
if abs(last - final) gt band
  echo "startup: slow ramp, Vref $&last V at 2500 us is outside 1 % of the final $&final V"
  let good = 0
end
if abs(last - vref_target) gt limit
  echo "startup: slow ramp, Vref $&last V at 2500 us is more than 10 % from the target"
  let good = 0
end
if good
  echo "slow_settle_us = $&slow_settle_us"
else
  let const.void = 1
end

* A void ramp prints no figure, and the run ends with an error
if void
  quit 1
end
.endc

.end
