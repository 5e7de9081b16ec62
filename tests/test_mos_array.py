# MOS generator, mirrors and differential pairs

import copy
from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, checks, devices, route, tech as kit
from avegap.primitives.mos_array import MosMirror, MosPair, centroid_order
from tests.patching import failed_tests, patched_copy, run_in

CASES = sorted(path for path in Path("tests/cases").glob("*.toml") if '"mos_' in path.read_text())
MIRRORS = [path for path in CASES if "mirror" in path.stem]
PAIRS = [path for path in CASES if "pair" in path.stem]


def region(cell, tech, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("device")


def draw(case, tech):
    return build.make(build.read_case(case), tech)


def write(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# Device generator

@pytest.mark.parametrize("kind", ["n", "p"])
def test_small_device(tech, kind):
    layout, cell = fresh()
    device = devices.mos(cell, tech, kind, 0.3, 0.45, 2, gate_ends=("bottom", "top"))
    print(device.activ, len(device.strips), device.heads[0])
    assert len(device.strips) == 3 and len(device.gates) == 2
    assert device.activ.height() == pytest.approx(0.3)

    # One contact column on every strip, and one on each end of each finger
    contacts = region(cell, tech, "Cont.drawing")
    assert contacts.count() == 3 + 2 * 2
    channels = region(cell, tech, "GatPoly.drawing") & region(cell, tech, "Activ.drawing")
    assert channels.count() == 2
    for channel in channels.each():
        box = channel.bbox().to_dtype(layout.dbu)
        assert (box.width(), box.height()) == pytest.approx((0.45, 0.3))

    # Thick oxide over everything, pSD and NWell on a PMOS only
    oxide = region(cell, tech, "ThickGateOx.drawing")
    assert (region(cell, tech, "Activ.drawing") - oxide).is_empty()
    assert (region(cell, tech, "GatPoly.drawing") - oxide).is_empty()
    assert region(cell, tech, "pSD.drawing").is_empty() == (kind == "n")
    assert region(cell, tech, "NWell.drawing").is_empty() == (kind == "n")


@pytest.mark.parametrize("arguments, message", [
    (("n", 0.29, 1.0, 1), "w must be at least 0.3 um, not 0.29"),
    (("n", 0.305, 1.0, 1), "w must lie on the 10 nm grid, not 0.305"),
    (("n", 0.3, 1.0, 0), "fingers must be a whole number of at least 1, not 0"),
    (("n", 0.3, 1.0, 1.5), "fingers must be a whole number of at least 1, not 1.5"),
    (("n", 0.3, 0.44, 1), "l must be at least 0.45 um, not 0.44"),
    (("p", 0.3, 0.39, 1), "l must be at least 0.4 um, not 0.39"),
    (("p", 0.3, 1.005, 1), "l must lie on the 10 nm grid, not 1.005"),
    (("x", 0.3, 1.0, 1), "kind must be n or p, not 'x'"),
])
def test_device_past_a_limit_is_refused(tech, arguments, message):
    layout, cell = fresh()
    with pytest.raises(ValueError) as error:
        devices.mos(cell, tech, *arguments)
    print(error.value)
    assert str(error.value) == message
    assert cell.is_empty()


@pytest.mark.parametrize("kind", ["n", "p"])
def test_device_at_its_limits_is_drawn(tech, kind):
    layout, cell = fresh()
    shortest = tech.rule("Gat_a3" if kind == "n" else "Gat_a4")
    device = devices.mos(cell, tech, kind, 0.3, shortest, 1)
    assert device.fingers == 1 and not cell.is_empty()


def test_unknown_kit_is_refused(tech):
    with pytest.raises(kit.KitError, match="no kit nokit"):
        kit.Tech(kit="nokit")
    other = copy.copy(tech)
    other.kit = "nokit"
    layout, cell = fresh()
    for draw_one in (lambda: devices.mos(cell, other, "n", 1.0, 1.0, 1),
                     lambda: devices.tap_row(cell, other, db.DBox(0, 0, 5, 0.46), "p"),
                     lambda: devices.guard_ring(cell, other, db.DBox(0, 0, 5, 5), "VSS")):
        with pytest.raises(kit.KitError, match="not nokit"):
            draw_one()
    assert cell.is_empty()


@pytest.mark.parametrize("kind, layer", [("p", "pSD.drawing"), ("n", "NWell.drawing")])
def test_tap_row(tech, kind, layer):
    layout, cell = fresh()
    box = db.DBox(0, 0, 5.0, 0.46)
    devices.tap_row(cell, tech, box, kind)
    contacts = region(cell, tech, "Cont.drawing")
    print(kind, contacts.count())
    assert contacts.count() == 14
    enclosure = round(tech.rule("Cnt_c") / layout.dbu)
    assert (contacts.sized(enclosure) - region(cell, tech, "Activ.drawing")).is_empty()
    assert (region(cell, tech, "Activ.drawing") - region(cell, tech, layer)).is_empty()


def test_narrow_tap_row_is_refused(tech):
    layout, cell = fresh()
    with pytest.raises(kit.KitError, match="holds no contact"):
        devices.tap_row(cell, tech, db.DBox(0, 0, 5.0, 0.295), "p")
    with pytest.raises(ValueError, match="p or n"):
        devices.tap_row(cell, tech, db.DBox(0, 0, 5.0, 0.46), "x")


# Common-centroid order

@pytest.mark.parametrize("a, b", [(2, 2), (2, 4), (1, 2), (2, 1), (4, 4), (3, 6), (6, 6), (1, 4)])
def test_order_is_a_palindrome_with_both_counts(a, b):
    order = centroid_order(a, b)
    print(a, b, order)
    assert order == order[::-1]
    assert order.count("A") == a and order.count("B") == b
    for group in "AB":
        places = [index for index, unit in enumerate(order) if unit == group]
        assert sum(places) / len(places) == pytest.approx((len(order) - 1) / 2)


def test_two_odd_counts_are_refused():
    with pytest.raises(ValueError, match="both odd"):
        centroid_order(1, 3)


@pytest.mark.parametrize("kind, parameters, message", [
    (MosMirror, {"fingers": 3}, "fingers must be even"),
    (MosMirror, {"fingers": 0}, "fingers must be a whole number of at least 2, not 0"),
    (MosMirror, {"w": 0.29}, "w must be at least 0.3 um"),
    (MosMirror, {"w": 2.005}, "w must lie on the 10 nm grid"),
    (MosMirror, {"l": 2.005}, "l must lie on the 10 nm grid"),
    (MosMirror, {"ratio": 0}, "ratio must be a whole number of at least 1"),
    (MosMirror, {"fingers": 2, "rows": 2}, "rows must divide the 1 and 1 units"),
    (MosMirror, {"fingers": 2}, "both odd"),
    (MosMirror, {"device": "npn"}, "device must be nmos or pmos"),
    (MosPair, {"body": "source"}, "PMOS pair only"),
    (MosPair, {"device": "pmos", "body": "well"}, "body must be rail or source"),
])
def test_bad_primitive_parameters_are_refused(kind, parameters, message):
    with pytest.raises(ValueError, match=message):
        kind("bad", **parameters)


def test_short_channel_is_refused_when_drawn(tech):
    layout, _ = fresh()
    with pytest.raises(ValueError, match="l must be at least 0.45 um"):
        MosMirror("short", "nmos", 1.0, 0.44).draw(layout, tech)


def test_case_file_names_file_and_parameter(tmp_path):
    path = tmp_path / "nmirror_bad.toml"
    path.write_text('cell = "nmirror_bad"\nprimitive = "mos_mirror"\n[parameters]\nfingers = 3\n')
    with pytest.raises(ValueError, match=f"^{path}: fingers must be even"):
        build.read_case(path)


# Drawn cells

def test_sizes_and_kinds():
    kinds = {(build.read_case(path)["primitive"], build.read_case(path)["parameters"]["device"]) for path in CASES}
    assert len(MIRRORS) >= 6 and len(PAIRS) >= 6
    assert kinds == {("mos_mirror", "nmos"), ("mos_mirror", "pmos"), ("mos_pair", "nmos"), ("mos_pair", "pmos")}
    ratios = {build.read_case(path)["parameters"].get("ratio", 1) for path in MIRRORS}
    assert {1, 2} <= ratios


def test_the_reference_sizes_are_drawn():
    areas = {}
    for path in CASES:
        primitive = build.check_parameters(build.read_case(path))
        areas[path.stem] = (primitive.device, primitive.w * primitive.fingers * primitive.l)
    print(areas)
    assert any(device == "pmos" and 240 <= area <= 260 for name, (device, area) in areas.items() if "pair" in name)
    assert any(device == "pmos" and area >= 60 for name, (device, area) in areas.items() if "mirror" in name)


@pytest.fixture(scope="module", params=CASES, ids=lambda path: path.stem)
def built(request, tech, tmp_path_factory):
    layout, cell, primitive = draw(request.param, tech)
    path = write(layout, tmp_path_factory.mktemp(request.param.stem), request.param.stem)
    return path, layout, cell, primitive


def test_centroids_traced_from_the_wiring(built, tech):
    path, _, _, primitive = built
    figures, problems = checks.check_mos_array(path, f"schematics/{primitive.name}.spice", tech)
    print(figures, problems)
    assert problems == []
    assert figures["offset"] <= tech.grid
    assert figures["fingers"] == {"DA": primitive.fingers, "DB": primitive.fingers * primitive.ratio}
    assert figures["dummies"] == 2 * primitive.rows


def test_ring_around_the_group(built, tech):
    path, _, _, primitive = built
    found, problems = checks.check_guard_rings(path, tech)
    print(found, problems)
    ring = "a p+ ring tied to VSS" if primitive.device == "nmos" else "an n-well ring tied to VDD"
    assert problems == [] and len(found) == 1 and ring in found[0]
    assert found[0].endswith(", its own n-well tied to S") == (getattr(primitive, "body", "rail") == "source")


def test_ports_are_labelled_on_metal(built, tech):
    _, layout, cell, primitive = built
    labels = {}
    for metal in ("Metal1", "Metal3"):
        for shape in cell.shapes(layout.layer(*tech.layer(metal + ".text"))).each():
            labels.setdefault(shape.text_string, set()).add(metal)
    print(labels)
    assert set(labels) == {*primitive.nets, primitive.rail}
    assert all(labels[net] == {"Metal3"} for net in primitive.nets if net != "S")
    assert "Metal1" in labels[primitive.rail]


# Rings cut open and groups outside

def n_ring_cut(tech, tmp_path, layer):
    layout, cell, primitive = draw(Path("tests/cases/pmirror_1to1_a64.toml"), tech)
    ring = primitive.ring
    x = ring.hole.center().x + 1
    cut = db.DBox(x, ring.outer.bottom - 0.1, x + tech.grid, ring.hole.bottom)
    shapes = cell.shapes(layout.layer(*tech.layer(layer)))
    kept = db.Region(shapes) - db.Region(cut.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)
    return checks.check_guard_rings(write(layout, tmp_path, "pmirror_1to1_a64"), tech)


@pytest.mark.parametrize("layer, message", [("Activ.drawing", "lies in no n-well ring that is closed on Activ"),
                                            ("Metal1.drawing", "its n-well ring is not closed on Metal1"),
                                            ("NWell.drawing", "lies in no n-well ring that is closed on Activ")],
                         ids=["activ", "metal1", "nwell"])
def test_n_ring_cut_by_one_grid_step_is_open(tech, tmp_path, layer, message):
    found, problems = n_ring_cut(tech, tmp_path, layer)
    print(found, problems)
    assert found == [] and len(problems) == 1 and message in problems[0]


def test_n_ring_without_its_well_is_no_ring(tech, tmp_path):
    layout, cell, primitive = draw(Path("tests/cases/pmirror_1to1_a64.toml"), tech)

    # Keep the NWell inside the ring's hole only
    shapes = cell.shapes(layout.layer(*tech.layer("NWell.drawing")))
    kept = db.Region(shapes) & db.Region(primitive.ring.hole.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)
    found, problems = checks.check_guard_rings(write(layout, tmp_path, "pmirror_1to1_a64"), tech)
    print(found, problems)
    assert found == [] and len(problems) == 1
    assert "pmos group (12 devices) lies in no n-well ring that is closed on Activ" in problems[0]


def test_ring_without_its_well_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/n_ring_without_well.patch")
    cut = "tests/test_mos_array.py::test_n_ring_cut_by_one_grid_step_is_open"
    bare = "tests/test_mos_array.py::test_n_ring_without_its_well_is_no_ring"
    failed = failed_tests(copy, cut, bare)
    assert sorted(failed) == [f"{cut}[nwell]", bare]


def test_pmos_outside_its_ring_is_found(tech, tmp_path):
    layout, cell, primitive = draw(Path("tests/cases/pmirror_1to2_a16.toml"), tech)
    devices.mos(cell, tech, "p", 1.0, 1.0, 1, origin=(primitive.ring.outer.right + 5, 0))
    _, problems = checks.check_guard_rings(write(layout, tmp_path, "pmirror_1to2_a16"), tech)
    print(problems)
    assert len(problems) == 1 and "pmos group (15 devices) lies in no n-well ring" in problems[0]


def test_source_body_pair_keeps_both_rings(tech, tmp_path):
    layout, cell, primitive = draw(Path("tests/cases/ppair_a64.toml"), tech)
    flat = checks.Flat(layout, cell, tech)
    loops = checks.ring_activ(flat, "n")
    print(len(loops))
    assert len(loops) == 2


def inner_ring(layout, cell, tech):
    """Outer and hole boxes of the smaller of the two n+ rings of a source-body pair, in um."""
    loops = sorted(checks.ring_activ(checks.Flat(layout, cell, tech), "n"), key=lambda polygon: polygon.area())
    assert len(loops) == 2
    hole = db.Polygon(list(loops[0].each_point_hole(0))).bbox()
    return loops[0].bbox().to_dtype(layout.dbu), hole.to_dtype(layout.dbu)


def erase_labels(layout, cell, tech, name):
    shapes = cell.shapes(layout.layer(*tech.layer("Metal1.text")))
    for shape in list(shapes.each()):
        if shape.text_string == name:
            shapes.erase(shape)


def erase_vias(layout, cell, tech, outer, hole):
    """Remove the Via1 shapes that sit on a ring between outer and hole."""
    shapes = cell.shapes(layout.layer(*tech.layer("Via1.drawing")))
    erased = 0
    for shape in list(shapes.each()):
        centre = shape.dbox.center()
        if outer.contains(centre) and not hole.contains(centre):
            shapes.erase(shape)
            erased += 1
    assert erased > 0


def cut_across(layout, cell, tech, layer, outer, hole):
    x = hole.center().x + 1
    shapes = cell.shapes(layout.layer(*tech.layer(layer)))
    kept = db.Region(shapes) - db.Region(db.DBox(x, outer.bottom, x + tech.grid, hole.bottom).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)


@pytest.mark.parametrize("change, message", [
    ("none", None),
    ("label", None),
    ("via", "the n+ ring in its own n-well reaches no port of S through metal, only the label S on itself"),
    ("via and label", "the n+ ring in its own n-well is tied to no labelled net"),
    ("second label", "the n+ ring in its own n-well is tied to DA, S, not one net"),
    ("metal1 cut", "the n+ ring in its own n-well is not closed on Metal1"),
    ("activ cut", "its own n-well holds no n+ ring around it"),
], ids=["none", "label", "via", "via_and_label", "second_label", "metal1_cut", "activ_cut"])
def test_own_well_of_a_source_body_pair(tech, tmp_path, change, message):
    layout, cell, _ = draw(Path("tests/cases/ppair_a64.toml"), tech)
    outer, hole = inner_ring(layout, cell, tech)

    # Edit the inner ring
    if change in ("label", "via and label"):
        erase_labels(layout, cell, tech, "S")
    if change in ("via", "via and label"):
        erase_vias(layout, cell, tech, outer, hole)
    if change == "second label":
        where = db.DTrans(db.DVector(hole.center().x, (hole.top + outer.top) / 2))
        cell.shapes(layout.layer(*tech.layer("Metal1.text"))).insert(db.DText("DA", where))
    if change.endswith(" cut"):
        cut_across(layout, cell, tech, change.split()[0].capitalize() + ".drawing", outer, hole)
    found, problems = checks.check_guard_rings(write(layout, tmp_path, "ppair_a64"), tech)
    print(change, found, problems)
    if message is None:
        assert problems == [] and found == ["pmos group of 10 in an n-well ring tied to VDD, its own n-well tied to S"]
    else:
        assert found == [] and len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("inner_wired, extra_net, extra_wired, passes", [
    (True, "S", False, True), (False, "S", True, True), (False, "DA", False, False)],
    ids=["inner_wired", "extra_wired", "neither"])
def test_any_wired_ring_in_the_own_well_passes(tech, tmp_path, inner_wired, extra_net, extra_wired, passes):
    layout, cell, primitive = draw(Path("tests/cases/ppair_a64.toml"), tech)
    outer, hole = inner_ring(layout, cell, tech)
    if not inner_wired:
        erase_vias(layout, cell, tech, outer, hole)

    # Second n+ ring in the same n-well, around the inner one
    extra = devices.guard_ring(cell, tech, outer.enlarged(0.3, 0.3), extra_net, kind="n")
    if extra_wired:
        trunk = primitive.port("S").box.center().x
        route.via_stack(cell, tech, trunk, (extra.hole.top + extra.outer.top) / 2, "Metal1", "Metal3")
    flat = checks.Flat(layout, cell, tech)
    well = flat("NWell.drawing").interacting(checks.mos_channels(flat))
    assert (db.Region(extra.outer.to_itype(layout.dbu)) - well).is_empty()

    found, problems = checks.check_guard_rings(write(layout, tmp_path, "ppair_a64"), tech)
    print(inner_wired, extra_net, extra_wired, found, problems)
    if passes:
        assert problems == [] and found[0].endswith(", its own n-well tied to S")
    else:
        # The innermost ring is the one reported
        assert found == [] and len(problems) == 1
        assert "reaches no port of S through metal, only the label S on itself" in problems[0]


# Rows of one device each

def rows_of_one_device(tech, tmp_path, patterns):
    primitive = build.check_parameters(build.read_case(Path("tests/cases/pmirror_1to1_a256.toml")))
    assert len(primitive.patterns) == len(patterns)
    primitive.patterns = patterns
    layout = db.Layout()
    layout.dbu = 0.001
    primitive.draw(layout, tech)
    return write(layout, tmp_path, primitive.name)


@pytest.mark.parametrize("patterns", [["BBBB", "AAAA"], ["AAAA", "BBBB"]], ids=["a_over_b", "b_over_a"])
def test_rows_of_one_device_are_apart(tech, tmp_path, patterns):
    path = rows_of_one_device(tech, tmp_path, patterns)
    schematic = "schematics/pmirror_1to1_a256.spice"

    # Same x centroid for both devices, so only the rows set them apart
    groups, _ = checks.schematic_mos(schematic)
    layout, fingers = checks.mos_fingers(path, groups, tech)
    centres = {}
    for drain in ("DA", "DB"):
        boxes = [finger["box"] for finger in fingers if finger["sides"] == sorted([drain, "S"])]
        assert len(boxes) == 8
        centres[drain] = db.DPoint(sum(box.center().x for box in boxes) / 8 * layout.dbu,
                                   sum(box.center().y for box in boxes) / 8 * layout.dbu)
    print(patterns, centres)
    assert centres["DA"].x == pytest.approx(centres["DB"].x)
    assert (centres["DA"].y > centres["DB"].y) == (patterns[1] == "AAAA")

    figures, problems = checks.check_mos_array(path, schematic, tech)
    print(figures, problems)
    assert figures["offset"] == pytest.approx(abs(centres["DA"].y - centres["DB"].y))
    assert len(problems) == 1 and "channel centroids of DA and DB are" in problems[0]


def test_centroids_apart_in_y_are_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/mos_centroid_x_only.patch")
    apart = "tests/test_mos_array.py::test_rows_of_one_device_are_apart"
    failed = failed_tests(copy, apart, "tests/test_mos_array.py::test_centroid_limit_is_one_grid_step")
    assert sorted(failed) == [f"{apart}[a_over_b]", f"{apart}[b_over_a]"]


# The check against other schematics and broken inputs

def schematic(tmp_path, name, lines):
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f".subckt {name} S DA DB G VSS", *lines, ".ends"]) + "\n")
    return path


