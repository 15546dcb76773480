# ============================================================================
#  test_datasheet.py   datasheet inputs, text and its check
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cutmargin import CutmarginError, stimulus
from cutmargin.bench import iread_figures, leak_figures, lowest_bistable, read_butterfly, read_sides
from cutmargin.datasheet import DatasheetError, check, differences, generate
from cutmargin.cell import load_cell
from cutmargin.datasheet.common import EXTRACTED, OUTPUT, PLOTS, READ_LEAK, REPORT, RUNS, SIM, VALUES
from cutmargin.datasheet.sheet import collect, row_results
from cutmargin.datasheet.signoff_report import Row, Value, load_rows, load_values
from cutmargin.datasheet.views import klayout_python
from cutmargin.kit import load_corners
from cutmargin.measure import butterfly, decode_reads, disturbance, ncurve, write_delay
from cutmargin.pattern import expected_readback, read_pattern

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases" / "datasheet"
VDD    = 1.8
COMMIT = "0123abc"

# Project files the datasheet reads, taken as they stand
PROJECT = ["signoff/cm10t.limits.toml", "cells/cm10t.toml", "sizing/cm10t.toml", "specs/cm10t.toml",
           "cells/cm6t.toml", "sizing/cm6t.toml", "specs/cm6t.toml", "views/lef/cm10t.lef",
           "views/lef/cm10t_array16x4.lef", "views/lef/cm10t_array16.lef", "doc/reports/pattern16.rst",
           "doc/reports/yield.rst", "doc/reports/read_leak.rst", "doc/reports/yield_rsnm_worst_sf_hot.png",
           "doc/reports/yield_wti_worst_sf_cold.png", "doc/reports/yield_drv_ss_hot_ss_hot.png", "Makefile"]

# Case files and where the datasheet looks for them
PLACED = {"report.json": REPORT, "values.csv": VALUES, "confirm_cm10t.csv": "build/confirm/cm10t.csv",
          "confirm_cm6t.csv": "build/confirm/cm6t.csv", "pending": "signoff/pending",
          "short.pattern": "benches/patterns/cm10t_array16x4.pattern"}

# Drawn boxes (left, bottom, right, top) whose areas are the report's
BOXES = {"cm10t": (0.0, -0.25, 3.05, 3.18), "cm10t_array16x4": (0.0, -0.25, 13.76, 49.29),
         "cm10t_array16": (0.0, -0.25, 50.36, 49.29)}


# ----------------------------------------------------------------------------
#  Synthetic run
# ----------------------------------------------------------------------------

def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def inverter(x, threshold, supply=VDD, floor=0.0, width=0.05):
    return floor + (supply - floor) / (1.0 + np.exp((x - threshold) / width))


def write_butterfly(folder, stem, forward_threshold, reverse_threshold, floor=0.0):
    sweep = np.linspace(0.0, VDD, 181)
    write_table(folder / f"{stem}_forward.txt", ["v-sweep", "v(q)", "v(qb)"],
                [sweep, sweep, inverter(sweep, forward_threshold, floor=floor)])
    write_table(folder / f"{stem}_reverse.txt", ["v-sweep", "v(qb)", "v(q)"],
                [sweep, sweep, inverter(sweep, reverse_threshold, floor=floor)])
    result, _, _ = read_butterfly(folder / f"{stem}_forward.txt", folder / f"{stem}_reverse.txt")
    (folder / "command.log").write_text(f"{stem}_mv = {1e3 * result.snm:.2f}\n")


def write_ncurves(folder, scale_q, scale_qb, printed=None):
    """N-curves of Q and QB, and the figures a bench prints of them."""
    sweep = np.linspace(0.0, VDD, 181)
    found = {}
    for name, node, current, other, scale in (("ncurve.txt", "v(q)", "iq", "v(qb)", scale_q),
                                              ("ncurve_qb.txt", "v(qb)", "iqb", "v(q)", scale_qb)):
        curve = scale * (sweep - 0.2) * (sweep - 0.9) * (sweep - 1.6)
        write_table(folder / name, ["v-sweep", node, current, other], [sweep, sweep, curve, VDD - sweep])
        found[current] = 1e6 * ncurve(sweep, curve).wti
    smaller = min(found.values()) if printed is None else printed
    (folder / "command.log").write_text(f"wti_q_ua = {found['iq']:.3f}\nwti_qb_ua = {found['iqb']:.3f}\n"
                                        f"wti_ua = {smaller:.3f}\n")
    return found


def write_scan(folder, supplies):
    results = []
    for index, supply in enumerate(supplies):
        sweep = np.linspace(0.0, supply, 101)
        level = np.full(sweep.size, supply)
        for side, names in (("forward", ["v-sweep", "v(q)", "v(qb)", "v(vdd)"]),
                            ("reverse", ["v-sweep", "v(qb)", "v(q)", "v(vdd)"])):
            write_table(folder / f"drv_{side}_{index}.txt", names,
                        [sweep, sweep, inverter(sweep, supply / 2, supply, width=0.0625), level])
        result, _, _ = read_butterfly(folder / f"drv_forward_{index}.txt", folder / f"drv_reverse_{index}.txt")
        results.append(result)
        if result.closed:
            break
    return results


def ramp(time, start, low, high, rise=0.1):
    return low + (high - low) * np.clip((time - start) / rise, 0.0, 1.0)


