# =============================================================================
# sizer.py  least-area sizing of the pair cell and its periphery
# =============================================================================

import copy
import hashlib
import itertools
import json
import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from gosport import design as designs
from gosport import limits as limits_file
from gosport import colend, model, periphery, tile
from gosport.design import DesignError, MIN_LENGTH, MIN_WIDTH

CHAR      = "build/char"
CELLCAP   = "designs/cellcap.json"
GENERATOR = "gosport size"
CELLS     = ("andnor-pair", "nand")

# Guard band on every predicted figure
GUARD_TIME = 0.10          # of the limit
GUARD_MV   = 50.0

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

# Diffusion heights (nfet row, pfet row); the two-row tile takes at most 0.875 um
PAIR_ROWS      = ((0.42, 0.42), (0.455, 0.42), (0.42, 0.455))
PU_LENGTHS     = (0.15, 0.25)
WA_LENGTHS     = (0.15, 0.25)
FINGER_COUNTS  = (1, 2, 3, 4)
DRIVERS        = designs.BUFFERS
ENABLES        = tuple(zip(designs.ENABLE_OR, designs.ENABLE_NOR))
KEEPER_WIDTH   = 0.42
KEEPER_LENGTHS = (0.15, 0.25, 0.5, 1.0)
INV1           = tuple((n, p) for n in (0.42, 0.64, 0.84) for p in (0.42, 0.84, 1.26))
INV2           = ((0.42, 0.84), (0.84, 1.68), (1.26, 2.52))
ENABLE_FIRST   = "sky130_fd_sc_hd__or4_1"

# Devices moved as one
PULL_UPS   = ("pu0", "pu1", "pu2", "pu3")
PULL_DOWNS = ("pd0", "pd1", "pd2", "pd3")
ACCESS     = ("wa0", "wa0b", "wa1", "wa1b")
GROUP_DEVICES = {"andnor_n": tile.ANDNOR_N, "andnor_p": tile.ANDNOR_P,
                 "read_n": tile.READ_N, "p1": ("p1",)}
GROUP_ROW = {"andnor_n": "nfet", "andnor_p": "pfet", "read_n": "nfet", "p1": "pfet"}

EPSILON      = 1e-9
SCREEN_AFTER = 200
MAX_BITS     = 64
MAX_GROUP    = 16


class Unmet(DesignError):
    """No size of the grid meets every row; report holds the rows' best figures.

    designs holds the design data of each report row's candidate, with the
    least periphery of the grid for the parts that the row does not read.
    """

    def __init__(self, message, report, designs_=()):
        super().__init__(message)
        self.report = report
        self.designs = list(designs_)


# =============================================================================
# Rows
# =============================================================================

@dataclass(frozen=True)
class Rule:
    name: str
    figure: str
    sense: str          # "max" or "min"
    limit: float
    bound: float        # the limit less the guard band
    unit: str
    source: str

    def passes(self, value):
        if self.sense == "max":
            return value <= self.bound + EPSILON
        return value >= self.bound - EPSILON

    def margin(self, value):
        """Distance inside the limit, in the row's unit."""
        return self.limit - value if self.sense == "max" else value - self.limit

    def closeness(self, value):
        """Larger is nearer to passing."""
        return -value if self.sense == "max" else value


# The sizer composes the gated keeper only. It is off in every read, so its
# level check weighs the disabled keeper's leakage against p1 or n1/n2 and
# carries no mismatch allowance.
KEEPER_SOURCE = "keeper-level rule, disabled gated keeper's leakage against the driving device"


def rules(limits_data):
    """The binding rows with their guard bands, and the project's read rules."""
    read = limits_data.row("read_access", "max")
    write = limits_data.row("write_time", "max")
    snm = limits_data.row("hold_snm", "min")
    trip = limits_data.row("write_margin", "min")
    return (
        Rule("hold_snm", "hold_snm_mv", "min", snm, snm + GUARD_MV, "mV", "row 4"),
        Rule("write_margin", "write_trip_mv", "min", trip, trip + GUARD_MV, "mV", "row 5"),
        Rule("write_time", "write_time_ns", "max", write, write * (1 - GUARD_TIME), "ns",
             "row 3"),
        Rule("keeper_level", "keeper_margin_mv", "min", 0.0, 0.0, "mV", KEEPER_SOURCE),
        Rule("read_access", "read_access_ns", "max", read, read * (1 - GUARD_TIME), "ns",
             "row 2"),
        Rule("read_dip", "dip_margin_mv", "min", 0.0, GUARD_MV, "mV", "read-after-read dip"),
    )


# =============================================================================
# Candidates
# =============================================================================

