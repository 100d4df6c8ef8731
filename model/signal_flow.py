# ==============================================================================
# signal_flow.py    bitline split, access and windows per access
# ==============================================================================
"""Signal-flow view of the macro.

Every access is worked out from block figures at one corner: the cell read
current as a function of wordline and bitline voltage, the bitline
capacitance, the edges of the selected wordline, the replica taps and sense
enable from the control, replica and decoder, and the sense path delay. No
circuit is solved. Times are in seconds from wl_en rising through vdd/2 in
the same cycle, voltages in volts, currents in amperes, capacitances in farads.
"""

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from model.parameters import MODES, ParameterError

INTEGRATION_STEPS = 800


# ------------------------------------------------------------------------------
# Cell read current
# ------------------------------------------------------------------------------
class CellCurrent:
    """Read current i(v_wl, v_bl) in A of the cell side that stores 0."""

    def __init__(self, parameters, scale=1.0):
        self.table = RegularGridInterpolator(
            (parameters["cell_wl_v"], parameters["cell_bl_v"]), parameters["cell_current_a"],
            bounds_error=False, fill_value=None)
        self.wl_low, self.wl_high = parameters["cell_wl_v"][0], parameters["cell_wl_v"][-1]
        self.scale = np.asarray(scale, dtype=float)

    def __call__(self, wordline_v, bitline_v):
        wordline_v = np.clip(wordline_v, self.wl_low, self.wl_high)
        wordline_v, bitline_v = np.broadcast_arrays(wordline_v, np.asarray(bitline_v, dtype=float))
        points = np.stack([wordline_v.ravel(), bitline_v.ravel()], axis=-1)
        current = np.maximum(self.table(points), 0.0).reshape(bitline_v.shape)
        return self.scale * current


def nominal_current_a(parameters):
    """Read current with wordline and bitlines at vdd."""
    return float(CellCurrent(parameters)(parameters["vdd_v"], parameters["vdd_v"]))


# ------------------------------------------------------------------------------
# Wordline
# ------------------------------------------------------------------------------
class Wordline:
    """Selected wordline as two straight edges through their 10% and 90% points.

    The levels are shares of the wordline's own peak, because in a fast read
    the row closes before it reaches vdd.
    """

    def __init__(self, events):
        self.peak_v = events["wl_peak_v"]
        self.rise_10, self.rise_90 = events["t_wl_rise_10_s"], events["t_wl_rise_90_s"]
        self.fall_90, self.fall_10 = events["t_wl_fall_90_s"], events["t_wl_fall_10_s"]
        self.rise_slope = 0.8 * self.peak_v / (self.rise_90 - self.rise_10)
        self.fall_slope = 0.8 * self.peak_v / (self.fall_10 - self.fall_90)

    @property
    def start_s(self):
        return self.rise_10 - 0.1 * self.peak_v / self.rise_slope

    @property
    def end_s(self):
        return self.fall_10 + 0.1 * self.peak_v / self.fall_slope

    def __call__(self, time_s):
        rising = 0.1 * self.peak_v + self.rise_slope * (time_s - self.rise_10)
        falling = 0.9 * self.peak_v - self.fall_slope * (time_s - self.fall_90)
        return min(max(min(rising, falling), 0.0), self.peak_v)


# ------------------------------------------------------------------------------
# Bitline and sense input
# ------------------------------------------------------------------------------
class Bitline:
    """The bitline node and the sense input behind the isolation device.

    The input pair's gates hold about as much charge as the bitline itself,
    behind several kilohms, so in a short read the bitline node falls faster
    than its total capacitance suggests and the input lags it.
    """

    def __init__(self, parameters):
        self.bitline = (parameters["bitline_node_v"], parameters["bitline_node_capacitance_f"])
        self.sense = (parameters["sense_input_v"], parameters["sense_input_capacitance_f"])
        self.isolation = RegularGridInterpolator(
            (parameters["isolation_v"], parameters["isolation_v"]), parameters["isolation_current_a"],
            bounds_error=False, fill_value=None)

    def bitline_f(self, level_v):
        return np.interp(level_v, *self.bitline)

    def sense_f(self, level_v):
        return np.interp(level_v, *self.sense)

    def passed_a(self, sense_v, bitline_v):
        """Current from the sense input to the bitline."""
        sense_v, bitline_v = np.broadcast_arrays(np.asarray(sense_v, dtype=float), np.asarray(bitline_v, dtype=float))
        points = np.stack([sense_v.ravel(), bitline_v.ravel()], axis=-1)
        return self.isolation(points).reshape(sense_v.shape)


