# =============================================================================
# validate.py  sizing equations against schematic-level benches
# =============================================================================

import concurrent.futures
import datetime
import json
import math
import os
import shutil
import subprocess
import tempfile
import textwrap
from collections import Counter, namedtuple
from pathlib import Path

from gosport import bench, design as designs, limits, model, netlist
from gosport.cellcap import EXTRACTED_KEYS, SCHEMATIC_KEYS, parse_netlist
from gosport.design import DesignError, atomic_write
from gosport.netlist import PAIR, REPO, source_name
from gosport.parasitics import Tile
from gosport.sizer import Unmet
from gosport.tables import PointData

FORMAT     = 2
DESIGNS    = ("tests/cases/design_min.json", "tests/cases/design_x2.json")
PROBES     = (("tests/cases/design_dip3.json", ("dip",)),
              ("designs/rf16x16.json", ("read1_after0_other",)))
CELLCAP    = "designs/cellcap.json"
RESULTS    = "designs/validation.json"
TABLE      = "doc/sizing_validation.rst"
CHAR       = "build/char"
TIME_TOL   = 0.20
VOLT_TOL   = 60.0
RUN_MB     = 1500

# Reference tile of the folded scaling, drawn and extracted by signoff
WIDE       = "designs/rf_pair_wide.json"
WIDE_CELL  = "rf_pair_wide"
SIGNOFF    = "signoff/rf16x16.toml"
WIDE_NETS  = ("RBL", "x", "RWL0", "RWL1", "WBL")
WIDE_POINT = bench.CASES["c_rbl"].point
WIDE_TOL   = 0.10
SIZE_UM    = 5e-4

# Kind of figure, bench case, the model's figure and the bench's, and its unit
Kind = namedtuple("Kind", "name case figure bench_figure unit")

KINDS = [
    Kind("read of a 1",                   "read1_idle",         "read1_idle_ns",         "read_ns",  "ns"),
    Kind("read of a 0",                   "read0_idle",         "read0_idle_ns",         "read_ns",  "ns"),
    Kind("read of 0 after 1, same pair",  "read0_after1_same",  "read0_after1_same_ns",  "read_ns",  "ns"),
    Kind("read of 0 after 1, other pair", "read0_after1_other", "read0_after1_other_ns", "read_ns",  "ns"),
    Kind("read of 1 after 0, same pair",  "read1_after0_same",  "read1_after0_same_ns",  "read_ns",  "ns"),
    Kind("read of 1 after 0, other pair", "read1_after0_other", "read1_after0_other_ns", "read_ns",  "ns"),
    Kind("RBL dip, read of 1 after 1",    "dip",                "dip_v",                 "dip_v",    "V"),
    Kind("write of 0 over 1, word 0",     "write0_word0",       "write0_word0_ns",       "write_ns", "ns"),
    Kind("write of 1 over 0, word 0",     "write1_word0",       "write1_word0_ns",       "write_ns", "ns"),
    Kind("write trip",                    "write_trip",         "write_trip_mv",         "trip_mv",  "mV"),
    Kind("hold SNM",                      "hold_snm",           "hold_snm_mv",           "snm_mv",   "mV"),
    Kind("keeper level, reading 1",       "keeper_level",       "fight_level1_v",        "level1_v", "V"),
    Kind("keeper level, reading 0",       "keeper_level",       "fight_level0_v",        "level0_v", "V"),
    Kind("RBL capacitance",               "c_rbl",              "c_rbl_ff",              "c_rbl_ff", "fF"),
]
BY_FIGURE = {kind.figure: kind for kind in KINDS}

# Comparisons outside tolerance, each with its reason. gosport validate
# fails on any other miss, and on a listed one that has come within.
_WIRING = ("the equations keep the wiring of the one-finger tile, 5.26 um wide, while the "
           "folded plan widens the tile to 7.18 um and adds gates on the net")
MISSES = {
    "rf_pair_wide-x-total":    _WIRING,
    "rf_pair_wide-RWL0-total": _WIRING,
    "rf_pair_wide-RWL1-total": _WIRING,
}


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
    names = sorted({kind.figure for kind in kinds})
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


