"""Model of rake-tune's f0 and output noise, built from block parameters at one corner.

The gyrator's inductance is L = C1·β1·β2·R1·R2. Here each factor carries its errors: the
ladders are solved as resistor networks with their switch resistance and the follower's X
impedance at the output, the followers have complex current gains and output admittances,
the buffers complex gains, and C1 its lead resistor. The tank node and the C1 node are then
solved together at each frequency, for the signal from vin and for each noise source.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError, bandpass_f0, integrated_noise

BOLTZMANN = 1.380649e-23
FULL_SCALE = 64
BITS = 6
CODES = range(1, FULL_SCALE)
CLOCK_HZ = 1e6
INJECTED_PEAK = 0.2

# highest frequency where the followers' noise must fit the two-code split
HELD_HZ = 3e6
NOISE_BAND = (100e3, 10e6)

# complex parameters against frequency, and the real ones
CURVES = ("x_impedance", "gain_zn", "gain_zp", "admittance_zn", "admittance_zp",
          "buffer1_gain", "buffer2_gain", "buffer_input", "tank", "tank_calibrating", "source", "c1",
          "highpass")
DENSITIES = ("noise_zn", "noise_zp", "noise_zn_full", "noise_zp_full", "noise_buffer", "noise_vcm")
SCALARS = ("temp_c", "unit_ohm", "switch_ohm", "measured_code", "delay_s", "offset_v")


class ModelError(MeasurementError):
    pass


@dataclass
class Parameters:
    freq: np.ndarray
    curves: dict
    densities: dict
    temp_c: float
    unit_ohm: float
    switch_ohm: float
    measured_code: int
    delay_s: float
    offset_v: float

    def at(self, freq):
        """The curves and densities interpolated onto freq, against log frequency."""
        log_f, log_at = np.log(self.freq), np.log(freq)
        if log_at.min() < log_f[0] - 1e-9 or log_at.max() > log_f[-1] + 1e-9:
            raise ModelError(f"{freq.min():g} to {freq.max():g} Hz lies outside the parameters' sweep")
        curves = {name: np.interp(log_at, log_f, value.real) + 1j * np.interp(log_at, log_f, value.imag)
                  for name, value in self.curves.items()}
        densities = {name: np.interp(log_at, log_f, value) for name, value in self.densities.items()}
        return curves, densities

    def save(self, path):
        data = {"freq": self.freq.tolist(), "temp_c": self.temp_c, "unit_ohm": self.unit_ohm,
                "switch_ohm": self.switch_ohm, "measured_code": self.measured_code, "delay_s": self.delay_s,
                "offset_v": self.offset_v}
        for name, value in self.curves.items():
            data[name] = [value.real.tolist(), value.imag.tolist()]
        for name, value in self.densities.items():
            data[name] = value.tolist()
        Path(path).write_text(json.dumps(data, indent=1))


def _array(data, name, size, dtype=float):
    if name not in data:
        raise ModelError(f"the parameter file has no {name}")
    try:
        if dtype is complex:
            real, imag = data[name]
            value = np.asarray(real, float) + 1j * np.asarray(imag, float)
        else:
            value = np.asarray(data[name], float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is garbled: {error}") from None
    if value.shape != (size,) or not np.all(np.isfinite(value)):
        raise ModelError(f"{name} must hold {size} finite values")
    return value


def load(path):
    """Parameters from a file that the model bench wrote, or ModelError."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"no parameter file {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"the parameter file {path} is garbled: {error}") from None
    if not isinstance(data, dict) or "freq" not in data:
        raise ModelError(f"the parameter file {path} has no frequencies")
    freq = _array(data, "freq", len(data["freq"]))
    if freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelError("the parameter frequencies must be positive and rising")
    curves = {name: _array(data, name, freq.size, complex) for name in CURVES}
    densities = {name: _array(data, name, freq.size) for name in DENSITIES}
    if any(np.any(value < 0) for value in densities.values()):
        raise ModelError("a noise density is negative")
    for name in SCALARS:
        if not isinstance(data.get(name), (int, float)) or not math.isfinite(data[name]):
            raise ModelError(f"the parameter file has no finite {name}")
    if data["unit_ohm"] <= 0 or data["switch_ohm"] < 0 or data["delay_s"] < 0:
        raise ModelError("the ladder's unit must be positive, and its switch and the comparator delay not negative")
    code = data["measured_code"]
    if code != int(code) or not 1 <= code < FULL_SCALE:
        raise ModelError(f"the measured code {code} is not a ladder code")
    return Parameters(freq, curves, densities, float(data["temp_c"]), float(data["unit_ohm"]),
                      float(data["switch_ohm"]), int(code), float(data["delay_s"]), float(data["offset_v"]))


