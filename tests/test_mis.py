"""Tests of the MIS sweep's runs, points, plan and results."""

import copy
import json
import math
import re
from pathlib import Path

import pytest

from ward_stack import mis, sweep
from ward_stack.cells import Cell
from ward_stack.decks import Deck
from ward_stack.discover import discover
from ward_stack.errors import WardError
from ward_stack.grid import geometric
from ward_stack.kit import Kit
from ward_stack.netlist import read_subckt
from ward_stack.sets import load_set

from conftest import MisStandIn, keep_entries

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_8"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
SIX = [f"sky130_fd_sc_hd__{name}" for name in ("nand2_8", "a22oi_2", "o211ai_1", "and3_4", "mux2i_1", "maj3_1")]
PS, FF = 1e-12, 1e-15


@pytest.fixture(scope="module")
def nand2():
    return json.loads((CASES / "nand2_discover.json").read_text())


@pytest.fixture(scope="module")
def six():
    kit = Kit()
    return {name: discover(read_subckt(kit.spice, name)) for name in SIX}


def make_cell(discovery, setting, name=CELL):
    kit = Kit()
    return Cell(name, discovery, f".include {name}.spice", PORTS, kit.header("tt"), kit, setting, list(discovery["arcs"]))


# ---- groups from the discovery record ----

def test_the_groups_of_nand2_8_pass(nand2):
    assert [group["edge"] for group in mis.check_groups(CELL, nand2)] == ["rise", "fall"]


def garbled(nand2, change):
    record = copy.deepcopy(nand2)
    change(record["groups"][0])
    return record


@pytest.mark.parametrize("change, says", [
    (lambda group: group.pop("victims"), "lacks victims"),
    (lambda group: group.update(edge="sideways"), "edge 'sideways'"),
    (lambda group: group.update(tag="sideways"), "tag 'sideways'"),
    (lambda group: group["start"].update(A=2), "does not give every input 0 or 1"),
    (lambda group: group["start"].pop("B"), "does not give every input 0 or 1"),
    (lambda group: group.update(pins=["A", "C"]), "are not two or more distinct inputs"),
    (lambda group: group.update(pins=["A"]), "are not two or more distinct inputs"),
    (lambda group: group["victims"].pop(), "not one for each of its pins"),
    (lambda group: group["victims"][1].update(side={"A": 0}), "has no unate reference arc"),
    (lambda group: group["victims"][1].pop("side"), "victim B has side levels None"),
])
def test_a_garbled_group_fails_naming_it(nand2, change, says):
    with pytest.raises(WardError) as error:
        mis.check_groups(CELL, garbled(nand2, change))
    print(error.value)
    assert f"{CELL}: group 0 of the discovery record" in str(error.value) and says in str(error.value)


def test_a_record_without_groups_fails(nand2):
    record = {key: value for key, value in nand2.items() if key != "groups"}
    with pytest.raises(WardError, match="has no list of groups"):
        mis.check_groups(CELL, record)


def test_a_group_whose_pins_move_in_opposite_directions_fails(nand2):
    # B starts low, so it would rise while A falls; its reference arc then drives Y down, away from the group's rise
    record = garbled(nand2, lambda group: group["start"].update(B=0))
    with pytest.raises(WardError, match=r"victim B rises from its start level and drives the output to fall"):
        mis.check_groups(CELL, record)


def test_pins_that_each_drive_the_edge_but_move_in_opposite_directions_fail(nand2):
    # a positive-unate B rising and a negative-unate A falling both raise Y: a scope that is not built
    record = garbled(nand2, lambda group: group["start"].update(B=0))
    for arc in record["arcs"]:
        if arc["related_pin"] == "B":
            arc["timing_sense"] = "positive_unate"
    with pytest.raises(WardError, match=r"its pins move in opposite directions \(A falls, B rises\)"):
        mis.check_groups(CELL, record)


# ---- unseen points ----

def refined(axis, halvings):
    """The axis with the log mid-point of each named interval added, then of the lower half of each of those, and
    so on `halvings` times: lines at halvings of the starting cells only, as R's refinement adds them."""
    axis = list(axis)
    for interval in halvings:
        for _ in range(2):
            axis = sorted(axis + [mis.middle(axis, axis.index(max(v for v in axis if v <= interval)))])
    return axis


