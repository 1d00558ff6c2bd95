"""Schedule, names and state reading of the whole run, without ngspice."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CODES = {1: (0, 0), 2: (1, 1), 3: (1, 2), 4: (1, 3), 5: (4, 3), 6: (7, 4), 7: (5, 6)}


@pytest.fixture(scope="module")
def whole():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        spec = importlib.util.spec_from_file_location("whole", ROOT / "benches" / "whole.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return module


def test_window_names(whole):
    assert whole.sequence_of([1, 7, 1]) == [(1, "m1_start"), (7, "m7"), (1, "m1_end")]
    assert whole.sequence_of([7, 0, 7]) == [(7, "m7_start"), (0, "m0"), (7, "m7_end")]
    assert [name for _, name in whole.sequence_of([2, 5, 2, 5, 2])] == \
        ["m2_0", "m5_start", "m2_1", "m5_end", "m2_2"]


@pytest.mark.parametrize("modes", [[], [1, 8], [3, 3, 7], [-1, 2]])
def test_bad_modes_fail(whole, modes):
    with pytest.raises(whole.BenchError):
        whole.sequence_of(modes)


def test_shutdown_schedule(whole):
    changes, windows, stop = whole.schedule(CODES, whole.sequence_of([7, 0, 7]))
    wake, shutdown, back = windows
    # Bias, codes and seven steps up; seven steps down and the bias off; bias and seven steps
    # up on the codes that mode 0 left
    assert (len(wake.moves), len(shutdown.moves), len(back.moves)) == (9, 8, 8)
    assert np.all(np.diff(shutdown.moves) == whole.STEP_CLOCKS * whole.PERIOD)
    assert back.moves[1] - back.moves[0] == whole.WAKE_CLOCKS * whole.PERIOD
    assert shutdown.cap == 7
    assert wake.bias_moves == (wake.moves[0],)
    assert shutdown.bias_moves == (shutdown.moves[-1],)
    assert back.bias_moves == (back.moves[0],)
    assert whole.expected_state(0, CODES, shutdown.cap) == (0, 0, 5, 6)
    assert whole.expected_state(3, CODES) == (1, 3, 1, 2)
    assert [mode for _, mode in changes] == [7, 0, 7]
    assert stop > back.stop


def test_moves_one_mode_at_a_time_above_one_unit(whole):
    times, bias, weight, cap = whole.moves(0, 1, 3, 3, 7, CODES)
    # codes 4, step 4, codes 5, step 5, codes 6, step 6, codes 7, step 7
    assert (bias, weight, cap, len(times)) == (1, 7, 7, 8)
    times, bias, weight, cap = whole.moves(0, 1, 7, 7, 3, CODES)
    assert (bias, weight, cap, len(times)) == (1, 3, 3, 8)


def test_reference_holds_each_mode_once(whole):
    _, windows, _ = whole.schedule(CODES, whole.sequence_of([3, 7, 3]))
    modes = whole.reference_modes(windows)
    assert modes == [3, 7]
    text = whole.reference_instances(modes)
    assert text.count(" hoyden_pa\n") == 2
    assert "xlevels_m3 " in text and "weight=3 c1={c1_m3} c2={c2_m3}" in text
    # The amplifier takes cell 0 of each bank first, as its subcircuit lists them
    dut = next(line for line in text.splitlines() if line.startswith("xdut_m3 "))
    ports = dut.split()[5:-1]
    top = (ROOT / "spice" / "hoyden_pa.spice").read_text().split(".subckt hoyden_pa ")[1].splitlines()[0]
    assert [port.removeprefix("m3_") for port in ports] == top.split()[4:]
    _, windows, _ = whole.schedule(CODES, whole.sequence_of([7, 0, 7]))
    assert whole.reference_modes(windows) == [7]


def test_thermometer_lines(whole):
    bits = {f"c2_{cell}": int(cell < 4) for cell in range(7)}
    assert whole.cells(bits, "c2") == 4
    bits["c2_6"] = 1
    assert whole.cells(bits, "c2") is None
    assert whole.cells({f"c1_{cell}": 0 for cell in range(7)}, "c1") == 0
    assert whole.cells({f"c1_{cell}": 1 for cell in range(7)}, "c1") == 7


def write_envelope(folder, windows, amplitude):
    """A tone of F0 whose amplitude follows amplitude(t), on the run's 10 ps grid."""
    step = 10e-12
    time = np.arange(windows[0].start * 1e-12, windows[-1].stop * 1e-12 + 1e-9, step)
    wave = amplitude(time) * np.sin(2 * np.pi * 2.44e9 * time)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "whole_envelope.txt", "w") as stream:
        stream.write("envelope_time envelope_rf_out\n")
        np.savetxt(stream, np.column_stack([time, wave]))


def test_step_figures_set_bias_moves_aside_from_settling(whole, tmp_path):
    # One weight step from 1 V to 0.5 V that dips to 0.4 V for 10 ns and sits 1% high until
    # 10 ns before its end, then a bias move to 1 mV that drifts down by a factor of 2
    window = 50_000
    first = whole.Window("m2", 2, 2, (0,), 0, window)
    step_at, bias_at = 100_000, 180_000
    second = whole.Window("m0", 0, 2, (step_at, bias_at), 400_000, 400_000 + window, (bias_at,))

    def amplitude(time):
        level = np.where(time < step_at * 1e-12, 1.0, 0.5)
        level = np.where((time >= 110e-9) & (time < 120e-9), 0.4, level)
        level = np.where((time >= 150e-9) & (time < 170e-9), 0.5 * 1.01, level)
        after = time >= bias_at * 1e-12
        return np.where(after, 1e-3 * (1 + np.exp(-(time - 180e-9) / 100e-9)), level)

    write_envelope(tmp_path, [first, second], amplitude)
    dip, overshoot, settle = whole.step_figures(tmp_path, [first, second])
    assert dip == pytest.approx(20 * np.log10(0.5 / 0.4), abs=0.05)
    assert settle == pytest.approx(20 * np.log10(1.01), abs=0.02)
    assert overshoot < 0.05

    # Read as a weight step, the bias move's drift would set the settling
    plain = second._replace(bias_moves=())
    _, _, settle = whole.step_figures(tmp_path, [first, plain])
    assert settle > 1.0


def test_step_figures_need_the_envelope(whole, tmp_path):
    first = whole.Window("m1", 1, 1, (0,), 0, 50_000)
    second = whole.Window("m7", 7, 7, (100_000,), 400_000, 450_000)
    with pytest.raises(Exception):
        whole.step_figures(tmp_path, [first, second])
