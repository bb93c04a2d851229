"""Tests of the ngspice confirmation's rules and decks."""

import contextlib
import json
import re
from argparse import Namespace
from pathlib import Path
from types import SimpleNamespace

import pytest

from ward_stack import report
from ward_stack.confirm import (Run, check_levels, check_plan, confirm_deck, judge, pending_key, plan, ranges,
                                read_pending, runs_of, sign_holds, sort_outcomes)
from ward_stack.discover import discover
from ward_stack.netlist import read_subckt
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.provenance import digest
from ward_stack.sets import load_set
from ward_stack.cells import Cell

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_8"
PS = 1e-12


@pytest.fixture(scope="module")
def nand2():
    return json.loads((CASES / "nand2_discover.json").read_text())


# ---- the sign of d_MIS - d_SIS ----

@pytest.mark.parametrize("tag, difference, holds", [
    ("speedup", -2.01 * PS, True), ("speedup", -1.99 * PS, False), ("speedup", +5 * PS, False),
    ("mixed", -2.01 * PS, True), ("mixed", -1.99 * PS, False),
    ("slowdown", +2.01 * PS, True), ("slowdown", +1.99 * PS, False), ("slowdown", -5 * PS, False),
])
def test_sign_just_past_the_floor(tag, difference, holds):
    assert sign_holds(tag, difference, 2 * PS) is holds


def test_unknown_tag_is_an_error():
    with pytest.raises(WardError, match="unknown group tag 'sideways'"):
        sign_holds("sideways", -1.0, 2 * PS)


# ---- rails ----

def fall_run():
    return Run("arc", "Y", "fall", {"A": 0, "B": 1}, ["A"], "A")


@pytest.mark.parametrize("v0, v, words", [
    (1.8 - 0.179, 0.179, None),
    (1.8 - 0.181, 0.0, "at 1.619 V at t1, not within 10% of the 1.8 V rail"),
    (1.8, 0.181, "at 0.181 V at the end of the window, not within 10% of the 0 V rail"),
])
def test_levels_just_past_ten_percent(v0, v, words):
    cell = SimpleNamespace(vdd=1.8)
    if words is None:
        check_levels(cell, fall_run(), {"v0": v0, "v": v}, "confirm/x/0")
        return
    with pytest.raises(WardError) as error:
        check_levels(cell, fall_run(), {"v0": v0, "v": v}, "confirm/x/0")
    assert words in str(error.value) and "arc Y<-A when B" in str(error.value)


# ---- runs and decks ----

def test_runs_share_victims_and_keep_every_arc(nand2):
    runs = runs_of(nand2)
    kinds = [(run.kind, run.point) for run in runs]
    print("runs:", [(run.kind, run.edge, run.moves, run.start, run.point) for run in runs])
    # The Y-fall victims move as their arcs do (A rising with B high), but the slowdown group runs at the slow point
    # and the arcs at the primary-region point, so they are runs of their own; the Y-rise victims fall, which no arc
    # run does.
    assert kinds == [("arc", "primary"), ("arc", "primary"), ("victim", "primary"), ("victim", "primary"),
                     ("victim", "slow"), ("victim", "slow"), ("group", "primary"), ("group", "slow")]
    single = {(run.trig, run.edge, run.point): run.start for run in runs if run.kind != "group"}
    assert single == {("A", "rise", "primary"): {"A": 1, "B": 1}, ("B", "rise", "primary"): {"A": 1, "B": 1},
                      ("A", "fall", "primary"): {"A": 0, "B": 1}, ("B", "fall", "primary"): {"A": 1, "B": 0},
                      ("A", "fall", "slow"): {"A": 0, "B": 1}, ("B", "fall", "slow"): {"A": 1, "B": 0}}


def test_runs_of_two_groups_with_one_victim_arc_share_it():
    arc = {"pin": "Y", "related_pin": "A", "when": "B", "side": {"B": 1}, "timing_sense": "negative_unate"}
    victim = {"pin": "A", "when": "B", "side": {"B": 1}, "moves": "fall"}
    group = {"pin": "Y", "edge": "rise", "start": {"A": 1, "B": 1}, "pins": ["A", "B"], "tag": "speedup",
             "victims": [victim]}
    other = group | {"pins": ["A", "C"]}
    runs = runs_of({"arcs": [arc], "groups": [group, other]})
    assert [run.kind for run in runs] == ["arc", "victim", "group", "group"]


