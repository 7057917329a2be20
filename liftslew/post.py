import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from liftslew.errors import MeasurementError
from liftslew.figures import read_text
from liftslew import noise as contributors
from liftslew import review
from liftslew.measure import (
    dc_gain_db,
    first_crossing,
    full_scale_error_pct,
    kick,
    mean_power,
    overshoot_pct,
    parse_number,
    phase_margin,
    pole_frequency,
    ready_time,
    settling_time,
    slew_rate,
    step_across,
    straight_line,
    unity_gain_frequency,
    worst,
)
from liftslew.waveform import load, sample, window

CYCLE = 1e-6

# cycle bench, times within a cycle
RESET_END = 250e-9
SETTLE_REFERENCE = 940e-9
BL_CHECK = 949e-9
HOLD_READ = 990e-9
SETTLE_BAND = 0.25e-3
PEDESTAL_SETTLED = 700e-9
RESET_LEVEL_READ = 240e-9
SAMPLE_EDGE_FILE = Path(__file__).resolve().parent.parent / "benches" / "sample_edge.inc"
EDGE_LEAD = 1e-9
CHARGE = 200e-15

# slew and baseline benches, times within a cycle
PULSE_BEFORE = 259e-9
PULSE_RESPONSE = (260e-9, 400e-9)
SLEW_FULL_SCALE = 0.25

# supplystep bench, VDD step at 500 ns, each bias line read against its own rail
SUPPLY_BEFORE = 499e-9
SUPPLY_LINES = ("vbn", "vcn", "vcp", "vbp")
SUPPLY_LINES_ON_VDD = ("vcp", "vbp")

# droop bench: cycle 1 takes OUT to the full-scale top, cycle 2 is quiet
DROOP_WINDOW = (400e-9, 690e-9)
DROOP_CYCLES = (("top", CYCLE), ("mid", 2 * CYCLE))
DROOP_GRID = 1e-9
MID_SCALE_SPAN = 0.05
TOP_SWING = 0.15
HELD_MISMATCH = 5e-3

# largesignal bench, input edges at 200 and 1200 ns, record to 2200 ns, and
# the bias lines' residual read 490 ns after each edge
FOLLOWER_BEFORE = (199e-9, 1199e-9)
FOLLOWER_FINAL = (1199e-9, 2199e-9)
FOLLOWER_LATE = (690e-9, 1690e-9)

# Bias lines. In the cycle their rest is read before RST falls, because
# RST's own edge kicks VCN by 8 mV at typ and 2.3 mV of it are left at the
# column step. The residual is read 10 ns ahead of the in-use edge.
BIAS_LINES = ("vbn", "vcn", "vcp")
LINE_REST = RESET_END - 1e-9
LINE_READ_LEAD = 10e-9

# inl bench: the deck's column charges in the order of its cycles
INL_CHARGES = tuple(value * 1e-15 for value in (0, 200, -160, 40, -120, 120, -40, -200, 80, -80, 160))
RESET_HIGH_READ = 100e-9

# the column current is piecewise linear with a breakpoint at every corner,
# so its integral over a cycle is exact up to the printed digits
CHARGE_TOLERANCE = 1e-18

# startup bench: the case held in reset and the one that leaves it just after
# the supply is full, each line and OUT judged within 1 mV of its last value.
# The aid's release is counted from the supply's end of ramp.
STARTUP_CASES = ("reset", "run")
STARTUP_BAND = 1e-3
STARTUP_FULL = 0.999
STARTUP_RST_LATE = 100e-9

NOISE_FREQUENCY = 1e6
NOISE_OTA = "xota"
NOISE_INSTANCES = {"xbias": "bias", "xcascode": "bias", "rinp": "source", "riref": "reference"}
OPENLOOP_LEVELS = ("mid", "lo", "hi", "top")
LOOP_STATES = ("int_track", "int_hold", "reset_track", "reset_hold")


def supply_voltage(args):
    text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("supply voltage unknown, set SIGNOFF_VDD or pass --vdd")
    vdd = parse_number(text)
    if not vdd > 0:
        raise MeasurementError(f"supply voltage {text!r} must be positive")
    return vdd


