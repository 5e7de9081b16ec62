# Common-centroid poly resistor arrays

import dataclasses
import re

import klayout.db as db

from avegap import devices, route
from avegap.primitives import Primitive

RING_NET = "VSS"
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
CHANNEL_GAP = 0.6
RING_CLEARANCE = 0.6
RISER_WIDTH = 0.8
PORT_LENGTH = 1.0
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
LAYOUTS = ("interleaved", "nested")


@dataclasses.dataclass
class Unit:
    """One column of the row: a segment of a string, or a dummy (string None)."""

    string: object
    model: str
    length: float
    index: int = 0
    x: float = 0.0
    segment: object = None


@dataclasses.dataclass
class String:
    """A resistor drawn as a series string of equal segments, from its plus end to its minus end."""

    name: str
    units: int
    length: float
    ends: tuple
    model: str = "rppd"

    def joints(self):
        """Nets along the string, from the plus end through each inner joint to the minus end."""
        return [self.ends[0], *(f"{self.name}_{index}" for index in range(1, self.units)), self.ends[1]]


def read_string(entry, width):
    if not isinstance(entry, dict):
        raise ValueError(f"each string must be a table, not {entry!r}")
    known = {"name", "units", "length", "ends", "model"}
    for key in entry:
        if key not in known:
            raise ValueError(f"a string has no key {key}; it takes {', '.join(sorted(known))}")
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"a string needs a name of letters, digits and underscores, not {name!r}")
    units = entry.get("units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units of string {name} must be a whole number of at least 1, not {units!r}")
    ends = entry.get("ends")
    if (not isinstance(ends, list) or len(ends) != 2 or not all(isinstance(end, str) and NAME.fullmatch(end)
                                                                 for end in ends) or ends[0] == ends[1]):
        raise ValueError(f"ends of string {name} must be two different net names, not {ends!r}")
    model = entry.get("model", "rppd")
    length = entry.get("length")
    if model not in devices.RESISTOR_MODELS:
        raise ValueError(f"model of string {name} must be rppd or rhigh, not {model!r}")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
        raise ValueError(f"length of string {name} must be a length in um, not {length!r}")
    return String(name, units, float(length), tuple(ends), model)


