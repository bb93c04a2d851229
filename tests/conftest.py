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
