"""Tests of the ngspice confirmation's rules and decks."""

import contextlib
import json
import re
from argparse import Namespace
from pathlib import Path
from types import SimpleNamespace

import pytest

from ward_stack import report
from ward_stack.confirm import (Run, check_levels, check_plan, confirm_deck, pending_key, plan, read_pending,
                                runs_of, sign_holds, sort_outcomes)
from ward_stack.discover import discover
from ward_stack.netlist import read_subckt
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.sweep import Cell, load_set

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
    kinds = [run.kind for run in runs]
    print("runs:", [(run.kind, run.edge, run.moves, run.start) for run in runs])
    # The Y-fall victims run their arcs (A rising with B high), so those runs are the arc runs; the Y-rise victims
    # fall, which no arc run does.
    assert kinds == ["arc", "arc", "victim", "victim", "group", "group"]
    single = {(run.trig, run.edge): run.start for run in runs if run.kind != "group"}
    assert single == {("A", "rise"): {"A": 1, "B": 1}, ("B", "rise"): {"A": 1, "B": 1},
                      ("A", "fall"): {"A": 0, "B": 1}, ("B", "fall"): {"A": 1, "B": 0}}


def test_runs_of_two_groups_with_one_victim_arc_share_it():
    arc = {"pin": "Y", "related_pin": "A", "when": "B", "side": {"B": 1}, "timing_sense": "negative_unate"}
    victim = {"pin": "A", "when": "B", "side": {"B": 1}, "moves": "fall"}
    group = {"pin": "Y", "edge": "rise", "start": {"A": 1, "B": 1}, "pins": ["A", "B"], "victims": [victim]}
    other = group | {"pins": ["A", "C"]}
    runs = runs_of({"arcs": [arc], "groups": [group, other]})
    assert [run.kind for run in runs] == ["arc", "victim", "group", "group"]


def test_deck_moves_pins_with_alter_and_never_resets(nand2):
    kit = Kit()
    setting = load_set("smoke")
    cell = Cell(CELL, nand2, f".include {CELL}.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], kit.header("tt"), kit, setting,
                list(nand2["arcs"]))
    runs = runs_of(nand2)
    deck = confirm_deck(cell, runs, 10e-12, 100e-15, "confirm/test/0")
    assert "reset" not in deck.text.lower() and "alterparam" not in deck.text
    assert deck.text.count("\ntran ") == len(runs) == 6 and deck.steps == 6 * setting["deck"]["steps"]
    assert deck.expected[:4] == ["p0_d", "p0_s", "p0_v0", "p0_v"] and len(deck.expected) == 24
    # the MIS point of the Y-fall group moves both pins, a victim point moves one and holds the other
    before = deck.text.split("\ntran ")
    alters = lambda k: re.findall(r"alter @vin_(\w+)\[pwl\] = \[ ([^\]]*) \]", before[k].rsplit("meas tran", 1)[-1])
    assert [(pin, len(vector.split())) for pin, vector in alters(5)] == [("A", 8), ("B", 8)]
    assert [(pin, len(vector.split())) for pin, vector in alters(2)] == [("A", 8), ("B", 4)]
    assert "alter @cload[capacitance] = 1.000000e-13" in deck.text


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
    # Hand calculation: 2 arcs, 2 falling victims of the Y-rise group (the rising Y-fall victims are the arc runs)
    # and 2 groups make 6 runs of 200 steps, in one deck for one worker and in two for two; the max-load search is
    # one deck, bounded by 2 arcs x (2 probe loads + 6 rounds) x 2 transients x 200 steps.
    assert plan([fake_cell(CELL, nand2, setting)], setting, 1) == {"max_load": (1, 6400), "confirm": (1, 1200)}
    totals = plan([fake_cell(CELL, nand2, setting)], setting, 2)
    assert totals == {"max_load": (1, 6400), "confirm": (2, 1200)}
    check_plan(totals, setting)
    setting["limits"]["confirm"]["steps"] = 1199
    with pytest.raises(WardError, match=r"part confirm is over the set's limits: 2 decks and 1200 time steps"):
        check_plan(totals, setting)


