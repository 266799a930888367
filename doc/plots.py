"""Generates the datasheet's plots (doc/plot_*.png) from the run folders of one whole sign-off run.

    python3 doc/plots.py build/signoff/rake_tune/spec "commit 1234abc"

The second argument names the run, and every plot prints it with this script's name. matplotlib is
needed here only (doc/requirements.txt), and CI does not run this script.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rake import measure  # noqa: E402
from rake.resonator import BITS  # noqa: E402
from rake.spicedata import read_complex, read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
OUT = Path(__file__).resolve().parent
SIZE = (6.4, 4.0)


def figure_value(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise measure.MeasurementError(f"the log gives {name} {len(found)} times")
    return float(found[0])


def label(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)


def finish(figure, name, run):
    figure.text(0.99, 0.01, f"doc/plots.py, {run}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / f"plot_{name}.png", dpi=110, metadata={"Software": "doc/plots.py", "Description": f"generated from {run}"})
    plt.close(figure)


def response(spec, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "resonator" / corner
        code = int(figure_value((folder / "command.log").read_text(), "code"))
        ac = read_complex(folder / "ac.txt", ["v(vbp)", "v(vlp)"])
        khz = ac["frequency"] / 1e3
        axis.plot(khz, 20 * np.log10(np.abs(ac["v(vbp)"])), color=COLOURS[corner], label=f"{corner}, code {code}")
        axis.plot(khz, 20 * np.log10(np.abs(ac["v(vlp)"])), color=COLOURS[corner], linestyle="--")
    axis.set_xscale("log")
    axis.set_ylim(-30, 10)
    label(axis, "frequency (kHz)", "gain from vin (dB)", "vbp (solid) and vlp (dashed) at the calibrated code")
    finish(figure, "response", run)


def noise(spec, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "resonator" / corner
        table = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
        axis.plot(table["frequency"] / 1e3, table["onoise_spectrum"] * 1e9, color=COLOURS[corner], label=corner)
    axis.set_xscale("log")
    axis.set_yscale("log")
    label(axis, "frequency (kHz)", "noise at vbp (nV/rtHz)", "output noise at the calibrated code, from .noise")
    finish(figure, "noise", run)


def code_table(spec, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "model" / corner
        rows = np.loadtxt(folder / "code_table.txt", ndmin=2)
        if rows.shape[1] != 2 or rows.shape[0] != 63:
            raise measure.MeasurementError(f"{folder / 'code_table.txt'} does not hold 63 codes")
        axis.plot(rows[:, 0], rows[:, 1] / 1e3, color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        log = (folder / "command.log").read_text()
        codes = sorted(int(code) for code in re.findall(r"^f0_code(\d+)_khz = ", log, re.M))
        points = [figure_value(log, f"f0_code{code}_khz") for code in codes]
        axis.plot(codes, points, "o", color=COLOURS[corner], markersize=4)
    axis.axhline(1000, color="grey", linewidth=0.8)
    label(axis, "code", "f0 (kHz)", "f0 against code: model (lines) and transistors (points)")
    finish(figure, "code_table", run)


def calibration(spec, run):
    folder = spec / "resonator" / "tt"
    names = ["time", "v(en)", "v(done)", "v(vbp)", "v(vcm)"] + [f"v({bit})" for bit in BITS]
    table = read_table(folder / "calibration.txt", names)
    time = table["time"] * 1e6
    vdd = float(np.max(table["v(en)"]))
    code = sum(2 ** (len(BITS) - 1 - place) * (table[f"v({bit})"] > vdd / 2) for place, bit in enumerate(BITS))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    top.plot(time, (table["v(vbp)"] - table["v(vcm)"]) * 1e3, color="black", linewidth=0.5)
    top.set_ylabel("vbp - vcm (mV)")
    top.set_title("calibration from enable at tt")
    top.grid(True, alpha=0.3)
    bottom.step(time, code, where="post", color="tab:blue", label="code")
    bottom.plot(time, table["v(done)"] / vdd * 63, color="tab:red", linewidth=0.8, label="done (high at 63)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(0, 66)
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8, loc="lower right")
    finish(figure, "calibration", run)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, run = Path(argv[0]), argv[1]
    for plot in (response, noise, code_table, calibration):
        plot(spec, run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasurementError, OSError) as error:
        sys.exit(f"plots: {error}")
