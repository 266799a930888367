"""Usage: python3 layout/rake_core_plan.py BUILD_XSCHEM CORE_SPICE OUT_DIR"""

import re
import sys
from collections import defaultdict
from pathlib import Path

TOP = "rake_core"
FOLLOWER = "rake_follower"
LADDER = "rake_ladder"
SUPPLIES = {"vdd", "vss"}
# the rails of the zp copy and the zn path stand for vdd and vss, so their devices match the output pair
COPY_RAILS = {"zpvdd": "vdd", "znvdd": "vdd", "zpvss": "vss", "znvss": "vss"}

# the array's end dummies sit on the dump bus, the ladder's quiet reference
DUMMY_NET = "vcm"

MOS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
RES = "sky130_fd_pr__res_high_po"
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
CAP = "sky130_fd_pr__cap_mim_m3_1"

# below this length the generator staggers gate contacts on multi-finger devices
STAGGER_LENGTH = 0.26

# guard rings of neighbouring units share a side: its contacts come from the
# left unit alone (no glc), and the bottom metal stops short of the corners
RING = {"guard": 1, "glc": 0}
MOS_RING = dict(RING, viagb=50)
RES_RING = dict(RING, viagb=80)

# serpentine rows as layout/rake_core.tcl fills them, for ordering the blocks
ROW_LENGTH = 220.0
ROW_PITCH = 60.0
ORDER_PASSES = 12
ORDER_WINDOW = 40


class PlanError(Exception):
    pass


