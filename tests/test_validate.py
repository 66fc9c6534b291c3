# =============================================================================
# test_validate.py  committed comparisons of the equations with benches
# =============================================================================

import json

import pytest

from conftest import REPO
from gosport import bench, cli, limits, model, sizer, validate
from gosport.design import DesignError, load

RESULTS = json.loads((REPO / validate.RESULTS).read_text(encoding="utf-8"))
ROWS    = RESULTS["rows"]
CELLCAP = json.loads((REPO / validate.CELLCAP).read_text(encoding="utf-8"))


def row_id(row):
    return validate.row_id(row)


def listed(request, name):
    """Mark a listed miss as a strict xfail with its reason."""
    if name in validate.MISSES:
        request.applymarker(pytest.mark.xfail(reason=validate.MISSES[name], strict=True))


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
    listed(request, row_id(row))
    kind = validate.BY_FIGURE[row["figure"]]
    _, within, _ = validate.compare(kind, row["predicted"], row["simulated"])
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


@pytest.mark.parametrize("case", bench.WRITES)
def test_sized_write_with_unequal_drivers_agrees_with_the_bench(tmp_path, characterisation, case):
    # buf_1 and inv_1 have different output devices, so these writes tell the lines apart
    path = REPO / "designs" / "rf16x16.json"
    design = load(path)
    assert design["periphery"]["write_driver"] == "sky130_fd_sc_hd__buf_1"
    deck = bench.render(design, path, CELLCAP, case, tmp_path / "decks")
    assert "wblb sky130_fd_sc_hd__inv_1" in open(deck, encoding="utf-8").read()
    simulated = bench.run(deck, tmp_path / "run")["write_ns"]
    kind = next(kind for kind in validate.KINDS if kind.case == case)
    point = characterisation.point(bench.CASES[case].point, limits.load(REPO / limits.LIMITS))
    predicted = validate.predict(design, CELLCAP, point, [kind])[kind.figure]
    _, within, shown = validate.compare(kind, predicted, simulated)
    assert within, f"predicted {predicted:.4f} ns, bench {simulated:.4f} ns, {shown}"


def written_side(deck):
    """Word and side of the write that a rendered write deck runs.

    The side is the storage node that starts at 1 and is pulled low, read
    from the deck's start state and its data level, not from the case name.
    """
    lines = [" ".join(line.split()) for line in open(deck, encoding="utf-8")]
    data = next(line.split()[3] for line in lines if line.startswith("Vdata "))
    measure = next(line for line in lines if line.startswith("meas tran flip_edge "))
    node = measure.split("v(")[1].split(")")[0]
    word = int(node[-1])
    stored = next(line for line in lines if line.startswith(f".ic v({node})="))
    q = float(stored.split("=")[1])
    assert (q > 0) != (float(data) > 0), "the deck writes the value already stored"
    return word, "q" if q > 0 else "qb"


def test_each_write_case_has_the_figure_of_its_own_side(tmp_path, characterisation):
    # At the sized design's point the two sides differ by far more than the
    # tolerance of a comparison, so a swapped pair cannot pass
    path = REPO / "designs" / "rf16x16.json"
    design = load(path)
    writes = [kind for kind in validate.KINDS if kind.bench_figure == "write_ns"]
    assert {kind.case for kind in writes} == set(bench.WRITES)
    sides = set()
    for kind in writes:
        deck = bench.render(design, path, CELLCAP, kind.case, tmp_path / "decks")
        word, side = written_side(deck)
        sides.add((word, side))
        point = characterisation.point(bench.CASES[kind.case].point, limits.load(REPO / limits.LIMITS))
        circuit = model.Circuit(design, CELLCAP, point)
        own, other = circuit.write_time(word, side), circuit.write_time(word, model.OTHER[side])
        assert abs(own - other) > 0.1 * own
        assert validate.predict(design, CELLCAP, point, [kind])[kind.figure] == own, kind.case
    assert sides == {(0, "q"), (0, "qb")}


def test_committed_write_rows_are_the_cases_own_figures():
    for row in ROWS:
        kind = validate.BY_FIGURE[row["figure"]]
        assert (row["case"], row["kind"]) == (kind.case, kind.name), row_id(row)
    assert "write_time_ns" not in validate.BY_FIGURE


# =============================================================================
# Comparison rules
# =============================================================================

def kind(figure):
    return validate.BY_FIGURE[figure]


