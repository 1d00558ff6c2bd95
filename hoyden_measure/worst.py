"""Worst-case pick over named figures."""

import math
from collections.abc import Mapping
from typing import NamedTuple

from .errors import MeasurementError


class Worst(NamedTuple):
    value: float
    name: str


def worst_case(values, sense):
    """Worst of named values: the smallest for sense "min", the largest for "max".

    values is a mapping or an iterable of (name, value) pairs. A tie goes to the
    first name in sorted order, so the answer never depends on the input order.
    """
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense must be 'min' or 'max', not {sense!r}")
    pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not pairs:
        raise MeasurementError("no values to pick the worst from")

    figures = {}
    for name, value in pairs:
        name = str(name)
        if name in figures:
            raise MeasurementError(f"{name!r} is given twice")
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{name}: {value!r} is not a number") from error
        if math.isnan(value):
            raise MeasurementError(f"{name} is NaN")
        figures[name] = value

    sign = 1.0 if sense == "min" else -1.0
    name = min(sorted(figures), key=lambda key: sign * figures[key])
    return Worst(figures[name], name)
