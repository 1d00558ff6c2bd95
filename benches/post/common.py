"""Shared set-up of the bench post-processing scripts."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoyden_measure import MeasurementError  # noqa: E402


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
