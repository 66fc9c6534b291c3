# =============================================================================
# synthetic.py  square-law characterisation data for unit tests
# =============================================================================

import math

import numpy as np

WIDTHS  = [0.42, 0.5, 0.55, 0.64, 0.74, 0.84, 1.0, 1.26, 1.68, 2.0]
LENGTHS = [0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
VS      = [0.0, 0.25, 0.5, 0.75, 1.0]
CELLS   = {"buf_1": 4.0, "buf_2": 2.0, "buf_4": 1.0, "buf_8": 0.5, "buf_16": 0.25,
           "or4_1": 5.0, "or4_2": 2.5, "or4_4": 1.25, "nor4_1": 6.0, "nor4_2": 3.0,
           "nor4_4": 1.5, "inv_1": 3.0, "inv_2": 1.5, "inv_4": 0.75, "inv_8": 0.375,
           "inv_16": 0.1875}
LOADS   = [5, 10, 20, 40, 80, 160, 320]


def current(gain, w, l, vg, vd, vs, vt0=0.45):
    """Smoothed square-law drain current with body effect (uA)."""
    if vd < vs:
        return -current(gain, w, l, vg, vs, vd, vt0)
    vt = vt0 + 0.15 * (math.sqrt(0.7 + vs) - math.sqrt(0.7))
    overdrive = 0.05 * math.log1p(math.exp(min((vg - vs - vt) / 0.05, 60.0)))
    vds = vd - vs
    beta = gain * w / l
    if vds >= overdrive:
        return 0.5 * beta * overdrive ** 2 * (1 + 0.1 * (vds - overdrive))
    return beta * (overdrive * vds - vds * vds / 2)


def table(gain, w, l, v):
    return [[[current(gain, w, l, vg, vd, vs) for vd in v] for vg in v] for vs in VS]


def point(vdd=1.8, temp=27.0, nfet=200.0, pfet=80.0, cell_scale=1.0):
    """One PVT point in the characterisation's format."""
    v = [vdd * index / 36 for index in range(37)]
    sizes = [(w, 0.15) for w in WIDTHS] + [(0.42, l) for l in LENGTHS]
    fets = {kind: [{"w": w, "l": l, "id_ua": table(gain, w, l, v)} for w, l in sizes]
            for kind, gain in (("nfet", nfet), ("pfet", pfet))}
    coefficients = {"gate_area_ff_um2": 8.0, "gate_width_ff_um": 0.3, "overlap_ff_um": 0.3,
                    "junction_area_ff_um2": 1.0, "junction_perimeter_ff_um": 0.2}
    caps = {kind: {**coefficients, **{f"{key}_lower": 0.9 * value for key, value in coefficients.items()}}
            for kind in ("nfet", "pfet")}
    mismatch = {kind: [{"w": 0.42, "l": 0.15, "samples": 64, "sigma_id_pct": 5.0,
                        "sigma_vt_mv": 20.0}] for kind in ("nfet", "pfet")}
    cells = {}
    for name, resistance in CELLS.items():
        ns = cell_scale * resistance * 0.001
        entry = {"loads_ff": LOADS, "input_slew_ns": 0.05, "input_ff": 2.0,
                 "r_low_ohm": resistance * 250.0, "r_high_ohm": resistance * 500.0}
        for edge, factor in (("rise", 1.0), ("fall", 0.7)):
            entry[edge] = {"delay_ns": [0.05 + factor * ns * load for load in LOADS],
                           "slew_ns": [0.03 + 2 * factor * ns * load for load in LOADS]}
        cells[f"sky130_fd_sc_hd__{name}"] = entry
    return {"temp": temp, "vdd": vdd, "v": v, "vs": VS, "fets": fets, "stacks": {},
            "caps": caps, "mismatch": mismatch, "vtc": [], "cells": cells}


def as_array(point_data, kind, w, l):
    for entry in point_data["fets"][kind]:
        if entry["w"] == w and entry["l"] == l:
            return np.asarray(entry["id_ua"])
    raise KeyError((kind, w, l))
