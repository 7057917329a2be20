import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from liftslew import netlist
from liftslew.errors import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CASE = CASES / "netlist_cell.spice"
CELL = "netlist_cell"
CELLS = ["lift_ota", "lift_ota_rfc", "lift_bias", "lift_cascode", "lift_feedback", "lift_sample"]
SUPPLIES = {"VDD", "VSS"}

# device terminals that count for the wire-load estimate
COUNTED = {"sg13_lv_nmos": 3, "sg13_lv_pmos": 3, "rppd": 2, "cap_cmim": 2}


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


def output_of(result):
    return f"exit {result.returncode}\n{result.stdout}\n{result.stderr}"


def edited(tmp_path, old, new, source=CASE):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# reading

def test_read_subckt_known_cell():
    cell = netlist.read_subckt(CASE, CELL)
    assert cell.name == CELL
    assert cell.ports == ["INP", "OUT", "VSS"]
    assert list(cell.devices) == ["xm1", "xr1", "xc1", "cl1"]
    transistor = cell.devices["xm1"]
    assert transistor.nets == ["mid", "INP", "VSS", "VSS"]
    assert transistor.model == "sg13_lv_nmos"
    assert transistor.params == {"w": "4u", "l": "1u", "ng": "2", "m": "1"}
    resistor = cell.devices["xr1"]
    assert resistor.nets == ["mid", "OUT", "VSS"]
    assert resistor.params == {"w": "0.5u", "l": "20u", "m": "1", "b": "0"}
    load = cell.devices["cl1"]
    assert (load.nets, load.model, load.value) == (["OUT", "VSS"], "", "5f")


def test_read_subckt_needs_a_name_among_several():
    with pytest.raises(NetlistError, match="2 subcircuits"):
        netlist.read_subckt(CASE)
    assert netlist.read_subckt(CASE, "other").ports == ["A", "B"]


@pytest.mark.parametrize("path, name, message", [
    (CASES / "netlist_cut.spice", CELL, "has no .ends"),
    (CASES / "missing.spice", CELL, "no such file"),
    (CASE, "lift_ota", "no .subckt lift_ota"),
])
def test_read_subckt_fails_on_bad_input(path, name, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_subckt(path, name)


@pytest.mark.parametrize("old, new, message", [
    ("ng=2 m=1", "ng=2 m=1 w", "'w' after the parameters"),
    ("ng=2", "ng=", "malformed parameter"),
    ("CL1 OUT VSS 5f", "CL1 OUT 5f", "two nets and a value"),
    ("XC1 INP OUT", "XM1 INP OUT", "XM1 appears twice"),
])
def test_read_subckt_fails_on_garbled_lines(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_subckt(edited(tmp_path, old, new), CELL)


# comparing

def test_equal_copy_has_no_differences(tmp_path):
    renamed = edited(tmp_path, ".subckt netlist_cell", ".subckt netlist_copy")
    copy = netlist.read_subckt(renamed, "netlist_copy")
    assert netlist.differences(copy, netlist.read_subckt(CASE, CELL)) == []


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_nmos w=4u", "sg13_lv_nmos w=5u", "XM1: w=5u, the cell has w=4u"),
    ("XM1 mid INP", "XM1 INP mid", "XM1: nets 'INP mid VSS VSS', the cell has 'mid INP VSS VSS'"),
    ("l=20u m=1 b=0", "l=20u m=1 b=1", "XR1: b=1, the cell has b=0"),
    ("m=1 b=0", "b=0", "XR1: m=(missing), the cell has m=1"),
    ("VSS 5f", "VSS 2f", "CL1: value 2f, the cell has 5f"),
    ("sg13_lv_nmos w=4u", "sg13_lv_pmos w=4u", "XM1: model sg13_lv_pmos, the cell has sg13_lv_nmos"),
    ("INP OUT VSS\n", "OUT INP VSS\n", "ports are 'OUT INP VSS', the cell has 'INP OUT VSS'"),
    ("CL1 OUT VSS 5f m=1\n", "", "CL1: missing from the copy"),
    ("CL1 OUT VSS 5f m=1\n", "CL1 OUT VSS 5f m=1\nCL2 OUT VSS 5f m=1\n", "CL2: not in the cell"),
])
def test_differences_name_each_change(tmp_path, old, new, message):
    cell = netlist.read_subckt(CASE, CELL)
    copy = netlist.read_subckt(edited(tmp_path, old, new), CELL)
    assert message in netlist.differences(copy, cell)
    assert netlist.differences(cell, cell) == []


