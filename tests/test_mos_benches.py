# MOS mirror and pair benches against stubs and the kit's mismatch figures

import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from spice_header import header

MIRROR_DECK = Path("benches/mos_mirror.sp")
PAIR_DECK = Path("benches/mos_pair.sp")
CASES = Path("tests/cases")
SCHEMATICS = Path("schematics")
LIMITS = Path("signoff/primitives.limits.toml")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
SEEDS = range(1, 41)
WORKERS = 4
FIGURE = re.compile(r"^(\w+) = (.*)$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open")

# Systematic limits on the schematic, and the band that the Pelgrom
# comparison allows for 40 samples
MIRROR_LIMIT_PCT = 0.2
PAIR_LIMIT_MV = 0.1
PELGROM_BAND = (0.7, 1.4)

# Gate common modes that the pair deck states, at 3.3 V
NMOS_COMMON_MODE = 3.3 / 2
PMOS_COMMON_MODE = 0.6

# The pair deck's sweep of the gate difference, in mV
SWEEP_LIMIT = 30

# Level-1 devices for the stubs, with channel-length modulation so that a
# drain voltage that is not held shows in the mirror's figure
STUB_MODELS = [".model stub_nmos nmos level=1 vto=0.5 kp=100u lambda=0.05",
               ".model stub_pmos pmos level=1 vto=-0.5 kp=40u lambda=0.05"]
STUB_KP = {"nmos": 100e-6, "pmos": 40e-6}
STUB_VT = 0.5
STUB_LAMBDA = 0.05


class BenchError(Exception):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


@dataclass
class Cell:
    name: str
    kind: str
    ports: list
    body: str
    a: list
    b: list

    @property
    def ratio(self):
        return len(self.b) / len(self.a)


def cells_of(primitive):
    names = []
    for path in sorted(CASES.glob("*.toml")):
        case = tomllib.loads(path.read_text())
        if case.get("primitive") == primitive:
            names.append(case["cell"])
    assert names, f"no case in {CASES} is a {primitive}"
    return names


MIRRORS = cells_of("mos_mirror")
PAIRS = cells_of("mos_pair")


def schematic(name, folder=SCHEMATICS):
    """Ports, kind, body net and the (w, l) in um of every finger of A and B."""
    text = (Path(folder) / f"{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.+)$", text, re.M | re.I)
    devices = re.findall(r"^XM\w+ (\S+) \S+ \S+ (\S+) sg13_hv_([np]mos) w=([\d.]+)u l=([\d.]+)u\s*$", text, re.M)
    if not ports or not devices:
        raise BenchError(f"{name}.spice holds no .subckt line or no sg13_hv finger")
    a = [(float(w), float(l)) for drain, _, _, w, l in devices if drain == "DA"]
    b = [(float(w), float(l)) for drain, _, _, w, l in devices if drain == "DB"]
    bodies = {body for drain, body, _, _, _ in devices if drain in ("DA", "DB")}
    kinds = {kind for _, _, kind, _, _ in devices}
    if not a or not b or len(bodies) != 1 or len(kinds) != 1:
        raise BenchError(f"{name}.spice: {len(a)} and {len(b)} fingers on DA and DB, bodies {bodies}, kinds {kinds}")
    return Cell(name, kinds.pop(), ports[1].split(), bodies.pop(), a, b)


# Kit files

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.tech/ngspice"


def kit_mismatch(path):
    """delvto, factuo, dw and dl of sg13_hv_nmos and sg13_hv_pmos, as the kit's mismatch file sets them."""
    text = Path(path).read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        for term in ("delvto", "factuo", "dw", "dl"):
            name = f"sg13g2_hv_{kind}_{term}_mm"
            match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
            if not match:
                raise BenchError(f"{path} sets no {name}")
            try:
                value = float(match[1])
            except ValueError:
                raise BenchError(f"{path} sets {name} to {match[1]!r}, not a number") from None
            if not value > 0:
                raise BenchError(f"{path} sets {name} to {value}")
            values[kind, term] = value
    return values


def check_application(path):
    """Fail unless the kit draws each mismatch term per instance as the hand figure assumes."""
    text = Path(path).read_text()
    for kind in ("nmos", "pmos"):
        expected = [f"w='agauss(w, sg13g2_hv_{kind}_dw_mm, (mm_ok != 1 ? 0 : 1))'",
                    f"l='agauss(l, sg13g2_hv_{kind}_dl_mm, (mm_ok != 1 ? 0 : 1))'",
                    f"delvto='agauss(0, sg13g2_hv_{kind}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
                    f"factuo='agauss(1, sg13g2_hv_{kind}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"]
        for line in expected:
            if line not in text:
                raise BenchError(f"{path} no longer holds {line}")


