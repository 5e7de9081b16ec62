# Bandgap core sizing

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from avegap.tech import KIT, KitError

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
ROOM = 27.0
COLD = -40.0
HOT = 125.0

DESIGN_CURRENT = 2.5e-6
VREF_TARGET = 0.800
Q1_UNITS = 4
Q2_UNITS = 32
R1A_EXCESS = 1.03
WIDTH_UM = 1.0

MAGNITUDE_RANGE = 0.08
MAGNITUDE_CODES = 32
RATIO_CODES = 8
RATIO_NOMINAL_CODE = 4
CALIBRATION_LOW = 27.0
CALIBRATION_HIGH = 85.0
RUNNING_WINDOW = 0.20

# The op-amp's devices as the schematic draws them (w and l in um, fingers),
# each at the current of one side of its two-unit tail
OPAMP_PAIR = ("pmos", 280.0, 10.0, 28)
OPAMP_MIRRORS = {"nmos": ("nmos", 48.0, 48.0, 12), "pmos": ("pmos", 8.0, 64.0, 2)}
OPAMP_NMOS_MIRRORS = 2
OPAMP_CURRENT = DESIGN_CURRENT
GM_STEP = 1.02

# Ideal-core copies that probe the PTAT share at each passive and npn corner
CORNERS = ("typ", "wcs", "bcs")
PTAT_PROBE = 0.02

MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"
OSDI_FILES = ("r3_cmc.osdi", "psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi")

# The op-amp is an E source driving three G sources. With gm = 10 uS the control
# node sits near 0.25 V, so the input error of the ideal loop stays near 2.5 uV.
LOOP_GAIN = 1e5
MIRROR_GM = 1e-5

NPN_CURRENTS = (0.5e-6, 0.7e-6, 1.0e-6, 1.4e-6, 2.0e-6)
FIT_LENGTHS = (20.0, 200.0)
FIT_VOLTAGE = 0.1
SETTLE_STEPS = 3

# Temperature steps in C of the sweeps from 27 C to 125 C and to -40 C. The
# search and the corner probes take the coarse grid, which moves a box by
# under 0.01 ppm/C, and the drawn design the fine one.
FINE_STEPS = (1, -1)
COARSE_STEPS = (7, -6.7)
SEARCH_POINTS = 9
SEARCH_ROUNDS = 4
RUN_TIMEOUT = 60

# Tighten the solver well below its default reltol of 1e-3, because the 1 K
# central differences and the VREF box of the ideal core are only a few hundred
# ppm of the node voltages. At the default, d(dVbe)/dT reads about 3% low.
SOLVER_OPTIONS = ".option rshunt=1e12 reltol=1e-6 vntol=1e-9 abstol=1e-15"


class SimulationError(RuntimeError):
    """An ngspice run failed, timed out or wrote output that cannot be read."""


class Models:
    """Paths of the kit files that the sizing reads or hands to ngspice."""

    def __init__(self, kit=KIT, pdk_root=None):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        self.root = Path(pdk_root) / kit
        models = self.root / MODELS
        self.hbt = models / "cornerHBT.lib"
        self.res = models / "cornerRES.lib"
        self.mos = models / "cornerMOShv.lib"
        self.resistors = models / "resistors_mod.lib"
        self.npn_mismatch = models / "sg13g2_hbt_mod_mismatch.lib"
        self.mos_mismatch = models / "sg13g2_moshv_mismatch.lib"
        self.osdi = [self.root / OSDI / name for name in OSDI_FILES]
        needed = [self.hbt, models / "sg13g2_hbt_mod.lib", self.res, self.resistors, self.mos,
                  self.npn_mismatch, self.mos_mismatch, *self.osdi]
        for path in needed:
            if not path.is_file():
                raise KitError(f"cannot read the model file {path}: no such file")


# Kit file readers

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"cannot read the model file {path}: {error.strerror}") from None