@pytest.mark.parametrize("name", ["hold-signoff", "smoke"])
def test_unseen_points_lie_off_every_line_and_probe_of_a_grid_refined_in_both_axes(name):
    setting = load_set(name)
    grid = setting["mis"]
    slews = geometric(grid["slew_min"], 1.5e-9, grid["slew_points"])
    loads = geometric(grid["load_min"], 945.9 * FF, grid["load_points"])

    # split the first and last starting interval of both axes twice
    final = (refined(slews, [slews[0], slews[-2]]), refined(loads, [loads[0], loads[-2]]))
    assert len(final[0]) == len(slews) + 4 and len(final[1]) == len(loads) + 4
    points = mis.unseen_points((slews, loads), final, grid["unseen"])
    probes = [(mis.middle(final[0], i), mis.middle(final[1], j))
              for i in range(len(final[0]) - 1) for j in range(len(final[1]) - 1)]
    print(f"{name}: {len(points)} unseen points on a {len(final[0])}x{len(final[1])} grid",
          [(round(s / PS, 2), round(l / FF, 3)) for s, l in points])
    assert points and len(set(points)) == len(points)
    for slew, load in points:
        assert min(abs(slew / value - 1) for value in final[0] + [p[0] for p in probes]) > 0.01, slew
        assert min(abs(load / value - 1) for value in final[1] + [p[1] for p in probes]) > 0.01, load
        assert slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]
    assert any(slew > final[0][-2] for slew, _ in points) and any(load > final[1][-2] for _, load in points)


def test_the_flow_sets_unseen_points_hold_the_last_interval_of_both_axes():
    grid = load_set("hold-signoff")["mis"]
    slews, loads = geometric(1e-11, 1.5e-9, grid["slew_points"]), geometric(5e-16, 9e-13, grid["load_points"])
    points = mis.unseen_points((slews, loads), (slews, loads), grid["unseen"])
    assert any(slew > slews[-2] for slew, _ in points) and any(load > loads[-2] for _, load in points)
    assert any(slew > slews[-2] and load > loads[-2] for slew, load in points)


def test_an_unseen_point_lies_at_one_third_of_the_sub_cell_at_its_starting_cells_corner():
    start = ([1.0, 8.0, 64.0], [1.0, 27.0])
    final = ([1.0, 2.0, 8.0, 32.0, 64.0], [1.0, 27.0])

    # the first slew interval is split at 2: its lower sub-cell [1, 2], at one third 2^(1/3)
    (slew, load), = mis.unseen_points(start, final, [[0, 0]])
    assert slew == pytest.approx(2 ** (1 / 3)) and load == pytest.approx(3.0)

    # the last slew interval, split at 32: its upper sub-cell [32, 64], at one third 32 * 2^(1/3)
    (slew, load), = mis.unseen_points(start, final, [[-1, 0]])
    assert slew == pytest.approx(32 * 2 ** (1 / 3)) and load == pytest.approx(3.0)

    # an unsplit cell keeps the third of the whole cell
    (slew, load), = mis.unseen_points(([1.0, 8.0, 64.0], [1.0, 27.0, 729.0]), ([1.0, 8.0, 64.0], [1.0, 27.0, 729.0]),
                                      [[0, 0]])
    assert (slew, load) == (pytest.approx(2.0), pytest.approx(3.0))


@pytest.mark.parametrize("cell, fits", [([5, 0], True), ([6, 0], False), ([-6, 0], True), ([-7, 0], False),
                                        ([0, 5], True), ([0, 6], False), ([0, -6], True), ([0, -7], False)])
def test_an_unseen_cell_just_past_the_starting_grid_fails_naming_the_set(cell, fits):
    if fits:
        assert len(mis.unseen_cells([cell], 7, 7, "sets/x.toml")) == 1
    else:
        with pytest.raises(WardError, match=r"sets/x.toml: unseen cell .* is outside the 6x6 cells of the 7x7 starting"):
            mis.unseen_cells([cell], 7, 7, "sets/x.toml")


def test_the_plan_refuses_an_unseen_cell_past_the_starting_grid_with_the_sets_name(nand2):
    setting = copy.deepcopy(load_set("hold-signoff"))
    setting["mis"]["unseen"] = [[0, 0], [6, 0]]
    with pytest.raises(WardError, match=r"hold-signoff.toml: unseen cell \[6, 0\] is outside"):
        mis.plan([make_cell(nand2, setting)], setting, 2)


# ---- the skew experiment's points ----

def test_skews_from_0_to_250_ps_in_25_ps_steps():
    setting = load_set("hold-signoff")
    skews = mis.skew_values(setting)
    assert len(skews) == 11 and skews[0] == 0 and skews[-1] == pytest.approx(250 * PS, rel=1e-12)


def test_skews_that_are_not_whole_steps_fail():
    setting = copy.deepcopy(load_set("hold-signoff"))
    setting["skew"]["last"] = 240e-12
    with pytest.raises(WardError, match=r"\[skew\] last = 2.4e-10 is not a whole number of steps"):
        mis.skew_values(setting)