def write_wdelay(folder):
    row = stimulus.WDELAY_ROW
    time = np.linspace(0.0, 3 * stimulus.SLOT, 3601)
    word = np.zeros(time.size)
    q = np.zeros(time.size)
    for slot, write in enumerate(stimulus.WDELAY):
        start = slot * stimulus.SLOT
        word += ramp(time, start + stimulus.WORD_RISE, 0.0, VDD) - ramp(time, start + stimulus.WORD_FALL, 0.0, VDD)
        if slot:
            q += (1 if write.bit else -1) * ramp(time, start + stimulus.WORD_RISE + 0.05, 0.0, VDD, 0.25 + 0.05 * slot)
    write_table(folder / "wdelay.txt", ["time", f"v(x{row}.q)", f"v(x{row}.qb)", f"v(wwl{row})", "v(bl0)", "v(blb0)"],
                [1e-9 * time, q, VDD - q, word, np.full(time.size, VDD), np.full(time.size, VDD)])
    delays = [write_delay(time, word, q if write.bit else VDD - q, VDD, slot * stimulus.SLOT)
              for slot, write in enumerate(stimulus.WDELAY) if slot]
    (folder / "post.log").write_text(f"delay_ps = {1e3 * max(delays):.1f}\n")


def write_halfsel(folder):
    writes = stimulus.HALFSEL
    rows, columns = stimulus.HALFSEL_ROWS, stimulus.HALFSEL_COLUMNS
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    time = np.linspace(0.0, len(writes) * stimulus.SLOT, 18001)
    gaps = {cell: np.zeros(time.size) for cell in cells}
    words = {row: np.zeros(time.size) for row in range(rows)}
    data = {cell: None for cell in cells}
    for slot, write in enumerate(writes):
        start = slot * stimulus.SLOT
        words[write.row] += ramp(time, start + stimulus.WORD_RISE, 0.0, VDD) - \
            ramp(time, start + stimulus.WORD_FALL, 0.0, VDD)
        cell = (write.row, write.column)
        before = 0.0 if data[cell] is None else (VDD if data[cell] else -VDD)
        gaps[cell] += ramp(time, start + stimulus.WORD_RISE, 0.0, (VDD if write.bit else -VDD) - before)
        data[cell] = write.bit
    # A dip in the row half-selected cell of the sixth write
    dipped = (writes[5].row, 1 - writes[5].column)
    inside = (time > 5 * stimulus.SLOT + 3.0) & (time < 5 * stimulus.SLOT + 4.0)
    gaps[dipped][inside] *= 0.8
    names, columns_ = ["time"], [1e-9 * time]
    for cell in cells:
        names += [f"v(xr{cell[0]}c{cell[1]}.q)", f"v(xr{cell[0]}c{cell[1]}.qb)"]
        columns_ += [0.5 * VDD + 0.5 * gaps[cell], 0.5 * VDD - 0.5 * gaps[cell]]
    for row in range(rows):
        names.append(f"v(wwl{row})")
        columns_.append(words[row])
    write_table(folder / "halfsel.txt", names, columns_)
    result = disturbance(time, gaps, stimulus.slot_windows(writes), stimulus.expected_data(writes, rows, columns),
                         [stimulus.half_selected(write, rows, columns) for write in writes])
    (folder / "post.log").write_text(f"disturbed = {result.disturbed}\nhs_min_mv = {1e3 * result.least:.2f}\n")


def write_pattern(folder, pattern_path, word_delay=0.15):
    header, operations = read_pattern(pattern_path)
    _, rows, columns = header
    _, reads, _, stop = stimulus.pattern_events(operations, rows, columns)
    expected = [line.split()[1] for line in expected_readback(header, operations)]
    time = np.linspace(0.0, stop, int(round(stop / 0.01)) + 1)
    lines = {f"v({kind}{column})": np.full(time.size, VDD) for column in range(columns) for kind in ("bl", "blb")}
    words = {f"v(wl{row})": np.zeros(time.size) for row in range(rows)}
    for read, bits in zip(reads, expected):
        rise = read.sense - stimulus.SENSE
        words[f"v(wl{read.row})"] += ramp(time, rise + word_delay - 0.05, 0.0, VDD) - \
            ramp(time, rise + 0.7, 0.0, VDD)
        for column, bit in enumerate(bits):
            falling = lines[f"v(blb{column})" if bit == "1" else f"v(bl{column})"]
            falling -= ramp(time, rise, 0.0, 0.4 + 0.01 * column, stimulus.SENSE) - \
                ramp(time, rise + 0.7, 0.0, 0.4 + 0.01 * column, 0.2)
    names = list(lines) + list(words)
    write_table(folder / "pattern.txt", ["time", *names], [1e-9 * time, *lines.values(), *words.values()])
    splits = [lines[f"v(bl{column})"] - lines[f"v(blb{column})"] for column in range(columns)]
    result = decode_reads(time, splits, [read.sense for read in reads],
                          [(int(line.split()[0]), line.split()[1]) for line in expected_readback(header, operations)])
    (folder / "post.log").write_text(f"errors = {result.errors}\nread_split_min_mv = {1e3 * result.least:.2f}\n"
                                     f"halfselected = 6\n")
    return 1e3 * min(read.sense - (read.sense - stimulus.SENSE + word_delay) for read in reads)


POINT_HEADER = " qb v(q) v(qb) bl_current blb_current vdd_current"
SIDES        = read_sides(load_cell(ROOT / "cells" / "cm10t.toml"))


