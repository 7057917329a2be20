import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from liftslew.errors import MeasurementError
from liftslew.measure import (
    dc_gain_db,
    first_crossing,
    full_scale_error_pct,
    kick,
    mean_power,
    parse_number,
    parse_pwl,
    phase_margin,
    pole_frequency,
    pwl_charge,
    ready_time,
    settling_time,
    slew_rate,
    step_across,
    straight_line,
    unity_gain_frequency,
    worst,
)
from synthetic import two_pole_loop

CASES = Path(__file__).parent / "cases"
BAND = 0.25e-3


def settling_record(amplitude, tau, start=250e-9, delay=10e-9, final=0.6):
    t = np.arange(0, 1001) * 1e-9
    elapsed = np.clip(t - start - delay, 0, None)
    return t, final + amplitude * np.exp(-elapsed / tau)


# settling

@pytest.mark.parametrize("amplitude, tau", [(0.25, 20e-9), (-0.25, 35e-9), (0.1, 50e-9)])
def test_settling_of_exponential(amplitude, tau):
    t, out = settling_record(amplitude, tau)
    expected = 10e-9 + tau * math.log(abs(amplitude) / BAND)
    assert settling_time(t, out, 250e-9, 940e-9, BAND) == pytest.approx(expected, rel=2e-3)


def test_settling_finds_last_exit():
    t, out = settling_record(0.25, 20e-9)
    glitch_start = 700e-9
    fine = np.linspace(glitch_start, glitch_start + 4e-9, 41)
    t = np.union1d(t, fine)
    out = np.interp(t, *settling_record(0.25, 20e-9))
    out += 1.2e-3 * np.clip(1 - np.abs(t - glitch_start - 2e-9) / 2e-9, 0, None)
    expected = glitch_start + 2e-9 + 2e-9 * (1 - BAND / 1.2e-3) - 250e-9
    assert settling_time(t, out, 250e-9, 940e-9, BAND) == pytest.approx(expected, abs=20e-12)


def test_settling_inside_band_is_zero():
    t = np.linspace(0, 1e-6, 101)
    out = 0.6 + 0.1e-3 * np.sin(t / 50e-9)
    assert settling_time(t, out, 250e-9, 940e-9, BAND) == 0.0


@pytest.mark.parametrize(
    "start, reference, band",
    [(250e-9, 1.2e-6, BAND), (-1e-9, 940e-9, BAND), (940e-9, 250e-9, BAND), (250e-9, 940e-9, 0.0)],
)
def test_settling_undecided_raises(start, reference, band):
    t, out = settling_record(0.25, 20e-9)
    with pytest.raises(MeasurementError):
        settling_time(t, out, start, reference, band)


# slew

def ramp_record(slope, start=260e-9, swing=0.3, level=0.6):
    t = np.arange(0, 1001) * 0.5e-9
    excursion = np.clip(slope * (t - start), -swing, swing)
    return t, level + np.where(t > start, excursion, 0.0)


@pytest.mark.parametrize("slope, full_scale", [(-23e6, -0.25), (37e6, 0.25)])
def test_slew_of_ramp(slope, full_scale):
    t, out = ramp_record(slope)
    assert slew_rate(t, out, 259e-9, full_scale) == pytest.approx(abs(slope), rel=1e-9)


@pytest.mark.parametrize("slope, full_scale", [(-23e6, 0.25), (37e6, -0.25)])
def test_slew_against_the_edge_raises(slope, full_scale):
    t, out = ramp_record(slope)
    with pytest.raises(MeasurementError):
        slew_rate(t, out, 259e-9, full_scale)


@pytest.mark.parametrize("full_scale, tau", [(0.25, 4e-9), (-0.25, 7e-9)])
def test_slew_of_exponential_edge(full_scale, tau):
    t = np.arange(0, 2001) * 0.05e-9
    elapsed = np.clip(t - 20e-9, 0, None)
    out = 0.6 + full_scale * (1 - np.exp(-elapsed / tau))
    expected = 0.6 * abs(full_scale) / (tau * math.log(4))
    assert slew_rate(t, out, 19e-9, full_scale) == pytest.approx(expected, rel=0.005)