def finger(name, drain, gate="G", w="2u", l="2u"):
    return f"X{name} {drain} {gate} S VSS sg13_hv_nmos w={w} l={l}"


@pytest.mark.parametrize("lines, message", [
    ([finger(f"A{n}", "DA") for n in range(4)] + [finger(f"B{n}", "DB") for n in range(5)]
     + [finger("D1", "S", "S"), finger("D2", "S", "S")], "DB has 4 fingers drawn and 5 in the schematic"),
    ([finger(f"A{n}", "DA", w="2.01u") for n in range(4)] + [finger(f"B{n}", "DB") for n in range(4)]
     + [finger("D1", "S", "S"), finger("D2", "S", "S")], "is 2.000 by 2.000 um, the schematic 2.010 by 2.000 um"),
    ([finger(f"A{n}", "DA") for n in range(4)] + [finger(f"B{n}", "DB") for n in range(4)],
     "2 dummy fingers are drawn and 0 in the schematic"),
])
def test_layout_against_another_schematic_fails(tech, tmp_path, lines, message):
    layout, _, _ = draw(Path("tests/cases/nmirror_1to1_a16.toml"), tech)
    path = write(layout, tmp_path, "nmirror_1to1_a16")
    _, problems = checks.check_mos_array(path, schematic(tmp_path, "nmirror_1to1_a16", lines), tech)
    print(problems)
    assert any(message in text for text in problems)


