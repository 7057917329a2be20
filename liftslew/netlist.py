import re
from dataclasses import dataclass, field
from pathlib import Path

from liftslew.errors import NetlistError

# xschem names a net that has no label after a counter
AUTO_NET = re.compile(r"#?net\d+")


@dataclass
class Device:
    name: str
    nets: list
    model: str = ""
    value: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(tokens, where):
    name = tokens[0]
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: {name}: malformed parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: {name}: {token!r} after the parameters")
        else:
            positional.append(token)

    if name[0] in "Xx":
        if len(positional) < 2:
            raise NetlistError(f"{where}: {name}: no nets or no model")
        return Device(name, positional[:-1], model=positional[-1], params=params)
    if len(positional) < 3:
        raise NetlistError(f"{where}: {name}: two nets and a value are needed")
    return Device(name, positional[:2], value=" ".join(positional[2:]), params=params)


def read_subckt(path, name=None):
    """The subcircuit NAME of a SPICE file, or its only one."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None

    found = []
    current = None
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subckt(tokens[1], tokens[2:])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            found.append(current)
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{where}: {tokens[0]} inside .subckt {current.name}")
            device = parse_device(tokens, where)
            key = device.name.lower()
            if key in current.devices:
                raise NetlistError(f"{where}: {device.name} appears twice")
            current.devices[key] = device
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends (cut short?)")

    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{path}: {len(found)} subcircuits, name the one to read")
        return found[0]
    for subckt in found:
        if subckt.name == name:
            return subckt
    raise NetlistError(f"{path}: no .subckt {name}")


def differences(copy, cell):
    """How a copy of a subcircuit differs from the cell, device by device.

    The subcircuit names are not compared, so a renamed copy can be checked.
    """
    errors = []
    if copy.ports != cell.ports:
        errors.append(f"ports are '{' '.join(copy.ports)}', the cell has '{' '.join(cell.ports)}'")
    for key in cell.devices:
        if key not in copy.devices:
            errors.append(f"{cell.devices[key].name}: missing from the copy")
    for key, device in copy.devices.items():
        want = cell.devices.get(key)
        if want is None:
            errors.append(f"{device.name}: not in the cell")
            continue
        if device.model != want.model:
            errors.append(f"{device.name}: model {device.model or '(none)'}, "
                          f"the cell has {want.model or '(none)'}")
        if device.nets != want.nets:
            errors.append(f"{device.name}: nets '{' '.join(device.nets)}', "
                          f"the cell has '{' '.join(want.nets)}'")
        if device.value != want.value:
            errors.append(f"{device.name}: value {device.value}, the cell has {want.value}")
        for param in sorted(set(device.params) | set(want.params)):
            got, wanted = device.params.get(param), want.params.get(param)
            if got != wanted:
                errors.append(f"{device.name}: {param}={got or '(missing)'}, "
                              f"the cell has {param}={wanted or '(missing)'}")
    return errors


def auto_named_nets(subckt):
    """Nets that xschem named itself, which means a pin that nothing reaches."""
    nets = {net for device in subckt.devices.values() for net in device.nets}
    return sorted(net for net in nets if AUTO_NET.fullmatch(net))
