# The noise deck's figure against hand estimates of the core's devices

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_header import header, netlist, npn_group

DECK = Path("benches/noise.sp")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
OPTRAN = "optran 1 1 1 100n 300u 0"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SWEEP = re.compile(r"^noise v\(vref\) vdd (dec \d+ \S+ \S+)", re.M)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15 + 27

# The magnitude tree's switches that are on at TRIM_MAG = 16, from the pin
# VREF down to tap16 of the ladder
VREF_SWITCHES = ["xms4_1", "xms3_2", "xms2_4", "xms1_8", "xms0_16"]

# Operating-point figures read from the same run as the deck's figure
PROBES = {
    "v_a": "v(xdut.a)", "v_b": "v(xdut.b)", "v_tap": "v(xdut.tap)", "v_qb": "v(xdut.qb)",
    "v_vref": "v(vref)", "v_tail": "v(xdut.tail)", "v_d1": "v(xdut.d1)",
    "i_r1a": "abs(@n.xdut.xr1a.nr1[ibody])", "i_r1b": "abs(@n.xdut.xr1b.nr1[ibody])",
    # The bottom resistor of each ladder carries the whole ladder's current
    "i_r0": "abs(@n.xdut.xrat.xrb.nr1[ibody])", "i_r2": "abs(@n.xdut.xmag.xrh.nr1[ibody])",
    "ids_m1": "@n.xdut.xm1.nsg13_hv_pmos[ids]",
    **{f"gds_{name}": f"@n.xdut.xmag.{name}.nsg13_hv_nmos[gds]" for name in VREF_SWITCHES},
}

# Mirror units that feed the core, each with the node its cascode drives,
# and the op-amp's output-stage mirrors, diode first, each with the copy
MIRROR = {"xma": "a", "xmb": "b", "xmr": "r2top"}
OTA_MIRRORS = {"xm3": "xm3c", "xmp3": "xmp3c", "xm4": "xm4c"}
LOAD = [*OTA_MIRRORS, *OTA_MIRRORS.values()]

# One sg13_hv_pmos of the input pair, alone, at XM1's terminal voltages. The
# drain sits on a source whose current a 1-ohm transresistance turns into
# the output, so the output density is the drain-current noise in A^2/Hz.
PAIR_DEVICE = """pair device: one sg13_hv_pmos of the input pair at XM1's bias
.include {header}
Vs s 0 {v_tail}
Vg g 0 dc {v_a} ac 1
Vd d 0 {v_d1}
XM d g s s sg13_hv_pmos {geometry}
Hsense out 0 Vd 1
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.option sqrnoise
.control
op
let ids = @n.xm.nsg13_hv_pmos[ids]
let gm = @n.xm.nsg13_hv_pmos[gm]
let sid = @n.xm.nsg13_hv_pmos[sid]
print ids
print gm
print sid
noise v(out) vg {sweep}
setplot noise1
set filetype=ascii
write device.raw frequency onoise_spectrum
.endc
.end
"""


# Any one device of the core alone at the terminal voltages read from the run,
# measured as the pair device is. A mirror unit keeps its degeneration
# resistor, whose top is held at the source's node voltage in the core.
ALONE = """{name} alone: one {model} at {name}'s bias in the core
.include {header}
Vd d 0 {drain}
Vg g 0 dc {gate} ac 1
Vt t 0 {top}
Vb b 0 {bulk}
{degeneration}
XM d g s b {model} {geometry}
Hsense out 0 Vd 1
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.option sqrnoise
.control
op
let ids = @n.xm.n{model}[ids]
let gm = @n.xm.n{model}[gm]
print ids
print gm
noise v(out) vg {sweep}
setplot noise1
set filetype=ascii
write device.raw frequency onoise_spectrum
.endc
.end
"""


def instances():
    """Terminals, model and parameters of the core's own instances in the schematic netlist."""
    core = netlist().read_text().split(".ends")[0]
    return {words[0].lower(): words[1:] for words in map(str.split, core.splitlines())
            if words and words[0][0] in "Xx"}


