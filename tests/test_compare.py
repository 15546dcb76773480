# ============================================================================
#  test_compare.py   generated files against their committed copies
# ============================================================================

import re
from decimal import Decimal
from pathlib import Path

import pytest

from cutmargin import CutmarginError
from cutmargin.cli import main
from cutmargin.compare import compare_files, datasheet_figures, within_last_digit
from cutmargin.datasheet import differences

CASES     = Path(__file__).parent / "cases" / "compare"
SIZING    = CASES / "sizing_cm6t.toml"
DATASHEET = CASES / "datasheet.rst"


def shifted(text, units):
    """A printed figure moved by units of its last digit, in the same format."""
    places = len(text.partition(".")[2])
    value = Decimal(text) + units * Decimal(1).scaleb(-places)
    result = f"{value:.{places}f}"
    return "+" + result if text.startswith("+") and value >= 0 else result


def write_pair(tmp_path, lines, changed, suffix):
    committed = tmp_path / f"committed{suffix}"
    fresh = tmp_path / f"fresh{suffix}"
    committed.write_text("\n".join(lines) + "\n")
    fresh.write_text("\n".join(changed) + "\n")
    return committed, fresh


# ----------------------------------------------------------------------------
#  Sizing file
# ----------------------------------------------------------------------------

def sizing_lines():
    return SIZING.read_text().splitlines()


def predicted_index(lines):
    """Line of the first predicted margin."""
    start = lines.index("[predicted]")
    return next(index for index in range(start + 1, len(lines)) if "{ value = " in lines[index])


def with_value(lines, units):
    changed = list(lines)
    index = predicted_index(lines)
    changed[index] = re.sub(r"value = ([-+]?[\d.]+)", lambda found: f"value = {shifted(found.group(1), units)}",
                            lines[index], count=1)
    assert changed[index] != lines[index]
    return changed


