# =============================================================================
# characterise.py  device and cell data at every PVT point
# =============================================================================

import collections
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import jinja2

from gosport import limits as limits_file
from gosport.design import KIT, DesignError, atomic_write, read_json
from gosport.periphery import INVERSE

PACKAGE      = Path(__file__).resolve().parent
TEMPLATES    = PACKAGE / "templates"
LIBRARY      = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
CELL_LIBRARY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                    "sky130_fd_sc_hd.spice")

FORMAT    = 1
GENERATOR = "gosport characterise"
DIGITS    = 5
LOG       = "ngspice.log"
SCRIPT    = "run.sp"
SCALE     = "scale"
SEED      = 1
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset rndseed=1\n"

# Sweep grid
STEPS   = 36
SOURCES = (0.0, 0.25, 0.5, 0.75, 1.0)

# Device sizes in um
WIDTHS         = (0.42, 0.5, 0.55, 0.64, 0.74, 0.84, 1.0, 1.26, 1.68, 2.0)
LENGTHS        = (0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
FET_SIZES      = tuple([(width, 0.15) for width in WIDTHS]
                       + [(0.42, length) for length in LENGTHS])
STACK_SIZES    = ((0.42, 0.15), (0.84, 0.15))
GATE_SIZES     = ((0.42, 0.15), (0.84, 0.15), (0.42, 0.5), (0.84, 1.0))
OVERLAP_SIZES  = ((0.42, 0.15), (0.84, 0.15))
MISMATCH_SIZES = ((0.42, 0.15), (0.84, 0.15), (0.42, 0.5), (0.42, 1.0),
                  (0.42, 2.0), (0.42, 4.0), (0.42, 8.0))
INVERTERS      = ((0.42, 0.42), (0.42, 0.84), (0.84, 0.42))
INVERTER_L     = 0.15
TYPES          = ("nfet", "pfet")

# Junction runs on the first overlap device. The models subtract the gate
# edge from pd (permod 1), so the perimeter figure is the slope between two
# perimeters that both exceed the width.
JUNCTION_AREA_UM2     = 1.0
JUNCTION_PERIMETER_UM = (2.0, 4.0)

# Mismatch
SAMPLES   = 64
GM_STEP_V = 0.01

# Standard cells
BUFFER    = "sky130_fd_sc_hd__buf_1"
KIT_CELLS = tuple(f"sky130_fd_sc_hd__{name}" for name in (
    "buf_1", "buf_2", "buf_4", "buf_8", "buf_16", "or4_1", "or4_2", "or4_4",
    "nor4_1", "nor4_2", "nor4_4", "inv_1"))
LOADS_FF  = (5, 10, 20, 40, 80, 160, 320)

# The inverse of each write driver, which drives WBLB, runs in a phase of its
# own. Added to the transient of the other cells it moved their adaptive time
# steps, and their slews into 5 fF by up to 40 %, and added to the mismatch
# deck it moved every sample's draw.
INVERSES = tuple(cell for cell in dict.fromkeys(INVERSE.values()) if cell not in KIT_CELLS)
CELLS    = KIT_CELLS + INVERSES

# Behind buf_1 the input of inv_16 took 0.41 ns to swing (tt, -40 C, 1.98 V)
# and its output fell 57 ps before the input's 50 %, so each inverse is
# driven by the write driver of its own drive.
BENCH_BUFFERS = {inverse: driver for driver, inverse in INVERSE.items()}

# Transient timing in ns. The slowest outputs, both at sf, -40 C, 1.62 V,
# passed 90 % of their swing 12.4 ns after the first edge (buf_1 into
# 320 fF) and 43 ns after the second (nor4_1 into 320 fF).
EDGES_NS      = (1.0, 21.0)
RAMP_NS       = 0.1
STOP_NS       = 81.0
STEP_NS       = 1.0
CAP_START_NS  = 0.2
CAP_RAMP_NS   = 1.0
CAP_WINDOW_NS = 5.0

# ngspice prints these on a failed parse, analysis, measure or vector
PROBLEM = re.compile(
    r"^\s*error\b|error on line|undefined parameter|cannot compute substitute"
    r"|timestep too small|iteration limit reached|simulation\(s\) aborted"
    r"|singular matrix|could not find a valid model|unknown subckt"
    r"|unknown model|no such vector|\bmeas\w*\b.*\bfailed",
    re.IGNORECASE)

# Default job count. The largest ngspice run peaks at about 1.1 GB resident,
# so the count is MemAvailable over that, capped at the core count.
MEMINFO       = Path("/proc/meminfo")
RUN_MEMORY_KB = 1_100_000

# One ngspice process per phase and corner. Every device of a circuit is
# solved at every sweep point, so the cells and mismatch samples would slow
# the table sweeps many times over. A second circuit in the same process
# loaded in about 13 s against 4.5 s for the first, and .if blocks broke
# the kit's parameter ordering, so the phases run as separate processes.
PHASES = ("tran", "dc", "mismatch", "inverse")


def run(limits_path, corners=None, out_dir="build/char", points=None, jobs=None,
        progress=None):
    """Characterise corners at the rows' points, or at the given points of one corner.

    jobs is the count of ngspice runs at once (default from free memory), and
    progress, when given, is called with each corner's name and seconds as it ends.
    """
    workers = default_jobs() if jobs is None else jobs
    if not _is_int(workers) or workers < 1:
        raise DesignError(f"jobs {jobs!r} is not a positive count")

    limits = limits_file.load(limits_path)
    names = list(dict.fromkeys(corners or limits.names))
    chosen = [limits.corner(name) for name in names]
    if points is not None and len(chosen) != 1:
        raise DesignError("points can be given for one corner only")
    ngspice, library, cell_library = _tools()

    plans = {corner.name: _plan(corner, points or limits.points([corner.name]))
             for corner in chosen}
    decks = {corner.name: _render(plans[corner.name], library, cell_library)
             for corner in chosen}

    # Longest phase first over every corner, to keep the cores busy
    tasks = []
    for phase in PHASES:
        for corner in chosen:
            folder = Path(out_dir, corner.name, phase)
            _fresh_folder(folder)
            atomic_write(folder / ".spiceinit", SPICEINIT)
            for name, text in decks[corner.name][phase].items():
                atomic_write(folder / name, text)
            tasks.append((corner.name, phase, folder))

    # Results are read as each corner ends, and written once every corner has
    start = time.monotonic()
    results = {}

    def finished(name):
        data = _collect(plans[name], Path(out_dir, name))
        try:
            check(data)
        except DesignError as error:
            raise DesignError(f"{name}: {error}") from None
        results[name] = data
        if progress is not None:
            progress(name, time.monotonic() - start)

    _run_all(ngspice, tasks, workers, finished)

    written = []
    for corner in chosen:
        path = os.path.join(out_dir, f"{corner.name}.json")
        text = json.dumps(results[corner.name], separators=(",", ":"),
                          allow_nan=False)
        atomic_write(path, text + "\n")
        written.append(path)
    return written


def memory_jobs(text, cores):
    """Runs at once that the MemAvailable line of a meminfo text allows, 1 to cores."""
    found = re.search(r"^MemAvailable:\s*(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if found is None:
        raise DesignError("no MemAvailable line in kB")
    number, unit = found.groups()
    if unit != "kB" or not number.isdigit():
        raise DesignError(f"MemAvailable {number} {unit} is not a count of kB")
    return max(1, min(cores, int(number) // RUN_MEMORY_KB))


def default_jobs(path=MEMINFO):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file, so give -j") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {error}, so give -j") from None
    try:
        return memory_jobs(text, len(os.sched_getaffinity(0)))
    except DesignError as error:
        raise DesignError(f"{path}: {error}, so give -j") from None


# =============================================================================
# Checks before any write
# =============================================================================

def _tools():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DesignError("ngspice is not on PATH")

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    library = Path(root) / LIBRARY
    cell_library = Path(root) / CELL_LIBRARY
    for path in (library, cell_library):
        if not path.is_file():
            raise DesignError(f"missing {path}")

    names = ["parts.j2"] + [f"{phase}{suffix}" for phase in PHASES
                            for suffix in (".sp.j2", ".run.j2")]
    for name in names:
        if not (TEMPLATES / "char" / name).is_file():
            raise DesignError(f"missing {TEMPLATES / 'char' / name}")
    return ngspice, library, cell_library


def _fresh_folder(folder):
    # Outputs of an earlier run must never be read as this run's
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


# =============================================================================
# Plan of one corner
# =============================================================================

def _plan(corner, points):
    plan = {"corner": corner.name, "process": corner.process, "points": []}
    for index, point in enumerate(points):
        plan["points"].append({
            "temp":           point.temp,
            "vdd":            point.vdd,
            "step":           _number(point.vdd / STEPS),
            "gm_gate":        _number(point.vdd - GM_STEP_V),
            "sweep":          f"dc_p{index}.txt",
            "gm_on":          f"gm_p{index}_on.txt",
            "gm_step":        f"gm_p{index}_step.txt",
            "output":         f"tran_p{index}.txt",
            "drive_output":   f"drive_p{index}.txt",
            "inverse_output": f"inverse_p{index}.txt",
            "inverse_drive":  f"inverse_drive_p{index}.txt",
            "sample_output":  f"samples_p{index}.txt",
        })
    return plan


def _number(value):
    return f"{value:.10g}"


def _device(name, kind, size, d, g, s, b, meter=None, extra=()):
    return {"name": name, "kind": kind, "w": _number(size[0]),
            "l": _number(size[1]), "d": d, "g": g, "s": s, "b": b,
            "meter": meter, "extra": list(extra)}


def _meter(name, plus, minus):
    return {"name": name, "plus": plus, "minus": minus}


def _rails(kind):
    """Rail, supply-side node and mirrored sweep nodes of one device type."""
    if kind == "nfet":
        return {"rail": "0", "on": "vdd", "g": "g", "d": "d"}
    return {"rail": "vdd", "on": "0", "g": "gp", "d": "dp"}


def source_levels():
    return [{"node": f"s{level}", "mirrored": f"sp{level}", "value": _number(value),
             "source": f"Vsource{level}", "follower": f"Esource{level}"}
            for level, value in enumerate(SOURCES)]


def fet_meter(kind, index, level):
    return f"vt{kind[0]}{index}_{level}"


def stack_meter(kind, index, config):
    return f"vstack{kind[0]}{index}{config[0]}"


def inverter_output(index):
    return f"vo{index}"


def dc_devices():
    # One copy of every size per source level, so that one sweep per
    # point fills the whole table
    fets = []
    for kind in TYPES:
        nodes = _rails(kind)
        for level, source in enumerate(source_levels()):
            node = source["node"] if kind == "nfet" else source["mirrored"]
            for index, size in enumerate(FET_SIZES):
                drain = f"t{kind[0]}{index}_{level}"
                meter = fet_meter(kind, index, level)

                # The ammeter's plus side faces the nfet drain and the pfet
                # drain, so both read the pfet's mirrored current positive.
                if kind == "nfet":
                    meter = _meter(meter, nodes["d"], drain)
                else:
                    meter = _meter(meter, drain, nodes["d"])
                fets.append(_device(f"x{drain}", kind, size, drain, nodes["g"],
                                    node, nodes["rail"], meter))

    stacks = []
    for kind in TYPES:
        nodes = _rails(kind)
        for index, size in enumerate(STACK_SIZES):
            for config in ("top_on", "bottom_on"):
                stem = f"stack{kind[0]}{index}{config[0]}"
                upper_gate = nodes["on"] if config == "top_on" else nodes["g"]
                lower_gate = nodes["g"] if config == "top_on" else nodes["on"]
                name = stack_meter(kind, index, config)
                if kind == "nfet":
                    meter = _meter(name, nodes["d"], f"{stem}d")
                else:
                    meter = _meter(name, f"{stem}d", nodes["d"])
                stacks.append(_device(f"x{stem}u", kind, size, f"{stem}d",
                                      upper_gate, f"{stem}i", nodes["rail"], meter))
                stacks.append(_device(f"x{stem}l", kind, size, f"{stem}i",
                                      lower_gate, nodes["rail"], nodes["rail"]))

    inverters = []
    for index, (up, down) in enumerate(INVERTERS):
        output = inverter_output(index)
        inverters.append(_device(f"xiu{index}", "pfet", (up, INVERTER_L),
                                 output, "g", "vdd", "vdd"))
        inverters.append(_device(f"xid{index}", "nfet", (down, INVERTER_L),
                                 output, "g", "0", "0"))
    return fets, stacks, inverters


def sweep_vectors():
    names = ["v(g)"]
    names += [f"i({fet_meter(kind, index, level)})"
              for kind in TYPES for level in range(len(SOURCES))
              for index in range(len(FET_SIZES))]
    names += [f"i({stack_meter(kind, index, config)})"
              for kind in TYPES for index in range(len(STACK_SIZES))
              for config in ("top_on", "bottom_on")]
    names += [f"v({inverter_output(index)})" for index in range(len(INVERTERS))]
    return names


def gm_vectors():
    return [f"i({fet_meter(kind, FET_SIZES.index(size), 0)})"
            for kind in TYPES for size in MISMATCH_SIZES]


def cap_meter(kind, group, index):
    return f"vc{kind[0]}{group}{index}"


def cap_devices():
    devices = []
    for kind in TYPES:
        rail = _rails(kind)["rail"]
        ramp = "rn" if kind == "nfet" else "rp"
        zero = [("ad", 0), ("as", 0), ("pd", 0), ("ps", 0)]

        for index, size in enumerate(GATE_SIZES):
            node = f"c{kind[0]}g{index}"
            devices.append(_device(f"x{node}", kind, size, rail, node, rail, rail,
                                   _meter(cap_meter(kind, "g", index), ramp, node)))
        for index, size in enumerate(OVERLAP_SIZES):
            node = f"c{kind[0]}o{index}"
            devices.append(_device(f"x{node}", kind, size, node, rail, rail, rail,
                                   _meter(cap_meter(kind, "o", index), ramp, node),
                                   zero))

        junctions = [[("ad", _number(JUNCTION_AREA_UM2)), ("as", 0), ("pd", 0), ("ps", 0)]]
        junctions += [[("ad", 0), ("as", 0), ("pd", _number(perimeter)), ("ps", 0)]
                      for perimeter in JUNCTION_PERIMETER_UM]
        for index, extra in enumerate(junctions):
            node = f"c{kind[0]}j{index}"
            devices.append(_device(f"x{node}", kind, OVERLAP_SIZES[0], node, rail,
                                   rail, rail,
                                   _meter(cap_meter(kind, "j", index), ramp, node),
                                   extra))
    return devices


def _short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def inverting(cell):
    return _short(cell).startswith(("nor4", "inv"))


def _other_inputs(cell):
    return ["b", "c", "d"] if _short(cell).startswith(("or4", "nor4")) else []


def bench_buffer(cell):
    return BENCH_BUFFERS.get(cell, BUFFER)


def bench_names(cell_index, load_index):
    stem = f"{cell_index}_{load_index}"
    return {"input": f"a{stem}", "output": f"o{stem}", "meter": f"va{stem}"}


def cell_benches(cells=KIT_CELLS):
    benches = []
    for cell_index, cell in enumerate(cells):
        for load_index, load in enumerate(LOADS_FF):
            names = bench_names(cell_index, load_index)
            stem = f"{cell_index}_{load_index}"
            benches.append({
                "cell": cell, "name": f"xc{stem}", "buffer": f"xb{stem}",
                "buffer_cell": bench_buffer(cell),
                "buffered": f"b{stem}", "meter": names["meter"],
                "input": names["input"], "output": names["output"],
                "others": _other_inputs(cell), "load": f"cl{stem}",
                "load_ff": load})
    return benches


def tran_vectors(cells=KIT_CELLS, caps=True):
    names = []
    for cell_index in range(len(cells)):
        for load_index in range(len(LOADS_FF)):
            bench = bench_names(cell_index, load_index)
            names += [f"v({bench['input']})", f"v({bench['output']})"]
        names.append(f"i({bench_names(cell_index, 0)['meter']})")
    if not caps:
        return names
    for kind in TYPES:
        for group, count in (("g", len(GATE_SIZES)), ("o", len(OVERLAP_SIZES)),
                             ("j", 1 + len(JUNCTION_PERIMETER_UM))):
            names += [f"i({cap_meter(kind, group, index)})" for index in range(count)]
    return names


def drive_meter(cell_index, state):
    return f"vr{cell_index}{state}"


def drives(cells=KIT_CELLS):
    result = []
    for cell_index, cell in enumerate(cells):
        for state, fraction in (("low", 0.1), ("high", 0.9)):
            # Input level that puts the output in this state
            high_input = (state == "low") == inverting(cell)
            result.append({
                "cell": cell, "name": f"xr{cell_index}{state[0]}",
                "input": "vdd" if high_input else "0",
                "others": _other_inputs(cell),
                "output": f"or{cell_index}{state[0]}",
                "held": f"oh{cell_index}{state[0]}",
                "force": drive_meter(cell_index, state[0]),
                "level": f"er{cell_index}{state[0]}",
                "fraction": fraction})
    return result


def drive_vectors(cells=KIT_CELLS):
    return [f"i({drive_meter(cell_index, state)})"
            for cell_index in range(len(cells)) for state in ("l", "h")]


def sample_meter(kind, size_index, sample):
    return f"vm{kind[0]}{size_index}_{sample}"


def samples():
    devices = []
    for kind in TYPES:
        nodes = _rails(kind)
        for size_index, size in enumerate(MISMATCH_SIZES):
            for sample in range(SAMPLES):
                drain = f"m{kind[0]}{size_index}_{sample}"
                name = sample_meter(kind, size_index, sample)
                if kind == "nfet":
                    meter = _meter(name, "vdd", drain)
                else:
                    meter = _meter(name, drain, "0")
                devices.append(_device(f"x{drain}", kind, size, drain, nodes["on"],
                                       nodes["rail"], nodes["rail"], meter))
    return devices


def sample_vectors():
    return [f"i({sample_meter(kind, size_index, sample)})"
            for kind in TYPES for size_index in range(len(MISMATCH_SIZES))
            for sample in range(SAMPLES)]


# =============================================================================
# Decks
# =============================================================================

def _render(plan, library, cell_library):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.fspath(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    corner, process = plan["corner"], plan["process"]
    common = {"points": plan["points"], "library": os.fspath(library),
              "cell_library": os.fspath(cell_library)}
    fets, stacks, inverters = dc_devices()
    edges = {"edges": [_number(edge) for edge in EDGES_NS], "ramp": _number(RAMP_NS),
             "high": _number(EDGES_NS[1] - EDGES_NS[0] - RAMP_NS),
             "period": _number(4 * STOP_NS), "step": _number(STEP_NS),
             "stop": _number(STOP_NS)}
    jobs = {
        "dc": ("char/dc", {
            "sources": source_levels(),
            "title": f"gosport characterise {corner}: device sweeps",
            "process": process, "fets": fets, "stacks": stacks,
            "inverters": inverters,
            "sweep_vectors": " ".join(sweep_vectors()),
            "gm_vectors": " ".join(gm_vectors())}),
        "tran": ("char/tran", {
            "title": f"gosport characterise {corner}: cells and capacitances",
            "process": process, "cells": cell_benches(), "caps": cap_devices(),
            **edges,
            "cap_start": _number(CAP_START_NS * 1e-9),
            "cap_ramp": _number(CAP_RAMP_NS * 1e-9),
            "vectors": " ".join(tran_vectors())}),
        "mismatch": ("char/mismatch", {
            "title": f"gosport characterise {corner}: mismatch and drive",
            "process": f"{process}_mm", "drives": drives(), "samples": samples(),
            "seed": SEED,
            "drive_vectors": " ".join(drive_vectors()),
            "sample_vectors": " ".join(sample_vectors())}),
        "inverse": ("char/inverse", {
            "title": f"gosport characterise {corner}: inverses of the write drivers",
            "process": process, "cells": cell_benches(INVERSES),
            "drives": drives(INVERSES), **edges,
            "vectors": " ".join(tran_vectors(INVERSES, caps=False)),
            "drive_vectors": " ".join(drive_vectors(INVERSES))}),
    }
    decks = {}
    for phase, (template, variables) in jobs.items():
        decks[phase] = {}
        for suffix, name in ((".sp.j2", f"{phase}.sp"), (".run.j2", SCRIPT)):
            try:
                decks[phase][name] = environment.get_template(template + suffix).render(
                    **common, **variables, circuit=f"{phase}.sp")
            except jinja2.TemplateError as error:
                raise DesignError(f"{template}{suffix}: {error}") from None
    return decks


# =============================================================================
# ngspice runs
# =============================================================================

def _run_all(ngspice, jobs, workers=1, finished=None):
    """Run (corner, phase, folder) jobs, workers at once, and call finished(corner)
    in this thread as the last job of each corner ends."""
    left = collections.Counter(corner for corner, _, _ in jobs)
    workers = max(1, min(len(jobs), workers))
    failures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_one, ngspice, folder): index
                   for index, (_, _, folder) in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            if future.cancelled():
                continue
            index = futures[future]
            corner = jobs[index][0]
            error = future.exception()
            if error is None and not failures:
                left[corner] -= 1
                if left[corner] == 0 and finished is not None:
                    try:
                        finished(corner)
                    except DesignError as reason:
                        error = reason
            if error is None:
                continue
            failures[index] = error

            # Jobs not yet started are dropped once any has failed
            for other in futures:
                other.cancel()
    if failures:
        raise failures[min(failures)]


def _run_one(ngspice, folder):
    log = folder / LOG
    with open(log, "w", encoding="utf-8") as stream:
        result = subprocess.run([ngspice, "-b", SCRIPT], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT)
    check_log(log)
    if result.returncode != 0:
        raise DesignError(f"ngspice stopped with exit {result.returncode}, see {log}")


def check_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise DesignError(f"{path}: no ngspice log") from None
    for line in lines:
        if PROBLEM.search(line):
            raise DesignError(f"ngspice: {line.strip()} (in {path})")


# =============================================================================
# Output files
# =============================================================================

def read_columns(path, names, rows=None, minimum=1):
    """Named columns of a wrdata file, the first column under SCALE."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise DesignError(f"{path}: missing, ngspice did not write it") from None

    if not lines:
        raise DesignError(f"{path}: empty")
    header = lines[0].split()
    where = {}
    for position, name in enumerate(header):
        where.setdefault(name.lower(), position)
    for name in names:
        if name.lower() not in where:
            raise DesignError(f"{path}: no column {name}")

    columns = {name: [] for name in names}
    columns[SCALE] = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DesignError(f"{path}:{number}: {len(fields)} fields "
                              f"where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DesignError(f"{path}:{number}: line does not parse") from None
        if not all(math.isfinite(value) for value in values):
            raise DesignError(f"{path}:{number}: value is not finite")
        for name in names:
            columns[name].append(values[where[name.lower()]])
        columns[SCALE].append(values[0])

    count = len(lines) - 1
    if rows is not None and count != rows:
        raise DesignError(f"{path}: {count} rows where {rows} were expected")
    if count < minimum:
        raise DesignError(f"{path}: {count} rows where at least {minimum} "
                          "were expected")
    return columns


# =============================================================================
# Results of one corner
# =============================================================================

def _collect(plan, folder):
    points = []
    for point in plan["points"]:
        entry = {"temp": float(point["temp"]), "vdd": float(point["vdd"])}
        entry.update(_sweeps(point, folder / "dc"))
        path = folder / "tran" / point["output"]
        transient = _transient(path, tran_vectors())
        entry["caps"] = _caps(point, transient, path)
        entry["mismatch"] = _mismatch(point, folder / "dc", folder / "mismatch")
        entry["cells"] = _cells(point, transient, path,
                                folder / "mismatch" / point["drive_output"], KIT_CELLS)

        inverse_path = folder / "inverse" / point["inverse_output"]
        inverses = _transient(inverse_path, tran_vectors(INVERSES, caps=False))
        entry["cells"].update(_cells(point, inverses, inverse_path,
                                     folder / "inverse" / point["inverse_drive"], INVERSES))
        points.append(_ordered(entry))
    return {
        "format":    FORMAT,
        "generator": GENERATOR,
        "kit":       KIT,
        "corner":    plan["corner"],
        "process":   plan["process"],
        "models":    f"{LIBRARY.as_posix()} {plan['process']}",
        "points":    points,
    }


def _transient(path, names):
    columns = read_columns(path, names, minimum=10)
    if columns[SCALE][-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise DesignError(f"{path}: ends at {columns[SCALE][-1]:g} s, "
                          f"before {STOP_NS:g} ns")
    return columns


def _ordered(entry):
    keys = ("temp", "vdd", "v", "vs", "fets", "stacks", "caps", "mismatch",
            "vtc", "cells")
    return {key: entry[key] for key in keys}


def grid(vdd):
    return [vdd * index / STEPS for index in range(STEPS + 1)]


def round_value(value):
    return float(f"{value:.{DIGITS}g}") + 0.0


def _rounded(values):
    if isinstance(values, list):
        return [_rounded(value) for value in values]
    return round_value(values)


def _sweeps(point, folder):
    vdd = point["vdd"]
    volts = grid(vdd)
    size = STEPS + 1
    names = sweep_vectors()

    path = folder / point["sweep"]
    columns = read_columns(path, names, rows=size * size)
    scale = columns[SCALE]

    # Rows run with the drain inner and the gate outer
    for row in range(size * size):
        gate, drain = divmod(row, size)
        if (abs(columns["v(g)"][row] - volts[gate]) > 1e-6
                or abs(scale[row] - volts[drain]) > 1e-6):
            raise DesignError(f"{path}:{row + 2}: sweep point is off the "
                              f"{vdd / STEPS:g} V grid")

    def table(name):
        values = columns[name]
        return [[values[gate * size + drain] * 1e6 for drain in range(size)]
                for gate in range(size)]

    fets = {}
    for kind in TYPES:
        fets[kind] = [{"w": width, "l": length,
                       "id_ua": _rounded([table(f"i({fet_meter(kind, index, level)})")
                                          for level in range(len(SOURCES))])}
                      for index, (width, length) in enumerate(FET_SIZES)]

    stacks = {}
    for kind in TYPES:
        stacks[kind] = []
        for index, (width, length) in enumerate(STACK_SIZES):
            entry = {"w": width, "l": length}
            for config in ("top_on", "bottom_on"):
                name = f"i({stack_meter(kind, index, config)})"
                entry[f"{config}_ua"] = _rounded(table(name))
            stacks[kind].append(entry)

    vtc = []
    for index, (up, down) in enumerate(INVERTERS):
        output = columns[f"v({inverter_output(index)})"]
        vtc.append({"pu": {"w": up, "l": INVERTER_L},
                    "pd": {"w": down, "l": INVERTER_L},
                    "vin": _rounded(volts),
                    "vout": _rounded([output[gate * size] for gate in range(size)])})

    return {"v": _rounded(volts), "vs": list(SOURCES), "fets": fets,
            "stacks": stacks, "vtc": vtc}


def integrate(times, values, start, stop):
    """Trapezoidal integral of samples over [start, stop], ends interpolated."""
    def value(index, time):
        left, right = times[index - 1], times[index]
        fraction = (time - left) / (right - left) if right > left else 0.0
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        total += (value(index, left) + value(index, right)) * (right - left) / 2
    return total


def _caps(point, columns, path):
    vdd = point["vdd"]
    times = columns[SCALE]

    # Full swing, and the half of the swing nearest the device's own rail
    windows = {"": (CAP_WINDOW_NS, vdd), "_lower": (CAP_START_NS + CAP_RAMP_NS / 2, vdd / 2)}
    result = {}
    for kind in TYPES:
        sign = 1.0 if kind == "nfet" else -1.0
        values = {}
        for suffix, (stop, swing) in windows.items():

            def farads(group, index):
                current = columns[f"i({cap_meter(kind, group, index)})"]
                charge = sign * integrate(times, current, 0.0, stop * 1e-9)
                return charge / swing * 1e15

            gates = [farads("g", index) for index in range(len(GATE_SIZES))]
            area, width = fit_gate(GATE_SIZES, gates)
            overlaps = [farads("o", index) for index in range(len(OVERLAP_SIZES))]
            overlap = (sum(cap * w for cap, (w, _) in zip(overlaps, OVERLAP_SIZES))
                       / sum(w * w for w, _ in OVERLAP_SIZES))
            junctions = [farads("j", index) for index in range(1 + len(JUNCTION_PERIMETER_UM))]
            junction_area = (junctions[0] - overlaps[0]) / JUNCTION_AREA_UM2
            first, second = JUNCTION_PERIMETER_UM
            junction_perimeter = (junctions[2] - junctions[1]) / (second - first)
            values.update({f"gate_area_ff_um2{suffix}": area, f"gate_width_ff_um{suffix}": width,
                           f"overlap_ff_um{suffix}": overlap,
                           f"junction_area_ff_um2{suffix}": junction_area,
                           f"junction_perimeter_ff_um{suffix}": junction_perimeter})
        for key, value in values.items():
            if value <= 0:
                raise DesignError(f"{path}: {kind} {key} is {value:g}, not positive")
        result[kind] = {key: round_value(value) for key, value in values.items()}
    return result


def fit_gate(sizes, caps):
    """Least-squares a and b of C = a*W*L + b*W."""
    xx = sum((w * l) ** 2 for w, l in sizes)
    xy = sum(w * l * w for w, l in sizes)
    yy = sum(w * w for w, _ in sizes)
    xc = sum(w * l * cap for (w, l), cap in zip(sizes, caps))
    yc = sum(w * cap for (w, _), cap in zip(sizes, caps))
    determinant = xx * yy - xy * xy
    if abs(determinant) < 1e-12:
        raise DesignError("gate capacitance sizes do not separate area and width")
    return (xc * yy - yc * xy) / determinant, (yc * xx - xc * xy) / determinant


def _mismatch(point, dc_folder, folder):
    path = folder / point["sample_output"]
    names = sample_vectors()
    columns = read_columns(path, names, rows=1)
    on = read_columns(dc_folder / point["gm_on"], gm_vectors(), rows=1)
    step = read_columns(dc_folder / point["gm_step"], gm_vectors(), rows=1)

    result = {}
    for kind in TYPES:
        result[kind] = []
        for size_index, (width, length) in enumerate(MISMATCH_SIZES):
            currents = [columns[f"i({sample_meter(kind, size_index, sample)})"][0]
                        for sample in range(SAMPLES)]
            meter = f"i({fet_meter(kind, FET_SIZES.index((width, length)), 0)})"
            gm = (on[meter][0] - step[meter][0]) / GM_STEP_V
            sigma_id, sigma_vt = mismatch_figures(currents, gm, f"{path}: {kind} "
                                                  f"{width}/{length}")
            result[kind].append({"w": width, "l": length, "samples": SAMPLES,
                                 "sigma_id_pct": round_value(sigma_id),
                                 "sigma_vt_mv": round_value(sigma_vt)})
    return result


def mismatch_figures(currents, gm, where):
    if len(currents) < 2:
        raise DesignError(f"{where}: fewer than two samples")
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise DesignError(f"{where}: mean current {mean:g} A is not positive")
    if gm <= 0:
        raise DesignError(f"{where}: gm {gm:g} A/V is not positive")
    variance = sum((current - mean) ** 2 for current in currents) / (len(currents) - 1)
    if variance <= 0:
        raise DesignError(f"{where}: every sample draws the same current, "
                          "so mismatch was not applied")
    sigma = math.sqrt(variance)
    return 100 * sigma / mean, sigma / gm * 1000


def crossing(times, values, level, rising, start, stop):
    """First time in (start, stop] at which the samples pass level."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if times[index - 1] >= stop:
            break
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def edge(times, values, vdd, rising, start, stop, where):
    """Times of the 10 %, 50 % and 90 % crossings of one edge."""
    result = []
    for fraction in (0.1, 0.5, 0.9):
        time = crossing(times, values, fraction * vdd, rising, start, stop)
        if time is None:
            raise DesignError(f"{where}: failed measure, no {'rising' if rising else 'falling'} "
                              f"crossing of {fraction:.0%} of vdd")
        result.append(time)
    return result


def _cells(point, columns, path, drive_path, cells):
    vdd = point["vdd"]
    times = columns[SCALE]
    stop = STOP_NS * 1e-9
    windows = ((0.0, EDGES_NS[1] * 1e-9), (EDGES_NS[1] * 1e-9, stop))
    forced = read_columns(drive_path, drive_vectors(cells), rows=1)

    result = {}
    for cell_index, cell in enumerate(cells):
        where = f"{path}: {_short(cell)}"
        first = bench_names(cell_index, 0)
        pin = columns[f"v({first['input']})"]
        rising_in = edge(times, pin, vdd, True, *windows[0], f"{where} input")
        falling_in = edge(times, pin, vdd, False, *windows[1], f"{where} input")
        input_slew = ((rising_in[2] - rising_in[0]) + (falling_in[0] - falling_in[2])) / 2
        charge = integrate(times, columns[f"i({first['meter']})"], *windows[0])

        # The output rises on the rising input unless the cell inverts
        rise_window = windows[1] if inverting(cell) else windows[0]
        fall_window = windows[0] if inverting(cell) else windows[1]
        timing = {"rise": {"delay_ns": [], "slew_ns": []},
                  "fall": {"delay_ns": [], "slew_ns": []}}
        for load_index, load in enumerate(LOADS_FF):
            names = bench_names(cell_index, load_index)
            pin = columns[f"v({names['input']})"]
            output = columns[f"v({names['output']})"]
            label = f"{where} into {load} fF"
            for name, window, rising in (("rise", rise_window, True),
                                         ("fall", fall_window, False)):
                input_rising = window == windows[0]
                input_50 = edge(times, pin, vdd, input_rising, *window,
                                f"{label} input")[1]
                low, middle, high = edge(times, output, vdd, rising, *window,
                                         f"{label} {name}")
                timing[name]["delay_ns"].append(round_value((middle - input_50) * 1e9))
                timing[name]["slew_ns"].append(round_value(abs(high - low) * 1e9))

        sink = -forced[f"i({drive_meter(cell_index, 'l')})"][0]
        source = forced[f"i({drive_meter(cell_index, 'h')})"][0]
        for state, current in (("low", sink), ("high", source)):
            if current <= 0:
                raise DesignError(f"{drive_path}: {_short(cell)} does not drive "
                                  f"its output {state}")

        result[cell] = {
            "loads_ff": list(LOADS_FF),
            "input_slew_ns": round_value(input_slew * 1e9),
            "input_ff": round_value(charge / vdd * 1e15),
            "rise": timing["rise"],
            "fall": timing["fall"],
            "r_low_ohm": round_value(0.1 * vdd / sink),
            "r_high_ohm": round_value(0.1 * vdd / source),
        }
    return result


# =============================================================================
# Reading a corner file
# =============================================================================

TOP_KEYS   = ("format", "generator", "kit", "corner", "process", "models", "points")
POINT_KEYS = ("temp", "vdd", "v", "vs", "fets", "stacks", "caps", "mismatch",
              "vtc", "cells")
CAP_KEYS   = tuple(f"{key}{suffix}" for suffix in ("", "_lower")
                   for key in ("gate_area_ff_um2", "gate_width_ff_um", "overlap_ff_um",
                               "junction_area_ff_um2", "junction_perimeter_ff_um"))
CELL_KEYS  = ("loads_ff", "input_slew_ns", "input_ff", "rise", "fall",
              "r_low_ohm", "r_high_ohm")


def load(path):
    return read_json(path, check)


def check(data):
    _keys(data, TOP_KEYS, "the file")
    if not _is_int(data["format"]) or data["format"] != FORMAT:
        raise DesignError(f"format {data['format']!r} is not {FORMAT}")
    if data["kit"] != KIT:
        raise DesignError(f"kit {data['kit']!r} is not {KIT}")
    for key in ("generator", "corner", "models"):
        if not isinstance(data[key], str) or not data[key]:
            raise DesignError(f"{key} is not text")
    if data["process"] not in limits_file.PROCESSES:
        raise DesignError(f"process {data['process']!r} is not one of "
                          f"{', '.join(limits_file.PROCESSES)}")
    if not isinstance(data["points"], list) or not data["points"]:
        raise DesignError("points is not a list of points")
    for index, point in enumerate(data["points"]):
        _check_point(point, f"points[{index}]")


def _check_point(point, where):
    _keys(point, POINT_KEYS, where)
    _number_at(point["temp"], f"{where}.temp")
    _positive(point["vdd"], f"{where}.vdd")
    size = STEPS + 1
    _table(point["v"], (size,), f"{where}.v")
    _table(point["vs"], (len(SOURCES),), f"{where}.vs")
    for key in ("v", "vs"):
        _levels(point[key], f"{where}.{key}")

    # Values are rounded to five digits
    if not math.isclose(point["v"][-1], point["vdd"], rel_tol=1e-4):
        raise DesignError(f"{where}.v ends at {point['v'][-1]:g}, "
                          f"not at vdd {point['vdd']:g}")

    for group in ("fets", "stacks", "mismatch"):
        _keys(point[group], TYPES, f"{where}.{group}")
    _keys(point["caps"], TYPES, f"{where}.caps")

    for kind in TYPES:
        here = f"{where}.fets.{kind}"
        for index, fet in enumerate(_entries(point["fets"][kind], here)):
            _keys(fet, ("w", "l", "id_ua"), f"{here}[{index}]")
            _size(fet, f"{here}[{index}]")
            _table(fet["id_ua"], (len(SOURCES), size, size), f"{here}[{index}].id_ua")
            _on_current(fet["id_ua"][0], f"{here}[{index}].id_ua")

        here = f"{where}.stacks.{kind}"
        for index, stack in enumerate(_entries(point["stacks"][kind], here)):
            _keys(stack, ("w", "l", "top_on_ua", "bottom_on_ua"), f"{here}[{index}]")
            _size(stack, f"{here}[{index}]")
            for key in ("top_on_ua", "bottom_on_ua"):
                _table(stack[key], (size, size), f"{here}[{index}].{key}")
                _on_current(stack[key], f"{here}[{index}].{key}")

        here = f"{where}.caps.{kind}"
        _keys(point["caps"][kind], CAP_KEYS, here)
        caps = point["caps"][kind]
        for key in CAP_KEYS:
            _positive(caps[key], f"{here}.{key}")

        # The reader takes the upper half of the swing as twice the full less the lower
        for key in CAP_KEYS[:len(CAP_KEYS) // 2]:
            if 2 * caps[key] - caps[f"{key}_lower"] <= 0:
                raise DesignError(f"{here}.{key}_lower is twice {key} or more, "
                                  "so the upper half is not positive")

        here = f"{where}.mismatch.{kind}"
        for index, entry in enumerate(_entries(point["mismatch"][kind], here)):
            keys = ("w", "l", "samples", "sigma_id_pct", "sigma_vt_mv")
            _keys(entry, keys, f"{here}[{index}]")
            _size(entry, f"{here}[{index}]")
            if not _is_int(entry["samples"]) or entry["samples"] < 2:
                raise DesignError(f"{here}[{index}].samples is not a count of two or more")
            for key in ("sigma_id_pct", "sigma_vt_mv"):
                _positive(entry[key], f"{here}[{index}].{key}")

    here = f"{where}.vtc"
    for index, curve in enumerate(_entries(point["vtc"], here)):
        _keys(curve, ("pu", "pd", "vin", "vout"), f"{here}[{index}]")
        for device in ("pu", "pd"):
            _keys(curve[device], ("w", "l"), f"{here}[{index}].{device}")
            _size(curve[device], f"{here}[{index}].{device}")
        for key in ("vin", "vout"):
            _table(curve[key], (size,), f"{here}[{index}].{key}")

    here = f"{where}.cells"
    _keys(point["cells"], CELLS, here)
    for cell in CELLS:
        entry = point["cells"][cell]
        label = f"{here}.{_short(cell)}"
        _keys(entry, CELL_KEYS, label)
        _table(entry["loads_ff"], (len(LOADS_FF),), f"{label}.loads_ff")
        _positive_list(entry["loads_ff"], f"{label}.loads_ff")
        _rising(entry["loads_ff"], f"{label}.loads_ff")
        for key in ("input_slew_ns", "input_ff", "r_low_ohm", "r_high_ohm"):
            _positive(entry[key], f"{label}.{key}")

        # Every delay is taken 50 % to 50 % behind the edge of the cell's bench
        # buffer into at least 5 fF, so one at or below zero is a sign or
        # crossing error
        for edge_name in ("rise", "fall"):
            _keys(entry[edge_name], ("delay_ns", "slew_ns"), f"{label}.{edge_name}")
            for key in ("delay_ns", "slew_ns"):
                _table(entry[edge_name][key], (len(LOADS_FF),),
                       f"{label}.{edge_name}.{key}")
                _positive_list(entry[edge_name][key], f"{label}.{edge_name}.{key}")


def _keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} is not an object")
    for key in keys:
        if key not in entry:
            raise DesignError(f"{where} has no key {key!r}")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise DesignError(f"{where} has an unknown key {unknown[0]!r}")


def _entries(value, where):
    if not isinstance(value, list) or not value:
        raise DesignError(f"{where} is not a list of entries")
    return value


def _size(entry, where):
    for key in ("w", "l"):
        _number_at(entry[key], f"{where}.{key}")
        if entry[key] <= 0:
            raise DesignError(f"{where}.{key} is not a positive size")


def _table(value, shape, where, full=None):
    full = full or shape
    if not shape:
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise DesignError(f"{where} holds a value that is not a number")
        return
    if not isinstance(value, list) or len(value) != shape[0]:
        raise DesignError(f"{where} is not {' x '.join(str(side) for side in full)}")
    for item in value:
        _table(item, shape[1:], where, full)


def _number_at(value, where):
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value)):
        raise DesignError(f"{where} is not a number")


def _positive(value, where):
    _number_at(value, where)
    if value <= 0:
        raise DesignError(f"{where} is {value:g}, not positive")


def _positive_list(values, where):
    for index, value in enumerate(values):
        _positive(value, f"{where}[{index}]")


def _rising(values, where):
    if any(after <= before for before, after in zip(values, values[1:])):
        raise DesignError(f"{where} does not rise")


def _levels(values, where):
    """Voltages above the device's own rail, from 0 upward."""
    for index, value in enumerate(values):
        if value < 0:
            raise DesignError(f"{where}[{index}] is {value:g}, below zero")
    if values[0] != 0:
        raise DesignError(f"{where} does not start at 0")
    _rising(values, where)


def _on_current(plane, where):
    # Signs elsewhere in a table follow the bias, but with the source at the
    # rail and gate and drain at vdd the current must pull toward the rail
    current = plane[-1][-1]
    if current <= 0:
        raise DesignError(f"{where}: on current is {current:g} uA, not positive")


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)
