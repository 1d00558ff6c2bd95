"""Extracts the drawn core with Magic into netlists light enough for the RF benches."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"bank_c1": "spice/bank_c1.spice", "bank_c2": "spice/bank_c2.spice", "power_stage": "spice/power_stage.spice"}
SIZES = ("ad", "as", "pd", "ps")

MAGIC = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell}" }}
load {cell}
select top cell
expand
port makeall
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {cell}.flat.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


def schematic_ports(path, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", (ROOT / path).read_text())
    if not found:
        raise SystemExit(f"{path}: no .subckt {cell}")
    return found[1].split()


def run_magic(gds, cell, folder):
    script = folder / f"{cell}.tcl"
    script.write_text(MAGIC.format(gds=gds.resolve(), cell=cell))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{cell}.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell}.flat.spice"
    if "EXTRACTION DONE" not in result.stdout or not netlist.exists():
        raise SystemExit(f"Magic failed on {gds}; see {folder / cell}.log")
    return netlist.read_text()


def node(name):
    return re.sub(r"[^\w\[\]]", "_", name).strip("_") or name


def merged(text, cell, ports):
    """One line for each group of fingers that share every terminal, with m and mult both set to the count,
    so that the kit's mismatch scales with the whole width as it does for the schematic's m=4 mult=4."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if not header or header[1] != cell:
        raise SystemExit(f"Magic wrote no .subckt {cell}")
    missing = [port for port in ports if port not in header[2:]]
    if missing:
        raise SystemExit(f"{cell}: Magic found no port {' '.join(missing)}; each needs a label on metal")

    groups, order, others = defaultdict(list), [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*." or words[0].lower().startswith(".end"):
            continue
        model = next((word for word in words[1:] if "sky130_fd_pr__" in word), None)
        if words[0][0] in "Xx" and model and "fet" in model:
            at = words.index(model)
            drain, gate, source, body = map(node, words[1:at])
            values = dict(word.split("=", 1) for word in words[at + 1:])
            if "m" in {key.lower() for key in values}:
                raise SystemExit(f"{cell}: Magic wrote a multiplier in '{line[:80]}'")
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
            rest = tuple(sorted((key, value) for key, value in values.items() if key not in SIZES))
            key = (model, drain, gate, source, body, rest)
            if key not in groups:
                order.append(key)
            groups[key].append(values)
        elif words[0][0] in "XxCcRr":
            others.append(words)
        else:
            raise SystemExit(f"{cell}: unread line '{line[:80]}'")

    out = [f"* {cell}, extracted by Magic from its GDS with parallel fingers merged",
           f".subckt {cell} {' '.join(ports)}"]
    for n, key in enumerate(order):
        model, drain, gate, source, body, rest = key
        fingers = groups[key]
        count = len(fingers)
        sizes = " ".join(f"{name}={sum(scaled(each[name]) for each in fingers) / count:.6g}" for name in SIZES)
        extra = " ".join(f"{name}={value}" for name, value in rest)
        out.append(f"X{n} {drain} {gate} {source} {body} {model} {sizes} {extra} mult={count} m={count}")
    for n, words in enumerate(others):
        letter = words[0][0].upper()
        if letter == "X":
            at = next(i for i, word in enumerate(words) if "sky130_fd_pr__" in word)
            out.append(" ".join([f"XP{n}", *map(node, words[1:at]), *words[at:]]))
        else:
            out.append(" ".join([f"{letter}P{n}", node(words[1]), node(words[2]), *words[3:]]))
    out += [f".ends {cell}", ""]
    return "\n".join(out), sum(len(each) for each in groups.values()), len(order)


def scaled(value):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumkg])?", value.lower())
    if not found:
        raise SystemExit(f"cannot read the value {value}")
    return float(found[1]) * suffixes.get(found[2], 1.0)


def main(layout, folder):
    layout, folder = Path(layout).resolve(), Path(folder).resolve()
    work = folder / "magic"
    work.mkdir(parents=True, exist_ok=True)
    for cell, schematic in CELLS.items():
        text = run_magic(layout / f"{cell}.gds", cell, work)
        netlist, fingers, devices = merged(text, cell, schematic_ports(schematic, cell))
        (folder / f"{cell}.spice").write_text(netlist)
        print(f"{cell}: {fingers} transistor fingers in {devices} devices")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout", "build/extracted")))
