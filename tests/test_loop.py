# ----------------------------------------------------------------------------
# test_loop.py    Loop margins, return ratio and the loop model
# ----------------------------------------------------------------------------

import cmath
import math

import pytest

from hoptrim import loop


def _sweep(gain, start=1.0, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    freqs = [start * 10 ** (k / per_decade) for k in range(count)]
    return freqs, [gain(f) for f in freqs]


def _three_poles(dc, poles):
    def gain(f):
        value = complex(dc)
        for pole in poles:
            value /= 1 + 1j * f / pole
        return value
    return gain


def _margins_in_closed_form(dc, poles):
    """Phase margin and gain margin of a real-pole loop, by bisection on its formulas."""
    def magnitude(f):
        return dc / math.prod(math.hypot(1, f / p) for p in poles)

    def phase(f):
        return -sum(math.degrees(math.atan(f / p)) for p in poles)

    def root(function, low, high):
        for _ in range(200):
            mid = math.sqrt(low * high)
            low, high = (mid, high) if function(mid) > 0 else (low, mid)
        return math.sqrt(low * high)

    unity = root(lambda f: magnitude(f) - 1, 1e-3, 1e12)
    turn = root(lambda f: phase(f) + 180, 1e-3, 1e12)
    return unity, 180 + phase(unity), -20 * math.log10(magnitude(turn))


# ============================================================================
# Margins
# ============================================================================

def test_margins_of_a_three_pole_loop_match_the_closed_form():
    dc, poles = 3000.0, (50.0, 3e6, 5e6)
    freqs, gains = _sweep(_three_poles(dc, poles))
    found = loop.margins(freqs, gains)
    unity, pm, gm = _margins_in_closed_form(dc, poles)
    assert found.ugf_hz == pytest.approx(unity, rel=2e-3)
    assert found.pm_deg == pytest.approx(pm, abs=0.2)
    assert found.gm_db == pytest.approx(gm, abs=0.1)
    assert found.dc_db == pytest.approx(20 * math.log10(dc), abs=0.01)


def test_a_loop_twice_as_fast_loses_margin():
    slow = loop.margins(*_sweep(_three_poles(3000.0, (50.0, 3e6, 5e6))))
    fast = loop.margins(*_sweep(_three_poles(6000.0, (50.0, 3e6, 5e6))))
    assert fast.ugf_hz == pytest.approx(2 * slow.ugf_hz, rel=0.05)
    assert fast.pm_deg < slow.pm_deg - 3
    assert fast.gm_db == pytest.approx(slow.gm_db - 20 * math.log10(2), abs=0.1)


def test_the_model_and_the_margin_finder_agree():
    """The model's integrator becomes a pole at 1 Hz, so the sweep starts with a real gain."""
    model = loop.LoopModel(gm_pair_s=17e-6, feedback=0.2, follower=0.95, c_gate_f=1e-12, pole_hz=2.75e6)

    def gain(f):
        return model.gain(f) * (1j * f) / (1 + 1j * f)

    found = loop.margins(*_sweep(gain, start=1e-3))
    assert found.pm_deg == pytest.approx(model.pm_deg, abs=0.2)
    assert found.gm_db == pytest.approx(model.gm_db, abs=0.1)
    assert model.ugf_hz == pytest.approx(17e-6 * 0.2 * 0.95 / (2 * math.pi * 1e-12))


def _between(points, f):
    """Linear in log f between the given (frequency, value) points."""
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 <= f <= f1:
            share = math.log(f / f0) / math.log(f1 / f0)
            return v0 + share * (v1 - v0)
    raise ValueError(f"{f} is outside the points")


def _drawn(decibels, degrees):
    freqs = [10 ** (k / 40) for k in range(0, 321)]
    gains = [cmath.rect(10 ** (_between(decibels, f) / 20), math.radians(_between(degrees, f)))
             for f in freqs]
    return freqs, gains


@pytest.mark.parametrize("ratio", [0.3, 1.0, 3.0, 10.0])
def test_the_models_phase_margin_holds_where_the_poles_lie_below_the_crossing(ratio):
    """At f_u = ratio f_p the crossing f solves f (1 + (f/f_p)^2) = f_u, by Cardano's formula."""
    pole = 1e6
    model = loop.LoopModel(1e-5, 1.0, 1.0, 1e-5 / (2 * math.pi * ratio * pole), pole)
    half = ratio / 2
    root = (half + math.sqrt(half ** 2 + 1 / 27)) ** (1 / 3) - (math.sqrt(half ** 2 + 1 / 27) - half) ** (1 / 3)
    assert model.pm_deg == pytest.approx(90 - 2 * math.degrees(math.atan(root)), abs=1e-6)


@pytest.mark.parametrize("first, second", [(50.0, 70.0), (70.0, 50.0)])
def test_the_least_phase_margin_counts_in_either_order(first, second):
    """Unity crossings near 1 kHz and 100 kHz, each in a flat stretch of phase."""
    decibels = [(1, 60), (1e3, 0), (3e3, -10), (3e4, 10), (1e5, 0), (1e8, -60)]
    degrees = [(1, 0), (100, first - 180), (1e4, first - 180), (2e4, second - 180),
               (1e6, second - 180), (1e8, -270)]
    found = loop.margins(*_drawn(decibels, degrees))
    assert found.pm_deg == pytest.approx(min(first, second), abs=1e-6)
    assert found.ugf_hz == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-6.0, -26.0), (-26.0, -6.0)])
