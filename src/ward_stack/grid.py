"""Grid axes and their refinement."""

import math

import numpy as np

from .errors import WardError
from .table import TABLES, bilinear


def geometric(low, high, count):
    if count < 2 or not 0 < low < high:
        raise WardError(f"a geometric axis needs two or more points from a positive low to a higher high, not {low:g}..{high:g} x{count}")
    return [float(x) for x in np.geomspace(low, high, count)]


def misses(slews, loads, tables, mids, setting):
    """[(slew, load, table, simulated, interpolated)] of mid-points where bilinear interpolation misses by more than
    the set's bound (rel of the simulated value or abs, the larger)."""
    relative, absolute = setting["refine"]["rel"], setting["refine"]["abs"]
    found = []
    for (slew, load), simulated in mids.items():
        for name in TABLES:
            guess = bilinear(slews, loads, tables[name], slew, load)
            if abs(guess - simulated[name]) > max(relative * abs(simulated[name]), absolute):
                found.append((slew, load, name, simulated[name], guess))
    return found


def miss_size(miss):
    """The relative size of a miss (slew, load, table, ngspice, bilinear): the key by which the greatest comes first."""
    return abs(miss[3] - miss[4]) / max(abs(miss[3]), 1e-15)


def middles(slews, loads):
    """The mid-points of every grid cell, arithmetic in both axes (where signoff's arcs check looks between points)."""
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def curvature_error(index, rows, k):
    """The error that linear interpolation makes in the middle of interval k of `index`, estimated for each row of
    values from the parabola through three neighbouring grid points (interval k and the next one, or the one before
    at the end): |f[x0, x1, x2]| * h^2 / 4. An axis of two points gives no estimate (infinity)."""
    if len(index) < 3:
        return math.inf
    a = k if k + 2 < len(index) else k - 1
    x0, x1, x2 = index[a:a + 3]
    h = index[k + 1] - index[k]
    worst = 0.0
    for row in rows:
        f0, f1, f2 = row[a:a + 3]
        second = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
        worst = max(worst, abs(second) * h * h / 4)
    return worst


def refinement_axes(slews, loads, tables, found, setting):
    """([slews to add], [loads to add]) for the missed mid-points, most missed first, at most new_per_axis each.
    A miss adds the axis whose curvature explains the larger part of it; the other axis too where its own estimate
    exceeds half the bound (mid-points of a cell only show the sum of both axes' errors)."""
    new_slews, new_loads = [], []
    for slew, load, name, simulated, _ in sorted(found, key=miss_size, reverse=True):
        i = max(k for k in range(len(slews) - 1) if slews[k] < slew)
        j = max(k for k in range(len(loads) - 1) if loads[k] < load)
        table = tables[name]
        along_slew = curvature_error(slews, [[table[a][j + b] for a in range(len(slews))] for b in (0, 1)], i)
        along_load = curvature_error(loads, [[table[i + b][c] for c in range(len(loads))] for b in (0, 1)], j)
        half = 0.5 * max(setting["refine"]["rel"] * abs(simulated), setting["refine"]["abs"])
        if along_slew >= along_load or along_slew > half:
            new_slews.append(slew)
        if along_load >= along_slew or along_load > half:
            new_loads.append(load)
    count = setting["refine"]["new_per_axis"]
    return chosen(new_slews, count), chosen(new_loads, count)


def chosen(values, count):
    """The first `count` distinct values, in order of the size of their miss (the list is already so ordered)."""
    picked = []
    for value in values:
        if value not in picked:
            picked.append(value)
    return picked[:count]
