# Test input, trial p10 of the compensation study for issue 21: designs/bandgap.toml with the
# mirror and compensation of the new circuit and its [prediction] table, typed from the
# trial's values and not written by the sizer.
# ----------------------------------------------------------------------------
# trial_p10_design.toml    Bandgap sizes of the clamped-gate compensation
# ----------------------------------------------------------------------------

name   = "bandgap"
status = "test case"

# ============================================================================
# Core
# ============================================================================

# Q2 is q2_units single-emitter npn13G2 instances and Q1 is ratio times as many.
[npn_array]
q2_units = 8
ratio    = 8
nx       = 1

# Every resistor is a series string of equal rppd strips, so ratios are strip counts.
[rstring]
unit_w_um        = 1
unit_l_um        = 20
dummies_each_end = 2

[rstring.units]
r5 = 8
r6 = 10
r7 = 11
r8 = 5
r9 = 13

# The divider spans the trim segment at R6's foot, one strip between neighbouring taps.
[rstring.trim]
taps          = 16
segment_units = 3
step_units    = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]

# ============================================================================
# Amplifier, follower and compensation
# ============================================================================

[amplifier]
pair_units   = 16
tail_units   = 105
cascode_w_um = 2
cascode_l_um = 2
load_w_um    = 2
load_l_um    = 10
miller_units = 5

[follower]
w_um    = 20
l_um    = 2
fingers = 2

[mirror]
unit_w_um     = 2
unit_l_um     = 10
pm14_units    = 40
pm15_units    = 12
pm16_units    = 28
curv_units    = [1, 2, 4]
bias_units    = 1
sense_units   = 8
q8_feed_units = 1
rd_feed_units = 3

[compensation]
rc_units  = 213
m_ratio   = 16
nm17_w_um = 3.2
nm17_l_um = 2
nm18_w_um = 1.0
nm18_l_um = 2
rd_units  = 54
q8_units  = 8
q9_units  = 1

[startup]
pulldown_devices = 16
pulldown_w_um    = 0.3
pulldown_l_um    = 50
inject_w_um      = 0.5
inject_l_um      = 10
release_units    = 2
q10_units        = 1
q10_copy_units   = 2
hold_units       = 1

[logic]
pmos_w_um   = 1
nmos_w_um   = 0.5
switch_w_um = 1
l_um        = 0.5

[capacitor]
unit_w_um = 10
unit_l_um = 10

# Vref of the model at tt, 27 C and the reset code. The benches void a DC point
# more than 10 % away from it.
[target]
vref_v = 1.17

# ============================================================================
# Prediction inputs
# ============================================================================

# Resistors at 27 C from 5239.0 ohm per strip at res_typ. Alpha is PM15 over PM14,
# 12 fixed units and 1 per curvature step of 40, and beta is PM16 over PM14.
[prediction]
status         = "test case"
r5_kohm        = 41.9119
r8_kohm        = 26.1949
r9_kohm        = 68.1068
rc_kohm        = 1115.9040
mag_codes      = 16
mag_reset      = 8
mag_ratio_zero = 0.909091
mag_step       = 0.0151515
curv_codes     = 8
curv_reset     = 4
alpha_zero     = 0.3
alpha_step     = 0.025
beta           = 0.7
m_ratio        = 16
sense_units    = 8
bias_units     = 1
q8_feed        = 1
q8_units       = 8
rd_feed        = 3
rd_kohm        = 282.9052
q9_units       = 1
nm17_w_um      = 3.2
nm17_l_um      = 2
nm18_w_um      = 1
nm18_l_um      = 2
