import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "tools"))
import crossing_config  # noqa: E402


def test_crossing_corners_are_added_once():
    data = tomllib.loads(crossing_config.crossing_config())
    assert data["name"] == "liftslew"
    assert data["include"] == "signoff/liftslew.limits.toml"
    added = {corner["name"]: corner for corner in data["corner"] if corner["name"] in crossing_config.CORNERS}
    assert added == {
        "slow_cold_high": {
            "name": "slow_cold_high", "process": "ss", "vdd": 1.32, "temp": 0,
            "res": "wcs", "cap": "wcs", "hbt": "wcs",
        },
        "leakage": {
            "name": "leakage", "process": "ff", "vdd": 1.32, "temp": 85,
            "res": "bcs", "cap": "bcs", "hbt": "bcs",
        },
    }
    benches = {bench["name"] for bench in data["bench"]}
    assert {"openloop", "loop", "slew", "switches", "pedestal", "startup", "cycle"} <= benches


def test_named_configuration_is_refused(tmp_path):
    config = tmp_path / "liftslew.toml"
    config.write_text('name = "other"\n' + (ROOT / "signoff" / "liftslew.toml").read_text())
    with pytest.raises(SystemExit):
        crossing_config.crossing_config(config)


def test_corner_already_there_is_refused(tmp_path):
    config = tmp_path / "liftslew.toml"
    config.write_text((ROOT / "signoff" / "liftslew.toml").read_text() + crossing_config.corner_table(
        "leakage", crossing_config.CORNERS["leakage"]))
    with pytest.raises(SystemExit):
        crossing_config.crossing_config(config)
