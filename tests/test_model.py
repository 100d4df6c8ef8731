# ==============================================================================
# test_model.py    known answers of the macro model
# ==============================================================================

import json
import math

import numpy as np
import pytest
from scipy import stats

from model import bench, signal_flow, statistics
from model.parameters import MODES, ParameterError, check, load

VDD = 1.8
CURRENT = 20e-6
CAPACITANCE = 40e-15


# ------------------------------------------------------------------------------
# Synthetic block figures
# ------------------------------------------------------------------------------
def read_events(rise_50, fall_50, sae, edge=0.1e-9):
    return {
        "wl_peak_v": VDD, "t_wl_rise_10_s": rise_50 - 0.4 * edge, "t_wl_rise_50_s": rise_50, "t_wl_rise_90_s": rise_50 + 0.4 * edge,
        "t_wl_fall_90_s": fall_50 - 0.4 * edge, "t_wl_fall_50_s": fall_50, "t_wl_fall_10_s": fall_50 + 0.4 * edge,
        "t_rwl_50_s": rise_50 - 0.2e-9, "t_tap_a_s": min(fall_50, sae) - 0.2e-9, "t_sae_50_s": sae,
        "t_pre_b_rise_50_s": rise_50 - 0.3e-9, "t_pre_b_fall_50_s": sae + 1e-9,
    }


def record(capacitance=CAPACITANCE, fast_sae=3e-9, cell_sigma=0.1, offset_mean=0.0, sense=CAPACITANCE / 2,
           isolation_ohm=None):
    """Cell current proportional to the wordline voltage and flat in the bitline's.

    With no isolation resistance the sense input is cut off from the bitline.
    """
    wordline = np.linspace(0, VDD, 13)
    levels = np.linspace(0.2, VDD + 0.1, 9)
    conductance = 0.0 if isolation_ohm is None else 1 / isolation_ohm
    bitline = np.linspace(0.2, VDD, 9)
    generator = np.random.default_rng(3)
    figures = {
        "corner": "tt", "vdd_v": VDD, "temp_c": 25.0,
        "cell_wl_v": wordline.tolist(), "cell_bl_v": bitline.tolist(),
        "cell_current_a": [[CURRENT * level / VDD] * bitline.size for level in wordline],
        "cell_samples_a": (CURRENT * (1 + cell_sigma * generator.standard_normal(400))).tolist(),
        "offset_samples_v": (offset_mean + 4e-3 * generator.standard_normal(60)).tolist(),
        "bitline_capacitance_f": capacitance, "wordline_capacitance_f": 2e-15,
        "bitline_node_v": [0.2, VDD], "bitline_node_capacitance_f": [capacitance, capacitance],
        "sense_input_v": [0.2, VDD], "sense_input_capacitance_f": [sense, sense],
        "isolation_v": levels.tolist(),
        "isolation_current_a": (conductance * (levels[:, None] - levels[None, :])).tolist(),
        "sense_delay_s": 0.3e-9, "sense_delay_split_v": 0.1, "offset_nominal_v": 0.0,
        "noise_input_rms_v": 0.5e-3, "noise_bandwidth_hz": 5e9, "decision_time_s": 0.1e-9,
        "replica_a_capacitance_f": 20e-15, "replica_a_pull_count": 3, "replica_trip_v": 0.9,
        "write_time_s": 0.2e-9, "t_address_to_wl_en_s": 0.5e-9,
        "timing": {
            "fast": read_events(1e-9, 2e-9, fast_sae),
            "robust": read_events(1e-9, 3e-9, 4e-9),
            "write": {"t_wr_en_rise_50_s": 1e-9, "t_wr_en_fall_50_s": 3e-9,
                      "t_pre_b_rise_50_s": 0.7e-9, "t_pre_b_fall_50_s": 4e-9},
        },
    }
    # the column's own split equal to the integration, so that it scales by one
    figures["column_split_v"] = {mode: signal_flow.integrated_split_v(figures, mode) for mode in MODES}
    return figures


# ------------------------------------------------------------------------------
# Signal flow
# ------------------------------------------------------------------------------
def test_split_of_constant_current_over_window():
    parameters = check(record())
    # i = CURRENT v_wl / vdd over straight edges integrates to CURRENT times the 50% window
    assert signal_flow.split_v(parameters, "fast") == pytest.approx(CURRENT * 1e-9 / CAPACITANCE, rel=1e-3)
    assert signal_flow.split_v(parameters, "robust") == pytest.approx(CURRENT * 2e-9 / CAPACITANCE, rel=1e-3)


