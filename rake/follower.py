"""Follower large-signal figures: each Z current's THD at 1 MHz and the X swing, from follower_large.txt."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, fundamental_peak, thd_db
from .spicedata import read_table

FREQ = 1e6
PERIODS = 5
FOLLOWERS = {"f1": ("i(viz1)", "v(xf1.x)"), "f2": ("i(viz2)", "v(xf2.x)")}


def figures(table):
    """THD of each Z current, its peak, and the largest excursion of X from vcm, over the last periods."""
    time = table["time"]
    window = time >= time[-1] - PERIODS / FREQ * (1 - 1e-9)
    result = {}
    for name, (current, x) in FOLLOWERS.items():
        result[f"{name}_thd_db"] = thd_db(time, table[current], FREQ, periods=PERIODS)
        result[f"{name}_peak_ua"] = 1e6 * fundamental_peak(time, table[current], FREQ, periods=PERIODS)
        excursion = table[x][window] - table["v(vcm)"][window]
        if excursion.size == 0 or not np.all(np.isfinite(excursion)):
            raise MeasurementError(f"no finite record of {x}")
        result[f"{name}_x_mv"] = 1e3 * float(np.max(np.abs(excursion)))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [signal for pair in FOLLOWERS.values() for signal in pair]
    table = read_table(folder / "follower_large.txt", ["time"] + names + ["v(vcm)"])
    for name, value in figures(table).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"follower_large: {error}")
