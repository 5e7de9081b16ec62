#!/usr/bin/env python3
# Ratio bench of the resistor arrays

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Run from a checkout without an installed package too
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from avegap import build  # noqa: E402
from avegap.primitives.resistor_array import RING_NET  # noqa: E402

CURRENT = 1e-6
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"

# The rows read ratios to about 1e-5, and the default tolerances allow 1e-3
OPTIONS = ".options reltol=1e-9 vntol=1e-15 abstol=1e-18"

ERROR_LINE = re.compile(r"\berror\b|\baborted\b|\bfatal\b|singular matrix|too small|no such|unable to|"
                        r"cannot|can't|unknown", re.I)
VOLTAGE = re.compile(r"^v\((\S+)\) = (\S+)$")


class BenchError(RuntimeError):
    """A file, a simulation or a reading from which no ratio can be had."""


@dataclass
class String:
    name: str
    plus: str
    minus: str
    units: int
    length: float
    model: str


def read_strings(path):
    """The cell's name and its strings, in the order of its case file."""
    try:
        case = build.read_case(path)
        array = build.check_parameters(case)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if case["primitive"] != "resistor_array":
        raise BenchError(f"{path} is a {case['primitive']}, not a resistor_array")
    strings = [String(string.name, string.ends[0], string.ends[1], string.units, string.length, string.model)
               for string in array.strings]
    if len(strings) < 2:
        raise BenchError(f"{path} holds one string, so there is no ratio to read")
    return case["cell"], strings


def chains(strings):
    """Series chains, each from a plus end that no string ends on to a minus end that no string starts from."""
    starting = {}
    for string in strings:
        net = string.plus.lower()
        if net == RING_NET.lower():
            raise BenchError(f"string {string.name} starts on {RING_NET}, which the bench grounds")
        if net in starting:
            raise BenchError(f"strings {starting[net].name} and {string.name} both start at {string.plus}")
        starting[net] = string
    ending = {string.minus.lower() for string in strings}

    # Follow each free plus end down to a free minus end
    found = []
    for first in strings:
        if first.plus.lower() in ending:
            continue
        chain = [first]
        while chain[-1].minus.lower() in starting:
            chain.append(starting[chain[-1].minus.lower()])
        found.append(chain)

    # Every string lies on exactly one chain
    placed = [string.name for chain in found for string in chain]
    for string in strings:
        if placed.count(string.name) != 1:
            raise BenchError(f"string {string.name} lies on {placed.count(string.name)} chains from a free plus end, "
                             f"not one")
    return found


def nominal_header(text):
    """The corner's model lines without the mismatch sections and the seed."""
    lines = []
    sections = 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith("*"):
            lines.append(line)
            continue
        if keyword == ".lib" and len(words) == 3:
            sections += 1
            section = re.sub(r"_mismatch$", "", words[2], flags=re.I)
            line = f"{words[0]} {words[1]} {section}"
        elif keyword in (".option", ".options"):
            rest = re.sub(r"\bseed\s*=\s*\S+", "", " ".join(words[1:]), flags=re.I).split()
            if not rest:
                continue
            line = " ".join([words[0], *rest])
        if "mismatch" in line.lower():
            raise BenchError(f"the header line {line.strip()!r} draws mismatch outside a .lib section")
        lines.append(line)
    if not sections:
        raise BenchError("the header holds no .lib section")
    return "\n".join(lines) + "\n"


def subckt_ports(path, cell):
    """Port names of the cell's .subckt line in a netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {path}: {error.strerror}") from None
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append(words[2:])
    if len(found) != 1:
        raise BenchError(f"{path} defines {cell} {len(found)} times")
    return [port for port in found[0] if "=" not in port]


def node(net):
    return f"n_{net.lower()}"


def deck(cell, header, netlist, ports, found, current=CURRENT):
    """An operating point with one current into each chain, its free minus ends and the ring grounded."""
    grounded = {chain[-1].minus.lower() for chain in found} | {RING_NET.lower()}
    ends = {net.lower() for chain in found for string in chain for net in (string.plus, string.minus)}
    names = []
    for port in ports:
        if port.lower() in grounded:
            names.append("0")
        elif port.lower() in ends:
            names.append(node(port))
        else:
            raise BenchError(f"{netlist}: port {port} of {cell} is no string's end and not {RING_NET}")
    missing = sorted((ends | {RING_NET.lower()}) - {port.lower() for port in ports})
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(missing)}")

    probes = sorted(ends - grounded)
    lines = [f"ratio bench of {cell}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             OPTIONS,
             f"X1 {' '.join(names)} {cell}"]
    lines += [f"I{index} 0 {node(chain[0].plus)} {current:g}" for index, chain in enumerate(found, 1)]
    lines += [".control", "set numdgt=15", "op", *(f"print v({node(net)})" for net in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def ngspice(folder, name, text):
    """Run one deck in batch mode and return its output, failing on any error that it reports."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}

    # Outside signoff, load the rppd and rhigh model from an own start-up file
    if not os.environ.get("SPICE_USERINIT_DIR"):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise BenchError("PDK_ROOT is not set")
        osdi = Path(root) / OSDI
        if not osdi.is_file():
            raise BenchError(f"the kit's {osdi} is missing")
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice on {folder / name}.sp exited {result.returncode}: "
                         f"{'; '.join(problems[:3]) or 'no error line'}")
    return result.stdout


