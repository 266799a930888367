"""Resonator bench: calibration from enable, then AC, noise, a 200 mV transient and an overload at the calibrated code.

Run by signoff as a command bench, once for each corner and mismatch sample. The decks are
benches/resonator_*.sp. This module fills in the corner's header and cells, the code and f0,
runs the decks in $SIGNOFF_DIR and prints the figures to stdout. A mismatch sample, which
signoff marks by setting SIGNOFF_SEED, runs only the decks of the figures that rows read over
samples: the calibration, the AC sweep and the 200 mV transient. With the argument ends, the
bench runs the calibration and the AC sweeps with the outputs unloaded and loaded, and nothing else.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .spicedata import read_complex, read_table

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = 1e6
FIRST_EDGE = 0.5e-6
BITS = ["c5", "c4", "c3", "c2", "c1", "c0"]
PERIODS = 10

# the logic votes on comparator samples that are two edges old, so the 16 votes of a step
# are the samples from 17 to 2 edges before the edge that ends the step
VOTES = 16
VOTE_LAG = 2
STEP = 19


def fill(text, paths, params):
    """A deck with its path names replaced and the given .param values set."""
    for name, path in paths.items():
        if f"${name}" not in text:
            raise measure.MeasurementError(f"the deck does not include ${name}")
        text = text.replace(f"${name}", str(path))
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){name}=\S+", re.I | re.M)
        text, found = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", text)
        if found != 1:
            raise measure.MeasurementError(f"the deck sets .param {name} {found} times, not once")
    return text


def run(folder, paths, name, runs=1, **params):
    text = (ROOT / "benches" / f"resonator_{name}.sp").read_text()
    ngspice.run(folder, name, fill(text, paths, params), runs=runs)


def _first_rise(time, values, level):
    above = np.nonzero(values > level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasurementError("the signal never rises through its threshold")
    index = above[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def calibrate(folder, paths, vdd):
    period = 1 / CLOCK_HZ
    run(folder, paths, "calibration", tfirst=f"{FIRST_EDGE:g}", tclk=f"{period:g}")
    bits = [f"v({bit})" for bit in BITS]
    table = read_table(folder / "calibration.txt", ["time", "v(en)", "v(done)", "v(sat)", "v(vbp)", "v(vcm)", "v(xip.vbpd)"] + bits)
    time = table["time"]
    enabled = _first_rise(time, table["v(en)"], vdd / 2)
    finished = _first_rise(time, table["v(done)"], vdd / 2)
    code = measure.code_from_levels([table[bit][-1] for bit in bits], vdd)
    saturated = measure.code_from_levels([table["v(sat)"][-1]], vdd)
    cycles = measure.cycles_between(enabled, finished, FIRST_EDGE, period)

    # dc error at the comparator's inputs over each step's votes, the largest of the six steps;
    # vbp's own offset ahead of the high-pass over the last step
    last_vote = measure.last_edge(finished, FIRST_EDGE, period) - VOTE_LAG * period
    detector = table["v(xip.vbpd)"] - table["v(vcm)"]
    steps = [last_vote - later * STEP * period for later in range(len(BITS))]
    error = measure.largest_magnitude([measure.mean_over_periods(time, detector, end, VOTES, period) for end in steps])
    offset = measure.mean_over_periods(time, table["v(vbp)"] - table["v(vcm)"], last_vote, VOTES, period)
    return code, cycles, saturated, error, offset


def small_signal(folder, paths, code, deck="ac"):
    """f0 and gain at V_BP, with the outputs unloaded (ac) or at their largest loads (loaded)."""
    run(folder, paths, deck, code=code)
    ac = read_complex(folder / f"{deck}.txt", ["v(vbp)"])
    return measure.bandpass_f0(ac["frequency"], ac["v(vbp)"])


def noise_and_spread(folder, paths, code):
    run(folder, paths, "noise", runs=2, code=code)
    noise = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    rms = measure.integrated_noise(noise["frequency"], noise["onoise_spectrum"], 100e3, 10e6)
    before = read_complex(folder / "precal.txt", ["v(vbp)"])
    f0_before, _ = measure.bandpass_f0(before["frequency"], before["v(vbp)"])
    return rms, f0_before


def distortion(path, f0):
    """THD at vbp and vlp over the last periods of the 200 mV transient, and its largest swing."""
    nodes = ["v(vbp)", "v(vlp)", "v(xip.bp)", "v(xip.vc1)", "v(xip.vc1b)"]
    table = read_table(path, ["time", "v(vcm)"] + nodes)
    time = table["time"]
    window = time >= time[-1] - PERIODS / f0
    thd = measure.thd_db(time, table["v(vbp)"], f0, periods=PERIODS)
    thd_vlp = measure.thd_db(time, table["v(vlp)"], f0, periods=PERIODS)
    reference = float(np.mean(table["v(vcm)"][window]))
    worst, swing = measure.largest_swing({node: table[node][window] for node in nodes}, reference)
    return thd, thd_vlp, swing, worst, table


def large_signal(folder, paths, code, f0):
    run(folder, paths, "large", code=code, fin=f"{f0:.6g}")
    return distortion(folder / "thd.txt", f0)


def overload(folder, paths, code, f0, plain):
    run(folder, paths, "overload", code=code, fin=f"{f0:.6g}")
    table = read_table(folder / "overload.txt", ["time", "v(vbp)"])
    return measure.largest_difference(table["time"], table["v(vbp)"], plain["time"], plain["v(vbp)"], f0, periods=PERIODS)


def bench_mode(arguments):
    """The bench's mode from its command line: the whole bench, or ends for calibration and gain alone."""
    if arguments in ([], ["ends"]):
        return arguments[0] if arguments else ""
    raise measure.MeasurementError(f"unknown arguments {' '.join(arguments)}; the bench takes none or ends")


