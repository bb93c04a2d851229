"""Measured SIS values that no circuit gives."""

import json
import math
import shutil
from pathlib import Path

import pytest

from ward_stack import grid, sets, sis, spice, sweep, table
from ward_stack import pool as pool_module
from ward_stack.cells import load_cell
from ward_stack.cli import main
from ward_stack.errors import WardError
from ward_stack.kit import Kit

from test_inputs import cli, error_line
from test_sweep import HEADER, ClosedFormPool

INV = "sky130_fd_sc_hd__inv_1"
STANDIN_VERSION = "ngspice-45 : stand-in of tests/test_measured.py"
TITLES = {"max_load": "max load", "leakage": "max load", "sis": "sis", "refinement": "refine"}
SWEEP = ["sweep", "--set", "smoke", "--cells", INV, "--jobs", "1", "--sis-only"]


# ---------------------------------------------------------------- a swept inv_1 whose decks stand in the cache

class PlausiblePool(ClosedFormPool):
    """The stand-in pool with delays of a plausible size: a slow ramp into a small load takes cell_fall below zero,
    and every delay at the slowest slew lies well inside half its ramp."""

    @classmethod
    def delay(cls, pin, edge, slew, load):
        if edge == "rise":
            return 12e-12 + 0.12 * slew + 0.7 * cls.STRENGTH[pin] * load
        return 9e-12 - 0.06 * slew + 0.6 * cls.STRENGTH[pin] * load


def standing_in(closed_form, kept):
    """run_deck that answers each deck from the closed forms of tests/test_sweep.py and keeps the answer as a cache
    entry, as ngspice's answer would be kept."""
    def run(deck, folder, build, from_cache=None, cache=None, usage=None, key_of=None):
        values = closed_form.run([deck], TITLES[deck.part])[0]
        key = spice.deck_key(deck.text)
        path = (cache or build / "cache") / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"key": key, "deck": deck.name, "ngspice": STANDIN_VERSION, "values": values}))
        kept[deck.name] = (path.name, list(deck.points))
        return values
    return run


def no_ngspice(stem, folder):
    raise AssertionError(f"ngspice started for {stem}, which the cache should answer")


@pytest.fixture(scope="module")
def primed(tmp_path_factory):
    """(build, {deck name: (cache file name, point labels)}): inv_1's netlist, discovery and SIS-only smoke sweep,
    every deck of it answered by the closed forms and kept in build/cache."""
    build = tmp_path_factory.mktemp("measured") / "build"
    assert main(["--build", str(build), "netlists", "--cells", INV, "--parasitics", "plain"]) == 0
    assert main(["--build", str(build), "discover", INV, "--json"]) == 0
    kit = Kit()
    setting = sets.load_set("smoke")
    cell = load_cell(INV, build, setting, kit, kit.header("tt"))
    kept = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "ngspice_version", lambda: STANDIN_VERSION)
        patch.setattr(sweep, "ngspice_version", lambda: STANDIN_VERSION)
        patch.setattr(pool_module, "run_deck", standing_in(PlausiblePool(cell), kept))
        assert main(["--build", str(build)] + SWEEP) == 0
    return build, kept


@pytest.fixture
def build(primed, tmp_path, monkeypatch):
    """A copy of the primed build, whose sweep may only read the cache."""
    copy = tmp_path / "build"
    shutil.copytree(primed[0], copy)
    monkeypatch.setattr(spice, "ngspice_version", lambda: STANDIN_VERSION)
    monkeypatch.setattr(sweep, "ngspice_version", lambda: STANDIN_VERSION)
    monkeypatch.setattr(spice, "simulate", no_ngspice)
    return copy


def result_of(build):
    return json.loads((build / "sweep" / "smoke" / f"{INV}.json").read_text())


def entry_of(build, kept, arc, i, j):
    """(cache entry path, deck name, point index) of grid point (i, j) of the arc."""
    label = sis.point_label(arc, arc["slews"][i], arc["loads"][j])
    found = [(build / "cache" / name, deck, labels.index(label)) for deck, (name, labels) in kept.items()
             if label in labels]
    assert len(found) == 1, (label, found)
    return found[0]


# inv_1 is negative_unate: d1 of a point is its cell_fall (the input rises), d2 its cell_rise.
MEASURE = {"cell_fall": "d1", "cell_rise": "d2", "fall_transition": "s1", "rise_transition": "s2"}


