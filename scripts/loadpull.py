"""Load-pull of the two bank codes: AC over all 64 codes, then compression sweeps near each mode's target.

Runs as a signoff command bench (signoff sim signoff/hoyden_pa.toml loadpull --corner tt), so the
models, corner and leaf cells are signoff's own. The AC pass gives the load that the intrinsic
devices see in every code (the network alone at the drain, plus the stage's own output
susceptance in each mode). Each mode then runs a compression staircase at the few codes whose
load lies nearest its target, and the table keeps, mode by mode from mode 1 up, the best PAE at
the compression point among the codes that keep the compression points rising.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from records import revision

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoyden_measure import (read_wrdata, staircase_powers, compression_point,  # noqa: E402
                            MeasurementError)

F0 = 2.44e9
MODES = range(1, 8)
CODES = [(c1, c2) for c1 in range(8) for c2 in range(8)]

# Candidates: codes whose load is within this phase of real, nearest the mode's target
PHASE_LIMIT_DEG = 12
CANDIDATES = 4

# Staircase: small-signal step, then 15 points 2 dB apart, 30 cycles each, last 20 read
CYCLES = 30
TSETTLE = 2e-9
STEPS = 16
SPACING = 2.0
SMALL_SIGNAL_OFFSET = 20

# First point of each mode's staircase, in dBm of available power, about 10 dB under the knee
FIRST = {1: -12, 2: -16, 3: -19, 4: -21, 5: -22, 6: -23, 7: -24}

HEAD = """hoyden-pa load-pull, {title}
.include {header}
.include {netlist}
.include {root}/spice/inductor.spice
.include {root}/spice/power_stage.spice
.include {root}/spice/pi_network.spice
.options method=gear num_threads=1
vdd vdd 0 {{vdd}}
"""

AC_DECK = HEAD + """.include {root}/spice/hoyden_pa.spice
.func bit(x,n) {{floor(x/2**n) - 2*floor(x/2**(n+1))}}
.param code=0 weight=1
vc1_0 c1_0 0 {{floor(code/8) > 0 ? vdd : 0}}
vc1_1 c1_1 0 {{floor(code/8) > 1 ? vdd : 0}}
vc1_2 c1_2 0 {{floor(code/8) > 2 ? vdd : 0}}
vc1_3 c1_3 0 {{floor(code/8) > 3 ? vdd : 0}}
vc1_4 c1_4 0 {{floor(code/8) > 4 ? vdd : 0}}
vc1_5 c1_5 0 {{floor(code/8) > 5 ? vdd : 0}}
vc1_6 c1_6 0 {{floor(code/8) > 6 ? vdd : 0}}
vc2_0 c2_0 0 {{code - 8*floor(code/8) > 0 ? vdd : 0}}
vc2_1 c2_1 0 {{code - 8*floor(code/8) > 1 ? vdd : 0}}
vc2_2 c2_2 0 {{code - 8*floor(code/8) > 2 ? vdd : 0}}
vc2_3 c2_3 0 {{code - 8*floor(code/8) > 3 ? vdd : 0}}
vc2_4 c2_4 0 {{code - 8*floor(code/8) > 4 ? vdd : 0}}
vc2_5 c2_5 0 {{code - 8*floor(code/8) > 5 ? vdd : 0}}
vc2_6 c2_6 0 {{code - 8*floor(code/8) > 6 ? vdd : 0}}
xnetwork drain out vdd 0 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 pi_network
inetwork 0 drain dc 0 ac 1m
rload out 0 50

* The stage alone, fed through a large bench choke, with its drive port behind 50 ohm
ven en 0 {{vdd}}
xbias en vbias_pa vbias_drv vcas vdd 0 bias
ve2 e2 0 {{vdd*bit(weight,2)}}
ve1 e1 0 {{vdd*bit(weight,1)}}
ve0 e0 0 {{vdd*bit(weight,0)}}
xstage sdrain sdrive vbias_pa vcas e2 e1 e0 vdd 0 power_stage
lfeed vdd sdrain 1u
istage 0 sdrain dc 0 ac 1m
rdrive sdrive 0 50

.control
foreach code {codes}
  alterparam code=$code
  reset
  ac lin 1 {f0} {f0}
  let z = v(drain)/1m
  let zr = real(z)
  let zi = imag(z)
  let loss = 10*log10(0.5*real(v(drain))*1m/(abs(v(out))^2/100))
  echo "network $code $&zr $&zi $&loss"
  destroy all
end
foreach weight 1 2 3 4 5 6 7
  alterparam weight=$weight
  reset
  ac lin 1 {f0} {f0}
  let y = 1m/v(sdrain)
  let yi = imag(y)
  echo "stage $weight $&yi"
  destroy all