def cards(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def split_card(card):
    words = re.findall(r"\S+?='[^']*'|\S+", card)
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value.strip("'")
    return positional, params


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise PlanError(f"{name}: parameter {text!r} is not a number") from None


def subckt_body(path, cell):
    """Ports and non-comment cards of one subcircuit. xschem writes a top cell's .subckt and .ends as comments."""
    ports, body, inside = None, [], False
    for card in cards(path):
        header = re.match(r"^\**\.subckt\s+(\S+)\s*(.*)$", card, re.I)
        if header and header[1] == cell:
            ports, inside = header[2].split(), True
            continue
        if inside and re.match(r"^\**\.ends\b", card, re.I):
            break
        if inside and card and card[0] != "*":
            body.append(card)
    if ports is None:
        raise PlanError(f"{path}: no subcircuit {cell}")
    return ports, body


def read_subckt(path, cell):
    """Ports, device cards and kept card text of one subcircuit."""
    ports, body = subckt_body(path, cell)
    devices, kept = [], []
    for card in body:
        name = card.split()[0]
        if card[0] == "." or name.lower().startswith("cw"):
            continue
        if name[0] not in "Xx":
            raise PlanError(f"{path}: {name} is not a kit device and cannot be drawn")
        kept.append(card)
        positional, params = split_card(card)
        devices.append({"name": name, "nets": positional[1:-1], "model": positional[-1], "params": params})
    return ports, devices, kept


def read_top(path):
    ports, body = subckt_body(path, TOP)
    instances = [{"name": words[0], "nets": words[1:-1], "cell": words[-1]} for words in map(str.split, body)]
    return ports, instances


def flatten(build, core):
    ports, instances = read_top(core)
    subckts, devices = {}, []
    for instance in instances:
        cell = instance["cell"]
        if cell not in subckts:
            subckts[cell] = read_subckt(Path(build) / f"{cell}.spice", cell)
        cell_ports, cell_devices, _ = subckts[cell]
        if len(cell_ports) != len(instance["nets"]):
            raise PlanError(f"{instance['name']}: {len(instance['nets'])} nets for {len(cell_ports)} ports of {cell}")
        mapping = dict(zip(cell_ports, instance["nets"]))
        for device in cell_devices:
            nets = [mapping.get(net, f"{instance['name']}/{net}") for net in device["nets"]]
            devices.append(dict(device, nets=nets, cell=cell, name=f"{instance['name']}/{device['name']}"))
    return ports, instances, subckts, devices


def copies(device):
    params = device["params"]
    count = 1
    for key in ("m", "mult", "mf"):
        if key in params:
            value = number(params[key], device["name"])
            if value != int(value) or value < 1:
                raise PlanError(f"{device['name']}: {key}={params[key]} cannot be drawn")
            count *= int(value)
    return count


def mos_unit(device, fingers, name):
    params = device["params"]
    width = number(params["w"], device["name"]) / number(params.get("nf", "1"), device["name"])
    drain, gate, source, bulk = device["nets"]
    polarity = MOS[device["model"]]
    if polarity == "n" and bulk != "vss":
        raise PlanError(f"{device['name']}: an nfet body on {bulk} needs an isolated well")
    return {
        "name": name,
        "kind": "mos",
        "cell": f"sky130::{device['model']}",
        "params": {"w": round(width, 4), "l": number(params["l"], device["name"]), "nf": fingers,
                   **MOS_RING, "topc": 1, "botc": 0},
        "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "well": "psub" if polarity == "n" else f"nwell:{bulk}",
    }


def single_units(device):
    """Units of a device drawn as it stands, fingers side by side."""
    fingers = int(number(device["params"].get("nf", "1"), device["name"]))
    length = number(device["params"]["l"], device["name"])
    base = device["name"].replace("/", "_")
    units = []
    for copy in range(copies(device)):
        if fingers > 1 and length < STAGGER_LENGTH:
            units += [mos_unit(device, 1, f"{base}_{copy}_{finger}") for finger in range(fingers)]
        else:
            units.append(mos_unit(device, fingers, f"{base}_{copy}"))
    return units


def spread(counts):
    """Interleave the devices of a group, each spread evenly over the row."""
    slots = []
    for order, (device, count) in enumerate(counts):
        slots += [((index + 0.5) / count, order, device) for index in range(count)]
    return [device for _, _, device in sorted(slots, key=lambda slot: slot[:2])]


def common_centroid(counts):
    halves = [(device, count // 2) for device, count in counts if count >= 2]
    left = spread(halves)
    centre = [device for device, count in counts if count % 2]
    return left + centre + left[::-1]


def matched_groups(devices):
    """Follower devices of one size and finger count that share gate and source (mirrors), or a source off the rails (pairs)."""
    parent = {device["name"]: device["name"] for device in devices}

    def find(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    def size(device):
        params = device["params"]
        return (device["model"], device["nets"][3], number(params["l"], device["name"]),
                number(params["w"], device["name"]), number(params.get("nf", "1"), device["name"]))

    by_key = defaultdict(list)
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        source = COPY_RAILS.get(source, source)
        if gate not in SUPPLIES:
            by_key[(size(device), "mirror", gate, source)].append(device["name"])
        if source not in SUPPLIES:
            by_key[(size(device), "source", source)].append(device["name"])
    for names in by_key.values():
        for name in names[1:]:
            parent[find(name)] = find(names[0])
    groups = defaultdict(list)
    for device in devices:
        groups[find(device["name"])].append(device)
    return list(groups.values())


def group_units(group):
    if len(group) == 1:
        return single_units(group[0])
    counts = [(device, int(number(device["params"].get("nf", "1"), device["name"])) * copies(device))
              for device in group]
    units, used = [], defaultdict(int)
    for device in common_centroid(counts):
        index = used[device["name"]]
        used[device["name"]] += 1
        units.append(mos_unit(device, 1, f"{device['name'].replace('/', '_')}_{index}"))
    return units


def order_blocks(blocks, first_net):
    """Greedy chain of blocks, starting from those on first_net, by shared nets."""
    def nets(block):
        return {net for unit in block for net in (unit["drain"], unit["gate"], unit["source"])} - SUPPLIES

    remaining = list(blocks)
    chain = [block for block in remaining if first_net in nets(block)]
    remaining = [block for block in remaining if first_net not in nets(block)]
    while remaining:
        recent = set().union(*(nets(block) for block in chain[-3:])) if chain else set()
        best = max(remaining, key=lambda block: len(nets(block) & recent))
        chain.append(best)
        remaining.remove(best)
    return chain


def unit_nets(unit):
    if unit["kind"] == "mos":
        return {unit["drain"], unit["gate"], unit["source"]}
    if unit["kind"] == "cap":
        return {unit["top"], unit["bottom"]}
    return {net for pair in unit["terminals"] for net in pair}


def unit_width(unit):
    """Rough drawn width in um, for ordering only."""
    params = unit["params"]
    if unit["kind"] == "mos":
        return params["nf"] * (params["l"] + 0.29) + 1.2
    if unit["kind"] == "cap":
        return params["w"] + 4.0
    return params["nx"] * (params["w"] + 0.48) + 1.5


def improve_order(blocks, weight):
    """Move blocks along the serpentine rows while the weighted net spans shrink."""
    widths = [sum(unit_width(unit) for unit in block) for block in blocks]
    touching = defaultdict(set)
    for index, block in enumerate(blocks):
        for unit in block:
            for net in unit_nets(unit):
                if weight(net):
                    touching[net].add(index)

    def cost(order):
        place, position = {}, 0.0
        for index in order:
            centre = position + widths[index] / 2
            row = int(centre // ROW_LENGTH)
            along = centre - row * ROW_LENGTH
            place[index] = (along if row % 2 == 0 else ROW_LENGTH - along, row * ROW_PITCH)
            position += widths[index]
        total = 0.0
        for net, members in touching.items():
            xs = [place[index][0] for index in members]
            ys = [place[index][1] for index in members]
            total += weight(net) * (max(xs) - min(xs) + max(ys) - min(ys))
        return total

    order = list(range(len(blocks)))
    best = cost(order)
    for _ in range(ORDER_PASSES):
        improved = False
        for block in range(len(blocks)):
            start = order.index(block)
            rest = order[:start] + order[start + 1:]
            for target in range(max(0, start - ORDER_WINDOW), min(len(rest), start + ORDER_WINDOW) + 1):
                trial = rest[:target] + [block] + rest[target:]
                value = cost(trial)
                if value < best - 1e-9:
                    order, best, improved = trial, value, True
                    start = target
                    rest = order[:start] + order[start + 1:]
        if not improved:
            break
    return [blocks[index] for index in order]


def resistor_arrays(devices, everything):
    """One interdigitated array per resistor size, legs mirrored about its centre."""
    by_size = defaultdict(list)
    for device in devices:
        params = device["params"]
        key = (number(params["w"], device["name"]), number(params["l"], device["name"]))
        for copy in range(copies(device)):
            by_size[key].append(device)
    arrays = []
    for (width, length), members in sorted(by_size.items()):
        if width not in RES_WIDTHS:
            raise PlanError(f"res_high_po of width {width} um has no generator")
        bodies = {device["nets"][2] for device in members}
        if bodies != {"vss"}:
            raise PlanError(f"resistor bodies on {sorted(bodies)}; only vss is drawn")
        units = common_centroid_chains(series_chains(members, everything))
        positions = [(DUMMY_NET, DUMMY_NET)] + [tuple(device["nets"][:2]) for device in units] + [(DUMMY_NET, DUMMY_NET)]
        arrays.append({
            "name": f"ladder_r{RES_WIDTHS[width]}",
            "kind": "resarray",
            "cell": f"sky130::{RES}_{RES_WIDTHS[width]}",
            "params": {"w": width, "l": length, "nx": len(positions), **RES_RING},
            "terminals": positions,
            "bulk": "vss",
            "well": "psub",
        })
    return arrays


def series_chains(members, everything):
    """Group resistors joined by a net that touches nothing but the two of them."""
    touching = defaultdict(list)
    for device in everything:
        for net in device["nets"][:3 if device["model"] in MOS else 2]:
            touching[net].append(device["name"])
    parent = {device["name"]: device["name"] for device in members}

    def find(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for net, names in touching.items():
        if len(names) == 2 and all(name in parent for name in names) and "/" in net:
            parent[find(names[1])] = find(names[0])
    chains = defaultdict(list)
    for device in members:
        chains[find(device["name"])].append(device)
    return list(chains.values())


def common_centroid_chains(chains):
    counts = [(index, len(chain)) for index, chain in enumerate(chains)]
    used = defaultdict(int)
    sequence = []
    for index in common_centroid(counts):
        sequence.append(chains[index][used[index]])
        used[index] += 1
    return sequence


def plan(build, core):
    ports, instances, subckts, devices = flatten(build, core)
    for device in devices:
        if device["model"] not in MOS and device["model"] not in (RES, CAP):
            raise PlanError(f"{device['name']}: no generator for {device['model']}")

    follower_mos = [d for d in devices if d["cell"] == FOLLOWER and d["model"] in MOS]
    ladder_mos = [d for d in devices if d["cell"] == LADDER and d["model"] in MOS]
    resistors = [d for d in devices if d["model"] == RES]
    capacitors = [d for d in devices if d["model"] == CAP]
    outsiders = [d for d in devices if d["cell"] not in (FOLLOWER, LADDER) and d["model"] in MOS]
    if outsiders:
        raise PlanError(f"devices outside {FOLLOWER} and {LADDER}: {[d['name'] for d in outsiders]}")

    # the ladder's own output, which rake_core names x
    ladder = next(instance for instance in instances if instance["cell"] == LADDER)
    ladder_ports = subckts[LADDER][0]
    x_net = ladder["nets"][ladder_ports.index("out")]
    dump_net = ladder["nets"][ladder_ports.index("dump")]

    def on(device, net):
        return net in (device["nets"][0], device["nets"][2])

    dump_switches = [d for d in ladder_mos if on(d, dump_net)]
    out_switches = [d for d in ladder_mos if on(d, x_net)]
    logic = [d for d in ladder_mos if d not in dump_switches and d not in out_switches]

    follower_blocks = [group_units(group) for group in matched_groups(follower_mos)]
    follower_blocks = order_blocks(follower_blocks, x_net)

    ladder_resistors = [d for d in resistors if d["cell"] == LADDER]
    other_resistors = [d for d in resistors if d["cell"] != LADDER]

    blocks = [single_units(device) for device in logic + dump_switches]
    blocks += [[array] for array in resistor_arrays(ladder_resistors, devices)]
    blocks += [single_units(device) for device in out_switches]
    blocks += follower_blocks
    for device in other_resistors:
        width = number(device["params"]["w"], device["name"])
        if width not in RES_WIDTHS:
            raise PlanError(f"{device['name']}: res_high_po of width {width} um has no generator")
        if device["nets"][2] != "vss":
            raise PlanError(f"{device['name']}: resistor body on {device['nets'][2]}; only vss is drawn")
        for copy in range(copies(device)):
            blocks.append([{
                "name": f"{device['name'].replace('/', '_')}_{copy}",
                "kind": "resarray",
                "cell": f"sky130::{RES}_{RES_WIDTHS[width]}",
                "params": {"w": width, "l": number(device["params"]["l"], device["name"]), "nx": 1, **RES_RING},
                "terminals": [tuple(device["nets"][:2])],
                "bulk": "vss",
                "well": "psub",
            }])
    for device in capacitors:
        for copy in range(copies(device)):
            blocks.append([{
                "name": f"{device['name'].replace('/', '_')}_{copy}",
                "kind": "cap",
                "cell": f"sky130::{CAP}",
                "params": {"w": number(device["params"]["w"], device["name"]),
                           "l": number(device["params"]["l"], device["name"])},
                "top": device["nets"][0], "bottom": device["nets"][1],
                "well": "cap",
            }])

    # the follower's inner nodes and x set the loop's phase margin
    follower = next(instance for instance in instances if instance["cell"] == FOLLOWER)

    def weight(net):
        if net in SUPPLIES:
            return 0
        return 4 if net == x_net or net.startswith(f"{follower['name']}/") else 1

    blocks = improve_order(blocks, weight)
    units = []
    for index, block in enumerate(blocks):
        units += [dict(unit, block=index) for unit in block]
    return ports, x_net, subckts, units


def tcl_word(value):
    text = str(value)
    return text if re.fullmatch(r"[\w.:/+-]+", text) else "{" + text + "}"


def tcl_dict(pairs):
    return " ".join(f"{key} {tcl_word(value)}" for key, value in pairs.items())


def write_units(path, ports, x_net, units):
    lines = [f"set ports {{{' '.join(ports)}}}", f"set x_net {x_net}", f"set row_length {ROW_LENGTH}", "set units {}"]
    for unit in units:
        fields = {key: value for key, value in unit.items() if key not in ("params", "terminals")}
        text = tcl_dict(fields)
        text += " params {" + tcl_dict(unit["params"]) + "}"
        if "terminals" in unit:
            text += " terminals {" + " ".join(f"{{{a} {b}}}" for a, b in unit["terminals"]) + "}"
        lines.append(f"lappend units [dict create {text}]")
    Path(path).write_text("\n".join(lines) + "\n")


def write_lvs(path, core, subckts):
    out = []
    for cell, (ports, _, kept) in subckts.items():
        out.append(f".subckt {cell} {' '.join(ports)}")
        out += kept
        out.append(".ends")
        out.append("")
    inside = False
    for card in cards(core):
        if re.match(rf"^\.subckt\s+{TOP}\b", card, re.I):
            inside = True
        if inside:
            out.append(card)
        if inside and re.match(r"^\.ends\b", card, re.I):
            break
    out.append(".end")
    Path(path).write_text(f"* {TOP} for layout versus schematic, wire loads dropped\n" + "\n".join(out) + "\n")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    build, core, out = argv[1:]
    try:
        ports, x_net, subckts, units = plan(build, core)
    except (PlanError, OSError, KeyError, StopIteration) as error:
        print(f"rake_core_plan: {error}", file=sys.stderr)
        return 1
    Path(out).mkdir(parents=True, exist_ok=True)
    write_lvs(Path(out) / f"{TOP}.spice", core, subckts)
    write_units(Path(out) / f"{TOP}_units.tcl", ports, x_net, units)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
