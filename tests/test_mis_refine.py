"""Tests of R's refinement of the aligned MIS grid."""

import copy
import json
import math
from pathlib import Path

import pytest

from ward_stack import mis, sweep
from ward_stack.cells import Cell
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.sets import load_set

from conftest import MisStandIn, keep_entries

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_8"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
PS, FF = 1e-12, 1e-15
RULE = {"floor": 10 * PS, "share": 0.05, "gate": 0.03}
REFINE = {"r": 0.015, "rel": 0.025, "abs": 1 * PS, "rounds": 2, "new_per_axis": 2}


@pytest.fixture(scope="module")
def nand2():
    return json.loads((CASES / "nand2_discover.json").read_text())


def make_cell(discovery, setting):
    kit = Kit()
    return Cell(CELL, discovery, f".include {CELL}.spice", PORTS, kit.header("tt"), kit, setting,
                list(discovery["arcs"]))


def size(r_error=0.0, rtr_error=0.0, d_sis=20 * PS, d_mis=14 * PS, tr_sis=30 * PS, tr_mis=20 * PS, slew=100 * PS):
    """probe_size of a probe whose simulated R and Rtr lie these errors above fits of d_MIS / d_SIS and
    tr_MIS / tr_SIS."""
    fitted = (d_mis / d_sis - r_error, tr_mis / tr_sis - rtr_error)
    return mis.probe_size(fitted, (d_mis, tr_mis, d_sis, tr_sis), slew, RULE, REFINE)["size"]


# ---- the miss of one probe ----

@pytest.mark.parametrize("measure", ["R", "Rtr"])
def test_a_probe_missing_by_0_0151_misses_and_one_by_0_0149_does_not(measure):
    # d_SIS 20 ps and tr_SIS 30 ps hold the differences far under the early bound in ps (0.3 ps against 1 ps)
    key = "r_error" if measure == "R" else "rtr_error"
    for error in (0.0151, -0.0151):
        print(f"{measure} off by {error}: size {size(**{key: error}):.4f}")
        assert size(**{key: error}) == pytest.approx(0.0151 / 0.015) and size(**{key: error}) > 1
    assert size(**{key: 0.0149}) == pytest.approx(0.0149 / 0.015) and size(**{key: 0.0149}) < 1


@pytest.mark.parametrize("measure", ["R", "Rtr"])
def test_a_probe_just_past_half_the_early_bound_in_ps_misses(measure):
    # 1000 ps against 400 ps: half the early bound is 2.5% of 400 ps, 10 ps, so 0.0101 of R is 10.1 ps
    values = {"d_sis": 1000 * PS, "d_mis": 400 * PS} if measure == "R" else {"tr_sis": 1000 * PS, "tr_mis": 400 * PS}
    key = "r_error" if measure == "R" else "rtr_error"
    assert size(**values, **{key: 0.0101}) == pytest.approx(1.01)
    assert size(**values, **{key: 0.0099}) == pytest.approx(0.99)

    # 100 ps against 30 ps: 2.5% is 0.75 ps, under the 1 ps floor, so 0.0101 of R is 1.01 ps
    values = {"d_sis": 100 * PS, "d_mis": 30 * PS} if measure == "R" else {"tr_sis": 100 * PS, "tr_mis": 30 * PS}
    assert size(**values, **{key: 0.0101}) == pytest.approx(1.01)
    assert size(**values, **{key: 0.0099}) == pytest.approx(0.99)


def test_the_early_bound_takes_the_lesser_of_sis_and_mis_in_both_orders():
    # MIS above SIS: the bound is 2.5% of d_SIS 400 ps, 10 ps, and R off by 0.0101 at d_SIS 400 ps is 4.04 ps
    slower = mis.probe_size((1.5 - 0.0101, 1.0), (600 * PS, 30 * PS, 400 * PS, 30 * PS), 100 * PS, RULE, REFINE)
    faster = mis.probe_size((0.4 - 0.0101, 1.0), (400 * PS, 30 * PS, 1000 * PS, 30 * PS), 100 * PS, RULE, REFINE)
    assert slower["size"] == pytest.approx(max(0.0101 / 0.015, 0.0101 * 400 / 10))
    assert faster["size"] == pytest.approx(0.0101 * 1000 / 10)


