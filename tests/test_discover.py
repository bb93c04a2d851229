"""Tests of discovery and the shipped-Liberty reader."""

import itertools
import json
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from ward_stack.discover import cli_discover, discover, sum_of_products
from ward_stack.logic import truth_table
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.netlist import read_subckt, spice_number
from ward_stack.reference import read_cell
from ward_stack.switch import build

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
NAND2_8 = "sky130_fd_sc_hd__nand2_8"
A22OI_2 = "sky130_fd_sc_hd__a22oi_2"
XOR3 = [f"sky130_fd_sc_hd__{name}_{size}" for name in ("xor3", "xnor3") for size in (1, 2, 4)]
SAME = ("cell", "inputs", "outputs", "supply", "ground", "bodies", "functions", "truth", "arcs", "senses", "groups")


def case(name, cell):
    return discover(read_subckt(CASES / f"discover_{name}.spice", cell))


def arcs(result):
    return [(arc["pin"], arc["related_pin"], arc["when"], arc["timing_sense"]) for arc in result["arcs"]]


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
    subckt = read_subckt(Kit().spice, NAND2_8)
    assert subckt.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.mosfets) == 32 and not subckt.resistors and not subckt.capacitors
    x0 = subckt.mosfets[0]
    assert (x0.name, x0.drain, x0.gate, x0.source, x0.bulk, x0.polarity) == ("X0", "Y", "A", "VPWR", "VPB", "pfet")
    assert (x0.w, x0.l, x0.l_value) == ("1e+06u", "150000u", pytest.approx(0.15))
    lines = Kit().spice.read_text().splitlines()
    assert lines[x0.line - 1].startswith("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt")


def test_extracted_subckt_reads_resistors_and_capacitors():
    subckt = read_subckt(EXTRACTED / f"{NAND2_8}.spice", NAND2_8)
    assert len(subckt.mosfets) == 32 and len(subckt.resistors) == 307 and len(subckt.capacitors) == 111
    assert {mosfet.l for mosfet in subckt.mosfets} == {"0.15"}
    assert all(mosfet.l_value == pytest.approx(0.15) for mosfet in subckt.mosfets)


def test_continuation_comments_and_keyword_case():
    subckt = read_subckt(CASES / "discover_nand3_both_orders.spice", "ws_nand3")
    assert subckt.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    x2 = subckt.mosfets[2]
    assert (x2.name, x2.drain, x2.gate, x2.source, x2.w, x2.l) == ("X2", "VGND", "C", "a_n2", "650000u", "150000u")
    assert x2.line == 12   # the first of its two lines
    assert subckt.mosfets[0].source == "Y"   # the '$ swapped' comment is dropped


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
    inputs = ["A", "B", "C"]
    assert truth_table("A&B", ["A", "B"]) == "0001"
    assert truth_table("(!A) | (!B)", ["A", "B"]) == "1110"
    assert truth_table("A'+B'", ["A", "B"]) == "1110"
    assert truth_table("A B", ["A", "B"]) == truth_table("A*B", ["A", "B"]) == "0001"
    assert truth_table("A^B&C", inputs) == truth_table("(A^B)&C", inputs)      # ^ binds before &
    assert truth_table("A|B&C", inputs) == truth_table("A|(B&C)", inputs)      # & binds before |
    assert truth_table("0", inputs) == "0" * 8 and truth_table("1", inputs) == "1" * 8
    for bad in ("A&", "A&D", "(A|B", "A)"):
        with pytest.raises(WardError):
            truth_table(bad, inputs)


def test_sum_of_products_round_trips_and_is_minimal():
    for count in (1, 2, 3):
        inputs = ["A", "B", "C"][:count]
        for bits in itertools.product((0, 1), repeat=2 ** count):
            expr = sum_of_products(list(bits), inputs)
            assert truth_table(expr, inputs) == "".join(map(str, bits)), expr
    assert sum_of_products([0, 1, 1, 0], ["A", "B"]) in ("(!A&B) | (A&!B)", "(A&!B) | (!A&B)")
    assert sum_of_products([1, 1, 1, 0], ["A", "B"]) == "(!A) | (!B)"
    assert sum_of_products([0, 0, 0, 1], ["A", "B"]) == "A&B"
    assert sum_of_products([1, 0], ["A"]) == "!A"
    # majority of three: three products of two literals, no fewer
    assert sum_of_products([0, 0, 0, 1, 0, 1, 1, 1], ["A", "B", "C"]).count("|") == 2