def degeneration(core, source):
    """Terminals, model and parameters of the resistor from VDD to a source node, or None."""
    for words in core.values():
        if words[3] in ("rppd", "rhigh") and set(words[:2]) == {"VDD", source}:
            top = words[0] if words[1] == source else words[1]
            return [top, source, *words[2:]]
    return None


def node_voltage(node):
    """The deck's expression for a node of the core."""
    return {"VDD": "v(vdd)", "VSS": "0"}.get(node, f"v(xdut.{node})")


def read_raw(path):
    """Names and columns of an ascii raw file with real values."""
    lines = Path(path).read_text().splitlines()
    start = lines.index("Variables:") + 1
    stop = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    names = [line.split()[1] for line in lines[start:stop]]
    names = [name[2:-1] if name.startswith("v(") else name for name in names]
    words = " ".join(lines[stop + 1:]).split()
    width = len(names) + 1
    rows = [[float(word) for word in words[i + 1:i + width]] for i in range(0, len(words), width)]
    return names, [list(column) for column in zip(*rows)]


def integral(frequencies, density):
    """Trapezoids over the sweep, as the deck integrates."""
    return sum((f2 - f1) * (d1 + d2) / 2 for f1, f2, d1, d2 in
               zip(frequencies, frequencies[1:], density, density[1:]))


def ngspice(folder, deck):
    """Run a deck in folder with the kit's OSDI models from an own start-up file."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not installed")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {osdi / name}" for name in OSDI),
                                                  OPTRAN]) + "\n")
    result = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(folder),
                                 "OMP_NUM_THREADS": "1"})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The noise deck on the tt header and the schematic netlist, then the pair device alone."""
    folder = tmp_path_factory.mktemp("noise")
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(".include schematics/", f".include {Path('schematics').resolve()}/")
    sweep = SWEEP.search(body)
    assert sweep, "the noise deck has no noise analysis from v(vref) to vdd"

    # After the deck's own lines: the noise1 plot to a file, and the operating point
    probes = ["set filetype=ascii", "write noise1.raw", "setplot op1"]
    core = instances()
    terminals = {}
    for name in [*MIRROR, *LOAD]:
        assert name in core, f"{name} is not in {netlist()}"
        drain, gate, source, bulk, model = core[name][:5]
        top = degeneration(core, source)[0] if degeneration(core, source) else source
        terminals.update({f"{name}_drain": node_voltage(drain), f"{name}_gate": node_voltage(gate),
                          f"{name}_top": node_voltage(top), f"{name}_bulk": node_voltage(bulk),
                          f"{name}_ids": f"@n.xdut.{name}.n{model}[ids]"})

    # Collector currents of Q1 and Q2, each group found by its nets
    text = netlist().read_text()
    for probe, node in (("ic_q1", "a"), ("ic_q2", "qb")):
        units = npn_group(text, node)
        terminals[probe] = " + ".join(f"@q.xdut.{unit.lower()}.qnpn13g2[ic]" for unit in units)
        print(f"{probe}: {len(units)} units on {node}")
    for name, expression in {**PROBES, **terminals}.items():
        probes += [f"let op_{name} = {expression}", f"print op_{name}"]
    body = body.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc", 1)
    deck = folder / "noise.sp"
    deck.write_text(f"{title} at tt\n.include {header(folder)}\n.include {netlist().resolve()}\n{body}")
    figures = ngspice(folder, deck)
    assert "noise_0p1_10hz_uv" in figures, "the deck printed no noise figure"
    bias = {name: figures[f"op_{name}"] for name in {**PROBES, **terminals}}
    names, columns = read_raw(folder / "noise1.raw")

    device = folder / "device"
    device.mkdir()
    geometry = " ".join(core["xm1"][5:])
    (device / "device.sp").write_text(PAIR_DEVICE.format(header=header(device), sweep=sweep.group(1),
                                                         geometry=geometry, **bias))
    single = ngspice(device, device / "device.sp")
    device_names, device_columns = read_raw(device / "device.raw")
    return {"figure": figures["noise_0p1_10hz_uv"], "bias": bias, "names": names, "columns": columns,
            "single": single, "device": dict(zip(device_names, device_columns)), "sweep": sweep.group(1)}