# ngspice runs

def ngspice(folder, text, timeout=120):
    """Run a deck in its own folder, one thread, with the kit's OSDI models. Returns the log."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {osdi / name}" for name in OSDI)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "bench.sp").write_text(text)
    result = subprocess.run([program, "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env={**os.environ, "SPICE_USERINIT_DIR": str(folder),
                                                  "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice in {folder} exited {result.returncode}: {errors[:3]}", log)
    return result.stdout


def read_figures(text, names):
    """Each named figure 'name = number', printed exactly once and finite."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed.setdefault(match[1], []).append(match[2].strip())
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise BenchError(f"{name} was printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value}")
        figures[name] = value
    return figures


def compose(deck, lines, probes=()):
    """The bench deck with lines after its title and probe lines at the end of its control block."""
    title, body = deck.read_text().split("\n", 1)
    if probes:
        if body.count("\n.endc") != 1:
            raise BenchError(f"{deck} has no single .endc")
        body = body.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    return "\n".join([title, *lines, body])


def instance(deck, cell):
    """The name of the deck's instance of a cell, in lower case."""
    found = re.findall(rf"^(X\w+) .* {cell}\s*$", deck.read_text(), re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{deck} holds {len(found)} instances of {cell}")
    return found[0].lower()


def mirror_figures(names):
    return [f"{name}_{figure}" for name in names for figure in ("error_pct", "vds_v")]


def pair_figures(names):
    return [f"{name}_{figure}" for name in names for figure in ("offset_mv", "cm_v")]


DECKS = {"mirror": (MIRROR_DECK, MIRRORS, mirror_figures),
         "pair": (PAIR_DECK, PAIRS, pair_figures)}


# Stubs of level-1 devices

def stub_mirror(cell, a, b):
    """The mirror with a fingers in A and b in B, each 2 um by 2 um."""
    model = f"stub_{cell.kind}"
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [f"MA{n} DA G S {cell.body} {model} W=2u L=2u" for n in range(1, a + 1)]
    lines += [f"MB{n} DB G S {cell.body} {model} W=2u L=2u" for n in range(1, b + 1)]
    return lines + [".ends"]


def stub_pair(cell, shift_a=0.0, shift_b=0.0, leak=0.0):
    """The pair with a source in series with each gate, and a current from S to the rail."""
    model = f"stub_{cell.kind}"
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}",
             f"Vshift_a GA gate_a {shift_a}", f"Vshift_b GB gate_b {shift_b}",
             f"Ileak S {cell.ports[-1]} {leak}"]
    lines += [f"MA{n} DA gate_a S {cell.body} {model} W=2u L=2u" for n in range(1, len(cell.a) + 1)]
    lines += [f"MB{n} DB gate_b S {cell.body} {model} W=2u L=2u" for n in range(1, len(cell.b) + 1)]
    return lines + [".ends"]


def run_stubs(folder, deck, stubs, names):
    text = compose(deck, [*STUB_MODELS, ".param vdd=3.3", *(line for stub in stubs for line in stub)])
    return read_figures(ngspice(folder, text), names)


def stub_headroom(kind, fingers, current=5e-6):
    """|VGS| of a diode-connected level-1 stub at the input current, by bisection."""
    def excess(vov):
        return fingers * STUB_KP[kind] / 2 * vov ** 2 * (1 + STUB_LAMBDA * (STUB_VT + vov)) - current
    low, high = 0.0, 2.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return STUB_VT + low


def test_mirror_stub_at_drawn_ratio_reads_zero(tmp_path):
    cells = [schematic(name) for name in MIRRORS]
    figures = run_stubs(tmp_path, MIRROR_DECK, [stub_mirror(cell, len(cell.a), len(cell.b)) for cell in cells],
                        mirror_figures(MIRRORS))
    for cell in cells:
        error, vds = figures[f"{cell.name}_error_pct"], figures[f"{cell.name}_vds_v"]
        expected = stub_headroom(cell.kind, len(cell.a))
        print(f"{cell.name}: {len(cell.a)}:{len(cell.b)} fingers, error {error:.6f} %, VDS {vds:.5f} V "
              f"(hand {expected:.5f} V)")
        assert error == pytest.approx(0, abs=1e-4)
        assert vds == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("swapped", [False, True])
