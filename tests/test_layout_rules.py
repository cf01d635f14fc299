import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
DRAW = ROOT / "tests" / "layout_cases.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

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
