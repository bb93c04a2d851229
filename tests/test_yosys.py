"""Yosys mapping with the merged library."""

import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from ward_stack.liberty import cli_lib

from test_merged import cell_names, library_build, merged_path

CASES = Path(__file__).parent / "cases"
DESIGNS = {"adder4": CASES / "yosys_adder4.v", "nand_aoi": CASES / "yosys_nand_aoi.v"}

INSTANCE = re.compile(r"^\s*\\?(\S+)\s+\S+\s*\($", re.MULTILINE)
PROVED = "SAT proof finished - no model found: SUCCESS!"


def yosys_binary():
    path = shutil.which("yosys")
    if path is None:
        pytest.fail("yosys is not on PATH, so no library can be mapped. Install Yosys 0.69 or later.", pytrace=False)
    return path


def run_yosys(commands, work):
    # Give yosys a short TMPDIR of its own and remove it afterwards, because yosys keeps its converted-library
    # cache and ABC's work folders there, and that cache outlives the run. The path must stay short: with TERM
    # dumb or unset (as in CI), yosys-abc waited forever on its command pipe once TMPDIR reached about 40
    # characters, and pytest's own folders are longer than that.
    binary = yosys_binary()
    scratch = tempfile.mkdtemp(prefix="ws-yosys-", dir="/tmp")
    try:
        run = subprocess.run([binary, "-p", "; ".join(commands)], cwd=work, env=dict(os.environ, TMPDIR=scratch),
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    (work / "yosys.log").write_text(run.stdout)
    return run.returncode, run.stdout


def flow(design, top, library, work):
    return [f"read_verilog {design}",
            f"read_liberty -lib {library}",
            f"synth -top {top}",
            f"write_verilog -noattr -noexpr {work / 'premap.v'}",
            f"abc -liberty {library}",
            "opt_clean",
            f"stat -liberty {library}",
            f"write_verilog -noattr -noexpr {work / 'mapped.v'}"]


def equivalence(design, top, library, mapped):
    """A SAT proof over every input vector that the mapped netlist, whose cells take their logic from the library's
    `function` attributes, equals the design."""
    return [f"read_verilog {design}",
            f"rename {top} gold",
            f"read_liberty {library}",
            f"read_verilog {mapped}",
            f"rename {top} gate",
            "proc",
            "miter -equiv -flatten -make_assert gold gate miter",
            "hierarchy -top miter",
            "sat -verify -prove-asserts -show-inputs miter"]


def cell_counts(netlist):
    return Counter(INSTANCE.findall(Path(netlist).read_text()))


def show(counts):
    return ", ".join(f"{count} {name}" for name, count in sorted(counts.items())) or "nothing"


def prove(design, top, library, mapped, work):
    """Run the equivalence proof and fail unless it is decided and holds."""
    work.mkdir(exist_ok=True)
    code, log = run_yosys(equivalence(design, top, library, mapped), work)
    print(f"equivalence of {Path(mapped).name} and {Path(design).name}: yosys exit {code}, "
          f"{'proved' if PROVED in log else 'not proved'}")
    assert code == 0, log[-3000:]
    assert "Import proof for assert" in log and PROVED in log, log[-3000:]


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    """The merged library, written by `ward-stack lib` from the committed cases, and its cell names."""
    args = library_build(tmp_path_factory.mktemp("yosys_lib"))
    assert cli_lib(args) == 0
    cells = cell_names(merged_path(args).read_text())
    print(f"\nmerged library {merged_path(args)}: {', '.join(cells)}")
    assert cells == args.cells
    return merged_path(args), set(cells)


@pytest.mark.parametrize("top", sorted(DESIGNS))
def test_yosys_maps_the_design(merged, tmp_path, top):
    library, cells = merged
    design = DESIGNS[top]
    commands = flow(design, top, library, tmp_path)
    print("\nyosys -p", *commands, sep="\n    ")
    code, log = run_yosys(commands, tmp_path)
    print(f"yosys exit {code}, log in {tmp_path / 'yosys.log'}")
    assert code == 0, log[-3000:]

    # check what synth left for abc
    premap = cell_counts(tmp_path / "premap.v")
    print(f"before abc: {show(premap)}")
    assert premap and all(name.startswith("$_") for name in premap)

    # check that every mapped cell is one of the library's
    mapped = cell_counts(tmp_path / "mapped.v")
    print(f"mapped {top}: {sum(mapped.values())} cells: {show(mapped)}")
    assert mapped
    assert {name: count for name, count in mapped.items() if name not in cells} == {}

    # prove the mapped netlist equal to the design
    prove(design, top, library, tmp_path / "mapped.v", tmp_path / "proof")


def test_a_wrong_mapping_fails_the_proof(merged, tmp_path):
    # The case swaps the inverter after the NAND2 for a buffer, so the proof must find a counterexample.
    library, _ = merged
    wrong = CASES / "yosys_nand_aoi_wrong.v"
    code, log = run_yosys(equivalence(DESIGNS["nand_aoi"], "nand_aoi", library, wrong), tmp_path)
    print(f"\nequivalence of {wrong.name} and {DESIGNS['nand_aoi'].name}: yosys exit {code}")
    assert code != 0
    assert PROVED not in log and "SAT proof finished - model found: FAIL!" in log
    with pytest.raises(AssertionError):
        prove(DESIGNS["nand_aoi"], "nand_aoi", library, wrong, tmp_path)
    print("the proof of the wrong netlist fails")


def test_garbled_liberty_stops_yosys(tmp_path):
    library = CASES / "yosys_garbled.lib"
    code, log = run_yosys(flow(DESIGNS["nand_aoi"], "nand_aoi", library, tmp_path), tmp_path)
    error = next((line for line in log.splitlines() if line.startswith("ERROR")), "no ERROR line")
    print(f"\nyosys exit {code} on {library.name}: {error}")
    assert code != 0
    assert "ERROR: Syntax error in liberty file on line 6." in log
    assert not (tmp_path / "premap.v").exists()


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        run_yosys(["help"], tmp_path)
    print("\nno yosys on PATH fails the test")
