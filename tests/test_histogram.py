"""Tests of the error histograms."""

import math

import pytest

from ward_stack.errors import WardError
from ward_stack.histogram import BAR, MOST_BINS, Column, bins, median, png, png_columns, split, text

WIDTH = 0.005
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def counts_by_edge(histogram):
    return {edge: count for edge, count in zip(histogram.edges, histogram.counts) if count}


# ---- bins ----

@pytest.mark.parametrize("k", [2, -2, 0])
def test_a_value_on_an_edge_and_just_past_it_go_to_the_bin_starting_there(k):
    edge = k * WIDTH
    below, on, past = edge - 1e-12 * WIDTH, edge, edge + 1e-12 * WIDTH
    histogram = bins([past, on, below], WIDTH)
    print(f"edge {edge}: {histogram}")
    assert histogram.edges == [(k - 1) * WIDTH, edge, (k + 1) * WIDTH]
    assert histogram.counts == [1, 2]


def test_edges_where_the_division_rounds_the_wrong_way():
    # (-197 * 0.1) / 0.1 rounds below -197, and the float just below -195 * 0.005 divides to exactly -195
    histogram = bins([-197 * 0.1], 0.1)
    assert histogram.edges[0] == -197 * 0.1 and histogram.counts == [1]
    just_below = math.nextafter(-195 * WIDTH, -math.inf)
    histogram = bins([just_below, -195 * WIDTH], WIDTH)
    print("rounded edges:", histogram)
    assert histogram.edges == [-196 * WIDTH, -195 * WIDTH, -194 * WIDTH]
    assert histogram.counts == [1, 1]


def test_negative_and_positive_values():
    # [-0.015, -0.010) holds -0.012
    # [-0.010, -0.005) is empty
    # [-0.005, 0) holds -0.004 and -0.001
    # [0, 0.005) holds 0 and 0.003
    # [0.005, 0.010) holds 0.007
    values = [0.003, -0.012, 0.0, 0.007, -0.001, -0.004]
    histogram = bins(values, WIDTH)
    print("signed values:", histogram)
    assert histogram.edges == pytest.approx([-0.015, -0.010, -0.005, 0.0, 0.005, 0.010], abs=1e-15)
    assert histogram.counts == [1, 0, 2, 2, 1]
    assert bins(list(reversed(values)), WIDTH) == histogram


def test_low_and_high_widen_the_cover():
    histogram = bins([0.001], WIDTH, low=-0.006, high=0.011)
    print("widened:", histogram)
    assert histogram.counts == [0, 0, 1, 0, 0]
    assert histogram.edges[0] == -2 * WIDTH and histogram.edges[-1] == 3 * WIDTH


def test_one_value_gives_one_bin():
    assert bins([0.0071], WIDTH).counts == [1]


@pytest.mark.parametrize("values, says", [
    ([], "is empty"),
    ([0.001, float("nan"), math.inf], r"value 1 is nan"),
    ([0.001, 0.002, -math.inf], r"value 2 is -inf"),
    ([0.001, None], r"value 1 is None"),
    ([0.001, "0.002"], r"value 1 is '0.002'"),
    (None, "not a list of numbers"),
])
def test_bad_values_fail(values, says):
    with pytest.raises(WardError, match=says) as error:
        bins(values, WIDTH)
    print(error.value)


@pytest.mark.parametrize("width", [0, -0.005, float("nan"), math.inf, None])
def test_bad_widths_fail(width):
    with pytest.raises(WardError, match="bin width"):
        bins([0.001], width)


def test_too_many_bins_fail():
    assert len(bins([0.0, (MOST_BINS - 1) * WIDTH], WIDTH).counts) == MOST_BINS
    with pytest.raises(WardError, match=f"needs {MOST_BINS + 1} bins"):
        bins([0.0, MOST_BINS * WIDTH], WIDTH)


# ---- median ----

def test_median_of_five_values_in_both_orders():
    # sorted: -0.05, -0.01, 0.004, 0.02, 0.03
    values = [0.03, -0.01, 0.02, -0.05, 0.004]
    print("median of five:", median(values))
    assert median(values) == 0.004
    assert median(list(reversed(values))) == 0.004


def test_median_of_four_values_is_the_mean_of_the_middle_two():
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5


def test_median_of_nothing_or_nan_fails():
    with pytest.raises(WardError, match="empty"):
        median([])
    with pytest.raises(WardError, match="value 0 is nan"):
        median([float("nan"), 1.0])


# ---- text ----

def test_text_by_hand():
    values = [0.003, -0.012, 0.0, 0.007, -0.001, -0.004]
    shown = text(values, WIDTH, "", "Reff - R at 10 fF")
    print(shown)
    assert shown.splitlines() == [
        "Reff - R at 10 fF, bins of 0.005",
        "[-0.015, -0.010)  #   1",
        "[-0.010, -0.005)      0",
        "[-0.005,  0.000)  ##  2",
        "[ 0.000,  0.005)  ##  2",
        "[ 0.005,  0.010)  #   1",
        "count 6, median -0.0005, least -0.0120, greatest 0.0070",
    ]


def test_text_with_a_unit_in_both_orders():
    values = [-3.5, 12.0, 4.0]
    one, other = text(values, 5, "ps", "d_SIS error"), text(list(reversed(values)), 5, "ps", "d_SIS error")
    print(one)
    assert one == other
    assert one.splitlines()[0] == "d_SIS error, bins of 5 ps"
    assert one.splitlines()[-1] == "count 3, median 4.0 ps, least -3.5 ps, greatest 12.0 ps"