def test_auto_named_nets():
    cell = netlist.read_subckt(CASE, CELL)
    assert netlist.auto_named_nets(cell) == []
    cell.devices["xc1"].nets = ["INP", "net1"]
    cell.devices["cl1"].nets = ["#net2", "VSS"]
    assert netlist.auto_named_nets(cell) == ["#net2", "net1"]


# the make rule that netlists a schematic

@pytest.fixture(scope="module")
def tools():
    # a missing tool must fail the tests, never skip them
    for name in ("xschem", "make"):
        assert shutil.which(name), f"{name} is not installed"


def make_netlist(workdir, schematic_dir, target, **variables):
    # an empty HOME matches CI, where no .xschem folder exists yet
    home = workdir / "home"
    home.mkdir(exist_ok=True)
    settings = [f"{key}={value}" for key, value in variables.items()]
    return run(["make", "-C", str(ROOT), f"SCH_DIR={schematic_dir}",
                f"SPICE_DIR={target.parent}", *settings, str(target)],
               env=dict(os.environ, HOME=str(home)))


@pytest.fixture(scope="module")
def drawn_cell(tools, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("cell")
    target = workdir / "spice" / f"{CELL}.spice"
    result = make_netlist(workdir, CASES, target)
    assert result.returncode == 0, output_of(result)
    return target


def test_drawn_cell_gives_its_netlist(drawn_cell):
    made = netlist.read_subckt(drawn_cell, CELL)
    assert netlist.differences(made, netlist.read_subckt(CASE, CELL)) == []
    text = drawn_cell.read_text()
    assert not re.search(r"^\.end$", text, re.M)
    assert not re.search(r"\b(as|ad|ps|pd)=", text)


def test_symbol_sets_the_port_order(drawn_cell):
    # the schematic places VSS's pin first, the symbol lists it last
    sheet = (CASES / f"{CELL}.sch").read_text()
    assert re.findall(r"lab=(\w+)\}", sheet)[:3] == ["VSS", "INP", "OUT"]
    assert netlist.read_subckt(drawn_cell, CELL).ports == ["INP", "OUT", "VSS"]


def test_unwired_pin_gets_an_auto_name(tools, tmp_path):
    schematic_dir = tmp_path / "sch"
    schematic_dir.mkdir()
    shutil.copy(CASES / f"{CELL}.sym", schematic_dir)
    edited(schematic_dir, "N 250 -100 250 0 {}\n", "", source=CASES / f"{CELL}.sch")
    target = tmp_path / "spice" / f"{CELL}.spice"
    result = make_netlist(tmp_path, schematic_dir, target)
    assert result.returncode == 0, output_of(result)
    made = netlist.read_subckt(target, CELL)
    assert netlist.auto_named_nets(made) == ["net1"]
    assert made.devices["xc1"].nets == ["INP", "net1"]


def test_netlist_rule_fails_on_xschem_error(tools, tmp_path):
    # an output pin with nothing driving it is an xschem netlist error
    schematic_dir = tmp_path / "sch"
    schematic_dir.mkdir()
    (schematic_dir / "undriven.sch").write_text(
        "v {xschem version=3.4.7 file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {devices/opin.sym} 0 0 0 0 {name=p1 lab=OUT}\n"
        "C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=OUT}\n")
    target = tmp_path / "spice" / "undriven.spice"
    result = make_netlist(tmp_path, schematic_dir, target)
    assert result.returncode != 0, output_of(result)
    assert "xschem failed" in result.stderr
    assert not target.exists()


FAKE_XSCHEM = """#!/bin/sh
while [ $# -gt 0 ]; do
  case "$1" in
    -o) directory=$2; shift ;;
    -N) name=$2; shift ;;
  esac
  shift
done
printf "$FAKE_NETLIST" > "$directory/$name"
"""


@pytest.mark.parametrize("content", [
    "",
    ".subckt netlist_cell INP OUT VSS\\nXM1 a b c d sg13_lv_nmos w=1u\\n",
    ".subckt netlist_cell INP OUT VSS\\n.ends\\n.subckt other A\\nCW_A A VSS 2f\\n",
    ".subckt other INP OUT VSS\\n.ends\\n",
])
def test_netlist_rule_rejects_incomplete_netlist(tools, tmp_path, content):
    fake = tmp_path / "xschem"
    fake.write_text(FAKE_XSCHEM)
    fake.chmod(0o755)
    schematic_dir = tmp_path / "sch"
    schematic_dir.mkdir()
    (schematic_dir / f"{CELL}.sch").write_text("")
    target = tmp_path / "spice" / f"{CELL}.spice"
    home = tmp_path / "home"
    home.mkdir()
    result = run(["make", "-C", str(ROOT), f"XSCHEM={fake}", f"SCH_DIR={schematic_dir}",
                  f"SPICE_DIR={target.parent}", str(target)],
                 env=dict(os.environ, HOME=str(home), FAKE_NETLIST=content))
    assert result.returncode != 0, output_of(result)
    assert "netlist is empty or cut short" in result.stderr
    assert not target.exists()
    assert not Path(f"{target}.part").exists()


# the leaf cells as make netlists them

def cell_netlist(cell):
    return netlist.read_subckt(ROOT / "build" / "spice" / f"{cell}.spice", cell)


def symbol_ports(path):
    pins = re.findall(r"^B 5 .*\{name=(\S+) .*sim_pinnumber=(\d+)", path.read_text(), re.M)
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


def device_terminals(cell):
    counts = {}
    for device in cell.devices.values():
        if not device.model:
            continue
        if device.model not in COUNTED:
            raise AssertionError(f"{device.name}: no terminal count for {device.model}")
        for net in device.nets[:COUNTED[device.model]]:
            counts[net] = counts.get(net, 0) + 1
    return counts


@pytest.mark.parametrize("cell", CELLS)
def test_cell_ports_follow_its_symbol(cell):
    ports = symbol_ports(ROOT / "xschem" / f"{cell}.sym")
    assert len(ports) >= 5
    assert cell_netlist(cell).ports == ports


def test_feedback_ports():
    assert cell_netlist("lift_feedback").ports == ["INN", "OUT", "RST", "VDD", "VSS"]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_has_every_pin_wired(cell):
    made = cell_netlist(cell)
    assert netlist.auto_named_nets(made) == []
    counts = device_terminals(made)
    lonely = [net for net, count in counts.items() if count < 2 and net not in made.ports]
    assert lonely == []


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell != "lift_ota"])
def test_wire_loads_follow_the_estimate(cell):
    # 1 fF for each MOS drain, gate and source and each resistor or MIM end, at least 2 fF
    made = cell_netlist(cell)
    loads = {device.nets[0]: (device.nets[1], device.value)
             for device in made.devices.values() if device.name.startswith("CW_")}
    expected = {net: ("VSS", f"{max(2, count)}f")
                for net, count in device_terminals(made).items() if net not in SUPPLIES}
    assert loads == expected


def test_lift_ota_has_no_wire_loads():
    # its layout is drawn, and LVS compares devices only
    made = cell_netlist("lift_ota")
    assert [device.name for device in made.devices.values() if not device.model] == []
    assert len(made.devices) == 17
