import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "rake_analog.spice"

# decks that copy rake_analog to put a current probe inside it
COPIES = ["benches/inductor.sp", "benches/inductor_large.sp"]


def cards(text, title):
    """Element cards outside .control, continuations joined, in lower case."""
    lines = re.sub(r"\n\+", " ", text.lower()).splitlines()
    if title:
        lines = lines[1:]
    found, control = [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif not control:
            found.append(words)
    return found


def instance(words):
    """Nodes, cell and parameters of an x card."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1], sorted(word for word in words[1:] if "=" in word)


def nodes_of(words):
    if words[0][0] == "x":
        return instance(words)[0]
    count = 4 if words[0][0] in "egfh" else 2
    return words[1:1 + count]


def top_level(text):
    """Ports and instances of the rake_analog subcircuit."""
    ports, body, inside = None, {}, False
    for words in cards(text, title=False):
        if words[0] == ".subckt" and words[1] == "rake_analog":
            ports, inside = words[2:], True
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body[words[0]] = instance(words)
    if ports is None or not body:
        raise ValueError("no rake_analog subcircuit found")
    return ports, body


def differences(top_text, deck_text):
    """Every way the deck's copy differs from rake_analog, other than its current probes and port names."""
    ports, body = top_level(top_text)
    internal = {node for nodes, _, _ in body.values() for node in nodes} - set(ports)
    elements = {words[0]: words for words in cards(deck_text, title=True) if not words[0].startswith(".")}
    probes = {name: words[1:3] for name, words in elements.items()
              if name[0] == "v" and words[3:] in (["0"], ["dc", "0"]) and set(words[1:3]) & internal}

    found, mapping, used = [], {}, {}
    for name, (nodes, cell, parameters) in body.items():
        if name not in elements or elements[name][0][0] != "x":
            found.append(f"{name} is missing")
            continue
        copy_nodes, copy_cell, copy_parameters = instance(elements[name])
        if (copy_cell, copy_parameters) != (cell, parameters) or len(copy_nodes) != len(nodes):
            found.append(f"{name} is {' '.join([copy_cell] + copy_parameters)} with {len(copy_nodes)} nodes")
            continue
        for node, copy_node in zip(nodes, copy_nodes):
            if node in ports:
                if copy_node in internal:
                    found.append(f"{name}: port {node} is tied to the inner net {copy_node}")
                elif mapping.setdefault(node, copy_node) != copy_node:
                    found.append(f"{name}: port {node} is {copy_node} here and {mapping[node]} elsewhere")
            elif copy_node != node:
                probe = next((probe for probe, ends in probes.items() if sorted(ends) == sorted([node, copy_node])), None)
                if probe is None:
                    found.append(f"{name}: {node} became {copy_node}")
                else:
                    used[probe] = (name, copy_node)

    copied = {name for name in body if name in elements}
    for name, words in elements.items():
        if name in copied or name in used:
            continue
        if set(nodes_of(words)) & (internal | {far for _, far in used.values()}):
            found.append(f"{name} is not in rake_analog and touches its inner nets")
    if len(used) != 1:
        found.append(f"the copy has {len(used)} current probes in place of one")
    return found


@pytest.mark.parametrize("deck", COPIES)
def test_copy_matches_rake_analog_but_for_the_probe(deck):
    assert differences(TOP.read_text(), (ROOT / deck).read_text()) == []


# the comparison itself, on altered copies of the inductor deck

def altered(old, new):
    text = (ROOT / COPIES[0]).read_text()
    assert old in text, f"{old!r} is not in the deck"
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("xb2 vdd 0 ibb2 vc1 vc1b rake_buffer", "xb2 vdd 0 ibb2 vlp vc1b rake_buffer"),
    ("xb3 vdd 0 ibb3 vc1 vlp vlp rake_vlp_buffer\n", ""),
    ("xb1 vdd 0 ibb1 bp vbp rake_buffer", "xb1 vdd 0 ibb1 bp vbp rake_vcm"),
    ("vprobe bp zl 0", "vprobe bp zl 0\ncextra bp 0 1p"),
    ("vprobe bp zl 0", "vprobe bp zl 0\ncextra zl 0 1p"),
    ("xf2 vdd 0 ibf2 vcm vc1b zl 0", "xf2 vdd 0 ibf2 vcm vc1b bp 0"),
    ("xf1 vdd 0 ibf1 vcm vbp vdd vc1", "xf1 vdd 0 ibf1 vcm vbpx vdd vc1"),
    ("xcmp vdd 0 ibcmp cal vcm vbpd cmpn", "xcmp vdd 0 ibcmp cal vc1 vbpd cmpn"),
    ("xhp vdd 0 ready vcm vbp vbpd rake_highpass", "xhp vdd 0 cal vcm vbp vbpd rake_highpass"),
    ("xf2 vdd 0 ibf2 vcm vc1b zl 0", "xf2 vdd 0 ibf2 vcm vc1b zl 0 m=2"),
])
def test_an_altered_copy_differs(old, new):
    assert differences(TOP.read_text(), altered(old, new))


def test_renamed_ports_are_the_same_copy():
    text = altered("xb1 vdd 0 ibb1 bp vbp rake_buffer", "xb1 vdd 0 ibb1 bp out rake_buffer")
    for old, new in (("vcm vbp vdd vc1", "vcm out vdd vc1"), ("vcm vbp vbpd", "vcm out vbpd")):
        text = text.replace(old, new)
    assert differences(TOP.read_text(), text) == []


def test_a_netlist_without_rake_analog_fails():
    with pytest.raises(ValueError):
        differences("* nothing here\n", (ROOT / COPIES[0]).read_text())


# the supply deck meters each block's vdd, and is otherwise rake_analog

def unmetered(text):
    """The deck with each block's supply meter taken out and its node joined back to vdd."""
    meters = re.findall(r"^v\w+ vdd (vdd_\w+) 0$", text, re.M)
    kept = [line for line in text.splitlines() if not re.match(r"^v\w+ vdd vdd_\w+ 0$", line)]
    text = "\n".join(kept)
    for node in meters:
        text = re.sub(rf"\b{node}\b", "vdd", text)
    return text, meters


def test_supply_meters_every_block_and_copies_rake_analog():
    text, meters = unmetered((ROOT / "benches" / "supply.sp").read_text())
    _, body = top_level(TOP.read_text())
    assert len(meters) == len([name for name in body if name != "xcmpinv"])
    assert differences(TOP.read_text(), text) == ["the copy has 0 current probes in place of one"]


def test_an_altered_metered_copy_differs():
    text = (ROOT / "benches" / "supply.sp").read_text().replace("xb3 vdd_b3 0 ibb3 vc1 vlp", "xb3 vdd_b3 0 ibb3 vbp vlp")
    assert len(differences(TOP.read_text(), unmetered(text)[0])) > 1
