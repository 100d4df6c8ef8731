# ==============================================================================
# blocks.py    block simulations for the model's parameters
# ==============================================================================

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.read import crossings

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
WIRES = ROOT / "cells" / "wires.spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
TIMEOUT = 300


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
WL_POINTS             = 13
BL_POINTS             = 10
BL_SPAN               = 0.6    # share of vdd, past the deepest robust split
CELL_SAMPLES          = 256
NOMINAL_CELLS         = 8
ROWS                  = 16
SLICES                = 16

BITLINE_CURRENT       = 50e-6
BITLINE_RISE          = 10e-12
BITLINE_START         = 1e-9
BITLINE_TOP           = 0.05
BITLINE_BOTTOM        = 0.4
BITLINE_BINS          = 12
SENSE_SPAN            = 0.3    # share of vdd, past the deepest robust input swing
ISOLATION_POINTS      = 12
ISOLATION_LEAKAGE     = 1e-9
REPLICA_CURRENT       = 10e-6

SENSE_SPLIT           = 0.1
SENSE_PERIOD          = 3.2e-9
SENSE_FIRST           = 1.5e-9

# The offset bench's fixture and search, so that the model's offsets are
# those of the sign-off's bench.
OFFSET_SAMPLES        = 30
OFFSET_RANGE          = 0.05
OFFSET_FIXTURE        = ROOT / "benches" / "offset_fixture.spice"
OFFSET_SEARCH         = ROOT / "benches" / "offset_search.spice"

NOISE_BALANCE         = 1e-3
NOISE_DROP            = 0.02
NOISE_INPUT_TOLERANCE = 5e-3
NOISE_LOW             = 1e3
NOISE_START           = 1e3
NOISE_STOP            = 1e11

# the macro's stated minimum clock, as in the read bench and the reference
PERIOD                = 6e-9
HIGH                  = 3.2e-9
FIRST_EDGE            = 2e-9
EDGE                  = 100e-12
ADDRESS_WINDOW        = 2e-9
ADDRESS_BITS          = 4

# name, selected row, speed, we
# The decoder's delay depends on the address before, by a few picoseconds
# that move the peak of a fast read's row by tens of millivolts, so the
# reads are those of the reference program: row 15 fast after reset leaves
# row 0 latched, then row 0 robust.
CYCLES = (("fast", 15, 1, 0), ("robust", 0, 0, 0), ("write", 15, 0, 1))
START_ADDRESS         = 0


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
def fill(template, values):
    """A deck from its template in benches/model, with every @KEY@ replaced."""
    try:
        text = (DECKS / template).read_text()
    except OSError as error:
        raise BlockError(f"{template}: {error}") from error
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z_]+@", text):
        raise BlockError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
    return text


