"""The skew experiment's sample of groups."""

import argparse
import copy
import re
import tomllib

import pytest

from ward_stack import confirm, fit, mis, reff, sets
from ward_stack.errors import WardError
from ward_stack.sets import SETS, load_set

from test_inputs import INV, build, built, cli, error_line, set_text, write_set  # noqa: F401
from test_mis import CELL, Fake, make_cell, nand2, six, stand_in  # noqa: F401
from test_nand_report import NAND2, case, write_cell
from test_nand_report import run as run_nand
from test_nand_report import write_set as write_nand_set
from test_nand_report import written as written_nand

A22OI = "sky130_fd_sc_hd__a22oi_2"
RISE = f"{CELL}:Y-rise:A+B:11"
FALL = f"{CELL}:Y-fall:A+B:00"
HOLD_PATH = [RISE, f"{A22OI}:Y-fall:A1+B1:0101"]
SKEW_SET = (SETS / "hold-signoff.toml").read_text()
PS, FF = 1e-12, 1e-15


def with_groups(setting, names):
    """A copy of a loaded set whose [skew] groups are `names`, or that has no such key where `names` is None."""
    changed = copy.deepcopy(setting)
    changed["skew"].pop("groups", None)
    if names is not None:
        changed["skew"]["groups"] = list(names)
    return changed


# ---- the set key ----

def test_the_ci_set_samples_the_hold_path_and_the_study_set_every_group():
    print("hold-signoff [skew] groups:", load_set("hold-signoff")["skew"]["groups"])
    assert load_set("hold-signoff")["skew"]["groups"] == HOLD_PATH
    assert "groups" not in load_set("reff-study")["skew"]
    assert "groups" not in load_set("smoke")["skew"]


def test_the_study_set_is_the_ci_set_outside_its_skew_sample():
    ci = tomllib.loads(SKEW_SET)
    study = tomllib.loads((SETS / "reff-study.toml").read_text())
    print("CI skew limits:", ci["limits"]["skew"], "study skew limits:", study["limits"]["skew"])
    assert ci["limits"]["skew"]["steps"] < study["limits"]["skew"]["steps"]
    for data in (ci, study):
        data["skew"].pop("groups", None)
        data["limits"].pop("skew")
    assert ci == study


@pytest.mark.parametrize("value, entry", [
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A:11"]', 0),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+A:11"]', 0),
    ('["sky130_fd_sc_hd__nand2_8:Y-up:A+B:11"]', 0),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+B:12"]', 0),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+B:"]', 0),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+B:11 "]', 0),
    ('["sky130_fd_sc_hd__nand2_8 Y rise {A,B} from 11"]', 0),
    ('[":Y-rise:A+B:11"]', 0),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+B:11", ""]', 1),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+B:11", 11]', 1),
    ('["sky130_fd_sc_hd__nand2_8:Y-rise:A+B:11", "sky130_fd_sc_hd__nand2_8:Y-rise:A+B:11"]', 1),
])
def test_a_garbled_group_name_fails_the_set_naming_it(tmp_path, value, entry):
    path = write_set(tmp_path, set_text("skew", "groups", value, SKEW_SET))
    with pytest.raises(WardError) as error:
        sets.load_set(str(path))
    message = str(error.value)
    print(message)
    assert message.startswith(f"sweep set {path}: [skew] groups = "), message
    assert f"entry {entry} " in message and ("is not one" in message or "is there twice" in message)


@pytest.mark.parametrize("value", ["[]", '"sky130_fd_sc_hd__nand2_8:Y-rise:A+B:11"', "1"])
def test_a_groups_key_that_is_no_list_of_names_fails(tmp_path, value):
    path = write_set(tmp_path, set_text("skew", "groups", value, SKEW_SET))
    with pytest.raises(WardError, match=r"\[skew\] groups = .* must be a list of one or more distinct group names"):
        sets.load_set(str(path))


@pytest.mark.parametrize("value", ['["sky130_fd_sc_hd__a22oi_2:Y-rise:A1+A2+B1+B2:1111"]',
                                   '["sky130_fd_sc_hd__nand2_8:Y-fall:A+B:00"]'])
