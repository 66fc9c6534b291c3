# =============================================================================
# model.py  sizing equations of the pair cell and its column
# =============================================================================

import bisect

import numpy as np

from gosport.design import DesignError
from gosport.parasitics import Tile, half
from gosport.periphery import inverse

LOAD_Q_FF      = 10.0
WINDOW_NS      = 4.0
DV_MAX         = 0.01
DT_MAX_NS      = 0.01
MIN_STEP_NS    = 1e-5
QUIET          = 0.01
STACK_OFF      = 0.1
MAX_STEPS      = 40000
STACK_STEPS    = 40
DC_STEPS       = 40
KEEPER_RULE    = 0.2
KEEPER_SIGMAS  = 3.0
RBLB_WIRE_FF   = 0.5
VTC_POINTS     = 145
MONOTONIC      = 0.001
TRIP_LEVELS    = 65
TRIP_PASSES    = 2
VTC_STEPS      = 24
ENABLE_WIRE    = "RWL0"

WRITES = ((0, "q"), (0, "qb"), (1, "q"), (1, "qb"))
OTHER  = {"q": "qb", "qb": "q"}

# Pull-up, pull-down and access device of each storage node, by (word, side)
NODE_DEVICES = {(0, "q"): ("pu0", "pd0", "wa0"), (0, "qb"): ("pu1", "pd1", "wa0b"),
                (1, "q"): ("pu2", "pd2", "wa1"), (1, "qb"): ("pu3", "pd3", "wa1b")}

READS = ("read1_idle", "read0_idle", "read0_after1_same", "read0_after1_other",
         "read1_after0_same", "read1_after0_other")


class ModelError(DesignError):
    """An equation that cannot be evaluated, with a one-line reason."""


# =============================================================================
# Waveforms
# =============================================================================

class Ramp:
    """A linear edge from start to end, crossing its middle at t50."""

    def __init__(self, start, end, t50, slew):
        self.start, self.end = start, end
        self.length = max(slew / 0.8, 1e-4)
        self.begin = t50 - self.length / 2.0

    def __call__(self, t):
        fraction = (t - self.begin) / self.length
        fraction = min(max(fraction, 0.0), 1.0)
        return self.start + (self.end - self.start) * fraction

    def slope(self, t):
        if self.begin <= t <= self.begin + self.length:
            return (self.end - self.start) / self.length
        return 0.0


class Split:
    """A capacitance that differs below and above the middle of the supply."""

    def __init__(self, below, above, vdd):
        self.below, self.above, self.middle = below, above, vdd / 2.0

    def __call__(self, value):
        return self.below if value < self.middle else self.above


class Level:
    def __init__(self, value):
        self.value = value

    def __call__(self, t):
        return self.value

    def slope(self, t):
        return 0.0


class Trace:
    """A sampled node voltage, linear between samples."""

    def __init__(self, times, values):
        self.times, self.values = times, values

    def __call__(self, t):
        times = self.times
        if t <= times[0]:
            return self.values[0]
        if t >= times[-1]:
            return self.values[-1]
        index = bisect.bisect_right(times, t) - 1
        t0, t1 = times[index], times[index + 1]
        v0, v1 = self.values[index], self.values[index + 1]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def slope(self, t):
        times = self.times
        if t <= times[0] or t >= times[-1]:
            return 0.0
        index = bisect.bisect_right(times, t) - 1
        return (self.values[index + 1] - self.values[index]) / (times[index + 1] - times[index])

    def crossing(self, level, rising):
        """First time the trace passes level in the given sense, or None."""
        values = self.values
        for index in range(1, len(values)):
            before, after = values[index - 1], values[index]
            if (rising and before < level <= after) or (not rising and before > level >= after):
                t0, t1 = self.times[index - 1], self.times[index]
                return t0 + (t1 - t0) * (level - before) / (after - before)
        return None

    def minimum(self):
        return min(self.values)


def integrate(start, caps, currents, t0, t1, vdd, until=None, quiet_after=None, stacks=()):
    """Explicit integration of node voltages, C dV/dt = I (uA / fF = V/ns).

    currents(t, values, step) gives the current into each node. The step is
    limited so that no node moves more than DV_MAX; a step that would move one
    further is taken again, shorter, with the stacks' inner nodes restored.
    Past quiet_after the run ends once every node, the stacks' inner nodes
    included, has stopped moving, and a Trace holds its last value after its
    end.
    """
    values = list(start)
    times = [t0]
    traces = [[value] for value in values]
    t = t0
    step = DT_MAX_NS / 10
    for _ in range(MAX_STEPS):
        if t >= t1 or (until is not None and until(t, values)):
            break
        step = max(min(step, t1 - t), MIN_STEP_NS)
        for item in stacks:
            item.mark()
        flows = currents(t, values, step)
        rates = [flow / (cap(value) if callable(cap) else cap)
                 for flow, cap, value in zip(flows, caps, values)]
        fastest = max(abs(rate) for rate in rates)
        if fastest * step > 3 * DV_MAX and step > MIN_STEP_NS:
            for item in stacks:
                item.restore()
            step = DV_MAX / fastest
            continue
        # A stack's inner node can still be charging while the outer nodes
        # rest, for example right after a fast word-line edge, so it counts
        inner = max([abs(item.voltage - item.saved) / step for item in stacks
                     if item.voltage is not None and item.saved is not None] or [0.0])
        if quiet_after is not None and t > quiet_after and max(fastest, inner) < QUIET:
            break
        values = [min(max(value + rate * step, -0.3), vdd + 0.3)
                  for value, rate in zip(values, rates)]
        t += step
        times.append(t)
        for trace, value in zip(traces, values):
            trace.append(value)
        step = min(DT_MAX_NS, 2 * step, DV_MAX / fastest if fastest > 0 else DT_MAX_NS)
    else:
        raise ModelError(f"node integration did not end within {MAX_STEPS} steps")
    return [Trace(times, trace) for trace in traces]


