"""Review table references."""

import functools
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"


def literals(pattern):
    return sorted(set(re.findall(pattern, TABLE.read_text())))


# read the test files once
@functools.cache
def defined_tests():
    return {match for path in (ROOT / "tests").glob("test_*.py")
            for match in re.findall(r"^def (test_\w+)", path.read_text(), re.M)}


@pytest.mark.parametrize("name", literals(r"``(test_\w+)``"))
def test_each_named_test_exists(name):
    assert name in defined_tests(), f"doc/design_review.rst names {name}, which no test file defines"


@pytest.mark.parametrize("key", literals(r"``(plan:[\w:.-]+)``"))
def test_each_named_pending_row_exists(key):
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    assert key in rows, f"doc/design_review.rst names pending row {key}, which signoff/pending does not hold"


@pytest.mark.parametrize("name", literals(r"``\[\[fault\]\]`` ``(\w+)``"))
def test_each_named_fault_exists(name):
    config = tomllib.loads((ROOT / "signoff" / "ward-stack.toml").read_text())
    assert name in {fault.get("name") for fault in config.get("fault", [])}


def test_the_table_names_tests_rows_and_faults():
    assert literals(r"``(test_\w+)``") and literals(r"``(plan:[\w:.-]+)``")
    assert literals(r"``\[\[fault\]\]`` ``(\w+)``") == ["least_speedup", "pmos_length_doubled", "series_as_parallel",
                                                     "when_tables_swapped"]