@dataclass(frozen=True)
class Pair:
    """One pair cell of the grid: rows, storage sizes and finger plans."""
    rows: tuple                     # (nfet row, pfet row)
    pull_up: tuple                  # (w, l)
    pull_down: tuple
    access: tuple
    plans: tuple                    # ((group, fingers, finger width), ...)

    def devices(self):
        devices = {}
        for names, (w, l) in ((PULL_UPS, self.pull_up), (PULL_DOWNS, self.pull_down),
                              (ACCESS, self.access)):
            for name in names:
                devices[name] = {"type": designs.DEVICES[name], "w": w, "l": l, "fingers": 1}
        for group, count, width in self.plans:
            for name in GROUP_DEVICES[group]:
                devices[name] = {"type": designs.DEVICES[name], "w": _grid(count * width),
                                 "l": MIN_LENGTH, "fingers": count}
        return {name: devices[name] for name in designs.DEVICES}

    def storage_key(self):
        return (self.pull_up, self.pull_down, self.access)

    def read_key(self):
        return self.plans

    def write_key(self):
        """What the write time reads: storage sizes and the AND-NOR gates on q."""
        return self.storage_key() + self.plans[:2]

    def keeper_key(self):
        """What the read levels read: n1 to n4 and p1."""
        return self.plans[2:]

    def width(self):
        return sum(count * width for _, count, width in self.plans)


@dataclass(frozen=True)
class ReadPeriphery:
    rwl_driver: str
    enable: tuple
    keeper_length: float
    inv1: tuple                     # (nfet w, pfet w)
    inv2: tuple


@dataclass(frozen=True)
class WritePeriphery:
    wwl_driver: str
    write_driver: str


def _grid(value):
    return round(round(value * 1000) / 1000, 3)


def _widths(row):
    return tuple(sorted({MIN_WIDTH, row}))


def pairs():
    """Every pair of the grid, each drawn once."""
    seen = set()
    for nrow, prow in PAIR_ROWS:
        n_widths, p_widths = _widths(nrow), _widths(prow)
        storage = itertools.product(
            itertools.product(p_widths, PU_LENGTHS), n_widths,
            itertools.product(n_widths, WA_LENGTHS))
        storage = list(storage)
        groups = []
        for andnor_n in FINGER_COUNTS:
            for andnor_p in FINGER_COUNTS:
                if andnor_p > andnor_n:
                    continue
                for read_n in FINGER_COUNTS:
                    for p1 in FINGER_COUNTS:
                        groups.append({"andnor_n": andnor_n, "andnor_p": andnor_p,
                                       "read_n": read_n, "p1": p1})
        for counts in groups:
            width_choices = [[(group, counts[group], width)
                              for width in (n_widths if GROUP_ROW[group] == "nfet" else p_widths)]
                             for group in ("andnor_n", "andnor_p", "read_n", "p1")]
            for plans in itertools.product(*width_choices):
                for pull_up, pd_width, access in storage:
                    pair = Pair((nrow, prow), pull_up, (pd_width, MIN_LENGTH), access,
                                tuple(plans))
                    key = (pair.rows,) + pair.storage_key() + pair.plans
                    if key in seen:
                        continue
                    seen.add(key)
                    yield pair


def read_peripheries():
    for rwl, enable, length, inv1, inv2 in itertools.product(
            DRIVERS, ENABLES, KEEPER_LENGTHS, INV1, INV2):
        yield ReadPeriphery(rwl, enable, length, inv1, inv2)


def write_peripheries():
    for wwl, write in itertools.product(DRIVERS, DRIVERS):
        yield WritePeriphery(wwl, write)


def compose(words, bits, rbl_split, pair, read, write):
    """A design file's data from a pair and its periphery."""
    nrow, prow = pair.rows
    return {
        "format":    designs.FORMAT,
        "kit":       designs.KIT,
        "block":     f"rf{words}x{bits}",
        "cell":      "andnor-pair",
        "words":     words,
        "bits":      bits,
        "rbl_split": rbl_split,
        "vdd":       1.8,
        "tile":      {"nfet_row": nrow, "pfet_row": prow},
        "devices":   pair.devices(),
        "periphery": periphery_data(read, write),
    }


# A periphery that any pair can take while its own part is judged
PLACEHOLDER_READ  = ReadPeriphery(DRIVERS[0], ENABLES[0], MIN_LENGTH, INV1[0], INV2[0])
PLACEHOLDER_WRITE = WritePeriphery(DRIVERS[0], DRIVERS[0])


# =============================================================================
# Areas
# =============================================================================

