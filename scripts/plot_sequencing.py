#!/usr/bin/env python3
"""Plot the pin currents of the power sequencing bench"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from run_label import NetlistError, run_netlist  # noqa: E402
from sansdiode.rawfile import read_signals  # noqa: E402

RAMP_START = 2e-6


def main():
    parser = argparse.ArgumentParser(description="Plot the pin currents against vdd as it ramps up")
    parser.add_argument("raw", type=Path, help="sequencing.raw of the run, in its CORNER folder beside cells.spice")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args()

    # Read the ramp and name its netlist
    print(f"plot: reading {options.raw}", flush=True)
    try:
        netlist = run_netlist(options.raw.parent / "cells.spice")
    except NetlistError as error:
        sys.exit(f"error: {error}")
    names = ["time", "v(vdd)", "i(vpin_vdd)", "i(vpin_vcm)", "i(vpin_vcmo)"]
    signals = read_signals(options.raw, names)
    ramp = signals["time"] >= RAMP_START
    vdd = signals["v(vdd)"][ramp]
    top = vdd.max()
    rising = vdd < top - 1e-3

    # Draw each pin's current against the supply
    figure, axis = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    for pin in ("vdd", "vcm", "vcmo"):
        axis.plot(vdd[rising], 1e3 * signals[f"i(vpin_{pin})"][ramp][rising], label=f"into {pin}")
    axis.axhline(0.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("vdd (V), ramped from 0 V in 40 us with vcm, vcmo and vin at 0.9 V")
    axis.set_ylabel("pin current (mA)")
    axis.set_title(f"sequencing bench, {options.raw.parent.name}, {netlist}", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()

    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output)
    print(f"plot: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
