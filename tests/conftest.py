# ----------------------------------------------------------------------------
# conftest.py    Test setup shared by the test files
# ----------------------------------------------------------------------------

import os
from pathlib import Path

# Set as the Makefile sets it for the kit's PCells
root = os.environ.get("PDK_ROOT")
if root and "KLAYOUT_PATH" not in os.environ:
    os.environ["KLAYOUT_PATH"] = str(Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout")
