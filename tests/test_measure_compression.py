import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoyden_measure import (  # noqa: E402
    MeasurementError,
    SettlingError,
    compression_point,
    drive_for_output,
    pae_at_output,
    read_wrdata,
    staircase_compression,
    staircase_powers,
    sweep_shift_db,
    tone_gain_db,
    tone_phasor,
)

F0 = 2.44e9
SAMPLES_PER_CYCLE = 64
CYCLES = 40
PREROLL_CYCLES = 10
T_START = PREROLL_CYCLES / F0
VDD = 1.8
RESISTANCE = 50.0

# E to Vout voltage ratio for 12 dB transducer gain into equal source and load
VOLTAGE_GAIN = np.sqrt(10 ** 1.2) / 2
VSAT = 2.0
SMOOTHNESS = 2.0
QUIESCENT = 0.020
CURRENT_PER_VOLT = 0.080


# transfer curves
def rapp(amplitude):
    x = VOLTAGE_GAIN * amplitude / VSAT
    return VOLTAGE_GAIN * amplitude / (1 + x ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def expanding(amplitude):
    x = VOLTAGE_GAIN * amplitude / VSAT
    return rapp(amplitude) * (1 + 0.5 * x**2 / (1 + x**2))


def supply_drawn(output_amplitude):
    return QUIESCENT + CURRENT_PER_VOLT * output_amplitude


def one_db_amplitude(curve, small_signal):
    """EMF amplitude where the gain first falls 1 dB below its value at small_signal."""

    def compression(amplitude):
        return 20 * np.log10(curve(small_signal) / small_signal) - 20 * np.log10(
            curve(amplitude) / amplitude
        )

    grid = small_signal * 10 ** (np.arange(8000) / 100 / 20)
    above = np.flatnonzero(compression(grid) >= 1.0)[0]
    low, high = grid[above - 1], grid[above]
    for _ in range(100):
        middle = 0.5 * (low + high)
        if compression(middle) >= 1.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def expected_point(curve, small_signal):
    emf = one_db_amplitude(curve, small_signal)
    output = curve(emf)
    pavs = emf**2 / (8 * RESISTANCE)
    pout = output**2 / (2 * RESISTANCE)
    pdc = VDD * supply_drawn(output)
    return {
        "ocp1db_dbm": 10 * np.log10(pout) + 30,
        "pae_pct": 100 * (pout - pavs) / pdc,
        "pdc_mw": pdc * 1e3,
        "emf": emf,
    }


def drive_levels(curve):
    """Small-signal step 20 dB below the knee, then 12 knee steps about 0.7 dB apart."""
    knee = one_db_amplitude(curve, 1e-3)
    knee_db = 20 * np.log10(knee)
    levels_db = [knee_db - 20] + list(knee_db + np.linspace(-5.3, 2.9, 12))
    return 10 ** (np.array(levels_db) / 20)


def staircase(curve, levels, cycles=CYCLES, settle_cycles=2.0, drift_step=None):
    """Synthetic bench waveforms: time, EMF, load voltage and ngspice's i(vdd)."""
    period = 1 / F0
    step_count = len(levels)
    total_cycles = PREROLL_CYCLES + step_count * cycles + 2
    t = np.arange(total_cycles * SAMPLES_PER_CYCLE) / (F0 * SAMPLES_PER_CYCLE)
    phase = 2 * np.pi * F0 * t + 0.3

    # envelope per sample, one-cycle ramp into each step
    index = np.clip(np.floor((t - T_START) / (cycles * period)).astype(int), -1, step_count - 1)
    levels_padded = np.concatenate([[0.0], levels])
    since = t - T_START - np.maximum(index, 0) * cycles * period
    ramp = np.clip(since / period, 0, 1)
    emf_amplitude = levels_padded[index] + ramp * (levels_padded[index + 1] - levels_padded[index])
    emf_amplitude[index < 0] = 0.0

    # The first half of every step, which is never measured, carries a
    # disturbance, so a window that slips into it moves the result.
    disturbed = (index >= 0) & (since < (cycles / 2 - 0.01) * period)
    output_amplitude = curve(np.maximum(emf_amplitude, 1e-12)) * np.where(disturbed, 1.25, 1.0)
    x = VOLTAGE_GAIN * emf_amplitude / VSAT
    am_pm = 0.2 * x**2
    emf = emf_amplitude * np.cos(phase)
    vout = (
        output_amplitude * np.cos(phase + 1.1 + am_pm)
        + 0.15 * output_amplitude * np.cos(3 * phase)
        + 0.01
    )

    # supply settles exponentially on each step and carries 2f0 ripple
    target = supply_drawn(curve(np.concatenate([[0.0], levels]) + 1e-12))
    drawn = np.full_like(t, target[0])
    for step in range(step_count):
        begin = T_START + step * cycles * period
        inside = (t >= begin) & (t < begin + cycles * period)
        elapsed = (t[inside] - begin) / period
        drawn[inside] = target[step + 1] + (target[step] - target[step + 1]) * np.exp(
            -elapsed / settle_cycles
        )
        if step == drift_step:
            drawn[inside] *= 1 + 0.1 * elapsed / cycles
    drawn[t >= T_START + step_count * cycles * period] = target[-1]
    drawn[disturbed] *= 1.3
    ripple = 0.6 * drawn * np.cos(2 * phase)
    return t, emf, vout, -(drawn + ripple)


def measure(t, emf, vout, current, **options):
    return staircase_compression(
        t, emf, vout, current, VDD, f0=F0, steps=13, cycles=CYCLES, t_start=T_START, **options
    )


@pytest.fixture(scope="module")
def rapp_sweep():
    levels = drive_levels(rapp)
    return levels, staircase(rapp, levels)


def test_rapp_staircase_matches_known_point(rapp_sweep):
    levels, waveforms = rapp_sweep
    expected = expected_point(rapp, levels[0])
    result = measure(*waveforms)

    # 12 dB less the few micro-dB that the small-signal step is compressed
    assert result.small_signal_gain_db == pytest.approx(12.0, abs=0.01)
    assert result.ocp1db_dbm == pytest.approx(expected["ocp1db_dbm"], abs=0.1)
    assert result.pae_pct == pytest.approx(expected["pae_pct"], abs=0.5)
    assert result.pdc_mw == pytest.approx(expected["pdc_mw"], rel=0.01)
    assert result.icp1db_dbm == pytest.approx(
        10 * np.log10(expected["emf"] ** 2 / (8 * RESISTANCE)) + 30, abs=0.1
    )
    low, high = result.bracket
    assert high == low + 1 and result.compression_db[low] < 1.0 <= result.compression_db[high]


def test_rapp_step_powers(rapp_sweep):
    levels, waveforms = rapp_sweep
    powers = staircase_powers(*waveforms, VDD, f0=F0, steps=13, cycles=CYCLES, t_start=T_START)
    outputs = rapp(levels)
    np.testing.assert_allclose(powers.pavs, levels**2 / (8 * RESISTANCE), rtol=1e-3)
    np.testing.assert_allclose(powers.pout, outputs**2 / (2 * RESISTANCE), rtol=1e-3)
    np.testing.assert_allclose(powers.pdc, VDD * supply_drawn(outputs), rtol=1e-3)


def test_expansion_before_compression():
    levels = drive_levels(expanding)
    expected = expected_point(expanding, levels[0])
    result = measure(*staircase(expanding, levels))
    low, high = result.bracket

    assert result.compression_db[1:low].min() < -0.5
    assert result.ocp1db_dbm == pytest.approx(expected["ocp1db_dbm"], abs=0.1)
    assert result.pae_pct == pytest.approx(expected["pae_pct"], abs=0.5)


def test_staircase_through_wrdata_file(rapp_sweep, tmp_path):
    levels, (t, emf, vout, current) = rapp_sweep
    path = tmp_path / "staircase.dat"
    with path.open("w") as stream:
        stream.write(f" {'time':<15} {'v(emf)':<15} {'v(rf_out)':<15} {'i(vvdd)':<15}\n")
        for row in zip(t, emf, vout, current):
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")
    data = read_wrdata(path, required=("v(emf)", "v(rf_out)", "i(vvdd)"))
    result = measure(data["time"], data["v(emf)"], data["v(rf_out)"], data["i(vvdd)"])
    assert result.ocp1db_dbm == pytest.approx(expected_point(rapp, levels[0])["ocp1db_dbm"], abs=0.1)


def test_supply_sign_swapped_raises(rapp_sweep):
    _, waveforms = rapp_sweep
    with pytest.raises(MeasurementError, match="sign"):
        measure(*waveforms, drawn=1)


def test_emf_and_output_swapped_raises(rapp_sweep):
    _, (t, emf, vout, current) = rapp_sweep
    with pytest.raises(MeasurementError, match="never reaches"):
        measure(t, vout, emf, current)


@pytest.mark.parametrize("cycles", [30, 50])
def test_wrong_cycles_per_step_raises(rapp_sweep, cycles):
    _, waveforms = rapp_sweep
    with pytest.raises(MeasurementError):
        staircase_compression(*waveforms, VDD, f0=F0, steps=13, cycles=cycles, t_start=T_START)


def test_unsettled_step_raises():
    levels = drive_levels(rapp)
    with pytest.raises(SettlingError, match="step 7 has not settled"):
        measure(*staircase(rapp, levels, drift_step=7))
    with pytest.raises(MeasurementError, match="not settled"):
        measure(*staircase(rapp, levels, settle_cycles=12.0))


def test_truncated_staircase_raises(rapp_sweep):
    _, (t, emf, vout, current) = rapp_sweep
    keep = t.size - 30 * SAMPLES_PER_CYCLE
    with pytest.raises(MeasurementError, match="waveform ends"):
        measure(t[:keep], emf[:keep], vout[:keep], current[:keep])


def test_compression_point_bracket_errors():
    pavs = 1e-3 * 10 ** (np.array([-20, 0, 1, 2, 3]) / 10)
    pdc = np.full(5, 0.1)
    linear = pavs * 10
    with pytest.raises(MeasurementError, match="never reaches"):
        compression_point(pavs, linear, pdc)

    already = linear * 10 ** (-np.array([0, 1.5, 2, 3, 4]) / 10)
    with pytest.raises(MeasurementError, match="below the sweep"):
        compression_point(pavs, already, pdc)

    dead = linear.copy()
    dead[0] = 0.0
    with pytest.raises(MeasurementError, match="not finite"):
        compression_point(pavs, dead, pdc)


def test_compression_point_interpolates_in_db():
    pavs = 1e-3 * 10 ** (np.array([-20, 0, 1, 2]) / 10)
    pout = pavs * 10 * 10 ** (-np.array([0, 0.5, 1.5, 2.5]) / 10)
    pdc = np.array([0.05, 0.10, 0.12, 0.14])
    result = compression_point(pavs, pout, pdc)
    assert result.bracket == (1, 2)
    # output is 9.5 dBm at both bracketing steps
    assert result.ocp1db_dbm == pytest.approx(9.5, abs=1e-9)
    assert result.icp1db_dbm == pytest.approx(0.5, abs=1e-9)
    assert result.pdc_mw == pytest.approx(110.0)
    pae = 100 * (pout - pavs) / pdc
    assert result.pae_pct == pytest.approx(0.5 * (pae[1] + pae[2]))


def test_tone_gain_windows():
    t = np.arange(200 * SAMPLES_PER_CYCLE) / (F0 * SAMPLES_PER_CYCLE)
    emf = 0.2 * np.cos(2 * np.pi * F0 * t)
    gain = np.where(t < 100 / F0, 2.0, 1.0)
    vout = gain * 0.2 * np.sin(2 * np.pi * F0 * t) + 0.3 * np.cos(4 * np.pi * F0 * t)
    windows = [(20 / F0, 80 / F0), (120 / F0, 200 / F0)]
    result = tone_gain_db(t, emf, vout, F0, windows)
    np.testing.assert_allclose(result, [10 * np.log10(4 * 4), 10 * np.log10(4)], atol=1e-6)


def test_tone_phasor_rejects_bad_windows():
    t = np.arange(50 * SAMPLES_PER_CYCLE) / (F0 * SAMPLES_PER_CYCLE)
    x = np.cos(2 * np.pi * F0 * t)
    assert tone_phasor(t, x, F0, 0.0, 20 / F0) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_phasor(t, x, F0, 0.0, 20.5 / F0)
    with pytest.raises(MeasurementError, match="after the waveform ends"):
        tone_phasor(t, x, F0, 40 / F0, 60 / F0)
    beyond = 2 / (F0 * SAMPLES_PER_CYCLE)
    with pytest.raises(MeasurementError, match="after the waveform ends"):
        tone_phasor(t, x, F0, 30 / F0 + beyond, 50 / F0 + beyond)

    uneven = t.copy()
    uneven[100:] += 0.3 / (F0 * SAMPLES_PER_CYCLE)
    with pytest.raises(MeasurementError, match="step varies"):
        tone_phasor(uneven, x, F0, 0.0, 20 / F0)

    coarse = t[::16]
    with pytest.raises(MeasurementError, match="samples a cycle"):
        tone_phasor(coarse, x[::16], F0, 0.0, 20 / F0)


# sweep placement and back-off
def knee_sweep(first_dbm, compression_at):
    """Small-signal step 20 dB under first_dbm, then 12 steps 1 dB apart, 10 dB of gain."""
    input_dbm = np.array([first_dbm - 20] + [first_dbm + step for step in range(12)], dtype=float)
    compression = np.interp(input_dbm, [first_dbm + compression_at - 1, first_dbm + compression_at + 4],
                            [0.0, 2.0])
    output_dbm = input_dbm + 10 - compression
    return 1e-3 * 10 ** (input_dbm / 10), 1e-3 * 10 ** (output_dbm / 10)


def test_sweep_shift_moves_towards_the_knee():
    assert sweep_shift_db(*knee_sweep(0.0, 6)) == 0.0
    assert sweep_shift_db(*knee_sweep(0.0, 14)) == pytest.approx(5.5)
    assert sweep_shift_db(*knee_sweep(0.0, -3)) == pytest.approx(-5.5)


def test_sweep_shift_rejects_garbled_steps():
    pavs, pout = knee_sweep(0.0, 6)
    with pytest.raises(MeasurementError):
        sweep_shift_db(pavs, pout[:-1])
    pout[4] = np.nan
    with pytest.raises(MeasurementError, match="positive and finite"):
        sweep_shift_db(pavs, pout)


def test_drive_for_output_reads_the_curve():
    pavs, pout = knee_sweep(0.0, 6)
    # linear part: 10 dB of gain, also below the sweep
    assert drive_for_output(pavs, pout, 12.5) == pytest.approx(2.5, abs=1e-9)
    assert drive_for_output(pavs, pout, -25.0) == pytest.approx(-35.0, abs=1e-9)
    # 17.4 dBm out at 9 dBm in, 18.0 dBm at 10 dBm in
    assert drive_for_output(pavs, pout, 17.7) == pytest.approx(9.5, abs=1e-9)
    with pytest.raises(MeasurementError, match="never reaches"):
        drive_for_output(pavs, pout, 30.0)


def test_pae_at_output_interpolates_between_steps():
    pavs = 1e-3 * np.array([1.0, 2.0, 4.0])
    pout = 1e-3 * np.array([10.0, 20.0, 40.0])
    pdc = np.array([0.1, 0.15, 0.2])
    # PAE is 9, 12 and 18%, and 30 mW lies log2(1.5) of the way from 20 to 40 mW in dB
    assert pae_at_output(pavs, pout, pdc, 10 * np.log10(30)) == pytest.approx(12 + 6 * np.log2(1.5))
    assert pae_at_output(pavs, pout, pdc, 10.0) == pytest.approx(9.0)
    with pytest.raises(MeasurementError, match="outside"):
        pae_at_output(pavs, pout, pdc, 17.0)
    with pytest.raises(MeasurementError, match="positive and finite"):
        pae_at_output(pavs, pout, np.array([0.1, 0.0, 0.2]), 13.0)
    with pytest.raises(MeasurementError, match="rise step by step"):
        pae_at_output(pavs[::-1], pout, pdc, 13.0)
