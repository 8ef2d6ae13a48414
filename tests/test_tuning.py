import math
from pathlib import Path

import numpy as np
import pytest

from kotlane.tuning import (
    TuningError,
    figures,
    overlaps_pct,
    read_table,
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
