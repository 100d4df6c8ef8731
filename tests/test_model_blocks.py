# ==============================================================================
# test_model_blocks.py    block measures on known waveforms
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def grid(stop, step=1e-12):
    return np.arange(0.0, stop, step)


def edge(time, at_time, low, high, ramp=100e-12):
    """A linear edge from low to high centred on at_time."""
    return low + (high - low) * np.clip((time - at_time) / ramp + 0.5, 0.0, 1.0)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Capacitance, charge and crossings
# ------------------------------------------------------------------------------
def test_ramp_capacitance_of_a_known_discharge():
    time = grid(3e-9)
    voltage = VDD - 50e-6 / 40e-15 * np.clip(time - 1e-9, 0, None)
    found = blocks.ramp_capacitance(time, voltage, 50e-6, VDD - 0.05, VDD - 0.4, 1e-9)
    assert found == pytest.approx(40e-15, rel=1e-3)


def test_ramp_capacitance_rejects_swapped_levels_and_a_missing_ramp():
    time = grid(3e-9)
    voltage = VDD - 50e-6 / 40e-15 * np.clip(time - 1e-9, 0, None)
    with pytest.raises(BlockError):
        blocks.ramp_capacitance(time, voltage, 50e-6, VDD - 0.4, VDD - 0.05, 1e-9)
    with pytest.raises(BlockError):
        blocks.ramp_capacitance(time, np.full(time.size, VDD), 50e-6, VDD - 0.05, VDD - 0.4, 1e-9)


def test_crossing_keeps_the_direction():
    time = grid(4e-9)
    pulse = edge(time, 1e-9, 0, VDD) - edge(time, 3e-9, 0, VDD)
    assert blocks.crossing(time, pulse, VDD / 2, 1, 0, 4e-9, "pulse") == pytest.approx(1e-9, abs=1e-12)
    assert blocks.crossing(time, pulse, VDD / 2, -1, 0, 4e-9, "pulse") == pytest.approx(3e-9, abs=1e-12)
    with pytest.raises(BlockError):
        blocks.crossing(time, pulse, VDD / 2, 1, 1.5e-9, 4e-9, "pulse")


def test_loads_from_known_charges():
    time = grid(10.5e-9)
    wave = {"scale": time, "v(bbl)": VDD - 50e-6 / 36e-15 * np.clip(time - 1e-9, 0, None)}
    for vector, start, farad in (("i(vswl0)", 0.5e-9, 2.5e-15), ("i(vspre)", 3.0e-9, 3e-15),
                                 ("i(vswren)", 5.5e-9, 4.5e-15), ("i(vssae)", 8.0e-9, 34e-15)):
        # a current pulse of 200 ps that carries C vdd
        wave[vector] = np.where((time >= start) & (time < start + 200e-12), farad * VDD / 200e-12, 0.0)
    loads = blocks.loads_from(wave, VDD)
    assert loads["bitline_capacitance_f"] == pytest.approx(36e-15, rel=1e-3)
    assert loads["wordline_capacitance_f"] == pytest.approx(2.5e-15, rel=1e-2)
    assert loads["pre_b_capacitance_f"] == pytest.approx(3e-15, rel=1e-2)
    assert loads["wr_en_capacitance_f"] == pytest.approx(4.5e-15, rel=1e-2)
    assert loads["sae_capacitance_f"] == pytest.approx(34e-15, rel=1e-2)


def test_loads_reject_a_negative_charge():
    time = grid(10.5e-9)
    wave = {"scale": time, "v(bbl)": VDD - 50e-6 / 36e-15 * np.clip(time - 1e-9, 0, None)}
    for vector in ("i(vswl0)", "i(vspre)", "i(vswren)", "i(vssae)"):
        wave[vector] = np.zeros(time.size)
    wave["i(vswl0)"][(time > 0.5e-9) & (time < 0.7e-9)] = -1e-4
    with pytest.raises(BlockError):
        blocks.loads_from(wave, VDD)


def two_node_ramp(bitline_f=20e-15, sense_f=25e-15, share=0.4, sign=1):
    """The ramp with a fixed share of its current drawn from the sense input."""
    time = grid(4e-9)
    source = blocks.ramp_current(time)
    drawn = np.concatenate(([0.0], np.cumsum(0.5 * (source[1:] + source[:-1]) * np.diff(time))))
    wave = {"scale": time, "v(bbl)": VDD + 0.02 - (1 - share) * drawn / bitline_f,
            "v(inp)": VDD + 0.02 - share * drawn / sense_f, "i(iso)": sign * share * source}
    return wave


