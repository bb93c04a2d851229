"""Merged library of a corner."""

import dataclasses
import json
import re
import types
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ward_stack import liberty
from ward_stack.cells import read_cells
from ward_stack.cli import main
from ward_stack.errors import WardError
from ward_stack.kit import Kit, lef_area
from ward_stack.liberty import cli_lib, convert_cell, write_cell_library, write_merged_library
from ward_stack.opensta import read_library
from ward_stack.provenance import digest
from ward_stack.sets import load_set

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "library"
LIST = ROOT / "lists" / "library.txt"
SET = "yosys-cases"
NAME = "ward_stack_tt_025C_1v80"
NAND = "sky130_fd_sc_hd__nand2_8"
A22 = "sky130_fd_sc_hd__a22oi_2"
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"


def library_build(folder: Path, cells=None, change=None) -> types.SimpleNamespace:
    """A build folder for `ward-stack lib` made from the committed cases in tests/cases/library, and the arguments
    of `lib` for it. The netlists are not committed, so each cell gets a stand-in netlist, and the digests of the
    netlist, the set and the discovery record are recorded again. change(cell, discovery, sweep) may edit the
    records first."""
    names = cells or read_cells(str(LIST))
    setting = load_set(SET)
    for cell in names:
        netlist = folder / "netlists" / "tt" / f"{cell}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f"* stand-in for the netlist of {cell}\n")
        discovery = json.loads((LIBRARY / f"{cell}.discover.json").read_text())
        sweep = json.loads((LIBRARY / f"{cell}.sweep.json").read_text())
        if change:
            change(cell, discovery, sweep)

        # record the digests of the inputs again
        discovery["made_from"] = {"netlist": digest(netlist.read_bytes())}
        record = folder / "discover" / f"{cell}.json"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(discovery))
        sweep["made_from"] = {"netlist": digest(netlist.read_bytes()), "set": setting["digest"],
                              "discovery": digest(record.read_bytes())}
        result = folder / "sweep" / SET / f"{cell}.json"
        result.parent.mkdir(parents=True, exist_ok=True)
        result.write_text(json.dumps(sweep))
    return types.SimpleNamespace(build=str(folder), set_name=SET, cells=list(names), kit="sky130A")


def merged_path(args) -> Path:
    return Path(args.build) / "lib" / "all" / "tt.lib"


def cell_names(text: str) -> list[str]:
    """The names of the cell groups in a library's text, in order."""
    return re.findall(r'^\s*cell \("([^"]+)"\) \{$', text, re.M)


def cell_group(text: str, cell: str) -> list[str]:
    """The lines of one cell group, from its opening line to its closing brace at the same indent."""
    lines = text.splitlines()
    start = lines.index(f'    cell ("{cell}") {{')
    return lines[start:lines.index("    }", start) + 1]


def library_cell(cell, discovery=None, sweep=None):
    kit = Kit()
    return convert_cell(kit_header=kit.header("tt"), cell=cell, area=lef_area(kit.lef, cell)[2],
                        discovery=discovery or json.loads((LIBRARY / f"{cell}.discover.json").read_text()),
                        sweep=sweep or json.loads((LIBRARY / f"{cell}.sweep.json").read_text()))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    args = library_build(tmp_path_factory.mktemp("merged"))
    print(f"\nward-stack lib --set {SET} --cells {LIST.name} in {args.build}")
    assert cli_lib(args) == 0
    return args, merged_path(args).read_text()


def test_the_merged_library_holds_exactly_the_listed_cells(written):
    args, text = written
    listed = read_cells(str(LIST))
    names = cell_names(text)
    parsed = [str(group.args[0]).strip('"') for group in parse_liberty(text).get_groups("cell")]
    print(f"\nlisted: {len(listed)} cells; cell groups in {merged_path(args).name}: {len(names)}; "
          f"liberty-parser reads {len(parsed)}")
    assert names == listed
    assert parsed == listed
    assert sorted(path.stem for path in (Path(args.build) / "lib" / "tt").glob("*.lib")) == sorted(listed)
    assert sorted(path.name for path in (Path(args.build) / "lib" / "all").iterdir()) == ["tt.lib"]


