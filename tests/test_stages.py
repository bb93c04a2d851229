"""Stages around the sweep."""
import copy
import json
import math
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from ward_stack import cells, grid, netlists, sets, sweep
from ward_stack import pool as pool_module
from ward_stack.cli import main
from ward_stack.discover import discover, record_text
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.netlist import read_subckt
from ward_stack.table import bilinear

from test_sweep import ARC_A, ARC_B, HEADER, IDEAL, ClosedFormPool, ideal_cell, near, rendered, rendered_points

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff" / "ward-stack.toml"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_8"
A22 = "sky130_fd_sc_hd__a22oi_2"


def cli(capsys, build, *args, kit=None):
    """(exit status, stdout, stderr) of `ward-stack --build BUILD [--kit KIT] ARGS`."""
    code = main(["--build", str(build)] + (["--kit", kit] if kit else []) + list(args))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def kit_subckt_lines(cell):
    """The lines of the kit's `.subckt CELL` to its `.ends`, read here without the product's reader."""
    lines, inside = [], False
    for line in Kit().spice.read_text().splitlines():
        if line.split()[:2] == [".subckt", cell]:
            inside = True
        if inside:
            lines.append(line)
            if line.split()[:1] == [".ends"]:
                return lines
    raise AssertionError(f"the kit has no whole .subckt {cell}")


def target(build, cell):
    return build / "netlists" / "tt" / f"{cell}.spice"


# ---------------------------------------------------------------- 1. ward-stack netlists

def test_plain_cell_is_copied_not_linked(tmp_path, capsys):
    build = tmp_path / "build"
    code, out, err = cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")
    assert (code, err) == (0, "")
    path = target(build, INV)
    assert path.is_file() and not path.is_symlink()
    assert f"{path}  (plain)" in out
    text = path.read_text().splitlines()
    want = kit_subckt_lines(INV)
    assert len(want) == 4
    start = text.index(want[0])
    assert text[start:start + len(want)] == want
    assert os.listdir(path.parent) == [path.name]


def test_a_link_at_the_target_is_replaced_by_a_copy(tmp_path, capsys):
    """A fault damages the project's copy alone: a symlink left at the target is replaced, its file untouched."""
    build = tmp_path / "build"
    other = tmp_path / "elsewhere.spice"
    other.write_text("* a file that a link at the target points to\n")
    path = target(build, INV)
    path.parent.mkdir(parents=True)
    path.symlink_to(other)
    code, _, err = cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")
    assert (code, err) == (0, "")
    assert path.is_file() and not path.is_symlink()
    assert other.read_text() == "* a file that a link at the target points to\n"
    assert kit_subckt_lines(INV)[0] in path.read_text()


@pytest.mark.parametrize("parasitics", ["plain", "config"])
def test_unknown_cell_fails(tmp_path, capsys, parasitics):
    build = tmp_path / "build"
    code, out, err = cli(capsys, build, "netlists", "--cells", "sky130_fd_sc_hd__nokit_1",
                         "--parasitics", parasitics, "--config", str(CONFIG))
    assert code == 2
    assert err.startswith("ward-stack netlists: error: ") and "no .subckt sky130_fd_sc_hd__nokit_1" in err
    assert not target(build, "sky130_fd_sc_hd__nokit_1").exists()


def test_unknown_cell_has_no_extraction(tmp_path, capsys):
    build = tmp_path / "build"
    code, _, err = cli(capsys, build, "netlists", "--cells", "sky130_fd_sc_hd__nokit_1", "--parasitics", "rc",
                       "--config", str(CONFIG))
    assert code == 2 and "ward-stack netlists: error: " in err and "no layout in the kit" in err


def test_wrong_kit_fails(tmp_path, capsys):
    build = tmp_path / "build"
    code, _, err = cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain", kit="nokit")
    assert code == 2 and err.startswith("ward-stack netlists: error: ") and "unknown kit 'nokit'" in err
    assert not (build / "netlists").exists()


@pytest.mark.parametrize("parasitics", ["config", "rc"])
def test_missing_signoff_configuration_fails(tmp_path, capsys, parasitics):
    """nand2_8 takes its netlist from the extraction that the signoff configuration names: with no configuration,
    there is no netlist to write (and no extraction is started)."""
    build, missing = tmp_path / "build", tmp_path / "nokit.toml"
    code, _, err = cli(capsys, build, "netlists", "--cells", NAND, "--parasitics", parasitics, "--config", str(missing))
    assert code == 2 and err.startswith("ward-stack netlists: error: ")
    assert f"{missing} is missing" in err
    assert not target(build, NAND).exists()


