"""Start-up of the bias from supply ramps and enable edges, against its steady state."""

import numpy as np

from common import corner_vdd, main, report, run_folder
from hoyden_measure import read_wrdata, MeasurementError

NETS = ("v(vbias_pa)", "v(vbias_drv)", "v(vcas)")
SUPPLY = "i(vdd)"
SETTLE_BAND = 0.01
WINDOW = 200e-9
PROBE_CURRENT = 100e-6
# a replica that carries any current sits above its threshold
VBIAS_FLOOR = 0.3

# run, end of each settled window, enable rises to time
EVENTS = (
    ("ramp1u", (5e-6,), ()),
    ("ramp100u", (105e-6,), ()),
    ("enable", (4e-6, 8e-6), (1e-6, 5e-6)),
)
OFF_WINDOWS = ((0.5e-6, 0.95e-6), (4.6e-6, 4.95e-6))


def steady():
    run = read_wrdata(run_folder() / "bias_startup-steady", required=("vdd", SUPPLY) + NETS, min_points=1)
    values = {name: float(run[name][0]) for name in NETS}
    values[SUPPLY] = -float(run[SUPPLY][0])
    if values["v(vbias_pa)"] < VBIAS_FLOOR:
        raise MeasurementError(f"steady vbias_pa is {values['v(vbias_pa)']:.3g} V, so the "
                               "operating point found the reference in its zero-current state")
    return values


def window_mean(time, values, end):
    if time[-1] < end - 1e-12:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before {end:.4g} s")
    inside = (time >= end - WINDOW) & (time <= end)
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than 3 points in the window ending at {end:.4g} s")
    return float(values[inside].mean())


def settle_time(time, run, rise, end, reference):
    """Time from the enable edge until every net stays within the band of its steady value.

    A net still outside the band at the end of the window counts the whole window.
    """
    last_out = rise
    for name in NETS:
        inside = (time >= rise) & (time <= end)
        error = np.abs(run[name][inside] - reference[name]) > SETTLE_BAND * abs(reference[name])
        if error[-1]:
            last_out = end
        elif error.any():
            last_out = max(last_out, float(time[inside][np.nonzero(error)[0][-1] + 1]))
    return last_out - rise


def body():
    reference = steady()
    ratios, settles, off_currents = [], [], []
    for name, ends, rises in EVENTS:
        run = read_wrdata(run_folder() / f"bias_startup-{name}", required=("time", "v(en)", SUPPLY) + NETS)
        time = run["time"]
        for end in ends:
            current = -window_mean(time, run[SUPPLY], end)
            bias = window_mean(time, run["v(vbias_pa)"], end)
            ratios += [current / reference[SUPPLY], bias / reference["v(vbias_pa)"]]
        for rise, end in zip(rises, ends):
            edge = time[(time >= rise - 10e-9) & (run["v(en)"] > 0.5 * corner_vdd())]
            if not len(edge):
                raise MeasurementError(f"the enable never rises after {rise:.4g} s")
            settles.append(settle_time(time, run, float(edge[0]), end, reference))
        if name == "enable":
            for start, stop in OFF_WINDOWS:
                inside = (time >= start) & (time <= stop)
                off_currents.append(abs(float(run[SUPPLY][inside].mean())))

    probe = read_wrdata(run_folder() / "bias_startup-probe", required=("vdd", "v(vbias_pa)"), min_points=1)
    resistance = (reference["v(vbias_pa)"] - float(probe["v(vbias_pa)"][0])) / PROBE_CURRENT
    if not resistance > 0:
        raise MeasurementError(f"vbias_pa does not fall under a {PROBE_CURRENT:.3g} A load")

    report("bias_ma", 1e3 * reference[SUPPLY])
    report("vbias_pa_v", reference["v(vbias_pa)"])
    report("vbias_pa_ohm", resistance)
    report("vcas_v", reference["v(vcas)"])
    report("start_ratio_min", min(ratios))
    report("start_ratio_max", max(ratios))
    report("settle_ns_max", 1e9 * max(settles))
    report("off_current_ua", 1e6 * max(off_currents))


main(body)
