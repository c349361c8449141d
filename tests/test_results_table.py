import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parent.parent / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


def test_margin_of_a_maximum_is_the_closest_value():
    assert results_table.worst_margin([1.0, 2.5, 0.4], (None, 3.0)) == pytest.approx(0.5)
    assert results_table.worst_margin([2.5, 1.0, 0.4], (None, 3.0)) == pytest.approx(0.5)


def test_margin_of_a_minimum_is_the_lowest_value():
    assert results_table.worst_margin([37.3, 35.9, 41.7], (35.0, None)) == pytest.approx(0.9)
    assert results_table.worst_margin([41.7, 35.9, 37.3], (35.0, None)) == pytest.approx(0.9)


def test_margin_outside_the_limit_is_negative():
    assert results_table.worst_margin([3.9, 4.1], (None, 3.465)) == pytest.approx(-0.635)


def test_margin_needs_values_and_a_limit():
    with pytest.raises(ValueError):
        results_table.worst_margin([], (None, 1.0))
    with pytest.raises(ValueError):
        results_table.worst_margin([1.0], (None, None))