def fake_pdk(tmp_path, spice_case=None):
    """A PDK_ROOT with an sky130A folder that holds nothing, or only a kit SPICE file taken from tests/cases."""
    root = tmp_path / "pdk"
    (root / "sky130A").mkdir(parents=True)
    if spice_case:
        spice = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
        spice.parent.mkdir(parents=True)
        shutil.copy(CASES / spice_case, spice)
    return root


@pytest.mark.parametrize("spice_case, says", [
    (None, "sky130_fd_sc_hd.spice is missing"),
    ("stages_kit_no_ends.spice", f".subckt {INV} has no .ends"),
    ("stages_kit_ends_late.spice", ".subckt inside .subckt"),
])
def test_bad_kit_spice_fails_and_keeps_the_good_copy(tmp_path, capsys, monkeypatch, spice_case, says):
    build = tmp_path / "build"
    assert cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")[0] == 0
    path = target(build, INV)
    good = path.read_bytes()
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path, spice_case)))
    code, _, err = cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")
    assert code == 2 and err.startswith("ward-stack netlists: error: ") and says in err
    assert path.read_bytes() == good and not path.is_symlink()


@pytest.mark.parametrize("spice_case", [None, "stages_kit_no_ends.spice", "stages_kit_ends_late.spice"])
def test_bad_kit_spice_leaves_nothing_beside_the_good_copy(tmp_path, capsys, monkeypatch, spice_case):
    build = tmp_path / "build"
    assert cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")[0] == 0
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path, spice_case)))
    assert cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")[0] == 2
    assert os.listdir(target(build, INV).parent) == [f"{INV}.spice"]


def test_rc_extraction_of_nand2_8_has_resistors(tmp_path, capsys, monkeypatch):
    """One `signoff extract` run (the configuration's include is named from the project's root)."""
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    code, out, err = cli(capsys, build, "netlists", "--cells", NAND, "--parasitics", "rc", "--config", str(CONFIG))
    assert (code, err) == (0, ""), err
    path = target(build, NAND)
    assert path.is_file() and not path.is_symlink() and f"{path}  (rc)" in out
    found = read_subckt(path, NAND)
    assert found.resistors and found.mosfets
    assert sum(1 for line in path.read_text().splitlines() if line[:1] in ("R", "r")) == len(found.resistors)
    assert sorted(found.ports) == sorted(read_subckt(Kit().spice, NAND).ports)
    assert sorted(os.listdir(build)) == ["netlists"]       # the extraction's scratch folder is gone


def write_config(tmp_path, text, name="nokit-signoff.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("library, cell, expected", [
    ('parasitics = "c"', 'parasitics = "rc"', "rc"),
    ('parasitics = "rc"', 'parasitics = "c"', "c"),
    ('parasitics = "rc"', "", "rc"),
    ("", 'parasitics = "c"', "c"),
    ("", "", "plain"),
])
def test_configured_parasitics_cell_before_library(tmp_path, library, cell, expected):
    text = (f'[library]\ncells = ["{NAND}", "{A22}"]\n{library}\n\n'
            f'[[cell]]\nname = "{A22}"\nparasitics = "{"c" if expected == "rc" else "rc"}"\n\n'
            f'[[cell]]\nname = "{NAND}"\n{cell}\n')
    path = write_config(tmp_path, text)
    assert netlists.configured_parasitics(path, NAND) == expected


@pytest.mark.parametrize("value", ['"r"', '"RC"', '"rlc"', '"plain"', '""', "1", "true"])
def test_configured_parasitics_rejects_other_values(tmp_path, value):
    path = write_config(tmp_path, f'[library]\ncells = ["{NAND}"]\n\n[[cell]]\nname = "{NAND}"\nparasitics = {value}\n')
    with pytest.raises(WardError) as error:
        netlists.configured_parasitics(path, NAND)
    assert str(path) in str(error.value)


def test_configured_parasitics_rejects_another_value_in_library(tmp_path):
    path = write_config(tmp_path, f'[library]\ncells = ["{NAND}"]\nparasitics = "rlc"\n')
    with pytest.raises(WardError, match="none of c, rc"):
        netlists.configured_parasitics(path, NAND)


