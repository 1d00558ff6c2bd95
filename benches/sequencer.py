#!/usr/bin/env python3
"""Sequencer logic benches in Icarus: the self-checking bench around the model, and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hoyden_pa_sequencer.sv"
MODEL = ROOT / "model" / "hoyden_pa_model.sv"
PARAMS = ROOT / "model" / "hoyden_pa_model_tt.params"
TESTS = ROOT / "tests" / "sequencer"

BENCHES = {
    "bench": ("failures", TESTS / "hoyden_pa_sequencer_tb.sv", True),
    "reset": ("unknown_outputs", TESTS / "hoyden_pa_sequencer_reset_tb.sv", False),
}

# The model's combinational blocks read whole parameter arrays, which Icarus warns about
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-array",
           "-I", str(ROOT / "model")]


class BenchError(Exception):
    pass


def figure_from(name, text):
    """The one count that the testbench prints last, or an error for anything else."""
    lines = [line for line in text.splitlines() if line.startswith(name)]
    counts = [re.fullmatch(rf"{name} = (\d+)", line.strip()) for line in lines]
    if len(lines) != 1 or counts[0] is None:
        raise BenchError(f"expected one '{name} = N' line, found {lines or 'none'}")
    return int(counts[0].group(1))


def run(bench, work, rtl=RTL, params=PARAMS):
    name, testbench, with_model = BENCHES[bench]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    sources = [rtl, testbench] + ([MODEL] if with_model else [])
    for path in sources + ([params] if with_model else []):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")

    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / f"sequencer_{bench}.vvp"
    compiled.unlink(missing_ok=True)
    build = subprocess.run(COMPILE + ["-o", str(compiled)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    (work / f"sequencer_{bench}_compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not compiled.is_file():
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    plusargs = [f"+model_params={Path(params).resolve()}"] if with_model else []
    simulation = subprocess.run(["vvp", "-n", str(compiled)] + plusargs, cwd=work,
                                capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (work / f"sequencer_{bench}.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}:\n{log[-4000:]}")
    if re.search(r"^(ERROR|FATAL|Error)", log, re.M):
        raise BenchError(f"vvp reported an error:\n{log[-4000:]}")
    return name, figure_from(name, simulation.stdout), log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if work is None:
        print(f"sequencer {args.bench}: no run folder; set SIGNOFF_DIR or give --work", file=sys.stderr)
        return 1

    try:
        name, count, log = run(args.bench, work, args.rtl, args.params)
    except (BenchError, OSError) as error:
        print(f"sequencer {args.bench}: {error}", file=sys.stderr)
        return 1

    # The first failed checks go to the log that signoff keeps
    for line in [line for line in log.splitlines() if line.startswith(("FAIL", "unknown at"))][:20]:
        print(line, file=sys.stderr)
    print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
