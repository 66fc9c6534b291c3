# =============================================================================
# bench.py  ngspice validation benches of the sizing equations
# =============================================================================

import math
import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import jinja2

from gosport import limits, parasitics
from gosport.cellcap import SCHEMATIC_KEYS, SIDES, parse_netlist
from gosport.design import DesignError, atomic_write
from gosport.model import ENABLE_WIRE, LOAD_Q_FF, WINDOW_NS
from gosport.netlist import PAIR, REPO, TEMPLATES, source_name
from gosport.periphery import inverse

ESTIMATE     = "rf_pair_est"
FOLDER       = Path("benches") / "validation"
LIB          = "sky130A/libs.tech/combined/sky130.lib.spice"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOG          = "ngspice.log"
CURVES       = "hold_snm.txt"
SPICEINIT    = "set ngbehavior=hsa\nset num_threads=1\n"

BENCH_BUFFER = "sky130_fd_sc_hd__buf_1"
FIRST_OR     = "sky130_fd_sc_hd__or4_1"

EDGE_NS      = 0.5
RAMP_NS      = 0.1
STOP_NS      = 4.5
STEP_PS      = 2
OTHER_RBL_FF = 20.0
HOLD_STEPS   = 144
TRIP_STEP_V  = 0.001
RAMP_START   = 0.2
RAMP_LENGTH  = 1.0
RAMP_STOP_NS = 1.5
DIGITS       = 6

Case = namedtuple("Case", "point template")

CASES = {
    "read1_idle":         Case("ss:1.62:-40", "bench/read.sp.j2"),
    "read0_idle":         Case("ss:1.62:125", "bench/read.sp.j2"),
    "read0_after1_same":  Case("ss:1.62:125", "bench/read.sp.j2"),
    "read0_after1_other": Case("ss:1.62:125", "bench/read.sp.j2"),
    "read1_after0_same":  Case("ss:1.62:-40", "bench/read.sp.j2"),
    "read1_after0_other": Case("ss:1.62:-40", "bench/read.sp.j2"),
    "dip":                Case("ss:1.62:125", "bench/read.sp.j2"),
    "write0_word0":       Case("sf:1.62:-40", "bench/write_time.sp.j2"),
    "write1_word0":       Case("sf:1.62:-40", "bench/write_time.sp.j2"),
    "write_trip":         Case("fs:1.62:125", "bench/write_trip.sp.j2"),
    "hold_snm":           Case("tt:1.62:125", "bench/hold_snm.sp.j2"),
    "keeper_level":       Case("sf:1.62:-40", "bench/keeper_level.sp.j2"),
    "c_rbl":              Case("tt:1.62:125", "bench/c_rbl.sp.j2"),
}

TITLES = {
    "read1_idle":         "read of 1 from idle against the keeper",
    "read0_idle":         "read of 0 from idle against the keeper",
    "read0_after1_same":  "read of 0 after a 1 of the same pair",
    "read0_after1_other": "read of 0 after a 1 of another pair",
    "read1_after0_same":  "read of 1 after a 0 of the same pair",
    "read1_after0_other": "read of 1 after a 0 of another pair",
    "dip":                "RBL dip, read of 1 after 1 elsewhere",
    "write0_word0":       "write of 0 over 1 in word 0 at the far column",
    "write1_word0":       "write of 1 over 0 in word 0 at the far column",
    "write_trip":         "bit-line level that flips a stored 1",
    "hold_snm":           "storage inverter transfer curves, loop broken",
    "keeper_level":       "RBL level against the enabled keeper",
    "c_rbl":              "read bit-line capacitance from a ramped source",
}

# Read scenarios. Stored words are (word 0, word 1) of pairs A and B, a
# selected word is (pair, word), and rbl is the RBL level before the edge.
Read = namedtuple("Read", "stored before after rbl")