def test_mirror_stub_off_ratio_reads_its_error(tmp_path, swapped):
    cells = [schematic(name) for name in MIRRORS]
    counts = {cell.name: (4, 5 * round(cell.ratio)) for cell in cells}
    if swapped:
        counts = {name: (b, a) for name, (a, b) in counts.items()}
    figures = run_stubs(tmp_path, MIRROR_DECK, [stub_mirror(cell, *counts[cell.name]) for cell in cells],
                        mirror_figures(MIRRORS))
    for cell in cells:
        a, b = counts[cell.name]
        expected = (b / (cell.ratio * a) - 1) * 100
        value = figures[f"{cell.name}_error_pct"]
        print(f"{cell.name}: {a}:{b} fingers against 1:{cell.ratio:g}, error {value:.5f} %, hand {expected:.5f} %")
        assert value == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("side", ["a", "b"])
def test_pair_stub_reads_its_gate_shift(tmp_path, side):
    cells = [schematic(name) for name in PAIRS]
    stubs = [stub_pair(cell, **{f"shift_{side}": 2e-3}) for cell in cells]
    figures = run_stubs(tmp_path, PAIR_DECK, stubs, pair_figures(PAIRS))
    expected = 2.0 if side == "a" else -2.0
    for cell in cells:
        offset, common = figures[f"{cell.name}_offset_mv"], figures[f"{cell.name}_cm_v"]
        print(f"{cell.name}: 2 mV on gate {side.upper()} reads {offset:.6f} mV, common mode {common:.5f} V")
        assert offset == pytest.approx(expected, abs=1e-4)
        stated = NMOS_COMMON_MODE if cell.kind == "nmos" else PMOS_COMMON_MODE
        assert common == pytest.approx(stated + expected / 2000, abs=1e-6)


@pytest.mark.parametrize("name", PAIRS)
def test_pair_sweep_reads_up_to_its_range(tmp_path, name):
    cells = [schematic(other) for other in PAIRS]
    inside, outside = SWEEP_LIMIT - 1, SWEEP_LIMIT + 1
    print(f"the sweep reads offsets up to {SWEEP_LIMIT} mV; {name} at {inside} and -{outside} mV")

    stubs = [stub_pair(cell, shift_a=inside / 1000 if cell.name == name else 0) for cell in cells]
    figures = run_stubs(tmp_path / "inside", PAIR_DECK, stubs, pair_figures(PAIRS))
    assert figures[f"{name}_offset_mv"] == pytest.approx(inside, abs=1e-3)

    stubs = [stub_pair(cell, shift_b=outside / 1000 if cell.name == name else 0) for cell in cells]
    with pytest.raises(BenchError) as failed:
        run_stubs(tmp_path / "outside", PAIR_DECK, stubs, pair_figures(PAIRS))
    print(f"{name} at -{outside} mV: {failed.value}")
    assert f"error: {name} drain currents do not cross within 30 mV" in failed.value.log
    assert f"{name}_offset_mv" not in failed.value.log


@pytest.mark.parametrize("name", PAIRS)
def test_pair_tail_check_stops_a_leak(tmp_path, name):
    cells = [schematic(other) for other in PAIRS]
    stubs = [stub_pair(cell, leak=0.09e-6 if cell.name == name else 0) for cell in cells]
    figures = run_stubs(tmp_path / "inside", PAIR_DECK, stubs, pair_figures(PAIRS))
    print(f"{name}: 0.9% of the tail leaks, offset {figures[f'{name}_offset_mv']:.6f} mV")
    assert figures[f"{name}_offset_mv"] == pytest.approx(0, abs=1e-4)

    stubs = [stub_pair(cell, leak=0.11e-6 if cell.name == name else 0) for cell in cells]
    with pytest.raises(BenchError) as failed:
        run_stubs(tmp_path / "outside", PAIR_DECK, stubs, pair_figures(PAIRS))
    print(f"{name} with 1.1% leaking: {failed.value}")
    assert f"error: {name} drains carry" in failed.value.log
    assert f"{name}_offset_mv" not in failed.value.log


# Kit runs on the schematic netlists

def corners():
    """The sign-off corners, from the limits file."""
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    missing = {"tt", "ss_cold", "ff_hot"} - set(found)
    if missing:
        raise BenchError(f"{LIMITS} has no corner {sorted(missing)}")
    return found


