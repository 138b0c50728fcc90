# ----------------------------------------------------------------------
# conftest.py   Import path for the project package
# ----------------------------------------------------------------------

import sys
from pathlib import Path

# Put the project root first, so a bare pytest finds iriquad as python3 -m pytest does.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
