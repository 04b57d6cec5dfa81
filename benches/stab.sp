* stab bench of the bandgap
* ----------------------------------------------------------------------------
* stab.sp    Loop gain broken at the follower's gate
* ----------------------------------------------------------------------------

* benches/stab.py writes header.spice and opened.spice into the run folder.
* The opened netlist is the bandgap with NM10's gate on its own port gopen.
.include "header.spice"
.include "opened.spice"

* ============================================================================
* Trim codes
* ============================================================================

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

XDUT  vdd 0 vref tm0 tm1 tm2 tm3 tc0 tc1 tc2 gopen bandgap_open
CL    vref 0 1p

* Middlebrook's double injection at the break, which keeps the closed loop's
* DC point: a series source from the amplifier output g to the gate, and a
* current source into the gate
VPROBE  xdut.g  gopen  dc 0 ac 0
IPROBE  0       gopen  dc 0 ac 0

* ============================================================================
* Runs
* ============================================================================

.control
set num_threads = 1
set wr_singlescale

optran 0 1 0 0 10u 0
op
print v(vref) v(xdut.g) > stab_op.txt

* Voltage injection
alter vprobe acmag = 1
ac dec 20 1 10g
let ratio_v = -v(xdut.g) / v(gopen)

* Current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 10g
let ratio_i = -i(vprobe) / (1 + i(vprobe))

wrdata stab_ratios.txt ac1.ratio_v ratio_i
.endc

.end
