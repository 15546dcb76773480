# ============================================================================
#  test_shifts.py   threshold shifts as gate sources of a netlist
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import f as fisher

from cutmargin import CutmarginError
from cutmargin.batch import bank_seeds, bank_size, bench_batch, sample_figures
from cutmargin.cell import load_cell
from cutmargin.highsigma import ShiftedBench
from cutmargin.kit import load_corners, select_corners
from cutmargin.runner import BASE_SEED, run
from cutmargin.shifts import alter_lines, device_map, gate_offset, instance_name, shifted_netlist

ROOT      = Path(__file__).resolve().parents[1]
CELL      = load_cell(ROOT / "cells" / "cm10t.toml")
SAMPLES   = 200
CONFIDENCE = 0.99


def extracted_text(order=None, swapped=("NR", "WOL"), extra=()):
    """The cell as Magic writes it: numbered devices, lower-case inner nets, some channels reversed."""
    names = list(order or CELL.devices)
    lines = [".subckt cm10t BL BLB WL WWL WCS VDD VSS"]
    for index, name in enumerate(names):
        entry = CELL.devices[name]
        drain, gate, source, body = (net if net in CELL.ports else net.lower()
                                     for net in (entry["d"], entry["g"], entry["s"], entry["b"]))
        if name in swapped:
            drain, source = source, drain
        lines.append(f"X{index} {drain} {gate} {source} {body} sky130_fd_pr__{entry['type']} "
                     f"ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.{15 + index % 2 * 25}")
    lines += list(extra)
    lines += ["Cw0 BL BLB 5.19e-18", ".ends cm10t"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Device map
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [None, list(reversed(list(CELL.devices)))])
def test_numbered_devices_map_to_the_named_ones_in_either_order(order):
    devices = device_map(extracted_text(order), CELL)
    assert [device.name for device in devices] == list(CELL.devices)
    names = list(order or CELL.devices)
    assert all(device.instance == f"X{names.index(device.name)}" for device in devices)
    assert {device.l for device in devices} == {0.15, 0.4}


def test_reversed_channel_maps_to_the_same_device():
    plain = device_map(extracted_text(swapped=()), CELL)
    reversed_ = device_map(extracted_text(swapped=tuple(CELL.devices)), CELL)
    assert [device.instance for device in plain] == [device.instance for device in reversed_]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X3 ", "X3 ", 1).replace("\nX9 ", "\nX10 VSS qb q VSS sky130_fd_pr__nfet_01v8 "
                                                                 "w=0.6 l=0.15\nX9 "), "both match NR"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X0 ")) + "\n",
     "no device of the netlist matches PL"),
    (lambda text: text.replace(".ends", "X11 q WL q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"),
     "matches 0 devices"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", 1), "matches 0 devices"),
    (lambda text: text.replace(" w=0.42 l=0.15", " l=0.15", 1), "no plain w="),
    (lambda text: text.replace(".subckt cm10t", ".subckt other"), "0 definitions of subcircuit cm10t"),
    (lambda text: text.replace(".ends cm10t", ""), "has no .ends"),
])
def test_map_that_is_not_one_to_one_or_garbled_fails(change, message):
    with pytest.raises(CutmarginError, match=message):
        device_map(change(extracted_text()), CELL)


# ----------------------------------------------------------------------------
#  Gate sources
# ----------------------------------------------------------------------------

def test_each_gate_moves_behind_its_source_with_the_sign_of_its_type():
    text = shifted_netlist(extracted_text(), CELL)
    lines = text.splitlines()
    assert lines[0].endswith(" ".join(f"dvt_{name.lower()}=0" for name in CELL.devices))
    assert "vshift_pl q gate_pl {-dvt_pl}" in lines
    assert "vshift_nl q gate_nl {dvt_nl}" in lines
    assert "vshift_wil WWL gate_wil {dvt_wil}" in lines
    assert next(line for line in lines if line.startswith("X0 ")).split()[1:5] == ["qb", "gate_pl", "VDD", "VDD"]
    assert sum(line.startswith("vshift_") for line in lines) == len(CELL.devices)


def test_clash_with_a_gate_net_fails():
    text = extracted_text(extra=["Cx gate_nl VSS 1f"])
    with pytest.raises(CutmarginError, match="gate_nl is already"):
        shifted_netlist(text, CELL)


def test_positive_shift_raises_either_threshold():
    assert gate_offset("nfet_01v8", 0.01) == 0.01 and gate_offset("pfet_01v8", 0.01) == -0.01
    with pytest.raises(CutmarginError, match="no threshold shift"):
        gate_offset("res_generic_po", 0.01)


