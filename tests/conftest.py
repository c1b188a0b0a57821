import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SIZING = ROOT / "build" / "preamp" / "sizing.json"


@pytest.fixture
def sizing():
    """A fresh copy of the sizing output that make size writes."""
    if not SIZING.is_file():
        pytest.fail(f"no sizing output at {SIZING}; run make tables size first")
    return json.loads(SIZING.read_text())
