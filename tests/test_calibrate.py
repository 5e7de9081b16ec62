# Calibration routine on hand-made readings

import re

import pytest

from avegap import calibrate
from avegap.calibrate import ReadingError, Targets
from tests.patching import failed_tests, patched_copy

# V(85)/V(27) - 1 of the flattest box, with no curvature. Powers of two keep
# the equal distances exact in floating point.
FLAT = Targets(ratio_target=0.0, a2=0.0, a3=0.0, nominal_ratio=4)
STEP = 2 ** -8


def ratio_readings(drifts, v27=0.8):
    """Readings whose V(85)/V(27) - 1 is each given drift."""
    return {code: (v27, v27 * (1 + drift)) for code, drift in drifts.items()}


def linear_drifts(offset):
    """Eight codes a step apart, code 4 at the given offset from the target."""
    return {code: (code - 4) * STEP + offset for code in range(8)}


def test_ratio_pick_follows_the_target():
    for offset, expected in ((0.0, 4), (0.4 * STEP, 4), (0.6 * STEP, 3), (-0.6 * STEP, 5), (1.4 * STEP, 3)):
        code = calibrate.pick_ratio(ratio_readings(linear_drifts(offset)), FLAT)
        print(f"code 4 at {offset / STEP:+.1f} steps from the target: picked {code}, expected {expected}")
        assert code == expected


def test_ratio_pick_near_each_end():
    # The target just inside and just past each end code: the end code, with a note
    for offset, end in ((3.9 * STEP, 0), (4.1 * STEP, 0), (-2.9 * STEP, 7), (-3.1 * STEP, 7)):
        readings = ratio_readings(linear_drifts(offset))
        code = calibrate.pick_ratio(readings, FLAT)
        notes = calibrate.warnings_for(readings, [0.8] * 32, code, 16)
        print(f"code 4 at {offset / STEP:+.1f} steps from the target: code {code}, notes {notes}")
        assert code == end
        assert notes == [f"ratio code {end} is at an end of its range"]

    # One step in from each end, no note
    for offset, code in ((2.9 * STEP, 1), (-1.9 * STEP, 6)):
        readings = ratio_readings(linear_drifts(offset))
        assert calibrate.pick_ratio(readings, FLAT) == code
        assert calibrate.warnings_for(readings, [0.8] * 32, code, 16) == []


def test_equal_distances_pick_the_same_code_in_both_orders():
    drifts = {code: 0.5 for code in range(8)}
    drifts[2], drifts[5] = STEP, -STEP
    forward = ratio_readings(drifts, v27=0.5)
    backward = dict(reversed(list(forward.items())))
    picks = [calibrate.pick_ratio(readings, FLAT) for readings in (forward, backward)]
    print(f"codes 2 and 5 at equal distance: picked {picks}, the one nearer the nominal code")
    assert picks == [5, 5]

    # Equal distance and equally far from the nominal code: the lower code
    drifts[2], drifts[5] = 0.5, 0.5
    drifts[3], drifts[5] = STEP, -STEP
    forward = ratio_readings(drifts, v27=0.5)
    backward = dict(reversed(list(forward.items())))
    picks = [calibrate.pick_ratio(readings, FLAT) for readings in (forward, backward)]
    print(f"codes 3 and 5 at equal distance: picked {picks}")
    assert picks == [3, 3]


# Codes 100 ppm apart, so -200 ppm is nearest to the target and +200 ppm to its negative
SPREADS = {"rising": ({code: (code - 4) * 100e-6 for code in range(8)}, 2),
           "falling": ({code: (3 - code) * 100e-6 for code in range(8)}, 5)}


@pytest.mark.parametrize("spread", SPREADS)
def test_ratio_pick_on_a_negative_target(tmp_path, spread):
    # Read -188 ppm through a sizing table, as a fraction
    slopes = "tap_slopes_ppm = [" + ", ".join(["0"] * 32) + "]\n"
    path = tmp_path / "sizing.toml"
    path.write_text("[calibration]\nratio_target_ppm = -188.0\na2_ppm = 0\na3_ppm = 0\n" + slopes
                    + "[ratio_ladder]\nnominal_code = 4\n")
    targets = Targets.read(path)
    print(f"ratio target {targets.ratio_target:.4e}")
    assert targets.ratio_target == pytest.approx(-188e-6, rel=1e-12)

    # Pick from the readings in code order and reversed
    drifts, expected = SPREADS[spread]
    forward = ratio_readings(drifts)
    backward = dict(reversed(list(forward.items())))
    picks = [calibrate.pick_ratio(readings, targets) for readings in (forward, backward)]
    print(f"{spread} drifts: picked {picks}, expected code {expected} at {drifts[expected] * 1e6:+.0f} ppm")
    assert picks == [expected, expected]


