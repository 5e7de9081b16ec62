# Build cell layouts from case files

import argparse
import inspect
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from avegap import primitives, tech as kit


def read_case(path):
    path = Path(path)
    try:
        case = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("cell", "primitive"):
        if not isinstance(case.get(key), str):
            raise ValueError(f"{path}: needs {key} as a string")
    if path.stem != case["cell"]:
        raise ValueError(f"{path}: the file must be named after its cell {case['cell']}")
    try:
        check_parameters(case)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return case


def check_parameters(case):
    """Refuse a parameter table that the primitive cannot take, naming the parameter."""
    kinds = primitives.registry()
    if case["primitive"] not in kinds:
        raise ValueError(f"no primitive {case['primitive']}; there are {', '.join(sorted(kinds))}")
    kind = kinds[case["primitive"]]
    parameters = case.get("parameters", {})
    if not isinstance(parameters, dict):
        raise ValueError(f"parameters must be a table, not {parameters!r}")
    allowed = [name for name in inspect.signature(kind.__init__).parameters if name not in ("self", "name")]
    for name in parameters:
        if name not in allowed:
            raise ValueError(f"{case['primitive']} has no parameter {name}; it takes {', '.join(allowed)}")

    # The primitive's own range checks
    return kind(case["cell"], **parameters)


def make(case, tech):
    primitive = check_parameters(case)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = primitive.draw(layout, tech)
    return layout, cell, primitive


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cells that case files describe.")
    parser.add_argument("cases", nargs="+", help="case files, one cell each")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args(argv)

    try:
        tech = kit.Tech()
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path in args.cases:
        try:
            case = read_case(path)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

        # Rule values reach the primitive only when it draws
        try:
            layout, cell, _ = make(case, tech)
        except (ValueError, kit.KitError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
        target = out / f"{case['cell']}.gds"
        layout.write(str(target))
        box = cell.dbbox()
        print(f"wrote {target}: {box.width():.2f} by {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
