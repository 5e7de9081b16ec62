# Common-centroid npn13G2 array

from pathlib import Path

import klayout.db as db
import pytest

from avegap import build, checks

CASES = sorted(Path("tests/cases").glob("npn_array_*.toml"))

# Q1 units by the grid's side, as (column, row) from the lower left
Q1_PLACES = {3: [(1, 1)], 6: [(1, 1), (4, 1), (1, 4), (4, 4)]}


def expected_groups(case):
    """Q1 places and Q2 count that a case's grid calls for."""
    grid = build.read_case(case).get("parameters", {}).get("grid", 3)
    return Q1_PLACES[grid], grid * grid - len(Q1_PLACES[grid])


@pytest.fixture(scope="module", params=CASES, ids=lambda path: path.stem)
def drawn(request, tech):
    layout, cell, array = build.make(build.read_case(request.param), tech)
    array.case = request.param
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
    q1, q2 = expected_groups(array.case)
    assert figures["units"] == len(q1) + q2 and figures["offset"] <= tech.grid

    # Q1 as the generator labels it, at the places that the grid calls for
    places = dict(zip(array.units, (group for _, group in array.instances)))
    assert sorted(place for place, group in places.items() if group == "1") == sorted(q1)
    assert list(places.values()).count("2") == q2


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


def test_unknown_grid_fails():
    from avegap.primitives.npn_array import NpnArray

    for grid in (0, 2, 4, 5, 7, 3.5, True, "6", None):
        with pytest.raises(ValueError, match="grid must be 3 or 6"):
            NpnArray("bad", 1, grid)
    for grid in (3, 6):
        assert NpnArray("good", 1, grid).grid == grid
