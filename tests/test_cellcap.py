# =============================================================================
# test_cellcap.py  pair tile extraction and its committed figures
# =============================================================================

import copy
import json
import os
import re
import shutil
from collections import namedtuple

import pytest

from conftest import DESIGN, REPO, assert_refused, gosport, python_only
from gosport import bench, cellcap, layout
from gosport.cellcap import FULL, NARROW, SHORT, SMALL, SPANS, Place
from gosport.design import DEVICES, DesignError
from gosport.netlist import PAIR

CASES     = REPO / "tests" / "cases" / "cellcap"
COMMITTED = REPO / "designs" / "cellcap.json"
PORTS     = ["WBL", "WBLB", "RBL", "WWL0", "WWL1", "RWL0", "RWL1", "VPWR", "VGND"]
INTERNAL  = ["q0", "qb0", "q1", "qb1", "xp", "x", "xn0", "xn1", "rd0", "rd1"]
SIDES     = set(cellcap.SIDES.values())

Extraction = namedtuple("Extraction", "texts output schematic tile devices names")


def run(arguments, environment=None):
    return gosport(["cellcap", *arguments], environment)


def extract(design, out):
    result = run([str(design), "-o", str(out)])
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(out)]
    return json.loads(out.read_text(encoding="utf-8"))


def work_folders():
    return set((REPO / "build").glob(".cellcap-*"))


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def parse(text):
    return cellcap.parse_netlist(text, "case", cellcap.EXTRACTED_KEYS)


def summary(text):
    schematic = cellcap.read_schematic(cellcap.SCHEMATIC)
    extracted = parse(text)
    devices, names = cellcap.map_devices(schematic, extracted)
    tile = {"width": 5.94, "height": 5.78}
    return cellcap.summarise(schematic, extracted, devices, names, tile,
                             "designs/rf16x16.json")


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    return extract(DESIGN, tmp_path_factory.mktemp("fresh") / "cellcap.json")


@pytest.fixture
def sample():
    return summary(case("tile.spice"))


@pytest.fixture(scope="module")
def extraction():
    """Netlists and log of one Magic run of the tile and its blocks."""
    design = json.loads(DESIGN.read_text(encoding="utf-8"))
    magic, magicrc = layout.tools()
    here = os.getcwd()
    os.chdir(REPO)
    try:
        texts, output = cellcap._extract(design, "designs/rf16x16.json", magic, magicrc)
        schematic = cellcap._schematic(design, "designs/rf16x16.json")
    finally:
        os.chdir(here)
    tile = parse(texts[PAIR])
    devices, names = cellcap.map_devices(schematic, tile)
    return Extraction(texts, output, schematic, tile, devices, names)


@pytest.fixture(scope="module")
def blocks(extraction):
    return {span: cellcap.read_block(extraction.texts[cellcap.block_name(span)], span,
                                     extraction.tile, extraction.names)
            for span in SPANS}


@pytest.fixture(scope="module")
def alone(extraction):
    """The record of the tile extracted on its own, as before the blocks."""
    return cellcap.summarise(extraction.schematic, extraction.tile, extraction.devices,
                             extraction.names, {"width": 5.26, "height": 5.44},
                             "designs/rf16x16.json")


# =============================================================================
# Extraction of the design
# =============================================================================

def test_committed_file_matches_a_fresh_extraction(fresh):
    committed = json.loads(COMMITTED.read_text(encoding="utf-8"))
    assert cellcap.differences(committed, fresh) == []


def test_committed_rbl_couples_to_the_next_columns_wbl(alone):
    committed = json.loads(COMMITTED.read_text(encoding="utf-8"))
    neighbour = committed.get("neighbour_ff", {}).get("RBL", {})
    assert neighbour.get("east.WBL", 0.0) > 0.0
    assert committed["wire_ff"]["RBL"] > alone["wire_ff"]["RBL"]


def test_committed_file_passes_the_record_check():
    committed = json.loads(COMMITTED.read_text(encoding="utf-8"))
    cellcap.check(committed, "designs/cellcap.json")
    assert committed["extraction"] == "middle tile of a 3 x 3 block"