READS = {
    "read1_idle":         Read({"A": (1, 0)}, None, ("A", 0), 0),
    "read0_idle":         Read({"A": (0, 1)}, None, ("A", 0), 1),
    "read0_after1_same":  Read({"A": (1, 0)}, ("A", 0), ("A", 1), 1),
    "read0_after1_other": Read({"A": (1, 0), "B": (0, 1)}, ("A", 0), ("B", 0), 1),
    "read1_after0_same":  Read({"A": (0, 1)}, ("A", 0), ("A", 1), 0),
    "read1_after0_other": Read({"A": (0, 1), "B": (1, 0)}, ("A", 0), ("B", 0), 0),
    "dip":                Read({"A": (1, 0), "B": (1, 0)}, ("A", 0), ("B", 0), 1),
}

# Write scenarios. D is written over its complement in word 0, and edge is
# the way q crosses qb when the cell flips.
Write = namedtuple("Write", "data edge")

WRITES = {
    "write0_word0": Write(0, "fall"),
    "write1_word0": Write(1, "rise"),
}

# Printed figures
FIGURES = {
    **{name: ("read_ns",) for name in READS if name != "dip"},
    "dip":          ("dip_v", "qmin_v"),
    **{name: ("write_ns",) for name in WRITES},
    "write_trip":   ("trip_mv", "held_v"),
    "hold_snm":     ("hold_points",),
    "keeper_level": ("level1_v", "level0_v", "stored1_v", "stored0_v"),
    "c_rbl":        ("c_rbl_ff",),
}

# What a figure is when its event never comes, in the benches and the equations
NO_EVENT = {"read_ns": WINDOW_NS, "write_ns": WINDOW_NS, "trip_mv": 0.0, "snm_mv": 0.0}

# Measures whose event may never come
MAY_FAIL = {
    **{name: ("q_edge",) for name in READS if name != "dip"},
    **{name: ("flip_edge",) for name in WRITES},
    "write_trip": ("flip_wbl",),
}

STORAGE = ("pu0", "pd0", "wa0", "pu1", "pd1", "wa0b",
           "pu2", "pd2", "wa1", "pu3", "pd3", "wa1b")


# =============================================================================
# Pair estimate
# =============================================================================

def _number(value):
    return f"{round(value, DIGITS):.{DIGITS}g}"


def _lookup(table, *keys):
    """A nested value of cellcap, or a one-line reason why it is missing."""
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DesignError(f"cellcap has no {' '.join(keys)}")
        value = value[key]
    return value


def _value(table, *keys, positive=False):
    value = _lookup(table, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"cellcap {' '.join(keys)} {value!r} is not a number")
    if value < 0 or (positive and value == 0):
        raise DesignError(f"cellcap {' '.join(keys)} {value!r} is out of range")
    return float(value)


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.fspath(TEMPLATES)),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True, autoescape=False)


def schematic(design):
    """Devices and ports of the pair schematic rendered for this design."""

    # The estimate keeps one device of total width per schematic device,
    # because cellcap names its diffusion by those devices.
    devices = {name: dict(device, fingers=1) for name, device in design["devices"].items()}
    try:
        text = environment().get_template("rf_pair.spice.j2").render(
            source="", cell=PAIR, devices=devices)
    except jinja2.TemplateError as error:
        raise DesignError(f"rf_pair.spice.j2: {error}") from None
    return parse_netlist(text, "rf_pair.spice.j2", SCHEMATIC_KEYS)