def test_slew_custom_levels():
    t, out = ramp_record(-23e6)
    assert slew_rate(t, out, 259e-9, -0.25, low=0.1, high=0.9) == pytest.approx(23e6, rel=1e-9)


def test_slew_short_swing_raises():
    t, out = ramp_record(37e6, swing=0.15)
    with pytest.raises(MeasurementError, match="rise through"):
        slew_rate(t, out, 259e-9, 0.25)


def test_slew_search_stops():
    t, out = ramp_record(-23e6, start=450e-9)
    assert slew_rate(t, out, 259e-9, -0.25) == pytest.approx(23e6, rel=1e-9)
    with pytest.raises(MeasurementError):
        slew_rate(t, out, 259e-9, -0.25, t_stop=400e-9)


def test_first_crossing_rising_and_falling():
    t = np.linspace(0, 10e-9, 11)
    y = np.concatenate((np.linspace(0, 1, 6), np.linspace(0.8, 0, 5)))
    assert first_crossing(t, y, 0.5, 0.0, 1) == pytest.approx(2.5e-9)
    assert first_crossing(t, y, 0.4, 6e-9, -1) == pytest.approx(8e-9)
    with pytest.raises(MeasurementError, match="already past"):
        first_crossing(t, y, 0.5, 0.0, -1)


# pedestal

def test_step_across_edge():
    t = np.arange(0, 401) * 1e-9
    out = 0.6 + np.interp(t, [250e-9, 252e-9], [0, 1.5e-3])
    out -= np.interp(t, [259.5e-9, 300e-9], [0, 0.2])
    assert step_across(t, out, 250e-9) == pytest.approx(1.5e-3, rel=1e-6)
    assert step_across(t, -out, 250e-9) == pytest.approx(-1.5e-3, rel=1e-6)
    with pytest.raises(MeasurementError):
        step_across(t, out, 395e-9)


# startup

def startup_record(stop=3e-6):
    t = np.arange(0, round(stop / 1e-9) + 1) * 1e-9
    elapsed = np.clip(t - 0.95e-6, 0, None)
    return t, 0.6 - 0.6 * np.exp(-elapsed / 50e-9)


def test_ready_of_exponential():
    t, out = startup_record()
    expected = 0.05e-6 + 50e-9 * math.log(0.6 / 2e-3)
    assert ready_time(t, out, 0.9e-6) == pytest.approx(expected, rel=0.01)


def test_ready_short_record_raises():
    t, out = startup_record(stop=1.4e-6)
    with pytest.raises(MeasurementError, match="steady"):
        ready_time(t, out, 0.9e-6)
    assert ready_time(t, out, 0.9e-6, hold=100e-9) > 0.3e-6


def test_ready_steady_is_zero():
    t = np.linspace(0, 3e-6, 301)
    out = np.full_like(t, 0.6)
    assert ready_time(t, out, 0.9e-6) == 0.0
    with pytest.raises(MeasurementError):
        ready_time(t, out, 3.5e-6)


# power

def test_mean_power_of_constant_current():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, -50e-6)
    assert mean_power(t, current, 1.2, 0.2e-6, 0.8e-6) == pytest.approx(60e-6, rel=1e-9)
    assert mean_power(t, -current, 1.2, 0.2e-6, 0.8e-6, delivered_sign=1) == pytest.approx(60e-6)


def test_mean_power_uses_window():
    t = np.arange(0, 2001) * 1e-9
    current = np.where(t < 1e-6, -10e-6, -30e-6)
    assert mean_power(t, current, 1.2, 0.5e-6, 1.5e-6) == pytest.approx(24e-6, rel=1e-3)
    assert mean_power(t, current, 1.2, 1.2e-6, 1.8e-6) == pytest.approx(36e-6, rel=1e-9)


def test_mean_power_trapezoid_of_triangle():
    t = np.linspace(0, 1e-6, 11)
    current = -100e-6 * np.interp(t, [0, 0.5e-6, 1e-6], [0, 1, 0])
    assert mean_power(t, current, 1.0, 0, 1e-6) == pytest.approx(50e-6, rel=1e-9)


