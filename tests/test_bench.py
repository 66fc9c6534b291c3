# =============================================================================
# test_bench.py  validation decks, their runs and log parsing
# =============================================================================

import copy
import json
import os
import re
import stat
from collections import Counter
from pathlib import Path

import pytest

from conftest import DESIGN, REPO
from gosport import bench
from gosport.design import DesignError, load
from test_netlist import instances, logical_lines

CELLCAP        = REPO / "designs" / "cellcap.json"
MACHINE_PATHS  = ("/opt", "/tmp", "/work", "/root", "/home")
SIZE_KEYS      = ("w", "l", "ad", "as", "pd", "ps")


@pytest.fixture
def cellcap():
    return json.loads(CELLCAP.read_text(encoding="utf-8"))


def render(tmp_path, case, design_path=DESIGN, cellcap_data=None, folder="decks"):
    data = cellcap_data or json.loads(CELLCAP.read_text(encoding="utf-8"))
    path = bench.render(load(design_path), design_path, data, case, tmp_path / folder)
    return Path(path).read_text(encoding="utf-8")


def subckt(text, cell=bench.ESTIMATE):
    """Logical lines of one subcircuit, .subckt and .ends excluded."""
    lines, inside = [], False
    for line in logical_lines(text):
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside:
            lines.append(line)
    assert lines, f"no .subckt {cell}"
    return lines


def devices(text):
    """Name, terminals and sizes of every device line of the pair estimate."""
    result = {}
    for line in subckt(text):
        fields = line.split()
        if fields[0][0] in "Xx":
            sizes = dict(field.split("=") for field in fields[6:])
            result[fields[0][1:]] = (fields[1:5], fields[5], {key: float(sizes[key]) for key in sizes})
    return result


def capacitors(text):
    result = []
    for line in subckt(text):
        fields = line.split()
        if fields[0][0] in "Cc":
            result.append((frozenset(fields[1:3]), float(fields[3].rstrip("f"))))
    return result


# =============================================================================
# Pair estimate
# =============================================================================

def test_estimate_has_the_schematic_devices(tmp_path):
    design = load(DESIGN)
    text = render(tmp_path, "read1_idle")
    schematic = {fields[0][1:]: fields[1:5] for fields in
                 instances((REPO / "cells" / "rf_pair.spice").read_text())}
    estimate = devices(text)
    assert len(estimate) == 25
    assert sorted(estimate) == sorted(schematic)
    for name, (terminals, model, sizes) in estimate.items():
        assert terminals == schematic[name], name
        assert model == f"sky130_fd_pr__{design['devices'][name]['type']}_01v8"
        assert sorted(sizes) == sorted(SIZE_KEYS)
        assert sizes["w"] == design["devices"][name]["w"]
        assert sizes["l"] == design["devices"][name]["l"]


def test_estimate_diffusion_matched_by_net(tmp_path, cellcap):
    estimate = devices(render(tmp_path, "read1_idle"))
    for name, (terminals, _, sizes) in estimate.items():
        extracted = cellcap["devices"][name]
        drain, source = terminals[0], terminals[2]
        side = {extracted["d"]: "d", extracted["s"]: "s"}
        assert sizes["ad"] == extracted["a" + side[drain]], name
        assert sizes["pd"] == extracted["p" + side[drain]], name
        assert sizes["as"] == extracted["a" + side[source]], name
        assert sizes["ps"] == extracted["p" + side[source]], name


def test_estimate_diffusion_scaled_to_width(tmp_path, write_design):
    def wider(data):
        for name in ("p1", "n1", "n2", "n3", "n4"):
            data["devices"][name].update(w=0.84, fingers=2)
    path = write_design(wider)
    estimate = devices(render(tmp_path, "read1_idle", path))
    terminals, _, sizes = estimate["p1"]

    # The estimate draws each device once at its total width, whatever its fingers
    assert sorted(estimate) == sorted(load(path)["devices"])

    # Both p1 fingers sit in word 0's row and share one drain, which runs from
    # the first finger over the two n1/n3 columns to the second: 1.29 um by
    # 0.42 um. The sources are the drain shared with g2 (half of 0.33 um by
    # 0.42 um) and the diffusion end (0.285 um by 0.42 um).
    assert terminals[0] == "RBL"
    assert sizes["w"] == 0.84
    assert sizes["ad"] == pytest.approx(1.29 * 0.42)
    assert sizes["pd"] == pytest.approx(2 * (1.29 + 0.42))
    assert sizes["as"] == pytest.approx(0.33 * 0.42 / 2 + 0.285 * 0.42)
    assert sizes["ps"] == pytest.approx((0.33 + 0.42) + 2 * (0.285 + 0.42))

    # n1's two fingers share their RBL drain, 0.33 um long
    terminals, _, sizes = estimate["n1"]
    assert terminals[0] == "RBL"
    assert sizes["ad"] == pytest.approx(0.33 * 0.42)
    assert sizes["pd"] == pytest.approx(2 * (0.33 + 0.42))


