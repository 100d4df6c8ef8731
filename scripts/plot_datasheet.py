#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py    datasheet plots: read, butterfly, offset, model
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

# The plots use the benches' own measurement code, so measure/ is taken
# from the checkout that holds this script.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import read as read_measure  # noqa: E402
from measure import snm as snm_measure  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

SIZE            = (6.4, 3.6)
DPI             = 100
CORNERS         = ["tt", "ss_cold", "sf_hot", "fs_hot", "ff_hot"]
READ_BEFORE     = 0.3e-9
READ_AFTER      = 4.7e-9
OFFSET_BINS     = np.arange(-16, 16.5, 1.0)
SIGMA_TOLERANCE = 1e-3


class PlotError(Exception):
    pass


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


# ------------------------------------------------------------------------------
# Read waveforms
# ------------------------------------------------------------------------------
def pick_reads(wave, vdd):
    """First fast and first robust read, with the word each should return.

    A read that changes every address and output bit, as timed for access,
    is taken ahead of one that does not, so that the outputs move.
    """
    memory, timed, plain = {}, {}, {}
    for cycle in read_measure.cycles(wave, vdd):
        if cycle["write"]:
            memory[cycle["address"]] = cycle["data"]
            continue
        if cycle["skew"]:
            continue
        if cycle["address"] not in memory:
            raise PlotError(f"the read at {cycle['start'] * 1e9:.2f} ns is of an address never written")
        mode = "fast" if cycle["fast"] else "robust"
        entry = (cycle, memory[cycle["address"]])
        plain.setdefault(mode, entry)
        if read_measure.access(wave, vdd, cycle):
            timed.setdefault(mode, entry)
    if "fast" not in plain:
        raise PlotError("no fast read in the run")
    return {mode: timed.get(mode, plain[mode]) for mode in plain}


def word_read(wave, vdd, cycle):
    """Word on the outputs just before the next cycle starts."""
    instant = cycle["next"] - 0.1e-9
    return sum((read_measure.at(wave["time"], wave[f"v(q{bit})"], instant) > vdd / 2) << bit
               for bit in range(read_measure.BITS))


def plot_read(arguments):
    wave = read_measure.load(arguments.data)
    vdd, column = arguments.vdd, arguments.column
    if not 0 <= column < read_measure.BITS:
        raise PlotError(f"column {column} is not in 0 to {read_measure.BITS - 1}")
    reads = pick_reads(wave, vdd)

    # robust panel only where that read returned its word
    panels = [("fast", *reads["fast"])]
    if "robust" in reads:
        cycle, word = reads["robust"]
        if word_read(wave, vdd, cycle) == word:
            panels.append(("robust", cycle, word))
        else:
            print("robust read returned the wrong word, so only the fast read is plotted")

    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, sharey=True, squeeze=False)
    for axis, (mode, cycle, word) in zip(axes[0], panels):
        start = cycle["start"]
        inside = (wave["time"] > start - READ_BEFORE) & (wave["time"] < start + READ_AFTER)
        time = 1e9 * (wave["time"][inside] - start)
        traces = [
            ("wl", f"v(xmacro.wl{cycle['address']})", "C0"),
            (f"bl{column}", f"v(xmacro.bl{column})", "C1"),
            (f"blb{column}", f"v(xmacro.blb{column})", "C2"),
            ("sae", "v(xmacro.sae)", "C3"),
            (f"q{column}", f"v(q{column})", "k"),
        ]
        for label, name, colour in traces:
            axis.plot(time, wave[name][inside], color=colour, linewidth=1.0, label=label)
        bit = word >> column & 1
        axis.set_title(f"{mode} read of row {cycle['address']}, bit {column} = {bit}", fontsize=9)
        axis.set_xlabel("time after wl_en rises (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("voltage (V)")
    axes[0][-1].legend(fontsize=7, loc="center right")
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=9)
    save(figure, arguments.out)


