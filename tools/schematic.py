#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_VERSION = "xschem version=3.4.7 file_version=1.3"
SUPPLIES = ("VDD", "VSS")
GROUND = "VSS"
INPUTS = {"VBN", "VCN", "VCP", "IREF", "VREF", "INP", "INN", "RST", "SMP", "IN", "BL"}
OUTPUTS = {"OUT", "HOLD"}
LOAD_PREFIX = "CW_"
LOAD_MINIMUM = 2
JUNCTION_PARAMS = ("as", "ad", "ps", "pd")


@dataclass(frozen=True)
class Model:
    symbol: str
    pins: tuple
    counted: tuple
    params: tuple
    defaults: dict
    body: bool = False


MOS_FIELDS = dict(pins=("D", "G", "S", "B"), counted=("D", "G", "S"),
                  params=("w", "l", "ng", "m"), defaults={"ng": "1", "m": "1"})
RESISTOR_FIELDS = dict(pins=("P", "M"), counted=("P", "M"), params=("w", "l", "b", "m"),
                       defaults={"b": "0", "m": "1"}, body=True)
MODELS = {
    "sg13_lv_nmos": Model("sg13g2_pr/sg13_lv_nmos.sym", **MOS_FIELDS),
    "sg13_lv_pmos": Model("sg13g2_pr/sg13_lv_pmos.sym", **MOS_FIELDS),
    "rppd": Model("sg13g2_pr/rppd.sym", **RESISTOR_FIELDS),
    "rhigh": Model("sg13g2_pr/rhigh.sym", **RESISTOR_FIELDS),
    "cap_cmim": Model("sg13g2_pr/cap_cmim.sym", pins=("c0", "c1"), counted=("c0", "c1"),
                      params=("w", "l", "m"), defaults={"m": "1"}),
}
CAPACITOR = Model("devices/capa.sym", pins=("p", "m"), counted=(), params=("m",),
                  defaults={"m": "1"})
COMPARED_PARAMS = ("w", "l", "ng", "b", "m")

PIN_SYMBOLS = {"ipin": "devices/ipin.sym", "opin": "devices/opin.sym",
               "iopin": "devices/iopin.sym"}
LABEL_SYMBOL = "devices/lab_pin.sym"

# lab_pin rotation and flip that point its text away from a pin of each side
LABEL_ORIENTATION = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}

# sheet layout in xschem units
PORT_PITCH = 40
DEVICE_ORIGIN = (400, 0)
DEVICE_COLUMNS = 4
DEVICE_PITCH = (520, 300)
LOAD_COLUMNS = 8
LOAD_PITCH = (180, 220)
COMMENT_OFFSET = (120, -30)
COMMENT_WIDTH = 42


class SourceError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict
    value: str = ""
    comment: str = ""
    line: int = 0

    @property
    def is_capacitor(self):
        return self.model == ""


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)


# source and netlist parsing

def split_comment(line):
    parts = re.split(r"\s\$(?:\s+|$)", line, maxsplit=1)
    return parts[0].strip(), (parts[1].strip() if len(parts) > 1 else "")


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        body, comment = split_comment(raw)
        if not body or body.startswith("*"):
            continue
        if body.startswith("+") and lines:
            head_number, head, head_comment = lines[-1]
            joined_comment = " ".join(part for part in (head_comment, comment) if part)
            lines[-1] = (head_number, head + " " + body[1:].strip(), joined_comment)
            continue
        lines.append((number, body, comment))
    return lines


def parse_device(tokens, number, where):
    name = tokens[0]
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise SourceError(f"{where}:{number}: {name}: malformed parameter '{token}'")
            params[key.lower()] = value
        elif params:
            raise SourceError(f"{where}:{number}: {name}: '{token}' after parameters")
        else:
            positional.append(token)

    if name[0] in "Cc":
        if len(positional) != 3:
            raise SourceError(f"{where}:{number}: {name}: a capacitor needs two nets and a value")
        return Device(name, "", positional[:2], params, value=positional[2], line=number)

    if name[0] not in "Xx":
        raise SourceError(f"{where}:{number}: {name}: only X (kit device) and C lines are supported")
    if len(positional) < 2:
        raise SourceError(f"{where}:{number}: {name}: no nets or no model")
    return Device(name, positional[-1], positional[:-1], params, line=number)