@pytest.fixture(scope="module")
def alone(runs, tmp_path_factory):
    """Each mirror device that feeds the core and each load device, alone at its bias from the same run."""
    core = instances()
    bias = runs["bias"]
    results = {}
    for name in [*MIRROR, *LOAD]:
        folder = tmp_path_factory.mktemp(name)
        model, geometry = core[name][4], " ".join(core[name][5:])
        voltages = {terminal: bias[f"{name}_{terminal}"] for terminal in ("drain", "gate", "top", "bulk")}
        resistor = degeneration(core, core[name][2])
        voltages["degeneration"] = f"XR t s 0 {' '.join(resistor[3:])}" if resistor else "Vs t s 0"
        (folder / "device.sp").write_text(ALONE.format(name=name, model=model, geometry=geometry,
                                                       header=header(folder), sweep=runs["sweep"], **voltages))
        single = ngspice(folder, folder / "device.sp")
        assert "ids" in single and "gm" in single, f"{name} alone printed no operating point"
        device_names, device_columns = read_raw(folder / "device.raw")
        results[name] = {**single, **dict(zip(device_names, device_columns))}
        print(f"{name} alone: {model} {geometry}, {single['ids'] * 1e6:.4f} uA (in the core "
              f"{bias[f'{name}_ids'] * 1e6:.4f} uA), gm {single['gm'] * 1e6:.3f} uS")
    return results


def test_every_device_density_is_positive(runs):
    """No device, the trim switches above all, adds a negative or nan density at VREF."""
    names, columns = runs["names"], runs["columns"]
    sources = [(name, column) for name, column in zip(names, columns) if name.startswith("onoise_")]
    bad = [name for name, column in sources if any(value != value or value < 0 for value in column)]
    print(f"{len(sources)} noise densities at VREF, {len(bad)} negative or nan")
    assert not bad, bad

    # Each switch on VREF's path is in series with the pin, which carries no
    # current, so its channel noise reaches VREF as 4kT Ron
    table = dict(zip(names, columns))
    for name in VREF_SWITCHES:
        density = table[f"onoise_n.xdut.xmag.{name}.nsg13_hv_nmos_idid"][0]
        thermal = 4 * BOLTZMANN * KELVIN / runs["bias"][f"gds_{name}"]
        print(f"{name}: {math.sqrt(density) * 1e9:.3f} nV/rtHz at VREF, 4kT Ron {math.sqrt(thermal) * 1e9:.3f}")
        assert density == pytest.approx(thermal, rel=0.2), name


