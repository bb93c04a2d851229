"""Tests of the R(slew, load) fit and the benches' checks."""

import copy
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

from ward_stack import bench, cli
from ward_stack.bench import direct_runs, environment, matched_groups
from ward_stack.errors import WardError
from ward_stack.fit import (fit_cell, fit_victim, pending_key, read_fit, read_section, surfaces,
                            worst_per_arc, worst_r)
from ward_stack.provenance import digest
from ward_stack.surface import Surface, in_domain
from ward_stack.sets import SETS, load_set

from test_liberty import change_discovery, change_netlist, lib_build, rediscover

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_8"
PS, FF = 1e-12, 1e-15
RULE = {"floor": 10 * PS, "share": 0.05, "gate": 0.03}
CLOSE = 1e-9


# ---- a hand-made MIS section ----

SLEWS = [10 * PS, 40 * PS, 160 * PS]
LOADS = [1 * FF, 4 * FF, 16 * FF]
UNSEEN = [(20 * PS, 2 * FF), (80 * PS, 2 * FF)]
BELOW_FLOOR = (2, 0)
D_SIS = {"A": 50 * PS, "B": 62.5 * PS}
TR_SIS = 30 * PS


def r_line(slew, load):
    return 0.7 + 0.02 * math.log(slew / SLEWS[0]) - 0.03 * math.log(load / LOADS[0])


def rtr_line(slew, load):
    return 0.9 - 0.01 * math.log(slew / SLEWS[0]) + 0.02 * math.log(load / LOADS[0])


def sweep_result(errors=(0.0, 0.0), made_from=None) -> dict:
    """One group {A,B} of nand2_8's Y rise on a 3x3 grid with (160 ps, 1 fF) below the floor for both victims.

    R of victim A is linear in log slew and log load and R of victim B is 0.8 times that, so the fit at the first
    unseen point is r_line there (times 0.8 for B). The unseen d_MIS and B's unseen d_SIS are set so that
    R_fit - R_ngspice is exactly `errors` (A, B) there. The second unseen point lies in the cell with the floor's
    corner."""
    d_sis = {pin: [[value] * 3 for _ in SLEWS] for pin, value in D_SIS.items()}
    for pin in d_sis:
        d_sis[pin][BELOW_FLOOR[0]][BELOW_FLOOR[1]] = 8 * PS
    d_mis = [[r_line(slew, load) * d_sis["A"][i][j] for j, load in enumerate(LOADS)] for i, slew in enumerate(SLEWS)]
    tr_mis = [[rtr_line(slew, load) * TR_SIS for load in LOADS] for slew in SLEWS]

    # set the unseen points
    error_a, error_b = errors
    first = r_line(*UNSEEN[0])
    unseen_d_mis = [(first - error_a) * D_SIS["A"], r_line(*UNSEEN[1]) * D_SIS["A"]]
    unseen_d_sis = {"A": [D_SIS["A"]] * 2,
                    "B": [unseen_d_mis[0] / (0.8 * first - error_b), D_SIS["B"]]}
    unseen_tr_mis = [rtr_line(*point) * TR_SIS for point in UNSEEN]

    victims = [{"pin": pin, "when": other,
                "aligned": {"d_SIS": d_sis[pin], "tr_SIS": [[TR_SIS] * 3 for _ in SLEWS]},
                "unseen": {"d_SIS": unseen_d_sis[pin], "tr_SIS": [TR_SIS] * 2}}
               for pin, other in (("A", "B"), ("B", "A"))]
    group = {"pin": "Y", "edge": "rise", "pins": ["A", "B"], "start": {"A": 1, "B": 1}, "tag": "speedup", "n_mis": 2,
             "aligned": {"d_MIS": d_mis, "tr_MIS": tr_mis},
             "unseen": {"d_MIS": unseen_d_mis, "tr_MIS": unseen_tr_mis},
             "victims": victims, "skew": {"skipped": "not swept here"}}
    section = {"slews": SLEWS, "loads": LOADS, "refinement": {"start": {"slews": SLEWS, "loads": LOADS}, "rounds": []},
               "unseen": [{"slew": slew, "load": load} for slew, load in UNSEEN],
               "primary": {"slew": SLEWS[0], "load": LOADS[-1]}, "groups": [group]}
    return copy.deepcopy({"cell": CELL, "set": "fitcase", "made_from": made_from or {}, "mis": section})


# ---- worst_r ----

def test_worst_r_takes_the_least_in_both_orders():
    pair = [(0.82, "first"), (0.61, "second")]
    print("worst of", pair, "=", worst_r(pair), "and reversed", worst_r(reversed(pair)))
    assert worst_r(pair) == (0.61, "second")
    assert worst_r(reversed(pair)) == (0.61, "second")


