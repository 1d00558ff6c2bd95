"""Model bench: block simulations fit the behavioural model, which then runs in Icarus against the
transistor sweeps of modes 1 and 7."""

import math
import os
import signal
import subprocess
import sys

import numpy as np

import spice_run
from spice_run import ROOT, BenchError, environment
from compression import COARSE, SMALL_SIGNAL_DB, Pass, Runner, coarse_pass, parallel, report, sweep
from hoyden_measure import MeasurementError, amplitude, compression_point, fit_idle, fit_rapp, fit_slope

MODES = range(1, 8)
COMPARED = (7, 1)
MODEL = ROOT / "model" / "hoyden_pa_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
ICARUS_SECONDS = 120

# Fine pass
# Six steps 1 dB apart from 3 dB under the coarse knee, after a small-signal step that lets
# the bias settle, run as loosely as the coarse pass.
FINE = Pass("fine", COARSE.cycles, COARSE.window, COARSE.step, COARSE.max_step, COARSE.tolerance)
FINE_BELOW_DB = 3.0
FINE_STEPS = 6

# Two tones
# Tones 1 MHz apart give an envelope A cos(2 pi t / 2 us), signed through zero. IMD3 is the
# power of one third-order product (envelope harmonic 3) over that of one output tone
# (harmonic 1), at a total average output 6 dB under the model's own mode 7 compression point.
TONE_SPACING = 1e6
BACKOFF_DB = 6.0
GRID_SAMPLES = 256
GRID_DB = np.arange(-20.0, 6.01, 0.2)
TONE_SAMPLES = 1024
TONE_TOLERANCE_DB = 0.02


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def block_run(runner, mode, compared=None):
    """Coarse pass and fine pass around the knee of one mode, and with a second runner the
    compared sweep, placed on the same coarse pass."""
    knee, ac_gain, coarse = coarse_pass(runner, mode)
    swept = sweep(compared, mode, knee) if compared else None
    first = knee - FINE_BELOW_DB
    levels = [first - SMALL_SIGNAL_DB] + [first + step for step in range(FINE_STEPS)]
    fine = runner.staircase(mode, FINE, 0, levels)
    return (ac_gain, coarse, fine), swept


def merged(coarse, fine):
    """Both passes' steps by rising drive, the coarse small-signal step first."""
    pavs = np.concatenate([coarse.pavs, fine.pavs])
    pout = np.concatenate([coarse.pout, fine.pout])
    pdc = np.concatenate([coarse.pdc, fine.pdc])
    order = np.argsort(pavs, kind="stable")
    pavs, pout, pdc = pavs[order], pout[order], pdc[order]
    # Two steps within 0.01 dB of each other would stall the compression point's bracket
    keep = np.concatenate([[True], np.diff(10 * np.log10(pavs)) > 0.01])
    return pavs[keep], pout[keep], pdc[keep]


def fit_modes(blocks, vdd):
    """Parameters of every mode and the two currents, from the block simulations."""
    fits, idle, slopes = {}, {}, {}
    for mode in MODES:
        ac_gain, coarse, fine = blocks[mode]
        pavs, pout, pdc = merged(coarse, fine)
        try:
            fits[mode] = fit_rapp(pavs, pout)
        except MeasurementError as error:
            raise MeasurementError(f"mode {mode}: {error}") from error
        idle[mode] = 1e3 * coarse.pdc[0] / vdd
        slopes[mode] = fit_slope(amplitude(pout), 1e3 * pdc / vdd, idle[mode])
        fit = fits[mode]
        note(f"mode {mode}: {fit.gain_db:.2f} dB ({ac_gain:.2f} dB by AC), a_sat {fit.a_sat_v:.3f} V,"
             f" smoothness {fit.smoothness:.2f}, expansion {fit.expansion:+.3f}, {fit.rms_error_db:.3f} dB rms,"
             f" {idle[mode]:.2f} mA idle, {slopes[mode]:.2f} mA/V")
    fixed, unit = fit_idle(list(MODES), [idle[mode] for mode in MODES])
    return fits, slopes, fixed, unit


