# ----------------------------------------------------------------------------
# test_curve.py    Box TC and extremum finder against hand values
# ----------------------------------------------------------------------------

import math

import pytest

from hoptrim.curve import CurveError, box_tc_ppm, extrema

TEMPS = [float(t) for t in range(-40, 130, 5)]


# ============================================================================
# Box TC
# ============================================================================

def test_box_tc_of_three_points_matches_the_hand_value():
    # (1.2010 - 1.2000) / (1.200333 V x 165 K) = 5.0491 ppm/K
    assert box_tc_ppm([-40, 27, 125], [1.2, 1.201, 1.2]) == pytest.approx(5.0491, abs=1e-4)


def test_box_tc_does_not_depend_on_the_order_of_the_points():
    forward = box_tc_ppm([-40, 27, 125], [1.2, 1.201, 1.1995])
    backward = box_tc_ppm([125, 27, -40], [1.1995, 1.201, 1.2])
    assert forward == backward


def test_box_tc_takes_the_span_not_the_count():
    # The same swing over half the span is twice the TC
    assert box_tc_ppm([0, 40, 80], [1.0, 1.001, 1.0]) == \
        pytest.approx(2 * box_tc_ppm([0, 80, 160], [1.0, 1.001, 1.0]))


@pytest.mark.parametrize("temps, values", [
    ([-40, 27], [1.2, 1.2]),
    ([-40, 27, 125], [1.2, 1.2]),
    ([-40, 27, 125], [1.2, math.nan, 1.2]),
    ([-40, 27, 27], [1.2, 1.2, 1.2]),
    ([-40, 27, 125], [-1.2, -1.2, -1.2]),
])
def test_box_tc_refuses_a_garbled_curve(temps, values):
    with pytest.raises(CurveError):
        box_tc_ppm(temps, values)


# ============================================================================
# Extrema
# ============================================================================

def _parabola(vertex, sign):
    return [1.2 + sign * 1e-7 * (t - vertex) ** 2 for t in TEMPS]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_a_minimum_is_found_in_either_order(order):
    temps, values = TEMPS, _parabola(31.0, +1)
    if order == "falling":
        temps, values = temps[::-1], values[::-1]
    found = extrema(temps, values)
    assert [e.kind for e in found] == ["min"]
    assert found[0].temp_c == pytest.approx(31.0, abs=1e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_a_maximum_is_found_in_either_order(order):
    temps, values = TEMPS, _parabola(-12.0, -1)
    if order == "falling":
        temps, values = temps[::-1], values[::-1]
    found = extrema(temps, values)
    assert [e.kind for e in found] == ["max"]
    assert found[0].temp_c == pytest.approx(-12.0, abs=1e-9)


def test_a_flat_curve_has_no_extrema():
    assert extrema(TEMPS, [1.2] * len(TEMPS)) == []


def test_a_monotonic_curve_has_no_extrema():
    assert extrema(TEMPS, [1.2 + 1e-5 * t for t in TEMPS]) == []


def test_a_curve_with_two_extrema_gives_both_in_rising_temperature():
    # Cubic with a maximum at 0 C and a minimum at 80 C
    values = [1.2 + 1e-9 * (t ** 3 / 3 - 40 * t ** 2) for t in TEMPS]
    found = extrema(TEMPS, values)
    assert [e.kind for e in found] == ["max", "min"]
    assert found[0].temp_c == pytest.approx(0.0, abs=1.0)
    assert found[1].temp_c == pytest.approx(80.0, abs=1.0)


def test_a_plateau_counts_as_one_extremum():
    values = [1.0, 1.1, 1.2, 1.2, 1.2, 1.1, 1.0]
    found = extrema([0, 10, 20, 30, 40, 50, 60], values)
    assert [e.kind for e in found] == ["max"]


def test_extremum_refuses_a_short_curve():
    with pytest.raises(CurveError):
        extrema([0, 10], [1.0, 1.1])
