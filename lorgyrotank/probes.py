"""Values that a deck prints and the benches read back, and the figures that a bench prints."""

import re
import sys

from .chain import SimulationError


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def op_probes(tag, probes):
    """An operating point whose probes the log marks with tag, for read_probes."""
    return ["op", f"echo probes {tag}", *[f"print {probe}" for probe in probes.values()], "destroy all"]


def read_probes(log, tag, probes):
    """The probes printed under tag, parallel pieces NAME#k summed into NAME."""
    section = re.search(rf"(?ms)^probes {re.escape(tag)}\s*$(.*?)(?=^probes |\Z)", log)
    if not section:
        raise SimulationError(f"probes: the probes of {tag} are missing from the log")
    values = {}
    for name, probe in probes.items():
        found = re.search(rf"(?mi)^{re.escape(probe)}\s*=\s*(\S+)", section[1])
        if not found:
            raise SimulationError(f"probes: {probe} is missing from the log at {tag}")
        key = name.rsplit("#", 1)[0]
        values[key] = values.get(key, 0.0) + float(found[1])
    return values
