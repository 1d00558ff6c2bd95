"""Compression benches: the 12-point sweep of each mode is placed on its knee, found by a coarse
staircase in the seven-mode bench and guessed from the AC gain in the one-mode benches."""

import argparse
import math
import re
import signal
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import spice_run
from spice_run import ROOT, BenchError, environment, fill
from hoyden_measure import (MeasurementError, SettlingError, compression_point, drive_for_output,
                            pae_at_output, read_wrdata, staircase_powers, sweep_shift_db)

DECKS = ROOT / "benches" / "compression"
F0 = 2.44e9
TSETTLE = 2e-9
RAMP = 1e-12
VECTORS = ("time", "v(emf)", "v(rf_out)", "i(vdd)")

# First pass
# The coarse staircase is centred where the AC gain puts the knee of a mode that compresses at
# OUTPUT_GUESS_DBM, and it spans 27 dB, since the knee moves by more than 15 dB over the corners
# in mode 1. Its reference step lies 40 dB under that guess, so it stays small-signal even when
# a mode compresses near the bottom of the span. The steps only place the sweep, so they run at
# twice the time step and accept 5% of supply drift between the halves of a window.
OUTPUT_GUESS_DBM = 13.0
COARSE_REFERENCE_DB = 40.0
COARSE_STEPS = 10
COARSE_SPACING_DB = 3.0
COARSE_BELOW_DB = 18.0
COARSE_CYCLES = 24
COARSE_TOLERANCE = 0.05

# Knee of a one-mode bench
# compression_m7 and compression_m1 run no coarse pass. Over the corners and the mismatch
# samples their compression points stay within 1.5 dB of these outputs, so the sweep placed
# where the AC gain puts such a knee brackets it, and a sweep that misses moves as after a
# coarse pass. The seven-mode bench keeps its coarse passes, which the back-off plot reads.
TYPICAL_OCP1DB_DBM = {1: 5.3, 7: 16.2}

# Sweep
# The sweep and the back-off points run at the coarse pass's steps (8 ps at most). On the CI decks
# of commit ec86516, run by hand, that read OCP1dB 0.001 to 0.034 dB, PAE 0.05 to 0.19 points and
# the small-signal gain 0.08 to 0.10 dB under a 4 ps sweep (modes 7 and 1 at tt, mode 7 at
# ff_cold, mode 1 at ss_hot); doc/cpu_time.rst gives the CPU time saved.
SWEEP_POINTS = 12
SMALL_SIGNAL_DB = 20.0
KNEE_POINT = 6
SWEEP_CYCLES = 40
WINDOW_CYCLES = 20
RETRIES = 2

# Back-off points for modes 1 and 7. The first level is run twice, so the bias has a whole step
# to settle from the quiescent state before the first measured step.
BACKOFF_DB = 10.0
BACKOFF_POINTS = 4
BACKOFF_SPACING_DB = 1.5
MIN_SLOPE = 0.1


class Pass(NamedTuple):
    name: str
    cycles: int
    window: int
    step: str
    max_step: str
    tolerance: float


