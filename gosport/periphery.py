# =============================================================================
# periphery.py  sizes and places of the periphery leaves, and the block area
# =============================================================================
#
# The block is the bit array with three kinds of leaf around it (gosport-sizer
# architecture, section 1.3):
#
#   rf_wldrv   the read and write word-line drivers, a column at the array's
#              left edge, two sc_hd rows a pair row
#   rf_colend  one a column below the array, one tile wide and two sc_hd rows
#              tall: the data drivers in the lower row, the data-out
#              inverters and the gated keeper in the upper row
#   rf_enable  the enable corner below the driver column, left of the first
#              column end, two sc_hd rows tall
#
# Each leaf has a module (gosport/wldrv.py, colend.py, enable.py) with its
# drawing plan, a Magic generator under gosport/magic and a schematic
# template.  This module gives what they share: kit cell sizes, the rows,
# and the area model that the sizer searches over and that the drawn leaves
# are held to.

import math
import os
import re
from collections import namedtuple
from pathlib import Path

from gosport.errors import DesignError

LEF      = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
SPICE    = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT      = "sky130_fd_sc_hd__"
ROW      = 2.72     # one sc_hd row (um)
TAP      = KIT + "tapvpwrvgnd_1"
FIRST_OR = KIT + "or4_1"

# What a kit cell draws past its abutment box: n-well at the sides, and the
# metal-1 rails centred on the row's edges (um); its n-well's band in the row
WELL_SIDE = 0.19
RAIL_HALF = 0.24
KIT_WELL  = (1.305, 2.91)

# The kit cells' implants along their rails are of the other type than the
# tile's edge taps, and the tile's tap li leaves a notch against theirs, so
# the driver column keeps one site clear of FEOL at the array's edge, with
# only the rails and the n-well carried across
WLDRV_SPACER = 0.46

# Keeper enable straps across the column ends and out of the enable corner,
# metal-3 centre lines in the leaves' own coordinates (um)
STRAP_LAYER = "m3"
STRAP_Y     = {"ANY": 3.45, "ANYB": 4.45}
STRAP_HALF  = 0.15

# The inverting cell of the same drive as each write driver, for WBLB
INVERSE = {f"{KIT}buf_{drive}": f"{KIT}inv_{drive}" for drive in (1, 2, 4, 8, 16)}

Box = namedtuple("Box", "x0 y0 x1 y1")


def width(box):
    return box.x1 - box.x0


def height(box):
    return box.y1 - box.y0


def box_area(box):
    return width(box) * height(box)


def moved(box, dx, dy):
    return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)


def union(boxes):
    boxes = list(boxes)
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def r(value):
    """A length rounded to the 5 nm grid (um)."""
    return round(round(value * 200.0) / 200.0, 3)


# =============================================================================
# Kit cells
# =============================================================================

def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    return Path(root) / relative


def kit_lef():
    return kit_file(LEF)


_TEXTS = {}


def _text(path):
    key = os.fspath(path)
    if key not in _TEXTS:
        try:
            _TEXTS[key] = Path(path).read_text()
        except FileNotFoundError:
            raise DesignError(f"missing {path}") from None
    return _TEXTS[key]


def lef_pins(text, cell):
    """Each pin of a cell in LEF text, as (direction, li1 rectangles in um)."""
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      text, re.S | re.M)
    if macro is None:
        raise DesignError(f"{cell} is not in the kit's LEF")
    pins = {}
    for pin in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro.group(1), re.S | re.M):
        name, body = pin.groups()
        direction = re.search(r"DIRECTION (\w+)", body)
        rects, layer = [], None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "li1":
                try:
                    rects.append(Box(*(float(value) for value in words[1:5])))
                except (TypeError, ValueError):
                    raise DesignError(f"{cell} pin {name}: unparsed LEF line "
                                      f"{line.strip()!r}") from None
        pins[name] = (direction.group(1) if direction else None, rects)
    return pins


def kit_pins(cell, path=None):
    """Each pin of a kit cell, as (direction, li1 rectangles in um), from the kit's LEF."""
    return lef_pins(_text(kit_lef() if path is None else path), cell)


def kit_order(cell, path=None):
    """A kit cell's subcircuit pins in the kit's order, from its SPICE library."""
    text = _text(kit_file(SPICE) if path is None else path)
    match = re.search(rf"^\.subckt {re.escape(cell)}((?:[ \t]+\S+)*)[ \t]*\n((?:\+.*\n)*)",
                      text, re.M | re.I)
    if match is None:
        raise DesignError(f"{cell} is not in the kit's SPICE library")
    return match.group(1).split() + match.group(2).replace("+", " ").split()


