#!/usr/bin/env python3
"""Write doc/operating_point.rst from the op testbench's runs at every corner."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from liftslew.errors import MeasurementError  # noqa: E402
from liftslew.figures import read_post  # noqa: E402
from liftslew.measure import pole_frequency  # noqa: E402
from liftslew.waveform import load  # noqa: E402

LIMITS = ROOT / "signoff" / "liftslew.limits.toml"
OUTPUT = ROOT / "doc" / "operating_point.rst"

CELLS = ("lift_ota", "lift_bias", "lift_cascode")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
COLUMNS = ("cell", "device", "ids", "gm", "vds", "vdss", "vth")
MARGIN_BUDGET = 30e-3

OTA_ROLES = {
    "xm0": "tail",
    "xm1a": "input half",
    "xm1b": "input half",
    "xm2a": "input half",
    "xm2b": "input half",
    "xm3b": "follower input",
    "xm4b": "follower input",
    "xm3a": "follower output",
    "xm4a": "follower output",
    "xm5": "output cascode",
    "xm6": "output cascode",
    "xm7": "mirror",
    "xm8": "mirror",
    "xm9": "mirror cascode",
    "xm10": "mirror cascode",
}

CASCODE_ROLES = {
    "xmpm": "VCN feed",
    "xmn3": "VCN diode",
    "xmn4": "VCP stack sink",
    "xmp5": "VCP replica diode",
}

# MP3 sets M3A's VSD through its triode drop, so it is not held to the
# saturation budget
TRIODE = {
    ("lift_cascode", "xmp3"): "VCP replica, triode",
}

# the start-up aid of lift_cascode carries no current at rest
AID = frozenset((
    "xsgn", "xsgp", "xmgu", "xmdd", "xmpma", "xmn3a", "xmn4a", "xmp3a", "xmp5a",
    "xsnn", "xsnp", "xspn", "xspp", "xmnd", "xmrr", "xmnh", "xmpt", "xmnt", "xmpx",
    "xmxl1", "xmxl2", "xmnr", "xmpo1", "xmpo2", "xmno1", "xmno2",
    "xmpi2", "xmni2", "xmpi3", "xmni3", "xmpi4", "xmni4",
))

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class TableError(Exception):
    pass


# inputs

def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits}: cannot be read ({error})") from None
    found = data.get("corner", [])
    if not found:
        raise TableError(f"{limits}: no corners")
    return found


def length(text, where):
    value = text.strip().lower()
    unit = value[-1] if value[-1:] in SCALE else ""
    try:
        number = float(value[:-1] if unit else value)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a length") from None
    if not number > 0:
        raise TableError(f"{where}: {text!r} is not a positive length")
    return number * SCALE[unit]


def read_devices(path):
    """MOS instances of each cell in the simulated netlist, in netlist order,
    as {(cell, device): (name, w, l, ng)} with the device in lower case."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None

    devices = {}
    cell = None
    seen = set()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1].lower() if len(fields) > 1 and fields[1].lower() in CELLS else None
            if cell:
                seen.add(cell)
            continue
        if keyword == ".ends":
            cell = None
            continue
        if cell is None or not keyword.startswith("x") or len(fields) < 6:
            continue
        if fields[5].lower() not in MOS_MODELS:
            continue
        where = f"{path}: line {number}"
        parameters = dict(
            field.lower().split("=", 1) for field in fields[6:] if "=" in field
        )
        missing = [name for name in ("w", "l") if name not in parameters]
        if missing:
            raise TableError(f"{where}: {fields[0]} has no {' or '.join(missing)}")
        try:
            fingers = int(parameters.get("ng", "1"))
        except ValueError:
            raise TableError(f"{where}: {fields[0]} has ng={parameters['ng']!r}") from None
        devices[(cell, keyword)] = (
            fields[0][1:], length(parameters["w"], where), length(parameters["l"], where), fingers,
        )

    absent = [name for name in CELLS if name not in seen]
    if absent:
        raise TableError(f"{path}: no subcircuit {', '.join(absent)}")
    return devices