@pytest.mark.parametrize(
    "sign, vdd, t0, t1",
    [(1, 1.2, 0.0, 1e-6), (-1, 0.0, 0.0, 1e-6), (-1, 1.2, 0.0, 2e-6), (-1, 1.2, 0.5e-6, 0.5e-6), (2, 1.2, 0.0, 1e-6)],
)
def test_mean_power_bad_inputs_raise(sign, vdd, t0, t1):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        mean_power(t, np.full_like(t, -50e-6), vdd, t0, t1, delivered_sign=sign)


# full scale

def test_full_scale_error():
    assert full_scale_error_pct(0.85, 0.35, 200e-15, 0.8e-12) == pytest.approx(0.0, abs=1e-9)
    assert full_scale_error_pct(0.85, 0.35, 200e-15, 0.816e-12) == pytest.approx(2.0, rel=1e-9)
    assert full_scale_error_pct(0.849, 0.352, 200e-15, 0.8e-12) == pytest.approx(-0.6, rel=1e-9)
    assert full_scale_error_pct(0.35, 0.85, 200e-15, 0.8e-12) == pytest.approx(-200.0, rel=1e-9)


@pytest.mark.parametrize("charge, cf", [(200e-15, 0.0), (200e-15, -0.8e-12), (0.0, 0.8e-12), (200e-15, float("nan"))])
def test_full_scale_bad_inputs_raise(charge, cf):
    with pytest.raises(MeasurementError):
        full_scale_error_pct(0.85, 0.35, charge, cf)


# kicks and straight lines

KICK_TIME = np.arange(0, 2001) * 0.5e-9


def line_with_bump(height, center=400e-9, rest=0.45):
    return rest + height * np.clip(1 - np.abs(KICK_TIME - center) / 20e-9, 0, None)


@pytest.mark.parametrize("height", [25e-3, -76e-3])
def test_kick_keeps_its_sign(height):
    assert kick(KICK_TIME, line_with_bump(height), 100e-9, 300e-9, 900e-9) == pytest.approx(height, rel=1e-9)


def test_kick_is_taken_from_the_rest_read():
    # a 3 mV offset held from 250 to 300 ns must not move the reference
    line = line_with_bump(-20e-3) + 3e-3 * ((KICK_TIME > 250e-9) & (KICK_TIME < 300e-9))
    assert kick(KICK_TIME, line, 240e-9, 310e-9, 900e-9) == pytest.approx(-20e-3, rel=1e-9)
    assert kick(KICK_TIME, line, 299e-9, 310e-9, 900e-9) == pytest.approx(-23e-3, rel=1e-9)


def test_kick_outside_the_window_does_not_count():
    line = line_with_bump(-20e-3) + line_with_bump(50e-3, center=950e-9) - 0.45
    assert kick(KICK_TIME, line, 100e-9, 300e-9, 900e-9) == pytest.approx(-20e-3, rel=1e-9)


def test_kick_window_outside_the_record_raises():
    with pytest.raises(MeasurementError, match="outside the record"):
        kick(KICK_TIME, line_with_bump(0.01), 100e-9, 300e-9, 2e-6)


def test_straight_line_residuals_of_a_known_bow():
    charge = np.linspace(-200e-15, 200e-15, 11)
    bow = 1e24 * (charge ** 2 - np.mean(charge ** 2))
    slope, intercept, residuals = straight_line(charge, 0.6 - charge / 0.8e-12 + bow)
    assert slope == pytest.approx(-1 / 0.8e-12, rel=1e-9)
    assert intercept == pytest.approx(0.6, abs=1e-12)
    np.testing.assert_allclose(residuals, bow, atol=1e-12)
    assert np.max(np.abs(residuals)) == pytest.approx(1e24 * 2.4e-26, rel=1e-9)


