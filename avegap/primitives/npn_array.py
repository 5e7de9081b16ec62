# Common-centroid npn13G2 array

import klayout.db as db

from avegap import devices, route
from avegap.primitives import Primitive
from avegap.tech import KitError

CENTRE = (1, 1)

# Q1 units of each form: the centre of the 3x3, a cross-quad on the corners of the 6x6's inner 4x4
Q1_UNITS = {3: {CENTRE}, 6: {(1, 1), (4, 1), (1, 4), (4, 4)}}

TRUNK_ORDER = ["C2", "B2", "E2", "E1", "B1", "C1"]
TRACK_WIDTH = 0.4
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.0
PORT_LENGTH = 1.0


def terminals(layout, tech, unit):
    """Find the C, B and E pin boxes of an npn13G2 unit from its own labels."""
    pins = {
        "Metal1": db.Region(unit.begin_shapes_rec(layout.layer(*tech.layer("Metal1.pin")))).merged(),
        "Metal2": db.Region(unit.begin_shapes_rec(layout.layer(*tech.layer("Metal2.pin")))).merged(),
    }
    found = {}
    texts = unit.begin_shapes_rec(layout.layer(*tech.layer("TEXT.drawing")))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text_string in ("C", "B", "E"):
            point = texts.trans() * shape.text.trans.disp
            metal = "Metal2" if shape.text_string == "E" else "Metal1"
            for polygon in pins[metal].each():
                if polygon.bbox().contains(point):
                    found[shape.text_string] = polygon.bbox().to_dtype(layout.dbu)
        texts.next()
    if sorted(found) != ["B", "C", "E"]:
        raise KitError(f"the npn13G2 unit shows the terminals {sorted(found)}, not B, C and E")
    return found