def read_capacitance(path):
    fields = read_text(path).split()
    if len(fields) != 1:
        raise MeasurementError(f"{path}: one number is expected, found {len(fields)} fields")
    capacitance = parse_number(fields[0])

    # a value written in pF instead of F would pass every later check
    if not 0 < capacitance < 1e-9:
        raise MeasurementError(f"{path}: {fields[0]} is not a feedback capacitance in farads")
    return capacitance


def in_use_edge(path=SAMPLE_EDGE_FILE):
    # the decks that sample at the in-use edge include this file, so the edge
    # is set there alone
    lines = read_text(path).splitlines()
    values = []
    for line in lines:
        fields = line.replace("=", " = ").split()
        if fields[:2] == [".param", "in_use_edge"]:
            if len(fields) != 4 or fields[2] != "=":
                raise MeasurementError(f"{path}: cannot read {line.strip()!r}")
            values.append(parse_number(fields[3]))
    if len(values) != 1:
        raise MeasurementError(f"{path}: in_use_edge is set {len(values)} times, once is expected")
    edge = values[0]
    if not RESET_END < edge < CYCLE:
        raise MeasurementError(f"{path}: in_use_edge {edge:.6g} s lies outside the integration phase")
    return edge


# benches

def cycle(args):
    lines = {line: f"v(xdut.xcore.{line})" for line in BIAS_LINES}
    table = load(
        args.dir, "cycle.dat",
        ("time", "v(out)", "v(hold)", "v(bl)", "v(vref)", "i(vdd)", *lines.values()),
    )
    capacitance = read_capacitance(args.dir / "cycle.cf")
    vdd = supply_voltage(args)
    edge = in_use_edge()
    t = table["time"]
    out = table["v(out)"]
    hold = table["v(hold)"]
    bl = table["v(bl)"]
    vref = table["v(vref)"]

    # cycle 1 integrates +4 uA (OUT falls), cycle 2 -4 uA (OUT rises), cycle 3 nothing
    falling, rising, quiet = CYCLE, 2 * CYCLE, 3 * CYCLE
    hold_plus = sample(t, hold, falling + HOLD_READ)
    hold_minus = sample(t, hold, rising + HOLD_READ)
    bl_errors = [
        sample(t, bl, offset + BL_CHECK) - sample(t, vref, offset + BL_CHECK)
        for offset in (falling, rising)
    ]
    hold_center = (hold_plus + hold_minus) / 2 - sample(t, vref, rising + HOLD_READ)

    # the loop takes tens of ns to turn the reset switch's charge into an
    # output step, so the quiet cycle judges it long after the edge
    reset_step = sample(t, out, quiet + PEDESTAL_SETTLED) - sample(t, out, quiet + RESET_END - 1e-9)

    # reset transients from the low output (cycle 2) and the high one (cycle 3)
    overshoots = [
        overshoot_pct(t, out, offset - 1e-9, offset + RESET_LEVEL_READ)
        for offset in (rising, quiet)
    ]

    # bias lines from the column step to the sample edge
    edges = [
        (direction, offset + LINE_REST, offset + PULSE_BEFORE, offset + BL_CHECK, offset + edge - LINE_READ_LEAD)
        for direction, offset in (("down", falling), ("up", rising))
    ]
    kicks = _line_kicks(t, {line: table[column] for line, column in lines.items()}, edges)

    return [
        ("power_uw", mean_power(t, table["i(vdd)"], vdd, falling, rising + CYCLE) * 1e6),
        ("settle_down_ns", _settling(t, out, falling) * 1e9),
        ("settle_up_ns", _settling(t, out, rising) * 1e9),
        ("settle_down_use_ns", _settling(t, out, falling, edge - EDGE_LEAD) * 1e9),
        ("settle_up_use_ns", _settling(t, out, rising, edge - EDGE_LEAD) * 1e9),
        ("fs_error_pct", full_scale_error_pct(hold_minus, hold_plus, CHARGE, capacitance)),
        ("bl_err_mv", worst(bl_errors) * 1e3),
        ("reset_step_mv", reset_step * 1e3),
        ("hold_center_mv", hold_center * 1e3),
        ("reset_overshoot_pct", max(overshoots)),
    ] + kicks