def test_estimate_of_the_reference_tile(tmp_path):
    # rf_pair_wide as its extraction holds it: p1's drains of 1.29 um in
    # word 0's row (two fingers) and 0.79 um in word 1's row (one finger),
    # and one RBL drain for each pair of n1 or n3 fingers
    path = REPO / "designs" / "rf_pair_wide.json"
    estimate = devices(render(tmp_path, "read1_idle", path))
    assert estimate["p1"][2]["ad"] == pytest.approx((1.29 + 0.79) * 0.42)
    assert estimate["p1"][2]["pd"] == pytest.approx(2 * (1.29 + 0.42) + 2 * (0.79 + 0.42))
    for name in ("n1", "n3"):
        assert estimate[name][2]["ad"] == pytest.approx(0.33 * 0.42), name
        assert estimate[name][2]["pd"] == pytest.approx(2 * (0.33 + 0.42)), name

    # The AND-NOR n devices share x the same way
    for name in ("g5", "g7"):
        terminals, _, sizes = estimate[name]
        side = "ad" if terminals[0] == "x" else "as"
        assert sizes[side] == pytest.approx(0.33 * 0.42), name


def test_every_coupling_capacitor_once(tmp_path, cellcap):
    expected = []
    for first, row in cellcap["coupling_ff"].items():
        for second, value in row.items():
            ends = frozenset("0" if net == "VGND" else net for net in (first, second))
            if value and first < second:
                expected.append((ends, value))

    # Couplings to the neighbours' nets go to ground
    for net, row in cellcap.get("neighbour_ff", {}).items():
        for value in row.values():
            if value and net != "VGND":
                expected.append((frozenset((net, "0")), value))
    found = capacitors(render(tmp_path, "read1_idle"))
    assert Counter(found) == Counter(expected)


def test_no_multiplier_and_no_machine_path(tmp_path):
    for case in bench.CASES:
        text = render(tmp_path, case)
        assert text.splitlines()[0] == ("* Generated by gosport bench from designs/rf16x16.json; "
                                        "edit the template, not this file")
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE), case
        for path in MACHINE_PATHS:
            assert path not in text, (case, path)
        root = os.environ.get("PDK_ROOT")
        if root:
            assert root not in text, case
        assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice " in text
        assert (".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
                "sky130_fd_sc_hd.spice") in text
        assert ".option seed=1" in text


def test_points_of_the_cases(tmp_path):
    for case, (label, _) in bench.CASES.items():
        corner, vdd, temp = label.split(":")
        text = render(tmp_path, case)
        assert f".temp {float(temp):g}\n" in text
        assert f".param vdd={float(vdd):g}\n" in text
        assert re.search(rf"^\.lib \S+ {corner}$", text, re.MULTILINE)


def test_case_point_outside_the_limits(tmp_path, monkeypatch):
    monkeypatch.setitem(bench.CASES, "write_trip", bench.Case("fs:1.5:125", "bench/write_trip.sp.j2"))
    with pytest.raises(DesignError, match="supply"):
        render(tmp_path, "write_trip")
    assert not (tmp_path / "decks").exists()


def test_unknown_case(tmp_path):
    with pytest.raises(DesignError, match="no bench case"):
        render(tmp_path, "read2_idle")


# =============================================================================
# Garbled cellcap
# =============================================================================

def lacks_device(data):
    del data["devices"]["n2"]


def one_sided_coupling(data):
    del data["coupling_ff"]["x"]["RBL"]


def unequal_coupling(data):
    data["coupling_ff"]["x"]["RBL"] = 0.025


def unknown_net(data):
    data["coupling_ff"]["RBL"]["zz"] = 0.01
    data["coupling_ff"]["zz"] = {"RBL": 0.01}