def compare(kind, predicted, simulated):
    """Error, whether it lies within the tolerance of its kind, and its text.

    A figure at its kind's no-event value fails on either side, so a read
    that never crosses never agrees with another that never crosses.
    """
    for value in (predicted, simulated):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return math.nan, False, "not a number"
    missing = bench.NO_EVENT.get(kind.bench_figure)
    if missing is not None:
        sides = [side for side, value in (("model", predicted), ("bench", simulated))
                 if value == missing]
        if sides:
            return math.nan, False, f"no event in the {' and '.join(sides)}"
    if kind.unit in ("ns", "fF"):
        if simulated <= 0:
            return math.nan, False, "bench figure not positive"
        error = (predicted - simulated) / simulated
        return error, abs(error) <= TIME_TOL, f"{100 * error:+.1f} %"
    scale = 1000.0 if kind.unit == "V" else 1.0
    error = (predicted - simulated) * scale
    return error, abs(error) <= VOLT_TOL, f"{error:+.0f} mV"


# =============================================================================
# Runs
# =============================================================================

class Disagreement(Unmet):
    """Comparisons outside their tolerance; the results are written all the same."""


def plan(design_paths=None, cases=None):
    """(design, cases) pairs: every kind at each design, and the probes."""
    every = list(dict.fromkeys(kind.case for kind in KINDS))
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
            kinds = [kind for kind in KINDS if kind.case == case]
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
        for kind in KINDS:
            if kind.case not in cases:
                continue
            deck, figures = results[(path, kind.case)]
            predicted = predictions[(path, kind.case)][kind.figure]
            simulated = measured(kind.case, figures)[kind.bench_figure]
            _, within, shown = compare(kind, predicted, simulated)
            rows.append({"design": source_name(path), "kind": kind.name, "case": kind.case,
                         "point": bench.CASES[kind.case].point, "figure": kind.figure,
                         "unit": kind.unit, "predicted": round(predicted, 4),
                         "simulated": round(simulated, 4), "error": shown, "within": within,
                         "deck": deck, "run": f"gosport validate, {today}"})

    # Folded scaling against the drawn reference tile
    point = chars.point(WIDE_POINT, limits_data)
    wide = scaling(cellcap, point, Path("build") / "validate" / WIDE_CELL)

    document = {"format": FORMAT, "generator": "gosport validate", "cellcap": CELLCAP,
                "char": char, "rows": rows,
                "scaling": {"design": WIDE, "cell": WIDE_CELL, "point": WIDE_POINT,
                            "run": f"gosport validate, {today}", "nets": wide}}
    written = [out]
    atomic_write(out, json.dumps(document, indent=1) + "\n")
    if table:
        atomic_write(table, render_table(rows, document["scaling"]))
        written.append(table)
    judge(rows, wide, written)
    return written


def row_id(row):
    return f"{Path(row['design']).stem}-{row['figure']}"


def scaling_ids(row):
    """Identities of a net's two comparisons, total and junction."""
    return {part: f"{WIDE_CELL}-{row['net']}-{part}" for part in ("total", "junction")}


def judge(rows, wide, written):
    """Raise Disagreement for a miss that is not listed, or a listed one that agrees."""
    report, reasons = [], []
    for row in rows:
        listed = row_id(row) in MISSES
        if row["within"] != listed:
            continue
        design = Path(row["design"]).stem.replace("design_", "")
        reasons.append(f"{design} {row['kind']} " +
                       ("is listed as a miss but agrees" if listed else
                        f"predicted {row['predicted']:g}, bench {row['simulated']:g} {row['unit']}"))
        report.append({"row": f"{design} {row['figure']}", "bound": row["simulated"],
                       "closest": row["predicted"], "unit": row["unit"], "point": row["point"]})
    for row in wide:
        for part, name in scaling_ids(row).items():
            listed = name in MISSES
            if row[f"{part}_within"] != listed:
                continue
            reasons.append(f"{WIDE_CELL} {row['net']} {part} " +
                           ("is listed as a miss but agrees" if listed else
                            f"{row[f'{part}_error']} from the extraction"))
            report.append({"row": f"{WIDE_CELL} {row['net']} {part}",
                           "bound": row[f"{part}_tile"], "closest": row[f"{part}_model"],
                           "unit": "fF", "point": WIDE_POINT})
    if reasons:
        count = len(rows) + 2 * len(wide)
        raise Disagreement(f"{len(reasons)} of {count} comparisons out of tolerance or "
                           f"wrongly listed, first {reasons[0]}; results in {written[0]}",
                           report)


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
# Folded scaling
# =============================================================================