def cycle_offset(args):
    table = load(args.dir, "cycle_offset.dat", ("time", "v(out_pos)", "v(out_neg)", "v(smp)"))
    t = table["time"]
    edge = in_use_edge()
    falling, rising = CYCLE, 2 * CYCLE
    for offset in (falling, rising):
        _check_sample_edge(t, table["v(smp)"], offset + edge, "cycle_offset.dat")

    figures = []
    for name, offset in (("settle_down_offset_ns", falling), ("settle_up_offset_ns", rising)):
        times = [
            _settling(t, table[column], offset, edge - EDGE_LEAD)
            for column in ("v(out_pos)", "v(out_neg)")
        ]
        figures.append((name, max(times) * 1e9))
    return figures


def inl(args):
    table = load(args.dir, "inl.dat", ("time", "v(out)", "v(rst)", "v(smp)", "i(vsense)"))
    capacitance = read_capacitance(args.dir / "inl.cf")
    edge = in_use_edge()
    t = table["time"]

    charges = []
    levels = []
    for index, nominal in enumerate(INL_CHARGES):
        start = index * CYCLE
        read = start + edge - EDGE_LEAD
        what = f"inl.dat cycle {index}"
        _check_sample_edge(t, table["v(smp)"], start + edge, what)
        resetting = sample(t, table["v(rst)"], start + RESET_HIGH_READ)
        integrating = sample(t, table["v(rst)"], read)
        if not (resetting > 0.5 and integrating < 0.1 * resetting):
            raise MeasurementError(
                f"{what}: RST is {resetting:.4g} V in reset and {integrating:.4g} V at the read, "
                "it must be high, then low"
            )
        times, current = window(t, table["i(vsense)"], start, start + CYCLE)
        charge = float(np.trapezoid(current, times))
        if abs(charge - nominal) > CHARGE_TOLERANCE:
            raise MeasurementError(
                f"{what}: the column delivers {charge * 1e15:.6g} fC, the sweep expects {nominal * 1e15:.6g} fC"
            )
        charges.append(charge)
        levels.append(sample(t, table["v(out)"], read))

    slope, _, residuals = straight_line(charges, levels)
    if not slope < 0:
        raise MeasurementError("inl.dat: OUT rises with the charge into BL, it must fall")
    worst_point = int(np.argmax(np.abs(residuals)))
    lowest = int(np.argmin(charges))
    highest = int(np.argmax(charges))
    return [
        ("inl_mv", abs(residuals[worst_point]) * 1e3),
        ("inl_at_fc", charges[worst_point] * 1e15),
        ("gain_error_pct", (-slope * capacitance - 1) * 100),
        ("out_at_lowest_charge_v", levels[lowest]),
        ("out_at_highest_charge_v", levels[highest]),
        ("cf_pf", capacitance * 1e12),
    ]


def slew(args):
    table = load(args.dir, "slew.dat", ("time", "v(out)"))
    t = table["time"]
    rise, fall = _slew_rates(t, table["v(out)"])
    figures = [("sr_down_vus", fall), ("sr_up_vus", rise)]

    present = [name for name in ("v(bl)", "v(vref)") if name in table]
    if len(present) == 1:
        raise MeasurementError(f"slew.dat: {present[0]} needs its partner, v(bl) and v(vref) go together")
    if present:
        peaks = []
        for offset in (0.0, CYCLE):
            start, stop = (offset + edge for edge in PULSE_RESPONSE)
            _, bl = window(t, table["v(bl)"], start, stop)
            _, vref = window(t, table["v(vref)"], start, stop)
            peaks.append(np.max(np.abs(bl - vref)))
        figures.append(("bl_peak_mv", max(peaks) * 1e3))
    return figures


