"""Liberty table interpolation."""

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