end
.endc
.end
"""

SWEEP_DECK = HEAD + """.include {root}/spice/hoyden_pa.spice
.param weight={mode} capmode={mode} biason=1
.param c1_m1={c1} c1_m2={c1} c1_m3={c1} c1_m4={c1} c1_m5={c1} c1_m6={c1} c1_m7={c1}
.param c2_m1={c2} c2_m2={c2} c2_m3={c2} c2_m4={c2} c2_m5={c2} c2_m6={c2} c2_m7={c2}
.include {root}/benches/include/state.spice
xdut rf_in rf_out vdd 0 bias_en cell_en2 cell_en1 cell_en0 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 hoyden_pa
.param f0={f0} tstep={tstep} tsettle={tsettle} pfirst={pfirst} spacing={spacing} offset={offset}
bemf emf 0 v = (time > tsettle) * sqrt(0.4*pow(10, (floor((time - tsettle)/tstep) < 1 ? pfirst - offset : pfirst + spacing*(floor((time - tsettle)/tstep) - 1))/10)) * sin(2*pi*f0*(time - tsettle))
rsource emf rf_in 50
rload rf_out 0 50
.control
save v(emf) v(rf_out) i(vdd)
tran 2p {tstop} 0 4p
linearize v(emf) v(rf_out) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata waves v(emf) v(rf_out) i(vdd)
.endc
.end
"""


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^Error|fatal|aborted", log, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"ngspice failed in {folder}")
    return log


def loads(work, common):
    """Load seen by the devices, (R, phase in degrees, network loss in dB), per mode and code."""
    log = run(work / "ac", AC_DECK.format(title="AC over every code", f0=F0,
                                           codes=" ".join(str(8 * c1 + c2) for c1, c2 in CODES),
                                           **common))
    network = {int(code): (complex(float(real), float(imag)), float(loss)) for code, real, imag, loss
               in re.findall(r"^network (\d+) (\S+) (\S+) (\S+)$", log, re.MULTILINE)}
    stage = {int(weight): float(imag) for weight, imag
             in re.findall(r"^stage (\d+) (\S+)$", log, re.MULTILINE)}
    if len(network) != 64 or len(stage) != 7:
        raise MeasurementError("the AC pass did not print every code and weight")
    table = {}
    for mode in MODES:
        for c1, c2 in CODES:
            impedance, loss = network[8 * c1 + c2]
            load = 1 / (1 / impedance + 1j * stage[mode])
            table[mode, c1, c2] = (load.real, math.degrees(math.atan2(load.imag, load.real)), loss)
    return table


def candidates(table):
    """Codes near each mode's target: geometric steps from the highest load down to the lowest."""
    chosen = {}
    for mode in MODES:
        usable = {(c1, c2): value for (m, c1, c2), value in table.items()
                  if m == mode and abs(value[1]) <= PHASE_LIMIT_DEG}
        highest = max(value[0] for value in usable.values())
        lowest = min(value[0] for value in usable.values())
        target = highest * (lowest / highest) ** ((mode - 1) / 6)
        ranked = sorted(usable, key=lambda code: abs(math.log(usable[code][0] / target)))
        chosen[mode] = (target, ranked[:CANDIDATES])
    return chosen


def sweep(work, common, vdd, mode, c1, c2):
    tstep = CYCLES / F0
    try:
        run(work / f"sweep_m{mode}_c1_{c1}_c2_{c2}",
            SWEEP_DECK.format(title=f"mode {mode}, c1 {c1}, c2 {c2}", mode=mode, c1=c1, c2=c2, f0=F0,
                              tstep=tstep, tsettle=TSETTLE, pfirst=FIRST[mode], spacing=SPACING,
                              offset=SMALL_SIGNAL_OFFSET, tstop=TSETTLE + STEPS * tstep + 0.2e-9,
                              **common))
        waves = read_wrdata(work / f"sweep_m{mode}_c1_{c1}_c2_{c2}" / "waves",
                            required=("time", "v(emf)", "v(rf_out)", "i(vdd)"))
        powers = staircase_powers(waves["time"], waves["v(emf)"], waves["v(rf_out)"], waves["i(vdd)"],
                                  vdd, steps=STEPS, cycles=CYCLES, t_start=TSETTLE)
        return mode, c1, c2, compression_point(powers.pavs, powers.pout, powers.pdc), ""
    except MeasurementError as error:
        return mode, c1, c2, None, str(error)


def choose(sweeps):
    """Best PAE per mode, from mode 1 up, among codes whose compression point rises."""
    best, floor = {}, -math.inf
    for mode in MODES:
        points = [(c1, c2, point) for m, c1, c2, point, _ in sweeps if m == mode and point is not None]
        if not points:
            continue
        rising = [entry for entry in points if entry[2].ocp1db_dbm > floor]
        pool = rising or [max(points, key=lambda entry: entry[2].ocp1db_dbm)]
        best[mode] = max(pool, key=lambda entry: entry[2].pae_pct)
        floor = best[mode][2].ocp1db_dbm
    return best


