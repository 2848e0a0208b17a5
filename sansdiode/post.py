"""Figures of the macro benches, computed from the raw files a deck wrote

Run as `python3 -m sansdiode.post BENCH` in the project root after the deck,
with SIGNOFF_DIR naming the run folder (signoff's post hook sets it).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import (
    cycle_average,
    ideal_average,
    lobe_asymmetry,
    rectification_errors,
    settling_time,
    window_average,
    worst,
)
from .rawfile import read_raw, read_signals

AMPLITUDE = 0.1
SMALL_AMPLITUDE = 0.01
FREQUENCY = 1e6
CYCLES = 4
VCM_ROUTE_OHM = 1.0


def report(name, value, digits=6):
    """Print one figure in the form the sign-off reads."""
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def full_wave_average(folder, raw_name, frequency, cycles):
    signals = read_signals(folder / raw_name, ["time", "v(fw)", "v(vcmo)"])
    return cycle_average(signals["time"], signals["v(fw)"] - signals["v(vcmo)"], frequency, cycles)


def fw_dc(folder):
    signals = read_signals(folder / "fw_dc.raw", ["time", "v(fw)", "v(hwp)", "v(hwn)", "v(vcmo)"])
    time = signals["time"]
    reference = signals["v(vcmo)"]

    # Whole-cycle full-wave average against 2 A / pi
    average = cycle_average(time, signals["v(fw)"] - reference, FREQUENCY, CYCLES)
    ideal = ideal_average(AMPLITUDE)
    report("fw_average_mv", 1e3 * average)
    report("error_pct", 100.0 * (average - ideal) / ideal)

    # Half-cycle averages of the three outputs
    outputs = {name: signals[f"v({name})"] for name in ("fw", "hwp", "hwn")}
    errors = rectification_errors(time, outputs, reference, AMPLITUDE, FREQUENCY, CYCLES)
    for name, value in errors.items():
        report(f"{name}_error_pct", value)
    report("function_error_pct", abs(worst(errors.values())))


def fw_small(folder):
    signal = full_wave_average(folder, "fw_small_signal.raw", FREQUENCY, CYCLES)
    zero = full_wave_average(folder, "fw_small_zero.raw", FREQUENCY, CYCLES)
    report("zero_input_mv", 1e3 * zero)
    report("incremental_mv", 1e3 * (signal - zero))


def last_microsecond(folder, raw_name):
    signals = read_signals(folder / raw_name, ["time", "v(fw)", "v(vcmo)"])
    time = signals["time"]
    return window_average(time, signals["v(fw)"] - signals["v(vcmo)"], time[-1] - 1e-6, time[-1])


def offset(folder):
    report("trimmed_mv", 1e3 * last_microsecond(folder, "offset_trimmed.raw"))
    report("untrimmed_mv", 1e3 * last_microsecond(folder, "offset_untrimmed.raw"))


def falling_edge(time, signal):
    """Instant at which a two-level signal falls through its 50 % point, for a signal with one falling edge."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two points or more")
    if not signal.max() > signal.min():
        raise ValueError("the signal never changes level, so it has no falling edge")
    half = 0.5 * (signal.max() + signal.min())
    falling = np.nonzero((signal[:-1] >= half) & (signal[1:] < half))[0]
    if falling.size != 1:
        raise ValueError(f"expected one falling edge, found {falling.size}")
    index = falling[0]
    return float(np.interp(half, [signal[index + 1], signal[index]], [time[index + 1], time[index]]))


def wakeup(folder):
    signals = read_signals(folder / "wakeup.raw", ["time", "v(fw)", "v(hwp)", "v(hwn)", "v(vcmo)", "v(pd_src)"])
    time = signals["time"]
    reference = signals["v(vcmo)"]

    # Start at the 50 % point of pd's falling edge
    start = falling_edge(time, signals["v(pd_src)"])

    outputs = [signals[f"v({name})"] - reference for name in ("fw", "hwp", "hwn")]
    report("time_us", 1e6 * settling_time(time, outputs, start, 1e-3, 1e-6))
    report("fw_settled_mv", 1e3 * window_average(time, outputs[0], time[-1] - 1e-6, time[-1]))


X_SOURCE_CURRENT = "i(@m.xmacro.xcore.xccii.xmpx.msky130_fd_pr__pfet_01v8_lvt[id])"


def conducting_current(device, current):
    """A drain current that ngspice reports positive for a conducting NMOS or PMOS alike."""
    if not current > 0:
        raise ValueError(f"{device} reports a drain current of {current:.4g} A, not a positive one: "
                         "the probe names another device, or the device carries no current")
    return current


def supply(folder):
    signals = read_signals(folder / "supply.raw", ["time", "i(vdd)", X_SOURCE_CURRENT])
    time = signals["time"]
    report("idd_ma", -1e3 * window_average(time, signals["i(vdd)"], time[-1] - 2e-6, time[-1]))
    report("x_quiescent_ua", 1e6 * conducting_current("MPX", window_average(time, signals[X_SOURCE_CURRENT],
                                                                            time[-1] - 2e-6, time[-1])))


