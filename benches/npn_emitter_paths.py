#!/usr/bin/env python3
# Emitter wiring resistance of the npn arrays

import argparse
import math
import re
import sys
from pathlib import Path

# Run from a checkout without an installed package too
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from avegap import checks, tech as kit  # noqa: E402

EXTRACT_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
SHEETS = {"Metal3": "metal3", "Metal4": "metal4"}
CUTS = {"Via2": "via2", "Via3": "via3"}
BOLTZMANN_OVER_Q = 8.617333262e-5
ROOM = 300.15


class PathError(RuntimeError):
    """A layout or kit file from which the emitter paths cannot be worked out."""


def typical_values(path):
    """Sheet resistance (Ohm/sq) of Metal3 and Metal4 and resistance (Ohm) of a Via2 and a Via3 cut.

    Magic's extraction file gives these in milliohms under its default
    variant, () or *.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PathError(f"{path}: cannot read the extraction file: {error.strerror}") from None

    # Collect every value of the default variant
    found = {}
    default = False
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            default = bool({"()", "*"} & set("".join(words[1:]).split(",")))
        elif words[0] == "end":
            default = False
        elif default and words[0] in ("resist", "contact") and len(words) >= 3:
            found.setdefault((words[0], words[1]), []).append(words[2])

    values = {}
    wanted = [(layer, "resist", f"(allm{name[-1]})/{name}") for layer, name in SHEETS.items()]
    wanted += [(layer, "contact", name) for layer, name in CUTS.items()]
    for layer, kind, key in wanted:
        texts = found.get((kind, key), [])
        if len(texts) != 1 or not re.fullmatch(r"\d+(\.\d+)?", texts[0]):
            raise PathError(f"{path}: no single {kind} value for {key} in the default variant, found {texts}")
        values[layer] = float(texts[0]) / 1000
    return values


def line_pieces(sources, sink):
    """Stretches of a straight strap that gathers currents into one point.

    sources are (position, share) pairs; each stretch comes back as (length,
    share), the share being what the sources beyond it carry.
    """
    stops = sorted({position for position, _ in sources} | {sink})
    pieces = []
    for low, high in zip(stops, stops[1:]):
        middle = (low + high) / 2
        beyond = sum(share for position, share in sources
                     if (position - sink) * (middle - sink) > 0 and abs(position - sink) > abs(middle - sink))
        pieces.append((high - low, beyond))
    return pieces


def centre_of(region):
    box = region.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def group_pieces(flat, path, group, units, values):
    """Every piece of one group's emitter wiring, from the units' Via2 cuts to the port, as (ohm, share)."""
    dbu = flat.layout.dbu
    name = "E" + group
    net = checks.port_net(flat, name, path)
    share = 1 / len(units)

    # Port point and trunk
    labels = [point for text, point in flat.labels("Metal4.text") if text == name]
    trunks = list(net["Metal4"].each())
    if len(labels) != 1 or len(trunks) != 1 or not trunks[0].is_box():
        raise PathError(f"{path}: {name} is not one Metal4 trunk with one label "
                        f"({len(trunks)} pieces, {len(labels)} labels)")
    trunk = trunks[0].bbox()
    if trunk.height() <= trunk.width() or not trunk.contains(labels[0]):
        raise PathError(f"{path}: the {name} trunk is not upright or does not hold its label")

    # Tracks with their Via3 cuts into the trunk
    via3 = flat("Via3.drawing").interacting(net["Metal4"])
    tracks = []
    for polygon in net["Metal3"].each():
        box = polygon.bbox()
        cuts = via3.inside(db.Region(polygon))
        if not polygon.is_box() or box.width() <= box.height() or cuts.is_empty():
            raise PathError(f"{path}: a {name} Metal3 piece at {box.center().to_dtype(dbu)} um is not a track "
                            f"with a Via3 cut into the trunk")
        tracks.append({"box": box, "cuts": cuts, "units": []})
    if sum(track["cuts"].count() for track in tracks) != via3.count():
        raise PathError(f"{path}: a Via3 cut of {name} lies on no track")

    # Each unit's Via2 cuts, all on one track
    via2 = flat("Via2.drawing").interacting(net["Metal3"]).interacting(net["Metal2"])
    counted = 0
    pieces = []
    for polygon in units:
        cuts = via2.inside(db.Region(polygon))
        where = polygon.bbox().center().to_dtype(dbu)
        holding = [track for track in tracks if (cuts - db.Region(track["box"])).is_empty()]
        if cuts.is_empty() or len(holding) != 1:
            raise PathError(f"{path}: the {name} unit at {where.x:.2f}, {where.y:.2f} um has "
                            f"{cuts.count()} Via2 cuts, not one or more on one track")
        holding[0]["units"].append(centre_of(cuts)[0])
        pieces.append((values["Via2"] / cuts.count(), share))
        counted += cuts.count()
    if counted != via2.count():
        raise PathError(f"{path}: {via2.count() - counted} Via2 cuts of {name} lie outside its units")

    # Metal3 along each track, then its Via3 cuts
    for track in tracks:
        if not track["units"]:
            raise PathError(f"{path}: a {name} track at {track['box'].center().to_dtype(dbu)} um reaches no unit")
        sink = centre_of(track["cuts"])[0]
        width = track["box"].height()
        for length, beyond in line_pieces([(x, share) for x in track["units"]], sink):
            pieces.append((values["Metal3"] * length / width, beyond))
        pieces.append((values["Via3"] / track["cuts"].count(), share * len(track["units"])))

    # Metal4 up the trunk to the port's label
    rows = [(centre_of(track["cuts"])[1], share * len(track["units"])) for track in tracks]
    for length, beyond in line_pieces(rows, labels[0].y):
        pieces.append((values["Metal4"] * length / trunk.width(), beyond))
    return pieces


def effective(pieces):
    """Resistance that the group's current sees, each piece weighted by the square of its share."""
    return sum(ohm * share ** 2 for ohm, share in pieces)


