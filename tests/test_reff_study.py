"""Tests of the Reff study over the skew table."""

import pytest

from ward_stack.errors import WardError
from ward_stack.reff import skew_points, study_group

PS, FF = 1e-12, 1e-15


# ---- skew points ----

def test_one_axis_points_in_table_order():
    skew = {"axes": [["B"]], "skews": [0.0, 25 * PS, 50 * PS], "loads": [10 * FF, 20 * FF],
            "d_MIS": [[31 * PS, 32 * PS, 33 * PS], [41 * PS, 42 * PS, 43 * PS]]}
    points = skew_points(skew, "case")
    print(points)
    assert points == [
        {"load": 0, "late": {"B": 0.0}, "skews": [0.0], "d_MIS": 31 * PS},
        {"load": 0, "late": {"B": 25 * PS}, "skews": [25 * PS], "d_MIS": 32 * PS},
        {"load": 0, "late": {"B": 50 * PS}, "skews": [50 * PS], "d_MIS": 33 * PS},
        {"load": 1, "late": {"B": 0.0}, "skews": [0.0], "d_MIS": 41 * PS},
        {"load": 1, "late": {"B": 25 * PS}, "skews": [25 * PS], "d_MIS": 42 * PS},
        {"load": 1, "late": {"B": 50 * PS}, "skews": [50 * PS], "d_MIS": 43 * PS},
    ]


def test_two_axis_points_take_the_first_axis_outermost():
    skew = {"axes": [["B"], ["C", "D"]], "skews": [0.0, 25 * PS], "loads": [10 * FF],
            "d_MIS": [[[31 * PS, 32 * PS], [33 * PS, 34 * PS]]]}
    points = skew_points(skew, "case")
    print(points)
    assert [(point["late"], point["skews"], point["d_MIS"]) for point in points] == [
        ({"B": 0.0, "C": 0.0, "D": 0.0}, [0.0, 0.0], 31 * PS),
        ({"B": 0.0, "C": 25 * PS, "D": 25 * PS}, [0.0, 25 * PS], 32 * PS),
        ({"B": 25 * PS, "C": 0.0, "D": 0.0}, [25 * PS, 0.0], 33 * PS),
        ({"B": 25 * PS, "C": 25 * PS, "D": 25 * PS}, [25 * PS, 25 * PS], 34 * PS),
    ]
    assert {point["load"] for point in points} == {0}


@pytest.mark.parametrize("axes, d_mis, words", [
    ([["B"]], [[31 * PS, 32 * PS]], "skew d_MIS at load 0 does not hold 3 values"),
    ([["B"]], [[31 * PS, 32 * PS, 33 * PS], [41 * PS, 42 * PS, 43 * PS]], "does not hold one table per load"),
    ([["B"]], [[31 * PS, "32e-12", 33 * PS]], "holds '32e-12', not a measured number"),
    ([["B"], ["C"]], [[[1 * PS] * 3, [2 * PS] * 3]], "the skew table at load 0 is not 3x3"),
    ([["B"], ["C"]], [[[1 * PS] * 3, [2 * PS] * 2, [3 * PS] * 3]], "skew d_MIS at load 0 does not hold 9 values"),
    ([], [[31 * PS, 32 * PS, 33 * PS]], "has no axes, skews and loads"),
])
def test_garbled_skew_table_fails(axes, d_mis, words):
    skew = {"axes": axes, "skews": [0.0, 25 * PS, 50 * PS], "loads": [10 * FF], "d_MIS": d_mis}
    with pytest.raises(WardError, match=words) as caught:
        skew_points(skew, "case")
    print(caught.value)


# ---- Reff against ngspice ----

R_FIT = 0.6
D_SIS, TR_SIS = 40 * PS, 30 * PS


def fit_of_constant_r():
    """A fit whose R of group 0, victim A is 0.6 over 10 to 100 ps and 5 to 50 fF."""
    victim = {"pin": "A", "domain": [[True, True], [True, True]], "R": [[R_FIT] * 2] * 2, "Rtr": [[0.9] * 2] * 2}
    return {"slews": [10 * PS, 100 * PS], "loads": [5 * FF, 50 * FF], "groups": [{"victims": [victim]}]}


def group_with_skews(d_mis, slew=20 * PS):
    """Group {A,B} with A the victim and B late by 0 or 250 ps at 10 fF, both pins alone giving the same delay and
    transition, so that the pulses coincide at zero skew and lie far apart at 250 ps."""
    inputs = [{"pin": pin, "when": "", "d_SIS": [D_SIS], "tr_SIS": [TR_SIS]} for pin in ("A", "B")]
    skew = {"victim": "A", "axes": [["B"]], "slew": slew, "loads": [10 * FF], "skews": [0.0, 250 * PS],
            "d_MIS": [d_mis], "inputs": inputs}
    return {"pins": ["A", "B"], "tag": "speedup", "n_mis": 2, "skew": skew}


def test_reff_at_zero_and_far_skew():
    group = group_with_skews([0.62 * D_SIS, 0.97 * D_SIS])
    aligned, far = study_group(0, group, fit_of_constant_r(), "case")
    for point in (aligned, far):
        print(f"skews {point['skews']}: Neff {point['neff_raw']:.6f}, Reff {point['Reff']:.6f}, "
              f"R_ngspice {point['R_ngspice']:.6f}, error {point['error']:+.6f}")

    # check zero skew, with N_MIS equal pulses together
    assert aligned["R"] == pytest.approx(R_FIT, abs=1e-12)
    assert aligned["neff"] == pytest.approx(2, abs=1e-9)
    assert aligned["Reff"] == pytest.approx(R_FIT, abs=1e-9)
    assert aligned["R_ngspice"] == pytest.approx(0.62, abs=1e-12)
    assert aligned["error"] == pytest.approx(-0.02, abs=1e-9)

    # check far skew, with the victim's pulse alone
    assert far["neff_raw"] == pytest.approx(1, abs=1e-12) and far["neff"] == 1
    assert far["Reff"] == pytest.approx(1, abs=1e-12)
    assert far["error"] == pytest.approx(1 - 0.97, abs=1e-9)
    assert far["late"] == {"B": 250 * PS}


def test_skew_slew_outside_the_fit_is_not_compared():
    points = study_group(0, group_with_skews([0.62 * D_SIS, 0.97 * D_SIS], slew=200 * PS), fit_of_constant_r(), "case")
    assert all("error" not in point and "outside" in point for point in points)
    assert [point["R_ngspice"] for point in points] == pytest.approx([0.62, 0.97], abs=1e-12)


def test_garbled_skew_table_of_a_group_fails():
    group = group_with_skews([0.62 * D_SIS])
    with pytest.raises(WardError, match="skew d_MIS at load 0 does not hold 2 values"):
        study_group(0, group, fit_of_constant_r(), "case")


def test_pin_without_a_lone_run_fails():
    group = group_with_skews([0.62 * D_SIS, 0.97 * D_SIS])
    group["skew"]["inputs"].pop()
    with pytest.raises(WardError, match="no lone run of B"):
        study_group(0, group, fit_of_constant_r(), "case")
