# Own layout checks

import argparse
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from avegap import route, tech as kit

# Ring kind and net for each kind of matched device
RING_OF = {"npn": ("p", "VSS"), "nmos": ("p", "VSS"), "pmos": ("n", "VDD"), "rppd": ("p", "VSS"),
           "rhigh": ("p", "VSS")}
RING_NAMES = {"p": "p+", "n": "n-well"}

TERMINALS = ("C", "B", "E")
NPN_SYMBOL = "libs.tech/xschem/sg13g2_pr/npn13G2.sym"


class CheckError(RuntimeError):
    """A layout or netlist that a check cannot read or judge."""


def read_layout(path):
    """Read a GDS file and return the layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: holds {len(tops)} top cells, not one")
    return layout, tops[0]


class Flat:
    """Merged, flattened shapes of one cell, by layer name."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.cache = {}

    def __call__(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*self.tech.layer(name))
            if index is None:
                self.cache[name] = db.Region()
            else:
                self.cache[name] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.cache[name]

    def labels(self, name):
        """Texts on a layer as (string, point) in database units."""
        index = self.layout.find_layer(*self.tech.layer(name))
        found = []
        if index is None:
            return found
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, shapes.trans() * shape.text.trans.disp))
            shapes.next()
        return found


def grow_net(flat, seed):
    """Flood a net through Metal1 to Metal5 and their vias from seed regions, by layer name."""
    net = {metal: db.Region() for metal in route.METALS}
    net.update({metal: region.dup() for metal, region in seed.items()})
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for (lower, upper), via in route.VIAS.items():
            vias = flat(via + ".drawing")
            joined = vias.overlapping(net[lower]) + vias.overlapping(net[upper])
            for metal in (lower, upper):
                net[metal] = (net[metal] + flat(metal + ".drawing").overlapping(joined)).merged()
    net["Cont"] = flat("Cont.drawing").overlapping(net["Metal1"])
    return net


def port_net(flat, name, path):
    """The net that a port label names, from every label of that name on a metal."""
    seed = {}
    for metal in route.METALS:
        points = [point for text, point in flat.labels(metal + ".text") if text == name]
        if points:
            marks = db.Region([db.Box(point, point).enlarged(1, 1) for point in points])
            seed[metal] = flat(metal + ".drawing").interacting(marks)
    if not seed or all(region.is_empty() for region in seed.values()):
        raise CheckError(f"{path}: no port {name} labelled on metal")
    return grow_net(flat, seed)


def net_labels(flat, net):
    """Every label that sits on a shape of a net."""
    names = set()
    for metal in route.METALS:
        for text, point in flat.labels(metal + ".text"):
            if not net[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                names.add(text)
    return names


# npn13G2 units

def npn_units(flat, path):
    """Each npn13G2 unit as its TRANS polygon and the emitter windows inside it."""
    windows = flat("EmWind.drawing")
    units = []
    for polygon in flat("TRANS.drawing").each():
        inside = windows.inside(db.Region(polygon))
        if not inside.is_empty():
            units.append((polygon, inside))
    if windows.count() != sum(inside.count() for _, inside in units):
        raise CheckError(f"{path}: an emitter window lies outside every npn13G2 TRANS region")
    return units


def npn_groups(path, tech):
    """Group of every npn unit, traced from the ports C1, B1, E1 and C2, B2, E2 through the drawn wiring."""
    layout, cell = read_layout(path)
    flat = Flat(layout, cell, tech)
    units = npn_units(flat, path)
    if not units:
        raise CheckError(f"{path}: no npn13G2 unit")

    reached = [set() for _ in units]
    for group in ("1", "2"):
        for terminal in TERMINALS:
            net = port_net(flat, terminal + group, path)
            for index, (polygon, windows) in enumerate(units):
                area = db.Region(polygon)
                if terminal == "E":
                    hit = not windows.inside(net["Metal1"]).is_empty()
                else:
                    hit = not net["Cont"].inside(area).is_empty()
                if hit:
                    reached[index].add(terminal + group)

    groups = []
    for (polygon, windows), nets in zip(units, reached):
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        matches = [group for group in ("1", "2") if nets == {terminal + group for terminal in TERMINALS}]
        if len(matches) != 1:
            names = ", ".join(sorted(nets)) or "no port"
            raise CheckError(f"{path}: the npn unit at {centre.x:.2f}, {centre.y:.2f} um is reached by {names}")
        groups.append((matches[0], polygon, windows))
    return layout, groups


def emitter_centroids(layout, groups):
    """Area-weighted centroid of each group's emitter windows, in um."""
    sums = {}
    for group, _, windows in groups:
        total = sums.setdefault(group, [0.0, 0.0, 0.0])
        for polygon in windows.each():
            area = polygon.area()
            centre = polygon.bbox().center()
            total[0] += area * centre.x
            total[1] += area * centre.y
            total[2] += area
    return {group: db.DPoint(x / area * layout.dbu, y / area * layout.dbu) for group, (x, y, area) in sums.items()}


def kit_emitter(tech):
    """Emitter window of one npn13G2 emitter as the kit's schematic symbol gives it to LVS, in um."""
    path = tech.root / NPN_SYMBOL
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the npn13G2 symbol: {error.strerror}") from None
    match = re.search(r'lvs_format="[^"]*\ble=(\S+)\s+we=(\S+)', text)
    if not match:
        raise CheckError(f"{path}: no le and we in the npn13G2 lvs_format")
    return spice_number(match.group(2), path) * 1e6, spice_number(match.group(1), path) * 1e6


def spice_number(text, path):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.lower())
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise CheckError(f"{path}: {text!r} is not a number") from None


