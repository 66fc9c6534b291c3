# =============================================================================
# test_model.py  sizing equations on synthetic and known cases
# =============================================================================

import copy
import json
import math

import numpy as np
import pytest

import synthetic
from conftest import DESIGN, REPO
from gosport import model
from gosport.tables import PointData

CELLCAP = REPO / "designs" / "cellcap.json"


@pytest.fixture(scope="module")
def cellcap():
    return json.loads(CELLCAP.read_text())


@pytest.fixture(scope="module")
def typical():
    return PointData("tt", "tt", synthetic.point())


@pytest.fixture
def design():
    return json.loads(DESIGN.read_text())


def steep(grid, trip):
    """An inverter that switches within 2 mV of its trip point, on a 1 V supply."""
    return np.clip((trip + 0.001 - grid) / 0.002, 0.0, 1.0)


# =============================================================================
# Largest square
# =============================================================================

@pytest.mark.parametrize("a, b, high, low", [(0.4, 0.5, 0.4, 0.5), (0.5, 0.4, 0.5, 0.4)])
def test_largest_squares_of_an_unbalanced_cell(a, b, high, low):
    grid = np.linspace(0.0, 1.0, 2001)
    found = model.largest_squares(grid, steep(grid, a), steep(grid, b))
    assert found == pytest.approx((high, low), abs=0.01)
    assert min(found) == pytest.approx(min(high, low), abs=0.01)


def test_square_side_is_not_its_diagonal():
    grid = np.linspace(0.0, 1.0, 2001)
    high, low = model.largest_squares(grid, steep(grid, 0.5), steep(grid, 0.5))
    assert high == pytest.approx(0.5, abs=0.01)
    assert low == pytest.approx(0.5, abs=0.01)


def test_cell_with_one_state_has_no_margin():
    grid = np.linspace(0.0, 1.0, 2001)
    flat = 0.2 * (1.0 - grid)
    assert model.largest_squares(grid, flat, steep(grid, 0.5)) == (0.0, 0.0)
    assert not model.holds_one(grid, flat, steep(grid, 0.5))
    assert model.holds_one(grid, steep(grid, 0.5), steep(grid, 0.5))


def test_tail_past_a_held_state_is_not_a_lobe():
    # Curve A reaches only 0.9 V, so past the state at q = 0.9 the curves part again
    grid = np.linspace(0.0, 1.0, 2001)
    short = 0.9 * steep(grid, 0.5)
    high, low = model.largest_squares(grid, short, steep(grid, 0.5))
    assert high == pytest.approx(0.4, abs=0.01)
    assert low == pytest.approx(0.5, abs=0.01)


def test_rising_curve_refused():
    grid = np.linspace(0.0, 1.0, 11)
    with pytest.raises(model.ModelError, match="not monotonic"):
        model.largest_squares(grid, grid, steep(grid, 0.5))


# =============================================================================
# Keeper rule and worst point
# =============================================================================

@pytest.mark.parametrize("one, zero, passes", [
    (1.161, 0.2, True), (1.159, 0.2, False),
    (1.7, 0.439, True), (1.7, 0.441, False),
])
def test_keeper_rule_edges(one, zero, passes):
    # trip 0.8 V at 1.8 V: a 1 must reach 1.16 V and a 0 stay below 0.44 V
    margin = model.keeper_rule(one, zero, 0.8, 1.8)
    assert (margin > 0) == passes


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_by_value(first, second):
    results = {"ss:1.62:-40": {"t": first}, "ss:1.62:125": {"t": second}}
    slower = "ss:1.62:-40" if first > second else "ss:1.62:125"
    faster = "ss:1.62:125" if slower == "ss:1.62:-40" else "ss:1.62:-40"
    assert model.worst(results, "t", "max") == (max(first, second), slower)
    assert model.worst(results, "t", "min") == (min(first, second), faster)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst({}, "t", "max")


# =============================================================================
# Integration and stacks against closed forms
# =============================================================================

def test_integration_of_an_rc_edge():
    # 10 fF charged through 10 kohm from 1.8 V: 50 % at RC ln 2 = 69.3 ps
    def flow(t, values, step):
        return [(1.8 - values[0]) / 10e3 * 1e6]
    trace = model.integrate([0.0], [10.0], flow, 0.0, 1.0, 1.8)[0]
    assert trace.crossing(0.9, True) == pytest.approx(0.1 * math.log(2), rel=0.02)
    assert trace.crossing(0.9, False) is None


