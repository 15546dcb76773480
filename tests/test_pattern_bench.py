# ============================================================================
#  test_pattern_bench.py   read-back decoder and pattern stimulus
# ============================================================================

import numpy as np
import pytest

from cutmargin import CutmarginError, stimulus
from cutmargin.measure import SPLIT_LIMIT, MeasureError, decode_reads
from cutmargin.pattern import expected_readback, read_pattern
from cutmargin.post import main

TIME = np.linspace(0.0, 10.0, 101)


def held(*levels):
    """BL - BLB of each column, constant over the run."""
    return [np.full(TIME.size, level) for level in levels]


# ----------------------------------------------------------------------------
#  Decoder
# ----------------------------------------------------------------------------

def test_split_just_over_limit_reads_right():
    result = decode_reads(TIME, held(SPLIT_LIMIT + 1e-4, -(SPLIT_LIMIT + 1e-4)), [5.0], [(3, "10")])
    assert result.lines == ("3 10",) and result.errors == 0
    assert result.least == pytest.approx(SPLIT_LIMIT + 1e-4)


def test_split_just_under_limit_is_an_error():
    result = decode_reads(TIME, held(SPLIT_LIMIT - 1e-4, -0.5), [5.0], [(3, "10")])
    assert result.lines == ("3 10",) and result.errors == 1


def test_wrong_sign_is_an_error():
    result = decode_reads(TIME, held(-0.4, -0.4), [5.0], [(0, "10")])
    assert result.lines == ("0 00",) and result.errors == 1
    assert result.least == pytest.approx(-0.4)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_least_split_over_unequal_splits_in_both_orders(first, second):
    splits = [np.where(TIME < 5.0, first, -second)]
    result = decode_reads(TIME, splits, [2.0, 8.0], [(0, "1"), (1, "0")])
    assert result.errors == 0 and result.least == pytest.approx(min(first, second))


def test_sense_instant_outside_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        decode_reads(TIME, held(0.5), [11.0], [(0, "1")])


def test_read_of_unwritten_cell_fails():
    with pytest.raises(MeasureError, match="before it was written"):
        decode_reads(TIME, held(0.5), [5.0], [(0, "x")])


def test_reads_and_expectations_of_unequal_count_fail():
    with pytest.raises(MeasureError):
        decode_reads(TIME, held(0.5), [2.0, 5.0], [(0, "1")])


# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
PATTERN = ROOT / "benches" / "patterns" / "cm10t_array16x4.pattern"


def test_every_write_half_selects_the_other_columns():
    header, operations = read_pattern(PATTERN)
    events, reads, half, stop = stimulus.pattern_events(operations, 16, 4)
    writes = sum(kind == "write" for kind, _, _ in operations)
    assert half == 3 * writes and len(reads) == 64
    for column in range(4):
        stimulus.pwl(events[f"WCS{column}"], stop)
    pulses = sum(high for _, high in events["WCS0"][1:])
    assert pulses == writes // 4


def test_selected_column_driven_to_data_and_others_to_complement():
    operations = [("write", 0, "1-"), ("write", 0, "-0"), ("write", 0, "0-")]
    events, _, half, _ = stimulus.pattern_events(operations, 1, 2)
    assert half == 3
    # A driver's output is the complement of its input, so DBL low drives BL high
    dbl1 = [high for time, high in events["DBL1"] if 0.0 < time < stimulus.PATTERN_WRITE["slot"]]
    assert dbl1 == [True]
    dbl0 = [high for time, high in events["DBL0"]
            if stimulus.PATTERN_WRITE["slot"] < time < 2 * stimulus.PATTERN_WRITE["slot"]]
    assert dbl0 == [True]


def test_write_selecting_no_column_fails():
    with pytest.raises(CutmarginError, match="selects no column"):
        stimulus.pattern_events([("write", 0, "--")], 1, 2)


def test_pattern_without_half_select_fails_the_post(tmp_path, monkeypatch, capsys):
    path = tmp_path / "full.pattern"
    path.write_text("array cm10t_array16x4 rows 16 columns 4\nwrite 0 0101\nread 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pattern", "--pattern", str(path)]) == 1
    assert "half-selects" in capsys.readouterr().err


def test_post_missing_waveforms_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pattern", "--pattern", str(PATTERN)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_post_decodes_an_ideal_run(tmp_path, monkeypatch, capsys):
    header, operations = read_pattern(PATTERN)
    _, reads, _, stop = stimulus.pattern_events(operations, 16, 4)
    expected = expected_readback(header, operations)
    time = np.arange(0.0, stop + 0.01, 0.05)
    columns = [np.zeros(time.size) for _ in range(4)]
    for read, line in zip(reads, expected):
        near = np.abs(time - read.sense) < 0.2
        for column, bit in enumerate(line.split()[1]):
            columns[column][near] = 0.3 if bit == "1" else -0.3
    rows = [time * 1e-9]
    for split in columns:
        rows += [0.9 + split / 2, 0.9 - split / 2]
    names = " ".join(f"v({line}{column})" for column in range(4) for line in ("bl", "blb"))
    table = np.column_stack(rows)
    (tmp_path / "pattern.txt").write_text("time " + names + "\n" +
                                          "\n".join(" ".join(f"{v:.9g}" for v in row) for row in table) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pattern", "--pattern", str(PATTERN)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"errors": "0", "read_split_min_mv": "300.00", "halfselected": "768"}
    assert (tmp_path / "readback.txt").read_text().splitlines() == expected