class Areas:
    """Array area from the tile's area model, block area from the drawn leaves.

    The block's area is the extent of the array with its driver column, column
    ends and enable corner (gosport/periphery.py), so a periphery cell that
    leaves the extent as it is costs nothing there. Peripheries of the same
    block area are taken in order of their own silicon, the kit cells' area
    and the own devices' gate area, so the smaller one of a tie is kept.
    """

    def __init__(self, words, bits, sizes, rbl_split=1):
        self.words, self.bits, self.groups = words, bits, rbl_split
        self.sizes = sizes
        self.cache = {}
        self.ranked = {}

    def array(self, pair):
        """Area per bit of the array, or None when the tile can't draw the plan."""
        devices = pair.devices()
        data = {"tile": {"nfet_row": pair.rows[0], "pfet_row": pair.rows[1]}, "devices": devices}
        key = pair
        if key not in self.cache:
            try:
                self.cache[key] = tile.area(data, self.words, self.bits)
            except DesignError:
                self.cache[key] = None
        return self.cache[key]

    def cell(self, name):
        try:
            width, height = self.sizes[name]
        except KeyError:
            raise DesignError(f"{name} is not in the kit's LEF") from None
        return width * height

    def design(self, read, write, pair=None):
        data = {"words": self.words, "bits": self.bits, "rbl_split": self.groups,
                "periphery": periphery_data(read, write)}
        if pair is not None:
            data["tile"] = {"nfet_row": pair.rows[0], "pfet_row": pair.rows[1]}
            data["devices"] = pair.devices()
        return data

    def own(self, read, write):
        """Kit cell area and own gate area of a periphery (um2), the tie-break."""
        data = periphery_data(read, write)
        enables = len(periphery.enable_cells(self.design(read, write))) - 2
        cells = (self.words * (self.cell(read.rwl_driver) + self.cell(write.wwl_driver))
                 + enables * self.cell(periphery.FIRST_OR)
                 + self.cell(read.enable[0]) + self.cell(read.enable[1])
                 + self.bits * (self.cell(write.write_driver)
                                + self.cell(periphery.inverse(write.write_driver))))
        keeper = data["keeper"]
        gates = 2 * sum(keeper[kind]["w"] * keeper[kind]["l"] for kind in ("nfet", "pfet"))
        gates += sum(fet["w"] * fet["l"] for stage in data["dataout"].values()
                     for fet in stage.values())
        return cells + self.bits * gates

    def combinations(self, pair, array, reads, writes):
        """(block um2, write, read) that the leaves can draw, least block first."""
        key = (pair, tuple(reads), tuple(writes))
        if key in self.ranked:
            return self.ranked[key]
        tile_width = array["tile_width_um"]
        box = periphery.array_box(array, self.words)
        if not reads or not writes:
            return []
        reads = [read for read in reads if self._draws(pair, read, writes[0], tile_width, "read")]
        writes = [write for write in writes
                  if self._draws(pair, reads[0] if reads else PLACEHOLDER_READ, write,
                                 tile_width, "write")]
        ranked = []
        for write in writes:
            for read in reads:
                data = self.design(read, write)
                _, wldrv = periphery.wldrv_rows(data, self.sizes)
                enable = periphery.enable_width(data, self.sizes)
                outline = periphery.outline(box, tile_width, self.words, self.bits,
                                            wldrv, enable)
                ranked.append((periphery.box_area(outline), self.own(read, write),
                               _order(write), _order(read), write, read))
        ranked.sort(key=lambda item: item[:4])
        self.ranked[key] = [(block, write, read) for block, _, _, _, write, read in ranked]
        return self.ranked[key]

    def _draws(self, pair, read, write, tile_width, part):
        data = self.design(read, write, pair)
        try:
            if part == "read":
                colend.check(data, tile_width)
            else:
                _, lower = periphery.colend_lower(data, self.sizes)
                if lower > tile_width + EPSILON:
                    return False
            return True
        except DesignError:
            return False


def periphery_data(read, write):
    """The design file's periphery section of a read and write periphery."""
    fet = lambda w, l: {"w": w, "l": l}
    return {
        "rwl_driver":   read.rwl_driver,
        "wwl_driver":   write.wwl_driver,
        "write_driver": write.write_driver,
        "keeper": {
            "kind":       "gated",
            "enable_or":  read.enable[0],
            "enable_nor": read.enable[1],
            "nfet":       fet(KEEPER_WIDTH, read.keeper_length),
            "pfet":       fet(KEEPER_WIDTH, read.keeper_length),
        },
        "dataout": {
            "inv1": {"nfet": fet(read.inv1[0], MIN_LENGTH), "pfet": fet(read.inv1[1], MIN_LENGTH)},
            "inv2": {"nfet": fet(read.inv2[0], MIN_LENGTH), "pfet": fet(read.inv2[1], MIN_LENGTH)},
        },
    }


# =============================================================================
# Checks of one part at every point
# =============================================================================

@dataclass
class Result:
    ok: bool
    failure: tuple = None           # (rule, point label, value)
    figures: dict = field(default_factory=dict)
    candidate: tuple = None         # (pair, read periphery, write periphery)