def test_the_least_gain_margin_counts_in_either_order(first, second):
    """The phase passes -180 degrees near 3 kHz and 30 kHz at |T| = first, near 300 kHz at second."""
    decibels = [(1, 60), (100, 0), (1e3, first), (5e4, first), (1e5, second), (1e8, second)]
    degrees = [(1, 0), (100, -120), (1e3, -170), (1e4, -190), (1e5, -170), (1e6, -190), (1e8, -200)]
    found = loop.margins(*_drawn(decibels, degrees))
    assert found.gm_db == pytest.approx(-max(first, second), abs=1e-6)


def test_a_positive_loop_gives_no_margin():
    freqs, gains = _sweep(_three_poles(-3000.0, (50.0, 3e6, 5e6)))
    with pytest.raises(loop.LoopError, match="positive sense"):
        loop.margins(freqs, gains)


@pytest.mark.parametrize("degrees, passed", [(89.9, True), (90.1, False), (-89.9, True), (-90.1, False)])
def test_the_sense_holds_to_90_degrees_at_the_lowest_frequency(degrees, passed):
    freqs, gains = _sweep(_three_poles(3000.0, (50.0, 3e6, 5e6)))
    gains[0] = cmath.rect(3000.0, math.radians(degrees))
    if passed:
        loop.margins(freqs, gains)
    else:
        with pytest.raises(loop.LoopError, match="positive sense"):
            loop.margins(freqs, gains)


def test_a_loop_below_unity_at_the_start_fails():
    freqs, gains = _sweep(_three_poles(0.9, (50.0, 3e6, 5e6)))
    with pytest.raises(loop.LoopError, match="not above unity"):
        loop.margins(freqs, gains)


def test_a_loop_that_never_falls_through_unity_fails():
    freqs, gains = _sweep(_three_poles(3000.0, (50.0, 3e6, 5e6)), stop=1e3)
    with pytest.raises(loop.LoopError, match="never falls through unity"):
        loop.margins(freqs, gains)


def test_a_phase_that_never_reaches_180_degrees_fails():
    freqs, gains = _sweep(_three_poles(3000.0, (50.0, 3e6)), stop=1e8)
    with pytest.raises(loop.LoopError, match="never reaches -180"):
        loop.margins(freqs, gains)


