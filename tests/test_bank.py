# ============================================================================
#  test_bank.py   decks of many cell instances and their samples
# ============================================================================

import functools
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import f as fisher, norm

from cutmargin import CutmarginError
from cutmargin.bank import bank, restore_header
from cutmargin.batch import (bank_seeds, bank_size, bench_batch, header_text, job_commands, measure_instance,
                             measure_snm, split_deck)
from cutmargin.bench import deck_from_testbench
from cutmargin.cell import load_cell, load_sizing
from cutmargin.kit import Corner
from cutmargin.measure import MeasureError
from cutmargin.runner import Batch, Job, first_row, run
from cutmargin.spice import BANK_SPICEINIT
from netlists import typed_netlist

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = f"{os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/sky130.lib.spice"
CIRCUIT = f"""\
* one mismatched device
.lib {LIBRARY} tt_mm
VD d 0 0.05
VG g 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
"""
CONTROL = ["set wr_singlescale", "set wr_vecnames", "dc VG 0.8 1.0 0.05", "wrdata current.txt i(vd)"]
TYPICAL = Corner("tt", "tt", 1.8, 27.0)


def current(folder, paths):
    return {"current": first_row(folder, paths)[f"{Path(paths[0]).stem}:i(vd)"]}


def device_bank(count, seeds, measure=current):
    """A batch of banks of the one-device circuit, one bank a seed."""
    banked = bank(CIRCUIT, CONTROL, count)
    names = tuple(f"{{stem}}_instance{instance}_current.txt" for instance in range(count))
    measure = functools.partial(measure_instance, columns=banked.columns, measure=measure)
    jobs = tuple(Job(f"bank/{seed}", job_commands(banked.control), names, measure, seed=seed, instances=count)
                 for seed in seeds)
    return Batch(f"device{count}", banked.circuit, jobs, BANK_SPICEINIT)


def currents(outcomes):
    assert not [outcome.error for outcome in outcomes.values() if outcome.failed]
    return {(outcome.seed, outcome.instance, outcome.instances): outcome.figures["current"]
            for outcome in outcomes.values()}


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def test_each_instance_has_its_own_nets_and_elements():
    banked = bank(CIRCUIT, CONTROL, 3)
    lines = banked.circuit.splitlines()
    assert lines[0] == "* one mismatched device"
    assert "VD d 0 0.05" in lines and "VD_2 d_2 d 0" in lines and "VG_0 g_0 g 0" in lines
    assert [line for line in lines if line.startswith("X1")] == [
        f"X1_{k} d_{k} g_{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" for k in range(3)]
    assert list(banked.control) == ["set wr_singlescale", "set wr_vecnames", "dc VG 0.8 1.0 0.05",
                                    *(f"wrdata instance{k}_current.txt i(vd_{k})" for k in range(3))]
    assert banked.columns[2] == {"i(vd_2)": "i(vd)"}


def test_alters_vectors_and_nodesets_of_an_instance_repeat():
    circuit = "* bench\nVF f 0 0\nRF f q 1\nX1 q 0 cell\n.nodeset v(q)=1\n"
    control = ["alter RF 1e12", "alter VF dc = 0.5", "let top = @vf[dc]", "dc VF 0 $&top 0.1",
               "let iq = -i(VF)", "wrdata out.txt v(q) iq"]
    banked = bank(circuit, control, 2)
    assert ".nodeset v(q_0)=1" in banked.circuit and ".nodeset v(q_1)=1" in banked.circuit
    assert list(banked.control) == ["alter RF_0 1e12", "alter RF_1 1e12", "alter VF dc = 0.5", "let top = @vf[dc]",
                                    "dc VF 0 $&top 0.1", "let iq_0 = -i(VF_0)", "let iq_1 = -i(VF_1)",
                                    "wrdata instance0_out.txt v(q_0) iq_0", "wrdata instance1_out.txt v(q_1) iq_1"]
    assert banked.columns[1] == {"v(q_1)": "v(q)", "iq_1": "iq"}


@pytest.mark.parametrize("count", [0, -1, -50, 2.0, True, None])
def test_bank_of_no_instance_is_refused(count):
    with pytest.raises(CutmarginError, match="one cell instance or more"):
        bank(CIRCUIT, CONTROL, count)


@pytest.mark.parametrize("circuit, control, match", [
    (CIRCUIT.replace("VD d 0", "VD d g"), CONTROL, "returns to g"),
    (CIRCUIT + "M1 d g 0 0 nmos\n", CONTROL, "not 'M1"),
    (CIRCUIT + "R1 d d_1 1\n", CONTROL, "already has d_1"),
    (CIRCUIT, CONTROL[:-1], "writes no output"),
    (CIRCUIT, [*CONTROL, "print v(d)"], "reads a cell instance"),
    (CIRCUIT + ".ic v(x)=1\n", CONTROL, "no bank instance has"),
])
def test_deck_a_bank_cannot_repeat_fails(circuit, control, match):
    with pytest.raises(CutmarginError, match=match):
        bank(circuit, control, 2)


def test_header_takes_the_names_of_the_single_deck(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" v-sweep v(q_3) iq_3\n 0 1 2\n")
    restore_header(path, {"v(q_3)": "v(q)", "iq_3": "iq"})
    assert path.read_text() == "v-sweep v(q) iq\n 0 1 2\n"


# ----------------------------------------------------------------------------
#  Bank sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("samples, size", [(1000, 50), (200, 50), (40, 40), (120, 40), (50, 50), (51, 17),
                                           (7, 7), (53, 1)])
