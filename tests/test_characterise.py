# =============================================================================
# test_characterise.py  characterisation outputs, corner files and results
# =============================================================================

import copy
import json
import math
import os
import re
import sys

import shutil

import pytest

from conftest import REPO, gosport, python_only
from conftest import assert_refused as refused
from gosport import characterise, design, limits, periphery
from gosport.design import DesignError

CASES  = REPO / "tests" / "cases" / "char"
BUILT  = REPO / "build" / "char"
LIMITS = REPO / "signoff" / "rf16x16.limits.toml"
SWEEP  = ["v(g)", "i(vtn0_0)", "i(vtp0_0)"]
SIZE   = characterise.STEPS + 1


# =============================================================================
# Output files
# =============================================================================

def test_read_columns_good():
    columns = characterise.read_columns(CASES / "sweep_good.txt", SWEEP, rows=3)
    assert columns[characterise.SCALE] == [0.0, 0.045, 0.09]
    assert columns["i(vtn0_0)"] == [1.2e-12, 2.5e-12, 3.1e-12]


@pytest.mark.parametrize("name, names, word", [
    ("sweep_garbled.txt",       SWEEP,               "does not parse"),
    ("sweep_nan.txt",           SWEEP,               "not finite"),
    ("sweep_missing_field.txt", SWEEP,               "3 fields"),
    ("sweep_short.txt",         SWEEP,               "2 rows where 3"),
    ("absent.txt",              SWEEP,               "missing"),
    ("sweep_good.txt",          SWEEP + ["i(vx)"],   "no column i(vx)"),
])
def test_read_columns_refuses(name, names, word):
    with pytest.raises(DesignError, match=re.escape(word)):
        characterise.read_columns(CASES / name, names, rows=3)


def test_read_columns_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(DesignError, match="empty"):
        characterise.read_columns(path, SWEEP)


def test_row_limits():
    path = CASES / "sweep_good.txt"
    characterise.read_columns(path, SWEEP, minimum=3)
    with pytest.raises(DesignError, match="at least 4"):
        characterise.read_columns(path, SWEEP, minimum=4)
    with pytest.raises(DesignError, match="3 rows where 4"):
        characterise.read_columns(path, SWEEP, rows=4)


def test_infinite_value(tmp_path):
    path = tmp_path / "inf.txt"
    text = (CASES / "sweep_good.txt").read_text()
    path.write_text(text.replace("3.10000000e-12", "inf", 1))
    with pytest.raises(DesignError, match="not finite"):
        characterise.read_columns(path, SWEEP)


def write_sweep(path, vdd, offset=0.0):
    """A sweep file of the real vector names, gate column shifted by offset."""
    names = characterise.sweep_vectors()
    lines = [" ".join(["v-sweep"] + names)]
    for gate in range(SIZE):
        for drain in range(SIZE):
            values = [vdd * drain / characterise.STEPS,
                      vdd * gate / characterise.STEPS + offset]
            values += [1e-6 * (gate + drain)] * (len(names) - 1)
            lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def sweep_point(vdd):
    return {"vdd": vdd, "sweep": "dc_p0.txt"}


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False),
                                            (-1.1e-6, False)])
def test_sweep_grid_limit(tmp_path, offset, passes):
    write_sweep(tmp_path / "dc_p0.txt", 1.8, offset)
    if passes:
        result = characterise._sweeps(sweep_point(1.8), tmp_path)
        table = result["fets"]["nfet"][0]["id_ua"]
        assert len(table) == 5 and len(table[0]) == SIZE and len(table[0][0]) == SIZE
        assert table[0][2][3] == pytest.approx(5.0)
    else:
        with pytest.raises(DesignError, match="off the"):
            characterise._sweeps(sweep_point(1.8), tmp_path)


# =============================================================================
# ngspice logs
# =============================================================================

def test_clean_log():
    characterise.check_log(CASES / "clean_log.txt")


@pytest.mark.parametrize("name, word", [
    ("failed_measure_log.txt", "failed"),
    ("error_log.txt",          "Error on line"),
    ("no_vector_log.txt",      "no such vector"),
    ("no_convergence_log.txt", "singular matrix"),
    ("absent_log.txt",         "no ngspice log"),
])
def test_log_refuses(name, word):
    with pytest.raises(DesignError, match=word):
        characterise.check_log(CASES / name)


# =============================================================================
# Measurements
# =============================================================================

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_edge_rising_and_falling():
    low, middle, high = characterise.edge(TIMES, [0.0, 0.0, 1.0, 1.0, 1.0], 1.0,
                                          True, 0.0, 4.0, "ramp")
    assert (low, middle, high) == pytest.approx((1.1, 1.5, 1.9))
    low, middle, high = characterise.edge(TIMES, [1.0, 1.0, 0.0, 0.0, 0.0], 1.0,
                                          False, 0.0, 4.0, "ramp")
    assert (low, middle, high) == pytest.approx((1.9, 1.5, 1.1))


