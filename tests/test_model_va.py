import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from liftslew.model import response, static_error
from liftslew.waveform import load

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lift_ota.osdi"
VALUE = re.compile(r"^(\w+) = (\S+)$")
TROUBLE = re.compile(r"^\s*(error|fatal|warning)|timestep too small|simulation interrupted", re.IGNORECASE)


def card(name="ota", **parameters):
    values = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name} lift_ota_va {values}".rstrip()


def simulate(folder, name, circuit, control, names=()):
    assert OSDI.is_file(), f"{OSDI} is missing, run make model"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # an empty init folder keeps a user's .spiceinit out of the run
    init = folder / "init"
    init.mkdir(exist_ok=True)
    lines = [f"* lift_ota_va {name}", ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=10"]
    lines += control + [".endc"] + circuit + [".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    result = subprocess.run(
        [ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=30
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    assert not trouble, output

    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    missing = [vector for vector in names if vector not in values]
    assert not missing, f"{', '.join(missing)} not printed\n{output}"
    return values


def knee_terms(vout0, vdd=1.2, headroom_top=0.2, headroom_bottom=0.2, vsoft=0.05):
    """Growth of the output conductance at vout0 over 1/rout."""
    return math.exp((vout0 - vdd + headroom_top) / vsoft) + math.exp((headroom_bottom - vout0) / vsoft)


# dc gain and output level

# the knees of the first case lie far enough away to leave 60 dB
DC_CASES = [
    dict(gm=100e-6, rout=10e6, vos=3e-3, vout0=0.55, vsoft=0.01),
    dict(gm=40e-6, rout=2.5e6, vos=-2e-3, vout0=0.7, headroom_top=0.3, headroom_bottom=0.15),
]


@pytest.mark.parametrize("model", DC_CASES)
def test_dc_gain_and_level(tmp_path, model):
    circuit = [
        "vdd vdd 0 1.2",
        f"vinp inp 0 dc {0.6 - model['vos']:.10g} ac 1",
        "vinn inn 0 0.6",
        "n1 inp inn out vdd 0 ota",
        "cl out 0 1p",
        card(**model),
    ]
    control = [
        "op",
        "let out_level = v(out)",
        "print out_level",
        "ac lin 1 1 1",
        "let gain_db = db(v(out))",
        "let gain_phase = ph(v(out))",
        "print gain_db gain_phase",
    ]
    values = simulate(tmp_path, "dc", circuit, control, ("out_level", "gain_db", "gain_phase"))

    knees = knee_terms(
        model["vout0"], headroom_top=model.get("headroom_top", 0.2),
        headroom_bottom=model.get("headroom_bottom", 0.2), vsoft=model.get("vsoft", 0.05),
    )
    expected = 20 * math.log10(model["gm"] * model["rout"] / (1 + knees))
    assert values["out_level"] == pytest.approx(model["vout0"], abs=1e-7)
    assert values["gain_db"] == pytest.approx(expected, abs=1e-4)
    assert abs(values["gain_phase"]) < 1e-3


# small-signal response

@pytest.mark.parametrize("gm, load, cout", [(100e-6, 1e-12, 0.0), (40e-6, 0.5e-12, 0.1e-12)])
def test_unity_gain_frequency(tmp_path, gm, load, cout):
    circuit = [
        "vdd vdd 0 1.2",
        "vinp inp 0 dc 0.6 ac 1",
        "vinn inn 0 0.6",
        "n1 inp inn out vdd 0 ota",
        f"cl out 0 {load:.10g}",
        card(gm=gm, rout=10e6, cout=cout, fz=1e12, fp=1e12, f2=1e12),
    ]
    control = ["ac dec 200 100k 1g", "meas ac unity when vdb(out)=0", "print unity"]
    values = simulate(tmp_path, "unity", circuit, control, ("unity",))
    assert values["unity"] == pytest.approx(gm / (2 * math.pi * (load + cout)), rel=0.002)


# an instance with the pair against its twin without it, whose ratio far
# above both corners is fp/fz
@pytest.mark.parametrize("fz, fp", [(4e6, 20e6), (20e6, 4e6)])
def test_pair_gain_above_both(tmp_path, fz, fp):
    circuit = [
        "vdd vdd 0 1.2",
        "vinp inp 0 dc 0.6 ac 1",
        "vinn inn 0 0.6",
        "n1 inp inn out_pair vdd 0 pair",
        "n2 inp inn out_single vdd 0 single",
        "c1 out_pair 0 1p",
        "c2 out_single 0 1p",
        card("pair", fz=fz, fp=fp, f2=1e12),
        card("single", fz=fp, fp=fp, f2=1e12),
    ]
    control = ["ac lin 1 1g 1g", "let ratio = mag(v(out_pair) / v(out_single))", "print ratio"]
    values = simulate(tmp_path, "pair", circuit, control, ("ratio",))
    assert values["ratio"] == pytest.approx(fp / fz, rel=0.002)


def test_response_matches_the_fit(tmp_path):
    gm, rout, cout, fz, fp, f2 = 85e-6, 12e6, 70e-15, 9e6, 25e6, 150e6
    load_capacitance = 0.5e-12
    circuit = [
        "vdd vdd 0 1.2",
        "vinp inp 0 dc 0.6 ac 1",
        "vinn inn 0 0.6",
        "n1 inp inn out vdd 0 ota",
        f"cl out 0 {load_capacitance:.10g}",
        card(gm=gm, rout=rout, cout=cout, fz=fz, fp=fp, f2=f2, vsoft=0.01),
    ]
    control = [
        "ac dec 10 1k 1g",
        "let gain_re = real(v(out))",
        "let gain_im = imag(v(out))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata response.dat gain_re gain_im",
    ]
    simulate(tmp_path, "response", circuit, control)
    table = load(tmp_path, "response.dat", ("frequency", "gain_re", "gain_im"))
    gain = table["gain_re"] + 1j * table["gain_im"]
    expected = response(table["frequency"], load_capacitance, gm, rout, cout, fz, fp, f2)
    assert table["frequency"].size == 61
    assert np.abs(gain) == pytest.approx(np.abs(expected), rel=1e-4)
    assert np.angle(gain, deg=True) == pytest.approx(np.angle(expected, deg=True), abs=0.01)


# output current into a held OUT

@pytest.mark.parametrize("isource, isink", [(31e-6, 12e-6), (12e-6, 31e-6)])
def test_current_limits(tmp_path, isource, isink):
    gm = 1e-3
    circuit = [
        "vdd vdd 0 1.2",
        "vinp inp inn dc 0",
        "vinn inn 0 0.6",
        "n1 inp inn out vdd 0 ota",
        "vhold out 0 0.6",
        card(gm=gm, isource=isource, isink=isink),
    ]

    # the holding source reads positive when the model drives current into it
    control = ["dc vinp -0.5 0.5 0.005", "let level = v(inp) - v(inn)", "let source = i(vhold)"]
    names = []
    for label, index in (("low", 0), ("small_low", 99), ("small_high", 101), ("high", 200)):
        control.append(f"let level_{label} = level[{index}]")
        control.append(f"let source_{label} = source[{index}]")
        control.append(f"print level_{label} source_{label}")
        names += [f"level_{label}", f"source_{label}"]
    values = simulate(tmp_path, "limits", circuit, control, names)

    assert values["level_high"] == pytest.approx(0.5)
    assert values["level_low"] == pytest.approx(-0.5)
    assert values["source_high"] == pytest.approx(isource, rel=1e-6)
    assert values["source_low"] == pytest.approx(-isink, rel=1e-6)
    for label in ("small_low", "small_high"):
        drive = gm * values[f"level_{label}"]
        limit = isource if drive > 0 else isink
        assert values[f"source_{label}"] == pytest.approx(limit * math.tanh(drive / limit), rel=1e-6)


# swing

def test_swing_follows_static_error(tmp_path):
    model = dict(gm=100e-6, rout=10e6, vos=0.5e-3, vout0=0.6, headroom_top=0.25, headroom_bottom=0.15, vsoft=0.04)

    # limits far above the drive keep tanh linear, and tight tolerances keep
    # the solver's voltage error (1 mV by default) off the knees' steep slope
    circuit = [
        ".options reltol=1e-9 vntol=1e-12 abstol=1e-18",
        "vdd vdd 0 1.2",
        "vinp inp inn dc 0",
        "vinn inn 0 0.6",
        "n1 inp inn out vdd 0 ota",
        "cl out 0 1p",
        card(isource=1, isink=1, **model),
    ]
    control = [
        "dc vinp -4m 3m 0.1m",
        "let out_level = v(out)",
        "let difference = v(inn) - v(inp)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata static.dat out_level difference",
    ]
    simulate(tmp_path, "static", circuit, control)
    table = load(tmp_path, "static.dat", ("out_level", "difference"))
    level = table["out_level"]
    assert level.min() < model["headroom_bottom"] - 2 * model["vsoft"]
    assert level.max() > 1.2 - model["headroom_top"] + 2 * model["vsoft"]
    expected = static_error(
        level, model["gm"], model["vos"], model["rout"], 1.2 - model["headroom_top"],
        model["headroom_bottom"], model["vsoft"], vout0=model["vout0"],
    )

    # the rail clamp's current, 10 mS over a 10 mV knee at each rail
    rail = 10e-3 * 10e-3 * (np.logaddexp(0, (level - 1.2) / 10e-3) - np.logaddexp(0, -level / 10e-3))
    assert table["difference"] == pytest.approx(expected - rail / model["gm"], abs=1e-9)


# near the model bench's fit at typ
SWING_CASES = {
    "defaults": {},
    "typ_fit": dict(
        gm=451e-6, rout=6.3e6, isource=46e-6, isink=36e-6, headroom_top=0.319,
        headroom_bottom=0.217, vsoft=0.061,
    ),
}


@pytest.mark.parametrize("case", sorted(SWING_CASES))
def test_swing_holds_out_inside_supply(tmp_path, case):
    circuit = [
        "vdd vdd 0 1.2",
        "vinp inp inn dc 0.3",
        "vinn inn 0 0.6",
        "n1 inp inn out vdd 0 ota",
        "cl out 0 1p",
        card(**SWING_CASES[case]),
    ]
    control = [
        "op", "let out_high = v(out)", "print out_high",
        "alter vinp dc=-0.3",
        "op", "let out_low = v(out)", "print out_low",
    ]
    values = simulate(tmp_path, "swing", circuit, control, ("out_high", "out_low"))
    assert 0.9 < values["out_high"] < 1.2
    assert 0 < values["out_low"] < 0.3


# inputs

# unequal drives at the two inputs tell their capacitances apart
@pytest.mark.parametrize("ibias", [0.4e-9, -0.25e-9])
def test_input_bias_and_capacitance(tmp_path, ibias):
    cin = 44e-15
    circuit = [
        "vdd vdd 0 1.2",
        "vinp inp 0 dc 0.62 ac 2",
        "vinn inn 0 dc 0.55 ac 1",
        "n1 inp inn out vdd 0 ota",
        "cl out 0 1p",
        card(ibias=ibias, cin=cin),
    ]
    control = [
        "op",
        "let into_inp = -i(vinp)",
        "let into_inn = -i(vinn)",
        "print into_inp into_inn",
        "ac lin 1 1meg 1meg",
        "let susceptance_inp = -imag(i(vinp)) / 2",
        "let susceptance_inn = -imag(i(vinn))",
        "let conductance = abs(real(i(vinp))) + abs(real(i(vinn)))",
        "print susceptance_inp susceptance_inn conductance",
    ]
    names = ("into_inp", "into_inn", "susceptance_inp", "susceptance_inn", "conductance")
    values = simulate(tmp_path, "inputs", circuit, control, names)
    assert values["into_inp"] == pytest.approx(ibias, rel=1e-6)
    assert values["into_inn"] == pytest.approx(ibias, rel=1e-6)
    for name in ("susceptance_inp", "susceptance_inn"):
        assert values[name] / (2 * math.pi * 1e6) == pytest.approx(cin, rel=1e-6)
    assert values["conductance"] < 1e-15
