# =============================================================================
# limits.py  corners and PVT points from the limits copy
# =============================================================================

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gosport.design import KIT, DesignError

LIMITS    = Path("signoff") / "rf16x16.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
POINT     = re.compile(r"([a-z]+):([^:]+):([^:]+)")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    """One PVT point: a process corner at one supply and temperature."""
    corner: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}:{self.vdd:g}:{self.temp:g}"


@dataclass(frozen=True)
class Limits:
    path: str
    corners: tuple
    temps: tuple
    vdds: tuple
    specs: tuple = ()
    goals: tuple = ()

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise DesignError(f"{self.path}: no corner named {name}")

    def points(self, corners=None):
        """Every corner at every (temp, vdd) of the rows' ranges."""
        chosen = self.corners if corners is None else [self.corner(name) for name in corners]
        return [Point(corner.name, corner.process, vdd, temp)
                for corner in chosen for temp in self.temps for vdd in self.vdds]

    def point(self, text):
        """A point written as corner:vdd:temp, inside the specification's ranges."""
        match = POINT.fullmatch(text)
        if match is None:
            raise DesignError(f"corner {text!r} is not written as corner:vdd:temp")
        name, vdd, temp = match.groups()
        corner = self.corner(name) if name in self.names else None
        if corner is None:
            raise DesignError(f"corner {text!r}: {name} is not a corner of {self.path}")
        try:
            vdd, temp = float(vdd), float(temp)
        except ValueError:
            raise DesignError(f"corner {text!r}: supply and temperature must be numbers") from None
        if not (math.isfinite(vdd) and math.isfinite(temp)):
            raise DesignError(f"corner {text!r}: supply and temperature must be numbers")
        if not min(self.vdds) <= vdd <= max(self.vdds):
            raise DesignError(f"corner {text!r}: supply {vdd:g} V is outside "
                              f"{min(self.vdds):g} to {max(self.vdds):g} V")
        if not min(self.temps) <= temp <= max(self.temps):
            raise DesignError(f"corner {text!r}: temperature {temp:g} C is outside "
                              f"{min(self.temps):g} to {max(self.temps):g} C")
        return Point(corner.name, corner.process, vdd, temp)

    def row(self, name, sense):
        """The limit of a specification row by its name and sense (max or min)."""
        return self._limit(self.specs, "name", name, sense, f"row {name}", f"row named {name}")

    def goal(self, figure):
        """The max of a goal by its figure."""
        return self._limit(self.goals, "figure", figure, "max", f"goal {figure}", f"goal {figure}")

    def _limit(self, entries, key, wanted, sense, what, missing):
        for entry in entries:
            if entry.get(key) == wanted:
                value = entry.get(sense)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise DesignError(f"{self.path}: {what} has no {sense} limit")
                return float(value)
        raise DesignError(f"{self.path}: no {missing}")

    @property
    def names(self):
        return [corner.name for corner in self.corners]


# =============================================================================
# Reading
# =============================================================================

def load(path=LIMITS):
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML, {error}") from None
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror or error}") from None

    if data.get("kit") != KIT:
        raise DesignError(f"{path}: kit {data.get('kit')!r} is not {KIT}")

    corners = []
    for entry in _tables(path, data, "corner"):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DesignError(f"{path}: a corner has no name")
        try:
            corner = Corner(name, str(entry["process"]),
                            _finite(path, f"corner {name}", entry, "vdd"),
                            _finite(path, f"corner {name}", entry, "temp"))
        except KeyError:
            raise DesignError(f"{path}: corner {name} lacks process, vdd or temp") from None
        if corner.process not in PROCESSES:
            raise DesignError(f"{path}: corner {corner.name}: process "
                              f"{corner.process!r} is not one of {', '.join(PROCESSES)}")
        if corner.name in [other.name for other in corners]:
            raise DesignError(f"{path}: corner {corner.name} appears twice")
        corners.append(corner)
    if not corners:
        raise DesignError(f"{path}: no corner is listed")

    # Rows and goals
    specs = _rows(path, data, "spec", "name", "row", "a row has no name")
    goals = _rows(path, data, "goal", "figure", "goal", "a goal has no figure")

    temps, vdds = set(), set()
    for row in specs:
        ranges = row.get("at", {})
        if not isinstance(ranges, dict):
            raise DesignError(f"{path}: row {row['name']}: at is not a table")
        temps.update(_numbers(path, row, ranges.get("temp", [])))
        vdds.update(_numbers(path, row, ranges.get("vdd", [])))
    if not temps or not vdds:
        raise DesignError(f"{path}: no row gives temperature and supply ranges")
    return Limits(path, tuple(corners), tuple(sorted(temps)), tuple(sorted(vdds)), specs, goals)


def _tables(path, data, key):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise DesignError(f"{path}: {key} is not an array of tables")
    return entries


def _rows(path, data, key, label, what, unnamed):
    """Rows of one kind, each named once, with finite limits where given."""
    rows = []
    for row in _tables(path, data, key):
        name = row.get(label)
        if not isinstance(name, str) or not name:
            raise DesignError(f"{path}: {unnamed}")
        if name in [other[label] for other in rows]:
            raise DesignError(f"{path}: {what} {name} appears twice")
        for sense in ("max", "min"):
            if sense in row:
                _finite(path, f"{what} {name}", row, sense)
        rows.append(row)
    return tuple(rows)


def _finite(path, where, entry, key):
    # TOML reads inf and nan as floats, and a limit of either is never crossed
    value = entry[key]
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value)):
        raise DesignError(f"{path}: {where}: {key} {value!r} is not a finite number")
    return float(value)


def _numbers(path, row, value):
    values = value if isinstance(value, list) else [value]
    for item in values:
        if (isinstance(item, bool) or not isinstance(item, (int, float))
                or not math.isfinite(item)):
            raise DesignError(f"{path}: row {row.get('name')}: range value "
                              f"{item!r} is not a number")
    return [float(item) for item in values]
