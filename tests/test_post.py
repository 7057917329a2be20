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
from synthetic import two_pole_loop, write_table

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


def write_cycle(directory, bl_errors, pedestals, overshoots=(0.0, 0.0), capacitance="8.0e-13"):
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
    write_table(directory / "cycle.dat", {
        "time": index * 0.5e-9,
        "v(out)": out,
        "v(hold)": hold,
        "v(bl)": vref + np.array((0.0, *bl_errors, 0.0))[cycle],
        "v(vref)": vref,
        "i(vdd)": np.array(CURRENTS)[cycle],
    })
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


def write_largesignal(directory, lcmfb, rfc, columns=None):
    t = FOLLOWER_TIME
    table = {
        "time": t,
        "v(out)": follower_out(t, *lcmfb[:2]),
        "v(out_rfc)": follower_out(t, *rfc[:2]),
        "i(vload)": load_current(t, *lcmfb[2:]),
        "i(vload_rfc)": load_current(t, *rfc[2:]),
    }
    write_table(directory / "largesignal.dat", {name: table[name] for name in columns or table})


def test_largesignal_figures(tmp_path):
    write_largesignal(tmp_path, (10e6, 8e6, 60e-6, 50e-6), (5e6, 2e6, 20e-6, 40e-6))
    measured = figures(run_post("largesignal", "--dir", tmp_path))
    assert measured == pytest.approx({
        "sr_up_vus": 10.0, "sr_down_vus": 8.0,
        "sr_up_rfc_vus": 5.0, "sr_down_rfc_vus": 2.0,
        "ipeak_up_ua": 60.0, "ipeak_down_ua": 50.0,
        "ipeak_up_rfc_ua": 20.0, "ipeak_down_rfc_ua": 40.0,
        "slew_ratio_up": 2.0, "slew_ratio_down": 4.0,
        "current_ratio_up": 3.0, "current_ratio_down": 1.25,
    }, rel=1e-6)


def test_largesignal_inverted_output_fails(tmp_path):
    t = FOLLOWER_TIME
    write_table(tmp_path / "largesignal.dat", {
        "time": t,
        "v(out)": 1.2 - follower_out(t, 10e6, 8e6),
        "v(out_rfc)": follower_out(t, 5e6, 2e6),
        "i(vload)": load_current(t, 60e-6, 50e-6),
        "i(vload_rfc)": load_current(t, 20e-6, 40e-6),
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


def write_supplystep(directory, step, shift, columns=None):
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
    write_table(directory / "supplystep.dat", {name: table[name] for name in columns or table})


@pytest.mark.parametrize("step, shift", [(10e-3, -0.45e-3), (-10e-3, 0.2e-3)])
def test_supplystep_figures(tmp_path, step, shift):
    write_supplystep(tmp_path, step, shift)
    measured = figures(run_post("supplystep", "--dir", tmp_path))
    assert measured == pytest.approx({
        "vdd_step_mv": step * 1e3,
        "out_shift_mv": shift * 1e3,
        "out_shift_pct": shift / step * 100,
    }, rel=1e-6)


def test_supplystep_without_step_fails(tmp_path):
    write_supplystep(tmp_path, 0.0, -0.45e-3)
    assert_fails(run_post("supplystep", "--dir", tmp_path), "step from equal supplies")


def test_supplystep_missing_vector_fails(tmp_path):
    write_supplystep(tmp_path, 10e-3, -0.45e-3, ("time", "v(out)", "v(vdd)", "v(vdd_ref)"))
    assert_fails(run_post("supplystep", "--dir", tmp_path), "v(out_ref)")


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


@pytest.mark.parametrize("ota, feedback, total", [
    ((-6e-12, -5e-12), (240e-12, 231e-12), 234.0),
    ((5e-12, 6e-12), (-30e-12, -12e-12), -25.0),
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


def write_loops(directory):
    freq = np.logspace(2, 10, 8 * 40 + 1)
    expected = {}
    for state, (dc_gain, poles) in LOOPS.items():
        gain = two_pole_loop(freq, dc_gain, poles)
        write_table(directory / f"loop_{state}.dat", {"frequency": freq, "tre": gain.real, "tim": gain.imag})
        crossover = brentq(lambda f: abs(two_pole_loop(f, dc_gain, poles)) - 1, 1e2, 1e10, rtol=1e-12)
        margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles)
        expected[state] = (crossover / 1e6, margin)
    return expected


def test_loop_figures(tmp_path):
    expected = write_loops(tmp_path)
    measured = figures(run_post("loop", "--dir", tmp_path))
    assert list(measured) == [
        "pm_deg", "pm_int_hold_deg", "pm_reset_track_deg", "pm_reset_hold_deg",
        "fc_mhz", "fc_int_hold_mhz", "fc_reset_track_mhz", "fc_reset_hold_mhz",
    ]
    for state, (crossover, margin) in expected.items():
        suffix = "" if state == "int_track" else f"_{state}"
        assert measured[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.5)
        assert measured[f"fc{suffix}_mhz"] == pytest.approx(crossover, rel=0.01)


def test_loop_missing_state_fails(tmp_path):
    write_loops(tmp_path)
    (tmp_path / "loop_reset_hold.dat").unlink()
    assert_fails(run_post("loop", "--dir", tmp_path), "loop_reset_hold.dat")


# startup bench

def write_startup(directory):
    t = np.arange(3001) * 1e-9
    vdd = 1.2 * np.clip(t / 1e-6, 0, 1)
    out = RESET_LEVEL * (1 - np.exp(-np.clip(t - 0.95e-6, 0, None) / 50e-9))
    write_table(directory / "startup.dat", {"time": t, "v(out)": out, "v(vdd)": vdd})
    return 50 + 50 * math.log(RESET_LEVEL / 2e-3)


def test_startup_figure_from_signoff_dir(tmp_path):
    expected = write_startup(tmp_path)
    measured = figures(run_post("startup", SIGNOFF_DIR=str(tmp_path)))
    assert measured["ready_ns"] == pytest.approx(expected, rel=0.01)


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

def white_and_flicker(freq):
    return 30e-9 * np.sqrt(1 + 1e5 / freq)


def test_noise_at_1_mhz(tmp_path):
    freq = np.logspace(3, 8, 5 * 20 + 1)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "vn": white_and_flicker(freq)})
    measured = figures(run_post("noise", "--dir", tmp_path))
    assert measured["vn_1mhz_nv"] == pytest.approx(30 * math.sqrt(1.1), rel=1e-3)


def test_noise_between_grid_points(tmp_path):
    freq = np.logspace(3, 8, 5 * 7 + 1)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "vn": white_and_flicker(freq)})
    measured = figures(run_post("noise", "--dir", tmp_path))
    assert measured["vn_1mhz_nv"] == pytest.approx(30 * math.sqrt(1.1), rel=2e-3)


@pytest.mark.parametrize(
    "start, stop, scale, fragment",
    [(3, 5, 1.0, "outside"), (3, 8, -1.0, "positive")],
)
def test_noise_bad_spectrum_fails(tmp_path, start, stop, scale, fragment):
    freq = np.logspace(start, stop, 41)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "vn": scale * white_and_flicker(freq)})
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
