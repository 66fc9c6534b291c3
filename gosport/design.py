# =============================================================================
# design.py  design file loading and rule checks
# =============================================================================

import contextlib
import json
import math
import os
import re
import tempfile

from gosport import tile
from gosport.errors import DesignError

FORMAT      = 3
KIT         = "sky130"
MIN_WIDTH   = 0.42
MIN_LENGTH  = 0.15
GRID_NM     = 5
MAX_FINGERS = 4
MAX_ROW     = 1.0

# Largest sizes the generators and the characterisation cover
MAX_PAIR_WIDTH    = 4.0
MAX_PAIR_LENGTH   = 2.0
MAX_PERIPH_WIDTH  = 8.0
MAX_PERIPH_LENGTH = 8.0

KEYS        = {"format", "generator", "kit", "block", "cell", "words", "bits",
               "rbl_split", "vdd", "note", "tile", "devices", "periphery", "sizing"}
DEVICE_KEYS = {"type", "w", "l", "fingers"}
ROWS        = {"nfet": "nfet_row", "pfet": "pfet_row"}
CELLS       = ("andnor-pair",)
SPLITS      = (1, 2, 4)
MODELLED    = (1,)
BUFFERS     = tuple(f"sky130_fd_sc_hd__buf_{drive}" for drive in (1, 2, 4, 8, 16))
ENABLE_OR   = tuple(f"sky130_fd_sc_hd__or4_{drive}" for drive in (1, 2, 4))
ENABLE_NOR  = tuple(f"sky130_fd_sc_hd__nor4_{drive}" for drive in (1, 2, 4))
KEEPERS     = ("static", "gated")

# Devices of the AND-NOR pair cell and their types
DEVICES = {
    "pu0": "pfet", "pd0": "nfet", "pu1": "pfet", "pd1": "nfet",
    "wa0": "nfet", "wa0b": "nfet",
    "pu2": "pfet", "pd2": "nfet", "pu3": "pfet", "pd3": "nfet",
    "wa1": "nfet", "wa1b": "nfet",
    "g1": "pfet", "g2": "pfet", "g3": "pfet", "g4": "pfet",
    "g5": "nfet", "g6": "nfet", "g7": "nfet", "g8": "nfet",
    "p1": "pfet", "n1": "nfet", "n2": "nfet", "n3": "nfet", "n4": "nfet",
}

# Devices that the tile draws in one finger, and groups folded alike
STORAGE = ("pu0", "pd0", "pu1", "pd1", "wa0", "wa0b",
           "pu2", "pd2", "pu3", "pd3", "wa1", "wa1b")
FOLDS   = (("g5", "g6", "g7", "g8"),
           ("n1", "n2", "n3", "n4"),
           ("g1", "g2", "g3", "g4"))

BLOCK_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


# =============================================================================
# Loading
# =============================================================================

def load(path):
    return read_json(path, check)


