import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from hoyden_measure import MeasurementError, compression_point  # noqa: E402
from hoyden_measure.model_fit import (  # noqa: E402
    RappFit,
    amplitude,
    fit_idle,
    fit_rapp,
    fit_slope,
    rapp_output,
)
from model import Icarus, write_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"


# synthetic sweeps
def sweep(gain_db, a_sat_v, smoothness, expansion, first_dbm=-25.0, spacing_db=1.5, steps=18):
    """Powers of a model curve: a small-signal step 30 dB under the first, then steps of rising drive.

    The curve is written here in powers, apart from rapp_output, so that a slip in either shows.
    """
    input_dbm = np.concatenate([[first_dbm - 30], first_dbm + spacing_db * np.arange(steps)])
    pavs = 10 ** ((input_dbm - 30) / 10)
    linear = 10 ** (gain_db / 10) * pavs
    saturation = a_sat_v ** 2 / 100
    ratio = linear / saturation
    pout = linear * (1 + expansion * ratio / (1 + ratio)) ** 2 / (1 + ratio ** smoothness) ** (1 / smoothness)
    return pavs, pout


def knee_dbm(gain_db, a_sat_v, smoothness, expansion):
    """Input compression point of a model curve, read off a fine sweep."""
    pavs, pout = sweep(gain_db, a_sat_v, smoothness, expansion, first_dbm=-70, spacing_db=0.05, steps=1400)
    return compression_point(pavs, pout, np.ones_like(pavs)).icp1db_dbm


def read_case(name):
    table = np.loadtxt(CASES / name, delimiter=",", skiprows=2)
    return table[:, 0], table[:, 1], table[:, 2]


# recovery of known curves
@pytest.mark.parametrize(
    "gain_db, a_sat_v, smoothness, expansion",
    [(22.0, 1.45, 2.4, 0.8), (11.7, 0.47, 1.8, 0.7), (18.0, 1.0, 3.0, -0.2), (15.0, 0.8, 1.2, 0.0)],
)
def test_known_curve_is_recovered(gain_db, a_sat_v, smoothness, expansion):
    first = knee_dbm(gain_db, a_sat_v, smoothness, expansion) - 18
    pavs, pout = sweep(gain_db, a_sat_v, smoothness, expansion, first_dbm=first)
    fit = fit_rapp(pavs, pout)
    assert fit.gain_db == pytest.approx(gain_db, abs=0.01)
    assert fit.a_sat_v == pytest.approx(a_sat_v, rel=0.01)
    assert fit.smoothness == pytest.approx(smoothness, rel=0.02)
    assert fit.expansion == pytest.approx(expansion, abs=0.01)
    assert fit.rms_error_db < 1e-3


def test_fit_tells_a_factor_of_two_and_a_sign():
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.3, first_dbm=-30)
    fit = fit_rapp(pavs, pout)
    assert 0.8 * 1.2 < fit.a_sat_v < 1.25 * 1.2
    assert 0.8 * 2.0 < fit.smoothness < 1.25 * 2.0
    assert fit.expansion > 0.15


def test_fitted_curve_keeps_the_compression_point():
    first = knee_dbm(20.0, 1.2, 2.5, 0.5) - 18
    pavs, pout = sweep(20.0, 1.2, 2.5, 0.5, first_dbm=first, spacing_db=2.0, steps=14)
    fit = fit_rapp(pavs, pout)
    fine = 10 ** ((np.linspace(-60, 2, 400) - 30) / 10)
    expected = compression_point(fine, rapp_output(amplitude(fine), 20.0, 1.2, 2.5, 0.5) ** 2 / 100,
                                 np.ones_like(fine))
    fitted = compression_point(fine, rapp_output(amplitude(fine), fit.gain_db, fit.a_sat_v,
                                                 fit.smoothness, fit.expansion) ** 2 / 100, np.ones_like(fine))
    assert fitted.ocp1db_dbm == pytest.approx(expected.ocp1db_dbm, abs=0.02)


@pytest.mark.parametrize("name", ["m1_tt_steps.csv", "m7_tt_steps.csv"])
def test_transistor_steps_are_fitted_near_the_knee(name):
    pavs, pout, _ = read_case(name)
    fit = fit_rapp(pavs, pout)
    assert fit.rms_error_db < 0.1
    assert fit.max_knee_error_db < 0.15
    modelled = rapp_output(amplitude(pavs), fit.gain_db, fit.a_sat_v, fit.smoothness, fit.expansion) ** 2 / 100
    ones = np.ones_like(pavs)
    assert compression_point(pavs, modelled, ones).ocp1db_dbm == pytest.approx(
        compression_point(pavs, pout, ones).ocp1db_dbm, abs=0.15)