def scaling(cellcap, point, out_dir, nets=WIDE_NETS):
    """Each net of the reference tile as the equations scale it and as it is extracted.

    The equations take the wiring of the one-finger tile unscaled. cellcap
    holds it for the middle tile of a block, where the neighbours take part
    of each net's field, so the wiring compared here is that of the
    one-finger tile extracted alone, like the reference tile.
    """
    narrow_path = cellcap.get("design")
    if not isinstance(narrow_path, str):
        raise DesignError("cellcap names no design")
    narrow_design = designs.load(REPO / narrow_path)
    narrow = extract(PAIR, out_dir)
    check_extraction(_schematic(narrow_design, narrow_path, PAIR), narrow, nets)
    check_cellcap(cellcap, narrow, nets)

    design = designs.load(REPO / WIDE)
    wide = extract(WIDE_CELL, out_dir)
    check_extraction(_schematic(design, WIDE, WIDE_CELL), wide, nets)
    tile = Tile(design, cellcap)

    rows = []
    for net in nets:
        junction, overlap = tile.diffusion_parts(point, net)
        own = extracted_net(wide, net, point)
        row = {"net": net,
               "wire_model": extracted_net(narrow, net, point)["wire"], "wire_tile": own["wire"],
               "junction_model": junction, "junction_tile": own["junction"],
               "overlap_model": overlap, "overlap_tile": own["overlap"]}
        for side in ("model", "tile"):
            row[f"total_{side}"] = sum(row[f"{part}_{side}"] for part in ("wire", "junction", "overlap"))
        for part in ("total", "junction"):
            shown, within = _relative(row[f"{part}_model"], row[f"{part}_tile"])
            row[f"{part}_error"], row[f"{part}_within"] = shown, within
        rows.append({key: round(value, 4) if isinstance(value, float) else value
                     for key, value in row.items()})
    return rows


def check_cellcap(cellcap, extracted, nets):
    """Refuse a cellcap whose device diffusion is not that of the extracted one-finger tile."""
    devices = cellcap.get("devices")
    if not isinstance(devices, dict):
        raise DesignError("cellcap devices is not an object")
    for net in nets:
        for kind in ("nfet", "pfet"):
            listed = 0.0
            for name, entry in devices.items():
                if not isinstance(entry, dict) or entry.get("type") != kind:
                    continue
                for side in ("d", "s"):
                    if entry.get(side) == net:
                        value = entry.get(f"a{side}")
                        if isinstance(value, bool) or not isinstance(value, (int, float)):
                            raise DesignError(f"cellcap devices {name} a{side} is not a number")
                        listed += value
            found = sum(device.size["ad"] * (device.drain == net) + device.size["as"] * (device.source == net)
                        for device in extracted.devices if device.kind == kind)
            if abs(listed - found) > 1e-3:
                raise DesignError(f"cellcap has {listed:g} um2 of {kind} diffusion on {net}, the "
                                  f"extracted {extracted.cell} {found:g}; extract it again (make cellcap)")


def _relative(predicted, extracted):
    if extracted == 0:
        return ("+0.0 %", True) if predicted == 0 else ("no extracted value", False)
    error = (predicted - extracted) / extracted
    return f"{100 * error:+.1f} %", abs(error) <= WIDE_TOL


def extract(cell, out_dir):
    """One signoff extraction of a signed-off pair tile, parsed."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise DesignError("signoff is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.spice"
    path.unlink(missing_ok=True)
    result = subprocess.run([signoff, "extract", SIGNOFF, cell, "--to", os.fspath(out_dir.resolve())],
                            cwd=REPO, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file():
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        shown = lines[-1].strip() if lines else f"no {path.name}"
        raise DesignError(f"signoff extract {cell} ended with status {result.returncode}: {shown}")
    text = path.read_text(encoding="utf-8", errors="replace")
    return parse_netlist(text, f"extracted {cell}.spice", EXTRACTED_KEYS, cell)


def _schematic(design, design_path, cell):
    with tempfile.TemporaryDirectory(prefix="gosport-validate-") as folder:
        path = netlist.render(design, design_path, folder, cell)[0]
        text = Path(path).read_text(encoding="utf-8")
    return parse_netlist(text, f"{cell}.spice", SCHEMATIC_KEYS, cell)


def check_extraction(schematic, extracted, nets):
    """Refuse an extraction that is not of this design's tile."""
    def sizes(netlist_data):
        return Counter((device.kind, round(device.size["w"] / SIZE_UM), round(device.size["l"] / SIZE_UM))
                       for device in netlist_data.devices)

    if sizes(schematic) != sizes(extracted):
        raise DesignError(f"the extracted {extracted.cell} holds other devices than its "
                          "design; draw it again (make layout)")
    for net in nets:
        for kind in ("nfet", "pfet"):
            drawn, found = (_edges(item, net, kind) for item in (schematic, extracted))
            if abs(drawn - found) > SIZE_UM:
                raise DesignError(f"the extracted {extracted.cell} has {found:g} um of {kind} "
                                  f"on {net}, its design {drawn:g} um")
        if not any(net in (device.drain, device.gate, device.source) for device in extracted.devices):
            raise DesignError(f"the extracted {extracted.cell} has no net {net}")


