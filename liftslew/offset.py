import math
import statistics

from scipy.stats import chi2

from liftslew.errors import MeasurementError
from liftslew.figures import read_figures, sample_folders

FIGURE = "vos_mv"


def read_offsets(runs, count):
    """The offset of each mismatch sample of the offset testbench, which
    prints it to its own run.log, as it has no post script."""
    return [read_figures(folder / "run.log", (FIGURE,))[FIGURE] for folder in sample_folders(runs, count)]


def offset_statistics(values):
    """Mean and sample standard deviation, as signoff's sigma statistic takes it."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} offset values, at least 2 are needed for a sigma")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("offset values hold NaN or infinite numbers")
    if len(set(values)) == 1:
        raise MeasurementError(f"all {len(values)} offsets are equal, so the samples carry no mismatch")
    return statistics.fmean(values), statistics.stdev(values)


def sigma_upper_bound(sigma, count, confidence=0.95):
    """One-sided upper confidence bound of the true sigma, from the sample
    sigma of count normal values and the chi-square distribution."""
    return sigma * math.sqrt((count - 1) / chi2.ppf(1 - confidence, count - 1))