class Evaluator:
    """Each part of a design judged at the points, failing points first.

    A part's figures depend on that part's devices only, so results are kept
    by those devices and shared between candidates. Points are taken in an
    order that puts the last failing point first; the order changes the time
    of a check, never its result.
    """

    PARTS = {"storage": ("hold_snm", "write_margin"), "write": ("write_time",),
             "read": ("keeper_level", "read_access", "read_dip"),
             "keeper": ("keeper_level",)}

    def __init__(self, cellcap, points, rule_set, words, bits, rbl_split):
        self.cellcap = cellcap
        self.points = points
        by_name = {rule.name: rule for rule in rule_set}
        self.rules = {part: [by_name[name] for name in names]
                      for part, names in self.PARTS.items()}
        self.order = {part: list(range(len(points))) for part in self.rules}
        self.cases = list(model.READS)
        self.words, self.bits, self.rbl_split = words, bits, rbl_split
        self.cache = {}
        self.counts = {part: 0 for part in ("storage", "write", "read")}
        self.nearest = {}

    def design(self, pair, read=None, write=None):
        return compose(self.words, self.bits, self.rbl_split, pair,
                       read or PLACEHOLDER_READ, write or PLACEHOLDER_WRITE)

    def storage(self, pair):
        return self._check("storage", pair.storage_key(), (pair, None, None))

    def write(self, pair, write):
        return self._check("write", (pair.write_key(), write), (pair, None, write))

    def read(self, pair, read):
        return self._check("read", (pair.read_key(), read), (pair, read, None))

    def keeper(self, pair, read):
        key = (pair.keeper_key(), read.inv1, read.keeper_length)
        return self._check("keeper", key, (pair, read, None))

    def known(self, part, key):
        return self.cache.get((part, key))

    def worst(self, rule, pair, read, write):
        """(value, point label) of one row's worst figure over every point."""
        data = self.design(pair, read, write)
        figures = {point.label: {rule.figure: _figure(self, data, rule, point)}
                   for point in self.points}
        return model.worst(figures, rule.figure, rule.sense)

    def _check(self, part, key, candidate):
        if (part, key) in self.cache:
            return self.cache[(part, key)]
        if part in self.counts:
            self.counts[part] += 1
        data = self.design(*candidate)
        order = self.order[part]
        result = Result(True)
        for index in list(order):
            point = self.points[index]
            figures, failure = self._at(part, data, point)
            result.figures[point.label] = figures
            if failure is not None:
                rule, value = failure
                result = Result(False, (rule, point.label, value), result.figures, candidate)
                self._note(rule, value, candidate)
                order.remove(index)
                order.insert(0, index)
                break
        self.cache[(part, key)] = result
        return result

    def _note(self, rule, value, candidate):
        best = self.nearest.get(rule.name)
        if best is None or rule.closeness(value) > rule.closeness(best[0]):
            self.nearest[rule.name] = (value, candidate)

    def _at(self, part, data, point):
        circuit = model.Circuit(data, self.cellcap, point)
        figures = {}
        rules = {rule.figure: rule for rule in self.rules[part]}

        def judge(figure, value):
            figures[figure] = value
            rule = rules.get(figure)
            if rule is not None and not rule.passes(value):
                return rule, value
            return None

        if part == "storage":
            for figure in ("hold_snm_mv", "write_trip_mv"):
                failure = judge(figure, model.FIGURES[figure](circuit))
                if failure:
                    return figures, failure
            return figures, None
        if part == "write":
            return figures, judge("write_time_ns", model.FIGURES["write_time_ns"](circuit))
        if part in ("read", "keeper"):
            failure = judge("keeper_margin_mv", circuit.keeper_margin())
            if failure or part == "keeper":
                return figures, failure

        slowest = 0.0
        for case in list(self.cases):
            value = circuit.read_time(case)
            figures[f"{case}_ns"] = value
            slowest = max(slowest, value)
            if not rules["read_access_ns"].passes(value):
                self.cases.remove(case)
                self.cases.insert(0, case)
                figures["read_access_ns"] = value
                return figures, (rules["read_access_ns"], value)
        failure = judge("read_access_ns", slowest)
        if failure:
            return figures, failure
        figures["dip_v"] = circuit.dip()[0]
        return figures, judge("dip_margin_mv", 1000.0 * (figures["dip_v"] - circuit.trip()))


# =============================================================================
# Search
# =============================================================================

@dataclass
class Choice:
    pair: Pair
    read: ReadPeriphery
    write: WritePeriphery
    array: dict
    block_um2: float


def search(pair_list, reads, writes, areas, evaluator, screen=None):
    """Least array area, then least block area, over the whole grid.

    Pairs are taken in order of array area and peripheries in order of the
    block area they give, so the first pair that passes with some periphery
    has the least array area. Pairs of the same array area are tried on, each against only
    the peripheries that would make the block smaller than the best so far.
    Nothing else is left out. screen, when given, is called once, after
    SCREEN_AFTER refused checks while no candidate has passed, and may end
    the search by raising Unmet. Returns the Choice, or None, and the count
    of pairs taken.
    """
    ranked = []
    for pair in pair_list:
        array = areas.array(pair)
        if array is None:
            continue
        ranked.append((array["per_bit_um2"], pair.width(), _order(pair), pair, array))
    ranked.sort(key=lambda item: item[:3])

    best = None
    taken = 0
    misses = [0]

    def passes(check):
        # Before any design has passed, the screen runs once after a count of
        # misses, so that an unreachable row ends the run early
        ok = check()
        if not ok and best is None and screen is not None:
            misses[0] += 1
            if misses[0] == SCREEN_AFTER:
                screen()
        return ok

    for per_bit, _, _, pair, array in ranked:
        if best is not None and per_bit > best.array["per_bit_um2"] + EPSILON:
            break
        taken += 1
        choice = _periphery(pair, array, best, reads, writes, areas, evaluator, passes)
        if choice is not None:
            best = choice
    return best, taken


def _periphery(pair, array, best, reads, writes, areas, evaluator,
               passes=lambda check: check()):
    """The pair with its least periphery, if that beats the best so far.

    Peripheries are taken least block first, each write and read judged once.
    """
    known = evaluator.known("storage", pair.storage_key())
    if known is not None and not known.ok:
        return None
    ceiling = math.inf if best is None else best.block_um2

    # The storage check is the slowest of one candidate, so once a design has
    # passed it comes last, where the area ceiling may have ruled the pair out
    if best is None and not passes(lambda: evaluator.storage(pair).ok):
        return None
    judged = {}

    def ok(part, item):
        if (part, item) not in judged:
            check = evaluator.write if part == "write" else evaluator.read
            judged[(part, item)] = passes(lambda: check(pair, item).ok)
        return judged[(part, item)]

    for block, write, read in areas.combinations(pair, array, reads, writes):
        if block >= ceiling - EPSILON:
            return None
        if ok("write", write) and ok("read", read):
            if not passes(lambda: evaluator.storage(pair).ok):
                return None
            return Choice(pair, read, write, array, block)
    return None


