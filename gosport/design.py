# =============================================================================
# design.py  design file loading and rule checks
# =============================================================================

import contextlib
import json
import math
import os
import re
import tempfile

FORMAT     = 1
KIT        = "sky130"
MIN_WIDTH  = 0.42
MIN_LENGTH = 0.15
GRID_NM    = 5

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

BLOCK_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class DesignError(Exception):
    """A design file that cannot be used, with a one-line reason."""


# =============================================================================
# Loading
# =============================================================================

def load(path):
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

    try:
        check(data)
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

    if not _is_int(data.get("format")) or data["format"] != FORMAT:
        raise DesignError(f"format {data.get('format')!r} is not {FORMAT}")
    if data.get("kit") != KIT:
        raise DesignError(f"kit {data.get('kit')!r} is not {KIT}")

    block = data.get("block")
    if not isinstance(block, str) or not BLOCK_NAME.fullmatch(block):
        raise DesignError(f"block {block!r} is not a cell name")

    for key in ("words", "bits"):
        value = data.get(key)
        if not _is_int(value) or value < 1:
            raise DesignError(f"{key} {value!r} is not a positive integer")
    if data["words"] % 2:
        raise DesignError(f"words {data['words']} is odd, "
                          "but pair tiles hold two words each")

    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise DesignError("devices is not an object")
    for name in DEVICES:
        if name not in devices:
            raise DesignError(f"device {name} is missing")
    for name, device in devices.items():
        if name not in DEVICES:
            raise DesignError(f"device {name} is not part of the pair cell")
        _check_device(name, device)


def _check_device(name, device):
    if not isinstance(device, dict):
        raise DesignError(f"device {name} is not an object")

    kind = device.get("type")
    if kind not in ("nfet", "pfet"):
        raise DesignError(f"device {name}: type {kind!r} is not nfet or pfet")
    if kind != DEVICES[name]:
        raise DesignError(f"device {name}: type {kind} "
                          f"should be {DEVICES[name]}")

    for key, label, minimum in (("w", "width", MIN_WIDTH),
                                ("l", "length", MIN_LENGTH)):
        value = device.get(key)
        if not _is_number(value):
            raise DesignError(f"device {name}: {label} {value!r} "
                              "is not a number")

        # Sizes are compared in whole nanometres to avoid float noise at
        # the minimum, so 0.42 passes and 0.41 fails.
        nanometres = value * 1000
        rounded = round(nanometres)
        if abs(nanometres - rounded) > 1e-6 or rounded % GRID_NM:
            raise DesignError(f"device {name}: {label} {value} um is off "
                              f"the {GRID_NM / 1000} um grid")
        if rounded < round(minimum * 1000):
            raise DesignError(f"device {name}: {label} {value} um is below "
                              f"the minimum of {minimum} um")


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


# =============================================================================
# Output files
# =============================================================================

def atomic_write(path, text):
    path = os.fspath(path)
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