def test_one_name_of_two_or_more_pins_is_a_sample(tmp_path, value):
    setting = sets.load_set(str(write_set(tmp_path, set_text("skew", "groups", value, SKEW_SET))))
    assert setting["skew"]["groups"] == tomllib.loads(f"groups = {value}")["groups"]


def test_every_group_of_the_kit_has_a_name_that_the_set_takes(six):
    for cell, discovery in six.items():
        names = [mis.group_key(cell, group) for group in discovery["groups"]]
        print(f"{cell}: {len(names)} names, {names[:2]}")
        assert len(set(names)) == len(names)
        if names:
            assert sets.group_names(names) is None


def test_a_group_name_is_the_group_part_of_its_pending_keys(six):
    # The pending keys take the start levels in the discovery record's order and the names in sorted-pin order, which
    # agree while every kit cell lists its inputs sorted.
    for cell, discovery in six.items():
        for group in discovery["groups"]:
            name, victim = mis.group_key(cell, group), group["pins"][0]
            assert fit.pending_key(cell, group, victim) == f"plan:fit:unseen:{name}:{victim}"
            assert confirm.pending_key(cell, group, victim) == f"plan:mis:tag:{name}:{victim}"
    print("names agree with the pending keys on", ", ".join(six))


def test_the_sampled_names_are_the_hold_path_groups_of_the_kit(six):
    found = {mis.group_key(cell, group): group for cell, discovery in six.items() for group in discovery["groups"]}
    rise, fall = (found[name] for name in HOLD_PATH)
    assert (rise["pins"], rise["start"], rise["tag"]) == (["A", "B"], {"A": 1, "B": 1}, "speedup")
    assert (fall["pins"], fall["start"], fall["tag"]) == (["A1", "B1"], {"A1": 0, "A2": 1, "B1": 0, "B2": 1}, "speedup")


# ---- names that the sweep does not have ----

@pytest.mark.parametrize("name", [f"{CELL}:Y-rise:B+A:11", f"{CELL}:Y-rise:A+B:00", f"{CELL}:Y-fall:A+B:11",
                                  f"{A22OI}:Y-fall:B1+A1:0101", f"{A22OI}:Y-fall:A1+B1:0110"])
def test_a_named_group_that_discovery_does_not_have_fails_by_name(six, name):
    setting = with_groups(load_set("hold-signoff"), [HOLD_PATH[0], name, HOLD_PATH[1]])
    cells = [Fake(cell, discovery, setting) for cell, discovery in six.items()]
    with pytest.raises(WardError) as error:
        mis.plan(cells, setting, 2)
    print(error.value)
    assert f"[skew] groups names {name}, which is no group" in str(error.value)


def test_a_named_group_that_the_set_does_not_sweep_fails(nand2):
    setting = with_groups(load_set("smoke"), [FALL])
    assert setting["mis"]["groups"] == 1
    with pytest.raises(WardError, match=re.escape(f"names {FALL}, which is no group that the sweep takes from the "
                                                  f"discovery record of {CELL}")):
        mis.plan([Fake(CELL, nand2, setting)], setting, 2)


def test_a_named_group_of_an_unknown_group_fails_the_sweep_plan_in_one_line(build, tmp_path, capsys):
    name = f"{INV}:Y-rise:A+B:11"
    path = write_set(tmp_path, set_text("skew", "groups", f'["{name}"]', SKEW_SET))
    code, out, err = cli(capsys, build, "sweep", "--set", path, "--cells", INV, "--plan")
    print(err)
    assert (code, out) == (2, "")
    assert f"[skew] groups names {name}, which is no group that the sweep takes" in error_line("sweep", err)


# ---- the plan ----

def skew_steps(totals):
    return totals["skew"][1] // 200