def edit(build, kept, changes):
    """Sets grid points of the cached decks: changes is [(table, i, j, value or a function of the old value)]."""
    arc = result_of(build)["arcs"][0]
    for name, i, j, value in changes:
        path, _, index = entry_of(build, kept, arc, i, j)
        entry = json.loads(path.read_text())
        key = f"p{index}_{MEASURE[name]}"
        entry["values"][key] = value(entry["values"][key]) if callable(value) else value
        path.write_text(json.dumps(entry))


def cached(build, kept, name, i, j):
    arc = result_of(build)["arcs"][0]
    path, _, index = entry_of(build, kept, arc, i, j)
    return json.loads(path.read_text())["values"][f"p{index}_{MEASURE[name]}"]


def test_the_primed_cache_sweeps_again_without_ngspice(build, capsys):
    before = result_of(build)
    code, out, err = cli(capsys, build, *SWEEP)
    assert code == 0 and "error" not in err
    after = result_of(build)
    assert after["arcs"] == before["arcs"]
    arc = after["arcs"][0]
    assert (len(arc["slews"]), len(arc["loads"])) == (3, 3)
    summary = out.splitlines()[0]
    code, out, err = cli(capsys, build, "lib", "--set", "smoke", "--cells", INV)
    assert code == 0 and "error" not in err
    print(f"\nsweep from the cache: {summary}; lib: {out.strip()}")


def negated(value):
    return -value


def swapped_with(build, kept, name, first, second):
    """The two changes that swap two grid points of a table."""
    return [(name, *first, cached(build, kept, name, *second)), (name, *second, cached(build, kept, name, *first))]


def corrupt_cases(build, kept):
    """{case: (changes, what the one line must say, the grid points whose decks it names)}. The smoke grid of inv_1
    has 3 slews (10 ps to 1.5 ns) by 3 loads; its first SIS deck holds the grid points of slews 0 and 1 and point
    (2, 0), the second deck the rest."""
    return {
        # -230 ps of cell_rise at the slowest slew's inner load lies above the floor (minus half the 2.5 ns ramp)
        # and below the 193 ps at the smallest load
        "negated inner load": ([("cell_rise", 2, 1, negated)], "falls from", [(2, 0), (2, 1)]),
        # -14.6 ps of cell_rise at the fastest slew and smallest load lies below minus half the 16.7 ps ramp
        "negated first point": ([("cell_rise", 0, 0, negated)], "before the input ramp starts", [(0, 0)]),
        "swapped in one deck": (swapped_with(build, kept, "cell_fall", (0, 1), (0, 2)), "falls from", [(0, 1), (0, 2)]),
        "swapped across decks": (swapped_with(build, kept, "fall_transition", (2, 0), (2, 1)), "falls from",
                                 [(2, 0), (2, 1)]),
    }


@pytest.mark.parametrize("case", ["negated inner load", "negated first point", "swapped in one deck",
                                  "swapped across decks"])
def test_a_corrupt_cache_entry_fails_the_sweep_naming_its_decks(build, primed, capsys, case):
    kept = primed[1]
    before = (build / "sweep" / "smoke" / f"{INV}.json").read_text()
    changes, says, points = corrupt_cases(build, kept)[case]
    edit(build, kept, changes)
    code, out, err = cli(capsys, build, *SWEEP)
    line = error_line("sweep", err) if code else ""
    print(f"\n{case}: {', '.join(f'{name} at ({i}, {j})' for name, i, j, _ in changes)}: exit {code} {line}")
    assert code == 2
    assert says in line
    arc = result_of(build)["arcs"][0]
    named = list(dict.fromkeys(entry_of(build, kept, arc, i, j)[1] for i, j in points))
    assert (f"measured by deck {named[0]}" if len(named) == 1 else f"measured by decks {named[0]} and {named[1]}") in line
    assert (build / "sweep" / "smoke" / f"{INV}.json").read_text() == before


@pytest.mark.parametrize("share, fails", [(1 + 1e-6, True), (1 - 1e-6, False)], ids=["just past", "just inside"])
def test_the_floor_just_past_and_just_inside_through_the_cache(build, primed, capsys, share, fails):
    kept = primed[1]
    arc = result_of(build)["arcs"][0]
    floor = -0.5 * arc["slews"][0] / 0.6                     # the kit's 20/80 slew thresholds and derate 1
    edit(build, kept, [("cell_rise", 0, 0, share * floor)])
    code, out, err = cli(capsys, build, *SWEEP)
    print(f"\ncell_rise at the first point at {share} x the floor of {floor * 1e12:.4g} ps: exit {code} "
          f"{error_line('sweep', err) if code else ''}")
    if fails:
        assert code == 2 and "before the input ramp starts" in error_line("sweep", err)
    else:
        assert code == 0 and "error" not in err
        assert result_of(build)["arcs"][0]["cell_rise"][0][0] == share * floor