def negative_coupling(data):
    data["coupling_ff"]["x"]["RBL"] = -0.024
    data["coupling_ff"]["RBL"]["x"] = -0.024


def wrong_net(data):
    data["devices"]["n1"]["s"] = "rd1"


def text_area(data):
    data["devices"]["p1"]["ad"] = "0.1344"


def no_diffusion(data):
    del data["diffusion"]["RBL"]


@pytest.mark.parametrize("change", [lacks_device, one_sided_coupling, unequal_coupling,
                                    unknown_net, negative_coupling, wrong_net, text_area,
                                    no_diffusion])
def test_garbled_cellcap_refused(tmp_path, cellcap, change):
    data = copy.deepcopy(cellcap)
    change(data)
    with pytest.raises(DesignError, match="cellcap"):
        render(tmp_path, "read1_idle", cellcap_data=data)
    assert not (tmp_path / "decks").exists()


# =============================================================================
# Neighbouring tiles
# =============================================================================

NEIGHBOURS = REPO / "tests" / "cases" / "cellcap_neighbours.json"
CASE_NETS  = {"RBL", "x", "WBL", "WBLB", "VGND"}


@pytest.fixture
def neighbours():
    return json.loads(NEIGHBOURS.read_text(encoding="utf-8"))


def test_neighbour_couplings_go_to_ground(neighbours):
    found = [(capacitor["first"], capacitor["second"], capacitor["ff"])
             for capacitor in bench.pair_capacitors(neighbours, CASE_NETS)]

    # One capacitor for each entry that is not zero; VGND's own lies on ground already
    assert found == [("RBL", "x", "0.2344"), ("RBL", "0", "0.4762"),
                     ("RBL", "0", "0.0321"), ("RBL", "0", "0.0104"), ("WBL", "0", "0.0321")]
    names = [capacitor["name"] for capacitor in bench.pair_capacitors(neighbours, CASE_NETS)]
    assert len(set(names)) == len(names)


def test_cellcap_without_neighbours(neighbours):
    del neighbours["neighbour_ff"]
    assert len(bench.pair_capacitors(neighbours, CASE_NETS)) == 2


def side_unknown(data):
    data["neighbour_ff"]["RBL"]["above.WBL"] = 0.01


def no_side(data):
    data["neighbour_ff"]["RBL"]["WBL"] = 0.01


def net_unknown(data):
    data["neighbour_ff"]["RBL"]["east.zz"] = 0.01


def tile_net_unknown(data):
    data["neighbour_ff"]["zz"] = {"east.WBL": 0.01}


def value_as_text(data):
    data["neighbour_ff"]["RBL"]["east.WBL"] = "0.0321"


def value_negative(data):
    data["neighbour_ff"]["RBL"]["east.WBL"] = -0.0321


def value_missing(data):
    data["neighbour_ff"]["RBL"]["east.WBL"] = None


def row_not_object(data):
    data["neighbour_ff"]["x"] = [0.01]


def section_not_object(data):
    data["neighbour_ff"] = []


@pytest.mark.parametrize("change", [side_unknown, no_side, net_unknown, tile_net_unknown,
                                    value_as_text, value_negative, value_missing,
                                    row_not_object, section_not_object])
def test_garbled_neighbour_entry_refused(neighbours, change):
    change(neighbours)
    with pytest.raises(DesignError, match="cellcap neighbour_ff"):
        bench.pair_capacitors(neighbours, CASE_NETS)


def test_neighbours_in_a_rendered_deck(tmp_path, cellcap):
    data = copy.deepcopy(cellcap)
    data["neighbour_ff"] = {"RBL": {"east.WBL": 0.0321, "west.WBLB": 0.0104}}
    found = capacitors(render(tmp_path, "read1_idle", cellcap_data=data))
    grounded = sorted(value for ends, value in found if ends == frozenset(("RBL", "0")))
    assert grounded == sorted([cellcap["coupling_ff"]["RBL"]["VGND"], 0.0321, 0.0104])

    data["neighbour_ff"]["RBL"]["east.WBL"] = "0.0321"
    with pytest.raises(DesignError, match="cellcap neighbour_ff"):
        render(tmp_path, "read1_idle", cellcap_data=data, folder="garbled")
    assert not (tmp_path / "garbled").exists()


