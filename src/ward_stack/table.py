"""Liberty tables: interpolation and measured values."""

import math

import numpy as np

from .errors import WardError


def _interval(index, x):
    index = np.asarray(index, float)
    if index.ndim != 1 or len(index) < 2 or (np.diff(index) <= 0).any():
        raise WardError(f"an interpolation index must rise through two or more points, not {index.tolist()}")
    low = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    return low, (x - index[low]) / (index[low + 1] - index[low])


def bilinear(index_1, index_2, values, x, y):
    """The value at slew x (index_1, rows) and load y (index_2, columns).

    Past either end of an axis the last interval's line is extended, as Liberty readers do."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise WardError(f"a table of shape {values.shape} does not fit indices of {len(index_1)} and {len(index_2)} points")
    i, u = _interval(index_1, x)
    j, v = _interval(index_2, y)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


# ---------------------------------------------------------------- measured SIS tables

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def full_ramp(header, slew) -> float:
    """A Liberty slew as the full-swing ramp: slew * slew_derate / ((upper - lower) / 100)."""
    share = {name: {edge: float(header[f"{name}_threshold_pct_{edge}"]) / 100 for edge in ("rise", "fall")}
             for name in ("slew_upper", "slew_lower")}
    spans = {edge: share["slew_upper"][edge] - share["slew_lower"][edge] for edge in ("rise", "fall")}
    if abs(spans["rise"] - spans["fall"]) > 1e-12:
        raise WardError(f"the header's slew thresholds differ between rise and fall: {spans}; one ramp serves both edges here")
    return slew * float(header["slew_derate_from_library"]) / spans["rise"]


def delay_floor(header, slew) -> float:
    """The least delay that an input ramp of this slew allows. The output cannot cross its threshold before the input
    starts to move, and the input crosses its own threshold a share of the ramp later: half of it at 50%, the later
    of the rising and the falling crossing otherwise."""
    share = max(float(header["input_threshold_pct_rise"]), 100 - float(header["input_threshold_pct_fall"])) / 100
    return -share * full_ramp(header, slew)


def check_measured(slews, loads, tables, floors, what, source=None):
    """Refuses measured SIS tables that no circuit gives: a value that is not a finite number, a transition that is
    not positive, a delay at or below its row's floor (delay_floor of the row's slew), or a row whose value falls as
    the load grows, because more load never makes an output faster. A delay may be negative above the floor (the
    TAU 2015 slides, page 10, "Exception"). source(i, j), where given, names the deck that measured point (i, j)."""
    def at(i, j):
        return f"slew {slews[i] * 1e12:.4g} ps, load {loads[j] * 1e15:.4g} fF"

    def measured_by(*points):
        if source is None:
            return ""
        decks = list(dict.fromkeys(source(i, j) for i, j in points))
        return f"; measured by deck {decks[0]}" if len(decks) == 1 else f"; measured by decks {' and '.join(decks)}"

    # check each table's shape and values
    for name in TABLES:
        if name not in tables:
            raise WardError(f"{what} has no {name} table")
        rows = tables[name]
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise WardError(f"{what} {name} has {len(rows)} rows of {', '.join(str(len(row)) for row in rows)} values, "
                            f"not {len(slews)} rows of {len(loads)}")
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise WardError(f"{what} {name} at {at(i, j)} is {value!r}, not a finite number{measured_by((i, j))}")
                if name.endswith("transition") and value <= 0:
                    raise WardError(f"{what} {name} at {at(i, j)} is {value * 1e12:.4g} ps, not positive{measured_by((i, j))}")
                if name.startswith("cell") and value <= floors[i]:
                    raise WardError(f"{what} {name} at {at(i, j)} is {value * 1e12:.6g} ps, before the input ramp starts "
                                    f"(the floor is {floors[i] * 1e12:.6g} ps){measured_by((i, j))}")

    # check that each row rises with load
    for name in TABLES:
        for i, row in enumerate(tables[name]):
            for j in range(len(row) - 1):
                if row[j + 1] < row[j]:
                    raise WardError(f"{what} {name} at slew {slews[i] * 1e12:.4g} ps falls from {row[j] * 1e12:.6g} ps "
                                    f"at {loads[j] * 1e15:.4g} fF to {row[j + 1] * 1e12:.6g} ps at "
                                    f"{loads[j + 1] * 1e15:.4g} fF, though more load never makes an output faster"
                                    + measured_by((i, j), (i, j + 1)))
