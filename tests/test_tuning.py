import math
from pathlib import Path

import numpy as np
import pytest

from kotlane.tuning import (
    TuningError,
    drift_figures,
    figures,
    overlaps_pct,
    read_drift,
    read_table,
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


# LOCK POINTS
# drift_known.txt: at 208 ps (band 1) the relative gain is 0.6 per V, the delay moves
# from 202 to 198 ps over 2 % of supply and is 201 ps 10 K colder; at 417 ps (band 3)
# 0.8 per V, 409 to 411 ps and 408 ps.

def test_known_drift():
    result = drift_figures(read_drift(CASES / "drift_known.txt"))
    assert result["gain208_per_v"] == pytest.approx(0.6, rel=1e-4)
    assert result["gain417_per_v"] == pytest.approx(0.8, rel=1e-4)
    assert result["gain208_band"] == 1
    assert result["gain417_band"] == 3
    assert result["supply208_pct_per_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert result["supply417_pct_per_pct"] == pytest.approx(2 / 410 / 0.02, rel=1e-6)
    assert result["tc208_ppm_per_k"] == pytest.approx(-500.0, rel=1e-6)
    assert result["tc417_ppm_per_k"] == pytest.approx(1e6 * 2 / 410 / 10, rel=1e-6)


def drift_lines():
    return (CASES / "drift_known.txt").read_text().splitlines()


def write_lines(tmp_path, lines):
    path = tmp_path / "drift.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_swapped_slope_runs(tmp_path):
    lines = [line.replace(" low ", " LOW ").replace(" high ", " low ").replace(" LOW ", " high ")
             for line in drift_lines()]
    with pytest.raises(TuningError, match="straddle"):
        drift_figures(read_drift(write_lines(tmp_path, lines)))


def test_rising_delay(tmp_path):
    lines = drift_lines()
    fields = lines[2].split()
    assert fields[3] == "low"
    fields[4] = "150.0"
    lines[2] = " ".join(fields)
    with pytest.raises(TuningError, match="does not fall"):
        drift_figures(read_drift(write_lines(tmp_path, lines)))


def test_nominal_far_from_point(tmp_path):
    lines = [line.replace("410.000000", "300.000000") for line in drift_lines()]
    with pytest.raises(TuningError, match="not near 417"):
        drift_figures(read_drift(write_lines(tmp_path, lines)))


def test_drift_missing_case(tmp_path):
    lines = [line for line in drift_lines() if " cold " not in line or not line.startswith("417")]
    with pytest.raises(TuningError, match="point 417 lacks cold"):
        read_drift(write_lines(tmp_path, lines))


def test_drift_failed_run(tmp_path):
    lines = drift_lines()
    lines[4] = "208 1 0.9000 supply_low missing"
    with pytest.raises(TuningError, match="not a measured point"):
        read_drift(write_lines(tmp_path, lines))


def test_drift_no_band(tmp_path):
    lines = drift_lines()[:7] + ["417 none none none missing"]
    with pytest.raises(TuningError, match="not a measured point"):
        read_drift(write_lines(tmp_path, lines))


def test_drift_empty_and_absent(tmp_path):
    with pytest.raises(TuningError, match="no such file"):
        read_drift(tmp_path / "absent.txt")
    with pytest.raises(TuningError, match="empty"):
        read_drift(write_lines(tmp_path, []))
