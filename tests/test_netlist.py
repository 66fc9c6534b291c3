# =============================================================================
# test_netlist.py  rendered pair cell and array netlists
# =============================================================================

import re
from pathlib import Path

import pytest

from conftest import DESIGN, REPO
from gosport import netlist
from gosport.design import load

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
    pair, array = netlist.render(design, DESIGN, tmp_path)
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


def test_changed_width_rendered(tmp_path, write_design):
    def change(data):
        data["devices"]["n3"]["w"] = 0.84
    path = write_design(change)
    pair, _ = netlist.render(load(path), path, tmp_path / "cells")
    lines = [line for line in open(pair) if line.startswith("Xn3 ")]
    assert lines == [
        "Xn3 RBL RWL1 rd1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"]