def pair_devices(design, cellcap, netlist):
    """Schematic devices with the extracted diffusion scaled to the design's sizes."""
    sides = {}
    for device in netlist.devices:
        name = device.name[1:]
        extracted = _lookup(cellcap, "devices", name)
        if not isinstance(extracted, dict):
            raise DesignError(f"cellcap devices {name} is not an object")
        for key in ("w", "ad", "as", "pd", "ps"):
            _value(cellcap, "devices", name, key, positive=key == "w")

        # Terminal sides by net
        found = {}
        for terminal, net in (("d", device.drain), ("s", device.source)):
            if net == extracted.get("d"):
                side = "d"
            elif net == extracted.get("s"):
                side = "s"
            else:
                raise DesignError(f"cellcap device {name} has no terminal on net {net}")
            found[terminal] = side
        if found["d"] == found["s"]:
            raise DesignError(f"cellcap device {name} has both terminals on one net")
        sides[name] = found

    # Diffusion scaled as the equations scale it
    scaled = parasitics.terminals(design, cellcap)
    devices = []
    for device in netlist.devices:
        name = device.name[1:]
        geometry = {}
        for terminal, side in sides[name].items():
            _, area, perimeter = scaled[name][side]
            geometry[f"a{terminal}"] = _number(area)
            geometry[f"p{terminal}"] = _number(perimeter)
        devices.append({"name": name, "kind": device.kind, "d": device.drain,
                        "g": device.gate, "s": device.source, "b": device.body,
                        "w": _number(design["devices"][name]["w"]),
                        "l": _number(design["devices"][name]["l"]), **geometry})
    return devices


def pair_capacitors(cellcap, nets):
    """Every extracted wiring capacitor once, in the order first listed.

    A coupling to a net of a neighbouring tile becomes a capacitor to
    ground, because the neighbours are quiet in every bench.
    """
    table = _lookup(cellcap, "coupling_ff")
    if not isinstance(table, dict):
        raise DesignError("cellcap coupling_ff is not an object")
    capacitors, seen = [], set()
    for first, row in table.items():
        if not isinstance(row, dict):
            raise DesignError(f"cellcap coupling_ff {first} is not an object")
        for second in row:
            value = _value(cellcap, "coupling_ff", first, second)
            if first == second:
                raise DesignError(f"cellcap coupling_ff {first} lists itself")
            if second not in table or first not in table[second]:
                raise DesignError(f"cellcap coupling_ff {first} {second} is not listed under {second}")
            if _value(cellcap, "coupling_ff", second, first) != value:
                raise DesignError(f"cellcap coupling_ff {first} {second} differs from {second} {first}")
            for net in (first, second):
                if net not in nets:
                    raise DesignError(f"cellcap coupling_ff net {net} is not in the pair schematic")
            key = frozenset((first, second))
            if key in seen or value == 0:
                continue
            seen.add(key)
            ends = ["0" if net == "VGND" else net for net in (first, second)]
            capacitors.append({"name": str(len(capacitors) + 1), "first": ends[0],
                               "second": ends[1], "ff": _number(value)})

    # Neighbours' nets, VGND's own already on ground
    neighbours = cellcap.get("neighbour_ff", {})
    if not isinstance(neighbours, dict):
        raise DesignError("cellcap neighbour_ff is not an object")
    sides = set(SIDES.values())
    for net, row in neighbours.items():
        if net not in nets:
            raise DesignError(f"cellcap neighbour_ff net {net} is not in the pair schematic")
        if not isinstance(row, dict):
            raise DesignError(f"cellcap neighbour_ff {net} is not an object")
        for key in row:
            side, _, other = key.partition(".")
            if side not in sides or other not in nets:
                raise DesignError(f"cellcap neighbour_ff {net} {key!r} is no net of a "
                                  "neighbouring tile")
            value = _value(cellcap, "neighbour_ff", net, key)
            if value == 0 or net == "VGND":
                continue
            capacitors.append({"name": str(len(capacitors) + 1), "first": net,
                               "second": "0", "ff": _number(value)})
    return capacitors


def drain_length(cellcap):
    """Contacted drain length of the tile, from RBL's nfet diffusion (um)."""
    area = _value(cellcap, "diffusion", "RBL", "nfet", "area_um2", positive=True)
    width = _value(cellcap, "diffusion", "RBL", "nfet", "width_um", positive=True)
    return area / width


def periphery_fet(kind, size, length):
    w = size["w"]
    return {"kind": kind, "w": _number(w), "l": _number(size["l"]),
            "ad": _number(length * w), "as": _number(length * w),
            "pd": _number(2 * (length + w)), "ps": _number(2 * (length + w))}


