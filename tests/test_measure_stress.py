import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoyden_measure import MeasurementError  # noqa: E402
from hoyden_measure.stress import (  # noqa: E402
    any_pair_series,
    channel_series,
    check_levels,
    drive_limited,
    compression_level,
    first_step_at,
    junction_forward_series,
    junction_reverse_series,
    largest_safe,
    step_edges,
    step_gains_db,
    step_levels_dbm,
    step_maxima,
    step_means,
    step_slices,
)

F0 = 2.44e9
DT = 2e-12


def staircase(levels_dbm, gains_db, cycles=8, start=1e-9):
    """Source and output of a staircase whose steps have known levels and voltage gains."""
    edges = step_edges(start, F0, cycles, len(levels_dbm))
    time = np.arange(0, edges[-1] + DT / 2, DT)
    step = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(levels_dbm) - 1)
    amplitude = np.sqrt(0.4 * 10 ** (np.asarray(levels_dbm)[step] / 10)) * (time >= start)
    emf = amplitude * np.sin(2 * np.pi * F0 * time)
    out = emf * 10 ** (np.asarray(gains_db)[step] / 20)
    return time, emf, out, edges


def test_levels_and_gains_of_a_known_staircase():
    levels = [-35, -35, -4, -3.5, -3]
    gains = [20, 20, 19.5, 19, 18]
    time, emf, out, edges = staircase(levels, gains)
    assert np.allclose(step_levels_dbm(time, emf, F0, edges, 4), levels, atol=0.01)
    assert np.allclose(step_gains_db(time, emf, out, F0, edges, 4), gains, atol=0.01)


def test_levels_catch_a_halved_drive():
    time, emf, _, edges = staircase([0, 0], [0, 0])
    assert np.allclose(step_levels_dbm(time, emf / 2, F0, edges, 4), -6.02, atol=0.01)


def test_compression_is_interpolated_between_steps():
    levels = [-5, -4.75, -4.5, -4.25]
    gains = [20.2, 19.6, 18.8, 18.0]
    # 1 dB under 20 lies three quarters of the way from -4.75 (0.4 dB) to -4.5 (1.2 dB)
    assert compression_level(levels, gains, 20) == pytest.approx(-4.5625)


def test_compression_after_expansion():
    levels = [0, 1, 2, 3]
    gains = [10.0, 10.5, 9.5, 8.5]
    assert compression_level(levels, gains, 10) == pytest.approx(2.5)


@pytest.mark.parametrize(
    "levels, gains",
    [
        ([0, 1, 2], [10, 9.9, 9.8]),
        ([0, 1, 2], [8.5, 8, 7]),
        ([0, 2, 1], [10, 9, 8]),
        ([0, 1], [10]),
    ],
)
def test_compression_fails_without_a_crossing(levels, gains):
    with pytest.raises(MeasurementError):
        compression_level(levels, gains, 10)


def test_terminal_series_pick_the_right_pair():
    nodes = {"d": np.array([2.5, 1.0]), "g": np.array([0.5, 1.2]), "s": np.array([0.1, 0.0]), "b": np.zeros(2)}
    assert np.allclose(channel_series(nodes), [2.4, 1.2])
    assert np.allclose(junction_reverse_series(nodes), [2.5, 1.0])
    assert np.allclose(any_pair_series(nodes), [2.5, 1.2])
    nodes["b"] = np.array([0.3, -0.1])
    assert np.allclose(junction_forward_series(nodes), [0.2, -0.1])


def test_swapped_drain_and_gate_change_the_channel_figure():
    nodes = {"d": np.array([0.5]), "g": np.array([2.5]), "s": np.array([0.0]), "b": np.array([-0.3])}
    # Vgb counts: 2.8 V gate to body beats 2.5 V gate to source
    assert channel_series(nodes)[0] == pytest.approx(2.8)


def test_missing_terminal_fails():
    with pytest.raises(MeasurementError):
        channel_series({"d": np.zeros(2), "g": np.zeros(2), "s": np.zeros(2)})


def test_steps_read_every_sample():
    edges = np.array([0.0, 10.0, 20.0])
    time = np.arange(0, 20.5, 0.5)
    values = np.zeros_like(time)
    values[0] = 3.0  # the very first sample of the first step
    values[20] = 5.0  # the first sample of the second step
    slices = step_slices(time, edges)
    assert list(step_maxima(values, slices)) == [3.0, 5.0]


def test_step_means_are_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0])
    values = np.where(time < 1.05, 1.0, 0.0)
    mean = step_means(time, values, [slice(0, 13)])[0]
    assert mean == pytest.approx(0.105, abs=0.01)


def test_truncated_waveform_fails():
    time = np.arange(0, 15, 0.5)
    with pytest.raises(MeasurementError):
        step_slices(time, np.array([0.0, 10.0, 20.0]))


def test_not_finite_fails():
    with pytest.raises(MeasurementError):
        step_maxima(np.array([1.0, np.nan]), [slice(0, 2)])


def test_largest_safe_is_the_step_before_the_first_over():
    levels = [-2, -1.75, -1.5, -1.25, -1]
    assert largest_safe(levels, [1.9, 1.95, 1.99, 1.97, 2.1], 1.98) == (-1.75, "inside")


def test_a_later_dip_does_not_reopen_the_range():
    levels = [-2, -1.75, -1.5, -1.25, -1]
    assert largest_safe(levels, [1.9, 1.99, 1.95, 1.97, 1.96], 1.98) == (-2.0, "inside")


def test_largest_safe_bounds():
    levels = [0, 0.5, 1]
    assert largest_safe(levels, [1.0, 1.1, 1.2], 1.98) == (1.0, "top")
    assert largest_safe(levels, [2.0, 1.1, 1.2], 1.98) == (0.0, "under")
    with pytest.raises(MeasurementError):
        largest_safe(levels, [1.0, 1.1], 1.98)
    with pytest.raises(MeasurementError):
        largest_safe(levels, [1.0, np.nan, 1.2], 1.98)


def test_first_step_at():
    assert first_step_at([0, 0.25, 0.5], 0.1) == 1
    assert first_step_at([0, 0.25, 0.5], 0.25) == 1
    with pytest.raises(MeasurementError):
        first_step_at([0, 0.25, 0.5], 0.6)


def test_levels_checked_against_the_deck():
    check_levels([-4, -3.75, -3.5], -4, 0.25)
    with pytest.raises(MeasurementError):
        check_levels([-4, -3.5, -3.0], -4, 0.25)


def test_a_device_over_the_limit_without_drive_does_not_set_the_safe_drive():
    peaks = {"switch": np.array([1.9802, 1.9802, 1.984]), "cascode": np.array([1.0, 1.0, 1.99])}
    assert drive_limited(peaks, 2, 1.98) == ["cascode"]
    peaks["switch"] = np.array([1.97, 1.97, 1.984])
    assert drive_limited(peaks, 2, 1.98) == ["cascode", "switch"]
    with pytest.raises(MeasurementError):
        drive_limited({}, 2, 1.98)
