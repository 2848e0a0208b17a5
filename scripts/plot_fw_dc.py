#!/usr/bin/env python3
"""Plot the fw_dc bench's waveforms"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from run_label import NetlistError, run_netlist  # noqa: E402
from sansdiode.rawfile import read_signals  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the rectifier outputs of one fw_dc run")
    parser.add_argument("raw", type=Path, help="fw_dc.raw of the run, in its CORNER folder beside cells.spice")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args()

    # Read the run and name its netlist
    print(f"plot: reading {options.raw}", flush=True)
    try:
        netlist = run_netlist(options.raw.parent / "cells.spice")
    except NetlistError as error:
        sys.exit(f"error: {error}")
    title = f"fw_dc bench, {options.raw.parent.name}, {netlist}"
    print(f"plot: {title}", flush=True)
    names = ["time", "v(fw)", "v(hwp)", "v(hwn)", "v(vcmo)", "v(vin)", "v(vcm)"]
    signals = read_signals(options.raw, names)
    time_us = signals["time"] * 1e6
    reference = signals["v(vcmo)"]

    # Draw input and outputs against their references
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(time_us, 1e3 * (signals["v(vin)"] - signals["v(vcm)"]), color="0.6", label="vin - vcm")
    axis.plot(time_us, 1e3 * (signals["v(fw)"] - reference), label="fw - vcmo")
    axis.plot(time_us, 1e3 * (signals["v(hwp)"] - reference), label="hwp - vcmo")
    axis.plot(time_us, 1e3 * (signals["v(hwn)"] - reference), label="hwn - vcmo")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(title, fontsize=9)
    axis.set_xlim(time_us[-1] - 3, time_us[-1])
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()

    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output)
    print(f"plot: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
