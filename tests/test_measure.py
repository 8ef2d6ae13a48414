from pathlib import Path

import numpy as np
import pytest

from kotlane.measure import (
    MeasureError,
    crossings,
    cycle_errors,
    is_locked,
    mean_power,
    peak_to_peak,
    read_wrdata,
    settle_index,
    spacing_error_pct,
    spacings,
    static_phase_error,
    transition_time,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def clock(t, edges, rise=200 * PS, width=1 * NS, high=1.8):
    corners, values = [t[0] - 1.0], [0.0]
    for edge in edges:
        corners += [edge, edge + rise, edge + width, edge + width + rise]
        values += [0.0, high, high, 0.0]
    return np.interp(t, corners, values)


def tap_edges(period, shifts=None, cycles=4):
    shifts = shifts or {}
    return [
        np.array([k * period / 8 + m * period + shifts.get(k, 0.0) for m in range(cycles)])
        for k in range(1, 9)
    ]


# WAVEFORM FILES

def test_read_wrdata_columns_and_values():
    data = read_wrdata(CASES / "measure_clock.txt")

    assert list(data) == ["time", "v(n0)", "v(n8)"]
    assert all(len(column) == 101 for column in data.values())
    assert data["time"][-1] == pytest.approx(10 * NS)
    assert data["v(n0)"][6] == pytest.approx(0.9)
    assert data["v(n8)"][6] == 0.0


def test_file_to_cycle_errors():
    data = read_wrdata(CASES / "measure_clock.txt")
    t = data["time"]

    ref = crossings(t, data["v(n0)"], 0.45)
    fb = crossings(t, data["v(n8)"], 0.45)
    np.testing.assert_allclose(ref, np.array([0.55, 2.55, 4.55, 6.55, 8.55]) * NS, rtol=0, atol=1e-6 * PS)

    times, errors = cycle_errors(ref, fb)
    np.testing.assert_allclose(times, np.array([2.65, 4.65, 6.65]) * NS, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(errors, 100 * PS, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize(
    "name, message",
    [
        ("measure_absent.txt", "no such file"),
        ("measure_empty.txt", "empty"),
        ("measure_header_only.txt", "no data"),
        ("measure_no_header.txt", "not column names"),
        ("measure_ragged.txt", "line 4 has 2 fields"),
        ("measure_text_field.txt", "line 3 has a non-numeric field"),
        ("measure_nan.txt", "line 5 holds a NaN"),
        ("measure_time_repeat.txt", "not strictly increasing at line 4"),
    ],
)
def test_read_wrdata_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# EDGES

def test_crossings_rise_and_fall_interpolate():
    t = np.linspace(0, 5 * NS, 1001) + 1.3 * PS
    v = clock(t, [1 * NS, 3 * NS])

    # a quarter-swing level separates rise from fall
    np.testing.assert_allclose(crossings(t, v, 0.45), [1.05 * NS, 3.05 * NS], rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(
        crossings(t, v, 0.45, edge="fall"), [2.15 * NS, 4.15 * NS], rtol=0, atol=1e-6 * PS
    )


def test_crossings_of_a_sine():
    f = 500e6
    t = np.arange(0, 2 / f, 1 * PS)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)

    # sin = 0.5 at 1/12 and 5/12 of the period
    rises = crossings(t, v, 1.35)
    falls = crossings(t, v, 1.35, edge="fall")
    np.testing.assert_allclose(rises, np.array([1, 13]) / 12 / f, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(falls, np.array([5, 17]) / 12 / f, rtol=0, atol=0.01 * PS)


def test_crossings_count_a_sample_on_the_level_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 0.9, 0.9, 1.8, 1.8])

    np.testing.assert_array_equal(crossings(t, v, 0.9), [1 * NS])


def test_crossings_refuse_bad_input():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError, match="unknown edge"):
        crossings(t, t, 0.5 * NS, edge="rising")
    with pytest.raises(MeasureError, match="samples"):
        crossings(t, t[:-1], 0.5 * NS)
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossings(t, t, 0.5 * NS, edge="fall")
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossings(t, np.full(11, 1.8), 0.9)


# LOOP ERROR

def test_cycle_errors_sign_and_nearest_edge():
    period = 1667 * PS
    ref = np.arange(6) * period
    offsets = np.array([40, -70, 90, -10]) * PS
    fb = ref[1:5] + offsets

    times, errors = cycle_errors(ref, fb)

    np.testing.assert_array_equal(times, fb)
    np.testing.assert_allclose(errors, offsets, rtol=0, atol=1e-6 * PS)


def test_cycle_errors_drop_edges_outside_reference():
    period = 2 * NS
    ref = np.arange(4) * period + 1 * NS
    fb = np.arange(5) * period + 1.05 * NS - period / 2

    times, errors = cycle_errors(ref, fb)

    np.testing.assert_allclose(times, fb[1:4])
    np.testing.assert_allclose(errors, [-0.95 * NS, -0.95 * NS, -0.95 * NS], rtol=0, atol=1e-6 * PS)


def test_cycle_errors_refuse_empty_result():
    with pytest.raises(MeasureError, match="no feedback edge"):
        cycle_errors([1 * NS, 2 * NS], [3 * NS, 4 * NS])
    with pytest.raises(MeasureError, match="two reference edges"):
        cycle_errors([1 * NS], [1 * NS])


def test_settle_index_after_decay():
    ramp = np.concatenate((40 * PS * np.arange(20, 0, -1), np.zeros(60)))

    assert settle_index(ramp) == 52
    assert settle_index(-ramp) == 52
    assert settle_index(ramp, limit=52) == 52
    with pytest.raises(MeasureError, match="not settled within 51"):
        settle_index(ramp, limit=51)


def test_settle_index_counts_cycles():
    assert settle_index(np.full(40, 25 * PS)) == 32
    assert settle_index(np.full(40, 25 * PS), window=4) == 8


def test_settle_index_refuses_unsettled():
    with pytest.raises(MeasureError, match="not settled"):
        settle_index(np.arange(100) * 1 * PS)
    with pytest.raises(MeasureError, match="fewer than two windows"):
        settle_index(np.zeros(31))


@pytest.mark.parametrize(
    "previous, recent, locked",
    [
        (20, 20, True),
        (-20, -20, True),
        (20.5, 20, True),
        (22, 20, False),
        (40, 40, False),
        (-40, -40, False),
    ],
)
def test_is_locked(previous, recent, locked):
    errors = np.concatenate((np.full(10, 900.0), np.full(16, previous), np.full(16, recent))) * PS

    assert is_locked(errors) is locked


def test_is_locked_refuses_short_record():
    with pytest.raises(MeasureError, match="fewer than two windows"):
        is_locked(np.zeros(31))


def test_static_phase_error():
    assert static_phase_error(np.array([10, 30]) * PS) == pytest.approx(20 * PS)
    assert static_phase_error(np.array([-10, -30]) * PS) == pytest.approx(20 * PS)
    assert static_phase_error(np.array([-30, 10]) * PS) == pytest.approx(10 * PS)
    with pytest.raises(MeasureError):
        static_phase_error([])


def test_peak_to_peak():
    assert peak_to_peak(np.array([3, -2, 5, 1]) * PS) == pytest.approx(7 * PS)
    assert peak_to_peak(np.array([1, 5, -2, 3]) * PS) == pytest.approx(7 * PS)
    with pytest.raises(MeasureError):
        peak_to_peak([])
    with pytest.raises(MeasureError, match="NaN"):
        peak_to_peak([1.0, np.nan])


# POWER

def test_mean_power_interpolates_window_ends():
    t = np.linspace(0, 1 * NS, 11)
    i = 1e-3 * (1 + t / NS)
    v = np.full(11, 1.8)

    assert mean_power(t, v, i, 0.25 * NS, 0.75 * NS) == pytest.approx(2.7e-3, rel=1e-9)
    assert mean_power(t, v, i, 0.25 * NS, 0.45 * NS) == pytest.approx(1.8 * 1.35e-3, rel=1e-9)
    assert mean_power(t, v, i, 0, 1 * NS) == pytest.approx(2.7e-3, rel=1e-9)


def test_mean_power_window_ends_inside_current_edges():
    t = np.array([0, 1, 2, 3, 4]) * NS
    i = np.array([0, 2, 2, 0, 0]) * 1e-3
    v = np.full(5, 1.8)

    # 3.75 pC over 3 ns
    assert mean_power(t, v, i, 0.5 * NS, 3.5 * NS) == pytest.approx(1.8 * 1.25e-3, rel=1e-9)
    assert mean_power(t, v, i, 0, 4 * NS) == pytest.approx(1.8 * 1e-3, rel=1e-9)


def test_mean_power_refuses_bad_window_and_sign():
    t = np.linspace(0, 1 * NS, 11)
    v = np.full(11, 1.8)
    i = np.full(11, 1e-3)
    with pytest.raises(MeasureError, match="empty window"):
        mean_power(t, v, i, 0.5 * NS, 0.5 * NS)
    with pytest.raises(MeasureError, match="outside"):
        mean_power(t, v, i, 0.5 * NS, 1.1 * NS)
    with pytest.raises(MeasureError, match="outside"):
        mean_power(t, v, i, -0.1 * NS, 0.5 * NS)
    with pytest.raises(MeasureError, match="negative"):
        mean_power(t, v, -i, 0, 1 * NS)


# TAP SPACING

def test_spacings_of_ideal_taps():
    period = 1667 * PS
    found = spacings(tap_edges(period), period)

    assert found.size == 7 * 4 + 3
    np.testing.assert_allclose(found, period / 8, rtol=1e-12)
    assert spacing_error_pct(tap_edges(period), period) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize(
    "shifts, worst",
    [
        ({2: 0.07, 7: -0.03}, 7.0),
        ({2: 0.03, 7: -0.07}, 7.0),
        ({1: -0.05}, 5.0),
        ({8: 0.04}, 4.0),
    ],
)
def test_spacing_error_takes_the_worst(shifts, worst):
    period = 1667 * PS
    nominal = period / 8
    edges = tap_edges(period, {k: share * nominal for k, share in shifts.items()})

    assert spacing_error_pct(edges, period) == pytest.approx(worst, rel=1e-9)


def test_spacings_values_around_a_late_tap():
    period = 3333 * PS
    nominal = period / 8
    found = spacings(tap_edges(period, {3: 10 * PS}), period)

    assert found.max() == pytest.approx(nominal + 10 * PS, rel=1e-12)
    assert found.min() == pytest.approx(nominal - 10 * PS, rel=1e-12)


def test_spacings_refuse_missing_edges():
    period = 1667 * PS
    edges = tap_edges(period)
    edges[4] = np.array([])
    with pytest.raises(MeasureError, match="tap5 has no edge"):
        spacings(edges, period)

    edges = tap_edges(period)
    edges[2] = np.delete(edges[2], 1)
    with pytest.raises(MeasureError, match="tap3 to tap4.*missing"):
        spacing_error_pct(edges, period)

    with pytest.raises(MeasureError, match="8 taps"):
        spacings(tap_edges(period)[:7], period)


# TRANSITION TIME

def ramp_clock(rise, fall, period=1.0e-9, vdd=1.8, cycles=6):
    t = np.arange(0, cycles * period, 1e-12)
    phase = t % period
    v = np.clip(np.where(phase < period / 2, phase / rise, (period - phase) / fall), 0, 1) * vdd
    return t, v


@pytest.mark.parametrize("edge, expected", [("rise", 0.6 * 200e-12), ("fall", 0.6 * 80e-12)])
def test_transition_time_of_known_ramps(edge, expected):
    t, v = ramp_clock(200e-12, 80e-12)
    assert transition_time(t, v, 1.8, edge) == pytest.approx(expected, abs=2e-12)


def test_transition_time_needs_its_edges():
    t, v = ramp_clock(200e-12, 80e-12, cycles=2)
    with pytest.raises(MeasureError, match="needed"):
        transition_time(t, v, 1.8, "rise", last=3)
    with pytest.raises(MeasureError):
        transition_time(t, np.zeros_like(t), 1.8, "rise")
    with pytest.raises(MeasureError):
        transition_time(t, v, 1.8, "up")
