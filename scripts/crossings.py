"""Each block's shortest bench at the crossings of the corners, held to the rows, into doc/crossings.rst."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/crossings.toml")
LIMIT_FILES = [Path("signoff/hoyden_pa.limits.toml"), Path("signoff/hoyden_pa.toml")]
RECORD = Path("doc/crossings.rst")

BENCHES = {
    "bias_startup": "bias",
    "sparams": "driver and power stage, small signal",
    "banks": "capacitor banks",
    "compression_m7": "power stage, large signal, mode 7",
    "compression_m1": "power stage, large signal, mode 1",
}

# The banks bench measures the off-switch stress of the banks alone, which the
# switch_stress row reads from the stress bench, so it is held to that row's limit.
BORROWED = {"banks.off_switch_v_max": "stress.off_switch_v_max"}

JOBS = 2
TIMEOUT_S = 45 * 60
NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf|none)"
FIGURE = re.compile(rf"(\w+)=({NUMBER})$")


def rows():
    found = {}
    for path in LIMIT_FILES:
        with open(ROOT / path, "rb") as file:
            data = tomllib.load(file)
        for row in data.get("spec", []):
            if "samples" in row or "corners" in row:
                continue
            found.setdefault(row["figure"], []).append(row)
    return found


def schematic_copy(cells, folder):
    """Copy the configuration with these cells' layout and extracted keys dropped."""
    kept = []
    in_cell = False
    name = None
    for line in (ROOT / CONFIG).read_text().splitlines():
        if line.startswith("["):
            in_cell = line.strip() == "[[cell]]"
            name = None
        elif in_cell and re.match(r"name\s*=", line):
            name = line.split("=", 1)[1].strip().strip('"')
        elif in_cell and name in cells and re.match(r"(layout|extracted)\s*=", line):
            continue
        kept.append(line)

    copy = folder / CONFIG.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(kept) + "\n")

    with open(copy, "rb") as file:
        entries = {entry["name"]: entry for entry in tomllib.load(file).get("cell", [])}
    for cell in cells:
        if cell not in entries or {"layout", "extracted"} & entries[cell].keys():
            sys.exit(f"crossings: could not drop the layout of {cell} from {CONFIG}")
    return copy.relative_to(ROOT)


def simulate(config, bench, corner):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return {"error": f"signoff sim ran past {TIMEOUT_S // 60} minutes", "seconds": TIMEOUT_S}
    seconds = time.monotonic() - start
    return read(done.stdout + done.stderr, done.returncode, bench, corner) | {"seconds": seconds}


def read(output, returncode, bench, corner):
    prefix = f"{bench} {corner}: "
    figures = {}
    errors = []
    for line in output.splitlines():
        if not line.startswith(prefix):
            continue
        text = line[len(prefix):]
        more = re.search(r" and (\d+) more$", text)
        items = text[:more.start() if more else None].split(", ")
        parsed = [FIGURE.match(item) for item in items]
        if not all(parsed):
            errors.append(text)
            continue
        figures.update({match[1]: number(match[2]) for match in parsed})
        if more:
            rest = logged(bench, corner, figures)
            if len(rest) != int(more[1]):
                errors.append(f"signoff sim left {more[1]} figures out and its logs hold {len(rest)} others")
            figures.update(rest)
    if returncode != 0 and not errors:
        errors.append(f"signoff sim exited with {returncode}: "
                      + (output.strip().splitlines() or ["no output"])[-1])
    if not figures and not errors:
        errors.append("signoff sim printed no figures")
    return {"figures": figures, "error": "; ".join(errors)}


# signoff sim prints at most 30 figures of a run, so the rest are read from the
# run's own logs, which are read before the bench runs again.
def logged(bench, corner, known):
    folder = ROOT / "build/signoff" / f"{CONFIG.stem}.sim.{bench}" / "spec" / bench / corner
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
            if match and match[1] not in known:
                found[match[1]] = number(match[2])
    return found