# =============================================================================
# Array context
# =============================================================================

def tiles(text):
    return [line.split() for line in logical_lines(text)
            if line.split()[-1] == bench.ESTIMATE and line[0] in "Xx"]


def test_read_array_of_one_switched_row(tmp_path):
    text = render(tmp_path, "read1_idle")
    found = tiles(text)
    assert len(found) == 16 + 7
    assert sum(fields[3] == "rbl" for fields in found) == 8
    assert len(re.findall(r"^Rrwl14c\d+ ", text, re.MULTILINE)) == 16
    assert len(re.findall(r"^Rrwl15c\d+ ", text, re.MULTILINE)) == 16
    assert len(re.findall(r"^Crbl_c\d+ rbl_c\d+ 0 20f$", text, re.MULTILINE)) == 15


def test_read_array_of_two_switched_rows(tmp_path):
    text = render(tmp_path, "read0_after1_other")
    found = tiles(text)
    assert len(found) == 32 + 6
    assert sum(fields[3] == "rbl" for fields in found) == 8
    for word in (12, 13, 14, 15):
        assert len(re.findall(rf"^Rrwl{word}c\d+ ", text, re.MULTILINE)) == 16
    assert re.search(r"^Vrsel14 \S+ 0 pwl\(0 \{vdd\} 0\.5n \{vdd\} 0\.6n 0\)$", text, re.MULTILINE)
    assert re.search(r"^Vrsel12 \S+ 0 pwl\(0 0 0\.5n 0 0\.6n \{vdd\}\)$", text, re.MULTILINE)
    assert re.search(r"^Xanyfirst rsel14 rsel12 0 0 0 0 vpwr vpwr anyfirst "
                     r"sky130_fd_sc_hd__or4_1$", text, re.MULTILINE)


def test_periphery_drains(tmp_path):
    text = render(tmp_path, "read1_idle", REPO / "tests" / "cases" / "design_min.json")

    # Drain length of the tile: 0.2394 um2 over 0.84 um
    line = next(line for line in logical_lines(text) if line.startswith("Xinv2p "))
    sizes = dict(field.split("=") for field in line.split()[6:])
    assert float(sizes["w"]) == 1.68
    assert float(sizes["ad"]) == pytest.approx(0.285 * 1.68)
    assert float(sizes["as"]) == pytest.approx(0.285 * 1.68)
    assert float(sizes["pd"]) == pytest.approx(2 * (0.285 + 1.68))
    assert float(sizes["ps"]) == pytest.approx(2 * (0.285 + 1.68))


def test_gated_keeper_and_its_loads(tmp_path, cellcap):
    text = render(tmp_path, "read1_idle")
    lines = logical_lines(text)
    keeper = {line.split()[0]: line.split()[1:4] for line in lines if re.match(r"Xk(p|pe|ne|n) ", line)}
    assert keeper == {"Xkp": ["kpm", "rblb", "vpwr"], "Xkpe": ["rbl", "any", "kpm"],
                      "Xkne": ["rbl", "anyb", "knm"], "Xkn": ["knm", "rblb", "0"]}
    assert sum(line.startswith("Xanyload") for line in lines) == 15
    assert sum(line.startswith("Xanybload") for line in lines) == 15
    # RWL0's wiring in each of the 16 columns
    assert f"Cany any 0 {16 * cellcap['wire_ff']['RWL0']:.6g}f" in lines


def test_static_keeper_is_an_inverter(tmp_path, write_design):
    def static(data):
        data["periphery"]["keeper"] = {"kind": "static", "nfet": {"w": 0.42, "l": 1.0},
                                       "pfet": {"w": 0.42, "l": 1.0}}
    text = render(tmp_path, "read1_idle", write_design(static))
    lines = logical_lines(text)
    keeper = {line.split()[0]: line.split()[1:4] for line in lines if re.match(r"Xk\w* ", line)}
    assert keeper == {"Xkp": ["rbl", "rblb", "vpwr"], "Xkn": ["rbl", "rblb", "0"]}
    assert not any(line.startswith("Xany") for line in lines)


# =============================================================================
# Data drivers of the write
# =============================================================================

