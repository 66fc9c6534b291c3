# =============================================================================
# cellcap.py  wiring and diffusion of the extracted pair tile
# =============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter, namedtuple
from pathlib import Path

from gosport import layout, netlist
from gosport.design import DesignError, atomic_write
from gosport.netlist import PAIR, REPO, source_name

FORMAT     = 2
SCHEMATIC  = REPO / "cells" / f"{PAIR}.spice"
DONE       = "gosport-cellcap: done"
TILE       = "gosport-cellcap: tile"
EXTENT     = "gosport-cellcap: extent"
BLOCK      = "gosport-cellcap: block"
USE        = "gosport-cellcap: use"
TOLERANCE  = 1e-4
DIGITS     = 4
SIZE_UM    = 5e-4
SUBSTRATE  = "VSUBS"

# Nets that run through the tile into its neighbours, by direction
COLUMN_NETS = ("WBL", "WBLB", "RBL")
ROW_NETS    = ("WWL0", "WWL1", "RWL0", "RWL1")
SUPPLY_NETS = ("VPWR", "VGND")

# Blocks of pair tiles as (columns, rows); the middle tile is column 1, row 1
FULL       = (3, 3)
SHORT      = (3, 2)
NARROW     = (2, 3)
SMALL      = (2, 2)
SPANS      = (FULL, SHORT, NARROW, SMALL)
MIDDLE     = 1
EXTRACTION = "middle tile of a 3 x 3 block"
ALONE      = "tile alone"

SIDES = {
    (1, 0): "north", (-1, 0): "south", (0, 1): "east", (0, -1): "west",
    (1, 1): "northeast", (1, -1): "northwest",
    (-1, 1): "southeast", (-1, -1): "southwest",
}

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}
KINDS = ("nfet", "pfet")

SCHEMATIC_KEYS = ("w", "l")
EXTRACTED_KEYS = ("w", "l", "ad", "as", "pd", "ps")

