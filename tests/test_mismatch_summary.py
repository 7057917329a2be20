import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mismatch"

sys.path.insert(0, str(ROOT / "tools"))
import mismatch_summary  # noqa: E402


def table(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in mismatch_summary.FIGURES:
            rows[fields[0]] = fields[1:4] + fields[-1:]
    return rows


@pytest.fixture
def case(tmp_path):
    # each case file becomes the post.log of a run folder named after it,
    # as signoff sim lays out a mismatch run
    runs = tmp_path / "cycle"
    for figures in sorted(CASE.glob("*.figures")):
        folder = runs / figures.stem
        folder.mkdir(parents=True)
        shutil.copy(figures, folder / "post.log")
    return runs


def test_case_summary(case, capsys):
    assert mismatch_summary.main([str(case), "--samples", "3"]) == 0
    text = capsys.readouterr().out
    rows = table(text)

    # the nominal run beside the samples is left out
    assert rows["settle_up_ns"] == ["80", "260", "600", "1"]
    assert rows["settle_down_ns"] == ["90", "270", "520", "1"]
    assert rows["settle_up_use_ns"] == ["80", "156.7", "300", "0"]
    assert rows["hold_center_mv"] == ["-11", "1", "12", "2"]
    assert rows["reset_step_mv"] == ["-3", "2.667", "10", "0"]
    assert rows["bl_err_mv"] == ["-2", "0", "1.5", "1"]
    assert "either edge against OUT at 940 ns: 2 of 3" in text
    assert "either edge against OUT before the in-use edge: 0 of 3" in text


def test_limits_come_from_the_rows():
    bounds = mismatch_summary.limits()
    assert bounds["settle_up_use_ns"][1] == 440
    assert bounds["bl_err_mv"] == (-1.5, 1.5)
    assert bounds["hold_center_mv"] == (-10, 10)


def test_wrong_sample_count_fails(case, capsys):
    assert mismatch_summary.main([str(case), "--samples", "4"]) == 1
    assert "missing 4" in capsys.readouterr().err


def test_missing_sample_fails(case):
    shutil.rmtree(case / "typ_sample_2")
    with pytest.raises(mismatch_summary.SummaryError, match="missing 2"):
        mismatch_summary.read_samples(case, 3)


def test_missing_figure_fails(case):
    path = case / "typ_sample_3" / "post.log"
    path.write_text(path.read_text().replace("bl_err_mv", "bl_error_mv"))
    with pytest.raises(mismatch_summary.SummaryError, match="no bl_err_mv"):
        mismatch_summary.read_samples(case, 3)


@pytest.mark.parametrize("line", ["settle_up_ns = 9O", "settle_up_ns 90", "settle_up_ns = nan"])
def test_garbled_figure_fails(case, line):
    path = case / "typ_sample_1" / "post.log"
    path.write_text(path.read_text().replace("settle_up_ns = 100", line))
    with pytest.raises(mismatch_summary.SummaryError, match="typ_sample_1"):
        mismatch_summary.read_samples(case, 3)


def test_missing_post_log_fails(case):
    (case / "typ_sample_1" / "post.log").unlink()
    with pytest.raises(mismatch_summary.SummaryError, match="no such file"):
        mismatch_summary.read_samples(case, 3)
