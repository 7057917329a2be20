import math
import re
from pathlib import Path

import numpy as np

from liftslew.errors import MeasurementError
from liftslew.figures import read_text

# The OTA's devices are grouped by the nets they touch, because its
# extracted netlist numbers them afresh while the net names survive. The
# first group whose nets a device touches takes it. Resistor segments joined
# by unnamed nets count as one device.
OTA_GROUPS = (
    ("input", ("tail",)),
    ("followers", ("da", "db", "cm")),
    ("cascodes", ("vcp", "vcn")),
    ("mirror", ("na", "sc", "sd")),
)
OTA_INNER_NETS = ("da", "db", "cm", "fa", "fb", "na", "sc", "sd", "tail")
OTA_PORTS = ("inp", "inn", "out", "vbn", "vcn", "vcp")
SUPPLIES = ("0", "vdd")

# a device that touches only supplies and nets of its own: the drawn
# dummies, and the 1e15 Ohm ties that ngspice puts on floating nets
IDLE = "dummies"

TWO_TERMINALS = set("rclvi")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
SUMMED_TOLERANCE = 1e-3


def read_raw(path):
    """Vectors of an ngspice raw file written as ascii, by name, in the order
    of the file. A name written twice keeps its first vector."""
    path = Path(path)
    text = read_text(path)

    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() not in ("Variables:", "Values:", "Binary:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise MeasurementError(f"{path}: complex vectors, a real plot is expected")
    if index >= len(lines) or lines[index].strip() != "Variables:":
        raise MeasurementError(f"{path}: no list of variables")

    names = []
    for line in lines[index + 1:index + 1 + variables]:
        fields = line.strip().split("\t")
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}: cannot read the variable line {line.strip()!r}")
        names.append(fields[1])
    index += 1 + variables
    if len(names) != variables or index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasurementError(f"{path}: no ascii values after {variables} variables (set filetype=ascii)")

    # each point starts with its number, then one value on each line
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: {fields[-1]!r} is not a number") from None
    if len(values) != variables * points:
        raise MeasurementError(f"{path}: {len(values)} values for {variables} vectors of {points} points")
    data = np.array(values).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")

    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, data[:, column].copy())
    return vectors


def read_devices(path):
    """Terminals of every device in an ngspice 'listing expand', by the
    device's flattened name."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    devices = {}
    for line in text.splitlines():
        found = LISTING_LINE.match(line)
        if not found:
            continue
        tokens = found.group(1).split()
        name = tokens[0].lower()
        if name[0] in ".*+":
            continue
        if name[0] in TWO_TERMINALS:
            nodes = tokens[1:3]
        elif name[0] == "n":
            # an OSDI device's nodes run up to its model, the token before
            # the first parameter
            parameters = [position for position, token in enumerate(tokens) if "=" in token]
            end = parameters[0] if parameters else len(tokens)
            nodes = tokens[1:end - 1]
        else:
            continue
        if not nodes:
            raise MeasurementError(f"{path}: device {name} has no terminals")
        devices[name] = [node.lower() for node in nodes]
    if not devices:
        raise MeasurementError(f"{path}: no devices listed")
    return devices


def device_noise(vectors, devices, frequency):
    """Output noise power density of each listed device at the frequency, and
    the gain from the input to the output there."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise MeasurementError(f"no vector {name} in the noise data")
    freq = vectors["frequency"]
    if np.any(np.diff(freq) <= 0) or not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(
            f"the noise data must rise in frequency and span {frequency:.3g} Hz "
            f"({freq[0]:.3g} to {freq[-1]:.3g} Hz)"
        )

    def power(vector):
        return float(np.interp(math.log(frequency), np.log(freq), vector ** 2))

    output = power(vectors["onoise_spectrum"])
    gain = math.sqrt(output / power(vectors["inoise_spectrum"]))

    # every device vector must be a device's total or one of its sources
    totals = {}
    for vector in vectors:
        if not vector.startswith("onoise_") or vector == "onoise_spectrum":
            continue
        device = vector[len("onoise_"):]
        if device in devices:
            totals[device] = power(vectors[vector])
        elif not any(device.startswith(name + "_") for name in devices):
            raise MeasurementError(f"noise vector {vector} belongs to no listed device")
    silent = [name for name in devices if name[0] in "rn" and name not in totals]
    if silent:
        raise MeasurementError(
            f"the noise analysis gives no contribution of {', '.join(sorted(silent)[:3])} "
            "(is the points-per-summary argument given?)"
        )

    summed = sum(totals.values())
    if abs(summed - output) > SUMMED_TOLERANCE * output:
        raise MeasurementError(
            f"the device contributions add up to {math.sqrt(summed) * 1e9:.4g} nV/rtHz at the output, "
            f"the total is {math.sqrt(output) * 1e9:.4g} nV/rtHz"
        )
    return totals, gain


def group_devices(devices, noisy, instances, ota):
    """Group of each noisy device. instances maps a top-level instance or
    device name to its group; the devices under the instance named ota are
    grouped by their nets."""
    groups = {}
    inside = []
    for name in noisy:
        path = name.split(".")
        top = path[1] if len(path) > 2 else name
        if top == ota:
            inside.append(name)
        elif top in instances:
            groups[name] = instances[top]
        else:
            raise MeasurementError(f"device {name} lies in no group")
    groups.update(_ota_groups(devices, inside, ota))

    empty = [group for group, _ in OTA_GROUPS if group not in groups.values()]
    empty += [group for group in instances.values() if group not in groups.values()]
    if empty:
        raise MeasurementError(f"no device in the group {', '.join(empty)}")
    return groups


def _ota_groups(devices, names, ota):
    prefix = ota + "."
    named = set(OTA_INNER_NETS + OTA_PORTS + SUPPLIES)

    def net(node):
        return node[len(prefix):] if node.startswith(prefix) else node

    seen = {net(node) for name in names for node in devices[name]}
    missing = [inner for inner in OTA_INNER_NETS if inner not in seen]
    if missing:
        raise MeasurementError(f"the OTA has no net {', '.join(missing)}, its nets are named otherwise")

    # devices joined by unnamed nets
    parent = {name: name for name in names}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    owner = {}
    for name in names:
        for node in devices[name]:
            if net(node) in named:
                continue
            if node in owner:
                parent[root(name)] = root(owner[node])
            else:
                owner[node] = name

    touched = {}
    for name in names:
        touched.setdefault(root(name), set()).update(
            net(node) for node in devices[name] if net(node) in named
        )

    groups = {}
    for name in names:
        nets = touched[root(name)]
        group = next((group for group, keys in OTA_GROUPS if nets.intersection(keys)), None)
        if group is None and nets and nets <= set(SUPPLIES):
            group = IDLE
        if group is None:
            raise MeasurementError(f"device {name} touches {', '.join(sorted(nets))} and lies in no group")
        groups[name] = group
    return groups


def contributions(vectors, devices, frequency, instances, ota):
    """Input-referred noise density of each group at the frequency, in
    V/rtHz, in the order of the groups."""
    totals, gain = device_noise(vectors, devices, frequency)
    groups = group_devices(devices, list(totals), instances, ota)
    order = [group for group, _ in OTA_GROUPS] + list(dict.fromkeys(instances.values())) + [IDLE]
    powers = dict.fromkeys(order, 0.0)
    for name, power in totals.items():
        powers[groups[name]] += power
    return {group: math.sqrt(power) / gain for group, power in powers.items()}
