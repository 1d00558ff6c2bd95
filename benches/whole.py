"""Whole amplifier on transistors with the sequencer in the loop, against a reference held by DC levels.

Usage: whole.py MODE MODE ... (the modes that the run holds in turn, 1 7 1 when none are given)
"""

import math
import os
import re
import signal
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import spice_run
from spice_run import ROOT, CODES, BenchError, bank_codes, environment, fill
from hoyden_measure import (MeasurementError, read_wrdata, tone_gain_db, cycle_envelope,
                            step_response)

DECKS = ROOT / "benches" / "whole"

# HOYDEN_SEQUENCER_COSIM names another d_cosim library for the transient (fault runs on an RTL copy)
COSIM = Path(os.environ.get("HOYDEN_SEQUENCER_COSIM",
                            ROOT / "build" / "cosim" / "hoyden_pa_sequencer_cosim.so"))

F0 = 2.44e9
# 122 cycles are exactly 50 ns, so each window and each half of it ends on the 10 ps grid
WINDOW_CYCLES = 122
WINDOW = round(WINDOW_CYCLES / F0 * 1e12)

# Times are whole picoseconds. A 10 ps step reads the gain about 0.14 dB below a 4 ps step at
# tt, and the reference runs with the same step, so the two still compare like for like. At
# 8 ps ngspice stops with a timestep too small at the sequencer's first output edge.
STEP = 10
PERIOD = 10_000
FIRST_EDGE = 5_000
EDGE = 100
RESET_LOW = 2_000
RESET_HIGH = 20_000

# Sequencer rules
TAKE_EDGES = 4
WAKE_CLOCKS = 32
STEP_CLOCKS = 8

# Window placement and checks
# A weight step pulls vbias_pa down by up to 0.2 V, and the bias recovers with a time constant
# near 20 ns at tt and 45 ns at ss_hot. The windows therefore start 250 ns after the last move,
# where the gain is within a few hundredths of a dB of its final value.
SETTLE = 250_000
RAIL_FRACTION = 0.1
HALF_WINDOW_DRIFT_DB = 0.02

# The reference starts from its operating point with the tone on, and -15 dBm is not small
# signal for either mode at every corner, so it is compared under the same tone, not by AC.
# Its window waits as long as the run's own windows, since at ss_hot the bias still drifts
# by 0.04 dB between the halves of a window that starts at 100 ns.
REFERENCE_START = SETTLE
REFERENCE_STOP = REFERENCE_START + WINDOW + 1_000

CELLS = 7
CONTROLS = (["bias_en", "cell_en2", "cell_en1", "cell_en0"]
            + [f"c1_{cell}" for cell in reversed(range(CELLS))]
            + [f"c2_{cell}" for cell in reversed(range(CELLS))])
# hoyden_pa takes each bank's lines from cell 0 up
DUT_PORTS = (["bias_en", "cell_en2", "cell_en1", "cell_en0"]
             + [f"c1_{cell}" for cell in range(CELLS)] + [f"c2_{cell}" for cell in range(CELLS)])
DEFAULT_MODES = (1, 7, 1)


class Window(NamedTuple):
    name: str
    mode: int
    cap: int
    moves: tuple
    start: int
    stop: int
    bias_moves: tuple = ()

    @property
    def last_move(self):
        return self.moves[-1]


class State(NamedTuple):
    bias_en: int
    weight: int
    c1: int
    c2: int


# Schedule

def sequence_of(modes):
    """Window names for a list of modes: m7 for a mode held once, m1_start and m1_end for one
    held twice, and m1_0, m1_1 and so on beyond that."""
    if not modes or any(mode not in range(8) for mode in modes):
        raise BenchError(f"modes {list(modes)} must be one or more of 0 to 7")
    if any(first == second for first, second in zip(modes, modes[1:])):
        raise BenchError(f"modes {list(modes)} hold one mode twice in a row")
    sequence = []
    for index, mode in enumerate(modes):
        count = modes.count(mode)
        seen = modes[:index].count(mode)
        if count == 1:
            name = f"m{mode}"
        elif count == 2:
            name = f"m{mode}_{('start', 'end')[seen]}"
        else:
            name = f"m{mode}_{seen}"
        sequence.append((mode, name))
    return sequence