def test_missing_or_garbled_schematic_fails(tech, tmp_path):
    layout, _, _ = draw(Path("tests/cases/nmirror_1to1_a16.toml"), tech)
    path = write(layout, tmp_path, "nmirror_1to1_a16")
    with pytest.raises(checks.CheckError, match="cannot read the schematic"):
        checks.check_mos_array(path, tmp_path / "absent.spice", tech)
    garbled = schematic(tmp_path, "garbled", ["XA1 DA G S VSS sg13_hv_nmos w=2u"])
    with pytest.raises(checks.CheckError, match=f"{garbled}: cannot read the line"):
        checks.check_mos_array(path, garbled, tech)
    single = schematic(tmp_path, "single", [finger("A1", "DA")])
    with pytest.raises(checks.CheckError, match="holds 1 MOS groups, not two"):
        checks.check_mos_array(path, single, tech)


def test_missing_port_label_fails(tech, tmp_path):
    layout, cell, _ = draw(Path("tests/cases/npair_a16.toml"), tech)
    shapes = cell.shapes(layout.layer(*tech.layer("Metal3.text")))
    for shape in list(shapes.each()):
        if shape.text_string == "GB":
            shapes.erase(shape)
    path = write(layout, tmp_path, "npair_a16")
    with pytest.raises(checks.CheckError, match=f"{path}: no port GB labelled on metal"):
        checks.check_mos_array(path, "schematics/npair_a16.spice", tech)


