import shutil
from pathlib import Path

import numpy as np
import pytest

from rake import gyrator
from rake.measure import MeasurementError, fundamental_peak

CASES = Path(__file__).parent / "cases"
FREQ = 1e6


def uneven_time(stop=25e-6, points=9000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def inductor(lead_deg, time, amplitude=0.2, conductance=125e-6):
    angle = 2 * np.pi * FREQ * time
    voltage = 0.9 + amplitude * np.sin(angle)
    current = 3e-7 + amplitude * conductance * np.sin(angle + np.radians(lead_deg - 90))
    return voltage, current


def write_table(path, time, current, voltage, buffered):
    np.savetxt(path, np.column_stack((time, current, voltage, buffered)), header="time i(vprobe) v(bp) v(vbp)", comments="")


def write_ratio(folder, ratio):
    (folder / f"ratio{gyrator.HIGH_CODE}.txt").write_text(f"frequency ratio\n0.999e6 {ratio}\n1e6 {ratio}\n")


# fundamental amplitude

def test_peak_of_a_sine_with_offset_and_harmonic():
    time = uneven_time()
    wave = 0.9 + 0.2 * np.sin(2 * np.pi * FREQ * time + 0.3) + 0.02 * np.sin(6 * np.pi * FREQ * time)
    assert fundamental_peak(time, wave, FREQ) == pytest.approx(0.2, rel=1e-3)


def test_peak_rejects_a_short_or_broken_record():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasurementError):
        fundamental_peak(time, np.sin(2 * np.pi * FREQ * time), FREQ, periods=4)
    time = uneven_time()
    wave = np.sin(2 * np.pi * FREQ * time)
    wave[-100] = np.nan
    with pytest.raises(MeasurementError):
        fundamental_peak(time, wave, FREQ)


# net lead

@pytest.mark.parametrize("lead", [1.5, -0.6, 2.7, 0.0])
def test_lead_and_lag_of_an_inductor(lead):
    time = uneven_time()
    voltage, current = inductor(lead, time)
    assert gyrator.net_lead(time, current, voltage, FREQ) == pytest.approx(lead, abs=0.01)


def test_capacitor_reads_half_a_turn_away():
    time = uneven_time()
    voltage, current = inductor(1.5, time)
    assert gyrator.net_lead(time, -current, voltage, FREQ) == pytest.approx(181.5, abs=0.01)
    assert gyrator.net_lead(time, voltage, current, FREQ) == pytest.approx(178.5, abs=0.01)


def test_record_still_ringing_fails():
    time = uneven_time()
    voltage, current = inductor(1.0, time)
    ringing = 20e-6 * np.exp(-time / 8e-6) * np.sin(2 * np.pi * 1.3e6 * time)
    with pytest.raises(MeasurementError, match="moved"):
        gyrator.net_lead(time, current + ringing, voltage, FREQ)


def test_lead_needs_two_windows_and_equal_lengths():
    time = np.linspace(0, 7e-6, 7001)
    voltage, current = inductor(1.0, time)
    with pytest.raises(MeasurementError, match="shorter"):
        gyrator.net_lead(time, current, voltage, FREQ)
    time = uneven_time()
    voltage, current = inductor(1.0, time)
    with pytest.raises(MeasurementError):
        gyrator.net_lead(time, current[1:], voltage, FREQ)


# the bench's post script

def test_post_prints_each_code_in_order(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    for code, lead in zip(gyrator.CODES + (gyrator.HIGH_CODE,), (2.1, -0.4, 0.9)):
        voltage, current = inductor(lead, time)
        write_table(tmp_path / f"lead{code}.txt", time, current, voltage, 0.9 + 0.99 * (voltage - 0.9))
    write_ratio(tmp_path, 1.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gyrator.main()
    lines = capsys.readouterr().out.splitlines()
    leads = [float(line.split("=")[1]) for line in lines if line.startswith("net_lead_deg")]
    high = [float(line.split("=")[1]) for line in lines if line.startswith("net_lead_high_deg")]
    peaks = [float(line.split("=")[1]) for line in lines if line.startswith("vbp_peak_mv")]
    assert leads == pytest.approx([2.1, -0.4], abs=0.01)
    assert high == pytest.approx([0.9], abs=0.01)
    assert peaks == pytest.approx([198.0] * 3, abs=0.2)


def test_post_leaves_out_the_high_code_beyond_the_buffer_range(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    for code in gyrator.CODES:
        voltage, current = inductor(1.2, time)
        write_table(tmp_path / f"lead{code}.txt", time, current, voltage, voltage)
    write_ratio(tmp_path, 2.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gyrator.main()
    captured = capsys.readouterr()
    assert "net_lead_high_deg" not in captured.out
    assert captured.out.count("net_lead_deg") == 2
    assert f"code {gyrator.HIGH_CODE}: not run" in captured.err


def test_post_fails_on_a_small_drive(tmp_path, monkeypatch):
    time = uneven_time()
    for code in gyrator.CODES + (gyrator.HIGH_CODE,):
        voltage, current = inductor(1.0, time, amplitude=0.2 if code != 32 else 0.05)
        write_table(tmp_path / f"lead{code}.txt", time, current, voltage, voltage)
    write_ratio(tmp_path, 1.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        gyrator.main()
    assert "code 32" in str(exit.value.code)


def test_post_fails_on_missing_and_garbled_tables(tmp_path, monkeypatch):
    time = uneven_time()
    voltage, current = inductor(1.0, time)
    write_table(tmp_path / "lead17.txt", time, current, voltage, voltage)
    shutil.copy(CASES / "garbled_lead.txt", tmp_path / "lead32.txt")
    write_ratio(tmp_path, 1.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        gyrator.main()
    message = str(exit.value.code)
    assert "code 32" in message and "code 58" in message and "code 17" not in message


@pytest.mark.parametrize("ratio", [None, "nan", "-1"])
def test_post_fails_without_a_readable_ratio(tmp_path, monkeypatch, ratio):
    time = uneven_time()
    for code in gyrator.CODES:
        voltage, current = inductor(1.0, time)
        write_table(tmp_path / f"lead{code}.txt", time, current, voltage, voltage)
    if ratio is not None:
        write_ratio(tmp_path, ratio)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        gyrator.main()
