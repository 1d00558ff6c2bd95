"""Tone phasors and window averages over whole RF cycles."""

import numpy as np

from .errors import MeasurementError

# Below this a PA waveform's low harmonics alias onto the fundamental
MIN_SAMPLES_PER_CYCLE = 8

# Largest spread of the sample step inside a window, relative to its mean.
# wrdata keeps nine digits, so a linearized step of 1 ps at 200 ns shows a
# rounding spread near 1e-3.
STEP_TOLERANCE = 0.01


def _checked_time(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("time must be a 1-D array of at least two samples")
    if not np.isfinite(t).all():
        raise MeasurementError("time holds a value that is not finite")
    if not (np.diff(t) > 0).all():
        raise MeasurementError("time is not strictly increasing")
    checked = []
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != t.shape:
            raise MeasurementError(f"signal of shape {signal.shape} against time of shape {t.shape}")
        if not np.isfinite(signal).all():
            raise MeasurementError("signal holds a value that is not finite")
        checked.append(signal)
    return t, checked


def _nearest(t, value):
    index = int(np.searchsorted(t, value))
    if index == 0:
        return 0
    if index == t.size:
        return t.size - 1
    return index if t[index] - value < value - t[index - 1] else index - 1


def _covers(t, stop):
    """True when the samples of t reach a half-open window that ends at stop."""
    return stop < t[-1] + 1.5 * (t[-1] - t[-2])


def _window(t, f0, start, stop, cycle_tolerance):
    """Index range [first, last) of the samples nearest to the window [start, stop)."""
    if not f0 > 0:
        raise MeasurementError(f"tone frequency {f0} is not positive")
    if not stop > start:
        raise MeasurementError(f"window stop {stop:.6g} s is not after its start {start:.6g} s")

    if start < t[0] - (t[1] - t[0]) / 2:
        raise MeasurementError(f"window starts at {start:.6g} s, before the waveform at {t[0]:.6g} s")
    if not _covers(t, stop):
        raise MeasurementError(
            f"window ends at {stop:.6g} s, after the waveform ends at {t[-1]:.6g} s (truncated?)"
        )

    # Both edges round to the nearest sample. The window is half open, so its
    # last sample is one step before stop and may be the last one written.
    first = _nearest(t, start)
    if stop <= t[-1]:
        last = _nearest(t, stop)
    else:
        last = t.size - 1 + round((stop - t[-1]) / (t[-1] - t[-2]))
    count = last - first
    if count < 2:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s holds fewer than two samples")

    # uniform step
    edges = t[first : min(last + 1, t.size)]
    steps = np.diff(edges)
    step = steps.mean()
    spread = np.abs(steps - step).max()
    if spread > STEP_TOLERANCE * step:
        raise MeasurementError(
            f"sample step varies by {spread / step:.2%} in window {start:.6g} s to {stop:.6g} s;"
            " linearize the vectors before wrdata"
        )
    if step * f0 > 1 / MIN_SAMPLES_PER_CYCLE:
        raise MeasurementError(
            f"{1 / (step * f0):.1f} samples a cycle, at least {MIN_SAMPLES_PER_CYCLE} needed"
        )

    # whole cycles
    cycles = count * step * f0
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > cycle_tolerance:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s holds {cycles:.4f} cycles of {f0:.6g} Hz,"
            f" not a whole number within {cycle_tolerance}"
        )
    return first, last


def tone_phasor(t, x, f0, start, stop, cycle_tolerance=0.01):
    """Complex peak amplitude A of the f0 component, x(t) = Re(A exp(j 2 pi f0 t)) + others.

    The DFT runs over the uniform samples of [start, stop), which must hold a
    whole number of cycles. Edges are rounded to the nearest sample.
    """
    t, (x,) = _checked_time(t, x)
    first, last = _window(t, f0, start, stop, cycle_tolerance)
    times = t[first:last]
    return 2.0 / times.size * np.sum(x[first:last] * np.exp(-2j * np.pi * f0 * times))


def window_mean(t, x, f0, start, stop, cycle_tolerance=0.01):
    """Mean of x over [start, stop), a whole number of cycles of f0, so RF ripple cancels."""
    t, (x,) = _checked_time(t, x)
    first, last = _window(t, f0, start, stop, cycle_tolerance)
    return float(np.mean(x[first:last]))


def tone_gain_db(t, emf, vout, f0, windows, source_resistance=50.0, load_resistance=50.0):
    """Transducer gain Pout/Pavs in dB of a steady tone in each window (start, stop).

    emf is the open-circuit voltage behind the source resistance, vout the
    voltage across the load.
    """
    t, (emf, vout) = _checked_time(t, emf, vout)
    windows = list(windows)
    if not windows:
        raise MeasurementError("no windows given")
    if not (source_resistance > 0 and load_resistance > 0):
        raise MeasurementError("source and load resistance must be positive")
    gains = []
    for start, stop in windows:
        available = abs(tone_phasor(t, emf, f0, start, stop)) ** 2 / (8 * source_resistance)
        output = abs(tone_phasor(t, vout, f0, start, stop)) ** 2 / (2 * load_resistance)
        if available <= 0 or output <= 0:
            raise MeasurementError(
                f"no tone in window {start:.6g} s to {stop:.6g} s (Pavs {available:.3g} W,"
                f" Pout {output:.3g} W)"
            )
        gains.append(10 * np.log10(output / available))
    return np.array(gains)
