# ==============================================================================
# netlist.py    subcircuits of a flat SPICE netlist
# ==============================================================================

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, such as 1.2e-15 or 3.4f."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their continuations joined, comments and blanks dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Ports and element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def capacitor(line):
    """Both nets and the value of a capacitor line."""
    words = line.split()
    if len(words) < 4 or words[0][0].lower() != "c":
        raise NetlistError(f"not a capacitor: {line}")
    return words[1], words[2], value(words[3])
