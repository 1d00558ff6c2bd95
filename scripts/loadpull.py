"""Load-pull of the two bank codes in every mode: PAE at the 1 dB compression point at rf_out.

Runs as a signoff command bench (signoff sim signoff/hoyden_pa.toml loadpull --corner tt), so the
models, corner and leaf cells are signoff's own. A full compression sweep of all 448 cases would
take about 11 CPU-hours, so we scan in two passes. The scan runs every (mode, c1, c2) at one drive
near the mode's expected compression point for 50 cycles and ranks the codes by PAE over the
last 20. The final pass runs
a 13-step staircase (knee points 1.5 dB apart, wider than the benches' sweep because the knee
moves with the code) on the best FINALISTS codes of each mode and keeps the best PAE at OCP1dB.
Every step is 30 cycles long and measured over its last 20 cycles.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoyden_measure import (read_wrdata, staircase_powers, compression_point, tone_phasor,  # noqa: E402
                            window_mean, MeasurementError)

F0 = 2.44e9
CYCLES = 30
TSETTLE = 2e-9
STEPS = 13
SPACING = 1.5
FINALISTS = 4
SCAN_OFFSET = 6
SCAN_CYCLES = 50
# Drive reference of each mode in dBm of available power. These are the first knee points that
# the compression benches used before the table existed, and doc/loadpull.rst was made with them;
# the benches have since moved their own sweeps to the knees that the table gives.
KNEES = {1: -3, 2: -4, 3: -5, 4: -6.5, 5: -7.5, 6: -9, 7: -10}

DECK = """hoyden-pa load-pull, mode {mode}, c1 {c1}, c2 {c2}
.include {header}
.include {netlist}
.include {root}/spice/inductor.spice
.include {root}/spice/power_stage.spice
.include {root}/spice/pi_network.spice
.include {root}/spice/hoyden_pa.spice
.include {root}/benches/include/drive_levels.spice
.param weight={mode} capmode={mode} biason=1
.param c1_m1={c1} c1_m2={c1} c1_m3={c1} c1_m4={c1} c1_m5={c1} c1_m6={c1} c1_m7={c1}
.param c2_m1={c2} c2_m2={c2} c2_m3={c2} c2_m4={c2} c2_m5={c2} c2_m6={c2} c2_m7={c2}
.include {root}/benches/include/state.spice
.include {root}/benches/include/dut.spice
.options method=gear num_threads=1
.param f0={f0} tstep={tstep} tsettle={tsettle} pfirst={pfirst} spacing={spacing}
{source}
rsource emf rf_in 50
rload rf_out 0 50
.control
save v(emf) v(rf_out) i(vdd)
tran 2p {tstop} 0 4p
linearize v(emf) v(rf_out) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata waves v(emf) v(rf_out) i(vdd)
.endc
.end
"""


def first_knee(mode):
    return KNEES[mode]


STAIRCASE = ("bemf emf 0 v = (time > tsettle) * sqrt(0.4*pow(10, (floor((time - tsettle)/tstep) < 1 ? "
             "pfirst - 20 : pfirst + spacing*(floor((time - tsettle)/tstep) - 1))/10)) * sin(2*pi*f0*(time - tsettle))")
TONE = "bemf emf 0 v = (time > tsettle) * sqrt(0.4*pow(10, pfirst/10)) * sin(2*pi*f0*(time - tsettle))"


def simulate(folder, header, netlist, mode, c1, c2, source, level, steps, cycles):
    folder.mkdir(parents=True, exist_ok=True)
    tstep = cycles / F0
    deck = DECK.format(mode=mode, c1=c1, c2=c2, header=header, netlist=netlist, root=ROOT,
                       f0=F0, tstep=tstep, tsettle=TSETTLE, pfirst=level, spacing=SPACING,
                       source=source, tstop=TSETTLE + steps * tstep + 0.2e-9)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} in {folder}")
    return read_wrdata(folder / "waves", required=("time", "v(emf)", "v(rf_out)", "i(vdd)"))


def scan_case(work, header, netlist, vdd, mode, c1, c2):
    """PAE in percent at one drive near the expected compression point."""
    try:
        waves = simulate(work / f"scan_m{mode}_c1_{c1}_c2_{c2}", header, netlist, mode, c1, c2,
                         TONE, first_knee(mode) + SCAN_OFFSET, 1, SCAN_CYCLES)
        t = waves["time"]
        stop = TSETTLE + SCAN_CYCLES / F0
        start = stop - 20 / F0
        current = -waves["i(vdd)"]
        early = window_mean(t, current, F0, start, start + 10 / F0)
        late = window_mean(t, current, F0, start + 10 / F0, stop)
        if abs(early - late) > 0.01 * abs(late):
            raise MeasurementError("the scan tone has not settled")
        pavs = abs(tone_phasor(t, waves["v(emf)"], F0, start, stop)) ** 2 / 400
        pout = abs(tone_phasor(t, waves["v(rf_out)"], F0, start, stop)) ** 2 / 100
        pdc = vdd * window_mean(t, current, F0, start, stop)
        return mode, c1, c2, 100 * (pout - pavs) / pdc, ""
    except MeasurementError as error:
        return mode, c1, c2, None, str(error)


def sweep_case(work, header, netlist, vdd, mode, c1, c2):
    try:
        waves = simulate(work / f"sweep_m{mode}_c1_{c1}_c2_{c2}", header, netlist, mode, c1, c2,
                         STAIRCASE, first_knee(mode) - 5, STEPS, CYCLES)
        powers = staircase_powers(waves["time"], waves["v(emf)"], waves["v(rf_out)"], waves["i(vdd)"],
                                  vdd, steps=STEPS, cycles=CYCLES, t_start=TSETTLE)
        return mode, c1, c2, compression_point(powers.pavs, powers.pout, powers.pdc), ""
    except MeasurementError as error:
        return mode, c1, c2, None, str(error)


def finalists(scans):
    chosen = {}
    for mode in sorted({scan[0] for scan in scans}):
        ranked = sorted((scan for scan in scans if scan[0] == mode and scan[3] is not None),
                        key=lambda scan: scan[3], reverse=True)
        chosen[mode] = [(scan[1], scan[2]) for scan in ranked[:FINALISTS]]
    return chosen


def write_table(path, scans, sweeps, corner):
    best = {}
    for mode, c1, c2, point, _ in sweeps:
        if point is not None and (mode not in best or point.pae_pct > best[mode][2].pae_pct):
            best[mode] = (c1, c2, point)
    lines = [
        "Load-pull table",
        "===============",
        "",
        f"Generated by scripts/loadpull.py (make loadpull) at the {corner} corner, from the schematic.",
        "",
        f"Every mode was first run with each of the 64 bank codes at one drive, {SCAN_OFFSET} dB above",
        "the first knee point of its compression sweep, and the codes were ranked by PAE there. The",
        f"best {FINALISTS} codes of each mode then ran a full 13-step compression sweep, and the table",
        "keeps the code with the best PAE at the 1 dB compression point at rf_out, so the loss of the",
        "output network is counted.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - c1",
        "     - c2",
        "     - OCP1dB (dBm)",
        "     - PAE (%)",
        "     - Small-signal gain (dB)",
    ]
    for mode in sorted(best):
        c1, c2, point = best[mode]
        lines += [f"   * - {mode}", f"     - {c1}", f"     - {c2}", f"     - {point.ocp1db_dbm:.2f}",
                  f"     - {point.pae_pct:.1f}", f"     - {point.small_signal_gain_db:.2f}"]
    lines += ["", "Compression sweeps (mode, c1, c2, OCP1dB in dBm, PAE in %, small-signal gain in dB):",
              "", "::", ""]
    for mode, c1, c2, point, reason in sweeps:
        text = (f"{point.ocp1db_dbm:.2f} {point.pae_pct:.1f} {point.small_signal_gain_db:.2f}"
                if point is not None else f"none: {reason}")
        lines.append(f"   {mode} {c1} {c2} {text}")
    lines += ["", "Scan (mode, c1, c2, PAE in % at the scan drive):", "", "::", ""]
    for mode, c1, c2, pae, reason in scans:
        lines.append(f"   {mode} {c1} {c2} " + (f"{pae:.1f}" if pae is not None else f"none: {reason}"))
    Path(path).write_text("\n".join(lines) + "\n")
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--modes", default="1234567")
    parser.add_argument("--output", default=str(ROOT / "doc" / "loadpull.rst"))
    options = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"loadpull runs under signoff: {missing} is not set")

    cases = [(int(mode), c1, c2) for mode in options.modes for c1 in range(8) for c2 in range(8)]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        scans = list(pool.map(lambda case: scan_case(work, header, netlist, vdd, *case), cases))
        chosen = finalists(scans)
        finals = [(mode, c1, c2) for mode, codes in chosen.items() for c1, c2 in codes]
        sweeps = list(pool.map(lambda case: sweep_case(work, header, netlist, vdd, *case), finals))
    best = write_table(options.output, scans, sweeps, corner)
    for mode, (c1, c2, point) in sorted(best.items()):
        print(f"best_c1_m{mode} = {c1}")
        print(f"best_c2_m{mode} = {c2}")
        print(f"best_pae_m{mode}_pct = {point.pae_pct:.3f}")
        print(f"best_ocp1db_m{mode}_dbm = {point.ocp1db_dbm:.3f}")
    if len(best) != len(options.modes):
        sys.exit("some mode has no code with a compression point")


main()
