import math
from pathlib import Path

import numpy as np
import pytest

from liftslew.measure import parse_pwl, pwl_charge
from liftslew.post import INL_CHARGES

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CHARGE = 200e-15

# (deck, source, window start, window end, charge pushed into BL)
COLUMN_STEPS = [
    ("cycle.sp", "icol", 0, 1e-6, CHARGE),
    ("cycle.sp", "icol", 1e-6, 2e-6, CHARGE),
    ("cycle.sp", "icol", 2e-6, 3e-6, -CHARGE),
    ("cycle_offset.sp", "icol_pos", 1e-6, 2e-6, CHARGE),
    ("cycle_offset.sp", "icol_pos", 2e-6, 3e-6, -CHARGE),
    ("cycle_offset.sp", "icol_neg", 1e-6, 2e-6, CHARGE),
    ("cycle_offset.sp", "icol_neg", 2e-6, 3e-6, -CHARGE),
    ("slew.sp", "icol", 0, 1e-6, CHARGE),
    ("slew.sp", "icol", 1e-6, 2e-6, -CHARGE),
    ("baseline.sp", "icol", 0, 1e-6, CHARGE),
    ("baseline.sp", "icol", 1e-6, 2e-6, -CHARGE),
    ("baseline.sp", "icol_rfc", 0, 1e-6, CHARGE),
    ("baseline.sp", "icol_rfc", 1e-6, 2e-6, -CHARGE),
]


# amplitude and half-amplitude points from the cycle's start
PULSES = {
    "cycle.sp": (4e-6, 260e-9, 310e-9),
    "cycle_offset.sp": (4e-6, 260e-9, 310e-9),
    "slew.sp": (20e-6, 260e-9, 270e-9),
    "baseline.sp": (20e-6, 260e-9, 270e-9),
}


def points(deck, source):
    return parse_pwl((BENCHES / deck).read_text(), source)


def pulse(steps, start, stop):
    """The PWL's extreme value within the window and every time, from the
    window's start, at which it passes half of that value."""
    times = np.array([time for time, _ in steps])
    values = np.array([value for _, value in steps])
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    level = np.interp(grid, times, values)
    peak = level[np.argmax(np.abs(level))]

    # the pulse is taken positive, so both edges cross the same half level
    shape = level * np.sign(peak)
    half = abs(peak) / 2
    crossings = []
    for index in np.flatnonzero((shape[:-1] >= half) != (shape[1:] >= half)):
        fraction = (half - shape[index]) / (shape[index + 1] - shape[index])
        crossings.append(grid[index] + fraction * (grid[index + 1] - grid[index]) - start)
    return peak, crossings


@pytest.mark.parametrize("deck, source, start, stop, charge", COLUMN_STEPS)
def test_column_step_carries_200_fc(deck, source, start, stop, charge):
    assert pwl_charge(points(deck, source), start, stop) == pytest.approx(charge, rel=1e-3, abs=0)


@pytest.mark.parametrize("deck, source, start, stop, charge", COLUMN_STEPS)
def test_column_step_sign_and_half_amplitude_points(deck, source, start, stop, charge):
    amplitude, rising, falling = PULSES[deck]
    peak, crossings = pulse(points(deck, source), start, stop)
    assert peak == pytest.approx(math.copysign(amplitude, charge), rel=1e-6)
    assert crossings == pytest.approx([rising, falling], rel=0, abs=1e-12)


@pytest.mark.parametrize("deck, source", [("slew.sp", "icol"), ("baseline.sp", "icol")])
def test_slew_pulse_is_20_ua_for_10_ns(deck, source):
    steps = points(deck, source)
    assert max(value for _, value in steps) == pytest.approx(20e-6)
    assert min(value for _, value in steps) == pytest.approx(-20e-6)

    # half-amplitude points at 260 and 270 ns of each cycle
    rising = [time for (time, value), (_, after) in zip(steps, steps[1:]) if value == 0 and after > 0]
    assert rising == pytest.approx([259.5e-9])


@pytest.mark.parametrize("deck, source", [("cycle.sp", "icol"), ("cycle_offset.sp", "icol_pos")])
def test_cycle_step_is_4_ua_for_50_ns(deck, source):
    steps = points(deck, source)
    assert max(abs(value) for _, value in steps) == pytest.approx(4e-6)
    # 1 ns ramp to 4 uA at 259.5 ns, then 0.5 ns flat
    assert pwl_charge(steps, 259e-9, 261e-9) == pytest.approx(4e-15, rel=1e-6, abs=0)


def test_inl_steps_carry_the_charges_that_the_post_expects():
    steps = points("inl.sp", "icol")
    charges = [pwl_charge(steps, cycle * 1e-6, (cycle + 1) * 1e-6) for cycle in range(len(INL_CHARGES))]
    assert charges == pytest.approx(INL_CHARGES, rel=1e-9, abs=1e-24)

    # 1 ns ramps, half-amplitude points at 260 and 310 ns of each cycle
    rising = [time % 1e-6 for (time, value), (_, after) in zip(steps, steps[1:]) if value == 0 and after != 0]
    assert rising == pytest.approx([259.5e-9] * 10, abs=1e-15)
    assert pwl_charge(steps, 11e-6 - 1e-9, 11e-6) == 0


def test_inl_order_keeps_a_drift_out_of_the_line():
    # the cycle number is orthogonal to the charge and to its square
    cycle = np.arange(len(INL_CHARGES)) - (len(INL_CHARGES) - 1) / 2
    charge = np.array(INL_CHARGES) * 1e15
    assert sorted(charge) == pytest.approx(np.arange(-200, 201, 40))
    assert np.dot(cycle, charge) == pytest.approx(0, abs=1e-9)
    assert np.dot(cycle, charge ** 2 - np.mean(charge ** 2)) == pytest.approx(0, abs=1e-6)
