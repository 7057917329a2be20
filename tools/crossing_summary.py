#!/usr/bin/env python3
"""Print a crossing's figures from its run folder."""

import argparse
import sys
from pathlib import Path

from liftslew.errors import MeasurementError
from liftslew.figures import read_post

# the figures that the records take from each testbench
FIGURES = {
    "openloop": ("gain_db", "gain_lo_db", "gain_hi_db"),
    "loop": ("pm_deg", "pm_int_hold_deg", "pm_reset_track_deg", "pm_reset_hold_deg", "da_pole_ratio"),
    "slew": ("sr_up_vus", "sr_down_vus"),
    "switches": ("ron_reset_kohm", "ron_sample_max_kohm"),
    "pedestal": ("pedestal_diff_mv",),
    "startup": ("ready_ns", "aid_release_ns", "release_error_mv"),
    "cycle": ("power_uw", "settle_up_ns", "settle_down_ns", "reset_step_mv", "hold_center_mv", "bl_err_mv"),
    "droop": ("inn_current_pa", "droop_mid_uv_us", "droop_top_uv_us", "bl_err_top_mv"),
    "inl": ("inl_mv", "gain_error_pct", "out_at_lowest_charge_v", "out_at_highest_charge_v"),
}


class SummaryError(Exception):
    pass


def summary(runs, corner, benches):
    lines = []
    for bench in benches:
        if bench not in FIGURES:
            raise SummaryError(f"{bench}: no figures are listed for this testbench")
        try:
            values = read_post(Path(runs) / bench / corner / "post.log")
        except MeasurementError as error:
            raise SummaryError(str(error)) from None
        missing = [name for name in FIGURES[bench] if name not in values]
        if missing:
            raise SummaryError(f"{bench} at {corner}: no {', '.join(missing)}")
        lines += [f"{bench:<10}{name:<26}{values[name]:.4g}" for name in FIGURES[bench]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the run's spec folder, one subfolder per testbench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        print(summary(args.runs, args.corner, args.benches))
    except SummaryError as error:
        print(f"crossing summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
