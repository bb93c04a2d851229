"""Discovery from the netlist alone (architecture part 2; design review finding O6): netlist reading, the switch graph,
functions compared by truth table, conditional arcs with when/timing_sense, and plain vs extracted netlists."""

import itertools
import json
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from ward_stack.discover import cli_discover, discover, sum_of_products, truth_table
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.netlist import read_subckt, spice_number

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
NAND2_8 = "sky130_fd_sc_hd__nand2_8"
A22OI_2 = "sky130_fd_sc_hd__a22oi_2"
SAME = ("cell", "inputs", "outputs", "supply", "ground", "bodies", "functions", "truth", "arcs", "senses", "groups")


def case(name, cell):
    return discover(read_subckt(CASES / f"discover_{name}.spice", cell))


def arcs(result):
    return [(a["pin"], a["related_pin"], a["when"], a["timing_sense"]) for a in result["arcs"]]


def same_function(result, output, expr):
    return truth_table(expr, result["inputs"]) == truth_table(result["functions"][output], result["inputs"]) \
        == result["truth"][output]


# ---- netlist reading ----

def test_spice_numbers():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("0.15") == pytest.approx(0.15)
    assert spice_number("2Meg") == pytest.approx(2e6)
    assert spice_number("3f") == pytest.approx(3e-15, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        spice_number("0.15x")


def test_kit_subckt_keeps_ports_devices_and_lines():
    sub = read_subckt(Kit().spice, NAND2_8)
    assert sub.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(sub.mosfets) == 32 and not sub.resistors and not sub.capacitors
    x0 = sub.mosfets[0]
    assert (x0.name, x0.drain, x0.gate, x0.source, x0.bulk, x0.polarity) == ("X0", "Y", "A", "VPWR", "VPB", "pfet")
    assert (x0.w, x0.l, x0.l_value) == ("1e+06u", "150000u", pytest.approx(0.15))
    lines = Kit().spice.read_text().splitlines()
    assert lines[x0.line - 1].startswith("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt")


def test_extracted_subckt_reads_resistors_and_capacitors():
    sub = read_subckt(EXTRACTED / f"{NAND2_8}.spice", NAND2_8)
    assert len(sub.mosfets) == 32 and len(sub.resistors) == 307 and len(sub.capacitors) == 111
    assert {m.l for m in sub.mosfets} == {"0.15"} and all(m.l_value == pytest.approx(0.15) for m in sub.mosfets)


def test_continuation_comments_and_keyword_case():
    sub = read_subckt(CASES / "discover_nand3_both_orders.spice", "ws_nand3")
    assert sub.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    x2 = sub.mosfets[2]
    assert (x2.name, x2.drain, x2.gate, x2.source, x2.w, x2.l) == ("X2", "VGND", "C", "a_n2", "650000u", "150000u")
    assert x2.line == 12   # the first of its two lines
    assert sub.mosfets[0].source == "Y"   # the '$ swapped' comment is dropped


@pytest.mark.parametrize("cell, words", [
    ("ws_three_terminals", ["discover_garbled.spice:3", "X0", "3 terminals"]),
    ("ws_no_ports", ["discover_garbled.spice:6", "no ports"]),
    ("ws_bad_length", ["discover_garbled.spice:9", "l=0.15x", "not a number"]),
    ("ws_unknown_polarity", ["discover_garbled.spice:13", "sky130_fd_pr__fet_01v8", "polarity"]),
    ("ws_diode", ["discover_garbled.spice:19", "D0", "not a MOSFET, resistor or capacitor"]),
    ("ws_short_resistor", ["discover_garbled.spice:24", "R0", "too few fields"]),
    ("ws_no_ends", ["ws_no_ends", "no .ends"]),
])
def test_garbled_netlists_are_errors(cell, words):
    with pytest.raises(WardError) as error:
        read_subckt(CASES / "discover_garbled.spice", cell)
    for word in words:
        assert word in str(error.value)


def test_unknown_cell_and_missing_file_are_errors():
    with pytest.raises(WardError, match=r"no \.subckt sky130_fd_sc_hd__foo in .*discover_nand3\.spice"):
        read_subckt(CASES / "discover_nand3.spice", "sky130_fd_sc_hd__foo")
    with pytest.raises(WardError, match=r"no \.subckt sky130_fd_sc_hd__foo in .*sky130_fd_sc_hd\.spice"):
        read_subckt(Kit().spice, "sky130_fd_sc_hd__foo")
    with pytest.raises(WardError, match="missing"):
        read_subckt(CASES / "discover_nothing_here.spice", "ws_inv")


# ---- Liberty expressions and minimal sums of products ----

def test_truth_table_operators():
    ins = ["A", "B", "C"]
    assert truth_table("A&B", ["A", "B"]) == "0001"
    assert truth_table("(!A) | (!B)", ["A", "B"]) == "1110"
    assert truth_table("A'+B'", ["A", "B"]) == "1110"
    assert truth_table("A B", ["A", "B"]) == truth_table("A*B", ["A", "B"]) == "0001"
    assert truth_table("A^B&C", ins) == truth_table("(A^B)&C", ins)      # ^ binds before &
    assert truth_table("A|B&C", ins) == truth_table("A|(B&C)", ins)      # & binds before |
    assert truth_table("0", ins) == "0" * 8 and truth_table("1", ins) == "1" * 8
    for bad in ("A&", "A&D", "(A|B", "A)"):
        with pytest.raises(WardError):
            truth_table(bad, ins)


def test_sum_of_products_round_trips_and_is_minimal():
    for n in (1, 2, 3):
        ins = ["A", "B", "C"][:n]
        for bits in itertools.product((0, 1), repeat=2 ** n):
            expr = sum_of_products(list(bits), ins)
            assert truth_table(expr, ins) == "".join(map(str, bits)), expr
    assert sum_of_products([0, 1, 1, 0], ["A", "B"]) in ("(!A&B) | (A&!B)", "(A&!B) | (!A&B)")
    assert sum_of_products([1, 1, 1, 0], ["A", "B"]) == "(!A) | (!B)"
    assert sum_of_products([0, 0, 0, 1], ["A", "B"]) == "A&B"
    assert sum_of_products([1, 0], ["A"]) == "!A"
    # majority of three: three products of two literals, no fewer
    assert sum_of_products([0, 0, 0, 1, 0, 1, 1, 1], ["A", "B", "C"]).count("|") == 2


# ---- small netlists ----

def test_inverter():
    r = case("inv", "ws_inv")
    assert (r["inputs"], r["outputs"], r["supply"], r["ground"]) == (["A"], ["Y"], "VPWR", "VGND")
    assert r["bodies"] == {"VNB": "pwell", "VPB": "nwell"}
    assert same_function(r, "Y", "!A")
    assert arcs(r) == [("Y", "A", "", "negative_unate")]
    assert r["senses"] == {"Y": {"A": "negative_unate"}} and r["groups"] == []


def test_extracted_style_inverter_equals_plain():
    plain, extracted = case("inv", "ws_inv"), case("inv_extracted", "ws_inv")
    assert {k: plain[k] for k in SAME} == {k: extracted[k] for k in SAME}


def test_nand3():
    r = case("nand3", "ws_nand3")
    assert same_function(r, "Y", "!(A&B&C)")
    assert r["functions"]["Y"] == "(!A) | (!B) | (!C)"
    assert arcs(r) == [("Y", "A", "B&C", "negative_unate"), ("Y", "B", "A&C", "negative_unate"),
                       ("Y", "C", "A&B", "negative_unate")]
    assert r["arcs"][0]["sdf_cond"] == "B&C" and r["arcs"][0]["side"] == {"B": 1, "C": 1}
    assert r["senses"] == {"Y": {"A": "negative_unate", "B": "negative_unate", "C": "negative_unate"}}


def test_nand3_both_orders_equals_plain():
    plain, swapped = case("nand3", "ws_nand3"), case("nand3_both_orders", "ws_nand3")
    assert {k: plain[k] for k in SAME} == {k: swapped[k] for k in SAME}


def test_aoi21():
    r = case("aoi21", "ws_aoi21")
    assert same_function(r, "Y", "!((A1&A2)|B1)")
    assert arcs(r) == [
        ("Y", "A1", "A2&!B1", "negative_unate"),
        ("Y", "A2", "A1&!B1", "negative_unate"),
        ("Y", "B1", "!A1&!A2", "negative_unate"),
        ("Y", "B1", "!A1&A2", "negative_unate"),
        ("Y", "B1", "A1&!A2", "negative_unate"),
    ]
    assert r["senses"] == {"Y": {"A1": "negative_unate", "A2": "negative_unate", "B1": "negative_unate"}}


def test_two_stages_in_graph_order():
    r = case("and2", "ws_and2")
    assert r["outputs"] == ["X"] and same_function(r, "X", "A&B")
    assert arcs(r) == [("X", "A", "B", "positive_unate"), ("X", "B", "A", "positive_unate")]


def test_non_unate_is_the_union_of_arc_senses():
    from ward_stack.discover import arcs_of
    found, senses = arcs_of(["A", "B"], ["Y"], {"Y": [0, 1, 1, 0]})
    assert [(a["related_pin"], a["when"], a["timing_sense"]) for a in found] == [
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
        ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")]
    assert senses == {"Y": {"A": "non_unate", "B": "non_unate"}}


def test_floating_node_is_an_error_naming_node_and_vector():
    with pytest.raises(WardError, match=r"node Y is not 0 or 1 at A=1 B=0: neither pull-up nor pull-down"):
        case("floating", "ws_floating")


def test_loop_is_an_error():
    with pytest.raises(WardError, match=r"loop .*combinational"):
        case("loop", "ws_loop")


# ---- kit cells: plain (kit) and extracted netlists give the same discovery ----

@pytest.mark.parametrize("kind", ["rc", "c"])
@pytest.mark.parametrize("cell", [NAND2_8, A22OI_2])
def test_plain_and_extracted_discovery_are_identical(cell, kind):
    plain = discover(read_subckt(Kit().spice, cell))
    extracted = discover(read_subckt((EXTRACTED if kind == "rc" else EXTRACTED / "c") / f"{cell}.spice", cell))
    assert {k: plain[k] for k in SAME} == {k: extracted[k] for k in SAME}
    assert (plain["supply"], plain["ground"], plain["bodies"]) == ("VPWR", "VGND", {"VNB": "pwell", "VPB": "nwell"})


def test_nand2_8():
    r = discover(read_subckt(Kit().spice, NAND2_8))
    assert r["inputs"] == ["A", "B"] and r["outputs"] == ["Y"]
    assert same_function(r, "Y", "!(A&B)")
    assert arcs(r) == [("Y", "A", "B", "negative_unate"), ("Y", "B", "A", "negative_unate")]
    # the layout that other stages read (tests/cases/nand2_discover.json) is a subset of discovery's
    shared = json.loads((CASES / "nand2_discover.json").read_text())
    assert {k: r[k] for k in shared} == shared


def test_a22oi_2():
    r = discover(read_subckt(Kit().spice, A22OI_2))
    assert r["inputs"] == ["A1", "A2", "B1", "B2"] and r["outputs"] == ["Y"]
    assert same_function(r, "Y", "!((A1&A2)|(B1&B2))")
    assert r["functions"]["Y"] == "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)"
    assert len(r["arcs"]) == 12
    assert {a["timing_sense"] for a in r["arcs"]} == {"negative_unate"}
    for pin in r["inputs"]:
        assert sum(a["related_pin"] == pin for a in r["arcs"]) == 3
    assert [a["when"] for a in r["arcs"] if a["related_pin"] == "A1"] == ["A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]
    assert all(a["when"] == a["sdf_cond"] for a in r["arcs"])
    assert r["senses"] == {"Y": {p: "negative_unate" for p in r["inputs"]}}


# ---- command line ----

def test_cli_discover_prints_and_writes_json(tmp_path, capsys):
    netlists = tmp_path / "netlists" / "tt"
    netlists.mkdir(parents=True)
    shutil.copy(CASES / "discover_aoi21.spice", netlists / "ws_aoi21.spice")
    assert cli_discover(Namespace(cell="ws_aoi21", netlist=None, json=True, build=str(tmp_path), kit="sky130A")) == 0
    out = capsys.readouterr().out
    assert "function Y = " in out
    assert "related_pin B1" in out and "when !A1&A2" in out and "negative_unate" in out
    written = json.loads((tmp_path / "discover" / "ws_aoi21.json").read_text())
    assert written == case("aoi21", "ws_aoi21") | {"netlist": str(netlists / "ws_aoi21.spice")}
    assert [p.name for p in (tmp_path / "discover").iterdir()] == ["ws_aoi21.json"]


def test_cli_discover_errors(tmp_path):
    args = Namespace(cell="ws_aoi21", netlist=None, json=False, build=str(tmp_path), kit="sky130A")
    with pytest.raises(WardError, match=r"run `ward-stack netlists --cells ws_aoi21` first"):
        cli_discover(args)
    args.netlist = str(CASES / "discover_aoi21.spice")
    args.cell = "sky130_fd_sc_hd__foo"
    with pytest.raises(WardError, match=r"no \.subckt sky130_fd_sc_hd__foo"):
        cli_discover(args)


def test_kit_and3_4_inner_stage_is_evaluated_first():
    r = discover(read_subckt(Kit().spice, "sky130_fd_sc_hd__and3_4"))
    assert r["inputs"] == ["A", "B", "C"] and r["outputs"] == ["X"]
    assert same_function(r, "X", "A&B&C")
    assert arcs(r) == [("X", "A", "B&C", "positive_unate"), ("X", "B", "A&C", "positive_unate"),
                       ("X", "C", "A&B", "positive_unate")]