@pytest.mark.parametrize("case", bench.WRITES)
@pytest.mark.parametrize("drive", [1, 2, 16])
def test_write_deck_drives_wblb_from_the_inverse(tmp_path, write_design, drive, case):
    def change(data):
        data["periphery"]["write_driver"] = f"sky130_fd_sc_hd__buf_{drive}"

    lines = logical_lines(render(tmp_path, case, write_design(change)))
    drivers = {line.split()[0]: line.split()[1:] for line in lines
               if line.split()[0] in ("Xwdrv", "Xwdrvb")}
    assert drivers == {
        "Xwdrv":  ["d", "0", "0", "vpwr", "vpwr", "wbl", f"sky130_fd_sc_hd__buf_{drive}"],
        "Xwdrvb": ["d", "0", "0", "vpwr", "vpwr", "wblb", f"sky130_fd_sc_hd__inv_{drive}"]}

    # One D source at a DC level, so both bit lines settle before WWL rises
    sources = [line.split() for line in lines if line[0] in "Vv" and " d " in f"{line} "]
    assert len(sources) == 1 and sources[0][:3] == ["Vdata", "d", "0"]


# Level of D, start state of the far column's word 0, and the edge of q that ends the write
WRITTEN = {
    "write0_word0": ("0",    {"q0": "1.62", "qb0": "0",    "q1": "0",    "qb1": "1.62"}, "fall"),
    "write1_word0": ("1.62", {"q0": "0",    "qb0": "1.62", "q1": "1.62", "qb1": "0"},    "rise"),
}


def test_every_write_case_is_listed():
    assert set(WRITTEN) == set(bench.WRITES)
    assert {case for case, (_, template) in bench.CASES.items()
            if template == "bench/write_time.sp.j2"} == set(WRITTEN)


@pytest.mark.parametrize("case", WRITTEN)
def test_write_deck_data_and_start_state(tmp_path, case):
    data, stored, edge = WRITTEN[case]
    lines = logical_lines(render(tmp_path, case))
    assert [line.split() for line in lines if line.startswith("Vdata ")] == [["Vdata", "d", "0", data]]
    for node, level in stored.items():
        assert [line for line in lines if line.startswith(f".ic v(xr7c15.{node})=")] == \
            [f".ic v(xr7c15.{node})={level}"], node
    assert [line for line in lines if line.startswith("meas tran flip_edge ")] == \
        [f"meas tran flip_edge when v(xr7c15.q0)=v(xr7c15.qb0) {edge}=1"]

    # Word 0 of the top pair row is selected, word 1 held low
    sources = {line.split()[0]: " ".join(line.split()[3:]) for line in lines
               if line.startswith("Vwsel")}
    assert sources == {"Vwsel14": "pwl(0 0 0.5n 0 0.6n {vdd})", "Vwsel15": "0"}

    # The other columns are written the same data from fixed bit lines
    lines_of = {"0": ["0", "vpwr"], "1.62": ["vpwr", "0"]}[data]
    for column in range(15):
        tile = next(line.split() for line in lines if line.startswith(f"Xr7c{column} "))
        assert tile[1:3] == lines_of, column
    tile = next(line.split() for line in lines if line.startswith("Xr7c15 "))
    assert tile[1:3] == ["wbl", "wblb"]


def test_write_drivers_only_in_the_write_deck(tmp_path):
    for case in bench.CASES:
        lines = logical_lines(render(tmp_path, case, folder=case))
        found = [line for line in lines if line.startswith("Xwdrv")]
        assert len(found) == (2 if case in bench.WRITES else 0), case


def test_write_driver_without_an_inverse_refused(tmp_path, write_design):
    def change(data):
        data["periphery"]["write_driver"] = "sky130_fd_sc_hd__buf_6"

    path = write_design(change)
    data = json.loads(Path(path).read_text())
    with pytest.raises(DesignError, match="no inverting cell"):
        bench.render(data, path, json.loads(CELLCAP.read_text()), "write1_word0", tmp_path / "decks")


# =============================================================================
# Log parsing
# =============================================================================

# Log lines in the form ngspice 45 printed for these decks
HEAD = ("Note: Compatibility modes selected: hs a\n"
        "Circuit: * generated by gosport bench from designs/rf16x16.json; "
        "edit the template, not this file\n"
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
        "Using KLU as Direct Linear Solver\n"
        "No. of Data Rows : 2264\n")
TAIL = "Note: Simulation executed from .control section \n"

