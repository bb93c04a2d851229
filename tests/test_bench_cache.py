"""Tests of the bench cache."""

import json
from pathlib import Path

import pytest

from ward_stack import spice
from ward_stack.decks import Deck
from ward_stack.errors import WardError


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