def read_json(path, rules=None):
    """A JSON file with no repeated key and no NaN or infinity, or a one-line reason.

    rules, when given, is called on the data and its reason gets the path.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise DesignError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror or error}") from None

    try:
        data = json.loads(text, object_pairs_hook=_unique_keys,
                          parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON, {error.msg} at line "
                          f"{error.lineno} column {error.colno}") from None
    except ValueError as error:
        raise DesignError(f"{path}: {error}") from None

    if rules is not None:
        try:
            rules(data)
        except DesignError as error:
            raise DesignError(f"{path}: {error}") from None
    return data


def _unique_keys(pairs):
    result = {}
    for key, value in pairs:
        if key in result:
            raise ValueError(f"key {key!r} appears twice")
        result[key] = value
    return result


def _refuse_constant(name):
    raise ValueError(f"{name} is not a number")


# =============================================================================
# Rule checks
# =============================================================================

def check(data):
    if not isinstance(data, dict):
        raise DesignError("top level is not an object")
    _known_keys(data, KEYS, "the design")

    if not _is_int(data.get("format")) or data["format"] != FORMAT:
        raise DesignError(f"format {data.get('format')!r} is not {FORMAT}")
    if data.get("kit") != KIT:
        raise DesignError(f"kit {data.get('kit')!r} is not {KIT}")

    block = data.get("block")
    if not isinstance(block, str) or not BLOCK_NAME.fullmatch(block):
        raise DesignError(f"block {block!r} is not a cell name")

    check_shape(data.get("words"), data.get("bits"), data.get("rbl_split"))
    if data.get("cell") not in CELLS:
        raise DesignError(f"cell {data.get('cell')!r} is not one of {', '.join(CELLS)}")
    if not _is_number(data.get("vdd")) or not 1.0 <= data["vdd"] <= 2.0:
        raise DesignError(f"vdd {data.get('vdd')!r} is not a 1.8 V class supply")
    for key in ("note", "generator"):
        if key in data and not isinstance(data[key], str):
            raise DesignError(f"{key} is not text")
    if "sizing" in data and not isinstance(data["sizing"], dict):
        raise DesignError("sizing is not an object")

    rows = _check_tile(data.get("tile"))

    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise DesignError("devices is not an object")
    for name in DEVICES:
        if name not in devices:
            raise DesignError(f"device {name} is missing")
    for name, device in devices.items():
        if name not in DEVICES:
            raise DesignError(f"device {name} is not part of the pair cell")
        if not isinstance(device, dict):
            raise DesignError(f"device {name} is not an object")
        _known_keys(device, DEVICE_KEYS, f"device {name}")
        kind = device.get("type")
        if kind not in ("nfet", "pfet"):
            raise DesignError(f"device {name}: type {kind!r} is not nfet or pfet")
        if kind != DEVICES[name]:
            raise DesignError(f"device {name}: type {kind} "
                              f"should be {DEVICES[name]}")
        _check_size(f"device {name}", device, MAX_PAIR_WIDTH, MAX_PAIR_LENGTH)
        _check_fingers(name, device, rows[kind])
    _check_folds(devices)

    _check_periphery(data.get("periphery"))

    tile.check(data)


def check_shape(words, bits, split):
    """Word and bit counts and the read bit-line split of a block."""
    for key, value in (("words", words), ("bits", bits)):
        if not _is_int(value) or value < 1:
            raise DesignError(f"{key} {value!r} is not a positive integer")
    if words % 2:
        raise DesignError(f"words {words} is odd, but pair tiles hold two words each")
    if not _is_int(split) or split not in SPLITS:
        raise DesignError(f"rbl_split {split!r} is not one of 1, 2 or 4")
    if words % (2 * split):
        raise DesignError(f"words {words} does not divide into "
                          f"{split} read bit lines of whole pairs")

    # A split that only shortens the bit line would claim a circuit that
    # does not exist, so it is refused until its model is written
    if split not in MODELLED:
        raise DesignError(f"rbl_split {split} is not modelled yet: the equations, the area "
                          "and the array have no combine gate, no parking of idle sub-lines "
                          "and no data latch, so only rbl_split 1 can be sized or drawn")


# =============================================================================
# Finger plans
# =============================================================================

def _check_tile(tile):
    """Diffusion row heights of the pair tile in nm, by device type."""
    if not isinstance(tile, dict):
        raise DesignError("tile is not an object")
    _known_keys(tile, set(ROWS.values()), "tile")

    rows = {}
    for kind, key in ROWS.items():
        if key not in tile:
            raise DesignError(f"tile {key} is missing")
        rows[kind] = _bounded(f"tile {key}", "height", tile[key], MIN_WIDTH,
                              MAX_ROW, "the largest of")
    return rows


def _check_fingers(name, device, row):
    where = f"device {name}"
    if "fingers" not in device:
        raise DesignError(f"{where}: fingers is missing")
    count = device["fingers"]
    if not _is_int(count) or not 1 <= count <= MAX_FINGERS:
        raise DesignError(f"{where}: fingers {count!r} is not a whole number "
                          f"from 1 to {MAX_FINGERS}")
    if name in STORAGE and count != 1:
        raise DesignError(f"{where}: fingers {count}, but storage devices "
                          "are drawn in one finger")

    width = _nm(device["w"])
    if all(_finger_fault(width, plan, row) for plan in range(1, MAX_FINGERS + 1)):
        raise DesignError(f"{where}: width {device['w']} um is no finger plan "
                          f"in a {_um(row)} um row")

    fault = _finger_fault(width, count, row)
    finger = _um(width // count)
    split = f"width {device['w']} um in {count} finger{'s' if count > 1 else ''}"
    if fault == "grid":
        raise DesignError(f"{where}: {split} is off the {GRID_NM / 1000} um grid")
    if fault == "narrow":
        raise DesignError(f"{where}: {split} makes fingers of {finger} um, "
                          f"below the minimum of {MIN_WIDTH} um")
    if fault == "tall":
        raise DesignError(f"{where}: {split} makes fingers of {finger} um, "
                          f"taller than the {_um(row)} um row")


def _finger_fault(width, count, row):
    """Why width in nm can't be drawn as count fingers in a row, or None."""
    finger, rest = divmod(width, count)
    if rest or finger % GRID_NM:
        return "grid"
    if finger < _nm(MIN_WIDTH):
        return "narrow"
    if finger > row:
        return "tall"
    return None


def _check_folds(devices):
    for group in FOLDS:
        first = group[0]
        for name in group[1:]:
            if devices[name]["fingers"] != devices[first]["fingers"]:
                raise DesignError(
                    f"device {name}: fingers {devices[name]['fingers']} is not "
                    f"{first}'s {devices[first]['fingers']}, and "
                    f"{group[0]} to {group[-1]} fold together")


