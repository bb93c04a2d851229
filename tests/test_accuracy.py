"""Tests of the SIS accuracy report."""

import hashlib
import json
import math
from pathlib import Path

import pytest

from ward_stack import cli
from ward_stack.accuracy import SOURCES, histogram_text, read_arcs, read_reference
from ward_stack.errors import WardError
from ward_stack.histogram import worst

ROOT = Path(__file__).resolve().parents[1]
# made-up values: five cell_rise rows of nand2_8, one row of each other table, and one row of inv_1
CASE = ROOT / "tests" / "cases" / "accuracy_reference.csv"
SMOKE = str(ROOT / "sets" / "smoke.toml")
CELL = "sky130_fd_sc_hd__nand2_8"
# An excerpt of what signoff 1.6c wrote in build/signoff/ward-stack after `make flow` at d8934d7: inv_1's
# reference rows at the first slew index, and its arcs items.
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_inv_1"
INV = "sky130_fd_sc_hd__inv_1"


def arcs_items(cell=CELL):
    """One timing item per table of the cell (made-up values), and one leakage item, as signoff's arcs check
    writes them."""
    items = [{"name": f"{cell}/tt/leakage/mean", "status": "pass", "text": "made up"}]
    values = {("delay", "rise"): (101.0, 100.0), ("delay", "fall"): (99.0, 100.0), ("slew", "rise"): (50.0, 50.0),
              ("slew", "fall"): (52.0, 50.0)}
    for (kind, edge), (table, ngspice) in values.items():
        items.append({"name": f"{cell}/tt/{kind}/A-Y@B/{edge}", "status": "pass", "gate": True, "table_ps": table,
                      "ngspice_ps": [ngspice, ngspice]})
    items.append({"name": f"{cell}/tt/delay/A-Y@B/rise/between", "status": "pass", "gate": True, "table_ps": 97.0,
                  "ngspice_ps": [100.0, 100.0]})
    return items


def make_build(root: Path, csv_text=None, items=None, library=b"library text\n"):
    """A build folder as make flow and signoff leave it, under root/build."""
    build = root / "build"
    signoff = build / "signoff" / "ward-stack"
    (signoff / "models").mkdir(parents=True)
    (signoff / "models" / "reference.tt.csv").write_text(CASE.read_text() if csv_text is None else csv_text)
    (build / "lib" / "tt").mkdir(parents=True)
    (build / "lib" / "tt" / f"{CELL}.lib").write_bytes(library)
    (build / "sweep" / "smoke").mkdir(parents=True)
    (build / "sweep" / "smoke" / f"{CELL}.json").write_text(json.dumps(
        {"commit": "abc1234", "date": "2026-01-02", "ngspice": "ngspice-45 : Circuit level simulation program"}))
    report = {"version": "1.6c", "name": "ward-stack", "verdict": "PARTIAL", "not_run": ["faults"],
              "inputs": {f"build/lib/tt/{CELL}.lib": hashlib.sha256(b"library text\n").hexdigest()},
              "figures": {"kit_median_error_tt_plain_pct": 12.5},
              "checks": {"reference": {"status": "pass", "items": []},
                         "arcs": {"status": "pass", "items": arcs_items() if items is None else items}}}
    (signoff / "report.json").write_text(json.dumps(report))
    return build


def edges_of(row: str) -> tuple[float, float]:
    """The two edges of a text histogram row `[left, right)  ###  count`."""
    left, right = row[1:row.index(")")].split(",")
    return float(left), float(right)


def run(root: Path, monkeypatch, capsys) -> tuple[int, str, str]:
    monkeypatch.chdir(root)
    code = cli.main(["--build", "build", "report", "accuracy", "--set", SMOKE, "--cells", CELL])
    out, err = capsys.readouterr()
    print(out, err)
    return code, out, err


# ---- bins ----

@pytest.mark.parametrize("source", ["kit", "ngspice"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_value_just_past_a_bin_edge_lands_in_the_next_bin(source, sign):
    width = SOURCES[source]["text"]
    edge = sign * 2 * width
    below, past = math.nextafter(edge, -math.inf), math.nextafter(edge, math.inf)
    lines = histogram_text([below, past], source, "edge").splitlines()
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith("[")]
    assert len(rows) == 2 and rows[0].endswith("  1") and rows[1].endswith("  1")
    assert edges_of(rows[0])[1] == edges_of(rows[1])[0] == edge


@pytest.mark.parametrize("source", ["kit", "ngspice"])
def test_values_just_past_the_limit_go_to_the_open_bins_on_both_sides(source):
    width, limit = SOURCES[source]["text"], SOURCES[source]["limit"]
    values = [math.nextafter(-limit, -math.inf), -limit, math.nextafter(limit, -math.inf), limit]
    lines = histogram_text(values, source, "limit").splitlines()
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith("[")]
    counts = [int(row.split()[-1]) for row in rows]
    assert edges_of(rows[0]) == (-math.inf, -limit) and edges_of(rows[1])[0] == -limit
    assert edges_of(rows[-1]) == (limit, math.inf) and edges_of(rows[-2])[1] == limit
    assert len(rows) == 2 + round(2 * limit / width)
    assert counts[:2] == [1, 1] and counts[-2:] == [1, 1] and sum(counts) == 4
    assert lines[-1] == f"worst -{limit:.3f} %"


