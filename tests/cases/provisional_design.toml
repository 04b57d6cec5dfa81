# Test input, a copy of the provisional sizes that the predict and report tests use, kept by hand from the former designs/bandgap.toml.
# ----------------------------------------------------------------------------
# provisional_design.toml    Provisional bandgap sizes for the tests
# ----------------------------------------------------------------------------

name   = "bandgap"
status = "provisional"

# ============================================================================
# Core operating point
# ============================================================================

[core]
branch_current_ua = 1.0
density_ratio     = 8
gain              = 1.15

# ============================================================================
# Cell npn_array
# ============================================================================

# Q2 is q2_units single-emitter npn13G2 instances and Q1 is ratio times as many.
[npn_array]
q2_units = 4
ratio    = 8
nx       = 1

# ============================================================================
# Cell rstring
# ============================================================================

# Every resistor is a series string of equal rppd strips, so ratios are unit counts.
[rstring]
unit_w_um        = 1.0
unit_l_um        = 20.0
dummies_each_end = 2

[rstring.units]
r5 = 30
r6 = 10
r7 = 10
r8 = 20
r9 = 12

# Units between neighbouring magnitude-trim taps, tap 0 at R8 and tap 15 at R9.
[rstring.trim]
taps       = 16
step_units = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]

# ============================================================================
# Prediction inputs
# ============================================================================

# Provisional values for `hoptrim predict` until the sizer writes them. They
# were picked by a scratch search over the prediction at tt (least box TC,
# mean Vref near 1.225 V, T1 between 20 C and 100 C) that is not kept, then
# rounded to three or four digits. The resistors follow the Brokaw-type core of
# doc/core.md and are not yet the unit counts of [rstring].
[prediction]
status      = "provisional, until hoptrim size bandgap writes this table"
r5_kohm     = 40.7
r8_kohm     = 29.8
r9_kohm     = 89.9
rc_kohm     = 29300.0
mag_codes   = 16
mag_reset   = 8
mag_ratio_zero = 0.888
mag_step    = 0.014
curv_codes  = 8
curv_reset  = 4
beta_zero   = 1.407
beta_step   = 0.1
alpha       = 0.606
m_ratio     = 8
nm17_w_um   = 1.6
nm17_l_um   = 2.0
nm18_w_um   = 3.84
nm18_l_um   = 2.0
