# =============================================================================
# test_netlist.py  rendered pair cell and array netlists
# =============================================================================

import re
from pathlib import Path

import pytest

from conftest import DESIGN, REPO
from gosport import netlist
from gosport.design import DesignError, load

PAIR_PORTS = "WBL WBLB RBL WWL0 WWL1 RWL0 RWL1 VPWR VGND".split()
BODY       = {"nfet": "VGND", "pfet": "VPWR"}


def logical_lines(text):
    """SPICE lines with + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_ports(text, cell):
    for line in logical_lines(text):
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            return fields[2:]
    raise AssertionError(f"no .subckt {cell}")


def instances(text):
    return [line.split() for line in logical_lines(text) if line[0] in "Xx"]


@pytest.fixture
def rendered(tmp_path):
    design = load(DESIGN)
    pair, array, *_ = netlist.render(design, DESIGN, tmp_path)
    return design, open(pair).read(), open(array).read()


# =============================================================================
# Pair cell
# =============================================================================

def test_pair_devices_match_design(rendered):
    design, pair, _ = rendered
    devices = {fields[0][1:]: fields for fields in instances(pair)}
    assert sorted(devices) == sorted(design["devices"])

    for name, expected in design["devices"].items():
        fields = devices[name]
        assert len(fields) == 8, fields
        body, model = fields[4], fields[5]
        sizes = dict(field.split("=") for field in fields[6:])
        assert model == f"sky130_fd_pr__{expected['type']}_01v8"
        assert body == BODY[expected["type"]]
        assert float(sizes["w"]) == expected["w"]
        assert float(sizes["l"]) == expected["l"]


def test_pair_ports(rendered):
    _, pair, _ = rendered
    assert subckt_ports(pair, "rf_pair") == PAIR_PORTS


def test_no_multiplier(rendered):
    _, pair, array = rendered
    for text in (pair, array):
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


# =============================================================================
# Array
# =============================================================================

def test_array_ports(rendered):
    _, _, array = rendered
    expected = []
    for bus in ("WBL", "WBLB", "RBL", "WWL", "RWL"):
        expected += [f"{bus}[{index}]" for index in range(15, -1, -1)]
    expected += ["VPWR", "VGND"]
    assert subckt_ports(array, "rf16x16_array") == expected


def test_array_tiles(rendered):
    _, _, array = rendered
    tiles = instances(array)
    assert len(tiles) == 8 * 16
    assert all(fields[-1] == "rf_pair" for fields in tiles)

    seen = set()
    for fields in tiles:
        match = re.fullmatch(r"Xr(\d+)c(\d+)", fields[0])
        row, column = int(match[1]), int(match[2])
        seen.add((row, column))
        assert fields[1:-1] == [
            f"WBL[{column}]", f"WBLB[{column}]", f"RBL[{column}]",
            f"WWL[{2 * row}]", f"WWL[{2 * row + 1}]",
            f"RWL[{2 * row}]", f"RWL[{2 * row + 1}]", "VPWR", "VGND"]
    assert seen == {(row, column) for row in range(8) for column in range(16)}


# =============================================================================
# Committed cells and design changes
# =============================================================================

def test_committed_cells_match_render(tmp_path):
    written = netlist.render(load(DESIGN), DESIGN, tmp_path)
    for path in written:
        name = Path(path).name
        committed = REPO / "cells" / name
        assert committed.read_bytes() == open(path, "rb").read(), name


def test_committed_wide_tile_matches_render(tmp_path):
    wide = REPO / "designs" / "rf_pair_wide.json"
    written = netlist.render(load(wide), wide, tmp_path, "rf_pair_wide")
    assert [Path(path).name for path in written] == ["rf_pair_wide.spice"]
    committed = REPO / "cells" / "rf_pair_wide.spice"
    assert committed.read_bytes() == open(written[0], "rb").read()


def test_changed_width_rendered(tmp_path, write_design):
    def change(data):
        data["tile"]["nfet_row"] = 0.455
        data["devices"]["n3"]["w"] = 0.455
    path = write_design(change)
    pair, *_ = netlist.render(load(path), path, tmp_path / "cells")
    lines = [line for line in open(pair) if line.startswith("Xn3 ")]
    assert lines == [
        "Xn3 RBL RWL1 rd1 VGND sky130_fd_pr__nfet_01v8 w=0.455 l=0.15\n"]


# =============================================================================
# Finger plans
# =============================================================================

def fold(names, width, fingers):
    def change(data):
        for name in names:
            data["devices"][name]["w"] = width
            data["devices"][name]["fingers"] = fingers
    return change


def render_plan(tmp_path, write_design, *changes):
    def change(data):
        for step in changes:
            step(data)
    path = write_design(change)
    pair, *_ = netlist.render(load(path), path, tmp_path / "cells")
    return open(pair).read()


def lines_of(text, *names):
    """Instance lines of the named devices and their fingers, in file order."""
    pattern = re.compile(rf"X({'|'.join(names)})(_\d+)? ")
    return [line for line in logical_lines(text) if pattern.match(line)]


def test_read_stacks_fold_apart(tmp_path, write_design):
    text = render_plan(tmp_path, write_design, fold(["n1", "n2", "n3", "n4"], 0.84, 2))
    model = "VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert lines_of(text, "n1", "n2", "n3", "n4") == [
        f"Xn1_0 RBL RWL0 rd0_0 {model}", f"Xn1_1 RBL RWL0 rd0_1 {model}",
        f"Xn2_0 rd0_0 x VGND {model}",   f"Xn2_1 rd0_1 x VGND {model}",
        f"Xn3_0 RBL RWL1 rd1_0 {model}", f"Xn3_1 RBL RWL1 rd1_1 {model}",
        f"Xn4_0 rd1_0 x VGND {model}",   f"Xn4_1 rd1_1 x VGND {model}"]
    assert not re.search(r"\brd[01]\b", text)


def test_andnor_networks_fold_apart(tmp_path, write_design):
    text = render_plan(tmp_path, write_design,
                       fold(["g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8"], 0.84, 2))
    p_model = "VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
    n_model = "VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert lines_of(text, "g1", "g2", "g3", "g4") == [
        f"Xg1_0 xp_0 q0 VPWR {p_model}",   f"Xg1_1 xp_1 q0 VPWR {p_model}",
        f"Xg2_0 xp_0 RWL0 VPWR {p_model}", f"Xg2_1 xp_1 RWL0 VPWR {p_model}",
        f"Xg3_0 x q1 xp_0 {p_model}",      f"Xg3_1 x q1 xp_1 {p_model}",
        f"Xg4_0 x RWL1 xp_0 {p_model}",    f"Xg4_1 x RWL1 xp_1 {p_model}"]
    assert lines_of(text, "g5", "g6", "g7", "g8") == [
        f"Xg5_0 x q0 xn0_0 {n_model}",     f"Xg5_1 x q0 xn0_1 {n_model}",
        f"Xg6_0 xn0_0 RWL0 VGND {n_model}", f"Xg6_1 xn0_1 RWL0 VGND {n_model}",
        f"Xg7_0 x q1 xn1_0 {n_model}",     f"Xg7_1 x q1 xn1_1 {n_model}",
        f"Xg8_0 xn1_0 RWL1 VGND {n_model}", f"Xg8_1 xn1_1 RWL1 VGND {n_model}"]
    assert not re.search(r"\b(xp|xn0|xn1)\b", text)


def test_p1_fingers_in_parallel(tmp_path, write_design):
    text = render_plan(tmp_path, write_design, fold(["n1", "n2", "n3", "n4"], 0.84, 2),
                       fold(["p1"], 1.26, 3))
    model = "VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
    assert lines_of(text, "p1") == [f"Xp1_{i} RBL x VPWR {model}" for i in range(3)]


@pytest.mark.parametrize("width, fingers, finger", [(1.26, 3, "0.42"), (1.68, 4, "0.42"),
                                                    (0.91, 2, "0.455")])
def test_finger_width_printed_clean(tmp_path, write_design, width, fingers, finger):
    def taller_row(data):
        data["tile"]["nfet_row"] = 0.455
    text = render_plan(tmp_path, write_design, taller_row,
                       fold(["n1", "n2", "n3", "n4"], width, fingers))
    lines = lines_of(text, "n1", "n2", "n3", "n4")
    assert len(lines) == 4 * fingers
    assert {line.split()[6] for line in lines} == {f"w={finger}"}


def test_folded_pair_keeps_ports_and_takes_no_multiplier(tmp_path, write_design):
    text = render_plan(tmp_path, write_design,
                       fold(["g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8"], 0.84, 2),
                       fold(["n1", "n2", "n3", "n4"], 0.84, 2), fold(["p1"], 0.84, 2))
    assert subckt_ports(text, "rf_pair") == PAIR_PORTS
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert len(instances(text)) == 12 + 8 * 2 + 2 + 4 * 2


def test_one_finger_design_keeps_committed_devices(tmp_path):
    pair, *_ = netlist.render(load(DESIGN), DESIGN, tmp_path)
    committed = (REPO / "cells" / "rf_pair.spice").read_text()
    assert instances(open(pair).read()) == instances(committed)
    assert len(instances(committed)) == 25


def test_design_without_fingers_refused(tmp_path, design_data):
    del design_data["devices"]["n1"]["fingers"]
    with pytest.raises(DesignError, match=r"rf_pair\.spice\.j2: .*fingers"):
        netlist.render(design_data, DESIGN, tmp_path)
    assert list(tmp_path.iterdir()) == []
