# =============================================================================
# keeper_choice.py  static against gated keeper from the sizing equations
# =============================================================================

import concurrent.futures
import copy
import json
import sys
from pathlib import Path

from gosport import characterise, limits, model
from gosport.tables import PointData

REPO    = Path(__file__).resolve().parents[2]
DESIGN  = REPO / "tests" / "cases" / "design_min.json"
CELLCAP = REPO / "designs" / "cellcap.json"
FIGURES = ["read_access_ns", "keeper_margin_mv", "dip_margin_mv"]


def variants(base):
    for length in (0.15, 0.5, 1.0, 2.0, 4.0, 8.0):
        design = copy.deepcopy(base)
        design["periphery"]["keeper"] = {"kind": "static", "nfet": {"w": 0.42, "l": length},
                                         "pfet": {"w": 0.42, "l": length}}
        yield f"static 0.42/{length:g}", design
    for drive in (1, 2, 4):
        design = copy.deepcopy(base)
        design["periphery"]["keeper"]["enable_or"] = f"sky130_fd_sc_hd__or4_{drive}"
        design["periphery"]["keeper"]["enable_nor"] = f"sky130_fd_sc_hd__nor4_{drive}"
        yield f"gated, or4_{drive} and nor4_{drive}", design


def evaluate(job):
    name, design, char = job
    cellcap = json.loads(CELLCAP.read_text())
    results = {}
    for corner in limits.load(REPO / limits.LIMITS).names:
        data = characterise.load(Path(char) / f"{corner}.json")
        for entry in data["points"]:
            point = PointData(data["corner"], data["process"], entry)
            results[point.label] = model.figures(design, cellcap, point, FIGURES)
    worst = {figure: model.worst(results, figure, "max" if figure.endswith("_ns") else "min")
             for figure in FIGURES}
    return name, worst


def main():
    char = sys.argv[1] if len(sys.argv) > 1 else str(REPO / "build" / "char")
    base = json.loads(DESIGN.read_text())
    jobs = [(name, design, char) for name, design in variants(base)]
    with concurrent.futures.ProcessPoolExecutor() as pool:
        for name, worst in pool.map(evaluate, jobs):
            cells = "  ".join(f"{figure} {value:8.3f} at {label}" for figure, (value, label) in worst.items())
            print(f"{name:28s} {cells}")


if __name__ == "__main__":
    main()
