# Resistor array ratio bench against stand-ins and the kit's mismatch figures

import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avegap import build

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import resistor_ratio as bench  # noqa: E402

BENCH = Path("benches/resistor_ratio.py")
CASES = Path("tests/cases")
SCHEMATICS = Path("schematics")
CONFIG = Path("signoff/primitives.toml")
LIMITS = Path("signoff/primitives.limits.toml")
SEEDS = range(1, 41)
WORKERS = 2
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Band that the hand comparison allows for 40 samples
HAND_BAND = (0.7, 1.4)

# The cell whose sigma is held to the hand figure: two 2.6 um segments in
# RS0, where the heads carry a tenth of the resistance
SIGMA_CELL = "bandgap_r0"

# Equal-unit ratios of the schematics, allowing for the rppd's bias
# dependence at 1 uA (4e-9 between 34 and 33 units of 10 um)
UNIT_RATIO_TOLERANCE = 1e-7


def cells():
    names = []
    for path in sorted(CASES.glob("*.toml")):
        case = tomllib.loads(path.read_text())
        if case.get("primitive") == "resistor_array":
            names.append(case["cell"])
    assert names, f"no case in {CASES} is a resistor_array"
    return names


CELLS = cells()


def strings_of(cell):
    return bench.read_strings(CASES / f"{cell}.toml")[1]


def header(folder, seed=None, corner=None):
    """A corner header as signoff writes it, with the mismatch sections and the seed when seed is given."""
    corner = corner or {"name": "tt", "process": "tt", "temp": 27, "vdd": 3.3}
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    suffix = "_mismatch" if seed is not None else ""
    passives = corner.get("res", "typ")
    lines = [f"* {corner['name']} sample {seed}",
             f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}{suffix}",
             f".lib {models}/cornerRES.lib res_{passives}{suffix}",
             f".lib {models}/cornerCAP.lib cap_{passives}{suffix}",
             f".lib {models}/cornerHBT.lib hbt_{passives}{suffix}",
             f".lib {models}/cornerDIO.lib dio_{corner['process']}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={seed or 1}",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    path = Path(folder) / f"header_{corner['name']}_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Stand-in netlists of ideal resistors

def stand_in(cell, ohms):
    """The cell as ideal resistors, each string a series of its units with the given ohms a unit."""
    ports = bench.subckt_ports(SCHEMATICS / f"{cell}.spice", cell)
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for string in strings_of(cell):
        joints = [string.plus, *(f"{string.name}_{index}" for index in range(1, string.units)), string.minus]
        for index in range(string.units):
            lines.append(f"R{string.name}_{index + 1} {joints[index]} {joints[index + 1]} {ohms[string.name]:.12g}")
    return "\n".join(lines + [".ends"]) + "\n"


def nominal_ohms(cell):
    """A plain value a unit: 100 ohm an um of segment length."""
    return {string.name: 100 * string.length for string in strings_of(cell)}


def run_bench(folder, cell, netlist, schematic=None, corner_header=None, path=None):
    """The bench as signoff starts it, on the given netlists; returns the finished process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_header = corner_header or header(folder, None)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment.update({"SIGNOFF_HEADER": str(corner_header), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(folder / "run")})
    if path is not None:
        environment["PATH"] = path
    command = [sys.executable, str(BENCH), cell]
    if schematic is not None:
        command += ["--schematic", str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    print(result.stderr.strip())
    return result


def figures(result):
    """Every 'name = number' line of the bench, which must have exited 0."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"the bench printed {line!r}"
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    return found


def stand_in_run(tmp_path, cell, measured, reference):
    (tmp_path / "cell.spice").write_text(stand_in(cell, measured))
    (tmp_path / "schematic.spice").write_text(stand_in(cell, reference))
    return figures(run_bench(tmp_path, cell, tmp_path / "cell.spice", tmp_path / "schematic.spice"))


def failed(result, message):
    print(f"exit {result.returncode}: {result.stderr.strip().splitlines()[-1:]}")
    assert result.returncode != 0
    assert message in result.stderr
    assert "error_pct" not in result.stdout