_SIZES = {}


def kit_sizes(path=None):
    """Width and height of the kit's standard cells by name (um), from its LEF."""
    path = Path(path) if path is not None else kit_lef()
    key = os.fspath(path)
    if key in _SIZES:
        return _SIZES[key]
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"missing {path}") from None
    sizes = {}
    for match in re.finditer(r"MACRO (\S+)(.*?)END \1", text, re.S):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(2))
        if size:
            sizes[match.group(1)] = (float(size.group(1)), float(size.group(2)))
    if not sizes:
        raise DesignError(f"{path}: no cell sizes")
    _SIZES[key] = sizes
    return sizes


def cell_width(name, sizes=None):
    sizes = kit_sizes() if sizes is None else sizes
    try:
        return sizes[name][0]
    except KeyError:
        raise DesignError(f"{name} is not in the kit's LEF") from None


def inverse(driver):
    """The inverting sc_hd cell of the write driver's drive, for WBLB."""
    try:
        return INVERSE[driver]
    except KeyError:
        raise DesignError(f"write driver {driver!r} has no inverting cell of equal drive") from None


def row_extent(row_width, rows, right=WELL_SIDE):
    """Drawn extent of a leaf of kit-cell rows that start with a kit cell.

    right is what the leaf draws past its right edge: a kit cell's n-well,
    or nothing where the rows end in a spacer.
    """
    return Box(-WELL_SIDE, -RAIL_HALF, r(row_width + right), r(rows * ROW + RAIL_HALF))


# =============================================================================
# Leaves
# =============================================================================

def _periphery(design):
    periphery = design.get("periphery")
    if not isinstance(periphery, dict):
        raise DesignError("the design has no periphery section")
    return periphery


def wldrv_rows(design, sizes=None):
    """Cells of one word's row of the driver column, left to right, with x, and
    the column's width with the spacer at the array's edge (um)."""
    periphery = _periphery(design)
    row, x = [], 0.0
    for role, cell in (("rwl", periphery["rwl_driver"]), ("wwl", periphery["wwl_driver"]),
                       ("tap", TAP)):
        row.append((role, cell, r(x)))
        x += cell_width(cell, sizes)
    return row, r(x + WLDRV_SPACER)


def colend_lower(design, sizes=None):
    """Cells of the column end's lower row, left to right, with x (um)."""
    periphery = _periphery(design)
    writer = periphery["write_driver"]
    row, x = [], 0.0
    for role, cell in (("wbl", writer), ("wblb", inverse(writer)), ("tap", TAP)):
        row.append((role, cell, r(x)))
        x += cell_width(cell, sizes)
    return row, r(x)


def enable_cells(design):
    """The corner's cells with their roles: first-level ORs, then the two enables."""
    keeper = _periphery(design)["keeper"]
    if keeper.get("kind") != "gated":
        raise DesignError("only a gated keeper has an enable corner")
    first = math.ceil(design["words"] / max(1, design.get("rbl_split", 1)) / 4)
    cells = [(f"first{index}", FIRST_OR) for index in range(first)]
    return cells + [("enable_or", keeper["enable_or"]), ("enable_nor", keeper["enable_nor"])]


def enable_rows(design, sizes=None):
    """The corner's two rows, lower first, each as (role, cell, x) left to right.

    The RSEL pins run along the top edge in index order.  The lines at the
    two ends of that bus can turn off near the edge, while the inner ones
    pass on down, so the first-level ORs taken from the outside in, half of
    them rounded up, go into the upper row and the rest into the lower row.
    The enable gates follow, one in each row or both in one, as makes the
    corner narrowest, the enable OR in the upper row when that is as narrow.
    Each row ends with a tap.
    """
    cells = enable_cells(design)
    firsts = [entry for entry in cells if entry[0].startswith("first")]
    enables = [entry for entry in cells if not entry[0].startswith("first")]
    outside = []
    while firsts:
        outside.append(firsts.pop(0))
        if firsts:
            outside.append(firsts.pop())

    def index(entry):
        return int(entry[0][len("first"):])

    def width(row):
        return sum(cell_width(cell, sizes) for _, cell in row)

    # the enable gates one in each row, or both in one row
    enable_or, enable_nor = enables
    splits = (([enable_or], [enable_nor]), ([enable_nor], [enable_or]),
              ([enable_or, enable_nor], []), ([], [enable_or, enable_nor]))
    up = (len(outside) + 1) // 2
    choices = []
    for order, (upper_enables, lower_enables) in enumerate(splits):
        upper = sorted(outside[:up], key=index) + upper_enables
        lower = sorted(outside[up:], key=index) + lower_enables
        if upper and lower:
            choices.append((r(max(width(upper), width(lower))), order, [lower, upper]))
    _, _, rows = min(choices, key=lambda choice: choice[:2])
    placed_rows = []
    for row in rows:
        x, entries = 0.0, []
        for role, cell in row + [("tap", TAP)]:
            entries.append((role, cell, r(x)))
            x += cell_width(cell, sizes)
        placed_rows.append((entries, r(x)))
    return placed_rows