def test_worst_r_keeps_the_first_of_a_tie():
    assert worst_r([(0.6, "a"), (0.7, "b"), (0.6, "c")]) == (0.6, "a")
    assert worst_r([(0.6, "c"), (0.7, "b"), (0.6, "a")]) == (0.6, "c")


def test_worst_r_of_nothing_fails():
    with pytest.raises(WardError, match="no R to choose"):
        worst_r([])


# ---- R's domain ----

@pytest.mark.parametrize("d_sis, slew, inside", [
    (10.0001 * PS, 20 * PS, True), (9.9999 * PS, 20 * PS, False),
    (50.001 * PS, 1000 * PS, True), (49.999 * PS, 1000 * PS, False),
])
def test_domain_just_past_the_floor_and_the_share(d_sis, slew, inside):
    print(f"d_SIS {d_sis / PS:.4f} ps at slew {slew / PS:g} ps: inside {in_domain(d_sis, slew, RULE)}")
    assert in_domain(d_sis, slew, RULE) is inside


# ---- Surface ----

def cubic(slew, load):
    u, v = math.log(slew / (10 * PS)), math.log(load / FF)
    return (0.8 - 0.05 * u + 0.01 * u ** 2 - 0.002 * u ** 3 + 0.03 * v - 0.004 * v ** 2 + 0.001 * v ** 3
            + 0.003 * u * v - 0.0005 * u ** 2 * v ** 3 + 0.0002 * u ** 3 * v ** 3)


CUBIC_SLEWS = [10 * PS, 25 * PS, 60 * PS, 150 * PS]
CUBIC_LOADS = [1 * FF, 3 * FF, 7 * FF, 20 * FF]


def full(rows, columns):
    return [[True] * columns for _ in range(rows)]


@pytest.mark.parametrize("slew, load", [(15 * PS, 12 * FF), (100 * PS, 2 * FF), (12 * PS, 1.5 * FF),
                                        (140 * PS, 18 * FF), (40 * PS, 5 * FF)])
def test_surface_reproduces_a_bicubic(slew, load):
    values = [[cubic(s, l) for l in CUBIC_LOADS] for s in CUBIC_SLEWS]
    surface = Surface(CUBIC_SLEWS, CUBIC_LOADS, values, full(4, 4))
    print(f"{slew / PS:g} ps, {load / FF:g} fF: fit {surface.at(slew, load):.12f}, cubic {cubic(slew, load):.12f}")
    assert surface.at(slew, load) == pytest.approx(cubic(slew, load), abs=CLOSE)


def test_surface_matches_scipy_bicubic_on_a_rectangle():
    slews = [8 * PS, 20 * PS, 35 * PS, 90 * PS, 400 * PS]
    loads = [0.5 * FF, 1.1 * FF, 3 * FF, 5 * FF, 14 * FF, 40 * FF]
    values = np.random.default_rng(7).uniform(0.3, 1.2, (5, 6)).tolist()
    surface = Surface(slews, loads, values, full(5, 6))
    other = RectBivariateSpline(np.log(slews), np.log(loads), np.array(values), kx=3, ky=3, s=0)
    points = [(s, l) for s in (9 * PS, 30 * PS, 100 * PS, 380 * PS) for l in (0.6 * FF, 2 * FF, 8 * FF, 39 * FF)]
    worst = max(abs(surface.at(s, l) - float(other.ev(math.log(s), math.log(l)))) for s, l in points)
    print(f"worst difference from RectBivariateSpline over {len(points)} points: {worst:.3g}")
    assert worst < CLOSE


def test_two_by_two_is_bilinear_in_log_axes():
    surface = Surface([10 * PS, 40 * PS], [1 * FF, 4 * FF], [[0.5, 0.7], [0.9, 0.6]], full(2, 2))

    # weigh the corners at 1/4 of log slew and 3/4 of log load
    # 0.75*0.25*0.5 + 0.75*0.75*0.7 + 0.25*0.25*0.9 + 0.25*0.75*0.6 = 0.65625
    middle, edge = surface.at(20 * PS, 2 * FF), surface.at(20 * PS, 1 * FF)
    off = surface.at(10 * PS * 4 ** 0.25, 1 * FF * 4 ** 0.75)
    print("middle", middle, "edge", edge, "off centre", off)
    assert middle == pytest.approx(0.675, abs=1e-12)
    assert edge == pytest.approx(0.7, abs=1e-12)
    assert off == pytest.approx(0.65625, abs=1e-12)


