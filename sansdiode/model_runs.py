"""Long model runs with transistor points beside them"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .lobes import environment
from .measure import ideal_average
from .model import ModelError
from .model_bench import AMPLITUDE, FREQUENCY, ROOT, BlockError, build_model, simulate_blocks, transistor_average

TEMPERATURE_LINE = re.compile(r"^\.temp\s+\S+$", re.MULTILINE)
NETLIST_NOTE = "rect_cell and mirror_bank extracted, other cells schematic"


def write_table(path, run, columns, rows):
    """A CSV of the curve, its first line naming the run."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# run: {run}", ",".join(columns)]
    for row in rows:
        lines.append(",".join("" if value is None else f"{value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    print(f"model runs: wrote {path}", flush=True)


def amplitude_run(folder, header, netlist, corner, output):
    """Full-wave output against amplitude from 1 mV to 100 mV peak at 1 MHz."""
    model = build_model(simulate_blocks(folder, header, netlist))
    amplitudes = np.logspace(-3, -1, 21)
    points = {0.001: None, 0.003: None, 0.01: None, 0.03: None, 0.1: None}
    for amplitude in points:
        points[amplitude] = transistor_average(folder, header, netlist, amplitude, FREQUENCY,
                                               f"amplitude_{amplitude * 1e3:g}mv")
        print(f"model runs: transistors at {amplitude * 1e3:g} mV give {points[amplitude] * 1e3:.5g} mV", flush=True)
    zero = transistor_average(folder, header, netlist, 0.0, FREQUENCY, "amplitude_0mv")
    model_zero = model.average(0.0, FREQUENCY)

    rows = []
    for amplitude in sorted(set(amplitudes.round(9)) | set(points)):
        transistors = points.get(amplitude)
        rows.append((1e3 * amplitude, 1e3 * model.average(amplitude, FREQUENCY),
                     None if transistors is None else 1e3 * transistors))
    write_table(output, f"model_amplitude at {corner}, 1 MHz, model from block runs, transistor points from the "
                        f"macro ({NETLIST_NOTE})", ["amplitude_mv", "model_fw_mv", "transistor_fw_mv"], rows)

    # Incremental gain near zero, and the ratio to 2A/pi
    for amplitude in (0.001, 0.01, 0.1):
        model_ratio = 100 * (model.average(amplitude, FREQUENCY) / ideal_average(amplitude) - 1)
        transistor_ratio = 100 * (points[amplitude] / ideal_average(amplitude) - 1)
        print(f"amplitude_{amplitude * 1e3:g}mv_model_error_pct = {model_ratio:.4g}")
        print(f"amplitude_{amplitude * 1e3:g}mv_transistor_error_pct = {transistor_ratio:.4g}")
    print(f"model_incremental_10mv_mv = {1e3 * (model.average(0.01, FREQUENCY) - model_zero):.5g}")
    print(f"transistor_incremental_10mv_mv = {1e3 * (points[0.01] - zero):.5g}")
    print(f"model_incremental_1mv_mv = {1e3 * (model.average(0.001, FREQUENCY) - model_zero):.5g}")
    print(f"transistor_incremental_1mv_mv = {1e3 * (points[0.001] - zero):.5g}")


def frequency_run(folder, header, netlist, corner, output):
    """Full-wave output at 100 mV peak against frequency from 10 kHz to 10 MHz."""
    model = build_model(simulate_blocks(folder, header, netlist))
    frequencies = np.logspace(4, 7, 16)
    points = {1e5: None, 1e6: None, 5e6: None, 1e7: None}
    for frequency in points:
        points[frequency] = transistor_average(folder, header, netlist, AMPLITUDE, frequency,
                                               f"frequency_{frequency / 1e3:g}khz")
        print(f"model runs: transistors at {frequency / 1e6:g} MHz give {points[frequency] * 1e3:.5g} mV", flush=True)

    rows = []
    for frequency in sorted(set(frequencies.round(3)) | set(points)):
        transistors = points.get(frequency)
        rows.append((frequency, 1e3 * model.average(AMPLITUDE, frequency),
                     None if transistors is None else 1e3 * transistors))
    write_table(output, f"model_frequency at {corner}, 100 mV peak, model from block runs, transistor points from "
                        f"the macro ({NETLIST_NOTE})", ["frequency_hz", "model_fw_mv", "transistor_fw_mv"], rows)
    for frequency, transistors in points.items():
        modelled = model.average(AMPLITUDE, frequency)
        print(f"frequency_{frequency / 1e3:g}khz_match_pct = {100 * (modelled - transistors) / transistors:.4g}")


def temperature_run(folder, header, netlist, corner, output):
    """Full-wave offset at the typical code against temperature, blocks and transistors at each temperature."""
    text = Path(header).read_text()
    if len(TEMPERATURE_LINE.findall(text)) != 1:
        raise BlockError(f"{header} holds no single .temp line")
    rows = []
    for temperature in (-40, -10, 27, 60, 90, 125):
        step = folder / f"temperature_{temperature}"
        step.mkdir(exist_ok=True)
        shifted = step / "header.spice"
        shifted.write_text(TEMPERATURE_LINE.sub(f".temp {temperature}", text))
        model = build_model(simulate_blocks(step, shifted, netlist))
        modelled = model.offset()
        transistors = transistor_average(step, shifted, netlist, 0.0, FREQUENCY, "fw_offset")
        print(f"model runs: {temperature} C, offset {1e3 * modelled:.4g} mV (model), "
              f"{1e3 * transistors:.4g} mV (transistors)", flush=True)
        rows.append((temperature, 1e3 * modelled, 1e3 * transistors))
    write_table(output, f"model_offset_temperature, {corner} process and supply, typical code, model from block runs "
                        f"at each temperature, transistor points from the macro ({NETLIST_NOTE})",
                ["temperature_c", "model_offset_mv", "transistor_offset_mv"], rows)
    worst = max(rows, key=lambda row: abs(row[2]))
    print(f"transistor_worst_offset_mv = {worst[2]:.4g}")
    print(f"model_worst_offset_mv = {max(abs(row[1]) for row in rows):.4g}")


RUNS = {"amplitude": amplitude_run, "frequency": frequency_run, "temperature": temperature_run}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in RUNS:
        raise SystemExit(f"usage: python3 -m sansdiode.model_runs {{{'|'.join(RUNS)}}} OUTPUT_CSV")
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    output = Path(arguments[1])
    if not output.is_absolute():
        output = ROOT / output
    print(f"model runs: {arguments[0]} at {corner}", flush=True)
    try:
        RUNS[arguments[0]](folder, header, netlist, corner, output)
    except (BlockError, ModelError) as error:
        raise SystemExit(f"error: {error}") from error
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
