# ----------------------------------------------------------------------------
# size_two_microamp.limits.toml    The bandgap limits with a 2 uA supply
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

# ============================================================================
# Corners
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 2.7
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.6
temp    = 125
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "sf_hot_low"
process = "sf"
vdd     = 2.7
temp    = 125
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"

[[corner]]
name    = "fs_cold_high"
process = "fs"
vdd     = 3.6
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"

# ============================================================================
# Binding rows
# ============================================================================

[[spec]]
name    = "vref_untrimmed"
figure  = "op.vref_v"
min     = 1.15
max     = 1.30
unit    = "V"
cell    = "bandgap"
at      = {vdd = 3.3, temp = 27}
corners = ["tt"]
reason  = "the untrimmed reference is specified at the typical corner"
about   = "Vref at the reset trim code"

[[spec]]
name    = "tc_typical"
figure  = "tc.tc_ppm"
max     = 15
unit    = "ppm/C"
cell    = "bandgap"
corners = ["tt"]
reason  = "the typical corner has its own, tighter limit"
about   = "box method, -40 to 125 C, after the two-temperature trim"

[[spec]]
name    = "tc_corners"
figure  = "tc.tc_ppm"
max     = 30
unit    = "ppm/C"
cell    = "bandgap"
about   = "box method, -40 to 125 C, after the two-temperature trim"

[[spec]]
name    = "vref_trimmed_mc"
figure  = "tc.trim_error_pct"
min     = -0.5
max     = 0.5
unit    = "%"
cell    = "bandgap"
samples = 40
corners = ["tt"]
reason  = "the Monte Carlo run is specified at the typical corner"
about   = "trimmed Vref at 27 C against the design target, every sample"

[[spec]]
name    = "line_regulation"
figure  = "line.line_pct"
max     = 0.1
unit    = "%"
cell    = "bandgap"
about   = "Vref change from 2.7 V to 3.6 V, relative to Vref at 3.3 V"

[[spec]]
name    = "psrr_1khz"
figure  = "psrr.psrr_db"
min     = 60
unit    = "dB"
cell    = "bandgap"

[[spec]]
name    = "supply_current"
figure  = "op.idd_ua"
max     = 2
unit    = "uA"
cell    = "bandgap"
at      = {vdd = 3.3, temp = 27}

[[spec]]
name    = "startup_fast"
figure  = "startup.fast_settle_us"
max     = 1000
unit    = "us"
cell    = "bandgap"
about   = "from zero state, 1 us supply ramp, Vref within 1 % of final"

[[spec]]
name    = "startup_slow"
figure  = "startup.slow_settle_us"
max     = 1000
unit    = "us"
cell    = "bandgap"
about   = "from zero state, 1 ms supply ramp, counted from the ramp end"

[[spec]]
name    = "trim_magnitude_monotonic"
figure  = "trim.mag_min_step_lsb"
min     = 0.5
unit    = "LSB"
cell    = "bandgap"
about   = "smallest step of the 16-code magnitude sweep, in average steps"

[[spec]]
name    = "trim_curvature_monotonic"
figure  = "trim.curv_min_step_lsb"
min     = 0.5
unit    = "LSB"
cell    = "bandgap"
about   = "smallest step of the 8-code curvature sweep, in average steps"

[[spec]]
name    = "model_vref"
figure  = "model.vref_error_pct"
max     = 1.0
unit    = "%"
cell    = "bandgap"
about   = "largest gap between predicted and simulated Vref, -40 to 125 C"

[[spec]]
name    = "model_extremum"
figure  = "model.extremum_error_c"
max     = 15
unit    = "C"
cell    = "bandgap"
about   = "largest gap between predicted and simulated extremum temperatures"

[[spec]]
name    = "hbt_vce"
figure  = "op.vce_max_v"
max     = 1.6
unit    = "V"
cell    = "bandgap"
at      = {vdd = 3.6}
about   = "largest collector-emitter voltage of any npn13G2"

[[spec]]
name    = "loop_phase_margin"
figure  = "stab.pm_deg"
min     = 45
unit    = "deg"
cell    = "bandgap"
about   = "phase margin of the regulation loop, broken at the follower's gate, vref loaded with 1 pF"

[[spec]]
name    = "loop_gain_margin"
figure  = "stab.gm_db"
min     = 10
unit    = "dB"
cell    = "bandgap"
about   = "gain margin of the same loop"

# ============================================================================
# Stretch rows
# ============================================================================

[[spec]]
name    = "tc_typical_stretch"
figure  = "tc.tc_ppm"
max     = 7
unit    = "ppm/C"
cell    = "bandgap"
corners = ["tt"]
reason  = "the stretch limit is given for the typical corner"
stretch = true

[[spec]]
name    = "area_stretch"
figure  = "bandgap.area_um2"
max     = 40000
unit    = "um2"
cell    = "bandgap"
stretch = true

[[spec]]
name    = "startup_stretch"
figure  = "startup.fast_settle_us"
max     = 100
unit    = "us"
cell    = "bandgap"
stretch = true

[[spec]]
name    = "tc_trimmed_mc_stretch"
figure  = "tc.tc_ppm"
max     = 15
unit    = "ppm/C"
cell    = "bandgap"
samples = 40
corners = ["tt"]
reason  = "the Monte Carlo run is specified at the typical corner"
stretch = true

[[spec]]
name    = "vref_trimmed_corners_stretch"
figure  = "tc.trim_error_pct"
min     = -0.5
max     = 0.5
unit    = "%"
cell    = "bandgap"
stretch = true

[[spec]]
name    = "noise_stretch"
figure  = "noise.vn_1khz_nv"
max     = 500
unit    = "nV/rtHz"
cell    = "bandgap"
stretch = true