def powerdown(folder):
    names = ["time", "i(vdd)", "v(fw)", "v(hwp)", "v(hwn)", "v(vcmo)", "v(vcm)", "v(ref)"]
    signals = read_signals(folder / "powerdown.raw", names)
    time = signals["time"]
    end = time[-1]

    def late(vector):
        return window_average(time, vector, end - 2e-6, end)

    report("idd_ua", -1e6 * late(signals["i(vdd)"]))
    deviations = [late(signals[f"v({name})"] - signals["v(vcmo)"]) for name in ("fw", "hwp", "hwn")]
    report("output_offset_mv", 1e3 * abs(worst(deviations)))
    report("x_current_ua", 1e6 * late(signals["v(vcm)"] - signals["v(ref)"]) / VCM_ROUTE_OHM)


def phase_margin(frequency, loop_output):
    """Phase margin, unity crossing and low-frequency gain of the loop gain T = -loop_output."""
    gain = -loop_output
    magnitude = np.abs(gain)
    if magnitude[0] < 1.0:
        raise ValueError("the loop gain starts below unity")
    above = np.nonzero(magnitude >= 1.0)[0]
    if above[-1] == magnitude.size - 1:
        raise ValueError("the loop gain never crosses unity inside the sweep")
    index = above[-1]
    share = (0.0 - np.log(magnitude[index])) / (np.log(magnitude[index + 1]) - np.log(magnitude[index]))
    if np.real(gain[0]) <= 0 or abs(np.angle(gain[0])) > math.radians(30):
        raise ValueError(f"the loop gain at the lowest frequency is {gain[0]:.3g}, not negative feedback")
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    crossing = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    margin = 180.0 + math.degrees(crossing_phase)
    return margin, crossing, float(np.abs(gain[0]))


def voltage_injection_gain(forward, returned):
    """Loop gain seen by a series voltage source: minus the returned over the forward voltage."""
    return -np.asarray(returned) / np.asarray(forward)


def current_injection_gain(returned):
    """Loop gain seen by a unit shunt current: the returned share over the forward share."""
    returned = np.asarray(returned)
    return returned / (1.0 - returned)


def middlebrook(voltage_gain, current_gain):
    """Loop gain from the voltage and the current injection at the same point (Middlebrook)."""
    voltage_gain = np.asarray(voltage_gain)
    current_gain = np.asarray(current_gain)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


# Each loop's break: forward and returned node of the series source, and its current
LOOPS = {
    "ccii": ("v(xs)", "v(x)", "i(vinject)"),
    "vrect": ("v(xmacro.xbias.vrect_sense)", "v(xmacro.vrect)", "i(v.xmacro.xbias.vloop)"),
}


def injected_loop_gain(folder, loop, case):
    """Loop gain from Middlebrook's voltage and current injections at one break."""
    forward, returned, current_name = LOOPS[loop]
    voltage = read_raw(folder / f"stability_{loop}_{case}_voltage.raw")[-1]
    current = read_raw(folder / f"stability_{loop}_{case}_current.raw")[-1]
    for plot, name in ((voltage, forward), (voltage, returned), (current, current_name)):
        if name not in plot:
            raise ValueError(f"the {loop} loop runs of case {case} have no {name}")
    frequency = np.real(voltage["frequency"])
    if not np.array_equal(frequency, np.real(current["frequency"])):
        raise ValueError(f"the {loop} loop runs of case {case} sweep different frequencies")

    # Return over forward voltage, then the current split at the same point
    voltage_gain = voltage_injection_gain(voltage[forward], voltage[returned])
    current_gain = current_injection_gain(current[current_name])
    return frequency, middlebrook(voltage_gain, current_gain)


def stability(folder):
    margins = []
    for case in ("zero", "positive", "negative"):
        for loop, prefix in (("ccii", ""), ("vrect", "vrect_")):
            frequency, loop_gain = injected_loop_gain(folder, loop, case)
            margin, crossing, dc_gain = phase_margin(frequency, -loop_gain)
            report(f"{prefix}phase_margin_{case}_deg", margin)
            report(f"{prefix}unity_{case}_mhz", crossing / 1e6)
            if loop == "ccii":
                report(f"loop_gain_1mhz_{case}", float(np.interp(FREQUENCY, frequency, np.abs(loop_gain))))
            else:
                report(f"vrect_loop_gain_dc_{case}", dc_gain)
            margins.append(margin)
    report("phase_margin_deg", min(margins))


def fw_flat(folder):
    low = full_wave_average(folder, "fw_flat_low.raw", 200e3, 3)
    high = full_wave_average(folder, "fw_flat_high.raw", 5e6, 8)
    report("fw_200khz_mv", 1e3 * low)
    report("fw_5mhz_mv", 1e3 * high)
    report("droop_db", 20.0 * math.log10(high / low))


