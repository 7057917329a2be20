#!/usr/bin/env python3
"""Summarize the cycle testbench's figures over its mismatch samples."""

import argparse
import sys
from pathlib import Path

from liftslew.errors import MeasurementError
from liftslew.figures import bound_text, read_post, row_bounds, sample_folders

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "liftslew.toml"
BENCH = "cycle"

FIGURES = (
    "settle_up_ns",
    "settle_down_ns",
    "settle_up_use_ns",
    "settle_down_use_ns",
    "hold_center_mv",
    "reset_step_mv",
    "bl_err_mv",
)
EDGE_PAIRS = (
    ("settle_up_ns", "settle_down_ns", "against OUT at 940 ns"),
    ("settle_up_use_ns", "settle_down_use_ns", "against OUT before the in-use edge"),
)


class SummaryError(Exception):
    pass


# limits

def limits(config=CONFIG):
    """The bounds of the one row that judges each figure, as {figure: (min, max)}."""
    try:
        found = row_bounds(config, ROOT, BENCH, FIGURES)
    except MeasurementError as error:
        raise SummaryError(str(error)) from None
    for figure, pairs in found.items():
        if len(pairs) != 1:
            raise SummaryError(f"{config}: {len(pairs)} rows judge {BENCH}.{figure}, one is expected")
    return {figure: pairs[0] for figure, pairs in found.items()}


# samples

def read_figures(path):
    try:
        values = read_post(path)
    except MeasurementError as error:
        raise SummaryError(str(error)) from None
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    return values


def read_samples(runs, count):
    try:
        folders = sample_folders(runs, count)
    except MeasurementError as error:
        raise SummaryError(str(error)) from None
    return [read_figures(folder / "post.log") for folder in folders]


# summary

def outside(value, bounds):
    low, high = bounds
    return not low <= value <= high


def summary(samples, bounds):
    lines = [f"{len(samples)} mismatch samples at typ"]
    lines.append(f"{'figure':<20}{'min':>10}{'mean':>10}{'max':>10}  {'row':<16}{'missed':>7}")
    for figure in FIGURES:
        values = [sample[figure] for sample in samples]
        missed = sum(outside(value, bounds[figure]) for value in values)
        lines.append(
            f"{figure:<20}{min(values):>10.4g}{sum(values) / len(values):>10.4g}{max(values):>10.4g}"
            f"  {bound_text(bounds[figure]):<16}{missed:>7}"
        )
    for rising, falling, reference in EDGE_PAIRS:
        missed = sum(
            outside(sample[rising], bounds[rising]) or outside(sample[falling], bounds[falling])
            for sample in samples
        )
        lines.append(f"settling missed on either edge {reference}: {missed} of {len(samples)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the cycle testbench's run folder, one subfolder per sample")
    parser.add_argument("--samples", type=int, required=True, help="number of samples the run must hold")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")
    try:
        text = summary(read_samples(args.runs, args.samples), limits(args.config))
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
