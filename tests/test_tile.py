# =============================================================================
# test_tile.py  pair tile placement and area model
# =============================================================================

import copy
import json

import pytest

from conftest import REPO
from gosport import design, tile
from gosport.design import DesignError

MINIMUM   = REPO / "designs" / "rf16x16.json"
REFERENCE = REPO / "designs" / "rf_pair_wide.json"


def load(path):
    return design.load(path)


def fold(data, names, count, finger=0.42):
    data = copy.deepcopy(data)
    for name in names:
        data["devices"][name]["fingers"] = count
        data["devices"][name]["w"] = round(finger * count, 3)
    return data


# =============================================================================
# Sizes
# =============================================================================

# Minimum tile by hand: storage contacts at 0.28, 0.835, 1.415, 1.995 and
# 2.55 um, a 0.56 um break, four logic gates at the 0.48 um pad pitch with
# 0.14 um from the end contacts to the gate edges, and 0.28 um to the side.
def test_minimum_tile_by_hand():
    logic = 0.14 + 0.15 + 3 * 0.48 + 0.14
    width = 2.55 + 0.56 + logic + 0.28
    sizes = tile.area(load(MINIMUM))
    assert sizes["tile_width_um"] == pytest.approx(width, abs=1e-9)
    assert sizes["tile_height_um"] == pytest.approx(5.44)

    # taps and their implant stick out 0.255 um above and below, the
    # n-well 0.045 um past the last p diffusion at the right
    assert sizes["array_width_um"] == pytest.approx(16 * width + 0.045)
    assert sizes["array_height_um"] == pytest.approx(8 * 5.44 + 0.51)
    assert sizes["per_bit_um2"] == pytest.approx(
        (16 * width + 0.045) * (8 * 5.44 + 0.51) / 256)


def test_targets_at_minimum_and_reference():
    assert tile.area(load(MINIMUM))["per_bit_um2"] <= 15
    assert tile.area(load(REFERENCE))["per_bit_um2"] <= 20


# Each folded stack adds two gate columns to both words
def test_read_stack_finger_adds_two_gate_pitches():
    base = load(MINIMUM)
    folded = fold(base, tile.READ_N, 2)
    grown = tile.area(folded)["tile_width_um"] - tile.area(base)["tile_width_um"]
    assert grown == pytest.approx(2 * 0.48)


# p1 fingers sit over the read stacks' x gates, so they cost no width
@pytest.mark.parametrize("count", [2, 3, 4])
def test_p1_fingers_cost_no_width(count):
    base = fold(load(REFERENCE), ("p1",), 3)
    changed = fold(base, ("p1",), count)
    assert tile.area(changed)["tile_width_um"] == tile.area(base)["tile_width_um"]


def test_longer_access_gate_widens_tile_by_its_length():
    base = load(MINIMUM)
    for first, second in ((0.6, 0.35), (0.35, 0.6)):
        data = copy.deepcopy(base)
        data["devices"]["wa0"]["l"] = first
        data["devices"]["wa1"]["l"] = second
        grown = tile.area(data)["tile_width_um"] - tile.area(base)["tile_width_um"]
        assert grown == pytest.approx(0.45)


def test_odd_lengths_keep_gate_centres_on_grid():
    data = load(REFERENCE)
    for name, length in (("n2", 0.155), ("g6", 0.165), ("pu0", 0.175)):
        data["devices"][name]["l"] = length
    placed = tile.place(data)
    for gate in placed.gates:
        assert gate["length"] % 10 == 0
        assert (gate["left"] + gate["length"] // 2) % tile.GRID == 0
    assert placed.storage_lengths["s2"] == 180


def test_finger_costs():
    base = load(MINIMUM)
    costs = tile.finger_costs(base)
    reference = tile.area(base)["per_bit_um2"]
    assert costs["read_n"] == pytest.approx(
        tile.area(fold(base, tile.READ_N, 2))["per_bit_um2"] - reference)
    assert costs["andnor_n"] == pytest.approx(
        tile.area(fold(base, tile.ANDNOR_N, 2))["per_bit_um2"] - reference)
    assert costs["read_n"] > 2.5

    # one AND-NOR n stack carries one p network, and p1 needs a second read stack
    assert costs["andnor_p"] is None
    assert costs["p1"] is None


# =============================================================================
# Plans the tile can't draw
# =============================================================================

@pytest.mark.parametrize("network, largest", [(1, 3), (2, 3)])
def test_p1_fingers_limited_by_read_stacks(network, largest):
    data = fold(load(MINIMUM), tile.ANDNOR_N, 2)
    data = fold(data, tile.READ_N, 2)
    data = fold(data, tile.ANDNOR_P, network)
    if network == 1:
        largest = 4
    tile.check(fold(data, ("p1",), largest))
    with pytest.raises(DesignError, match="p1 in"):
        tile.check(fold(data, ("p1",), largest + 1))


def test_p_network_needs_as_many_n_stacks():
    data = fold(load(MINIMUM), tile.ANDNOR_P, 2)
    with pytest.raises(DesignError, match="g1 to g4"):
        tile.check(data)
    tile.check(fold(data, tile.ANDNOR_N, 2))


@pytest.mark.parametrize("rows, fits", [((0.455, 0.42), True), ((0.42, 0.455), True),
                                        ((0.46, 0.42), False), ((0.42, 0.46), False)])
def test_rows_must_fit_two_standard_cell_rows(rows, fits):
    data = load(MINIMUM)
    data["tile"] = {"nfet_row": rows[0], "pfet_row": rows[1]}
    if fits:
        assert tile.area(data)["tile_height_um"] == pytest.approx(5.44)
    else:
        with pytest.raises(DesignError, match="sc_hd"):
            tile.check(data)


def test_design_check_applies_the_tile_rules(tmp_path):
    data = fold(load(MINIMUM), ("p1",), 2)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data), encoding="utf-8")
    with pytest.raises(DesignError, match="p1 in 2 fingers"):
        design.load(path)


# The tile's largest devices: four fingers a fold group, one a storage device
@pytest.mark.parametrize("names, count, largest", [(tile.READ_N, 4, 1.68),
                                                   (tile.ANDNOR_N, 4, 1.68),
                                                   (("pd0",), 1, 0.42)])
def test_one_grid_step_past_the_largest_device_refused(tmp_path, names, count, largest):
    base = load(MINIMUM)
    for width, accepted in ((largest, True), (round(largest + 0.005, 3), False)):
        data = copy.deepcopy(base)
        for name in names:
            data["devices"][name].update(w=width, fingers=count)
        path = tmp_path / "design.json"
        path.write_text(json.dumps(data), encoding="utf-8")
        if accepted:
            assert design.load(path)["devices"][names[0]]["w"] == largest
        else:
            with pytest.raises(DesignError, match="no finger plan"):
                design.load(path)