def _edges(netlist_data, net, kind):
    return sum(device.size["w"] * ((device.drain == net) + (device.source == net))
               for device in netlist_data.devices if device.kind == kind)


def extracted_net(extracted, net, point):
    """Wiring, junction and overlap capacitance of one extracted net (fF)."""
    wire = sum(capacitor.fF for capacitor in extracted.capacitors
               if net in (capacitor.first, capacitor.second) and capacitor.first != capacitor.second)
    junction = overlap = 0.0
    for device in extracted.devices:
        width = device.size["w"]
        for terminal, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if terminal != net:
                continue
            junction += point.junction_cap(device.kind, device.size[area],
                                           device.size[perimeter] - width)
            overlap += point.overlap_cap(device.kind, width)
    return {"wire": wire, "junction": junction, "overlap": overlap}


# =============================================================================
# Table
# =============================================================================

def render_table(rows, wide):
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
                  f"     - {_verdict(row['within'], row_id(row))}",
                  f"     - {row['deck']}",
                  f"     - {row['run']}"]
    return "\n".join(lines + [""] + render_scaling(wide)) + "\n"


def render_scaling(wide):
    corner, vdd, temp = wide["point"].split(":")
    date = wide["run"].split(", ")[-1]
    text = (f"The reference tile {wide['cell']} ({wide['design']}) folds p1 into three "
            "fingers and g5 to g8 and n1 to n4 into two. Its nets as the equations scale them "
            "from the one-finger tile are compared below with the tile's own extraction by "
            f"``signoff extract {SIGNOFF} {wide['cell']}``. The junction and overlap of the "
            f"equations are those they take for {wide['cell']} from the devices of {CELLCAP}. "
            "Their wiring is taken unscaled from the one-finger tile, and is given here for "
            f"{PAIR} extracted alone by the same command, because {CELLCAP} holds the middle "
            "tile of a block, whose neighbours take part of each net's field. The extracted "
            "side sums the tile's wiring capacitors and puts its AD, AS, PD and PS through the "
            f"same junction and overlap coefficients at {corner}, {vdd} V, {temp} C. Gate "
            "capacitance is the same on both sides and is left out. Each total and each "
            f"junction must lie within {100 * WIDE_TOL:.0f} %. The figures were made by "
            f"``gosport validate`` on {date}.")
    lines = ["3.1 Folded tile against its extraction",
             "--------------------------------------",
             "",
             *_wrap(text),
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 8 10 10 10 10 10 10 10 10 12",
             "",
             "   * - net",
             "     - wiring, equations",
             "     - wiring, extracted",
             "     - junction, equations",
             "     - junction, extracted",
             "     - overlap, equations",
             "     - overlap, extracted",
             "     - total, equations",
             "     - total, extracted",
             "     - error, total (junction)"]
    for row in wide["nets"]:
        names = scaling_ids(row)
        verdicts = [_verdict(row[f"{part}_within"], names[part]) for part in ("total", "junction")]
        lines += [f"   * - {row['net']}"]
        for part in ("wire", "junction", "overlap", "total"):
            lines += [f"     - {row[f'{part}_model']:.3f} fF", f"     - {row[f'{part}_tile']:.3f} fF"]
        lines += [f"     - {row['total_error']} ({row['junction_error']}), {verdicts[0]}"
                  + ("" if verdicts[1] == "yes" else f", junction {verdicts[1]}")]
    # One sentence for each reason of the listed misses
    groups = {}
    for name, reason in MISSES.items():
        if name.startswith(f"{WIDE_CELL}-"):
            _, net, part = name.split("-")
            groups.setdefault((part, reason), []).append(net)
    for (part, reason), nets in groups.items():
        verb = "is a listed miss" if len(nets) == 1 else "are listed misses"
        noun = part if len(nets) == 1 else part + "s"
        lines += ["", *_wrap(f"The {noun} of {_series(nets)} {verb}, because {reason}.")]
    return lines


def _wrap(text):
    return textwrap.wrap(text, 79, break_on_hyphens=False, break_long_words=False)


def _series(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _verdict(within, name):
    if within:
        return "yes"
    return "no, listed miss" if name in MISSES else "no"


def _show(value, unit):
    if unit == "ns":
        return f"{value:.3f} ns"
    if unit == "V":
        return f"{value:.3f} V"
    if unit == "fF":
        return f"{value:.1f} fF"
    return f"{value:.0f} mV"