def schematic_npn(path):
    """Group and emitter count of every npn13G2 in a typed-out array netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the schematic: {error.strerror}") from None
    devices = []
    for line in lines:
        if "npn13G2" not in line:
            continue
        match = re.fullmatch(r"X\S+ C([12]) B\1 E\1 VSS npn13G2 Nx=(\d+)", line.strip())
        if not match:
            raise CheckError(f"{path}: cannot read the line {line.strip()!r}")
        devices.append((match.group(1), int(match.group(2))))
    if not devices:
        raise CheckError(f"{path}: no npn13G2 device")
    return devices


def check_npn_array(path, schematic, tech):
    """The drawn npn array against its schematic: groups, common centroid and emitter windows."""
    layout, groups = npn_groups(path, tech)
    wanted = schematic_npn(schematic)
    problems = []

    # Group sizes as the schematic has them
    for group in ("1", "2"):
        drawn = sum(1 for name, _, _ in groups if name == group)
        expected = sum(1 for name, _ in wanted if name == group)
        if drawn != expected:
            problems.append(f"group {group} has {drawn} units drawn and {expected} in the schematic")

    # Common centroid from the traced groups
    centroids = emitter_centroids(layout, groups)
    if len(centroids) == 2:
        offset = centroids["1"].distance(centroids["2"])
        # Float sums land a few ulps past an exact grid step
        if offset > tech.grid + 1e-9:
            problems.append(f"the emitter centroids of the groups are {offset * 1000:.1f} nm apart")
    else:
        offset = None

    # Emitter windows of the schematic's device
    width, length = kit_emitter(tech)
    counts = {count for _, count in wanted}
    if len(counts) != 1:
        problems.append(f"the schematic mixes units of {sorted(counts)} emitters")
    expected_count = min(counts)
    sizes = sorted(round(value / layout.dbu) for value in (width, length))
    for _, polygon, windows in groups:
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        where = f"the unit at {centre.x:.2f}, {centre.y:.2f} um"
        if windows.count() != expected_count:
            problems.append(f"{where} has {windows.count()} emitter windows, the schematic {expected_count}")
        for window in windows.each():
            box = window.bbox()
            if not window.is_box() or sorted((box.width(), box.height())) != sizes:
                problems.append(f"{where} has an emitter window of {box.width() * layout.dbu:.3f} by "
                                f"{box.height() * layout.dbu:.3f} um, not {width:.3f} by {length:.3f} um")
    return {"units": len(groups), "offset": offset, "window": (width, length)}, [f"{path}: {text}" for text in problems]


# MOS groups

MOS_LINE = re.compile(r"X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) w=(\S+) l=(\S+)")


def mos_channels(flat):
    """Gate areas of every MOS device: GatPoly over Activ, outside any npn13G2."""
    return (flat("GatPoly.drawing") & flat("Activ.drawing")) - flat("TRANS.drawing")


def schematic_mos(path):
    """Gate net, finger count and finger size of each group of a typed-out MOS netlist, and its dummy count."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the schematic: {error.strerror}") from None
    groups, dummies = {}, 0
    for line in lines:
        if "sg13_hv_" not in line:
            continue
        match = MOS_LINE.fullmatch(line.strip())
        if not match:
            raise CheckError(f"{path}: cannot read the line {line.strip()!r}")
        drain, gate, source = match.group(1, 2, 3)
        size = (spice_number(match.group(6), path) * 1e6, spice_number(match.group(7), path) * 1e6)
        if drain == gate == source:
            dummies += 1
            continue
        group = groups.setdefault(drain, {"gate": gate, "source": source, "count": 0, "size": size})
        if (group["gate"], group["source"], group["size"]) != (gate, source, size):
            raise CheckError(f"{path}: the fingers on {drain} differ in gate, source or size")
        group["count"] += 1
    if len(groups) != 2:
        raise CheckError(f"{path}: holds {len(groups)} MOS groups, not two")
    return groups, dummies


