# =============================================================================
# parasitics.py  net capacitances of the pair tile and column
# =============================================================================

import functools
import math

from gosport import tile as placement
from gosport.design import DesignError

# Metal 3 word lines of the pair tile: 0.3 um wide at 0.047 ohm per square
M3_SHEET_OHM = 0.047
M3_WIDTH_UM  = 0.3

# Diffusion step beside the narrower of two gates, as the generator draws it (nm)
DIFFUSION_STEP = 75

# Gate loads of each net of the pair, by device
GATES = {
    "RWL0": ("g2", "g6", "n1"), "RWL1": ("g4", "g8", "n3"),
    "WWL0": ("wa0", "wa0b"),    "WWL1": ("wa1", "wa1b"),
    "x":    ("p1", "n2", "n4"),
    "q0":   ("pu1", "pd1", "g1", "g5"), "qb0": ("pu0", "pd0"),
    "q1":   ("pu3", "pd3", "g3", "g7"), "qb1": ("pu2", "pd2"),
}

# Devices drawn from the finger plan, and the nets of the plan's n nodes by row
PLANNED = frozenset(name for names in placement.GROUPS.values() for name in names)
N_NETS  = {"x": "x", "GND": "VGND", "RBL": "RBL", "xn": "xn{row}", "rd": "rd{row}"}

DEVICE_NUMBERS = ("w", "l", "ad", "as", "pd", "ps")


def rwl_resistance(width_um):
    """Metal 3 word line across one tile (ohm)."""
    return M3_SHEET_OHM * width_um / M3_WIDTH_UM


def half(kind, side):
    """The half of a device's own swing that a net in one half of the supply covers."""
    if side is None:
        return None
    nearer = (side == "below") == (kind == "nfet")
    return "lower" if nearer else "upper"


# =============================================================================
# Diffusion of the drawn plan
# =============================================================================

def drawn(design):
    """Diffusion of every planned device on each of its nets, as the tile draws it.

    Returns {(device, net): (area um2, perimeter um)} summed over the
    device's fingers. A diffusion between two gates is drawn once and shared
    out by gate width, so a drain common to two fingers counts once. The
    perimeter runs round the whole diffusion, gate edges included, as in
    the extraction.
    """
    devices = tuple(sorted((name, entry["type"], entry["w"], entry["l"], entry.get("fingers", 1))
                           for name, entry in design["devices"].items()))
    rows = tuple(sorted(design.get("tile", {}).items()))
    return _drawn(devices, rows)


@functools.lru_cache(maxsize=512)
def _drawn(devices, rows):
    design = {"devices": {name: {"type": kind, "w": w, "l": l, "fingers": fingers}
                          for name, kind, w, l, fingers in devices},
              "tile": dict(rows)}
    plan = placement.place(design)
    starts = {node["x"]: index for index, node in enumerate(plan.nodes)}
    shares = {}
    for row in (0, 1):
        n_items, p_runs = placement._strips(design, plan, row)
        _strip(shares, n_items,
               [N_NETS[node["name"]].format(row=row) for node in plan.nodes],
               [gate["rows"][row]["n"] for gate in plan.gates])
        for run in p_runs:
            first = starts.get(run[0][1])
            if first is None:
                raise DesignError("a p diffusion of the tile plan starts off its nodes")
            count = len(run) // 2
            _strip(shares, run,
                   [plan.nodes[first + index]["p"][row] for index in range(count + 1)],
                   [plan.gates[first + index]["rows"][row]["p"] for index in range(count)])
    return {key: (area / 1e6, perimeter / 1e3) for key, (area, perimeter) in shares.items()}