def write_point(root, bench, corner, bl, blb=1e-12, supply=15e-12, q=0.1, qb=VDD):
    """Table and printed figures of a read-current or leakage run at one corner."""
    folder = root / SIM / bench / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.txt").write_text(f"{POINT_HEADER}\n {qb: .8e} {q: .8e} {qb: .8e} {bl: .8e} {blb: .8e} "
                                         f"{supply: .8e}\n")
    measure = iread_figures if bench == "iread" else leak_figures
    figures = measure(folder / f"{bench}.txt", SIDES, "VDD", VDD)
    (folder / "command.log").write_text("".join(f"{name} = {value:.3f}\n" for name, value in figures.items()))
    return figures


def write_points(root):
    netlist = "* cm10t, extracted by Magic\n.subckt cm10t BL BLB WL WWL WCS VDD VSS\n.ends\n"
    for path in (root / EXTRACTED, *(root / SIM / bench / "netlists" / "cm10t.spice" for bench in ("iread", "leak"))):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist)
    for index, corner in enumerate(corner.name for corner in load_corners(ROOT / "signoff" / "cm10t.limits.toml")):
        write_point(root, "iread", corner, (80.0 + index) * 1e-6, blb=1e-12)
        write_point(root, "leak", corner, (0.2 + 0.1 * index) * 1e-12, blb=0.03e-12, supply=(15.0 + index) * 1e-12)


def write_gds(root):
    script = "import sys, klayout.db as db\n"
    for name, box in BOXES.items():
        script += (f"layout = db.Layout(); cell = layout.create_cell('{name}')\n"
                   f"cell.shapes(layout.layer(68, 20)).insert(db.DBox(*{box}))\n"
                   f"layout.write(sys.argv[1] + '/{name}.gds')\n")
    (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
    subprocess.run([klayout_python(), "-c", script, str(root / "build" / "gds")], check=True,
                   timeout=120)


def write_model(root, write_ps, read_ps):
    (root / "views").mkdir(parents=True, exist_ok=True)
    (root / "views" / "cm10t.v").write_text(f"`define CM10T_WRITE_DELAY_PS  {write_ps}\n"
                                            f"`define CM10T_READ_SPLIT_PS   {read_ps}\n")


def build_run(root):
    for name in PROJECT:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    for name, place in PLACED.items():
        (root / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, root / place)
    runs = root / RUNS
    write_butterfly(runs / "hsnm" / "tt", "hsnm", 0.90, 0.90)
    write_butterfly(runs / "hsnm" / "tt_hot", "hsnm", 0.85, 0.92)
    for k in range(1, 41):
        write_butterfly(runs / "hsnm" / f"tt_sample_{k}", "hsnm", 0.90 + 0.03 * math.sin(k), 0.90 - 0.02 * math.cos(k))
    write_butterfly(runs / "rsnm" / "tt", "rsnm", 0.90, 0.90, floor=0.25)
    write_butterfly(runs / "rsnm" / "ff_hot", "rsnm", 0.88, 0.90, floor=0.30)
    write_ncurves(runs / "ncurve" / "tt", 1e-4, 0.8e-4)
    write_scan(runs / "drv" / "ss_hot" / "coarse", [round(1.8 - 0.1 * k, 6) for k in range(17)])
    fine = [round(0.3 - 0.01 * k, 6) for k in range(11)]
    drv, _ = lowest_bistable(fine, write_scan(runs / "drv" / "ss_hot" / "fine", fine))
    (runs / "drv" / "ss_hot" / "command.log").write_text(f"drv_mv = {1e3 * drv:.0f}\n")
    write_wdelay(runs / "wdelay" / "ss_hot")
    for corner in (corner.name for corner in load_corners(ROOT / "signoff" / "cm10t.limits.toml")):
        (runs / "halfsel" / corner).mkdir(parents=True, exist_ok=True)
        (runs / "halfsel" / corner / "post.log").write_text("disturbed = 0\nhs_min_mv = 1790.00\n")
    write_halfsel(runs / "halfsel" / "ss_cold")
    sense = write_pattern(runs / "pattern" / "tt", root / PLACED["short.pattern"])
    write_points(root)
    write_gds(root)
    write_model(root, 300, round(sense))
    return root


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return build_run(tmp_path_factory.mktemp("run"))


@pytest.fixture
def copy(run, tmp_path):
    """A private copy of the synthetic run to change."""
    shutil.copytree(run, tmp_path / "run")
    return tmp_path / "run"


@pytest.fixture(scope="module")
def written(run):
    text, names = generate(run, run / OUTPUT, run / PLOTS, COMMIT)
    return text, names


# ----------------------------------------------------------------------------
#  Text
# ----------------------------------------------------------------------------

def test_opens_generated_and_holds_every_row(run, written):
    text, names = written
    lines = text.splitlines()
    assert "datasheet.rst" in lines[1] and "Generated by cutmargin datasheet" in lines[4]
    rows = load_rows(run / "signoff/cm10t.limits.toml", load_corners(run / "signoff/cm10t.limits.toml"))
    for row in rows:
        assert f"   * - {row.name}" in lines
    assert len(names) == 10 and all((run / PLOTS / name).is_file() for name in names)
    assert f":Commit: {COMMIT}" in lines


def test_model_timing_is_named(written):
    text, _ = written
    assert "CM10T_WRITE_DELAY_PS" in text and "     - 300" in text.splitlines()
    assert "290.2 ps at ss_hot" in text


def test_statuses_said_plainly(written):
    text, _ = written
    assert "     - met, stretch row" in text.splitlines()
    assert "     - no, pending" in text.splitlines()


def comparison(text):
    return text.split("4.2 Comparison with cm6t")[1].split("5 Predicted against simulated")[0]


def test_comparison_gives_both_cells_at_the_same_targets(written):
    section = comparison(written[0])
    lines = section.splitlines()
    for name in ("PL", "NL", "PR", "NR", "AL", "AR", "WOL", "WIL", "WOR", "WIR"):
        assert f"   * - {name}" in lines
    assert lines.count("     - none") == 8
    assert "   * - cm6t\n     - 6\n" in section and "     - not laid out" in lines
    assert "   * - cm10t\n     - 10\n" in section and "     - 10.4615" in lines
    for figure in ("hsnm_mv", "rsnm_mv", "hsnm_mc_mv", "rsnm_mc_mv", "wti_ua", "wti_mc_ua", "drv_mv"):
        assert f"   * - {figure}" in lines
    assert "cm6t meets every target" in section and ", missed" not in section
    assert "4 devices more" in " ".join(section.split())


RULE = "# " + "-" * 76


def sizing_of_cm6t(root, change):
    path = root / "sizing/cm6t.toml"
    text = change(path.read_text())
    assert text != path.read_text()
    path.write_text(text)


def with_wti_miss(text, value="4.0"):
    text = text.replace('wti_mc_ua  = { value = 15.0, corner = "sf_cold"', f'wti_mc_ua  = {{ value = {value}, corner = "sf_cold"')
    return text.replace("# Every target is met at these sizes.",
                        f'wti_mc_ua = {{ value = {value}, corner = "sf_cold", goal = 6, corners = ["sf_cold"] }}')


def test_miss_of_cm6t_is_marked(copy):
    sizing_of_cm6t(copy, with_wti_miss)
    text, _ = generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)
    section = " ".join(comparison(text).split())
    assert "- 15.0 uA at sf_cold - 4.0 uA at sf_cold, missed" in section
    assert "No allowed size of cm6t meets every target" in section
    assert "meets wti_mc_ua (4.0 uA at sf_cold against a goal of 6 uA), which cm6t misses" in section


