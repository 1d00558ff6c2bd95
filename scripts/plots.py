"""Datasheet plots, made by `make plots` from the tt runs that `make test` leaves in build/signoff."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import compression
import whole
from hoyden_measure import (compression_point, cycle_envelope, edwards_sinsky_mu, read_wrdata,
                            sparameters_from_runs, staircase_powers)

VDD_TT = 1.8
MODES = range(1, 8)
PORTS = ("v(rf_in)", "v(rf_out)")
LOAD = 50.0
SIZE = (6.4, 3.6)
DPI = 100


def last_sweep(folder, mode):
    sweeps = sorted(folder.glob(f"m{mode}_sweep_*.txt"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not sweeps:
        raise FileNotFoundError(f"{folder}: no sweep of mode {mode}")
    return sweeps[-1]


def dbm(watts):
    return 10 * np.log10(watts) + 30


def save(figure, title, output):
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# PAE and gain against output power
def compression_plot(run, output):
    folder = run / "compression_modes" / "tt"
    figure, (gain_axis, pae_axis) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for mode in MODES:
        waves = read_wrdata(last_sweep(folder, mode), required=compression.VECTORS)
        steps = compression.SWEEP_POINTS + 1
        powers = staircase_powers(waves["time"], waves["v(emf)"], waves["v(rf_out)"], waves["i(vdd)"], VDD_TT,
                                  f0=compression.F0, steps=steps, cycles=compression.SWEEP.cycles,
                                  t_start=compression.TSETTLE, drawn=-1, window_cycles=compression.SWEEP.window,
                                  settle_tolerance=compression.SWEEP.tolerance)
        pout, pavs, pdc = np.asarray(powers.pout), np.asarray(powers.pavs), np.asarray(powers.pdc)
        gain_axis.plot(dbm(pout[1:]), 10 * np.log10(pout[1:] / pavs[1:]), marker=".", label=f"mode {mode}")
        pae_axis.plot(dbm(pout[1:]), 100 * (pout[1:] - pavs[1:]) / pdc[1:], marker=".", label=f"mode {mode}")
    gain_axis.set(xlabel="Output power (dBm)", ylabel="Transducer gain (dB)")
    pae_axis.set(xlabel="Output power (dBm)", ylabel="PAE, driver and bias counted (%)")
    for axis in (gain_axis, pae_axis):
        axis.grid(True, alpha=0.3)
    pae_axis.legend(fontsize="small")
    save(figure, "Compression sweeps at tt, 2.44 GHz", output)


# Best PAE over the modes at back-off
# Each mode's curve joins the steps of its coarse pass and its sweep up to its own compression
# point. The coarse steps run 24 cycles with 5% of supply drift allowed, so the curve is a guide
# and the ratios are read to two digits only.
BACKOFF_DB = (3, 6, 10, 15)


def mode_curve(folder, mode):
    """Output power in dBm and PAE in % of one mode up to its compression point, by rising output."""
    runs = []
    coarse = sorted(folder.glob(f"m{mode}_coarse_*.txt"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not coarse:
        raise FileNotFoundError(f"{folder}: no coarse pass of mode {mode}")
    passes = ((coarse[-1], compression.COARSE, compression.COARSE_STEPS + 1),
              (last_sweep(folder, mode), compression.SWEEP, compression.SWEEP_POINTS + 1))
    for path, kind, steps in passes:
        waves = read_wrdata(path, required=compression.VECTORS)
        runs.append(staircase_powers(waves["time"], waves["v(emf)"], waves["v(rf_out)"], waves["i(vdd)"], VDD_TT,
                                     f0=compression.F0, steps=steps, cycles=kind.cycles,
                                     t_start=compression.TSETTLE, drawn=-1, window_cycles=kind.window,
                                     settle_tolerance=kind.tolerance))
    point = compression_point(runs[1].pavs, runs[1].pout, runs[1].pdc)
    pout = np.concatenate([np.asarray(run.pout)[1:] for run in runs])
    pavs = np.concatenate([np.asarray(run.pavs)[1:] for run in runs])
    pdc = np.concatenate([np.asarray(run.pdc)[1:] for run in runs])
    order = np.argsort(pout)
    output, pae = dbm(pout[order]), 100 * (pout[order] - pavs[order]) / pdc[order]
    keep = output <= point.ocp1db_dbm
    return output[keep], pae[keep], point.ocp1db_dbm


def best_pae(curves, output_dbm):
    """Best PAE over the modes that reach output_dbm, and that mode."""
    best, best_mode = -np.inf, None
    for mode, (output, pae, _) in curves.items():
        if output[0] <= output_dbm <= output[-1]:
            value = float(np.interp(output_dbm, output, pae))
            if value > best:
                best, best_mode = value, mode
    return best, best_mode


def backoff_plot(run, output, table, label):
    folder = run / "compression_modes" / "tt"
    curves = {mode: mode_curve(folder, mode) for mode in MODES}
    top = curves[7][2]
    grid = np.linspace(curves[7][0][0], top, 200)
    best = np.array([best_pae(curves, level)[0] for level in grid])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(grid, best, label="best mode")
    axis.plot(curves[7][0], curves[7][1], linestyle="--", label="mode 7")
    axis.set(xlabel="Output power (dBm)", ylabel="PAE, driver and bias counted (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    save(figure, "Best PAE over the modes at tt, each up to its own compression point", output)

    rows = ["| Back-off from mode 7's compression point | Output | Best mode | Its PAE | Mode 7's PAE | Ratio |",
            "|---|---|---|---|---|---|"]
    for backoff in BACKOFF_DB:
        level = top - backoff
        value, mode = best_pae(curves, level)
        seven = float(np.interp(level, curves[7][0], curves[7][1]))
        if mode is None or not curves[7][0][0] <= level:
            raise ValueError(f"no mode reaches {level:.2f} dBm in {folder}")
        rows.append(f"| {backoff} dB | {level:.1f} dBm | {mode} | {value:.1f} % | {seven:.1f} % | {value / seven:.2f} |")
    table.write_text(f"<!-- made by scripts/plots.py from the compression_modes run at tt of {label} -->\n"
                     + "\n".join(rows) + "\n")


# S-parameters and mu
def sparams_plot(run, output):
    folder = run / "sparams" / "tt"
    figure, (s_axis, mu_axis) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for mode in (1, 4, 7):
        forward = read_wrdata(folder / f"sparams-fwd-m{mode}", required=("frequency",) + PORTS)
        reverse = read_wrdata(folder / f"sparams-rev-m{mode}", required=("frequency",) + PORTS)
        frequency, s = sparameters_from_runs(forward, reverse, *PORTS)
        s11, s12, s21, s22 = s
        line, = s_axis.plot(frequency / 1e9, 20 * np.log10(np.abs(s21)), label=f"S21, mode {mode}")
        s_axis.plot(frequency / 1e9, 20 * np.log10(np.abs(s11)), linestyle="--", color=line.get_color(),
                    label=f"S11, mode {mode}")
        mu_axis.plot(frequency / 1e9, edwards_sinsky_mu(*s), label=f"mode {mode}")
    s_axis.set(xscale="log", xlabel="Frequency (GHz)", ylabel="dB", ylim=(-40, 30))
    mu_axis.set(xscale="log", xlabel="Frequency (GHz)", ylabel="mu", ylim=(0.9, 3))
    mu_axis.axhline(1.0, color="black", linewidth=0.8)
    for axis in (s_axis, mu_axis):
        axis.axvline(2.44, color="grey", linewidth=0.6)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize="x-small")
    save(figure, "S-parameters and stability at tt", output)


# Envelope of the whole run through the mode steps
def whole_plot(run, output):
    folder = run / "whole" / "tt"
    changes, windows, _ = whole.schedule(whole.bank_codes())
    waves = read_wrdata(folder / "whole_envelope.txt", required=["envelope_time", "envelope_rf_out"])
    times, envelope = cycle_envelope(waves["envelope_time"], waves["envelope_rf_out"], whole.F0,
                                     waves["envelope_time"][0], windows[-1].stop * 1e-12)
    figure, axis = plt.subplots(figsize=(SIZE[0] * 1.4, SIZE[1]))
    axis.plot(times * 1e6, dbm(envelope ** 2 / (2 * LOAD)), linewidth=0.8)
    for window in windows:
        axis.axvspan(window.start * 1e-6, window.stop * 1e-6, color="grey", alpha=0.15)
        for move in window.moves:
            axis.axvline(move * 1e-6, color="tab:red", linewidth=0.4, alpha=0.6)
        axis.annotate(f"mode {window.mode}", (window.start * 1e-6, 1.0), xycoords=("data", "axes fraction"),
                      xytext=(2, -12), textcoords="offset points", fontsize="small")
    axis.set(xlabel="Time (us)", ylabel="Output power (dBm)")
    axis.grid(True, alpha=0.3)
    save(figure, "Whole run at tt, -15 dBm tone: sequencer moves (red) and settled windows (grey)", output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "hoyden_pa" / "spec")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--label", default="the last make test", help="the run, as the table names it")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    compression_plot(arguments.run, arguments.output / "compression.png")
    backoff_plot(arguments.run, arguments.output / "backoff.png", arguments.output / "backoff.md", arguments.label)
    sparams_plot(arguments.run, arguments.output / "sparams.png")
    whole_plot(arguments.run, arguments.output / "whole.png")


if __name__ == "__main__":
    main()