def ladder(code, unit, switch, x_impedance):
    """Current into the follower per volt at the ladder's input, and the ladder's conductance at X.

    Nodes: the series taps a4 to a0, the leg ends l5 to l0 and the terminating leg, then x.
    The input is driven, and dump sits at AC ground. Code 0 is decoded to 1, as in the cell.
    """
    code = max(int(code), 1)
    x_impedance = np.atleast_1d(np.asarray(x_impedance, complex))
    taps, legs = BITS - 1, BITS + 1
    size = taps + legs + 1
    x = size - 1
    series, leg_ohm = unit, 2 * unit
    conductance = np.zeros((size, size))
    drive = np.zeros(size)

    def branch(a, b, ohm):
        # a or b may be "in", the driven input at 1 V, or "ground", AC ground
        g = 1 / ohm
        for node, volts in ((a, b), (b, a)):
            if isinstance(node, int):
                conductance[node, node] += g
                if isinstance(volts, int):
                    conductance[node, volts] -= g
                elif volts == "in":
                    drive[node] += g

    tap = list(range(taps))
    leg = list(range(taps, taps + legs))
    ends = ["in"] + tap
    for k in range(taps):
        branch(ends[k], tap[k], series)
    for bit in range(BITS):
        branch(ends[BITS - 1 - bit], leg[bit], leg_ohm)
        branch(leg[bit], x if code >> bit & 1 else "ground", switch)
    branch(tap[-1], leg[BITS], leg_ohm)
    branch(leg[BITS], "ground", switch)

    # x to vcm through the follower
    matrix = np.broadcast_to(conductance, (x_impedance.size, size, size)).astype(complex)
    matrix[:, x, x] += 1 / x_impedance
    volts = np.linalg.solve(matrix, np.broadcast_to(drive, (x_impedance.size, size))[..., None])[..., 0]
    current = volts[:, x] / x_impedance

    # conductance at x with the input at AC ground and the follower open
    passive = conductance.copy()
    inject = np.zeros(size)
    inject[x] = 1
    output_conductance = 1 / np.linalg.solve(passive, inject)[x]
    return current, float(output_conductance)


