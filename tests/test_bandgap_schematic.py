# Reference schematic against the sizing and the benches' nets

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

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

    # Nine npn units as separate instances at the kit's self-heating default, and
    # no multiplier on any device
    units = [line for line in devices if " npn13G2 " in line]
    assert len(units) == 9
    assert all(line.endswith("Nx=1") and "selft" not in line for line in units)
    assert all(re.search(r"\bm=1\b", line) for line in devices if "m=" in line)