class Runner:
    """Runs ngspice decks in one folder and keeps the CPU time of each."""

    def __init__(self, directory):
        self.directory = Path(directory)
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / ".spiceinit").write_text(SPICEINIT)
        self.cpu = {}

    def run(self, name, text, account=None):
        deck = self.directory / f"{name}.sp"
        log = self.directory / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as handle:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory, stdout=handle,
                                      stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BlockError(f"{name}: ngspice did not run ({error})") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        key = account or name
        self.cpu[key] = self.cpu.get(key, 0.0) + spent
        output = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BlockError(f"{name}: ngspice exit {done.returncode}, see {log}")
        if bad := re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", output):
            raise BlockError(f"{name}: {bad[0].strip()}")
        return output

    def path(self, name):
        return self.directory / name


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------
def table(path, wanted, rows=1):
    """Columns by lower-case name from a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().lower().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    if not names or data.shape[1] != len(names):
        raise BlockError(f"{path}: the header does not name every column")
    if data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: fewer than {rows} rows, or values that are not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if missing := [name for name in wanted if name not in columns]:
        raise BlockError(f"{path}: no column {', '.join(missing[:4])}")
    columns["scale"] = data[:, 0]
    return columns


def waveform(path, wanted):
    wave = table(path, wanted, rows=10)
    if np.any(np.diff(wave["scale"]) <= 0):
        raise BlockError(f"{path}: time does not rise")
    return wave


def header_temperature(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BlockError(f"{header}: {error}") from error
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise BlockError(f"{header}: needs exactly one .temp line")
    return float(found[0])


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------
def crossing(time, values, level, direction, start, stop, what):
    """The first crossing within [start, stop), which must exist."""
    found = crossings(time, values, level, direction)
    found = found[(found >= start) & (found < stop)]
    if not found.size:
        raise BlockError(f"{what} does not cross {level:.4g} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def ramp_capacitance(time, voltage, current, high, low, start):
    """C = I dt / dV between the falling crossings of high and low after start."""
    if not high > low:
        raise BlockError(f"the ramp's levels are out of order ({high:.4g} V, {low:.4g} V)")
    first = crossing(time, voltage, high, -1, start, time[-1] + 1, "the ramp")
    second = crossing(time, voltage, low, -1, first, time[-1] + 1, "the ramp")
    return current * (second - first) / (high - low)


def charge(time, current, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def switching_threshold(input_v, output_v):
    """The input at which an inverting stage's output equals its input."""
    difference = output_v - input_v
    found = crossings(input_v, difference, 0.0, -1)
    if found.size != 1:
        raise BlockError(f"the detector's transfer curve meets its input {found.size} times, not once")
    return float(found[0])


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, log-log interpolated.

    Above the frequency of its least value the density is held at that value.
    The static bias point has the reset devices as loads, so its gain falls
    above their pole and the input-referred density rises, where the latch in
    evaluation integrates instead.
    """
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise BlockError(f"the noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the band")
    if np.any(density <= 0):
        raise BlockError("the noise density is not positive")
    floor = int(np.argmin(density))
    density = np.where(np.arange(density.size) > floor, density[floor], density)
    inside = frequency[(frequency > low) & (frequency < high)]
    grid = np.concatenate(([low], inside, [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


# ------------------------------------------------------------------------------
# Netlist facts
# ------------------------------------------------------------------------------
def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not found:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", found[0])


def pull_count(text):
    """Pulling cells in segment A of the replica, from its subcircuit."""
    body = subcircuit(text, "replica_segment")
    count = sum(1 for line in body.splitlines()[1:]
                if line.strip().lower().startswith("x") and line.split()[-1].lower() == "replica_pull")
    if count < 1:
        raise BlockError("segment A of the replica has no pulling cell")
    return count


def wire_capacitance(text, net, cell="column"):
    """Sum of the wiring capacitors of one net of a cell."""
    total = 0.0
    for line in subcircuit(text, cell).splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0].lower().startswith("c") and net in (parts[1], parts[2]):
            total += float(parts[3])
    return total


def column_node(text, instance, path):
    """A node inside the column, named as the extracted (flat) or schematic netlist names it."""
    flat = path.replace(".", "_")
    body = subcircuit(text, "column")
    if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body):
        return f"{instance}.{flat}"
    return f"{instance}.{path}"


def load_slice(text):
    """The column without its bitcells, as subcircuit column_load.

    In the flat extraction a cell's devices and wiring touch its own nets
    (x3_q), and in the schematic the cells are bitcell instances.
    """
    lines = subcircuit(text, "column").splitlines()
    kept = [re.sub(r"(?i)^\.subckt\s+column\b", ".subckt column_load", lines[0])]
    dropped = 0
    for line in lines[1:-1]:
        parts = line.split()
        cell = parts and (parts[-1].lower() == "bitcell"
                          or any(re.match(r"(?i)^x\d+[_.]", part) for part in parts[1:]))
        if cell:
            dropped += 1
        else:
            kept.append(line)
    if not dropped:
        raise BlockError("the column holds no bitcells to leave out of its load slice")
    return "\n".join(kept + [".ends column_load"])


def column_state(text, instance, latch):
    """Checkerboard in the column's cells and the output latch at latch (0 or 1)."""
    nodes = []
    for row in range(ROWS):
        low, high = ("q", "qb") if row % 2 == 0 else ("qb", "q")
        nodes.append(f"v({column_node(text, instance, f'x{row}.{low}')})=0")
        nodes.append(f"v({column_node(text, instance, f'x{row}.{high}')})={{vdd}}")
    nodes.append(f"v({column_node(text, instance, 'xsense.q')})={{{latch}*vdd}}")
    nodes.append(f"v({column_node(text, instance, 'xsense.qb')})={{vdd-{latch}*vdd}}")
    return "\n".join(".ic " + " ".join(nodes[index:index + 4]) for index in range(0, len(nodes), 4))


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
def cell_grids(vdd):
    return np.linspace(0.0, vdd, WL_POINTS), np.linspace(vdd * (1 - BL_SPAN), vdd, BL_POINTS)


def cell_current(runner, paths, vdd):
    wl, bl = cell_grids(vdd)
    wl_step, bl_step = wl[1] - wl[0], bl[1] - bl[0]
    runner.run("cell_current", fill("cell_current.sp", {
        **paths, "BL_START": f"{bl[0]:.6f}", "BL_STOP": f"{bl[-1] + bl_step / 2:.6f}", "BL_STEP": f"{bl_step:.6f}",
        "WL_START": f"{wl[0]:.6f}", "WL_STOP": f"{wl[-1] + wl_step / 2:.6f}", "WL_STEP": f"{wl_step:.6f}"}))
    return cell_table(table(runner.path("cell_current.data"), ["wl_v", "bl_v", "current", "q", "qb"]), vdd)


