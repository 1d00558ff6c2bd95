"""Voltage stress of every device that carries the swing, from each mode's compression point to
6 dB past it, the largest safe drive, and the share of the stage's current that the off cells carry."""

import re
import sys

import numpy as np

from common import main, report, run_folder, corner_vdd
from netlist import read_subcircuits, devices, amplifier_nets, probe, extracted_cells, extracted_device
from hoyden_measure import read_wrdata, MeasurementError
from hoyden_measure.stress import (
    step_edges, step_slices, step_levels_dbm, step_gains_db, compression_level, first_step_at,
    channel_series, junction_reverse_series, junction_forward_series, any_pair_series,
    step_maxima, step_means, largest_safe, check_levels, drive_limited,
)

MODES = range(1, 8)
F0 = 2.44e9
TSETTLE = 2e-9
CYCLES = 8
REFERENCE_STEPS = 4
REFERENCE_DBM = -35
WINDOW_CYCLES = 4
PAST_DB = 5
LIMIT = 1.98
MOS = r"__[np]fet_"

POWER = {"xcs": "cs", "xcas": "cascode", "xsw": "switch"}
DRIVER = {"xcs": "driver_cs", "xcas": "driver_cascode"}
KINDS = ("cs", "cascode", "switch", "driver_cs", "driver_cascode")
POWER_KINDS = ("cs", "cascode", "switch")
BANK_CELLS = re.compile(r"\.xnet\.xc[12]\.xt(0|3|6)\.")
UNITS = [f"xu{index}" for index in range(7)]
UNIT_WEIGHT = {"xu0": 2, "xu1": 2, "xu2": 2, "xu3": 2, "xu4": 1, "xu5": 1, "xu6": 0}
CELLS = extracted_cells()


def switch_current(unit):
    """Current probe of a unit's source switch, in the schematic or in the stage's extraction."""
    if "power_stage" in CELLS:
        unit = extracted_device("power_stage", f"{unit}_gsw", f"{unit}_src")
    else:
        unit = f"{unit}.xsw"
    return f"@m.xdut.xstage.{unit}.msky130_fd_pr__nfet_01v8[id]"


def groups():
    """Devices that carry the swing by kind, each as (instance, [drain, gate, source, body])."""
    found = {kind: [] for kind in (*KINDS, "bank")}
    for name, _, terminals in devices(read_subcircuits(), "hoyden_pa", "xdut", amplifier_nets(), MOS):
        parent, instance = name.rsplit(".", 1)
        if re.fullmatch(r"xdut\.xstage\.xu\d", parent) and instance in POWER:
            found[POWER[instance]].append((name, terminals))
        elif parent == "xdut.xdrv" and instance in DRIVER:
            found[DRIVER[instance]].append((name, terminals))
        elif BANK_CELLS.search(name):
            found["bank"].append((name, terminals))
    expected = {"cs": 7, "cascode": 7, "switch": 7, "driver_cs": 1, "driver_cascode": 1}
    for kind, count in expected.items():
        if len(found[kind]) != count:
            raise MeasurementError(f"{len(found[kind])} {kind} devices found in the netlists, {count} expected")
    if not found["bank"]:
        raise MeasurementError("no bank switch found in the netlists")
    return found


def probes():
    names = set()
    for group in groups().values():
        for _, terminals in group:
            names.update(filter(None, (probe(net, CELLS) for net in terminals)))
    return sorted(names) + [switch_current(unit) for unit in UNITS]


def logged(log, name, mode):
    found = re.findall(rf"^{name}_m{mode} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the deck printed {name}_m{mode} {len(found)} times")
    return float(found[0])


