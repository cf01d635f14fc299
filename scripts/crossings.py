#!/usr/bin/env python3
"""Run block benches at the crossing corners that the specification's ranges allow.

The sign-off corners are tt, ss_hot, ss_cold and ff_cold. This record adds the crossings of
process, temperature, supply and passives. signoff writes each bench's deck at tt, the deck's
corner lines are swapped for each crossing and ngspice runs it. Every figure the bench prints is
collected; a run that prints no figure is reported as failed.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# name: (MOS, temperature, VDD, passives)
CROSSINGS = {
    "ss_cold_bcs": ("ss", -40, 3.0, "bcs"),
    "ff_hot_3v0": ("ff", 105, 3.0, "bcs"),
    "ff_hot_3v0_wcs": ("ff", 105, 3.0, "wcs"),
    "ss_hot_bcs": ("ss", 105, 3.0, "bcs"),
    "ff_cold_wcs": ("ff", -40, 3.6, "wcs"),
}
VDDD = {3.0: 1.08, 3.6: 1.32}

BENCHES = ["bias_loop", "trimdac", "comp_blk", "shift_blk", "insw_blk", "load_blk", "core_blk"]


def header(mos, temp, vdd, passives):
    lines = [f"* run at {mos}, {vdd} V, {temp} C, res {passives}, cap {passives}, hbt {passives}"]
    lines.append(f".lib {MODELS}/cornerMOSlv.lib mos_{mos}")
    lines.append(f".lib {MODELS}/cornerMOShv.lib mos_{mos}")
    lines.append(f".lib {MODELS}/cornerRES.lib res_{passives}")
    lines.append(f".lib {MODELS}/cornerCAP.lib cap_{passives}")
    lines.append(f".lib {MODELS}/cornerHBT.lib hbt_{passives}")
    lines.append(f".lib {MODELS}/cornerDIO.lib dio_{mos}")
    return lines


def retarget(deck, mos, temp, vdd, passives):
    out = []
    for line in deck.splitlines():
        if line.startswith("* run at "):
            out.extend(header(mos, temp, vdd, passives))
        elif line.startswith(".lib ") and "/corner" in line:
            continue
        elif line.startswith(".temp "):
            out.append(f".temp {temp}")
        elif line.startswith(".param vdd="):
            out.append(f".param vdd={vdd}")
        elif line.startswith(".param vddd="):
            out.append(f".param vddd={VDDD[vdd]}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def tt_deck(bench, work):
    out = work / "tt" / bench
    # signoff sim exits non-zero when a row misses at tt, so only a missing deck stops here
    subprocess.run(["signoff", "sim", "signoff/blurt.toml", bench, "--corner", "tt", "--out", str(out)],
                   cwd=ROOT, capture_output=True, text=True)
    deck = out / "spec" / bench / "tt"
    if not (deck / "run.sp").is_file():
        sys.exit(f"signoff sim wrote no deck for {bench}")
    return deck, out / "spice" / ".spiceinit"


def run(bench, name, source, init, work):
    mos, temp, vdd, passives = CROSSINGS[name]
    folder = work / name / bench
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    shutil.copy(init, folder / ".spiceinit")
    deck = (folder / "run.sp").read_text().replace(str(source), str(folder))
    (folder / "run.sp").write_text(retarget(deck, mos, temp, vdd, passives))
    log = folder / "run.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return bench, name, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", nargs="*", default=BENCHES)
    parser.add_argument("--crossing", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/crossings")
    args = parser.parse_args()
    work = (ROOT / args.work).resolve()

    with ThreadPoolExecutor(args.jobs) as pool:
        sources = dict(zip(args.bench, pool.map(lambda bench: tt_deck(bench, work), args.bench)))
    tasks = [(bench, name, *sources[bench], work) for bench in args.bench for name in args.crossing]
    failed = 0
    with ThreadPoolExecutor(args.jobs) as pool:
        for bench, name, figures in pool.map(lambda task: run(*task), tasks):
            if not figures:
                failed += 1
                print(f"{bench} {name}: no figure printed (run failed)")
                continue
            print(f"{bench} {name}: " + ", ".join(f"{key}={value:.5g}" for key, value in figures.items()))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
