# ============================================================================
#  test_last_bits.py   sizes and datasheet figures with the fit one ulp away
# ============================================================================

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cutmargin.calibrate import MISMATCH_FILE
from cutmargin.cell import load_cell, load_sizing
from cutmargin.cli import predictor
from cutmargin.compare import datasheet_figures, differences, sizing_figures
from cutmargin.confirm import BENCHES, MISMATCH_ROWS, Row, mismatch_row, write_table
from cutmargin.datasheet.confirm_tables import load_confirm
from cutmargin.datasheet.sheet import Run
from cutmargin.datasheet.text import agreement_lines
from cutmargin.kit import load_corners
from cutmargin.model import PARAMETERS
from cutmargin.sizer import load_spec, nearest_mode, size, sizing_text

ROOT        = Path(__file__).resolve().parents[1]
CALIBRATION = Path(__file__).parent / "cases" / "calibration"
CONFIRM     = Path(__file__).parent / "cases" / "datasheet"
LIMITS      = ROOT / "signoff" / "cm10t.limits.toml"
CELLS       = ("cm6t", "cm10t")
SAMPLES     = 40


# ----------------------------------------------------------------------------
#  Calibration one ulp away
# ----------------------------------------------------------------------------

def corners():
    return {corner.name: corner for corner in load_corners(LIMITS)}


def moved_calibration(folder, direction):
    """The committed calibration with every fitted parameter and sigma moved one ulp; the count moved."""
    folder.mkdir(parents=True, exist_ok=True)
    limit = direction * np.inf
    moved = 0
    for name in corners():
        data = json.loads((CALIBRATION / f"{name}.json").read_text())
        for device in data["devices"].values():
            for size in device["sizes"]:
                for parameter in PARAMETERS:
                    size[parameter] = float(np.nextafter(size[parameter], limit))
                    moved += 1
        (folder / f"{name}.json").write_text(json.dumps(data, indent=1, sort_keys=True))
    data = json.loads((CALIBRATION / MISMATCH_FILE).read_text())
    for device in data["devices"].values():
        for size in device["sizes"]:
            size["a_vt_mv_um"] = float(np.nextafter(size["a_vt_mv_um"], limit))
            moved += 1
    (folder / MISMATCH_FILE).write_text(json.dumps(data, indent=1, sort_keys=True))
    return moved


@pytest.fixture(scope="module")
def calibrations(tmp_path_factory):
    missing = [name for name in corners() if not (CALIBRATION / f"{name}.json").is_file()]
    assert not missing, f"{CALIBRATION} holds no fit of {', '.join(missing)}; copy a new build/calib there"
    folders = {0: CALIBRATION}
    for direction in (1, -1):
        folders[direction] = tmp_path_factory.mktemp(f"moved{direction:+d}")
        assert moved_calibration(folders[direction], direction) > 0
    return folders


def test_every_parameter_moves(calibrations):
    for direction in (1, -1):
        for name in (*corners(), "mismatch"):
            old = json.loads((CALIBRATION / f"{name}.json").read_text())
            new = json.loads((calibrations[direction] / f"{name}.json").read_text())
            keys = ("a_vt_mv_um",) if name == "mismatch" else PARAMETERS
            for old_device, new_device in zip(old["devices"].values(), new["devices"].values()):
                for old_size, new_size in zip(old_device["sizes"], new_device["sizes"]):
                    for key in keys:
                        assert (new_size[key] - old_size[key]) * direction > 0, (name, key)


# ----------------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------------

def sizing_lines(cell_name, folder):
    cell = load_cell(ROOT / "cells" / f"{cell_name}.toml")
    spec = f"specs/{cell_name}.toml"
    targets = load_spec(ROOT / spec, cell, list(corners().values()))
    sizes, worst, _, misses = size(cell, targets, predictor(cell, folder), nearest_mode(ROOT / spec))
    return sizing_text(cell, sizes, spec, targets, worst, misses).splitlines()


@pytest.fixture(scope="module")
def sized(calibrations):
    """Sizes from each moved calibration; the committed sizing files stand for the unmoved one,
    since make sizes holds them to the sizer's output on the calibration copied here."""
    found = {(cell, 0): (ROOT / "sizing" / f"{cell}.toml").read_text().splitlines() for cell in CELLS}
    found.update({(cell, direction): sizing_lines(cell, calibrations[direction]) for cell in CELLS
                  for direction in (1, -1)})
    return found


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("cell", CELLS)
def test_sizes_pass_their_check(sized, cell, direction):
    found, _ = differences(sized[cell, 0], sized[cell, direction], sizing_figures, "committed", "moved")
    assert found == []


# ----------------------------------------------------------------------------
#  Datasheet
# ----------------------------------------------------------------------------

def confirm_text(folder, scratch):
    """Section 5 of the datasheet from the model of folder and the simulated figures of a confirm table."""
    named = corners()
    agreements, runs = {}, {}
    for cell_name in ("cm10t", "cm6t"):
        cell = load_cell(ROOT / "cells" / f"{cell_name}.toml")
        sizes = load_sizing(ROOT / "sizing" / f"{cell_name}.toml", cell)
        model = predictor(cell, folder)
        rows = []
        for entry in load_confirm(CONFIRM / f"confirm_{cell_name}.csv", cell_name, list(named)):
            corner = named[entry.corner]
            if entry.figure in BENCHES:
                rows.append(Row(cell_name, corner.name, entry.figure, model.value(entry.figure, sizes, corner),
                                entry.simulated))
                continue
            spread = model.spread(MISMATCH_ROWS[entry.figure][0], sizes, corner)
            rows.append(mismatch_row(cell_name, corner.name, entry.figure, spread, SAMPLES, entry.simulated))
        table = scratch / f"{cell_name}.csv"
        write_table(table, rows)
        agreements[cell_name] = load_confirm(table, cell_name, list(named))
        runs[cell_name] = Run(f"Confirm run of {cell_name}", f"cutmargin confirm {cell_name}", "", "", "")
    return agreement_lines(SimpleNamespace(agreements=agreements, pending=[], runs=runs))


@pytest.fixture(scope="module")
def sections(calibrations, tmp_path_factory):
    return {direction: confirm_text(folder, tmp_path_factory.mktemp(f"confirm{direction:+d}"))
            for direction, folder in calibrations.items()}


def test_datasheet_section_holds_model_figures(sections):
    assert sum(1 for figures in datasheet_figures(sections[0]) if figures) > 0


@pytest.mark.parametrize("direction", [1, -1])
def test_datasheet_passes_its_check(sections, direction):
    found, _ = differences(sections[0], sections[direction], datasheet_figures, "committed", "moved")
    assert found == []
