# ==============================================================================
# reference.py    transistor split of one fast and one robust read
# ==============================================================================

import os
import re
import subprocess

from measure import read, wrdata
from measure.wrdata import MeasureError

DECK = "benches/reference.sp"
DATA = "reference.data"
BITS = 16
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TIMEOUT = 1800

# d_cosim that cannot load its library only warns, and the run goes on
# without a sequencer, so the log is read for it.
FATAL = re.compile(r"(?im)^.*(\berror\b|failed to load|cannot open shared).*$")


def preset_word(address):
    """Word that benches/macro_ic.spice leaves at an address: bit b of row r holds (r + b) mod 2."""
    return sum(1 << bit for bit in range(BITS) if (address + bit) % 2)


def inline(path, root):
    """A file's lines with $ROOT set and its includes written out in place."""
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            line = line.replace("$ROOT", root)
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                lines += inline(os.path.join(os.path.dirname(path), words[1]), root)
            else:
                lines.append(line)
    return lines


def deck(root, header, netlist):
    """The reference deck with the corner's header and netlist ahead of its body.

    ngspice does not read $ROOT in an included file, so the project's own
    includes are written out here, as signoff does for a plain deck.
    """
    title, *body = inline(os.path.join(root, DECK), root)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def run(directory, root, header, netlist):
    """Simulate the reference read and return the path of its wrdata file."""
    path = os.path.join(directory, "reference.sp")
    with open(path, "w") as handle:
        handle.write(deck(root, header, netlist))
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log_path = os.path.join(directory, "reference.log")
    try:
        with open(log_path, "w") as log:
            finished = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=directory, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the reference read did not run ({error})") from error
    if finished.returncode:
        raise MeasureError(f"the reference read stopped (ngspice exit {finished.returncode}); see reference.log")
    with open(log_path, errors="replace") as log:
        if fatal := FATAL.search(log.read()):
            raise MeasureError(f"the reference read: {fatal[0].strip()[:200]}")
    return os.path.join(directory, DATA)


def splits(path, vdd):
    """Least split at sae over the columns, signed by the word read, for each mode in V."""
    wanted = (["v(wl_en)", "v(we)", "v(speed)", "v(xmacro.sae)", "v(xharness.skew_ramp)"]
              + [f"v(a{bit})" for bit in range(read.ADDRESS_BITS)]
              + [f"v({pin}{bit})" for pin in ("d", "xmacro.bl", "xmacro.blb") for bit in range(BITS)])
    wave = wrdata.load(path, wanted)
    found = {}
    for cycle in read.cycles(wave, vdd):
        if cycle["write"]:
            raise MeasureError("the reference program writes")
        mode = "fast" if cycle["fast"] else "robust"
        if mode in found:
            raise MeasureError(f"the reference program reads twice in {mode} mode")
        _, least = read.split(wave, vdd, cycle, preset_word(cycle["address"]))
        found[mode] = least
    if set(found) != {"fast", "robust"}:
        raise MeasureError("the reference program needs one fast and one robust read")
    return found