# ---- worst ----

@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0),
    ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
    ([0.5, -0.25, 0.1], 0.5),
])
def test_worst_is_the_greatest_magnitude_with_its_sign(values, expected):
    print(f"worst of {values}: {worst(values)}")
    assert worst(values) == expected
    assert worst(list(reversed(values))) == expected


def test_worst_of_equal_magnitudes_is_the_positive_one():
    assert worst([-4.0, 4.0]) == worst([4.0, -4.0]) == 4.0


# ---- the reference table ----

def test_median_and_worst_printed_for_one_cell(tmp_path, monkeypatch, capsys):
    # cell_rise rows of nand2_8 in tests/cases/accuracy_reference.csv, error (own - kit) / |kit|:
    #   11 against 10: +10%;  8 against 10: -20%;  10.5 against 10: +5%;  -9 against -10: +10%;  19 against 20: -5%
    # sorted -20, -5, +5, +10, +10, so the median is +5% and the worst -20%
    make_build(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    lines = out.splitlines()
    start = lines.index("nand2_8 cell_rise, (own - kit) / |kit|, bins of 5 %")
    summary = lines[start + 1:start + 10]
    assert "count 5, median 5.0 %, least -20.0 %, greatest 10.0 %" in summary
    assert "worst -20.000 %" in summary

    # the report's row and what it did not compare
    report = (tmp_path / "reports" / "sis-accuracy.md").read_text()
    assert "| nand2_8 | cell_rise | 5 | +5.00% | -20.00% | 2 (1, 1) | -1.000% | -3.000% |" in report
    assert "- reference rows of sky130_fd_sc_hd__inv_1: 1" in report and "- arcs items of kind leakage: 1" in report
    assert "commit abc1234 on 2026-01-02 with ngspice-45." in report
    assert "The `reference` check gave pass, with the kit median errors tt plain 12.50%" in report
    assert (tmp_path / "reports" / "sis-accuracy" / f"{CELL}.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("row, says", [
    (f"{CELL},A-Y@B,combinational,cell_rise,0 0,1l.5,10", r"line 11: own_ps is '1l.5', not a number"),
    (f"{CELL},A-Y@B,combinational,cell_rise,0 0,11", "line 11: 6 fields where the header has 7"),
    (f"{CELL},A-Y@B,combinational,cell_rise,0 0,11,nan", "line 11: kit_ps is 'nan', not a finite number"),
    (f"{CELL},A-Y@B,combinational,cell_rise,0 0,11,0", "line 11: own_ps is compared with 0 ps"),
    (f"{CELL},A-Y@B,combinational,cell_rise,0 x,11,10", "line 11: index '0 x' is not whole numbers"),
    (f"{CELL},A-Y@B,combinational,rise_power,0 0,11,10", "line 11: table 'rise_power' is none of"),
])
def test_a_garbled_row_fails(tmp_path, row, says):
    path = tmp_path / "reference.tt.csv"
    path.write_text(CASE.read_text() + row + "\n")
    with pytest.raises(WardError, match=says) as caught:
        read_reference(path, [CELL])
    print(caught.value)


@pytest.mark.parametrize("column", ["kit_ps", "own_ps", "table", "cell"])
def test_a_missing_column_fails(tmp_path, column):
    lines = CASE.read_text().splitlines()
    drop = lines[0].split(",").index(column)
    path = tmp_path / "reference.tt.csv"
    path.write_text("\n".join(",".join(field for i, field in enumerate(line.split(",")) if i != drop)
                              for line in lines) + "\n")
    with pytest.raises(WardError, match=f"has no column {column} ") as caught:
        read_reference(path, [CELL])
    print(caught.value)


def test_a_cell_without_rows_of_one_table_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if "fall_transition" not in line) + "\n")
    with pytest.raises(WardError, match=f"has no fall_transition row of {CELL}"):
        read_reference(path, [CELL])


def test_an_empty_reference_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("")
    with pytest.raises(WardError, match="is empty"):
        read_reference(path, [CELL])


# ---- the arcs items ----

