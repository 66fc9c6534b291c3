# =============================================================================
# wldrv.py  read and write word-line driver column
# =============================================================================
#
# Interface shared by the three leaf modules (gosport/periphery.py):
#   NAME, TCL (generator under gosport/magic), PROC (its Tcl procedure, called
#   with the cell name), TEMPLATE (schematic under gosport/templates)
#   ports(design)      the cell's ports in the schematic's order
#   tcl(design)        Tcl lines that set the generator's parameters
#   variables(design)  the schematic template's variables
#
# Word k is sc_hd row k, drawn as the kit cell for even k and mirrored for
# odd k, so the rails fall on the pair tile's rails.  Every position below
# is in um from the column's lower left corner.

import math

from gosport import periphery, tile
from gosport.errors import DesignError

NAME     = "rf_wldrv"
TCL      = "wldrv.tcl"
PROC     = "draw_wldrv"
TEMPLATE = "rf_wldrv.spice.j2"

# Ports of each driver role: input on metal 4, word line on metal 3
ROLES  = {"rwl": ("RSEL", "RWL"), "wwl": ("WSEL", "WWL")}
DRIVER = {"A", "X", "VGND", "VNB", "VPB", "VPWR"}

# Input track heights above the lower edge of a word's row, as drawn in an
# even row and mirrored in an odd one.  The write driver's input stack lies
# under the read word line, so WSEL sits low enough for its metal-3 pad to
# keep 0.30 um from it.  No word line runs over the read driver's input, and
# RSEL sits above WSEL.
INPUT_Y = {"rwl": 1.90, "wwl": 0.80}

# Wire widths (um)
WIRE  = 0.30      # metal-3 word lines and metal-4 inputs
STRAP = 0.14      # metal-2 supply straps

# Pad half sizes (um), as pair.tcl draws its contacts
CUT      = 0.085     # mcon
MCON     = (0.115, 0.145)
VIA1     = (0.13, 0.16)
VIA2_M2  = (0.14, 0.185)
VIA2_M3  = 0.165
INPUT_M3 = 0.25      # input stack's own metal-3 pad, for the 0.24 um2 minimum area
VIA3_M4  = 0.165

# Metal-4 minimum area (um2): an input wire with its stack near the edge runs on past it
M4_AREA = 0.24

# Spacing of unrelated shapes (um)
SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30}


def _grid(value):
    return periphery.r(value)


# =============================================================================
# Kit cell views
# =============================================================================

def pin_rects(cell, pin, text=None):
    """The li1 rectangles of one pin of a kit cell, from the LEF (um)."""
    pins = periphery.kit_pins(cell) if text is None else periphery.lef_pins(text, cell)
    if pin not in pins:
        raise DesignError(f"{cell} has no pin {pin} in the kit's LEF")
    rects = pins[pin][1]
    if not rects:
        raise DesignError(f"{cell} pin {pin} has no li1 shape in the kit's LEF")
    return rects


def kit_pins(cell):
    """A kit cell's subcircuit pins in the kit's order."""
    return periphery.kit_order(cell)


def contact_x(cell, pin, y):
    """Centre x of an mcon on a pin at height y, inside every pin shape it crosses."""
    low, high = y - CUT, y + CUT
    crossed = [rect for rect in pin_rects(cell, pin) if rect.y0 < high and rect.y1 > low]
    covered = low
    for rect in sorted(crossed, key=lambda rect: rect.y0):
        if rect.y0 > covered + 1e-9:
            break
        covered = max(covered, rect.y1)
    if not crossed or covered < high - 1e-9:
        raise DesignError(f"{cell} pin {pin} does not reach {y:.3f} um for a contact")
    left = max(rect.x0 for rect in crossed)
    right = min(rect.x1 for rect in crossed)
    if right - left < 2 * CUT - 1e-9:
        raise DesignError(f"{cell} pin {pin} is narrower than a contact at {y:.3f} um")
    return math.floor((left + right) / 2 * 200 + 1e-6) / 200


def input_contact(cell):
    """Centre of the mcon on a driver's input: the middle of its A shape."""
    rect = max(pin_rects(cell, "A"), key=lambda rect: (rect.x1 - rect.x0) * (rect.y1 - rect.y0))
    y = _grid((rect.y0 + rect.y1) / 2)
    return contact_x(cell, "A", y), y


