# Guard ring generator

import klayout.db as db
import pytest

from avegap import devices


def region(cell, tech, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def closed_hole(ring_region, dbu):
    """The one hole of a closed ring, or None when the shape is open or split."""
    polygons = list(ring_region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    return db.Polygon(list(polygons[0].each_point_hole(0))).bbox().to_dtype(dbu)


def draw(tech, hole, kind):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    ring = devices.guard_ring(cell, tech, hole, "VSS" if kind == "p" else "VDD", kind=kind)
    cell.keep = layout
    return cell, ring


SIZES = [(0.5, 0.5), (3.0, 20.0), (20.0, 3.0), (31.37, 47.9)]


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("size", SIZES)
def test_ring_is_closed_around_the_hole(tech, kind, size):
    hole = db.DBox(0, 0, *size)
    cell, ring = draw(tech, hole, kind)
    for layer in ("Activ.drawing", "Metal1.drawing"):
        found = closed_hole(region(cell, tech, layer), cell.layout().dbu)
        print(kind, size, layer, found)
        assert found == hole, f"{layer} is not one closed ring around the hole"

    # The implant or well also reaches into the hole, and a well fills a small one
    layer = "pSD.drawing" if kind == "p" else "NWell.drawing"
    implant = region(cell, tech, layer)
    found = closed_hole(implant, cell.layout().dbu)
    if found is None:
        assert kind == "n" and min(size) < 2 * tech.rule("NW_e1")
        assert implant.count() == 1 and implant.holes().is_empty()
    else:
        assert hole.contains(found.p1) and hole.contains(found.p2)
    assert ring.hole == hole
    assert ring.outer.contains(hole.p1) and ring.outer.contains(hole.p2)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_contacts_sit_inside_activ_and_metal(tech, kind):
    cell, _ = draw(tech, db.DBox(0, 0, 7.3, 11.1), kind)
    contacts = region(cell, tech, "Cont.drawing")
    enclosure = int(round(tech.rule("Cnt_c") / cell.layout().dbu))
    assert contacts.count() > 40
    assert (contacts.sized(enclosure) - region(cell, tech, "Activ.drawing")).is_empty()
    assert (contacts - region(cell, tech, "Metal1.drawing")).is_empty()
    assert contacts.space_check(int(round(tech.rule("Cnt_b") / cell.layout().dbu))).is_empty()


def test_p_ring_implant_covers_activ(tech):
    cell, _ = draw(tech, db.DBox(0, 0, 5, 5), "p")
    assert (region(cell, tech, "Activ.drawing") - region(cell, tech, "pSD.drawing")).is_empty()
    assert region(cell, tech, "NWell.drawing").is_empty()


def test_n_ring_well_covers_activ(tech):
    cell, _ = draw(tech, db.DBox(0, 0, 5, 5), "n")
    well = region(cell, tech, "NWell.drawing")
    margin = int(round(tech.rule("NW_e1") / cell.layout().dbu))
    assert (region(cell, tech, "Activ.drawing").sized(margin) - well).is_empty()
    assert region(cell, tech, "pSD.drawing").is_empty()


def test_ring_port_is_labelled(tech):
    cell, ring = draw(tech, db.DBox(0, 0, 5, 5), "p")
    texts = [shape.text_string for shape in cell.shapes(cell.layout().layer(*tech.layer("Metal1.text"))).each()]
    assert texts == ["VSS"]
    assert ring.port.metal == "Metal1"


def test_open_ring_is_caught(tech):
    cell, ring = draw(tech, db.DBox(0, 0, 6, 6), "p")
    activ = region(cell, tech, "Activ.drawing")
    cut = db.Box(db.DBox(2, ring.outer.bottom - 0.1, 2.5, 0.1).to_itype(cell.layout().dbu))
    assert closed_hole(activ - db.Region(cut), cell.layout().dbu) is None


def test_unknown_kind_fails(tech):
    with pytest.raises(ValueError):
        draw(tech, db.DBox(0, 0, 5, 5), "x")
