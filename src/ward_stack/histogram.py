"""Error histograms."""

import io
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from .errors import WardError
from .files import write_whole

BAR = 40
MOST_BINS = 2000


@dataclass(frozen=True)
class Bins:
    """Counts of fixed-width bins, where bin i covers [edges[i], edges[i + 1])."""
    edges: list
    counts: list


def _numbers(values, what):
    try:
        values = list(values)
    except TypeError:
        raise WardError(f"{what} is {values!r}, not a list of numbers") from None
    if not values:
        raise WardError(f"{what} is empty")
    for i, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise WardError(f"{what}: value {i} is {value!r}, not a finite number")
    return [float(value) for value in values]


def _width(width):
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not 0 < width < math.inf:
        raise WardError(f"a histogram bin width must be a finite number above zero, not {width!r}")
    return float(width)


def _index(value, width):
    quotient = value / width
    if not math.isfinite(quotient):
        raise WardError(f"a histogram value of {value:g} is out of reach of bins of {width:g}")

    # move the floor by one where the division rounds across an edge k * width
    k = math.floor(quotient)
    if (k + 1) * width <= value:
        k += 1
    elif k * width > value:
        k -= 1
    return k


def median(values):
    values = sorted(_numbers(values, "median input"))
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def bins(values, width, low=None, high=None, what="histogram input"):
    """Bins aligned on multiples of width, from the one holding the least value to the one holding the greatest.

    low and high widen the cover, so that several groups can share one set of edges."""
    values = _numbers(values, what)
    width = _width(width)
    least, greatest = min(values), max(values)
    if low is not None:
        least = min(least, _numbers([low], "histogram low")[0])
    if high is not None:
        greatest = max(greatest, _numbers([high], "histogram high")[0])

    first, last = _index(least, width), _index(greatest, width)
    if last - first + 1 > MOST_BINS:
        raise WardError(f"{what} spans {least:g} to {greatest:g}, which needs {last - first + 1} bins of {width:g}, "
                        f"more than the limit of {MOST_BINS}")

    counts = [0] * (last - first + 1)
    for value in values:
        counts[_index(value, width) - first] += 1
    return Bins([k * width for k in range(first, last + 2)], counts)


def _decimals(width):
    # fewest decimals that show the bin width
    for places in range(13):
        if abs(round(width, places) - width) <= 1e-9 * width:
            return places
    return 12


def text(values, width, unit, label):
    """Lines of the form `[-0.010, -0.005)  ####  4`, under a title line and over the count, median, least and
    greatest value. The values are given in the unit they are shown in (unit is only a label)."""
    values = _numbers(values, label)
    histogram = bins(values, width, what=label)
    places = _decimals(width)
    suffix = f" {unit}" if unit else ""

    # scale bars to the fullest bin
    fullest = max(histogram.counts)
    scale = min(1.0, BAR / fullest)
    bars = ["#" * (max(1, round(count * scale)) if count else 0) for count in histogram.counts]

    # align edges, bars and counts in columns
    edges = [f"{edge:.{places}f}" for edge in histogram.edges]
    edge_width = max(len(edge) for edge in edges)
    bar_width = max(len(bar) for bar in bars)
    lines = [f"{label}, bins of {width:.{places}f}{suffix}"]
    for i, (bar, count) in enumerate(zip(bars, histogram.counts)):
        lines.append(f"[{edges[i]:>{edge_width}}, {edges[i + 1]:>{edge_width}})  {bar:<{bar_width}}  {count}")

    places += 1
    lines.append(f"count {len(values)}, median {median(values):.{places}f}{suffix}, "
                 f"least {min(values):.{places}f}{suffix}, greatest {max(values):.{places}f}{suffix}")
    return "\n".join(lines)


def png(path, groups, width, unit, title):
    """One PNG with a histogram per named group of values, stacked over shared bin edges."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    path = Path(path)
    if not isinstance(groups, dict) or not groups:
        raise WardError(f"the histogram '{title}' has no groups of values")
    groups = {name: _numbers(values, f"group '{name}' of '{title}'") for name, values in groups.items()}
    everything = [value for values in groups.values() for value in values]
    low, high = min(everything), max(everything)

    # draw one panel per group
    figure = Figure(figsize=(8, 6), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.subplots(len(groups), 1, sharex=True, squeeze=False)[:, 0]
    for ax, (name, values) in zip(axes, groups.items()):
        histogram = bins(values, width, low, high, what=f"group '{name}' of '{title}'")
        ax.bar(histogram.edges[:-1], histogram.counts, width=_width(width), align="edge", color="tab:blue",
               edgecolor="white", linewidth=0.5)
        ax.axvline(0.0, color="black", linewidth=1)
        ax.set_ylabel("count")
        ax.set_title(f"{name} ({len(values)} points, median {median(values):.{_decimals(width) + 1}f})",
                     fontsize=9, loc="left")
    axes[-1].set_xlabel(f"signed error ({unit})" if unit else "signed error")
    figure.suptitle(title)
    figure.tight_layout()

    # render in memory, then write the file whole
    picture = io.BytesIO()
    figure.savefig(picture, format="png")
    write_whole(path, picture.getvalue())