@pytest.mark.parametrize("pins, axes", [
    (["A", "B"], [["B"]]),
    (["A", "B", "C"], [["B"], ["C"]]),
    (["A1", "A2", "B1", "B2"], [["A2", "B1"], ["B2"]]),
    (["A", "B", "C", "D", "E"], [["B", "C"], ["D", "E"]]),
])
def test_skew_axes_keep_the_first_pin_as_victim(pins, axes):
    assert mis.skew_axes({"pins": pins}) == (pins[0], axes)


def test_skew_points_run_the_first_axis_outermost():
    points = mis.skew_points({"pins": ["A", "B", "C"]}, [0.0, 1.0, 2.0])
    assert len(points) == 9 and points[1] == {"B": 0.0, "C": 1.0} and points[3] == {"B": 1.0, "C": 0.0}


def test_the_skew_slew_is_the_liberty_slew_of_a_20_ps_ramp(nand2):
    cell = make_cell(nand2, load_set("hold-signoff"))
    assert mis.skew_slew(cell) == pytest.approx(12 * PS, rel=1e-12)
    assert cell.ramp(mis.skew_slew(cell)) == pytest.approx(20 * PS, rel=1e-12)


# ---- shared victim runs and the plan ----

def test_the_six_cells_have_80_groups_188_victims_and_62_victim_runs(six):
    groups = [group for discovery in six.values() for group in discovery["groups"]]
    assert len(groups) == 80 and sum(len(group["victims"]) for group in groups) == 188
    entries = [entry for discovery in six.values() for entry in mis.point_runs(discovery["groups"], [(1.0, 1.0)])]
    assert sum(run.kind == "victim" for run, _, _ in entries) == 62
    assert sum(run.kind == "group" for run, _, _ in entries) == 80


def test_a_victim_run_shared_by_two_groups_runs_once_per_point(six):
    groups = six["sky130_fd_sc_hd__a22oi_2"]["groups"]
    fall = [group for group in groups if group["edge"] == "fall" and group["pins"] == ["A1", "B1"]]
    assert len(fall) == 1
    entries = mis.point_runs(groups, [(1.0, 2.0), (3.0, 4.0)])
    keys = [(run.key, slew, load) for run, slew, load in entries]
    assert len(keys) == len(set(keys)) == 2 * (30 + 24)


class Fake:
    """A stand-in for a cell with the six cells' discovery and the flow set's counts."""
    def __init__(self, name, discovery, setting):
        self.name, self.discovery, self.setting, self.arcs = name, discovery, setting, discovery["arcs"]


def test_plan_of_the_six_cells_by_hand(six):
    setting = load_set("reff-study")
    cells = [Fake(name, discovery, setting) for name, discovery in six.items()]
    totals = mis.plan(cells, setting, 2)
    # 80 groups and 62 distinct victim runs: 142 runs a point, 49 grid points and 10 unseen points. The skew bound
    # gives every group its table at 3 loads, 11 points for the 56 two-pin groups and 121 for the 24 larger ones,
    # with the 62 victim runs at each load: (56 x 11 + 24 x 121) x 3 + 62 x 3 = 10,746 transients.
    steps = setting["deck"]["steps"]
    assert totals["mis_aligned"][1] == 142 * 49 * steps == 1391600
    assert totals["unseen"][1] == 142 * 10 * steps == 284000
    assert totals["skew"][1] == 10746 * steps == 2149200
    # R's refinement as if every probe missed: 36 probes and 32 new points of a 9x9 grid in its one round, 68
    # points of 142 runs
    assert totals["mis_refine"][1] == 142 * (36 + 32) * steps == 1931200
    print("MIS plan of the six cells at 2 workers:", totals)
    for jobs in (1, 2, 8, 55):
        sweep.check_plan(mis.plan(cells, setting, jobs), setting)


@pytest.mark.parametrize("part", mis.PARTS)
@pytest.mark.parametrize("which", ["decks", "steps"])
def test_a_mis_limit_just_past_the_plan_fails_naming_the_part(six, part, which):
    setting = load_set("hold-signoff")
    cells = [Fake(name, discovery, setting) for name, discovery in six.items()]
    totals = mis.plan(cells, setting, 2)
    total = totals[part][0 if which == "decks" else 1]
    at = copy.deepcopy(setting)
    at["limits"][part][which] = total
    sweep.check_plan(totals, at)
    below = copy.deepcopy(setting)
    below["limits"][part][which] = total - 1
    with pytest.raises(WardError) as error:
        sweep.check_plan(totals, below)
    assert f"part {part} " in str(error.value) and f"[limits.{part}]" in str(error.value)


