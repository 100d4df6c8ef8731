# ==============================================================================
# read.py    access, bitline split and energy of the read bench
# ==============================================================================

import os
import sys

import numpy as np

from measure import wrdata
from measure.wrdata import MeasureError

DATA = "read.data"
BITS = 16
WORD_MASK = (1 << BITS) - 1
ADDRESS_BITS = 4
ADDRESS_WINDOW = 2e-9


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load(path):
    wanted = (["v(wl_en)", "v(we)", "v(speed)", "v(xmacro.sae)", "v(xharness.skew_ramp)", "i(vmacro)"]
              + [f"v(a{bit})" for bit in range(ADDRESS_BITS)]
              + [f"v({pin}{bit})" for pin in ("d", "q", "xmacro.bl", "xmacro.blb", "xmacro.wl") for bit in range(BITS)])
    return wrdata.load(path, wanted)


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, values, level, direction=0):
    """Times at which values cross level, rising (1), falling (-1) or both (0)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    span = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / span


def at(time, values, instant):
    return float(np.interp(instant, time, values))


def first(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if inside.size else None


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------
def cycles(wave, vdd):
    """One entry for each wordline window, with what the pins asked for."""
    time, half = wave["time"], vdd / 2
    starts = crossings(time, wave["v(wl_en)"], half, 1)
    ends = crossings(time, wave["v(wl_en)"], half, -1)
    if starts.size < 2:
        raise MeasureError("fewer than two cycles in the run")
    period = float(np.median(np.diff(starts)))
    found = []
    for number, start in enumerate(starts):
        end = first(ends, start, time[-1] + 1)
        if end is None:
            raise MeasureError(f"the window opened at {start * 1e9:.2f} ns never closes")
        middle = (start + end) / 2
        level = {name: at(time, wave[name], middle) > half for name in ("v(we)", "v(speed)", "v(xharness.skew_ramp)")}
        found.append({
            "start": start,
            "end": end,
            "next": starts[number + 1] if number + 1 < starts.size else time[-1],
            "period": period,
            "write": level["v(we)"],
            "fast": level["v(speed)"],
            "skew": level["v(xharness.skew_ramp)"],
            "address": sum(at(time, wave[f"v(a{bit})"], middle) > half and 1 << bit for bit in range(ADDRESS_BITS)),
            "data": sum(at(time, wave[f"v(d{bit})"], middle) > half and 1 << bit for bit in range(BITS)),
        })
    return found


def launch(wave, vdd, cycle):
    """Earliest address edge at the pins, or None where an address bit holds."""
    time, half = wave["time"], vdd / 2
    edges = [first(crossings(time, wave[f"v(a{bit})"], half), cycle["start"] - ADDRESS_WINDOW, cycle["end"])
             for bit in range(ADDRESS_BITS)]
    return None if None in edges else min(edges)


def access(wave, vdd, cycle):
    """Address edge at the pins to the last output edge, or None where a bit holds."""
    time, half = wave["time"], vdd / 2
    start = launch(wave, vdd, cycle)
    if start is None:
        return None
    outputs = []
    for bit in range(BITS):
        moved = crossings(time, wave[f"v(q{bit})"], half)
        moved = moved[(moved > start) & (moved < cycle["next"])]
        if not moved.size:
            return None
        outputs.append(moved[-1])
    return start, max(outputs)


def returned(wave, vdd, cycle):
    """Word on the outputs as the next cycle starts."""
    time, half = wave["time"], vdd / 2
    return sum((at(time, wave[f"v(q{bit})"], cycle["next"]) > half) << bit for bit in range(BITS))


def split(wave, vdd, cycle, word):
    """Least bitline differential over the columns at sae, signed by the data."""
    time = wave["time"]
    if at(time, wave["v(xmacro.sae)"], cycle["start"]) > vdd / 2:
        raise MeasureError(f"sense enable is high as the read at {cycle['start'] * 1e9:.2f} ns starts")
    sense = first(crossings(time, wave["v(xmacro.sae)"], vdd / 2, 1), cycle["start"], cycle["next"])
    if sense is None:
        raise MeasureError(f"no sense enable in the read at {cycle['start'] * 1e9:.2f} ns")
    least = None
    for bit in range(BITS):
        differential = at(time, wave[f"v(xmacro.bl{bit})"], sense) - at(time, wave[f"v(xmacro.blb{bit})"], sense)
        signed = differential if word >> bit & 1 else -differential
        least = signed if least is None else min(least, signed)
    return sense, least


def wordline(wave, vdd, cycle, row):
    return first(crossings(wave["time"], wave[f"v(xmacro.wl{row})"], vdd / 2, 1), cycle["start"], cycle["next"])


def counts_in_energy(cycle):
    """Fast reads with the address on time, the cycles that the read energy averages."""
    return cycle["fast"] and not cycle["write"] and not cycle["skew"]


def energy(wave, vdd, cycle, supply="i(vmacro)"):
    """Charge drawn from a supply of the macro over one period, times vdd."""
    time, current = wave["time"], wave[supply]
    grid = np.linspace(cycle["start"], cycle["start"] + cycle["period"], 2001)
    return -vdd * float(np.trapezoid(np.interp(grid, time, current), grid))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def measure(wave, vdd):
    """Figures by name, and the reason for each figure that has no value."""
    memory, results, previous, last_word = {}, {True: [], False: []}, None, None
    for cycle in cycles(wave, vdd):
        adjacent = previous is not None and cycle["start"] - previous["start"] < 1.5 * cycle["period"]
        before, previous = (previous if adjacent else None), cycle
        if cycle["write"]:
            memory[cycle["address"]] = cycle["data"]
            continue
        if cycle["address"] not in memory:
            raise MeasureError(f"the read at {cycle['start'] * 1e9:.2f} ns is of an address never written")
        cycle["word"] = word = memory[cycle["address"]]
        sense, least = split(wave, vdd, cycle, word)
        read = {
            "start": cycle["start"],
            "split": least,
            "sense": sense,
            "skew": cycle["skew"],
            "timed": False,
            "follows_write": bool(before and before["write"] and before["address"] != cycle["address"]),
            "reverses_robust": bool(before and not before["write"] and not before["fast"]
                                    and before["word"] ^ word == WORD_MASK),
        }
        if not cycle["skew"]:
            row = wordline(wave, vdd, cycle, cycle["address"])
            if row is None:
                raise MeasureError(f"wordline {cycle['address']} never opens in the read at {cycle['start'] * 1e9:.2f} ns")
            read.update(row=row)

            # Every output must move where every address bit moves and the
            # word is the complement of the last word read, so such a read
            # is timed whether or not it returns its word.
            start = launch(wave, vdd, cycle)
            if start is not None and last_word is not None and word ^ last_word == WORD_MASK:
                read.update(timed=True, launch=start, edges=access(wave, vdd, cycle),
                            right=returned(wave, vdd, cycle) == word)
        if counts_in_energy(cycle):
            read["energy"] = energy(wave, vdd, cycle)
        last_word = word
        results[cycle["fast"]].append(read)

    # Skewed reads count in the splits only, because their address edge is
    # late by design and their data and address change in part.
    figures, missing = {}, {}
    for fast, mode in ((True, "fast"), (False, "robust")):
        reads = results[fast]
        plain = [read for read in reads if not read["skew"]]
        timed = [read for read in plain if read["timed"]]
        following = [read for read in reads if read["follows_write"]]
        if not timed:
            raise MeasureError(f"no {mode} read changes every address and output bit")
        if not following:
            raise MeasureError(f"no {mode} read comes right after a write of another row")
        figures[f"split_{mode}_mv"] = 1e3 * min(read["split"] for read in reads)
        figures[f"split_{mode}_after_write_mv"] = 1e3 * min(read["split"] for read in following)
        timing(figures, missing, f"access_{mode}_ns", timed)
        figures[f"wordline_{mode}_ns"] = 1e9 * max(read["row"] - read["launch"] for read in timed)
        figures[f"sae_after_wordline_{mode}_ns"] = 1e9 * min(read["sense"] - read["row"] for read in plain)
        figures[f"reads_{mode}"] = len(reads)

    # Fast reads right after a robust read of the complement
    reversing = [read for read in results[True] if read["reverses_robust"]]
    timed = [read for read in reversing if read["timed"]]
    if not timed:
        raise MeasureError("no fast read right after a robust read of the complement changes every address bit")
    figures["split_fast_after_robust_mv"] = 1e3 * min(read["split"] for read in reversing)
    timing(figures, missing, "access_fast_after_robust_ns", timed)

    figures["split_ratio"] = figures["split_robust_mv"] / figures["split_fast_mv"]
    counted = [read["energy"] for reads in results.values() for read in reads if "energy" in read]
    figures["energy_fast_pj"] = 1e12 * float(np.mean(counted))
    return figures, missing


def timing(figures, missing, name, timed):
    """Slowest access of the timed reads, or the first read that leaves it without a value."""
    for read in timed:
        when = f"the read at {read['start'] * 1e9:.2f} ns"
        if not read["right"]:
            missing[name] = f"{when} does not return its word"
            return
        if not read["edges"]:
            missing[name] = f"{when} returns its word without moving every output after the address edge"
            return
    figures[name] = 1e9 * max(read["edges"][1] - read["edges"][0] for read in timed)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, DATA)
    try:
        vdd = float(argv[2] if len(argv) > 2 else os.environ["SIGNOFF_VDD"])
        figures, missing = measure(load(path), vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A read that returns a wrong word has no access time, and its row fails
    # for want of a value while the other figures are still judged.
    for name, reason in missing.items():
        print(f"{name} has no value: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
