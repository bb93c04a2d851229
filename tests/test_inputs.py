"""Bad inputs of the command line, the sweep and its runner."""

import errno
import fcntl
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from ward_stack import netlists, sets, spice, sweep
from ward_stack import pool as pool_module
from ward_stack.cells import read_cells
from ward_stack.cli import main
from ward_stack.decks import Deck
from ward_stack.errors import WardError
from ward_stack.provenance import digest

from test_liberty import CELL as NAND
from test_liberty import lib_build
from test_stages import fake_pdk
from test_sweep import ARC_A, ARC_B, HEADER, ClosedFormPool, ideal_cell
from test_sweep import rc_deck as sweep_rc_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CI_SET = (ROOT / "sets" / "hold-signoff.toml").read_text()
INV = "sky130_fd_sc_hd__inv_1"
STANDIN_VERSION = "ngspice-45 : stand-in of tests/test_inputs.py"


def cli(capsys, build, *args):
    """(exit status, stdout, stderr) of `ward-stack --build BUILD ARGS`, in this process."""
    code = main(["--build", str(build)] + [str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def error_line(stage, err):
    """The one line of a failed stage on stderr. A progress bar may be drawn and erased before it with carriage
    returns and no line feed, which a terminal shows as nothing."""
    assert err.count("\n") == 1 and err.endswith("\n"), err
    line = err[:-1].split("\r")[-1]
    assert line.startswith(f"ward-stack {stage}: error: "), err
    return line


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*")) if Path(folder).exists() else []


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build folder with the kit netlist and the discovery of inv_1, made once."""
    build = tmp_path_factory.mktemp("inputs") / "build"
    assert main(["--build", str(build), "netlists", "--cells", INV, "--parasitics", "plain"]) == 0
    assert main(["--build", str(build), "discover", INV, "--json"]) == 0
    return build


@pytest.fixture
def build(built, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(built, copy)
    return copy


def no_run_deck(*args, **kwargs):
    raise AssertionError("a deck was run (or looked up in the cache) after a bad input")


# ---------------------------------------------------------------- cell lists, in every stage

STAGES = {"netlists": ["netlists", "--parasitics", "plain"],
          "sweep": ["sweep", "--set", "smoke", "--plan"],
          "lib": ["lib", "--set", "smoke"],
          "report": ["report", "extraction", "--set", "smoke"]}


def cell_list(case, tmp_path):
    """(--cells text, what the message must contain) of each bad cell list."""
    if case == "twice":
        path = str(CASES / "inputs_cells_twice.txt")
        return path, f"cell list {path} names {INV} twice"
    if case == "empty":
        path = str(CASES / "inputs_cells_empty.txt")
        return path, f"cell list {path} names no cell"
    if case == "missing":
        path = str(tmp_path / "nokit.txt")
        return path, f"cell list {path} is missing"
    return "", "cell list '' names no cell"


@pytest.mark.parametrize("case", ["twice", "empty", "missing", "blank"])
@pytest.mark.parametrize("stage", sorted(STAGES))
def test_a_bad_cell_list_fails_in_every_stage(tmp_path, capsys, monkeypatch, stage, case):
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    text, says = cell_list(case, tmp_path)
    code, out, err = cli(capsys, build, *STAGES[stage], "--cells", text)
    assert (code, out) == (2, "")
    assert says in error_line(stage, err)
    assert files_under(tmp_path) == []


def test_a_cell_list_that_is_a_folder(tmp_path, capsys):
    code, _, err = cli(capsys, tmp_path / "build", "netlists", "--cells", str(tmp_path))
    assert code == 2 and f"cell list {tmp_path} is not a file" in error_line("netlists", err)


def test_a_cell_list_with_a_byte_order_mark_reads_the_same_names(tmp_path):
    for text in (f"{INV}\nsky130_fd_sc_hd__buf_1  # a buffer\n", f"# the first line a comment\n{INV}\n"):
        (tmp_path / "plain.txt").write_text(text, encoding="utf-8")
        (tmp_path / "marked.txt").write_text(text, encoding="utf-8-sig")
        assert (tmp_path / "marked.txt").read_bytes()[:3] == b"\xef\xbb\xbf"
        names = read_cells(str(tmp_path / "marked.txt"))
        print(f"with a byte order mark: {names}")
        assert names == read_cells(str(tmp_path / "plain.txt")) and names[0] == INV


def test_a_cell_list_with_a_byte_order_mark_serves_netlists_and_discover(tmp_path, capsys):
    listed = tmp_path / "marked.txt"
    listed.write_text(f"{INV}\n", encoding="utf-8-sig")
    build = tmp_path / "build"
    for stage in (["netlists", "--parasitics", "plain"], ["discover", "--json"]):
        code, out, err = cli(capsys, build, *stage, "--cells", listed)
        print(f"{stage[0]} --cells {listed.name}: exit {code} {err.strip()}")
        assert (code, err) == (0, "")
    assert files_under(build / "discover") == [f"{INV}.json"]
    assert json.loads((build / "discover" / f"{INV}.json").read_text())["cell"] == INV


# ---------------------------------------------------------------- discovery records

def garbled(case, good: bytes) -> bytes:
    """A discovery record cut short, emptied or saved in another encoding, or with one part garbled and its
    digests kept."""
    if case == "truncated":
        return good[: len(good) // 2]
    if case == "empty":
        return b"{}"
    if case == "not UTF-8":
        return good.replace(b'"cell"', b'"c\xe9ll"', 1)
    record = json.loads(good)
    if case == "an arc {}":
        record["arcs"] = [{}] + record["arcs"]
    elif case == "an arc without timing_sense":
        record["arcs"] = [{key: value for key, value in arc.items() if key != "timing_sense"} for arc in record["arcs"]]
    elif case == "outputs null":
        record["outputs"] = None
    elif case == "bodies a list":
        record["bodies"] = list(record["bodies"])
    elif case == "supply {}":
        record["supply"] = {}
    elif case == "no inputs":
        record["inputs"] = []
    else:
        raise AssertionError(case)
    return json.dumps(record).encode()


WHOLE = ["truncated", "empty", "not UTF-8"]
PARTS = ["an arc {}", "an arc without timing_sense", "outputs null", "bodies a list"]


@pytest.mark.parametrize("case", WHOLE + PARTS)
def test_a_garbled_discovery_record_fails_the_sweep(build, capsys, monkeypatch, case):
    monkeypatch.setattr(pool_module, "run_deck", no_run_deck)
    path = build / "discover" / f"{INV}.json"
    path.write_bytes(garbled(case, path.read_bytes()))
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1")
    line = error_line("sweep", err)
    print(f"{case}: {line}")
    assert (code, out) == (2, "")
    assert f"{path}" in line and f"`ward-stack discover {INV} --json`" in line
    assert files_under(build / "sweep") == []


@pytest.mark.parametrize("case", WHOLE + PARTS + ["supply {}", "no inputs"])
@pytest.mark.parametrize("sweep_result", ["made from it", "missing"])
def test_a_garbled_discovery_record_fails_lib(tmp_path, capsys, case, sweep_result):
    args = lib_build(tmp_path / "build")
    build = Path(args.build)
    path = build / "discover" / f"{NAND}.json"
    path.write_bytes(garbled(case, path.read_bytes()))

    # make the sweep from the garbled record, so that only the record is at fault
    sweep_path = build / "sweep" / "smoke" / f"{NAND}.json"
    if sweep_result == "missing":
        sweep_path.unlink()
    else:
        result = json.loads(sweep_path.read_text())
        result["made_from"]["discovery"] = digest(path.read_bytes())
        sweep_path.write_text(json.dumps(result))
    code, out, err = cli(capsys, build, "lib", "--set", "smoke", "--cells", NAND)
    line = error_line("lib", err)
    print(f"{case}, sweep {sweep_result}: {line}")
    assert (code, out) == (2, "")
    assert f"{path}" in line and f"`ward-stack discover {NAND} --json`" in line
    assert not (build / "lib").exists()


# ---------------------------------------------------------------- the previous sweep of --arcs

def previous_sweep(build, case):
    """The path and bytes of a previous sweep result of inv_1 made from the build's netlist, discovery record and
    the smoke set, whole or garbled."""
    made_from = {"netlist": digest((build / "netlists" / "tt" / f"{INV}.spice").read_bytes()),
                 "set": sets.load_set("smoke")["digest"],
                 "discovery": digest((build / "discover" / f"{INV}.json").read_bytes())}
    axis = [10e-12, 100e-12, 1.5e-9]
    table = [[1e-10] * 3] * 3
    arc = {"pin": "Y", "related_pin": "A", "when": "", "timing_sense": "negative_unate", "slews": axis,
           "loads": [0.5e-15, 5e-15, 50e-15], "cell_rise": table, "cell_fall": table, "rise_transition": table,
           "fall_transition": table, "rise_energy": table, "fall_energy": table, "rise_capacitance": 2e-15,
           "fall_capacitance": 2e-15, "decks": ["sis/0"], "refine_misses": [], "refine_unchecked": []}
    whole = {"cell": INV, "set": "smoke", "max_load": {"Y": 50e-15}, "arcs": [arc], "mis": {"groups": []},
             "leakage": [{"when": "!A", "state": {"A": 0}, "power": 1e-11}], "made_from": made_from}
    garbles = {"empty": {}, "list": [], "only its digests": {"made_from": made_from},
               "an arc without slews": whole | {"arcs": [{key: value for key, value in arc.items() if key != "slews"}]},
               "slews not ascending": whole | {"arcs": [arc | {"slews": axis[::-1]}]},
               "max_load of no pin Y": whole | {"max_load": {"X": 50e-15}}, "MIS section a list": whole | {"mis": []}}
    if case == "not UTF-8":
        data = json.dumps(whole).encode().replace(b'"cell"', b'"c\xe9ll"', 1)
    else:
        data = json.dumps(garbles[case]).encode()
    path = build / "sweep" / "smoke" / f"{INV}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return path, data


@pytest.mark.parametrize("case", ["empty", "list", "not UTF-8", "only its digests", "an arc without slews",
                                  "slews not ascending", "max_load of no pin Y", "MIS section a list"])
def test_arcs_mode_over_a_garbled_previous_sweep_fails_and_keeps_it(build, capsys, monkeypatch, case):
    monkeypatch.setattr(pool_module, "run_deck", no_run_deck)
    path, before = previous_sweep(build, case)
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1", "--arcs", "A")
    line = error_line("sweep", err)
    print(f"{case}: {line}")
    assert (code, out) == (2, "")
    assert f"{path}" in line and f"`ward-stack sweep --set smoke --cells {INV}`" in line
    assert path.read_bytes() == before and files_under(path.parent) == [path.name]


# ---------------------------------------------------------------- pending lists

def pending_list(tmp_path, case):
    if case == "folder":
        return tmp_path
    path = tmp_path / "pending.png"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\x00\x00\x00\x01\xff\xfe")
    return path


PENDING_SAYS = {"folder": "pending list {path} is not a file but a folder",
                "binary": "pending list {path} is not text"}


@pytest.mark.parametrize("case", sorted(PENDING_SAYS))
def test_a_pending_list_that_is_no_text_file_fails_the_confirmation(build, capsys, monkeypatch, case):
    monkeypatch.setattr(pool_module, "run_deck", no_run_deck)
    path = pending_list(build.parent, case)
    code, out, err = cli(capsys, build, "discover", INV, "--confirm", "--set", "smoke", "--jobs", "1", "--pending", path)
    line = error_line("discover", err)
    print(f"{case}: {line}")
    assert code == 2 and PENDING_SAYS[case].format(path=path) in line
    assert not (build / "confirm").exists()


@pytest.mark.parametrize("case", sorted(PENDING_SAYS))
def test_a_pending_list_that_is_no_text_file_fails_the_fit(build, capsys, case):
    path = pending_list(build.parent, case)
    code, out, err = cli(capsys, build, "fit", "--set", "smoke", "--cells", INV, "--pending", path)
    line = error_line("fit", err)
    print(f"{case}: {line}")
    assert (code, out) == (2, "") and PENDING_SAYS[case].format(path=path) in line
    assert not (build / "fit").exists()


# ---------------------------------------------------------------- cache entries and ngspice logs

def rc_deck():
    return sweep_rc_deck("inputs-test/rc")


def cached_rc_deck(tmp_path, monkeypatch, value):
    """(build, deck, cache entry) of the rc deck with p1_v cached as value, and ngspice barred from running."""
    build, deck = tmp_path / "build", rc_deck()
    path = build / "cache" / f"{spice.deck_key(deck.text)}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"key": spice.deck_key(deck.text), "deck": deck.name,
                                "values": {"p0_d": 6.9e-10, "p1_v": value}}))
    monkeypatch.setattr(spice.subprocess, "run", no_ngspice(spice.subprocess.run))
    return build, deck, path


BAD_VALUES = [None, "6.9e-10", float("nan"), float("inf"), True, [6.9e-10], 10 ** 400]
BAD_IDS = ["null", "string", "nan", "infinity", "true", "list", "huge"]


@pytest.mark.parametrize("value", BAD_VALUES, ids=BAD_IDS)
def test_a_cache_value_that_is_no_finite_number_fails(tmp_path, monkeypatch, value):
    build, deck, path = cached_rc_deck(tmp_path, monkeypatch, value)
    with pytest.raises(WardError) as error:
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    message = str(error.value)
    assert f"cache entry {path} for deck {deck.name}: p1_v is " in message and "not a finite number" in message


@pytest.mark.parametrize("value", [0, -1.5e-12, 6.9e-10])
def test_a_cache_value_that_is_a_finite_number_is_read(tmp_path, monkeypatch, value):
    build, deck, _ = cached_rc_deck(tmp_path, monkeypatch, value)
    assert spice.run_deck(deck, tmp_path / "runs" / "w0", build)["p1_v"] == value


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """The stand-in ngspice first on PATH, its marks folder, and the end of every stand-in it started."""
    folder = tmp_path / "standin"
    folder.mkdir()
    shutil.copy(CASES / "inputs_ngspice.sh", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    marks = tmp_path / "marks"
    marks.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("INPUTS_MARKS", str(marks))
    spice.ngspice_version.cache_clear()
    yield marks
    spice.ngspice_version.cache_clear()
    for mark in marks.iterdir():
        if running(int(mark.name)):
            os.kill(int(mark.name), signal.SIGKILL)


def running(pid):
    """Whether the process runs: a zombie that waits to be reaped does not."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


@pytest.mark.parametrize("printed", ["1e999", "-1e999"])
def test_a_log_value_that_is_no_finite_number_fails(tmp_path, monkeypatch, standin, printed):
    build, deck = tmp_path / "build", rc_deck()
    monkeypatch.setenv("INPUTS_PRINT", f"p0_d = 6.9e-10\np1_v = {printed}")
    with pytest.raises(WardError) as error:
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    message = str(error.value)
    assert f"deck {deck.name} failed" in message and "p1_v" in message and "not a finite number" in message
    assert files_under(build / "cache") == []


def test_an_operating_point_that_fell_back_to_a_transient_op_fails(tmp_path, monkeypatch, standin):
    build, deck = tmp_path / "build", rc_deck()
    deck.points = ["state A=0", "state A=1"]
    fallback = ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully")
    monkeypatch.setenv("INPUTS_PRINT", f"p0_d = 6.9e-10\n{fallback}\np1_v = 1.2e-9")
    with pytest.raises(WardError) as error:
        spice.run_deck(deck, tmp_path / "runs" / "w0", build)
    message = str(error.value)
    assert f"deck {deck.name} failed" in message and "point 1 (state A=1) did not converge" in message
    assert files_under(build / "cache") == []


def test_an_operating_point_that_converged_passes(tmp_path, monkeypatch, standin):
    build, deck = tmp_path / "build", rc_deck()
    monkeypatch.setenv("INPUTS_PRINT", "Note: Starting dynamic gmin stepping\np0_d = 6.9e-10\np1_v = 1.2e-9")
    assert spice.run_deck(deck, tmp_path / "runs" / "w0", build) == {"p0_d": 6.9e-10, "p1_v": 1.2e-9}


def no_ngspice(run):
    """subprocess.run that fails the test where it would start ngspice, and runs anything else (git)."""
    def guarded(command, *args, **kwargs):
        if "ngspice" in command:
            pytest.fail("ngspice started over a cache entry")
        return run(command, *args, **kwargs)
    return guarded


class Recorded(Exception):
    pass


@pytest.mark.parametrize("value", BAD_VALUES[:3], ids=BAD_IDS[:3])
def test_a_sweep_over_a_bad_cache_entry_fails_and_writes_nothing(build, capsys, monkeypatch, value):
    monkeypatch.setattr(spice, "ngspice_version", lambda: STANDIN_VERSION)
    monkeypatch.setattr(sweep, "ngspice_version", lambda: STANDIN_VERSION)

    # record the decks of the first round
    first = []

    def record(pool, decks, title):
        first.extend(decks)
        raise Recorded
    with monkeypatch.context() as inside:
        inside.setattr(pool_module.Pool, "run", record)
        with pytest.raises(Recorded):
            main(["--build", str(build), "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1"])
    assert sorted(deck.part for deck in first) == ["leakage", "max_load"]

    # answer them from the cache, each with one bad value
    bad = {}
    (build / "cache").mkdir(exist_ok=True)
    for deck in first:
        path = build / "cache" / f"{spice.deck_key(deck.text)}.json"
        values = {name: 1e-9 for name in deck.expected} | {deck.expected[0]: value}
        path.write_text(json.dumps({"key": spice.deck_key(deck.text), "deck": deck.name, "values": values}))
        bad[deck.name] = (path, deck.expected[0])
    monkeypatch.setattr(pool_module, "run_deck", spice.run_deck)
    monkeypatch.setattr(spice.subprocess, "run", no_ngspice(spice.subprocess.run))
    capsys.readouterr()
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1")
    line = error_line("sweep", err)
    assert code == 2
    assert any(f"cache entry {path} for deck {name}: {measure} is " in line for name, (path, measure) in bad.items()), line
    assert not (build / "sweep" / "smoke").exists() or files_under(build / "sweep" / "smoke") == []


# ---------------------------------------------------------------- set files

def set_text(table, key, value, text=CI_SET):
    """The CI set with `key = value` in [table]: the key's line replaced, or added below the table's header."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.split("#")[0].strip() == f"[{table}]")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("[")), len(lines))
    for k in range(start + 1, end):
        if lines[k].split("=")[0].strip() == key:
            lines[k] = f"{key} = {value}"
            break
    else:
        lines.insert(start + 1, f"{key} = {value}")
    return "\n".join(lines) + "\n"


def write_set(tmp_path, text, name="nokit-set.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


BAD_SETS = [
    ("deck", "steps", "0"), ("deck", "steps", '"200"'), ("deck", "steps", "-200"), ("deck", "steps", "200.0"),
    ("deck", "steps", "true"),
    ("deck", "reltol", "-1e-3"), ("deck", "reltol", "0"), ("deck", "reltol", '"1e-3"'), ("deck", "reltol", "nan"),
    ("deck", "reltol", "inf"), ("deck", "trtol", "0.0"), ("deck", "trtol", "-0.15"),
    ("deck", "t1", "0"), ("deck", "t1", "-100e-12"), ("deck", "settle_fixed", "0"),
    ("deck", "settle_transitions", "0"), ("deck", "settle_transitions", "2.5"),
    ("sis", "slew_points", "1"), ("sis", "slew_points", "7.0"), ("sis", "load_points", "1"),
    ("sis", "slew_min", "0"), ("sis", "load_min", "-0.5e-15"), ("sis", "arcs", "0"), ("sis", "arcs", '"all"'),
    ("max_load", "slew", "0"), ("max_load", "probe_loads", "[10e-15]"), ("max_load", "probe_loads", "[]"),
    ("max_load", "probe_loads", "[40e-15, 10e-15]"), ("max_load", "probe_loads", "[10e-15, 10e-15]"),
    ("max_load", "probe_loads", "[-10e-15, 40e-15]"), ("max_load", "probe_loads", "10e-15"),
    ("max_load", "probe_loads", '["10e-15", 40e-15]'), ("max_load", "probe_settle", "0"),
    ("max_load", "tolerance", "0"), ("max_load", "tolerance", "1"), ("max_load", "tolerance", "1.0"),
    ("max_load", "tolerance", "-0.01"), ("max_load", "rounds", "0"), ("max_load", "rounds", "-1"),
    ("refine", "rel", "0"), ("refine", "rel", "-0.025"), ("refine", "abs", "0"), ("refine", "rounds", "-1"),
    ("refine", "rounds", "1.5"), ("refine", "new_per_axis", "0"),
    ("mis_refine", "r", "0"), ("mis_refine", "r", "-0.015"), ("mis_refine", "r", '"0.015"'), ("mis_refine", "rel", "1"),
    ("mis_refine", "rel", "0"), ("mis_refine", "abs", "0"), ("mis_refine", "abs", "nan"), ("mis_refine", "rounds", "-1"),
    ("mis_refine", "rounds", "2.0"), ("mis_refine", "new_per_axis", "0"), ("mis_refine", "new_per_axis", "true"),
    ("limits.mis_refine", "decks", "-1"),
    ("limits.sis", "steps", "-1"), ("limits.sis", "steps", "1e6"),
    ("deck", "per_deck", "0"), ("deck", "per_deck", "1"), ("deck", "per_deck", "60.5"), ("deck", "per_deck", "60.0"), ("deck", "per_deck", '"60"'),
    ("deck", "per_deck", "-60"), ("deck", "per_deck", "true"), ("deck", "per_deck", "[60]"),
]


@pytest.mark.parametrize("table, key, value", BAD_SETS)
def test_load_set_rejects_a_bad_value(tmp_path, table, key, value):
    path = write_set(tmp_path, set_text(table, key, value))
    with pytest.raises(WardError) as error:
        sets.load_set(str(path))
    message = str(error.value)
    assert message.startswith(f"sweep set {path}: [{table}] {key} = "), message


GOOD_SETS = [
    ("deck", "steps", "1"), ("deck", "settle_transitions", "1"), ("deck", "reltol", "1"), ("deck", "t1", "1e-15"),
    ("sis", "slew_points", "2"), ("sis", "load_points", "2"), ("sis", "arcs", "1"),
    ("max_load", "tolerance", "0.999"), ("max_load", "tolerance", "1e-6"), ("max_load", "rounds", "1"),
    ("max_load", "probe_loads", "[1e-15, 1.001e-15]"), ("max_load", "probe_loads", "[1e-15, 2e-15, 3e-15]"),
    ("refine", "rounds", "0"), ("refine", "new_per_axis", "1"), ("limits.sis", "steps", "0"), ("deck", "per_deck", "2"),
]


@pytest.mark.parametrize("table, key, value", GOOD_SETS)
def test_load_set_takes_a_value_at_its_bound(tmp_path, table, key, value):
    setting = sets.load_set(str(write_set(tmp_path, set_text(table, key, value))))
    holder = setting
    for name in table.split("."):
        holder = holder[name]
    assert holder[key] == json.loads(value)


@pytest.mark.parametrize("text, says", [
    (set_text("deck", "stpes", "200"), "[deck] stpes is not a key of the table"),
    (set_text("limits.sis", "hours", "1"), "[limits.sis] hours is not a key of the table"),
    (CI_SET + "\n[sweeps]\nsteps = 200\n", "[sweeps] is not a table of a sweep set"),
    (CI_SET + "\n[limits.nokit]\ndecks = 0\nsteps = 0\n", "[limits.nokit] is not a part of the sweep"),
    ("steps = 200\n" + CI_SET, "steps is not a table of a sweep set"),
    (CI_SET.replace("[refine]", "[refine.more]"), "[refine] rel is missing"),
])
def test_load_set_rejects_an_unknown_key_or_table(tmp_path, text, says):
    path = write_set(tmp_path, text)
    with pytest.raises(WardError) as error:
        sets.load_set(str(path))
    assert str(error.value).startswith(f"sweep set {path}: ") and says in str(error.value), str(error.value)


def test_the_shipped_sets_load():
    for name in ("hold-signoff", "smoke"):
        setting = sets.load_set(name)
        assert setting["name"] == name and setting["file"] == str(ROOT / "sets" / f"{name}.toml")
    assert sets.load_set(str(ROOT / "sets" / "smoke.toml"))["sis"]["arcs"] == 2


@pytest.mark.parametrize("table, key, value", [
    ("deck", "steps", "0"), ("deck", "steps", '"200"'), ("deck", "steps", "-200"), ("deck", "reltol", "-1e-3")])
def test_the_plan_of_a_bad_set_fails(build, tmp_path, capsys, table, key, value):
    path = write_set(tmp_path, set_text(table, key, value))
    code, out, err = cli(capsys, build, "sweep", "--set", path, "--cells", INV, "--plan")
    assert (code, out) == (2, "")
    shown = json.dumps(tomllib.loads(f"{key} = {value}")[key])
    assert f"sweep set {path}: [{table}] {key} = {shown} " in error_line("sweep", err)


def test_the_limit_message_names_the_set_file_that_was_read(tmp_path):
    assert CI_SET.count("[limits.sis]\ndecks = 59\n") == 1
    path = write_set(tmp_path, CI_SET.replace("[limits.sis]\ndecks = 59\n", "[limits.sis]\ndecks = 1\n"))
    setting = sets.load_set(str(path))
    with pytest.raises(WardError) as error:
        sweep.check_plan({part: (2, 0) if part == "sis" else (0, 0) for part in sets.PARTS}, setting)
    assert f"({path} [limits.sis])" in str(error.value)


# ---------------------------------------------------------------- --jobs

@pytest.mark.parametrize("jobs", ["-1", "x", "1.5", ""])
def test_jobs_must_be_a_whole_number(build, capsys, monkeypatch, jobs):
    monkeypatch.setattr(pool_module, "run_deck", no_run_deck)
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", jobs)
    assert (code, out) == (2, "")
    assert f"--jobs {jobs!r} is not" in error_line("sweep", err)
    assert files_under(build / "sweep") == [] and not (build / "runs").exists()


def test_jobs_zero_is_the_core_count(tmp_path):
    assert pool_module.Pool(tmp_path / "build", 0).jobs == len(os.sched_getaffinity(0))
    assert pool_module.Pool(tmp_path / "build", 3).jobs == 3
    with pytest.raises(WardError, match="--jobs -1 "):
        pool_module.Pool(tmp_path / "build", -1)


# ---------------------------------------------------------------- file-system errors

@pytest.mark.parametrize("where, says", [("file", "is a file, not a folder"), ("below", "cannot be made")])
def test_a_cache_that_is_no_folder_fails_before_any_run(build, tmp_path, capsys, monkeypatch, where, says):
    monkeypatch.setattr(pool_module, "run_deck", no_run_deck)
    plain = tmp_path / "cachefile"
    plain.write_text("")
    cache = plain if where == "file" else plain / "cache"
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1", "--cache", cache)
    assert (code, out) == (2, "")
    assert f"cache folder {cache} {says}" in error_line("sweep", err)
    assert files_under(build / "sweep") == []


FOLDERS = {".": "build folder {build}", "runs/w0": "run folder {build}/runs/w0",
           "cache": "cache folder {build}/cache", "sweep/smoke": "sweep folder {build}/sweep/smoke"}


def without_file_override(command):
    """The command as it runs for an ordinary user. Root writes into a folder of mode 555, so as root the command
    runs under setpriv without CAP_DAC_OVERRIDE and CAP_DAC_READ_SEARCH."""
    if os.geteuid() != 0:
        return command
    assert shutil.which("setpriv"), "setpriv (util-linux) is needed to test a read-only folder as root"
    return ["setpriv", "--bounding-set=-dac_override,-dac_read_search", *command]


@pytest.mark.parametrize("folder", sorted(FOLDERS))
def test_a_read_only_folder_fails_before_any_run(build, standin, folder):
    (build / folder).mkdir(parents=True, exist_ok=True)
    (build / folder).chmod(0o555)
    command = [sys.executable, "-m", "ward_stack", "--build", str(build), "sweep", "--set", "smoke", "--cells", INV,
               "--jobs", "1"]
    try:
        done = subprocess.run(without_file_override(command), capture_output=True, text=True, timeout=60,
                              env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), cwd=ROOT)
    finally:
        (build / folder).chmod(0o755)
    assert (done.returncode, done.stdout) == (2, ""), done.stderr
    assert FOLDERS[folder].format(build=build) + " is not writable" in error_line("sweep", done.stderr)
    assert list(standin.iterdir()) == [], "ngspice ran after a bad input"


@pytest.mark.parametrize("folder", sorted(FOLDERS))
def test_a_folder_that_refuses_writes_fails_before_any_run(build, capsys, monkeypatch, folder):
    """The check of the test above with the refusal made by a stand-in, so that it runs as root too."""
    refused = (build / folder).resolve()
    real = pool_module.tempfile.mkstemp

    def mkstemp(*args, dir=None, **kwargs):
        if dir is not None and Path(dir).resolve() == refused:
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(Path(dir) / "probe"))
        return real(*args, dir=dir, **kwargs)

    def write_refused(deck, folder_, build_, *rest):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(refused / "deck"))
    monkeypatch.setattr(pool_module.tempfile, "mkstemp", mkstemp)
    monkeypatch.setattr(pool_module, "run_deck", write_refused)
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1")
    assert (code, out) == (2, "")
    assert FOLDERS[folder].format(build=build) + " is not writable: Permission denied" in error_line("sweep", err)


def full_disk(monkeypatch, under):
    """Path.write_text under `under` writes half of its text and then fails as on a full disk."""
    real = Path.write_text

    def write_text(self, text, *args, **kwargs):
        if Path(under) in self.parents:
            real(self, text[: len(text) // 2], *args, **kwargs)
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(self))
        return real(self, text, *args, **kwargs)
    monkeypatch.setattr(Path, "write_text", write_text)


def test_a_full_disk_fails_the_netlists_stage_and_keeps_the_old_copy(build, capsys, monkeypatch):
    target = build / "netlists" / "tt" / f"{INV}.spice"
    good = target.read_bytes()
    full_disk(monkeypatch, build / "netlists")
    code, out, err = cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")
    assert (code, out) == (2, "")
    assert f"cannot write {target}: No space left on device" in error_line("netlists", err)
    assert target.read_bytes() == good and os.listdir(target.parent) == [target.name]


def test_a_full_disk_fails_the_cache_entry_and_leaves_no_part(tmp_path, monkeypatch):
    build = tmp_path / "build"
    full_disk(monkeypatch, build / "cache")
    with pytest.raises(WardError) as error:
        spice.run_deck(rc_deck(), tmp_path / "runs" / "w0", build)
    assert f"cannot write {build / 'cache'}/" in str(error.value) and "No space left on device" in str(error.value)
    assert files_under(build / "cache") == []


def test_a_full_disk_fails_the_sweep_result_and_leaves_no_part(tmp_path, monkeypatch):
    setting = sets.load_set("hold-signoff")
    setting["refine"]["rounds"] = 0
    cell = ideal_cell(setting, (ARC_A, ARC_B), HEADER | {"slew_derate_from_library": 1.0})
    out = tmp_path / "build" / "sweep" / "hold-signoff"
    full_disk(monkeypatch, out)
    with pytest.raises(WardError) as error:
        sweep.sweep_cells([cell], setting, ClosedFormPool(cell), tmp_path / "build", mis=False)
    assert f"cannot write {out / cell.name}.json: No space left on device" in str(error.value)
    assert files_under(out) == []


def test_any_stage_reports_a_system_error_in_one_line(build, capsys):
    (build / "discover").rename(build / "moved")
    (build / "discover").write_text("a file where the discover folder belongs\n")
    code, out, err = cli(capsys, build, "discover", INV, "--json")
    assert code == 2
    assert f"{build / 'discover'}: File exists" in error_line("discover", err)


# ---------------------------------------------------------------- ngspice never outlives its sweep

def start_sweep(build, *extra):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.Popen([sys.executable, "-m", "ward_stack", "--build", str(build), "sweep", "--set", "smoke",
                             "--cells", INV, "--jobs", "1", *extra], env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def wait_for(condition, seconds, what):
    end = time.monotonic() + seconds
    while not condition():
        if time.monotonic() > end:
            raise AssertionError(f"{what} within {seconds} s")
        time.sleep(0.05)


@pytest.fixture
def sweeps():
    """Sweeps started in other processes, ended by SIGKILL after the test where still running."""
    started = []
    yield started
    for process in started:
        if process.poll() is None:
            process.kill()
        process.communicate()


def test_a_killed_sweep_leaves_no_ngspice(build, standin, sweeps):
    sweeps.append(start_sweep(build))
    wait_for(lambda: any(standin.iterdir()), 8, "the stand-in ngspice did not start")
    pids = [int(mark.name) for mark in standin.iterdir()]
    assert all(running(pid) for pid in pids)
    sweeps[0].kill()
    sweeps[0].wait()
    wait_for(lambda: not any(running(pid) for pid in pids), 3, "a stand-in ngspice still ran 3 s after its sweep died")


def test_a_second_sweep_on_one_build_fails_at_once(build, standin, sweeps):
    sweeps.append(start_sweep(build))
    wait_for(lambda: any(standin.iterdir()), 8, "the stand-in ngspice did not start")
    second = start_sweep(build)
    sweeps.append(second)
    out, err = second.communicate(timeout=8)
    assert (second.returncode, out) == (2, "")
    line = error_line("sweep", err)
    assert f"build folder {build} is in use by another sweep (pid {sweeps[0].pid})" in line
    assert len(list(standin.iterdir())) == 1

    # the kernel drops the lock of a killed sweep
    sweeps[0].kill()
    sweeps[0].wait()
    with open(build / "sweep.lock") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_sweeps_on_two_builds_share_one_cache(build, tmp_path, standin, sweeps):
    other = tmp_path / "other"
    shutil.copytree(build, other)
    cache = tmp_path / "cache"
    sweeps += [start_sweep(build, "--cache", cache), start_sweep(other, "--cache", cache)]
    wait_for(lambda: len(list(standin.iterdir())) == 2, 8, "two stand-in ngspice runs did not start side by side")
    assert [process.poll() for process in sweeps] == [None, None]


def test_temporary_names_belong_to_one_process(build, tmp_path, capsys, monkeypatch):
    written = []
    real = Path.write_text

    def write_text(self, text, *args, **kwargs):
        written.append(self)
        return real(self, text, *args, **kwargs)
    monkeypatch.setattr(Path, "write_text", write_text)

    # netlists, spice (a cache entry) and sweep (a result)
    assert cli(capsys, build, "netlists", "--cells", INV, "--parasitics", "plain")[0] == 0
    spice.run_deck(rc_deck(), tmp_path / "runs" / "w0", tmp_path / "spice")
    setting = sets.load_set("hold-signoff")
    setting["refine"]["rounds"] = 0
    cell = ideal_cell(setting, (ARC_A,), HEADER | {"slew_derate_from_library": 1.0})
    sweep.sweep_cells([cell], setting, ClosedFormPool(cell), tmp_path / "sweep", mis=False)

    kept = {"netlists": build / "netlists" / "tt" / f"{INV}.spice", "spice": tmp_path / "spice" / "cache",
            "sweep": tmp_path / "sweep" / "sweep" / "hold-signoff" / f"{cell.name}.json"}
    for name, target in kept.items():
        folder = target if target.suffix == "" else target.parent
        ours = [path for path in written if path.parent == folder]
        assert ours, f"{name} wrote nothing in {folder}"
        for path in ours:
            assert re.search(rf"\.{os.getpid()}\.\d+\.tmp$", path.name), f"{name} wrote {path} in place"
    assert len(set(written)) == len(written)


# ---------------------------------------------------------------- the sweep's summary

def test_the_summary_counts_cached_decks_apart(build, capsys, monkeypatch):
    def stand_in(deck, folder, build_, from_cache=None, cache=None, usage=None, key_of=None):
        if deck.name.endswith("cached"):
            from_cache.append(deck.name)
        return {}

    def two_runs(cells, setting, pool, build_, only, mis):
        pool.run([Deck("sis/one", "", [], 200, "sis"), Deck("sis/cached", "", [], 300, "sis")], "sis")
        pool.run([Deck("maxload-r0/cached", "", [], 700, "max_load"), Deck("leakage/one", "", [], 0, "leakage")], "max load")
        return [{"cell": INV, "arcs": [], "max_load": {"Y": 1e-13}}]
    monkeypatch.setattr(pool_module, "run_deck", stand_in)
    monkeypatch.setattr(sweep, "sweep_cells", two_runs)
    monkeypatch.setattr(sweep, "ngspice_version", lambda: STANDIN_VERSION)
    code, out, err = cli(capsys, build, "sweep", "--set", "smoke", "--cells", INV, "--jobs", "1")
    assert code == 0, err
    assert ("  part sis: 2 decks, 500 time steps (1 deck run, 200 time steps simulated; 1 deck, 300 time steps "
            "from the cache)\n") in out
    assert ("  part max_load: 1 decks, 700 time steps (0 decks run, 0 time steps simulated; 1 deck, 700 time steps "
            "from the cache)\n") in out
    assert ("  part leakage: 1 decks, 0 time steps (1 deck run, 0 time steps simulated; 0 decks, 0 time steps "
            "from the cache)\n") in out
    assert ("sweep smoke: 2 decks run in ngspice with 200 time steps simulated, 2 decks with 1000 time steps "
            "answered from the cache") in out


# ---------------------------------------------------------------- a garbled kit .subckt

@pytest.mark.parametrize("case, line, says", [
    ("stages_kit_no_ends.spice", 3, f".subckt {INV} has no .ends"),
    ("stages_kit_ends_late.spice", 8, f".subckt inside .subckt {INV} (opened at line 4) before its .ends"),
])
def test_a_garbled_kit_subckt_is_named_at_the_kit_line(tmp_path, capsys, monkeypatch, case, line, says):
    pdk = fake_pdk(tmp_path, case)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    kit_file = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    code, out, err = cli(capsys, tmp_path / "build", "netlists", "--cells", INV, "--parasitics", "plain")
    assert (code, out) == (2, "")
    assert f"{kit_file}:{line}: {says}" in error_line("netlists", err)
    assert files_under(tmp_path / "build" / "netlists") in ([], ["tt"])


GARBLED_SIGNOFF = """#!/bin/sh
# stand-in for `signoff extract CONFIG CELL --to FOLDER --out OUT`: a netlist cut off before its .ends
printf '* extracted by a stand-in\\n.subckt %s A B Y VGND VNB VPB VPWR\\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\\n' "$3" > "$5/$3.spice"
"""


def test_a_garbled_extraction_is_named_where_it_stays(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "standin"
    folder.mkdir()
    (folder / "signoff").write_text(GARBLED_SIGNOFF)
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    build, cell = tmp_path / "build", "sky130_fd_sc_hd__nand2_8"
    code, out, err = cli(capsys, build, "netlists", "--cells", cell, "--parasitics", "rc",
                         "--config", ROOT / "signoff" / "ward-stack.toml")
    assert (code, out) == (2, "")
    line = error_line("netlists", err)
    named = Path(re.search(r"error: (\S+\.spice)", line).group(1))
    assert f".subckt {cell} (line 2) has no .ends" in line
    assert named.is_file() and named.read_text().startswith("* extracted by a stand-in")
    assert not (build / "netlists").exists()


def test_subckt_text_reads_the_kit_cell():
    text = netlists.subckt_text(ROOT / "tests" / "cases" / "stages_kit_ends_late.spice", "sky130_fd_sc_hd__inv_2")
    assert text.splitlines()[0].startswith(".subckt sky130_fd_sc_hd__inv_2 ") and text.splitlines()[-1] == ".ends"
