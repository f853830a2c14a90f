"""Transistor count of a flattened run and the simulator's own statistics, for the bench logs."""

import re

from .errors import FormatError

DEVICE = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _model(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else ""


def transistors(*texts):
    """MOS devices of the top level, counted through every subcircuit instance."""
    bodies, top, inside = {}, [], None
    for text in texts:
        control = False
        for line in _logical_lines(text):
            words = line.split()
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            elif control:
                continue
            elif first == ".subckt":
                inside = words[1].lower()
                bodies.setdefault(inside, [])
            elif first == ".ends":
                inside = None
            elif first[0] == "x":
                (bodies[inside] if inside else top).append(_model(words).lower())

    counted = {}

    def count(name, path=()):
        if DEVICE.match(name):
            return 1
        if name not in bodies:
            return 0
        if name in path:
            raise FormatError(f"subcircuit {name} instantiates itself")
        if name not in counted:
            counted[name] = sum(count(child, (*path, name)) for child in bodies[name])
        return counted[name]

    return sum(count(name) for name in top)


def run_statistics(log):
    """Accepted time points and analysis CPU seconds from ngspice's rusage output."""
    # the accepted points are the rows of the trace, while "Transient timepoints" adds the rejected ones
    points = re.findall(r"(?m)^Accepted timepoints\s*=\s*(\d+)", log)
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not points or not seconds:
        raise FormatError("the run log has no rusage statistics")
    try:
        return int(points[-1]), float(seconds[-1])
    except ValueError:
        raise FormatError(f"the run log gives the analysis time as {seconds[-1]!r}") from None