def screen(pair_list, reads, writes, evaluator):
    """Refuse a grid on which some row alone can't be met.

    Hold SNM and write margin depend on the storage sizes, the write time on
    those, the AND-NOR gates on q and the write drivers, and the keeper level
    on n1 to n4, p1, the first data-out inverter and the keeper's length.
    Every such combination of the grid is tried until one passes, so each
    refusal is exact. Read access and the dip depend on every read device and
    the whole read periphery, and neither is monotone in any one of them, so
    they are left to the search. A row that passes the screen can still fail
    in combination with the others, and then the search runs to its end.
    """
    def each(key, items):
        seen = {}
        for item in items:
            seen.setdefault(key(item), item)
        return list(seen.values())

    storage = each(Pair.storage_key, pair_list)
    _reachable(evaluator, (evaluator.storage(pair) for pair in storage),
               "hold SNM and write margin together")

    strong_writes = sorted(writes, key=_write_strength, reverse=True)
    _reachable(evaluator, (evaluator.write(pair, write)
                           for pair in each(Pair.write_key, pair_list) for write in strong_writes),
               "the write time")

    keepers = each(lambda read: (read.inv1, read.keeper_length), reads)
    _reachable(evaluator, (evaluator.keeper(pair, read)
                           for pair in each(Pair.keeper_key, pair_list) for read in keepers),
               "the keeper level")


def _write_strength(write):
    return (DRIVERS.index(write.wwl_driver), DRIVERS.index(write.write_driver))


def _reachable(evaluator, results, rows):
    """Go on at the first passing result; refuse with the failures if none passes."""
    failures = []
    for result in results:
        if result.ok:
            return
        rule, _, value = result.failure
        failures.append((rule, value, result.candidate))
    raise unmet(evaluator, failures, "screen", rows)


def unmet(evaluator, failures, found_by, rows="every row"):
    """Unmet naming each missed row, at the worst point of one candidate.

    The candidate of a row is the one whose first failing figure came
    nearest to the row's bound.
    """
    nearest = {}
    for rule, value, candidate in failures:
        if rule.name not in nearest or rule.closeness(value) > rule.closeness(nearest[rule.name][1]):
            nearest[rule.name] = (rule, value, candidate)
    report, data = [], []
    for rule, value, (pair, read, write) in nearest.values():
        worst, label = evaluator.worst(rule, pair, read, write)
        data.append(evaluator.design(pair, read, write))
        report.append({"row": rule.name, "source": rule.source, "figure": rule.figure,
                       "unit": rule.unit, "bound": round(rule.bound, 4),
                       "closest": _round(rule.figure, worst), "point": label,
                       "found_by": found_by, "design": describe(pair, read, write)})
    names = ", ".join(f"{row['row']} at {row['point']}" for row in report) or "none"
    return Unmet(f"no size of the grid meets {rows}; refused by {names}", report, data)


def describe(pair, read=None, write=None):
    """A candidate in a few words, for a report."""
    words = [f"rows {pair.rows[0]:g}/{pair.rows[1]:g}",
             f"pu {pair.pull_up[0]:g}/{pair.pull_up[1]:g}",
             f"pd {pair.pull_down[0]:g}/{pair.pull_down[1]:g}",
             f"wa {pair.access[0]:g}/{pair.access[1]:g}"]
    words += [f"{group} {count}x{width:g}" for group, count, width in pair.plans]
    if read is not None:
        words += [read.rwl_driver.split("__")[-1], f"keeper l {read.keeper_length:g}",
                  f"inv1 {read.inv1[0]:g}/{read.inv1[1]:g}", f"inv2 {read.inv2[0]:g}/{read.inv2[1]:g}"]
    if write is not None:
        words += [f"wwl {write.wwl_driver.split('__')[-1]}",
                  f"write {write.write_driver.split('__')[-1]}"]
    return ", ".join(words)


def _order(item):
    return repr(item)


# =============================================================================
# Entry
# =============================================================================

