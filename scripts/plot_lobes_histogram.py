#!/usr/bin/env python3
"""Histogram of the lobe asymmetry of a long mismatch run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from run_label import NetlistError, runs_netlist  # noqa: E402
from sansdiode.lobes import LobesError, read_figures, statistics  # noqa: E402

LIMIT_PCT = 2.0


def main():
    parser = argparse.ArgumentParser(description="Draw the lobe asymmetry histogram of a make lobes-long run")
    parser.add_argument("runs", type=Path, help="run folder holding CORNER_sample_N/command.log")
    parser.add_argument("corner")
    parser.add_argument("samples", type=int, help="number of samples, read from 1 to SAMPLES")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args()
    if options.samples < 2:
        sys.exit("error: at least two samples are needed")

    # Read each sample's asymmetry
    print(f"histogram: reading {options.samples} samples at {options.corner} from {options.runs}", flush=True)
    values = []
    for number in range(1, options.samples + 1):
        log = options.runs / f"{options.corner}_sample_{number}" / "command.log"
        try:
            figures = read_figures(log)
        except LobesError as error:
            sys.exit(f"error: {error}")
        if "asymmetry_pct" not in figures:
            sys.exit(f"error: {log} has no asymmetry_pct")
        values.append(figures["asymmetry_pct"])
    try:
        netlist = runs_netlist(options.runs / f"{options.corner}_sample_{number}" / "cells.spice"
                               for number in range(1, options.samples + 1))
    except NetlistError as error:
        sys.exit(f"error: {error}")
    mean, sigma = statistics(values)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    print(f"histogram: mean {mean:.3f} %, sigma {sigma:.3f} %, mean +/- 3 sigma {low:.3f} to {high:.3f} %",
          flush=True)

    # Draw the samples, their spread and the limits
    figure, axis = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    span = max(LIMIT_PCT, abs(low), abs(high), max(abs(value) for value in values)) * 1.1
    axis.hist(values, bins=30, range=(-span, span), color="tab:blue", alpha=0.8)
    axis.axvline(mean, color="black", label=f"mean {mean:.2f} %")
    axis.axvline(low, color="black", linestyle="--", label=f"mean +/- 3 sigma ({low:.2f} to {high:.2f} %)")
    axis.axvline(high, color="black", linestyle="--")
    axis.axvline(-LIMIT_PCT, color="tab:red", label="limit +/-2 %")
    axis.axvline(LIMIT_PCT, color="tab:red")
    axis.set_xlabel("lobe asymmetry (%)")
    axis.set_ylabel("samples")
    axis.set_title(f"lobes bench, {options.corner}, {options.samples} samples, code held from 27 C and 1.8 V,\n"
                   f"{netlist}", fontsize=9)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()

    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output)
    print(f"histogram: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
