# =============================================================================
# margins.py  hold SNM and write trip of the margins bench
# =============================================================================

import os
import re
import sys
from pathlib import Path

import jinja2
import numpy as np

from gosport import bench, model
from gosport.design import DesignError, atomic_write

DECK      = Path("benches") / "margins.sp"
TEMPLATE  = "bench/margins.sp.j2"
DUT       = "dut"
CELL      = "rf_pair"
NODES     = ("q0", "qb0", "q1", "qb1")
FILES     = {"hold_q": "hold_q.txt", "hold_qb": "hold_qb.txt", "write": "write.txt"}

SHORT_OHM   = "1e-3"
OPEN_OHM    = "1e15"
SWEEP_STEPS = 400

# Write slot (ns from the slot's start)
WWL_RISE    = 1.0
INIT_FALL   = 1.5
INIT_RISE   = 4.0
RAMP_START  = 6.0
RAMP_NS     = 1000.0
EDGE_NS     = 0.1
WWL_FALL    = RAMP_START + RAMP_NS + 1.0
LINE_BACK   = WWL_FALL + 0.5
SLOT_NS     = LINE_BACK + 2.5
STEP_PS     = 10
MAX_STEP_NS = 1

# Writes in slot order: word, swept bit line, node that holds 1 at the ramp's start
WRITES = (
    (0, "wbl",  "q0",  "qb0"),
    (0, "wblb", "qb0", "q0"),
    (1, "wbl",  "q1",  "qb1"),
    (1, "wblb", "qb1", "q1"),
)
OTHER_LINE = {"wbl": "wblb", "wblb": "wbl"}


def _probe(node):
    return f"v(x{DUT}.{node})"


HOLD_HEADER  = ("v-sweep", "v(vpwr)", "v(force)")
WRITE_HEADER = ("time", "v(vpwr)", "v(wbl)", "v(wblb)") + tuple(_probe(node) for node in NODES)


# =============================================================================
# Deck
# =============================================================================

def _ns(value):
    return f"{value:g}n"


def waves():
    """PWL points of the word lines and bit lines over the four write slots."""
    high, low = "{vdd}", "0"
    points = {"wwl0": [(0.0, low)], "wwl1": [(0.0, low)],
              "wbl": [(0.0, high)], "wblb": [(0.0, high)]}
    for slot, (word, swept, _, _) in enumerate(WRITES):
        start = slot * SLOT_NS
        line = f"wwl{word}"
        points[line] += [(start + WWL_RISE, low), (start + WWL_RISE + EDGE_NS, high),
                         (start + WWL_FALL, high), (start + WWL_FALL + EDGE_NS, low)]
        init = OTHER_LINE[swept]
        points[init] += [(start + INIT_FALL, high), (start + INIT_FALL + EDGE_NS, low),
                         (start + INIT_RISE, low), (start + INIT_RISE + EDGE_NS, high)]
        points[swept] += [(start + RAMP_START, high), (start + RAMP_START + RAMP_NS, low),
                          (start + LINE_BACK, low), (start + LINE_BACK + EDGE_NS, high)]
    return [(source, " ".join(f"{_ns(time)} {level}" for time, level in wave))
            for source, wave in points.items()]


def render(out=DECK):
    """benches/margins.sp from its template."""
    text = _render(TEMPLATE, dut=DUT, cell=CELL, nodes=NODES,
                   forced_q=("q0", "q1"), forced_qb=("qb0", "qb1"),
                   short=SHORT_OHM, open=OPEN_OHM, sweep_step=f"{1 / SWEEP_STEPS:g}",
                   waves=waves(), files=FILES, slot_ns=f"{SLOT_NS:g}", ramp_ns=f"{RAMP_NS:g}",
                   step_ps=STEP_PS, stop_ns=f"{len(WRITES) * SLOT_NS:g}",
                   max_step_ns=MAX_STEP_NS)
    os.makedirs(os.path.dirname(os.fspath(out)) or ".", exist_ok=True)
    atomic_write(out, text)
    return os.fspath(out)


def _render(template, **context):
    try:
        return bench.environment().get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise DesignError(f"{template}: {error}") from None


# =============================================================================
# Reading the bench's files
# =============================================================================

def read_table(path, header):
    """Columns of a wrdata table as arrays, with the header it must have."""
    columns = bench.read_wrdata(path, header, "margins")
    rows = len(columns[header[0]])
    if rows < 2:
        raise DesignError(f"margins: {Path(path).name} holds {rows} rows")
    return {name: np.array(values) for name, values in columns.items()}


def supply(table, name):
    """The one supply level of a table (V)."""
    vdd = table["v(vpwr)"]
    if vdd.min() <= 0 or vdd.max() - vdd.min() > 1e-6:
        raise DesignError(f"margins: {name}: v(vpwr) is not one positive level")
    return float(vdd[0])


