"""Start-up bench figures: the time from a start event until every listed signal stays in its band."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .spicedata import read_table

# signal, relative band on its final value or absolute band in volts
CASES = {
    "enable": (1e-6, [("i(vdd)", 0.02, None)] + [(node, None, 0.009) for node in ("v(vcm)", "v(xip.bp)", "v(xip.vc1)", "v(vbp)", "v(vlp)")]),
    "ramp": (6e-6, [("i(vddr)", 0.02, None)] + [(node, None, 0.009) for node in ("v(vcmr)", "v(xipr.bp)", "v(xipr.vc1)", "v(vbpr)", "v(vlpr)")]),
}


def settle_time(time, values, start, relative=None, absolute=None, final_window=1e-6):
    """Time after start at which the signal last leaves its band about its final value."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasurementError("settling needs a finite record")
    if (relative is None) == (absolute is None):
        raise MeasurementError("give either a relative or an absolute band")
    if time[-1] - final_window <= start:
        raise MeasurementError("the record ends before the signal could settle")
    final = float(np.mean(values[time >= time[-1] - final_window]))
    band = absolute if absolute is not None else relative * abs(final)
    outside = np.nonzero((time >= start) & (np.abs(values - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] >= time[-1] - final_window:
        raise MeasurementError("the signal is still outside its band at the end of the record")
    return float(time[last + 1] - start)


def main():
    names = [name for _, signals in CASES.values() for name, _, _ in signals]
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", ["time"] + names)
    for case, (start, signals) in CASES.items():
        times = {name: settle_time(table["time"], table[name], start, relative, absolute) for name, relative, absolute in signals}
        slowest = max(times, key=times.get)
        print(f"settle_us = {times[slowest] * 1e6:.3f}")
        print(f"{case}: slowest is {slowest}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup: {error}")
