import importlib.util
from pathlib import Path

import pytest

from kotlane import bench, fit
from kotlane.tuning import TuningError, deck_window

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
line = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(line)

TRIPS = {"low": 0.5958, "low_release": 0.6336, "high": 1.3059, "high_release": 1.271,
         "in_low": 0.6969, "in_low_release": 0.735, "in_high": 1.2048, "in_high_release": 1.1668}


def test_window_takes_the_search_side_of_each_pair():
    assert deck_window(TRIPS) == {"low_trip": "0.595800", "in_low_trip": "0.696900",
                                  "in_high_release": "1.166800", "high_release": "1.271000"}


def test_window_parameters_reach_the_deck():
    text = bench.set_params(line.DECK.read_text(), {"trips": 1, **deck_window(TRIPS)}, line.DECK.name)
    assert ".param trips=1\n" in text
    assert ".param low_trip=0.595800\n" in text
    assert ".param high_release=1.271000\n" in text
    assert text.count(line.POINTS) == 1


def test_missing_inner_pair_fails():
    trips = dict(TRIPS, in_low=fit.INNER_PAIR_MISSING, in_low_release=fit.INNER_PAIR_MISSING)
    with pytest.raises(TuningError, match="in_low"):
        deck_window(trips)


def test_missing_trip_fails():
    trips = dict(TRIPS)
    del trips["high_release"]
    with pytest.raises(TuningError, match="high_release"):
        deck_window(trips)


@pytest.mark.parametrize("first, second", [("low", "in_low"), ("in_high_release", "high_release")])
def test_swapped_trips_fail(first, second):
    trips = dict(TRIPS, **{first: TRIPS[second], second: TRIPS[first]})
    with pytest.raises(TuningError, match="order"):
        deck_window(trips)