def emitter_paths(path, tech, values):
    """Effective emitter resistance of Q1 and Q2 in a built array, in Ohm."""
    _, groups = checks.npn_groups(path, tech)
    layout, cell = checks.read_layout(path)
    flat = checks.Flat(layout, cell, tech)
    resistances = {}
    for group in ("1", "2"):
        units = [polygon for name, polygon, _ in groups if name == group]
        if not units:
            raise PathError(f"{path}: group {group} has no unit")
        resistances[group] = effective(group_pieces(flat, path, group, units, values))
    return resistances


def main(argv=None):
    parser = argparse.ArgumentParser(description="Emitter wiring resistance of built npn arrays, from the GDS.")
    parser.add_argument("layouts", nargs="+", help="GDS files of npn arrays")
    parser.add_argument("--current", type=float, default=1.045e-6, help="current of each group in A")
    parser.add_argument("--dvbe-ratio", type=float, default=1.0,
                        help="dvbe_ratio at 27 C, to give the error as a share of the junctions' dVbe")
    parser.add_argument("--extract-tech", help="Magic extraction file (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        tech = kit.Tech()
        values = typical_values(args.extract_tech or tech.root / EXTRACT_TECH)
    except (kit.KitError, PathError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Metal3 {values['Metal3']:.3f} and Metal4 {values['Metal4']:.3f} Ohm/sq, "
          f"Via2 {values['Via2']:.1f} and Via3 {values['Via3']:.1f} Ohm a cut", file=sys.stderr)
    dvbe = args.dvbe_ratio * BOLTZMANN_OVER_Q * ROOM * math.log(8)

    failed = False
    print("| Cell | Q1 path | Q2 group, effective | dVbe error | Share of dVbe |")
    print("|---|---|---|---|---|")
    for path in args.layouts:
        print(f"tracing E1 and E2 in {path}", file=sys.stderr)
        try:
            resistances = emitter_paths(path, tech, values)
        except (checks.CheckError, PathError, kit.KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        error = args.current * (resistances["1"] - resistances["2"])
        print(f"| {Path(path).stem} | {resistances['1']:.2f} Ohm | {resistances['2']:.2f} Ohm | "
              f"{error * 1e6:+.1f} uV | {error / dvbe * 1e6:.0f} ppm |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