# ------------------------------------------------------------------------------
# Read butterfly
# ------------------------------------------------------------------------------
def largest_squares(q_forced, qb_follower, qb_forced, q_follower):
    """Side and lower-left corner of the largest square in each lobe.

    Along a line of slope one (q - qb = d) the two curves sit at q_a and
    q_b, and the square with those points as opposite corners has side
    |q_a - q_b|. The sides agree with measure.snm.lobes.
    """
    try:
        grid, q_a, q_b = snm_measure.diagonal(q_forced, qb_follower, qb_forced, q_follower)
    except MeasureError as error:
        raise PlotError(str(error)) from error
    gap = q_a - q_b

    squares = []
    for index in (int(np.argmax(gap)), int(np.argmin(gap))):
        corner = min(q_a[index], q_b[index])
        squares.append((abs(float(gap[index])), (float(corner), float(corner - grid[index]))))
    return squares


def plot_butterfly(arguments):
    folder = Path(arguments.folder)
    q_forced, qb_follower = snm_measure.read_curve(folder / snm_measure.CURVE_Q, snm_measure.NODE_Q,
                                                   snm_measure.NODE_QB)
    qb_forced, q_follower = snm_measure.read_curve(folder / snm_measure.CURVE_QB, snm_measure.NODE_QB,
                                                   snm_measure.NODE_Q)
    squares = largest_squares(q_forced, qb_follower, qb_forced, q_follower)
    sides = snm_measure.lobes(q_forced, qb_follower, qb_forced, q_follower)
    if not np.allclose([side for side, _ in squares], sides, atol=1e-6):
        raise PlotError("the squares found disagree with measure.snm")
    snm = min(sides)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(q_forced, qb_follower, color="C0", linewidth=1.2, label="qb against q")
    axis.plot(q_follower, qb_forced, color="C1", linewidth=1.2, label="q against qb")
    for side, corner in squares:
        worst = side == snm
        axis.add_patch(Rectangle(corner, side, side, fill=False, linewidth=1.0 if worst else 0.6,
                                 linestyle="-" if worst else "--", color="k",
                                 label=f"read SNM {snm * 1e3:.0f} mV" if worst else None))
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    if arguments.title:
        axis.set_title(arguments.title, fontsize=9)
    save(figure, arguments.out)


