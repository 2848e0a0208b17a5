#!/usr/bin/env python3
"""Model figures at each corner"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sansdiode.lobes import LobesError, read_figures as read_log  # noqa: E402

ROWS = [
    ("alpha_p", "Z copy ratio, X sourcing 100 uA", "", 6),
    ("alpha_n", "Z copy ratio, X sinking 100 uA", "", 6),
    ("beta", "Voltage gain y to x", "", 6),
    ("rx_dc_ohm", "Rx at 10 Hz", "ohm", 3),
    ("rx_1mhz_ohm", "Rx at 1 MHz, magnitude", "ohm", 3),
    ("gain_cm1", "CM1, s to fw (both lobes)", "", 5),
    ("gain_cm2", "CM2, n3 to s (positive lobe only)", "", 5),
    ("gain_cm3", "CM3, to hwn", "", 5),
    ("gain_cm4", "CM4, to hwp", "", 5),
    ("pole_cm1_mhz", "CM1 pole at its standing current", "MHz", 3),
    ("pole_cm2_mhz", "CM2 pole at its standing current", "MHz", 3),
    ("pole_cm3_mhz", "CM3 pole at its standing current", "MHz", 3),
    ("pole_cm4_mhz", "CM4 pole at its standing current", "MHz", 3),
    ("iq_md1_ua", "MD1 idle current", "uA", 3),
    ("iq_md3_ua", "MD3 idle current", "uA", 3),
    ("d_swing_v", "Swing of D between the +/-100 uA peaks", "V", 3),
    ("c_d_effective_ff", "Capacitance at D that the lost charge stands for", "fF", 3),
    ("input_offset_ua", "Net current into D at zero input, code 00000", "uA", 3),
    ("trim_lsb_ua", "Trim step", "uA", 3),
    ("trim_residual_ua", "Current left at D at the typical code", "uA", 3),
    ("model_lobe_asymmetry_pct", "Lobe asymmetry at +/-100 mV DC", "%", 3),
    ("model_fw_offset_mv", "Full-wave offset at zero input", "mV", 3),
    ("model_fw_incremental_mv", "Incremental full-wave output, 10 mV, 1 MHz", "mV", 4),
    ("model_fw_average_mv", "Full-wave average, 100 mV, 1 MHz", "mV", 5),
    ("transistor_fw_average_mv", "Same, transistors (macro's fw_dc deck)", "mV", 5),
    ("fw_dc_match_pct", "Model against transistors", "%", 3),
    ("noise_positive_uvrms", "Noise, X sourcing 50 uA, 10 Hz to 1 kHz (estimate)", "uVrms", 3),
    ("noise_negative_uvrms", "Noise, X sinking 50 uA, 10 Hz to 1 kHz (estimate)", "uVrms", 3),
    ("noise_uvrms", "Noise, mean of both polarities (estimate)", "uVrms", 3),
]
ROW_FIGURES = {"model_agreement": ("fw_dc_match_pct", "%"), "output_noise": ("noise_uvrms", "uVrms")}


def read_figures(path):
    """The figures that one corner's model bench printed."""
    try:
        figures = read_log(path)
    except LobesError as error:
        raise SystemExit(f"error: {error}") from error
    missing = [name for name, _, _, _ in ROWS if name not in figures]
    if missing:
        raise SystemExit(f"error: {path} has no {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Print the model's figures at each corner as a markdown table")
    parser.add_argument("runs", type=Path, help="folder with one signoff sim --out folder a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--csv", type=Path, help="also write the two rows' figures as a values.csv")
    arguments = parser.parse_args()

    figures = {}
    for corner in arguments.corners:
        path = arguments.runs / corner / "spec" / "model" / corner / "command.log"
        print(f"model table: reading {path}", file=sys.stderr, flush=True)
        figures[corner] = read_figures(path)

    print("| Figure | Unit | " + " | ".join(arguments.corners) + " |")
    print("|---|---|" + "---|" * len(arguments.corners))
    for name, title, unit, digits in ROWS:
        values = " | ".join(f"{figures[corner][name]:.{digits}g}" for corner in arguments.corners)
        print(f"| {title} | {unit} | {values} |")

    if arguments.csv:
        with arguments.csv.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["row", "where", "value", "unit", "netlist"])
            for row, (name, unit) in ROW_FIGURES.items():
                for corner in arguments.corners:
                    if row == "model_agreement" and corner != "tt":
                        continue
                    writer.writerow([row, corner, figures[corner][name], unit, "model"])
        print(f"model table: wrote {arguments.csv}", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
