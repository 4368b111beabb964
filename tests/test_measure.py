import math

import numpy as np
import pytest

from cases import records
from lq import measure, response
from lq.measure import MeasurementError

FS = 50e3
PERIOD = 1 / FS


# Sample points

def test_samples_interpolate_linearly():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 10.0, 30.0, 30.0])
    assert np.allclose(measure.samples(time, value, 0.5, 1.0, 3), [5.0, 20.0, 30.0])


@pytest.mark.parametrize("first, count", [(-0.1, 2), (2.5, 2), (0.0, 0), (0.0, 1.5)])
def test_samples_outside_the_record_or_bad_count_raise(first, count):
    with pytest.raises(MeasurementError):
        measure.samples([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], first, 1.0, count)


@pytest.mark.parametrize("time, value", [([0.0, 2.0, 1.0, 3.0], [0.0] * 4), ([0.0, 1.0, 1.0, 3.0], [0.0] * 4),
                                         ([0.0, 1.0, np.nan, 3.0], [0.0] * 4), ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 0.0]),
                                         ([0.0, 1.0, 2.0, 3.0], [0.0] * 3)])
def test_samples_of_a_garbled_record_raise(time, value):
    with pytest.raises(MeasurementError):
        measure.samples(time, value, 0.5, 1.0, 2)


def test_output_current_is_positive_out_of_the_pin():
    assert measure.output_current(1.65 + 0.4, 1.65) == pytest.approx(1e-6)
    assert measure.output_current(1.65 - 0.4, 1.65) == pytest.approx(-1e-6)


# Clock phase

def test_falling_edges_are_found_at_their_middle():
    time, _, _, clock = records.waveform(np.zeros(5), FS)
    edges = measure.falling_edges(time, clock)
    expected = records.CLOCK_DELAY + PERIOD / 2 + records.EDGE / 2 + PERIOD * np.arange(5)
    assert np.allclose(edges, expected, rtol=0, atol=1e-12)


def test_sampling_after_the_rising_edge_reads_the_wrong_phase():
    held = np.arange(10) * 1e-7
    time, iout, vmid, clock = records.waveform(held, FS)
    current = measure.output_current(iout, vmid)
    right = measure.samples(time, current, records.first_instant(FS), PERIOD, 10)
    wrong = measure.samples(time, current, records.first_instant(FS) - PERIOD / 2, PERIOD, 10)
    assert np.allclose(right, held, rtol=0, atol=1e-12)
    assert np.all(np.abs(wrong - held) > 1e-6)


def test_clock_sample_instants_and_phase_check():
    time, _, _, clock = records.waveform(np.zeros(6), FS)
    instants = measure.clock_sample_instants(time, clock, PERIOD)
    assert instants.size == 6
    assert instants[0] == pytest.approx(records.first_instant(FS), abs=1e-12)
    measure.check_phase(time, clock, instants, PERIOD)
    with pytest.raises(MeasurementError, match="output phase"):
        measure.check_phase(time, clock, instants - PERIOD / 2, PERIOD)
    with pytest.raises(MeasurementError, match="apart"):
        measure.clock_sample_instants(time, clock, PERIOD / 2)


def test_a_dead_clock_raises():
    with pytest.raises(MeasurementError, match="never switches"):
        measure.falling_edges([0.0, 1.0, 2.0], [1.2, 1.2, 1.2])


# Sine fit and gain

@pytest.mark.parametrize("phase", [0.0, -math.pi / 2, 2.0, -3.0])
def test_sine_fit_recovers_amplitude_and_phase(phase):
    x = records.tone(25, 1 / 12.5, 0.37e-6, phase, offset=0.1e-6)
    fit = measure.sine_fit(x, 1 / 12.5)
    assert fit.amplitude[1] == pytest.approx(0.37e-6, rel=1e-9)
    assert math.remainder(fit.phase[1] - phase, 2 * math.pi) == pytest.approx(0.0, abs=1e-9)
    assert fit.dc == pytest.approx(0.1e-6, rel=1e-9)


def test_sine_and_cosine_fit_alike():
    angle = 2 * np.pi * np.arange(100) / 50
    cosine, sine = measure.sine_fit(np.cos(angle), 1 / 50), measure.sine_fit(np.sin(angle), 1 / 50)
    assert cosine.amplitude[1] == pytest.approx(1.0, rel=1e-12)
    assert sine.amplitude[1] == pytest.approx(1.0, rel=1e-12)
    assert sine.phase[1] == pytest.approx(-math.pi / 2, abs=1e-12)


def test_gain_is_the_same_for_any_phase():
    gains = [measure.gain_db(records.tone(25, 0.08, 0.5e-6 * 0.7222, phase), 0.5e-6, 0.08) for phase in (0.0, 1.0, -2.5)]
    assert gains == pytest.approx([20 * math.log10(0.7222)] * 3, abs=1e-9)


