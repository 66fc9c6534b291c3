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
from collections import namedtuple
from pathlib import Path

from gosport import layout, netlist
from gosport.design import DesignError, atomic_write
from gosport.netlist import PAIR, REPO, source_name

FORMAT     = 1
SCHEMATIC  = REPO / "cells" / f"{PAIR}.spice"
DONE       = "gosport-cellcap: done"
TILE       = "gosport-cellcap: tile"
TOLERANCE  = 1e-4
DIGITS     = 4
SIZE_UM    = 5e-4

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


def run(design, design_path, out):
    out = os.fspath(out)
    folder = os.path.dirname(os.path.abspath(out))
    if not os.path.isdir(folder):
        raise DesignError(f"output folder {os.path.dirname(out)} does not exist")

    magic, magicrc = layout.tools()
    schematic = _schematic(design, design_path)
    text, tile = _extract(design, design_path, magic, magicrc)

    extracted = parse_netlist(text, f"extracted {PAIR}.spice", EXTRACTED_KEYS)
    devices, nets = map_devices(schematic, extracted)
    check_sizes(design, devices)
    result = summarise(schematic, extracted, devices, nets, tile,
                       source_name(design_path))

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
        layout.run(design, design_path, os.fspath(work))

        # Magic leaves the junctions of sky130 devices to the models, so
        # every capacitor it writes is wiring. cthresh 0 keeps the smallest.
        script = work / "extract.tcl"
        atomic_write(script,
                     f"load {PAIR}\n"
                     "set bbox [property FIXED_BBOX]\n"
                     f'puts "{TILE} $bbox [cif scale out]"\n'
                     "extract all\n"
                     "ext2spice cthresh 0\n"
                     "ext2spice format ngspice\n"
                     "ext2spice subcircuit top on\n"
                     "ext2spice\n"
                     f'puts "{DONE}"\n'
                     "quit -noprompt\n")
        return _run_magic(magic, magicrc, script, work / "mag")
    finally:
        shutil.rmtree(work, ignore_errors=True)
        if created:
            _remove_empty(build)


def _run_magic(magic, magicrc, script, folder):
    log = script.parent / "extract.out"
    with open(log, "w", encoding="utf-8") as stream:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", os.fspath(magicrc),
             os.fspath(script)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
            stderr=subprocess.STDOUT)
    output = [line.strip() for line in
              log.read_text(encoding="utf-8", errors="replace").splitlines()]

    # Magic exits 0 after a Tcl error, so the done line and the netlist decide
    netlist = folder / f"{PAIR}.spice"
    written = netlist.is_file() and netlist.stat().st_size > 0
    if result.returncode != 0 or DONE not in output or not written:
        for line in output:
            if "Error" in line:
                raise DesignError(f"magic: {line}")
        if result.returncode != 0:
            raise DesignError(f"magic extraction did not finish (exit {result.returncode})")
        if not written:
            raise DesignError(f"magic extraction did not finish, no {PAIR}.spice")
        raise DesignError("magic extraction did not finish")

    text = netlist.read_text(encoding="utf-8", errors="replace")
    return text, tile_from_log(output)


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


def _remove_empty(folder):
    try:
        os.rmdir(folder)
    except OSError:
        pass


# =============================================================================
# Netlist parser
# =============================================================================

def parse_netlist(text, source, keys):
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
    if cell != PAIR:
        raise DesignError(f"{source} holds subcircuit {cell}, not {PAIR}")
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
# Summary
# =============================================================================

def summarise(schematic, extracted, devices, names, tile, design_source):
    nets = list(schematic.ports)
    for device in schematic.devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets:
                nets.append(net)

    # Coupling, both ends
    coupling = {net: {} for net in nets}
    for capacitor in extracted.capacitors:
        first, second = names[capacitor.first], names[capacitor.second]
        if first == second:
            raise DesignError(f"extracted capacitor {capacitor.name} has "
                              f"both ends on {first}")
        for near, other in ((first, second), (second, first)):
            coupling[near][other] = coupling[near].get(other, 0.0) + capacitor.fF
    coupling = {net: {other: coupling[net][other] for other in nets
                      if other in coupling[net]} for net in nets}
    wire = {net: sum(coupling[net].values()) for net in nets}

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

    return _rounded({
        "format":      FORMAT,
        "generator":   f"gosport cellcap {design_source}",
        "design":      design_source,
        "cell":        PAIR,
        "tile_um":     tile,
        "wire_ff":     wire,
        "coupling_ff": coupling,
        "devices":     table,
        "diffusion":   diffusion,
    })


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
