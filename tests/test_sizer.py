# =============================================================================
# test_sizer.py  search, guard band, areas and the sized design file
# =============================================================================

import itertools
import json
import random
from dataclasses import astuple, dataclass

import pytest

from conftest import DESIGN, REPO
from gosport import limits, model, periphery, sizer, tile
from gosport.design import DesignError
from gosport.validate import Characterisation

LIMITS = REPO / "signoff" / "rf16x16.limits.toml"
CASES  = REPO / "tests" / "cases"


def rule(name):
    return next(item for item in sizer.rules(limits.load(LIMITS)) if item.name == name)


# =============================================================================
# Rows and guard band
# =============================================================================

def test_bounds_follow_the_limits_copy():
    bounds = {item.name: item.bound for item in sizer.rules(limits.load(LIMITS))}
    assert bounds["read_access"] == pytest.approx(1.35)
    assert bounds["write_time"] == pytest.approx(0.9)
    assert bounds["hold_snm"] == pytest.approx(300.0)
    assert bounds["write_margin"] == pytest.approx(350.0)
    assert bounds["keeper_level"] == 0.0
    assert bounds["read_dip"] == pytest.approx(50.0)


@pytest.mark.parametrize("name, inside, past", [
    ("read_access", 1.3499, 1.3501),
    ("write_time", 0.8999, 0.9001),
    ("hold_snm", 300.01, 299.99),
    ("write_margin", 350.01, 349.99),
    ("keeper_level", 0.01, -0.01),
    ("read_dip", 50.01, 49.99),
])
def test_guard_band_edges(name, inside, past):
    assert rule(name).passes(inside)
    assert not rule(name).passes(past)


