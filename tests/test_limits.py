# =============================================================================
# test_limits.py  corners and PVT points from the limits copy
# =============================================================================

import pytest

from conftest import REPO, assert_refused, gosport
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


# =============================================================================
# Limits that never switch and rows given twice
# =============================================================================

READ_ROW = '''[[spec]]
name   = "read_access"
figure = "access.read_access_ns"
max    = 1.5
'''
AREA_GOAL = '''[[goal]]
figure = "area_per_bit_um2"
value  = "$array.area_um2 / 256"
max    = 20
'''


def changed(tmp_path, old, new):
    text = LIMITS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "changed.limits.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, word", [
    ("max    = 1.5\nunit   = \"ns\"\nabout  = \"read word line",
     "max    = inf\nunit   = \"ns\"\nabout  = \"read word line",  "row read_access: max inf"),
    ("max    = 1.0", "max    = -inf",                             "row write_time: max -inf"),
    ("min    = 250\nunit   = \"mV\"\nabout  = \"butterfly",
     "min    = nan\nunit   = \"mV\"\nabout  = \"butterfly",       "row hold_snm: min nan"),
    ("max    = 20", "max    = inf",                               "goal area_per_bit_um2: max inf"),
    ("max    = 0\n", "max    = \"0\"\n",                          "row pattern: max '0'"),
    ("min    = 32", "min    = true",                              "row pattern_cycles: min True"),
    ("vdd     = 1.80", "vdd     = inf",                           "corner tt: vdd inf"),
    ("temp    = 125\nres", "temp    = nan\nres",                  "corner ss: temp nan"),
    ("vdd     = 1.98\ntemp    = -40", "vdd     = \"1.98\"\ntemp    = -40",
     "corner ff: vdd '1.98'"),
    ("temp = [-40, 125], vdd = [1.62, 1.98]}\n\n[[spec]]\nname   = \"write_time\"",
     "temp = [-40, inf], vdd = [1.62, 1.98]}\n\n[[spec]]\nname   = \"write_time\"",
     "row read_access: range value inf"),
    ("at     = {temp = [-40, 125], vdd = [1.62, 1.98]}\n\n[[spec]]\nname   = \"write_time\"",
     "at     = 125\n\n[[spec]]\nname   = \"write_time\"",
     "row read_access: at is not a table"),
], ids=["max inf", "max -inf", "min nan", "goal inf", "max text", "min bool", "vdd inf",
        "temp nan", "vdd text", "range inf", "range not a table"])
def test_unusable_number_refused(tmp_path, old, new, word):
    path = changed(tmp_path, old, new)
    with pytest.raises(DesignError) as caught:
        limits.load(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert word in str(caught.value)


@pytest.mark.parametrize("old, new", [
    ("max    = 20", "max    = 1e308"),
    ("max    = 1.0", "max    = -1e308"),
    ("min    = 32", "min    = 0"),
], ids=["1e308", "-1e308", "zero"])
def test_large_finite_limit_passes(tmp_path, old, new):
    limits.load(changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, word", [
    (READ_ROW, READ_ROW + "\n" + READ_ROW.replace("1.5", "2.0"), "row read_access appears twice"),
    (READ_ROW, READ_ROW.replace("1.5", "2.0") + "\n" + READ_ROW, "row read_access appears twice"),
    (AREA_GOAL, AREA_GOAL + "\n" + AREA_GOAL.replace("20", "30"),
     "goal area_per_bit_um2 appears twice"),
    ('name    = "tt"', 'name    = "ss"',                          "corner ss appears twice"),
    ('name   = "read_access"\n', "",                               "a row has no name"),
    ('figure = "area_per_bit_um2"\n', "",                          "a goal has no figure"),
], ids=["row looser second", "row looser first", "goal", "corner", "row unnamed",
        "goal unnamed"])
def test_repeated_or_unnamed_row_refused(tmp_path, old, new, word):
    path = changed(tmp_path, old, new)
    with pytest.raises(DesignError) as caught:
        limits.load(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert word in str(caught.value)


def test_rows_of_near_names_pass(tmp_path):
    second = READ_ROW.replace('"read_access"', '"read_access_hot"')
    data = limits.load(changed(tmp_path, READ_ROW, READ_ROW + "\n" + second))
    assert data.row("read_access", "max") == 1.5
    assert data.row("read_access_hot", "max") == 1.5


@pytest.mark.parametrize("command", [
    ["characterise", "--corner", "tt"],
    ["size"],
])
@pytest.mark.parametrize("old, new, word", [
    ("max    = 20", "max    = inf",                 "goal area_per_bit_um2: max inf"),
    (READ_ROW, READ_ROW + "\n" + READ_ROW,          "row read_access appears twice"),
], ids=["inf", "twice"])
def test_commands_refuse_limits(tmp_path, command, old, new, word):
    path = changed(tmp_path, old, new)
    out = tmp_path / "out"
    where = ["--out", str(out)] if command[0] == "characterise" else ["-o", str(out)]
    result = gosport([*command, "--limits", str(path), *where])
    assert_refused(result, word)
    assert str(path) in result.stderr
    assert not out.exists()
