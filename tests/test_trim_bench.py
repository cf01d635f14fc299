import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
import trim_bench  # noqa: E402


def dac(x0, x31, x32, x63, step_max, step_min):
    return {"x0_mv": x0, "x31_mv": x31, "x32_mv": x32, "x63_mv": x63,
            "step_max_mv": step_max, "step_min_mv": step_min}


def test_range_is_the_nearer_end_from_the_mid_null():
    # mid null at +0.5 mV; code 0 is 25.5 mV below it and code 63 25.1 mV above
    assert trim_bench.dac_range(dac(-25.0, 0.1, 0.9, 25.6, 0.8, 0.79)) == pytest.approx(25.1)


def test_range_holds_for_a_dac_that_runs_downwards():
    assert trim_bench.dac_range(dac(26.6, 1.0, 0.2, -23.4, 0.8, 0.79)) == pytest.approx(24.0)


def test_combine_takes_the_worse_dac_for_each_figure():
    a = dac(-25.0, 0.1, 0.9, 25.6, 0.7990, 0.7930)
    b = dac(26.6, 1.0, 0.2, -23.4, 0.7975, 0.7950)
    figures = trim_bench.combine(a, b)
    assert figures["step_mv"] == pytest.approx(0.7990)
    assert figures["step_min_mv"] == pytest.approx(0.7930)
    assert figures["range_mv"] == pytest.approx(24.0)
    assert trim_bench.combine(b, a) == figures


def test_deck_for_sets_the_dac_on_its_own_folder(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    paths = [trim_bench.deck_for(tmp_path, header, netlist, trim_b) for trim_b in (0, 1)]
    assert paths[0].parent != paths[1].parent
    assert "trim_b=0" in paths[0].read_text() and "trim_b=1" not in paths[0].read_text()
    assert "trim_b=1" in paths[1].read_text() and "trim_b=0" not in paths[1].read_text()


def test_deck_without_the_parameter_raises(tmp_path, monkeypatch):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\n.param famp=0\n.end\n")
    monkeypatch.setattr(trim_bench, "DECK", deck)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    with pytest.raises(bench.BenchError, match="trim_b"):
        trim_bench.deck_for(tmp_path, header, header, 1)
