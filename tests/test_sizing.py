# Bandgap core sizing

import math
import shutil
import tomllib

import pytest

from avegap import sizing
from avegap.tech import KIT, KitError
from tests.patching import failed_tests, patched_copy

BROKEN_TC1 = ["+tc1=170e-6x", "+tc1=", ""]


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def broken_kit(tmp_path, tc1_line):
    """A kit tree that links the real model files but holds a resistor file with a broken tc1 line."""
    real = sizing.Models()
    models = tmp_path / KIT / sizing.MODELS
    models.mkdir(parents=True)
    for source in real.resistors.parent.iterdir():
        if source.name != real.resistors.name:
            (models / source.name).symlink_to(source)
    (tmp_path / KIT / sizing.OSDI).symlink_to(real.osdi[0].parent)

    text = real.resistors.read_text(errors="replace")
    assert text.count("+tc1=170e-6\n") == 1, "the kit's rppd tc1 line has changed"
    (models / real.resistors.name).write_text(text.replace("+tc1=170e-6\n", tc1_line + "\n" if tc1_line else ""))
    return tmp_path, models / real.resistors.name


def test_vt_ln8():
    value = sizing.vt_ln8(27.0)
    print(f"VT ln 8 at 300.15 K: {value * 1e3:.4f} mV")
    assert value == pytest.approx(53.78e-3, rel=1e-3)


def test_vbe_slope_is_negative(tmp_path):
    need_ngspice()
    spice = sizing.Ngspice(sizing.Models(), tmp_path)
    npn = sizing.at_current(sizing.measure_npn(spice, "typ"), 1e-6)
    print(f"Vbe {npn['vbe'] * 1e3:.1f} mV, slope {npn['vbe_slope'] * 1e3:+.3f} mV/K at 1 uA and 27 C")
    assert npn["vbe_slope"] < 0
    assert -2.5e-3 < npn["vbe_slope"] < -1.0e-3


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        sizing.Models()
    print(error.value)
    assert f"{tmp_path}/{KIT}/libs.tech/ngspice/models/cornerHBT.lib" in str(error.value)

    with pytest.raises(SystemExit) as stop:
        sizing.main([])
    print(stop.value.code)
    assert "cornerHBT.lib" in str(stop.value.code)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match=r"nokit/libs\.tech/ngspice/models/\S+\.lib") as error:
        sizing.Models(kit="nokit")
    print(error.value)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT") as error:
        sizing.Models()
    print(error.value)


@pytest.mark.parametrize("tc1_line", BROKEN_TC1, ids=["letter", "empty", "deleted"])
def test_garbled_resistor_file_fails(tmp_path, monkeypatch, tc1_line):
    pdk_root, path = broken_kit(tmp_path, tc1_line)
    models = sizing.Models(pdk_root=pdk_root)
    with pytest.raises(KitError) as error:
        sizing.read_resistor_tc(models.resistors)
    print(f"tc1 line {tc1_line!r}: {error.value}")
    assert str(path) in str(error.value)

    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    with pytest.raises(SystemExit) as stop:
        sizing.main([])
    assert str(path) in str(stop.value.code)


def test_box_tc_on_hand_values():
    # Unequal excursions above and below 0.800 V, in both directions and orders
    for values, middle in (([0.800, 0.801, 0.7998], 0.8004), ([0.800, 0.799, 0.8002], 0.7996)):
        expected = 1.2e-3 / middle / 165 * 1e6
        for order in (values, values[::-1]):
            found = sizing.box_tc(order)
            print(f"{order}: {found:.4f} ppm/C, expected {expected:.4f}")
            assert found == pytest.approx(expected, rel=1e-9)
    assert sizing.box_tc([0.8, 0.8]) == 0
    with pytest.raises(ValueError):
        sizing.box_tc([0.8])


@pytest.mark.parametrize("value, running", [(0.641, True), (0.6399, False), (0.959, True), (0.9601, False)])
def test_running_state_threshold(value, running):
    print(f"{value} V against 0.8 V at 27 C, running {running}")
    temperatures, values = [27, 125, -40], [0.8, 0.8, value]
    if running:
        sizing.check_running(temperatures, values, 0.8, "hand")
    else:
        with pytest.raises(sizing.SimulationError, match="run hand.*-40 C"):
            sizing.check_running(temperatures, values, 0.8, "hand")


