"""Parts of the SIS sweep."""
import copy
import hashlib
import json
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from ward_stack import cells, decks, grid, leakage, maxload, sets, sis, spice, sweep
from ward_stack import pool as pool_module
from ward_stack.cells import read_cells
from ward_stack.decks import Deck, number, render
from ward_stack.discover import discover
from ward_stack.errors import WardError
from ward_stack.kit import Kit, model_section
from ward_stack.netlist import read_subckt
from ward_stack.table import bilinear

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8


def near(expected, rel=1e-9):
    """pytest.approx with no absolute tolerance: its default of 1e-12 would pass any two values in farads or joules."""
    return pytest.approx(expected, rel=rel, abs=0)


# A synthetic Liberty header with the keys the sweep reads. Thresholds are the kit's 50/50 and 20/80; the slew derate
# is 0.5 (not the kit's 1.0), so that a transition which is not divided by it, or a ramp which ignores it, shows.
HEADER = {f"{name}_threshold_pct_{edge}": pct
          for name, pct in (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0))
          for edge in ("rise", "fall")}
HEADER |= {"slew_derate_from_library": 0.5, "default_max_transition": 1.5, "si": {"time": 1e-9}}
DECK_SETTING = {"deck": {"reltol": 1e-3, "trtol": 0.15, "steps": 400, "t1": 100e-12, "settle_fixed": 300e-12, "settle_transitions": 5}}

ARC_A = {"pin": "Y", "related_pin": "A", "when": "B", "side": {"B": 1}, "timing_sense": "negative_unate"}
ARC_B = {"pin": "Y", "related_pin": "B", "when": "A", "side": {"A": 1}, "timing_sense": "negative_unate"}
IDEAL = "sweep_ideal_nand2"
IDEAL_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def ideal_cell(setting, arcs=(ARC_A,), header=HEADER):
    """A cells.Cell for the ideal stand-in of tests/cases/sweep_ideal_nand2.spice, whose model library is the empty
    tt section of tests/cases/sweep_models.lib."""
    discovery = {"cell": IDEAL, "inputs": ["A", "B"], "outputs": ["Y"], "supply": "VPWR", "ground": "VGND",
                 "bodies": {"VPB": "nwell", "VNB": "pwell"}, "arcs": list(arcs)}
    kit = SimpleNamespace(models=(CASES / "sweep_models.lib").resolve())
    return cells.Cell(IDEAL, discovery, (CASES / f"{IDEAL}.spice").read_text(), list(IDEAL_PORTS), copy.deepcopy(header),
                      kit, setting, list(arcs))


# ---------------------------------------------------------------- 1. table.bilinear

# index_1 (slew) by index_2 (load); values[i][j] = 100 i + 7 j^2 + 3 i j. Every entry differs and the surface is not
# bilinear (7 j^2 bends along index_2), so an interpolation in the wrong interval or with the axes swapped shows.
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
VALUES = [[0.0, 7.0, 28.0, 63.0],
          [100.0, 110.0, 134.0, 172.0],
          [200.0, 213.0, 240.0, 281.0]]


def test_bilinear_table_is_the_formula_and_all_different():
    assert VALUES == [[100 * i + 7 * j ** 2 + 3 * i * j for j in range(4)] for i in range(3)]
    flat = [value for row in VALUES for value in row]
    assert len(set(flat)) == len(flat)


@pytest.mark.parametrize("x, y, expected", [
    # inner: x in [1, 2] at u = 0.25, y in [20, 40] at v = 0.75:
    # 0.75*0.25*7 + 0.25*0.25*110 + 0.75*0.75*28 + 0.25*0.75*134 = 1.3125 + 6.875 + 15.75 + 25.125
    (1.25, 35.0, 49.0625),
    # the last interval of both axes: x in [2, 4] at u = 0.25, y in [40, 80] at v = 0.75:
    # 0.1875*134 + 0.0625*240 + 0.5625*172 + 0.1875*281 = 25.125 + 15 + 96.75 + 52.6875
    (2.5, 70.0, 189.5625),
    # on grid points, first, inner and last
    (1.0, 10.0, 0.0),
    (2.0, 40.0, 134.0),
    (4.0, 80.0, 281.0),
    (4.0, 20.0, 213.0),
    # past the end of both axes, the last interval extended: u = (5-2)/2 = 1.5, v = (100-40)/40 = 1.5:
    # 0.25*134 - 0.75*240 - 0.75*172 + 2.25*281 = 33.5 - 180 - 129 + 632.25
    (5.0, 100.0, 356.75),
    # past the end of index_2 only: u = 0.5 in [2, 4], v = 1.5: -0.25*134 - 0.25*240 + 0.75*172 + 0.75*281
    (3.0, 100.0, 246.25),
    # before the start of both axes, the first interval extended: u = -0.5, v = -0.5:
    # 2.25*0 - 0.75*100 - 0.75*7 + 0.25*110 = -75 - 5.25 + 27.5
    (0.5, 5.0, -52.75),
])
def test_bilinear_by_hand(x, y, expected):
    assert bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([1.0, 1.0, 4.0], LOADS, VALUES),                    # index_1 not rising (a repeated value)
    ([4.0, 2.0, 1.0], LOADS, VALUES),                    # index_1 falling
    (SLEWS, [10.0, 20.0, 15.0, 80.0], VALUES),           # index_2 not rising
    ([1.0], LOADS, [VALUES[0]]),                         # one point
    (SLEWS, LOADS, [list(col) for col in zip(*VALUES)]),  # the table transposed: 4 x 3 against 3 and 4 points
    (SLEWS, LOADS, VALUES[:2]),                          # a row short
])
def test_bilinear_rejects_bad_indices_and_shapes(index_1, index_2, values):
    with pytest.raises(WardError):
        bilinear(index_1, index_2, values, 1.5, 15.0)


# ---------------------------------------------------------------- 2. grid.misses, the refinement bound

def test_refinement_bound_is_the_sets():
    refine = sets.load_set("hold-signoff")["refine"]
    assert (refine["rel"], refine["abs"]) == (0.025, 1e-12)


MID = (20e-12, 3e-15)
GRID_SLEWS, GRID_LOADS = [10e-12, 30e-12], [1e-15, 5e-15]


def table_around(value):
    """A 2 x 2 table with four different corners whose bilinear value at the mid-point is `value`."""
    d = 1e-12
    return [[value - 3 * d, value - d], [value + d, value + 3 * d]]


@pytest.mark.parametrize("name, ngspice, interpolated, missed", [
    # 2.5% of 100 ps is 2.5 ps, more than 1 ps: the relative bound decides
    ("cell_rise", 100e-12, 102.45e-12, False),
    ("cell_rise", 100e-12, 102.55e-12, True),          # 2.5% of the bilinear 102.55 ps would be 2.56 ps: not the bound
    ("cell_fall", 100e-12, 97.55e-12, False),
    ("cell_fall", 100e-12, 97.45e-12, True),
    # 2.5% of 20 ps is 0.5 ps, less than 1 ps: the absolute bound decides
    ("rise_transition", 20e-12, 20.99e-12, False),
    ("rise_transition", 20e-12, 21.01e-12, True),
    ("fall_transition", 20e-12, 19.01e-12, False),
    ("fall_transition", 20e-12, 18.99e-12, True),
])
def test_misses_just_inside_and_just_past_each_bound(name, ngspice, interpolated, missed):
    setting = sets.load_set("hold-signoff")
    base = 50e-12
    tables = {table: table_around(base) for table in grid.TABLES}
    simulated = {table: base for table in grid.TABLES}
    tables[name] = table_around(interpolated)
    simulated[name] = ngspice
    assert bilinear(GRID_SLEWS, GRID_LOADS, tables[name], *MID) == near(interpolated, rel=1e-12)
    found = grid.misses(GRID_SLEWS, GRID_LOADS, tables, {MID: simulated}, setting)
    if missed:
        assert len(found) == 1
        slew, load, table, value, guess = found[0]
        assert (slew, load, table, value) == (MID[0], MID[1], name, ngspice)
        assert guess == near(interpolated, rel=1e-12)
    else:
        assert found == []