def test_deck_agrees_with_hand_estimate(runs):
    bias, single, device = runs["bias"], runs["single"], runs["device"]
    thermal_voltage = BOLTZMANN * KELVIN / CHARGE

    # Resistances by Ohm's law on the operating point. The sensed tap and
    # VREF draw no current, so the part of each ladder below them carries the
    # ladder's current.
    r0_low = (bias["v_tap"] - bias["v_qb"]) / bias["i_r0"]
    r0 = (bias["v_b"] - bias["v_qb"]) / bias["i_r0"]
    r1a = bias["v_a"] / bias["i_r1a"]
    r1b = bias["v_b"] / bias["i_r1b"]
    r2_low = bias["v_vref"] / bias["i_r2"]
    re1 = thermal_voltage / bias["ic_q1"]
    re2 = thermal_voltage / bias["ic_q2"]
    print(f"R0 {r0 / 1e3:.2f}k, below the tap {r0_low / 1e3:.2f}k; R1A {r1a / 1e3:.1f}k, R1B {r1b / 1e3:.1f}k; "
          f"R2 below VREF {r2_low / 1e3:.1f}k; re1 {re1 / 1e3:.2f}k, re2 {re2 / 1e3:.2f}k")

    # Loop gain from the op-amp input to VREF. An input offset v moves the
    # mirror current I, and every mirror output carries the same change:
    #   node a:   dVa = dI (re1 || R1A)
    #   node b:   dI = k dI0, with k = 1 + (re2 + R0) / R1B for the current I0 in R0
    #   the tap:  dVtap = dI0 (re2 + R0 below the tap)
    #   the loop: dVa = dVtap + v
    # so dI = v / D, D = (re2 + R0_low) / k - re1 || R1A, and VREF = I R2_low:
    #   dVREF / v = R2_low / R0_low * k R0_low / (re2 + R0_low - k (re1 || R1A))
    ra = re1 * r1a / (re1 + r1a)
    k = 1 + (re2 + r0) / r1b
    rt = (re2 + r0_low) / k
    divisor = rt - ra
    factor = r0_low / divisor
    gain = r2_low / divisor
    print(f"R2_low / R0_low = {r2_low / r0_low:.3f}, factor k R0_low / (re2 + R0_low - k re1||R1A) = {factor:.3f} "
          f"(k = {k:.3f}), loop gain to VREF {gain:.3f}")

    # The pair device alone at XM1's bias
    assert single["ids"] == pytest.approx(bias["ids_m1"], rel=1e-3), "the device is not at XM1's drain current"
    frequencies = device["frequency"]
    assert frequencies == pytest.approx(runs["columns"][runs["names"].index("frequency")], rel=1e-9)
    drain = device["onoise_spectrum"]
    gm, white = single["gm"], single["sid"]
    print(f"pair device: {single['ids'] * 1e6:.4f} uA, gm {gm * 1e6:.3f} uS, drain noise {drain[0]:.3e} A^2/Hz at "
          f"{frequencies[0]:g} Hz and {drain[-1]:.3e} at {frequencies[-1]:g} Hz, thermal {white:.3e}")

    # Both devices of the pair, referred to the gate and then to VREF
    band = frequencies[-1] - frequencies[0]
    pair_flicker = gain ** 2 * 2 * integral(frequencies, [value - white for value in drain]) / gm ** 2
    pair_thermal = gain ** 2 * 2 * white / gm ** 2 * band

    # 4kTR of the network. From the equations above, with each resistor's
    # noise voltage in series or noise current in parallel:
    #   dI D = v + e(R0_low)(1 - Rt/R1B) - e(R0 above the tap) Rt/R1B + i(R1A) Ra - i(R1B) Rt
    # with Rt = (re2 + R0_low) / k and Ra = re1 || R1A. R2 below VREF, fed by
    # the mirror, puts its own noise voltage on VREF.
    four_kt = 4 * BOLTZMANN * KELVIN
    resistors = {
        "R0 below the tap": gain ** 2 * four_kt * r0_low * (1 - rt / r1b) ** 2,
        "R0 above the tap": gain ** 2 * four_kt * (r0 - r0_low) * (rt / r1b) ** 2,
        "R1A": gain ** 2 * four_kt / r1a * ra ** 2,
        "R1B": gain ** 2 * four_kt / r1b * rt ** 2,
        "R2 below VREF": four_kt * r2_low,
    }
    terms = {"pair flicker": pair_flicker, "pair thermal": pair_thermal,
             **{name: density * band for name, density in resistors.items()}}
    estimate = math.sqrt(sum(terms.values())) * 1e6
    for name, power in terms.items():
        print(f"  {name}: {math.sqrt(power) * 1e6:.4f} uV rms")

    # Where the deck's own noise power lies, device by device
    names, columns = runs["names"], runs["columns"]
    devices = {name: integral(frequencies, column) for name, column in zip(names, columns)
               if name.startswith("onoise_") and any(other.startswith(name + "_") for other in names)}
    total = integral(frequencies, columns[names.index("onoise_spectrum")])
    largest = sorted(devices.items(), key=lambda item: -item[1])[:8]
    print("deck's largest shares: " + ", ".join(f"{'.'.join(name.split('.')[2:-1])} {power / total * 100:.1f} %"
                                              for name, power in largest))
    pair_share = sum(power for name, power in devices.items() if re.search(r"\.xm[12]\.", name)) / total
    print(f"input pair in the deck: {pair_share * 100:.1f} % of the power; hand estimate of the pair alone "
          f"{math.sqrt(pair_flicker + pair_thermal) * 1e6:.2f} uV against the deck's "
          f"{math.sqrt(pair_share * total) * 1e6:.2f} uV")

    ratio = runs["figure"] / estimate
    print(f"deck {runs['figure']:.2f} uV, hand estimate {estimate:.2f} uV, ratio {ratio:.3f}")
    assert 0.5 <= ratio <= 2


