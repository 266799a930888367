import math
import re
from pathlib import Path

import pytest

from rake import ngspice
from rake.measure import MeasurementError

DECK = Path(__file__).resolve().parent.parent / "benches" / "supply.sp"


def spur_lines():
    """The supply bench's transient and its reading of the 1 MHz component at vbp."""
    text = DECK.read_text()
    tran = re.search(r"^tran .*$", text, re.M)
    reading = re.search(r"^linearize v\(vbp\)$.*?^echo \"spur_dbv = \$&spur\"$", text, re.M | re.S)
    assert tran and reading, "the supply bench has no spur reading"
    return tran.group(0) + "\n" + reading.group(0)


def read_spur(folder, source):
    text = f"spur reading\n{source}\n.control\n{spur_lines()}\n.endc\n.end\n"
    log = ngspice.run(folder, "spur", text).read_text()
    found = re.findall(r"^spur_dbv = (\S+)$", log, re.M)
    assert len(found) == 1, "no spur figure in the log"
    return float(found[0])


@pytest.mark.parametrize("peak", [1e-3, 2e-3])
def test_a_sine_reads_its_rms_in_dbv(tmp_path, peak):
    source = f"vsource vbp mid sin(0 {peak} 1meg 0 0 40)\nvharmonic mid 0 dc 0.9 sin(0.9 5m 3meg)"
    assert read_spur(tmp_path, source) == pytest.approx(20 * math.log10(peak / math.sqrt(2)), abs=0.05)


def test_only_the_running_window_counts(tmp_path):
    source = "vsource vbp 0 dc 0.9 sin(0.9 0.1 1meg 20u)"
    assert read_spur(tmp_path, source) < -200


def test_a_missing_node_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_spur(tmp_path, "vsource out 0 dc 0.9 sin(0.9 1m 1meg)")