# =============================================================================
# Rendering
# =============================================================================

def folder(design_path):
    """benches/validation/STEM of a design file, in the repository."""
    return REPO / FOLDER / Path(design_path).stem


def render(design, design_path, cellcap, case, out_dir):
    if case not in CASES:
        raise DesignError(f"no bench case named {case!r}")
    point = limits.load(REPO / limits.LIMITS).point(CASES[case].point)
    if not isinstance(cellcap, dict):
        raise DesignError("cellcap is not an object")

    # Pair schematic and its nets
    netlist = schematic(design)
    nets = set(netlist.ports)
    for device in netlist.devices:
        nets.update((device.drain, device.gate, device.source, device.body))

    # Array size and periphery
    periphery = design["periphery"]
    keeper = periphery["keeper"]
    length = drain_length(cellcap)
    pair_rows = design["words"] // design["rbl_split"] // 2
    if pair_rows < 2:
        raise DesignError(f"{pair_rows} pair row on an RBL leaves no second pair for the benches")
    tile_width = _value(cellcap, "tile_um", "width", positive=True)

    context = {
        "source": source_name(design_path),
        "case": case,
        "title": TITLES[case],
        "process": point.process,
        "temp": _number(point.temp),
        "vdd": _number(point.vdd),
        "half": _number(point.vdd / 2),
        "pair": {"name": ESTIMATE, "ports": netlist.ports,
                 "devices": pair_devices(design, cellcap, netlist),
                 "capacitors": pair_capacitors(cellcap, nets)},
        "keeper_data": {"kind": keeper["kind"],
                        "enable_or": keeper.get("enable_or"),
                        "enable_nor": keeper.get("enable_nor"),
                        "pfet": periphery_fet("pfet", keeper["pfet"], length),
                        "nfet": periphery_fet("nfet", keeper["nfet"], length)},
        "inv1": {kind: periphery_fet(kind, periphery["dataout"]["inv1"][kind], length)
                 for kind in ("nfet", "pfet")},
        "inv2": {kind: periphery_fet(kind, periphery["dataout"]["inv2"][kind], length)
                 for kind in ("nfet", "pfet")},
        "cells": {"rwl_driver": periphery["rwl_driver"], "wwl_driver": periphery["wwl_driver"],
                  "write_driver": periphery["write_driver"],
                  "write_inverse": inverse(periphery["write_driver"]),
                  "bench_buffer": BENCH_BUFFER, "first_or": FIRST_OR},
        "columns": design["bits"],
        "active": design["bits"] - 1,
        "pair_rows": pair_rows,
        "wire_ohm": _number(parasitics.rwl_resistance(tile_width)),
        "enable_wire_ff": _number(design["bits"] * _value(cellcap, "wire_ff", ENABLE_WIRE)),
        "other_rbl_ff": _number(OTHER_RBL_FF),
        "load_q_ff": _number(LOAD_Q_FF),
        "edge": {"start": _number(EDGE_NS), "end": _number(EDGE_NS + RAMP_NS)},
        "step_ps": STEP_PS,
        "stop_ns": _number(STOP_NS),
        "window_ns": _number(WINDOW_NS),
        "no_trip_mv": _number(NO_EVENT["trip_mv"]),
    }
    context.update(SCENARIOS[CASES[case].template](case, point.vdd, context))

    # Render before the first write
    try:
        text = environment().get_template(CASES[case].template).render(**context)
    except jinja2.TemplateError as error:
        raise DesignError(f"{CASES[case].template}: {error}") from None

    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(os.fspath(out_dir), f"{case}.sp")
    atomic_write(path, text)
    return path


# =============================================================================
# Scenarios
# =============================================================================

def _level(bit, vdd):
    return _number(vdd if bit else 0.0)


def _storage(instance, word0, word1, vdd):
    return [(f"x{instance}.q0", _level(word0, vdd)), (f"x{instance}.qb0", _level(not word0, vdd)),
            (f"x{instance}.q1", _level(word1, vdd)), (f"x{instance}.qb1", _level(not word1, vdd))]


