# Capacitance, Q and off-switch stress of the switched banks, from banks.sp.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hoyden_measure import MeasurementError, read_wrdata  # noqa: E402

FREQ = 2.44e9
PERIOD = 1 / FREQ
STOP = 40 * PERIOD
BANKS = ("c1", "c2")
CELLS = ("xt0", "xt3", "xt6")
NETS = ("plate", "s1", "s2", "gtop", "gmid", "glow", "ptop", "pmid", "plow")

# stack levels: drain, gate, source, p-well; the deep n-well is the bank's own
LEVELS = (
    ("plate", "gtop", "s1", "ptop"),
    ("s1", "gmid", "s2", "pmid"),
    ("s2", "glow", None, "plow"),
)


def fail(message):
    print(f"banks post: {message}", file=sys.stderr)
    sys.exit(1)


def read(folder, name, names, min_points):
    try:
        return read_wrdata(os.path.join(folder, name), required=names, min_points=min_points)
    except MeasurementError as error:
        fail(str(error))


def admittance(folder, code):
    waves = read(folder, f"banks_ac{code}.txt", ["frequency", "yc1", "yc2"], 1)
    if len(waves["frequency"]) != 1 or abs(waves["frequency"][0] - FREQ) > 1:
        fail(f"banks_ac{code}.txt is not one point at 2.44 GHz")
    return {bank: complex(waves[f"y{bank}"][0]) for bank in BANKS}


def stress(folder, code):
    # signoff flattens xc1.xt0.plate to xc1.xt0_plate when the banks are extracted
    with open(os.path.join(folder, f"banks_stress{code}.txt")) as file:
        joint = "_" if f"x{BANKS[0]}.{CELLS[0]}_{NETS[0]}" in file.readline() else "."

    def probe(bank, cell, net):
        return f"v(x{bank}.{cell}{joint}{net})"

    probes = [probe(bank, cell, net) for bank in BANKS for cell in CELLS for net in NETS]
    names = ["time", "v(c1top)", "v(c2top)", "v(xc1.dnw)", "v(xc2.dnw)"] + probes
    waves = read(folder, f"banks_stress{code}.txt", names, 3)
    time = waves["time"]
    start = time[-1] - 10 * PERIOD
    if abs(time[-1] - STOP) > 1e-12 or time[0] > start + 1e-13:
        fail(f"banks_stress{code}.txt spans {time[0]:.5g} to {time[-1]:.5g} s, not the last 10 cycles to {STOP:.5g} s")
    last = time >= start - 1e-13
    if last.sum() < 100:
        fail(f"banks_stress{code}.txt has too few points in its last 10 cycles")
    volts = {name: waves[name][last] for name in names}

    worst = {}
    for bank in BANKS:
        pair_max, forward_max = None, None
        for unit, cell in enumerate(CELLS):
            if (code >> unit) & 1:
                continue
            node = {net: volts[probe(bank, cell, net)] for net in NETS}
            ground = np.zeros(last.sum())
            deep = volts[f"v(x{bank}.dnw)"]
            for drain, gate, source, well in LEVELS:
                terminals = [node[drain], node[gate], ground if source is None else node[source], node[well]]
                pairs = max(
                    np.max(np.abs(terminals[a] - terminals[b])) for a in range(4) for b in range(a + 1, 4)
                )
                junctions = max(
                    np.max(node[well] - terminals[0]),
                    np.max(node[well] - terminals[2]),
                    np.max(node[well] - deep),
                    np.max(ground - deep),
                )
                pair_max = pairs if pair_max is None else max(pair_max, pairs)
                forward_max = junctions if forward_max is None else max(forward_max, junctions)
        worst[bank] = (pair_max, forward_max)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        fail("SIGNOFF_DIR is not set to the run folder")

    omega = 2 * np.pi * FREQ
    q_min = {}
    farads = {bank: [] for bank in BANKS}
    off_pair = {bank: [] for bank in BANKS}
    off_forward = {bank: [] for bank in BANKS}
    for code in range(8):
        y = admittance(folder, code)
        for bank in BANKS:
            if y[bank].imag <= 0 or y[bank].real <= 0:
                fail(f"{bank} code {code} admittance {y[bank]} is not a lossy capacitor")
            farads[bank].append(y[bank].imag / omega)
            quality = y[bank].imag / y[bank].real
            q_min[bank] = min(q_min.get(bank, quality), quality)
        for bank, (pair, forward) in stress(folder, code).items():
            if pair is not None:
                off_pair[bank].append(pair)
                off_forward[bank].append(forward)

    for bank in BANKS:
        for code, value in enumerate(farads[bank]):
            print(f"{bank}_code{code}_pf = {value * 1e12:.4f}")
    for bank in BANKS:
        print(f"q_{bank}_min = {q_min[bank]:.2f}")
    print(f"q_min = {min(q_min.values()):.2f}")
    for bank in BANKS:
        print(f"off_switch_v_max_{bank} = {max(off_pair[bank]):.4f}")
        print(f"junction_forward_v_max_{bank} = {max(off_forward[bank]):.4f}")
    print(f"off_switch_v_max = {max(max(v) for v in off_pair.values()):.4f}")
    print(f"junction_forward_v_max = {max(max(v) for v in off_forward.values()):.4f}")


if __name__ == "__main__":
    main()
