# ============================================================================
#  pattern.py   writes the write-and-read pattern files
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from cutmargin.pattern import main  # noqa: E402

if __name__ == "__main__":
    main(sys.argv[1:])