def cell_table(columns, vdd):
    """The read current table [wl][bl], with the stored 0 held at every point."""
    wl, bl = cell_grids(vdd)
    count = wl.size * bl.size
    if columns["current"].size != count:
        raise BlockError(f"the cell sweep gave {columns['current'].size} points, not {count}")
    grid_wl = columns["wl_v"].reshape(wl.size, bl.size)
    grid_bl = columns["bl_v"].reshape(wl.size, bl.size)
    if np.abs(grid_wl - wl[:, None]).max() > 1e-6 or np.abs(grid_bl - bl[None, :]).max() > 1e-6:
        raise BlockError("the cell sweep's points are not the wl and bl grids")
    if columns["q"].max() > vdd / 4 or columns["qb"].min() < 3 * vdd / 4:
        raise BlockError("the cell lost its stored 0 during the sweep")
    current = columns["current"].reshape(wl.size, bl.size)
    if current[-1].min() <= 0:
        raise BlockError("the cell draws no read current with its wordline high")
    return wl, bl, current


def cell_instances(count):
    lines = []
    for index in range(count):
        if index % 2 == 0:
            lines.append(f"Vs{index} bias b{index} 0\nXc{index} wl b{index} bias vdd 0 bitcell\n"
                         f".nodeset v(xc{index}.q)=0 v(xc{index}.qb)={{vdd}}")
        else:
            lines.append(f"Vs{index} bias b{index} 0\nXc{index} wl bias b{index} vdd 0 bitcell\n"
                         f".nodeset v(xc{index}.q)={{vdd}} v(xc{index}.qb)=0")
    return "\n".join(lines)


def low_node(index):
    return f"v(xc{index}.q)" if index % 2 == 0 else f"v(xc{index}.qb)"


def cell_samples(runner, paths, vdd, count, mismatch, name):
    chunks = [range(start, min(start + 32, count)) for start in range(0, count, 32)]
    save = "\n".join(f"wrdata {name}_{number}.data " + " ".join(f"i(vs{index}) {low_node(index)}" for index in chunk)
                     for number, chunk in enumerate(chunks))
    runner.run(name, fill("cell_samples.sp", {**paths, "MISMATCH": mismatch, "CELLS": cell_instances(count),
                                              "SAVE": save}), account="cell_samples")
    currents = []
    for number, chunk in enumerate(chunks):
        columns = table(runner.path(f"{name}_{number}.data"),
                        [f"i(vs{index})" for index in chunk] + [low_node(index) for index in chunk])
        for index in chunk:
            if columns[low_node(index)][0] > vdd / 4:
                raise BlockError(f"{name}: cell {index} lost its stored 0")
            currents.append(float(columns[f"i(vs{index})"][0]))
    return np.array(currents)


def check_spread(sampled, nominal):
    """Mismatch must spread the sampled cells and leave the nominal ones equal."""
    if np.ptp(nominal) > 1e-6 * abs(np.mean(nominal)):
        raise BlockError("cells without mismatch differ, so the nominal deck is not nominal")
    if np.std(sampled) < 0.01 * abs(np.mean(sampled)):
        raise BlockError("the sampled cells do not spread, so mismatch did not take effect")


def write_time(runner, paths, vdd):
    runner.run("write", fill("write.sp", paths))
    wave = waveform(runner.path("write.data"), ["v(wl)", "v(xdut.q)", "v(xdut.qb)"])
    return write_time_from(wave, vdd)


def write_time_from(wave, vdd):
    time = wave["scale"]
    rise = crossing(time, wave["v(wl)"], vdd / 2, 1, 0, time[-1] + 1, "wl")
    flip = crossing(time, wave["v(xdut.q)"] - wave["v(xdut.qb)"], 0.0, -1, rise, time[-1] + 1, "q - qb")
    return flip - rise


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
def column_loads(runner, paths, text, vdd):
    state = column_state(text, "xbit", 0) + "\n" + column_state(text, "xload", 0)
    device = isolation_device(text)
    probe = f"@m.xbit.{device['path']}.m{device['model']}[id]"
    input_node = column_node(text, "xbit", "xsense.inp")
    runner.run("column_loads", fill("column_loads.sp", {**paths, "STATE": state, "INPUT": input_node,
                                                        "ISOLATION": probe}))
    wave = waveform(runner.path("column_loads.data"),
                    ["v(bbl)", "i(vswl0)", "i(vspre)", "i(vswren)", "i(vssae)", f"v({input_node})", probe.lower()])
    loads = loads_from(wave, vdd)
    loads.update(bitline_nodes_from(wave, vdd, f"v({input_node})", probe.lower(), device["sign"]))
    return loads


def loads_from(wave, vdd):
    time = wave["scale"]
    loads = {"bitline_capacitance_f": ramp_capacitance(time, wave["v(bbl)"], BITLINE_CURRENT,
                                                       vdd - BITLINE_TOP, vdd - BITLINE_BOTTOM, BITLINE_START)}
    # each input ramps at the start of its window and settles within it
    for key, vector, start, stop in (("wordline_capacitance_f", "i(vswl0)", 0.3e-9, 2.8e-9),
                                     ("pre_b_capacitance_f", "i(vspre)", 2.8e-9, 5.3e-9),
                                     ("wr_en_capacitance_f", "i(vswren)", 5.3e-9, 7.8e-9),
                                     ("sae_capacitance_f", "i(vssae)", 7.8e-9, 10.3e-9)):
        loads[key] = charge(time, wave[vector], start, stop) / vdd
        if loads[key] <= 0:
            raise BlockError(f"{key} is not positive ({loads[key]:.3g} F)")
    return loads


