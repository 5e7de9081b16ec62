# Resistor-array and guard-ring checks on built resistor arrays

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, checks, devices
from tests.patching import patched_copy, run_in

CASES = sorted(path for path in Path("tests/cases").glob("*.toml")
               if 'primitive = "resistor_array"' in path.read_text())
N8 = Path("tests/cases/rarray_1to1_n8.toml")

# Layers of one segment that move with it
SEGMENT_LAYERS = ("GatPoly.drawing", "PolyRes.drawing", "SalBlock.drawing", "pSD.drawing", "nSD.drawing",
                  "EXTBlock.drawing", "Cont.drawing", "Metal1.drawing")


def draw(case, tech):
    return build.make(build.read_case(case), tech)


def write(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def check(path, tech, schematic=None, case=None):
    name = Path(path).stem
    figures, problems = checks.check_resistor_array(path, schematic or f"schematics/{name}.spice",
                                                    case or f"tests/cases/{name}.toml", tech)
    print(figures, problems)
    return figures, problems


def shift_segment(layout, cell, tech, unit, dx, dy=0.0):
    """Move every shape of one drawn segment inside its implant outline by dx, dy in um; the jogs stay."""
    segment = unit.segment
    outline = devices.resistor_outline(tech, segment.model, segment.w, segment.l)
    # Widen by one database unit, since the outline's float sums fall just short of the drawn edges
    reach = outline.moved(db.DVector(segment.body.left, segment.body.bottom)).enlarged(layout.dbu, layout.dbu)
    moved = 0
    for layer in SEGMENT_LAYERS:
        for shape in list(cell.shapes(layout.layer(*tech.layer(layer))).each()):
            if shape.dbbox().inside(reach):
                shape.transform(db.DTrans(db.DVector(dx, dy)))
                moved += 1
    return moved


def units_of(array, name):
    return [unit for unit in array.order if unit.string is not None and unit.string.name == name]


def edited_schematic(tmp_path, changes, source=Path("schematics/rarray_1to1_n8.spice")):
    """A copy of a schematic with whole lines replaced, dropped (None) or added (key None)."""
    lines = []
    for line in source.read_text().splitlines():
        if line in changes:
            if changes[line] is not None:
                lines.append(changes[line])
        elif line == ".ends" and None in changes:
            lines += [changes[None], line]
        else:
            lines.append(line)
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


# Built arrays

@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_built_arrays_pass(case, tech, tmp_path):
    layout, _, array = draw(case, tech)
    figures, problems = check(write(layout, tmp_path, case.stem), tech)
    assert problems == []
    assert figures["units"] == {string.name: string.units for string in array.strings}
    assert figures["dummies"] == sum(1 for unit in array.order if unit.string is None)
    assert figures["offset"] <= tech.grid + 1e-9


@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_built_rings_pass(case, tech, tmp_path):
    layout, _, array = draw(case, tech)
    found, problems = checks.check_guard_rings(write(layout, tmp_path, case.stem), tech)
    print(found, problems)
    wanted = []
    for model in ("rppd", "rhigh"):
        count = sum(1 for unit in array.order if unit.model == model)
        if count:
            wanted.append(f"{model} group of {count} in a p+ ring tied to VSS")
    assert problems == [] and found == wanted


def test_cli_passes_built_arrays(tech, tmp_path, capsys):
    paths = []
    for case in CASES:
        layout, _, _ = draw(case, tech)
        paths.append(str(write(layout, tmp_path, case.stem)))
    assert checks.main(["resistor-array", *paths]) == 0
    assert checks.main(["guard-rings", *paths]) == 0
    output = capsys.readouterr().out
    print(output)
    assert output.count("pass ") == 2 * len(CASES)


# Guard rings

def ring_cut(array, tech):
    x = array.ring.hole.center().x + 1
    return db.DBox(x, array.ring.outer.bottom - 0.1, x + tech.grid, array.ring.hole.bottom)


@pytest.mark.parametrize("layer, message", [("Activ.drawing", "lies in no p+ ring that is closed on Activ"),
                                            ("Metal1.drawing", "p+ ring is not closed on Metal1")])
def test_ring_cut_of_one_grid_step_fails(tech, tmp_path, layer, message):
    layout, cell, array = draw(N8, tech)
    shapes = cell.shapes(layout.layer(*tech.layer(layer)))
    region = db.Region(shapes) - db.Region(ring_cut(array, tech).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region)
    _, problems = checks.check_guard_rings(write(layout, tmp_path, N8.stem), tech)
    print(problems)
    assert len(problems) == 1 and "the rppd group (10 devices)" in problems[0] and message in problems[0]


def test_segment_outside_the_ring_fails(tech, tmp_path):
    layout, cell, array = draw(N8, tech)
    assert shift_segment(layout, cell, tech, array.order[0], -(array.ring.outer.width() + 5)) > 0
    _, problems = checks.check_guard_rings(write(layout, tmp_path, N8.stem), tech)
    print(problems)
    assert len(problems) == 1 and "the rppd group (10 devices) lies in no p+ ring" in problems[0]


# Planted unit swap

def build_and_check(copy, cell, check_name):
    built = run_in(copy, "-m", "avegap.build", f"tests/cases/{cell}.toml", "--out", "build/gds")
    assert built.returncode == 0, f"the copy does not build {cell}"
    return run_in(copy, "-m", "avegap.checks", check_name, f"build/gds/{cell}.gds")


def test_copy_without_a_patch_passes(tmp_path):
    copy = patched_copy(tmp_path)
    for check_name in ("resistor-array", "guard-rings"):
        result = build_and_check(copy, "rarray_1to1_n8", check_name)
        assert result.returncode == 0 and result.stdout.startswith("pass ")


def test_unit_swap_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/resistor_unit_swapped.patch")
    result = build_and_check(copy, "rarray_1to1_n8", "resistor-array")
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["FAIL build/gds/rarray_1to1_n8.gds: the body centroids of A and B are "
                                          "590.00 nm apart"]


# Common centroid

@pytest.mark.parametrize("string, steps, passes", [("A", 4, True), ("A", 5, False), ("B", -4, True),
                                                   ("B", -5, False)])
def test_centroid_limit_is_one_grid_step(tech, tmp_path, string, steps, passes):
    # One unit of four moves its string's centroid by a quarter of its own shift
    layout, cell, array = draw(N8, tech)
    shift_segment(layout, cell, tech, units_of(array, string)[0], steps * tech.grid)
    figures, problems = check(write(layout, tmp_path, N8.stem), tech)
    if passes:
        assert problems == [] and figures["offset"] == pytest.approx(tech.grid)
    else:
        assert len(problems) == 1 and "the body centroids of A and B are 6.25 nm apart" in problems[0]


def three_strings(tmp_path, tech):
    """A built array of three interleaved strings A, B and C, its schematic and case in tmp_path."""
    case = tmp_path / "rarray_three.toml"
    strings = ", ".join(f'{{name = "{name}", units = 4, length = 10.0, ends = ["{name}1", "{name}2"]}}'
                        for name in "ABC")
    case.write_text(f'cell = "rarray_three"\nprimitive = "resistor_array"\n\n[parameters]\nwidth = 1.0\n'
                    f"strings = [{strings}]\n")
    netlist = subprocess.run([sys.executable, "schematics/resistor_array.py", str(case)], capture_output=True,
                             text=True, check=True).stdout
    schematic = tmp_path / "rarray_three.spice"
    schematic.write_text(netlist)
    layout, cell, array = draw(case, tech)
    return layout, cell, array, schematic, case


@pytest.mark.parametrize("steps, message", [
    ((4, 4), None),
    ((4, 5), "the body centroids of B and C are 6.25 nm apart"),
    ((5, 4), "the body centroids of A and B are 6.25 nm apart"),
    ((-5, 4), "the body centroids of A and C are 11.25 nm apart"),
])
def test_worst_pair_of_three_groups(tech, tmp_path, steps, message):
    layout, cell, array, schematic, case = three_strings(tmp_path, tech)
    for string, step in zip("AC", steps):
        shift_segment(layout, cell, tech, units_of(array, string)[0], step * tech.grid)
    figures, problems = check(write(layout, tmp_path, "rarray_three"), tech, schematic, case)
    if message is None:
        assert problems == [] and figures["offset"] == pytest.approx(tech.grid)
    else:
        assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_spread_is_the_largest_distance(order):
    places = {"A": db.DPoint(0, 0), "B": db.DPoint(0.004, 0.003), "C": db.DPoint(-0.002, 0)}
    distance, first, second = checks.centroid_spread({name: places[name] for name in order})
    assert distance == pytest.approx(0.0067082, abs=1e-6) and {first, second} == {"B", "C"}


def test_parallel_segments_are_two_ways():
    # Two segments between P and M, and a third from M to Q through an unlabelled joint of two heads
    segments = [{"where": f"segment {index}", "nets": nets} for index, nets in
                enumerate([{"bottom": 0, "top": 1}, {"bottom": 0, "top": 1}, {"bottom": 1, "top": 2},
                           {"bottom": 2, "top": 3}])]
    nets = [{"labels": {"P"}, "heads": [(0, "bottom"), (1, "bottom")]},
            {"labels": {"M"}, "heads": [(0, "top"), (1, "top"), (2, "bottom")]},
            {"labels": set(), "heads": [(2, "top"), (3, "bottom")]},
            {"labels": {"Q"}, "heads": [(3, "top")]}]
    starts, arrived, stopped = checks.trace_string(segments, nets, "P", "M")
    assert len(starts) == 2 and arrived == [[0], [1]] and stopped == []
    starts, arrived, stopped = checks.trace_string(segments, nets, "M", "Q")
    assert arrived == [[2, 3]] and stopped == ["segment 0 leads to P", "segment 1 leads to P"]
    starts, arrived, stopped = checks.trace_string(segments, nets, "P", "Q")
    assert arrived == [] and stopped == ["segment 0 leads to M", "segment 1 leads to M"]


def test_single_group_has_no_spread():
    assert checks.centroid_spread({"A": db.DPoint(1, 2)}) == (0.0, None, None)


# Layout against its schematic

N8_LINES = {
    "A4": "XRA_4 A_3 A2 VSS rppd w=1u l=10u",
    "A2": "XRA_2 A_1 A_2 VSS rppd w=1u l=10u",
}


@pytest.mark.parametrize("changes, messages", [
    ({N8_LINES["A4"]: "XRA_4 A_3 A_4 VSS rppd w=1u l=10u", None: "XRA_5 A_4 A2 VSS rppd w=1u l=10u"},
     ["string A has 4 units drawn and 5 in the schematic"]),
    ({N8_LINES["A2"]: "XRA_2 A_1 A_2 VSS rppd w=1u l=10.005u"},
     ["drawn as rppd of 1.000 by 10.000 um, not rppd of 1.000 by 10.005 um"]),
    ({N8_LINES["A2"]: "XRA_2 A_1 A_2 VSS rhigh w=1u l=10u"},
     ["drawn as rppd of 1.000 by 10.000 um, not rhigh of 1.000 by 10.000 um"]),
    ({None: "XRD3 VSS VSS VSS rppd w=1u l=10u"}, ["2 dummies are drawn and 3 in the schematic"]),
    ({N8_LINES["A4"]: "XRA_4 A_3 B2 VSS rppd w=1u l=10u"}, ["string A does not reach B2 from A1", "leads to A2"]),
])
def test_layout_against_another_schematic_fails(tech, tmp_path, changes, messages):
    layout, _, _ = draw(N8, tech)
    figures, problems = check(write(layout, tmp_path, N8.stem), tech, edited_schematic(tmp_path, changes))
    for message in messages:
        assert any(message in text for text in problems)


def test_two_strings_on_one_path_fail(tech, tmp_path):
    # B given the ends of A follows A's segments, and leaves its own unreached
    changes = {"XRB_1 B1 B_1 VSS rppd w=1u l=10u": "XRB_1 A1 B_1 VSS rppd w=1u l=10u",
               "XRB_4 B_3 B2 VSS rppd w=1u l=10u": "XRB_4 B_3 A2 VSS rppd w=1u l=10u"}
    layout, _, _ = draw(N8, tech)
    _, problems = check(write(layout, tmp_path, N8.stem), tech, edited_schematic(tmp_path, changes))
    assert sum("is reached by A and B" in text for text in problems) == 4
    assert sum("is reached by no string" in text for text in problems) == 4


def test_head_without_contacts_fails(tech, tmp_path):
    layout, cell, array = draw(N8, tech)
    segment = units_of(array, "A")[1].segment
    head = db.DBox(segment.body.left, segment.body.top, segment.body.right, segment.poly.top)
    shapes = cell.shapes(layout.layer(*tech.layer("Cont.drawing")))
    for shape in list(shapes.each()):
        if shape.dbbox().inside(head):
            shapes.erase(shape)
    _, problems = check(write(layout, tmp_path, N8.stem), tech)
    assert any("has no contact in its top head" in text for text in problems)
    assert any("string A does not reach A2 from A1" in text for text in problems)


def test_missing_port_label_fails(tech, tmp_path):
    layout, cell, _ = draw(N8, tech)
    shapes = cell.shapes(layout.layer(*tech.layer("Metal3.text")))
    erased = [shape for shape in shapes.each() if shape.text_string == "A2"]
    assert erased
    for shape in erased:
        shapes.erase(shape)
    path = write(layout, tmp_path, N8.stem)
    with pytest.raises(checks.CheckError, match=f"{path}: no port A2 labelled on metal"):
        check(path, tech)


@pytest.mark.parametrize("line", ["XRA_2 A_1 A_2 VSS rppd w=1u", "XRA_2 A_1 A_2 VSS rppd w=1x l=10u",
                                  "XRQ A_1 A_2 VSS rppd w=1u l=10u", "RA_2 A_1 A_2 VSS rppd w=1u l=10u"])
def test_garbled_schematic_line_fails(tech, tmp_path, line):
    layout, _, _ = draw(N8, tech)
    schematic = edited_schematic(tmp_path, {N8_LINES["A2"]: line})
    with pytest.raises(checks.CheckError, match=f"{schematic}: (cannot read the line|'1x' is not a number)"):
        check(write(layout, tmp_path, N8.stem), tech, schematic)


@pytest.mark.parametrize("changes, message", [
    ({N8_LINES["A2"]: None}, "the segments of string A are not numbered 1 to 3"),
    ({N8_LINES["A2"]: "XRA_2 A_1 A_9 VSS rppd w=1u l=10u"}, "XRA_3 does not start on A_9, where XRA_2 ends"),
])
def test_broken_schematic_string_fails(tech, tmp_path, changes, message):
    layout, _, _ = draw(N8, tech)
    with pytest.raises(checks.CheckError, match=message):
        check(write(layout, tmp_path, N8.stem), tech, edited_schematic(tmp_path, changes))


def test_groups_of_other_strings_fail(tech, tmp_path):
    layout, _, _ = draw(N8, tech)
    case = tmp_path / "rarray_1to1_n8.toml"
    case.write_text(N8.read_text() + 'groups = [["A", "C"]]\n')
    with pytest.raises(checks.CheckError, match=f"{case}: the groups name A, C, the schematic A, B"):
        check(write(layout, tmp_path, N8.stem), tech, case=case)


def test_missing_files_fail(tech, tmp_path, capsys):
    layout, _, _ = draw(N8, tech)
    path = write(layout, tmp_path, N8.stem)
    with pytest.raises(checks.CheckError, match="absent.spice: cannot read the schematic"):
        check(path, tech, schematic=tmp_path / "absent.spice")
    with pytest.raises(checks.CheckError, match="absent.toml: cannot read the case"):
        check(path, tech, case=tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[parameters\n")
    with pytest.raises(checks.CheckError, match=f"{garbled}: not a readable case"):
        check(path, tech, case=garbled)

    # A missing layout through the command line
    missing = tmp_path / "rarray_1to1_n32.gds"
    assert checks.main(["resistor-array", str(missing), str(path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"FAIL {missing}: no such layout file" in output
    assert f"pass {path}" in output