# =============================================================================
# Device networks
# =============================================================================

def stack(top, bottom, drain, rail=0.0, inner=None):
    """Current into two series groups from drain to rail, in rail coordinates.

    Each group is a list of (fet, gate voltage) in parallel. Without inner the
    inner node is solved as a DC balance; with inner = (cap fF, voltage before,
    step ns, injected uA) its charge is kept by a backward-Euler step, with the
    current that gate overlaps inject into it. Returns the current and the
    inner node voltage. The bisection is bounded by count.
    """
    # A group whose every gate sits near the rail leaves only leakage, and a
    # charged inner node then holds its voltage
    off = max(gate for _, gate in top) < STACK_OFF or max(gate for _, gate in bottom) < STACK_OFF
    if off and inner is not None:
        return 0.0, inner[1]

    if inner is None:
        if drain <= rail + 1e-9:
            return 0.0, rail
        low, high = rail, drain
        charge = 0.0
    else:
        cap, previous, step, injected = inner
        low = rail
        high = max(drain, previous, rail + 1e-6)
        charge = cap / step
    for _ in range(STACK_STEPS):
        middle = (low + high) / 2.0
        upper = sum(fet.current(gate, drain, middle) for fet, gate in top)
        lower = sum(fet.current(gate, middle, rail) for fet, gate in bottom)
        excess = upper - lower
        if inner is not None:
            excess += injected - charge * (middle - previous)
        if excess > 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-4:
            break
    middle = (low + high) / 2.0
    if off:
        return 0.0, middle
    return sum(fet.current(gate, drain, middle) for fet, gate in top), middle


class Stack:
    """A series stack whose inner node holds charge between steps."""

    def __init__(self, cap):
        self.cap = cap
        self.voltage = None
        self.saved = None

    def mark(self):
        self.saved = self.voltage

    def restore(self):
        self.voltage = self.saved

    def current(self, top, bottom, drain, step, injected=0.0):
        if self.voltage is None or step is None:
            value, self.voltage = stack(top, bottom, drain)
            return value
        inner = (self.cap, self.voltage, step, injected)
        value, self.voltage = stack(top, bottom, drain, inner=inner)
        return value


