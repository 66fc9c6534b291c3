# =============================================================================
# test_colend.py  column end: schematic, pin places and the width check
# =============================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import DESIGN, REPO
from gosport import colend, layout, netlist, periphery, tile
from gosport.design import DesignError, load

WIDE  = REPO / "designs" / "rf_pair_wide.json"
PORTS = "D WBL WBLB RBL Q ANY ANYB VPWR VGND".split()
LABEL = {"m2": (69, 5), "m3": (70, 5)}

# Own devices: drain, gate, source, body, dataout stage or keeper, fet
OWN = {
    "inv1p": ("RBLB", "RBL", "VPWR", "VPWR", "inv1", "pfet"),
    "inv1n": ("RBLB", "RBL", "VGND", "VGND", "inv1", "nfet"),
    "inv2p": ("Q", "RBLB", "VPWR", "VPWR", "inv2", "pfet"),
    "inv2n": ("Q", "RBLB", "VGND", "VGND", "inv2", "nfet"),
    "kp":    ("kpm", "RBLB", "VPWR", "VPWR", "keeper", "pfet"),
    "kpe":   ("RBL", "ANY", "kpm", "VPWR", "keeper", "pfet"),
    "kne":   ("RBL", "ANYB", "knm", "VGND", "keeper", "nfet"),
    "kn":    ("knm", "RBLB", "VGND", "VGND", "keeper", "nfet"),
}


@pytest.fixture
def only_colend(monkeypatch):
    """Render and draw the column end as the one leaf, the others being stubs."""
    monkeypatch.setattr(netlist, "LEAVES", (colend,))
    monkeypatch.setattr(layout, "LEAVES", (colend,))


def rendered(design_path, out):
    written = netlist.render(load(design_path), design_path, out)
    path = next(path for path in written if Path(path).name == "rf_colend.spice")
    return Path(path).read_text()


