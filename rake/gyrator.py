"""Large-signal figures of the gyrator: net lead at 1 MHz and the amplitude it was read at."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, fundamental_peak, phase_deg
from .spicedata import read_table

CODES = (17, 32)
HIGH_CODE = 58
FREQ = 1e6
PERIODS = 5
SETTLED_DEG = 0.02

# peak at bp that the deck aims for, and the band a reading must fall in
TARGET_PEAK = 0.2
PEAK_BAND = (0.1, 0.3)

# V_C1 over V_BP at 1 MHz above which the high code is outside the buffers' range
RANGE_RATIO = 2.0


def net_lead(time, current, voltage, freq, periods=PERIODS, settled=SETTLED_DEG):
    """Lead of current over voltage at freq less 90 degrees, from the last periods.

    A lossless inductor reads 0 and a lossy one leads. The periods before are read
    as well, and a change of more than `settled` degrees between the two means the
    record has not settled.
    """
    time, current, voltage = (np.asarray(array, float) for array in (time, current, voltage))
    if time.size != current.size or time.size != voltage.size:
        raise MeasurementError("series differ in length")
    last = phase_deg(time, current, voltage, freq, periods) + 90
    before = time <= time[-1] - periods / freq * (1 - 1e-9)
    earlier = phase_deg(time[before], current[before], voltage[before], freq, periods) + 90
    if abs(last - earlier) > settled:
        raise MeasurementError(f"the lead moved from {earlier:.3f} to {last:.3f} deg over the last periods")
    return last


def read_lead(folder, code):
    """Net lead and V_BP peak of one code's record, or MeasurementError."""
    table = read_table(folder / f"lead{code}.txt", ["time", "i(vprobe)", "v(bp)", "v(vbp)"])
    peak = fundamental_peak(table["time"], table["v(bp)"], FREQ, PERIODS)
    if not PEAK_BAND[0] <= peak <= PEAK_BAND[1]:
        raise MeasurementError(f"bp reads {1e3 * peak:.1f} mV peak, not near {1e3 * TARGET_PEAK:.0f} mV")
    lead = net_lead(table["time"], table["i(vprobe)"], table["v(bp)"], FREQ)
    return lead, fundamental_peak(table["time"], table["v(vbp)"], FREQ, PERIODS), peak


def high_code_in_range(folder):
    """Whether the deck ran the high code, from the V_C1 to V_BP ratio that it wrote."""
    table = read_table(folder / f"ratio{HIGH_CODE}.txt", ["frequency", "ratio"])
    ratio = float(table["ratio"][-1])
    if not np.isfinite(ratio) or ratio <= 0:
        raise MeasurementError(f"the V_C1 to V_BP ratio at code {HIGH_CODE} reads {ratio}")
    return ratio <= RANGE_RATIO, ratio


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failures = []
    cases = [(code, "net_lead_deg") for code in CODES]
    in_range, ratio = high_code_in_range(folder)
    if in_range:
        cases.append((HIGH_CODE, "net_lead_high_deg"))
    else:
        print(f"code {HIGH_CODE}: not run, V_C1 would be {ratio:.2f} times V_BP", file=sys.stderr)
    for code, figure in cases:
        try:
            lead, vbp, peak = read_lead(folder, code)
        except MeasurementError as error:
            failures.append(f"code {code}: {error}")
            continue
        print(f"{figure} = {lead:.4f}")
        print(f"vbp_peak_mv = {1e3 * vbp:.1f}")
        print(f"code {code}: net lead {lead:.4f} deg at {1e3 * peak:.1f} mV peak at bp", file=sys.stderr)
    if failures:
        sys.exit("gyrator: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"gyrator: {error}")