def test_edge_short_of_90_percent():
    with pytest.raises(DesignError, match="failed measure"):
        characterise.edge(TIMES, [0.0, 0.0, 0.89, 0.89, 0.89], 1.0, True,
                          0.0, 4.0, "ramp")
    characterise.edge(TIMES, [0.0, 0.0, 0.91, 0.91, 0.91], 1.0, True,
                      0.0, 4.0, "ramp")


def test_edge_outside_window():
    with pytest.raises(DesignError, match="failed measure"):
        characterise.edge(TIMES, [0.0, 0.0, 1.0, 1.0, 1.0], 1.0, True,
                          2.0, 4.0, "ramp")


def test_integrate_window():
    assert characterise.integrate(TIMES, [2.0] * 5, 1.0, 3.0) == pytest.approx(4.0)
    assert characterise.integrate(TIMES, [0.0, 1.0, 1.0, 0.0, 0.0],
                                  0.0, 4.0) == pytest.approx(2.0)
    assert characterise.integrate(TIMES, [2.0] * 5, 0.5, 1.5) == pytest.approx(2.0)
    assert characterise.integrate(TIMES, [0.0, 2.0, 2.0, 2.0, 2.0],
                                  0.5, 1.0) == pytest.approx(0.75)


def test_fit_gate_recovers_coefficients():
    sizes = characterise.GATE_SIZES
    caps = [5.5 * w * l + 0.35 * w for w, l in sizes]
    area, width = characterise.fit_gate(sizes, caps)
    assert area == pytest.approx(5.5)
    assert width == pytest.approx(0.35)


def test_fit_gate_needs_two_shapes():
    with pytest.raises(DesignError, match="do not separate"):
        characterise.fit_gate([(0.42, 0.15), (0.84, 0.15)], [1.0, 2.0])


def test_mismatch_figures():
    sigma_id, sigma_vt = characterise.mismatch_figures([1.0, 3.0], 0.5, "case")
    assert sigma_id == pytest.approx(100 * math.sqrt(2) / 2)
    assert sigma_vt == pytest.approx(math.sqrt(2) / 0.5 * 1000)


@pytest.mark.parametrize("currents, gm, word", [
    ([1.0, 3.0],   0.0,  "gm"),
    ([1.0, 3.0],  -0.1,  "gm"),
    ([-1.0, -3.0], 0.5,  "mean"),
    ([2.0],        0.5,  "fewer than two"),
    ([2.0, 2.0],   0.5,  "same current"),
])
def test_mismatch_figures_refuse(currents, gm, word):
    with pytest.raises(DesignError, match=word):
        characterise.mismatch_figures(currents, gm, "case")


def test_round_value():
    assert characterise.round_value(123456.0) == 123460.0
    assert characterise.round_value(0.000123456) == 0.00012346
    assert math.copysign(1.0, characterise.round_value(-0.0)) == 1.0


# =============================================================================
# Job runner
# =============================================================================

FAKE_NGSPICE = """#!{python}
import os, sys
if os.path.exists("fail"):
    print("Error: planted failure in " + os.path.basename(os.getcwd()))
    sys.exit(1)
"""


def fake_jobs(tmp_path, names, failing):
    program = tmp_path / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    jobs = []
    for name in names:
        folder = tmp_path / name
        folder.mkdir()
        if name in failing:
            (folder / "fail").write_text("")
        jobs.append(("tt", "dc", folder))
    return program, jobs


@pytest.mark.parametrize("names", [["first", "second", "third"],
                                   ["third", "second", "first"]])
def test_runner_reports_first_job_in_order(tmp_path, names):
    program, jobs = fake_jobs(tmp_path, names, {"first", "third"})
    with pytest.raises(DesignError) as caught:
        characterise._run_all(os.fspath(program), jobs)
    assert f"planted failure in {names[0]}" in str(caught.value)


def test_runner_passes_clean_jobs(tmp_path):
    program, jobs = fake_jobs(tmp_path, ["first", "second"], set())
    characterise._run_all(os.fspath(program), jobs)


def test_runner_drops_waiting_jobs_after_a_failure(tmp_path):
    program, jobs = fake_jobs(tmp_path, ["first", "second", "third", "fourth"], {"first"})
    with pytest.raises(DesignError, match="planted failure in first"):
        characterise._run_all(os.fspath(program), jobs, 1)
    assert not (tmp_path / "fourth" / characterise.LOG).exists()


TIMED_NGSPICE = """#!{python}
import os, sys, time
with open({log!r}, "a") as stream:
    stream.write("start\\n")
time.sleep(0.3)
open("ran", "w").close()
with open({log!r}, "a") as stream:
    stream.write("end\\n")
"""


