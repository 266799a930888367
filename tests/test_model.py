import json
import math

import numpy as np
import pytest

from rake import model
from rake.measure import MeasurementError

# an ideal section worked by hand: L = C1·(64/32)·(64/32)·R1·R2 = 12.5 pF·4·(5 kohm)² = 1.25 mH,
# and C = 1/((2π·1 MHz)²·L) = 20.264 pF, so f0 = 1 MHz at code 32 and Q = ω0·C·34 kohm = 4.33
UNIT = 5e3
C1 = 12.5e-12
C = 1 / ((2 * math.pi * 1e6) ** 2 * 1.25e-3)
R = 34e3
KELVIN = 300.0

# follower noise of 2 pA/sqrt(Hz) of its own and 10 nV/sqrt(Hz) at its input
OWN = 2e-12
INPUT = 10e-9


def follower_noise(code):
    _, conductance = model.ladder(code, UNIT, 1e-6, 1e-6)
    return OWN ** 2 + 4 * model.BOLTZMANN * KELVIN * conductance + (INPUT * conductance) ** 2


def ideal(**changes):
    freq = np.geomspace(50e3, 10e6, 47)
    omega = 2 * math.pi * freq
    ones, zeros = np.ones_like(freq, complex), np.zeros_like(freq, complex)
    curves = {
        "x_impedance": ones * 1e-6, "gain_zn": ones, "gain_zp": ones,
        "admittance_zn": zeros, "admittance_zp": zeros,
        "buffer1_gain": ones, "buffer2_gain": ones, "buffer_input": zeros,
        "tank": 1 / R + 1j * omega * C, "tank_calibrating": 1 / R + 1j * omega * C,
        "source": ones / R, "c1": 1j * omega * C1, "highpass": ones,
    }
    quiet = np.full(freq.shape, 1e-30)
    follower = {code: np.full(freq.shape, math.sqrt(follower_noise(code))) for code in (32, 63)}
    densities = {"noise_zn": follower[32], "noise_zp": follower[32], "noise_zn_full": follower[63],
                 "noise_zp_full": follower[63], "noise_buffer": quiet, "noise_vcm": quiet}
    curves.update({key: value for key, value in changes.items() if key in curves})
    densities.update({key: value for key, value in changes.items() if key in densities})
    return model.Parameters(freq, curves, densities, KELVIN - 273.15, UNIT, 1e-6, 32, 0.0, 0.0)


def test_the_ladder_divides_by_64_over_code():
    for code in (1, 32, 63):
        current, _ = model.ladder(code, UNIT, 1e-6, 1e-6)
        assert current[0].real == pytest.approx(code / (64 * UNIT), rel=1e-4)
    _, conductance = model.ladder(32, UNIT, 1e-6, 1e-6)
    assert conductance == pytest.approx(1 / (2 * UNIT), rel=1e-4)


def test_switch_and_x_impedance_lower_the_current():
    clean, _ = model.ladder(63, UNIT, 1e-6, 1e-6)
    loaded, _ = model.ladder(63, UNIT, 100.0, 50.0)
    assert 0.97 < abs(loaded[0]) / abs(clean[0]) < 0.995


def test_f0_of_a_hand_worked_section():
    corner = model.Corner(ideal())
    f0, gain = corner.f0(32)
    assert f0 == pytest.approx(1e6, rel=1e-3)
    assert gain == pytest.approx(0.0, abs=0.05)

    # a quarter of the code or of the range halves f0
    assert corner.f0(8)[0] == pytest.approx(0.5e6, rel=2e-3)
    assert corner.f0(32, range_code=8)[0] == pytest.approx(0.5e6, rel=2e-3)
    assert corner.q(32) == pytest.approx(R * 2 * math.pi * 1e6 * C, rel=0.02)


def test_buffer_gain_lowers_f0_as_its_square_root():
    corner = model.Corner(ideal(buffer2_gain=np.full(47, 0.81 + 0j)))
    assert corner.f0(32)[0] == pytest.approx(0.9e6, rel=2e-3)


def test_a_follower_of_the_wrong_sign_gives_no_bandpass():
    corner = model.Corner(ideal(gain_zp=-np.ones(47, complex)))
    with pytest.raises(MeasurementError):
        corner.f0(32)


def test_input_resistor_noise_at_f0_is_that_of_the_tank_resistance():
    corner = model.Corner(ideal())
    density = corner.noise(32)["input resistor"]
    at_f0 = np.interp(0.0, np.log(corner.freq / 1e6), density)
    assert at_f0 == pytest.approx(math.sqrt(4 * model.BOLTZMANN * KELVIN * R), rel=0.01)


def test_follower_noise_splits_into_its_own_and_its_input_noise():
    corner = model.Corner(ideal())
    assert np.sqrt(corner.own_noise["zn"]) == pytest.approx(OWN, rel=1e-3)
    assert np.sqrt(corner.input_noise["zp"]) == pytest.approx(INPUT, rel=1e-3)
    assert corner.follower_noise("zn", 1e-3)[0] == pytest.approx(OWN ** 2 + 4 * model.BOLTZMANN * KELVIN * 1e-3 + (INPUT * 1e-3) ** 2)


def test_the_search_settles_on_the_code_of_f0():
    corner = model.Corner(ideal())
    code, residue = corner.calibrate()
    assert code == 32
    assert residue == pytest.approx(0.0, abs=0.1)


def test_the_worst_difference_is_found_in_either_order():
    transistors = {1: 100.0, 2: 200.0, 3: 300.0}
    assert model.largest_difference({1: 101.0, 2: 210.0, 3: 303.0}, transistors) == (pytest.approx(5.0), 2)
    assert model.largest_difference({1: 105.0, 2: 202.0, 3: 303.0}, transistors) == (pytest.approx(5.0), 1)
    assert model.largest_difference({1: 101.0, 2: 190.0, 3: 303.0}, transistors) == (pytest.approx(5.0), 2)
    with pytest.raises(MeasurementError):
        model.largest_difference({1: 100.0}, transistors)


def test_parameters_survive_their_file(tmp_path):
    ideal().save(tmp_path / "parameters.json")
    corner = model.Corner(model.load(tmp_path / "parameters.json"))
    assert corner.f0(32)[0] == pytest.approx(1e6, rel=1e-3)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("damage", ["garbled", "missing", "short", "nan", "code"])
def test_a_damaged_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    ideal().save(path)
    data = json.loads(path.read_text())
    if damage == "garbled":
        path.write_text(path.read_text()[:-40])
    else:
        if damage == "missing":
            del data["buffer1_gain"]
        elif damage == "short":
            data["noise_vcm"] = data["noise_vcm"][:-1]
        elif damage == "nan":
            data["tank"][0][3] = float("nan")
        elif damage == "code":
            data["measured_code"] = 0
        path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        model.load(path)
