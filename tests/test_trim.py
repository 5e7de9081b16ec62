# Trim DNL arithmetic on hand-made tap voltages

import re

import pytest

from avegap import trim
from avegap.trim import ReadingError
from tests.patching import failed_tests, patched_copy

LSB = 0.004


def ladder(wide_step=None, extra=0.0):
    """32 taps a step apart, with one step widened by extra LSB."""
    taps, value = [], 0.736
    for code in range(32):
        taps.append(value)
        value += LSB * (1 + (extra if code == wide_step else 0.0))
    return taps


def widening(dnl, steps=31):
    """The extra width x of one step of n that gives it this DNL: (n - 1) x / (n + x) = dnl."""
    return steps * dnl / (steps - 1 - dnl)


def ratio_drifts(wide_step=None, extra=0.0):
    """Eight ratio drifts 3.3 mV apart, with one step widened by extra LSB."""
    values, value = [], -0.0135
    for code in range(8):
        values.append(value)
        value += 0.0033 * (1 + (extra if code == wide_step else 0.0))
    return values


def test_even_ladder_has_no_dnl():
    values = trim.dnl(ladder())
    print(f"DNL from {min(values):.2e} to {max(values):.2e}")
    assert max(abs(value) for value in values) < 1e-9


def test_one_step_at_half_an_lsb():
    values = trim.dnl(ladder(12, widening(0.5)))
    print(f"step 12: {values[12]:.12f} LSB, the others {values[0]:.6f} LSB")
    assert values[12] == pytest.approx(0.5, abs=1e-9)
    assert max(values) == values[12]

    past = trim.dnl(ladder(12, widening(0.5 + 1e-4)))
    print(f"just past: {past[12]:.12f} LSB")
    assert past[12] > 0.5 + 5e-5

    narrow = trim.dnl(ladder(20, -0.5 * 31 / 30.5))
    print(f"narrow step 20: {narrow[20]:.12f} LSB")
    assert narrow[20] == pytest.approx(-0.5, abs=1e-9)


def test_open_tap():
    taps = ladder()
    taps[13] = 0.0
    values = trim.dnl(taps)
    print(f"tap 13 open: steps 12 and 13 at {values[12]:.1f} and {values[13]:.1f} LSB")
    assert min(values) < -0.5 and max(values) > 0.5


def test_dead_ladder_fails():
    with pytest.raises(ValueError, match="no mean step"):
        trim.dnl([0.8] * 32)
    with pytest.raises(ValueError, match="three codes"):
        trim.dnl([0.8, 0.9])


def log_text(taps=None, drifts=None):
    taps = ladder() if taps is None else taps
    drifts = [-0.0135 + 0.0033 * code for code in range(8)] if drifts is None else drifts
    lines = ["Circuit: trim", '"reading magnitude ' + " ".join(f"{value:.6f}" for value in taps) + '"']
    lines += [f"reading ratio {code} {value:.6g}" for code, value in enumerate(drifts)]
    return "\n".join(lines) + "\n"


def test_parse_and_print(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text())
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.count("magnitude_dnl_lsb = ") == 2
    assert out.count("ratio_dnl_lsb = ") == 2


def printed(out, name):
    return [float(text) for text in re.findall(rf"^{name} = (\S+)$", out, re.M)]


@pytest.mark.parametrize("magnitude_step, ratio_step", [(3, 1), (27, 5)])
def test_printed_dnl_is_the_lowest_and_the_highest(tmp_path, capsys, magnitude_step, ratio_step):
    # Widen one step to +0.6 LSB, which leaves the other 30 at -0.02 LSB and the other 6 at -0.1 LSB
    path = tmp_path / "run.log"
    path.write_text(log_text(ladder(magnitude_step, widening(0.6)), ratio_drifts(ratio_step, widening(0.6, 7))))
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out
    magnitude, ratio = printed(out, "magnitude_dnl_lsb"), printed(out, "ratio_dnl_lsb")
    print(f"wide magnitude step {magnitude_step}: {magnitude}, wide ratio step {ratio_step}: {ratio}")
    assert magnitude == pytest.approx([-0.02, 0.6], abs=1e-3)
    assert ratio == pytest.approx([-0.1, 0.6], abs=1e-4)


def test_printing_the_lowest_twice_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/trim_prints_low_twice.patch")
    test = "tests/test_trim.py::test_printed_dnl_is_the_lowest_and_the_highest"
    failed = failed_tests(copy, test)
    assert sorted(failed) == [f"{test}[27-5]", f"{test}[3-1]"]


@pytest.mark.parametrize("name, edit, message", [
    ("garbled", lambda text: text.replace("reading ratio 3 ", "reading ratio 3 x"), r"line 6: .x-0.0036. is not a number"),
    ("fields", lambda text: text.replace("reading ratio 3 ", "reading ratio three "), r"line 6: cannot read"),
    ("letter", lambda text: text.replace("0.740000", "0.74000x"), r"line 2: '0.74000x' is not a number"),
    ("missing", lambda text: text.replace("reading ratio 5", "reading rat 5"), "no reading of ratio code 5"),
    ("repeated", lambda text: text + "reading ratio 2 0.1\n", "a second reading of ratio code 2"),
    ("short", lambda text: text.replace(" 0.740000", ""), "31 magnitude taps"),
    ("absent", lambda text: text.replace("reading magnitude", "magnitude"), "no magnitude reading"),
])
def test_bad_logs_fail(tmp_path, capsys, name, edit, message):
    path = tmp_path / "run.log"
    path.write_text(edit(log_text()))
    with pytest.raises(ReadingError, match=message):
        trim.parse(path.read_text(), path)
    assert trim.main([str(path)]) == 1
    err = capsys.readouterr().err
    print(f"{name}: {err.strip()}")
    assert str(path) in err


def test_missing_log_fails(tmp_path, capsys):
    assert trim.main([str(tmp_path / "run.log")]) == 1
    assert "run.log" in capsys.readouterr().err