def test_misses_names_every_table_that_misses():
    setting = sets.load_set("hold-signoff")
    tables = {"cell_rise": table_around(102.55e-12), "cell_fall": table_around(50e-12),
              "rise_transition": table_around(21.01e-12), "fall_transition": table_around(18.99e-12)}
    simulated = {"cell_rise": 100e-12, "cell_fall": 50e-12, "rise_transition": 20e-12, "fall_transition": 20e-12}
    found = grid.misses(GRID_SLEWS, GRID_LOADS, tables, {MID: simulated}, setting)
    assert [miss[2] for miss in found] == ["cell_rise", "rise_transition", "fall_transition"]


def test_misses_fails_on_a_garbled_table():
    setting = sets.load_set("hold-signoff")
    tables = {table: table_around(50e-12) for table in grid.TABLES}
    tables["cell_fall"] = [[50e-12, 50e-12]]                      # one row against two slews
    with pytest.raises(WardError):
        grid.misses(GRID_SLEWS, GRID_LOADS, tables, {MID: {table: 50e-12 for table in grid.TABLES}}, setting)


# ---------------------------------------------------------------- 3. grid.chosen

def test_chosen_keeps_distinct_values_in_order_and_at_most_count():
    values = [3.0, 1.0, 3.0, 2.0, 1.0, 5.0]
    assert grid.chosen(values, 3) == [3.0, 1.0, 2.0]
    assert grid.chosen(values, 4) == [3.0, 1.0, 2.0, 5.0]
    assert grid.chosen(values, 10) == [3.0, 1.0, 2.0, 5.0]
    assert grid.chosen(values, 1) == [3.0]
    assert grid.chosen(values, 0) == []
    assert grid.chosen([], 3) == []
    assert grid.chosen([2.0, 1.0], 2) == [2.0, 1.0] and grid.chosen([1.0, 2.0], 2) == [1.0, 2.0]


# ---------------------------------------------------------------- 4. maxload.next_max_load

TARGET = 1.5e-9
# Hand calculation: the line through (10 fF, 0.2 ns) and (40 fF, 0.5 ns) rises 0.3 ns per 30 fF and reaches 1.5 ns 1.0 ns past
# 0.5 ns, 100 fF past 40 fF: 140 fF. The other edge, (10 fF, 0.1 ns) and (40 fF, 0.4 ns), reaches it at 150 fF.
WEAK = [(10e-15, 0.2e-9), (40e-15, 0.5e-9)]
STRONG = [(10e-15, 0.1e-9), (40e-15, 0.4e-9)]


def test_next_max_load_by_hand():
    assert maxload.next_max_load([WEAK], TARGET) == near(140e-15, rel=1e-12)
    assert maxload.next_max_load([STRONG], TARGET) == near(150e-15, rel=1e-12)


def test_next_max_load_takes_the_weakest_edge_in_either_order():
    assert maxload.next_max_load([WEAK, STRONG], TARGET) == near(140e-15, rel=1e-12)
    assert maxload.next_max_load([STRONG, WEAK], TARGET) == near(140e-15, rel=1e-12)


def test_next_max_load_uses_the_last_two_loads_in_load_order():
    # The first point is off the line; the last two come in falling load order.
    series = [(1e-15, 0.9e-9), (40e-15, 0.5e-9), (10e-15, 0.2e-9)]
    assert maxload.next_max_load([series], TARGET) == near(140e-15, rel=1e-12)


@pytest.mark.parametrize("pairs", [
    [(10e-15, 0.5e-9), (40e-15, 0.5e-9)],               # flat
    [(10e-15, 0.5e-9), (40e-15, 0.4e-9)],               # falling with load
])
def test_next_max_load_needs_a_transition_that_grows_with_load(pairs):
    with pytest.raises(WardError, match="does not grow with load"):
        maxload.next_max_load([STRONG, pairs], TARGET, "nokit_cell")


@pytest.mark.parametrize("pairs", [[(10e-15, 0.2e-9)], []])
def test_next_max_load_needs_two_points(pairs):
    with pytest.raises(WardError, match="needs two loads"):
        maxload.next_max_load([WEAK, pairs], TARGET)


def test_next_max_load_rejects_a_prediction_at_or_below_zero():
    # (1, 0.5), (2, 1.0) in units of the test: target 0 gives 2 + (0 - 1) * 1 / 0.5 = 0 exactly; 0.25 gives 0.5.
    line = [(1.0, 0.5), (2.0, 1.0)]
    assert maxload.next_max_load([line], 0.25) == 0.5
    with pytest.raises(WardError, match="predicts"):
        maxload.next_max_load([line], 0.0)
    with pytest.raises(WardError, match="predicts"):
        maxload.next_max_load([[(3.0, 0.5), (4.0, 1.0)], line], -0.5)   # one edge at 3.0, the other at -1.0: the least


# ---------------------------------------------------------------- 5. decks and time steps against the set's limits

def fake_cells(*arc_counts):
    return [SimpleNamespace(name=f"fake{k}", arcs=[{}] * n) for k, n in enumerate(arc_counts)]


EIGHT = (2, 12, 8, 3, 6, 6, 1, 1)


def test_the_eight_cells_have_their_arc_counts():
    """The arc counts that the tests of sweep.plan below stand for: discovery on the kit netlists (no models loaded)."""
    names = read_cells(str(ROOT / "lists" / "library.txt"))
    assert names[:6] == read_cells(str(ROOT / "lists" / "mis6.txt"))
    assert names[:2] == read_cells(str(ROOT / "lists" / "spine.txt"))
    assert names[6:] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
    assert tuple(len(discover(read_subckt(Kit().spice, name))["arcs"]) for name in names) == EIGHT


def test_plan_of_the_flow_set_is_within_its_limits():
    setting = sets.load_set("hold-signoff")
    assert (setting["deck"]["per_deck"], setting["deck"]["steps"]) == (120, 200)
    totals = sweep.plan(fake_cells(*EIGHT), setting, 2, mis=False)
    # Hand calculation, 39 arcs, 200 steps per transient and two transients (rising and falling) per point, 7 x 7
    # grid, at most 120 transients (60 points) a deck:
    # max_load: one deck per cell, bounded by 39 arcs x (2 probe loads + 6 rounds) x 2 transients x 200 steps.
    # sis: the 7x7 grid and its 6x6 mid-points, 85 points an arc: per cell 170, 1020, 680, 255, 510, 510, 85, 85
    # points in 3 + 17 + 12 + 5 + 9 + 9 + 2 + 2 = 59 decks; 39 x 85 x 2 x 200 steps.
    # refinement: each of 3 rounds adds at most 3 values per axis, with their grid points and mid-points:
    # 7x7 -> 10x10 -> 13x13 -> 16x16 adds 96, 132 and 168 points an arc. Round 1: 192, 1152, 768, 288, 576, 576, 96,
    # 96 points in 4 + 20 + 13 + 5 + 10 + 10 + 2 + 2 = 66 decks; round 2: 5 + 27 + 18 + 7 + 14 + 14 + 3 + 3 = 91;
    # round 3: 6 + 34 + 23 + 9 + 17 + 17 + 3 + 3 = 112; 269 decks, 396 x 39 x 2 x 200 steps.
    assert totals == {"max_load": (8, 124800), "leakage": (8, 0), "sis": (59, 1326000), "capacitance": (0, 0),
                      "refinement": (269, 6177600), "confirm": (0, 0), "mis_aligned": (0, 0), "mis_refine": (0, 0),
                      "unseen": (0, 0), "skew": (0, 0)}
    for part, (decks_, steps) in totals.items():
        limit = setting["limits"][part]
        assert decks_ <= limit["decks"] and steps <= limit["steps"], part
    sweep.check_plan(totals, setting)


def test_the_six_cells_alone_fit_the_limits_of_the_eight():
    setting = sets.load_set("hold-signoff")
    sweep.check_plan(sweep.plan(fake_cells(*EIGHT[:6]), setting, 2, mis=False), setting)


def test_plan_counts_the_decks_that_more_workers_split():
    setting = sets.load_set("hold-signoff")
    assert sweep.plan(fake_cells(*EIGHT), setting, 59, mis=False)["sis"][0] == 59
    assert sweep.plan(fake_cells(*EIGHT), setting, 60, mis=False)["sis"][0] == 60
    with pytest.raises(WardError, match=r"part sis .*\[limits.sis\]"):
        sweep.check_plan(sweep.plan(fake_cells(*EIGHT), setting, 60, mis=False), setting)


