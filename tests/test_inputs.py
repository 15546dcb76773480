# ============================================================================
#  test_inputs.py   bad inputs and environments refused before any run
# ============================================================================

import argparse
import shutil
from pathlib import Path

import pytest

from cutmargin import CutmarginError
from cutmargin.cell import load_cell
from cutmargin.cli import main, whole
from cutmargin.kit import PDK, check_kit, load_corners
from cutmargin.preflight import check_run, writable
from cutmargin.sizer import load_spec
from projects import ROOT, calibration, scratch_project

CORNERS  = load_corners(ROOT / "signoff" / "cm10t.limits.toml")
CM6T     = load_cell(ROOT / "cells" / "cm6t.toml")
EARLIER  = "earlier output\n"
TARGETS  = '[targets]\nrsnm_mv = { min = 250, guard = 50, corners = ["tt"] }\n'


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = scratch_project(tmp_path / "project")
    calibration(folder / "build" / "calib")
    monkeypatch.chdir(folder)
    return folder


def earlier(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(EARLIER)
    return path


def one_line(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def refused(capsys, *arguments):
    """The message of a command line that argparse refuses, which must exit 2 with one line."""
    with pytest.raises(SystemExit) as stop:
        main(list(arguments))
    assert stop.value.code == 2
    return one_line(capsys)


def spec(folder, text):
    path = folder / "spec.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
#  Specification
# ----------------------------------------------------------------------------

def test_spec_of_the_kit_in_use_is_read(tmp_path):
    targets = load_spec(spec(tmp_path, f'cell = "cm6t"\nkit = "{PDK}"\n' + TARGETS), CM6T, CORNERS)
    assert [target.figure for target in targets] == ["rsnm_mv"]


def test_spec_of_a_made_up_kit_writes_nothing(project, capsys):
    out = earlier(project / "build" / "sizing" / "cm6t.toml")
    path = spec(project, 'cell = "cm6t"\nkit = "nokit"\n' + TARGETS)
    assert main(["--calibration", "build/calib", "size", "cm6t", "--spec", str(path), "--out", str(out)]) == 1
    line = one_line(capsys)
    assert "kit nokit is not on this machine" in line and PDK in line
    assert out.read_text() == EARLIER


def test_kit_on_the_machine_but_not_in_use_fails(tmp_path, monkeypatch):
    for name in (PDK, "otherkit"):
        (tmp_path / name).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert check_kit(PDK) == PDK
    with pytest.raises(CutmarginError, match=f"otherkit is on this machine, but cutmargin runs on {PDK}"):
        check_kit("otherkit")


@pytest.mark.parametrize("name", ["", "..", "a/b", 7])
def test_kit_that_is_no_name_fails(name):
    with pytest.raises(CutmarginError, match="is no kit name"):
        check_kit(name)


def test_unknown_key_of_a_spec_fails(tmp_path):
    path = spec(tmp_path, 'cell = "cm6t"\npdk = "sky130A"\n' + TARGETS)
    with pytest.raises(CutmarginError, match="unknown key 'pdk'; known are cell, kit, nearest, targets"):
        load_spec(path, CM6T, CORNERS)


def test_unknown_key_of_a_target_fails(tmp_path):
    path = spec(tmp_path, 'cell = "cm6t"\n[targets]\nrsnm_mv = { min = 250, guard = 50, corner = ["tt"] }\n')
    with pytest.raises(CutmarginError, match="rsnm_mv has an unknown key 'corner'"):
        load_spec(path, CM6T, CORNERS)


@pytest.mark.parametrize("bound, limit", [("min", 0), ("min", -5), ("max", 0), ("max", -0.5)])
def test_target_of_zero_or_less_fails(tmp_path, bound, limit):
    path = spec(tmp_path, f'cell = "cm6t"\n[targets]\nrsnm_mv = {{ {bound} = {limit}, guard = 0 }}\n')
    with pytest.raises(CutmarginError, match="a margin target must be above 0"):
        load_spec(path, CM6T, CORNERS)


def test_target_just_above_zero_is_read(tmp_path):
    path = spec(tmp_path, 'cell = "cm6t"\n[targets]\nrsnm_mv = { min = 0.001, guard = 0 }\n')
    assert load_spec(path, CM6T, CORNERS)[0].limit == 0.001


def test_size_with_a_zero_target_writes_nothing(project, capsys):
    out = earlier(project / "build" / "sizing" / "cm6t.toml")
    path = spec(project, 'cell = "cm6t"\n[targets]\nrsnm_mv = { min = 0, guard = 0 }\n')
    assert main(["--calibration", "build/calib", "size", "cm6t", "--spec", str(path), "--out", str(out)]) == 1
    assert "must be above 0" in one_line(capsys)
    assert out.read_text() == EARLIER


# ----------------------------------------------------------------------------
#  Sample and worker counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", ["0", "-5", "1", "two"])
def test_yield_refuses_a_sample_count(project, capsys, count):
    table = earlier(project / "build" / "yield" / "rsnm_worst_tt.csv")
    line = refused(capsys, "yield", "rsnm_worst", "--corner", "tt", "--samples", count)
    assert line.startswith("cutmargin yield: argument --samples") and f"'{count}'" in line
    assert table.read_text() == EARLIER
    assert sorted(path.name for path in table.parent.iterdir()) == [table.name]


def test_characterise_refuses_a_negative_sample_count(project, capsys):
    table = earlier(project / "build" / "characterise" / "cm6t.csv")
    line = refused(capsys, "characterise", "cm6t", "--samples", "-5")
    assert line.startswith("cutmargin characterise: argument --samples") and "'-5'" in line
    assert sorted(path.name for path in table.parent.iterdir()) == [table.name]


@pytest.mark.parametrize("command", [["yield", "rsnm_worst", "--corner", "tt"], ["characterise", "cm6t"],
                                     ["confirm", "cm6t"]])
def test_commands_refuse_no_workers(capsys, command):
    assert "argument --workers" in refused(capsys, *command, "--workers", "0")


def test_counts_just_past_each_limit():
    assert whole(2)("2") == 2 and whole(2, 0)("0") == 0 and whole(1)("1") == 1
    for parse, text in ((whole(2), "1"), (whole(2, 0), "1"), (whole(2, 0), "-1"), (whole(1), "0"), (whole(1), "1.5")):
        with pytest.raises(argparse.ArgumentTypeError):
            parse(text)


# ----------------------------------------------------------------------------
#  Rows
# ----------------------------------------------------------------------------

def test_unknown_row_lists_the_rows(project, capsys):
    assert main(["yield", "rsnm_wrst", "--corner", "tt", "--samples", "4"]) == 1
    line = one_line(capsys)
    assert "no row rsnm_wrst; the rows are hsnm_tt, rsnm_worst" in line and "drv_ss_hot" in line
    assert not (project / "build" / "yield").exists()


# ----------------------------------------------------------------------------
#  Output folders
# ----------------------------------------------------------------------------

def test_writable_folder_is_made(tmp_path):
    assert writable(tmp_path / "a" / "b").is_dir()
    assert list((tmp_path / "a" / "b").iterdir()) == []


@pytest.mark.parametrize("relative", ["file", "file/below"])
def test_folder_at_or_below_a_file_fails(tmp_path, relative):
    (tmp_path / "file").write_text("a file\n")
    with pytest.raises(CutmarginError, match="the output folder cannot be written"):
        writable(tmp_path / relative)


def test_size_into_an_unwritable_folder_fails(project, capsys):
    (project / "taken").write_text("a file\n")
    assert main(["--calibration", "build/calib", "size", "cm6t", "--out", "taken/cm6t.toml"]) == 1
    assert "taken: the output folder cannot be written" in one_line(capsys)


def test_calibrate_into_an_unwritable_folder_fails(project, capsys):
    (project / "taken").write_text("a file\n")
    assert main(["calibrate", "--corners", "tt", "--out", "taken/calib"]) == 1
    assert "taken/calib: the output folder cannot be written" in one_line(capsys)


def test_yield_into_an_unwritable_folder_fails(project, capsys):
    (project / "build" / "yield").write_text("a file\n")
    assert main(["yield", "rsnm_worst", "--corner", "tt", "--samples", "4"]) == 1
    assert "build/yield/rsnm_worst_tt: the output folder cannot be written" in one_line(capsys)
    assert not (project / "build" / "extracted").exists()


# ----------------------------------------------------------------------------
#  Tools and kit
# ----------------------------------------------------------------------------

@pytest.fixture
def ngspice_alone(tmp_path, monkeypatch):
    """A PATH that holds ngspice and no signoff."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(shutil.which("ngspice"))
    monkeypatch.setenv("PATH", str(folder))
    return folder


def test_characterise_without_signoff_fails_before_any_run(project, capsys, ngspice_alone):
    assert main(["characterise", "cm10t", "--corners", "tt", "--samples", "4"]) == 1
    assert "signoff is not on PATH" in one_line(capsys)
    assert not (project / "build" / "extracted").exists()
    assert not (project / "build" / "characterise" / "cm10t").exists()


def test_cell_without_layout_needs_no_signoff(ngspice_alone, tmp_path):
    check_run([tmp_path / "out"], ("ngspice",))
    with pytest.raises(CutmarginError, match="signoff is not on PATH"):
        check_run([tmp_path / "out"], ("ngspice", "signoff"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CutmarginError, match="ngspice is not on PATH"):
        check_run([tmp_path / "out"])


@pytest.mark.parametrize("command", [["characterise", "cm10t", "--corners", "tt", "--samples", "4"],
                                     ["yield", "rsnm_worst", "--corner", "tt", "--samples", "4"],
                                     ["calibrate", "--corners", "tt", "--out", "build/calib"]])
def test_kit_root_without_the_kit_fails_before_any_run(project, capsys, monkeypatch, tmp_path, command):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(command) == 1
    assert f"{tmp_path}: no {PDK} under PDK_ROOT" in one_line(capsys)
    assert not (project / "build" / "extracted").exists()
    assert not (project / "build" / "characterise").exists() and not (project / "build" / "yield").exists()


def test_confirm_without_calibration_fails_before_any_run(project, capsys):
    (project / "build" / "calib" / "tt.json").unlink()
    assert main(["--calibration", "build/calib", "confirm", "cm6t", "--corners", "tt", "--samples", "0"]) == 1
    assert "build/calib/tt.json: no calibration; run make calibrate first" in one_line(capsys)
    assert not (project / "build" / "confirm").exists()


def test_confirm_sigma_rows_need_the_mismatch_table(project, capsys):
    calibration(project / "build" / "calib", corners=("tt", "sf_hot", "sf_cold"))
    assert main(["--calibration", "build/calib", "confirm", "cm6t", "--corners", "tt", "--samples", "4"]) == 1
    assert "mismatch.json: no mismatch table; run make calibrate first" in one_line(capsys)
    assert not (project / "build" / "confirm").exists()


# ----------------------------------------------------------------------------
#  Installed copy
# ----------------------------------------------------------------------------

def test_copy_other_than_the_clone_s_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "src" / "cutmargin").mkdir(parents=True)
    (tmp_path / "src" / "cutmargin" / "cli.py").write_text("# another clone\n")
    monkeypatch.chdir(tmp_path)
    assert main(["predict", "cm6t"]) == 1
    line = one_line(capsys)
    assert str(ROOT / "src" / "cutmargin") in line and "make install" in line


def test_copy_of_the_clone_runs(project, capsys):
    assert main(["yield", "rsnm_worst", "--corner", "nocorner"]) == 1
    assert "no corner nocorner" in one_line(capsys)
