#!/usr/bin/env python3
"""Electrical characteristics table from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from run_label import NetlistError, runs_netlist

LIMITS = Path("signoff/rectifier.limits.toml")
PROJECT = Path("signoff/rectifier.toml")
TYPICAL = "tt"


def load_rows():
    """Every row of the locked limits and the project's configuration, in file order, with the locked corners."""
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(PROJECT.read_text())
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {}
    for spec in limits.get("spec", []) + project.get("spec", []):
        rows[spec["name"]] = spec
    return rows, corners


def read_values(path):
    """Figures by row and corner, and each row's netlist label; a mismatch row keeps both ends of its spread."""
    print(f"datasheet table: reading {path}", file=sys.stderr, flush=True)
    if not path.is_file():
        sys.exit(f"error: {path} does not exist; run the sign-off first")
    values = {}
    labels = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            labels.setdefault(record["row"], set()).add(record["netlist"].strip())
    for row, found in labels.items():
        if len(found) != 1:
            sys.exit(f"error: {path} gives row {row} the netlist labels {', '.join(sorted(found))}")
    return values, {row: found.pop() for row, found in labels.items()}


def source_text(spec, label, runs):
    """The row's netlist as its run labelled it, with the cells that the bench's runs extracted."""
    if label == "model":
        return "model"
    bench = spec.get("figure", "").split(".")[0]
    cells = sorted((runs / bench).glob("*/cells.spice"))
    if not cells:
        raise NetlistError(f"{runs / bench} holds no run with a cells.spice, so the netlist of "
                           f"{spec['name']} can't be named")
    return runs_netlist(cells, label)


def number(value):
    return f"{value:.4g}"


def spread(values):
    return f"{number(min(values))} to {number(max(values))}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"+/-{number(high)}"
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"{number(high)} max"
    if low is not None:
        return f"{number(low)} min"
    return "reported"


def condition_text(spec, corners, locked):
    text = spec.get("about", "").rstrip(".")
    if len(corners) == 1:
        text += f", {corners[0]} only"
    elif corners != locked:
        text += f", {', '.join(corners[:-1])} and {corners[-1]}"
    elif "every corner" not in text:
        text += ", every corner"
    if spec.get("samples"):
        text += f", {spec['samples']} samples"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def table_line(name, spec, figures, locked, source, run):
    corners = [corner for corner in locked if corner in figures]
    if spec.get("samples"):
        low = min(min(figures[corner]) for corner in corners)
        high = max(max(figures[corner]) for corner in corners)
        typical = spread(figures[TYPICAL]) if TYPICAL in figures else ""
    else:
        points = [figures[corner][0] for corner in corners]
        low, high = min(points), max(points)
        typical = number(figures[TYPICAL][0]) if TYPICAL in figures else ""
    cells = [f"`{name}`", condition_text(spec, corners, locked), number(low), typical, number(high),
             limit_text(spec), spec.get("unit", ""), source, run]
    return "| " + " | ".join(cells) + " |"


def main():
    parser = argparse.ArgumentParser(description="Print the datasheet's electrical characteristics table")
    parser.add_argument("values", type=Path, help="spec/values.csv of the whole sign-off, beside its run folders")
    parser.add_argument("model", type=Path, nargs="?", help="values.csv of the model bench's runs, same columns")
    parser.add_argument("--runs", type=Path, help="folder of the sign-off's BENCH/CORNER runs (default: "
                                                  "the folder of values.csv)")
    parser.add_argument("--run", default="whole sign-off", help="label of the sign-off run for the run column")
    parser.add_argument("--model-run", default="model runs", help="label of the model's runs for the run column")
    options = parser.parse_args()

    # Read the rows and their figures
    rows, locked = load_rows()
    sources = [(*read_values(options.values), options.runs or options.values.parent, options.run)]
    if options.model:
        sources.append((*read_values(options.model), options.model.parent, options.model_run))

    # Print one line a row that has figures
    lines = [
        "| Parameter | Condition | Min | Typical (tt) | Max | Limit | Unit | Source | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    spreads = []
    empty = []
    for name, spec in rows.items():
        found = [(figures[name], labels[name], folder, run)
                 for figures, labels, folder, run in sources if name in figures]
        if not found:
            empty.append(name)
            continue
        figures, label, folder, run = found[-1]
        try:
            source = source_text(spec, label, folder)
        except NetlistError as error:
            sys.exit(f"error: {error}")
        lines.append(table_line(name, spec, figures, locked, source, run))
        if spec.get("samples"):
            ends = [f"{corner} {spread(figures[corner])}" for corner in locked if corner in figures]
            spreads.append(f"`{name}`: " + ", ".join(ends) + f" {spec.get('unit', '')}")

    # Give each mismatch row's spread at every corner
    if spreads:
        lines += ["", "Mismatch rows, mean - 3 sigma to mean + 3 sigma at each corner:", ""]
        lines += [f"- {text}" for text in spreads]
    if empty:
        lines += ["", "Rows without a figure in these runs: " + ", ".join(f"`{name}`" for name in empty) + "."]
    print("\n".join(lines))
    print(f"datasheet table: {len(rows) - len(empty)} rows, {len(empty)} without a figure", file=sys.stderr,
          flush=True)


if __name__ == "__main__":
    main()
