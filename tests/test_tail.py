import math
from pathlib import Path

import pytest

from kotlane.tail import TailError, main, read_samples, summary

CASES = Path(__file__).parent / "cases"


def test_samples_by_corner():
    samples = read_samples(CASES / "tail_values.csv", "tap_spacing")
    assert samples == {"ss": [4.0, 8.0], "ss_cold": [13.0, 5.0, 9.0]}


def test_known_summary():
    result = summary([13.0, 5.0, 9.0], [12, 6])
    assert result["mean"] == pytest.approx(9.0)
    assert result["sigma"] == pytest.approx(4.0)
    assert result["worst"] == 13.0
    assert result["over_12"] == 1 and result["over_6"] == 2


def test_worst_in_either_order():
    assert summary([4.0, 8.0], [12])["worst"] == 8.0
    assert summary([8.0, 4.0], [12])["worst"] == 8.0


def test_blank_value_fails():
    with pytest.raises(TailError, match="no value"):
        read_samples(CASES / "tail_blank.csv", "tap_spacing")


def test_missing_file_and_row_fail(tmp_path):
    with pytest.raises(TailError, match="no such file"):
        read_samples(tmp_path / "values.csv", "tap_spacing")
    with pytest.raises(TailError, match="no samples"):
        read_samples(CASES / "tail_values.csv", "lock")


def test_command_prints_each_corner(capsys):
    assert main([str(CASES / "tail_values.csv"), "tap_spacing", "12"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("tap_spacing ss_cold: samples 3, mean 9.000, sigma 4.000, worst 13.000, over_12 1")
    assert math.isclose(float(lines[0].split("worst ")[1].split(",")[0]), 8.0)