def test_alter_lines_set_every_source():
    devices = device_map(extracted_text(), CELL)
    shifts = [0.001 * (index + 1) for index in range(len(devices))]
    lines = alter_lines("xcell", devices, shifts)
    assert lines[0] == "alter v.xcell.vshift_pl dc = -1.000000e-03"
    assert lines[1] == "alter v.xcell.vshift_nl dc = 2.000000e-03"
    assert len(lines) == len(devices)


@pytest.mark.parametrize("shifts, message", [([0.0] * 9, "9 shifts for 10 devices"),
                                             ([0.0] * 9 + [math.nan], "no finite number"),
                                             ([0.0] * 9 + ["abc"], "no finite number")])
def test_garbled_shifts_fail(shifts, message):
    devices = device_map(extracted_text(), CELL)
    with pytest.raises(CutmarginError, match=message):
        alter_lines("xcell", devices, shifts)


@pytest.mark.parametrize("circuit, count", [("xa 1 2 other\n", 0), ("xa 1 cm10t_nodes\nxb 2 cm10t_nodes\n", 2)])
def test_deck_without_one_instance_fails(circuit, count):
    with pytest.raises(CutmarginError, match=f"{count} instances of cm10t_nodes"):
        instance_name(circuit, "cm10t_nodes")


# ----------------------------------------------------------------------------
#  Against the kit's draw
# ----------------------------------------------------------------------------

def built():
    from cutmargin.characterise import extracted_netlist
    from cutmargin.cli import Models
    assert (ROOT / "build" / "benches" / "cm10t_ncurve.spice").is_file(), "run make views"
    corners = load_corners(ROOT / "signoff" / "cm10t.limits.toml")
    return extracted_netlist(CELL), select_corners(corners, ["tt"])[0], Models(ROOT / "tests" / "cases" / "calibration")


def test_zero_shift_leaves_the_figure_unchanged(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist, corner, models = built()
    plain = bench_batch(CELL, "ncurve", netlist, corner, tmp_path / "plain", None)
    found = run([plain], tmp_path / "run", workers=1)[plain.jobs[0].key]
    shifted = ShiftedBench(CELL, "ncurve", netlist, corner, tmp_path / "shifted", models.sigma_vt, workers=1)
    zero = shifted(np.zeros((1, len(CELL.devices))))[0]
    assert not found.failed and zero is not None
    assert zero["wti_q_ua"] == pytest.approx(found.figures["wti_q_ua"], abs=1e-6)


def test_drawn_shifts_match_the_kits_draw_in_mean_and_sigma(tmp_path, monkeypatch):
    """WTI of the Q side at tt over 200 samples of each draw, within the 99% bands of the two counts."""
    monkeypatch.chdir(ROOT)
    netlist, corner, models = built()
    instances = bank_size(SAMPLES)
    kit = bench_batch(CELL, "ncurve", netlist, corner, tmp_path / "kit", bank_seeds(SAMPLES, instances),
                      instances=instances)
    values, failed = sample_figures(run([kit], tmp_path / "run"), "ncurve/")
    assert not failed
    kit_values = np.array(values["wti_q_ua"])
    shifted = ShiftedBench(CELL, "ncurve", netlist, corner, tmp_path / "shifted", models.sigma_vt)
    drawn = shifted(np.random.default_rng(BASE_SEED).standard_normal((SAMPLES, len(CELL.devices))))
    drawn_values = np.array([result["wti_q_ua"] for result in drawn if result is not None])
    print(f"\nwti_q_ua at tt over {SAMPLES} samples: kit mean {kit_values.mean():.4f} sigma "
          f"{kit_values.std(ddof=1):.4f}, drawn shifts mean {drawn_values.mean():.4f} sigma "
          f"{drawn_values.std(ddof=1):.4f}")
    assert kit_values.size == drawn_values.size == SAMPLES
    spread = math.sqrt(kit_values.var(ddof=1) / SAMPLES + drawn_values.var(ddof=1) / SAMPLES)
    assert abs(kit_values.mean() - drawn_values.mean()) <= 2.576 * spread
    ratio = drawn_values.var(ddof=1) / kit_values.var(ddof=1)
    tail = 0.5 * (1.0 - CONFIDENCE)
    assert fisher.ppf(tail, SAMPLES - 1, SAMPLES - 1) <= ratio <= fisher.ppf(1.0 - tail, SAMPLES - 1, SAMPLES - 1)
