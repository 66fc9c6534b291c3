# =============================================================================
# tables.py  device currents and capacitances at one PVT point
# =============================================================================

import bisect
import math

import numpy as np

from gosport.design import DesignError

BASE_LENGTH = 0.15
BASE_WIDTH  = 0.42


class Fet:
    """Drain current of one device size, interpolated from the tables.

    Voltages are taken from the device's own rail: for the nfet they are node
    voltages above VGND, for the pfet they are measured downward from VPWR, and
    the current is the one that pulls the drain toward that rail (uA).
    """

    def __init__(self, table, v, vs):
        self.array = np.asarray(table, dtype=float)
        self.rows = self.array.tolist()
        self.step = v[-1] / (len(v) - 1)
        self.count = len(v)
        self.vs = list(vs)

    def current(self, vg, vd, vs=0.0):
        """Scalar lookup, trilinear in (vs, vg, vd)."""
        if vs <= 0.0:
            return self._plane(self.rows[0], vg, vd)
        index = min(max(bisect.bisect_right(self.vs, vs) - 1, 0), len(self.vs) - 2)
        low, high = self.vs[index], self.vs[index + 1]
        weight = (vs - low) / (high - low)

        # Each table is read at the same gate-source and drain-source voltage,
        # so the blend carries only the body effect
        first = self._plane(self.rows[index], vg - vs + low, vd - vs + low)
        second = self._plane(self.rows[index + 1], vg - vs + high, vd - vs + high)
        return first + (second - first) * weight

    def _plane(self, plane, vg, vd):
        """Bilinear in one table; past the top of the grid the last cell's slope goes on."""
        last = self.count - 1
        x = max(vg / self.step, 0.0)
        y = max(vd / self.step, 0.0)
        i = min(int(x), last - 1)
        j = min(int(y), last - 1)
        fx, fy = x - i, y - j
        row, upper = plane[i], plane[i + 1]
        low = row[j] + (row[j + 1] - row[j]) * fy
        high = upper[j] + (upper[j + 1] - upper[j]) * fy
        return low + (high - low) * fx

    def currents(self, vg, vd, vs=0.0):
        """Vectorised lookup over numpy arrays of equal shape."""
        vg, vd, vs = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float),
                                         np.asarray(vs, float))
        last = self.count - 1
        grid = np.asarray(self.vs)
        vs = np.maximum(vs, 0.0)
        k = np.clip(np.searchsorted(grid, vs, side="right") - 1, 0, len(grid) - 2)
        fz = (vs - grid[k]) / (grid[k + 1] - grid[k])
        result = 0.0
        for dz, wz in ((0, 1 - fz), (1, fz)):
            shift = grid[k + dz] - vs
            x = np.maximum((vg + shift) / self.step, 0.0)
            y = np.maximum((vd + shift) / self.step, 0.0)
            i = np.minimum(x.astype(int), last - 1)
            j = np.minimum(y.astype(int), last - 1)
            fx, fy = x - i, y - j
            for dx, wx in ((0, 1 - fx), (1, fx)):
                for dy, wy in ((0, 1 - fy), (1, fy)):
                    result = result + self.array[k + dz, i + dx, j + dy] * wz * wx * wy
        return result


class Scaled:
    """A Fet whose current is a fixed multiple of another's."""

    def __init__(self, base, factor):
        self.base = base
        self.factor = factor

    def current(self, vg, vd, vs=0.0):
        return self.base.current(vg, vd, vs) * self.factor

    def currents(self, vg, vd, vs=0.0):
        return self.base.currents(vg, vd, vs) * self.factor


class Product:
    """Width and length interpolated apart: I(w, l) = I(w, 0.15) I(0.42, l) / I(0.42, 0.15)."""

    def __init__(self, wide, long, base):
        self.wide, self.long, self.base = wide, long, base

    def current(self, vg, vd, vs=0.0):
        base = self.base.current(vg, vd, vs)
        if abs(base) < 1e-9:
            return 0.0
        return self.wide.current(vg, vd, vs) * self.long.current(vg, vd, vs) / base

    def currents(self, vg, vd, vs=0.0):
        base = self.base.currents(vg, vd, vs)
        safe = np.where(np.abs(base) < 1e-9, 1.0, base)
        value = self.wide.currents(vg, vd, vs) * self.long.currents(vg, vd, vs) / safe
        return np.where(np.abs(base) < 1e-9, 0.0, value)


class Blend:
    """Linear blend of two tables, for a size between grid sizes."""

    def __init__(self, first, second, weight, scale=1.0):
        self.first, self.second = first, second
        self.weight, self.scale = weight, scale

    def current(self, vg, vd, vs=0.0):
        a = self.first.current(vg, vd, vs)
        b = self.second.current(vg, vd, vs)
        return (a + (b - a) * self.weight) * self.scale

    def currents(self, vg, vd, vs=0.0):
        a = self.first.currents(vg, vd, vs)
        b = self.second.currents(vg, vd, vs)
        return (a + (b - a) * self.weight) * self.scale


# =============================================================================
# One PVT point
# =============================================================================

