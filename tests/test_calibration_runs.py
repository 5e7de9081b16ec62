# Calibration sessions on the schematic netlist

import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from avegap import calibrate
from spice_header import header, netlist

# Samples of signoff's mismatch seeds
BRUTE_FORCE_SEEDS = [1, 2, 3, 6]

# A seed whose flattest ratio code is an end code, added when the first four
# stopped reaching one
END_CODE_SEEDS = [24]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Process and passive corner of each signoff corner whose flattest ratio code is read
CORNERS = {"tt": ("tt", "typ"), "ss_cold": ("ss", "wcs"), "ff_hot": ("ff", "bcs")}


@pytest.fixture(autouse=True)
def own_start_file(monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def vref_at(session, magnitude, ratio):
    session.set_codes(magnitude, ratio)
    return session.table("op", ["v(vref)"], f"vref_m{magnitude}_r{ratio}")["v(vref)"][0]


def test_reset_keeps_the_sample(tmp_path):
    readings = {}
    for seed in (7, 8):
        with calibrate.Session(tmp_path / f"seed{seed}", header(tmp_path, seed), netlist()) as session:
            first = vref_at(session, 16, 4)
            vref_at(session, 20, 2)
            second = vref_at(session, 16, 4)
        readings[seed] = (first, second)
        print(f"seed {seed}: {first:.9f} V, after two resets {second:.9f} V")
    assert readings[7][0] == readings[7][1]
    assert readings[8][0] == readings[8][1]
    assert abs(readings[7][0] - readings[8][0]) > 1e-5


def fixed_code_figures(tmp_path):
    """The fixed_code deck run by ngspice on the same header and netlist."""
    body = open("benches/fixed_code.sp").read().split("\n", 1)[1]
    body = body.replace(".include schematics/", f".include {calibrate.NODESET.parent}/")
    deck = tmp_path / "fixed_code.sp"
    deck.write_text(f"fixed_code at tt\n.include {header(tmp_path)}\n.include {netlist().resolve()}\n{body}")
    shutil.copy(tmp_path / "session" / ".spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert result.returncode == 0 and len(figures) == 4, result.stdout[-2000:] + result.stderr[-2000:]
    return figures


def test_trimmed_agrees_with_fixed_code(tmp_path):
    with calibrate.Session(tmp_path / "session", header(tmp_path), netlist()) as session:
        trimmed = calibrate.measure(session, 16, 4)
    fixed = fixed_code_figures(tmp_path)
    pairs = [("vref_v", fixed["vref_v"], trimmed["vref_low"]), ("vref_v", fixed["vref_v"], trimmed["vref_high"]),
             ("tc_ppm", fixed["tc_ppm"], trimmed["tc_ppm"]),
             ("line_mv_per_v", fixed["line_mv_per_v"], trimmed["line_mv_per_v"]),
             ("iztc_tc_ppm", fixed["iztc_tc_ppm"], trimmed["iztc_tc_ppm"])]
    for name, deck, command in pairs:
        print(f"{name}: fixed_code {deck:.6g}, trimmed {command:.6g}, {(command / deck - 1) * 100:+.2f} %")
    for name, deck, command in pairs:
        assert command == pytest.approx(deck, rel=0.05), name


def brute_force(tmp_path, seed, path=None):
    """The routine's ratio code and the box of every code after the magnitude trim."""
    targets = calibrate.Targets.read()
    with calibrate.Session(tmp_path / f"seed{seed}", header(tmp_path, seed), path or netlist()) as session:
        result = calibrate.calibrate(session, targets)
        boxes = []
        for ratio in range(calibrate.RATIO_CODES):
            v27, v85 = result.ratio_readings[ratio]
            taps = calibrate.read_taps(session, result.first_magnitude, ratio)
            magnitude = calibrate.pick_magnitude(taps, targets.middle(v27, v85))
            boxes.append(calibrate.measure(session, magnitude, ratio, line=False)["tc_ppm"])
    return result.ratio_code, boxes


@pytest.fixture(scope="module")
def brute_force_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("brute_force")
    seeds = BRUTE_FORCE_SEEDS + END_CODE_SEEDS
    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        results = dict(zip(seeds, pool.map(lambda seed: brute_force(folder, seed), seeds)))
    for seed, (chosen, boxes) in results.items():
        best = min(range(len(boxes)), key=boxes.__getitem__)
        print(f"seed {seed}: routine {chosen}, brute force {best}; boxes " + " ".join(f"{box:.1f}" for box in boxes))
    return results


@pytest.mark.parametrize("seed", BRUTE_FORCE_SEEDS + END_CODE_SEEDS)
def test_ratio_choice_equals_brute_force(brute_force_results, seed):
    chosen, boxes = brute_force_results[seed]
    best = min(range(len(boxes)), key=boxes.__getitem__)
    print(f"seed {seed}: routine {chosen} at {boxes[chosen]:.2f} ppm/C, brute force {best} at {boxes[best]:.2f} ppm/C")
    assert chosen == best


@pytest.mark.xfail(strict=True, reason=(
    "listed miss avegap:miss:brute_force_end_code: with the 4 + 32 pair the routine picks codes 4, 5, 4 and 2 "
    "at seeds 1, 2, 3 and 6, so none of them reaches an end code"))
def test_brute_force_covers_an_end_code(brute_force_results):
    ends = [seed for seed, (chosen, _) in brute_force_results.items()
            if seed in BRUTE_FORCE_SEEDS and chosen in (0, calibrate.RATIO_CODES - 1)]
    print(f"seeds that end at an end code: {ends}")
    assert ends


@pytest.mark.xfail(strict=True, reason=(
    "listed miss avegap:miss:brute_force_end_code: with the 4 + 32 pair and its 2.257% step seed 24 calibrates to "
    "code 6, and a search of seeds 25 to 224 found none whose flattest code lies past code 0 or code 7"))
@pytest.mark.parametrize("seed", END_CODE_SEEDS)
def test_end_code_seed_reaches_an_end_code(brute_force_results, seed):
    chosen, boxes = brute_force_results[seed]
    print(f"seed {seed}: routine {chosen}, boxes " + " ".join(f"{box:.1f}" for box in boxes))
    assert chosen in (0, calibrate.RATIO_CODES - 1)


def test_chip_short_of_ptat_ends_at_code_7(tmp_path):
    """A chip whose flattest ratio lies past code 7 ends there, as the search over all eight codes does."""
    # The bottom of R0 drawn 10% long leaves code 7 about 3.4% short of the
    # nominal PTAT current, one and a half steps before the flattest ratio
    text = netlist().read_text()
    pattern = re.compile(r"^(XRB tap7 BOT VSS rppd w=1e-6 l=)(\S+)(e-6 .*)$", re.M)
    assert pattern.search(text), "the bottom resistor of the ratio ladder is not in the netlist"
    short = tmp_path / "short.spice"
    short.write_text(pattern.sub(lambda found: f"{found.group(1)}{float(found.group(2)) * 1.1:.2f}{found.group(3)}", text))

    chosen, boxes = brute_force(tmp_path, None, short)
    best = min(range(len(boxes)), key=boxes.__getitem__)
    print(f"routine {chosen}, brute force {best}; boxes " + " ".join(f"{box:.1f}" for box in boxes))
    assert chosen == best == calibrate.RATIO_CODES - 1


def test_nominal_design_calibrates_to_its_own_code(tmp_path):
    """Without mismatch, the chosen code is within 5 ppm/C of the best continuous ratio."""
    text = netlist().read_text()
    pattern = re.compile(r"^(XRB tap7 BOT VSS rppd w=1e-6 l=)(\S+)(e-6 .*)$", re.M)
    match = pattern.search(text)
    assert match, "the bottom resistor of the ratio ladder is not in the netlist"
    length = float(match.group(2))
    swept = tmp_path / "swept.spice"
    swept.write_text(f".param bottom={length}e-6\n" + pattern.sub(r"\1{bottom}\3", text).replace("{bottom}e-6", "{bottom}"))

    targets = calibrate.Targets.read()
    with calibrate.Session(tmp_path / "session", header(tmp_path), swept) as session:
        result = calibrate.calibrate(session, targets)

        # Lengthen or shorten the bottom of R0, below the sensed tap, by up to
        # about two and a half ratio steps (2.26 % of 49 kohm is about 4.3 um
        # of rppd)
        boxes = {}

        def box(change):
            if change not in boxes:
                session.run([f"alterparam bottom={length + change:.4f}e-6"])
                boxes[change] = calibrate.measure(session, result.magnitude_code, result.ratio_code, line=False)["tc_ppm"]
            return boxes[change]

        # Golden-section search, one new box a step
        ratio = (5 ** 0.5 - 1) / 2
        low, high = -12.0, 12.0
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        for _ in range(8):
            if box(left) <= box(right):
                high, right = right, left
                left = high - ratio * (high - low)
            else:
                low, left = left, right
                right = low + ratio * (high - low)
        chosen = box(0.0)
    best = min(boxes, key=boxes.get)
    print(f"ratio code {result.ratio_code}, magnitude {result.magnitude_code}: {chosen:.2f} ppm/C; "
          f"best continuous {boxes[best]:.2f} ppm/C with the bottom of R0 {best:+.2f} um longer")
    assert result.ratio_code == targets.nominal_ratio
    assert chosen - boxes[best] <= 5


def test_broken_chip_prints_its_figures_and_exits_0(tmp_path, capsys):
    # R2 drawn 30% long below tap 0: every tap reads high, and the routine
    # ends at magnitude code 0 with notes instead of stopping
    text = netlist().read_text()
    pattern = re.compile(r"^(XRB tap0 mid VSS rppd w=1e-6 l=)(\S+)(e-6 .*)$", re.M)
    match = pattern.search(text)
    assert match, "the bottom resistor of the magnitude ladder is not in the netlist"
    broken = tmp_path / "broken.spice"
    broken.write_text(pattern.sub(lambda found: f"{found.group(1)}{float(found.group(2)) * 1.3:.2f}{found.group(3)}", text))

    code = calibrate.main(["--header", str(header(tmp_path)), "--netlist", str(broken), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "note: magnitude code 0 is at an end of its range" in out
    assert "lies outside 0.8 V +-20%" in out
    assert re.search(r"^tc_ppm = \S+$", out, re.M) and re.search(r"^magnitude_code = 0$", out, re.M)


def test_failed_simulation_exits_1(tmp_path, capsys):
    stand_in = tmp_path / "other.spice"
    stand_in.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    code = calibrate.main(["--header", str(header(tmp_path)), "--netlist", str(stand_in), "--folder", str(tmp_path / "run")])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "error: ngspice" in err

    code = calibrate.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(stand_in)])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "none.spice does not exist" in err


def test_missing_kit_exits_1(tmp_path, monkeypatch, capsys):
    path = header(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    code = calibrate.main(["--header", str(path), "--netlist", str(netlist()), "--folder", str(tmp_path / "run")])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "PDK_ROOT is not set" in err


def test_corner_shift_agrees_with_the_sizing(tmp_path):
    """The schematic's flattest ratio code at ss_cold and ff_hot moves as the sizing's ideal core predicts."""
    design = tomllib.loads(open(calibrate.SIZING).read())["trim"]
    targets = calibrate.Targets.read()

    def flattest(name):
        process, passives = CORNERS[name]
        folder = tmp_path / name
        folder.mkdir()
        with calibrate.Session(folder / "session", header(folder, process=process, passives=passives),
                               netlist()) as session:
            readings = calibrate.read_ratio_codes(session, calibrate.MAGNITUDE_MIDDLE)
        return calibrate.flattest_ratio_code(readings, targets.ratio_target)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        codes = dict(zip(CORNERS, pool.map(flattest, CORNERS)))
    print("flattest ratio code: " + ", ".join(f"{name} {code:.3f}" for name, code in codes.items()))
    for name, key in (("ss_cold", "shift_wcs_pct"), ("ff_hot", "shift_bcs_pct")):
        shift = (codes[name] - codes["tt"]) * design["ratio_step_pct"]
        print(f"{name}: schematic {shift:+.3f} %, sizing's ideal core {design[key]:+.3f} %")
        assert abs(shift - design[key]) <= 0.2, name
