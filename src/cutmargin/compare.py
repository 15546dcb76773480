# ============================================================================
#  compare.py   generated files against their committed copies
# ============================================================================

import difflib
import re
import tomllib
from decimal import Decimal
from pathlib import Path

from cutmargin import CutmarginError

NUMBER = re.compile(r"([-+]?\d+(?:\.\d+)?)")

# Columns of the datasheet's confirm tables that the fitted model gives
AGREEMENT_HEADER = ("Figure", "Corner", "Predicted", "Simulated", "Error", "Agrees")
MODEL_COLUMNS    = ("Predicted", "Error")


def split(line):
    """Text between the printed numbers of a line, and the numbers."""
    parts = NUMBER.split(line)
    return parts[0::2], parts[1::2]


def within_last_digit(committed, fresh):
    """Two printed figures with the same decimals, at most one unit of the last digit apart."""
    places = [len(text.partition(".")[2]) if "." in text else -1 for text in (committed, fresh)]
    if places[0] != places[1]:
        return False
    return abs(Decimal(committed) - Decimal(fresh)).scaleb(max(places[0], 0)) <= 1


# ----------------------------------------------------------------------------
#  Model figures of each file kind
# ----------------------------------------------------------------------------

def sizing_figures(lines):
    """The value of each line of the [predicted] and [misses] tables of a sizing file."""
    found, table = [], None
    for line in lines:
        header = re.fullmatch(r"\s*\[([\w.]+)\]\s*", line)
        if header:
            table = header.group(1)
        indices = frozenset()
        if table in ("predicted", "misses") and not header:
            texts, numbers = split(line)
            indices = frozenset(index for index in range(len(numbers)) if texts[index].endswith("{ value = "))
        found.append(indices)
    return found


def datasheet_figures(lines):
    """The cells of the Predicted and Error columns of the datasheet's confirm tables."""
    found, header, row, column = [], None, -1, 0
    for line in lines:
        indices = frozenset()
        cell = None
        if line.startswith(".. list-table::"):
            header, row = [], -1
        elif header is not None:
            if line.startswith("   * - "):
                row, column, cell = row + 1, 0, line[7:]
            elif line.startswith("     - "):
                column, cell = column + 1, line[7:]
            elif line and not line.startswith(" "):
                header = None
        if cell is not None:
            if row == 0:
                header.append(cell)
            elif tuple(header) == AGREEMENT_HEADER and column < len(header) \
                    and header[column] in MODEL_COLUMNS and NUMBER.fullmatch(cell.removesuffix("%")):
                indices = frozenset({0})
        found.append(indices)
    return found


def toml_lines(text, name):
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CutmarginError(f"{name}: not a TOML file ({error})") from None
    return text.splitlines()


KINDS = {".toml": (sizing_figures, toml_lines),
         ".rst":  (datasheet_figures, lambda text, name: text.splitlines())}


# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

def tolerated(committed, fresh, committed_figures, fresh_figures):
    """Lines that differ only in model figures, each by at most one unit of its last digit."""
    if not committed_figures or committed_figures != fresh_figures:
        return False
    committed_texts, committed_numbers = split(committed)
    fresh_texts, fresh_numbers = split(fresh)
    if committed_texts != fresh_texts:
        return False
    return all(old == new or (index in committed_figures and within_last_digit(old, new))
               for index, (old, new) in enumerate(zip(committed_numbers, fresh_numbers)))


def settle(committed, fresh, figures):
    """The fresh lines with each tolerated difference taken as committed, and their count.

    Lines pair by position, so files of unequal length settle nothing and
    fail on every line that differs.
    """
    settled = list(fresh)
    if len(committed) != len(fresh):
        return settled, 0
    count = 0
    for index, (old, new, old_figures, new_figures) in enumerate(zip(committed, fresh, figures(committed),
                                                                     figures(fresh))):
        if old != new and tolerated(old, new, old_figures, new_figures):
            settled[index] = old
            count += 1
    return settled, count


def differences(committed, fresh, figures, committed_name, fresh_name):
    """Diff lines beyond the tolerance of the model figures, and the count of tolerated lines."""
    settled, count = settle(committed, fresh, figures)
    return list(difflib.unified_diff(committed, settled, committed_name, fresh_name, lineterm="")), count


def compare_files(committed_path, fresh_path):
    committed_path, fresh_path = Path(committed_path), Path(fresh_path)
    if committed_path.suffix != fresh_path.suffix or committed_path.suffix not in KINDS:
        raise CutmarginError(f"no comparison of {committed_path} with {fresh_path}; "
                             f"both must be one of {', '.join(KINDS)}")
    figures, reader = KINDS[committed_path.suffix]
    lines = []
    for path in (committed_path, fresh_path):
        try:
            lines.append(reader(path.read_text(), path))
        except FileNotFoundError:
            raise CutmarginError(f"{path}: no such file") from None
        except UnicodeDecodeError:
            raise CutmarginError(f"{path}: not a text file") from None
    return differences(lines[0], lines[1], figures, str(committed_path), str(fresh_path))


def command_compare(args):
    found, count = compare_files(args.committed, args.fresh)
    for line in found:
        print(line)
    if found:
        raise CutmarginError(f"{args.fresh} differs from {args.committed} beyond one unit of the last "
                             "digit of a model figure")
    print(f"{args.fresh} agrees with {args.committed}; model figures one unit of the last digit apart "
          f"on {count} of its lines")


def add_compare_command(subparsers):
    parser = subparsers.add_parser("compare", help="a generated file against its committed copy, model "
                                                   "figures within one unit of the last digit")
    parser.add_argument("committed", type=Path, help="committed sizing file or datasheet")
    parser.add_argument("fresh", type=Path, help="the same file as the run wrote it")
    parser.set_defaults(handler=command_compare)
