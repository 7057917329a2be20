#!/usr/bin/env python3
"""Write the project's configuration with the remaining crossing corner added."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "liftslew.toml"
CORNER_NAME = "slow_cold_high"

# slow devices and passives with the highest supply, cold
CORNER = f"""
[[corner]]
name = "{CORNER_NAME}"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def crossing_config(config=CONFIG):
    text = Path(config).read_text()
    data = tomllib.loads(text)
    if "name" in data:
        sys.exit(f"{config}: already sets a name, the derived configuration cannot take the project's")
    if any(corner.get("name") == CORNER_NAME for corner in data.get("corner", [])):
        sys.exit(f"{config}: already has a corner {CORNER_NAME}")

    # named as the project so that it includes the same limits
    return 'name = "liftslew"\n' + text.rstrip("\n") + "\n" + CORNER


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    text = crossing_config()
    tomllib.loads(text)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out} with corner {CORNER_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
