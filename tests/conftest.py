import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "layout", ROOT / "char", ROOT / "benches", ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
