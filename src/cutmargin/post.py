# ============================================================================
#  post.py   figures of the transient testbenches
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from cutmargin import CutmarginError, stimulus
from cutmargin.measure import MeasureError, decode_reads, disturbance, read_transient, write_delay
from cutmargin.pattern import expected_readback, read_pattern

CELLS = [(row, column) for row in range(stimulus.HALFSEL_ROWS) for column in range(stimulus.HALFSEL_COLUMNS)]


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CutmarginError("SIGNOFF_DIR is not set; run under signoff")
    return Path(folder)


def _vdd():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CutmarginError(f"SIGNOFF_VDD is no number: {text}") from None


# ----------------------------------------------------------------------------
#  Half-select tile
# ----------------------------------------------------------------------------

def halfsel(folder):
    writes = stimulus.HALFSEL
    rows, columns = stimulus.HALFSEL_ROWS, stimulus.HALFSEL_COLUMNS
    names = [f"v(xr{row}c{column}.{node})" for row, column in CELLS for node in ("q", "qb")]
    windows = stimulus.slot_windows(writes)
    time, table = read_transient(folder / "halfsel.txt", names, windows[-1][2])
    gaps = {(row, column): table[f"v(xr{row}c{column}.q)"] - table[f"v(xr{row}c{column}.qb)"]
            for row, column in CELLS}
    expected = stimulus.expected_data(writes, rows, columns)
    half = [stimulus.half_selected(write, rows, columns) for write in writes]
    result = disturbance(time, gaps, windows, expected, half)
    for case, flipped in zip(stimulus.HALFSEL_CASES, result.cases):
        if flipped:
            cells = ", ".join(f"r{row}c{column}" for row, column in flipped)
            print(f"halfsel: {case}: {cells} not as written", file=sys.stderr)
    print(f"disturbed = {result.disturbed}")
    print(f"hs_min_mv = {1e3 * result.least:.2f}")


# ----------------------------------------------------------------------------
#  Write-delay column
# ----------------------------------------------------------------------------

def wdelay(folder, vdd):
    writes = stimulus.WDELAY
    row = stimulus.WDELAY_ROW
    windows = stimulus.slot_windows(writes)
    names = [f"v(x{row}.q)", f"v(x{row}.qb)", f"v(wwl{row})"]
    time, table = read_transient(folder / "wdelay.txt", names, windows[-1][2])
    delays = {}
    for write, (start, sample, end) in zip(writes[1:], windows[1:]):
        rising = table[f"v(x{row}.q)"] if write.bit else table[f"v(x{row}.qb)"]
        delays[write.bit] = write_delay(time, table[f"v(wwl{row})"], rising, vdd, start)
        gap = float(table[f"v(x{row}.q)"][time <= sample][-1] - table[f"v(x{row}.qb)"][time <= sample][-1])
        if (gap > 0.0) != bool(write.bit):
            raise MeasureError(f"the far cell does not hold {write.bit} after its write")
    if set(delays) != {0, 1}:
        raise MeasureError("the write schedule writes the far cell only one way")
    print(f"delay_1_ps = {1e3 * delays[1]:.1f}")
    print(f"delay_0_ps = {1e3 * delays[0]:.1f}")
    print(f"delay_ps = {1e3 * max(delays.values()):.1f}")


# ----------------------------------------------------------------------------
#  Write-and-read pattern
# ----------------------------------------------------------------------------

def pattern(folder, pattern_path):
    header, operations = read_pattern(pattern_path)
    _, rows, columns = header
    _, reads, half, stop = stimulus.pattern_events(operations, rows, columns)
    if half == 0:
        raise MeasureError(f"{pattern_path}: no write half-selects a cell, so the run tests no interleaving")
    names = [f"v({line}{column})" for column in range(columns) for line in ("bl", "blb")]
    time, table = read_transient(folder / "pattern.txt", names, stop)
    splits = [table[f"v(bl{column})"] - table[f"v(blb{column})"] for column in range(columns)]
    expected = [line.split() for line in expected_readback(header, operations)]
    result = decode_reads(time, splits, [read.sense for read in reads], [(int(row), bits) for row, bits in expected])
    (folder / "readback.txt").write_text("\n".join(result.lines) + "\n")
    print(f"errors = {result.errors}")
    print(f"read_split_min_mv = {1e3 * result.least:.2f}")
    print(f"halfselected = {half}")


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutmargin.post")
    parser.add_argument("bench", choices=["halfsel", "wdelay", "pattern"])
    parser.add_argument("--pattern", help="pattern file of the pattern bench")
    args = parser.parse_args(argv)
    try:
        folder = _folder()
        if args.bench == "halfsel":
            halfsel(folder)
        elif args.bench == "pattern":
            if not args.pattern:
                raise CutmarginError("the pattern bench needs --pattern FILE")
            pattern(folder, args.pattern)
        else:
            wdelay(folder, _vdd())
    except CutmarginError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
