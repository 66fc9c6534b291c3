# =============================================================================
# test_design.py  design file rule checks
# =============================================================================

import pytest

from gosport.design import DesignError, load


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
        entry["fingers"] = 2
    with pytest.raises(DesignError, match=r"unknown key 'fingers'"):
        load(write_design(change))


def test_huge_width_refused_before_magic(write_design):
    refused = r"device n1: width 1000000 um is past the largest"
    with pytest.raises(DesignError, match=refused):
        load(write_design(set_size("n1", "w", 1000000)))


@pytest.mark.parametrize("name", ["n1", "pu0"])
def test_largest_pair_width(write_design, name):
    assert load(write_design(set_size(name, "w", 4.0)))["devices"][name]["w"] == 4.0
    with pytest.raises(DesignError, match=rf"device {name}: width 4.005 um is past"):
        load(write_design(set_size(name, "w", 4.005)))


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


@pytest.mark.parametrize("split, words, accepted", [(1, 16, True), (4, 16, True),
                                                    (3, 16, False), (4, 12, False)])
def test_split_divides_words(write_design, split, words, accepted):
    def change(data):
        data["rbl_split"], data["words"] = split, words
    if accepted:
        assert load(write_design(change))["rbl_split"] == split
    else:
        with pytest.raises(DesignError, match=r"rbl_split|does not divide"):
            load(write_design(change))
