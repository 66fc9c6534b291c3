# =============================================================================
# test_layout_geometry.py  tile and array outlines from the generator
# =============================================================================

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import REPO

BOUNDARY = (235, 4)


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
# Sizes from the design file
# =============================================================================

# The widest nfet and the widest pfet set the row heights, in either order
@pytest.mark.parametrize("nfets, pfets", [((0.84, 0.6), (0.5, 0.64)), ((0.6, 0.84), (0.64, 0.5))])
def test_widest_devices_raise_the_tile(default_gds, write_design, tmp_path, nfets, pfets):
    def widen(data):
        data["devices"]["n2"]["w"], data["devices"]["g5"]["w"] = nfets
        data["devices"]["p1"]["w"], data["devices"]["pu0"]["w"] = pfets

    width, height = tile_size(default_gds)
    wide_width, wide_height = tile_size(draw(write_design(widen), tmp_path / "wide"))
    assert wide_width == pytest.approx(width, abs=1e-6)
    assert wide_height == pytest.approx(height + 2 * (0.42 + 0.22), abs=1e-6)


# The longer device of a shared column sets its pitch, in either order
@pytest.mark.parametrize("first, second", [(0.6, 0.35), (0.35, 0.6)])
def test_longest_access_device_widens_the_tile(default_gds, write_design, tmp_path, first, second):
    def lengthen(data):
        data["devices"]["wa0"]["l"] = first
        data["devices"]["wa1"]["l"] = second

    width, height = tile_size(default_gds)
    long_width, long_height = tile_size(draw(write_design(lengthen), tmp_path / "long"))
    assert long_height == pytest.approx(height, abs=1e-6)
    assert long_width == pytest.approx(width + 0.45, abs=1e-6)
