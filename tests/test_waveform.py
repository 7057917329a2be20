from pathlib import Path

import numpy as np
import pytest

from liftslew.errors import MeasurementError
from liftslew.waveform import as_waveform, read_table, sample, window

CASES = Path(__file__).parent / "cases"


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


def test_read_good_table():
    table = read_table(CASES / "good.dat")
    assert list(table) == ["time", "v(out)", "v(hold)"]
    np.testing.assert_allclose(table["time"], [0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_allclose(table["v(hold)"], [0.6, 0.6, 0.595, 0.59])


def test_repeated_time_keeps_first_row():
    table = read_table(str(CASES / "good.dat"))
    assert table["v(out)"][1] == pytest.approx(0.59)
    assert len(table["v(out)"]) == 4


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.dat", "no such file"),
        ("empty.dat", "empty"),
        ("blank.dat", "empty"),
        ("header_only.dat", "0 data rows"),
        ("no_header.dat", "not a header"),
        ("truncated.dat", "2 fields"),
        ("garbled.dat", "not a number"),
        ("nan.dat", "NaN"),
        ("one_row.dat", "1 data rows"),
        ("one_time.dat", "fewer than 2 distinct"),
        ("decreasing.dat", "line 4: time decreases"),
        ("complex.dat", "repeat"),
    ],
)
def test_bad_table_raises(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name)


def test_infinite_value_raises(tmp_path):
    path = tmp_path / "inf.dat"
    path.write_text(" time v(out)\n 0 0.6\n 1e-9 inf\n")
    with pytest.raises(MeasurementError, match="infinite"):
        read_table(path)


def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 3e-9])
    y = np.array([0.0, 1.0, -1.0])
    assert sample(t, y, 0.5e-9) == pytest.approx(0.5)
    assert sample(t, y, 2.5e-9) == pytest.approx(-0.5)
    assert sample(t, y, 0.0) == 0.0
    assert sample(t, y, 3e-9) == -1.0


@pytest.mark.parametrize("t0", [-1e-12, 3.1e-9, float("nan")])
def test_sample_outside_raises(t0):
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-9, 3e-9], [0.0, 1.0, -1.0], t0)


def test_sample_clamps_printing_rounding():
    t = np.array([0.0, 1.5e-6, 2.99999999e-6])
    assert sample(t, [0.0, 1.0, 2.0], 3e-6) == 2.0


def test_window_interpolates_edges():
    t = np.linspace(0, 10e-9, 11)
    times, values = window(t, 2 * t / 1e-9, 2.5e-9, 5e-9)
    np.testing.assert_allclose(times, [2.5e-9, 3e-9, 4e-9, 5e-9])
    np.testing.assert_allclose(values, [5.0, 6.0, 8.0, 10.0])


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_window_outside_or_empty_raises(t0, t1):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        window(t, t, t0, t1)


@pytest.mark.parametrize(
    "t, y",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0], [0.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ],
)
def test_bad_waveform_raises(t, y):
    with pytest.raises(MeasurementError):
        as_waveform(t, y)
