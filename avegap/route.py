# Straps, via stacks and pins

import dataclasses

import klayout.db as db

from avegap.tech import KitError

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}


@dataclasses.dataclass
class Port:
    """A named terminal of a cell: a box in um on one metal."""

    name: str
    metal: str
    box: db.DBox


def shape(cell, tech, layer, box):
    cell.shapes(cell.layout().layer(*tech.layer(layer))).insert(box)


def via_rules(tech, metal):
    """Size, space and enclosures of the via above a metal, in um."""
    if metal == "Metal1":
        return tech.rule("V1_a"), tech.rule("V1_b1"), tech.rule("V1_c1")
    return tech.rule("Vn_a"), tech.rule("Vn_b1"), tech.rule("Vn_c1")


def pad_size(tech, metal):
    """Smallest square landing pad that meets width and area."""
    size, _, enclosure = via_rules(tech, metal if metal != "Metal5" else "Metal4")
    area = tech.rule("M1_d") if metal == "Metal1" else tech.rule("Mn_d")
    side = max(size + 2 * enclosure, area ** 0.5)
    return tech.snap(side)


def via_array(cell, tech, lower, box):
    """Fill a box with vias from one metal to the next, centred, at the spacing of an array."""
    upper = METALS[METALS.index(lower) + 1]
    size, space, enclosure = via_rules(tech, lower)
    pitch = size + space
    if min(box.width(), box.height()) < size + 2 * enclosure:
        raise KitError(f"a {box.width():.3f} by {box.height():.3f} um box holds no {VIAS[lower, upper]}")
    columns = int((box.width() - 2 * enclosure - size) / pitch + 1e-6) + 1
    rows = int((box.height() - 2 * enclosure - size) / pitch + 1e-6) + 1
    left = tech.snap(box.center().x - ((columns - 1) * pitch + size) / 2, up=False)
    bottom = tech.snap(box.center().y - ((rows - 1) * pitch + size) / 2, up=False)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            shape(cell, tech, VIAS[lower, upper] + ".drawing", db.DBox(x, y, x + size, y + size))
    return columns * rows


def via_stack(cell, tech, x, y, lower, upper):
    """One via on every level from lower to upper metal at a point, with square pads."""
    for metal in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        half = pad_size(tech, metal) / 2
        shape(cell, tech, metal + ".drawing", db.DBox(x - half, y - half, x + half, y + half))
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        size = via_rules(tech, metal)[0]
        via = VIAS[metal, METALS[METALS.index(metal) + 1]]
        shape(cell, tech, via + ".drawing", db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def strap(cell, tech, metal, box):
    shape(cell, tech, metal + ".drawing", box)
    return box


def pin(cell, tech, port):
    """Draw a port's metal, its pin shape and its label in the cell."""
    shape(cell, tech, port.metal + ".drawing", port.box)
    shape(cell, tech, port.metal + ".pin", port.box)
    layer = cell.layout().layer(*tech.layer(port.metal + ".text"))
    centre = port.box.center()
    cell.shapes(layer).insert(db.DText(port.name, db.DTrans(centre.x, centre.y)))
    return port
