# ============================================================================
#  __init__.py   cm10t datasheet from its sign-off and confirm runs
# ============================================================================

from cutmargin.datasheet.common import CHECK_OUT, OUTPUT, PLOTS, DatasheetError
from cutmargin.datasheet.writing import check, differences, generate
