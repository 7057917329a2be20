import math
import shutil
import struct
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

from liftslew.errors import MeasurementError
from liftslew.figures import read_figures
from synthetic import two_pole_loop, write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import plot_largesignal  # noqa: E402
import plot_loop  # noqa: E402
import plot_offset  # noqa: E402

FREQ = np.logspace(5, 9.5, 4 * 40 + 1)
NGSPICE_CHATTER = "Circuit: * liftslew offset\nbl_end              =  5.927730e-01\n"


def text_chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    chunks = {}
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        assert zlib.crc32(kind + body) == struct.unpack(">I", data[position + 8 + length:position + 12 + length])[0]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            chunks[key.decode("latin-1")] = value.decode("latin-1")
        position += 12 + length
    return chunks


# figures read from a log

def test_figures_among_ngspice_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(NGSPICE_CHATTER + "vos_mv = -2.3528\n")
    assert read_figures(path, ("vos_mv",)) == {"vos_mv": -2.3528}


@pytest.mark.parametrize("line, message", [
    ("vos_mv = -2.3.5", "not a number"),
    ("vos_mv = nan", "not finite"),
    ("vos_mv = 1\nvos_mv = 2", "second time"),
    ("vos_mv -2.35", "no vos_mv"),
])
def test_garbled_figures_fail(tmp_path, line, message):
    path = tmp_path / "run.log"
    path.write_text(NGSPICE_CHATTER + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_figures(path, ("vos_mv",))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_figures(tmp_path / "run.log", ("vos_mv",))


# loop gain

def write_margins(folder, margins):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(plot_loop.MARGINS)
    lines = [f"{name} = {value}" for name, value in zip(names, margins)]
    lines += [f"fc{name[2:-4]}_mhz = 20" for name in names]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def known_loop(crossover, first_pole):
    """A one-pole-plus-pole loop whose second pole sits exactly at the
    crossover, so the margin is 180 - atan(crossover / first_pole) - 45."""
    dc_gain = math.sqrt(2 * (1 + (crossover / first_pole) ** 2))
    margin = 135 - math.degrees(math.atan(crossover / first_pole))
    return dc_gain, (first_pole, crossover), margin


def write_loop(folder, crossover=20e6, first_pole=10e3):
    folder.mkdir(parents=True, exist_ok=True)
    dc_gain, poles, margin = known_loop(crossover, first_pole)
    gain = two_pole_loop(FREQ, dc_gain, poles)
    write_table(folder / plot_loop.PLOTTED, {"frequency": FREQ, "tre": gain.real, "tim": gain.imag})
    return margin


@pytest.mark.parametrize("order", [("typ", "fast"), ("fast", "typ")])
def test_weakest_corner_in_either_order(tmp_path, order):
    write_margins(tmp_path / "typ", (71.3, 54.9, 68.1, 65.3))
    write_margins(tmp_path / "fast", (63.3, 59.8, 47.0, 55.9))
    least = plot_loop.least_margins(tmp_path, order)
    assert least == {"typ": ("pm_int_hold_deg", 54.9), "fast": ("pm_reset_track_deg", 47.0)}
    assert plot_loop.weakest_corner(least) == "fast"


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")])
def test_typ_can_be_weakest(tmp_path, order):
    write_margins(tmp_path / "typ", (51.0, 60.0, 60.0, 60.0))
    write_margins(tmp_path / "slow", (52.0, 60.0, 60.0, 60.0))
    assert plot_loop.weakest_corner(plot_loop.least_margins(tmp_path, order)) == "typ"


def test_no_corners_fail():
    with pytest.raises(MeasurementError, match="no corners"):
        plot_loop.weakest_corner({})


@pytest.mark.parametrize("crossover, first_pole", [(20e6, 10e3), (30e6, 3e6)])
def test_crossover_and_margin_of_known_loop(tmp_path, crossover, first_pole):
    margin = write_loop(tmp_path, crossover, first_pole)
    curve = plot_loop.loop_curve(tmp_path)
    assert curve["crossover"] == pytest.approx(crossover, rel=0.01)
    assert curve["margin"] == pytest.approx(margin, abs=0.5)
    assert np.interp(math.log(crossover), np.log(curve["frequency"]), curve["magnitude_db"]) \
        == pytest.approx(0, abs=0.05)
    assert np.interp(math.log(crossover), np.log(curve["frequency"]), curve["phase_deg"]) \
        == pytest.approx(margin - 180, abs=0.5)


def test_loop_picture(tmp_path, capsys):
    runs = tmp_path / "loop"
    write_margins(runs / "typ", (71.3, 54.9, 68.1, 65.3))
    write_margins(runs / "fast", (63.3, 47.0, 59.8, 55.9))
    write_loop(runs / "typ", 20e6)
    write_loop(runs / "fast", 27e6)
    png = tmp_path / "loop_gain.png"
    assert plot_loop.main([str(runs), str(png), "--corners", "typ,fast"]) == 0
    assert "least margin at fast: 47.00 deg" in capsys.readouterr().out
    assert "generated by make plots from the loop testbench" in text_chunks(png)["Comment"]


def test_loop_missing_corner_fails(tmp_path, capsys):
    write_margins(tmp_path / "typ", (71.3, 54.9, 68.1, 65.3))
    write_loop(tmp_path / "typ")
    assert plot_loop.main([str(tmp_path), str(tmp_path / "out.png"), "--corners", "typ,fast"]) == 1
    assert "fast/post.log: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_loop_garbled_data_fails(tmp_path, capsys):
    write_margins(tmp_path / "typ", (71.3, 54.9, 68.1, 65.3))
    shutil.copy(CASES / "garbled.dat", tmp_path / "typ" / plot_loop.PLOTTED)
    assert plot_loop.main([str(tmp_path), str(tmp_path / "out.png"), "--corners", "typ"]) == 1
    assert "not a number" in capsys.readouterr().err


# large-signal step

STEP_TIME = np.arange(4401) * 0.5e-9


def write_step(folder):
    t = STEP_TIME
    up = np.clip(0.35 + 8e6 * (t - 200e-9), 0.35, 0.85)
    down = np.clip(0.85 - 5e6 * (t - 1.2e-6), 0.35, 0.85)
    out = np.where(t < 1.2e-6, up, down)
    current = 40e-6 * (np.abs(t - 230e-9) < 20e-9) - 30e-6 * (np.abs(t - 1.25e-6) < 20e-9)
    write_table(folder / "largesignal.dat", {
        "time": t, "v(out)": out, "v(out_rfc)": out, "i(vload)": current, "i(vload_rfc)": 0.5 * current,
        "v(vbn)": np.full(t.size, 0.33), "v(vcn)": np.full(t.size, 0.45), "v(vcp)": np.full(t.size, 0.59),
    })


def test_largesignal_picture(tmp_path, capsys):
    write_step(tmp_path)
    png = tmp_path / "largesignal.png"
    assert plot_largesignal.main([str(tmp_path), str(png)]) == 0
    printed = capsys.readouterr().out
    assert "ipeak_up_ua = 40" in printed
    assert "ipeak_down_rfc_ua = 15" in printed
    assert "largesignal testbench" in text_chunks(png)["Comment"]


def test_largesignal_missing_data_fails(tmp_path, capsys):
    assert plot_largesignal.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_largesignal_garbled_data_fails(tmp_path, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "largesignal.dat")
    assert plot_largesignal.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


# offset histogram

def write_offsets(runs, values):
    for number, value in enumerate(values, start=1):
        folder = runs / f"typ_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(NGSPICE_CHATTER + f"vos_mv = {value}\n")


@pytest.mark.parametrize("values, mean, sigma", [
    ((1, 2, 3, 4), 2.5, math.sqrt(5 / 3)),
    ((-2, 0, 2), 0.0, 2.0),
])
def test_offset_statistics(values, mean, sigma):
    assert plot_offset.offset_statistics(values) == pytest.approx((mean, sigma))


@pytest.mark.parametrize("values, message", [((1.0,), "at least 2"), ((3.5, 3.5, 3.5), "no mismatch")])
def test_offsets_without_a_spread_fail(values, message):
    with pytest.raises(MeasurementError, match=message):
        plot_offset.offset_statistics(values)


def test_offset_picture(tmp_path, capsys):
    runs = tmp_path / "offset"
    write_offsets(runs, (-4.0, -1.0, 0.5, 2.5))
    (runs / "typ").mkdir()
    png = tmp_path / "offset_histogram.png"
    assert plot_offset.main([str(runs), str(png), "--samples", "4"]) == 0
    assert "mean -0.5 mV, sigma 2.739 mV" in capsys.readouterr().out
    assert "offset testbench" in text_chunks(png)["Comment"]


def test_offset_missing_sample_fails(tmp_path, capsys):
    write_offsets(tmp_path, (-4.0, -1.0, 0.5))
    assert plot_offset.main([str(tmp_path), str(tmp_path / "out.png"), "--samples", "4"]) == 1
    assert "missing 4" in capsys.readouterr().err


def test_offset_garbled_sample_fails(tmp_path, capsys):
    write_offsets(tmp_path, (-4.0, "-1.O", 0.5))
    assert plot_offset.main([str(tmp_path), str(tmp_path / "out.png"), "--samples", "3"]) == 1
    assert "typ_sample_2" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
