* op bench of the bandgap
* ----------------------------------------------------------------------------
* op.sp    Operating point and HBT voltages of the bandgap
* ----------------------------------------------------------------------------

* ============================================================================
* Trim codes
* ============================================================================

* The codes as whole numbers, each source taking its own bit of them
.param vdd  = 3.3
.param mag  = 8
.param curv = 4

* ============================================================================
* Circuit
* ============================================================================

VDD   vdd  0  {vdd}
VTM0  tm0  0  {vdd * (floor(mag / 1) - 2 * floor(mag / 2))}
VTM1  tm1  0  {vdd * (floor(mag / 2) - 2 * floor(mag / 4))}
VTM2  tm2  0  {vdd * (floor(mag / 4) - 2 * floor(mag / 8))}
VTM3  tm3  0  {vdd * (floor(mag / 8) - 2 * floor(mag / 16))}
VTC0  tc0  0  {vdd * (floor(curv / 1) - 2 * floor(curv / 2))}
VTC1  tc1  0  {vdd * (floor(curv / 2) - 2 * floor(curv / 4))}
VTC2  tc2  0  {vdd * (floor(curv / 4) - 2 * floor(curv / 8))}

XDUT  vdd 0 vref tm0 tm1 tm2 tm3 tc0 tc1 tc2 bandgap
CL    vref 0 1p

* ============================================================================
* Runs
* ============================================================================

.control
set num_threads = 1

* Reset code first, then the four ends of the codes
set mags  = ( 8 0 0 15 15 )
set curvs = ( 4 0 7 0 7 )
set vce_max = -1e9
set vce_core_min = 1e9
let run = 1
while run le 5
  alterparam mag  = $mags[$&run]
  alterparam curv = $curvs[$&run]
  reset

  * Operating-point procedure, the same line as hoptrim.spice.OP_SOLVER
  optran 0 1 0 0 10u 0
  op

  * Supply figures at the reset code
  if run eq 1
    let vref_v = v(vref)
    let idd_ua = -i(vdd) * 1e6
    print vref_v
    print idd_ua
  end

  * Collector-emitter voltage of Q1 to Q10, from a start far above any limit
  let vce = unitvec(10) * 1e3
  let vce[0] = v(xdut.x) - v(xdut.e1)
  let vce[1] = v(xdut.y) - v(xdut.e)
  let vce[2] = v(xdut.c3) - v(xdut.et)
  let vce[3] = v(xdut.c4) - v(xdut.et)
  let vce[4] = v(xdut.k) - v(xdut.f)
  let vce[5] = v(xdut.k) - v(xdut.d18)
  let vce[6] = v(xdut.g7)
  let vce[7] = v(xdut.q8)
  let vce[8] = v(xdut.p17)
  let vce[9] = v(xdut.c10) - v(xdut.et)
  let run_max = vecmax(vce)
  if run_max gt $vce_max
    set vce_max = "$&run_max"
  end

  * Least VCE of the core pair Q1 and Q2 (review CR4)
  let core_min = vecmin(vce[0,1])
  if core_min lt $vce_core_min
    set vce_core_min = "$&core_min"
  end
  let run = run + 1
end

let vce_max_v = $vce_max
print vce_max_v
let vce_core_min_v = $vce_core_min
print vce_core_min_v

* Q5's current at the trim temperatures, code 7 at 27 C and code 0 at 85 C
* (review CR5), the ends at which Q5 is nearest its crossover
alterparam mag  = 8
alterparam curv = 7
reset
option temp = 27
optran 0 1 0 0 10u 0
op
let q5_27c_na = @q.xdut.xq5_0.qnpn13g2[ic] * 1e9
print q5_27c_na
alterparam curv = 0
reset
option temp = 85
optran 0 1 0 0 10u 0
op
let q5_85c_na = @q.xdut.xq5_0.qnpn13g2[ic] * 1e9
print q5_85c_na
.endc

.end
