"""Two-port S-parameters from AC runs, stability and band figures."""

from typing import NamedTuple

import numpy as np

from .errors import MeasurementError


class SParameters(NamedTuple):
    s11: np.ndarray
    s12: np.ndarray
    s21: np.ndarray
    s22: np.ndarray


def _complex_arrays(*arrays):
    checked = [np.asarray(array, dtype=complex) for array in arrays]
    shape = checked[0].shape
    for array in checked:
        if array.shape != shape:
            raise MeasurementError(f"arrays of shapes {[a.shape for a in checked]} do not match")
        if not np.isfinite(array).all():
            raise MeasurementError("S-parameter data holds a value that is not finite")
    return checked


def _frequency(frequency, size):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size != size:
        raise MeasurementError(f"frequency has shape {frequency.shape}, data has {size} points")
    if not (np.isfinite(frequency).all() and (np.diff(frequency) > 0).all()):
        raise MeasurementError("frequency must be finite and strictly increasing")
    return frequency


def _band(frequency, band):
    low, high = band
    if not high >= low:
        raise MeasurementError(f"band {band} is empty")
    slack = 1e-9 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasurementError(
            f"band {low:.6g} to {high:.6g} Hz is not covered by data from"
            f" {frequency[0]:.6g} to {frequency[-1]:.6g} Hz"
        )
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if not inside.any():
        raise MeasurementError(f"no frequency point in band {low:.6g} to {high:.6g} Hz")
    return inside


def two_port_sparameters(forward_v1, forward_v2, reverse_v1, reverse_v2, emf=1.0):
    """S-parameters from port voltages of two AC runs.

    In the forward run port 1 is driven by an AC EMF of `emf` behind Z0 and
    port 2 is terminated in Z0; the reverse run swaps the ports. Z0 is the
    reference impedance of both ports.
    """
    forward_v1, forward_v2, reverse_v1, reverse_v2 = _complex_arrays(
        forward_v1, forward_v2, reverse_v1, reverse_v2
    )
    if not (np.isfinite(emf) and abs(emf) > 0):
        raise MeasurementError(f"AC EMF {emf} must be finite and nonzero")
    return SParameters(
        s11=2 * forward_v1 / emf - 1,
        s12=2 * reverse_v1 / emf,
        s21=2 * forward_v2 / emf,
        s22=2 * reverse_v2 / emf - 1,
    )


def sparameters_from_runs(forward, reverse, port1, port2, emf=1.0):
    """S-parameters from two read_wrdata results; returns (frequency, SParameters)."""
    for run, label in ((forward, "forward"), (reverse, "reverse")):
        for name in ("frequency", port1, port2):
            if name not in run:
                raise MeasurementError(f"{label} run has no vector {name!r}")
    frequency = np.asarray(forward["frequency"], dtype=float)
    other = np.asarray(reverse["frequency"], dtype=float)
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-7, atol=0):
        raise MeasurementError("forward and reverse runs do not share one frequency grid")
    _frequency(frequency, frequency.size)
    sparameters = two_port_sparameters(
        forward[port1], forward[port2], reverse[port1], reverse[port2], emf
    )
    return frequency, sparameters


def edwards_sinsky_mu(s11, s12, s21, s22):
    """mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|); mu > 1 is unconditionally stable."""
    s11, s12, s21, s22 = _complex_arrays(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)

    # A matched, isolated two-port has a zero denominator; mu is then +-inf by
    # the sign of the numerator, which keeps a min over the band meaningful.
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = numerator / denominator
    if np.isnan(mu).any():
        raise MeasurementError("mu is undefined (|S11| = 1 with a zero denominator)")
    return mu


def mu_min(frequency, mu, band):
    """Smallest mu in band (low, high) and the frequency where it occurs."""
    mu = np.asarray(mu, dtype=float)
    frequency = _frequency(frequency, mu.size)
    if np.isnan(mu).any():
        raise MeasurementError("mu holds a NaN")
    inside = _band(frequency, band)
    index = np.flatnonzero(inside)[np.argmin(mu[inside])]
    return float(mu[index]), float(frequency[index])


def gain_db_at(frequency, s21, at):
    """20 log |S21| in dB, interpolated linearly in dB between the two nearest points."""
    (s21,) = _complex_arrays(s21)
    frequency = _frequency(frequency, s21.size)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{at:.6g} Hz lies outside the data from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz"
        )
    magnitude = np.abs(s21)
    if not (magnitude > 0).all():
        raise MeasurementError("|S21| is zero at some frequency, so its gain in dB is not finite")
    return float(np.interp(at, frequency, 20 * np.log10(magnitude)))


def s11_max_db(frequency, s11, band):
    """Largest |S11| in dB over band (low, high) and the frequency where it occurs."""
    (s11,) = _complex_arrays(s11)
    frequency = _frequency(frequency, s11.size)
    inside = _band(frequency, band)
    magnitude = np.abs(s11)
    index = np.flatnonzero(inside)[np.argmax(magnitude[inside])]
    if magnitude[index] == 0:
        raise MeasurementError("|S11| is zero over the whole band, so its dB value is not finite")
    return float(20 * np.log10(magnitude[index])), float(frequency[index])
