import math

import numpy as np

from liftslew.errors import MeasurementError
from liftslew.waveform import load, sample

# pedestal bench, SMP falls at 300 ns
PEDESTAL_TRACK = 290e-9
PEDESTAL_READ = 320e-9

# currents forced through the switches
SAMPLE_CURRENT = 1e-6


# figures

def peak_point(values, what):
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(values))
    if not values[index] > 0:
        raise MeasurementError(f"{what} never flows in its own direction (peak {values[index]:.6g} A)")
    return index


def resistance_slope(current, drop, what):
    current = np.asarray(current, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if current.size < 3:
        raise MeasurementError(f"{what}: {current.size} sweep points, at least 3 are needed")
    if not np.ptp(current) > 0:
        raise MeasurementError(f"{what}: the current sweep has no span")
    slope = np.polyfit(current, drop, 1)[0]
    if not slope > 0:
        raise MeasurementError(f"{what}: the voltage drop does not grow with the current")
    return float(slope)


def magnitude_corner(freq, gain, drop_db=3.0):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if freq[0] <= 0:
        raise MeasurementError("frequency must be positive")
    if not magnitude[0] > 0:
        raise MeasurementError(f"gain is zero at {freq[0]:.6g} Hz")
    level = magnitude[0] * 10 ** (-drop_db / 20)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasurementError(
            f"gain does not fall {drop_db:g} dB below its value at {freq[0]:.6g} Hz "
            f"by {freq[-1]:.6g} Hz"
        )
    index = int(below[0])
    log_freq = np.log(freq[index - 1:index + 1])
    log_magnitude = np.log(magnitude[index - 1:index + 1])
    fraction = (math.log(level) - log_magnitude[0]) / (log_magnitude[1] - log_magnitude[0])
    return math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))


# benches

def currentlimit(args):
    table = load(
        args.dir, "currentlimit.dat",
        ("v-sweep", "source_hi", "sink_lo", "vdd_level", "fb_hi", "fa_lo"),
    )
    vdd = table["vdd_level"]

    # M3A carries the sourced peak into FB, M4A the sunk one into FA
    source = peak_point(table["source_hi"], "sourced current at OUT 0.80 V")
    sink = peak_point(table["sink_lo"], "sunk current at OUT 0.40 V")
    return [
        ("iout_src_ua", table["source_hi"][source] * 1e6),
        ("iout_snk_ua", table["sink_lo"][sink] * 1e6),
        ("vsd_m3a_v", vdd[source] - table["fb_hi"][source]),
        ("vsd_m4a_v", vdd[sink] - table["fa_lo"][sink]),
    ]


def follower(args):
    table = load(args.dir, "follower.dat", ("frequency", "gain_re", "gain_im"))
    gain = table["gain_re"] + 1j * table["gain_im"]

    # M3A follows M1a in phase at low frequency
    if not table["gain_re"][0] > 0:
        raise MeasurementError(
            f"follower.dat: follower gain is {gain[0]:.4g} at {table['frequency'][0]:.6g} Hz, "
            "a positive ratio is expected"
        )
    return [
        ("follower_gain", float(abs(gain[0]))),
        ("follower_pole_mhz", magnitude_corner(table["frequency"], gain) / 1e6),
    ]


def switches(args):
    reset = load(args.dir, "switches_reset.dat", ("i-sweep", "reset_drop"))
    gate = load(args.dir, "switches_sample.dat", ("v-sweep", "gate_in", "gate_drop"))
    ron_reset = resistance_slope(reset["i-sweep"], reset["reset_drop"], "switches_reset.dat")

    # two copies carry the current in opposite directions
    ron_gate = gate["gate_drop"] / (2 * SAMPLE_CURRENT)
    if not np.all(ron_gate > 0):
        level = gate["gate_in"][int(np.argmin(ron_gate))]
        raise MeasurementError(f"switches_sample.dat: no positive drop across the gate at {level:.4g} V")
    return [
        ("ron_reset_kohm", ron_reset / 1e3),
        ("ron_sample_max_kohm", float(np.max(ron_gate)) / 1e3),
        ("ron_sample_min_kohm", float(np.min(ron_gate)) / 1e3),
    ]


def pedestal(args):
    table = load(
        args.dir, "pedestal.dat",
        ("time", "v(smp)", "v(in_lo)", "v(hold_lo)", "v(in_hi)", "v(hold_hi)"),
    )
    t = table["time"]
    smp = table["v(smp)"]
    tracking = sample(t, smp, PEDESTAL_TRACK)
    holding = sample(t, smp, PEDESTAL_READ)
    if not (tracking > 0.5 and holding < 0.1 * tracking):
        raise MeasurementError(
            f"pedestal.dat: SMP is {tracking:.4g} V before and {holding:.4g} V after the edge, "
            "it must fall between them"
        )

    steps = {}
    for level in ("lo", "hi"):
        hold = sample(t, table[f"v(hold_{level})"], PEDESTAL_READ)
        steps[level] = hold - sample(t, table[f"v(in_{level})"], PEDESTAL_READ)
    return [
        ("pedestal_lo_mv", steps["lo"] * 1e3),
        ("pedestal_hi_mv", steps["hi"] * 1e3),
        ("pedestal_diff_mv", (steps["hi"] - steps["lo"]) * 1e3),
    ]


BENCHES = {
    "currentlimit": currentlimit,
    "follower": follower,
    "switches": switches,
    "pedestal": pedestal,
}
