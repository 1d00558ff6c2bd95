"""Drive staircase powers and the 1 dB compression point."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError, SettlingError
from .tone import _checked_time, _covers, tone_phasor, window_mean

SETTLE_TOLERANCE = 0.01


@dataclass(frozen=True)
class StepPowers:
    """Powers of each staircase step in watts, small-signal step first."""

    pavs: np.ndarray
    pout: np.ndarray
    pdc: np.ndarray


@dataclass(frozen=True)
class CompressionPoint:
    small_signal_gain_db: float
    gain_db: np.ndarray
    compression_db: np.ndarray
    ocp1db_dbm: float
    icp1db_dbm: float
    pae_pct: float
    pdc_mw: float
    bracket: tuple


def _count(value, name, minimum):
    whole = isinstance(value, (int, np.integer)) and not isinstance(value, bool)
    if not whole or value < minimum:
        raise MeasurementError(f"{name} must be a whole number of at least {minimum}, not {value!r}")
    return int(value)


def staircase_powers(
    t,
    emf,
    vout,
    supply_current,
    vdd,
    f0=2.44e9,
    steps=13,
    cycles=40,
    t_start=0.0,
    source_resistance=50.0,
    load_resistance=50.0,
    drawn=-1,
    window_cycles=20,
    settle_tolerance=SETTLE_TOLERANCE,
):
    """Pavs, Pout and PDC of each step of a drive staircase.

    Step k runs from t_start + k * cycles / f0 for exactly `cycles` cycles and is
    measured over its last `window_cycles` cycles. emf is the open-circuit
    voltage behind the source resistance, vout the voltage across the load.
    supply_current is the total supply current and `drawn` its sign while the
    supply delivers power: -1 for ngspice's i(vsource), +1 for a current
    already counted as drawn. A step whose mean supply current differs by more
    than settle_tolerance between the two halves of its window is an error.
    """
    t, (emf, vout, supply_current) = _checked_time(t, emf, vout, supply_current)
    if drawn not in (-1, 1):
        raise MeasurementError(f"drawn must be -1 or +1, not {drawn!r}")
    steps = _count(steps, "steps", 3)
    window_cycles = _count(window_cycles, "window_cycles", 2)
    cycles = _count(cycles, "cycles", window_cycles)
    if window_cycles % 2:
        raise MeasurementError(f"window_cycles must be even to split in two, not {window_cycles}")
    if not (f0 > 0 and vdd > 0 and source_resistance > 0 and load_resistance > 0):
        raise MeasurementError("f0, vdd and the source and load resistance must be positive")
    if not 0 < settle_tolerance < 1:
        raise MeasurementError(f"settle_tolerance must lie between 0 and 1, not {settle_tolerance!r}")
    if not np.isfinite(t_start):
        raise MeasurementError(f"t_start {t_start} is not finite")

    period = 1.0 / f0
    end = t_start + steps * cycles * period
    if not _covers(t, end):
        raise MeasurementError(
            f"waveform ends at {t[-1]:.6g} s but {steps} steps of {cycles} cycles need {end:.6g} s"
        )

    current = drawn * supply_current
    pavs, pout, pdc = [], [], []
    for step in range(steps):
        stop = t_start + (step + 1) * cycles * period
        start = stop - window_cycles * period
        middle = stop - window_cycles // 2 * period

        # settling check on the two halves of the window
        early = window_mean(t, current, f0, start, middle)
        late = window_mean(t, current, f0, middle, stop)
        if abs(early - late) > settle_tolerance * abs(late):
            raise SettlingError(
                f"step {step} has not settled: supply current {early * 1e3:.4g} mA then"
                f" {late * 1e3:.4g} mA over the two halves of its window"
            )

        mean_current = window_mean(t, current, f0, start, stop)
        if mean_current <= 0:
            raise MeasurementError(
                f"step {step} draws {mean_current * 1e3:.4g} mA from the supply; check the sign"
                " convention of the supply current (drawn)"
            )

        source = tone_phasor(t, emf, f0, start, stop)
        output = tone_phasor(t, vout, f0, start, stop)
        pavs.append(abs(source) ** 2 / (8 * source_resistance))
        pout.append(abs(output) ** 2 / (2 * load_resistance))
        pdc.append(vdd * mean_current)

    return StepPowers(np.array(pavs), np.array(pout), np.array(pdc))


def _dbm(watts):
    return 10 * np.log10(watts) + 30


def compression_point(pavs, pout, pdc, compression_db=1.0):
    """OCP1dB and PAE from per-step powers in watts, the small-signal step first.

    The point is where the gain first falls compression_db below the
    small-signal gain, interpolated in dB between the two knee steps that
    bracket it. Gain expansion before that is allowed.
    """
    pavs = np.asarray(pavs, dtype=float)
    pout = np.asarray(pout, dtype=float)
    pdc = np.asarray(pdc, dtype=float)
    if not (pavs.ndim == 1 and pavs.shape == pout.shape == pdc.shape):
        raise MeasurementError("pavs, pout and pdc must be 1-D arrays of one length")
    if pavs.size < 3:
        raise MeasurementError("need the small-signal step and at least two knee steps")
    if not (np.isfinite(pdc).all() and (pdc > 0).all()):
        raise MeasurementError(f"DC power must be positive and finite in every step: {pdc}")

    with np.errstate(divide="ignore", invalid="ignore"):
        gain = 10 * np.log10(pout / pavs)
    if not np.isfinite(gain).all():
        raise MeasurementError(f"gain is not finite in every step (Pavs {pavs}, Pout {pout})")
    if not (np.diff(pavs) > 0).all():
        raise MeasurementError(f"available power must rise step by step: {pavs}")

    # first crossing
    compression = gain[0] - gain
    knee = np.flatnonzero(compression[1:] >= compression_db) + 1
    if knee.size == 0:
        raise MeasurementError(
            f"the sweep never reaches {compression_db} dB compression"
            f" (largest {compression[1:].max():.3f} dB)"
        )
    high = int(knee[0])
    if high == 1:
        raise MeasurementError(
            f"the first knee step is already {compression[1]:.3f} dB compressed, so the"
            f" {compression_db} dB point lies below the sweep"
        )
    low = high - 1
    fraction = (compression_db - compression[low]) / (compression[high] - compression[low])

    def at_point(values):
        return float(values[low] + fraction * (values[high] - values[low]))

    pae = 100 * (pout - pavs) / pdc
    return CompressionPoint(
        small_signal_gain_db=float(gain[0]),
        gain_db=gain,
        compression_db=compression,
        ocp1db_dbm=at_point(_dbm(pout)),
        icp1db_dbm=at_point(_dbm(pavs)),
        pae_pct=at_point(pae),
        pdc_mw=at_point(pdc * 1e3),
        bracket=(low, high),
    )


def staircase_compression(t, emf, vout, supply_current, vdd, **options):
    """staircase_powers followed by compression_point."""
    powers = staircase_powers(t, emf, vout, supply_current, vdd, **options)
    return compression_point(powers.pavs, powers.pout, powers.pdc)


def _checked_steps(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if not all(array.ndim == 1 and array.shape == arrays[0].shape for array in arrays):
        raise MeasurementError("step powers must be 1-D arrays of one length")
    if arrays[0].size < 2:
        raise MeasurementError("need at least two steps")
    for array in arrays:
        if not (np.isfinite(array).all() and (array > 0).all()):
            raise MeasurementError(f"step powers must be positive and finite: {array}")
    if not (np.diff(arrays[0]) > 0).all():
        raise MeasurementError(f"available power must rise step by step: {arrays[0]}")
    return arrays


def sweep_shift_db(pavs, pout, compression_db=1.0):
    """How far to move a sweep's knee steps so that they bracket the compression point.

    Zero when they bracket it. Otherwise half the span of the knee steps, up
    when the sweep ends short of compression_db and down when the first knee
    step is already past it.
    """
    pavs, pout = _checked_steps(pavs, pout)
    if pavs.size < 3:
        raise MeasurementError("need the small-signal step and at least two knee steps")
    gain = 10 * np.log10(pout / pavs)
    compression = gain[0] - gain[1:]
    half_span = 5 * np.log10(pavs[-1] / pavs[1])
    if compression[0] >= compression_db:
        return -half_span
    if compression.max() < compression_db:
        return half_span
    return 0.0


def drive_for_output(pavs, pout, target_dbm):
    """Available power in dBm that gives target_dbm at the output, read off a measured sweep.

    Between steps the curve is interpolated in dB, and below the lowest step it
    is extended at that step's gain. An output above every step is an error,
    since past the last step the gain is unknown.
    """
    pavs, pout = _checked_steps(pavs, pout)
    if not np.isfinite(target_dbm):
        raise MeasurementError(f"target output {target_dbm} is not finite")
    input_dbm, output_dbm = _dbm(pavs), _dbm(pout)
    if target_dbm <= output_dbm[0]:
        return float(target_dbm - (output_dbm[0] - input_dbm[0]))
    for low in range(pavs.size - 1):
        high = low + 1
        if output_dbm[low] < target_dbm <= output_dbm[high]:
            fraction = (target_dbm - output_dbm[low]) / (output_dbm[high] - output_dbm[low])
            return float(input_dbm[low] + fraction * (input_dbm[high] - input_dbm[low]))
    raise MeasurementError(
        f"the sweep never reaches {target_dbm:.3f} dBm at the output (largest {output_dbm.max():.3f} dBm)"
    )


def pae_at_output(pavs, pout, pdc, target_dbm):
    """PAE in percent at exactly target_dbm of output, interpolated in dBm of output.

    The two steps that bracket the target are the first pair whose output rises
    through it, and a target outside the sweep's output range is an error.
    """
    pavs, pout, pdc = _checked_steps(pavs, pout, pdc)
    if not np.isfinite(target_dbm):
        raise MeasurementError(f"target output {target_dbm} is not finite")
    output_dbm = _dbm(pout)
    pae = 100 * (pout - pavs) / pdc
    for low in range(pavs.size - 1):
        high = low + 1
        if output_dbm[low] <= target_dbm <= output_dbm[high] and output_dbm[high] > output_dbm[low]:
            fraction = (target_dbm - output_dbm[low]) / (output_dbm[high] - output_dbm[low])
            return float(pae[low] + fraction * (pae[high] - pae[low]))
    raise MeasurementError(
        f"{target_dbm:.3f} dBm lies outside the output of the steps"
        f" ({output_dbm.min():.3f} to {output_dbm.max():.3f} dBm)"
    )