def test_rhigh_fraction_from_the_kit():
    coefficients = sizing.read_resistor_tc(sizing.Models().resistors)
    fraction = sizing.rhigh_fraction(coefficients)
    print(f"tc1 rppd {coefficients['rppd'][0] * 1e6:.0f} ppm/K, rhigh {coefficients['rhigh'][0] * 1e6:.0f} ppm/K, "
          f"rhigh fraction {fraction:.4f}")
    assert 0.05 < fraction < 0.09


def test_failed_run_is_named(tmp_path):
    need_ngspice()
    spice = sizing.Ngspice(sizing.Models(), tmp_path)
    with pytest.raises(sizing.SimulationError, match="run unknown_part") as error:
        spice.run("unknown_part", "a part the kit lacks", ["XQ1 a a 0 0 npn99"], [("op", "unknown_part", ["v(a)"])])
    print(error.value)


def test_sizing_writes_the_design(tmp_path, capsys):
    need_ngspice()
    out = tmp_path / "sizing.toml"
    assert sizing.main(["--out", str(out)]) == 0
    text = out.read_text()
    design = tomllib.loads(text)
    print(text)
    assert text.startswith("# Generated by `python3 -m avegap.sizing`")
    assert sorted(design["resistors"]) == ["r1a", "r1b"]
    assert len(design["ratio_ladder"]["segments"]) == 7
    assert design["ratio_ladder"]["nominal_code"] == 4
    assert sorted(design["magnitude_ladder"]) == ["bottom", "rhigh", "segment"]
    assert len(design["calibration"]["tap_slopes_ppm"]) == 32
    assert design["calibration"]["tap_slopes_ppm"][16] == 0
    assert design["resistors"]["r1a"] == pytest.approx(1.03 * design["resistors"]["r1b"], rel=2e-3)
    assert design["design"]["branch_current_ua"] == pytest.approx(2.5, abs=0.005)
    assert (design["design"]["q1_units"], design["design"]["q2_units"]) == (4, 32)
    assert design["design"]["box_tc_ppm"] < 10
    assert design["trim"]["magnitude_step_pct"] == pytest.approx(16 / 31, abs=1e-3)
    assert math.isclose(design["trim"]["ratio_step_pct"], 2 * design["trim"]["ratio_range_pct"] / 7, abs_tol=1e-3)
    assert "comparison only" in capsys.readouterr().out


def test_curve_fit_recovers_a_cubic():
    temperatures = list(range(-38, 126, 5))
    values = [0.8 * (1 + 2e-6 * (t - 27) - 7e-8 * (t - 27) ** 2 + 3e-10 * (t - 27) ** 3) for t in temperatures]
    a1, a2, a3 = sizing.curve_fit(temperatures, values)
    print(f"a1 {a1:.4e}, a2 {a2:.4e}, a3 {a3:.4e}")
    assert (a1, a2, a3) == pytest.approx((2e-6, -7e-8, 3e-10), rel=1e-6)
    with pytest.raises(ValueError, match="27 C point"):
        sizing.curve_fit([0, 50, 100, 125], [0.8] * 4)


def test_flattest_slope_of_a_parabola():
    # y = a2 t^2 + b t on -67..98 C about 27 C is flattest where both ends are
    # equal, at b = -31 a2; a box of either sign of a2 must find it
    for a2 in (-7e-8, 7e-8):
        slope = sizing.flattest_slope(a2, 0.0)
        print(f"a2 {a2:+.1e}: slope {slope:.6e}, expected {-31 * a2:.6e}")
        assert slope == pytest.approx(-31 * a2, rel=1e-3)
        box, _ = sizing.curve_box(slope, a2, 0.0)
        assert box < sizing.curve_box(slope * 1.1, a2, 0.0)[0]
        assert box < sizing.curve_box(slope * 0.9, a2, 0.0)[0]


def test_ratio_codes_place_the_nominal_on_code_4():
    npn = {"dvbe": 0.055, "vbe_per_ln": 0.0265}
    trim = sizing.trim_ranges(npn, [0.0, 0.003, -0.009], 0.0007, 0.1)
    print(trim)
    assert trim["ratio_step"] == pytest.approx(trim["ratio_range"] / 3.5)
    assert trim["ratio_low"] == pytest.approx(-4 * trim["ratio_step"])
    assert trim["ratio_high"] == pytest.approx(3 * trim["ratio_step"])

    # Each side, a half step past its end code, reaches what it needs, and
    # the shorter side still reaches 3 sigma
    assert trim["ratio_high"] + trim["ratio_step"] / 2 == pytest.approx(trim["ratio_range"])
    assert trim["ratio_high"] + trim["ratio_step"] / 2 >= trim["needed_above"] - 1e-12
    assert -trim["ratio_low"] + trim["ratio_step"] / 2 >= trim["needed_below"] - 1e-12
    assert trim["ratio_high"] + trim["ratio_step"] / 2 >= 3 * trim["npn_sigma"]

    # Conductance below the sensed tap grows by one step a code
    core = sizing.Core(ratio=7.6, r0l=58e3, r2=320e3)
    below = core.ratio_ladder(trim["ratio_step"])
    assert below[4] == pytest.approx(58e3)
    steps = [58e3 / lower - 58e3 / upper for upper, lower in zip(below, below[1:])]
    assert steps == pytest.approx([trim["ratio_step"]] * 7)