class Mode:
    """Every step's figures of one mode's stress pass."""

    def __init__(self, mode, log, found, half_vdd):
        first = logged(log, "stress_first", mode)
        spacing = logged(log, "stress_spacing", mode)
        count = int(logged(log, "stress_steps", mode))
        edges = step_edges(TSETTLE, F0, CYCLES, REFERENCE_STEPS + count)

        tone = read_wrdata(run_folder() / f"stress-tone-m{mode}", required=("time", "v(rf_out)", "v(emf)"))
        levels = step_levels_dbm(tone["time"], tone["v(emf)"], F0, edges, WINDOW_CYCLES)
        if np.abs(levels[:REFERENCE_STEPS] - REFERENCE_DBM).max() > 0.02:
            raise MeasurementError(f"mode {mode}: the reference steps are not at {REFERENCE_DBM} dBm")
        self.levels = levels[REFERENCE_STEPS:]
        check_levels(self.levels, first, spacing)
        gains = step_gains_db(tone["time"], tone["v(emf)"], tone["v(rf_out)"], F0, edges, WINDOW_CYCLES)
        self.icp = compression_level(self.levels, gains[REFERENCE_STEPS:], gains[REFERENCE_STEPS - 1])

        waves = read_wrdata(run_folder() / f"stress-m{mode}", required=("time",))
        time = waves["time"]
        slices = step_slices(time, edges)

        def nodes(terminals):
            return dict(zip("dgsb", (voltage(waves, net) for net in terminals)))

        # Each figure is a maximum a step; the reference steps count towards every later one.
        self.peaks = {}
        self.body = {}
        for kind in KINDS:
            channel = [step_maxima(channel_series(nodes(t)), slices) for _, t in found[kind]]
            reverse = [step_maxima(junction_reverse_series(nodes(t)), slices) for _, t in found[kind]]
            self.peaks[kind] = np.max(channel, axis=0)
            self.body[kind] = np.max(reverse, axis=0)
        bank_off = [np.zeros(len(slices))]
        forward = []
        for _, terminals in found["bank"]:
            terminal = nodes(terminals)
            forward.append(step_maxima(junction_forward_series(terminal), slices))
            if terminal["g"].mean() < half_vdd:
                bank_off.append(step_maxima(any_pair_series(terminal), slices))
        self.peaks["bank_off"] = np.max(bank_off, axis=0)
        self.forward = np.max(forward, axis=0)

        currents = {}
        for unit in UNITS:
            name = switch_current(unit)
            if name not in waves:
                raise MeasurementError(f"{name} was not saved; rebuild the probe list (make probes)")
            currents[unit] = np.abs(step_means(time, waves[name], slices))
        off = sum(value for unit, value in currents.items() if not (mode >> UNIT_WEIGHT[unit]) & 1)
        total = sum(currents.values())
        if not (total > 0).all():
            raise MeasurementError(f"mode {mode}: the stage carries no current in some step")
        self.share = off / total

        # Step ranges: up to the first step at or past the knee, and at or past 5 dB more
        self.knee = REFERENCE_STEPS + first_step_at(self.levels, self.icp) + 1
        self.past = REFERENCE_STEPS + first_step_at(self.levels, self.icp + PAST_DB) + 1

        self.idle = max(float(values[:REFERENCE_STEPS].max()) for values in self.peaks.values())
        live = drive_limited(self.peaks, REFERENCE_STEPS, LIMIT)
        if not live:
            raise MeasurementError(f"mode {mode}: every device is over {LIMIT} V with no drive")
        every = np.max([self.peaks[kind] for kind in live], axis=0)[REFERENCE_STEPS:]
        self.safe, self.where = largest_safe(self.levels, every, LIMIT)

    def peak(self, kinds, span):
        return max(float(self.peaks[kind][:span].max()) for kind in kinds)


def voltage(waves, net):
    if net == "0":
        return np.zeros_like(waves["time"])
    name = probe(net, CELLS)
    if name not in waves:
        raise MeasurementError(f"{name} was not saved; rebuild the probe list (make probes)")
    return waves[name]


def print_probes():
    names = probes()
    print("* Generated by benches/post/stress.py from the netlists in spice/")
    for name in names:
        print(f".save {name}")
    print(".control")
    print("set probes = (")
    for name in names:
        print(f"+ {name}")
    print("+ )")
    print(".endc")


def body():
    if sys.argv[1:] == ["probes"]:
        print_probes()
        return

    found = groups()
    log = (run_folder() / "run.log").read_text(errors="replace")
    half_vdd = corner_vdd() / 2
    modes = {mode: Mode(mode, log, found, half_vdd) for mode in MODES}

    bound = {"inside": 0, "top": 1, "under": -1}
    for mode, figures in modes.items():
        report(f"icp_m{mode}_dbm", figures.icp)
        report(f"pin_safe_m{mode}_dbm", figures.safe)
        report(f"pin_safe_m{mode}_bound", bound[figures.where])
        report(f"power_peak_m{mode}_v", figures.peak(POWER_KINDS, figures.knee))
        for kind in (*KINDS, "bank_off"):
            report(f"{kind}_m{mode}_v", figures.peak([kind], figures.knee))
            report(f"{kind}_past_m{mode}_v", figures.peak([kind], figures.past))
        report(f"junction_forward_m{mode}_v", float(figures.forward[:figures.past].max()))

    def worst(kinds, span):
        return max(figures.peak(kinds, getattr(figures, span)) for figures in modes.values())

    report("off_switch_v_max", worst(["bank_off"], "past"))
    report("junction_forward_v_max", max(float(f.forward[:f.past].max()) for f in modes.values()))
    report("power_v_max", worst(POWER_KINDS, "knee"))
    report("power_v_past_max", worst(POWER_KINDS, "past"))
    for kind in KINDS:
        report(f"{kind}_v_max", worst([kind], "knee"))
        report(f"{kind}_v_past_max", worst([kind], "past"))
        report(f"{kind}_junction_v_max", max(float(f.body[kind][:f.past].max()) for f in modes.values()))
    report("driver_v_max", worst(["driver_cs", "driver_cascode"], "knee"))
    report("driver_v_past_max", worst(["driver_cs", "driver_cascode"], "past"))
    report("idle_v_max", max(f.idle for f in modes.values()))
    report("overdrive_margin_m7_db", modes[7].safe - modes[7].icp)
    report("off_share_pct", 100 * max(float(f.share[:f.past].max()) for f in modes.values()))


if __name__ == "__main__":
    main(body)
