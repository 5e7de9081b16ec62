# Reference schematic and node set generators against their committed views

import importlib.util
from pathlib import Path

import pytest

from spice_header import netlist


def load(name):
    spec = importlib.util.spec_from_file_location(name, Path("schematics") / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sheet = load("bandgap_ref_sheet")
nodeset = load("bandgap_ref_nodeset")


def test_sheet_matches_committed(tmp_path):
    sheet.main(["schematics/bandgap_ref_sizing.toml", "--out", str(tmp_path)])
    built = (tmp_path / "bandgap_ref.sch").read_text()
    assert built == Path("schematics/bandgap_ref.sch").read_text()


@pytest.mark.parametrize("text, message", [
    ("[resistors]\nr1a = 1782.9\n", "no r1b"),
    ("[resistors]\nr1a = 1782.9\nr1b = -1\n", "positive"),
    ("[resistors]\nr1a = 1782.9\nr1b = \"long\"\n", "positive"),
    ("[resistors\n", "sizing.toml"),
    ("[resistors]\nr1a = 1782.9\nr1b = 1730.96\n", "no design"),
    ("[resistors]\nr1a = 1782.9\nr1b = 1730.96\n[design]\nq1_units = 4\n", "no q2_units"),
    ("[resistors]\nr1a = 1782.9\nr1b = 1730.96\n[design]\nq1_units = 0\nq2_units = 32\n", "positive whole"),
    ("[resistors]\nr1a = 1782.9\nr1b = 1730.96\n[design]\nq1_units = 4\nq2_units = 3.5\n", "positive whole"),
])
def test_sheet_refuses_bad_sizing(tmp_path, text, message):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    with pytest.raises(SystemExit, match=message):
        sheet.main([str(sizing), "--out", str(tmp_path)])


def test_sheet_refuses_missing_sizing(tmp_path):
    with pytest.raises(SystemExit, match="nothing.toml"):
        sheet.main([str(tmp_path / "nothing.toml"), "--out", str(tmp_path)])


def test_nodeset_matches_committed(tmp_path):
    out = tmp_path / "nodeset.spice"
    nodeset.main([str(netlist()), "--out", str(out)])
    assert out.read_text() == Path("schematics/bandgap_ref_nodeset.spice").read_text()


def test_nodeset_covers_every_internal_net():
    nets = nodeset.internal_nets(netlist())
    text = Path("schematics/bandgap_ref_nodeset.spice").read_text()
    print(f"{len(nets)} internal nets: {' '.join(nets)}")
    for net in nets:
        assert f"v(xdut.{net})={{bandgap_ref_{net}}}" in text, net


def test_nodeset_refuses_netlist_without_block(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit bandgap_ref"):
        nodeset.internal_nets(path)


def test_nodeset_refuses_a_dead_core(tmp_path):
    # Without Q1, every npn unit whose collector and base are on node a, the
    # core cannot run, so no operating point is its running state
    lines = netlist().read_text().splitlines()
    kept = [line for line in lines if not (" npn13G2 " in line and line.split()[1:3] == ["a", "a"])]
    print(f"{len(lines) - len(kept)} units of Q1 removed")
    assert len(lines) - len(kept) == 4
    dead = tmp_path / "dead.spice"
    dead.write_text("\n".join(kept) + "\n")
    with pytest.raises(SystemExit, match="not the running state|gave no value"):
        nodeset.main([str(dead), "--out", str(tmp_path / "nodeset.spice")])


def test_supply_relative_choice():
    low = {"top": 2.562, "core": 0.667}
    high = {"top": 2.862, "core": 0.668}
    text = nodeset.node_sets(low, high)
    print(text)
    assert "bandgap_ref_top={supply-0.738}" in text
    assert "bandgap_ref_core=0.667" in text
    assert "set bandgap_ref_nodes = ( top core )" in text
