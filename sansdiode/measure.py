"""Waveform measurements of the rectifier benches"""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the asked figure."""


def ideal_average(amplitude):
    """Average of a full-wave rectified sine of this peak: 2 A / pi."""
    return 2.0 * amplitude / math.pi


def window_average(time, value, start, stop):
    """Exact time average of a piecewise-linear waveform between two instants."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    span = time[-1] - time[0]
    slack = 1e-9 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    # Cut the window out, with interpolated end points
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def cycle_average(time, value, frequency, cycles, end=None):
    """Average over the last whole cycles before the end of the run."""
    if cycles < 1:
        raise MeasureError("at least one whole cycle is needed")
    period = 1.0 / frequency
    stop = float(time[-1]) if end is None else end
    return window_average(time, value, stop - cycles * period, stop)


def half_cycle_averages(time, value, frequency, cycles, end=None):
    """Averages over the positive and the negative half-cycles of the input sine.

    The input is taken as sin(2 pi f t), so each cycle starts with its positive half
    at a whole multiple of the period. Returns two lists, positive and negative halves.
    """
    period = 1.0 / frequency
    stop = float(time[-1]) if end is None else end
    last = math.floor(stop / period + 1e-9)
    first = last - cycles
    if first < 0:
        raise MeasureError(f"the run holds fewer than {cycles} whole cycles")
    positive = []
    negative = []
    for cycle in range(first, last):
        begin = cycle * period
        positive.append(window_average(time, value, begin, begin + period / 2))
        negative.append(window_average(time, value, begin + period / 2, begin + period))
    return positive, negative


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose the worst from")
    return max(values, key=abs)


def rectification_errors(time, outputs, reference, amplitude, frequency, cycles):
    """Half-cycle errors of hwp, hwn and fw against ideal rectification.

    outputs maps 'fw', 'hwp' and 'hwn' to waveforms; each is read against the
    reference waveform. Errors are in percent of 2 A / pi, one per half-cycle kind.
    """
    ideal = ideal_average(amplitude)
    expected = {
        "fw": (ideal, ideal),
        "hwp": (ideal, 0.0),
        "hwn": (0.0, -ideal),
    }
    errors = {}
    for name, (positive_ideal, negative_ideal) in expected.items():
        if name not in outputs:
            raise MeasureError(f"no waveform for output {name}")
        difference = np.asarray(outputs[name]) - np.asarray(reference)
        positive, negative = half_cycle_averages(time, difference, frequency, cycles)
        errors[f"{name}_positive"] = 100.0 * (np.mean(positive) - positive_ideal) / ideal
        errors[f"{name}_negative"] = 100.0 * (np.mean(negative) - negative_ideal) / ideal
    return errors


def settling_time(time, values, start, tolerance, final_window):
    """Time from start until every waveform stays within tolerance of its final value.

    The final value of each waveform is its average over the last final_window seconds.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or start >= time[-1] - final_window:
        raise MeasureError("the start lies outside the run, or in its final window")
    latest = start
    for value in values:
        value = np.asarray(value, dtype=float)
        final = window_average(time, value, time[-1] - final_window, time[-1])
        outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
        if outside.size == 0:
            continue
        index = outside[-1]
        if time[index] >= time[-1] - final_window:
            raise MeasureError("a waveform is still outside its tolerance in the final window")
        latest = max(latest, _crossing(time, value, final, tolerance, index))
    return latest - start


def _crossing(time, value, final, tolerance, index):
    """Instant after sample index where the waveform enters the tolerance band."""
    before = abs(value[index] - final) - tolerance
    after = abs(value[index + 1] - final) - tolerance
    if after >= 0 or before == after:
        return time[index + 1]
    share = before / (before - after)
    return time[index] + share * (time[index + 1] - time[index])


def lobe_asymmetry(full_wave_positive, full_wave_negative, full_wave_zero):
    """Lobe asymmetry in percent: 100 (lobe_p - lobe_n) / mean of the lobes."""
    lobe_positive = full_wave_positive - full_wave_zero
    lobe_negative = full_wave_negative - full_wave_zero
    mean = 0.5 * (lobe_positive + lobe_negative)
    if mean <= 0:
        raise MeasureError(f"lobes {lobe_positive:g} and {lobe_negative:g} do not rectify")
    return 100.0 * (lobe_positive - lobe_negative) / mean
