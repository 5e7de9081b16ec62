# Two-temperature calibration of the reference

import argparse
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from avegap import sizing

SIZING = Path(__file__).resolve().parent.parent / "schematics" / "bandgap_ref_sizing.toml"
CELL = "bandgap_ref"
MAGNITUDE_BITS = 5
RATIO_BITS = 3
MAGNITUDE_CODES = 2 ** MAGNITUDE_BITS
RATIO_CODES = 2 ** RATIO_BITS
MAGNITUDE_MIDDLE = MAGNITUDE_CODES // 2
VREF_TARGET = 0.800
SUPPLY = 3.3
SUPPLY_LOW = 3.0
SUPPLY_HIGH = 3.6
LOW = sizing.CALIBRATION_LOW
HIGH = sizing.CALIBRATION_HIGH
COLD = sizing.COLD
HOT = sizing.HOT
HOT_STEP = 7.0
COLD_STEP = 6.7
SUPPLY_STEP = 0.05

# A reading this far from 0.800 V, or a V(85) this far from V(27), is out of
# its expected range
VREF_WINDOW = 0.20
DRIFT_WINDOW = 0.05

# The sweeps of one chip must begin within this of each other at 27 C
START_SPREAD = 100e-6

# Safety stop for a hung ngspice only; every analysis is bounded by ngspice's
# own iteration counts
BATCH_TIMEOUT = 600

# The same start-up lines as signoff/bandgap_ref.toml gives its own runs, for
# a session that runs outside signoff
OPTRAN = "optran 1 1 1 100n 300u 0"