def test_gain_catches_a_factor_of_two():
    assert measure.gain_db(records.tone(25, 0.08, 1e-6), 0.5e-6, 0.08) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(records.tone(25, 0.08, 0.25e-6), 0.5e-6, 0.08) == pytest.approx(-6.0206, abs=1e-4)


def test_gain_of_the_ideal_filter_against_the_response():
    # Steady-state output of the quantized filter, computed by running the difference equations.
    from scipy import signal

    numerator, denominator = response.coefficients()
    drive = records.tone(40 + 25, 0.08, 0.5e-6, 0.4)
    output = signal.lfilter(numerator, denominator, drive)[-25:]
    assert measure.gain_db(output, 0.5e-6, 0.08) == pytest.approx(response.gain_db(0.08), abs=0.02)


def test_non_coherent_record_raises():
    with pytest.raises(MeasurementError, match="not coherent"):
        measure.sine_fit(records.tone(24, 0.08, 1.0), 0.08)


@pytest.mark.parametrize("x", [np.full(25, 0.3), np.r_[records.tone(24, 0.08, 1.0), np.nan], np.ones(5)])
def test_constant_nan_or_short_record_raises(x):
    with pytest.raises(MeasurementError):
        measure.sine_fit(x, 0.08 if x.size == 25 else 0.2)


def test_garbled_record_raises_on_its_residual():
    garbled = records.tone(100, 0.02, 1.0) + np.random.default_rng(7).normal(0, 1.0, 100)
    with pytest.raises(MeasurementError, match="residual"):
        measure.sine_fit(garbled, 0.02)
    truncated = records.tone(100, 0.02, 1.0)
    truncated[60:] = 0.0
    with pytest.raises(MeasurementError, match="residual"):
        measure.sine_fit(truncated, 0.02)


def test_frequency_out_of_range_raises():
    for f_over_fs in (0.0, 0.5, -0.1):
        with pytest.raises(MeasurementError):
            measure.sine_fit(records.tone(100, 0.02, 1.0), f_over_fs)


def test_harmonic_that_folds_onto_dc_cannot_be_fitted():
    with pytest.raises(MeasurementError, match="folds onto DC"):
        measure.sine_fit(records.tone(20, 0.25, 1.0), 0.25, harmonics=[1, 4])
    with pytest.raises(MeasurementError, match="folds onto harmonic 1"):
        measure.sine_fit(records.tone(20, 0.25, 1.0), 0.25, harmonics=3)


def test_bad_input_amplitude_raises():
    for amplitude in (0.0, -1e-6, float("nan")):
        with pytest.raises(MeasurementError):
            measure.gain_db(records.tone(25, 0.08, 1.0), amplitude, 0.08)


# THD

def test_thd_of_known_harmonics():
    one = records.tone(100, 0.02, 0.5e-6, 0.7, harmonics=[(3, 0.01)])
    assert measure.thd_dbc(one, 0.02) == pytest.approx(-40.0, abs=1e-6)
    two = records.tone(100, 0.02, 0.5e-6, harmonics=[(2, 0.005), (7, 0.005)])
    assert measure.thd_dbc(two, 0.02) == pytest.approx(10 * math.log10(2 * 0.005 ** 2), abs=1e-6)


def test_thd_catches_a_factor_of_two_in_the_harmonic():
    small = measure.thd_dbc(records.tone(100, 0.02, 1.0, harmonics=[(2, 0.01)]), 0.02)
    large = measure.thd_dbc(records.tone(100, 0.02, 1.0, harmonics=[(2, 0.02)]), 0.02)
    assert large - small == pytest.approx(6.0206, abs=1e-6)


def test_thd_ignores_dc_and_phase():
    shifted = records.tone(100, 0.02, 1.0, 2.2, harmonics=[(5, 0.01)], offset=0.3)
    assert measure.thd_dbc(shifted, 0.02) == pytest.approx(-40.0, abs=1e-6)


def test_thd_folds_harmonics_above_nyquist():
    # f = 0.4 fs: the 2nd harmonic is seen at 0.2 fs and the 3rd at 0.2 fs as well, counted once there.
    x = records.tone(10, 0.4, 1.0, harmonics=[(2, 0.01)])
    assert measure.thd_dbc(x, 0.4, harmonics=3) == pytest.approx(-40.0, abs=1e-6)


def test_thd_leaves_out_a_harmonic_on_dc():
    # At f = fs/5 the 5th harmonic folds onto DC and the 4th onto the tone: neither may count.
    x = records.tone(20, 0.2, 1.0, harmonics=[(2, 0.01)], offset=0.5)
    assert measure.thd_dbc(x, 0.2, harmonics=5) == pytest.approx(-40.0, abs=1e-6)


