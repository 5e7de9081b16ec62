# Emitter wiring resistance of the npn arrays

import sys
from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, checks

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import npn_emitter_paths as paths  # noqa: E402

NX1 = Path("tests/cases/npn_array_nx1.toml")


@pytest.fixture(scope="module")
def values(tech):
    return paths.typical_values(tech.root / paths.EXTRACT_TECH)


def built(tech, case=NX1):
    layout, cell, array = build.make(build.read_case(case), tech)
    return layout, cell, array


def write(layout, tmp_path, name="npn_array_nx1"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_kit_values_are_the_typical_ones(values):
    print(values)
    assert values == pytest.approx({"Metal3": 0.088, "Metal4": 0.088, "Via2": 9.0, "Via3": 9.0})


def test_nx1_against_a_hand_calculation(tech, tmp_path, values):
    layout, _, _ = built(tech)
    resistances = paths.emitter_paths(write(layout, tmp_path), tech, values)
    print(resistances)

    # Q1: three Via2 cuts, 0.5 um of track to the trunk, one Via3, trunk from 10.785 um up to the label at 21.4 um
    q1 = 9 / 3 + 0.088 * 0.5 / 0.4 + 9 + 0.088 * (21.4 - 10.785) / 0.5

    # Q2: eight units of 1/8, rows of 3, 2 and 3 units, trunk from rows at 2.97, 10.08 and 17.19 um
    per_um3, per_um4 = 0.088 / 0.4, 0.088 / 0.5
    via2 = 8 * 3 / 64
    full_row = per_um3 * (6.2 + 0.5 * 4 + 6.7) / 64
    middle_row = per_um3 * (6.2 + 7.2) / 64
    via3 = 9 * (9 + 4 + 9) / 64
    trunk = per_um4 * (7.11 * 9 / 64 + 7.11 * 25 / 64 + (21.4 - 17.19))
    q2 = via2 + 2 * full_row + middle_row + via3 + trunk
    print(f"by hand: Q1 {q1:.4f} Ohm, Q2 {q2:.4f} Ohm")
    assert resistances["1"] == pytest.approx(q1, rel=1e-3)
    assert resistances["2"] == pytest.approx(q2, rel=1e-3)

    # The figures that README gave before this script, from the drawn dimensions and an outside script
    assert resistances["1"] == pytest.approx(13.93, rel=0.01)
    assert resistances["2"] == pytest.approx(5.02, rel=0.01)


def emitter_cuts(layout, cell, tech, tmp_path, via, name):
    """The top cell's shapes of one via layer on the emitter net of a port."""
    path = write(layout, tmp_path, "traced")
    flat = checks.Flat(*checks.read_layout(path), tech)
    net = checks.port_net(flat, name, path)
    upper = "Metal4" if via == "Via3" else "Metal2"
    joined = flat(via + ".drawing").interacting(net["Metal3"]).interacting(net[upper])
    shapes = cell.shapes(layout.layer(*tech.layer(via + ".drawing")))
    return [shape for shape in shapes.each() if not joined.interacting(db.Region(shape.box)).is_empty()]


def test_lost_via2_cut_adds_its_share(tech, tmp_path, values):
    layout, cell, _ = built(tech)
    before = paths.emitter_paths(write(layout, tmp_path), tech, values)

    # Take the middle one of the centre unit's three Via2 cuts, which keeps the unit's tap on the track
    cuts = sorted(emitter_cuts(layout, cell, tech, tmp_path, "Via2", "E1"), key=lambda shape: shape.box.center().x)
    print(f"{len(cuts)} Via2 cuts on E1")
    assert len(cuts) == 3
    cell.shapes(layout.layer(*tech.layer("Via2.drawing"))).erase(cuts[1])
    after = paths.emitter_paths(write(layout, tmp_path), tech, values)
    print(before, after)
    assert after["1"] - before["1"] == pytest.approx(9 / 2 - 9 / 3, abs=1e-6)
    assert after["2"] == pytest.approx(before["2"], abs=1e-9)


def flattened(pieces):
    return [value for piece in pieces for value in piece]


@pytest.mark.parametrize("sink, expected", [
    (0.0, [(1.0, 0.5), (2.0, 0.25)]),
    (3.0, [(1.0, 0.5), (2.0, 0.75)]),
    (1.0, [(1.0, 0.5), (2.0, 0.25)]),
    (2.0, [(1.0, 0.5), (1.0, 0.75), (1.0, 0.25)]),
])
def test_line_pieces_carry_what_lies_beyond(sink, expected):
    pieces = paths.line_pieces([(0.0, 0.5), (1.0, 0.25), (3.0, 0.25)], sink)
    print(sink, pieces)
    assert flattened(pieces) == pytest.approx(flattened(expected))


@pytest.mark.parametrize("order", [1, -1])
def test_far_source_weighs_more_whichever_side(order):
    near, far = 1.0 * order, 4.0 * order
    pieces = paths.line_pieces([(near, 0.5), (far, 0.5)], 0.0)
    print(pieces)
    assert flattened(sorted(pieces)) == pytest.approx([1.0, 1.0, 3.0, 0.5])
    assert paths.effective(pieces) == pytest.approx(1.0 + 3.0 * 0.25)


def test_effective_weights_by_the_square_of_the_share():
    assert paths.effective([(8.0, 0.5), (2.0, 1.0), (4.0, 0.25)]) == pytest.approx(2.0 + 2.0 + 0.25)


def test_missing_and_garbled_extraction_files_fail(tmp_path):
    with pytest.raises(paths.PathError, match="cannot read the extraction file"):
        paths.typical_values(tmp_path / "absent.tech")
    good = ("variants (),(lvs)\n resist (allm3)/metal3 88\n resist (allm4)/metal4 88\n"
            " contact via2 9000\n contact via3 9000\n")
    (tmp_path / "good.tech").write_text(good)
    assert paths.typical_values(tmp_path / "good.tech")["Via3"] == pytest.approx(9.0)
    for name, text in [("corner_only", good.replace("variants (),(lvs)", "variants (hrhc)")),
                       ("no_via3", good.replace(" contact via3 9000\n", "")),
                       ("twice", good + " contact via2 5000\n"),
                       ("garbled", good.replace("metal4 88", "metal4 8x8"))]:
        path = tmp_path / f"{name}.tech"
        path.write_text(text)
        with pytest.raises(paths.PathError, match=f"{path}: no single"):
            paths.typical_values(path)


def test_missing_and_garbled_layouts_fail(capsys, tmp_path):
    missing = tmp_path / "npn_array_nx9.gds"
    garbled = tmp_path / "npn_array_nx8.gds"
    garbled.write_text("not a layout\n")
    assert paths.main([str(missing), str(garbled)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert f"{missing}: no such layout file" in captured.err and f"{garbled}: not a readable layout" in captured.err
    assert "npn_array_nx" not in captured.out


def test_track_without_its_via3_fails(tech, tmp_path, values):
    layout, cell, _ = built(tech)
    shapes = cell.shapes(layout.layer(*tech.layer("Via3.drawing")))
    for shape in emitter_cuts(layout, cell, tech, tmp_path, "Via3", "E1"):
        shapes.erase(shape)
    with pytest.raises(checks.CheckError, match="reached by B1, C1"):
        paths.emitter_paths(write(layout, tmp_path), tech, values)


def test_spur_on_a_track_fails(tech, tmp_path, values):
    layout, cell, _ = built(tech)

    # A Metal3 stub up from the left end of the E1 track
    path = write(layout, tmp_path)
    flat = checks.Flat(*checks.read_layout(path), tech)
    track = next(checks.port_net(flat, "E1", path)["Metal3"].each()).bbox().to_dtype(layout.dbu)
    stub = db.DBox(track.left, track.top, track.left + 0.4, track.top + 0.6)
    cell.shapes(layout.layer(*tech.layer("Metal3.drawing"))).insert(stub)
    with pytest.raises(paths.PathError, match="is not a track with a Via3 cut"):
        paths.emitter_paths(write(layout, tmp_path), tech, values)


def test_stray_via2_cut_fails(tech, tmp_path, values):
    layout, cell, _ = built(tech)

    # A Via2 cut joining the E2 track to a Metal2 patch between the first two units
    path = write(layout, tmp_path)
    flat = checks.Flat(*checks.read_layout(path), tech)
    track = next(checks.port_net(flat, "E2", path)["Metal3"].each()).bbox().to_dtype(layout.dbu)
    x, y = 6.3, track.center().y
    cell.shapes(layout.layer(*tech.layer("Metal2.drawing"))).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    cell.shapes(layout.layer(*tech.layer("Via2.drawing"))).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    with pytest.raises(paths.PathError, match="1 Via2 cuts of E2 lie outside its units"):
        paths.emitter_paths(write(layout, tmp_path), tech, values)


def test_script_prints_a_row_a_cell(tech, tmp_path, capsys):
    layout, _, _ = built(tech)
    path = write(layout, tmp_path)
    assert paths.main([str(path), "--dvbe-ratio", "1.0238"]) == 0
    output = capsys.readouterr().out
    print(output)
    row = output.splitlines()[-1]
    assert row.startswith("| npn_array_nx1 | 13.9") and row.endswith(" ppm |")
