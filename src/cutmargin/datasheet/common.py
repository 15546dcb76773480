# ============================================================================
#  common.py   paths, commands and figures shared by the datasheet
# ============================================================================

from pathlib import Path

from cutmargin import CutmarginError

CELL       = "cm10t"
ARRAYS     = ("cm10t_array16x4", "cm10t_array16")
LIMITS     = Path("signoff/cm10t.limits.toml")
PENDING    = Path("signoff/pending")
REPORT     = Path("build/signoff/cm10t/report.json")
VALUES     = Path("build/signoff/cm10t/spec/values.csv")
RUNS       = Path("build/signoff/cm10t/spec")
CONFIRM    = Path("build/confirm")
REFERENCE  = "cm6t"
GDS        = Path("build/gds")
LEF        = Path("views/lef")
MODEL      = Path("views/cm10t.v")
CELLS      = Path("cells")
SIZING     = Path("sizing")
SPECS      = Path("specs")
MAKEFILE   = Path("Makefile")
PATTERN    = Path("benches/patterns/cm10t_array16x4.pattern")
PATTERN16  = Path("doc/reports/pattern16.rst")
YIELD      = Path("doc/reports/yield.rst")
READ_LEAK  = Path("doc/reports/read_leak.rst")
SIM        = Path("build/signoff/sim")
EXTRACTED  = Path("build/signoff/cm10t/netlists/cm10t.spice")
OUTPUT     = Path("doc/datasheet.rst")
PLOTS      = Path("doc/plots")
CHECK_OUT  = Path("build/datasheet")

SIGNOFF_COMMAND = "signoff run signoff/cm10t.toml"
VIEWS_COMMAND   = "make views"
SIM_COMMAND     = "make characterise"
WRITE_ROUNDING  = 10.0


class DatasheetError(CutmarginError):
    """An input that the datasheet cannot be made from."""


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def with_unit(text, unit):
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}".rstrip()


def number(value):
    """A figure as the benches print it, without trailing zeros."""
    text = f"{value:.6g}"
    if "e" in text:
        text = f"{value:.1f}"
    return text