def test_deck_moves_pins_with_alter_and_never_resets(nand2):
    kit = Kit()
    setting = load_set("smoke")
    cell = Cell(CELL, nand2, f".include {CELL}.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], kit.header("tt"), kit, setting,
                list(nand2["arcs"]))
    runs = runs_of(nand2)
    deck = confirm_deck(cell, runs, {"primary": (10e-12, 100e-15), "slow": (1.5e-9, 100e-15)}, "confirm/test/0")
    assert "reset" not in deck.text.lower() and "alterparam" not in deck.text
    assert deck.text.count("\ntran ") == len(runs) == 8 and deck.steps == 8 * setting["deck"]["steps"]
    assert deck.expected[:4] == ["p0_d", "p0_s", "p0_v0", "p0_v"] and len(deck.expected) == 32
    # the MIS point of the Y-fall group moves both pins, a victim point moves one and holds the other
    before = deck.text.split("\ntran ")
    alters = lambda k: re.findall(r"alter @vin_(\w+)\[pwl\] = \[ ([^\]]*) \]", before[k].rsplit("meas tran", 1)[-1])
    assert [(pin, len(vector.split())) for pin, vector in alters(7)] == [("A", 8), ("B", 8)]
    assert [(pin, len(vector.split())) for pin, vector in alters(2)] == [("A", 8), ("B", 4)]
    assert "alter @cload[capacitance] = 1.000000e-13" in deck.text

    # The slow point's ramp is 1.5 ns / 0.6 = 2.5 ns from t1 = 100 ps, and its window 2.5 ns + 1 ns + 5 x 1.5 ns.
    blocks = deck.text.split("\ntran ")[:-1]
    ramps = [re.search(rf"alter @vin_{run.trig}\[pwl\] = \[ 0 \S+ (\S+) \S+ (\S+)", block) for run, block in zip(runs, blocks)]
    ends = [float(end) for end in re.findall(r"^tran \S+ (\S+)", deck.text, re.M)]
    print("ramp ends and stop times:", [(run.point, float(found.group(2)), end) for run, found, end in zip(runs, ramps, ends)])
    for run, found, end in zip(runs, ramps, ends):
        ramp, stop = (2.5e-9, 11.1e-9) if run.point == "slow" else (10e-12 / 0.6, 100e-12 + 10e-12 / 0.6 + 1e-9 + 7.5e-9)
        assert float(found.group(2)) - float(found.group(1)) == pytest.approx(ramp, rel=1e-6)
        assert end == pytest.approx(stop, rel=1e-6)


# ---- the pending list ----

def test_pending_key_names_cell_edge_pins_start_and_victim(nand2):
    group = nand2["groups"][1]
    assert pending_key(CELL, group, "A") == f"plan:mis:tag:{CELL}:Y-fall:A+B:00:A"


def test_sort_outcomes_listed_unlisted_and_stale():
    key = lambda victim, cell=CELL: f"plan:mis:tag:{cell}:Y-fall:A+B:00:{victim}"
    outcomes = [(key("A"), False, "miss A"), (key("B"), False, "miss B"), (key("C"), True, "holds C")]
    listed = {key("A"), key("C"), key("D"), key("A", "sky130_fd_sc_hd__other")}
    misses, unlisted, stale = sort_outcomes(outcomes, listed, [CELL])
    assert misses == ["miss A"] and unlisted == ["miss B"]
    assert stale == [f"{key('C')} (holds C)", f"{key('D')} (no such group victim)"]


def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\nplan:mis:tag:x  reason one\nplan:other   reason two\n")
    assert read_pending(path) == {"plan:mis:tag:x", "plan:other"}
    with pytest.raises(WardError, match="pending list .*missing"):
        read_pending(tmp_path / "absent")


# ---- counts against the limits ----

def fake_cell(name, discovery, setting):
    return SimpleNamespace(name=name, discovery=discovery, arcs=discovery["arcs"], setting=setting)


def test_plan_of_nand2_8_in_the_smoke_set(nand2):
    setting = load_set("smoke")
    # Hand calculation: 2 arcs, 2 falling victims of the Y-rise group, 2 rising victims of the Y-fall group at the
    # slow point and 2 groups make 8 runs of 200 steps, in one deck for one worker and in two for two; the max-load
    # search is one deck, bounded by 2 arcs x (2 probe loads + 6 rounds) x 2 transients x 200 steps.
    assert plan([fake_cell(CELL, nand2, setting)], setting, 1) == {"max_load": (1, 6400), "confirm": (1, 1600)}
    totals = plan([fake_cell(CELL, nand2, setting)], setting, 2)
    assert totals == {"max_load": (1, 6400), "confirm": (2, 1600)}
    check_plan(totals, setting)
    setting["limits"]["confirm"]["steps"] = 1599
    with pytest.raises(WardError, match=r"part confirm is over the set's limits: 2 decks and 1600 time steps"):
        check_plan(totals, setting)


