import math
from pathlib import Path

import numpy as np
import pytest

from rake import measure
from rake.measure import MeasurementError
from rake.spicedata import read_complex, read_table

CASES = Path(__file__).parent / "cases"


def bandpass(freq, f0, q, gain):
    return gain / (1 + 1j * q * (freq / f0 - f0 / freq))


def sine_pair(shift_deg, freq=1e6, periods=6, points=2000):
    time = np.linspace(0, periods / freq, periods * points)
    reference = np.sin(2 * np.pi * freq * time)
    signal = 0.3 * np.sin(2 * np.pi * freq * time + np.radians(shift_deg)) + 0.05
    return time, signal, reference


# f0 and gain from an ac sweep

def test_f0_and_gain_of_a_known_bandpass():
    freq = np.logspace(np.log10(3e5), np.log10(3e6), 801)
    f0, gain = measure.bandpass_f0(freq, bandpass(freq, 1.037e6, 4, 0.9))
    assert f0 == pytest.approx(1.037e6, rel=2e-4)
    assert gain == pytest.approx(20 * math.log10(0.9), abs=0.01)


def test_f0_below_the_clock_reads_below():
    freq = np.logspace(np.log10(3e5), np.log10(3e6), 801)
    f0, _ = measure.bandpass_f0(freq, bandpass(freq, 0.96e6, 4, 1.0))
    assert f0 == pytest.approx(0.96e6, rel=2e-4)


def test_inverted_response_has_no_falling_crossing_at_the_peak():
    freq = np.logspace(np.log10(3e5), np.log10(3e6), 801)
    with pytest.raises(MeasurementError):
        measure.bandpass_f0(freq, bandpass(freq, 1e6, 4, 1.0).conj())


def test_f0_rejects_nan_and_falling_frequencies():
    freq = np.logspace(5, 7, 50)
    response = bandpass(freq, 1e6, 4, 1)
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.bandpass_f0(freq, response)
    with pytest.raises(MeasurementError):
        measure.bandpass_f0(freq[::-1], bandpass(freq[::-1], 1e6, 4, 1))


# phase between sines

@pytest.mark.parametrize("shift", [30.0, -45.0, 2.5, -0.8])
def test_phase_of_leading_and_lagging_sines(shift):
    time, signal, reference = sine_pair(shift)
    assert measure.phase_deg(time, signal, reference, 1e6) == pytest.approx(shift, abs=0.05)


def test_phase_changes_sign_when_swapped():
    time, signal, reference = sine_pair(20.0)
    assert measure.phase_deg(time, reference, signal, 1e6) == pytest.approx(-20.0, abs=0.05)


def test_phase_needs_whole_periods():
    time, signal, reference = sine_pair(10.0, periods=2)
    with pytest.raises(MeasurementError):
        measure.phase_deg(time, signal, reference, 1e6, periods=4)


# thd

def test_thd_of_one_percent_third_harmonic():
    time = np.linspace(0, 12e-6, 24001)
    wave = 0.9 + 0.2 * np.sin(2 * np.pi * 1e6 * time) + 0.002 * np.sin(2 * np.pi * 3e6 * time + 0.4)
    assert measure.thd_db(time, wave, 1e6) == pytest.approx(-40.0, abs=0.05)


def test_thd_sums_harmonic_power():
    time = np.linspace(0, 12e-6, 24001)
    wave = np.sin(2 * np.pi * 1e6 * time) + 0.03 * np.sin(2 * np.pi * 2e6 * time) + 0.04 * np.cos(2 * np.pi * 5e6 * time)
    assert measure.thd_db(time, wave, 1e6) == pytest.approx(20 * math.log10(0.05), abs=0.05)


def test_thd_rejects_a_short_record():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasurementError):
        measure.thd_db(time, np.sin(2 * np.pi * 1e6 * time), 1e6)


# noise integration

def test_white_noise_integrates_over_the_band():
    freq = np.logspace(4, 8, 201)
    rms = measure.integrated_noise(freq, np.full(freq.size, 10e-9), 100e3, 10e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(10e6 - 100e3), rel=1e-6)


