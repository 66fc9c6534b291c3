# =============================================================================
# validate.py  sizing equations against schematic-level benches
# =============================================================================

import concurrent.futures
import datetime
import json
import os
from pathlib import Path

from gosport import bench, design as designs, limits, model
from gosport.design import DesignError, atomic_write
from gosport.netlist import REPO, source_name
from gosport.tables import PointData

FORMAT    = 1
DESIGNS   = ("tests/cases/design_min.json", "tests/cases/design_x2.json")
PROBES    = (("tests/cases/design_dip3.json", ("dip",)),
             ("designs/rf16x16.json", ("read1_after0_other",)))
CELLCAP   = "designs/cellcap.json"
RESULTS   = "designs/validation.json"
TABLE     = "doc/sizing_validation.rst"
CHAR      = "build/char"
TIME_TOL  = 0.20
VOLT_TOL  = 60.0
RUN_MB    = 1500

# Kind of figure, bench case, the model's figure and the bench's, and its unit
KINDS = [
    ("read of a 1",                      "read1_idle",         "read1_idle_ns",         "read_ns",   "ns"),
    ("read of a 0",                      "read0_idle",         "read0_idle_ns",         "read_ns",   "ns"),
    ("read of 0 after 1, same pair",     "read0_after1_same",  "read0_after1_same_ns",  "read_ns",   "ns"),
    ("read of 0 after 1, other pair",    "read0_after1_other", "read0_after1_other_ns", "read_ns",   "ns"),
    ("read of 1 after 0, same pair",     "read1_after0_same",  "read1_after0_same_ns",  "read_ns",   "ns"),
    ("read of 1 after 0, other pair",    "read1_after0_other", "read1_after0_other_ns", "read_ns",   "ns"),
    ("RBL dip, read of 1 after 1",       "dip",                "dip_v",                 "dip_v",     "V"),
    ("write time",                       "write_time",         "write_time_ns",         "write_ns",  "ns"),
    ("write trip",                       "write_trip",         "write_trip_mv",         "trip_mv",   "mV"),
    ("hold SNM",                         "hold_snm",           "hold_snm_mv",           "snm_mv",    "mV"),
    ("keeper level, reading 1",          "keeper_level",       "fight_level1_v",        "level1_v",  "V"),
    ("keeper level, reading 0",          "keeper_level",       "fight_level0_v",        "level0_v",  "V"),
    ("RBL capacitance",                  "c_rbl",              "c_rbl_ff",              "c_rbl_ff",  "fF"),
]


# =============================================================================
# Predictions
# =============================================================================

class Characterisation:
    """PointData by label, read once per corner from build/char."""

    def __init__(self, folder=CHAR):
        self.folder = Path(folder)
        self.points = {}

    def point(self, label, limits_data):
        wanted = limits_data.point(label)
        if wanted.label not in self.points:
            path = self.folder / f"{wanted.corner}.json"
            if not path.is_file():
                raise DesignError(f"missing {path}; run gosport characterise (make char)")
            from gosport import characterise
            data = characterise.load(path)
            for entry in data["points"]:
                point = PointData(data["corner"], data["process"], entry)
                self.points[point.label] = point
        if wanted.label not in self.points:
            raise DesignError(f"{self.folder}/{wanted.corner}.json has no point {wanted.label}")
        return self.points[wanted.label]


def predict(design, cellcap, point, kinds=KINDS):
    """The model's figure of every kind whose case sits at this point."""
    names = sorted({figure for _, _, figure, _, _ in kinds})
    return model.figures(design, cellcap, point, names)


def measured(case, result):
    """Bench figures of one case, with the hold SNM taken from its curves."""
    if case != "hold_snm":
        return result
    grid = result["vin"]
    words = []
    for q, qb in (("q0", "qb0"), ("q1", "qb1")):
        words.append(min(model.largest_squares(grid, result[q], result[qb])))
    return {"snm_mv": 1000.0 * min(words)}


def compare(predicted, simulated, unit):
    """Error and whether it lies within the tolerance of its kind."""
    if unit in ("ns", "fF"):
        error = (predicted - simulated) / simulated
        return error, abs(error) <= TIME_TOL, f"{100 * error:+.1f} %"
    scale = 1000.0 if unit == "V" else 1.0
    error = (predicted - simulated) * scale
    return error, abs(error) <= VOLT_TOL, f"{error:+.0f} mV"


