"""Datasheet table and plot script tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PINS = ["vdd", "vss", "vin", "vcm", "vcmo", "ibias", "pd",
        "trim0", "trim1", "trim2", "trim3", "trim4", "fw", "hwp", "hwn"]


def run_script(name, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CELLS = ["ccii", "rect_cell", "mirror_bank", "trim_dac", "bias_dist", "res_array"]


def cells_spice(path, extracted):
    """A cells.spice as signoff writes it, with the extracted cells marked."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of bench case"]
    for cell in CELLS:
        if cell in extracted:
            lines.append(f"* {cell}, extracted by Magic")
        lines += [f".subckt {cell} a b", "R1 a b 1k", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def sign_off_run(folder, label, extracted, benches=("fw_dc", "lobes")):
    """A values.csv with a row of each kind, beside run folders that extracted these cells."""
    values = folder / "values.csv"
    values.write_text(
        "row,where,value,unit,netlist\n"
        f"fw_dc_error,tt,-0.4,%,{label}\n"
        f"fw_dc_error,ss_cold,-0.6,%,{label}\n"
        f"fw_dc_error,ss_hot,-0.5,%,{label}\n"
        f"fw_dc_error,ff_hot,0.1,%,{label}\n"
        f"lobe_asymmetry,\"tt, 3sigma of 30 samples\",-1.8,%,{label}\n"
        f"lobe_asymmetry,\"tt, 3sigma of 30 samples\",1.2,%,{label}\n"
    )
    for bench in benches:
        for run in (["tt", "ss_cold", "ss_hot", "ff_hot"] if bench == "fw_dc" else ["tt_sample_1", "tt_sample_2"]):
            cells_spice(folder / bench / run / "cells.spice", extracted)
    return values


def table_lines(stdout):
    return {line.split("|")[1].strip(): line for line in stdout.splitlines() if line.startswith("| `")}


def test_table_names_the_run_label_and_its_extracted_cells(tmp_path):
    values = sign_off_run(tmp_path, "schematic", ["rect_cell", "mirror_bank"])
    result = run_script("datasheet_table.py", values)
    assert result.returncode == 0, result.stderr
    lines = table_lines(result.stdout)
    assert ("| -0.6 | -0.4 | 0.1 | +/-4 | % | schematic with rect_cell and mirror_bank extracted |"
            in lines["`fw_dc_error`"])
    assert "| -1.8 | -1.8 to 1.2 | 1.2 |" in lines["`lobe_asymmetry`"]
    assert "- `lobe_asymmetry`: tt -1.8 to 1.2 %" in result.stdout
    assert "`model_agreement`" in result.stdout.splitlines()[-1]
    assert "extracted core" not in result.stdout


def test_schematic_run_is_never_published_as_extracted(tmp_path):
    # A --schematic run: signoff labels it schematic and its cells.spice names no extracted cell
    values = sign_off_run(tmp_path, "schematic", [])
    result = run_script("datasheet_table.py", values)
    assert result.returncode == 0, result.stderr
    for line in table_lines(result.stdout).values():
        source = line.split("|")[8].strip()
        print(f"datasheet test: source {source!r}")
        assert source == "schematic"
    assert "extracted" not in result.stdout


def test_fully_drawn_run_is_published_as_extracted(tmp_path):
    values = sign_off_run(tmp_path, "layout", CELLS)
    result = run_script("datasheet_table.py", values)
    assert result.returncode == 0, result.stderr
    assert "| extracted, ccii, rect_cell, mirror_bank, trim_dac, bias_dist and res_array |" in result.stdout


@pytest.mark.parametrize("label, extracted", [("layout", ["rect_cell", "mirror_bank"]), ("schematic", CELLS)])
def test_label_that_its_cells_contradict_fails(tmp_path, label, extracted):
    values = sign_off_run(tmp_path, label, extracted)
    result = run_script("datasheet_table.py", values)
    assert result.returncode != 0
    assert "labelled" in result.stderr


def test_table_without_run_folders_fails(tmp_path):
    values = sign_off_run(tmp_path, "schematic", ["rect_cell"], benches=("fw_dc",))
    result = run_script("datasheet_table.py", values)
    assert result.returncode != 0
    assert "cells.spice" in result.stderr


def test_table_takes_model_rows_from_second_file(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsupply_current,tt,0.47,mA,schematic\n")
    cells_spice(tmp_path / "supply" / "tt" / "cells.spice", ["rect_cell", "mirror_bank"])
    model = tmp_path / "model.csv"
    model.write_text("row,where,value,unit,netlist\nmodel_agreement,tt,0.5,%,model\n")
    result = run_script("datasheet_table.py", values, model, "--model-run", "model bench, tt")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("| `model_agreement`"))
    assert line.endswith("| model | model bench, tt |")
    line = next(line for line in result.stdout.splitlines() if line.startswith("| `supply_current`"))
    assert "| schematic with rect_cell and mirror_bank extracted |" in line


def test_results_table_names_each_row_netlist(tmp_path):
    values = sign_off_run(tmp_path, "schematic", ["mirror_bank"])
    output = tmp_path / "results.md"
    result = run_script("results_table.py", values, output, "--run", "signoff run case", "--commit", "abc1234")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "on commit abc1234" in text
    assert "| fw_dc_error | % | schematic with mirror_bank extracted |  | -0.4 | -0.6 | -0.5 | 0.1 |" in text
    assert "| lobe_asymmetry | % | schematic with mirror_bank extracted | 3sigma of 30 samples | -1.8 |" in text


def test_results_table_of_a_schematic_run_names_no_extraction(tmp_path):
    values = sign_off_run(tmp_path, "schematic", [])
    output = tmp_path / "results.md"
    result = run_script("results_table.py", values, output, "--run", "signoff run case", "--commit", "abc1234")
    assert result.returncode == 0, result.stderr
    rows = [line for line in output.read_text().splitlines() if line.startswith("| ") and "---" not in line][1:]
    assert [line.split("|")[3].strip() for line in rows] == ["schematic", "schematic"]
    assert not any("extracted" in line for line in rows)


def test_run_label_reads_cells_in_file_order(tmp_path):
    label = load_script("run_label")
    path = cells_spice(tmp_path / "cells.spice", ["mirror_bank", "rect_cell"])
    assert label.read_cells(path) == (["rect_cell", "mirror_bank"], ["ccii", "trim_dac", "bias_dist", "res_array"])
    assert label.run_netlist(path, "schematic") == "schematic with rect_cell and mirror_bank extracted"


def test_run_label_refuses_a_garbled_cells_file(tmp_path):
    label = load_script("run_label")
    path = tmp_path / "cells.spice"
    path.write_text("* rect_cell, extracted by Magic\n")
    with pytest.raises(label.NetlistError):
        label.read_cells(path)
    with pytest.raises(label.NetlistError, match="no such cells.spice"):
        label.read_cells(tmp_path / "missing.spice")
    with pytest.raises(label.NetlistError, match="unknown netlist label"):
        label.describe(["rect_cell"], ["ccii"], "extracted core")


def test_pins_table_bounds_leakage(tmp_path):
    log = tmp_path / "post.log"
    figures = [f"{pin}_{state}_ua = {471.66 if pin == 'vdd' else 2e-9}"
               for pin in PINS for state in ("zero", "signal", "signal_peak", "powerdown")]
    log.write_text("\n".join(figures) + "\n")
    output = tmp_path / "pins.md"
    cells = cells_spice(tmp_path / "cells.spice", ["rect_cell", "mirror_bank"])
    result = run_script("pins_table.py", "--run", "tt", log, cells, "--run", "ff_hot", log, cells, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "(pins bench, tt, schematic with rect_cell and mirror_bank extracted)" in text
    assert "| vdd | 471.7 | 471.7 | 471.7 | 471.7 |" in text
    assert "| trim0 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |" in text
    assert "| vdd | Zero input | 471.7 | 471.7 |" in text
    assert "| trim0 | Zero input" not in text


def test_pins_table_refuses_a_short_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("vdd_zero_ua = 471.66\n")
    cells = cells_spice(tmp_path / "cells.spice", [])
    result = run_script("pins_table.py", "--run", "tt", log, cells, tmp_path / "pins.md")
    assert result.returncode != 0
    assert "has no" in result.stderr


def test_model_curve_reads_run_and_empty_points(tmp_path):
    plot = load_script("plot_model_runs")
    curve = tmp_path / "frequency.csv"
    curve.write_text("# run: model, tt\nfrequency_hz,model_fw_mv,transistor_fw_mv\n1e4,63.6,\n1e6,63.4,63.39\n")
    run, table = plot.read_curve(curve, ["frequency_hz", "model_fw_mv", "transistor_fw_mv"])
    assert run == "model, tt"
    assert table["transistor_fw_mv"] == [None, 63.39]
    assert plot.points(table["frequency_hz"], table["transistor_fw_mv"]) == ([1e6], [63.39])


def test_model_curve_needs_its_run_line(tmp_path):
    plot = load_script("plot_model_runs")
    curve = tmp_path / "frequency.csv"
    curve.write_text("frequency_hz,model_fw_mv,transistor_fw_mv\n1e4,63.6,\n")
    with pytest.raises(plot.CurveError, match="run"):
        plot.read_curve(curve, ["frequency_hz", "model_fw_mv", "transistor_fw_mv"])


def test_model_curve_title_takes_the_netlist_of_its_run(tmp_path):
    plot = load_script("plot_model_runs")
    curve = tmp_path / "frequency.csv"
    cells_spice(tmp_path / "frequency.cells.spice", [])
    title = plot.run_title(curve, "model_frequency at tt, transistor points (rect_cell and mirror_bank extracted)")
    assert title == "model_frequency at tt, transistor points, schematic"
    with pytest.raises(plot.CurveError, match="cells.spice"):
        plot.run_title(tmp_path / "amplitude.csv", "model_amplitude at tt")
