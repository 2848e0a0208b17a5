#!/usr/bin/env python3
"""Lobe asymmetry against the vcmo route"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from run_label import NetlistError, runs_netlist  # noqa: E402
from sansdiode.lobes import LobesError, read_figures, statistics  # noqa: E402

LIMIT_PCT = 0.05
SEED_LINE = re.compile(r"^\.option seed=(\d+)\s*$", re.MULTILINE)
ROUTE_LINE = re.compile(r"^\.param vcmo_route=(\S+)\s*$", re.MULTILINE)


class RouteError(Exception):
    """A route run that can't give its figures."""


def sample_folder(runs, corner, route, number):
    return runs / f"{corner}_vcmo_route_{float(route)!r}_sample_{number}"


def read_sample(folder, route):
    """Asymmetry and seed of one sample, after checking that its deck had this route."""
    deck = folder / "lobes_deck.sp"
    header = folder / "header.spice"
    for path in (deck, header):
        if not path.is_file():
            raise RouteError(f"{path}: no such file")
    routes = ROUTE_LINE.findall(deck.read_text())
    if not routes or float(routes[-1]) != route:
        raise RouteError(f"{deck}: the last vcmo_route is {routes[-1] if routes else 'missing'}, not {route:g}")
    seeds = SEED_LINE.findall(header.read_text())
    if len(seeds) != 1:
        raise RouteError(f"{header}: no single seed line")
    try:
        figures = read_figures(folder / "command.log")
    except LobesError as error:
        raise RouteError(str(error)) from error
    if "asymmetry_pct" not in figures:
        raise RouteError(f"{folder / 'command.log'}: no asymmetry_pct")
    return figures["asymmetry_pct"], int(seeds[0])


def compare(low, high):
    """Moves of each sample and of mean +/- 3 sigma from the low route to the high one."""
    if len(low) != len(high) or len(low) < 2:
        raise RouteError("both routes need the same samples, two or more")
    moves = [b - a for a, b in zip(low, high)]
    ends = {}
    for name, values in (("low", low), ("high", high)):
        mean, sigma = statistics(values)
        ends[name] = (mean - 3 * sigma, mean + 3 * sigma)
    spread_moves = (ends["high"][0] - ends["low"][0], ends["high"][1] - ends["low"][1])
    return moves, ends, spread_moves


def main():
    parser = argparse.ArgumentParser(description="Compare the lobes bench at two vcmo routes over the same seeds")
    parser.add_argument("runs", type=Path, help="the lobes folder of signoff sim --at vcmo_route=LOW,HIGH")
    parser.add_argument("corner")
    parser.add_argument("low", type=float, help="the bench's own route in ohm")
    parser.add_argument("high", type=float, help="the raised route in ohm")
    parser.add_argument("samples", type=int)
    parser.add_argument("output", type=Path, help="Markdown record to write")
    parser.add_argument("--command", required=True, help="the command that made the run, for the record")
    parser.add_argument("--commit", required=True, help="the commit that the run simulated, named at its start")
    options = parser.parse_args()
    if not options.commit.strip():
        sys.exit("error: the run's commit is empty; run from a git checkout")

    # Read both routes, sample by sample
    print(f"route: reading {options.samples} samples at {options.low:g} and {options.high:g} ohm "
          f"from {options.runs}", flush=True)
    try:
        low, high = [], []
        folders = []
        for number in range(1, options.samples + 1):
            low_folder = sample_folder(options.runs, options.corner, options.low, number)
            high_folder = sample_folder(options.runs, options.corner, options.high, number)
            low_value, low_seed = read_sample(low_folder, options.low)
            high_value, high_seed = read_sample(high_folder, options.high)
            if low_seed != high_seed:
                raise RouteError(f"sample {number} has seed {low_seed} at {options.low:g} ohm "
                                 f"and {high_seed} at {options.high:g} ohm")
            low.append(low_value)
            high.append(high_value)
            folders += [low_folder / "cells.spice", high_folder / "cells.spice"]
        moves, ends, spread_moves = compare(low, high)
        netlist = runs_netlist(folders)
    except (RouteError, NetlistError, LobesError) as error:
        sys.exit(f"error: {error}")

    # Write the record
    worst = max(moves + list(spread_moves), key=abs)
    met = abs(worst) < LIMIT_PCT
    lines = [
        f"# Lobe asymmetry at a vcmo route of {options.low:g} and {options.high:g} ohm",
        "",
        f"Run `{options.command}`, lobes bench, {options.corner}, {options.samples} fixed-seed samples, "
        f"{netlist}, commit {options.commit}. Each sample is trimmed at 27 C and 1.8 V and read against the vcmo pin.",
        "",
        f"| Sample | {options.low:g} ohm (%) | {options.high:g} ohm (%) | Move (%) |",
        "|---|---|---|---|",
    ]
    for number, (a, b, move) in enumerate(zip(low, high, moves), 1):
        lines.append(f"| {number} | {a:.4f} | {b:.4f} | {move:+.5f} |")
    lines += [
        f"| mean - 3 sigma | {ends['low'][0]:.4f} | {ends['high'][0]:.4f} | {spread_moves[0]:+.5f} |",
        f"| mean + 3 sigma | {ends['low'][1]:.4f} | {ends['high'][1]:.4f} | {spread_moves[1]:+.5f} |",
        "",
        f"Largest move {worst:+.5f} %, {'under' if met else 'not under'} {LIMIT_PCT:g} %.",
    ]
    text = "\n".join(lines) + "\n"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(text, end="")
    print(f"route: wrote {options.output}", flush=True)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