def test_npn_term_against_the_hand_figure():
    models = sizing.Models()
    area_sigma = sizing.read_area_sigma(models.npn_mismatch)
    print(f"kit: npn13G2 area sigma {area_sigma}")
    assert area_sigma == 0.1

    # Each unit with its own 10 % area error: Q1 of four units against Q2 of
    # 32, and the old pair of one against eight, at the ideal slope VT
    vt = 1.380649e-23 / 1.602176634e-19 * (27 + 273.15)
    ideal = {"dvbe": vt * math.log(8), "vbe_per_ln": vt}
    for units, spread in (((4, 32), math.sqrt(0.1 ** 2 / 4 + 0.1 ** 2 / 32)),
                          ((1, 8), math.sqrt(0.1 ** 2 / 1 + 0.1 ** 2 / 8))):
        trim = sizing.trim_ranges(ideal, [0.0], 0.0, area_sigma, *units)
        print(f"{units[0]} + {units[1]}: npn term {trim['npn_sigma'] * 100:.4f} %, "
              f"hand {spread / math.log(8) * 100:.4f} %")
        assert trim["npn_sigma"] == pytest.approx(spread / math.log(8), rel=1e-6)
    assert trim["npn_sigma_1x8"] == pytest.approx(math.sqrt(0.01 + 0.01 / 8) / math.log(8), rel=1e-6)

    # The committed design, whose slope is the model's, against VT by hand:
    # the kit's nf of about 1.02 is the only difference
    design = tomllib.loads(open("schematics/bandgap_ref_sizing.toml").read())
    hand = vt * math.sqrt(0.1 ** 2 / 4 + 0.1 ** 2 / 32) / vt / math.log(8)
    found = design["trim"]["npn_sigma_pct"] / 100
    print(f"committed npn term {found * 100:.3f} %, hand {hand * 100:.3f} %")
    assert design["design"]["q1_units"] == 4 and design["design"]["q2_units"] == 32
    assert found == pytest.approx(hand, rel=0.05)

    # Range from the terms, with unequal corner shifts in both orders: the
    # shorter side above code 4 takes the upward shift, the longer side the
    # downward one, and here the shorter side sets the step
    npn = {"dvbe": 55.05e-3, "vbe_per_ln": 26.48e-3}
    npn_term = 26.48e-3 * math.sqrt(0.1 ** 2 / 4 + 0.1 ** 2 / 32) / 55.05e-3
    spread = 3 * math.hypot(npn_term, 0.0007)
    for shifts in ([0.0, 0.0026, -0.0089], [0.0, -0.0089, 0.0026]):
        trim = sizing.trim_ranges(npn, shifts, 0.0007, area_sigma)
        hand = max((spread + 0.0026) / 3.5, (spread + 0.0089) / 4.5)
        print(f"shifts {shifts}: npn {trim['npn_sigma'] * 100:.4f} %, needed +{trim['needed_above'] * 100:.1f} % "
              f"and -{trim['needed_below'] * 100:.1f} %, step {trim['ratio_step'] * 100:.3f} % (hand {hand * 100:.3f} %)")
        assert trim["npn_sigma"] == pytest.approx(npn_term, rel=1e-6)
        assert trim["corner_shift"] == pytest.approx(0.0089)
        assert trim["needed_above"] == pytest.approx(spread + 0.0026, abs=0.0005)
        assert trim["needed_below"] == pytest.approx(spread + 0.0089, abs=0.0005)
        assert trim["ratio_step"] == pytest.approx(hand, abs=0.0005 / 3.5)
        assert trim["ratio_step"] == pytest.approx(trim["needed_above"] / 3.5, rel=1e-12)
        assert trim["ratio_step"] == pytest.approx(trim["ratio_range"] / 3.5, rel=1e-12)

    # A downward shift large enough for the longer side to set the step
    for shifts in ([0.0, 0.001, -0.04], [0.0, -0.04, 0.001]):
        trim = sizing.trim_ranges(npn, shifts, 0.0007, area_sigma)
        print(f"shifts {shifts}: step {trim['ratio_step'] * 100:.3f} %")
        assert trim["ratio_step"] == pytest.approx(trim["needed_below"] / 4.5, rel=1e-12)
        assert 4.5 * trim["ratio_step"] == pytest.approx(spread + 0.04, abs=0.0005)
        assert 3.5 * trim["ratio_step"] > spread + 0.001


