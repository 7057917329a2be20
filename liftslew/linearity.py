import sys
from pathlib import Path

import numpy as np

from liftslew import model, post
from liftslew.errors import MeasurementError
from liftslew.waveform import load, sample, window

DECK = model.ROOT / "benches" / "linearity.sp"

# the deck's sweep, one warm-up cycle ahead of the steps
CHARGE_FIRST = -200e-15
CHARGE_STEP = 10e-15
STEPS = 41
WARM_UP_CYCLES = 1

# the column current is piecewise linear and every corner of it is a
# breakpoint, so its integral over a cycle is exact up to the printed digits
CHARGE_TOLERANCE = 1e-18


def nominal_charges():
    return [CHARGE_FIRST + index * CHARGE_STEP for index in range(STEPS)]


def integral_nonlinearity(charges, levels):
    """Least-squares line of the output levels against the column charge, and
    the deviations from it in percent of the line's span over the sweep."""
    charges = np.asarray(charges, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if charges.ndim != 1 or levels.shape != charges.shape:
        raise MeasurementError(f"{charges.size} charges for {levels.size} levels")
    if charges.size < 3:
        raise MeasurementError("the straight line needs at least 3 points")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(levels))):
        raise MeasurementError("a charge or a level is NaN or infinite")
    if np.ptp(charges) == 0:
        raise MeasurementError("every point has the same charge")

    slope, intercept = np.polyfit(charges, levels, 1)
    span = abs(slope) * np.ptp(charges)

    # a fit through equal levels can keep a slope of rounding size
    if not np.ptp(levels) > 0 or not span > 0:
        raise MeasurementError("the level does not change with the charge")
    deviation = (levels - (slope * charges + intercept)) / span * 100
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "slope": float(slope),
        "intercept": float(intercept),
        "span": float(span),
        "deviation_pct": deviation,
        "inl_pct": float(abs(deviation[worst])),
        "inl_at": float(charges[worst]),
        "inl_high_pct": float(deviation.max()),
        "inl_low_pct": float(deviation.min()),
    }


def measure(folder, vdd):
    """Column charge of every step, with OUT just before the in-use edge and
    HOLD at the end of the hold phase, and VREF."""
    table = load(
        folder, "linearity.dat",
        ("time", "v(out)", "v(hold)", "v(vref)", "v(rst)", "v(smp)", "i(vsense)"),
    )
    t = table["time"]
    edge = post.in_use_edge()
    points = {"charge": [], "out": [], "hold": [], "vref": []}
    for index, nominal in enumerate(nominal_charges()):
        start = (WARM_UP_CYCLES + index) * post.CYCLE
        before_edge = start + edge - post.EDGE_LEAD
        read = start + post.HOLD_READ

        # SMP must have fallen at the in-use edge and RST must still be low
        tracking = sample(t, table["v(smp)"], before_edge)
        holding = sample(t, table["v(smp)"], read)
        resetting = sample(t, table["v(rst)"], read)
        if not (tracking > 0.9 * vdd and holding < 0.1 * vdd and resetting < 0.1 * vdd):
            raise MeasurementError(
                f"linearity.dat: step {index + 1} reads SMP {tracking:.4g} V before the in-use edge, "
                f"SMP {holding:.4g} V and RST {resetting:.4g} V at the read, the hold phase is expected"
            )

        times, current = window(t, table["i(vsense)"], start, start + post.CYCLE)
        charge = float(np.trapezoid(current, times))
        if abs(charge - nominal) > CHARGE_TOLERANCE:
            raise MeasurementError(
                f"linearity.dat: step {index + 1} delivers {charge * 1e15:.6g} fC, "
                f"the sweep expects {nominal * 1e15:.6g} fC"
            )
        points["charge"].append(charge)
        points["out"].append(sample(t, table["v(out)"], before_edge))
        points["hold"].append(sample(t, table["v(hold)"], read))
        points["vref"].append(sample(t, table["v(vref)"], read))
    return {name: np.array(values) for name, values in points.items()}


def write_points(path, points, hold_line, out_line):
    lines = ["charge_fc out_v hold_v out_deviation_pct hold_deviation_pct"]
    lines += [
        f"{charge * 1e15:.6g} {out:.9g} {hold:.9g} {out_error:.6g} {hold_error:.6g}"
        for charge, out, hold, out_error, hold_error in zip(
            points["charge"], points["out"], points["hold"], out_line["deviation_pct"], hold_line["deviation_pct"]
        )
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def run(directory, header, netlist, vdd):
    if not model.OSDI.is_file():
        raise MeasurementError(f"{model.OSDI}: no compiled model, run make")
    corner = model.Corner(directory, header, netlist, vdd)

    # model fitted at this corner
    fitted, _, fit_figures = model.fit_corner(corner, Path(netlist))
    cells = corner.directory / "linearity_model.spice"
    cells.write_text(model.model_netlist(corner.netlist, fitted))

    # sweep
    folder = corner.finish(corner.start("linearity", DECK, cells, model.OSDI))
    points = measure(folder, vdd)
    capacitance = post.read_capacitance(folder / "linearity.cf")
    line = integral_nonlinearity(points["charge"], points["hold"])
    out_line = integral_nonlinearity(points["charge"], points["out"])
    write_points(corner.directory / "linearity_points.txt", points, line, out_line)

    return [
        ("inl_pct", line["inl_pct"]),
        ("inl_at_fc", line["inl_at"] * 1e15),
        ("inl_high_pct", line["inl_high_pct"]),
        ("inl_low_pct", line["inl_low_pct"]),
        ("gain_v_per_pc", line["slope"] * 1e-12),
        ("gain_error_pct", (-line["slope"] * capacitance - 1) * 100),
        ("offset_mv", (line["intercept"] - np.mean(points["vref"])) * 1e3),
        ("span_mv", line["span"] * 1e3),
        ("out_inl_pct", out_line["inl_pct"]),
        ("out_inl_at_fc", out_line["inl_at"] * 1e15),
        ("cf_pf", capacitance * 1e12),
        ("charge_first_fc", points["charge"][0] * 1e15),
        ("charge_last_fc", points["charge"][-1] * 1e15),
        ("charge_steps", len(points["charge"])),
        ("sample_edge_ns", post.in_use_edge() * 1e9),
        ("hold_read_ns", post.HOLD_READ * 1e9),
    ] + [(f"model_{name}", value) for name, value in fit_figures]


def main(argv=None):
    return model.command_main(
        "liftslew.linearity",
        "Sweep the column charge through the integrator with the fitted Verilog-A OTA at one corner "
        "and print the integral nonlinearity.",
        run, argv,
    )


if __name__ == "__main__":
    sys.exit(main())
