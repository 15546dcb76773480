# ============================================================================
#  __init__.py   cutmargin package
# ============================================================================

import os
import signal

# One BLAS thread a process, set before numpy loads. The fits are small, and
# the pools already give every core a worker, whose BLAS threads would
# otherwise contend for the same cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.1.0"


class CutmarginError(Exception):
    """A failure that ends a command with a message and a non-zero exit."""


class Interrupted(BaseException):
    """A signal that stops a command; it passes every handler of ordinary errors."""

    def __init__(self, number):
        self.number = int(number)
        self.name = signal.Signals(number).name
        super().__init__(f"stopped by {self.name}")
