import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

FAILING = """\
* a transient on a missing cell
v1 a 0 1
x1 a 0 nosuchcell
.tran 1n 10n
.end
"""

GOOD = """\
* a short transient that ends cleanly
v1 a 0 sin(0 1 100meg)
r1 a 0 1k
.control
set num_threads=1
tran 1n 20n
.endc
.end
"""


def decks(folder):
    folder = spice_run.run_folder(folder)
    (folder / "failing.cir").write_text(FAILING)
    (folder / "good.cir").write_text(GOOD)
    return folder


def wait_without_reaping(process):
    os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)


def test_failing_run_reports_its_own_error(tmp_path):
    folder = decks(tmp_path)
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        spice_run.run(folder / "failing.cir", folder / "failing.log", folder)


def test_clean_up_keeps_the_error_of_a_failing_run_beside_a_finished_one(tmp_path):
    # As in the whole bench: the reference has ended but is not yet reaped when the transient fails
    folder = decks(tmp_path)
    good = spice_run.start(folder / "good.cir", folder / "good.log", folder)
    wait_without_reaping(good)
    failing = spice_run.start(folder / "failing.cir", folder / "failing.log", folder)
    with pytest.raises(BenchError, match="ngspice exited with 1") as raised:
        try:
            spice_run.finish(failing, folder / "failing.log")
        finally:
            spice_run.stop([failing, good])
    assert "No child processes" not in str(raised.value)
    assert good.returncode == 0


def test_clean_up_ends_a_run_still_going(tmp_path):
    folder = spice_run.run_folder(tmp_path)
    (folder / "long.cir").write_text(GOOD.replace("tran 1n 20n", "tran 1p 1m"))
    process = spice_run.start(folder / "long.cir", folder / "long.log", folder)
    spice_run.stop([process])
    assert process.returncode is not None and process.returncode < 0