def probes(deck, names, quantities):
    """Control lines that print each quantity of the first finger of A and of B in every cell.

    An operating point comes first, because the pair deck ends its sweep 30 mV
    off balance, and its difference source sits at 0 V in the operating point.
    """
    lines = ["op"] if quantities else []
    for name in names:
        cell = schematic(name)
        for finger in ("a", "b"):
            device = f"@n.{instance(deck, name)}.xm{finger}1.nsg13_hv_{cell.kind}"
            for quantity in quantities:
                lines += [f"let probe = {device}[{quantity}]",
                          f'echo "probe_{name}_{finger}_{quantity} = $&probe"']
    return lines


def probe_names(names, quantities):
    return [f"probe_{name}_{finger}_{quantity}" for name in names for finger in ("a", "b") for quantity in quantities]


def kit_run(folder, bench, corner=None, seed=None, quantities=()):
    """One run of a deck on the schematic netlists, at a corner or at tt with a mismatch seed."""
    deck, names, figures = DECKS[bench]
    corner = corner or corners()["tt"]
    folder.mkdir(parents=True, exist_ok=True)
    path = header(folder, seed, corner["process"], corner["temp"], corner["vdd"])
    cells = [f".include {(SCHEMATICS / f'{name}.spice').resolve()}" for name in names]
    text = compose(deck, [f".include {path.resolve()}", *cells], probes(deck, names, quantities))
    wanted = figures(names) + probe_names(names, quantities)
    return read_figures(ngspice(folder, text), wanted)


OPERATING = ("ids", "gm", "vds", "vdss", "weff", "leff")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """Both decks at every corner, no mismatch, with the first fingers' operating points."""
    folder = tmp_path_factory.mktemp("nominal")
    table = corners()
    jobs = [(corner, bench) for corner in table for bench in DECKS]
    print(f"\n{len(jobs)} nominal runs at {', '.join(table)}, {WORKERS} at once")
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: kit_run(folder / f"{job[1]}_{job[0]}", job[1], table[job[0]],
                                                 quantities=OPERATING), jobs))
    found = {}
    for (corner, _), figures in zip(jobs, runs):
        found.setdefault(corner, {}).update(figures)
    return found


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Both decks at tt over the fixed seeds, each figure's values in seed order."""
    folder = tmp_path_factory.mktemp("samples")
    jobs = [(seed, bench) for seed in SEEDS for bench in DECKS]
    print(f"\n{len(jobs)} mismatch runs, {WORKERS} at once")
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: kit_run(folder / f"{job[1]}_{job[0]}", job[1], seed=job[0]), jobs))
    found = {}
    for figures in runs:
        for name, value in figures.items():
            found.setdefault(name, []).append(value)
    return found


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_schematic_figures_meet_the_systematic_limits(nominal, corner):
    figures = nominal[corner]
    for name in MIRRORS:
        error, vds = figures[f"{name}_error_pct"], figures[f"{name}_vds_v"]
        print(f"{corner} {name}: error {error:.3g} %, VDS {vds:.4f} V")
        assert abs(error) < MIRROR_LIMIT_PCT
    for name in PAIRS:
        offset, common = figures[f"{name}_offset_mv"], figures[f"{name}_cm_v"]
        print(f"{corner} {name}: offset {offset:.3g} mV at {common:.3f} V")
        assert abs(offset) < PAIR_LIMIT_MV


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_every_finger_is_saturated(nominal, corner):
    figures = nominal[corner]
    for name in MIRRORS + PAIRS:
        for finger in ("a", "b"):
            vds = abs(figures[f"probe_{name}_{finger}_vds"])
            vdss = abs(figures[f"probe_{name}_{finger}_vdss"])
            print(f"{corner} {name} {finger.upper()}1: |VDS| {vds:.3f} V, VDsat {vdss:.3f} V")
            assert vds > vdss + 0.1, f"{name} {finger.upper()}1 is not saturated at {corner}"


# Pelgrom figures by hand

def finger_variance(mismatch, kind, w, l, gm_id, weff, leff):
    """Relative variance of one finger's current at fixed terminal voltages, sizes in um."""
    area = w * l
    threshold = gm_id * mismatch[kind, "delvto"] / math.sqrt(area)
    mobility = mismatch[kind, "factuo"] / math.sqrt(area)
    width = mismatch[kind, "dw"] * 1e6 / weff
    length = mismatch[kind, "dl"] * 1e6 / leff
    return threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2