def read_voltages(text, probes):
    """Each probed node's voltage, printed exactly once as a finite number."""
    printed = {}
    for line in text.splitlines():
        match = VOLTAGE.match(line.strip())
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    voltages = {}
    for net in probes:
        values = printed.get(node(net), [])
        if len(values) != 1:
            raise BenchError(f"v({node(net)}) was printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"v({node(net)}) = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"v({node(net)}) = {value}")
        voltages[net] = value
    return voltages


def resistances(strings, voltages, current=CURRENT):
    """Each string's drop over its current, in ohm."""
    found = {}
    for string in strings:
        drop = voltages.get(string.plus.lower(), 0.0) - voltages.get(string.minus.lower(), 0.0)
        if not drop > 0:
            raise BenchError(f"string {string.name} drops {drop:g} V at {current:g} A")
        found[string.name] = drop / current
    return found


def ratio_errors(strings, measured, reference):
    """Each later string's ratio to the first, in percent off the reference's own ratio."""
    first = strings[0].name
    return {string.name: ((measured[string.name] / measured[first])
                          / (reference[string.name] / reference[first]) - 1) * 100
            for string in strings[1:]}


def worst(errors):
    """The error of largest magnitude, with its sign. The first listed wins a tie."""
    return max(errors.values(), key=abs)


def simulate(folder, name, cell, header, netlist, strings, found):
    ports = subckt_ports(netlist, cell)
    text, probes = deck(cell, header, netlist, ports, found)
    return resistances(strings, read_voltages(ngspice(folder, name, text), probes))


def main(argv=None):
    parser = argparse.ArgumentParser(description="String ratios of a resistor array against its schematic.")
    parser.add_argument("cell", help="the array, named after its case file in tests/cases")
    parser.add_argument("--case", help="case file (default tests/cases/CELL.toml)")
    parser.add_argument("--schematic", help="netlist that sets the expected ratios (default schematics/CELL.spice)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the array under test (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist or not args.folder:
        parser.error("give --header, --netlist and --folder, or run under signoff")
    case = Path(args.case) if args.case else ROOT / "tests/cases" / f"{args.cell}.toml"
    schematic = Path(args.schematic) if args.schematic else ROOT / "schematics" / f"{args.cell}.spice"

    try:
        # Read the strings and the chains that carry the current
        cell, strings = read_strings(case)
        if cell != args.cell:
            raise BenchError(f"{case} describes {cell}, not {args.cell}")
        found = chains(strings)
        for path in (Path(args.header), Path(args.netlist), schematic):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        print(f"{cell}: {len(strings)} strings on {len(found)} chains, {CURRENT * 1e6:g} uA into each of "
              f"{', '.join(chain[0].plus for chain in found)}", file=sys.stderr, flush=True)

        # Write the header without mismatch for the schematic
        nominal = folder / "nominal_header.spice"
        nominal.write_text(nominal_header(Path(args.header).read_text()))

        print(f"{cell}: simulating {args.netlist}", file=sys.stderr, flush=True)
        measured = simulate(folder, "cell", cell, args.header, args.netlist, strings, found)
        print(f"{cell}: simulating {schematic} without mismatch", file=sys.stderr, flush=True)
        reference = simulate(folder, "schematic", cell, nominal, schematic, strings, found)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    errors = ratio_errors(strings, measured, reference)
    for name, error in errors.items():
        print(f"{name.lower()}_error_pct = {error:.6g}")
    print(f"error_pct = {worst(errors):.6g}")
    for string in strings:
        print(f"{string.name.lower()}_kohm = {measured[string.name] / 1000:.7g}")
    print(f"{cell}: schematic " + ", ".join(f"{string.name} {reference[string.name] / 1000:.7g} kOhm"
                                           for string in strings), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
