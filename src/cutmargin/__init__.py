# ============================================================================
#  __init__.py   cutmargin package
# ============================================================================

__version__ = "0.1.0"


class CutmarginError(Exception):
    """A failure that ends a command with a message and a non-zero exit."""
