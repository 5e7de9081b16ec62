# Build cell layouts from case files

import argparse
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
    return case


def make(case, tech):
    kinds = primitives.registry()
    if case["primitive"] not in kinds:
        raise ValueError(f"no primitive {case['primitive']}; there are {', '.join(sorted(kinds))}")
    primitive = kinds[case["primitive"]](case["cell"], **case.get("parameters", {}))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = primitive.draw(layout, tech)
    return layout, cell, primitive


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cells that case files describe.")
    parser.add_argument("cases", nargs="+", help="case files, one cell each")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args(argv)

    tech = kit.Tech()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path in args.cases:
        case = read_case(path)
        layout, cell, _ = make(case, tech)
        target = out / f"{case['cell']}.gds"
        layout.write(str(target))
        box = cell.dbbox()
        print(f"wrote {target}: {box.width():.2f} by {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
