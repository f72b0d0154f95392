import numpy as np
import pytest

from lunartone import measure


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def test_period_mean_removes_the_tone():
    t = uneven_time(1e-3, 3000)
    y = 0.25 + 0.1 * np.sin(2 * np.pi * 20e3 * t + 0.3) + 0.02 * np.sin(2 * np.pi * 40e3 * t)
    assert measure.period_mean(t, y, 1e-3) == pytest.approx(0.25, abs=1e-5)


def test_window_mean_of_a_ramp():
    t = uneven_time(2.0, 500)
    assert measure.window_mean(t, 3 * t, 0.5, 1.5) == pytest.approx(3.0, rel=1e-9)


def test_window_outside_data_fails():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(measure.MeasureError):
        measure.period_mean(t, t, 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 5e-4, 4e-4)


def test_line_fit_and_nonlinearity():
    slope, intercept, worst = measure.line_fit([1, 2, 3], [10, 21, 30])
    assert slope == pytest.approx(10)
    assert intercept == pytest.approx(1 / 3)
    assert worst == pytest.approx(2 / 3)
    assert measure.nonlinearity_pct_fs([1, 2, 3], [10, 21, 30]) == pytest.approx(100 * (2 / 3) / (30 + 1 / 3))
    assert measure.nonlinearity_pct_fs([1, 2, 3], [-10, -21, -30]) == pytest.approx(100 * (2 / 3) / (30 + 1 / 3))


def test_line_fit_needs_three_points():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1, 2], [1, 2])


def test_hd3_of_a_known_mixture():
    t = uneven_time(0.6e-3, 20000)
    w = 2 * np.pi * 20e3 * t
    y = 3e-6 + 1e-6 * np.sin(w + 0.4) + 1e-8 * np.sin(3 * w - 1.0) + 5e-8 * np.sin(2 * w)
    assert measure.hd3_dbc(t, y) == pytest.approx(-40.0, abs=0.05)
    first, second = measure.harmonics(t, y, 20e3, (1, 2), 10)
    assert first == pytest.approx(1e-6, rel=1e-3)
    assert second == pytest.approx(5e-8, rel=1e-2)


def test_hd3_needs_ten_periods():
    t = np.linspace(0, 0.2e-3, 1000)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(t, np.sin(2 * np.pi * 20e3 * t))


def injection_runs(frequency, gain, input_impedance, output_impedance):
    """Both injection runs of an amplifier -A(f) with finite input and output impedance."""
    ratio = output_impedance / input_impedance
    # voltage run: vf - vr = 1
    v_forward = 1 / (1 + gain + ratio)
    v_return = v_forward - 1
    voltage = (v_forward, v_return, -v_forward / input_impedance)
    # current run: 1 A into the forward node
    node = 1 / (1 / input_impedance + (1 + gain) / output_impedance)
    current = (node, node, node * (1 + gain) / output_impedance)
    return voltage, current


def test_loop_gain_of_a_loaded_amplifier():
    frequency = np.geomspace(1, 1e6, 61)
    gain = 1e3 / (1 + 1j * frequency / 100)
    voltage, current = injection_runs(frequency, gain, 2e3, 1e3)
    assert np.allclose(measure.loop_gain(voltage, current), gain * 2e3 / 3e3, rtol=1e-9)


def test_loop_gain_rejects_swapped_runs():
    frequency = np.geomspace(1, 1e6, 61)
    voltage, current = injection_runs(frequency, 1e3 / (1 + 1j * frequency / 100), 2e3, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.loop_gain(current, voltage)


def test_crossover_of_an_integrator_with_delay():
    frequency = np.geomspace(10, 1e6, 401)
    delay = 1e-4
    gain = 1e3 / (1j * frequency) * np.exp(-2j * np.pi * frequency * delay)
    unity, margin = measure.crossover(frequency, gain)
    assert unity == pytest.approx(1e3, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 1e3 * delay, abs=0.2)


@pytest.mark.parametrize("turns", [-1, 1])
def test_crossover_ignores_whole_turns_of_phase(turns):
    frequency = np.geomspace(10, 1e6, 401)
    gain = 1e3 / (1j * frequency) * np.exp(-2j * np.pi * frequency * 1e-4)
    phase = np.unwrap(np.angle(gain)) + 2 * np.pi * turns
    _, margin = measure.crossover(frequency, np.abs(gain) * np.exp(1j * phase))
    assert margin == pytest.approx(54, abs=0.2)


def test_crossover_reports_a_negative_margin():
    frequency = np.geomspace(10, 1e6, 401)
    gain = 1e3 / (1j * frequency) * np.exp(-2j * np.pi * frequency * 4e-4)
    assert measure.crossover(frequency, gain)[1] == pytest.approx(90 - 144, abs=0.2)


def test_crossover_needs_a_crossing():
    frequency = np.geomspace(10, 1e3, 50)
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, 1e6 / (1j * frequency))
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, 0.5 / (1 + 1j * frequency))