def test_limits_copy_without_a_row_fails(tmp_path):
    text = LIMITS.read_text().replace('name   = "write_time"', 'name   = "write_slow"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="no row named write_time"):
        sizer.rules(limits.load(path))


def test_limits_copy_with_a_garbled_limit_fails(tmp_path):
    text = LIMITS.read_text().replace("max    = 1.5", 'max    = "fast"', 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="row read_access: max 'fast' is not a finite number"):
        sizer.rules(limits.load(path))


def test_limits_copy_without_the_area_goal_fails(tmp_path):
    text = LIMITS.read_text().replace('figure = "area_per_bit_um2"', 'figure = "area_um2"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="no goal area_per_bit_um2"):
        limits.load(path).goal("area_per_bit_um2")


# =============================================================================
# Search on a made-up grid
# =============================================================================

@dataclass(frozen=True)
class Part:
    name: str
    array: float = 0.0
    size: float = 0.0
    storage: str = ""

    def width(self):
        return self.size

    def storage_key(self):
        return self.storage or self.name

    def read_key(self):
        return self.name


class Areas:
    def __init__(self, reads, writes):
        self.reads, self.writes = reads, writes

    def array(self, pair):
        return {"per_bit_um2": pair.array, "array_um2": 256 * pair.array}

    def combinations(self, pair, array, reads, writes):
        return sorted((array["array_um2"] + self.writes[write] + self.reads[read], write, read)
                      for write in writes for read in reads)

    def write(self, item):
        return self.writes[item]

    def read(self, item):
        return self.reads[item]


class Result:
    def __init__(self, ok):
        self.ok = ok


class Judge:
    """Pass or fail by table, counting the checks."""

    def __init__(self, storage, write, read):
        self.tables = {"storage": storage, "write": write, "read": read}
        self.asked = 0
        self.stored = {}

    def known(self, part, key):
        return self.stored.get(key) if part == "storage" else None

    def storage(self, pair):
        self.asked += 1
        self.stored[pair.storage_key()] = Result(self.tables["storage"](pair))
        return self.stored[pair.storage_key()]

    def write(self, pair, item):
        self.asked += 1
        return Result(self.tables["write"](pair, item))

    def read(self, pair, item):
        self.asked += 1
        return Result(self.tables["read"](pair, item))


def brute_force(pairs, reads, writes, areas, judge):
    best = None
    for pair, read, write in itertools.product(pairs, reads, writes):
        if not (judge.tables["storage"](pair) and judge.tables["write"](pair, write)
                and judge.tables["read"](pair, read)):
            continue
        key = (pair.array, 256 * pair.array + areas.write(write) + areas.read(read))
        if best is None or key < best:
            best = key
    return best


@pytest.mark.parametrize("seed", range(40))
def test_search_finds_the_known_optimum(seed):
    draw = random.Random(seed)
    pairs = [Part(f"p{index}", draw.choice((10.0, 11.0, 12.0, 13.0)), draw.random(),
                  draw.choice(("s0", "s1", "s2")))
             for index in range(8)]
    reads = {f"r{index}": draw.choice((1.0, 2.0, 3.0, 5.0)) for index in range(6)}
    writes = {f"w{index}": draw.choice((1.0, 2.0, 4.0)) for index in range(4)}
    passes = {key: draw.random() < 0.5 for key in
              [(storage,) for storage in ("s0", "s1", "s2")]
              + [(p.name, r) for p in pairs for r in reads]
              + [(p.name, w) for p in pairs for w in writes]}
    judge = Judge(lambda pair: passes[(pair.storage,)],
                  lambda pair, item: passes[(pair.name, item)],
                  lambda pair, item: passes[(pair.name, item)])
    areas = Areas(reads, writes)

    best, _ = sizer.search(pairs, list(reads), list(writes), areas, judge)
    expected = brute_force(pairs, reads, writes, areas, judge)
    if expected is None:
        assert best is None
    else:
        assert (best.pair.array, best.block_um2) == pytest.approx(expected)
        assert judge.tables["storage"](best.pair)
        assert judge.tables["read"](best.pair, best.read)
        assert judge.tables["write"](best.pair, best.write)


@pytest.mark.parametrize("order", [0, 1])
def test_smaller_of_two_passing_pairs_is_kept(order):
    small, large = Part("small", 10.0), Part("large", 12.0)
    pairs = [small, large] if order == 0 else [large, small]
    judge = Judge(lambda pair: True, lambda pair, item: True, lambda pair, item: True)
    best, _ = sizer.search(pairs, ["r"], ["w"], Areas({"r": 1.0}, {"w": 1.0}), judge)
    assert best.pair == small


@pytest.mark.parametrize("order", [0, 1])
def test_smaller_periphery_of_two_is_kept(order):
    reads = {"cheap": 1.0, "dear": 3.0}
    names = list(reads) if order == 0 else list(reversed(reads))
    judge = Judge(lambda pair: True, lambda pair, item: True, lambda pair, item: True)
    best, _ = sizer.search([Part("p", 10.0)], names, ["w"], Areas(reads, {"w": 1.0}), judge)
    assert best.read == "cheap"


def test_periphery_bought_before_a_larger_pair():
    small, large = Part("small", 10.0), Part("large", 12.0)
    reads = {"cheap": 1.0, "dear": 50.0}
    judge = Judge(lambda pair: True, lambda pair, item: True,
                  lambda pair, item: pair == large or item == "dear")
    best, _ = sizer.search([large, small], list(reads), ["w"], Areas(reads, {"w": 1.0}), judge)
    assert (best.pair, best.read) == (small, "dear")


def test_pairs_past_the_least_area_are_not_judged():
    pairs = [Part("a", 10.0), Part("b", 11.0), Part("c", 12.0)]
    judge = Judge(lambda pair: True, lambda pair, item: True, lambda pair, item: True)
    best, taken = sizer.search(pairs, ["r"], ["w"], Areas({"r": 1.0}, {"w": 1.0}), judge)
    assert best.pair.name == "a"
    assert taken == 1


def test_nothing_passes():
    judge = Judge(lambda pair: False, lambda pair, item: True, lambda pair, item: True)
    best, _ = sizer.search([Part("a", 10.0)], ["r"], ["w"], Areas({"r": 1.0}, {"w": 1.0}), judge)
    assert best is None


# =============================================================================
# Points: a miss at any one point refuses
# =============================================================================

class Point:
    def __init__(self, label):
        self.label = label


class TableEvaluator(sizer.Evaluator):
    """Read figures by candidate and point, instead of the sizing equations."""

    def __init__(self, table, labels):
        super().__init__(None, [Point(label) for label in labels],
                         sizer.rules(limits.load(LIMITS)), 16, 16, 1)
        self.table = table

    def _at(self, part, data, point):
        value = self.table[data["periphery"]["rwl_driver"]][point.label]
        read = next(item for item in self.rules["read"] if item.name == "read_access")
        return {"read_access_ns": value}, (None if read.passes(value) else (read, value))


@pytest.mark.parametrize("labels", [["cold", "hot"], ["hot", "cold"]])
def test_a_miss_just_past_the_guard_band_at_one_point_refuses(labels):
    table = {"sky130_fd_sc_hd__buf_1": {"cold": 1.3501, "hot": 1.0},
             "sky130_fd_sc_hd__buf_2": {"cold": 1.3499, "hot": 1.0}}
    evaluator = TableEvaluator(table, labels)
    pair = next(sizer.pairs())
    read = sizer.PLACEHOLDER_READ
    refused = evaluator.read(pair, read)
    kept = evaluator.read(pair, sizer.ReadPeriphery("sky130_fd_sc_hd__buf_2", *tuple(vars(read).values())[1:]))
    assert not refused.ok
    assert refused.failure[1:] == ("cold", 1.3501)
    assert kept.ok


# =============================================================================
# Grid and areas
# =============================================================================

def test_grid_moves_matched_devices_as_one():
    for pair in itertools.islice(sizer.pairs(), 0, None, 997):
        devices = pair.devices()
        for group in (sizer.PULL_UPS, sizer.PULL_DOWNS, sizer.ACCESS,
                      ("g1", "g2", "g3", "g4"), ("g5", "g6", "g7", "g8"),
                      ("n1", "n2", "n3", "n4")):
            assert len({json.dumps(devices[name]) for name in group}) == 1


def test_grid_fingers_fit_their_rows():
    for pair in sizer.pairs():
        nrow, prow = pair.rows
        for entry in pair.devices().values():
            row = nrow if entry["type"] == "nfet" else prow
            assert 0.42 - 1e-9 <= entry["w"] / entry["fingers"] <= row + 1e-9


def test_kit_cell_area_by_hand():
    areas = sizer.Areas(16, 16, periphery.kit_sizes())
    assert areas.cell("sky130_fd_sc_hd__buf_1") == pytest.approx(1.38 * 2.72)
    assert areas.cell("sky130_fd_sc_hd__buf_2") == pytest.approx(1.84 * 2.72)
    with pytest.raises(DesignError, match="nokit_cell is not in the kit's LEF"):
        areas.cell("nokit_cell")


def test_step_up_knobs():
    data = json.loads(DESIGN.read_text())
    data["periphery"]["rwl_driver"] = "sky130_fd_sc_hd__buf_2"
    stepped = sizer.step_up(data, "rwl_driver")
    assert stepped["periphery"]["rwl_driver"] == "sky130_fd_sc_hd__buf_4"
    data["periphery"]["rwl_driver"] = "sky130_fd_sc_hd__buf_16"
    assert sizer.step_up(data, "rwl_driver") is None
    stepped = sizer.step_up(data, "n1-n4")
    assert stepped["devices"]["n3"]["fingers"] == data["devices"]["n3"]["fingers"] + 1
    assert stepped["devices"]["n3"]["w"] == pytest.approx(
        data["devices"]["n3"]["w"] * (1 + 1 / data["devices"]["n3"]["fingers"]))


# =============================================================================
# Requests refused before any work
# =============================================================================

@pytest.mark.parametrize("arguments, words", [
    (dict(cell="nor-pair"), "cell 'nor-pair'"),
    (dict(cell="nand"), "not drawn yet"),
    (dict(words=0), "words 0"),
    (dict(words=-16), "words -16"),
    (dict(bits=0), "bits 0"),
    (dict(rbl_split=3), "rbl_split 3"),
    (dict(words=15), "words 15 is odd"),
    (dict(words=12, rbl_split=4), "words 12 does not divide into 4"),
    (dict(words=18, rbl_split=4), "words 18 does not divide into 4"),
    (dict(kit="nokit"), "kit 'nokit'"),
    (dict(bits=65), "bits 65 is past 64"),
    (dict(words=32), "32 words a read bit line is past 16"),
    (dict(rbl_split=True), "rbl_split True"),
    (dict(rbl_split=2), "rbl_split 2 is not modelled yet"),
    (dict(words=32, rbl_split=2), "rbl_split 2 is not modelled yet"),
    (dict(words=64, rbl_split=4), "rbl_split 4 is not modelled yet"),
    (dict(corners=["ss:1.62"]), "not written as corner:vdd:temp"),
    (dict(corners=["xx:1.8:27"]), "xx is not a corner"),
    (dict(corners=["ss:1.62:hot"]), "must be numbers"),
    (dict(corners=["ss:2.5:27"]), "outside"),
    (dict(corners=["ss:1.8:150"]), "outside"),
])
def test_bad_requests(arguments, words):
    with pytest.raises(DesignError, match=words):
        sizer.size(**arguments)


def cellcap_without_n4(data):
    del data["devices"]["n4"]


def cellcap_g1_without_drain(data):
    del data["devices"]["g1"]["d"]


def cellcap_width_as_text(data):
    data["tile_um"]["width"] = "5.26"


def cellcap_without_diffusion(data):
    data["diffusion"] = {}


def cellcap_coupling_garbled(data):
    data["coupling_ff"]["RBL"]["x"] = None


def cellcap_without_enable_wire(data):
    del data["wire_ff"]["RWL0"]


def cellcap_zero_width(data):
    data["diffusion"]["RBL"]["nfet"]["width_um"] = 0


def cellcap_odd_type(data):
    data["devices"]["n2"]["type"] = "nmos"


@pytest.mark.parametrize("change, words", [
    (cellcap_without_enable_wire, "wire_ff has no RWL0"),
    (cellcap_zero_width, "width_um is not positive"),
    (cellcap_odd_type, "type 'nmos' is not nfet or pfet"),
    (lambda data: data.clear(), "tile_um is not an object"),
    (cellcap_without_n4, "devices has no n4"),
    (cellcap_g1_without_drain, "devices.g1 has no d"),
    (cellcap_width_as_text, "tile_um.width is not a number"),
    (cellcap_without_diffusion, "diffusion has no "),
    (cellcap_coupling_garbled, "coupling_ff.RBL.x is not a number"),
])
def test_cellcap_garbled(tmp_path, change, words):
    data = json.loads((REPO / "designs" / "cellcap.json").read_text())
    change(data)
    garbled = tmp_path / "cellcap.json"
    garbled.write_text(json.dumps(data))
    with pytest.raises(DesignError, match=words):
        sizer.read_cellcap(garbled)


def test_cellcap_that_is_a_list(tmp_path):
    path = tmp_path / "cellcap.json"
    path.write_text("[1, 2]")
    with pytest.raises(DesignError, match="top level is not an object"):
        sizer.read_cellcap(path)


def test_cellcap_of_another_shape():
    with pytest.raises(DesignError, match="tile_um is not an object"):
        sizer.size(cellcap_path=DESIGN)


def test_missing_characterisation(tmp_path):
    with pytest.raises(DesignError, match="run gosport characterise"):
        sizer.size(char=tmp_path)


# =============================================================================
# Runs of the real sizer
# =============================================================================

def worst_over_points(data, figure, pick):
    """A row's worst figure over the 20 points, straight from the equations."""
    limits_data = limits.load(LIMITS)
    chars = Characterisation(REPO / "build" / "char")
    cellcap = json.loads((REPO / "designs" / "cellcap.json").read_text())
    values = {}
    for point in limits_data.points():
        at = chars.point(point.label, limits_data)
        values[point.label] = model.figures(data, cellcap, at, [figure])[figure]
    label = pick(values, key=values.get)
    return values[label], label


def test_unreachable_row_names_the_row_and_point():
    with pytest.raises(sizer.Unmet) as error:
        sizer.size(limits_path=CASES / "limits_snm_900.toml")
    (row,) = error.value.report
    assert (row["row"], row["found_by"]) == ("hold_snm", "search")
    value, label = worst_over_points(error.value.designs[0], "hold_snm_mv", min)
    assert row["closest"] == pytest.approx(value, abs=0.1)
    assert row["point"] == label
    assert f"hold_snm at {label}" in str(error.value)


def test_unreachable_read_is_found_by_the_search(monkeypatch):
    # The whole grid would take hours, so the search runs on one pair and
    # four read peripheries, and no read path of these meets 0.27 ns
    monkeypatch.setattr(sizer, "PAIR_ROWS", ((0.42, 0.42),))
    monkeypatch.setattr(sizer, "PU_LENGTHS", (0.15,))
    monkeypatch.setattr(sizer, "WA_LENGTHS", (0.15,))
    peripheries = [sizer.ReadPeriphery(driver, sizer.ENABLES[0], 0.15, (0.42, 0.42), inv2)
                   for driver in sizer.DRIVERS[1:3] for inv2 in sizer.INV2[:2]]
    monkeypatch.setattr(sizer, "read_peripheries", lambda: iter(peripheries))
    with pytest.raises(sizer.Unmet) as error:
        sizer.size(limits_path=CASES / "limits_read_300ps.toml")
    (row,) = error.value.report
    assert (row["row"], row["found_by"]) == ("read_access", "search")
    value, label = worst_over_points(error.value.designs[0], "read_access_ns", max)
    assert row["closest"] == pytest.approx(value, abs=1e-4)
    assert row["point"] == label


def test_committed_design_is_a_fresh_run():
    """designs/rf16x16.json is what make size writes from the committed inputs."""
    data = sizer.size(words=16, bits=16, rbl_split=1, corners=["ss:1.62:125"])
    assert sizer.dump(data) == DESIGN.read_text()
    assert DESIGN.read_text().splitlines()[0].startswith('{ "generator": "gosport size')


def test_added_corner_is_reported_first_and_replaces_nothing():
    # tt at 1.8 V and 27 C is inside the ranges but not one of the 20
    # points, so it is characterised for this run
    data = sizer.size(corners=["tt:1.8:27"])
    labels = list(data["sizing"]["points"])
    assert labels[0] == "tt:1.8:27"
    grid = {point.label for point in limits.load(LIMITS).points()}
    assert set(labels[1:]) == grid
    assert data["generator"].endswith("--corner tt:1.8:27")


# =============================================================================
# Screen before an exhaustive search
# =============================================================================

class Screened:
    """Each part passes where its predicate says so, at any pair of the grid."""

    def __init__(self, storage=None, write=None, keeper=None):
        always = lambda *candidate: True
        self.tests = {"storage": storage or always, "write": write or always,
                      "keeper": keeper or always}
        self.names = {"storage": "hold_snm", "write": "write_time", "keeper": "keeper_level"}

        self.rules = {part: rule(name) for part, name in self.names.items()}

    def _result(self, part, pair, read=None, write=None):
        arguments = [item for item in (pair, read, write) if item is not None]
        if self.tests[part](*arguments):
            return sizer.Result(True)
        return sizer.Result(False, (self.rules[part], "ss:1.62:-40", 0.0), {},
                            (pair, read, write))

    def storage(self, pair):
        return self._result("storage", pair)

    def write(self, pair, item):
        return self._result("write", pair, write=item)

    def keeper(self, pair, item):
        return self._result("keeper", pair, read=item)

    def worst(self, rule_, pair, read, write):
        return 2.0, "ss:1.62:-40"

    def design(self, pair, read, write):
        return {"devices": pair.devices()}


SCREEN_PAIRS = list(itertools.islice(sizer.pairs(), 0, None, 37))


def screen(evaluator):
    sizer.screen(SCREEN_PAIRS, list(sizer.read_peripheries()), list(sizer.write_peripheries()),
                 evaluator)


@pytest.mark.parametrize("part, row", [("storage", "hold_snm"), ("write", "write_time"),
                                       ("keeper", "keeper_level")])
def test_screen_refuses_a_row_that_no_size_meets(part, row):
    with pytest.raises(sizer.Unmet, match=f"{row} at ss:1.62:-40") as error:
        screen(Screened(**{part: lambda *candidate: False}))
    assert [item["found_by"] for item in error.value.report] == ["screen"]


def test_screen_passes_a_grid_where_every_row_is_met_somewhere():
    screen(Screened())


def test_screen_finds_the_one_weak_write_that_passes():
    # Only the narrowest pull-up with the weakest drivers writes in time,
    # so a screen that tried the strongest drivers alone would refuse
    weakest = sizer.WritePeriphery(sizer.DRIVERS[0], sizer.DRIVERS[0])
    screen(Screened(write=lambda pair, item: item == weakest and pair.pull_up == (0.42, 0.25)))


def test_screen_finds_the_one_keeper_level_that_passes():
    screen(Screened(keeper=lambda pair, item: item.inv1 == (0.64, 0.84)
                    and item.keeper_length == 0.5
                    and pair.keeper_key() == SCREEN_PAIRS[-1].keeper_key()))


def test_screen_leaves_reads_to_the_search():
    # No read path of the made-up grid passes, yet the screen refuses nothing
    screen(Screened())


# =============================================================================
# Search and screen together
# =============================================================================

def test_screen_runs_once_after_the_count_of_misses():
    calls = []
    pairs = [Part(f"p{index}", 10.0 + index) for index in range(3)]
    reads = {f"r{index}": 1.0 + index for index in range(sizer.SCREEN_AFTER)}
    judge = Judge(lambda pair: True, lambda pair, item: True, lambda pair, item: False)
    best, _ = sizer.search(pairs, list(reads), ["w"], Areas(reads, {"w": 1.0}), judge,
                           lambda: calls.append(judge.asked))
    assert best is None
    assert len(calls) == 1


def test_screen_is_not_run_once_a_design_passes():
    calls = []
    judge = Judge(lambda pair: True, lambda pair, item: True, lambda pair, item: True)
    sizer.search([Part("a", 10.0)], ["r"], ["w"], Areas({"r": 1.0}, {"w": 1.0}), judge,
                 lambda: calls.append(1))
    assert calls == []


class Missed:
    """Nearest failures, as the search leaves them."""

    def __init__(self, failed):
        self.nearest = {name: (0.0, None) for name in failed}


def test_search_names_every_row_that_refused_a_candidate():
    rule_set = sizer.rules(limits.load(LIMITS))
    misses = sizer.search_misses(rule_set, Missed(["read_access", "hold_snm"]))
    assert [rule.name for rule, *_ in misses] == ["hold_snm", "read_access"]


# =============================================================================
# Cache keys hold what each part reads
# =============================================================================

def swap(pair, group, count, width):
    plans = tuple((name, count, width) if name == group else (name, k, w)
                  for name, k, w in pair.plans)
    return sizer.Pair(pair.rows, pair.pull_up, pair.pull_down, pair.access, plans)


def test_keys_follow_the_devices_each_part_reads():
    pair = next(sizer.pairs())
    wider_p1 = swap(pair, "p1", 2, 0.42)
    wider_gate = swap(pair, "andnor_n", 2, 0.42)
    assert wider_p1.write_key() == pair.write_key()
    assert wider_gate.write_key() != pair.write_key()
    assert wider_gate.keeper_key() == pair.keeper_key()
    assert wider_p1.keeper_key() != pair.keeper_key()
    assert wider_p1.storage_key() == pair.storage_key()


def test_pairs_sharing_a_write_key_write_alike():
    pair = next(sizer.pairs())
    evaluator = real_evaluator()
    write = sizer.WritePeriphery(sizer.DRIVERS[1], sizer.DRIVERS[1])
    point = evaluator.points[1]
    times = [_figure(evaluator, evaluator.design(other, write=write), "write_time_ns", point)
             for other in (pair, swap(pair, "p1", 2, 0.42), swap(pair, "read_n", 3, 0.42))]
    assert times[0] == times[1] == times[2]
    changed = _figure(evaluator, evaluator.design(swap(pair, "andnor_n", 2, 0.42), write=write),
                      "write_time_ns", point)
    assert changed != times[0]


def _figure(evaluator, data, figure, point):
    return model.figures(data, evaluator.cellcap, point, [figure])[figure]


# =============================================================================
# Block area from the drawn leaves
# =============================================================================

def real_array():
    data = json.loads(DESIGN.read_text())
    return data, tile.area(data, data["words"], data["bits"])


class DrawnPair:
    """The committed design's pair, as the search hands it to the areas."""

    def __init__(self, data):
        self.rows = (data["tile"]["nfet_row"], data["tile"]["pfet_row"])
        self.data = data

    def devices(self):
        return self.data["devices"]


def periphery_of(data):
    p = data["periphery"]
    keeper, dataout = p["keeper"], p["dataout"]
    read = sizer.ReadPeriphery(p["rwl_driver"], (keeper["enable_or"], keeper["enable_nor"]),
                               keeper["nfet"]["l"],
                               (dataout["inv1"]["nfet"]["w"], dataout["inv1"]["pfet"]["w"]),
                               (dataout["inv2"]["nfet"]["w"], dataout["inv2"]["pfet"]["w"]))
    return read, sizer.WritePeriphery(p["wwl_driver"], p["write_driver"])


def test_block_area_of_the_search_is_the_leaves_model():
    data, array = real_array()
    read, write = periphery_of(data)
    areas = sizer.Areas(16, 16, periphery.kit_sizes())
    [(block, got_write, got_read)] = areas.combinations(DrawnPair(data), array, [read], [write])
    assert (got_write, got_read) == (write, read)
    assert block == pytest.approx(periphery.areas(data)["block_um2"], rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_of_block_area_keeps_the_smaller_cells(order):
    # buf_2 and buf_4 read drivers both leave the driver column narrower than the corner
    data, array = real_array()
    read, write = periphery_of(data)
    small = sizer.ReadPeriphery("sky130_fd_sc_hd__buf_2", *astuple(read)[1:])
    large = sizer.ReadPeriphery("sky130_fd_sc_hd__buf_4", *astuple(read)[1:])
    reads = [small, large] if order == 0 else [large, small]
    areas = sizer.Areas(16, 16, periphery.kit_sizes())
    combos = areas.combinations(DrawnPair(data), array, reads, [write])
    assert combos[0][0] == pytest.approx(combos[1][0])
    assert combos[0][2] == small


def test_wider_corner_costs_block_area():
    data, array = real_array()
    read, write = periphery_of(data)
    wide = sizer.ReadPeriphery(read.rwl_driver, ("sky130_fd_sc_hd__or4_4", "sky130_fd_sc_hd__nor4_4"),
                               *astuple(read)[2:])
    areas = sizer.Areas(16, 16, periphery.kit_sizes())
    combos = areas.combinations(DrawnPair(data), array, [wide, read], [write])
    assert combos[0][2] == read
    assert combos[1][0] > combos[0][0]


def test_write_drivers_past_the_column_end_are_left_out():
    # buf_16 and inv_16 with a tap do not fit a 5.26 um column end's lower row
    data, array = real_array()
    read, write = periphery_of(data)
    strong = sizer.WritePeriphery(write.wwl_driver, "sky130_fd_sc_hd__buf_16")
    areas = sizer.Areas(16, 16, periphery.kit_sizes())
    assert [item[1] for item in areas.combinations(DrawnPair(data), array, [read], [strong, write])] == [write]


# =============================================================================
# Characterisation of an added point
# =============================================================================

def test_added_point_file_is_reused_and_must_hold_the_point(tmp_path):
    char = tmp_path / "char"
    char.mkdir()
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        (char / f"{corner}.json").symlink_to(REPO / "build" / "char" / f"{corner}.json")

    # A file in the added point's folder is read instead of a new run; this
    # one is the grid's tt file, which lacks the point
    folder = char / "extra" / "tt_1.8_27"
    folder.mkdir(parents=True)
    (folder / "tt.json").symlink_to(REPO / "build" / "char" / "tt.json")
    limits_data = limits.load(LIMITS)
    with pytest.raises(DesignError, match="no point tt:1.8:27"):
        sizer.load_points(limits_data, [limits_data.point("tt:1.8:27")], char, LIMITS)


# =============================================================================
# The equations behind one check
# =============================================================================

SIZED_READ = sizer.ReadPeriphery("sky130_fd_sc_hd__buf_2", sizer.ENABLES[0], 0.15,
                                 (0.42, 0.42), (0.42, 0.84))


def real_evaluator(read_bound=None):
    limits_data = limits.load(LIMITS)
    chars = Characterisation(REPO / "build" / "char")
    points = [chars.point(label, limits_data) for label in ("ff:1.98:125", "ss:1.62:-40")]
    rule_set = []
    for item in sizer.rules(limits_data):
        if item.name == "read_access" and read_bound is not None:
            item = sizer.Rule(item.name, item.figure, item.sense, item.limit, read_bound,
                              item.unit, item.source)
        rule_set.append(item)
    cellcap = json.loads((REPO / "designs" / "cellcap.json").read_text())
    return sizer.Evaluator(cellcap, points, rule_set, 16, 16, 1)


def test_read_check_holds_every_read_and_the_dip():
    pair = next(sizer.pairs())
    result = real_evaluator().read(pair, SIZED_READ)
    assert result.ok
    figures = result.figures["ss:1.62:-40"]
    reads = [figures[f"{case}_ns"] for case in model.READS]
    assert figures["read_access_ns"] == max(reads)
    assert {"keeper_margin_mv", "dip_margin_mv"} <= set(figures)


def test_read_check_refuses_just_past_its_bound():
    pair = next(sizer.pairs())
    slowest = real_evaluator().read(pair, SIZED_READ).figures["ss:1.62:-40"]["read_access_ns"]
    refused = real_evaluator(slowest - 0.001).read(pair, SIZED_READ)
    assert not refused.ok
    assert refused.failure[0].name == "read_access"
    assert refused.failure[1] == "ss:1.62:-40"
    assert real_evaluator(slowest + 0.001).read(pair, SIZED_READ).ok


def test_read_access_is_not_monotone_in_p1():
    """Why read access is left to the search: a wider p1 can read slower.

    A third p1 finger over two read stacks fights the n1/n2 stack in the
    read of 0 after a read of 1 in the same pair at ss, 125 C, 1.62 V.
    """
    limits_data = limits.load(LIMITS)
    point = Characterisation(REPO / "build" / "char").point("ss:1.62:125", limits_data)
    cellcap = json.loads((REPO / "designs" / "cellcap.json").read_text())
    read = sizer.ReadPeriphery(sizer.DRIVERS[1], sizer.ENABLES[0], 0.15, (0.42, 0.42),
                               (0.42, 0.84))
    times = []
    for fingers in (2, 3):
        pair = sizer.Pair((0.42, 0.455), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15),
                          (("andnor_n", 1, 0.42), ("andnor_p", 1, 0.42), ("read_n", 2, 0.42),
                           ("p1", fingers, 0.455)))
        data = sizer.compose(16, 16, 1, pair, read, sizer.PLACEHOLDER_WRITE)
        tile_check(data)
        times.append(model.figures(data, cellcap, point, ["read_access_ns"])["read_access_ns"])
    assert times[1] > times[0] + 0.03


def tile_check(data):
    from gosport import tile
    tile.check(data)


# =============================================================================
# Limiting device
# =============================================================================

def limiting(monkeypatch, name, base, values, undrawn=()):
    """limiting_device with each knob's stepped figure given by values."""
    from types import SimpleNamespace
    monkeypatch.setattr(sizer, "compose", lambda *arguments: {"knob": None})
    monkeypatch.setattr(sizer, "drawable", lambda data: data["knob"] not in undrawn)
    monkeypatch.setattr(sizer, "step_up",
                        lambda data, knob: {"knob": knob} if knob in values else None)
    monkeypatch.setattr(sizer, "_figure",
                        lambda evaluator, data, item, point: values.get(data["knob"], base))
    evaluator = SimpleNamespace(words=16, bits=16, rbl_split=1)
    best = SimpleNamespace(pair=None, read=None, write=None)
    return sizer.limiting_device(evaluator, best, rule(name), None)


@pytest.mark.parametrize("p1, stack, expected", [(1.20, 1.10, "n1-n4"), (1.10, 1.20, "p1")])
def test_limiting_device_is_the_larger_gain(monkeypatch, p1, stack, expected):
    assert limiting(monkeypatch, "read_access", 1.3, {"p1": p1, "n1-n4": stack}) == expected


@pytest.mark.parametrize("p1, stack, expected", [(400.0, 300.0, "p1"), (300.0, 400.0, "n1-n4")])
def test_limiting_device_of_a_margin_row(monkeypatch, p1, stack, expected):
    assert limiting(monkeypatch, "keeper_level", 290.0, {"p1": p1, "n1-n4": stack}) == expected


def test_no_limiting_device_when_every_knob_ties(monkeypatch):
    assert limiting(monkeypatch, "keeper_level", 290.3, {"p1": 290.3, "n1-n4": 290.3}) is None


@pytest.mark.parametrize("gap, expected", [(0.00004, None), (0.0001, "p1")])
def test_limiting_device_tie_edge(monkeypatch, gap, expected):
    values = {"p1": 1.2 - gap, "n1-n4": 1.2, "g5-g8": 1.25}
    assert limiting(monkeypatch, "read_access", 1.3, values) == expected


def test_a_step_the_tile_cannot_draw_is_no_limiting_device(monkeypatch):
    values = {"p1": 600.0, "n1-n4": 550.0}
    assert limiting(monkeypatch, "read_dip", 500.0, values, undrawn=("p1",)) == "n1-n4"
    assert limiting(monkeypatch, "read_dip", 500.0, values) == "p1"


def test_drawable_steps_of_the_committed_design():
    data = json.loads(DESIGN.read_text())
    assert sizer.drawable(data)
    assert not sizer.drawable(sizer.step_up(data, "p1"))
    assert sizer.drawable(sizer.step_up(data, "n1-n4"))


def test_no_limiting_device_when_the_only_step_gains_nothing(monkeypatch):
    assert limiting(monkeypatch, "keeper_level", 290.3, {"n1-n4": 290.3}) is None
    assert limiting(monkeypatch, "keeper_level", 290.3, {"n1-n4": 290.4}) == "n1-n4"


def test_no_limiting_device_when_nothing_steps(monkeypatch):
    assert limiting(monkeypatch, "read_dip", 500.0, {}) is None


def test_gated_keeper_level_names_no_device():
    rows = {row["row"]: row for row in json.loads(DESIGN.read_text())["sizing"]["rows"]}
    assert rows["keeper_level"]["device"] is None
    assert "leakage" in rows["keeper_level"]["source"]


def test_keeper_the_column_end_cannot_draw_is_left_out():
    # a 1.0 um keeper needs an upper row past the 5.26 um tile; 0.5 um fits
    data, array = real_array()
    read, write = periphery_of(data)
    longest = sizer.ReadPeriphery(read.rwl_driver, read.enable, 1.0, read.inv1, read.inv2)
    longer = sizer.ReadPeriphery(read.rwl_driver, read.enable, 0.5, read.inv1, read.inv2)
    areas = sizer.Areas(16, 16, periphery.kit_sizes())
    combos = areas.combinations(DrawnPair(data), array, [longest, longer, read], [write])
    assert [item[2] for item in combos] == [read, longer]