def test_plan_of_the_eight_cells_in_the_flow_set():
    setting = load_set("hold-signoff")
    names = [f"sky130_fd_sc_hd__{name}" for name in ("nand2_8", "a22oi_2", "o211ai_1", "and3_4", "mux2i_1", "maj3_1",
                                                     "inv_1", "buf_1")]
    cells = [fake_cell(name, discover(read_subckt(Kit().spice, name)), setting) for name in names]
    totals = plan(cells, setting, 2)
    print("confirmation plan of the eight cells:", totals, [len(runs_of(cell.discovery)) for cell in cells])
    # 39 arcs; 197 runs packed at most 120 a deck per cell; one max-load deck per cell, 39 x 8 x 2 x 200 steps
    assert totals == {"max_load": (8, 124800), "confirm": (8, 39400)}
    check_plan(totals, setting)
    assert plan(cells, setting, 55)["confirm"] == (55, 39400)
    check_plan(plan(cells, setting, 55), setting)
    with pytest.raises(WardError, match=r"part confirm is over the set's limits: 56 decks"):
        check_plan(plan(cells, setting, 56), setting)
    setting["limits"]["confirm"]["steps"] = 39399
    with pytest.raises(WardError, match=r"part confirm is over the set's limits: 8 decks and 39400 time steps"):
        check_plan(totals, setting)


# ---- the report of the confirmation ----

def confirmation_record(holds_b=False, made_from=None):
    victim = lambda pin, d_sis, holds: {"pin": pin, "when": "B" if pin == "A" else "A", "d_SIS": d_sis, "tr_SIS": 1e-10,
                                        "d_MIS - d_SIS": 1120.61 * PS - d_sis, "holds": holds, "deck": "confirm/x/0"}
    group = {"pin": "Y", "edge": "fall", "pins": ["A", "B"], "start": {"A": 0, "B": 0}, "tag": "slowdown", "n_mis": 2,
             "point": "slow", "slew": 1.5e-9, "load": 945.7e-15, "d_MIS": 1120.61 * PS, "tr_MIS": 1e-10,
             "deck": "confirm/x/0", "victims": [victim("A", 921.42 * PS, True), victim("B", 1121.80 * PS, holds_b)]}
    return {"cell": CELL, "set": "hold-signoff", "netlist": f"netlists/tt/{CELL}.spice",
            "points": {"primary": {"slew": 10e-12, "load": 945.7e-15}, "slow": {"slew": 1.5e-9, "load": 945.7e-15}},
            "sign_floor": 2 * PS, "arcs": [{}, {}], "groups": [group], "ranges": ranges([group]),
            "commit": "abc1234", "date": "2026-12-20", "made_from": made_from or {}}


def report_build(tmp_path, record=None):
    """A build folder with a netlist, its discovery record and a confirmation record made from both."""
    folder = tmp_path / "build"
    for part in ("discover", "netlists/tt", "confirm/hold-signoff"):
        (folder / part).mkdir(parents=True)
    netlist = folder / "netlists" / "tt" / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A B VGND VNB VPB VPWR Y\n.ends\n")
    discovery = json.loads((CASES / "nand2_discover.json").read_text()) | {
        "netlist": f"build/netlists/tt/{CELL}.spice", "truth": {"Y": "1110"},
        "made_from": {"netlist": digest(netlist.read_bytes())}}
    (folder / "discover" / f"{CELL}.json").write_text(json.dumps(discovery))
    made_from = {"netlist": digest(netlist.read_bytes()), "set": load_set("hold-signoff")["digest"],
                 "discovery": digest((folder / "discover" / f"{CELL}.json").read_bytes())}
    path = folder / "confirm" / "hold-signoff" / f"{CELL}.json"
    path.write_text(json.dumps(record or confirmation_record(made_from=made_from)))
    return folder, path, made_from


