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


def worst(values):
    """The value of the greatest magnitude, with its sign. Of two values of equal magnitude, the positive one."""
    values = _numbers(values, "worst input")
    return max(values, key=lambda value: (abs(value), value))


def _steps(limit, width):
    """The limit as a whole number of bins, or None where there is no limit."""
    if limit is None:
        return None
    if isinstance(limit, bool) or not isinstance(limit, numbers.Real) or not 0 < limit < math.inf:
        raise WardError(f"a histogram limit must be a finite number above zero, not {limit!r}")
    steps = round(limit / width)
    if steps < 1 or abs(limit / width - steps) > 1e-9 * steps:
        raise WardError(f"a histogram limit of {limit:g} is not a whole number of bins of {width:g}")
    return steps


def split(values, width, limit=None):
    """(count below -limit, the values from -limit up to limit, count at or above limit). The bins' own index
    decides, so that a value on the limit goes where the bin edge puts it."""
    width = _width(width)
    steps = _steps(limit, width)
    if steps is None:
        return 0, list(values), 0
    indexed = [(_index(value, width), value) for value in values]
    return (sum(k < -steps for k, _ in indexed), [value for k, value in indexed if -steps <= k < steps],
            sum(k >= steps for k, _ in indexed))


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


def text(values, width, unit, label, limit=None):
    """Lines of the form `[-0.010, -0.005)  ####  4`, under a title line and over the count, median, least and
    greatest value. The values are given in the unit they are shown in (unit is only a label). With a limit, the
    values beyond it are counted in two open bins, [-inf, -limit) and [limit, inf), and the bins between reach the
    limit on the side where an open bin is shown."""
    values = _numbers(values, label)
    width = _width(width)
    steps = _steps(limit, width)
    below, inside, above = split(values, width, limit)
    places = _decimals(width)
    suffix = f" {unit}" if unit else ""

    # gather the rows, open bins first and last
    rows = []
    if below:
        rows.append(("-inf", f"{-steps * width:.{places}f}", below))
    if inside:
        low = -steps * width if below else None
        high = math.nextafter(steps * width, -math.inf) if above else None
        histogram = bins(inside, width, low, high, what=label)
        edges = [f"{edge:.{places}f}" for edge in histogram.edges]
        rows += [(edges[i], edges[i + 1], count) for i, count in enumerate(histogram.counts)]
    if above:
        rows.append((f"{steps * width:.{places}f}", "inf", above))

    # scale bars to the fullest bin
    fullest = max(count for _, _, count in rows)
    scale = min(1.0, BAR / fullest)
    bars = ["#" * (max(1, round(count * scale)) if count else 0) for _, _, count in rows]

    # align edges, bars and counts in columns
    edge_width = max(len(edge) for left, right, _ in rows for edge in (left, right))
    bar_width = max(len(bar) for bar in bars)
    lines = [f"{label}, bins of {width:.{places}f}{suffix}"]
    for (left, right, count), bar in zip(rows, bars):
        lines.append(f"[{left:>{edge_width}}, {right:>{edge_width}})  {bar:<{bar_width}}  {count}")

    places += 1
    lines.append(f"count {len(values)}, median {median(values):.{places}f}{suffix}, "
                 f"least {min(values):.{places}f}{suffix}, greatest {max(values):.{places}f}{suffix}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Column:
    """One column of a PNG: a panel per named group of values, over bin edges that the column shares."""
    groups: dict
    width: float
    unit: str = ""
    heading: str = "signed error"
    limit: float | None = None


def png(path, groups, width, unit, title):
    """One PNG with a histogram per named group of values, stacked over shared bin edges."""
    png_columns(path, [Column(groups, width, unit)], title, worst_shown=False)


def _panel(ax, name, values, width, edges, limit, places, worst_shown):
    """Draws one group's bars over the column's edges, and the counts beyond the limit as red bars just outside it."""
    below, inside, above = split(values, width, limit)
    if inside:
        histogram = bins(inside, width, edges[0], edges[1], what=name)
        ax.bar(histogram.edges[:-1], histogram.counts, width=width, align="edge", color="tab:blue",
               edgecolor="white", linewidth=0.5)
    beyond = []
    if below:
        ax.bar([-limit - width], [below], width=width, align="edge", color="tab:red", edgecolor="white", linewidth=0.5)
        beyond.append(f"{below} below {-limit:g}")
    if above:
        ax.bar([limit], [above], width=width, align="edge", color="tab:red", edgecolor="white", linewidth=0.5)
        beyond.append(f"{above} from {limit:g} up")
    beyond = f", {' and '.join(beyond)} (red)" if beyond else ""
    ax.axvline(0.0, color="black", linewidth=1)
    ax.set_ylabel("count")
    said = f", worst {worst(values):+.{places}f}" if worst_shown else ""
    ax.set_title(f"{name} ({len(values)} points, median {median(values):.{places}f}{said}{beyond})", fontsize=9,
                 loc="left")


def png_columns(path, columns, title, worst_shown=True):
    """One PNG with a column of stacked histograms per Column, each with its own bin width and edges."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    path = Path(path)
    if not columns:
        raise WardError(f"the histogram '{title}' has no columns")

    # check every group and find each column's cover
    covers = []
    for column in columns:
        if not isinstance(column.groups, dict) or not column.groups:
            raise WardError(f"the histogram '{title}' has no groups of values")
        width = _width(column.width)
        groups = {name: _numbers(values, f"group '{name}' of '{title}'") for name, values in column.groups.items()}
        inside = [value for values in groups.values() for value in split(values, width, column.limit)[1]]
        if column.limit is not None:
            covers.append((groups, width, (-column.limit, math.nextafter(column.limit, -math.inf))))
        else:
            covers.append((groups, width, (min(inside), max(inside))))

    # draw one panel per group, a column per Column
    rows = max(len(groups) for groups, _, _ in covers)
    figure = Figure(figsize=(8 if len(columns) == 1 else 5.5 * len(columns), 6 if len(columns) == 1 else 2 * rows + 1),
                    dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, len(columns), sharex="col", squeeze=False)
    for number, (column, (groups, width, edges)) in enumerate(zip(columns, covers)):
        used = axes[:len(groups), number]
        for ax, (name, values) in zip(used, groups.items()):
            _panel(ax, name, values, width, edges, column.limit, _decimals(width) + 1, worst_shown)
            ax.yaxis.set_major_locator(MaxNLocator(integer=True))
        for ax in axes[len(groups):, number]:
            ax.set_visible(False)
        used[-1].set_xlabel(f"{column.heading} ({column.unit})" if column.unit else column.heading)
    figure.suptitle(title)
    figure.tight_layout()

    # render in memory, then write the file whole
    picture = io.BytesIO()
    figure.savefig(picture, format="png")
    write_whole(path, picture.getvalue())