def _strip(shares, items, nets, devices):
    """Share each diffusion of one strip among the gates that bound it.

    items alternate nodes and gates, where a pass is diffusion with no gate,
    so the nodes on both sides of a pass are one diffusion.
    """
    rects, bounds, net = [], [], None
    for index in range(0, len(items), 2):
        if net is None:
            net = nets[index // 2]
            if index > 0:
                bounds.append((devices[index // 2 - 1], items[index - 1][3]))
        elif nets[index // 2] != net:
            raise DesignError(f"a diffusion of the tile plan joins {net} and {nets[index // 2]}")
        rects += _node(items, index)

        following = items[index + 1] if index + 1 < len(items) else None
        if following is not None and following[0] == "pass":
            _, left, length, width = following
            rects.append((left, left + length, width))
            continue
        if following is not None:
            bounds.append((devices[index // 2], following[3]))
        _share(shares, net, rects, bounds)
        rects, bounds, net = [], [], None


def _node(items, index):
    """Rectangles (x from, x to, width) of one node, as the generator paints them."""
    x = items[index][1]
    if index == 0:
        _, left, _, width = items[1]
        return [(x - placement.DIFF_END, left, width)]
    _, left, length, left_width = items[index - 1]
    start = left + length
    if index == len(items) - 1:
        return [(start, x + placement.DIFF_END, left_width)]
    _, end, _, right_width = items[index + 1]
    narrow, wide = sorted((left_width, right_width))
    rects = [(start, end, narrow)]
    if left_width < right_width:
        rects.append((start + DIFFUSION_STEP, end, wide))
    elif right_width < left_width:
        rects.append((start, end - DIFFUSION_STEP, wide))
    return rects


def _share(shares, net, rects, bounds):
    if net is None:
        raise DesignError("a diffusion of the tile plan lies on no net")
    total = sum(width for _, width in bounds)
    if total <= 0 or any(device is None for device, _ in bounds):
        raise DesignError(f"a diffusion on {net} of the tile plan has no gate beside it")

    # Rectangles on one row edge: area and outline of their union
    edges = sorted({x for start, end, _ in rects for x in (start, end)})
    area = perimeter = previous = 0
    for left, right in zip(edges, edges[1:]):
        width = max((size for start, end, size in rects if start <= left and end >= right),
                    default=0)
        if width <= 0:
            raise DesignError(f"a diffusion on {net} of the tile plan is broken")
        area += width * (right - left)
        perimeter += 2 * (right - left) + abs(width - previous)
        previous = width
    perimeter += previous

    for device, width in bounds:
        entry = shares.setdefault((device, net), [0.0, 0.0])
        entry[0] += area * width / total
        entry[1] += perimeter * width / total


# =============================================================================
# Device diffusion at the design's sizes
# =============================================================================

def terminals(design, cellcap, names=None):
    """Drain and source diffusion of devices, scaled from cellcap to the design.

    Returns {device: {side: (net, area um2, perimeter um)}} with the sides
    and nets of cellcap, for the devices named or every one. A planned
    device takes its extracted diffusion times the ratio of the plan's
    drawing at the design to that at the extracted sizes, which is one for
    the extracted design itself. A storage device has one finger, so its
    diffusion grows with its width alone.
    """
    entries = extracted_devices(design, cellcap)
    chosen = list(design["devices"]) if names is None else list(names)

    planned = PLANNED & set(chosen)
    if planned:
        reference = {"devices": {name: {"type": entry["type"], "w": entry["w"], "l": entry["l"],
                                        "fingers": 1} for name, entry in entries.items()},
                     "tile": design.get("tile", {})}
        now, then = drawn(design), drawn(reference)

    result = {}
    for name in chosen:
        entry = entries[name]
        width, extracted_width = design["devices"][name]["w"], entry["w"]
        ends = {}
        for side in ("d", "s"):
            net = entry[side]
            area, perimeter = entry[f"a{side}"], entry[f"p{side}"]
            if name in planned:
                if (name, net) not in now or (name, net) not in then:
                    raise DesignError(f"the tile plan draws no diffusion of {name} on {net}")
                (area_now, perimeter_now), (area_then, perimeter_then) = now[(name, net)], then[(name, net)]
                area *= area_now / area_then
                perimeter *= perimeter_now / perimeter_then
            else:
                area *= width / extracted_width
                perimeter += 2 * (width - extracted_width)
            ends[side] = (net, area, perimeter)
        result[name] = ends
    return result


def extracted_devices(design, cellcap):
    """cellcap's entry of every device of the design, checked."""
    extracted = cellcap.get("devices") if isinstance(cellcap, dict) else None
    if not isinstance(extracted, dict):
        raise DesignError("cellcap devices is not an object")
    return {name: _device(extracted, name) for name in design["devices"]}


def _device(extracted, name):
    entry = extracted.get(name)
    if not isinstance(entry, dict):
        raise DesignError(f"cellcap has no device {name}")
    for key in ("type", "d", "s"):
        if not isinstance(entry.get(key), str):
            raise DesignError(f"cellcap devices {name} has no {key}")
    for key in DEVICE_NUMBERS:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"cellcap devices {name} {key} {value!r} is not a number")
        if value < 0 or (value == 0 and key in ("w", "l")):
            raise DesignError(f"cellcap devices {name} {key} {value!r} is out of range")
    return entry


# =============================================================================
# Nets of the tile
# =============================================================================

class Tile:
    """Capacitances of the pair tile's nets for the widths of one design."""

    def __init__(self, design, cellcap):
        self.design = design
        self.cellcap = cellcap
        self.devices = design["devices"]
        for name in self.devices:
            if name not in cellcap.get("devices", {}):
                raise DesignError(f"cellcap has no device {name}")
        self.width_um = cellcap["tile_um"]["width"]
        self.height_um = cellcap["tile_um"]["height"]
        self.entries = extracted_devices(design, cellcap)
        self.terminals = {}

    def net(self, point, name, side=None):
        """Wiring, diffusion, overlap and gate capacitance of a net (fF).

        With side "below" or "above" the capacitances are those of the net
        swinging in that half of the supply, so each device takes the half of
        its own swing that the net covers.
        """
        total = self.cellcap["wire_ff"].get(name, 0.0)
        total += self.diffusion(point, name, side)
        for device in GATES.get(name, ()):
            entry = self.devices[device]
            total += point.gate_cap(entry["type"], entry["w"], entry["l"], half(entry["type"], side))
        return total

    def coupling(self, name, other):
        """Extracted wiring capacitor between two nets of the tile (fF)."""
        return self.cellcap["coupling_ff"].get(name, {}).get(other, 0.0)

    def diffusion(self, point, name, side=None):
        """Junction and drain overlap capacitance on a net, scaled to the design's sizes."""
        return sum(self.diffusion_parts(point, name, side))

    def diffusion_parts(self, point, name, side=None):
        """Junction and drain overlap capacitance on a net, apart (fF).

        Only the devices on the net are scaled, so a storage net can be
        taken for a candidate whose finger plan the tile cannot draw.
        """
        touching = [device for device, entry in self.entries.items()
                    if name in (entry["d"], entry["s"])]
        missing = [device for device in touching if device not in self.terminals]
        if missing:
            self.terminals.update(terminals(self.design, self.cellcap, missing))

        junction = overlap = 0.0
        for device in touching:
            kind, width = self.devices[device]["type"], self.devices[device]["w"]
            for net, area, perimeter in self.terminals[device].values():
                if net != name:
                    continue

                # The perimeter runs round the whole diffusion. The models leave
                # the gate edge out of the sidewall and count it in the drain
                # overlap, so it is taken off here.
                junction += point.junction_cap(kind, area, perimeter - width, half(kind, side))
                overlap += point.overlap_cap(kind, width, half(kind, side))
        return junction, overlap

    def drain_per_um(self):
        """Length of a contacted drain, its area per um of width, from RBL's nfets."""
        geometry = self.cellcap["diffusion"]["RBL"]["nfet"]
        area = geometry["area_um2"] / geometry["width_um"]
        return area

    def periphery_drain(self, point, kind, w, side=None):
        """Junction and overlap of a periphery device's drain drawn like the tile's."""
        length = self.drain_per_um()
        return (point.junction_cap(kind, length * w, 2 * length + w, half(kind, side))
                + point.overlap_cap(kind, w, half(kind, side)))

    def rwl_resistance(self):
        return rwl_resistance(self.width_um)
