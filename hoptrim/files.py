# ----------------------------------------------------------------------------
# files.py    Whole-file writes for generated files
# ----------------------------------------------------------------------------

import os
from pathlib import Path


def write_whole(path, text):
    """Write through a hidden temporary file, so a failure leaves the old file or none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except OSError:
        partial.unlink(missing_ok=True)
        raise
    return path