@pytest.mark.parametrize("value", ["25.0", "18.0"])
def test_decoupling_gives_each_moved_value_in_both_orders(copy, value):
    sizing_of_cm6t(copy, lambda text: text.replace("value = 20.5,", f"value = {value},"))
    text, _ = generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)
    assert f"wti_ua from {value} uA at sf_cold to 21.1 uA at sf_cold" in " ".join(comparison(text).split())


@pytest.mark.parametrize("change, message", [
    (lambda text: with_wti_miss(text).partition("[misses]")[0], "no \\[misses\\] table"),
    (lambda text: with_wti_miss(text).replace(', goal = 6, corners = ["sf_cold"]', ""), "garbled miss wti_mc_ua"),
    (lambda text: with_wti_miss(text).replace("value = 4.0, corner = \"sf_cold\", goal", "value = 4.1, corner = \"sf_cold\", goal"),
     "miss of wti_mc_ua differs from its prediction"),
    (lambda text: with_wti_miss(text).replace('wti_mc_ua = { value = 4.0, corner = "sf_cold", goal = 6, corners = ["sf_cold"] }', ""),
     "wti_mc_ua misses its goal of 6, and no \\[misses\\] entry names it"),
    (lambda text: text.replace("nearest   = true\n", "").partition("\n\n" + RULE + "\n#  Targets missed")[0] + "\n",
     "the sizes are not the nearest size, against the nearest key"),
])
def test_garbled_or_missing_misses_of_cm6t_fail(copy, change, message):
    sizing_of_cm6t(copy, change)
    with pytest.raises(CutmarginError, match=message):
        collect(copy, COMMIT)


def test_specs_with_other_targets_fail(copy):
    spec = copy / "specs/cm6t.toml"
    spec.write_text(spec.read_text().replace('corners = ["tt", "sf_cold"]', 'corners = ["tt"]'))
    with pytest.raises(DatasheetError, match="specs of cm10t and cm6t differ in the target wti_mc_ua"):
        collect(copy, COMMIT)


def test_sizes_of_another_spec_fail(copy):
    spec = copy / "specs/cm6t.toml"
    spec.write_text(spec.read_text().replace("wti_ua     = { min = 5,   guard = 1 }", "wti_ua     = { min = 5,   guard = 2 }"))
    with pytest.raises(DatasheetError, match="sizing/cm6t.toml: its predictions are not of the targets"):
        collect(copy, COMMIT)


# ----------------------------------------------------------------------------
#  Check
# ----------------------------------------------------------------------------

def test_check_passes_on_identical_regeneration_with_other_commit(run, written):
    assert check(run, "fedcba9", report=lambda line: None) == []


def test_check_fails_on_changed_figure(copy):
    generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)
    values = copy / VALUES
    values.write_text(values.read_text().replace("hsnm_tt,tt,717.81", "hsnm_tt,tt,717.91"))
    said = []
    with pytest.raises(DatasheetError, match="differ from the run"):
        check(copy, COMMIT, report=said.append)
    assert any(line.startswith("+") and "717.91" in line for line in said)
    assert any(line.startswith("-") and "717.81" in line for line in said)