# Stand-ins of known values

@pytest.mark.parametrize("long_string", ["A", "B"])
def test_stand_in_reads_its_ratio_error_with_sign(tmp_path, long_string):
    ohms = {"A": 1000.0, "B": 1000.0}
    ohms[long_string] = 1010.0
    found = stand_in_run(tmp_path, "rarray_1to1_n8", ohms, {"A": 1000.0, "B": 1000.0})
    expected = (ohms["B"] / ohms["A"] - 1) * 100
    print(f"A {ohms['A']:g} and B {ohms['B']:g} ohm a unit: b_error_pct {found['b_error_pct']:.6f}, "
          f"hand {expected:.6f}")
    assert found["b_error_pct"] == pytest.approx(expected, abs=1e-6)
    assert found["error_pct"] == found["b_error_pct"]
    assert found["a_kohm"] == pytest.approx(4 * ohms["A"] / 1000, rel=1e-6)
    assert found["b_kohm"] == pytest.approx(4 * ohms["B"] / 1000, rel=1e-6)


def test_chains_that_share_a_ground_each_carry_the_current(tmp_path):
    reference = nominal_ohms("bandgap_r1")
    measured = {**reference, "R1B": reference["R1B"] * 1.002}
    found = stand_in_run(tmp_path, "bandgap_r1", measured, reference)
    print(f"R1B 0.2% long: {found}")
    assert found["r1b_error_pct"] == pytest.approx(0.2, abs=1e-6)
    assert found["r1a_kohm"] == pytest.approx(34 * reference["R1A"] / 1000, rel=1e-6)
    assert found["r1b_kohm"] == pytest.approx(33 * measured["R1B"] / 1000, rel=1e-6)


@pytest.mark.parametrize("tap, bottom, worst", [(0.031, -0.030, 0.031), (-0.031, 0.030, -0.031),
                                                (0.030, -0.031, -0.031), (-0.030, 0.031, 0.031)])
def test_worst_error_is_the_largest_with_its_sign(tmp_path, tap, bottom, worst):
    reference = nominal_ohms("bandgap_r0")
    measured = {**reference, "RS3": reference["RS3"] * (1 + tap / 100), "RB": reference["RB"] * (1 + bottom / 100)}
    found = stand_in_run(tmp_path, "bandgap_r0", measured, reference)
    print(f"RS3 {tap:+} %, RB {bottom:+} %: error_pct {found['error_pct']:+.6f}")
    assert found["rs3_error_pct"] == pytest.approx(tap, abs=1e-6)
    assert found["rb_error_pct"] == pytest.approx(bottom, abs=1e-6)
    for name in ("rs1", "rs2", "rs4", "rs5", "rs6"):
        assert found[f"{name}_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["error_pct"] == pytest.approx(worst, abs=1e-6)


def test_first_string_off_moves_every_ratio(tmp_path):
    reference = nominal_ohms("bandgap_r0")
    measured = {**reference, "RS0": reference["RS0"] * 1.01}
    found = stand_in_run(tmp_path, "bandgap_r0", measured, reference)
    expected = (1 / 1.01 - 1) * 100
    print(f"RS0 1% long: error_pct {found['error_pct']:.6f}, hand {expected:.6f}")
    for string in strings_of("bandgap_r0")[1:]:
        assert found[f"{string.name.lower()}_error_pct"] == pytest.approx(expected, abs=1e-6)
    assert found["error_pct"] == pytest.approx(expected, abs=1e-6)


def test_reference_ratio_comes_from_the_schematic(tmp_path):
    """A stand-in equal to the schematic's unit ratio reads zero against 34 and 33 units."""
    ohms = {"A": 2000.0, "B": 2000.0}
    (tmp_path / "cell.spice").write_text(stand_in("rarray_34to33_n67", ohms))
    found = figures(run_bench(tmp_path, "rarray_34to33_n67", tmp_path / "cell.spice"))
    print(f"34 and 33 ideal units against schematics/rarray_34to33_n67.spice: {found['b_error_pct']:.3g} %")
    assert found["b_error_pct"] == pytest.approx(0, abs=1e-5)


# Missing, failed and garbled runs

def test_missing_netlist_fails(tmp_path):
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cells.spice"), "does not exist")


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}))
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice", tmp_path / "none.spice"),
           "does not exist")


