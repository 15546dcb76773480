# ============================================================================
#  test_testbenches.py   line levels of every netlisted testbench
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from cutmargin import CutmarginError
from cutmargin.bench import MODES, check_lines, source_levels
from cutmargin.cell import load_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "build" / "benches"
CELLS = {name: load_cell(ROOT / "cells" / f"{name}.toml") for name in ("cm10t", "cm6t")}

# Testbenches of one cell with its storage nodes as pins; the drift bench is
# cm10t's alone.
EXPECTED = [(cell, bench) for cell in CELLS for bench in MODES if bench != "drift"] + [("cm10t", "drift")]


# ----------------------------------------------------------------------------
#  Netlisted testbenches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, bench", EXPECTED, ids=[f"{cell}_{bench}" for cell, bench in EXPECTED])
def test_testbench_lines_follow_the_cell_description(cell, bench):
    path = BENCHES / f"{cell}_{bench}.spice"
    assert path.is_file(), f"{path} is missing; run make benches"
    check_lines(path.read_text(), CELLS[cell], MODES[bench], source=path.name)


def test_every_testbench_of_a_cell_is_checked():
    assert BENCHES.is_dir(), "build/benches is missing; run make benches"
    drawn = {path.stem for path in BENCHES.glob("*.spice")
             if any(f" {name}_nodes" in path.read_text() for name in CELLS)}
    assert drawn == {f"{cell}_{bench}" for cell, bench in EXPECTED}


@pytest.mark.parametrize("bench", ["hsnm", "ncurve", "retention"])
def test_testbench_of_one_cell_fails_on_the_other(bench):
    for cell, other in (("cm10t", "cm6t"), ("cm6t", "cm10t")):
        text = (BENCHES / f"{cell}_{bench}.spice").read_text()
        with pytest.raises(CutmarginError, match=f"0 instances of {other}_nodes"):
            check_lines(text, CELLS[other], MODES[bench])


@pytest.mark.parametrize("bench, mode", [("hsnm", "read"), ("rsnm", "hold"), ("ncurve", "hold"),
                                         ("hsnm", "retention")])
def test_testbench_fails_in_another_mode(bench, mode):
    text = (BENCHES / f"cm10t_{bench}.spice").read_text()
    with pytest.raises(CutmarginError):
        check_lines(text, CELLS["cm10t"], mode)


# ----------------------------------------------------------------------------
#  Generator
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("generated")
    subprocess.run([sys.executable, str(ROOT / "tools" / "testbenches.py"), str(folder)], check=True)
    return folder


def test_generator_writes_the_committed_testbenches(generated):
    written = sorted(path.relative_to(generated) for path in generated.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(ROOT / "xschem") for folder in ("tb", "periphery")
                       for path in (ROOT / "xschem" / folder).iterdir())
    assert set(committed) <= set(written)
    for name in written:
        assert (ROOT / "xschem" / name).is_file(), f"{name} is generated but not committed"
        assert (generated / name).read_text() == (ROOT / "xschem" / name).read_text(), \
            f"xschem/{name} differs from tools/testbenches.py's output"


@pytest.mark.parametrize("cell", CELLS)
def test_write_trip_testbench_starts_at_q_one(generated, cell):
    text = (generated / "tb" / f"{cell}_wtrip.sch").read_text()
    assert ".nodeset v(q)=\\{vdd\\} v(qb)=0" in text


# ----------------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------------

def test_good_case_passes():
    check_lines((CASES / "testbench_hold_good.spice").read_text(), CELLS["cm10t"], "hold")


@pytest.mark.parametrize("name, cell, mode, match", [
    ("testbench_wrong_level.spice",          "cm10t", "hold",      "WL starts at 1"),
    ("testbench_missing_line.spice",         "cm10t", "hold",      "no source on WCS"),
    ("testbench_fixed_level.spice",          "cm10t", "hold",      "fixed at 1.8 V"),
    ("testbench_garbled.spice",              "cm10t", "hold",      "given 4 nets for its 9 pins"),
    ("testbench_cm10t_lines_on_cm6t.spice",  "cm6t",  "hold",      "VWWL drives wwl, which is no line of cm6t"),
    ("testbench_retention_read_port.spice",  "cm10t", "retention", "WL starts at 0 and reaches 1"),
    ("testbench_pwl_garbled.spice",          "cm10t", "retention", "garbled PWL"),
])
def test_bad_case_fails(name, cell, mode, match):
    with pytest.raises(CutmarginError, match=match):
        check_lines((CASES / name).read_text(), CELLS[cell], mode, source=name)


def test_empty_testbench_fails():
    with pytest.raises(CutmarginError, match="0 instances of cm10t_nodes"):
        check_lines("", CELLS["cm10t"], "hold")


def test_line_returning_to_another_net_fails():
    text = (CASES / "testbench_hold_good.spice").read_text().replace("VWL wl 0 0", "VWL wl vdd 0")
    with pytest.raises(CutmarginError, match="returns to vdd"):
        check_lines(text, CELLS["cm10t"], "hold")


def test_two_sources_on_one_line_fail():
    text = (CASES / "testbench_hold_good.spice").read_text().replace("VWL wl 0 0", "VWL wl 0 0\nVWL2 wl 0 0")
    with pytest.raises(CutmarginError, match="both drive WL"):
        check_lines(text, CELLS["cm10t"], "hold")


def test_step_on_a_dc_line_fails():
    text = (CASES / "testbench_hold_good.spice").read_text().replace(
        "VWL wl 0 0", "VWL wl 0 PWL(0n 0 10n {vdd})")
    with pytest.raises(CutmarginError, match="changes level in a hold bench"):
        check_lines(text, CELLS["cm10t"], "hold")


# ----------------------------------------------------------------------------
#  Source values
# ----------------------------------------------------------------------------

def test_source_levels():
    assert source_levels("{vdd}", "t", "V1") == [(0.0, 1.0)]
    assert source_levels("0", "t", "V1") == [(0.0, 0.0)]
    assert source_levels("PWL(0n {vdd} 1.5u {vhold} 2u 0)", "t", "V1") == [(0.0, 1.0), (1.5e-6, 0.5),
                                                                           (2e-6, 0.0)]


@pytest.mark.parametrize("value, match", [
    ("{vss}", "neither"),
    ("0.001", "fixed at 0.001 V"),
    ("PWL(1n 0 2n {vdd})", "do not rise from 0"),
    ("PWL(0n 0 2n {vdd} 2n 0)", "do not rise from 0"),
    ("PWL(0n 0 2x {vdd})", "no time"),
    ("PWL()", "garbled PWL"),
    ("{vdd} 0", "not one level"),
])
def test_bad_source_values_fail(value, match):
    with pytest.raises(CutmarginError, match=match):
        source_levels(value, "t", "V1")