@pytest.mark.parametrize("predicted, simulated, within", [
    (1.19, 1.0, True), (1.21, 1.0, False), (0.81, 1.0, True), (0.79, 1.0, False),
])
def test_time_tolerance_edges(predicted, simulated, within):
    assert validate.compare(kind("read1_idle_ns"), predicted, simulated)[1] == within


@pytest.mark.parametrize("predicted, simulated, figure, within", [
    (0.559, 0.5, "dip_v", True), (0.561, 0.5, "dip_v", False),
    (441.0, 500.0, "hold_snm_mv", True), (439.0, 500.0, "hold_snm_mv", False),
])
def test_voltage_tolerance_edges(predicted, simulated, figure, within):
    assert validate.compare(kind(figure), predicted, simulated)[1] == within


@pytest.mark.parametrize("figure, predicted, simulated, side", [
    ("read1_idle_ns", 4.0, 4.0, "model and bench"),
    ("read0_after1_other_ns", 4.0, 3.6, "model"),
    ("read0_after1_other_ns", 3.6, 4.0, "bench"),
    ("write0_word0_ns", 4.0, 4.0, "model and bench"),
    ("write0_word0_ns", 4.0, 0.2, "model"),
    ("write0_word0_ns", 0.2, 4.0, "bench"),
    ("write1_word0_ns", 4.0, 4.0, "model and bench"),
    ("write1_word0_ns", 4.0, 0.2, "model"),
    ("write1_word0_ns", 0.2, 4.0, "bench"),
    ("write_trip_mv", 0.0, 0.0, "model and bench"),
    ("write_trip_mv", 0.0, 30.0, "model"),
    ("write_trip_mv", 30.0, 0.0, "bench"),
    ("hold_snm_mv", 0.0, 0.0, "model and bench"),
    ("hold_snm_mv", 0.0, 40.0, "model"),
    ("hold_snm_mv", 40.0, 0.0, "bench"),
])
def test_no_event_fails_on_either_side(figure, predicted, simulated, side):
    _, within, shown = validate.compare(kind(figure), predicted, simulated)
    assert not within
    assert shown == f"no event in the {side}"


@pytest.mark.parametrize("figure, predicted, simulated, within", [
    ("read1_idle_ns", 3.999, 3.999, True),
    ("write_trip_mv", 0.5, 0.5, True),
    ("fight_level0_v", 0.0, 0.0, True),
    ("dip_v", 0.0, 0.03, True),
])
def test_values_beside_the_no_event_compare(figure, predicted, simulated, within):
    assert validate.compare(kind(figure), predicted, simulated)[1] == within


@pytest.mark.parametrize("predicted, simulated", [
    (float("nan"), 1.0), (1.0, float("nan")), (float("inf"), 1.0), (None, 1.0), (1.0, "1.0"),
    (True, 1.0), (0.0, 0.0), (1.0, -1.0),
])
def test_garbled_figure_never_agrees(predicted, simulated):
    assert not validate.compare(kind("c_rbl_ff"), predicted, simulated)[1]


def test_no_event_values_are_the_equations_own():
    assert bench.NO_EVENT["read_ns"] is model.WINDOW_NS
    assert bench.NO_EVENT["write_ns"] is model.WINDOW_NS
    for figure in ("read_ns", "write_ns", "trip_mv", "snm_mv"):
        assert any(item.bench_figure == figure for item in validate.KINDS), figure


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


# =============================================================================
# Runs that must fail
# =============================================================================

class Points:
    """A characterisation that the stubbed equations never read."""

    def __init__(self, folder=None):
        pass

    def point(self, label, limits_data):
        return label


def stub(monkeypatch, predicted, simulated, case="read1_idle"):
    """Equations and bench of one case replaced by fixed figures."""
    kinds = [(figure, bench_figure) for _, name, figure, bench_figure, _ in validate.KINDS
             if name == case]
    monkeypatch.setattr(validate, "Characterisation", Points)
    monkeypatch.setattr(validate, "predict", lambda design, cellcap, point, chosen:
                        {figure: predicted for figure, _ in kinds})
    monkeypatch.setattr(validate, "_bench", lambda path, data, cellcap, name:
                        ("deck.sp", {bench_figure: simulated for _, bench_figure in kinds}))
    monkeypatch.setattr(validate, "scaling", lambda *arguments, **options: [], raising=False)