def piece_net(nets, piece):
    """The one traced net whose contacts land on a diffusion or poly piece, or None."""
    found = [name for name, net in nets.items() if not net["Cont"].interacting(db.Region(piece)).is_empty()]
    return found[0] if len(found) == 1 else None if not found else "+".join(sorted(found))


def mos_fingers(path, groups, tech):
    """Every MOS finger with its gate, source and drain nets, traced from the ports through the drawn wiring."""
    layout, cell = read_layout(path)
    flat = Flat(layout, cell, tech)
    names = sorted({name for group in groups.values() for name in (group["gate"], group["source"])} | set(groups))
    nets = {name: port_net(flat, name, path) for name in names}
    channels = mos_channels(flat)
    if channels.is_empty():
        raise CheckError(f"{path}: no MOS device")
    poly = flat("GatPoly.drawing")
    diffusion = flat("Activ.drawing") - poly
    fingers = []
    for channel in channels.each():
        box = channel.bbox()
        gate = piece_net(nets, next(poly.interacting(db.Region(channel)).each()))
        sides = [piece_net(nets, piece) for piece in diffusion.interacting(db.Region(box.enlarged(1, 0))).each()]
        fingers.append({"box": box, "gate": gate, "sides": sorted(side or "none" for side in sides)})
    return layout, fingers


def check_mos_array(path, schematic, tech):
    """The drawn MOS array against its schematic: fingers per group, finger size, dummies and common centroid."""
    groups, dummies = schematic_mos(schematic)
    layout, fingers = mos_fingers(path, groups, tech)
    source = next(iter(groups.values()))["source"]
    problems = []
    sums = {name: [0.0, 0.0, 0.0] for name in groups}
    drawn_dummies = 0
    rows = {}
    for finger in fingers:
        box = finger["box"]
        centre = box.center().to_dtype(layout.dbu)
        where = f"the finger at {centre.x:.2f}, {centre.y:.2f} um"
        rows.setdefault(box.bottom, []).append((box.left, finger))

        # Group from the drain side, checked against the gate
        if finger["gate"] == source and finger["sides"] == [source, source]:
            finger["group"] = "dummy"
            drawn_dummies += 1
            continue
        drains = [side for side in finger["sides"] if side in groups]
        if len(finger["sides"]) != 2 or len(drains) != 1 or source not in finger["sides"]:
            problems.append(f"{where} joins {', '.join(finger['sides'])} on its diffusion")
            continue
        group = groups[drains[0]]
        if finger["gate"] != group["gate"]:
            problems.append(f"{where} has its drain on {drains[0]} and its gate on {finger['gate']}, not {group['gate']}")
            continue
        finger["group"] = drains[0]
        width, length = box.height() * layout.dbu, box.width() * layout.dbu
        if abs(width - group["size"][0]) > 1e-6 or abs(length - group["size"][1]) > 1e-6:
            problems.append(f"{where} is {width:.3f} by {length:.3f} um, the schematic {group['size'][0]:.3f} "
                            f"by {group['size'][1]:.3f} um")
        area = box.area()
        total = sums[drains[0]]
        total[0] += area * box.center().x
        total[1] += area * box.center().y
        total[2] += area

    # Counts as the schematic has them
    drawn = {name: sum(1 for finger in fingers if finger.get("group") == name) for name in groups}
    for name, group in groups.items():
        if drawn[name] != group["count"]:
            problems.append(f"{name} has {drawn[name]} fingers drawn and {group['count']} in the schematic")
    if drawn_dummies != dummies:
        problems.append(f"{drawn_dummies} dummy fingers are drawn and {dummies} in the schematic")

    # A dummy at both ends of every row
    for bottom, row in sorted(rows.items()):
        row.sort(key=lambda item: item[0])
        if row[0][1].get("group") != "dummy" or row[-1][1].get("group") != "dummy":
            problems.append(f"the row at {bottom * layout.dbu:.2f} um does not end in a dummy on both sides")

    # Common centroid of the two groups
    offset = None
    if all(total[2] > 0 for total in sums.values()):
        centres = [db.DPoint(x / area * layout.dbu, y / area * layout.dbu) for x, y, area in sums.values()]
        offset = centres[0].distance(centres[1])
        # Float sums land a few ulps past an exact grid step
        if offset > tech.grid + 1e-9:
            problems.append(f"the channel centroids of {' and '.join(sums)} are {offset * 1000:.1f} nm apart")
    figures = {"fingers": drawn, "dummies": drawn_dummies, "rows": len(rows), "offset": offset}
    return figures, [f"{path}: {text}" for text in problems]