# =============================================================================
# Hold SNM
# =============================================================================

def hold_lobes(hold_q, hold_qb, vdd):
    """Largest square of each lobe of each cell's butterfly, {word: (q high, q low)} (V)."""
    grid, other = hold_q["v(force)"], hold_qb["v(force)"]
    if len(grid) != SWEEP_STEPS + 1 or len(other) != len(grid) \
            or not np.allclose(grid, other, atol=1e-9, rtol=0):
        raise DesignError(f"margins: the butterfly sweeps do not share their grid of "
                           f"{SWEEP_STEPS + 1} points")
    if abs(grid[0]) > 1e-9 or abs(grid[-1] - vdd) > 1e-6 or np.any(np.diff(grid) <= 0):
        raise DesignError("margins: the butterfly sweep does not run from 0 to the supply")
    lobes = {}
    for word in (0, 1):
        q_of_qb = hold_qb[_probe(f"q{word}")]
        qb_of_q = hold_q[_probe(f"qb{word}")]

        # A rising curve or a butterfly with no crossing cannot hold a bit
        try:
            lobes[word] = model.largest_squares(grid, q_of_qb, qb_of_q)
        except model.ModelError:
            lobes[word] = (0.0, 0.0)
    return lobes


# =============================================================================
# Write trip
# =============================================================================

def write_trips(write, vdd):
    """Bit-line level at which each write of the slots flips its cell (V).

    A cell that does not hold the written state once both bit lines are back
    at VDD, or that never flips while its word line is high, gives 0, which
    fails the row.
    """
    time = write["time"]
    if np.any(np.diff(time) <= 0):
        raise DesignError(f"margins: {FILES['write']}: time does not rise")
    if time[-1] < len(WRITES) * SLOT_NS * 1e-9 * (1 - 1e-9):
        raise DesignError(f"margins: {FILES['write']} ends at {time[-1] * 1e9:.1f} ns, "
                          f"before the last write slot")
    trips = {}
    for slot, (word, swept, high, low) in enumerate(WRITES):
        start = slot * SLOT_NS * 1e-9
        ramp = start + RAMP_START * 1e-9
        held = write[_probe(high)] - write[_probe(low)]
        line = write[f"v({swept})"]
        trips[(word, swept)] = 0.0

        # Written state with both bit lines back at VDD
        if np.interp(ramp, time, held) < vdd / 2:
            continue

        # First flip on the ramp, while the word line is high
        window = np.nonzero((time > ramp) & (time <= start + WWL_FALL * 1e-9))[0]
        if len(window) < 2:
            raise DesignError(f"margins: {FILES['write']}: slot {slot} holds {len(window)} rows")
        flipped = window[held[window] < 0]
        if len(flipped) == 0:
            continue
        after = flipped[0]
        before = after - 1
        fraction = held[before] / (held[before] - held[after])
        trips[(word, swept)] = float(line[before] + fraction * (line[after] - line[before]))
    return trips


# =============================================================================
# Figures
# =============================================================================

def read(folder):
    """The three tables of one bench run."""
    folder = Path(folder)
    hold_q = read_table(folder / FILES["hold_q"],
                        HOLD_HEADER + (_probe("qb0"), _probe("qb1")))
    hold_qb = read_table(folder / FILES["hold_qb"],
                         HOLD_HEADER + (_probe("q0"), _probe("q1")))
    write = read_table(folder / FILES["write"], WRITE_HEADER)
    return hold_q, hold_qb, write


def figures(folder):
    """Printed figures of one run (mV), the row figures first."""
    tables = dict(zip(("hold_q", "hold_qb", "write"), read(folder)))
    levels = [supply(table, FILES[name]) for name, table in tables.items()]
    if max(levels) - min(levels) > 1e-6:
        raise DesignError("margins: the butterfly sweeps and the writes ran at different supplies")
    lobes = hold_lobes(tables["hold_q"], tables["hold_qb"], levels[0])
    trips = write_trips(tables["write"], levels[0])
    result = {
        "hold_snm_mv": 1000.0 * min(min(pair) for pair in lobes.values()),
        "write_margin_mv": 1000.0 * min(trips.values()),
    }
    for word, (high, low) in lobes.items():
        result[f"hold_snm_word{word}_q1_mv"] = 1000.0 * high
        result[f"hold_snm_word{word}_q0_mv"] = 1000.0 * low
    for (word, swept), trip in trips.items():
        result[f"write_margin_word{word}_{swept}_mv"] = 1000.0 * trip
    return result


