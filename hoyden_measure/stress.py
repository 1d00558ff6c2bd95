"""Device stress on a drive staircase: step levels, the knee, terminal peaks and the largest safe drive."""

from itertools import combinations

import numpy as np

from .errors import MeasurementError
from .tone import tone_phasor

# Gate oxide and channel of a MOS. The drain and source junctions to the body are read apart.
CHANNEL_PAIRS = (("d", "s"), ("g", "d"), ("g", "s"), ("g", "b"))
JUNCTION_PAIRS = (("d", "b"), ("s", "b"))
TERMINALS = ("d", "g", "s", "b")


def step_edges(t_start, f0, cycles, count):
    """Start of each of `count` steps of `cycles` cycles, and the end of the last."""
    if not (f0 > 0 and cycles > 0 and count > 0):
        raise MeasurementError(f"bad staircase: f0 {f0}, {cycles} cycles, {count} steps")
    return t_start + np.arange(count + 1) * cycles / f0


def step_slices(time, edges):
    """Sample range of each step, every sample from its start edge up to the next."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not (np.diff(time) > 0).all():
        raise MeasurementError("time must be strictly increasing")
    if edges[-1] > time[-1] + 1.5 * (time[-1] - time[-2]):
        raise MeasurementError(f"the waveform ends at {time[-1]:.6g} s, before the staircase at {edges[-1]:.6g} s")
    if edges[0] < time[0]:
        raise MeasurementError(f"the staircase starts at {edges[0]:.6g} s, before the waveform")
    indices = np.searchsorted(time, edges)
    slices = []
    for first, last in zip(indices[:-1], indices[1:]):
        if last - first < 8:
            raise MeasurementError(f"a step holds {last - first} samples")
        slices.append(slice(int(first), int(last)))
    return slices


def step_levels_dbm(time, emf, f0, edges, window_cycles):
    """Available power of each step from the source's open-circuit voltage, read over its last cycles."""
    levels = []
    for stop in edges[1:]:
        amplitude = abs(tone_phasor(time, emf, f0, stop - window_cycles / f0, stop))
        if not amplitude > 0:
            raise MeasurementError(f"no drive in the step ending at {stop:.6g} s")
        levels.append(10 * np.log10(amplitude**2 / 0.4))
    return np.array(levels)


def step_gains_db(time, emf, vout, f0, edges, window_cycles):
    """Voltage gain of each step from the source's open-circuit voltage to the output, read over its last cycles."""
    gains = []
    for stop in edges[1:]:
        start = stop - window_cycles / f0
        drive = abs(tone_phasor(time, emf, f0, start, stop))
        output = abs(tone_phasor(time, vout, f0, start, stop))
        if not (drive > 0 and output > 0):
            raise MeasurementError(f"no tone in the step ending at {stop:.6g} s")
        gains.append(20 * np.log10(output / drive))
    return np.array(gains)


def compression_level(levels, gains, reference_gain, drop=1.0):
    """Drive at which the gain first falls `drop` dB under the reference, interpolated between steps."""
    levels = np.asarray(levels, dtype=float)
    compression = reference_gain - np.asarray(gains, dtype=float)
    if levels.shape != compression.shape or levels.size < 2:
        raise MeasurementError("levels and gains must be two or more steps each")
    if not (np.diff(levels) > 0).all():
        raise MeasurementError("the staircase levels do not rise")
    crossed = np.flatnonzero(compression >= drop)
    if crossed.size == 0:
        raise MeasurementError(f"the gain never falls {drop} dB in the staircase")
    index = int(crossed[0])
    if index == 0:
        raise MeasurementError("the first step is already past the compression point")
    low, high = compression[index - 1], compression[index]
    return float(levels[index - 1] + (drop - low) / (high - low) * (levels[index] - levels[index - 1]))


def first_step_at(levels, level):
    """Index of the first step at or above a level; the last step when none is."""
    above = np.flatnonzero(np.asarray(levels) >= level - 1e-9)
    if above.size == 0:
        raise MeasurementError(f"the staircase ends under {level:.3f} dBm")
    return int(above[0])


def _pairs(nodes, pairs, signed):
    for name in TERMINALS:
        if name not in nodes:
            raise MeasurementError(f"terminal {name} is missing")
    differences = [nodes[a] - nodes[b] for a, b in pairs]
    if not signed:
        differences = [np.abs(value) for value in differences]
    return np.max(differences, axis=0)


def channel_series(nodes):
    """Largest |Vds|, |Vgd|, |Vgs| or |Vgb| of one device at each sample; nodes maps d, g, s, b."""
    return _pairs(nodes, CHANNEL_PAIRS, signed=False)


def junction_reverse_series(nodes):
    """Largest reverse voltage across the drain or source junction of an n-channel device."""
    return _pairs(nodes, JUNCTION_PAIRS, signed=True)


def junction_forward_series(nodes):
    """Largest forward voltage across the drain or source junction of an n-channel device."""
    return _pairs(nodes, [(b, a) for a, b in JUNCTION_PAIRS], signed=True)


def any_pair_series(nodes):
    """Largest voltage across any two of a device's four terminals."""
    return _pairs(nodes, list(combinations(TERMINALS, 2)), signed=False)


def step_maxima(values, slices):
    values = np.asarray(values, dtype=float)
    if not np.isfinite(values).all():
        raise MeasurementError("a waveform holds a value that is not finite")
    return np.array([values[part].max() for part in slices])


def step_means(time, values, slices):
    """Time average of each step, trapezoidal over the samples that it holds."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    means = []
    for part in slices:
        span = time[part][-1] - time[part][0]
        means.append(np.trapezoid(values[part], time[part]) / span)
    return np.array(means)


def largest_safe(levels, peaks, limit):
    """Highest step level below the first step whose peak passes the limit.

    Returns (level, where): where is "inside" when a step passed the limit, "top" when none did
    (the level is the top of the staircase, a lower bound), and "under" when the first step
    already passed it (the level is that step's, an upper bound).
    """
    levels = np.asarray(levels, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if levels.shape != peaks.shape or levels.size == 0:
        raise MeasurementError("levels and peaks must be one value a step")
    if not np.isfinite(peaks).all():
        raise MeasurementError("a step's peak is not finite")
    over = np.flatnonzero(peaks > limit)
    if over.size == 0:
        return float(levels[-1]), "top"
    if over[0] == 0:
        return float(levels[0]), "under"
    return float(levels[over[0] - 1]), "inside"


def drive_limited(peaks, reference_steps, limit):
    """Kinds within the limit over the first steps, where the drive is negligible.

    A device over the limit there (a gate held at a supply of exactly the limit) is not
    relieved by less drive, so it cannot set the largest safe drive and is reported apart.
    """
    if not peaks:
        raise MeasurementError("no device kinds given")
    return sorted(kind for kind, values in peaks.items() if np.max(values[:reference_steps]) <= limit)


def check_levels(levels, first, spacing, tolerance=0.02):
    """The staircase steps at the levels that the deck says it applied."""
    expected = first + spacing * np.arange(len(levels))
    error = np.abs(np.asarray(levels) - expected).max()
    if error > tolerance:
        raise MeasurementError(f"the drive differs from the deck's staircase by {error:.3f} dB")