def enable_width(design, sizes=None):
    """The corner's width: its longer row and one clear site at its right end.

    The corner's RSEL pins come down the channel left of the driver column,
    whose clear site at the array's edge would narrow that channel, so the
    corner carries a clear site of the same width at its right end.
    """
    return r(max(row_width for _, row_width in enable_rows(design, sizes)) + WLDRV_SPACER)


# =============================================================================
# Area model
# =============================================================================

Leaves = namedtuple("Leaves", "wldrv colend enable")


def leaf_boxes(design, tile_width, sizes=None):
    """Abutment width and height of each leaf, and its drawn extent (um)."""
    from gosport import colend
    words = design["words"]
    _, wl_width = wldrv_rows(design, sizes)
    wldrv = (wl_width, r(words // 2 * 2 * ROW), row_extent(wl_width, words, 0.0))

    colend.check(design, tile_width)
    _, lower = colend_lower(design, sizes)
    if lower > tile_width + 1e-9:
        raise DesignError(f"the column end's data drivers need {lower:.2f} um, "
                          f"more than the tile's {tile_width:.2f} um")
    end = (tile_width, r(2 * ROW), row_extent(tile_width, 2))

    en_width = enable_width(design, sizes)
    enable = (en_width, r(2 * ROW), row_extent(en_width, 2))
    return Leaves(wldrv, end, enable)


def places(design, tile_width, sizes=None):
    """Lower-left corner of each leaf in the block, the array at the origin (um).

    The driver column stands left of the array with its right edge on the
    array's left edge; the column ends sit below the array, one under each
    column; the enable corner sits below the driver column, left of the first
    column end, its right edge on the same line.
    """
    leaves = leaf_boxes(design, tile_width, sizes)
    ends = [(r(column * tile_width), r(-2 * ROW)) for column in range(design["bits"])]
    return {"wldrv": (r(-leaves.wldrv[0]), 0.0),
            "colend": ends,
            "enable": (r(-leaves.enable[0]), r(-2 * ROW))}


def outline(array_box, tile_width, words, bits, wldrv_width, enable_width):
    """Drawn extent of the block from the array's extent and the leaves' widths (um)."""
    wldrv = moved(row_extent(wldrv_width, words, 0.0), -wldrv_width, 0.0)
    enable = moved(row_extent(enable_width, 2), -enable_width, -2 * ROW)
    ends = Box(-WELL_SIDE, -2 * ROW - RAIL_HALF,
               r(bits * tile_width + WELL_SIDE), RAIL_HALF)
    return union([array_box, wldrv, enable, ends])


def array_box(array, words):
    """The array's drawn extent from tile.area: tap strips past the outer rows."""
    overhang = (array["array_height_um"] - words // 2 * array["tile_height_um"]) / 2
    return Box(0.0, -overhang, array["array_width_um"], array["array_height_um"] - overhang)


def block(design, array, sizes=None):
    """Drawn extent of the block (um), from tile.area's array figures."""
    tile_width = array["tile_width_um"]
    leaves = leaf_boxes(design, tile_width, sizes)
    return outline(array_box(array, design["words"]), tile_width, design["words"],
                   design["bits"], leaves.wldrv[0], leaves.enable[0])


def areas(design, sizes=None):
    """Each leaf's drawn area, and the block's extent, area and area per bit."""
    from gosport import tile
    array = tile.area(design, design["words"], design["bits"])
    leaves = leaf_boxes(design, array["tile_width_um"], sizes)
    whole = block(design, array, sizes)
    bits = design["words"] * design["bits"]
    return {
        "leaves": {name: {"width_um": leaf[0], "height_um": leaf[1],
                          "extent_um": list(leaf[2]), "area_um2": box_area(leaf[2])}
                   for name, leaf in zip(Leaves._fields, leaves)},
        "array_um2": array["array_um2"],
        "block_extent_um": list(whole),
        "block_um2": box_area(whole),
        "block_per_bit_um2": box_area(whole) / bits,
    }
