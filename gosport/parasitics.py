# =============================================================================
# parasitics.py  net capacitances of the pair tile and column
# =============================================================================

from gosport.design import DesignError

# Metal 3 word lines of the pair tile: 0.3 um wide at 0.047 ohm per square
M3_SHEET_OHM = 0.047
M3_WIDTH_UM  = 0.3

# Gate loads of each net of the pair, by device
GATES = {
    "RWL0": ("g2", "g6", "n1"), "RWL1": ("g4", "g8", "n3"),
    "WWL0": ("wa0", "wa0b"),    "WWL1": ("wa1", "wa1b"),
    "x":    ("p1", "n2", "n4"),
    "q0":   ("pu1", "pd1", "g1", "g5"), "qb0": ("pu0", "pd0"),
    "q1":   ("pu3", "pd3", "g3", "g7"), "qb1": ("pu2", "pd2"),
}


def half(kind, side):
    """The half of a device's own swing that a net in one half of the supply covers."""
    if side is None:
        return None
    nearer = (side == "below") == (kind == "nfet")
    return "lower" if nearer else "upper"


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
        """Junction and drain overlap capacitance on a net, scaled to the design's widths."""
        total = 0.0
        extracted = self.cellcap["diffusion"].get(name, {})
        for kind, geometry in extracted.items():
            width = sum(self.devices[device]["w"] for device, entry in self.cellcap["devices"].items()
                        if entry["type"] == kind and name in (entry["d"], entry["s"]))
            drawn = geometry["width_um"]
            if drawn <= 0:
                continue
            area = geometry["area_um2"] * width / drawn

            # The extracted perimeter runs round the whole drain, both width edges
            # included. The models leave the gate edge out of the sidewall and
            # count it in the drain overlap, so it is taken off here.
            perimeter = geometry["perimeter_um"] + 2 * (width - drawn)
            total += point.junction_cap(kind, area, perimeter - width, half(kind, side))
            total += point.overlap_cap(kind, width, half(kind, side))
        return total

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
        return M3_SHEET_OHM * self.width_um / M3_WIDTH_UM
