# ============================================================================
#  bench.py   signoff command benches of a bit cell
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from cutmargin import CutmarginError
from cutmargin.cell import load_cell
from cutmargin.measure import butterfly, crossing, drift_pct, ncurve, read_columns
from cutmargin.spice import expose_nodes, logical_lines, run_ngspice

SWEEP_POINTS  = 1800
REPEAT_LIMIT  = 1e-6
DRV_STEP      = 0.010
DRV_COARSE    = 0.100
DRV_LOWEST    = 0.050
DRV_POINTS    = 400
HOLD_NS       = 100000.0
RAMP_NS       = 1000.0
TRAN_MAX_NS   = 20.0
STEP_CEILING  = 8


def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CutmarginError(f"not set: {', '.join(missing)}; run under signoff")
    return {name: os.environ[name] for name in names}


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    code = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    left = re.findall(r"@[A-Z_]+@", code)
    if left:
        raise CutmarginError(f"placeholder {left[0]} of the deck was left unfilled")
    return text


def read_template(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CutmarginError(f"{path}: cannot read the deck ({error.strerror})") from None


def prepare(cell):
    """Run folder, supply and the cell netlist with its storage nodes as ports."""
    env = _environment()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise CutmarginError(f"SIGNOFF_VDD is no number: {env['SIGNOFF_VDD']}") from None
    try:
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise CutmarginError(f"{env['SIGNOFF_NETLIST']}: cannot read the netlist ({error.strerror})") from None
    netlist, _ = expose_nodes(text, cell.name, list(cell.roles["storage"]))
    (folder / "cell_nodes.spice").write_text(netlist)
    common = {
        "HEADER":  env["SIGNOFF_HEADER"],
        "NETLIST": folder / "cell_nodes.spice",
        "PINS":    pins(cell),
        "CELL":    cell.name,
        "VDD":     vdd,
        "STEP":    f"{vdd / SWEEP_POINTS:.6g}",
    }
    return folder, vdd, common


# ----------------------------------------------------------------------------
#  Line levels
# ----------------------------------------------------------------------------

def line_levels(cell, mode, vdd):
    """Voltage of every non-supply port in a DC mode of the cell."""
    opened = {"hold": (), "read": cell.roles["read_port"], "write": cell.roles["write_port"]}[mode]
    levels = {}
    for port in cell.ports:
        if port in (cell.supply, cell.ground):
            continue
        if port in cell.roles["bit_lines"]:
            levels[port] = vdd
        elif port in cell.roles["word_lines"]:
            levels[port] = vdd if port in opened else 0.0
        else:
            raise CutmarginError(f"{cell.path}: port {port} has no role for mode {mode}")
    return levels


def sources(cell, levels, vdd, swept=(), follow=False):
    """Sources of the supply and lines; a swept line gets no source here.

    With follow, the bit lines hang on the supply node, so they stay
    precharged while the supply is altered.
    """
    supply = cell.supply.lower()
    rows = [f"V{cell.supply:<5} {supply:<6} 0  {vdd}"]
    for port, level in levels.items():
        if port in swept:
            continue
        if follow and port in cell.roles["bit_lines"]:
            rows.append(f"V{port:<5} {port.lower():<6} {supply}  0")
        else:
            rows.append(f"V{port:<5} {port.lower():<6} 0  {level}")
    return "\n".join(rows)


def pins(cell):
    nets = ["0" if port == cell.ground else port.lower() for port in cell.ports]
    return " ".join(nets + ["q", "qb"])


def same_sweep(first, second, limit=REPEAT_LIMIT):
    """Fail unless two runs of one sweep agree within limit volts."""
    for name in first:
        a, b = first[name], second.get(name)
        if b is None or a.shape != b.shape:
            raise CutmarginError(f"repeated sweep differs in length of {name}")
        worst = float(abs(a - b).max())
        if worst > limit:
            raise CutmarginError(f"repeated sweep differs by {1e3 * worst:.3f} mV in {name}; "
                                 "the cell changed between sweeps")


# ----------------------------------------------------------------------------
#  Butterfly bench
# ----------------------------------------------------------------------------

def snm(cell, deck_path, mode, figure):
    template = read_template(deck_path)
    folder, vdd, common = prepare(cell)
    deck = fill(template, {
        **common,
        "SOURCES": sources(cell, line_levels(cell, mode, vdd), vdd),
        "FORWARD": "forward.txt",
        "REVERSE": "reverse.txt",
        "REPEAT":  "repeat.txt",
    })
    run_ngspice(deck, folder, ["forward.txt", "reverse.txt", "repeat.txt"])
    forward = read_columns(folder / "forward.txt", ["v(q)", "v(qb)"])
    reverse = read_columns(folder / "reverse.txt", ["v(qb)", "v(q)"])
    same_sweep(forward, read_columns(folder / "repeat.txt", ["v(q)", "v(qb)"]))
    result = butterfly((forward["v(q)"], forward["v(qb)"]), (reverse["v(qb)"], reverse["v(q)"]))
    stem = figure.removesuffix("_mv")
    print(f"{stem}_upper_left_mv = {1e3 * result.upper_left:.2f}")
    print(f"{stem}_lower_right_mv = {1e3 * result.lower_right:.2f}")
    print(f"{figure} = {1e3 * result.snm:.2f}")


# ----------------------------------------------------------------------------
#  N-curve bench
# ----------------------------------------------------------------------------

def ncurve_bench(cell, deck_path):
    template = read_template(deck_path)
    folder, vdd, common = prepare(cell)
    deck = fill(template, {
        **common,
        "SOURCES": sources(cell, line_levels(cell, "write", vdd), vdd),
        "OUTPUT":  "ncurve.txt",
    })
    run_ngspice(deck, folder, ["ncurve.txt"])
    table = read_columns(folder / "ncurve.txt", ["v(q)", "iq"])
    result = ncurve(table["v(q)"], table["iq"])
    print(f"svnm_mv = {1e3 * result.svnm:.2f}")
    print(f"sinm_ua = {1e6 * result.sinm:.3f}")
    print(f"wtv_mv = {1e3 * result.wtv:.2f}")
    print(f"wti_ua = {1e6 * result.wti:.3f}")


# ----------------------------------------------------------------------------
#  Write-trip bench
# ----------------------------------------------------------------------------

def wtrip_bench(cell, deck_path):
    template = read_template(deck_path)
    folder, vdd, common = prepare(cell)
    swept, held = cell.roles["bit_lines"]
    deck = fill(template, {
        **common,
        "SOURCES": sources(cell, line_levels(cell, "write", vdd), vdd, swept=(swept,)),
        "SWEPT":   swept.lower(),
        "OUTPUT":  "wtrip.txt",
    })
    run_ngspice(deck, folder, ["wtrip.txt"])
    name = f"v({swept.lower()})"
    table = read_columns(folder / "wtrip.txt", [name, "v(q)", "v(qb)"])
    if not table["v(q)"][0] > table["v(qb)"][0]:
        raise CutmarginError(f"the cell does not hold Q = 1 with {swept} at VDD")
    print(f"wtp_mv = {1e3 * crossing(table[name], table['v(q)'], table['v(qb)']):.2f}")


# ----------------------------------------------------------------------------
#  Data retention bench
# ----------------------------------------------------------------------------

def supplies(top, step, lowest=DRV_LOWEST):
    """Supplies from top down in steps, ending on lowest itself."""
    count = int((top - lowest) / step + 1e-6) + 1
    levels = [round(top - k * step, 6) for k in range(count)]
    return levels if levels[-1] <= lowest + 1e-9 else levels + [lowest]


def drv_sweeps(cell, levels, stem):
    supply = f"V{cell.supply}"
    rows = []
    for index, level in enumerate(levels):
        step = f"{level / DRV_POINTS:.6g}"
        rows += [f"alter {supply} dc = {level}",
                 "alter RFQ  1", "alter RFQB 1e12",
                 f"dc VFQ 0 {level} {step}",
                 f"wrdata {stem}_forward_{index}.txt v(q) v(qb)",
                 "alter RFQ  1e12", "alter RFQB 1",
                 f"dc VFQB 0 {level} {step}",
                 f"wrdata {stem}_reverse_{index}.txt v(qb) v(q)"]
    return "\n".join(rows)


def scan(cell, template, folder, common, levels, stem):
    """Hold butterflies at each supply, down to the first with a closed lobe."""
    deck = fill(template, {
        **common,
        "SOURCES": sources(cell, line_levels(cell, "hold", levels[0]), levels[0], follow=True),
        "SWEEPS":  drv_sweeps(cell, levels, stem),
    })
    outputs = [f"{stem}_{kind}_{index}.txt" for index in range(len(levels))
               for kind in ("forward", "reverse")]
    run_ngspice(deck, folder / stem, outputs)
    butterflies = []
    for index in range(len(levels)):
        forward = read_columns(folder / stem / f"{stem}_forward_{index}.txt", ["v(q)", "v(qb)"])
        reverse = read_columns(folder / stem / f"{stem}_reverse_{index}.txt", ["v(qb)", "v(q)"])
        butterflies.append(butterfly((forward["v(q)"], forward["v(qb)"]),
                                     (reverse["v(qb)"], reverse["v(q)"])))
        if butterflies[-1].closed:
            break
    return butterflies


def lowest_bistable(levels, butterflies):
    """Lowest supply of the unbroken run, from the top, with two open lobes."""
    if not butterflies or len(butterflies) > len(levels):
        raise CutmarginError(f"{len(butterflies)} butterflies for {len(levels)} supplies")
    if butterflies[0].closed:
        raise CutmarginError(f"the hold butterfly has no two lobes even at {levels[0]} V")
    for index, result in enumerate(butterflies):
        if result.closed:
            return levels[index - 1], butterflies[index - 1]
    raise CutmarginError(f"both lobes are still open at {levels[-1]} V, the lowest supply scanned")


def _pwl(events):
    return "PWL(" + " ".join(f"{t:.3f}n {v:.6g}" for t, v in events) + ")"


def retention_sources(cell, vdd, low, hold_ns=HOLD_NS, ramp_ns=RAMP_NS):
    """PWL sources of a write, lower, hold, restore and read of 1, then of 0.

    Returns the source text, the stop time and for each value the times at the
    end of the hold and after the restore, in ns.
    """
    edge = 0.1
    period = hold_ns + 5 * ramp_ns
    supply_events, checks = [(0.0, vdd)], []
    bit_events = {line: [(0.0, 0.0)] for line in cell.roles["bit_lines"]}
    write_events = [(0.0, 0.0)]
    true_line, false_line = cell.roles["bit_lines"]
    for phase, value in enumerate((1, 0)):
        start = phase * period
        low_line = false_line if value else true_line
        for line in cell.roles["bit_lines"]:
            drop = -vdd if line == low_line else 0.0
            bit_events[line] += [(start + 10, 0.0), (start + 10 + edge, drop),
                                 (start + 80, drop), (start + 80 + edge, 0.0)]
        write_events += [(start + 20, 0.0), (start + 20 + edge, vdd),
                         (start + 70, vdd), (start + 70 + edge, 0.0)]
        down = start + ramp_ns
        up = down + ramp_ns + hold_ns
        supply_events += [(down, vdd), (down + ramp_ns, low), (up, low), (up + ramp_ns, vdd)]
        checks.append((value, up, up + 2 * ramp_ns))
    supply = cell.supply.lower()
    rows = [f"V{cell.supply:<5} {supply:<6} 0  {_pwl(supply_events)}"]
    for line in cell.roles["bit_lines"]:
        rows.append(f"V{line:<5} {line.lower():<6} {supply}  {_pwl(bit_events[line])}")
    for line in cell.roles["word_lines"]:
        if line in cell.roles["write_port"]:
            rows.append(f"V{line:<5} {line.lower():<6} 0  {_pwl(write_events)}")
        else:
            rows.append(f"V{line:<5} {line.lower():<6} 0  0")
    return "\n".join(rows), 2 * period, checks


def retention(cell, template, folder, common, vdd, low, name="retention"):
    """Values lost by a write, hold at low volts and read, of 1 and of 0."""
    text, stop, checks = retention_sources(cell, vdd, low)
    deck = fill(template, {
        **common,
        "SOURCES": text,
        "STEP":    f"{TRAN_MAX_NS:.6g}n",
        "STOP":    f"{stop:.6g}n",
        "STEPS":   int(STEP_CEILING * stop / TRAN_MAX_NS),
        "SUPPLY":  cell.supply.lower(),
        "OUTPUT":  f"{name}.txt",
    })
    run_ngspice(deck, folder / name, [f"{name}.txt"])
    table = read_columns(folder / name / f"{name}.txt", ["time", "v(q)", "v(qb)"])
    return lost_values(1e9 * table["time"], table["v(q)"] - table["v(qb)"], checks, vdd)


def lost_values(time_ns, gap, checks, vdd):
    """Values whose sign of Q - QB flipped during the hold, or that read back
    with under half the supply between Q and QB after the restore."""
    if time_ns[-1] < checks[-1][2]:
        raise CutmarginError(f"the retention transient stopped at {time_ns[-1]:.1f} ns")
    lost = []
    for value, held, read in checks:
        sign = 1.0 if value else -1.0
        during = sign * float(np.interp(held, time_ns, gap))
        after = sign * float(np.interp(read, time_ns, gap))
        if during <= 0.0 or after < 0.5 * vdd:
            lost.append(value)
    return lost


def drv_bench(cell, deck_path, retention_path):
    template = read_template(deck_path)
    transient = read_template(retention_path)
    folder, vdd, common = prepare(cell)

    # A coarse scan brackets the closing supply and a 10 mV scan resolves it,
    # on the premise that a lobe once closed stays closed at lower supplies.
    coarse = supplies(vdd, DRV_COARSE)
    found = scan(cell, template, folder, common, coarse, "coarse")
    top, _ = lowest_bistable(coarse[:len(found)], found)
    fine = supplies(top, DRV_STEP, lowest=max(DRV_LOWEST, top - DRV_COARSE))
    found = scan(cell, template, folder, common, fine, "fine")
    drv, at_drv = lowest_bistable(fine[:len(found)], found)

    lost = retention(cell, transient, folder, common, vdd, drv)
    print(f"drv_snm_mv = {1e3 * at_drv.snm:.3f}")
    print(f"retention_lost = {len(lost)}")
    print(f"drv_mv = {1e3 * drv:.0f}")
    if lost:
        raise CutmarginError(f"the cell lost {' and '.join(map(str, lost))} held at {drv} V, "
                             "the supply where the butterfly still has two lobes")


# ----------------------------------------------------------------------------
#  Netlisted testbenches
# ----------------------------------------------------------------------------

def node_cell_name(cell):
    return f"{cell.name}_nodes"


def deck_from_testbench(path, cell, folder, header, netlist_text, vdd):
    """A netlisted xschem testbench with signoff's models and cell in place of its own.

    The testbench instantiates the cell with its storage nodes as pins, so the
    cell netlist gets the same pins and name. Its own models, its default
    supply and its own copies of the cell are dropped.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CutmarginError(f"{path}: cannot read the testbench ({error.strerror})") from None
    own = {cell.name.lower(), node_cell_name(cell).lower()}
    kept, inside, models, instances = [], None, 0, 0
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower() if words else ""
        if inside is not None:
            if first == ".ends":
                inside = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in own:
            inside = words[1]
            continue
        if first == ".lib":
            models += 1
            continue
        if first == ".param" and re.match(r"(?i)\.param\s+vdd\s*=", line):
            continue
        if first == ".end":
            continue
        if first.startswith("x") and words[-1].lower() == node_cell_name(cell).lower():
            instances += 1
        kept.append(line)
    if inside is not None:
        raise CutmarginError(f"{path}: subcircuit {inside} has no .ends")
    if models != 1:
        raise CutmarginError(f"{path}: {models} model libraries, a testbench loads one")
    if instances != 1:
        raise CutmarginError(f"{path}: {instances} instances of {node_cell_name(cell)}, a testbench has one")
    nodes, _ = expose_nodes(netlist_text, cell.name, list(cell.roles["storage"]))
    nodes = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell.name)}(\s)", rf"\g<1>{node_cell_name(cell)}\g<2>",
                   nodes, count=1)
    (Path(folder) / "cell_nodes.spice").write_text(nodes)
    return "\n".join([f"* {Path(path).name} with the cell under test", f".include {header}",
                      f".param vdd={vdd}", f".include {Path(folder) / 'cell_nodes.spice'}",
                      *kept, ".end"]) + "\n"


def check_temperatures(log, wanted):
    """Fail unless the analyses ran at the wanted temperatures, in order."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if len(found) != len(wanted) or any(abs(a - b) > 1e-6 for a, b in zip(found, wanted)):
        raise CutmarginError(f"analyses ran at {found} C, the bench asked for {list(wanted)} C")


# ----------------------------------------------------------------------------
#  HSNM drift bench
# ----------------------------------------------------------------------------

DRIFT = {"cold": -40.0, "hot": 125.0}


def drift_bench(cell, testbench):
    env = _environment()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise CutmarginError(f"{env['SIGNOFF_NETLIST']}: cannot read the netlist ({error.strerror})") from None
    deck = deck_from_testbench(testbench, cell, folder, env["SIGNOFF_HEADER"], netlist_text, env["SIGNOFF_VDD"])
    outputs = [f"drift_{name}_{side}.txt" for name in DRIFT for side in ("forward", "reverse")]
    log = run_ngspice(deck, folder, outputs)
    check_temperatures(log, [temp for temp in DRIFT.values() for _ in range(2)])
    margins = {}
    for name in DRIFT:
        forward = read_columns(folder / f"drift_{name}_forward.txt", ["v(q)", "v(qb)"])
        reverse = read_columns(folder / f"drift_{name}_reverse.txt", ["v(qb)", "v(q)"])
        margins[name] = butterfly((forward["v(q)"], forward["v(qb)"]), (reverse["v(qb)"], reverse["v(q)"])).snm
    print(f"hsnm_cold_mv = {1e3 * margins['cold']:.2f}")
    print(f"hsnm_hot_mv = {1e3 * margins['hot']:.2f}")
    print(f"hsnm_drift_pct = {drift_pct(margins['cold'], margins['hot']):.3f}")


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutmargin.bench")
    sub = parser.add_subparsers(dest="bench", required=True)
    butterfly_parser = sub.add_parser("snm", help="hold or read butterfly")
    butterfly_parser.add_argument("--cell", required=True, help="cell description")
    butterfly_parser.add_argument("--deck", required=True, help="deck template")
    butterfly_parser.add_argument("--mode", required=True, choices=["hold", "read"])
    butterfly_parser.add_argument("--figure", required=True, help="name of the printed figure")
    drift_parser = sub.add_parser("drift", help="hold butterfly at -40 and 125 C")
    drift_parser.add_argument("--cell", required=True, help="cell description")
    drift_parser.add_argument("--testbench", required=True, help="netlisted xschem testbench")
    for name, text in (("ncurve", "N-curve with the write port open"),
                       ("wtrip", "bit-line write-trip point"),
                       ("drv", "data retention voltage")):
        other = sub.add_parser(name, help=text)
        other.add_argument("--cell", required=True, help="cell description")
        other.add_argument("--deck", required=True, help="deck template")
        if name == "drv":
            other.add_argument("--retention", required=True, help="retention transient template")
    args = parser.parse_args(argv)
    try:
        cell = load_cell(args.cell)
        if args.bench == "snm":
            snm(cell, args.deck, args.mode, args.figure)
        elif args.bench == "ncurve":
            ncurve_bench(cell, args.deck)
        elif args.bench == "wtrip":
            wtrip_bench(cell, args.deck)
        elif args.bench == "drift":
            drift_bench(cell, args.testbench)
        else:
            drv_bench(cell, args.deck, args.retention)
    except CutmarginError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
