# =============================================================================
# test_geometry.py  leaf pin check on made-up GDS cells
# =============================================================================

import json

import klayout.db as db
import pytest

from conftest import DESIGN
from gosport import geometry, tile
from gosport.design import DesignError

DATA  = json.loads(DESIGN.read_text())
PLAN  = tile.place(DATA)
PITCH = tile.um(PLAN.width)
ROW   = tile.um(PLAN.height)
BITS  = {"WBL": tile.um(PLAN.storage["sc0"]), "WBLB": tile.um(PLAN.storage["sc4"]),
         "RBL": tile.um([node for node in PLAN.nodes if node["name"] == "RBL"][0]["x"])}
LEVELS = {"WWL": tile.um(PLAN.levels["nc"]), "RWL": tile.um(PLAN.levels["b"])}
LAYER = {"m1": 68, "m2": 69, "m3": 70}


def heights(word):
    base = word // 2 * ROW
    return {port: base + (level if word % 2 == 0 else ROW - level)
            for port, level in LEVELS.items()}


class Cell:
    def __init__(self, name, width, height):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.box("boundary", 0, 0, width, height)

    def layer(self, number, datatype):
        return self.layout.layer(number, datatype)

    def box(self, kind, x1, y1, x2, y2, metal="m2"):
        if kind == "boundary":
            index = self.layer(235, 4)
        else:
            index = self.layer(LAYER[metal], 20)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y, metal):
        self.cell.shapes(self.layer(LAYER[metal], 5)).insert(db.DText(text, x, y))

    def write(self, folder):
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def array_cell():
    cell = Cell("rf16x16_array", 16 * PITCH, 8 * ROW)
    for column in range(16):
        for port, x in BITS.items():
            cell.label(f"{port}[{column}]", column * PITCH + x, 0.47, "m2")
    for word in range(16):
        for port, y in heights(word).items():
            cell.label(f"{port}[{word}]", 0.2, y, "m3")
    return cell


def colend_cell(shift=None, metal="m2", short=0.0):
    shift = shift or {}
    cell = Cell("rf_colend", PITCH, ROW)
    for port, x in BITS.items():
        x += shift.get(port, 0.0)
        cell.box("metal", x - 0.07, 3.0, x + 0.07, ROW - short, metal)
        cell.label(port, x, ROW - 0.2, metal)
    return cell


def wldrv_cell(shift=None, short=0.0):
    shift = shift or {}
    cell = Cell("rf_wldrv", 3.68, 16 * ROW / 2)
    for word in range(16):
        for port, y in heights(word).items():
            name = f"{port}[{word}]"
            y += shift.get(name, 0.0)
            cell.box("metal", 2.0, y - 0.15, 3.68 - short, y + 0.15, "m3")
            cell.label(name, 3.5, y, "m3")
    return cell


def drawn(cell, folder):
    return geometry.Drawn(cell.write(folder), cell.name)


@pytest.fixture
def array(tmp_path):
    return drawn(array_cell(), tmp_path)


# =============================================================================
# Column end
# =============================================================================

def test_colend_at_the_array_pins_passes(array, tmp_path):
    assert geometry.colend_pins(drawn(colend_cell(), tmp_path), array, DATA) == []


@pytest.mark.parametrize("port", ["WBL", "WBLB", "RBL"])
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_colend_pin_one_grid_step_off_fails(array, tmp_path, port, step):
    problems = geometry.colend_pins(drawn(colend_cell({port: step}), tmp_path), array, DATA)
    assert len(problems) == 16
    assert all(f"rf_colend {port} " in line for line in problems)


def test_colend_pin_on_another_layer_fails(array, tmp_path):
    problems = geometry.colend_pins(drawn(colend_cell(metal="m1"), tmp_path), array, DATA)
    assert problems and "on m1" in problems[0]


def test_colend_metal_short_of_the_edge_fails(array, tmp_path):
    problems = geometry.colend_pins(drawn(colend_cell(short=0.01), tmp_path), array, DATA)
    assert any("no m2 at its top edge" in line for line in problems)


# =============================================================================
# Driver column
# =============================================================================

def test_wldrv_at_the_array_heights_passes(array, tmp_path):
    assert geometry.wldrv_pins(drawn(wldrv_cell(), tmp_path), array, DATA) == []


@pytest.mark.parametrize("name", ["RWL[0]", "WWL[7]", "RWL[15]"])
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_wldrv_pin_one_grid_step_off_fails(array, tmp_path, name, step):
    problems = geometry.wldrv_pins(drawn(wldrv_cell({name: step}), tmp_path), array, DATA)
    assert len(problems) == 1 and name in problems[0]


def test_wldrv_metal_short_of_the_edge_fails(array, tmp_path):
    problems = geometry.wldrv_pins(drawn(wldrv_cell(short=0.01), tmp_path), array, DATA)
    assert len(problems) == 32
    assert all("no m3 at its right edge" in line for line in problems)


# =============================================================================
# Missing and garbled input
# =============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        geometry.Drawn(tmp_path / "absent.gds", "rf_colend")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rf_colend.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(DesignError):
        geometry.Drawn(path, "rf_colend")


def test_missing_cell_fails(tmp_path):
    path = colend_cell().write(tmp_path)
    with pytest.raises(DesignError, match="no cell rf_wldrv"):
        geometry.Drawn(path, "rf_wldrv")


def test_missing_label_fails(array, tmp_path):
    cell = colend_cell()
    shapes = cell.cell.shapes(cell.layer(69, 5))
    for shape in list(shapes.each()):
        if shape.text.string == "RBL":
            shapes.erase(shape)
    with pytest.raises(DesignError, match="no label RBL"):
        geometry.colend_pins(drawn(cell, tmp_path), array, DATA)


def test_label_twice_fails(array, tmp_path):
    cell = colend_cell()
    cell.label("WBL", 0.28, 1.0, "m2")
    with pytest.raises(DesignError, match="label WBL appears 2 times"):
        geometry.colend_pins(drawn(cell, tmp_path), array, DATA)


def test_missing_abutment_box_fails(array, tmp_path):
    cell = colend_cell()
    cell.cell.shapes(cell.layer(235, 4)).clear()
    with pytest.raises(DesignError, match="0 boundary boxes"):
        geometry.colend_pins(drawn(cell, tmp_path), array, DATA)


def test_check_names_the_first_problems(tmp_path):
    array_cell().write(tmp_path)
    colend_cell({"WBL": 0.005}).write(tmp_path)
    wldrv_cell().write(tmp_path)
    with pytest.raises(DesignError, match=r"rf_colend WBL .* and 12 more"):
        geometry.check(tmp_path, DATA)