def test_the_cell_count_misses_a_dropped_or_doubled_cell(written):
    _, text = written
    listed = read_cells(str(LIST))
    cells = [library_cell(cell) for cell in listed]
    header = Kit().header("tt")

    # drop the last cell
    short = write_merged_library(Path(written[0].build) / "short.lib", kit_header=header, cells=cells[:-1],
                                 library_name=NAME).read_text()
    print(f"\nwithout {listed[-1]}: {len(cell_names(short))} cell groups against {len(listed)} listed")
    assert cell_names(short) != listed and cell_names(short) == listed[:-1]

    # double the first cell in the text and in the writer's input
    doubled = text.replace("\n".join(cell_group(text, listed[0])),
                           "\n".join(cell_group(text, listed[0]) * 2), 1)
    print(f"{listed[0]} twice in the text: {len(cell_names(doubled))} cell groups")
    assert cell_names(doubled) != listed and cell_names(doubled).count(listed[0]) == 2
    with pytest.raises(WardError, match=f"{listed[0]} given twice"):
        write_merged_library(Path(written[0].build) / "twice.lib", kit_header=header,
                             cells=cells + [cells[0]], library_name=NAME)
    assert not (Path(written[0].build) / "twice.lib").exists()
    print("write_merged_library refuses the doubled cell and writes nothing")


def test_each_cell_group_equals_its_own_library(written):
    args, text = written
    for cell in args.cells:
        own = (Path(args.build) / "lib" / "tt" / f"{cell}.lib").read_text()
        print(f"\n{cell}: {len(cell_group(own, cell))} lines of its cell group in both files", end="")
        assert cell_group(text, cell) == cell_group(own, cell)
    print()


def test_the_header_is_the_per_cell_header(written):
    args, text = written

    def header(library):
        lines = library.splitlines()
        start = next(i for i, line in enumerate(lines) if line.startswith("library ("))
        end = next(i for i, line in enumerate(lines) if "_template (" in line)
        return lines[start + 1:end]

    merged = header(text)
    print(f"\nthe merged library's header holds {len(merged)} lines, and every cell's own library the same")
    for cell in args.cells:
        assert header((Path(args.build) / "lib" / "tt" / f"{cell}.lib").read_text()) == merged
    assert text.count("library (") == 1 and f'library ("{NAME}") {{' in text
    assert text.count("default_operating_conditions") == 1


def test_the_first_lines_name_the_generator_set_cells_and_ngspice(written):
    args, text = written
    note = text[:text.index("*/")]
    print("\n" + note)
    assert note.startswith("/* Generated by `ward-stack lib` (ward_stack.liberty) from the ngspice sweeps of set "
                           "yosys-cases, one library of 8 cells:")
    assert all(cell in note for cell in args.cells)
    assert "ngspice: ngspice-45" in note
    assert cell_names(note) == []