def test_check_without_committed_datasheet_fails(copy):
    (copy / OUTPUT).unlink(missing_ok=True)
    with pytest.raises(DatasheetError, match="no such file"):
        check(copy, COMMIT)


def test_differences_ignore_only_commit_and_date(tmp_path):
    (tmp_path / "old").mkdir()
    (tmp_path / "new").mkdir()
    old = "a\n:Commit: 1111111\n:Date: 2026-01-01\n:Command: ``make views``\n"
    assert differences(old, old.replace("1111111", "2222222").replace("01-01", "02-02"),
                       tmp_path / "old", tmp_path / "new") == []
    assert differences(old, old.replace("make views", "make layout"), tmp_path / "old", tmp_path / "new")
    assert differences(old, old.replace("a\n", "b\n"), tmp_path / "old", tmp_path / "new")


def test_differences_in_plots_both_ways(tmp_path):
    (tmp_path / "old").mkdir()
    (tmp_path / "new").mkdir()
    (tmp_path / "old" / "a.png").write_bytes(b"1")
    (tmp_path / "new" / "a.png").write_bytes(b"1")
    assert differences("x\n", "x\n", tmp_path / "old", tmp_path / "new") == []
    (tmp_path / "new" / "a.png").write_bytes(b"2")
    assert any("differs" in line for line in differences("x\n", "x\n", tmp_path / "old", tmp_path / "new"))
    (tmp_path / "new" / "b.png").write_bytes(b"2")
    assert any("b.png: missing" in line for line in differences("x\n", "x\n", tmp_path / "old", tmp_path / "new"))
    (tmp_path / "old" / "c.png").write_bytes(b"2")
    assert any("c.png: the run draws no such plot" in line
               for line in differences("x\n", "x\n", tmp_path / "old", tmp_path / "new"))


# ----------------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------------

def test_garbled_report_fails(copy):
    shutil.copy(CASES / "report_garbled.json", copy / REPORT)
    with pytest.raises(DatasheetError, match="not a JSON report"):
        collect(copy, COMMIT)


def test_report_missing_a_row_fails(copy):
    shutil.copy(CASES / "report_missing_row.json", copy / REPORT)
    with pytest.raises(DatasheetError, match="hsnm_drift is missing from the run's report.json"):
        collect(copy, COMMIT)


def test_missing_row_under_a_pending_row_is_said(copy):
    shutil.copy(CASES / "report_missing_row.json", copy / REPORT)
    with (copy / "signoff/pending").open("a") as pending:
        pending.write("cutmargin:bench:drift        not built yet: drift bench\n")
    sheet = collect(copy, COMMIT)
    status = {result.row.name: result.status for result in sheet.results}
    assert status["hsnm_drift"] == "not measured, pending: not built yet: drift bench"


def test_values_missing_a_row_fails(copy):
    shutil.copy(CASES / "values_missing_row.csv", copy / VALUES)
    with pytest.raises(DatasheetError, match="wdelay_ss is missing from the run's values.csv"):
        collect(copy, COMMIT)


LIMITS = ROOT / "signoff" / "cm10t.limits.toml"


def values_lines():
    """Lines of a values.csv with every corner of every row, a statistic row's corner given twice."""
    lines = ["row,where,value,unit,netlist"]
    for row in load_rows(LIMITS, load_corners(LIMITS)):
        if not row.corners:
            lines.append(f"{row.name},the bounding box of cm10t,10.4615,{row.unit},layout")
        for corner in row.corners:
            wheres = [f'"{corner}, 3sigma of {row.samples} samples"'] * 2 if row.statistic else [corner]
            lines += [f"{row.name},{where},1.0,{row.unit},layout" for where in wheres]
    return lines


def test_values_with_every_corner_of_each_row_load(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(values_lines()) + "\n")
    values = load_values(path, load_rows(LIMITS, load_corners(LIMITS)))
    assert [entry.where for entry in values["hsnm_drift"]] == ["tt", "ss_hot", "ff_hot"]


# A statistic row gives two lines a corner; losing one of them or both fails
@pytest.mark.parametrize("name, cut", [("hsnm_tt", 1), ("rsnm_worst", 1), ("pattern", 1), ("wdelay_ss", 1),
                                       ("hsnm_drift", 1), ("rsnm_mc", 2), ("rsnm_mc", 1), ("wti_mc", 1)])
def test_values_cut_before_the_last_corner_of_a_row_fail(tmp_path, name, cut):
    lines = values_lines()
    last = max(index for index, line in enumerate(lines) if line.startswith(f"{name},"))
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines[:last + 1 - cut] + lines[last + 1:]) + "\n")
    with pytest.raises(DatasheetError, match=f"{path}: row {name} holds the corners"):
        load_values(path, load_rows(LIMITS, load_corners(LIMITS)))


def test_values_row_with_a_corner_twice_fails(tmp_path):
    lines = values_lines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines + ["hsnm_tt,tt,717.81,mV,layout"]) + "\n")
    with pytest.raises(DatasheetError, match="row hsnm_tt holds the corners tt, tt_cold, tt_hot, not"):
        load_values(path, load_rows(LIMITS, load_corners(LIMITS)))


def test_missing_report_fails(copy):
    (copy / REPORT).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        collect(copy, COMMIT)


def test_partial_confirm_table_fails(copy):
    shutil.copy(CASES / "confirm_partial.csv", copy / "build/confirm/cm10t.csv")
    with pytest.raises(DatasheetError, match="not that of a whole make confirm"):
        collect(copy, COMMIT)


