# npn_array bench against ideal diodes

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path("benches/npn_array.sp")
CELLS = sorted(path.stem for path in Path("tests/cases").glob("npn_array_*.toml"))


def stub(cell, centre_area, outer_area):
    return "\n".join([
        f".subckt {cell} C1 B1 E1 C2 B2 E2 VSS",
        f"D1 B1 E1 ideal area={centre_area}",
        f"D2 B2 E2 ideal area={outer_area}",
        ".ends",
    ])


def run(tmp_path, temperature, centre_area=1, outer_area=8):
    """Run the bench on ideal diodes of the given areas and return its ratios."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, *body = DECK.read_text().splitlines()
    deck = [title, ".model ideal D(IS=1e-16 N=1 RS=0)", f".temp {temperature}"]
    deck += [stub(cell, centre_area, outer_area) for cell in CELLS]
    path = tmp_path / "bench.sp"
    path.write_text("\n".join(deck + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    values = [float(value) for value in re.findall(r"^dvbe_ratio = (\S+)", result.stdout, re.M)]
    print(f"{temperature} C, areas {centre_area}:{outer_area}: {values}")
    assert result.returncode == 0, result.stderr
    assert len(values) == len(CELLS), result.stdout
    return values


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_ideal_pair_reads_one(tmp_path, temperature):
    for value in run(tmp_path, temperature):
        assert value == pytest.approx(1.0, abs=1e-4)


def test_other_ratio_reads_its_logarithm(tmp_path):
    for value in run(tmp_path, 27, outer_area=16):
        assert value == pytest.approx(4 / 3, abs=1e-4)


def test_swapped_groups_read_negative(tmp_path):
    for value in run(tmp_path, 27, centre_area=8, outer_area=1):
        assert value == pytest.approx(-1.0, abs=1e-4)