def test_templates_are_the_union_of_the_cells(tmp_path):
    # Cut inv_1's tables to the first load, so that the two cells have two grid shapes.
    discovery = json.loads((LIBRARY / f"{INV}.discover.json").read_text())
    sweep = json.loads((LIBRARY / f"{INV}.sweep.json").read_text())
    for arc in sweep["arcs"]:
        for key, value in arc.items():
            if isinstance(value, list) and value and isinstance(value[0], list):
                arc[key] = [row[:1] for row in value]
        arc["loads"] = arc["loads"][:1]
    cells = [library_cell(BUF), library_cell(INV, discovery, sweep)]
    header = Kit().header("tt")

    # write each cell's own library and the merged one
    own = set()
    for cell in cells:
        path = write_cell_library(tmp_path / f"{cell.name}.lib", kit_header=header, cell=cell,
                                  library_name=f"ward_stack_{cell.name}_tt_025C_1v80")
        own |= set(re.findall(r'_template \("(\w+)"\)', path.read_text()))
    merged = write_merged_library(tmp_path / "tt.lib", kit_header=header, cells=cells, library_name=NAME).read_text()
    names = re.findall(r'_template \("(\w+)"\)', merged)
    print(f"\ntemplates of the cells' own libraries: {sorted(own)}; of the merged library: {names}")
    assert names == ["delay_2x1", "energy_2x1", "delay_2x2", "energy_2x2"]
    assert set(names) == own
    assert read_library(tmp_path / "tt.lib") == (NAME, 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_shapes_of_one_template_name_fail(tmp_path, order):
    good = library_cell(INV)
    bad = dataclasses.replace(library_cell(BUF), templates={
        "delay_2x2": ("lu_table_template", "input_net_transition", 3, 3)})
    cells = [[good, bad][i] for i in order]
    with pytest.raises(WardError) as error:
        write_merged_library(tmp_path / "tt.lib", kit_header=Kit().header("tt"), cells=cells, library_name=NAME)
    print(f"\n{cells[0].name} then {cells[1].name}: {error.value}")
    first, second = ("2x2", "3x3") if order == (0, 1) else ("3x3", "2x2")
    assert f"table template delay_2x2 has two shapes: {first} in {cells[0].name} and {second} in {cells[1].name}" \
        in str(error.value)
    assert not (tmp_path / "tt.lib").exists()


def lib_command(capsys, args, cells=None):
    """(exit status, stderr lines) of `ward-stack lib` on a build folder."""
    code = main(["--build", args.build, "lib", "--set", SET, "--cells", cells or ",".join(args.cells)])
    return code, capsys.readouterr().err.splitlines()


def test_a_missing_sweep_fails_lib_and_writes_no_library(tmp_path, capsys):
    args = library_build(tmp_path)
    assert lib_command(capsys, args)[0] == 0 and merged_path(args).exists()
    earlier = {path: path.read_bytes() for path in (tmp_path / "lib").rglob("*.lib")}
    assert len(earlier) == len(args.cells) + 1

    # remove a22oi_2's sweep result
    sweep = tmp_path / "sweep" / SET / f"{A22}.json"
    sweep.unlink()
    code, err = lib_command(capsys, args)
    print(f"\nwithout {sweep.name}: exit {code}: {err}")
    assert code == 2 and len(err) == 1
    assert err[0] == (f"ward-stack lib: error: {sweep} is missing: run `ward-stack sweep --set {SET} --cells {A22}` "
                      f"first, so no library was written")
    assert {path: path.read_bytes() for path in (tmp_path / "lib").rglob("*")
            if path.is_file()} == earlier
    print("every library of the earlier run, the merged one among them, is left as it was")


def test_a_garbled_sweep_fails_lib(tmp_path, capsys):
    args = library_build(tmp_path)
    sweep = tmp_path / "sweep" / SET / f"{INV}.json"
    sweep.write_text('{"cell": "sky130_fd_sc_hd__inv_1", "arcs": [')
    code, err = lib_command(capsys, args)
    print(f"\ngarbled {sweep.name}: exit {code}: {err}")
    assert code == 2 and len(err) == 1
    assert err[0].startswith(f"ward-stack lib: error: {sweep} is not a JSON result")
    assert err[0].endswith("so no library was written")
    assert not merged_path(args).exists()


def test_a_failed_point_names_the_cell_and_its_files(tmp_path, capsys):
    def fail_a_point(cell, discovery, sweep):
        if cell == BUF:
            sweep["arcs"][0]["cell_rise"][1][0] = None

    args = library_build(tmp_path, change=fail_a_point)
    code, err = lib_command(capsys, args)
    print(f"\na failed buf_1 point: exit {code}: {err}")
    assert code == 2 and len(err) == 1
    assert f"{BUF} arc X/A when '' cell_rise at slew 1, load 0 is None" in err[0]
    assert f"read from {tmp_path / 'discover' / f'{BUF}.json'} and {tmp_path / 'sweep' / SET / f'{BUF}.json'}" in err[0]
    assert not merged_path(args).exists()


def test_two_failed_cells_name_the_first_and_count_the_rest(tmp_path):
    args = library_build(tmp_path)
    for cell in (NAND, INV):
        (tmp_path / "sweep" / SET / f"{cell}.json").unlink()
    with pytest.raises(WardError) as error:
        cli_lib(args)
    print(f"\nnand2_8 and inv_1 without a sweep: {error.value}")
    assert NAND in str(error.value) and INV not in str(error.value)
    assert "(1 more cell failed too), so no library was written" in str(error.value)


def test_a_cell_named_twice_fails(tmp_path, capsys):
    args = library_build(tmp_path, cells=[INV, BUF])
    code, err = lib_command(capsys, args, f"{INV},{BUF},{INV}")
    print(f"\n--cells inv_1,buf_1,inv_1: exit {code}: {err}")
    assert code == 2 and err == [f"ward-stack lib: error: cell list '{INV},{BUF},{INV}' names {INV} twice"]

    # pass the list past the command line's check
    args.cells = [INV, BUF, INV]
    with pytest.raises(WardError, match=f"the cell list names {INV} twice, so nothing was written"):
        cli_lib(args)
    assert not merged_path(args).exists() and not (tmp_path / "lib").exists()
    print("cli_lib given inv_1 twice writes no library")


# OpenSTA

def test_opensta_reads_the_merged_library_without_a_message(written):
    args, _ = written
    found = read_library(merged_path(args))
    print(f"\nOpenSTA reads {merged_path(args)}: library {found[0]} with {found[1]} cells")
    assert found == (NAME, 8)


def test_a_library_that_makes_opensta_warn_fails():
    case = CASES / "sta_unknown_related_pin.lib"
    with pytest.raises(WardError) as error:
        read_library(case)
    print(f"\n{case.name}: {error.value}")
    assert str(error.value).startswith(f"OpenSTA read {case} with a message: Warning ")
    assert "port B not found. (and 1 more lines)" in str(error.value)
    assert "\n" not in str(error.value)


def test_opensta_stopping_with_an_error_fails():
    case = CASES / "yosys_garbled.lib"
    with pytest.raises(WardError) as error:
        read_library(case)
    print(f"\n{case.name}: {error.value}")
    assert str(error.value).startswith(f"OpenSTA stopped with status 1 reading {case}: Error")
    assert "line 6, syntax error" in str(error.value)


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WardError, match=r"OpenSTA \(sta\) is not on PATH"):
        read_library(CASES / "sta_unknown_related_pin.lib")
    print("\nno sta on PATH: the read fails")


