#!/usr/bin/env python3
"""Curves of the model's long runs"""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from run_label import NetlistError, run_netlist  # noqa: E402

OFFSET_LIMIT_MV = 2.0


def caption(text):
    """A title wrapped to the figure's width."""
    return "\n".join(textwrap.wrap(text, 95))


class CurveError(Exception):
    """A CSV that can't give its curve."""


def read_curve(path, columns):
    """The run line and the named columns of one CSV; an empty cell reads as None."""
    print(f"model plot: reading {path}", flush=True)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# run:"):
        raise CurveError(f"{path}: the first line must be '# run: ...'")
    run = lines[0][len("# run:"):].strip()
    if not run:
        raise CurveError(f"{path}: the run line names no run")

    table = {name: [] for name in columns}
    reader = csv.DictReader(lines[1:])
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)}")
    for record in reader:
        for name in columns:
            text = (record[name] or "").strip()
            if not text:
                table[name].append(None)
                continue
            try:
                value = float(text)
            except ValueError as error:
                raise CurveError(f"{path}: {name} holds {text!r}") from error
            if not math.isfinite(value):
                raise CurveError(f"{path}: {name} holds {text!r}")
            table[name].append(value)
    for name in columns[:2]:
        if not table[name] or None in table[name]:
            raise CurveError(f"{path}: {name} must have a value on every line")
    return run, table


def run_title(path, run):
    """The CSV's run line with its netlist taken from the run's own cells.spice, kept beside the CSV.

    A note in parentheses at the end of the run line is replaced, because the
    command that writes the CSV states its netlist as a fixed phrase.
    """
    cells = path.with_suffix(".cells.spice")
    try:
        netlist = run_netlist(cells)
    except NetlistError as error:
        raise CurveError(str(error)) from error
    if run.endswith(")") and " (" in run:
        run = run[:run.rindex(" (")]
    return f"{run}, {netlist}"


def points(x, y):
    """The transistor points, where there are any."""
    pairs = [(a, b) for a, b in zip(x, y) if b is not None]
    return [a for a, _ in pairs], [b for _, b in pairs]


def save(figure, output):
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    print(f"model plot: wrote {output}", flush=True)


def amplitude(source, output):
    run, table = read_curve(source, ["amplitude_mv", "model_fw_mv", "transistor_fw_mv"])
    run = run_title(source, run)
    x = table["amplitude_mv"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 5.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})

    # Draw the output average and the ideal 2A/pi
    ideal = [2.0 * value / math.pi for value in x]
    upper.plot(x, ideal, color="0.6", linestyle=":", label="2A/pi")
    upper.plot(x, table["model_fw_mv"], label="model")
    px, py = points(x, table["transistor_fw_mv"])
    upper.plot(px, py, "o", label="transistors")
    upper.set_xscale("log")
    upper.set_yscale("log")
    upper.set_ylabel("fw - vcmo, average (mV)")
    upper.set_title(caption(f"full-wave output against amplitude, {run}"), fontsize=9)
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(True, which="both", alpha=0.3)

    # Draw the ratio to 2A/pi
    lower.plot(x, [100.0 * y / i for y, i in zip(table["model_fw_mv"], ideal)], label="model")
    lower.plot(px, [100.0 * y * math.pi / (2.0 * a) for a, y in zip(px, py)], "o", label="transistors")
    lower.set_xlabel("input peak amplitude (mV)")
    lower.set_ylabel("of 2A/pi (%)")
    lower.grid(True, which="both", alpha=0.3)
    save(figure, output)


def frequency(source, output):
    run, table = read_curve(source, ["frequency_hz", "model_fw_mv", "transistor_fw_mv"])
    run = run_title(source, run)
    x = table["frequency_hz"]
    figure, axis = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    axis.plot(x, table["model_fw_mv"], label="model")
    px, py = points(x, table["transistor_fw_mv"])
    axis.plot(px, py, "o", label="transistors")
    axis.set_xscale("log")
    axis.set_xlabel("input frequency (Hz)")
    axis.set_ylabel("fw - vcmo, average (mV)")
    axis.set_title(caption(f"full-wave output against frequency, {run}"), fontsize=9)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, output)


def temperature(source, output):
    run, table = read_curve(source, ["temperature_c", "model_offset_mv", "transistor_offset_mv"])
    run = run_title(source, run)
    x = table["temperature_c"]
    figure, axis = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    axis.plot(x, table["model_offset_mv"], label="model")
    px, py = points(x, table["transistor_offset_mv"])
    axis.plot(px, py, "o", label="transistors")
    axis.axhline(OFFSET_LIMIT_MV, color="tab:red", label="limit +/-2 mV")
    axis.axhline(-OFFSET_LIMIT_MV, color="tab:red")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("full-wave offset (mV)")
    axis.set_title(caption(f"full-wave offset against temperature, {run}"), fontsize=9)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Draw the model's curves from the CSVs of its runs")
    parser.add_argument("--amplitude", nargs=2, type=Path, metavar=("CSV", "PNG"))
    parser.add_argument("--frequency", nargs=2, type=Path, metavar=("CSV", "PNG"))
    parser.add_argument("--temperature", nargs=2, type=Path, metavar=("CSV", "PNG"))
    options = parser.parse_args()
    curves = [(draw, getattr(options, draw.__name__)) for draw in (amplitude, frequency, temperature)]
    curves = [(draw, paths) for draw, paths in curves if paths]
    if not curves:
        parser.error("give at least one of --amplitude, --frequency and --temperature")

    # Draw each curve that was asked
    try:
        for draw, (source, output) in curves:
            draw(source, output)
    except CurveError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
