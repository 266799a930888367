import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "table_margin.py"
spec = importlib.util.spec_from_file_location("table_margin", SCRIPT)
table_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table_margin)

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_margin_known_answers():
    assert table_margin.margin("at most 200", "147.78", "239.49") == pytest.approx(-39.49)
    assert table_margin.margin("at least 55", "56.77", "83.68") == pytest.approx(1.77)
    # both limits: the nearer side decides, whichever it is
    assert table_margin.margin("at least -4, at most 4", "-0.78", "3.5") == pytest.approx(0.5)
    assert table_margin.margin("at least -4, at most 4", "-3.5", "0.78") == pytest.approx(0.5)
    assert table_margin.margin("no limit", "-27.2", "32.6") is None


def test_table_gets_a_margin_column():
    text = HEAD + "| noise | at most 200 | 239.49 | uV rms | ss_hot | 147.78 | 239.49 | missed |\n"
    lines = table_margin.with_margin(text).splitlines()
    assert lines[2] == "| noise | at most 200 | 239.49 | uV rms | ss_hot | 147.78 | 239.49 | -39.49 | missed |"


def test_garbled_or_missing_table_fails():
    with pytest.raises(table_margin.TableError):
        table_margin.with_margin("")
    with pytest.raises(table_margin.TableError):
        table_margin.with_margin(HEAD + "| noise | at most 200 | 239.49 |\n")
    with pytest.raises(table_margin.TableError):
        table_margin.with_margin(HEAD + "| noise | below 200 | 239.49 | uV rms | ss_hot | 147.78 | 239.49 | missed |\n")