def test_every_device_and_net_is_named(fresh):
    assert fresh["generator"] == "gosport cellcap designs/rf16x16.json"
    assert fresh["design"] == "designs/rf16x16.json"
    assert list(fresh["devices"]) == list(DEVICES)
    assert list(fresh["wire_ff"]) == PORTS + INTERNAL
    assert list(fresh["coupling_ff"]) == PORTS + INTERNAL
    assert list(fresh["neighbour_ff"]) == PORTS + INTERNAL
    assert list(fresh["diffusion"]) == PORTS + INTERNAL
    for name, device in fresh["devices"].items():
        assert device["type"] == DEVICES[name]
        assert {device["d"], device["s"]} <= set(PORTS + INTERNAL)


def test_neighbour_section_sums_into_wire(fresh):
    assert fresh["format"] == 2
    assert fresh["extraction"] == "middle tile of a 3 x 3 block"
    for net, wire in fresh["wire_ff"].items():
        total = (sum(fresh["coupling_ff"][net].values())
                 + sum(fresh["neighbour_ff"][net].values()))
        assert wire == pytest.approx(total, abs=1e-3)
        for key in fresh["neighbour_ff"][net]:
            side, name = key.split(".")
            assert side in SIDES and name in PORTS + INTERNAL
    assert fresh["neighbour_ff"]["RBL"]["east.WBL"] > 0.3
    assert fresh["neighbour_ff"]["WBL"]["west.RBL"] == pytest.approx(
        fresh["neighbour_ff"]["RBL"]["east.WBL"], abs=1e-3)
    cellcap.check(fresh, "fresh")


def test_in_tile_coupling_stays_readable_by_the_bench(fresh):
    capacitors = bench.pair_capacitors(fresh, set(PORTS + INTERNAL))
    assert {capacitor["first"] for capacitor in capacitors} <= set(PORTS + INTERNAL) | {"0"}


def test_own_nets_come_straight_from_the_middle_tile(fresh, blocks):
    mine, other = Place(1, 1, "q0"), Place(1, 1, "qb0")
    assert fresh["coupling_ff"]["q0"]["qb0"] == round(blocks[FULL][(mine, other)], 4)
    east = Place(1, 2, "q0")
    assert fresh["neighbour_ff"]["q0"]["east.q0"] == round(blocks[FULL][(mine, east)], 4)


def test_shared_lines_shrink_to_one_tile(fresh, alone):
    # the tile alone holds both halves of its edge ground rails
    assert fresh["wire_ff"]["VGND"] < alone["wire_ff"]["VGND"]
    assert fresh["wire_ff"]["RBL"] > alone["wire_ff"]["RBL"]
    assert fresh["wire_ff"]["WBL"] > alone["wire_ff"]["WBL"]


@pytest.mark.xfail(strict=True, reason="a folded stack's fingers are interchangeable, so the "
                   "extracted devices map onto the schematic in more than one way and "
                   "cellcap refuses the design")
def test_wide_read_stack_enlarges_the_rbl_diffusion(fresh, write_design, tmp_path):
    def widen(data):
        for name in ("n1", "n2", "n3", "n4"):
            data["devices"][name].update(w=0.84, fingers=2)

    wide = extract(write_design(widen), tmp_path / "wide.json")
    narrow_rbl, wide_rbl = fresh["diffusion"]["RBL"], wide["diffusion"]["RBL"]
    assert wide_rbl["nfet"]["area_um2"] > narrow_rbl["nfet"]["area_um2"]
    assert wide_rbl["nfet"]["width_um"] == pytest.approx(1.68)
    assert wide_rbl["pfet"] == narrow_rbl["pfet"]
    assert wide["devices"]["n1_0"]["w"] == pytest.approx(0.42)


# =============================================================================
# Stale comparison
# =============================================================================

def test_equal_results_give_no_difference(sample):
    assert cellcap.differences(sample, copy.deepcopy(sample)) == []


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_one_capacitance_differs(sample, step):
    changed = copy.deepcopy(sample)
    changed["wire_ff"]["RBL"] += step
    assert len(cellcap.differences(sample, changed)) == 1
    assert len(cellcap.differences(changed, sample)) == 1
    assert cellcap.differences(sample, changed)[0].startswith("wire_ff.RBL: ")


def test_one_device_geometry_differs(sample):
    changed = copy.deepcopy(sample)
    changed["devices"]["n1"]["ad"] = 0.2
    assert cellcap.differences(sample, changed) == [
        "devices.n1.ad: 0.1344 committed, 0.2 fresh"]


