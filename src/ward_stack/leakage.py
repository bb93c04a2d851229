"""Leakage per input state."""

import itertools
import math

from .cells import Cell, input_sources
from .decks import Deck, render
from .errors import WardError


def leakage_deck(cell: Cell) -> tuple[Deck, list]:
    inputs = cell.discovery["inputs"]
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    values = cell.common() | {"INPUTS": input_sources(cell, "dc 0")}
    sources = ["vsupply", "vnwell"] + [f"vin_{pin}" for pin in inputs]
    blocks, expected, labels = [], [], []
    for index, state in enumerate(states):
        alter = "\n".join(f"alter @vin_{pin}[dc] = {cell.vdd * level:g}" for pin, level in state.items())
        currents = "\n".join(f"let p{index}_i{k} = i({source})\nprint p{index}_i{k}" for k, source in enumerate(sources))
        blocks.append({"P": index, "ALTER": alter, "CURRENTS": currents})
        expected += [f"p{index}_i{k}" for k in range(len(sources))]
        labels.append("state " + " ".join(f"{pin}={level}" for pin, level in state.items()))
    text = render("leakage.sp", values, blocks)
    return Deck(f"leakage/{cell.name}", text, expected, 0, "leakage", labels), states


def read_leakage(cell: Cell, states, values) -> list[dict]:
    """Power delivered by every source that holds a voltage: supply and nwell at vdd, inputs at their levels."""
    inputs = cell.discovery["inputs"]
    found = []
    for index, state in enumerate(states):
        volts = [cell.vdd, cell.vdd] + [cell.vdd * state[pin] for pin in inputs]
        power = sum(-level * values[f"p{index}_i{k}"] for k, level in enumerate(volts))
        when = "&".join(("" if state[pin] else "!") + pin for pin in inputs)
        if not math.isfinite(power) or power <= 0:
            raise WardError(f"deck leakage/{cell.name} state {when}: the sources deliver {power:g} W, which is no leakage")
        found.append({"when": when, "state": state, "power": power})
    return found