def test_configured_parasitics_rejects_garbled_toml(tmp_path):
    text = CONFIG.read_text()
    path = write_config(tmp_path, text[: text.index('parasitics = "rc"') + len('parasitics = "r')])
    with pytest.raises(WardError) as error:
        netlists.configured_parasitics(path, NAND)
    assert str(path) in str(error.value) and "not TOML" in str(error.value)


def test_configured_parasitics_of_the_project():
    assert netlists.configured_parasitics(CONFIG, NAND) == "rc"
    assert netlists.configured_parasitics(CONFIG, A22) == "c"
    assert netlists.configured_parasitics(CONFIG, INV) == "plain"


def without_parasitics(data, kind):
    """The parsed configuration as the study's copy must read: `kind` in [library], no parasitics elsewhere."""
    data = copy.deepcopy(data)
    data["library"].pop("parasitics", None)
    if kind != "plain":
        data["library"]["parasitics"] = kind
    for entry in data.get("cell", []):
        entry.pop("parasitics", None)
    return data


@pytest.mark.parametrize("kind", ["plain", "c", "rc"])
def test_study_config_of_the_project(tmp_path, kind):
    path = netlists.study_config(CONFIG, kind, tmp_path / "config")
    assert path == tmp_path / "config" / f"ward-stack-{kind}.toml"
    text = path.read_text()
    made = tomllib.loads(text)
    assert made == without_parasitics(tomllib.loads(CONFIG.read_text()), kind)
    lines = [line for line in text.splitlines() if line.strip().startswith("parasitics")]
    assert lines == ([] if kind == "plain" else [f'parasitics = "{kind}"'])
    assert netlists.configured_parasitics(path, NAND) == kind
    assert netlists.configured_parasitics(path, A22) == kind


def test_study_config_drops_every_parasitics_line(tmp_path):
    source = write_config(tmp_path, f'[library]\ncells = ["{NAND}", "{A22}"]\nparasitics = "c"\n\n'
                                    f'[[cell]]\nname = "{NAND}"\n  parasitics = "rc"\n\n'
                                    f'[[cell]]\nname = "{A22}"\nparasitics="c"\n')
    made = tomllib.loads(netlists.study_config(source, "rc", tmp_path / "out").read_text())
    assert made == {"library": {"cells": [NAND, A22], "parasitics": "rc"}, "cell": [{"name": NAND}, {"name": A22}]}


def test_study_config_needs_a_library_table(tmp_path):
    source = write_config(tmp_path, f'[[cell]]\nname = "{NAND}"\nparasitics = "rc"\n')
    with pytest.raises(WardError, match=r"no \[library\] table"):
        netlists.study_config(source, "c", tmp_path / "out")


# ---------------------------------------------------------------- 2. grid.curvature_error, grid.refinement_axes

# x^3 has the second divided difference f[x0, x1, x2] = x0 + x1 + x2, so each triple of grid points gives another
# curvature and the choice of the triple shows.
CUBE_INDEX = [1.0, 2.0, 4.0, 8.0, 16.0]
CUBE = [x ** 3 for x in CUBE_INDEX]


@pytest.mark.parametrize("k, expected", [
    (0, 7 * 1 ** 2 / 4),      # triple 1, 2, 4: f[] = 7, h = 1
    (1, 14 * 2 ** 2 / 4),     # inner interval: triple 2, 4, 8 (this one and the next): f[] = 14, h = 2 -> 14
    (2, 28 * 4 ** 2 / 4),     # triple 4, 8, 16: f[] = 28, h = 4 -> 112
    (3, 28 * 8 ** 2 / 4),     # last interval: the triple before it, 4, 8, 16: f[] = 28, h = 8 -> 448
])
def test_curvature_error_by_hand(k, expected):
    assert grid.curvature_error(CUBE_INDEX, [CUBE], k) == near(expected, rel=1e-12)


def test_curvature_error_takes_the_worst_row_in_either_order():
    other = [-2 * value for value in CUBE]       # |f[]| twice as large
    for rows in ([CUBE, other], [other, CUBE]):
        assert grid.curvature_error(CUBE_INDEX, rows, 1) == near(28.0, rel=1e-12)
        assert grid.curvature_error(CUBE_INDEX, rows, 3) == near(896.0, rel=1e-12)


def test_curvature_error_of_a_line_is_zero_and_of_two_points_infinite():
    assert grid.curvature_error(CUBE_INDEX, [[3 * x + 1 for x in CUBE_INDEX]], 2) == pytest.approx(0.0, abs=1e-12)
    assert grid.curvature_error([1.0, 2.0], [[1.0, 8.0]], 0) == math.inf


