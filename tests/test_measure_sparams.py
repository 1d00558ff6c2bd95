import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoyden_measure import (  # noqa: E402
    MeasurementError,
    edwards_sinsky_mu,
    gain_db_at,
    mu_min,
    s11_max_db,
    sparameters_from_runs,
    two_port_sparameters,
)

Z0 = 50.0


def port_voltages(admittance, emf):
    """Node voltages of both AC runs; ports are nodes 0 and 1 of the admittance matrix."""
    admittance = np.asarray(admittance, dtype=complex)
    loaded = admittance.copy()
    loaded[0, 0] += 1 / Z0
    loaded[1, 1] += 1 / Z0
    runs = []
    for port in (0, 1):
        drive = np.zeros(admittance.shape[0], dtype=complex)
        drive[port] = emf / Z0
        voltages = np.linalg.solve(loaded, drive)
        runs.append((voltages[0], voltages[1]))
    return runs


def series_resistor(resistance):
    g = 1 / resistance
    return [[g, -g], [-g, g]]


def tee_attenuator(loss_db):
    """Matched resistive T pad; nodes are port 1, port 2 and the middle."""
    k = 10 ** (-loss_db / 20)
    series = Z0 * (1 - k) / (1 + k)
    shunt = 2 * Z0 * k / (1 - k**2)
    gs, gp = 1 / series, 1 / shunt
    return [[gs, 0, -gs], [0, gs, -gs], [-gs, -gs, 2 * gs + gp]]


@pytest.mark.parametrize("emf", [1.0, 2.0])
def test_series_resistor_sparameters(emf):
    resistance = 30.0
    (forward_v1, forward_v2), (reverse_v1, reverse_v2) = port_voltages(
        series_resistor(resistance), emf
    )
    s = two_port_sparameters(forward_v1, forward_v2, reverse_v1, reverse_v2, emf=emf)
    assert s.s21 == pytest.approx(2 * Z0 / (2 * Z0 + resistance))
    assert s.s12 == pytest.approx(2 * Z0 / (2 * Z0 + resistance))
    assert s.s11 == pytest.approx(resistance / (resistance + 2 * Z0))
    assert s.s22 == pytest.approx(resistance / (resistance + 2 * Z0))
    s11, s12, s21, s22 = s
    assert s21 == s.s21

    # a lossy series element sits exactly on the stability boundary
    assert edwards_sinsky_mu(s11, s12, s21, s22) == pytest.approx(1.0)


def test_attenuator_is_stable_with_known_mu():
    (forward_v1, forward_v2), (reverse_v1, reverse_v2) = port_voltages(tee_attenuator(6.0), 1.0)
    s = two_port_sparameters(forward_v1, forward_v2, reverse_v1, reverse_v2)
    assert abs(s.s11) < 1e-12 and abs(s.s22) < 1e-12
    assert 20 * np.log10(abs(s.s21)) == pytest.approx(-6.0)
    # matched pad: mu = 1 / |S21|^2
    assert edwards_sinsky_mu(*s) == pytest.approx(10**0.6)


def test_feedback_two_port_is_unstable():
    # Delta = 0.25 - 2.5 = -2.25, mu = 0.75 / (|0.5 + 1.125| + 2.5) = 0.75 / 4.125
    mu = edwards_sinsky_mu(0.5, 0.5, 5.0, 0.5)
    assert mu == pytest.approx(0.75 / 4.125)
    assert mu < 1


def test_mu_with_complex_input_reflection():
    # Delta = -0.2 + 0.18j, conj(S11) Delta = 0.108 + 0.12j,
    # mu = 0.64 / (|0.192 - 0.12j| + 0.2) = 0.64 / 0.426416
    assert edwards_sinsky_mu(0.6j, 0.1, 2.0, 0.3) == pytest.approx(0.64 / 0.4264155, rel=1e-6)


def test_negative_resistance_input_is_unstable():
    # |S11| > 1: Delta = 0.12, mu = (1 - 1.44) / |0.1 - 0.144| = -10
    assert edwards_sinsky_mu(1.2, 0.0, 2.0, 0.1) == pytest.approx(-10.0)


def test_mu_of_matched_isolator_and_undefined_case():
    assert edwards_sinsky_mu(0.0, 0.0, 1.0, 0.0) == np.inf
    with pytest.raises(MeasurementError, match="undefined"):
        edwards_sinsky_mu(1.0, 0.0, 1.0, 0.0)


def test_mu_min_over_band():
    frequency = np.array([0.1e9, 1e9, 2.44e9, 5e9, 10e9, 20e9])
    mu = np.array([3.0, 1.4, 1.2, 1.6, 1.1, 0.8])
    assert mu_min(frequency, mu, (0.1e9, 10e9)) == (1.1, 10e9)
    assert mu_min(frequency, mu, (0.5e9, 6e9)) == (1.2, 2.44e9)
    assert mu_min(frequency, mu[::-1], (0.1e9, 10e9)) == (0.8, 0.1e9)
    with pytest.raises(MeasurementError, match="not covered"):
        mu_min(frequency, mu, (0.05e9, 10e9))
    with pytest.raises(MeasurementError, match="NaN"):
        mu_min(frequency, np.where(mu == 1.6, np.nan, mu), (0.1e9, 10e9))


def test_gain_and_return_loss_figures():
    frequency = np.array([2.0e9, 2.4e9, 2.5e9, 3.0e9])
    s21 = np.array([1.0, 0.5, 0.25j, 0.1])
    assert gain_db_at(frequency, s21, 2.4e9) == pytest.approx(20 * np.log10(0.5))
    assert gain_db_at(frequency, s21, 2.45e9) == pytest.approx(
        0.5 * (20 * np.log10(0.5) + 20 * np.log10(0.25))
    )
    with pytest.raises(MeasurementError, match="outside"):
        gain_db_at(frequency, s21, 3.5e9)

    s11 = np.array([0.9, 0.2, -0.3j, 0.8])
    assert s11_max_db(frequency, s11, (2.4e9, 2.5e9)) == (
        pytest.approx(20 * np.log10(0.3)),
        2.5e9,
    )
    assert s11_max_db(frequency, s11[::-1], (2.4e9, 2.5e9))[0] == pytest.approx(20 * np.log10(0.3))


def test_runs_must_share_frequency_grid():
    frequency = np.array([1e9, 2e9, 3e9])
    run = {"frequency": frequency, "v(p1)": np.full(3, 0.5 + 0j), "v(p2)": np.full(3, 0.5 + 0j)}
    shifted = dict(run, frequency=frequency * 1.01)
    with pytest.raises(MeasurementError, match="frequency grid"):
        sparameters_from_runs(run, shifted, "v(p1)", "v(p2)")
    with pytest.raises(MeasurementError, match="no vector"):
        sparameters_from_runs(run, run, "v(p1)", "v(rf_out)")
    result_frequency, s = sparameters_from_runs(run, run, "v(p1)", "v(p2)")
    np.testing.assert_array_equal(result_frequency, frequency)
    np.testing.assert_allclose(s.s21, 1.0)
    np.testing.assert_allclose(s.s11, 0.0)
