# =============================================================================
# test_characterise.py  characterisation outputs, corner files and results
# =============================================================================

import copy
import json
import math
import os
import re
import sys

import pytest

from conftest import REPO, gosport, python_only
from conftest import assert_refused as refused
from gosport import characterise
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
        "temp": -40.0, "vdd": 1.62, "v": table(size), "vs": list(characterise.SOURCES),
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
