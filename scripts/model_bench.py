#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import rho_dc  # noqa: E402

BLOCK_DECK = ROOT / "benches" / "model_blk.sp"
COMP_DECK = ROOT / "benches" / "model_comp.sp"
CIRCUIT_DECK = ROOT / "benches" / "rect_200m.sp"
MODEL_FILES = [ROOT / "model" / "blurt_model.sv", ROOT / "rtl" / "blurt_cal.sv", ROOT / "model" / "rho_bench.sv"]

FIT_AMPLITUDE = 0.2      # V, the sine over which the DC curves are fitted
CROSS_AMPLITUDE = 0.02   # V, the block transient of the crossing
CROSS_FREQ = 10e6
CROSS_FROM = 1.0e-6      # s, start of the averaged part of that transient
CROSS_CYCLES = 5
SIGNAL_FREQ = 10e6
SIGNAL_CYCLES = 10

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                        r"^Too (few|many) parameters for subcircuit|no such vector", re.M)
VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)

# Order in which the parameters are written for the model
PARAMETERS = ("gmF", "Req", "gmS", "RL", "CAVG", "tau_m", "vsat_f", "vsat_s", "i_rest", "q_dead",
              "offset_a", "offset_b", "offset_xp", "lsb_a", "lsb_b", "comp_offset")


class BenchError(Exception):
    pass


# DECKS
def inline(path, parents=()):
    """Lines of a deck with $ROOT filled in and the project's includes read in."""
    if path in parents:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            child = Path(match[1])
            lines += inline(child if child.is_absolute() else path.parent / child, (*parents, path))
        else:
            lines.append(line)
    return lines


def compose(deck, folder, header, netlist):
    """Write a runnable copy of a deck into folder, with the corner's header and netlist."""
    lines = inline(deck)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # ngspice lowers the case of a path in sim_args, so the vvp image is linked into the run folder.
    def link(match):
        target = Path(match[2])
        place = folder / target.name
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f"{match[1]}./{target.name}"

    body = [re.sub(r'(?i)(sim_args\s*=\s*\[\s*")([^"]+)', link, line) for line in body]
    path = folder / deck.name
    path.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""]))
    return path


def start(deck, folder):
    """Start ngspice on a deck in its folder; finish() waits for it."""
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return deck, process, handle


def finish(run):
    """Wait for a run and return its log; any error of the run raises."""
    deck, process, handle = run
    code = process.wait()
    handle.close()
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if code != 0 or found:
        reason = found[0].strip() if found else f"exit code {code}"
        raise BenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return text


def stop(run):
    deck, process, handle = run
    if process.poll() is None:
        process.kill()
        process.wait()
    handle.close()


def ngspice(deck, folder):
    """Run a deck in its folder and return its log; any error of the run raises."""
    return finish(start(deck, folder))


def echoed(text, names, source):
    """The values that a deck printed as 'name = number'; a missing or non-finite one raises."""
    found = {name: value for name, value in VALUE_LINE.findall(text)}
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise BenchError(f"{source} printed no number for {name}")
        if not math.isfinite(values[name]):
            raise BenchError(f"{source} printed {name} = {found[name]}")
    return values


