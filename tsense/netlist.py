"""A drawn leaf's extracted netlist without its shorted devices, for the whole-circuit benches.

Usage: python3 -m tsense.netlist MAGIC.spice OUT.spice

A dummy device with every terminal on one net carries no current, so the benches need not evaluate it.
LVS drops the same devices when it compares a layout with its schematic.
"""

import sys
from pathlib import Path

from .waveform import MeasurementError


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def terminals(line):
    """The nets of a subcircuit instance line, without its model and parameters."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise MeasurementError(f"cannot read the terminals of '{line}'")
    return words[:-1]


def without_shorted_devices(text):
    """(netlist, number of devices dropped) for one extracted subcircuit."""
    lines = logical_lines(text)
    opened = sum(line.lower().startswith(".subckt") for line in lines)
    closed = sum(line.lower().startswith(".ends") for line in lines)
    if opened != 1 or closed != 1:
        raise MeasurementError(f"expected one subcircuit, found {opened} .subckt and {closed} .ends lines")
    kept = []
    dropped = 0
    for line in lines:
        if line[:1].upper() == "X" and len(set(terminals(line))) == 1:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = (Path(path) for path in argv)
    try:
        netlist, dropped = without_shorted_devices(source.read_text())
    except (OSError, MeasurementError) as error:
        print(f"netlist: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} less its {dropped} shorted devices, written by tsense.netlist\n" + netlist)
    print(f"{target}: {dropped} shorted devices dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
