* tc bench of the bandgap
* ----------------------------------------------------------------------------
* tc.sp    Vref over temperature of the bandgap at the reset code
* ----------------------------------------------------------------------------

* ============================================================================
* Circuit
* ============================================================================

.param vdd = 3.3

* Reset code, magnitude 8 and curvature 4
VDD   vdd  0  {vdd}
VTM0  tm0  0  0
VTM1  tm1  0  0
VTM2  tm2  0  0
VTM3  tm3  0  {vdd}
VTC0  tc0  0  0
VTC1  tc1  0  0
VTC2  tc2  0  {vdd}

XDUT  vdd 0 vref tm0 tm1 tm2 tm3 tc0 tc1 tc2 bandgap
CL    vref 0 1p

* ============================================================================
* Temperature points
* ============================================================================

* One operating point per temperature, each from a fresh start. A .dc sweep of
* temp failed at its first point (25 C or 30 C) at fs_cold_high and in some
* samples, where a fresh .op at the same temperature converged.
.control
set num_threads = 1
set wr_singlescale

setplot const
let cold_temps = 25 - 5 * vector(14)
let hot_temps  = 30 + 5 * vector(20)
let cold_vref  = vector(14)
let hot_vref   = vector(20)

let point = 0
while point lt 34
  if point lt 14
    let temp_c = cold_temps[point]
  else
    let temp_c = hot_temps[point - 14]
  end
  reset
  option temp = $&temp_c

  * Operating-point procedure, the same line as hoptrim.spice.OP_SOLVER
  optran 0 1 0 0 10u 0
  op

  if point lt 14
    let const.cold_vref[point] = v(vref)
  else
    let const.hot_vref[point - 14] = v(vref)
  end
  let point = point + 1
end

setplot const
setscale cold_temps
wrdata tc_cold.txt cold_vref
setscale hot_temps
wrdata tc_hot.txt hot_vref
.endc

.end
