# The supply deck's start-up current against the sense resistor's current

from pathlib import Path

import pytest

from spice_header import header, netlist
from test_noise_estimate import ngspice

DECK = Path("benches/supply.sp")
PROBES = """
let sense_resistor = abs(@n.xdut.xrs1.nr1[ibody]) * 1e6
echo "sense_resistor_ua = $&sense_resistor"
let pull_up = abs(@n.xdut.xmpu.nsg13_hv_pmos[ids]) * 1e6
echo "pull_up_ua = $&pull_up"
let held = abs(@n.xdut.xmsh.nsg13_hv_pmos[ids]) * 1e6
echo "held_ua = $&held"
"""


def run_supply(folder, cell_netlist):
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(".include schematics/", f".include {Path('schematics').resolve()}/")
    body = body.replace("\n.endc", PROBES + ".endc", 1)
    deck = folder / "supply.sp"
    deck.write_text(f"{title} at tt\n.include {header(folder)}\n.include {cell_netlist}\n{body}")
    return ngspice(folder, deck)


def test_startup_current_is_the_sense_resistor_current(tmp_path):
    figures = run_supply(tmp_path, netlist().resolve())
    print(figures)

    # Everything the sense copy and the held copy deliver leaves through RS1,
    # because the inverter's gate draws nothing
    by_resistor = figures["sense_resistor_ua"] + figures["pull_up_ua"]
    assert figures["startup_ua"] == pytest.approx(by_resistor, rel=1e-3)

    # The sense copy is one unit and the held copy half of one
    assert figures["held_ua"] == pytest.approx(figures["startup_ua"] / 3, rel=0.25)


def test_startup_current_missing_devices_print_no_figure(tmp_path):
    # A block without the start-up's devices must not read as drawing nothing
    text = netlist().read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("XMS ", "XMSH "))) + "\n")
    figures = run_supply(tmp_path, cut.resolve())
    print(figures)
    assert "startup_ua" not in figures