def test_plan_of_the_smoke_set_is_within_its_limits():
    setting = sets.load_set("smoke")
    cells = fake_cells(2)
    for cell in cells:
        cell.arcs = cell.arcs[: setting["sis"]["arcs"]]
    sweep.check_plan(sweep.plan(cells, setting, 2, mis=False), setting)


LIMITED = [(part, which) for part in ("max_load", "leakage", "sis", "refinement") for which in ("decks", "steps")
           if (part, which) != ("leakage", "steps")]


@pytest.mark.parametrize("part, which", LIMITED)
def test_a_limit_one_below_the_plan_fails_naming_the_part(part, which):
    setting = sets.load_set("hold-signoff")
    totals = sweep.plan(fake_cells(*EIGHT), setting, 2, mis=False)
    total = totals[part][0 if which == "decks" else 1]
    assert total > 0
    at = copy.deepcopy(setting)
    at["limits"][part][which] = total
    sweep.check_plan(totals, at)
    below = copy.deepcopy(setting)
    below["limits"][part][which] = total - 1
    with pytest.raises(WardError) as error:
        sweep.check_plan(totals, below)
    assert f"part {part} " in str(error.value) and f"[limits.{part}]" in str(error.value)


def write_set(tmp_path, text, name="nokit-set.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


CI_SET = (ROOT / "sets" / "hold-signoff.toml").read_text()


def test_load_set_reads_the_sets():
    assert sets.load_set("hold-signoff")["name"] == "hold-signoff"
    assert sets.load_set(str(ROOT / "sets" / "smoke.toml"))["name"] == "smoke"


@pytest.mark.parametrize("line, table, key", [
    ("new_per_axis = 3", "refine", "new_per_axis"),
    ("r = 0.015", "mis_refine", "r"),
    ("rounds = 1", "mis_refine", "rounds"),
    ("new_per_axis = 2", "mis_refine", "new_per_axis"),
    ("t1 = 100e-12", "deck", "t1"),
    ("load_min = 0.5e-15\n", "sis", "load_min"),
    ("unseen = [[0, 0]", "mis", "unseen"),
    ("last = 250e-12", "skew", "last"),
    ("probe_loads = [10e-15, 40e-15]", "max_load", "probe_loads"),
])
def test_load_set_names_a_missing_key(tmp_path, line, table, key):
    assert CI_SET.count(f"\n{line}") == 1
    path = write_set(tmp_path, CI_SET.replace(f"\n{line}", f"\n# {line}"))
    with pytest.raises(WardError) as error:
        sets.load_set(str(path))
    assert str(path) in str(error.value) and f"[{table}] {key} is missing" in str(error.value)


def test_load_set_names_a_missing_limits_part(tmp_path):
    text = CI_SET[:CI_SET.index("[limits.skew]")]
    assert "[limits.skew]" not in text
    with pytest.raises(WardError) as error:
        sets.load_set(str(write_set(tmp_path, text)))
    assert "[limits.skew]" in str(error.value)


def test_load_set_rejects_garbled_toml(tmp_path):
    path = write_set(tmp_path, CI_SET[: CI_SET.index("probe_loads = [") + len("probe_loads = [10e-15,")])
    with pytest.raises(WardError) as error:
        sets.load_set(str(path))
    assert str(path) in str(error.value) and "not TOML" in str(error.value)


def test_load_set_names_a_missing_file(tmp_path):
    with pytest.raises(WardError, match="nokit-set.toml is missing"):
        sets.load_set(str(tmp_path / "nokit-set.toml"))


@pytest.mark.parametrize("value", ["59.5", "59.0", '"59"', "-1", "true"])
def test_load_set_rejects_a_limit_that_is_not_a_whole_number(tmp_path, value):
    block = "[limits.sis]\ndecks = 59\n"
    assert CI_SET.count(block) == 1
    path = write_set(tmp_path, CI_SET.replace(block, f"[limits.sis]\ndecks = {value}\n"))
    with pytest.raises(WardError) as error:
        sets.load_set(str(path))
    assert str(path) in str(error.value) and "[limits.sis]" in str(error.value) and "decks" in str(error.value)


# ---------------------------------------------------------------- packing

@pytest.mark.parametrize("count, per_deck, sizes", [
    (40, 40, [40]), (41, 40, [21, 20]), (80, 40, [40, 40]), (81, 40, [27, 27, 27]), (1, 40, [1]), (3, 1, [1, 1, 1])])
def test_pack_cuts_at_the_per_deck_count(count, per_deck, sizes):
    decks_ = pool_module.pack([("cell", list(range(count)))], per_deck, 1)
    assert [len(entries) for _, entries in decks_] == sizes
    assert [entry for _, entries in decks_ for entry in entries] == list(range(count))


def test_pack_keeps_each_cell_apart_and_in_order():
    decks_ = pool_module.pack([("one", ["a", "b", "c"]), ("two", ["d", "e"])], 2, 1)
    assert decks_ == [("one", ["a", "b"]), ("one", ["c"]), ("two", ["d", "e"])]


@pytest.mark.parametrize("jobs, sizes", [(1, [("one", 5), ("two", 2)]), (2, [("one", 5), ("two", 2)]),
                                         (3, [("one", 3), ("one", 2), ("two", 2)]),
                                         (4, [("one", 2), ("one", 2), ("one", 1), ("two", 2)]),
                                         (9, [("one", 1)] * 5 + [("two", 1)] * 2)])
def test_pack_splits_the_largest_decks_until_each_worker_has_one(jobs, sizes):
    decks_ = pool_module.pack([("one", list(range(5))), ("two", list(range(2)))], 40, jobs)
    assert [(cell, len(entries)) for cell, entries in decks_] == sizes
    # the same two cells given in the other order split the same larger cell first
    swapped = pool_module.pack([("two", list(range(2))), ("one", list(range(5)))], 40, jobs)
    assert sorted((cell, len(entries)) for cell, entries in swapped) == sorted(sizes)


def test_model_section_writes_the_tt_lines_with_absolute_includes(tmp_path):
    (tmp_path / "corners").mkdir()
    (tmp_path / "corners" / "tt.spice").write_text("* models\n")
    library = tmp_path / "nokit.lib.spice"
    library.write_text("* nokit\n.lib ss\n.include corners/ss.spice\n.endl ss\n\n.lib tt\n.param corner_factor=1\n"
                       "* a comment\n\n.include corners/tt.spice\n.endl tt\n")
    assert model_section(library, "tt").splitlines() == [
        f"* section tt of {library}", ".param corner_factor=1", f'.include "{tmp_path}/corners/tt.spice"']


@pytest.mark.parametrize("body, says", [
    (".lib ss\n.endl ss\n", "has no section 'tt'"),
    (".lib tt\n.param a=1\n", "section tt has no .endl"),
    (".lib tt\n.include corners/nokit.spice\n.endl tt\n", "nokit.spice, which is missing"),
    (".lib tt\n.lib other.spice tt\n.endl tt\n", "line 2: section tt holds '.lib other.spice tt'"),
    (".lib tt\nr1 a 0 1k\n.endl tt\n", "line 2: section tt holds 'r1 a 0 1k'"),
])
def test_model_section_fails_on_what_it_cannot_expand(tmp_path, body, says):
    library = tmp_path / "nokit.lib.spice"
    library.write_text(body)
    with pytest.raises(WardError, match=re.escape(says)):
        model_section(library, "tt")


def test_model_section_of_a_missing_library(tmp_path):
    with pytest.raises(WardError, match="nokit.lib.spice is missing"):
        model_section(tmp_path / "nokit.lib.spice", "tt")


# ---------------------------------------------------------------- 6. sis.read_sis

SLEW, LOAD, MAX_LOAD = 60e-12, 10e-15, 100e-15
# Hand calculation, with HEADER and DECK_SETTING: the ramp is 60 ps x 0.5 / 0.6 = 50 ps; the expected transition is
# 1.5 ns x 10 fF / 100 fF = 150 ps; each transient's window is 50 + 300 + 5 x 150 = 1100 ps; t1 = 0.1 ns, tend = 1.2 ns.
WINDOW = 1.1e-9


def sis_values(index=0, **changes):
    """The measurements of one point of a negative_unate arc: the output falls in the rising transient (1) and rises
    in the falling one (2)."""
    measured = {"d1": 31e-12, "s1": 20e-12, "v1": 0.01, "qin1": 3.6e-15,
         "d2": 47e-12, "s2": 35e-12, "v2": 1.79, "qin2": -5.4e-15,
         "qs1": -3e-15, "qn1": -0.5e-15, "qs2": -20e-15, "qn2": -1e-15,
         "is0": -1e-9, "is1": -2e-9, "is2": -2e-9, "is3": -4e-9,
         "level1_a": 0.0, "level1_b": VDD, "level2_a": VDD, "level2_b": VDD} | changes
    return {f"p{index}_{name}": value for name, value in measured.items()}


def read_one(arc, **changes):
    cell = ideal_cell(DECK_SETTING, (arc,))
    deck = Deck(f"sis/{IDEAL}/{cells.arc_tag(arc)}", "")
    return sis.read_sis(cell, [(arc, SLEW, LOAD)], MAX_LOAD, deck, sis_values(**changes))[0]


def test_read_sis_times_by_hand():
    cell = ideal_cell(DECK_SETTING)
    times = cell.times(SLEW, LOAD, cell.max_transition * LOAD / MAX_LOAD)
    assert cell.ramp(SLEW) == near(50e-12, rel=1e-12)
    assert (times["_t1"], times["_tend"]) == near((0.1e-9, 1.2e-9), rel=1e-12)


def test_read_sis_negative_unate_edges_energy_and_capacitance():
    one = read_one(ARC_A)
    # d1, s1 (input rising) are the output's fall; d2, s2 its rise; transitions divided by the derate 0.5.
    assert one["cell_fall"] == 31e-12 and one["cell_rise"] == 47e-12
    assert one["fall_transition"] == near(40e-12) and one["rise_transition"] == near(70e-12)
    # Transient 1 (fall): -1.8 x (-3 - 0.5) fC = 6.3 fJ; leakage 0.5 x (1 + 2) nA x 1.8 V x 1.1 ns = 2.97e-18 J;
    # 0.5 x 10 fF x 1.8^2 = 16.2 fJ: 6.3 - 0.00297 - 16.2 = -9.90297 fJ.
    # Transient 2 (rise): -1.8 x (-20 - 1) fC = 37.8 fJ; leakage 0.5 x (2 + 4) nA x 1.8 V x 1.1 ns = 5.94e-18 J:
    # 37.8 - 0.00594 - 16.2 = 21.59406 fJ.
    assert one["fall_energy"] == near(-9.90297e-15, rel=1e-9)
    assert one["rise_energy"] == near(21.59406e-15, rel=1e-9)
    # |qin| / vdd: 3.6 fC / 1.8 V and 5.4 fC / 1.8 V.
    assert one["rise_capacitance"] == near(2e-15, rel=1e-12)
    assert one["fall_capacitance"] == near(3e-15, rel=1e-12)


def test_read_sis_positive_unate_edges():
    arc = ARC_A | {"timing_sense": "positive_unate"}
    one = read_one(arc, v1=1.79, v2=0.01)
    assert one["cell_rise"] == 31e-12 and one["cell_fall"] == 47e-12
    assert one["rise_transition"] == near(40e-12) and one["fall_transition"] == near(70e-12)
    # Transient 1 is now the output's rise: 6.3 fJ - 2.97e-18 J - 16.2 fJ.
    assert one["rise_energy"] == near(-9.90297e-15, rel=1e-9)
    assert one["fall_energy"] == near(21.59406e-15, rel=1e-9)


def test_read_sis_catches_a_swapped_edge():
    # A positive_unate arc whose output falls in window 1 and rises in window 2 (a negative arc's waveform).
    with pytest.raises(WardError, match="not within 10% of the 1.8 V rail"):
        read_one(ARC_A | {"timing_sense": "positive_unate"})
    with pytest.raises(WardError, match="not within 10% of the 0 V rail"):
        read_one(ARC_A, v1=1.79, v2=0.01)


def test_read_sis_rejects_a_non_unate_arc():
    with pytest.raises(WardError, match="non_unate"):
        read_one(ARC_A | {"timing_sense": "non_unate"})


EPS = 1e-3


@pytest.mark.parametrize("window, ends, rail, passes", [
    ("v1", 0.1 * VDD - EPS, "0 V", True),
    ("v1", 0.1 * VDD + EPS, "0 V", False),
    ("v2", 0.9 * VDD + EPS, "1.8 V", True),
    ("v2", 0.9 * VDD - EPS, "1.8 V", False),
])
def test_read_sis_rail_check_just_inside_and_just_past(window, ends, rail, passes):
    arc = ARC_A
    cell = ideal_cell(DECK_SETTING, (arc,))
    deck = Deck(f"sis/{IDEAL}/{cells.arc_tag(arc)}", "")
    entries = [(arc, SLEW, LOAD), (arc, 2 * SLEW, 2 * LOAD)]
    values = sis_values(0) | sis_values(1, **{window: ends})
    if passes:
        assert len(sis.read_sis(cell, entries, MAX_LOAD, deck, values)) == 2
    else:
        with pytest.raises(WardError) as error:
            sis.read_sis(cell, entries, MAX_LOAD, deck, values)
        message = str(error.value)
        assert f"deck {deck.name} point 1 " in message and f"the {rail} rail" in message


@pytest.mark.parametrize("changes", [{"s1": 0.0}, {"s2": -1e-12}, {"d1": math.nan}, {"d2": math.inf}])
def test_read_sis_rejects_a_measurement_that_is_no_delay(changes):
    with pytest.raises(WardError, match=r"point 0 \(arc Y<-A when B at slew 60 ps, load 10 fF\): .* is no delay"):
        read_one(ARC_A, **changes)


def test_read_sis_takes_a_small_positive_transition():
    assert read_one(ARC_A, s1=1e-15)["fall_transition"] == near(2e-15)


# ---------------------------------------------------------------- 7. spice: the runner, the cache and the parser

def rc_deck(name="sweep-test/rc", case="sweep_rc.sp", expected=("p0_d", "p1_v")):
    return Deck(name, (CASES / case).read_text(), list(expected), 1000, "sis")


@pytest.mark.parametrize("present, says", [((), "ngspice is not on PATH"),
                                            (("ngspice",), "setpriv .* is not on PATH")])
def test_a_tool_missing_from_path_is_an_error(monkeypatch, tmp_path, present, says):
    for tool in present:
        (tmp_path / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tmp_path))
    spice.ngspice_version.cache_clear()
    try:
        with pytest.raises(WardError, match=says):
            spice.ngspice_version()
    finally:
        spice.ngspice_version.cache_clear()


