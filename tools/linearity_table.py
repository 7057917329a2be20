#!/usr/bin/env python3
"""Tabulate the linearity testbench's figures at each corner of one run."""

import argparse
import sys
from pathlib import Path

from liftslew.figures import corner_figures, simple_table

COLUMNS = (
    ("INL (%)", "inl_pct", "{:.4f}"),
    ("at (fC)", "inl_at_fc", "{:.0f}"),
    ("highest (%)", "inl_high_pct", "{:.4f}"),
    ("lowest (%)", "inl_low_pct", "{:.4f}"),
    ("gain (V/pC)", "gain_v_per_pc", "{:.4f}"),
    ("gain error (%)", "gain_error_pct", "{:.3f}"),
    ("offset (mV)", "offset_mv", "{:.3f}"),
    ("span (mV)", "span_mv", "{:.1f}"),
    ("OUT INL (%)", "out_inl_pct", "{:.4f}"),
)
SETTINGS = ("charge_first_fc", "charge_last_fc", "charge_steps", "sample_edge_ns", "hold_read_ns")
FIGURES = tuple(name for _, name, _ in COLUMNS) + SETTINGS


class SummaryError(Exception):
    pass


def largest(found):
    """The corner of the largest INL, and that INL."""
    if not found:
        raise SummaryError("no corner has figures")
    corner = max(found, key=lambda name: found[name]["inl_pct"])
    return corner, found[corner]["inl_pct"]


def sweep(found):
    settings = {tuple(figures[name] for name in SETTINGS) for figures in found.values()}
    if len(settings) != 1:
        raise SummaryError("the corners were run with different sweeps")
    first, last, steps, edge, read = settings.pop()
    return (
        f"{first:g} to {last:g} fC in {steps:g} steps, SMP falling at {edge:g} ns, "
        f"HOLD read at {read:g} ns"
    )


def summary(runs, corners):
    """The table's text, and the reasons of the corners that failed."""
    found, failed = corner_figures(runs, corners, FIGURES)
    header = ["corner"] + [title for title, _, _ in COLUMNS]
    rows = []
    for corner in corners:
        if corner in found:
            rows.append([corner] + [form.format(found[corner][name]) for _, name, form in COLUMNS])
        else:
            rows.append([corner, "failed"] + [""] * (len(COLUMNS) - 1))
    lines = [simple_table(header, rows)]
    if found:
        lines.append(f"sweep: {sweep(found)}")
        corner, value = largest(found)
        lines.append(f"largest INL: {value:.4f} % at {corner}")
    lines += [f"{corner} failed: {reason}" for corner, reason in failed.items()]
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the linearity testbench's run folder, one subfolder per corner")
    parser.add_argument("--corners", required=True, help="the corners that the run must hold, with commas between them")
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    if not corners:
        parser.error("--corners names no corner")
    try:
        text, failed = summary(args.runs, corners)
    except SummaryError as error:
        print(f"linearity_table: {error}", file=sys.stderr)
        return 1
    print(text)
    if failed:
        print(f"linearity_table: {len(failed)} of {len(corners)} corners failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
