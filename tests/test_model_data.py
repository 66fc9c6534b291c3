# =============================================================================
# test_model_data.py  equations on the characterised corners
# =============================================================================

import json

import numpy as np
import pytest

from conftest import REPO
from gosport import characterise, model
from gosport.tables import PointData

CHAR    = REPO / "build" / "char"
CELLCAP = json.loads((REPO / "designs" / "cellcap.json").read_text(encoding="utf-8"))
CASES   = REPO / "tests" / "cases"


def corner(name):
    path = CHAR / f"{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make char first")
    data = characterise.load(path)
    return {PointData(data["corner"], data["process"], entry).label:
            PointData(data["corner"], data["process"], entry) for entry in data["points"]}


@pytest.fixture(scope="module")
def slow():
    return corner("ss")


def design(name):
    return json.loads((CASES / f"{name}.json").read_text(encoding="utf-8"))


# =============================================================================
# Second methods inside the characterisation
# =============================================================================

@pytest.mark.parametrize("name", ["ss", "sf"])
def test_stack_solver_against_simulated_stacks(name):
    # The stacks solved from single-device tables against ngspice's stacks
    for point in corner(name).values():
        grid = point.raw["v"]
        for kind in ("nfet", "pfet"):
            for entry in point.raw["stacks"][kind]:
                fet = point.fet(kind, entry["w"], entry["l"])
                for key in ("top_on_ua", "bottom_on_ua"):
                    for gate in range(12, 37, 6):
                        for drain in range(6, 37, 6):
                            vg, vd = grid[gate], grid[drain]
                            if key == "top_on_ua":
                                solved, _ = model.stack([(fet, point.vdd)], [(fet, vg)], vd)
                            else:
                                solved, _ = model.stack([(fet, vg)], [(fet, point.vdd)], vd)
                            simulated = entry[key][gate][drain]
                            if abs(simulated) > 5:
                                assert solved == pytest.approx(simulated, rel=0.05), \
                                    (point.label, kind, key, vg, vd)


@pytest.mark.parametrize("name", ["tt", "fs"])
def test_transfer_curve_against_simulated_inverters(name):
    # The current-balance curve from the tables within 30 mV of ngspice's
    for point in corner(name).values():
        for curve in point.raw["vtc"]:
            pull_up = point.fet("pfet", curve["pu"]["w"], curve["pu"]["l"])
            pull_down = point.fet("nfet", curve["pd"]["w"], curve["pd"]["l"])
            vin = np.asarray(curve["vin"])
            low, high = np.zeros_like(vin), np.full_like(vin, point.vdd)
            for _ in range(40):
                vout = (low + high) / 2
                flow = (pull_up.currents(point.vdd - vin, point.vdd - vout)
                        - pull_down.currents(vin, vout))
                low = np.where(flow > 0, vout, low)
                high = np.where(flow > 0, high, vout)
            error = np.abs((low + high) / 2 - np.asarray(curve["vout"]))
            steep = np.abs(np.gradient(np.asarray(curve["vout"]), vin)) > 3
            assert error[~steep].max() < 0.03, point.label


# =============================================================================
# Review findings
# =============================================================================

def test_stack_three_times_p1_fails_the_dip_check(slow):
    # DR16: n1 to n4 at 1.26 um against p1 at 0.42 um, buf_1 word lines
    point = slow["ss:1.62:125"]
    circuit = model.Circuit(design("design_dip3"), CELLCAP, point)
    assert model.FIGURES["dip_margin_mv"](circuit) < 0


def test_minimum_stack_passes_the_dip_check(slow):
    point = slow["ss:1.62:125"]
    circuit = model.Circuit(design("design_min"), CELLCAP, point)
    assert model.FIGURES["dip_margin_mv"](circuit) > 0


def test_static_keeper_of_the_review_stalls_a_read_of_one(slow):
    # DR11: a 0.42/1.0 um static keeper against the minimum p1 at ss, -40 C
    data = design("design_min")
    data["periphery"]["keeper"] = {"kind": "static", "nfet": {"w": 0.42, "l": 1.0},
                                   "pfet": {"w": 0.42, "l": 1.0}}
    circuit = model.Circuit(data, CELLCAP, slow["ss:1.62:-40"])
    assert circuit.fight_levels()[0] < circuit.trip()
    assert circuit.read_time("read1_idle") == model.WINDOW_NS


def test_gated_keeper_reads_the_minimum_pair(slow):
    circuit = model.Circuit(design("design_min"), CELLCAP, slow["ss:1.62:-40"])
    assert circuit.read_time("read1_idle") < 1.5
    assert circuit.keeper_margin() > 0