def cards(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*"]


def size(design, stage, kind):
    periphery_data = design["periphery"]
    entry = periphery_data["keeper"] if stage == "keeper" else periphery_data["dataout"][stage]
    return entry[kind]


# =============================================================================
# Schematic
# =============================================================================

def test_schematic_ports_and_devices(tmp_path, only_colend):
    design = load(DESIGN)
    text = rendered(DESIGN, tmp_path)
    lines = cards(text)
    assert lines[0] == [".subckt", "rf_colend"] + PORTS
    assert lines[-1] == [".ends", "rf_colend"]

    fets = {fields[0][1:]: fields for fields in lines if fields[0].startswith("X") and
            len(fields) > 5 and fields[5].startswith("sky130_fd_pr__")}
    assert sorted(fets) == sorted(OWN)
    for name, (d, g, s, b, stage, kind) in OWN.items():
        fields = fets[name]
        assert fields[1:6] == [d, g, s, b, f"sky130_fd_pr__{kind}_01v8"]
        sizes = dict(field.split("=") for field in fields[6:])
        assert float(sizes["w"]) == size(design, stage, kind)["w"]
        assert float(sizes["l"]) == size(design, stage, kind)["l"]

    kit = {fields[0]: fields[1:] for fields in lines if fields[-1].startswith("sky130_fd_sc_hd__")}
    writer = design["periphery"]["write_driver"]
    assert kit["Xwbl"] == ["D", "VGND", "VGND", "VPWR", "VPWR", "WBL", writer]
    assert kit["Xwblb"] == ["D", "VGND", "VGND", "VPWR", "VPWR", "WBLB",
                            periphery.inverse(writer)]
    assert "m=" not in text


def test_committed_schematic_matches_render(tmp_path, only_colend):
    assert rendered(DESIGN, tmp_path) == (REPO / "cells" / "rf_colend.spice").read_text()


def test_folded_keeper_keeps_its_stacks_apart(tmp_path, only_colend, write_design):
    def change(data):
        data["periphery"]["keeper"]["nfet"]["w"] = 1.0
    text = rendered(write_design(change), tmp_path)
    fets = {fields[0][1:]: fields[1:4] for fields in cards(text) if fields[0][:2] == "Xk"}
    assert fets["kn_0"] == ["knm_0", "RBLB", "VGND"]
    assert fets["kne_0"] == ["RBL", "ANYB", "knm_0"]
    assert fets["kn_1"] == ["knm_1", "RBLB", "VGND"]
    assert fets["kne_1"] == ["RBL", "ANYB", "knm_1"]
    assert "w=0.5" in " ".join(line for line in text.splitlines() if line.startswith("Xkn_1"))


# =============================================================================
# Pin places
# =============================================================================

def expected_lines(design):
    placed = tile.place(design)
    rbl = next(node for node in placed.nodes if node["name"] == "RBL")
    return {"wbl": placed.storage["sc0"] / 1000, "wblb": placed.storage["sc4"] / 1000,
            "rbl": rbl["x"] / 1000}


@pytest.mark.parametrize("path", [DESIGN, WIDE], ids=["rf16x16", "wide_tile"])
def test_bit_lines_follow_the_tile_plan(path):
    design = load(path)
    values = dict(line.split(maxsplit=2)[1:] for line in colend.tcl(design))
    for key, x in expected_lines(design).items():
        assert float(values[f"colend(col,{key})"]) == pytest.approx(x), key


def test_drawn_pins_and_extent(tmp_path, only_colend):
    design = load(DESIGN)
    layout.run(design, DESIGN, tmp_path / "build")
    gds = db.Layout()
    gds.read(str(tmp_path / "build" / "gds" / "rf_colend.gds"))
    cell = gds.cell("rf_colend")

    labels = {}
    for layer, (number, datatype) in LABEL.items():
        for shape in cell.shapes(gds.layer(number, datatype)).each():
            if shape.is_text():
                labels[shape.text_string] = (layer, shape.dtext.x, shape.dtext.y)
    height = 2 * periphery.ROW
    for port, x in expected_lines(design).items():
        layer, label_x, label_y = labels[port.upper()]
        assert layer == "m2"
        assert label_x == pytest.approx(x)
        assert label_y == pytest.approx(height - 0.07)
    places = colend.pin_places(design)
    for port in ("D", "Q"):
        assert labels[port] == pytest.approx(("m2", places[port], 0.07))
    for port in ("ANY", "ANYB"):
        assert labels[port][0] == "m3"
        assert labels[port][2] == pytest.approx(periphery.STRAP_Y[port])

    width = tile.area(design)["tile_width_um"]
    box = cell.dbbox()
    extent = periphery.row_extent(width, 2)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(tuple(extent))


# =============================================================================
# Width check
# =============================================================================

def changed(design_data, change):
    data = copy.deepcopy(design_data)
    change(data["periphery"])
    return data


def keeper_length(value):
    def change(periphery_data):
        for kind in ("nfet", "pfet"):
            periphery_data["keeper"][kind]["l"] = value
    return change


def inverter(stage, kind, width):
    def change(periphery_data):
        periphery_data["dataout"][stage][kind]["w"] = width
    return change


TILE = 5.26


def test_design_fits(design_data):
    assert colend.check(design_data, TILE) <= TILE


def test_keeper_just_inside_and_just_past(design_data):
    assert colend.check(changed(design_data, keeper_length(0.71)), TILE) <= TILE
    with pytest.raises(DesignError, match="keeper"):
        colend.check(changed(design_data, keeper_length(0.715)), TILE)


def test_inverter_just_inside_and_just_past_the_tile(design_data):
    # inv2's p fingers of 0.84 um: four fit beside the keeper, five do not
    wide = lambda count: inverter("inv2", "pfet", round(0.84 * count, 2))
    assert colend.check(changed(design_data, wide(4)), TILE) <= TILE
    with pytest.raises(DesignError, match="inv2"):
        colend.check(changed(design_data, wide(5)), TILE)


@pytest.mark.parametrize("stage, kind, inside, past",
                         [("inv1", "nfet", 0.64, 0.645), ("inv2", "pfet", 0.84, 0.845)])
def test_finger_just_inside_and_just_past_the_row(design_data, stage, kind, inside, past):
    assert colend.check(changed(design_data, inverter(stage, kind, inside)), TILE) <= TILE
    with pytest.raises(DesignError, match=f"dataout {stage} {kind}"):
        colend.check(changed(design_data, inverter(stage, kind, past)), TILE)


def test_no_keeper_refused(design_data):
    data = changed(design_data, lambda periphery_data: periphery_data.pop("keeper"))
    with pytest.raises(DesignError, match="no keeper"):
        colend.check(data, TILE)


def test_static_keeper_refused(design_data):
    def change(periphery_data):
        keeper = periphery_data["keeper"]
        keeper["kind"] = "static"
        del keeper["enable_or"], keeper["enable_nor"]
    with pytest.raises(DesignError, match="not gated"):
        colend.check(changed(design_data, change), TILE)
    with pytest.raises(DesignError, match="not gated"):
        colend.ports(changed(design_data, change))


def test_garbled_dataout_refused(design_data):
    data = changed(design_data, lambda periphery_data: periphery_data["dataout"].pop("inv2"))
    with pytest.raises(DesignError, match="inv2"):
        colend.check(data, TILE)


def test_missing_kit_refused(design_data, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DesignError, match="missing"):
        colend.tcl(design_data)
