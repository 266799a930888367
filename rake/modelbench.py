"""Model benches: block benches for the model's parameters, then the model against the whole circuit at
eight codes, or the model's calibration over the block benches' mismatch samples (argument residue).

Run by signoff as command benches at each corner. The decks are benches/model_*.sp and the
comparator's own deck. The parameters go to model_parameters.json in $SIGNOFF_DIR, and the
model is built from that file.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, ngspice
from .resonator import fill
from .spicedata import read_complex, read_table

ROOT = Path(__file__).resolve().parent.parent
MEASURED_CODE = 32
RANGE_CODE = 32
CODES = (1, 4, 9, 16, 25, 36, 49, 63)
SAMPLES = (1, 2, 3, 4, 5, 6)
DELAY = re.compile(r"^delay_ns = (\S+)$", re.M)
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)


def run(folder, paths, name, runs, **params):
    text = (ROOT / "benches" / f"model_{name}.sp").read_text()
    ngspice.run(folder, f"model_{name}", fill(text, paths, params), runs=runs)


def comparator(folder, paths):
    """Mean of the comparator deck's rising and falling delays, and its offset, in seconds and volts."""
    title, _, body = (ROOT / "benches" / "comparator.sp").read_text().partition("\n")
    text = f"{title}\n.include \"{paths['SIGNOFF_HEADER']}\"\n.include \"{paths['SIGNOFF_NETLIST']}\"\n{body}"
    log = ngspice.run(folder, "model_comparator", text).read_text()
    delays = [float(value) for value in DELAY.findall(log)]
    offsets = [float(value) for value in OFFSET.findall(log)]
    if len(delays) != 3 or len(offsets) != 1:
        raise measure.MeasurementError(f"the comparator deck printed {len(delays)} delays and {len(offsets)} offsets, not 3 and 1")
    return 1e-9 * float(np.mean(delays)), 1e-3 * offsets[0]


def sample_header(folder, header, seed):
    """A copy of the corner's header with mismatch switched on at a fixed seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise measure.MeasurementError(f"{header} does not set the mismatch switch and the seed once each")
    path = folder / f"header_sample_{seed}.spice"
    path.write_text(text)
    return path


def _same_grid(*tables):
    freq = tables[0]["frequency"]
    for table in tables[1:]:
        if table["frequency"].shape != freq.shape or not np.allclose(table["frequency"], freq, rtol=1e-6):
            raise measure.MeasurementError("the block benches swept different frequencies")
    return freq


def parameters(folder, paths, temp_c, noise=None):
    """Run the block benches and gather the model's parameters; noise densities from another run may be given."""
    run(folder, paths, "follower", runs=3, code=MEASURED_CODE)
    run(folder, paths, "buffer", runs=1)
    run(folder, paths, "tank", runs=3)

    # ladder unit and switch from the node voltages with every leg into x
    ladder = read_complex(folder / "ladder.txt", ["v(in)", "v(xf.xladder_a4)", "v(xf.xladder_l5)", "v(xf.x)", "i(vladder)"])
    v_in, v_a4, v_l5, v_x = (ladder[name][0].real for name in ("v(in)", "v(xf.xladder_a4)", "v(xf.xladder_l5)", "v(xf.x)"))
    current = -ladder["i(vladder)"][0].real
    unit = ((v_in - v_l5) / 2 + (v_in - v_a4)) / current
    switch = (v_l5 - v_x) / ((v_in - v_l5) / (2 * unit))

    follower = read_complex(folder / "follower.txt", ["v(xf.x)", "i(vzn)", "i(vzp)"])
    outputs = read_complex(folder / "outputs.txt", ["v(zn)", "i(vzn)", "v(zp)", "i(vzp)"])
    buffer = read_complex(folder / "buffer.txt", ["v(in1)", "v(out1)", "i(vin1)", "v(hp)", "v(in2)", "v(out2)", "i(vin2)"])
    source = read_complex(folder / "input.txt", ["i(vbp)"])
    tank = read_complex(folder / "tank.txt", ["v(bp)", "i(vbp)", "v(vc1)", "i(vc1)"])
    calibrating = read_complex(folder / "calibrating.txt", ["v(bp)", "i(vbp)"])
    freq = _same_grid(follower, outputs, buffer, source, tank, calibrating)

    # the injected current enters x; zn sources it and zp sinks it
    curves = {
        "x_impedance": follower["v(xf.x)"],
        "gain_zn": follower["i(vzn)"],
        "gain_zp": -follower["i(vzp)"],
        "admittance_zn": -outputs["i(vzn)"] / outputs["v(zn)"],
        "admittance_zp": -outputs["i(vzp)"] / outputs["v(zp)"],
        "buffer1_gain": buffer["v(out1)"] / buffer["v(in1)"],
        "buffer2_gain": buffer["v(out2)"] / buffer["v(in2)"],
        "buffer_input": -buffer["i(vin1)"] / buffer["v(in1)"],
        "highpass": buffer["v(hp)"] / buffer["v(out1)"],
        "source": source["i(vbp)"],
        "tank": -tank["i(vbp)"] / tank["v(bp)"],
        "tank_calibrating": -calibrating["i(vbp)"] / calibrating["v(bp)"],
        "c1": -tank["i(vc1)"] / tank["v(vc1)"],
    }

    densities = noise if noise is not None else noise_densities(folder, paths)
    for name, values in densities.items():
        if values.shape != freq.shape:
            raise measure.MeasurementError(f"{name} has {values.size} points where the AC sweeps have {freq.size}")

    delay, offset = comparator(folder, paths)
    return model.Parameters(freq, curves, densities, temp_c, float(unit), float(switch), MEASURED_CODE, delay, offset)