def test_split_halves_with_twice_the_capacitance():
    parameters = check(record(capacitance=2 * CAPACITANCE))
    assert signal_flow.split_v(parameters, "fast") == pytest.approx(CURRENT * 1e-9 / (2 * CAPACITANCE), rel=1e-3)


def test_split_stops_at_sense_enable_inside_the_window():
    parameters = check(record(fast_sae=1.5e-9))
    assert signal_flow.split_v(parameters, "fast") == pytest.approx(CURRENT * 0.5e-9 / CAPACITANCE, rel=2e-3)


def test_split_scales_with_cell_current():
    parameters = check(record())
    assert signal_flow.split_v(parameters, "fast", 0.5) == pytest.approx(CURRENT * 0.5e-9 / CAPACITANCE, rel=1e-3)


def test_column_split_sets_the_nominal_split():
    figures = record()
    figures["column_split_v"] = {"fast": 2 * CURRENT * 1e-9 / CAPACITANCE, "robust": CURRENT * 2e-9 / CAPACITANCE}
    parameters = check(figures)
    assert signal_flow.split_v(parameters, "fast") == pytest.approx(2 * CURRENT * 1e-9 / CAPACITANCE, rel=1e-3)
    assert signal_flow.split_v(parameters, "fast", 0.5) == pytest.approx(CURRENT * 1e-9 / CAPACITANCE, rel=1e-3)
    assert signal_flow.split_v(parameters, "robust") == pytest.approx(CURRENT * 2e-9 / CAPACITANCE, rel=1e-3)


def test_missing_column_split_fails():
    figures = record()
    del figures["column_split_v"]["robust"]
    with pytest.raises(ParameterError):
        check(figures)
    figures = record()
    figures["column_split_v"]["fast"] = 0.0
    with pytest.raises(ParameterError):
        check(figures)
    figures = record()
    del figures["column_split_v"]
    with pytest.raises(ParameterError):
        check(figures)


def test_sense_input_shares_the_charge_once_the_row_closes():
    # 5 kOhm and 20 fF on each side settle in 50 ps, well before sae
    parameters = check(record(capacitance=CAPACITANCE / 2, isolation_ohm=5e3))
    assert signal_flow.split_v(parameters, "fast") == pytest.approx(CURRENT * 1e-9 / CAPACITANCE, rel=2e-3)
    assert signal_flow.split_v(parameters, "robust") == pytest.approx(CURRENT * 2e-9 / CAPACITANCE, rel=2e-3)


def test_sense_input_lags_by_its_share_of_the_current():
    # a steady discharge passes i C_s / (C_b + C_s) through the isolation
    parameters = check(record(capacitance=CAPACITANCE / 2, sense=CAPACITANCE / 2, isolation_ohm=5e3, fast_sae=1.6e-9))
    _, trace = signal_flow.bitline_trace(parameters, "fast")
    bitline_v, sense_v = trace[-1]
    assert sense_v - bitline_v == pytest.approx(CURRENT * 5e3 / 2, rel=2e-2)
    assert VDD - bitline_v > VDD - sense_v


def test_cut_off_input_leaves_the_bitline_alone():
    parameters = check(record(capacitance=CAPACITANCE / 2))
    assert signal_flow.split_v(parameters, "fast") == pytest.approx(CURRENT * 1e-9 / (CAPACITANCE / 2), rel=1e-3)


def test_access_adds_address_sae_and_sense_path():
    parameters = check(record())
    assert signal_flow.access_s(parameters, "fast") == pytest.approx(0.5e-9 + 3e-9 + 0.3e-9)


def test_windows():
    parameters = check(record())
    assert signal_flow.write_window_s(parameters) == pytest.approx(2e-9)
    assert signal_flow.precharge_window_s(parameters, 10e-9, "fast") == pytest.approx(10e-9 - 3.3e-9)


def test_replica_trip_from_segment_current():
    parameters = check(record())
    assert signal_flow.replica_trip_s(parameters) == pytest.approx(20e-15 * 0.9 / (3 * CURRENT), rel=1e-6)


def test_macro_reads_what_it_wrote():
    macro = signal_flow.Macro(check(record()))
    assert macro.write(5, 0x1234)["written"]
    assert macro.read(5, fast=True)["word"] == 0x1234
    assert macro.read(5, fast=False)["word"] == 0x1234
    assert macro.read(6)["word"] is None
    with pytest.raises(ValueError):
        macro.read(16)