def current_variance(mismatch, cell, gm_id, weff, leff):
    """Relative variance of the current of B against A, each the mean of its own fingers."""
    total = 0.0
    for fingers in (cell.a, cell.b):
        spread = sum(finger_variance(mismatch, cell.kind, w, l, gm_id, weff, leff) for w, l in fingers)
        total += spread / len(fingers) ** 2
    return total


def operating_point(figures, name):
    """gm/Id (1/V), Weff and Leff (um) of the first finger of A at the nominal tt point."""
    gm_id = abs(figures[f"probe_{name}_a_gm"] / figures[f"probe_{name}_a_ids"])
    return gm_id, figures[f"probe_{name}_a_weff"] * 1e6, figures[f"probe_{name}_a_leff"] * 1e6


def mirror_sigma_pct(mismatch, cell, gm_id, weff, leff):
    return 100 * math.sqrt(current_variance(mismatch, cell, gm_id, weff, leff))


def pair_sigma_mv(mismatch, cell, gm_id, weff, leff):
    return 1000 * math.sqrt(current_variance(mismatch, cell, gm_id, weff, leff)) / gm_id


def agrees(simulated, pelgrom):
    low, high = PELGROM_BAND
    return low < simulated / pelgrom < high


def test_kit_mismatch_is_drawn_per_instance_as_assumed():
    check_application(kit() / "models/sg13g2_moshv_mod_mismatch.lib")
    mismatch = kit_mismatch(kit() / "models/sg13g2_moshv_mismatch.lib")
    print(", ".join(f"{kind} {term} {value:g}" for (kind, term), value in mismatch.items()))


def test_agauss_third_argument_is_one_sigma(tmp_path):
    """400 resistors drawn as the kit draws delvto must spread with sigma avar."""
    lines = ["agauss spread", ".option seed=1", ".subckt unit n", "R1 n 0 r='agauss(1000, 100, 1)'", ".ends"]
    for number in range(400):
        lines += [f"X{number} n{number} unit", f"I{number} 0 n{number} 1m"]
    lines += [".control", "op"]
    lines += [f'echo "r{number} = $&v(n{number})"' for number in range(400)]
    lines += [".endc", ".end"]
    figures = read_figures(ngspice(tmp_path, "\n".join(lines) + "\n"), [f"r{number}" for number in range(400)])
    spread = statistics.stdev(value * 1000 for value in figures.values())
    print(f"400 draws of agauss(1000, 100, 1): sigma {spread:.1f} ohm")
    assert 85 < spread < 115


def test_mirror_sigma_matches_pelgrom(nominal, samples):
    mismatch = kit_mismatch(kit() / "models/sg13g2_moshv_mismatch.lib")
    failed = []
    for name in MIRRORS:
        cell = schematic(name)
        gm_id, weff, leff = operating_point(nominal["tt"], name)
        pelgrom = mirror_sigma_pct(mismatch, cell, gm_id, weff, leff)
        values = samples[f"{name}_error_pct"]
        simulated = statistics.stdev(values)
        print(f"{name}: sigma {simulated:.4f} % over {len(values)} samples, Pelgrom {pelgrom:.4f} % "
              f"(gm/Id {gm_id:.2f} /V), ratio {simulated / pelgrom:.3f}, mean {statistics.fmean(values):+.4f} %")
        if not agrees(simulated, pelgrom):
            failed.append(name)
    assert not failed


def test_pair_offset_sigma_matches_pelgrom(nominal, samples):
    mismatch = kit_mismatch(kit() / "models/sg13g2_moshv_mismatch.lib")
    failed = []
    for name in PAIRS:
        cell = schematic(name)
        gm_id, weff, leff = operating_point(nominal["tt"], name)
        pelgrom = pair_sigma_mv(mismatch, cell, gm_id, weff, leff)
        values = samples[f"{name}_offset_mv"]
        simulated = statistics.stdev(values)
        print(f"{name}: sigma {simulated:.4f} mV over {len(values)} samples, Pelgrom {pelgrom:.4f} mV "
              f"(gm/Id {gm_id:.2f} /V), ratio {simulated / pelgrom:.3f}, mean {statistics.fmean(values):+.4f} mV")
        if not agrees(simulated, pelgrom):
            failed.append(name)
    assert not failed


