# Reader of the tables that wrdata writes with wr_singlescale and wr_vecnames
import os

import numpy as np


def read_table(path, names, fail):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            fail(f"unreadable {path}: {error}")
    if header != names:
        wrong = [(k, h, n) for k, (h, n) in enumerate(zip(header, names)) if h != n]
        where = f"column {wrong[0][0]} is {wrong[0][1]}, expected {wrong[0][2]}" if wrong else "the column count differs"
        fail(f"{path}: {where}")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        fail(f"{path} is garbled")
    return data
