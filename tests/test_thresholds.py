"""Threshold extractor cases"""

from pathlib import Path

import numpy as np
import pytest

from nikread.thresholds import RecordError, read_record, threshold, worst

CASES = Path(__file__).parent / "cases" / "records"


# known crossings
def test_rising_sweep_crossing():
    value = threshold(*read_record(CASES / "rising.txt"))
    assert value == pytest.approx(0.005, abs=1e-9)


def test_falling_sweep_crossing():
    value = threshold(*read_record(CASES / "falling.txt"))
    assert value == pytest.approx(-0.005, abs=1e-9)


def test_search_record_in_any_order():
    value = threshold(*read_record(CASES / "search.txt"))
    assert value == pytest.approx(0.028125, abs=1e-9)


def test_fine_sweep_catches_scale_and_sign():
    # a comparator with a +7 mV threshold, swept in 0.1 mV steps both ways
    inputs = np.arange(-0.05, 0.05, 1e-4)
    outputs = np.where(inputs > 0.007, 1.2, -1.2)
    for x, y in ((inputs, outputs), (inputs[::-1], outputs[::-1])):
        value = threshold(x, y)
        assert abs(value - 0.007) < 1e-4
        assert abs(value - 0.014) > 1e-3
        assert abs(value + 0.007) > 1e-3


def test_inverted_polarity_gives_same_crossing():
    inputs = np.linspace(-0.02, 0.02, 41)
    outputs = np.where(inputs > -0.0035, -1.1, 1.1)
    assert threshold(inputs, outputs) == pytest.approx(-0.0035, abs=1e-9)


# worst of several
def test_worst_picks_largest_magnitude_in_both_orders():
    assert worst([3.0, -12.5, 7.0]) == -12.5
    assert worst([7.0, -12.5, 3.0]) == -12.5
    assert worst([-2.0, 9.0]) == 9.0
    assert worst([9.0, -2.0]) == 9.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(RecordError):
        worst([])
    with pytest.raises(RecordError):
        worst([1.0, float("nan")])


# missing or garbled input
@pytest.mark.parametrize("name", ["garbled.txt", "three_columns.txt", "empty.txt", "no_such_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError):
        read_record(CASES / name)


def test_undecided_strobe_fails():
    with pytest.raises(RecordError, match="did not resolve"):
        threshold(*read_record(CASES / "undecided.txt"))


def test_two_crossings_fail():
    with pytest.raises(RecordError, match="changes 3 times"):
        threshold(*read_record(CASES / "twice.txt"))


def test_no_crossing_fails():
    with pytest.raises(RecordError, match="never changes"):
        threshold([0.0, 0.01, 0.02], [1.2, 1.2, 1.2])


def test_non_finite_and_short_records_fail():
    with pytest.raises(RecordError):
        threshold([0.0, 0.01], [float("nan"), 1.2])
    with pytest.raises(RecordError):
        threshold([0.0, float("inf")], [-1.2, 1.2])
    with pytest.raises(RecordError):
        threshold([0.0], [1.2])
    with pytest.raises(RecordError):
        threshold([0.0, 0.01, 0.02], [1.2, -1.2])


def test_conflicting_strobes_at_one_input_fail():
    with pytest.raises(RecordError):
        threshold([0.0, 0.01, 0.01], [-1.2, -1.2, 1.2])