class NpnArray(Primitive):
    """npn13G2 units on a 3x3 or 6x6 grid, in two groups.

    The 3x3 has the centre unit as group 1 and the eight around it as group 2.
    The 6x6 has four group 1 units on the corners of its inner 4x4 and 32 of
    group 2.

    Each group's collectors, bases and emitters are joined on Metal3 tracks
    along the rows and Metal4 trunks up the array, which end in ports over the
    top of the p+ ring. The ring is tied to VSS.
    """

    kind = "npn_array"

    def __init__(self, name, nx=1, grid=3):
        super().__init__(name)
        if isinstance(nx, bool) or not isinstance(nx, (int, float)) or int(nx) != nx or not 1 <= nx <= 8:
            raise ValueError(f"nx must be a whole number of emitters from 1 to 8, not {nx!r}")
        if isinstance(grid, bool) or not isinstance(grid, (int, float)) or grid not in Q1_UNITS:
            raise ValueError(f"grid must be 3 or 6 units a side, not {grid!r}")
        self.nx = int(nx)
        self.grid = int(grid)
        self.units = {}
        self.instances = []

    def group(self, column, row):
        return "1" if (column, row) in Q1_UNITS[self.grid] else "2"

    def draw(self, layout, tech):
        top = layout.create_cell(self.name)
        unit = devices.npn13g2(layout, tech, self.nx)
        frame = unit.dbbox()
        activ = db.Region(unit.begin_shapes_rec(layout.layer(*tech.layer("Activ.drawing")))).bbox().to_dtype(layout.dbu)
        pins = terminals(layout, tech, unit)
        core = db.DBox()
        for metal in ("Metal1", "Metal2"):
            core += db.Region(unit.begin_shapes_rec(layout.layer(*tech.layer(metal + ".drawing")))).bbox().to_dtype(layout.dbu)

        # Place the units on their frame pitch, lower left at the origin
        pitch_x, pitch_y = frame.width(), frame.height()
        for column in range(self.grid):
            for row in range(self.grid):
                shift = db.DVector(column * pitch_x - frame.left, row * pitch_y - frame.bottom)
                instance = top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(shift)))
                self.units[column, row] = shift
                self.instances.append((instance, self.group(column, row)))

        # Track heights in a unit's own frame, outer group nearer the device
        collector_bar, base_bar, emitter_plate = pins["C"], pins["B"], pins["E"]
        middle = emitter_plate.center().y
        tracks_local = {
            "C2": tech.snap(collector_bar.top + 0.75), "C1": tech.snap(collector_bar.top + 1.65),
            "B2": tech.snap(base_bar.bottom - 0.75, up=False), "B1": tech.snap(base_bar.bottom - 1.65, up=False),
            "E2": tech.snap(middle - 0.35, up=False), "E1": tech.snap(middle + 0.35),
        }
        for net, y in tracks_local.items():
            if not frame.bottom + TRACK_WIDTH / 2 < y < frame.top - TRACK_WIDTH / 2:
                raise KitError(f"track {net} falls outside the npn13G2 unit frame")
        jog_collector = tech.snap(core.right + 0.45)
        jog_base = tech.snap(core.left - 0.45, up=False)

        # Trunk positions, centred over the array
        width = self.grid * pitch_x
        centre_x = width / 2
        trunks = {net: tech.snap(centre_x + (index - 2.5) * TRUNK_PITCH) for index, net in enumerate(TRUNK_ORDER)}

        # Wire each unit up to its group's tracks
        reach = {}
        for (column, row), shift in self.units.items():
            group = self.group(column, row)
            self.wire_unit(top, tech, shift, group, pins, tracks_local, jog_collector, jog_base, reach, row)

        # Run the tracks along each row to their trunks
        half = TRACK_WIDTH / 2
        trunk_low = {}
        for (net, row), (left, right, y) in reach.items():
            x = trunks[net]
            left, right = min(left, x - half), max(right, x + half)
            route.strap(top, tech, "Metal3", db.DBox(left, y - half, right, y + half))
            route.via_stack(top, tech, x, y, "Metal3", "Metal4")
            trunk_low[net] = min(trunk_low.get(net, y), y)

        # Close the p+ ring around the units
        array_activ = db.DBox()
        for shift in self.units.values():
            array_activ += activ.moved(shift)
        clearance = tech.snap(tech.rule("Act_b") + 0.1)
        ring = devices.guard_ring(top, tech, array_activ.enlarged(clearance, clearance), "VSS", kind="p")
        self.ring = ring
        self.ports.append(ring.port)

        # Fill the pSD between the units' own rings and the guard ring, which would leave a notch
        frames = db.DBox()
        for shift in self.units.values():
            frames += frame.moved(shift)
        inset = 0.3
        band = db.Region(ring.hole.to_itype(layout.dbu)) - db.Region(frames.enlarged(-inset, -inset).to_itype(layout.dbu))
        top.shapes(layout.layer(*tech.layer("pSD.drawing"))).insert(band)

        # Carry the trunks over the ring to ports at the top edge
        for net in TRUNK_ORDER:
            x = trunks[net]
            route.strap(top, tech, "Metal4", db.DBox(x - TRUNK_WIDTH / 2, trunk_low[net] - half, x + TRUNK_WIDTH / 2, ring.outer.top))
            box = db.DBox(x - TRUNK_WIDTH / 2, ring.outer.top - PORT_LENGTH, x + TRUNK_WIDTH / 2, ring.outer.top)
            self.add_port(top, tech, net, "Metal4", box)
        return top

    def wire_unit(self, top, tech, shift, group, pins, tracks, jog_collector, jog_base, reach, row):
        pad = route.pad_size(tech, "Metal2") / 2

        # Collector to the right, base to the left, each on a Metal2 jog
        for terminal, jog in (("C", jog_collector), ("B", jog_base)):
            bar = pins[terminal].moved(shift)
            x = jog + shift.x
            y_bar = bar.center().y
            y_track = tracks[terminal + group] + shift.y
            if terminal == "C":
                stub = db.DBox(bar.right - 0.05, bar.bottom, x, bar.top)
            else:
                stub = db.DBox(x, bar.bottom, bar.left + 0.05, bar.top)
            route.strap(top, tech, "Metal1", stub)
            route.via_stack(top, tech, x, y_bar, "Metal1", "Metal2")
            route.strap(top, tech, "Metal2", db.DBox(x - pad, min(y_bar, y_track) - pad, x + pad, max(y_bar, y_track) + pad))
            route.via_stack(top, tech, x, y_track, "Metal2", "Metal3")
            self.extend(reach, terminal + group, row, x - pad, x + pad, y_track)

        # Emitter plate straight up to its track
        plate = pins["E"].moved(shift)
        y_track = tracks["E" + group] + shift.y
        box = db.DBox(plate.left, y_track - TRACK_WIDTH / 2, plate.right, y_track + TRACK_WIDTH / 2)
        route.via_array(top, tech, "Metal2", box)
        self.extend(reach, "E" + group, row, plate.left, plate.right, y_track)

    @staticmethod
    def extend(reach, net, row, left, right, y):
        if (net, row) in reach:
            old_left, old_right, _ = reach[net, row]
            left, right = min(left, old_left), max(right, old_right)
        reach[net, row] = (left, right, y)
