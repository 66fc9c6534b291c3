# =============================================================================
# test_cellcap.py  pair tile extraction and its committed figures
# =============================================================================

import copy
import json
import os
import shutil

import pytest

from conftest import DESIGN, REPO, assert_refused, gosport, python_only
from gosport import cellcap
from gosport.design import DEVICES, DesignError

CASES     = REPO / "tests" / "cases" / "cellcap"
COMMITTED = REPO / "designs" / "cellcap.json"
PORTS     = ["WBL", "WBLB", "RBL", "WWL0", "WWL1", "RWL0", "RWL1", "VPWR", "VGND"]
INTERNAL  = ["q0", "qb0", "q1", "qb1", "xp", "x", "xn0", "xn1", "rd0", "rd1"]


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


# =============================================================================
# Extraction of the design
# =============================================================================

def test_committed_file_matches_a_fresh_extraction(fresh):
    committed = json.loads(COMMITTED.read_text(encoding="utf-8"))
    assert cellcap.differences(committed, fresh) == []


def test_every_device_and_net_is_named(fresh):
    assert fresh["generator"] == "gosport cellcap designs/rf16x16.json"
    assert fresh["design"] == "designs/rf16x16.json"
    assert list(fresh["devices"]) == list(DEVICES)
    assert list(fresh["wire_ff"]) == PORTS + INTERNAL
    assert list(fresh["diffusion"]) == PORTS + INTERNAL
    for name, device in fresh["devices"].items():
        assert device["type"] == DEVICES[name]
        assert {device["d"], device["s"]} <= set(PORTS + INTERNAL)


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
