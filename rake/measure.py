"""Figures read from ngspice results: f0, phase, THD, noise, swing and the calibrated code."""

import math

import numpy as np


class MeasurementError(ValueError):
    """The data can't give the figure asked for."""


def _checked(*arrays):
    out = []
    for array in arrays:
        values = np.asarray(array)
        if values.ndim != 1 or values.size < 2:
            raise MeasurementError("expected a 1-d series of two or more points")
        if not np.all(np.isfinite(values)):
            raise MeasurementError("series holds nan or inf")
        out.append(values)
    if len({len(values) for values in out}) != 1:
        raise MeasurementError("series differ in length")
    return out


def bandpass_f0(freq, response):
    """Frequency where the bandpass phase falls through zero, and the gain in dB there.

    The phase is interpolated linearly against log frequency between the two sweep points
    that bracket the crossing. Where the sweep crosses zero more than once, the crossing
    nearest the magnitude peak is taken.
    """
    freq, response = _checked(np.asarray(freq, float), np.asarray(response, complex))
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    phase = np.unwrap(np.angle(response))
    falls = np.nonzero((phase[:-1] >= 0) & (phase[1:] < 0))[0]
    if falls.size == 0:
        raise MeasurementError("the phase never falls through zero in the sweep")
    peak = int(np.argmax(np.abs(response)))
    index = falls[np.argmin(np.abs(falls - peak))]

    log_f = np.log(freq[index:index + 2])
    share = phase[index] / (phase[index] - phase[index + 1])
    f0 = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    magnitude = np.abs(response[index:index + 2])
    gain = magnitude[0] + share * (magnitude[1] - magnitude[0])
    return f0, float(20 * math.log10(gain))


def _uniform(time, values, freq, periods, points):
    time, values = _checked(np.asarray(time, float), np.asarray(values, float))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not run backwards")
    span = periods / freq
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"the record is shorter than {periods} periods")
    grid = time[-1] - span + np.arange(periods * points) * (span / (periods * points))
    return grid, np.interp(grid, time, values)


def _phasor(grid, values, freq):
    angle = 2 * np.pi * freq * grid
    return 2 * np.mean(values * np.exp(-1j * angle))


def phase_deg(time, signal, reference, freq, periods=4, points=256):
    """Phase of signal relative to reference at freq, in degrees; positive means signal leads."""
    grid, a = _uniform(time, signal, freq, periods, points)
    _, b = _uniform(time, reference, freq, periods, points)
    pa, pb = _phasor(grid, a, freq), _phasor(grid, b, freq)
    if abs(pa) == 0 or abs(pb) == 0:
        raise MeasurementError("a signal has no component at the frequency")
    return float(np.degrees(np.angle(pa / pb)))


def thd_db(time, values, freq, periods=10, harmonics=9, points=512):
    """Total harmonic distortion of the last whole periods, harmonics 2 to `harmonics`, in dB."""
    if harmonics < 2 or harmonics >= points // 2:
        raise MeasurementError("harmonics must lie between 2 and half the points per period")
    grid, record = _uniform(time, values, freq, periods, points)
    record = record - record.mean()
    amplitudes = [abs(_phasor(grid, record, k * freq)) for k in range(1, harmonics + 1)]
    if amplitudes[0] == 0:
        raise MeasurementError("no fundamental in the record")
    rest = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if rest == 0:
        return float("-inf")
    return float(20 * math.log10(rest / amplitudes[0]))


def integrated_noise(freq, density, low, high):
    """Rms noise from a density in V/sqrt(Hz), integrated as power from low to high."""
    freq, density = _checked(np.asarray(freq, float), np.asarray(density, float))
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be rising")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    power = density ** 2
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    p = np.concatenate(([np.interp(low, freq, power)], power[inside], [np.interp(high, freq, power)]))
    return float(math.sqrt(np.trapezoid(p, f)))


def largest_swing(signals, reference):
    """The node with the largest excursion from reference, and that excursion."""
    if not signals:
        raise MeasurementError("no signals given")
    worst_name, worst = None, -1.0
    for name, values in signals.items():
        (values,) = _checked(np.asarray(values, float))
        excursion = float(np.max(np.abs(values - reference)))
        if excursion > worst:
            worst_name, worst = name, excursion
    return worst_name, worst


def code_from_levels(levels, vdd):
    """The integer code from its bit voltages, most significant bit first."""
    if not levels:
        raise MeasurementError("no bits given")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise MeasurementError("a bit level is not a number")
        if level > 0.8 * vdd:
            bit = 1
        elif level < 0.2 * vdd:
            bit = 0
        else:
            raise MeasurementError(f"a bit sits at {level:.3f} V, between the logic levels")
        code = 2 * code + bit
    return code


def cycles_between(start, stop, first_edge, period):
    """Rising clock edges after start up to and including stop."""
    if not all(map(math.isfinite, (start, stop, first_edge, period))) or period <= 0:
        raise MeasurementError("times must be finite and the period positive")
    if stop < start:
        raise MeasurementError("the event ends before it starts")

    def edges_up_to(time):
        return math.floor((time - first_edge) / period + 1e-9) + 1 if time >= first_edge else 0

    return edges_up_to(stop) - edges_up_to(start)


def fundamental_peak(time, values, freq, periods=4, points=256):
    """Peak amplitude of the component at freq over the last whole periods."""
    grid, record = _uniform(time, values, freq, periods, points)
    return float(abs(_phasor(grid, record, freq)))


def last_edge(moment, first_edge, period):
    """Time of the last rising clock edge at or before moment."""
    if not all(map(math.isfinite, (moment, first_edge, period))) or period <= 0:
        raise MeasurementError("times must be finite and the period positive")
    if moment < first_edge:
        raise MeasurementError("the moment comes before the first clock edge")
    return first_edge + math.floor((moment - first_edge) / period + 1e-9) * period


def mean_over_periods(time, values, end, periods, period):
    """Time average of values over the whole periods that end at end.

    ngspice steps unevenly, so the samples are integrated over time rather than averaged.
    """
    time, values = _checked(np.asarray(time, float), np.asarray(values, float))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not run backwards")
    if int(periods) != periods or periods < 1 or not period > 0 or not math.isfinite(end):
        raise MeasurementError("the window must be a whole number of periods, ending at a finite time")
    start = end - periods * period
    if start < time[0] or end > time[-1]:
        raise MeasurementError(f"the record does not cover {start:g} to {end:g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(v, t) / (end - start))


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def largest_difference(time, values, reference_time, reference, freq, periods=10, points=512):
    """Largest |values - reference| over the last whole periods of two records that end together."""
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError("the frequency must be finite and positive")
    grid, a = _uniform(time, values, freq, periods, points)
    reference_grid, b = _uniform(reference_time, reference, freq, periods, points)
    if abs(grid[0] - reference_grid[0]) > 1e-6 / freq:
        raise MeasurementError("the two records end at different times")
    return float(np.max(np.abs(a - b)))
