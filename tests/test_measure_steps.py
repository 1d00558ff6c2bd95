import numpy as np
import pytest

from hoyden_measure import MeasurementError, cycle_envelope, step_response

F0 = 2.44e9
STEP = 10e-12


def tone(amplitude):
    """A tone on the 10 ps grid of the whole run, whose amplitude follows a function of time."""
    t = np.arange(0, 600e-9, STEP)
    return t, amplitude(t) * np.sin(2 * np.pi * F0 * t + 0.4)


def db(value):
    return 20 * np.log10(value)


def test_envelope_follows_amplitude():
    t, x = tone(lambda t: np.where(t < 200e-9, 1.0, 0.25))
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    assert len(times) == int(400e-9 * F0)
    assert envelope[:400] == pytest.approx(1.0, rel=3e-3)
    assert envelope[-400:] == pytest.approx(0.25, rel=3e-3)


def sequence(dip_at, dip_depth=0.25):
    """Levels 1, 2 and 0.5 after moves at 100 and 200 ns, with a 5 ns dip after one move."""
    def amplitude(t):
        level = np.where(t < 100e-9, 1.0, np.where(t < 200e-9, 2.0, 0.5))
        return np.where((t >= dip_at) & (t < dip_at + 5e-9), dip_depth, level)
    t, x = tone(amplitude)
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    return step_response(times, envelope, [100e-9, 200e-9], 280e-9, db(1.0), db(0.5))


@pytest.mark.parametrize("dip_at, index", [(101e-9, 0), (201e-9, 1)])
def test_dip_is_read_below_the_lower_level(dip_at, index):
    steps = sequence(dip_at)
    # first step: lower level 1.0, second step: lower level 0.5
    lower = (1.0, 0.5)[index]
    assert steps[index].dip_db == pytest.approx(db(lower) - db(0.25), abs=0.05)
    assert steps[1 - index].dip_db < 0.05
    assert max(step.dip_db for step in steps) == pytest.approx(db(lower) - db(0.25), abs=0.05)


def test_rise_is_no_dip():
    steps = sequence(150e-9, dip_depth=2.0)
    assert all(step.dip_db < 0.05 for step in steps)


def test_rise_is_no_overshoot_of_a_settled_step():
    steps = sequence(150e-9, dip_depth=2.0)
    assert all(step.overshoot_db < 0.05 for step in steps)


@pytest.mark.parametrize("peak_at, index", [(101e-9, 0), (201e-9, 1)])
def test_overshoot_is_read_above_the_higher_level(peak_at, index):
    # a 5 ns peak at 3.0 after one move, both steps having 2.0 as their higher level
    steps = sequence(peak_at, dip_depth=3.0)
    assert steps[index].overshoot_db == pytest.approx(db(3.0) - db(2.0), abs=0.05)
    assert steps[1 - index].overshoot_db < 0.05
    assert all(step.dip_db < 0.05 for step in steps)


def test_crossfade_that_overlaps():
    # a swap from 1.0 to 2.0 whose outgoing part fades over 15 ns after the incoming one is
    # fully on, so the envelope runs 1.0 + 2.0 before it falls back
    def amplitude(t):
        fade = np.clip(1 - (t - 101e-9) / 15e-9, 0, 1)
        return np.where(t < 100e-9, 1.0, np.where(t < 101e-9, 1.0 + 2.0 * (t - 100e-9) / 1e-9, 2.0 + fade))
    t, x = tone(amplitude)
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    steps = step_response(times, envelope, [100e-9], 200e-9, db(1.0), db(2.0))
    assert steps[0].overshoot_db == pytest.approx(db(3.0 / 2.0), abs=0.1)
    assert steps[0].dip_db < 0.05


def test_settling_of_a_slow_tail():
    # the last step still lies 10% above its settled level when its step ends at 280 ns
    def amplitude(t):
        tail = 1 + 0.1 * np.exp(-(t - 280e-9) / 1e-6)
        return np.where(t < 200e-9, 1.0, 0.5 * np.where(t < 280e-9, tail, 1.0))
    t, x = tone(amplitude)
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    steps = step_response(times, envelope, [200e-9], 280e-9, db(1.0), db(0.5))
    assert steps[0].settle_db == pytest.approx(db(1.1), abs=0.05)


def test_settling_of_an_intermediate_step():
    # the first step ramps by 1 dB over its last 20 ns
    def amplitude(t):
        ramp = np.clip((t - 180e-9) / 20e-9, 0, 1)
        return np.where(t < 100e-9, 1.0, np.where(t < 200e-9, 2.0 * 10 ** (ramp / 20), 0.5))
    t, x = tone(amplitude)
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    steps = step_response(times, envelope, [100e-9, 200e-9], 280e-9, db(1.0), db(0.5))
    assert 0.5 < steps[0].settle_db < 1.0


# An infinite peak where an overshoot would be read must stop the reader, not count
@pytest.mark.parametrize("index, value", [(100, np.nan), (300, np.inf)])
def test_garbled_envelope_fails(index, value):
    t, x = tone(lambda t: np.ones_like(t))
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    envelope[index] = value
    with pytest.raises(MeasurementError):
        step_response(times, envelope, [100e-9, 200e-9], 280e-9, 0.0, 0.0)


def test_moves_out_of_order_fail():
    t, x = tone(lambda t: np.ones_like(t))
    times, envelope = cycle_envelope(t, x, F0, 0, 400e-9)
    with pytest.raises(MeasurementError):
        step_response(times, envelope, [200e-9, 100e-9], 280e-9, 0.0, 0.0)


def test_envelope_past_the_data_fails():
    t, x = tone(lambda t: np.ones_like(t))
    with pytest.raises(MeasurementError):
        cycle_envelope(t, x, F0, 0, 700e-9)
