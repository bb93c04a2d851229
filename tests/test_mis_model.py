"""Tests of the Reff and pseudo-current Neff model."""

import math

import pytest

from ward_stack.errors import WardError
from ward_stack.mis_model import K_TR, alpha, clamped, pseudo_current_neff, reff

PS = 1e-12
EXACT = 1e-12


def close(value, expected, rel=EXACT):
    return value == pytest.approx(expected, rel=rel, abs=0)


# ---- alpha and Reff ----

@pytest.mark.parametrize("neff", [1, 1.5, 2, 3])
def test_r_of_one_third_on_three_inputs_gives_one_over_neff(neff):
    # R = 1/3, N_MIS = 3: alpha = (1/3 * 3 - 1) / (3 * 2/3) = 0, so Reff = 1/Neff (slides, page 26)
    value = reff(1 / 3, 3, neff)
    print(f"R 1/3, N_MIS 3, Neff {neff}: alpha {alpha(1 / 3, 3)}, Reff {value}")
    assert alpha(1 / 3, 3) == pytest.approx(0, abs=EXACT)
    assert close(value, 1 / neff)


def test_reff_at_one_point_between_the_ends():
    # R = 0.6, N_MIS = 2: alpha = (1.2 - 1) / (2 * 0.4) = 0.25
    # Neff = 1.5: Reff = (2/3 + 1/4) / (5/4) = (11/12) * (4/5) = 11/15
    print("R 0.6, N_MIS 2, Neff 1.5:", alpha(0.6, 2), reff(0.6, 2, 1.5))
    assert close(alpha(0.6, 2), 0.25)
    assert close(reff(0.6, 2, 1.5), 11 / 15)


@pytest.mark.parametrize("n_mis", [2, 3, 4])
@pytest.mark.parametrize("r", [0.25, 0.6, 1.2, -0.4])
def test_reff_is_one_at_one_input_and_r_from_n_mis_on(r, n_mis):
    ends = (reff(r, n_mis, 1), reff(r, n_mis, n_mis), reff(r, n_mis, n_mis + 0.5), reff(r, n_mis, 10))
    print(f"R {r}, N_MIS {n_mis}: Reff at 1, N_MIS, N_MIS + 0.5, 10 = {ends}")
    assert close(ends[0], 1)
    assert ends[1:] == (r, r, r)

    # just below N_MIS, the formula meets R
    assert reff(r, n_mis, n_mis - 1e-9) == pytest.approx(r, abs=1e-8)


def test_reff_of_r_one_is_one_everywhere_and_alpha_refuses_it():
    values = [reff(1.0, 3, neff) for neff in (1, 1.7, 2.5, 3, 4)]
    print("R 1, N_MIS 3:", values)
    assert values == [1.0] * 5
    with pytest.raises(WardError, match="R = 1 has no alpha"):
        alpha(1.0, 3)


def test_neff_just_below_one_fails():
    assert close(reff(0.4, 3, 1.0), 1)
    with pytest.raises(WardError, match="below 1"):
        reff(0.4, 3, 1 - 1e-12)


@pytest.mark.parametrize("n_mis", [1, 2.5, 0, -3, True, float("nan"), None, "3"])
def test_n_mis_must_be_a_whole_number_of_two_or_more(n_mis):
    with pytest.raises(WardError, match="N_MIS"):
        reff(0.5, n_mis, 1.5)
    with pytest.raises(WardError, match="N_MIS"):
        alpha(0.5, n_mis)


def test_n_mis_as_a_whole_float_passes():
    assert reff(0.5, 3.0, 3) == 0.5


@pytest.mark.parametrize("r, neff", [(float("nan"), 1.5), (math.inf, 1.5), (None, 1.5), (0.5, float("nan")),
                                     (0.5, None), (0.5, "2")])
def test_non_finite_r_or_neff_fails(r, neff):
    with pytest.raises(WardError, match="not a finite number"):
        reff(r, 3, neff)


# ---- clamped ----

@pytest.mark.parametrize("neff, n_mis, expected", [
    (0.7, 3, (1.0, True)),
    (1 - 1e-12, 3, (1.0, True)),
    (1.0, 3, (1.0, False)),
    (2.2, 3, (2.2, False)),
    (3.0, 3, (3.0, False)),
    (3 + 1e-12, 3, (3.0, True)),
    (5.5, 4, (4.0, True)),
])
def test_clamped(neff, n_mis, expected):
    print(f"Neff {neff!r} on N_MIS {n_mis}: {clamped(neff, n_mis)}")
    assert clamped(neff, n_mis) == expected


def test_clamped_refuses_nan():
    with pytest.raises(WardError, match="Neff"):
        clamped(float("nan"), 3)


# ---- pseudo-current Neff ----

def test_a_lone_pulse_gives_neff_one():
    # one pulse of 2 * 0.45 * 40 ps = 36 ps from 150 - 18 = 132 ps reaches unit area at its end
    found = pseudo_current_neff([150 * PS], [40 * PS])
    print("lone victim:", found)
    assert close(found.neff, 1)
    assert close(found.tr_mis, 36 * PS)
    assert close(found.start, 132 * PS)


@pytest.mark.parametrize("count", [2, 3, 4])
def test_equal_aligned_pulses_give_their_count(count):
    # count pulses of 36 ps, each of height 1/36 per ps, reach unit area together after 36/count ps
    found = pseudo_current_neff([150 * PS] * count, [40 * PS] * count)
    print(f"{count} aligned pulses:", found)
    assert close(found.neff, count)
    assert close(found.tr_mis, 36 * PS / count)


