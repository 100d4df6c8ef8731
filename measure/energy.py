# ==============================================================================
# energy.py    read energy of each block on the extracted slice
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import capacitance, read, supplies, wrdata
from measure.netlist import NetlistError, subcircuit
from measure.wrdata import MeasureError
from model.reference import inline

ROOT = Path(__file__).resolve().parents[1]
READ_DECK = ROOT / "benches" / "read.sp"
DECK = "energy.sp"
DATA = "energy.data"
SPLIT_NETLIST = "column_supplies.spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
TIMEOUT = 1750

MACRO_TOP = "$ROOT/cells/sram16x16.spice"
SUPPLIES_TOP = "$ROOT/cells/sram16x16_supplies.spice"
SUPPLIES_CELL = "sram16x16_supplies"
MACRO_SUPPLY = "vmacro"

BLOCKS = ["control", "replica", "decoder", "array", "precharge", "write", "sense"]

# d_cosim that cannot load its library only warns, and the run goes on
# without a sequencer, so the log is read for it.
FATAL = re.compile(r"(?im)^.*(\berror\b|failed to load|cannot open shared).*$")


class EnergyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def source(block):
    return f"v{block}"


def logical(lines):
    """Lines with continuations joined, comments kept as they are."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def control_block():
    vectors = (["v(wl_en)", "v(we)", "v(speed)", "v(xharness.skew_ramp)"]
               + [f"v(a{bit})" for bit in range(read.ADDRESS_BITS)]
               + [f"v(d{bit})" for bit in range(read.BITS)]
               + [f"i({source(block)})" for block in BLOCKS])
    return [
        ".control",
        "save " + " ".join(vectors),
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {DATA} " + " ".join(vectors),
        ".endc",
    ]


def top_supplies(root):
    """Supply ports of the macro variant, in its own order."""
    ports, _ = subcircuit((Path(root) / SUPPLIES_TOP.replace("$ROOT/", "")).read_text(), SUPPLIES_CELL)
    found = [port for port in ports if port.startswith("vdd")]
    if sorted(found) != sorted(f"vdd_{block}" for block in BLOCKS):
        raise EnergyError(f"{SUPPLIES_CELL} has the supplies {' '.join(found)}")
    if ports[-len(found) - 1:] != found + ["vss"]:
        raise EnergyError(f"{SUPPLIES_CELL} does not end in its supplies and vss")
    return found


def deck(read_text, header, netlist, split_netlist, root):
    """The read bench's deck with each block of the macro on its own supply.

    The program, clock, run length and initial state stay the read bench's
    own, so that both benches average the same reads.
    """
    ports = top_supplies(root)
    lines = logical(read_text.splitlines())
    title, body = lines[0], lines[1:]
    out, found = [title, f".include {header}", f".include {netlist}", f".include {split_netlist}"], set()
    inside = False
    for line in body:
        words = line.split()
        lower = [word.lower() for word in words]
        if inside:
            inside = lower[:1] != [".endc"]
            continue
        if lower[:1] == [".control"]:
            if "control" in found:
                raise EnergyError("the read deck has two .control sections")
            found.add("control")
            out += control_block()
            inside = True
        elif lower[:1] == [".include"] and len(words) == 2 and words[1] == MACRO_TOP:
            found.add("top")
            out.append(f".include {SUPPLIES_TOP}")
        elif len(words) == 4 and lower[1] == MACRO_SUPPLY and lower[0] == source("macro") and lower[2] == "0":
            found.add("supply")
            out += [f"{source(block).capitalize()} vdd_{block} 0 {words[3]}" for block in BLOCKS]
        elif lower[:1] == ["xmacro"]:
            if lower[-3:] != [MACRO_SUPPLY, "0", "sram16x16"]:
                raise EnergyError(f"the macro instance does not end in '{MACRO_SUPPLY} 0 sram16x16': {line}")
            found.add("macro")
            out.append(" ".join(words[:-3] + ports + ["0", SUPPLIES_CELL]))
        elif MACRO_SUPPLY in lower or "sram16x16" in lower:
            raise EnergyError(f"the read deck uses the macro's supply or top elsewhere: {line}")
        else:
            out.append(line)
    if inside:
        raise EnergyError("the read deck's .control section has no .endc")
    if missing := {"top", "supply", "macro", "control"} - found:
        raise EnergyError(f"the read deck lacks its {', '.join(sorted(missing))}")

    # ngspice reads no $ROOT in an included file, so the project's own
    # includes are written out in place, as signoff does for a plain deck.
    text = []
    for line in out:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            text += inline(words[1].replace("$ROOT", str(root)), str(root))
        else:
            text.append(line.replace("$ROOT", str(root)))
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def simulate(directory, text):
    directory = Path(directory)
    (directory / DECK).write_text(text)
    (directory / ".spiceinit").write_text(SPICEINIT)
    log_path = directory / "energy.log"
    try:
        with open(log_path, "w") as log:
            finished = subprocess.run(["ngspice", "-b", DECK], cwd=directory, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EnergyError(f"the energy run did not run ({error})") from error
    if finished.returncode:
        raise EnergyError(f"the energy run stopped (ngspice exit {finished.returncode}); see energy.log")
    if fatal := FATAL.search(log_path.read_text(errors="replace")):
        raise EnergyError(f"the energy run: {fatal[0].strip()[:200]}")
    return directory / DATA


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def load(path):
    wanted = (["v(wl_en)", "v(we)", "v(speed)", "v(xharness.skew_ramp)"]
              + [f"v(a{bit})" for bit in range(read.ADDRESS_BITS)]
              + [f"v(d{bit})" for bit in range(read.BITS)]
              + [f"i({source(block)})" for block in BLOCKS])
    return wrdata.load(path, wanted)


def measure(wave, vdd):
    """Each block's energy in J, averaged over the reads that the read bench averages."""
    counted = [cycle for cycle in read.cycles(wave, vdd) if read.counts_in_energy(cycle)]
    if not counted:
        raise MeasureError("no fast read to average")
    if late := [cycle for cycle in counted if cycle["start"] + cycle["period"] > wave["time"][-1]]:
        raise MeasureError(f"the run ends inside the read at {late[0]['start'] * 1e9:.2f} ns")
    energy = {block: float(np.mean([read.energy(wave, vdd, cycle, f"i({source(block)})") for cycle in counted]))
              for block in BLOCKS}
    return energy, len(counted)


def figures(energy, reads):
    printed = {"energy_reads": reads}
    printed.update({f"energy_{block}_pj": 1e12 * energy[block] for block in BLOCKS})
    printed["energy_total_pj"] = 1e12 * sum(energy.values())
    return printed


def wiring(netlist_text):
    """Extracted capacitance of the sense amplifier's clocked nets, in fF."""
    found = capacitance.per_net(netlist_text, supplies.CELL)
    return {f"wiring_{name}_ff": 1e15 * capacitance.lookup(found, name, capacitance.SENSE)
            for name in capacitance.CLOCKED}


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"energy: the bench needs the SIGNOFF_ variables ({error})", file=sys.stderr)
        return 1

    try:
        netlist_text = Path(netlist).read_text()
        counts = supplies.write(netlist, directory / SPLIT_NETLIST)
        text = deck(READ_DECK.read_text(), header, netlist, directory / SPLIT_NETLIST, ROOT)
        energy, reads = measure(load(simulate(directory, text)), vdd)
        printed = figures(energy, reads) | wiring(netlist_text)
    except (OSError, NetlistError, EnergyError, MeasureError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    print("energy: column elements by block " + ", ".join(f"{block or 'no supply'} {count}"
                                                          for block, count in counts.items()))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
