# ==============================================================================
# statistics.py    read-failure probability per mode
# ==============================================================================
"""Statistical view of the macro.

A read fails when the sense amplifier's offset and noise outweigh the split
that the cell builds before sae. The cell read current, the offset and the
noise are each fitted with a normal distribution at the corner, and the
probability is integrated over the cell current in log space, so that it
reaches far below what any sampled run could show. The split of each cell
current comes from the signal-flow view. The replica's own spread moves sae,
and so the split, by the segment A trip time over the square root of its
pulling cells, taking the whole simulated trip time as set by the cells,
which overstates it. The noise is an estimate from .noise, because ngspice has no
periodic noise analysis.
"""

import numpy as np
from scipy import stats
from scipy.special import logsumexp

from model import signal_flow
from model.parameters import MODES

SPLIT_POINTS = 41
CELL_POINTS = 4001
TAIL_SIGMAS = 9.0


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def fit_normal(samples):
    """Mean and sigma (n - 1) of the samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise ValueError("a fit needs three or more finite samples")
    return float(samples.mean()), float(samples.std(ddof=1))


def fit_check(samples):
    """Kolmogorov-Smirnov p-value of the samples against their own normal fit,
    and the share of samples beyond two sigma on the low side."""
    mean, sigma = fit_normal(samples)
    samples = np.asarray(samples, dtype=float)
    p_value = stats.kstest((samples - mean) / sigma, "norm").pvalue
    low_share = float(np.mean(samples < mean - 2 * sigma))
    return {"p_value": float(p_value), "low_share": low_share, "low_expected": float(stats.norm.cdf(-2))}


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------
def log_wrong_decision(split_v, offset_mean_v, sigma_v):
    """Log probability that the amplifier decides against a split, half the
    reads of each data value, since the offset adds to one and opposes the other."""
    split_v = np.asarray(split_v, dtype=float)
    against = stats.norm.logcdf((-split_v - offset_mean_v) / sigma_v)
    along = stats.norm.logcdf((-split_v + offset_mean_v) / sigma_v)
    return np.logaddexp(against, along) + np.log(0.5)


# ------------------------------------------------------------------------------
# Failure probability
# ------------------------------------------------------------------------------
def spreads(parameters):
    cell_mean, cell_sigma = fit_normal(parameters["cell_samples_a"])
    offset_mean, offset_sigma = fit_normal(parameters["offset_samples_v"])
    return {
        "cell_mean_a": cell_mean,
        "cell_sigma_a": cell_sigma,
        "offset_mean_v": offset_mean,
        "offset_sigma_v": offset_sigma,
        "noise_v": parameters["noise_input_rms_v"],
        "replica_sigma_s": (signal_flow.replica_trip_simulated_s(parameters) * cell_sigma / cell_mean
                            / np.sqrt(parameters["replica_a_pull_count"])),
    }


def log10_fail(parameters, mode, spread=None):
    """Log10 of the read-failure probability of one bit read in a mode."""
    spread = spreads(parameters) if spread is None else spread
    nominal = signal_flow.nominal_current_a(parameters)
    mean, sigma = spread["cell_mean_a"], spread["cell_sigma_a"]

    # cell current grid, from below zero current to the upper tail
    lowest = min(-mean / sigma - 3.0, -TAIL_SIGMAS)
    z_split = np.linspace(lowest, TAIL_SIGMAS, SPLIT_POINTS)
    scales = np.maximum(mean + z_split * sigma, 0.0) / nominal
    splits = signal_flow.split_v(parameters, mode, scales)
    slopes = signal_flow.split_slope_v_per_s(parameters, mode, scales)

    z = np.linspace(lowest, TAIL_SIGMAS, CELL_POINTS)
    split = np.interp(z, z_split, splits)
    slope = np.interp(z, z_split, slopes)
    sigma_v = np.sqrt(spread["offset_sigma_v"] ** 2 + spread["noise_v"] ** 2
                      + (slope * spread["replica_sigma_s"]) ** 2)
    terms = (stats.norm.logpdf(z) + log_wrong_decision(split, spread["offset_mean_v"], sigma_v)
             + np.log(z[1] - z[0]))
    return float(logsumexp(terms) / np.log(10))


def fail_probabilities(parameters):
    spread = spreads(parameters)
    return {mode: log10_fail(parameters, mode, spread) for mode in MODES}, spread


def margin_sigmas(split_v, offset_mean_v, offset_sigma_v):
    """Split, less the systematic offset, in sigmas of the amplifier's own offset."""
    return (split_v - abs(offset_mean_v)) / offset_sigma_v
