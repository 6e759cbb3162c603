"""scripts/substrate_ties.py, the LU.b check on every part of each NMOS diffusion, on a
copy of the layout scripts with the planted fault tests/faults/ota_substrate_tie.patch,
and on a file that can't be read. `make ties` runs it on the built mdac1."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "substrate_ties.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def run_check(gds):
    return subprocess.run([KLAYOUT_PYTHON, str(CHECK), str(gds)], capture_output=True,
                          text=True, timeout=300)


def parts(result):
    match = re.search(r"^substrate_ties: mdac1: (\d+) parts of N\+Activ", result.stdout,
                      re.MULTILINE)
    assert match, f"no summary line in: {result.stdout}{result.stderr}"
    return int(match.group(1))


def build_layout(tmp_path, patch=None):
    """mdac1's GDS from a copy of layout/, through the Makefile's own target."""
    for tool in ("magic", "patch", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(tmp_path),
                    "build/gds/mdac1.gds"], check=True, capture_output=True, timeout=600)
    return tmp_path / "build" / "gds" / "mdac1.gds"


def test_missing_tie_row_in_the_ota_is_caught(tmp_path):
    result = run_check(build_layout(tmp_path, "ota_substrate_tie.patch"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert parts(result) > 0


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "mdac1.gds"
    path.write_text("not a layout\n")
    result = run_check(path)
    assert result.returncode == 2, result.stdout + result.stderr
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2, result.stdout + result.stderr