def test_one_net_missing(sample):
    changed = copy.deepcopy(sample)
    del changed["diffusion"]["rd1"]
    assert cellcap.differences(sample, changed) == [
        "diffusion.rd1: only in the committed file"]
    assert cellcap.differences(changed, sample) == [
        "diffusion.rd1: only in the fresh extraction"]


@pytest.mark.parametrize("step, count", [(0.9e-4, 0), (1.1e-4, 1)])
def test_tolerance_of_numbers(sample, step, count):
    changed = copy.deepcopy(sample)
    changed["coupling_ff"]["RBL"]["VPWR"] += step
    assert len(cellcap.differences(sample, changed)) == count
    assert len(cellcap.differences(changed, sample)) == count


def test_text_and_type_differences(sample):
    changed = copy.deepcopy(sample)
    changed["design"] = "designs/other.json"
    changed["format"] = "1"
    assert len(cellcap.differences(sample, changed)) == 2


# =============================================================================
# Parser and mapping
# =============================================================================

def test_schematic_has_every_device():
    schematic = cellcap.read_schematic(cellcap.SCHEMATIC)
    assert schematic.ports == PORTS
    assert [device.name[1:] for device in schematic.devices] == list(DEVICES)


def test_case_maps_onto_the_schematic(sample):
    assert sample["devices"]["p1"] == {
        "type": "pfet", "w": 0.42, "l": 0.15, "d": "RBL", "g": "x", "s": "VPWR",
        "ad": 0.1344, "as": 0.0735, "pd": 1.48, "ps": 0.77}
    assert sample["devices"]["n4"]["d"] == "rd1"
    assert sample["diffusion"]["RBL"] == {
        "nfet": {"area_um2": 0.2688, "perimeter_um": 2.96, "width_um": 0.84},
        "pfet": {"area_um2": 0.1344, "perimeter_um": 1.48, "width_um": 0.42}}


def test_wire_capacitance_sums_every_capacitor_of_the_net(sample):
    total = 0.0
    for line in case("tile.spice").splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("C") and "RBL" in words[1:3]:
            total += float(words[3].rstrip("f"))
    assert total > 1.0
    assert sample["wire_ff"]["RBL"] == pytest.approx(total, abs=1e-4)
    assert sum(sample["coupling_ff"]["RBL"].values()) == pytest.approx(total, abs=1e-3)
    assert sample["coupling_ff"]["VPWR"]["RBL"] == sample["coupling_ff"]["RBL"]["VPWR"]


def test_garbled_line_is_refused():
    with pytest.raises(DesignError, match=r"line 18 does not parse: X13 RBL"):
        parse(case("garbled.spice"))


def test_missing_device_is_refused():
    schematic = cellcap.read_schematic(cellcap.SCHEMATIC)
    with pytest.raises(DesignError, match="has 24 devices, the schematic 25"):
        cellcap.map_devices(schematic, parse(case("missing_device.spice")))


def test_wrong_gate_is_refused():
    schematic = cellcap.read_schematic(cellcap.SCHEMATIC)
    with pytest.raises(DesignError, match="do not map onto cells/rf_pair.spice"):
        cellcap.map_devices(schematic, parse(case("swapped_gate.spice")))


EDITS = {
    "capacitor unit": (("C25 RBL RWL1 0.07551f", "C25 RBL RWL1 0.07551x"), "does not parse"),
    "capacitor sign": (("C25 RBL RWL1 0.07551f", "C25 RBL RWL1 -0.07551f"), "does not parse"),
    "extra key":      (("w=0.42 l=0.15\nX1 ", "w=0.42 l=0.15 m=2\nX1 "), "does not parse"),
    "missing key":    ((" ad=0.1722 pd=1.66 as=0.1113 ps=0.95 w=0.42 l=0.15\nX1 ",
                        " ad=0.1722 pd=1.66 as=0.1113 w=0.42 l=0.15\nX1 "), "does not parse"),
    "other model":    (("VPWR sky130_fd_pr__pfet_01v8 ad=0.1722",
                        "VPWR nokit_pfet ad=0.1722"), "does not parse"),
    "resistor":       ((".ends", "R1 RBL VGND 10\n.ends"), "does not parse"),
    "repeated name":  (("C25 RBL", "C14 RBL"), "repeats C14"),
    "no ends":        ((".ends", ""), "ends before .ends"),
    "outside":        ((".subckt", "C0 RBL VGND 0.1f\n.subckt"), "outside the subcircuit"),
    "other cell":     ((".subckt rf_pair", ".subckt rf_other"), "not rf_pair"),
}


