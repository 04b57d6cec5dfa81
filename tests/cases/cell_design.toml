# ----------------------------------------------------------------------------
# cell_design.toml    Fixed bandgap sizes for the cell and netlist tests
# ----------------------------------------------------------------------------

# The counts below are test input and follow no sizing. The string has 101
# strips and the array 64 devices, which the guard-ring tests name.
name   = "bandgap"
status = "test case"

# ============================================================================
# Cell npn_array
# ============================================================================

[npn_array]
q2_units = 4
ratio    = 8
nx       = 1

# ============================================================================
# Cell rstring
# ============================================================================

[rstring]
unit_w_um        = 1.0
unit_l_um        = 20.0
dummies_each_end = 2

[rstring.units]
r5 = 30
r6 = 8
r7 = 10
r8 = 20
r9 = 12

[rstring.trim]
taps          = 16
segment_units = 2
step_units    = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]

# ============================================================================
# Rest of the bandgap
# ============================================================================

[amplifier]
pair_units   = 2
tail_units   = 7
cascode_w_um = 2.0
cascode_l_um = 2.0
load_w_um    = 2.0
load_l_um    = 10.0
miller_units = 3

[follower]
w_um    = 20.0
l_um    = 2.0
fingers = 2

[mirror]
unit_w_um     = 2.0
unit_l_um     = 10.0
pm14_units    = 10
pm15_units    = 6
pm16_units    = 5
curv_units    = [1, 2, 4]
bias_units    = 1
sense_units   = 8
q8_feed_units = 1
rd_feed_units = 3

[compensation]
rc_units  = 0
m_ratio   = 8
nm17_w_um = 1.6
nm17_l_um = 2.0
nm18_w_um = 1.0
nm18_l_um = 2.0
rd_units  = 4
q8_units  = 2
q9_units  = 1

[startup]
pulldown_devices = 4
pulldown_w_um    = 0.3
pulldown_l_um    = 50.0
inject_w_um      = 0.5
inject_l_um      = 10.0
release_units    = 6
q10_units        = 1
q10_copy_units   = 2
hold_units       = 1

[logic]
pmos_w_um   = 1.0
nmos_w_um   = 0.5
switch_w_um = 1.0
l_um        = 0.5

[capacitor]
unit_w_um = 10.0
unit_l_um = 10.0
