# rppd and rhigh segments and resistor arrays

import copy
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, devices, tech as kit
from avegap.primitives.resistor_array import RING_NET, ResistorArray

CASES = sorted(path for path in Path("tests/cases").glob("*.toml")
               if build.read_case(path)["primitive"] == "resistor_array")
SIZING = Path("schematics/bandgap_ref_sizing.toml")


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def region(cell, tech, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def microns(box, layout):
    return box.to_dtype(layout.dbu) if isinstance(box, db.Box) else box


# Segments

@pytest.mark.parametrize("model, w, contacts", [("rppd", 0.5, 1), ("rppd", 1.0, 3), ("rhigh", 0.5, 1)])
def test_small_segment(tech, model, w, contacts):
    layout, cell = fresh()
    segment = devices.resistor(cell, tech, model, w, 0.5)
    print(f"{model} w={w}: body {segment.body}, heads {segment.heads}")

    # Marker and salicide block over the body alone, poly beyond it at both ends
    marker = region(cell, tech, "PolyRes.drawing")
    assert marker.count() == 1 and microns(marker.bbox(), layout) == segment.body
    block = microns(region(cell, tech, "SalBlock.drawing").bbox(), layout)
    assert block.bottom == segment.body.bottom and block.top == segment.body.top
    assert block.left < segment.body.left and block.right > segment.body.right
    head = devices.resistor_head(tech, model)
    assert microns(region(cell, tech, "GatPoly.drawing").bbox(), layout) == segment.body.enlarged(0, head)

    # One row of contacts in each head, none over the body
    holes = region(cell, tech, "Cont.drawing")
    assert holes.count() == 2 * contacts
    body = db.Region(segment.body.to_itype(layout.dbu))
    assert (holes & body.sized(round(tech.rule("Rppd_c") / layout.dbu) - 1)).is_empty()

    # Implants: p+ everywhere, n+ as well only on rhigh
    poly = region(cell, tech, "GatPoly.drawing")
    assert (poly - region(cell, tech, "pSD.drawing")).is_empty()
    assert (poly - region(cell, tech, "EXTBlock.drawing")).is_empty()
    assert region(cell, tech, "nSD.drawing").is_empty() == (model == "rppd")


LIMITS = [
    ({"w": 0.49}, "w must be at least 0.5 um, not 0.49"),
    ({"l": 0.495}, "l must be at least 0.5 um, not 0.495"),
    ({"w": 0.505}, "w must lie on the 10 nm grid, not 0.505"),
    ({"l": 1.0025}, "l must lie on the 5 nm manufacturing grid, not 1.0025"),
    ({"w": "1u"}, "w must be a length in um, not '1u'"),
    ({"l": True}, "l must be a length in um, not True"),
    ({"model": "rsil"}, "model must be rppd or rhigh, not 'rsil'"),
]


@pytest.mark.parametrize("change, message", LIMITS, ids=[message.split(",")[0] for _, message in LIMITS])
@pytest.mark.parametrize("model", ["rppd", "rhigh"])
def test_segment_past_a_limit_is_refused(tech, model, change, message):
    layout, cell = fresh()
    values = {"model": model, "w": 0.5, "l": 0.5, **change}
    with pytest.raises(ValueError) as error:
        devices.resistor(cell, tech, values["model"], values["w"], values["l"])
    print(error.value)
    assert str(error.value) == message
    assert cell.is_empty()


def test_unknown_kit_is_refused(tech):
    with pytest.raises(kit.KitError, match="no kit nokit"):
        kit.Tech(kit="nokit")
    other = copy.copy(tech)
    other.kit = "nokit"
    layout, cell = fresh()
    with pytest.raises(kit.KitError, match="not nokit"):
        devices.resistor(cell, other, "rppd", 1.0, 10.0)
    array = ResistorArray("nokit_array", strings=[{"name": "A", "units": 2, "length": 5.0, "ends": ["P", "M"]}])
    with pytest.raises(kit.KitError, match="not nokit"):
        array.draw(layout, other)
    assert cell.is_empty() and layout.cell("nokit_array") is None


# Arrays

def one(name, units, length=5.0, ends=None, **extra):
    return {"name": name, "units": units, "length": length, "ends": ends or [f"{name}1", f"{name}2"], **extra}


REFUSED = [
    ({"strings": [one("A", 3), one("B", 3)]}, "the groups A and B both have an odd number of units"),
    ({"strings": [one("A", 0)]}, "units of string A must be a whole number of at least 1, not 0"),
    ({"strings": [one("A", 2), one("A", 2, ends=["C", "D"])]}, "string names repeat: A, A"),
    ({"strings": [one("A", 2, ends=["P", "P"])]}, "ends of string A must be two different net names"),
    ({"strings": [one("A", 2, shape="bent")]}, "a string has no key shape"),
    ({"strings": [one("A", 2), one("B", 2)], "groups": [["A"]]}, "groups must name every string once"),
    ({"strings": [one("A", 2), one("B", 2, model="rhigh")], "groups": [["A", "B"]]}, "mixes rppd and rhigh"),
    ({"strings": [one("A", 2), one("H", 1, model="rhigh")]}, "the rhigh string H needs an even number of units"),
    ({"strings": [one("A", 2), one("B", 1, ends=["A2", "A1"])]}, "the net A1 would need heads at both ends"),
    ({"strings": [one("A", 2, ends=["P", "A_1"])]}, "the net A_1 is both an end and a joint of string A"),
    ({"strings": [one("A", 2)], "layout": "spiral"}, "layout must be interleaved or nested, not 'spiral'"),
    ({"strings": []}, "strings must list at least one string"),
]


@pytest.mark.parametrize("parameters, message", REFUSED, ids=[message.split(",")[0][:40] for _, message in REFUSED])
def test_array_that_cannot_be_drawn_is_refused(parameters, message):
    with pytest.raises(ValueError) as error:
        ResistorArray("refused", **parameters)
    print(error.value)
    assert message in str(error.value)


def test_array_segment_past_a_limit_is_refused(tech):
    layout = db.Layout()
    array = ResistorArray("short", strings=[one("A", 2, length=0.45)])
    with pytest.raises(ValueError, match="l must be at least 0.5 um, not 0.45"):
        array.draw(layout, tech)


def test_at_least_three_sizes_and_the_reference_sets():
    cells = {path.stem for path in CASES}
    generic = [path for path in CASES if path.stem.startswith("rarray_")]
    ratios = set()
    for path in generic:
        strings = build.read_case(path)["parameters"]["strings"]
        ratios.add((strings[0]["units"], strings[1]["units"]))
    print(sorted(cells), sorted(ratios))
    assert len(generic) >= 3 and {"bandgap_r1", "bandgap_r0", "bandgap_r2"} <= cells
    assert any(a == b for a, b in ratios) and any(a % b for a, b in ratios)


@pytest.fixture(scope="module", params=CASES, ids=lambda path: path.stem)
def drawn(request, tech):
    layout, cell, array = build.make(build.read_case(request.param), tech)
    return layout, cell, array


def test_groups_are_mirrored_about_the_middle(drawn):
    layout, cell, array = drawn
    columns = array.order
    middle = (columns[0].x + columns[-1].x) / 2
    print(f"{array.name}: {len(columns)} columns, middle at {middle:.3f} um")
    for unit, twin in zip(columns, reversed(columns)):
        assert abs((unit.x + twin.x) / 2 - middle) < 1e-6
        assert unit.model == twin.model and unit.length == twin.length
        group = [index for index, members in enumerate(array.groups) if unit.string in members]
        other = [index for index, members in enumerate(array.groups) if twin.string in members]
        assert group == other


def test_every_block_ends_in_dummies(drawn):
    layout, cell, array = drawn
    columns = array.order
    assert columns[0].string is None and columns[-1].string is None
    for left, right in zip(columns, columns[1:]):
        if left.model != right.model:
            assert left.string is None and right.string is None


def test_strings_hold_their_units(drawn):
    layout, cell, array = drawn
    for string in array.strings:
        drawn_units = [unit for unit in array.order if unit.string is string]
        assert len(drawn_units) == string.units
        assert sorted(unit.index for unit in drawn_units) == list(range(1, string.units + 1))


def test_ports_are_labelled_on_metal(drawn, tech):
    layout, cell, array = drawn
    labels = {}
    for metal in ("Metal1", "Metal3"):
        for shape in cell.shapes(layout.layer(*tech.layer(metal + ".text"))).each():
            labels[shape.text_string] = metal
    assert labels == {**{name: "Metal3" for name in array.ports_of()}, RING_NET: "Metal1"}


def test_ring_holds_the_whole_row(drawn, tech):
    layout, cell, array = drawn
    outline = db.DBox()
    for unit in array.order:
        outline += unit.segment.poly
    assert array.ring.hole.contains(outline.p1) and array.ring.hole.contains(outline.p2)


# The reference's own sets against the schematic's values

def drawn_lengths(name):
    case = build.read_case(Path("tests/cases") / f"{name}.toml")
    return {entry["name"]: (entry["units"] * entry["length"], entry.get("model", "rppd"))
            for entry in case["parameters"]["strings"]}, case["parameters"]["width"]


def close(drawn, wanted):
    return abs(drawn / wanted - 1) <= 5e-4


def test_reference_sets_hold_the_schematic_values():
    sizing = tomllib.loads(SIZING.read_text())
    checked = []

    # R1a and R1b
    lengths, width = drawn_lengths("bandgap_r1")
    assert width == 1.0
    for name in ("r1a", "r1b"):
        assert close(lengths[name.upper()][0], sizing["resistors"][name])
        checked.append(f"{name} {lengths[name.upper()][0]:.2f} against {sizing['resistors'][name]:.2f}")

    # R0 with its ratio taps
    lengths, width = drawn_lengths("bandgap_r0")
    ladder = sizing["ratio_ladder"]
    for index, segment in enumerate(ladder["segments"]):
        assert close(lengths[f"RS{index}"][0], segment)
    assert close(lengths["RB"][0], ladder["bottom"])
    assert len(lengths) == len(ladder["segments"]) + 1
    checked.append(f"R0 bottom {lengths['RB'][0]:.2f} against {ladder['bottom']:.2f}")

    # R2 with its magnitude taps and rhigh part
    lengths, width = drawn_lengths("bandgap_r2")
    ladder = sizing["magnitude_ladder"]
    taps = [name for name in lengths if name.startswith("RS")]
    assert len(taps) == 31 and all(close(lengths[name][0], ladder["segment"]) for name in taps)
    assert close(lengths["RB"][0], ladder["bottom"]) and lengths["RB"][1] == "rppd"
    assert close(lengths["RH"][0], ladder["rhigh"]) and lengths["RH"][1] == "rhigh"
    checked.append(f"R2 bottom {lengths['RB'][0]:.2f} against {ladder['bottom']:.2f}, "
                   f"rhigh {lengths['RH'][0]:.3f} against {ladder['rhigh']:.2f}")
    print("; ".join(checked))


def test_length_off_by_more_than_the_tolerance_is_told():
    assert close(1000.5, 1000.0) and not close(1000.51, 1000.0) and not close(999.49, 1000.0)


def test_rhigh_alone_is_drawn_in_series(tech):
    array = ResistorArray("rhigh_only", strings=[one("A", 4, model="rhigh"), one("B", 4, model="rhigh")])
    array.draw(db.Layout(), tech)
    for string in array.strings:
        indices = sorted(unit.index for unit in array.order if unit.string is string)
        print(string.name, indices)
        assert indices == [1, 2, 3, 4]
    assert {unit.model for unit in array.order} == {"rhigh"}