def test_plan_of_the_smoke_set_by_hand(nand2):
    setting = load_set("smoke")
    totals = mis.plan([Fake(CELL, nand2, setting)], setting, 2)
    # the Y-rise group and its two victims: 3 runs at each of 4 grid points and 1 unseen point; one round of
    # refinement probes the one cell and adds at most 5 points of a 3x3 grid, each pool run split for 2 workers; the
    # skew axis has 2 points and the 2 pins alone at 1 load
    assert totals == {"mis_aligned": (2, 12 * 200), "mis_refine": (2 + 2, (3 + 15) * 200), "unseen": (2, 3 * 200),
                      "skew": (2, 4 * 200)}
    sweep.check_plan(totals, setting)


# ---- the deck ----

def test_a_late_aggressor_switches_after_its_skew_and_the_window_holds_it(nand2):
    setting = load_set("hold-signoff")
    cell = make_cell(nand2, setting)
    group = nand2["groups"][0]
    entries = [(mis.group_run(group), 10 * PS, 100 * FF), (mis.group_run(group, late={"B": 75 * PS}), 10 * PS, 100 * FF),
               (mis.victim_run(group, group["victims"][1]), 10 * PS, 100 * FF)]
    deck = mis.mis_deck(cell, entries, 200 * FF, "mis_aligned/test/0", "mis_aligned")
    assert "reset" not in deck.text.lower() and "alterparam" not in deck.text
    assert deck.steps == 3 * 200 and deck.part == "mis_aligned" and len(deck.expected) == 12
    blocks = deck.text.split("\ntran ")[:-1]
    vectors = [dict(re.findall(r"alter @vin_(\w+)\[pwl\] = \[ ([^\]]*) \]", block.rsplit("meas tran", 1)[-1]))
               for block in blocks]
    starts = lambda vector: float(vector.split()[2])
    assert starts(vectors[0]["A"]) == starts(vectors[0]["B"]) == pytest.approx(100 * PS)
    assert starts(vectors[1]["A"]) == pytest.approx(100 * PS) and starts(vectors[1]["B"]) == pytest.approx(175 * PS)
    assert len(vectors[2]["A"].split()) == 4 and len(vectors[2]["B"].split()) == 8

    # the delay starts at A's crossing in the group runs and at B's in B's victim run
    measures = re.findall(r"meas tran p(\d)_d trig v\((\w+)\) val=\S+ (\w+)=1 targ v\(Y\) val=\S+ td=\S+ (\w+)=1", deck.text)
    assert measures == [("0", "A", "fall", "rise"), ("1", "A", "fall", "rise"), ("2", "B", "fall", "rise")]

    # The window is the ramp, 1 ns and 5 transitions expected at half the max load, plus the latest skew.
    ends = [float(end) for end in re.findall(r"^tran \S+ (\S+)", deck.text, re.M)]
    base = 100e-12 + 10e-12 / 0.6 + 1e-9 + 5 * 1.5e-9 * 0.5
    assert ends == pytest.approx([base, base + 75 * PS, base], rel=1e-6)


# ---- reading the runs ----

def read_one(nand2, values, derate=1.0):
    setting = load_set("smoke")
    cell = make_cell(nand2, setting)
    cell.header = dict(cell.header) | {"slew_derate_from_library": derate}
    run = mis.group_run(nand2["groups"][0])
    deck = Deck("mis_aligned/x/0", "", [], 200, "mis_aligned", ["the group"])
    return mis.read_runs(cell, [(run, 10 * PS, 10 * FF)], deck, {f"p0_{name}": value for name, value in values.items()})


def test_read_runs_takes_the_transition_over_the_derate(nand2):
    found = read_one(nand2, {"d": 50 * PS, "s": 40 * PS, "v0": 0.0, "v": 1.8}, derate=0.5)
    assert found == [{"d": 50 * PS, "tr": 80 * PS, "deck": "mis_aligned/x/0"}]


def test_read_runs_keeps_a_negative_delay(nand2):
    assert read_one(nand2, {"d": -30 * PS, "s": 40 * PS, "v0": 0.0, "v": 1.8})[0]["d"] == -30 * PS


@pytest.mark.parametrize("v0, v, passes", [(0.179, 1.621, True), (0.181, 1.8, False), (0.0, 1.619, False)])
def test_read_runs_rails_just_inside_and_just_past_ten_percent(nand2, v0, v, passes):
    values = {"d": 50 * PS, "s": 40 * PS, "v0": v0, "v": v}
    if passes:
        read_one(nand2, values)
    else:
        with pytest.raises(WardError, match="not within 10% of the"):
            read_one(nand2, values)