def test_run_deck_parses_and_caches(tmp_path, monkeypatch):
    build, deck = tmp_path / "build", rc_deck()
    values = spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    assert set(values) == {"p0_d", "p1_v"}
    # The 50% delay of a 100 ps ramp into 1 kohm and 1 pF is about RC ln 2 = 0.693 ns; v(out) at 9 ns is
    # 1 - exp(-(9 - 1.05) ns / 1 ns) of the 1 V step.
    assert values["p0_d"] == near(1e-9 * math.log(2), rel=0.01)
    assert values["p1_v"] == pytest.approx(1 - math.exp(-7.95), abs=1e-4)
    key = hashlib.sha256((deck.text + "\n" + spice.ngspice_version()).encode()).hexdigest()
    assert spice.deck_key(deck.text) == key
    entry = build / "cache" / f"{key}.json"
    assert sorted(path.name for path in (build / "cache").iterdir()) == [f"{key}.json"]
    stored = json.loads(entry.read_text())
    assert stored["key"] == key and stored["values"] == values and stored["deck"] == deck.name
    assert not (build / "failed").exists()

    # The second run reads the entry and starts no ngspice.
    mtime = entry.stat().st_mtime_ns

    def no_ngspice(*args, **kwargs):
        raise AssertionError(f"ngspice started for a cached deck: {args}")
    monkeypatch.setattr(spice.subprocess, "run", no_ngspice)
    assert spice.run_deck(deck, tmp_path / "runs" / "w1", build) == values
    assert entry.stat().st_mtime_ns == mtime