def test_missing_sample_fails(copy):
    shutil.rmtree(copy / RUNS / "hsnm" / "tt_sample_40")
    with pytest.raises(DatasheetError, match="tt_sample_40"):
        collect(copy, COMMIT)


def test_waveform_against_printed_figure_fails(copy):
    (copy / RUNS / "hsnm" / "tt" / "command.log").write_text("hsnm_mv = 100.00\n")
    with pytest.raises(DatasheetError, match="its waveforms give"):
        collect(copy, COMMIT)


@pytest.mark.parametrize("scales", [(1e-4, 0.8e-4), (0.8e-4, 1e-4)])
def test_ncurve_takes_the_weaker_side_in_both_orders(copy, scales):
    found = write_ncurves(copy / RUNS / "ncurve" / "tt", *scales)
    data = collect(copy, COMMIT).ncurve
    assert 1e6 * data.wti == pytest.approx(min(found.values()), abs=1e-3)
    assert 1e6 * data.figures.wti == pytest.approx(found["iq"], abs=1e-3)
    assert 1e6 * data.figures_qb.wti == pytest.approx(found["iqb"], abs=1e-3)


@pytest.mark.parametrize("scales", [(1e-4, 0.8e-4), (0.8e-4, 1e-4)])
def test_ncurve_printing_the_stronger_side_fails(copy, scales):
    found = write_ncurves(copy / RUNS / "ncurve" / "tt", *scales, printed=None)
    write_ncurves(copy / RUNS / "ncurve" / "tt", *scales, printed=max(found.values()))
    with pytest.raises(DatasheetError, match="wti_ua"):
        collect(copy, COMMIT)


def test_ncurve_without_qb_sweep_fails(copy):
    (copy / RUNS / "ncurve" / "tt" / "ncurve_qb.txt").unlink()
    with pytest.raises(CutmarginError, match="ncurve_qb.txt"):
        collect(copy, COMMIT)


@pytest.mark.parametrize("name", ["hsnm/tt/hsnm_forward.txt", "rsnm/tt/rsnm_reverse.txt",
                                  "hsnm/tt_sample_7/hsnm_forward.txt", "drv/ss_hot/fine/drv_reverse_3.txt"])
def test_butterfly_cut_before_its_supply_fails(copy, name):
    path = copy / RUNS / name
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(CutmarginError, match=f"{path.name}: the sweep ends"):
        collect(copy, COMMIT)


def test_run_of_another_tree_fails(copy):
    limits = copy / "signoff/cm10t.limits.toml"
    limits.write_text(limits.read_text() + "\n")
    with pytest.raises(DatasheetError, match="another tree"):
        collect(copy, COMMIT)


def test_model_timing_other_than_the_figures_fails(copy):
    write_model(copy, 500, 150)
    with pytest.raises(DatasheetError, match="CM10T_WRITE_DELAY_PS as 500"):
        collect(copy, COMMIT)


def test_missing_gds_fails(copy):
    (copy / "build/gds/cm10t_array16.gds").unlink()
    with pytest.raises(DatasheetError, match="cm10t_array16.gds: no such file"):
        collect(copy, COMMIT)


# ----------------------------------------------------------------------------
#  Rows
# ----------------------------------------------------------------------------

def floor_row(**changes):
    fields = dict(name="hsnm_tt", figure="hsnm.hsnm_mv", bound="min", limit=450.0, unit="mV",
                  about="hold margin", corners=("tt", "tt_hot"), stretch=False, samples=0, statistic="")
    fields.update(changes)
    return Row(**fields)


def test_limit_just_met_and_just_past():
    assert floor_row().meets(450.0) and not floor_row().meets(449.99)
    ceiling = floor_row(bound="max", limit=700.0)
    assert ceiling.meets(700.0) and not ceiling.meets(700.01)


@pytest.mark.parametrize("values", [(600.0, 500.0), (500.0, 600.0)])
def test_worst_of_a_floor_and_of_a_ceiling(values):
    assert floor_row().worst_of(values) == 500.0
    assert floor_row(bound="max").worst_of(values) == 600.0


def minimal_report(status, figure):
    return {"name": "cm10t", "figures": {"spec.hsnm_tt": figure},
            "checks": {"spec": {"items": [{"name": "hsnm_tt", "status": status}], "notes": []}}}


def statistic_case(name, bounds):
    row = next(row for row in load_rows(LIMITS, load_corners(LIMITS)) if row.name == name)
    values = {name: [Value(f"{corner}, 3sigma of 40 samples", value, row.unit)
                     for corner, pair in bounds.items() for value in pair]}
    worst = min(value for pair in bounds.values() for value in pair)
    report = {"name": "cm10t", "figures": {f"spec.{name}": worst},
              "checks": {"spec": {"items": [{"name": name, "status": "pass"}], "notes": []}}}
    return row, values, report


@pytest.mark.parametrize("name, unit", [("rsnm_mc", "mV"), ("wti_mc", "uA")])
def test_statistic_row_gives_its_own_mean_at_tt(name, unit):
    row, values, report = statistic_case(name, {"tt": (300.0, 420.0), row_corner(name): (260.0, 380.0)})
    results = row_results([row], report, values, [])
    assert results[0].typical == f"mean 360.00 {unit}"