@pytest.mark.parametrize("d, s", [(math.nan, 40 * PS), (50 * PS, 0.0), (50 * PS, -1 * PS), (math.inf, 40 * PS)])
def test_read_runs_rejects_what_is_no_measurement(nand2, d, s):
    with pytest.raises(WardError, match="are no measurement"):
        read_one(nand2, {"d": d, "s": s, "v0": 0.0, "v": 1.8})


# ---- the sweep with a stand-in for ngspice ----

def closed_form(run, slew, load):
    """A delay that differs by slew, load, run kind, victim and skew, so that a value filed in the wrong place shows."""
    base = 100 * PS + 0.2 * slew + load * PS / FF
    if run.kind == "victim":
        return base + (5 * PS if run.trig == "B" else 0.0)
    return (0.6 if run.edge == "rise" else 1.4) * base + 0.5 * max(run.late.values(), default=0.0)


@pytest.fixture
def stand_in(monkeypatch):
    keep_entries(monkeypatch, mis, "mis_deck")
    return MisStandIn(closed_form, lambda run, slew, load: 30 * PS + load * 1e-3)


def test_sweep_files_every_value_at_its_point(nand2, stand_in):
    setting = load_set("hold-signoff")
    cell = make_cell(nand2, setting)
    result = mis.sweep_mis([cell], setting, stand_in, {CELL: 900 * FF})[CELL]
    slews, loads = result["slews"], result["loads"]
    assert len(slews) == len(loads) == 7 and result["primary"] == {"slew": slews[0], "load": loads[-1]}
    rise, fall = result["groups"]
    run = mis.group_run(nand2["groups"][0])
    assert rise["aligned"]["d_MIS"][2][5] == closed_form(run, slews[2], loads[5])
    victim_b = mis.victim_run(nand2["groups"][0], nand2["groups"][0]["victims"][1])
    assert rise["victims"][1]["aligned"]["d_SIS"][6][1] == closed_form(victim_b, slews[6], loads[1])
    point = result["unseen"][3]
    assert rise["unseen"]["d_MIS"][3] == closed_form(run, point["slew"], point["load"])

    # each distinct run once per point, in its part
    aligned = [key for part, *key in stand_in.asked if part == "mis_aligned"]
    assert len(aligned) == len(set(map(tuple, aligned))) == 6 * 49
    assert sum(part == "unseen" for part, *_ in stand_in.asked) == 6 * 10


def test_the_skew_experiment_takes_only_groups_that_speed_up(nand2, stand_in):
    setting = load_set("reff-study")
    cell = make_cell(nand2, setting)
    result = mis.sweep_mis([cell], setting, stand_in, {CELL: 900 * FF})[CELL]
    rise, fall = result["groups"]

    # closed_form makes the rising group faster than its victims and the falling one slower: at 10 ps and 900 fF
    # victim A gives 100 + 2 + 900 = 1002 ps and the group 1.4 times that
    assert fall["skew"] == {"skipped": "aligned d_MIS 1402.80 ps against d_SIS 1002.00 ps of victim A at the "
                                       "primary-region point is not faster"}
    table = rise["skew"]
    assert table["victim"] == "A" and table["axes"] == [["B"]] and len(table["skews"]) == 11
    assert table["slew"] == pytest.approx(12 * PS) and table["loads"] == setting["skew"]["loads"]
    late = mis.group_run(nand2["groups"][0], late={"B": table["skews"][4]})
    assert table["d_MIS"][2][4] == closed_form(late, table["slew"], table["loads"][2])
    assert [entry["pin"] for entry in table["inputs"]] == ["A", "B"]
    assert sum(part == "skew" for part, *_ in stand_in.asked) == 11 * 3 + 2 * 3


@pytest.mark.parametrize("mis_delay, sis_delay, faster", [(99 * PS, 100 * PS, True), (100 * PS, 99 * PS, False),
                                                          (100 * PS, 100 * PS, False)])
def test_speeds_up_compares_the_first_victim_at_the_primary_region_point(mis_delay, sis_delay, faster):
    entry = {"aligned": {"d_MIS": [[1.0, mis_delay], [1.0, 1.0]]},
             "victims": [{"pin": "A", "aligned": {"d_SIS": [[0.0, sis_delay], [0.0, 0.0]]}},
                         {"pin": "B", "aligned": {"d_SIS": [[0.0, 0.0], [0.0, 0.0]]}}]}
    assert mis.speeds_up(entry)[0] is faster
