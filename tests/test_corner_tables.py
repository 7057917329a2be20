import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "tools"))
import linearity_table  # noqa: E402
import model_table  # noqa: E402

LINEARITY = {
    "inl_pct": 0.0362, "inl_at_fc": 200, "inl_high_pct": 0.0362, "inl_low_pct": -0.017,
    "gain_v_per_pc": -1.245, "gain_error_pct": -0.323, "offset_mv": 0.603, "span_mv": 498.0,
    "out_inl_pct": 0.0042, "charge_first_fc": -200, "charge_last_fc": 200, "charge_steps": 41,
    "sample_edge_ns": 700, "hold_read_ns": 990,
}
MODEL = {figure: 1.0 for figure in model_table.FIGURES}
CHATTER = "Circuit: * liftslew model: ac\n"


def write_logs(runs, corners, figures, changes=None):
    for corner in corners:
        values = dict(figures) | (changes or {}).get(corner, {})
        folder = runs / corner
        folder.mkdir(parents=True)
        text = CHATTER + "".join(f"{name} = {value}\n" for name, value in values.items())
        (folder / "command.log").write_text(text)


def rows(text, first):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in first:
            found.setdefault(fields[0], fields[1:])
    return found


# linearity

@pytest.mark.parametrize("typ, slow, worst", [(0.03, 0.07, "slow"), (0.07, 0.03, "typ")])
def test_largest_inl_in_either_order(tmp_path, capsys, typ, slow, worst):
    changes = {"typ": {"inl_pct": typ}, "slow": {"inl_pct": slow}}
    write_logs(tmp_path, ("typ", "slow"), LINEARITY, changes)
    assert linearity_table.main([str(tmp_path), "--corners", "typ,slow"]) == 0
    text = capsys.readouterr().out
    assert f"largest INL: {max(typ, slow):.4f} % at {worst}" in text
    table = rows(text, ("typ", "slow"))
    assert table["typ"][:2] == [f"{typ:.4f}", "200"]
    assert table["slow"][-1] == "0.0042"
    assert "sweep: -200 to 200 fC in 41 steps, SMP falling at 700 ns, HOLD read at 990 ns" in text


def test_missing_corner_fails(tmp_path, capsys):
    write_logs(tmp_path, ("typ",), LINEARITY)
    assert linearity_table.main([str(tmp_path), "--corners", "typ,fast"]) == 1
    captured = capsys.readouterr()
    assert rows(captured.out, ("fast",))["fast"] == ["failed"]
    assert "fast failed" in captured.out and "no such file" in captured.out
    assert "1 of 2 corners failed" in captured.err


@pytest.mark.parametrize("line", ["inl_pct = 0.O3", "inl_pct 0.03", "inl_pct = nan"])
def test_garbled_figure_fails(tmp_path, capsys, line):
    write_logs(tmp_path, ("typ",), LINEARITY)
    path = tmp_path / "typ" / "command.log"
    path.write_text(path.read_text().replace("inl_pct = 0.0362", line, 1))
    assert linearity_table.main([str(tmp_path), "--corners", "typ"]) == 1
    assert "typ failed" in capsys.readouterr().out


def test_failed_bench_gives_its_reason(tmp_path, capsys):
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "command.log").write_text("liftslew.linearity: linearity: ngspice failed (exit 1)\n")
    assert linearity_table.main([str(tmp_path), "--corners", "typ"]) == 1
    assert "the log ends: liftslew.linearity: linearity: ngspice failed" in capsys.readouterr().out


def test_different_sweeps_fail(tmp_path, capsys):
    write_logs(tmp_path, ("typ", "slow"), LINEARITY, {"slow": {"charge_steps": 21}})
    assert linearity_table.main([str(tmp_path), "--corners", "typ,slow"]) == 1
    assert "different sweeps" in capsys.readouterr().err


# model parameters

def test_parameter_table(tmp_path, capsys):
    changes = {
        "typ": {"gm_us": 451.129, "settle_up_err_pct": 12.0948},
        "fast": {"gm_us": 580.86, "settle_up_err_pct": 28.7487},
    }
    write_logs(tmp_path, ("typ", "fast"), MODEL, changes)
    assert model_table.main([str(tmp_path), "--corners", "typ,fast"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["figure", "unit", "row", "typ", "fast"]
    gm = next(line for line in lines if line.startswith("gm "))
    assert gm.split() == ["gm", "uS", "451.1", "580.9"]
    rising = next(line for line in lines if line.startswith("settling error, rising"))
    assert rising.split()[3:] == ["%", "-15", "to", "15", "12.1", "28.7", "*"]


@pytest.mark.parametrize("fast, marked", [(-15.5, "-15.5 *"), (14.9, "14.9")])
def test_row_bounds_mark_both_ways(tmp_path, capsys, fast, marked):
    write_logs(tmp_path, ("typ", "fast"), MODEL, {"fast": {"settle_down_err_pct": fast}})
    assert model_table.main([str(tmp_path), "--corners", "typ,fast"]) == 0
    falling = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("settling error, falling"))
    assert falling.endswith(" " + marked)


def test_bounds_come_from_the_rows():
    assert model_table.limits() == {
        "settle_up_err_pct": (-15, 15),
        "settle_down_err_pct": (-15, 15),
        "isink_ua": (19.8, math.inf),
    }


def test_missing_parameter_fails(tmp_path, capsys):
    write_logs(tmp_path, ("typ", "fast"), MODEL)
    path = tmp_path / "fast" / "command.log"
    path.write_text(path.read_text().replace("vsoft_mv", "vsoft"))
    assert model_table.main([str(tmp_path), "--corners", "typ,fast"]) == 1
    assert "fast:" in capsys.readouterr().err


def test_missing_model_corner_fails(tmp_path, capsys):
    write_logs(tmp_path, ("typ",), MODEL)
    assert model_table.main([str(tmp_path), "--corners", "typ,fast_hot"]) == 1
    assert "fast_hot" in capsys.readouterr().err


def test_garbled_parameter_fails(tmp_path, capsys):
    write_logs(tmp_path, ("typ",), MODEL, {"typ": {"gm_us": "45I"}})
    assert model_table.main([str(tmp_path), "--corners", "typ"]) == 1
    assert "gm_us is not a number" in capsys.readouterr().err