SETTING = sets.load_set("hold-signoff")
SLEWS4 = [10e-12, 40e-12, 160e-12, 640e-12]
LOADS4 = [1e-15, 4e-15, 16e-15, 64e-15]


def table_of(f, slews=SLEWS4, loads=LOADS4):
    return [[f(s, l) for l in loads] for s in slews]


def miss_at(f, slew, load, slews=SLEWS4, loads=LOADS4, name="cell_rise"):
    """A `found` entry (slew, load, table, simulated, interpolated) of the closed form f at a mid-point."""
    return (slew, load, name, f(slew, load), bilinear(slews, loads, table_of(f, slews, loads), slew, load))


def axes(f, found, slews=SLEWS4, loads=LOADS4, setting=SETTING):
    tables = {name: table_of(f, slews, loads) for name in grid.TABLES}
    return grid.refinement_axes(slews, loads, tables, found, setting)


def curved_in_slew(s, l):
    return 50e-12 + s * s / 1e-9 + 2e3 * l          # linear in load


def curved_in_load(s, l):
    return 50e-12 + 0.3 * s + l * l * 1e17           # linear in slew


def curved_in_both(s, l):
    return 50e-12 + s * s / 1e-9 + l * l * 1e17


@pytest.mark.parametrize("slew, load", [(100e-12, 10e-15), (400e-12, 40e-15), (25e-12, 2.5e-15)])
def test_curved_along_slew_adds_the_slew_only(slew, load):
    found = [miss_at(curved_in_slew, slew, load)]
    assert abs(found[0][3] - found[0][4]) > 1e-14          # the mid-point does miss
    assert axes(curved_in_slew, found) == ([slew], [])


@pytest.mark.parametrize("slew, load", [(100e-12, 10e-15), (400e-12, 40e-15), (25e-12, 2.5e-15)])
def test_curved_along_load_adds_the_load_only(slew, load):
    found = [miss_at(curved_in_load, slew, load)]
    assert abs(found[0][3] - found[0][4]) > 1e-14
    assert axes(curved_in_load, found) == ([], [load])


# Two misses of curved_in_both, each curved beyond half the bound along both axes (3.6 ps and 57.6 ps against half
# of max(2.5%, 1 ps)). Hand calculation: the small one at (100 ps, 10 fF) is 70 ps in ngspice and misses by 7.2 ps (10%); the
# large one at (400 ps, 40 fF) is 370 ps and misses by 115.2 ps (31%): larger both in absolute and relative terms.
SMALL = miss_at(curved_in_both, 100e-12, 10e-15)
LARGE = miss_at(curved_in_both, 400e-12, 40e-15)


def test_the_two_misses_by_hand():
    assert SMALL[3] == near(70e-12, rel=1e-9) and SMALL[3] - SMALL[4] == near(-7.2e-12, rel=1e-9)
    assert LARGE[3] == near(370e-12, rel=1e-9) and LARGE[3] - LARGE[4] == near(-115.2e-12, rel=1e-9)


@pytest.mark.parametrize("found", [[LARGE, SMALL], [SMALL, LARGE]], ids=["large-first", "small-first"])
def test_the_larger_miss_comes_first_in_either_order(found):
    assert axes(curved_in_both, found) == ([400e-12, 100e-12], [40e-15, 10e-15])
    one = copy.deepcopy(SETTING)
    one["refine"]["new_per_axis"] = 1
    assert axes(curved_in_both, found, setting=one) == ([400e-12], [40e-15])


# Six points per axis and 50 ps + s^2 / 1e-10 + l^2 1e18: the mid-points of the diagonal intervals 1 to 4 miss by
# 2, 8, 32 and 128 ps (3%, 7%, 9% and 11% of 68, 122, 338 and 1202 ps), each curved beyond half the bound along both
# axes (in interval 1: 1 ps each against half of max(2.5% of 68 ps, 1 ps)).
SLEWS6 = [10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12]
LOADS6 = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15]
MID_SLEWS = [(SLEWS6[i] + SLEWS6[i + 1]) / 2 for i in range(5)]
MID_LOADS = [(LOADS6[i] + LOADS6[i + 1]) / 2 for i in range(5)]


def steep(s, l):
    return 50e-12 + s * s / 1e-10 + l * l * 1e18


