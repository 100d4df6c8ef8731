# ==============================================================================
# capacitance.py    extracted wiring capacitance on each net
# ==============================================================================

import argparse
import sys
from collections import defaultdict

from measure.netlist import NetlistError, capacitor, subcircuit

# the sense amplifier's nets that sae switches every read
CLOCKED = ["sae", "tail", "xa", "xb", "oa", "ob", "inp", "inn", "iso", "iso_n", "sa", "sb"]
SENSE = "xsense_"


def nets(ports, body):
    """Every net that a port or an element names."""
    found = set(ports)
    for line in body:
        words = [word for word in line.split()[1:] if "=" not in word]
        if line[0].lower() == "c":
            found.update(words[:2])
        elif line[0].lower() == "x":
            found.update(words[:-1])
    return found


def per_net(text, cell):
    """Sum of the capacitors that touch each net of a subcircuit, in farad."""
    ports, body = subcircuit(text, cell)
    total = defaultdict(float)
    for line in body:
        if line[0].lower() != "c":
            continue
        first, second, farad = capacitor(line)
        if farad < 0:
            raise NetlistError(f"negative capacitor: {line}")
        total[first] += farad
        if second != first:
            total[second] += farad
    return {net: total.get(net, 0.0) for net in nets(ports, body)}


def lookup(found, name, within=""):
    """A net by its name inside the instance prefix within, else by its own name."""
    for net in (within + name, name) if within else (name,):
        if net in found:
            return found[net]
    raise NetlistError(f"no net {name}" + (f" or {within}{name}" if within else ""))


def main(argv):
    parser = argparse.ArgumentParser(description="Extracted capacitance on each net")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="nets to print (default: the sense amplifier's clocked nets)")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--within", default=SENSE, help="instance prefix tried first")
    arguments = parser.parse_args(argv[1:])
    try:
        with open(arguments.netlist) as handle:
            found = per_net(handle.read(), arguments.cell)
        table = [(name, lookup(found, name, arguments.within)) for name in arguments.nets or CLOCKED]
    except (OSError, NetlistError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    for name, farad in table:
        print(f"{name:<8} {1e15 * farad:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
