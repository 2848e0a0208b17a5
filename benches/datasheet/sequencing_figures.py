#!/usr/bin/env python3
"""Pin currents of the power sequencing bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sansdiode.measure import window_average  # noqa: E402
from sansdiode.rawfile import read_signals  # noqa: E402

RAMP_START = 2e-6
SETTLED_WINDOW = 2e-6
REVERSE_FLOOR = 1e-6


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    path = Path(folder) / "sequencing.raw"
    print(f"sequencing: reading {path}", flush=True)
    signals = read_signals(path, ["time", "v(vdd)", "i(vpin_vdd)", "i(vpin_vcm)", "i(vpin_vcmo)", "i(vpin_vin)",
                                  "v(fw)", "v(vcmo)"])
    time = signals["time"]
    vdd = signals["v(vdd)"]
    supply = signals["i(vpin_vdd)"]

    # Currents with vdd held at 0 V, just before the ramp
    def before(vector):
        return window_average(time, vector, RAMP_START - 1e-6, RAMP_START)

    report("vdd_unpowered_ua", 1e6 * before(supply))
    report("vcm_unpowered_ua", 1e6 * before(signals["i(vpin_vcm)"]))
    report("vcmo_unpowered_ua", 1e6 * before(signals["i(vpin_vcmo)"]))
    report("vin_unpowered_ua", 1e6 * before(signals["i(vpin_vin)"]))

    # Largest current out of the vdd pin, and the supply at which it first falls under 1 uA
    ramp = time >= RAMP_START
    reverse = -supply[ramp]
    level = vdd[ramp]
    report("reverse_peak_ma", 1e3 * float(np.max(reverse)))
    ended = np.nonzero(reverse < REVERSE_FLOOR)[0]
    if ended.size == 0:
        sys.exit("error: current flows out of the vdd pin until the end of the run")
    end = ended[0]
    if end == 0:
        print("sequencing: no current flows out of the vdd pin at the start of the ramp", flush=True)
    else:
        report("reverse_end_vdd_v", float(np.interp(REVERSE_FLOOR, [reverse[end], reverse[end - 1]],
                                                     [level[end], level[end - 1]])))

    # Any current out of the vdd pin later in the ramp, while the bias starts
    report("reverse_later_ua", 1e6 * max(0.0, float(np.max(reverse[end:]))))

    # Settled state after the ramp, so that the macro is seen to start
    def settled(vector):
        return window_average(time, vector, time[-1] - SETTLED_WINDOW, time[-1])

    report("vdd_final_v", settled(vdd))
    report("idd_final_ma", 1e3 * settled(supply))
    report("fw_final_mv", 1e3 * settled(signals["v(fw)"] - signals["v(vcmo)"]))


if __name__ == "__main__":
    main()