def test_offset_drift_on_hand_values():
    mismatch = {("nmos", "delvto"): 0.007, ("nmos", "factuo"): 0.005,
                ("pmos", "delvto"): 0.0045, ("pmos", "factuo"): 0.004}

    # gm/Id that does not move with temperature gives no drift
    flat = {(name, celsius): 20.0 for name in ("pair", "nmos", "pmos") for celsius in (-40.0, 27.0, 125.0)}
    constant, drift = sizing.opamp_offset(flat, mismatch, 0.19e-3)
    print(f"flat gm/Id: offset {constant * 1e3:.4f} mV, drift {drift:.2e}")
    assert drift == 0 and constant > 0

    # Only the NMOS mirrors' gm/Id moves, from 10/V at -40 C to 5/V at 125 C
    moved = dict(flat)
    moved["nmos", -40.0], moved["nmos", 125.0] = 10.0, 5.0
    _, drift = sizing.opamp_offset(moved, mismatch, 0.19e-3)
    _, width, length, _ = sizing.OPAMP_MIRRORS["nmos"]
    vt_sigma = math.sqrt(2 * sizing.OPAMP_NMOS_MIRRORS) * 0.007 / math.sqrt(width * length)
    hand = vt_sigma * (10.0 - 5.0) / 20.0 / (0.19e-3 * 165)
    print(f"moved NMOS gm/Id: drift {drift * 100:.4f} %, hand {hand * 100:.4f} %")
    assert drift == pytest.approx(hand, rel=1e-9)

    # The same move in the other direction gives the same spread
    moved["nmos", -40.0], moved["nmos", 125.0] = 5.0, 10.0
    assert sizing.opamp_offset(moved, mismatch, 0.19e-3)[1] == pytest.approx(hand, rel=1e-9)


def test_flattest_share_on_hand_curves():
    temperatures = [27.0 + 7 * step for step in range(15)] + [27.0 - 6.7 * step for step in range(1, 11)]

    # The linear term moves by 14 ppm/C for each 1 % of PTAT current
    def core(share):
        slope = 5e-6 + 14e-6 * share / 0.01
        vref = [0.8 * (1 + slope * (t - 27) - 6.6e-8 * (t - 27) ** 2) for t in temperatures]
        return sizing.CoreResult(2.5e-6, 1.1e-6, 0.8, sizing.box_tc(vref), temperatures, vref)

    flat = sizing.flattest_slope(-6.6e-8, 0.0)
    hand = (flat - 5e-6) / 14e-6 * 0.01
    found = sizing.flattest_share(core(0.0), core(0.02))
    print(f"flattest share {found * 100:+.4f} %, hand {hand * 100:+.4f} %")
    assert found == pytest.approx(hand, rel=1e-6)
    with pytest.raises(sizing.SimulationError, match="does not move"):
        sizing.flattest_share(core(0.0), core(0.0))


def test_opamp_devices_follow_the_schematic():
    import sys
    sys.path.insert(0, "schematics")
    from bandgap_ref_sheet import OPAMP

    rows = {name: (model, float(w[:-1]), float(l[:-1]), ng) for name, model, *_, w, l, ng in OPAMP}
    print(f"sizing: pair {sizing.OPAMP_PAIR}, mirrors {sizing.OPAMP_MIRRORS}")
    for name in ("M1", "M2"):
        assert rows[name] == sizing.OPAMP_PAIR
    for name in ("M3", "M3C", "M4", "M4C"):
        assert rows[name] == sizing.OPAMP_MIRRORS["nmos"]
    for name in ("MP3", "MP3C"):
        assert rows[name] == sizing.OPAMP_MIRRORS["pmos"]
    assert sizing.OPAMP_NMOS_MIRRORS == 2


def test_npn_term_at_twice_the_temperature_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/npn_term_twice_temperature.patch")
    test = "tests/test_sizing.py::test_npn_term_against_the_hand_figure"
    assert list(failed_tests(copy, test)) == [test]