def baseline(args):
    table = load(args.dir, "baseline.dat", ("time", "v(out)", "v(out_rfc)"))
    t = table["time"]
    rise, fall = _slew_rates(t, table["v(out)"])
    rise_rfc, fall_rfc = _slew_rates(t, table["v(out_rfc)"])
    return [
        ("sr_up_vus", rise),
        ("sr_down_vus", fall),
        ("sr_up_rfc_vus", rise_rfc),
        ("sr_down_rfc_vus", fall_rfc),
        ("ratio_up", rise / rise_rfc),
        ("ratio_down", fall / fall_rfc),
    ]


def largesignal(args):
    lines = {line: f"v({line})" for line in BIAS_LINES}
    table = load(
        args.dir, "largesignal.dat",
        ("time", "v(out)", "v(out_rfc)", "i(vload)", "i(vload_rfc)", *lines.values()),
    )
    t = table["time"]
    lcmfb = _follower_edges(t, table["v(out)"], table["i(vload)"], "v(out)")
    rfc = _follower_edges(t, table["v(out_rfc)"], table["i(vload_rfc)"], "v(out_rfc)")
    edges = list(zip(("up", "down"), FOLLOWER_BEFORE, FOLLOWER_BEFORE, FOLLOWER_FINAL, FOLLOWER_LATE))
    kicks = _line_kicks(t, {line: table[column] for line, column in lines.items()}, edges)
    return [
        ("sr_up_vus", lcmfb["sr_up"]),
        ("sr_down_vus", lcmfb["sr_down"]),
        ("sr_up_rfc_vus", rfc["sr_up"]),
        ("sr_down_rfc_vus", rfc["sr_down"]),
        ("ipeak_up_ua", lcmfb["ipeak_up"]),
        ("ipeak_down_ua", lcmfb["ipeak_down"]),
        ("ipeak_up_rfc_ua", rfc["ipeak_up"]),
        ("ipeak_down_rfc_ua", rfc["ipeak_down"]),
        ("slew_ratio_up", lcmfb["sr_up"] / rfc["sr_up"]),
        ("slew_ratio_down", lcmfb["sr_down"] / rfc["sr_down"]),
        ("current_ratio_up", lcmfb["ipeak_up"] / rfc["ipeak_up"]),
        ("current_ratio_down", lcmfb["ipeak_down"] / rfc["ipeak_down"]),
    ] + kicks


def supplystep(args):
    lines = {line: (f"v(xdut.xcore.{line})", f"v(xref.xcore.{line})") for line in SUPPLY_LINES}
    table = load(
        args.dir, "supplystep.dat",
        ("time", "v(out)", "v(out_ref)", "v(vdd)", "v(vdd_ref)", *(name for pair in lines.values() for name in pair)),
    )
    t = table["time"]
    read = in_use_edge() - EDGE_LEAD
    step = sample(t, table["v(vdd)"], read) - sample(t, table["v(vdd_ref)"], read)
    before = sample(t, table["v(vdd)"], SUPPLY_BEFORE) - sample(t, table["v(vdd_ref)"], SUPPLY_BEFORE)
    if not (abs(before) < 0.1 * abs(step) and step != 0):
        raise MeasurementError(
            f"supplystep.dat: VDD differs from the steady twin's by {before * 1e3:.4g} mV before "
            f"and {step * 1e3:.4g} mV after the step, a step from equal supplies is expected"
        )
    shift = sample(t, table["v(out)"], read) - sample(t, table["v(out_ref)"], read)
    figures = [
        ("vdd_step_mv", step * 1e3),
        ("out_shift_mv", shift * 1e3),
        ("out_shift_pct", shift / step * 100),
    ]

    # VCP and VBP are referred to VDD, so the step itself is taken out
    for line, (stepped, steady) in lines.items():
        moved = sample(t, table[stepped], read) - sample(t, table[steady], read)
        if line in SUPPLY_LINES_ON_VDD:
            moved -= step
        figures.append((f"{line}_shift_mv", moved * 1e3))
    return figures


