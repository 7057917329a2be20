#!/usr/bin/env python3
"""Write the project's configuration with the crossing corners added."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "liftslew.toml"

# slow devices and passives with the highest supply, cold; and the leakage
# corner, fast devices at the highest supply and hot with the passives at bcs
CORNERS = {
    "slow_cold_high": {"process": "ss", "vdd": 1.32, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "leakage": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def corner_table(name, corner):
    lines = ["", "[[corner]]", f'name = "{name}"']
    for key, value in corner.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def crossing_config(config=CONFIG):
    text = Path(config).read_text()
    data = tomllib.loads(text)
    if "name" in data:
        sys.exit(f"{config}: already sets a name, the derived configuration cannot take the project's")
    taken = {corner.get("name") for corner in data.get("corner", [])} & set(CORNERS)
    if taken:
        sys.exit(f"{config}: already has a corner {sorted(taken)[0]}")

    # named as the project so that it includes the same limits
    added = "".join(corner_table(name, corner) for name, corner in CORNERS.items())
    return 'name = "liftslew"\n' + text.rstrip("\n") + "\n" + added


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    text = crossing_config()
    tomllib.loads(text)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out} with corners {', '.join(CORNERS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
