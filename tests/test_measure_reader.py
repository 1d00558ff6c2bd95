import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoyden_measure import MeasurementError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "measure"


def test_transient_file():
    data = read_wrdata(CASES / "tran_divider.dat", required=("v(in)", "v(out)", "i(v1)"))
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert data["time"].size == 12
    assert data["time"][1] == pytest.approx(1e-10)
    np.testing.assert_allclose(data["v(out)"], data["v(in)"] / 2, atol=1e-9)
    assert not np.iscomplexobj(data["v(in)"])


def test_ac_file_pairs_complex_columns():
    data = read_wrdata(CASES / "ac_lowpass.dat", required=("v(in)", "v(out)", "mag(v(out))"))
    assert list(data) == ["frequency", "v(in)", "v(out)", "mag(v(out))"]
    frequency = data["frequency"]
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)
    np.testing.assert_allclose(data["v(in)"], 1.0)
    assert not np.iscomplexobj(data["mag(v(out))"])
    np.testing.assert_allclose(data["mag(v(out))"], np.abs(expected), rtol=1e-7)


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_such_file.dat", "no such waveform file"),
        ("empty.dat", "empty"),
        ("tran_no_header.dat", "no header"),
        ("tran_garbled.dat", "not a number"),
        ("tran_nan.dat", "not a finite number"),
        ("tran_truncated.dat", "columns where the header has 4"),
        ("tran_time_backwards.dat", "not strictly increasing"),
        ("tran_two_rows.dat", "at least 3 needed"),
    ],
)
def test_bad_files_raise(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


def test_missing_vector_raises():
    with pytest.raises(MeasurementError, match="missing vector.*v\\(rf_out\\)"):
        read_wrdata(CASES / "tran_divider.dat", required=("v(in)", "v(rf_out)"))


def test_repeated_name_in_transient_raises(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text(" time v(out) v(out)\n 0 1 2\n 1 1 2\n 2 1 2\n")
    with pytest.raises(MeasurementError, match="more than once|in a row"):
        read_wrdata(path)


def test_blank_line_inside_data_raises(tmp_path):
    path = tmp_path / "blank.dat"
    path.write_text(" time v(out)\n 0 1\n 1 1\n\n 2 1\n 3 1\n")
    with pytest.raises(MeasurementError, match="blank line"):
        read_wrdata(path)


def test_repeated_time_point_raises(tmp_path):
    path = tmp_path / "repeat_time.dat"
    path.write_text(" time v(out)\n 0 1\n 1e-9 1\n 1e-9 2\n 2e-9 1\n")
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        read_wrdata(path)
