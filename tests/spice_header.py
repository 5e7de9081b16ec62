# Corner header for benches run outside signoff

import os
import re
from pathlib import Path

NETLIST = Path("build/netlists/bandgap_ref.spice")


def header(folder, seed=None, process="tt", temperature=27, vdd=3.3, passives="typ"):
    """Write the kit's model lines of a corner, typical passives and npn unless named, mismatch with a seed."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    suffix = "_mismatch" if seed is not None else ""
    lines = [f"* {process}, {passives}, seed {seed}",
             f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
             f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
             f".lib {models}/cornerRES.lib res_{passives}{suffix}",
             f".lib {models}/cornerCAP.lib cap_{passives}{suffix}",
             f".lib {models}/cornerHBT.lib hbt_{passives}{suffix}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             (f".option seed={seed} " if seed is not None else ".option ") + "method=gear rshunt=1e12",
             f".temp {temperature:g}",
             f".param vdd={vdd:g}"]
    path = Path(folder) / f"header_{process}_{passives}_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist():
    """The schematic netlist that `make netlists` writes."""
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing; run make netlists first")
    return NETLIST


def npn_group(text, node, emitter="VSS"):
    """Instance names of the npn13G2 units whose collector and base are both on node, emitter on emitter.

    Q1 and Q2 are found from their nets, never from instance names or unit
    counts, so a unit renamed or added is still counted in its group.
    """
    units = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "npn13G2" and words[0][0] in "Xx":
            if words[1] == words[2] == node and words[3] == emitter:
                units.append(words[0])
    if not units:
        raise ValueError(f"no npn13G2 unit has its collector and base on {node} and its emitter on {emitter}")
    return units
