import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from synthetic import write_table

from liftslew import netlist, review
from liftslew.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"


def run_post(*arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(
        [sys.executable, "-m", "liftslew.post", *map(str, arguments)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )


def figures(bench, directory):
    return dict(review.BENCHES[bench](SimpleNamespace(dir=directory)))


def fails(bench, directory, fragment):
    with pytest.raises(MeasurementError, match=fragment):
        review.BENCHES[bench](SimpleNamespace(dir=directory))


# currentlimit bench

SWEEP = np.linspace(-0.3, 0.3, 61)


def write_currentlimit(directory, source, sink, fb, fa, vdd=1.2, **drop):
    columns = {
        "v-sweep": SWEEP,
        "source_hi": source,
        "sink_lo": sink,
        "vdd_level": np.full(SWEEP.size, vdd),
        "fb_hi": fb,
        "fa_lo": fa,
    }
    for name in drop:
        del columns[name]
    write_table(directory / "currentlimit.dat", columns)


def limited(peak, at):
    # saturating drive with its largest value at sweep index at
    shape = np.tanh(8 * SWEEP * (1 if at else -1))
    return peak * shape / shape.max()


@pytest.mark.parametrize("source_end", [-1, 0])
def test_currentlimit_figures(tmp_path, source_end):
    source = limited(46e-6, source_end == -1)
    sink = limited(40e-6, source_end != -1)
    fb = 1.0 + 0.002 * np.arange(SWEEP.size)
    fa = 1.05 - 0.001 * np.arange(SWEEP.size)
    write_currentlimit(tmp_path, source, sink, fb, fa, vdd=1.2)
    sink_end = 0 if source_end == -1 else -1
    measured = figures("currentlimit", tmp_path)
    assert measured == pytest.approx({
        "iout_src_ua": 46.0,
        "iout_snk_ua": 40.0,
        "vsd_m3a_v": 1.2 - fb[source_end],
        "vsd_m4a_v": 1.2 - fa[sink_end],
    }, rel=1e-6)


def test_currentlimit_wrong_sign_fails(tmp_path):
    source = -np.abs(limited(46e-6, True))
    write_currentlimit(tmp_path, source, limited(40e-6, False), np.ones(SWEEP.size), np.ones(SWEEP.size))
    fails("currentlimit", tmp_path, "sourced current")


def test_currentlimit_missing_vector_fails(tmp_path):
    write_currentlimit(tmp_path, limited(46e-6, True), limited(40e-6, False),
                       np.ones(SWEEP.size), np.ones(SWEEP.size), fa_lo=None)
    fails("currentlimit", tmp_path, "fa_lo")


# follower bench

FREQUENCY = np.logspace(3, 10, 141)


def write_follower(directory, gain):
    write_table(directory / "follower.dat", {
        "frequency": FREQUENCY,
        "gain_re": gain.real,
        "gain_im": gain.imag,
    })


@pytest.mark.parametrize("low, pole", [(5.5, 37e6), (2.75, 74e6)])
def test_follower_figures(tmp_path, low, pole):
    write_follower(tmp_path, low / (1 + 1j * FREQUENCY / pole))
    measured = figures("follower", tmp_path)
    assert measured["follower_gain"] == pytest.approx(low, rel=1e-6)
    assert measured["follower_pole_mhz"] == pytest.approx(pole / 1e6, rel=0.01)


def test_follower_inverted_fails(tmp_path):
    write_follower(tmp_path, -5.5 / (1 + 1j * FREQUENCY / 37e6))
    fails("follower", tmp_path, "positive ratio")


def test_follower_without_pole_fails(tmp_path):
    write_follower(tmp_path, 5.5 / (1 + 1j * FREQUENCY / 1e12))
    fails("follower", tmp_path, "does not fall")


def test_follower_garbled_data_fails(tmp_path):
    shutil.copy(CASES / "follower_garbled.dat", tmp_path / "follower.dat")
    fails("follower", tmp_path, "not a number")


def test_follower_copy_matches_the_cell():
    # the probed copy without its probes must be lift_ota as netlisted
    copy = netlist.read_subckt(BENCHES / "follower.sp", "lift_ota_probed")
    probes = sorted(key for key in copy.devices if key.startswith("vprobe_"))
    assert [copy.devices[key].nets for key in probes] == [["DA", "DA_M1a"], ["FB_M3A", "FB"]]
    for key in probes:
        del copy.devices[key]
    restore = {"DA_M1a": "DA", "FB_M3A": "FB"}
    for device in copy.devices.values():
        device.nets = [restore.get(net, net) for net in device.nets]
    cell = netlist.read_subckt(ROOT / "build" / "spice" / "lift_ota.spice", "lift_ota")
    assert netlist.differences(copy, cell) == []


# switches bench

LEVELS = np.linspace(0.3, 0.9, 61)


def write_switches(directory, reset_ohm, gate_ohm, current=1e-6, offset=30e-6):
    sweep = np.linspace(-1e-6, 1e-6, 9)
    write_table(directory / "switches_reset.dat", {
        "i-sweep": sweep,
        "reset_drop": reset_ohm * sweep + offset,
    })
    write_table(directory / "switches_sample.dat", {
        "v-sweep": LEVELS,
        "gate_in": LEVELS,
        "gate_drop": 2 * current * gate_ohm,
    })


@pytest.mark.parametrize("reverse", [False, True])
def test_switches_figures(tmp_path, reverse):
    gate = 1.6e3 + 5.7e3 * np.exp(-((LEVELS - 0.45) / 0.1) ** 2) + 1e3 * (LEVELS - 0.3)
    if reverse:
        gate = gate[::-1]
    write_switches(tmp_path, 4.4e3, gate)
    measured = figures("switches", tmp_path)
    assert measured["ron_reset_kohm"] == pytest.approx(4.4, rel=1e-6)
    assert measured["ron_sample_max_kohm"] == pytest.approx(gate.max() / 1e3, rel=1e-6)
    assert measured["ron_sample_min_kohm"] == pytest.approx(gate.min() / 1e3, rel=1e-6)
    assert gate.argmax() not in (0, LEVELS.size - 1)


def test_switches_reversed_current_fails(tmp_path):
    write_switches(tmp_path, -4.4e3, np.full(LEVELS.size, 7e3))
    fails("switches", tmp_path, "does not grow")


def test_switches_reversed_gate_drop_fails(tmp_path):
    gate = np.full(LEVELS.size, 7e3)
    gate[40] = -7e3
    write_switches(tmp_path, 4.4e3, gate)
    fails("switches", tmp_path, "0.7 V")


def test_switches_missing_file_fails(tmp_path):
    write_switches(tmp_path, 4.4e3, np.full(LEVELS.size, 7e3))
    (tmp_path / "switches_sample.dat").unlink()
    fails("switches", tmp_path, "no such file")


# pedestal bench

TIME = np.arange(8001) * 0.05e-9


def write_pedestal(directory, low_step, high_step, vdd=1.32, edge=300e-9):
    smp = vdd * np.clip((edge + 0.5e-9 - TIME) / 1e-9, 0, 1)
    after = np.clip((TIME - edge + 0.5e-9) / 1e-9, 0, 1)
    kick = 5e-3 * np.exp(-np.clip(TIME - edge, 0, None) / 1e-9) * (TIME > edge)
    write_table(directory / "pedestal.dat", {
        "time": TIME,
        "v(smp)": smp,
        "v(in_lo)": 0.33 + kick,
        "v(hold_lo)": 0.33 + low_step * after,
        "v(in_hi)": 0.88 - kick,
        "v(hold_hi)": 0.88 + high_step * after,
    })


@pytest.mark.parametrize("low, high", [(0.35e-3, 1.22e-3), (1.5e-3, -0.4e-3)])
def test_pedestal_figures(tmp_path, low, high):
    write_pedestal(tmp_path, low, high)
    measured = figures("pedestal", tmp_path)
    assert measured == pytest.approx({
        "pedestal_lo_mv": low * 1e3,
        "pedestal_hi_mv": high * 1e3,
        "pedestal_diff_mv": (high - low) * 1e3,
    }, rel=1e-4)


def test_pedestal_late_edge_fails(tmp_path):
    write_pedestal(tmp_path, 0.35e-3, 1.22e-3, edge=330e-9)
    fails("pedestal", tmp_path, "must fall")


def test_pedestal_deck_edge_matches_the_read_times():
    deck = (BENCHES / "pedestal.sp").read_text()
    match = re.search(r"pulse\(\{vdd\} 0 ([\d.]+)n 1n 1n", deck)
    assert match, "pedestal.sp has no falling SMP pulse"
    edge = (float(match.group(1)) + 0.5) * 1e-9
    assert review.PEDESTAL_TRACK < edge - 1e-9
    assert review.PEDESTAL_READ > edge + 10e-9


# through the post command

def test_post_prints_review_figures(tmp_path):
    write_pedestal(tmp_path, 0.35e-3, 1.22e-3)
    result = run_post("pedestal", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "pedestal_lo_mv = 0.35",
        "pedestal_hi_mv = 1.22",
        "pedestal_diff_mv = 0.87",
    ]


@pytest.mark.parametrize("bench", ["currentlimit", "follower", "switches", "pedestal"])
def test_post_without_data_fails(tmp_path, bench):
    result = run_post(bench, "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