def test_bitline_and_input_capacitance_from_the_isolation_current():
    for sign in (1, -1):
        found = blocks.bitline_nodes_from(two_node_ramp(sign=sign), VDD, "v(inp)", "i(iso)", sign)
        assert np.allclose(found["bitline_node_capacitance_f"], 20e-15, rtol=2e-3)
        assert np.allclose(found["sense_input_capacitance_f"], 25e-15, rtol=2e-3)
        assert np.all(np.diff(found["bitline_node_v"]) > 0)
        assert found["bitline_node_v"][-1] < VDD - blocks.BITLINE_TOP


def test_bitline_nodes_need_the_input_to_fall_and_the_right_sign():
    wave = two_node_ramp()
    with pytest.raises(BlockError):
        blocks.bitline_nodes_from({**wave, "v(inp)": np.full(wave["scale"].size, VDD)}, VDD, "v(inp)", "i(iso)", 1)
    with pytest.raises(BlockError):
        blocks.bitline_nodes_from(wave, VDD, "v(inp)", "i(iso)", -1)


def test_isolation_table_of_a_known_resistor():
    levels = blocks.isolation_grid(VDD)
    sense, bitline = np.meshgrid(levels, levels, indexing="ij")
    columns = {"in_v": sense.ravel(), "bl_v": bitline.ravel(), "current": ((sense - bitline) / 5e3).ravel()}
    table = np.array(blocks.isolation_table(columns, VDD)["isolation_current_a"])
    assert table[-1, 0] == pytest.approx((levels[-1] - levels[0]) / 5e3)
    assert table[0, -1] == pytest.approx(-(levels[-1] - levels[0]) / 5e3)
    with pytest.raises(BlockError):
        blocks.isolation_table({**columns, "current": -columns["current"]}, VDD)
    with pytest.raises(BlockError):
        blocks.isolation_table({key: value[:-1] for key, value in columns.items()}, VDD)


def test_isolation_device_flat_and_hierarchical():
    flat = (".subckt column bl blb\nX3 xsense_inp xsense_iso bl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5\n"
            "X4 blb xsense_iso xsense_inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5\n.ends column\n")
    device = blocks.isolation_device(flat)
    assert (device["path"], device["sign"], device["parameters"]) == ("x3", 1, "w=2 l=0.5")
    nested = (ROOT / "cells" / "sense_amp.spice").read_text() + ".subckt column bl blb\n.ends column\n"
    device = blocks.isolation_device(nested)
    assert (device["path"], device["model"], device["sign"]) == ("xsense.xmisa", "sky130_fd_pr__pfet_01v8", 1)
    with pytest.raises(BlockError):
        blocks.isolation_device(".subckt column bl blb\n.ends column\n")


# ------------------------------------------------------------------------------
# Detector, noise and write
# ------------------------------------------------------------------------------
def test_switching_threshold_of_a_known_inverter():
    rbl = np.linspace(0, VDD, 901)
    tap = VDD / 2 * (1 - np.tanh((rbl - 0.83) / 0.02))
    assert blocks.switching_threshold(rbl, tap) == pytest.approx(0.83, abs=2e-3)
    with pytest.raises(BlockError):
        blocks.switching_threshold(rbl, rbl + 0.1)


def test_integrated_white_noise_and_the_clipped_rise():
    frequency = np.logspace(3, 11, 161)
    white = np.full(frequency.size, 40e-9)
    assert blocks.integrated_noise(frequency, white, 1e3, 1e9) == pytest.approx(40e-9 * np.sqrt(1e9 - 1e3), rel=1e-3)
    rising = np.where(frequency > 1e8, 40e-9 * frequency / 1e8, 40e-9)
    assert blocks.integrated_noise(frequency, rising, 1e3, 1e9) == pytest.approx(40e-9 * np.sqrt(1e9), rel=1e-3)
    with pytest.raises(BlockError):
        blocks.integrated_noise(frequency, white, 1e3, 1e12)


