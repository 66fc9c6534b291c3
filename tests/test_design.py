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
