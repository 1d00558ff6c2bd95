"""Device stress at 2:1 mismatch (25 and 100 ohm) at the three corners, into doc/stress.rst."""

import datetime
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from records import revision

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hoyden_pa.toml"
BENCH = "stress_mismatch"
RECORD = Path("doc/stress.rst")
OUT = Path("build/stress_mismatch")
CORNERS = ("tt", "ss_hot", "ff_cold")
LOADS = (25, 100)
MODES = range(1, 8)
JOBS = 2
TIMEOUT_S = 60 * 60
FIGURE = re.compile(r"^(\w+) = (\S+)$")

KINDS = {
    "cs": "CS",
    "cascode": "Cascode",
    "switch": "Source switch",
    "driver_cs": "Driver CS",
    "driver_cascode": "Driver cascode",
    "bank_off": "Off bank switch",
}


def simulate(corner, load):
    folder = OUT / f"{corner}_{load}"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"rload={load}",
               "--samples", "0", "--out", str(folder)]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return {"error": f"signoff sim ran past {TIMEOUT_S // 60} minutes", "seconds": TIMEOUT_S}
    seconds = time.monotonic() - start
    logs = sorted((ROOT / folder).glob("spec/**/post.log"))
    if len(logs) != 1:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return {"error": f"{len(logs)} post logs in {folder}: {tail[0]}", "seconds": seconds}
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    needed = [f"pin_safe_m{mode}_dbm" for mode in MODES] + ["off_switch_v_max", "junction_forward_v_max"]
    missing = [name for name in needed if name not in figures]
    if missing:
        return {"error": f"the post printed no {', '.join(missing)}", "seconds": seconds}
    cpu = sum(float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)",
                                                    logs[0].with_name("run.log").read_text()))
    return {"error": "", "seconds": seconds, "cpu": cpu, "figures": figures}


def run_all():
    jobs = [(corner, load) for load in LOADS for corner in CORNERS]

    def run(job):
        print(f"stress: {job[0]} into {job[1]} ohm", flush=True)
        result = simulate(*job)
        print(f"stress: {job[0]} into {job[1]} ohm in {result['seconds']:.0f} s: {result['error'] or 'measured'}",
              flush=True)
        return result

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))



def safe_input(figures, mode):
    value = figures[f"pin_safe_m{mode}_dbm"]
    bound = figures.get(f"pin_safe_m{mode}_bound", 0)
    if bound < 0:
        return f"under {value:.2f}"
    if bound > 0:
        return f"{value:.2f} or more"
    return f"{value:.2f}"


def mode_table(figures):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Mode", "     - Knee (dBm)", "     - Safe (dBm)"]
    lines += [f"     - {title} (V)" for title in KINDS.values()]
    lines += ["     - Junction (V)"]
    for mode in MODES:
        lines += [f"   * - {mode}", f"     - {figures[f'icp_m{mode}_dbm']:.2f}", f"     - {safe_input(figures, mode)}"]
        for kind in KINDS:
            knee = figures[f"{kind}_m{mode}_v"]
            past = figures[f"{kind}_past_m{mode}_v"]
            lines.append(f"     - {knee:.2f} / {past:.2f}")
        lines.append(f"     - {figures[f'junction_forward_m{mode}_v']:.2f}")
    return lines + [""]


def headline(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Load (ohm)",
             "     - Power stage at the knee (V)", "     - Power stage 5 dB past (V)", "     - Driver 5 dB past (V)",
             "     - Off bank switch (V)", "     - Bank junction (V)", "     - Least safe input (dBm)"]
    for corner in CORNERS:
        for load in LOADS:
            result = results[(corner, load)]
            if result["error"]:
                lines += [f"   * - {corner}", f"     - {load}"] + ["     - not measured"] * 6
                continue
            figures = result["figures"]
            least = min(MODES, key=lambda mode: figures[f"pin_safe_m{mode}_dbm"])
            lines += [f"   * - {corner}", f"     - {load}",
                      f"     - {figures['power_v_max']:.2f}", f"     - {figures['power_v_past_max']:.2f}",
                      f"     - {figures['driver_v_past_max']:.2f}", f"     - {figures['off_switch_v_max']:.2f}",
                      f"     - {figures['junction_forward_v_max']:.2f}",
                      f"     - {safe_input(figures, least)} (mode {least})"]
    return lines + [""]


def write(results, elapsed, made_at):
    today = datetime.date.today().isoformat()
    text = [
        "..",
        "   Generated by scripts/stress_record.py; remake it with make stress-mismatch.",
        "",
        "Stress at 2:1 mismatch",
        "======================",
        "",
        "A hand near the antenna moves the load away from 50 ohm. We run the stress bench into",
        "25 ohm and into 100 ohm, the two real loads of a 2:1 mismatch, in every mode at the three",
        "sign-off corners. A coarse pass guesses each mode's compression point into the same load,",
        "and the drive then rises in a staircase from 6 dB under the guess to 6.5 dB over it, with",
        "8 cycles a step and the envelope ramped over the first 3 cycles of each. Steps are 0.25 dB",
        "in mode 7 and 0.5 dB in the other modes, and every cycle of every step is read. The knee",
        "column is the input compression point read from the fundamental of those steps.",
        "",
        "A device's figure is its largest Vds, Vgd, Vgs or Vgb, on and off units alike. An off bank",
        "switch counts every pair of its four terminals, body included. The junction figure is the",
        "most forward-biased drain or source junction of any probed bank switch. Each device column",
        "gives the peak up to the compression point, then the peak up to 5 dB past it. The safe",
        "input is the highest step before the first step in which any of these devices passes",
        "1.98 V. \"Under\" means that the first step of the staircase already passed it, and",
        "\"or more\" that no step did. A device already past 1.98 V with the carrier at -35 dBm",
        "(an on source switch at ff_cold, whose gate sits at vdd) is not relieved by less drive, so",
        "it is left out of the safe input and shows only in its own column.",
        "",
        f"This record was made by ``make stress-mismatch`` at {made_at} on {today}. It took",
        f"{elapsed / 60:.0f} minutes of wall time with at most {JOBS} simulations at once. Every run is one",
        "sample with no mismatch, and the drawn core was simulated from its extraction.",
        "",
        "Summary",
        "-------",
        "",
        "The worst mode of each run.",
        "",
    ]
    text += headline(results)
    for corner in CORNERS:
        for load in LOADS:
            result = results[(corner, load)]
            heading = f"{corner}, {load} ohm"
            text += [heading, "-" * len(heading), ""]
            if result["error"]:
                text += ["The run stopped with this error::", "", f"   {result['error']}", ""]
                continue
            figures = result["figures"]
            text += mode_table(figures)
            junctions = ", ".join(f"{KINDS[kind].lower()} {figures[f'{kind}_junction_v_max']:.2f} V"
                                  for kind in ("cs", "cascode", "switch", "driver_cs", "driver_cascode"))
            text += [f"Largest reverse voltage on a drain or source junction up to 5 dB past the knee: {junctions}.",
                     f"The run took {result['cpu']:.0f} s of ngspice analysis time and {result['seconds']:.0f} s of wall time.",
                     ""]
    (ROOT / RECORD).write_text("\n".join(text))


def main():
    made_at = revision()
    start = time.monotonic()
    results = run_all()
    elapsed = time.monotonic() - start
    write(results, elapsed, made_at)
    failed = [job for job, result in results.items() if result["error"]]
    for corner, load in failed:
        print(f"stress: not measured at {corner} into {load} ohm")
    print(f"stress: wrote {RECORD} in {elapsed / 60:.1f} minutes")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
