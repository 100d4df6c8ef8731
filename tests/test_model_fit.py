# ==============================================================================
# test_model_fit.py    fitted spreads against the sampled cells and offsets
# ==============================================================================
# The samples come from one model bench run at tt, copied out by
# scripts/gen_model_samples.py.

import json
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from model import statistics

CASE = Path(__file__).resolve().parent / "cases" / "model_samples.json"
SAMPLES = json.loads(CASE.read_text())


@pytest.mark.parametrize("key", ["cell_samples_a", "offset_samples_v"])
def test_normal_fit_is_not_rejected(key):
    assert statistics.fit_check(SAMPLES[key])["p_value"] > 0.01


@pytest.mark.parametrize("key", ["cell_samples_a", "offset_samples_v"])
def test_tails_hold_as_many_samples_as_the_fit_expects(key):
    samples = np.asarray(SAMPLES[key])
    mean, sigma = statistics.fit_normal(samples)
    for side in (-1, 1):
        beyond = int(np.sum(side * (samples - mean) > 2 * sigma))
        low, high = stats.binom.interval(0.999, samples.size, stats.norm.sf(2))
        assert low <= beyond <= high


def test_weakest_sampled_cell_is_where_the_fit_puts_it():
    samples = np.asarray(SAMPLES["cell_samples_a"])
    mean, sigma = statistics.fit_normal(samples)
    # the least of n draws lies below the fit's 1/n quantile about 1 - 1/e of the time
    quantile = stats.norm.cdf((samples.min() - mean) / sigma)
    assert 1e-4 < quantile * samples.size < 10


def test_fit_rejects_a_garbled_case():
    with pytest.raises(ValueError):
        statistics.fit_normal([1e-4, float("nan"), 1e-4])