READ_LOG = (HEAD + "rwl_edge            =  9.956137e-10\n"
            "q_edge              =  1.807575e-09\n"
            "read_ns = 8.119613e-01\n" + TAIL)
NEVER_LOG = (HEAD + "rwl_edge            =  9.956137e-10\n"
             "Error: measure  q_edge  when(WHEN) : out of interval\n"
             " meas tran q_edge when v(q)=vh rise=1 failed!\n"
             "read_ns = 4.000000e+00\n" + TAIL)


def test_read_log():
    assert bench.parse(READ_LOG, "read1_idle") == {"read_ns": pytest.approx(0.8119613)}


def test_read_that_never_crosses_gives_the_window():
    assert bench.parse(NEVER_LOG, "read1_idle") == {"read_ns": 4.0}


def test_error_line_refused():
    log = READ_LOG.replace("Using KLU", "Error: unknown subckt: xanyfirst\nUsing KLU")
    with pytest.raises(DesignError, match="unknown subckt"):
        bench.parse(log, "read1_idle")


def test_aborted_run_refused():
    log = HEAD + ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22\n"
                  "tran simulation(s) aborted\n") + TAIL
    with pytest.raises(DesignError, match="Timestep too small"):
        bench.parse(log, "read1_idle")


def test_failed_measure_not_allowed():
    log = NEVER_LOG.replace("q_edge", "rwl_edge").replace("v(q)", "v(rwl14)")
    with pytest.raises(DesignError, match="rwl_edge"):
        bench.parse(log, "read1_idle")


def test_allowed_measure_failing_for_another_reason():
    log = NEVER_LOG.replace("out of interval", "Cannot evaluate vh")
    with pytest.raises(DesignError, match="Cannot evaluate"):
        bench.parse(log, "read1_idle")


def test_allowed_measure_of_another_case():
    with pytest.raises(DesignError, match="q_edge"):
        bench.parse(NEVER_LOG.replace("read_ns", "dip_v") + "qmin_v = 1.6\n", "dip")


@pytest.mark.parametrize("value", ["8.1196.13e-01", "nan", "inf", "", "0.81 ns", "0x1p-1"])
def test_garbled_figure_refused(value):
    log = READ_LOG.replace("read_ns = 8.119613e-01", f"read_ns = {value}")
    with pytest.raises(DesignError, match="read_ns"):
        bench.parse(log, "read1_idle")


def test_missing_figure_refused():
    with pytest.raises(DesignError, match="no read_ns"):
        bench.parse(READ_LOG.replace("read_ns = 8.119613e-01\n", ""), "read1_idle")


def test_empty_log_refused():
    with pytest.raises(DesignError, match="no trip_mv"):
        bench.parse("", "write_trip")


def test_figure_printed_twice_refused():
    log = READ_LOG + "read_ns = 9.0e-01\n"
    with pytest.raises(DesignError, match="twice"):
        bench.parse(log, "read1_idle")


def test_dip_figures():
    log = HEAD + "dip_v = 1.21e+00\nqmin_v = 1.619e+00\n" + TAIL
    assert bench.parse(log, "dip") == {"dip_v": 1.21, "qmin_v": 1.619}


def keeper_log(stored1, stored0):
    return HEAD + (f"level1_v = 1.331450e-01\nlevel0_v = 5.472631e-02\n"
                   f"stored1_v = {stored1}\nstored0_v = {stored0}\n") + TAIL


@pytest.mark.parametrize("stored1, stored0", [(0.811, 0.809), (1.62, 0.0)])
def test_keeper_states_held(stored1, stored0):
    figures = bench.parse(keeper_log(stored1, stored0), "keeper_level")
    assert figures["level1_v"] == 0.133145
    assert figures["level0_v"] == 0.05472631


@pytest.mark.parametrize("stored1, stored0, copy", [(0.809, 0.0, "copy 1"), (1.62, 0.811, "copy 2")])
def test_keeper_states_lost(stored1, stored0, copy):
    with pytest.raises(DesignError, match=copy):
        bench.parse(keeper_log(stored1, stored0), "keeper_level")


@pytest.mark.parametrize("held, good", [(1e-6, True), (0.0, False), (-1.3, False)])
def test_write_trip_start_state(held, good):
    log = HEAD + f"held_v = {held}\ntrip_mv = 4.396764e+02\n" + TAIL
    if good:
        assert bench.parse(log, "write_trip")["trip_mv"] == pytest.approx(439.6764)
    else:
        with pytest.raises(DesignError, match="did not hold"):
            bench.parse(log, "write_trip")