def test_statistic_row_without_tt_says_so():
    row, values, report = statistic_case("wti_mc", {"sf_cold": (12.0, 30.0)})
    assert row_results([row], report, values, [])[0].typical == "not run at tt"


def test_statistic_row_with_three_values_at_tt_fails():
    row, values, report = statistic_case("rsnm_mc", {"tt": (300.0, 420.0), "sf_hot": (260.0, 380.0)})
    values["rsnm_mc"].append(Value("tt, 3sigma of 40 samples", 360.0, "mV"))
    with pytest.raises(DatasheetError, match="3 values at tt"):
        row_results([row], report, values, [])


def row_corner(name):
    return {"rsnm_mc": "sf_hot", "wti_mc": "sf_cold"}[name]


def test_report_verdict_against_worst_value():
    values = {"hsnm_tt": [Value("tt", 500.0, "mV"), Value("tt_hot", 449.0, "mV")]}
    results = row_results([floor_row()], minimal_report("fail", 449.0), values, [])
    assert results[0].status == "unmet" and results[0].where == "tt_hot"
    pending = [("cm10t:spec:hsnm_tt", "a reason")]
    results = row_results([floor_row()], minimal_report("fail", 449.0), values, pending)
    assert results[0].status == "unmet, pending: a reason"
    with pytest.raises(DatasheetError, match="disagree"):
        row_results([floor_row()], minimal_report("pass", 449.0), values, [])
    with pytest.raises(DatasheetError, match="report.json gives"):
        row_results([floor_row()], minimal_report("fail", 448.0), values, [])


# ----------------------------------------------------------------------------
#  Yield report
# ----------------------------------------------------------------------------

def yield_text(copy):
    return (copy / "doc/reports/yield.rst").read_text()


def test_yield_table_and_histograms_reach_the_sheet(run, written):
    text, _ = written
    section = text.split("7.6 Yield")[1].split("8 Write")[0]
    assert "   * - rsnm_worst\n     - sf_hot" in section
    assert section.count(".. figure:: reports/yield_") == 3
    assert "Yield runs" in text.split("12 Runs")[1]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("   * - wti_worst\n", "   * - wti_best\n"), "not rsnm_worst, wti_worst"),
    (lambda text: text.replace("``make yield``", "``make yields``"), "no single commit, date and make yield"),
    (lambda text: text.replace("f3d2b29", "f3d2b29 and commit 1234567", 1), "no single commit"),
    (lambda text: text.replace("     - Normal tail\n", "     - Tail\n"), "0 results tables"),
    (lambda text: text.replace("     - 7.36\n", "     - far\n", 1), "garbled results row"),
    (lambda text: text.replace(".. figure:: yield_wti_worst_sf_cold.png", "see above"), "2 histograms"),
])
def test_garbled_yield_report_fails(copy, change, message):
    path = copy / "doc/reports/yield.rst"
    path.write_text(change(yield_text(copy)))
    with pytest.raises(DatasheetError, match=message):
        generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)


def test_importance_sampling_table_reaches_the_sheet(run, written):
    text, _ = written
    section = text.split("7.6 Yield")[1].split("8 Write")[0]
    table = section.split("Equivalent sigma")[1]
    assert "   * - rsnm_worst\n     - sf_hot" in table and "   * - wti_worst\n     - sf_cold" in table
    assert "Importance-sampling runs" in text.split("12 Runs")[1]
    assert "``make yield-is``" in text.split("12 Runs")[1]


def high_sigma_section(copy):
    text = yield_text(copy)
    return text[text.rindex("\n", 0, text.index("Importance sampling\n---")) + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("``make yield-is``", "``make yield``"), "no single commit, date and make yield-is"),
    (lambda text: text.replace("commit ", "commit 1234567 and commit ", 1), "no single commit"),
    (lambda text: text.replace("     - Equivalent sigma\n", "     - Sigma\n"), "0 importance-sampling tables"),
    (lambda text: text.replace("   * - wti_worst\n     - sf_cold\n     - at least",
                               "   * - wti_best\n     - sf_cold\n     - at least"), "not rsnm_worst, wti_worst"),
    (lambda text: text.replace("\n     - above ", "\n     - over ", 1), "garbled importance-sampling row"),
    (lambda text: re.sub(r"(\n     - \d+\.\d\d\n     - )(\d+\.\d\d) to (\d+\.\d\d)\n", r"\g<1>\g<3> to \g<2>\n",
                         text, count=1), "garbled importance-sampling row"),
])
def test_garbled_importance_sampling_section_fails(copy, change, message):
    path = copy / "doc/reports/yield.rst"
    section = high_sigma_section(copy)
    path.write_text(yield_text(copy).replace(section, change(section)))
    with pytest.raises(DatasheetError, match=message):
        generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)


def test_missing_or_repeated_importance_sampling_section_fails(copy):
    path = copy / "doc/reports/yield.rst"
    section = high_sigma_section(copy)
    path.write_text(yield_text(copy).replace(section, ""))
    with pytest.raises(DatasheetError, match="no importance-sampling section"):
        generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)
    path.write_text(yield_text(copy) + section + section)
    with pytest.raises(DatasheetError, match="2 importance-sampling sections"):
        generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)


def test_plain_monte_carlo_part_is_read_without_the_importance_sampling_section(copy):
    from cutmargin.datasheet.reports import load_yields
    path = copy / "doc/reports/yield.rst"
    plain = load_yields(path)
    section = high_sigma_section(copy)
    path.write_text(yield_text(copy).replace(section, section.replace("``make yield-is``", "``make yield``")
                                                             .replace("commit ", "commit 1234567 and commit ")))
    assert load_yields(path) == plain