def _alternate(index):
    """Stored words of a pair that a case does not read, alternating by position."""
    return (1, 0) if index % 2 == 0 else (0, 1)


def _rows(context):
    top = context["pair_rows"] - 1
    return {"A": top, "B": top - 1}


def read_scenario(case, vdd, context):
    read = READS[case]
    rows = _rows(context)
    columns, active = context["columns"], context["active"]

    def word(selected):
        pair, index = selected
        return 2 * rows[pair] + index

    # Word selects, every word line of a switched row driven
    switched = sorted({rows[pair] for pair in read.stored}, reverse=True)
    shapes = {}
    for row in switched:
        shapes[2 * row] = shapes[2 * row + 1] = "low"
    if read.before is not None:
        shapes[word(read.before)] = "fall"
    shapes[word(read.after)] = "rise"
    selects = [{"word": line, "shape": shape} for line, shape in sorted(shapes.items(), reverse=True)]

    # Start state
    initial = []
    for pair, stored in read.stored.items():
        row = rows[pair]
        initial += _storage(f"r{row}c{active}", *stored, vdd)
        driving = read.before is not None and read.before[0] == pair and stored[read.before[1]]
        initial.append((f"xr{row}c{active}.x", _level(not driving, vdd)))
        for column in range(columns):
            if column != active:
                initial += _storage(f"r{row}c{column}", *_alternate(column), vdd)
    fixed = [row for row in range(context["pair_rows"] - 1, -1, -1) if row not in switched]
    for row in fixed:
        initial += _storage(f"r{row}c{active}", *_alternate(row), vdd)
    initial += [("rbl", _level(read.rbl, vdd)), ("rblb", _level(not read.rbl, vdd)),
                ("q", _level(read.rbl, vdd))]

    pair, index = read.after
    value = read.stored[pair][index]
    return {
        "selects": selects,
        "switched": [{"index": row, "words": (2 * row, 2 * row + 1)} for row in switched],
        "fixed": fixed,
        "enable_inputs": [f"rsel{line['word']}" for line in selects if line["shape"] != "low"],
        "initial": initial,
        "figure": "dip" if case == "dip" else "read",
        "reference": word(read.after),
        "rising": bool(value),
    }


def write_time_scenario(case, vdd, context):
    # D is written over its complement in word 0, word 1 holds D
    write = WRITES[case]
    row = _rows(context)["A"]
    columns, active = context["columns"], context["active"]
    initial = _storage(f"r{row}c{active}", not write.data, write.data, vdd)
    for column in range(columns):
        if column != active:
            initial += _storage(f"r{row}c{column}", *_alternate(column), vdd)
    fixed = [other for other in range(context["pair_rows"] - 1, -1, -1) if other != row]
    for other in fixed:
        initial += _storage(f"r{other}c{active}", *_alternate(other), vdd)
    lines = ("vpwr", "0") if write.data else ("0", "vpwr")
    return {"row": row, "words": (2 * row, 2 * row + 1), "fixed": fixed, "initial": initial,
            "data": _level(write.data, vdd), "other_lines": lines, "flip": write.edge}


def write_trip_scenario(case, vdd, context):
    nodes = _storage("1", 1, 0, vdd)
    return {"nodeset": nodes, "step_v": _number(TRIP_STEP_V)}


def hold_scenario(case, vdd, context):
    # Storage gates on the swept input, access devices off
    devices = []
    for device in context["pair"]["devices"]:
        if device["name"] not in STORAGE:
            continue
        renamed = dict(device)
        renamed["g"] = "0" if device["name"].startswith("wa") else "vin"
        for terminal in ("d", "s"):
            renamed[terminal] = {"WBL": "vpwr", "WBLB": "vpwr", "VPWR": "vpwr",
                                 "VGND": "0"}.get(device[terminal], device[terminal])
        renamed["b"] = "vpwr" if device["kind"] == "pfet" else "0"
        devices.append(renamed)
    return {"devices": devices, "sweep_step": _number(vdd / HOLD_STEPS),
            "curves": CURVES, "points": HOLD_STEPS + 1}