@pytest.mark.parametrize("damage, words", [
    (lambda f, g: (f[:-1], g), "frequencies against"),
    (lambda f, g: (f[:2], g[:2]), "too few"),
    (lambda f, g: ([f[1], f[0]] + f[2:], g), "do not rise"),
    (lambda f, g: ([0.0] + f[1:], g), "not a positive number"),
    (lambda f, g: (f, g[:5] + [complex(math.nan, 0)] + g[6:]), "not a finite"),
    (lambda f, g: (f, g[:5] + [0j] + g[6:]), "not a finite"),
])
def test_a_damaged_sweep_fails(damage, words):
    freqs, gains = _sweep(_three_poles(3000.0, (50.0, 3e6, 5e6)))
    with pytest.raises(loop.LoopError, match=words):
        loop.margins(*damage(freqs, gains))


def test_the_phase_unwraps_through_180_degrees():
    gains = [cmath.rect(1, math.radians(a)) for a in (-170, 175, 160, -100 + 360)]
    assert loop.unwrapped_phase(gains) == pytest.approx([-170, -185, -200, -100])


# ============================================================================
# Return ratio
# ============================================================================

def test_an_ideal_voltage_break_returns_the_voltage_ratio():
    assert loop.return_ratio(1000.0, 1e12) == pytest.approx(1000.0, rel=1e-6)


def test_an_ideal_current_break_returns_the_current_ratio():
    assert loop.return_ratio(1e12, 250.0) == pytest.approx(250.0, rel=1e-6)


def test_the_return_ratio_of_a_divided_loop():
    """A source -A v_r behind R drives the break, whose gate side is a load Z.

    The loop's return ratio is A Z / (R + Z). Both injections are solved in closed form.
    """
    gain, r, z = 100.0, 1e3, 3e3

    # Voltage injection: v_l - v_r = 1, and the current through the break is v_r / Z
    v_r = -1 / (1 + gain + r / z)
    voltage_ratio = -(v_r + 1) / v_r

    # Current injection of 1 A into the gate side, the break at 0 V
    v = 1 / (1 / z + (1 + gain) / r)
    through = -(1 + gain) * v / r
    current_ratio = -through / (1 + through)

    assert loop.return_ratio(voltage_ratio, current_ratio) == pytest.approx(gain * z / (r + z), rel=1e-9)


# ============================================================================
# Core feedback
# ============================================================================

def test_the_core_feedback_matches_the_figure_from_its_numbers():
    """Equal branches of 1 uA at VT = 25.85 mV, R8 with I R8 = 2.08 VT, drop 0.126 V."""
    vt, current = 0.02585, 1e-6
    gm = current / vt
    r8, r7 = 2.08 * vt / current, 0.126 / current
    r5, r9 = 0.1 / current, 0.17 / current
    q1 = gm / (1 + gm * r8)
    hand = (gm * r7 - q1 * r7) / (1 + (r5 + r9) * (gm + q1))
    assert loop.core_feedback(gm, gm, r7, r7, r8, r5, r9) == pytest.approx(hand, rel=1e-12)
    # 4.874 - 1.583 over 1 + 270 kohm (38.68 + 12.56) uS, from the numbers above
    assert hand == pytest.approx(3.291 / 14.83, rel=1e-3)


def test_nm17_takes_a_share_of_the_feedback():
    vt, current = 0.02585, 1e-6
    gm = current / vt
    args = (gm, gm, 0.126 / current, 0.126 / current, 2.08 * vt / current, 0.1 / current, 0.17 / current)
    without = loop.core_feedback(*args)
    lifted = loop.core_feedback(*args, ictat_gm_s=1 / (0.17 / current))
    assert 0.5 * without < lifted < 0.8 * without


def test_the_follower_gain_falls_with_its_load():
    assert loop.follower_gain(100e-6, 0.0) == 1.0
    assert loop.follower_gain(100e-6, 100e-6) == 0.5