def test_run_outside_signoff_without_files_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH), "rarray_1to1_n8"], capture_output=True, text=True,
                            env=environment)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "give --header, --netlist and --folder" in result.stderr
    assert "error_pct" not in result.stdout


def test_unknown_cell_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}))
    failed(run_bench(tmp_path, "rarray_1to1_n9", tmp_path / "cell.spice"), "rarray_1to1_n9.toml")


def test_netlist_without_the_cell_fails(tmp_path):
    text = stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}).replace("rarray_1to1_n8", "rarray_other")
    (tmp_path / "cell.spice").write_text(text)
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice"), "defines rarray_1to1_n8 0 times")


def test_netlist_without_a_port_fails(tmp_path):
    text = stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}).replace(" B2 VSS\n", " VSS\n", 1)
    (tmp_path / "cell.spice").write_text(text)
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice"), "has no port b2")


def test_failed_simulation_fails(tmp_path):
    text = stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0})
    text = re.sub(r"(?m)^RB_2 (\S+) (\S+) \S+$", r"XRB_2 \1 \2 VSS nomodel w=1u l=10u", text)
    (tmp_path / "cell.spice").write_text(text)
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice"), "ngspice on")


def test_open_string_fails(tmp_path):
    text = stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0})
    text = re.sub(r"(?m)^RA_3 (\S+) (\S+) ", r"RA_3 \1 open ", text)
    (tmp_path / "cell.spice").write_text(text)
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice"), "singular matrix")


def test_missing_ngspice_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}))
    (tmp_path / "bin").mkdir()
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice", path=str(tmp_path / "bin")),
           "ngspice is not on PATH")


def fake_ngspice(folder, output, code=0):
    """A PATH folder whose ngspice prints the given lines and exits with the given code."""
    folder = Path(folder)
    folder.mkdir()
    (folder / "output.txt").write_text(output)
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit {code}\n")
    program.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


@pytest.mark.parametrize("output, message", [
    ("v(n_a1) = 1.2.3\nv(n_b1) = 4.0e-03\n", "is not a number"),
    ("v(n_a1) = nan\nv(n_b1) = 4.0e-03\n", "v(n_a1) = nan"),
    ("v(n_b1) = 4.0e-03\n", "printed 0 times"),
    ("v(n_a1) = 4.0e-03\nv(n_a1) = 4.0e-03\nv(n_b1) = 4.0e-03\n", "printed 2 times"),
    ("v(n_a1) = 4.0e-03\nv(n_b1) =\n", "printed 0 times"),
])
def test_unparsed_line_fails(tmp_path, output, message):
    (tmp_path / "cell.spice").write_text(stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}))
    path = fake_ngspice(tmp_path / "bin", output)
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice", path=path), message)


def test_ngspice_exit_code_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}))
    path = fake_ngspice(tmp_path / "bin", "v(n_a1) = 4.0e-03\nv(n_b1) = 4.0e-03\n", code=1)
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice", path=path), "exited 1")


def test_string_that_drops_nothing_fails():
    strings = strings_of("rarray_1to1_n8")
    with pytest.raises(bench.BenchError, match="string B drops 0 V"):
        bench.resistances(strings, {"a1": 4e-3, "b1": 0.0})


# Corner header without mismatch

SIGNOFF_HEADER = """* tt sample 7
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.include /kit/sg13g2_bondpad.lib
.option seed=7 
.temp 27
.param vdd=3.3
"""


def test_nominal_header_drops_mismatch_and_seed():
    text = bench.nominal_header(SIGNOFF_HEADER)
    print(text)
    assert "mismatch" not in text.split("\n", 1)[1]
    assert "seed" not in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text


