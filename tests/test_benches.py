# Bandgap benches on stand-in cells with known answers

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.patching import failed_tests, patched_copy

PORTS = "VDD VSS VREF VREFGND IZTC M4 M3 M2 M1 M0 R2 R1 R0"
NODESET = "schematics/bandgap_ref_nodeset.spice"


def run(tmp_path, bench, cell, vdd=3.3):
    """Run a bench deck on a stand-in cell and return (figures, output)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = Path(f"benches/{bench}.sp").read_text().split("\n", 1)
    nodeset = Path(NODESET).resolve()
    body = body.replace(f".include {NODESET}", f".include {nodeset}")

    # Give every node that the block's node sets name a path to ground, so the
    # stand-in holds it whether or not it uses the node
    nodes = sorted(set(re.findall(r"v\(xdut\.(\w+)\)=", nodeset.read_text())))
    cell = "\n".join([cell] + [f"Rnodeset_{node} {node} 0 1e12" for node in nodes])
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", f".subckt bandgap_ref {PORTS}", cell, ".ends", body]))

    # Run on one thread from an own start-up file
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, timeout=120, cwd=tmp_path,
                            env=environment)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    print(bench, figures)
    return figures, result


def two_pole_loop(gain, pole1, pole2):
    """A cell whose only loop runs pgate -> tap -> pgate with a known return ratio."""
    return "\n".join([
        "Gfb pgate 0 tap a 1e-3",
        "Rp pgate 0 1e4",
        f"Cp pgate 0 {1 / (2 * math.pi * 1e4 * pole1)}",
        f"Gb 0 tap pgate 0 {gain * 1e-5}",
        "Rt tap 0 1e4",
        f"Ct tap 0 {1 / (2 * math.pi * 1e4 * pole2)}",
        "Ra a 0 1k",
    ])


def phase_margin(gain, pole1, pole2):
    low, high = 1.0, 1e10
    for _ in range(200):
        frequency = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))
        low, high = (frequency, high) if magnitude > 1 else (low, frequency)
    return 180 - math.degrees(math.atan(frequency / pole1) + math.atan(frequency / pole2))


@pytest.mark.parametrize("gain,pole1,pole2", [(100, 1e4, 1e6), (1000, 1e3, 3e5)])
def test_stability_reads_the_hand_phase_margin(tmp_path, gain, pole1, pole2):
    figures, result = run(tmp_path, "stability", two_pole_loop(gain, pole1, pole2))
    expected = phase_margin(gain, pole1, pole2)
    print(f"hand {expected:.2f} deg")
    assert result.returncode == 0
    assert figures["phase_margin_deg"][0] == pytest.approx(expected, abs=0.5)
    assert figures["loop_gain_db"][0] == pytest.approx(20 * math.log10(gain), abs=0.1)


def test_stability_refuses_a_cell_without_the_loop(tmp_path):
    figures, result = run(tmp_path, "stability", two_pole_loop(0, 1e4, 1e6))
    assert result.returncode != 0
    assert "phase_margin_deg" not in figures


def test_mirror_reads_a_one_percent_error(tmp_path):
    cell = "\n".join(["Iref VDD VREFGND 2.5u", "Iout VDD IZTC 5.05u", "Rkeep VREF 0 1k"])
    figures, result = run(tmp_path, "mirror", cell)
    assert figures["ratio_error_pct"][0] == pytest.approx(1.0, abs=1e-6)


def test_supply_counts_every_branch(tmp_path):
    cell = "\n".join(["Iref VDD VREFGND 2.5u", "Iout VDD IZTC 5u", "Icore VDD VSS 10u", "Rkeep VREF 0 1k"])
    figures, result = run(tmp_path, "supply", cell)
    assert figures["idd_ua"][0] == pytest.approx(17.5, abs=1e-6)
    assert figures["iztc_ua"][0] == pytest.approx(5.0, abs=1e-6)


def settling_cell(target, tau, pgate_held=True):
    """VREF follows a target set by the supply through an RC of time constant tau.

    The target needs the gate line at least 0.3 V below VDD, so a gate line forced
    to VDD is the zero state; the gate line relaxes to VDD - 1 V within 10 ns."""
    lines = [
        f"Bt target 0 V = {target} * (v(VDD) > 2.5) * (v(VDD) - v(pgate) > 0.3)",
        "Rt target VREF 1meg",
        f"Ct VREF 0 {tau / 1e6 - 10e-12}",
        "Rg pgate gbias 1k",
        "Cg pgate 0 10p",
        "Eg gbias 0 VDD 0 0.697",
        "Rc pcas VDD 1meg",
        "Rk kick 0 1meg",
        "Rgnd VREFGND 0 1",
        "Riztc IZTC 0 1",
    ]
    if not pgate_held:
        lines = [line.replace("pgate", "gate_inside") for line in lines]
        lines.append("Rp pgate 0 1meg")
    return "\n".join(lines)


def test_startup_settles_like_its_time_constant(tmp_path):
    tau = 2e-6
    figures, result = run(tmp_path, "startup", settling_cell(0.8, tau))
    assert result.returncode == 0, result.stdout[-2000:]

    # 1% of a step from zero: tau ln 100 after the target switches on
    expected = tau * math.log(100) * 1e6
    print(f"hand {expected:.2f} us")
    assert figures["zero_state_settle_us"][0] == pytest.approx(expected, abs=0.5)
    assert figures["ramp_1ms_settle_us"][0] == 0

    # The 10 us ramp passes 2.5 V at 10 us * 2.5 / 3.3, and settles tau ln 100 later
    ramp = (10e-6 * 2.5 / 3.3 + tau * math.log(100) - 10e-6) * 1e6
    print(f"hand ramp {ramp:.2f} us")
    assert figures["ramp_10us_settle_us"][0] == pytest.approx(ramp, abs=0.3)
    assert figures["running_vref_v"][0] == pytest.approx(0.8)


def test_startup_band_widened_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/startup_band_widened.patch")
    test = "tests/test_benches.py::test_startup_settles_like_its_time_constant"
    failed = failed_tests(copy, test)
    print(failed)
    assert list(failed) == [test]
    assert "2.125 == 6.786" in failed[test]


def test_startup_zero_state_that_was_not_forced_fails(tmp_path):
    figures, result = run(tmp_path, "startup", settling_cell(0.8, 2e-6, pgate_held=False))
    assert "the core was not in the zero state" in result.stdout
    assert figures["zero_state_settle_us"][0] == 100


def test_startup_refuses_a_running_value_far_from_800_mv(tmp_path):
    figures, result = run(tmp_path, "startup", settling_cell(0.71, 2e-6))
    assert result.returncode != 0
    assert "more than 10% from 0.800 V" in result.stdout


def drifting_cell(slope_v_per_k, line_v_per_v, iztc_slope, dead_below=-100):
    """VREF and IZTC that move linearly with temperature and supply."""
    return "\n".join([
        f"Bv VREF 0 V = (0.8 + {slope_v_per_k} * (temper - 27) + {line_v_per_v} * (v(VDD) - 3.3))"
        f" * (temper > {dead_below})",
        f"Bi VDD IZTC I = 5u * (1 + {iztc_slope} * (temper - 27))",
        "Rgnd VREFGND 0 1",
    ])


def box(values, span=165):
    return (max(values) - min(values)) / ((max(values) + min(values)) / 2) / span * 1e6


def test_fixed_code_reads_box_tc_line_and_iztc(tmp_path):
    figures, result = run(tmp_path, "fixed_code", drifting_cell(1e-4, 2e-3, 50e-6))
    assert result.returncode == 0
    temperatures = [-40, 125]
    expected_tc = box([0.8 + 1e-4 * (t - 27) for t in temperatures])
    expected_iztc = box([5e-6 * (1 + 50e-6 * (t - 27)) for t in temperatures])
    print(f"hand {expected_tc:.3f} and {expected_iztc:.3f} ppm/C")
    assert figures["vref_v"][0] == pytest.approx(0.8)
    assert figures["tc_ppm"][0] == pytest.approx(expected_tc, rel=1e-4)
    assert figures["iztc_tc_ppm"][0] == pytest.approx(expected_iztc, rel=1e-4)
    assert figures["line_mv_per_v"][0] == pytest.approx(2.0, rel=1e-4)


def test_fixed_code_falling_slope_reads_the_same_box(tmp_path):
    figures, result = run(tmp_path, "fixed_code", drifting_cell(-1e-4, -2e-3, -50e-6))
    expected_tc = box([0.8 - 1e-4 * (t - 27) for t in [-40, 125]])
    assert figures["tc_ppm"][0] == pytest.approx(expected_tc, rel=1e-4)
    assert figures["line_mv_per_v"][0] == pytest.approx(2.0, rel=1e-4)


def test_fixed_code_refuses_a_dead_core_in_the_sweep(tmp_path):
    figures, result = run(tmp_path, "fixed_code", drifting_cell(1e-4, 0, 0, dead_below=-20))
    assert result.returncode != 0
    assert "a dead core" in result.stdout
    assert "tc_ppm" not in figures


def releasing_cell(share):
    """The VREF branch current rises linearly as the gate line falls below VDD,
    and the pull-down gate drops once that current passes a share of 2.5 uA.

    The gate line rests at VDD - 1 V through 1 kohm, where the current is 2.5 uA."""
    return "\n".join([
        "Rg pgate gbias 1k",
        "Eg gbias VDD VDD 0 -0.30303",
        "Bi VDD VREFGND I = 2.5u * max(v(VDD) - v(pgate), 0)",
        f"Bk kick 0 V = v(VDD) / (1 + exp((2.5u * max(v(VDD) - v(pgate), 0) - {share} * 2.5u) / 10n))",
        "Rkeep VREF 0 1k",
        "Riztc IZTC 0 1",
    ])


@pytest.mark.parametrize("share", [0.6, 0.75])
def test_release_reads_the_threshold_share(tmp_path, share):
    figures, result = run(tmp_path, "release", releasing_cell(share))
    assert result.returncode == 0, result.stdout[-2000:]
    print(f"hand {share * 100:.1f} %")
    assert figures["release_pct"][0] == pytest.approx(share * 100, abs=0.5)


def test_release_fails_when_the_pull_down_never_lets_go(tmp_path):
    figures, result = run(tmp_path, "release", releasing_cell(10))
    assert "release_pct" not in figures


# A divider whose Thevenin resistance with the deck's 10 pF on VREF puts one
# pole near 100 kHz, between the deck's frequencies
TOP = 660e3
BOTTOM = 210e3
LOAD = 10e-12
PSRR_POINTS = {"psrr_10khz_db": 10e3, "psrr_100khz_db": 100e3, "psrr_1mhz_db": 1e6}


def test_psrr_reads_the_divider_pole(tmp_path):
    figures, result = run(tmp_path, "psrr", f"Rtop VDD VREF {TOP:g}\nRbottom VREF VSS {BOTTOM:g}")
    assert result.returncode == 0, result.stdout[-2000:]

    # Hand values: the divider ratio, then one pole from its two resistors in parallel
    share = BOTTOM / (TOP + BOTTOM)
    pole = 1 / (2 * math.pi * TOP * BOTTOM / (TOP + BOTTOM) * LOAD)
    print(f"divider {share:.6f}, pole {pole / 1e3:.3f} kHz")
    hand = {name: -20 * math.log10(share) + 10 * math.log10(1 + (frequency / pole) ** 2)
            for name, frequency in PSRR_POINTS.items()}
    for name in PSRR_POINTS:
        print(f"{name}: deck {figures.get(name)}, hand {hand[name]:.4f} dB")
    for name in PSRR_POINTS:
        assert figures.get(name) == [pytest.approx(hand[name], abs=0.01)]


def test_psrr_1mhz_from_100khz_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/psrr_1mhz_from_100khz.patch")
    test = "tests/test_benches.py::test_psrr_reads_the_divider_pole"
    failed = failed_tests(copy, test)
    print(failed)
    assert list(failed) == [test]
    assert "[15.3605] == [32.397" in failed[test]