def test_a_probe_outside_rs_domain_misses_without_bound():
    # d_SIS 9 ps is under the floor of 10 ps
    found = mis.probe_size((0.5, 0.5), (4.5 * PS, 20 * PS, 9 * PS, 40 * PS), 100 * PS, RULE, REFINE)
    assert found["size"] == math.inf and "outside" in found


# ---- where probes go and which lines they add ----

def test_a_cell_with_a_corner_outside_the_domain_gets_no_probe():
    inside = [[True] * 3 for _ in range(3)]
    corner_out = copy.deepcopy(inside)
    corner_out[2][2] = False
    cells = [(i, j) for i in range(2) for j in range(2)]
    assert mis.probed_cells([(None, None, {"domain": inside})], cells) == cells
    assert mis.probed_cells([(None, None, {"domain": corner_out})], cells) == [(0, 0), (0, 1), (1, 0)]

    # another victim whose domain holds the cell places it
    assert mis.probed_cells([(None, None, {"domain": corner_out}), (None, None, {"domain": inside})], cells) == cells


def miss(slew, load, value):
    return {"slew": slew, "load": load, "size": value}


@pytest.mark.parametrize("order", [1, -1])
def test_more_misses_than_the_cap_keep_the_worst_in_both_orders(order):
    misses = [miss(1.0, 10.0, 1.2), miss(2.0, 20.0, 3.0), miss(3.0, 30.0, 2.0), miss(4.0, 40.0, math.inf)][::order]
    assert mis.chosen_lines(misses, 2) == ([4.0, 2.0], [40.0, 20.0])
    assert mis.chosen_lines(misses, 1) == ([4.0], [40.0])


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_lower_slew_then_the_lower_load(order):
    misses = [miss(2.0, 10.0, 2.0), miss(1.0, 30.0, 2.0), miss(1.0, 20.0, 2.0)][::order]
    assert mis.chosen_lines(misses, 1) == ([1.0], [20.0])
    assert mis.chosen_lines(misses, 2) == ([1.0, 2.0], [20.0, 30.0])


def test_probes_sharing_a_slew_add_it_once():
    misses = [miss(1.0, 10.0, 5.0), miss(1.0, 20.0, 4.0), miss(2.0, 30.0, 3.0)]
    assert mis.chosen_lines(misses, 2) == ([1.0, 2.0], [10.0, 20.0])


def test_new_cells_are_those_the_new_lines_made():
    old = ([1.0, 4.0, 16.0], [1.0, 9.0, 81.0])
    new = ([1.0, 2.0, 4.0, 16.0], [1.0, 9.0, 27.0, 81.0])
    # the first slew interval split in two (2 x 3 cells) and the second load interval split (2 more in slew row 2)
    assert mis.new_cells(old, new) == [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 1), (2, 2)]
    assert mis.new_cells(old, old) == []


def test_the_bound_of_rounds_by_hand():
    # 7x7: 36 cells and 2 lines an axis make 9x9 (32 new points); its new cells are 8x8 less the 4x4 untouched
    assert mis.refine_bound(7, 7, 2, 2) == [(36, 32), (48, 40)]
    # a 2x2 grid has one interval on each axis, so one line at most
    assert mis.refine_bound(2, 2, 1, 3) == [(1, 5)]
    assert mis.refine_bound(7, 7, 0, 2) == []


# ---- the refinement with a stand-in for ngspice ----

def bump(slew):
    """R of the stand-in: 0.6, with a bump of 0.2 around 300 ps in log slew that a 7x7 grid's spline misses."""
    return 0.6 + 0.2 * math.exp(-(math.log(slew / (300 * PS)) / 0.35) ** 2)


def bumped(run, slew, load):
    """d_SIS of 200 ps plus the slew and load for a victim, and d_MIS = bump(slew) * d_SIS for a group."""
    sis = 200 * PS + 0.2 * slew + load * PS / FF
    return bump(slew) * sis if run.kind == "group" else sis