def ramp_current(time):
    return BITLINE_CURRENT * np.clip((time - BITLINE_START) / BITLINE_RISE, 0.0, 1.0)


def binned_capacitance(time, voltage, current, top, bottom, what):
    """Charge over each voltage step of a falling node, C(v) at the step centres, lowest voltage first."""
    levels = np.linspace(top, bottom, BITLINE_BINS + 1)
    times = [crossing(time, voltage, levels[0], -1, BITLINE_START, time[-1] + 1, what)]
    for level in levels[1:]:
        times.append(crossing(time, voltage, level, -1, times[-1], time[-1] + 1, what))
    capacitance = np.array([charge(time, current, early, late) / (high - low)
                            for early, late, high, low in zip(times, times[1:], levels, levels[1:])])
    if np.any(capacitance <= 0):
        raise BlockError(f"{what} takes no charge over part of its swing")
    return 0.5 * (levels[1:] + levels[:-1])[::-1], capacitance[::-1]


def bitline_nodes_from(wave, vdd, input_vector, isolation_vector, sign):
    """Bitline and sense input capacitance against their own voltage, from the ramp and the isolation current.

    The ramp source feeds the bitline node, and the isolation device carries
    the sense input's share, so each node's charge is known without a model
    of the other.
    """
    time = wave["scale"]
    passed = sign * wave[isolation_vector]
    bitline_v, bitline_f = binned_capacitance(time, wave["v(bbl)"], ramp_current(time) - passed,
                                              vdd - BITLINE_TOP, vdd * (1 - BL_SPAN), "the bitline")
    input_v, input_f = binned_capacitance(time, wave[input_vector], passed,
                                          vdd - BITLINE_TOP, vdd * (1 - SENSE_SPAN), "the sense input")
    return {"bitline_node_v": bitline_v.tolist(), "bitline_node_capacitance_f": bitline_f.tolist(),
            "sense_input_v": input_v.tolist(), "sense_input_capacitance_f": input_f.tolist()}


# ------------------------------------------------------------------------------
# Sense isolation
# ------------------------------------------------------------------------------
def isolation_device(text):
    """The pfet between bl and the sense input, as the column's netlist draws it.

    The path is below the column instance, and sign turns the device's drain
    current into current from the input to bl.
    """
    for cell, gate, prefix in (("column", "xsense_iso", ""), ("sense_amp", "iso", "xsense.")):
        try:
            body = subcircuit(text, cell)
        except BlockError:
            continue
        for line in body.splitlines()[1:]:
            parts = line.split()
            if (len(parts) >= 6 and parts[0].lower().startswith("x") and "pfet" in parts[5].lower()
                    and parts[2] == gate and "bl" in (parts[1], parts[3])):
                return {"path": prefix + parts[0].lower(), "model": parts[5].lower(),
                        "sign": 1 if parts[3] == "bl" else -1, "bulk": parts[4],
                        "parameters": " ".join(parts[6:])}
    raise BlockError("the column has no isolation pfet between bl and the sense input")


def isolation_grid(vdd):
    return np.linspace(vdd * (1 - BL_SPAN), vdd, ISOLATION_POINTS)


def isolation(runner, paths, text, vdd):
    device = isolation_device(text)
    bulk = "vdd" if device["bulk"].lower() in ("vdd", "vpwr") else device["bulk"]
    line = f"Xiso in 0 bl {bulk} {device['model']} {device['parameters']}"
    levels = isolation_grid(vdd)
    step = levels[1] - levels[0]
    runner.run("isolation", fill("isolation.sp", {**paths, "DEVICE": line, "START": f"{levels[0]:.6f}",
                                                  "STOP": f"{levels[-1] + step / 2:.6f}", "STEP": f"{step:.6f}"}))
    return isolation_table(table(runner.path("isolation.data"), ["in_v", "bl_v", "current"]), vdd)


def isolation_table(columns, vdd):
    """Current from the sense input to bl, [input][bl]; it must flow toward the lower side."""
    levels = isolation_grid(vdd)
    count = levels.size
    if columns["current"].size != count * count:
        raise BlockError(f"the isolation sweep gave {columns['current'].size} points, not {count * count}")
    grid_in = columns["in_v"].reshape(count, count)
    grid_bl = columns["bl_v"].reshape(count, count)
    if np.abs(grid_in - levels[:, None]).max() > 1e-4 or np.abs(grid_bl - levels[None, :]).max() > 1e-4:
        raise BlockError("the isolation sweep's points are not its grid")
    current = columns["current"].reshape(count, count)
    difference = levels[:, None] - levels[None, :]
    # leakage of either junction can reverse a sub-nanoampere current where the device is off
    if np.any((current * difference < 0) & (np.abs(current) > ISOLATION_LEAKAGE)) or current[-1, 0] <= 0:
        raise BlockError("the isolation current does not flow from the higher side")
    return {"isolation_v": levels.tolist(), "isolation_current_a": current.tolist()}


