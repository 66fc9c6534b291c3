# =============================================================================
# test_limits.py  corners and PVT points from the limits copy
# =============================================================================

import pytest

from conftest import REPO
from gosport import limits
from gosport.design import DesignError

LIMITS = REPO / "signoff" / "rf16x16.limits.toml"


def test_twenty_points():
    points = limits.load(LIMITS).points()
    assert len(points) == 20
    assert {point.corner for point in points} == {"tt", "ss", "ff", "sf", "fs"}
    assert {(point.temp, point.vdd) for point in points} == {
        (-40.0, 1.62), (-40.0, 1.98), (125.0, 1.62), (125.0, 1.98)}


def test_nokit_refused(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text(LIMITS.read_text().replace('kit  = "sky130"', 'kit  = "nokit"'))
    with pytest.raises(DesignError, match="kit 'nokit'"):
        limits.load(path)


@pytest.mark.parametrize("text", ["", "kind = 'analog'\n[[corner\n"])
def test_garbled_or_empty_refused(tmp_path, text):
    path = tmp_path / "bad.limits.toml"
    path.write_text(text)
    with pytest.raises(DesignError):
        limits.load(path)


def test_missing_refused(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        limits.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, reason", [
    ("ss:1.62",      "corner:vdd:temp"),
    ("xx:1.8:27",    "not a corner"),
    ("ss:1.62:hot",  "must be numbers"),
    ("ss:1.61:27",   "outside 1.62 to 1.98"),
    ("ss:1.62:126",  "outside -40 to 125"),
    ("ss:1.99:27",   "outside 1.62 to 1.98"),
    ("ss:1.62:-41",  "outside -40 to 125"),
])
def test_bad_point_refused(text, reason):
    with pytest.raises(DesignError, match=reason):
        limits.load(LIMITS).point(text)


@pytest.mark.parametrize("text", ["ss:1.62:125", "ff:1.98:-40", "tt:1.8:27"])
def test_point_accepted(text):
    point = limits.load(LIMITS).point(text)
    assert point.label == text
