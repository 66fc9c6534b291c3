# =============================================================================
# conftest.py  shared paths and design copies for tests
# =============================================================================

import copy
import json
from pathlib import Path

import pytest

REPO   = Path(__file__).resolve().parent.parent
DESIGN = REPO / "designs" / "rf16x16.json"


@pytest.fixture
def design_data():
    return json.loads(DESIGN.read_text(encoding="utf-8"))


@pytest.fixture
def write_design(tmp_path, design_data):
    """Write a changed copy of rf16x16.json into tmp_path."""
    def write(change=None, name="design.json"):
        data = copy.deepcopy(design_data)
        if change is not None:
            change(data)
        path = tmp_path / name
        path.write_text(json.dumps(data, indent=2), encoding="utf-8")
        return path
    return write
