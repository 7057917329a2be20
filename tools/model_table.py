#!/usr/bin/env python3
"""Print the model bench's fitted parameters at each corner of one run as an RST table."""

import argparse
import math
import sys
from pathlib import Path

from liftslew.errors import MeasurementError
from liftslew.figures import bound_text, corner_figures, row_bounds, simple_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "liftslew.toml"
BENCH = "model"

# the model card's parameters, then the fit's own figures
ROWS = (
    ("vos", "vos_mv", "mV", "{:.3f}"),
    ("ibias", "ibias_pa", "pA", "{:.2f}"),
    ("gm", "gm_us", "uS", "{:.1f}"),
    ("rout", "rout_mohm", "MOhm", "{:.3f}"),
    ("gm rout", "dc_gain_db", "dB", "{:.2f}"),
    ("cin", "cin_ff", "fF", "{:.2f}"),
    ("cout", "cout_ff", "fF", "{:.2f}"),
    ("fz", "fz_mhz", "MHz", "{:.1f}"),
    ("fp", "fp_mhz", "MHz", "{:.1f}"),
    ("f2", "f2_mhz", "MHz", "{:.1f}"),
    ("isource", "isource_ua", "uA", "{:.1f}"),
    ("isink", "isink_ua", "uA", "{:.1f}"),
    ("headroom_top", "headroom_top_mv", "mV", "{:.1f}"),
    ("headroom_bottom", "headroom_bottom_mv", "mV", "{:.1f}"),
    ("vsoft", "vsoft_mv", "mV", "{:.1f}"),
    ("open-loop fit error", "fit_error_db", "dB", "{:.3f}"),
    ("open-loop fit error", "fit_error_deg", "deg", "{:.2f}"),
    ("static fit error", "static_fit_error_uv", "uV", "{:.2f}"),
    ("settling error, rising", "settle_up_err_pct", "%", "{:.1f}"),
    ("settling error, falling", "settle_down_err_pct", "%", "{:.1f}"),
)
FIGURES = tuple(figure for _, figure, _, _ in ROWS)


class TableError(Exception):
    pass


def limits(config=CONFIG):
    """{figure: (min, max)} of every row that judges one of the bench's figures."""
    try:
        found = row_bounds(config, ROOT, BENCH, FIGURES)
    except MeasurementError as error:
        raise TableError(str(error)) from None
    bounds = {}
    for figure, pairs in found.items():
        if len(pairs) > 1:
            raise TableError(f"{config}: two rows judge {BENCH}.{figure}")
        if pairs:
            bounds[figure] = pairs[0]
    return bounds


def table(found, corners, bounds):
    header = ["figure", "unit", "row", *corners]
    body = []
    for label, figure, unit, form in ROWS:
        cells = [label, unit, bound_text(bounds[figure]) if figure in bounds else ""]
        for corner in corners:
            value = found[corner][figure]
            low, high = bounds.get(figure, (-math.inf, math.inf))
            cells.append(form.format(value) + (" *" if not low <= value <= high else ""))
        body.append(cells)
    return simple_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the model bench's run folder, one subfolder per corner")
    parser.add_argument("--corners", required=True, help="the corners that the run must hold, with commas between them")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    if not corners:
        parser.error("--corners names no corner")
    try:
        found, failed = corner_figures(args.runs, corners, FIGURES)
        if failed:
            raise TableError("; ".join(f"{corner}: {reason}" for corner, reason in failed.items()))
        text = table(found, corners, limits(args.config))
    except TableError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    print(text)
    print("A figure outside its row is marked with an asterisk.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