def spread(counts):
    """An order of group names that spreads each group's places evenly along a run, largest share first."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for slot in range(total):
        # Pick the group furthest behind its even share
        name = max(counts, key=lambda key: (counts[key] * (slot + 1) / total - placed[key], counts[key]))
        placed[name] += 1
        order.append(name)
    return order


class ResistorArray(Primitive):
    """Series strings of equal rppd or rhigh segments in one row, placed about a common centre.

    Every group of strings takes mirrored places about the middle of the row,
    so the centroids of all groups coincide. Groups are interleaved (matched
    strings) or nested from the middle out (tapped ladders). rhigh strings sit
    in blocks of their own at both ends of the row. Every block ends in a dummy
    segment on both sides, tied to VSS with the p+ ring around the array.
    Heads join on Metal2 tracks in a channel above and below the row, and each
    end net rises on Metal3 to a port over the ring.
    """

    kind = "resistor_array"

    def __init__(self, name, width=1.0, strings=(), groups=None, layout="interleaved"):
        super().__init__(name)
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise ValueError(f"width must be a length in um, not {width!r}")
        if not isinstance(strings, (list, tuple)) or not strings:
            raise ValueError("strings must list at least one string")
        self.width = float(width)
        self.strings = [read_string(entry, width) for entry in strings]
        names = [string.name for string in self.strings]
        if len(set(names)) != len(names):
            raise ValueError(f"string names repeat: {', '.join(names)}")
        if layout not in LAYOUTS:
            raise ValueError(f"layout must be interleaved or nested, not {layout!r}")
        self.layout = layout

        # Groups share a centroid; by default each string is one
        if groups is None:
            groups = [[name] for name in names]
        if not isinstance(groups, list) or not all(isinstance(group, list) and group for group in groups):
            raise ValueError(f"groups must be a list of lists of string names, not {groups!r}")
        listed = [name for group in groups for name in group]
        if sorted(listed) != sorted(names):
            raise ValueError(f"groups must name every string once, not {', '.join(map(str, listed))}")
        self.groups = [[self.string(name) for name in group] for group in groups]
        for group in self.groups:
            if len({string.model for string in group}) != 1:
                raise ValueError(f"the group {', '.join(string.name for string in group)} mixes rppd and rhigh")

        # Inner joints must not reuse an end's name
        ends = {end for string in self.strings for end in string.ends}
        for string in self.strings:
            clash = ends & set(string.joints()[1:-1])
            if clash:
                raise ValueError(f"the net {sorted(clash)[0]} is both an end and a joint of string {string.name}")
        self.order = self.place()
        self.sides = self.choose_sides()

    def string(self, name):
        for string in self.strings:
            if string.name == name:
                return string
        raise ValueError(f"no string {name}")

    # Placement

    def half_row(self, groups):
        """Places from the outside in to the middle for one half of a block, and the middle unit if any."""
        odd = [group for group in groups if sum(string.units for string in group) % 2]
        if len(odd) > 1:
            names = " and ".join(", ".join(string.name for string in group) for group in odd)
            raise ValueError(f"the groups {names} both have an odd number of units, so no order puts "
                             "their centroids together")
        pairs = {index: sum(string.units for string in group) // 2 for index, group in enumerate(groups)}
        if self.layout == "nested":
            inward = [index for index in reversed(range(len(groups))) for _ in range(pairs[index])]
        else:
            inward = spread({index: count for index, count in pairs.items() if count})
        middle = groups.index(odd[0]) if odd else None
        return inward, middle

    def block(self, groups):
        """Columns of one block: mirrored group places, each group's places handed to its strings in order."""
        inward, middle = self.half_row(groups)
        places = inward + ([middle] if middle is not None else []) + inward[::-1]
        columns = []
        queues = {index: [string for string in group for _ in range(string.units)] for index, group in enumerate(groups)}
        for index in places:
            string = queues[index].pop(0)
            columns.append(Unit(string, string.model, string.length))
        model, first, last = columns[0].model, columns[0].length, columns[-1].length
        return [Unit(None, model, first)] + columns + [Unit(None, model, last)]

    def place(self):
        """The row: the rppd block in the middle, each rhigh string halved into blocks at both ends."""
        main = [group for group in self.groups if group[0].model == "rppd"]
        side = [group for group in self.groups if group[0].model == "rhigh"]
        for group in side:
            for string in group:
                if string.units % 2:
                    raise ValueError(f"the rhigh string {string.name} needs an even number of units to sit "
                                     "at both ends of the row")
        row = self.block(main) if main else self.block(side)
        for group in side if main else []:
            left = []
            for string in group:
                left += [Unit(string, string.model, string.length) for _ in range(string.units // 2)]
            right = [Unit(unit.string, unit.model, unit.length) for unit in reversed(left)]
            row = ([Unit(None, left[0].model, left[0].length)] + left + [Unit(None, left[-1].model, left[-1].length)]
                   + row + [Unit(None, right[0].model, right[0].length)] + right
                   + [Unit(None, right[-1].model, right[-1].length)])

        # Number each string's units from the left
        counts = {}
        for unit in row:
            if unit.string is not None:
                counts[unit.string.name] = counts.get(unit.string.name, 0) + 1
                unit.index = counts[unit.string.name]
        return row

    def choose_sides(self):
        """The end (top or bottom) of the row where each net's heads lie, strings taken in order.

        A string runs from its plus end down or up its first unit and turns
        at every joint, so its minus end lies on the plus end's side when its
        unit count is even.
        """
        sides = {}
        for string in self.strings:
            flip = {"top": "bottom", "bottom": "top"}
            plus, minus = string.ends
            if plus in sides and plus != RING_NET:
                first = sides[plus]
            elif minus in sides and minus != RING_NET:
                first = sides[minus] if string.units % 2 == 0 else flip[sides[minus]]
            else:
                first = "top"
            side = first
            for net in string.joints():
                if net in sides and sides[net] != side and net != RING_NET:
                    raise ValueError(f"the net {net} would need heads at both ends of the row")
                sides.setdefault(net, side)
                side = flip[side]
            string.first = first
        return sides

    def heads(self):
        """Columns of each net's heads, by net and end of the row, the dummies on VSS at both ends."""
        nets = {}
        for column, unit in enumerate(self.order):
            if unit.string is None:
                for end in ("bottom", "top"):
                    nets.setdefault((RING_NET, end), []).append(column)
                continue
            string = unit.string
            joints = string.joints()
            plus, minus = joints[unit.index - 1], joints[unit.index]
            entry = string.first if unit.index % 2 else {"top": "bottom", "bottom": "top"}[string.first]
            leave = {"top": "bottom", "bottom": "top"}[entry]
            nets.setdefault((plus, entry), []).append(column)
            nets.setdefault((minus, leave), []).append(column)
        return nets

    def ports_of(self):
        """End nets that leave the cell, in the order the strings name them."""
        names = []
        for string in self.strings:
            for end in string.ends:
                if end != RING_NET and end not in names:
                    names.append(end)
        return names

    # Drawing

    def pitch(self, tech, left, right):
        """Centre spacing of two neighbouring columns: tight where they share one salicide block."""
        w = self.width
        if left.model == right.model and abs(left.length - right.length) < 1e-9:
            return tech.snap(w + max(tech.rule("Gat_b"), tech.rule("M1_b") - 0.04))
        return tech.snap(w + 2 * tech.rule("Sal_c") + tech.rule("Sal_b"))

    def draw(self, layout, tech):
        devices.require_kit(tech)
        for string in self.strings:
            devices.check_resistor(tech, string.model, self.width, string.length)
        top = layout.create_cell(self.name)
        w = self.width

        # Segments centred on one line, bottoms on the grid
        x = 0.0
        for column, unit in enumerate(self.order):
            if column:
                x = round(x + self.pitch(tech, self.order[column - 1], unit), 6)
            unit.x = x
            bottom = tech.snap(-unit.length / 2, up=False)
            unit.segment = devices.resistor(top, tech, unit.model, w, unit.length, (x, bottom))

        # Channel tracks: each net's heads on one end, packed left edge first
        heads = self.heads()
        outline = db.DBox()
        for unit in self.order:
            box = devices.resistor_outline(tech, unit.model, w, unit.length)
            outline += box.moved(db.DVector(unit.x, unit.segment.body.bottom))
        tracks = {"top": [], "bottom": []}
        for (net, end), columns in sorted(heads.items(), key=lambda item: min(item[1])):
            left = self.order[min(columns)].x
            right = self.order[max(columns)].x + w
            rows = tracks[end]
            for row in rows:
                if row[-1][2] + 2 * TRACK_PITCH <= left:
                    row.append((net, left, right))
                    break
            else:
                rows.append([(net, left, right)])
        levels = {}
        for end, rows in tracks.items():
            base = outline.top + CHANNEL_GAP if end == "top" else outline.bottom - CHANNEL_GAP
            step = TRACK_PITCH if end == "top" else -TRACK_PITCH
            for index, row in enumerate(rows):
                for net, _, _ in row:
                    levels[net, end] = tech.snap(base + index * step)

        # Jog each head on Metal1, as wide as its pad, onto its track on Metal2
        # with a row of vias. The jogs and vias of a short segment are a few
        # ohms in series with it, so they are kept wide.
        band = TRACK_WIDTH / 2
        for (net, end), columns in heads.items():
            y = levels[net, end]
            for column in columns:
                pad = self.order[column].segment.heads[end]
                jog = (db.DBox(pad.left, pad.center().y, pad.right, y + band) if end == "top"
                       else db.DBox(pad.left, y - band, pad.right, pad.center().y))
                route.strap(top, tech, "Metal1", jog)
                route.via_array(top, tech, "Metal1", db.DBox(pad.left, y - band, pad.right, y + band))
            left = self.order[min(columns)].segment.heads[end].left
            right = self.order[max(columns)].segment.heads[end].right
            route.strap(top, tech, "Metal2", db.DBox(left, y - band, right, y + band))

        # Close the p+ ring around the row and its channels
        inner = outline.dup()
        for (net, end), y in levels.items():
            inner += db.DPoint(inner.left, y + (TRACK_PITCH if end == "top" else -TRACK_PITCH))
        ring = devices.guard_ring(top, tech, inner.enlarged(RING_CLEARANCE, RING_CLEARANCE), RING_NET, kind="p")
        self.ring = ring
        self.ports.append(ring.port)

        # Raise each end net on Metal3 from its middle head to a port over the ring
        wanted = self.ports_of()
        for (net, end), columns in sorted(heads.items()):
            if net != RING_NET and net not in wanted:
                continue
            column = columns[len(columns) // 2]
            centre = tech.snap(self.order[column].x + w / 2)
            y = levels[net, end]
            route.via_array(top, tech, "Metal2", db.DBox(centre - RISER_WIDTH / 2, y - band, centre + RISER_WIDTH / 2,
                                                         y + band))
            if net == RING_NET:
                # Drop onto the ring's Metal1 across the end of the channel
                side = ring.outer.top - ring.hole.top if end == "top" else ring.hole.bottom - ring.outer.bottom
                y_ring = tech.snap(ring.hole.top + side / 2 if end == "top" else ring.hole.bottom - side / 2)
                landing = db.DBox(centre - RISER_WIDTH / 2, y_ring - side / 2, centre + RISER_WIDTH / 2, y_ring + side / 2)
                route.strap(top, tech, "Metal2", landing)
                route.via_array(top, tech, "Metal1", landing)
                route.via_array(top, tech, "Metal2", landing)
                route.strap(top, tech, "Metal3", db.DBox(centre - RISER_WIDTH / 2, min(y, y_ring) - band,
                                                          centre + RISER_WIDTH / 2, max(y, y_ring) + band))
                continue
            if end == "top":
                riser = db.DBox(centre - RISER_WIDTH / 2, y - band, centre + RISER_WIDTH / 2, ring.outer.top)
                box = db.DBox(riser.left, ring.outer.top - PORT_LENGTH, riser.right, ring.outer.top)
            else:
                riser = db.DBox(centre - RISER_WIDTH / 2, ring.outer.bottom, centre + RISER_WIDTH / 2, y + band)
                box = db.DBox(riser.left, ring.outer.bottom, riser.right, ring.outer.bottom + PORT_LENGTH)
            route.strap(top, tech, "Metal3", riser)
            self.add_port(top, tech, net, "Metal3", box)
        return top