def droop(args):
    table = load(
        args.dir, "droop.dat",
        ("time", "v(out)", "v(bl)", "v(vref)", "v(out_held)", "i(vprobe_ota)", "i(vprobe_feedback)"),
    )
    t = table["time"]
    by_level = {}
    for level, offset in DROOP_CYCLES:
        start, stop = (offset + edge for edge in DROOP_WINDOW)
        grid = np.arange(start, stop + DROOP_GRID / 2, DROOP_GRID)
        out, held, vref = (
            np.interp(grid, *window(t, table[name], start, stop))
            for name in ("v(out)", "v(out_held)", "v(vref)")
        )
        _check_droop_level(level, out, held, vref)

        # the probes sink what the devices on INN deliver into it
        ota = -_window_mean(t, table["i(vprobe_ota)"], start, stop)
        feedback = -_window_mean(t, table["i(vprobe_feedback)"], start, stop)
        bl_error = _window_mean(t, table["v(bl)"] - table["v(vref)"], start, stop)

        # a slope of 1 V/s is 1 uV/us
        by_level[level] = {
            f"droop_{level}_uv_us": np.polyfit(grid - start, out, 1)[0],
            f"inn_current_{level}_pa": (ota + feedback) * 1e12,
            f"inn_ota_{level}_pa": ota * 1e12,
            f"inn_feedback_{level}_pa": feedback * 1e12,
            f"bl_err_{level}_mv": bl_error * 1e3,
        }

    figures = [item for level in ("mid", "top") for item in by_level[level].items()]
    totals = [by_level[level][f"inn_current_{level}_pa"] for level in ("mid", "top")]
    figures.append(("inn_current_pa", worst(totals)))
    return figures


def loop(args):
    margins = []
    crossovers = []
    for state in LOOP_STATES:
        table = load(args.dir, f"loop_{state}.dat", ("frequency", "tre", "tim"))
        crossover, margin = phase_margin(
            table["frequency"], table["tre"] + 1j * table["tim"], inverted=False
        )
        suffix = "" if state == "int_track" else f"_{state}"
        margins.append((f"pm{suffix}_deg", margin))
        crossovers.append((f"fc{suffix}_mhz", crossover / 1e6))

    # the follower pole against the highest crossover of the four states
    table = load(args.dir, "loop_da.dat", ("frequency", "tre", "tim"))
    pole = pole_frequency(table["frequency"], table["tre"] + 1j * table["tim"]) / 1e6
    highest = max(value for _, value in crossovers)
    return margins + crossovers + [("da_pole_mhz", pole), ("da_pole_ratio", pole / highest)]


def openloop(args):
    columns = ("frequency",) + tuple(f"{level}_{part}" for level in OPENLOOP_LEVELS for part in ("re", "im"))
    table = load(args.dir, "openloop.dat", columns)
    freq = table["frequency"]
    gains = {
        level: table[f"{level}_re"] + 1j * table[f"{level}_im"] for level in OPENLOOP_LEVELS
    }
    return [
        ("gain_db", dc_gain_db(freq, gains["mid"])),
        ("gain_lo_db", dc_gain_db(freq, gains["lo"])),
        ("gain_hi_db", dc_gain_db(freq, gains["hi"])),
        ("gain_top_db", dc_gain_db(freq, gains["top"])),
        ("gbw_mhz", unity_gain_frequency(freq, gains["mid"]) / 1e6),
    ]


def noise(args):
    table = load(args.dir, "noise.dat", ("frequency", "vn"))
    freq, density = table["frequency"], table["vn"]
    if not (freq[0] <= NOISE_FREQUENCY <= freq[-1]):
        raise MeasurementError(
            f"noise.dat: {NOISE_FREQUENCY:.3g} Hz lies outside {freq[0]:.3g} to {freq[-1]:.3g} Hz"
        )
    if np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise MeasurementError("noise.dat: frequency must rise and the density must be positive")

    # log-log interpolation between the two nearest points
    value = np.exp(np.interp(np.log(NOISE_FREQUENCY), np.log(freq), np.log(density)))

    groups = contributors.contributions(
        contributors.read_raw(args.dir / "noise_contributions.raw"),
        contributors.read_devices(args.dir / "noise_devices.txt"),
        NOISE_FREQUENCY, NOISE_INSTANCES, NOISE_OTA,
    )
    return [("vn_1mhz_nv", float(value) * 1e9)] + [
        (f"vn_{group}_nv", density * 1e9) for group, density in groups.items()
    ]


