"""Shared test set-up."""

import pytest

# The interrupted sweeps run ahead of the smoke pipeline, which then reads their nand2_8 decks from the cache.
AHEAD, BEHIND = "test_interrupt.py", "test_figures.py"


def pytest_collection_modifyitems(session, config, items):
    # move the interrupt tests in front of the first smoke pipeline test
    ahead = [item for item in items if item.path.name == AHEAD]
    rest = [item for item in items if item.path.name != AHEAD]
    place = next((k for k, item in enumerate(rest) if item.path.name == BEHIND), None)
    if ahead and place is not None:
        items[:] = rest[:place] + ahead + rest[place:]


@pytest.fixture(scope="session")
def smoke_cache(tmp_path_factory):
    """Cache entries of nand2_8's smoke sweep, left by the interrupt test for the smoke pipeline. A deck's cache key
    is its text, which holds the netlist itself and no build path, so the entries serve any build of the same cell."""
    return tmp_path_factory.mktemp("smoke_cache")


def keep_entries(monkeypatch, module, name):
    """Patches the deck maker `module.name` so that each deck keeps its entries, which a stand-in for the pool reads."""
    real = getattr(module, name)

    def keeping(cell, entries, *args, **kwargs):
        deck = real(cell, entries, *args, **kwargs)
        deck.entries = entries
        return deck

    monkeypatch.setattr(module, name, keeping)


class MisStandIn:
    """A stand-in for the pool that answers each MIS deck from delay(run, slew, load) and transition(run, slew, load),
    with the output at its rails, and records every transient it is asked for as (part, run key, slew, load)."""
    jobs = 2

    def __init__(self, delay, transition):
        self.delay, self.transition, self.asked = delay, transition, []

    def run(self, decks, label):
        found = []
        for deck in decks:
            values = {}
            for index, (run, slew, load) in enumerate(deck.entries):
                self.asked.append((deck.part, run.key, slew, load))
                rail = 1.8 if run.edge == "rise" else 0.0
                values |= {f"p{index}_d": self.delay(run, slew, load), f"p{index}_s": self.transition(run, slew, load),
                           f"p{index}_v0": 1.8 - rail, f"p{index}_v": rail}
            found.append(values)
        return found
