# =============================================================================
# test_design.py  design file rule checks
# =============================================================================

import re
import subprocess
import sys

import pytest

from conftest import REPO
from gosport import design, tile
from gosport.design import DesignError, load

READ   = ("n1", "n2", "n3", "n4")
ANDNOR = ("g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8")


def set_size(name, key, value):
    def change(data):
        data["devices"][name][key] = value
    return change


@pytest.mark.parametrize("name", ["pd0", "pu0"])
def test_width_below_minimum_refused(write_design, name):
    refused = rf"device {name}: width 0\.41 um is below"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_size(name, "w", 0.41)))


@pytest.mark.parametrize("name", ["pd0", "pu0"])
def test_width_at_minimum_accepted(write_design, name):
    data = load(write_design(set_size(name, "w", 0.42)))
    assert data["devices"][name]["w"] == 0.42


def test_length_below_minimum_refused(write_design):
    refused = r"device n1: length 0\.145 um is below"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_size("n1", "l", 0.145)))


def test_width_off_grid_refused(write_design):
    refused = r"device g5: width 0\.423 um is off"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_size("g5", "w", 0.423)))


def test_width_not_number_refused(write_design):
    refused = r"device g5: width '0\.42' is not a number"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_size("g5", "w", "0.42")))


def test_wrong_type_refused(write_design):
    def change(data):
        data["devices"]["p1"]["type"] = "nfet"
    refused = r"device p1: type nfet should be pfet"
    with pytest.raises(DesignError, match=refused):
        load(write_design(change))


def test_missing_device_refused(write_design):
    def change(data):
        del data["devices"]["wa1b"]
    with pytest.raises(DesignError, match=r"device wa1b is missing"):
        load(write_design(change))


def test_odd_words_refused(write_design):
    def change(data):
        data["words"] = 15
    with pytest.raises(DesignError, match=r"words 15 is odd"):
        load(write_design(change))


# =============================================================================
# Keys and sizes that the generators cannot take
# =============================================================================

@pytest.mark.parametrize("where", ["top", "device", "periphery", "keeper"])
def test_unknown_key_refused(write_design, where):
    def change(data):
        entry = {"top": data, "device": data["devices"]["p1"],
                 "periphery": data["periphery"],
                 "keeper": data["periphery"]["keeper"]}[where]
        entry["m"] = 2
    with pytest.raises(DesignError, match=r"unknown key 'm'"):
        load(write_design(change))


def test_huge_width_refused_before_magic(write_design):
    refused = r"device n1: width 1000000 um is past the largest"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_size("n1", "w", 1000000)))


@pytest.mark.parametrize("names", [READ, ["p1"]])
def test_largest_pair_width(write_design, rules_only, names):
    def widest(width):
        def change(data):
            data["tile"] = {"nfet_row": 1.0, "pfet_row": 1.0}
            set_plan(names, width, 4)(data)
        return change
    assert load(write_design(widest(4.0)))["devices"][names[0]]["w"] == 4.0
    with pytest.raises(DesignError, match=rf"device {names[0]}: width 4.005 um is past"):
        load(write_design(widest(4.005)))


def test_largest_keeper_length(write_design):
    def length(value):
        def change(data):
            data["periphery"]["keeper"]["nfet"]["l"] = value
        return change
    assert load(write_design(length(8.0)))["periphery"]["keeper"]["nfet"]["l"] == 8.0
    with pytest.raises(DesignError, match=r"keeper nfet: length 8.005 um is past"):
        load(write_design(length(8.005)))


@pytest.mark.parametrize("key, value, reason", [
    ("rwl_driver", "sky130_fd_sc_hd__buf_3", "rwl_driver"),
    ("write_driver", None, "write_driver"),
])
def test_unknown_driver_refused(write_design, key, value, reason):
    def change(data):
        data["periphery"][key] = value
    with pytest.raises(DesignError, match=reason):
        load(write_design(change))