# Resistor arrays

RESISTOR_LINE = re.compile(r"X(\S+) (\S+) (\S+) (\S+) (rppd|rhigh) w=(\S+) l=(\S+)")
RESISTOR_NET = RING_OF["rppd"][1]


def schematic_resistors(path):
    """Segments of each string, plus end first, and the dummies of a typed-out resistor array netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the schematic: {error.strerror}") from None
    units, dummies = {}, []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*") or text.lower().startswith((".subckt ", ".ends")):
            continue
        match = RESISTOR_LINE.fullmatch(text)
        if not match:
            raise CheckError(f"{path}: cannot read the line {text!r}")
        name, plus, minus, bulk, model = match.group(1, 2, 3, 4, 5)
        size = (spice_number(match.group(6), path) * 1e6, spice_number(match.group(7), path) * 1e6)
        if re.fullmatch(r"RD\d+", name) and plus == minus == bulk == RESISTOR_NET:
            dummies.append((model, *size))
            continue
        numbered = re.fullmatch(r"R(\S+)_([1-9]\d*)", name)
        if not numbered:
            raise CheckError(f"{path}: cannot read the line {text!r}")
        entry = {"name": "X" + name, "plus": plus, "minus": minus, "model": model, "size": size}
        units.setdefault(numbered.group(1), {})[int(numbered.group(2))] = entry
    if not units:
        raise CheckError(f"{path}: no rppd or rhigh string")

    # Segments numbered from 1 and joined end to end
    strings = {}
    for name, numbered in units.items():
        if sorted(numbered) != list(range(1, len(numbered) + 1)):
            raise CheckError(f"{path}: the segments of string {name} are not numbered 1 to {len(numbered)}")
        segments = [numbered[index] for index in range(1, len(numbered) + 1)]
        for before, after in zip(segments, segments[1:]):
            if before["minus"] != after["plus"]:
                raise CheckError(f"{path}: {after['name']} does not start on {before['minus']}, where "
                                 f"{before['name']} ends")
        if segments[0]["plus"] == segments[-1]["minus"]:
            raise CheckError(f"{path}: string {name} starts and ends on {segments[0]['plus']}")
        strings[name] = segments
    return strings, dummies


def case_groups(path, names):
    """Strings that share one centroid, from the cell's case file; one group a string unless it lists groups."""
    path = Path(path)
    try:
        case = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"{path}: cannot read the case: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not a readable case: {error}") from None
    parameters = case.get("parameters", {})
    groups = parameters.get("groups")
    if groups is None:
        groups = [[entry.get("name") if isinstance(entry, dict) else entry] for entry in parameters.get("strings", [])]
    if not isinstance(groups, list) or not all(isinstance(group, list) and group for group in groups):
        raise CheckError(f"{path}: groups must be a list of lists of string names")
    listed = [name for group in groups for name in group]
    if sorted(map(str, listed)) != sorted(names):
        raise CheckError(f"{path}: the groups name {', '.join(map(str, listed)) or 'no string'}, "
                         f"the schematic {', '.join(names)}")
    return groups


def group_name(group):
    return " + ".join(group) if len(group) <= 3 else f"{group[0]} + ... + {group[-1]}"