BOLTZMANN_OVER_Q = 8.617333e-5
SATURATION_PROBE = re.compile(r"@m\.(?:xmacro\.xcore\.xccii\.)?x(?:shadow_)?(\w+)\.m\S+\[(vds|vdsat|id)\]")
CASES = {"zero": "zero input", "positive": "+100 mV", "negative": "-100 mV"}


def operating_points(plot):
    """Group the saved device quantities of one operating point by device."""
    devices = {}
    for name, vector in plot.items():
        match = SATURATION_PROBE.search(name)
        if match:
            devices.setdefault(match.group(1), {})[match.group(2)] = float(vector[0])
    return devices


def saturation_margin(device, case, point):
    """Vds - Vdsat of one device.

    ngspice reports Vds, Vdsat and Id of a PMOS with the NMOS's signs, so every
    figure of a device in its forward direction is positive. A negative Vds is a
    device that conducts backwards, or a probe with drain and source swapped, and
    fails here rather than being read as a margin.
    """
    missing = [name for name in ("vds", "vdsat") if name not in point]
    if missing:
        raise ValueError(f"{device.upper()} at {case} has no {' or '.join(missing)} probe")
    if point["vds"] < 0:
        raise ValueError(f"{device.upper()} at {case} has Vds {point['vds']:.4g} V: it conducts backwards, "
                         "or its probe has drain and source swapped")
    if point["vdsat"] < 0:
        raise ValueError(f"{device.upper()} at {case} has Vdsat {point['vdsat']:.4g} V, which ngspice never "
                         "reports negative")
    return point["vds"] - point["vdsat"]


def signal_path(device, case):
    """Whether a device carries the signal in this case: MD1 and MD3 only while they conduct."""
    if device == "md1":
        return case != "positive"
    if device == "md3":
        return case != "negative"
    return True


def device_group(device):
    if device.startswith(("mpz", "mnz")):
        return "z_copy"
    if device.startswith("md"):
        return "rectifier"
    if device.startswith("ms"):
        return "cm5"
    return f"cm{device[1]}"


def headroom(folder):
    plots = {case: read_raw(folder / f"headroom_{case}.raw")[-1] for case in CASES}
    values = {case: {name: float(vector[0]) for name, vector in plot.items()} for case, plot in plots.items()}

    # Level of D at rest and at both peaks
    report("d_rest_v", values["zero"]["v(xmacro.xcore.d)"])
    report("d_positive_v", values["positive"]["v(xmacro.xcore.d)"])
    report("d_negative_v", values["negative"]["v(xmacro.xcore.d)"])

    # Least |Vds| - |Vdsat| of each group over the three inputs
    least = {}
    worst = None
    for case, plot in plots.items():
        for device, point in operating_points(plot).items():
            if not signal_path(device, case):
                continue
            margin = saturation_margin(device, CASES[case], point)
            group = device_group(device)
            least[group] = min(least.get(group, margin), margin)
            if worst is None or margin < worst[0]:
                worst = (margin, device, case)
    if worst is None:
        raise ValueError("no device operating points in the headroom raw files")
    for group in sorted(least):
        report(f"{group}_margin_v", least[group])
    print(f"least margin: {worst[1].upper()} at {CASES[worst[2]]}", flush=True)
    report("saturation_margin_v", worst[0])

    # Drains of the diodes MD2 and MD4 against 4 kT/q
    zero = values["zero"]
    md2_vds = zero["v(xmacro.xcore.xrect.va)"] - zero["v(xmacro.xcore.vrect)"]
    md4_vsd = zero["v(xmacro.xcore.vrect)"] - zero["v(xmacro.xcore.xrect.vbd)"]
    four_kt_q = 4 * BOLTZMANN_OVER_Q * (zero["v(temp_c)"] + 273.15)
    report("md2_vds_v", md2_vds)
    report("md4_vsd_v", md4_vsd)
    report("diode_drain_margin_v", min(md2_vds, md4_vsd) - four_kt_q)

    # Idle currents of MD1 and MD3 at zero input
    rest = operating_points(plots["zero"])
    for device in ("md1", "md3"):
        if device not in rest or "id" not in rest[device]:
            raise ValueError(f"the headroom raw file at zero input has no drain current of {device.upper()}")
        report(f"iq_{device}_ua", 1e6 * conducting_current(device.upper(), rest[device]["id"]))

    # Untrimmed lobe balance, without mismatch
    def full_wave(case):
        return values[case]["v(fw)"] - values[case]["v(vcmo)"]

    report("asymmetry_pct", lobe_asymmetry(full_wave("positive"), full_wave("negative"), full_wave("zero")))


BENCHES = {
    "fw_dc": fw_dc,
    "fw_small": fw_small,
    "offset": offset,
    "wakeup": wakeup,
    "supply": supply,
    "powerdown": powerdown,
    "stability": stability,
    "fw_flat": fw_flat,
    "headroom": headroom,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m sansdiode.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    BENCHES[arguments[0]](Path(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