# ---- small netlists ----

def test_inverter():
    result = case("inv", "ws_inv")
    assert (result["inputs"], result["outputs"], result["supply"], result["ground"]) == (["A"], ["Y"], "VPWR", "VGND")
    assert result["bodies"] == {"VNB": "pwell", "VPB": "nwell"}
    assert same_function(result, "Y", "!A")
    assert arcs(result) == [("Y", "A", "", "negative_unate")]
    assert result["senses"] == {"Y": {"A": "negative_unate"}} and result["groups"] == []


def test_extracted_style_inverter_equals_plain():
    plain, extracted = case("inv", "ws_inv"), case("inv_extracted", "ws_inv")
    assert {key: plain[key] for key in SAME} == {key: extracted[key] for key in SAME}


def test_nand3():
    result = case("nand3", "ws_nand3")
    assert same_function(result, "Y", "!(A&B&C)")
    assert result["functions"]["Y"] == "(!A) | (!B) | (!C)"
    assert arcs(result) == [("Y", "A", "B&C", "negative_unate"), ("Y", "B", "A&C", "negative_unate"),
                       ("Y", "C", "A&B", "negative_unate")]
    assert result["arcs"][0]["sdf_cond"] == "B&C" and result["arcs"][0]["side"] == {"B": 1, "C": 1}
    assert result["senses"] == {"Y": {"A": "negative_unate", "B": "negative_unate", "C": "negative_unate"}}


def test_nand3_both_orders_equals_plain():
    plain, swapped = case("nand3", "ws_nand3"), case("nand3_both_orders", "ws_nand3")
    assert {key: plain[key] for key in SAME} == {key: swapped[key] for key in SAME}


def test_aoi21():
    result = case("aoi21", "ws_aoi21")
    assert same_function(result, "Y", "!((A1&A2)|B1)")
    assert arcs(result) == [
        ("Y", "A1", "A2&!B1", "negative_unate"),
        ("Y", "A2", "A1&!B1", "negative_unate"),
        ("Y", "B1", "!A1&!A2", "negative_unate"),
        ("Y", "B1", "!A1&A2", "negative_unate"),
        ("Y", "B1", "A1&!A2", "negative_unate"),
    ]
    assert result["senses"] == {"Y": {"A1": "negative_unate", "A2": "negative_unate", "B1": "negative_unate"}}


def test_two_stages_in_graph_order():
    result = case("and2", "ws_and2")
    assert result["outputs"] == ["X"] and same_function(result, "X", "A&B")
    assert arcs(result) == [("X", "A", "B", "positive_unate"), ("X", "B", "A", "positive_unate")]