def table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{path}: row {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: row {number} holds a field that is not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return [data[:, header.index(name)] for name in columns]


# STATIC CURVES OF THE MODEL
# These must stay the equations of model/blurt_model.sv.
def steer(current, i_rest):
    return 0.5 * (current + np.sqrt(current * current + 4.0 * i_rest * i_rest))


def m_drop(vin, gmF, vsat_f, Req, i_rest, i_held):
    signal = gmF * vsat_f * np.tanh(vin / vsat_f)
    return Req * (steer(signal + i_held, i_rest) + steer(-signal + i_held, i_rest))


def xp_rise(v_m, gmS, vsat_s, RL, offset_xp):
    return RL * gmS * vsat_s * np.tanh(v_m / vsat_s) + offset_xp


def sine_points(amplitude, count=720):
    return amplitude * np.sin(2.0 * math.pi * (np.arange(count) + 0.5) / count)


def fit(residual, start, scale, rounds=60):
    """Least squares of residual(params) by Gauss-Newton with finite differences."""
    params = np.array(start, dtype=float)
    cost = float(np.sum(residual(params) ** 2))
    for _ in range(rounds):
        base = residual(params)
        jacobian = np.empty((len(base), len(params)))
        for index, size in enumerate(scale):
            moved = params.copy()
            moved[index] += size * 1e-4
            jacobian[:, index] = (residual(moved) - base) / (size * 1e-4)
        step = np.linalg.lstsq(jacobian, -base, rcond=None)[0]
        shrink = 1.0
        while shrink > 1e-4:
            trial = params + shrink * step
            trial_cost = float(np.sum(residual(trial) ** 2))
            if np.all(np.isfinite(trial)) and trial_cost <= cost:
                break
            shrink /= 2.0
        else:
            break
        done = np.all(np.abs(shrink * step) < np.abs(params) * 1e-9)
        params, cost = trial, trial_cost
        if done:
            break
    return params


# PARAMETERS FROM THE BLOCK DECKS
def fit_gms(drop, rise, RL):
    """gmS, vsat_s and offset_xp from XP - VREF against MREF - M, both taken along a sine."""
    slope = float(np.polyfit(drop, rise, 1)[0])
    start = (slope / RL, 1.0, float(np.median(rise - slope * drop)))
    return fit(lambda p: xp_rise(drop, p[0], p[1], RL, p[2]) - rise, start, (1e-4, 1.0, 1e-3))


def fit_gmf(vin, drop, Req, i_rest, i_held):
    """gmF and vsat_f from MREF - M against the input, taken along a sine."""
    slope = float(np.sum(np.abs(vin) * drop) / np.sum(vin * vin))
    return fit(lambda p: m_drop(vin, p[0], p[1], Req, i_rest, i_held) - drop, (slope / Req, 0.5), (1e-4, 1.0))


def crossing_charge(static, dynamic, Req, freq):
    """Charge lost at each crossing into conduction, from the mean drop of M without and with motion."""
    return max(0.0, (static - dynamic) / Req / (2.0 * freq))


def trim_offsets(iza, izb, idac_0, idac_63, gmF):
    """Inputs that null XP in state A and in state B at mid code, and the input-referred LSB.

    iza and izb are the currents into TRIMZ and TRIMZC that null XP; idac_0 and idac_63 are
    the DAC's currents into its output at both end codes."""
    i_lsb = (idac_63 - idac_0) / 63.0
    if not i_lsb > 0:
        raise BenchError(f"the trim DAC's current does not rise with the code ({i_lsb:g} A a step)")
    i_mid = 0.5 * (idac_63 + idac_0)
    return (i_mid - iza) / gmF, (izb - i_mid) / gmF, i_lsb / gmF


def block_parameters(folder, block_log, comp_log):
    numbers = echoed(block_log, ("iza", "izb", "m_free", "m_off", "idac_0", "idac_63", "req_ohm", "tau_m_ns",
                                 "cavg_pf", "rl_ohm"), "the block deck")
    numbers |= echoed(comp_log, ("offset_mv",), "the comparator deck")
    Req, RL = numbers["req_ohm"], numbers["rl_ohm"]
    if not (Req > 0 and RL > 0):
        raise BenchError(f"Req = {Req:g} Ohm and RL = {RL:g} Ohm must be positive")
    i_rest = max(0.0, (numbers["m_off"] - numbers["m_free"]) / (2.0 * Req))

    # GAINS AND COMPRESSION
    # both DC curves taken along the 200 mV sine, with the trims where the calibration puts them
    vin, m, mref, xp, vref = table(folder / "model_dc.dat", ("v-sweep", "v(m)", "v(mref)", "v(xp)", "v(vref)"))
    if np.any(np.diff(vin) <= 0) or vin[0] > -FIT_AMPLITUDE or vin[-1] < FIT_AMPLITUDE:
        raise BenchError("model_dc.dat does not sweep the input up over the fitted sine")
    points = sine_points(FIT_AMPLITUDE)
    drop, rise = np.interp(points, vin, mref - m), np.interp(points, vin, xp - vref)
    gmS, vsat_s, offset_xp = fit_gms(drop, rise, RL)
    i_held = -offset_xp / RL / (gmS * Req)
    gmF, vsat_f = fit_gmf(points, drop, Req, i_rest, i_held)

    # CROSSING
    # the block transient at 20 mV and 10 MHz against the DC curve along the same sine
    fine_in, fine_m, fine_mref = table(folder / "model_dc_fine.dat", ("v-sweep", "v(m)", "v(mref)"))
    time, tran_m, tran_mref = table(folder / "model_tran.dat", ("time", "v(m)", "v(mref)"))
    stop = CROSS_FROM + CROSS_CYCLES / CROSS_FREQ
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"model_tran.dat ends at {time[-1]:g} s, before {stop:g} s")
    static = float(np.mean(np.interp(sine_points(CROSS_AMPLITUDE), fine_in, fine_mref - fine_m)))
    dynamic = rho_dc.mean(time, tran_mref - tran_m, CROSS_FROM, stop)
    q_dead = crossing_charge(static, dynamic, Req, CROSS_FREQ)

    offset_a, offset_b, lsb = trim_offsets(numbers["iza"], numbers["izb"], numbers["idac_0"], numbers["idac_63"], gmF)
    params = {
        "gmF": gmF, "Req": Req, "gmS": gmS, "RL": RL, "CAVG": numbers["cavg_pf"] * 1e-12,
        "tau_m": numbers["tau_m_ns"] * 1e-9, "vsat_f": vsat_f, "vsat_s": vsat_s, "i_rest": i_rest,
        "q_dead": q_dead, "offset_a": offset_a, "offset_b": offset_b, "offset_xp": offset_xp,
        "lsb_a": lsb, "lsb_b": lsb, "comp_offset": numbers["offset_mv"] * 1e-3,
    }
    bad = [name for name, value in params.items() if not math.isfinite(value)]
    if bad or not (gmF > 0 and gmS > 0 and vsat_f > 0 and vsat_s > 0 and params["tau_m"] > 0 and params["CAVG"] > 0):
        raise BenchError(f"the block figures give no model ({', '.join(bad) or 'a gain, level or time is not positive'})")
    return params


