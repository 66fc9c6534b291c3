# =============================================================================
# tile.py  pair tile placement and area model
# =============================================================================

import math

from gosport.errors import DesignError

# -----------------------------------------------------------------------------
# Rules (nm)
# -----------------------------------------------------------------------------

GRID          = 5
HEIGHT        = 5440      # two sc_hd rows
TAP           = 260       # tap strip, centred on the tile edge and middle
TAP_SPACE     = 270       # diffusion to tap, and diffusion to diffusion
IMPLANT       = 125       # select implant past a tap
EDGE          = 280       # end contact centre to the tile side
BREAK         = 560       # contact centre to contact centre across a break
POLY_TO_NDIFF = 275       # n diffusion to the lower pad centre
POLY_TO_PDIFF = 320       # upper pad centre to p diffusion
LEVELS        = 450       # lower to upper pad centre
CONTACT_GAP   = 140       # contact centre to gate edge
CELL_GAP      = 265       # the same next to a storage node's local interconnect
POLY_SPACE    = 210
PAD           = 270       # poly pad across the gate
DIFF_END      = 145       # contact centre to diffusion end
WELL_PDIFF    = 180

MAX_FINGERS   = 4
WORDS         = 16
BITS          = 16

# Fold groups: devices whose fingers are drawn together
ANDNOR_N = ("g5", "g6", "g7", "g8")
ANDNOR_P = ("g1", "g2", "g3", "g4")
READ_N   = ("n1", "n2", "n3", "n4")
GROUPS   = {"andnor_n": ANDNOR_N, "andnor_p": ANDNOR_P, "read_n": READ_N,
            "p1": ("p1",)}

# Logic n nodes with a contact, and its li pad: 1 along y, 2 along x to keep
# clear of a gate pad at the lower level
N_CONTACTS = {"x": 1, "GND": 2, "RBL": 2}

# Devices of each logic gate kind, by row, n then p
LOGIC = {
    ("q", 0): ("g5", "g1"), ("rwl_a", 0): ("g6", "g2"),
    ("x", 0): ("n2", "p1"), ("rwl_r", 0): ("n1", None),
    ("q", 1): ("g7", "g3"), ("rwl_a", 1): ("g8", "g4"),
    ("x", 1): ("n4", "p1"), ("rwl_r", 1): ("n3", None),
}


def nm(value):
    return int(round(value * 1000))


def um(value):
    return value / 1000


def up(value):
    return int(math.ceil(value / GRID - 1e-9)) * GRID


# =============================================================================
# Finger plan
# =============================================================================

def fingers(design):
    devices = design["devices"]
    return {group: devices[names[0]].get("fingers", 1)
            for group, names in GROUPS.items()}


def _p1_rows(plan):
    """p1 fingers in word 0's and word 1's rows, or None when they can't fit.

    p1 shares each read stack's x gate, so a row holds at most one p1 finger
    a stack.  Word 1's p network ends on x where word 0's ends on VPWR, so
    when the network covers every AND-NOR stack word 1 can't use the read
    stack next to it.
    """
    read = plan["read_n"]
    row0 = min(plan["p1"], read)
    row1 = plan["p1"] - row0
    free = read - (1 if plan["andnor_p"] == plan["andnor_n"] else 0)
    if row1 > free:
        return None
    return row0, row1


def check(design):
    """Refuse a design whose finger plan the tile can't draw."""
    place(design)


def _check_plan(plan):
    if plan["andnor_p"] > plan["andnor_n"]:
        raise DesignError(f"g1 to g4 in {_count(plan['andnor_p'], 'finger')} need as "
                          f"many AND-NOR n stacks, but g5 to g8 have {plan['andnor_n']}")
    if _p1_rows(plan) is None:
        largest = _largest_p1(plan)
        raise DesignError(f"p1 in {plan['p1']} fingers does not fit over "
                          f"{_count(plan['read_n'], 'read stack')} a word, "
                          f"which hold {_count(largest, 'finger')} at most")


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _largest_p1(plan):
    count = 0
    while _p1_rows(dict(plan, p1=count + 1)) is not None:
        count += 1
    return count


# =============================================================================
# Placement
# =============================================================================

class Tile:
    """Every position the generator draws at, in nm from the lower left."""

    def __init__(self):
        self.levels = {}
        self.storage = {}           # contact centres and gate left edges
        self.storage_lengths = {}
        self.nodes = []             # logic nodes, left to right
        self.gates = []             # logic gates between them
        self.width = 0
        self.height = HEIGHT
        self.well_overhang = 0


