import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from liftslew import post
from liftslew.errors import MeasurementError
from liftslew.waveform import read_table
from synthetic import two_pole_loop, write_raw, write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RESET_LEVEL = 0.6
BAND = 0.25e-3


def run_post(*arguments, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run(
        [sys.executable, "-m", "liftslew.post", *map(str, arguments)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, fragment):
    assert result.returncode != 0
    assert result.stdout == ""
    assert fragment in result.stderr


# cycle bench

FINALS = (0.352, 0.352, 0.849, RESET_LEVEL)
TAUS = (20e-9, 20e-9, 30e-9, 30e-9)
CURRENTS = (-500e-6, -40e-6, -60e-6, -700e-6)


def reset_transient(local, previous, overshoot):
    # linear from the previous level past the reset level by overshoot in 10 ns, back in 10 ns
    direction = np.sign(RESET_LEVEL - previous)
    far = RESET_LEVEL + direction * overshoot
    first = previous + (far - previous) * local / 10e-9
    second = far + (RESET_LEVEL - far) * (local - 10e-9) / 10e-9
    return np.where(local < 10e-9, first, np.where(local < 20e-9, second, RESET_LEVEL))


def cycle_out(cycle, local, pedestal, overshoot=0.0):
    start = RESET_LEVEL + pedestal
    final = FINALS[cycle] + pedestal if cycle == 3 else FINALS[cycle]
    settling = final + (start - final) * np.exp(-np.clip(local - 260e-9, 0, None) / TAUS[cycle])
    ramp = RESET_LEVEL + pedestal * np.clip((local - 250e-9) / 2e-9, 0, 1)
    previous = FINALS[cycle - 1] if cycle else RESET_LEVEL
    early = np.where(local < 20e-9, reset_transient(local, previous, overshoot), ramp)
    return np.where(local < 260e-9, early, settling)


# rest level, then for the falling and the rising cycle the kick after the
# column step and the level left from 400 ns on
LINES = {
    "vbn": (0.33, (0.2e-3, -0.15e-3), (0.0, 0.0)),
    "vcn": (0.45, (-27e-3, 12e-3), (0.4e-3, -0.3e-3)),
    "vcp": (0.59, (-3e-3, 6.5e-3), (-0.1e-3, 0.05e-3)),
}


def bias_line(t, rest, kicks, residuals, tail=0.1e-3):
    local = t % 1e-6
    cycle = np.minimum((t // 1e-6).astype(int), 3)
    line = np.full(t.size, rest)
    for number, height, residual in zip((1, 2), kicks, residuals):
        here = cycle == number
        line[here] += height * np.clip(1 - np.abs(local[here] - 300e-9) / 10e-9, 0, None)
        line[here] += residual * (local[here] > 400e-9)

    # RST's edge leaves a tail, smaller than any kick, that is gone 1 ns
    # after the column step and must not move the rest level, and SMP's edge
    # kicks 9 mV after the window
    line += tail * np.clip((260e-9 - local) / 1e-9, 0, 1) * (local > 250.2e-9)
    line += 9e-3 * np.clip(1 - np.abs(local - 970e-9) / 5e-9, 0, None)
    return line


def write_cycle(
    directory, bl_errors, pedestals, overshoots=(0.0, 0.0), capacitance="8.0e-13", lines=LINES, tail=0.1e-3,
):
    index = np.arange(8001)
    cycle = np.minimum(index // 2000, 3)
    local = (index - cycle * 2000) * 0.5e-9
    steps = np.array((0.0, *pedestals))[cycle]
    swings = np.array((0.0, 0.0, *overshoots))[cycle]
    out = np.empty(index.size)
    hold = np.empty(index.size)
    for number in range(4):
        here = cycle == number
        out[here] = cycle_out(number, local[here], steps[here], swings[here])
        hold[here] = cycle_out(number, np.minimum(local[here], 950e-9), steps[here], swings[here])
    vref = np.full(index.size, RESET_LEVEL)
    columns = {
        "time": index * 0.5e-9,
        "v(out)": out,
        "v(hold)": hold,
        "v(bl)": vref + np.array((0.0, *bl_errors, 0.0))[cycle],
        "v(vref)": vref,
        "i(vdd)": np.array(CURRENTS)[cycle],
    }
    for line, shape in lines.items():
        columns[f"v(xdut.xcore.{line})"] = bias_line(index * 0.5e-9, *shape, tail=tail)
    write_table(directory / "cycle.dat", columns)
    (directory / "cycle.cf").write_text(capacitance + "\n")

    hold_plus = float(cycle_out(1, 950e-9, pedestals[0]))
    hold_minus = float(cycle_out(2, 950e-9, pedestals[1]))
    ideal = 2 * 200e-15 / 0.8e-12
    settle = [
        10 + TAUS[number] * 1e9 * math.log(abs(RESET_LEVEL + pedestal - FINALS[number]) / BAND)
        for number, pedestal in ((1, pedestals[0]), (2, pedestals[1]))
    ]
    steps_into_reset = (RESET_LEVEL - FINALS[1], FINALS[2] - RESET_LEVEL)
    return {
        "power_uw": 60.0,
        "settle_down_ns": settle[0],
        "settle_up_ns": settle[1],
        "fs_error_pct": ((hold_minus - hold_plus) - ideal) / ideal * 100,
        "hold_center_mv": ((hold_plus + hold_minus) / 2 - RESET_LEVEL) * 1e3,
        "reset_step_mv": pedestals[2] * 1e3,
        "reset_overshoot_pct": max(
            overshoot / step * 100 for overshoot, step in zip(overshoots, steps_into_reset)
        ),
    }


@pytest.mark.parametrize(
    "bl_errors, pedestals, overshoots, bl_worst, vdd_option",
    [
        ((0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3), (5e-3, 20e-3), -0.5, False),
        ((0.7e-3, -0.4e-3), (1.0e-3, -3.0e-3, -6.0e-3), (30e-3, 2e-3), 0.7, True),
    ],
)
def test_cycle_figures(tmp_path, bl_errors, pedestals, overshoots, bl_worst, vdd_option):
    expected = write_cycle(tmp_path, bl_errors, pedestals, overshoots)
    if vdd_option:
        result = run_post("cycle", "--dir", tmp_path, "--vdd", "1.2")
    else:
        result = run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2")
    measured = figures(result)
    assert list(measured) == [
        "power_uw", "settle_down_ns", "settle_up_ns", "settle_down_use_ns", "settle_up_use_ns",
        "fs_error_pct", "bl_err_mv", "reset_step_mv", "hold_center_mv", "reset_overshoot_pct",
        *line_figures(("down", "up")),
    ]
    # the sampled current edge into the quiet cycle at 3 us adds 0.1 uW
    assert measured["power_uw"] == pytest.approx(60.0, rel=2e-3)
    assert measured["settle_down_ns"] == pytest.approx(expected["settle_down_ns"], rel=5e-3)
    assert measured["settle_up_ns"] == pytest.approx(expected["settle_up_ns"], rel=5e-3)
    assert measured["settle_down_use_ns"] == pytest.approx(expected["settle_down_ns"], rel=5e-3)
    assert measured["settle_up_use_ns"] == pytest.approx(expected["settle_up_ns"], rel=5e-3)
    assert measured["fs_error_pct"] == pytest.approx(expected["fs_error_pct"], abs=1e-3)
    assert measured["bl_err_mv"] == pytest.approx(bl_worst, rel=1e-4)
    assert measured["reset_step_mv"] == pytest.approx(expected["reset_step_mv"], rel=1e-3)
    assert measured["hold_center_mv"] == pytest.approx(expected["hold_center_mv"], abs=1e-4)
    assert measured["reset_overshoot_pct"] == pytest.approx(expected["reset_overshoot_pct"], rel=1e-3)


def line_figures(directions):
    names = []
    for line in ("vbn", "vcn", "vcp"):
        names.append(f"{line}_kick_mv")
        names += [f"{line}_kick_{direction}_mv" for direction in directions]
        names += [f"{line}_residual_{direction}_mv" for direction in directions]
    return names


def expected_lines(lines, directions):
    expected = {}
    for line, (_, kicks, residuals) in lines.items():
        expected[f"{line}_kick_mv"] = max(abs(value) for value in kicks) * 1e3
        for direction, value, residual in zip(directions, kicks, residuals):
            expected[f"{line}_kick_{direction}_mv"] = value * 1e3
            expected[f"{line}_residual_{direction}_mv"] = residual * 1e3
    return expected


@pytest.mark.parametrize("sign", [1, -1])
def test_cycle_bias_line_kicks(tmp_path, sign):
    lines = {
        line: (rest, tuple(sign * value for value in kicks), residuals)
        for line, (rest, kicks, residuals) in LINES.items()
    }
    write_cycle(tmp_path, (0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3), lines=lines)
    measured = figures(run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2"))
    expected = expected_lines(lines, ("down", "up"))
    assert {name: measured[name] for name in expected} == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_cycle_kick_of_the_rising_cycle_is_read_as_up(tmp_path):
    lines = dict(LINES, vcn=(0.45, (0.0, -40e-3), (0.0, 0.0)))
    write_cycle(tmp_path, (0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3), lines=lines, tail=0.0)
    measured = figures(run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2"))
    assert measured["vcn_kick_down_mv"] == pytest.approx(0.0, abs=1e-9)
    assert measured["vcn_kick_up_mv"] == pytest.approx(-40.0, rel=1e-6)
    assert measured["vcn_kick_mv"] == pytest.approx(40.0, rel=1e-6)


def test_cycle_missing_bias_line_fails(tmp_path):
    lines = {line: shape for line, shape in LINES.items() if line != "vcp"}
    write_cycle(tmp_path, (0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3), lines=lines)
    assert_fails(run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2"), "v(xdut.xcore.vcp)")


def test_cycle_use_settling_is_judged_before_the_in_use_edge(tmp_path):
    write_cycle(tmp_path, (0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3))
    table = read_table(tmp_path / "cycle.dat")

    # a drift of 10 mV/us leaves the band 25 ns before whichever reference is taken
    local = table["time"] % 1e-6
    drifting = (table["time"] >= 1e-6) & (table["time"] < 3e-6) & (local > 260e-9)
    table["v(out)"] = table["v(out)"] + np.where(drifting, 1e4 * (local - 260e-9), 0.0)
    write_table(tmp_path / "cycle.dat", table)

    measured = figures(run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2"))
    assert measured["settle_down_ns"] == pytest.approx(940 - 25 - 250, rel=5e-3)
    assert measured["settle_up_ns"] == pytest.approx(940 - 25 - 250, rel=5e-3)
    assert measured["settle_down_use_ns"] == pytest.approx(699 - 25 - 250, rel=5e-3)
    assert measured["settle_up_use_ns"] == pytest.approx(699 - 25 - 250, rel=5e-3)


def test_cycle_needs_supply_voltage(tmp_path):
    write_cycle(tmp_path, (0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3))
    assert_fails(run_post("cycle", "--dir", tmp_path), "SIGNOFF_VDD")


@pytest.mark.parametrize("capacitance, fragment", [(None, "cycle.cf"), ("0.8", "farads"), ("0.8p 1", "one number")])
def test_cycle_bad_capacitance_fails(tmp_path, capacitance, fragment):
    write_cycle(tmp_path, (0.3e-3, -0.5e-3), (-2.0e-3, 1.5e-3, 4.0e-3))
    if capacitance is None:
        (tmp_path / "cycle.cf").unlink()
    else:
        (tmp_path / "cycle.cf").write_text(capacitance)
    assert_fails(run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2"), fragment)


def test_cycle_garbled_data_fails(tmp_path):
    shutil.copy(CASES / "truncated.dat", tmp_path / "cycle.dat")
    (tmp_path / "cycle.cf").write_text("8e-13\n")
    assert_fails(run_post("cycle", "--dir", tmp_path, SIGNOFF_VDD="1.2"), "fields")


# slew and baseline benches

def edges(t, fall, rise, swing=0.3):
    first = np.clip(-fall * (t - 260e-9), -swing, 0) * (t > 260e-9)
    second = np.clip(rise * (t - 1.26e-6), 0, swing) * (t > 1.26e-6)
    return RESET_LEVEL + np.where(t < 1e-6, first, second)


def bump(t, center, height):
    return height * np.clip(1 - np.abs(t - center) / 5e-9, 0, None)


SLEW_TIME = np.arange(4001) * 0.5e-9


@pytest.mark.parametrize("first, second, peak", [(3.0e-3, -4.5e-3, 4.5), (-5.0e-3, 2.0e-3, 5.0)])
def test_slew_figures(tmp_path, first, second, peak):
    t = SLEW_TIME
    bl = RESET_LEVEL + bump(t, 265e-9, first) + bump(t, 1.265e-6, second) + bump(t, 600e-9, 9e-3)
    write_table(tmp_path / "slew.dat", {
        "time": t,
        "v(out)": edges(t, 23e6, 37e6),
        "v(bl)": bl,
        "v(vref)": np.full(t.size, RESET_LEVEL),
    })
    measured = figures(run_post("slew", "--dir", tmp_path))
    assert measured["sr_down_vus"] == pytest.approx(23.0, rel=1e-6)
    assert measured["sr_up_vus"] == pytest.approx(37.0, rel=1e-6)
    assert measured["bl_peak_mv"] == pytest.approx(peak, rel=1e-6)


def test_slew_without_bitline(tmp_path):
    write_table(tmp_path / "slew.dat", {"time": SLEW_TIME, "v(out)": edges(SLEW_TIME, 23e6, 37e6)})
    measured = figures(run_post("slew", "--dir", tmp_path))
    assert sorted(measured) == ["sr_down_vus", "sr_up_vus"]


def test_slew_swapped_edges_fail(tmp_path):
    out = 2 * RESET_LEVEL - edges(SLEW_TIME, 23e6, 37e6)
    write_table(tmp_path / "slew.dat", {"time": SLEW_TIME, "v(out)": out})
    assert_fails(run_post("slew", "--dir", tmp_path), "fall through")


def test_baseline_figures(tmp_path):
    t = SLEW_TIME
    write_table(tmp_path / "baseline.dat", {
        "time": t,
        "v(out)": edges(t, 30e6, 36e6),
        "v(out_rfc)": edges(t, 10e6, 9e6),
    })
    measured = figures(run_post("baseline", "--dir", tmp_path))
    assert measured == pytest.approx({
        "sr_up_vus": 36.0, "sr_down_vus": 30.0,
        "sr_up_rfc_vus": 9.0, "sr_down_rfc_vus": 10.0,
        "ratio_up": 4.0, "ratio_down": 3.0,
    }, rel=1e-6)


def test_baseline_missing_vector_fails(tmp_path):
    write_table(tmp_path / "baseline.dat", {"time": SLEW_TIME, "v(out)": edges(SLEW_TIME, 30e6, 36e6)})
    assert_fails(run_post("baseline", "--dir", tmp_path), "v(out_rfc)")


# largesignal bench

FOLLOWER_TIME = np.arange(4401) * 0.5e-9


def follower_out(t, rise, fall):
    up = np.clip(0.35 + rise * (t - 200e-9), 0.35, 0.85)
    down = np.clip(0.85 - fall * (t - 1.2e-6), 0.35, 0.85)
    return np.where(t < 1.2e-6, up, down)


def load_current(t, peak_up, peak_down):
    return bump(t, 230e-9, peak_up) - bump(t, 1.23e-6, peak_down) + bump(t, 1.5e-6, 0.5 * peak_down)


# rest level, kicks after the rising and the falling input edge, and the
# level left 490 ns after each edge
FOLLOWER_LINES = {
    "vbn": (0.33, (24e-3, -3.6e-3), (0.1e-3, 0.0)),
    "vcn": (0.45, (42e-3, 107e-3), (0.0, -0.2e-3)),
    "vcp": (0.59, (22e-3, -48e-3), (0.3e-3, -0.4e-3)),
}


def follower_line(t, rest, kicks, residuals):
    line = np.full(t.size, rest)
    for edge, height, residual in zip((200e-9, 1200e-9), kicks, residuals):
        line += height * np.clip(1 - np.abs(t - edge - 80e-9) / 20e-9, 0, None)
        line += residual * ((t > edge + 300e-9) & (t < edge + 900e-9))
    return line


def write_largesignal(directory, lcmfb, rfc, columns=None, lines=FOLLOWER_LINES):
    t = FOLLOWER_TIME
    table = {
        "time": t,
        "v(out)": follower_out(t, *lcmfb[:2]),
        "v(out_rfc)": follower_out(t, *rfc[:2]),
        "i(vload)": load_current(t, *lcmfb[2:]),
        "i(vload_rfc)": load_current(t, *rfc[2:]),
    }
    for line, shape in lines.items():
        table[f"v({line})"] = follower_line(t, *shape)
    write_table(directory / "largesignal.dat", {name: table[name] for name in columns or table})


def test_largesignal_figures(tmp_path):
    write_largesignal(tmp_path, (10e6, 8e6, 60e-6, 50e-6), (5e6, 2e6, 20e-6, 40e-6))
    measured = figures(run_post("largesignal", "--dir", tmp_path))
    assert list(measured)[12:] == line_figures(("up", "down"))
    assert {name: measured[name] for name in list(measured)[:12]} == pytest.approx({
        "sr_up_vus": 10.0, "sr_down_vus": 8.0,
        "sr_up_rfc_vus": 5.0, "sr_down_rfc_vus": 2.0,
        "ipeak_up_ua": 60.0, "ipeak_down_ua": 50.0,
        "ipeak_up_rfc_ua": 20.0, "ipeak_down_rfc_ua": 40.0,
        "slew_ratio_up": 2.0, "slew_ratio_down": 4.0,
        "current_ratio_up": 3.0, "current_ratio_down": 1.25,
    }, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_largesignal_bias_line_kicks(tmp_path, sign):
    lines = {
        line: (rest, tuple(sign * value for value in kicks), residuals)
        for line, (rest, kicks, residuals) in FOLLOWER_LINES.items()
    }
    write_largesignal(tmp_path, (10e6, 8e6, 60e-6, 50e-6), (5e6, 2e6, 20e-6, 40e-6), lines=lines)
    measured = figures(run_post("largesignal", "--dir", tmp_path))
    expected = expected_lines(lines, ("up", "down"))
    assert {name: measured[name] for name in expected} == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_largesignal_missing_bias_line_fails(tmp_path):
    lines = {line: shape for line, shape in FOLLOWER_LINES.items() if line != "vbn"}
    write_largesignal(tmp_path, (10e6, 8e6, 60e-6, 50e-6), (5e6, 2e6, 20e-6, 40e-6), lines=lines)
    assert_fails(run_post("largesignal", "--dir", tmp_path), "v(vbn)")


def test_largesignal_inverted_output_fails(tmp_path):
    t = FOLLOWER_TIME
    write_table(tmp_path / "largesignal.dat", {
        "time": t,
        "v(out)": 1.2 - follower_out(t, 10e6, 8e6),
        "v(out_rfc)": follower_out(t, 5e6, 2e6),
        "i(vload)": load_current(t, 60e-6, 50e-6),
        "i(vload_rfc)": load_current(t, 20e-6, 40e-6),
        **{f"v({line})": follower_line(t, *shape) for line, shape in FOLLOWER_LINES.items()},
    })
    assert_fails(run_post("largesignal", "--dir", tmp_path), "v(out) does not go up")


def test_largesignal_reversed_current_fails(tmp_path):
    write_largesignal(tmp_path, (10e6, 8e6, -60e-6, -50e-6), (5e6, 2e6, 20e-6, 40e-6))
    assert_fails(run_post("largesignal", "--dir", tmp_path), "load current never flows")


def test_largesignal_missing_vector_fails(tmp_path):
    lcmfb, rfc = (10e6, 8e6, 60e-6, 50e-6), (5e6, 2e6, 20e-6, 40e-6)
    write_largesignal(tmp_path, lcmfb, rfc, ("time", "v(out)", "v(out_rfc)", "i(vload)"))
    assert_fails(run_post("largesignal", "--dir", tmp_path), "i(vload_rfc)")


def test_largesignal_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "largesignal.dat")
    result = run_post("largesignal", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# supplystep bench

SUPPLY_TIME = np.arange(2001) * 0.5e-9
SUPPLY_REST = {"vbn": 0.33, "vcn": 0.49, "vcp": 0.56, "vbp": 0.71}


def write_supplystep(directory, step, shift, columns=None, lines=None):
    t = SUPPLY_TIME
    after = np.clip((t - 499.5e-9) / 1e-9, 0, 1)
    settled = np.clip((t - 500e-9) / 50e-9, 0, 1)

    # a 5 mV jump after the in-use edge must not count
    late = 5e-3 * (t > 720e-9)
    table = {
        "time": t,
        "v(out)": 0.6 + shift * settled + late,
        "v(out_ref)": np.full(t.size, 0.6) + late,
        "v(vdd)": 1.2 + step * after,
        "v(vdd_ref)": np.full(t.size, 1.2),
    }

    # lines on VDD follow the step, and each moves by its own shift on top
    for line, rest in SUPPLY_REST.items():
        follows = step * after if line in ("vcp", "vbp") else 0.0
        moved = (lines or {}).get(line, 0.0) * settled
        table[f"v(xdut.xcore.{line})"] = rest + follows + moved + late
        table[f"v(xref.xcore.{line})"] = np.full(t.size, rest) + late
    write_table(directory / "supplystep.dat", {name: table[name] for name in columns or table})


@pytest.mark.parametrize("step, shift", [(10e-3, -0.45e-3), (-10e-3, 0.2e-3)])
def test_supplystep_figures(tmp_path, step, shift):
    lines = {"vbn": 0.03e-3, "vcn": 0.35e-3, "vcp": -0.4e-3, "vbp": -0.25e-3}
    write_supplystep(tmp_path, step, shift, lines=lines)
    measured = figures(run_post("supplystep", "--dir", tmp_path))
    assert measured == pytest.approx({
        "vdd_step_mv": step * 1e3,
        "out_shift_mv": shift * 1e3,
        "out_shift_pct": shift / step * 100,
        **{f"{line}_shift_mv": value * 1e3 for line, value in lines.items()},
    }, rel=1e-6, abs=1e-9)


def test_supplystep_line_that_follows_the_wrong_rail(tmp_path):
    # VCN decoupled to VDD would follow the step, and VCP decoupled to VSS would stay
    write_supplystep(tmp_path, 10e-3, -0.45e-3, lines={"vcn": 9.5e-3, "vcp": -9.6e-3})
    measured = figures(run_post("supplystep", "--dir", tmp_path))
    assert measured["vcn_shift_mv"] == pytest.approx(9.5)
    assert measured["vcp_shift_mv"] == pytest.approx(-9.6)


def test_supplystep_without_step_fails(tmp_path):
    write_supplystep(tmp_path, 0.0, -0.45e-3)
    assert_fails(run_post("supplystep", "--dir", tmp_path), "step from equal supplies")


def test_supplystep_missing_vector_fails(tmp_path):
    write_supplystep(tmp_path, 10e-3, -0.45e-3, ("time", "v(out)", "v(vdd)", "v(vdd_ref)"))
    assert_fails(run_post("supplystep", "--dir", tmp_path), "v(out_ref)")


def test_supplystep_missing_line_fails(tmp_path):
    write_supplystep(tmp_path, 10e-3, -0.45e-3)
    path = tmp_path / "supplystep.dat"
    path.write_text(path.read_text().replace("v(xref.xcore.vcp)", "v(xref.xcore.vcq)"))
    assert_fails(run_post("supplystep", "--dir", tmp_path), "v(xref.xcore.vcp)")


def test_supplystep_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "supplystep.dat")
    result = run_post("supplystep", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# droop bench

DROOP_TIME = np.arange(6001) * 0.5e-9
TOP_LEVEL = 0.85


def write_droop(directory, slopes, currents, top=TOP_LEVEL, held=True, columns=None):
    # slopes in V/s and (OTA, lift_feedback) currents into INN, each for (top, mid)
    t = DROOP_TIME
    local = t % 1e-6
    top_cycle = (t >= 1e-6) & (t < 2e-6)
    pick = lambda pair: np.where(top_cycle, pair[0], pair[1])
    level = np.where(top_cycle & (local > 310e-9), top, RESET_LEVEL)

    # a 1 mV ring before the window and a 5 mV jump after it must not count
    out = level + pick(slopes) * np.clip(local - 310e-9, 0, None)
    out += 1e-3 * ((local > 330e-9) & (local < 380e-9)) + 5e-3 * (local > 750e-9)
    out_held = np.interp(t - local + 390e-9, t, out) if held else np.full(t.size, RESET_LEVEL)

    # the reset edge's charge spike at 250 ns must not count
    spike = 1e-6 * ((local > 250e-9) & (local < 252e-9))
    table = {
        "time": t,
        "v(out)": out,
        "v(bl)": RESET_LEVEL - pick((0.15e-3, 0.08e-3)),
        "v(vref)": np.full(t.size, RESET_LEVEL),
        "v(out_held)": out_held,
        "i(vprobe_ota)": -pick(currents[0]) + spike,
        "i(vprobe_feedback)": -pick(currents[1]) - spike,
    }
    write_table(directory / "droop.dat", {name: table[name] for name in columns or table})


# currents as (top, mid). The worst total lies in the top cycle in the first
# case and in the mid cycle in the second, each against a total of the other
# sign, so a post that took either cycle or the signed extreme fails one case.
@pytest.mark.parametrize("ota, feedback, total", [
    ((5e-12, -6e-12), (-30e-12, 24e-12), -25.0),
    ((-6e-12, -5e-12), (-144e-12, 239e-12), 234.0),
])
def test_droop_figures(tmp_path, ota, feedback, total):
    write_droop(tmp_path, (-400.0, -360.0), (ota, feedback))
    measured = figures(run_post("droop", "--dir", tmp_path))
    assert measured == pytest.approx({
        "droop_mid_uv_us": -360.0,
        "inn_current_mid_pa": (ota[1] + feedback[1]) * 1e12,
        "inn_ota_mid_pa": ota[1] * 1e12,
        "inn_feedback_mid_pa": feedback[1] * 1e12,
        "bl_err_mid_mv": -0.08,
        "droop_top_uv_us": -400.0,
        "inn_current_top_pa": (ota[0] + feedback[0]) * 1e12,
        "inn_ota_top_pa": ota[0] * 1e12,
        "inn_feedback_top_pa": feedback[0] * 1e12,
        "bl_err_top_mv": -0.15,
        "inn_current_pa": total,
    }, rel=1e-3)


def test_droop_rising_slope(tmp_path):
    write_droop(tmp_path, (120.0, 40.0), ((-6e-12, -6e-12), (1e-12, 1e-12)))
    measured = figures(run_post("droop", "--dir", tmp_path))
    assert measured["droop_top_uv_us"] == pytest.approx(120.0, rel=1e-3)
    assert measured["droop_mid_uv_us"] == pytest.approx(40.0, rel=1e-3)


def test_droop_without_full_scale_fails(tmp_path):
    # a column step of the wrong sign takes OUT to the bottom instead
    write_droop(tmp_path, (-400.0, -360.0), ((0, 0), (0, 0)), top=0.35)
    assert_fails(run_post("droop", "--dir", tmp_path), "top window")


def test_droop_copy_not_held_fails(tmp_path):
    write_droop(tmp_path, (-400.0, -360.0), ((0, 0), (0, 0)), held=False)
    assert_fails(run_post("droop", "--dir", tmp_path), "leakage copy")


def test_droop_missing_probe_fails(tmp_path):
    write_droop(
        tmp_path, (-400.0, -360.0), ((0, 0), (0, 0)),
        columns=("time", "v(out)", "v(bl)", "v(vref)", "v(out_held)", "i(vprobe_ota)"),
    )
    assert_fails(run_post("droop", "--dir", tmp_path), "i(vprobe_feedback)")


def test_droop_garbled_fails(tmp_path):
    shutil.copy(CASES / "truncated.dat", tmp_path / "droop.dat")
    assert_fails(run_post("droop", "--dir", tmp_path), "fields")


# loop bench

LOOPS = {
    "int_track": (1000, (1e4, 50e6)),
    "int_hold": (2000, (1e4, 30e6)),
    "reset_track": (500, (2e4, 80e6)),
    "reset_hold": (3000, (5e3, 10e6)),
}


def write_loops(directory, loops=LOOPS, da_pole=70e6):
    freq = np.logspace(2, 10, 8 * 40 + 1)
    expected = {}
    for state, (dc_gain, poles) in loops.items():
        gain = two_pole_loop(freq, dc_gain, poles)
        write_table(directory / f"loop_{state}.dat", {"frequency": freq, "tre": gain.real, "tim": gain.imag})
        crossover = brentq(lambda f: abs(two_pole_loop(f, dc_gain, poles)) - 1, 1e2, 1e10, rtol=1e-12)
        margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles)
        expected[state] = (crossover / 1e6, margin)

    # V(DA) - V(DB) with one pole, as R1 and the capacitance on DA give it
    response = -2.3 / (1 + 1j * freq / da_pole)
    write_table(directory / "loop_da.dat", {"frequency": freq, "tre": response.real, "tim": response.imag})
    return expected


def test_loop_figures(tmp_path):
    expected = write_loops(tmp_path)
    measured = figures(run_post("loop", "--dir", tmp_path))
    assert list(measured) == [
        "pm_deg", "pm_int_hold_deg", "pm_reset_track_deg", "pm_reset_hold_deg",
        "fc_mhz", "fc_int_hold_mhz", "fc_reset_track_mhz", "fc_reset_hold_mhz",
        "da_pole_mhz", "da_pole_ratio",
    ]
    for state, (crossover, margin) in expected.items():
        suffix = "" if state == "int_track" else f"_{state}"
        assert measured[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.5)
        assert measured[f"fc{suffix}_mhz"] == pytest.approx(crossover, rel=0.01)
    assert measured["da_pole_mhz"] == pytest.approx(70.0, rel=1e-3)


@pytest.mark.parametrize("highest", ["int_hold", "reset_hold"])
def test_loop_da_pole_ratio_takes_the_highest_crossover(tmp_path, highest):
    loops = {state: (500, (2e4, 80e6)) for state in LOOPS}
    loops[highest] = (2000, (1e4, 30e6))
    expected = write_loops(tmp_path, loops, da_pole=45e6)
    measured = figures(run_post("loop", "--dir", tmp_path))
    assert expected[highest][0] > 1.5 * min(crossover for crossover, _ in expected.values())
    assert measured["da_pole_ratio"] == pytest.approx(45.0 / expected[highest][0], rel=0.01)


def test_loop_missing_da_response_fails(tmp_path):
    write_loops(tmp_path)
    (tmp_path / "loop_da.dat").unlink()
    assert_fails(run_post("loop", "--dir", tmp_path), "loop_da.dat")


def test_loop_missing_state_fails(tmp_path):
    write_loops(tmp_path)
    (tmp_path / "loop_reset_hold.dat").unlink()
    assert_fails(run_post("loop", "--dir", tmp_path), "loop_reset_hold.dat")


# startup bench

STARTUP_TIME = np.arange(5001) * 1e-9
STARTUP_FINAL = {"out": RESET_LEVEL, "vbn": 0.33, "vcn": 0.49, "vcp": 0.56}


def settling_line(final, start, tau):
    # the supply is 90% at 1 us and full at 1.1 us; the line approaches from below
    t = STARTUP_TIME
    return final * (1 - np.exp(-np.clip(t - start, 0, None) / tau)) * (t > start)


def startup_ready_ns(final, start, tau):
    return (start - 1e-6 + tau * math.log(final / 1e-3)) * 1e9


def write_startup(directory, taus=None, release=(1.3e-6, 1.3e-6), columns=None, kick=0.0):
    t = STARTUP_TIME
    vdd = 1.2 * np.clip((t - 0.1e-6) / 1e-6, 0, 1)
    table = {"time": t, "v(vdd)": vdd, "v(rst_fall)": np.where(t < 1.15e-6, vdd, 0.0)}
    for index, case in enumerate(("reset", "run")):
        for signal, final in STARTUP_FINAL.items():
            tau = (taus or {}).get((case, signal), 40e-9)
            values = settling_line(final, 1.05e-6, tau)
            name = f"v(out_{case})" if signal == "out" else f"v(x{case}.xdut.xcore.{signal})"
            table[name] = values
        table[f"v(x{case}.xdut.xcore.vcp)"] = table[f"v(x{case}.xdut.xcore.vcp)"] + kick * (t > release[index])
        table[f"v(x{case}.xdut.xcore.xcascode.p)"] = np.where(t < release[index], vdd, 0.0)
    write_table(directory / "startup.dat", {name: table[name] for name in columns or table})


def test_startup_figures_from_signoff_dir(tmp_path):
    write_startup(tmp_path, taus={("reset", "vcn"): 60e-9, ("run", "out"): 30e-9})
    measured = figures(run_post("startup", SIGNOFF_DIR=str(tmp_path)))
    assert measured["vcn_ready_reset_ns"] == pytest.approx(startup_ready_ns(0.49, 1.05e-6, 60e-9), abs=1.5)
    assert measured["out_ready_run_ns"] == pytest.approx(startup_ready_ns(RESET_LEVEL, 1.05e-6, 30e-9), abs=1.5)
    assert measured["ready_ns"] == pytest.approx(measured["vcn_ready_reset_ns"])
    assert measured["aid_release_ns"] == pytest.approx(200, abs=1.5)
    assert measured["vcn_release_reset_mv"] == pytest.approx(-0.49e3 * math.exp(-250 / 60), rel=0.02)


@pytest.mark.parametrize("slow", [("reset", "vcp"), ("run", "vbn")])
def test_startup_ready_is_the_latest_in_either_case(tmp_path, slow):
    write_startup(tmp_path, taus={slow: 90e-9})
    measured = figures(run_post("startup", "--dir", tmp_path))
    case, signal = slow
    assert measured["ready_ns"] == pytest.approx(measured[f"{signal}_ready_{case}_ns"])
    assert measured["ready_ns"] == pytest.approx(
        startup_ready_ns(STARTUP_FINAL[signal], 1.05e-6, 90e-9), abs=1.5)


@pytest.mark.parametrize("release", [(1.2e-6, 1.45e-6), (1.45e-6, 1.2e-6)])
def test_startup_release_takes_the_later_case_and_the_worst_line(tmp_path, release):
    write_startup(tmp_path, taus={("reset", "vcn"): 80e-9, ("run", "vcp"): 70e-9}, release=release)
    measured = figures(run_post("startup", "--dir", tmp_path))
    assert measured["aid_release_ns"] == pytest.approx(350, abs=1.5)
    errors = [measured[f"{line}_release_{case}_mv"] for line in ("vbn", "vcn", "vcp") for case in ("reset", "run")]
    assert measured["release_error_mv"] == pytest.approx(min(errors))
    assert measured["release_error_mv"] < -1


def test_startup_release_kick_counts_against_the_final_value(tmp_path):
    write_startup(tmp_path, kick=3e-3)
    measured = figures(run_post("startup", "--dir", tmp_path))
    settling = 0.56e3 * math.exp(-250 / 40)
    assert measured["vcp_release_reset_mv"] == pytest.approx(-3 - settling, abs=0.1)
    assert measured["vcn_release_reset_mv"] == pytest.approx(-0.49e3 * math.exp(-250 / 40), abs=0.1)


def test_startup_aid_that_never_lets_go_fails(tmp_path):
    write_startup(tmp_path, release=(1.3e-6, 6e-6))
    assert_fails(run_post("startup", "--dir", tmp_path), "never lets go")


def test_startup_missing_line_fails(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    path.write_text(path.read_text().replace("v(xrun.xdut.xcore.vcn)", "v(xrun.xdut.xcore.vcx)"))
    assert_fails(run_post("startup", "--dir", tmp_path), "v(xrun.xdut.xcore.vcn)")


def test_startup_late_reset_fall_fails(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    table = read_table(path)
    table["v(rst_fall)"] = np.where(table["time"] < 1.5e-6, table["v(vdd)"], 0.0)
    write_table(path, table)
    assert_fails(run_post("startup", "--dir", tmp_path), "RST of the running case")


def test_startup_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "startup.dat")
    result = run_post("startup", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_bench_fails(tmp_path):
    result = run_post("nokit", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# openloop bench

OPENLOOP = {"mid": (1500.0, 20e3), "lo": (800.0, 35e3), "hi": (1200.0, 25e3), "top": (300.0, 90e3)}


def write_openloop(directory):
    freq = np.logspace(1, 9, 8 * 20 + 1)
    columns = {"frequency": freq}
    for level, (dc_gain, pole) in OPENLOOP.items():
        gain = two_pole_loop(freq, dc_gain, (pole, 400e6))
        columns[f"{level}_re"] = gain.real
        columns[f"{level}_im"] = gain.imag
    write_table(directory / "openloop.dat", columns)
    dc_gain, pole = OPENLOOP["mid"]
    return brentq(lambda f: abs(two_pole_loop(f, dc_gain, (pole, 400e6))) - 1, 1e3, 1e9, rtol=1e-12)


def test_openloop_figures(tmp_path):
    unity = write_openloop(tmp_path)
    measured = figures(run_post("openloop", "--dir", tmp_path))
    assert list(measured) == ["gain_db", "gain_lo_db", "gain_hi_db", "gain_top_db", "gbw_mhz"]

    # the sweep starts at 10 Hz, where the 20 kHz pole has not yet acted
    assert measured["gain_db"] == pytest.approx(20 * math.log10(1500), abs=0.01)
    assert measured["gain_lo_db"] == pytest.approx(20 * math.log10(800), abs=0.01)
    assert measured["gain_hi_db"] == pytest.approx(20 * math.log10(1200), abs=0.01)
    assert measured["gain_top_db"] == pytest.approx(20 * math.log10(300), abs=0.01)
    assert measured["gbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def test_openloop_missing_level_fails(tmp_path):
    write_openloop(tmp_path)
    text = (tmp_path / "openloop.dat").read_text().replace("hi_im", "hi_xx")
    (tmp_path / "openloop.dat").write_text(text)
    assert_fails(run_post("openloop", "--dir", tmp_path), "hi_im")


# noise bench

# input-referred density of each device in tests/cases/noise_devices.txt at
# 1 MHz, in nV/rtHz, with its group
DEVICE_NOISE = {
    "n.xota.x10.nsg13_lv_nmos": ("input", 1.0),
    "n.xota.x11.nsg13_lv_nmos": ("input", 10.0),
    "n.xota.x30.nsg13_lv_nmos": ("input", 10.0),
    "n.xota.x48.nsg13_lv_nmos": ("input", 10.0),
    "n.xota.x53.nsg13_lv_nmos": ("input", 10.0),
    "n.xota.x0.nsg13_lv_pmos": ("followers", 5.0),
    "n.xota.x5.nsg13_lv_pmos": ("followers", 15.0),
    "n.xota.x20.nsg13_lv_pmos": ("followers", 15.0),
    "n.xota.x6.nsg13_lv_pmos": ("followers", 5.0),
    "n.xota.x17.nr1": ("followers", 4.0),
    "n.xota.x50.nr1": ("followers", 4.0),
    "n.xota.x13.nr1": ("followers", 4.0),
    "n.xota.xr2.nr1": ("followers", 6.0),
    "n.xota.x15.nsg13_lv_pmos": ("cascodes", 2.0),
    "n.xota.x16.nsg13_lv_pmos": ("cascodes", 2.0),
    "n.xota.x2.nsg13_lv_nmos": ("cascodes", 1.0),
    "n.xota.x35.nsg13_lv_nmos": ("cascodes", 1.0),
    "n.xota.x3.nsg13_lv_nmos": ("mirror", 3.0),
    "n.xota.x59.nsg13_lv_nmos": ("mirror", 3.0),
    "n.xbias.xmn1.nsg13_lv_nmos": ("bias", 0.5),
    "n.xbias.xrf.nr1": ("bias", 0.3),
    "rinp": ("source", 4.0),
    "riref": ("reference", 0.01),
    "n.xota.x21.nsg13_lv_nmos": ("dummies", 1e-3),
    "n.xota.x1.nr1": ("dummies", 2e-3),
    "r.xota.rfloat0": ("dummies", 1e-6),
}
FLICKER = ("n.xota.x5.nsg13_lv_pmos", "n.xota.x20.nsg13_lv_pmos")
NOISE_GROUPS = ("input", "followers", "cascodes", "mirror", "bias", "source", "reference", "dummies")


def device_density(density, name, freq):
    density = density * 1e-9 * np.ones(freq.size)
    return density * np.sqrt(1 + 1e5 / freq) if name in FLICKER else density


def expected_noise(devices=DEVICE_NOISE):
    powers = dict.fromkeys(NOISE_GROUPS, 0.0)
    for name, (group, density) in devices.items():
        powers[group] += density ** 2 * (1.1 if name in FLICKER else 1.0)
    groups = {f"vn_{group}_nv": math.sqrt(power) for group, power in powers.items()}
    return math.sqrt(sum(powers.values())), groups


def write_noise(directory, freq, devices=DEVICE_NOISE, extra=(), spectrum_scale=1.0, order=None, listing=()):
    # the gain falls from 60 at low frequency, so the input must be referred
    # at 1 MHz itself
    gain = 60 / np.sqrt(1 + (freq / 3e6) ** 2)
    outputs = {name: gain * device_density(density, name, freq) for name, (_, density) in devices.items()}
    total = np.sqrt(sum(values ** 2 for values in outputs.values()))

    # each device's own sources, which the total must not be confused with
    vectors = [("frequency", freq), ("inoise_spectrum", total / gain)]
    for name in order or outputs:
        vectors.append((f"onoise_{name}", outputs[name]))
        if name.startswith("n."):
            vectors += [(f"onoise_{name}_flicker", 0 * freq), (f"onoise_{name}_flicker", 0.3 * outputs[name])]
            vectors.append((f"onoise_{name}_idid", 0.9 * outputs[name]))
        else:
            vectors.append((f"onoise_{name}_thermal", outputs[name]))
    vectors += list(extra)
    vectors.append(("onoise_spectrum", spectrum_scale * total))
    write_raw(directory / "noise_contributions.raw", vectors)
    write_table(directory / "noise.dat", {"frequency": freq, "vn": total / gain})
    text = (CASES / "noise_devices.txt").read_text()
    (directory / "noise_devices.txt").write_text(text + "".join(line + "\n" for line in listing))


NOISE_GRID = np.logspace(3, 8, 5 * 20 + 1)


def test_noise_at_1_mhz(tmp_path):
    write_noise(tmp_path, NOISE_GRID)
    total, groups = expected_noise()
    measured = figures(run_post("noise", "--dir", tmp_path))
    assert list(measured) == ["vn_1mhz_nv", *groups]
    assert measured["vn_1mhz_nv"] == pytest.approx(total, rel=1e-5)
    assert {name: measured[name] for name in groups} == pytest.approx(groups, rel=1e-5)


def test_noise_between_grid_points(tmp_path):
    write_noise(tmp_path, np.logspace(3, 8, 5 * 7 + 1))
    total, groups = expected_noise()
    measured = figures(run_post("noise", "--dir", tmp_path))
    assert measured["vn_1mhz_nv"] == pytest.approx(total, rel=5e-3)
    assert {name: measured[name] for name in groups} == pytest.approx(groups, rel=5e-3)


def test_noise_groups_follow_the_nets_not_the_order(tmp_path):
    # the devices in reverse, with two quarters of the input doubled
    devices = dict(DEVICE_NOISE)
    devices["n.xota.x11.nsg13_lv_nmos"] = ("input", 20.0)
    devices["n.xota.x53.nsg13_lv_nmos"] = ("input", 20.0)
    write_noise(tmp_path, NOISE_GRID, devices=devices, order=list(reversed(devices)))
    _, groups = expected_noise(devices)
    measured = figures(run_post("noise", "--dir", tmp_path))
    assert measured["vn_input_nv"] == pytest.approx(math.sqrt(1 + 2 * 100 + 2 * 400), rel=1e-5)
    assert {name: measured[name] for name in groups} == pytest.approx(groups, rel=1e-5)


@pytest.mark.parametrize(
    "line, name, fragment",
    [
        (
            "   516 : n.xota.x99.nsg13_lv_pmos xota.fa out xota.fb vdd xota.x99:sg13g2_lv_pmos_psp w=1e-06 l=1e-06",
            "n.xota.x99.nsg13_lv_pmos", "n.xota.x99.nsg13_lv_pmos touches fa, fb, out, vdd and lies in no group",
        ),
        ("  2470 : rload out 0 1meg", "rload", "device rload lies in no group"),
    ],
)
def test_noise_device_in_no_group_fails(tmp_path, line, name, fragment):
    # the stray device is in the total, so only the grouping can refuse it
    devices = dict(DEVICE_NOISE, **{name: ("none", 3.0)})
    write_noise(tmp_path, NOISE_GRID, devices=devices, listing=[line])
    assert_fails(run_post("noise", "--dir", tmp_path), fragment)


def test_noise_renamed_net_fails(tmp_path):
    write_noise(tmp_path, NOISE_GRID)
    path = tmp_path / "noise_devices.txt"
    path.write_text(path.read_text().replace("xota.tail", "xota.net_7_75_37_335"))
    assert_fails(run_post("noise", "--dir", tmp_path), "no net tail")


def test_noise_empty_group_fails(tmp_path):
    mirror = ("n.xota.x3.nsg13_lv_nmos", "n.xota.x59.nsg13_lv_nmos")
    devices = {name: value for name, value in DEVICE_NOISE.items() if name not in mirror}
    write_noise(tmp_path, NOISE_GRID, devices=devices)
    path = tmp_path / "noise_devices.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not any(name in line for name in mirror)))
    assert_fails(run_post("noise", "--dir", tmp_path), "no device in the group mirror")


def test_noise_without_device_contributions_fails(tmp_path):
    devices = {name: value for name, value in DEVICE_NOISE.items() if name != "n.xota.x11.nsg13_lv_nmos"}
    write_noise(tmp_path, NOISE_GRID, devices=devices)
    assert_fails(run_post("noise", "--dir", tmp_path), "no contribution of n.xota.x11.nsg13_lv_nmos")


def test_noise_vector_of_no_device_fails(tmp_path):
    write_noise(tmp_path, NOISE_GRID, extra=[("onoise_n.xota.x77.nsg13_lv_nmos", 0 * NOISE_GRID)])
    assert_fails(run_post("noise", "--dir", tmp_path), "belongs to no listed device")


def test_noise_contributions_must_add_up(tmp_path):
    write_noise(tmp_path, NOISE_GRID, spectrum_scale=1.1)
    assert_fails(run_post("noise", "--dir", tmp_path), "add up")


@pytest.mark.parametrize("name", ["noise_contributions.raw", "noise_devices.txt"])
def test_noise_missing_file_fails(tmp_path, name):
    write_noise(tmp_path, NOISE_GRID)
    (tmp_path / name).unlink()
    assert_fails(run_post("noise", "--dir", tmp_path), "no such file")


@pytest.mark.parametrize(
    "old, new, fragment",
    [
        ("\t1.", "\t1.2.", "not a number"),
        ("Values:", "Binary:", "ascii"),
        ("No. Points: 101", "No. Points: 102", "values for"),
    ],
)
def test_noise_garbled_contributions_fail(tmp_path, old, new, fragment):
    write_noise(tmp_path, NOISE_GRID)
    path = tmp_path / "noise_contributions.raw"
    path.write_text(path.read_text().replace(old, new, 1))
    assert_fails(run_post("noise", "--dir", tmp_path), fragment)


@pytest.mark.parametrize(
    "start, stop, scale, fragment",
    [(3, 5, 1.0, "outside"), (3, 8, -1.0, "positive")],
)
def test_noise_bad_spectrum_fails(tmp_path, start, stop, scale, fragment):
    freq = np.logspace(start, stop, 41)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "vn": scale * 30e-9 * np.sqrt(1 + 1e5 / freq)})
    assert_fails(run_post("noise", "--dir", tmp_path), fragment)


def test_noise_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "noise.dat")
    result = run_post("noise", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# offset-settling bench

def offset_out(t, taus):
    # cycle 1 falls to 0.35 V, cycle 2 rises to 0.85 V, each an exponential from 260 ns
    out = np.full(t.size, RESET_LEVEL)
    for cycle, (final, tau) in enumerate(zip((0.35, 0.85), taus), start=1):
        local = t - cycle * 1e-6
        inside = (local >= 0) & (local < 1e-6)
        settling = final + (RESET_LEVEL - final) * np.exp(-np.clip(local - 260e-9, 0, None) / tau)
        out[inside] = settling[inside]
    return out


def offset_settle_ns(final, tau):
    return 10 + tau * 1e9 * math.log(abs(RESET_LEVEL - final) / BAND)


def sample_phase(t, edge=700e-9):
    local = t % 1e-6
    return np.where((local > 150e-9) & (local < edge), 1.2, 0.0)


@pytest.mark.parametrize(
    "taus_pos, taus_neg",
    [((20e-9, 40e-9), (30e-9, 25e-9)), ((30e-9, 25e-9), (20e-9, 40e-9))],
)
def test_cycle_offset_takes_the_worse_part(tmp_path, taus_pos, taus_neg):
    t = np.arange(6001) * 0.5e-9
    write_table(tmp_path / "cycle_offset.dat", {
        "time": t, "v(out_pos)": offset_out(t, taus_pos), "v(out_neg)": offset_out(t, taus_neg),
        "v(smp)": sample_phase(t),
    })
    measured = figures(run_post("cycle_offset", "--dir", tmp_path))
    assert list(measured) == ["settle_down_offset_ns", "settle_up_offset_ns"]
    assert measured["settle_down_offset_ns"] == pytest.approx(offset_settle_ns(0.35, 30e-9), rel=5e-3)
    assert measured["settle_up_offset_ns"] == pytest.approx(offset_settle_ns(0.85, 40e-9), rel=5e-3)


def test_cycle_offset_judges_before_the_in_use_edge(tmp_path):
    t = np.arange(6001) * 0.5e-9
    out = offset_out(t, (20e-9, 20e-9))

    # a 2 mV step at 710 ns of each cycle lies after the reference and must not count
    local = t % 1e-6
    out = out + 2e-3 * ((local > 710e-9) & (t > 1e-6))
    write_table(tmp_path / "cycle_offset.dat", {
        "time": t, "v(out_pos)": out, "v(out_neg)": out, "v(smp)": sample_phase(t),
    })
    measured = figures(run_post("cycle_offset", "--dir", tmp_path))
    assert measured["settle_down_offset_ns"] == pytest.approx(offset_settle_ns(0.35, 20e-9), rel=5e-3)

    # and one at 690 ns must
    out = offset_out(t, (20e-9, 20e-9)) + 2e-3 * ((local > 690e-9) & (t > 1e-6))
    write_table(tmp_path / "cycle_offset.dat", {
        "time": t, "v(out_pos)": out, "v(out_neg)": out, "v(smp)": sample_phase(t),
    })
    measured = figures(run_post("cycle_offset", "--dir", tmp_path))
    assert measured["settle_down_offset_ns"] == pytest.approx(690 - 250, rel=5e-3)


def test_cycle_offset_sample_edge_elsewhere_fails(tmp_path):
    t = np.arange(6001) * 0.5e-9
    out = offset_out(t, (20e-9, 20e-9))
    write_table(tmp_path / "cycle_offset.dat", {
        "time": t, "v(out_pos)": out, "v(out_neg)": out, "v(smp)": sample_phase(t, 780e-9),
    })
    assert_fails(run_post("cycle_offset", "--dir", tmp_path), "in-use edge")


def test_cycle_offset_missing_part_fails(tmp_path):
    t = np.arange(6001) * 0.5e-9
    write_table(tmp_path / "cycle_offset.dat", {
        "time": t, "v(out_pos)": offset_out(t, (20e-9, 20e-9)), "v(smp)": sample_phase(t),
    })
    assert_fails(run_post("cycle_offset", "--dir", tmp_path), "v(out_neg)")


# inl bench

INL_FC = (0, 200, -160, 40, -120, 120, -40, -200, 80, -80, 160)


def column_pulse(local, charge):
    # 1 ns ramps with half-amplitude points at 260 and 310 ns
    current = charge / 50e-9
    rise = np.clip((local - 259.5e-9) / 1e-9, 0, 1)
    fall = np.clip((local - 309.5e-9) / 1e-9, 0, 1)
    return current * (rise - fall)


def write_inl(directory, levels, charges=INL_FC, current_sign=1.0, capacitance="8.0e-13", columns=None):
    t = np.arange(len(charges) * 2000 + 1) * 0.5e-9
    cycle = np.minimum((t // 1e-6).astype(int), len(charges) - 1)
    local = t - cycle * 1e-6
    charge = np.array(charges)[cycle] * 1e-15
    level = np.array([levels[value] for value in charges])[cycle]
    ramp = np.clip((local - 260e-9) / 50e-9, 0, 1)
    table = {
        "time": t,
        "v(out)": 0.6 + (level - 0.6) * ramp,
        "v(rst)": np.where(local < 250e-9, 1.2, 0.0),
        "v(smp)": sample_phase(t),
        "i(vsense)": current_sign * column_pulse(local, charge),
    }
    write_table(directory / "inl.dat", {name: table[name] for name in columns or table})
    (directory / "inl.cf").write_text(capacitance + "\n")


def inl_levels(gain_error=0.0, bow=0.0, stray=None):
    # bow is the residual at the ends of a parabola in charge, stray a
    # (charge, error) pair on top of the line
    levels = {}
    for value in INL_FC:
        charge = value * 1e-15
        level = 0.6 - (1 + gain_error) * charge / 0.8e-12
        level += bow * (value ** 2 - 16000) / 24000
        if stray and value == stray[0]:
            level += stray[1]
        levels[value] = level
    return levels


@pytest.mark.parametrize("gain_error, bow", [(0.02, 0.4e-3), (-0.01, -0.25e-3)])
def test_inl_of_a_known_bow(tmp_path, gain_error, bow):
    levels = inl_levels(gain_error, bow)
    write_inl(tmp_path, levels)
    measured = figures(run_post("inl", "--dir", tmp_path))
    assert list(measured) == [
        "inl_mv", "inl_at_fc", "gain_error_pct", "out_at_lowest_charge_v", "out_at_highest_charge_v", "cf_pf",
    ]
    assert measured["inl_mv"] == pytest.approx(abs(bow) * 1e3, rel=1e-4)
    assert abs(measured["inl_at_fc"]) == pytest.approx(200)
    assert measured["gain_error_pct"] == pytest.approx(gain_error * 100, abs=1e-4)
    assert measured["out_at_lowest_charge_v"] == pytest.approx(levels[-200], abs=1e-6)
    assert measured["out_at_highest_charge_v"] == pytest.approx(levels[200], abs=1e-6)
    assert measured["cf_pf"] == pytest.approx(0.8)


def test_inl_of_one_stray_point(tmp_path):
    # a point off the line pulls the fit by its leverage, 1/11 + 120^2/176000
    write_inl(tmp_path, inl_levels(stray=(120, 0.3e-3)))
    measured = figures(run_post("inl", "--dir", tmp_path))
    assert measured["inl_mv"] == pytest.approx(0.3 * (1 - 1 / 11 - 14400 / 176000), rel=1e-4)
    assert measured["inl_at_fc"] == pytest.approx(120)
    assert measured["gain_error_pct"] == pytest.approx(-100 * 0.3e-3 * 120e-15 * 0.8e-12 / 176000e-30, rel=1e-3)


def test_inl_rising_output_fails(tmp_path):
    levels = {value: 1.2 - level for value, level in inl_levels().items()}
    write_inl(tmp_path, levels)
    assert_fails(run_post("inl", "--dir", tmp_path), "must fall")


@pytest.mark.parametrize(
    "charges, current_sign, fragment",
    [
        (tuple(sorted(INL_FC)), 1.0, "cycle 0: the column delivers -200 fC, the sweep expects 0 fC"),
        (INL_FC, -1.0, "cycle 1: the column delivers -200 fC, the sweep expects 200 fC"),
        (INL_FC[:10], 1.0, "outside the record"),
    ],
)
def test_inl_other_sweep_fails(tmp_path, charges, current_sign, fragment):
    write_inl(tmp_path, inl_levels(), charges=charges, current_sign=current_sign)
    assert_fails(run_post("inl", "--dir", tmp_path), fragment)


def test_inl_sample_edge_elsewhere_fails(tmp_path):
    write_inl(tmp_path, inl_levels())
    table = read_table(tmp_path / "inl.dat")
    table["v(smp)"] = sample_phase(table["time"], 780e-9)
    write_table(tmp_path / "inl.dat", table)
    assert_fails(run_post("inl", "--dir", tmp_path), "in-use edge")


def test_inl_missing_inputs_fail(tmp_path):
    write_inl(tmp_path, inl_levels(), columns=("time", "v(out)", "v(rst)", "i(vsense)"))
    assert_fails(run_post("inl", "--dir", tmp_path), "v(smp)")
    write_inl(tmp_path, inl_levels())
    (tmp_path / "inl.cf").unlink()
    assert_fails(run_post("inl", "--dir", tmp_path), "inl.cf")


def test_inl_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "inl.dat")
    (tmp_path / "inl.cf").write_text("8e-13\n")
    result = run_post("inl", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# in-use sample edge

def test_in_use_edge_from_the_shared_include():
    assert post.in_use_edge() == pytest.approx(700e-9)
    deck = (ROOT / "benches" / "cycle_offset.sp").read_text()
    assert ".include $ROOT/benches/sample_edge.inc" in deck
    assert "{in_use_edge - 0.5n}" in deck


@pytest.mark.parametrize(
    "text, fragment",
    [
        (".param in_use_edge = 700n\n.param in_use_edge = 780n\n", "2 times"),
        ("* nothing\n", "0 times"),
        (".param in_use_edge = 7O0n\n", "not a SPICE number"),
        (".param in_use_edge = 1.2u\n", "outside the integration phase"),
        (".param in_use_edge 700n\n", "cannot read"),
    ],
)
def test_in_use_edge_garbled_fails(tmp_path, text, fragment):
    path = tmp_path / "sample_edge.inc"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=fragment):
        post.in_use_edge(path)


def test_in_use_edge_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        post.in_use_edge(tmp_path / "sample_edge.inc")