def test_deck_key_changes_with_one_character():
    text = (CASES / "sweep_rc.sp").read_text()
    changed = text.replace("r1 in out 1k", "r1 in out 2k")
    assert changed != text and len(changed) == len(text)
    assert spice.deck_key(text) != spice.deck_key(changed)
    assert spice.deck_key(text) == spice.deck_key(text)


def included_rc_deck(tmp_path):
    """The RC deck with its resistor's value in a file that a model file includes by a relative path."""
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "inner.spice").write_text(".param rvalue=1k\n")
    (tmp_path / "models" / "outer.spice").write_text("* outer model file\n.include \"inner.spice\"\n")
    text = (CASES / "sweep_rc.sp").read_text().replace(
        "r1 in out 1k", f'.include "{tmp_path / "models" / "outer.spice"}"\nr1 in out {{rvalue}}')
    return Deck("sweep-test/rc_included", text, ["p0_d", "p1_v"], 1000, "sis")


def test_an_included_file_changed_by_one_byte_misses_the_cache(tmp_path):
    build, deck = tmp_path / "build", included_rc_deck(tmp_path)
    inner = tmp_path / "models" / "inner.spice"
    assert spice.included_files(deck.text) == [tmp_path / "models" / "outer.spice", inner]
    first, hits = spice.run_deck(deck, tmp_path / "runs" / "w0", build, []), []
    assert spice.run_deck(deck, tmp_path / "runs" / "w0", build, hits) == first and hits == [deck.name]

    # one byte of the file that the included file includes: 1k becomes 2k
    inner.write_text(".param rvalue=2k\n")
    hits = []
    second = spice.run_deck(deck, tmp_path / "runs" / "w0", build, hits)
    print(f"\nincluded file changed: delay {first['p0_d'] * 1e9:.4f} ns before, {second['p0_d'] * 1e9:.4f} ns after")
    assert hits == [] and second["p0_d"] == near(2 * first["p0_d"], rel=0.02)
    assert len(list((build / "cache").iterdir())) == 2


def test_include_lines_take_a_lib_reference_and_skip_a_section_header():
    text = '.lib tt\n.lib "/x/y.lib" tt\n.inc /a\n.include "/b c"\n.endl tt\n.includex /q\n.LIB /z ff\n'
    assert spice.include_lines(text) == ((2, "/x/y.lib"), (3, "/a"), (4, "/b c"), (7, "/z"))


def test_a_deck_that_includes_a_missing_or_relative_file_fails(tmp_path):
    deck = included_rc_deck(tmp_path)
    (tmp_path / "models" / "inner.spice").unlink()
    with pytest.raises(WardError, match=r"outer.spice line 2 includes .*inner.spice, which is missing"):
        spice.deck_key(deck.text)
    with pytest.raises(WardError, match=r"includes 'models.spice' by a relative path"):
        spice.deck_key('* title\n.lib "models.spice" tt\n.end\n')


def test_a_failed_measurement_fails_the_deck(tmp_path):
    build = tmp_path / "build"
    deck = rc_deck("sweep-test/rc_fails", "sweep_rc_fails.sp", ("p0_d", "p3_x"))
    with pytest.raises(WardError) as error:
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    message = str(error.value)
    assert "deck sweep-test/rc_fails failed" in message and "p3_x" in message and "point 3" in message
    assert not (build / "cache").exists() or not list((build / "cache").iterdir())
    kept = build / "failed"
    assert (kept / "sweep-test_rc_fails.sp").read_text() == deck.text
    assert "p3_x" in (kept / "sweep-test_rc_fails.log").read_text()


def test_a_failed_measurement_fails_the_deck_even_when_not_expected(tmp_path):
    build = tmp_path / "build"
    deck = rc_deck("sweep-test/rc_fails_extra", "sweep_rc_fails.sp", ("p0_d",))
    with pytest.raises(WardError, match="p3_x .*point 3"):
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    assert not (build / "cache").exists() or not list((build / "cache").iterdir())


def test_a_measurement_that_never_prints_fails_the_deck(tmp_path):
    build = tmp_path / "build"
    deck = rc_deck("sweep-test/rc_short", expected=("p0_d", "p1_v", "p5_y"))
    with pytest.raises(WardError) as error:
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    assert "p5_y" in str(error.value) and "point 5" in str(error.value)
    assert not (build / "cache").exists() or not list((build / "cache").iterdir())
    assert (build / "failed" / "sweep-test_rc_short.sp").is_file()


def cache_path(build, deck):
    return build / "cache" / f"{spice.deck_key(deck.text)}.json"


def test_a_truncated_cache_entry_is_an_error(tmp_path, monkeypatch):
    build, deck = tmp_path / "build", rc_deck()
    key = spice.deck_key(deck.text)
    whole = json.dumps({"key": key, "deck": deck.name, "ngspice": spice.ngspice_version(),
                        "values": {"p0_d": 6.9e-10, "p1_v": 0.9996}})
    path = cache_path(build, deck)
    path.parent.mkdir(parents=True)
    path.write_text(whole[: len(whole) // 2])
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: pytest.fail("ngspice started over a cache entry"))
    with pytest.raises(WardError, match="garbled or truncated"):
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)


@pytest.mark.parametrize("entry", [
    {"deck": "x", "values": {"p0_d": 6.9e-10, "p1_v": 0.9996}},                    # no key
    {"key": "0" * 64, "deck": "x", "values": {"p0_d": 6.9e-10, "p1_v": 0.9996}},   # another deck's key
    {"key": "THIS DECK", "deck": "x", "values": [6.9e-10, 0.9996]},               # values not a mapping
    {"key": "THIS DECK", "deck": "x"},                                             # no values
])
def test_a_garbled_cache_entry_is_an_error(tmp_path, monkeypatch, entry):
    build, deck = tmp_path / "build", rc_deck()
    entry = {name: spice.deck_key(deck.text) if value == "THIS DECK" else value for name, value in entry.items()}
    path = cache_path(build, deck)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(entry))
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: pytest.fail("ngspice started over a cache entry"))
    with pytest.raises(WardError, match="garbled or truncated"):
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)


def test_a_cache_entry_lacking_a_measurement_is_an_error(tmp_path, monkeypatch):
    build, deck = tmp_path / "build", rc_deck()
    path = cache_path(build, deck)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"key": spice.deck_key(deck.text), "deck": deck.name, "values": {"p0_d": 6.9e-10}}))
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: pytest.fail("ngspice started over a cache entry"))
    with pytest.raises(WardError, match="lacks p1_v"):
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)


NGSPICE_OUTPUT = """\
Circuit: * ward-stack test deck

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1014
p0_d                =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09
 meas tran p3_x trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1 failed!

p1_v                =  9.996472e-01
P2_Y                = -1.5e-11
p4_q                =  -9.99819e-13 from=  1.00000e-09 to=  1.00010e-08
p5_z                =  1.0e-9abc
p6_w                =  nan
ngspice-45 done
"""


def test_parse_ngspice_output():
    values, failed = spice.parse(NGSPICE_OUTPUT)
    assert values == {"p0_d": 6.935673e-10, "p1_v": 0.9996472, "p2_y": -1.5e-11, "p4_q": -9.99819e-13}
    assert failed == ["p3_x"]


def test_point_of_a_measurement():
    assert spice.point_of("p3_x") == "point 3" and spice.point_of("p12_d1") == "point 12"
    assert spice.point_of("total") == "the deck"


# ---------------------------------------------------------------- 8. decks.render

@pytest.fixture
def case_templates(monkeypatch):
    monkeypatch.setattr(decks, "DECKS", CASES)