CAPACITANCE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([pfa]?)")
TO_FF       = {"": 1e15, "p": 1e3, "f": 1.0, "a": 1e-3}
UNSIGNED    = re.compile(r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?")
NUMBER      = re.compile(r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?")

Netlist   = namedtuple("Netlist", "cell ports devices capacitors")
Device    = namedtuple("Device", "name kind drain gate source body size")
Capacitor = namedtuple("Capacitor", "name first second fF")

# A net of a block: row and column of its tile, None along a direction it runs
Place     = namedtuple("Place", "row column name")

USE_NET   = re.compile(r"r([0-9]+)c([0-9]+)/(.+)")
INTEGERS  = re.compile(r"-?[0-9]+")


def block_name(span):
    columns, rows = span
    return f"{PAIR}_{columns}x{rows}"


def run(design, design_path, out):
    out = os.fspath(out)
    folder = os.path.dirname(os.path.abspath(out))
    if not os.path.isdir(folder):
        raise DesignError(f"output folder {os.path.dirname(out)} does not exist")

    magic, magicrc = layout.tools()
    schematic = _schematic(design, design_path)
    texts, output = _extract(design, design_path, magic, magicrc)
    tile = tile_from_log(output)
    check_placement(output)

    extracted = parse_netlist(texts[PAIR], f"extracted {PAIR}.spice", EXTRACTED_KEYS)
    devices, nets = map_devices(schematic, extracted)
    check_sizes(design, devices)
    blocks = {span: read_block(texts[block_name(span)], span, extracted, nets)
              for span in SPANS}
    result = summarise(schematic, extracted, devices, nets, tile,
                       source_name(design_path), blocks)
    check(result, "fresh extraction")

    atomic_write(out, dump(result))
    return [out]


# =============================================================================
# Schematic
# =============================================================================

# Rendered from the design itself, since a folded design has more devices
# than the committed schematic
def _schematic(design, design_path):
    with tempfile.TemporaryDirectory(prefix="gosport-cellcap-") as folder:
        path = netlist.render(design, design_path, folder, PAIR)[0]
        return read_schematic(path)


def read_schematic(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DesignError(f"{source_name(path)}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{source_name(path)}: {error}") from None
    return parse_netlist(text, source_name(path), SCHEMATIC_KEYS)


# =============================================================================
# Drawing and extraction
# =============================================================================

def _extract(design, design_path, magic, magicrc):
    build = "build"
    created = not os.path.isdir(build)
    os.makedirs(build, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".cellcap-", dir=build)).resolve()
    try:
        # The blocks come from the array generator, so their tiles abut
        # exactly as in the array
        blocks = [layout.Block(block_name(span), 2 * span[1], span[0]) for span in SPANS]
        layout.run(design, design_path, os.fspath(work), pair=PAIR, blocks=blocks)
        cells = [PAIR] + [block.name for block in blocks]

        # Magic leaves the junctions of sky130 devices to the models, so
        # every capacitor it writes is wiring. cthresh 0 keeps the smallest.
        lines = [f"load {PAIR}",
                 "set bbox [property FIXED_BBOX]",
                 f'puts "{TILE} $bbox [cif scale out]"',
                 "select top cell",
                 f'puts "{EXTENT} [select bbox]"']
        for block in blocks:
            lines += [f"load {block.name}",
                      f'puts "{BLOCK} {block.name} [property FIXED_BBOX]"',
                      f"foreach use [cellname list childinst {block.name}] {{",
                      "    select clear",
                      "    select cell $use",
                      f'    puts "{USE} {block.name} $use [instance list celldef $use] '
                      '[select bbox]"',
                      "}"]
        for cell in cells:
            lines += [f"load {cell}",
                      "extract all",
                      "ext2spice cthresh 0",
                      "ext2spice format ngspice",
                      "ext2spice subcircuit top on",
                      "ext2spice"]
        lines += [f'puts "{DONE}"', "quit -noprompt"]
        script = work / "extract.tcl"
        atomic_write(script, "\n".join(lines) + "\n")
        return _run_magic(magic, magicrc, script, work / "mag", cells)
    finally:
        shutil.rmtree(work, ignore_errors=True)
        if created:
            _remove_empty(build)


def _run_magic(magic, magicrc, script, folder, cells):
    log = script.parent / "extract.out"
    with open(log, "w", encoding="utf-8") as stream:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", os.fspath(magicrc),
             os.fspath(script)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
            stderr=subprocess.STDOUT)
    output = [line.strip() for line in
              log.read_text(encoding="utf-8", errors="replace").splitlines()]

    # Magic exits 0 after a Tcl error, so the done line and the netlists decide
    missing = [cell for cell in cells if not _written(folder / f"{cell}.spice")]
    if result.returncode != 0 or DONE not in output or missing:
        for line in output:
            if "Error" in line:
                raise DesignError(f"magic: {line}")
        if result.returncode != 0:
            raise DesignError(f"magic extraction did not finish (exit {result.returncode})")
        if missing:
            raise DesignError(f"magic extraction did not finish, no {missing[0]}.spice")
        raise DesignError("magic extraction did not finish")

    texts = {cell: (folder / f"{cell}.spice").read_text(encoding="utf-8", errors="replace")
             for cell in cells}
    return texts, output


def _written(path):
    return path.is_file() and path.stat().st_size > 0


def tile_from_log(output):
    lines = [line for line in output if line.startswith(TILE)]
    fields = lines[-1][len(TILE):].split() if lines else []
    if len(fields) != 5 or not all(NUMBER.fullmatch(field) for field in fields):
        raise DesignError(f"magic gave no abutment box (FIXED_BBOX) of {PAIR}")
    left, bottom, right, top, scale = (float(field) for field in fields)
    width, height = (right - left) * scale, (top - bottom) * scale
    if width <= 0 or height <= 0:
        raise DesignError(f"the abutment box of {PAIR} is empty")
    return {"width": width, "height": height}


def check_placement(output):
    """Every block holds its pair tiles at whole tile steps, and nothing else."""
    tile = _box(output, f"{TILE} ", f"abutment box (FIXED_BBOX) of {PAIR}", 5)[:4]
    extent = _box(output, f"{EXTENT} ", f"extent of {PAIR}", 4)
    width, height = tile[2] - tile[0], tile[3] - tile[1]

    for span in SPANS:
        name = block_name(span)
        columns, rows = span
        box = _box(output, f"{BLOCK} {name} ", f"abutment box of {name}", 4)
        wanted = [tile[0], tile[1], tile[0] + columns * width, tile[1] + rows * height]
        if box != wanted:
            raise DesignError(f"the abutment box of {name} is not {columns} x {rows} tiles")

        uses = {}
        for line in output:
            if line.startswith(f"{USE} {name} "):
                fields = line[len(USE) + len(name) + 2:].split()
                if len(fields) != 6 or not all(INTEGERS.fullmatch(field) for field in fields[2:]):
                    raise DesignError(f"magic gave no placement of a tile in {name}")
                if fields[0] in uses:
                    raise DesignError(f"{name} repeats tile {fields[0]}")
                uses[fields[0]] = (fields[1], [int(field) for field in fields[2:]])

        for row in range(rows):
            for column in range(columns):
                use = f"r{row}c{column}"
                if use not in uses:
                    raise DesignError(f"{name} has no tile {use}")
                cell, found = uses.pop(use)
                if cell != PAIR:
                    raise DesignError(f"tile {use} of {name} is {cell}, not {PAIR}")
                step = [column * width, row * height] * 2
                if found != [edge + offset for edge, offset in zip(extent, step)]:
                    raise DesignError(f"tile {use} of {name} is not {PAIR} at "
                                      f"column {column}, row {row}")
        if uses:
            raise DesignError(f"{name} has an extra cell {sorted(uses)[0]}")


def _box(output, prefix, what, count):
    lines = [line for line in output if line.startswith(prefix)]
    fields = lines[-1][len(prefix):].split() if lines else []
    if len(fields) != count or not all(NUMBER.fullmatch(field) for field in fields):
        raise DesignError(f"magic gave no {what}")
    values = [float(field) for field in fields[:4]]
    if not all(value.is_integer() for value in values):
        raise DesignError(f"magic gave the {what} off the internal grid")
    return [int(value) for value in values] + [float(field) for field in fields[4:]]


def _remove_empty(folder):
    try:
        os.rmdir(folder)
    except OSError:
        pass


# =============================================================================
# Netlist parser
# =============================================================================

def parse_netlist(text, source, keys, wanted=PAIR):
    cell, ports, ended = None, None, False
    devices, capacitors, names = [], [], set()

    for number, line in _statements(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if cell is not None or len(words) < 2:
                _refuse(source, number, words)
            cell, ports = words[1], words[2:]
            continue
        if first == ".end" and ended:
            continue
        if cell is None or ended:
            _refuse(source, number, words, "lies outside the subcircuit")
        if first == ".ends":
            ended = True
            continue

        if first.startswith("x"):
            item = _device(words, keys)
        elif first.startswith("c"):
            item = _capacitor(words)
        else:
            item = None
        if item is None:
            _refuse(source, number, words)
        if item.name in names:
            _refuse(source, number, words, f"repeats {item.name}")
        names.add(item.name)
        (devices if isinstance(item, Device) else capacitors).append(item)

    if cell is None:
        raise DesignError(f"{source} holds no .subckt")
    if cell != wanted:
        raise DesignError(f"{source} holds subcircuit {cell}, not {wanted}")
    if not ended:
        raise DesignError(f"{source} ends before .ends")
    return Netlist(cell, ports, devices, capacitors)


def _refuse(source, number, words, reason="does not parse"):
    shown = " ".join(words)
    if len(shown) > 60:
        shown = shown[:57] + "..."
    raise DesignError(f"{source} line {number} {reason}: {shown}")


def _statements(text):
    """Logical lines with their first line number, comments removed."""
    statement = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statement is None:
                yield number, line
                continue
            statement = (statement[0], statement[1] + " " + line[1:])
            continue
        if statement is not None:
            yield statement
        statement = (number, line)
    if statement is not None:
        yield statement


def _device(words, keys):
    if len(words) != 6 + len(keys) or words[5] not in MODELS:
        return None
    size = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in keys or key in size or not UNSIGNED.fullmatch(value):
            return None
        size[key] = float(value)
    drain, gate, source, body = words[1:5]
    return Device(words[0], MODELS[words[5]], drain, gate, source, body, size)


def _capacitor(words):
    if len(words) != 4:
        return None
    match = CAPACITANCE.fullmatch(words[3])
    if match is None:
        return None
    value = float(match.group(1)) * TO_FF[match.group(2)]
    return Capacitor(words[0], words[1], words[2], value)


# =============================================================================
# Mapping onto the schematic
# =============================================================================

def map_devices(schematic, extracted):
    """Extracted device of each schematic device, schematic name of each net."""
    wanted, found = len(schematic.devices), len(extracted.devices)
    if found != wanted:
        raise DesignError(f"the extracted tile has {found} devices, "
                          f"the schematic {wanted}")
    for kind in KINDS:
        wanted = sum(device.kind == kind for device in schematic.devices)
        found = sum(device.kind == kind for device in extracted.devices)
        if found != wanted:
            raise DesignError(f"the extracted tile has {found} {kind} devices, "
                              f"the schematic {wanted}")
    ports = set(schematic.ports)
    if set(extracted.ports) != ports:
        absent = sorted(ports - set(extracted.ports))
        extra = sorted(set(extracted.ports) - ports)
        reason = (f"lacks port {absent[0]}" if absent else f"has an extra port {extra[0]}")
        raise DesignError(f"the extracted tile {reason}")

    search = _Search(schematic, extracted, ports)
    search.run()
    if not search.solutions:
        name = search.stuck.name[1:] if search.stuck else "?"
        raise DesignError(f"the extracted devices do not map onto {source_name(SCHEMATIC)}, "
                          f"no device fits {name} after {search.deepest} of "
                          f"{len(schematic.devices)} were placed")
    # Two mappings would leave the device geometry to chance
    if len(search.solutions) > 1:
        raise DesignError(f"the extracted devices map onto {source_name(SCHEMATIC)} "
                          "in more than one way")
    devices, forward = search.solutions[0]

    # Every extracted net must carry a schematic name, capacitor ends included
    names = {theirs: mine for mine, theirs in forward.items()}
    names.update({port: port for port in ports})
    for capacitor in extracted.capacitors:
        for net in (capacitor.first, capacitor.second):
            if net not in names:
                raise DesignError(f"extracted net {net} of capacitor "
                                  f"{capacitor.name} is on no device or port")
    return devices, names


class _Search:
    """Depth-first search for every one-to-one mapping, stopped at two."""

    def __init__(self, schematic, extracted, ports):
        self.schematic = schematic.devices
        self.extracted = extracted.devices
        self.ports = ports
        self.forward, self.backward = {}, {}
        self.placed, self.used = {}, set()
        self.solutions = []
        self.deepest, self.stuck = 0, None

    def run(self):
        self._place()

    def _place(self):
        if len(self.solutions) > 1:
            return
        remaining = [device for device in self.schematic
                     if device.name not in self.placed]
        if not remaining:
            self.solutions.append((dict(self.placed), dict(self.forward)))
            return

        # The device with the most nets already fixed cuts the search most
        device = max(remaining, key=self._fixed)
        if len(self.placed) >= self.deepest:
            self.deepest, self.stuck = len(self.placed), device

        for candidate in self.extracted:
            if candidate.name in self.used or candidate.kind != device.kind:
                continue
            orders = [(candidate.drain, candidate.source)]
            if candidate.source != candidate.drain:
                orders.append((candidate.source, candidate.drain))
            for drain, source in orders:
                pairs = ((device.gate, candidate.gate), (device.body, candidate.body),
                         (device.drain, drain), (device.source, source))
                added = self._bind(pairs)
                if added is None:
                    continue
                self.placed[device.name] = candidate
                self.used.add(candidate.name)
                self._place()
                del self.placed[device.name]
                self.used.discard(candidate.name)
                self._unbind(added)

    def _fixed(self, device):
        nets = (device.drain, device.gate, device.source)
        return sum(net in self.ports or net in self.forward for net in nets)

    def _bind(self, pairs):
        added = []
        for mine, theirs in pairs:
            if mine in self.ports or theirs in self.ports:
                fits = mine == theirs
            elif mine in self.forward:
                fits = self.forward[mine] == theirs
            elif theirs in self.backward:
                fits = False
            else:
                self.forward[mine] = theirs
                self.backward[theirs] = mine
                added.append(mine)
                fits = True
            if not fits:
                self._unbind(added)
                return None
        return added

    def _unbind(self, added):
        for mine in added:
            del self.backward[self.forward.pop(mine)]


def check_sizes(design, devices):
    for schematic_name, device in devices.items():
        name = schematic_name[1:]
        drawn = dict(design["devices"][name.split("_")[0]])
        drawn["w"] /= drawn.get("fingers", 1)
        for key in ("w", "l"):
            if abs(device.size[key] - drawn[key]) > SIZE_UM:
                raise DesignError(f"device {name} is extracted with {key}="
                                  f"{device.size[key]:g} um, the design has {drawn[key]:g}")


# =============================================================================
# Blocks of pair tiles
# =============================================================================

def read_block(text, span, extracted, names):
    """Capacitance between the places of a block, both orders, in fF."""
    name = block_name(span)
    netlist = parse_netlist(text, f"extracted {name}.spice", EXTRACTED_KEYS, name)
    places, owners = {}, {}

    def place(net):
        if net not in places:
            found = _place(net, names, span)
            # One net for each place, else a tile is cut off from its line
            if owners.setdefault(found, net) != net:
                raise DesignError(f"{_describe(found)} is split into {owners[found]} "
                                  f"and {net} in {name}")
            places[net] = found
        return places[net]

    # Tiles by the nets of their own devices
    tiles = {}
    for device in netlist.devices:
        own = {(found.row, found.column) for found in
               map(place, (device.drain, device.gate, device.source, device.body))
               if found.row is not None and found.column is not None}
        if len(own) != 1:
            raise DesignError(f"device {device.name} of {name} lies on "
                              f"{len(own)} tiles' own nets, not one")
        tiles.setdefault(own.pop(), []).append(device)

    wanted = Counter(_signature(device, names.get) for device in extracted.devices)
    columns, rows = span
    for row in range(rows):
        for column in range(columns):
            found = tiles.pop((row, column), [])
            if len(found) != len(extracted.devices):
                raise DesignError(f"tile r{row}c{column} of {name} has {len(found)} "
                                  f"devices, the pair tile {len(extracted.devices)}")
            signatures = Counter(_signature(device, lambda net: _own(place(net), row, column))
                                 for device in found)
            if signatures != wanted:
                raise DesignError(f"tile r{row}c{column} of {name} is wired unlike the pair tile")

    capacitance = {}
    for capacitor in netlist.capacitors:
        first, second = place(capacitor.first), place(capacitor.second)
        if first == second:
            raise DesignError(f"capacitor {capacitor.name} of {name} has both "
                              f"ends on {_describe(first)}")
        for pair in ((first, second), (second, first)):
            capacitance[pair] = capacitance.get(pair, 0.0) + capacitor.fF
    return capacitance


def _place(net, names, span):
    if net == SUBSTRATE:
        return Place(None, None, "VGND")
    match = USE_NET.fullmatch(net)
    if match is None or match.group(3) not in names:
        raise DesignError(f"net {net} of {block_name(span)} is on no net of a pair tile")
    row, column, own = int(match.group(1)), int(match.group(2)), names[match.group(3)]
    if column >= span[0] or row >= span[1]:
        raise DesignError(f"net {net} of {block_name(span)} is on a tile outside the block")
    if own in COLUMN_NETS:
        return Place(None, column, own)
    if own in ROW_NETS:
        return Place(row, None, own)
    if own in SUPPLY_NETS:
        return Place(None, None, own)
    return Place(row, column, own)


def _own(place, row, column):
    """Schematic name of a place as the tile at row, column sees it."""
    if place.row not in (None, row) or place.column not in (None, column):
        return None
    return place.name


def _describe(place):
    if place.row is None and place.column is None:
        return place.name
    if place.row is None:
        return f"{place.name} of column {place.column}"
    if place.column is None:
        return f"{place.name} of row {place.row}"
    return f"{place.name} of tile r{place.row}c{place.column}"


def _signature(device, name):
    return (device.kind, name(device.gate), frozenset((name(device.drain), name(device.source))),
            name(device.body), round(device.size["w"], 3), round(device.size["l"], 3))


def middle(net):
    """Place of a net of the middle tile."""
    if net in COLUMN_NETS:
        return Place(None, MIDDLE, net)
    if net in ROW_NETS:
        return Place(MIDDLE, None, net)
    if net in SUPPLY_NETS:
        return Place(None, None, net)
    return Place(MIDDLE, MIDDLE, net)


def share(blocks, mine, other):
    """The middle tile's share of the capacitance between two places.

    Returns None when the pair belongs to another tile of a line that runs
    through the middle tile, else the value and the step to the other's tile.
    A pair that runs along a direction together is taken as the difference of
    blocks three and two tiles long, so that both ends of the line cancel.
    """
    if mine.row is None and other.row is not None and other.row != MIDDLE:
        return None
    if mine.column is None and other.column is not None and other.column != MIDDLE:
        return None
    along_columns = mine.row is None and other.row is None
    along_rows = mine.column is None and other.column is None

    key = (mine, other)
    value = blocks[FULL].get(key, 0.0)
    if along_columns:
        value -= blocks[SHORT].get(key, 0.0)
    if along_rows:
        value -= blocks[NARROW].get(key, 0.0)
    if along_columns and along_rows:
        value += blocks[SMALL].get(key, 0.0)

    rows = other.row - MIDDLE if mine.row is not None and other.row is not None else 0
    columns = other.column - MIDDLE if mine.column is not None and other.column is not None else 0
    return value, (rows, columns)


def _order(place):
    """Places sorted the same way in every run, lines (no row or column) first."""
    return (place.row is not None, place.row or 0, place.column is not None,
            place.column or 0, place.name)


def surroundings(blocks, nets):
    """In-tile coupling and coupling to the neighbours' nets of the middle tile."""
    coupling = {net: {} for net in nets}
    neighbour = {net: {} for net in nets}
    for net in nets:
        mine = middle(net)
        partners = {other for span in SPANS for first, other in blocks[span] if first == mine}
        for other in sorted(partners, key=_order):
            found = share(blocks, mine, other)
            if found is None:
                continue
            value, step = found
            if round(value, DIGITS) < 0:
                raise DesignError(f"{net} has {value:.4f} fF to {_describe(other)}, "
                                  "so the blocks do not difference cleanly")
            if other.name not in nets:
                raise DesignError(f"{_describe(other)} is no net of the pair schematic")
            if step == (0, 0):
                coupling[net][other.name] = value
            else:
                neighbour[net][f"{SIDES[step]}.{other.name}"] = value

    order = {name: index for index, name in enumerate(nets)}
    sides = {side: index for index, side in enumerate(SIDES.values())}

    def position(key):
        side, name = key.split(".", 1)
        return sides[side], order[name]

    coupling = {net: {other: coupling[net][other] for other in nets if other in coupling[net]}
                for net in nets}
    neighbour = {net: {key: neighbour[net][key] for key in sorted(neighbour[net], key=position)}
                 for net in nets}
    return coupling, neighbour


# =============================================================================
# Summary
# =============================================================================

def summarise(schematic, extracted, devices, names, tile, design_source, blocks=None):
    """The cellcap record; without blocks the wiring is that of the tile alone."""
    nets = list(schematic.ports)
    for device in schematic.devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets:
                nets.append(net)

    if blocks is None:
        coupling, neighbour = _alone(extracted, names, nets), None
    else:
        if set(schematic.ports) != set(COLUMN_NETS + ROW_NETS + SUPPLY_NETS):
            raise DesignError(f"the ports of {source_name(SCHEMATIC)} are not the "
                              "bit, word and supply lines a block is read by")
        coupling, neighbour = surroundings(blocks, nets)
    wire = {net: sum(coupling[net].values()) + sum((neighbour or {}).get(net, {}).values())
            for net in nets}

    # Devices and diffusion per net
    table, diffusion = {}, {net: {kind: {"area_um2": 0.0, "perimeter_um": 0.0,
                                         "width_um": 0.0} for kind in KINDS}
                            for net in nets}
    for device in schematic.devices:
        found = devices[device.name]
        drain, gate, source = (names[found.drain], names[found.gate],
                               names[found.source])
        size = found.size
        table[device.name[1:]] = {
            "type": found.kind, "w": size["w"], "l": size["l"],
            "d": drain, "g": gate, "s": source,
            "ad": size["ad"], "as": size["as"], "pd": size["pd"], "ps": size["ps"],
        }
        for net, area, perimeter in ((drain, size["ad"], size["pd"]),
                                     (source, size["as"], size["ps"])):
            entry = diffusion[net][found.kind]
            entry["area_um2"] += area
            entry["perimeter_um"] += perimeter
        for net in {drain, source}:
            diffusion[net][found.kind]["width_um"] += size["w"]

    result = {
        "format":       FORMAT,
        "generator":    f"gosport cellcap {design_source}",
        "design":       design_source,
        "cell":         PAIR,
        "extraction":   ALONE if blocks is None else EXTRACTION,
        "tile_um":      tile,
        "wire_ff":      wire,
        "coupling_ff":  coupling,
        "neighbour_ff": neighbour,
        "devices":      table,
        "diffusion":    diffusion,
    }
    if neighbour is None:
        del result["neighbour_ff"]
    return _rounded(result)


def _alone(extracted, names, nets):
    coupling = {net: {} for net in nets}
    for capacitor in extracted.capacitors:
        first, second = names[capacitor.first], names[capacitor.second]
        if first == second:
            raise DesignError(f"extracted capacitor {capacitor.name} has "
                              f"both ends on {first}")
        for near, other in ((first, second), (second, first)):
            coupling[near][other] = coupling[near].get(other, 0.0) + capacitor.fF
    return {net: {other: coupling[net][other] for other in nets if other in coupling[net]}
            for net in nets}


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, float):
        # adding 0.0 turns a rounded -0.0 into 0.0
        return round(value, DIGITS) + 0.0
    return value


def dump(result):
    """JSON with one line for each entry below the top level."""
    lines = []
    keys = list(result)
    for index, key in enumerate(keys):
        comma = "," if index < len(keys) - 1 else ""
        value = result[key]
        if isinstance(value, dict) and value and all(isinstance(item, dict)
                                                     for item in value.values()):
            lines.append(f"  {json.dumps(key)}: {{")
            inner = list(value)
            for position, name in enumerate(inner):
                tail = "," if position < len(inner) - 1 else ""
                lines.append(f"    {json.dumps(name)}: {json.dumps(value[name])}{tail}")
            lines.append(f"  }}{comma}")
        else:
            lines.append(f"  {json.dumps(key)}: {json.dumps(value)}{comma}")
    return "{\n" + "\n".join(lines) + "\n}\n"


# =============================================================================
# Record check
# =============================================================================

def check(data, source):
    """Refuse a record whose wiring sections do not agree with one another."""
    def refuse(where, what):
        raise DesignError(f"{source}: {where} {what}")

    if data.get("format") != FORMAT:
        refuse("format", f"is {data.get('format')!r}, not {FORMAT}")
    if data.get("extraction") != EXTRACTION:
        refuse("extraction", f"is {data.get('extraction')!r}, not {EXTRACTION!r}")
    wire = data.get("wire_ff")
    if not isinstance(wire, dict) or not wire:
        refuse("wire_ff", "is not an object")

    for section in ("coupling_ff", "neighbour_ff"):
        table = data.get(section)
        if not isinstance(table, dict):
            refuse(section, "is not an object")
        if list(table) != list(wire):
            refuse(section, "does not list the nets of wire_ff")
        for net, row in table.items():
            if not isinstance(row, dict):
                refuse(f"{section}.{net}", "is not an object")
            for key, value in row.items():
                if not _is_number(value) or value < 0:
                    refuse(f"{section}.{net}.{key}", f"{value!r} is not a capacitance")

    coupling, neighbour = data["coupling_ff"], data["neighbour_ff"]
    for net, row in coupling.items():
        for other, value in row.items():
            if other == net:
                refuse(f"coupling_ff.{net}", "lists itself")
            if other not in wire:
                refuse(f"coupling_ff.{net}.{other}", "is no net of the tile")
            if coupling[other].get(net) != value:
                refuse(f"coupling_ff.{net}.{other}", f"differs from coupling_ff.{other}.{net}")
    for net, row in neighbour.items():
        for key in row:
            side, dot, other = key.partition(".")
            if not dot or side not in SIDES.values() or other not in wire:
                refuse(f"neighbour_ff.{net}.{key}", "is not a side and a net of the tile")

    # Each entry is rounded on its own, so the sum may stray by half a digit each
    for net, value in wire.items():
        if not _is_number(value):
            refuse(f"wire_ff.{net}", f"{value!r} is not a number")
        terms = list(coupling[net].values()) + list(neighbour[net].values())
        slack = 0.5 * 10 ** -DIGITS * (len(terms) + 1) + 1e-9
        if abs(value - sum(terms)) > slack:
            refuse(f"wire_ff.{net}", f"{value!r} is not the sum {sum(terms):.4f} of its "
                   "coupling and neighbour entries")


# =============================================================================
# Stale check
# =============================================================================

def differences(committed, fresh, where=""):
    """Readable lines for every field that differs, numbers within 1e-4."""
    if isinstance(committed, dict) and isinstance(fresh, dict):
        lines = []
        for key in committed:
            if key not in fresh:
                lines.append(f"{where}{key}: only in the committed file")
        for key in fresh:
            if key not in committed:
                lines.append(f"{where}{key}: only in the fresh extraction")
        for key in committed:
            if key in fresh:
                lines += differences(committed[key], fresh[key], f"{where}{key}.")
        return lines

    label = where.rstrip(".")
    if _is_number(committed) and _is_number(fresh):
        # a hair of slack so that two values rounded 1e-4 apart still agree
        if abs(committed - fresh) <= TOLERANCE * (1 + 1e-6):
            return []
    elif type(committed) is type(fresh) and committed == fresh:
        return []
    return [f"{label}: {committed!r} committed, {fresh!r} fresh"]


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))