def timed_jobs(tmp_path, corners):
    log = tmp_path / "runs.log"
    program = tmp_path / "ngspice"
    program.write_text(TIMED_NGSPICE.format(python=sys.executable, log=os.fspath(log)))
    program.chmod(0o755)
    jobs = []
    for phase in ("tran", "dc"):
        for corner in corners:
            folder = tmp_path / corner / phase
            folder.mkdir(parents=True)
            jobs.append((corner, phase, folder))
    return os.fspath(program), jobs, log


def most_at_once(log):
    running = most = 0
    for line in log.read_text().split():
        running += 1 if line == "start" else -1
        most = max(most, running)
    return most


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_runner_holds_to_the_job_count(tmp_path, workers):
    program, jobs, log = timed_jobs(tmp_path, ["tt", "ss", "ff"])
    characterise._run_all(program, jobs, workers)
    assert most_at_once(log) == workers


@pytest.mark.parametrize("corners", [["tt", "ss"], ["ss", "tt"]])
def test_runner_reports_each_corner_once_when_done(tmp_path, corners):
    program, jobs, _ = timed_jobs(tmp_path, corners)
    done = []

    def finished(corner):
        assert (tmp_path / corner / "tran" / "ran").exists()
        assert (tmp_path / corner / "dc" / "ran").exists()
        done.append(corner)

    characterise._run_all(program, jobs, 2, finished)
    assert sorted(done) == ["ss", "tt"]


def test_runner_passes_on_a_failed_corner(tmp_path):
    program, jobs, _ = timed_jobs(tmp_path, ["tt", "ss"])

    def finished(corner):
        if corner == "ss":
            raise DesignError("planted failure in ss")

    with pytest.raises(DesignError, match="planted failure in ss"):
        characterise._run_all(program, jobs, 2, finished)


# =============================================================================
# Default job count
# =============================================================================

MEMINFO = "MemTotal:       24000000 kB\nMemFree:         1000000 kB\nMemAvailable:   {} kB\n"


@pytest.mark.parametrize("available, cores, jobs", [
    (0,        8, 1),
    (1099999,  8, 1),
    (1100000,  8, 1),
    (2199999,  8, 1),
    (2200000,  8, 2),
    (8799999,  8, 7),
    (8800000,  8, 8),
    (23000000, 8, 8),
    (23000000, 9, 9),
    (2200000,  1, 1),
])
def test_memory_jobs(available, cores, jobs):
    assert characterise.memory_jobs(MEMINFO.format(available), cores) == jobs


@pytest.mark.parametrize("text", [
    "",
    "MemTotal:       24000000 kB\nMemFree:         1000000 kB\n",
    MEMINFO.format("lots"),
    MEMINFO.format("-1"),
    MEMINFO.replace("{} kB", "{} MB").format(2200),
], ids=["empty", "no line", "garbled", "negative", "unit"])
def test_memory_jobs_refuses(text):
    with pytest.raises(DesignError, match="MemAvailable"):
        characterise.memory_jobs(text, 8)


def test_default_jobs_of_this_machine():
    jobs = characterise.default_jobs()
    assert 1 <= jobs <= len(os.sched_getaffinity(0))