def test_noise_bias_at_the_start_of_integration():
    sae = np.linspace(0, VDD, 181)
    latch = np.where(sae < 0.8, VDD, VDD - 2.0 * (sae - 0.8))
    nodes = {"OA": "oa", "OB": "ob", "INP": "inp", "INN": "inn"}
    sweep = {"sae_v": sae, "v(oa)": latch, "v(ob)": latch.copy(),
             "v(inp)": np.full(sae.size, VDD - 0.05), "v(inn)": np.full(sae.size, VDD - 0.05)}
    assert blocks.noise_bias_from(sweep, VDD, nodes) == pytest.approx(0.8 + 0.02 * VDD / 2.0, abs=1e-6)
    sweep["v(ob)"] = latch - 0.1 * (sae > 0.7)
    with pytest.raises(BlockError):
        blocks.noise_bias_from(sweep, VDD, nodes)


def test_write_time_from_wordline_to_flip():
    time = grid(2e-9)
    wave = {"scale": time, "v(wl)": edge(time, 0.55e-9, 0, VDD),
            "v(xdut.q)": edge(time, 0.63e-9, VDD, 0, 40e-12), "v(xdut.qb)": edge(time, 0.65e-9, 0, VDD, 40e-12)}
    assert blocks.write_time_from(wave, VDD) == pytest.approx(0.09e-9, abs=2e-12)


# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------
def sense_wave(rise_delay, fall_delay, split_delay):
    time = grid(9.5e-9)
    sae = np.zeros(time.size)
    for number in range(3):
        start = blocks.SENSE_FIRST + number * blocks.SENSE_PERIOD + 50e-12
        sae += edge(time, start, 0, VDD) - edge(time, start + 0.9e-9, 0, VDD)
    first, second, third = (blocks.SENSE_FIRST + n * blocks.SENSE_PERIOD + 50e-12 for n in range(3))
    dout = (VDD - edge(time, first + 0.4e-9, 0, VDD) + edge(time, second + rise_delay, 0, VDD)
            - edge(time, third + fall_delay, 0, VDD))
    oa = np.full(time.size, VDD)
    ob = np.full(time.size, VDD)
    for start in (first, second, third):
        ob -= edge(time, start + split_delay, 0, VDD) - edge(time, start + 0.95e-9, 0, VDD)
    return {"scale": time, "v(sae)": sae, "v(dout)": dout, "oa": oa, "ob": ob}