def keeper_level_scenario(case, vdd, context):
    top = _rows(context)["A"]
    rows = list(range(context["pair_rows"] - 1, -1, -1))
    copies = []
    nodeset = []
    for copy, stored, forced in ((1, (1, 0), vdd), (2, (0, 1), 0.0)):
        nodeset += _storage(f"k{copy}r{top}", *stored, vdd)
        nodeset.append((f"xk{copy}r{top}.x", _level(not stored[0], vdd)))
        for row in rows:
            if row != top:
                nodeset += _storage(f"k{copy}r{row}", *_alternate(row), vdd)
        nodeset.append((f"rbl{copy}", _level(stored[0], vdd)))
        copies.append({"index": copy, "forced": _number(forced)})
    return {"copies": copies, "rows": rows, "top": top, "nodeset": nodeset}


def c_rbl_scenario(case, vdd, context):
    rows = list(range(context["pair_rows"] - 1, -1, -1))
    initial = []
    for row in rows:
        initial += _storage(f"r{row}c{context['active']}", *_alternate(row), vdd)
    return {"rows": rows, "initial": initial,
            "ramp": {"start": _number(RAMP_START), "end": _number(RAMP_START + RAMP_LENGTH)},
            "ramp_stop": _number(RAMP_STOP_NS)}


SCENARIOS = {
    "bench/read.sp.j2":         read_scenario,
    "bench/write_time.sp.j2":   write_time_scenario,
    "bench/write_trip.sp.j2":   write_trip_scenario,
    "bench/hold_snm.sp.j2":     hold_scenario,
    "bench/keeper_level.sp.j2": keeper_level_scenario,
    "bench/c_rbl.sp.j2":        c_rbl_scenario,
}


# =============================================================================
# Running
# =============================================================================

def run(deck, run_dir):
    """Run one rendered deck in its own folder and return its figures."""
    deck = Path(deck)
    case = deck.stem
    if case not in CASES:
        raise DesignError(f"{deck.name}: no bench case named {case}")
    try:
        text = deck.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DesignError(f"{deck}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{deck}: {error}") from None
    if "$PDK_ROOT/" + LIB not in text:
        raise DesignError(f"{deck.name} does not load the models from $PDK_ROOT")
    output = simulate(text, deck.name, run_dir, outputs=(CURVES,), what=case)

    # Figures
    figures = parse(output, case)
    if case == "hold_snm":
        return read_curves(Path(run_dir) / CURVES, int(figures["hold_points"]))
    return figures