ERROR_LINE = re.compile(r"\berror\b|\baborted\b|singular matrix|too small", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, stopped or wrote output that cannot be read."""


class ReadingError(ValueError):
    """A reading is missing or cannot be parsed."""


# Sizing predictions

@dataclass
class Targets:
    ratio_target: float
    a2: float
    a3: float
    nominal_ratio: int
    tap_slopes: list = field(default_factory=lambda: [0.0] * MAGNITUDE_CODES)

    @classmethod
    def read(cls, path=SIZING):
        try:
            design = tomllib.loads(Path(path).read_text())
            calibration = design["calibration"]
            values = [calibration["ratio_target_ppm"], calibration["a2_ppm"], calibration["a3_ppm"]]
            slopes = calibration["tap_slopes_ppm"]
            nominal = design["ratio_ladder"]["nominal_code"]
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReadingError(f"{path}: {error}") from None
        except KeyError as error:
            raise ReadingError(f"{path}: no {error.args[0]} in the calibration or ratio_ladder table") from None
        if not isinstance(slopes, list) or len(slopes) != MAGNITUDE_CODES:
            raise ReadingError(f"{path}: tap_slopes_ppm must list {MAGNITUDE_CODES} numbers")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values + slopes) or not isinstance(nominal, int) or not 0 <= nominal < RATIO_CODES:
            raise ReadingError(f"{path}: the calibration figures or the nominal ratio code are not numbers in range")
        return cls(values[0] * 1e-6, values[1] * 1e-6, values[2] * 1e-6, nominal, [slope * 1e-6 for slope in slopes])

    def tilt(self, start, end):
        """Change of V(85)/V(27) - 1 when the magnitude tap moves from start to end."""
        return (self.tap_slopes[end] - self.tap_slopes[start]) * (HIGH - LOW)

    def slope(self, v27, v85):
        """The linear coefficient of V/V(27) that these two readings imply for this curvature."""
        span = HIGH - LOW
        return (v85 / v27 - 1 - self.a2 * span ** 2 - self.a3 * span ** 3) / span

    def middle(self, v27, v85):
        """Box middle over V(27) predicted from two readings."""
        return sizing.curve_box(self.slope(v27, v85), self.a2, self.a3)[1]


# Code choices

def check_reading(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadingError(f"reading {name} is {value!r}, not a number")
    return value


def nearest(candidates, distance, preferred):
    """The candidate with the smallest distance, ties to the one nearer preferred, then the lower."""
    return min(candidates, key=lambda code: (distance(code), abs(code - preferred), code))


def ratio_drifts(readings):
    """V(85)/V(27) - 1 of every ratio code, from checked readings."""
    missing = [code for code in range(RATIO_CODES) if code not in readings]
    if missing:
        raise ReadingError(f"no reading for ratio code {missing[0]}")
    drifts = []
    for code in range(RATIO_CODES):
        v27, v85 = (check_reading(f"ratio {code} at {temperature:g} C", value)
                    for temperature, value in zip((LOW, HIGH), readings[code]))
        if v27 <= 0:
            raise ReadingError(f"reading ratio {code} at 27 C is {v27!r}, not a positive voltage")
        drifts.append(v85 / v27 - 1)
    return drifts


def pick_ratio(readings, targets, tilts=None):
    """The ratio code whose V(85)/V(27) - 1, moved by its tilt, lies closest to the sizing's target."""
    drifts = [drift + (tilts[code] if tilts else 0.0) for code, drift in enumerate(ratio_drifts(readings))]
    return nearest(range(RATIO_CODES), lambda code: abs(drifts[code] - targets.ratio_target), targets.nominal_ratio)


def flattest_ratio_code(readings, target):
    """The ratio code, as a real number, whose V(85)/V(27) - 1 meets the target between two read codes."""
    drifts = [drift - target for drift in ratio_drifts(readings)]
    for code, (low, high) in enumerate(zip(drifts, drifts[1:])):
        if low == 0:
            return float(code)
        if low * high < 0:
            return code + low / (low - high)
    if drifts[-1] == 0:
        return float(RATIO_CODES - 1)
    raise ReadingError(f"no two ratio codes bracket the target of {target * 1e6:+.1f} ppm")


def pick_magnitude(taps, middle):
    """The magnitude code whose tap puts the predicted box middle closest to 0.800 V."""
    if len(taps) != MAGNITUDE_CODES:
        raise ReadingError(f"{len(taps)} tap readings, not {MAGNITUDE_CODES}")
    for code, value in enumerate(taps):
        check_reading(f"tap {code}", value)
    return nearest(range(MAGNITUDE_CODES), lambda code: abs(taps[code] * middle - VREF_TARGET), MAGNITUDE_MIDDLE)


def warnings_for(ratio_readings, taps, ratio_code, magnitude_code):
    """Plain notes on readings out of their expected range and on end codes."""
    notes = []
    for code, (v27, v85) in sorted(ratio_readings.items()):
        if abs(v27 / VREF_TARGET - 1) > VREF_WINDOW:
            notes.append(f"ratio code {code}: V(27) = {v27:.5f} V lies outside {VREF_TARGET:g} V +-{VREF_WINDOW:.0%}")
        if abs(v85 / v27 - 1) > DRIFT_WINDOW:
            notes.append(f"ratio code {code}: V(85) = {v85:.5f} V differs from V(27) by more than {DRIFT_WINDOW:.0%}")
    for code, value in enumerate(taps):
        if abs(value / VREF_TARGET - 1) > VREF_WINDOW:
            notes.append(f"tap {code}: {value:.5f} V lies outside {VREF_TARGET:g} V +-{VREF_WINDOW:.0%}")
    if ratio_code in (0, RATIO_CODES - 1):
        notes.append(f"ratio code {ratio_code} is at an end of its range")
    if magnitude_code in (0, MAGNITUDE_CODES - 1):
        notes.append(f"magnitude code {magnitude_code} is at an end of its range")
    return notes


# ngspice session

def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


# ngspice's default reltol of 1e-3 leaves the operating point up to about
# 200 uV from the converged VREF, which is the whole V(85) - V(27) target.
# At these tolerances Newton can need more than the default 100 iterations,
# and a point that runs out falls to the transient fallback.
TOLERANCES = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 itl2=1000"

# Every operating point after a reset starts from the block's node sets. They
# begin as typical values at 27 C and 3.3 V, and each converged reading at
# 27 C replaces them, because the core has more than one state and, from a
# poor start, ngspice needs gmin stepping or its transient fallback, which can
# leave a point that the next sweep does not continue from.
NODESET = Path(__file__).resolve().parent.parent / "schematics" / "bandgap_ref_nodeset.spice"


def nodeset_nodes(path=NODESET):
    """The nodes that the block's node set file names, in its order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"the node set file {path} cannot be read: {error.strerror}") from None
    nodes = []
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            for node, parameter in re.findall(r"v\(xdut\.(\w+)\)=\{(\w+)\}", line):
                if parameter != f"bandgap_ref_{node}":
                    raise SimulationError(f"{path}: node {node} is set from {parameter}, not bandgap_ref_{node}")
                nodes.append(node)
    if not nodes:
        raise SimulationError(f"{path} sets no node")
    return nodes


START = nodeset_nodes()
START_NODES = [f"v(xdut.{node})" for node in START]


def bench_deck(header, netlist):
    """The chip on its tester: supply, code levels, VREF unloaded and IZTC into 1 V."""
    levels = [f"m{bit}" for bit in range(MAGNITUDE_BITS - 1, -1, -1)] + [f"r{bit}" for bit in range(RATIO_BITS - 1, -1, -1)]
    lines = [f"calibration of {CELL}",
             f".include {header}",
             f".include {netlist}",
             f".param supply={SUPPLY:g} " + " ".join(f"{level}=0" for level in levels),
             "Vdd vdd 0 {supply}"]
    # Code levels follow the supply, as from logic on the same rail
    lines += [f"E{level} t{level} 0 vdd 0 {{{level}}}" for level in levels]
    lines += [f"Xdut vdd 0 vref vrefgnd iztc {' '.join('t' + level for level in levels)} {CELL}",
              "Vgnd vrefgnd 0 0",
              "Vload iztc 0 1",
              TOLERANCES,
              f".include {NODESET}",
              ".end"]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, so every reading sees the same mismatch sample."""

    def __init__(self, folder, header, netlist):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        for path, what in ((header, "header"), (netlist, "netlist")):
            if not Path(path).is_file():
                raise SimulationError(f"the {what} {path} does not exist")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "calibration.sp"
        deck.write_text(bench_deck(Path(header).resolve(), Path(netlist).resolve()))
        environment = {**os.environ, "OMP_NUM_THREADS": "1"}

        # Outside signoff, load the kit's OSDI models from an own start-up file
        if not os.environ.get("SPICE_USERINIT_DIR"):
            models = sizing.Models()
            # The models load in signoff's order, because the order of the
            # devices in the matrix changes which operating points converge
            lines = ["set num_threads=1", *(f"osdi {path}" for path in sorted(models.osdi)), OPTRAN]
            (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        self.log = open(self.folder / "calibration.log", "w")
        self.batches = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=environment)
        self.lines = queue.Queue()
        threading.Thread(target=self.pump, daemon=True).start()

        # Stop ngspice here when the deck does not load, since no with block
        # will close a session that was never returned
        try:
            self.run(["set wr_vecnames", "set wr_singlescale"])
        except SimulationError:
            self.close()
            raise

    def pump(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def run(self, commands):
        """Send commands and return their output, failing on any ngspice error."""
        self.batches += 1
        marker = f"avegap-batch-{self.batches}-done"
        self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            try:
                line = self.lines.get(timeout=BATCH_TIMEOUT)
            except queue.Empty:
                raise SimulationError(f"ngspice gave no answer within {BATCH_TIMEOUT} s to: {commands[0]}") from None
            if line is None:
                raise SimulationError(f"ngspice stopped during: {commands[0]}\n" + "\n".join(output[-5:]))
            self.log.write(line + "\n")
            self.log.flush()
            if line.strip() == marker:
                break
            output.append(line)
        problems = [line for line in output if ERROR_LINE.search(line)]
        if problems:
            raise SimulationError(f"ngspice failed during: {commands[0]}\n" + "\n".join(problems[-5:]))
        return output

    def table(self, analysis, vectors, name):
        """Run one analysis and return the wrdata columns that it wrote."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.run([analysis, f"wrdata {path.name} {' '.join(vectors)}"])
        return read_table(path, vectors)

    def set_codes(self, magnitude, ratio, temperature=LOW):
        levels = [f"m{bit}={value}" for bit, value in enumerate(bits(magnitude, MAGNITUDE_BITS))]
        levels += [f"r{bit}={value}" for bit, value in enumerate(bits(ratio, RATIO_BITS))]
        self.run([f"alterparam {level}" for level in levels] + ["reset", f"set temp = {temperature:g}"])

    def keep_start(self, table):
        """Start later operating points from this converged solution."""
        self.run([f"alterparam bandgap_ref_{node}={table[vector][0]:.9g}" for node, vector in zip(START, START_NODES)])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_table(path, vectors):
    """wrdata columns by vector name; a missing file, column or number fails."""
    try:
        header, *rows = Path(path).read_text().splitlines()
    except (OSError, ValueError):
        raise ReadingError(f"{path}: no readable table") from None
    names = header.split()
    missing = [vector for vector in vectors if vector.lower() not in names]
    if missing:
        raise ReadingError(f"{path}: no column {missing[0]}")
    table = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if not row.strip():
            continue
        values = row.split()
        if len(values) != len(names):
            raise ReadingError(f"{path}, line {number}: {len(values)} values under {len(names)} names")
        for name, text in zip(names, values):
            try:
                value = float(text)
            except ValueError:
                raise ReadingError(f"{path}, line {number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ReadingError(f"{path}, line {number}: {text!r} is not a finite number")
            table[name].append(value)
    if not any(table.values()) or not table[names[0]]:
        raise ReadingError(f"{path}: the table has no rows")
    return table


# Readings of one chip

TAP_NODES = [f"v(xdut.xmag.tap{code})" for code in range(MAGNITUDE_CODES - 1)] + ["v(xdut.r2top)"]


def read_ratio_codes(session, magnitude):
    """V(27) and V(85) at 3.3 V for each ratio code, one sweep each."""
    readings = {}
    for code in range(RATIO_CODES):
        session.set_codes(magnitude, code)
        values, = sweep(session, "temp", LOW, HIGH, HIGH - LOW, f"ratio{code}", ["v(vref)"])
        readings[code] = (values[0], values[-1])
    return readings


def read_taps(session, magnitude, ratio):
    """All 32 magnitude taps at 27 C from one operating point, since no switch carries current."""
    session.set_codes(magnitude, ratio)
    table = session.table("op", TAP_NODES + START_NODES, f"taps_m{magnitude}_r{ratio}")
    session.keep_start(table)
    return [table[node][0] for node in TAP_NODES]


@dataclass
class Calibration:
    ratio_code: int
    magnitude_code: int
    first_magnitude: int
    ratio_readings: dict
    taps: list
    notes: list = field(default_factory=list)


def calibrate(session, targets):
    """Magnitude, then ratio, then magnitude again.

    The rhigh part of R2 lies below every tap, so the tap also sets the TC of
    R2. The ratio choice therefore compares each code's reading at the
    magnitude that this code will need, predicted by scaling the taps with
    the code's reading at 27 C, and moved by the TC change of that tap.
    """
    flat_middle = sizing.curve_box(sizing.flattest_slope(targets.a2, targets.a3), targets.a2, targets.a3)[1]
    nominal_taps = read_taps(session, MAGNITUDE_MIDDLE, targets.nominal_ratio)
    first = pick_magnitude(nominal_taps, flat_middle)

    readings = read_ratio_codes(session, first)
    nominal_v27 = readings[targets.nominal_ratio][0]
    tilts, predicted = {}, {}
    for code, (v27, v85) in readings.items():
        scale = v27 / nominal_v27
        predicted[code] = pick_magnitude([tap * scale for tap in nominal_taps], targets.middle(v27, v85))
        tilts[code] = targets.tilt(first, predicted[code])
    ratio = pick_ratio(readings, targets, tilts)

    taps = read_taps(session, first, ratio)
    v27, v85 = readings[ratio]
    magnitude = pick_magnitude(taps, targets.middle(v27, v85 * (1 + tilts[ratio])))
    notes = warnings_for(readings, taps, ratio, magnitude)
    if magnitude != predicted[ratio]:
        notes.append(f"magnitude code {magnitude} differs from the {predicted[ratio]} predicted for ratio code {ratio}")
    return Calibration(ratio, magnitude, first, readings, taps, notes)


# Trimmed chip

def sweep(session, variable, start, stop, step, name, vectors=("v(vref)", "i(vload)")):
    """A dc sweep outwards from a point where the operating point is known to converge."""
    count = int(round(abs(stop - start) / step)) + 1
    step = math.copysign(step, stop - start)
    table = session.table(f"dc {variable} {start:g} {stop:g} {step:g}", list(vectors), name)
    for vector in vectors:
        if len(table[vector]) != count:
            raise ReadingError(f"{name}: {len(table[vector])} points from {start:g} to {stop:g}, not {count}")
    return [table[vector] for vector in vectors]


def line_regulation(values):
    return (max(values) - min(values)) / (SUPPLY_HIGH - SUPPLY_LOW) * 1e3


def measure(session, magnitude, ratio, line=True):
    """VREF, box TC, line regulation and IZTC box TC of the chip at these codes."""
    # Reset before every sweep, so that each starts from the kept solution
    # and not from the end of the sweep before it
    session.set_codes(magnitude, ratio)
    start = session.table("op", ["v(vref)"] + START_NODES, "start")
    session.keep_start(start)
    session.set_codes(magnitude, ratio)
    hot_v, hot_i = sweep(session, "temp", LOW, HOT, HOT_STEP, "hot")
    session.set_codes(magnitude, ratio)
    cold_v, cold_i = sweep(session, "temp", LOW, COLD, COLD_STEP, "cold")
    vref = hot_v + cold_v[1:]
    current = hot_i + cold_i[1:]

    up, down = [math.nan], [math.nan]
    if line:
        session.set_codes(magnitude, ratio)
        up, _ = sweep(session, "vdd", SUPPLY, SUPPLY_HIGH, SUPPLY_STEP, "up")
        session.set_codes(magnitude, ratio)
        down, _ = sweep(session, "vdd", SUPPLY, SUPPLY_LOW, SUPPLY_STEP, "down")

    # Every sweep must start from the same state at 27 C and 3.3 V
    starts = [start["v(vref)"][0], hot_v[0], cold_v[0]] + ([up[0], down[0]] if line else [])
    if max(starts) - min(starts) > START_SPREAD:
        raise SimulationError("the sweeps started from different operating points at 27 C and 3.3 V: VREF "
                              + ", ".join(f"{value:.6f}" for value in starts) + " V")
    return {
        "vref_low": min(vref),
        "vref_high": max(vref),
        "tc_ppm": sizing.box_tc(vref),
        "line_mv_per_v": line_regulation(up + down[1:]) if line else math.nan,
        "iztc_tc_ppm": sizing.box_tc(current),
        "iztc_ua": current[0] * 1e6,
        "dead": min(vref) < 0.5 * vref[0],
    }


# Command

def report(calibration, figures, magnitude, ratio):
    lines = []
    if calibration:
        for code, (v27, v85) in sorted(calibration.ratio_readings.items()):
            lines.append(f"reading: ratio code {code} at magnitude {calibration.first_magnitude}: "
                         f"V(27 C) {v27:.6f} V, V(85 C) {v85:.6f} V")
        lines += [f"note: {note}" for note in calibration.notes]
    if figures["dead"]:
        lines.append("note: VREF fell below half of its 27 C value in the temperature sweep, a dead core")
    lines += [f"vref_v = {figures['vref_low']:.6f}",
              f"vref_v = {figures['vref_high']:.6f}",
              f"tc_ppm = {figures['tc_ppm']:.6g}",
              f"line_mv_per_v = {figures['line_mv_per_v']:.6g}",
              f"iztc_tc_ppm = {figures['iztc_tc_ppm']:.6g}",
              f"iztc_ua = {figures['iztc_ua']:.6g}",
              f"ratio_code = {ratio}",
              f"magnitude_code = {magnitude}"]
    return "\n".join(lines)


def code_argument(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate and measure one bandgap_ref chip in ngspice.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="SPICE file with the corner's models and seed (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding bandgap_ref (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR, else a new temporary folder)")
    parser.add_argument("--sizing", default=str(SIZING), help="the sizing TOML file")
    parser.add_argument("--codes", nargs=2, type=code_argument, metavar=("MAGNITUDE", "RATIO"),
                        help="measure at these codes instead of calibrating")
    args = parser.parse_args(argv)

    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or run under signoff")
    if args.codes and not (0 <= args.codes[0] < MAGNITUDE_CODES and 0 <= args.codes[1] < RATIO_CODES):
        parser.error(f"codes {args.codes[0]} {args.codes[1]} lie outside 0..{MAGNITUDE_CODES - 1} and 0..{RATIO_CODES - 1}")
    folder = args.folder or tempfile.mkdtemp(prefix="avegap_calibrate_")

    try:
        targets = Targets.read(args.sizing)
        with Session(folder, args.header, args.netlist) as session:
            if args.codes:
                calibration = None
                magnitude, ratio = args.codes
            else:
                print("calibrating: magnitude at the nominal ratio, ratio at 27 C and 85 C, magnitude again", flush=True)
                calibration = calibrate(session, targets)
                magnitude, ratio = calibration.magnitude_code, calibration.ratio_code
            print(f"measuring at magnitude {magnitude} and ratio {ratio}, -40 C to 125 C and 3.0 V to 3.6 V", flush=True)
            figures = measure(session, magnitude, ratio)
    except (SimulationError, ReadingError, sizing.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(calibration, figures, magnitude, ratio))
    return 0


if __name__ == "__main__":
    sys.exit(main())
