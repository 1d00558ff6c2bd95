# Settling of the switched banks after a code change, from bank_settle.sp.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hoyden_measure import MeasurementError, read_wrdata  # noqa: E402

FREQ = 2.44e9
PERIOD = 1 / FREQ
EDGE = 5e-9
STOP = 100e-9
WINDOW = 2
TOLERANCE = 0.01
CASES = ("c1on", "c1off", "c2on", "c2off")
OPPOSITE = {"c1on": "c1off", "c1off": "c1on", "c2on": "c2off", "c2off": "c2on"}


def fail(message):
    print(f"bank_settle post: {message}", file=sys.stderr)
    sys.exit(1)


def read_waves(folder):
    path = os.path.join(folder, "bank_settle.txt")
    names = ["time"] + [f"v({case}top)" for case in CASES]
    try:
        waves = read_wrdata(path, required=names, min_points=1000)
    except MeasurementError as error:
        fail(str(error))
    time = waves["time"]
    step = np.diff(time)
    if abs(time[-1] - STOP) > 1e-12 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        fail(f"{path} is not a uniform record to {STOP:.3g} s")
    return time, {case: waves[f"v({case}top)"] for case in CASES}


def fundamentals(time, wave):
    """Complex amplitude at FREQ over windows of WINDOW cycles, one cycle apart."""
    per_cycle = int(round(PERIOD / (time[1] - time[0])))
    span = per_cycle * WINDOW
    starts = np.arange(0, len(time) - span + 1, per_cycle)
    rotor = np.exp(-2j * np.pi * FREQ * time) * wave
    sums = np.concatenate(([0], np.cumsum(rotor)))
    values = 2 * (sums[starts + span] - sums[starts]) / span
    ends = time[starts + span - 1]
    return ends, values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        fail("SIGNOFF_DIR is not set to the run folder")
    time, waves = read_waves(folder)

    ends, values, steady = {}, {}, {}
    for case in CASES:
        ends[case], values[case] = fundamentals(time, waves[case])
        # the tone starts at 0 s; the first nanosecond is its own transient
        before = (ends[case] > 1e-9 + WINDOW * PERIOD) & (ends[case] <= EDGE)
        if before.sum() < 4:
            fail(f"{case} has too few windows before the edge")
        level = values[case][before]
        steady[case] = level.mean()
        if np.max(np.abs(level / steady[case] - 1)) > 0.1 * TOLERANCE:
            fail(f"{case} is not steady before the edge")

    worst = 0.0
    for case in CASES:
        final = steady[OPPOSITE[case]]
        error = np.abs(values[case] / final - 1)
        after = ends[case] > EDGE
        outside = np.where(after & (error > TOLERANCE))[0]
        if not np.any(after & (error > TOLERANCE)):
            fail(f"{case} never leaves its starting value, so the edge did not reach the bank")
        settle = (ends[case][outside[-1]] - EDGE) * 1e9
        if outside[-1] == len(error) - 1:
            settle = (STOP - EDGE) * 1e9
        worst = max(worst, settle)
        bank, sense = case[:2], case[2:]
        print(f"settle_{bank}_{sense}_ns = {settle:.2f}")
        print(f"settle_{bank}_{sense}_residual_pct = {100 * error[-1]:.3f}")
    print(f"settle_ns_max = {worst:.2f}")


if __name__ == "__main__":
    main()
