# Planted layout faults in a copy of the project

import pytest

from tests.patching import patched_copy, run_in

FAULTS = [
    ("tests/faults/corner_wired_as_q1.patch", "npn_array_nx1", "npn-array", "nm apart"),
    ("tests/faults/long_centre_emitter.patch", "npn_array_nx1", "npn-array",
     "0.070 by 0.920 um, not 0.070 by 0.900 um"),
    ("tests/faults/guard_ring_open.patch", "npn_array_nx1", "guard-rings", "lies in no p+ ring that is closed on Activ"),
    ("tests/faults/q1_unit_wired_as_q2.patch", "npn_array_6x6", "npn-array",
     "group 1 has 3 units drawn and 4 in the schematic"),
]


def build_and_check(copy, cell, check):
    built = run_in(copy, "-m", "avegap.build", f"tests/cases/{cell}.toml", "--out", "build/gds")
    assert built.returncode == 0, f"the copy does not build {cell}"
    return run_in(copy, "-m", "avegap.checks", check, f"build/gds/{cell}.gds")


@pytest.mark.parametrize("cell", sorted({cell for _, cell, _, _ in FAULTS}))
def test_copy_without_a_patch_passes(tmp_path, cell):
    copy = patched_copy(tmp_path)
    for check in ("npn-array", "guard-rings"):
        result = build_and_check(copy, cell, check)
        assert result.returncode == 0 and result.stdout.startswith("pass ")


@pytest.mark.parametrize("patch, cell, check, message", FAULTS, ids=[fault[0].split("/")[-1] for fault in FAULTS])
def test_planted_fault_is_caught(tmp_path, patch, cell, check, message):
    copy = patched_copy(tmp_path, patch)
    result = build_and_check(copy, cell, check)
    assert result.returncode == 1
    assert message in result.stdout