def test_crossover_of_a_loop_held_low_at_dc():
    frequency = np.geomspace(0.1, 1e8, 401)
    gain = (1j * frequency / 1.0) / (1 + 1j * frequency / 1e3) ** 2
    unity, margin = measure.crossover(frequency, gain)
    assert unity == pytest.approx(1e6, rel=2e-3)
    assert margin == pytest.approx(270 - 2 * np.degrees(np.arctan(1e3)), abs=0.2)


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_crossover_takes_the_worst_crossing(first, second):
    frequency = np.array([1, 2, 3, 4, 5, 6], float)
    magnitude = np.array([10, 10, 0.5, 2, 0.5, 0.5])
    phase = np.radians([-90, first, first, second, second, second])
    unity, margin = measure.crossover(frequency, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(30)
    assert unity == pytest.approx(2 * 1.5 ** (1 / np.log10(20)) if first == -150 else np.sqrt(20), rel=1e-6)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1e-3, 20001)
    y = np.where(t > 1e-4, 2e-6 * (1 - np.exp(-(t - 1e-4) / 5e-5)), 0)
    assert measure.settle_time(t, y, 1e-4, 0.05) == pytest.approx(5e-5 * np.log(20), rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, y, 2e-3, 0.05)


def test_band_rms_of_white_noise():
    frequency = np.geomspace(1, 1e3, 61)
    assert measure.band_rms(frequency, np.full(61, 2e-9), 1, 200) == pytest.approx(2e-9 * np.sqrt(199), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequency, np.ones(61), 0.1, 200)


def test_running_mean_removes_the_tone():
    t = uneven_time(2e-3, 6000)
    y = 0.25 + 0.1 * np.sin(2 * np.pi * 20e3 * t + 0.3) + 0.02 * np.sin(2 * np.pi * 40e3 * t)
    stops = np.linspace(0.1e-3, 2e-3, 39)
    assert measure.running_mean(t, y, stops) == pytest.approx(np.full(39, 0.25), abs=2e-5)
    with pytest.raises(measure.MeasureError):
        measure.running_mean(t, y, [0.03e-3, 1e-3])


def step_response(t, start, tau, depth):
    """A 0.25 V reading that drops by depth at start and recovers with tau, with ripple."""
    recovery = np.where(t < start, 0, depth * np.exp(-np.clip(t - start, 0, None) / tau))
    return 0.25 * (1 - recovery) + 0.08 * np.cos(2 * np.pi * 40e3 * t)


def test_recovery_time_of_an_exponential():
    t = uneven_time(20e-3, 40000)
    y = step_response(t, 10e-3, 1e-3, 0.5)
    # the one-period mean lags an exponential by this factor
    lag = 1e-3 / measure.PERIOD * (np.exp(measure.PERIOD / 1e-3) - 1)
    expected = 1e-3 * np.log(0.5 * lag / 0.02)
    recovery = measure.recovery_time(t, y, 10e-3, 0.02, hold=2e-3)
    assert recovery == pytest.approx(expected, abs=measure.PERIOD / 5)


def test_recovery_time_waits_for_the_last_excursion():
    t = np.linspace(0, 20e-3, 40001)
    level = np.select([t < 10e-3, t < 12e-3, t < 13e-3, t < 14e-3], [0.25, 0.0, 0.25, 0.2625], 0.25)
    # back in the 2% band once 0.6 of a period has passed the end of the 5% excursion
    recovery = measure.recovery_time(t, level, 10e-3, 0.02, hold=2e-3)
    assert recovery == pytest.approx(4e-3 + 0.6 * measure.PERIOD, abs=measure.PERIOD / 5)


def test_recovery_time_of_a_reading_that_never_leaves():
    t = uneven_time(20e-3, 40000)
    assert measure.recovery_time(t, step_response(t, 10e-3, 1e-3, 0.01), 10e-3, 0.02, hold=2e-3) == 0


def test_recovery_time_needs_a_settled_end():
    t = uneven_time(20e-3, 40000)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(t, step_response(t, 10e-3, 5e-3, 0.5), 10e-3, 0.02, hold=2e-3)


def test_phasor_of_a_known_tone():
    t = uneven_time(1.2e-3, 30000)
    y = 0.5 + 2e-3 * np.cos(2 * np.pi * 20e3 * t - 0.6) + 1e-3 * np.sin(2 * np.pi * 40e3 * t)
    value = measure.phasor(t, y, 20e3, 0.1e-3, 1.1e-3)
    assert abs(value) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.6, abs=1e-3)


def test_phasor_needs_whole_periods():
    t = np.linspace(0, 1e-3, 2001)
    with pytest.raises(measure.MeasureError):
        measure.phasor(t, np.sin(2 * np.pi * 20e3 * t), 20e3, 0.0, 0.33e-3)
