# Planted faults in a copy of the project

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def project_files():
    """The project's own files: tracked ones and new ones that git does not ignore."""
    if shutil.which("git") is None:
        pytest.fail("git is needed to list the project's files")
    result = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"git ls-files failed: {result.stderr.strip()}")
    return [line for line in result.stdout.splitlines() if (ROOT / line).is_file()]


def patched_copy(tmp_path, patch=None):
    """Copy the project into tmp_path/project and apply a patch from tests/faults with patch -p1."""
    copy = tmp_path / "project"
    for name in project_files():
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    if patch is not None:
        if shutil.which("patch") is None:
            pytest.fail("the patch command is not installed")
        source = ROOT / patch
        print(f"applying {patch}")
        result = subprocess.run(["patch", "-p1", "--batch", "-i", str(source)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch} does not apply: {result.stdout}{result.stderr}"
    return copy


def run_in(copy, *arguments, timeout=600):
    """Run python with the copy's own avegap package first on the path."""
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, *arguments], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    return result


def failed_tests(copy, *tests):
    """Run some of the copy's tests with pytest and return {test id: the assert it failed on}."""
    result = run_in(copy, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--tb=line", *tests)
    assert result.returncode in (0, 1), f"pytest could not run {' '.join(tests)} in the copy (exit {result.returncode})"
    assert not re.search(r"^ERROR ", result.stdout, re.M), "a test in the copy stopped with an error"

    # Accept only failures at an assert, never a crash
    failed = re.findall(r"^FAILED (\S+)", result.stdout, re.M)
    reasons = re.findall(r"^\S+\.py:\d+: (.*)$", result.stdout, re.M)
    assert len(reasons) == len(failed), "cannot match the failures in the copy to their reasons"
    for test, reason in zip(failed, reasons):
        assert reason.startswith(("assert ", "AssertionError")), f"{test} failed by {reason}, not by an assert"
    return dict(zip(failed, reasons))
