#!/usr/bin/env python3
"""Pin current table from pins bench runs"""

import argparse
import math
import re
import sys
from pathlib import Path

from run_label import NetlistError, run_netlist

PINS = ["vdd", "vss", "vin", "vcm", "vcmo", "ibias", "pd",
        "trim0", "trim1", "trim2", "trim3", "trim4", "fw", "hwp", "hwn"]
STATES = [
    ("zero", "Zero input (uA)"),
    ("signal", "100 mV, 1 MHz, average (uA)"),
    ("signal_peak", "100 mV, 1 MHz, peak (uA)"),
    ("powerdown", "Power-down (uA)"),
]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    if not path.is_file():
        sys.exit(f"error: {path} does not exist; run make pins first")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                sys.exit(f"error: {path}: {line.strip()!r} is not finite")
            figures[match.group(1)] = value
    return figures


def cell(value):
    """Four significant figures, with gate and leakage currents shown as a bound."""
    if abs(value) < 0.001:
        return "< 0.001"
    return f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description="Write the pin current table of one or more pins runs")
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("CORNER", "POST_LOG", "CELLS"),
                        help="corner, post.log and cells.spice of one pins run; repeat for more corners")
    parser.add_argument("output", type=Path, help="Markdown file to write")
    options = parser.parse_args()

    lines = []
    runs = []
    netlists = set()
    for corner, log, cells in options.run:
        # Read one corner's figures and its netlist
        log = Path(log)
        print(f"pins table: reading {log}", flush=True)
        figures = read_figures(log)
        try:
            netlist = run_netlist(cells)
        except NetlistError as error:
            sys.exit(f"error: {error}")
        netlists.add(netlist)
        runs.append((corner, figures))
        missing = [f"{pin}_{state}_ua" for pin in PINS for state, _ in STATES if f"{pin}_{state}_ua" not in figures]
        if missing:
            sys.exit(f"error: {log} has no {', '.join(missing[:4])}")

        # Write one table a corner
        lines += [
            f"Pin currents at {corner}, positive into the pin (pins bench, {corner}, {netlist}).",
            "",
            "| Pin | " + " | ".join(title for _, title in STATES) + " |",
            "|---|" + "---|" * len(STATES),
        ]
        for pin in PINS:
            lines.append(f"| {pin} | " + " | ".join(cell(figures[f"{pin}_{state}_ua"]) for state, _ in STATES) + " |")
        lines.append("")
        print(f"pins table: {corner} vdd {figures['vdd_zero_ua']:.4g} uA at zero input, "
              f"{figures['vdd_powerdown_ua']:.4g} uA in power-down", flush=True)

    # Compare the corners on the pins that carry current
    if len(runs) > 1:
        if len(netlists) != 1:
            sys.exit(f"error: the pins runs differ in netlist: {'; '.join(sorted(netlists))}")
        corners = [corner for corner, _ in runs]
        lines += [
            f"Pin currents in uA at {', '.join(corners)}, on the pins that carry 0.001 uA or more "
            f"(pins bench, {next(iter(netlists))}).",
            "",
            "| Pin | State | " + " | ".join(corners) + " |",
            "|---|---|" + "---|" * len(corners),
        ]
        for pin in PINS:
            for state, title in STATES:
                values = [figures[f"{pin}_{state}_ua"] for _, figures in runs]
                if max(abs(value) for value in values) >= 0.001:
                    lines.append(f"| {pin} | {title.replace(' (uA)', '')} | " + " | ".join(cell(value) for value in values) + " |")
        lines.append("")

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text("\n".join(lines))
    print(f"pins table: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