def test_target_sign_flip_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/ratio_target_sign.patch")
    test = "tests/test_calibrate.py::test_ratio_pick_on_a_negative_target"
    failed = failed_tests(copy, test, "tests/test_calibrate.py::test_ratio_pick_follows_the_target")
    assert sorted(failed) == [f"{test}[falling]", f"{test}[rising]"]


def test_magnitude_pick():
    taps = [0.736 + 0.004125 * code for code in range(32)]
    for middle, expected in ((1.0, 16), (1.0 + 0.004125 / 0.8, 15), (0.8 / 0.736, 0), (0.8 / taps[31], 31)):
        code = calibrate.pick_magnitude(taps, middle)
        print(f"box middle {middle:.6f} of V(27): code {code}, expected {expected}")
        assert code == expected

    # Two taps at equal distance from 0.800 V, in both orders of the list
    taps = [0.5] * 32
    taps[10], taps[20] = 0.8 - STEP, 0.8 + STEP
    assert calibrate.pick_magnitude(taps, 1.0) == 20
    taps[10], taps[20] = 0.8 + STEP, 0.8 - STEP
    assert calibrate.pick_magnitude(taps, 1.0) == 20
    taps[12], taps[20] = 0.8 - STEP, 0.5
    assert calibrate.pick_magnitude(taps, 1.0) == 12


def test_readings_window_edges():
    # 0.8 V +-20 % for V(27), and 5 % between V(85) and V(27)
    inside = {code: (0.8, 0.8) for code in range(8)}
    inside[1] = (0.6401, 0.6401)
    inside[2] = (0.9599, 0.9599)
    inside[3] = (0.8, 0.8 * 1.0499)
    assert calibrate.warnings_for(inside, [0.8] * 32, 4, 16) == []

    past = dict(inside)
    past[1] = (0.6399, 0.6399)
    past[2] = (0.9601, 0.9601)
    past[3] = (0.8, 0.8 * 1.0501)
    taps = [0.8] * 32
    taps[5] = 0.6399
    notes = calibrate.warnings_for(past, taps, 4, 31)
    print("\n".join(notes))
    assert len(notes) == 5
    assert any(note.startswith("ratio code 1: V(27) = 0.63990 V") for note in notes)
    assert any(note.startswith("ratio code 2: V(27) = 0.96010 V") for note in notes)
    assert any(note.startswith("ratio code 3: V(85)") for note in notes)
    assert any(note.startswith("tap 5: 0.63990 V") for note in notes)
    assert "magnitude code 31 is at an end of its range" in notes


def test_missing_or_garbled_readings_fail():
    readings = ratio_readings(linear_drifts(0.0))
    del readings[6]
    with pytest.raises(ReadingError, match="ratio code 6") as error:
        calibrate.pick_ratio(readings, FLAT)
    print(error.value)

    readings = ratio_readings(linear_drifts(0.0))
    readings[2] = (0.8, float("nan"))
    with pytest.raises(ReadingError, match="ratio 2 at 85 C") as error:
        calibrate.pick_ratio(readings, FLAT)
    print(error.value)

    with pytest.raises(ReadingError, match="31 tap readings") as error:
        calibrate.pick_magnitude([0.8] * 31, 1.0)
    print(error.value)
    with pytest.raises(ReadingError, match="tap 7") as error:
        calibrate.pick_magnitude([0.8] * 7 + ["0.8"] + [0.8] * 24, 1.0)
    print(error.value)