def sense_delay(runner, paths, text, vdd):
    oa, ob = column_node(text, "xcol", "xsense.oa"), column_node(text, "xcol", "xsense.ob")
    runner.run("sense", fill("sense.sp", {**paths, "SPLIT": SENSE_SPLIT, "OA": oa, "OB": ob,
                                          "STATE": column_state(text, "xcol", 1)}))
    wave = waveform(runner.path("sense.data"), ["v(sae)", "v(dout)", f"v({oa})", f"v({ob})"])
    return sense_from(wave, vdd, f"v({oa})", f"v({ob})")


def sense_from(wave, vdd, oa, ob):
    """sae to dout for a rising and a falling dout, and sae to the latch split."""
    time, half = wave["scale"], vdd / 2
    dout, split = wave["v(dout)"], np.abs(wave[oa] - wave[ob])
    results = {}
    for number, direction, name in ((1, 1, "rise"), (2, -1, "fall")):
        start = SENSE_FIRST + number * SENSE_PERIOD
        sae = crossing(time, wave["v(sae)"], half, 1, start - 0.2e-9, start + 0.8e-9, f"sae in decision {number}")
        before = float(np.interp(sae, time, dout))
        if (direction > 0) != (before < 0.1 * vdd) or not (before < 0.1 * vdd or before > 0.9 * vdd):
            raise BlockError(f"dout is at {before:.3f} V before decision {number}, not at the other rail")
        results[f"sense_delay_{name}_s"] = crossing(time, dout, half, direction, sae, sae + SENSE_PERIOD,
                                                    f"dout in decision {number}") - sae
        results[f"decision_time_{name}_s"] = crossing(time, split, half, 1, sae, sae + SENSE_PERIOD,
                                                      f"the latch split in decision {number}") - sae
    return {"sense_delay_s": max(results["sense_delay_rise_s"], results["sense_delay_fall_s"]),
            "decision_time_s": 0.5 * (results["decision_time_rise_s"] + results["decision_time_fall_s"]),
            **results}


def noise(runner, paths, text, vdd, decision_time):
    nodes = {"OA": column_node(text, "xcol", "xsense.oa"), "OB": column_node(text, "xcol", "xsense.ob"),
             "INP": column_node(text, "xcol", "xsense.inp"), "INN": column_node(text, "xcol", "xsense.inn")}
    state = column_state(text, "xcol", 0).replace(".ic", ".nodeset")
    runner.run("noise_bias", fill("noise_bias.sp", {**paths, **nodes, "STATE": state, "VDD": f"{vdd:.6f}"}),
               account="noise")
    sweep = table(runner.path("noise_bias.data"),
                  ["sae_v"] + [f"v({nodes[key]})" for key in ("OA", "OB", "INP", "INN")], rows=20)
    bias = noise_bias_from(sweep, vdd, nodes)
    bandwidth = 1.0 / (2.0 * decision_time)
    runner.run("noise", fill("noise.sp", {**paths, **nodes, "STATE": state, "SAE_BIAS": f"{bias:.6f}",
                                          "F_START": NOISE_START, "F_STOP": NOISE_STOP}), account="noise")
    point = table(runner.path("noise_op.data"), ["oa_v", "ob_v", "inp_v"])
    if abs(point["oa_v"][0] - point["ob_v"][0]) > 0.01 * vdd:
        raise BlockError("the sense amplifier is not balanced at its noise bias point")
    spectrum = table(runner.path("noise.data"), ["inoise_spectrum", "onoise_spectrum"], rows=20)
    return {"noise_input_rms_v": integrated_noise(spectrum["scale"], spectrum["inoise_spectrum"], NOISE_LOW,
                                                  bandwidth),
            "noise_bandwidth_hz": bandwidth, "noise_low_hz": NOISE_LOW, "noise_sae_bias_v": bias,
            "noise_latch_bias_v": float(point["oa_v"][0])}


def noise_bias_from(sweep, vdd, nodes):
    """The sae level at which the balanced latch nodes have fallen by NOISE_DROP of vdd, inputs connected.

    That is the start of integration. Higher sae levels make the static latch
    regenerate, and the isolation then opens.
    """
    sae, oa, ob = sweep["sae_v"], sweep[f"v({nodes['OA']})"], sweep[f"v({nodes['OB']})"]
    level = (1 - NOISE_DROP) * vdd
    bias = crossing(sae, 0.5 * (oa + ob), level, -1, 0, vdd + 1, "the latch nodes against sae")
    index = int(np.searchsorted(sae, bias))
    for point in (index - 1, index):
        if abs(oa[point] - ob[point]) > NOISE_BALANCE:
            raise BlockError(f"the latch is not balanced at sae = {sae[point]:.3f} V")
        for key in ("INP", "INN"):
            if abs(sweep[f"v({nodes[key]})"][point] - (vdd - 0.05)) > NOISE_INPUT_TOLERANCE:
                raise BlockError(f"the isolation is off at sae = {sae[point]:.3f} V")
    return bias


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------
def offset_result(log):
    """The threshold in volts, the mean of those after a 0 and after a 1."""
    found = re.findall(r"(?m)^offset_mv = (\S+)\s*$", log)
    if len(found) != 1:
        raise BlockError("the offset search printed no single result")
    try:
        value = 1e-3 * float(found[0])
    except ValueError as error:
        raise BlockError(f"the offset search printed {found[0]!r}") from error
    if not abs(value) < OFFSET_RANGE:
        raise BlockError(f"the offset {value} lies outside the search range")
    return value


