"""Capacitance between two nets of a SPICE netlist, such as the core that Magic extracted."""

import re
from pathlib import Path

from hipxo.measure import MeasurementError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    """The netlist's lines with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def subcircuit(path, name):
    """The element lines of subcircuit name, or of the whole file when name is None, and its ports."""
    lines = logical_lines(path)
    if name is None:
        return [line for line in lines if not line.startswith(".")], []
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return body, [port.lower() for port in words[2:]]
                body.append(inner)
            raise MeasurementError(f"subcircuit {name} in {path} has no .ends")
    raise MeasurementError(f"{path} holds no subcircuit {name}")


def has_subcircuit(path, name):
    """True when the netlist defines subcircuit name."""
    return any(line.split()[:2] == [".subckt", name.lower()] for line in map(str.lower, logical_lines(path)))


def is_extracted(path, name):
    """True when the comment lines right above subcircuit name say that it was extracted."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    comments = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return any("extracted" in comment.lower() for comment in comments)
        if line.startswith("*"):
            comments.append(line)
        elif line.strip():
            comments = []
    raise MeasurementError(f"{path} holds no subcircuit {name}")


def capacitance(path, first, second, name=None):
    """Sum in farads of the capacitors between nets first and second (either order)."""
    body, ports = subcircuit(path, name)
    first, second = first.lower(), second.lower()
    nets = set(ports)
    total = 0.0
    for line in body:
        words = line.lower().split()
        if words[0].startswith("c") and len(words) >= 4:
            nodes = words[1:3]
            nets.update(nodes)
            if sorted(nodes) == sorted([first, second]) and first != second:
                total += spice_number(words[3])
        else:
            nets.update(word for word in words[1:] if "=" not in word)
    for net in (first, second):
        if net not in nets:
            raise MeasurementError(f"net {net} is not in {path}" + (f", subcircuit {name}" if name else ""))
    return total
