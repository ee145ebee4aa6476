import sys
from pathlib import Path

# Put the project root on the path, so that a bare pytest run imports amrel
# the same way python3 -m pytest does from the root.
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