def test_nominal_header_keeps_other_options():
    text = bench.nominal_header(".lib /kit/cornerRES.lib res_wcs_mismatch\n.option seed=3 method=gear rshunt=1e12\n")
    assert text == ".lib /kit/cornerRES.lib res_wcs\n.option method=gear rshunt=1e12\n"


@pytest.mark.parametrize("text, message", [
    (".lib /kit/cornerRES.lib res_typ\n.include /kit/resistors_mod_mismatch.lib\n", "outside a .lib section"),
    ("* tt\n.temp 27\n", "no .lib section"),
])
def test_header_that_cannot_be_made_nominal_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.nominal_header(text)


def test_garbled_header_fails_the_bench(tmp_path):
    (tmp_path / "cell.spice").write_text(stand_in("rarray_1to1_n8", {"A": 1000.0, "B": 1000.0}))
    (tmp_path / "header.spice").write_text("* tt\n.include /kit/resistors_mod_mismatch.lib\n.temp 27\n")
    failed(run_bench(tmp_path, "rarray_1to1_n8", tmp_path / "cell.spice", corner_header=tmp_path / "header.spice"),
           "outside a .lib section")


# Chains

def test_chains_of_the_cells():
    found = {cell: bench.chains(strings_of(cell)) for cell in CELLS}
    for cell, chains in found.items():
        print(f"{cell}: " + "; ".join(f"{chain[0].plus} to {chain[-1].minus} through {len(chain)}"
                                      for chain in chains))
    assert [[string.name for string in chain] for chain in found["bandgap_r1"]] == [["R1A"], ["R1B"]]
    assert [[string.name for string in chain] for chain in found["rarray_1to1_n8"]] == [["A"], ["B"]]
    assert [string.name for string in found["bandgap_r0"][0]] == [f"RS{index}" for index in range(7)] + ["RB"]
    assert len(found["bandgap_r0"]) == 1
    assert [string.name for string in found["bandgap_r2"][0]] == [f"RS{index}" for index in range(31, 0, -1)] + \
        ["RB", "RH"]


def chain_of(*ends):
    return [bench.String(f"R{index}", plus, minus, 1, 10.0, "rppd") for index, (plus, minus) in enumerate(ends)]


