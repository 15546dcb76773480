# ============================================================================
#  projects.py   scratch copies of the project for command tests
# ============================================================================

import shutil
from pathlib import Path

from cutmargin.model import DeviceTable, Params, SizeFit, save_corner

ROOT = Path(__file__).resolve().parents[1]

# Inputs that the commands read and may be edited by a test are copied, the
# rest is linked; build/ takes only the views, so every output is the copy's.
COPIED   = ("cells", "signoff", "specs", "sizing")
SKIPPED  = ("build", ".git", ".venv")
VIEWS    = ("netlist", "benches", "gds", "lef", "xschem")

NMOS = Params(vt0=0.5, n=1.3, kp=300e-6, theta=0.5, eta=0.02, lam=0.1)
PMOS = Params(vt0=0.5, n=1.3, kp=75e-6, theta=0.3, eta=0.02, lam=0.1)


def scratch_project(folder):
    """A folder that runs the commands like the project's root, with its own build/."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    for entry in ROOT.iterdir():
        if entry.name in SKIPPED:
            continue
        if entry.name in COPIED:
            shutil.copytree(entry, folder / entry.name)
        else:
            (folder / entry.name).symlink_to(entry)
    (folder / "build").mkdir()
    for name in VIEWS:
        (folder / "build" / name).symlink_to(ROOT / "build" / name)
    return folder


def calibration(folder, corners=("tt",)):
    """Tables of one size a device that load_corner takes, for runs that stop before any prediction."""
    tables = {"nfet_01v8": DeviceTable("nfet_01v8", 27.0, [SizeFit(0.42, 0.15, NMOS)]),
              "pfet_01v8": DeviceTable("pfet_01v8", 27.0, [SizeFit(0.42, 0.15, PMOS)])}
    checks = {name: [{"w": 0.42, "l": 0.15, "high_error": 0.0, "low_error": 0.0}] for name in tables}
    for corner in corners:
        save_corner(Path(folder) / f"{corner}.json", corner, tables, extra={"checks": checks})
