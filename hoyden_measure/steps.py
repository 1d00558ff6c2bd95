"""Per-cycle envelope of a tone and the dip, overshoot and settling of each step of a sequence."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .tone import _checked_time, _window


def cycle_envelope(t, x, f0, start, stop, points=64):
    """Centre time and peak amplitude of the f0 component in every whole cycle of [start, stop).

    Each cycle is resampled on `points` uniform points, so the sample step need not divide
    the period. The waveform must hold at least 8 samples a cycle.
    """
    t, (x,) = _checked_time(t, x)
    first, last = _window(t, f0, start, stop, cycle_tolerance=0.5)
    cycles = int((stop - start) * f0 + 1e-6)
    if cycles < 1:
        raise MeasurementError(f"{start:.6g} s to {stop:.6g} s holds no whole cycle of {f0:.6g} Hz")
    grid = start + (np.arange(cycles)[:, None] + (np.arange(points) + 0.5) / points) / f0
    values = np.interp(grid, t, x)
    phasors = 2.0 / points * np.sum(values * np.exp(-2j * np.pi * f0 * grid), axis=1)
    return grid.mean(axis=1), np.abs(phasors)


@dataclass(frozen=True)
class Step:
    start: float
    stop: float
    before_db: float
    after_db: float
    dip_db: float
    overshoot_db: float
    settle_db: float


def step_response(times, envelope, moves, stop, before_db, after_db, level_window=10e-9, tail=20e-9):
    """Dip, overshoot and settling of each step of one sequence of moves, envelope in linear units.

    Step k runs from moves[k] to moves[k + 1] (the last one to stop). before_db is the settled
    level ahead of the first move and after_db the settled level after the last one. Each
    intermediate state's level is its envelope over the last level_window of its step. The dip
    is the fall below the lower of a step's two levels (0 when the envelope never falls below
    it), and the overshoot the rise above the higher of the two (0 likewise). The settling is,
    for the last step, the distance of its final level_window from after_db, and for the others
    the largest distance from its own level over its last tail.
    """
    times = np.asarray(times, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if times.shape != envelope.shape or times.ndim != 1:
        raise MeasurementError("envelope and its times differ in shape")
    if not (np.isfinite(envelope).all() and (envelope > 0).all()):
        raise MeasurementError("the envelope holds a value that is not finite and positive")
    moves = list(moves)
    if not moves or any(later <= earlier for earlier, later in zip(moves, moves[1:])) or stop <= moves[-1]:
        raise MeasurementError(f"moves {moves} must rise and end before {stop}")
    level = 20 * np.log10(envelope)
    ends = moves[1:] + [stop]

    def span(start, end):
        inside = (times >= start) & (times < end)
        if inside.sum() < 2:
            raise MeasurementError(f"the envelope holds fewer than two cycles from {start:.4g} to {end:.4g} s")
        return level[inside]

    steps, previous = [], before_db
    for index, (start, end) in enumerate(zip(moves, ends)):
        last = index == len(moves) - 1
        own = float(span(end - level_window, end).mean())
        after = after_db if last else own
        inside = span(start, end)
        dip = max(0.0, min(previous, after) - float(inside.min()))
        overshoot = max(0.0, float(inside.max()) - max(previous, after))
        if last:
            settle = abs(own - after_db)
        else:
            settle = float(np.abs(span(end - tail, end) - own).max())
        steps.append(Step(start, end, previous, after, dip, overshoot, settle))
        previous = after
    return steps