def test_deck_agrees_with_estimate_that_counts_the_mirror(runs, alone):
    bias, single, device = runs["bias"], runs["single"], runs["device"]
    thermal_voltage = BOLTZMANN * KELVIN / CHARGE
    frequencies = device["frequency"]

    # Check that each mirror device feeds its node through a cascode
    core = instances()
    for name, node in MIRROR.items():
        cascodes = [other for other, words in core.items() if words[2] == core[name][0] and words[0] == node]
        print(f"{name} drives {core[name][0]}, passed on to {node} by {', '.join(cascodes) or 'nothing'}")
        assert cascodes, f"no cascode carries {name}'s current to node {node}"

    # Check that each device alone sits at its bias in the core
    for name, result in alone.items():
        assert result["ids"] == pytest.approx(bias[f"{name}_ids"], rel=1e-3), f"{name} alone is off its current"
        assert result["frequency"] == pytest.approx(frequencies, rel=1e-9)
    assert single["ids"] == pytest.approx(bias["ids_m1"], rel=1e-3), "the pair device is off XM1's current"

    # Resistances and the loop gain, as in the first case
    r0_low = (bias["v_tap"] - bias["v_qb"]) / bias["i_r0"]
    r0 = (bias["v_b"] - bias["v_qb"]) / bias["i_r0"]
    r1a = bias["v_a"] / bias["i_r1a"]
    r1b = bias["v_b"] / bias["i_r1b"]
    r2_low = bias["v_vref"] / bias["i_r2"]
    re1 = thermal_voltage / bias["ic_q1"]
    re2 = thermal_voltage / bias["ic_q2"]
    ra = re1 * r1a / (re1 + r1a)
    k = 1 + (re2 + r0) / r1b
    rt = (re2 + r0_low) / k
    gain = r2_low / (rt - ra)
    print(f"Ra = re1 || R1A {ra / 1e3:.2f}k, Rt {rt / 1e3:.2f}k, R2 below VREF {r2_low / 1e3:.1f}k, "
          f"loop gain to VREF {gain:.3f}")

    # Transfer of a noise current in each mirror output to VREF. The cascode
    # passes the noise of the unit below it on to its own drain, because the
    # unit's output resistance is far above the cascode's 1/gm. With i_a, i_b
    # and i_r the noise currents of the units MA, MB and MR, each a device
    # and its degeneration resistor, the mirror
    # current I, the op-amp input offset v, Ra = re1 || R1A and
    # Rt = (re2 + R0_low) / k as in the first case:
    #   node a:   dVa = (dI + i_a) Ra
    #   the tap:  dVtap = (dI + i_b) Rt
    #   the loop: dVa = dVtap + v, so dI (Rt - Ra) = i_a Ra - i_b Rt - v
    #   VREF:     dVREF = (dI + i_r) R2_low
    # MB's noise acts as an offset i_b Rt and MA's as an offset i_a Ra, both
    # referred to VREF by the loop gain R2_low / (Rt - Ra). MR's flows into
    # R2 alone and reaches VREF as i_r R2_low.
    transfer = {"xmb": gain * rt, "xma": gain * ra, "xmr": r2_low}
    print("transfer to VREF: " + ", ".join(f"{name} {value / 1e3:.1f} kohm" for name, value in transfer.items()))

    # Output-stage noise at the gate line, referred to the input by the pair's
    # gm. Each diode turns its noise into a gate voltage that its copy passes
    # on with the gain gm(copy) / gm(diode). M1's current reaches the gate
    # line through M3 to M3C and MP3 to MP3C, M2's through M4 to M4C, so
    # M3's noise passes both gains, M3C's and MP3's the PMOS gain, M4's the
    # NMOS gain of its side, and each copy's own noise flows out directly.
    pair_gm = single["gm"]
    gains = {diode: alone[copy]["gm"] / alone[diode]["gm"] for diode, copy in OTA_MIRRORS.items()}
    passed = {"xm3": gains["xm3"] * gains["xmp3"], "xm3c": gains["xmp3"], "xmp3": gains["xmp3"],
              "xmp3c": 1, "xm4": gains["xm4"], "xm4c": 1}
    load = [integral(frequencies, alone[name]["onoise_spectrum"]) * gain_to_line ** 2
            for name, gain_to_line in passed.items()]
    print(f"pair gm {pair_gm * 1e6:.3f} uS, mirror gains " + ", ".join(f"{name} {value:.4f}"
                                                                     for name, value in gains.items()))

    # Resistor noise, as in the first case
    band = frequencies[-1] - frequencies[0]
    four_kt = 4 * BOLTZMANN * KELVIN
    resistors = {
        "R0 below the tap": gain ** 2 * four_kt * r0_low * (1 - rt / r1b) ** 2,
        "R0 above the tap": gain ** 2 * four_kt * (r0 - r0_low) * (rt / r1b) ** 2,
        "R1A": gain ** 2 * four_kt / r1a * ra ** 2,
        "R1B": gain ** 2 * four_kt / r1b * rt ** 2,
        "R2 below VREF": four_kt * r2_low,
    }

    # Sum the terms, each beside the deck's own power for the same devices
    terms = {
        "MB into b": (transfer["xmb"] ** 2 * integral(frequencies, alone["xmb"]["onoise_spectrum"]), ["xmb"]),
        "MR into R2": (transfer["xmr"] ** 2 * integral(frequencies, alone["xmr"]["onoise_spectrum"]), ["xmr"]),
        "MA into a": (transfer["xma"] ** 2 * integral(frequencies, alone["xma"]["onoise_spectrum"]), ["xma"]),
        "input pair": (gain ** 2 * 2 * integral(frequencies, device["onoise_spectrum"]) / pair_gm ** 2,
                       ["xm1", "xm2"]),
        "output-stage mirrors": (gain ** 2 * sum(load) / pair_gm ** 2, LOAD),
        **{name: (density * band, []) for name, density in resistors.items()},
    }
    names, columns = runs["names"], runs["columns"]
    deck = {".".join(name.split(".")[2:-1]): integral(frequencies, column) for name, column in zip(names, columns)
            if name.startswith("onoise_") and any(other.startswith(name + "_") for other in names)}
    total = integral(frequencies, columns[names.index("onoise_spectrum")])
    for name, (power, members) in terms.items():
        shown = ""
        if members:
            share = sum(deck[member] for member in members)
            shown = f", deck {math.sqrt(share) * 1e6:.4f} uV ({share / total * 100:.1f} %)"
        print(f"  {name}: {math.sqrt(power) * 1e6:.4f} uV rms{shown}")

    estimate = math.sqrt(sum(power for power, _ in terms.values())) * 1e6
    ratio = runs["figure"] / estimate
    print(f"deck {runs['figure']:.2f} uV, hand estimate {estimate:.2f} uV, ratio {ratio:.3f}")
    assert 0.5 <= ratio <= 2