def test_surface_leaves_out_a_cell_with_a_corner_outside_the_domain():
    values = [[cubic(s, l) for l in CUBIC_LOADS] for s in CUBIC_SLEWS]
    domain = full(4, 4)
    domain[3][3] = False
    surface = Surface(CUBIC_SLEWS, CUBIC_LOADS, values, domain)
    assert surface.at(100 * PS, 12 * FF) is None
    assert not surface.fitted(100 * PS, 12 * FF)

    # move the point outside the domain, which cells (0, 0) and (2, 1) must not use
    moved = copy.deepcopy(values)
    moved[3][3] = 1e30
    other = Surface(CUBIC_SLEWS, CUBIC_LOADS, moved, domain)
    before = [surface.at(12 * PS, 2 * FF), surface.at(100 * PS, 5 * FF)]
    after = [other.at(12 * PS, 2 * FF), other.at(100 * PS, 5 * FF)]
    print("fitted values", before, "with a huge value outside the domain", after)
    assert surface.fitted(12 * PS, 2 * FF) and surface.fitted(100 * PS, 5 * FF)
    assert after == before


def test_a_point_on_an_inner_grid_line_takes_the_whole_cell_beside_it():
    # Cell (2, 2) has its corner (3, 3) outside the domain, and the load 7 fF is the line between cells (2, 1) and
    # (2, 2), so a point there takes the whole cell (2, 1). The grid point (60 ps, 7 fF) gives its own value.
    values = [[cubic(s, l) for l in CUBIC_LOADS] for s in CUBIC_SLEWS]
    domain = full(4, 4)
    domain[3][3] = False
    surface = Surface(CUBIC_SLEWS, CUBIC_LOADS, values, domain)
    on_line, on_point = surface.at(100 * PS, 7 * FF), surface.at(60 * PS, 7 * FF)
    print("on the line", on_line, "at the grid point", on_point)
    assert on_line == pytest.approx(cubic(100 * PS, 7 * FF), abs=CLOSE)
    assert on_point == pytest.approx(values[2][2], abs=CLOSE)
    assert surface.at(150 * PS, 20 * FF) is None


@pytest.mark.parametrize("slew, load", [(9 * PS, 2 * FF), (200 * PS, 2 * FF), (20 * PS, 0.9 * FF), (20 * PS, 25 * FF)])
def test_point_outside_the_grid_has_no_value(slew, load):
    surface = Surface(CUBIC_SLEWS, CUBIC_LOADS, [[0.5] * 4] * 4, full(4, 4))
    assert surface.at(slew, load) is None
    assert not surface.fitted(slew, load)


# ---- fit of one group victim ----

def section_of(errors=(0.0, 0.0)):
    return read_section(sweep_result(errors), "case")


def test_grid_r_is_d_mis_over_d_sis_and_the_floor_point_is_outside():
    section = section_of()
    group = section["groups"][0]
    fitted = fit_victim(SLEWS, LOADS, section["unseen"], group, group["victims"][0], RULE)
    for i in range(3):
        for j in range(3):
            if (i, j) == BELOW_FLOOR:
                continue
            assert fitted["R"][i][j] == group["d_MIS"][i][j] / group["victims"][0]["d_SIS"][i][j]
            assert fitted["Rtr"][i][j] == group["tr_MIS"][i][j] / group["victims"][0]["tr_SIS"][i][j]
    print("outside:", fitted["outside"])
    assert fitted["R"][2][0] is None and fitted["Rtr"][2][0] is None
    assert fitted["domain"][2][0] is False
    assert fitted["outside"] == [{"slew": 160 * PS, "load": 1 * FF, "d_SIS": 8 * PS}]

    # check the unseen point in the floor's cell
    far = fitted["unseen"][1]
    assert far["outside"] == "a corner of its grid cell is outside the domain"
    assert "R_fit" not in far and far["R_ngspice"] == pytest.approx(r_line(*UNSEEN[1]), abs=1e-12)


@pytest.mark.parametrize("error, passes", [(0.0301, False), (0.0299, True), (-0.0301, False), (-0.0299, True)])
def test_unseen_gate_just_past_its_limit(error, passes):
    section = section_of((error, 0.0))
    group = section["groups"][0]
    fitted = fit_victim(SLEWS, LOADS, section["unseen"], group, group["victims"][0], RULE)
    point = fitted["unseen"][0]
    print(f"error {error:+.4f}: R_fit {point['R_fit']:.6f}, R_ngspice {point['R_ngspice']:.6f}, "
          f"R_error {point['R_error']:+.6f}, passes {fitted['passes']}")
    assert point["R_fit"] == pytest.approx(r_line(*UNSEEN[0]), abs=1e-12)
    assert point["R_error"] == pytest.approx(error, abs=1e-12)
    assert (point["R_error"] > 0) is (point["R_ngspice"] < point["R_fit"])
    assert point["Rtr_error"] == pytest.approx(0.0, abs=1e-12)
    assert fitted["worst_error"] == pytest.approx(abs(error), abs=1e-12)
    assert fitted["worst_point"] == {"slew": UNSEEN[0][0], "load": UNSEEN[0][1]}
    assert fitted["passes"] is passes


