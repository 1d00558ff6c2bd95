"""OCP1dB, PAE and DC power from the drive staircases of the compression benches."""

import sys

from common import main, report, run_folder, corner_vdd
from hoyden_measure import read_wrdata, staircase_powers, compression_point, MeasurementError

TSETTLE = 2e-9


def measure(mode):
    waves = read_wrdata(run_folder() / f"compression_m{mode}.txt",
                        required=("time", "v(emf)", "v(rf_out)", "i(vdd)"))
    powers = staircase_powers(waves["time"], waves["v(emf)"], waves["v(rf_out)"], waves["i(vdd)"],
                              corner_vdd(), t_start=TSETTLE, drawn=-1)
    return compression_point(powers.pavs, powers.pout, powers.pdc)


def body():
    modes = [int(word) for word in sys.argv[1:]]
    if not modes:
        raise MeasurementError("no mode given")
    points = {mode: measure(mode) for mode in modes}

    if len(modes) == 1:
        point = points[modes[0]]
        report("ocp1db_dbm", point.ocp1db_dbm)
        report("pae_pct", point.pae_pct)
        report("pdc_mw", point.pdc_mw)
        report("gain_ss_db", point.small_signal_gain_db)
        report("icp1db_dbm", point.icp1db_dbm)
        return

    for mode, point in points.items():
        report(f"ocp1db_m{mode}_dbm", point.ocp1db_dbm)
        report(f"pae_m{mode}_pct", point.pae_pct)
    if modes != list(range(modes[0], modes[0] + len(modes))):
        raise MeasurementError(f"modes must be consecutive: {modes}")
    rises = [points[mode + 1].ocp1db_dbm - points[mode].ocp1db_dbm for mode in modes[:-1]]
    report("ocp1db_rise_min_db", min(rises))


main(body)