@pytest.fixture
def stand_in(monkeypatch):
    keep_entries(monkeypatch, mis, "mis_deck")
    return MisStandIn(lambda run, slew, load: bumped(run, slew, load),
                      lambda run, slew, load: 0.5 * bumped(run, slew, load))


def refined_sweep(nand2, stand_in, rounds=2, cap=2):
    setting = copy.deepcopy(load_set("hold-signoff"))
    setting["mis"]["groups"] = 1
    setting["mis_refine"] |= {"rounds": rounds, "new_per_axis": cap}
    cell = make_cell(nand2, setting)
    return mis.sweep_mis([cell], setting, stand_in, {CELL: 900 * FF})[CELL]


def test_the_refinement_adds_the_lines_of_the_worst_probes(nand2, stand_in):
    result = refined_sweep(nand2, stand_in, rounds=1)
    record = result["refinement"]
    start = record["start"]["slews"]
    first = record["rounds"][0]
    print("round 1:", {key: value for key, value in first.items() if key != "misses"},
          [(round(m["slew"] / PS, 1), round(m["load"] / FF, 2), round(m["size"], 3)) for m in first["misses"]])

    # every cell probed, the bump's slew intervals missing, and two slew lines added at the two worst
    assert first["probes"] == 36 and first["misses"]
    worst = sorted(first["misses"], key=lambda m: (-m["size"], m["slew"], m["load"]))
    assert first["slews_added"] == sorted(list(dict.fromkeys(m["slew"] for m in worst))[:2])
    assert first["loads_added"] == sorted(list(dict.fromkeys(m["load"] for m in worst))[:2])
    assert len(first["slews_added"]) == 2 and all(value not in start for value in first["slews_added"])
    assert result["slews"] == sorted(start + first["slews_added"])
    assert result["loads"] == sorted(record["start"]["loads"] + first["loads_added"])

    # the grid's tables hold every point of the refined grid
    group = result["groups"][0]
    assert len(group["aligned"]["d_MIS"]) == len(result["slews"])
    assert all(len(row) == len(result["loads"]) for row in group["aligned"]["d_MIS"])


def test_a_probe_on_both_new_lines_is_a_grid_point_and_is_not_simulated_again(nand2, stand_in):
    result = refined_sweep(nand2, stand_in, rounds=1)
    asked = [(part, key, slew, load) for part, key, slew, load in stand_in.asked if part == "mis_refine"]
    assert len(asked) == len(set(asked))
    first = result["refinement"]["rounds"][0]
    kept = [m for m in first["misses"] if m["slew"] in result["slews"] and m["load"] in result["loads"]]
    assert kept, "no probe lies on both new lines"

    # 3 runs a point: 36 probes, then every new grid point but the kept probes
    points = len(result["slews"]) * len(result["loads"]) - 49
    assert first["grid_points_added"] == points - len(kept)
    assert len(asked) == 3 * (36 + points - len(kept))


def test_the_last_round_adds_lines_and_no_round_follows(nand2, stand_in):
    one = refined_sweep(nand2, stand_in, rounds=1)
    stand_in.asked.clear()
    two = refined_sweep(nand2, stand_in, rounds=2)
    assert len(one["refinement"]["rounds"]) == 1 and len(two["refinement"]["rounds"]) == 2
    second = two["refinement"]["rounds"][1]
    print("round 2:", {key: value for key, value in second.items() if key != "misses"})

    # the second round probes only the cells that the first round's lines made
    grid = (one["slews"], one["loads"])
    made = mis.new_cells((one["refinement"]["start"]["slews"], one["refinement"]["start"]["loads"]), grid)
    assert second["probes"] == len(made) < (len(grid[0]) - 1) * (len(grid[1]) - 1)
    assert len(two["slews"]) <= 7 + 4 and len(two["loads"]) <= 7 + 4