def write_params(path, corner, codes, fits, slopes, fixed, unit):
    lines = [f"# Fitted by benches/model.py at {corner}"]
    lines += [f"codes {mode} {codes[mode][0]} {codes[mode][1]}" for mode in MODES]
    lines += [f"i_fixed_ma {fixed:.6g}", f"i_unit_ma {unit:.6g}"]
    columns = (("gain_db", lambda mode: fits[mode].gain_db), ("a_sat_v", lambda mode: fits[mode].a_sat_v),
               ("smoothness", lambda mode: fits[mode].smoothness),
               ("expansion", lambda mode: fits[mode].expansion), ("slope_ma_v", lambda mode: slopes[mode]))
    for name, value in columns:
        lines += [f"{name} {mode} {value(mode):.6g}" for mode in MODES]
    path.write_text("\n".join(lines) + "\n")


class Icarus:
    """The model compiled once, then run on lists of states and envelope amplitudes."""

    def __init__(self, folder, params):
        self.folder, self.params = folder, params
        self.binary = folder / "model_tb.vvp"
        self.runs = 0
        self.call(["iverilog", "-g2012", "-I", str(MODEL.parent), "-o", str(self.binary), str(MODEL), str(TESTBENCH)],
                  "iverilog")

    def call(self, command, name):
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            try:
                done = subprocess.run(command, cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT,
                                      timeout=ICARUS_SECONDS)
            except subprocess.TimeoutExpired as error:
                raise BenchError(f"{name} ran past {ICARUS_SECONDS} s, see {log}") from error
        text = log.read_text(errors="replace")
        if done.returncode != 0 or "error" in text.lower() or "fatal" in text.lower():
            raise BenchError(f"{name} failed (exit {done.returncode}), see {log}")
        return text

    def run(self, mode, codes, a_in):
        """Output amplitude and supply current in mA of the model in mode `mode` at each a_in."""
        self.runs += 1
        name = f"model_{self.runs}"
        stimulus, response = self.folder / f"{name}_in.txt", self.folder / f"{name}_out.txt"
        c1, c2 = codes[mode]
        stimulus.write_text("".join(f"{mode} {c1} {c2} {value:.12e}\n" for value in a_in))
        text = self.call(["vvp", "-n", str(self.binary), f"+model_params={self.params}",
                          f"+stimulus={stimulus}", f"+response={response}"], name)
        if f"model_lines = {len(a_in)}\n" not in text:
            raise BenchError(f"{name}: the model did not read all {len(a_in)} lines")
        table = np.loadtxt(response, ndmin=2)
        if table.shape != (len(a_in), 3) or not np.isfinite(table).all():
            raise BenchError(f"{response}: expected {len(a_in)} finite rows of 3 columns")
        if not (table[:, 2] == 1).all():
            raise BenchError(f"{response}: the model does not know the state of mode {mode}")
        return table[:, 0], table[:, 1]


def model_point(icarus, codes, mode, pavs, vdd):
    a_out, supply_ma = icarus.run(mode, codes, amplitude(pavs))
    return compression_point(pavs, a_out ** 2 / 100, vdd * supply_ma / 1e3)


def fit_check(icarus, codes, blocks):
    """Largest miss of the model in Icarus at the fit's steps within 3 dB of each knee."""
    worst = 0.0
    for mode in MODES:
        pavs, pout, _ = merged(*blocks[mode][1:])
        a_out, _ = icarus.run(mode, codes, amplitude(pavs))
        knee = compression_point(pavs, pout, np.ones_like(pavs)).icp1db_dbm
        near = np.abs(10 * np.log10(pavs) + 30 - knee) <= 3
        worst = max(worst, float(np.abs(20 * np.log10(np.abs(a_out[near]) / amplitude(pout[near]))).max()))
    return worst


def two_tone(icarus, codes, amplitude_v, samples):
    """Total average output in dBm and IMD3 in dBc of the mode 7 model at envelope peak amplitude_v."""
    phase = 2 * np.pi * np.arange(samples) / samples
    a_out, _ = icarus.run(7, codes, amplitude_v * np.cos(phase))
    average_dbm = 10 * np.log10(np.mean(a_out ** 2) / 100) + 30
    spectrum = np.abs(np.fft.rfft(a_out))
    return average_dbm, 20 * np.log10(spectrum[3] / spectrum[1])