def stubbed_run(tmp_path, case="read1_idle"):
    return validate.run(design_paths=["tests/cases/design_min.json"], cases=[case],
                        out=tmp_path / "v.json", table=tmp_path / "v.rst")


def committed_rows(tmp_path):
    return json.loads((tmp_path / "v.json").read_text(encoding="utf-8"))["rows"]


@pytest.mark.parametrize("case, predicted, simulated", [
    ("read1_idle", model.WINDOW_NS, model.WINDOW_NS),
    ("read1_idle", model.WINDOW_NS, 3.6),
    ("read1_idle", 3.6, model.WINDOW_NS),
    ("write0_word0", model.WINDOW_NS, model.WINDOW_NS),
    ("write0_word0", model.WINDOW_NS, 0.2),
    ("write0_word0", 0.2, model.WINDOW_NS),
    ("write1_word0", model.WINDOW_NS, model.WINDOW_NS),
    ("write1_word0", model.WINDOW_NS, 0.2),
    ("write1_word0", 0.2, model.WINDOW_NS),
    ("write_trip", 0.0, 0.0),
    ("write_trip", 0.0, 30.0),
    ("write_trip", 30.0, 0.0),
])
def test_no_event_never_agrees(tmp_path, monkeypatch, case, predicted, simulated):
    stub(monkeypatch, predicted, simulated, case)
    with pytest.raises(sizer.Unmet, match="out of tolerance"):
        stubbed_run(tmp_path, case)
    rows = committed_rows(tmp_path)
    assert [row["within"] for row in rows] == [False]
    assert "no event" in rows[0]["error"]


def test_run_pairs_each_write_case_with_its_own_figure(tmp_path, monkeypatch):
    # Figures 25 % apart, so a row that took the other side's figure would miss
    predicted = {"write0_word0_ns": 0.20, "write1_word0_ns": 0.16}
    simulated = {"write0_word0": 0.20, "write1_word0": 0.16}
    monkeypatch.setattr(validate, "Characterisation", Points)
    monkeypatch.setattr(validate, "predict", lambda design, cellcap, point, chosen:
                        {kind.figure: predicted[kind.figure] for kind in chosen})
    monkeypatch.setattr(validate, "_bench", lambda path, data, cellcap, name:
                        (f"{name}.sp", {"write_ns": simulated[name]}))
    monkeypatch.setattr(validate, "scaling", lambda *arguments, **options: [])
    validate.run(design_paths=["tests/cases/design_min.json"], cases=list(simulated),
                 out=tmp_path / "v.json", table=tmp_path / "v.rst")
    rows = committed_rows(tmp_path)
    assert [(row["case"], row["figure"], row["predicted"], row["simulated"], row["within"])
            for row in rows] == [("write0_word0", "write0_word0_ns", 0.20, 0.20, True),
                                 ("write1_word0", "write1_word0_ns", 0.16, 0.16, True)]


def test_real_figures_near_the_window_agree(tmp_path, monkeypatch):
    stub(monkeypatch, 3.9, 3.95)
    stubbed_run(tmp_path)
    assert [row["within"] for row in committed_rows(tmp_path)] == [True]


def test_out_of_tolerance_row_exits_1(tmp_path, monkeypatch, capsys):
    stub(monkeypatch, 1.25, 1.0)
    status = cli.main(["validate", "--design", "tests/cases/design_min.json", "--case",
                       "read1_idle", "-o", str(tmp_path / "v.json"),
                       "--table", str(tmp_path / "v.rst")])
    captured = capsys.readouterr()
    assert status == 1
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("gosport: ")
    assert "read of a 1" in lines[0]
    assert [row["within"] for row in committed_rows(tmp_path)] == [False]


def test_rows_within_tolerance_exit_0(tmp_path, monkeypatch, capsys):
    stub(monkeypatch, 1.19, 1.0)
    status = cli.main(["validate", "--design", "tests/cases/design_min.json", "--case",
                       "read1_idle", "-o", str(tmp_path / "v.json"),
                       "--table", str(tmp_path / "v.rst")])
    assert status == 0, capsys.readouterr().err


def test_listed_miss_that_agrees_fails(tmp_path, monkeypatch):
    stub(monkeypatch, 1.0, 1.0)
    monkeypatch.setitem(validate.MISSES, "design_min-read1_idle_ns", "a reason")
    with pytest.raises(sizer.Unmet, match="listed as a miss but agrees"):
        stubbed_run(tmp_path)


