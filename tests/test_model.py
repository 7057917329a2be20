import math
import re
from pathlib import Path

import numpy as np
import pytest

from liftslew.errors import MeasurementError
from liftslew.model import (
    BENCH_LOADS,
    FIT_BAND,
    OUT_LEVEL,
    Parameters,
    current_limits,
    error_pct,
    fit_response,
    fit_static,
    input_bias,
    input_capacitance,
    model_netlist,
    response,
    static_error,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# the model_ac testbench's sweep, 20 points a decade from 1 kHz to 3 GHz
FREQUENCY = np.logspace(3, math.log10(3e9), 131)
IN_BAND = (FREQUENCY >= FIT_BAND[0]) & (FREQUENCY <= FIT_BAND[1])

# gm, rout, cout, fz, fp, f2
ZERO_BELOW_POLE = (85e-6, 12e6, 70e-15, 9e6, 25e6, 400e6)
ZERO_ABOVE_POLE = (120e-6, 8e6, 40e-15, 40e6, 15e6, 250e6)


def bench_gains(truth, frequency=FREQUENCY):
    return [response(frequency, load, *truth) for load in BENCH_LOADS]


def parameters(**changes):
    values = dict(
        vos=-0.25e-3, cin=44e-15, ibias=2.5e-12, gm=450e-6, rout=6.3e6, vout0=0.6, cout=25e-15,
        fz=1e9, fp=100e6, f2=85e6, isource=46e-6, isink=36e-6, headroom_top=0.32,
        headroom_bottom=0.22, vsoft=0.061,
    )
    values.update(changes)
    return Parameters(**values)


# open-loop response

def test_response_single_pole_at_unity():
    gm, load = 100e-6, 1e-12
    crossing = gm / (2 * math.pi * load)
    dominant = 1 / (2 * math.pi * 10e6 * load)
    gain = response([1.0, crossing], load, gm, 10e6, 0.0, 1e6, 1e6, 1e15)
    assert abs(gain[0]) == pytest.approx(1000, rel=1e-6)
    assert abs(gain[1]) == pytest.approx(1, rel=1e-6)
    assert np.angle(gain[1], deg=True) == pytest.approx(-math.degrees(math.atan(crossing / dominant)), abs=1e-6)


@pytest.mark.parametrize("truth", [ZERO_BELOW_POLE, ZERO_ABOVE_POLE])
def test_fit_recovers_the_model(truth):
    fitted, worst_db, worst_degrees = fit_response(FREQUENCY, bench_gains(truth))
    assert fitted == pytest.approx(truth, rel=1e-6)
    assert worst_db < 1e-6
    assert worst_degrees < 1e-6


def test_fit_without_pair():
    gm, rout, cout, _, fp, f2 = ZERO_BELOW_POLE
    gains = bench_gains((gm, rout, cout, fp, fp, f2))
    fitted, worst_db, worst_degrees = fit_response(FREQUENCY, gains, pair=False)
    assert fitted[:3] == pytest.approx((gm, rout, cout), rel=1e-6)
    assert fitted[3] == fitted[4]
    assert fitted[5] == pytest.approx(f2, rel=1e-6)
    assert worst_db < 1e-6 and worst_degrees < 1e-6


def test_fit_without_pair_misses_a_pair():
    _, worst_db, worst_degrees = fit_response(FREQUENCY, bench_gains(ZERO_BELOW_POLE), pair=False)
    assert worst_db > 1
    assert worst_degrees > 10


@pytest.mark.parametrize("planted_db, planted_degrees", [(0.3, 0.8), (0.8, 0.3)])
def test_fit_worst_errors(planted_db, planted_degrees):
    light, heavy = bench_gains(ZERO_BELOW_POLE)
    middle = np.flatnonzero(IN_BAND)[40]
    light[middle] *= 10 ** (planted_db / 20)
    heavy[middle] *= np.exp(1j * math.radians(planted_degrees))
    fitted, worst_db, worst_degrees = fit_response(FREQUENCY, [light, heavy])

    # the fit leans a little towards a single bad point
    assert worst_db == pytest.approx(planted_db, rel=0.04)
    assert worst_degrees == pytest.approx(planted_degrees, rel=0.04)

    ratios = np.concatenate([
        response(FREQUENCY[IN_BAND], load, *fitted) / gain[IN_BAND]
        for load, gain in zip(BENCH_LOADS, (light, heavy))
    ])
    assert worst_db == pytest.approx(np.max(np.abs(20 * np.log10(np.abs(ratios)))), rel=1e-9)
    assert worst_degrees == pytest.approx(np.max(np.abs(np.angle(ratios, deg=True))), rel=1e-9)


def test_fit_ignores_points_outside_band():
    light, heavy = bench_gains(ZERO_BELOW_POLE)
    below = np.flatnonzero(FREQUENCY < FIT_BAND[0])[-1]
    above = np.flatnonzero(FREQUENCY > FIT_BAND[1])[0]
    light[below] *= 2
    heavy[above] *= 1j
    fitted, worst_db, worst_degrees = fit_response(FREQUENCY, [light, heavy])
    assert fitted == pytest.approx(ZERO_BELOW_POLE, rel=1e-6)
    assert worst_db < 1e-6 and worst_degrees < 1e-6


def band_sweep(count):
    inside = np.logspace(math.log10(2e4), math.log10(1e8), count)
    return np.concatenate((np.logspace(3, 3.8, 5), inside, np.logspace(8.2, 9.5, 8)))


def test_fit_with_ten_frequencies_in_band():
    frequency = band_sweep(10)
    fitted, _, _ = fit_response(frequency, bench_gains(ZERO_BELOW_POLE, frequency))
    assert fitted == pytest.approx(ZERO_BELOW_POLE, rel=1e-4)


def test_fit_with_nine_frequencies_in_band_raises():
    frequency = band_sweep(9)
    with pytest.raises(MeasurementError, match="fewer than 10"):
        fit_response(frequency, bench_gains(ZERO_BELOW_POLE, frequency))


@pytest.mark.parametrize("which", [0, 1])
def test_fit_with_nan_raises(which):
    gains = bench_gains(ZERO_BELOW_POLE)
    gains[which][60] = np.nan
    with pytest.raises(MeasurementError):
        fit_response(FREQUENCY, gains)


def test_fit_with_missing_points_raises():
    light, heavy = bench_gains(ZERO_BELOW_POLE)
    with pytest.raises(MeasurementError):
        fit_response(FREQUENCY, [light, heavy[:-1]])
    with pytest.raises(MeasurementError):
        fit_response(FREQUENCY, [light])


def test_fit_without_unity_crossing_raises():
    gains = [gain * 1e4 for gain in bench_gains(ZERO_BELOW_POLE)]
    with pytest.raises(MeasurementError, match="unity"):
        fit_response(FREQUENCY, gains)


# input capacitance

def test_input_capacitance_on_grid():
    admittance = 3e-9 - 2j * math.pi * FREQUENCY * 23e-15
    assert input_capacitance(FREQUENCY, admittance) == pytest.approx(23e-15, rel=1e-9)


def test_input_capacitance_between_points():
    frequency = np.logspace(3.03, 9, 120)
    admittance = -2j * math.pi * frequency * 41e-15
    assert input_capacitance(frequency, admittance) == pytest.approx(41e-15, rel=0.005)


@pytest.mark.parametrize("capacitance", [-23e-15, 2e-12])
def test_input_capacitance_not_a_gate_raises(capacitance):
    admittance = -2j * math.pi * FREQUENCY * capacitance
    with pytest.raises(MeasurementError, match="gate"):
        input_capacitance(FREQUENCY, admittance)


def test_input_capacitance_not_swept_raises():
    frequency = np.logspace(6.1, 9, 60)
    with pytest.raises(MeasurementError, match="not swept"):
        input_capacitance(frequency, -2j * math.pi * frequency * 23e-15)


# static transfer

STATIC_TRUTHS = [(1.5e-3, 8e6, 1.02, 0.17, 0.04), (-0.8e-3, 6.3e6, 0.88, 0.22, 0.061)]


def test_static_error_at_out_level():
    level = np.array([OUT_LEVEL, OUT_LEVEL + 0.1])
    difference = static_error(level, 100e-6, 2e-3, 10e6, 1.0, 0.2, 0.05)
    assert difference[0] == pytest.approx(2e-3, abs=1e-15)
    assert difference[1] == pytest.approx(2e-3 - 0.1e-3, rel=1e-3)


@pytest.mark.parametrize("truth", STATIC_TRUTHS)
@pytest.mark.parametrize("falling", [True, False])
def test_fit_static_recovers_the_model(truth, falling):
    level = np.linspace(0.3, 0.9, 121)
    if falling:
        level = level[::-1]
    difference = static_error(level, 90e-6, *truth)
    *fitted, worst = fit_static(level, difference, 90e-6, 1.2)
    assert fitted == pytest.approx(truth, rel=1e-6)
    assert worst < 1e-9


def test_fit_static_worst_error():
    level = np.linspace(0.9, 0.3, 121)
    difference = static_error(level, 90e-6, *STATIC_TRUTHS[0])
    difference[40] += 3e-6
    *_, worst = fit_static(level, difference, 90e-6, 1.2)
    assert worst == pytest.approx(3e-6, rel=0.05)


@pytest.mark.parametrize("low, high", [(0.62, 0.95), (0.2, 0.58), (0.6, 0.9)])
def test_fit_static_missing_out_level_raises(low, high):
    level = np.linspace(high, low, 61)
    difference = static_error(level, 90e-6, *STATIC_TRUTHS[0])
    with pytest.raises(MeasurementError, match="span"):
        fit_static(level, difference, 90e-6, 1.2)


def test_fit_static_short_or_unequal_raises():
    level = np.linspace(0.9, 0.3, 7)
    with pytest.raises(MeasurementError):
        fit_static(level, static_error(level, 90e-6, *STATIC_TRUTHS[0]), 90e-6, 1.2)
    level = np.linspace(0.9, 0.3, 61)
    with pytest.raises(MeasurementError):
        fit_static(level, static_error(level, 90e-6, *STATIC_TRUTHS[0])[1:], 90e-6, 1.2)
    with pytest.raises(MeasurementError):
        fit_static(level, static_error(level, 90e-6, *STATIC_TRUTHS[0]), 0.0, 1.2)


# input bias

@pytest.mark.parametrize("bias", [2.5e-12, -4e-12])
@pytest.mark.parametrize("falling", [True, False])
def test_input_bias_at_out_level(bias, falling):
    level = np.linspace(0.3, 0.9, 24)
    if falling:
        level = level[::-1]
    current = bias + 7e-12 * (level - OUT_LEVEL)
    assert input_bias(level, current) == pytest.approx(bias, rel=1e-9)


def test_input_bias_of_a_microampere_raises():
    level = np.linspace(0.9, 0.3, 61)
    with pytest.raises(MeasurementError, match="leakage"):
        input_bias(level, np.full(level.size, 1e-6))


def test_input_bias_garbled_raises():
    level = np.linspace(0.9, 0.65, 11)
    with pytest.raises(MeasurementError, match="not swept"):
        input_bias(level, np.full(level.size, 1e-12))
    with pytest.raises(MeasurementError):
        input_bias(level[:1], np.full(1, 1e-12))


# current limits

def limit_sweep(isource, isink, gm=5e-3):
    difference = np.linspace(-0.4, 0.4, 161)
    drive = gm * difference
    limit = np.where(drive >= 0, isource, isink)
    source = limit * np.tanh(drive / limit)

    # a shallow peak inside the sweep, not at its end, is the largest current
    source += np.sign(difference) * 0.02 * limit * np.exp(-(((np.abs(difference) - 0.2) / 0.03) ** 2))
    return difference, source


@pytest.mark.parametrize("isource, isink", [(46e-6, 36e-6), (21e-6, 52e-6)])
@pytest.mark.parametrize("falling", [True, False])
def test_current_limits(isource, isink, falling):
    difference, source = limit_sweep(isource, isink)
    if falling:
        difference, source = difference[::-1], source[::-1]
    assert current_limits(difference, source) == pytest.approx((1.02 * isource, 1.02 * isink), rel=1e-6)


def test_current_limits_reversed_sign_raises():
    difference, source = limit_sweep(46e-6, 36e-6)
    with pytest.raises(MeasurementError):
        current_limits(difference, -source)


@pytest.mark.parametrize("side", [1, -1])
def test_current_limits_one_way_raises(side):
    difference, source = limit_sweep(46e-6, 36e-6)
    kept = side * difference >= 0
    with pytest.raises(MeasurementError, match="both ways"):
        current_limits(difference[kept], source[kept])


def test_current_limits_short_raises():
    with pytest.raises(MeasurementError):
        current_limits([-0.1, 0.1], [-1e-6, 1e-6])


# model netlist

def ota_block(text):
    start = text.index(".subckt lift_ota VDD")
    end = text.index(".ends\n", start) + len(".ends\n")
    return text[:start], text[start:end], text[end:]


def test_model_netlist_replaces_only_the_ota():
    text = (CASES / "model_cells.spice").read_text()
    card = parameters()
    before, _, after = ota_block(text)
    model = [
        "* lift_ota: the Verilog-A model",
        ".subckt lift_ota VDD VSS INP INN OUT VBN VCN VCP",
        "nota INP INN OUT VDD VSS lift_ota_fit",
        ".ends",
        card.card("lift_ota_fit"),
    ]
    assert model_netlist(text, card) == before + "\n".join(model) + "\n" + after


def test_parameter_card():
    card = parameters(gm=451.13e-6, fz=1017.2e6).card("lift_ota_fit").split()
    assert card[:3] == [".model", "lift_ota_fit", "lift_ota_va"]
    values = dict(field.split("=") for field in card[3:])
    assert float(values["gm"]) == 451.13e-6
    assert float(values["fz"]) == 1017.2e6
    assert float(values["isink"]) == 36e-6
    declared = re.findall(r"parameter\s+real\s+(\w+)", (ROOT / "model" / "lift_ota.va").read_text())

    # the rail clamp keeps its own values, every other parameter is fitted
    assert list(values) == [name for name in declared if name not in ("grail", "vrail")]
    assert {"grail", "vrail"} <= set(declared)


def test_without_pair():
    single = parameters(fz=1e9, fp=100e6).without_pair()
    assert single.fz == single.fp == 100e6
    assert single.gm == 450e-6


def garble(name):
    text = (CASES / "model_cells.spice").read_text()
    before, block, after = ota_block(text)
    if name == "missing":
        return before + after
    if name == "repeated":
        return text + "\n" + block
    if name == "ports":
        return before + block.replace("OUT VBN VCN VCP", "OUT VBN VCN", 1) + after
    if name == "ends_last":
        return before + after + block.replace(".ends\n", "")
    if name == "ends_inside":
        return before + block.replace(".ends\n", "") + after
    raise ValueError(name)


@pytest.mark.parametrize("case", ["missing", "repeated", "ports", "ends_last", "ends_inside"])
def test_model_netlist_garbled_raises(case):
    with pytest.raises(MeasurementError):
        model_netlist(garble(case), parameters())


# settling error

@pytest.mark.parametrize("model, transistors, expected", [(86.25, 75.0, 15.0), (63.75, 75.0, -15.0)])
def test_error_pct(model, transistors, expected):
    assert error_pct(model, transistors) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("transistors", [0.0, -75.0, float("nan")])
def test_error_pct_without_reference_raises(transistors):
    with pytest.raises(MeasurementError):
        error_pct(80.0, transistors)