def offset(runner, paths, text, vdd, seed, mismatch, name):
    log = runner.run(name, fill("offset.sp", {
        **paths, "SEED": seed, "MISMATCH": mismatch, "STATE": column_state(text, "xcol", 0),
        "FIXTURE": OFFSET_FIXTURE, "SEARCH": OFFSET_SEARCH}), account="offset")
    return offset_result(log)


# ------------------------------------------------------------------------------
# Replica
# ------------------------------------------------------------------------------
def replica(runner, paths, text, vdd):
    runner.run("replica", fill("replica.sp", {**paths, "VDD": f"{vdd:.6f}"}))
    sweep = table(runner.path("replica_dc.data"), ["rbl_v", "tap_v"], rows=100)
    trip = switching_threshold(sweep["rbl_v"], sweep["tap_v"])
    wave = waveform(runner.path("replica_tran.data"), ["v(crbl)"])
    return {"replica_trip_v": trip,
            "replica_a_capacitance_f": ramp_capacitance(wave["scale"], wave["v(crbl)"], REPLICA_CURRENT,
                                                        vdd - BITLINE_TOP, trip, 1e-9),
            "replica_a_pull_count": pull_count(text)}


# ------------------------------------------------------------------------------
# Control, replica and decoder timing
# ------------------------------------------------------------------------------
def edge_times():
    return [FIRST_EDGE + number * PERIOD for number in range(len(CYCLES))]


def pwl(levels, vdd):
    """PWL text for a pin that takes levels[k] from clock edge k, as (time, level) pairs."""
    points = [(0.0, levels[0][1] * vdd)]
    for time, level in levels[1:]:
        if level * vdd != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stimulus(vdd):
    edges = edge_times()
    window = [(0.0, 0)]
    for edge in edges:
        window += [(edge, 1), (edge + HIGH, 0)]
    pins = {"pre_n": window, "wl_en": window}
    address = [(0.0, START_ADDRESS)] + [(edge, row) for edge, (_, row, _, _) in zip(edges, CYCLES)]
    for bit in range(ADDRESS_BITS):
        pins[f"a{bit}"] = [(time, value >> bit & 1) for time, value in address]
    pins["speed"] = [(0.0, 0)] + [(edge, speed) for edge, (_, _, speed, _) in zip(edges, CYCLES)]
    pins["we"] = [(0.0, 0)] + [(edge, we) for edge, (_, _, _, we) in zip(edges, CYCLES)]
    return "\n".join(f"V{pin} {pin}_ramp 0 pwl({pwl(levels, vdd)})" for pin, levels in pins.items())


def timing_loads(loads, text):
    """Sixteen slices on each row, sae, pre_b and wr_en.

    A row that the deck selects carries sixteen schematic bitcells and the
    extracted wire, because a fast read closes the row before it reaches vdd
    and the access gates' charge is far from linear there. The other rows
    stay low and carry the slices' charge as one capacitor. sae, pre_b and
    wr_en drive sixteen extracted slices without their bitcells: on the redrawn
    slice most of the sae load is gates that switch with the amplifier, and
    its charge as one capacitor put sae 4 ps late and the row 6 ps early at
    ss_cold, which moved the fast split by about 30 mV.
    """
    selected = sorted({row for _, row, _, _ in CYCLES})
    lines = []
    for row in range(ROWS):
        if row not in selected:
            lines.append(f"Cwl{row} wl{row} 0 {SLICES * loads['wordline_capacitance_f']:.6g}")
            continue
        lines.append(f"Cwl{row} wl{row} 0 {SLICES * loads['wordline_wire_capacitance_f']:.6g}")
        for slice_ in range(SLICES):
            lines.append(f"Xload{row}_{slice_} wl{row} vdd vdd vdd 0 bitcell")
            lines.append(f".ic v(xload{row}_{slice_}.q)={{{slice_ % 2}*vdd}} v(xload{row}_{slice_}.qb)={{{1 - slice_ % 2}*vdd}}")
    lines += [load_slice(text), "Vrows_off rows_off 0 0"]
    for slice_ in range(SLICES):
        latch = slice_ % 2
        lines.append(f"Xslice{slice_} {' '.join(['rows_off'] * ROWS)} pre_b wr_en rows_off sae "
                     f"slice_dout{slice_} slice_bl{slice_} slice_blb{slice_} vdd 0 column_load")
        lines.append(f".ic v({column_node(text, f'xslice{slice_}', 'xsense.q')})={{{latch}*vdd}} "
                     f"v({column_node(text, f'xslice{slice_}', 'xsense.qb')})={{vdd-{latch}*vdd}}")
    return "\n".join(lines)