def parse_cell(text, where, strict):
    cell = None
    ended = False
    for number, body, comment in logical_lines(text):
        tokens = body.split()
        keyword = tokens[0].lower()
        inside = cell is not None and not ended
        if keyword == ".subckt":
            if cell is not None:
                raise SourceError(f"{where}:{number}: only one .subckt per file")
            if len(tokens) < 2:
                raise SourceError(f"{where}:{number}: .subckt without a name")
            ports = tokens[2:]
            if len(set(ports)) != len(ports):
                raise SourceError(f"{where}:{number}: repeated port on the .subckt line")
            cell = Cell(tokens[1], ports)
        elif keyword == ".ends":
            if not inside:
                raise SourceError(f"{where}:{number}: .ends without .subckt")
            ended = True
        elif inside:
            if keyword.startswith("."):
                raise SourceError(f"{where}:{number}: unsupported card '{tokens[0]}'")
            device = parse_device(tokens, number, where)
            device.comment = comment
            cell.devices.append(device)
        elif strict:
            # netlists may carry a deck around the subcircuit, sources may not
            raise SourceError(f"{where}:{number}: '{tokens[0]}' outside the .subckt")
    if cell is None:
        raise SourceError(f"{where}: no .subckt found")
    if not ended:
        raise SourceError(f"{where}: .subckt {cell.name} has no .ends (cut file?)")
    return cell


def validate_source(cell, where):
    seen = set()
    for device in cell.devices:
        prefix = f"{where}:{device.line}: {device.name}"
        key = device_key(device.name)
        if key in seen:
            raise SourceError(f"{prefix}: duplicate device name")
        seen.add(key)
        if device.name.upper().startswith(LOAD_PREFIX):
            raise SourceError(f"{prefix}: names starting with {LOAD_PREFIX} are kept for wire loads")
        if device.is_capacitor:
            allowed, required = CAPACITOR.params, ()
        else:
            model = MODELS.get(device.model)
            if model is None:
                known = ", ".join(sorted(MODELS))
                raise SourceError(f"{prefix}: unknown model '{device.model}' (known: {known})")
            wanted = len(model.pins) + (1 if model.body else 0)
            if len(device.nets) != wanted:
                raise SourceError(f"{prefix}: {device.model} needs {wanted} nets, "
                                  f"found {len(device.nets)}")
            allowed, required = model.params, ("w", "l")
        for key in device.params:
            if key in JUNCTION_PARAMS:
                raise SourceError(f"{prefix}: '{key}' must be left to the model, "
                                  "which derives junction areas from w and ng")
            if key not in allowed:
                raise SourceError(f"{prefix}: unknown parameter '{key}'")
        for key in required:
            if key not in device.params:
                raise SourceError(f"{prefix}: parameter '{key}' missing")


def read_source(path):
    path = Path(path)
    cell = parse_cell(path.read_text(), str(path), strict=True)
    validate_source(cell, str(path))
    return cell


def device_key(name):
    return re.sub(r"^[Xx]+", "", name)


def model_of(device):
    return CAPACITOR if device.is_capacitor else MODELS[device.model]


def parameter(device, key):
    model = model_of(device)
    return device.params.get(key, model.defaults.get(key, ""))


# wire loads

def source_nets(cell):
    nets = list(cell.ports)
    for device in cell.devices:
        model = model_of(device)
        for net in device.nets[:len(model.pins)]:
            if net not in nets:
                nets.append(net)
    return nets


def wire_loads(cell):
    terminals = {}
    for device in cell.devices:
        model = model_of(device)
        for pin, net in zip(model.pins, device.nets):
            if pin in model.counted:
                terminals[net] = terminals.get(net, 0) + 1
    return [(net, max(LOAD_MINIMUM, terminals.get(net, 0)))
            for net in source_nets(cell) if net not in SUPPLIES]


def load_value(count):
    return f"{count}f"


# symbol library