def test_non_unate_is_the_union_of_arc_senses():
    from ward_stack.discover import arcs_of
    found, senses = arcs_of(["A", "B"], ["Y"], {"Y": [0, 1, 1, 0]})
    assert [(arc["related_pin"], arc["when"], arc["timing_sense"]) for arc in found] == [
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
        ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")]
    assert senses == {"Y": {"A": "non_unate", "B": "non_unate"}}


def test_floating_node_is_an_error_naming_node_and_vector():
    with pytest.raises(WardError, match=r"node n1 is not 0 or 1 at A=1 B=0: neither pull-up nor pull-down conducts"):
        case("floating", "ws_floating_inner")


def test_floating_output_is_refused_as_three_state():
    with pytest.raises(WardError, match=r"output Y floats at A=1 B=0 .*three-state outputs are not built yet"):
        case("floating", "ws_floating")


def test_loop_is_an_error():
    with pytest.raises(WardError, match=r"a loop through stages \{Q\} -> \{qn\} -> \{Q\} .*combinational"):
        case("loop", "ws_loop")


def test_stage_holding_state_is_an_error():
    assert [stage.feedback for stage in build(read_subckt(CASES / "discover_keeper.spice", "ws_keeper")).stages
            if stage.feedback] == [["q", "qn"]]
    with pytest.raises(WardError, match=r"node q does not settle at EQ=0: it holds state or oscillates .*"
                                        r"combinational"):
        case("keeper", "ws_keeper")


# ---- kit cells: plain (kit) and extracted netlists give the same discovery ----

@pytest.mark.parametrize("kind", ["rc", "c"])
@pytest.mark.parametrize("cell", [NAND2_8, A22OI_2])
def test_plain_and_extracted_discovery_are_identical(cell, kind):
    plain = discover(read_subckt(Kit().spice, cell))
    extracted = discover(read_subckt((EXTRACTED if kind == "rc" else EXTRACTED / "c") / f"{cell}.spice", cell))
    assert {key: plain[key] for key in SAME} == {key: extracted[key] for key in SAME}
    assert (plain["supply"], plain["ground"], plain["bodies"]) == ("VPWR", "VGND", {"VNB": "pwell", "VPB": "nwell"})


def test_nand2_8():
    result = discover(read_subckt(Kit().spice, NAND2_8))
    assert result["inputs"] == ["A", "B"] and result["outputs"] == ["Y"]
    assert same_function(result, "Y", "!(A&B)")
    assert arcs(result) == [("Y", "A", "B", "negative_unate"), ("Y", "B", "A", "negative_unate")]
    # the layout that other stages read (tests/cases/nand2_discover.json) is a subset of discovery's
    shared = json.loads((CASES / "nand2_discover.json").read_text())
    assert {key: result[key] for key in shared} == shared


def test_a22oi_2():
    result = discover(read_subckt(Kit().spice, A22OI_2))
    assert result["inputs"] == ["A1", "A2", "B1", "B2"] and result["outputs"] == ["Y"]
    assert same_function(result, "Y", "!((A1&A2)|(B1&B2))")
    assert result["functions"]["Y"] == "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)"
    assert len(result["arcs"]) == 12
    assert {arc["timing_sense"] for arc in result["arcs"]} == {"negative_unate"}
    for pin in result["inputs"]:
        assert sum(arc["related_pin"] == pin for arc in result["arcs"]) == 3
    assert [arc["when"] for arc in result["arcs"] if arc["related_pin"] == "A1"] == [
        "A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]
    assert all(arc["when"] == arc["sdf_cond"] for arc in result["arcs"])
    assert result["senses"] == {"Y": {pin: "negative_unate" for pin in result["inputs"]}}


# ---- command line ----

def test_cli_discover_prints_and_writes_json(tmp_path, capsys):
    netlists = tmp_path / "netlists" / "tt"
    netlists.mkdir(parents=True)
    shutil.copy(CASES / "discover_aoi21.spice", netlists / "ws_aoi21.spice")
    assert cli_discover(Namespace(cell="ws_aoi21", cells=None, netlist=None, json=True, build=str(tmp_path), kit="sky130A", confirm=False)) == 0
    out = capsys.readouterr().out
    assert "function Y = " in out
    assert "related_pin B1" in out and "when !A1&A2" in out and "negative_unate" in out
    written = json.loads((tmp_path / "discover" / "ws_aoi21.json").read_text())
    assert written == case("aoi21", "ws_aoi21") | {"netlist": str(netlists / "ws_aoi21.spice")}
    assert [file.name for file in (tmp_path / "discover").iterdir()] == ["ws_aoi21.json"]


def test_cli_discover_errors(tmp_path):
    args = Namespace(cell="ws_aoi21", cells=None, netlist=None, json=False, build=str(tmp_path), kit="sky130A", confirm=False)
    with pytest.raises(WardError, match=r"run `ward-stack netlists --cells ws_aoi21` first"):
        cli_discover(args)
    args.netlist = str(CASES / "discover_aoi21.spice")
    args.cell = "sky130_fd_sc_hd__foo"
    with pytest.raises(WardError, match=r"no \.subckt sky130_fd_sc_hd__foo"):
        cli_discover(args)


def test_kit_and3_4_inner_stage_is_evaluated_first():
    result = discover(read_subckt(Kit().spice, "sky130_fd_sc_hd__and3_4"))
    assert result["inputs"] == ["A", "B", "C"] and result["outputs"] == ["X"]
    assert same_function(result, "X", "A&B&C")
    assert arcs(result) == [("X", "A", "B&C", "positive_unate"), ("X", "B", "A&C", "positive_unate"),
                       ("X", "C", "A&B", "positive_unate")]


# ---- kit cells with pass gates, three-state outputs and state ----

def agrees_with_liberty(result):
    shipped = read_cell(result["cell"])
    assert sorted(shipped) == sorted(result["outputs"])
    for output, reference in shipped.items():
        assert truth_table(reference["function"], result["inputs"]) == result["truth"][output]
        assert reference["related_pins"] == sorted(result["senses"][output])
        assert reference["senses"] == dict(sorted(result["senses"][output].items()))


@pytest.mark.parametrize("cell", XOR3)
def test_xor3_and_xnor3_agree_with_shipped_liberty(cell):
    subckt = read_subckt(Kit().spice, cell)
    assert any(stage.feedback for stage in build(subckt).stages)
    result = discover(subckt)
    assert result["inputs"] == ["A", "B", "C"] and result["outputs"] == ["X"]
    assert same_function(result, "X", "A^B^C" if "__xor3" in cell else "!(A^B^C)")
    assert len(result["arcs"]) == 12
    assert result["senses"] == {"X": {"A": "non_unate", "B": "non_unate", "C": "non_unate"}}
    agrees_with_liberty(result)


def test_kit_three_state_output_is_refused():
    with pytest.raises(WardError, match=r"cell sky130_fd_sc_hd__ebufn_1: output Z floats at A=0 TE_B=1 "
                                        r".*three-state outputs are not built yet"):
        discover(read_subckt(Kit().spice, "sky130_fd_sc_hd__ebufn_1"))


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfxtp_1"])
def test_kit_latch_and_flop_are_refused(cell):
    with pytest.raises(WardError, match=r"a loop through stages .*combinational cells only"):
        discover(read_subckt(Kit().spice, cell))


# ---- the shipped Liberty ----

LIBERTY = CASES / "discover_reference.lib"


def test_reference_reads_kit_nand2_1():
    assert read_cell("sky130_fd_sc_hd__nand2_1") == {
        "Y": {"function": "(!A) | (!B)", "related_pins": ["A", "B"],
              "senses": {"A": "negative_unate", "B": "negative_unate"}}}


def test_reference_senses_are_the_union_over_timing_groups():
    assert read_cell("ws_nand2", LIBERTY) == {
        "Y": {"function": "(!A) | (!B)", "related_pins": ["A", "B"],
              "senses": {"A": "negative_unate", "B": "negative_unate"}}}
    # A is positive then negative, B negative then positive
    assert read_cell("ws_xor2", LIBERTY)["X"]["senses"] == {"A": "non_unate", "B": "non_unate"}


@pytest.mark.parametrize("cell, path, words", [
    ("sky130_fd_sc_hd__foo", None, ['no cell ("sky130_fd_sc_hd__foo") group', "sky130_fd_sc_hd__tt_025C_1v80.lib"]),
    ("ws_nand2", CASES / "discover_nothing_here.lib", ["discover_nothing_here.lib is missing"]),
    ("ws_no_colon", LIBERTY, ["cell ws_no_colon", "liberty-parser cannot read the cell group (from line 59)"]),
    ("ws_cut_short", LIBERTY, ["discover_reference.lib:80", "not closed before the end of the file"]),
    ("ws_bad_sense", LIBERTY, ["timing_sense 'sideways_unate'"]),
    ("ws_no_output", LIBERTY, ["cell ws_no_output: no output pin"]),
])
def test_reference_errors(cell, path, words):
    with pytest.raises(WardError) as error:
        read_cell(cell, path)
    for word in words:
        assert word in str(error.value)