def test_report_gives_every_victim_and_each_contradiction(tmp_path):
    folder, record, made_from = report_build(tmp_path)
    args = Namespace(kind="discovery", build="build", kit="sky130A", set_name="hold-signoff", cells=[CELL])
    with contextlib.chdir(tmp_path):
        assert report.cli_report(args) == 0
    text = (tmp_path / "reports" / "discovery.md").read_text()
    print("report of one record:", text.split("## Confirmation in ngspice")[1][:200])
    assert f"| {CELL} | 10 ps, 945.7 fF | 1500 ps, 945.7 fF | 2 | 2 | 1 | 1 |" in text
    assert (f"| {CELL} | slowdown | slow | 2 | 1 | -1.19 (Y fall A B from 00, victim B) | "
            "+199.19 (Y fall A B from 00, victim A) |") in text
    assert "| Y fall | A B | 00 | slowdown | 1500 ps, 945.7 fF | 1120.61 | A +199.19, B -1.19 (contradicts) |" in text
    assert f"| {CELL} | Y fall | A B | 00 | slowdown | 1500 ps, 945.7 fF | B | 1120.61 | 1121.80 | -1.19 |" in text

    # a record without its measured values fails, and so does a missing one
    broken = confirmation_record(made_from=made_from)
    del broken["groups"][0]["victims"][1]["d_SIS"]
    record.write_text(json.dumps(broken))
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match="a group or victim lacks its measured values"):
        report.cli_report(args)
    broken = confirmation_record(made_from=made_from)
    del broken["points"]["slow"]["slew"]
    record.write_text(json.dumps(broken))
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match="the primary-region or the slow point lacks"):
        report.cli_report(args)
    record.write_text(json.dumps(confirmation_record(made_from=made_from) | {"points": [10e-12, 1.5e-9]}))
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match="the primary-region or the slow point lacks"):
        report.cli_report(args)
    record.unlink()
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match=r"is missing: run `ward-stack --build build discover"):
        report.cli_report(args)


@pytest.mark.parametrize("changed, says", [
    ("netlist", "was made from another netlist than build/netlists/tt/"),
    ("discovery", "was made from another discovery record than build/discover/"),
    ("record", "records no digests of its inputs"),
])
def test_report_refuses_a_confirmation_whose_inputs_changed(tmp_path, changed, says):
    folder, record, made_from = report_build(tmp_path)
    if changed == "netlist":
        netlist = folder / "netlists" / "tt" / f"{CELL}.spice"
        netlist.write_text(netlist.read_text() + "* one more line\n")
        # the discovery record follows the netlist, so that the confirmation is the stale result
        path = folder / "discover" / f"{CELL}.json"
        path.write_text(json.dumps(json.loads(path.read_text()) | {"made_from": {"netlist": digest(netlist.read_bytes())}}))
    elif changed == "discovery":
        path = folder / "discover" / f"{CELL}.json"
        path.write_text(path.read_text() + "\n")
    else:
        record.write_text(json.dumps(confirmation_record() | {"made_from": None}))
    args = Namespace(kind="discovery", build="build", kit="sky130A", set_name="hold-signoff", cells=[CELL])
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match=says) as error:
        report.cli_report(args)
    print(f"\n{changed}: {error.value}")
    assert "rerun `ward-stack --build build discover" in str(error.value)


# ---- the point of each tag ----

def judged(nand2, delay, floor=2 * PS):
    """judge() of nand2_8's runs, each measured with the delay that `delay(run)` gives."""
    runs = runs_of(nand2)
    measured = [{"d": delay(run), "s": 1e-10, "v0": 0.0, "v": 1.8} for run in runs]
    points = {"primary": (10e-12, 945.7e-15), "slow": (1.5e-9, 945.7e-15)}
    cell = SimpleNamespace(name=CELL, discovery=nand2)
    return judge(cell, runs, measured, [f"confirm/x/{k}" for k in range(len(runs))], floor, points)


def nand2_delays(fall_victims_fast, fall_victims_slow, rise_victims=(1000 * PS, 1000 * PS)):
    """Delays of nand2_8's runs: the Y-fall group 900 ps aligned at either point, its victims A and B as given at
    each point, and the Y-rise group 600 ps aligned against its victims A and B."""
    def delay(run):
        if run.kind == "group":
            return 900 * PS if run.edge == "fall" else 600 * PS
        if run.edge == "fall":
            return dict(zip("AB", fall_victims_slow if run.point == "slow" else fall_victims_fast))[run.trig]
        return dict(zip("AB", rise_victims))[run.trig]
    return delay


