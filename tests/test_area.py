# Area estimate against hand values and bad netlists

import klayout.db as db
import pytest

from avegap import area, devices
from tests.patching import failed_tests, patched_copy

TINY = """* tiny
.subckt child A B
XRH A B VSS rhigh w=0.5e-6 l=20e-6 m=1 b=0
.ends
.subckt top VDD VSS
XR1 VDD x VSS rppd w=1e-6 l=100e-6 m=1 b=0
XQ1 x x VSS VSS npn13G2 Nx=1
XC x VSS cap_cmim w=10e-6 l=10e-6 m=1
XA x y child
XB y VSS child
.ends
"""


def test_tiny_netlist_by_hand():
    result = area.estimate(TINY, "top")
    print(area.report(result))

    # 100 um2 of rppd and two 10 um2 rhigh parts, one npn unit, 100 um2 of cap
    assert result.devices["resistor"] == pytest.approx(120)
    assert result.devices["npn"] == pytest.approx(6.7 * 7.1)
    assert result.devices["capacitor"] == pytest.approx(100)
    assert result.devices["mos"] == 0
    hand = (120 * 2.0 + 6.7 * 7.1 * 2.0 + 100 * 1.3) * 1.25
    assert result.total == pytest.approx(hand)


def test_mos_counted_as_drawn():
    netlist = ".subckt top D G S\nXM1 D G S S sg13_hv_pmos w=280u l=10u ng=28 m=1\n.ends\n"
    result = area.estimate(netlist, "top")
    gate = 280 * 10
    print(f"280u/10u in 28 fingers: gate {gate} um2, drawn {result.devices['mos']:.1f} um2")

    # Diffusion strips and gate heads add a few tenths of a micron a finger
    assert gate < result.devices["mos"] < 1.3 * gate


def drawn_box(tech, kind, w, l, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("reference")
    devices.mos(cell, tech, kind, w, l, fingers)
    return cell.dbbox().area()


@pytest.mark.parametrize("model, kind, w, l, fingers", [("sg13_hv_pmos", "p", 280, 10, 28),
                                                        ("sg13_hv_nmos", "n", 40, 2, 4)])
def test_mos_area_equals_the_drawn_cell(tech, model, kind, w, l, fingers):
    netlist = f".subckt top D G S\nXM1 D G S S {model} w={w}u l={l}u ng={fingers} m=1\n.ends\n"
    figure = area.estimate(netlist, "top").devices["mos"]

    # Draw the device with the same finger count, and in one finger to show
    # that the case tells them apart. At 280u/10u the two boxes differ by
    # only 1 um2, so the figure must match the drawn box exactly.
    expected = drawn_box(tech, kind, w / fingers, l, fingers)
    single = drawn_box(tech, kind, w, l, 1)
    print(f"{model} {w}u/{l}u in {fingers} fingers: estimate {figure:.3f} um2, drawn {expected:.3f} um2, "
          f"one finger {single:.3f} um2")
    assert single != pytest.approx(expected, rel=1e-9)
    assert figure == pytest.approx(expected, rel=1e-9)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss avegap:miss:one_finger_box_1pct: the first form of the case required the one-finger drawing "
    "of 280u/10u to differ from the 28-finger one by 1%, and they differ by 0.03%"))
def test_one_finger_drawing_differs_by_a_percent(tech):
    expected = drawn_box(tech, "p", 10.0, 10.0, 28)
    single = drawn_box(tech, "p", 280.0, 10.0, 1)
    print(f"280u/10u: 28 fingers {expected:.3f} um2, one finger {single:.3f} um2")
    assert abs(single / expected - 1) > 0.01


def test_mos_fingers_drawn_as_multiplier_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/mos_fingers_from_multiplier.patch")
    test = "tests/test_area.py::test_mos_area_equals_the_drawn_cell"
    failed = failed_tests(copy, "tests/test_area.py::test_mos_counted_as_drawn", test)
    print(failed)
    assert sorted(failed) == [f"{test}[sg13_hv_nmos-n-40-2-4]", f"{test}[sg13_hv_pmos-p-280-10-28]"]
    assert "== 3354.2264" in failed[f"{test}[sg13_hv_pmos-p-280-10-28]"]


@pytest.mark.parametrize("total, over", [(40000.0, False), (40000.5, True), (39999.5, False)])
def test_goal_edge(total, over):
    result = area.Estimate({}, {}, total)
    assert result.over_goal() is over


@pytest.mark.parametrize("netlist, message", [
    (".subckt top A B\nXR1 A B B rppd w=abc l=1e-6 m=1 b=0\n.ends\n", "not a length"),
    (".subckt top A B\nXR1 A B B rppd l=1e-6 m=1 b=0\n.ends\n", "no w="),
    (".subckt top A B\nXR1 A B B rppd w=1e-6 l=1e-6 m=2 b=0\n.ends\n", "multiplier"),
    (".subckt top A B\nXU1 A B mystery\n.ends\n", "neither a kit device nor a subcircuit"),
    (".subckt top A B\nXM1 A B B B sg13_hv_nmos w=1u l=1u ng=x m=1\n.ends\n", "not a whole number"),
    (".subckt top A B\nXQ1 A A B B npn13G2 Nx=two\n.ends\n", "Nx=two is not a whole number"),
    (".subckt other A B\n.ends\n", "no subcircuit top"),
    ("", "no subcircuit top"),
])
def test_bad_netlist_is_refused(netlist, message):
    with pytest.raises(area.AreaError, match=message):
        area.estimate(netlist, "top")


def test_missing_file_fails(tmp_path, capsys):
    assert area.main([str(tmp_path / "nothing.spice")]) == 1
    assert "nothing.spice" in capsys.readouterr().err


def test_report_names_the_verdict(tmp_path, capsys):
    path = tmp_path / "tiny.spice"
    path.write_text(TINY)
    assert area.main([str(path), "--top", "top"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "area_um2 = 581 (within the goal of 40000 um2)" in out