def test_fit_cell_judges_each_victim_on_its_own():
    result = fit_cell(sweep_result((0.0301, -0.0299)), "case", RULE)
    a, b = result["groups"][0]["victims"]
    print("A", a["worst_error"], a["passes"], "B", b["worst_error"], b["passes"])
    assert (a["pin"], a["passes"]) == ("A", False)
    assert (b["pin"], b["passes"]) == ("B", True)
    assert b["unseen"][0]["R_fit"] == pytest.approx(0.8 * r_line(*UNSEEN[0]), abs=1e-12)
    assert b["unseen"][0]["R_error"] == pytest.approx(-0.0299, abs=1e-12)
    assert [(arc["related_pin"], arc["when"]) for arc in result["arcs"]] == [("A", "B"), ("B", "A")]


# ---- Rwc and Rtr per arc ----

def fitted_victim(pin, r, rtr, domain=None):
    domain = domain or full(2, 2)
    blank = lambda table: [[table[i][j] if domain[i][j] else None for j in range(2)] for i in range(2)]
    return {"pin": pin, "when": "", "R": blank(r), "Rtr": blank(rtr), "domain": domain}


def two_groups():
    """Two groups of the same arc Y rise <- A: the least R in the first group, the least Rtr in the second. The first
    group's least value of all stands at a point outside its domain and must be ignored."""
    first = {"pin": "Y", "edge": "rise", "tag": "speedup",
             "victims": [fitted_victim("A", [[0.71, 0.55], [0.80, 0.10]], [[0.95, 0.93], [0.97, 0.10]],
                                       [[True, True], [True, False]])]}
    second = {"pin": "Y", "edge": "rise", "tag": "mixed",
              "victims": [fitted_victim("A", [[0.66, 0.62], [0.75, 0.70]], [[0.91, 0.89], [0.99, 0.96]]),
                          fitted_victim("C", [[0.5] * 2] * 2, [[0.5] * 2] * 2, [[False] * 2] * 2)]}
    return first, second


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rwc_and_rtr_are_the_least_over_the_groups_of_an_arc(order):
    groups = [two_groups()[k] for k in order]
    arcs = {arc["related_pin"]: arc for arc in worst_per_arc([10 * PS, 40 * PS], [1 * FF, 4 * FF], groups)}
    first, second = order.index(0), order.index(1)
    print("order", order, "Rwc", arcs["A"]["Rwc"], "Rtr", arcs["A"]["Rtr"])
    assert arcs["A"]["Rwc"] == {"value": 0.55, "group": first, "slew": 10 * PS, "load": 4 * FF}
    assert arcs["A"]["Rtr"] == {"value": 0.89, "group": second, "slew": 10 * PS, "load": 4 * FF}
    assert sorted(arcs["A"]["groups"]) == [0, 1] and arcs["A"]["tags"] == ["mixed", "speedup"]

    # check C, whose points are all outside the domain
    assert arcs["C"]["Rwc"] is None and arcs["C"]["Rtr"] is None


# ---- garbled sweeps ----

def garble(change):
    sweep = sweep_result()
    change(sweep)
    return sweep


def drop_row(sweep):
    sweep["mis"]["groups"][0]["aligned"]["d_MIS"].pop()


def short_row(sweep):
    sweep["mis"]["groups"][0]["victims"][1]["aligned"]["tr_SIS"][1].pop()


def put(value):
    def change(sweep):
        sweep["mis"]["groups"][0]["victims"][0]["aligned"]["d_SIS"][1][2] = value
    return change


def no_victims(sweep):
    sweep["mis"]["groups"][0]["victims"] = []


def without(*keys):
    def change(sweep):
        *path, last = keys
        table = sweep
        for key in path:
            table = table[key]
        del table[last]
    return change