def write_table(path, table, chosen, sweeps, best, corner, cpu_minutes):
    lines = [
        "Load-pull table",
        "===============",
        "",
        f"Generated by scripts/loadpull.py (make loadpull) at the {corner} corner at {revision()}, from the drawn banks",
        "and power stage after extraction,",
        f"in {cpu_minutes:.0f} CPU-minutes of ngspice.",
        "",
        "The AC pass gives the load that the devices see in every code: the network alone at the",
        "drain, with the stage's own output susceptance of each mode added. The targets step",
        "geometrically from the highest load of mode 1 down to the lowest of mode 7. Each mode ran a",
        f"compression staircase (steps {SPACING:g} dB apart, {CYCLES} cycles each) at the {CANDIDATES} codes",
        f"nearest its target among those within {PHASE_LIMIT_DEG} degrees of a real load, and the table keeps,",
        "from mode 1 up, the best PAE at the 1 dB compression point at rf_out among the codes whose",
        "compression point lies above the previous mode's.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - c1",
        "     - c2",
        "     - Load (ohm)",
        "     - Network loss (dB)",
        "     - OCP1dB (dBm)",
        "     - PAE (%)",
        "     - Small-signal gain (dB)",
    ]
    for mode in sorted(best):
        c1, c2, point = best[mode]
        resistance, _, loss = table[mode, c1, c2]
        lines += [f"   * - {mode}", f"     - {c1}", f"     - {c2}", f"     - {resistance:.1f}",
                  f"     - {loss:.2f}", f"     - {point.ocp1db_dbm:.2f}", f"     - {point.pae_pct:.1f}",
                  f"     - {point.small_signal_gain_db:.2f}"]
    lines += ["", "Compression sweeps (mode, c1, c2, load in ohm, OCP1dB in dBm, PAE in %, small-signal gain in dB):",
              "", "::", ""]
    for mode, c1, c2, point, reason in sweeps:
        text = (f"{point.ocp1db_dbm:.2f} {point.pae_pct:.1f} {point.small_signal_gain_db:.2f}"
                if point is not None else f"none: {reason}")
        lines.append(f"   {mode} {c1} {c2} {table[mode, c1, c2][0]:.1f} {text}")
    lines += ["", "Reachable loads in mode 1 and mode 7 (rows c1 = 0 to 7, columns c2 = 0 to 7; load in",
              "ohm / phase in degrees):", "", "::", ""]
    for mode in (1, 7):
        lines += load_grid(table, chosen, mode)
    Path(path).write_text("\n".join(lines))


def load_grid(table, chosen, mode):
    lines = [f"   mode {mode}, target {chosen[mode][0]:.1f} ohm"]
    for c1 in range(8):
        lines.append("   " + "  ".join(f"{table[mode, c1, c2][0]:5.1f}/{table[mode, c1, c2][1]:+4.0f}"
                                     for c2 in range(8)))
    return lines + [""]


def write_loads(path, table, chosen, corner):
    title = f"Loads of every bank code at {corner}"
    lines = [title, "=" * len(title), "",
             f"Generated by scripts/loadpull.py --ac-only (make loads) at the {corner} corner at {revision()},",
             "from the drawn banks and power stage after extraction. Each entry is the load that the",
             "devices see at 2.44 GHz, in ohm, and its phase in degrees, for c1 = 0 to 7 (rows) and",
             "c2 = 0 to 7 (columns).", "", "::", ""]
    for mode in (1, 7):
        lines += load_grid(table, chosen, mode)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--output", default=None)
    parser.add_argument("--ac-only", action="store_true",
                        help="only the loads of every code, written to doc/loads_CORNER.rst")
    options = parser.parse_args()
    try:
        common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"loadpull runs under signoff: {missing} is not set")

    try:
        table = loads(work, common)
    except MeasurementError as error:
        sys.exit(f"loadpull: {error}")
    chosen = candidates(table)
    if options.ac_only:
        write_loads(options.output or ROOT / "doc" / f"loads_{corner}.rst", table, chosen, corner)
        for mode in MODES:
            values = [value[0] for (m, _, _), value in table.items() if m == mode and abs(value[1]) <= PHASE_LIMIT_DEG]
            print(f"load_min_m{mode}_ohm = {min(values):.3f}")
            print(f"load_max_m{mode}_ohm = {max(values):.3f}")
        return
    cases = [(mode, c1, c2) for mode, (_, codes) in chosen.items() for c1, c2 in codes]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        sweeps = list(pool.map(lambda case: sweep(work, common, vdd, *case), cases))
    best = choose(sweeps)
    usage = os.times()
    write_table(options.output or ROOT / "doc" / "loadpull.rst", table, chosen, sweeps, best, corner,
                (usage.children_user + usage.children_system) / 60)
    for mode, (c1, c2, point) in sorted(best.items()):
        print(f"best_c1_m{mode} = {c1}")
        print(f"best_c2_m{mode} = {c2}")
        print(f"best_pae_m{mode}_pct = {point.pae_pct:.3f}")
        print(f"best_ocp1db_m{mode}_dbm = {point.ocp1db_dbm:.3f}")
    if len(best) != len(MODES):
        sys.exit("some mode has no code with a compression point")


main()
