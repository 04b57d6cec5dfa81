# ----------------------------------------------------------------------------
# mos_cases.py    Synthetic sweeps and damaged fit files of the sg13_hv MOS
# ----------------------------------------------------------------------------

import numpy as np

from hoptrim.fit import mos

from . import fit_file

# Each case gives a pattern, its replacement and words of the expected reason. It is
# applied to the first match, or to every match for the names in EVERY_MATCH.
FIT_FILE_GARBLES = {
    "key_missing":    (r"^n0 .*\n", "", "key 'n0' is missing"),
    "value_text":     (r"^(vth0_v\s*=\s*).*$", r'\1"0.59 V"', "key 'vth0_v' is not a number"),
    "beta_zero":      (r"^(beta0_a_per_v2\s*=\s*)\S+", r"\g<1>0", "'beta0_a_per_v2' is not positive"),
    "beta_negative":  (r"^(beta0_a_per_v2\s*=\s*)(\S+)", r"\g<1>-\2", "'beta0_a_per_v2' is not positive"),
    "beta_missing":   (r"^beta0_a_per_v2 .*\n", "", "key 'beta0_a_per_v2' is missing"),
    "phi_zero":       (r"^(phi0_v\s*=\s*)\S+", r"\g<1>0", "'phi0_v' is not positive"),
    "width_zero":     (r"^(w_um\s*=\s*)\S+", r"\g<1>0", "w_um and l_um must be positive"),
    "corner_other":   (r'^corner(\s*)= "mos_\w+"', r'corner\1= "mos_ss"', "holds corner 'mos_ss'"),
    "t0_other":       (r"^(t0_k\s*=\s*)\S+", r"\g<1>300", "t0_k is 300, expected 300.15"),
    "t0_missing":     (r"^t0_k .*\n", "", "key 't0_k' is missing"),
    "temp_max_other": (r"^(temp_max_c\s*=\s*)\S+", r"\g<1>150", "temp_max_c is 150, expected 125"),
    "temp_min_other": (r"^(temp_min_c\s*=\s*)\S+", r"\g<1>-55", "temp_min_c is -55, expected -40"),
    "device_other":   (r'^(device\s*=\s*)"sg13_hv_nmos"', r'\1"sg13_hv_pmos"',
                       "device is 'sg13_hv_pmos', expected 'sg13_hv_nmos'"),
    "pmos_missing":   (r"^\[pmos", "[pmoss", "table \\[pmos\\] is missing"),
    "no_geometry":    (r"^\[nmos\.", "[other.", "no fitted geometry"),
    "length_other":   (r"^(l_um\s*=\s*)2$", r"\g<1>3", "more than one channel length"),
    "ratio_shared":   (r"^(w_um\s*=\s*)2$", r"\g<1>1", "two geometries share one W/L"),
    "drain_text":     (r"^(drain_v\s*=\s*)\[", r'\1["x", ', "key 'drain_v' is not a number"),
    "drain_empty":    (r"^(drain_v\s*=\s*)\[.*\]$", r"\1[]", "key 'drain_v' is not a list"),
    "bound_missing":  (r"^bound_pct .*\n", "", "key 'bound_pct' is missing"),
    "truncated":      (r"theta_per_v[\s\S]*", "theta_per", "not a readable TOML file"),
    "not_toml":       (r"\A[\s\S]*", "[nmos\nvth0_v = = 1\n", "not a readable TOML file"),
}

EVERY_MATCH = ("pmos_missing", "no_geometry")


def garble(text, name):
    return fit_file.garble(FIT_FILE_GARBLES, EVERY_MATCH, text, name)


# ============================================================================
# Sweeps
# ============================================================================

def sweep_text(device, currents, gates=None):
    """A wrdata file of the gate sweep nested in the temperature sweep."""
    grid = mos.gate_grid(device)
    if gates is None:
        sign = 1.0 if device.key == "nmos" else -1.0
        gates = sign * np.tile(grid, len(mos.temperatures()))
    return "".join(f" {gate:.8e}  {value:.8e} \n" for gate, value in zip(gates, currents))


def grid_currents(device):
    """Positive currents, one per swept row, that differ from row to row."""
    count = len(mos.temperatures()) * len(mos.gate_grid(device))
    return 1e-9 * (1.0 + np.arange(count, dtype=float))


def model_points(device, parameters, temps_c=None):
    """Points in the layout of mos.sweep, with the model's own current."""
    gates = mos.gate_grid(device)
    temps_c = mos.temperatures() if temps_c is None else np.asarray(temps_c, dtype=float)
    blocks = []
    for drain in device.drains_v:
        for bulk in device.bulks_v:
            vgs, temp_k = (array.ravel() for array in np.meshgrid(gates, temps_c + mos.KELVIN))
            vds = np.full_like(vgs, drain)
            vsb = np.full_like(vgs, bulk)
            blocks.append(np.column_stack([vgs, vds, vsb, temp_k,
                                           mos.current(parameters, vgs, vds, vsb, temp_k)]))
    return np.vstack(blocks)


def model_sweeps(fits):
    """Every device and geometry of mos.sweep, from a loaded fit."""
    data = {}
    for device in mos.DEVICES.values():
        fitted = {geometry.name: geometry for geometry in fits.devices[device.model].geometries}
        for geometry in mos.GEOMETRIES:
            data[(device.key, geometry.name)] = model_points(device, fitted[geometry.name].parameters)
    return data