def test_missing_yield_histogram_fails(copy):
    (copy / "doc/reports/yield_drv_ss_hot_ss_hot.png").unlink()
    with pytest.raises(DatasheetError, match="1 of them missing"):
        generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)


def test_missing_yield_report_fails(copy):
    (copy / "doc/reports/yield.rst").unlink()
    with pytest.raises(DatasheetError, match="yield.rst: no such file"):
        generate(copy, copy / OUTPUT, copy / PLOTS, COMMIT)



# ----------------------------------------------------------------------------
#  Read current and leakage
# ----------------------------------------------------------------------------

def current_text(root):
    from cutmargin.datasheet.text import current_lines
    return " ".join("\n".join(current_lines(collect(root, COMMIT))).split())


def test_read_current_and_leakage_reach_the_sheet(written):
    text, _ = written
    section = text.split("10 Read current and leakage")[1].split("11 Behavioural model")[0]
    assert section.count("   * - ") == 12
    assert "   * - ss_hot\n     - 84.000\n     - 19.000\n     - 0.600\n     - 0.030\n" in section
    said = " ".join(section.split())
    assert "At ss_hot the read current is 84.000 uA at these sizes, against 66.468 uA at the previous sizes" in said
    assert "113.04 mV at these sizes and was 165.33 mV" in said
    assert "Read current and leakage runs" in text.split("12 Runs")[1]


@pytest.mark.parametrize("low, high", [("tt_cold", "ff_hot"), ("ff_hot", "tt_cold")])
def test_least_read_current_and_greatest_leakage_in_both_orders(copy, low, high):
    write_point(copy, "iread", low, 60e-6)
    write_point(copy, "iread", high, 61e-6)
    write_point(copy, "leak", high, 0.2e-12, blb=0.03e-12, supply=900e-12)
    write_point(copy, "leak", low, 0.2e-12, blb=0.03e-12, supply=899e-12)
    text = current_text(copy)
    assert f"The least read current is 60.000 uA at {low}" in text
    assert f"the greatest supply leakage is 900.000 pA at {high}" in text


def point_path(root, bench, corner, name):
    return root / SIM / bench / "spec" / bench / corner / name


@pytest.mark.parametrize("change, message", [
    (lambda root: shutil.rmtree(point_path(root, "leak", "fs_hot", "")), r"not at each corner .* \(fs_hot\)"),
    (lambda root: shutil.copytree(point_path(root, "iread", "tt", ""), point_path(root, "iread", "tt_warm", "")),
     r"not at each corner .* \(tt_warm\)"),
    (lambda root: shutil.rmtree(root / SIM / "iread"), "no signoff sim run of the iread bench"),
    (lambda root: point_path(root, "iread", "ss_hot", "iread.txt").unlink(), "iread.txt: no such file"),
    (lambda root: point_path(root, "leak", "tt", "leak.txt").write_text("garbled\n"), "no column v\\(q\\)"),
    (lambda root: point_path(root, "leak", "tt", "command.log").write_text("leak_pa = 15.000\n"),
     "0 lines of leak_bl_pa"),
    (lambda root: point_path(root, "iread", "tt", "command.log").write_text(
        "iread_bl_ua = 80.000\niread_blb_ua = 0.000\niread_ua = 81.000\n"), "its waveforms give"),
    (lambda root: (root / SIM / "leak" / "netlists" / "cm10t.spice").write_text("* other\n"),
     "differs from the sign-off run's"),
    (lambda root: (root / EXTRACTED).unlink(), "cm10t.spice: no such file"),
])
def test_bad_read_current_or_leakage_run_fails(copy, change, message):
    change(copy)
    with pytest.raises(CutmarginError, match=message):
        collect(copy, COMMIT)


@pytest.mark.parametrize("bench", ["iread", "leak"])
def test_run_of_a_flipped_cell_fails(copy, bench):
    path = point_path(copy, bench, "tt", f"{bench}.txt")
    path.write_text(f"{POINT_HEADER}\n 0.0 1.8 0.0 8e-05 1e-12 1.5e-11\n")
    with pytest.raises(CutmarginError, match="no longer holds Q = 0"):
        collect(copy, COMMIT)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("   * - previous\n", "   * - earlier\n"), "not present, previous"),
    (lambda text: text.replace("     - 66.468\n", "     - many\n"), "garbled sizes row"),
    (lambda text: text.replace("     - 0.42/0.40\n", "     - 0.42/0.33\n"), "present sizes of AL and AR are 0.42/0.33"),
    (lambda text: text.replace("     - 113.04\n", "     - 112.04\n"), "112.04 mV, the full-array report's 113.04"),
    (lambda text: text.replace("   * - Sizes\n", "   * - Size\n"), "0 tables of Sizes"),
])
def test_garbled_sizes_table_of_the_report_fails(copy, change, message):
    path = copy / READ_LEAK
    text = path.read_text()
    assert change(text) != text
    path.write_text(change(text))
    with pytest.raises(DatasheetError, match=message):
        collect(copy, COMMIT)


def test_missing_read_current_report_fails(copy):
    (copy / READ_LEAK).unlink()
    with pytest.raises(DatasheetError, match="read_leak.rst: no such file"):
        collect(copy, COMMIT)
