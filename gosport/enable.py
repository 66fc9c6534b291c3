# =============================================================================
# enable.py  enable corner: first-level ORs and the keeper's enable gates
# =============================================================================
#
# Interface shared by the three leaf modules (gosport/periphery.py):
#   NAME, TCL (generator under gosport/magic), PROC (its Tcl procedure, called
#   with the cell name), TEMPLATE (schematic under gosport/templates)
#   ports(design)      the cell's ports in the schematic's order
#   tcl(design)        Tcl lines that set the generator's parameters
#   variables(design)  the schematic template's variables
#
# The kit cells sit in two rows from periphery.enable_rows, the lower row as
# drawn and the upper row mirrored.  Their wiring is found here by a small
# grid router on metal 1 and metal 2 and handed to gosport/magic/enable.tcl
# as plain rectangles and cuts, so the generator only paints.

import heapq
import itertools
import math
from collections import namedtuple

import numpy

from gosport import periphery
from gosport.errors import DesignError

NAME     = "rf_enable"
TCL      = "enable.tcl"
PROC     = "draw_enable"
TEMPLATE = "rf_enable.spice.j2"

GROUND   = "VGND"
POWER    = "VPWR"
SUPPLIES = {"VGND": GROUND, "VNB": GROUND, "VPWR": POWER, "VPB": POWER}

# N-well of a kit cell in a row drawn as is, from its LEF (um)
WELL = (1.305, 2.91)


# =============================================================================
# Kit cells
# =============================================================================

def kit_pins(cell, path=None):
    """Input and output pins of a kit cell with their li1 rectangles (um), from the LEF."""
    pins = {}
    for name, (direction, rects) in periphery.kit_pins(cell, path).items():
        if direction not in ("INPUT", "OUTPUT"):
            continue
        if not rects:
            raise DesignError(f"{cell} pin {name} has no li1 shape in the kit's LEF")
        pins[name] = (direction, [tuple(rect) for rect in rects])
    if not pins:
        raise DesignError(f"{cell} has no signal pins in the kit's LEF")
    return pins


def kit_order(cell, path=None):
    """The kit subcircuit's pin order, from its SPICE library."""
    return periphery.kit_order(cell, path)


def inputs_of(cell):
    return sorted(name for name, (direction, _) in kit_pins(cell).items() if direction == "INPUT")


def output_of(cell):
    outputs = [name for name, (direction, _) in kit_pins(cell).items() if direction == "OUTPUT"]
    if len(outputs) != 1:
        raise DesignError(f"{cell} has {len(outputs)} outputs, the corner needs one")
    return outputs[0]


# =============================================================================
# Circuit
# =============================================================================

def _check(design):
    if design.get("rbl_split", 1) != 1:
        raise DesignError("the enable corner is drawn for rbl_split 1 only")


def _first_net(index):
    return f"or{index}"


def connections(design):
    """Each cell of the corner by role: its kit cell and the net on every signal pin."""
    _check(design)
    cells = periphery.enable_cells(design)
    words = design["words"]
    firsts = [role for role, _ in cells if role.startswith("first")]
    result = {}
    for role, cell in cells:
        pins = inputs_of(cell)
        if role.startswith("first"):
            index = int(role[len("first"):])
            nets = [f"RSEL[{bit}]" if bit < words else GROUND
                    for bit in range(len(pins) * index, len(pins) * (index + 1))]
            output = _first_net(index)
        else:
            if len(firsts) > len(pins):
                raise DesignError(f"{len(firsts)} first-level ORs, but {cell} has "
                                  f"{len(pins)} inputs")
            nets = [_first_net(index) for index in range(len(firsts))]
            nets += [GROUND] * (len(pins) - len(nets))
            output = "ANY" if role == "enable_or" else "ANYB"
        pinmap = dict(zip(pins, nets))
        pinmap[output_of(cell)] = output
        result[role] = (cell, pinmap)
    return result


def ports(design):
    connections(design)
    bits = [f"RSEL[{bit}]" for bit in range(design["words"] - 1, -1, -1)]
    return bits + ["ANY", "ANYB", POWER, GROUND]


def variables(design):
    instances = []
    for role, (cell, pinmap) in connections(design).items():
        nets = []
        for pin in kit_order(cell):
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin in pinmap:
                nets.append(pinmap[pin])
            else:
                raise DesignError(f"{cell} pin {pin} has no net in the corner")
        instances.append({"name": role, "nets": nets, "cell": cell})
    return {"ports": ports(design), "instances": instances}


# =============================================================================
# Units and rules
# =============================================================================

# Geometry is held in integer steps of 5 nm
SCALE = 200