@pytest.mark.parametrize("names", [HOLD_PATH, HOLD_PATH[::-1]])
@pytest.mark.parametrize("order", [1, -1])
def test_the_plan_counts_only_the_sampled_groups(six, names, order):
    setting = with_groups(load_set("hold-signoff"), names)
    cells = [Fake(cell, discovery, setting) for cell, discovery in list(six.items())[::order]]
    totals = mis.plan(cells, setting, 2)
    # each group: one axis of 11 skews at 3 loads and its two pins alone at 3 loads, 39 transients in one deck
    print(f"names {names}, cells {order}: skew {totals['skew']}")
    assert totals["skew"] == (2, 2 * 39 * 200)
    assert mis.plan(cells, setting, 55)["skew"] == (55, 2 * 39 * 200)
    assert setting["limits"]["skew"] == {"decks": 55, "steps": 2 * 39 * 200}


def test_a_three_pin_group_plans_its_skew_plane(six):
    plane = f"{A22OI}:Y-rise:A1+A2+B1:1111"
    setting = with_groups(load_set("hold-signoff"), HOLD_PATH + [plane])
    totals = mis.plan([Fake(cell, discovery, setting) for cell, discovery in six.items()], setting, 2)
    # 11 x 11 skews and three pins alone at 3 loads beside the two groups of 39
    assert skew_steps(totals) == 78 + 121 * 3 + 3 * 3


def test_names_of_cells_outside_the_sweep_plan_nothing(six):
    setting = load_set("hold-signoff")
    assert skew_steps(mis.plan([Fake(CELL, six[CELL], setting)], setting, 2)) == 39
    mux = "sky130_fd_sc_hd__mux2i_1"
    assert mis.plan([Fake(mux, six[mux], setting)], setting, 2)["skew"] == (0, 0)


def test_the_study_set_plans_every_group(six):
    study = load_set("reff-study")
    cells = [Fake(cell, discovery, study) for cell, discovery in six.items()]
    assert skew_steps(mis.plan(cells, study, 2)) == 10746


# ---- the sweep ----

def sweep_nand2(nand2, stand_in, names):
    # R's refinement, which tests/test_mis_refine.py covers, is left out so that the sweep runs the skew part sooner
    setting = with_groups(load_set("hold-signoff"), names)
    setting["mis_refine"]["rounds"] = 0
    cell = make_cell(nand2, setting)
    rise, fall = mis.sweep_mis([cell], setting, stand_in, {CELL: 900 * FF})[CELL]["groups"]
    asked = [key for part, key, *_ in stand_in.asked if part == "skew"]
    print(f"names {names}: {len(asked)} skew transients; rise {sorted(rise['skew'])[:3]}, fall {fall['skew']}")
    return rise, fall, asked


def test_the_sweep_runs_skew_only_for_the_sampled_group(nand2, stand_in):
    rise, fall, asked = sweep_nand2(nand2, stand_in, HOLD_PATH)
    assert rise["skew"]["victim"] == "A" and len(rise["skew"]["d_MIS"]) == 3
    assert fall["skew"] == {"skipped": "the set's [skew] groups do not name it"}
    assert len(asked) == 39 and {(output, edge) for output, edge, *_ in asked} == {("Y", "rise")}


def test_a_sampled_group_that_does_not_speed_up_keeps_its_reason(nand2, stand_in):
    rise, fall, asked = sweep_nand2(nand2, stand_in, [FALL])
    assert rise["skew"] == {"skipped": "the set's [skew] groups do not name it"}
    assert fall["skew"]["skipped"].endswith("at the primary-region point is not faster")
    assert asked == []


@pytest.mark.parametrize("names", [[RISE, FALL], [FALL, RISE], None])
def test_both_groups_named_in_either_order_sweep_as_every_group(nand2, stand_in, names):
    rise, fall, asked = sweep_nand2(nand2, stand_in, names)
    assert rise["skew"]["victim"] == "A" and fall["skew"]["skipped"].endswith("is not faster")
    assert len(asked) == 39


def test_an_unknown_name_fails_the_sweep_itself(nand2, stand_in):
    with pytest.raises(WardError, match=re.escape(f"names {CELL}:Y-rise:B+A:11, which is no group")):
        sweep_nand2(nand2, stand_in, [f"{CELL}:Y-rise:B+A:11"])