def startup(args):
    columns = {
        case: {
            "out": f"v(out_{case})",
            **{line: f"v(x{case}.xdut.xcore.{line})" for line in BIAS_LINES},
            "aid": f"v(x{case}.xdut.xcore.xcascode.p)",
        }
        for case in STARTUP_CASES
    }
    table = load(
        args.dir, "startup.dat",
        ("time", "v(vdd)", "v(rst_fall)", *(name for case in columns.values() for name in case.values())),
    )
    t = table["time"]
    supply = table["v(vdd)"]
    if not supply[-1] > 0:
        raise MeasurementError("startup.dat: v(vdd) does not end above 0 V")
    t_supply_90 = first_crossing(t, supply, 0.9 * supply[-1], t[0], direction=1)
    t_full = first_crossing(t, supply, STARTUP_FULL * supply[-1], t[0], direction=1)

    # the second case must leave reset just after the supply is full
    rst = table["v(rst_fall)"]
    t_rst = first_crossing(t, rst, 0.5 * supply[-1], t_full, direction=-1)
    if not t_rst - t_full < STARTUP_RST_LATE:
        raise MeasurementError(
            f"startup.dat: RST of the running case falls {(t_rst - t_full) * 1e9:.4g} ns after the "
            f"supply is full, within {STARTUP_RST_LATE * 1e9:.4g} ns is expected"
        )

    figures = []
    latest = []
    releases = []
    errors = []
    for case, names in columns.items():
        for signal in ("out", *BIAS_LINES):
            ready = ready_time(t, table[names[signal]], t_supply_90, band=STARTUP_BAND)
            figures.append((f"{signal}_ready_{case}_ns", ready * 1e9))
            latest.append(ready)
        release = _aid_release(t, table[names["aid"]], supply, f"{case} case")
        releases.append(release - t_full)
        for line in BIAS_LINES:
            values = table[names[line]]
            error = sample(t, values, release) - values[-1]
            figures.append((f"{line}_release_{case}_mv", error * 1e3))
            errors.append(error)
        figures.append((f"aid_release_{case}_ns", (release - t_full) * 1e9))

    return [
        ("ready_ns", max(latest) * 1e9),
        ("aid_release_ns", max(releases) * 1e9),
        ("release_error_mv", worst(errors) * 1e3),
    ] + figures


BENCHES = {
    "cycle": cycle,
    "cycle_offset": cycle_offset,
    "inl": inl,
    "slew": slew,
    "baseline": baseline,
    "largesignal": largesignal,
    "loop": loop,
    "openloop": openloop,
    "noise": noise,
    "startup": startup,
    "supplystep": supplystep,
    "droop": droop,
}
BENCHES.update(review.BENCHES)


def _settling(t, out, offset, reference=SETTLE_REFERENCE):
    return settling_time(t, out, offset + RESET_END, offset + reference, SETTLE_BAND)


def _check_sample_edge(t, smp, edge, what):
    tracking = sample(t, smp, edge - EDGE_LEAD)
    holding = sample(t, smp, edge + 5e-9)
    if not (tracking > 0.5 and holding < 0.1 * tracking):
        raise MeasurementError(
            f"{what}: SMP is {tracking:.4g} V before and {holding:.4g} V after the in-use edge "
            f"at {edge:.6g} s, it must fall between them"
        )