def test_a_negated_first_point_of_the_slowest_slew_is_not_detectable(build, primed, capsys):
    """At the slowest slew a small load may give a negative delay (the TAU 2015 slides, page 10, "Exception"), and a
    negated cell_rise there lies above the floor and below the next load's value. Physics alone cannot refuse it, so
    the sweep takes it: this test records that the product does so."""
    kept = primed[1]
    first = cached(build, kept, "cell_rise", 2, 0)
    edit(build, kept, [("cell_rise", 2, 0, negated)])
    code, out, err = cli(capsys, build, *SWEEP)
    taken = result_of(build)["arcs"][0]["cell_rise"]
    print(f"\nNOT DETECTABLE: cell_rise at the slowest slew and smallest load negated from {first * 1e12:.4g} ps to "
          f"{taken[2][0] * 1e12:.4g} ps passes the sweep (exit {code}). This corruption cannot be detected by physics "
          "alone: it lies above the floor of minus half the 2.5 ns ramp and below the "
          f"{taken[2][1] * 1e12:.4g} ps at the next load.")
    assert code == 0 and "error" not in err
    assert taken[2][0] == -first


def test_an_edited_sweep_result_is_refused_by_lib(build, capsys):
    path = build / "sweep" / "smoke" / f"{INV}.json"
    result = json.loads(path.read_text())
    arc = result["arcs"][0]
    arc["cell_rise"][2][1] = -arc["cell_rise"][2][1]
    path.write_text(json.dumps(result, indent=1))
    code, out, err = cli(capsys, build, "lib", "--set", "smoke", "--cells", INV)
    line = error_line("lib", err) if code else ""
    print(f"\nlib over a sweep result with cell_rise at (2, 1) negated: exit {code} {line}")
    assert code == 2
    assert f"{INV} arc Y/A when '' cell_rise at slew 1500 ps falls from" in line and str(path) in line
    assert not (build / "lib" / "tt" / f"{INV}.lib").exists()


# ---------------------------------------------------------------- table.check_measured on tables written here

SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 10e-15, 100e-15]
# the synthetic header's derate 0.5 and 20/80 thresholds make the ramp 0.5 / 0.6 of the slew
RAMPS = [slew * 0.5 / 0.6 for slew in SLEWS]


def good_tables():
    """Rows rising in load; cell_rise at the slowest slew starts negative, as a slow ramp into a small load gives."""
    return {"cell_rise": [[20e-12, 30e-12, 90e-12], [40e-12, 55e-12, 120e-12], [-30e-12, 10e-12, 200e-12]],
            "cell_fall": [[15e-12, 25e-12, 70e-12], [30e-12, 45e-12, 100e-12], [60e-12, 90e-12, 180e-12]],
            "rise_transition": [[10e-12, 30e-12, 200e-12], [40e-12, 50e-12, 210e-12], [300e-12, 310e-12, 400e-12]],
            "fall_transition": [[8e-12, 25e-12, 150e-12], [35e-12, 45e-12, 160e-12], [250e-12, 260e-12, 330e-12]]}


def floors():
    return [table.delay_floor(HEADER, slew) for slew in SLEWS]


def decks_of(i, j):
    return f"deck{0 if i < 2 else 1}"


def check(tables, source=decks_of):
    table.check_measured(SLEWS, LOADS, tables, floors(), "cell X arc Y<-A", source)


def test_the_floor_is_half_the_full_swing_ramp():
    for slew, ramp in zip(SLEWS, RAMPS):
        assert table.full_ramp(HEADER, slew) == pytest.approx(ramp, rel=1e-12, abs=0)
        assert table.delay_floor(HEADER, slew) == pytest.approx(-0.5 * ramp, rel=1e-12, abs=0)


@pytest.mark.parametrize("rise, fall", [(40.0, 30.0), (70.0, 60.0)])
def test_the_floor_takes_the_later_input_crossing_in_either_order(rise, fall):
    header = HEADER | {"input_threshold_pct_rise": rise, "input_threshold_pct_fall": fall}
    # a rising input crosses at rise% of its ramp, a falling one at (100 - fall)%: the later of the two is 70%
    assert table.delay_floor(header, 60e-12) == pytest.approx(-0.7 * 50e-12, rel=1e-12, abs=0)