def main(folder=None):
    """Print the figures of the run in folder, or in $SIGNOFF_DIR."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DesignError("margins: no run folder given and SIGNOFF_DIR is not set")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.1f}")
    sys.stdout.flush()
    return []


# =============================================================================
# Runs outside signoff, for the checks of the measurement
# =============================================================================

BISECT_STEPS = 24
TRIP_STEP_V  = 0.002
DEVICE_MODEL = re.compile(r"sky130_fd_pr__[np]fet_01v8$")


def _header(point, cells):
    lines = [f".lib $PDK_ROOT/{bench.LIB} {point.process}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += [f".temp {point.temp:g}", f".param vdd={point.vdd:g}", ".option seed=1"]
    return "\n".join(lines) + "\n"


def run_bench(cells, point, run_dir, deck=DECK):
    """The margins deck at one point on the given cell netlists, as signoff runs it."""
    try:
        text = Path(deck).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{deck}: {error}") from None
    title, _, body = text.partition("\n")
    text = f"{title}\n{_header(point, cells)}{body}"
    output = bench.simulate(text, "margins.sp", run_dir, outputs=FILES.values(), what="margins")
    bench.scan(output, "margins", ())
    return figures(run_dir)


def broken_loop(text, name):
    """The pair subcircuit with each storage inverter's input on a port of its own.

    The inverter driving q0 gets its input on in0, the one driving qb0 on
    in1, and likewise in2 and in3 for word 1. Works on the schematic and on
    the extraction, because it finds the inverters by their nets.
    """
    inputs = {("qb0", "q0"): "in0", ("q0", "qb0"): "in1",
              ("qb1", "q1"): "in2", ("q1", "qb1"): "in3"}
    found = {port: 0 for port in inputs.values()}
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != CELL:
                raise DesignError(f"{name}: subcircuit {words[1]} is not {CELL}")
            inside = True
            line = " ".join([words[0], f"{CELL}_open", *words[2:], *found])
        elif words and words[0].lower() == ".ends":
            inside = False
            line = f".ends {CELL}_open"
        elif inside and words and words[0].startswith("+"):
            raise DesignError(f"{name}: continuation lines are not read")
        elif inside and words and words[0][0] in "Xx" and len(words) > 5 \
                and DEVICE_MODEL.match(words[5]):
            drain, gate, source = words[1:4]
            for (node, output), port in inputs.items():
                if gate == node and output in (drain, source):
                    words[2] = port
                    found[port] += 1
            line = " ".join(words)
        lines.append(line)
    for port, count in found.items():
        if count != 2:
            raise DesignError(f"{name}: {count} devices on the storage input {port}, not 2")
    return "\n".join(lines) + "\n"


def noise_lobes(cell, point, run_dir):
    """Each lobe by series noise sources raised until the cell flips (V), {word: (q high, q low)}."""
    cell = Path(cell)
    try:
        text = cell.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{cell}: {error}") from None
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    atomic_write(run_dir / "pair_open.spice", broken_loop(text, cell.name))
    deck = _render("bench/snm_noise.sp.j2", header=_header(point, [run_dir / "pair_open.spice"]),
                   cell=f"{CELL}_open", vdd=f"{point.vdd:g}", half=f"{point.vdd / 2:g}",
                   steps=BISECT_STEPS)
    names = [f"lobe_word{word}_q{state}" for word in (0, 1) for state in (1, 0)]
    values = bench.scan(bench.simulate(deck, "snm_noise.sp", run_dir), "snm_noise", names)
    return {word: (values[f"lobe_word{word}_q1"], values[f"lobe_word{word}_q0"]) for word in (0, 1)}


def dc_trips(cells, point, run_dir):
    """Write trip of each write by a DC sweep of its bit line from a held state (V).

    The held states come from nodesets, so the writes that start from q0 = 1
    and q1 = 0 share one deck and the other two share a second.
    """
    values = {}
    for deck_name, held in (("trip_dc_a.sp", ("q0", "qb1")), ("trip_dc_b.sp", ("qb0", "q1"))):
        sweeps = [write for write in WRITES if write[2] in held]
        nodeset = {node: f"{point.vdd if node in held else 0:g}" for node in NODES}
        deck = _render("bench/trip_dc.sp.j2", header=_header(point, cells), cell=CELL,
                       vdd=f"{point.vdd:g}", step=f"{TRIP_STEP_V:g}", sweeps=sweeps,
                       nodeset=nodeset)
        names = [f"{kind}_word{word}_{swept}" for word, swept, _, _ in sweeps
                 for kind in ("trip", "held")]
        values.update(bench.scan(bench.simulate(deck, deck_name, run_dir), "trip_dc", names))
    for word, swept, high, _ in WRITES:
        if values[f"held_word{word}_{swept}"] < point.vdd / 2:
            raise DesignError(f"trip_dc: word {word} did not hold {high} = 1 at the start of "
                              f"the {swept} sweep")
    return {(word, swept): values[f"trip_word{word}_{swept}"] for word, swept, _, _ in WRITES}
