# ============================================================================
#  test_halfsel.py   half-select disturb count, schedules and post script
# ============================================================================

import numpy as np
import pytest

from cutmargin import CutmarginError, stimulus
from cutmargin.measure import MeasureError, disturbance, read_transient
from cutmargin.post import main

VDD = 1.8
TIME = np.linspace(0.0, 30.0, 301)
WINDOWS = [(0.0, 9.0, 10.0), (10.0, 19.0, 20.0), (20.0, 29.0, 30.0)]
A, B = "a", "b"


def held(bit):
    return np.full(TIME.size, VDD if bit else -VDD)


def dip(wave, start, depth, recover=True):
    """wave with a dip toward zero from start for 1 ns, or a flip if not recover."""
    out = wave.copy()
    inside = (TIME >= start) & (TIME <= start + 1.0)
    out[inside] = np.sign(wave[inside]) * (VDD - depth)
    if not recover:
        out[TIME > start + 1.0] = -wave[TIME > start + 1.0]
    return out


def judge(gaps, half=((B,), (B,), (B,))):
    expected = [{A: 1, B: 0}] * 3
    return disturbance(TIME, gaps, WINDOWS, expected, [list(cells) for cells in half])


# ----------------------------------------------------------------------------
#  Disturb count
# ----------------------------------------------------------------------------

def test_dip_that_recovers_does_not_count():
    result = judge({A: held(1), B: dip(held(0), 12.0, 1.2)})
    assert result.disturbed == 0
    assert result.least == pytest.approx(0.6)


def test_flip_counts_in_every_later_case():
    result = judge({A: held(1), B: dip(held(0), 12.0, 1.2, recover=False)})
    assert result.disturbed == 2
    assert result.cases == ((), (B,), (B,))


@pytest.mark.parametrize("first, last", [(A, B), (B, A)])
def test_flip_in_first_and_last_cell(first, last):
    gaps = {A: held(1), B: held(0)}
    gaps[first] = dip(gaps[first], 2.0, 0.0, recover=False)
    gaps[last] = dip(gaps[last], 22.0, 0.0, recover=False)
    result = judge(gaps)
    assert result.cases[0] == (first,)
    assert set(result.cases[2]) == {A, B}
    assert result.disturbed == 1 + 1 + 2


@pytest.mark.parametrize("first, second", [(0.5, 1.1), (1.1, 0.5)])
def test_least_over_unequal_dips_in_both_orders(first, second):
    gaps = {A: dip(held(1), 12.0, first), B: dip(held(0), 22.0, second)}
    result = judge(gaps, half=((B,), (A,), (B,)))
    assert result.disturbed == 0
    assert result.least == pytest.approx(VDD - max(first, second))


def test_cell_of_unknown_data_is_not_judged():
    expected = [{A: 1, B: None}] * 3
    result = disturbance(TIME, {A: held(1), B: np.zeros(TIME.size)}, WINDOWS, expected, [[B], [A], [A]])
    assert result.disturbed == 0 and result.least == pytest.approx(VDD)


def test_zero_gap_at_sample_counts():
    gaps = {A: held(1), B: held(0)}
    gaps[B][(TIME >= 18.0) & (TIME <= 20.0)] = 0.0
    assert judge(gaps).cases[1] == (B,)


def test_waveforms_short_of_last_case_fail():
    gaps = {A: held(1)[:250], B: held(0)[:250]}
    with pytest.raises(MeasureError, match="not every case"):
        disturbance(TIME[:250], gaps, WINDOWS, [{A: 1, B: 0}] * 3, [[B]] * 3)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no waveform"):
        judge({A: held(1)})


def test_no_known_half_selected_cell_fails():
    with pytest.raises(MeasureError, match="no case half-selects"):
        disturbance(TIME, {A: held(1), B: held(0)}, WINDOWS, [{A: 1, B: 0}] * 3, [[]] * 3)


# ----------------------------------------------------------------------------
#  Waveform files
# ----------------------------------------------------------------------------

def write_table(path, rows):
    path.write_text("time v(a)\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


def test_repeated_timepoint_keeps_the_later_row(tmp_path):
    path = write_table(tmp_path / "t.txt", [(0.0, 0.0), (1e-9, 1.0), (1e-9, 1.2), (2e-9, 1.8)])
    time, table = read_transient(path, ["v(a)"], 2.0)
    assert time.tolist() == pytest.approx([0.0, 1.0, 2.0]) and table["v(a)"].tolist() == [0.0, 1.2, 1.8]


def test_transient_read_in_ns(tmp_path):
    path = write_table(tmp_path / "t.txt", [(0.0, 0.0), (1e-9, 1.0), (2e-9, 1.8)])
    time, table = read_transient(path, ["v(a)"], 2.0)
    assert time.tolist() == pytest.approx([0.0, 1.0, 2.0]) and table["v(a)"][-1] == 1.8


@pytest.mark.parametrize("rows, match", [
    ([(0.0, 0.0), (1e-9, 1.0), (1.5e-9, 1.8)], "stopped"),
    ([(0.0, 0.0), (1e-9, 1.0), (0.9e-9, 1.8), (2e-9, 1.8)], "falls"),
])
def test_bad_transient_fails(tmp_path, rows, match):
    with pytest.raises(MeasureError, match=match):
        read_transient(write_table(tmp_path / "t.txt", rows), ["v(a)"], 2.0)


def test_garbled_transient_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a)\n0 0\n1e-9 one\n2e-9 1.8\n")
    with pytest.raises(MeasureError):
        read_transient(path, ["v(a)"], 2.0)


