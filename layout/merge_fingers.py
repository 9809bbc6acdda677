#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KEPT = ("w", "l")
SIDES = ("a", "p")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parameters(text, line):
    fields = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"unexpected field {item!r} in: {line}")
        key, value = item.split("=", 1)
        fields[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in fields:
            raise ValueError(f"no {key} in: {line}")
    if fields.get("m", "1") != "1" or fields.get("ng", "1") != "1":
        raise ValueError(f"already a multiple device: {line}")
    return fields


# Magic writes every finger as a device of its own, which made the extracted core three
# times slower to simulate. Fingers between the same two nets with the same gate, bulk,
# model, w and l are identical in the PSP model, so one instance with m equal to their
# count simulates the same; each net keeps its summed junction area and perimeter.
def merge(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in an extracted netlist")
    groups, order = {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        fields = parameters(rest, line)
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model.lower(), fields["w"], fields["l"],
               tuple(sorted((k, v) for k, v in fields.items() if k not in KEPT + ("ad", "as", "pd", "ps"))))
        if key not in groups:
            groups[key] = {"name": name, "fingers": []}
            order.append(key)
        # junction area and perimeter of each finger, by the net that they sit on
        own = {}
        for side in SIDES:
            own[(drain, side)] = own.get((drain, side), 0.0) + number(fields[side + "d"])
            own[(source, side)] = own.get((source, side), 0.0) + number(fields[side + "s"])
        groups[key]["fingers"].append(own)

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        (first, second), gate, bulk, model, w, l, extra = item
        fingers = groups[item]["fingers"]
        count = len(fingers)

        def mean(net, side):
            return sum(finger.get((net, side), 0.0) for finger in fingers) / count

        fields = [f"w={w}", f"l={l}",
                  f"ad={mean(first, 'a'):.6g}", f"pd={mean(first, 'p'):.6g}",
                  f"as={mean(second, 'a'):.6g}", f"ps={mean(second, 'p'):.6g}"]
        fields += [f"{key}={value}" for key, value in extra]
        fields.append(f"m={count}")
        out.append(" ".join([groups[item]["name"], first, gate, second, bulk, model] + fields))
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text = source.read_text()
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends\b", text):
        raise SystemExit(f"{source} holds no complete subcircuit")
    merged = merge(text)
    Path(target).write_text(f"* written by layout/merge_fingers.py from {source.name}: parallel fingers joined\n" + merged)


if __name__ == "__main__":
    main()
