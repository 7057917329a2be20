import math
import numbers
import re

import numpy as np

from liftslew.errors import MeasurementError
from liftslew.waveform import as_waveform, sample, window

# the phase of a positive loop gain at the lowest swept frequency must lie
# here, which still admits a sweep that starts above the dominant pole
LOW_FREQUENCY_PHASE = (-135.0, 45.0)

SCALE_FACTORS = (
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("f", 1e-15),
    ("p", 1e-12),
    ("n", 1e-9),
    ("u", 1e-6),
    ("m", 1e-3),
    ("k", 1e3),
    ("g", 1e9),
    ("t", 1e12),
)

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")


# transient figures

def settling_time(t, out, start, reference, band):
    """Last instant in [start, reference] with OUT more than band away from
    OUT(reference), counted from start. Zero when OUT never leaves the band."""
    if not band > 0:
        raise MeasurementError(f"settling band {band!r} must be positive")
    if not reference > start:
        raise MeasurementError("settling reference must come after the start")
    times, values = window(t, out, start, reference)
    exit_time = _last_exit(times, values - values[-1], band)
    if exit_time is None:
        return 0.0
    return float(exit_time - start)


def first_crossing(t, y, level, start, direction=1, stop=None):
    t, y = as_waveform(t, y)
    if direction not in (1, -1):
        raise MeasurementError("crossing direction must be +1 or -1")
    stop = t[-1] if stop is None else stop
    times, values = window(t, y, start, stop)

    distance = direction * (values - level)
    if distance[0] >= 0:
        raise MeasurementError(f"signal is already past {level:.6g} at {start:.6g}")
    reached = np.flatnonzero(distance >= 0)
    if reached.size == 0:
        edge = "rise" if direction > 0 else "fall"
        raise MeasurementError(
            f"signal does not {edge} through {level:.6g} "
            f"between {start:.6g} and {stop:.6g}"
        )
    index = int(reached[0])
    fraction = -distance[index - 1] / (distance[index] - distance[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def slew_rate(t, out, t_before, full_scale, low=0.2, high=0.8, t_stop=None):
    """(high - low) * |full_scale| over the time between the low and high
    fractions of full_scale, counted from OUT(t_before). The sign of
    full_scale gives the edge (positive for rising). Returns V/s."""
    if not (math.isfinite(full_scale) and full_scale != 0):
        raise MeasurementError("full scale must be a nonzero number")
    if not 0 < low < high <= 1:
        raise MeasurementError(f"slew levels {low!r} and {high!r} are not 0 < low < high <= 1")
    start_level = sample(t, out, t_before)
    direction = 1 if full_scale > 0 else -1
    t_low = first_crossing(t, out, start_level + low * full_scale, t_before, direction, t_stop)
    t_high = first_crossing(t, out, start_level + high * full_scale, t_before, direction, t_stop)
    if not t_high > t_low:
        raise MeasurementError("slew levels are crossed in the wrong order")
    return (high - low) * abs(full_scale) / (t_high - t_low)


def step_across(t, out, t_edge, before=1e-9, after=9e-9):
    if before < 0 or after < 0 or not before + after > 0:
        raise MeasurementError("step span must be positive")
    return sample(t, out, t_edge + after) - sample(t, out, t_edge - before)


def overshoot_pct(t, out, t_before, t_final):
    """Largest excursion of OUT past its level at t_final, between t_before
    and t_final, in percent of the step from its level at t_before."""
    if not t_final > t_before:
        raise MeasurementError("overshoot window must be positive")
    initial = sample(t, out, t_before)
    final = sample(t, out, t_final)
    step = final - initial
    if step == 0:
        raise MeasurementError("no step to judge an overshoot against")
    _, values = window(t, out, t_before, t_final)
    beyond = np.max((values - final) * np.sign(step))
    return float(max(beyond, 0.0) / abs(step) * 100)


def ready_time(t, out, t_supply_90, band=2e-3, hold=200e-9):
    """Time from t_supply_90 until OUT stays within band of its last sample.
    The record must continue for hold after that instant."""
    t, out = as_waveform(t, out)
    if not band > 0:
        raise MeasurementError(f"ready band {band!r} must be positive")
    if not hold >= 0:
        raise MeasurementError(f"hold time {hold!r} must not be negative")
    times, values = window(t, out, t_supply_90, t[-1])
    exit_time = _last_exit(times, values - out[-1], band)
    ready = times[0] if exit_time is None else exit_time
    if t[-1] - ready < hold:
        raise MeasurementError(
            f"output is steady for only {t[-1] - ready:.3g} s before the record ends, "
            f"{hold:.3g} s are needed"
        )
    return float(ready - times[0])


def mean_power(t, supply_current, vdd, t0, t1, delivered_sign=-1):
    """Mean power delivered by the supply over [t0, t1] in watts, taken as
    delivered_sign * vdd * mean current. ngspice reports the current of a
    voltage source as negative when the source delivers power, hence the
    default of -1. Use +1 for a current probed into the circuit."""
    if delivered_sign not in (1, -1):
        raise MeasurementError("delivered_sign must be +1 or -1")
    if not vdd > 0:
        raise MeasurementError(f"supply voltage {vdd!r} must be positive")
    times, current = window(t, supply_current, t0, t1)
    mean_current = np.trapezoid(current, times) / (times[-1] - times[0])
    power = delivered_sign * vdd * mean_current
    if not power > 0:
        raise MeasurementError(
            f"supply delivers no power over {t0:.6g} to {t1:.6g} ({power:.6g} W), "
            "check the current sign convention"
        )
    return float(power)


def full_scale_error_pct(hold_minus, hold_plus, charge, cf):
    if not all(math.isfinite(value) for value in (hold_minus, hold_plus, charge, cf)):
        raise MeasurementError("full-scale error inputs must be finite")
    if not cf > 0:
        raise MeasurementError(f"feedback capacitance {cf!r} must be positive")
    if not charge > 0:
        raise MeasurementError(f"charge {charge!r} must be positive")
    ideal = 2 * charge / cf
    return ((hold_minus - hold_plus) - ideal) / ideal * 100


def kick(t, y, rest, start, stop):
    """Largest deviation of y over start to stop from its value at rest, with
    its sign."""
    _, values = window(t, y, start, stop)
    deviation = values - sample(t, y, rest)
    return float(deviation[int(np.argmax(np.abs(deviation)))])


def straight_line(x, y):
    """Least-squares line through the points, and each point's residual from it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasurementError(f"{x.size} abscissae for {y.size} ordinates")
    if x.size < 3:
        raise MeasurementError("a straight line with residuals needs at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point is NaN or infinite")
    if not np.ptp(x) > 0:
        raise MeasurementError("every point has the same abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), y - (slope * x + intercept)


def worst(values, key=abs):
    items = list(values)
    if not items:
        raise MeasurementError("no values to choose from")
    scores = []
    for value in items:
        score = key(value)
        if _is_nan(value) or _is_nan(score):
            raise MeasurementError("NaN among the values")
        scores.append(score)
    return items[max(range(len(items)), key=scores.__getitem__)]


def _is_nan(value):
    return isinstance(value, numbers.Real) and math.isnan(value)


def _last_exit(times, deviation, band):
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return None
    last = int(outside[-1])
    if last == len(times) - 1:
        raise MeasurementError("signal is outside the band at the end of the window")

    # the next sample is inside, so the band edge lies between the two
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


# stimulus

def parse_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    for letters, factor in SCALE_FACTORS:
        if suffix.startswith(letters):
            return float(mantissa) * factor
    return float(mantissa)


def parse_pwl(deck_text, source_name):
    if not source_name[:1].lower() == "i":
        raise MeasurementError(f"{source_name} is not the name of a current source")
    matches = [
        line for line in _logical_lines(deck_text)
        if line.split()[0].lower() == source_name.lower()
    ]
    if not matches:
        raise MeasurementError(f"source {source_name} is not in the deck")
    if len(matches) > 1:
        raise MeasurementError(f"source {source_name} is defined {len(matches)} times")

    line = matches[0]
    if "{" in line or "}" in line:
        raise MeasurementError(f"{source_name}: parameter expressions in braces are not supported")
    fields = line.split(None, 3)
    found = re.search(r"\bpwl\b", fields[3], re.IGNORECASE) if len(fields) == 4 else None
    if not found:
        raise MeasurementError(f"{source_name} has no PWL")

    # values
    rest = fields[3][found.end():].lstrip()
    if rest.startswith("("):
        close = rest.find(")")
        if close < 0:
            raise MeasurementError(f"{source_name}: PWL has no closing parenthesis")
        values, options = rest[1:close], rest[close + 1:]
    else:
        values, options = rest, ""
    if re.search(r"\b(r|td)\s*=", values + " " + options, re.IGNORECASE):
        raise MeasurementError(f"{source_name}: PWL repeat and delay options are not supported")
    numbers = [parse_number(token) for token in values.replace(",", " ").split()]
    if len(numbers) < 2 or len(numbers) % 2:
        raise MeasurementError(f"{source_name}: PWL needs time and value pairs")

    points = list(zip(numbers[0::2], numbers[1::2]))
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasurementError(f"{source_name}: PWL time goes backwards")
    return points


def pwl_charge(points, t0=None, t1=None):
    try:
        pairs = [(float(time), float(value)) for time, value in points]
    except (TypeError, ValueError):
        raise MeasurementError("PWL points must be (time, value) pairs of numbers") from None
    if not pairs:
        raise MeasurementError("PWL has no points")
    if not all(math.isfinite(time) and math.isfinite(value) for time, value in pairs):
        raise MeasurementError("PWL holds NaN or infinite values")
    if any(later[0] < earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise MeasurementError("PWL time goes backwards")

    start = pairs[0][0] if t0 is None else float(t0)
    stop = pairs[-1][0] if t1 is None else float(t1)
    if not stop > start:
        raise MeasurementError(f"charge window {start:.6g} to {stop:.6g} is empty")
    return _pwl_integral(pairs, stop) - _pwl_integral(pairs, start)


def _pwl_integral(pairs, x):
    first_time, first_value = pairs[0]
    if x <= first_time:
        return first_value * (x - first_time)
    total = 0.0
    for (time_a, value_a), (time_b, value_b) in zip(pairs, pairs[1:]):
        if x >= time_b:
            total += 0.5 * (value_a + value_b) * (time_b - time_a)
            continue
        value_x = value_a + (value_b - value_a) * (x - time_a) / (time_b - time_a)
        return total + 0.5 * (value_a + value_x) * (x - time_a)
    last_time, last_value = pairs[-1]
    return total + last_value * (x - last_time)


def _logical_lines(deck_text):
    lines = []
    for raw in deck_text.splitlines():
        line = re.split(r";|//|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return [line for line in lines if line.split()]


# small-signal figures

def dc_gain_db(freq, gain):
    freq, gain = _response(freq, gain)
    return float(20 * np.log10(abs(gain[0])))


def unity_gain_frequency(freq, gain):
    freq, gain = _response(freq, gain)
    return _unity_crossing(freq, np.abs(gain))[2]


def pole_frequency(freq, response):
    """Frequency at which |response| has fallen 3 dB below its value at the
    lowest frequency, which must lie on the flat part."""
    freq, response = _response(freq, response)
    magnitude = np.abs(response)
    return _unity_crossing(freq, magnitude / magnitude[0] * math.sqrt(2))[2]


def phase_margin(freq, loop_gain, inverted=False):
    """Crossover frequency and 180 + angle(T) there, with the angle unwrapped
    from the lowest frequency. T is the loop gain, or its negative when
    inverted is set."""
    freq, gain = _response(freq, loop_gain)
    if inverted:
        gain = -gain
    phase = phase_deg(gain)
    lowest, highest = LOW_FREQUENCY_PHASE
    if not lowest <= phase[0] <= highest:
        raise MeasurementError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:.6g} Hz, "
            "near 0 is expected (check the inverted flag)"
        )
    index, fraction, crossover = _unity_crossing(freq, np.abs(gain))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossover, float(180 + angle)


def phase_deg(gain):
    """Phase in degrees, unwrapped from the first point."""
    return np.degrees(np.unwrap(np.angle(np.asarray(gain, dtype=complex))))


def _response(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape:
        raise MeasurementError(f"response shapes differ ({freq.shape} and {gain.shape})")
    if freq.size < 2:
        raise MeasurementError("a frequency response needs at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("frequency response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    if np.any(gain == 0):
        raise MeasurementError("gain is exactly zero at some frequency")
    return freq, gain


def _unity_crossing(freq, magnitude):
    if magnitude[0] < 1:
        raise MeasurementError(f"gain magnitude starts below 1 at {freq[0]:.6g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError(f"gain magnitude does not fall to 1 below {freq[-1]:.6g} Hz")
    index = int(below[0])
    log_freq = np.log(freq[index - 1:index + 1])
    log_magnitude = np.log(magnitude[index - 1:index + 1])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    crossover = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    return index, fraction, crossover
