# ==============================================================================
# parameters.py    block parameters of the macro model
# ==============================================================================

import json
import math

import numpy as np


class ParameterError(Exception):
    pass


MODES = ("fast", "robust")

READ_EVENTS = ("wl_peak_v", "t_wl_rise_10_s", "t_wl_rise_90_s", "t_wl_fall_90_s", "t_wl_fall_10_s",
               "t_rwl_50_s", "t_tap_a_s", "t_sae_50_s", "t_pre_b_rise_50_s", "t_pre_b_fall_50_s")
WRITE_EVENTS = ("t_wr_en_rise_50_s", "t_wr_en_fall_50_s", "t_pre_b_rise_50_s", "t_pre_b_fall_50_s")

SCALARS = ("vdd_v", "temp_c", "bitline_capacitance_f", "wordline_capacitance_f",
           "sense_delay_s", "sense_delay_split_v", "offset_nominal_v", "noise_input_rms_v",
           "noise_bandwidth_hz", "decision_time_s", "replica_a_capacitance_f",
           "replica_a_pull_count", "replica_trip_v", "write_time_s", "t_address_to_wl_en_s")
POSITIVE = ("vdd_v", "bitline_capacitance_f", "wordline_capacitance_f", "sense_delay_s",
            "sense_delay_split_v", "noise_bandwidth_hz", "decision_time_s",
            "replica_a_capacitance_f", "replica_a_pull_count", "replica_trip_v", "write_time_s")

CELL_SAMPLES_LEAST = 256
OFFSET_SAMPLES_LEAST = 30


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def _number(record, key, where="parameters"):
    if key not in record:
        raise ParameterError(f"{where}: no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def _vector(record, key, least=2):
    if key not in record:
        raise ParameterError(f"parameters: no {key}")
    try:
        values = np.asarray(record[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"parameters: {key} is not a list of numbers") from error
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise ParameterError(f"parameters: {key} needs {least} or more finite values")
    return values


def _check_timing(timing):
    if not isinstance(timing, dict):
        raise ParameterError("parameters: timing is not a table")
    for cycle, events in [(mode, READ_EVENTS) for mode in MODES] + [("write", WRITE_EVENTS)]:
        if not isinstance(timing.get(cycle), dict):
            raise ParameterError(f"parameters: no timing of the {cycle} cycle")
        for event in events:
            _number(timing[cycle], event, f"timing.{cycle}")
    for mode in MODES:
        events = timing[mode]
        if events["wl_peak_v"] <= 0:
            raise ParameterError(f"timing.{mode}: the wordline never rises")
        order = [events[name] for name in ("t_wl_rise_10_s", "t_wl_rise_90_s", "t_wl_fall_90_s", "t_wl_fall_10_s")]
        if not all(early < late for early, late in zip(order, order[1:])):
            raise ParameterError(f"timing.{mode}: the wordline edges are out of order")
        if not events["t_rwl_50_s"] < events["t_tap_a_s"] < events["t_sae_50_s"]:
            raise ParameterError(f"timing.{mode}: rwl, tap_a and sae are out of order")
    if not timing["write"]["t_wr_en_rise_50_s"] < timing["write"]["t_wr_en_fall_50_s"]:
        raise ParameterError("timing.write: wr_en falls before it rises")


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------
def check(record):
    """The parameter record, with arrays, after every key is checked."""
    if not isinstance(record, dict):
        raise ParameterError("parameters: not a table")
    checked = dict(record)
    for key in SCALARS:
        checked[key] = _number(record, key)
    for key in POSITIVE:
        if checked[key] <= 0:
            raise ParameterError(f"parameters: {key} must be positive ({checked[key]})")
    checked["cell_wl_v"] = _vector(record, "cell_wl_v", 3)
    checked["cell_bl_v"] = _vector(record, "cell_bl_v", 2)
    for key in ("cell_wl_v", "cell_bl_v"):
        if np.any(np.diff(checked[key]) <= 0):
            raise ParameterError(f"parameters: {key} does not rise")
    try:
        table = np.asarray(record.get("cell_current_a"), dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError("parameters: cell_current_a is not a table of numbers") from error
    if table.shape != (checked["cell_wl_v"].size, checked["cell_bl_v"].size) or not np.all(np.isfinite(table)):
        raise ParameterError("parameters: cell_current_a does not match the wl and bl grids")
    if table[-1].min() <= 0:
        raise ParameterError("parameters: the cell draws no read current with its wordline high")
    checked["cell_current_a"] = table
    for grid, values in (("bitline_node_v", "bitline_node_capacitance_f"), ("sense_input_v", "sense_input_capacitance_f")):
        checked[grid] = _vector(record, grid, 2)
        checked[values] = _vector(record, values, 2)
        if np.any(np.diff(checked[grid]) <= 0) or checked[values].size != checked[grid].size:
            raise ParameterError(f"parameters: {grid} does not rise or does not match {values}")
        if checked[values].min() <= 0:
            raise ParameterError(f"parameters: {values} must be positive")
    checked["isolation_v"] = _vector(record, "isolation_v", 2)
    if np.any(np.diff(checked["isolation_v"]) <= 0):
        raise ParameterError("parameters: isolation_v does not rise")
    try:
        isolation = np.asarray(record.get("isolation_current_a"), dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError("parameters: isolation_current_a is not a table of numbers") from error
    if isolation.shape != (checked["isolation_v"].size,) * 2 or not np.all(np.isfinite(isolation)):
        raise ParameterError("parameters: isolation_current_a does not match isolation_v")
    checked["isolation_current_a"] = isolation
    checked["cell_samples_a"] = _vector(record, "cell_samples_a", CELL_SAMPLES_LEAST)
    checked["offset_samples_v"] = _vector(record, "offset_samples_v", OFFSET_SAMPLES_LEAST)
    if checked["cell_samples_a"].min() <= 0:
        raise ParameterError("parameters: a sampled cell draws no read current")
    _check_timing(record.get("timing"))
    column = record.get("column_split_v")
    if not isinstance(column, dict):
        raise ParameterError("parameters: no column_split_v table")
    for mode in MODES:
        if _number(column, mode, "column_split_v") <= 0:
            raise ParameterError(f"column_split_v: the {mode} split must be positive")
    return checked


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(record)
