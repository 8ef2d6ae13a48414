import math

import numpy as np
import pytest

from kotlane import charge
from kotlane.measure import MeasureError

PS = 1e-12
STEPS = np.array([0, 0, 1, -1, 2, -2, 3, -3, 4, -4, 5, -5, 20, -20, 30, -30, 40, -40]) * PS


def curve(errors, zero, near, chord_up, chord_dn, reach):
    """Charge of a pump whose slope is near within reach of the zero and each side's chord beyond."""
    x = np.asarray(errors) - zero
    inside = np.clip(x, -reach, reach)
    chord = np.where(x >= 0, chord_up, chord_dn)
    return near * inside + chord * (x - inside)


# NEAR SLOPE AND ZERO

def test_near_line_finds_the_slope_and_zero():
    errors = 7.5 * PS + STEPS
    slope, zero = charge.near_line(errors, 62.8e-6 * (errors - 7.5 * PS), 7.5 * PS)
    assert slope == pytest.approx(62.8e-6, rel=1e-6)
    assert zero == pytest.approx(7.5 * PS, abs=1e-15)


def test_near_line_takes_only_the_points_near_the_centre():
    errors = STEPS
    charges = curve(errors, 0.0, 180e-6, 60e-6, 60e-6, 10 * PS)
    slope, _ = charge.near_line(errors, charges, 0.0)
    assert slope == pytest.approx(180e-6, rel=1e-6)


@pytest.mark.parametrize("errors, charges, message", [
    (STEPS, -62.8e-6 * STEPS, "swapped"),
    (STEPS[:3], 62.8e-6 * STEPS[:3], "too few"),
    (STEPS, 62.8e-6 * STEPS[:-1], "do not pair up"),
    (np.where(STEPS == 0, np.nan, STEPS), 62.8e-6 * STEPS, "not finite"),
])
def test_near_line_refuses_what_it_cannot_fit(errors, charges, message):
    with pytest.raises(MeasureError, match=message):
        charge.near_line(errors, charges, 0.0)


# CHORDS

def test_side_chord_keeps_each_side_apart():
    charges = curve(STEPS + 3 * PS, 3 * PS, 100e-6, 55e-6, 70e-6, 5 * PS)
    up, up_at_zero = charge.side_chord(STEPS + 3 * PS, charges, 3 * PS, "up")
    dn, dn_at_zero = charge.side_chord(STEPS + 3 * PS, charges, 3 * PS, "dn")
    assert up == pytest.approx(55e-6, rel=1e-6)
    assert dn == pytest.approx(70e-6, rel=1e-6)
    assert up_at_zero == pytest.approx((100e-6 - 55e-6) * 5 * PS, rel=1e-6)
    assert dn_at_zero == pytest.approx((100e-6 - 70e-6) * 5 * PS, rel=1e-6)


@pytest.mark.parametrize("side, message", [("up", "too few"), ("both", "'up' or 'dn'")])
def test_side_chord_refuses_a_side_without_points(side, message):
    errors = STEPS[:12]
    with pytest.raises(MeasureError, match=message):
        charge.side_chord(errors, 60e-6 * errors, 0.0, side)


def test_reach_carries_the_chord_line_at_the_zero():
    assert charge.reach(100e-6, 55e-6, 45e-6 * 5 * PS) == pytest.approx(5 * PS)
    assert charge.reach(60e-6, 60.2e-6, 1e-17) == 0.0
    assert charge.reach(100e-6, 55e-6, 45e-6 * 50 * PS) == pytest.approx(20 * PS)
    assert charge.reach(100e-6, 55e-6, -1e-16) == 0.0


def test_curve_figures_of_an_s_shaped_curve():
    errors = 14 * PS + STEPS
    figures = charge.curve_figures(errors, curve(errors, 14 * PS, 180e-6, 62e-6, 60e-6, 8 * PS), 14 * PS)
    assert figures["zero"] == pytest.approx(14 * PS, abs=1e-15)
    assert figures["near"] == pytest.approx(180e-6, rel=1e-6)
    assert figures["linearity_up"] == pytest.approx(180 / 62, rel=1e-6)
    assert figures["linearity_dn"] == pytest.approx(180 / 60, rel=1e-6)
    assert figures["reach_up"] == pytest.approx(8 * PS, rel=1e-6)


# WORST OF SEVERAL

@pytest.mark.parametrize("ratios, worst", [
    ([1.1, 0.7], 0.7), ([0.7, 1.1], 0.7), ([1.3, 0.8], 1.3), ([0.8, 1.3], 1.3), ([1.0], 1.0),
])
def test_worst_ratio_is_the_furthest_from_one_either_way(ratios, worst):
    assert charge.worst_ratio(ratios) == worst


@pytest.mark.parametrize("ratios", [[], [1.1, -0.9], [1.1, math.nan], [0.0]])
def test_worst_ratio_refuses_what_is_not_a_ratio(ratios):
    with pytest.raises(MeasureError):
        charge.worst_ratio(ratios)


@pytest.mark.parametrize("values, worst", [([7.6, -12.0], -12.0), ([-12.0, 7.6], -12.0), ([3.0, -1.0], 3.0)])
def test_worst_magnitude_keeps_the_sign(values, worst):
    assert charge.worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, math.inf]])
def test_worst_magnitude_refuses_what_is_not_a_number(values):
    with pytest.raises(MeasureError):
        charge.worst_magnitude(values)
