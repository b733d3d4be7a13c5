import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# the bench post scripts import their helpers from benches/, as they do when signoff runs them
BENCHES = str(ROOT / "benches")
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)
