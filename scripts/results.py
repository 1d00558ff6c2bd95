"""Results table of a signoff run, from its spec/values.csv and spec/table.md, in Markdown."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [Path("signoff/hoyden_pa.limits.toml"), Path("signoff/hoyden_pa.toml")]
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = "<!-- results: made by scripts/results.py -->"
END = "<!-- end of results -->"


def rows():
    found = []
    for path in CONFIGS:
        with open(ROOT / path, "rb") as file:
            found += tomllib.load(file).get("spec", [])
    return found


def statuses(table):
    found = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"results: unread line of {table}: {line}")
        found[cells[0]] = {"limit": cells[1], "status": cells[7]}
    return found


def values(path):
    found = {}
    with open(path, newline="") as file:
        for entry in csv.DictReader(file):
            found.setdefault(entry["row"], []).append(entry)
    return found


def number(text):
    value = float(text)
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.2g}"


def table(run):
    status = statuses(run / "spec/table.md")
    figures = values(run / "spec/values.csv")
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Mismatch | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows():
        about = row["about"]
        if about not in status:
            sys.exit(f"results: {run}/spec/table.md has no row '{about}'")
        entries = figures.get(row["name"], [])
        corner = {entry["where"]: entry["value"] for entry in entries if entry["where"] in CORNERS}
        samples = [float(entry["value"]) for entry in entries if entry["where"] not in CORNERS]
        spread = f"{number(min(samples))} to {number(max(samples))}" if samples else ""
        unit = f" {row['unit']}" if row.get("unit") else ""
        cells = [about + (" (stretch)" if row.get("stretch") else ""), status[about]["limit"] + unit]
        cells += [number(corner[name]) if name in corner else "" for name in CORNERS]
        cells += [spread, status[about]["status"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the run's folder, for example build/signoff/hoyden_pa")
    parser.add_argument("--write", type=Path, metavar="FILE",
                        help=f"replace the lines between '{BEGIN}' and '{END}' in FILE")
    arguments = parser.parse_args()
    lines = table(arguments.run)
    if not arguments.write:
        print("\n".join(lines))
        return
    text = arguments.write.read_text()
    pattern = re.compile(re.escape(BEGIN) + r"\n.*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"results: {arguments.write} has no '{BEGIN}' ... '{END}' section")
    arguments.write.write_text(pattern.sub(lambda _: "\n".join([BEGIN, *lines, END]), text))


if __name__ == "__main__":
    main()
