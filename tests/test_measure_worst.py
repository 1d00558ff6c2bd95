import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoyden_measure import MeasurementError, worst_case  # noqa: E402

FIGURES = {"tt": 14.2, "ss_hot": 13.1, "ff_cold": 15.0}


@pytest.mark.parametrize("order", [1, -1])
def test_min_and_max_in_both_orders(order):
    pairs = list(FIGURES.items())[::order]
    assert worst_case(pairs, "min") == (13.1, "ss_hot")
    assert worst_case(pairs, "max") == (15.0, "ff_cold")
    assert worst_case(dict(pairs), "min").name == "ss_hot"


def test_two_values_both_orders():
    assert worst_case([("a", 1.0), ("b", 2.0)], "min") == (1.0, "a")
    assert worst_case([("b", 2.0), ("a", 1.0)], "min") == (1.0, "a")
    assert worst_case([("a", 1.0), ("b", 2.0)], "max") == (2.0, "b")
    assert worst_case([("b", 2.0), ("a", 1.0)], "max") == (2.0, "b")


def test_negative_values_and_tie():
    assert worst_case({"m1": -3.0, "m7": -12.5}, "min") == (-12.5, "m7")
    assert worst_case({"m7": -12.5, "m1": -3.0}, "max") == (-3.0, "m1")
    assert worst_case({"z": 1.0, "a": 1.0}, "max").name == "a"
    assert worst_case({"a": 1.0, "z": 1.0}, "max").name == "a"


def test_infinite_value_is_a_value():
    assert worst_case({"a": 2.0, "b": math.inf}, "max") == (math.inf, "b")


@pytest.mark.parametrize(
    "values, sense",
    [
        ({}, "min"),
        ([], "max"),
        ({"tt": 1.0, "ss_hot": math.nan}, "min"),
        ({"ss_hot": math.nan, "tt": 1.0}, "max"),
        ([("tt", 1.0), ("tt", 2.0)], "min"),
        ({"tt": "n/a"}, "min"),
        ({"tt": 1.0}, "minimum"),
    ],
)
def test_bad_input_raises(values, sense):
    with pytest.raises(MeasurementError):
        worst_case(values, sense)
