# Reference schematic against the sizing and the benches' nets

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from spice_header import npn_group

SCHEMATIC = Path("schematics/bandgap_ref.sch")
SIZING = Path("schematics/bandgap_ref_sizing.toml")
PORTS = ["VDD", "VSS", "VREF", "VREFGND", "IZTC"] + [f"TRIM_MAG[{bit}]" for bit in range(4, -1, -1)] \
    + [f"TRIM_RATIO[{bit}]" for bit in range(2, -1, -1)]

# Nets that the benches force or probe, by the names the layout will label
PROBED = ["pgate", "pcas", "sense", "kick", "a", "tap"]


def instance_attributes(path):
    """Return {instance name: {attribute: value}} of an xschem file."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such schematic")
    text = path.read_text()
    instances = {}
    for match in re.finditer(r"^C \{[^}]*\} [^{]*\{(.*?)\}", text, re.M | re.S):
        attributes = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", match.group(1)))
        if "name" in attributes:
            instances[attributes["name"]] = {key: value.strip('"') for key, value in attributes.items()}
    return instances


def netlist(tmp_path):
    """Netlist the schematic with xschem in batch and return its joined lines."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = Path("schematics/xschemrc").resolve()
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(tmp_path), str(SCHEMATIC)],
                   check=True, capture_output=True, timeout=120, env={**os.environ, "HOME": str(home)})
    text = (tmp_path / "bandgap_ref.spice").read_text()
    return text.replace("\n+", "").splitlines()


def test_resistor_lengths_follow_sizing():
    sizing = tomllib.loads(SIZING.read_text())["resistors"]
    instances = instance_attributes(SCHEMATIC)
    for key, length in sizing.items():
        drawn = float(instances[key.upper()]["l"]) * 1e6
        print(f"{key}: sizing {length} um, drawn {drawn:.2f} um")
        assert drawn == pytest.approx(length, abs=0.005)


def test_missing_schematic_is_named(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing.sch"):
        instance_attributes(tmp_path / "nothing.sch")


def test_netlist_ports_devices_and_labels(tmp_path):
    lines = netlist(tmp_path)
    subckt = next(line for line in lines if line.startswith(".subckt"))
    print(subckt)
    assert subckt.split()[2:] == PORTS

    devices = [line for line in lines if line.startswith("X")]
    nets = {node for line in devices for node in line.split()[1:5]}
    print(f"{len(devices)} devices, {len(nets)} nets")
    assert not [net for net in nets if re.fullmatch(r"net\d+", net)]
    for net in PROBED:
        assert net in nets

    # Q1 and Q2 as the sizing's unit counts, each unit a separate instance at
    # the kit's self-heating default, found by their nets, and no multiplier on
    # any device
    design = tomllib.loads(SIZING.read_text())["design"]
    units = [line for line in devices if " npn13G2 " in line]
    text = "\n".join(lines)
    groups = {node: npn_group(text, node) for node in ("a", "qb")}
    print(f"Q1 on a: {len(groups['a'])} units, Q2 on qb: {len(groups['qb'])} units")
    assert len(groups["a"]) == design["q1_units"] == 4
    assert len(groups["qb"]) == design["q2_units"] == 32
    assert len(units) == len(groups["a"]) + len(groups["qb"])
    assert all(line.split()[3:5] == ["VSS", "VSS"] for line in units)
    assert all(line.endswith("Nx=1") and "selft" not in line for line in units)
    assert all(re.search(r"\bm=1\b", line) for line in devices if "m=" in line)


def test_npn_groups_come_from_nets():
    # A unit named XQ1 on the Q2 nets counts in Q2, a line continued with + is
    # joined first, and a unit whose emitter is off VSS is in neither group
    text = "\n".join(["XQ1 qb qb VSS VSS npn13G2 Nx=1", "XQ2_1 a a VSS VSS npn13G2 Nx=1",
                      "XQ2_2 a", "+ a VSS VSS npn13G2 Nx=1", "XQ2_3 a a tap VSS npn13G2 Nx=1",
                      "XR1 a VSS rppd w=1e-6 l=1e-6"])
    groups = {node: npn_group(text, node) for node in ("a", "qb")}
    print(groups)
    assert groups == {"a": ["XQ2_1", "XQ2_2"], "qb": ["XQ1"]}
    assert npn_group(text, "a", emitter="tap") == ["XQ2_3"]
    with pytest.raises(ValueError, match="on tap"):
        npn_group(text, "tap")