# ------------------------------------------------------------------------------
# Bitline split
# ------------------------------------------------------------------------------
def bitline_trace(parameters, mode, scale=1.0, stop_s=None):
    """Times and voltages of the bitline that the cell discharges and of its sense input.

    C_b dv_b/dt = i_iso(v_s, v_b) - i_cell(v_wl, v_b) and C_s dv_s/dt = -i_iso,
    by fourth-order Runge-Kutta steps, for one cell current scale or an array
    of them. The traces are [time][scale] for the bitline and the input.
    """
    if mode not in MODES:
        raise ParameterError(f"no mode {mode!r}")
    events = parameters["timing"][mode]
    vdd_v = parameters["vdd_v"]
    current = CellCurrent(parameters, scale)
    bitline = Bitline(parameters)
    wordline = Wordline(events)
    stop_s = events["t_sae_50_s"] if stop_s is None else stop_s
    start_s = wordline.start_s
    state = np.full((2,) + np.shape(scale), vdd_v, dtype=float)
    if stop_s <= start_s:
        return np.array([start_s]), state[np.newaxis]

    def slope(time_s, levels):
        bitline_v, sense_v = levels
        passed = bitline.passed_a(sense_v, bitline_v)
        return np.stack([(passed - current(wordline(time_s), bitline_v)) / bitline.bitline_f(bitline_v),
                         -passed / bitline.sense_f(sense_v)])

    times = np.linspace(start_s, stop_s, INTEGRATION_STEPS + 1)
    step = times[1] - times[0]
    trace = [state]
    for time_s in times[:-1]:
        k1 = slope(time_s, state)
        k2 = slope(time_s + step / 2, state + step / 2 * k1)
        k3 = slope(time_s + step / 2, state + step / 2 * k2)
        k4 = slope(time_s + step, state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        trace.append(state)
    return times, np.array(trace)


def integrated_split_v(parameters, mode, scale=1.0):
    """Bitline differential at sae rising through vdd/2; the other bitline and its input stay at vdd."""
    _, trace = bitline_trace(parameters, mode, scale)
    split = parameters["vdd_v"] - trace[-1][0]
    return float(split) if np.ndim(split) == 0 else split


def column_ratio(parameters, mode):
    """The extracted slice's split over the integrated one, both at the nominal cell current."""
    nominal = integrated_split_v(parameters, mode)
    if not nominal > 0:
        raise ParameterError(f"the {mode} read integrates to no split")
    return parameters["column_split_v"][mode] / nominal


def split_v(parameters, mode, scale=1.0):
    """The extracted slice's split on the modelled edges, scaled with the cell current by the integration."""
    split = column_ratio(parameters, mode) * integrated_split_v(parameters, mode, scale)
    return float(split) if np.ndim(split) == 0 else split


def split_slope_v_per_s(parameters, mode, scale=1.0):
    """Rate at which the split grows where the wordline starts to close, scaled as the split is."""
    events = parameters["timing"][mode]
    time_s = events["t_wl_fall_90_s"]
    _, trace = bitline_trace(parameters, mode, scale, stop_s=min(time_s, events["t_sae_50_s"]))
    bitline_v, sense_v = trace[-1]
    bitline = Bitline(parameters)
    rate = ((CellCurrent(parameters, scale)(parameters["vdd_v"], bitline_v) - bitline.passed_a(sense_v, bitline_v))
            / bitline.bitline_f(bitline_v))
    rate = rate * column_ratio(parameters, mode)
    return float(rate) if np.ndim(rate) == 0 else rate


# ------------------------------------------------------------------------------
# Replica timing
# ------------------------------------------------------------------------------
def replica_trip_s(parameters, scale=1.0):
    """Segment A's fall to the detector threshold, C_A (vdd - v_trip) / (kA i_cell)."""
    vdd_v = parameters["vdd_v"]
    drop_v = vdd_v - parameters["replica_trip_v"]
    current = CellCurrent(parameters, scale)
    mean_current = float(np.mean(current(vdd_v, vdd_v - drop_v * np.linspace(0, 1, 9))))
    return parameters["replica_a_capacitance_f"] * drop_v / (parameters["replica_a_pull_count"] * mean_current)


def replica_trip_simulated_s(parameters, mode="fast"):
    events = parameters["timing"][mode]
    return events["t_tap_a_s"] - events["t_rwl_50_s"]


# ------------------------------------------------------------------------------
# Access and windows
# ------------------------------------------------------------------------------
def access_s(parameters, mode):
    """Latched address edge to dout, through wl_en, the replica, sae and the sense path."""
    events = parameters["timing"][mode]
    return parameters["t_address_to_wl_en_s"] + events["t_sae_50_s"] + parameters["sense_delay_s"]


def write_window_s(parameters):
    events = parameters["timing"]["write"]
    return events["t_wr_en_fall_50_s"] - events["t_wr_en_rise_50_s"]


def precharge_window_s(parameters, period_s, cycle="fast"):
    """Time in a cycle with precharge on, from pre_b falling to pre_b rising a period later."""
    events = parameters["timing"][cycle]
    return period_s - (events["t_pre_b_fall_50_s"] - events["t_pre_b_rise_50_s"])


# ------------------------------------------------------------------------------
# Stepping through accesses
# ------------------------------------------------------------------------------
class Macro:
    """Words held, stepped one access a cycle with the figures of each."""

    WORDS = 16
    BITS = 16

    def __init__(self, parameters, period_s=6e-9):
        self.parameters = parameters
        self.period_s = period_s
        self.words = [None] * self.WORDS
        self.splits = {mode: split_v(parameters, mode) for mode in MODES}

    def _address(self, address):
        if not 0 <= address < self.WORDS:
            raise ValueError(f"address {address} outside 0 to {self.WORDS - 1}")

    def write(self, address, word):
        self._address(address)
        window = write_window_s(self.parameters)
        written = window >= self.parameters["write_time_s"]
        if written:
            self.words[address] = word & (1 << self.BITS) - 1
        return {"write": True, "address": address, "written": written, "window_s": window,
                "precharge_s": precharge_window_s(self.parameters, self.period_s, "write")}

    def read(self, address, fast=True):
        self._address(address)
        mode = "fast" if fast else "robust"
        split = self.splits[mode]
        access = access_s(self.parameters, mode)
        decided = split > abs(self.parameters["offset_nominal_v"]) and access < self.period_s
        word = self.words[address] if decided else None
        return {"write": False, "address": address, "mode": mode, "word": word, "split_v": split,
                "access_s": access, "precharge_s": precharge_window_s(self.parameters, self.period_s, mode)}
