# =============================================================================
# margins_check.py  margins bench against second methods and the sizer
# =============================================================================

import csv
import json
import re
import sys
from pathlib import Path

from gosport import limits, margins

REPO      = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted" / "rf_pair.spice"
VALUES    = REPO / "build" / "signoff" / "rf16x16" / "spec" / "values.csv"
DESIGN    = REPO / "designs" / "rf16x16.json"
RUNS      = REPO / "build" / "margins_check"
WHERE     = re.compile(r"(\w+) temp=(\S+) vdd=(\S+)")


def worst(row):
    """(value, corner:vdd:temp) of a row's least figure in signoff's values."""
    with open(VALUES, encoding="utf-8") as stream:
        entries = [entry for entry in csv.DictReader(stream) if entry["row"] == row]
    if not entries:
        sys.exit(f"margins_check: {VALUES} has no row {row}")
    entry = min(entries, key=lambda entry: float(entry["value"]))
    corner, temp, vdd = WHERE.fullmatch(entry["where"]).groups()
    return float(entry["value"]), f"{corner}:{vdd}:{temp}"


def main():
    for path in (EXTRACTED, VALUES):
        if not path.is_file():
            sys.exit(f"margins_check: {path.relative_to(REPO)} is missing; "
                     "run signoff extract and signoff run first")
    predicted = json.loads(DESIGN.read_text(encoding="utf-8"))["sizing"]["points"]
    table = limits.load(REPO / limits.LIMITS)

    # Hold SNM
    value, label = worst("hold_snm")
    point = table.point(label)
    bench = margins.run_bench([EXTRACTED], point, RUNS / "hold", deck=REPO / margins.DECK)
    lobes = margins.noise_lobes(EXTRACTED, point, RUNS / "noise")
    print(f"hold SNM at {label}: signoff {value:.1f} mV, sizer {predicted[label]['hold_snm_mv']:.1f} mV")
    for word, (high, low) in lobes.items():
        for state, second in ((1, high), (0, low)):
            first = bench[f"hold_snm_word{word}_q{state}_mv"]
            print(f"  word {word} lobe q={state}: square {first:.1f} mV, "
                  f"noise sources {1000 * second:.1f} mV, difference {first - 1000 * second:+.1f} mV")

    # Write trip
    value, label = worst("write_margin")
    point = table.point(label)
    bench = margins.run_bench([EXTRACTED], point, RUNS / "write", deck=REPO / margins.DECK)
    trips = margins.dc_trips([EXTRACTED], point, RUNS / "dc")
    print(f"write margin at {label}: signoff {value:.1f} mV, "
          f"sizer {predicted[label]['write_trip_mv']:.1f} mV")
    for (word, swept), trip in trips.items():
        first = bench[f"write_margin_word{word}_{swept}_mv"]
        print(f"  word {word} {swept} swept: ramp {first:.1f} mV, "
              f"DC sweep {1000 * trip:.1f} mV, difference {first - 1000 * trip:+.1f} mV")


if __name__ == "__main__":
    main()
