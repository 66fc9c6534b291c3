# =============================================================================
# colend.py  column end: data drivers, data-out inverters and gated keeper
# =============================================================================
#
# Interface shared by the three leaf modules (gosport/periphery.py):
#   NAME, TCL (generator under gosport/magic), PROC (its Tcl procedure, called
#   with the cell name), TEMPLATE (schematic under gosport/templates)
#   ports(design)      the cell's ports in the schematic's order
#   tcl(design)        Tcl lines that set the generator's parameters
#   variables(design)  the schematic template's variables
#
# The upper row is mirrored, so its ground rail is the array's lower rail.
# Its own devices are the data-out inverters in one diffusion group on the
# left and the keeper stacks after a break.  Heights of the upper row are in
# nm from its ground edge (the leaf's top edge); the generator mirrors them.
# p diffusion hangs from the row's far edge, so that its implant always
# meets the kit cells' below and leaves no gap narrower than psdm.1.

import math
from collections import namedtuple
from functools import lru_cache

from gosport import periphery, tile
from gosport.errors import DesignError

NAME     = "rf_colend"
TCL      = "colend.tcl"
PROC     = "draw_colend"
TEMPLATE = "rf_colend.spice.j2"
PORTS    = ("D", "WBL", "WBLB", "RBL", "Q", "ANY", "ANYB", "VPWR", "VGND")

# -----------------------------------------------------------------------------
# Rules of the upper row (nm)
# -----------------------------------------------------------------------------

GRID        = 5
ROW         = 2720    # one sc_hd row
N0          = 400     # ground edge to n diffusion, clear of the array's tap strip
N_ROW       = 640
P_ROW       = 840     # the p gate end keeps 0.21 um from the kit cells' poly below
BAND_N      = 275     # n diffusion to the pad level (licon.14)
N_CONTACT   = 145     # n contact top below the n diffusion edge, for li to the pads
BAND_P      = 320     # pad level to p diffusion (licon.9 with psdm.5a)
TRACK_N     = 610     # metal 1 over the n row (RBL)
TRACK_P     = 1950    # metal 1 over the p row (Q)
MIN_FINGER  = 420

CONTACT_GAP = 140     # contact centre to gate edge
STEP_GAP    = 330     # gate to gate across a contact where the width steps (poly.7)
POLY_SPACE  = 210
PAD_PITCH   = 480     # pad centre to pad centre at the pad level
LI_CLEAR    = 340     # pad centre to li that crosses the pad level
M1_CLEAR    = 370     # pad mcon to mcon on the pad level's metal 1
BREAK       = 560     # contact centre to contact centre across a break
SIDE        = 280     # leaf side to an end contact centre
POLY_SIDE   = 240     # leaf side to a pad centre
VIA_JOG     = 385     # pad mcon to via 1 on one metal-1 line
VIA_APART   = 400     # via 1 to the next net's metal 1 at the pad level
LINE_VIA2   = 350     # metal-2 line to a via 2
LINE_VIA1   = 340     # metal-2 line to a via 1
VIA_VIA     = 420     # via stack to via stack on metal 2
VIA_SIDE    = 300     # leaf side to a via stack centre

# Lower row: height of the bit-line contacts on the kit cells' li pins (nm)
BIT_LINE_Y  = 1900
MCON_HALF   = 85

Device = namedtuple("Device", "name type l fingers w")


def nm(value):
    return int(round(value * 1000))


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def down(value):
    return value // GRID * GRID


