# Plain operating point of the reference without its node sets

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlists/bandgap_ref.spice"
NODESET = ROOT / "schematics/bandgap_ref_nodeset.spice"
CONFIG = ROOT / "signoff/bandgap_ref.toml"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# Process corners as signoff's limits file names them, each with its resistor,
# capacitor and npn corner
PROCESSES = {"tt": ("typ", "typ", "typ"), "ss": ("wcs", "wcs", "wcs"), "ff": ("bcs", "bcs", "bcs")}
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [3.0, 3.3, 3.6]

# A plain operating point on the running state lands within this of the one
# started from the block's node sets
AGREE = 1e-3

DEVICE = """* {process} {temperature} C {supply} V
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.lib {models}/cornerHBT.lib hbt_{hbt}
.lib {models}/cornerDIO.lib dio_{process}
.include {models}/sg13g2_bondpad.lib
.option {options}
.temp {temperature}
.param supply={supply}
.include {netlist}
Vdd vdd 0 {{supply}}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
"""

PLAIN = """.control
op
let plain = v(vref)
echo "plain_vref_v = $&plain"
.endc
.end
"""

RUNNING = """.include {nodeset}
.control
op
let running = v(vref)
echo "running_vref_v = $&running"
.endc
.end
"""


def spice_settings():
    """The options and start-up lines that signoff gives the reference's runs."""
    settings = tomllib.loads(CONFIG.read_text())["spice"]
    return settings["options"], settings["init"]


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    match = re.search(r"^\w+_vref_v = (\S+)$", result.stdout, re.M)
    return float(match.group(1)) if match else None


def case(arguments):
    folder, process, temperature, supply, extra = arguments
    options, init = spice_settings()
    options = f"{options} {extra}".strip()
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    res, cap, hbt = PROCESSES[process]
    folder = folder / f"{process}_{temperature}_{supply:g}"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = models.parent / "osdi"
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {osdi / name}" for name in OSDI),
                                                  *init]) + "\n")
    device = DEVICE.format(process=process, temperature=temperature, supply=supply, models=models, res=res,
                           cap=cap, hbt=hbt, options=options, netlist=NETLIST)
    plain = run(folder, "plain", device + PLAIN)
    running = run(folder, "running", device + RUNNING.format(nodeset=NODESET))
    return process, temperature, supply, plain, running


def verdict(plain, running):
    """Where a plain operating point lands, against the running state."""
    if running is None:
        raise ValueError("no running state was found from the node sets")
    if plain is None:
        return "failed"
    if abs(plain - running) <= AGREE:
        return "running state"
    return f"other state, {(plain - running) * 1e3:+.1f} mV"


def main():
    parser = argparse.ArgumentParser(description="plain operating point of bandgap_ref against its running state")
    parser.add_argument("--out", default="build/plain_op", help="run folder")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--options", default="", help="ngspice options added to signoff's, such as reltol=1e-6")
    arguments = parser.parse_args()
    if not NETLIST.is_file():
        sys.exit(f"error: {NETLIST} is missing; run make netlists first")

    # Run every corner, temperature and supply
    folder = Path(arguments.out).resolve()
    cases = [(folder, *point, arguments.options) for point in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(case, cases))

    # Report each point, and fail where the running state itself was not found
    failed = False
    print(f"{'corner':8} {'temp':>5} {'supply':>6} {'plain op':>10} {'running':>10}  plain op")
    for process, temperature, supply, plain, running in results:
        try:
            outcome = verdict(plain, running)
        except ValueError as error:
            outcome = f"error: {error}"
            failed = True
        plain_text = f"{plain:.4f}" if plain is not None else "-"
        running_text = f"{running:.4f}" if running is not None else "-"
        print(f"{process:8} {temperature:5d} {supply:6.1f} {plain_text:>10} {running_text:>10}  {outcome}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
