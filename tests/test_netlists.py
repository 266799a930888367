import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = sorted((ROOT / "xschem").glob("*.sch"))

# drawn in rake_core and simulated extracted, so their wiring comes from the layout
DRAWN = {"rake_follower", "rake_ladder"}
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|nfet_01v8_lvt|pfet_01v8_lvt|res_high_po|res_generic_nd|cap_mim_m3_1)$")


def cards(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.exists(), f"{path} is not built; run make netlists"
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line for line in text.splitlines() if line and line[0] not in "*."]


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_cell_is_kit_devices_and_wire_loads(schematic):
    for card in cards(schematic.stem):
        name, *rest = card.split()
        if name[0] in "Cc":
            assert name.lower().startswith("cw"), f"{name}: only wire-load capacitors may be ideal"
            continue
        assert name[0] in "Xx", f"{name} is not a kit device"
        model = next(word for word in rest if "=" not in word and word.startswith("sky130"))
        assert KIT.match(model), f"{name} uses {model}"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_transistors_carry_junction_areas(schematic):
    for card in cards(schematic.stem):
        if "fet_01v8" not in card:
            continue
        for key in ("ad", "as", "pd", "ps"):
            found = re.search(rf"\b{key}=('[^']*'|\S+)", card)
            assert found and found[1].strip("'") not in ("0", "0.0"), f"{card.split()[0]} has no {key}"


@pytest.mark.parametrize("schematic", [path for path in SCHEMATICS if path.stem not in DRAWN], ids=lambda path: path.stem)
def test_every_net_has_a_wire_load(schematic):
    nets, loaded = set(), set()
    for card in cards(schematic.stem):
        words = card.split()
        if words[0].lower().startswith("cw"):
            loaded.add(words[1].lower())
            continue
        model = next(index for index, word in enumerate(words) if word.startswith("sky130"))
        nets.update(node.lower() for node in words[1:model])
    missing = sorted(nets - loaded - {"vdd", "vss", "0"})
    assert not missing, f"nets without a Cw wire load: {missing}"


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_drawn_cells_carry_no_estimated_wire_load(cell):
    assert not [card for card in cards(cell) if card.lower().startswith("cw")]


# rake_vlp_buffer is rake_buffer with its feedback gates on a sense pin, its own Miller
# capacitors and a damping branch; every other device must stay as in rake_buffer
VLP_BUFFER_OWN = {"xc1", "xc2"}
VLP_BUFFER_ADDED = {"xr5", "xc5", "cw20", "cw21"}


def by_name(cell, rename=None):
    found = {}
    for card in cards(cell):
        words = [rename.get(word, word) if rename else word for word in card.lower().split()]
        found[words[0]] = words[1:]
    return found


def test_vlp_buffer_differs_from_rake_buffer_only_in_its_compensation():
    base = by_name("rake_buffer")
    variant = by_name("rake_vlp_buffer", rename={"sense": "out"})
    assert set(variant) - set(base) == VLP_BUFFER_ADDED
    assert set(base) <= set(variant)
    changed = {name for name in base if base[name] != variant[name]}
    assert changed == VLP_BUFFER_OWN
