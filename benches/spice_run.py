"""Running ngspice from a command bench under signoff."""

import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CODES = ROOT / "build" / "bank_codes.spice"

# ngspice exits 0 after a library that fails to load or a transient that gives up, and
# linearize then pads the run to its stop time, so the log is searched as well. The kit's well
# diodes warn that their IKR is too small at every load, which is harmless, so that one
# warning is set aside before the search.
LOG_ERROR = re.compile(r"error|fatal|fail|abort|too small|cannot|can't", re.IGNORECASE)
HARMLESS = re.compile(r"^Warning: \S+: IKR too small - model effect disabled!$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run under signoff or set them by hand")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder = run_folder(Path(os.environ["SIGNOFF_DIR"]))
    return header.resolve(), netlist.resolve(), folder, float(os.environ["SIGNOFF_VDD"])


def run_folder(folder):
    """A folder that ngspice runs in, with its .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder.resolve()


def bank_codes():
    if not CODES.is_file():
        raise BenchError(f"{CODES}: no bank code table; run 'make -f mk/sequencer.mk codes' first")
    codes = {}
    for line in CODES.read_text().splitlines():
        match = re.fullmatch(r"\.param c1_m([1-7])=([0-7]) c2_m\1=([0-7])", line.strip())
        if match:
            codes[int(match.group(1))] = (int(match.group(2)), int(match.group(3)))
    missing = [mode for mode in range(1, 8) if mode not in codes]
    if missing:
        raise BenchError(f"{CODES}: no codes for modes {missing}")
    return codes


def fill(template, output, **values):
    try:
        text = Template(template.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise BenchError(f"{template}: cannot fill the template ({error})") from error
    output.write_text(text)
    return output


def start(deck, log, folder):
    with open(log, "w") as stream:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)


def finish(process, log):
    """Wait for one ngspice run and return its CPU time in seconds and its log."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines()
              if LOG_ERROR.search(line) and not HARMLESS.match(line.strip())]
    if errors:
        raise BenchError(f"{log}: {errors[0]}")
    return usage.ru_utime + usage.ru_stime, text


def stop(processes):
    """Kill and reap the runs that are still going.

    Popen.kill() reaps a run that has already ended and then sends nothing, so a bare waitpid
    after it would raise ECHILD and hide the error that ended the bench. poll() and wait()
    keep Popen's own record of the child.
    """
    for process in processes:
        if process.poll() is None:
            process.kill()
            process.wait()


def run(deck, log, folder):
    """One ngspice run to its end: CPU time in seconds and log."""
    process = start(deck, log, folder)
    try:
        return finish(process, log)
    finally:
        stop([process])


def check_end(log_text, stop_seconds, log):
    end = re.search(r"^simulated_end = (\S+)$", log_text, re.MULTILINE)
    if end is None or float(end.group(1)) < stop_seconds * (1 - 1e-9):
        raise BenchError(f"the run stopped short of {stop_seconds:.6g} s, see {log}")


def command_main(name, body):
    """Run a command bench's body; a bench or measurement error ends it with exit 1."""
    from hoyden_measure import MeasurementError

    try:
        body()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
