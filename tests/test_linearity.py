import random

import numpy as np
import pytest

from liftslew import linearity
from liftslew.errors import MeasurementError
from synthetic import write_table

CHARGES = np.arange(-20, 21) * 10e-15
VDD = 1.2

# 1.25 V/pC falling from 0.6 V, spanning 0.5 V over the sweep
SLOPE = -1.25e12
SPAN = 0.5


def bowed(bow):
    """The line plus bow times the square of the step number. Over 41 steps
    the squares average 140, so the ends lie 260 bows above the fitted line
    and the centre 140 below it."""
    steps = CHARGES / 10e-15
    return 0.6 + SLOPE * CHARGES + bow * steps**2


# integral nonlinearity

def test_straight_line_has_no_nonlinearity():
    line = linearity.integral_nonlinearity(CHARGES, 0.6 + SLOPE * CHARGES)
    assert line["slope"] == pytest.approx(SLOPE)
    assert line["intercept"] == pytest.approx(0.6)
    assert line["span"] == pytest.approx(SPAN)
    assert line["inl_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bow, high, low", [(1e-6, 260, -140), (-1e-6, 140, -260)])
def test_bow_on_a_line(bow, high, low):
    line = linearity.integral_nonlinearity(CHARGES, bowed(bow))
    scale = abs(bow) / SPAN * 100
    assert line["slope"] == pytest.approx(SLOPE)
    assert line["inl_high_pct"] == pytest.approx(high * scale)
    assert line["inl_low_pct"] == pytest.approx(low * scale)
    assert line["inl_pct"] == pytest.approx(260 * scale)
    assert abs(line["inl_at"]) == pytest.approx(200e-15)


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_point_order_does_not_matter(order):
    holds = bowed(-1e-6)
    index = list(range(len(CHARGES)))
    if order == "reversed":
        index.reverse()
    else:
        random.Random(7).shuffle(index)
    reference = linearity.integral_nonlinearity(CHARGES, holds)
    line = linearity.integral_nonlinearity(CHARGES[index], holds[index])
    for name in ("slope", "intercept", "span", "inl_pct", "inl_high_pct", "inl_low_pct"):
        assert line[name] == pytest.approx(reference[name])


@pytest.mark.parametrize("charges, holds, message", [
    (CHARGES, bowed(0)[:-1], "41 charges for 40"),
    (CHARGES[:2], bowed(0)[:2], "at least 3"),
    (np.full(5, 1e-13), np.arange(5.0), "same charge"),
    (CHARGES, np.full(41, 0.6), "does not change"),
    (CHARGES, np.where(CHARGES == 0, np.nan, bowed(0)), "NaN"),
])
def test_unusable_points_fail(charges, holds, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.integral_nonlinearity(charges, holds)


# reading the run

def write_run(folder, charges=None, smp_falls=True, cycles=None):
    """A linearity.dat with the deck's phases, a warm-up cycle and one cycle per step."""
    charges = list(linearity.nominal_charges() if charges is None else charges)
    steps = [charges[0]] + charges
    if cycles is not None:
        steps = steps[:cycles]
    rows = []
    for index, charge in enumerate(steps):
        start = index * 1e-6
        current = charge / 50e-9
        out = 0.6 - charge / 0.8e-12
        hold_before = 0.6 if index == 0 else 0.6 - steps[index - 1] / 0.8e-12
        smp_low = 0.0 if smp_falls else VDD
        for time, rst, smp, column, level, hold in (
            (0, VDD, VDD if index == 0 else 0, 0, 0.6, hold_before),
            (149.5e-9, VDD, VDD if index == 0 else 0, 0, 0.6, hold_before),
            (150.5e-9, VDD, VDD, 0, 0.6, 0.6),
            (249.5e-9, VDD, VDD, 0, 0.6, 0.6),
            (250.5e-9, 0, VDD, 0, 0.6, 0.6),
            (259.5e-9, 0, VDD, 0, 0.6, 0.6),
            (260.5e-9, 0, VDD, current, 0.6, 0.6),
            (309.5e-9, 0, VDD, current, out, out),
            (310.5e-9, 0, VDD, 0, out, out),
            (699.5e-9, 0, VDD, 0, out, out),
            (700.5e-9, 0, smp_low, 0, out, out),
            (999.5e-9, 0, smp_low, 0, out, out),
        ):
            rows.append((start + time, level, hold, 0.6, rst, smp, column))
    rows.append((len(steps) * 1e-6,) + rows[-1][1:])
    columns = ("time", "v(out)", "v(hold)", "v(vref)", "v(rst)", "v(smp)", "i(vsense)")
    write_table(folder / "linearity.dat", dict(zip(columns, np.array(rows).T)))


def test_points_from_a_run(tmp_path):
    write_run(tmp_path)
    points = linearity.measure(tmp_path, VDD)
    assert points["charge"] == pytest.approx(linearity.nominal_charges(), abs=1e-20)
    assert points["hold"] == pytest.approx(0.6 - points["charge"] / 0.8e-12)
    assert points["out"] == pytest.approx(points["hold"])
    assert points["vref"] == pytest.approx(np.full(41, 0.6))


def test_wrong_charge_fails(tmp_path):
    charges = linearity.nominal_charges()
    charges[5] += 1e-16
    write_run(tmp_path, charges)
    with pytest.raises(MeasurementError, match="step 6 delivers -149.9 fC"):
        linearity.measure(tmp_path, VDD)


def test_sample_that_never_holds_fails(tmp_path):
    write_run(tmp_path, smp_falls=False)
    with pytest.raises(MeasurementError, match="step 1 reads SMP"):
        linearity.measure(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, cycles=30)
    with pytest.raises(MeasurementError, match="outside the record"):
        linearity.measure(tmp_path, VDD)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        linearity.measure(tmp_path, VDD)
