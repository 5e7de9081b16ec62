# Common-centroid npn13G2 array

from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, checks

CASES = sorted(Path("tests/cases").glob("npn_array_*.toml"))


@pytest.fixture(scope="module", params=CASES, ids=lambda path: path.stem)
def drawn(request, tech):
    layout, cell, array = build.make(build.read_case(request.param), tech)
    return layout, cell, array


def test_at_least_three_sizes():
    assert len(CASES) >= 3


def test_groups_share_a_centroid(drawn, tech, tmp_path):
    layout, cell, array = drawn
    path = tmp_path / f"{array.name}.gds"
    layout.write(str(path))
    figures, problems = checks.check_npn_array(path, f"schematics/{array.name}.spice", tech)
    print(f"{array.name}: {figures}")
    assert problems == []
    assert figures["units"] == 9 and figures["offset"] <= tech.grid


def test_ports_are_labelled_on_metal(drawn, tech):
    layout, cell, array = drawn
    labels = {}
    for metal in ("Metal1", "Metal4"):
        for shape in cell.shapes(layout.layer(*tech.layer(metal + ".text"))).each():
            labels[shape.text_string] = metal
    assert labels == {"C1": "Metal4", "B1": "Metal4", "E1": "Metal4",
                      "C2": "Metal4", "B2": "Metal4", "E2": "Metal4", "VSS": "Metal1"}
    assert sorted(port.name for port in array.ports) == sorted(labels)


def test_ring_holds_the_whole_array(drawn, tech):
    layout, cell, array = drawn
    units = db.DBox()
    for instance, _ in array.instances:
        units += instance.dbbox()
    hole = array.ring.hole
    assert hole.contains(units.p1) and hole.contains(units.p2)


def test_unknown_size_fails():
    from avegap.primitives.npn_array import NpnArray

    for nx in (0, 1.5, 9, True, "2"):
        with pytest.raises(ValueError, match="nx must be"):
            NpnArray("bad", nx)