def test_render_repeats_the_point_block(case_templates):
    text = render("sweep_template.sp", {"CELL": "nokit_cell", "A": 1, "T": "2e-9"},
                  [{"P": 0, "X": 1.5}, {"P": 1, "X": 2.5}, {"P": 2, "X": 3.5, "T": "3e-9"}])
    assert "@" not in text and "*@begin point" not in text
    assert [line for line in text.splitlines() if line.startswith(("alterparam", "meas"))] == [
        "alterparam x=1.5", "meas tran p0_m find v(out) at=2e-9",
        "alterparam x=2.5", "meas tran p1_m find v(out) at=2e-9",
        "alterparam x=3.5", "meas tran p2_m find v(out) at=3e-9"]      # a point's own value wins
    assert text.splitlines()[0] == "* ward-stack test template (tests/test_sweep.py) for nokit_cell: one 1 before the point block"


def test_render_names_a_placeholder_with_no_value(case_templates):
    with pytest.raises(WardError, match="@A@ has no value"):
        render("sweep_template.sp", {"CELL": "c", "T": 1}, [{"P": 0, "X": 1}])
    with pytest.raises(WardError, match=r"point 1: .*@X@ has no value"):
        render("sweep_template.sp", {"CELL": "c", "A": 1, "T": 1}, [{"P": 0, "X": 1}, {"P": 1}])


def test_render_needs_a_point_block(case_templates):
    with pytest.raises(WardError, match="no \\*@begin point"):
        render("sweep_noblock.sp", {"CELL": "c", "X": 1}, [{"P": 0}])


def test_render_needs_the_template(case_templates):
    with pytest.raises(WardError, match="is missing"):
        render("sweep_nokit.sp", {}, [])


def rendered_points(text):
    """[{input: PWL vector, 'cl': load, 'tran': (step, stop), 'meas': [lines]}] per transient of a rendered SIS or
    max-load deck, each of which starts with the first input's `alter`. A transient that does not set the load
    keeps the one before."""
    points, first = [], None
    for line in text.splitlines():
        if match := re.match(r"alter @vin_(\w+)\[pwl\] = \[ (.*) \]$", line):
            first = first or match.group(1)
            if match.group(1) == first:
                points.append({"meas": [], "cl": points[-1]["cl"] if points else None})
            points[-1][match.group(1)] = [float(x) for x in match.group(2).split()]
        if not points:
            continue
        if line.startswith("alter @cload[capacitance] = "):
            load = line.split()[-1]
            points[-1]["cl"] = load if load.startswith("$") else float(load)
        elif line.startswith("tran "):
            points[-1]["tran"] = tuple(float(x) for x in line.split()[1:3])
        elif line.startswith("meas "):
            points[-1]["meas"].append(line)
    return points


def test_sis_deck_measures_every_expected_name_once_per_point():
    setting = sets.load_set("hold-signoff")
    cell = ideal_cell(setting)
    points = [(10e-12, 0.5e-15), (10e-12, 50e-15), (1.5e-9, 0.5e-15), (1.5e-9, 50e-15)]
    deck = sis.sis_deck(cell, [(ARC_A, *point) for point in points], 200e-15, "sis")
    assert not decks.PLACEHOLDER.search(deck.text) and deck.part == "sis" and deck.steps == 2 * 4 * setting["deck"]["steps"]
    assert re.fullmatch(rf"sis/{IDEAL}/Y_A_B1-[0-9a-f]{{8}}", deck.name)
    blocks = rendered_points(deck.text)
    assert len(blocks) == 8
    for index, (slew, load) in enumerate(points):
        for run, block in enumerate(blocks[2 * index:2 * index + 2], 1):
            times = block["A"][0::2]
            assert times[2] - times[1] == near(cell.ramp(slew), rel=1e-6)
            assert block["A"][1::2] == ([0, 0, VDD] if run == 1 else [VDD, VDD, 0]) and block["B"][1::2] == [VDD] * 3
            assert block["B"][0::2] == times
            assert block["cl"] == near(load, rel=1e-6)
            names = [line.split()[2] for line in block["meas"]]
            assert names == [f"p{index}_{name}{run if name[-1] != '_' else ''}" for name in ("d", "s", "v", "qin", "qs", "qn")] + [
                f"p{index}_is{2 * run - 2}", f"p{index}_is{2 * run - 1}", f"p{index}_level{run}_a", f"p{index}_level{run}_b"]
    measured = [line.split()[2] for block in blocks for line in block["meas"]]
    assert len(set(measured)) == len(measured) and sorted(deck.expected) == sorted(measured)


def test_two_decks_of_one_arc_have_their_own_names():
    setting = sets.load_set("hold-signoff")
    cell = ideal_cell(setting)
    first = sis.sis_deck(cell, [(ARC_A, 10e-12, 0.5e-15)], 200e-15, "sis")
    second = sis.sis_deck(cell, [(ARC_A, 10e-12, 50e-15)], 200e-15, "sis")
    both = sis.sis_deck(cell, [(ARC_A, 10e-12, 0.5e-15), (ARC_B, 10e-12, 0.5e-15)], 200e-15, "sis")
    assert first.name != second.name and first.name.split("-")[0] == second.name.split("-")[0]
    assert re.fullmatch(rf"sis/{IDEAL}/2arcs-[0-9a-f]{{8}}", both.name)


@pytest.mark.parametrize("kind", ["sis", "max_load"])
def test_no_measurement_is_taken_at_the_transients_stop_time(kind):
    """ngspice's `meas ... find ... at=T` fails ("out of interval") when the transient's last time point falls short of
    T, which at T equal to the stop time depends on the circuit's time steps. Every `at=` of a point must lie inside
    its transient, short of the stop time."""
    setting = sets.load_set("hold-signoff")
    cell = ideal_cell(setting, (ARC_A, ARC_B))
    if kind == "sis":
        deck = sis.sis_deck(cell, [(ARC_A, 10e-12, 0.5e-15), (ARC_B, 1.5e-9, 200e-15)], 200e-15, "sis")
    else:
        deck = maxload.maxload_deck(cell)
    at_stop = []
    for block in rendered_points(deck.text):
        stop = block["tran"][1]
        for line in block["meas"]:
            if match := re.search(r"\bat=(\S+)", line):
                if not float(match.group(1)) < stop:
                    at_stop.append(line.split()[2])
    assert at_stop == []


# ---------------------------------------------------------------- 9. cells.read_cells

def test_read_cells_from_a_file_with_comments(tmp_path):
    path = tmp_path / "nokit.txt"
    path.write_text("# cells of a test\nsky130_fd_sc_hd__nand2_8   # the spine's first\n\n  sky130_fd_sc_hd__a22oi_2\n")
    assert read_cells(str(path)) == ["sky130_fd_sc_hd__nand2_8", "sky130_fd_sc_hd__a22oi_2"]
    assert read_cells(str(ROOT / "lists" / "mis6.txt"))[:2] == ["sky130_fd_sc_hd__nand2_8", "sky130_fd_sc_hd__a22oi_2"]


def test_read_cells_from_comma_names():
    assert read_cells("sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__a22oi_2,") == [
        "sky130_fd_sc_hd__nand2_8", "sky130_fd_sc_hd__a22oi_2"]


@pytest.mark.parametrize("text", ["# nothing\n\n   # still nothing\n", ""])
def test_read_cells_rejects_an_empty_list_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WardError, match="names no cell"):
        read_cells(str(path))


def test_read_cells_rejects_empty_names_and_duplicates(tmp_path):
    with pytest.raises(WardError, match="names no cell"):
        read_cells(" , ,")
    with pytest.raises(WardError, match="twice"):
        read_cells("sky130_fd_sc_hd__nand2_8,sky130_fd_sc_hd__a22oi_2,sky130_fd_sc_hd__nand2_8")
    path = tmp_path / "twice.txt"
    path.write_text("sky130_fd_sc_hd__nand2_8\nsky130_fd_sc_hd__nand2_8  # again\n")
    with pytest.raises(WardError, match="twice"):
        read_cells(str(path))


def test_read_cells_names_a_missing_list(tmp_path):
    with pytest.raises(WardError, match="is missing"):
        read_cells(str(tmp_path / "nokit.txt"))


# ---------------------------------------------------------------- decks of the sweep on the ideal stand-in, in ngspice

IDEAL_R = 5e3           # RY of the stand-in
IDEAL_LEAK = 1.8e9      # RL of the stand-in