def library_paths():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    paths = [Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem"]
    share = os.environ.get("XSCHEM_SHAREDIR")
    if share:
        paths.append(Path(share) / "xschem_library")
    binary = shutil.which("xschem")
    if binary:
        paths.append(Path(binary).resolve().parent.parent / "share" / "xschem" / "xschem_library")
    paths += [Path("/usr/local/share/xschem/xschem_library"),
              Path("/usr/share/xschem/xschem_library")]
    return paths


_symbols = {}


def read_symbol_pins(path):
    pins = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", line)
        if not match:
            continue
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        order = int(attributes.get("sim_pinnumber", len(pins) + 1))
        pins.append((order, len(pins), attributes["name"], (x1 + x2) / 2, (y1 + y2) / 2))
    pins.sort()
    return [(name, x, y) for _, _, name, x, y in pins]


def symbol_pins(reference, expected):
    if reference not in _symbols:
        for base in library_paths():
            path = base / reference
            if path.is_file():
                _symbols[reference] = read_symbol_pins(path)
                break
        else:
            raise SourceError(f"symbol {reference} not found (is PDK_ROOT set?)")
    pins = _symbols[reference]
    names = tuple(name for name, _, _ in pins)
    if names != expected:
        raise SourceError(f"symbol {reference} has pins {names}, expected {expected}")
    return pins


def pin_side(x, y):
    if abs(x) >= abs(y):
        return "right" if x > 0 else "left"
    return "down" if y > 0 else "up"


# schematic writer

def number(value):
    value = round(value, 6)
    return str(int(value)) if value == int(value) else repr(value)


def escape(text):
    return re.sub(r"([\\{}])", r"\\\1", text)


def attribute(key, value):
    if re.search(r"[\s\"'{}\\]", value) or value == "":
        value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return f"{key}={value}"


def port_kind(name):
    if name in INPUTS:
        return "ipin"
    if name in OUTPUTS:
        return "opin"
    return "iopin"


def wrap(text, width):
    lines, current = [], ""
    for word in text.split():
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}".strip()
    if current:
        lines.append(current)
    return "\n".join(lines)


