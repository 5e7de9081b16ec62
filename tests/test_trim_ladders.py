# Trim ladder and tap tree schematics against the sizing

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from test_bandgap_schematic import netlist
from tests.patching import failed_tests, patched_copy

SIZING = Path("schematics/bandgap_ref_sizing.toml")
SCRIPT = "schematics/trim_ladders.py"
VIEWS = ["trim_magnitude.sch", "trim_ratio.sch", "trim_magnitude.sym", "trim_ratio.sym"]
RPPD_END = 70.0
RPPD_PER_UM = 256.92


def subcircuits(lines):
    """{name: [device lines]} of every subcircuit in a netlist."""
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and words and words[0].startswith("X"):
            current.append(words)
    return cells


def selected_tap(devices, output, code, bits):
    """Follow the switches that the code turns on from the tree's output to a ladder node."""
    switches = [words for words in devices if re.match(r"XMS\d+_\d+$", words[0])]
    node = output
    for level in range(bits - 1, -1, -1):
        bit = (code >> level) & 1
        gate = f"D{level}" if bit else f"DN{level}"
        on = [words for words in switches if words[1] == node and words[2] == gate]
        assert len(on) == 1, f"code {code}: {len(on)} switches on below {node} at level {level}"
        node = on[0][3]
    return node


def length(words):
    return float(re.search(r"\bl=(\S+)", " ".join(words)).group(1)) * 1e6


def test_taps_follow_the_codes(tmp_path):
    cells = subcircuits(netlist(tmp_path))
    magnitude, ratio = cells["trim_magnitude"], cells["trim_ratio"]
    for code in range(32):
        expected = "TOP" if code == 31 else f"tap{code}"
        assert selected_tap(magnitude, "OUT", code, 5) == expected
    for code in range(8):
        expected = "TOP" if code == 0 else f"tap{code}"
        assert selected_tap(ratio, "SENSE", code, 3) == expected
    print("every magnitude and ratio code selects its own tap")

    # One inverter for each bit
    for devices, bits in ((magnitude, 5), (ratio, 3)):
        inverters = [words for words in devices if re.match(r"XMI[NP]\d$", words[0])]
        assert len(inverters) == 2 * bits


def test_ladders_follow_the_sizing(tmp_path):
    design = tomllib.loads(SIZING.read_text())
    cells = subcircuits(netlist(tmp_path))

    # PTAT current steps: 1/R below the sensed tap is linear in the code
    ratio = {words[0]: words for words in cells["trim_ratio"] if words[0].startswith("XR")}
    pieces = [length(ratio[f"XRS{index}"]) for index in range(7)] + [length(ratio["XRB"])]
    assert pieces[:7] == pytest.approx(design["ratio_ladder"]["segments"], abs=0.005)
    ohms = [RPPD_END + RPPD_PER_UM * piece for piece in pieces]
    below = [sum(ohms[code:]) for code in range(8)]
    conductance = [1 / value for value in below]
    steps = [(upper - lower) / conductance[4] for lower, upper in zip(conductance, conductance[1:])]
    print("PTAT steps, % of the nominal: " + " ".join(f"{step * 100:.3f}" for step in steps))
    assert steps == pytest.approx([design["trim"]["ratio_step_pct"] / 100] * 7, rel=0.01)

    # Magnitude: 31 equal segments above the fixed rppd and rhigh parts
    magnitude = {words[0]: words for words in cells["trim_magnitude"] if words[0].startswith("XR")}
    segments = [length(magnitude[f"XRS{index}"]) for index in range(1, 32)]
    assert set(segments) == {design["magnitude_ladder"]["segment"]}
    assert length(magnitude["XRB"]) == pytest.approx(design["magnitude_ladder"]["bottom"], abs=0.005)
    assert " rhigh " in " ".join(magnitude["XRH"]) + " "


def test_broken_sizing_is_refused(tmp_path):
    good = SIZING.read_text()
    cases = {
        "six segments": re.sub(r"(segments = \[.*), [0-9.]+\]", r"\1]", good, count=1),
        "negative": re.sub(r"^segment = ", "segment = -", good, count=1, flags=re.M),
        "missing": good.replace("[magnitude_ladder]", "[other]"),
        "garbled": re.sub(r"^(bottom = [0-9.]+)$", r"\1x", good, count=1, flags=re.M),
    }
    for name, text in cases.items():
        assert text != good, name
        path = tmp_path / f"{name.replace(' ', '_')}.toml"
        path.write_text(text)
        result = subprocess.run([sys.executable, SCRIPT, str(path), "--out", str(tmp_path / "out")],
                                capture_output=True, text=True)
        print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode != 0
        assert str(path) in result.stderr


def type_out(sizing, out):
    return subprocess.run([sys.executable, SCRIPT, str(sizing), "--out", str(out)], capture_output=True, text=True)


def test_committed_views_are_the_generated_ones(tmp_path):
    result = type_out(SIZING, tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    differing = []
    for name in VIEWS:
        generated, committed = (tmp_path / name).read_bytes(), (Path("schematics") / name).read_bytes()
        print(f"{name}: {len(generated)} bytes typed out, {len(committed)} committed, equal {generated == committed}")
        if generated != committed:
            differing.append(name)
    assert not differing, f"{', '.join(differing)} differ from the typed-out views"


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_views_need_a_readable_sizing(tmp_path, name):
    path = tmp_path / "sizing.toml"
    if name == "garbled":
        path.write_text(SIZING.read_text().replace("[magnitude_ladder]", "[magnitude_ladder"))
    result = type_out(path, tmp_path / "out")
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and str(path) in result.stderr
    assert not (tmp_path / "out").exists()


def test_reversed_tap_tree_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/tap_tree_bits_reversed.patch")
    test = "tests/test_trim_ladders.py::test_committed_views_are_the_generated_ones"
    failed = failed_tests(copy, test)
    assert list(failed) == [test]
    assert "trim_magnitude.sch, trim_ratio.sch differ" in failed[test]
