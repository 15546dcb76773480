# ============================================================================
#  test_batch.py   testbench decks as batch jobs, and sample spreads
# ============================================================================

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin.batch import job_commands, measure_drv, spread, split_deck
from cutmargin.measure import MeasureError

DECK = """\
* bench
V1 a 0 1
.control
let top = 1
wrdata out.txt v(a)
wrdata drv_{$&index}.txt v(a)
quit
.endc
.end
"""


def test_deck_splits_into_circuit_and_control():
    circuit, control = split_deck(DECK)
    assert "V1 a 0 1" in circuit and ".control" not in circuit
    assert control == ["let top = 1", "wrdata out.txt v(a)", "wrdata drv_{$&index}.txt v(a)", "quit"]


@pytest.mark.parametrize("deck", [DECK.replace(".endc\n", ""), DECK.replace(".control", "* no control"),
                                  DECK + ".control\nop\n.endc\n"])
def test_deck_without_one_closed_control_block_fails(deck):
    with pytest.raises(CutmarginError):
        split_deck(deck)


def test_outputs_take_the_job_stem_and_keep_braces():
    commands = job_commands(split_deck(DECK)[1])
    assert [command.format(stem="s3") for command in commands] == [
        "let top = 1", "wrdata s3_out.txt v(a)", "wrdata s3_drv_{$&index}.txt v(a)"]


def test_spread_of_samples():
    result = spread([1.0, 2.0, 3.0, 4.0], failed=1)
    assert (result.count, result.failed, result.mean, result.least, result.most) == (4, 1, 2.5, 1.0, 4.0)
    assert result.sigma == pytest.approx(np.std([1, 2, 3, 4], ddof=1))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_refuses_too_few_or_garbled(values):
    with pytest.raises(MeasureError):
        spread(values)


def butterfly_files(tmp_path, open_levels, levels):
    """Forward and reverse curves of each supply: two lobes while open, one curve otherwise."""
    paths = []
    for index, level in enumerate(levels):
        q = np.linspace(0.0, level, 41)
        sharp = level in open_levels
        qb = level * (q < level / 2) if sharp else level - q
        for side, (x, y) in (("forward", (q, qb)), ("reverse", (q, qb))):
            path = tmp_path / f"drv_{side}_{index}.txt"
            names = "v-sweep v(q) v(qb) v(vdd)" if side == "forward" else "v-sweep v(qb) v(q) v(vdd)"
            rows = "\n".join(f"{a:.6f} {a:.6f} {b:.6f} {level:.6f}" for a, b in zip(x, y))
            path.write_text(f"{names}\n{rows}\n")
            paths.append(path)
    return paths


def test_drv_is_the_last_open_supply(tmp_path):
    levels = [0.30, 0.29, 0.28, 0.27]
    paths = butterfly_files(tmp_path, {0.30, 0.29}, levels)
    assert measure_drv(tmp_path, paths, levels, "v(vdd)")["drv_mv"] == pytest.approx(290.0)


def test_drv_window_closed_at_top_fails(tmp_path):
    levels = [0.30, 0.29]
    with pytest.raises(MeasureError, match="no two lobes"):
        measure_drv(tmp_path, butterfly_files(tmp_path, set(), levels), levels, "v(vdd)")


def test_drv_window_open_at_foot_fails(tmp_path):
    levels = [0.30, 0.29]
    with pytest.raises(MeasureError, match="still open"):
        measure_drv(tmp_path, butterfly_files(tmp_path, {0.30, 0.29}, levels), levels, "v(vdd)")