def test_sense_delay_takes_the_slower_edge():
    found = blocks.sense_from(sense_wave(0.3e-9, 0.5e-9, 0.2e-9), VDD, "oa", "ob")
    assert found["sense_delay_rise_s"] == pytest.approx(0.3e-9, abs=2e-12)
    assert found["sense_delay_fall_s"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["sense_delay_s"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["decision_time_s"] == pytest.approx(0.2e-9, abs=2e-12)
    swapped = blocks.sense_from(sense_wave(0.5e-9, 0.3e-9, 0.2e-9), VDD, "oa", "ob")
    assert swapped["sense_delay_rise_s"] == pytest.approx(0.5e-9, abs=2e-12)
    assert swapped["sense_delay_s"] == pytest.approx(0.5e-9, abs=2e-12)


def test_sense_delay_needs_dout_to_move():
    wave = sense_wave(0.3e-9, 0.5e-9, 0.2e-9)
    wave["v(dout)"] = np.zeros(wave["scale"].size)
    with pytest.raises(BlockError):
        blocks.sense_from(wave, VDD, "oa", "ob")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
DELAYS = {"win": 0.30e-9, "wl_rise": 0.60e-9, "rwl": 0.45e-9, "tap_a": 0.90e-9, "tap_b": 1.40e-9,
          "fast_close": 1.20e-9, "robust_close": 1.70e-9, "sae_fast": 1.10e-9, "sae_robust": 1.60e-9,
          "pre_b": 0.15e-9, "pre_b_fall": 5.4e-9, "wr_en": 0.55e-9, "write_close": 5.3e-9}
LEAD = 20e-12


def timing_wave():
    time = grid(blocks.FIRST_EDGE + 3 * blocks.PERIOD, 2e-12)
    zero = np.zeros(time.size)
    wave = {"scale": time}
    for name in ("v(wl_en)", "v(xcontrol.win)", "v(rwl)", "v(tap_a)", "v(tap_b)", "v(sae)", "v(pre_b)", "v(wr_en)"):
        wave[name] = zero.copy()
    for row in range(16):
        wave[f"v(wl{row})"] = zero.copy()
    address = blocks.START_ADDRESS
    for bit in range(4):
        wave[f"v(a{bit})"] = np.full(time.size, VDD * (address >> bit & 1))

    def pulse(name, start, stop):
        wave[name] += edge(time, start, 0, VDD) - edge(time, stop, 0, VDD)

    for number, (name, row, _, we) in enumerate(blocks.CYCLES):
        start = blocks.FIRST_EDGE + number * blocks.PERIOD + 50e-12
        pulse("v(wl_en)", start, start + blocks.HIGH)
        for bit in range(4):
            if (row ^ address) >> bit & 1:
                wave[f"v(a{bit})"] += (1 if row >> bit & 1 else -1) * (edge(time, start - LEAD, 0, VDD))
        address = row
        close = DELAYS["write_close"] if we else DELAYS[f"{name}_close"]
        pulse("v(xcontrol.win)", start + DELAYS["win"], start + blocks.HIGH + 0.2e-9)
        pulse(f"v(wl{row})", start + DELAYS["wl_rise"], start + close)
        pulse("v(rwl)", start + DELAYS["rwl"], start + close)
        pulse("v(tap_a)", start + DELAYS["tap_a"], start + blocks.HIGH + 0.5e-9)
        pulse("v(tap_b)", start + DELAYS["tap_b"], start + blocks.HIGH + 0.5e-9)
        pulse("v(pre_b)", start + DELAYS["pre_b"], start + DELAYS["pre_b_fall"])
        if we:
            pulse("v(wr_en)", start + DELAYS["wr_en"], start + DELAYS["write_close"])
        else:
            pulse("v(sae)", start + DELAYS[f"sae_{name}"], start + blocks.HIGH + 0.3e-9)
    return wave


def test_timing_edges_relative_to_wl_en():
    events, lead = blocks.timing_from(timing_wave(), VDD)
    fast, robust, write = events["fast"], events["robust"], events["write"]
    assert fast["t_win_s"] == pytest.approx(DELAYS["win"], abs=2e-12)
    assert fast["t_wl_rise_50_s"] == pytest.approx(DELAYS["wl_rise"], abs=2e-12)
    assert fast["t_wl_rise_10_s"] < fast["t_wl_rise_50_s"] < fast["t_wl_rise_90_s"]
    assert fast["t_wl_fall_50_s"] == pytest.approx(DELAYS["fast_close"], abs=2e-12)
    assert fast["t_wl_fall_90_s"] < fast["t_wl_fall_50_s"] < fast["t_wl_fall_10_s"]
    assert robust["t_wl_fall_50_s"] == pytest.approx(DELAYS["robust_close"], abs=2e-12)
    assert fast["t_sae_50_s"] == pytest.approx(DELAYS["sae_fast"], abs=2e-12)
    assert robust["t_sae_50_s"] == pytest.approx(DELAYS["sae_robust"], abs=2e-12)
    assert fast["t_tap_a_s"] == pytest.approx(DELAYS["tap_a"], abs=2e-12)
    assert fast["t_tap_b_s"] == pytest.approx(DELAYS["tap_b"], abs=2e-12)
    assert fast["t_pre_b_rise_50_s"] == pytest.approx(DELAYS["pre_b"], abs=2e-12)
    assert fast["t_pre_b_fall_50_s"] == pytest.approx(DELAYS["pre_b_fall"], abs=2e-12)
    assert "t_sae_50_s" not in write and "t_wr_en_rise_50_s" not in fast
    assert write["t_wr_en_rise_50_s"] == pytest.approx(DELAYS["wr_en"], abs=2e-12)
    assert write["t_wr_en_fall_50_s"] == pytest.approx(DELAYS["write_close"], abs=2e-12)
    assert lead == pytest.approx(LEAD, abs=2e-12)


def test_timing_levels_follow_a_low_wordline_peak():
    wave = timing_wave()
    time = wave["scale"]
    start = blocks.FIRST_EDGE + 50e-12
    row = blocks.CYCLES[0][1]
    window = (time > start) & (time < start + 3e-9)
    wave[f"v(wl{row})"][window] *= 1.2 / VDD
    fast = blocks.timing_from(wave, VDD)[0]["fast"]
    assert fast["wl_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert fast["t_wl_rise_50_s"] == pytest.approx(DELAYS["wl_rise"], abs=2e-12)
    assert fast["t_wl_rise_90_s"] == pytest.approx(DELAYS["wl_rise"] + 0.04e-9, abs=2e-12)
    assert fast["t_wl_fall_90_s"] == pytest.approx(DELAYS["fast_close"] - 0.04e-9, abs=2e-12)


def test_timing_rejects_a_wrong_row():
    wave = timing_wave()
    start = blocks.FIRST_EDGE + 50e-12
    time = wave["scale"]
    wave["v(wl3)"] += edge(time, start + 0.6e-9, 0, VDD) - edge(time, start + 1.2e-9, 0, VDD)
    with pytest.raises(BlockError):
        blocks.timing_from(wave, VDD)


def test_timing_needs_sense_enable_in_a_read():
    wave = timing_wave()
    wave["v(sae)"] = np.zeros(wave["scale"].size)
    with pytest.raises(BlockError):
        blocks.timing_from(wave, VDD)


def test_load_slice_leaves_out_the_bitcells():
    flat = (".subckt column wl0 bl blb sae vdd vss\n"
            "X0 x0_q wl0 bl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35\n"
            "X1 xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "C0 x0_q bl 0.1f\nC1 sae vdd 4f\n.ends column\n")
    kept = blocks.load_slice(flat).splitlines()
    assert kept[0].startswith(".subckt column_load wl0 bl blb sae vdd vss")
    assert kept[1:] == ["X1 xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "C1 sae vdd 4f",
                        ".ends column_load"]
    nested = (ROOT / "cells" / "column.spice").read_text()
    kept = blocks.load_slice(nested)
    assert "bitcell" not in kept and "sense_amp" in kept and "precharge" in kept
    with pytest.raises(BlockError):
        blocks.load_slice(".subckt column bl blb\nX1 a b c d nfet\n.ends column\n")


def column_read_wave(fast_split, robust_split):
    """The column's bitlines part by the given splits, blb the low side in the fast read."""
    wave = timing_wave()
    time = wave["scale"]
    wave["v(bl)"] = np.full(time.size, VDD)
    wave["v(blb)"] = np.full(time.size, VDD)
    for number, (name, _, _, we) in enumerate(blocks.CYCLES):
        if we:
            continue
        start = blocks.FIRST_EDGE + number * blocks.PERIOD + 50e-12
        sae = start + DELAYS[f"sae_{name}"]
        low = "v(blb)" if name == "fast" else "v(bl)"
        split = fast_split if name == "fast" else robust_split
        # a ramp that reaches the split exactly at sae
        ramp = np.clip((time - (sae - 0.5e-9)) / 0.5e-9, 0, None) * split
        wave[low] -= np.where(time < start + blocks.HIGH, ramp, 0)
    return wave


def test_column_split_at_sense_enable():
    splits = blocks.column_split_from(column_read_wave(0.15, 0.4), VDD)["column_split_v"]
    assert splits["fast"] == pytest.approx(0.15, rel=0.02)
    assert splits["robust"] == pytest.approx(0.4, rel=0.02)
    splits = blocks.column_split_from(column_read_wave(0.4, 0.15), VDD)["column_split_v"]
    assert splits["fast"] == pytest.approx(0.4, rel=0.02)
    assert splits["robust"] == pytest.approx(0.15, rel=0.02)


def test_column_split_needs_sense_enable_and_a_split():
    wave = column_read_wave(0.15, 0.4)
    wave["v(sae)"] = np.zeros(wave["scale"].size)
    with pytest.raises(BlockError):
        blocks.column_split_from(wave, VDD)
    with pytest.raises(BlockError):
        blocks.column_split_from(column_read_wave(0.0, 0.4), VDD)


def test_replay_keeps_every_point():
    time = grid(4e-9, 1e-12)
    values = edge(time, 2e-9, 0, VDD)
    points = np.array(blocks.replay(time, values).split(), dtype=float).reshape(-1, 2)
    assert points[:, 0] == pytest.approx(time, rel=1e-5)
    assert points[:, 1] == pytest.approx(values, abs=1e-5)


# ------------------------------------------------------------------------------
# Cells and spread
# ------------------------------------------------------------------------------
def cell_columns(q_top=0.1):
    wl, bl = blocks.cell_grids(VDD)
    wl_grid, bl_grid = np.meshgrid(wl, bl, indexing="ij")
    current = 1e-4 * (wl_grid / VDD) ** 2 * (bl_grid / VDD)
    return {"wl_v": wl_grid.ravel(), "bl_v": bl_grid.ravel(), "current": current.ravel(),
            "q": np.full(current.size, q_top), "qb": np.full(current.size, VDD)}


def test_cell_table_shape_and_orientation():
    wl, bl, current = blocks.cell_table(cell_columns(), VDD)
    assert current.shape == (wl.size, bl.size)
    assert current[-1, -1] == pytest.approx(1e-4)
    assert current[-1, 0] == pytest.approx(1e-4 * (1 - blocks.BL_SPAN))
    assert current[0, -1] == 0


def test_cell_table_rejects_a_flipped_cell_or_a_short_sweep():
    with pytest.raises(BlockError):
        blocks.cell_table(cell_columns(q_top=VDD / 2), VDD)
    short = {key: value[:-1] for key, value in cell_columns().items()}
    with pytest.raises(BlockError):
        blocks.cell_table(short, VDD)


def test_spread_check_in_both_ways():
    rng = np.random.default_rng(1)
    sampled = 1e-4 * (1 + 0.03 * rng.standard_normal(256))
    blocks.check_spread(sampled, np.full(8, 1e-4))
    with pytest.raises(BlockError):
        blocks.check_spread(sampled, 1e-4 * (1 + 0.03 * rng.standard_normal(8)))
    with pytest.raises(BlockError):
        blocks.check_spread(np.full(256, 1e-4), np.full(8, 1e-4))


# ------------------------------------------------------------------------------
# Netlist and log parsing
# ------------------------------------------------------------------------------
def test_pull_count_from_the_replica():
    text = (ROOT / "cells" / "replica.spice").read_text()
    assert blocks.pull_count(text) == 3
    text = text.replace("Xc2 wl rbl vdd vss replica_pull", "Xc2 rbl vdd vss replica_load")
    assert blocks.pull_count(text) == 2
    with pytest.raises(BlockError):
        blocks.pull_count("* nothing here\n")


def test_column_node_names_flat_and_hierarchical():
    flat = ".subckt column bl blb\nX1 xsense_oa xsense_ob bl bl nfet\n.ends column\n"
    nested = ".subckt column bl blb\nxsense bl blb sae dout vdd vss sense_amp\n.ends column\n"
    assert blocks.column_node(flat, "xcol", "xsense.oa") == "xcol.xsense_oa"
    assert blocks.column_node(nested, "xcol", "xsense.oa") == "xcol.xsense.oa"


def test_offset_result_parsing():
    log = "offset_prev0_mv = -3\noffset_prev1_mv = -4\noffset_mv = -3.5\n"
    assert blocks.offset_result(log) == pytest.approx(-0.0035)
    for log in ("offset_prev0_mv = -3\n", "offset_mv = nan-ish\n", "offset_mv = 1\noffset_mv = 2\n",
                "offset_mv = 50\n", "offset_mv = -500\n"):
        with pytest.raises(BlockError):
            blocks.offset_result(log)


def test_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(BlockError):
        blocks.table(tmp_path / "none.data", ["v(a)"])
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(BlockError):
        blocks.table(garbled, ["v(a)"])
    short = tmp_path / "short.data"
    write_table(short, ["time", "v(a)"], [[0.0, 1e-9], [1.0, 1.0]])
    with pytest.raises(BlockError):
        blocks.table(short, ["v(b)"])


def test_fill_rejects_an_unfilled_key():
    with pytest.raises(BlockError):
        blocks.fill("write.sp", {"HEADER": "h.spice"})


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 klu\n.temp -40\n.param vdd=1.62\n")
    assert blocks.header_temperature(header) == -40
    header.write_text(".param vdd=1.62\n")
    with pytest.raises(BlockError):
        blocks.header_temperature(header)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_runner_measures_a_known_capacitor(tmp_path):
    runner = blocks.Runner(tmp_path)
    runner.run("model_rc", (CASES / "model_rc.sp").read_text())
    wave = blocks.waveform(runner.path("model_rc.data"), ["v(bl)"])
    found = blocks.ramp_capacitance(wave["scale"], wave["v(bl)"], 50e-6, VDD - 0.05, VDD - 0.4, 1e-9)
    assert found == pytest.approx(40e-15, rel=0.01)
    assert runner.cpu["model_rc"] >= 0


@needs_ngspice
def test_runner_fails_on_a_broken_deck(tmp_path):
    runner = blocks.Runner(tmp_path)
    with pytest.raises(BlockError):
        runner.run("model_broken", (CASES / "model_broken.sp").read_text())
