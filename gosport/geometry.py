# =============================================================================
# geometry.py  leaf pins against the bit array's, from the drawn GDS
# =============================================================================

from pathlib import Path

from gosport import tile
from gosport.errors import DesignError

# Magic's label and drawing layers of the metals in the kit's GDS
LABELS  = {(67, 5): "li", (68, 5): "m1", (69, 5): "m2", (70, 5): "m3", (71, 5): "m4"}
DRAWING = {"li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
TOLERANCE = 0.0005      # um, a tenth of the grid
PROBE     = 0.005       # um, the metal sampled inside a leaf's edge

BIT_LINES  = ("WBL", "WBLB", "RBL")
WORD_LINES = ("RWL", "WWL")


def _db():
    try:
        import klayout.db as db
    except ImportError:
        raise DesignError("the klayout Python module is not installed") from None
    return db


class Drawn:
    """Labels and metal of one cell of a GDS file."""

    def __init__(self, path, name):
        db = _db()
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"missing {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise DesignError(f"{path}: {error}") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise DesignError(f"{path} has no cell {name}")
        self.path, self.name = path, name
        self.labels = {}
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            layer = LABELS.get((info.layer, info.datatype))
            if layer is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    self.labels.setdefault(text.string, []).append(
                        (layer, text.x * dbu, text.y * dbu))
        self.metal = {}

    def label(self, name):
        found = self.labels.get(name)
        if not found:
            raise DesignError(f"{self.path}: no label {name} in {self.name}")
        if len(found) > 1:
            raise DesignError(f"{self.path}: label {name} appears {len(found)} times in {self.name}")
        return found[0]

    def covers(self, layer, x1, y1, x2, y2):
        """Whether the cell's metal of layer, with its subcells', covers the box (um)."""
        db = _db()
        if layer not in self.metal:
            number, datatype = DRAWING[layer]
            index = self.layout.find_layer(number, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.metal[layer] = region.merged()
        dbu = self.layout.dbu
        probe = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        return (probe - self.metal[layer]).is_empty()


def _same(a, b):
    return abs(a - b) <= TOLERANCE


def colend_pins(colend, array, design):
    """Problems of the column end's bit-line pins against every column of the array."""
    pitch = tile.um(tile.place(design).width)
    height = colend_height(colend)
    problems = []
    for port in BIT_LINES:
        layer, x, y = colend.label(port)
        if not colend.covers(layer, x - PROBE, height - PROBE, x + PROBE, height):
            problems.append(f"{colend.name} {port}: no {layer} at its top edge at x {x:.3f}")
        for column in range(design["bits"]):
            name = f"{port}[{column}]"
            wanted_layer, wanted_x, _ = array.label(name)
            wanted_x -= column * pitch
            if layer != wanted_layer or not _same(x, wanted_x):
                problems.append(f"{colend.name} {port} on {layer} at x {x:.4f}, "
                                f"array {name} on {wanted_layer} at x {wanted_x:.4f}")
    return problems


def wldrv_pins(wldrv, array, design):
    """Problems of the driver column's word-line pins against the array's."""
    width = leaf_width(wldrv)
    problems = []
    for word in range(design["words"]):
        for port in WORD_LINES:
            name = f"{port}[{word}]"
            layer, _, y = wldrv.label(name)
            wanted_layer, _, wanted_y = array.label(name)
            if not wldrv.covers(layer, width - PROBE, y - PROBE, width, y + PROBE):
                problems.append(f"{wldrv.name} {name}: no {layer} at its right edge at y {y:.3f}")
            if layer != wanted_layer or not _same(y, wanted_y):
                problems.append(f"{wldrv.name} {name} on {layer} at y {y:.4f}, "
                                f"array on {wanted_layer} at y {wanted_y:.4f}")
    return problems


def abutment(drawn):
    """The cell's abutment box (um): Magic's FIXED_BBOX, written as the boundary layer."""
    db = _db()
    index = drawn.layout.find_layer(235, 4)
    boxes = [] if index is None else [shape.dbox for shape in drawn.cell.shapes(index).each()]
    if len(boxes) != 1:
        raise DesignError(f"{drawn.path}: {drawn.name} has {len(boxes)} boundary boxes, not 1")
    box = boxes[0]
    if not isinstance(box, db.DBox):
        raise DesignError(f"{drawn.path}: {drawn.name} boundary is not a box")
    return box


def leaf_width(drawn):
    box = abutment(drawn)
    if not _same(box.left, 0.0):
        raise DesignError(f"{drawn.path}: {drawn.name} abutment box starts at x {box.left:.3f}")
    return box.right


def colend_height(drawn):
    box = abutment(drawn)
    if not _same(box.bottom, 0.0):
        raise DesignError(f"{drawn.path}: {drawn.name} abutment box starts at y {box.bottom:.3f}")
    return box.top


def check(gds, design, names=None):
    """Refuse leaves whose pins miss the array's; gds is the folder of the drawn cells.

    names limits the check to the leaves of those cell names.
    """
    from gosport import colend, netlist, wldrv
    gds = Path(gds)
    names = {colend.NAME, wldrv.NAME} if names is None else set(names)
    array = Drawn(gds / f"{netlist.array_name(design)}.gds", netlist.array_name(design))
    problems = []
    if colend.NAME in names:
        problems += colend_pins(Drawn(gds / f"{colend.NAME}.gds", colend.NAME), array, design)
    if wldrv.NAME in names:
        problems += wldrv_pins(Drawn(gds / f"{wldrv.NAME}.gds", wldrv.NAME), array, design)
    if problems:
        raise DesignError("; ".join(problems[:4]) + (f" and {len(problems) - 4} more"
                                                      if len(problems) > 4 else ""))