def test_noise_outside_the_band_is_left_out():
    freq = np.logspace(4, 8, 401)
    density = np.where((freq > 1e5) & (freq < 1e7), 10e-9, 1e-6)
    rms = measure.integrated_noise(freq, density, 200e3, 5e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(5e6 - 200e3), rel=1e-3)


def test_noise_rejects_a_short_sweep_and_a_negative_density():
    freq = np.logspace(5, 6, 20)
    with pytest.raises(MeasurementError):
        measure.integrated_noise(freq, np.full(20, 1e-9), 100e3, 10e6)
    density = np.full(20, 1e-9)
    density[3] = -1e-9
    with pytest.raises(MeasurementError):
        measure.integrated_noise(freq, density, 100e3, 1e6)


# swing, code and cycles

def test_largest_swing_in_either_order():
    small, large = 0.9 + 0.2 * np.sin(np.linspace(0, 6, 100)), 0.9 - 0.31 * np.sin(np.linspace(0, 6, 100))
    for signals in ({"vbp": small, "vlp": large}, {"vlp": large, "vbp": small}):
        name, swing = measure.largest_swing(signals, 0.9)
        assert name == "vlp"
        assert swing == pytest.approx(0.31, rel=1e-3)


def test_largest_swing_needs_signals():
    with pytest.raises(MeasurementError):
        measure.largest_swing({}, 0.9)


def test_code_from_bit_levels():
    assert measure.code_from_levels([1.8, 0, 0, 0, 0, 1.79], 1.8) == 33
    assert measure.code_from_levels([0.01, 1.8, 1.8, 0, 0, 0], 1.8) == 24


def test_code_rejects_a_bit_between_levels():
    with pytest.raises(MeasurementError):
        measure.code_from_levels([1.8, 0.9, 0, 0, 0, 0], 1.8)
    with pytest.raises(MeasurementError):
        measure.code_from_levels([], 1.8)


def test_cycles_count_rising_edges():
    assert measure.cycles_between(1.0e-6, 125.6e-6, 0.5e-6, 1e-6) == 125
    assert measure.cycles_between(1.0e-6, 125.5e-6, 0.5e-6, 1e-6) == 125
    assert measure.cycles_between(1.0e-6, 125.4e-6, 0.5e-6, 1e-6) == 124
    with pytest.raises(MeasurementError):
        measure.cycles_between(5e-6, 1e-6, 0.5e-6, 1e-6)


# tables written by ngspice

def test_complex_table_reads_real_and_imaginary():
    table = read_complex(CASES / "ac_table.txt", ["v(vbp)"])
    assert table["v(vbp)"][0] == pytest.approx(0.01 + 0.1j)
    assert table["frequency"][1] == pytest.approx(1e6)


def test_garbled_missing_and_short_tables_fail():
    with pytest.raises(MeasurementError):
        read_table(CASES / "garbled_table.txt", ["time", "v(done)"])
    with pytest.raises(MeasurementError):
        read_table(CASES / "short_table.txt", ["time", "v(done)"])
    with pytest.raises(MeasurementError):
        read_table(CASES / "no_such_table.txt", ["time"])
    with pytest.raises(MeasurementError):
        read_complex(CASES / "ac_table.txt", ["v(vlp)"])


# settling

def test_exponential_settles_at_its_log_time():
    from rake.settle import settle_time

    time = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    values = 0.9 - 0.5 * np.exp(-np.clip(time - 2e-6, 0, None) / tau)
    expected = tau * math.log(0.5 / 0.009)
    assert settle_time(time, values, 2e-6, absolute=0.009) == pytest.approx(expected, rel=0.01)


def test_settling_picks_the_slower_of_two_signals_in_either_order():
    from rake.settle import settle_time

    time = np.linspace(0, 20e-6, 20001)
    fast = 1 - np.exp(-time / 0.5e-6)
    slow = 1 - np.exp(-time / 1.5e-6)
    times = [settle_time(time, wave, 0, relative=0.02) for wave in (fast, slow)]
    assert max(times) == pytest.approx(1.5e-6 * math.log(50), rel=0.01)
    assert times[::-1].index(max(times)) == 0


def test_signal_still_moving_at_the_end_fails():
    from rake.settle import settle_time

    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, time * 1e5, 0, absolute=0.001)