def test_thd_of_a_harmonic_at_nyquist_counts_its_sampled_power():
    # 0.01 * (-1)^n has a mean square of 1e-4 against 0.5 for the unit tone.
    x = np.cos(2 * np.pi * 0.25 * np.arange(40)) + 0.01 * (-1.0) ** np.arange(40)
    assert measure.thd_dbc(x, 0.25) == pytest.approx(10 * math.log10(1e-4 / 0.5), abs=1e-6)


def test_thd_of_a_non_coherent_record_raises():
    with pytest.raises(MeasurementError, match="not coherent"):
        measure.thd_dbc(records.tone(99, 0.02, 1.0), 0.02)


# Step response

def ideal_step(amplitude=1e-6, baseline=0.0, count=80):
    return baseline + amplitude * response.step_response(count)


def test_step_figures_of_the_ideal_response():
    step = ideal_step()
    assert measure.fs_over_fo(step, 0.0) == pytest.approx(12.374, abs=0.01)
    assert measure.settle_cycles(step, 0.0) == 21
    assert measure.tail_pp(step) == pytest.approx(0.466e-9, abs=0.005e-9)
    assert measure.step_final(step) == pytest.approx(1e-6, rel=1e-4)
    assert measure.overshoot(step, 0.0) == pytest.approx(0.12, abs=1e-3)


def test_step_figures_do_not_depend_on_sign_or_baseline():
    falling = ideal_step(-1e-6, 0.2e-6)
    assert measure.fs_over_fo(falling, 0.2e-6) == pytest.approx(12.374, abs=0.01)
    assert measure.settle_cycles(falling, 0.2e-6) == 21
    assert measure.overshoot(falling, 0.2e-6) == pytest.approx(0.12, abs=1e-3)


def test_fs_over_fo_catches_a_factor_of_two():
    # Every second sample of the ideal response is a filter of twice the relative bandwidth.
    fast = ideal_step(count=160)[1::2]
    assert measure.fs_over_fo(fast, 0.0) == pytest.approx(12.374 / 2, abs=0.1)


def test_fs_over_fo_needs_the_baseline():
    # A baseline mistaken for the first sample drops h[0] and moves the cut-off.
    step = ideal_step()
    assert abs(measure.fs_over_fo(step, 0.3e-6) - 12.374) > 0.5


def test_settle_counts_the_last_excursion_in_either_order():
    step = np.ones(80)
    step[[10, 35]] = [1.5, 1.02]
    assert measure.settle_cycles(step, 0.0) == 36
    step = np.ones(80)
    step[[10, 35]] = [1.02, 1.5]
    assert measure.settle_cycles(step, 0.0) == 36
    step[35] = 1.009
    assert measure.settle_cycles(step, 0.0) == 11


def test_tail_is_peak_to_peak_of_cycles_40_to_79():
    step = np.ones(90)
    step[39], step[45], step[60], step[80] = 5.0, 1.003, 0.998, 7.0
    assert measure.tail_pp(step) == pytest.approx(0.005, abs=1e-12)


@pytest.mark.parametrize("step, baseline", [(np.ones(79), 0.0), (np.r_[np.ones(79), np.nan], 0.0),
                                            (np.ones(80), float("nan")), (np.zeros(80), 0.0)])
def test_short_or_garbled_step_raises(step, baseline):
    with pytest.raises(MeasurementError):
        measure.settle_cycles(step, baseline)


def test_step_that_never_settles_raises():
    with pytest.raises(MeasurementError, match="last sample"):
        measure.settle_cycles(np.linspace(0.0, 2.0, 80), 0.0)


def test_fs_over_fo_needs_60_samples():
    with pytest.raises(MeasurementError):
        measure.fs_over_fo(ideal_step(count=59), 0.0)
    assert measure.fs_over_fo(ideal_step(count=60), 0.0) == pytest.approx(12.374, abs=0.01)


# bias settling

def test_settle_time_of_an_exponential_is_ln100_tau():
    time = np.linspace(0, 200e-6, 20001)
    tau = 4e-6
    value = 1.1 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    settled = measure.settle_time(time, value, 10e-6)
    assert settled == pytest.approx(np.log(100) * tau, rel=0.01)


def test_settle_time_catches_twice_the_time_constant():
    time = np.linspace(0, 200e-6, 20001)
    fast = measure.settle_time(time, 1 - np.exp(-time / 4e-6), 0)
    slow = measure.settle_time(time, 1 - np.exp(-time / 8e-6), 0)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settle_time_counts_from_the_start_given():
    time = np.linspace(0, 200e-6, 20001)
    value = 1 - np.exp(-np.clip(time - 50e-6, 0, None) / 4e-6)
    assert measure.settle_time(time, value, 50e-6) == pytest.approx(np.log(100) * 4e-6, rel=0.01)


def test_settle_time_refuses_a_record_still_moving_at_its_end():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, 1 - np.exp(-time / 8e-6), 0)


def test_settle_time_refuses_nan():
    time = np.linspace(0, 200e-6, 201)
    value = np.ones(201)
    value[7] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, value, 0)
