# =============================================================================
# char_cut.py  one-point copy of a corner file for reader tests
# =============================================================================

import json
import sys

COMMAND = "python3 tests/cases/char_cut.py"


def cut(data, note):
    point = data["points"][0]
    for group in ("fets", "stacks", "mismatch"):
        point[group] = {kind: entries[:1] for kind, entries in point[group].items()}
    point["vtc"] = point["vtc"][:1]
    data["points"] = [point]
    data["generator"] = note
    return data


def main(source, target):
    with open(source, encoding="utf-8") as stream:
        data = cut(json.load(stream), f"gosport characterise, cut to one point by "
                                      f"{COMMAND} {source} {target}")

    # The note goes on the first line, ahead of the data
    rest = {key: value for key, value in data.items() if key != "generator"}
    body = json.dumps(rest, separators=(",", ":"), allow_nan=False)
    with open(target, "w", encoding="utf-8") as stream:
        stream.write('{"generator":' + json.dumps(data["generator"]) + ",\n" + body[1:] + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
