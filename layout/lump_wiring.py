#!/usr/bin/env python3
import re
import sys
from pathlib import Path

PINS = {
    "npn13g2": ("c", "b", "e", "sub"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bot"),
    "rppd": ("a", "b", "sub"),
}
SELECTOR = re.compile(r"^(\w+)\[((?:\w+=\w+)(?:,\w+=\w+)*)\]$")


def element(line):
    # instance name, nodes and model of a subcircuit call whose model has named pins
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    for index, word in enumerate(fields[1:], 1):
        if word.lower() in PINS:
            return fields[0], fields[1:index], word.lower()
        if "=" in word:
            return None
    return None


def parse_table(text):
    paths = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"line {number}: expected path, net, element, pin and ohms: {raw!r}")
        path, net, selector, pin, ohms = fields
        match = SELECTOR.match(selector)
        if not match or match.group(1).lower() not in PINS:
            raise ValueError(f"line {number}: no known element in {selector!r}")
        model = match.group(1).lower()
        wanted = dict(item.split("=") for item in match.group(2).split(","))
        unknown = [name for name in [*wanted, pin] if name not in PINS[model]]
        if unknown:
            raise ValueError(f"line {number}: {model} has no pin {unknown[0]}")
        value = float(ohms)
        if not value > 0:
            raise ValueError(f"line {number}: resistance must be above zero: {raw!r}")
        if any(path == other[0] for other in paths):
            raise ValueError(f"line {number}: path {path} given twice")
        paths.append((path, net, model, wanted, pin, value))
    if not paths:
        raise ValueError("the wiring table holds no path")
    return paths


# Each path moves one pin of every device that it selects onto a node of its own, joined
# to the path's hub by the path's resistance. Selectors are matched against the netlist as
# extracted, so one path never depends on another's renaming.
def lump(netlist, paths):
    lines = netlist.splitlines()
    devices = {}
    for index, line in enumerate(lines):
        found = element(line)
        if found:
            devices[index] = found
    moves = {}
    added = []
    for path, net, model, wanted, pin, ohms in paths:
        node = f"{net}_w_{path}"
        hits = []
        for index, (name, nodes, kind) in devices.items():
            if kind != model or len(nodes) != len(PINS[kind]):
                continue
            named = dict(zip(PINS[kind], nodes))
            if all(named[key].lower() == value.lower() for key, value in wanted.items()):
                if named[pin].lower() != net.lower():
                    raise ValueError(f"path {path}: pin {pin} of {name} is on {named[pin]}, not on {net}")
                hits.append(index)
        if not hits:
            raise ValueError(f"path {path}: no {model} matches {wanted}")
        for index in hits:
            slot = PINS[model].index(pin)
            if (index, slot) in moves:
                raise ValueError(f"path {path}: pin {pin} of {devices[index][0]} is already on a path")
            moves[index, slot] = node
        added.append(f"Rwire_{path} {net} {node} {ohms:.6g}")
    for (index, slot), node in moves.items():
        name, nodes, kind = devices[index]
        nodes = list(nodes)
        nodes[slot] = node
        rest = lines[index].split()[1 + len(nodes):]
        lines[index] = " ".join([name, *nodes, *rest])
    ends = max((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), default=None)
    if ends is None:
        raise ValueError("the netlist has no .ends")
    return "\n".join(lines[:ends] + added + lines[ends:]) + "\n"


def main(netlist, table, target):
    text = Path(netlist).read_text()
    body = lump(text, parse_table(Path(table).read_text()))
    Path(target).write_text(f"* wiring resistance from {Path(table).name} lumped in by layout/lump_wiring.py\n{body}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: lump_wiring.py NETLIST TABLE OUTPUT")
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"lump_wiring.py: {error}")