class SquareLaw:
    """A long-channel device with no body effect, for the stack solver."""

    def __init__(self, length):
        self.length = length

    def current(self, vg, vd, vs=0.0):
        return synthetic.current(100.0, 1.0, self.length, vg, vd, vs, vt0=0.45) \
            if vs == 0 else self._no_body(vg, vd, vs)

    def _no_body(self, vg, vd, vs):
        return synthetic.current(100.0, 1.0, self.length, vg - vs, vd - vs, 0.0, vt0=0.45)


@pytest.mark.parametrize("drain", [0.3, 1.8])
def test_stack_of_two_equals_double_length(drain):
    single = SquareLaw(1.0)
    stacked, _ = model.stack([(single, 1.8)], [(single, 1.8)], drain)
    expected = SquareLaw(2.0).current(1.8, drain)
    assert stacked == pytest.approx(expected, rel=0.1)


def test_stack_with_an_off_gate_carries_nothing():
    device = SquareLaw(1.0)
    assert model.stack([(device, 0.0)], [(device, 1.8)], 1.8)[0] == 0.0
    assert model.stack([(device, 1.8)], [(device, 0.05)], 1.8)[0] == 0.0


def test_charged_inner_node_delays_the_stack():
    # An inner node held at 1 V must discharge before the drain sees the full current
    device = SquareLaw(1.0)
    settled, _ = model.stack([(device, 1.8)], [(device, 1.8)], 1.8)
    charged, inner = model.stack([(device, 1.8)], [(device, 1.8)], 1.8, inner=(10.0, 1.0, 0.001, 0.0))
    assert charged < settled
    assert 0.9 < inner <= 1.0


@pytest.mark.parametrize("injected", [-50.0, 50.0])
def test_injected_charge_moves_the_inner_node_its_way(injected):
    device = SquareLaw(1.0)
    _, still = model.stack([(device, 1.8)], [(device, 0.6)], 1.8, inner=(1.0, 0.5, 0.001, 0.0))
    _, moved = model.stack([(device, 1.8)], [(device, 0.6)], 1.8, inner=(1.0, 0.5, 0.001, injected))
    assert (moved > still) == (injected > 0)


# =============================================================================
# Circuit figures on synthetic devices
# =============================================================================

def static_keeper(design, nfet, pfet):
    design["periphery"]["keeper"] = {"kind": "static", "nfet": nfet, "pfet": pfet}
    return design


def test_keeper_stronger_than_p1_fails(design, cellcap, typical):
    strong = static_keeper(design, {"w": 2.0, "l": 0.15}, {"w": 2.0, "l": 0.15})
    circuit = model.Circuit(strong, cellcap, typical)
    one, zero = circuit.fight_levels()
    assert one < circuit.trip()
    assert circuit.keeper_margin() < 0


def test_long_keeper_passes(design, cellcap, typical):
    weak = static_keeper(design, {"w": 0.42, "l": 8.0}, {"w": 0.42, "l": 8.0})
    assert model.Circuit(weak, cellcap, typical).keeper_margin() > 0


def test_gated_keeper_is_off_during_reads(design, cellcap, typical):
    strong = copy.deepcopy(design)
    strong["periphery"]["keeper"]["nfet"] = {"w": 2.0, "l": 0.15}
    strong["periphery"]["keeper"]["pfet"] = {"w": 2.0, "l": 0.15}
    circuit = model.Circuit(strong, cellcap, typical)
    assert circuit.fight_levels()[0] < circuit.trip()
    assert circuit.keeper_margin() > 0


def test_mismatch_allowance_lowers_the_level(design, cellcap, typical):
    keeper = static_keeper(design, {"w": 0.42, "l": 1.0}, {"w": 0.42, "l": 1.0})
    circuit = model.Circuit(keeper, cellcap, typical)
    nominal, skewed = circuit.fight_levels(), circuit.fight_levels(mismatch=True)
    assert skewed[0] < nominal[0]
    assert skewed[1] > nominal[1]


@pytest.mark.parametrize("weak_temp", [-40.0, 125.0])
def test_worst_read_point_follows_the_data(design, cellcap, weak_temp):
    results = {}
    for temp in (-40.0, 125.0):
        scale = 0.6 if temp == weak_temp else 1.0
        point = PointData("ss", "ss", synthetic.point(1.62, temp, 200 * scale, 80 * scale))
        results[point.label] = model.figures(design, cellcap, point, ["read1_idle_ns"])
    value, label = model.worst(results, "read1_idle_ns", "max")
    assert label == f"ss:1.62:{weak_temp:g}"
    assert value == max(entry["read1_idle_ns"] for entry in results.values())