@pytest.mark.parametrize("units", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_sizing_one_digit_off_passes(tmp_path, units, swap):
    lines, changed = sizing_lines(), with_value(sizing_lines(), units)
    if swap:
        lines, changed = changed, lines
    found, count = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert found == [] and count == 1


@pytest.mark.parametrize("units", [2, -2])
@pytest.mark.parametrize("swap", [False, True])
def test_sizing_two_digits_off_fails(tmp_path, units, swap):
    lines, changed = sizing_lines(), with_value(sizing_lines(), units)
    if swap:
        lines, changed = changed, lines
    found, _ = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert any(line.startswith("+") and "value = " in line for line in found)


@pytest.mark.parametrize("side, step", [("w", "0.01"), ("w", "-0.01"), ("l", "0.01"), ("l", "-0.01")])
def test_sizing_changed_size_fails(tmp_path, side, step):
    lines = sizing_lines()
    index = lines.index("[devices]") + 1
    changed = list(lines)
    changed[index] = re.sub(rf"{side} = ([\d.]+)", lambda found: f"{side} = {Decimal(found.group(1)) + Decimal(step)}",
                            lines[index])
    assert changed[index] != lines[index]
    found, _ = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert found


@pytest.mark.parametrize("change", [
    lambda line: re.sub(r'corner = "\w+"', 'corner = "elsewhere"', line),
    lambda line: re.sub(r"guard = (\d+)", lambda found: f"guard = {int(found.group(1)) + 1}", line),
    lambda line: re.sub(r"(min|max) = (\d+)", lambda found: f"{found.group(1)} = {int(found.group(2)) + 1}", line),
    lambda line: re.sub(r"value = ([\d.]+)", lambda found: f"value = {found.group(1)}0", line),
    lambda line: line.replace(" }", ", extra = 1 }"),
])
def test_sizing_other_change_of_a_predicted_line_fails(tmp_path, change):
    lines = sizing_lines()
    changed = list(lines)
    index = predicted_index(lines)
    changed[index] = change(lines[index])
    assert changed[index] != lines[index]
    found, _ = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert found


def test_sizing_one_digit_off_with_a_line_more_fails(tmp_path):
    lines = sizing_lines()
    changed = with_value(lines, 1) + ["# one line more"]
    found, _ = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert any(line.startswith("+") and "value = " in line for line in found)


def test_sizing_garbled_line_fails(tmp_path):
    lines = sizing_lines()
    changed = list(lines)
    changed[predicted_index(lines)] = "hsnm_mv = { value = "
    with pytest.raises(CutmarginError, match="not a TOML file"):
        compare_files(*write_pair(tmp_path, lines, changed, ".toml"))


@pytest.mark.parametrize("missing", ["committed", "fresh"])
def test_missing_file_fails(tmp_path, missing):
    committed, fresh = write_pair(tmp_path, sizing_lines(), sizing_lines(), ".toml")
    (committed if missing == "committed" else fresh).unlink()
    with pytest.raises(CutmarginError, match="no such file"):
        compare_files(committed, fresh)


def test_unknown_kind_fails(tmp_path):
    committed, fresh = write_pair(tmp_path, ["a"], ["a"], ".csv")
    with pytest.raises(CutmarginError, match="no comparison"):
        compare_files(committed, fresh)


@pytest.mark.parametrize("committed, fresh, within", [
    ("309.0", "309.1", True), ("309.1", "309.0", True), ("99.9", "100.0", True), ("320", "321", True),
    ("+0.1", "-0.0", True), ("-0.1", "+0.1", False), ("309.0", "309.2", False), ("309.0", "309.00", False),
    ("309", "309.0", False), ("642.59", "642.57", False),
])
def test_last_digit(committed, fresh, within):
    assert within_last_digit(committed, fresh) == within


# ----------------------------------------------------------------------------
#  Datasheet
# ----------------------------------------------------------------------------

def datasheet_lines():
    return DATASHEET.read_text().splitlines()


def agreement_cell(lines, column, row=0):
    """Line of a cell of the first confirm table, by its column name."""
    header = next(index for index in range(len(lines) - 2)
                  if lines[index] == "   * - Figure" and lines[index + 2] == "     - Predicted")
    names = [lines[header + offset][7:] for offset in range(6)]
    return header + 6 * (row + 1) + names.index(column)


def with_cell(lines, index, units):
    changed = list(lines)
    changed[index] = re.sub(r"[-+]?\d+\.\d+", lambda found: shifted(found.group(0), units), lines[index], count=1)
    assert changed[index] != lines[index]
    return changed


def check_text(lines, changed, tmp_path):
    found, count = compare_files(*write_pair(tmp_path, lines, changed, ".rst"))
    return found, count


@pytest.mark.parametrize("column", ["Predicted", "Error"])
@pytest.mark.parametrize("units", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_datasheet_model_figure_one_digit_off_passes(tmp_path, column, units, swap):
    lines = datasheet_lines()
    changed = with_cell(lines, agreement_cell(lines, column, row=2), units)
    if swap:
        lines, changed = changed, lines
    assert check_text(lines, changed, tmp_path) == ([], 1)


@pytest.mark.parametrize("column", ["Predicted", "Error"])
@pytest.mark.parametrize("units", [2, -2])
@pytest.mark.parametrize("swap", [False, True])
def test_datasheet_model_figure_two_digits_off_fails(tmp_path, column, units, swap):
    lines = datasheet_lines()
    changed = with_cell(lines, agreement_cell(lines, column, row=2), units)
    if swap:
        lines, changed = changed, lines
    found, _ = check_text(lines, changed, tmp_path)
    assert found


@pytest.mark.parametrize("units", [1, -1])
def test_datasheet_simulated_figure_one_digit_off_fails(tmp_path, units):
    lines = datasheet_lines()
    changed = with_cell(lines, agreement_cell(lines, "Simulated", row=2), units)
    found, _ = check_text(lines, changed, tmp_path)
    assert any(line.startswith("+     - ") for line in found)


def test_datasheet_changed_verdict_fails(tmp_path):
    lines = datasheet_lines()
    index = agreement_cell(lines, "Agrees")
    changed = list(lines)
    changed[index] = "     - no" if lines[index] == "     - yes" else "     - yes"
    found, _ = check_text(lines, changed, tmp_path)
    assert found


def test_datasheet_figure_outside_the_confirm_tables_one_digit_off_fails(tmp_path):
    lines = datasheet_lines()
    index = next(index for index, line in enumerate(lines) if re.fullmatch(r"     - \d+\.\d+ mV", line))
    found, _ = check_text(lines, with_cell(lines, index, 1), tmp_path)
    assert found


def test_datasheet_model_cells_are_those_of_the_confirm_tables():
    lines = datasheet_lines()
    marked = [index for index, figures in enumerate(datasheet_figures(lines)) if figures]
    assert marked and all(re.fullmatch(r"     - [-+]?\d+\.\d+%?", lines[index]) for index in marked)
    tables = sum(1 for index in range(len(lines) - 2)
                 if lines[index] == "   * - Figure" and lines[index + 2] == "     - Predicted")
    rows = sum(1 for index in marked if not lines[index].endswith("%"))
    assert tables == 2 and rows == sum(1 for index in marked if lines[index].endswith("%"))


def test_datasheet_check_takes_one_digit_and_commit_but_not_two(tmp_path):
    lines = datasheet_lines()
    committed = "\n".join(lines) + "\n"
    renamed = [re.sub(r"^:Commit: \w+", ":Commit: fedcba9", line) for line in lines]
    assert renamed != lines
    index = agreement_cell(lines, "Predicted", row=5)
    (tmp_path / "old").mkdir()
    (tmp_path / "new").mkdir()
    one = "\n".join(with_cell(renamed, index, 1)) + "\n"
    two = "\n".join(with_cell(renamed, index, 2)) + "\n"
    assert differences(committed, one, tmp_path / "old", tmp_path / "new") == []
    assert differences(committed, two, tmp_path / "old", tmp_path / "new")


# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

def test_command_exit_status(tmp_path, capsys):
    lines = sizing_lines()
    committed, fresh = write_pair(tmp_path, lines, with_value(lines, 1), ".toml")
    assert main(["compare", str(committed), str(fresh)]) == 0
    assert "on 1 of its lines" in capsys.readouterr().out
    fresh.write_text("\n".join(with_value(lines, -2)) + "\n")
    assert main(["compare", str(committed), str(fresh)]) == 1
    fresh.unlink()
    assert main(["compare", str(committed), str(fresh)]) == 1


# ----------------------------------------------------------------------------
#  Sizing file of the nearest size
# ----------------------------------------------------------------------------

def nearest_lines():
    lines = sizing_lines()
    return lines + ["", "[misses]", 'wti_ua     = { value = 13.2, corner = "ss_cold", goal = 20, corners = ["ss_cold"] }']


@pytest.mark.parametrize("units", [1, -1])
def test_miss_one_digit_off_passes(tmp_path, units):
    lines = nearest_lines()
    changed = lines[:-1] + [lines[-1].replace("13.2", shifted("13.2", units))]
    found, count = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert found == [] and count == 1


@pytest.mark.parametrize("change", [lambda line: line.replace("13.2", "13.4"),
                                    lambda line: line.replace("goal = 20", "goal = 21"),
                                    lambda line: line.replace('corners = ["ss_cold"]', 'corners = ["ss_hot"]')])
def test_miss_changed_beyond_its_value_fails(tmp_path, change):
    lines = nearest_lines()
    changed = lines[:-1] + [change(lines[-1])]
    assert changed != lines
    found, _ = compare_files(*write_pair(tmp_path, lines, changed, ".toml"))
    assert found