def rc_ramp_response(rc, ramp):
    """(50% delay from the input's mid-ramp, 20-80% transition) of an RC driven by a full-swing ramp of `ramp`,
    for crossings after the ramp has ended: the output's remaining swing there is (RC/T)(e^(T/RC) - 1) e^(-t/RC)."""
    k = rc / ramp * (math.exp(ramp / rc) - 1)
    crossing = {x: rc * math.log(k / (1 - x)) for x in (0.2, 0.5, 0.8)}
    assert crossing[0.2] >= ramp
    return crossing[0.5] - ramp / 2, crossing[0.8] - crossing[0.2]


def test_sis_deck_on_the_ideal_cell(tmp_path):
    setting = sets.load_set("hold-signoff")
    header = HEADER | {"slew_derate_from_library": 1.0}
    cell = ideal_cell(setting, header=header)
    max_load = 200e-15
    points = [(s, l) for s in (10e-12, 300e-12) for l in (0.5e-15, 20e-15, 100e-15)]
    entries = [(ARC_A, *point) for point in points]
    deck = sis.sis_deck(cell, entries, max_load, "sis")
    values = spice.run_deck(deck, tmp_path / "runs" / "w0", tmp_path / "build")
    found = sis.read_sis(cell, entries, max_load, deck, values)
    for (slew, load), one in zip(points, found):
        assert one["rise_capacitance"] == near(2e-15, rel=0.01)      # CA
        assert one["fall_capacitance"] == near(2e-15, rel=0.01)
    # 10 ps slew (a 16.7 ps ramp) into 100 fF: RC = 500 ps, crossings after the ramp.
    delay, transition = rc_ramp_response(IDEAL_R * 100e-15, cell.ramp(10e-12))
    one = found[2]
    assert one["cell_fall"] == near(delay, rel=0.01) and one["cell_rise"] == near(delay, rel=0.01)
    assert one["fall_transition"] == near(transition, rel=0.01)
    assert one["rise_transition"] == near(transition, rel=0.01)


def test_leakage_deck_on_the_ideal_cell(tmp_path):
    setting = sets.load_set("hold-signoff")
    cell = ideal_cell(setting)
    deck, states = leakage.leakage_deck(cell)
    values = spice.run_deck(deck, tmp_path / "runs" / "w0", tmp_path / "build")
    found = leakage.read_leakage(cell, states, values)
    assert [one["when"] for one in found] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    for one in found:
        assert one["power"] == near(VDD ** 2 / IDEAL_LEAK, rel=1e-3)      # 1.8 V x 1 nA through RL


def test_max_load_search_on_the_ideal_cell(tmp_path):
    setting = sets.load_set("hold-signoff")
    header = HEADER | {"slew_derate_from_library": 1.0}
    cell = ideal_cell(setting, header=header)
    pool = pool_module.Pool(tmp_path / "build", 1)
    found, beside = maxload.search_max_load([cell], setting, pool)
    assert beside == []
    # 5 kohm x ln 4 x C = 1.5 ns at C = 216.4 fF; the search stops within 1% of the transition.
    assert found[IDEAL] == near(1.5e-9 / (IDEAL_R * math.log(4)), rel=0.015)
    assert pool.decks == sweep.plan([cell], setting, 1, mis=False)["max_load"][0] == 1


def searched(changes=None, strength=None):
    """(cell, deck, values) of the ideal cell's max-load deck answered by the stand-in pool, with `changes` applied."""
    setting = sets.load_set("hold-signoff")
    cell = ideal_cell(setting, (ARC_A, ARC_B), HEADER | {"slew_derate_from_library": 1.0})
    pool = ClosedFormPool(cell)
    if strength:
        pool.STRENGTH = strength
    deck = maxload.maxload_deck(cell)
    values = pool.run([deck], "max load")[0]
    return cell, deck, values | (changes or {})


def test_read_max_load_follows_the_decks_search():
    cell, deck, values = searched()
    found = maxload.read_max_load(cell, deck, values)
    assert found == values["max_load_found"] == values[f"r{int(values['max_load_rounds'])}_load"]
    # B is the weaker pin: 8 ps + 0.2 x 10 ps + 6e3 x C reaches 1.5 ns within 1%
    assert ClosedFormPool.transition("B", 10e-12, found) == near(1.5e-9, rel=0.01)


def test_read_max_load_fails_where_a_round_ran_another_load():
    cell, deck, values = searched()
    with pytest.raises(WardError, match=r"round 1 simulated .* where the sweep predicts"):
        maxload.read_max_load(cell, deck, values | {"r1_load": values["r1_load"] * 1.002})
    assert values["max_load_rounds"] == 1
    close = values["r1_load"] * 1.0009
    assert maxload.read_max_load(cell, deck, values | {"r1_load": close, "max_load_found": close}) == close


@pytest.mark.parametrize("rounds", [1.5, -1, 7])
def test_read_max_load_fails_on_a_garbled_round_count(rounds):
    cell, deck, values = searched()
    with pytest.raises(WardError, match=f"max_load_rounds = {rounds:g}, not a round of the search"):
        maxload.read_max_load(cell, deck, values | {"max_load_rounds": rounds})


def test_read_max_load_fails_where_the_search_did_not_end():
    cell, deck, values = searched()
    last = int(values["max_load_rounds"])
    with pytest.raises(WardError, match=r"reached the target in round"):
        maxload.read_max_load(cell, deck, values | {"max_load_found": 0.0})
    # a search whose rounds all missed the tolerance
    values = {name: value for name, value in values.items() if not name.startswith(f"r{last}_")}
    values |= {"max_load_rounds": last - 1, "max_load_found": 0.0}
    with pytest.raises(WardError, match=r"ended its search after"):
        maxload.read_max_load(cell, deck, values)


def test_read_max_load_names_an_edge_that_does_not_grow_with_load():
    cell, deck, values = searched()
    shrinking = {"p1_s1": values["p0_s1"] * 0.5, "max_load_rounds": 0, "max_load_found": 0.0}
    with pytest.raises(WardError, match="does not grow with load"):
        maxload.read_max_load(cell, deck, values | shrinking)


# ---------------------------------------------------------------- the sweep's flow against a stand-in pool

