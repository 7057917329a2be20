import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossing_summary  # noqa: E402


def lay_out(folder, bench, values, corner="leakage"):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def figures(bench, scale=1.0):
    return {name: (index + 1) * scale for index, name in enumerate(crossing_summary.FIGURES[bench])}


@pytest.fixture
def runs(tmp_path):
    lay_out(tmp_path, "droop", figures("droop", -2.5))
    lay_out(tmp_path, "inl", figures("inl", 0.25))
    return tmp_path


def test_figures_in_bench_order(runs, capsys):
    assert crossing_summary.main([str(runs), "--corner", "leakage", "--benches", "inl", "droop"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["inl", "inl_mv", "0.25"]
    assert lines[len(crossing_summary.FIGURES["inl"])].split() == ["droop", "inn_current_pa", "-2.5"]
    assert len(lines) == len(crossing_summary.FIGURES["inl"]) + len(crossing_summary.FIGURES["droop"])


def test_missing_bench_fails(runs, capsys):
    assert crossing_summary.main([str(runs), "--corner", "leakage", "--benches", "droop", "cycle"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_other_corner_fails(runs):
    with pytest.raises(crossing_summary.SummaryError, match="no such file"):
        crossing_summary.summary(runs, "typ", ["droop"])


def test_missing_figure_fails(tmp_path):
    values = figures("droop")
    del values["inn_current_pa"]
    lay_out(tmp_path, "droop", values)
    with pytest.raises(crossing_summary.SummaryError, match="no inn_current_pa"):
        crossing_summary.summary(tmp_path, "leakage", ["droop"])


@pytest.mark.parametrize("line", ["inl_mv 0.2", "inl_mv = high", "inl_mv = nan", " = 1"])
def test_garbled_line_fails(tmp_path, line):
    lay_out(tmp_path, "inl", figures("inl"))
    post = tmp_path / "inl" / "leakage" / "post.log"
    post.write_text(post.read_text() + line + "\n")
    with pytest.raises(crossing_summary.SummaryError, match="line"):
        crossing_summary.summary(tmp_path, "leakage", ["inl"])


def test_unknown_bench_fails(runs):
    with pytest.raises(crossing_summary.SummaryError, match="no figures are listed"):
        crossing_summary.summary(runs, "leakage", ["offset"])


def test_every_crossing_testbench_has_figures():
    makefile = (ROOT / "Makefile").read_text()
    for variable in ("CROSSING_BENCHES", "LEAKAGE_BENCHES"):
        line = next(line for line in makefile.splitlines() if line.startswith(f"{variable} ="))
        for bench in line.split("=", 1)[1].split():
            assert bench in crossing_summary.FIGURES
