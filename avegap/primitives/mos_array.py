# Interdigitated MOS mirrors and differential pairs

import math

import klayout.db as db

from avegap import devices, route
from avegap.primitives import Primitive

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.62
TRACK_CLEARANCE = 0.6
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.8
CHANNEL_GAP = 1.0
ROW_GAP = 0.8
RING_CLEARANCE = 0.5
PORT_LENGTH = 1.0
WELL_SPACING = "NW_b1"
DEVICES = {"nmos": "n", "pmos": "p"}


def centroid_order(a, b):
    """A palindrome of a units A and b units B, each group spread evenly, so both centroids sit in its middle."""
    if a % 2 and b % 2:
        raise ValueError(f"{a} and {b} units are both odd, so no order puts their centroids together")
    half_a, half_b = a // 2, b // 2
    total = half_a + half_b
    places = {math.floor((index + 0.5) * total / half_a - 0.5) for index in range(half_a)} if half_a else set()
    half = "".join("A" if index in places else "B" for index in range(total))
    middle = "A" if a % 2 else "B" if b % 2 else ""
    return half + middle + half[::-1]


def whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


class MosArray(Primitive):
    """Two matched sg13_hv devices, A and B, interdigitated in rows with a dummy finger at both ends of each row.

    Fingers come in units of two that share a drain strip, and the units
    follow a palindromic order in every row, so the channel centroids of A and
    B coincide. Every row holds the same share of each device; with equal
    devices the rows alternate A and B (cross-coupled), which also balances
    rows that hold one unit of each. Each row has its source and drain tracks
    on Metal2 above it and its gate tracks below, and Metal3 trunks in a
    channel on the left carry each net to a port over the top of the guard
    ring.
    """

    gate_nets = ()

    def __init__(self, name, device="nmos", w=1.0, l=1.0, fingers=4, ratio=1, rows=1):
        super().__init__(name)
        if device not in DEVICES:
            raise ValueError(f"device must be nmos or pmos, not {device!r}")
        devices.check_length("w", w, devices.MIN_FINGER)
        devices.check_length("l", l)
        whole("fingers", fingers, 2)
        if fingers % 2:
            raise ValueError(f"fingers must be even, because two fingers share each drain strip, not {fingers}")
        whole("ratio", ratio, 1)
        whole("rows", rows, 1)
        units_a, units_b = fingers // 2, ratio * fingers // 2
        if units_a % rows or units_b % rows:
            raise ValueError(f"rows must divide the {units_a} and {units_b} units of A and B, not {rows}")
        self.device, self.polarity = device, DEVICES[device]
        self.w, self.l = float(w), float(l)
        self.fingers, self.ratio, self.rows = fingers, ratio, rows
        # Equal devices in an even number of rows may take odd counts a row,
        # because the swapped rows balance them
        per_a, per_b = units_a // rows, units_b // rows
        crossed = per_a == per_b and per_a % 2 and rows % 2 == 0
        if per_a % 2 and per_b % 2 and not crossed:
            raise ValueError(f"fingers, ratio and rows leave {per_a} and {per_b} units a row, both odd, so no order "
                             "puts their centroids together; use an even number of rows for equal devices")
        self.patterns = []
        for row in range(rows):
            pattern = "AB" * per_a if crossed else centroid_order(per_a, per_b)
            if units_a == units_b and row % 2:
                pattern = pattern.translate(str.maketrans("AB", "BA"))
            self.patterns.append(pattern)
        self.drawn = []

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def model(self):
        return devices.MOS_MODELS[self.polarity]

    def gate_net(self, device):
        raise NotImplementedError

    @property
    def nets(self):
        return ["S", "DA", "DB", *self.gate_nets]

    def draw(self, layout, tech):
        devices.check_mos(tech, self.polarity, self.w, self.l, self.fingers)
        top = layout.create_cell(self.name)
        track_nets = ["S", "DA", "DB"]
        gate_nets = list(self.gate_nets)

        # Row geometry from a first device: heads below, tracks above
        probe = db.Layout()
        probe.dbu = layout.dbu
        sample = devices.mos(probe.create_cell("probe"), tech, self.polarity, self.w, self.l, 1, well=False)
        head_bottom = min(pads["bottom"].bottom for pads in sample.heads)
        first_track = tech.snap(self.w + TRACK_CLEARANCE)
        tracks_local = {net: first_track + index * TRACK_PITCH for index, net in enumerate(track_nets)}
        first_gate = tech.snap(head_bottom - TRACK_CLEARANCE, up=False)
        gates_local = {net: first_gate - index * TRACK_PITCH for index, net in enumerate(gate_nets)}
        row_bottom = min(gates_local.values()) - TRACK_WIDTH / 2
        row_top = max(tracks_local.values()) + TRACK_WIDTH / 2
        row_pitch = tech.snap(row_top - row_bottom + ROW_GAP)

        # Trunks in a channel left of the rows
        trunks = {net: -CHANNEL_GAP - index * TRUNK_PITCH for index, net in enumerate(self.nets)}
        reach = {}
        content = db.DBox()
        for row, pattern in enumerate(self.patterns):
            origin_y = tech.snap(row * row_pitch)
            content += self.draw_row(top, tech, origin_y, pattern, tracks_local, gates_local, trunks, reach)
        for x in trunks.values():
            content += db.DBox(x - TRUNK_WIDTH / 2, content.bottom, x + TRUNK_WIDTH / 2, content.top)

        # Ring, wells and ports
        hole = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        hole = db.DBox(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                       tech.snap(hole.right), tech.snap(hole.top))
        ring = self.draw_rings(top, tech, hole, trunks)
        self.ring = ring
        for net, x in trunks.items():
            low = reach[net]
            route.strap(top, tech, "Metal3", db.DBox(x - TRUNK_WIDTH / 2, low - TRUNK_WIDTH / 2,
                                                     x + TRUNK_WIDTH / 2, ring.outer.top))
            box = db.DBox(x - TRUNK_WIDTH / 2, ring.outer.top - PORT_LENGTH, x + TRUNK_WIDTH / 2, ring.outer.top)
            self.add_port(top, tech, net, "Metal3", box)
        self.ports.append(ring.port)
        return top

    def draw_rings(self, top, tech, hole, trunks):
        if self.polarity == "n":
            return devices.guard_ring(top, tech, hole, "VSS", kind="p")
        well = tech.snap(max(tech.rule("NW_e"), tech.rule("NW_e1")))
        ring = devices.guard_ring(top, tech, hole, "VDD", kind="n")
        route.shape(top, tech, "NWell.drawing", ring.outer.enlarged(well, well))
        return ring

    def draw_row(self, top, tech, y, pattern, tracks_local, gates_local, trunks, reach):
        sequence = ["D"] + [unit for unit in pattern for _ in range(2)] + ["D"]
        mos = devices.mos(top, tech, self.polarity, self.w, self.l, len(sequence), origin=(0.0, y), well=False)
        self.drawn.append(mos)
        tracks = {net: y + value for net, value in tracks_local.items()}
        gate_tracks = {net: y + value for net, value in gates_local.items()}

        # Drain and source strips up to their tracks
        last = len(sequence)
        for index, strip in enumerate(mos.strips):
            if index in (0, last) or index % 2:
                net = "S"
            else:
                net = "D" + sequence[index]
            self.rise(top, tech, strip, tracks[net])

        # Gates down to their tracks; dummies tie to their outer source strip
        for index, (device, pads) in enumerate(zip(sequence, mos.heads)):
            pad = pads["bottom"]
            if device == "D":
                strip = mos.strips[0 if index == 0 else last]
                route.strap(top, tech, "Metal1", db.DBox(min(strip.left, pad.left), pad.bottom,
                                                         max(strip.right, pad.right), pad.top))
                route.strap(top, tech, "Metal1", db.DBox(strip.left, pad.bottom, strip.right, strip.top))
                continue
            track = gate_tracks[self.gate_net(device)]
            centre = pad.center().x
            route.strap(top, tech, "Metal1", db.DBox(pad.left, track - route.pad_size(tech, "Metal1") / 2,
                                                     pad.right, pad.top))
            route.via_stack(top, tech, centre, track, "Metal1", "Metal2")

        # Tracks along the row to their trunks
        right = mos.activ.right + 0.2
        for net, track in list(tracks.items()) + list(gate_tracks.items()):
            x = trunks[net]
            route.strap(top, tech, "Metal2", db.DBox(x - TRUNK_WIDTH / 2 - 0.05, track - TRACK_WIDTH / 2,
                                                     right, track + TRACK_WIDTH / 2))
            route.via_stack(top, tech, x, track, "Metal2", "Metal3")
            reach[net] = min(reach.get(net, track), track)

        boxes = mos.activ.dup()
        for gate in mos.gates:
            boxes += gate
        boxes = boxes.enlarged(max(tech.rule("TGO_a"), tech.rule("TGO_c")), max(tech.rule("TGO_a"), tech.rule("TGO_c")))
        boxes += db.DBox(mos.activ.left, min(gate_tracks.values()) - TRACK_WIDTH, right, max(tracks.values()) + TRACK_WIDTH)
        return boxes

    @staticmethod
    def rise(top, tech, strip, track):
        """Carry a strip's Metal1 up to a track and drop a via there."""
        half = route.pad_size(tech, "Metal1") / 2
        route.strap(top, tech, "Metal1", db.DBox(strip.left, strip.bottom, strip.right, track + half))
        route.via_stack(top, tech, strip.center().x, track, "Metal1", "Metal2")


