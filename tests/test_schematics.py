# Typed-out array netlists

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

CASES = sorted(Path("tests/cases").glob("npn_array_*.toml"))


@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_committed_netlist_is_the_generated_one(case):
    text = subprocess.run([sys.executable, "schematics/npn_array.py", str(case)], check=True,
                          capture_output=True, text=True).stdout
    assert Path(f"schematics/{case.stem}.spice").read_text() == text


# Q1 and Q2 units by the grid's side
GROUP_SIZES = {3: (1, 8), 6: (4, 32)}


@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_one_instance_a_unit_and_no_multiplier(case):
    parameters = tomllib.loads(case.read_text()).get("parameters", {})
    q1, q2 = GROUP_SIZES[parameters.get("grid", 3)]
    lines = Path(f"schematics/{case.stem}.spice").read_text().splitlines()
    units = [line for line in lines if re.match(r"XQ\S* \S+ \S+ \S+ VSS npn13G2 Nx=\d$", line)]
    print(f"{case.stem}: {len(units)} units, {q1} and {q2} wanted")
    assert len(units) == q1 + q2 == len(lines) - 3
    assert sum(re.match(r"XQ1(_\d+)? C1 B1 E1 VSS ", line) is not None for line in units) == q1
    assert sum(re.match(r"XQ2_\d+ C2 B2 E2 VSS ", line) is not None for line in units) == q2
    assert len({line.split()[0] for line in units}) == len(units)
    assert {line.split()[-1] for line in units} == {f"Nx={parameters.get('nx', 1)}"}
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in lines)
    assert lines[1] == f".subckt {case.stem} C1 B1 E1 C2 B2 E2 VSS"


@pytest.mark.parametrize("table, parameter", [("[parameters]\nnx = 1.5\n", "nx must be"),
                                              ("[parameters]\nny = 2\n", "no parameter ny"),
                                              ("[parameters]\ngrid = 4\n", "grid must be 3 or 6")])
def test_bad_case_is_refused(tmp_path, table, parameter):
    path = tmp_path / "npn_array_nx3.toml"
    path.write_text(f'cell = "npn_array_nx3"\nprimitive = "npn_array"\n{table}')
    result = subprocess.run([sys.executable, "schematics/npn_array.py", str(path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith(f"error: {path}: ") and parameter in result.stderr


MOS_CASES = sorted(path for path in Path("tests/cases").glob("*.toml") if '"mos_' in path.read_text())


@pytest.mark.parametrize("case", MOS_CASES, ids=lambda path: path.stem)
def test_committed_mos_netlist_is_the_generated_one(case):
    text = subprocess.run([sys.executable, "schematics/mos_array.py", str(case)], check=True,
                          capture_output=True, text=True).stdout
    assert Path(f"schematics/{case.stem}.spice").read_text() == text


@pytest.mark.parametrize("case", MOS_CASES, ids=lambda path: path.stem)
def test_one_instance_a_finger_and_no_multiplier(case):
    lines = Path(f"schematics/{case.stem}.spice").read_text().splitlines()
    fingers = [line for line in lines if re.match(r"XM\S+ \S+ \S+ S \S+ sg13_hv_[np]mos w=\S+u l=\S+u$", line)]
    assert len(fingers) == len(lines) - 3
    assert not any(re.search(r"\b(m|ng)\s*=", line, re.I) for line in lines)
    assert lines[1].startswith(f".subckt {case.stem} S DA DB G")


def test_bad_mos_case_is_refused(tmp_path):
    path = tmp_path / "nmirror_bad.toml"
    path.write_text('cell = "nmirror_bad"\nprimitive = "mos_mirror"\n[parameters]\nfingers = 3\n')
    result = subprocess.run([sys.executable, "schematics/mos_array.py", str(path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith(f"error: {path}: fingers must be even")
