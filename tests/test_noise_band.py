# Noise bench on a stand-in cell with a known density

import math
import re

import pytest

from tests.patching import failed_tests, patched_copy
from tests.test_benches import run

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27
SUPPLY = 3.3
TOP = 2.5e6
BOTTOM = 0.8e6
FLICKER = 1e-12

# A divider holds VREF at 0.8 V from VDD. The lower resistor carries a
# flicker noise current FLICKER * I^2 / f (ngspice's resistor model with
# af=2, no width or length given), so the density at VREF falls as 1/f
# below about 29 Hz and is 4kT of the two resistors in parallel above.
STAND_IN = "\n".join([
    f"Rtop VDD VREF {TOP:g}",
    f"Rbottom VREF VSS {BOTTOM:g} flicker",
    f".model flicker r (kf={FLICKER:g} af=2)",
])


def band_rms(low, high):
    """Hand rms in uV of the stand-in's density at VREF from low to high Hz."""
    parallel = TOP * BOTTOM / (TOP + BOTTOM)
    current = SUPPLY / (TOP + BOTTOM)
    thermal = 4 * BOLTZMANN * KELVIN * parallel * (high - low)
    flicker = FLICKER * current ** 2 * parallel ** 2 * math.log(high / low)
    return math.sqrt(thermal + flicker) * 1e6


def test_noise_reads_the_band_of_a_known_density(tmp_path):
    figures, result = run(tmp_path, "noise", STAND_IN, vdd=SUPPLY)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "noise_0p1_10hz_uv" in figures, result.stdout[-2000:]

    figure = figures["noise_0p1_10hz_uv"][0]
    hand = band_rms(0.1, 10)
    narrow = band_rms(1, 10)
    print(f"deck {figure:.4f} uV, hand {hand:.4f} uV from 0.1 Hz to 10 Hz, {narrow:.4f} uV from 1 Hz to 10 Hz")
    assert figure == pytest.approx(hand, rel=0.02)
    assert figure != pytest.approx(narrow, rel=0.1)


def test_noise_band_from_1hz_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/noise_band_from_1hz.patch")
    test = "tests/test_noise_band.py::test_noise_reads_the_band_of_a_known_density"
    failed = failed_tests(copy, test)
    print(failed)
    assert list(failed) == [test]

    # Check that the copy's deck read the 1 Hz to 10 Hz band
    match = re.match(r"assert (\S+) == ", failed[test])
    assert match, failed[test]
    narrow = band_rms(1, 10)
    print(f"copy's deck {match.group(1)} uV, hand {narrow:.4f} uV from 1 Hz to 10 Hz")
    assert float(match.group(1)) == pytest.approx(narrow, rel=0.02)
