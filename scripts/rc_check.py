"""The drawn cells' own rows with and without the wires' resistance, at tt and ss_hot.

Each bench runs on two copies of the core configuration: one in which every cell takes signoff's own
Magic extraction with R and C (parasitics = "rc" and no extracted = key), and one in which every cell
takes the capacitance-only netlist that the models configuration simulates (build/extracted). The
figures go to layout/rc_figures.json, from which the layout script fills the resistance section of
doc/wiring.rst.

    python3 scripts/rc_check.py [BENCH ...]      (make rc runs all three)
"""

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "signoff" / "hoyden_pa_core.toml"
BENCHES = {"stage_gm": ("gm_ms", "mS", "at least 90 mS"), "bank_q_c1": ("q_min", "", "at least 20"),
           "bank_q_c2": ("q_min", "", "at least 20")}
CORNERS = ("tt", "ss_hot")


def configurations():
    """Two copies of the core configuration in build/rc: every cell from signoff's R+C extraction, and
    every cell from the capacitance-only netlist."""
    text = CORE.read_text()
    library = 'extracted = "build/extracted/{cell}.spice"\n'
    stage = 'extracted = ""\nparasitics = "rc"\n'
    if library not in text or stage not in text:
        raise SystemExit(f"{CORE}: the extracted and parasitics lines are not where this script expects them")
    folder = ROOT / "build" / "rc"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for tag, body in (("rc", text.replace(library, 'parasitics = "rc"\n')), ("c", text.replace(stage, ""))):
        paths[tag] = folder / f"hoyden_pa_core_{tag}.toml"
        paths[tag].write_text(body)
    return paths


def without_contacts(out, bench, corner, figure):
    """The R+C deck again with every resistor above 20 ohm at a transistor terminal scaled by 1e-3.

    Magic's R+C extraction puts tens to hundreds of ohm between each source or drain strip and its
    metal, where the strip's own mcon and licon come to a few ohm. This run shows what the drawn
    wiring costs without that, and it drops the fingers' poly resistance as well."""
    folder = out / "spec" / bench / corner
    lines = (folder / "cells.spice").read_text().splitlines()
    terminals = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and any("fet_01v8" in word for word in words):
            terminals.update(words[1:5])
    scaled = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr" and len(words) >= 4 and terminals & {words[1], words[2]}:
            try:
                if float(words[3]) > 20:
                    words[3] = f"{float(words[3]) * 1e-3:.6g}"
                    line = " ".join(words)
            except ValueError:
                pass
        scaled.append(line)
    (folder / "cells_contacts.spice").write_text("\n".join(scaled) + "\n")
    deck = re.sub(r"(?m)^\.include cells\.spice$", ".include cells_contacts.spice", (folder / "run.sp").read_text())
    (folder / "contacts.sp").write_text(deck)
    (folder / ".spiceinit").write_text((out / "spice" / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "contacts.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(rf"^{figure} = ([-\d.eE+]+)", result.stdout, re.M)
    if not found:
        raise SystemExit(f"{folder}/contacts.sp: no {figure}")
    return float(found[1])


def run(config, bench, corner, tag):
    out = ROOT / "build" / "signoff" / f"rc_{tag}_{bench}_{corner}"
    start = time.time()
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                             "--samples", "0", "--out", str(out.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    minutes = (time.time() - start) / 60
    figure = BENCHES[bench][0]
    found = re.search(rf"\b{figure}=([-\d.eE+]+)", result.stdout)
    if not found:
        raise SystemExit(f"{bench} {corner} ({tag}): no {figure} in\n{result.stdout}\n{result.stderr}")
    netlist = out / "spec" / bench / corner / "cells.spice"
    resistors = sum(1 for line in netlist.read_text().splitlines() if line[:1] in "Rr") if netlist.exists() else 0
    contacts = without_contacts(out, bench, corner, figure) if tag == "rc" and bench == "stage_gm" else None
    return float(found[1]), minutes, resistors, contacts


def main(benches):
    paths = configurations()
    jobs = [(bench, corner, tag, paths[tag]) for bench in benches for corner in CORNERS for tag in ("c", "rc")]
    # two simulations at a time on the shared machine
    with ThreadPoolExecutor(max_workers=int(os.environ.get("RC_JOBS", "2"))) as pool:
        results = list(pool.map(lambda job: run(job[3], *job[:3]), jobs))
    found = {job[:3]: result for job, result in zip(jobs, results)}
    record_path = ROOT / "layout" / "rc_figures.json"
    record = json.loads(record_path.read_text()) if record_path.exists() else {"figures": []}
    kept = [entry for entry in record["figures"] if entry["bench"] not in benches]
    stamp = time.strftime("%Y-%m-%d")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "layout", "spice"], cwd=ROOT, capture_output=True, text=True).stdout
    note = f"make rc on {stamp}, layout of commit {commit}{' with local changes' if dirty.strip() else ''}"
    for bench in benches:
        figure, unit, row = BENCHES[bench]
        for corner in CORNERS:
            c = found[(bench, corner, "c")][0]
            rc, minutes, resistors, contacts = found[(bench, corner, "rc")]
            kept.append({"bench": bench, "figure": f"{bench}.{figure}", "corner": corner,
                         "c": f"{c:.4g} {unit}".strip(), "rc": f"{rc:.4g} {unit}".strip(),
                         "row": row, "minutes": round(minutes, 1), "resistors": resistors, "run": note,
                         "rc_no_contacts": f"{contacts:.4g} {unit}".strip() if contacts is not None else ""})
    order = list(BENCHES)
    kept.sort(key=lambda entry: (order.index(entry["bench"]), CORNERS.index(entry["corner"])))
    record["figures"] = kept
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    for entry in kept:
        print(f"{entry['figure']} {entry['corner']}: C only {entry['c']}, R+C {entry['rc']} "
              f"({entry['resistors']} resistors, {entry['minutes']} min), R+C without the contact resistors "
              f"{entry.get('rc_no_contacts') or '-'}")


if __name__ == "__main__":
    main(sys.argv[1:] or list(BENCHES))
