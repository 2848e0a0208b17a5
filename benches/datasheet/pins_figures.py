#!/usr/bin/env python3
"""Pin currents of the pins bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sansdiode.measure import cycle_average, window_average, worst  # noqa: E402
from sansdiode.rawfile import read_signals  # noqa: E402

PINS = ["vdd", "vss", "vin", "vcm", "vcmo", "ibias", "pd",
        "trim0", "trim1", "trim2", "trim3", "trim4", "fw", "hwp", "hwn"]
FREQUENCY = 1e6
CYCLES = 4
SETTLED_WINDOW = 2e-6


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def currents(folder, raw_name):
    names = ["time"] + [f"i(vpin_{pin})" for pin in PINS]
    print(f"pins: reading {folder / raw_name}", flush=True)
    signals = read_signals(folder / raw_name, names)
    return signals["time"], {pin: signals[f"i(vpin_{pin})"] for pin in PINS}


def last_cycles(time, value):
    """Values inside the last whole cycles of the run."""
    start = time[-1] - CYCLES / FREQUENCY
    return value[time >= start]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Average the settled states over the last 2 us
    for state in ("zero", "powerdown"):
        time, pins = currents(folder, f"pins_{state}.raw")
        total = 0.0
        for pin in PINS:
            average = window_average(time, pins[pin], time[-1] - SETTLED_WINDOW, time[-1])
            total += average
            report(f"{pin}_{state}_ua", 1e6 * average)
        report(f"sum_{state}_ua", 1e6 * total)

    # Average the signal state and take its peak over whole cycles
    time, pins = currents(folder, "pins_signal.raw")
    total = 0.0
    for pin in PINS:
        average = cycle_average(time, pins[pin], FREQUENCY, CYCLES)
        total += average
        report(f"{pin}_signal_ua", 1e6 * average)
        report(f"{pin}_signal_peak_ua", 1e6 * worst(last_cycles(time, pins[pin])))
    report("sum_signal_ua", 1e6 * total)

    # Check that the input amplitude took
    signals = read_signals(folder / "pins_signal.raw", ["time", "v(vin)"])
    swing = last_cycles(signals["time"], signals["v(vin)"])
    report("vin_signal_peak_mv", 1e3 * 0.5 * (np.max(swing) - np.min(swing)))


if __name__ == "__main__":
    main()