def write_parameters(params, path, note):
    pairs = [f"    .{name}({params[name]:.6e})" for name in PARAMETERS]
    lines = [f"// {note}", "`define BLURT_MODEL_PARAMS #( \\"]
    lines += [pair + ", \\" for pair in pairs[:-1]] + [pairs[-1] + ")", ""]
    path.write_text("\n".join(lines))


# MODEL
def run_model(params_file, folder, name, plusargs):
    """Compile and run the model's bench; returns its printed values."""
    image = (folder / f"{name}.vvp").resolve()
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(params_file), *map(str, MODEL_FILES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error:" in done.stdout.lower():
        raise BenchError(f"the model's run {name} failed; see {folder / (name + '.log')}")
    return dict(VALUE_LINE.findall(done.stdout))


def model_rho(params_file, folder, amplitude, freq, cycles=SIGNAL_CYCLES, name="model"):
    out = folder / f"{name}.dat"
    run_model(params_file, folder, name, [f"+amp={amplitude}", f"+freq={freq}", f"+cycles={2 * cycles}",
                                          f"+out={out.name}"])
    try:
        ratio, _, _ = rho_dc.rho_dc(rho_dc.read_wrdata(str(out)), freq, cycles, 0.01)
    except rho_dc.DataError as error:
        raise BenchError(f"{out}: {error}")
    return ratio


# WHOLE CIRCUIT
def circuit_rho(folder, run):
    text = finish(run)
    if "bias did not start" in text:
        raise BenchError("the whole circuit's bias did not start")
    if not re.search(r"^cal_us = [0-9.]", text, re.M):
        raise BenchError("the whole circuit's calibration never asserted done")
    try:
        ratio, _, _ = rho_dc.rho_dc(rho_dc.read_wrdata(str(folder / "rho.dat")), SIGNAL_FREQ, SIGNAL_CYCLES, 0.01)
    except rho_dc.DataError as error:
        raise BenchError(f"rho.dat: {error}")
    return ratio


def agreement(rho_model, rho_circuit):
    return abs(rho_model - rho_circuit)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the rectifier against the whole circuit at one corner")
    parser.parse_args(argv)

    circuit = None
    try:
        folder, header, netlist, corner = environment()

        # The whole circuit takes longest and needs nothing from the model, so it runs alongside
        # the block decks.
        circuit = start(compose(CIRCUIT_DECK, folder, header, netlist), folder)

        # BLOCK DECKS
        block_log = ngspice(compose(BLOCK_DECK, folder, header, netlist), folder)
        comp_log = ngspice(compose(COMP_DECK, folder, header, netlist), folder)
        params = block_parameters(folder, block_log, comp_log)
        params_file = folder / "model_params.svh"
        write_parameters(params, params_file, f"Written by scripts/model_bench.py from the block decks at {corner}.")

        # MODEL AND CIRCUIT
        rho_model = model_rho(params_file, folder, 0.2, SIGNAL_FREQ)
        rho_circuit = circuit_rho(folder, circuit)
    except BenchError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    finally:
        if circuit:
            stop(circuit)

    print(f"rho_model = {rho_model:.6f}")
    print(f"rho_circuit = {rho_circuit:.6f}")
    print(f"rho_error = {agreement(rho_model, rho_circuit):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
