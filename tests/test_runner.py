# ============================================================================
#  test_runner.py   batch sessions, seeds and worker splits
# ============================================================================

import os
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import pytest

from cutmargin import CutmarginError
from cutmargin.measure import MeasureError
from cutmargin.runner import Batch, Job, first_row, run, run_batch, session_deck, split

LIBRARY = f"{os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/sky130.lib.spice"
CIRCUIT = f"""\
* one mismatched device
.lib {LIBRARY} tt_mm
VD d 0 0.05
VG g 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
"""
SWEEP = ("set wr_singlescale", "set wr_vecnames", "dc VG 0.8 1.0 0.05", "wrdata {stem}.txt i(vd)")


def samples(count=8, base=1000, commands=SWEEP):
    return tuple(Job(key=f"sample/{k}", commands=commands, outputs=("{stem}.txt",), measure=first_row,
                     seed=base + k) for k in range(count))


def currents(outcomes):
    assert not [outcome.error for outcome in outcomes.values() if outcome.failed]
    return {key: outcome.figures[f"{key.replace('/', '_')}:i(vd)"] for key, outcome in outcomes.items()}


# ----------------------------------------------------------------------------
#  Deck and split
# ----------------------------------------------------------------------------

def test_each_sample_draws_right_before_its_sweeps():
    deck = session_deck(Batch("b", CIRCUIT, samples(2)))
    lines = deck.splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == ["setseed 1000", "reset"]
    assert lines[start + 3:start + 7] == [*SWEEP[:3], "wrdata sample_0.txt i(vd)"]
    assert lines[start + 7:start + 9] == ["setseed 1001", "reset"]
    assert lines[-1] == ".end" and lines.count("reset") == 2


@pytest.mark.parametrize("count, workers, sizes", [(8, 3, [3, 3, 2]), (2, 3, [1, 1]), (8, 1, [8])])
def test_split_keeps_order_and_balance(count, workers, sizes):
    chunks = split(range(count), workers)
    assert [len(chunk) for chunk in chunks] == sizes
    assert [item for chunk in chunks for item in chunk] == list(range(count))


@pytest.mark.parametrize("count, workers, most, sizes", [(100, 2, 25, [25, 25, 25, 25]),
                                                        (101, 2, 25, [21, 20, 20, 20, 20]),
                                                        (50, 2, 25, [25, 25]),
                                                        (51, 2, 25, [17, 17, 17]),
                                                        (8, 3, 25, [3, 3, 2])])
def test_split_caps_the_jobs_of_a_session(count, workers, most, sizes):
    chunks = split(range(count), workers, most)
    assert [len(chunk) for chunk in chunks] == sizes
    assert [item for chunk in chunks for item in chunk] == list(range(count))


def test_split_refuses_an_empty_session_cap():
    with pytest.raises(CutmarginError):
        split(range(4), 2, 0)


# ----------------------------------------------------------------------------
#  Same cells over every split
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return currents(run([Batch("one", CIRCUIT, samples())], tmp_path_factory.mktemp("one"), workers=1))


@pytest.mark.parametrize("workers", [2, 3])
def test_sample_is_the_same_cell_in_every_split(reference, tmp_path, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        found = currents(run([Batch("split", CIRCUIT, samples())], tmp_path, executor=pool, workers=workers))
    assert found == reference


def test_threads_of_one_process_keep_their_own_folders(reference, tmp_path):
    with ThreadPoolExecutor(max_workers=4) as pool:
        found = currents(run([Batch("threads", CIRCUIT, samples())], tmp_path, executor=pool, workers=4))
    assert found == reference
    assert len(list(tmp_path.iterdir())) == 4


@pytest.mark.parametrize("threads", [1, 2])
def test_dask_cluster_gives_the_same_cells(reference, tmp_path, threads):
    import distributed
    with distributed.LocalCluster(n_workers=2, threads_per_worker=threads, processes=True,
                                  dashboard_address=None) as cluster, distributed.Client(cluster) as client:
        found = currents(run([Batch("dask", CIRCUIT, samples())], tmp_path, executor=client, workers=4))
    assert found == reference


def test_two_seeds_give_two_cells(reference):
    values = [abs(value) for value in reference.values()]
    assert len(set(values)) == len(values)
    assert max(values) / min(values) > 1.05


# ----------------------------------------------------------------------------
#  A faulty session yields no figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fault", [
    ("alterparam wnn=0.42", "reset", *SWEEP),
    (*SWEEP[:2], "dc VX 0.8 1.0 0.05", "wrdata {stem}.txt i(vd)"),
    ("quit 3",),
])
def test_faulty_session_fails_as_a_whole(tmp_path, fault):
    jobs = samples(3)
    jobs = (jobs[0], Job("sample/bad", fault, ("{stem}.txt",), first_row, seed=2000), jobs[2])
    outcomes = run([Batch("faulty", CIRCUIT, jobs)], tmp_path, workers=1)
    assert all(outcome.failed and not outcome.figures for outcome in outcomes.values())


def test_repeated_key_refused(tmp_path):
    job = samples(1)[0]
    with pytest.raises(CutmarginError, match="share a key"):
        run([Batch("a", CIRCUIT, (job,)), Batch("b", CIRCUIT, (job,))], tmp_path, workers=1)


# ----------------------------------------------------------------------------
#  A sample whose measurement fails yields no figure
# ----------------------------------------------------------------------------

def refused(folder, paths):
    raise MeasureError("the sample's curve is garbled")


def empty(folder, paths):
    return {}


def test_sample_whose_measurement_fails_is_failed_and_the_others_kept(tmp_path):
    jobs = samples(4)
    jobs = (jobs[0], Job("sample/refused", SWEEP, ("{stem}.txt",), refused, seed=2000),
            Job("sample/empty", SWEEP, ("{stem}.txt",), empty, seed=2001), jobs[3])
    outcomes = {outcome.key: outcome for outcome in run_batch(Batch("measured", CIRCUIT, jobs), tmp_path)}
    assert list(outcomes) == ["sample/0", "sample/refused", "sample/empty", "sample/3"]
    assert outcomes["sample/refused"].failed and not outcomes["sample/refused"].figures
    assert outcomes["sample/refused"].error == "the sample's curve is garbled"
    assert outcomes["sample/empty"].failed and outcomes["sample/empty"].error == "the measurement gave no figure"
    assert not outcomes["sample/0"].failed and not outcomes["sample/3"].failed
    assert outcomes["sample/0"].figures and outcomes["sample/3"].figures
