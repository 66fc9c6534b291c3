# =============================================================================
# test_layout_geometry.py  tile and array outlines from the generator
# =============================================================================

import json
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import REPO
from gosport import design, geometry, periphery, tile
from gosport.design import DesignError

BOUNDARY = (235, 4)
WIDE     = REPO / "designs" / "rf_pair_wide.json"
DEFAULT  = REPO / "designs" / "rf16x16.json"


def draw(design, build):
    result = subprocess.run(
        [sys.executable, "-m", "gosport", "layout", str(design), "--build", str(build)],
        cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return build / "gds"


def outline(gds, name):
    layout = db.Layout()
    layout.read(str(gds / f"{name}.gds"))
    cell = layout.cell(name)
    shapes = cell.shapes(layout.layer(*BOUNDARY))
    boxes = [shape.dbox for shape in shapes.each()]
    assert len(boxes) == 1, f"{name} has {len(boxes)} boundary boxes"
    return layout, cell, boxes[0]


@pytest.fixture(scope="module")
def default_gds(tmp_path_factory):
    build = tmp_path_factory.mktemp("default")
    return draw(REPO / "designs" / "rf16x16.json", build)


def tile_size(gds):
    _, _, box = outline(gds, "rf_pair")
    assert (box.left, box.bottom) == (0, 0)
    return box.width(), box.height()


# =============================================================================
# Abutment
# =============================================================================

def test_array_is_an_exact_abutment_of_tiles(default_gds):
    width, height = tile_size(default_gds)
    layout, cell, box = outline(default_gds, "rf16x16_array")
    assert box.width() == pytest.approx(16 * width, abs=1e-6)
    assert box.height() == pytest.approx(8 * height, abs=1e-6)

    places = sorted((round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))
                    for instance in cell.each_inst()
                    if layout.cell(instance.cell_index).name == "rf_pair")
    wanted = sorted((round(column * width, 3), round(row * height, 3))
                    for row in range(8) for column in range(16))
    assert places == wanted
    assert all(not instance.is_complex() and instance.trans.rot == 0
               and not instance.trans.is_mirror() for instance in cell.each_inst())


# =============================================================================
# Area model against the drawn tile
# =============================================================================

def reference(data):
    wide = json.loads(WIDE.read_text(encoding="utf-8"))
    data["devices"] = wide["devices"]


# Wider rows, every fold group folded, p1 in four fingers
def wide_devices(data):
    data["tile"] = {"nfet_row": 0.455, "pfet_row": 0.42}
    for name in tile.ANDNOR_N + tile.READ_N:
        data["devices"][name].update(w=0.91, fingers=2)
    data["devices"]["pd0"]["w"] = 0.455
    data["devices"]["p1"].update(w=1.68, fingers=4)


def long_access(data):
    data["devices"]["wa0"]["l"] = 0.6
    data["devices"]["wa1"]["l"] = 0.35


# Lengths of an odd number of grid steps centre on the grid all the same
def odd_lengths(data):
    reference(data)
    data["devices"]["n2"]["l"] = 0.155
    data["devices"]["g6"]["l"] = 0.165
    data["devices"]["pu0"]["l"] = 0.175


def p1_up(data):
    reference(data)
    data["devices"]["p1"].update(w=1.68, fingers=4)


def p1_down(data):
    reference(data)
    data["devices"]["p1"].update(w=0.84, fingers=2)


def stacks_up(data):
    reference(data)
    for name in tile.READ_N:
        data["devices"][name].update(w=1.26, fingers=3)


# one read stack a word holds two p1 fingers at most here
def stacks_down(data):
    reference(data)
    for name in tile.READ_N:
        data["devices"][name].update(w=0.42, fingers=1)
    data["devices"]["p1"].update(w=0.84, fingers=2)


def extent(gds, name):
    layout = db.Layout()
    layout.read(str(gds / f"{name}.gds"))
    return layout.cell(name).dbbox()


@pytest.mark.parametrize("change", [None, reference, wide_devices, long_access,
                                    odd_lengths, p1_up, p1_down, stacks_up, stacks_down],
                         ids=["minimum", "reference", "wide", "long_access", "odd_lengths",
                              "p1_up", "p1_down", "stacks_up", "stacks_down"])
def test_area_model_matches_drawn_tile(write_design, tmp_path, change):
    path = write_design(change)
    model = tile.area(design.load(path))
    gds = draw(path, tmp_path / "build")

    width, height = tile_size(gds)
    assert width == pytest.approx(model["tile_width_um"], rel=0.005)
    assert height == pytest.approx(model["tile_height_um"], rel=0.005)

    box = extent(gds, "rf16x16_array")
    assert box.width() == pytest.approx(model["array_width_um"], rel=0.005)
    assert box.height() == pytest.approx(model["array_height_um"], rel=0.005)
    assert box.width() * box.height() / 256 == pytest.approx(model["per_bit_um2"], rel=0.005)


# =============================================================================
# Periphery leaves against the array and the area model
# =============================================================================

LEAVES = {"rf_wldrv": "wldrv", "rf_colend": "colend", "rf_enable": "enable"}


@pytest.mark.parametrize("name", sorted(LEAVES))
def test_leaf_matches_the_area_model(default_gds, name):
    model = periphery.areas(design.load(DEFAULT))["leaves"][LEAVES[name]]
    box = extent(default_gds, name)
    assert box.width() * box.height() == pytest.approx(model["area_um2"], rel=0.01)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(model["extent_um"], abs=1e-6)

    _, _, abutment = outline(default_gds, name)
    assert (abutment.width(), abutment.height()) == pytest.approx(
        (model["width_um"], model["height_um"]), abs=1e-6)


def test_leaf_pins_meet_the_array(default_gds):
    geometry.check(default_gds, design.load(DEFAULT))


def moved_copy(gds, name, dx, dy, folder):
    """The cell with everything but its abutment box moved by (dx, dy) um."""
    layout = db.Layout()
    layout.read(str(gds / f"{name}.gds"))
    cell = layout.cell(name)
    shift = db.DCplxTrans(dx, dy)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != BOUNDARY:
            cell.shapes(index).transform(shift)
    for instance in cell.each_inst():
        instance.transform(shift)
    folder.mkdir(exist_ok=True)
    for other in gds.glob("*.gds"):
        if other.name != f"{name}.gds":
            (folder / other.name).write_bytes(other.read_bytes())
    layout.write(str(folder / f"{name}.gds"))
    return folder


@pytest.mark.parametrize("name, dx, dy", [("rf_colend", 0.005, 0.0), ("rf_colend", -0.005, 0.0),
                                          ("rf_wldrv", 0.0, 0.005), ("rf_wldrv", 0.0, -0.005),
                                          ("rf_wldrv", -0.005, 0.0)])
def test_leaf_moved_one_grid_step_fails(default_gds, tmp_path, name, dx, dy):
    moved = moved_copy(default_gds, name, dx, dy, tmp_path / "moved")
    with pytest.raises(DesignError, match=name):
        geometry.check(moved, design.load(DEFAULT))
