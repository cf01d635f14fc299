import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"

# A model whose gains multiply to 1.2 and which neither compresses nor loses charge
PLAIN = {
    "gmF": 3.0e-4, "Req": 5000.0, "gmS": 2.5e-4, "RL": 3200.0, "CAVG": 10e-12, "tau_m": 1e-9,
    "vsat_f": 1e3, "vsat_s": 1e3, "i_rest": 1e-12, "q_dead": 0.0, "offset_a": 0.0, "offset_b": 0.0,
    "offset_xp": 0.0, "lsb_a": 0.8e-3, "lsb_b": 0.8e-3, "comp_offset": 0.0,
}


def write_dc(name, rows, header=("v-sweep", "v(m)", "v(mref)", "v(xp)", "v(vref)")):
    path = CASES / name
    lines = [" ".join(header)] + [" ".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows():
    return [[f"{v:.6e}", "1.0", "1.1", "1.7", "1.65"] for v in np.linspace(-0.01, 0.01, 5)]


# FITS
def test_gms_fit_finds_gain_compression_and_offset():
    drop = bench.m_drop(bench.sine_points(0.2), 3.2e-4, 0.42, 5300.0, 2e-9, 0.0)
    rise = bench.xp_rise(drop, 2.05e-4, 0.69, 3230.0, 2.2e-3)
    gmS, vsat_s, offset_xp = bench.fit_gms(drop, rise, 3230.0)
    assert gmS == pytest.approx(2.05e-4, rel=1e-3)
    assert vsat_s == pytest.approx(0.69, rel=1e-2)
    assert offset_xp == pytest.approx(2.2e-3, rel=1e-2)


def test_gmf_fit_finds_gain_and_compression():
    points = bench.sine_points(0.2)
    drop = bench.m_drop(points, 3.2e-4, 0.42, 5300.0, 2e-9, -0.6e-6)
    gmF, vsat_f = bench.fit_gmf(points, drop, 5300.0, 2e-9, -0.6e-6)
    assert gmF == pytest.approx(3.2e-4, rel=1e-3)
    assert vsat_f == pytest.approx(0.42, rel=1e-2)


def test_crossing_charge_known_answer():
    # 60 fC at two crossings a cycle at 10 MHz through 5 kOhm takes 6 mV off the mean
    assert bench.crossing_charge(0.0176, 0.0116, 5000.0, 10e6) == pytest.approx(60e-15, rel=1e-6)


def test_crossing_charge_never_negative():
    assert bench.crossing_charge(0.0116, 0.0176, 5000.0, 10e6) == 0.0


# OFFSETS
def test_trim_offsets_signs_and_lsb():
    # DAC from -8 uA to +8 uA, so 0.254 uA a code and 0 at mid code; gmF 320 uS
    offset_a, offset_b, lsb = bench.trim_offsets(0.64e-6, -0.32e-6, -8.0e-6, 8.0e-6, 3.2e-4)
    assert lsb == pytest.approx(16e-6 / 63 / 3.2e-4, rel=1e-9)
    assert offset_a == pytest.approx(-2.0e-3, rel=1e-9)
    assert offset_b == pytest.approx(-1.0e-3, rel=1e-9)


def test_trim_offsets_count_from_the_dac_mid_current():
    offset_a, offset_b, _ = bench.trim_offsets(1.0e-6, 1.0e-6, -7.0e-6, 9.0e-6, 3.2e-4)
    assert offset_a == pytest.approx(0.0, abs=1e-12)
    assert offset_b == pytest.approx(0.0, abs=1e-12)


def test_falling_dac_fails():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.trim_offsets(0.0, 0.0, 8.0e-6, -8.0e-6, 3.2e-4)


# AGREEMENT
def test_error_is_the_same_in_both_orders():
    assert bench.agreement(1.0075, 1.0132) == pytest.approx(0.0057, abs=1e-12)
    assert bench.agreement(1.0132, 1.0075) == pytest.approx(0.0057, abs=1e-12)


# LOGS AND FILES
def test_printed_values_are_read():
    values = bench.echoed("noise\niza = 7.6E-07\nreq_ohm = 5313.4\n", ("iza", "req_ohm"), "deck")
    assert values == {"iza": 7.6e-07, "req_ohm": 5313.4}


def test_missing_value_fails():
    with pytest.raises(bench.BenchError, match="no number for izb"):
        bench.echoed("iza = 7.6E-07\n", ("iza", "izb"), "deck")


def test_garbled_value_fails():
    with pytest.raises(bench.BenchError, match="no number for iza"):
        bench.echoed("iza = 7.6Q-07\n", ("iza",), "deck")
    with pytest.raises(bench.BenchError, match="nan"):
        bench.echoed("iza = nan\n", ("iza",), "deck")


def test_ngspice_errors_are_found():
    assert bench.ERROR_LINE.search("tran 1\nError: no such vector v(q)\n")
    assert bench.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n")
    assert not bench.ERROR_LINE.search("Doing analysis at TEMP = 27\niza = 7.6e-07\n")


def test_table_reads_columns():
    vin, xp = bench.table(write_dc("model_dc_good.dat", good_rows()), ("v-sweep", "v(xp)"))
    assert list(vin) == pytest.approx([-0.01, -0.005, 0.0, 0.005, 0.01])
    assert list(xp) == pytest.approx([1.7] * 5)


def test_truncated_table_fails():
    rows = good_rows()
    rows[-1] = rows[-1][:3]
    with pytest.raises(bench.BenchError, match="row 6 has 3 fields"):
        bench.table(write_dc("model_dc_truncated.dat", rows), ("v(m)",))


def test_garbled_table_fails():
    rows = good_rows()
    rows[2][1] = "1.0q"
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.table(write_dc("model_dc_garbled.dat", rows), ("v(m)",))


def test_table_without_a_column_fails():
    rows = [row[:4] for row in good_rows()]
    path = write_dc("model_dc_no_vref.dat", rows, header=("v-sweep", "v(m)", "v(mref)", "v(xp)"))
    with pytest.raises(bench.BenchError, match="no column v\\(vref\\)"):
        bench.table(path, ("v(xp)", "v(vref)"))


def test_missing_table_fails():
    with pytest.raises(bench.BenchError, match="No such file"):
        bench.table(CASES / "no_such_table.dat", ("v(m)",))


# DECKS
def test_compose_reads_includes_and_links_the_fsm(tmp_path):
    image = tmp_path / "Image.vvp"
    image.write_text("")
    part = tmp_path / "part.spice"
    part.write_text(f'* part\n.model fsm d_cosim simulation="ivlng" sim_args=["{image}"]\nr1 a 0 1k\n')
    deck = tmp_path / "top.sp"
    deck.write_text(f"Title line\n.include {part}\nv1 a 0 1\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = bench.compose(deck, run, Path("/h.spice"), Path("/n.spice")).read_text().splitlines()
    assert lines[:3] == ["Title line", '.include "/h.spice"', '.include "/n.spice"']
    assert "r1 a 0 1k" in lines and lines[-1] == ".end" and lines.count(".end") == 1
    assert 'sim_args=["./Image.vvp"]' in "\n".join(lines)
    assert (run / "Image.vvp").resolve() == image


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text(f"Title line\n.include {tmp_path / 'gone.spice'}\n.end\n")
    with pytest.raises(bench.BenchError, match="gone.spice"):
        bench.compose(deck, tmp_path, Path("/h.spice"), Path("/n.spice"))


# MODEL IN ICARUS
def model(tmp_path, amplitude=0.2, freq=10e6, **changes):
    params = dict(PLAIN, **changes)
    path = tmp_path / "params.svh"
    bench.write_parameters(params, path, "test parameters")
    return bench.model_rho(path, tmp_path, amplitude, freq)


def test_model_ratio_is_the_gain_product(tmp_path):
    assert model(tmp_path) == pytest.approx(1.2, rel=3e-3)


def test_model_loses_the_dead_charge(tmp_path):
    # 20 fC twice a cycle at 10 MHz against 2*gmF*A/pi of mean current
    loss = 2 * 20e-15 * 10e6 / (2 * 3.0e-4 * 0.2 / math.pi)
    assert model(tmp_path, q_dead=20e-15) == pytest.approx(1.2 * (1 - loss), rel=3e-3)


def test_model_compresses(tmp_path):
    # mean of |tanh| over a sine, with vsat_f at the amplitude
    points = bench.sine_points(0.2, 100000)
    expected = 1.2 * np.mean(np.abs(np.tanh(points / 0.2))) / np.mean(np.abs(points / 0.2))
    assert model(tmp_path, vsat_f=0.2) == pytest.approx(expected, rel=3e-3)


def test_model_calibration_finds_both_codes(tmp_path):
    # nulls at 31.5 - 5/0.8 = 25.25 in state A and 31.5 - 3/0.8 = 27.75 in state B
    params = dict(PLAIN, offset_a=5e-3, offset_b=-3e-3, comp_offset=0.5e-3)
    path = tmp_path / "params.svh"
    bench.write_parameters(params, path, "test parameters")
    printed = bench.run_model(path, tmp_path, "cal", ["+cal_only"])
    assert (int(printed["trim_a"]), int(printed["trim_b"])) == (25, 28)


def test_model_run_fails_when_the_calibration_is_late(tmp_path):
    path = tmp_path / "params.svh"
    bench.write_parameters(PLAIN, path, "test parameters")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.run_model(path, tmp_path, "early", ["+tsig=5000"])


# RECORDS
import model_records as records  # noqa: E402


def test_record_cells_mark_misses_on_both_sides():
    assert records.cell(0.92, 0.93, 1.05) == "0.9200 (miss)"
    assert records.cell(1.06, 0.93, 1.05) == "1.0600 (miss)"
    assert records.cell(1.00, 0.93, 1.05) == "1.0000"
    assert records.cell(None) == "--"


def test_record_calibration_residuals(tmp_path):
    # +5 mV in state A ends on code 25 (null at 25.25), -5 mV in state B on code 25 as well
    code_a, code_b, residual_a, residual_b = records.calibration(dict(PLAIN, comp_offset=0.5e-3), tmp_path, 5e-3)
    assert (code_a, code_b) == (25, 25)
    assert residual_a == pytest.approx(5e-3 + 0.8e-3 * (25 - 31.5), abs=1e-9)
    assert residual_b == pytest.approx(-5e-3 - 0.8e-3 * (25 - 31.5), abs=1e-9)
    assert abs(residual_a) < 0.4e-3 and abs(residual_b) < 0.4e-3
