import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
DRAW = ROOT / "tests" / "layout_cases.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
TEST_CELL = "ccpair"

RULES = ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "M1.f", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]

# Each case and the violations expected of it, one a rule unless stated.
CASES = [
    ("lu_near", {}),
    ("lu_far", {"LU.b": 1}),
    ("lu_partly_far", {"LU.b": 1}),
    ("lu_diagonal_near", {}),
    ("lu_diagonal_far", {"LU.b": 1}),
    ("lu_tie_in_well", {"LU.b": 1}),
    ("lu_tie_without_contact", {"LU.b": 1}),
    ("lu_well_tap_far", {}),
    ("m1_spaced", {}),
    ("m1_close_above", {"M1.e": 1}),
    ("m1_close_below", {"M1.e": 1}),
    ("m1_short_run", {}),
    ("m1_run_over_1um", {"M1.e": 1}),
    ("m1_not_wide", {}),
    ("m1_jogged_neighbour", {"M1.e": 1}),
    ("m3_spaced", {}),
    ("m3_close_right", {"M3.e": 1}),
    ("m3_close_left", {"M3.e": 1}),
    ("m2_wide_spaced", {}),
    ("m2_wide_close", {"M2.f": 1}),
    ("m2_wide_short_run", {}),
    ("tm2_spaced", {}),
    ("tm2_close", {"TM2.bR": 1}),
    ("tm2_short_run", {}),
]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    # The checker needs the klayout module, which only this interpreter has.
    if not (os.path.isfile(PYTHON) and os.access(PYTHON, os.X_OK)):
        pytest.fail(f"{PYTHON} is missing: set PYTHON_EXE to a Python with the klayout module")
    folder = tmp_path_factory.mktemp("layout_cases")
    subprocess.run([PYTHON, str(DRAW), str(folder)], check=True)
    return folder


def check(gds, top="TOP"):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds), top], capture_output=True, text=True)


def counts(output):
    found = dict(re.findall(r"^(\S+): (\d+) violations", output, re.MULTILINE))
    return {rule: int(found[rule]) for rule in RULES if rule in found}


@pytest.mark.parametrize("name, expected", CASES, ids=[case[0] for case in CASES])
def test_case(cases, name, expected):
    result = check(cases / f"{name}.gds")
    assert counts(result.stdout) == {rule: expected.get(rule, 0) for rule in RULES}, result.stdout
    assert result.returncode == (1 if expected else 0), result.stdout + result.stderr


def test_reported_space_and_run(cases):
    result = check(cases / "m1_close_above.gds")
    assert "M1.e: space 0.200 um over a run of 2.000 um" in result.stdout


@pytest.mark.parametrize("name", ["garbled", "truncated", "missing"])
def test_unreadable_input(cases, name):
    result = check(cases / f"{name}.gds")
    assert result.returncode == 2
    assert "error:" in result.stderr
    assert "PASS" not in result.stdout


def test_wrong_top_cell(cases):
    result = check(cases / "m1_spaced.gds", top="MISSING_TOP")
    assert result.returncode == 2
    assert "no cell MISSING_TOP" in result.stderr


def test_empty_top_cell(cases):
    result = check(cases / "empty_top.gds")
    assert result.returncode == 2


# DRAWN TEST CELL
@pytest.fixture(scope="module")
def drawn(tmp_path_factory, cases):
    magic = shutil.which("magic")
    if magic is None or not MAGICRC.is_file():
        pytest.fail(f"magic or its set-up {MAGICRC} is missing")
    folder = tmp_path_factory.mktemp("drawn")
    script = ROOT / "layout" / f"{TEST_CELL}.tcl"
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = folder / "build" / "layout" / f"{TEST_CELL}.gds"
    assert gds.is_file() and "Error" not in result.stdout + result.stderr, result.stdout + result.stderr
    subprocess.run([PYTHON, str(DRAW), str(gds), TEST_CELL, str(folder)], check=True)
    return folder


def test_drawn_cell(drawn):
    result = check(drawn / "build" / "layout" / f"{TEST_CELL}.gds", TEST_CELL)
    assert counts(result.stdout) == {rule: 0 for rule in RULES}, result.stdout
    assert result.returncode == 0


@pytest.mark.parametrize("variant, rule, expected", [("far_tie", "LU.b", 6), ("close_rail", "M1.e", 1)])
def test_drawn_cell_fault(drawn, variant, rule, expected):
    result = check(drawn / f"{TEST_CELL}_{variant}.gds", TEST_CELL)
    assert counts(result.stdout) == {name: expected if name == rule else 0 for name in RULES}, result.stdout
    assert result.returncode == 1
