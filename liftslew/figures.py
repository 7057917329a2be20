import math
import re
import tomllib
from pathlib import Path

from liftslew.errors import MeasurementError

FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None


def figure_value(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}: line {number}: {name} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: line {number}: {name} is not finite")
    return value


def read_figures(path, names):
    """The named figures that a run printed as 'name = number', read from its
    log. Other lines are passed over, because ngspice writes its own."""
    path = Path(path)
    lines = read_text(path).splitlines()

    values = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasurementError(f"{path}: line {number}: {name} is printed a second time")
        value = figure_value(path, number, name, text)
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return values


def read_post(path):
    """Every figure of a post script's log, in which each line that is not
    blank must read 'name = number'."""
    path = Path(path)
    lines = read_text(path).splitlines()
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition(" = ")
        if not equals or not name.strip():
            raise MeasurementError(f"{path}: line {number} is not 'name = number'")
        value = figure_value(path, number, name, text)
        values[name.strip()] = value
    return values


def sample_folders(runs, count, corner="typ"):
    """The run folders of mismatch samples 1 to count of one corner, in
    order. signoff names them CORNER_sample_N beside the nominal run."""
    runs = Path(runs)
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    if runs.is_dir():
        for folder in runs.iterdir():
            match = pattern.fullmatch(folder.name)
            if match:
                found[int(match.group(1))] = folder
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise MeasurementError(
            f"{runs}: {len(found)} sample runs, samples 1 to {count} expected"
            + (f" (missing {', '.join(map(str, missing[:5]))})" if missing else "")
            + (f" (beyond the count: {', '.join(map(str, extra[:5]))})" if extra else "")
        )
    return [found[number] for number in sorted(found)]


def corner_figures(runs, corners, names, log="command.log"):
    """The named figures of each corner's run folder, as {corner: figures},
    and {corner: reason} for each corner whose figures cannot be read."""
    found, failed = {}, {}
    for corner in corners:
        path = Path(runs) / corner / log
        try:
            found[corner] = read_figures(path, names)
        except MeasurementError as error:
            failed[corner] = str(error) + _last_words(path)
    return found, failed


def _last_words(path):
    # a command that fails says why on its last line
    try:
        lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return ""
    return f" (the log ends: {lines[-1]})" if lines else ""


def simple_table(header, rows):
    """An RST simple table of text cells, the first row being the header."""
    widths = [max(len(line[index]) for line in [header, *rows]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def config_rows(config, root):
    """The [[spec]] rows of a sign-off configuration and of the file it
    includes, paths taken from the project root."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += config_rows(Path(root) / data["include"], root)
    return rows + data.get("spec", [])


def row_bounds(config, root, bench, figures):
    """{figure: [(min, max), ...]}, one pair for each row of the configuration
    that judges BENCH.figure, for the named figures."""
    try:
        rows = config_rows(config, root)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{config}: cannot be read ({error})") from None
    bounds = {figure: [] for figure in figures}
    for row in rows:
        name, _, figure = row.get("figure", "").partition(".")
        if name == bench and figure in bounds:
            bounds[figure].append((row.get("min", -math.inf), row.get("max", math.inf)))
    return bounds


def bound_text(bounds):
    low, high = bounds
    if math.isinf(low):
        return f"at most {high:g}"
    if math.isinf(high):
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"