class PointData:
    """The characterisation of one corner at one (temp, vdd)."""

    def __init__(self, corner, process, point):
        self.corner = corner
        self.process = process
        self.temp = float(point["temp"])
        self.vdd = float(point["vdd"])
        self.raw = point
        v, vs = point["v"], point["vs"]
        self.fets = {}
        for kind in ("nfet", "pfet"):
            self.fets[kind] = {(round(entry["w"], 3), round(entry["l"], 3)): Fet(entry["id_ua"], v, vs)
                               for entry in point["fets"][kind]}
        self._cache = {}

    @property
    def label(self):
        return f"{self.corner}:{self.vdd:g}:{self.temp:g}"

    # -------------------------------------------------------------------------
    # Currents
    # -------------------------------------------------------------------------

    def fet(self, kind, w, l):
        key = (kind, round(w, 4), round(l, 4))
        if key not in self._cache:
            self._cache[key] = self._build(kind, w, l)
        return self._cache[key]

    def _build(self, kind, w, l):
        sizes = self.fets[kind]
        widths = sorted(width for width, length in sizes if length == BASE_LENGTH)
        lengths = sorted(length for width, length in sizes if width == BASE_WIDTH)
        if abs(l - BASE_LENGTH) < 1e-6:
            return self._by_width(kind, w, widths)
        long = self._by_length(kind, l, lengths)
        if abs(w - BASE_WIDTH) < 1e-6:
            return long
        return Product(self._by_width(kind, w, widths), long, sizes[(BASE_WIDTH, BASE_LENGTH)])

    def _by_width(self, kind, w, widths):
        sizes = self.fets[kind]
        if w < widths[0] - 1e-6:
            raise DesignError(f"{kind} width {w} um is below the characterised {widths[0]} um")
        if w >= widths[-1]:
            return Scaled(sizes[(widths[-1], BASE_LENGTH)], w / widths[-1])
        index = bisect.bisect_right(widths, w) - 1
        low, high = widths[index], widths[index + 1]
        if abs(w - low) < 1e-6:
            return sizes[(low, BASE_LENGTH)]

        # Current per width is interpolated, so the blend is taken per um
        weight = (w - low) / (high - low)
        first = Scaled(sizes[(low, BASE_LENGTH)], 1.0 / low)
        second = Scaled(sizes[(high, BASE_LENGTH)], 1.0 / high)
        return Blend(first, second, weight, w)

    def _by_length(self, kind, l, lengths):
        sizes = self.fets[kind]
        if l > lengths[-1] + 1e-6:
            raise DesignError(f"{kind} length {l} um is past the characterised {lengths[-1]} um")
        if l <= lengths[0]:
            low, high = BASE_LENGTH, lengths[0]
        else:
            index = min(bisect.bisect_right(lengths, l) - 1, len(lengths) - 2)
            low, high = lengths[index], lengths[index + 1]
        if abs(l - high) < 1e-6:
            return sizes[(BASE_WIDTH, high)]

        # Current follows 1/L closely above the short-channel range
        weight = (1.0 / l - 1.0 / low) / (1.0 / high - 1.0 / low)
        return Blend(sizes[(BASE_WIDTH, low)], sizes[(BASE_WIDTH, high)], weight)

    # -------------------------------------------------------------------------
    # Capacitances (fF)
    # -------------------------------------------------------------------------

    def coefficient(self, kind, key, half=None):
        """A capacitance coefficient over the full swing, or over one half of it.

        The lower half is the one nearest the device's own rail (gate or
        drain between 0 and VDD/2 for the nfet, between VDD and VDD/2 for the
        pfet); the upper half follows from the two.
        """
        caps = self.raw["caps"][kind]
        if half is None:
            return caps[key]
        lower = caps[f"{key}_lower"]
        return lower if half == "lower" else 2 * caps[key] - lower

    def gate_cap(self, kind, w, l, half=None):
        return (self.coefficient(kind, "gate_area_ff_um2", half) * w * l
                + self.coefficient(kind, "gate_width_ff_um", half) * w)

    def overlap_cap(self, kind, w, half=None):
        return self.coefficient(kind, "overlap_ff_um", half) * w

    def junction_cap(self, kind, area, perimeter, half=None):
        return (self.coefficient(kind, "junction_area_ff_um2", half) * area
                + self.coefficient(kind, "junction_perimeter_ff_um", half) * perimeter)

    # -------------------------------------------------------------------------
    # Mismatch
    # -------------------------------------------------------------------------

    def sigma_id(self, kind, w, l):
        """Relative sigma of the saturation current, Pelgrom-scaled in 1/sqrt(WL)."""
        entries = self.raw["mismatch"][kind]
        if not entries:
            raise DesignError(f"no mismatch data for the {kind} at {self.label}")
        products = [entry["sigma_id_pct"] / 100.0 * math.sqrt(entry["w"] * entry["l"])
                    for entry in entries]
        nearest = min(range(len(entries)),
                      key=lambda index: abs(math.log(entries[index]["w"] * entries[index]["l"] / (w * l))))
        return products[nearest] / math.sqrt(w * l)

    # -------------------------------------------------------------------------
    # Kit cells
    # -------------------------------------------------------------------------

    def cell(self, name, edge, load_ff):
        """(delay ns, output slew ns) of a kit cell into a load, for an output edge."""
        try:
            entry = self.raw["cells"][name]
        except KeyError:
            raise DesignError(f"no characterisation of {name} at {self.label}") from None
        loads = entry["loads_ff"]
        delays = entry[edge]["delay_ns"]
        slews = entry[edge]["slew_ns"]
        return _linear(loads, delays, load_ff), _linear(loads, slews, load_ff)

    def cell_input(self, name):
        return self.raw["cells"][name]["input_ff"]

    def cell_resistance(self, name, level):
        return self.raw["cells"][name][f"r_{level}_ohm"]


def _linear(xs, ys, x):
    if x <= xs[0]:
        index = 0
    elif x >= xs[-1]:
        index = len(xs) - 2
    else:
        index = bisect.bisect_right(xs, x) - 1
    x0, x1 = xs[index], xs[index + 1]
    return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)


def points(data):
    """PointData for each point of one CORNER.json."""
    return [PointData(data["corner"], data["process"], point) for point in data["points"]]
