import math
from pathlib import Path

import numpy as np
import pytest

from kotlane.tuning import (
    TuningError,
    figures,
    inner_figures,
    inner_overlaps_pct,
    overlaps_pct,
    read_table,
    read_window,
    slowdown_pct,
    table_from_points,
    worst_overlap_pct,
)

CASES = Path(__file__).parent / "cases"
VC = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]


# KNOWN TABLE
# Band b follows D = 150 * 1.4^b * exp(g_b * (1.3 - vc)) with g_b = 0.5 + 0.1 b,
# so its relative gain is exactly g_b and its ranges are closed forms.

def gain_of(band):
    return 0.5 + 0.1 * band


def band_range(band):
    low = 150 * 1.4 ** band
    return low, low * math.exp(0.7 * gain_of(band))


def test_known_table_figures():
    result = figures(read_table(CASES / "tuning_exponential.txt"))
    assert result["delay_min_ps"] == pytest.approx(150.0, rel=1e-4)
    assert result["delay_max_ps"] == pytest.approx(band_range(3)[1], rel=1e-4)
    for band in range(4):
        assert result[f"band{band}_min_ps"] == pytest.approx(band_range(band)[0], rel=1e-4)
        assert result[f"band{band}_max_ps"] == pytest.approx(band_range(band)[1], rel=1e-4)



def test_known_table_overlap():
    table = read_table(CASES / "tuning_exponential.txt")
    expected = []
    for band in range(3):
        low, high = band_range(band), band_range(band + 1)
        wider = max(low[1] - low[0], high[1] - high[0])
        expected.append(100 * (low[1] - high[0]) / wider)
    assert overlaps_pct(table) == pytest.approx(expected, rel=1e-3)
    assert worst_overlap_pct(table) == pytest.approx(expected[0], rel=1e-3)
    assert 2.0 < expected[0] < 3.0


# WORST OVERLAP IN BOTH ORDERS

def linear_table(ranges):
    points = {}
    for band, (low, high) in enumerate(ranges):
        delays = np.linspace(high, low, len(VC))
        points[band] = list(zip(VC, delays))
    return table_from_points(points)


def test_worst_overlap_first_pair():
    table = linear_table([(100, 200), (190, 300), (250, 400), (350, 500)])
    assert overlaps_pct(table) == pytest.approx([10 / 110 * 100, 50 / 150 * 100, 50 / 150 * 100])
    assert worst_overlap_pct(table) == pytest.approx(10 / 110 * 100)


def test_worst_overlap_last_pair():
    table = linear_table([(100, 200), (150, 300), (250, 400), (390, 500)])
    assert worst_overlap_pct(table) == pytest.approx(10 / 150 * 100)