COARSE = Pass("coarse", COARSE_CYCLES, COARSE_CYCLES // 2, "4p", "8p", COARSE_TOLERANCE)
SWEEP = Pass("sweep", SWEEP_CYCLES, WINDOW_CYCLES, COARSE.step, COARSE.max_step, 0.01)
BACKOFF = SWEEP._replace(name="backoff")


def envelope(levels_dbm, cycles):
    """PWL points of the EMF amplitude: each level for `cycles` cycles after tsettle."""
    duration = cycles / F0
    points = [(0.0, 0.0), (TSETTLE, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels_dbm):
        # EMF amplitude of an available power P in dBm behind 50 ohm
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        begin = TSETTLE + index * duration
        if index:
            points.append((begin, previous))
        points.append((begin + RAMP, amplitude))
        previous = amplitude
    points.append((TSETTLE + len(levels_dbm) * duration, previous))
    return " ".join(f"{time:.12e} {value:.9e}" for time, value in points)


class Runner:
    """ngspice runs of one bench and their CPU time."""

    def __init__(self, header, netlist, folder, vdd, jobs):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.jobs = jobs
        self.cpu = dict.fromkeys((COARSE.name, SWEEP.name, BACKOFF.name), 0.0)
        self.lock = threading.Lock()

    def simulate(self, deck, log):
        process = spice_run.start(deck, log, self.folder)
        try:
            return spice_run.finish(process, log)
        finally:
            spice_run.stop([process])

    def gain(self, mode):
        """Small-signal transducer gain in dB by AC at 2.44 GHz."""
        name = f"m{mode}_gain"
        deck = fill(DECKS / "gain.sp", self.folder / f"{name}.sp", header=self.header,
                    netlist=self.netlist, root=ROOT, mode=mode)
        log = self.folder / f"{name}.log"
        cpu, text = self.simulate(deck, log)
        with self.lock:
            self.cpu[COARSE.name] += cpu
        match = re.search(r"^ac_gain_db = (\S+)$", text, re.MULTILINE)
        if match is None:
            raise BenchError(f"{log}: no ac_gain_db printed")
        gain = float(match.group(1))
        if not math.isfinite(gain):
            raise MeasurementError(f"mode {mode}: AC gain is {gain}")
        return gain

    def staircase(self, mode, kind, attempt, levels_dbm):
        """Powers of every step of one staircase run."""
        name = f"m{mode}_{kind.name}_{attempt}"
        stop = TSETTLE + len(levels_dbm) * kind.cycles / F0
        deck = fill(DECKS / "staircase.sp", self.folder / f"{name}.sp", header=self.header, netlist=self.netlist,
                    root=ROOT, mode=mode, name=kind.name, tsettle=f"{TSETTLE:g}",
                    envelope=envelope(levels_dbm, kind.cycles), step=kind.step,
                    max_step=kind.max_step, stop=f"{stop + 10e-12:.12e}", waves=f"{name}.txt")
        log = self.folder / f"{name}.log"

        cpu, text = self.simulate(deck, log)
        with self.lock:
            self.cpu[kind.name] = self.cpu.get(kind.name, 0.0) + cpu
        spice_run.check_end(text, stop, log)
        return self.powers(name, kind, len(levels_dbm))

    def powers(self, name, kind, steps, tolerance=None):
        waves = read_wrdata(self.folder / f"{name}.txt", required=VECTORS)
        return staircase_powers(waves["time"], waves["v(emf)"], waves["v(rf_out)"], waves["i(vdd)"],
                                self.vdd, f0=F0, steps=steps, cycles=kind.cycles, t_start=TSETTLE,
                                drawn=-1, window_cycles=kind.window,
                                settle_tolerance=tolerance or kind.tolerance)


def note(text):
    print(f"compression: {text}", file=sys.stderr, flush=True)


def knee_guess(runner, mode, output_dbm):
    """AC gain in dB, and the input dBm where it puts the knee of a mode compressing at output_dbm."""
    gain = runner.gain(mode)
    knee = output_dbm - gain + 1
    note(f"mode {mode}: {gain:.2f} dB of AC gain, knee guessed at {knee:.2f} dBm")
    return gain, knee


def coarse_pass(runner, mode):
    """The coarse pass that brackets the knee: AC gain, input compression point in dBm and step powers."""
    gain, guess = knee_guess(runner, mode, OUTPUT_GUESS_DBM)
    first = guess - COARSE_BELOW_DB
    for attempt in range(RETRIES + 1):
        levels = [first + COARSE_BELOW_DB - COARSE_REFERENCE_DB]
        levels += [first + COARSE_SPACING_DB * step for step in range(COARSE_STEPS)]
        powers = runner.staircase(mode, COARSE, attempt, levels)
        shift = sweep_shift_db(powers.pavs, powers.pout)
        if shift == 0:
            estimate = compression_point(powers.pavs, powers.pout, powers.pdc).icp1db_dbm
            note(f"mode {mode}: coarse pass from {first:.1f} dBm puts the knee at {estimate:.2f} dBm")
            return estimate, gain, powers
        note(f"mode {mode}: coarse pass from {first:.1f} dBm misses the knee, moving {shift:+.1f} dB")
        first += shift
    raise MeasurementError(f"mode {mode}: the coarse pass misses the knee after {RETRIES} moves")


def unsettled(runner, mode, attempt, steps):
    """Leave in the log what an unsettled sweep would have read, for the designer only."""
    try:
        powers = runner.powers(f"m{mode}_{SWEEP.name}_{attempt}", SWEEP, steps, tolerance=0.99)
        point = compression_point(powers.pavs, powers.pout, powers.pdc)
    except MeasurementError as error:
        note(f"mode {mode}: the unsettled sweep cannot be read either ({error})")
        return
    note(f"mode {mode}: read regardless of settling, the sweep gives"
         f" {point.ocp1db_dbm:.2f} dBm out at {point.pae_pct:.1f}% PAE, {point.pdc_mw:.1f} mW,"
         f" {point.small_signal_gain_db:.2f} dB small-signal gain, {point.icp1db_dbm:.2f} dBm in")


def sweep(runner, mode, knee=None):
    """The 12-point sweep on a knee (input dBm), from a coarse pass that it runs itself unless given
    one; returns its powers and compression point."""
    if knee is None:
        knee = coarse_pass(runner, mode)[0]
    first = round(knee - KNEE_POINT, 2)
    for attempt in range(RETRIES + 1):
        levels = [first - SMALL_SIGNAL_DB] + [first + step for step in range(SWEEP_POINTS)]
        try:
            powers = runner.staircase(mode, SWEEP, attempt, levels)
        except SettlingError as error:
            unsettled(runner, mode, attempt, len(levels))
            raise SettlingError(f"mode {mode}: {error}") from error
        shift = sweep_shift_db(powers.pavs, powers.pout)
        if shift == 0:
            point = compression_point(powers.pavs, powers.pout, powers.pdc)
            note(f"mode {mode}: sweep from {first:.2f} dBm, compression at {point.icp1db_dbm:.2f} dBm in,"
                 f" {point.ocp1db_dbm:.2f} dBm out")
            return powers, point
        note(f"mode {mode}: sweep from {first:.2f} dBm misses the knee, moving {shift:+.1f} dB")
        first += shift
    raise MeasurementError(f"mode {mode}: the sweep misses 1 dB of compression after {RETRIES} moves")


def compressed_slope(powers):
    """Output dB per input dB over the sweep's last two steps."""
    rise_in = 10 * math.log10(powers.pavs[-1] / powers.pavs[-2])
    rise_out = 10 * math.log10(powers.pout[-1] / powers.pout[-2])
    return rise_out / rise_in


def backoff_pae(runner, mode, powers, target_dbm):
    """PAE of a mode at exactly target_dbm of output, from points placed around it."""
    span = (BACKOFF_POINTS - 1) * BACKOFF_SPACING_DB
    top_in, top_out = 10 * math.log10(powers.pavs.max()) + 30, 10 * math.log10(powers.pout.max()) + 30
    if target_dbm > top_out:
        # Mode 1 can compress close to the target, so its sweep may end just under it. The
        # points then start past the sweep's last step, at the slope of its last two steps.
        centre = top_in + span / 2 + (target_dbm - top_out) / max(compressed_slope(powers), MIN_SLOPE)
        note(f"mode {mode}: the sweep ends at {top_out:.2f} dBm out, so the back-off points start"
             f" past it")
    else:
        centre = drive_for_output(powers.pavs, powers.pout, target_dbm)
    for attempt in range(RETRIES + 1):
        levels = [centre - span / 2 + BACKOFF_SPACING_DB * step for step in range(BACKOFF_POINTS)]
        steps = runner.staircase(mode, BACKOFF, attempt, levels[:1] + levels)
        pavs, pout, pdc = steps.pavs[1:], steps.pout[1:], steps.pdc[1:]
        output_dbm = 10 * math.log10(pout.max()) + 30, 10 * math.log10(pout.min()) + 30
        if output_dbm[1] <= target_dbm <= output_dbm[0]:
            pae = pae_at_output(pavs, pout, pdc, target_dbm)
            note(f"mode {mode}: {pae:.2f}% PAE at {target_dbm:.2f} dBm out")
            return pae
        if target_dbm > output_dbm[0]:
            shift = (target_dbm - output_dbm[0]) / max(compressed_slope(steps), MIN_SLOPE) + span / 2
        else:
            shift = target_dbm - output_dbm[1] - span / 2
        note(f"mode {mode}: back-off points from {levels[0]:.2f} dBm miss {target_dbm:.2f} dBm out,"
             f" moving {shift:+.1f} dB")
        centre += shift
    raise MeasurementError(f"mode {mode}: the back-off points miss {target_dbm:.2f} dBm out"
                           f" after {RETRIES} moves")


def report(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def parallel(runner, work, items):
    """work(item) for every item, at most runner.jobs at once, with an error in place of its result."""
    def guarded(item):
        try:
            return work(item)
        except (BenchError, MeasurementError, OSError) as error:
            return error

    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        return dict(zip(items, pool.map(guarded, items)))


def modes_figures(runner, results):
    points = {mode: result[1] for mode, result in results.items() if not isinstance(result, Exception)}
    for mode, point in points.items():
        report(f"ocp1db_m{mode}_dbm", point.ocp1db_dbm)
        report(f"pae_m{mode}_pct", point.pae_pct)
    if len(points) == 7:
        report("ocp1db_rise_min_db",
               min(points[mode + 1].ocp1db_dbm - points[mode].ocp1db_dbm for mode in range(1, 7)))
    if 1 not in points or 7 not in points:
        return []
    report("ocp1db_spread_db", points[7].ocp1db_dbm - points[1].ocp1db_dbm)

    # PAE of modes 1 and 7 at one output power, 10 dB under mode 7's compression point
    target = points[7].ocp1db_dbm - BACKOFF_DB
    pae = parallel(runner, lambda mode: backoff_pae(runner, mode, results[mode][0], target), (1, 7))
    errors = [error for error in pae.values() if isinstance(error, Exception)]
    if errors:
        return errors
    report("backoff_pout_dbm", target)
    report("backoff_pae_m1_pct", pae[1])
    report("backoff_pae_m7_pct", pae[7])
    if pae[7] <= 0:
        raise MeasurementError(f"mode 7 has {pae[7]:.3g}% PAE at {target:.2f} dBm out")
    report("backoff_pae_ratio", pae[1] / pae[7])
    return []


def body():
    # A parent that ignores SIGCHLD would let the kernel reap ngspice before wait4 sees it
    signal.signal(signal.SIGCHLD, signal.SIG_DFL)

    parser = argparse.ArgumentParser()
    parser.add_argument("modes", type=int, nargs="+", choices=range(1, 8))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args()
    modes = arguments.modes
    if modes != list(range(1, 8)) and (len(modes) > 1 or modes[0] not in TYPICAL_OCP1DB_DBM):
        raise BenchError(f"the bench runs mode 1, mode 7 or modes 1 to 7 in order, not {modes}")

    header, netlist, folder, vdd = environment()
    spice_run.bank_codes()
    runner = Runner(header, netlist, folder, vdd, min(arguments.jobs, len(modes)))
    try:
        # Every mode runs to its end, so the figures of the others still reach the log
        def work(mode):
            if len(modes) == 1:
                return sweep(runner, mode, knee_guess(runner, mode, TYPICAL_OCP1DB_DBM[mode])[1])
            return sweep(runner, mode)

        results = parallel(runner, work, modes)
        errors = [result for result in results.values() if isinstance(result, Exception)]
        if len(modes) == 1:
            if errors:
                raise errors[0]
            point = results[modes[0]][1]
            report("ocp1db_dbm", point.ocp1db_dbm)
            report("pae_pct", point.pae_pct)
            report("pdc_mw", point.pdc_mw)
            report("gain_ss_db", point.small_signal_gain_db)
            report("icp1db_dbm", point.icp1db_dbm)
            return
        errors += modes_figures(runner, results)
        for error in errors[1:]:
            note(f"{error}")
        if errors:
            raise errors[0]
    finally:
        note("CPU time " + ", ".join(f"{seconds:.1f} s {name}" for name, seconds in runner.cpu.items()))


if __name__ == "__main__":
    spice_run.command_main("compression", body)