def read_points(path):
    """Operating points written by the op testbench, as {(cell, device): {name: value}}."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path}: the first line must name {' '.join(COLUMNS)}")

    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, {len(COLUMNS)} expected")
        key = (fields[0].lower(), fields[1].lower())
        if key in points:
            raise TableError(f"{path}: line {number}: {key[1]} of {key[0]} appears twice")
        values = {}
        for name, field in zip(COLUMNS[2:], fields[2:]):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}: line {number}: {name} is not a number ({field!r})") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number}: {name} is not finite")
            values[name] = value
        if values["ids"] == 0:
            raise TableError(f"{path}: line {number}: {key[1]} carries no current")
        points[key] = values
    return points


FOLLOWER_KEYS = ("k_da", "k_db", "gm_m1a")


def read_followers(folder):
    """K of each follower pair, and R and C on DA from the differential
    response of V(DA) - V(DB) over M1a's gm, as a dict of figures."""
    path = Path(folder) / "followers.dat"
    try:
        values = read_post(path)
    except MeasurementError as error:
        raise TableError(str(error)) from None
    missing = [key for key in FOLLOWER_KEYS if key not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    unknown = [key for key in values if key not in FOLLOWER_KEYS]
    if unknown:
        raise TableError(f"{path}: {', '.join(unknown)} is not a follower figure")
    negative = [key for key in FOLLOWER_KEYS if not values[key] > 0]
    if negative:
        raise TableError(f"{path}: {', '.join(negative)} must be positive")

    try:
        table = load(Path(folder), "op_da.dat", ("frequency", "tre", "tim"))
        response = table["tre"] + 1j * table["tim"]
        pole = pole_frequency(table["frequency"], response)
    except MeasurementError as error:
        raise TableError(str(error)) from None
    resistance = abs(response[0]) / values["gm_m1a"]
    return {
        "k_da": values["k_da"],
        "k_db": values["k_db"],
        "r_da_kohm": resistance / 1e3,
        "pole_mhz": pole / 1e6,
        "c_da_ff": 1e15 / (2 * math.pi * pole * resistance),
    }


# figures

def role(cell, device):
    if (cell, device) in TRIODE:
        return TRIODE[(cell, device)]
    if cell == "lift_bias":
        return "bias"
    if cell == "lift_cascode" and device in CASCODE_ROLES:
        return CASCODE_ROLES[device]
    if cell == "lift_cascode" and device in AID:
        return "start-up aid"
    if cell == "lift_ota" and device in OTA_ROLES:
        return OTA_ROLES[device]
    raise TableError(f"{device} of {cell} has no role, add it to the op table's roles")


def at_rest(cell, device):
    return role(cell, device) != "start-up aid"


def saturation_margin(point):
    # PSP gives vds and vdss with the device's polarity taken out, so for a
    # PMOS this is already VSD - VSDsat
    return point["vds"] - point["vdss"]


def corner_rows(devices, points, where):
    devices = {key: value for key, value in devices.items() if at_rest(*key)}
    missing = [f"{device} of {cell}" for cell, device in devices if (cell, device) not in points]
    if missing:
        raise TableError(f"{where}: no operating point for {', '.join(missing)}")
    unknown = [f"{device} of {cell}" for cell, device in points if (cell, device) not in devices]
    if unknown:
        raise TableError(f"{where}: {', '.join(unknown)} is not in the simulated netlist")

    rows = []
    ordered = sorted(devices.items(), key=lambda item: CELLS.index(item[0][0]))
    for (cell, device), (name, width, channel, fingers) in ordered:
        point = points[(cell, device)]
        rows.append({
            "device": name,
            "role": role(cell, device),
            "size": f"{width * 1e6:g}/{channel * 1e6:g}",
            "ng": fingers,
            "id_ua": point["ids"] * 1e6,
            "gm_id": point["gm"] / point["ids"],
            "margin_mv": saturation_margin(point) * 1e3,
            "budget": (cell, device) not in TRIODE,
        })
    return rows


# document

HEADER = """\
.. generated by tools/op_table.py from the op testbench (make op), do not edit by hand

Operating points
================

The tables give the operating point of every transistor of lift_ota,
lift_bias and lift_cascode with the integrator at rest in integration: RST
low, SMP high, no column current, and OUT held at VREF plus the offset at dc
by a 1 GH inductor from OUT to BL (op testbench, schematic). The saturation
margin is VDS minus the model's own VDSAT, and VSD minus VSDsat for PMOS, so a
negative margin means triode. A margin below the 30 mV budget is marked with
an asterisk. MP3 of lift_cascode works in triode by design, and each corner
lists it apart from the devices that miss the budget. The start-up aid of
lift_cascode carries no current at rest and is left out.

The first table gives each follower pair's current ratio K (M3A over M3B
and M4A over M4B), its change against typ, and the pole on DA. The pole is
the 3 dB point of V(DA) - V(DB) for a differential input to a copy of
lift_ota with its own bias and OUT held at 0.6 V. R is V(DA) - V(DB) at
100 kHz over M1a's gm, and C_DA is 1 / (2 pi R f). The schematic carries no
wiring, so the extracted core's pole is lower (loop testbench).
"""

TABLE_COLUMNS = (
    ("device", "device"),
    ("role", "role"),
    ("W/L (um)", "size"),
    ("ng", "ng"),
    ("ID (uA)", "id_ua"),
    ("gm/ID (1/V)", "gm_id"),
    ("VDS - VDSAT (mV)", "margin_mv"),
)


def corner_title(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    parts += [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner]
    return f"{corner['name']} ({', '.join(parts)})"


def cell_text(row, key):
    value = row[key]
    if key == "id_ua":
        return f"{value:#.3g}"
    if key == "gm_id":
        return f"{value:.1f}"
    if key == "margin_mv":
        return f"{round(value):d}" + (" *" if value < MARGIN_BUDGET * 1e3 else "")
    return str(value)


def rst_table(header, body):
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return lines


def simple_table(rows):
    header = [title for title, _ in TABLE_COLUMNS]
    return rst_table(header, [[cell_text(row, key) for _, key in TABLE_COLUMNS] for row in rows])


def section(corner, rows):
    title = corner_title(corner)
    lines = ["", title, "-" * len(title), ""]
    lines += simple_table(rows)
    below = [row for row in rows if row["margin_mv"] < MARGIN_BUDGET * 1e3]
    short = [row["device"] for row in below if row["budget"]]
    triode = [row["device"] for row in below if not row["budget"]]
    lines.append("")
    if short:
        lines.append(f"Below 30 mV: {', '.join(short)}.")
    if triode:
        lines.append(f"Below 30 mV by design, in triode: {', '.join(triode)}.")
    if not short:
        lines.append(f"Every {'other ' if triode else ''}device is saturated by 30 mV or more.")
    return lines


def follower_section(followers):
    if "typ" not in followers:
        raise TableError("the follower table needs the typ corner")
    typical = followers["typ"]["k_da"]
    header = ["corner", "K, M3A", "K, M4A", "K against typ (%)", "R (kOhm)", "DA pole (MHz)", "C_DA (fF)"]
    body = []
    for name, values in followers.items():
        change = max(((values[key] / typical - 1) * 100 for key in ("k_da", "k_db")), key=abs)
        body.append([
            name, f"{values['k_da']:.3f}", f"{values['k_db']:.3f}", f"{change:+.1f}",
            f"{values['r_da_kohm']:.1f}", f"{values['pole_mhz']:.1f}", f"{values['c_da_ff']:.1f}",
        ])
    return ["", "Followers", "---------", ""] + rst_table(header, body)


def document(runs, limits=LIMITS):
    runs = Path(runs)
    lines = HEADER.rstrip("\n").split("\n")
    sections = []
    followers = {}
    for corner in corners(limits):
        folder = runs / corner["name"]
        if not folder.is_dir():
            raise TableError(f"{folder}: no run at corner {corner['name']}")
        devices = read_devices(folder / "cells.spice")
        points = read_points(folder / "op.dat")
        followers[corner["name"]] = read_followers(folder)
        sections += section(corner, corner_rows(devices, points, folder))
    return "\n".join(lines + follower_section(followers) + sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the op testbench's run folder, one subfolder per corner")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the file that names the corners")
    args = parser.parse_args(argv)
    try:
        text = document(args.runs, args.limits)
    except TableError as error:
        print(f"op_table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
