"""Tests of the bench cache."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ward_stack import spice
from ward_stack.cli import main
from ward_stack.decks import Deck
from ward_stack.errors import WardError
from ward_stack.kit import Kit, model_section
from ward_stack.cells import load_cell
from ward_stack.sets import SETS, load_set

from test_fit import CELL, sweep_result
from test_inputs import error_line

SOURCE = Path(__file__).resolve().parents[1] / "src"
PARAMS = ".param ward_probe=1\n"


# ---- the key ----

def model_tree(root: Path) -> tuple[Path, Path]:
    """(header, netlist) of a signoff-like run folder: the header includes a model file by a relative path, which
    includes another, and a .lib section of a file that names itself."""
    (root / "models").mkdir(parents=True)
    (root / "models" / "inner.spice").write_text(".param rvalue=1k\n")
    (root / "models" / "outer.spice").write_text("* outer model file\n.include \"inner.spice\"\n")
    (root / "models" / "corners.lib").write_text(".lib tt\n.lib 'corners.lib' base\n.endl tt\n"
                                                 ".lib base\n.param cvalue=1p\n.endl base\n")
    header = root / "header.spice"
    header.write_text("* tt\n.include models/outer.spice\n.lib \"models/corners.lib\" tt\n.temp 25\n")
    netlist = root / "cells.spice"
    netlist.write_text(".subckt rc in out\nr1 in out {rvalue}\nc1 out 0 {cvalue}\n.ends\n")
    return header, netlist


def deck_text(header: Path, netlist: Path) -> str:
    return (f'* bench cache test deck\n.include "{header}"\n.include "{netlist}"\nx1 in out rc\n'
            "vin in 0 pwl(0 0 1n 0 1.1n 1)\n.tran 10p 10n\n.end\n")


def test_equal_contents_at_two_paths_give_one_key(tmp_path):
    main, copy = model_tree(tmp_path / "main"), model_tree(tmp_path / "var" / "copy" / "run")
    print(f"\nsame deck on {main[0].parent} and on {copy[0].parent}")
    assert spice.content_key(deck_text(*main)) == spice.content_key(deck_text(*copy))

    # The sweep's key keeps the paths, so it tells the two apart.
    assert spice.deck_key(deck_text(*main)) != spice.deck_key(deck_text(*copy))


def test_a_quoted_path_and_a_bare_path_to_one_file_give_one_key(tmp_path):
    header, netlist = model_tree(tmp_path)
    quoted = deck_text(header, netlist)
    bare = quoted.replace(f'"{header}"', str(header))
    assert quoted != bare
    print(f"\ncheck: {quoted.splitlines()[1]!r} and {bare.splitlines()[1]!r}")
    assert spice.content_key(quoted) == spice.content_key(bare)


@pytest.mark.parametrize("name, old, new", [
    ("header.spice", ".temp 25", ".temp 26"),
    ("cells.spice", "c1 out 0", "c1 out 1"),
    ("models/outer.spice", "* outer", "* outes"),
    ("models/inner.spice", "rvalue=1k", "rvalue=2k"),
    ("models/corners.lib", "cvalue=1p", "cvalue=2p"),
])
def test_one_byte_of_an_included_file_changes_the_key(tmp_path, name, old, new):
    header, netlist = model_tree(tmp_path)
    text = deck_text(header, netlist)
    before = spice.content_key(text)
    path = tmp_path / name
    data = path.read_text()
    assert len(old) == len(new) and old in data
    path.write_text(data.replace(old, new))

    # Forget the files read, as the next bench process would: an edit within one clock tick keeps the stamp.
    spice._read.cache_clear()
    print(f"\n{name}: {old!r} becomes {new!r}")
    assert spice.content_key(text) != before


def test_the_key_keeps_a_section_name_and_the_deck_text(tmp_path):
    header, netlist = model_tree(tmp_path)
    text = deck_text(header, netlist)
    other_section = model_tree(tmp_path / "other")[0]
    other_section.write_text(other_section.read_text().replace("corners.lib\" tt", "corners.lib\" ff"))
    print("\ncheck: .lib section tt against ff, and .tran 10n against 20n")
    assert spice.content_key(text) != spice.content_key(deck_text(other_section, netlist))
    assert spice.content_key(text) != spice.content_key(text.replace(".tran 10p 10n", ".tran 10p 20n"))


def test_a_missing_nested_file_or_a_relative_deck_include_fails(tmp_path):
    header, netlist = model_tree(tmp_path)
    (tmp_path / "models" / "inner.spice").unlink()
    with pytest.raises(WardError, match=r"outer.spice line 2 includes .*inner.spice, which is missing") as caught:
        spice.content_key(deck_text(header, netlist))
    print(f"\n{caught.value}")
    with pytest.raises(WardError, match=r"includes 'header.spice' by a relative path"):
        spice.content_key('* title\n.include "header.spice"\n.end\n')


@pytest.mark.parametrize("garble", ["truncated", "not json", "another key", "a value not a number"])
def test_a_garbled_bench_cache_entry_is_an_error(tmp_path, monkeypatch, garble):
    header, netlist = model_tree(tmp_path)
    deck = Deck("bench-test/rc", deck_text(header, netlist), ["p0_d"], 1000, "mis_aligned")
    key = spice.content_key(deck.text)
    whole = json.dumps({"key": key, "deck": deck.name, "ngspice": spice.ngspice_version(), "values": {"p0_d": 1e-9}})
    path = tmp_path / "bench-cache" / f"{key}.json"
    path.parent.mkdir()
    path.write_text({"truncated": whole[: len(whole) // 2], "not json": "values",
                     "another key": whole.replace(key, "0" * 64),
                     "a value not a number": whole.replace("1e-09", '"1e-09"')}[garble])
    monkeypatch.setattr(spice.subprocess, "Popen", lambda *a, **k: pytest.fail("ngspice started over a cache entry"))
    with pytest.raises(WardError, match="garbled or truncated|not a finite number") as caught:
        spice.run_deck(deck, tmp_path / "runs" / "w0", tmp_path, cache=path.parent, key_of=spice.content_key)
    print(f"\n{garble}: {caught.value}")


# ---- the bench ----

def bench_set(root: Path) -> Path:
    """The smoke set as benchcase.toml, with the aligned part's steps raised for the 3x3 grid of test_fit's sweep
    result: 27 transients of 200 steps."""
    text = (SETS / "smoke.toml").read_text()
    limit = "[limits.mis_aligned]\ndecks = 2\nsteps = 2400\n"
    assert limit in text
    path = root / "benchcase.toml"
    path.write_text(text.replace(limit, "[limits.mis_aligned]\ndecks = 2\nsteps = 5400\n"))
    return path


def signoff_folder(folder: Path, netlist: Path) -> dict:
    """signoff's environment of a bench: a header that includes a small file by a relative path and the kit's tt
    section, a copy of the netlist, and the run folder."""
    folder.mkdir(parents=True)
    (folder / "params.spice").write_text(PARAMS)
    header = folder / "header.spice"
    header.write_text("* tt\n.include params.spice\n" + model_section(Kit().models, "tt") + "\n")
    shutil.copyfile(netlist, folder / "cells.spice")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder / "run")}


def bench_process(root: Path, environment: dict, cores: slice = slice(0, 2)) -> subprocess.Popen:
    """`ward-stack --build build bench rwc` in the project ROOT, as signoff runs it, in a process held to these of
    this process's cores."""
    Path(environment["SIGNOFF_DIR"]).mkdir(parents=True, exist_ok=True)
    start = (f"import os, sys; os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[{cores.start}:{cores.stop}]); "
             "from ward_stack.cli import main; sys.exit(main(sys.argv[1:]))")
    return subprocess.Popen([sys.executable, "-c", start, "--build", "build", "bench", "rwc", "--set", "benchcase.toml",
                             "--cells", CELL], cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            env=os.environ | environment | {"PYTHONPATH": str(SOURCE)})