def size(words=16, bits=16, rbl_split=1, cell="andnor-pair", corners=(), kit=designs.KIT,
         limits_path=limits_file.LIMITS, char=CHAR, cellcap_path=CELLCAP):
    """Size a block; returns the design data with its sizing report.

    Raises DesignError for bad input and Unmet when no size meets every row.
    """
    check_request(cell, words, bits, rbl_split, kit)
    limits_data = limits_file.load(limits_path)
    extra = [limits_data.point(text) for text in corners]
    _tools()
    cellcap = read_cellcap(cellcap_path)
    sizes = periphery.kit_sizes()
    points, sources = load_points(limits_data, extra, char, limits_path)
    rule_set = rules(limits_data)
    area_limit = limits_data.goal("area_per_bit_um2")

    areas = Areas(words, bits, sizes, rbl_split)
    evaluator = Evaluator(cellcap, points, rule_set, words, bits, rbl_split)
    pair_list = [pair for pair in pairs()
                 if (areas.array(pair) or {}).get("per_bit_um2", math.inf) <= area_limit + EPSILON]
    if not pair_list:
        raise Unmet(f"no pair of the grid is within {area_limit:g} um2 a bit", [])
    reads, writes = list(read_peripheries()), list(write_peripheries())
    best, taken = search(pair_list, reads, writes, areas, evaluator,
                         lambda: screen(pair_list, reads, writes, evaluator))
    if best is None:
        raise unmet(evaluator, search_misses(rule_set, evaluator), "search")

    data = compose(words, bits, rbl_split, best.pair, best.read, best.write)
    full = final_figures(evaluator, best)
    table = rows_table(rule_set, full, evaluator, best, points)
    first = extra[0].label if extra else None
    labels = [point.label for point in points]
    if first:
        labels.remove(first)
        labels.insert(0, first)

    data["generator"] = generator_line(cell, words, bits, rbl_split, corners)
    data["note"] = ("Made by gosport size (make size) from the limits copy, the characterisation "
                    "and the pair tile's extraction named under sizing. Edit the inputs, "
                    "never this file.")
    data["sizing"] = {
        "limits":           os.fspath(limits_path),
        "characterisation": sources,
        "cellcap":          {"path": os.fspath(cellcap_path), "sha256": digest(cellcap_path)},
        "guard":            {"time_fraction": GUARD_TIME, "margin_mv": GUARD_MV},
        "first_point":      labels[0],
        "area": {
            "tile_um":           [best.array["tile_width_um"], best.array["tile_height_um"]],
            "array_um2":         round(best.array["array_um2"], 3),
            "per_bit_um2":       round(best.array["per_bit_um2"], 4),
            "block_um2":         round(best.block_um2, 1),
            "block_per_bit_um2": round(best.block_um2 / (words * bits), 3),
        },
        "search": {
            "pairs":       len(pair_list),
            "pairs_taken": taken,
            "checks":      dict(evaluator.counts),
        },
        "rows":   table,
        "points": {label: _rounded(full[label]) for label in labels},
    }
    designs.check(data)
    return data


def check_request(cell, words, bits, rbl_split, kit):
    if kit != designs.KIT:
        raise DesignError(f"kit {kit!r} is not {designs.KIT}")
    if cell == "nand":
        raise DesignError("the nand cell is not drawn yet, so it can't be sized")
    if cell not in CELLS:
        raise DesignError(f"cell {cell!r} is not one of {', '.join(CELLS)}")
    designs.check_shape(words, bits, rbl_split)
    if bits > MAX_BITS:
        raise DesignError(f"bits {bits} is past {MAX_BITS}, the widest word the sizer takes")
    if words // rbl_split > MAX_GROUP:
        raise DesignError(f"{words // rbl_split} words a read bit line is past {MAX_GROUP}, "
                          "the word selects that the keeper's two-level enable tree takes")


def read_cellcap(path):
    """The pair tile's extraction, with every entry the equations read.

    A missing entry is refused rather than read as zero, and every
    capacitance and geometry must be zero or more, so a damaged file never
    reaches the integrator.
    """
    data = designs.read_json(path)
    if not isinstance(data, dict):
        raise DesignError(f"{path}: top level is not an object")

    def refuse(where, what):
        raise DesignError(f"{path}: {where} {what}")

    def numbers(where, entry, positive=False):
        if not isinstance(entry, dict):
            refuse(where, "is not an object, so this is no pair tile extraction")
        for key, value in entry.items():
            if not designs._is_number(value):
                refuse(f"{where}.{key}", "is not a number")
            if positive and value <= 0:
                refuse(f"{where}.{key}", f"{value} is not positive")
            if value < 0:
                refuse(f"{where}.{key}", f"{value} is negative")

    # Tile and devices
    numbers("tile_um", data.get("tile_um"), positive=True)
    for key in ("width", "height"):
        if key not in data["tile_um"]:
            refuse("tile_um", f"has no {key}")
    devices = data.get("devices")
    if not isinstance(devices, dict):
        refuse("devices", "is not an object")
    nets, terminals = [], []
    for name in designs.DEVICES:
        entry = devices.get(name)
        if not isinstance(entry, dict):
            refuse("devices", f"has no {name}")
        for key in ("type", "d", "g", "s"):
            if not isinstance(entry.get(key), str):
                refuse(f"devices.{name}", f"has no {key}")
        if entry["type"] not in ("nfet", "pfet"):
            refuse(f"devices.{name}", f"type {entry['type']!r} is not nfet or pfet")
        for key in ("d", "g", "s"):
            if entry[key] not in nets:
                nets.append(entry[key])
        terminals += [entry["d"], entry["s"]]

    # Wiring of every net
    numbers("wire_ff", data.get("wire_ff"))
    sections = {"coupling_ff": data.get("coupling_ff"), "neighbour_ff": data.get("neighbour_ff", {})}
    for section, table in sections.items():
        if not isinstance(table, dict):
            refuse(section, "is not an object")
        for net, entry in table.items():
            if net not in nets:
                refuse(f"{section}.{net}", "is no net of the pair tile")
            numbers(f"{section}.{net}", entry)
    for net in nets:
        if net not in data["wire_ff"]:
            refuse("wire_ff", f"has no {net}")
        if net not in sections["coupling_ff"]:
            refuse("coupling_ff", f"has no {net}")
        for other in sections["coupling_ff"][net]:
            if other not in nets:
                refuse(f"coupling_ff.{net}.{other}", "is no net of the pair tile")

    # Diffusion of every drain and source
    diffusion = data.get("diffusion")
    if not isinstance(diffusion, dict):
        refuse("diffusion", "is not an object")
    for net in terminals:
        kinds = diffusion.get(net)
        if not isinstance(kinds, dict):
            refuse("diffusion", f"has no {net}")
        for kind in ("nfet", "pfet"):
            if kind not in kinds:
                refuse(f"diffusion.{net}", f"has no {kind}")
    for net, kinds in diffusion.items():
        if not isinstance(kinds, dict):
            refuse(f"diffusion.{net}", "is not an object")
        for kind, geometry in kinds.items():
            numbers(f"diffusion.{net}.{kind}", geometry)
            for key in ("area_um2", "perimeter_um", "width_um"):
                if key not in geometry:
                    refuse(f"diffusion.{net}.{kind}", f"has no {key}")
    if diffusion["RBL"]["nfet"]["width_um"] <= 0:
        refuse("diffusion.RBL.nfet.width_um", "is not positive")

    # Format, neighbour section and wire sums, as the extraction writes them
    from gosport import cellcap
    cellcap.check(data, path)
    return data


