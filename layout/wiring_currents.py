"""Currents of the drawn core's paths, read from the stress bench's waveforms, for the wiring table.

The stress bench (benches/stress.sp) runs every mode at its compression point and 5 dB past it, 40
cycles each, and saves every unit's source-switch current and the bank cells' plate voltages. This
script reads those waveforms at each corner and records, as layout/wiring_currents.json, the largest
average and RMS current of one unit and of the stage, and the largest RMS current of one bank cell
and of a bank. A bank cell's current is its MIM's: C d(v(top) - v(plate))/dt, with top the drain for
bank_c1 and rf_out for bank_c2 (the run's wrdata line names rf_out as well as the probes).

    python3 layout/wiring_currents.py "how the runs were made" CORNER=FOLDER ...
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hoyden_measure import read_wrdata  # noqa: E402

F0 = 2.44e9
TSETTLE = 2e-9
STEP_CYCLES = 40
WINDOW_CYCLES = 20
STEPS = ("knee", "past")
UNIT_WEIGHT = [2, 2, 2, 2, 1, 1, 0]
BANK_TOP = {"bank_c1": "v(xdut.drain)", "bank_c2": "v(rf_out)"}
BANK_NAME = {"bank_c1": "xc1", "bank_c2": "xc2"}


def cell_farads(bank):
    text = (ROOT / "spice" / f"{bank}.spice").read_text()
    return float(re.search(r"^\.param cell = ([\d.]+)", text, re.M)[1]) * 1e-12


def codes(mode):
    """Each bank's thermometer code in a mode, from the generated code table."""
    text = (ROOT / "build" / "bank_codes.spice").read_text() if (ROOT / "build" / "bank_codes.spice").exists() else ""
    found = {}
    for bank, key in (("bank_c1", "c1"), ("bank_c2", "c2")):
        match = re.search(rf"\b{key}_m{mode}\s*=\s*(\d+)", text)
        found[bank] = int(match[1]) if match else 7
    return found


def window(time, step):
    stop = TSETTLE + (STEPS.index(step) + 1) * STEP_CYCLES / F0
    return (time >= stop - WINDOW_CYCLES / F0) & (time < stop)


def corner(folder):
    result = {"unit_avg": 0.0, "unit_rms": 0.0, "stage_avg": 0.0, "stage_rms": 0.0, "gate_v_peak": 0.0, "where": {},
              "bank_c1": {"cell_rms": 0.0, "bank_rms": 0.0}, "bank_c2": {"cell_rms": 0.0, "bank_rms": 0.0}}
    for mode in range(1, 8):
        path = Path(folder) / f"stress-m{mode}"
        header = path.read_text().split("\n", 1)[0].split()
        waves = read_wrdata(path, required=("time",))
        switches = [name for name in header if name.startswith("@m.") and name.endswith("[id]")][-7:]
        if len(switches) != 7:
            raise SystemExit(f"{path}: seven switch currents expected, found {len(switches)}")
        time = waves["time"]
        for step in STEPS:
            inside = window(time, step)
            on = [unit for unit in range(7) if (mode >> UNIT_WEIGHT[unit]) & 1]
            stage = np.zeros(inside.sum())
            for unit in on:
                current = np.abs(waves[switches[unit]][inside]) * 1e3
                stage += current
                avg, rms = float(current.mean()), float(np.sqrt((current ** 2).mean()))
                if avg > result["unit_avg"]:
                    result["unit_avg"] = avg
                    result["where"]["unit_avg"] = f"mode {mode}, {step}, xu{unit}"
                if rms > result["unit_rms"]:
                    result["unit_rms"] = rms
                    result["where"]["unit_rms"] = f"mode {mode}, {step}, xu{unit}"
            for unit in ("xu0", "xu4", "xu6"):
                gate = waves.get(f"v(xdut.xstage.{unit}_gate)")
                if gate is not None:
                    swing = float(np.ptp(gate[inside])) / 2
                    if swing > result["gate_v_peak"]:
                        result["gate_v_peak"], result["where"]["gate_v_peak"] = swing, f"mode {mode}, {step}, {unit}"
            avg, rms = float(stage.mean()), float(np.sqrt((stage ** 2).mean()))
            if avg > result["stage_avg"]:
                result["stage_avg"], result["where"]["stage_avg"] = avg, f"mode {mode}, {step}"
            if rms > result["stage_rms"]:
                result["stage_rms"], result["where"]["stage_rms"] = rms, f"mode {mode}, {step}"
            for bank, net in BANK_TOP.items():
                if net not in waves:
                    raise SystemExit(f"{path}: {net} was not written; add it to the run's wrdata line")
                farads = cell_farads(bank)
                cells = {}
                for cell in (0, 3, 6):
                    plate = f"v(xdut.xnet.{BANK_NAME[bank]}.xt{cell}_plate)"
                    across = waves[net] - waves[plate]
                    current = farads * np.gradient(across, time) * 1e3
                    cells[cell] = float(np.sqrt((current[inside] ** 2).mean()))
                worst = max(cells.values())
                if worst > result[bank]["cell_rms"]:
                    result[bank]["cell_rms"] = worst
                    result["where"][f"{bank}_cell"] = f"mode {mode}, {step}"
                # every cell as the worst probed one: a bound on the bank's total
                total = 7 * worst
                if total > result[bank]["bank_rms"]:
                    result[bank]["bank_rms"] = total
    return {key: (round(value, 3) if isinstance(value, float) else value) for key, value in result.items()}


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