@pytest.mark.parametrize("change, words", [
    (without("mis"), "has no mis"),
    (drop_row, "group 0 aligned d_MIS is not a 3x3 table"),
    (short_row, "victim 'B' aligned tr_SIS is not a 3x3 table"),
    (put("5e-11"), r"victim 'A' aligned d_SIS holds '5e-11', not a measured number"),
    (put(float("nan")), "victim 'A' aligned d_SIS holds nan"),
    (put(True), "victim 'A' aligned d_SIS holds True"),
    (no_victims, "group 0 has no victims"),
    (without("mis", "groups", 0, "n_mis"), "group 0 has no n_mis"),
    (without("mis", "groups", 0, "victims", 1, "when"), "victim 'B' has no when"),
    (without("mis", "groups", 0, "unseen", "tr_MIS"), "group 0 has no tr_MIS"),
    (without("mis", "unseen", 0, "load"), "has no load"),
    (without("mis", "loads"), "has no loads"),
])
def test_garbled_sweep_fails_naming_the_problem(change, words):
    with pytest.raises(WardError, match=words) as caught:
        read_section(garble(change), "case")
    print(caught.value)


def negative_slew(sweep):
    sweep["mis"]["slews"][0] = -10 * PS


def zero_load(sweep):
    sweep["mis"]["loads"][0] = 0.0


@pytest.mark.parametrize("change", [negative_slew, zero_load])
def test_axis_value_of_zero_or_below_fails(change):
    with pytest.raises(WardError):
        read_section(garble(change), "case")


@pytest.mark.parametrize("change, says", [
    (lambda sweep: sweep["mis"].pop("refinement"), "before R's refinement"),
    (lambda sweep: sweep["mis"]["refinement"].pop("start"), "has no start"),
    (lambda sweep: sweep["mis"]["refinement"]["start"].update(slews=SLEWS[:1]), "starting grid is not two or more lines"),
    (lambda sweep: sweep["mis"]["refinement"]["start"].update(loads=[LOADS[0] * 0.9] + LOADS[1:]),
     "starting grid is not two or more lines"),
    (lambda sweep: sweep["mis"]["refinement"]["start"].update(slews="all"), "does not hold"),
])
def test_a_missing_or_garbled_refinement_start_fails(change, says):
    with pytest.raises(WardError, match=says):
        read_section(garble(change), "case")


# ---- the fit command ----

def build_case(tmp_path, errors=(0.0, 0.0), set_bytes=None, raw=None):
    """A copy of the smoke set named fitcase, the netlist and discovery record of lib's case, and a sweep result
    made from them and the set (or from `set_bytes` in place of the set), or `raw` as the sweep's text."""
    setting = tmp_path / "fitcase.toml"
    shutil.copyfile(SETS / "smoke.toml", setting)
    lib_build(tmp_path / "build", str(setting))

    # put the hand-made MIS section in place of lib's sweep, keeping its digests
    sweep_path = tmp_path / "build" / "sweep" / "fitcase" / f"{CELL}.json"
    made_from = json.loads(sweep_path.read_text())["made_from"]
    if set_bytes is not None:
        made_from["set"] = digest(set_bytes)
    sweep_path.write_text(raw if raw is not None else json.dumps(sweep_result(errors, made_from)))
    return setting, sweep_path


def run_fit(tmp_path, setting, pending=None):
    argv = ["--build", str(tmp_path / "build"), "fit", "--set", str(setting), "--cells", CELL]
    if pending is not None:
        path = tmp_path / "pending"
        path.write_text("# fit misses\n" + "".join(f"{key} unseen miss\n" for key in pending))
        argv += ["--pending", str(path)]
    return cli.main(argv)


KEY_A = f"plan:fit:unseen:{CELL}:Y-rise:A+B:11:A"
KEY_B = f"plan:fit:unseen:{CELL}:Y-rise:A+B:11:B"


def test_fit_command_writes_the_fit(tmp_path, capsys):
    setting, sweep_path = build_case(tmp_path, (0.0299, -0.0299))
    assert run_fit(tmp_path, setting) == 0
    out = capsys.readouterr().out
    print(out)
    fit = json.loads((tmp_path / "build" / "fit" / "fitcase" / f"{CELL}.json").read_text())
    assert fit["made_from"] == {"sweep": digest(sweep_path.read_bytes()), "set": digest(setting.read_bytes())}
    assert fit["rule"] == RULE
    assert [victim["passes"] for victim in fit["groups"][0]["victims"]] == [True, True]
    assert "1 groups, 2 victims, worst unseen |R_fit - R_ngspice| 0.0299, 2 grid points outside" in out