HALF         = 14        # metal 1 and 2 wires 0.14 wide
SPACE        = 28        # metal 1 and 2 spacing
CUT          = 17        # mcon half size
MCON_PAD     = (29, 23)  # metal-1 pad over an mcon, half width and height
VIA_PAD      = 32        # metal 1 and 2 pads of via 1, half size
VIA2_PAD     = 37        # metal-2 pad of via 2, half size
M3_PAD       = 33        # metal-3 pad of via 2, half size
PITCH        = 20        # regular routing grid
VIA_COST     = 100
BEND_COST    = 20
WRONG_WAY    = 2.0
ROUNDS       = 60
ENDGAME      = 6         # orders tried once few nets still collide
ENDGAME_NETS = 4

# Negotiation schedules, tried in turn from a clean grid: which nets route
# first, the cost of a collision at the start and its growth each round,
# and the cost left behind where a collision stays
SCHEDULES = (("others", 0.5, 1.4, 0.4), ("rsel", 0.5, 1.4, 0.4), ("others", 0.5, 1.6, 1.0))

M1, M2 = 0, 1
LAYERS  = ("m1", "m2")

# How far another net's shape must stay from a node that holds a wire, a
# via 1, a contact pad or a via 2, along x and y
WIRE, VIA, PAD, VIA2 = range(4)
CLEAR = ((HALF + SPACE,) * 2, (VIA_PAD + SPACE,) * 2,
         (MCON_PAD[0] + SPACE, MCON_PAD[1] + SPACE), (VIA2_PAD + SPACE,) * 2)


def units(value):
    return int(round(value * SCALE))


def microns(value):
    return round(value / SCALE, 3)


Rect = namedtuple("Rect", "layer x0 y0 x1 y1 net")


def box(layer, x, y, half_x, half_y, net):
    return Rect(layer, x - half_x, y - half_y, x + half_x, y + half_y, net)


def gap(a, b):
    """Chebyshev distance between two rectangles, negative when they overlap."""
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


# =============================================================================
# Placement
# =============================================================================

Place = namedtuple("Place", "role cell x row mirror")

# First-level ORs are mirrored left to right, so that their inputs A to D,
# and so the RSEL bits, run from left to right like the pins at the top
MIRRORED = ("first",)


def placement(design):
    """Every kit cell with its x, row and mirroring, and the leaf's width and height (um)."""
    rows = periphery.enable_rows(design)
    width = periphery.enable_width(design)
    places = []
    for row, (entries, _) in enumerate(rows):
        for role, cell, x in entries:
            name = role if role != "tap" else f"tap{row}"
            places.append(Place(name, cell, x, row, role.startswith(MIRRORED)))
    return places, width, 2 * periphery.ROW


def orientation(place):
    """Magic's transform of a placed cell and the corner its origin lands on (um)."""
    width = periphery.cell_width(place.cell)
    x = place.x + width if place.mirror else place.x
    y = 2 * periphery.ROW if place.row else 0.0
    transform = {(0, False): "", (0, True): "h", (1, False): "v", (1, True): "180"}
    return transform[(place.row, place.mirror)], periphery.r(x), y


def _pin_rects(place, pin):
    """A placed cell's pin shapes in the leaf's coordinates (um)."""
    _, rects = kit_pins(place.cell)[pin]
    height = 2 * periphery.ROW
    width = periphery.cell_width(place.cell)
    placed = []
    for x0, y0, x1, y1 in rects:
        if place.row:
            y0, y1 = height - y1, height - y0
        if place.mirror:
            x0, x1 = width - x1, width - x0
        placed.append((place.x + x0, y0, place.x + x1, y1))
    return placed


# =============================================================================
# Terminals
# =============================================================================

Pad = namedtuple("Pad", "net x y")


def _pad_rect(pad):
    return box(M1, pad.x, pad.y, MCON_PAD[0], MCON_PAD[1], pad.net)


def _row_band(row):
    """Lowest and highest edge of a contact pad in a row, clear of both rails."""
    rail = units(periphery.RAIL_HALF) + SPACE
    low = units(row * periphery.ROW)
    return low + rail, low + units(periphery.ROW) - rail