# sweeps the fit must refuse
def test_linear_sweep_is_refused():
    pavs, _ = sweep(20.0, 1.0, 2.0, 0.0)
    with pytest.raises(MeasurementError, match="compression"):
        fit_rapp(pavs, pavs * 100)


def test_sweep_short_of_two_db_is_refused():
    first = knee_dbm(20.0, 1.2, 2.0, 0.0) - 16.5
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.0, first_dbm=first, spacing_db=1.0, steps=18)
    point = compression_point(pavs, pout, np.ones_like(pavs))
    assert 1.0 < point.compression_db.max() < 2.0
    with pytest.raises(MeasurementError, match="compresses by only"):
        fit_rapp(pavs, pout)


def test_nan_is_refused():
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.3, first_dbm=-30)
    pout[7] = np.nan
    with pytest.raises(MeasurementError):
        fit_rapp(pavs, pout)


def test_falling_drive_is_refused():
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.3, first_dbm=-30)
    pavs[[6, 7]] = pavs[[7, 6]]
    with pytest.raises(MeasurementError, match="rise"):
        fit_rapp(pavs, pout)


def test_garbled_case_is_refused():
    pavs, pout, _ = read_case("garbled_steps.csv")
    with pytest.raises(MeasurementError):
        fit_rapp(pavs, pout)


def test_sparse_knee_is_refused():
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.3, first_dbm=-33, spacing_db=6.0, steps=7)
    with pytest.raises(MeasurementError, match="within"):
        fit_rapp(pavs, pout)


def test_too_few_steps_are_refused():
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.3, first_dbm=-12, spacing_db=1.0, steps=3)
    with pytest.raises(MeasurementError, match="at least 5"):
        fit_rapp(pavs, pout)


def test_curve_the_model_cannot_follow_is_refused():
    pavs, pout = sweep(20.0, 1.2, 2.0, 0.0, first_dbm=-30)
    pout[-6:] = pout[-7] * np.array([1.5, 0.6, 1.8, 0.5, 2.0, 0.4])
    with pytest.raises(MeasurementError, match="rms"):
        fit_rapp(pavs, pout)


# supply current
def test_idle_line_is_recovered():
    weights = np.arange(1, 8)
    fixed, unit = fit_idle(weights, 5.2 + 1.63 * weights)
    assert fixed == pytest.approx(5.2)
    assert unit == pytest.approx(1.63)


def test_idle_of_one_weight_is_refused():
    with pytest.raises(MeasurementError):
        fit_idle([7, 7], [16.0, 16.1])


def test_slope_is_recovered():
    a_out = np.linspace(0.0, 2.5, 12)
    assert fit_slope(a_out, 16.0 + 34.0 * a_out, 16.0) == pytest.approx(34.0)


def test_slope_with_nan_is_refused():
    a_out = np.linspace(0.0, 2.5, 12)
    supply = 16.0 + 34.0 * a_out
    supply[3] = np.nan
    with pytest.raises(MeasurementError):
        fit_slope(a_out, supply, 16.0)


# the model in Icarus against the fitted curve
def test_icarus_model_follows_the_fitted_curve(tmp_path):
    fits = {mode: RappFit(10.0 + mode, 0.3 * mode, 1.5 + 0.2 * mode, 0.1 * mode - 0.2, 0.0, 0.0)
            for mode in range(1, 8)}
    slopes = {mode: 25.0 + mode for mode in range(1, 8)}
    codes = {mode: (mode, 7 - mode) for mode in range(1, 8)}
    params = tmp_path / "test.params"
    write_params(params, "a test", codes, fits, slopes, 5.0, 1.6)
    try:
        icarus = Icarus(tmp_path, params)
    except FileNotFoundError as error:
        pytest.fail(f"Icarus is not installed: {error}")
    a_in = np.linspace(-0.6, 0.6, 41)
    for mode in (1, 4, 7):
        fit = fits[mode]
        a_out, supply_ma = icarus.run(mode, codes, a_in)
        expected = rapp_output(a_in, fit.gain_db, fit.a_sat_v, fit.smoothness, fit.expansion)
        assert a_out == pytest.approx(expected, rel=1e-9, abs=1e-12)
        assert supply_ma == pytest.approx(5.0 + 1.6 * mode + slopes[mode] * np.abs(expected), rel=1e-9)