class Circuit:
    """The devices of one design at one PVT point."""

    def __init__(self, design, cellcap, point):
        self.design = design
        self.point = point
        self.vdd = point.vdd
        self.tile = Tile(design, cellcap)
        self.fets = {name: point.fet(entry["type"], entry["w"], entry["l"])
                     for name, entry in design["devices"].items()}
        periphery = design["periphery"]
        self.periphery = periphery
        self.keeper = periphery["keeper"]
        self.gated = self.keeper["kind"] == "gated"
        self.keep_n = point.fet("nfet", self.keeper["nfet"]["w"], self.keeper["nfet"]["l"])
        self.keep_p = point.fet("pfet", self.keeper["pfet"]["w"], self.keeper["pfet"]["l"])
        self.inv = {}
        for stage in ("inv1", "inv2"):
            entry = periphery["dataout"][stage]
            self.inv[stage] = (point.fet("nfet", entry["nfet"]["w"], entry["nfet"]["l"]),
                               point.fet("pfet", entry["pfet"]["w"], entry["pfet"]["l"]))
        self.tiles = design["words"] // design["rbl_split"] // 2
        self._timing = None
        self._reads = {}

    # -------------------------------------------------------------------------
    # Single devices in node voltages
    # -------------------------------------------------------------------------

    def nfet(self, fet, gate, drain, source=0.0):
        if drain >= source:
            return fet.current(gate, drain, source)
        return -fet.current(gate, source, drain)

    def pfet(self, fet, gate, drain, source=None):
        vdd = self.vdd
        source = vdd if source is None else source
        if drain <= source:
            return fet.current(vdd - gate, vdd - drain, vdd - source)
        return -fet.current(vdd - gate, vdd - source, vdd - drain)

    def nstack(self, top, bottom, drain, held=None, step=None, injected=0.0):
        if held is None:
            return stack(top, bottom, drain)[0]
        return held.current(top, bottom, drain, step, injected)

    def pstack(self, top, bottom, drain, held=None, step=None, injected=0.0):
        """As nstack in the pfet's mirrored coordinates, where charge in lowers the node."""
        vdd = self.vdd
        top = [(fet, vdd - gate) for fet, gate in top]
        bottom = [(fet, vdd - gate) for fet, gate in bottom]
        if held is None:
            return stack(top, bottom, vdd - drain)[0]
        return held.current(top, bottom, vdd - drain, step, -injected)

    def overlap(self, name):
        entry = self.design["devices"][name]
        return self.point.overlap_cap(entry["type"], entry["w"])

    def word_coupling(self, net):
        """Wiring capacitors between a net and the pair's two read word lines (fF)."""
        return (self.tile.coupling(net, "RWL0"), self.tile.coupling(net, "RWL1"))

    def inverter(self, stage, vin, vout):
        nfet, pfet = self.inv[stage]
        return self.pfet(pfet, vin, vout) - self.nfet(nfet, vin, vout)

    # -------------------------------------------------------------------------
    # Capacitances (fF)
    # -------------------------------------------------------------------------

    def keeper_drains(self, side=None):
        point, tile = self.point, self.tile
        return (tile.periphery_drain(point, "nfet", self.keeper["nfet"]["w"], side)
                + tile.periphery_drain(point, "pfet", self.keeper["pfet"]["w"], side))

    def inverter_gates(self, stage, side=None):
        entry = self.periphery["dataout"][stage]
        return sum(self.point.gate_cap(kind, entry[kind]["w"], entry[kind]["l"], half(kind, side))
                   for kind in ("nfet", "pfet"))

    def inverter_drains(self, stage, side=None):
        entry = self.periphery["dataout"][stage]
        return sum(self.tile.periphery_drain(self.point, kind, entry[kind]["w"], side)
                   for kind in ("nfet", "pfet"))

    def c_rbl(self, side=None):
        return (self.tiles * self.tile.net(self.point, "RBL", side) + self.keeper_drains(side)
                + self.inverter_gates("inv1", side))

    def c_rblb(self, side=None):
        keeper = sum(self.point.gate_cap(kind, self.keeper[kind]["w"], self.keeper[kind]["l"],
                                         half(kind, side))
                     for kind in ("nfet", "pfet"))
        return (self.inverter_drains("inv1", side) + self.inverter_gates("inv2", side) + keeper
                + RBLB_WIRE_FF)

    def c_q(self, side=None):
        return self.inverter_drains("inv2", side) + LOAD_Q_FF

    def split(self, capacitance):
        """A node capacitance that takes the half of the swing the node is in."""
        return Split(capacitance("below"), capacitance("above"), self.vdd)

    def c_rwl(self):
        return self.design["bits"] * self.tile.net(self.point, "RWL0")

    def c_wwl(self, word=0):
        return self.design["bits"] * self.tile.net(self.point, f"WWL{word}")

    def c_enable(self, kind):
        """One enable line of the gated keeper across every column."""
        device = self.keeper[kind]
        gates = self.design["bits"] * self.point.gate_cap(kind, device["w"], device["l"])
        return gates + self.design["bits"] * self.tile.cellcap["wire_ff"][ENABLE_WIRE]

    # -------------------------------------------------------------------------
    # Word-line and enable timing
    # -------------------------------------------------------------------------

    def timing(self):
        """Edges relative to the rising RWL at its driver's output (ns)."""
        if self._timing is not None:
            return self._timing
        point, periphery = self.point, self.periphery
        driver = periphery["rwl_driver"]
        load = self.c_rwl()
        wire = 0.5 * self.tile.rwl_resistance() * self.design["bits"] * load * 1e-6
        rise_delay, rise_slew = point.cell(driver, "rise", load)
        fall_delay, fall_slew = point.cell(driver, "fall", load)

        # RSEL reaches the driver and the enable tree through a bench buf_1
        rsel_load = point.cell_input(driver)
        if self.gated:
            rsel_load += point.cell_input("sky130_fd_sc_hd__or4_1")
        bench = "sky130_fd_sc_hd__buf_1"
        rsel_rise = point.cell(bench, "rise", rsel_load)[0]
        rsel_fall = point.cell(bench, "fall", rsel_load)[0]
        origin = rsel_rise + rise_delay
        timing = {
            "rise": (wire, rise_slew),
            "fall": (rsel_fall + fall_delay - origin + wire, fall_slew),
            "driver_rise_ns": rise_delay,
            "driver_slew_ns": rise_slew,
            "wire_ns": wire,
        }

        # Enable: first or4_1 level, then the or4 (pfet enable) and nor4 (nfet enable)
        if self.gated:
            first = "sky130_fd_sc_hd__or4_1"
            second_load = point.cell_input(self.keeper["enable_or"]) + point.cell_input(self.keeper["enable_nor"])
            first_delay = point.cell(first, "rise", second_load)[0]
            or_delay, or_slew = point.cell(self.keeper["enable_or"], "rise", self.c_enable("pfet"))
            nor_delay, nor_slew = point.cell(self.keeper["enable_nor"], "fall", self.c_enable("nfet"))
            timing["any_rise"] = (rsel_rise + first_delay + or_delay - origin, or_slew)
            timing["anyb_fall"] = (rsel_rise + first_delay + nor_delay - origin, nor_slew)
        self._timing = timing
        return timing

    def rising_rwl(self):
        t50, slew = self.timing()["rise"]
        return Ramp(0.0, self.vdd, t50, slew)

    def falling_rwl(self):
        t50, slew = self.timing()["fall"]
        return Ramp(self.vdd, 0.0, t50, slew)

    # -------------------------------------------------------------------------
    # The AND-NOR output X
    # -------------------------------------------------------------------------

    def inner_cap(self, name):
        return self.tile.net(self.point, name)

    def pair_stacks(self, pair=None):
        """Inner nodes of one pair's stacks, each with its capacitance."""
        channels = self.channels(pair) if pair else {}
        return {name: Stack(self.inner_cap(name) + channels.get(name, 0.0))
                for name in ("xp", "xn0", "xn1", "rd0", "rd1")}

    def channels(self, pair):
        """Channel capacitance that AND-NOR devices held on by a steady gate put on their nodes.

        A device whose gate stays put while its source and drain move carries
        its inversion charge with them, so half its gate-area capacitance is
        added to each of its two nodes.
        """
        vdd = self.vdd
        steady = {"q0": pair["q0"] * vdd, "q1": pair["q1"] * vdd}
        for line in ("rwl0", "rwl1"):
            if isinstance(pair[line], Level):
                steady[line] = pair[line].value
        devices = {"g1": ("q0", "xp", None), "g2": ("rwl0", "xp", None),
                   "g3": ("q1", "x", "xp"), "g4": ("rwl1", "x", "xp"),
                   "g5": ("q0", "x", "xn0"), "g6": ("rwl0", "xn0", None),
                   "g7": ("q1", "x", "xn1"), "g8": ("rwl1", "xn1", None)}
        added = {}
        for name, (gate, *nodes) in devices.items():
            if gate not in steady:
                continue
            entry = self.design["devices"][name]
            on = steady[gate] > vdd / 2 if entry["type"] == "nfet" else steady[gate] < vdd / 2
            if not on:
                continue
            share = 0.5 * self.point.coefficient(entry["type"], "gate_area_ff_um2") * entry["w"] * entry["l"]
            for node in nodes:
                if node is not None:
                    added[node] = added.get(node, 0.0) + share
        return added

    def x_current(self, q0, q1, rwl0, rwl1, x, held=None, step=None, slopes=(0.0, 0.0)):
        """Current into X; slopes of the word lines inject charge through gate overlaps."""
        f = self.fets
        held = held or {}
        slope0, slope1 = slopes
        into_xp = self.overlap("g2") * slope0 + self.overlap("g4") * slope1
        up = self.pstack([(f["g3"], q1), (f["g4"], rwl1)], [(f["g1"], q0), (f["g2"], rwl0)], x,
                         held.get("xp"), step, into_xp)
        down = (self.nstack([(f["g5"], q0)], [(f["g6"], rwl0)], x, held.get("xn0"), step,
                            self.overlap("g6") * slope0)
                + self.nstack([(f["g7"], q1)], [(f["g8"], rwl1)], x, held.get("xn1"), step,
                              self.overlap("g8") * slope1))
        wire0, wire1 = self.word_coupling("x")
        return up - down + (self.overlap("g4") + wire1) * slope1 + wire0 * slope0

    def x_trace(self, pair, start):
        """X of one pair whose word lines follow pair['rwl0'] and pair['rwl1']."""
        vdd = self.vdd
        q0, q1 = pair["q0"] * vdd, pair["q1"] * vdd
        rwl0, rwl1 = pair["rwl0"], pair["rwl1"]
        channel = self.channels(pair).get("x", 0.0)
        cap = self.split(lambda side: self.tile.net(self.point, "x", side) + channel)
        held = pair["stacks"]

        def flow(t, values, step):
            slopes = (rwl0.slope(t), rwl1.slope(t))
            return [self.x_current(q0, q1, rwl0(t), rwl1(t), values[0], held, step, slopes)]

        first, last = _span([rwl0, rwl1])
        return integrate([start], [cap], flow, first, WINDOW_NS, vdd, quiet_after=last,
                         stacks=[held[name] for name in ("xp", "xn0", "xn1")])[0]

    def rbl_current(self, pair, t, x, rbl, step=None, x_slope=0.0):
        """Current into RBL from one pair, with the charge its gate overlaps inject."""
        f = self.fets
        held = pair.get("stacks", {})
        rwl0, rwl1 = pair["rwl0"](t), pair["rwl1"](t)
        slope0, slope1 = pair["rwl0"].slope(t), pair["rwl1"].slope(t)
        into_rd0 = self.overlap("n1") * slope0 + self.overlap("n2") * x_slope
        into_rd1 = self.overlap("n3") * slope1 + self.overlap("n4") * x_slope
        wire0, wire1 = self.word_coupling("RBL")
        into_rbl = ((self.overlap("n1") + wire0) * slope0 + (self.overlap("n3") + wire1) * slope1
                    + self.overlap("p1") * x_slope)
        return (self.pfet(f["p1"], x, rbl) + into_rbl
                - self.nstack([(f["n1"], rwl0)], [(f["n2"], x)], rbl, held.get("rd0"), step, into_rd0)
                - self.nstack([(f["n3"], rwl1)], [(f["n4"], x)], rbl, held.get("rd1"), step, into_rd1))

    # -------------------------------------------------------------------------
    # Keeper
    # -------------------------------------------------------------------------

    def enables(self, enabled):
        """Gate waveforms of the keeper's pfet and nfet enable devices."""
        vdd = self.vdd
        if enabled == "on":
            return Level(0.0), Level(vdd)
        if enabled == "off":
            return Level(vdd), Level(0.0)
        timing = self.timing()
        any_t50, any_slew = timing["any_rise"]
        anyb_t50, anyb_slew = timing["anyb_fall"]
        return Ramp(0.0, vdd, any_t50, any_slew), Ramp(vdd, 0.0, anyb_t50, anyb_slew)

    def keeper_stacks(self):
        cap = self.keeper_drains()
        return {"up": Stack(cap), "down": Stack(cap)}

    def keeper_current(self, rblb, rbl, pgate, ngate, held=None, step=None):
        """Current into RBL from the keeper, whose data input is RBLb."""
        if not self.gated:
            return self.pfet(self.keep_p, rblb, rbl) - self.nfet(self.keep_n, rblb, rbl)
        held = held or {}
        up = self.pstack([(self.keep_p, pgate)], [(self.keep_p, rblb)], rbl, held.get("up"), step)
        down = self.nstack([(self.keep_n, ngate)], [(self.keep_n, rblb)], rbl, held.get("down"), step)
        return up - down

    # -------------------------------------------------------------------------
    # A read
    # -------------------------------------------------------------------------

    def read(self, pairs, rbl_start, enable):
        """RBL, RBLb and Q after the word-line edges; returns the traces."""
        vdd = self.vdd
        for pair in pairs:
            pair["stacks"] = self.pair_stacks(pair)
        xs = [self.x_trace(pair, pair["x"] * vdd) for pair in pairs]
        pgate, ngate = self.enables(enable)
        keeper = self.keeper_stacks()
        caps = [self.split(self.c_rbl), self.split(self.c_rblb)]

        def flow(t, values, step):
            rbl, rblb = values
            total = sum(self.rbl_current(pair, t, x(t), rbl, step, x.slope(t))
                        for pair, x in zip(pairs, xs))
            total += self.keeper_current(rblb, rbl, pgate(t), ngate(t), keeper, step)
            return [total, self.inverter("inv1", rbl, rblb)]

        edges = [wave for pair in pairs for wave in (pair["rwl0"], pair["rwl1"])] + [pgate, ngate]
        first, last = _span(edges)
        last = max([last] + [x.times[-1] for x in xs])
        held = [pair["stacks"][name] for pair in pairs for name in ("rd0", "rd1")]
        held += list(keeper.values())
        start = [rbl_start * vdd, (1 - rbl_start) * vdd]
        rbl, rblb = integrate(start, caps, flow, first, WINDOW_NS, vdd, quiet_after=last,
                              stacks=held)

        def output(t, values, step):
            return [self.inverter("inv2", rblb(t), values[0])]

        q = integrate([rbl_start * vdd], [self.split(self.c_q)], output, first, WINDOW_NS, vdd,
                      quiet_after=rblb.times[-1])[0]
        return {"x": xs, "rbl": rbl, "rblb": rblb, "q": q}

    def read_case(self, name):
        """Pairs, start state and sense of one read case."""
        rise, fall, low, high = self.rising_rwl(), self.falling_rwl(), Level(0.0), Level(self.vdd)
        idle = "edge" if self.gated else "on"
        held = "off" if self.gated else "on"
        cases = {
            "read1_idle": ([dict(q0=1, q1=0, x=1, rwl0=rise, rwl1=low)], 0, idle, True),
            "read0_idle": ([dict(q0=0, q1=1, x=1, rwl0=rise, rwl1=low)], 1, idle, False),
            "read0_after1_same": ([dict(q0=1, q1=0, x=0, rwl0=fall, rwl1=rise)], 1, held, False),
            "read0_after1_other": ([dict(q0=1, q1=0, x=0, rwl0=fall, rwl1=low),
                                    dict(q0=0, q1=1, x=1, rwl0=rise, rwl1=low)], 1, held, False),
            "read1_after0_same": ([dict(q0=0, q1=1, x=1, rwl0=fall, rwl1=rise)], 0, held, True),
            "read1_after0_other": ([dict(q0=0, q1=1, x=1, rwl0=fall, rwl1=low),
                                    dict(q0=1, q1=0, x=1, rwl0=rise, rwl1=low)], 0, held, True),
            "dip": ([dict(q0=1, q1=0, x=0, rwl0=fall, rwl1=low),
                     dict(q0=1, q1=0, x=1, rwl0=rise, rwl1=low)], 1, held, True),
        }
        return cases[name]

    def traces(self, name):
        if name not in self._reads:
            pairs, start, enable, _ = self.read_case(name)
            self._reads[name] = self.read(pairs, start, enable)
        return self._reads[name]

    def read_time(self, name):
        """Access of one case, RWL 50 % at the driver to Q 50 % (ns).

        A read whose Q never crosses gives the window length, a failing figure.
        """
        rising = self.read_case(name)[3]
        crossing = self.traces(name)["q"].crossing(self.vdd / 2.0, rising)
        return WINDOW_NS if crossing is None else crossing

    def dip(self):
        """Least RBL and Q on a read of 1 right after a read of 1 from another pair (V)."""
        traces = self.traces("dip")
        return traces["rbl"].minimum(), traces["q"].minimum()

    # -------------------------------------------------------------------------
    # DC levels
    # -------------------------------------------------------------------------

    def trip(self, stage="inv1"):
        """Switching point of a data-out inverter, vin = vout (V)."""
        low, high = 0.0, self.vdd
        for _ in range(DC_STEPS):
            middle = (low + high) / 2.0
            if self.inverter(stage, middle, middle) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2.0

    def fight_levels(self, mismatch=False):
        """DC RBL with the selected pair against an enabled keeper (V).

        The first value is a read of 1 (p1 against the keeper's nfet), the
        second a read of 0 (n1/n2 against the keeper's pfet). With mismatch the
        keeper is made 3 sigma stronger and the driving device 3 sigma weaker.
        """
        f, vdd, point = self.fets, self.vdd, self.point
        keeper_up, keeper_down, drive_up, drive_down = 1.0, 1.0, 1.0, 1.0
        if mismatch:
            keeper = self.keeper
            keeper_down = 1 + KEEPER_SIGMAS * point.sigma_id("nfet", keeper["nfet"]["w"], keeper["nfet"]["l"])
            keeper_up = 1 + KEEPER_SIGMAS * point.sigma_id("pfet", keeper["pfet"]["w"], keeper["pfet"]["l"])
            p1, n1 = self.design["devices"]["p1"], self.design["devices"]["n1"]
            drive_up = 1 - KEEPER_SIGMAS * point.sigma_id("pfet", p1["w"], p1["l"])
            drive_down = 1 - KEEPER_SIGMAS * point.sigma_id("nfet", n1["w"], n1["l"])
        on, off = self.enables("on")

        def one(rbl):
            return (drive_up * self.pfet(f["p1"], 0.0, rbl)
                    + keeper_down * min(self.keeper_current(vdd, rbl, on(0), off(0)), 0.0))

        def zero(rbl):
            return (-drive_down * self.nstack([(f["n1"], vdd)], [(f["n2"], vdd)], rbl)
                    + keeper_up * max(self.keeper_current(0.0, rbl, on(0), off(0)), 0.0))

        return _root(one, 0.0, vdd), _root(zero, 0.0, vdd)

    def keeper_margin(self):
        """Worst distance past the 20 % rule of the level in a read (mV).

        A gated keeper is off during every read, so its level is the driving
        device against the leakage of the keeper's disabled enables, with no
        mismatch allowance. It sits at a rail whatever p1, n1 to n4 or the
        keeper are, so this check cannot limit a gated design.
        """
        vdd, trip = self.vdd, self.trip()
        if self.gated:
            one, zero = self.read_levels_without_keeper()
        else:
            one, zero = self.fight_levels(mismatch=True)
        return keeper_rule(one, zero, trip, vdd)

    def read_levels_without_keeper(self):
        f, vdd = self.fets, self.vdd
        off_p, off_n = self.enables("off")

        def one(rbl):
            return self.pfet(f["p1"], 0.0, rbl) + self.keeper_current(vdd, rbl, off_p(0), off_n(0))

        def zero(rbl):
            return (-self.nstack([(f["n1"], vdd)], [(f["n2"], vdd)], rbl)
                    + self.keeper_current(0.0, rbl, off_p(0), off_n(0)))

        return _root(one, 0.0, vdd), _root(zero, 0.0, vdd)

    # -------------------------------------------------------------------------
    # Write
    # -------------------------------------------------------------------------

    def storage_current(self, word, side, vin, vout, wwl, bit_line):
        """Current into one storage node from its inverter and access device."""
        pull_up, pull_down, access = (self.fets[name] for name in NODE_DEVICES[(word, side)])
        inverter = self.pfet(pull_up, vin, vout) - self.nfet(pull_down, vin, vout)
        return inverter - self.nfet(access, wwl, vout, bit_line)

    def data_drivers(self, side):
        """Cells that drive the low and the high bit line of a write of side.

        WBL is driven by the write driver and WBLB by its inverse, both from
        D, so side "q" pulls WBL low and side "qb" pulls WBLB low.
        """
        writer = self.periphery["write_driver"]
        inverting = inverse(writer)
        return (writer, inverting) if side == "q" else (inverting, writer)

    def driver_resistance(self, cell, level):
        """Output resistance of a data driver holding its output low or high (ohm)."""
        if cell not in self.point.raw["cells"]:
            raise ModelError(f"no characterisation of {cell} at {self.point.label}")
        return self.point.cell_resistance(cell, level)

    def write_time(self, word=0, side="q"):
        """WWL 50 % at its driver to the flip of q and qb (ns).

        side names the storage node that holds 1 and is pulled low through
        its access device, so side "q" writes 0 over 1 and side "qb" 1 over 0.
        """
        point, vdd = self.point, self.vdd
        driver = self.periphery["wwl_driver"]
        load = self.c_wwl(word)
        _, slew = point.cell(driver, "rise", load)
        wire = 0.5 * self.tile.rwl_resistance() * self.design["bits"] * load * 1e-6
        wwl = Ramp(0.0, vdd, wire, slew)
        low_cell, high_cell = self.data_drivers(side)
        low_ohm = self.driver_resistance(low_cell, "low")
        high_ohm = self.driver_resistance(high_cell, "high")
        high, low = (side, OTHER[side])
        nodes = {name: f"{name}{word}" for name in ("q", "qb")}
        access = {name: self.fets[NODE_DEVICES[(word, name)][2]] for name in ("q", "qb")}
        caps = [self.split(lambda half, node=nodes[high]: self.tile.net(point, node, half)),
                self.split(lambda half, node=nodes[low]: self.tile.net(point, node, half))]
        lines = {"low": 0.0, "high": vdd}

        def flow(t, values, step):
            v_high, v_low = values
            gate = wwl(t)
            into_high = self.storage_current(word, high, v_low, v_high, gate, lines["low"])
            into_low = self.storage_current(word, low, v_high, v_low, gate, lines["high"])

            # The drivers' output resistances move each bit line by the cell current
            lines["low"] = self.nfet(access[high], gate, v_high, lines["low"]) * low_ohm * 1e-6
            lines["high"] = vdd - self.nfet(access[low], gate, lines["high"], v_low) * high_ohm * 1e-6
            return [into_high, into_low]

        first, _ = _span([wwl])
        v_high, v_low = integrate([vdd, 0.0], caps, flow, first, WINDOW_NS, vdd,
                                  until=lambda t, values: values[0] < values[1] - 0.2)
        difference = Trace(v_high.times, [a - b for a, b in zip(v_high.values, v_low.values)])
        crossing = difference.crossing(0.0, False)
        return WINDOW_NS if crossing is None else crossing

    def write_times(self):
        """Write time of both words in both directions (ns), by (word, side)."""
        return {case: self.write_time(*case) for case in WRITES}

    def transfer(self, word, side, wwl, bit_line, vin):
        """DC output of one storage inverter with its access device (vectorised)."""
        pull_up, pull_down, access = (self.fets[name] for name in NODE_DEVICES[(word, side)])
        vdd = self.vdd
        vin = np.asarray(vin, float)
        bit_line = np.asarray(bit_line, float)
        shape = np.broadcast_shapes(vin.shape, bit_line.shape)
        vin, bit_line = np.broadcast_to(vin, shape), np.broadcast_to(bit_line, shape)
        low, high = np.zeros(shape), np.full(shape, vdd)
        for _ in range(VTC_STEPS):
            vout = (low + high) / 2.0
            flow = (pull_up.currents(vdd - vin, vdd - vout, 0.0)
                    - pull_down.currents(vin, vout, 0.0)
                    - _access(access, wwl, vout, bit_line))
            low = np.where(flow > 0, vout, low)
            high = np.where(flow > 0, high, vout)
        return (low + high) / 2.0

    def curves(self, word, wwl, wbl, wblb):
        grid = np.linspace(0.0, self.vdd, VTC_POINTS)
        return (grid, self.transfer(word, "q", wwl, wbl, grid),
                self.transfer(word, "qb", wwl, wblb, grid))

    def lobes(self, word, wwl, wbl, wblb):
        """Largest squares of the lobe holding q = 1 and of the one holding q = 0 (V)."""
        return largest_squares(*self.curves(word, wwl, wbl, wblb))

    def hold_snm(self):
        """Smaller lobe of both storage cells with the access devices off (V)."""
        vdd = self.vdd
        return min(min(self.lobes(word, 0.0, vdd, vdd)) for word in (0, 1))

    def write_trip(self, word=0, side="q"):
        """Bit-line voltage at which a stored 1 on side flips with WWL high (V).

        The other node does not see the falling bit line, so its curve is
        taken once, and the pulled side is solved for a row of bit-line levels
        at a time, each pass narrowing the bracket of the flip to one step of
        the row before.
        """
        vdd = self.vdd
        grid = np.linspace(0.0, vdd, VTC_POINTS)
        other_curve = self.transfer(word, OTHER[side], vdd, vdd, grid)

        # holds_one is symmetric in its two curves, so the pulled side takes q's place
        def holds(levels):
            curves = self.transfer(word, side, vdd, np.asarray(levels)[:, None], grid)
            return [holds_one(grid, curve, other_curve) for curve in curves]

        if holds([0.0])[0]:
            return 0.0
        low, high = 0.0, vdd
        for _ in range(TRIP_PASSES):
            levels = np.linspace(low, high, TRIP_LEVELS)
            held = holds(levels)
            if not any(held):
                return high
            first = held.index(True)
            low, high = levels[max(first - 1, 0)], levels[first]
        return float(low + high) / 2.0

    def write_trips(self):
        """Write trip of both words in both directions (V), by (word, side)."""
        return {case: self.write_trip(*case) for case in WRITES}


