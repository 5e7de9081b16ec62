# Verdicts of the plain operating point study

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plain_op_study  # noqa: E402


def test_agreement_at_and_past_one_millivolt():
    for running, plain in ((0.8136, 0.8145), (0.8145, 0.8136)):
        print(plain, running, plain_op_study.verdict(plain, running))
        assert plain_op_study.verdict(plain, running) == "running state"
    assert plain_op_study.verdict(0.8136 + 1.001e-3, 0.8136) == "other state, +1.0 mV"
    assert plain_op_study.verdict(0.780, 0.8136) == "other state, -33.6 mV"


def test_missing_figures():
    assert plain_op_study.verdict(None, 0.8136) == "failed"
    with pytest.raises(ValueError, match="no running state"):
        plain_op_study.verdict(0.8136, None)
