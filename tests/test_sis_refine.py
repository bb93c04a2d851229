"""Tests of the SIS refinement's rounds: only new cells are probed, and a splitting mid-point is a grid point."""

import copy
import itertools
import json
import math
from pathlib import Path

import pytest

from ward_stack import sis
from ward_stack.cells import Cell, out_edges
from ward_stack.grid import geometric, middles
from ward_stack.kit import Kit
from ward_stack.sets import load_set

from conftest import keep_entries

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_8"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
PS, FF = 1e-12, 1e-15
VDD = 1.8


def delay(slew, load):
    """A delay that rises with load, with a bump of 30 ps around 150 ps and 30 fF in log slew and log load that a 7x7
    grid misses in both axes."""
    bump = math.exp(-(math.log(slew / (150 * PS)) / 0.6) ** 2 - (math.log(load / (30 * FF)) / 0.6) ** 2)
    return 50 * PS + 0.2 * slew + load * PS / FF + 30 * PS * bump


class StandIn:
    """Answers each SIS deck from delay(), and records every (arc, slew, load) it is asked for, in order of rounds."""
    jobs = 2

    def __init__(self):
        self.asked = []

    def run(self, decks, label):
        found = []
        for deck in decks:
            values = {}
            for index, (arc, slew, load) in enumerate(deck.entries):
                self.asked.append((label, arc["related_pin"], slew, load))
                edge1, edge2 = out_edges(arc)
                for run, edge in ((1, edge1), (2, edge2)):
                    values |= {f"p{index}_d{run}": delay(slew, load), f"p{index}_s{run}": 40 * PS + load * PS / FF,
                               f"p{index}_v{run}": VDD if edge == "rise" else 0.0, f"p{index}_qin{run}": 2e-15,
                               f"p{index}_qs{run}": -1e-14, f"p{index}_qn{run}": -1e-15}
                    for pin in ("A", "B"):
                        related = 0.0 if run == 1 else VDD
                        level = related if pin == arc["related_pin"] else VDD * arc["side"][pin]
                        values[f"p{index}_level{run}_{pin.lower()}"] = level
                values |= {f"p{index}_is{k}": -1e-9 for k in range(4)}
            found.append(values)
        return found


@pytest.fixture
def stand_in(monkeypatch):
    keep_entries(monkeypatch, sis, "sis_deck")
    return StandIn()


def swept(stand_in, rounds):
    setting = copy.deepcopy(load_set("hold-signoff"))
    setting["refine"]["rounds"] = rounds
    discovery = json.loads((CASES / "nand2_discover.json").read_text())
    kit = Kit()
    cell = Cell(CELL, discovery, f".include {CELL}.spice", PORTS, kit.header("tt"), kit, setting,
                list(discovery["arcs"])[:1])
    work, _ = sis.sweep_arcs([cell], setting, stand_in, {CELL: 900 * FF}, {})
    return work[0], (geometric(setting["sis"]["slew_min"], cell.max_transition, setting["sis"]["slew_points"]),
                     geometric(setting["sis"]["load_min"], 900 * FF, setting["sis"]["load_points"]))


def test_a_later_round_probes_only_the_cells_that_new_lines_made(stand_in):
    item, (slews, loads) = swept(stand_in, 1)
    first = [(slew, load) for label, _, slew, load in stand_in.asked if label == "sis"]
    second = [(slew, load) for label, _, slew, load in stand_in.asked if label == "refine-r1"]
    grid = set(itertools.product(item["slews"], item["loads"]))
    print(f"round 0: {len(first)} points, round 1: {len(second)} points, grid {len(item['slews'])}x{len(item['loads'])}")
    assert set(first) == set(itertools.product(slews, loads)) | set(middles(slews, loads))
    assert len(item["slews"]) > len(slews) and len(item["loads"]) > len(loads)

    # round 1 asks the grid points not simulated and the middles of cells that round 0 did not check
    new_middles = set(middles(item["slews"], item["loads"])) - set(first)
    assert set(second) == (grid - set(first)) | new_middles
    assert 0 < len(new_middles) < len(middles(item["slews"], item["loads"]))
    assert len(first) + len(second) == len(set(first) | set(second))


def test_a_mid_point_on_both_new_lines_is_a_grid_point_and_is_not_simulated_again(stand_in):
    item, (slews, loads) = swept(stand_in, 1)
    later = {(slew, load) for label, _, slew, load in stand_in.asked if label != "sis"}
    kept = [point for point in middles(slews, loads) if point[0] in item["slews"] and point[1] in item["loads"]]
    print(f"{len(kept)} round-0 mid-points lie on both of their new lines")
    assert kept, "no mid-point of round 0 split its cell in both axes"
    assert not set(kept) & later
    assert all(point in item["points"] for point in kept)