def _span(waves):
    """Start of the first edge and end of the last among ramps and levels."""
    ramps = [wave for wave in waves if isinstance(wave, Ramp)]
    if not ramps:
        return -0.1, 0.0
    first = min(wave.begin for wave in ramps) - 0.02
    last = max(wave.begin + wave.length for wave in ramps)
    return first, last


def _access(fet, wwl, node, bit_line):
    """Current out of a storage node through its access device (vectorised)."""
    gate = np.full_like(node, wwl)
    bit_line = np.broadcast_to(bit_line, node.shape)
    forward = fet.currents(gate, node, bit_line)
    reverse = fet.currents(gate, bit_line, node)
    return np.where(node >= bit_line, forward, -reverse)


def _root(function, low, high):
    """Root of a decreasing function by bisection, bounded by count."""
    if function(low) <= 0:
        return low
    if function(high) >= 0:
        return high
    for _ in range(DC_STEPS):
        middle = (low + high) / 2.0
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


# =============================================================================
# Checks of single figures
# =============================================================================

def stable_states(grid, q_of_qb, qb_of_q):
    """The two outer crossings of a butterfly and whether each is a held state.

    Curve A is q = q_of_qb(qb) and curve B is qb = qb_of_q(q), both falling.
    The map q -> A(B(q)) rises, so its largest fixed point is the state
    reached from q = VDD and its least the state reached from q = 0. Returns
    ((q, qb) of the upper state, (q, qb) of the lower state); the upper one
    holds a 1 only if its q exceeds its qb, the lower one a 0 only if not.
    """
    grid = np.asarray(grid, float)
    fine = np.linspace(grid[0], grid[-1], 4 * len(grid))
    qb = np.interp(fine, grid, qb_of_q)
    mapped = np.interp(qb, grid, q_of_qb)
    excess = mapped - fine

    above = np.nonzero(excess >= 0)[0]
    below = np.nonzero(excess <= 0)[0]
    if len(above) == 0 or len(below) == 0:
        raise ModelError("a butterfly has no crossing")
    upper, lower = fine[above[-1]], fine[below[0]]
    return ((upper, float(np.interp(upper, grid, qb_of_q))),
            (lower, float(np.interp(lower, grid, qb_of_q))))