def test_garbled_table_fails(tmp_path):
    good = " temp-sweep      v(vref)\n 2.7e+01  8.0e-01\n 8.5e+01  8.1e-01\n"
    path = tmp_path / "ratio0.txt"
    path.write_text(good)
    assert calibrate.read_table(path, ["v(vref)"])["v(vref)"] == [0.8, 0.81]

    cases = {
        "garbled": (good.replace("8.1e-01", "8.1e-0x"), r"line 3: '8.1e-0x' is not a number"),
        "short": (good.replace(" 8.1e-01", ""), "line 3: 1 values under 2 names"),
        "column": (good.replace("v(vref)", "v(out)"), r"no column v\(vref\)"),
        "empty": (" temp-sweep      v(vref)\n", "no rows"),
        "nan": (good.replace("8.1e-01", "nan"), "not a finite number"),
    }
    for name, (text, message) in cases.items():
        path.write_text(text)
        with pytest.raises(ReadingError, match=message) as error:
            calibrate.read_table(path, ["v(vref)"])
        print(f"{name}: {error.value}")
        assert str(path) in str(error.value)

    with pytest.raises(ReadingError, match="no readable table"):
        calibrate.read_table(tmp_path / "missing.txt", ["v(vref)"])


def test_sizing_targets(tmp_path):
    targets = Targets.read()
    print(targets)
    assert -1e-3 < targets.ratio_target < 1e-3
    assert targets.nominal_ratio == 4

    # The flattest slope puts V(85)/V(27) - 1 on the target
    span = calibrate.HIGH - calibrate.LOW
    slope = calibrate.sizing.flattest_slope(targets.a2, targets.a3)
    v85 = 1 + slope * span + targets.a2 * span ** 2 + targets.a3 * span ** 3
    assert v85 - 1 == pytest.approx(targets.ratio_target, abs=2e-7)
    assert targets.slope(1.0, v85) == pytest.approx(slope, rel=1e-6)

    broken = tmp_path / "sizing.toml"
    broken.write_text("[calibration]\nratio_target_ppm = -188.9\n")
    with pytest.raises(ReadingError, match="a2_ppm") as error:
        Targets.read(broken)
    print(error.value)
    slopes = "tap_slopes_ppm = [" + ", ".join(["0.5"] * 32) + "]\n"
    good = "[calibration]\nratio_target_ppm = -1\na2_ppm = 0\na3_ppm = 0\n" + slopes + "[ratio_ladder]\nnominal_code = 4\n"
    broken.write_text(good)
    assert Targets.read(broken).tilt(3, 9) == 0
    for edit, message in ((("= -1", '= "x"'), "not numbers in range"), (("nominal_code = 4", "nominal_code = 8"), "in range"),
                          ((", 0.5]", "]"), "32 numbers"), (("0.5, ", "0.5x, ", 1), "sizing.toml: Unclosed array")):
        broken.write_text(good.replace(*edit))
        with pytest.raises(ReadingError, match=message) as error:
            Targets.read(broken)
        print(error.value)


def test_code_arguments_are_checked(capsys):
    with pytest.raises(SystemExit):
        calibrate.main(["--header", "h", "--netlist", "n", "--codes", "32", "4"])
    assert "outside" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        calibrate.main(["--header", "h", "--netlist", "n", "--codes", "16", "x"])


def test_tilt_moves_the_ratio_pick():
    # Code 4 sits 0.4 steps above the target; a tilt of -0.2 steps for code 4
    # and +0.2 for code 3 makes code 3 the nearer
    readings = ratio_readings(linear_drifts(0.4 * STEP))
    assert calibrate.pick_ratio(readings, FLAT) == 4
    tilts = {code: 0.0 for code in range(8)}
    tilts[3], tilts[4] = 0.2 * STEP, 0.2 * STEP
    picked = calibrate.pick_ratio(readings, FLAT, tilts)
    print(f"with the tilts: code {picked}")
    assert picked == 3


def test_tilt_follows_the_rhigh_share():
    targets = Targets.read()
    span = calibrate.HIGH - calibrate.LOW
    per_code = targets.tilt(16, 17) / span * 1e6
    print(f"TC of R2 below the tap: {per_code:+.3f} ppm/C a code at tap 16")

    # rhigh is 6.9 % of R2 below the middle tap and 2470 ppm/K below rppd,
    # and one code moves the tap by 0.52 % of R2
    expected = 0.0688 * 0.00516 * (170 + 2300)
    assert per_code == pytest.approx(expected, rel=0.05)
    assert targets.tilt(16, 16) == 0
    assert targets.tilt(0, 31) > 0


def test_node_sets_come_from_the_block_file():
    nodes = calibrate.nodeset_nodes()
    print(f"{len(nodes)} node sets: {' '.join(nodes)}")
    assert len(nodes) == 32 and len(set(nodes)) == 32
    assert nodes[0] == "mn_s" and nodes[-1] == "qb"
    assert {"pgate", "pcas", "a", "tap", "sense", "kick"} <= set(nodes)
    assert calibrate.START == nodes


