import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from liftslew import post
from liftslew.errors import MeasurementError
from liftslew.waveform import load

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lift_ota.osdi"
AC_DECK = ROOT / "benches" / "model_ac.sp"
LIMIT_DECK = ROOT / "benches" / "model_limits.sp"
CYCLE_DECK = ROOT / "benches" / "cycle.sp"

# the model_ac testbench's loads, and the band that the fit weighs: above
# about three times the crossover the transistors' response is set by
# feedthrough at -40 dB, which no settling figure sees
BENCH_LOADS = (0.5e-12, 2e-12)
FIT_BAND = (1e4, 1.2e8)
INPUT_CAPACITANCE_AT = 1e6

# the offset and the output's zero current are taken at this level
OUT_LEVEL = 0.6
KNEE_INSIDE = 5e-3

# The pair's zero is kept within a decade of its pole. A response with no
# pair in the band then takes it as a pole with a zero a decade above.
PAIR_BOUNDS = (1e4, 1e10)
PAIR_RATIO = (0.1, 10.0)
POLE_BOUNDS = (1e6, 1e11)
FIT_EVALUATIONS = 3000

MODEL_NAME = "lift_ota_va"
SIMULATION_TIMEOUT = 1800


@dataclass(frozen=True)
class Parameters:
    vos: float
    cin: float
    ibias: float
    gm: float
    rout: float
    vout0: float
    cout: float
    fz: float
    fp: float
    f2: float
    isource: float
    isink: float
    headroom_top: float
    headroom_bottom: float
    vsoft: float

    def card(self, name):
        values = " ".join(f"{key}={value:.8g}" for key, value in self.__dict__.items())
        return f".model {name} {MODEL_NAME} {values}"

    def without_pair(self):
        return replace(self, fz=self.fp)


# open-loop response

def response(frequency, load, gm, rout, cout, fz, fp, f2):
    """Open-loop gain of the model into a load capacitance."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    dominant = 1 / (rout * (load + cout))
    pair = (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))
    return gm * rout * pair / (1 + s / dominant) / (1 + s / (2 * np.pi * f2))


def fit_response(frequency, gains, loads=BENCH_LOADS, band=FIT_BAND, pair=True):
    """Least-squares fit of gm, rout, cout, the pair and the second pole to
    the open-loop gains measured into each load. Returns the parameters and
    the worst error in the band (dB, degrees)."""
    frequency = np.asarray(frequency, dtype=float)
    gains = [np.asarray(gain, dtype=complex) for gain in gains]
    if len(gains) != len(loads):
        raise MeasurementError(f"{len(gains)} responses for {len(loads)} loads")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than 10 frequencies lie in the fit band {band[0]:.3g} to {band[1]:.3g} Hz")
    for gain in gains:
        if gain.shape != frequency.shape or not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise MeasurementError("an open-loop response is missing points, NaN or zero")

    # starting point from the light load's dc gain and crossover
    dc_gain = abs(gains[0][0])
    if not dc_gain > 1:
        raise MeasurementError(f"open-loop dc gain {dc_gain:.4g} is not above 1")
    crossover = _crossover(frequency, gains[0])
    gm_start = 2 * np.pi * crossover * loads[0]
    start = [gm_start, dc_gain / gm_start, 0.05 * loads[0], 3 * crossover]

    def unpack(values):
        values = np.exp(values)
        if pair:
            gm, rout, cout, fp, ratio, f2 = values
            fz = fp * ratio
        else:
            gm, rout, cout, f2 = values
            fz = fp = 1.0
        return gm, rout, cout, fz, fp, f2

    def residual(values):
        parameters = unpack(values)
        errors = [
            np.log(response(frequency[inside], load, *parameters) / gain[inside])
            for load, gain in zip(loads, gains)
        ]
        errors = np.concatenate(errors)
        return np.concatenate([errors.real, errors.imag])

    # the pair can sit anywhere in the band, so a few starting points are tried
    limits = [(1e-9, 1.0), (1e2, 1e12), (1e-18, 1e-10)]
    if pair:
        starts = [
            start[:3] + [pole, ratio, start[3]]
            for pole in (0.3 * crossover, crossover, 3 * crossover)
            for ratio in (0.5, 2.0)
        ]
        limits += [PAIR_BOUNDS, PAIR_RATIO, POLE_BOUNDS]
    else:
        starts = [start]
        limits += [POLE_BOUNDS]
    lower, upper = (np.log([limit[side] for limit in limits]) for side in (0, 1))

    best = None
    for values in starts:
        values = np.clip(np.log(values), np.array(lower) + 1e-9, np.array(upper) - 1e-9)
        result = least_squares(residual, values, bounds=(lower, upper), max_nfev=FIT_EVALUATIONS)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise MeasurementError(f"open-loop fit did not converge ({best.message})")

    parameters = unpack(best.x)
    error = residual(best.x)
    half = error.size // 2
    worst_db = float(np.max(np.abs(error[:half])) * 20 / np.log(10))
    worst_degrees = float(np.degrees(np.max(np.abs(error[half:]))))
    return parameters, worst_db, worst_degrees


def _crossover(frequency, gain):
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] < 1 or below.size == 0:
        raise MeasurementError("open-loop gain does not cross unity inside the sweep")
    index = int(below[0])
    fraction = -np.log(magnitude[index - 1]) / np.log(magnitude[index] / magnitude[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def input_capacitance(frequency, admittance, at=INPUT_CAPACITANCE_AT):
    """Capacitance of INN from the current that its drive source delivers,
    which ngspice reads as negative."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"input admittance is not swept at {at:.3g} Hz")
    susceptance = np.interp(np.log(at), np.log(frequency), -admittance.imag)
    capacitance = susceptance / (2 * np.pi * at)
    if not 0 < capacitance < 1e-12:
        raise MeasurementError(f"input capacitance {capacitance:.4g} F is not that of a gate")
    return float(capacitance)