def test_read_that_never_crosses_gives_the_window(design, cellcap, typical):
    # p1 at the minimum against a static keeper four times wider cannot lift RBL
    strong = static_keeper(design, {"w": 2.0, "l": 0.15}, {"w": 2.0, "l": 0.15})
    circuit = model.Circuit(strong, cellcap, typical)
    assert circuit.read_time("read1_idle") == model.WINDOW_NS


def test_integration_waits_for_a_charging_stack(design, cellcap):
    """A fast word line ends before X moves; the run must not stop while xp charges.

    With buf_16 read word-line drivers the old pair's RWL falls within 0.1 ns,
    and X stayed at its start when the integration ended on quiet outer nodes.
    """
    data = copy.deepcopy(design)
    data["periphery"]["rwl_driver"] = "sky130_fd_sc_hd__buf_16"
    from gosport import limits
    from gosport.validate import Characterisation
    limits_data = limits.load(REPO / "signoff" / "rf16x16.limits.toml")
    point = Characterisation(REPO / "build" / "char").point("ss:1.62:-40", limits_data)
    circuit = model.Circuit(data, cellcap, point)
    traces = circuit.traces("read0_after1_other")
    old_x = traces["x"][0]
    assert old_x.values[-1] > 0.9 * circuit.vdd
    assert circuit.read_time("read0_after1_other") < model.WINDOW_NS


# =============================================================================
# Write rows of both words
# =============================================================================

def longer(design, names, length=0.25):
    data = copy.deepcopy(design)
    for name in names:
        data["devices"][name]["l"] = length
    return data


@pytest.mark.parametrize("weak, strong", [(1, 0), (0, 1)])
def test_write_trip_takes_the_weaker_word(design, cellcap, typical, weak, strong):
    data = longer(design, (f"wa{weak}", f"wa{weak}b"))
    circuit = model.Circuit(data, cellcap, typical)
    trips = circuit.write_trips()
    assert trips[(weak, "q")] < trips[(strong, "q")] - 0.1
    figure = model.figures(data, cellcap, typical, ["write_trip_mv"])["write_trip_mv"]
    assert figure == pytest.approx(1000.0 * trips[(weak, "q")])


@pytest.mark.parametrize("weak, strong", [(1, 0), (0, 1)])
def test_write_time_takes_the_slower_word(design, cellcap, typical, weak, strong):
    data = longer(design, (f"wa{weak}", f"wa{weak}b"))
    circuit = model.Circuit(data, cellcap, typical)
    times = circuit.write_times()
    assert times[(weak, "q")] > times[(strong, "q")] + 0.02
    figure = model.figures(data, cellcap, typical, ["write_time_ns"])["write_time_ns"]
    assert figure == max(times.values())
    assert figure == times[(weak, "q")]


@pytest.mark.parametrize("weak, strong", [("wa0b", "q"), ("wa0", "qb")])
def test_write_trip_takes_the_weaker_side(design, cellcap, typical, weak, strong):
    # A longer access device on one side makes that side the harder write
    data = longer(design, (weak,))
    trips = model.Circuit(data, cellcap, typical).write_trips()
    side = "qb" if weak == "wa0b" else "q"
    assert trips[(0, side)] < trips[(0, strong)] - 0.03
    figure = model.figures(data, cellcap, typical, ["write_trip_mv"])["write_trip_mv"]
    assert figure == pytest.approx(1000.0 * trips[(0, side)])


def test_word_line_load_of_each_word(design, cellcap, typical):
    data = longer(design, ("wa1", "wa1b"))
    circuit = model.Circuit(data, cellcap, typical)
    assert circuit.c_wwl(1) > circuit.c_wwl(0) * 1.2


@pytest.mark.parametrize("weak", [1, 0])
def test_write_figures_of_a_design_file_with_a_weak_word(design, cellcap, typical, weak):
    from gosport.design import check
    data = longer(design, (f"wa{weak}", f"wa{weak}b"))
    check(data)
    circuit = model.Circuit(data, cellcap, typical)
    figures = model.figures(data, cellcap, typical, ["write_trip_mv", "write_time_ns"])
    assert figures["write_trip_mv"] == pytest.approx(1000.0 * circuit.write_trip(weak))
    assert figures["write_trip_mv"] < 1000.0 * circuit.write_trip(1 - weak) - 100.0
    assert figures["write_time_ns"] >= circuit.write_time(weak)
    assert figures["write_time_ns"] > circuit.write_time(1 - weak)


# =============================================================================
# Data drivers of a write
# =============================================================================

WRITER  = "sky130_fd_sc_hd__buf_1"
INVERSE = "sky130_fd_sc_hd__inv_1"