def simulate(text, name, run_dir, outputs=(), what=None):
    """One ngspice run of a deck's text in its own folder; returns the log.

    Files named in outputs are removed first, so that an earlier run's
    can never be read as this one's.
    """
    what = what or Path(name).stem

    # Kit and simulator
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    for part in (LIB, CELL_LIBRARY):
        if not (Path(root) / part).is_file():
            raise DesignError(f"missing {Path(root) / part}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DesignError("ngspice is not on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (LOG, name, ".spiceinit", *outputs):
        (run_dir / stale).unlink(missing_ok=True)
    atomic_write(run_dir / name, text.replace("$PDK_ROOT", root))
    atomic_write(run_dir / ".spiceinit", SPICEINIT)

    # Run
    with open(run_dir / LOG, "w", encoding="utf-8") as log:
        result = subprocess.run([ngspice, "-b", name], cwd=run_dir, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    try:
        output = (run_dir / LOG).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise DesignError(f"{what}: ngspice wrote no log") from None
    if result.returncode != 0:
        shown = _first_error(output)
        raise DesignError(f"{what}: ngspice ended with status {result.returncode}"
                          + (f", {shown}" if shown else ""))
    return output


def _first_error(output):
    """The first error line of a log, else its last line."""
    lines = [" ".join(line.split()) for line in output.splitlines() if line.strip()]
    for line in lines:
        if ERRORS.search(line):
            return line
    return lines[-1] if lines else ""


# =============================================================================
# Log parsing
# =============================================================================

ERRORS         = re.compile(r"^\s*error|fatal|aborted|timestep too small|simulation interrupted"
                            r"|no simulations run|doanalyses:|unknown subckt|too many parameters"
                            r"|undefined parameter|cannot compute substitute", re.IGNORECASE)
MEASURE_ERROR  = re.compile(r"^\s*error:\s*measure\s+(\S+)\s+\S+\s*:\s*(.*)$", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s.*\bfailed!\s*$", re.IGNORECASE)
FIGURE         = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER         = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def parse(output, case):
    """Figures of one case from an ngspice log, or a one-line reason."""
    if case not in CASES:
        raise DesignError(f"no bench case named {case!r}")
    figures = scan(output, case, FIGURES[case], MAY_FAIL.get(case, ()))
    _check_states(case, figures)
    return figures


def scan(output, what, names, allowed=()):
    """The figures named in names, each printed once, from a log with no error.

    A measure named in allowed may fail without voiding the log.
    """

    # Errors, less the allowed failed measures
    for line in output.splitlines():
        if line.startswith("Circuit:"):
            continue
        match = MEASURE_ERROR.match(line)
        if match and match[1] in allowed and "out of interval" in match[2]:
            continue
        match = MEASURE_FAILED.match(line)
        if match:
            if match[1] in allowed:
                continue
            raise DesignError(f"{what}: measure {match[1]} failed")
        if ERRORS.search(line):
            raise DesignError(f"{what}: ngspice said {' '.join(line.split())}")

    # Figure lines
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0]
        if name not in names:
            continue
        match = FIGURE.match(line)
        if match is None or not NUMBER.fullmatch(match[2]):
            raise DesignError(f"{what}: figure line does not parse: {' '.join(words)}")
        if name in figures:
            raise DesignError(f"{what}: {name} is printed twice")
        figures[name] = float(match[2])
    for name in names:
        if name not in figures:
            raise DesignError(f"{what}: ngspice printed no {name}")
    return figures


def _check_states(case, figures):
    """Refuse a DC result whose storage nodes did not start where the deck set them."""
    vdd = float(CASES[case].point.split(":")[1])
    if case == "keeper_level":
        if figures["stored1_v"] < vdd / 2:
            raise DesignError(f"{case}: copy 1 lost its stored 1")
        if figures["stored0_v"] > vdd / 2:
            raise DesignError(f"{case}: copy 2 lost its stored 0")
    if case == "write_trip" and figures["held_v"] <= 0:
        raise DesignError(f"{case}: the cell did not hold its 1 at the start of the sweep")


def read_curves(path, points):
    """The four transfer curves written by the hold_snm bench."""
    header = ("v-sweep", "v(q0)", "v(qb0)", "v(q1)", "v(qb1)")
    table = read_wrdata(path, header, "hold_snm")
    curves = {name: list(table[column]) for name, column in zip(("vin", "q0", "qb0", "q1", "qb1"),
                                                                header)}
    if len(curves["vin"]) != points:
        raise DesignError(f"hold_snm: {Path(path).name} holds {len(curves['vin'])} points, "
                          f"ngspice printed {points}")
    if points != HOLD_STEPS + 1:
        raise DesignError(f"hold_snm: {points} points, not {HOLD_STEPS + 1}")
    return curves


def read_wrdata(path, header, what):
    """Columns of a wrdata table by name, under the header it must have."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DesignError(f"{what}: ngspice wrote no {path.name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{what}: {error}") from None
    if not lines or lines[0].split() != list(header):
        raise DesignError(f"{what}: {path.name} lacks its header {' '.join(header)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header) or not all(NUMBER.fullmatch(word) for word in words):
            raise DesignError(f"{what}: {path.name} line {number} does not parse")
        for name, word in zip(header, words):
            columns[name].append(float(word))
    return columns