def test_a_flat_r_adds_no_line(nand2, stand_in, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "bump", lambda slew: 0.6)
    result = refined_sweep(nand2, stand_in)
    assert result["refinement"]["rounds"][0]["misses"] == []
    assert len(result["refinement"]["rounds"]) == 1 and len(result["slews"]) == len(result["loads"]) == 7


def test_no_round_runs_with_rounds_0(nand2, stand_in):
    result = refined_sweep(nand2, stand_in, rounds=0)
    assert result["refinement"]["rounds"] == [] and len(result["slews"]) == 7
    assert not any(part == "mis_refine" for part, *_ in stand_in.asked)


def test_the_unseen_points_lie_on_the_refined_grid_off_every_line(nand2, stand_in):
    result = refined_sweep(nand2, stand_in)
    for point in result["unseen"]:
        assert point["slew"] not in result["slews"] and point["load"] not in result["loads"]
        assert result["slews"][0] < point["slew"] < result["slews"][-1]


@pytest.mark.parametrize("which", ["decks", "steps"])
def test_a_refinement_limit_just_past_the_plan_fails(nand2, which):
    setting = load_set("hold-signoff")
    cell = make_cell(nand2, setting)
    totals = mis.plan([cell], setting, 2)
    total = totals["mis_refine"][0 if which == "decks" else 1]
    at = copy.deepcopy(setting)
    at["limits"]["mis_refine"][which] = total
    sweep.check_plan(totals, at)
    below = copy.deepcopy(setting)
    below["limits"]["mis_refine"][which] = total - 1
    with pytest.raises(WardError, match=r"part mis_refine .*\[limits.mis_refine\]"):
        sweep.check_plan(totals, below)


@pytest.mark.parametrize("rounds", [1, 2, 3])
def test_a_round_limit_bounds_the_plan(nand2, rounds):
    setting = copy.deepcopy(load_set("hold-signoff"))
    setting["mis_refine"]["rounds"] = rounds
    cell = make_cell(nand2, setting)
    # nand2_8 has 2 groups and 4 distinct victim runs: 6 runs a point
    probes_points = mis.refine_bound(7, 7, rounds, setting["mis_refine"]["new_per_axis"])
    assert len(probes_points) == rounds
    assert mis.plan([cell], setting, 2)["mis_refine"][1] == 6 * sum(map(sum, probes_points)) * 200


@pytest.mark.parametrize("error, adds", [(0.0151, True), (0.0149, False)])
def test_a_probe_off_the_fit_by_0_0151_adds_its_lines_and_one_by_0_0149_does_not(nand2, monkeypatch, error, adds):
    # R is 0.6 at every grid point, so the fit is 0.6 everywhere; only the probe of the first cell lies off it. d_SIS
    # of 20 ps holds R's domain to the fast slews and the difference in ps far under its bound.
    setting = copy.deepcopy(load_set("hold-signoff"))
    setting["mis"]["groups"] = 1
    setting["mis_refine"] |= {"rounds": 1, "new_per_axis": 2}
    cell = make_cell(nand2, setting)
    slews, loads = mis.aligned_axes(cell, 900 * FF)
    probe = (mis.middle(slews, 0), mis.middle(loads, 0))

    def delay(run, slew, load):
        if run.kind != "group":
            return 20 * PS
        return (0.6 + (error if (slew, load) == probe else 0.0)) * 20 * PS

    keep_entries(monkeypatch, mis, "mis_deck")
    stand_in = MisStandIn(delay, lambda run, slew, load: 30 * PS)
    result = mis.sweep_mis([cell], setting, stand_in, {CELL: 900 * FF})[CELL]
    first = result["refinement"]["rounds"][0]
    print(f"R off by {error}: {first['probes']} probes, {len(first['misses'])} missing, lines {first['slews_added']} "
          f"{first['loads_added']}")
    assert first["probes"] >= 1
    if adds:
        assert [(miss["slew"], miss["load"]) for miss in first["misses"]] == [probe]
        assert (first["slews_added"], first["loads_added"]) == ([probe[0]], [probe[1]])
        assert probe[0] in result["slews"] and probe[1] in result["loads"]
    else:
        assert first["misses"] == [] and result["slews"] == slews and result["loads"] == loads