def run_all(config, names):
    longest = ["compression_m7", "compression_m1", "sparams", "banks", "bias_startup"]
    jobs = [(bench, corner) for bench in longest for corner in names]
    results = {}
    busy = set()
    lock = threading.Condition()

    # Two runs of one bench share its run folder, so a bench never runs at two corners at once.
    def worker():
        while True:
            with lock:
                while True:
                    ready = [job for job in jobs if job[0] not in busy]
                    if ready or not jobs:
                        break
                    lock.wait()
                if not jobs:
                    return
                job = ready[0]
                jobs.remove(job)
                busy.add(job[0])
            print(f"crossings: {job[0]} at {job[1]}", flush=True)
            result = simulate(config, *job)
            with lock:
                results[job] = result
                busy.discard(job[0])
                lock.notify_all()
            state = result["error"] or "measured"
            print(f"crossings: {job[0]} at {job[1]} in {result['seconds']:.0f} s: {state}", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(JOBS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def number(text):
    return math.nan if text == "none" else float(text)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


# As in signoff, a lone max of zero or more is not met by a negative figure.
def judge(value, row):
    if "min" not in row and row.get("max", -1) >= 0 and value < 0:
        return False
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def table(bench, names, results, limits):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Row", "     - Limit"]
    lines += [f"     - {name}" for name in names]

    figures = [name for name in limits if name.startswith(f"{bench}.")]
    figures += [name for name in BORROWED if name.startswith(f"{bench}.")]
    missed = []
    for figure in figures:
        for row in limits[BORROWED.get(figure, figure)]:
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {figure.split('.', 1)[1]}", f"     - {label}", f"     - {limit_text(row)}"]
            for name in names:
                result = results[(bench, name)]
                value = result["figures"].get(figure.split(".", 1)[1])
                if value is None:
                    lines.append("     - not measured")
                    if not result["error"]:
                        result["error"] = f"the bench printed no {figure.split('.', 1)[1]}"
                    continue
                if math.isnan(value):
                    lines.append("     - not a number")
                    missed.append((name, row["name"], value))
                    continue
                verdict = "met" if judge(value, row) else "missed"
                if verdict == "missed":
                    missed.append((name, row["name"], value))
                lines.append(f"     - {value:.4g} {verdict}")
    return lines, missed


def write(names, corner_rows, results, limits, command, schematic, elapsed):
    today = datetime.date.today().isoformat()
    text = [
        "..",
        "   Generated by scripts/crossings.py; remake it with make crossings.",
        "",
        "Crossings",
        "=========",
        "",
        "The three sign-off corners keep process, supply, temperature and the passives moving",
        "together. The specification's ranges allow them to cross as well, so each block's",
        "shortest bench was run once at the four crossings below, outside CI, and each figure that",
        "a row of signoff/hoyden_pa.toml or its locked limits bounds is held to that row. Rows that",
        "the specification sets at tt alone and the mismatch rows are left out. The banks bench's",
        "off-switch stress is held to the limit of switch_stress, which CI reads from the stress bench.",
        "",
        f"This record was made by ``{command}`` on {today}. It took {elapsed / 60:.0f} minutes",
        f"of wall time with at most {JOBS} simulations at once. Every run is one sample with no",
        "mismatch.",
        "",
    ]
    if schematic:
        text += [
            f"The {', '.join(schematic)} cell was simulated from its schematic, because signoff found that",
            "its extraction in build/extracted/ did not match the schematic when these runs were made",
            "(the body ties of the cascode devices differ). The banks are extracted.",
            "",
        ]
    else:
        text += ["The drawn core (power stage and both banks) was simulated from build/extracted/.", ""]

    text += [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Process",
             "     - Supply (V)", "     - Temperature (C)", "     - Resistors and capacitors"]
    for corner in corner_rows:
        text += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']:g}",
                 f"     - {corner['temp']:g}", f"     - {corner.get('res', 'typical')}"]
    text.append("")

    summary = []
    for bench, title in BENCHES.items():
        heading = f"{bench} ({title})"
        text += [heading, "-" * len(heading), ""]
        lines, missed = table(bench, names, results, limits)
        text += lines + [""]
        summary += [(bench, *miss) for miss in missed]
        errors = [(name, results[(bench, name)]["error"]) for name in names if results[(bench, name)]["error"]]
        for name, error in errors:
            text += [f"At {name} the bench stopped with this error::", "", f"   {error}", ""]
        seconds = ", ".join(f"{name} {results[(bench, name)]['seconds']:.0f} s" for name in names)
        text += [f"Wall time of each run: {seconds}.", ""]

    (ROOT / RECORD).write_text("\n".join(text))
    return summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="", metavar="CELL,CELL",
                        help="simulate these drawn cells from their schematic")
    arguments = parser.parse_args()
    arguments.schematic = [cell for cell in arguments.schematic.split(",") if cell]

    config = CONFIG
    if arguments.schematic:
        config = schematic_copy(arguments.schematic, ROOT / "build/crossings")
    with open(ROOT / config, "rb") as file:
        corner_rows = tomllib.load(file)["corner"]
    names = [corner["name"] for corner in corner_rows]
    limits = rows()
    for figure in BORROWED.values():
        if figure not in limits:
            sys.exit(f"crossings: no row reads {figure}")

    command = "make crossings"
    if arguments.schematic:
        command += f" CROSSINGS_SCHEMATIC={','.join(arguments.schematic)}"
    start = time.monotonic()
    results = run_all(config, names)
    elapsed = time.monotonic() - start
    summary = write(names, corner_rows, results, limits, command, arguments.schematic, elapsed)

    for bench, corner, row, value in summary:
        print(f"crossings: {row} missed at {corner} ({bench}: {value:.4g})")
    unmeasured = [job for job, result in results.items() if result["error"]]
    for bench, corner in unmeasured:
        print(f"crossings: {bench} not measured at {corner}")
    print(f"crossings: wrote {RECORD} in {elapsed / 60:.1f} minutes")
    if unmeasured:
        sys.exit(1)


if __name__ == "__main__":
    main()