@pytest.mark.parametrize("key", ["table_ps", "ngspice_ps"])
def test_arcs_items_without_table_or_ngspice_values_fail(tmp_path, key):
    items = arcs_items()
    for item in items:
        item.pop(key, None)
    build = make_build(tmp_path, items=items)
    with pytest.raises(WardError, match=f"delay/A-Y@B/rise' has no {key}") as caught:
        read_arcs(build / "signoff" / "ward-stack" / "report.json", [CELL])
    print(caught.value)


@pytest.mark.parametrize("change, says", [
    ({"ngspice_ps": [100.0, 101.0]}, r"ngspice_ps is \[100.0, 101.0\], not one value"),
    ({"ngspice_ps": []}, "ngspice_ps is \\[\\], not one value"),
    ({"table_ps": "101"}, "table_ps is .101., not a number or a list of numbers"),
    ({"name": f"{CELL}/tt/delay/A-Y@B/up"}, "is not CELL/CORNER/delay/ARC/EDGE"),
    ({"name": f"{CELL}/tt"}, "is not CELL/CORNER/KIND"),
])
def test_a_garbled_arcs_item_fails(tmp_path, change, says):
    items = arcs_items()
    items[1].update(change)
    build = make_build(tmp_path, items=items)
    with pytest.raises(WardError, match=says) as caught:
        read_arcs(build / "signoff" / "ward-stack" / "report.json", [CELL])
    print(caught.value)


def test_arcs_items_on_and_between_grid_points(tmp_path):
    # cell_rise: 101 against 100 on the grid gives +1%, 97 against 100 between grid points -3%
    build = make_build(tmp_path)
    errors, points, others = read_arcs(build / "signoff" / "ward-stack" / "report.json", [CELL])
    print(errors, points, others)
    assert errors[CELL, "cell_rise"] == [1.0, -3.0] and points[CELL, "cell_rise"] == [1, 1]
    assert errors[CELL, "fall_transition"] == [4.0] and points[CELL, "fall_transition"] == [1, 0]
    assert others == {"arcs items of kind leakage": 1}


def test_a_report_without_arcs_items_fails(tmp_path):
    build = make_build(tmp_path)
    path = build / "signoff" / "ward-stack" / "report.json"
    path.write_text(json.dumps({"checks": {"reference": {}}}))
    with pytest.raises(WardError, match="checks has no key 'arcs'"):
        read_arcs(path, [CELL])


# ---- signoff's own layout ----

def test_signoff_files_are_read_as_signoff_writes_them():
    # first cell_fall row: own 10.2636 ps against the kit's 14.3656 ps, -4.102 / 14.3656 = -28.554%
    # delay/A-Y/rise on the grid: table 96.37665 ps against ngspice 96.40534 ps, -0.02869 / 96.40534 = -0.0298%
    errors, others = read_reference(FIXTURE / "reference.tt.csv", [INV])
    print({key: len(values) for key, values in errors.items()}, others)
    assert {len(values) for values in errors.values()} == {15} and not others
    assert errors[INV, "cell_fall"][0] == pytest.approx(-28.554, abs=0.001)
    errors, points, others = read_arcs(FIXTURE / "report.json", [INV])
    print(errors, points, others)
    assert errors[INV, "cell_rise"][0] == pytest.approx(-0.0298, abs=0.0001)
    assert all(value == [1, 1] for value in points.values())
    assert others == {"arcs items of kind leakage": 3, "arcs items of kind capacitance": 1, "arcs items of kind energy": 1}


# ---- the command ----

@pytest.mark.parametrize("missing", ["signoff/ward-stack/models/reference.tt.csv", "signoff/ward-stack/report.json",
                                     f"sweep/smoke/{CELL}.json", f"lib/tt/{CELL}.lib"])
def test_a_missing_file_fails_in_one_line(tmp_path, monkeypatch, capsys, missing):
    build = make_build(tmp_path)
    (build / missing).unlink()
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("ward-stack report: error: ") and Path(missing).name in err
    assert not (tmp_path / "reports" / "sis-accuracy.md").exists()


def test_a_reference_table_that_is_no_text_fails_in_one_line(tmp_path, monkeypatch, capsys):
    build = make_build(tmp_path)
    table = build / "signoff" / "ward-stack" / "models" / "reference.tt.csv"
    table.write_bytes(b"\x89PNG\r\n" + bytes(range(256)))
    code, out, err = run(tmp_path, monkeypatch, capsys)
    print(f"\na binary reference table: exit {code}: {err.strip()}")
    assert code == 2 and len(err.splitlines()) == 1
    assert "signoff reference table build/signoff/ward-stack/models/reference.tt.csv is not text" in err
    assert not (tmp_path / "reports" / "sis-accuracy.md").exists()


def test_a_library_other_than_the_judged_one_fails(tmp_path, monkeypatch, capsys):
    make_build(tmp_path, library=b"another library\n")
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 2 and "is not the library that" in err and len(err.splitlines()) == 1
