#!/usr/bin/env python3
"""Supply current of the supply_dc bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sansdiode.measure import window_average  # noqa: E402
from sansdiode.rawfile import read_signals  # noqa: E402

CASES = [("zero", 0.0), ("plus100", 0.1), ("plus300", 0.3), ("minus100", -0.1), ("minus300", -0.3)]
SETTLED_WINDOW = 2e-6
INPUT_TOLERANCE = 2e-3


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    folder = Path(folder)

    for case, offset in CASES:
        # Average the settled pin currents, positive into the pin
        names = ["time", "i(vpin_vdd)", "i(vpin_vss)", "i(vpin_vcm)", "i(vpin_vcmo)", "v(vin)", "v(vcm)",
                 "v(fw)", "v(vcmo)"]
        path = folder / f"supply_dc_{case}.raw"
        print(f"supply_dc: reading {path}", flush=True)
        signals = read_signals(path, names)
        time = signals["time"]

        def settled(vector):
            return window_average(time, vector, time[-1] - SETTLED_WINDOW, time[-1])

        # Check that the input offset took before reading anything else
        applied = settled(signals["v(vin)"] - signals["v(vcm)"])
        if abs(applied - offset) > INPUT_TOLERANCE:
            sys.exit(f"error: {path} holds vin - vcm = {1e3 * applied:.4g} mV, not {1e3 * offset:g} mV")

        supply = settled(signals["i(vpin_vdd)"])
        if not supply > 0:
            sys.exit(f"error: {path} gives a vdd pin current of {supply:.4g} A, not into the macro")
        report(f"idd_{case}_ma", 1e3 * supply)
        report(f"vss_{case}_ma", 1e3 * settled(signals["i(vpin_vss)"]))
        report(f"vcm_{case}_ua", 1e6 * settled(signals["i(vpin_vcm)"]))
        report(f"vcmo_{case}_ua", 1e6 * settled(signals["i(vpin_vcmo)"]))
        report(f"fw_{case}_mv", 1e3 * settled(signals["v(fw)"] - signals["v(vcmo)"]))


if __name__ == "__main__":
    main()