# Least change of the write time for a four-fold change of one resistance
# (ns). The pull-down carries the flipping node's current, while the pull-up
# only holds the other line, so it moves the time about fifty times less.
SHIFT = {"low": 0.01, "high": 0.0001}


def driven(resistances):
    """A typical point whose write driver and inverse have the given (low, high) ohms."""
    data = synthetic.point()
    for cell, (low, high) in resistances.items():
        data["cells"][cell]["r_low_ohm"] = low
        data["cells"][cell]["r_high_ohm"] = high
    return PointData("tt", "tt", data)


def side_times(design, cellcap, resistances):
    circuit = model.Circuit(design, cellcap, driven(resistances))
    return {side: circuit.write_time(0, side) for side in ("q", "qb")}


@pytest.mark.parametrize("driver", ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_16"])
def test_each_line_takes_its_own_cell(design, cellcap, typical, driver):
    design["periphery"]["write_driver"] = driver
    inverse = driver.replace("buf_", "inv_")
    circuit = model.Circuit(design, cellcap, typical)
    assert circuit.data_drivers("q") == (driver, inverse)
    assert circuit.data_drivers("qb") == (inverse, driver)


@pytest.mark.parametrize("factor", [4.0, 0.25], ids=["higher", "lower"])
@pytest.mark.parametrize("cell, level, moved", [
    (INVERSE, "low", "qb"), (INVERSE, "high", "q"), (WRITER, "low", "q"), (WRITER, "high", "qb")],
    ids=["inverse low", "inverse high", "buffer low", "buffer high"])
def test_write_time_follows_the_line_each_cell_drives(design, cellcap, factor, cell, level, moved):
    # The buffer drives WBL, the low line of side q; the inverse WBLB, the low line of side qb
    equal = {WRITER: (1000.0, 2000.0), INVERSE: (1000.0, 2000.0)}
    changed = dict(equal)
    low, high = equal[cell]
    changed[cell] = (low * factor, high) if level == "low" else (low, high * factor)
    before, after = side_times(design, cellcap, equal), side_times(design, cellcap, changed)
    kept = model.OTHER[moved]
    assert after[kept] == before[kept]
    if factor > 1:
        assert after[moved] > before[moved] + SHIFT[level]
    else:
        assert after[moved] < before[moved] - SHIFT[level]


@pytest.mark.parametrize("factor", [4.0, 0.25], ids=["inverse higher", "inverse lower"])
def test_write_figure_takes_the_slower_side(design, cellcap, factor):
    # A weak inverse makes the write of qb through WBLB the longest, a strong one leaves q's
    resistances = {WRITER: (1000.0, 2000.0), INVERSE: (1000.0 * factor, 2000.0)}
    point = driven(resistances)
    times = model.Circuit(design, cellcap, point).write_times()
    figure = model.figures(design, cellcap, point, ["write_time_ns"])["write_time_ns"]
    assert figure == max(times.values())
    slowest = max(times, key=times.get)
    assert slowest[1] == ("qb" if factor > 1 else "q")


@pytest.mark.parametrize("factor", [4.0, 0.25], ids=["inverse higher", "inverse lower"])
def test_word_0_figures_are_their_own_sides(design, cellcap, factor):
    # The validation compares these with the benches, so each must follow its own low line
    resistances = {WRITER: (1000.0, 2000.0), INVERSE: (1000.0 * factor, 2000.0)}
    point = driven(resistances)
    times = model.Circuit(design, cellcap, point).write_times()
    names = ["write0_word0_ns", "write1_word0_ns", "write_time_ns"]
    figures = model.figures(design, cellcap, point, names)
    assert figures["write0_word0_ns"] == times[(0, "q")]
    assert figures["write1_word0_ns"] == times[(0, "qb")]
    slower, faster = ("write1_word0_ns", "write0_word0_ns") if factor > 1 else \
        ("write0_word0_ns", "write1_word0_ns")
    assert figures[slower] > figures[faster] + SHIFT["low"]
    assert figures["write_time_ns"] == max(times.values())


def test_characterisation_without_the_inverse_fails(design, cellcap):
    data = synthetic.point()
    del data["cells"][INVERSE]
    point = PointData("tt", "tt", data)
    with pytest.raises(model.ModelError, match=f"no characterisation of {INVERSE}"):
        model.figures(design, cellcap, point, ["write_time_ns"])


def test_write_driver_without_an_inverse_fails(design, cellcap, typical):
    design["periphery"]["write_driver"] = "sky130_fd_sc_hd__buf_6"
    with pytest.raises(model.DesignError, match="no inverting cell"):
        model.Circuit(design, cellcap, typical).write_time(0, "q")