def _tools():
    if shutil.which("ngspice") is None:
        raise DesignError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise DesignError("PDK_ROOT is not set")


def load_points(limits_data, extra, char, limits_path):
    """PointData of the 20 points and of any added point, with the files read."""
    from gosport import characterise

    wanted = limits_data.points()
    labels = {point.label for point in wanted}
    for point in extra:
        if point.label not in labels:
            wanted.append(point)
            labels.add(point.label)

    found, sources = {}, {}
    for corner in limits_data.names:
        path = Path(char) / f"{corner}.json"
        if not path.is_file():
            raise DesignError(f"missing {path}; run gosport characterise (make char)")
        _read_points(characterise.load(path), found)
        sources[corner] = digest(path)

    # An added point is characterised once into a folder of its own
    for point in wanted:
        if point.label in found:
            continue
        folder = Path(char) / "extra" / point.label.replace(":", "_")
        path = folder / f"{point.corner}.json"
        if not path.is_file():
            path = characterise.run(limits_path, [point.corner], folder, points=[point])[0]
        _read_points(characterise.load(path), found)
        sources[point.label] = digest(path)
    missing = [point.label for point in wanted if point.label not in found]
    if missing:
        raise DesignError(f"the characterisation has no point {missing[0]}")
    return [found[point.label] for point in wanted], sources


def _read_points(data, found):
    from gosport.tables import PointData
    for entry in data["points"]:
        point = PointData(data["corner"], data["process"], entry)
        found[point.label] = point


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def generator_line(cell, words, bits, rbl_split, corners):
    words_part = f"--cell {cell} --words {words} --bits {bits} --rbl-split {rbl_split}"
    corner_part = "".join(f" --corner {corner}" for corner in corners)
    return f"{GENERATOR} {words_part}{corner_part}"


# =============================================================================
# Report
# =============================================================================

def final_figures(evaluator, best):
    """Every figure of the chosen design at every point, from the passing checks."""
    parts = (evaluator.storage(best.pair), evaluator.write(best.pair, best.write),
             evaluator.read(best.pair, best.read))
    full = {}
    for point in evaluator.points:
        merged = {}
        for result in parts:
            if not result.ok or point.label not in result.figures:
                raise DesignError(f"the chosen design has no figures at {point.label}")
            merged.update(result.figures[point.label])
        full[point.label] = merged
    return full


def rows_table(rule_set, full, evaluator, best, points):
    by_label = {point.label: point for point in points}
    table = []
    for rule in rule_set:
        value, label = model.worst(full, rule.figure, rule.sense)
        table.append({
            "row":     rule.name,
            "source":  rule.source,
            "figure":  rule.figure,
            "unit":    rule.unit,
            "sense":   rule.sense,
            "limit":   rule.limit,
            "bound":   round(rule.bound, 4),
            "worst":   _round(rule.figure, value),
            "margin":  _round(rule.figure, rule.margin(value)),
            "point":   label,
            "device":  limiting_device(evaluator, best, rule, by_label[label]),
        })
    return table


def search_misses(rule_set, evaluator):
    """Every row that refused a candidate, with its nearest candidate."""
    return [(rule,) + evaluator.nearest[rule.name] for rule in rule_set
            if rule.name in evaluator.nearest]


# Knobs that the limiting device is picked from, by row
KNOBS = {
    "hold_snm":     ("pd", "pu", "wa"),
    "write_margin": ("wa", "pu", "pd"),
    "write_time":   ("wa", "wwl_driver", "write_driver"),
    "keeper_level": ("p1", "n1-n4"),
    "read_access":  ("p1", "n1-n4", "g5-g8", "g1-g4", "rwl_driver", "inv1", "inv2"),
    "read_dip":     ("p1", "n1-n4"),
}


