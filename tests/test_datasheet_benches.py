"""Datasheet bench figure tests with known answers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_post import figures, write_raw

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "datasheet"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_supply_case(folder, case, offset, supply, applied=None):
    time = np.linspace(0, 10e-6, 201)
    ones = np.ones(time.shape)
    columns = [time, supply * ones, -supply * ones, -offset * 1e-3 * ones, -2 * max(offset, 0) * 1e-3 * ones,
               (0.9 + (offset if applied is None else applied)) * ones, 0.9 * ones, (0.9 + abs(offset)) * ones,
               0.9 * ones]
    names = ["time", "i(vpin_vdd)", "i(vpin_vss)", "i(vpin_vcm)", "i(vpin_vcmo)", "v(vin)", "v(vcm)", "v(fw)", "v(vcmo)"]
    write_raw(folder / f"supply_dc_{case}.raw", "Transient Analysis", names, np.column_stack(columns))


def supply_cases(folder, applied=None, sign=1):
    bench = load("supply_dc_figures")
    for case, offset in bench.CASES:
        supply = sign * (0.47e-3 + 2.5e-3 * max(offset, 0) + 1.0e-3 * max(-offset, 0))
        write_supply_case(folder, case, offset, supply, applied if case == "plus100" else None)
    return bench


def test_supply_dc_known_answers(tmp_path, monkeypatch, capsys):
    bench = supply_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench.main()
    values = figures(capsys.readouterr().out)
    assert values["idd_zero_ma"] == pytest.approx(0.47)
    assert values["idd_plus100_ma"] == pytest.approx(0.72)
    assert values["idd_plus300_ma"] == pytest.approx(1.22)
    assert values["idd_minus300_ma"] == pytest.approx(0.77)
    assert values["vcm_plus300_ua"] == pytest.approx(-300.0)
    assert values["vcmo_plus100_ua"] == pytest.approx(-200.0)
    assert values["fw_minus100_mv"] == pytest.approx(100.0)


def test_supply_dc_input_that_did_not_take_fails(tmp_path, monkeypatch):
    bench = supply_cases(tmp_path, applied=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="not 100 mV"):
        bench.main()


def test_supply_dc_current_out_of_vdd_fails(tmp_path, monkeypatch):
    bench = supply_cases(tmp_path, sign=-1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="not into the macro"):
        bench.main()


def test_supply_dc_missing_case_fails(tmp_path, monkeypatch):
    bench = supply_cases(tmp_path)
    (tmp_path / "supply_dc_minus300.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="no such raw file"):
        bench.main()


def write_ramp(folder, later=0.0):
    # vdd ramps 0 to 1.8 V from 2 us to 42 us. 0.6 mA flows out of vdd at 0 V and
    # falls linearly to zero at 0.45 V, then the supply rises to 0.47 mA at 1.8 V.
    time = np.linspace(0, 50e-6, 5001)
    vdd = np.clip((time - 2e-6) / 40e-6, 0, 1) * 1.8
    supply = np.where(vdd < 0.45, -0.6e-3 * (1 - vdd / 0.45), 0.47e-3 * np.clip((vdd - 0.45) / 1.35, 0, 1))
    supply = supply - later * ((vdd > 0.75) & (vdd < 0.8))
    reference = np.where(vdd < 0.45, 0.3e-3 * (1 - vdd / 0.45), 0.0)
    columns = [time, vdd, supply, reference, reference, np.zeros(time.shape), 0.9 + 0.0002 * (vdd > 1.7),
               np.full(time.shape, 0.9)]
    names = ["time", "v(vdd)", "i(vpin_vdd)", "i(vpin_vcm)", "i(vpin_vcmo)", "i(vpin_vin)", "v(fw)", "v(vcmo)"]
    write_raw(folder / "sequencing.raw", "Transient Analysis", names, np.column_stack(columns))


def test_sequencing_known_answers(tmp_path, monkeypatch, capsys):
    write_ramp(tmp_path, later=200e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load("sequencing_figures").main()
    values = figures(capsys.readouterr().out)
    assert values["vdd_unpowered_ua"] == pytest.approx(-600.0)
    assert values["vcmo_unpowered_ua"] == pytest.approx(300.0)
    assert values["reverse_peak_ma"] == pytest.approx(0.6, rel=1e-6)
    # 1 uA of 600 is left at 0.45 (1 - 1/600) V
    assert values["reverse_end_vdd_v"] == pytest.approx(0.45 * (1 - 1 / 600), abs=1e-4)
    # 200 uA drawn back just above 0.75 V, less the 104 uA that the supply then takes
    assert values["reverse_later_ua"] == pytest.approx(200.0 - 470.0 * (0.75 - 0.45) / 1.35, abs=0.3)
    assert values["idd_final_ma"] == pytest.approx(0.47)
    assert values["fw_final_mv"] == pytest.approx(0.2)


def test_sequencing_without_its_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="no such raw file"):
        load("sequencing_figures").main()