@pytest.mark.parametrize("edit", list(EDITS))
def test_bad_line_is_refused(edit):
    (old, new), word = EDITS[edit]
    text = case("tile.spice")
    assert old in text
    with pytest.raises(DesignError, match=word):
        parse(text.replace(old, new, 1))


def test_unlabelled_port_is_refused():
    text = case("tile.spice").replace(" RBL VGND VPWR", " VGND VPWR", 1)
    with pytest.raises(DesignError, match="lacks port RBL"):
        summary(text)


def test_capacitor_on_a_stray_net_is_refused():
    text = case("tile.spice").replace(".ends", "C200 RBL a_1_1# 0.1f\n.ends")
    with pytest.raises(DesignError, match="a_1_1# of capacitor C200"):
        summary(text)


def test_tile_from_the_magic_log():
    log = ["Extracting rf_pair into rf_pair.ext:",
           "gosport-cellcap: tile 0 0 1188 1156 0.004999999888241291"]
    tile = cellcap.tile_from_log(log)
    assert tile["width"] == pytest.approx(5.94, abs=1e-6)
    assert tile["height"] == pytest.approx(5.78, abs=1e-6)


@pytest.mark.parametrize("line", [None, "gosport-cellcap: tile 0.005",
                                  "gosport-cellcap: tile 0 0 1188 1156x 0.005",
                                  "gosport-cellcap: tile 0 0 0 1156 0.005"])
def test_tile_without_a_box_is_refused(line):
    log = ["Extracting rf_pair into rf_pair.ext:"] + ([line] if line else [])
    with pytest.raises(DesignError, match="abutment box"):
        cellcap.tile_from_log(log)


@pytest.mark.parametrize("key, size", [("w", 0.84), ("l", 0.3)])
def test_drawn_size_must_match_the_design(design_data, key, size):
    schematic = cellcap.read_schematic(cellcap.SCHEMATIC)
    devices, _ = cellcap.map_devices(schematic, parse(case("tile.spice")))
    cellcap.check_sizes(design_data, devices)
    design_data["devices"]["n1"][key] = size
    with pytest.raises(DesignError, match="device n1"):
        cellcap.check_sizes(design_data, devices)


# =============================================================================
# Per-tile share
# =============================================================================

def spans(full, short=0.0, narrow=0.0, small=0.0, pair=None):
    values = {FULL: full, SHORT: short, NARROW: narrow, SMALL: small}
    return {span: {pair: value, pair[::-1]: value} for span, value in values.items()}


def test_column_pair_cancels_the_line_ends():
    pair = (Place(None, 1, "RBL"), Place(None, 2, "WBL"))
    blocks = spans(3 * 0.47 + 0.2, short=2 * 0.47 + 0.2, narrow=5.0, small=5.0, pair=pair)
    value, step = cellcap.share(blocks, *pair)
    assert value == pytest.approx(0.47)
    assert cellcap.SIDES[step] == "east"


def test_row_pair_cancels_the_line_ends():
    pair = (Place(1, None, "WWL0"), Place(0, None, "WWL1"))
    blocks = spans(3 * 0.34 + 0.1, short=5.0, narrow=2 * 0.34 + 0.1, small=5.0, pair=pair)
    value, step = cellcap.share(blocks, *pair)
    assert value == pytest.approx(0.34)
    assert cellcap.SIDES[step] == "south"


def test_supply_pair_cancels_edges_and_corners():
    def block(columns, rows):
        return columns * rows * 1.43 + columns * 0.2 + rows * 0.3 + 0.05

    pair = (Place(None, None, "VPWR"), Place(None, None, "VGND"))
    blocks = spans(block(3, 3), block(3, 2), block(2, 3), block(2, 2), pair=pair)
    value, step = cellcap.share(blocks, *pair)
    assert value == pytest.approx(1.43)
    assert step == (0, 0)


