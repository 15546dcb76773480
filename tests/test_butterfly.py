# ============================================================================
#  test_butterfly.py   butterfly SNM against closed-form squares
# ============================================================================

import numpy as np
import pytest

from cutmargin.measure import MeasureError, butterfly, read_columns

VDD = 1.8


# ----------------------------------------------------------------------------
#  Straight-line transfer curves
# ----------------------------------------------------------------------------

def ramp(vin, low, high, floor=0.0):
    """VDD below low, floor above high, a straight line between."""
    return np.clip(floor + (VDD - floor) * (high - vin) / (high - low), floor, VDD)


def sweep(low, high, points=181):
    return np.union1d(np.linspace(0.0, VDD, points), [low, high])


def curves(first, second, floor=0.0):
    """Forward curve from (low, high) of the QB inverter, reverse from the Q inverter."""
    q = sweep(*first)
    qb = sweep(*second)
    return (q, ramp(q, *first, floor=floor)), (qb, ramp(qb, *second))


def square(a1, b1, a2, b2):
    """Closed-form lobes of two ramps of equal gain G = VDD / (b - a).

    In each lobe the square's corners sit on the two kinks, so its side is
    the G-weighted mean of the two flat lengths, the shorter weighted by G.
    """
    gain = VDD / (b1 - a1)

    def side(p, r):
        return (gain * min(p, r) + max(p, r)) / (1.0 + gain)

    return side(a1, VDD - b2), side(a2, VDD - b1)


# ----------------------------------------------------------------------------
#  Closed form
# ----------------------------------------------------------------------------

def test_symmetric_ramps():
    result = butterfly(*curves((0.7, 1.1), (0.7, 1.1)))
    assert result.upper_left == pytest.approx(0.7, abs=1e-9)
    assert result.lower_right == pytest.approx(0.7, abs=1e-9)
    assert result.snm == pytest.approx(0.7, abs=1e-9)
    assert not result.closed


def test_step_inverters():
    forward, reverse = curves((0.699, 0.701), (0.899, 0.901))
    result = butterfly(forward, reverse)
    assert result.upper_left == pytest.approx(min(0.7, VDD - 0.9), abs=2e-3)
    assert result.lower_right == pytest.approx(min(VDD - 0.7, 0.9), abs=2e-3)
    assert result.snm == pytest.approx(0.7, abs=2e-3)


def test_smaller_lobe_upper_left():
    first, second = (0.6, 1.0), (0.75, 1.15)
    upper_left, lower_right = square(*first, *second)
    assert upper_left < lower_right
    result = butterfly(*curves(first, second))
    assert result.upper_left == pytest.approx(upper_left, abs=1e-9)
    assert result.lower_right == pytest.approx(lower_right, abs=1e-9)
    assert result.snm == pytest.approx(upper_left, abs=1e-9)


def test_smaller_lobe_lower_right():
    first, second = (0.75, 1.15), (0.6, 1.0)
    upper_left, lower_right = square(*first, *second)
    assert lower_right < upper_left
    result = butterfly(*curves(first, second))
    assert result.upper_left == pytest.approx(upper_left, abs=1e-9)
    assert result.lower_right == pytest.approx(lower_right, abs=1e-9)
    assert result.snm == pytest.approx(lower_right, abs=1e-9)


def test_reverse_sweep_direction():
    (q, qb), reverse = curves((0.6, 1.0), (0.75, 1.15))
    result = butterfly((q[::-1], qb[::-1]), reverse)
    assert result.snm == pytest.approx(square(0.6, 1.0, 0.75, 1.15)[0], abs=1e-9)


# ----------------------------------------------------------------------------
#  Closed and nearly closed lobes
# ----------------------------------------------------------------------------

def test_one_lobe_closed_gives_zero():
    forward, reverse = curves((0.6, 1.0), (0.7, 1.1), floor=1.0)
    result = butterfly(forward, reverse)
    assert result.closed
    assert result.snm == 0.0
    assert result.upper_left == 0.0 and result.lower_right == 0.0


# The raised low level closes the lower-right lobe when it passes the reverse
# curve at the forward curve's lower kink, 1.11 - 0.4 * 1.0 / 1.8 = 0.8878 V.

def test_lobe_just_open():
    forward, reverse = curves((0.6, 1.0), (0.71, 1.11), floor=0.88)
    result = butterfly(forward, reverse)
    assert not result.closed
    assert 0.0 < result.lower_right < 0.008
    assert result.snm == result.lower_right


def test_lobe_just_closed():
    forward, reverse = curves((0.6, 1.0), (0.71, 1.11), floor=0.90)
    result = butterfly(forward, reverse)
    assert result.closed
    assert result.snm == 0.0


# ----------------------------------------------------------------------------
#  Three stable states
# ----------------------------------------------------------------------------

def stairs(vin, first, second, middle=0.9):
    """VDD below first, middle up to second, 0 above, with 1 mV edges."""
    return np.interp(vin, [0.0, first, first + 0.001, second, second + 0.001, VDD],
                     [VDD, VDD, middle, middle, 0.0, 0.0])


def three_state(forward_steps, reverse_steps):
    q = np.linspace(0.0, VDD, 3601)
    return (q, stairs(q, *forward_steps)), (q, stairs(q, *reverse_steps))