# static transfer

def static_error(level, gm, vos, rout, vtop, vbottom, vsoft, vout0=OUT_LEVEL):
    """V(INN) - V(INP) that holds OUT at each level in the model."""
    level = np.asarray(level, dtype=float)
    current = (level - vout0) / rout
    current = current + vsoft / rout * (np.exp((level - vtop) / vsoft) - np.exp((vout0 - vtop) / vsoft))
    current = current - vsoft / rout * (np.exp((vbottom - level) / vsoft) - np.exp((vbottom - vout0) / vsoft))
    return vos - current / gm


def fit_static(level, difference, gm, vdd, vss=0.0, vout0=OUT_LEVEL):
    """Fit the offset, the output resistance and the swing's knees to the
    input difference that holds OUT at each level."""
    level = np.asarray(level, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if level.shape != difference.shape or level.size < 8:
        raise MeasurementError("the static transfer needs at least 8 levels")
    if not (level.min() < vout0 < level.max()):
        raise MeasurementError(f"the static transfer does not span OUT = {vout0} V")
    if not gm > 0:
        raise MeasurementError("transconductance must be positive")

    # the slope at vout0 starts the output resistance
    order = np.argsort(level)
    level, difference = level[order], difference[order]
    slope = np.gradient(difference, level)
    slope_mid = float(np.interp(vout0, level, slope))
    rout_start = 1 / (gm * max(-slope_mid, 1e-7))
    vos_start = float(np.interp(vout0, level, difference))
    scale = 1e-6

    def unpack(values):
        vos, log_rout, vtop, vbottom, log_vsoft = values
        return vos, math.exp(log_rout), vtop, vbottom, math.exp(log_vsoft)

    def residual(values):
        return (static_error(level, gm, *unpack(values), vout0=vout0) - difference) / scale

    # the model takes both knees strictly inside the supply
    start = [vos_start, math.log(rout_start), vss + vdd - 0.1, vss + 0.1, math.log(0.05)]
    lower = [-0.1, math.log(1e3), vout0 + 0.05, vss + KNEE_INSIDE, math.log(0.003)]
    upper = [0.1, math.log(1e12), vss + vdd - KNEE_INSIDE, vout0 - 0.05, math.log(1.0)]
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise MeasurementError(f"static fit did not converge ({result.message})")
    vos, rout, vtop, vbottom, vsoft = unpack(result.x)
    worst = float(np.max(np.abs(result.fun)) * scale)
    return vos, rout, vtop, vbottom, vsoft, worst


def input_bias(level, current, vout0=OUT_LEVEL):
    """Current into INN with OUT at vout0, gate leakage of the input pair."""
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    if level.shape != current.shape or level.size < 2:
        raise MeasurementError("the input current needs at least 2 levels")
    order = np.argsort(level)
    if not level[order[0]] <= vout0 <= level[order[-1]]:
        raise MeasurementError(f"the input current is not swept through OUT = {vout0} V")
    bias = float(np.interp(vout0, level[order], current[order]))

    # a gate draws picoamperes, a connection error draws far more
    if not abs(bias) < 1e-9:
        raise MeasurementError(f"input current {bias:.4g} A is not a gate's leakage")
    return bias


# current limits

def current_limits(difference, source):
    """Largest current that the OTA drives out of OUT and into it."""
    difference = np.asarray(difference, dtype=float)
    source = np.asarray(source, dtype=float)
    if difference.shape != source.shape or difference.size < 3:
        raise MeasurementError("the current sweep needs at least 3 points")
    if not (difference.min() < 0 < difference.max()):
        raise MeasurementError("the current sweep must overdrive both ways")
    driven = source[difference > 0]
    sunk = -source[difference < 0]
    isource, isink = float(driven.max()), float(sunk.max())
    if not (isource > 0 and isink > 0):
        raise MeasurementError(
            f"the OTA does not both source and sink current ({isource:.4g} A, {isink:.4g} A)"
        )
    return isource, isink


# runs

class Corner:
    def __init__(self, directory, header, netlist, vdd):
        self.directory = Path(directory)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist).read_text()
        self.vdd = vdd

    def deck(self, deck, title, cells, osdi=None):
        body = Path(deck).read_text().splitlines()[1:]
        lines = [f"* liftslew model: {title}", self.header.rstrip()]
        if osdi is not None:
            lines += [".control", f"pre_osdi {osdi}", ".endc"]
        lines.append(f".include {cells}")
        lines += [line.replace("$ROOT", str(ROOT)) for line in body]
        return "\n".join(lines) + "\n"

    def start(self, name, deck, cells, osdi=None):
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(self.deck(deck, name, cells, osdi))
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
        return name, folder, process, log

    def finish(self, started):
        name, folder, process, log = started
        try:
            code = process.wait(timeout=SIMULATION_TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        trouble = [
            line for line in text.splitlines()
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
            or "timestep too small" in line.lower()
            or "simulation interrupted" in line.lower()
        ]
        if code != 0 or trouble:
            reason = "timed out" if code is None else f"exit {code}"
            detail = "; ".join(trouble[:3])
            raise MeasurementError(f"{name}: ngspice failed ({reason}) {detail}".rstrip())
        return folder


def model_netlist(netlist, parameters, cell="lift_ota"):
    """The cells with the named OTA replaced by the Verilog-A model."""
    lines = netlist.splitlines()
    start = [
        index for index, line in enumerate(lines)
        if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell
    ]
    if len(start) != 1:
        raise MeasurementError(f"the netlist defines {cell} {len(start)} times, once is expected")
    first = start[0]
    ports = lines[first].split()[2:]
    if ports != ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VCN", "VCP"]:
        raise MeasurementError(f"{cell} has the ports {' '.join(ports)}")
    end = None
    for index in range(first + 1, len(lines)):
        word = lines[index].split()[:1]
        if word and word[0].lower() == ".subckt":
            break
        if word and word[0].lower() == ".ends":
            end = index
            break
    if end is None:
        raise MeasurementError(f"{cell} has no .ends before the next subcircuit or the end")
    model = [
        f"* {cell}: the Verilog-A model",
        f".subckt {cell} VDD VSS INP INN OUT VBN VCN VCP",
        "nota INP INN OUT VDD VSS lift_ota_fit",
        ".ends",
        parameters.card("lift_ota_fit"),
    ]
    return "\n".join(lines[:first] + model + lines[end + 1:]) + "\n"


def settling(folder, vdd):
    args = argparse.Namespace(dir=folder, vdd=str(vdd))
    figures = dict(post.cycle(args))
    return figures["settle_up_ns"], figures["settle_down_ns"]


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasurementError(f"transistor settling time {transistors:.4g} ns is not positive")
    return (model - transistors) / transistors * 100


def fit(corner, folder_ac, folder_limits):
    """Model parameters from the block testbenches' data, with the figures
    of the fit."""
    ac = load(folder_ac, "model_ac.dat", ("frequency", "light_re", "light_im", "heavy_re", "heavy_im", "input_re", "input_im"))
    frequency = ac["frequency"]
    gains = [ac["light_re"] + 1j * ac["light_im"], ac["heavy_re"] + 1j * ac["heavy_im"]]
    (gm, _, cout, fz, fp, f2), fit_db, fit_degrees = fit_response(frequency, gains)
    cin = input_capacitance(frequency, ac["input_re"] + 1j * ac["input_im"])

    static = load(folder_ac, "model_static.dat", ("out_level", "input_difference", "input_current"))
    vos, rout, vtop, vbottom, vsoft, static_worst = fit_static(
        static["out_level"], static["input_difference"], gm, corner.vdd
    )
    ibias = input_bias(static["out_level"], static["input_current"])
    limits = load(folder_limits, "model_limits.dat", ("v-sweep", "source"))
    isource, isink = current_limits(limits["v-sweep"], limits["source"])

    fitted = Parameters(
        vos=vos, cin=cin, ibias=ibias, gm=gm, rout=rout, vout0=OUT_LEVEL, cout=cout, fz=fz, fp=fp, f2=f2,
        isource=isource, isink=isink, headroom_top=corner.vdd - vtop, headroom_bottom=vbottom, vsoft=vsoft,
    )

    # the pair left out, the rest fitted again
    (gm_single, _, cout_single, _, _, f2_single), single_db, single_degrees = fit_response(
        frequency, gains, pair=False
    )
    single = replace(fitted, gm=gm_single, cout=cout_single, f2=f2_single).without_pair()

    figures = [
        ("vos_mv", vos * 1e3),
        ("ibias_pa", ibias * 1e12),
        ("gm_us", gm * 1e6),
        ("rout_mohm", rout / 1e6),
        ("dc_gain_db", 20 * math.log10(gm * rout)),
        ("cout_ff", cout * 1e15),
        ("cin_ff", cin * 1e15),
        ("fz_mhz", fz / 1e6),
        ("fp_mhz", fp / 1e6),
        ("f2_mhz", f2 / 1e6),
        ("fit_error_db", fit_db),
        ("fit_error_deg", fit_degrees),
        ("without_pair_fit_error_db", single_db),
        ("without_pair_fit_error_deg", single_degrees),
        ("static_fit_error_uv", static_worst * 1e6),
        ("isource_ua", isource * 1e6),
        ("isink_ua", isink * 1e6),
        ("headroom_top_mv", fitted.headroom_top * 1e3),
        ("headroom_bottom_mv", fitted.headroom_bottom * 1e3),
        ("vsoft_mv", vsoft * 1e3),
    ]
    return fitted, single, figures


def fit_corner(corner, cells):
    """Run the block testbenches of the transistors and fit the model."""
    blocks = [corner.start(name, deck, cells) for name, deck in (("ac", AC_DECK), ("limits", LIMIT_DECK))]
    folder_ac, folder_limits = (corner.finish(block) for block in blocks)
    return fit(corner, folder_ac, folder_limits)


def run(directory, header, netlist, vdd):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: no compiled model, run make")
    corner = Corner(directory, header, netlist, vdd)
    cells = Path(netlist)

    # transistors: the cycle runs beside the block testbenches
    cycle = corner.start("cycle_transistors", CYCLE_DECK, cells)
    fitted, single, fit_figures = fit_corner(corner, cells)

    models = []
    for name, parameters in (("cycle_model", fitted), ("cycle_model_without_pair", single)):
        path = corner.directory / f"{name}.spice"
        path.write_text(model_netlist(corner.netlist, parameters))
        models.append(corner.start(name, CYCLE_DECK, path, OSDI))
    model_folders = [corner.finish(started) for started in models]
    transistor_folder = corner.finish(cycle)

    up, down = settling(transistor_folder, vdd)
    model_up, model_down = settling(model_folders[0], vdd)
    single_up, single_down = settling(model_folders[1], vdd)
    return [
        ("settle_up_err_pct", error_pct(model_up, up)),
        ("settle_down_err_pct", error_pct(model_down, down)),
        ("settle_up_err_without_pair_pct", error_pct(single_up, up)),
        ("settle_down_err_without_pair_pct", error_pct(single_down, down)),
        ("settle_up_ns", up),
        ("settle_down_ns", down),
        ("model_settle_up_ns", model_up),
        ("model_settle_down_ns", model_down),
        ("model_without_pair_settle_up_ns", single_up),
        ("model_without_pair_settle_down_ns", single_down),
    ] + fit_figures


def command_main(prog, description, run_corner, argv=None):
    """Shared entry of the command benches: run one corner from signoff's
    environment and print its figures, or exit 1."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=description)
    parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set, run under signoff")
        vdd = post.parse_number(os.environ["SIGNOFF_VDD"])
        figures = run_corner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except (MeasurementError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return command_main(
        "liftslew.model",
        "Fit the Verilog-A OTA to the transistors at one corner and compare the integrator's settling.",
        run, argv,
    )


if __name__ == "__main__":
    sys.exit(main())