@pytest.mark.parametrize("case, edge", [("write0_word0", "fall"), ("write1_word0", "rise")])
def test_write_that_never_flips(case, edge):
    log = HEAD + ("wwl_edge            =  9.1e-10\n"
                  "Error: measure  flip_edge  when(WHEN) : out of interval\n"
                  f" meas tran flip_edge when v(xr7c15.q0)=v(xr7c15.qb0) {edge}=1 failed!\n"
                  "write_ns = 4.000000e+00\n") + TAIL
    assert bench.parse(log, case) == {"write_ns": 4.0}


@pytest.mark.parametrize("case", ["write0_word0", "write1_word0"])
def test_write_with_a_failed_word_line_edge(case):
    log = HEAD + ("Error: measure  wwl_edge  when(WHEN) : out of interval\n"
                  " meas tran wwl_edge when v(wwl14)=vh rise=1 failed!\n"
                  "write_ns = 4.000000e+00\n") + TAIL
    with pytest.raises(DesignError, match="wwl_edge"):
        bench.parse(log, case)


@pytest.mark.parametrize("case", ["write0_word0", "write1_word0"])
def test_write_without_its_figure(case):
    with pytest.raises(DesignError, match="no write_ns"):
        bench.parse(HEAD + "wwl_edge            =  9.1e-10\n" + TAIL, case)


# =============================================================================
# Hold curves
# =============================================================================

def curves_text(points=145, garble=None):
    lines = [" v-sweep         v(q0)           v(qb0)          v(q1)           v(qb1)"]
    for index in range(points):
        vin = 1.62 * index / 144
        lines.append("  ".join(f"{value:.8e}" for value in (vin, 1.62 - vin, 1.62 - vin,
                                                             1.62 - vin, 1.62 - vin)))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


def test_curves_read(tmp_path):
    path = tmp_path / bench.CURVES
    path.write_text(curves_text())
    curves = bench.read_curves(path, 145)
    assert sorted(curves) == ["q0", "q1", "qb0", "qb1", "vin"]
    assert all(len(values) == 145 for values in curves.values())
    assert curves["vin"][-1] == pytest.approx(1.62)


@pytest.mark.parametrize("text, points, reason", [
    (None, 145, "wrote no"),
    (curves_text(144), 144, "144 points"),
    (curves_text(146), 146, "146 points"),
    (curves_text(145), 144, "145 points"),
    (curves_text(garble=10), 145, "line 11"),
    (curves_text().split("\n", 1)[1], 145, "header"),
])
def test_bad_curves_refused(tmp_path, text, points, reason):
    path = tmp_path / bench.CURVES
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=reason):
        bench.read_curves(path, points)


# =============================================================================
# Running, with a stand-in ngspice
# =============================================================================

@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A PDK_ROOT holding empty model and cell files."""
    root = tmp_path / "pdk"
    for part in (bench.LIB, bench.CELL_LIBRARY):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        (root / part).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def stand_in(tmp_path, monkeypatch, log, status=0, curves=None):
    """An ngspice on PATH that prints log, writes curves and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "log.txt").write_text(log)
    lines = ["#!/bin/sh", f"cat '{folder / 'log.txt'}'"]
    if curves is not None:
        (folder / "curves.txt").write_text(curves)
        lines.append(f"cp '{folder / 'curves.txt'}' {bench.CURVES}")
    lines.append(f"exit {status}")
    script = folder / "ngspice"
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")


def test_run_fills_the_kit_path(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "read1_idle",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, READ_LOG)
    figures = bench.run(deck, tmp_path / "run")
    assert figures == {"read_ns": pytest.approx(0.8119613)}

    copied = (tmp_path / "run" / "read1_idle.sp").read_text()
    assert "$PDK_ROOT" not in copied
    assert f".lib {kit}/{bench.LIB} ss" in copied
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == [
        "set ngbehavior=hsa", "set num_threads=1"]
    assert "$PDK_ROOT" in Path(deck).read_text()


def test_run_returns_hold_curves(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "hold_snm",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, HEAD + "hold_points = 1.450000e+02\n" + TAIL, curves=curves_text())
    curves = bench.run(deck, tmp_path / "run")
    assert len(curves["qb1"]) == 145


