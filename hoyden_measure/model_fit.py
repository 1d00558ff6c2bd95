"""Fit of the behavioural model's AM-AM curve and supply current to staircase powers."""

from dataclasses import dataclass

import numpy as np

from .compression import _checked_steps, compression_point
from .errors import MeasurementError

RESISTANCE = 50.0

# Bounds of the fitted shape
SMOOTHNESS_RANGE = (0.3, 20.0)
EXPANSION_RANGE = (-0.5, 2.0)


@dataclass(frozen=True)
class RappFit:
    gain_db: float
    a_sat_v: float
    smoothness: float
    expansion: float
    rms_error_db: float
    max_knee_error_db: float


def amplitude(watts, resistance=RESISTANCE):
    """Peak volts of a tone of `watts` in `resistance`."""
    return np.sqrt(2 * resistance * np.asarray(watts, dtype=float))


def rapp_output(a_in, gain_db, a_sat_v, smoothness, expansion):
    """Output amplitude of the model's AM-AM curve, sign kept."""
    linear = 10 ** (gain_db / 20) * np.asarray(a_in, dtype=float)
    ratio = np.abs(linear) / a_sat_v
    squared = ratio ** 2
    shape = (1 + expansion * squared / (1 + squared)) / (1 + ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return linear * shape


def _residual_db(theta, a_in, output_db):
    gain_db, log_sat, log_smoothness, expansion = theta
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        model = rapp_output(a_in, gain_db, np.exp(log_sat), np.exp(log_smoothness), expansion)
        return 20 * np.log10(np.abs(model)) - output_db


def _bounded(theta):
    low = (np.log(SMOOTHNESS_RANGE[0]), EXPANSION_RANGE[0])
    high = (np.log(SMOOTHNESS_RANGE[1]), EXPANSION_RANGE[1])
    theta = theta.copy()
    theta[2:] = np.clip(theta[2:], low, high)
    return theta


def _levenberg_marquardt(theta, a_in, output_db, weights, iterations=200):
    """Weighted least squares in dB from one start, with a forward-difference Jacobian."""
    def cost(values):
        residual = _residual_db(values, a_in, output_db)
        if not np.isfinite(residual).all():
            return np.inf, residual
        return float(np.sum((weights * residual) ** 2)), residual

    damping = 1e-3
    current, residual = cost(theta)
    if not np.isfinite(current):
        return theta, np.inf
    for _ in range(iterations):
        jacobian = np.empty((a_in.size, theta.size))
        for index in range(theta.size):
            step = 1e-6 * max(1.0, abs(theta[index]))
            moved = theta.copy()
            moved[index] += step
            jacobian[:, index] = (_residual_db(moved, a_in, output_db) - residual) / step
        weighted = jacobian * weights[:, None]
        normal = weighted.T @ weighted
        gradient = weighted.T @ (weights * residual)
        improved = False
        while damping < 1e8:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = _bounded(theta + change)
            trial_cost, trial_residual = cost(trial)
            if trial_cost < current:
                small = current - trial_cost < 1e-12 * (1 + current)
                theta, current, residual = trial, trial_cost, trial_residual
                damping = max(damping / 10, 1e-9)
                improved = not small
                break
            damping *= 10
        if not improved:
            break
    return theta, current


def fit_rapp(pavs, pout, knee_span_db=3.0, knee_points=3, least_compression_db=2.0, max_rms_db=1.0):
    """Gain, saturation amplitude, smoothness and expansion of one mode from its staircase.

    pavs and pout are the available and output powers in watts of steps of rising
    drive, small-signal step first. The sweep must compress by least_compression_db
    and hold knee_points steps within knee_span_db of the input compression point,
    because the smoothness moves the 1 dB point by about 1.2 dB per unit. Residuals
    are in dB of output, and the steps within knee_span_db count four times.
    """
    pavs, pout = _checked_steps(pavs, pout)
    if pavs.size < 5:
        raise MeasurementError(f"need at least 5 steps to fit 4 parameters, not {pavs.size}")
    point = compression_point(pavs, pout, np.ones_like(pavs))
    if point.compression_db.max() < least_compression_db:
        raise MeasurementError(
            f"the sweep compresses by only {point.compression_db.max():.2f} dB,"
            f" short of the {least_compression_db} dB the fit needs"
        )
    input_dbm = 10 * np.log10(pavs) + 30
    near = np.abs(input_dbm - point.icp1db_dbm) <= knee_span_db
    if near.sum() < knee_points:
        raise MeasurementError(
            f"only {near.sum()} steps lie within {knee_span_db} dB of the knee at"
            f" {point.icp1db_dbm:.2f} dBm, and the fit needs {knee_points}"
        )

    a_in = amplitude(pavs)
    output_db = 20 * np.log10(amplitude(pout))
    weights = np.where(near, 2.0, 1.0)

    # Several starts, because smoothness and expansion trade against each other
    gain_db = point.small_signal_gain_db
    a_knee = 10 ** (gain_db / 20) * amplitude(10 ** ((point.icp1db_dbm - 30) / 10))
    best, best_cost = None, np.inf
    for smoothness in (1.0, 2.0, 4.0, 8.0):
        for expansion in (0.0, 0.3):
            start = np.array([gain_db, np.log(a_knee * 1.5), np.log(smoothness), expansion])
            theta, cost = _levenberg_marquardt(start, a_in, output_db, weights)
            if cost < best_cost:
                best, best_cost = theta, cost
    if best is None:
        raise MeasurementError("the fit found no finite curve through the steps")

    residual = _residual_db(best, a_in, output_db)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    knee_error = float(np.abs(residual[near]).max())
    if rms > max_rms_db:
        raise MeasurementError(f"the fitted curve misses the steps by {rms:.3f} dB rms, more than {max_rms_db} dB")
    return RappFit(
        gain_db=float(best[0]),
        a_sat_v=float(np.exp(best[1])),
        smoothness=float(np.exp(best[2])),
        expansion=float(best[3]),
        rms_error_db=rms,
        max_knee_error_db=knee_error,
    )


def fit_idle(weights, idle_ma):
    """Fixed current and current per unit of weight, by a straight line through the idle currents."""
    weights = np.asarray(weights, dtype=float)
    idle_ma = np.asarray(idle_ma, dtype=float)
    if weights.shape != idle_ma.shape or weights.ndim != 1:
        raise MeasurementError("weights and idle currents must be 1-D arrays of one length")
    if not (np.isfinite(weights).all() and np.isfinite(idle_ma).all()):
        raise MeasurementError(f"idle currents must be finite: {idle_ma}")
    if np.unique(weights).size < 2:
        raise MeasurementError("need idle currents at two weights at least")
    unit, fixed = np.polyfit(weights, idle_ma, 1)
    return float(fixed), float(unit)


def fit_slope(a_out, supply_ma, idle_ma):
    """Supply current in mA per volt of output amplitude above the idle current, through the origin."""
    a_out = np.asarray(a_out, dtype=float)
    rise = np.asarray(supply_ma, dtype=float) - idle_ma
    if a_out.shape != rise.shape or a_out.ndim != 1 or a_out.size < 2:
        raise MeasurementError("output amplitudes and supply currents must be 1-D arrays of one length")
    if not (np.isfinite(a_out).all() and np.isfinite(rise).all()):
        raise MeasurementError("output amplitudes and supply currents must be finite")
    if not np.any(a_out > 0):
        raise MeasurementError("no step has any output")
    return float(np.dot(a_out, rise) / np.dot(a_out, a_out))