def test_negative_overlap_is_kept():
    table = linear_table([(100, 200), (220, 300), (250, 400), (350, 500)])
    assert worst_overlap_pct(table) == pytest.approx(-20 / 100 * 100)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(TuningError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_failed_point():
    with pytest.raises(TuningError, match="not a measured point"):
        read_table(CASES / "tuning_missing_point.txt")


def test_short_band():
    with pytest.raises(TuningError, match="band 3 lacks the window end at 1.3 V"):
        read_table(CASES / "tuning_short_band.txt")


def test_bad_header(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0.6 200\n0 0.7 190\n")
    with pytest.raises(TuningError, match="header"):
        read_table(path)


def test_window_ends_only():
    table = table_from_points({band: [(0.6, 300.0 + band), (1.3, 200.0 + band)] for band in range(4)})
    result = figures(table)
    assert result["delay_min_ps"] == pytest.approx(200.0)
    assert result["delay_max_ps"] == pytest.approx(303.0)


def test_band_outside_window():
    points = {band: [(0.6, 300.0), (1.3, 200.0)] for band in range(4)}
    points[2] = [(0.6, 300.0), (1.3, 200.0), (1.4, 190.0)]
    with pytest.raises(TuningError, match="outside the window"):
        table_from_points(points)


# INNER WINDOW
# The known table's band b runs from 150 * 1.4^b * exp(0.1 g_b) ps at the inner high
# release (1.2 V) to 150 * 1.4^b * exp(0.6 g_b) ps at the inner low trip (0.7 V).

def inner_range(band):
    low = 150 * 1.4 ** band
    return low * math.exp(0.1 * gain_of(band)), low * math.exp(0.6 * gain_of(band))


def test_known_inner_overlap():
    table = read_table(CASES / "tuning_exponential.txt")
    result = inner_figures(table, read_window(CASES / "tuning_window.txt"))
    expected = []
    for band in range(3):
        faster, slower = inner_range(band), inner_range(band + 1)
        wider = max(faster[1] - faster[0], slower[1] - slower[0])
        expected.append(100 * (faster[1] - slower[0]) / wider)
    assert [result[f"inner_overlap{band}{band + 1}_pct"] for band in range(3)] == pytest.approx(expected, rel=1e-3)
    assert result["inner_overlap_pct"] == pytest.approx(min(expected), rel=1e-3)
    assert result["band2_inner_min_ps"] == pytest.approx(inner_range(2)[0], rel=1e-4)
    assert result["band2_inner_max_ps"] == pytest.approx(inner_range(2)[1], rel=1e-4)
    # every pair is far under its outer overlap, so the outer ends cannot stand in
    for inner, outer in zip(expected, overlaps_pct(table)):
        assert inner < outer - 10


INNER = {"low": 0.6, "in_low": 0.7, "in_high_release": 1.2, "high_release": 1.3}


def inner_of(ranges):
    """Inner range of each linear band of linear_table: one seventh in from each end."""
    return [(low + (high - low) / 7, high - (high - low) / 7) for low, high in ranges]


def expected_inner(ranges):
    inner = inner_of(ranges)
    result = []
    for band in range(3):
        faster, slower = inner[band], inner[band + 1]
        wider = max(faster[1] - faster[0], slower[1] - slower[0])
        result.append(100 * (faster[1] - slower[0]) / wider)
    return result


def test_worst_inner_overlap_first_pair():
    ranges = [(100, 200), (170, 300), (220, 400), (330, 500)]
    expected = expected_inner(ranges)
    assert expected[0] < expected[2] < expected[1]
    result = inner_figures(linear_table(ranges), INNER)
    assert result["inner_overlap_pct"] == pytest.approx(expected[0])
    assert inner_overlaps_pct(linear_table(ranges), INNER) == pytest.approx(expected)


def test_worst_inner_overlap_last_pair():
    ranges = [(100, 200), (160, 300), (220, 400), (370, 500)]
    expected = expected_inner(ranges)
    assert expected[2] < expected[0] < expected[1]
    assert inner_figures(linear_table(ranges), INNER)["inner_overlap_pct"] == pytest.approx(expected[2])


def test_swapped_inner_trips():
    with pytest.raises(TuningError, match="not in the order"):
        read_window(CASES / "tuning_window_swapped.txt")


def test_inner_range_needs_the_slow_end_slower():
    table = linear_table([(100, 200), (170, 300), (220, 400), (330, 500)])
    swapped = dict(INNER, in_low=1.2, in_high_release=0.7)
    with pytest.raises(TuningError, match="not in the order"):
        inner_figures(table, swapped)
    points = {band: [(0.6, 300.0), (0.7, 280.0), (1.2, 200.0), (1.3, 190.0)] for band in range(4)}
    points[1] = [(0.6, 300.0), (0.7, 200.0), (1.2, 280.0), (1.3, 190.0)]
    with pytest.raises(TuningError, match="band 1 is not slower at the inner low trip"):
        inner_figures(table_from_points(points), INNER)


def test_missing_inner_trip():
    with pytest.raises(TuningError, match="no in_high_release trip"):
        read_window(CASES / "tuning_window_missing.txt")


def test_garbled_inner_trip():
    with pytest.raises(TuningError, match="not a trip voltage"):
        read_window(CASES / "tuning_window_garbled.txt")


def test_monitor_not_found():
    with pytest.raises(TuningError, match="header"):
        read_window(CASES / "tuning_window_no_monitor.txt")


def test_missing_window_file(tmp_path):
    with pytest.raises(TuningError, match="no such file"):
        read_window(tmp_path / "line_window.txt")


def test_table_without_inner_points():
    table = table_from_points({band: [(0.6, 300.0 + band), (1.3, 200.0 + band)] for band in range(4)})
    with pytest.raises(TuningError, match="band 0 has no point at 1.2 V"):
        inner_figures(table, INNER)


# EXTRACTED SLOWDOWN
# The schematic's band b runs from 100 (b + 1) ps at 1.3 V to twice that at 0.6 V. The
# extracted line is 10 % slower at its fast ends and 30 % at its slow ends, except band
# 2, which is 5 % faster at its fast end.

def ends(fast, slow, low=0.6, high=1.3):
    return table_from_points({band: [(low, slow[band]), (high, fast[band])] for band in range(4)})


SCHEMATIC_FAST = [100.0, 200.0, 300.0, 400.0]
SCHEMATIC_SLOW = [200.0, 400.0, 600.0, 800.0]


def test_slowdown_known_ends():
    fast = [1.1 * delay for delay in SCHEMATIC_FAST]
    fast[2] = 0.95 * SCHEMATIC_FAST[2]
    slow = [1.3 * delay for delay in SCHEMATIC_SLOW]
    result = slowdown_pct(ends(fast, slow), ends(SCHEMATIC_FAST, SCHEMATIC_SLOW))
    for band in range(4):
        assert result[(band, "fast")] == pytest.approx(-5.0 if band == 2 else 10.0)
        assert result[(band, "slow")] == pytest.approx(30.0)


def test_slowdown_compares_the_right_order():
    result = slowdown_pct(ends(SCHEMATIC_FAST, SCHEMATIC_SLOW), ends([110.0, 220.0, 330.0, 440.0], SCHEMATIC_SLOW))
    assert result[(0, "fast")] == pytest.approx(100.0 * (1 / 1.1 - 1))


def test_slowdown_refuses_another_window():
    with pytest.raises(TuningError, match="band 0 fast end"):
        slowdown_pct(ends(SCHEMATIC_FAST, SCHEMATIC_SLOW, high=1.25), ends(SCHEMATIC_FAST, SCHEMATIC_SLOW))


# LOCK POINTS
