# =============================================================================
# test_validate.py  committed comparisons of the equations with benches
# =============================================================================

import json
from pathlib import Path

import pytest

from conftest import REPO
from gosport import bench, limits, model, validate
from gosport.design import DesignError, load

RESULTS = json.loads((REPO / validate.RESULTS).read_text(encoding="utf-8"))
ROWS    = RESULTS["rows"]
CELLCAP = json.loads((REPO / validate.CELLCAP).read_text(encoding="utf-8"))

# Comparisons outside tolerance, kept as listed misses with their reason
MISSES = {}


def row_id(row):
    return f"{Path(row['design']).stem}-{row['figure']}"


@pytest.fixture(scope="module")
def characterisation():
    folder = REPO / validate.CHAR
    if not all((folder / f"{corner}.json").is_file() for corner in ("tt", "ss", "ff", "sf", "fs")):
        pytest.fail(f"{folder} lacks a corner; run make char first")
    return validate.Characterisation(folder)


# =============================================================================
# Committed table
# =============================================================================

def test_every_kind_at_both_designs():
    kinds = {kind for kind, *_ in validate.KINDS}
    for design in validate.DESIGNS:
        found = {row["kind"] for row in ROWS if row["design"] == design}
        assert found == kinds, design


@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_committed_row_within_tolerance(row, request):
    if row_id(row) in MISSES:
        request.applymarker(pytest.mark.xfail(reason=MISSES[row_id(row)], strict=True))
    _, within, _ = validate.compare(row["predicted"], row["simulated"], row["unit"])
    assert within, f"{row['kind']}: predicted {row['predicted']}, bench {row['simulated']}"
    assert row["within"] == within


@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_committed_prediction_is_current(row, characterisation):
    # The equations, the characterisation and cellcap still give the committed figure
    design = load(REPO / row["design"])
    point = characterisation.point(row["point"], limits.load(REPO / limits.LIMITS))
    predicted = model.figures(design, CELLCAP, point, [row["figure"]])[row["figure"]]
    if row["unit"] in ("ns", "fF"):
        assert predicted == pytest.approx(row["predicted"], rel=0.01)
    else:
        scale = 1000.0 if row["unit"] == "V" else 1.0
        assert abs(predicted - row["predicted"]) * scale < 2.0


def test_sized_design_is_compared_at_its_limiting_read():
    sized = json.loads((REPO / "designs" / "rf16x16.json").read_text(encoding="utf-8"))
    row = next(row for row in sized["sizing"]["rows"] if row["row"] == "read_access")
    figures = sized["sizing"]["points"][row["point"]]
    case = max(model.READS, key=lambda name: figures[f"{name}_ns"])
    assert ("designs/rf16x16.json", (case,)) in validate.PROBES
    assert bench.CASES[case].point == row["point"]

    committed = [entry for entry in ROWS if entry["design"] == "designs/rf16x16.json"]
    assert [entry["case"] for entry in committed] == [case]
    assert committed[0]["predicted"] == pytest.approx(figures[f"{case}_ns"], abs=1e-4)
    assert committed[0]["within"]


def test_bench_still_gives_the_committed_read(tmp_path):
    row = next(row for row in ROWS
               if row["figure"] == "read1_idle_ns" and row["design"].endswith("design_min.json"))
    path = REPO / row["design"]
    deck = bench.render(load(path), path, CELLCAP, "read1_idle", tmp_path / "decks")
    figures = bench.run(deck, tmp_path / "run")
    assert figures["read_ns"] == pytest.approx(row["simulated"], rel=0.01)


# =============================================================================
# Comparison rules
# =============================================================================

@pytest.mark.parametrize("predicted, simulated, within", [
    (1.19, 1.0, True), (1.21, 1.0, False), (0.81, 1.0, True), (0.79, 1.0, False),
])
def test_time_tolerance_edges(predicted, simulated, within):
    assert validate.compare(predicted, simulated, "ns")[1] == within


@pytest.mark.parametrize("predicted, simulated, unit, within", [
    (0.559, 0.5, "V", True), (0.561, 0.5, "V", False),
    (441.0, 500.0, "mV", True), (439.0, 500.0, "mV", False),
])
def test_voltage_tolerance_edges(predicted, simulated, unit, within):
    assert validate.compare(predicted, simulated, unit)[1] == within


def test_hold_curves_that_rise_are_refused():
    curves = {"vin": [0.0, 0.9, 1.8], "q0": [1.8, 1.0, 1.5], "qb0": [1.8, 0.9, 0.0],
              "q1": [1.8, 0.9, 0.0], "qb1": [1.8, 0.9, 0.0]}
    with pytest.raises(model.ModelError, match="not monotonic"):
        validate.measured("hold_snm", curves)


def test_missing_characterisation_fails(tmp_path):
    chars = validate.Characterisation(tmp_path)
    with pytest.raises(DesignError, match="make char"):
        chars.point("ss:1.62:125", limits.load(REPO / limits.LIMITS))


def test_unknown_case_refused(tmp_path):
    with pytest.raises(DesignError, match="no bench case"):
        validate.run(cases=["read2_idle"], out=tmp_path / "v.json", table=None)
