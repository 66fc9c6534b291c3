# =============================================================================
# test_layout_run.py  real Magic run of the rf16x16 layout
# =============================================================================

import subprocess
import sys

from conftest import REPO

LAYOUT_TCL = REPO / "gosport" / "magic" / "layout.tcl"


def test_layout_writes_gds(tmp_path):
    assert LAYOUT_TCL.is_file(), \
        "gosport/magic/layout.tcl is missing, so Magic has no layout to run"

    result = subprocess.run(
        [sys.executable, "-m", "gosport", "layout", "designs/rf16x16.json",
         "--build", str(tmp_path)],
        cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    for cell in ("rf_pair", "rf16x16_array"):
        assert (tmp_path / "gds" / f"{cell}.gds").is_file(), cell
