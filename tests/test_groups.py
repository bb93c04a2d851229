"""Tests of the MIS groups that discovery finds."""

import itertools
import os
import shutil
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from ward_stack.discover import arcs_of, cli_discover, discover, edge_summaries, groups_of
from ward_stack.logic import truth_table
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.netlist import read_subckt

CASES = Path(__file__).parent / "cases"
SIX = [f"sky130_fd_sc_hd__{name}" for name in ("nand2_8", "a22oi_2", "o211ai_1", "and3_4", "mux2i_1", "maj3_1")]


@pytest.fixture(scope="module")
def six():
    print("\ngroups: discovery of the six cells from the kit SPICE")
    return {cell: discover(read_subckt(Kit().spice, cell)) for cell in SIX}


def groups(result, output, edge):
    return [group for group in result["groups"] if (group["pin"], group["edge"]) == (output, edge)]


def bits(group):
    return "".join(str(level) for level in group["start"].values())


def from_function(expr, inputs):
    tables = {"Y": [int(bit) for bit in truth_table(expr, inputs)]}
    arcs, senses = arcs_of(inputs, ["Y"], tables)
    return groups_of(inputs, ["Y"], tables, senses, arcs)


# ---- tags ----

def test_nand2_8_rise_is_a_speedup_and_fall_a_slowdown(six):
    result = six["sky130_fd_sc_hd__nand2_8"]
    (rise,), (fall,) = groups(result, "Y", "rise"), groups(result, "Y", "fall")
    assert (rise["pins"], rise["start"], rise["tag"], rise["n_mis"]) == (["A", "B"], {"A": 1, "B": 1}, "speedup", 2)
    assert (fall["pins"], fall["start"], fall["tag"], fall["n_mis"]) == (["A", "B"], {"A": 0, "B": 0}, "slowdown", 2)
    assert rise["minimal"] == [["A"], ["B"]] and fall["minimal"] == [["A", "B"]]


def test_a22oi_2_fall_summary_is_four_pins_with_n_mis_2(six):
    result = six["sky130_fd_sc_hd__a22oi_2"]
    assert {(entry["edge"], tuple(entry["pins"]), entry["n_mis"]) for entry in result["edges"]} == {
        ("rise", ("A1", "A2", "B1", "B2"), 2), ("fall", ("A1", "A2", "B1", "B2"), 2)}


def test_a22oi_2_mixed_fall_from_0000_gives_a1_its_arc_from_the_netlist(six):
    result = six["sky130_fd_sc_hd__a22oi_2"]
    (mixed,) = [group for group in groups(result, "Y", "fall") if bits(group) == "0000" and len(group["pins"]) == 4]
    assert mixed["tag"] == "mixed" and mixed["minimal"] == [["A1", "A2"], ["B1", "B2"]] and mixed["n_mis"] == 2
    victims = {victim["pin"]: victim["when"] for victim in mixed["victims"]}
    assert victims == {"A1": "A2&!B1&!B2", "A2": "A1&!B1&!B2", "B1": "!A1&!A2&B2", "B2": "!A1&!A2&B1"}
    arcs = {(arc["related_pin"], arc["when"]) for arc in result["arcs"]}
    assert all((pin, when) in arcs for pin, when in victims.items())


def test_redundant_pin_drops_the_set(six):
    # From 0000, B1 rising changes nothing unless B2 rises too, so {A1,A2,B1} is redundant there; from 0001 it is not.
    fall = groups(six["sky130_fd_sc_hd__a22oi_2"], "Y", "fall")
    sets = {(bits(group), tuple(group["pins"])) for group in fall}
    assert ("0000", ("A1", "A2", "B1")) not in sets
    assert ("0001", ("A1", "A2", "B1")) in sets


def test_first_minimal_subset_holding_the_victim_sets_its_arc(six):
    # minimal toggling subsets {B1} {A1,A2}: B1 takes the singleton, A1 and A2 the pair
    fall = groups(six["sky130_fd_sc_hd__a22oi_2"], "Y", "fall")
    (group,) = [group for group in fall if bits(group) == "0001" and group["pins"] == ["A1", "A2", "B1"]]
    assert group["minimal"] == [["B1"], ["A1", "A2"]]
    assert {victim["pin"]: victim["when"] for victim in group["victims"]} == {
        "A1": "A2&!B1&B2", "A2": "A1&!B1&B2", "B1": "!A1&!A2&B2"}


def test_six_cells_counts(six):
    # 80 groups with 188 victims over 62 distinct (cell, arc, edge) victim runs
    tags = {cell: sorted(group["tag"] for group in result["groups"]) for cell, result in six.items()}
    counts = {cell: {tag: found.count(tag) for tag in ("speedup", "slowdown", "mixed")} for cell, found in tags.items()}
    print("groups:", counts)
    assert counts == {
        "sky130_fd_sc_hd__nand2_8": {"speedup": 1, "slowdown": 1, "mixed": 0},
        "sky130_fd_sc_hd__a22oi_2": {"speedup": 10, "slowdown": 10, "mixed": 10},
        "sky130_fd_sc_hd__o211ai_1": {"speedup": 10, "slowdown": 10, "mixed": 6},
        "sky130_fd_sc_hd__and3_4": {"speedup": 4, "slowdown": 4, "mixed": 0},
        "sky130_fd_sc_hd__mux2i_1": {"speedup": 0, "slowdown": 0, "mixed": 0},
        "sky130_fd_sc_hd__maj3_1": {"speedup": 6, "slowdown": 6, "mixed": 2}}
    victims = [(cell, group["edge"], victim["pin"], victim["when"])
               for cell, result in six.items() for group in result["groups"] for victim in group["victims"]]
    assert len(victims) == 188 and len(set(victims)) == 62


