#!/usr/bin/env python3
"""Rerun the typical cycle bench with ten times tighter tolerances and
compare its settling figures with the normal run (design review R7)."""

import csv
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "liftslew.toml"
DECK = ROOT / "benches" / "cycle.sp"
WORK = ROOT / "build" / "tolerance"
RESULTS = ROOT / "build" / "signoff" / "liftslew.sim.cycle" / "spec" / "values.csv"
ROWS = ("settle_up", "settle_down", "function_typ")
AGREEMENT_NS = 5.0

NORMAL_OPTIONS = ".options reltol=1e-5 chgtol=1e-17 method=gear"
TIGHT_OPTIONS = ".options reltol=1e-6 chgtol=1e-18 method=gear"
NORMAL_TRAN = "tran 0.1n 4u 0 0.5n"
TIGHT_TRAN = "tran 0.01n 4u 0 0.05n"

CYCLE_DECK_LINE = 'deck = "benches/cycle.sp"'
TIGHT_DECK_LINE = 'deck = "build/tolerance/cycle.sp"'


def tight_config():
    # the project's configuration with only the cycle deck swapped, named as
    # the project so that it includes the same limits
    text = CONFIG.read_text()
    if text.count(CYCLE_DECK_LINE) != 1:
        sys.exit(f"{CONFIG}: expected the line '{CYCLE_DECK_LINE}' once")
    return 'name = "liftslew"\n' + text.replace(CYCLE_DECK_LINE, TIGHT_DECK_LINE)


def tight_deck():
    text = DECK.read_text()
    for old, new in ((NORMAL_OPTIONS, TIGHT_OPTIONS), (NORMAL_TRAN, TIGHT_TRAN)):
        if text.count(old) != 1:
            sys.exit(f"{DECK}: expected the line '{old}' once, the tight deck cannot be made")
        text = text.replace(old, new)
    return text


def run(config):
    # both configurations are named liftslew and share one run folder, so it
    # is removed first to keep a failed run from leaving the last one's figures
    shutil.rmtree(RESULTS.parent.parent, ignore_errors=True)

    # signoff sim exits 1 for any missed row, and the reset step is one, so
    # only the figures decide
    command = ["signoff", "sim", str(config), "cycle", "--corner", "typ"]
    print("$", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)

    figures = {}
    if not RESULTS.exists():
        sys.exit(f"{RESULTS}: the cycle bench left no figures")
    with RESULTS.open() as table:
        for row in csv.DictReader(table):
            if row["where"] == "typ" and row["row"] in ROWS:
                figures[row["row"]] = float(row["value"])
    missing = [row for row in ROWS if row not in figures]
    if missing:
        sys.exit(f"{RESULTS}: no typical value for {', '.join(missing)}")
    return figures


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "cycle.sp").write_text(tight_deck())
    (WORK / "tight.toml").write_text(tight_config())

    normal = run(CONFIG)
    tight = run(WORK / "tight.toml")

    print(f"{'row':<14}{'normal':>12}{'tight':>12}{'difference':>12}")
    failed = False
    for row in ROWS:
        difference = tight[row] - normal[row]
        print(f"{row:<14}{normal[row]:>12.4g}{tight[row]:>12.4g}{difference:>12.3g}")
        if row.startswith("settle") and abs(difference) > AGREEMENT_NS:
            failed = True
    print("settling figures agree within 5 ns" if not failed else "settling figures differ by more than 5 ns")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