@pytest.mark.parametrize(
    "x, y, message",
    [
        ([1, 2], [1, 2], "at least 3"),
        ([1, 2, 3], [1, 2], "abscissae"),
        ([1, 1, 1], [1, 2, 3], "same abscissa"),
        ([1, 2, 3], [1, float("nan"), 3], "NaN"),
    ],
)
def test_straight_line_refusals(x, y, message):
    with pytest.raises(MeasurementError, match=message):
        straight_line(x, y)


# worst

@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.3, -0.5], -0.5),
        ([-0.5, 0.3], -0.5),
        ([0.7, -0.4], 0.7),
        ([-0.4, 0.7], 0.7),
        ([1.0], 1.0),
    ],
)
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_with_key():
    assert worst([-3.0, 2.0], key=lambda value: value) == 2.0
    assert worst([2.0, -3.0], key=lambda value: -value) == -3.0


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("nan"), 0.1]])
def test_worst_undecided_raises(values):
    with pytest.raises(MeasurementError):
        worst(values)


# stimulus

@pytest.mark.parametrize(
    "text, value",
    [
        ("10", 10.0),
        ("-3u", -3e-6),
        ("4uA", 4e-6),
        ("260ns", 260e-9),
        ("1.2595us", 1.2595e-6),
        ("2.5m", 2.5e-3),
        ("1mA", 1e-3),
        ("1meg", 1e6),
        ("3MEG", 3e6),
        ("1megohm", 1e6),
        ("1.5k", 1.5e3),
        ("2g", 2e9),
        ("1t", 1e12),
        ("5f", 5e-15),
        ("7p", 7e-12),
        ("1e-9", 1e-9),
        ("2.5e3k", 2.5e6),
        (".5n", 0.5e-9),
        ("10s", 10.0),
    ],
)
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "u", "{cf}", "1-2"])
def test_parse_number_garbage_raises(text):
    with pytest.raises(MeasurementError):
        parse_number(text)


@pytest.mark.parametrize("name", ["Icol", "icol", "ICOL"])
def test_parse_pwl_with_continuation(name):
    points = parse_pwl((CASES / "deck.cir").read_text(), name)
    expected = [
        (0, 0), (259.5e-9, 0), (260e-9, 4e-6), (1.2595e-6, 4e-6),
        (1.26e-6, -4e-6), (2.26e-6, -4e-6), (3e-6, -4e-6),
    ]
    assert len(points) == len(expected)
    for point, reference in zip(points, expected):
        assert point == pytest.approx(reference, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("Ibias", "no PWL"),
        ("Iexpr", "braces"),
        ("Idelay", "delay"),
        ("Itwice", "2 times"),
        ("Imissing", "not in the deck"),
        ("Vdd", "not the name of a current source"),
    ],
)
def test_parse_pwl_refusals(name, message):
    with pytest.raises(MeasurementError, match=message):
        parse_pwl((CASES / "deck.cir").read_text(), name)


def test_pulse_charge_from_deck():
    points = parse_pwl((CASES / "deck.cir").read_text(), "ipulse")
    assert pwl_charge(points) == pytest.approx(200e-15, rel=1e-9, abs=0)


def test_pwl_charge_windows():
    points = [(10e-9, 0), (11e-9, 4e-6), (60e-9, 4e-6), (61e-9, 0)]
    assert pwl_charge(points) == pytest.approx(200e-15, rel=1e-9, abs=0)
    assert pwl_charge(points, 0, 35.5e-9) == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert pwl_charge(points, 10.5e-9, 11e-9) == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert pwl_charge([(10e-9, 1e-6), (20e-9, 4e-6)], 0, 30e-9) == pytest.approx(
        10e-15 + 25e-15 + 40e-15, rel=1e-9, abs=0
    )
    assert pwl_charge([(0, 0), (1e-9, 4e-6), (1e-9, -4e-6), (2e-9, -4e-6)]) == pytest.approx(-2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "points, t0, t1",
    [([], None, None), ([(0, 1e-6)], None, None), ([(0, 0), (1e-9, 1e-6)], 1e-9, 0), ([(1e-9, 0), (0, 1e-6)], None, None)],
)
def test_pwl_charge_bad_inputs_raise(points, t0, t1):
    with pytest.raises(MeasurementError):
        pwl_charge(points, t0, t1)