def sample_run(environment):
    """Whether signoff runs this bench for a mismatch sample rather than the plain corner."""
    return bool(environment.get("SIGNOFF_SEED", "").strip())


def main(mode=""):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = ROOT / "build" / "logic" / "rake_cal"
    if not logic.exists():
        raise measure.MeasurementError(f"{logic} is not built; run make logic")
    link = folder / "rake_cal"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)

    paths = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
    sample = sample_run(os.environ)
    code, cycles, saturated, dc_error, vbp_offset = calibrate(folder, paths, vdd)
    f0, gain = small_signal(folder, paths, code)

    # calibration and gain alone, for the ends of supply and temperature
    if mode == "ends":
        _, gain_loaded = small_signal(folder, paths, code, "loaded")
        print(f"code = {code}")
        print(f"lock_cycles = {cycles}")
        print(f"f0_error_pct = {100 * (f0 - CLOCK_HZ) / CLOCK_HZ:.4f}")
        print(f"gain_db = {gain:.4f}")
        print(f"gain_loaded_db = {gain_loaded:.4f}")
        return

    thd, thd_vlp, swing, worst, plain = large_signal(folder, paths, code, f0)

    print(f"code = {code}")
    print(f"sat = {saturated}")
    print(f"lock_cycles = {cycles}")
    print(f"f0_khz = {f0 / 1e3:.3f}")
    print(f"f0_error_pct = {100 * (f0 - CLOCK_HZ) / CLOCK_HZ:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"thd_db = {thd:.3f}")
    print(f"thd_vlp_db = {thd_vlp:.3f}")
    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"dc_error_mv = {dc_error * 1e3:.3f}")
    print(f"vbp_offset_mv = {vbp_offset * 1e3:.3f}")

    # no row reads noise, the spread at code 32, the loaded gain or the overload over mismatch samples
    if sample:
        print("resonator: mismatch sample, so the noise analysis, the sweep at code 32, the loaded sweep and the "
              "overload transient are left out", file=sys.stderr)
    else:
        _, gain_loaded = small_signal(folder, paths, code, "loaded")
        rms, f0_before = noise_and_spread(folder, paths, code)
        recovery = overload(folder, paths, code, f0, plain)
        print(f"gain_loaded_db = {gain_loaded:.4f}")
        print(f"precal_error_pct = {100 * (f0_before - CLOCK_HZ) / CLOCK_HZ:.4f}")
        print(f"noise_uv = {rms * 1e6:.3f}")
        print(f"overload_recovery_mv = {recovery * 1e3:.4f}")
    print(f"swing node: {worst}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(bench_mode(sys.argv[1:]))
    except measure.MeasurementError as error:
        sys.exit(f"resonator: {error}")
