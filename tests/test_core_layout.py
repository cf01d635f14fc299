import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
CELL = "blurt_core"


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    magic = shutil.which("magic")
    if magic is None or not MAGICRC.is_file():
        pytest.fail(f"magic or its set-up {MAGICRC} is missing")
    if not (os.path.isfile(PYTHON) and os.access(PYTHON, os.X_OK)):
        pytest.fail(f"{PYTHON} is missing: set PYTHON_EXE to a Python with the klayout module")
    folder = tmp_path_factory.mktemp("core")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout" / f"{CELL}.tcl")],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = folder / "build" / "layout" / f"{CELL}.gds"
    assert gds.is_file() and "Error" not in result.stdout + result.stderr, result.stdout + result.stderr
    subprocess.run([PYTHON, str(ROOT / "layout" / "extblock.py"), str(gds)], check=True)
    return gds


def test_core_rules(core):
    result = subprocess.run(
        [PYTHON, str(ROOT / "scripts" / "layout_rules.py"), str(core), CELL], capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS: 0 violations in {CELL}" in result.stdout

    # The checker must have seen the NMOS of every row and their ties.
    areas, ties = map(int, re.search(r"LU\.b: 0 violations, (\d+) N\+ areas, (\d+) substrate ties", result.stdout).groups())
    assert areas >= 30 and ties >= 5, result.stdout
