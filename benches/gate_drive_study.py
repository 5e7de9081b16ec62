#!/usr/bin/env python3
# Gate-drive and mirror-noise options for the reference, on the nominal corners

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from avegap import area  # noqa: E402

BEFORE = ROOT / "benches/gate_drive_study_before.spice"
BEFORE_NODESET = ROOT / "benches/gate_drive_study_before_nodeset.spice"
CHOSEN = ROOT / "build/netlists/bandgap_ref.spice"
NODESET = ROOT / "schematics/bandgap_ref_nodeset.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
CORNERS = {"tt": ("tt", "typ", 27, 3.3), "ss_cold": ("ss", "wcs", -40, 3.0), "ff_hot": ("ff", "bcs", 125, 3.6)}
GATE_LINE = ["XMN", "XMA", "XMB", "XMR", "XMI1", "XMI2", "XMT", "XMS"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# The single-stage current-mirror op-amp on the gate line, degenerated units,
# as first tried; each option below changes some of these. The options start
# from a plain operating point, because their nodes differ from the node sets
# of the landed circuit.
BASE = dict(unit_w=16, unit_l=16, unit_ng=4, res_w=1, res_l=770, cas_w=2, cas_l=40, pair_w=200, pair_l=10,
            pair_ng=20, pair_bulk="tail", n_w=8, n_l=64, n_ng=2, p_w=8, p_l=64, p_ng=2, cap="cmim", cap_side=30,
            tail_units=1, tail_cascode=True)

OPTIONS = [
    ("A", "single-stage mirror op-amp on pgate, 30 um cmim to VDD, 200 kOhm units", {}),
    ("B", "A with the pair's bulk on VDD and no tail cascode", dict(pair_bulk="VDD", tail_cascode=False,
                                                                     cas_w=1, cas_l=80)),
    ("C", "A with no tail cascode", dict(tail_cascode=False, cas_w=1, cas_l=80)),
    ("D", "A with a 60 um cmim", dict(cap_side=60)),
    ("E", "A with NMOS mirrors 32/64 and PMOS mirror 16/128", dict(n_w=32, n_ng=8, p_w=16, p_l=128, p_ng=4)),
    ("F", "E with a 5 uA tail and a 60 um cmim", dict(n_w=32, n_ng=8, p_w=16, p_l=128, p_ng=4, tail_units=2,
                                                      cap_side=60)),
    ("G", "F with PMOS mirror 8/64 and a 45 um cmim", dict(n_w=32, n_ng=8, tail_units=2, cap_side=45)),
    ("H", "F with PMOS mirror 8/32 and a 45 um cmim", dict(n_w=32, n_ng=8, p_l=32, tail_units=2, cap_side=45)),
    ("I", "G with a 56 um PMOS gate capacitor", dict(n_w=32, n_ng=8, tail_units=2, cap="mos", cap_side=56,
                                                     cas_w=1, cas_l=80)),
    ("J", "I with a 40 um PMOS capacitor and 300 kOhm units", dict(n_w=32, n_ng=8, tail_units=2, cap="mos",
                                                                   cap_side=40, cas_w=1, cas_l=80, res_l=1155)),
    ("K", "J with a 56 um capacitor and pair 280/10", dict(n_w=32, n_ng=8, tail_units=2, cap="mos", cap_side=56,
                                                           cas_w=1, cas_l=80, res_l=1155, pair_w=280,
                                                           pair_ng=28)),
]

HEADER = """{title}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.lib {models}/cornerHBT.lib hbt_{passive}
.option method=gear rshunt=1e12 reltol=1e-4 itl1=1000 itl2=1000
.temp {temperature}
.param vdd={supply} supply={supply}
.include {netlist}
{nodeset}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
"""

FIGURES = """Vdd vdd 0 dc {{vdd}} ac 1
Cload vref 0 10p
.option sqrnoise
.control
op
let vrun = v(vref)
echo "vref = $&vrun"
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
noise v(vref) vdd dec 20 0.1 10
setplot previous
let power = integ(onoise_spectrum)
let rms = sqrt(power[length(power) - 1]) * 1e6
echo "noise_uv = $&rms"
setplot op1
ac lin 1 10e3 10e3
let psrr = -db(v(vref))
echo "psrr_10khz_db = $&psrr"
ac lin 1 100e3 100e3
let psrr = -db(v(vref))
echo "psrr_100khz_db = $&psrr"
ac lin 1 1e6 1e6
let psrr = -db(v(vref))
echo "psrr_1mhz_db = $&psrr"
.endc
.end
"""

STABILITY = """Vdd vdd 0 {{vdd}}
Iprobe 0 xdut.pgate dc 0 ac 1
Chold_a xdut.a 0 1e-18
Chold_tap xdut.tap 0 1e-18
.control
ac dec 40 1 1e9
let zloop = v(xdut.pgate)
alter chold_a capacitance = 1
alter chold_tap capacitance = 1
ac dec 40 1 1e9
let zdead = v(xdut.pgate)
let loop = zdead / ac1.zloop - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let margin = 180 + unity_deg
echo "phase_margin_deg = $&margin"
let unity_khz = unity_hz / 1e3
echo "unity_khz = $&unity_khz"
.endc
.end
"""


def option_netlist(before, changes):
    """The before netlist with its op-amp and mirror replaced as one option sets them."""
    p = {**BASE, **changes}
    head, rest = before.split(".ends", 1)
    out = []
    unit = f"sg13_hv_pmos w={p['unit_w']}u l={p['unit_l']}u ng={p['unit_ng']} m=1"
    resistor = f"rppd w={p['res_w']}e-6 l={p['res_l']}e-6 m=1 b=0"
    nmos = f"sg13_hv_nmos w={p['n_w']}u l={p['n_l']}u ng={p['n_ng']} m=1"
    pmos = f"sg13_hv_pmos w={p['p_w']}u l={p['p_l']}u ng={p['p_ng']} m=1"
    pair = f"sg13_hv_pmos w={p['pair_w']}u l={p['pair_l']}u ng={p['pair_ng']} m=1"
    for line in head.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in GATE_LINE or name == "XMSH":
            drain = "tail" if name == "XMT" and not p["tail_cascode"] else words[1]
            length = 2 * p["res_l"] if name == "XMSH" else p["res_l"]
            source = f"{name.lower()}_s"
            out += [f"{name} {drain} pgate {source} VDD {unit}",
                    f"XRD{name[2:]} VDD {source} VSS rppd w={p['res_w']}e-6 l={length}e-6 m=1 b=0"]
            if name == "XMT":
                for index in range(2, p["tail_units"] + 1):
                    drain = "tail" if not p["tail_cascode"] else f"st{index}"
                    out += [f"XMT{index} {drain} pgate xmt{index}_s VDD {unit}",
                            f"XRDT{index} VDD xmt{index}_s VSS {resistor}"]
                    if p["tail_cascode"]:
                        out.append(f"XMCT{index} tail pcas st{index} VDD sg13_hv_pmos w=8u l=2u ng=2 m=1")
        elif name in ("XM6", "XM7", "XRZ", "XCC", "XMPP", "XMNP", "XMKX", "XM4") or \
                (name == "XMCT" and not p["tail_cascode"]):
            continue
        elif name == "XMPC":
            out.append(f"XMPC pcas pcas VDD VDD sg13_hv_pmos w={p['cas_w']}u l={p['cas_l']}u ng=1 m=1")
        elif name in ("XM1", "XM2"):
            drain, gate = ("d1", "a") if name == "XM1" else ("d2", "tap")
            out.append(f"{name} {drain} {gate} tail {p['pair_bulk']} {pair}")
        elif name == "XM3":
            side = p["cap_side"]
            capacitor = (f"XCC pgate VDD cap_cmim w={side}e-6 l={side}e-6 m=1" if p["cap"] == "cmim" else
                         f"XCC VDD pgate VDD VDD sg13_hv_pmos w={side}u l={side}u ng={max(1, side // 10)} m=1")
            out += [f"XM3 d1 d1 VSS VSS {nmos}", f"XM3C p3 d1 VSS VSS {nmos}", f"XMP3 p3 p3 VDD VDD {pmos}",
                    f"XMP3C pgate p3 VDD VDD {pmos}", f"XM4 d2 d2 VSS VSS {nmos}", f"XM4C pgate d2 VSS VSS {nmos}",
                    capacitor]
        else:
            out.append(line)
    return "\n".join(out) + "\n.ends" + rest


def ngspice(folder, deck):
    """Figures that a deck echoes, from one ngspice run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI)
                                       + "optran 1 1 1 100n 300u 0\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(folder),
                                 "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def measure(folder, netlist, corner, nodeset):
    process, passive, temperature, supply = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    head = dict(models=models, process=process, passive=passive, temperature=temperature, supply=supply,
                netlist=netlist, nodeset=f".include {nodeset}" if nodeset else "")
    figures = ngspice(folder / "figures", HEADER.format(title="figures", **head) + FIGURES.format())
    figures.update(ngspice(folder / "stability", HEADER.format(title="stability", **head) + STABILITY.format()))
    if abs(figures.get("vref", 0) - 0.8) > 0.08:
        figures = {"vref": figures.get("vref", math.nan)}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the gate-drive options at tt, ss_cold and ff_hot.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if not CHOSEN.is_file():
        sys.exit(f"error: {CHOSEN} is missing; run make netlists first")
    before = BEFORE.read_text()
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        rows = [("before", "landed two-stage Miller op-amp, 8/8 mirror devices", BEFORE, BEFORE_NODESET)]
        for name, about, changes in OPTIONS:
            path = scratch / f"{name}.spice"
            path.write_text(option_netlist(before, changes))
            rows.append((name, about, path, None))
        rows.append(("chosen", "K with 24/48 NMOS mirrors, a 48 um capacitor, 0.5 um wide resistors, no tail "
                     "cascode, MPC a degenerated unit and MSH half a unit, as in schematics/bandgap_ref.sch",
                     CHOSEN, NODESET))
        jobs = [(row, corner) for row in rows for corner in CORNERS]
        print(f"running {len(jobs)} option and corner pairs, {args.jobs} at once", flush=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda job: measure(scratch / f"{job[0][0]}_{job[1]}", job[0][2], job[1],
                                                       job[0][3]), jobs))
        before_area = area.estimate(before).total
        print("\n| Option | Corner | Noise (uV) | PSRR 10 kHz / 100 kHz / 1 MHz (dB) | Phase margin (deg) "
              "| Supply (uA) | Added area (um2) |")
        print("|---|---|---|---|---|---|---|")
        for (row, corner), figures in zip(jobs, results):
            name, _, path, _ = row
            added = area.estimate(Path(path).read_text()).total - before_area
            if "noise_uv" not in figures:
                print(f"| {name} | {corner} | no running state | | | | {added:+.0f} |")
                continue
            print(f"| {name} | {corner} | {figures['noise_uv']:.1f} | {figures['psrr_10khz_db']:.1f} / "
                  f"{figures['psrr_100khz_db']:.1f} / {figures['psrr_1mhz_db']:.1f} | "
                  f"{figures.get('phase_margin_deg', math.nan):.1f} | {figures['idd_ua']:.1f} | {added:+.0f} |")
        print()
        for name, about, _, _ in rows:
            print(f"{name}: {about}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
