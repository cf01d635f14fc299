"""Plot the calibration search that model/search_bench.sv logs (make search-plot)."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("png")
    args = parser.parse_args()

    data = np.genfromtxt(args.trace, names=True)
    if data.size < 100:
        raise SystemExit(f"{args.trace}: only {data.size} samples")
    time_us = data["time_ns"] / 1000.0

    figure, (codes, output) = plt.subplots(2, 1, figsize=(7.0, 4.2), sharex=True)
    codes.step(time_us, data["trim_a"], where="post", label="trim A (state A)")
    codes.step(time_us, data["trim_b"], where="post", label="trim B (state B)")
    codes.set_ylabel("trial code")
    codes.set_ylim(-2, 65)
    codes.legend(loc="upper right", fontsize=8)
    codes.grid(alpha=0.3)

    output.plot(time_us, data["vout_mv"], lw=0.8, color="0.2")
    strobes = time_us[np.flatnonzero(np.diff(data["strobe"]) > 0) + 1]
    for when in strobes:
        output.axvline(when, color="tab:red", lw=0.5, alpha=0.5)
    output.set_ylabel("XP - VREF (mV)")
    output.set_xlabel("time (us), strobes in red")
    output.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
