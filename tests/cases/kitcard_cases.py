# ----------------------------------------------------------------------------
# kitcard_cases.py    Damaged copies of the kit's model cards
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

FILES = ("sg13g2_hbt_mod.lib", "cornerHBT.lib", "resistors_mod.lib", "cornerRES.lib")

# Each case names the file, the old text, the new text and words of the expected reason.
# The first occurrence is replaced, and new text None cuts the file off at the old text.
HBT = {
    "nf_garbled":     ("sg13g2_hbt_mod.lib", "+ nf = 1.018", "+ nf = 1.0x18", "does not parse"),
    "ea_text":        ("sg13g2_hbt_mod.lib", "+ ea = 1.056", "+ ea = abc", "does not parse"),
    "xis_infinite":   ("sg13g2_hbt_mod.lib", "+ xis = 2.30", "+ xis = 1e999", "not finite"),
    "tnf_missing":    ("sg13g2_hbt_mod.lib", "+ tnf = 0.00015\n", "", "tnf is missing"),
    "vaf_missing":    ("sg13g2_hbt_mod.lib", "+ vef = 189\n", "", "vef is missing"),
    "tnom_missing":   ("sg13g2_hbt_mod.lib", "+ tnom = 27\n", "", "tnom is missing"),
    "is_missing":     ("sg13g2_hbt_mod.lib", "+ is = '4.81E-17*(Nx*0.25)*vbic_is'\n", "",
                       "is is missing"),
    "is_other_form":  ("sg13g2_hbt_mod.lib", "'4.81E-17*(Nx*0.25)*vbic_is'", "'4.81E-17*Nx'",
                       "IS expression"),
    "is_unit_text":   ("sg13g2_hbt_mod.lib", "'4.81E-17*(Nx*0.25)*vbic_is'",
                       "'4.8I-17*(Nx*0.25)*vbic_is'", "does not parse"),
    "subckt_renamed": ("sg13g2_hbt_mod.lib", ".subckt npn13G2 c b e bn", ".subckt npn13G2x c b e bn",
                       "subckt npn13G2 not found"),
    "model_renamed":  ("sg13g2_hbt_mod.lib", ".model npn13G2_NX_vbic npn", ".model npn13G2_NY_vbic npn",
                       "model npn13G2_NX_vbic not found"),
    "truncated":      ("sg13g2_hbt_mod.lib", "+ ibei = ", None, "is missing"),
}

RPPD = {
    "tc2_missing":    ("resistors_mod.lib", "+tc2=0.4e-6\n", "", "tc2 is missing"),
    "tc1_garbled":    ("resistors_mod.lib", "+tc1=170e-6", "+tc1=1.7.0e-4", "does not parse"),
    "rsh_expression": ("resistors_mod.lib", "+rsh=rsh_rppd", "+rsh=rsh_rppd*1.1",
                       "neither a number nor a parameter name"),
    "subckt_renamed": ("resistors_mod.lib", ".subckt rppd 1 2 bn", ".subckt rppdx 1 2 bn",
                       "subckt rppd not found"),
    "section_gone":   ("cornerRES.lib", ".LIB res_typ\n", ".LIB res_tip\n", "section res_typ not found"),
    "sheet_garbled":  ("cornerRES.lib", ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 26o.0",
                       "does not parse"),
    "sheet_missing":  ("cornerRES.lib", ".param rsh_rppd  = 260.0\n", "\n", "has no parameter rsh_rppd"),
}


def copy(models, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        shutil.copyfile(Path(models) / name, folder / name)
    return folder


def garble(folder, file, old, new):
    """Replace the first occurrence of old, or cut the file there when new is None."""
    path = Path(folder) / file
    text = path.read_bytes().decode("latin-1")
    index = text.find(old)
    if index < 0:
        raise ValueError(f"{file}: '{old.strip()}' not found, the case no longer fits the kit")
    text = text[:index] if new is None else text[:index] + new + text[index + len(old):]
    path.write_bytes(text.encode("latin-1"))
    return path
