#!/usr/bin/env python3

import argparse
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
AMPLITUDES_MV = (5, 10, 20, 50, 100, 200, 350)
AMPLITUDE_FREQS = (2e6, 10e6)
FREQS = (0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6)
OFFSETS_MV = (-30, -25, -20, -10, -5, -2, 0, 2, 5, 10, 20, 25, 30)
RESIDUAL_LIMIT = 1.5e-3   # V, the specification's residual offset in each state
# the specification's ratio limits, by amplitude in mV and frequency
LIMITS = {(200, 10e6): (0.93, 1.05), (20, 2e6): (0.90, None)}


def corner_run(runs, corner):
    """Parameters and figures of the model bench's run at one corner."""
    folder = runs / "spec" / "model" / corner
    params_file = folder / "model_params.svh"
    if not params_file.exists():
        raise bench.BenchError(f"{params_file}: no such file; run the model bench at {corner} first")
    log = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
    figures = {name: float(value) for name, value in re.findall(r"^(rho_\w+) = (\S+)$", log, re.M)}
    params = {name: float(value) for name, value in re.findall(r"\.(\w+)\(([^)]+)\)", params_file.read_text())}
    missing = [name for name in bench.PARAMETERS if name not in params]
    if missing:
        raise bench.BenchError(f"{params_file}: no value for {', '.join(missing)}")
    return params_file, params, figures


def rho_or_reason(params_file, work, amplitude, freq):
    try:
        return bench.model_rho(params_file, work, amplitude, freq, name="record"), ""
    except bench.BenchError as error:
        return None, str(error)


def calibration(params, work, offset):
    """Codes and residual offsets after the model's own calibration with both offsets set to offset."""
    changed = dict(params, offset_a=offset, offset_b=-offset)
    path = work / "offsets.svh"
    bench.write_parameters(changed, path, "offsets for the calibration record")
    printed = bench.run_model(path, work, "calibration", ["+cal_only"])
    code_a, code_b = int(printed["trim_a"]), int(printed["trim_b"])
    residual_a = changed["offset_a"] + changed["lsb_a"] * (code_a - 31.5)
    residual_b = changed["offset_b"] - changed["lsb_b"] * (code_b - 31.5)
    return code_a, code_b, residual_a, residual_b


def cell(value, low=None, high=None):
    if value is None:
        return "--"
    missed = (low is not None and value < low) or (high is not None and value > high)
    return f"{value:.4f}" + (" (miss)" if missed else "")