class Sheet:
    def __init__(self):
        self.records = []
        self.labels = 0

    def text(self, content, x, y, size=0.2, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.records.append(f"T {{{escape(content)}}} {number(x)} {number(y)} 0 0 "
                            f"{size} {size} {{{props}}}")

    def instance(self, symbol, x, y, attributes, rotation=0, flip=0):
        body = attributes[0] if len(attributes) == 1 else "\n".join(attributes) + "\n"
        self.records.append(f"C {{{symbol}}} {number(x)} {number(y)} {rotation} {flip} {{{body}}}")

    def label(self, net, x, y, side):
        self.labels += 1
        rotation, flip = LABEL_ORIENTATION[side]
        self.records.append(f"C {{{LABEL_SYMBOL}}} {number(x)} {number(y)} {rotation} {flip} "
                            f"{{name=l{self.labels} sig_type=std_logic lab={escape(net)}}}")

    def wire_pins(self, pins, nets, x, y):
        for (pin, px, py), net in zip(pins, nets):
            self.label(net, x + px, y + py, pin_side(px, py))


def instance_attributes(device):
    model = model_of(device)
    if device.is_capacitor:
        return [f"name={device.name}", attribute("value", device.value),
                attribute("m", parameter(device, "m"))]
    attributes = [f"name={device.name[1:]}"]
    attributes += [attribute(key, parameter(device, key)) for key in model.params]
    if model.body:
        attributes.append(attribute("body", device.nets[-1]))
    attributes += [f"model={device.model}", "spiceprefix=X"]
    return attributes


def source_label(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def render_schematic(cell, source):
    sheet = Sheet()

    sheet.text(f"Generated by tools/schematic.py from {source_label(source)}.\n"
               "Do not edit by hand, edit the source and run make schematics.",
               0, -260, size=0.4, layer=11)
    sheet.text(f"Wire loads: every net except {' and '.join(SUPPLIES)} has a capacitor "
               f"{LOAD_PREFIX}<net> to {GROUND} of max({LOAD_MINIMUM}, N) fF, where N counts the\n"
               "device terminals on the net (MOS D, G and S, both resistor ends, both MIM plates).\n"
               "MOS bulks and explicit C loads are not counted.",
               0, -170, size=0.3, layer=8)

    for index, port in enumerate(cell.ports):
        kind = port_kind(port)
        sheet.instance(PIN_SYMBOLS[kind], 0, index * PORT_PITCH,
                       [f"name=p{index + 1} lab={escape(port)}"])

    x0, y0 = DEVICE_ORIGIN
    for index, device in enumerate(cell.devices):
        model = model_of(device)
        column, row = index % DEVICE_COLUMNS, index // DEVICE_COLUMNS
        x, y = x0 + column * DEVICE_PITCH[0], y0 + row * DEVICE_PITCH[1]
        pins = symbol_pins(model.symbol, model.pins)
        sheet.instance(model.symbol, x, y, [escape(a) for a in instance_attributes(device)])
        sheet.wire_pins(pins, device.nets, x, y)
        if device.comment:
            sheet.text(wrap(device.comment, COMMENT_WIDTH),
                       x + COMMENT_OFFSET[0], y + COMMENT_OFFSET[1], size=0.25, layer=4)

    rows = -(-len(cell.devices) // DEVICE_COLUMNS)
    y0 += rows * DEVICE_PITCH[1] + 60
    pins = symbol_pins(CAPACITOR.symbol, CAPACITOR.pins)
    for index, (net, count) in enumerate(wire_loads(cell)):
        column, row = index % LOAD_COLUMNS, index // LOAD_COLUMNS
        x, y = x0 + column * LOAD_PITCH[0], y0 + row * LOAD_PITCH[1]
        name = LOAD_PREFIX + net
        sheet.instance(CAPACITOR.symbol, x, y,
                       [escape(f"name={name}"), f"value={load_value(count)}", "m=1"])
        sheet.wire_pins(pins, (net, GROUND), x, y)

    header = [f"v {{{FILE_VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.records) + "\n"


def render_symbol(cell):
    left = [port for port in cell.ports if port_kind(port) != "opin"]
    right = [port for port in cell.ports if port_kind(port) == "opin"]
    rows = max(len(left), len(right), 1)
    half_width = 80
    top = -20 * ((rows + 1) // 2) - 10
    bottom = top + 20 * rows + 20

    records = [
        f"L 4 {-half_width} {top} {half_width} {top} {{}}",
        f"L 4 {half_width} {top} {half_width} {bottom} {{}}",
        f"L 4 {half_width} {bottom} {-half_width} {bottom} {{}}",
        f"L 4 {-half_width} {bottom} {-half_width} {top} {{}}",
    ]
    position = {}
    for side, names in ((-1, left), (1, right)):
        for row, port in enumerate(names):
            position[port] = (side * (half_width + 20), top + 20 + 20 * row)
    for order, port in enumerate(cell.ports, 1):
        x, y = position[port]
        inner = x - 20 if x > 0 else x + 20
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[port_kind(port)]
        records.append(f"L 4 {x} {y} {inner} {y} {{}}")
        records.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} "
                       f"{number(y + 2.5)} {{name={escape(port)} dir={direction} "
                       f"sim_pinnumber={order}}}")
        if x < 0:
            records.append(f"T {{{escape(port)}}} {inner + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            records.append(f"T {{{escape(port)}}} {inner - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    records.append(f"T {{@symname}} {-half_width} {top - 30} 0 0 0.25 0.25 {{}}")
    records.append(f"T {{@name}} {-half_width} {bottom + 5} 0 0 0.25 0.25 {{}}")
    records.append(f"T {{Generated by tools/schematic.py, do not edit by hand.}} "
                   f"{-half_width} {bottom + 30} 0 0 0.15 0.15 {{layer=8 hide=instance}}")

    header = [f"v {{{FILE_VERSION}}}", "G {}",
              'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
              "V {}", "S {}", "E {}"]
    return "\n".join(header + records) + "\n"


def generate(source, output):
    cell = read_source(source)
    output = Path(output)
    if output.suffix != ".sch":
        raise SourceError(f"{output}: output must be a .sch file")
    # xschem names the subcircuit after the schematic file
    for path in (Path(source), output):
        if path.stem != cell.name:
            raise SourceError(f"{path}: file name must be {cell.name} like its .subckt")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render_schematic(cell, source))
    output.with_suffix(".sym").write_text(render_symbol(cell))
    return output


# netlist check

def compare(netlist_path, source_path):
    source = read_source(source_path)
    if not Path(netlist_path).is_file():
        raise SourceError(f"{netlist_path}: no netlist, was the schematic netlisted?")
    netlist = parse_cell(Path(netlist_path).read_text(), str(netlist_path), strict=False)
    errors = []

    if netlist.name != source.name:
        errors.append(f".subckt name is {netlist.name}, source has {source.name}")
    if netlist.ports != source.ports:
        errors.append(f"port order is '{' '.join(netlist.ports)}', "
                      f"source has '{' '.join(source.ports)}'")

    expected = {}
    for device in source.devices:
        expected[device_key(device.name)] = device
    for net, count in wire_loads(source):
        name = LOAD_PREFIX + net
        expected[device_key(name)] = Device(name, "", [net, GROUND], {"m": "1"},
                                            value=load_value(count))

    found = {}
    for device in netlist.devices:
        key = device_key(device.name)
        if key in found:
            errors.append(f"{device.name}: appears twice")
        found[key] = device

    for key in expected:
        if key not in found:
            errors.append(f"{expected[key].name}: missing from the netlist")
    for key in found:
        if key not in expected:
            errors.append(f"{found[key].name}: not in the source")

    for key, device in expected.items():
        if key in found:
            errors += compare_device(device, found[key])

    known_nets = set(source_nets(source)) | {device.nets[-1] for device in source.devices
                                             if not device.is_capacitor and MODELS[device.model].body}
    connections = {}
    for device in netlist.devices:
        for net in device.nets:
            if net not in known_nets:
                auto = re.fullmatch(r"#?net\d+", net)
                errors.append(f"{device.name}: net {net} is not in the source"
                              + (" (auto-named, a pin is unconnected)" if auto else ""))
            if not device.name.startswith(LOAD_PREFIX):
                connections[net] = connections.get(net, 0) + 1
    for net in source_nets(source):
        if net not in source.ports and connections.get(net, 0) < 2:
            errors.append(f"net {net} has a single device terminal")

    return source, errors


def compare_device(want, got):
    errors = []
    name = got.name
    if want.is_capacitor != got.is_capacitor or want.model != got.model:
        return [f"{name}: model {got.model or 'C'}, source has {want.model or 'C'}"]
    if got.nets != want.nets:
        errors.append(f"{name}: nets '{' '.join(got.nets)}', source has '{' '.join(want.nets)}'")
    if want.is_capacitor and got.value != want.value:
        errors.append(f"{name}: value {got.value}, source has {want.value}")
    for key in JUNCTION_PARAMS:
        if key in got.params:
            errors.append(f"{name}: carries {key}={got.params[key]}, "
                          "junction areas must come from the model")
    model = model_of(want)
    for key in COMPARED_PARAMS:
        if key not in model.params:
            continue
        wanted = parameter(want, key)
        value = got.params.get(key, "")
        if value != wanted:
            errors.append(f"{name}: {key}={value or '(missing)'}, source has {key}={wanted}")
    return errors


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write xschem schematics from source netlists and check xschem netlists.")
    parser.add_argument("files", nargs="*", help="SOURCE, or NETLIST SOURCE with --check")
    parser.add_argument("-o", "--output", help="schematic to write (NAME.sch)")
    parser.add_argument("--all", action="store_true", help="convert every SRC/*.spice into OUT")
    parser.add_argument("--src", default=str(ROOT / "xschem" / "src"))
    parser.add_argument("--out", default=str(ROOT / "xschem"))
    parser.add_argument("--check", action="store_true", help="compare NETLIST with SOURCE")
    args = parser.parse_args(argv)

    try:
        if args.check:
            if len(args.files) != 2:
                parser.error("--check takes NETLIST SOURCE")
            netlist, source = args.files
            cell, errors = compare(netlist, source)
            if errors:
                for error in errors:
                    print(f"{netlist}: {error}", file=sys.stderr)
                print(f"{netlist}: {len(errors)} difference(s) from {source}", file=sys.stderr)
                return 1
            print(f"{netlist}: matches {source} ({len(cell.devices)} devices, "
                  f"{len(wire_loads(cell))} wire loads)")
            return 0

        if args.all:
            if args.files or args.output:
                parser.error("--all takes no files")
            sources = sorted(Path(args.src).glob("*.spice"))
            if not sources:
                print(f"no sources in {args.src}", file=sys.stderr)
                return 1
            for source in sources:
                print(generate(source, Path(args.out) / f"{source.stem}.sch"))
            return 0

        if len(args.files) != 1:
            parser.error("give one SOURCE, or use --all or --check")
        source = args.files[0]
        output = args.output or str(Path(args.out) / (Path(source).stem + ".sch"))
        print(generate(source, output))
        return 0
    except (SourceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