def test_two_equal_pulses_half_a_width_apart():
    # width w = 2 * 0.45 * 40 ps = 36 ps, height 1/w
    # the victim alone for w/2 gives area 1/2
    # then both, at 2/w, need w/4 more for the other 1/2
    # trMIS = w/2 + w/4 = 3w/4 = 27 ps, Neff = w / (3w/4) = 4/3
    width = 2 * K_TR * 40 * PS
    found = pseudo_current_neff([100 * PS, 100 * PS + width / 2], [40 * PS, 40 * PS])
    print("two pulses half a width apart:", found)
    assert close(found.tr_mis, 27 * PS)
    assert close(found.neff, 4 / 3)


def widths(*values):
    """Transitions that give pulses of these widths (ps) at the default k_tr."""
    return [value * PS / (2 * K_TR) for value in values]


def test_two_pulses_of_different_widths_in_both_orders():
    # victim: width 40 ps centred on 100 ps, over [80, 120] ps at 1/40 per ps
    # aggressor: width 20 ps centred on 110 ps, over [100, 120] ps at 1/20 per ps
    # [80, 100] ps: the victim alone gives 20/40 = 1/2
    # from 100 ps: 1/40 + 1/20 = 3/40 per ps, so the other 1/2 takes 20/3 ps
    # trMIS = 20 + 20/3 = 80/3 ps, Neff = 40 / (80/3) = 1.5
    found = pseudo_current_neff([100 * PS, 110 * PS], widths(40, 20))
    print("wide victim, narrow late aggressor:", found)
    assert close(found.tr_mis, 80 / 3 * PS)
    assert close(found.neff, 1.5)
    assert close(found.start, 80 * PS)

    # the narrow pulse as victim: the same trMIS and start, Neff = 20 / (80/3) = 0.75
    # (an aggressor that starts first and is wider takes Neff below 1)
    found = pseudo_current_neff([110 * PS, 100 * PS], widths(20, 40))
    print("narrow victim, wide early aggressor:", found)
    assert close(found.tr_mis, 80 / 3 * PS)
    assert close(found.neff, 0.75)
    assert close(found.start, 80 * PS)


def test_the_order_of_aggressors_does_not_matter():
    times = [100 * PS, 110 * PS, 104 * PS]
    one = pseudo_current_neff(times, widths(40, 20, 30))
    other = pseudo_current_neff([times[0], times[2], times[1]], widths(40, 30, 20))
    print("aggressors in both orders:", one, other)
    assert close(one.neff, other.neff) and close(one.tr_mis, other.tr_mis)


def test_an_aggressor_after_the_victim_settles_gives_neff_one():
    # victim over [80, 120] ps, aggressor over [125, 145] ps: the victim alone reaches unit area at 120 ps
    found = pseudo_current_neff([100 * PS, 135 * PS], widths(40, 20))
    print("late aggressor:", found)
    assert close(found.neff, 1)
    assert close(found.tr_mis, 40 * PS)


def test_an_aggressor_that_just_touches_the_victim_end_gives_neff_one():
    found = pseudo_current_neff([100 * PS, 130 * PS], widths(40, 20))
    print("aggressor starting at the victim's end:", found)
    assert close(found.neff, 1)


def test_crossings_far_from_time_zero_keep_neff():
    # the two-width case moved by 1 us
    found = pseudo_current_neff([1e-6 + 100 * PS, 1e-6 + 110 * PS], widths(40, 20))
    print("two-width case at 1 us:", found)
    assert found.neff == pytest.approx(1.5, rel=1e-9)


def test_a_custom_k_tr():
    # k_tr 0.25 gives widths of tr/2, so the victim (tr 40 ps) is over [90, 110] ps and the aggressor over [100, 120] ps
    # the victim alone gives 1/2 by 100 ps, then both at 2/20 per ps need 5 ps: trMIS 15 ps, Neff 20/15 = 4/3
    found = pseudo_current_neff([100 * PS, 110 * PS], [40 * PS, 40 * PS], k_tr=0.25)
    print("k_tr 0.25:", found)
    assert close(found.tr_mis, 15 * PS)
    assert close(found.neff, 4 / 3)


@pytest.mark.parametrize("times, transitions, says", [
    ([100 * PS, 110 * PS], [40 * PS, None], "transition 1 is None"),
    ([100 * PS, 110 * PS], [40 * PS, float("nan")], "transition 1 is nan"),
    ([100 * PS, 110 * PS], [40 * PS, math.inf], "transition 1 is inf"),
    ([100 * PS, 110 * PS], [40 * PS, -20 * PS], "transition 1 is -2e-11"),
    ([100 * PS, 110 * PS], [0.0, 20 * PS], "transition 0 is 0"),
    ([100 * PS, 110 * PS], [40 * PS], "2 crossing times but 1 transitions"),
    ([100 * PS, math.nan], [40 * PS, 20 * PS], "crossing time 1 is nan"),
    ([-math.inf, 110 * PS], [40 * PS, 20 * PS], "crossing time 0 is -inf"),
    ([], [], "needs at least the victim"),
])
def test_bad_arrivals_fail(times, transitions, says):
    with pytest.raises(WardError, match=says) as error:
        pseudo_current_neff(times, transitions)
    print(error.value)


@pytest.mark.parametrize("k_tr", [0, 1, -0.1, 1.5, float("nan"), None, True])
def test_k_tr_out_of_range_fails(k_tr):
    with pytest.raises(WardError, match="k_tr"):
        pseudo_current_neff([100 * PS], [40 * PS], k_tr=k_tr)


def test_k_tr_just_inside_its_range_passes():
    for k_tr in (1e-9, 1 - 1e-9):
        assert close(pseudo_current_neff([100 * PS], [40 * PS], k_tr=k_tr).neff, 1)
