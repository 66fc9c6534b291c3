# =============================================================================
# test_margins.py  margins bench deck and its hold SNM and write trip
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import REPO, gosport
from gosport import limits, margins
from gosport.design import DesignError

VDD       = 1.8
PAIR      = REPO / "cells" / "rf_pair.spice"
LOBE_TOL  = 0.020
TRIP_TOL  = 0.020
TYPICAL   = "tt:1.8:27"


# =============================================================================
# Synthetic bench output
# =============================================================================

def inverter(vin, threshold, width=0.001, vdd=VDD):
    """A steep falling transfer curve that switches at threshold."""
    return vdd / (1.0 + np.exp(np.clip((np.asarray(vin) - threshold) / width, -50, 50)))


def write_table(path, header, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def butterflies(folder, thresholds, vdd=VDD, widths=(0.001, 0.001)):
    """hold_q.txt and hold_qb.txt for cells whose four inverters switch at the thresholds.

    thresholds[word] = (m_q, m_qb): m_q of the inverter driving q (input qb),
    m_qb of the one driving qb (input q). widths[word] sets how sharply.
    """
    grid = np.linspace(0.0, vdd, margins.SWEEP_STEPS + 1)
    supply = np.full_like(grid, vdd)
    sweep = grid / vdd
    for name, side, nodes in (("hold_q.txt", 1, ("qb0", "qb1")), ("hold_qb.txt", 0, ("q0", "q1"))):
        curves = [inverter(grid, thresholds[word][side], widths[word], vdd) for word in (0, 1)]
        write_table(folder / name, margins.HOLD_HEADER + tuple(f"v(xdut.{node})" for node in nodes),
                    [sweep, supply, grid] + curves)


def pwl(points, vdd):
    times = [1e-9 * float(word[:-1]) for word in points.split()[0::2]]
    levels = [vdd if word == "{vdd}" else float(word) for word in points.split()[1::2]]
    return times, levels


def writes(folder, trips, vdd=VDD, written=None, flip_at=None, step_ns=0.5, end_ns=None):
    """write.txt whose four slots flip when their swept line reaches trips[slot] (V).

    A trip of None never flips. written[slot] is the held difference at the
    end of the full-rail write (default vdd); flip_at[slot] places the flip at
    a time from the slot's start instead (ns).
    """
    end_ns = end_ns or len(margins.WRITES) * margins.SLOT_NS
    time = np.arange(0.0, end_ns + step_ns / 2, step_ns) * 1e-9
    waves = {source: np.interp(time, *pwl(points, vdd)) for source, points in margins.waves()}
    nodes = {node: np.full_like(time, vdd / 2) for node in margins.NODES}
    for slot, (word, swept, high, low) in enumerate(margins.WRITES):
        start = slot * margins.SLOT_NS * 1e-9
        inside = (time >= start) & (time < start + margins.SLOT_NS * 1e-9)
        held = np.full_like(time, (written or {}).get(slot, vdd))
        if flip_at and slot in flip_at:
            flip = start + flip_at[slot] * 1e-9
        elif trips[slot] is None:
            flip = None
        else:
            ramp = start + margins.RAMP_START * 1e-9
            flip = ramp + (vdd - trips[slot]) / vdd * margins.RAMP_NS * 1e-9
        if flip is not None:
            held = np.where(time < flip - 0.5e-9, held,
                            np.where(time > flip + 0.5e-9, -vdd, held * (flip - time) / 0.5e-9))
        nodes[high] = np.where(inside, vdd / 2 + held / 2, nodes[high])
        nodes[low] = np.where(inside, vdd / 2 - held / 2, nodes[low])
    columns = [time, np.full_like(time, vdd), waves["wbl"], waves["wblb"]]
    columns += [nodes[node] for node in margins.NODES]
    write_table(folder / "write.txt", margins.WRITE_HEADER, columns)


def run_folder(tmp_path, thresholds=None, trips=(0.6, 0.6, 0.6, 0.6), widths=(0.001, 0.001),
               **write_options):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    butterflies(folder, thresholds or {0: (0.9, 0.9), 1: (0.9, 0.9)}, widths=widths)
    writes(folder, list(trips), **write_options)
    return folder


# =============================================================================
# Hold SNM from the butterflies
# =============================================================================

def test_step_inverters_give_the_hand_lobes(tmp_path):
    # Ideal step inverters bound rectangular lobes: q high is
    # min(vdd - m_qb, m_q) and q low is min(m_qb, vdd - m_q).
    folder = run_folder(tmp_path, {0: (0.9, 0.8), 1: (0.7, 0.9)})
    result = margins.figures(folder)
    assert result["hold_snm_word0_q1_mv"] == pytest.approx(900, abs=10)
    assert result["hold_snm_word0_q0_mv"] == pytest.approx(800, abs=10)
    assert result["hold_snm_word1_q1_mv"] == pytest.approx(700, abs=10)
    assert result["hold_snm_word1_q0_mv"] == pytest.approx(900, abs=10)
    assert result["hold_snm_mv"] == pytest.approx(700, abs=10)


@pytest.mark.parametrize("small", [0, 1])
def test_the_smaller_word_is_reported_in_both_orders(tmp_path, small):
    thresholds = {small: (0.6, 0.9), 1 - small: (0.85, 0.9)}
    result = margins.figures(run_folder(tmp_path, thresholds))
    assert result["hold_snm_mv"] == pytest.approx(result[f"hold_snm_word{small}_q1_mv"])
    assert result["hold_snm_mv"] == pytest.approx(600, abs=10)


@pytest.mark.parametrize("thresholds, lobe", [((0.6, 0.9), "q1"), ((1.2, 0.9), "q0")])
def test_the_smaller_lobe_is_reported_in_both_orders(tmp_path, thresholds, lobe):
    result = margins.figures(run_folder(tmp_path, {0: thresholds, 1: (0.9, 0.9)}))
    assert result["hold_snm_mv"] == pytest.approx(result[f"hold_snm_word0_{lobe}_mv"])
    assert result["hold_snm_mv"] == pytest.approx(600, abs=10)


def test_a_cell_with_one_state_prints_zero(tmp_path):
    # Word 1's inverters have a gain below one, so its curves cross once
    folder = run_folder(tmp_path, widths=(0.001, 0.5))
    result = margins.figures(folder)
    assert result["hold_snm_word1_q1_mv"] == result["hold_snm_word1_q0_mv"] == 0.0
    assert result["hold_snm_mv"] == 0.0
    assert result["hold_snm_word0_q1_mv"] == pytest.approx(900, abs=10)


def test_a_rising_curve_prints_zero(tmp_path):
    folder = run_folder(tmp_path)
    table = margins.read_table(folder / "hold_qb.txt",
                               margins.HOLD_HEADER + ("v(xdut.q0)", "v(xdut.q1)"))
    rising = table["v(force)"].copy()
    write_table(folder / "hold_qb.txt", margins.HOLD_HEADER + ("v(xdut.q0)", "v(xdut.q1)"),
                [table["v-sweep"], table["v(vpwr)"], table["v(force)"], rising, table["v(xdut.q1)"]])
    result = margins.figures(folder)
    assert result["hold_snm_word0_q1_mv"] == result["hold_snm_word0_q0_mv"] == 0.0
    assert result["hold_snm_mv"] == 0.0


# =============================================================================
# Write trip from the ramps
# =============================================================================

@pytest.mark.parametrize("trips", [(0.45, 0.6, 0.7, 0.8), (0.8, 0.7, 0.6, 0.45)])
def test_the_least_trip_is_reported_in_both_orders(tmp_path, trips):
    result = margins.figures(run_folder(tmp_path, trips=trips))
    for (word, swept, _, _), trip in zip(margins.WRITES, trips):
        assert result[f"write_margin_word{word}_{swept}_mv"] == pytest.approx(1000 * trip, abs=2)
    assert result["write_margin_mv"] == pytest.approx(450, abs=2)


def test_a_ramp_that_never_flips_prints_zero(tmp_path):
    result = margins.figures(run_folder(tmp_path, trips=(0.6, None, 0.6, 0.6)))
    assert result["write_margin_word0_wblb_mv"] == 0.0
    assert result["write_margin_mv"] == 0.0


def test_a_flip_just_after_the_word_line_falls_prints_zero(tmp_path):
    late = margins.RAMP_START + margins.RAMP_NS - 10
    inside = margins.figures(run_folder(tmp_path, flip_at={2: late}))
    assert inside["write_margin_word1_wbl_mv"] == pytest.approx(1000 * VDD * 10 / margins.RAMP_NS, abs=1)
    after = margins.figures(run_folder(tmp_path, flip_at={2: margins.WWL_FALL + 1}))
    assert after["write_margin_word1_wbl_mv"] == 0.0


def test_a_cell_that_flips_before_the_ramp_prints_zero(tmp_path):
    before = margins.figures(run_folder(tmp_path, flip_at={1: margins.RAMP_START - 1}))
    assert before["write_margin_word0_wblb_mv"] == 0.0
    after = margins.figures(run_folder(tmp_path, flip_at={1: margins.RAMP_START + 1}))
    assert after["write_margin_word0_wblb_mv"] == pytest.approx(
        1000 * VDD * (1 - 1 / margins.RAMP_NS), abs=1)


@pytest.mark.parametrize("difference, written", [(VDD / 2 + 0.001, True), (VDD / 2 - 0.001, False)])
def test_a_cell_not_written_at_full_rail_prints_zero(tmp_path, difference, written):
    result = margins.figures(run_folder(tmp_path, written={3: difference}))
    value = result["write_margin_word1_wblb_mv"]
    assert (value == pytest.approx(600, abs=2)) if written else value == 0.0


# =============================================================================
# Missing and garbled output
# =============================================================================

@pytest.mark.parametrize("name", ["hold_q.txt", "hold_qb.txt", "write.txt"])
def test_a_missing_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(DesignError, match=name):
        margins.figures(folder)


def _edit(path, change):
    lines = path.read_text(encoding="utf-8").splitlines()
    path.write_text("\n".join(change(lines)) + "\n", encoding="utf-8")


GARBLED = {
    "header":      ("hold_q.txt", lambda lines: [lines[0].replace("qb1", "q1")] + lines[1:]),
    "word":        ("write.txt", lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:]),
    "nan":         ("hold_qb.txt", lambda lines: lines[:5] + [re.sub(r"\S+$", "nan", lines[5])] + lines[6:]),
    "short row":   ("write.txt", lambda lines: lines[:20] + [lines[20].rsplit(" ", 1)[0]] + lines[21:]),
    "empty":       ("hold_q.txt", lambda lines: lines[:1]),
    "write header": ("write.txt", lambda lines: [lines[0].replace("v(wblb)", "v(wbl)")] + lines[1:]),
    "write empty": ("write.txt", lambda lines: lines[:1]),
    "truncated":   ("write.txt", lambda lines: lines[:len(lines) // 2]),
    "grid":        ("hold_qb.txt", lambda lines: lines[:-1]),
    "time":        ("write.txt", lambda lines: lines[:50] + [lines[49]] + lines[51:]),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output_fails(tmp_path, case):
    folder = run_folder(tmp_path)
    name, change = GARBLED[case]
    _edit(folder / name, change)
    with pytest.raises(DesignError):
        margins.figures(folder)


def test_a_supply_that_moves_fails(tmp_path):
    folder = run_folder(tmp_path)
    _edit(folder / "hold_q.txt",
          lambda lines: lines[:3] + [re.sub(r"^(\S+) \S+", r"\1 1.700000000e+00", lines[3])] + lines[4:])
    with pytest.raises(DesignError, match="v\\(vpwr\\)"):
        margins.figures(folder)


def test_sweeps_on_two_grids_fail(tmp_path):
    folder = run_folder(tmp_path)
    _edit(folder / "hold_qb.txt",
          lambda lines: lines[:100] + [re.sub(r"^(\S+ \S+) (\S+)", r"\1 0.4001", lines[100])]
          + lines[101:])
    with pytest.raises(DesignError, match="grid"):
        margins.figures(folder)


def test_writes_at_another_supply_fail(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    butterflies(folder, {0: (0.9, 0.9), 1: (0.9, 0.9)})
    writes(folder, [0.6] * 4, vdd=1.62)
    with pytest.raises(DesignError, match="different supplies"):
        margins.figures(folder)


def test_sweeps_at_two_supplies_fail(tmp_path):
    folder = run_folder(tmp_path)
    grid = np.linspace(0.0, 1.62, margins.SWEEP_STEPS + 1)
    write_table(folder / "hold_qb.txt", margins.HOLD_HEADER + ("v(xdut.q0)", "v(xdut.q1)"),
                [grid / 1.62, np.full_like(grid, 1.62), grid, inverter(grid, 0.8, vdd=1.62),
                 inverter(grid, 0.8, vdd=1.62)])
    with pytest.raises(DesignError, match="different supplies"):
        margins.figures(folder)


def test_the_command_prints_every_figure(tmp_path):
    folder = run_folder(tmp_path, trips=(0.45, 0.6, 0.7, 0.8))
    result = gosport(["margins", str(folder)])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+_mv = \d+\.\d", line) for line in lines)
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed)[:2] == ["hold_snm_mv", "write_margin_mv"]
    assert len(printed) == 10
    assert float(printed["hold_snm_mv"]) == pytest.approx(900, abs=10)
    assert float(printed["write_margin_mv"]) == pytest.approx(450, abs=2)


def test_the_command_fails_on_a_missing_file(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "write.txt").unlink()
    result = gosport(["margins", str(folder)])
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "write.txt" in result.stderr


def test_the_command_needs_a_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = gosport(["margins"])
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# =============================================================================
# The deck
# =============================================================================

def test_the_committed_deck_is_the_rendered_one(tmp_path):
    path = margins.render(tmp_path / "margins.sp")
    assert Path(path).read_text(encoding="utf-8") == (REPO / margins.DECK).read_text(encoding="utf-8")


def test_netlist_writes_the_deck_beside_the_cells(tmp_path):
    result = gosport(["netlist", "designs/rf16x16.json", "--out", str(tmp_path / "cells"),
                      "--benches", str(tmp_path / "benches")])
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "benches" / "margins.sp").read_text(encoding="utf-8")
    assert written == (REPO / margins.DECK).read_text(encoding="utf-8")
    assert written.startswith("* Generated by gosport netlist")


def test_each_slot_ramps_the_side_holding_one():
    times = {}
    for source, points in margins.waves():
        times[source] = pwl(points, VDD)
    for slot, (word, swept, _, _) in enumerate(margins.WRITES):
        start = slot * margins.SLOT_NS * 1e-9
        ramp = np.linspace(start + margins.RAMP_START * 1e-9,
                           start + (margins.RAMP_START + margins.RAMP_NS) * 1e-9, 5)
        assert np.allclose(np.interp(ramp, *times[swept]), np.linspace(VDD, 0, 5))
        assert np.allclose(np.interp(ramp, *times[margins.OTHER_LINE[swept]]), VDD)
        assert np.allclose(np.interp(ramp, *times[f"wwl{word}"]), VDD)
        assert np.allclose(np.interp(ramp, *times[f"wwl{1 - word}"]), 0)
        init = start + (margins.INIT_FALL + margins.INIT_RISE) / 2 * 1e-9
        assert np.interp(init, *times[margins.OTHER_LINE[swept]]) == 0


def test_broken_loop_needs_both_devices_of_each_inverter():
    text = PAIR.read_text(encoding="utf-8")
    opened = margins.broken_loop(text, PAIR.name)
    assert len(re.findall(r"\bin0\b", opened)) == 3
    assert len(re.findall(r"\bin3\b", opened)) == 3
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("Xpd1 "))
    with pytest.raises(DesignError, match="in1"):
        margins.broken_loop(missing, PAIR.name)


# =============================================================================
# The deck on schematic cells
# =============================================================================

def variant(tmp_path, name, sizes):
    """cells/rf_pair.spice with some devices resized, {device: 'w=.. l=..'}."""
    text = PAIR.read_text(encoding="utf-8")
    for device, size in sizes.items():
        text, count = re.subn(rf"^(X{device} .*?) w=\S+ l=\S+$", rf"\1 {size}", text, flags=re.M)
        assert count == 1, device
    path = tmp_path / f"{name}.spice"
    path.write_text(text, encoding="utf-8")
    return path


def point(label):
    return limits.load(REPO / limits.LIMITS).point(label)


@pytest.fixture(scope="module")
def unbalanced(tmp_path_factory):
    """Bench figures of cells with one inverter widened, by the widened device."""
    folder = tmp_path_factory.mktemp("unbalanced")
    results = {}
    for device in ("pd0", "pd1", "pd3"):
        cell = variant(folder, device, {device: "w=1.26 l=0.15"})
        results[device] = (cell, margins.run_bench([cell], point(TYPICAL),
                                                   folder / f"run_{device}", deck=REPO / margins.DECK))
    return results


@pytest.mark.parametrize("device, word, lobe", [("pd0", 0, "q1"), ("pd1", 0, "q0"), ("pd3", 1, "q0")])
def test_an_unbalanced_cell_reports_its_smaller_lobe(unbalanced, device, word, lobe):
    _, result = unbalanced[device]
    lobes = {name: value for name, value in result.items() if name.startswith("hold_snm_word")}
    assert result["hold_snm_mv"] == min(lobes.values())
    assert min(lobes, key=lobes.get) == f"hold_snm_word{word}_{lobe}_mv"
    assert max(lobes.values()) - min(lobes.values()) > 50


def test_both_orientations_give_mirrored_lobes(unbalanced):
    first, second = unbalanced["pd0"][1], unbalanced["pd1"][1]
    assert first["hold_snm_word0_q1_mv"] == pytest.approx(second["hold_snm_word0_q0_mv"], abs=3)
    assert first["hold_snm_word0_q0_mv"] == pytest.approx(second["hold_snm_word0_q1_mv"], abs=3)


@pytest.mark.parametrize("device", ["pd0", "pd1", "pd3"])
def test_the_largest_square_agrees_with_series_noise_sources(unbalanced, tmp_path, device):
    cell, result = unbalanced[device]
    lobes = margins.noise_lobes(cell, point(TYPICAL), tmp_path)
    for word, (high, low) in lobes.items():
        assert 1000 * high == pytest.approx(result[f"hold_snm_word{word}_q1_mv"], abs=1000 * LOBE_TOL)
        assert 1000 * low == pytest.approx(result[f"hold_snm_word{word}_q0_mv"], abs=1000 * LOBE_TOL)


@pytest.fixture(scope="module")
def unequal_access(tmp_path_factory):
    folder = tmp_path_factory.mktemp("access")
    cell = variant(folder, "access", {"wa0": "w=0.42 l=0.6", "wa1b": "w=0.42 l=0.4"})
    fs = point("fs:1.62:125")
    return cell, fs, margins.run_bench([cell], fs, folder / "run", deck=REPO / margins.DECK)


def test_the_ramp_agrees_with_a_dc_sweep(unequal_access, tmp_path):
    cell, fs, result = unequal_access
    trips = margins.dc_trips([cell], fs, tmp_path)
    for (word, swept), trip in trips.items():
        assert 1000 * trip == pytest.approx(result[f"write_margin_word{word}_{swept}_mv"],
                                            abs=1000 * TRIP_TOL)
    assert result["write_margin_mv"] == pytest.approx(1000 * min(trips.values()), abs=1000 * TRIP_TOL)


def test_the_weakest_access_device_sets_the_margin(unequal_access):
    _, _, result = unequal_access
    trips = {name: value for name, value in result.items() if name.startswith("write_margin_word")}
    assert min(trips, key=trips.get) == "write_margin_word0_wbl_mv"
    assert sorted(trips, key=trips.get)[1] == "write_margin_word1_wblb_mv"
    assert result["write_margin_mv"] == min(trips.values())


def test_a_cell_that_cannot_be_written_prints_zero(tmp_path):
    long = "w=0.42 l=1.5"
    cell = variant(tmp_path, "long", {name: long for name in ("wa0", "wa0b", "wa1", "wa1b")})
    result = margins.run_bench([cell], point("fs:1.62:125"), tmp_path / "run", deck=REPO / margins.DECK)
    assert result["write_margin_mv"] == 0.0
    assert result["hold_snm_mv"] > 250


# =============================================================================
# The sizer against the bench
# =============================================================================

SIZER_TOL = 60.0


@pytest.mark.parametrize("row, figure, predicted", [
    ("hold_snm", "hold_snm_mv", "hold_snm_mv"),
    ("write_margin", "write_margin_mv", "write_trip_mv"),
])
def test_the_sizer_predicts_the_bench_at_its_limiting_point(design_data, tmp_path, row, figure,
                                                            predicted):
    sizing = design_data["sizing"]
    label = next(entry["point"] for entry in sizing["rows"] if entry["row"] == row)
    result = margins.run_bench([PAIR], point(label), tmp_path, deck=REPO / margins.DECK)
    assert result[figure] == pytest.approx(sizing["points"][label][predicted], abs=SIZER_TOL)