def test_listed_miss_does_not_fail(tmp_path, monkeypatch):
    stub(monkeypatch, 2.0, 1.0)
    monkeypatch.setitem(validate.MISSES, "design_min-read1_idle_ns", "a reason")
    stubbed_run(tmp_path)
    assert "no, listed miss" in (tmp_path / "v.rst").read_text(encoding="utf-8")


# =============================================================================
# Folded scaling against the drawn reference tile
# =============================================================================

@pytest.fixture(scope="module")
def wide(characterisation, tmp_path_factory):
    point = characterisation.point(validate.WIDE_POINT, limits.load(REPO / limits.LIMITS))
    rows = validate.scaling(CELLCAP, point, tmp_path_factory.mktemp("wide"))
    return {row["net"]: row for row in rows}


@pytest.mark.parametrize("net", validate.WIDE_NETS)
def test_wide_tile_total_within_10_percent(wide, net, request):
    listed(request, f"rf_pair_wide-{net}-total")
    row = wide[net]
    assert row["total_model"] == pytest.approx(row["total_tile"], rel=validate.WIDE_TOL), row


@pytest.mark.parametrize("net", validate.WIDE_NETS)
def test_wide_tile_junction_within_10_percent(wide, net, request):
    listed(request, f"rf_pair_wide-{net}-junction")
    row = wide[net]
    assert row["junction_model"] == pytest.approx(row["junction_tile"], rel=validate.WIDE_TOL), row


def test_wide_tile_flags_agree_with_the_figures(wide):
    for row in wide.values():
        for part in ("total", "junction"):
            inside = abs(row[f"{part}_model"] - row[f"{part}_tile"]) <= \
                validate.WIDE_TOL * row[f"{part}_tile"] + 1e-4
            assert row[f"{part}_within"] == inside, (row["net"], part)


def test_wide_tile_overlap_is_the_same_on_both_sides(wide):
    for row in wide.values():
        assert row["overlap_model"] == pytest.approx(row["overlap_tile"], abs=1e-3), row["net"]


@pytest.mark.parametrize("model_value, extracted, within", [
    (1.099, 1.0, True), (1.101, 1.0, False), (0.901, 1.0, True), (0.899, 1.0, False),
    (0.0, 0.0, True), (0.1, 0.0, False),
])
def test_scaling_tolerance_edges(model_value, extracted, within):
    assert validate._relative(model_value, extracted)[1] == within


def test_committed_table_is_the_results():
    committed = (REPO / validate.TABLE).read_text(encoding="utf-8")
    assert committed == validate.render_table(ROWS, RESULTS["scaling"])


def test_committed_scaling_is_current(wide):
    committed = RESULTS.get("scaling")
    assert committed is not None, "designs/validation.json has no scaling section"
    assert committed["point"] == validate.WIDE_POINT
    assert [row["net"] for row in committed["nets"]] == list(validate.WIDE_NETS)
    for row in committed["nets"]:
        fresh = wide[row["net"]]
        for key, value in row.items():
            if isinstance(value, float):
                assert value == pytest.approx(fresh[key], abs=2e-4), (row["net"], key)
            else:
                assert value == fresh[key], (row["net"], key)


def test_extraction_of_another_design_refused(tmp_path):
    extracted = validate.extract(validate.WIDE_CELL, tmp_path)
    narrow = load(REPO / "tests" / "cases" / "design_min.json")
    schematic = validate._schematic(narrow, "tests/cases/design_min.json", validate.WIDE_CELL)
    with pytest.raises(DesignError, match="other devices than its design"):
        validate.check_extraction(schematic, extracted, validate.WIDE_NETS)
    with pytest.raises(DesignError, match="no net zz"):
        wide_design = load(REPO / validate.WIDE)
        schematic = validate._schematic(wide_design, validate.WIDE, validate.WIDE_CELL)
        validate.check_extraction(schematic, extracted, ("zz",))


def test_extraction_without_signoff(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DesignError, match="signoff is not on PATH"):
        validate.extract(validate.WIDE_CELL, tmp_path / "out")


def test_extraction_of_an_unknown_cell(tmp_path):
    with pytest.raises(DesignError, match="signoff extract rf_pair_nokit ended with status"):
        validate.extract("rf_pair_nokit", tmp_path)