def imd3(icarus, codes, fit, target_dbm):
    """IMD3 at a total average output of target_dbm, with the drive found on a grid first."""
    linear = math.sqrt(4 * 50 * 10 ** ((target_dbm - 30) / 10)) / 10 ** (fit.gain_db / 20)
    grid = linear * 10 ** (GRID_DB / 20)
    phase = 2 * np.pi * np.arange(GRID_SAMPLES) / GRID_SAMPLES
    a_out, _ = icarus.run(7, codes, np.outer(grid, np.cos(phase)).ravel())
    average_dbm = 10 * np.log10(np.mean(a_out.reshape(grid.size, -1) ** 2, axis=1) / 100) + 30
    if not (np.diff(average_dbm) > 0).all() or not average_dbm[0] <= target_dbm <= average_dbm[-1]:
        raise MeasurementError(f"the two-tone grid ({average_dbm[0]:.2f} to {average_dbm[-1]:.2f} dBm)"
                               f" does not rise through {target_dbm:.2f} dBm")
    drive = 10 ** (np.interp(target_dbm, average_dbm, 20 * np.log10(grid)) / 20)
    average, ratio = two_tone(icarus, codes, drive, TONE_SAMPLES)
    if abs(average - target_dbm) > TONE_TOLERANCE_DB:
        raise MeasurementError(f"the two tones give {average:.3f} dBm on average, not {target_dbm:.3f} dBm")
    return ratio


def body():
    signal.signal(signal.SIGCHLD, signal.SIG_DFL)

    header, netlist, folder, vdd = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    codes = spice_run.bank_codes()
    # Four modes at once, since the planted driver slip reruns this bench after every other check,
    # when the machine is otherwise idle
    fitting = Runner(header, netlist, spice_run.run_folder(folder / "fit"), vdd, 4)
    compared = Runner(header, netlist, spice_run.run_folder(folder / "sweep"), vdd, 2)

    def work(mode):
        return block_run(fitting, mode, compared if mode in COMPARED else None)

    # The compared modes run the longest, so they start first
    order = list(COMPARED) + [mode for mode in MODES if mode not in COMPARED]
    try:
        results = parallel(fitting, work, order)
    finally:
        note("CPU time " + ", ".join(f"{seconds:.1f} s {name}" for name, seconds in fitting.cpu.items())
             + " for the fit, " + ", ".join(f"{seconds:.1f} s {name}" for name, seconds in compared.cpu.items())
             + " for the compared sweeps")
    errors = [result for result in results.values() if isinstance(result, Exception)]
    for error in errors[1:]:
        note(f"{error}")
    if errors:
        raise errors[0]

    blocks = {mode: results[mode][0] for mode in MODES}
    fits, slopes, fixed, unit = fit_modes(blocks, vdd)
    params = folder / "hoyden_pa_model.params"
    write_params(params, corner, codes, fits, slopes, fixed, unit)
    icarus = Icarus(folder, params)

    report("fit_error_max_db", fit_check(icarus, codes, blocks))
    points = {}
    for mode in COMPARED:
        powers, transistors = results[mode][1]
        points[mode] = model_point(icarus, codes, mode, powers.pavs, vdd)
        note(f"mode {mode}: the transistors compress at {transistors.ocp1db_dbm:.2f} dBm out,"
             f" the model at {points[mode].ocp1db_dbm:.2f} dBm, with {transistors.small_signal_gain_db:.2f}"
             f" and {points[mode].small_signal_gain_db:.2f} dB of small-signal gain")
        report(f"ocp1db_m{mode}_dbm", points[mode].ocp1db_dbm)
        report(f"gain_m{mode}_db", points[mode].small_signal_gain_db)
        report(f"ocp1db_error_m{mode}_db", abs(points[mode].ocp1db_dbm - transistors.ocp1db_dbm))
    report("imd3_dbc", imd3(icarus, codes, fits[7], points[7].ocp1db_dbm - BACKOFF_DB))


if __name__ == "__main__":
    spice_run.command_main("model", body)
