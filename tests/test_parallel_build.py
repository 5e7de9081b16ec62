# Builds that run at the same time

import importlib
import os
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from avegap import devices
from avegap.tech import KitError, kit_root
from tests.patching import patched_copy, run_in

ROOT = Path(__file__).resolve().parent.parent
CASE = "tests/cases/npn_array_nx1.toml"
PYCELLS = Path("libs.tech/klayout/python/sg13g2_pycell_lib")


def build_command(out):
    return [sys.executable, "-m", "avegap.build", CASE, "--out", str(out)]


def blocked_temp_folder(tmp_path):
    """A temporary folder in which every module file that the kit's loader preprocesses is taken by a directory."""
    folder = tmp_path / "blocked"
    folder.mkdir()
    for module in sorted((kit_root() / PYCELLS / "ihp").glob("*_code.py")):
        text = module.read_text(errors="replace")
        if re.search(r"^#ifdef\s+\w+", text, re.MULTILINE):
            (folder / f"{module.stem}_pre.py").mkdir()
    names = sorted(path.name for path in folder.iterdir())
    print(f"blocked {len(names)} names in {folder}: {', '.join(names)}")
    assert "bondpad_code_pre.py" in names
    return folder


def test_four_builds_at_once(tmp_path):
    for round_number in range(5):
        outs = [tmp_path / f"round{round_number}" / f"build{index}" for index in range(4)]
        builds = [subprocess.Popen(build_command(out), cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True) for out in outs]
        failures = []
        for out, build in zip(outs, builds):
            output, _ = build.communicate(timeout=600)
            if build.returncode != 0 or not (out / "npn_array_nx1.gds").is_file():
                failures.append(f"{out} exited with {build.returncode}:\n{output[-2000:]}")
        print(f"round {round_number + 1} of 5: {4 - len(failures)} of 4 builds wrote their GDS")
        assert not failures, "\n".join(failures)


def test_build_with_blocked_temp_names(tmp_path):
    blocked = blocked_temp_folder(tmp_path)
    environment = dict(os.environ, TMPDIR=str(blocked))
    out = tmp_path / "out"
    print(f"building {CASE} with TMPDIR={blocked}")
    result = subprocess.run(build_command(out), cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=600)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    assert result.returncode == 0
    assert (out / "npn_array_nx1.gds").is_file()


def test_shared_temp_folder_fault_is_caught(tmp_path, monkeypatch):
    copy = patched_copy(tmp_path, "tests/faults/shared_tmpdir.patch")
    blocked = blocked_temp_folder(tmp_path)
    monkeypatch.setenv("TMPDIR", str(blocked))
    print(f"building {CASE} in the patched copy with TMPDIR={blocked}")
    result = run_in(copy, "-m", "avegap.build", CASE, "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "PCell library does not load" in result.stderr
    assert not (tmp_path / "out" / "npn_array_nx1.gds").exists()


def test_loader_exit_becomes_kit_error(tech, monkeypatch, tmp_path):
    # Ask for a library name that is never registered, so the loader runs again
    monkeypatch.setattr(devices, "PCELL_LIBRARY", "SG13_dev_not_registered")
    monkeypatch.setattr(devices, "scratch_folder", None)
    monkeypatch.setattr(devices.tempfile, "tempdir", str(tmp_path))
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    original = importlib.import_module

    def exiting_import(name, *arguments, **keywords):
        if name == "sg13g2_pycell_lib":
            raise SystemExit(1)
        return original(name, *arguments, **keywords)

    monkeypatch.setattr(devices.importlib, "import_module", exiting_import)
    print("loading the PCell library with a loader that exits")
    with pytest.raises(KitError) as error:
        devices.load_pcells(tech)
    print(error.value)
    assert str(tech.root / PYCELLS / "__init__.py") in str(error.value)
    assert "code 1" in str(error.value)
    assert Path(devices.scratch_folder).parent == tmp_path


def test_missing_pcell_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "PCELL_LIBRARY", "SG13_dev_not_registered")
    fake = types.SimpleNamespace(root=tmp_path / "nokit")
    print(f"loading the PCell library from {fake.root}")
    with pytest.raises(KitError, match="no PCell folder") as error:
        devices.load_pcells(fake)
    print(error.value)
    assert str(fake.root / "libs.tech" / "klayout" / "python") in str(error.value)
