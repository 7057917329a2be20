import math
import shutil
import sys
from pathlib import Path

import pytest

from liftslew.offset import sigma_upper_bound

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset"

sys.path.insert(0, str(ROOT / "tools"))
import offset_summary  # noqa: E402


def figure(text, label):
    line = next(line for line in text.splitlines() if line.startswith(label))
    return float(line[len(label):].split()[0])


@pytest.fixture
def case(tmp_path):
    # each case file becomes the run.log of a run folder named after it
    runs = tmp_path / "offset"
    for figures in sorted(CASE.glob("*.figures")):
        folder = runs / figures.stem
        folder.mkdir(parents=True)
        shutil.copy(figures, folder / "run.log")
    return runs


def rewrite(case, sample, old, new):
    path = case / f"typ_sample_{sample}" / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

@pytest.mark.parametrize("sigma, count, bound", [
    # chi-square 5% points 0.7107 (4 degrees of freedom) and 25.695 (39)
    (math.sqrt(2.5), 5, 3.7510),
    (3.44, 40, 4.2380),
])
def test_sigma_upper_bound(sigma, count, bound):
    assert sigma_upper_bound(sigma, count) == pytest.approx(bound, abs=1e-4)


def test_case_summary(case, capsys):
    # offsets -1 to 3 mV, s = sqrt(10 / 4); the nominal run's 40 mV is left out
    assert offset_summary.main([str(case), "--samples", "5"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("5 mismatch samples of offset.vos_mv at typ")
    assert figure(text, "mean") == pytest.approx(1.0, abs=1e-4)
    assert figure(text, "sigma ") == pytest.approx(1.5811, abs=1e-4)
    assert figure(text, "sigma, 95% upper") == pytest.approx(3.7510, abs=1e-4)
    assert "4 degrees of freedom" in text


def test_bound_over_the_row_fails(case, capsys):
    # 3.5 in place of 3 gives s = sqrt(12.2 / 4) and a bound over 4 mV
    rewrite(case, 5, "vos_mv = 3\n", "vos_mv = 3.5\n")
    assert offset_summary.main([str(case), "--samples", "5"]) == 1
    captured = capsys.readouterr()
    assert figure(captured.out, "sigma ") == pytest.approx(1.7464, abs=1e-4)
    assert figure(captured.out, "sigma, 95% upper") == pytest.approx(4.1431, abs=1e-4)
    assert "not under" in captured.err


def test_limit_comes_from_the_row():
    assert offset_summary.limit() == 4


# runs that cannot be read

def test_missing_sample_fails(case, capsys):
    shutil.rmtree(case / "typ_sample_3")
    assert offset_summary.main([str(case), "--samples", "5"]) == 1
    captured = capsys.readouterr()
    assert "missing 3" in captured.err
    assert not captured.out


def test_wrong_sample_count_fails(case, capsys):
    assert offset_summary.main([str(case), "--samples", "6"]) == 1
    assert "missing 6" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("vos_mv = 1.O", "not a number"),
    ("vos_mv = nan", "not finite"),
    ("vos_mv = ", "no vos_mv"),
])
def test_garbled_figure_fails(case, capsys, line, message):
    rewrite(case, 2, "vos_mv = 0", line)
    assert offset_summary.main([str(case), "--samples", "5"]) == 1
    captured = capsys.readouterr()
    assert "typ_sample_2" in captured.err
    assert message in captured.err
    assert not captured.out


def test_missing_log_fails(case, capsys):
    (case / "typ_sample_4" / "run.log").unlink()
    assert offset_summary.main([str(case), "--samples", "5"]) == 1
    assert "no such file" in capsys.readouterr().err
