# Trim DNL from the trim bench's readings

import argparse
import math
import os
import re
import sys
from pathlib import Path

MAGNITUDE_CODES = 32
RATIO_CODES = 8

MAGNITUDE_LINE = re.compile(r'^"?reading magnitude\s+(.*?)"?\s*$')
RATIO_LINE = re.compile(r"^reading ratio\s+(.*)$")


class ReadingError(ValueError):
    """The bench's readings are missing, repeated or garbled."""


def numbers(texts, where):
    values = []
    for text in texts:
        try:
            value = float(text)
        except ValueError:
            raise ReadingError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ReadingError(f"{where}: {text!r} is not a finite number")
        values.append(value)
    return values


def parse(text, source):
    """The 32 magnitude taps and the 8 ratio drifts from the text of run.log."""
    taps, drifts = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        where = f"{source}, line {number}"
        match = MAGNITUDE_LINE.match(line)
        if match:
            if taps is not None:
                raise ReadingError(f"{where}: a second magnitude reading")
            taps = numbers(match.group(1).split(), where)
            if len(taps) != MAGNITUDE_CODES:
                raise ReadingError(f"{where}: {len(taps)} magnitude taps, not {MAGNITUDE_CODES}")
            continue
        match = RATIO_LINE.match(line)
        if match:
            fields = match.group(1).split()
            if len(fields) != 2 or not fields[0].isdigit() or int(fields[0]) >= RATIO_CODES:
                raise ReadingError(f"{where}: cannot read {line!r} as a ratio code and a drift")
            code = int(fields[0])
            if code in drifts:
                raise ReadingError(f"{where}: a second reading of ratio code {code}")
            drifts[code] = numbers(fields[1:], where)[0]
    if taps is None:
        raise ReadingError(f"{source}: no magnitude reading")
    missing = [code for code in range(RATIO_CODES) if code not in drifts]
    if missing:
        raise ReadingError(f"{source}: no reading of ratio code {missing[0]}")
    return taps, [drifts[code] for code in range(RATIO_CODES)]


def dnl(values):
    """Each step over the mean step, less one, in LSB."""
    if len(values) < 3:
        raise ValueError("a DNL needs at least three codes")
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if mean == 0:
        raise ValueError("the first and last codes read the same, so there is no mean step")
    return [(upper - lower) / mean - 1 for lower, upper in zip(values, values[1:])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the DNL of both trims from the trim bench's run.log.")
    parser.add_argument("log", nargs="?", help="run.log of the trim bench (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        taps, drifts = parse(path.read_text(errors="replace"), path)
        magnitude, ratio = dnl(taps), dnl(drifts)
    except OSError as error:
        print(f"error: {path}: {error.strerror}", file=sys.stderr)
        return 1
    except ReadingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1

    worst = max(range(len(magnitude)), key=lambda index: abs(magnitude[index]))
    print(f"magnitude steps: mean {(taps[-1] - taps[0]) / 31 * 1e3:.4f} mV, worst from code {worst} to {worst + 1}")
    print(f"ratio steps of V(85 C) - V(27 C): mean {(drifts[-1] - drifts[0]) / 7 * 1e3:.4f} mV")
    print(f"magnitude_dnl_lsb = {min(magnitude):.6g}")
    print(f"magnitude_dnl_lsb = {max(magnitude):.6g}")
    print(f"ratio_dnl_lsb = {min(ratio):.6g}")
    print(f"ratio_dnl_lsb = {max(ratio):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