def resistor_segments(flat, layout):
    """Every PolyRes body as a segment with its model, width, length and the contacts of its two heads."""
    poly = flat("GatPoly.drawing")
    plus_implant, minus_implant = flat("pSD.drawing"), flat("nSD.drawing")
    contacts = flat("Cont.drawing")
    segments, problems = [], []
    for body in flat("PolyRes.drawing").each():
        box = body.bbox()
        centre = db.DPoint((box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu)
        where = f"the segment at {centre.x:.2f}, {centre.y:.2f} um"
        area = db.Region(body)

        # Model from the implants over the body
        if not body.is_box():
            problems.append(f"{where} has a body that is not a rectangle")
            continue
        if area.inside(plus_implant).is_empty():
            problems.append(f"{where} does not lie in pSD")
            continue
        if not area.inside(minus_implant).is_empty():
            model = "rhigh"
        elif area.interacting(minus_implant).is_empty():
            model = "rppd"
        else:
            problems.append(f"{where} lies partly in nSD")
            continue

        # Heads: the poly beyond both ends of the body
        heads = list((poly.interacting(area) - area).each())
        below = [head for head in heads if head.bbox().top <= box.bottom]
        above = [head for head in heads if head.bbox().bottom >= box.top]
        left = [head for head in heads if head.bbox().right <= box.left]
        right = [head for head in heads if head.bbox().left >= box.right]
        if len(heads) == 2 and len(below) == 1 and len(above) == 1:
            ends, width, length = {"bottom": below[0], "top": above[0]}, box.width(), box.height()
        elif len(heads) == 2 and len(left) == 1 and len(right) == 1:
            ends, width, length = {"left": left[0], "right": right[0]}, box.height(), box.width()
        else:
            problems.append(f"{where} has {len(heads)} pieces of poly beside its body, not a head at each end")
            continue

        # Contacts in each head
        touched = {}
        for side, head in ends.items():
            touched[side] = contacts.interacting(db.Region(head))
            if touched[side].is_empty():
                problems.append(f"{where} has no contact in its {side} head")
        segments.append({"box": box, "where": where, "model": model, "heads": touched,
                         "size": (width * layout.dbu, length * layout.dbu)})
    return segments, problems


def contact_key(polygon):
    box = polygon.bbox()
    return box.left, box.bottom, box.right, box.top


def head_nets(flat, segments):
    """Nets of every segment head, grown from its contacts through Metal1 and above, with their labels."""
    nets, owner, problems = [], {}, []
    metal = flat("Metal1.drawing")
    for index, segment in enumerate(segments):
        segment["nets"] = {}
        for side, contacts in segment["heads"].items():
            if contacts.is_empty():
                continue
            found = {owner[contact_key(polygon)] for polygon in contacts.each() if contact_key(polygon) in owner}
            if not found:
                seed = metal.interacting(contacts)
                if seed.is_empty():
                    problems.append(f"{segment['where']} has no Metal1 on its {side} head")
                    continue
                wiring = grow_net(flat, {"Metal1": seed})
                for polygon in wiring["Cont"].each():
                    owner[contact_key(polygon)] = len(nets)
                nets.append({"labels": net_labels(flat, wiring), "heads": []})
                found = {len(nets) - 1}
            if len(found) > 1:
                problems.append(f"{segment['where']} joins {len(found)} nets in its {side} head")
            net = min(found)
            segment["nets"][side] = net
            nets[net]["heads"].append((index, side))
    return nets, problems


def trace_string(segments, nets, plus, minus):
    """Every way from a plus-end net through unlabelled joints of two heads to the minus-end net.

    Returns the heads on the plus-end net, the ways that arrive (each a list of segment indices from the
    plus end) and why each other way stopped.
    """
    arrived, stopped = [], []
    starts = [head for net in nets if plus in net["labels"] for head in net["heads"]]
    for index, side in starts:
        path = [index]
        while True:
            segment = segments[index]
            exits = [other for other in segment["nets"] if other != side]
            if len(exits) != 1:
                stopped.append(f"{segment['where']} has no wired far head")
                break
            net = nets[segment["nets"][exits[0]]]
            if minus in net["labels"]:
                arrived.append(path)
                break
            if net["labels"]:
                stopped.append(f"{segment['where']} leads to {', '.join(sorted(net['labels']))}")
                break
            onward = [head for head in net["heads"] if head != (index, exits[0])]
            if len(onward) != 1:
                stopped.append(f"{segment['where']} leads to a joint of {len(net['heads'])} heads")
                break
            index, side = onward[0]
            if index in path:
                stopped.append(f"{segment['where']} leads back into the string")
                break
            path.append(index)
    return starts, arrived, stopped


def centroid_spread(centroids):
    """The largest distance between two group centroids and the two groups."""
    worst = (0.0, None, None)
    names = list(centroids)
    for number, first in enumerate(names):
        for second in names[number + 1:]:
            distance = centroids[first].distance(centroids[second])
            if distance > worst[0]:
                worst = (distance, first, second)
    return worst


def check_resistor_array(path, schematic, case, tech):
    """The drawn resistor array against its schematic: strings traced from the ports, sizes, dummies and centroids."""
    strings, dummies = schematic_resistors(schematic)
    groups = case_groups(case, list(strings))
    layout, cell = read_layout(path)
    flat = Flat(layout, cell, tech)
    segments, problems = resistor_segments(flat, layout)
    if not segments and not problems:
        raise CheckError(f"{path}: no rppd or rhigh segment")
    nets, wiring_problems = head_nets(flat, segments)
    problems += wiring_problems

    # Every port label on metal, and no net with two
    for name in sorted({end for units in strings.values() for end in (units[0]["plus"], units[-1]["minus"])}
                       | {RESISTOR_NET}):
        if not any(name in net["labels"] for net in nets):
            port_net(flat, name, path)
            problems.append(f"the port {name} touches no segment head")
    for net in nets:
        if len(net["labels"]) > 1:
            problems.append(f"one net carries the labels {', '.join(sorted(net['labels']))}")

    # Strings from their plus ends
    reached = [[] for _ in segments]
    traced = {}
    for name, units in strings.items():
        plus, minus = units[0]["plus"], units[-1]["minus"]
        starts, arrived, stopped = trace_string(segments, nets, plus, minus)
        if not starts:
            continue
        if not arrived:
            problems.append(f"string {name} does not reach {minus} from {plus} ({'; '.join(stopped)})")
            continue
        if len(arrived) > 1:
            problems.append(f"string {name} reaches {minus} from {plus} by {len(arrived)} ways, not one")
            continue
        traced[name] = arrived[0]
        for index in arrived[0]:
            reached[index].append(name)

        # Units and sizes as the schematic has them
        if len(arrived[0]) != len(units):
            problems.append(f"string {name} has {len(arrived[0])} units drawn and {len(units)} in the schematic")
        for index, unit in zip(arrived[0], units):
            segment = segments[index]
            drawn, wanted = (segment["model"], *segment["size"]), (unit["model"], *unit["size"])
            if drawn[0] != wanted[0] or any(abs(a - b) > 1e-6 for a, b in zip(drawn[1:], wanted[1:])):
                problems.append(f"{unit['name']} is {segment['where']}, drawn as {drawn[0]} of {drawn[1]:.3f} by "
                                f"{drawn[2]:.3f} um, not {wanted[0]} of {wanted[1]:.3f} by {wanted[2]:.3f} um")

    # Dummies, both heads on the ring net
    drawn_dummies = []
    for index, segment in enumerate(segments):
        on_ring = [side for side, net in segment["nets"].items() if RESISTOR_NET in nets[net]["labels"]]
        if len(on_ring) == 2 and not reached[index]:
            drawn_dummies.append((segment["model"], *segment["size"]))
            continue
        if len(reached[index]) != 1:
            names = " and ".join(reached[index]) or "no string"
            problems.append(f"{segment['where']} is reached by {names}")
    if len(drawn_dummies) != len(dummies):
        problems.append(f"{len(drawn_dummies)} dummies are drawn and {len(dummies)} in the schematic")
    else:
        rounded = [sorted((model, round(w, 6), round(l, 6)) for model, w, l in found)
                   for found in (drawn_dummies, dummies)]
        if rounded[0] != rounded[1]:
            problems.append("the dummies drawn differ in model or size from the schematic's")

    # Area-weighted centroid of each group's bodies, in database units
    centroids = {}
    for group in groups:
        if not all(name in traced for name in group):
            continue
        x = y = total = 0
        for name in group:
            for index in traced[name]:
                box = segments[index]["box"]
                x += box.area() * (box.left + box.right)
                y += box.area() * (box.bottom + box.top)
                total += box.area()
        centroids[group_name(group)] = db.DPoint(x / (2 * total), y / (2 * total))
    distance, first, second = centroid_spread(centroids)
    offset = distance * layout.dbu
    # Float sums land a few ulps past an exact grid step
    if offset > tech.grid + 1e-9:
        problems.append(f"the body centroids of {first} and {second} are {offset * 1000:.2f} nm apart")
    if len(centroids) != len(groups):
        offset = None
    figures = {"segments": len(segments), "units": {name: len(path) for name, path in traced.items()},
               "dummies": len(drawn_dummies), "groups": len(groups), "offset": offset}
    return figures, [f"{path}: {text}" for text in problems]


# Guard rings

def matched_groups(flat, path):
    """Matched devices by kind, each as a region of device areas."""
    groups = {}
    units = [polygon for polygon, _ in npn_units(flat, path)]
    if units:
        groups["npn"] = db.Region(units)
    channels = mos_channels(flat)
    for kind, region in (("nmos", channels - flat("NWell.drawing")), ("pmos", channels & flat("NWell.drawing"))):
        if not region.is_empty():
            groups[kind] = region
    bodies = flat("PolyRes.drawing").interacting(flat("pSD.drawing"))
    for kind, region in (("rppd", bodies.not_interacting(flat("nSD.drawing"))),
                         ("rhigh", bodies.interacting(flat("nSD.drawing")))):
        if not region.is_empty():
            groups[kind] = region
    return groups


def ring_activ(flat, kind):
    """Ring-shaped tie diffusion of a kind: p+ outside any well, or n+ inside a well."""
    activ = flat("Activ.drawing")
    if kind == "p":
        ties = (activ & flat("pSD.drawing")) - flat("NWell.drawing")
    else:
        ties = (activ & flat("NWell.drawing")) - flat("pSD.drawing")
    return [polygon for polygon in ties.merged().each() if polygon.holes() > 0]


def hole_around(polygon, devices):
    """The hole of a ring polygon that holds every device, or None."""
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (devices - hole).is_empty():
            return hole
    return None


def closed_around(region, devices):
    """True when some polygon of a region is a loop whose hole holds every device."""
    return any(hole_around(polygon, devices) is not None for polygon in region.merged().each())


def open_faults(flat, footprint, devices, gap, bridge):
    """Open Metal1 or contacts of one diffusion loop around a group."""
    faults = []
    metal = flat("Metal1.drawing") & footprint
    if not closed_around(metal, devices):
        faults.append("is not closed on Metal1")
    contacts = flat("Cont.drawing") & footprint
    if not closed_around(contacts.sized(bridge), devices):
        faults.append(f"has a gap wider than {gap:.2f} um between contacts")
    return faults


def ring_faults(flat, footprint, devices, net_name, gap, bridge):
    """What is wrong with one diffusion loop as a guard ring: open Metal1 or contacts, or the wrong net."""
    faults = open_faults(flat, footprint, devices, gap, bridge)
    contacts = flat("Cont.drawing") & footprint

    # Net of the ring from the labels on its wiring
    net = grow_net(flat, {"Metal1": flat("Metal1.drawing").interacting(contacts)})
    names = net_labels(flat, net)
    if names != {net_name}:
        faults.append(f"is tied to {', '.join(sorted(names)) or 'no labelled net'}, not {net_name}")
    return faults


def tie_faults(flat, footprint, devices, gap, bridge):
    """What is wrong with a diffusion loop as the tie of a group's own well: open, not on one net, or off every port."""
    faults = open_faults(flat, footprint, devices, gap, bridge)

    # Count a port only off the loop's own Metal1. A label on the loop
    # names it without wiring it to anything.
    contacts = flat("Cont.drawing") & footprint
    net = grow_net(flat, {"Metal1": flat("Metal1.drawing").interacting(contacts)})
    names = net_labels(flat, net)
    ported = net_labels(flat, dict(net, Metal1=net["Metal1"] - footprint))
    if not names:
        faults.append("is tied to no labelled net")
    elif len(names) > 1:
        faults.append(f"is tied to {', '.join(sorted(names))}, not one net")
    elif not ported:
        name = next(iter(names))
        faults.append(f"reaches no port of {name} through metal, only the label {name} on itself")
    return names, faults


def well_tie(flat, devices, loops, ring, gap, bridge):
    """The net that ties the n-well holding a group, and what is wrong with that tie.

    The well is tied by the group's ring when that ring lies in it, else by
    the first whole loop in it that is wired to a port.
    """
    well = flat("NWell.drawing").interacting(devices)
    ties = [loop for loop in loops if (db.Region(loop) - well).is_empty()]
    if ring in ties:
        return None, []
    if not ties:
        return None, ["its own n-well holds no n+ ring around it"]
    results = []
    for tie in ties:
        results.append(tie_faults(flat, db.Region(tie), devices, gap, bridge))
        if not results[-1][1]:
            return next(iter(results[-1][0])), []
    return None, [f"the n+ ring in its own n-well {text}" for text in results[0][1]]


def check_guard_rings(path, tech):
    """Every matched group inside a ring closed on Activ, Cont and Metal1 and tied to its net."""
    layout, cell = read_layout(path)
    flat = Flat(layout, cell, tech)
    groups = matched_groups(flat, path)
    if not groups:
        raise CheckError(f"{path}: no matched device group to check")

    # Allow the gap that one missing contact of a row leaves, and no more
    gap = tech.rule("Cnt_a") + 2 * max(tech.rule("Cnt_b"), tech.rule("Cnt_b1"))
    bridge = round(gap / 2 / layout.dbu)

    found, problems = [], []
    for device, devices in groups.items():
        kind, net_name = RING_OF[device]
        ring = RING_NAMES[kind]
        where = f"{path}: the {device} group ({devices.count()} devices)"

        # Diffusion loops around the whole group, innermost first
        loops = [polygon for polygon in ring_activ(flat, kind) if hole_around(polygon, devices) is not None]
        if not loops:
            problems.append(f"{where} lies in no {ring} ring that is closed on Activ")
            continue
        loops.sort(key=lambda polygon: polygon.area())

        # Pass on the first loop that is whole; else report the innermost
        faults = []
        for loop in loops:
            faults.append(ring_faults(flat, db.Region(loop), devices, net_name, gap, bridge))
            if not faults[-1]:
                break
        if faults[-1]:
            problems += [f"{where}: its {ring} ring {text}" for text in faults[0]]
            continue
        article = "an" if ring.startswith("n") else "a"
        summary = f"{device} group of {devices.count()} in {article} {ring} ring tied to {net_name}"

        # Check the tie of the group's own n-well where the ring lies outside it
        if kind == "n":
            body, well_faults = well_tie(flat, devices, loops, loop, gap, bridge)
            if well_faults:
                problems += [f"{where}: {text}" for text in well_faults]
                continue
            if body is not None:
                summary += f", its own n-well tied to {body}"
        found.append(summary)
    return found, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check built layouts beyond DRC and LVS.")
    parser.add_argument("check", choices=["guard-rings", "npn-array", "mos-array", "resistor-array"])
    parser.add_argument("layouts", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--schematics", default="schematics",
                        help="folder of the typed-out netlists, CELL.spice (npn-array, mos-array, resistor-array)")
    parser.add_argument("--cases", default="tests/cases",
                        help="folder of the case files, CELL.toml, that give the groups (resistor-array)")
    args = parser.parse_args(argv)

    try:
        tech = kit.Tech()
    except kit.KitError as error:
        print(f"error: {error}")
        return 1
    failed = False
    for path in args.layouts:
        try:
            if args.check == "guard-rings":
                found, problems = check_guard_rings(path, tech)
                summary = "; ".join(found)
            elif args.check == "mos-array":
                schematic = Path(args.schematics) / (Path(path).stem + ".spice")
                figures, problems = check_mos_array(path, schematic, tech)
                counts = " and ".join(f"{count} on {name}" for name, count in figures["fingers"].items())
                summary = (f"fingers {counts} and {figures['dummies']} dummies in {figures['rows']} rows, traced "
                           f"from the ports, centroids {figures['offset'] * 1000:.1f} nm apart"
                           if figures["offset"] is not None else f"fingers {counts} traced")
            elif args.check == "resistor-array":
                schematic = Path(args.schematics) / (Path(path).stem + ".spice")
                case = Path(args.cases) / (Path(path).stem + ".toml")
                figures, problems = check_resistor_array(path, schematic, case, tech)
                units = figures["units"]
                summary = (f"{sum(units.values())} units in {len(units)} strings and {figures['dummies']} dummies "
                           "traced from the ports")
                if figures["groups"] > 1 and figures["offset"] is not None:
                    summary += f", centroids of {figures['groups']} groups within {figures['offset'] * 1000:.2f} nm"
            else:
                schematic = Path(args.schematics) / (Path(path).stem + ".spice")
                figures, problems = check_npn_array(path, schematic, tech)
                summary = (f"{figures['units']} units traced from the ports, centroids "
                           f"{figures['offset'] * 1000:.1f} nm apart, windows of {figures['window'][0]:.3f} "
                           f"by {figures['window'][1]:.3f} um"
                           if figures["offset"] is not None else f"{figures['units']} units traced")
        except (CheckError, kit.KitError) as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for problem in problems:
            print(f"FAIL {problem}")
        if problems:
            failed = True
        else:
            print(f"pass {path}: {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