def ended(process: subprocess.Popen) -> tuple[int, str, str]:
    """(exit status, stdout, stderr) of a bench process. Text mode would turn the progress bar's carriage returns
    into line feeds, so the output is decoded here."""
    out, err = process.communicate(timeout=600)
    return process.returncode, out.decode(), err.decode()


def run_bench(root: Path, environment: dict) -> tuple[int, str, str]:
    return ended(bench_process(root, environment))


def counts(out: str) -> tuple[int, int]:
    """(decks simulated, decks answered from the bench cache) of the bench's line."""
    match = re.search(r"^bench mis_aligned: (\d+) decks? simulated in ngspice, (\d+) decks? answered from the bench "
                      r"cache build/bench-cache, [12] workers?$", out, re.M)
    assert match, out
    return int(match.group(1)), int(match.group(2))


def figures(out: str) -> list[str]:
    return [line for line in out.splitlines() if " = " in line]


@pytest.fixture(scope="module")
def main_run(tmp_path_factory):
    """A project with nand2_8's plain netlist, discovery and fit, after its first bench run: (project, stdout)."""
    root = tmp_path_factory.mktemp("project")
    setting = bench_set(root)
    build = root / "build"
    assert main(["--build", str(build), "netlists", "--cells", CELL, "--parasitics", "plain"]) == 0
    assert main(["--build", str(build), "discover", CELL, "--json"]) == 0

    # fit test_fit's sweep result under this set
    made_from = load_cell(CELL, build, load_set(str(setting)), Kit(), Kit().header("tt")).made_from
    sweep = sweep_result(made_from=made_from)
    sweep["set"] = "benchcase"
    path = build / "sweep" / "benchcase" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(sweep))
    assert main(["--build", str(build), "fit", "--set", str(setting), "--cells", CELL]) == 0

    # run the bench in signoff's run folder beside the project
    environment = signoff_folder(tmp_path_factory.mktemp("signoff") / "spec" / "rwc", netlist_of(root))
    code, out, err = run_bench(root, environment)
    print(f"\nmain run in {root}:\n{out}")
    assert code == 0, out + err
    return root, out


