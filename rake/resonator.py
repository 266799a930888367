"""Resonator bench: calibration from enable, then AC, noise and a 200 mV transient at the calibrated code.

Run by signoff as a command bench, once for each corner and mismatch sample. The decks include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, work in $SIGNOFF_DIR, and the figures go to stdout.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .spicedata import read_complex, read_table

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = 1e6
FIRST_EDGE = 0.5e-6
ENABLE_AT = 1e-6
CAL_STOP = 132e-6
RANGE_CODE = 32
BITS = ["c5", "c4", "c3", "c2", "c1", "c0"]

CIRCUIT = """\
.include "{header}"
.include "{netlist}"
.include "{root}/spice/rake_core.spice"
.include "{root}/spice/rake_analog.spice"

vsupply vdd 0 {{vdd}}
iref vdd ibias 10u
xip vdd 0 en ibias vin clk cal c5 c4 c3 c2 c1 c0 r5 r4 r3 r2 r1 r0 vbp vlp vcm cmp ready rake_analog
{range}
"""

CALIBRATION = """\
rake-tune calibration from enable
{circuit}
* enable and clock with real edges and source resistance
ven ens 0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
ren ens en 100
vclk clks 0 pulse(0 {{vdd}} {first_edge} 2n 2n 498n 1u)
rclk clks clk 50
vvin vins 0 {{vdd/2}}
rvin vins vin 500

* calibration logic
aadc [cmp ready en clk] [dcmp dready den dclk] adcbridge
.model adcbridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
alogic [dcmp dready den dclk] [dsat ddone dc5 dc4 dc3 dc2 dc1 dc0 dcal] rakecal
.model rakecal d_cosim simulation="ivlng" sim_args=["rake_cal"]
adac [dsat ddone dc5 dc4 dc3 dc2 dc1 dc0 dcal] [sat done c5 c4 c3 c2 c1 c0 cal] dacbridge
.model dacbridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n)

