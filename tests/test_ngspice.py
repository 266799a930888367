import pytest

from rake import ngspice
from rake.measure import MeasurementError

DECK = """rc low-pass
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
{extra}
.control
ac dec 5 1k 1meg
{more}
.endc
.end
"""


def test_a_clean_deck_runs(tmp_path):
    log = ngspice.run(tmp_path, "rc", DECK.format(extra="", more=""))
    assert log.exists()


def test_an_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(tmp_path, "rc", DECK.format(extra="x1 a b nosuchcell", more=""))


def test_a_missing_analysis_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(tmp_path, "rc", DECK.format(extra="", more=""), runs=2)


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(tmp_path, "rc", DECK.format(extra="", more="wrdata out.txt v(nosuchnode)"))