@dataclass
class Corner:
    """The model at one corner: parameters, and the frequency grid it is solved on."""
    parameters: Parameters
    points_per_decade: int = 400

    def __post_init__(self):
        low, high = self.parameters.freq[0], self.parameters.freq[-1]
        count = int(round(math.log10(high / low) * self.points_per_decade)) + 1
        self.freq = np.geomspace(low, high, count)
        self.curves, self.densities = self.parameters.at(self.freq)
        self.kelvin = self.parameters.temp_c + 273.15
        p = self.parameters
        x = self.curves["x_impedance"]

        # the follower bench drives x with its ladder at the measured code in place
        _, g_measured = ladder(p.measured_code, p.unit_ohm, p.switch_ohm, x)
        self.x_impedance = 1 / (1 / x - g_measured)
        into_follower = x / self.x_impedance
        self.gain_zn = self.curves["gain_zn"] / into_follower
        self.gain_zp = self.curves["gain_zp"] / into_follower

        # follower noise at the measured code and with every leg into x: the ladder's thermal
        # noise 4kT·G and the amplifier's input noise times G, the rest is the follower's own
        thermal = 4 * BOLTZMANN * self.kelvin
        _, g_full = ladder(FULL_SCALE - 1, p.unit_ohm, p.switch_ohm, x)
        self.input_noise, self.own_noise = {}, {}
        for output, gain in (("zn", self.gain_zn), ("zp", self.gain_zp)):
            measured = self.densities[f"noise_{output}"] ** 2 / np.abs(gain) ** 2
            full = self.densities[f"noise_{output}_full"] ** 2 / np.abs(gain) ** 2
            input_noise = (full - measured - thermal * (g_full - g_measured)) / (g_full ** 2 - g_measured ** 2)
            own = measured - thermal * g_measured - input_noise * g_measured ** 2
            if np.any(input_noise[self.freq <= HELD_HZ] < 0):
                raise ModelError(f"the {output} noise does not rise with the ladder's conductance as a follower's should")

            # well above f0 the follower's loop no longer holds x and its peaking moves with the
            # code, so the fit can leave less than nothing there; that part is taken as zero
            self.input_noise[output], self.own_noise[output] = np.maximum(input_noise, 0), np.maximum(own, 0)

    def follower_noise(self, output, conductance):
        """Output current noise power of a follower whose ladder has the given conductance at x."""
        gain = self.gain_zn if output == "zn" else self.gain_zp
        thermal = 4 * BOLTZMANN * self.kelvin
        return np.abs(gain) ** 2 * (self.own_noise[output] + thermal * conductance + self.input_noise[output] * conductance ** 2)

    def _solve(self, code, range_code, sources, calibrating=False):
        """Output at vbp per unit of each source: sources maps a name to (into bp, into c1, direct)."""
        c, p = self.curves, self.parameters
        t1, g1 = ladder(code, p.unit_ohm, p.switch_ohm, self.x_impedance)
        t2, g2 = ladder(range_code, p.unit_ohm, p.switch_ohm, self.x_impedance)

        # bp: y11·vbp + k21·vc1 = i1, c1: y22·vc1 - k12·vbp = i2
        y11 = c["tank_calibrating" if calibrating else "tank"] + c["admittance_zp"] + c["buffer_input"]
        y22 = c["c1"] + c["admittance_zn"] + 2 * c["buffer_input"]
        k12 = self.gain_zn * t1 * c["buffer1_gain"]
        k21 = self.gain_zp * t2 * c["buffer2_gain"]
        det = y11 * y22 + k12 * k21
        context = {"t1": t1, "t2": t2, "g1": g1, "g2": g2, "k12": k12, "k21": k21}
        outputs = {}
        for name, build in sources.items():
            into_bp, into_c1, direct = build(context)
            vbp = (into_bp * y22 - k21 * into_c1) / det
            outputs[name] = c["buffer1_gain"] * vbp + direct
        return outputs, context

    def response(self, code, range_code=32, calibrating=False):
        """vbp per volt at vin's source, or while calibrating per volt of the attenuated clock."""
        c = self.curves
        if calibrating:
            # the input branch is resistive in both states, so its admittance is the tank's change
            source = c["tank_calibrating"] - (c["tank"] - c["source"])
        else:
            source = c["source"]
        outputs, _ = self._solve(code, range_code, {"signal": lambda _: (source, 0, 0)}, calibrating)
        return outputs["signal"]

    def detector_phase(self, code, range_code=32):
        """Phase of the comparator's input against the clock's fundamental at its rising edge, radians.

        The high-pass leads, while the comparator delay, its offset against the clock's
        200 mV peak fundamental and the square wave's harmonics, which move the crossing by
        1/(4·Q), read as lag.
        """
        seen = self.response(code, range_code, calibrating=True) * self.curves["highpass"]
        log_f = np.log(self.freq)
        phase = np.interp(math.log(CLOCK_HZ), log_f, np.unwrap(np.angle(seen)))
        amplitude = INJECTED_PEAK * np.interp(math.log(CLOCK_HZ), log_f, np.abs(seen))
        offset = math.asin(min(1.0, abs(self.parameters.offset_v) / amplitude)) * np.sign(self.parameters.offset_v)
        quality = self.q(code, range_code, calibrating=True)
        return float(phase - 2 * math.pi * CLOCK_HZ * self.parameters.delay_s - offset - 1 / (4 * quality))

    def calibrate(self, range_code=32):
        """The code that the successive approximation settles on, and its f0 error in percent.

        Each bit is tried from code 32 down, and a lead at the comparator clears it. A result
        of 0 becomes 1, as in rake_cal.
        """
        code = 0
        for bit in reversed(range(BITS)):
            code |= 1 << bit
            if self.detector_phase(max(code, 1), range_code) > 0:
                code &= ~(1 << bit)
        code = max(code, 1)
        f0, _ = self.f0(code, range_code)
        return code, 100 * (f0 - CLOCK_HZ) / CLOCK_HZ

    def f0(self, code, range_code=32):
        return bandpass_f0(self.freq, self.response(code, range_code))

    def q(self, code, range_code=32, calibrating=False):
        """f0 over the bandwidth between the -3 dB points of |vbp|, each read between its two grid points."""
        magnitude = np.abs(self.response(code, range_code, calibrating))
        peak = int(np.argmax(magnitude))
        edge = magnitude[peak] / math.sqrt(2)
        below = np.nonzero(magnitude[:peak] < edge)[0]
        above = np.nonzero(magnitude[peak:] < edge)[0]
        if below.size == 0 or above.size == 0:
            raise ModelError(f"the -3 dB points of code {code} lie outside the sweep")

        def crossing(first):
            share = (edge - magnitude[first]) / (magnitude[first + 1] - magnitude[first])
            return self.freq[first] * (self.freq[first + 1] / self.freq[first]) ** share

        low, high = crossing(below[-1]), crossing(peak + above[0] - 1)
        return math.sqrt(low * high) / (high - low)

    def code_table(self, range_code=32):
        return {code: self.f0(code, range_code)[0] for code in CODES}

    def noise(self, code, range_code=32):
        """Output noise density at vbp from each source, V/sqrt(Hz)."""
        c, d = self.curves, self.densities
        thermal = 4 * BOLTZMANN * self.kelvin
        zero = np.zeros_like(self.freq)
        sources = {
            "input resistor": (lambda k: (1, 0, 0), thermal * c["source"].real),
            "f2": (lambda k: (1, 0, 0), lambda k: self.follower_noise("zp", k["g2"])),
            "f1": (lambda k: (0, 1, 0), lambda k: self.follower_noise("zn", k["g1"])),
            "c1 lead": (lambda k: (0, 1, 0), thermal * c["c1"].real),
            "b1": (lambda k: (0, k["k12"], c["buffer1_gain"]), d["noise_buffer"] ** 2),
            "b2": (lambda k: (-k["k21"], 0, 0), d["noise_buffer"] ** 2),
            "vcm": (lambda k: (self.gain_zp * k["t2"], -self.gain_zn * k["t1"], 0), d["noise_vcm"] ** 2),
        }
        outputs, context = self._solve(code, range_code, {name: build for name, (build, _) in sources.items()})
        densities = {}
        for name, (build, power) in sources.items():
            power = power(context) if callable(power) else power
            densities[name] = np.abs(outputs[name]) * np.sqrt(np.maximum(power, zero))
        return densities

    def noise_rms(self, code, range_code=32):
        """Integrated vbp noise over the noise row's band, in total and from each source."""
        densities = self.noise(code, range_code)
        each = {name: integrated_noise(self.freq, value, *NOISE_BAND) for name, value in densities.items()}
        total = math.sqrt(sum(value ** 2 for value in each.values()))
        return total, each


def largest_difference(model, transistors):
    """The largest |model - transistors| in percent of the transistors' figure, and its key."""
    if not transistors or set(model) != set(transistors):
        raise ModelError("the model and the transistors must give f0 at the same codes")
    worst = max(transistors, key=lambda key: abs(model[key] - transistors[key]) / transistors[key])
    return 100 * abs(model[worst] - transistors[worst]) / transistors[worst], worst