def test_bank_size_follows_from_the_count(samples, size):
    assert bank_size(samples) == size
    assert len(bank_seeds(samples, size)) * size == samples


@pytest.mark.parametrize("samples, instances", [(1000, 30), (10, 0), (10, -5), (0, 1)])
def test_banks_that_do_not_hold_the_samples_are_refused(samples, instances):
    with pytest.raises(CutmarginError):
        bank_seeds(samples, instances)


@pytest.mark.parametrize("instances", [0, -1])
def test_bench_bank_of_no_instance_is_refused(tmp_path, instances):
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    netlist = tmp_path / "cm10t.spice"
    netlist.write_text(typed_netlist(cell, load_sizing(ROOT / "sizing" / "cm10t.toml", cell)))
    with pytest.raises(CutmarginError, match="one cell instance or more"):
        bench_batch(cell, "rsnm", netlist, TYPICAL, tmp_path / "run", [1000], testbenches=ROOT / "build/benches",
                    instances=instances)


@pytest.mark.parametrize("instances", ["0", "-3"])
def test_yield_refuses_a_bank_of_no_instance(instances, capsys):
    from cutmargin.cli import main
    with pytest.raises(SystemExit) as ended:
        main(["yield", "rsnm_worst", "--corner", "sf_hot", "--instances", instances])
    assert ended.value.code == 2 and "--instances" in capsys.readouterr().err


# ----------------------------------------------------------------------------
#  Draws
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return currents(run([device_bank(4, [1000, 1001])], tmp_path_factory.mktemp("one"), workers=1))


def test_instances_of_one_bank_draw_apart(reference):
    values = [abs(value) for (seed, _, _), value in reference.items() if seed == 1000]
    assert len(values) == 4 and len(set(values)) == 4
    assert max(values) / min(values) > 1.05


def test_sample_is_the_same_cell_whatever_ran_before_it(reference, tmp_path):
    alone = currents(run([device_bank(4, [1001])], tmp_path, workers=1))
    assert alone == {name: value for name, value in reference.items() if name[0] == 1001}


def test_sample_is_the_same_cell_in_every_split(reference, tmp_path):
    with ProcessPoolExecutor(max_workers=2) as pool:
        found = currents(run([device_bank(4, [1000, 1001])], tmp_path, executor=pool, workers=2))
    assert found == reference


def test_one_and_fifty_instances_agree_within_their_sampling_bands(tmp_path):
    samples = 200
    spreads = {}
    for count in (1, 50):
        found = currents(run([device_bank(count, bank_seeds(samples, count))], tmp_path / str(count), workers=2))
        values = 1e6 * np.abs(np.array(list(found.values())))
        assert len(values) == samples
        spreads[count] = (values.mean(), values.std(ddof=1))
    (mean_one, sigma_one), (mean_fifty, sigma_fifty) = spreads[1], spreads[50]
    # 99% bands of the difference of two means and of the ratio of two sample variances
    assert abs(mean_one - mean_fifty) <= norm.ppf(0.995) * math.hypot(sigma_one, sigma_fifty) / math.sqrt(samples)
    low, high = fisher.ppf([0.005, 0.995], samples - 1, samples - 1)
    assert low <= (sigma_one / sigma_fifty) ** 2 <= high


def refuse_third(folder, paths):
    if "instance2_" in Path(paths[0]).name:
        raise MeasureError("the sweep of this instance is garbled")
    return current(folder, paths)


def test_instance_whose_sweep_fails_fails_that_sample_alone(tmp_path):
    outcomes = run([device_bank(4, [1000, 1001], measure=refuse_third)], tmp_path, workers=1)
    assert len(outcomes) == 8
    failed = sorted((outcome.seed, outcome.instance) for outcome in outcomes.values() if outcome.failed)
    assert failed == [(1000, 2), (1001, 2)]
    assert all(outcome.figures for outcome in outcomes.values() if not outcome.failed)
    assert outcomes["bank/1000.2"].error == "the sweep of this instance is garbled"


# ----------------------------------------------------------------------------
#  Banked bench
# ----------------------------------------------------------------------------

def test_every_nominal_instance_gives_the_single_deck_figure(tmp_path):
    cell = load_cell(ROOT / "cells" / "cm10t.toml")
    netlist = tmp_path / "cm10t.spice"
    netlist.write_text(typed_netlist(cell, load_sizing(ROOT / "sizing" / "cm10t.toml", cell)))
    single = run([bench_batch(cell, "rsnm", netlist, TYPICAL, tmp_path / "single", None,
                              testbenches=ROOT / "build/benches")], tmp_path / "run", workers=1)
    nominal = next(iter(single.values())).figures["snm_mv"]
    header = tmp_path / "header.spice"
    header.write_text(header_text(TYPICAL, False))
    deck = deck_from_testbench(ROOT / "build/benches/cm10t_rsnm.spice", cell, tmp_path / "bank", header,
                               netlist.read_text(), "1.8", mode="read")
    banked = bank(*split_deck(deck), 3)
    names = tuple(f"{{stem}}_instance{k}_rsnm_{side}.txt" for k in range(3) for side in ("forward", "reverse", "repeat"))
    measure = functools.partial(measure_instance, columns=banked.columns,
                                measure=functools.partial(measure_snm, vdd=1.8))
    job = Job("rsnm/tt/bank", job_commands(banked.control), names, measure, instances=3)
    outcomes = run([Batch("bank", banked.circuit, (job,), BANK_SPICEINIT)], tmp_path / "run", workers=1)
    assert len(outcomes) == 3
    for outcome in outcomes.values():
        assert outcome.figures["snm_mv"] == pytest.approx(nominal, abs=0.2)