@pytest.mark.parametrize("ends, message", [
    ([("a", "x"), ("a", "y")], "both start at a"),
    ([("a", "b"), ("x", "y"), ("y", "x")], "string R1 lies on 0 chains"),
    ([("a", "x"), ("b", "x"), ("x", "c")], "string R2 lies on 2 chains"),
    ([("VSS", "a"), ("b", "c")], "starts on VSS"),
])
def test_strings_that_make_no_simple_chains_fail(ends, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.chains(chain_of(*ends))


# Schematic ratios of equal units

def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    assert {"tt", "ss_cold", "ff_hot"} <= set(found), f"{LIMITS} lacks a sign-off corner"
    return found


def schematic_resistances(folder, cell, corner, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = header(folder, seed, corner)
    strings = strings_of(cell)
    return strings, bench.simulate(folder, "schematic", cell, path, SCHEMATICS / f"{cell}.spice", strings,
                                   bench.chains(strings))


@pytest.mark.xfail(strict=True, reason=(
    "listed miss avegap:miss:equal_unit_count_ratio: bandgap_r2's RS1 over RS31 reads -1.5e-7 off 1:1 on the "
    "schematic, past the 1e-7 set from the 34 to 33 cell, because the rppd model's resistance moves with the "
    "segment's voltage"))
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_schematic_ratio_of_equal_units_is_their_count_ratio(tmp_path, corner):
    deviations = []
    for cell in CELLS:
        strings, found = schematic_resistances(tmp_path / cell, cell, corners()[corner])
        first = strings[0]
        equal = [string for string in strings[1:] if (string.length, string.model) == (first.length, first.model)]
        if not equal:
            print(f"{corner} {cell}: no string of {first.name}'s segment")
            continue

        # Compare each ratio with the count ratio and print the furthest
        for string in equal:
            ratio = found[string.name] / found[first.name]
            deviations.append((cell, string.name, first.name, ratio / (string.units / first.units) - 1))
        furthest = max((entry for entry in deviations if entry[0] == cell), key=lambda entry: abs(entry[3]))
        print(f"{corner} {cell}: {len(equal)} ratios to {first.name}, furthest {furthest[1]} off its count "
              f"ratio by {furthest[3]:.2e}")
    assert len(deviations) >= 34
    assert all(abs(deviation) < UNIT_RATIO_TOLERANCE for *_, deviation in deviations)


# Sigma by hand

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.tech"


def rppd_block(path):
    text = Path(path).read_text()
    blocks = re.findall(r"^\.subckt rppd .*?^\.ends rppd", text, re.M | re.S | re.I)
    if len(blocks) != 1:
        raise bench.BenchError(f"{path} holds {len(blocks)} rppd subckts")
    return blocks[0]


def kit_mismatch(path):
    """smm_rsh (% um), smm_w and smm_l (um^1.5) and rzspec (ohm m) of rppd, as the kit's mismatch file sets them."""
    block = rppd_block(path)
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l", "rzspec"):
        found = re.findall(rf"^\+\s*{name}\s*=\s*([^\s;]+)", block, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"{path} sets {name} of rppd {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise bench.BenchError(f"{path} sets {name} to {found[0]!r}, not a number") from None
        if not value > 0:
            raise bench.BenchError(f"{path} sets {name} to {value}")
        values[name] = value
    return values


def kit_sheet(path, section="res_typ_mismatch"):
    """rsh_rppd in ohm a square, as a section of the kit's corner file sets it."""
    text = Path(path).read_text()
    body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL {section}\s*$", text, re.M | re.S | re.I)
    found = re.findall(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", body[1] if body else "", re.M)
    if len(found) != 1:
        raise bench.BenchError(f"{path} sets rsh_rppd {len(found)} times in {section}")
    try:
        return float(found[0])
    except ValueError:
        raise bench.BenchError(f"{path} sets rsh_rppd to {found[0]!r}, not a number") from None


def squeeze(text):
    return re.sub(r"\s+", "", text)


def check_application(library, source):
    """Fail unless the kit draws each term per instance, scaled as the hand figure assumes."""
    block = squeeze(rppd_block(library))
    for line in ["sw_mman=1", "c1=1c2=1", "rc=rz", "rz=rzspec/w-(postsim>0)*rqrc/w",
                 *(f"nsmm_{term}='gauss(1,1,(mm_ok!=1?0:1))'" for term in ("rsh", "w", "l"))]:
        if line not in block:
            raise bench.BenchError(f"{library} no longer holds {line} in rppd")
    text = squeeze(Path(source).read_text())
    for line in ["weff_um=weff_um+nsig_w*sig_w+nsmm_w*smm_w/sqrt(mMod*len);",
                 "leff_um=leff_um+nsig_l*sig_l+nsmm_l*smm_l/sqrt(mMod*wid);",
                 "delr_rsh=exp(0.01*(nsig_rsh*sig_rsh+nsmm_rsh*smm_rsh/sqrt(mMod*len*wid)));"]:
        if line not in text:
            raise bench.BenchError(f"{source} no longer holds {line}")


def unit_variance(mismatch, length, width):
    """Relative variance of one segment's body, sizes in um."""
    sheet = mismatch["smm_rsh"] / 100 / math.sqrt(length * width)
    narrow = mismatch["smm_w"] / math.sqrt(length) / width
    short = mismatch["smm_l"] / math.sqrt(width) / length
    return sheet ** 2 + narrow ** 2 + short ** 2


def body_share(mismatch, sheet, length, width):
    """Share of a segment's resistance outside its two heads, which carry no mismatch."""
    body = sheet * length / width
    return body / (body + 2 * mismatch["rzspec"] / (width * 1e-6))


def string_variance(mismatch, sheet, string, width):
    share = body_share(mismatch, sheet, string.length, width)
    return share ** 2 * unit_variance(mismatch, string.length, width) / string.units


def hand_sigma_pct(mismatch, sheet, first, other, width):
    """Sigma of other over first in percent, each a series of independent segments."""
    return 100 * math.sqrt(string_variance(mismatch, sheet, first, width)
                           + string_variance(mismatch, sheet, other, width))


def agrees(simulated, hand):
    low, high = HAND_BAND
    return low < simulated / hand < high


def matched(cell):
    """The first string and the string of the cell's mismatch row in the configuration."""
    rows = [row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])
            if row.get("samples") and row["figure"].startswith(f"ratio_{cell}.")]
    assert len(rows) == 1, f"{CONFIG} has {len(rows)} mismatch rows on ratio_{cell}"
    name = re.fullmatch(rf"ratio_{cell}\.(\w+)_error_pct", rows[0]["figure"])[1]
    strings = strings_of(cell)
    other = [string for string in strings if string.name.lower() == name]
    assert len(other) == 1, f"{rows[0]['figure']} names no string of {cell}"
    return strings[0], other[0]


def width_of(cell):
    return build.check_parameters(build.read_case(CASES / f"{cell}.toml")).width


def test_kit_mismatch_is_drawn_per_segment_as_assumed():
    check_application(kit() / "ngspice/models/resistors_mod_mismatch.lib", kit() / "verilog-a/r3_cmc/r3_cmc.va")
    mismatch = kit_mismatch(kit() / "ngspice/models/resistors_mod_mismatch.lib")
    sheet = kit_sheet(kit() / "ngspice/models/cornerRES.lib")
    print(f"rppd: {mismatch}, rsh_rppd {sheet:g} ohm")


def test_hand_value():
    """Two strings of four 10 um by 1 um segments, smm_rsh 1.5 % um, smm_w = smm_l = 0.01 um^1.5,
    35 ohm a head and 260 ohm a square: a segment's body varies by
    sqrt(0.015^2/10 + 0.01^2/10 + 0.001^2) = 0.5788 %, its body is 2600 of 2670 ohm,
    so a string gives 0.9738 * 0.5788 / 2 = 0.2818 % and the ratio 0.3985 %."""
    mismatch = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "rzspec": 35e-6}
    string = bench.String("A", "A1", "A2", 4, 10.0, "rppd")
    assert hand_sigma_pct(mismatch, 260, string, string, 1.0) == pytest.approx(0.39854, abs=1e-5)


@pytest.mark.parametrize("ratio, inside", [(0.5, False), (0.69, False), (0.71, True), (1.39, True),
                                           (1.41, False), (2.0, False)])
def test_hand_band(ratio, inside):
    assert agrees(ratio * 0.6, 0.6) == inside


def test_sigma_matches_the_hand_figure(tmp_path):
    library = kit() / "ngspice/models/resistors_mod_mismatch.lib"
    check_application(library, kit() / "verilog-a/r3_cmc/r3_cmc.va")
    mismatch = kit_mismatch(library)
    sheet = kit_sheet(kit() / "ngspice/models/cornerRES.lib")

    # Print every cell's hand figure
    for cell in CELLS:
        first, other = matched(cell)
        hand = hand_sigma_pct(mismatch, sheet, first, other, width_of(cell))
        print(f"{cell}: {other.name} over {first.name}, hand {hand:.4f} %")

    # Hold the hand's resistance to the nominal schematic
    first, other = matched(SIGMA_CELL)
    width = width_of(SIGMA_CELL)
    strings, nominal = schematic_resistances(tmp_path / "nominal", SIGMA_CELL, corners()["tt"])
    for string in (first, other):
        hand = sheet * string.length / width + 2 * mismatch["rzspec"] / (width * 1e-6)
        simulated = nominal[string.name] / string.units
        print(f"{string.name}: {simulated:.2f} ohm a segment, hand {hand:.2f} ohm "
              f"(body share {body_share(mismatch, sheet, string.length, width):.4f})")
        assert simulated == pytest.approx(hand, rel=0.02)

    # Run the bench over the seeds on the schematic
    netlist = (SCHEMATICS / f"{SIGMA_CELL}.spice").resolve()
    figure = f"{other.name.lower()}_error_pct"
    print(f"{len(SEEDS)} seeds of {SIGMA_CELL} on its schematic, {WORKERS} at once")

    def sample(seed):
        folder = tmp_path / f"seed_{seed}"
        folder.mkdir()
        return figures(run_bench(folder, SIGMA_CELL, netlist, corner_header=header(folder, seed)))[figure]

    with ThreadPoolExecutor(WORKERS) as pool:
        values = list(pool.map(sample, SEEDS))
    simulated = statistics.stdev(values)
    hand = hand_sigma_pct(mismatch, sheet, first, other, width)
    print(f"{SIGMA_CELL} {other.name} over {first.name}: sigma {simulated:.4f} % over {len(values)} seeds, "
          f"hand {hand:.4f} %, ratio {simulated / hand:.3f}, mean {statistics.fmean(values):+.4f} %")
    assert agrees(simulated, hand)


# Missing and garbled kit files

def test_kit_mismatch_file_without_a_parameter_fails(tmp_path):
    text = (kit() / "ngspice/models/resistors_mod_mismatch.lib").read_text()
    block = rppd_block(kit() / "ngspice/models/resistors_mod_mismatch.lib")
    path = tmp_path / "resistors_mod_mismatch.lib"
    path.write_text(text.replace(block, re.sub(r"(?m)^\+smm_w=.*\n", "", block)))
    with pytest.raises(bench.BenchError, match="sets smm_w of rppd 0 times"):
        kit_mismatch(path)


def test_kit_mismatch_file_with_a_garbled_value_fails(tmp_path):
    text = (kit() / "ngspice/models/resistors_mod_mismatch.lib").read_text()
    block = rppd_block(kit() / "ngspice/models/resistors_mod_mismatch.lib")
    path = tmp_path / "resistors_mod_mismatch.lib"
    path.write_text(text.replace(block, re.sub(r"(?m)^\+smm_rsh=\S+", "+smm_rsh=one.5", block)))
    with pytest.raises(bench.BenchError, match="not a number"):
        kit_mismatch(path)
    path.write_text(text.replace(block, re.sub(r"(?m)^\+smm_rsh=\S+", "+smm_rsh=0", block)))
    with pytest.raises(bench.BenchError, match="to 0.0"):
        kit_mismatch(path)


def test_kit_that_draws_mismatch_otherwise_fails(tmp_path):
    library = kit() / "ngspice/models/resistors_mod_mismatch.lib"
    text = library.read_text()
    block = rppd_block(library)
    path = tmp_path / "resistors_mod_mismatch.lib"
    path.write_text(text.replace(block, block.replace("nsmm_w='gauss(1, 1,", "nsmm_w='gauss(1, 2,")))
    with pytest.raises(bench.BenchError, match="no longer holds nsmm_w"):
        check_application(path, kit() / "verilog-a/r3_cmc/r3_cmc.va")

    source = tmp_path / "r3_cmc.va"
    source.write_text((kit() / "verilog-a/r3_cmc/r3_cmc.va").read_text().replace("smm_l/sqrt(mMod*wid)",
                                                                                 "smm_l/sqrt(mMod*len)"))
    with pytest.raises(bench.BenchError, match="no longer holds leff_um"):
        check_application(library, source)


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_mismatch(tmp_path / "resistors_mod_mismatch.lib")
    with pytest.raises(FileNotFoundError):
        kit_sheet(tmp_path / "cornerRES.lib")
    with pytest.raises(bench.BenchError, match="sets rsh_rppd 0 times"):
        kit_sheet(kit() / "ngspice/models/cornerRES.lib", "res_nokit")
