# ============================================================================
#  test_delay.py   write delay against ramps of known instants
# ============================================================================

import numpy as np
import pytest

from cutmargin import stimulus
from cutmargin.measure import MeasureError, crossing_time, write_delay
from cutmargin.post import main

VDD = 1.8
TIME = np.linspace(0.0, 10.0, 1001)


def ramp(start, length, rising=True):
    """A ramp from one rail to the other between start and start + length ns."""
    share = np.clip((TIME - start) / length, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


# ----------------------------------------------------------------------------
#  Crossings
# ----------------------------------------------------------------------------

def test_rising_edge_instants():
    wave = ramp(2.0, 1.0)
    assert crossing_time(TIME, wave, 0.5 * VDD, rising=True) == pytest.approx(2.5)
    assert crossing_time(TIME, wave, 0.9 * VDD, rising=True) == pytest.approx(2.9)


def test_falling_edge_instants():
    wave = ramp(4.0, 2.0, rising=False)
    assert crossing_time(TIME, wave, 0.5 * VDD, rising=False) == pytest.approx(5.0)
    assert crossing_time(TIME, wave, 0.1 * VDD, rising=False) == pytest.approx(5.8)


def test_falling_edge_is_no_rising_crossing():
    with pytest.raises(MeasureError, match="never rises"):
        crossing_time(TIME, ramp(4.0, 2.0, rising=False), 0.5 * VDD, rising=True)


@pytest.mark.parametrize("rising, wave", [(True, [0.0, 1.8, 1.8, 1.8]), (False, [1.8, 0.0, 0.0, 0.0])])
def test_edge_between_the_first_two_samples(rising, wave):
    assert crossing_time(np.arange(4.0), np.array(wave), 0.9, rising=rising) == pytest.approx(0.5)


def test_crossing_before_start_is_skipped():
    wave = ramp(1.0, 1.0) - ramp(3.0, 1.0) + ramp(6.0, 1.0)
    assert crossing_time(TIME, wave, 0.5 * VDD, rising=True, after=2.0) == pytest.approx(6.5)


# ----------------------------------------------------------------------------
#  Write delay
# ----------------------------------------------------------------------------

def test_write_delay_of_known_ramps():
    word = ramp(2.0, 0.2)
    node = ramp(2.3, 0.5)
    # word at half supply at 2.1 ns, node at 90% at 2.75 ns
    assert write_delay(TIME, word, node, VDD, start=0.0) == pytest.approx(0.65)


def test_write_delay_takes_the_node_after_the_word_line():
    word = ramp(2.0, 0.2)
    node = ramp(0.5, 0.5) - ramp(1.5, 0.2) + ramp(3.0, 1.0)
    assert write_delay(TIME, word, node, VDD, start=0.0) == pytest.approx(3.9 - 2.1)


def test_node_that_never_reaches_ninety_percent_fails():
    word = ramp(2.0, 0.2)
    node = 0.85 * ramp(2.3, 0.5)
    with pytest.raises(MeasureError, match="never rises"):
        write_delay(TIME, word, node, VDD, start=0.0)


def test_word_line_that_never_rises_fails():
    with pytest.raises(MeasureError):
        write_delay(TIME, np.zeros(TIME.size), ramp(2.3, 0.5), VDD, start=0.0)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        crossing_time(TIME[:-1], ramp(2.0, 1.0), 0.9, rising=True)


# ----------------------------------------------------------------------------
#  Write-delay post script
# ----------------------------------------------------------------------------

def wdelay_waves(folder, lengths):
    """Waveforms of the far cell whose node rises over lengths[bit] ns from the word line's half-supply
    instant in each write, so that each write's delay is 0.9 of its length."""
    row = stimulus.WDELAY_ROW
    time = np.arange(0.0, len(stimulus.WDELAY) * stimulus.SLOT + 0.005, 0.01)
    word, q = np.zeros(time.size), np.zeros(time.size)
    for slot, write in enumerate(stimulus.WDELAY):
        start = slot * stimulus.SLOT
        rise = start + stimulus.WORD_RISE
        fall = start + stimulus.WORD_FALL
        word += VDD * (np.clip((time - rise) / 0.1, 0.0, 1.0) - np.clip((time - fall) / 0.1, 0.0, 1.0))
        if slot:
            step = VDD * np.clip((time - rise - 0.05) / lengths[write.bit], 0.0, 1.0)
            q += step if write.bit else -step
    columns = np.column_stack([1e-9 * time, q, VDD - q, word])
    (folder / "wdelay.txt").write_text(f"time v(x{row}.q) v(x{row}.qb) v(wwl{row})\n" +
                                       "\n".join(" ".join(f"{value:.9e}" for value in line) for line in columns) + "\n")


@pytest.mark.parametrize("lengths", [{1: 0.3, 0: 0.5}, {1: 0.5, 0: 0.3}])
def test_wdelay_reports_the_slower_write_in_both_orders(tmp_path, monkeypatch, capsys, lengths):
    wdelay_waves(tmp_path, lengths)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main(["wdelay"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["delay_1_ps"] == pytest.approx(900.0 * lengths[1], abs=0.1)
    assert figures["delay_0_ps"] == pytest.approx(900.0 * lengths[0], abs=0.1)
    assert figures["delay_ps"] == pytest.approx(450.0, abs=0.1)