def _length(design, *names):
    """Column length: the longest gate, rounded up so that its centre is on grid."""
    longest = max(nm(design["devices"][name]["l"]) for name in names)
    return -(-longest // (2 * GRID)) * 2 * GRID


def _finger(design, name):
    device = design["devices"][name]
    return nm(device["w"]) // device.get("fingers", 1)


def _rows(design):
    tile = design.get("tile", {})
    return nm(tile.get("nfet_row", 0.42)), nm(tile.get("pfet_row", 0.42))


def levels(design):
    row_n, row_p = _rows(design)
    n0 = TAP // 2 + TAP_SPACE
    ptop = HEIGHT // 2 - TAP // 2 - TAP_SPACE
    n1 = n0 + row_n
    p0 = ptop - row_p
    a = n1 + POLY_TO_NDIFF
    b = p0 - POLY_TO_PDIFF
    if b - a < LEVELS:
        need = 2 * (n0 + row_n + POLY_TO_NDIFF + LEVELS + POLY_TO_PDIFF + row_p
                    + TAP // 2 + TAP_SPACE)
        raise DesignError(f"rows of {um(row_n)} and {um(row_p)} um need a tile "
                          f"{um(need):.3f} um tall, past two sc_hd rows "
                          f"({um(HEIGHT)} um)")
    return {"n0": n0, "n1": n1, "nc": n0 + 210, "a": a, "b": b, "p0": p0,
            "ptop": ptop, "pc": ptop - 210, "mid": HEIGHT // 2}


def _gap(left, right, contacted):
    """Gate edge to gate edge across one diffusion node."""
    pads = (max(PAD, left) + max(PAD, right)) / 2 + POLY_SPACE - (left + right) / 2
    gates = 2 * CONTACT_GAP if contacted else POLY_SPACE
    return up(max(pads, gates))


def _storage(design):
    """Storage columns: contact centres and gate left edges."""
    lengths = {"s1": _length(design, "wa0", "wa1"),
               "s2": _length(design, "pd0", "pu0", "pd2", "pu2"),
               "s3": _length(design, "pd1", "pu1", "pd3", "pu3"),
               "s4": _length(design, "wa0b", "wa1b")}
    col = {"sc0": EDGE}
    col["s1"] = col["sc0"] + CONTACT_GAP
    col["sc1"] = col["s1"] + lengths["s1"] + CELL_GAP
    col["s2"] = col["sc1"] + CELL_GAP
    gap = _gap(lengths["s2"], lengths["s3"], True)
    col["sc2"] = col["s2"] + lengths["s2"] + (gap // 2) // GRID * GRID
    col["s3"] = col["s2"] + lengths["s2"] + gap
    col["sc3"] = col["s3"] + lengths["s3"] + CELL_GAP
    col["s4"] = col["sc3"] + CELL_GAP
    col["sc4"] = col["s4"] + lengths["s4"] + CONTACT_GAP
    return col, lengths


def _sequence(plan):
    """Logic nodes and gates from left to right.

    AND-NOR stacks alternate x-GND and GND-x so that neighbours share a
    node and the run ends on GND, where the read stacks start.  An even
    count therefore starts on GND.
    """
    count = plan["andnor_n"]
    forward = count % 2 == 1
    nodes, gates = ["x" if forward else "GND"], []
    _stacks(nodes, gates, "a", count, forward, ("q", "xn", "rwl_a"), ("GND", "x"))
    _stacks(nodes, gates, "r", plan["read_n"], True, ("x", "rd", "rwl_r"), ("RBL", "GND"))
    return nodes, gates


def _stacks(nodes, gates, part, count, forward, stack, ends):
    """Append count two-gate stacks that turn round at every shared end."""
    first, inner, second = stack
    for index in range(count):
        kinds = (first, second) if forward else (second, first)
        far = ends[0] if forward else ends[1]
        for kind, node in zip(kinds, (inner, far)):
            gates.append((kind, part, index))
            nodes.append(node)
        forward = not forward


def _p_cover(plan, nodes, gates, row):
    """p node nets and p gate devices of one row, None where no p diffusion."""
    row0, row1 = _p1_rows(plan)
    reads = plan["read_n"]
    with_p1 = set(range(row0)) if row == 0 else set(range(reads - row1, reads))

    node_net = [None] * len(nodes)
    gate_dev = [None] * len(gates)
    covered = [False] * len(gates)
    for index, (kind, part, stack) in enumerate(gates):
        left, right = nodes[index], nodes[index + 1]
        if part == "a" and stack < plan["andnor_p"]:
            covered[index] = True
            gate_dev[index] = LOGIC[(kind, row)][1]
            for side, name in ((index, left), (index + 1, right)):
                if name == "xn":
                    net = "xp"
                else:
                    net = "VPWR" if row == 0 else "x"
                _set_net(node_net, side, net)
        elif part == "r" and stack in with_p1:
            covered[index] = True
            if kind == "x":
                gate_dev[index] = "p1"
            for side, name in ((index, left), (index + 1, right)):
                net = {"GND": "VPWR", "rd": "RBL", "RBL": "RBL"}[name]
                _set_net(node_net, side, net)
    return node_net, gate_dev, covered


def _p_contacted(name, net):
    """p1's drain runs on from its read stack's inner node to the RBL contact."""
    return net is not None and (net != "RBL" or name == "RBL")


def _set_net(node_net, index, net):
    if node_net[index] not in (None, net):
        raise DesignError(f"p diffusion would join {node_net[index]} and {net}")
    node_net[index] = net


def place(design):
    """The tile's placement, or a DesignError when no plan can be drawn."""
    plan = fingers(design)
    _check_plan(plan)
    tile = Tile()
    tile.levels = levels(design)
    tile.storage, tile.storage_lengths = _storage(design)

    names, gates = _sequence(plan)
    covers = [_p_cover(plan, names, gates, row) for row in (0, 1)]

    # Gate lengths and parts
    parts = []
    for index, (kind, part, stack) in enumerate(gates):
        entry = {}
        for row in (0, 1):
            n_name = LOGIC[(kind, row)][0]
            p_name = covers[row][1][index]
            entry[row] = {"n": n_name, "p": p_name}
        parts.append(entry)
    lengths = [_length(design, *(name for row in (0, 1)
                                 for name in parts[index][row].values() if name))
               for index in range(len(gates))]

    # Contacted nodes: any n or p contact at the column
    contacted = [name in N_CONTACTS or
                 any(_p_contacted(name, covers[row][0][index]) for row in (0, 1))
                 for index, name in enumerate(names)]

    # Positions: gate left edges and node centres
    node_x = [tile.storage["sc4"] + BREAK]
    edges = [node_x[0] + CONTACT_GAP]
    for index in range(1, len(gates)):
        right = edges[-1] + lengths[index - 1]
        gap = _gap(lengths[index - 1], lengths[index], contacted[index])
        node_x.append(right + (gap // 2) // GRID * GRID)
        edges.append(right + gap)
    node_x.append(edges[-1] + lengths[-1] + CONTACT_GAP)
    tile.width = node_x[-1] + EDGE

    # A p diffusion at the right end needs n-well past the tile side
    ends_in_p = any(cover[2][-1] for cover in covers)
    tile.well_overhang = max(0, node_x[-1] + DIFF_END + WELL_PDIFF - tile.width) if ends_in_p else 0

    tile.nodes = [{"x": node_x[index], "name": names[index],
                   "p": [covers[0][0][index], covers[1][0][index]]}
                  for index in range(len(names))]
    tile.gates = [{"left": edges[index], "kind": gates[index][0],
                   "part": gates[index][1], "stack": gates[index][2],
                   "length": lengths[index], "rows": parts[index],
                   "covered": [covers[0][2][index], covers[1][2][index]]}
                  for index in range(len(gates))]
    return tile


# =============================================================================
# Area model
# =============================================================================

def area(design, words=WORDS, bits=BITS):
    """Tile and array sizes in um as the generator draws them.

    The array's extent holds what sticks out past the outer tiles, the tap
    strips with their implant above and below and the n-well at the right
    when a p diffusion ends there, which is what a bounding box of the
    drawn array measures.
    """
    tile = place(design)
    width, height = um(tile.width), um(tile.height)
    overhang = um(TAP // 2 + IMPLANT)
    array_width = bits * width + um(tile.well_overhang)
    array_height = words // 2 * height + 2 * overhang
    array = array_width * array_height
    return {"tile_width_um": width, "tile_height_um": height,
            "tile_um2": width * height,
            "array_width_um": array_width, "array_height_um": array_height,
            "array_um2": array, "per_bit_um2": array / (words * bits)}


def finger_costs(design, words=WORDS, bits=BITS):
    """Area per bit that one more finger of each fold group adds, or None."""
    base = area(design, words, bits)["per_bit_um2"]
    costs = {}
    for group, names in GROUPS.items():
        changed = {**design, "devices": dict(design["devices"])}
        for name in names:
            device = dict(changed["devices"][name])
            count = device.get("fingers", 1)
            finger = nm(device["w"]) // count
            device["fingers"] = count + 1
            device["w"] = um(finger * (count + 1))
            changed["devices"][name] = device
        try:
            if fingers(changed)[group] > MAX_FINGERS:
                raise DesignError("past the largest finger count")
            check(changed)
            costs[group] = area(changed, words, bits)["per_bit_um2"] - base
        except DesignError:
            costs[group] = None
    return costs


# =============================================================================
# Parameters for the generator
# =============================================================================

def _part(column_left, column_length, length):
    offset = (column_length - length) // 2 // GRID * GRID
    return column_left + offset


def _strips(design, tile, row):
    """Diffusion runs of one row: the n run and the p runs."""
    devices = design["devices"]
    nodes, gates = tile.nodes, tile.gates

    n_items = []
    for index, gate in enumerate(gates):
        node = nodes[index]
        n_items.append(("node", node["x"], N_CONTACTS.get(node["name"], 0)))
        name = gate["rows"][row]["n"]
        length = nm(devices[name]["l"])
        n_items.append(("gate", _part(gate["left"], gate["length"], length),
                        length, _finger(design, name)))
    n_items.append(("node", nodes[-1]["x"], N_CONTACTS.get(nodes[-1]["name"], 0)))

    p_runs, run = [], []
    p1_width = _finger(design, "p1")
    for index, gate in enumerate(gates):
        node = nodes[index]
        if not gate["covered"][row]:
            if run:
                run.append(("node", node["x"], _p_contacted(node["name"], node["p"][row])))
                p_runs.append(run)
                run = []
            continue
        run.append(("node", node["x"], _p_contacted(node["name"], node["p"][row])))
        name = gate["rows"][row]["p"]
        if name is None:
            run.append(("pass", gate["left"], gate["length"], p1_width))
        else:
            length = nm(devices[name]["l"])
            run.append(("gate", _part(gate["left"], gate["length"], length),
                        length, _finger(design, name)))
    if run:
        last = nodes[-1]
        run.append(("node", last["x"], _p_contacted(last["name"], last["p"][row])))
        p_runs.append(run)
    return n_items, p_runs


def _tcl_items(items):
    words = []
    for item in items:
        kind, *values = item
        if kind == "node":
            numbers = f"{um(values[0])} {int(values[1])}"
        else:
            numbers = " ".join(str(um(value)) for value in values)
        words.append("{" + kind + " " + numbers + "}")
    return "{" + " ".join(words) + "}"


def tcl(design):
    """Tcl lines that set the generator's plan array."""
    tile = place(design)
    devices = design["devices"]
    lines = [f"set plan(width) {um(tile.width)}",
             f"set plan(well_right) {um(tile.width + tile.well_overhang)}",
             f"set plan(height) {um(tile.height)}"]
    for name, value in tile.levels.items():
        lines.append(f"set plan(lev,{name}) {um(value)}")
    for name, value in tile.storage.items():
        lines.append(f"set plan(col,{name}) {um(value)}")
    for name, value in tile.storage_lengths.items():
        lines.append(f"set plan(length,{name}) {um(value)}")

    nodes = []
    for node in tile.nodes:
        nets = [net if net is not None else "-" for net in node["p"]]
        nodes.append("{" + f"{um(node['x'])} {node['name']} {nets[0]} {nets[1]}" + "}")
    lines.append("set plan(nodes) {" + " ".join(nodes) + "}")

    gates = []
    for gate in tile.gates:
        fields = [str(um(gate["left"])), str(um(gate["length"])), gate["kind"]]
        for row in (0, 1):
            for side in ("n", "p"):
                name = gate["rows"][row][side] if gate["covered"][row] or side == "n" else None
                if name is None:
                    fields += ["-", "0", "0"]
                else:
                    length = nm(devices[name]["l"])
                    fields += [name, str(um(_part(gate["left"], gate["length"], length))),
                               str(um(length))]
        gates.append("{" + " ".join(fields) + "}")
    lines.append("set plan(gates) {" + " ".join(gates) + "}")

    for row in (0, 1):
        n_items, p_runs = _strips(design, tile, row)
        lines.append(f"set plan(nstrip,{row}) {_tcl_items(n_items)}")
        lines.append(f"set plan(pstrips,{row}) {{" +
                     " ".join(_tcl_items(run) for run in p_runs) + "}")
    return lines