def largest_squares(grid, q_of_qb, qb_of_q):
    """Side of the largest square in each lobe of a butterfly (V).

    Along each line q - qb = c the square between the curves has the
    difference of their q values as its side. Only lines between the two
    held states count, so the tails past them are left out. The first value
    is the lobe at q high, the second the lobe at q low; a cell that holds
    only one state gives 0 for both.
    """
    grid = np.asarray(grid, float)
    a_q = np.asarray(q_of_qb, float)
    b_qb = np.asarray(qb_of_q, float)
    if np.any(np.diff(a_q) > MONOTONIC) or np.any(np.diff(b_qb) > MONOTONIC):
        raise ModelError("a transfer curve is not monotonic")

    # Solver noise of a few microvolts is flattened out
    a_q = np.minimum.accumulate(a_q)
    b_qb = np.minimum.accumulate(b_qb)

    (q_high, qb_high), (q_low, qb_low) = stable_states(grid, a_q, b_qb)
    if q_high <= qb_high or q_low >= qb_low:
        return 0.0, 0.0

    # c along curve A falls with qb and along curve B rises with q
    c_a = a_q - grid
    c_b = grid - b_qb
    low = max(c_a.min(), c_b.min(), q_low - qb_low)
    high = min(c_a.max(), c_b.max(), q_high - qb_high)
    lines = np.linspace(low, high, 4 * len(grid))
    q_a = np.interp(lines, c_a[::-1], a_q[::-1])
    q_b = np.interp(lines, c_b, grid)
    side = q_a - q_b
    high_lobe = max(float(side.max()), 0.0)
    low_lobe = max(float(-side.min()), 0.0)
    return high_lobe, low_lobe