class MosMirror(MosArray):
    """A current mirror: input A and output B share the gate G and the source S, and B is ratio times A.

    The input is not tied as a diode inside the cell, so the cell serves a
    cascoded mirror as well; a simple mirror joins G and DA outside.
    """

    kind = "mos_mirror"
    gate_nets = ("G",)

    def gate_net(self, device):
        return "G"


class MosPair(MosArray):
    """A differential pair: A and B share the source S, with gates GA and GB and drains DA and DB.

    body = "rail" puts the devices on the ring's net (VSS, or the VDD n-well).
    body = "source" draws a PMOS pair in its own n-well, tied to S by an inner
    n+ ring, inside the n-well ring on VDD.
    """

    kind = "mos_pair"
    gate_nets = ("GA", "GB")

    def __init__(self, name, device="nmos", w=1.0, l=1.0, fingers=4, rows=1, body="rail"):
        super().__init__(name, device, w, l, fingers, 1, rows)
        if body not in ("rail", "source"):
            raise ValueError(f"body must be rail or source, not {body!r}")
        if body == "source" and device == "nmos":
            raise ValueError("body = source needs an isolated p-well, so it is offered for the PMOS pair only")
        self.body = body

    def gate_net(self, device):
        return "G" + device

    def draw_rings(self, top, tech, hole, trunks):
        if self.body == "rail":
            return super().draw_rings(top, tech, hole, trunks)

        # Own well tied to S by an inner n+ ring
        well = tech.snap(max(tech.rule("NW_e"), tech.rule("NW_e1")))
        inner = devices.guard_ring(top, tech, hole, "S", kind="n")
        inner_well = inner.outer.enlarged(well, well)
        route.shape(top, tech, "NWell.drawing", inner_well)
        width = inner.outer.top - inner.hole.top
        route.via_stack(top, tech, trunks["S"], inner.outer.top - width / 2, "Metal1", "Metal3")

        # n-well ring on VDD, its well a substrate gap away from the inner one
        gap = tech.snap(tech.rule(WELL_SPACING) + well)
        return devices.guard_ring(top, tech, inner_well.enlarged(gap, gap), "VDD", kind="n")