def up(value):
    return -(-value // GRID) * GRID


def levels():
    """Heights of the upper row from its ground edge (nm)."""
    n1 = N0 + N_ROW
    pad = n1 + BAND_N
    p0 = pad + BAND_P
    return {"n0": N0, "n1": n1, "pad": pad, "p0": p0, "ptop": p0 + P_ROW,
            "track_n": TRACK_N, "track_p": TRACK_P}


# =============================================================================
# Devices and fingers
# =============================================================================

def _periphery(design):
    data = design.get("periphery")
    if not isinstance(data, dict):
        raise DesignError("the design has no periphery section")
    return data


def _keeper(design):
    keeper = _periphery(design).get("keeper")
    if not isinstance(keeper, dict):
        raise DesignError(f"{NAME}: the design has no keeper")
    if keeper.get("kind") != "gated":
        raise DesignError(f"{NAME}: keeper kind {keeper.get('kind')!r} is not gated, "
                          f"and the column end draws the gated keeper only")
    return keeper


def _fingers(where, kind, size):
    """Finger count and width (nm) of one device in its row."""
    row = N_ROW if kind == "nfet" else P_ROW
    try:
        width, length = nm(size["w"]), nm(size["l"])
    except (KeyError, TypeError):
        raise DesignError(f"{where}: no w and l") from None
    for count in range(max(1, math.ceil(width / row)), width // MIN_FINGER + 1):
        finger = width // count
        if finger * count == width and finger % GRID == 0 and MIN_FINGER <= finger <= row:
            return count, finger, length
    raise DesignError(f"{where}: w {size['w']} um can't be drawn as fingers of "
                      f"{MIN_FINGER / 1000} um up to the column end's {row / 1000} um "
                      f"{kind} row")


def devices(design):
    """The own devices by name, with their finger plans."""
    keeper = _keeper(design)
    dataout = _periphery(design).get("dataout")
    if not isinstance(dataout, dict):
        raise DesignError(f"{NAME}: the design has no dataout stage")
    sizes = {}
    for stage in ("inv1", "inv2"):
        for kind, suffix in (("nfet", "n"), ("pfet", "p")):
            try:
                sizes[stage + suffix] = (f"periphery dataout {stage} {kind}", kind,
                                         dataout[stage][kind])
            except (KeyError, TypeError):
                raise DesignError(f"{NAME}: no periphery dataout {stage} {kind}") from None
    for name, kind in (("kp", "pfet"), ("kpe", "pfet"), ("kne", "nfet"), ("kn", "nfet")):
        if not isinstance(keeper.get(kind), dict):
            raise DesignError(f"{NAME}: no periphery keeper {kind}")
        sizes[name] = (f"periphery keeper {kind}", kind, keeper[kind])
    result = {}
    for name, (where, kind, size) in sizes.items():
        count, finger, length = _fingers(where, kind, size)
        result[name] = Device(name, kind, length, count, finger)
    return result


# =============================================================================
# Upper row plan
# =============================================================================

Plan = namedtuple("Plan", "width columns nodes strips contacts pads bars supplies drains "
                          "rbl_li rbl_n wires stacks q_via lines")


def _length(*lengths):
    """Column length: the longest gate, rounded up so that its centre is on grid."""
    longest = max(lengths)
    return -(-longest // (2 * GRID)) * 2 * GRID


def _part(left, column, length):
    return left + (column - length) // 2 // GRID * GRID


def _column(left, length, n, p, net, pad):
    """One gate column; n and p are (device, finger width) or None."""
    column = {"left": left, "length": length, "n": n, "p": p, "net": net,
              "centre": left + length // 2}
    column["pad"] = column["centre"] if pad else None
    return column


def _inverters(inv1n, inv1p, inv2n, inv2p):
    """Columns and nodes of the inverter group, from x = 0 at its first node.

    inv1 ends on the supply node it shares with inv2.  A row with fewer
    fingers than the other uses the columns next to that shared node, so
    each row's diffusion stays one run.
    """
    first = max(inv1n.fingers, inv1p.fingers)
    second = max(inv2n.fingers, inv2p.fingers)
    roles = ["S" if (first - index) % 2 == 0 else "RBLB" for index in range(first + 1)]
    roles += ["S" if index % 2 == 0 else "Q" for index in range(1, second + 1)]

    plans = []
    for index in range(first):
        n = inv1n if index >= first - inv1n.fingers else None
        p = inv1p if index >= first - inv1p.fingers else None
        plans.append((n, p, "RBL"))
    for index in range(second):
        n = inv2n if index < inv2n.fingers else None
        p = inv2p if index < inv2p.fingers else None
        plans.append((n, p, "RBLB"))

    columns, node_x, right = [], [0], 0
    for index, (n, p, net) in enumerate(plans):
        length = _length(*(device.l for device in (n, p) if device))
        if index:
            before = plans[index - 1]
            steps = any(a and b and a.w != b.w for a, b in zip(before[:2], (n, p)))
            gap = STEP_GAP if steps else 2 * CONTACT_GAP
            node_x.append(right + down(gap // 2))
            left = right + gap
        else:
            left = CONTACT_GAP
        columns.append(_column(left, length, n and (n, n.w), p and (p, p.w), net, False))
        right = left + length
    node_x.append(right + CONTACT_GAP)

    nodes = []
    for index, role in enumerate(roles):
        sides = [columns[side] for side in (index - 1, index) if 0 <= side < len(columns)]
        node = {"x": node_x[index], "role": role}
        for row in ("n", "p"):
            node[row] = any(column[row] for column in sides)
        nodes.append(node)
    return columns, nodes, first


def _stack(x, kp, kpe, kne, kn, has_p, has_n):
    """Columns and nodes of one keeper stack from its supply node at x.

    The stack's supply side shares one gate column (RBLB) between kp and kn;
    kpe is a p-only column over the inner n node, kne an n-only column
    after it.  p's RBL contact (K2) crosses the pad level in li to the RBL
    track, n's RBL contact (K3) ends the stack.
    """
    columns, nodes = [], [{"x": x, "role": "S", "n": has_n, "p": has_p}]
    length = _length(*([kp.l] if has_p else []) + ([kn.l] if has_n else []))
    first = _column(x + CONTACT_GAP, length, has_n and (kn, kn.w), has_p and (kp, kp.w),
                    "RBLB", True)
    columns.append(first)
    last = first

    if has_p:
        length = _length(kpe.l)
        left = max(last["left"] + last["length"] + POLY_SPACE,
                   last["pad"] + PAD_PITCH - length // 2)
        nodes.append({"x": down((last["left"] + last["length"] + left) // 2),
                      "role": "inner", "n": has_n, "p": True})
        enable = _column(left, length, None, (kpe, kpe.w), "ANY", True)
        columns.append(enable)
        right = enable["left"] + enable["length"]
        k2 = max(right + CONTACT_GAP, enable["pad"] + LI_CLEAR)
        nodes.append({"x": k2, "role": "rbl_p", "n": has_n, "p": True})
        last = enable

    if has_n:
        length = _length(kne.l)
        if has_p:
            k2 = nodes[-1]["x"]
            left = max(k2 + CONTACT_GAP, k2 + LI_CLEAR - length // 2,
                       last["pad"] + PAD_PITCH - length // 2)
        else:
            left = max(last["left"] + last["length"] + POLY_SPACE,
                       last["pad"] + PAD_PITCH - length // 2)
            nodes.append({"x": down((last["left"] + last["length"] + left) // 2),
                          "role": "inner", "n": True, "p": True})
        enable = _column(left, length, (kne, kne.w), None, "ANYB", True)
        columns.append(enable)
        nodes.append({"x": enable["left"] + enable["length"] + CONTACT_GAP,
                      "role": "rbl_n", "n": True, "p": False})
        last = enable
    return columns, nodes


def _keeper_block(x, found, stacks):
    """Every keeper stack from the first supply node at x, as (columns, nodes) each."""
    parts = []
    for has_p, has_n in stacks:
        if parts:
            columns, nodes = parts[-1]
            length = _length(*([found["kp"].l] if has_p else []) +
                             ([found["kn"].l] if has_n else []))
            x = max(nodes[-1]["x"] + BREAK,
                    columns[-1]["pad"] + PAD_PITCH - CONTACT_GAP - length // 2)
        parts.append(_stack(x, found["kp"], found["kpe"], found["kne"], found["kn"],
                            has_p, has_n))
    return parts


def _strips(columns, nodes):
    """Diffusion runs of each row over one group of columns and its nodes."""
    strips = {"n": [], "p": []}
    for row in ("n", "p"):
        run = []
        for index in range(len(columns)):
            column = columns[index]
            node = nodes[index]
            if column[row]:
                contacted = node[row] and node["role"] != "inner" and \
                    not (row == "n" and node["role"] == "rbl_p")
                run.append(("node", node["x"], 1 if contacted else 0))
                device, width = column[row]
                run.append(("gate", _part(column["left"], column["length"], device.l),
                            device.l, width))
            elif row == "n" and column["p"] and column["net"] == "ANY" and \
                    node["n"] and nodes[index + 1]["n"]:
                # n diffusion passes under kpe from the inner node to K2
                run.append(("node", node["x"], 0))
                width = run[-2][3]
                run.append(("pass", column["left"], column["length"], width))
            elif run:
                run.append(("node", node["x"], 1))
                strips[row].append(run)
                run = []
        if run:
            run.append(("node", nodes[-1]["x"], 1))
            strips[row].append(run)
    return strips


def _n_contacts(runs):
    """n diffusion contacts as (x, low, high), kept 0.17 um of li below the pads.

    The pair tile's strip would run them up to 0.125 um from the diffusion
    edge, which is too close to a pad's li at the pad level; they are drawn
    apart instead.
    """
    contacts = []
    for run in runs:
        for index in range(0, len(run), 2):
            kind, x, contacted = run[index]
            if not contacted:
                continue
            widths = [run[side][3] for side in (index - 1, index + 1) if 0 < side < len(run)]
            low = N0 + 125
            high = N0 + max(min(widths) - N_CONTACT, 295)
            contacts.append((x, low, high))
    return contacts


def _allowed(x, keep):
    return all(abs(x - line) >= clear for line, clear in keep)


def _nearest(target, low, high, keep):
    """The grid point nearest target in [low, high] clear of keep, or None."""
    low, high = up(low), down(high)
    if low > high:
        return None
    start = min(max(down(target), low), high)
    for step in range(0, (high - low) // GRID + 1):
        for x in (start - step * GRID, start + step * GRID):
            if low <= x <= high and _allowed(x, keep):
                return x
    return None


def _column_lines(design):
    """x of the array column's metal-2 lines at the leaf's top edge (nm)."""
    placed = tile.place(design)
    vpwr = next(gate for gate in placed.gates if gate["kind"] == "q")
    rbl = next(node for node in placed.nodes if node["name"] == "RBL")
    return {"wbl": placed.storage["sc0"], "wblb": placed.storage["sc4"],
            "vgnd": placed.storage["sc2"], "vpwr": vpwr["left"] + vpwr["length"] // 2,
            "rbl": rbl["x"]}


def _data_in_x(lines):
    return down((lines["wbl"] + lines["vgnd"]) // 2)


def _vias(columns, width, lines):
    """Via stacks from the enable pads to their straps, or None when blocked.

    Each stack sits on the pad-level metal 1 between its neighbours' pads,
    clear of the array's metal-2 lines through the leaf and of each other.
    """
    fixed = [lines["wbl"], lines["vgnd"], lines["wblb"], lines["vpwr"],
             width + lines["wbl"]]
    stacks, placed = [], []
    right = width - VIA_SIDE
    for index, column in enumerate(columns):
        if column["net"] not in ("ANY", "ANYB"):
            continue
        before = [c for c in columns[:index] if c["pad"] is not None]
        after = [c for c in columns[index + 1:] if c["pad"] is not None]
        low = before[-1]["pad"] + VIA_JOG if before else column["pad"]
        if stacks and stacks[-1][0] == "ANY" and before and before[-1]["net"] == "ANY":
            low = max(low, max(stacks[-1][1], stacks[-1][2]) + VIA_APART)
        high = after[0]["pad"] - VIA_JOG if after else right
        keep = [(line, LINE_VIA2) for line in fixed]
        if column["net"] == "ANYB":
            keep += [(lines["rbl"], VIA_VIA), (lines["rbl"] - width, VIA_VIA)]
        keep += [(x, VIA_VIA) for x in placed]
        x = _nearest(column["pad"], low, high, keep)
        if x is None:
            return None
        stacks.append((column["net"], column["pad"], x))
        placed.append(x)
    return stacks


def _q_via(nodes, columns, stacks, width, lines, data_x):
    """Via from the Q track down to the lower edge, clear of both rows' metal 2."""
    q_nodes = [node["x"] for node in nodes if node["role"] == "Q"]
    fixed = [lines["wbl"], lines["vgnd"], lines["wblb"], lines["vpwr"],
             width + lines["wbl"], data_x]
    keep = [(line, LINE_VIA1) for line in fixed]
    keep += [(x, VIA_VIA) for net, _, x in stacks if net == "ANY"]
    rblb = [column["pad"] for column in columns if column["net"] == "RBLB" and column["pad"]]
    high = (rblb[0] - VIA_JOG) if len(rblb) > 1 else width - VIA_SIDE
    return _nearest((min(q_nodes) + max(q_nodes)) // 2, SIDE, high, keep)


@lru_cache(maxsize=4096)
def _plan(sizes, width, line_items):
    found = {device.name: device for device in sizes}
    lines = dict(line_items)
    data_x = _data_in_x(lines)
    lev = levels()

    # Inverters from the left side
    columns, nodes, first = _inverters(found["inv1n"], found["inv1p"],
                                       found["inv2n"], found["inv2p"])
    left_ext = 0 if nodes[0]["role"] == "S" else M1_CLEAR
    right_ext = 0 if nodes[-1]["role"] == "S" else LI_CLEAR
    shift = max(SIDE, POLY_SIDE + left_ext)
    for column in columns:
        column["left"] += shift
        column["centre"] += shift
    for node in nodes:
        node["x"] += shift
    pads = [(nodes[0]["x"] - left_ext, "RBL"), (nodes[-1]["x"] + right_ext, "RBLB")]
    last_inv1 = columns[first - 1]
    bars = [(min(pads[0][0], columns[0]["left"]), last_inv1["left"] + last_inv1["length"]),
            (columns[first]["left"], max(pads[1][0], columns[-1]["left"] +
                                         columns[-1]["length"]))]

    # Keeper stacks after a break
    stacks_p, stacks_n = found["kp"].fingers, found["kn"].fingers
    stack_rows = tuple((index < stacks_p, index < stacks_n)
                       for index in range(max(stacks_p, stacks_n)))
    has_p, has_n = stack_rows[0]
    length = _length(*([found["kp"].l] if has_p else []) + ([found["kn"].l] if has_n else []))
    start = max(nodes[-1]["x"] + BREAK, pads[1][0] + PAD_PITCH - CONTACT_GAP - length // 2)

    # The keeper slides right until its enable vias and the Q via find free metal 2
    chosen = None
    for offset in range(0, width // GRID + 1):
        parts = _keeper_block(start + offset * GRID, found, stack_rows)
        end = parts[-1][1][-1]["x"] + SIDE
        if end > width:
            break
        keeper_columns = [column for part, _ in parts for column in part]
        stacks = _vias(keeper_columns, width, lines)
        if stacks is None:
            continue
        q_via = _q_via(nodes, keeper_columns, stacks, width, lines, data_x)
        if q_via is not None:
            chosen = (parts, keeper_columns, stacks, q_via, end)
            break
    if chosen is None:
        parts = _keeper_block(start, found, stack_rows)
        end = parts[-1][1][-1]["x"] + SIDE
        if end <= width:
            raise DesignError(f"{NAME}: the keeper's enable vias and the Q via find no "
                              f"free metal-2 place in the {width / 1000:.2f} um tile")
        return end, None
    parts, keeper_columns, stacks, q_via, end = chosen
    keeper_nodes = [node for _, part in parts for node in part]

    # Diffusion runs
    strips = _strips(columns, nodes)
    for part_columns, part_nodes in parts:
        part = _strips(part_columns, part_nodes)
        for row in ("n", "p"):
            strips[row] += part[row]

    contacts = _n_contacts(strips["n"])
    strips["n"] = [[("node", item[1], 0) if item[0] == "node" else item for item in run]
                   for run in strips["n"]]

    pads += [(column["pad"], column["net"]) for column in keeper_columns]
    supplies = [(node["x"], row) for node in nodes + keeper_nodes if node["role"] == "S"
                for row in ("n", "p") if node[row]]
    drains = [(node["x"], node["role"]) for node in nodes if node["role"] in ("Q", "RBLB")]
    rbl_li = [node["x"] for node in keeper_nodes if node["role"] == "rbl_p"]
    rbl_n = [node["x"] for node in keeper_nodes if node["role"] == "rbl_n"]
    wires = []

    # RBL: inv1's pad down to the n track, along it to the keeper and the bit line
    rbl = [pads[0][0]] + rbl_li + rbl_n + [lines["rbl"]]
    wires.append((pads[0][0], lev["track_n"], pads[0][0], lev["pad"]))
    wires.append((min(rbl), lev["track_n"], max(rbl), lev["track_n"]))

    # RBLB: inv1's drains along the pad level to inv2's pad and the keeper pads;
    # keeper stacks past the first take it over the p row
    rblb_pads = [column["pad"] for column in keeper_columns if column["net"] == "RBLB"]
    rblb = [x for x, role in drains if role == "RBLB"]
    wires.append((min(rblb), lev["pad"], rblb_pads[0], lev["pad"]))
    if len(rblb_pads) > 1:
        for x in rblb_pads:
            wires.append((x, lev["pad"], x, lev["track_p"]))
        wires.append((rblb_pads[0], lev["track_p"], rblb_pads[-1], lev["track_p"]))

    # Q: drains joined over the p row, out through the Q via
    q = [x for x, role in drains if role == "Q"] + [q_via]
    wires.append((min(q), lev["track_p"], max(q), lev["track_p"]))

    # enable pads along the pad level to their via stacks
    for net, pad, x in stacks:
        wires.append((pad, lev["pad"], x, lev["pad"]))

    columns = columns + keeper_columns
    return end, Plan(end, columns, nodes + keeper_nodes, strips, contacts, pads, bars,
                     supplies, drains, rbl_li, rbl_n, wires, stacks, q_via, lines)


def _key(design, tile_width):
    found = devices(design)
    return (tuple(found[name] for name in sorted(found)), nm(tile_width),
            tuple(sorted(_column_lines(design).items())))


def plan(design, tile_width=None):
    """The upper row's plan in the tile's width, or a DesignError naming what won't fit."""
    if tile_width is None:
        tile_width = tile.place(design).width / 1000
    sizes, width, lines = _key(design, tile_width)
    need, result = _plan(sizes, width, lines)
    if result is None:
        raise DesignError(f"{NAME}: {_widest(sizes, lines)} needs an upper row "
                          f"{need / 1000:.2f} um wide, past the tile's {width / 1000:.2f} um")
    return result


STAGES = {"the data-out inverter inv1": ("inv1n", "inv1p"),
          "the data-out inverter inv2": ("inv2n", "inv2p"),
          "the keeper": ("kp", "kpe", "kne", "kn")}


def _widest(sizes, lines):
    """The stage that frees the most width when drawn at its smallest, with its sizes."""
    found = {device.name: device for device in sizes}
    need = _plan(sizes, 100000, lines)[0]

    def saving(names):
        smallest = tuple(device._replace(l=150, fingers=1, w=MIN_FINGER)
                         if device.name in names else device for device in sizes)
        return need - _plan(smallest, 100000, lines)[0]

    stage = max(STAGES, key=lambda name: saving(STAGES[name]))
    detail = ", ".join(f"{name} {found[name].fingers} x {um(found[name].w)}/"
                       f"{um(found[name].l)}" for name in STAGES[stage])
    return f"{stage} ({detail} um)"


def check(design, tile_width):
    """Refuse a data-out stage and keeper that the upper row can't hold."""
    return plan(design, tile_width).width / 1000


def row_width(design):
    """Width the upper row takes, whether or not the tile holds it (um)."""
    sizes, _, lines = _key(design, 0)
    return _plan(sizes, 100000, lines)[0] / 1000


# =============================================================================
# Lower row: kit cells and their pins
# =============================================================================

def kit_pins(cell):
    """li rectangles of each pin of a kit cell, from the kit's LEF (nm)."""
    return {name: [tuple(nm(value) for value in rect) for rect in rects]
            for name, (_, rects) in periphery.kit_pins(cell).items()}


def _pin_rects(cell, pin):
    rects = kit_pins(cell).get(pin)
    if not rects:
        raise DesignError(f"{cell} has no li pin {pin} in the kit's LEF")
    return rects


def lower_row(design):
    """Kit cells of the lower row, and where the data and bit-line contacts go (nm)."""
    row, used = periphery.colend_lower(design)
    cells = {role: (cell, nm(x)) for role, cell, x in row}
    driver, driver_x = cells["wbl"]
    inverse, inverse_x = cells["wblb"]

    # D: one metal-1 line across both cells' A pins
    inputs = []
    for cell, x in ((driver, driver_x), (inverse, inverse_x)):
        rect = max(_pin_rects(cell, "A"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        if rect[2] - rect[0] < 2 * MCON_HALF:
            raise DesignError(f"{cell}: pin A is too narrow for a contact")
        inputs.append((x + down((rect[0] + rect[2]) // 2), rect[1], rect[3]))
    low = max(entry[1] for entry in inputs) + MCON_HALF
    high = min(entry[2] for entry in inputs) - MCON_HALF
    if low > high:
        raise DesignError(f"{driver} and {inverse}: pins A share no height for one data line")
    data_y = down((low + high) // 2)

    # bit lines: a contact on each output pin at one height
    outputs = []
    for cell, x, pin in ((driver, driver_x, "X"), (inverse, inverse_x, "Y")):
        fits = [r for r in _pin_rects(cell, pin) if r[2] - r[0] >= 2 * MCON_HALF and
                r[1] + MCON_HALF <= BIT_LINE_Y <= r[3] - MCON_HALF]
        if not fits:
            raise DesignError(f"{cell}: pin {pin} has no contact place at "
                              f"{BIT_LINE_Y / 1000} um")
        outputs.append(x + down((fits[0][0] + fits[0][2]) // 2))
    return {"cells": row, "width": nm(used), "data": [x for x, _, _ in inputs],
            "data_y": data_y, "outputs": outputs}


# =============================================================================
# Leaf interface
# =============================================================================

def ports(design):
    _keeper(design)
    return list(PORTS)


def _tcl_items(items):
    words = []
    for kind, *values in items:
        if kind == "node":
            numbers = f"{um(values[0])} {int(values[1])}"
        else:
            numbers = " ".join(um(value) for value in values)
        words.append("{" + kind + " " + numbers + "}")
    return "{" + " ".join(words) + "}"


def _tcl_list(entries):
    return "{" + " ".join("{" + " ".join(str(value) for value in entry) + "}"
                          for entry in entries) + "}"


def _gate_rects(column, lev):
    rects = []
    for row in ("n", "p"):
        if not column[row]:
            continue
        device, width = column[row]
        left = _part(column["left"], column["length"], device.l)
        if row == "n":
            rects.append((left, lev["n0"] - 130, left + device.l, lev["pad"]))
        else:
            rects.append((left, lev["pad"], left + device.l, lev["ptop"] + 130))
    return rects


def tcl(design):
    """Tcl lines that set the generator's colend array."""
    placed = tile.place(design)
    width = placed.width
    drawn = plan(design, width / 1000)
    lower = lower_row(design)
    if lower["width"] > width:
        raise DesignError(f"{NAME}: the data drivers need {lower['width'] / 1000:.2f} um, "
                          f"more than the tile's {width / 1000:.2f} um")
    lev = levels()
    lines = drawn.lines
    data_x = _data_in_x(lines)

    # the lower row's bit-line contacts must keep their metal 1 apart
    wbl = sorted((lower["outputs"][0], lines["wbl"]))
    wblb = sorted((lower["outputs"][1], lines["wblb"]))
    if wbl[1] + 130 + 140 > wblb[0] - 130:
        raise DesignError(f"{NAME}: the write driver's and its inverse's bit-line "
                          f"contacts overlap on metal 1")

    out = [f"set colend(width) {um(width)}",
           f"set colend(height) {um(2 * ROW)}",
           f"set colend(row) {um(ROW)}"]
    for name, value in lev.items():
        out.append(f"set colend(lev,{name}) {um(value)}")
    for name, value in lines.items():
        out.append(f"set colend(col,{name}) {um(value)}")
    out.append(f"set colend(col,data) {um(data_x)}")
    out.append(f"set colend(col,q) {um(drawn.q_via)}")
    out.append("set colend(cells) {" + " ".join(
        f"{role} {cell} {x}" for role, cell, x in lower["cells"]) + "}")
    out.append(f"set colend(data) {{{um(lower['data'][0])} {um(lower['data'][1])}}}")
    out.append(f"set colend(data_y) {um(lower['data_y'])}")
    out.append(f"set colend(outputs) {{{um(lower['outputs'][0])} {um(lower['outputs'][1])}}}")
    out.append(f"set colend(output_y) {um(BIT_LINE_Y)}")
    for row in ("n", "p"):
        out.append(f"set colend(strips,{row}) {{" +
                   " ".join(_tcl_items(run) for run in drawn.strips[row]) + "}")
    out.append("set colend(contacts,n) " + _tcl_list(tuple(um(v) for v in contact)
                                                     for contact in drawn.contacts))
    out.append("set colend(poly) " + _tcl_list(
        tuple(um(value) for value in rect)
        for column in drawn.columns for rect in _gate_rects(column, lev)))
    out.append("set colend(pads) " + _tcl_list((um(x), net) for x, net in drawn.pads))
    out.append("set colend(bars) " + _tcl_list((um(a), um(b)) for a, b in drawn.bars))
    out.append("set colend(supplies) " + _tcl_list((um(x), row) for x, row in drawn.supplies))
    out.append("set colend(drains) " + _tcl_list((um(x), role) for x, role in drawn.drains))
    out.append("set colend(rbl_p) {" + " ".join(um(x) for x in drawn.rbl_li) + "}")
    out.append("set colend(rbl_n) {" + " ".join(um(x) for x in drawn.rbl_n) + "}")
    out.append("set colend(wires) " + _tcl_list(tuple(um(v) for v in wire)
                                                for wire in drawn.wires))
    out.append("set colend(stacks) " + _tcl_list((net, um(pad), um(x))
                                                 for net, pad, x in drawn.stacks))
    for name, value in periphery.STRAP_Y.items():
        out.append(f"set colend(strap,{name}) {value}")
    out.append(f"set colend(strap_half) {periphery.STRAP_HALF}")
    return out


def _fets(design):
    """Own devices as schematic lines: name, d, g, s, body, type, w, l."""
    found = devices(design)
    fets = []
    for stage, gate, drain in (("inv1", "RBL", "RBLB"), ("inv2", "RBLB", "Q")):
        for suffix, supply in (("p", "VPWR"), ("n", "VGND")):
            device = found[stage + suffix]
            for index in range(device.fingers):
                name = stage + suffix + (f"_{index}" if device.fingers > 1 else "")
                fets.append((name, drain, gate, supply, supply, device))
    for first, second, supply, gate, inner in (("kp", "kpe", "VPWR", "ANY", "kpm"),
                                               ("kn", "kne", "VGND", "ANYB", "knm")):
        count = found[first].fingers
        for index in range(count):
            suffix = f"_{index}" if count > 1 else ""
            node = inner + suffix
            fets.append((first + suffix, node, "RBLB", supply, supply, found[first]))
            fets.append((second + suffix, "RBL", gate, node, supply, found[second]))
    return [{"name": name, "d": d, "g": g, "s": s, "b": b,
             "model": f"sky130_fd_pr__{device.type}_01v8",
             "w": um(device.w), "l": um(device.l)}
            for name, d, g, s, b, device in fets]


def pin_places(design):
    """x of each edge pin in the leaf (um): bit lines at the top, D and Q at the bottom."""
    drawn = plan(design)
    lines = drawn.lines
    places = {"D": _data_in_x(lines), "Q": drawn.q_via, "WBL": lines["wbl"],
              "WBLB": lines["wblb"], "RBL": lines["rbl"], "VGND": lines["vgnd"],
              "VPWR": lines["vpwr"]}
    return {port: x / 1000 for port, x in places.items()}


def variables(design):
    """Template variables: port order, kit cells of the lower row, own devices."""
    row, _ = periphery.colend_lower(design)
    cells = {role: cell for role, cell, _ in row}
    return {"ports": ports(design), "driver": cells["wbl"], "inverse": cells["wblb"],
            "tap": cells["tap"], "fets": _fets(design)}