SEQUENCE = sequence_of(DEFAULT_MODES)


def edge_after(time):
    return FIRST_EDGE + ((time - FIRST_EDGE) // PERIOD + 1) * PERIOD


def moves(first, bias_en, weight, cap, target, codes):
    """Times of the moves from a state to a target mode, the first one at `first`, and the
    bias, weight and cap mode that they end at.

    With at most one unit on, the codes go straight to the target's, and with more on they
    move one mode at a time, ahead of each step up. A cap mode whose codes are already
    applied moves silently on one clock, with no wait. Mode 0 steps the weight to zero and
    then turns the bias off, leaving the codes.
    """
    times = []
    time = first
    if target == 0:
        while weight > 0:
            times.append(time)
            time += STEP_CLOCKS * PERIOD
            weight -= 1
        if bias_en:
            times.append(time)
        return times, 0, 0, cap
    if not bias_en:
        times.append(time)
        time += WAKE_CLOCKS * PERIOD
    while True:
        moved = True
        if weight > target:
            weight -= 1
        elif cap != target and weight <= 1:
            moved, cap = codes[target] != codes[cap], target
        elif weight < cap and weight < target:
            weight += 1
        elif cap != target:
            step = -1 if cap > target else 1
            moved, cap = codes[cap + step] != codes[cap], cap + step
        else:
            return times, 1, weight, cap
        if moved:
            times.append(time)
            time += STEP_CLOCKS * PERIOD
        else:
            time += PERIOD


def schedule(codes, sequence=SEQUENCE):
    """Mode changes, windows and stop time of the run, all in ps."""
    # The reset synchroniser lets go on the second edge after rst_n rises
    change = math.ceil(edge_after(edge_after(RESET_HIGH)) / PERIOD) * PERIOD
    bias_en, weight, cap, last_move = 0, 0, 1, 0
    changes, windows = [], []

    for mode, name in sequence:
        first = edge_after(change) + TAKE_EDGES * PERIOD
        if last_move and first - last_move < STEP_CLOCKS * PERIOD:
            raise BenchError(f"mode {mode} would move {first - last_move} ps after the last move")
        bias_before = bias_en
        times, bias_en, weight, cap = moves(first, bias_en, weight, cap, mode, codes)
        if not times:
            raise BenchError(f"mode {mode} makes no move, so its window has no step to follow")
        last_move = times[-1]
        bias_moves = (times[0],) if bias_en and not bias_before else ()
        bias_moves += (times[-1],) if bias_before and not bias_en else ()

        start = last_move + SETTLE
        stop = start + WINDOW
        changes.append((change, mode))
        windows.append(Window(name, mode, cap, tuple(times), start, stop, bias_moves))

        # Modes change halfway between clock edges
        change = math.ceil(stop / PERIOD) * PERIOD
    return changes, windows, windows[-1].stop + 1_000


def pwl(points):
    return " ".join(f"{time}p {level}" for time, level in points)


def level(bit):
    return "{vdd}" if bit else "0"


def mode_pwl(changes, bit):
    points = [(0, level(0))]
    previous = 0
    for time, mode in changes:
        new = (mode >> bit) & 1
        if new != previous:
            points += [(time, level(previous)), (time + EDGE, level(new))]
            previous = new
    return pwl(points)


# Decks

def window_writes(windows):
    lines = []
    for window in windows:
        first = (window.last_move + PERIOD) // STEP
        last = window.stop // STEP + 50
        lines.append(f"* {window.name}: moves end at {window.last_move}p, tone from"
                     f" {window.start}p to {window.stop}p")
        lines.append(f"let {window.name}_time = time[{first},{last}]")
        vectors = ["emf", "rf_out"] + CONTROLS
        for vector in vectors:
            lines.append(f"let {window.name}_{vector} = v({vector})[{first},{last}]")
        lines.append(f"setscale {window.name}_time")
        names = " ".join(f"{window.name}_{vector}" for vector in vectors)
        lines.append(f"wrdata whole_{window.name}.txt {names}")

    first = windows[0].start // STEP
    lines.append(f"* tone through every later step, from {windows[0].start}p")
    lines.append(f"let envelope_time = time[{first},{windows[-1].stop // STEP + 50}]")
    lines.append(f"let envelope_rf_out = v(rf_out)[{first},{windows[-1].stop // STEP + 50}]")
    lines.append("setscale envelope_time")
    lines.append("wrdata whole_envelope.txt envelope_rf_out")
    return "\n".join(lines)


def reference_modes(windows):
    return sorted({window.mode for window in windows if window.mode != 0})


def reference_levels(modes):
    return " ".join(f"v(m{mode}_{control})" for mode in modes for control in CONTROLS)


def reference_instances(modes):
    """One amplifier a mode, each held in its state by DC levels."""
    lines = []
    for mode in modes:
        nets = " ".join(f"m{mode}_{control}" for control in CONTROLS)
        ports = " ".join(f"m{mode}_{control}" for control in DUT_PORTS)
        lines += [f"* Mode {mode}",
                  f"xlevels_m{mode} {nets} state_levels weight={mode} c1={{c1_m{mode}}} c2={{c2_m{mode}}}",
                  f"rsource_m{mode} emf m{mode}_in 50",
                  f"rload_m{mode} m{mode}_out 0 50",
                  f"xdut_m{mode} m{mode}_in m{mode}_out vdd 0 {ports} hoyden_pa",
                  ""]
    return "\n".join(lines)


def reference_outputs(modes):
    return " ".join(["v(emf)"] + [f"v(m{mode}_out)" for mode in modes])


# Figures

def expected_state(mode, codes, cap=None):
    if mode == 0:
        return State(0, 0, *codes[cap])
    return State(1, mode, *codes[mode])


def cells(bits, bank):
    """Cells on in a bank, or None where its lines are no thermometer code."""
    lines = [bits[f"{bank}_{cell}"] for cell in range(CELLS)]
    count = sum(lines)
    return count if lines == [1] * count + [0] * (CELLS - count) else None


def window_state(waves, window, vdd):
    """State that the control nets hold at the end of the slice, and what is wrong with them over it."""
    bits, problems = {}, []
    for control in CONTROLS:
        values = waves[f"{window.name}_{control}"]
        high = values > (1 - RAIL_FRACTION) * vdd
        low = values < RAIL_FRACTION * vdd
        if not (high | low).all():
            problems.append(f"{control} leaves the rails ({values.min():.3f} to {values.max():.3f} V)")
        elif high.any() and low.any():
            problems.append(f"{control} moves after the last move of the sequence ({window.last_move} ps)")
        bits[control] = int(high[-1])
    state = State(bits["bias_en"],
                  4 * bits["cell_en2"] + 2 * bits["cell_en1"] + bits["cell_en0"],
                  cells(bits, "c1"), cells(bits, "c2"))
    return state, problems


def check_end(log_text, stop, log):
    spice_run.check_end(log_text, stop * 1e-12, log)


def steady_gain(name, time, emf, output, start, stop, steady=True):
    """Gain of a steady tone over a window, which must read the same in both of its halves
    unless steady is false."""
    gain = float(tone_gain_db(time, emf, output, F0, [(start, stop)])[0])
    if not steady:
        return gain
    middle = start + WINDOW_CYCLES // 2 / F0
    halves = tone_gain_db(time, emf, output, F0, [(start, middle), (middle, stop)])
    if abs(halves[1] - halves[0]) > HALF_WINDOW_DRIFT_DB:
        raise MeasurementError(f"{name}: gain moves by {halves[1] - halves[0]:+.3f} dB"
                               " between the halves of the window")
    return gain


def transient_gain(folder, window, vdd, codes):
    names = [f"{window.name}_{vector}" for vector in ["time", "emf", "rf_out"] + CONTROLS]
    waves = read_wrdata(folder / f"whole_{window.name}.txt", required=names)
    time, emf, output = (waves[name] for name in names[:3])
    # With the bias off the output is the isolation, which keeps falling for microseconds as
    # the bias nodes discharge, so mode 0's window is read without the drift check.
    gain = steady_gain(window.name, time, emf, output, window.start * 1e-12, window.stop * 1e-12,
                       steady=window.mode != 0)

    state, problems = window_state(waves, window, vdd)
    expected = expected_state(window.mode, codes, window.cap)
    if state != expected:
        problems.append(f"holds {state}, expected {expected}")
    return gain, [f"{window.name}: {problem}" for problem in problems]


def reference_gains(folder, output, log_text, vdd, codes, modes):
    problems = []
    for mode in modes:
        state = expected_state(mode, codes)
        wanted = {"bias_en": 1}
        for bit in range(3):
            wanted[f"cell_en{bit}"] = (state.weight >> bit) & 1
        for bank, count in (("c1", state.c1), ("c2", state.c2)):
            for cell in range(CELLS):
                wanted[f"{bank}_{cell}"] = int(cell < count)
        for control, bit in wanted.items():
            name = f"v(m{mode}_{control})"
            match = re.search(rf"^{re.escape(name)} = (\S+)$", log_text, re.MULTILINE)
            if match is None:
                raise MeasurementError(f"reference: no operating point printed for {name}")
            if abs(float(match.group(1)) - bit * vdd) > 1e-3:
                problems.append(f"reference: {name} = {match.group(1)}, expected {bit * vdd:g}")

    check_end(log_text, REFERENCE_STOP, folder / "reference.log")

    names = [f"v(m{mode}_out)" for mode in modes]
    waves = read_wrdata(folder / output, required=["time", "v(emf)"] + names)
    start, stop = REFERENCE_START * 1e-12, (REFERENCE_START + WINDOW) * 1e-12
    gains = {mode: steady_gain(f"reference mode {mode}", waves["time"], waves["v(emf)"], waves[name],
                               start, stop)
             for mode, name in zip(modes, names)}
    return gains, problems


def simulate(folder, header, netlist, changes, windows, stop):
    """Run both decks at once, one thread each, and return their logs."""
    common = dict(header=header, netlist=netlist, root=ROOT)
    title = "modes " + " to ".join(str(window.mode) for window in windows)
    transient = fill(DECKS / "transient.sp", folder / "transient.sp", **common, title=title,
                     cosim=COSIM.resolve(), clock_delay=f"{FIRST_EDGE}p",
                     reset_pwl=pwl([(0, level(1)), (RESET_LOW, level(1)), (RESET_LOW + EDGE, level(0)),
                                    (RESET_HIGH, level(0)), (RESET_HIGH + EDGE, level(1))]),
                     mode2_pwl=mode_pwl(changes, 2), mode1_pwl=mode_pwl(changes, 1),
                     mode0_pwl=mode_pwl(changes, 0), step=f"{STEP}p", stop=f"{stop}p",
                     window_writes=window_writes(windows))
    modes = reference_modes(windows)
    reference = fill(DECKS / "reference.sp", folder / "reference.sp", **common, codes=CODES,
                     levels=reference_levels(modes), instances=reference_instances(modes),
                     outputs=reference_outputs(modes), waves="reference.txt",
                     step=f"{STEP}p", stop=f"{REFERENCE_STOP}p")

    transient_log, reference_log = folder / "transient.log", folder / "reference.log"
    running = [spice_run.start(transient, transient_log, folder),
               spice_run.start(reference, reference_log, folder)]
    try:
        transient_cpu, transient_text = spice_run.finish(running[0], transient_log)
        reference_cpu, reference_text = spice_run.finish(running[1], reference_log)
    finally:
        spice_run.stop(running)
    print(f"whole: CPU time {transient_cpu:.1f} s transient, {reference_cpu:.1f} s reference",
          file=sys.stderr)
    return transient_text, reference_text


def step_figures(folder, windows):
    """Largest dip, overshoot and settling error over every step after the first settled window.

    A bias move (off into mode 0, or the wake out of it) counts in the dip and the overshoot
    but not in the settling. Its level with the bias off is the isolation, 60 dB or more under
    one unit, and that level keeps drifting long after the move.
    """
    waves = read_wrdata(folder / "whole_envelope.txt", required=["envelope_time", "envelope_rf_out"])
    times, envelope = cycle_envelope(waves["envelope_time"], waves["envelope_rf_out"], F0,
                                     windows[0].start * 1e-12, windows[-1].stop * 1e-12)

    def level(window):
        inside = (times >= window.start * 1e-12) & (times < window.stop * 1e-12)
        return float(np.mean(20 * np.log10(envelope[inside])))

    steps, bias_moves = [], set()
    for before, window in zip(windows, windows[1:]):
        end = (window.moves[-1] + STEP_CLOCKS * PERIOD) * 1e-12
        steps += step_response(times, envelope, [move * 1e-12 for move in window.moves], end,
                               level(before), level(window))
        bias_moves.update(window.bias_moves)
    settling = []
    for step in steps:
        bias_move = round(step.start * 1e12) in bias_moves
        if not bias_move:
            settling.append(step.settle_db)
        print(f"whole: {'bias move' if bias_move else 'step'} at {step.start * 1e9:.1f} ns,"
              f" {step.before_db:.2f} to {step.after_db:.2f} dBV,"
              f" dip {step.dip_db:.3f} dB, overshoot {step.overshoot_db:.3f} dB,"
              f" settling {step.settle_db:.3f} dB{' (not read)' if bias_move else ''}", file=sys.stderr)
    return (max(step.dip_db for step in steps), max(step.overshoot_db for step in steps),
            max(settling))


def measure(folder, windows, stop, vdd, codes, transient_text, reference_text):
    """Figures of one run, and what is wrong with the states that the control nets held."""
    check_end(transient_text, stop, folder / "transient.log")

    gains, problems = {}, []
    for window in windows:
        gains[window.name], found = transient_gain(folder, window, vdd, codes)
        problems += found
    modes = reference_modes(windows)
    reference, found = reference_gains(folder, "reference.txt", reference_text, vdd, codes, modes)
    problems += found

    errors = [abs(gains[window.name] - reference[window.mode]) for window in windows if window.mode != 0]
    dip, overshoot, settle = step_figures(folder, windows)
    figures = {f"gain_{window.name}_db": gains[window.name] for window in windows}
    figures.update({f"reference_gain_m{mode}_db": reference[mode] for mode in modes})
    figures.update({
        "gain_error_max_db": max(errors),
        "step_dip_db": dip,
        "step_overshoot_db": overshoot,
        "step_settle_db": settle,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return figures, problems


def body():
    # A parent that ignores SIGCHLD would let the kernel reap ngspice before wait4 sees it
    signal.signal(signal.SIGCHLD, signal.SIG_DFL)

    header, netlist, folder, vdd = environment()
    codes = bank_codes()
    if not COSIM.is_file():
        raise BenchError(f"{COSIM}: no sequencer library; run 'make -f mk/sequencer.mk cosim' first")

    try:
        modes = [int(argument) for argument in sys.argv[1:]] if sys.argv[1:] else list(DEFAULT_MODES)
    except ValueError as error:
        raise BenchError(f"modes must be whole numbers ({error})") from error
    changes, windows, stop = schedule(codes, sequence_of(modes))
    transient_text, reference_text = simulate(folder, header, netlist, changes, windows, stop)
    figures, problems = measure(folder, windows, stop, vdd, codes, transient_text, reference_text)

    # Figures go out first so that a wrong state still shows what it did to the gain
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if problems:
        raise BenchError("the control nets do not hold the expected state:\n  " + "\n  ".join(problems))


if __name__ == "__main__":
    spice_run.command_main("whole", body)