def timing(runner, paths, text, vdd, loads):
    """Edges of each cycle, the address lead, and the deck's waveforms."""
    wordlines = " ".join(f"v(wl{row})" for row in range(ROWS))
    tend = FIRST_EDGE + len(CYCLES) * PERIOD
    runner.run("timing", fill("timing.sp", {**paths, "SOURCES": stimulus(vdd), "LOADS": timing_loads(loads, text),
                                            "WORDLINES": wordlines, "TEND": f"{tend:.6g}"}))
    names = (["v(wl_en)", "v(xcontrol.win)", "v(rwl)", "v(tap_a)", "v(tap_b)", "v(sae)", "v(pre_b)", "v(wr_en)"]
             + [f"v(a{bit})" for bit in range(ADDRESS_BITS)] + [f"v(wl{row})" for row in range(ROWS)])
    wave = waveform(runner.path("timing.data"), names)
    events, lead = timing_from(wave, vdd)
    return events, lead, wave


# ------------------------------------------------------------------------------
# Column read
# ------------------------------------------------------------------------------
def replay(time, values):
    """A pwl list of a waveform, every time point kept."""
    return " ".join(f"{instant:.6g} {value:.6g}" for instant, value in zip(time, values))


def column_read(runner, paths, text, vdd, wave):
    """Split of one extracted slice read on the timing deck's rows, pre_b and sae.

    The signal-flow view integrates the cell's DC read current into the
    bitline, and on the redrawn slice that read 9 to 11 % more split than the
    slice itself on the same rows and sae, in both modes. The access device's
    own channel charge, drawn from the bitline as the row rises, is not in a
    DC table. The model takes the slice's split at each mode's sae as the
    nominal figure, and scales it with the cell current by its integration.
    """
    rows = {mode: row for mode, row, _, we in CYCLES if not we}
    sources = [f"Vsae sae 0 pwl({replay(wave['scale'], wave['v(sae)'])})",
               f"Vpre pre_b 0 pwl({replay(wave['scale'], wave['v(pre_b)'])})"]
    ports = []
    for row in range(ROWS):
        if row in rows.values():
            sources.append(f"Vwl{row} wl{row} 0 pwl({replay(wave['scale'], wave[f'v(wl{row})'])})")
            ports.append(f"wl{row}")
        else:
            ports.append("rows_off")
    runner.run("column_read", fill("column_read.sp", {
        **paths, "SOURCES": "\n".join(sources), "ROWS": " ".join(ports),
        "STATE": column_state(text, "xcol", 0), "TEND": f"{wave['scale'][-1]:.6g}"}))
    read = waveform(runner.path("column_read.data"), ["v(sae)", "v(bl)", "v(blb)"])
    return column_split_from(read, vdd)


def column_split_from(read, vdd):
    """Bitline differential at sae rising through vdd/2 in each read cycle."""
    time, half = read["scale"], vdd / 2
    splits = {}
    for edge, (mode, _, _, we) in zip(edge_times(), CYCLES):
        if we:
            continue
        sae = crossing(time, read["v(sae)"], half, 1, edge, edge + PERIOD, f"sae in the {mode} read of the column")
        split = abs(float(np.interp(sae, time, read["v(bl)"]) - np.interp(sae, time, read["v(blb)"])))
        if split <= 0:
            raise BlockError(f"the column's bitlines do not part in the {mode} read")
        splits[mode] = split
    return {"column_split_v": splits}


