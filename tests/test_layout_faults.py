# Planted layout faults in a copy of the project

import pytest

from tests.patching import patched_copy, run_in

CASE = "tests/cases/npn_array_nx1.toml"
GDS = "build/gds/npn_array_nx1.gds"

FAULTS = [
    ("tests/faults/corner_wired_as_q1.patch", "npn-array", "nm apart"),
    ("tests/faults/long_centre_emitter.patch", "npn-array", "0.070 by 0.920 um, not 0.070 by 0.900 um"),
    ("tests/faults/guard_ring_open.patch", "guard-rings", "lies in no p+ ring that is closed on Activ"),
]


def build_and_check(copy, check):
    built = run_in(copy, "-m", "avegap.build", CASE, "--out", "build/gds")
    assert built.returncode == 0, "the copy does not build"
    return run_in(copy, "-m", "avegap.checks", check, GDS)


def test_copy_without_a_patch_passes(tmp_path):
    copy = patched_copy(tmp_path)
    for check in ("npn-array", "guard-rings"):
        result = build_and_check(copy, check)
        assert result.returncode == 0 and result.stdout.startswith("pass ")


@pytest.mark.parametrize("patch, check, message", FAULTS, ids=lambda value: str(value).split("/")[-1])
def test_planted_fault_is_caught(tmp_path, patch, check, message):
    copy = patched_copy(tmp_path, patch)
    result = build_and_check(copy, check)
    assert result.returncode == 1
    assert message in result.stdout