.save v(en) v(clk) v(done) v(sat) v(cal) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(ready) v(vbp) v(vcm)
.control
set wr_singlescale
set wr_vecnames
tran 5n {stop} 0 10n
wrdata calibration.txt v(en) v(done) v(sat) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
"""

STATIC = """\
{title}
{circuit}
* calibrated code, vin selected, clock idle
.param {code_params}
{code_sources}
vcal cal 0 0
ven en 0 {{vdd}}
vclk clk 0 0
{vin}
"""

SMALL_SIGNAL = STATIC + """\
.control
set wr_singlescale
set wr_vecnames
ac dec 400 300k 3meg
wrdata ac.txt v(vbp)
noise v(vbp) vvin dec 50 100k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
{precal}
ac dec 400 200k 5meg
wrdata precal.txt v(vbp)
.endc
.end
"""

LARGE_SIGNAL = STATIC + """\
.save v(vbp) v(vlp) v(vcm) v(xip.bp) v(xip.vc1) v(xip.vc1b)
.control
set wr_singlescale
set wr_vecnames
tran 2n {stop} 0 5n
wrdata thd.txt v(vbp) v(vlp) v(vcm) v(xip.bp) v(xip.vc1) v(xip.vc1b)
.endc
.end
"""


def _range_sources():
    bits = [(RANGE_CODE >> (5 - index)) & 1 for index in range(6)]
    return "\n".join(f"vr{5 - index} r{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits))


def _code_deck(template, code, **more):
    params = " ".join(f"b{5 - index}={(code >> (5 - index)) & 1}" for index in range(6))
    sources = "\n".join(f"v{bit} {bit} 0 {{b{5 - index}*vdd}}" for index, bit in enumerate(BITS))
    return template.format(code_params=params, code_sources=sources, **more)


def _first_rise(time, values, level):
    above = np.nonzero(values > level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasurementError("the signal never rises through its threshold")
    index = above[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def calibrate(folder, circuit, vdd):
    deck = CALIBRATION.format(circuit=circuit, enable=ENABLE_AT, enable_end=ENABLE_AT + 2e-9,
                              first_edge=FIRST_EDGE, stop=CAL_STOP)
    ngspice.run(folder, "calibration", deck)
    table = read_table(folder / "calibration.txt", ["time", "v(en)", "v(done)", "v(sat)"] + [f"v({bit})" for bit in BITS])
    time = table["time"]
    enabled = _first_rise(time, table["v(en)"], vdd / 2)
    finished = _first_rise(time, table["v(done)"], vdd / 2)
    code = measure.code_from_levels([table[f"v({bit})"][-1] for bit in BITS], vdd)
    saturated = measure.code_from_levels([table["v(sat)"][-1]], vdd)
    cycles = measure.cycles_between(enabled, finished, FIRST_EDGE, 1 / CLOCK_HZ)
    return code, cycles, saturated


def small_signal(folder, circuit, code):
    vin = "vvin vins 0 dc {vdd/2} ac 1\nrvin vins vin 500"
    precal = "\n".join(f"alterparam b{5 - index}={(32 >> (5 - index)) & 1}" for index in range(6)) + "\nreset"
    deck = _code_deck(SMALL_SIGNAL, code, title="rake-tune small signal at the calibrated code",
                      circuit=circuit, vin=vin, precal=precal)
    ngspice.run(folder, "small_signal", deck, runs=3)
    ac = read_complex(folder / "ac.txt", ["v(vbp)"])
    f0, gain = measure.bandpass_f0(ac["frequency"], ac["v(vbp)"])
    noise = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    rms = measure.integrated_noise(noise["frequency"], noise["onoise_spectrum"], 100e3, 10e6)
    before = read_complex(folder / "precal.txt", ["v(vbp)"])
    f0_before, _ = measure.bandpass_f0(before["frequency"], before["v(vbp)"])
    return f0, gain, rms, f0_before


def large_signal(folder, circuit, code, f0):
    periods = 10
    stop = 30 / f0
    vin = f"vvin vins 0 sin({{vdd/2}} 0.2 {f0:.6g})\nrvin vins vin 500"
    deck = _code_deck(LARGE_SIGNAL, code, title="rake-tune 200 mV transient at f0", circuit=circuit, vin=vin, stop=f"{stop:.6g}")
    ngspice.run(folder, "large_signal", deck)
    nodes = ["v(vbp)", "v(vlp)", "v(xip.bp)", "v(xip.vc1)", "v(xip.vc1b)"]
    table = read_table(folder / "thd.txt", ["time", "v(vcm)"] + nodes)
    time = table["time"]
    window = time >= time[-1] - periods / f0
    thd = measure.thd_db(time, table["v(vbp)"], f0, periods=periods)
    reference = float(np.mean(table["v(vcm)"][window]))
    worst, swing = measure.largest_swing({node: table[node][window] for node in nodes}, reference)
    return thd, swing, worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = ROOT / "build" / "logic" / "rake_cal"
    if not logic.exists():
        raise measure.MeasurementError(f"{logic} is not built; run make logic")
    link = folder / "rake_cal"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)

    circuit = CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             root=ROOT, range=_range_sources())
    code, cycles, saturated = calibrate(folder, circuit, vdd)
    f0, gain, rms, f0_before = small_signal(folder, circuit, code)
    thd, swing, worst = large_signal(folder, circuit, code, f0)

    print(f"code = {code}")
    print(f"sat = {saturated}")
    print(f"lock_cycles = {cycles}")
    print(f"f0_khz = {f0 / 1e3:.3f}")
    print(f"f0_error_pct = {100 * (f0 - CLOCK_HZ) / CLOCK_HZ:.4f}")
    print(f"precal_error_pct = {100 * (f0_before - CLOCK_HZ) / CLOCK_HZ:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"noise_uv = {rms * 1e6:.3f}")
    print(f"thd_db = {thd:.3f}")
    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"swing node: {worst}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"resonator: {error}")
