# =============================================================================
# test_periphery.py  leaf rows and the block area model by hand
# =============================================================================

import copy
import json

import pytest

from conftest import DESIGN
from gosport import periphery
from gosport.design import DesignError

DATA = json.loads(DESIGN.read_text())
KIT  = "sky130_fd_sc_hd__"


def changed(**periphery_values):
    data = copy.deepcopy(DATA)
    for key, value in periphery_values.items():
        if key in ("enable_or", "enable_nor", "kind"):
            data["periphery"]["keeper"][key] = value
        else:
            data["periphery"][key] = value
    return data


# =============================================================================
# Kit cells
# =============================================================================

def test_kit_sizes_by_hand():
    sizes = periphery.kit_sizes()
    assert sizes[KIT + "buf_2"] == (1.84, 2.72)
    assert sizes[KIT + "tapvpwrvgnd_1"] == (0.46, 2.72)


def test_kit_sizes_missing_or_garbled(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        periphery.kit_sizes(tmp_path / "absent.lef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO x\n  CLASS CORE ;\nEND x\n")
    with pytest.raises(DesignError, match="no cell sizes"):
        periphery.kit_sizes(garbled)


def test_cell_not_in_the_lef_fails():
    with pytest.raises(DesignError, match="nokit_buf is not in the kit's LEF"):
        periphery.wldrv_rows(changed(rwl_driver="nokit_buf"))


def test_inverse_of_each_drive():
    assert periphery.inverse(KIT + "buf_1") == KIT + "inv_1"
    assert periphery.inverse(KIT + "buf_16") == KIT + "inv_16"
    with pytest.raises(DesignError, match="no inverting cell"):
        periphery.inverse(KIT + "or4_1")


# =============================================================================
# Rows
# =============================================================================

def test_rows_of_the_committed_design():
    row, width = periphery.wldrv_rows(DATA)
    assert [(cell, x) for _, cell, x in row] == [
        (KIT + "buf_2", 0.0), (KIT + "buf_1", 1.84), (KIT + "tapvpwrvgnd_1", 3.22)]
    assert width == pytest.approx(3.68 + 0.46)

    lower, width = periphery.colend_lower(DATA)
    assert [cell for _, cell, _ in lower] == [KIT + "buf_1", KIT + "inv_1", KIT + "tapvpwrvgnd_1"]
    assert width == 3.22

    (first, first_width), (second, second_width) = periphery.enable_rows(DATA)
    assert [role for role, _, _ in first] == ["first1", "first2", "enable_nor", "tap"]
    assert [role for role, _, _ in second] == ["first0", "first3", "enable_or", "tap"]
    assert (first_width, second_width) == (8.28, 8.74)
    assert periphery.enable_width(DATA) == pytest.approx(8.74 + 0.46)


def test_corner_of_a_static_keeper_is_refused():
    with pytest.raises(DesignError, match="only a gated keeper"):
        periphery.enable_rows(changed(kind="static"))


# =============================================================================
# Block area
# =============================================================================

def test_block_area_by_hand():
    # corner 9.20 wide with its n-well past the left side, column ends with
    # theirs past the right, array tap strips 0.255 past its top, column
    # end rails 0.24 past its foot
    figures = periphery.areas(DATA)
    width = 9.20 + 0.19 + 16 * 5.26 + 0.19
    height = 8 * 5.44 + 0.255 + 2 * 2.72 + 0.24
    assert figures["block_um2"] == pytest.approx(width * height, rel=1e-9)
    assert figures["block_per_bit_um2"] == pytest.approx(width * height / 256, rel=1e-9)
    assert figures["leaves"]["wldrv"]["area_um2"] == pytest.approx((4.14 + 0.19) * (43.52 + 0.48))
    assert figures["leaves"]["colend"]["area_um2"] == pytest.approx((5.26 + 0.38) * (5.44 + 0.48))
    assert figures["leaves"]["enable"]["area_um2"] == pytest.approx((9.20 + 0.38) * (5.44 + 0.48))


@pytest.mark.parametrize("wider", ["wldrv", "enable"])
def test_block_takes_the_wider_of_column_and_corner(wider):
    # buf_16 read drivers make the column 12.42 um wide, past the 9.20 um corner
    data = changed(rwl_driver=KIT + "buf_16") if wider == "wldrv" else DATA
    left = 10.12 + 1.38 + 0.46 + 0.46 if wider == "wldrv" else 9.20
    extent = periphery.areas(data)["block_extent_um"]
    assert extent[0] == pytest.approx(-left - 0.19)


def test_outline_is_the_same_in_either_order_of_widths():
    box = periphery.Box(0.0, -0.255, 84.205, 43.775)
    one = periphery.outline(box, 5.26, 16, 16, 3.68, 8.74)
    two = periphery.outline(box, 5.26, 16, 16, 8.74, 3.68)
    assert one.x0 == two.x0 == pytest.approx(-8.93)
    assert one.y0 == pytest.approx(-5.68)
    assert two.y1 == pytest.approx(43.775)


def test_write_drivers_too_wide_for_the_column_end_are_refused():
    # buf_4, inv_4 and a tap take 5.52 um against the 5.26 um tile
    with pytest.raises(DesignError, match="5.52 um, more than the tile's 5.26 um"):
        periphery.areas(changed(write_driver=KIT + "buf_4"))
    periphery.areas(changed(write_driver=KIT + "buf_2"))


# =============================================================================
# Kit cell overhangs against the kit's GDS
# =============================================================================

@pytest.mark.parametrize("cell", ["buf_1", "buf_2", "inv_1", "or4_1", "nor4_1", "tapvpwrvgnd_1"])
def test_kit_overhangs_are_the_kit_gds(cell):
    import os
    import klayout.db as db
    layout = db.Layout()
    layout.read(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "gds", "sky130_fd_sc_hd.gds"))
    name = KIT + cell
    drawn = layout.cell(name)
    width, height = periphery.kit_sizes()[name]
    well = drawn.dbbox_per_layer(layout.layer(64, 20))
    metal = drawn.dbbox_per_layer(layout.layer(68, 20))
    assert (well.left, well.right) == pytest.approx((-periphery.WELL_SIDE, width + periphery.WELL_SIDE))
    assert (well.bottom, well.top) == pytest.approx(periphery.KIT_WELL)
    assert (metal.bottom, metal.top) == pytest.approx((-periphery.RAIL_HALF, height + periphery.RAIL_HALF))
    box = drawn.dbbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(tuple(periphery.row_extent(width, 1)))


