import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rake.follower import figures
from rake.measure import MeasurementError
from rake.spicedata import read_table

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["time", "i(viz1)", "i(viz2)", "v(xf1.x)", "v(xf2.x)", "v(vcm)"]


def record(f1_h2_db=-50.0, f2_h3_db=-40.0, x1=5e-3, x2=2e-3, stop=10e-6):
    """Two follower records at 1 MHz with a known harmonic each, on an uneven time axis."""
    time = np.unique(np.concatenate((np.linspace(0, stop, 4001), np.linspace(0, stop, 1733))))
    phase = 2 * np.pi * 1e6 * time
    vcm = 0.9 + 0 * time
    return {
        "time": time,
        "i(viz1)": 30e-6 * np.cos(phase) + 30e-6 * 10 ** (f1_h2_db / 20) * np.cos(2 * phase + 0.4),
        "i(viz2)": 25e-6 * np.sin(phase) + 25e-6 * 10 ** (f2_h3_db / 20) * np.sin(3 * phase),
        "v(xf1.x)": vcm + x1 * np.sin(phase),
        "v(xf2.x)": vcm - x2 * np.cos(phase),
        "v(vcm)": vcm,
    }


def write(folder, table):
    rows = np.column_stack([table[name] for name in NAMES])
    text = " ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    (folder / "follower_large.txt").write_text(text)


def test_known_harmonics_peaks_and_swings():
    result = figures(record())
    assert result["f1_thd_db"] == pytest.approx(-50.0, abs=0.1)
    assert result["f2_thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert result["f1_peak_ua"] == pytest.approx(30.0, rel=1e-3)
    assert result["f2_peak_ua"] == pytest.approx(25.0, rel=1e-3)
    assert result["f1_x_mv"] == pytest.approx(5.0, rel=1e-2)
    assert result["f2_x_mv"] == pytest.approx(2.0, rel=1e-2)


def test_each_follower_keeps_its_own_figures_in_either_order():
    first = figures(record(f1_h2_db=-35.0, f2_h3_db=-55.0))
    second = figures(record(f1_h2_db=-55.0, f2_h3_db=-35.0))
    assert first["f1_thd_db"] == pytest.approx(-35.0, abs=0.1)
    assert first["f2_thd_db"] == pytest.approx(-55.0, abs=0.1)
    assert second["f1_thd_db"] == pytest.approx(-55.0, abs=0.1)
    assert second["f2_thd_db"] == pytest.approx(-35.0, abs=0.1)


def test_x_swing_is_taken_from_vcm_not_from_ground():
    table = record()
    table["v(vcm)"] = table["v(vcm)"] + 0.01
    assert figures(table)["f1_x_mv"] == pytest.approx(15.0, rel=1e-2)


def test_nan_at_x_fails():
    table = record()
    table["v(xf2.x)"][-3] = np.nan
    with pytest.raises(MeasurementError):
        figures(table)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "rake.follower"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_the_bench_prints_every_figure(tmp_path):
    write(tmp_path, record())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {f"{name}_{figure}" for name in ("f1", "f2") for figure in ("thd_db", "peak_ua", "x_mv")}
    assert float(printed["f1_thd_db"]) == pytest.approx(-50.0, abs=0.1)


def test_a_missing_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "follower_large" in done.stderr


def test_a_garbled_record_fails(tmp_path):
    write(tmp_path, record())
    path = tmp_path / "follower_large.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_table(path, NAMES)
    assert run_post(tmp_path).returncode != 0
