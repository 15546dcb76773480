# ============================================================================
#  bench.py   signoff command benches of a bit cell
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin.cell import load_cell
from cutmargin.measure import butterfly, read_columns
from cutmargin.spice import expose_nodes, run_ngspice

SWEEP_POINTS = 1800
REPEAT_LIMIT = 1e-6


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
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise CutmarginError("a placeholder of the deck was left unfilled")
    return text


# ----------------------------------------------------------------------------
#  Line levels
# ----------------------------------------------------------------------------

def line_levels(cell, mode, vdd):
    """Voltage of every non-supply port in a DC mode of the cell."""
    opened = {"hold": (), "read": cell.roles["read_port"]}[mode]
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


def sources(cell, levels, vdd):
    rows = [f"V{cell.supply:<5} {cell.supply.lower():<6} 0  {vdd}"]
    rows += [f"V{port:<5} {port.lower():<6} 0  {level}" for port, level in levels.items()]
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
    env = _environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    netlist, _ = expose_nodes(Path(env["SIGNOFF_NETLIST"]).read_text(), cell.name,
                              list(cell.roles["storage"]))
    (folder / "cell_nodes.spice").write_text(netlist)
    try:
        template = Path(deck_path).read_text()
    except OSError as error:
        raise CutmarginError(f"{deck_path}: cannot read the deck ({error.strerror})") from None
    deck = fill(template, {
        "HEADER":  env["SIGNOFF_HEADER"],
        "NETLIST": folder / "cell_nodes.spice",
        "SOURCES": sources(cell, line_levels(cell, mode, vdd), vdd),
        "PINS":    pins(cell),
        "CELL":    cell.name,
        "VDD":     vdd,
        "STEP":    f"{vdd / SWEEP_POINTS:.6g}",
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
    args = parser.parse_args(argv)
    try:
        snm(load_cell(args.cell), args.deck, args.mode, args.figure)
    except CutmarginError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