def test_text_bars_stay_within_forty_characters():
    # 100 in one bin and 1 in another: 40 characters and the one-character least bar
    values = [0.001] * 100 + [0.011]
    lines = text(values, WIDTH, "", "many").splitlines()
    print("\n".join(lines))
    assert lines[1].count("#") == BAR == 40
    assert lines[2].count("#") == 0
    assert lines[3].count("#") == 1


def test_text_with_a_limit_by_hand():
    # -0.012 lies below -0.010 and 0.021 at or above 0.010, so both go to the open bins
    values = [0.021, -0.001, -0.012, 0.003]
    shown = text(values, WIDTH, "", "limited", limit=0.01)
    print(shown)
    assert shown.splitlines() == [
        "limited, bins of 0.005",
        "[  -inf, -0.010)  #  1",
        "[-0.010, -0.005)     0",
        "[-0.005,  0.000)  #  1",
        "[ 0.000,  0.005)  #  1",
        "[ 0.005,  0.010)     0",
        "[ 0.010,    inf)  #  1",
        "count 4, median 0.0010, least -0.0120, greatest 0.0210",
    ]
    assert text(list(reversed(values)), WIDTH, "", "limited", limit=0.01) == shown


def test_a_limit_keeps_the_bins_as_they_are_when_nothing_lies_beyond_it():
    values = [0.003, -0.004]
    assert text(values, WIDTH, "", "inside", limit=0.05) == text(values, WIDTH, "", "inside")


@pytest.mark.parametrize("sign", [1, -1])
def test_split_just_past_the_limit(sign):
    limit = 0.01
    on, inward = sign * limit, math.nextafter(sign * limit, 0.0)
    below, inside, above = split([on, inward], WIDTH, limit)
    print(f"sign {sign}: {below} below, {inside} inside, {above} above")
    if sign > 0:
        assert (below, inside, above) == (0, [inward], 1)
    else:
        assert (below, inside, above) == (0, [on, inward], 0)
        assert split([math.nextafter(on, -math.inf)], WIDTH, limit) == (1, [], 0)


@pytest.mark.parametrize("limit", [0.012, 0.0, -0.01, math.inf, "0.01"])
def test_a_limit_that_is_no_whole_number_of_bins_fails(limit):
    with pytest.raises(WardError, match="limit") as error:
        text([0.001], WIDTH, "", "bad", limit=limit)
    print(error.value)


def test_text_of_nothing_fails():
    with pytest.raises(WardError, match="Reff error is empty"):
        text([], WIDTH, "", "Reff error")


# ---- png ----

def test_png_is_written(tmp_path):
    path = tmp_path / "reff.png"
    groups = {"10 fF": [-0.012, -0.004, 0.001], "20 fF": [0.003, 0.007], "40 fF": [0.021]}
    png(path, groups, WIDTH, "", "Reff - R per load")
    data = path.read_bytes()
    print(f"{path.name}: {len(data)} bytes")
    assert data[:8] == PNG_MAGIC
    assert [entry.name for entry in tmp_path.iterdir()] == ["reff.png"]


def test_png_replaces_an_older_file(tmp_path):
    path = tmp_path / "reff.png"
    path.write_text("old")
    png(path, {"10 fF": [0.001]}, WIDTH, "", "one group")
    assert path.read_bytes()[:8] == PNG_MAGIC


@pytest.mark.parametrize("groups, says", [
    ({}, "no groups"),
    (None, "no groups"),
    ({"10 fF": [0.001], "20 fF": []}, "group '20 fF' of 'bad' is empty"),
    ({"10 fF": [0.001, float("nan")]}, "group '10 fF' of 'bad': value 1 is nan"),
])
def test_png_of_bad_groups_fails(tmp_path, groups, says):
    with pytest.raises(WardError, match=says) as error:
        png(tmp_path / "bad.png", groups, WIDTH, "", "bad")
    print(error.value)
    assert list(tmp_path.iterdir()) == []


def test_png_columns_with_a_limit_is_written(tmp_path):
    path = tmp_path / "cell.png"
    columns = [Column({"cell_rise": [-0.3, 0.02, 0.04], "cell_fall": [0.01]}, 0.02, "", "against the kit", 0.2),
               Column({"cell_rise": [0.001], "cell_fall": [-0.002, 0.003]}, 0.001, "", "against ngspice")]
    png_columns(path, columns, "two columns")
    data = path.read_bytes()
    print(f"{path.name}: {len(data)} bytes")
    assert data[:8] == PNG_MAGIC


@pytest.mark.parametrize("columns, says", [
    ([], "no columns"),
    ([Column({}, WIDTH)], "no groups"),
    ([Column({"a": [0.001]}, WIDTH, limit=0.012)], "not a whole number of bins"),
])
def test_png_columns_of_bad_columns_fails(tmp_path, columns, says):
    with pytest.raises(WardError, match=says):
        png_columns(tmp_path / "bad.png", columns, "bad")
    assert list(tmp_path.iterdir()) == []


def test_png_into_a_missing_folder_fails(tmp_path):
    path = tmp_path / "missing" / "reff.png"
    with pytest.raises(WardError, match="cannot write"):
        png(path, {"10 fF": [0.001]}, WIDTH, "", "nowhere")
    assert not path.parent.exists()