def limiting_device(evaluator, best, rule, point):
    """The knob whose next step up most improves the row's figure at its worst point.

    None when no knob can step to a plan the tile draws, when no step gains
    more than the figure's printed resolution, or when the best gain is shared by two knobs
    or more within the figure's printed resolution, since a tie names no device.
    """
    data = compose(evaluator.words, evaluator.bits, evaluator.rbl_split,
                   best.pair, best.read, best.write)
    base = _figure(evaluator, data, rule, point)
    gains = []
    for knob in KNOBS[rule.name]:
        stepped = step_up(data, knob)
        if stepped is None or not drawable(stepped):
            continue
        value = _figure(evaluator, stepped, rule, point)
        gains.append((rule.closeness(value) - rule.closeness(base), knob))
    if not gains:
        return None
    top = max(gain for gain, _ in gains)
    if top <= TIE[rule.unit]:
        return None
    leaders = [knob for gain, knob in gains if top - gain <= TIE[rule.unit]]
    return leaders[0] if len(leaders) == 1 else None


def drawable(data):
    try:
        tile.check(data)
    except DesignError:
        return False
    return True


# Gains closer than half the printed step of a figure are ties
TIE = {"mV": 0.05, "ns": 0.00005}


def _figure(evaluator, data, rule, point):
    circuit = model.Circuit(data, evaluator.cellcap, point)
    return model.FIGURES[rule.figure](circuit)


KNOB_DEVICES = {"pd": PULL_DOWNS, "pu": PULL_UPS, "wa": ACCESS, "p1": ("p1",),
                "n1-n4": tile.READ_N, "g5-g8": tile.ANDNOR_N, "g1-g4": tile.ANDNOR_P}


def step_up(data, knob):
    """The design with one knob a step stronger: a finger more, or the next drive."""
    stepped = copy.deepcopy(data)
    periphery = stepped["periphery"]
    if knob in ("rwl_driver", "wwl_driver", "write_driver"):
        index = DRIVERS.index(periphery[knob])
        if index + 1 == len(DRIVERS):
            return None
        periphery[knob] = DRIVERS[index + 1]
        return stepped
    if knob in ("inv1", "inv2"):
        for kind in ("nfet", "pfet"):
            periphery["dataout"][knob][kind]["w"] = _grid(2 * periphery["dataout"][knob][kind]["w"])
        return stepped
    for name in KNOB_DEVICES[knob]:
        device = stepped["devices"][name]
        finger = device["w"] / device["fingers"]
        device["fingers"] += 1
        device["w"] = _grid(device["w"] + finger)
    return stepped


def _round(figure, value):
    """Times and voltages to 0.1 ps and 0.1 mV, figures in mV to 0.1 mV."""
    digits = 1 if figure.endswith("_mv") else 4
    return round(float(value), digits)


def _rounded(figures):
    return {name: _round(name, value) for name, value in sorted(figures.items())}


ORDER = ("generator", "format", "kit", "block", "cell", "words", "bits", "rbl_split", "vdd",
         "note", "tile", "devices", "periphery", "sizing")


def dump(data):
    """Design file text, its generator on the first line and a device a line."""
    lines = []
    keys = [key for key in ORDER if key in data]
    for index, key in enumerate(keys):
        tail = "," if index + 1 < len(keys) else ""
        lead = "{" if index == 0 else " "
        value = data[key]
        if key == "devices":
            width = max(len(name) for name in value)
            entries = [f'    {json.dumps(name) + ":":{width + 3}s} {json.dumps(entry)}'
                       for name, entry in value.items()]
            text = "{\n" + ",\n".join(entries) + "\n  }"
        elif isinstance(value, dict) and key != "tile":
            text = json.dumps(value, indent=2).replace("\n", "\n  ")
        else:
            text = json.dumps(value)
        lines.append(f"{lead} {json.dumps(key)}: {text}{tail}")
    return "\n".join(lines) + "\n}\n"


def render_table(data):
    """The rows table of a sized design, as printed."""
    lines = [f"{'row':13s} {'limit':>9s} {'bound':>9s} {'worst':>9s} {'margin':>9s}  "
             f"{'device':10s} point"]
    for row in data["sizing"]["rows"]:
        sign = "<=" if row["sense"] == "max" else ">="
        unit = row["unit"]
        lines.append(f"{row['row']:13s} {sign}{row['limit']:>5g} {unit:2s} {row['bound']:>6g} {unit:2s} "
                     f"{row['worst']:>6g} {unit:2s} {row['margin']:>6g} {unit:2s}  "
                     f"{row['device'] or '-':10s} {row['point']}")
    first = data["sizing"]["first_point"]
    figures = data["sizing"]["points"][first]
    lines.append(f"at {first}: read {figures['read_access_ns']:g} ns, "
                 f"write {figures['write_time_ns']:g} ns, "
                 f"hold SNM {figures['hold_snm_mv']:g} mV, "
                 f"write trip {figures['write_trip_mv']:g} mV")
    area = data["sizing"]["area"]
    lines.append(f"area per bit {area['per_bit_um2']:.3f} um2 (array), "
                 f"{area['block_per_bit_um2']:.3f} um2 (block, drawn leaves)")
    return "\n".join(lines)


def render_unmet(report):
    lines = [f"{'row':13s} {'bound':>9s} {'closest':>9s}  point"]
    for row in report:
        lines.append(f"{row['row']:13s} {row['bound']:>6g} {row['unit']:2s} "
                     f"{row['closest']:>6g} {row['unit']:2s}  {row['point']}")
    return "\n".join(lines)