# loop

FREQ = np.logspace(2, 10, 8 * 40 + 1)


def expected_loop(dc_gain, poles):
    def excess(freq):
        return abs(two_pole_loop(freq, dc_gain, poles)) - 1

    crossover = brentq(excess, 1e2, 1e10, xtol=1e-6, rtol=1e-12)
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles)
    return crossover, margin


@pytest.mark.parametrize(
    "dc_gain, poles",
    [(1000, (1e4, 50e6)), (3000, (2e3, 20e6)), (1e4, (1e3, 1e6, 2e6))],
)
def test_phase_margin_of_known_loop(dc_gain, poles):
    crossover, margin = expected_loop(dc_gain, poles)
    gain = two_pole_loop(FREQ, dc_gain, poles)
    measured_crossover, measured_margin = phase_margin(FREQ, gain)
    assert measured_crossover == pytest.approx(crossover, rel=0.01)
    assert measured_margin == pytest.approx(margin, abs=0.5)
    assert phase_margin(FREQ, -gain, inverted=True) == pytest.approx((measured_crossover, measured_margin))


def test_phase_margin_cases_differ():
    first = phase_margin(FREQ, two_pole_loop(FREQ, 1000, (1e4, 50e6)))[1]
    second = phase_margin(FREQ, two_pole_loop(FREQ, 1000, (1e4, 5e6)))[1]
    assert 60 < first < 80
    assert 20 < second < 40


def test_three_pole_margin_is_negative():
    margin = phase_margin(FREQ, two_pole_loop(FREQ, 1e4, (1e3, 1e6, 2e6)))[1]
    assert margin < 0


def test_phase_margin_refusals():
    gain = two_pole_loop(FREQ, 1000, (1e4, 50e6))
    with pytest.raises(MeasurementError, match="inverted"):
        phase_margin(FREQ, -gain)
    with pytest.raises(MeasurementError, match="starts below 1"):
        phase_margin(FREQ, gain / 5000)
    with pytest.raises(MeasurementError, match="does not fall"):
        phase_margin(FREQ[:100], gain[:100])
    with pytest.raises(MeasurementError):
        phase_margin(FREQ[::-1], gain[::-1])
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, gain[:-1])


def test_dc_gain_and_unity_gain():
    gain = two_pole_loop(FREQ, 1000, (1e4, 50e6))
    assert dc_gain_db(FREQ, gain) == pytest.approx(60.0, abs=1e-3)
    integrator = 123.4e6 / (1j * FREQ)
    assert unity_gain_frequency(FREQ, integrator) == pytest.approx(123.4e6, rel=1e-9)
    assert dc_gain_db(FREQ, integrator) == pytest.approx(20 * math.log10(123.4e6 / 100), rel=1e-12)
    with pytest.raises(MeasurementError):
        unity_gain_frequency(FREQ, integrator * 1e3)
    with pytest.raises(MeasurementError):
        dc_gain_db(FREQ, np.zeros_like(integrator))


def test_pole_frequency_of_one_pole():
    for pole, scale in ((68e6, 46e3), (21e6, -0.3)):
        response = scale / (1 + 1j * FREQ / pole)
        assert pole_frequency(FREQ, response) == pytest.approx(pole, rel=1e-3)


def test_pole_frequency_takes_the_lower_of_two_poles():
    for first, second in ((30e6, 300e6), (300e6, 30e6)):
        response = 1 / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))
        assert pole_frequency(FREQ, response) == pytest.approx(29.8e6, rel=1e-2)


def test_pole_frequency_refusals():
    with pytest.raises(MeasurementError, match="does not fall"):
        pole_frequency(FREQ, np.full(FREQ.size, 2.0))
    with pytest.raises(MeasurementError):
        pole_frequency(FREQ, np.full(FREQ.size - 1, 2.0))
    with pytest.raises(MeasurementError):
        pole_frequency(FREQ, np.where(FREQ > 1e6, np.nan, 1.0))