@pytest.mark.parametrize("other, expected", [
    (Place(1, None, "RWL0"), (0.2, (0, 0))),
    (Place(2, None, "RWL0"), None),
    (Place(1, 2, "q0"), (0.2, (0, 1))),
    (Place(0, 2, "q0"), None),
    (Place(None, None, "VGND"), (0.1, (0, 0))),
])
def test_column_line_takes_partners_of_its_own_row_only(other, expected):
    pair = (Place(None, 1, "RBL"), other)
    found = cellcap.share(spans(0.2, short=0.1, pair=pair), *pair)
    if expected is None:
        assert found is None
    else:
        assert found[0] == pytest.approx(expected[0])
        assert found[1] == expected[1]


@pytest.mark.parametrize("other, step", [(Place(2, 2, "q0"), (1, 1)),
                                         (Place(0, 0, "x"), (-1, -1)),
                                         (Place(None, 0, "RBL"), (0, -1)),
                                         (Place(1, 1, "q0"), (0, 0))])
def test_own_net_sees_every_neighbour(other, step):
    pair = (Place(1, 1, "x"), other)
    value, found = cellcap.share(spans(0.01, short=0.5, narrow=0.5, small=0.5, pair=pair), *pair)
    assert value == pytest.approx(0.01)
    assert found == step


def test_share_below_zero_is_refused(extraction, blocks):
    changed = copy.deepcopy(blocks)
    pair = (Place(None, 1, "RBL"), Place(None, 2, "WBL"))
    for key in (pair, pair[::-1]):
        changed[SHORT][key] += 1.0
    with pytest.raises(DesignError, match="do not difference cleanly"):
        cellcap.surroundings(changed, PORTS + INTERNAL)


def test_partner_outside_the_schematic_is_refused(blocks):
    with pytest.raises(DesignError, match="x of tile r1c0 is no net of the pair schematic"):
        cellcap.surroundings(blocks, [net for net in PORTS + INTERNAL if net != "x"])


# =============================================================================
# Blocks
# =============================================================================

def read(extraction, text, span=FULL):
    return cellcap.read_block(text, span, extraction.tile, extraction.names)


def full_text(extraction):
    return extraction.texts[cellcap.block_name(FULL)]


