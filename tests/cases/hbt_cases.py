# ----------------------------------------------------------------------------
# hbt_cases.py    Synthetic sweeps and damaged fit files of the npn13G2
# ----------------------------------------------------------------------------

import numpy as np

from hoptrim.fit import hbt

from . import fit_file

# Each case gives a pattern, its replacement and words of the expected reason. It is
# applied to the first match, or to every match for the names in EVERY_MATCH.
FIT_FILE_GARBLES = {
    "key_missing":     (r"^vg0_v .*\n", "", "key 'vg0_v' is missing"),
    "value_text":      (r"^(vbe_t0_v\s*=\s*).*$", r'\1"0.66 V"', "key 'vbe_t0_v' is not a number"),
    "eta_text":        (r"^(eta_minus_zeta\s*=\s*).*$", r'\1"four"', "key 'eta_minus_zeta' is not a number"),
    "nf_text":         (r"^(nf\s*=\s*).*$", r"\1true", "key 'nf' is not a number"),
    "t0_text":         (r"^(t0_k\s*=\s*).*$", r'\1"300.15"', "key 't0_k' is not a number"),
    "t0_missing":      (r"^t0_k .*\n", "", "key 't0_k' is missing"),
    "raw_short":       (r"^(vbe_raw_v\s*=\s*)\[([^,]+), ([^,]+), [^\]]+\]$", r"\1[\2, \3]",
                        "not a list of 3 numbers"),
    "raw_text":        (r"^(vbe_raw_v\s*=\s*)\[([^,]+), ", r'\1["x", ', "key 'vbe_raw_v' is not a number"),
    "corner_other":    (r'^corner(\s*)= "hbt_\w+"', r'corner\1= "hbt_other"', "holds corner"),
    "ptat_missing":    (r"^\[ptat", "[patt", "table 'ptat' is missing"),
    "pairs_missing":   (r"^\[nf\.", "[pairs.", "holds no pair"),
    "pair_reversed":   (r"^(low_a\s*=\s*)\S+", r"\g<1>1e-04", "currents out of order"),
    "current_zero":    (r"^(current_a\s*=\s*)\S+", r"\g<1>0", "not positive"),
    "truncated":       (r"eta_minus_zeta[\s\S]*", "eta_minu", "not a readable TOML file"),
    "not_toml":        (r"\A[\s\S]*", "[constant\nvg0_v = = 1\n", "not a readable TOML file"),
}

EVERY_MATCH = ("ptat_missing", "pairs_missing")


def garble(text, name):
    return fit_file.garble(FIT_FILE_GARBLES, EVERY_MATCH, text, name)


# ============================================================================
# Sweeps of an ideal VBIC junction
# ============================================================================

def vbic_vbe(card, vbic_is, bias, current, temps_c, t0_k=hbt.T0):
    """VBE of ngspice's VBIC forward junction alone, with no resistance or base current."""
    temp_k = np.asarray(temps_c, dtype=float) + hbt.KELVIN
    tnom_k = card.tnom_c + hbt.KELVIN
    ratio = temp_k / tnom_k
    vt = hbt.thermal_voltage(temp_k)
    saturation = card.saturation_current(1, vbic_is) \
        * (ratio ** card.xis * np.exp(-card.ea * (1 - ratio) / vt)) ** (1 / card.nf)
    emission = card.nf * (1 + card.tnf * (temp_k - tnom_k))
    forced = current * temp_k / t0_k if bias == "ptat" else current
    return emission * vt * np.log(forced / saturation)


def ideal_sweeps(card, vbic_is=1.0):
    temps = hbt.sweep_temps()
    return {(bias, current): (temps, vbic_vbe(card, vbic_is, bias, current, temps))
            for bias, current in hbt.sweep_plan()}


def orthogonal(basis, size, seed_vector):
    """A perturbation that the basis cannot fit, scaled to a largest value of size."""
    coefficients = np.linalg.lstsq(basis, seed_vector, rcond=None)[0]
    rest = seed_vector - basis @ coefficients
    return rest * (size / np.max(np.abs(rest)))


def vbe_past_limit(temps_c, vbe, factor):
    """VBE whose fit residual is factor times the bound."""
    basis = hbt.vbe_basis(temps_c)
    smooth = basis @ np.linalg.lstsq(basis, vbe, rcond=None)[0]
    seed = np.cos(np.linspace(0, 7, len(temps_c)))
    return smooth + orthogonal(basis, hbt.RESIDUAL_LIMIT_UV * 1e-6 * factor, seed)


def nf_past_limit(temps_c, nf, tnf, tnom_c, factor):
    temps_c = np.asarray(temps_c, dtype=float)
    basis = np.column_stack([np.ones_like(temps_c), temps_c - tnom_c])
    line = nf * (1 + tnf * (temps_c - tnom_c))
    seed = np.sin(np.linspace(0, 9, len(temps_c)))
    return line + orthogonal(basis, hbt.NF_RESIDUAL_LIMIT * factor, seed)


def sweep_text(temps_c, vbe, forced):
    return "".join(f" {t:.8e}  {v:.8e}  {i:.8e} \n" for t, v, i in zip(temps_c, vbe, forced))
