from pathlib import Path

import pytest

from rake import flow
from rake.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


# slack at one corner

def test_slacks_of_a_known_report():
    setup, hold = flow.corner_slacks((CASES / "flow_sta_slow.log").read_text())
    assert setup == pytest.approx(797.5784, abs=1e-4)
    assert hold == pytest.approx(0.4165, abs=1e-4)


def test_negative_hold_slack_keeps_its_sign():
    setup, hold = flow.corner_slacks((CASES / "flow_sta_hold_miss.log").read_text())
    assert setup == pytest.approx(799.1858, abs=1e-4)
    assert hold == pytest.approx(-0.0312, abs=1e-4)


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError):
        flow.corner_slacks((CASES / "flow_sta_garbled.log").read_text())


@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_slack_fails(kind):
    text = (CASES / "flow_sta_slow.log").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(f"worst slack {kind}")]
    with pytest.raises(MeasurementError):
        flow.corner_slacks("\n".join(lines))


@pytest.mark.parametrize("value", ["INF", "-INF", "1e+30", "nan"])
def test_unconstrained_slack_fails(value):
    with pytest.raises(MeasurementError):
        flow.corner_slacks(f"worst slack max {value}\nworst slack min 0.4165\n")


def test_repeated_slack_fails():
    text = (CASES / "flow_sta_slow.log").read_text() + "worst slack min 0.9000\n"
    with pytest.raises(MeasurementError):
        flow.corner_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow.read(tmp_path / "sta_slow.log")


# worst over the corners

def test_worst_when_the_slow_corner_is_worse():
    assert flow.worst({"slow": 0.21, "fast": 0.42}) == pytest.approx(0.21)


def test_worst_when_the_fast_corner_is_worse():
    assert flow.worst({"slow": 0.42, "fast": 0.21}) == pytest.approx(0.21)


def test_worst_takes_the_negative_slack():
    slow, _ = flow.corner_slacks((CASES / "flow_sta_slow.log").read_text())
    _, fast = flow.corner_slacks((CASES / "flow_sta_hold_miss.log").read_text())
    assert flow.worst({"slow": slow, "fast": fast}) == pytest.approx(-0.0312, abs=1e-4)


def test_worst_of_no_corner_fails():
    with pytest.raises(MeasurementError):
        flow.worst({})


# routing violations

def test_violations_of_the_last_iteration():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 3


def test_router_log_cut_short_fails():
    with pytest.raises(MeasurementError):
        flow.route_violations((CASES / "flow_route_cut.log").read_text())


def test_router_log_without_a_count_fails():
    with pytest.raises(MeasurementError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# settings printed by make

def test_settings_of_a_known_printout():
    text = "CORNERS: slow fast\nmake: Nothing to be done.\nRESULTS_DIR: /tmp/results\n"
    settings = flow.flow_settings(text, ["CORNERS", "RESULTS_DIR"])
    assert settings == {"CORNERS": ["slow", "fast"], "RESULTS_DIR": ["/tmp/results"]}


def test_empty_setting_fails():
    with pytest.raises(MeasurementError):
        flow.flow_settings("CORNERS: slow fast\nRESULTS_DIR: \n", ["CORNERS", "RESULTS_DIR"])