def test_keeper_kind_refused(write_design):
    def change(data):
        data["periphery"]["keeper"]["kind"] = "weak"
    with pytest.raises(DesignError, match=r"keeper kind 'weak'"):
        load(write_design(change))


def test_static_keeper_takes_no_enable(write_design):
    def change(data):
        data["periphery"]["keeper"]["kind"] = "static"
    with pytest.raises(DesignError, match=r"unknown key 'enable_nor'"):
        load(write_design(change))


@pytest.mark.parametrize("split, words, refusal", [
    (1, 16, None),
    (3, 16, "rbl_split 3 is not one of"),
    (4, 12, "does not divide"),
    (2, 16, "rbl_split 2 is not modelled yet"),
    (4, 16, "rbl_split 4 is not modelled yet"),
])
def test_split_divides_words(write_design, split, words, refusal):
    def change(data):
        data["rbl_split"], data["words"] = split, words
    if refusal is None:
        assert load(write_design(change))["rbl_split"] == split
    else:
        with pytest.raises(DesignError, match=refusal):
            load(write_design(change))


# =============================================================================
# Tile rows
# =============================================================================

def set_row(key, value):
    def change(data):
        data["tile"][key] = value
    return change


@pytest.fixture
def rules_only(monkeypatch):
    """design.check with the tile's own placement check left out."""
    monkeypatch.setattr(tile, "check", lambda data: None)


def test_tile_missing_refused(write_design):
    def change(data):
        del data["tile"]
    with pytest.raises(DesignError, match=r"tile is not an object"):
        load(write_design(change))


def test_tile_not_object_refused(write_design):
    def change(data):
        data["tile"] = [0.42, 0.42]
    with pytest.raises(DesignError, match=r"tile is not an object"):
        load(write_design(change))


def test_tile_unknown_key_refused(write_design):
    def change(data):
        data["tile"]["tap_row"] = 0.42
    with pytest.raises(DesignError, match=r"tile has an unknown key 'tap_row'"):
        load(write_design(change))


@pytest.mark.parametrize("key", ["nfet_row", "pfet_row"])
def test_tile_row_missing_refused(write_design, key):
    def change(data):
        del data["tile"][key]
    with pytest.raises(DesignError, match=rf"tile {key} is missing"):
        load(write_design(change))


@pytest.mark.parametrize("key", ["nfet_row", "pfet_row"])
@pytest.mark.parametrize("value, refused", [
    (0.41,   r"height 0\.41 um is below the minimum of 0\.42 um"),
    (1.005,  r"height 1\.005 um is past the largest of 1\.0 um"),
    (0.423,  r"height 0\.423 um is off the 0\.005 um grid"),
    ("0.42", r"height '0\.42' is not a number"),
    (None,   r"height None is not a number"),
    (True,   r"height True is not a number"),
])
def test_tile_row_refused(write_design, key, value, refused):
    with pytest.raises(DesignError, match=rf"tile {key}: {refused}"):
        load(write_design(set_row(key, value)))


@pytest.mark.parametrize("key", ["nfet_row", "pfet_row"])
def test_tile_row_limits_accepted(write_design, rules_only, key):
    assert load(write_design(set_row(key, 0.42)))["tile"][key] == 0.42
    assert load(write_design(set_row(key, 1.0)))["tile"][key] == 1.0


# =============================================================================
# Finger plans
# =============================================================================

def set_plan(names, width, fingers, nfet_row=None):
    def change(data):
        for name in names:
            data["devices"][name]["w"] = width
            data["devices"][name]["fingers"] = fingers
        if nfet_row is not None:
            data["tile"]["nfet_row"] = nfet_row
    return change


def test_fingers_missing_refused(write_design):
    def change(data):
        del data["devices"]["g7"]["fingers"]
    with pytest.raises(DesignError, match=r"device g7: fingers is missing"):
        load(write_design(change))