def grid(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the model at every corner, from the model bench's runs")
    parser.add_argument("--runs", default="build/q/model-records", help="--out folder of the model bench's runs")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--stamp", required=True, help="date and commit of the runs, for the notes")
    parser.add_argument("--params", default="model", help="folder for the committed parameter files")
    args = parser.parse_args(argv)
    runs, doc = Path(args.runs), Path(args.doc)

    amplitude_rows, freq_rows, cal_rows, agreement_rows, notes = [], [], [], [], []
    gain_rows, offset_rows = [], []
    curves = {}
    try:
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(scratch)
            for corner in CORNERS:
                params_file, params, figures = corner_run(runs, corner)
                (Path(args.params) / f"params_{corner}.svh").write_text(
                    f"// Copied by scripts/model_records.py from the model bench's run ({args.stamp}).\n"
                    + params_file.read_text())
                agreement_rows.append([corner, cell(figures.get("rho_model")), cell(figures.get("rho_circuit")),
                                       cell(figures.get("rho_error"), high=0.02)])
                p = params
                gain_rows.append([corner, f"{p['gmF'] * 1e6:.1f}", f"{p['Req'] / 1e3:.3f}", f"{p['gmF'] * p['Req']:.3f}",
                                  f"{p['gmS'] * 1e6:.1f}", f"{p['RL'] / 1e3:.3f}", f"{p['gmS'] * p['RL']:.3f}",
                                  f"{p['vsat_f']:.3f}", f"{p['vsat_s']:.3f}", f"{p['tau_m'] * 1e9:.2f}",
                                  f"{p['CAVG'] * 1e12:.2f}"])
                offset_rows.append([corner, f"{p['i_rest'] * 1e9:.2f}", f"{p['q_dead'] * 1e15:.1f}",
                                    f"{p['offset_a'] * 1e3:+.3f}", f"{p['offset_b'] * 1e3:+.3f}",
                                    f"{p['offset_xp'] * 1e3:+.3f}", f"{p['lsb_a'] * 1e3:.4f}",
                                    f"{p['comp_offset'] * 1e3:+.3f}"])

                # AMPLITUDE
                for freq in AMPLITUDE_FREQS:
                    values = []
                    for amplitude in AMPLITUDES_MV:
                        value, reason = rho_or_reason(params_file, work, amplitude * 1e-3, freq)
                        values.append(value)
                        if reason:
                            notes.append(f"- {corner}, {amplitude} mV at {freq / 1e6:g} MHz: {reason}.")
                    curves[(corner, "amplitude", freq)] = values
                    amplitude_rows.append([corner, f"{freq / 1e6:g}"] + [
                        cell(value, *LIMITS.get((amplitude, freq), (None, None)))
                        for amplitude, value in zip(AMPLITUDES_MV, values)])

                # FREQUENCY
                values = []
                for freq in FREQS:
                    value, reason = rho_or_reason(params_file, work, 0.2, freq)
                    values.append(value)
                    if reason:
                        notes.append(f"- {corner}, 200 mV at {freq / 1e6:g} MHz: {reason}.")
                curves[(corner, "frequency")] = values
                freq_rows.append([corner] + [cell(value) for value in values])

                # CALIBRATION
                for offset in OFFSETS_MV:
                    code_a, code_b, residual_a, residual_b = calibration(params, work, offset * 1e-3)
                    worst = max(abs(residual_a), abs(residual_b))
                    cal_rows.append([corner, f"{offset:+d}", code_a, code_b, f"{residual_a * 1e3:+.3f}",
                                     f"{residual_b * 1e3:+.3f}", "miss" if worst > RESIDUAL_LIMIT else "met"])
    except bench.BenchError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    # NOTES
    lines = [
        f".. Written by scripts/model_records.py from the model bench's runs at every corner, as `make model-records`",
        f".. runs them ({args.stamp}); do not edit.",
        "",
        "Agreement with the whole circuit",
        "--------------------------------",
        "",
        "The model bench's own figures at each corner (extracted core, whole circuit against the model,",
        "200 mV peak at 10 MHz after calibration). A miss is marked where the error passes 0.02.",
        "",
        *grid(["Corner", "rho_model", "rho_circuit", "rho_error"], agreement_rows),
        "Parameters",
        "----------",
        "",
        "The parameters that the model bench took from the block decks at each corner, as committed in",
        "model/params_<corner>.svh.",
        "",
        *grid(["Corner", "gmF (uS)", "Req (kOhm)", "G1", "gmS (uS)", "RL (kOhm)", "G2", "vsat_f (V)", "vsat_s (V)",
               "tau_m (ns)", "CAVG (pF)"], gain_rows),
        *grid(["Corner", "i_rest (nA)", "q_dead (fC)", "offset_a (mV)", "offset_b (mV)", "offset_xp (mV)", "LSB (mV)",
               "comp_offset (mV)"], offset_rows),
        "Ratio against amplitude",
        "-----------------------",
        "",
        "DC transfer ratio of the model after its own calibration. A miss is marked against the",
        "specification's limits where they apply (0.93 to 1.05 at 200 mV and 10 MHz, 0.90 at 20 mV",
        "and 2 MHz).",
        "",
        *grid(["Corner", "MHz"] + [f"{amplitude} mV" for amplitude in AMPLITUDES_MV], amplitude_rows),
        "Ratio against frequency",
        "-----------------------",
        "",
        "DC transfer ratio of the model at 200 mV peak.",
        "",
        *grid(["Corner"] + [f"{freq / 1e6:g} MHz" for freq in FREQS], freq_rows),
        "Calibration over a spread of offsets",
        "------------------------------------",
        "",
        "The model's offset is set to +x in state A and -x in state B (inputs that null XP at mid",
        "code), and its own calibration runs. The residual is the input that still nulls XP after it,",
        "and a miss is marked where it passes the specification's 1.5 mV.",
        "",
        *grid(["Corner", "x (mV)", "Code A", "Code B", "Residual A (mV)", "Residual B (mV)", "Result"], cal_rows),
    ]
    if notes:
        lines += ["Runs that gave no ratio:", "", *notes, ""]
    lines += [".. image:: model_records.png", ""]
    (doc / "model_records.rst").write_text("\n".join(lines))

    # PLOT
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        values = curves[(corner, "amplitude", 10e6)]
        left.semilogx(AMPLITUDES_MV, [float("nan") if value is None else value for value in values], "o-",
                      label=corner, markersize=3)
        values = curves[(corner, "frequency")]
        right.semilogx([freq / 1e6 for freq in FREQS], [float("nan") if value is None else value for value in values],
                       "o-", label=corner, markersize=3)
    left.set_xlabel("Amplitude (mV), 10 MHz")
    right.set_xlabel("Frequency (MHz), 200 mV")
    for axes in (left, right):
        axes.set_ylabel("rho, model")
        axes.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "model_records.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