def _check_periphery(periphery):
    if not isinstance(periphery, dict):
        raise DesignError("periphery is not an object")
    _known_keys(periphery, {"rwl_driver", "wwl_driver", "write_driver",
                            "keeper", "dataout"}, "periphery")
    for key in ("rwl_driver", "wwl_driver", "write_driver"):
        if periphery.get(key) not in BUFFERS:
            raise DesignError(f"periphery {key} {periphery.get(key)!r} is not "
                              f"one of {', '.join(BUFFERS)}")

    keeper = periphery.get("keeper")
    if not isinstance(keeper, dict):
        raise DesignError("periphery keeper is not an object")
    kind = keeper.get("kind")
    if kind not in KEEPERS:
        raise DesignError(f"periphery keeper kind {kind!r} is not static or gated")
    allowed = {"kind", "nfet", "pfet"}
    if kind == "gated":
        allowed |= {"enable_or", "enable_nor"}
        if keeper.get("enable_or") not in ENABLE_OR:
            raise DesignError(f"periphery keeper enable_or {keeper.get('enable_or')!r} "
                              f"is not one of {', '.join(ENABLE_OR)}")
        if keeper.get("enable_nor") not in ENABLE_NOR:
            raise DesignError(f"periphery keeper enable_nor {keeper.get('enable_nor')!r} "
                              f"is not one of {', '.join(ENABLE_NOR)}")
    _known_keys(keeper, allowed, "periphery keeper")
    _check_pair_of_fets("periphery keeper", keeper)

    dataout = periphery.get("dataout")
    if not isinstance(dataout, dict):
        raise DesignError("periphery dataout is not an object")
    _known_keys(dataout, {"inv1", "inv2"}, "periphery dataout")
    for stage in ("inv1", "inv2"):
        inverter = dataout.get(stage)
        if not isinstance(inverter, dict):
            raise DesignError(f"periphery dataout {stage} is not an object")
        _known_keys(inverter, {"nfet", "pfet"}, f"periphery dataout {stage}")
        _check_pair_of_fets(f"periphery dataout {stage}", inverter)


def _check_pair_of_fets(where, entry):
    for kind in ("nfet", "pfet"):
        device = entry.get(kind)
        if not isinstance(device, dict):
            raise DesignError(f"{where} {kind} is not an object")
        _known_keys(device, {"w", "l"}, f"{where} {kind}")
        _check_size(f"{where} {kind}", device, MAX_PERIPH_WIDTH, MAX_PERIPH_LENGTH)


def _check_size(where, device, max_width, max_length):
    for key, label, minimum, maximum in (("w", "width", MIN_WIDTH, max_width),
                                         ("l", "length", MIN_LENGTH, max_length)):
        _bounded(where, label, device.get(key), minimum, maximum,
                 "the largest drawn and characterised,")


def _bounded(where, label, value, minimum, maximum, largest):
    """A size in whole nanometres between its minimum and its largest."""
    rounded = _nanometres(where, label, value)
    if rounded < _nm(minimum):
        raise DesignError(f"{where}: {label} {value} um is below "
                          f"the minimum of {minimum} um")
    if rounded > _nm(maximum):
        raise DesignError(f"{where}: {label} {value} um is past "
                          f"{largest} {maximum} um")
    return rounded


def _nanometres(where, label, value):
    """A size in um as whole nanometres on the grid."""
    if not _is_number(value):
        raise DesignError(f"{where}: {label} {value!r} is not a number")

    # Sizes are compared in whole nanometres to avoid float noise at
    # the minimum, so 0.42 passes and 0.41 fails.
    nanometres = value * 1000
    rounded = round(nanometres)
    if abs(nanometres - rounded) > 1e-6 or rounded % GRID_NM:
        raise DesignError(f"{where}: {label} {value} um is off "
                          f"the {GRID_NM / 1000} um grid")
    return rounded


def _nm(value):
    return round(value * 1000)


def _um(nanometres):
    return nanometres / 1000


def _known_keys(entry, allowed, where):
    unknown = sorted(set(entry) - set(allowed))
    if unknown:
        raise DesignError(f"{where} has an unknown key {unknown[0]!r}")


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


# =============================================================================
# Output files
# =============================================================================

def check_output(path, option="-o"):
    """Refuse an output that can't be a file or that is marked read-only."""
    path = os.fspath(path)
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        raise DesignError(f"{option} {path}: no folder {folder}")
    if os.path.isdir(path):
        raise DesignError(f"{option} {path} is a folder, not a file")

    # Replacing by rename would pass over a file marked read-only, and root
    # passes every permission check, so the mode bits are read directly
    if os.path.lexists(path) and not os.stat(path).st_mode & 0o222:
        raise DesignError(f"{option} {path} has no write permission")


def atomic_write(path, text):
    path = os.fspath(path)
    check_output(path, "output")
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(
        dir=folder, prefix=f".{os.path.basename(path)}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)

        # mkstemp creates the file private, so give it the usual mode
        os.chmod(temporary, 0o666 & ~_umask())
        os.replace(temporary, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(temporary)
        raise


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask
