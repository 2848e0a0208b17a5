"""Bench post-processing tests with known answers"""

import math

import numpy as np
import pytest

from sansdiode import post
from sansdiode.rawfile import RawFileError


def write_raw(path, plotname, names, table, complex_values=False):
    """Write a binary raw file as ngspice does, one column a vector."""
    table = np.asarray(table, dtype=complex if complex_values else float)
    if complex_values:
        data = np.empty(table.shape + (2,))
        data[..., 0] = table.real
        data[..., 1] = table.imag
    else:
        data = table
    header = [
        "Title: post case",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.ascontiguousarray(data, dtype="<f8").tobytes())


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


# Phase margin

def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def sweep(points_per_decade=100):
    return np.logspace(1, 9, 8 * points_per_decade + 1)


@pytest.mark.parametrize("crossing_over_second_pole", [1.0, 2.0, 0.5])
def test_two_pole_margin_is_known(crossing_over_second_pole):
    # Choose the DC gain so that the loop crosses unity at a known frequency
    first_pole, second_pole = 1e3, 1e6
    crossing = crossing_over_second_pole * second_pole
    dc_gain = math.hypot(1, crossing / first_pole) * math.hypot(1, crossing / second_pole)
    expected = 180 - math.degrees(math.atan(crossing / first_pole)) - math.degrees(math.atan(crossing / second_pole))
    print(f"post: two-pole loop crossing at {crossing:.3g} Hz, margin {expected:.2f} deg by hand")

    frequency = sweep()
    loop = two_pole_loop(frequency, dc_gain, first_pole, second_pole)
    margin, unity, low_gain = post.phase_margin(frequency, -loop)
    assert margin == pytest.approx(expected, abs=0.01)
    assert unity == pytest.approx(crossing, rel=2e-3)
    assert low_gain == pytest.approx(dc_gain, rel=1e-3)


def test_margins_of_two_crossings_differ_by_the_second_pole():
    # 45 deg and the first pole's last 0.06 deg at the second pole, 26.6 deg at twice it
    frequency = sweep()
    margins = []
    for ratio in (1.0, 2.0):
        dc_gain = math.hypot(1, ratio * 1e3) * math.hypot(1, ratio)
        margins.append(post.phase_margin(frequency, -two_pole_loop(frequency, dc_gain, 1e3, 1e6))[0])
    assert margins[0] == pytest.approx(45.0 + math.degrees(math.atan(1e-3)), abs=0.01)
    assert margins[1] == pytest.approx(90.0 - math.degrees(math.atan(2.0)) + math.degrees(math.atan(5e-4)), abs=0.01)


def test_loop_probed_with_the_wrong_sign_fails():
    frequency = sweep()
    loop = two_pole_loop(frequency, 1000.0, 1e3, 1e6)
    with pytest.raises(ValueError, match="not negative feedback"):
        post.phase_margin(frequency, loop)


def test_loop_below_unity_fails():
    frequency = sweep()
    with pytest.raises(ValueError, match="below unity"):
        post.phase_margin(frequency, -two_pole_loop(frequency, 0.5, 1e3, 1e6))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 4, 301)
    with pytest.raises(ValueError, match="never crosses"):
        post.phase_margin(frequency, -two_pole_loop(frequency, 1e6, 1e3, 1e6))


# Middlebrook's loop gain

@pytest.mark.parametrize("impedance_ratio", [0.3, 3.0])
def test_middlebrook_recovers_the_loop(impedance_ratio):
    # A loop T broken between a source impedance Zs and a load Zl, ratio a = Zs/Zl:
    # the voltage injection sees T (1 + a) + a, the current injection T (1 + 1/a) + 1/a
    frequency = sweep(20)
    loop = two_pole_loop(frequency, 300.0, 1e4, 2e6)
    ratio = impedance_ratio
    voltage_gain = loop * (1 + ratio) + ratio
    current_gain = loop * (1 + 1 / ratio) + 1 / ratio
    print(f"post: Middlebrook with Zs/Zl = {ratio:g}, Tv at 10 Hz {abs(voltage_gain[0]):.1f}, "
          f"Ti {abs(current_gain[0]):.1f}, T {abs(loop[0]):.1f}")

    # What the bench measures: forward and returned voltage, returned share of a unit current
    forward = np.full(frequency.shape, 0.25 + 0.0j)
    returned_voltage = -voltage_gain * forward
    returned_current = current_gain / (1 + current_gain)
    recovered = post.middlebrook(post.voltage_injection_gain(forward, returned_voltage),
                                 post.current_injection_gain(returned_current))
    np.testing.assert_allclose(recovered, loop, rtol=1e-9)
    assert abs(voltage_gain[0] - loop[0]) > 0.2 * abs(loop[0])


def test_middlebrook_margin_of_a_known_loop():
    frequency = sweep()
    dc_gain = math.hypot(1, 1e3) * math.hypot(1, 1.0)
    loop = two_pole_loop(frequency, dc_gain, 1e3, 1e6)
    recovered = post.middlebrook(loop * 1.5 + 0.5, loop * 3.0 + 2.0)
    margin = post.phase_margin(frequency, -recovered)[0]
    assert margin == pytest.approx(45.0 + math.degrees(math.atan(1e-3)), abs=0.01)


def test_middlebrook_probe_of_the_wrong_sign_fails():
    # A returned voltage read with the wrong sign turns the loop into positive feedback
    frequency = sweep()
    loop = two_pole_loop(frequency, 1000.0, 1e3, 1e6)
    forward = np.ones(frequency.shape, dtype=complex)
    wrong = post.voltage_injection_gain(forward, (loop * 1.5 + 0.5) * forward)
    recovered = post.middlebrook(wrong, post.current_injection_gain((loop * 3 + 2) / (loop * 3 + 3)))
    with pytest.raises(ValueError):
        post.phase_margin(frequency, -recovered)


# Falling edge of pd

def pulse(first, second, first_level, rise=10e-9):
    """A level that steps at two instants with 10 ns edges, starting at first_level."""
    time = np.linspace(0, 5e-6, 5001)
    other = 1.8 - first_level
    signal = np.interp(time, [0, first, first + rise, second, second + rise, 5e-6],
                       [first_level, first_level, other, other, first_level, first_level])
    return time, signal


def test_falling_edge_after_a_rising_edge():
    time, signal = pulse(1e-6, 3e-6, 0.0)
    assert post.falling_edge(time, signal) == pytest.approx(3.005e-6, abs=1e-12)


def test_falling_edge_before_a_rising_edge():
    time, signal = pulse(1e-6, 3e-6, 1.8)
    assert post.falling_edge(time, signal) == pytest.approx(1.005e-6, abs=1e-12)


def test_falling_edge_between_samples_is_interpolated():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    signal = np.array([1.8, 1.8, 0.0, 0.0])
    assert post.falling_edge(time, signal) == pytest.approx(1.5e-6, abs=1e-15)
    assert post.falling_edge(time, 1.8 - signal[::-1]) == pytest.approx(1.5e-6, abs=1e-15)


@pytest.mark.parametrize("signal", [
    np.array([0.0, 1.8, 0.0, 1.8, 0.0]),
    np.array([0.0, 0.0, 1.8, 1.8, 1.8]),
    np.full(5, 1.8),
])
def test_edge_count_other_than_one_fails(signal):
    with pytest.raises(ValueError):
        post.falling_edge(np.arange(5) * 1e-6, signal)


# Headroom: saturation margins, idle currents and the sign of each probe

PROBES = {
    "md1": "@m.xshadow_md1.msky130_fd_pr__nfet_01v8_lvt",
    "md3": "@m.xshadow_md3.msky130_fd_pr__pfet_01v8_lvt",
    "mpz": "@m.xmacro.xcore.xccii.xmpz.msky130_fd_pr__pfet_01v8_lvt",
    "m1in": "@m.xshadow_m1in.msky130_fd_pr__pfet_01v8_lvt",
    "m2in": "@m.xshadow_m2in.msky130_fd_pr__nfet_01v8",
}
# Vds, Vdsat and Id of each device in each case; MD1 is off at +100 mV and MD3 at -100 mV
POINTS = {
    "zero": {"md1": (0.30, 0.10, 0.05e-6), "md3": (0.25, 0.05, 0.20e-6), "mpz": (0.40, 0.15, 50e-6),
             "m1in": (0.19, 0.09, 20e-6), "m2in": (0.50, 0.10, 20e-6)},
    "positive": {"md1": (-0.05, 0.01, 1e-12), "md3": (0.20, 0.12, 100e-6), "mpz": (0.35, 0.20, 150e-6),
                 "m1in": (0.30, 0.22, 20e-6), "m2in": (0.40, 0.30, 120e-6)},
    "negative": {"md1": (0.22, 0.14, 100e-6), "md3": (-0.04, 0.01, 1e-12), "mpz": (0.50, 0.10, 5e-6),
                 "m1in": (0.31, 0.20, 120e-6), "m2in": (0.45, 0.12, 20e-6)},
}
OUTPUTS = {"zero": 0.0002, "positive": 0.1012, "negative": 0.0992}


def write_headroom(folder, points=POINTS, leave_out=None):
    for case, devices in points.items():
        if case == leave_out:
            continue
        names = ["v(xmacro.xcore.d)", "v(xmacro.xcore.xrect.va)", "v(xmacro.xcore.vrect)",
                 "v(xmacro.xcore.xrect.vbd)", "v(temp_c)", "v(fw)", "v(vcmo)"]
        values = [0.9, 1.4, 0.9, 0.45, 27.0, 0.9 + OUTPUTS[case], 0.9]
        for device, (vds, vdsat, current) in devices.items():
            names += [f"{PROBES[device]}[vds]", f"{PROBES[device]}[vdsat]", f"{PROBES[device]}[id]"]
            values += [vds, vdsat, current]
        write_raw(folder / f"headroom_{case}.raw", "Operating Point", names, [values])


def test_headroom_known_answers(tmp_path, capsys):
    write_headroom(tmp_path)
    post.headroom(tmp_path)
    output = capsys.readouterr().out
    values = figures(output)
    print(output)

    # Least margin of each group, MD1 and MD3 only while they conduct
    assert values["cm1_margin_v"] == pytest.approx(0.08)
    assert values["cm2_margin_v"] == pytest.approx(0.10)
    assert values["rectifier_margin_v"] == pytest.approx(0.08)
    assert values["z_copy_margin_v"] == pytest.approx(0.15)
    assert values["saturation_margin_v"] == pytest.approx(0.08)

    # Idle currents, MD1 and MD3 unequal so that a swap shows
    assert values["iq_md1_ua"] == pytest.approx(0.05)
    assert values["iq_md3_ua"] == pytest.approx(0.20)

    # Diode drains against 4 kT/q at 27 C, and the lobes 101 and 99 mV
    assert values["diode_drain_margin_v"] == pytest.approx(0.45 - 4 * 8.617333e-5 * 300.15, abs=1e-6)
    assert values["asymmetry_pct"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("case, device, label", [("positive", "m2in", "+100 mV"), ("negative", "md1", "-100 mV")])
def test_headroom_names_the_worst_in_either_case(tmp_path, capsys, case, device, label):
    points = {name: dict(devices) for name, devices in POINTS.items()}
    vds, vdsat, current = points[case][device]
    points[case][device] = (vdsat + 0.02, vdsat, current)
    write_headroom(tmp_path, points)
    post.headroom(tmp_path)
    output = capsys.readouterr().out
    assert figures(output)["saturation_margin_v"] == pytest.approx(0.02)
    assert f"least margin: {device.upper()} at {label}" in output


@pytest.mark.parametrize("case, device", [("zero", "mpz"), ("positive", "md3"), ("negative", "m1in")])
def test_headroom_probe_of_the_wrong_sign_fails(tmp_path, case, device):
    # abs() would read a device with drain and source swapped as one with room
    points = {name: dict(devices) for name, devices in POINTS.items()}
    vds, vdsat, current = points[case][device]
    points[case][device] = (-vds, vdsat, current)
    write_headroom(tmp_path, points)
    with pytest.raises(ValueError, match=f"{device.upper()} .*backwards"):
        post.headroom(tmp_path)


@pytest.mark.parametrize("device", ["md1", "md3"])
def test_headroom_idle_current_of_the_wrong_sign_fails(tmp_path, device):
    points = {name: dict(devices) for name, devices in POINTS.items()}
    vds, vdsat, current = points["zero"][device]
    points["zero"][device] = (vds, vdsat, -current)
    write_headroom(tmp_path, points)
    with pytest.raises(ValueError, match=f"{device.upper()} reports a drain current"):
        post.headroom(tmp_path)


def test_headroom_without_a_case_fails(tmp_path):
    write_headroom(tmp_path, leave_out="negative")
    with pytest.raises(RawFileError, match="no such raw file"):
        post.headroom(tmp_path)


# Supply current and the X quiescent current

def write_supply(folder, x_current):
    time = np.linspace(0, 10e-6, 101)
    table = np.column_stack([time, np.full(time.shape, -471.7e-6), np.full(time.shape, x_current)])
    write_raw(folder / "supply.raw", "Transient Analysis", ["time", "i(vdd)", post.X_SOURCE_CURRENT], table)


def test_supply_known_answer(tmp_path, capsys):
    write_supply(tmp_path, 50.5e-6)
    post.supply(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["idd_ma"] == pytest.approx(0.4717)
    assert values["x_quiescent_ua"] == pytest.approx(50.5)


def test_supply_x_current_of_the_wrong_sign_fails(tmp_path):
    write_supply(tmp_path, -50.5e-6)
    with pytest.raises(ValueError, match="MPX reports a drain current"):
        post.supply(tmp_path)


def write_loop(folder, loop, case, loop_gain, impedance_ratio):
    """Write the voltage and current injection runs of a loop broken between Zs and Zl, Zs/Zl = a."""
    forward_name, returned_name, current_name = post.LOOPS[loop]
    frequency = sweep(20)
    voltage_gain = loop_gain * (1 + impedance_ratio) + impedance_ratio
    current_gain = loop_gain * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    forward = np.full(frequency.shape, 0.4 + 0.1j)
    write_raw(folder / f"stability_{loop}_{case}_voltage.raw", "AC Analysis",
              ["frequency", forward_name, returned_name],
              np.column_stack([frequency, forward, -voltage_gain * forward]), complex_values=True)
    write_raw(folder / f"stability_{loop}_{case}_current.raw", "AC Analysis", ["frequency", current_name],
              np.column_stack([frequency, current_gain / (1 + current_gain)]), complex_values=True)


def loop_with_margin(margin_at_crossing):
    """A two-pole loop that crosses unity at its second pole times tan(90 - margin)."""
    frequency = sweep(20)
    first_pole, second_pole = 1e4, 30e6
    crossing = second_pole / math.tan(math.radians(margin_at_crossing))
    dc_gain = math.hypot(1, crossing / first_pole) * math.hypot(1, crossing / second_pole)
    margin = 180.0 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    return two_pole_loop(frequency, dc_gain, first_pole, second_pole), margin


@pytest.mark.parametrize("thinnest", ["ccii", "vrect"])
def test_stability_reads_both_loops_by_double_injection(tmp_path, capsys, thinnest):
    # Break the ccii between a small Zs and a large Zl, where a voltage injection alone reads too much margin
    thin, thin_margin = loop_with_margin(42.0)
    wide, wide_margin = loop_with_margin(70.0)
    voltage_only = post.phase_margin(sweep(20), -(thin * 1.05 + 0.05))[0]
    assert voltage_only > thin_margin + 1.0
    for case in ("zero", "positive", "negative"):
        write_loop(tmp_path, "ccii", case, thin if thinnest == "ccii" else wide, 0.05)
        write_loop(tmp_path, "vrect", case, thin if thinnest == "vrect" else wide, 2.0)
    post.stability(tmp_path)
    values = figures(capsys.readouterr().out)
    print(f"post: thinnest loop {thinnest}, margin {values['phase_margin_deg']:.3f} deg")
    prefix = "" if thinnest == "ccii" else "vrect_"
    other = "vrect_" if thinnest == "ccii" else ""
    assert values[f"{prefix}phase_margin_positive_deg"] == pytest.approx(thin_margin, abs=0.05)
    assert values[f"{other}phase_margin_positive_deg"] == pytest.approx(wide_margin, abs=0.05)
    assert values["phase_margin_deg"] == pytest.approx(thin_margin, abs=0.05)


def test_stability_without_its_loop_vector_fails(tmp_path):
    frequency = sweep(5)
    write_raw(tmp_path / "stability_ccii_zero_voltage.raw", "AC Analysis", ["frequency", "v(x)"],
              np.column_stack([frequency, np.ones(frequency.shape)]), complex_values=True)
    write_raw(tmp_path / "stability_ccii_zero_current.raw", "AC Analysis", ["frequency", "i(vinject)"],
              np.column_stack([frequency, np.ones(frequency.shape)]), complex_values=True)
    with pytest.raises(ValueError, match="no v\\(xs\\)"):
        post.stability(tmp_path)


def test_stability_without_its_current_run_fails(tmp_path):
    loop, _ = loop_with_margin(60.0)
    write_loop(tmp_path, "ccii", "zero", loop, 0.05)
    (tmp_path / "stability_ccii_zero_current.raw").unlink()
    with pytest.raises(RawFileError):
        post.stability(tmp_path)