class ClosedFormPool:
    """Stands in for pool_module.Pool without ngspice: each rendered deck is answered from closed forms of (slew, load) read
    back from the deck's own alter and meas lines, and the decks and time steps are counted per part of the sweep."""

    PARTS = (("max load", "max_load"), ("sis", "sis"), ("refine", "refinement"))
    STRENGTH = {"A": 4e3, "B": 6e3}      # seconds per farad of output transition, per related pin

    def __init__(self, cell, jobs=2):
        self.cell, self.jobs = cell, jobs
        self.counts = {part: [0, 0] for part in sets.PARTS}
        self.decks = self.steps = 0
        self.points = []                 # (title, [(slew, load) of each point of each deck])

    @staticmethod
    def related(block):
        return next(pin for pin in ("A", "B") if len(set(block[pin][1::2])) > 1)

    def slew_of(self, block):
        times = block[self.related(block)][0::2]
        return (times[2] - times[1]) * 0.6 / float(self.cell.header["slew_derate_from_library"])

    @classmethod
    def transition(cls, pin, slew, load):
        return 8e-12 + 0.2 * slew + cls.STRENGTH[pin] * load

    @classmethod
    def delay(cls, pin, edge, slew, load):
        bend = 60e-12 * math.sqrt((1 + slew / 10e-12) * (1 + load / 1e-15))     # not bilinear on any interval
        return (1.0 if edge == "rise" else 0.8) * (5e-12 + 0.3 * slew + 0.5 * cls.STRENGTH[pin] * load + bend)

    def run(self, decks_, title):
        assert any(title.startswith(prefix) for prefix, _ in self.PARTS), title
        for deck in decks_:
            self.counts[deck.part][0] += 1
            self.counts[deck.part][1] += deck.steps
        self.decks += len(decks_)
        self.steps += sum(deck.steps for deck in decks_)
        answers, seen = [], []
        for deck in decks_:
            if deck.part == "leakage":
                values = {name: -1e-9 for name in deck.expected}
            elif deck.part == "max_load":
                values = self.search(deck, seen)
            else:
                values = {}
                for block in rendered_points(deck.text):
                    values |= self.answer(deck, block, seen)
            assert sorted(name for name in values if not re.match(deck.optional or "$^", name)) == sorted(deck.expected), deck.name
            answers.append(values)
        self.points.append((title, seen))
        return answers

    def search(self, deck, seen):
        """The probe points from the closed forms, then the deck's search rounds followed in Python: each round at
        next_max_load of the points so far, until the weakest edge is within the tolerance."""
        search = self.cell.setting["max_load"]
        derate = float(self.cell.header["slew_derate_from_library"])
        probes = [block for block in rendered_points(deck.text) if not isinstance(block["cl"], str)]
        values = {}
        for block in probes:
            values |= self.answer(deck, block, seen)
        series = {(k, e): [] for k in range(len(self.cell.arcs)) for e in (1, 2)}
        for k, j, load in maxload.probe_points(self.cell):
            index = k * len(search["probe_loads"]) + j
            for e in (1, 2):
                series[k, e].append((float(number(load)), values[f"p{index}_s{e}"] / derate))
        target, rounds, found = self.cell.max_transition, 0, 0.0
        slew = self.slew_of(probes[0])
        for round_ in range(1, search["rounds"] + 1):
            load = float(f"{maxload.next_max_load(series.values(), target):.6g}")
            rounds, values[f"r{round_}_load"] = round_, load
            for k, arc in enumerate(self.cell.arcs):
                seen.append((slew, load))
                for e, edge in zip((1, 2), cells.out_edges(arc)):
                    values[f"r{round_}_a{k}_s{e}"] = derate * self.transition(arc["related_pin"], slew, load)
                    values[f"r{round_}_a{k}_v{e}"] = VDD if edge == "rise" else 0.0
                    series[k, e].append((load, values[f"r{round_}_a{k}_s{e}"] / derate))
            if abs(max(pairs[-1][1] for pairs in series.values()) / target - 1) <= search["tolerance"]:
                found = load
                break
        return values | {"max_load_rounds": rounds, "max_load_found": found}

    def answer(self, deck, block, seen):
        """The values of one transient's measurements: its output edge from the slew measure's direction, its
        related pin's direction from its vector."""
        derate = float(self.cell.header["slew_derate_from_library"])
        slew, load = self.slew_of(block), float(block["cl"])
        pin = self.related(block)
        rising = block[pin][-1] > block[pin][0]
        edge = next(re.search(r" td=\S+ (rise|fall)=1 targ", line).group(1) for line in block["meas"]
                    if re.match(r"meas tran p\d+_s[12] ", line))
        if rising:
            seen.append((slew, load))
        values = {}
        for line in block["meas"]:
            name = line.split()[2]
            kind = re.sub(r"^p\d+_", "", name)
            if kind.startswith("level"):
                values[name] = block[kind.split("_", 1)[1].upper()][1]
                continue
            kind = kind.rstrip("0123456789")
            values[name] = {"d": lambda: self.delay(pin, edge, slew, load),
                            "s": lambda: derate * self.transition(pin, slew, load),
                            "v": lambda: VDD if edge == "rise" else 0.0,
                            "qin": lambda: 3.6e-15 if rising else -3.6e-15,
                            "qs": lambda: -2e-15, "qn": lambda: -0.1e-15, "is": lambda: -1e-9}[kind]()
        return values


def rendered(cell, slew, load):
    """The (slew, load) that a point reads back from a rendered deck: the ramp's corner times are written from t1 and
    the ramp rounded to 7 digits, and the load with 7 digits."""
    t1 = float(number(cell.setting["deck"]["t1"]))
    ramp = (float(f"{t1 + float(number(cell.ramp(slew))):.9e}") - float(f"{t1:.9e}"))
    return ramp * 0.6 / float(cell.header["slew_derate_from_library"]), float(number(load))


def flow(tmp_path, rounds=None):
    setting = sets.load_set("hold-signoff")
    if rounds is not None:
        setting["refine"]["rounds"] = rounds
    cell = ideal_cell(setting, (ARC_A, ARC_B), HEADER | {"slew_derate_from_library": 1.0})
    pool = ClosedFormPool(cell)
    results = sweep.sweep_cells([cell], setting, pool, tmp_path / "build", mis=False)
    return setting, cell, pool, results


def test_flow_holds_to_the_planned_bounds(tmp_path):
    setting, cell, pool, results = flow(tmp_path)
    totals = sweep.plan([cell], setting, pool.jobs, mis=False)
    for part, (decks_, steps) in pool.counts.items():
        assert decks_ <= totals[part][0] and steps <= totals[part][1], (part, pool.counts[part], totals[part])
    assert pool.counts["refinement"][0] > 0
    # Each refinement round adds at most new_per_axis index values to each axis.
    for arc in results[0]["arcs"]:
        assert 7 < len(arc["slews"]) <= 7 + 3 * 3 and 7 < len(arc["loads"]) <= 7 + 3 * 3
    written = json.loads((tmp_path / "build" / "sweep" / "hold-signoff" / f"{IDEAL}.json").read_text())
    assert written == json.loads(json.dumps(results[0]))


def test_flow_tables_hold_the_closed_forms_on_their_grid(tmp_path):
    setting, cell, pool, results = flow(tmp_path, rounds=1)
    result = results[0]
    # The max-load search: the weaker pin B (6 kohm) reaches 1.5 ns first: 8 ps + 0.2 x 10 ps + 6e3 x C = 1.5 ns.
    assert result["max_load"]["Y"] == near((1.5e-9 - 8e-12 - 2e-12) / 6e3, rel=1e-5)
    for arc in result["arcs"]:
        pin = arc["related_pin"]
        for i, slew in enumerate(arc["slews"]):
            for j, load in enumerate(arc["loads"]):
                s, l = rendered(cell, slew, load)
                assert arc["cell_rise"][i][j] == near(ClosedFormPool.delay(pin, "rise", s, l), rel=1e-9)
                assert arc["cell_fall"][i][j] == near(ClosedFormPool.delay(pin, "fall", s, l), rel=1e-9)
                assert arc["rise_transition"][i][j] == near(ClosedFormPool.transition(pin, s, l), rel=1e-9)


def test_flow_adds_the_index_values_of_the_largest_misses(tmp_path):
    """One refinement round: the slews added are the three whose worst relative miss (|ngspice - bilinear| /
    |ngspice| over the four tables and the mid-points at that slew) is greatest; the loads likewise."""
    setting, cell, pool, results = flow(tmp_path, rounds=1)
    max_load = results[0]["max_load"]["Y"]
    slews = grid.geometric(setting["sis"]["slew_min"], cell.max_transition, 7)
    loads = grid.geometric(setting["sis"]["load_min"], max_load, 7)
    for arc in results[0]["arcs"]:
        pin = arc["related_pin"]

        def measured(slew, load):
            s, l = rendered(cell, slew, load)
            return {"cell_rise": ClosedFormPool.delay(pin, "rise", s, l), "cell_fall": ClosedFormPool.delay(pin, "fall", s, l),
                    "rise_transition": ClosedFormPool.transition(pin, s, l), "fall_transition": ClosedFormPool.transition(pin, s, l)}
        tables = {name: [[measured(s, l)[name] for l in loads] for s in slews] for name in grid.TABLES}
        worst_slew, worst_load = {}, {}
        for i in range(6):
            for j in range(6):
                s, l = (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2
                simulated = measured(s, l)
                for name in grid.TABLES:
                    miss = abs(simulated[name] - bilinear(slews, loads, tables[name], s, l))
                    if miss > max(0.025 * abs(simulated[name]), 1e-12):
                        size = miss / abs(simulated[name])
                        worst_slew[s] = max(worst_slew.get(s, 0.0), size)
                        worst_load[l] = max(worst_load.get(l, 0.0), size)
        for worst, index, added in ((worst_slew, slews, arc["slews"]), (worst_load, loads, arc["loads"])):
            ranked = sorted(worst, key=worst.get, reverse=True)
            assert len(ranked) > 3, "the closed forms must miss at more than three values of the axis"
            assert worst[ranked[2]] > worst[ranked[3]] * (1 + 1e-6)
            assert added == sorted(index + ranked[:3])
