# =============================================================================
# layout.py  Magic layout run of the pair cell and array
# =============================================================================

import os
import shutil
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

from gosport import colend, enable, geometry, tile, wldrv
from gosport.design import DesignError, atomic_write
from gosport.netlist import PAIR, array_name

PACKAGE     = Path(__file__).resolve().parent
LAYOUT_TCL  = PACKAGE / "magic" / "layout.tcl"
MAGICRC     = Path("sky130A", "libs.tech", "magic", "sky130A.magicrc")
DONE        = "gosport-layout: done"
FOLDERS     = {"mag": ".mag", "gds": ".gds"}

Block = namedtuple("Block", "name words bits")

# The periphery leaves of a block's design, drawn after its array
LEAVES = (wldrv, colend, enable)


def expected_cells(design, pair=None, blocks=()):
    if pair is not None:
        return [pair] + [block.name for block in blocks]
    return ([PAIR, array_name(design)] + [leaf.NAME for leaf in LEAVES]
            + [block.name for block in blocks])


def run(design, design_path, build="build", pair=None, blocks=()):
    """Draw the pair tile and array, or with pair the tile alone under that name, and any blocks."""
    magic, magicrc = tools()
    cells = expected_cells(design, pair, blocks)

    created = not os.path.isdir(build)
    os.makedirs(build, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".layout-", dir=build)).resolve()
    try:
        _write_scripts(design, work, pair, blocks)
        _run_magic(magic, magicrc, work, cells)
        if pair is None:
            geometry.check(work / "gds", design, [leaf.NAME for leaf in LEAVES])
        _collect(work, build)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        if created:
            _remove_empty(build)
        raise
    shutil.rmtree(work, ignore_errors=True)
    return [os.path.join(build, folder, cell + suffix)
            for cell in cells for folder, suffix in FOLDERS.items()]


# =============================================================================
# Checks before any write
# =============================================================================

def tools():
    magic = shutil.which("magic")
    if magic is None:
        raise DesignError("magic is not on PATH")

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    magicrc = Path(root) / MAGICRC
    if not magicrc.is_file():
        raise DesignError(f"missing {magicrc}")

    if not LAYOUT_TCL.is_file():
        raise DesignError(f"missing {LAYOUT_TCL}")
    return magic, magicrc


# =============================================================================
# Scripts
# =============================================================================

def _write_scripts(design, work, pair=None, blocks=()):
    lines = [
        f"set design(pair) {pair or PAIR}",
        f"set design(tile_only) {int(pair is not None)}",
        f"set design(array) {array_name(design)}",
        f"set design(words) {design['words']}",
        f"set design(bits) {design['bits']}",
        f"set design(out) {_tcl_word(work)}",
    ]
    for name, device in design["devices"].items():
        lines.append(f"set design(w,{name}) {device['w']}")
        lines.append(f"set design(l,{name}) {device['l']}")
        lines.append(f"set design(fingers,{name}) {device.get('fingers', 1)}")
    if blocks:
        entries = " ".join(f"{block.name} {block.words} {block.bits}" for block in blocks)
        lines.append(f"set design(blocks) {{{entries}}}")
    lines += tile.tcl(design)
    if pair is None:
        entries = []
        for leaf in LEAVES:
            lines += leaf.tcl(design)
            entries.append(f"{leaf.TCL} {leaf.PROC} {leaf.NAME}")
        lines.append(f"set design(leaves) {{{' '.join(entries)}}}")
    atomic_write(work / "params.tcl", "\n".join(lines) + "\n")

    # Magic stays at its prompt after a script, so quit explicitly
    atomic_write(work / "run.tcl",
                 f"source {_tcl_word(work / 'params.tcl')}\n"
                 f"source {_tcl_word(LAYOUT_TCL)}\n"
                 "quit -noprompt\n")


def _tcl_word(path):
    return "{" + os.fspath(path) + "}"


# =============================================================================
# Magic run
# =============================================================================

def _run_magic(magic, magicrc, work, cells):
    log = work / "magic.out"
    with open(log, "w", encoding="utf-8") as stream:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", os.fspath(magicrc),
             "run.tcl"],
            cwd=work, stdin=subprocess.DEVNULL, stdout=stream,
            stderr=subprocess.STDOUT)
    output = log.read_text(encoding="utf-8", errors="replace").splitlines()

    # Magic exits 0 after a Tcl error, so the done line and the files decide
    missing = [f"{folder}/{cell}{suffix}"
               for cell in cells for folder, suffix in FOLDERS.items()
               if not _written(work / folder / (cell + suffix))]
    done = DONE in (line.strip() for line in output)
    if result.returncode == 0 and done and not missing:
        return

    for line in output:
        if "Error" in line:
            raise DesignError(f"magic: {line.strip()}")
    if result.returncode != 0:
        raise DesignError(f"magic did not finish (exit {result.returncode})")
    if missing:
        raise DesignError(f"magic did not finish, no {missing[0]}")
    raise DesignError("magic did not finish")


def _written(path):
    return path.is_file() and path.stat().st_size > 0


def _collect(work, build):
    for folder in FOLDERS:
        target = Path(build) / folder
        target.mkdir(parents=True, exist_ok=True)
        for path in sorted((work / folder).iterdir()):
            if path.is_file():
                os.replace(path, target / path.name)


def _remove_empty(folder):
    try:
        os.rmdir(folder)
    except OSError:
        pass
