# The psrr deck's 10 kHz figure against a transient with a ripple on VDD

import cmath
import math
from pathlib import Path

import pytest

from spice_header import header, netlist
from test_noise_estimate import ngspice, read_raw

DECK = Path("benches/psrr.sp")
RIPPLE = 10e-3
FREQUENCY = 10e3
STEP = 0.25e-6
SETTLE = 1e-3
PERIODS = 10

TRANSIENT = """psrr transient: {ripple} V, {frequency} Hz ripple on VDD at tt
.include {header}
.include {netlist}
Vdd vdd 0 dc {{vdd}} sin({{vdd}} {ripple} {frequency})
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
Cload vref 0 10p
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 itl2=1000
.param supply={{vdd}}
.include {nodeset}
.control
tran {step} {stop} 0 {step}
linearize v(vref)
set filetype=ascii
write ripple.raw v(vref)
.endc
.end
"""


def amplitude(times, values, frequency, start):
    """Amplitude at one frequency over the whole periods after start, from uniform samples."""
    if len(times) != len(values) or len(times) < 3:
        raise ValueError("times and values must be two equal lists of at least three samples")
    step = times[1] - times[0]
    if step <= 0 or any(abs((later - earlier) - step) > step * 1e-6 for earlier, later in zip(times, times[1:])):
        raise ValueError("the samples are not uniform in time")
    periods = math.floor((times[-1] - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError(f"no whole period of {frequency:g} Hz after {start:g} s")
    count = round(periods / frequency / step)
    window = list(zip(times, values))[-count:]
    total = sum(value * cmath.exp(-2j * math.pi * frequency * time) for time, value in window)
    return 2 * abs(total) / count


def test_amplitude_of_a_known_sine():
    times = [index * 1e-6 for index in range(2001)]
    values = [0.8 + 21e-6 * math.sin(2 * math.pi * 10e3 * time + 0.3) + 5e-6 * time / 2e-3 for time in times]
    found = amplitude(times, values, 10e3, 1e-3)
    print(f"21 uV sine on a 5 uV drift reads {found * 1e6:.4f} uV")
    assert found == pytest.approx(21e-6, rel=0.02)


@pytest.mark.parametrize("times, values, message", [
    ([0, 1e-6], [0.8, 0.8], "at least three"),
    ([0, 1e-6, 3e-6], [0.8, 0.8, 0.8], "not uniform"),
    ([0, 1e-6, 2e-6], [0.8, 0.8], "equal lists"),
    ([0, 1e-6, 2e-6], [0.8, 0.8, 0.8], "no whole period"),
])
def test_amplitude_refuses_bad_samples(times, values, message):
    with pytest.raises(ValueError, match=message):
        amplitude(times, values, 10e3, 0)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "ripple.raw")


def test_transient_ripple_agrees_with_ac_figure(tmp_path):
    nodeset = Path("schematics/bandgap_ref_nodeset.spice").resolve()

    # Run the psrr deck at tt
    ac = tmp_path / "ac"
    ac.mkdir()
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(".include schematics/", f".include {Path('schematics').resolve()}/")
    (ac / "psrr.sp").write_text(f"{title} at tt\n.include {header(ac)}\n.include {netlist().resolve()}\n{body}")
    figures = ngspice(ac, ac / "psrr.sp")
    assert "psrr_10khz_db" in figures, "the psrr deck printed no 10 kHz figure"

    # Run the ripple transient at tt
    tran = tmp_path / "tran"
    tran.mkdir()
    (tran / "ripple.sp").write_text(TRANSIENT.format(
        ripple=RIPPLE, frequency=FREQUENCY, header=header(tran), netlist=netlist().resolve(), nodeset=nodeset,
        step=STEP, stop=SETTLE + PERIODS / FREQUENCY))
    ngspice(tran, tran / "ripple.sp")
    names, columns = read_raw(tran / "ripple.raw")
    table = dict(zip(names, columns))
    assert "vref" in table, f"the transient wrote {names}, not vref"
    times, vref = table[names[0]], table["vref"]
    print(f"VREF {min(vref):.6f} V to {max(vref):.6f} V over {times[-1] * 1e3:.2f} ms")

    # Compare the ripple's rejection with the ac figure
    found = amplitude(times, vref, FREQUENCY, SETTLE)
    rejection = 20 * math.log10(RIPPLE / found)
    print(f"VREF ripple {found * 1e6:.3f} uV for {RIPPLE * 1e3:g} mV on VDD: {rejection:.2f} dB; "
          f"ac deck {figures['psrr_10khz_db']:.2f} dB")
    assert rejection == pytest.approx(figures["psrr_10khz_db"], abs=1)
