# ----------------------------------------------------------------------------
# fit_file.py    Damage applied to a fit file's text
# ----------------------------------------------------------------------------

import re


def garble(cases, every_match, text, name):
    """Apply one case of cases to the first match, or to every match for every_match."""
    pattern, replacement, _ = cases[name]
    limit = 0 if name in every_match else 1
    changed, count = re.subn(pattern, replacement, text, count=limit, flags=re.MULTILINE)
    if count < 1:
        raise ValueError(f"{name}: pattern not found, the case no longer fits the file")
    return changed
