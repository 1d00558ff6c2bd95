"""Gain, mu, input match, network loss and bias of each mode, and mu of the intermediate states."""

import sys

import numpy as np

from common import main, report, run_folder
from hoyden_measure import (read_wrdata, sparameters_from_runs, edwards_sinsky_mu, mu_min,
                            gain_db_at, s11_max_db, worst_case, MeasurementError)

F0 = 2.44e9
STABILITY_BAND = (0.1e9, 10e9)
SIGNAL_BAND = (2.40e9, 2.48e9)
PORTS = ("v(rf_in)", "v(rf_out)")
LOAD = 50.0
ALONE_CURRENT = 1e-3
CHOKE = "i(l.xdut.xnet.xlchoke.l1)"
IDLE_DRIFT = 0.01


def two_port(stem):
    folder = run_folder()
    forward = read_wrdata(folder / f"{stem[0]}", required=("frequency",) + PORTS)
    reverse = read_wrdata(folder / f"{stem[1]}", required=("frequency",) + PORTS)
    return sparameters_from_runs(forward, reverse, *PORTS)


def network_loss_db(band):
    drain = band["v(alone_drain)"]
    out = band["v(alone_out)"]
    frequency = band["frequency"]
    power_in = 0.5 * np.real(drain) * ALONE_CURRENT
    power_out = np.abs(out) ** 2 / (2 * LOAD)
    if not ((power_in > 0).all() and (power_out > 0).all()):
        raise MeasurementError("the network alone shows no power flow")
    return float(np.interp(F0, frequency, 10 * np.log10(power_in / power_out)))


def modes():
    mu_values, s11_values = {}, {}
    for mode in range(1, 8):
        frequency, s = two_port((f"sparams-fwd-m{mode}", f"sparams-rev-m{mode}"))
        mu = edwards_sinsky_mu(*s)
        mu_values[f"m{mode}"] = mu_min(frequency, mu, STABILITY_BAND)[0]

        band = read_wrdata(run_folder() / f"sparams-band-m{mode}",
                           required=("frequency",) + PORTS + ("v(alone_drain)", "v(alone_out)"))
        s21 = 2 * band["v(rf_out)"]
        s11 = 2 * band["v(rf_in)"] - 1
        report(f"gain_m{mode}_db", gain_db_at(band["frequency"], s21, F0))
        s11_values[f"m{mode}"] = s11_max_db(band["frequency"], s11, SIGNAL_BAND)[0]
        report(f"match_loss_m{mode}_db", network_loss_db(band))
        report(f"mu_min_m{mode}", mu_values[f"m{mode}"])

    report("mu_min", worst_case(mu_values, "min").value)
    report("s11_max_db", worst_case(s11_values, "max").value)
    report("iq_m7_ma", idle_current_ma())


def idle_current_ma():
    """Mean choke current over the last tenth of the idle transient, which must not drift."""
    run = read_wrdata(run_folder() / "sparams-iq-m7", required=("time", CHOKE))
    time, current = run["time"], run[CHOKE]
    first = current[time >= 0.8 * time[-1]].mean()
    last = current[time >= 0.9 * time[-1]].mean()
    if not last > 0:
        raise MeasurementError(f"mode 7 idle current is {last:.3g} A, so the stage is off")
    if abs(last - first) > IDLE_DRIFT * last:
        raise MeasurementError(f"mode 7 idle current drifts from {first:.4g} to {last:.4g} A")
    return 1e3 * last


def steps():
    mu_values = {}
    for bias, capmode, weight in states():
        name = f"b{bias}-c{capmode}-w{weight}"
        frequency, s = two_port((f"steps-fwd-{name}", f"steps-rev-{name}"))
        mu_values[name] = mu_min(frequency, edwards_sinsky_mu(*s), STABILITY_BAND)[0]
        label = f"c{capmode}_w{weight}" + ("" if bias else "_off")
        report(f"gain_{label}_db", gain_db_at(frequency, s.s21, F0))
    if len(mu_values) != 35:
        raise MeasurementError(f"expected 35 intermediate states, found {len(mu_values)}")
    worst = worst_case(mu_values, "min")
    report("mu_min", worst.value)
    print(f"worst state: {worst.name}", file=sys.stderr)


def states():
    for capmode in range(1, 8):
        for weight in range(capmode):
            yield 1, capmode, weight
    for capmode in range(1, 8):
        yield 0, capmode, 0


def body():
    if sys.argv[1:] == ["modes"]:
        modes()
    elif sys.argv[1:] == ["steps"]:
        steps()
    else:
        raise MeasurementError("give modes or steps")


main(body)