# ------------------------------------------------------------------------------
# Offset histogram
# ------------------------------------------------------------------------------
def offset_samples(folder):
    """Corner name and every sample's offset_mv from one mismatch run folder."""
    logs = sorted(Path(folder).glob("spec/offset/*_sample_*/run.log"))
    if not logs:
        raise PlotError(f"{folder}: no spec/offset/*_sample_*/run.log")
    corners = {log.parent.name.split("_sample_")[0] for log in logs}
    if len(corners) != 1:
        raise PlotError(f"{folder}: samples of more than one corner ({', '.join(sorted(corners))})")
    values = []
    for log in logs:
        found = re.findall(r"^offset_mv\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            raise PlotError(f"{log}: no offset_mv figure") from None
        if not np.isfinite(value):
            raise PlotError(f"{log}: offset_mv is not finite")
        values.append(value)
    return corners.pop(), np.array(values)


def recorded_sigma(folder):
    """The sigma that signoff wrote in spec/values.csv, or None."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        return None
    match = re.search(r"^sa_offset_sigma,.*?,([-+0-9.eE]+),mV,", path.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no sa_offset_sigma row")
    return float(match.group(1))


def plot_offset(arguments):
    runs = []
    for folder in arguments.folders:
        corner, values = offset_samples(folder)
        if len(values) < 2:
            raise PlotError(f"{folder}: one sample gives no sigma")
        sigma = float(np.std(values, ddof=1))
        recorded = recorded_sigma(folder)
        if recorded is not None and abs(sigma - recorded) > SIGMA_TOLERANCE * recorded:
            raise PlotError(f"{folder}: sigma {sigma:.4f} mV of the run logs against {recorded:.4f} mV in values.csv")
        runs.append((corner, values, sigma))

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, values, sigma in runs:
        outside = np.sum((values < OFFSET_BINS[0]) | (values > OFFSET_BINS[-1]))
        if outside:
            raise PlotError(f"{corner}: {outside} samples outside the histogram's range")
        axis.hist(values, bins=OFFSET_BINS, histtype="step", linewidth=1.2,
                  label=f"{corner}, sigma {sigma:.2f} mV, {len(values)} samples")
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("samples per 1 mV bin")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    if arguments.title:
        axis.set_title(arguments.title, fontsize=9)
    save(figure, arguments.out)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
SPLIT_KEYS  = ["split_fast_model_v", "split_fast_transistor_v", "split_robust_model_v", "split_robust_transistor_v"]
ACCESS_KEYS = ["access_fast_model_s", "access_fast_transistor_s"]


def model_records(folder):
    paths = sorted(Path(folder).glob("spec/model/*/model.json"))
    if not paths:
        raise PlotError(f"{folder}: no spec/model/*/model.json")
    records = {}
    for path in paths:
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
        if not isinstance(record, dict):
            raise PlotError(f"{path}: not a JSON object")
        corner = record.get("corner")
        if not isinstance(corner, str) or not corner:
            raise PlotError(f"{path}: no corner name")
        if corner in records:
            raise PlotError(f"{path}: corner {corner} given twice")
        wanted = SPLIT_KEYS + [key for key in ACCESS_KEYS if key in record]
        for key in wanted:
            value = record.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
                raise PlotError(f"{path}: {key} is missing or not a positive number")
        records[corner] = record
    return records


def plot_model(arguments):
    records = model_records(arguments.folder)
    corners = [corner for corner in CORNERS if corner in records]
    corners += sorted(set(records) - set(CORNERS))
    timed = all(all(key in records[corner] for key in ACCESS_KEYS) for corner in corners)
    position = np.arange(len(corners))

    figure, axes = plt.subplots(1, 2 if timed else 1, figsize=SIZE, squeeze=False)
    split_axis = axes[0][0]
    for mode, colour in (("fast", "C0"), ("robust", "C1")):
        transistor = [1e3 * records[corner][f"split_{mode}_transistor_v"] for corner in corners]
        model = [1e3 * records[corner][f"split_{mode}_model_v"] for corner in corners]
        split_axis.plot(position, transistor, "o", color=colour, label=f"{mode}, transistors")
        split_axis.plot(position, model, "x", color=colour, markersize=8, label=f"{mode}, model")
    split_axis.set_ylabel("split at sae (mV)")
    split_axis.set_ylim(bottom=0)

    if timed:
        access_axis = axes[0][1]
        access_axis.plot(position, [1e9 * records[corner]["access_fast_transistor_s"] for corner in corners],
                         "o", color="C0", label="transistors")
        access_axis.plot(position, [1e9 * records[corner]["access_fast_model_s"] for corner in corners],
                         "x", color="C0", markersize=8, label="model")
        access_axis.set_ylabel("fast access (ns)")
        access_axis.set_ylim(bottom=0)

    for axis in axes[0]:
        axis.set_xticks(position, corners, fontsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=9)
    save(figure, arguments.out)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def parse(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' own output files.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("read", help="read waveforms from the read bench's read.data")
    command.add_argument("data", help="read.data of one read bench run")
    command.add_argument("--vdd", type=float, required=True, help="supply of that run (V)")
    command.add_argument("--column", type=int, default=0)
    command.set_defaults(run=plot_read)

    command = commands.add_parser("butterfly", help="read butterfly from one snm bench run folder")
    command.add_argument("folder", help="folder holding butterfly_q.data and butterfly_qb.data")
    command.set_defaults(run=plot_butterfly)

    command = commands.add_parser("offset", help="offset histogram of mismatch runs")
    command.add_argument("folders", nargs="+", help="run folders of the offset bench, one a corner")
    command.set_defaults(run=plot_offset)

    command = commands.add_parser("model", help="model against transistors at each corner")
    command.add_argument("folder", help="run folder of the models configuration, holding spec/model/*/model.json")
    command.set_defaults(run=plot_model)

    for command in commands.choices.values():
        command.add_argument("--out", required=True, help="PNG to write")
        command.add_argument("--title", default="")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv)
    try:
        arguments.run(arguments)
    except (PlotError, MeasureError, snm_measure.MeasureError, OSError) as error:
        print(f"plot_datasheet {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