def test_a_slowdown_victim_that_holds_at_the_slow_point_and_fails_at_the_fast_one_is_confirmed(nand2):
    # At the fast point victim B alone is 5 ps slower than aligned (nand2_8 gave -5.2 ps there); at the slow point
    # both victims are far faster alone.
    record, outcomes = judged(nand2, nand2_delays((889 * PS, 905 * PS), (700 * PS, 680 * PS)))
    fall = record["groups"][1]
    assert (fall["tag"], fall["point"], fall["slew"]) == ("slowdown", "slow", 1.5e-9)
    assert [victim["d_MIS - d_SIS"] / PS for victim in fall["victims"]] == [pytest.approx(200), pytest.approx(220)]
    assert all(holds for _, holds, _ in outcomes)
    assert sort_outcomes(outcomes, set(), [CELL]) == ([], [], [])


def test_a_slowdown_victim_that_contradicts_at_the_slow_point_fails_unless_listed(nand2):
    record, outcomes = judged(nand2, nand2_delays((880 * PS, 880 * PS), (700 * PS, 905 * PS)))
    key = f"plan:mis:tag:{CELL}:Y-fall:A+B:00:B"
    misses, unlisted, stale = sort_outcomes(outcomes, set(), [CELL])
    print("\ncontradiction:", unlisted)
    assert misses == [] and stale == [] and len(unlisted) == 1
    assert "victim B: d_MIS 900.00 ps - d_SIS 905.00 ps = -5.00 ps, not above +2 ps, at 1500 ps and 945.7 fF" in unlisted[0]
    assert sort_outcomes(outcomes, {key}, [CELL]) == (unlisted, [], [])


def test_a_speedup_victim_is_still_judged_at_the_fast_point(nand2):
    record, outcomes = judged(nand2, nand2_delays((880 * PS, 880 * PS), (700 * PS, 700 * PS), (601 * PS, 700 * PS)))
    rise = record["groups"][0]
    assert (rise["tag"], rise["point"], rise["slew"]) == ("speedup", "primary", 10e-12)
    assert [(victim["pin"], victim["holds"]) for victim in rise["victims"]] == [("A", False), ("B", True)]
    assert "at 10 ps and 945.7 fF" in [text for key, holds, text in outcomes if not holds][0]


@pytest.mark.parametrize("a, b, holds", [(897.99, 898.01, (True, False)), (898.01, 897.99, (False, True))])
def test_a_slowdown_just_past_the_floor_on_each_side(nand2, a, b, holds):
    # The aligned Y-fall is 900 ps, so a victim of 897.99 ps alone gives d_MIS - d_SIS = +2.01 ps and one of
    # 898.01 ps gives +1.99 ps, just past the 2 ps floor on each side.
    record, _ = judged(nand2, nand2_delays((0, 0), (a * PS, b * PS)))
    victims = record["groups"][1]["victims"]
    print(f"\nd_MIS - d_SIS: {[round(victim['d_MIS - d_SIS'] / PS, 3) for victim in victims]} ps")
    assert tuple(victim["holds"] for victim in victims) == holds


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_ranges_pick_the_least_and_the_greatest_in_either_order(nand2, order):
    values = {"A": 3 * PS, "B": 200 * PS}
    victims = [{"pin": pin, "d_MIS - d_SIS": value, "holds": True} for pin, value in values.items()]
    group = {"pin": "Y", "edge": "fall", "pins": ["A", "B"], "start": {"A": 0, "B": 0}, "tag": "slowdown",
             "point": "slow", "victims": victims if order == "A first" else victims[::-1]}
    speedup = {"pin": "Y", "edge": "rise", "pins": ["A", "B"], "start": {"A": 1, "B": 1}, "tag": "speedup",
               "point": "primary", "victims": [{"pin": "A", "d_MIS - d_SIS": -9 * PS, "holds": True},
                                               {"pin": "B", "d_MIS - d_SIS": -1 * PS, "holds": False}]}
    if order == "B first":
        speedup["victims"].reverse()
    found = ranges([speedup, group])
    assert list(found) == ["speedup", "slowdown"]
    assert (found["slowdown"]["least"]["victim"], found["slowdown"]["greatest"]["victim"]) == ("A", "B")
    assert found["slowdown"]["least"]["value"] == 3 * PS and found["slowdown"]["greatest"]["value"] == 200 * PS
    assert (found["speedup"]["least"]["victim"], found["speedup"]["greatest"]["victim"]) == ("A", "B")
    assert (found["speedup"]["victims"], found["speedup"]["holds"]) == (2, 1)


def test_an_unknown_tag_has_no_point(nand2):
    broken = json.loads(json.dumps(nand2))
    broken["groups"][0]["tag"] = "sideways"
    with pytest.raises(WardError, match="unknown group tag 'sideways'"):
        runs_of(broken)