def test_pelgrom_hand_value():
    """Four 2 by 2 um nmos fingers a side at gm/Id = 10 /V, Weff = Leff = 2 um:
    a finger's variance is 0.035^2 + 0.0025^2 + 2 * 0.0015^2 = 1.23575e-3, so
    the two sides give sqrt(1.23575e-3 / 2) = 2.4857 % and 2.4857 mV."""
    mismatch = {("nmos", "delvto"): 0.007, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 3e-9, ("nmos", "dl"): 3e-9}
    cell = Cell("hand", "nmos", [], "VSS", [(2.0, 2.0)] * 4, [(2.0, 2.0)] * 4)
    assert mirror_sigma_pct(mismatch, cell, 10, 2.0, 2.0) == pytest.approx(2.4857, abs=1e-4)
    assert pair_sigma_mv(mismatch, cell, 10, 2.0, 2.0) == pytest.approx(2.4857, abs=1e-4)


@pytest.mark.parametrize("ratio, inside", [(0.5, False), (0.69, False), (0.71, True), (1.39, True),
                                           (1.41, False), (2.0, False)])
def test_pelgrom_band(ratio, inside):
    assert agrees(ratio * 1.7, 1.7) == inside


# Missing and garbled inputs

def test_kit_mismatch_file_without_a_parameter_fails(tmp_path):
    text = (kit() / "models/sg13g2_moshv_mismatch.lib").read_text()
    path = tmp_path / "mismatch.lib"
    path.write_text(re.sub(r"(?m)^\.param sg13g2_hv_pmos_factuo_mm.*$", "", text))
    with pytest.raises(BenchError, match="sets no sg13g2_hv_pmos_factuo_mm"):
        kit_mismatch(path)


def test_kit_mismatch_file_with_a_garbled_value_fails(tmp_path):
    text = (kit() / "models/sg13g2_moshv_mismatch.lib").read_text()
    path = tmp_path / "mismatch.lib"
    path.write_text(re.sub(r"(?m)^(\.param sg13g2_hv_nmos_delvto_mm\s*=\s*)\S+", r"\g<1>seven", text))
    with pytest.raises(BenchError, match="not a number"):
        kit_mismatch(path)
    path.write_text(re.sub(r"(?m)^(\.param sg13g2_hv_nmos_delvto_mm\s*=\s*)\S+", r"\g<1>0", text))
    with pytest.raises(BenchError, match="to 0.0"):
        kit_mismatch(path)


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_mismatch(tmp_path / "sg13g2_moshv_mismatch.lib")
    with pytest.raises(FileNotFoundError):
        check_application(tmp_path / "sg13g2_moshv_mod_mismatch.lib")


def test_kit_that_draws_mismatch_otherwise_fails(tmp_path):
    text = (kit() / "models/sg13g2_moshv_mod_mismatch.lib").read_text()
    path = tmp_path / "mod_mismatch.lib"
    path.write_text(text.replace("pmos_delvto_mm/sqrt(m*l*w*1e12)", "pmos_delvto_mm/sqrt(l*w*1e12)"))
    with pytest.raises(BenchError, match="no longer holds delvto"):
        check_application(path)


def test_run_without_a_figure_fails(tmp_path):
    cells = [schematic(name) for name in MIRRORS]
    stubs = [line for cell in cells for line in stub_mirror(cell, len(cell.a), len(cell.b))]
    deck = tmp_path / "mos_mirror.sp"
    deck.write_text(MIRROR_DECK.read_text().replace('echo "pmirror_1to2_a16_vds_v = $&vds"\n', ""))
    output = ngspice(tmp_path / "run", compose(deck, [*STUB_MODELS, ".param vdd=3.3", *stubs]))
    with pytest.raises(BenchError, match="pmirror_1to2_a16_vds_v was printed 0 times"):
        read_figures(output, mirror_figures(MIRRORS))


@pytest.mark.parametrize("line", ["npair_a16_offset_mv = ", "npair_a16_offset_mv = nan", "npair_a16_offset_mv = 1.2.3",
                                  "npair_a16_offset_mv = 0.1\nnpair_a16_offset_mv = 0.2"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError):
        read_figures(f"Circuit: mos_pair\n{line}\nnpair_a16_cm_v = 1.65\n", pair_figures(["npair_a16"]))


def test_garbled_schematic_fails(tmp_path):
    text = (SCHEMATICS / "npair_a16.spice").read_text()
    (tmp_path / "npair_a16.spice").write_text(re.sub(r"(?m)^XMB\d+ .*\n", "", text))
    with pytest.raises(BenchError, match="4 and 0 fingers"):
        schematic("npair_a16", tmp_path)
    with pytest.raises(FileNotFoundError):
        schematic("npair_a17", tmp_path)
