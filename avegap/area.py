# Area estimate from a schematic netlist

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GOAL_UM2 = 40000.0

# Drawn area of one npn13G2 unit with Nx = 1, from the kit's PCell
NPN_UNIT_UM2 = 6.7 * 7.1

# Spacing factor of each kind of device over its own area: a MOS device is
# counted as drawn by avegap.devices (diffusions, contacts, gate heads and its
# own well), so its factor covers rings, dummies and the spacing to the next
# device; a resistor or capacitor is counted at its drawn width and length
SPACING = {"mos": 1.5, "resistor": 2.0, "npn": 2.0, "capacitor": 1.3}

# Routing between the parts, over the sum of the spaced parts
ROUTING = 1.25

MOS_MODELS = {"sg13_hv_pmos": "p", "sg13_hv_nmos": "n"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
CAPACITOR_MODELS = {"cap_cmim"}
NPN_MODELS = {"npn13G2"}
UNITS = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class AreaError(ValueError):
    pass


@dataclass
class Estimate:
    devices: dict
    spaced: dict
    total: float

    def over_goal(self, goal=GOAL_UM2):
        return self.total > goal


def micrometres(text, where):
    """A length in um from a SPICE value in metres, or with a u, n or p suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([unpm]?)", text)
    if not match:
        raise AreaError(f"{where}: {text!r} is not a length")
    try:
        value = float(match.group(1))
    except ValueError:
        raise AreaError(f"{where}: {text!r} is not a length") from None
    if match.group(2):
        return value * UNITS[match.group(2)]
    return value * 1e6


def subcircuits(text):
    """Instance lines of each subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.split() for line in match.group(2).splitlines()]
        bodies[match.group(1)] = [words for words in lines if words and words[0][0] in "Xx"]
    return bodies


def drawn_mos(kind, width, length, fingers, where):
    """Bounding-box area in um2 of a MOS device as avegap.devices draws it."""
    import klayout.db as db

    from avegap import devices
    from avegap import tech as kit

    if not hasattr(drawn_mos, "tech"):
        drawn_mos.tech = kit.Tech()
        drawn_mos.layout = db.Layout()
        drawn_mos.layout.dbu = 0.001
    cell = drawn_mos.layout.create_cell(f"mos{drawn_mos.layout.cells()}")
    try:
        devices.mos(cell, drawn_mos.tech, kind, round(width / fingers, 3), length, fingers)
    except ValueError as error:
        raise AreaError(f"{where}: {error}") from None
    return cell.dbbox().area()


def device_area(words, where):
    """Kind and own area in um2 of one kit device, or None for a subcircuit instance."""
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    model = plain[-1] if plain else ""
    if model in MOS_MODELS or model in RESISTOR_MODELS or model in CAPACITOR_MODELS:
        try:
            width, length = micrometres(parameters["w"], where), micrometres(parameters["l"], where)
        except KeyError as error:
            raise AreaError(f"{where}: {model} has no {error.args[0]}=") from None
        if width <= 0 or length <= 0:
            raise AreaError(f"{where}: {model} has a width or length that is not positive")
        if model in MOS_MODELS:
            try:
                fingers = int(parameters.get("ng", "1"))
            except ValueError:
                raise AreaError(f"{where}: ng={parameters['ng']} is not a whole number") from None
            return "mos", drawn_mos(MOS_MODELS[model], width, length, fingers, where)
        if model in RESISTOR_MODELS:
            return "resistor", width * length
        return "capacitor", width * length
    if model in NPN_MODELS:
        try:
            emitters = int(parameters.get("Nx", "1"))
        except ValueError:
            raise AreaError(f"{where}: Nx={parameters['Nx']} is not a whole number") from None
        return "npn", NPN_UNIT_UM2 * emitters
    return None, model


def estimate(text, top="bandgap_ref"):
    """Device area by kind for the top subcircuit with its subcircuits expanded."""
    bodies = subcircuits(text)
    if top not in bodies:
        raise AreaError(f"the netlist holds no subcircuit {top}")
    devices = {kind: 0.0 for kind in SPACING}

    def add(cell, depth):
        if depth > 10:
            raise AreaError(f"subcircuit {cell} nests more than ten levels")
        for words in bodies[cell]:
            where = f"{cell} {words[0]}"
            if any(word.lower().startswith("m=") and word.lower() != "m=1" for word in words):
                raise AreaError(f"{where}: a multiplier other than 1 is not counted")
            kind, value = device_area(words, where)
            if kind is not None:
                devices[kind] += value
            elif value in bodies:
                add(value, depth + 1)
            else:
                raise AreaError(f"{where}: {value!r} is neither a kit device nor a subcircuit of the netlist")

    add(top, 0)
    spaced = {kind: area * SPACING[kind] for kind, area in devices.items()}
    return Estimate(devices, spaced, sum(spaced.values()) * ROUTING)


def report(result, goal=GOAL_UM2):
    lines = ["| Kind | Device area | Spacing factor | Spaced area |", "|---|---|---|---|"]
    for kind in SPACING:
        lines.append(f"| {kind} | {result.devices[kind]:.0f} um2 | {SPACING[kind]:g} | {result.spaced[kind]:.0f} um2 |")
    lines.append(f"| routing | | {ROUTING:g} | {result.total:.0f} um2 |")
    verdict = "over" if result.over_goal(goal) else "within"
    lines.append(f"\narea_um2 = {result.total:.0f} ({verdict} the goal of {goal:.0f} um2)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate a block's area from its schematic netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--top", default="bandgap_ref")
    args = parser.parse_args(argv)
    try:
        result = estimate(Path(args.netlist).read_text(), args.top)
    except OSError as error:
        print(f"error: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    except AreaError as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