def number(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{path}: {what} is {text!r}, not a number")
    return value


def model_block(text, header, path):
    """The key=value pairs of the continuation lines that follow one header line."""
    lines = text.splitlines()
    pattern = re.compile(r"\s*" + re.escape(header) + r"\s*$", re.I)
    start = next((index for index, line in enumerate(lines) if pattern.match(line)), None)
    if start is None:
        raise KitError(f"{path} has no line {header!r}")
    block = []
    for line in lines[start + 1:]:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.startswith("+"):
            break
        block.append(line[1:])
    pairs = re.findall(r"(\w+)\s*=\s*([^\s=]*)(?=\s|$)", " ".join(block))
    return {key.lower(): value for key, value in pairs}


def read_resistor_tc(path):
    """tc1 and tc2 of rppd and rhigh from the kit's resistor model file."""
    text = read_text(path)
    coefficients = {}
    for kind, header in (("rppd", ".model res_rppd r3_cmc"), ("rhigh", ".model rmod_rhigh r3_cmc")):
        block = model_block(text, header, path)
        for key in ("tc1", "tc2"):
            if key not in block:
                raise KitError(f"{path}: the {header} block has no {key}")
        coefficients[kind] = tuple(number(block[key], path, f"{key} of {kind}") for key in ("tc1", "tc2"))
    if coefficients["rppd"][0] <= 0 or coefficients["rhigh"][0] >= 0:
        raise KitError(f"{path}: tc1 of rppd must be positive and tc1 of rhigh negative")
    return coefficients


def read_area_sigma(path):
    """The relative area sigma of one npn13G2 unit from the mismatch library."""
    block = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends", read_text(path), re.M | re.S | re.I)
    match = block and re.search(r"^\.param\s+qarea\s*=\s*'agauss\(([^,]*),([^,]*),", block.group(0), re.M | re.I)
    if not match:
        raise KitError(f"{path} has no qarea = agauss(...) line in the npn13G2 subcircuit")
    return number(match.group(2).strip(), path, "the qarea sigma")


def read_mos_mismatch(path):
    """Vt (V um) and current-factor (um) mismatch coefficients of sg13_hv_nmos and sg13_hv_pmos."""
    text = read_text(path)
    coefficients = {}
    for device in ("nmos", "pmos"):
        for key in ("delvto", "factuo"):
            name = f"sg13g2_hv_{device}_{key}_mm"
            match = re.search(r"^\.param\s+" + name + r"\s*=\s*(\S+)", text, re.M | re.I)
            if not match:
                raise KitError(f"{path} has no {name}")
            coefficients[device, key] = number(match.group(1), path, name)
    return coefficients


# Hand figures

def thermal_voltage(celsius=ROOM):
    return BOLTZMANN_OVER_Q * (celsius + ZERO_CELSIUS)


def vt_ln8(celsius=ROOM):
    return thermal_voltage(celsius) * math.log(Q2_UNITS / Q1_UNITS)


def rhigh_fraction(coefficients):
    """The rhigh share of R2 that cancels the first-order TC of the rppd share."""
    rppd, rhigh = coefficients["rppd"][0], coefficients["rhigh"][0]
    return rppd / (rppd - rhigh)


def first_order_ratio(npn, tc1):
    """R1/R0 that makes Vbe/R1 + dVbe/R0 flat at 27 C."""
    return -(npn["vbe_slope"] - npn["vbe"] * tc1) / (npn["dvbe_slope"] - npn["dvbe"] * tc1)


def box_tc(values, span=HOT - COLD):
    """Box TC in ppm/C of a set of values over a temperature span in C."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a box TC needs at least two values")
    high, low = max(values), min(values)
    middle = (high + low) / 2
    if middle <= 0:
        raise ValueError(f"a box TC needs positive values, the middle is {middle}")
    return (high - low) / middle / span * 1e6


def check_running(temperatures, values, reference, run):
    """Raise when any point left the running state of the 27 C point."""
    for temperature, value in zip(temperatures, values):
        if abs(value - reference) > RUNNING_WINDOW * abs(reference):
            raise SimulationError(f"ngspice run {run}: VREF is {value:.4f} V at {temperature:g} C against "
                                  f"{reference:.4f} V at 27 C, so the core left its running state")


def npn_spread(npn, area_sigma, q1_units, q2_units):
    """dVbe sigma in V of a pair whose every unit has its own area error.

    An area error d moves Vbe by about the slope of Vbe against ln I times d,
    and the slope is the simulated one, so the model's nf is in it.
    """
    return npn["vbe_per_ln"] * area_sigma * math.sqrt(1 / q1_units + 1 / q2_units)


def trim_ranges(npn_typ, corner_shifts, drift, area_sigma, q1_units=Q1_UNITS, q2_units=Q2_UNITS):
    """Ratio and magnitude trim ranges as fractions, with the terms behind the ratio range.

    corner_shifts holds the flattest PTAT share at each corner less that at
    tt, and drift the sigma of the op-amp offset's change over temperature as
    a share of dVbe's. A constant offset only moves the magnitude code.

    Each side of the range covers 3 sigma and the shifts that point its way.
    The side above the nominal code is the shorter one, three codes and a
    half step, against four and a half steps below.
    """
    dvbe = npn_typ["dvbe"]
    npn = npn_spread(npn_typ, area_sigma, q1_units, q2_units) / dvbe
    spread = 3 * math.hypot(npn, drift)

    def rounded(value):
        return math.floor(value * 1000 + 0.5) / 1000

    above = rounded(spread + max(0.0, *corner_shifts))
    below = rounded(spread - min(0.0, *corner_shifts))
    codes_above = RATIO_CODES - 1 - RATIO_NOMINAL_CODE + 0.5
    codes_below = RATIO_NOMINAL_CODE + 0.5
    step = max(above / codes_above, below / codes_below)
    return {
        "npn_sigma": npn,
        "npn_sigma_1x8": npn_spread(npn_typ, area_sigma, 1, 8) / dvbe,
        "offset_drift": drift,
        "corner_shift": max(abs(shift) for shift in corner_shifts),
        "needed_above": above,
        "needed_below": below,
        "ratio_range": step * codes_above,
        "ratio_step": step,
        "ratio_low": -RATIO_NOMINAL_CODE * step,
        "ratio_high": (RATIO_CODES - 1 - RATIO_NOMINAL_CODE) * step,
        "magnitude_range": MAGNITUDE_RANGE,
        "magnitude_step": 2 * MAGNITUDE_RANGE / (MAGNITUDE_CODES - 1),
    }


# ngspice runs

class Ngspice:
    """Batch ngspice runs in one temporary folder with the kit's OSDI models loaded."""

    def __init__(self, models, folder):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.models = models
        self.folder = Path(folder)
        lines = [f"osdi {path}" for path in models.osdi] + ["set num_threads=1", "set rndseed=1"]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        self.runs = 0

    def run(self, name, title, body, outputs, corner="typ", mos=False):
        """Run one deck at an npn and passive corner (typ, wcs or bcs) and return its wrdata tables."""
        deck = [f"{name}: {title}",
                f".lib {self.models.hbt} hbt_{corner}",
                f".lib {self.models.res} res_{corner}",
                *([f".lib {self.models.mos} mos_tt"] if mos else []),
                SOLVER_OPTIONS,
                *body,
                ".control",
                "set wr_vecnames",
                "set wr_singlescale"]
        for analysis, table, vectors in outputs:
            deck += [analysis, f"wrdata {table}.txt {' '.join(vectors)}"]
        deck += [".endc", ".end"]

        for _, table, _ in outputs:
            (self.folder / f"{table}.txt").unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        self.runs += 1
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True,
                                    text=True, timeout=RUN_TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice run {name} timed out after {RUN_TIMEOUT} s") from None
        problems = [line for line in (result.stdout + result.stderr).splitlines()
                    if re.search(r"\berror\b|aborted|\bnan\b", line, re.I)]
        if result.returncode != 0 or problems:
            detail = "\n".join((problems or result.stderr.splitlines() or result.stdout.splitlines())[-5:])
            raise SimulationError(f"ngspice run {name} failed (exit {result.returncode}):\n{detail}")
        tables = {}
        for analysis, table, vectors in outputs:
            expected = vectors + (["temp-sweep"] if analysis.startswith("dc temp") else [])
            tables[table] = self.read_table(name, table, expected)
        return tables

    def read_table(self, name, table, vectors):
        path = self.folder / f"{table}.txt"
        try:
            header, *rows = path.read_text().splitlines()
            names = header.split()
            rows = [[float(value) for value in row.split()] for row in rows if row.strip()]
        except (OSError, ValueError):
            raise SimulationError(f"ngspice run {name} wrote no readable {path.name}") from None
        missing = [vector for vector in vectors if vector.lower() not in names]
        if missing or not rows or any(len(row) != len(names) for row in rows):
            raise SimulationError(f"ngspice run {name}: {path.name} lacks {', '.join(missing) or 'rows'}")
        if not all(math.isfinite(value) for row in rows for value in row):
            raise SimulationError(f"ngspice run {name}: {path.name} holds values that are not finite")
        return {column: [row[index] for row in rows] for index, column in enumerate(names)}


def npn_unit(name, node):
    return f"{name} {node} {node} 0 0 npn13G2 Nx=1 selft=0"


def resistor(name, plus, minus, kind, length):
    return f"{name} {plus} {minus} 0 {kind} w={WIDTH_UM:g}e-6 l={length:.4f}e-6 m=1 b=0"


def measure_npn(spice, corner, units=(Q1_UNITS, Q2_UNITS)):
    """Vbe of the Q1 group and dVbe against the Q2 group at equal currents, with slopes at 27 C."""
    q1_units, q2_units = units
    body, vectors = [], []
    for index, current in enumerate(NPN_CURRENTS):
        body += [f"I{index}a 0 a{index} {current:g}", f"I{index}b 0 q{index} {current:g}"]
        body += [npn_unit(f"XQ1_{index}_{unit}", f"a{index}") for unit in range(1, q1_units + 1)]
        body += [npn_unit(f"XQ2_{index}_{unit}", f"q{index}") for unit in range(1, q2_units + 1)]
        vectors += [f"v(a{index})", f"v(q{index})"]
    tables = spice.run(f"npn_{corner}", f"diode-connected npn13G2, {q1_units} units and {q2_units}, at equal currents",
                       body, [(f"dc temp {ROOM - 1:g} {ROOM + 1:g} 1", f"npn_{corner}", vectors)], corner)
    table = tables[f"npn_{corner}"]
    temperatures = table["temp-sweep"]
    if [round(value, 6) for value in temperatures] != [ROOM - 1, ROOM, ROOM + 1]:
        raise SimulationError(f"ngspice run npn_{corner} swept {temperatures}, not 26 to 28 C")

    points = []
    for index, current in enumerate(NPN_CURRENTS):
        single, eight = table[f"v(a{index})"], table[f"v(q{index})"]
        pair = [one - other for one, other in zip(single, eight)]
        points.append({"current": current, "vbe": single[1], "vbe_slope": (single[2] - single[0]) / 2,
                       "dvbe": pair[1], "dvbe_slope": (pair[2] - pair[0]) / 2})
    return points


def at_current(points, current):
    """npn figures at one current, linear in ln I between the simulated currents."""
    for lower, upper in zip(points, points[1:]):
        if lower["current"] <= current <= upper["current"]:
            span = math.log(upper["current"] / lower["current"])
            share = math.log(current / lower["current"]) / span
            figures = {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
            figures["vbe_per_ln"] = (upper["vbe"] - lower["vbe"]) / span
            return figures
    raise SimulationError(f"the npn current {current * 1e6:.3f} uA lies outside the simulated "
                          f"{NPN_CURRENTS[0] * 1e6:g} to {NPN_CURRENTS[-1] * 1e6:g} uA")


def measure_resistors(spice):
    """End resistance and resistance per um of rppd and rhigh at w = 1 um, 27 C."""
    body, vectors = [f".temp {ROOM:g}"], []
    for kind in ("rppd", "rhigh"):
        for length in FIT_LENGTHS:
            node = f"{kind}{length:g}"
            body += [f"V{node} {node} 0 {FIT_VOLTAGE:g}", resistor(f"X{node}", node, "0", kind, length)]
            vectors.append(f"i(v{node})")
    table = spice.run("resistors", "rppd and rhigh at two lengths", body, [("op", "resistors", vectors)])["resistors"]

    fits = {}
    for kind in ("rppd", "rhigh"):
        short, long = (FIT_VOLTAGE / -table[f"i(v{kind}{length:g})"][0] for length in FIT_LENGTHS)
        per_um = (long - short) / (FIT_LENGTHS[1] - FIT_LENGTHS[0])
        if not short > 0 or not per_um > 0:
            raise SimulationError(f"ngspice run resistors gave {short:.1f} and {long:.1f} ohm for {kind}")
        fits[kind] = {"end": short - per_um * FIT_LENGTHS[0], "per_um": per_um}
    return fits


# Core model

@dataclass
class Core:
    ratio: float
    r0l: float
    r2: float

    def resistances(self, ratio_step, fraction):
        return {
            "r1a": ("rppd", R1A_EXCESS * self.ratio * self.r0l),
            "r1b": ("rppd", self.ratio * self.r0l),
            "r0u": ("rppd", self.r0l / (1 - RATIO_NOMINAL_CODE * ratio_step) - self.r0l),
            "r0l": ("rppd", self.r0l),
            "r2u": ("rppd", MAGNITUDE_RANGE * self.r2),
            "r2l": ("rppd", (1 - fraction) * self.r2),
            "r2h": ("rhigh", fraction * self.r2),
        }

    def lengths(self, ratio_step, fraction, fits, digits=None):
        return {name: drawn_length(name, kind, ohms, fits, digits)
                for name, (kind, ohms) in self.resistances(ratio_step, fraction).items()}

    def ratio_ladder(self, ratio_step):
        """Resistance below each sensed tap of R0, code 0 at the top."""
        return [self.r0l / (1 + (code - RATIO_NOMINAL_CODE) * ratio_step) for code in range(RATIO_CODES)]

    def magnitude_ladder(self):
        """Resistance below each tap of R2, rhigh part included, code 0 at the bottom."""
        step = 2 * MAGNITUDE_RANGE / (MAGNITUDE_CODES - 1)
        return [self.r2 * (1 - MAGNITUDE_RANGE + code * step) for code in range(MAGNITUDE_CODES)]

    def ladders(self, ratio_step, fraction, fits, digits=None):
        """Drawn lengths of the two trim ladders, segments listed from the top."""
        ratio = self.ratio_ladder(ratio_step)
        magnitude = self.magnitude_ladder()
        return {
            "ratio": {
                "segments": [drawn_length("r0 segment", "rppd", upper - lower, fits, digits)
                             for upper, lower in zip(ratio, ratio[1:])],
                "bottom": drawn_length("r0 bottom", "rppd", ratio[-1], fits, digits),
            },
            "magnitude": {
                "segment": drawn_length("r2 segment", "rppd", magnitude[1] - magnitude[0], fits, digits),
                "bottom": drawn_length("r2 bottom", "rppd", magnitude[0] - fraction * self.r2, fits, digits),
                "rhigh": drawn_length("r2 rhigh", "rhigh", fraction * self.r2, fits, digits),
            },
        }


def drawn_length(name, kind, ohms, fits, digits=None):
    length = (ohms - fits[kind]["end"]) / fits[kind]["per_um"]
    if length <= 0:
        raise ValueError(f"{name} of {ohms:.0f} ohm is shorter than the {kind} end resistance")
    return round(length, digits) if digits is not None else length


# Calibration targets

def curve_fit(temperatures, values):
    """Fit V/V(27) - 1 = a1 t + a2 t^2 + a3 t^3 with t = T - 27, by least squares."""
    reference = next((value for temperature, value in zip(temperatures, values)
                      if abs(temperature - ROOM) < 1e-6), None)
    if reference is None or len(values) < 4:
        raise ValueError("a curve fit needs the 27 C point and at least three more")
    rows = [[(temperature - ROOM) ** power for power in (1, 2, 3)] for temperature in temperatures]
    targets = [value / reference - 1 for value in values]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(3)]
    return solve3(normal, right)


def solve3(matrix, right):
    """Gaussian elimination with partial pivoting for a 3 x 3 system."""
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda index: abs(rows[index][column]))
        if rows[pivot][column] == 0:
            raise ValueError("the curve fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, 3):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [value - factor * lead for value, lead in zip(rows[index], rows[column])]
    solution = [0.0] * 3
    for index in (2, 1, 0):
        known = sum(rows[index][column] * solution[column] for column in range(index + 1, 3))
        solution[index] = (rows[index][3] - known) / rows[index][index]
    return solution


def curve_box(slope, a2, a3):
    """Box TC in ppm/C and box middle over V(27) of the curve with this slope, -40 C to 125 C."""
    values = [1 + slope * t + a2 * t * t + a3 * t ** 3
              for t in (temperature - ROOM for temperature in range(int(COLD), int(HOT) + 1))]
    return box_tc(values), (max(values) + min(values)) / 2


def flattest_slope(a2, a3, span=1e-3):
    """The linear coefficient that gives the smallest box for this curvature."""
    low, high = -span, span
    for _ in range(200):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if curve_box(left, a2, a3)[0] <= curve_box(right, a2, a3)[0]:
            high = right
        else:
            low = left
    return (low + high) / 2


def tap_slopes(ladder, fits, coefficients):
    """First-order TC of R2 below each magnitude tap, less that below the middle tap.

    The rhigh part is fixed below tap 0, so its share and the TC of the
    resistance below the tap change from tap to tap.
    """
    def ohms(kind, length):
        return fits[kind]["end"] + fits[kind]["per_um"] * length

    rhigh = ohms("rhigh", ladder["rhigh"])
    slopes = []
    for code in range(MAGNITUDE_CODES):
        rppd = ohms("rppd", ladder["bottom"]) + code * ohms("rppd", ladder["segment"])
        slopes.append((rppd * coefficients["rppd"][0] + rhigh * coefficients["rhigh"][0]) / (rppd + rhigh))
    middle = slopes[MAGNITUDE_CODES // 2]
    return [slope - middle for slope in slopes]


def calibration_targets(temperatures, values):
    """The reading V(85)/V(27) - 1 of the flattest box, and the curvature behind it."""
    _, a2, a3 = curve_fit(temperatures, values)
    slope = flattest_slope(a2, a3)
    t = CALIBRATION_HIGH - CALIBRATION_LOW
    box, middle = curve_box(slope, a2, a3)
    return {"a2": a2, "a3": a3, "slope": slope, "ratio_target": slope * t + a2 * t * t + a3 * t ** 3,
            "box_tc": box, "middle": middle}


def core_copy(index, lengths, npn):
    """One copy of the core with an ideal mirror and op-amp, nodes suffixed by its index."""
    node = {name: f"{name}{index}" for name in ("a", "qa", "b", "tap", "qb", "ctrl", "r2top", "vref", "r2h")}
    q1_units, q2_units = npn["units"]
    lines = [
        f"Vq{index} {node['a']} {node['qa']} 0",
        *(npn_unit(f"XQ1_{index}_{unit}", node["qa"]) for unit in range(1, q1_units + 1)),
        resistor(f"XR1A_{index}", node["a"], "0", "rppd", lengths["r1a"]),
        resistor(f"XR1B_{index}", node["b"], "0", "rppd", lengths["r1b"]),
        resistor(f"XR0U_{index}", node["b"], node["tap"], "rppd", lengths["r0u"]),
        resistor(f"XR0L_{index}", node["tap"], node["qb"], "rppd", lengths["r0l"]),
        *(npn_unit(f"XQ2_{index}_{unit}", node["qb"]) for unit in range(1, q2_units + 1)),
        f"Eamp{index} {node['ctrl']} 0 {node['a']} {node['tap']} {LOOP_GAIN:g}",
        f"Ga{index} 0 {node['a']} {node['ctrl']} 0 {MIRROR_GM:g}",
        f"Gb{index} 0 {node['b']} {node['ctrl']} 0 {MIRROR_GM:g}",
        f"Gr{index} 0 {node['r2top']} {node['ctrl']} 0 {MIRROR_GM:g}",
        resistor(f"XR2U_{index}", node["r2top"], node["vref"], "rppd", lengths["r2u"]),
        resistor(f"XR2L_{index}", node["vref"], node["r2h"], "rppd", lengths["r2l"]),
        resistor(f"XR2H_{index}", node["r2h"], "0", "rhigh", lengths["r2h"]),
    ]
    # Set every core node, not only the control node, because from a control
    # node alone the operating point still falls into the zero-current state
    vbe, dvbe = npn["vbe"], npn["dvbe"]
    nodes = {"ctrl": DESIGN_CURRENT / MIRROR_GM, "a": vbe, "qa": vbe, "tap": vbe,
             "b": vbe + dvbe * lengths["r0u"] / lengths["r0l"], "qb": vbe - dvbe}
    lines.append(".nodeset " + " ".join(f"v({node[name]})={value:.4g}" for name, value in nodes.items()))
    return lines


@dataclass
class CoreResult:
    current: float
    q1_current: float
    vref_middle: float
    box_tc: float
    temperatures: list
    vref: list


def core_deck(designs, npn):
    body, vectors = [], []
    for index, lengths in enumerate(designs):
        body += core_copy(index, lengths, npn)
        vectors += [f"v(vref{index})", f"v(ctrl{index})", f"i(vq{index})"]
    return body, vectors


def check_current(current, run):
    if not 0.5 < current / DESIGN_CURRENT < 2:
        raise SimulationError(f"ngspice run {run} settled at {current * 1e6:.3g} uA, far from the running state")
    return current


def core_currents(spice, name, designs, npn):
    """Branch current of each core copy at 27 C."""
    body, vectors = core_deck(designs, npn)
    body.append(f".temp {ROOM:g}")
    table = spice.run(name, "current-mode bandgap core at 27 C", body, [("op", name, vectors)])[name]
    return [check_current(MIRROR_GM * table[f"v(ctrl{index})"][0], name) for index in range(len(designs))]


def sweep_core(spice, name, designs, npn, corner="typ", steps=FINE_STEPS):
    """Sweep each core copy outwards from 27 C and return its current, VREF and box TC."""
    body, vectors = core_deck(designs, npn)
    outputs = [(f"dc temp {ROOM:g} {HOT:g} {steps[0]:g}", f"{name}_hot", vectors),
               (f"dc temp {ROOM:g} {COLD:g} {steps[1]:g}", f"{name}_cold", vectors)]
    tables = spice.run(name, "current-mode bandgap core from -40 C to 125 C", body, outputs, corner)
    hot, cold = tables[f"{name}_hot"], tables[f"{name}_cold"]
    temperatures = hot["temp-sweep"] + cold["temp-sweep"][1:]
    if abs(temperatures[0] - ROOM) > 1e-6 or max(temperatures) < HOT - 1e-6 or min(temperatures) > COLD + 1e-6:
        raise SimulationError(f"ngspice run {name} did not sweep {COLD:g} to {HOT:g} C from {ROOM:g} C")

    results = []
    for index in range(len(designs)):
        vref = hot[f"v(vref{index})"] + cold[f"v(vref{index})"][1:]
        current = check_current(MIRROR_GM * hot[f"v(ctrl{index})"][0], name)
        check_running(temperatures, vref, vref[0], name)
        results.append(CoreResult(current, hot[f"i(vq{index})"][0], (max(vref) + min(vref)) / 2,
                                  box_tc(vref), temperatures, vref))
    return results


def settle(spice, name, cores, npn, ratio_step, fraction, fits):
    """Scale each core to the design current, sweep it, then scale R2 to a 0.800 V box middle."""
    # Scale the current as 1/R from operating points alone, because R2 takes no
    # part in the loop and VREF scales exactly with it
    for step in range(1, SETTLE_STEPS):
        designs = [core.lengths(ratio_step, fraction, fits) for core in cores]
        currents = core_currents(spice, f"{name}_op{step}", designs, npn)
        for core, current in zip(cores, currents):
            core.r0l *= current / DESIGN_CURRENT

    designs = [core.lengths(ratio_step, fraction, fits) for core in cores]
    results = sweep_core(spice, f"{name}_sweep", designs, npn, steps=COARSE_STEPS)
    for core, result in zip(cores, results):
        core.r0l *= result.current / DESIGN_CURRENT
        core.r2 *= VREF_TARGET / result.vref_middle
    return results


def search(spice, npn, ratio_step, fraction, fits, bounds):
    """Narrow a grid of R1b/R0L ratios onto the flattest VREF box at tt."""
    low, high = bounds
    for round_number in range(1, SEARCH_ROUNDS + 1):
        ratios = [low + (high - low) * index / (SEARCH_POINTS - 1) for index in range(SEARCH_POINTS)]
        cores = [Core(ratio, (npn["vbe"] / ratio + npn["dvbe"]) / DESIGN_CURRENT, VREF_TARGET / DESIGN_CURRENT)
                 for ratio in ratios]
        results = settle(spice, f"search{round_number}", cores, npn, ratio_step, fraction, fits)
        best = min(range(SEARCH_POINTS), key=lambda index: results[index].box_tc)
        print(f"search round {round_number}: R1b/R0L {ratios[0]:.3f} to {ratios[-1]:.3f}, flattest at "
              f"{ratios[best]:.3f} with {results[best].box_tc:.1f} ppm/C", flush=True)
        if round_number == 1 and best in (0, SEARCH_POINTS - 1):
            raise SimulationError(f"the flattest ratio {ratios[best]:.3f} lies at the end of the search "
                                  f"range {low:.3f} to {high:.3f}")
        low, high = ratios[max(best - 1, 0)], ratios[min(best + 1, SEARCH_POINTS - 1)]
    return cores[best]


# Terms of the ratio trim range

def probe_lengths(core, ratio_step, fraction, fits, share):
    """Drawn lengths with the sensed tap of R0 moved so that the PTAT current grows by share."""
    ohms = core.resistances(ratio_step, fraction)
    kind, below = ohms["r0l"]
    moved = below / (1 + share)
    ohms["r0l"] = (kind, moved)
    ohms["r0u"] = (kind, ohms["r0u"][1] + below - moved)
    return {name: drawn_length(name, kind, value, fits) for name, (kind, value) in ohms.items()}


def flattest_share(first, second, probe=PTAT_PROBE):
    """The PTAT share, as a fraction of the drawn one, at which the VREF curve of a core is flattest.

    first is the drawn core and second the same core with probe more PTAT
    current. The linear term of the curve moves in proportion to the share,
    so the share that gives the flattest slope for the drawn curvature follows.
    """
    drawn, a2, a3 = curve_fit(first.temperatures, first.vref)
    probed = curve_fit(second.temperatures, second.vref)[0]
    if probed == drawn:
        raise SimulationError("the linear term of VREF does not move with the PTAT share")
    return (flattest_slope(a2, a3) - drawn) / ((probed - drawn) / probe)


def corner_shifts(spice, core, ratio_step, fraction, fits, npn):
    """Flattest PTAT share of the ideal core at each npn and passive corner, and its shift from typ."""
    designs = [probe_lengths(core, ratio_step, fraction, fits, share) for share in (0.0, PTAT_PROBE)]
    flattest = {}
    for corner in CORNERS:
        first, second = sweep_core(spice, f"corner_{corner}", designs, npn, corner, COARSE_STEPS)
        flattest[corner] = flattest_share(first, second)
        print(f"flattest PTAT share at {corner}: {flattest[corner] * 100:+.3f} %", flush=True)
    return {corner: share - flattest["typ"] for corner, share in flattest.items()}


def gm_over_id(spice):
    """gm/Id in 1/V of each op-amp device kind at its current, at -40 C, 27 C and 125 C."""
    devices = {"pair": OPAMP_PAIR, **OPAMP_MIRRORS}
    body, vectors = [], []
    for name, (kind, width, length, fingers) in devices.items():
        geometry = f"sg13_hv_{kind} w={width:g}u l={length:g}u ng={fingers}"
        for step, current in (("low", OPAMP_CURRENT / GM_STEP), ("high", OPAMP_CURRENT * GM_STEP)):
            node = f"{name}_{step}"
            body.append(f"I{node} 0 {node} {current:g}")
            if kind == "nmos":
                body.append(f"XM{node} {node} {node} 0 0 {geometry}")
            else:
                body.append(f"XM{node} 0 0 {node} {node} {geometry}")
            vectors.append(f"v({node})")
    table = spice.run("opamp_devices", "op-amp devices, diode-connected, at two currents", body,
                      [(f"dc temp {COLD:g} {HOT:g} 1", "opamp_devices", vectors)], mos=True)["opamp_devices"]

    figures = {}
    for celsius in (COLD, ROOM, HOT):
        row = next((index for index, value in enumerate(table["temp-sweep"]) if abs(value - celsius) < 1e-6), None)
        if row is None:
            raise SimulationError(f"ngspice run opamp_devices has no point at {celsius:g} C")
        for name in devices:
            spread = table[f"v({name}_high)"][row] - table[f"v({name}_low)"][row]
            if not spread > 0:
                raise SimulationError(f"ngspice run opamp_devices: {name} does not open with its current")
            figures[name, celsius] = 2 * math.log(GM_STEP) / spread
    return figures


def opamp_offset(gmid, mismatch, dvbe_slope):
    """Constant op-amp offset sigma in V, and the sigma of its drift as a share of dVbe's, -40 C to 125 C.

    Each mirror of the output stage adds its Vt mismatch times gm/Id(mirror)
    over gm/Id(pair), and every current-factor mismatch adds itself over
    gm/Id(pair). The pair's own Vt mismatch is the same at every temperature,
    so it only moves the magnitude code.
    """
    def pelgrom(kind, key, width, length, count=1):
        return math.sqrt(2 * count) * mismatch[kind, key] / math.sqrt(width * length)

    kind, width, length, _ = OPAMP_PAIR
    pair_vt, pair_beta = pelgrom(kind, "delvto", width, length), pelgrom(kind, "factuo", width, length)
    mirrors = []
    for name, (kind, width, length, _) in OPAMP_MIRRORS.items():
        count = OPAMP_NMOS_MIRRORS if name == "nmos" else 1
        mirrors.append((name, pelgrom(kind, "delvto", width, length, count),
                        pelgrom(kind, "factuo", width, length, count)))

    def referred(celsius):
        pair = gmid["pair", celsius]
        vt = [sigma * gmid[name, celsius] / pair for name, sigma, _ in mirrors]
        beta = [sigma / pair for sigma in [pair_beta] + [beta for _, _, beta in mirrors]]
        return vt, beta

    vt, beta = referred(ROOM)
    constant = math.sqrt(pair_vt ** 2 + sum(value ** 2 for value in vt + beta))
    (vt_cold, beta_cold), (vt_hot, beta_hot) = referred(COLD), referred(HOT)
    change = math.sqrt(sum((hot - cold) ** 2 for hot, cold in zip(vt_hot + beta_hot, vt_cold + beta_cold)))
    return constant, change / (dvbe_slope * (HOT - COLD))


# Sizing

def size(models, units=(Q1_UNITS, Q2_UNITS)):
    """Run the whole sizing and return every figure of the report."""
    coefficients = read_resistor_tc(models.resistors)
    area_sigma = read_area_sigma(models.npn_mismatch)
    mismatch = read_mos_mismatch(models.mos_mismatch)
    fraction = rhigh_fraction(coefficients)
    tc1 = coefficients["rppd"][0]

    with tempfile.TemporaryDirectory(prefix="avegap_sizing_") as folder:
        spice = Ngspice(models, folder)

        # Characterise the pair, the resistors and the op-amp's devices
        print(f"measuring {units[0]} + {units[1]} npn13G2 units at hbt_typ, rppd and rhigh at res_typ, and the "
              f"op-amp's devices at mos_tt", flush=True)
        typical = measure_npn(spice, "typ", units)
        fits = measure_resistors(spice)
        gmid = gm_over_id(spice)

        def pair_at(current, shifts):
            npn = dict(at_current(typical, current), units=units)
            constant, drift = opamp_offset(gmid, mismatch, npn["dvbe_slope"])
            trim = trim_ranges(npn, [shifts[corner] for corner in CORNERS], drift, area_sigma, *units)
            trim["offset_sigma"] = constant / npn["dvbe"]
            return npn, trim

        # Size at 1 uA in Q1 with no corner term first, then again with the
        # corner shifts of that design until the ratio trim stays put
        current, shifts = 1e-6, {corner: 0.0 for corner in CORNERS}
        for attempt in (1, 2, 3):
            npn, trim = pair_at(current, shifts)
            estimate = first_order_ratio(npn, tc1)
            core = search(spice, npn, trim["ratio_step"], fraction, fits, (estimate / 2, estimate * 1.5))

            # Rerun the drawn lengths
            lengths = core.lengths(trim["ratio_step"], fraction, fits, digits=2)
            result = sweep_core(spice, f"design{attempt}", [lengths], npn)[0]
            current = result.q1_current
            print(f"drawn lengths: {result.current * 1e6:.4f} uA, Q1 at {current * 1e6:.3f} uA, "
                  f"box {result.box_tc:.2f} ppm/C", flush=True)
            shifts = corner_shifts(spice, core, trim["ratio_step"], fraction, fits, npn)
            if pair_at(current, shifts)[1]["ratio_range"] == trim["ratio_range"]:
                break
        else:
            raise SimulationError("the ratio trim range moves with the design it sets")
        runs = spice.runs

    if abs(result.current / DESIGN_CURRENT - 1) > 1e-3 or abs(result.vref_middle / VREF_TARGET - 1) > 1e-3:
        raise SimulationError(f"ngspice run design{attempt} settled at {result.current * 1e6:.4f} uA and "
                              f"{result.vref_middle:.4f} V, not at the design point")
    npn, trim = pair_at(result.q1_current, shifts)
    trim["shifts"] = shifts
    kinds = {name: kind for name, (kind, _) in core.resistances(trim["ratio_step"], fraction).items()}
    ladders = core.ladders(trim["ratio_step"], fraction, fits, digits=2)
    targets = calibration_targets(result.temperatures, result.vref)
    targets["tap_slopes"] = tap_slopes(ladders["magnitude"], fits, coefficients)
    return {
        "coefficients": coefficients, "area_sigma": area_sigma, "units": units,
        "fraction": fraction, "fits": fits, "npn": npn, "first_order": first_order_ratio(npn, tc1),
        "trim": trim, "ratio": core.ratio, "lengths": lengths, "kinds": kinds, "result": result, "runs": runs,
        "ladders": ladders, "targets": targets,
    }


# Report

NOTES = {
    "a": "Basic principle of the bandgap reference circuit, section 1",
    "b": "The bandgap reference, the steadying anchor of analog circuits, section 2.1",
    "c": "Basic principle of the bandgap reference circuit, section 1.1, another topology, not used here",
}


def length_rows(label, kind, length, fits):
    ohms = fits[kind]["end"] + fits[kind]["per_um"] * length
    return [(f"{label} ({kind}, w = 1 um)", f"{ohms / 1e3:.3f}", "kohm", ""), (f"{label}, length", f"{length:.2f}", "um", "")]


def report(figures):
    npn, trim, result, fits = figures["npn"], figures["trim"], figures["result"], figures["fits"]
    targets = figures["targets"]
    (rppd_tc1, rppd_tc2), (rhigh_tc1, rhigh_tc2) = figures["coefficients"]["rppd"], figures["coefficients"]["rhigh"]
    q1_units, q2_units = figures["units"]
    shifts = trim["shifts"]
    rows = [
        ("npn units of Q1 and Q2", f"{q1_units} + {q2_units}", "", ""),
        ("VT ln 8 at 300.15 K", f"{vt_ln8() * 1e3:.2f}", "mV", ""),
        ("Q1 current at 27 C", f"{result.q1_current * 1e6:.3f}", "uA", ""),
        ("Vbe of Q1", f"{npn['vbe'] * 1e3:.1f}", "mV", ""),
        ("dVbe/dT of Q1", f"{npn['vbe_slope'] * 1e3:+.3f}", "mV/K", "about -2.2 mV/K [a], about -2 mV/K [b]"),
        ("dVbe/d(ln I) of Q1", f"{npn['vbe_per_ln'] * 1e3:.3f}", "mV", ""),
        ("dVbe of the pair", f"{npn['dvbe'] * 1e3:.2f}", "mV", ""),
        ("d(dVbe)/dT", f"{npn['dvbe_slope'] * 1e3:+.4f}", "mV/K", ""),
        ("d(dVbe)/dT per unit ln ratio", f"{npn['dvbe_slope'] / math.log(q2_units / q1_units) * 1e3:+.4f}",
         "mV/K", "+0.086 mV/K [a]"),
        ("rppd tc1", f"{rppd_tc1 * 1e6:.0f}", "ppm/K", ""),
        ("rppd tc2", f"{rppd_tc2 * 1e6:.2f}", "ppm/K2", ""),
        ("rhigh tc1", f"{rhigh_tc1 * 1e6:.0f}", "ppm/K", ""),
        ("rhigh tc2", f"{rhigh_tc2 * 1e6:.2f}", "ppm/K2", ""),
        ("rppd resistance per length", f"{fits['rppd']['per_um']:.2f}", "ohm/um", ""),
        ("rppd end resistance", f"{fits['rppd']['end']:.1f}", "ohm", ""),
        ("rhigh resistance per length", f"{fits['rhigh']['per_um']:.2f}", "ohm/um", ""),
        ("rhigh end resistance", f"{fits['rhigh']['end']:.1f}", "ohm", ""),
        ("R1/R0, first order", f"{figures['first_order']:.3f}", "", ""),
        ("R1b/R0L, flattest box", f"{figures['ratio']:.3f}", "", "R3/R1 = 2.3066 [c]"),
        ("rhigh fraction of R2 below the tap", f"{figures['fraction']:.4f}", "", ""),
        ("branch current I", f"{result.current * 1e6:.4f}", "uA", ""),
        ("IZTC = 2 I", f"{2 * result.current * 1e6:.4f}", "uA", ""),
        ("VREF box middle", f"{result.vref_middle:.4f}", "V", ""),
        ("VREF box TC, ideal core, tt", f"{result.box_tc:.2f}", "ppm/C", ""),
        ("npn dVbe error, 1 sigma, 1 + 8 units", f"{trim['npn_sigma_1x8'] * npn['dvbe'] * 1e3:.3f}, "
         f"{trim['npn_sigma_1x8'] * 100:.2f}", "mV, %", ""),
        (f"npn dVbe error, 1 sigma, {q1_units} + {q2_units} units", f"{trim['npn_sigma'] * npn['dvbe'] * 1e3:.3f}, "
         f"{trim['npn_sigma'] * 100:.2f}", "mV, %", ""),
        ("op-amp offset, 1 sigma, constant", f"{trim['offset_sigma'] * npn['dvbe'] * 1e3:.3f}, "
         f"{trim['offset_sigma'] * 100:.2f}", "mV, %", "moves the magnitude code only"),
        ("op-amp offset drift, 1 sigma", f"{trim['offset_drift'] * 100:.3f}", "%", ""),
        ("flattest PTAT share, wcs and bcs against typ",
         f"{shifts['wcs'] * 100:+.2f}, {shifts['bcs'] * 100:+.2f}", "%", ""),
        ("3 sigma of the npn term and the drift", f"{3 * math.hypot(trim['npn_sigma'], trim['offset_drift']) * 100:.2f}",
         "%", ""),
        ("ratio range needed above and below code 4",
         f"+{trim['needed_above'] * 100:.1f}, -{trim['needed_below'] * 100:.1f}", "%", ""),
        ("ratio trim reach, a half step past code 7", f"+{trim['ratio_range'] * 100:.2f}", "%", ""),
        ("ratio trim step, 8 codes", f"{trim['ratio_step'] * 100:.3f}", "%", ""),
        (f"ratio codes, nominal on code {RATIO_NOMINAL_CODE}",
         f"{trim['ratio_low'] * 100:+.1f} to {trim['ratio_high'] * 100:+.1f}", "%", ""),
        ("magnitude trim range", f"+-{trim['magnitude_range'] * 100:.1f}", "%", ""),
        ("magnitude trim step, 32 codes", f"{trim['magnitude_step'] * 100:.3f}", "%", ""),
        ("V(85)/V(27) - 1 of the flattest box", f"{targets['ratio_target'] * 1e6:+.1f}", "ppm", ""),
        ("curvature a2 of V/V(27)", f"{targets['a2'] * 1e6:+.5f}", "ppm/C2", ""),
        ("curvature a3 of V/V(27)", f"{targets['a3'] * 1e6:+.7f}", "ppm/C3", ""),
        ("box of the flattest slope", f"{targets['box_tc']:.2f}", "ppm/C", ""),
        ("box middle over V(27), flattest slope", f"{(targets['middle'] - 1) * 1e6:+.1f}", "ppm", ""),
        ("TC of R2 below tap 0, 31 against tap 16",
         f"{targets['tap_slopes'][0] * 1e6:+.2f}, {targets['tap_slopes'][-1] * 1e6:+.2f}", "ppm/C", ""),
    ]
    for name in ("r1a", "r1b"):
        rows += length_rows(name.upper(), figures["kinds"][name], figures["lengths"][name], fits)
    ratio, magnitude = figures["ladders"]["ratio"], figures["ladders"]["magnitude"]
    for code, length in enumerate(ratio["segments"]):
        rows += length_rows(f"R0 segment, tap {code} to {code + 1}", "rppd", length, fits)
    rows += length_rows(f"R0 below tap {RATIO_CODES - 1}", "rppd", ratio["bottom"], fits)
    rows += length_rows("R2 segment, each of 31", "rppd", magnitude["segment"], fits)
    rows += length_rows("R2 rppd below tap 0", "rppd", magnitude["bottom"], fits)
    rows += length_rows("R2 rhigh below tap 0", "rhigh", magnitude["rhigh"], fits)

    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    widths[0] = max(widths[0], len("Figure"))
    lines = [f"{'Figure':<{widths[0]}}  {'Model':>{widths[1]}}  {'Unit':<{widths[2]}}  Notes, for comparison only"]
    lines += [f"{name:<{widths[0]}}  {value:>{widths[1]}}  {unit:<{widths[2]}}  {note}".rstrip()
              for name, value, unit, note in rows]
    lines += [""] + [f"[{key}] {title}" for key, title in NOTES.items()]
    return "\n".join(lines)


def toml_text(figures):
    trim, result = figures["trim"], figures["result"]
    lines = ["# Generated by `python3 -m avegap.sizing`. Do not edit by hand, run it again instead.", "",
             "# Lengths in um at w = 1 um", "[resistors]"]
    lines += [f"{name} = {figures['lengths'][name]:.2f}" for name in ("r1a", "r1b")]
    ratio, magnitude, targets = figures["ladders"]["ratio"], figures["ladders"]["magnitude"], figures["targets"]
    lines += ["", "# Sensed taps of R0, code 0 at the top, segments from the top",
              "[ratio_ladder]",
              f"nominal_code = {RATIO_NOMINAL_CODE}",
              "segments = [" + ", ".join(f"{length:.2f}" for length in ratio["segments"]) + "]",
              f"bottom = {ratio['bottom']:.2f}",
              "", "# Taps of R2, code 0 at the bottom, above an rppd part and an rhigh part",
              "[magnitude_ladder]",
              f"segment = {magnitude['segment']:.2f}",
              f"bottom = {magnitude['bottom']:.2f}",
              f"rhigh = {magnitude['rhigh']:.2f}"]
    lines += ["", "[design]",
              f"branch_current_ua = {result.current * 1e6:.3f}",
              f"q1_units = {figures['units'][0]}",
              f"q2_units = {figures['units'][1]}",
              f"rhigh_fraction = {figures['fraction']:.4f}",
              f"r1_over_r0 = {figures['ratio']:.3f}",
              f"box_tc_ppm = {result.box_tc:.1f}",
              "", "[trim]",
              f"ratio_range_pct = {trim['ratio_range'] * 100:.3f}",
              f"needed_above_pct = {trim['needed_above'] * 100:.1f}",
              f"needed_below_pct = {trim['needed_below'] * 100:.1f}",
              f"ratio_step_pct = {trim['ratio_step'] * 100:.3f}",
              f"npn_sigma_pct = {trim['npn_sigma'] * 100:.3f}",
              f"offset_drift_pct = {trim['offset_drift'] * 100:.3f}",
              f"corner_shift_pct = {trim['corner_shift'] * 100:.3f}",
              "# Flattest PTAT share of the ideal core at each corner against typ",
              f"shift_wcs_pct = {trim['shifts']['wcs'] * 100:.3f}",
              f"shift_bcs_pct = {trim['shifts']['bcs'] * 100:.3f}",
              f"magnitude_range_pct = {trim['magnitude_range'] * 100:.1f}",
              f"magnitude_step_pct = {trim['magnitude_step'] * 100:.3f}",
              "", "# VREF/V(27) - 1 = slope t + a2 t^2 + a3 t^3 with t = T - 27 C, in ppm",
              "[calibration]",
              f"ratio_target_ppm = {targets['ratio_target'] * 1e6:.1f}",
              f"a2_ppm = {targets['a2'] * 1e6:.6f}",
              f"a3_ppm = {targets['a3'] * 1e6:.8f}",
              "# TC of R2 below each magnitude tap, less that below tap 16, in ppm/C",
              "tap_slopes_ppm = [" + ", ".join(f"{slope * 1e6:.4f}" for slope in targets["tap_slopes"]) + "]"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the bandgap core from the kit's models.")
    parser.add_argument("--out", help="TOML file for the design values")
    parser.add_argument("--q1-units", type=int, default=Q1_UNITS, help="npn13G2 units of Q1")
    parser.add_argument("--q2-units", type=int, default=Q2_UNITS, help="npn13G2 units of Q2")
    args = parser.parse_args(argv)
    if args.q1_units < 1 or args.q2_units != 8 * args.q1_units:
        parser.error(f"--q2-units must be 8 times --q1-units, not {args.q2_units} for {args.q1_units}")

    start = time.monotonic()
    try:
        figures = size(Models(), (args.q1_units, args.q2_units))
    except (KitError, SimulationError, ValueError) as error:
        sys.exit(f"avegap.sizing: {error}")
    print(report(figures))
    print(f"\n{figures['runs']} ngspice runs in {time.monotonic() - start:.1f} s")

    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(toml_text(figures))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