@pytest.mark.parametrize("fingers, width", [
    (0, 0.42), (5, 2.1), (-1, 0.42), (1.5, 0.42), (1.0, 0.42), (True, 0.42),
    ("2", 0.84), (None, 0.42),
])
def test_fingers_not_a_count_refused(write_design, fingers, width):
    refused = rf"device n1: fingers {re.escape(repr(fingers))} is not a whole number from 1 to 4"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_plan(READ, width, fingers)))


def test_four_fingers_accepted(write_design):
    data = load(write_design(set_plan(READ, 1.68, 4)))
    assert [data["devices"][name]["fingers"] for name in READ] == [4, 4, 4, 4]


@pytest.mark.parametrize("width, fingers", [(0.42, 1), (0.84, 2), (1.26, 3)])
def test_plan_in_minimum_row_accepted(write_design, width, fingers):
    data = load(write_design(set_plan(READ, width, fingers)))
    assert data["devices"]["n2"]["w"] == width
    assert data["devices"]["n2"]["fingers"] == fingers


@pytest.mark.parametrize("width, fingers", [
    (0.425, 1), (0.6, 1), (0.6, 2), (0.845, 2), (0.85, 2),
])
def test_no_plan_in_minimum_row_refused(write_design, width, fingers):
    refused = rf"device n1: width {width} um is no finger plan in a 0\.42 um row"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_plan(READ, width, fingers)))


@pytest.mark.parametrize("name, row", [("n2", "nfet_row"), ("p1", "pfet_row")])
def test_no_plan_names_device_and_row(write_design, name, row):
    def change(data):
        data["tile"][row] = 0.5
        data["devices"][name]["w"] = 0.505
    refused = rf"device {name}: width 0\.505 um is no finger plan in a 0\.5 um row"
    with pytest.raises(DesignError, match=refused):
        load(write_design(change))


@pytest.mark.parametrize("width, fingers, refused", [
    (0.84, 1, r"in 1 finger makes fingers of 0\.84 um, taller than the 0\.42 um row"),
    (0.84, 3, r"in 3 fingers makes fingers of 0\.28 um, below the minimum of 0\.42 um"),
    (1.26, 2, r"in 2 fingers makes fingers of 0\.63 um, taller than the 0\.42 um row"),
    (1.26, 4, r"in 4 fingers makes fingers of 0\.315 um, below the minimum"),
])
def test_wrong_count_for_a_drawable_width_refused(write_design, width, fingers, refused):
    with pytest.raises(DesignError, match=rf"device n1: width {width} um {refused}"):
        load(write_design(set_plan(READ, width, fingers)))


def test_fingers_off_grid_refused(write_design):
    refused = r"device n1: width 1\.35 um in 4 fingers is off the 0\.005 um grid"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_plan(READ, 1.35, 4, nfet_row=0.455)))
    assert load(write_design(set_plan(READ, 1.35, 3, nfet_row=0.455)))["tile"]["nfet_row"] == 0.455


def test_taller_row_takes_taller_fingers(write_design):
    assert load(write_design(set_plan(READ, 0.455, 1, nfet_row=0.455)))["devices"]["n1"]["w"] == 0.455
    with pytest.raises(DesignError, match=r"device n1: width 0\.46 um is no finger plan in a 0\.455 um row"):
        load(write_design(set_plan(READ, 0.46, 1, nfet_row=0.455)))


def test_half_micron_row_rules(write_design, rules_only):
    assert load(write_design(set_plan(READ, 0.5, 1, nfet_row=0.5)))["devices"]["n1"]["w"] == 0.5
    with pytest.raises(DesignError, match=r"device n1: width 0\.505 um is no finger plan in a 0\.5 um row"):
        load(write_design(set_plan(READ, 0.505, 1, nfet_row=0.5)))


@pytest.mark.xfail(strict=True, reason="gosport.tile refuses nfet and pfet rows that sum past "
                   "0.875 um, so a 0.5 um nfet row over the 0.42 um pfet row minimum never loads")