def noise_densities(folder, paths):
    """Noise of the followers' outputs, the buffer's input and vcm, with rake_bias feeding them."""
    run(folder, paths, "noise", runs=6, code=MEASURED_CODE)
    densities = {}

    # output current read across the 1k sense resistors
    for name in ("noise_zn", "noise_zp", "noise_zn_full", "noise_zp_full"):
        densities[name] = read_table(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])["onoise_spectrum"] / 1e3
    densities["noise_buffer"] = read_table(folder / "noise_buffer.txt", ["frequency", "inoise_spectrum"])["inoise_spectrum"]
    densities["noise_vcm"] = read_table(folder / "noise_vcm.txt", ["frequency", "onoise_spectrum"])["onoise_spectrum"]
    return densities


def transistors(folder, paths, noise_code):
    """f0 of the whole circuit at each of the eight codes, and its noise at noise_code."""
    run(folder, {**paths, "ROOT": ROOT}, "ac", runs=1 + len(CODES), code=noise_code)
    f0 = {}
    for code in CODES:
        ac = read_complex(folder / f"ac_{code}.txt", ["v(vbp)"])
        f0[code], _ = measure.bandpass_f0(ac["frequency"], ac["v(vbp)"])
    noise = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    rms = measure.integrated_noise(noise["frequency"], noise["onoise_spectrum"], *model.NOISE_BAND)
    return f0, rms


def agreement(folder, paths, temp_c):
    """The model against the transistors at eight codes, and the noise that each gives."""
    measured = parameters(folder, paths, temp_c)
    measured.save(folder / "model_parameters.json")
    corner = model.Corner(model.load(folder / "model_parameters.json"))

    table = corner.code_table(RANGE_CODE)
    (folder / "code_table.txt").write_text("".join(f"{key} {value:.2f}\n" for key, value in table.items()))
    code, residue = corner.calibrate(RANGE_CODE)
    noise_model, each = corner.noise_rms(code, RANGE_CODE)
    f0_transistors, noise_transistors = transistors(folder, paths, code)
    f0_model = {key: table[key] for key in CODES}
    worst, worst_code = model.largest_difference(f0_model, f0_transistors)

    print(f"f0_error_pct = {worst:.4f}")
    print(f"worst_code = {worst_code}")
    for key in CODES:
        print(f"f0_code{key}_khz = {f0_transistors[key] / 1e3:.2f}")
        print(f"f0_model_code{key}_khz = {f0_model[key] / 1e3:.2f}")
    print(f"code = {code}")
    print(f"residue_pct = {residue:.4f}")
    print(f"q = {corner.q(code, RANGE_CODE):.3f}")
    print(f"noise_model_uv = {noise_model * 1e6:.2f}")
    print(f"noise_uv = {noise_transistors * 1e6:.2f}")
    print(f"unit_ohm = {measured.unit_ohm:.1f}")
    print(f"switch_ohm = {measured.switch_ohm:.2f}")
    print(f"comparator_delay_ns = {1e9 * measured.delay_s:.3f}")
    print("noise by block, uV rms: " + ", ".join(f"{name} {value * 1e6:.1f}" for name, value in each.items()), file=sys.stderr)
    print("code table, kHz: " + " ".join(f"{key}:{value / 1e3:.1f}" for key, value in table.items()), file=sys.stderr)


def residue(folder, paths, temp_c):
    """The code and f0 that calibration leaves over the block benches' own mismatch samples."""
    measured = parameters(folder, paths, temp_c)
    nominal = model.Corner(measured).calibrate(RANGE_CODE)
    results = []
    for seed in SAMPLES:
        place = folder / f"sample_{seed}"
        place.mkdir(exist_ok=True)
        header = sample_header(place, paths["SIGNOFF_HEADER"], seed)

        # quantisation and the detector's offset move with mismatch; noise needs no new run
        sample = parameters(place, {**paths, "SIGNOFF_HEADER": header}, temp_c, measured.densities)
        sample.save(place / "model_parameters.json")
        results.append((model.Corner(model.load(place / "model_parameters.json")).calibrate(RANGE_CODE), sample.offset_v))

    errors = [error for (_, error), _ in results]
    print(f"code = {nominal[0]}")
    print(f"residue_pct = {nominal[1]:.4f}")
    print(f"residue_min_pct = {min(errors):.4f}")
    print(f"residue_max_pct = {max(errors):.4f}")
    print(f"residue_spread_pct = {max(errors) - min(errors):.4f}")
    print(f"residue_worst_pct = {measure.largest_magnitude(errors):.4f}")
    print(f"offset_max_mv = {1e3 * max(abs(offset) for _, offset in results):.3f}")
    for seed, ((code, error), offset) in zip(SAMPLES, results):
        print(f"sample {seed}: code {code}, f0 {error:+.2f} %, comparator offset {1e3 * offset:+.2f} mV", file=sys.stderr)


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    if argv == ["residue"]:
        residue(folder, paths, temp_c)
    elif not argv:
        agreement(folder, paths, temp_c)
    else:
        raise measure.MeasurementError(f"unknown arguments {' '.join(argv)}; give none, or residue")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasurementError as error:
        sys.exit(f"model: {error}")