def test_mux2i_1_select_is_not_grouped(six):
    result = six["sky130_fd_sc_hd__mux2i_1"]
    assert result["groups"] == [] and result["ungrouped"] == {"Y": ["S"]}


def test_every_group_moves_its_pins_toward_the_final_value(six):
    for cell, result in six.items():
        inputs, order = result["inputs"], len(result["inputs"])
        for group in result["groups"]:
            table = result["truth"][group["pin"]]
            final = "1" if group["edge"] == "rise" else "0"
            index = lambda vector: sum(vector[pin] << (order - 1 - k) for k, pin in enumerate(inputs))
            assert table[index(group["start"])] != final, (cell, group)
            for taken in range(len(group["pins"]) + 1):
                for subset in itertools.combinations(group["pins"], taken):
                    moved = group["start"] | {pin: 1 - group["start"][pin] for pin in subset}
                    done = table[index(moved)] == final
                    assert done == any(set(minimal) <= set(subset) for minimal in group["minimal"]), (cell, group, subset)


# ---- N_MIS ----

def test_n_mis_of_parallel_series_and_mixed():
    inputs = ["A", "B", "C"]
    # NOR3: falling inputs meet a series pfet stack, rising inputs parallel nfets
    rise = [group for group in from_function("!(A|B|C)", inputs) if group["edge"] == "rise" and len(group["pins"]) == 3]
    assert [(group["tag"], group["n_mis"]) for group in rise] == [("slowdown", 3)]
    fall = [group for group in from_function("!(A|B|C)", inputs) if group["edge"] == "fall" and len(group["pins"]) == 3]
    assert [(group["tag"], group["n_mis"]) for group in fall] == [("speedup", 3)]
    # OAI21 fall from 000: A and B parallel under C in series, so at most two pins complete it alone
    mixed = [group for group in from_function("!((A|B)&C)", inputs) if group["edge"] == "fall" and len(group["pins"]) == 3]
    assert [(group["tag"], group["n_mis"], group["minimal"]) for group in mixed] == [("mixed", 2, [["A", "C"], ["B", "C"]])]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_edge_summary_takes_the_largest_n_mis_in_either_order(order):
    found = [{"pin": "Y", "edge": "fall", "pins": ["B", "C"], "n_mis": 2},
             {"pin": "Y", "edge": "fall", "pins": ["A", "B", "C"], "n_mis": 3}]
    (summary,) = edge_summaries([found[k] for k in order], ["A", "B", "C"])
    assert summary == {"pin": "Y", "edge": "fall", "pins": ["A", "B", "C"], "n_mis": 3, "groups": 2}


# ---- command line ----

def test_cli_prints_groups_summary_and_findings(tmp_path, capsys):
    args = Namespace(cell="sky130_fd_sc_hd__a22oi_2", cells=None, netlist=str(Kit().spice), json=True,
                     build=str(tmp_path), kit="sky130A", confirm=False)
    assert cli_discover(args) == 0
    out = capsys.readouterr().out
    assert "MIS groups of Y fall:" in out
    assert "  summary: pins A1 A2 B1 B2, N_MIS 2, 15 groups" in out
    assert "pins A1 A2 B1 B2  start A1=0 A2=0 B1=0 B2=0  N_MIS 2  mixed/hold where confirmed" in out
    assert "findings against the shipped tt Liberty: none" in out
    assert (tmp_path / "discover" / "sky130_fd_sc_hd__a22oi_2.json").is_file()


@pytest.mark.parametrize("cell, cells, netlist, words", [
    (None, None, None, "name one cell, or a list with --cells"),
    ("sky130_fd_sc_hd__nand2_8", ["sky130_fd_sc_hd__nand2_8"], None, "name one cell, or a list with --cells"),
    (None, ["sky130_fd_sc_hd__nand2_8", "sky130_fd_sc_hd__a22oi_2"], "x.spice", "--netlist serves one cell"),
    ("sky130_fd_sc_hd__nand2_9", None, "kit", "no .subckt sky130_fd_sc_hd__nand2_9"),
    ("ws_three_terminals", None, str(CASES / "discover_garbled.spice"), "3 terminals"),
])
def test_cli_errors(tmp_path, cell, cells, netlist, words):
    args = Namespace(cell=cell, cells=cells, netlist=str(Kit().spice) if netlist == "kit" else netlist, json=False,
                     build=str(tmp_path), kit="sky130A", confirm=False)
    with pytest.raises(WardError) as error:
        cli_discover(args)
    assert words in str(error.value)


# ---- the series-as-parallel fault ----

def test_series_as_parallel_patch_tags_nand2_8_fall_a_speedup(tmp_path):
    root = Path(__file__).resolve().parents[1]
    patch_file = root / "tests" / "faults" / "series_as_parallel.patch"
    assert patch_file.read_text().startswith("Deliberate test bug")
    shutil.copytree(root / "src", tmp_path / "src")
    done = subprocess.run(["patch", "-p1", "-i", str(patch_file)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    print("fault: patched a copy of src, discovering nand2_8 with it")
    script = ("import json; from ward_stack.discover import discover; from ward_stack.kit import Kit; "
              "from ward_stack.netlist import read_subckt; "
              "print(json.dumps([(g['edge'], g['tag']) for g in "
              "discover(read_subckt(Kit().spice, 'sky130_fd_sc_hd__nand2_8'))['groups']]))")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(tmp_path / "src")})
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == '[["rise", "speedup"], ["fall", "speedup"]]'