def test_plan_of_the_six_cells_in_the_flow_set():
    setting = load_set("hold-signoff")
    names = [f"sky130_fd_sc_hd__{name}" for name in ("nand2_8", "a22oi_2", "o211ai_1", "and3_4", "mux2i_1", "maj3_1")]
    cells = [fake_cell(name, discover(read_subckt(Kit().spice, name)), setting) for name in names]
    totals = plan(cells, setting, 2)
    print("confirmation plan of the six cells:", totals, [len(runs_of(cell.discovery)) for cell in cells])
    # 37 arcs; 148 runs packed at most 120 a deck per cell; one max-load deck per cell, 37 x 8 x 2 x 200 steps
    assert totals == {"max_load": (6, 118400), "confirm": (6, 29600)}
    check_plan(totals, setting)


# ---- the report of the confirmation ----

def confirmation_record(holds_b=False):
    victim = lambda pin, d_sis, holds: {"pin": pin, "when": "B" if pin == "A" else "A", "d_SIS": d_sis, "tr_SIS": 1e-10,
                                        "d_MIS - d_SIS": 932.61 * PS - d_sis, "holds": holds, "deck": "confirm/x/0"}
    group = {"pin": "Y", "edge": "fall", "pins": ["A", "B"], "start": {"A": 0, "B": 0}, "tag": "slowdown", "n_mis": 2,
             "d_MIS": 932.61 * PS, "tr_MIS": 1e-10, "deck": "confirm/x/0",
             "victims": [victim("A", 921.42 * PS, True), victim("B", 937.80 * PS, holds_b)]}
    return {"cell": CELL, "set": "hold-signoff", "slew": 10e-12, "load": 945.7e-15, "sign_floor": 2 * PS,
            "arcs": [{}, {}], "groups": [group], "commit": "abc1234", "date": "2026-12-20"}


def test_report_gives_every_victim_and_each_contradiction(tmp_path):
    folder = tmp_path / "build"
    (folder / "discover").mkdir(parents=True)
    (folder / "confirm" / "hold-signoff").mkdir(parents=True)
    discovery = json.loads((CASES / "nand2_discover.json").read_text()) | {"netlist": "netlists/tt/x.spice",
                                                                            "truth": {"Y": "1110"}}
    (folder / "discover" / f"{CELL}.json").write_text(json.dumps(discovery))
    record = folder / "confirm" / "hold-signoff" / f"{CELL}.json"
    record.write_text(json.dumps(confirmation_record()))
    args = Namespace(kind="discovery", build="build", kit="sky130A", set_name="hold-signoff", cells=[CELL])
    with contextlib.chdir(tmp_path):
        assert report.cli_report(args) == 0
    text = (tmp_path / "reports" / "discovery.md").read_text()
    print("report of one record:", text.split("## Confirmation in ngspice")[1][:200])
    assert f"| {CELL} | 10 | 945.7 | 2 | 2 | 1 | 1 |" in text
    assert "| Y fall | A B | 00 | slowdown | 932.61 | A +11.19, B -5.19 (contradicts) |" in text
    assert f"| {CELL} | Y fall | A B | 00 | slowdown | B | 932.61 | 937.80 | -5.19 |" in text

    # a record without its measured values fails, and so does a missing one
    broken = confirmation_record()
    del broken["groups"][0]["victims"][1]["d_SIS"]
    record.write_text(json.dumps(broken))
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match="a group or victim lacks its measured values"):
        report.cli_report(args)
    record.unlink()
    with contextlib.chdir(tmp_path), pytest.raises(WardError, match=r"is missing: run `ward-stack --build build discover"):
        report.cli_report(args)
