# Guard-ring and npn-array checks on built layouts

from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, checks, devices
from tests.patching import failed_tests, patched_copy

CASES = sorted(Path("tests/cases").glob("npn_array_*.toml"))
NX1 = Path("tests/cases/npn_array_nx1.toml")

# Q1 units by the grid's side, as (column, row) from the lower left
Q1_PLACES = {3: [(1, 1)], 6: [(1, 1), (4, 1), (1, 4), (4, 4)]}


def grid_of(case):
    return build.read_case(case).get("parameters", {}).get("grid", 3)


def draw(case=NX1, tech=None):
    layout, cell, array = build.make(build.read_case(case), tech)
    return layout, cell, array


def write(layout, tmp_path, name="npn_array_nx1"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def edit(layout, cell, tech, layer, change):
    """Replace the top cell's shapes on one layer by change(region)."""
    shapes = cell.shapes(layout.layer(*tech.layer(layer)))
    region = change(db.Region(shapes))
    shapes.clear()
    shapes.insert(region)


def cut(layout, cell, tech, layer, box):
    edit(layout, cell, tech, layer, lambda region: region - db.Region(box.to_itype(layout.dbu)))


def relabel(layout, cell, tech, old, new):
    shapes = cell.shapes(layout.layer(*tech.layer("Metal1.text")))
    for shape in list(shapes.each()):
        if shape.text_string == old:
            if new is None:
                shapes.erase(shape)
            else:
                shape.text_string = new


def rings(path, tech):
    found, problems = checks.check_guard_rings(path, tech)
    print(found, problems)
    return found, problems


# Guard rings

@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_built_rings_pass(case, tech, tmp_path):
    layout, _, _ = draw(case, tech)
    found, problems = rings(write(layout, tmp_path, case.stem), tech)
    assert problems == [] and found == [f"npn group of {grid_of(case) ** 2} in a p+ ring tied to VSS"]


@pytest.mark.parametrize("layer, message", [("Activ.drawing", "closed on Activ"),
                                            ("Metal1.drawing", "not closed on Metal1")])
def test_cut_of_one_grid_step_fails(tech, tmp_path, layer, message):
    layout, cell, array = draw(tech=tech)
    outer = array.ring.outer
    x = array.ring.hole.center().x + 1
    cut(layout, cell, tech, layer, db.DBox(x, outer.bottom - 0.1, x + tech.grid, array.ring.hole.bottom))
    _, problems = rings(write(layout, tmp_path), tech)
    assert len(problems) == 1 and message in problems[0]


def bottom_contacts(layout, cell, tech, array):
    """The ring's contacts along its bottom side, left to right, in um."""
    side = db.DBox(array.ring.outer.left, array.ring.outer.bottom, array.ring.outer.right, array.ring.hole.bottom)
    shapes = cell.shapes(layout.layer(*tech.layer("Cont.drawing")))
    found = [shape.dbox for shape in shapes.each() if side.contains(shape.dbox.center())]
    return sorted(found, key=lambda box: box.left)


@pytest.mark.parametrize("trim, passes", [(0.0, True), (1, False)])
def test_contact_gap_limit(tech, tmp_path, trim, passes):
    layout, cell, array = draw(tech=tech)
    row = bottom_contacts(layout, cell, tech, array)
    middle = len(row) // 2

    # Drop one contact, then shorten its right neighbour by the trim in grid steps
    removed, neighbour = row[middle], row[middle + 1]
    cut(layout, cell, tech, "Cont.drawing", removed)
    if trim:
        cut(layout, cell, tech, "Cont.drawing",
            db.DBox(neighbour.left, neighbour.bottom, neighbour.left + trim * tech.grid, neighbour.top))
    gap = (neighbour.left + trim * tech.grid) - row[middle - 1].right
    print(f"gap of {gap:.3f} um between ring contacts")
    _, problems = rings(write(layout, tmp_path), tech)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and "gap wider than 0.56 um" in problems[0]


@pytest.mark.parametrize("label, message", [("VDD", "tied to VDD, not VSS"), (None, "tied to no labelled net")])
def test_ring_on_the_wrong_net_fails(tech, tmp_path, label, message):
    layout, cell, _ = draw(tech=tech)
    relabel(layout, cell, tech, "VSS", label)
    _, problems = rings(write(layout, tmp_path), tech)
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("case, second, message", [("npn_array_nx1", "E1", "p+ ring is tied to E1, VSS, not VSS"),
                                                   ("pmirror_1to1_a64", "S", "n-well ring is tied to S, VDD, not VDD")],
                         ids=["npn", "pmos"])
def test_ring_shorted_to_a_second_net_fails(tech, tmp_path, case, second, message):
    layout, cell, primitive = draw(Path(f"tests/cases/{case}.toml"), tech)

    # Label another net on the middle of the ring's top side, beside the ring's own label
    ring = primitive.ring
    where = db.DTrans(db.DVector(ring.hole.center().x, (ring.hole.top + ring.outer.top) / 2))
    cell.shapes(layout.layer(*tech.layer("Metal1.text"))).insert(db.DText(second, where))
    _, problems = rings(write(layout, tmp_path, case), tech)
    assert len(problems) == 1 and message in problems[0]


def test_ring_with_a_second_label_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/ring_second_label_accepted.patch")
    shorted = "tests/test_checks.py::test_ring_shorted_to_a_second_net_fails"
    failed = failed_tests(copy, shorted, "tests/test_checks.py::test_ring_on_the_wrong_net_fails")
    assert sorted(failed) == [f"{shorted}[npn]", f"{shorted}[pmos]"]


def test_group_outside_the_ring_fails(tech, tmp_path):
    layout, cell, array = draw(tech=tech)
    corner = array.instances[0][0]
    corner.transform(db.DTrans(db.DVector(array.ring.outer.width() + 5, 0)))
    _, problems = rings(write(layout, tmp_path), tech)
    assert len(problems) == 1 and "lies in no p+ ring that is closed on Activ" in problems[0]


def add_outer_ring(layout, cell, tech, array):
    hole = array.ring.outer.enlarged(0.5, 0.5)
    return devices.guard_ring(cell, tech, hole, "VSS", kind="p")


def metal_cut_at(ring, tech):
    x = ring.hole.center().x + 1
    return db.DBox(x, ring.outer.bottom, x + tech.grid, ring.hole.bottom)


@pytest.mark.parametrize("open_ring, passes", [("inner", True), ("outer", True), ("both", False)])
def test_any_whole_ring_of_two_passes(tech, tmp_path, open_ring, passes):
    layout, cell, array = draw(tech=tech)
    outer = add_outer_ring(layout, cell, tech, array)
    if open_ring in ("inner", "both"):
        cut(layout, cell, tech, "Metal1.drawing", metal_cut_at(array.ring, tech))
    if open_ring in ("outer", "both"):
        cut(layout, cell, tech, "Metal1.drawing", metal_cut_at(outer, tech))
    found, problems = rings(write(layout, tmp_path), tech)
    if passes:
        assert problems == [] and len(found) == 1
    else:
        assert len(problems) == 1 and "not closed on Metal1" in problems[0]


def test_layout_without_devices_fails(tech, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_only")
    devices.guard_ring(cell, tech, db.DBox(0, 0, 5, 5), "VSS", kind="p")
    path = write(layout, tmp_path, "ring_only")
    with pytest.raises(checks.CheckError, match=f"{path}: no matched device group"):
        checks.check_guard_rings(path, tech)


@pytest.mark.parametrize("check", ["guard-rings", "npn-array"])
def test_missing_and_garbled_layouts_fail(tmp_path, capsys, check):
    missing = tmp_path / "npn_array_nx9.gds"
    garbled = tmp_path / "npn_array_nx8.gds"
    garbled.write_text("not a layout\n")
    assert checks.main([check, str(missing), str(garbled), "--schematics", "schematics"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"FAIL {missing}: no such layout file" in output
    assert f"FAIL {garbled}: not a readable layout" in output
    assert "pass" not in output


def test_cli_passes_built_layouts(tech, tmp_path, capsys):
    paths = []
    for case in CASES:
        layout, _, _ = draw(case, tech)
        paths.append(str(write(layout, tmp_path, case.stem)))
    assert checks.main(["guard-rings", *paths]) == 0
    assert checks.main(["npn-array", *paths]) == 0
    output = capsys.readouterr().out
    print(output)
    assert output.count("pass ") == 2 * len(CASES)


# npn arrays

@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_groups_traced_from_the_wiring(case, tech, tmp_path):
    layout, _, array = draw(case, tech)
    path = write(layout, tmp_path, case.stem)
    _, groups = checks.npn_groups(path, tech)
    names = [group for group, _, _ in groups]
    places = Q1_PLACES[grid_of(case)]
    assert names.count("1") == len(places) and names.count("2") == grid_of(case) ** 2 - len(places)

    # The traced Q1 units sit where the grid wants them
    traced = sorted((polygon.bbox().center().x, polygon.bbox().center().y) for group, polygon, _ in groups if group == "1")
    where = dict(zip(array.units, (instance for instance, _ in array.instances)))
    wanted = sorted((where[place].bbox().center().x, where[place].bbox().center().y) for place in places)
    print(f"Q1 traced at {traced}, wanted at {wanted}")
    assert len(traced) == len(wanted)
    for (x, y), (wanted_x, wanted_y) in zip(traced, wanted):
        assert abs(x - wanted_x) <= 1 and abs(y - wanted_y) <= 1


@pytest.mark.parametrize("step, passes", [((1, 0), True), ((1, 1), False), ((2, 0), False), ((0, -2), False)])
def test_centroid_limit_is_one_grid_step(tech, tmp_path, step, passes):
    layout, _, array = draw(tech=tech)
    centre = next(instance for instance, group in array.instances if group == "1")
    centre.transform(db.DTrans(step[0] * tech.grid, step[1] * tech.grid))
    figures, problems = checks.check_npn_array(write(layout, tmp_path), "schematics/npn_array_nx1.spice", tech)
    print(figures, problems)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and "nm apart" in problems[0]


@pytest.mark.parametrize("group, steps, passes", [("1", (4, 0), True), ("1", (4, 1), False), ("1", (0, -5), False),
                                                  ("2", (0, 32), True), ("2", (0, 33), False), ("2", (0, -33), False)])
def test_centroid_limit_of_the_6x6(tech, tmp_path, group, steps, passes):
    # Move a unit up or down, which keeps its wiring joined. One unit of four moves the Q1 centroid by
    # a quarter of its own step, one of 32 the Q2 centroid by 1/32.
    layout, _, array = draw(Path("tests/cases/npn_array_6x6.toml"), tech)
    moved = next(instance for instance, name in array.instances if name == group)
    moved.transform(db.DTrans(steps[0] * tech.grid, steps[1] * tech.grid))
    path = write(layout, tmp_path, "npn_array_6x6")
    figures, problems = checks.check_npn_array(path, "schematics/npn_array_6x6.spice", tech)
    print(figures, problems)
    if passes:
        assert problems == [] and figures["offset"] == pytest.approx(tech.grid)
    else:
        assert len(problems) == 1 and "nm apart" in problems[0]


def test_longer_emitter_window_fails(tech, tmp_path):
    layout, cell, array = draw(tech=tech)

    # Lengthen the centre unit's window by one grid step from the top cell
    centre = next(instance for instance, group in array.instances if group == "1")
    index = layout.layer(*tech.layer("EmWind.drawing"))
    window = db.Region(centre.cell.begin_shapes_rec(index)).transformed(centre.cplx_trans).bbox().to_dtype(layout.dbu)
    cell.shapes(index).insert(db.DBox(window.left, window.top, window.right, window.top + tech.grid))
    _, problems = checks.check_npn_array(write(layout, tmp_path), "schematics/npn_array_nx1.spice", tech)
    print(problems)
    assert len(problems) == 1 and "0.070 by 0.905 um, not 0.070 by 0.900 um" in problems[0]


def schematic(tmp_path, lines):
    path = tmp_path / "npn_array_nx1.spice"
    path.write_text("\n".join([".subckt npn_array_nx1 C1 B1 E1 C2 B2 E2 VSS", *lines, ".ends"]) + "\n")
    return path


@pytest.mark.parametrize("lines, message", [
    (["XQ1 C1 B1 E1 VSS npn13G2 Nx=2"] + [f"XQ2_{n} C2 B2 E2 VSS npn13G2 Nx=2" for n in range(8)],
     "has 1 emitter windows, the schematic 2"),
    (["XQ1 C1 B1 E1 VSS npn13G2 Nx=1", "XQ1b C1 B1 E1 VSS npn13G2 Nx=1"]
     + [f"XQ2_{n} C2 B2 E2 VSS npn13G2 Nx=1" for n in range(7)],
     "group 1 has 1 units drawn and 2 in the schematic"),
])
def test_layout_against_another_schematic_fails(tech, tmp_path, lines, message):
    layout, _, _ = draw(tech=tech)
    _, problems = checks.check_npn_array(write(layout, tmp_path), schematic(tmp_path, lines), tech)
    print(problems)
    assert any(message in text for text in problems)


def test_missing_or_garbled_schematic_fails(tech, tmp_path):
    layout, _, _ = draw(tech=tech)
    path = write(layout, tmp_path)
    with pytest.raises(checks.CheckError, match="cannot read the schematic"):
        checks.check_npn_array(path, tmp_path / "absent.spice", tech)
    garbled = schematic(tmp_path, ["XQ1 C1 B1 VSS npn13G2 Nx=1"])
    with pytest.raises(checks.CheckError, match=f"{garbled}: cannot read the line"):
        checks.check_npn_array(path, garbled, tech)


def test_missing_port_label_fails(tech, tmp_path):
    layout, cell, _ = draw(tech=tech)
    shapes = cell.shapes(layout.layer(*tech.layer("Metal4.text")))
    for shape in list(shapes.each()):
        if shape.text_string == "B1":
            shapes.erase(shape)
    path = write(layout, tmp_path)
    with pytest.raises(checks.CheckError, match=f"{path}: no port B1 labelled on metal"):
        checks.npn_groups(path, tech)


def test_garbled_kit_symbol_fails(tech, tmp_path):
    fake = type("Fake", (), {"root": tmp_path})()
    symbol = tmp_path / checks.NPN_SYMBOL
    symbol.parent.mkdir(parents=True)
    with pytest.raises(checks.CheckError, match="cannot read the npn13G2 symbol"):
        checks.kit_emitter(fake)
    symbol.write_text('lvs_format="Q@name @pinlist @model m=@Nx"\n')
    with pytest.raises(checks.CheckError, match=f"{symbol}: no le and we"):
        checks.kit_emitter(fake)
    symbol.write_text('lvs_format="Q@name @pinlist @model le=9x00e-9 we=70.0n m=@Nx"\n')
    with pytest.raises(checks.CheckError, match="is not a number"):
        checks.kit_emitter(fake)


def test_kit_emitter_is_the_symbol_window(tech):
    assert checks.kit_emitter(tech) == pytest.approx((0.07, 0.9))