def test_unlisted_miss_fails_naming_it(tmp_path, capsys):
    setting, _ = build_case(tmp_path, (0.0301, 0.0))
    assert run_fit(tmp_path, setting) == 2
    err = capsys.readouterr().err
    print(err)
    assert "1 group victim(s) miss the unseen-point gate of 0.03" in err
    assert f"{CELL} Y rise {{A,B}} from 11 victim A: worst unseen |R_fit - R_ngspice| 0.0301" in err


def test_listed_miss_passes(tmp_path, capsys):
    setting, _ = build_case(tmp_path, (0.0301, 0.0))
    assert run_fit(tmp_path, setting, [KEY_A]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "listed miss" in out and "victim A" in out
    fit = json.loads((tmp_path / "build" / "fit" / "fitcase" / f"{CELL}.json").read_text())
    assert [victim["listed"] for victim in fit["groups"][0]["victims"]] == [True, False]


def test_listed_row_that_passes_is_stale(tmp_path, capsys):
    setting, _ = build_case(tmp_path, (0.0301, 0.0))
    assert run_fit(tmp_path, setting, [KEY_A, KEY_B]) == 2
    err = capsys.readouterr().err
    print(err)
    assert "name group victims that pass or do not exist" in err and KEY_B in err


def test_truncated_sweep_fails(tmp_path, capsys):
    text = json.dumps(sweep_result())
    setting, _ = build_case(tmp_path, raw=text[: len(text) // 2])
    assert run_fit(tmp_path, setting) == 2
    err = capsys.readouterr().err
    print(err)
    assert "is not a JSON result" in err


def test_missing_sweep_fails(tmp_path, capsys):
    setting, sweep_path = build_case(tmp_path)
    sweep_path.unlink()
    assert run_fit(tmp_path, setting) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"{sweep_path} is missing: run `ward-stack sweep --set fitcase --cells {CELL}` first" in err
    assert not (tmp_path / "build" / "fit").exists()


def test_sweep_of_another_set_fails(tmp_path, capsys):
    setting, _ = build_case(tmp_path, set_bytes=(SETS / "hold-signoff.toml").read_bytes())
    assert run_fit(tmp_path, setting) == 2
    err = capsys.readouterr().err
    print(err)
    assert "was made from another set file" in err


def test_group_start_of_the_wrong_type_fails(tmp_path, capsys):
    sweep = sweep_result()
    sweep["mis"]["groups"][0]["start"] = [1, 1]
    setting, sweep_path = build_case(tmp_path)
    sweep["made_from"] = json.loads(sweep_path.read_text())["made_from"]
    sweep_path.write_text(json.dumps(sweep))
    assert run_fit(tmp_path, setting) == 2
    assert "is garbled: pins ['A', 'B'], start [1, 1]" in capsys.readouterr().err


# ---- reading a fit ----

def write_fit(tmp_path, text):
    path = tmp_path / "build" / "fit" / "fitcase" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_fit_of_another_sweep_fails(tmp_path):
    setting, sweep_path = build_case(tmp_path)
    write_fit(tmp_path, json.dumps({"made_from": {"sweep": digest(sweep_path.read_bytes())}}))
    fit, _ = read_fit(tmp_path / "build", CELL, load_set(str(setting)))
    assert fit["made_from"]["sweep"] == digest(sweep_path.read_bytes())

    # change the sweep after the fit, from the same netlist, set and discovery record
    made_from = json.loads(sweep_path.read_text())["made_from"]
    sweep_path.write_text(json.dumps(sweep_result((0.01, 0.0), made_from)))
    with pytest.raises(WardError, match="was made from another sweep result") as caught:
        read_fit(tmp_path / "build", CELL, load_set(str(setting)))
    print(caught.value)


def test_garbled_fit_fails(tmp_path):
    setting, _ = build_case(tmp_path)
    write_fit(tmp_path, '{"made_from": {"sweep": ')
    with pytest.raises(WardError, match="is not a JSON result"):
        read_fit(tmp_path / "build", CELL, load_set(str(setting)))


def test_missing_fit_fails(tmp_path):
    setting, _ = build_case(tmp_path)
    with pytest.raises(WardError, match=r"fit/fitcase/.*\.json is missing: run `ward-stack fit --set fitcase") as caught:
        read_fit(tmp_path / "build", CELL, load_set(str(setting)))
    print(caught.value)


# ---- a sweep whose own inputs changed since the fit ----

def change_fit_set(build):
    path = build.parent / "fitcase.toml"
    path.write_text(path.read_text().replace("reltol = 1e-3", "reltol = 1e-4", 1))


STALE = "was made from another {what} than {path} holds now: rerun `{rerun}`"
DISCOVER_AGAIN = f"ward-stack discover {CELL} --json"
SWEEP_AGAIN = f"ward-stack sweep --set fitcase --cells {CELL}"
CHANGES = [
    (change_netlist, "build/discover", "netlist", "build/netlists/tt/{cell}.spice", DISCOVER_AGAIN),
    (rediscover, "build/sweep/fitcase", "netlist", "build/netlists/tt/{cell}.spice", SWEEP_AGAIN),
    (change_fit_set, "build/sweep/fitcase", "set file", "fitcase.toml", SWEEP_AGAIN),
    (change_discovery, "build/sweep/fitcase", "discovery record", "build/discover/{cell}.json", SWEEP_AGAIN),
]


def stale_line(tmp_path, folder, what, path, rerun) -> str:
    """The words that name the stale result, the input it no longer matches and the stage to run again."""
    shown = tmp_path / path.format(cell=CELL)
    return f"{tmp_path / folder / CELL}.json " + STALE.format(what=what, path=shown, rerun=rerun)


def fitted_case(tmp_path):
    """The case with its fit written, and the fit's bytes."""
    setting, _ = build_case(tmp_path)
    assert run_fit(tmp_path, setting) == 0
    return setting, (tmp_path / "build" / "fit" / "fitcase" / f"{CELL}.json").read_bytes()


@pytest.mark.parametrize("change, folder, what, path, rerun", CHANGES)
def test_fit_refuses_a_sweep_whose_inputs_changed(tmp_path, capsys, change, folder, what, path, rerun):
    setting, kept = fitted_case(tmp_path)
    capsys.readouterr()
    change(tmp_path / "build")
    code = run_fit(tmp_path, setting)
    out, err = capsys.readouterr()
    print(f"{change.__name__}: exit {code}, {err.strip()}")
    assert (code, out) == (2, "") and err.count("\n") == 1
    assert err.startswith("ward-stack fit: error: ")
    assert stale_line(tmp_path, folder, what, path, rerun) in err
    assert (tmp_path / "build" / "fit" / "fitcase" / f"{CELL}.json").read_bytes() == kept


def test_fit_refuses_a_sweep_without_digests(tmp_path, capsys):
    setting, sweep_path = build_case(tmp_path)
    sweep_path.write_text(json.dumps({key: value for key, value in sweep_result().items() if key != "made_from"}))
    assert run_fit(tmp_path, setting) == 2
    err = capsys.readouterr().err
    print(err.strip())
    assert f"{sweep_path} records no digests of its inputs" in err


def confirmation(tmp_path):
    """A confirmation record in which both victims of the case's one group hold their tag."""
    path = tmp_path / "build" / "confirm" / "fitcase" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    group = {"pin": "Y", "edge": "rise", "pins": ["A", "B"], "start": {"A": 1, "B": 1},
             "victims": [{"pin": "A", "holds": True}, {"pin": "B", "holds": True}]}
    path.write_text(json.dumps({"groups": [group]}))


@pytest.mark.parametrize("change, folder, what, path, rerun", CHANGES)
def test_fit_report_refuses_a_fit_whose_sweep_inputs_changed(tmp_path, capsys, monkeypatch, change, folder, what,
                                                              path, rerun):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports").mkdir()
    setting, _ = fitted_case(tmp_path)
    confirmation(tmp_path)
    argv = ["--build", str(tmp_path / "build"), "report", "fit", "--set", str(setting), "--cells", CELL]
    assert cli.main(argv) == 0
    report = tmp_path / "reports" / "fit-results.md"
    kept = report.read_bytes()
    capsys.readouterr()

    # change an input of the sweep and report again
    change(tmp_path / "build")
    code = cli.main(argv)
    out, err = capsys.readouterr()
    print(f"{change.__name__}: exit {code}, {err.strip()}")
    assert (code, out) == (2, "") and err.count("\n") == 1
    assert err.startswith("ward-stack report: error: ")
    assert stale_line(tmp_path, folder, what, path, rerun) in err
    assert report.read_bytes() == kept


def no_simulation(*args, **kwargs):
    raise AssertionError("the bench simulated from a fit whose sweep is stale")


def test_bench_refuses_a_fit_whose_sweep_was_made_from_another_netlist(tmp_path, monkeypatch):
    setting, _ = fitted_case(tmp_path)
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "simulate", no_simulation)

    # discovery is made again from the new netlist, which the bench's cell reads, so only the sweep is stale
    rediscover(tmp_path / "build")
    with pytest.raises(WardError) as caught:
        direct_runs([CELL], str(setting), tmp_path / "build", "unseen")
    print(caught.value)
    assert stale_line(tmp_path, *CHANGES[1][1:]) in str(caught.value)


def test_surfaces_of_a_missing_group_or_victim_fail():
    fit = {"slews": SLEWS[:2], "loads": LOADS[:2], "groups": [{"victims": [fitted_victim("A", [[0.6] * 2] * 2,
                                                                                 [[0.9] * 2] * 2)]}]}
    assert len(surfaces(fit, 0, "A")) == 2
    with pytest.raises(WardError, match="the fit has no group 1"):
        surfaces(fit, 1, "A")
    with pytest.raises(WardError, match="the fit has no group -1"):
        surfaces(fit, -1, "A")
    with pytest.raises(WardError, match="group 0 has no victim B"):
        surfaces(fit, 0, "B")


def test_pending_key_form():
    group = {"pin": "Y", "edge": "fall", "pins": ["A1", "B2", "C1"], "start": {"A1": 0, "B2": 1, "C1": 0}}
    assert pending_key(CELL, group, "B2") == f"plan:fit:unseen:{CELL}:Y-fall:A1+B2+C1:010:B2"


# ---- the benches' checks ----

def test_bench_environment_names_what_is_missing(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert environment()["SIGNOFF_DIR"] == str(tmp_path)

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(WardError, match="^SIGNOFF_DIR not set"):
        environment()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "gone.spice"))
    with pytest.raises(WardError, match=f"SIGNOFF_HEADER {tmp_path / 'gone.spice'} is missing"):
        environment()


@pytest.fixture(scope="module")
def nand2_cell():
    discovery = json.loads((CASES / "nand2_discover.json").read_text())
    return SimpleNamespace(name=CELL, discovery=discovery, setting=load_set("smoke"))


def test_bench_groups_match_the_fit(nand2_cell):
    fit = {"groups": [{"pin": "Y", "edge": "rise", "pins": ["A", "B"], "start": {"A": 1, "B": 1}}]}
    assert [group["pins"] for group in matched_groups(nand2_cell, fit, "fit")] == [["A", "B"]]

    with pytest.raises(WardError, match="fit holds 0 groups where discovery sweeps 1"):
        matched_groups(nand2_cell, {"groups": []}, "fit")
    other = copy.deepcopy(fit)
    other["groups"][0]["pins"] = ["B", "A"]
    with pytest.raises(WardError, match=r"group Y rise \{A,B\} from 11 of discovery is not the fit's group") as caught:
        matched_groups(nand2_cell, other, "fit")
    print(caught.value)


# ---- the least-speedup fault ----

def test_least_speedup_patch_turns_the_selector_to_the_greatest_r(tmp_path):
    root = Path(__file__).resolve().parents[1]
    patch_file = root / "tests" / "faults" / "least_speedup.patch"
    assert patch_file.read_text().startswith("Deliberate test bug")
    shutil.copytree(root / "src", tmp_path / "src")
    done = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch_file)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    print("fault: patched a copy of src, choosing among R = 0.4, 0.9 and 0.6 with it")
    script = "from ward_stack.fit import worst_r; print(worst_r([(0.4, 'a'), (0.9, 'b'), (0.6, 'c')]))"
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(tmp_path / "src")})
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "(0.9, 'b')"
    assert worst_r([(0.4, "a"), (0.9, "b"), (0.6, "c")]) == (0.4, "a")