def test_middle_state_smaller_eye_upper_left():
    # Eyes: upper left min(0.4, VDD - 1.2) = 0.4, lower right min(VDD - 1.3, 0.5) = 0.5
    result = butterfly(*three_state((0.4, 1.3), (0.5, 1.2)))
    assert result.upper_left == pytest.approx(0.4, abs=2e-3)
    assert result.lower_right == pytest.approx(0.5, abs=2e-3)
    assert result.snm == pytest.approx(0.4, abs=2e-3)


def test_middle_state_smaller_eye_lower_right():
    result = butterfly(*three_state((0.5, 1.2), (0.4, 1.3)))
    assert result.upper_left == pytest.approx(0.5, abs=2e-3)
    assert result.lower_right == pytest.approx(0.4, abs=2e-3)
    assert result.snm == pytest.approx(0.4, abs=2e-3)


# ----------------------------------------------------------------------------
#  Bad input
# ----------------------------------------------------------------------------

def test_too_few_points():
    q = np.array([0.0, VDD])
    with pytest.raises(MeasureError):
        butterfly((q, VDD - q), (q, VDD - q))


def test_three_points_accepted():
    # On the 45 degree axis the forward curve falls by 0.4 / 2.2 per unit and
    # the reverse rises by as much over the 0.8 between their kinks, so each
    # lobe's square is 0.4 / 2.2 * 0.8 / 2.
    q = np.array([0.0, 0.9, VDD])
    result = butterfly((q, np.array([VDD, 0.5, 0.0])), (q, np.array([VDD, 0.5, 0.0])))
    assert result.upper_left == pytest.approx(0.16 / 2.2, abs=1e-12)
    assert result.lower_right == pytest.approx(0.16 / 2.2, abs=1e-12)
    assert result.snm == pytest.approx(0.16 / 2.2, abs=1e-12)


# ----------------------------------------------------------------------------
#  Limits of the measurement
# ----------------------------------------------------------------------------

def stepped(rise):
    """A curve from VDD down to 0 with one step up of rise times its swing.

    The sweep steps by 30 mV, more than the rise, so the curve still moves
    one way along the 45 degree axis and only the rise limit can refuse it.
    """
    q = np.linspace(0.0, VDD, 61)
    index = np.arange(q.size)
    fall = (VDD + rise * VDD) / (q.size - 2)
    return q, VDD - index * fall + np.where(index >= 31, rise * VDD + fall, 0.0)


def test_rise_just_under_limit_accepted():
    forward, reverse = curves((0.7, 1.1), (0.7, 1.1))
    q, qb = stepped(0.0099)
    assert np.max(np.diff(qb)) == pytest.approx(0.0099 * np.ptp(qb))
    butterfly((q, qb), reverse)
    butterfly(forward, (q, qb))


def test_rise_just_past_limit_refused():
    forward, reverse = curves((0.7, 1.1), (0.7, 1.1))
    q, qb = stepped(0.0101)
    assert np.max(np.diff(qb)) == pytest.approx(0.0101 * np.ptp(qb))
    with pytest.raises(MeasureError, match="does not fall"):
        butterfly((q, qb), reverse)
    with pytest.raises(MeasureError, match="does not fall"):
        butterfly(forward, (q, qb))


def split_line(offset):
    """QB = VDD - Q raised by offset below 0.9 V and lowered by it above, and its mirror.

    On the 45 degree axis the two curves lie offset / sqrt(2) apart, the gap
    that the tolerance is held to, with opposite signs on the two sides, so
    each lobe's square is offset / 2.
    """
    q = np.union1d(np.linspace(0.0, VDD, 181), [0.9 - 1e-6])
    qb = VDD - q + np.where(q < 0.9 - 1e-7, offset, -offset)
    return (q, qb), (q, VDD - q)


def test_gap_just_past_tolerance_opens_lobes():
    offset = 1.1e-9 * np.sqrt(2.0)
    result = butterfly(*split_line(offset))
    assert not result.closed
    assert result.upper_left == pytest.approx(offset / 2.0, rel=1e-3)
    assert result.lower_right == pytest.approx(offset / 2.0, rel=1e-3)


def test_gap_under_tolerance_is_closed():
    result = butterfly(*split_line(0.9e-9 * np.sqrt(2.0)))
    assert result.closed and result.snm == 0.0


def test_not_finite():
    forward, reverse = curves((0.7, 1.1), (0.7, 1.1))
    bad = forward[1].copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        butterfly((forward[0], bad), reverse)


def test_shape_mismatch():
    forward, reverse = curves((0.7, 1.1), (0.7, 1.1))
    with pytest.raises(MeasureError):
        butterfly((forward[0], forward[1][:-1]), reverse)


@pytest.mark.parametrize("gain", [0.5, 1.5])
def test_rising_curve_refused(gain):
    q = np.linspace(0.0, VDD / 1.5, 50)
    forward, reverse = curves((0.7, 1.1), (0.7, 1.1))
    with pytest.raises(MeasureError):
        butterfly((q, gain * q), reverse)
    with pytest.raises(MeasureError):
        butterfly(forward, (q, gain * q))


# ----------------------------------------------------------------------------
#  wrdata files
# ----------------------------------------------------------------------------

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_read_columns():
    table = read_columns(CASES / "wrdata_good.txt", ["v(q)", "v(qb)"])
    assert table["v(q)"].tolist() == [0.0, 0.9, 1.8]
    assert table["v(qb)"].tolist() == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_no_column.txt", "wrdata_empty.txt",
                                  "wrdata_two_rows.txt", "wrdata_missing.txt"])
def test_read_columns_bad(name):
    with pytest.raises(MeasureError):
        read_columns(CASES / name, ["v(q)", "v(qb)"])