def test_macro_misses_a_write_shorter_than_the_cell_needs():
    changed = record()
    changed["write_time_s"] = 5e-9
    macro = signal_flow.Macro(check(changed))
    assert not macro.write(1, 0xFFFF)["written"]
    assert macro.read(1)["word"] is None


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
def test_wrong_decision_at_eight_sigma():
    assert 10 ** statistics.log_wrong_decision(8e-3, 0.0, 1e-3) == pytest.approx(stats.norm.cdf(-8), rel=1e-6)


def test_offset_mean_counts_against_one_data_value():
    expected = 0.5 * (stats.norm.cdf(-7) + stats.norm.cdf(-9))
    for mean in (1e-3, -1e-3):
        assert math.exp(statistics.log_wrong_decision(8e-3, mean, 1e-3)) == pytest.approx(expected, rel=1e-6)


def test_failure_grows_with_cell_spread():
    narrow = statistics.log10_fail(check(record(cell_sigma=0.05)), "fast")
    wide = statistics.log10_fail(check(record(cell_sigma=0.2)), "fast")
    assert wide > narrow + 3
    assert statistics.log10_fail(check(record(cell_sigma=0.2)), "robust") < wide


def test_failure_with_no_cell_spread_is_the_offset_tail():
    # a split of 500 mV against 4 mV of offset: the cell tail alone sets it
    parameters = check(record(cell_sigma=0.1))
    assert -30 < statistics.log10_fail(parameters, "fast") < -15


def test_margin_in_sigmas():
    assert statistics.margin_sigmas(0.1, -0.002, 0.004) == pytest.approx(24.5)


def test_fit_of_normal_samples():
    samples = np.random.default_rng(11).normal(5.0, 2.0, 2000)
    mean, sigma = statistics.fit_normal(samples)
    assert mean == pytest.approx(5.0, abs=0.15)
    assert sigma == pytest.approx(2.0, rel=0.05)
    assert statistics.fit_check(samples)["p_value"] > 0.01


def test_fit_check_rejects_a_skewed_set():
    samples = np.random.default_rng(11).exponential(1.0, 2000)
    assert statistics.fit_check(samples)["p_value"] < 1e-6


# ------------------------------------------------------------------------------
# Split error
# ------------------------------------------------------------------------------
def test_split_error_takes_the_worse_mode_in_either_order():
    transistor = {"fast": 0.200, "robust": 0.400}
    _, worse = bench.split_error_pct({"fast": 0.206, "robust": 0.368}, transistor)
    assert worse == pytest.approx(8.0)
    _, worse = bench.split_error_pct({"fast": 0.184, "robust": 0.412}, transistor)
    assert worse == pytest.approx(8.0)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_missing_parameter_fails():
    broken = record()
    del broken["bitline_capacitance_f"]
    with pytest.raises(ParameterError):
        check(broken)


def test_missing_or_mismatched_bitline_tables_fail():
    for key in ("bitline_node_capacitance_f", "sense_input_v", "isolation_current_a"):
        broken = record()
        del broken[key]
        with pytest.raises(ParameterError):
            check(broken)
    broken = record()
    broken["isolation_current_a"] = broken["isolation_current_a"][:-1]
    with pytest.raises(ParameterError):
        check(broken)
    broken = record()
    broken["sense_input_capacitance_f"] = [0.0, 1e-15]
    with pytest.raises(ParameterError):
        check(broken)


def test_missing_timing_event_fails():
    broken = record()
    del broken["timing"]["robust"]["t_sae_50_s"]
    with pytest.raises(ParameterError):
        check(broken)


def test_swapped_wordline_edges_fail():
    broken = record()
    events = broken["timing"]["fast"]
    events["t_wl_rise_10_s"], events["t_wl_fall_10_s"] = events["t_wl_fall_10_s"], events["t_wl_rise_10_s"]
    with pytest.raises(ParameterError):
        check(broken)


def test_too_few_samples_fail():
    broken = record()
    broken["offset_samples_v"] = broken["offset_samples_v"][:10]
    with pytest.raises(ParameterError):
        check(broken)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "parameters.json"
    garbled.write_text('{"vdd_v": 1.8, "cell_wl_v": [0, 1')
    with pytest.raises(ParameterError):
        load(garbled)
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.json")
    text = tmp_path / "text.json"
    text.write_text(json.dumps({**record(), "bitline_capacitance_f": "forty"}))
    with pytest.raises(ParameterError):
        load(text)
