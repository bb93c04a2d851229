"""R's surface and its domain."""

import math
from bisect import bisect_right

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import WardError


# ---------------------------------------------------------------- R's domain

def in_domain(d_sis, slew, rule) -> bool:
    """Whether R is formed at a point: d_SIS at least the floor and at least the set's share of the input slew."""
    return d_sis >= rule["floor"] and d_sis >= rule["share"] * slew


def runs(flags) -> list[tuple[int, int]]:
    """[start, end) of every run of true flags."""
    found, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index))
            start = None
    return found


def spline(x, y, at) -> float:
    """The not-a-knot cubic spline through (x, y) at `at`; a parabola through three points, a line through two."""
    if len(x) == 2:
        return float(y[0] + (y[1] - y[0]) * (at - x[0]) / (x[1] - x[0]))
    return float(CubicSpline(x, y, bc_type="not-a-knot")(at))


def sides(axis, value) -> list[int]:
    """The intervals of the axis that hold the value: one, or two where it lies on an inner grid line."""
    upper = min(bisect_right(axis, value) - 1, len(axis) - 2)
    return [upper - 1, upper] if upper > 0 and value == axis[upper] else [upper]


class Surface:
    """A value over the aligned grid (rows by slew), known at the grid points of the domain, interpolated by the rule
    of reports/fit.md: along log load in each row, then along log slew."""

    def __init__(self, slews, loads, values, domain):
        self.slews, self.loads = list(slews), list(loads)
        self.x, self.y = np.log(self.slews), np.log(self.loads)
        self.values, self.domain = values, domain

    def cell(self, slew, load):
        """[slew interval, load interval] of a grid cell that holds the point and whose four corners are in the
        domain, or None. A point on a grid line lies in the cells on both sides of it, and the first whole one
        counts."""
        if not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]):
            return None
        for i in sides(self.slews, slew):
            for j in sides(self.loads, load):
                if all(self.domain[row][column] for row in (i, i + 1) for column in (j, j + 1)):
                    return i, j
        return None

    def fitted(self, slew, load) -> bool:
        """Whether the point lies in a grid cell whose four corners are in the domain."""
        return self.cell(slew, load) is not None

    def at(self, slew, load):
        """The fitted value, or None where the point's grid cell is not wholly in the domain."""
        if (found := self.cell(slew, load)) is None:
            return None
        i, j = found
        x, y = math.log(slew), math.log(load)

        # interpolate along load in each row
        across = {}
        for row, flags in enumerate(self.domain):
            for start, end in runs(flags):
                if start <= j and j + 1 < end:
                    across[row] = spline(self.y[start:end], [self.values[row][k] for k in range(start, end)], y)

        # then along slew over the rows that reached the load
        for start, end in runs(row in across for row in range(len(self.slews))):
            if start <= i and i + 1 < end:
                return spline(self.x[start:end], [across[row] for row in range(start, end)], x)
        raise WardError("the fit's rows around a fitted cell did not reach its load")


def ratio_surfaces(slews, loads, d_mis, tr_mis, d_sis, tr_sis, rule) -> dict:
    """R = d_MIS / d_SIS and Rtr = tr_MIS / tr_SIS of one group victim on the grid's points of R's domain (None
    outside it), with the domain and the two surfaces that the fit and the sweep's probes interpolate."""
    rows, columns = range(len(slews)), range(len(loads))
    domain = [[in_domain(d_sis[i][j], slews[i], rule) for j in columns] for i in rows]
    r = [[d_mis[i][j] / d_sis[i][j] if domain[i][j] else None for j in columns] for i in rows]
    rtr = [[tr_mis[i][j] / tr_sis[i][j] if domain[i][j] else None for j in columns] for i in rows]
    return {"domain": domain, "R": r, "Rtr": rtr,
            "surfaces": (Surface(slews, loads, r, domain), Surface(slews, loads, rtr, domain))}