def _pin_candidates(place, pin, net, width):
    """Contact places on one pin: the middle of each shape and regular grid points."""
    bottom, top = _row_band(place.row)
    found = []
    for rect in _pin_rects(place, pin):
        x0, y0, x1, y1 = (units(value) for value in rect)
        low_x = max(x0 + CUT, MCON_PAD[0])
        high_x = min(x1 - CUT, width - MCON_PAD[0] - SPACE)
        low_y, high_y = max(y0 + CUT, bottom + MCON_PAD[1]), min(y1 - CUT, top - MCON_PAD[1])
        if low_x > high_x or low_y > high_y:
            continue
        middle = ((low_x + high_x) // 4 * 2, (low_y + high_y) // 4 * 2)
        xs = {middle[0]} | {x for x in range(HALF, high_x + 1, PITCH) if x >= low_x}
        ys = {middle[1]} | {y for y in range(0, high_y + 1, PITCH) if y >= low_y}
        found += [Pad(net, x, y) for x in xs for y in ys]
    if not found:
        raise DesignError(f"{place.role} pin {pin}: no room for a contact")
    return sorted(set(found))


def _terminals(places, nets, width, height, rsel_x, top):
    """Each net's terminals, its source first: pins, the top pins, straps and rails."""
    pins = {}
    for place in places:
        if place.cell == periphery.TAP:
            continue
        cell, pinmap = nets[place.role]
        output = output_of(cell)
        for pin, net in pinmap.items():
            candidates = ("pin", _pin_candidates(place, pin, net, width))
            pins.setdefault(net, []).insert(0 if pin == output else len(pins.get(net, [])),
                                            candidates)
    strap_y = {net: units(value) for net, value in periphery.STRAP_Y.items()}
    terminals = {}
    for net, net_pins in pins.items():
        if net == GROUND:
            terminals[net] = [("rail",)] + net_pins
        elif net.startswith("RSEL["):
            bit = int(net[len("RSEL["):-1])
            terminals[net] = net_pins + [("node", M2, rsel_x[bit], top)]
        elif net in strap_y:
            terminals[net] = net_pins + [("strap", strap_y[net])]
        else:
            terminals[net] = net_pins
    return terminals, strap_y


# =============================================================================
# Routing grid
# =============================================================================

class Grid:
    """Routing nodes on metal 1 and 2, and which nets come too close to each node."""

    def __init__(self, width, height, extra_x, extra_y):
        self.width, self.height = width, height
        right = width - HALF - SPACE
        xs = set(range(HALF, right + 1, PITCH)) | {x for x in extra_x if HALF <= x <= right}
        ys = set(range(0, height + 1, PITCH)) | {y for y in extra_y if 0 <= y <= height}
        self.columns, self.rows = sorted(xs), sorted(ys)
        self.xs, self.ys = numpy.array(self.columns), numpy.array(self.rows)
        self.nx, self.ny = len(self.columns), len(self.rows)
        self.x_index = {x: index for index, x in enumerate(self.columns)}
        self.y_index = {y: index for index, y in enumerate(self.rows)}
        self.shape = (4, 2, self.nx, self.ny)

        # metal 2 stays 0.14 um inside the edges, vias keep both pads inside
        self.domain = numpy.ones((2, self.nx, self.ny), bool)
        self.domain[M2][:, (self.ys > height - HALF - SPACE) | (self.ys < HALF)] = False
        self.via_domain = numpy.ones((self.nx, self.ny), bool)
        self.via_domain[(self.xs < VIA_PAD) | (self.xs > width - VIA_PAD - SPACE), :] = False
        self.via_domain[:, (self.ys < VIA_PAD) | (self.ys > height - VIA_PAD - SPACE)] = False

        self.fixed = {}
        self.fixed_count = numpy.zeros(self.shape, numpy.int16)
        self.placed = {}
        self.placed_count = numpy.zeros(self.shape, numpy.int16)
        self.history = numpy.zeros((2, self.nx, self.ny))

    def masks(self, rects):
        """For each kind of object, the nodes where another net's would come too close."""
        mask = numpy.zeros(self.shape, bool)
        for rect in rects:
            for kind, (grow_x, grow_y) in enumerate(CLEAR):
                i0 = int(numpy.searchsorted(self.xs, rect.x0 - grow_x, side="right"))
                i1 = int(numpy.searchsorted(self.xs, rect.x1 + grow_x, side="left"))
                j0 = int(numpy.searchsorted(self.ys, rect.y0 - grow_y, side="right"))
                j1 = int(numpy.searchsorted(self.ys, rect.y1 + grow_y, side="left"))
                mask[kind, rect.layer, i0:i1, j0:j1] = True
        return mask

    def set_fixed(self, rects):
        for net in sorted({rect.net for rect in rects}):
            mask = self.masks([rect for rect in rects if rect.net == net])
            self.fixed[net] = mask
            self.fixed_count += mask

    def place(self, net, rects):
        mask = self.masks(rects)
        self.placed[net] = mask
        self.placed_count += mask

    def lift(self, net):
        if net in self.placed:
            self.placed_count -= self.placed.pop(net)

    def others(self, net):
        """Blocking counts of the fixed shapes and of the routes of every other net."""
        hard = self.fixed_count - self.fixed[net] if net in self.fixed else self.fixed_count
        soft = self.placed_count - self.placed[net] if net in self.placed else self.placed_count
        return hard, soft

    def node(self, layer, x, y):
        return (layer * self.nx + self.x_index[x]) * self.ny + self.y_index[y]

    def where(self, node):
        layer, rest = divmod(node, self.nx * self.ny)
        ix, iy = divmod(rest, self.ny)
        return layer, ix, iy

    def point(self, node):
        layer, ix, iy = self.where(node)
        return layer, self.columns[ix], self.rows[iy]


# =============================================================================
# Search
# =============================================================================

# Directions +x, -x, +y, -y; a start has none, and a via may not follow a via
STEPS    = ((1, 0), (-1, 0), (0, 1), (0, -1))
OPPOSITE = (1, 0, 3, 2, None, None)
NONE     = 4
AFTER_VIA = 5


class Costs:
    """One net's view of the grid: which nodes it may use and what each costs."""

    def __init__(self, grid, net, pressure):
        hard, soft = grid.others(net)
        if pressure is None:
            # no collision allowed: other routes block like fixed shapes
            hard, soft, pressure = hard + soft, numpy.zeros_like(soft), 0.0
        wire_ok = (hard[WIRE] == 0) & grid.domain
        via_ok = (hard[VIA, M1] == 0) & (hard[VIA, M2] == 0) & grid.via_domain \
            & wire_ok[M1] & wire_ok[M2]
        self.wire_ok = wire_ok.ravel().tolist()
        self.wire_cost = ((1.0 + grid.history) * (1.0 + pressure * soft[WIRE])).ravel().tolist()
        self.via_ok = via_ok.ravel().tolist()
        self.via_cost = ((1.0 + grid.history[M1] + grid.history[M2])
                         * (1.0 + pressure * (soft[VIA, M1] + soft[VIA, M2]))).ravel().tolist()
        self.pad_ok = ((hard[PAD, M1] == 0) & wire_ok[M1]).ravel().tolist()
        self.pad_cost = (pressure * soft[PAD, M1]).ravel().tolist()
        self.via2_ok = ((hard[VIA2, M2] == 0) & wire_ok[M2]).ravel().tolist()
        self.via2_cost = (pressure * soft[VIA2, M2]).ravel().tolist()


def _factor(layer, direction):
    return 1.0 if (direction < 2) == (layer == M1) else WRONG_WAY


def search(grid, costs, starts, ends):
    """Cheapest trail from start states to an end node; None when there is none."""
    if not ends or not starts:
        return None
    columns, rows, nx, ny = grid.columns, grid.rows, grid.nx, grid.ny
    plane = nx * ny
    points = [grid.point(node) for node in ends]
    x_low, x_high = min(p[1] for p in points), max(p[1] for p in points)
    y_low, y_high = min(p[2] for p in points), max(p[2] for p in points)
    layers = {p[0] for p in points}

    def estimate(node):
        layer, rest = divmod(node, plane)
        ix, iy = divmod(rest, ny)
        x, y = columns[ix], rows[iy]
        distance = max(x_low - x, 0, x - x_high) + max(y_low - y, 0, y - y_high)
        return distance + (0 if layer in layers else VIA_COST)

    heap, best, parent, count = [], {}, {}, 0
    for node, cost, trail in starts:
        key = (node, NONE)
        if cost < best.get(key, math.inf):
            best[key] = cost
            parent[key] = (None, trail)
            heapq.heappush(heap, (cost + estimate(node), count, cost, key))
            count += 1

    wire_ok, wire_cost = costs.wire_ok, costs.wire_cost
    while heap:
        _, _, cost, key = heapq.heappop(heap)
        if cost > best[key]:
            continue
        node, direction = key
        if node in ends:
            return _trace(parent, key) + ends[node][0]
        layer, rest = divmod(node, plane)
        ix, iy = divmod(rest, ny)
        moves = []
        back = OPPOSITE[direction]
        for turn in range(4):
            if turn == back:
                continue
            dx, dy = STEPS[turn]
            jx, jy = ix + dx, iy + dy
            if not (0 <= jx < nx and 0 <= jy < ny):
                continue
            following = (layer * nx + jx) * ny + jy
            if not wire_ok[following]:
                continue
            step = columns[jx] - columns[ix] + rows[jy] - rows[iy]
            extra = abs(step) * _factor(layer, turn) * wire_cost[following]
            if direction < NONE and turn != direction:
                extra += BEND_COST
            moves.append(((following, turn), extra, following))
        if direction != AFTER_VIA and costs.via_ok[rest]:
            other = (1 - layer) * plane + rest
            moves.append(((other, AFTER_VIA), VIA_COST * costs.via_cost[rest], ("via", other)))
        for next_key, extra, item in moves:
            total = cost + extra
            if total < best.get(next_key, math.inf):
                best[next_key] = total
                parent[next_key] = (key, [item])
                heapq.heappush(heap, (total + estimate(next_key[0]), count, total, next_key))
                count += 1
    return None


def _trace(parent, key):
    parts = []
    while key is not None:
        key, part = parent[key]
        parts.append(part)
    return [item for part in reversed(parts) for item in part]


# =============================================================================
# Router
# =============================================================================

Route = namedtuple("Route", "rects vias via2s pads points")


def _pin_starts(grid, costs, candidates):
    starts = []
    for pad in candidates:
        node = grid.node(M1, pad.x, pad.y)
        if costs.pad_ok[node]:
            starts.append((node, costs.pad_cost[node] * VIA_COST, [("pad", pad), node]))
    return starts


def _pin_ends(grid, costs, candidates, ends):
    for pad in candidates:
        node = grid.node(M1, pad.x, pad.y)
        if costs.pad_ok[node]:
            ends[node] = ([("pad", pad)], 0.0)


def _shapes(grid, trail, net):
    """Rectangles, vias, via-2 places, pads and nodes of one trail."""
    rects, vias, via2s, pads, points, run = [], [], [], [], [], []

    def close():
        if run:
            xs = [x for _, x, _ in run]
            ys = [y for _, _, y in run]
            rects.append(Rect(run[0][0], min(xs) - HALF, min(ys) - HALF,
                              max(xs) + HALF, max(ys) + HALF, net))

    for item in trail:
        if isinstance(item, tuple):
            kind, thing = item
            if kind == "pad":
                pads.append(thing)
                rects.append(_pad_rect(thing))
                continue
            _, x, y = grid.point(thing)
            if kind == "via":
                vias.append((x, y))
                rects += [box(layer, x, y, VIA_PAD, VIA_PAD, net) for layer in (M1, M2)]
            else:
                via2s.append((x, y))
                rects.append(box(M2, x, y, VIA2_PAD, VIA2_PAD, net))
            continue
        point = grid.point(item)
        points.append(item)
        if run and point[0] != run[-1][0]:
            close()
            run = []
        elif len(run) >= 2 and not (run[0][1] == run[-1][1] == point[1]
                                    or run[0][2] == run[-1][2] == point[2]):
            close()
            run = [run[-1]]
        run.append(point)
    close()
    return rects, vias, via2s, pads, points


class Router:
    """Negotiated routing: nets that collide are routed again at rising cost."""

    def __init__(self, grid, terminals, fixed):
        self.grid, self.terminals, self.fixed = grid, terminals, fixed
        self.routes = {}
        self.colliding = {}
        self.via2_room = {}

    def _strap_ends(self, costs, strap_y, ends):
        """Via-2 places on a strap's centre line, clear of fixed metal 2."""
        grid = self.grid
        iy = grid.y_index[strap_y]
        for ix, x in enumerate(grid.columns):
            if x > grid.width - VIA2_PAD - SPACE or x < VIA2_PAD:
                continue
            node = (M2 * grid.nx + ix) * grid.ny + iy
            if costs.via2_ok[ix * grid.ny + iy]:
                ends[node] = ([("via2", node)], costs.via2_cost[ix * grid.ny + iy] * VIA_COST)

    def _rail_ends(self, costs, ends):
        grid = self.grid
        margin = units(0.3)
        for y in (0, grid.height):
            for x in grid.columns:
                if margin <= x <= grid.width - margin:
                    node = grid.node(M1, x, y)
                    if costs.wire_ok[node]:
                        ends[node] = ([], 0.0)

    def route_net(self, name, pressure):
        grid = self.grid
        costs = Costs(grid, name, pressure)
        terminals = self.terminals[name]
        trails = []
        if terminals[0][0] == "rail":
            for terminal in terminals[1:]:
                ends = {}
                self._rail_ends(costs, ends)
                trails.append(search(grid, costs, _pin_starts(grid, costs, terminal[1]), ends))
        else:
            ends = {}
            kind = terminals[1][0]
            if kind == "pin":
                _pin_ends(grid, costs, terminals[1][1], ends)
            elif kind == "node":
                _, layer, x, y = terminals[1]
                node = grid.node(layer, x, y)
                if costs.wire_ok[node]:
                    ends[node] = ([], 0.0)
            else:
                self._strap_ends(costs, terminals[1][1], ends)
            trails.append(search(grid, costs, _pin_starts(grid, costs, terminals[0][1]), ends))
            for terminal in terminals[2:]:
                if trails[-1] is None:
                    break
                ends = {node: ([], 0.0) for trail in trails
                        for node in trail if not isinstance(node, tuple)}
                trails.append(search(grid, costs, _pin_starts(grid, costs, terminal[1]), ends))
        if any(trail is None for trail in trails):
            if pressure is None:
                return None
            raise DesignError(f"the enable corner does not route: no path for {name}")
        route = Route([], [], [], [], [])
        for trail in trails:
            for field, part in zip(route, _shapes(grid, trail, name)):
                field += part
        self.routes[name] = route
        return route.rects

    def collisions(self):
        grid = self.grid
        found = {}
        for name, route in self.routes.items():
            _, soft = grid.others(name)
            hits = numpy.zeros((2, grid.nx, grid.ny), bool)
            for node in route.points:
                layer, ix, iy = grid.where(node)
                if soft[WIRE, layer, ix, iy]:
                    hits[layer, ix, iy] = True
            for x, y in route.vias:
                ix, iy = grid.x_index[x], grid.y_index[y]
                if soft[VIA, M1, ix, iy] or soft[VIA, M2, ix, iy]:
                    hits[:, ix, iy] = True
            for pad in route.pads:
                ix, iy = grid.x_index[pad.x], grid.y_index[pad.y]
                if soft[PAD, M1, ix, iy]:
                    hits[M1, ix, iy] = True
            for x, y in route.via2s:
                ix, iy = grid.x_index[x], grid.y_index[y]
                if soft[VIA2, M2, ix, iy]:
                    hits[M2, ix, iy] = True
            if hits.any():
                found[name] = hits
        return found

    def settle(self, names):
        """Route the colliding nets again one by one around all others, in a few orders."""
        kept = {name: (self.routes[name], self.grid.placed[name]) for name in names}
        for order in itertools.islice(itertools.permutations(sorted(names)), ENDGAME):
            for name in names:
                self.grid.lift(name)
            done = True
            for name in order:
                rects = self.route_net(name, None)
                if rects is None:
                    done = False
                    break
                self.grid.place(name, rects)
            if done and not self.collisions():
                return True
        for name, (route, mask) in kept.items():
            self.grid.lift(name)
            self.routes[name] = route
            self.grid.placed[name] = mask
            self.grid.placed_count += mask
        return False

    def run(self, order, schedule, rounds=ROUNDS):
        _, pressure, growth, history = schedule
        for attempt in range(rounds):
            for name in order:
                self.grid.lift(name)
                self.grid.place(name, self.route_net(name, pressure))
            self.colliding = self.collisions()
            if not self.colliding:
                return attempt + 1
            if len(self.colliding) <= ENDGAME_NETS and self.settle(list(self.colliding)):
                self.colliding = {}
                return attempt + 1
            for hits in self.colliding.values():
                self.grid.history += history * hits
            pressure *= growth
        raise DesignError("the enable corner does not route: "
                          f"{', '.join(sorted(self.colliding))} still collide")


# =============================================================================
# Notches and spacing
# =============================================================================

def _window(mask, low, high, axis):
    """Set pixels from -low to +high of each pixel along axis, and that window's length."""
    counts = numpy.cumsum(mask, axis=axis, dtype=numpy.int32)
    counts = numpy.concatenate([numpy.zeros_like(counts.take([0], axis=axis)), counts], axis=axis)
    index = numpy.arange(mask.shape[axis])
    top = numpy.minimum(index + high + 1, mask.shape[axis])
    bottom = numpy.maximum(index - low, 0)
    return counts.take(top, axis=axis) - counts.take(bottom, axis=axis), top - bottom


def _grow(mask, low, high, axis):
    """Binary dilation: a pixel is set when any pixel from -low to +high of it is."""
    return _window(mask, low, high, axis)[0] > 0


def _shrink(mask, low, high, axis):
    """Binary erosion: a pixel stays when every pixel from -low to +high of it is set."""
    sums, length = _window(mask, low, high, axis)
    span = low + high + 1
    shape = [1, 1]
    shape[axis] = mask.shape[axis]
    return (sums == span) & (length == span).reshape(shape)


def _raster(rects, margin):
    x0 = min(rect.x0 for rect in rects) - margin
    y0 = min(rect.y0 for rect in rects) - margin
    x1 = max(rect.x1 for rect in rects) + margin
    y1 = max(rect.y1 for rect in rects) + margin
    mask = numpy.zeros((x1 - x0, y1 - y0), bool)
    for rect in rects:
        mask[rect.x0 - x0:rect.x1 - x0, rect.y0 - y0:rect.y1 - y0] = True
    return mask, x0, y0


def _rectangles(mask, x0, y0, layer, net):
    """A pixel mask as rectangles: runs along y, merged across equal neighbouring columns."""
    rects, open_runs = [], {}
    for i in range(mask.shape[0] + 1):
        runs = set()
        if i < mask.shape[0]:
            column = numpy.concatenate([[False], mask[i], [False]])
            edges = numpy.flatnonzero(column[1:] != column[:-1])
            runs = {(int(edges[k]), int(edges[k + 1])) for k in range(0, len(edges), 2)}
        for run in list(open_runs):
            if run not in runs:
                start = open_runs.pop(run)
                rects.append(Rect(layer, x0 + start, y0 + run[0], x0 + i, y0 + run[1], net))
        for run in runs:
            open_runs.setdefault(run, i)
    return rects


def _fills(rects):
    """Metal that closes every gap narrower than the spacing within one net."""
    fills = []
    for layer in (M1, M2):
        for net in sorted({rect.net for rect in rects if rect.layer == layer}):
            shapes = [rect for rect in rects if rect.layer == layer and rect.net == net]
            mask, x0, y0 = _raster(shapes, SPACE)
            # closing by a square one pixel narrower than the spacing, so
            # that gaps of exactly the spacing stay open
            closed = mask
            for axis in (0, 1):
                closed = _grow(closed, SPACE // 2 - 1, SPACE // 2, axis)
            for axis in (0, 1):
                closed = _shrink(closed, SPACE // 2, SPACE // 2 - 1, axis)
            fills += _rectangles(closed & ~mask, x0, y0, layer, net)
    return fills


def _check_width(rects):
    """Every part of a net's metal lies in a square of the minimum width inside it."""
    for layer in (M1, M2):
        for net in sorted({rect.net for rect in rects if rect.layer == layer}):
            shapes = [rect for rect in rects if rect.layer == layer and rect.net == net]
            mask, x0, y0 = _raster(shapes, SPACE)
            # opening by a square of the minimum width: erode, then dilate
            opened = mask
            for axis in (0, 1):
                opened = _shrink(opened, 0, 2 * HALF - 1, axis)
            for axis in (0, 1):
                opened = _grow(opened, 2 * HALF - 1, 0, axis)
            thin = mask & ~opened
            if thin.any():
                i, j = (int(value[0]) for value in numpy.nonzero(thin))
                raise DesignError(f"the enable corner's {LAYERS[layer]} of {net} is narrower "
                                  f"than {microns(2 * HALF)} um near "
                                  f"({microns(x0 + i)}, {microns(y0 + j)})")


def _check_spacing(rects):
    """Shapes of different nets keep the spacing on metal 1 and 2."""
    for layer in (M1, M2):
        shapes = sorted((rect for rect in rects if rect.layer == layer), key=lambda r: r.x0)
        for index, rect in enumerate(shapes):
            for other in shapes[index + 1:]:
                if other.x0 - rect.x1 >= SPACE:
                    break
                if rect.net != other.net and gap(rect, other) < SPACE:
                    raise DesignError(
                        f"the enable corner's {LAYERS[layer]} shapes of {rect.net} and "
                        f"{other.net} are {microns(max(gap(rect, other), 0))} um apart near "
                        f"({microns(rect.x0)}, {microns(rect.y0)})")


# =============================================================================
# Plan
# =============================================================================

Plan = namedtuple("Plan", "width height places rects mcons vias via2s pins rsel pitch rounds")


def rsel_places(design, width):
    """Centres of the RSEL pins over the channel, in index order from the left (units).

    Lines at the minimum pitch can only drop to metal 1 once a neighbour has
    left, so the pins come in one group for each first-level OR with a gap
    between groups that a via pad fits into; every group then sheds its
    lines from both ends.  The leftmost line's via pad needs the same room
    between the leaf's edge and its neighbour.  Where the groups would
    reach past the channel left of the driver column, the pins go at the
    minimum pitch throughout, which is harder to route.
    """
    count = design["words"]
    group = len(inputs_of(periphery.FIRST_OR))
    pitch = 2 * HALF + SPACE
    reach = VIA_PAD + SPACE + HALF
    between = 2 * reach - pitch
    first = VIA_PAD + reach - pitch
    places = [first + bit * pitch + (bit // group) * (between - pitch) for bit in range(count)]

    # a narrow corner's channel may only take the pins at the plain pitch
    _, driver = periphery.wldrv_rows(design)
    if places[-1] + HALF > units(width - driver):
        places = [first + bit * pitch for bit in range(count)]
    if places[-1] + reach > units(width):
        raise DesignError(f"{count} RSEL pins need {microns(places[-1] + HALF)} um "
                          f"of the corner's {width:.2f} um top edge")
    return places, pitch


def rsel_span(design, width):
    """How far the RSEL pins reach along the top edge, and the channel left of the driver column (um)."""
    places, _ = rsel_places(design, width)
    _, driver = periphery.wldrv_rows(design)
    return microns(places[-1] + HALF), round(width - driver, 3)


def _supplies(width, height, ground_x):
    """Rails over the full width, and the metal-2 strap that joins the ground rails."""
    rail = units(periphery.RAIL_HALF)
    middle = units(periphery.ROW)
    rects = [Rect(M1, 0, -rail, width, rail, GROUND),
             Rect(M1, 0, middle - rail, width, middle + rail, POWER),
             Rect(M1, 0, height - rail, width, height + rail, GROUND),
             Rect(M2, ground_x - HALF, 0, ground_x + HALF, height, GROUND)]
    vias = [(ground_x, VIA_PAD), (ground_x, height - VIA_PAD)]
    for x, y in vias:
        rects += [box(layer, x, y, VIA_PAD, VIA_PAD, GROUND) for layer in (M1, M2)]
    return rects, vias


def plan(design, rounds=ROUNDS):
    """Cells, painted shapes, cuts and pins of the corner."""
    places, width_um, height_um = placement(design)
    nets = connections(design)
    width, height = units(width_um), units(height_um)

    # ground strap in the last column, over a tap or the empty end of a row
    ground_x = width - VIA_PAD - SPACE
    fixed, strap_vias = _supplies(width, height, ground_x)
    rsel_x, pitch = rsel_places(design, width_um)
    top = height - HALF - SPACE
    for bit, x in enumerate(rsel_x):
        fixed.append(Rect(M2, x - HALF, top - HALF, x + HALF, height, f"RSEL[{bit}]"))
    terminals, strap_y = _terminals(places, nets, width, height, rsel_x, top)

    pads = [pad for net in terminals.values() for terminal in net if terminal[0] == "pin"
            for pad in terminal[1]]
    extra_x = [pad.x for pad in pads] + [ground_x] \
        + [x + offset for x in rsel_x for offset in (-18, 0, 18)]
    extra_y = [pad.y for pad in pads] + list(strap_y.values()) \
        + [0, units(periphery.ROW), height, top]
    failures = []
    for schedule in SCHEDULES:
        grid = Grid(width, height, extra_x, extra_y)
        grid.set_fixed(fixed)
        router = Router(grid, terminals, fixed)
        rsel_first = schedule[0] == "rsel"
        order = sorted(terminals, key=lambda net: (net.startswith("RSEL") != rsel_first,
                                                   net == GROUND, net))
        try:
            count = router.run(order, schedule, rounds)
            break
        except DesignError as error:
            failures.append(str(error))
    else:
        raise DesignError(failures[-1])

    routed = [rect for route in router.routes.values() for rect in route.rects]
    routed += _fills(fixed + routed)
    _check_spacing(fixed + routed)
    _check_width(fixed + routed)

    rects = [(LAYERS[rect.layer], rect) for rect in fixed + routed]
    via2s = [(x, y) for route in router.routes.values() for x, y in route.via2s]
    strap = units(periphery.STRAP_HALF)
    for route in router.routes.values():
        for x, y in route.via2s:
            rects.append(("m3", box(None, x, y, M3_PAD, M3_PAD, None)))
            rects.append(("m3", Rect(None, x - M3_PAD, y - strap, width, y + strap, None)))
    rects += [("nwell", rect) for rect in _well_fill(design, width)]

    pins = [(f"RSEL[{bit}]", "m2", Rect(None, x - HALF, height - 2 * HALF, x + HALF, height, None))
            for bit, x in enumerate(rsel_x)]
    for net, y in strap_y.items():
        pins.append((net, "m3", Rect(None, width - 2 * strap, y - strap, width, y + strap, None)))
    rail = units(periphery.RAIL_HALF)
    middle = units(periphery.ROW)
    pins.append((POWER, "m1", Rect(None, 0, middle - rail, 2 * rail, middle + rail, None)))
    pins.append((GROUND, "m1", Rect(None, 0, -rail, 2 * rail, rail, None)))

    mcons = [(pad.x, pad.y) for route in router.routes.values() for pad in route.pads]
    vias = strap_vias + [via for route in router.routes.values() for via in route.vias]
    return Plan(width_um, height_um, places, rects, mcons, vias, via2s, pins,
                [microns(x) for x in rsel_x], microns(pitch), count)


def _well_fill(design, width):
    """N-well over the empty end of the shorter row, so that the well meets the next leaf."""
    fills = []
    side = units(periphery.WELL_SIDE)
    for row, (_, row_width) in enumerate(periphery.enable_rows(design)):
        row_width = units(row_width)
        if row_width >= width:
            continue
        low, high = units(WELL[0]), units(WELL[1])
        if row:
            low, high = units(2 * periphery.ROW) - high, units(2 * periphery.ROW) - low
        fills.append(Rect(None, row_width, low, width + side, high, None))
    return fills


# =============================================================================
# Generator parameters
# =============================================================================

_PLANS = {}


def cached_plan(design):
    """The plan of a design, routed once per process."""
    key = repr(sorted((name, repr(value)) for name, value in design.items()
                      if name in ("words", "bits", "rbl_split", "periphery")))
    if key not in _PLANS:
        _PLANS[key] = plan(design)
    return _PLANS[key]


def _numbers(*values):
    return " ".join(f"{value:.3f}" for value in values)


def tcl(design):
    result = cached_plan(design)
    lines = [f"set enable(width) {result.width:.3f}",
             f"set enable(height) {result.height:.3f}"]
    cells = []
    for place in result.places:
        transform, x, y = orientation(place)
        cells.append(f"{{{place.role} {place.cell} {{{transform}}} {_numbers(x, y)}}}")
    lines.append(f"set enable(cells) {{{' '.join(cells)}}}")
    paint = [f"{{{layer} {_numbers(*(microns(v) for v in rect[1:5]))}}}"
             for layer, rect in result.rects]
    lines.append(f"set enable(paint) {{{' '.join(paint)}}}")
    for key, points in (("mcon", result.mcons), ("via1", result.vias), ("via2", result.via2s)):
        entries = [f"{{{_numbers(microns(x), microns(y))}}}" for x, y in points]
        lines.append(f"set enable({key}) {{{' '.join(entries)}}}")
    pins = [f"{{{{{name}}} {layer} {_numbers(*(microns(v) for v in rect[1:5]))}}}"
            for name, layer, rect in result.pins]
    lines.append(f"set enable(pins) {{{' '.join(pins)}}}")
    return lines
