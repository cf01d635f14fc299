#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
FIGURES = ("x0_mv", "x31_mv", "x32_mv", "x63_mv", "step_max_mv", "step_min_mv")


def deck_for(folder, header, netlist, trim_b):
    """The trim deck for one DAC, in a folder of its own, since both write the same file names."""
    place = folder / ("trim_b" if trim_b else "trim_a")
    place.mkdir(exist_ok=True)
    path = bench.compose(DECK, place, header, netlist)
    text, count = re.subn(r"(?m)^(\.param .*\btrim_b=)0\b", rf"\g<1>{trim_b}", path.read_text())
    if count != 1:
        raise bench.BenchError(f"{DECK} sets trim_b on no .param line or on more than one")
    path.write_text(text)
    return path


def dac_range(figures):
    """Range of one DAC from its mid-scale null: the nearer of its two ends."""
    zero = (figures["x31_mv"] + figures["x32_mv"]) / 2
    return min(abs(figures["x0_mv"] - zero), abs(figures["x63_mv"] - zero))


def combine(dac_a, dac_b):
    """The rows' figures over both DACs: the largest and smallest step and the smaller range."""
    return {
        "step_mv": max(dac_a["step_max_mv"], dac_b["step_max_mv"]),
        "step_min_mv": min(dac_a["step_min_mv"], dac_b["step_min_mv"]),
        "range_mv": min(dac_range(dac_a), dac_range(dac_b)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step and range of both trim DACs at one corner")
    parser.parse_args(argv)

    runs = []
    try:
        folder, header, netlist, corner = bench.environment()

        # The two DACs' sweeps share nothing, so they run side by side.
        decks = [deck_for(folder, header, netlist, trim_b) for trim_b in (0, 1)]
        runs = [bench.start(deck, deck.parent) for deck in decks]
        figures = []
        for deck, run in zip(decks, runs):
            text = bench.finish(run)
            stopped = re.search(r"^.*(did not start|did not run|no crossing).*$", text, re.M)
            if stopped:
                raise bench.BenchError(f"{deck.parent.name}: {stopped[0].strip()}")
            figures.append(bench.echoed(text, FIGURES, f"{deck.parent.name}/{deck.name}"))
    except bench.BenchError as error:
        print(f"trim_bench: error: {error}", file=sys.stderr)
        return 1
    finally:
        for run in runs:
            bench.stop(run)

    for name, figure in zip(("a", "b"), figures):
        print(f"code0_{name}_mv = {figure['x0_mv']:.6g}")
        print(f"code63_{name}_mv = {figure['x63_mv']:.6g}")
    for name, value in combine(*figures).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
