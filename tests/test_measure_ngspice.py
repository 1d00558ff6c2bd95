import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoyden_measure import (  # noqa: E402
    edwards_sinsky_mu,
    read_wrdata,
    sparameters_from_runs,
    tone_gain_db,
    tone_phasor,
)

F0 = 100e6

TRANSIENT = """\
* sine into a resistor divider
v1 in 0 sin(0 1 100meg)
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 500n 0 0.1n
linearize v(in) v(out) i(v1)
wrdata divider.dat v(in) v(out) i(v1)
.endc
.end
"""

# series R and C between two 50 ohm ports
TWO_PORT = """\
* two-port {name} run
vs s 0 dc 0 ac 1
rs s {driven} 50
rl {loaded} 0 50
rseries p1 mid 30
cseries mid p2 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100meg 10g
wrdata {name}.dat v(p1) v(p2) mag(v(p2))
.endc
.end
"""


def run_ngspice(folder, name, deck):
    # A missing simulator must fail the test, never skip it
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    (folder / f"{name}.cir").write_text(deck)
    result = subprocess.run(
        [executable, "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr


def test_transient_wrdata_from_ngspice(tmp_path):
    run_ngspice(tmp_path, "divider", TRANSIENT)
    data = read_wrdata(tmp_path / "divider.dat", required=("v(in)", "v(out)", "i(v1)"))
    assert list(data)[0] == "time"
    assert data["time"].size == 5001
    assert np.diff(data["time"]) == pytest.approx(0.1e-9, rel=1e-6)

    start, stop = 10 / F0, 40 / F0
    source = tone_phasor(data["time"], data["v(in)"], F0, start, stop)
    output = tone_phasor(data["time"], data["v(out)"], F0, start, stop)
    current = tone_phasor(data["time"], data["i(v1)"], F0, start, stop)
    # linearize interpolates between the solver's own points and loses a little amplitude
    assert abs(source) == pytest.approx(1.0, rel=2e-3)
    assert output / source == pytest.approx(0.5, rel=1e-6)

    # ngspice counts current into the + terminal, so a delivering source reads negative
    assert current / source == pytest.approx(-1 / 2000, rel=1e-6)

    # 1k behind 1k is a matched pair, so the transducer gain is 0 dB
    gain = tone_gain_db(
        data["time"],
        data["v(in)"],
        data["v(out)"],
        F0,
        [(start, stop), (20 / F0, 50 / F0)],
        source_resistance=1000.0,
        load_resistance=1000.0,
    )
    np.testing.assert_allclose(gain, 0.0, atol=1e-4)


def test_ac_wrdata_from_ngspice(tmp_path):
    run_ngspice(tmp_path, "forward", TWO_PORT.format(name="forward", driven="p1", loaded="p2"))
    run_ngspice(tmp_path, "reverse", TWO_PORT.format(name="reverse", driven="p2", loaded="p1"))
    forward = read_wrdata(tmp_path / "forward.dat", required=("v(p1)", "v(p2)", "mag(v(p2))"))
    reverse = read_wrdata(tmp_path / "reverse.dat", required=("v(p1)", "v(p2)"))
    assert np.iscomplexobj(forward["v(p2)"])
    assert not np.iscomplexobj(forward["mag(v(p2))"])
    np.testing.assert_allclose(forward["mag(v(p2))"], np.abs(forward["v(p2)"]), rtol=1e-7)

    frequency, s = sparameters_from_runs(forward, reverse, "v(p1)", "v(p2)")
    assert frequency[0] == pytest.approx(100e6) and frequency[-1] == pytest.approx(10e9)
    impedance = 30 + 1 / (2j * np.pi * frequency * 2e-12)
    np.testing.assert_allclose(s.s21, 100 / (100 + impedance), rtol=1e-6)
    np.testing.assert_allclose(s.s12, 100 / (100 + impedance), rtol=1e-6)
    np.testing.assert_allclose(s.s11, impedance / (impedance + 100), rtol=1e-6)
    np.testing.assert_allclose(s.s22, impedance / (impedance + 100), rtol=1e-6)

    # a lossy series element sits on the stability boundary at every frequency
    np.testing.assert_allclose(edwards_sinsky_mu(*s), 1.0, rtol=1e-6)