# =============================================================================
# Plan
# =============================================================================

def _words(design):
    words = design["words"]
    if words < 2 or words % 2:
        raise DesignError(f"{NAME} needs an even number of words, not {words}")
    return words


def word_lines(design):
    """Heights of RWL[k] and WWL[k] from the tile plan, one pair row per two words."""
    placement = tile.place(design)
    height = tile.um(placement.height)
    if abs(height - 2 * periphery.ROW) > 1e-9:
        raise DesignError(f"a tile {height} um tall is not two sc_hd rows")
    read = tile.um(placement.levels["b"])
    write = tile.um(placement.levels["nc"])
    lines = []
    for word in range(_words(design)):
        base = height * (word // 2)
        if word % 2 == 0:
            lines.append({"rwl": _grid(base + read), "wwl": _grid(base + write)})
        else:
            lines.append({"rwl": _grid(base + height - read),
                          "wwl": _grid(base + height - write)})
    return lines


def _row_y(word, y):
    """Height y above the row's lower edge as drawn in the kit cell, placed in word's row."""
    bottom = word * periphery.ROW
    return _grid(bottom + (y if word % 2 == 0 else periphery.ROW - y))


def _cell_y(word, y):
    bottom = word * periphery.ROW
    return _grid(y - bottom if word % 2 == 0 else bottom + periphery.ROW - y)


def plan(design):
    """Every position the generator draws at, checked for spacing on each metal."""
    row, width = periphery.wldrv_rows(design)
    cells = {role: (cell, x) for role, cell, x in row}
    for role in ROLES:
        if role not in cells:
            raise DesignError(f"{NAME} has no {role} driver")
    for role, (cell, _) in cells.items():
        pins = set(kit_pins(cell))
        if role in ROLES and pins != DRIVER:
            raise DesignError(f"{role} driver {cell} is not a buffer with pins A and X")
    words = _words(design)
    lines = word_lines(design)

    kit = _grid(row[-1][2] + periphery.cell_width(row[-1][1]))
    result = {"width": width, "kit": kit, "height": _grid(words * periphery.ROW),
              "words": words, "cells": row, "out": {}, "in": {}}
    for word in range(words):
        for role in ROLES:
            cell, x = cells[role]
            height = lines[word][role]
            result["out"][role, word] = (_grid(x + contact_x(cell, "X", _cell_y(word, height))),
                                         height)
            pin_x, pin_y = input_contact(cell)
            stack = _grid(x + pin_x)
            end = max(stack + VIA3_M4, math.ceil(M4_AREA / WIRE * 200 - 1e-6) / 200)
            result["in"][role, word] = (stack, _row_y(word, pin_y),
                                        stack, _row_y(word, INPUT_Y[role]), _grid(end))

    result["straps"] = _straps(result)
    _check(result)
    return result


def _straps(result):
    """VGND and VPWR strap centres, in the two widest gaps between a word's via stacks."""
    stacks = sorted({result["in"][role, 0][2] for role in ROLES}
                    | {result["out"][role, 0][0] for role in ROLES})
    gaps = sorted(zip(stacks, stacks[1:]), key=lambda gap: gap[0] - gap[1])[:2]
    if len(gaps) < 2:
        raise DesignError(f"{NAME} has no room for two supply straps")
    first, second = sorted(gaps)
    return {"VGND": _grid((first[0] + first[1]) / 2),
            "VPWR": _grid((second[0] + second[1]) / 2)}


# =============================================================================
# Spacing check of the drawn metal
# =============================================================================

def _box(x, y, half_x, half_y):
    return periphery.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def shapes(result):
    """Metal shapes of the column by layer, each as (net, box)."""
    width, height, words = result["width"], result["height"], result["words"]
    layers = {"m1": [], "m2": [], "m3": [], "m4": []}

    for row in range(words + 1):
        net = "VGND" if row % 2 == 0 else "VPWR"
        y = row * periphery.ROW
        layers["m1"].append((net, periphery.Box(0.0, y - 0.24, width, y + 0.24)))
    for net, x in result["straps"].items():
        first = 0 if net == "VGND" else 1
        layers["m2"].append((net, periphery.Box(x - STRAP / 2, 0.0, x + STRAP / 2, height)))
        layers["m2"] += [(net, _box(x, row * periphery.ROW, *VIA1))
                         for row in range(first, words + 1, 2)]

    for word in range(words):
        for role, (input_port, output_port) in ROLES.items():
            net = f"{output_port}[{word}]"
            x, y = result["out"][role, word]
            layers["m1"] += [(net, _box(x, y, *MCON)), (net, _box(x, y, *VIA1))]
            layers["m2"] += [(net, _box(x, y, *VIA1)), (net, _box(x, y, *VIA2_M2))]
            layers["m3"].append((net, periphery.Box(x - VIA2_M3, y - WIRE / 2, width, y + WIRE / 2)))

            net = f"{input_port}[{word}]"
            pin_x, pin_y, x, y, end = result["in"][role, word]
            layers["m1"] += [(net, _box(pin_x, pin_y, *MCON)), (net, _box(x, y, *VIA1)),
                             (net, periphery.Box(x - VIA1[0], min(y, pin_y),
                                                 x + VIA1[0], max(y, pin_y)))]
            layers["m2"] += [(net, _box(x, y, *VIA1)), (net, _box(x, y, *VIA2_M2))]
            layers["m3"].append((net, _box(x, y, INPUT_M3, INPUT_M3)))
            layers["m4"] += [(net, _box(x, y, VIA3_M4, VIA3_M4)),
                             (net, periphery.Box(0.0, y - WIRE / 2, end, y + WIRE / 2))]
    return layers


def _distance(first, second):
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def _check(result):
    for layer, items in shapes(result).items():
        for index, (net, box) in enumerate(items):
            for other, other_box in items[index + 1:]:
                if net != other and _distance(box, other_box) < SPACE[layer] - 1e-6:
                    raise DesignError(f"{NAME}: {net} and {other} come closer than "
                                      f"{SPACE[layer]} um on {layer}")


# =============================================================================
# Leaf interface
# =============================================================================

def ports(design):
    words = _words(design)
    names = []
    for port in ("RSEL", "WSEL", "RWL", "WWL"):
        names += [f"{port}[{word}]" for word in range(words - 1, -1, -1)]
    return names + ["VPWR", "VGND"]


def tcl(design):
    result = plan(design)
    lines = [f"set wldrv(width)  {result['width']}",
             f"set wldrv(kit)    {result['kit']}",
             f"set wldrv(rail)   {periphery.RAIL_HALF}",
             f"set wldrv(well)   {{{' '.join(map(str, periphery.KIT_WELL))}}}",
             f"set wldrv(height) {result['height']}",
             f"set wldrv(words)  {result['words']}",
             f"set wldrv(row)    {periphery.ROW}",
             f"set wldrv(wire)   {WIRE}",
             f"set wldrv(strap)  {STRAP}",
             f"set wldrv(pad)    {INPUT_M3}",
             "set wldrv(cells)  {" + " ".join(f"{{{role} {cell} {x}}}"
                                               for role, cell, x in result["cells"]) + "}"]
    for net, x in result["straps"].items():
        lines.append(f"set wldrv(strap,{net}) {x}")
    for role, (input_port, output_port) in ROLES.items():
        lines.append(f"set wldrv(port,{role}) {{{input_port} {output_port}}}")
    for (role, word), values in sorted(result["out"].items()):
        lines.append(f"set wldrv(out,{role},{word}) {{{' '.join(map(str, values))}}}")
    for (role, word), values in sorted(result["in"].items()):
        lines.append(f"set wldrv(in,{role},{word}) {{{' '.join(map(str, values))}}}")
    return lines


def variables(design):
    row, _ = periphery.wldrv_rows(design)
    drivers, taps = [], []
    for role, cell, _ in row:
        pins = kit_pins(cell)
        if role in ROLES:
            if set(pins) != DRIVER:
                raise DesignError(f"{role} driver {cell} is not a buffer with pins A and X")
            drivers.append((role, cell, pins))
        elif set(pins) <= {"VGND", "VPWR"}:
            taps.append((role, cell, pins))
        else:
            raise DesignError(f"{cell} has pins other than the rails")
    return {"words": _words(design), "drivers": drivers, "taps": taps,
            "inputs": {role: ports[0] for role, ports in ROLES.items()},
            "outputs": {role: ports[1] for role, ports in ROLES.items()}}
