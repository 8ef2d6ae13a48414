import re

import pytest

from kotlane import fit
from kotlane.tuning import LINE_DECK, LINE_INCLUDES, TuningError, deck_window, line_deck_text

TRIPS = {"low": 0.5958, "low_release": 0.6336, "high": 1.3059, "high_release": 1.271,
         "in_low": 0.6969, "in_low_release": 0.735, "in_high": 1.2048, "in_high_release": 1.1668}


def test_window_takes_the_search_side_of_each_pair():
    assert deck_window(TRIPS) == {"low_trip": "0.595800", "in_low_trip": "0.696900",
                                  "in_high_release": "1.166800", "high_release": "1.271000"}


def test_window_and_points_reach_the_deck():
    text = line_deck_text(TRIPS, "8")
    assert ".param low_trip=0.595800\n" in text
    assert ".param high_release=1.271000\n" in text
    assert ".param points=8\n" in text
    assert ".param points=2\n" in line_deck_text(TRIPS)


def test_deck_block_includes_match():
    assert len(re.findall(r"^\.include spice/\S+$", LINE_DECK.read_text(), flags=re.M)) == LINE_INCLUDES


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