def test_run_without_hold_curves(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "hold_snm",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, HEAD + "hold_points = 1.450000e+02\n" + TAIL)
    with pytest.raises(DesignError, match="wrote no hold_snm.txt"):
        bench.run(deck, tmp_path / "run")


def test_run_with_nonzero_exit(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "read1_idle",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, READ_LOG, status=1)
    with pytest.raises(DesignError, match="status 1"):
        bench.run(deck, tmp_path / "run")


def test_run_with_fatal_error(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "read1_idle",
                        tmp_path / "decks")
    log = ("Netlist line no. 4:\nUndefined parameter [x]\n\n"
           "ERROR: fatal error in ngspice, exit(1)\n")
    stand_in(tmp_path, monkeypatch, log, status=1)
    with pytest.raises(DesignError, match=r"status 1, Undefined parameter \[x\]"):
        bench.run(deck, tmp_path / "run")


def test_run_with_silent_ngspice(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "c_rbl",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, "")
    with pytest.raises(DesignError, match="no c_rbl_ff"):
        bench.run(deck, tmp_path / "run")


def test_run_without_ngspice(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "c_rbl",
                        tmp_path / "decks")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DesignError, match="ngspice is not on PATH"):
        bench.run(deck, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_run_without_kit(tmp_path, monkeypatch):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "c_rbl",
                        tmp_path / "decks")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DesignError, match="PDK_ROOT is not set"):
        bench.run(deck, tmp_path / "run")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DesignError, match="missing"):
        bench.run(deck, tmp_path / "run")


def test_run_never_reads_an_earlier_log(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "c_rbl",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, "")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / bench.LOG).write_text(HEAD + "c_rbl_ff = 2.0e+01\n" + TAIL)
    with pytest.raises(DesignError, match="no c_rbl_ff"):
        bench.run(deck, tmp_path / "run")


def test_run_never_reads_earlier_curves(tmp_path, monkeypatch, kit):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "hold_snm",
                        tmp_path / "decks")
    stand_in(tmp_path, monkeypatch, HEAD + "hold_points = 1.450000e+02\n" + TAIL)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / bench.CURVES).write_text(curves_text())
    with pytest.raises(DesignError, match="wrote no hold_snm.txt"):
        bench.run(deck, tmp_path / "run")


def test_run_of_an_unknown_or_missing_deck(tmp_path, kit):
    with pytest.raises(DesignError, match="no bench case"):
        bench.run(tmp_path / "read2_idle.sp", tmp_path / "run")
    with pytest.raises(DesignError, match="no such file"):
        bench.run(tmp_path / "read1_idle.sp", tmp_path / "run")


def test_run_of_a_deck_without_the_kit(tmp_path, kit):
    deck = tmp_path / "c_rbl.sp"
    deck.write_text("* c_rbl\n.end\n")
    with pytest.raises(DesignError, match="PDK_ROOT"):
        bench.run(deck, tmp_path / "run")


# =============================================================================
# Committed decks and one real run
# =============================================================================

@pytest.mark.parametrize("stem", ["design_min", "design_x2"])
def test_committed_decks_match_render(tmp_path, stem):
    path = REPO / "tests" / "cases" / f"{stem}.json"
    cellcap = json.loads(CELLCAP.read_text())
    committed = bench.folder(path)
    for case in bench.CASES:
        fresh = bench.render(load(path), path, cellcap, case, tmp_path / stem)
        assert (committed / f"{case}.sp").read_text(encoding="utf-8") == \
            Path(fresh).read_text(encoding="utf-8"), case


def test_write_trip_run(tmp_path):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "write_trip",
                        tmp_path / "decks")
    figures = bench.run(deck, tmp_path / "run")
    assert 100 < figures["trip_mv"] < 1000


def test_hold_curves_run(tmp_path):
    deck = bench.render(load(DESIGN), DESIGN, json.loads(CELLCAP.read_text()), "hold_snm",
                        tmp_path / "decks")
    curves = bench.run(deck, tmp_path / "run")

    # Each curve falls, to the 1 nV the largest-square search allows
    for name in ("q0", "qb0", "q1", "qb1"):
        values = curves[name]
        assert all(after - before <= 1e-9 for before, after in zip(values, values[1:])), name
        assert values[0] > 1.6 and values[-1] < 0.02, name