def test_lib_fails_without_sta_and_keeps_the_library_aside(tmp_path, monkeypatch):
    args = library_build(tmp_path, cells=[INV, BUF])
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(WardError) as error:
        cli_lib(args)
    rejected = merged_path(args).with_name("tt.lib.rejected")
    print(f"\nlib without sta: {error.value}")
    assert str(error.value) == (f"OpenSTA (sta) is not on PATH, so {merged_path(args)} cannot be read: install OpenSTA "
                                f"(the library is kept as {rejected})")
    assert not merged_path(args).exists() and rejected.exists()

    # run again with sta
    monkeypatch.undo()
    assert cli_lib(args) == 0
    assert merged_path(args).exists() and not rejected.exists()
    print("with sta again, lib writes the merged library and removes the rejected one")


def test_lib_fails_when_opensta_warns_on_the_merged_library(tmp_path):
    def unknown_when(cell, discovery, sweep):
        if cell == NAND:
            for record in (discovery, sweep):
                record["arcs"][0]["when"] = "Q"

    args = library_build(tmp_path, cells=[NAND, INV, BUF], change=unknown_when)
    with pytest.raises(WardError) as error:
        cli_lib(args)
    print(f"\nnand2_8 with `when : \"Q\"`: {error.value}")
    assert "when references unknown port Q" in str(error.value)
    assert not merged_path(args).exists() and merged_path(args).with_name("tt.lib.rejected").exists()


@pytest.mark.parametrize("report", [("ward_stack_other", 3), (NAME, 2)])
def test_the_opensta_report_must_name_the_library_and_every_cell(tmp_path, monkeypatch, report):
    args = library_build(tmp_path, cells=[NAND, INV, BUF])
    monkeypatch.setattr(liberty, "read_library", lambda path: report)
    with pytest.raises(WardError, match=f"OpenSTA read library {report[0]} with {report[1]} cells from .*tt.lib, not "
                                        f"{NAME} with 3"):
        cli_lib(args)
    print(f"\nOpenSTA reporting {report}: lib fails")
    assert not merged_path(args).exists()


def test_the_committed_cases_are_the_listed_cells():
    listed = read_cells(str(LIST))
    files = sorted(path.name for path in LIBRARY.glob("*.json"))
    print(f"\n{len(files)} files in {LIBRARY}")
    assert files == sorted([f"{cell}.discover.json" for cell in listed] + [f"{cell}.sweep.json" for cell in listed])
    for cell in listed:
        sweep = json.loads((LIBRARY / f"{cell}.sweep.json").read_text())
        assert (sweep["cell"], sweep["set"]) == (cell, SET) and sweep["ngspice"].startswith("ngspice-45")
        assert all(len(arc["slews"]) == 2 and len(arc["loads"]) == 2 for arc in sweep["arcs"])