def test_missing_or_garbled_node_set_file_fails(tmp_path):
    with pytest.raises(calibrate.SimulationError, match="cannot be read"):
        calibrate.nodeset_nodes(tmp_path / "absent.spice")

    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".nodeset v(xdut.pgate)={bandgap_ref_pgate} v(xdut.a)={bandgap_ref_b}\n")
    with pytest.raises(calibrate.SimulationError, match="node a is set from bandgap_ref_b"):
        calibrate.nodeset_nodes(wrong)

    empty = tmp_path / "empty.spice"
    empty.write_text("* no node sets\n.param bandgap_ref_pgate=2.2\n")
    with pytest.raises(calibrate.SimulationError, match="sets no node"):
        calibrate.nodeset_nodes(empty)


def test_flattest_code_between_readings():
    # Rising and falling drifts, the target at 0.3 steps past code 4, on
    # code 1, just inside each end code and just past it
    for sign in (1, -1):
        drifts = {code: sign * (code - 4) * STEP for code in range(8)}
        for offset, expected in ((0.3, 4.3), (-3.0, 1.0), (2.9, 6.9), (-3.9, 0.1)):
            target = sign * offset * STEP
            found = calibrate.flattest_ratio_code(ratio_readings(drifts), target)
            print(f"sign {sign:+d}, target {offset:+.1f} steps: code {found:.6f}, expected {expected}")
            assert found == pytest.approx(expected, abs=1e-9)
        for offset in (3.1, -4.1):
            with pytest.raises(ReadingError, match="no two ratio codes bracket"):
                calibrate.flattest_ratio_code(ratio_readings(drifts), sign * offset * STEP)


def test_flattest_code_refuses_missing_or_garbled_readings():
    readings = ratio_readings(linear_drifts(0.0))
    del readings[5]
    with pytest.raises(ReadingError, match="no reading for ratio code 5"):
        calibrate.flattest_ratio_code(readings, 0.0)
    for bad in (float("nan"), "0.8", -0.8):
        readings = ratio_readings(linear_drifts(0.0))
        readings[2] = (bad, 0.8)
        with pytest.raises(ReadingError, match="ratio 2 at 27 C"):
            calibrate.flattest_ratio_code(readings, 0.0)


class WarmingSession:
    """ngspice in place: VREF flat at 0.8 V, IZTC 5 uA at 27 C rising 0.1 % a kelvin."""

    def __init__(self, *arguments):
        self.temperature = calibrate.LOW
        self.supply = calibrate.SUPPLY

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def set_codes(self, magnitude, ratio, temperature=calibrate.LOW):
        self.temperature = temperature
        self.supply = calibrate.SUPPLY

    def keep_start(self, table):
        pass

    def table(self, analysis, vectors, name):
        # Sweep the named variable, the other one held at the session's value
        words = analysis.split()
        if words[0] == "op":
            points = [(self.temperature, self.supply)]
        else:
            variable, start, stop, step = words[1], *map(float, words[2:])
            values = [start + index * step for index in range(round((stop - start) / step) + 1)]
            points = [(value, self.supply) if variable == "temp" else (self.temperature, value) for value in values]

        columns = {"v(vref)": [0.8 for _ in points],
                   "i(vload)": [5e-6 * (1 + 1e-3 * (temperature - 27)) for temperature, _ in points]}
        return {vector: columns.get(vector, [1.0] * len(points)) for vector in vectors}


def test_iztc_current_is_printed_at_27c(monkeypatch, capsys):
    monkeypatch.setattr(calibrate, "Session", WarmingSession)
    code = calibrate.main(["--header", "h", "--netlist", "n", "--folder", "unused", "--codes", "16", "4"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0

    # Compare with 5 uA, not the 4.665 uA at -40 C
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert "iztc_ua" in figures
    assert float(figures["iztc_ua"]) == pytest.approx(5.0, rel=1e-6)


def test_iztc_read_at_cold_end_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/iztc_read_at_cold_end.patch")
    test = "tests/test_calibrate.py::test_iztc_current_is_printed_at_27c"
    failed = failed_tests(copy, test)
    print(failed)
    assert list(failed) == [test]
    assert "4.665 == 5.0" in failed[test]
