"""Waveform measurements for the hoyden-pa testbenches."""

from .errors import MeasurementError, SettlingError
from .wrdata import read_wrdata
from .tone import tone_phasor, window_mean, tone_gain_db
from .compression import (
    StepPowers,
    CompressionPoint,
    staircase_powers,
    compression_point,
    staircase_compression,
    sweep_shift_db,
    drive_for_output,
    pae_at_output,
)
from .sparams import (
    SParameters,
    two_port_sparameters,
    sparameters_from_runs,
    edwards_sinsky_mu,
    mu_min,
    gain_db_at,
    s11_max_db,
)
from .worst import Worst, worst_case
from .steps import Step, cycle_envelope, step_response
from .model_fit import RappFit, amplitude, rapp_output, fit_rapp, fit_idle, fit_slope

__all__ = [
    "MeasurementError",
    "SettlingError",
    "read_wrdata",
    "tone_phasor",
    "window_mean",
    "tone_gain_db",
    "StepPowers",
    "CompressionPoint",
    "staircase_powers",
    "compression_point",
    "staircase_compression",
    "sweep_shift_db",
    "drive_for_output",
    "pae_at_output",
    "SParameters",
    "two_port_sparameters",
    "sparameters_from_runs",
    "edwards_sinsky_mu",
    "mu_min",
    "gain_db_at",
    "s11_max_db",
    "Worst",
    "worst_case",
    "Step",
    "cycle_envelope",
    "step_response",
    "RappFit",
    "amplitude",
    "rapp_output",
    "fit_rapp",
    "fit_idle",
    "fit_slope",
]