# =============================================================================
# Kit pins and order, one reader for every leaf
# =============================================================================

def test_kit_pins_and_order_by_hand():
    pins = periphery.kit_pins(KIT + "or4_1")
    assert {name for name, (direction, _) in pins.items() if direction == "INPUT"} == set("ABCD")
    assert pins["X"][0] == "OUTPUT" and pins["X"][1]
    assert periphery.kit_order(KIT + "or4_1") == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_kit_pins_missing_garbled_or_absent(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        periphery.kit_pins(KIT + "buf_1", tmp_path / "absent.lef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(f"MACRO {KIT}buf_1\n  PIN A\n    DIRECTION INPUT ;\n    PORT\n"
                       f"      LAYER li1 ;\n        RECT 0 0 1 ;\n    END\n  END A\nEND {KIT}buf_1\n")
    with pytest.raises(DesignError, match="unparsed LEF line"):
        periphery.kit_pins(KIT + "buf_1", garbled)
    with pytest.raises(DesignError, match="nokit_buf is not in the kit's LEF"):
        periphery.kit_pins("nokit_buf")
    with pytest.raises(DesignError, match="nokit_buf is not in the kit's SPICE library"):
        periphery.kit_order("nokit_buf")


def test_places_of_the_leaves():
    where = periphery.places(DATA, 5.26)
    assert where["wldrv"] == (-4.14, 0.0)
    assert where["enable"] == (-9.2, -5.44)
    assert where["colend"][0] == (0.0, -5.44) and where["colend"][15] == (78.9, -5.44)
