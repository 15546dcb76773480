# ============================================================================
#  plots.py   plots and layout pictures of the datasheet
# ============================================================================

from pathlib import Path

import numpy as np

from cutmargin import stimulus
from cutmargin.datasheet.common import ARRAYS, CELL, GDS, VIEWS_COMMAND, DatasheetError
from cutmargin.datasheet.views import render_layout
from cutmargin.measure import SPLIT_LIMIT

PICTURED   = ("cm10t", "cm10t_array16")
AREA_LIMIT = 1e-3


def new_figure(width, height):
    from matplotlib.figure import Figure
    return Figure(figsize=(width, height), dpi=100)


def save(figure_, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    FigureCanvasAgg(figure_)
    figure_.savefig(path, format="png", metadata={"Software": None})


def butterfly_plot(path, panels, stem, vdd):
    from matplotlib.patches import Rectangle
    plot = new_figure(4.6 * len(panels), 4.6)
    for index, curves in enumerate(panels, start=1):
        axes = plot.add_subplot(1, len(panels), index)
        axes.plot(curves.forward[0], curves.forward[1], color="tab:blue", label="Q forced, QB read")
        axes.plot(curves.reverse[1], curves.reverse[0], color="tab:orange", label="QB forced, Q read")
        for x, y, side in curves.squares:
            axes.add_patch(Rectangle((x, y), side, side, fill=False, color="tab:green", linewidth=1.2))
        axes.set_xlim(0.0, vdd)
        axes.set_ylim(0.0, vdd)
        axes.set_aspect("equal")
        axes.set_xlabel("V(Q) (V)")
        axes.set_ylabel("V(QB) (V)")
        axes.set_title(f"{curves.corner}: {stem} {curves.snm:.2f} mV")
        axes.grid(True, linewidth=0.4)
        axes.legend(loc="upper right", fontsize=8)
    plot.tight_layout()
    save(plot, path)


def ncurve_plot(path, data):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    axes.axhline(0.0, color="black", linewidth=0.6)
    sides = (("Q", data.voltage, data.current, data.figures, "tab:blue", "v"),
             ("QB", data.voltage_qb, data.current_qb, data.figures_qb, "tab:orange", "^"))
    for node, voltage, current, result, colour, marker in sides:
        axes.plot(voltage, 1e6 * current, color=colour, label=f"{node} forced")
        crossings = [result.stable_low, result.unstable, result.stable_high]
        axes.plot(crossings, [0.0] * 3, "o", color=colour, markersize=4)
        lobe = (voltage >= result.unstable) & (voltage <= result.stable_high)
        at = voltage[lobe][int(np.argmin(current[lobe]))]
        axes.plot([at], [-1e6 * result.wti], marker, color="tab:green",
                  label=f"WTI of {node} {1e6 * result.wti:.3f} uA")
    axes.set_xlabel("forced node (V)")
    axes.set_ylabel("current into the forced node (uA)")
    axes.set_title("tt: N-curve")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    plot.tight_layout()
    save(plot, path)


def drv_plot(path, corner, coarse, fine, drv, limit):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    axes.plot(1e3 * np.array(coarse.supplies), coarse.margins, "o-", color="tab:blue", label="coarse scan")
    axes.plot(1e3 * np.array(fine.supplies), fine.margins, "s-", color="tab:orange", markersize=4,
              label="fine scan")
    axes.axvline(drv, color="tab:green", linestyle="--", label=f"DRV {drv:.0f} mV")
    axes.axvline(limit, color="tab:red", linestyle=":", label=f"limit {limit:g} mV")
    axes.set_xlabel("supply (mV)")
    axes.set_ylabel("hold margin (mV)")
    axes.set_title(f"{corner}: hold margin against supply")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    plot.tight_layout()
    save(plot, path)


def histogram_plot(path, samples):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    axes.hist(samples.margins, bins=10, color="tab:blue", edgecolor="white")
    axes.axvline(samples.mean, color="black", label=f"mean {samples.mean:.2f} mV")
    axes.axvline(samples.floor, color="tab:red", linestyle="--",
                 label=f"mean - 3 sigma {samples.floor:.2f} mV")
    axes.set_xlabel("hold margin (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"tt: {len(samples.margins)} mismatch samples")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    plot.tight_layout()
    save(plot, path)


def wdelay_plot(path, write):
    row = stimulus.WDELAY_ROW
    inside = (write.time >= write.start) & (write.time <= write.end)
    time = write.time[inside] - write.start
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    for name, label, color in ((f"v(wwl{row})", "WWL", "black"), ("v(bl0)", "BL", "tab:gray"),
                               ("v(blb0)", "BLB", "tab:brown"), (f"v(x{row}.q)", "Q", "tab:blue"),
                               (f"v(x{row}.qb)", "QB", "tab:orange")):
        axes.plot(time, write.waves[name][inside], label=label, color=color)
    for instant in (write.trigger, write.settled):
        axes.axvline(instant - write.start, color="tab:green", linestyle=":", linewidth=0.8)
    axes.set_xlim(stimulus.SELECT_RISE, stimulus.SELECT_FALL + 0.5)
    axes.set_xlabel("time in the slot (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{write.corner}: write of {write.bit}, delay {1e3 * write.delay:.1f} ps")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="center right")
    plot.tight_layout()
    save(plot, path)


def halfsel_plot(path, half):
    start, end = half.window
    inside = (half.time >= start) & (half.time <= end)
    time = half.time[inside] - start
    plot = new_figure(6.4, 5.2)
    lines = plot.add_subplot(2, 1, 1)
    for row in range(stimulus.HALFSEL_ROWS):
        lines.plot(time, half.waves[f"v(wwl{row})"][inside], label=f"WWL{row}")
    lines.set_ylabel("voltage (V)")
    lines.grid(True, linewidth=0.4)
    lines.legend(fontsize=8, loc="center right")
    lines.set_title(f"{half.corner}: half-select case {half.case + 1}")
    cells = plot.add_subplot(2, 1, 2, sharex=lines)
    for ((row, column), role), style in zip(half.roles.items(), ("-", "--", ":", "-.")):
        gap = half.waves[f"v(xr{row}c{column}.q)"] - half.waves[f"v(xr{row}c{column}.qb)"]
        cells.plot(time, gap[inside], linestyle=style, label=f"r{row}c{column}, {role}")
    cells.set_xlabel("time in the slot (ns)")
    cells.set_ylabel("V(Q) - V(QB) (V)")
    cells.grid(True, linewidth=0.4)
    cells.legend(fontsize=8, loc="center right")
    plot.tight_layout()
    save(plot, path)


def read_splits_plot(path, read):
    plot = new_figure(6.4, 4.2)
    axes = plot.add_subplot(1, 1, 1)
    reads = np.arange(1, read.reads + 1)
    for column, marker in zip(range(read.columns), "osv^<>Dph*"):
        axes.plot(reads, read.splits[:, column], marker, markersize=4, fillstyle="none", label=f"column {column}")
    axes.axhline(1e3 * SPLIT_LIMIT, color="tab:red", linestyle="--", label=f"error below {1e3 * SPLIT_LIMIT:.0f} mV")
    axes.set_ylim(bottom=0.0)
    axes.set_xlabel("read")
    axes.set_ylabel("split in the written direction (mV)")
    axes.set_title(f"{read.corner}: read splits, least {read.least:.2f} mV")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right")
    plot.tight_layout()
    save(plot, path)


def draw_plots(sheet, root, folder):
    """Every plot of the datasheet into folder; the drawn boxes go into sheet.boxes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.style
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = {corner.name: corner.vdd for corner in sheet.corners}
    drv_limit = next(row.limit for row in sheet.rows if row.name == "drv_ss_hot")
    with matplotlib.style.context("default"):
        butterfly_plot(folder / "hold_butterfly.png", sheet.hold, "HSNM", vdd["tt"])
        butterfly_plot(folder / "read_butterfly.png", sheet.read, "RSNM", vdd["tt"])
        ncurve_plot(folder / "ncurve.png", sheet.ncurve)
        drv_plot(folder / "drv.png", *sheet.drv, drv_limit)
        histogram_plot(folder / "hsnm_histogram.png", sheet.samples)
        wdelay_plot(folder / "wdelay.png", sheet.write)
        halfsel_plot(folder / "halfsel.png", sheet.halfsel)
        read_splits_plot(folder / "read_splits.png", sheet.pattern)
    for name in (CELL, *ARRAYS):
        picture = folder / f"layout_{name}.png" if name in PICTURED else None
        sheet.boxes[name] = render_layout(root / GDS / f"{name}.gds", picture)
    for name, box in sheet.boxes.items():
        area = sheet.report["figures"][f"{name}.area_um2"]
        if abs(box[0] * box[1] - area) > AREA_LIMIT:
            raise DatasheetError(f"{GDS / (name + '.gds')} has a drawn box of {box[0] * box[1]:.4f} um2, the "
                                 f"sign-off run measured {area:g} um2; run {VIEWS_COMMAND} from the same tree")
    return sorted(path.name for path in folder.glob("*.png"))
