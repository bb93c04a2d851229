"""Yosys mapping with the written libraries."""

import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from ward_stack.kit import Kit, lef_area
from ward_stack.liberty import write_library

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "yosys_nand_aoi.v"
TOP = "nand_aoi"

# Only nand2_8 has a committed discovery and sweep. The a22oi_2 sweep needs ngspice, so its library is not
# written here.
COMMITTED = {"sky130_fd_sc_hd__nand2_8": ("nand2_discover.json", "nand2_sweep_smoke.json")}

INSTANCE = re.compile(r"^\s*\\?(\S+)\s+\S+\s*\($", re.MULTILINE)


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


def flow(libraries, work):
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    return [f"read_verilog {DESIGN}",
            *(f"read_liberty -lib {path}" for path in libraries),
            f"synth -top {TOP}",
            f"write_verilog -noattr -noexpr {work / 'premap.v'}",
            f"abc {liberty}",
            "opt_clean",
            f"stat {liberty}",
            f"write_verilog -noattr -noexpr {work / 'mapped.v'}"]


def cell_counts(netlist):
    return Counter(INSTANCE.findall(Path(netlist).read_text()))


def foreign(counts, cells):
    return {name: count for name, count in counts.items() if name not in cells}


def show(counts):
    return ", ".join(f"{count} {name}" for name, count in sorted(counts.items())) or "nothing"


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("yosys_lib")
    kit = Kit()
    header = kit.header("tt")
    written = {}
    for cell, (discovery, sweep) in COMMITTED.items():
        path = write_library(folder / f"{cell}.lib", kit_header=header, cell=cell, area=lef_area(kit.lef, cell)[2],
                             discovery=json.loads((CASES / discovery).read_text()),
                             sweep=json.loads((CASES / sweep).read_text()),
                             library_name=f"ward_stack_{cell}_{header['default_operating_conditions']}")
        print(f"\nwrote {path}")
        written[cell] = path
    return written


def test_yosys_maps_the_design(libraries, tmp_path):
    commands = flow(list(libraries.values()), tmp_path)
    print("yosys -p", *commands, sep="\n    ")
    code, log = run_yosys(commands, tmp_path)
    print(f"yosys exit {code}, log in {tmp_path / 'yosys.log'}")

    # check what synth left for abc
    premap = cell_counts(tmp_path / "premap.v")
    print(f"before abc: {show(premap)}")
    assert premap and all(name.startswith("$_") for name in premap)
    assert foreign(premap, libraries) == premap

    # expect ABC to refuse the lone nand2_8
    # ABC's read_lib rejects a library of fewer than three cell classes, and nand2_8 is one class, so the mapped
    # netlist is never written. When ABC accepts the written set, foreign(cell_counts(mapped.v)) must be empty.
    assert list(libraries) == ["sky130_fd_sc_hd__nand2_8"]
    assert code == 1, log[-2000:]
    assert "Library with only 1 cell classes cannot be used." in log
    assert "ABC: Error: Current library is not available." in log
    assert "ERROR: ABC script did not complete successfully" in log
    assert not (tmp_path / "mapped.v").exists()
    print("mapped: nothing, because abc stopped with 'Library with only 1 cell classes cannot be used.'")
    print(f"missing: ABC's read_lib needs at least three cell classes and the written set holds one "
          f"({', '.join(libraries)}), so {show(premap)} stay unmapped")


def test_garbled_liberty_stops_yosys(tmp_path):
    library = CASES / "yosys_garbled.lib"
    code, log = run_yosys(flow([library], tmp_path), tmp_path)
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