def test_good_tables_pass():
    check(good_tables())
    print("\nrising rows with a negative delay above the floor pass")


@pytest.mark.parametrize("name, i, j, value, says", [
    ("cell_rise", 0, 1, math.nan, "cell_rise at slew 10 ps, load 10 fF is nan, not a finite number; measured by deck deck0"),
    ("cell_fall", 2, 2, math.inf, "cell_fall at slew 1000 ps, load 100 fF is inf, not a finite number; measured by deck deck1"),
    ("rise_transition", 1, 0, -math.inf, "rise_transition at slew 100 ps, load 1 fF is -inf, not a finite number"),
    ("fall_transition", 1, 1, None, "fall_transition at slew 100 ps, load 10 fF is None, not a finite number"),
    ("rise_transition", 0, 0, 0.0, "rise_transition at slew 10 ps, load 1 fF is 0 ps, not positive"),
    ("fall_transition", 2, 0, -1e-12, "fall_transition at slew 1000 ps, load 1 fF is -1 ps, not positive"),
])
def test_a_value_that_is_no_finite_number_or_no_transition_fails(name, i, j, value, says):
    tables = good_tables()
    tables[name][i][j] = value
    with pytest.raises(WardError) as error:
        check(tables)
    print(f"\n{name} at ({i}, {j}) = {value}: {error.value}")
    assert str(error.value).startswith("cell X arc Y<-A ") and says in str(error.value)


@pytest.mark.parametrize("i", [0, 1, 2])
@pytest.mark.parametrize("share, fails", [(1 + 1e-9, True), (1.0, True), (1 - 1e-9, False)],
                         ids=["past", "at", "inside"])
def test_a_delay_at_or_past_the_floor_fails(i, share, fails):
    tables = good_tables()
    floor = floors()[i]
    tables["cell_fall"][i][0] = share * floor
    print(f"\ncell_fall at slew {SLEWS[i] * 1e12:g} ps, smallest load = {share} x the floor {floor * 1e12:.4g} ps")
    if fails:
        with pytest.raises(WardError, match=rf"cell_fall at slew {SLEWS[i] * 1e12:g} ps, load 1 fF is .* ps, before "
                                            rf"the input ramp starts \(the floor is {floor * 1e12:.6g} ps\)"):
            check(tables)
    else:
        check(tables)


@pytest.mark.parametrize("name", grid.TABLES)
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_unequal_neighbours_in_both_orders(name, order):
    tables = good_tables()
    low, high = tables[name][1][1], tables[name][1][1] * (1 + 1e-9)
    tables[name][1][1:] = [low, high] if order == "rising" else [high, low]
    if order == "rising":
        check(tables)
        print(f"\n{name} rising by a part in 1e9 between loads 1 and 2 passes")
        return
    with pytest.raises(WardError) as error:
        check(tables)
    print(f"\n{name} falling by a part in 1e9 between loads 1 and 2: {error.value}")
    assert f"{name} at slew 100 ps falls from" in str(error.value) and "at 10 fF to" in str(error.value)


def test_equal_neighbours_pass():
    tables = good_tables()
    tables["cell_rise"][0][2] = tables["cell_rise"][0][1]
    check(tables)


def test_a_fall_across_two_decks_names_both():
    tables = good_tables()
    tables["rise_transition"][1][0] = 5e-12           # below the faster slew: a column may fall, a row may not
    check(tables)
    tables["cell_rise"] = [row[::-1] for row in good_tables()["cell_rise"]]
    with pytest.raises(WardError) as error:
        check(tables, lambda i, j: f"deck{j}")
    print(f"\ncell_rise rows reversed: {error.value}")
    assert "measured by decks deck0 and deck1" in str(error.value)


def test_without_a_source_no_deck_is_named():
    tables = good_tables()
    tables["cell_rise"][0][0] = 1.0
    with pytest.raises(WardError) as error:
        check(tables, None)
    assert "measured by" not in str(error.value)


def test_a_table_of_the_wrong_shape_fails():
    tables = good_tables()
    tables["cell_fall"][2] = tables["cell_fall"][2][:2]
    with pytest.raises(WardError, match="cell_fall has 3 rows of 3, 3, 2 values, not 3 rows of 3"):
        check(tables)
    tables = good_tables()
    del tables["fall_transition"]
    with pytest.raises(WardError, match="has no fall_transition table"):
        check(tables)