def edit_line(text, pattern, old, new):
    """Text with old replaced by new in the first line that matches pattern."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.search(pattern, line) and old in line:
            lines[index] = line.replace(old, new, 1)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no line matches {pattern}")


def test_every_block_is_read(blocks):
    assert set(blocks) == set(SPANS)
    rbl, wbl = Place(None, 1, "RBL"), Place(None, 2, "WBL")
    assert blocks[FULL][(rbl, wbl)] > blocks[SHORT][(rbl, wbl)] > 0.0


def test_block_without_its_middle_tile_is_refused(extraction):
    lines = [line for line in full_text(extraction).splitlines()
             if not (line.startswith("X") and "r1c1/a_" in line)]
    with pytest.raises(DesignError, match="tile r1c1 of rf_pair_3x3 has 0 devices, "
                                          "the pair tile 25"):
        read(extraction, "\n".join(lines) + "\n")


def test_tile_wired_unlike_the_pair_tile_is_refused(extraction):
    text = edit_line(full_text(extraction), r"^X(?=.*r1c1/a_)(?=.* r1c2/RWL0 )", "r1c2/RWL0", "r0c2/RWL0")
    with pytest.raises(DesignError, match="tile r1c1 of rf_pair_3x3 is wired unlike"):
        read(extraction, text)


def test_device_on_two_tiles_is_refused(extraction):
    text = edit_line(full_text(extraction), r"^X.*r1c1/a_.*r1c1/a_", "r1c1/a_", "r1c0/a_")
    with pytest.raises(DesignError, match="lies on 2 tiles' own nets"):
        read(extraction, text)


def test_split_line_is_refused(extraction):
    text = edit_line(full_text(extraction), r"^C", "r2c1/RBL", "r0c1/RBL")
    with pytest.raises(DesignError, match="RBL of column 1 is split"):
        read(extraction, text)


@pytest.mark.parametrize("line, word", [
    ("C9999 r1c1/a_1_1# VSUBS 0.1f", "on no net of a pair tile"),
    ("C9999 r3c1/a_114_80# VSUBS 0.1f", "outside the block"),
    ("C9999 r1c1/a_114_80# r1c1/a_114_80# 0.1f", "both ends on q0 of tile r1c1"),
    ("C9999 VGND VSUBS 0.1f", "net VGND of rf_pair_3x3"),
])
def test_stray_capacitor_in_a_block_is_refused(extraction, line, word):
    text = full_text(extraction).replace(".ends", f"{line}\n.ends")
    with pytest.raises(DesignError, match=word):
        read(extraction, text)


def test_block_of_another_size_is_refused(extraction):
    with pytest.raises(DesignError, match="rf_pair_3x3, not rf_pair_3x2"):
        read(extraction, full_text(extraction), SHORT)


def test_schematic_without_the_lines_of_a_block_is_refused(extraction, blocks):
    schematic = extraction.schematic._replace(ports=extraction.schematic.ports[:-1])
    with pytest.raises(DesignError, match="ports of cells/rf_pair.spice"):
        cellcap.summarise(schematic, extraction.tile, extraction.devices, extraction.names,
                          {"width": 5.26, "height": 5.44}, "designs/rf16x16.json", blocks)


# =============================================================================
# Placement of the tiles
# =============================================================================

def use_line(output, block, use):
    prefix = f"gosport-cellcap: use {block} {use} "
    return next(line for line in output if line.startswith(prefix))


def replaced(output, old, new):
    return [new if line == old else line for line in output]


def shifted(line, steps):
    words = line.split()
    boxes = [int(word) + step for word, step in zip(words[-4:], steps)]
    return " ".join(words[:-4] + [str(value) for value in boxes])


def test_placement_of_the_real_blocks_passes(extraction):
    cellcap.check_placement(extraction.output)


@pytest.mark.parametrize("steps", [(1, 0, 1, 0), (0, -1, 0, -1), (0, 0, 1, 0), (0, 0, 0, -1)])
def test_moved_or_resized_middle_tile_is_refused(extraction, steps):
    line = use_line(extraction.output, "rf_pair_3x3", "r1c1")
    output = replaced(extraction.output, line, shifted(line, steps))
    with pytest.raises(DesignError, match="tile r1c1 of rf_pair_3x3 is not rf_pair at "
                                          "column 1, row 1"):
        cellcap.check_placement(output)


def test_missing_middle_tile_is_refused(extraction):
    line = use_line(extraction.output, "rf_pair_3x3", "r1c1")
    output = [entry for entry in extraction.output if entry != line]
    with pytest.raises(DesignError, match="rf_pair_3x3 has no tile r1c1"):
        cellcap.check_placement(output)


@pytest.mark.parametrize("step", [1, -1])
def test_block_box_off_by_one_is_refused(extraction, step):
    line = next(entry for entry in extraction.output
                if entry.startswith("gosport-cellcap: block rf_pair_3x3 "))
    output = replaced(extraction.output, line, shifted(line, (0, 0, step, 0)))
    with pytest.raises(DesignError, match="rf_pair_3x3 is not 3 x 3 tiles"):
        cellcap.check_placement(output)


@pytest.mark.parametrize("edit, word", [
    (lambda line: line.replace(" rf_pair ", " rf_other "), "is rf_other, not rf_pair"),
    (lambda line: line.replace(" 1052 ", " 1052x ", 1), "no placement of a tile"),
    (lambda line: line + " 0", "no placement of a tile"),
])
def test_garbled_use_is_refused(extraction, edit, word):
    line = use_line(extraction.output, "rf_pair_3x3", "r1c1")
    with pytest.raises(DesignError, match=word):
        cellcap.check_placement(replaced(extraction.output, line, edit(line)))


def test_extra_or_repeated_use_is_refused(extraction):
    line = use_line(extraction.output, "rf_pair_3x3", "r1c1")
    with pytest.raises(DesignError, match="repeats tile r1c1"):
        cellcap.check_placement(extraction.output + [line])
    extra = line.replace(" r1c1 ", " r3c1 ")
    with pytest.raises(DesignError, match="extra cell r3c1"):
        cellcap.check_placement(extraction.output + [extra])


@pytest.mark.parametrize("prefix, new, word", [
    ("gosport-cellcap: extent ", "gosport-cellcap: extent 0 -34 1061", "no extent of rf_pair"),
    ("gosport-cellcap: tile ", "gosport-cellcap: tile 0 0 1052.5 1088 0.005", "off the internal grid"),
])
def test_garbled_tile_box_is_refused(extraction, prefix, new, word):
    output = [new if line.startswith(prefix) else line for line in extraction.output]
    with pytest.raises(DesignError, match=word):
        cellcap.check_placement(output)


def test_block_without_a_box_is_refused(extraction):
    output = [line for line in extraction.output
              if not line.startswith("gosport-cellcap: block rf_pair_2x2 ")]
    with pytest.raises(DesignError, match="no abutment box of rf_pair_2x2"):
        cellcap.check_placement(output)


# =============================================================================
# Record check
# =============================================================================

@pytest.mark.parametrize("key, value", [
    ("up.WBL", 0.47), ("eastWBL", 0.47), ("east.nokit", 0.47), ("east.", 0.47),
    ("east.WBL", "0.47"), ("east.WBL", -0.01), ("east.WBL", None), ("east.WBL", True),
])
def test_garbled_neighbour_entry_is_refused(fresh, key, value):
    changed = copy.deepcopy(fresh)
    row = changed["neighbour_ff"]["RBL"]
    total = row.pop("east.WBL")
    row[key] = value
    if isinstance(value, float) and value >= 0:
        changed["wire_ff"]["RBL"] += value - total
    with pytest.raises(DesignError, match=r"neighbour_ff\.RBL"):
        cellcap.check(changed, "case")


@pytest.mark.parametrize("change, word", [
    (lambda data: data.pop("neighbour_ff"), "neighbour_ff is not an object"),
    (lambda data: data["neighbour_ff"].pop("rd1"), "does not list the nets"),
    (lambda data: data["neighbour_ff"].update(RBL=[]), "neighbour_ff.RBL is not an object"),
    (lambda data: data.update(format=1), "format is 1"),
    (lambda data: data.update(extraction="tile alone"), "extraction is 'tile alone'"),
    (lambda data: data["coupling_ff"]["RBL"].update(x=0.3), "differs from coupling_ff.x.RBL"),
    (lambda data: data["coupling_ff"]["RBL"].update(RBL=0.3), "lists itself"),
    (lambda data: data["coupling_ff"]["RBL"].update(nokit=0.3), "is no net of the tile"),
    (lambda data: data["wire_ff"].update(RBL="1.39"), "is not a number"),
])
def test_garbled_record_is_refused(fresh, change, word):
    changed = copy.deepcopy(fresh)
    change(changed)
    with pytest.raises(DesignError, match=re.escape(word)):
        cellcap.check(changed, "case")


@pytest.mark.parametrize("scale, refused", [(0.9, False), (1.1, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_wire_must_be_the_sum_of_its_entries(fresh, scale, refused, sign):
    changed = copy.deepcopy(fresh)
    terms = (list(changed["coupling_ff"]["RBL"].values())
             + list(changed["neighbour_ff"]["RBL"].values()))
    slack = 0.5e-4 * (len(terms) + 1)
    changed["wire_ff"]["RBL"] = sum(terms) + sign * scale * slack
    if refused:
        with pytest.raises(DesignError, match="wire_ff.RBL .* is not the sum"):
            cellcap.check(changed, "case")
    else:
        cellcap.check(changed, "case")


# =============================================================================
# Command line
# =============================================================================

def refused(tmp_path, environment, word):
    out = tmp_path / "cellcap.json"
    before = work_folders()
    result = run(["designs/rf16x16.json", "-o", str(out)], environment)
    assert_refused(result, word)
    assert not out.exists()
    assert work_folders() == before


def test_without_magic(tmp_path):
    refused(tmp_path, python_only(tmp_path), "magic is not on PATH")


def test_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    refused(tmp_path, environment, "PDK_ROOT is not set")


def test_without_magicrc(tmp_path):
    refused(tmp_path, dict(os.environ, PDK_ROOT=str(tmp_path)), "sky130A.magicrc")


def test_extraction_that_writes_no_netlist(tmp_path):
    # The layout run goes to the real Magic, the extraction to a stub
    magic = shutil.which("magic")
    assert magic is not None
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / "magic"
    stub.write_text("#!/bin/sh\n"
                    'case "$*" in *extract.tcl*) exit 0 ;; esac\n'
                    f'exec "{magic}" "$@"\n')
    stub.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    refused(tmp_path, environment, "did not finish")


def test_output_folder_must_exist(tmp_path):
    out = tmp_path / "absent" / "cellcap.json"
    result = run(["designs/rf16x16.json", "-o", str(out)])
    assert_refused(result, "does not exist")
    assert not out.parent.exists()
