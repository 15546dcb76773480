# ============================================================================
#  preflight.py   tools, kit and output folders before a run
# ============================================================================

import shutil
import tempfile
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin.kit import pdk_root

USES = {
    "ngspice": "every simulation",
    "signoff": "the extracted netlist of a laid-out cell",
}


def writable(folder):
    """Make the folder and write a scratch file in it, which also fails for root where a path is no folder."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise CutmarginError(f"{folder}: the output folder cannot be written, as it is a file")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".writable"):
            pass
    except OSError as error:
        raise CutmarginError(f"{folder}: the output folder cannot be written ({error.strerror})") from None
    return folder


def check_run(outputs, tools=("ngspice",)):
    """Refuse a run whose kit, tools or output folders are missing, before its first simulation."""
    pdk_root()
    for tool in tools:
        if shutil.which(tool) is None:
            raise CutmarginError(f"{tool} is not on PATH, and {USES[tool]} needs it")
    for folder in outputs:
        writable(folder)
