#!/usr/bin/env python3
"""Summarize the offset testbench's mismatch samples with the upper confidence bound of their sigma."""

import argparse
import sys
from pathlib import Path

from liftslew.errors import MeasurementError
from liftslew.figures import bound_text, row_bounds
from liftslew.offset import FIGURE, offset_statistics, read_offsets, sigma_upper_bound

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "liftslew.toml"
BENCH = "offset"
CONFIDENCE = 0.95


class SummaryError(Exception):
    pass


def limit(config=CONFIG):
    """The largest sigma that the one row judging the offset allows."""
    try:
        pairs = row_bounds(config, ROOT, BENCH, (FIGURE,))[FIGURE]
    except MeasurementError as error:
        raise SummaryError(str(error)) from None
    if len(pairs) != 1:
        raise SummaryError(f"{config}: {len(pairs)} rows judge {BENCH}.{FIGURE}, one is expected")
    return pairs[0][1]


def summary(values, largest):
    try:
        mean, sigma = offset_statistics(values)
    except MeasurementError as error:
        raise SummaryError(str(error)) from None
    bound = sigma_upper_bound(sigma, len(values), CONFIDENCE)
    lines = [
        f"{len(values)} mismatch samples of {BENCH}.{FIGURE} at typ",
        f"mean                 {mean:8.4f} mV",
        f"sigma                {sigma:8.4f} mV",
        f"sigma, 95% upper     {bound:8.4f} mV  (chi-square, {len(values) - 1} degrees of freedom)",
        f"row                  {bound_text((float('-inf'), largest))} mV",
    ]
    return "\n".join(lines), bound < largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the offset testbench's run folder, one subfolder per sample")
    parser.add_argument("--samples", type=int, required=True, help="number of samples the run must hold")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        values = read_offsets(args.runs, args.samples)
        text, under = summary(values, limit(args.config))
    except (MeasurementError, SummaryError) as error:
        print(f"offset_summary: {error}", file=sys.stderr)
        return 1
    print(text)
    if not under:
        print("offset_summary: the upper bound of sigma is not under the row's limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