# =============================================================================
# Runs
# =============================================================================

def plan(design_paths=None, cases=None):
    """(design, cases) pairs: every kind at each design, and the probes."""
    every = list(dict.fromkeys(case for _, case, _, _, _ in KINDS))
    if design_paths is None and cases is None:
        return [(path, every) for path in DESIGNS] + [(path, list(chosen)) for path, chosen in PROBES]
    chosen = list(cases or every)
    for case in chosen:
        if case not in bench.CASES:
            raise DesignError(f"no bench case named {case}")
    return [(path, chosen) for path in (design_paths or DESIGNS)]


def run(design_paths=None, cases=None, jobs=None, out=RESULTS, table=TABLE, char=CHAR,
        limits_path=limits.LIMITS):
    limits_data = limits.load(limits_path)
    cellcap = designs.read_json(CELLCAP)
    chars = Characterisation(char)
    runs = plan(design_paths, cases)

    # Predictions first, so a missing characterisation stops before ngspice
    jobs_list, predictions = [], {}
    for path, cases in runs:
        data = designs.load(path)
        for case in cases:
            point = chars.point(bench.CASES[case].point, limits_data)
            kinds = [kind for kind in KINDS if kind[1] == case]
            predictions[(path, case)] = predict(data, cellcap, point, kinds)
            jobs_list.append((path, data, case))

    results = {}
    workers = jobs or default_jobs()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_bench, path, data, cellcap, case): (path, case)
                   for path, data, case in jobs_list}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()

    rows = []
    today = datetime.date.today().isoformat()
    for path, cases in runs:
        for kind, case, figure, bench_figure, unit in KINDS:
            if case not in cases:
                continue
            deck, figures = results[(path, case)]
            predicted = predictions[(path, case)][figure]
            simulated = measured(case, figures)[bench_figure]
            error, within, shown = compare(predicted, simulated, unit)
            rows.append({"design": source_name(path), "kind": kind, "case": case,
                         "point": bench.CASES[case].point, "figure": figure, "unit": unit,
                         "predicted": round(predicted, 4), "simulated": round(simulated, 4),
                         "error": shown, "within": within, "deck": deck,
                         "run": f"gosport validate, {today}"})

    document = {"format": FORMAT, "generator": "gosport validate", "cellcap": CELLCAP,
                "char": char, "rows": rows}
    written = [out]
    atomic_write(out, json.dumps(document, indent=1) + "\n")
    if table:
        atomic_write(table, render_table(rows))
        written.append(table)
    return written


def _bench(path, data, cellcap, case):
    stem = Path(path).stem
    deck = bench.render(data, path, cellcap, case, bench.folder(path))
    run_dir = Path("build") / "validate" / stem / case
    run_dir.mkdir(parents=True, exist_ok=True)
    return source_name(deck), bench.run(deck, run_dir)


def default_jobs():
    """Runs at once, limited by cores and by free memory."""
    available = None
    try:
        with open("/proc/meminfo", encoding="utf-8") as stream:
            for line in stream:
                if line.startswith("MemAvailable:"):
                    available = int(line.split()[1]) // 1024
    except OSError:
        pass
    cores = os.cpu_count() or 1
    if available is None:
        return 1
    return max(1, min(cores, available // RUN_MB))


# =============================================================================
# Table
# =============================================================================

def render_table(rows):
    lines = [".. Generated by gosport validate from designs/validation.json; do not edit",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 20 7 11 9 9 8 8 14 14",
             "",
             "   * - kind",
             "     - design",
             "     - point",
             "     - predicted",
             "     - bench",
             "     - error",
             "     - within",
             "     - deck",
             "     - run"]
    for row in rows:
        unit = row["unit"]
        lines += [f"   * - {row['kind']}",
                  f"     - {Path(row['design']).stem.replace('design_', '')}",
                  f"     - {row['point']}",
                  f"     - {_show(row['predicted'], unit)}",
                  f"     - {_show(row['simulated'], unit)}",
                  f"     - {row['error']}",
                  f"     - {'yes' if row['within'] else 'no, listed miss'}",
                  f"     - {row['deck']}",
                  f"     - {row['run']}"]
    return "\n".join(lines) + "\n"


def _show(value, unit):
    if unit == "ns":
        return f"{value:.3f} ns"
    if unit == "V":
        return f"{value:.3f} V"
    if unit == "fF":
        return f"{value:.1f} fF"
    return f"{value:.0f} mV"