# ---- the reports ----

def study_points(cell, setting):
    """A pessimistic point at the first load and an optimistic one at the second."""
    base = {"cell": cell, "group": 0, "pins": ["A", "B"], "tag": "speedup", "victim": "A", "late": {"B": 0.0},
            "skews": [0.0]}
    loads = setting["skew"]["loads"]
    return [base | {"load": loads[0], "error": -0.02}, base | {"load": loads[1], "error": 0.01}]


@pytest.mark.parametrize("name", ["hold-signoff", "reff-study"])
def test_the_ci_sample_report_stays_in_the_build_and_the_study_writes_reports(tmp_path, monkeypatch, capsys, name):
    monkeypatch.chdir(tmp_path)
    sweep = {"commit": "abc1234", "ngspice": "ngspice-45", "date": "2026-12-20"}
    monkeypatch.setattr(reff, "study_cell", lambda build, cell, setting: (sweep, study_points(cell, setting)))
    args = argparse.Namespace(set_name=name, build="build/here", cells=[CELL])
    assert reff.report_reff(args) == 0
    print(capsys.readouterr().out)

    # check where each report went
    folder = tmp_path / ("build/here/reports" if name == "hold-signoff" else "reports")
    assert sorted(path.name for path in folder.iterdir()) == ["reff.md", "reff.png"]
    assert (tmp_path / "reports").exists() is (name == "reff-study")
    text = (folder / "reff.md").read_text()

    # check that it names its run, and the sample its groups
    assert f"report reff --set {name} --cells {CELL}` at commit " in text
    assert f"from the sweeps and fits of set {name}:" in text
    assert f"- {CELL}: set {name}, commit abc1234, ngspice-45, 2026-12-20" in text
    sample = "# Reff against ngspice over the skew experiment (CI sample)" in text
    assert sample is (name == "hold-signoff")
    assert all((f"- {group}" in text) is sample for group in HOLD_PATH)
    assert ("reports/reff.md, which `make reff-study` writes" in text) is sample


def test_the_report_names_the_source_state_from_before_its_picture(tmp_path, monkeypatch, capsys):
    # the picture is a tracked file, so a state read after writing it would call a clean tree changed
    monkeypatch.chdir(tmp_path)
    sweep = {"commit": "abc1234", "ngspice": "ngspice-45", "date": "2026-12-20"}
    monkeypatch.setattr(reff, "study_cell", lambda build, cell, setting: (sweep, study_points(cell, setting)))
    written = []
    monkeypatch.setattr(reff, "source_state", lambda: "abc1234 with uncommitted changes" if written else "abc1234")
    real = reff.histogram.png
    monkeypatch.setattr(reff.histogram, "png", lambda *args: (written.append(args[0]), real(*args))[1])
    args = argparse.Namespace(set_name="reff-study", build="build", cells=[CELL])
    assert reff.report_reff(args) == 0 and written
    text = (tmp_path / "reports" / "reff.md").read_text()
    assert "` at commit abc1234 on " in text
    print(capsys.readouterr().out)


def test_the_nand_report_reads_no_skew_table(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"

    # write the report of a sweep without skew entries, then of one with a table and a group outside the sample
    setting = write_nand_set(tmp_path, SKEW_SET)
    write_cell(build, setting, NAND2)
    assert run_nand(capsys, tmp_path, [NAND2])[0] == 0
    plain = written_nand(tmp_path)
    sweep = case("nand_finding_two_groups.json")
    rise, fall = sweep["mis"]["groups"]
    rise["skew"] = {"victim": "A", "axes": [["B"]], "skews": [0.0], "loads": [10 * FF], "d_MIS": [[30 * PS]]}
    fall["skew"] = {"skipped": mis.OUTSIDE_SAMPLE}
    write_cell(build, setting, NAND2, sweep)
    code, out, err = run_nand(capsys, tmp_path, [NAND2])
    print(out)
    assert code == 0, err
    assert written_nand(tmp_path) == plain
