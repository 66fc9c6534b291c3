# =============================================================================
# conftest.py  shared paths and design copies for tests
# =============================================================================

import copy
import json
import os
import subprocess
import sys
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


def gosport(arguments, environment=None):
    """One run of the command line from the repository root."""
    return subprocess.run(
        [sys.executable, "-m", "gosport", *arguments],
        cwd=REPO, capture_output=True, text=True, env=environment)


def assert_refused(result, word):
    """Exit status 2, one line on stderr naming the reason, nothing on stdout."""
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("gosport: ")
    assert word in lines[0]
    assert result.stdout == ""


def python_only(tmp_path):
    """An environment whose PATH holds python3 alone, so every other tool is missing."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    return dict(os.environ, PATH=str(folder))