def test_cli_fails_on_missing_and_garbled_layouts(tmp_path, capsys):
    missing = tmp_path / "npair_a16.gds"
    garbled = tmp_path / "npair_a64.gds"
    garbled.write_text("not a layout\n")
    assert checks.main(["mos-array", str(missing), str(garbled)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"FAIL {missing}: no such layout file" in output
    assert f"FAIL {garbled}: not a readable layout" in output
    assert "pass" not in output


# Planted faults in a copy

FAULTS = [
    ("tests/faults/pair_finger_gate_swapped.patch", "mos-array", "npair_a16",
     "has its drain on DA and its gate on GB, not GA"),
    ("tests/faults/mirror_units_swapped.patch", "mos-array", "nmirror_1to1_a16", "channel centroids of DA and DB are"),
    ("tests/faults/nwell_ring_open.patch", "guard-rings", "pmirror_1to1_a64",
     "lies in no n-well ring that is closed on Activ"),
    ("tests/faults/pair_well_tie_open.patch", "guard-rings", "ppair_a64",
     "its own n-well reaches no port of S through metal, only the label S on itself"),
    ("tests/faults/pair_well_tie_open.patch", "guard-rings", "ppair_a252",
     "its own n-well reaches no port of S through metal, only the label S on itself"),
]


def build_and_check(copy, check, cell):
    built = run_in(copy, "-m", "avegap.build", f"tests/cases/{cell}.toml", "--out", "build/gds")
    assert built.returncode == 0, "the copy does not build"
    return run_in(copy, "-m", "avegap.checks", check, f"build/gds/{cell}.gds")


def test_copy_without_a_patch_passes(tmp_path):
    copy = patched_copy(tmp_path)
    for _, check, cell, _ in FAULTS:
        result = build_and_check(copy, check, cell)
        assert result.returncode == 0 and result.stdout.startswith("pass ")


@pytest.mark.parametrize("patch, check, cell, message", FAULTS, ids=lambda value: str(value).split("/")[-1])
def test_planted_fault_is_caught(tmp_path, patch, check, cell, message):
    copy = patched_copy(tmp_path, patch)
    result = build_and_check(copy, check, cell)
    assert result.returncode == 1
    assert message in result.stdout


def test_build_names_the_file_of_a_short_channel(tmp_path, capsys):
    path = tmp_path / "nmirror_short.toml"
    path.write_text('cell = "nmirror_short"\nprimitive = "mos_mirror"\n[parameters]\nl = 0.44\n')
    assert build.main([str(path), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.strip() == f"error: {path}: l must be at least 0.45 um, not 0.44"
    assert not (tmp_path / "nmirror_short.gds").exists()


@pytest.mark.parametrize("steps, passes", [(1, True), (-1, True), (2, False), (-2, False)])
def test_centroid_limit_is_one_grid_step(tech, tmp_path, steps, passes):
    layout, cell, _ = draw(Path("tests/cases/npair_a16.toml"), tech)
    path = write(layout, tmp_path, "npair_a16")
    groups, _ = checks.schematic_mos("schematics/npair_a16.spice")
    _, fingers = checks.mos_fingers(path, groups, tech)
    channels = db.Region([finger["box"] for finger in fingers if finger["sides"] == ["DA", "S"]])
    assert channels.count() == 4

    # Move the poly of every A finger sideways by whole grid steps
    shapes = cell.shapes(layout.layer(*tech.layer("GatPoly.drawing")))
    shift = db.Trans(round(steps * tech.grid / layout.dbu), 0)
    for shape in list(shapes.each()):
        if not channels.interacting(db.Region(shape.polygon)).is_empty():
            shape.transform(shift)
    figures, problems = checks.check_mos_array(write(layout, tmp_path, "npair_a16"), "schematics/npair_a16.spice", tech)
    print(steps, figures, problems)
    if passes:
        assert problems == [] and figures["offset"] == pytest.approx(tech.grid)
    else:
        assert len(problems) == 1 and "10.0 nm apart" in problems[0]
