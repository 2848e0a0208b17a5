#!/usr/bin/env python3
"""Figures of one datasheet bench at several corners"""

import argparse
import sys
from pathlib import Path

from run_label import NetlistError, runs_netlist

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sansdiode.lobes import LobesError, read_figures  # noqa: E402


class FigureError(Exception):
    """A run whose figures can't be read."""


def read_post_log(path):
    """The figures that a bench's deck or post script printed, in order."""
    if not path.is_file():
        raise FigureError(f"{path}: no such log; the run did not finish")
    try:
        figures = read_figures(path)
    except LobesError as error:
        raise FigureError(str(error)) from error
    if not figures:
        raise FigureError(f"{path}: no figures")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Tabulate a datasheet bench's figures at the corners it ran")
    parser.add_argument("bench")
    parser.add_argument("runs", type=Path, help="folder with one signoff sim --out folder a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--log", default="post.log", help="the log that holds the figures (run.log for a deck "
                                                         "that prints its own)")
    parser.add_argument("--output", type=Path, required=True, help="Markdown record to write")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--commit", required=True, help="the commit that the runs simulated, named at their start")
    options = parser.parse_args()
    if not options.commit.strip():
        sys.exit("error: the run's commit is empty; run from a git checkout")

    # Read each corner's figures and netlist
    figures = {}
    folders = []
    try:
        for corner in options.corners:
            folder = options.runs / corner / "spec" / options.bench / corner
            print(f"figure table: reading {folder}", flush=True)
            figures[corner] = read_post_log(folder / options.log)
            folders.append(folder / "cells.spice")
        names = list(figures[options.corners[0]])
        for corner in options.corners[1:]:
            if list(figures[corner]) != names:
                raise FigureError(f"the {corner} run printed other figures than the {options.corners[0]} run")
        netlist = runs_netlist(folders)
    except (FigureError, NetlistError) as error:
        sys.exit(f"error: {error}")

    # Write one line a figure, one column a corner
    lines = [
        f"# {options.bench} bench",
        "",
        f"Run `{options.command}`, {options.bench} bench, one corner a run, {netlist}, commit {options.commit}.",
        "",
        "| Figure | " + " | ".join(options.corners) + " |",
        "|---|" + "---|" * len(options.corners),
    ]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{figures[corner][name]:.4g}" for corner in options.corners) + " |")
    text = "\n".join(lines) + "\n"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(text, end="")
    print(f"figure table: wrote {options.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
