"""Packed SIS decks in ngspice on a22oi_2's kit netlist."""

import re

import pytest

from ward_stack import cells, sets, sis, spice
from ward_stack.discover import discover
from ward_stack.errors import WardError
from ward_stack.kit import Kit
from ward_stack.netlist import read_subckt
from ward_stack.netlists import subckt_text

CELL = "sky130_fd_sc_hd__a22oi_2"
SLEW, LOAD, MAX_LOAD = 40e-12, 20e-15, 135e-15
SIDES = ({"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 1, "B2": 0})


@pytest.fixture(scope="module")
def a22oi():
    kit = Kit()
    subckt = read_subckt(kit.spice, CELL)
    discovery = discover(subckt)
    setting = sets.load_set("smoke")
    cell = cells.Cell(CELL, discovery, subckt_text(kit.spice, CELL), list(subckt.ports), kit.header("tt"), kit, setting,
                      list(discovery["arcs"]))
    arcs = [next(arc for arc in discovery["arcs"] if arc["related_pin"] == "A1" and arc["side"] == side) for side in SIDES]
    return cell, arcs


def simulate(cell, entries, folder, edit=None):
    deck = sis.sis_deck(cell, entries, MAX_LOAD, "packing")
    if edit:
        deck.text = edit(deck.text)
    values = spice.run_deck(deck, folder, folder / "build", cache=folder / "cache")
    return deck, values


@pytest.fixture(scope="module")
def alone(a22oi, tmp_path_factory):
    cell, arcs = a22oi
    found = []
    for k, arc in enumerate(arcs):
        folder = tmp_path_factory.mktemp(f"alone{k}")
        deck, values = simulate(cell, [(arc, SLEW, LOAD)], folder)
        found.append(sis.read_sis(cell, [(arc, SLEW, LOAD)], MAX_LOAD, deck, values)[0])
    print("packing: A1 alone at", [f"{one['cell_fall'] * 1e12:.2f} ps" for one in found])
    return found


def test_the_two_side_states_give_delays_apart(alone):
    # The test below can only tell the states apart where their delays differ.
    assert abs(alone[0]["cell_fall"] / alone[1]["cell_fall"] - 1) > 0.02


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_packed_point_reads_its_own_side_state(a22oi, alone, tmp_path, order):
    cell, arcs = a22oi
    entries = [(arcs[k], SLEW, LOAD) for k in order]
    deck, values = simulate(cell, entries, tmp_path)
    for k, one in zip(order, sis.read_sis(cell, entries, MAX_LOAD, deck, values)):
        for name, value in one.items():
            assert value == pytest.approx(alone[k][name], rel=1e-3, abs=0), (order, k, name)


def test_a_wrong_side_level_fails(a22oi, tmp_path):
    cell, arcs = a22oi
    entries = [(arcs[0], SLEW, LOAD), (arcs[1], SLEW, LOAD)]

    # hold B1 low in the second point too, as a deck that forgot to move it would
    def stale(text):
        vectors = re.findall(r"^alter @vin_B1\[pwl\] = .*$", text, re.M)
        assert len(vectors) == 4 and " 1.8 " in vectors[2]
        return text.replace(vectors[2], vectors[0])

    deck, values = simulate(cell, entries, tmp_path, stale)
    with pytest.raises(WardError, match=r"point 1 \(arc Y<-A1 when A2&B1&!B2 .*\): input B1 is at 0\.000 V at t1 of "
                                        r"the rising transient, not at the 1\.8 V"):
        sis.read_sis(cell, entries, MAX_LOAD, deck, values)


def test_a_failed_measurement_names_the_arc_and_the_point(a22oi, tmp_path):
    cell, arcs = a22oi
    entries = [(arcs[0], SLEW, LOAD), (arcs[1], SLEW, 2 * LOAD)]

    # ask the second point's output for a level it never reaches
    def unreachable(text):
        line = next(line for line in text.splitlines() if line.startswith("meas tran p1_d1 "))
        return text.replace(line, re.sub(r"targ v\(Y\) val=\S+", "targ v(Y) val=2.5", line))

    with pytest.raises(WardError, match=r"measurements p1_d1 at point 1 \(arc Y<-A1 when A2&B1&!B2 at slew 40 ps, "
                                        r"load 40 fF\)"):
        simulate(cell, entries, tmp_path, unreachable)
