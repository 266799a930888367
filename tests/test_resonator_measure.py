import math
from pathlib import Path

import numpy as np
import pytest

from rake import measure
from rake.measure import MeasurementError
from rake import resonator
from rake.resonator import distortion, fill, sample_run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PATHS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "ROOT": "/project"}


def uneven_time(stop, step=1e-9):
    """A time axis that steps finely and coarsely in turn, as ngspice does around edges."""
    steps = np.tile([step / 10] * 10 + [4 * step] * 5, int(stop / (21 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# dc error over whole clock periods

@pytest.mark.parametrize("offset", [-2.5e-3, 4e-3])
def test_mean_over_periods_keeps_the_offset_and_drops_the_sine(offset):
    time = uneven_time(30e-6)
    values = 0.9 + offset + 0.3 * np.sin(2 * np.pi * 1e6 * time + 0.7)
    mean = measure.mean_over_periods(time, values - 0.9, 27.5e-6, 16, 1e-6)
    assert mean == pytest.approx(offset, abs=2e-6)


def test_mean_over_periods_weights_by_time_not_by_sample():
    period = np.concatenate((np.linspace(0, 0.5e-6, 2000, endpoint=False), np.linspace(0.5e-6, 1e-6, 200, endpoint=False)))
    time = np.concatenate([period + k * 1e-6 for k in range(4)] + [[4e-6]])
    values = 3e-3 + np.sin(2 * np.pi * 1e6 * time)
    assert np.mean(values) > 0.3
    assert measure.mean_over_periods(time, values, 4e-6, 4, 1e-6) == pytest.approx(3e-3, abs=1e-4)


def test_mean_over_periods_needs_whole_periods_inside_the_record():
    time = uneven_time(10e-6)
    values = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError):
        measure.mean_over_periods(time, values, 9e-6, 2.5, 1e-6)
    with pytest.raises(MeasurementError):
        measure.mean_over_periods(time, values, 9e-6, 16, 1e-6)
    with pytest.raises(MeasurementError):
        measure.mean_over_periods(time, values, 12e-6, 4, 1e-6)


def test_mean_over_periods_rejects_nan_and_unequal_lengths():
    time = uneven_time(10e-6)
    values = np.sin(2 * np.pi * 1e6 * time)
    values[len(values) // 2] = np.nan
    with pytest.raises(MeasurementError):
        measure.mean_over_periods(time, values, 9e-6, 4, 1e-6)
    with pytest.raises(MeasurementError):
        measure.mean_over_periods(time, np.zeros(len(time) - 1), 9e-6, 4, 1e-6)


def test_last_edge_before_done():
    assert measure.last_edge(125.5023e-6, 0.5e-6, 1e-6) == pytest.approx(125.5e-6, abs=1e-12)
    assert measure.last_edge(125.5e-6, 0.5e-6, 1e-6) == pytest.approx(125.5e-6, abs=1e-12)
    assert measure.last_edge(125.4999e-6, 0.5e-6, 1e-6) == pytest.approx(124.5e-6, abs=1e-12)
    with pytest.raises(MeasurementError):
        measure.last_edge(0.2e-6, 0.5e-6, 1e-6)
    with pytest.raises(MeasurementError):
        measure.last_edge(3e-6, 0.5e-6, 0)


# recovery after an overload

def test_largest_difference_in_either_order():
    plain_time = np.linspace(0, 30e-6, 15001)
    overload_time = uneven_time(30e-6)
    overload_time[-1] = 30e-6
    plain = 0.9 + 0.16 * np.sin(2 * np.pi * 1e6 * plain_time)
    latched = 0.9 + 0.16 * np.sin(2 * np.pi * 1e6 * overload_time) + 0.05 * np.sin(2 * np.pi * 3e6 * overload_time)
    there = measure.largest_difference(overload_time, latched, plain_time, plain, 1e6)
    back = measure.largest_difference(plain_time, plain, overload_time, latched, 1e6)
    assert there == pytest.approx(0.05, rel=1e-3)
    assert back == pytest.approx(there, rel=1e-9)


def test_largest_difference_of_a_recovered_and_a_halved_output():
    time = np.linspace(0, 30e-6, 15001)
    full = 0.2 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.largest_difference(time, full, time, full, 1e6) == pytest.approx(0.0, abs=1e-12)
    assert measure.largest_difference(time, full / 2, time, full, 1e6) == pytest.approx(0.1, rel=1e-3)


def test_largest_difference_needs_records_that_end_together():
    time = np.linspace(0, 30e-6, 15001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError):
        measure.largest_difference(time[:-100], wave[:-100], time, wave, 1e6)
    with pytest.raises(MeasurementError):
        measure.largest_difference(time[:2000], wave[:2000], time[:2000], wave[:2000], 1e6)
    broken = wave.copy()
    broken[-5] = np.inf
    with pytest.raises(MeasurementError):
        measure.largest_difference(time, broken, time, wave, 1e6)
    with pytest.raises(MeasurementError):
        measure.largest_difference(time, wave, time, wave, 0)


# decks of the resonator bench

@pytest.mark.parametrize("name", ["calibration", "ac", "loaded", "noise", "large", "overload"])
def test_every_deck_fills_in(name):
    text = (ROOT / "benches" / f"resonator_{name}.sp").read_text()
    params = {} if name == "calibration" else {"code": 45}
    filled = fill(text, PATHS, params)
    assert "$SIGNOFF" not in filled and "$ROOT" not in filled
    assert '.include "/run/header.spice"' in filled
    if params:
        assert ".param code=45 range_code=32" in filled


def test_a_deck_without_the_parameter_fails():
    text = (CASES / "deck_without_code.sp").read_text()
    with pytest.raises(MeasurementError):
        fill(text, PATHS, {"code": 45})
    with pytest.raises(MeasurementError):
        fill(text.replace("$SIGNOFF_NETLIST", "cells.spice"), PATHS, {})


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert measure.largest_magnitude([1.5e-3, -4.0e-3, 2.0e-3]) == pytest.approx(-4.0e-3)
    assert measure.largest_magnitude([2.0e-3, -4.0e-3, 1.5e-3]) == pytest.approx(-4.0e-3)
    assert measure.largest_magnitude([-1.0e-3, 3.0e-3]) == pytest.approx(3.0e-3)
    assert measure.largest_magnitude([3.0e-3, -1.0e-3]) == pytest.approx(3.0e-3)


def test_largest_magnitude_fails_on_nothing_or_nan():
    with pytest.raises(measure.MeasurementError):
        measure.largest_magnitude([])
    with pytest.raises(measure.MeasurementError):
        measure.largest_magnitude([1e-3, float("nan")])


# distortion at vbp and vlp

def write_transient(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def transient(f0=1e6, periods=30):
    time = np.linspace(0, periods / f0, periods * 400 + 1)
    angle = 2 * np.pi * f0 * time
    return time, angle, {
        "time": time,
        "v(vcm)": np.full_like(time, 0.9),
        "v(vbp)": 0.9 + 0.16 * np.sin(angle) + 1.6e-3 * np.sin(2 * angle),
        "v(vlp)": 0.9 + 0.2 * np.cos(angle) + 6e-3 * np.sin(3 * angle),
        "v(xip.bp)": 0.9 + 0.1 * np.sin(angle),
        "v(xip.vc1)": 0.9 + 0.19 * np.cos(angle),
        "v(xip.vc1b)": 0.9 - 0.19 * np.cos(angle),
    }


def test_distortion_reads_each_output_on_its_own(tmp_path):
    _, _, columns = transient()
    write_transient(tmp_path / "thd.txt", columns)
    thd, thd_vlp, swing, worst, _ = distortion(tmp_path / "thd.txt", 1e6)
    assert thd == pytest.approx(-40.0, abs=0.05)
    assert thd_vlp == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert worst == "v(vlp)" and swing == pytest.approx(0.2, abs=2e-3)

    columns["v(vbp)"], columns["v(vlp)"] = columns["v(vlp)"], columns["v(vbp)"]
    write_transient(tmp_path / "thd.txt", columns)
    thd, thd_vlp, _, _, _ = distortion(tmp_path / "thd.txt", 1e6)
    assert thd == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert thd_vlp == pytest.approx(-40.0, abs=0.05)


def test_distortion_fails_without_a_clean_vlp(tmp_path):
    _, _, columns = transient()
    del columns["v(vlp)"]
    write_transient(tmp_path / "thd.txt", columns)
    with pytest.raises(MeasurementError):
        distortion(tmp_path / "thd.txt", 1e6)

    _, _, columns = transient()
    columns["v(vlp)"][-50] = np.nan
    write_transient(tmp_path / "thd.txt", columns)
    with pytest.raises(MeasurementError):
        distortion(tmp_path / "thd.txt", 1e6)

    text = (tmp_path / "thd.txt").read_text().replace("nan", "garbled", 1)
    (tmp_path / "thd.txt").write_text(text)
    with pytest.raises(MeasurementError):
        distortion(tmp_path / "thd.txt", 1e6)
    with pytest.raises(MeasurementError):
        distortion(tmp_path / "missing.txt", 1e6)


# decks that a mismatch sample leaves out

def test_a_seed_marks_a_sample_run():
    assert sample_run({"SIGNOFF_SEED": "3"})
    assert not sample_run({"SIGNOFF_SEED": ""})
    assert not sample_run({})


@pytest.mark.parametrize("seed", ["", "2"])
def test_a_sample_run_prints_only_the_sampled_figures(seed, tmp_path, monkeypatch, capsys):
    ran = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(resonator, "calibrate", lambda *args: ran.append("calibration") or (33, 125, 0, 1.2e-3, -0.4e-3))
    monkeypatch.setattr(resonator, "small_signal", lambda folder, paths, code, deck="ac": ran.append(deck) or (1.005e6, -0.6))
    monkeypatch.setattr(resonator, "large_signal", lambda *args: ran.append("large") or (-45.0, -41.0, 0.3, "v(vlp)", None))
    monkeypatch.setattr(resonator, "noise_and_spread", lambda *args: ran.append("noise") or (160e-6, 0.97e6))
    monkeypatch.setattr(resonator, "overload", lambda *args: ran.append("overload") or 1e-5)
    logic = tmp_path / "root" / "build" / "logic" / "rake_cal"
    logic.parent.mkdir(parents=True)
    logic.touch()
    monkeypatch.setattr(resonator, "ROOT", tmp_path / "root")
    resonator.main()
    printed, told = capsys.readouterr()
    names = [line.split(" = ")[0] for line in printed.splitlines()]
    assert names.index("thd_vlp_db") == names.index("thd_db") + 1
    sampled = ["code", "f0_error_pct", "thd_db", "thd_vlp_db", "dc_error_mv", "vbp_offset_mv", "lock_cycles", "sat"]
    assert set(sampled) <= set(names)
    if seed:
        assert ran == ["calibration", "ac", "large"]
        assert not {"noise_uv", "precal_error_pct", "overload_recovery_mv", "gain_loaded_db"} & set(names)
        assert "left out" in told
    else:
        assert ran == ["calibration", "ac", "large", "loaded", "noise", "overload"]
        assert {"noise_uv", "precal_error_pct", "overload_recovery_mv", "gain_loaded_db"} <= set(names)
        assert "left out" not in told


# calibration and gain alone, at the ends of supply and temperature

def test_the_ends_mode_runs_the_calibration_and_both_sweeps_alone(tmp_path, monkeypatch, capsys):
    ran = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setattr(resonator, "calibrate", lambda *args: ran.append("calibration") or (21, 125, 0, 1.2e-3, -0.4e-3))
    gains = {"ac": -0.35, "loaded": 0.97}
    monkeypatch.setattr(resonator, "small_signal", lambda folder, paths, code, deck="ac": ran.append(deck) or (0.974e6, gains[deck]))
    monkeypatch.setattr(resonator, "large_signal", lambda *args: pytest.fail("the ends mode runs no transient at f0"))
    logic = tmp_path / "root" / "build" / "logic" / "rake_cal"
    logic.parent.mkdir(parents=True)
    logic.touch()
    monkeypatch.setattr(resonator, "ROOT", tmp_path / "root")
    resonator.main("ends")
    printed = capsys.readouterr().out
    assert ran == ["calibration", "ac", "loaded"]
    assert printed.splitlines() == ["code = 21", "lock_cycles = 125", "f0_error_pct = -2.6000", "gain_db = -0.3500",
                                    "gain_loaded_db = 0.9700"]


def test_the_bench_takes_no_argument_or_ends():
    assert resonator.bench_mode([]) == ""
    assert resonator.bench_mode(["ends"]) == "ends"
    for wrong in (["end"], ["ends", "ends"], ["--ends"]):
        with pytest.raises(MeasurementError):
            resonator.bench_mode(wrong)
