import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("rake_core_plan", ROOT / "layout" / "rake_core_plan.py")
plan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plan)


def centroid(sequence, device):
    places = [index for index, item in enumerate(sequence) if item == device]
    return sum(places) / len(places)


def test_pair_is_interdigitated_about_its_centre():
    assert plan.common_centroid([("a", 2), ("b", 2)]) == ["a", "b", "b", "a"]
    assert plan.common_centroid([("a", 4), ("b", 4)]) == ["a", "b", "a", "b", "b", "a", "b", "a"]


@pytest.mark.parametrize("counts", [[("a", 6), ("b", 2)], [("b", 2), ("a", 6)], [("a", 3), ("b", 2)]])
def test_unequal_devices_share_the_centre(counts):
    sequence = plan.common_centroid(counts)
    assert sorted(sequence) == sorted(device for device, count in counts for _ in range(count))
    centre = (len(sequence) - 1) / 2
    for device, _ in counts:
        assert centroid(sequence, device) == pytest.approx(centre)


def test_ideal_element_cannot_be_drawn():
    with pytest.raises(plan.PlanError, match="Vdump"):
        plan.read_subckt(CASES / "ladder_with_ideal_source.spice", "rake_ladder")


def test_missing_netlist_fails(tmp_path):
    assert plan.main(["plan", str(tmp_path), str(ROOT / "spice" / "rake_core.spice"), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
