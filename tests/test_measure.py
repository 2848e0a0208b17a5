"""Measurement tests on waveforms with known answers"""

import math

import numpy as np
import pytest

from sansdiode.measure import (
    MeasureError,
    cycle_average,
    half_cycle_averages,
    ideal_average,
    lobe_asymmetry,
    rectification_errors,
    settling_time,
    window_average,
    worst,
)

AMPLITUDE = 0.1
FREQUENCY = 1e6


def sine_run(cycles=5, points_per_cycle=2000):
    time = np.linspace(0, cycles / FREQUENCY, cycles * points_per_cycle + 1)
    return time, AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)


def test_rectified_sine_averages_to_2a_over_pi():
    time, sine = sine_run()
    average = cycle_average(time, 0.9 + np.abs(sine), FREQUENCY, cycles=4) - 0.9
    assert average == pytest.approx(2 * AMPLITUDE / math.pi, rel=1e-4)
    assert ideal_average(AMPLITUDE) == pytest.approx(0.063662, rel=1e-4)


def test_half_wave_is_half_the_full_wave():
    time, sine = sine_run()
    average = cycle_average(time, np.maximum(sine, 0), FREQUENCY, cycles=4)
    assert average == pytest.approx(AMPLITUDE / math.pi, rel=1e-4)


def test_partial_cycle_is_not_counted():
    time, sine = sine_run()
    # Cut the run a quarter cycle short: the average must still cover whole cycles
    keep = time <= 4.75 / FREQUENCY
    average = cycle_average(time[keep], np.abs(sine[keep]), FREQUENCY, cycles=3, end=4 / FREQUENCY)
    assert average == pytest.approx(2 * AMPLITUDE / math.pi, rel=1e-4)


def test_half_cycles_follow_the_input_edges():
    time, sine = sine_run()
    positive, negative = half_cycle_averages(time, np.maximum(sine, 0), FREQUENCY, cycles=4)
    assert np.mean(positive) == pytest.approx(2 * AMPLITUDE / math.pi, rel=1e-4)
    assert np.mean(negative) == pytest.approx(0, abs=1e-7)


def test_ideal_rectifier_has_no_error():
    time, sine = sine_run()
    reference = np.full_like(time, 0.9)
    outputs = {
        "fw": 0.9 + np.abs(sine),
        "hwp": 0.9 + np.maximum(sine, 0),
        "hwn": 0.9 + np.minimum(sine, 0),
    }
    errors = rectification_errors(time, outputs, reference, AMPLITUDE, FREQUENCY, cycles=4)
    assert len(errors) == 6
    assert abs(worst(errors.values())) < 0.01


def test_swapped_half_wave_outputs_are_caught():
    time, sine = sine_run()
    reference = np.full_like(time, 0.9)
    outputs = {
        "fw": 0.9 + np.abs(sine),
        "hwp": 0.9 + np.minimum(sine, 0),
        "hwn": 0.9 + np.maximum(sine, 0),
    }
    errors = rectification_errors(time, outputs, reference, AMPLITUDE, FREQUENCY, cycles=4)
    assert errors["hwp_positive"] == pytest.approx(-100, abs=0.1)
    assert errors["hwn_negative"] == pytest.approx(100, abs=0.1)


def test_half_gain_is_caught():
    time, sine = sine_run()
    reference = np.full_like(time, 0.9)
    outputs = {
        "fw": 0.9 + 0.5 * np.abs(sine),
        "hwp": 0.9 + np.maximum(sine, 0),
        "hwn": 0.9 + np.minimum(sine, 0),
    }
    errors = rectification_errors(time, outputs, reference, AMPLITUDE, FREQUENCY, cycles=4)
    assert worst(errors.values()) == pytest.approx(-50, abs=0.1)


def test_worst_keeps_sign_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(MeasureError):
        worst([])


def test_lobe_asymmetry_in_both_orders():
    assert lobe_asymmetry(0.102, 0.098, 0.0) == pytest.approx(4.0)
    assert lobe_asymmetry(0.098, 0.102, 0.0) == pytest.approx(-4.0)
    # The zero-input output is removed from each lobe
    assert lobe_asymmetry(0.1022, 0.0982, 0.0002) == pytest.approx(4.0)


def test_lobes_that_do_not_rectify_fail():
    with pytest.raises(MeasureError):
        lobe_asymmetry(-0.1, -0.1, 0.0)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 30e-6, 30001)
    start = 1e-6
    tau = 0.25e-6
    value = np.where(time < start, 0.9, 1.0 - 0.1 * np.exp(-(time - start) / tau))
    settled = settling_time(time, [value, np.full_like(time, 0.9)], start, 1e-3, 1e-6)
    assert settled == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_takes_the_slowest_output_in_both_orders():
    time = np.linspace(0, 30e-6, 30001)
    fast = 1.0 - 0.1 * np.exp(-time / 0.1e-6)
    slow = 1.0 - 0.1 * np.exp(-time / 0.3e-6)
    first = settling_time(time, [fast, slow], 0.0, 1e-3, 1e-6)
    second = settling_time(time, [slow, fast], 0.0, 1e-3, 1e-6)
    assert first == pytest.approx(second)
    assert first == pytest.approx(0.3e-6 * math.log(100), rel=1e-3)


def test_unsettled_waveform_fails():
    time = np.linspace(0, 30e-6, 3001)
    ramp = time / 30e-6
    with pytest.raises(MeasureError):
        settling_time(time, [ramp], 0.0, 1e-3, 1e-6)


def test_window_outside_run_fails():
    time, sine = sine_run()
    with pytest.raises(MeasureError):
        window_average(time, sine, -1e-6, 1e-6)