def test_the_bench_counts_the_starting_grid_as_aligned_and_the_added_lines_as_refinement(tmp_path, monkeypatch):
    # the sweep's refinement started from the outer lines and added the middle slew and load
    setting, sweep_path = build_case(tmp_path)
    sweep = json.loads(sweep_path.read_text())
    sweep["mis"]["refinement"]["start"] = {"slews": [SLEWS[0], SLEWS[2]], "loads": [LOADS[0], LOADS[2]]}
    sweep_path.write_text(json.dumps(sweep))
    assert run_fit(tmp_path, setting) == 0
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    asked = {}

    def keep(cells, work, *args, **kwargs):
        asked.update(work)
        raise WardError("stop after the plan of the runs")

    monkeypatch.setattr(bench, "simulate", keep)
    with pytest.raises(WardError, match="stop after"):
        direct_runs([CELL], str(setting), tmp_path / "build", "mis_aligned")
    points = {part: {(slew, load) for _, slew, load in entries[CELL]} for part, entries in asked.items()}
    print({part: len(found) for part, found in points.items()})
    assert points["mis_aligned"] == {(slew, load) for slew in (SLEWS[0], SLEWS[2]) for load in (LOADS[0], LOADS[2])}
    assert points["mis_refine"] == {(slew, load) for slew in SLEWS for load in LOADS} - points["mis_aligned"]