def _line_kicks(t, lines, edges):
    # each edge is (direction, rest read, kick window start and end, late read)
    figures = []
    for line, values in lines.items():
        kicks = {}
        residuals = {}
        for direction, rest, start, stop, late in edges:
            kicks[direction] = kick(t, values, rest, start, stop)
            residuals[direction] = sample(t, values, late) - sample(t, values, rest)
        figures.append((f"{line}_kick_mv", max(abs(value) for value in kicks.values()) * 1e3))
        figures += [(f"{line}_kick_{direction}_mv", value * 1e3) for direction, value in kicks.items()]
        figures += [(f"{line}_residual_{direction}_mv", value * 1e3) for direction, value in residuals.items()]
    return figures


def _aid_release(t, aid, supply, what):
    # the aid's enable must be seen high once the supply is up, and low at the end
    high = aid > 0.5 * supply
    powered = supply > 0.5 * supply[-1]
    if not np.any(high & powered):
        raise MeasurementError(f"startup.dat: the start-up aid of the {what} never acts")
    if high[-1]:
        raise MeasurementError(f"startup.dat: the start-up aid of the {what} never lets go")
    last = int(np.flatnonzero(high)[-1])
    above = aid[last] - 0.5 * supply[last]
    below = aid[last + 1] - 0.5 * supply[last + 1]
    return float(t[last] + above / (above - below) * (t[last + 1] - t[last]))


def _window_mean(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def _check_droop_level(level, out, held, vref):
    # the top window must follow a full-scale charge and the mid window a quiet cycle
    swing = float(np.mean(out - vref))
    if level == "top" and not swing > TOP_SWING:
        raise MeasurementError(
            f"droop.dat: OUT stands {swing * 1e3:.4g} mV from VREF in the top window, "
            f"more than {TOP_SWING * 1e3:.4g} mV above it is expected"
        )
    if level == "mid" and not abs(swing) < MID_SCALE_SPAN:
        raise MeasurementError(
            f"droop.dat: OUT stands {swing * 1e3:.4g} mV from VREF in the mid-scale window, "
            f"within {MID_SCALE_SPAN * 1e3:.4g} mV is expected"
        )
    gap = float(np.max(np.abs(held - out)))
    if not gap < HELD_MISMATCH:
        raise MeasurementError(
            f"droop.dat: the leakage copy's OUT is up to {gap * 1e3:.4g} mV from the integrator's "
            f"in the {level} window, within {HELD_MISMATCH * 1e3:.4g} mV is expected"
        )


def _slew_rates(t, out):
    # cycle 0 pulls OUT down, cycle 1 pushes it up
    fall = slew_rate(t, out, PULSE_BEFORE, -SLEW_FULL_SCALE, t_stop=CYCLE)
    rise = slew_rate(t, out, CYCLE + PULSE_BEFORE, SLEW_FULL_SCALE, t_stop=2 * CYCLE)
    return rise / 1e6, fall / 1e6


def _follower_edges(t, out, load_current, what):
    # slew between 20 and 80% of the swing that OUT really makes, each edge
    # ending where OUT stands just before the next one
    figures = {}
    for edge, direction, before, final in zip(("up", "down"), (1, -1), FOLLOWER_BEFORE, FOLLOWER_FINAL):
        swing = sample(t, out, final) - sample(t, out, before)
        if not direction * swing > 0:
            raise MeasurementError(f"largesignal.dat: {what} does not go {edge} after {before:.6g} s")
        figures[f"sr_{edge}"] = slew_rate(t, out, before, swing, t_stop=final) / 1e6
        _, current = window(t, direction * load_current, before, final)
        figures[f"ipeak_{edge}"] = current[review.peak_point(current, f"{what} load current")] * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m liftslew.post",
        description="Print the figures of one liftslew testbench from its ngspice data.",
    )
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument(
        "--dir", type=Path, default=None,
        help="folder of the data files (default SIGNOFF_DIR, else the current folder)",
    )
    parser.add_argument(
        "--vdd", default=None,
        help="supply voltage in volts for the power figure (overrides SIGNOFF_VDD)",
    )
    args = parser.parse_args(argv)
    if args.dir is None:
        args.dir = Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        figures = BENCHES[args.bench](args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"liftslew.post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
