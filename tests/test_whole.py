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
    _, windows, _ = whole.schedule(CODES, whole.sequence_of([7, 0, 7]))
    assert whole.reference_modes(windows) == [7]


def test_thermometer_lines(whole):
    bits = {f"c2_{cell}": int(cell < 4) for cell in range(7)}
    assert whole.cells(bits, "c2") == 4
    bits["c2_6"] = 1
    assert whole.cells(bits, "c2") is None
    assert whole.cells({f"c1_{cell}": 0 for cell in range(7)}, "c1") == 0
    assert whole.cells({f"c1_{cell}": 1 for cell in range(7)}, "c1") == 7