def test_default_jobs_without_meminfo(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        characterise.default_jobs(tmp_path / "meminfo")


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_run_refuses_job_count(tmp_path, jobs):
    out = tmp_path / "out"
    with pytest.raises(DesignError, match="positive count"):
        characterise.run(LIMITS, ["tt"], out, jobs=jobs)
    assert not out.exists()


# =============================================================================
# Corner file reader
# =============================================================================

def table(*shape):
    if not shape:
        return 1.0
    return [table(*shape[1:]) for _ in range(shape[0])]


def document():
    """A small corner file of one point and one entry per list."""
    size = SIZE
    cell = {"loads_ff": list(characterise.LOADS_FF), "input_slew_ns": 0.05,
            "input_ff": 1.5, "rise": {"delay_ns": table(7), "slew_ns": table(7)},
            "fall": {"delay_ns": table(7), "slew_ns": table(7)},
            "r_low_ohm": 2000.0, "r_high_ohm": 6000.0}
    caps = {key: 1.0 for key in characterise.CAP_KEYS}
    point = {
        "temp": -40.0, "vdd": 1.62, "v": characterise.grid(1.62),
        "vs": list(characterise.SOURCES),
        "fets": {kind: [{"w": 0.42, "l": 0.15, "id_ua": table(5, size, size)}]
                 for kind in ("nfet", "pfet")},
        "stacks": {kind: [{"w": 0.42, "l": 0.15, "top_on_ua": table(size, size),
                           "bottom_on_ua": table(size, size)}]
                   for kind in ("nfet", "pfet")},
        "caps": {"nfet": dict(caps), "pfet": dict(caps)},
        "mismatch": {kind: [{"w": 0.42, "l": 0.15, "samples": 64,
                             "sigma_id_pct": 9.0, "sigma_vt_mv": 66.0}]
                     for kind in ("nfet", "pfet")},
        "vtc": [{"pu": {"w": 0.42, "l": 0.15}, "pd": {"w": 0.42, "l": 0.15},
                 "vin": table(size), "vout": table(size)}],
        "cells": {name: copy.deepcopy(cell) for name in characterise.CELLS},
    }
    return {"format": 1, "generator": "gosport characterise", "kit": "sky130",
            "corner": "tt", "process": "tt",
            "models": "sky130A/libs.tech/combined/sky130.lib.spice tt",
            "points": [point]}


def write_document(tmp_path, change=None, text=None):
    data = document()
    if change is not None:
        change(data)
    path = tmp_path / "tt.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_load_good(tmp_path):
    data = characterise.load(write_document(tmp_path))
    assert data["points"][0]["vdd"] == 1.62


def drop_corner(data):
    del data["corner"]


def short_table(data):
    data["points"][0]["fets"]["nfet"][0]["id_ua"][2].pop()


def long_curve(data):
    data["points"][0]["vtc"][0]["vout"].append(1.0)


def format_2(data):
    data["format"] = 2


def kit_nokit(data):
    data["kit"] = "nokit"


def text_in_table(data):
    data["points"][0]["stacks"]["pfet"][0]["top_on_ua"][4][5] = "1.0"


def drop_cell(data):
    del data["points"][0]["cells"]["sky130_fd_sc_hd__inv_1"]


def unknown_key(data):
    data["points"][0]["caps"]["nfet"]["extra_ff"] = 1.0


def no_points(data):
    data["points"] = []


@pytest.mark.parametrize("change, word", [
    (drop_corner,   "no key 'corner'"),
    (short_table,   r"id_ua is not 5 x 37 x 37"),
    (long_curve,    r"vout is not 37"),
    (format_2,      "format 2"),
    (kit_nokit,     "kit 'nokit'"),
    (text_in_table, "not a number"),
    (drop_cell,     "no key 'sky130_fd_sc_hd__inv_1'"),
    (unknown_key,   "unknown key 'extra_ff'"),
    (no_points,     "points"),
])
def test_load_refuses(tmp_path, change, word):
    with pytest.raises(DesignError, match=word):
        characterise.load(write_document(tmp_path, change))


@pytest.mark.parametrize("cell", list(dict.fromkeys(periphery.INVERSE.values())))
def test_load_refuses_a_missing_inverse(tmp_path, cell):
    def drop(data):
        del data["points"][0]["cells"][cell]

    with pytest.raises(DesignError, match=f"no key '{cell}'"):
        characterise.load(write_document(tmp_path, drop))


def test_load_refuses_nan(tmp_path):
    text = json.dumps(document()).replace('"input_ff": 1.5', '"input_ff": NaN', 1)
    with pytest.raises(DesignError, match="NaN"):
        characterise.load(write_document(tmp_path, text=text))


def test_load_refuses_truncated(tmp_path):
    text = json.dumps(document())
    with pytest.raises(DesignError, match="not valid JSON"):
        characterise.load(write_document(tmp_path, text=text[: len(text) // 2]))


def test_load_missing(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        characterise.load(tmp_path / "absent.json")


# =============================================================================
# Signed quantities of a real corner file
# =============================================================================

POINT_CASE = REPO / "tests" / "cases" / "char_tt_point.json"
BUFFER     = "sky130_fd_sc_hd__buf_1"
SMALLEST   = math.ulp(0.0)


@pytest.fixture(scope="module")
def real_file():
    return json.loads(POINT_CASE.read_text())


def entry_at(point, keys):
    """The list or object that holds the last key, and that key."""
    for key in keys[:-1]:
        point = point[key]
    return point, keys[-1]


def negate(value):
    return -value


def zero(_):
    return 0.0


def smallest(_):
    return SMALLEST


def write_changed(tmp_path, data, keys, change):
    data = copy.deepcopy(data)
    holder, key = entry_at(data["points"][0], keys)
    holder[key] = change(holder[key])
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    return path


def test_real_file_passes(real_file, tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(real_file))
    characterise.load(path)


def test_real_file_without_inv_16_refused(real_file, tmp_path):
    data = copy.deepcopy(real_file)
    del data["points"][0]["cells"]["sky130_fd_sc_hd__inv_16"]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DesignError, match="points.0..cells has no key 'sky130_fd_sc_hd__inv_16'"):
        characterise.load(path)


CAP      = ("caps", "nfet", "gate_area_ff_um2")
CAP_LOW  = ("caps", "pfet", "junction_perimeter_ff_um_lower")
DELAY    = ("cells", BUFFER, "rise", "delay_ns", 0)
FALL     = ("cells", "sky130_fd_sc_hd__nor4_1", "fall", "delay_ns", 6)
SLEW     = ("cells", BUFFER, "fall", "slew_ns", 3)
IN_SLEW  = ("cells", BUFFER, "input_slew_ns")
IN_CAP   = ("cells", "sky130_fd_sc_hd__inv_1", "input_ff")
R_LOW    = ("cells", BUFFER, "r_low_ohm")
R_HIGH   = ("cells", BUFFER, "r_high_ohm")
LOAD     = ("cells", BUFFER, "loads_ff", 0)
SIGMA_ID = ("mismatch", "nfet", 0, "sigma_id_pct")
SIGMA_VT = ("mismatch", "pfet", 0, "sigma_vt_mv")
VDD      = ("vdd",)
GRID     = ("v", 5)
SOURCE   = ("vs", 0)
ON       = ("fets", "nfet", 0, "id_ua", 0, -1, -1)
STACK_ON = ("stacks", "pfet", 0, "bottom_on_ua", -1, -1)


@pytest.mark.parametrize("keys, change, word", [
    (CAP,      negate, "points[0].caps.nfet.gate_area_ff_um2 is -5.6678, not positive"),
    (CAP,      zero,   "points[0].caps.nfet.gate_area_ff_um2 is 0, not positive"),
    (CAP_LOW,  negate, "points[0].caps.pfet.junction_perimeter_ff_um_lower is -0.089031"),
    (DELAY,    negate, "points[0].cells.buf_1.rise.delay_ns[0] is -0.12772, not positive"),
    (FALL,     zero,   "points[0].cells.nor4_1.fall.delay_ns[6] is 0, not positive"),
    (SLEW,     negate, "points[0].cells.buf_1.fall.slew_ns[3] is -"),
    (IN_SLEW,  negate, "points[0].cells.buf_1.input_slew_ns is -0.0457, not positive"),
    (IN_CAP,   zero,   "points[0].cells.inv_1.input_ff is 0, not positive"),
    (R_LOW,    negate, "points[0].cells.buf_1.r_low_ohm is -1965, not positive"),
    (R_HIGH,   zero,   "points[0].cells.buf_1.r_high_ohm is 0, not positive"),
    (LOAD,     negate, "points[0].cells.buf_1.loads_ff[0] is -5, not positive"),
    (SIGMA_ID, negate, "points[0].mismatch.nfet[0].sigma_id_pct is -"),
    (SIGMA_VT, zero,   "points[0].mismatch.pfet[0].sigma_vt_mv is 0, not positive"),
    (VDD,      negate, "points[0].vdd is -1.62, not positive"),
    (GRID,     negate, "points[0].v[5] is -0.225, below zero"),
    (SOURCE,   lambda _: -SMALLEST, "points[0].vs[0] is -4.94066e-324, below zero"),
    (ON,       negate, "points[0].fets.nfet[0].id_ua: on current is -"),
    (ON,       zero,   "points[0].fets.nfet[0].id_ua: on current is 0 uA, not positive"),
    (STACK_ON, negate, "points[0].stacks.pfet[0].bottom_on_ua: on current is -"),
], ids=["cap", "cap zero", "cap lower half", "delay", "delay zero", "slew", "input slew",
        "input cap zero", "r_low", "r_high zero", "load", "sigma id", "sigma vt zero",
        "vdd", "grid", "source level", "on current", "on current zero", "stack on current"])
def test_signed_quantity_refused(tmp_path, real_file, keys, change, word):
    path = write_changed(tmp_path, real_file, keys, change)
    with pytest.raises(DesignError) as caught:
        characterise.load(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert word in str(caught.value)


@pytest.mark.parametrize("keys", [CAP, CAP_LOW, DELAY, FALL, SLEW, IN_SLEW, IN_CAP, R_LOW,
                                  R_HIGH, SIGMA_ID, SIGMA_VT, ON, STACK_ON],
                         ids=["cap", "cap lower half", "delay", "fall delay", "slew",
                              "input slew", "input cap", "r_low", "r_high", "sigma id",
                              "sigma vt", "on current", "stack on current"])
def test_smallest_positive_passes(tmp_path, real_file, keys):
    path = write_changed(tmp_path, real_file, keys, smallest)
    if keys == CAP:
        # The upper half is twice the full swing less the lower half
        data = json.loads(path.read_text())
        data["points"][0]["caps"]["nfet"]["gate_area_ff_um2_lower"] = SMALLEST
        path.write_text(json.dumps(data))
    characterise.load(path)


def test_whole_table_negated_refused(tmp_path, real_file):
    def flip(table):
        return [[[-value for value in row] for row in plane] for plane in table]

    path = write_changed(tmp_path, real_file, ("fets", "pfet", 0, "id_ua"), flip)
    with pytest.raises(DesignError, match=re.escape("fets.pfet[0].id_ua: on current")):
        characterise.load(path)


def test_reverse_currents_pass(tmp_path, real_file):
    # Drain below a raised source drives the current the other way
    path = write_changed(tmp_path, real_file, ("fets", "nfet", 0, "id_ua", 4, 0, 0),
                         lambda value: -abs(value) - 100.0)
    characterise.load(path)


@pytest.mark.parametrize("lower, passes", [(2.0, False), (2.0 - 1e-9, True)])
def test_upper_half_limit(tmp_path, real_file, lower, passes):
    full = real_file["points"][0]["caps"]["nfet"]["gate_width_ff_um"]
    path = write_changed(tmp_path, real_file, ("caps", "nfet", "gate_width_ff_um_lower"),
                         lambda _: lower * full)
    if passes:
        characterise.load(path)
        return
    with pytest.raises(DesignError, match=re.escape(
            "points[0].caps.nfet.gate_width_ff_um_lower is twice gate_width_ff_um or "
            "more, so the upper half is not positive")):
        characterise.load(path)


@pytest.mark.parametrize("keys, step, word", [
    (("cells", BUFFER, "loads_ff", 1), 0.0,   "points[0].cells.buf_1.loads_ff does not rise"),
    (("cells", BUFFER, "loads_ff", 1), 1e-9,  None),
    (("v", 1),                         0.0,   "points[0].v does not rise"),
    (("v", 1),                         1e-12, None),
    (("vs", 1),                        0.0,   "points[0].vs does not rise"),
    (("vs", 1),                        1e-12, None),
], ids=["loads equal", "loads rising", "grid equal", "grid rising", "sources equal",
        "sources rising"])
def test_rising_limit(tmp_path, real_file, keys, step, word):
    holder, key = entry_at(real_file["points"][0], keys)
    before = holder[key - 1]
    path = write_changed(tmp_path, real_file, keys, lambda _: before + step)
    if word is None:
        characterise.load(path)
        return
    with pytest.raises(DesignError, match=re.escape(word)):
        characterise.load(path)


@pytest.mark.parametrize("keys, value, word", [
    (("v", 0),  1e-9, "points[0].v does not start at 0"),
    (("v", -1), 1.63, "points[0].v ends at 1.63, not at vdd 1.62"),
], ids=["start", "end"])
def test_grid_ends(tmp_path, real_file, keys, value, word):
    path = write_changed(tmp_path, real_file, keys, lambda _: value)
    with pytest.raises(DesignError, match=re.escape(word)):
        characterise.load(path)


def test_grid_end_within_rounding_passes(tmp_path, real_file):
    characterise.load(write_changed(tmp_path, real_file, ("v", -1), lambda _: 1.62001))


def test_run_writes_no_refused_corner(tmp_path, monkeypatch):
    program = tmp_path / "ngspice"
    program.write_text(f"#!{sys.executable}\n")
    program.chmod(0o755)
    monkeypatch.setattr(characterise, "_tools",
                        lambda: (os.fspath(program), "models.lib", "cells.spice"))

    def collect(plan, folder):
        data = document()
        data["points"][0]["cells"][BUFFER]["fall"]["delay_ns"][4] = -0.2
        return data

    monkeypatch.setattr(characterise, "_collect", collect)
    done = []
    out = tmp_path / "out"
    with pytest.raises(DesignError, match=re.escape(
            "tt: points[0].cells.buf_1.fall.delay_ns[4] is -0.2, not positive")):
        characterise.run(LIMITS, ["tt"], out, jobs=1,
                         progress=lambda *arguments: done.append(arguments))
    assert list(out.glob("*.json")) == []
    assert done == []


@pytest.fixture
def char_folder(tmp_path):
    """A characterisation folder of the built corners, with tt open to change."""
    folder = tmp_path / "char"
    folder.mkdir()
    for name in ("ss", "ff", "sf", "fs"):
        if not (BUILT / f"{name}.json").is_file():
            pytest.fail(f"{BUILT / name}.json is missing, run `make char` first")
        (folder / f"{name}.json").symlink_to(BUILT / f"{name}.json")
    return folder


@pytest.mark.parametrize("keys, word", [
    (("caps", "nfet", "gate_area_ff_um2"),    "caps.nfet.gate_area_ff_um2 is -"),
    (("cells", BUFFER, "rise", "delay_ns", 2), "cells.buf_1.rise.delay_ns[2] is -"),
], ids=["cap", "delay"])
def test_sizer_refuses_negated_entry(char_folder, keys, word):
    data = json.loads((BUILT / "tt.json").read_text())
    for point in data["points"]:
        holder, key = entry_at(point, keys)
        holder[key] = -holder[key]
    (char_folder / "tt.json").write_text(json.dumps(data))
    out = char_folder.parent / "design.json"
    result = gosport(["size", "--char", str(char_folder), "-o", str(out)])
    refused(result, word)
    assert str(char_folder / "tt.json") in result.stderr
    assert not out.exists()


# =============================================================================
# Command line
# =============================================================================

def run_cli(arguments, environment=None):
    return gosport(["characterise", *arguments], environment)


def assert_refused(result, word, out):
    refused(result, word)
    assert not out.exists()


def test_cli_unknown_corner(tmp_path):
    out = tmp_path / "out"
    result = run_cli(["--corner", "tt", "--corner", "xx", "--out", str(out)])
    assert_refused(result, "no corner named xx", out)


def test_cli_without_ngspice(tmp_path):
    environment = python_only(tmp_path)
    out = tmp_path / "out"
    result = run_cli(["--corner", "tt", "--out", str(out)], environment)
    assert_refused(result, "ngspice is not on PATH", out)


def test_cli_empty_pdk_root(tmp_path):
    root = tmp_path / "pdk"
    root.mkdir()
    environment = dict(os.environ, PDK_ROOT=str(root))
    out = tmp_path / "out"
    result = run_cli(["--corner", "tt", "--out", str(out)], environment)
    assert_refused(result, "missing", out)


def test_cli_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if key != "PDK_ROOT"}
    out = tmp_path / "out"
    result = run_cli(["--corner", "tt", "--out", str(out)], environment)
    assert_refused(result, "PDK_ROOT is not set", out)


def test_cli_limits_of_another_kit(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit  = "sky130"', 'kit  = "nokit"'))
    out = tmp_path / "out"
    result = run_cli(["--limits", str(limits), "--out", str(out)])
    assert_refused(result, "kit 'nokit'", out)


def fake_path(tmp_path, body):
    environment = python_only(tmp_path)
    program = tmp_path / "bin" / "ngspice"
    program.write_text(f"#!{sys.executable}\n{body}")
    program.chmod(0o755)
    return environment


@pytest.mark.parametrize("body, word", [
    ("print('Error: planted failure')\nraise SystemExit(1)\n", "Error: planted failure"),
    ("raise SystemExit(3)\n",                                   "exit 3"),
    ("print('No. of Data Rows : 0')\n",                         "did not write it"),
])
def test_cli_failed_simulation(tmp_path, body, word):
    out = tmp_path / "out"
    result = run_cli(["--corner", "tt", "--out", str(out)], fake_path(tmp_path, body))
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1 and lines[0].startswith("gosport: ")
    assert word in lines[0]
    assert list(out.glob("*.json")) == []


def test_cli_missing_limits(tmp_path):
    out = tmp_path / "out"
    result = run_cli(["--limits", str(tmp_path / "absent.toml"), "--out", str(out)])
    assert_refused(result, "no such file", out)


def test_cli_garbled_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text()[:300] + "\n[[corner]\n")
    out = tmp_path / "out"
    result = run_cli(["--limits", str(limits), "--out", str(out)])
    assert_refused(result, "not valid TOML", out)


@pytest.mark.parametrize("option, word", [
    (["-j", "0"],       "jobs 0 is not a positive count"),
    (["--jobs", "-1"],  "jobs -1 is not a positive count"),
    (["-j", "two"],     "invalid int value: 'two'"),
    (["--jobs", "1.5"], "invalid int value: '1.5'"),
    (["-j"],            "expected one argument"),
], ids=["zero", "negative", "text", "fraction", "missing"])
def test_cli_refuses_job_count(tmp_path, option, word):
    out = tmp_path / "out"
    assert_refused(run_cli(["--corner", "tt", *option, "--out", str(out)]), word, out)


def test_cli_one_job_is_a_count(tmp_path):
    body = "print('Error: planted failure')\nraise SystemExit(1)\n"
    out = tmp_path / "out"
    result = run_cli(["--corner", "tt", "-j", "1", "--out", str(out)],
                     fake_path(tmp_path, body))
    assert result.returncode == 2
    assert "Error: planted failure" in result.stderr


@pytest.mark.parametrize("option, jobs", [([], None), (["-j", "3"], 3), (["--jobs", "1"], 1)])
def test_cli_passes_jobs_and_reports_corners(tmp_path, monkeypatch, capsys, option, jobs):
    from gosport import cli
    seen = {}

    def fake_run(limits_path, corners, out_dir, jobs=None, progress=None):
        seen["jobs"] = jobs
        progress("tt", 12.4)
        progress("ss", 130.6)
        return []

    monkeypatch.setattr(characterise, "run", fake_run)
    assert cli.main(["characterise", *option, "--out", str(tmp_path)]) == 0
    assert seen["jobs"] == jobs
    assert capsys.readouterr().err.splitlines() == ["corner tt done after 12 s",
                                                    "corner ss done after 131 s"]


# =============================================================================
# Results of make char
# =============================================================================

@pytest.fixture(scope="module")
def corners():
    result = {}
    for name in ("tt", "ss", "ff", "sf", "fs"):
        path = BUILT / f"{name}.json"
        if not path.is_file():
            pytest.fail(f"{path} is missing, run `make char` first")
        result[name] = characterise.load(path)
    return result


def saturation(point, kind):
    """Current at gate and drain at vdd, source at the rail, 0.42/0.15 um."""
    fet = point["fets"][kind][0]
    assert (fet["w"], fet["l"]) == (0.42, 0.15)
    return fet["id_ua"][0][-1][-1]


def pairs(corners, first, second):
    for one, other in zip(corners[first]["points"], corners[second]["points"]):
        assert (one["temp"], one["vdd"]) == (other["temp"], other["vdd"])
        yield one, other


def test_ss_nfet_below_ff(corners):
    for ss, ff in pairs(corners, "ss", "ff"):
        assert saturation(ss, "nfet") < saturation(ff, "nfet")


def test_sf_nfet_above_ss(corners):
    for sf, ss in pairs(corners, "sf", "ss"):
        assert saturation(sf, "nfet") > saturation(ss, "nfet")


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_pfet_weaker_than_nfet(corners, name):
    for point in corners[name]["points"]:
        ratio = saturation(point, "nfet") / saturation(point, "pfet")
        assert 1.75 <= ratio <= 4.0, (point["temp"], point["vdd"], ratio)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_stack_orders_agree_with_both_gates_on(corners, kind):
    point = corners["tt"]["points"][0]
    for stack in point["stacks"][kind]:
        top = stack["top_on_ua"][-1]
        bottom = stack["bottom_on_ua"][-1]
        for drain in range(1, SIZE):
            assert top[drain] == pytest.approx(bottom[drain], rel=0.005), drain
        assert top[-1] > 10.0


# =============================================================================
# Inverses of the write drivers
# =============================================================================

@pytest.mark.parametrize("driver", design.BUFFERS)
def test_every_write_driver_and_its_inverse_are_characterised(driver):
    inverse = periphery.inverse(driver)
    assert driver in characterise.CELLS
    assert inverse in characterise.CELLS
    assert characterise.inverting(inverse)
    assert not characterise.inverting(driver)
    assert characterise._other_inputs(inverse) == []
    assert characterise.bench_buffer(inverse) == driver


def rendered(corner="tt"):
    limits_data = limits.load(LIMITS)
    plan = characterise._plan(limits_data.corner(corner), limits_data.points([corner]))
    return plan, characterise._render(plan, "models.lib", "cells.spice")


def measured_cells(deck, prefix):
    """Kit cells of the deck's instances named prefix and a cell index."""
    return {line.split()[-1] for line in deck.splitlines()
            if re.match(rf"{prefix}\d", line)}


def test_inverses_run_in_their_own_phase():
    # Added to the other cells' transient they moved its time steps and slews
    _, decks = rendered()
    kit, inverses = set(characterise.KIT_CELLS), set(characterise.INVERSES)
    assert measured_cells(decks["tran"]["tran.sp"], "xc") == kit
    assert measured_cells(decks["mismatch"]["mismatch.sp"], "xr") == kit
    assert measured_cells(decks["inverse"]["inverse.sp"], "xc") == inverses
    assert measured_cells(decks["inverse"]["inverse.sp"], "xr") == inverses
    assert measured_cells(decks["inverse"]["inverse.sp"], "xb") == {
        driver for driver, inverse in periphery.INVERSE.items()
        if inverse in inverses}
    assert characterise.INVERSES == tuple(
        f"sky130_fd_sc_hd__inv_{drive}" for drive in (2, 4, 8, 16))


@pytest.fixture
def inverse_folder(tmp_path):
    source = BUILT / "tt" / "inverse"
    if not source.is_dir():
        pytest.fail(f"{source} is missing, run `make char` first")
    folder = tmp_path / "inverse"
    shutil.copytree(source, folder)
    return folder


def read_inverses(folder, point):
    path = folder / point["inverse_output"]
    columns = characterise._transient(path, characterise.tran_vectors(characterise.INVERSES,
                                                                      caps=False))
    return characterise._cells(point, columns, path, folder / point["inverse_drive"],
                               characterise.INVERSES)


def test_inverse_phase_gives_the_corner_file(inverse_folder):
    plan, _ = rendered()
    built = characterise.load(BUILT / "tt.json")
    for index, point in enumerate(plan["points"]):
        cells = read_inverses(inverse_folder, point)
        assert list(cells) == list(characterise.INVERSES)
        for cell, entry in cells.items():
            assert entry == built["points"][index]["cells"][cell]

        # Each doubling of the drive halves the output resistance
        resistances = [cells[cell]["r_low_ohm"] for cell in characterise.INVERSES]
        for weaker, stronger in zip(resistances, resistances[1:]):
            assert stronger == pytest.approx(weaker / 2, rel=0.02)


def test_inverse_phase_without_its_drive_file_fails(inverse_folder):
    plan, _ = rendered()
    point = plan["points"][0]
    (inverse_folder / point["inverse_drive"]).unlink()
    with pytest.raises(DesignError, match="inverse_drive_p0.txt: missing"):
        read_inverses(inverse_folder, point)


def test_inverse_phase_with_a_garbled_output_fails(inverse_folder):
    plan, _ = rendered()
    point = plan["points"][0]
    path = inverse_folder / point["inverse_output"]
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DesignError, match="inverse_p0.txt:6: line does not parse"):
        read_inverses(inverse_folder, point)