def netlist_of(root: Path) -> Path:
    return root / "build" / "netlists" / "tt" / f"{CELL}.spice"


def fault_copy(main_run, tmp_path) -> Path:
    """A copy of the project at another path, build and bench cache included, as signoff makes for a fault."""
    root, _ = main_run
    copy = tmp_path / "ws"
    shutil.copytree(root, copy)
    return copy


def test_the_first_run_simulates_every_deck(main_run):
    root, out = main_run
    simulated, cached = counts(out)
    print(f"main run: {simulated} simulated, {cached} from the bench cache")
    assert simulated == 2 and cached == 0
    assert [line.split(" = ")[0] for line in figures(out)] == ["rwc_error", "rtr_error", "rwc_arcs", "rwc_rtr_error"]
    assert "2 workers" in out

    # check that the entries lie in the bench cache alone
    assert not (root / "build" / "cache").exists()
    assert len(list((root / "build" / "bench-cache").glob("*.json"))) == 2


def test_a_copy_with_its_header_moved_is_answered_from_the_bench_cache(main_run, tmp_path):
    copy = fault_copy(main_run, tmp_path)
    environment = signoff_folder(tmp_path / "signoff-fault" / "spec" / "rwc", netlist_of(copy))
    code, out, err = run_bench(copy, environment)
    print(f"copy at {copy}, header at {environment['SIGNOFF_HEADER']}:\n{out}")
    assert code == 0, out + err
    assert counts(out) == (0, 2)
    assert figures(out) == figures(main_run[1])
    assert not list(Path(environment["SIGNOFF_DIR"]).glob("runs/w*/*.sp"))


def test_a_byte_changed_in_a_file_the_header_includes_misses(main_run, tmp_path):
    copy = fault_copy(main_run, tmp_path)
    environment = signoff_folder(tmp_path / "signoff-fault", netlist_of(copy))
    params = Path(environment["SIGNOFF_HEADER"]).parent / "params.spice"
    params.write_text(PARAMS.replace("=1", "=2"))
    code, out, err = run_bench(copy, environment)
    print(f"params.spice now {params.read_text().strip()!r}:\n{out}")
    assert code == 0, out + err
    assert counts(out) == (2, 0)
    assert len(list((copy / "build" / "bench-cache").glob("*.json"))) == 4


def test_a_truncated_bench_cache_entry_fails_the_bench(main_run, tmp_path):
    copy = fault_copy(main_run, tmp_path)
    entry = sorted((copy / "build" / "bench-cache").glob("*.json"))[0]
    whole = entry.read_text()
    entry.write_text(whole[: len(whole) // 2])
    environment = signoff_folder(tmp_path / "signoff-fault", netlist_of(copy))
    code, out, err = run_bench(copy, environment)
    line = error_line("bench", err)
    print(f"truncated entry: exit {code}, {line}")
    assert code == 2
    assert re.fullmatch(rf"ward-stack bench: error: cache entry build/bench-cache/{entry.name} for deck "
                        r"mis_aligned/\S+ is garbled or truncated; remove it to simulate again", line)
    assert figures(out) == []


def test_two_benches_at_once_share_one_bench_cache(main_run, tmp_path):
    copy = fault_copy(main_run, tmp_path)
    shutil.rmtree(copy / "build" / "bench-cache")
    netlist = netlist_of(copy)

    # start two benches on one core each, as signoff's main run may start unseen and rwc
    processes = [bench_process(copy, signoff_folder(tmp_path / f"signoff-{k}", netlist), slice(k, k + 1))
                 for k in range(2)]
    outputs = [ended(process) for process in processes]
    for code, out, err in outputs:
        print(out.splitlines()[0] if out else err)
        assert code == 0, out + err
        assert counts(out)[0] + counts(out)[1] == 2
    assert figures(outputs[0][1]) == figures(outputs[1][1]) == figures(main_run[1])

    # check that every entry is whole and no temporary file is left
    paths = sorted((copy / "build" / "bench-cache").iterdir())
    print(f"bench cache: {[path.name for path in paths]}")
    assert len(paths) == 2 and all(re.fullmatch(r"[0-9a-f]{64}\.json", path.name) for path in paths)
    assert all(json.loads(path.read_text())["key"] == path.stem for path in paths)
