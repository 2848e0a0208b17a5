#!/usr/bin/env python3
"""Plot the DC transfer of the three outputs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from run_label import NetlistError, run_netlist  # noqa: E402
from sansdiode.rawfile import read_raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot hwp, hwn and fw against vcmo over the input's DC sweep")
    parser.add_argument("raw", type=Path, help="dc_transfer.raw of the run, in its CORNER folder beside cells.spice")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--corner", help="corner of the run, which must be the name of its folder")
    options = parser.parse_args()
    if options.corner and options.corner != options.raw.parent.name:
        sys.exit(f"error: {options.raw} lies in the folder of corner {options.raw.parent.name}, not {options.corner}")

    # Read the sweep and name its netlist
    print(f"plot: reading {options.raw}", flush=True)
    try:
        netlist = run_netlist(options.raw.parent / "cells.spice")
    except NetlistError as error:
        sys.exit(f"error: {error}")
    plot = read_raw(options.raw)[-1]
    missing = [name for name in ("v(fw)", "v(hwp)", "v(hwn)", "v(vcmo)", "v(vin)") if name not in plot]
    if missing:
        sys.exit(f"error: {options.raw} has no {', '.join(missing)}")
    # The sweep is the first vector, the input source as an offset on vcm
    input_mv = 1e3 * next(iter(plot.values()))
    reference = plot["v(vcmo)"]
    outputs = {name: 1e3 * (plot[f"v({name})"] - reference) for name in ("fw", "hwp", "hwn")}
    ideal = {
        "fw": np.abs(input_mv),
        "hwp": np.maximum(input_mv, 0.0),
        "hwn": np.minimum(input_mv, 0.0),
    }
    print(f"plot: {input_mv.size} points from {input_mv[0]:.0f} to {input_mv[-1]:.0f} mV", flush=True)

    # Draw the transfer and its deviation from ideal rectification
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 5.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for name, values in outputs.items():
        upper.plot(input_mv, values, label=f"{name} - vcmo")
        lower.plot(input_mv, values - ideal[name], label=name)
    upper.set_ylabel("output (mV)")
    upper.legend(loc="upper center", fontsize=8)
    upper.grid(True, alpha=0.3)
    upper.set_title(f"dc_transfer bench, {options.raw.parent.name}, {netlist}", fontsize=9)
    lower.set_xlabel("input, vin - vcm (mV)")
    lower.set_ylabel("against ideal (mV)")
    lower.legend(loc="lower left", fontsize=8)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()

    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output)
    print(f"plot: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
