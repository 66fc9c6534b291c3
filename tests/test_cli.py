# =============================================================================
# test_cli.py  command line errors and exit codes
# =============================================================================

import json

import pytest

from conftest import DESIGN, REPO, assert_refused, python_only
from conftest import gosport as run


def layout_folders():
    return set((REPO / "build").glob(".layout-*"))


# =============================================================================
# Bad design files
# =============================================================================

def missing(tmp_path):
    return tmp_path / "absent.json"


def unparsable(tmp_path):
    path = tmp_path / "unparsable.json"
    path.write_text("{ format: 1, kit: sky130 }\n")
    return path


def truncated(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "truncated.json"
    path.write_text(text[: len(text) // 2])
    return path


def changed(change):
    def make(tmp_path):
        data = json.loads(DESIGN.read_text())
        change(data)
        path = tmp_path / "changed.json"
        path.write_text(json.dumps(data, indent=2))
        return path
    return make


def format_1(data):
    data["format"] = 1


def kit_nokit(data):
    data["kit"] = "nokit"


def width_041(data):
    data["devices"]["g2"]["w"] = 0.41


def no_tile(data):
    del data["tile"]


def width_06(data):
    data["devices"]["n2"]["w"] = 0.6


def split(count):
    def change(data):
        data["rbl_split"] = count
    return change


CASES = {
    "missing":    (missing,            "no such file"),
    "unparsable": (unparsable,         "not valid JSON"),
    "truncated":  (truncated,          "not valid JSON"),
    "format 1":   (changed(format_1),  "format 1"),
    "kit nokit":  (changed(kit_nokit), "kit 'nokit'"),
    "width 0.41": (changed(width_041), "device g2: width 0.41"),
    "no tile":    (changed(no_tile),   "tile is not an object"),
    "width 0.6":  (changed(width_06),  "device n2: width 0.6 um is no finger plan in a 0.42 um row"),
    "split 2":    (changed(split(2)),  "rbl_split 2 is not modelled yet"),
    "split 4":    (changed(split(4)),  "rbl_split 4 is not modelled yet"),
}


@pytest.mark.parametrize("case", list(CASES))
def test_netlist_refuses(tmp_path, case):
    make, word = CASES[case]
    design = make(tmp_path)
    out = tmp_path / "out"
    out.mkdir()

    result = run(["netlist", str(design), "--out", str(out)])
    assert_refused(result, word)
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("case", list(CASES))
def test_layout_refuses(tmp_path, case):
    make, word = CASES[case]
    design = make(tmp_path)
    build = tmp_path / "build"
    before = layout_folders()

    result = run(["layout", str(design), "--build", str(build)])
    assert_refused(result, word)
    assert not build.exists()
    assert layout_folders() == before


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("name", ["1tile", "rf pair", ""])
def test_pair_name_refused(tmp_path, command, name):
    place = "--out" if command == "netlist" else "--build"
    result = run([command, "designs/rf16x16.json", place, str(tmp_path / "out"),
                  "--pair", name])
    assert_refused(result, "is not a cell name")
    assert not (tmp_path / "out").exists()


def test_netlist_pair_writes_the_tile_alone(tmp_path):
    result = run(["netlist", "designs/rf16x16.json", "--out", str(tmp_path),
                  "--pair", "rf_pair_copy"])
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["rf_pair_copy.spice"]
    assert ".subckt rf_pair_copy " in (tmp_path / "rf_pair_copy.spice").read_text()


def test_layout_pair_draws_the_tile_alone(tmp_path):
    result = run(["layout", "designs/rf16x16.json", "--build", str(tmp_path),
                  "--pair", "rf_pair_copy"])
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == ["rf_pair_copy.gds"]


# =============================================================================
# Missing tools and arguments
# =============================================================================

def test_layout_without_magic(tmp_path):
    environment = python_only(tmp_path)
    build = tmp_path / "build"
    before = layout_folders()

    result = run(["layout", "designs/rf16x16.json", "--build", str(build)],
                 environment)
    assert_refused(result, "magic")
    assert not build.exists()
    assert layout_folders() == before


@pytest.mark.parametrize("arguments", [[], ["draw"], ["netlist"], ["layout"]])
def test_usage_errors(arguments):
    assert run(arguments).returncode == 2


# =============================================================================
# Survivors of the layout probe
# =============================================================================

def test_layout_refuses_unknown_key(tmp_path):
    def extra(data):
        data["colour"] = "blue"
    design = changed(extra)(tmp_path)
    build = tmp_path / "build"
    result = run(["layout", str(design), "--build", str(build)])
    assert_refused(result, "unknown key 'colour'")
    assert not build.exists()


def test_layout_refuses_huge_width_before_magic(tmp_path):
    def huge(data):
        data["devices"]["p1"]["w"] = 1e6
    design = changed(huge)(tmp_path)
    build = tmp_path / "build"
    result = run(["layout", str(design), "--build", str(build)])
    assert_refused(result, "past the largest")
    assert not build.exists()


# =============================================================================
# Area
# =============================================================================

def test_area_of_the_committed_design():
    result = run(["area", "designs/rf16x16.json"])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "tile     5.260 x 5.440 um"
    assert lines[2] == "per bit  14.483 um2"
    assert "one more finger of n1 to n4  +2.634 um2 per bit" in lines
    assert "one more finger of p1        no plan can draw it" in lines


def test_area_refuses_a_plan_the_tile_cannot_draw(tmp_path):
    design = tmp_path / "design.json"
    data = json.loads((REPO / "designs" / "rf16x16.json").read_text())
    data["devices"]["p1"].update(w=0.84, fingers=2)
    design.write_text(json.dumps(data))
    assert_refused(run(["area", str(design)]), "p1 in 2 fingers")
    assert_refused(run(["area", str(tmp_path / "none.json")]), "no such file")


# =============================================================================
# gosport size: bad input ends before any work
# =============================================================================

SIZE_CASES = {
    "unknown cell":     (["--cell", "nor-pair"],                 "cell 'nor-pair'"),
    "nand":             (["--cell", "nand"],                     "not drawn yet"),
    "split 3":          (["--rbl-split", "3", "--words", "16"],  "rbl_split 3"),
    "split 2":          (["--rbl-split", "2"],                   "rbl_split 2 is not modelled yet"),
    "split 2, 32":      (["--rbl-split", "2", "--words", "32"],  "rbl_split 2 is not modelled yet"),
    "split 4":          (["--rbl-split", "4"],                   "rbl_split 4 is not modelled yet"),
    "split 4, 64":      (["--rbl-split", "4", "--words", "64"],  "rbl_split 4 is not modelled yet"),
    "words 0":          (["--words", "0"],                       "words 0"),
    "words negative":   (["--words", "-16"],                     "words -16"),
    "words not a count": (["--words", "many"],                   "invalid int value"),
    "corner short":     (["--corner", "ss:1.62"],                "not written as corner:vdd:temp"),
    "corner unknown":   (["--corner", "xx:1.8:27"],              "xx is not a corner"),
    "corner hot":       (["--corner", "ss:1.62:hot"],            "must be numbers"),
    "supply outside":   (["--corner", "ss:2.5:27"],              "outside"),
    "temp outside":     (["--corner", "ss:1.8:150"],             "outside"),
    "kit nokit":        (["--kit", "nokit"],                     "kit 'nokit'"),
}


@pytest.mark.parametrize("case", list(SIZE_CASES))
def test_size_refuses(tmp_path, case):
    arguments, word = SIZE_CASES[case]
    out = tmp_path / "rf16x16.json"
    result = run(["size", *arguments, "-o", str(out)])
    assert_refused(result, word)
    assert list(tmp_path.iterdir()) == []


def test_size_refuses_a_missing_folder(tmp_path):
    out = tmp_path / "absent" / "rf16x16.json"
    assert_refused(run(["size", "-o", str(out)]), "no folder")
    assert list(tmp_path.iterdir()) == []


def test_size_refuses_a_folder_as_output(tmp_path):
    assert_refused(run(["size", "-o", str(tmp_path)]), "is a folder")
    assert list(tmp_path.iterdir()) == []


def test_size_without_ngspice(tmp_path):
    out = tmp_path / "rf16x16.json"
    result = run(["size", "-o", str(out)], python_only(tmp_path))
    assert_refused(result, "ngspice")
    assert not out.exists()


def test_size_unreachable_row_exits_1(tmp_path):
    out = tmp_path / "rf16x16.json"
    result = run(["size", "--limits", "tests/cases/limits_snm_900.toml", "-o", str(out)])
    assert result.returncode == 1, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "hold_snm at" in lines[0]
    assert "hold_snm" in result.stdout
    assert not out.exists()


# =============================================================================
# Bad data files: nothing missing becomes zero
# =============================================================================

def cellcap_change(change):
    def make(tmp_path):
        data = json.loads((REPO / "designs" / "cellcap.json").read_text())
        change(data)
        path = tmp_path / "cellcap.json"
        path.write_text(json.dumps(data))
        return path
    return make


def _drop(*keys):
    def change(data):
        entry = data
        for key in keys[:-1]:
            entry = entry[key]
        del entry[keys[-1]]
    return change


def _set(value, *keys):
    def change(data):
        entry = data
        for key in keys[:-1]:
            entry = entry[key]
        entry[keys[-1]] = value
    return change


CELLCAP_CASES = {
    "no wire_ff.RBL":     (_drop("wire_ff", "RBL"),               "wire_ff has no RBL"),
    "no wire_ff.x":       (_drop("wire_ff", "x"),                 "wire_ff has no x"),
    "no diffusion.x":     (_drop("diffusion", "x"),               "diffusion has no x"),
    "no diffusion.x.pfet": (_drop("diffusion", "x", "pfet"),      "diffusion.x has no pfet"),
    "no coupling_ff.RBL": (_drop("coupling_ff", "RBL"),           "coupling_ff has no RBL"),
    "negative width":     (_set(-5.26, "tile_um", "width"),       "tile_um.width -5.26 is not positive"),
    "zero width":         (_set(0, "tile_um", "width"),           "tile_um.width 0 is not positive"),
    "RBL wire -1000 fF":  (_set(-1000.0, "wire_ff", "RBL"),       "wire_ff.RBL -1000.0 is negative"),
    "negative coupling":  (_set(-0.1, "coupling_ff", "RBL", "x"), "coupling_ff.RBL.x -0.1 is negative"),
    "negative area":      (_set(-0.2, "diffusion", "RBL", "nfet", "area_um2"),
                           "diffusion.RBL.nfet.area_um2 -0.2 is negative"),
    "coupling to no net": (_set(0.1, "coupling_ff", "RBL", "WBL2"),
                           "coupling_ff.RBL.WBL2 is no net of the pair tile"),
}


@pytest.mark.parametrize("case", list(CELLCAP_CASES))
def test_size_refuses_a_bad_cellcap(tmp_path, case):
    change, word = CELLCAP_CASES[case]
    cellcap = cellcap_change(change)(tmp_path)
    out = tmp_path / "rf16x16.json"
    result = run(["size", "--cellcap", str(cellcap), "-o", str(out)])
    assert_refused(result, word)
    assert str(cellcap) in result.stderr
    assert not out.exists()


def test_cellcap_with_a_zero_coupling_is_read(tmp_path):
    # Zero is a possible capacitance, so only the side past it is refused
    from gosport import sizer

    def change(data):
        value = data["coupling_ff"]["RBL"]["rd0"]
        data["coupling_ff"]["RBL"]["rd0"] = data["coupling_ff"]["rd0"]["RBL"] = 0.0
        for net in ("RBL", "rd0"):
            data["wire_ff"][net] = round(data["wire_ff"][net] - value, 4)
    path = cellcap_change(change)(tmp_path)
    assert sizer.read_cellcap(path)["coupling_ff"]["RBL"]["rd0"] == 0.0
