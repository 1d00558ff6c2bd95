"""Currents of the drawn core's paths, read from the stress bench's waveforms, for the wiring table.

The stress bench (benches/stress.sp) runs a drive staircase in every mode from 3 dB under its
compression point to 6.5 dB past it, 8 cycles a step, and saves every unit's source-switch current
and the bank cells' plate voltages. This script reads those waveforms at each corner and records,
as layout/wiring_currents.json, the largest average and RMS current over any step of one unit and
of the stage, and the largest RMS current of one bank cell and of a bank. A bank cell's current is
its MIM's: C d(v(top) - v(plate))/dt, with top the drain for bank_c1 and rf_out for bank_c2.

    python3 layout/wiring_currents.py "how the runs were made" CORNER=FOLDER ...
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "post")]
from hoyden_measure import read_wrdata  # noqa: E402
from hoyden_measure.stress import step_edges  # noqa: E402
from stress import UNITS, UNIT_WEIGHT, switch_current  # noqa: E402

F0 = 2.44e9
TSETTLE = 2e-9
STEP_CYCLES = 8
BANK_TOP = {"bank_c1": "v(xdut.drain)", "bank_c2": "v(rf_out)"}
BANK_NAME = {"bank_c1": "xc1", "bank_c2": "xc2"}
PROBED_CELLS = (0, 3, 6)


def cell_farads(bank):
    text = (ROOT / "spice" / f"{bank}.spice").read_text()
    return float(re.search(r"^\.param cell = ([\d.]+)", text, re.M)[1]) * 1e-12


def step_bounds(time):
    """Start and stop of every whole step of the staircase."""
    count = int((time[-1] - TSETTLE) * F0 / STEP_CYCLES + 1e-6)
    edges = step_edges(TSETTLE, F0, STEP_CYCLES, count)
    return list(zip(edges[:-1], edges[1:]))


def mean_and_rms(time, values, start, stop):
    """Time-weighted mean and RMS over [start, stop], on the run's own uneven time points."""
    grid = np.linspace(start, stop, STEP_CYCLES * 96 + 1)
    sampled = np.interp(grid, time, values)
    return float(sampled.mean()), float(np.sqrt((sampled ** 2).mean()))


def corner(folder):
    result = {"unit_avg": 0.0, "unit_rms": 0.0, "stage_avg": 0.0, "stage_rms": 0.0, "gate_v_peak": 0.0, "where": {},
              "bank_c1": {"cell_rms": 0.0, "bank_rms": 0.0}, "bank_c2": {"cell_rms": 0.0, "bank_rms": 0.0}}

    def keep(key, value, where, scope=result, label=None):
        if value > scope[key]:
            scope[key] = value
            result["where"][label or key] = where

    for mode in range(1, 8):
        path = Path(folder) / f"stress-m{mode}"
        switches = {unit: switch_current(unit) for unit in UNITS}
        gates = [f"v(xdut.xstage.{unit}_gate)" for unit in UNITS]
        plates = [f"v(xdut.xnet.{BANK_NAME[bank]}.xt{cell}_plate)" for bank in BANK_NAME for cell in PROBED_CELLS]
        waves = read_wrdata(path, required=["time", "v(xdut.drain)", *switches.values(), *gates, *plates])
        tone = read_wrdata(Path(folder) / f"stress-tone-m{mode}", required=["time", "v(rf_out)"])
        time = waves["time"]
        tops = {"v(xdut.drain)": waves["v(xdut.drain)"], "v(rf_out)": np.interp(time, tone["time"], tone["v(rf_out)"])}
        on = [unit for unit in UNITS if (mode >> UNIT_WEIGHT[unit]) & 1]
        cell_currents = {}
        for bank, top in BANK_TOP.items():
            for cell in PROBED_CELLS:
                across = tops[top] - waves[f"v(xdut.xnet.{BANK_NAME[bank]}.xt{cell}_plate)"]
                cell_currents[bank, cell] = cell_farads(bank) * np.gradient(across, time) * 1e3

        for number, (start, stop) in enumerate(step_bounds(time)):
            where = f"mode {mode}, step {number}"
            stage = np.zeros_like(time)
            for unit in on:
                current = np.abs(waves[switches[unit]]) * 1e3
                stage += current
                average, rms = mean_and_rms(time, current, start, stop)
                keep("unit_avg", average, f"{where}, {unit}")
                keep("unit_rms", rms, f"{where}, {unit}")
            average, rms = mean_and_rms(time, stage, start, stop)
            keep("stage_avg", average, where)
            keep("stage_rms", rms, where)
            inside = (time >= start) & (time <= stop)
            for gate in gates:
                keep("gate_v_peak", float(np.ptp(waves[gate][inside])) / 2, f"{where}, {gate}")
            for bank in BANK_TOP:
                worst = max(mean_and_rms(time, cell_currents[bank, cell], start, stop)[1] for cell in PROBED_CELLS)
                keep("cell_rms", worst, where, result[bank], f"{bank}_cell")
                # every cell as the worst probed one: a bound on the bank's total
                keep("bank_rms", 7 * worst, where, result[bank], f"{bank}_bank")
    rounded = {key: (round(value, 3) if isinstance(value, float) else value) for key, value in result.items()}
    for bank in BANK_TOP:
        rounded[bank] = {key: round(value, 3) for key, value in result[bank].items()}
    return rounded


def main(note, pairs):
    corners = {}
    for pair in pairs:
        name, folder = pair.split("=", 1)
        corners[name] = corner(folder)
    worst = {
        "unit_avg": max(c["unit_avg"] for c in corners.values()),
        "unit_rms": max(c["unit_rms"] for c in corners.values()),
        "stage_avg": max(c["stage_avg"] for c in corners.values()),
        "stage_rms": max(c["stage_rms"] for c in corners.values()),
    }
    gate = max(c["gate_v_peak"] for c in corners.values())
    for bank in BANK_TOP:
        worst[f"{bank}_cell_rms"] = max(c[bank]["cell_rms"] for c in corners.values())
        worst[f"{bank}_bank_rms"] = max(c[bank]["bank_rms"] for c in corners.values())
    record = {"run": note, "gate_v_peak": round(gate, 3), "corners": corners,
              "worst": {k: round(v, 3) for k, v in worst.items()}}
    out = ROOT / "layout" / "wiring_currents.json"
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(json.dumps(record["worst"], indent=1))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