# ----------------------------------------------------------------------------
#  Schedules
# ----------------------------------------------------------------------------

def test_tile_schedule_covers_every_case():
    writes = stimulus.HALFSEL
    rows, columns = stimulus.HALFSEL_ROWS, stimulus.HALFSEL_COLUMNS
    states = stimulus.expected_data(writes, rows, columns)
    seen = set()
    for index, write in enumerate(writes):
        previous = states[index - 1] if index else {}
        if previous.get((write.row, write.column)) is not None:
            seen.add(("selected", previous[(write.row, write.column)], write.bit))
        for row, column in stimulus.half_selected(write, rows, columns):
            stored = previous.get((row, column))
            if stored is None:
                continue
            if row == write.row:
                seen.add(("row", stored, write.others))
            elif write.bit != stored:
                seen.add(("column", stored))
    assert {("selected", 0, 1), ("selected", 1, 0)} <= seen
    assert {("row", bit, others) for bit in (0, 1) for others in ("precharged", "complement")} <= seen
    assert {("column", 0), ("column", 1)} <= seen
    assert len(stimulus.HALFSEL_CASES) == len(writes)


def test_stale_charge_cases_follow_a_column_write_of_the_complement():
    writes = stimulus.HALFSEL
    states = stimulus.expected_data(writes, 2, 2)
    stale = [index for index, case in enumerate(stimulus.HALFSEL_CASES) if case.startswith("stale")]
    assert len(stale) == 2
    for index in stale:
        previous = writes[index - 1]
        assert previous.column == 1 and previous.row == 1
        assert writes[index].row == 0 and writes[index].column == 0
        assert previous.bit == 1 - states[index][(0, 1)]


def test_complement_drive_of_never_written_cell_fails():
    with pytest.raises(CutmarginError, match="never written"):
        stimulus.column_data([stimulus.Write(0, 0, 1, "complement")], 1, 2)


@pytest.mark.parametrize("write", [stimulus.Write(2, 0, 1), stimulus.Write(0, 0, 2),
                                   stimulus.Write(0, 0, 1, "floating")])
def test_bad_write_fails(write):
    with pytest.raises(CutmarginError):
        stimulus.expected_data([write], 2, 2)


def test_select_rises_before_word_line_and_falls_after():
    events, stop = stimulus.slot_events(stimulus.HALFSEL[:1], 2, 2)
    rise_select = next(time for time, high in events["WCS0"] if high)
    rise_word = next(time for time, high in events["WWL0"] if high)
    fall_word = next(time for time, high in events["WWL0"] if not high and time > 0)
    fall_select = next(time for time, high in events["WCS0"] if not high and time > 0)
    assert rise_select < rise_word < fall_word < fall_select < stop


def test_pwl_of_a_pulse():
    text = stimulus.pwl([(0.0, False), (1.0, True), (2.0, False)], 3.0)
    assert text == "PWL(0n 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0)"


def test_pwl_refuses_events_closer_than_an_edge():
    with pytest.raises(CutmarginError):
        stimulus.pwl([(1.0, True), (1.05, False)], 3.0)


# ----------------------------------------------------------------------------
#  Post script
# ----------------------------------------------------------------------------

def test_post_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["halfsel"]) == 1
    assert "run under signoff" in capsys.readouterr().err


def test_post_missing_waveforms_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["halfsel"]) == 1 and main(["wdelay"]) == 1
    captured = capsys.readouterr()
    assert "disturbed" not in captured.out and "no such file" in captured.err


def tile_waves(tmp_path, flip=None):
    """Waveforms of a tile that follows the schedule, with one cell flipped after a time."""
    writes = stimulus.HALFSEL
    windows = stimulus.slot_windows(writes)
    states = stimulus.expected_data(writes, 2, 2)
    time = np.arange(0.0, windows[-1][2] + 0.05, 0.1)
    header = ["time"]
    columns = [time * 1e-9]
    for row, column in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        bits = np.zeros(time.size)
        for (start, _, end), state in zip(windows, states):
            bit = state[(row, column)]
            bits[(time >= start + 3.0) & (time < end + 3.0)] = -1 if bit is None else bit
        if flip and flip[0] == (row, column):
            bits[time >= flip[1]] = 1 - bits[time >= flip[1]]
        q = np.where(bits == 1, VDD, np.where(bits == 0, 0.0, 0.9))
        header += [f"v(xr{row}c{column}.q)", f"v(xr{row}c{column}.qb)"]
        columns += [q, np.where(bits < 0, 0.9, VDD - q)]
    table = np.column_stack(columns)
    (tmp_path / "halfsel.txt").write_text(" ".join(header) + "\n" +
                                          "\n".join(" ".join(f"{value:.9g}" for value in row) for row in table) + "\n")


# The last write, r0c0 <- 0, half-selects r0c1 by row and r1c0 by column;
# a flip after its data has settled shows in that case alone.
@pytest.mark.parametrize("flip, count", [(None, 0), (((0, 1), 175.0), 1), (((1, 1), 175.0), 1)])
def test_post_counts_flips_of_the_tile(tmp_path, monkeypatch, capsys, flip, count):
    tile_waves(tmp_path, flip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["halfsel"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["disturbed"]) == count
    assert float(figures["hs_min_mv"]) == pytest.approx(1800.0)
