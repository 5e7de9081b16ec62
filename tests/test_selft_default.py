# Operating point of the reference with the kit's npn self-heating default

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from spice_header import header, netlist, npn_group

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
OPTRAN = "optran 1 1 1 100n 300u 0"
NODESET = Path("schematics/bandgap_ref_nodeset.spice").resolve()

# A mismatch sample at tt whose operating point ended in NaN with selft=1
# under the two-stage gate drive, and converges under the single-stage one
SEEDS = [18]

DECK = """operating point, {name}
.include {header}
.include {netlist}
.option {options}
.param supply=3.3
Vdd vdd 0 {{supply}}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
.include {nodeset}
.control
op
let running = v(vref)
echo "running_vref_v = $&running"
.endc
.end
"""

# The benches' options, and the microvolt benches' tolerances
BENCH = "reltol=1e-4 itl1=1000 itl2=1000"
TIGHT = "reltol=1e-6 vntol=1e-9 abstol=1e-15"


def npn_units(text):
    return re.findall(r"^X\S+ .* npn13G2 .*$", text, re.M)


def unit_count():
    """Units of Q1 and Q2 in the sizing, checked against the groups found from their nets."""
    design = tomllib.loads(Path("schematics/bandgap_ref_sizing.toml").read_text())["design"]
    text = netlist().read_text()
    assert len(npn_group(text, "a")) == design["q1_units"]
    assert len(npn_group(text, "qb")) == design["q2_units"]
    return design["q1_units"] + design["q2_units"]


def without_self_heating(folder):
    """The schematic netlist with every npn13G2 at selft=0, for comparison."""
    text = netlist().read_text()
    units = npn_units(text)
    assert len(units) == unit_count(), f"the schematic netlist holds {len(units)} npn units"
    path = folder / "bandgap_ref_selft0.spice"
    path.write_text(re.sub(r"npn13G2 Nx=1$", "npn13G2 Nx=1 selft=0", text, flags=re.M))
    return path


def run_op(folder, name, deck, init=()):
    """Run one operating point deck with the kit's OSDI models and return VREF."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {osdi / item}" for item in OSDI),
                                                  *init]) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    match = re.search(r"^running_vref_v = (\S+)$", result.stdout, re.M)
    assert match, f"{name}: no operating point\n{result.stdout[-1500:]}"
    return float(match.group(1))


def test_schematic_keeps_the_kit_default():
    units = npn_units(netlist().read_text())
    print("\n".join(units))
    assert len(units) == unit_count()
    assert not [unit for unit in units if "selft" in unit]


@pytest.mark.parametrize("seed", SEEDS)
def test_operating_point_with_self_heating(tmp_path, seed):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = DECK.format(name=f"seed {seed}", header=header(tmp_path, seed), netlist=netlist().resolve(),
                       options=BENCH, nodeset=NODESET)
    value = run_op(tmp_path, "op", deck, init=[OPTRAN])
    print(f"seed {seed}: {value:.6f} V")
    assert 0.72 < value < 0.88


def test_self_heating_moves_vref_little_at_tt(tmp_path):
    """VREF with the kit's selft=1 against selft=0, nominal tt, mid codes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    values = {}
    for name, path in (("selft=0", without_self_heating(tmp_path)), ("selft=1", netlist().resolve())):
        deck = DECK.format(name=name, header=header(tmp_path), netlist=path, options=TIGHT, nodeset=NODESET)
        values[name] = run_op(tmp_path, name.replace("=", ""), deck, init=[OPTRAN])
    shift = (values["selft=1"] - values["selft=0"]) * 1e6
    print(f"VREF {values['selft=0']:.6f} V with selft=0, {values['selft=1']:.6f} V with selft=1, {shift:+.1f} uV")
    assert abs(shift) < 200