def timing_from(wave, vdd):
    """Edges of each cycle relative to wl_en rising, and the address lead on wl_en."""
    time, half = wave["scale"], vdd / 2
    events, leads = {}, []
    for edge, (name, row, _, we) in zip(edge_times(), CYCLES):
        stop = edge + PERIOD
        start = crossing(time, wave["v(wl_en)"], half, 1, edge - EDGE, stop, f"wl_en in the {name} cycle")

        def at(vector, level, direction, after=start, what=None):
            return crossing(time, wave[vector], level, direction, after, stop, what or f"{vector} in the {name} cycle") - start

        address = [crossings(time, wave[f"v(a{bit})"], half) for bit in range(ADDRESS_BITS)]
        address = [found[(found >= start - ADDRESS_WINDOW) & (found < stop)] for found in address]
        if any(found.size != 1 for found in address):
            raise BlockError(f"every address bit must move exactly once in the {name} cycle")
        leads.append(start - min(float(found[0]) for found in address))

        wordline = f"v(wl{row})"
        for other in range(ROWS):
            opened = crossings(time, wave[f"v(wl{other})"], half)
            if other != row and np.any((opened >= start) & (opened < stop)):
                raise BlockError(f"row {other} opens in the {name} cycle, which selects row {row}")
        cycle = {"t_win_s": at("v(xcontrol.win)", half, 1)}

        # A fast read can close the row before it reaches vdd, so the levels
        # are fractions of the row's own peak in the cycle.
        inside = (time >= start) & (time < stop)
        peak_index = int(np.argmax(np.where(inside, wave[wordline], -np.inf)))
        peak = float(wave[wordline][peak_index])
        if peak < half:
            raise BlockError(f"row {row} peaks at {peak:.3f} V in the {name} cycle")
        cycle["wl_peak_v"] = peak
        cycle["t_wl_peak_s"] = float(time[peak_index]) - start
        for percent in (10, 50, 90):
            cycle[f"t_wl_rise_{percent}_s"] = at(wordline, percent / 100 * peak, 1)
        top = time[peak_index]
        for percent in (90, 50, 10):
            cycle[f"t_wl_fall_{percent}_s"] = at(wordline, percent / 100 * peak, -1, after=top)
        cycle["t_rwl_50_s"] = at("v(rwl)", half, 1)
        cycle["t_tap_a_s"] = at("v(tap_a)", half, 1)
        cycle["t_tap_b_s"] = at("v(tap_b)", half, 1)
        if not we:
            cycle["t_sae_50_s"] = at("v(sae)", half, 1)
        cycle["t_pre_b_rise_50_s"] = at("v(pre_b)", half, 1, after=edge - EDGE)
        cycle["t_pre_b_fall_50_s"] = at("v(pre_b)", half, -1, after=start + cycle["t_pre_b_rise_50_s"])
        if we:
            cycle["t_wr_en_rise_50_s"] = at("v(wr_en)", half, 1)
            cycle["t_wr_en_fall_50_s"] = at("v(wr_en)", half, -1, after=start + cycle["t_wr_en_rise_50_s"])
        events[name] = cycle
    return events, max(leads)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
def extract(directory, header, netlist, vdd, corner):
    """Every block parameter at one corner, from decks run in directory."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BlockError(f"{netlist}: {error}") from error
    runner = Runner(directory)
    paths = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "WIRES": WIRES}
    record = {"corner": corner, "vdd_v": vdd, "temp_c": header_temperature(header)}

    # bitcell
    wl, bl, current = cell_current(runner, paths, vdd)
    record.update(cell_wl_v=wl.tolist(), cell_bl_v=bl.tolist(), cell_current_a=current.tolist())
    sampled = cell_samples(runner, paths, vdd, CELL_SAMPLES, 1, "cell_samples")
    check_spread(sampled, cell_samples(runner, paths, vdd, NOMINAL_CELLS, 0, "cell_nominal"))
    record["cell_samples_a"] = sampled.tolist()
    record["write_time_s"] = write_time(runner, paths, vdd)

    # column
    loads = column_loads(runner, paths, text, vdd)
    record.update(loads)
    record.update(isolation(runner, paths, text, vdd))
    record["bitline_wire_capacitance_f"] = wire_capacitance(text, "bl")
    record["wordline_wire_capacitance_f"] = wire_capacitance(text, "wl0")
    record.update(sense_delay(runner, paths, text, vdd))
    record["sense_delay_split_v"] = SENSE_SPLIT
    record.update(noise(runner, paths, text, vdd, record["decision_time_s"]))
    record["offset_nominal_v"] = offset(runner, paths, text, vdd, 1, 0, "offset_nominal")
    samples = [offset(runner, paths, text, vdd, seed, 1, f"offset_{seed}") for seed in range(1, OFFSET_SAMPLES + 1)]
    if np.std(samples) == 0:
        raise BlockError("the offset samples do not spread, so mismatch did not take effect")
    record["offset_samples_v"] = samples

    # replica and timing
    record.update(replica(runner, paths, text, vdd))
    record["timing"], record["t_address_to_wl_en_s"], wave = timing(
        runner, paths, text, vdd, {**loads, "wordline_wire_capacitance_f": record["wordline_wire_capacitance_f"]})
    record.update(column_read(runner, paths, text, vdd, wave))

    record["cpu_s"] = {name: round(seconds, 2) for name, seconds in runner.cpu.items()}
    return record


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"blocks: the SIGNOFF_ variables are missing or wrong ({error})", file=sys.stderr)
        return 1
    try:
        record = extract(directory / "blocks", header, netlist, vdd, corner)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    (directory / "parameters.json").write_text(json.dumps(record, indent=1))
    fast = record["timing"]["fast"]
    figures = {
        "cell_current_ua": 1e6 * record["cell_current_a"][-1][-1],
        "cell_sigma_pct": 100 * np.std(record["cell_samples_a"]) / np.mean(record["cell_samples_a"]),
        "bitline_ff": 1e15 * record["bitline_capacitance_f"],
        "wordline_ff": 1e15 * record["wordline_capacitance_f"],
        "sense_delay_ps": 1e12 * record["sense_delay_s"],
        "offset_sigma_mv": 1e3 * float(np.std(record["offset_samples_v"], ddof=1)),
        "offset_nominal_mv": 1e3 * record["offset_nominal_v"],
        "noise_uv": 1e6 * record["noise_input_rms_v"],
        "sae_fast_ps": 1e12 * fast["t_sae_50_s"],
        "cpu_s": sum(record["cpu_s"].values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