def holds_one(grid, q_of_qb, qb_of_q):
    (q_high, qb_high), _ = stable_states(grid, q_of_qb, qb_of_q)
    return q_high > qb_high


def keeper_rule(one, zero, trip, vdd):
    """Distance past the 20 % rule of both read levels, the worse one (mV)."""
    return 1000.0 * min(one - (trip + KEEPER_RULE * vdd), (trip - KEEPER_RULE * vdd) - zero)


def worst(results, figure, sense):
    """(value, point label) of the worst result by value; sense 'max' or 'min' limit."""
    if not results:
        raise ModelError(f"no results for {figure}")
    pick = max if sense == "max" else min
    label = pick(results, key=lambda label: results[label][figure])
    return results[label][figure], label


# =============================================================================
# Every figure at one point
# =============================================================================

def figures(design, cellcap, point, names=None):
    """The predicted figures of a design at one PVT point."""
    circuit = Circuit(design, cellcap, point)
    wanted = names or FIGURES
    result = {}
    for name in wanted:
        result[name] = FIGURES[name](circuit)
    return result


def _dip(circuit):
    return circuit.dip()[0]


FIGURES = {
    **{f"{name}_ns": (lambda circuit, name=name: circuit.read_time(name)) for name in READS},
    "read_access_ns":  lambda circuit: max(circuit.read_time(name) for name in READS),
    "dip_v":           _dip,
    "dip_margin_mv":   lambda circuit: 1000.0 * (_dip(circuit) - circuit.trip()),
    "trip_v":          lambda circuit: circuit.trip(),
    "fight_level1_v":  lambda circuit: circuit.fight_levels()[0],
    "fight_level0_v":  lambda circuit: circuit.fight_levels()[1],
    "keeper_margin_mv": lambda circuit: circuit.keeper_margin(),
    "write_time_ns":   lambda circuit: max(circuit.write_times().values()),
    "write0_word0_ns": lambda circuit: circuit.write_time(0, "q"),
    "write1_word0_ns": lambda circuit: circuit.write_time(0, "qb"),
    "write_trip_mv":   lambda circuit: 1000.0 * min(circuit.write_trips().values()),
    "hold_snm_mv":     lambda circuit: 1000.0 * circuit.hold_snm(),
    "c_rbl_ff":        lambda circuit: circuit.c_rbl(),
}
