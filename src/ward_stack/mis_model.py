"""MIS derate model."""

import math
import numbers
from dataclasses import dataclass

from .errors import WardError

K_TR = 0.45


@dataclass(frozen=True)
class PseudoCurrent:
    """Neff of one arrival pattern, the time trMIS that the summed pulses take to reach unit area, and the
    earliest pulse start (s), from which trMIS is counted."""
    neff: float
    tr_mis: float
    start: float


def _real(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise WardError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _n_mis(n_mis):
    if isinstance(n_mis, bool) or not isinstance(n_mis, numbers.Real) or not math.isfinite(n_mis) \
            or n_mis != int(n_mis) or n_mis < 2:
        raise WardError(f"N_MIS is {n_mis!r}, not a whole number of 2 or more")
    return int(n_mis)


def alpha(r, n_mis):
    """alpha = (R * N_MIS - 1) / (N_MIS * (1 - R)), as read from the TAU 2015 slides, page 17 and page 29."""
    n = _n_mis(n_mis)
    r = _real(r, "R")
    if r == 1:
        raise WardError("R = 1 has no alpha, because 1 - R is zero (an arc without MIS speedup needs no derate)")
    return (r * n - 1) / (n * (1 - r))


def reff(r, n_mis, neff):
    """Reff = (1/Neff + alpha) / (1 + alpha) for 1 <= Neff <= N_MIS, and R from N_MIS on."""
    n = _n_mis(n_mis)
    r = _real(r, "R")
    neff = _real(neff, "Neff")
    if neff < 1:
        raise WardError(f"Neff is {neff:g}, which is below 1 (clamp it to [1, N_MIS] first)")

    # keep R from N_MIS on
    if neff >= n:
        return r
    if r == 1:
        return 1.0

    # derate between 1 and N_MIS
    a = alpha(r, n)
    return (1 / neff + a) / (1 + a)


def clamped(neff, n_mis):
    """(Neff clamped to [1, N_MIS], whether the clamp moved it)."""
    n = _n_mis(n_mis)
    neff = _real(neff, "Neff")
    inside = min(max(neff, 1.0), float(n))
    return inside, inside != neff


def pseudo_current_neff(times, transitions, k_tr=K_TR):
    """Neff of inputs whose lone switching gives output crossings `times` and output transitions `transitions`
    (s). The first input is the victim, whose transition is tr0."""
    if isinstance(k_tr, bool) or not isinstance(k_tr, numbers.Real) or not 0 < k_tr < 1:
        raise WardError(f"k_tr is {k_tr!r}, not a number between 0 and 1")
    times, transitions = list(times), list(transitions)
    if not times:
        raise WardError("pseudo-current Neff needs at least the victim's crossing and transition")
    if len(times) != len(transitions):
        raise WardError(f"pseudo-current Neff got {len(times)} crossing times but {len(transitions)} transitions")
    times = [_real(time, f"crossing time {i}") for i, time in enumerate(times)]
    transitions = [_real(transition, f"transition {i}") for i, transition in enumerate(transitions)]
    for i, transition in enumerate(transitions):
        if transition <= 0:
            raise WardError(f"transition {i} is {transition:g} s, not above zero")

    # place pulses from the victim's crossing
    # Offsets keep the pulse widths precise where the crossings lie far from time zero.
    origin = times[0]
    pulses = [(time - origin - k_tr * transition, time - origin + k_tr * transition, 1 / (2 * k_tr * transition))
              for time, transition in zip(times, transitions)]
    first = min(low for low, _, _ in pulses)

    # integrate the summed pulses segment by segment
    # The sum reaches unit area no later than the earliest pulse end, because that pulse alone gives 1 by then.
    # The segment ending there takes whatever remains, to avoid rounding carrying the search past it.
    last = min(high for _, high, _ in pulses)
    edges = sorted({first, last} | {edge for low, high, _ in pulses for edge in (low, high) if first < edge < last})
    area, tr_mis = 0.0, None
    for left, right in zip(edges, edges[1:]):
        level = sum(height for low, high, height in pulses if low <= left and high >= right)
        needed = (1 - area) / level
        if needed <= right - left or right == last:
            tr_mis = (left - first) + min(needed, right - left)
            break
        area += level * (right - left)

    return PseudoCurrent(2 * k_tr * transitions[0] / tr_mis, tr_mis, origin + first)