def test_half_micron_row_loads(write_design):
    assert load(write_design(set_plan(READ, 0.5, 1, nfet_row=0.5)))["devices"]["n1"]["w"] == 0.5


def test_row_follows_device_type(write_design):
    def change(data):
        data["tile"]["pfet_row"] = 0.455
        data["devices"]["p1"]["w"] = 0.455
    assert load(write_design(change))["devices"]["p1"]["w"] == 0.455
    with pytest.raises(DesignError, match=r"device g5: width 0\.455 um is no finger plan in a 0\.42 um row"):
        load(write_design(set_plan(["g5"], 0.455, 1)))


@pytest.mark.parametrize("name", ["pu0", "wa1b"])
def test_storage_device_in_two_fingers_refused(write_design, name):
    refused = rf"device {name}: fingers 2, but storage devices are drawn in one finger"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_plan([name], 0.84, 2)))


@pytest.mark.parametrize("group, odd", [
    (("g5", "g6", "g7", "g8"), "g5"), (("g5", "g6", "g7", "g8"), "g6"),
    (("n1", "n2", "n3", "n4"), "n1"), (("n1", "n2", "n3", "n4"), "n2"),
    (("g1", "g2", "g3", "g4"), "g1"), (("g1", "g2", "g3", "g4"), "g3"),
])
@pytest.mark.parametrize("odd_fingers, rest_fingers", [(2, 1), (1, 2)])
def test_fold_group_fingers_differ_refused(write_design, group, odd, odd_fingers, rest_fingers):
    def change(data):
        set_plan(group, 0.42 * rest_fingers, rest_fingers)(data)
        set_plan([odd], 0.42 * odd_fingers, odd_fingers)(data)

        # g1 to g4 can't fold past g5 to g8, so those follow the larger count
        if group[0] == "g1":
            set_plan(ANDNOR[4:], 0.84, 2)(data)
    first, last = group[0], group[-1]
    if odd == first:
        named, fingers, first_fingers = group[1], rest_fingers, odd_fingers
    else:
        named, fingers, first_fingers = odd, odd_fingers, rest_fingers
    refused = (rf"device {named}: fingers {fingers} is not {first}'s {first_fingers}, "
               rf"and {first} to {last} fold together")
    with pytest.raises(DesignError, match=refused):
        load(write_design(change))


def test_p1_folds_alone(write_design):
    def change(data):
        set_plan(READ, 0.84, 2)(data)
        set_plan(["p1"], 0.42, 1)(data)
    assert load(write_design(change))["devices"]["p1"]["fingers"] == 1
    assert load(write_design(set_plan(["p1"], 0.42, 1)))["devices"]["n1"]["fingers"] == 1


# =============================================================================
# Tile placement check
# =============================================================================

def test_tile_check_runs_last(write_design, monkeypatch):
    seen = []
    monkeypatch.setattr(tile, "check", seen.append)
    data = load(write_design())
    assert seen == [data]

    def bad_periphery(data):
        data["periphery"]["rwl_driver"] = "sky130_fd_sc_hd__buf_3"
    with pytest.raises(DesignError, match=r"rwl_driver"):
        load(write_design(bad_periphery))
    assert seen == [data]


def test_tile_refusal_reaches_the_loader(write_design):
    def p1_over_one_stack(data):
        set_plan(["p1"], 0.84, 2)(data)
    with pytest.raises(DesignError, match=r"design\.json: .*p1"):
        load(write_design(p1_over_one_stack))

    def p1_over_two_stacks(data):
        set_plan(["p1"], 0.84, 2)(data)
        set_plan(READ, 0.84, 2)(data)
    assert load(write_design(p1_over_two_stacks))["devices"]["p1"]["fingers"] == 2


# =============================================================================
# Modules
# =============================================================================

def test_tile_imports_without_the_design_module():
    probe = "import sys, gosport.tile; sys.exit('gosport.design' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", probe], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_one_error_class():
    from gosport import errors
    assert design.DesignError is errors.DesignError
    assert tile.DesignError is errors.DesignError