@pytest.mark.parametrize("count", [1, 2, 3])
def test_at_most_new_per_axis_values_per_axis(count):
    setting = copy.deepcopy(SETTING)
    setting["refine"]["new_per_axis"] = count
    found = [miss_at(steep, MID_SLEWS[i], MID_LOADS[i], SLEWS6, LOADS6) for i in (4, 3, 2, 1)]
    found.insert(1, miss_at(steep, MID_SLEWS[4], MID_LOADS[4], SLEWS6, LOADS6, "cell_fall"))       # the same point, another table
    sizes = [abs(m[3] - m[4]) / abs(m[3]) for m in found]
    assert sizes == sorted(sizes, reverse=True) and len(set(sizes[1:])) == 4          # most missed first, as the sweep sorts
    new_slews, new_loads = axes(steep, found, SLEWS6, LOADS6, setting)
    assert new_slews == [MID_SLEWS[i] for i in (4, 3, 2)][:count]
    assert new_loads == [MID_LOADS[i] for i in (4, 3, 2)][:count]


@pytest.mark.parametrize("two", ["slew", "load", "both"])
def test_an_axis_of_two_points_is_added(two):
    slews = [10e-12, 640e-12] if two in ("slew", "both") else SLEWS4
    loads = [1e-15, 64e-15] if two in ("load", "both") else LOADS4

    def flat(s, l):
        return 50e-12 + 0.3 * s + 2e3 * l        # bilinear: only an axis with no estimate is added
    slew, load = (slews[0] + slews[1]) / 2, (loads[1] + loads[2]) / 2 if len(loads) > 2 else (loads[0] + loads[1]) / 2
    found = [(slew, load, "cell_fall", 1.1 * flat(slew, load), flat(slew, load))]
    new_slews, new_loads = axes(flat, found, slews, loads)
    assert new_slews == ([slew] if two in ("slew", "both") else [])
    assert new_loads == ([load] if two in ("load", "both") else [])


# ---------------------------------------------------------------- 3. grid.middles

def test_middles_are_arithmetic_in_both_axes():
    assert grid.middles([1.0, 3.0, 7.0], [10.0, 20.0, 40.0, 80.0]) == [
        (2.0, 15.0), (2.0, 30.0), (2.0, 60.0), (5.0, 15.0), (5.0, 30.0), (5.0, 60.0)]


@pytest.mark.parametrize("n, m", [(2, 2), (3, 4), (4, 3), (7, 7), (1, 5)])
def test_middles_count(n, m):
    slews, loads = grid.geometric(10e-12, 1.5e-9, max(n, 2))[:n], grid.geometric(0.5e-15, 200e-15, max(m, 2))[:m]
    mids = grid.middles(slews, loads)
    assert len(mids) == (n - 1) * (m - 1)
    assert len(set(mids)) == len(mids)


# ---------------------------------------------------------------- 4. sweep_cells with --arcs

# A second conditional arc of A (a stand-in arc: the pool answers it from the same closed forms), so that A's two
# arcs surround B's in the order of discovery.
ARC_A0 = {"pin": "Y", "related_pin": "A", "when": "!B", "side": {"B": 0}, "timing_sense": "negative_unate"}
ARCS = (ARC_A, ARC_B, ARC_A0)
KEY = ("pin", "related_pin", "when")


class RebuildPool(ClosedFormPool):
    """The stand-in pool with other drive strengths (an A arc re-simulated differs from the first sweep; a B arc that
    were re-simulated would too), recording each call's decks."""

    STRENGTH = {"A": 5e3, "B": 9e3}

    def __init__(self, cell):
        super().__init__(cell)
        self.runs = []

    def run(self, decks_, title):
        self.runs.append((title, [(deck.part, deck.steps, [(self.related(block), block["B"][1] if self.related(block) == "A"
                                                            else block["A"][1]) for block in rendered_points(deck.text)])
                                  for deck in decks_]))
        return super().run(decks_, title)


def arcs_setting():
    setting = sets.load_set("hold-signoff")
    setting["refine"]["rounds"] = 1
    return setting


def arcs_cell(setting):
    return ideal_cell(setting, ARCS, HEADER | {"slew_derate_from_library": 1.0})


@pytest.fixture(scope="module")
def first_sweep(tmp_path_factory):
    """One whole sweep of the ideal cell (max load, leakage, SIS, one refinement round) with the stand-in pool."""
    build = tmp_path_factory.mktemp("first") / "build"
    setting = arcs_setting()
    result = sweep.sweep_cells([arcs_cell(setting)], setting, ClosedFormPool(arcs_cell(setting)), build, mis=False)[0]
    return build, json.loads(json.dumps(result))


