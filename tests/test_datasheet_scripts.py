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


def test_table_labels_extracted_core_and_mismatch_spread(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(
        "row,where,value,unit,netlist\n"
        "fw_dc_error,tt,-0.4,%,schematic\n"
        "fw_dc_error,ss_cold,-0.6,%,schematic\n"
        "fw_dc_error,ss_hot,-0.5,%,schematic\n"
        "fw_dc_error,ff_hot,0.1,%,schematic\n"
        "lobe_asymmetry,\"tt, 3sigma of 30 samples\",-1.8,%,schematic\n"
        "lobe_asymmetry,\"tt, 3sigma of 30 samples\",1.2,%,schematic\n"
    )
    result = run_script("datasheet_table.py", values)
    assert result.returncode == 0, result.stderr
    lines = {line.split("|")[1].strip(): line for line in result.stdout.splitlines() if line.startswith("| `")}
    assert "| -0.6 | -0.4 | 0.1 | +/-4 | % | extracted core |" in lines["`fw_dc_error`"]
    assert "| -1.8 | -1.8 to 1.2 | 1.2 |" in lines["`lobe_asymmetry`"]
    assert "- `lobe_asymmetry`: tt -1.8 to 1.2 %" in result.stdout
    assert "`model_agreement`" in result.stdout.splitlines()[-1]


def test_table_takes_model_rows_from_second_file(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsupply_current,tt,0.47,mA,schematic\n")
    model = tmp_path / "model.csv"
    model.write_text("row,where,value,unit,netlist\nmodel_agreement,tt,0.5,%,model\n")
    result = run_script("datasheet_table.py", values, model, "--model-run", "model bench, tt")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("| `model_agreement`"))
    assert line.endswith("| model | model bench, tt |")


def test_pins_table_bounds_leakage(tmp_path):
    log = tmp_path / "post.log"
    figures = [f"{pin}_{state}_ua = {471.66 if pin == 'vdd' else 2e-9}"
               for pin in PINS for state in ("zero", "signal", "signal_peak", "powerdown")]
    log.write_text("\n".join(figures) + "\n")
    output = tmp_path / "pins.md"
    result = run_script("pins_table.py", "--run", "tt", log, "--run", "ff_hot", log, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "| vdd | 471.7 | 471.7 | 471.7 | 471.7 |" in text
    assert "| trim0 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |" in text
    assert "| vdd | Zero input | 471.7 | 471.7 |" in text
    assert "| trim0 | Zero input" not in text


def test_pins_table_refuses_a_short_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("vdd_zero_ua = 471.66\n")
    result = run_script("pins_table.py", "--run", "tt", log, tmp_path / "pins.md")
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
