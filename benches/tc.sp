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
* Sweeps
* ============================================================================

* A sweep from -40 C fails to converge from the operating point at the
* corner's temperature, so two sweeps run outward from 25 C.
.control
set num_threads = 1

* Operating-point procedure, the same line as hoptrim.spice.OP_SOLVER
optran 0 1 1 100n 10u 0
set wr_singlescale

dc temp 25 -40 -5
wrdata tc_cold.txt v(vref)

* A fresh start for the hot sweep, since one that starts from the state at
* -40 C failed at fs_cold_high
reset
optran 0 1 1 100n 10u 0

dc temp 30 125 5
wrdata tc_hot.txt v(vref)
.endc

.end