def copied_build(first_sweep, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(first_sweep[0], build)
    return build


def sweep_file(build):
    return build / "sweep" / "hold-signoff" / f"{IDEAL}.json"


def test_arcs_mode_rebuilds_only_the_listed_pin(first_sweep, tmp_path):
    build, first = copied_build(first_sweep, tmp_path), first_sweep[1]
    setting = arcs_setting()
    cell = arcs_cell(setting)
    pool = RebuildPool(cell)
    result = sweep.sweep_cells([cell], setting, pool, build, only_pins={"A"})[0]

    # One call: the A arcs on their existing grids packed into SIS decks, a rising and a falling transient a point;
    # no max-load, leakage or refinement deck.
    old = {tuple(a[k] for k in KEY): a for a in first["arcs"]}
    a_arcs = [old["Y", "A", "B"], old["Y", "A", "!B"]]
    assert all(len(a["slews"]) > 7 and len(a["loads"]) > 7 for a in a_arcs)      # grids grown by the first sweep
    steps, per_deck = setting["deck"]["steps"], setting["deck"]["per_deck"]
    counts = [len(a["slews"]) * len(a["loads"]) for a in a_arcs]
    assert [title for title, _ in pool.runs] == ["sis"]
    decks_ = pool.runs[0][1]
    assert len(decks_) == math.ceil(sum(counts) / (per_deck // 2))
    assert all(part == "sis" and deck_steps == len(transients) * steps and len(transients) <= per_deck
               for part, deck_steps, transients in decks_)
    states = [transient for _, _, transients in decks_ for transient in transients]
    assert states == [("A", 1.8)] * 2 * counts[0] + [("A", 0.0)] * 2 * counts[1]

    # The order of discovery, B's arc as the first sweep wrote it, max load and leakage kept.
    assert [tuple(a[k] for k in KEY) for a in result["arcs"]] == [tuple(a[k] for k in KEY) for a in ARCS]
    assert result["arcs"][1] == old["Y", "B", "A"]
    assert result["max_load"] == first["max_load"] and result["leakage"] == first["leakage"]

    # A's arcs re-simulated on the first sweep's grids, with the new pool's closed forms.
    for new, before in ((result["arcs"][0], a_arcs[0]), (result["arcs"][2], a_arcs[1])):
        assert (new["slews"], new["loads"]) == (before["slews"], before["loads"])
        assert new["cell_rise"] != before["cell_rise"]
        for i, slew in enumerate(new["slews"]):
            for j, load in enumerate(new["loads"]):
                s, l = rendered(cell, slew, load)
                assert new["cell_rise"][i][j] == near(RebuildPool.delay("A", "rise", s, l), rel=1e-9)
                assert new["fall_transition"][i][j] == near(RebuildPool.transition("A", s, l), rel=1e-9)
    assert json.loads(sweep_file(build).read_text()) == json.loads(json.dumps(result))


def test_arcs_mode_needs_the_previous_sweep(tmp_path):
    setting = arcs_setting()
    cell = arcs_cell(setting)
    with pytest.raises(WardError, match=f"{IDEAL}.json is missing"):
        sweep.sweep_cells([cell], setting, RebuildPool(cell), tmp_path / "build", only_pins={"A"})


@pytest.mark.parametrize("pins", [{"C"}, {"A", "C"}], ids=["C", "A,C"])
def test_arcs_mode_names_a_pin_with_no_arc(first_sweep, tmp_path, pins):
    build = copied_build(first_sweep, tmp_path)
    before = sweep_file(build).read_text()
    setting = arcs_setting()
    cell = arcs_cell(setting)
    pool = RebuildPool(cell)
    with pytest.raises(WardError, match=r"names C, the related_pin of no arc"):
        sweep.sweep_cells([cell], setting, pool, build, only_pins=pins)
    assert pool.runs == [] and sweep_file(build).read_text() == before


def test_arcs_mode_names_an_arc_missing_from_the_previous_sweep(first_sweep, tmp_path):
    build = copied_build(first_sweep, tmp_path)
    data = json.loads(sweep_file(build).read_text())
    data["arcs"] = [a for a in data["arcs"] if a["when"] != "!B"]
    sweep_file(build).write_text(json.dumps(data))
    setting = arcs_setting()
    cell = arcs_cell(setting)
    with pytest.raises(WardError, match="has no arc Y<-A when !B"):
        sweep.sweep_cells([cell], setting, RebuildPool(cell), build, only_pins={"A"})


def test_arcs_mode_rejects_a_truncated_previous_sweep(first_sweep, tmp_path):
    build = copied_build(first_sweep, tmp_path)
    text = sweep_file(build).read_text()
    sweep_file(build).write_text(text[: len(text) // 2])
    setting = arcs_setting()
    cell = arcs_cell(setting)
    with pytest.raises(WardError, match=f"{IDEAL}.json"):
        sweep.sweep_cells([cell], setting, RebuildPool(cell), build, only_pins={"A"})


@pytest.mark.parametrize("changed", [None, "netlist", "set", "discovery"])
def test_arcs_mode_refuses_a_previous_sweep_made_from_other_inputs(first_sweep, tmp_path, changed):
    build = copied_build(first_sweep, tmp_path)
    made_from = {"netlist": "1" * 64, "set": "2" * 64, "discovery": "3" * 64}
    sweep_file(build).write_text(json.dumps(json.loads(sweep_file(build).read_text()) | {"made_from": made_from}))
    setting = arcs_setting()
    cell = arcs_cell(setting)
    cell.made_from = made_from | ({changed: "4" * 64} if changed else {})
    if changed is None:
        result = sweep.sweep_cells([cell], setting, RebuildPool(cell), build, only_pins={"A"})[0]
        assert result["made_from"] == made_from
        return
    words = {"netlist": "netlist", "set": "set file", "discovery": "discovery record"}[changed]
    with pytest.raises(WardError, match=f"was made from another {words} than .*: rerun `ward-stack sweep --set "
                                        f"hold-signoff --cells {IDEAL}`") as error:
        sweep.sweep_cells([cell], setting, RebuildPool(cell), build, only_pins={"A"})
    print(f"\n{changed}: {error.value}")


@pytest.mark.parametrize("changed", [False, True])
def test_the_sweep_refuses_a_discovery_made_from_another_netlist(tmp_path, changed):
    netlist = tmp_path / "netlists" / "tt" / "sky130_fd_sc_hd__nand2_8.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(netlists.subckt_text(Kit().spice, "sky130_fd_sc_hd__nand2_8"))
    (tmp_path / "discover").mkdir()
    result = discover(read_subckt(netlist, "sky130_fd_sc_hd__nand2_8"))
    (tmp_path / "discover" / "sky130_fd_sc_hd__nand2_8.json").write_text(record_text(result))
    if changed:
        netlist.write_text(netlist.read_text() + "* one more line\n")
    setting, kit = sets.load_set("smoke"), Kit()
    if not changed:
        cell = cells.load_cell("sky130_fd_sc_hd__nand2_8", tmp_path, setting, kit, kit.header("tt"))
        assert cell.made_from["netlist"] == result["made_from"]["netlist"]
        assert set(cell.made_from) == {"netlist", "set", "discovery"}
        return
    with pytest.raises(WardError, match="was made from another netlist than .*: rerun `ward-stack discover "
                                        "sky130_fd_sc_hd__nand2_8 --json`"):
        cells.load_cell("sky130_fd_sc_hd__nand2_8", tmp_path, setting, kit, kit.header("tt"))


# ---------------------------------------------------------------- 5. pool_module.Pool: the set's limits at run time

def limited_pool(monkeypatch, tmp_path, limits):
    ran = []

    def stand_in(deck, folder, build, *rest):
        ran.append(deck.name)
        return {"p0_x": 1.0}
    monkeypatch.setattr(pool_module, "run_deck", stand_in)
    return pool_module.Pool(tmp_path / "build", 1, limits), ran


def sis(name, steps=200, part="sis"):
    return pool_module.Deck(name, f"* {name}\n", ["p0_x"], steps, part)


LIMIT = {"sis": {"decks": 1, "steps": 400}, "refinement": {"decks": 0, "steps": 0}}


def test_pool_runs_exactly_at_the_limits(monkeypatch, tmp_path):
    pool, ran = limited_pool(monkeypatch, tmp_path, LIMIT)
    assert pool.run([sis("sis/one", 400)], "sis") == [{"p0_x": 1.0}]
    assert ran == ["sis/one"] and pool.parts["sis"] == (1, 400)


@pytest.mark.parametrize("decks, says", [
    ([sis("sis/one"), sis("sis/two")], "2 decks"),          # one deck past the limit of 1 (steps at 400)
    ([sis("sis/one", 401)], "401 time steps"),               # one step past the limit of 400 (decks at 1)
])
def test_pool_fails_just_past_a_limit_and_runs_nothing(monkeypatch, tmp_path, decks, says):
    pool, ran = limited_pool(monkeypatch, tmp_path, LIMIT)
    with pytest.raises(WardError) as error:
        pool.run(decks, "sis")
    message = str(error.value)
    assert message.startswith("part sis ") and says in message and "1 and 400" in message
    assert ran == [] and pool.decks == 0 and pool.parts == {}


def test_pool_holds_the_running_totals(monkeypatch, tmp_path):
    pool, ran = limited_pool(monkeypatch, tmp_path, LIMIT)
    pool.run([sis("sis/one")], "sis")
    with pytest.raises(WardError, match="part sis would run 2 decks and 400 time steps"):
        pool.run([sis("sis/two")], "sis")
    assert ran == ["sis/one"] and pool.parts["sis"] == (1, 200)


def test_pool_names_the_part_over_its_limit_among_others(monkeypatch, tmp_path):
    pool, ran = limited_pool(monkeypatch, tmp_path, LIMIT)
    with pytest.raises(WardError) as error:
        pool.run([sis("sis/one"), sis("refine-r1/one", 200, "refinement")], "refine-r1")
    assert str(error.value).startswith("part refinement ") and ran == []


def test_pool_starts_no_deck_after_a_failure(monkeypatch, tmp_path):
    started = []

    def stand_in(deck, folder, build, *rest):
        started.append(deck.name)
        if deck.name == "sis/0":
            raise WardError("deck sis/0 failed")
        return {"p0_x": 1.0}
    monkeypatch.setattr(pool_module, "run_deck", stand_in)
    pool = pool_module.Pool(tmp_path / "build", 1)
    with pytest.raises(WardError, match="deck sis/0 failed"):
        pool.run([sis(f"sis/{k}") for k in range(6)], "sis")

    # The one worker may take the next deck before the failure is seen, never more.
    assert started[0] == "sis/0" and len(started) <= 2, started


# ---------------------------------------------------------------- 6. the command line on a WardError

def test_cli_discover_with_no_netlist(tmp_path, capsys):
    code, out, err = cli(capsys, tmp_path / "build", "discover", INV)
    assert code == 2 and out == ""
    assert err.startswith("ward-stack discover: error: netlist ") and f"{INV}.spice is missing" in err
    assert "Traceback" not in err


def test_cli_report_of_an_unknown_kind(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = cli(capsys, tmp_path / "build", "report", "nonsense", "--set", "smoke", "--cells", NAND)
    assert code == 2 and out == ""
    assert err.startswith("ward-stack report: error: ") and "nonsense" in err
    assert not (tmp_path / "reports").exists()


def test_the_sweep_records_the_source_state_it_started_from(tmp_path, monkeypatch):
    state = {"now": "1111111 as started"}
    monkeypatch.setattr(sweep, "source_state", lambda: state["now"])
    setting = arcs_setting()
    pool = ClosedFormPool(arcs_cell(setting))
    simulate = pool.run

    # commit once the first decks have run
    def run_then_commit(decks, title):
        values = simulate(decks, title)
        state["now"] = "2222222 committed during the sweep"
        return values

    pool.run = run_then_commit
    result = sweep.sweep_cells([arcs_cell(setting)], setting, pool, tmp_path / "build", mis=False)[0]
    assert result["commit"] == "1111111 as started"


def test_a_sweep_without_the_mis_parts_writes_no_mis_section(first_sweep):
    _, result = first_sweep
    assert "mis" not in result and json.loads(sweep_file(first_sweep[0]).read_text()).keys() == result.keys()


def test_arcs_mode_keeps_the_previous_mis_section(first_sweep, tmp_path):
    build = copied_build(first_sweep, tmp_path)
    path = sweep_file(build)
    previous = json.loads(path.read_text())
    section = {"slews": [1e-11, 1.5e-9], "loads": [5e-16, 1e-13], "unseen": [], "groups": [{"pin": "Y", "edge": "rise"}]}
    path.write_text(json.dumps(previous | {"mis": section}))
    setting = arcs_setting()
    result = sweep.sweep_cells([arcs_cell(setting)], setting, RebuildPool(arcs_cell(setting)), build, only_pins={"A"})[0]
    assert result["mis"] == section and json.loads(path.read_text())["mis"] == section
