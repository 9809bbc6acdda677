#!/usr/bin/env python3
# Prints the wiring capacitance (the Cw capacitors) of build/extracted/tripler_core.spice
# by net and by net pair, each p net beside its n twin. Extra arguments name nets to list in full.
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/tripler_core.spice"

TWINS = [("tp", "tn"), ("xp", "xn"), ("gp", "gn"), ("cp", "cn"), ("inp", "inn"),
         ("xcascode_gp", "xcascode_gn"), ("xosc_a0p", "xosc_a0n"), ("xosc_a1p", "xosc_a1n")]

# p-side pairs; each is printed beside its mirror image
PAIRS = [("tp", "tn"), ("tp", "xp"), ("tp", "xcascode_gp"), ("tp", "xcascode_gn"), ("tp", "vss"),
         ("xp", "xn"), ("xp", "vss"), ("xp", "gp"), ("xp", "gn"),
         ("xp", "xcascode_gp"), ("xp", "xcascode_gn")]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def femtofarads(text):
    text = text.lower()
    if text.endswith("f") and len(text) > 1 and text[-2] in SCALE:
        text = text[:-1]
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]] * 1e15
    return float(text) * 1e15


def mirror(net):
    for p, n in TWINS:
        if net == p:
            return n
        if net == n:
            return p
    return net


def read(path):
    if not path.exists():
        sys.exit(f"{path} is missing: run `make wiring` or signoff extract first")
    pair = defaultdict(float)
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("Cw"):
            continue
        fields = line.split()
        try:
            a, b, value = fields[1], fields[2], femtofarads(fields[3])
        except (IndexError, ValueError):
            sys.exit(f"{path}:{number}: cannot read {line!r}")
        pair[frozenset((a, b))] += value
        count += 1
    if count == 0:
        sys.exit(f"{path} holds no Cw capacitor")
    return pair, count


def main():
    pair, count = read(NETLIST)
    total = defaultdict(float)
    for key, value in pair.items():
        for net in key:
            total[net] += value
    nets = set(total)

    def between(a, b):
        return pair.get(frozenset((a, b)), 0.0)

    print(f"{count} wiring capacitors, {sum(pair.values()):.1f} fF in all\n")

    print(f"{'twins':<26}{'p fF':>8}{'n fF':>8}{'diff':>8}{'worst pair diff':>17}  against")
    for p, n in TWINS:
        worst, against = 0.0, "-"
        for other in nets - {p, n}:
            diff = abs(between(p, other) - between(n, mirror(other)))
            if diff > worst:
                worst, against = diff, other
        print(f"{p + ' ' + n:<26}{total[p]:8.2f}{total[n]:8.2f}{abs(total[p] - total[n]):8.2f}"
              f"{worst:17.2f}  {against}")

    print(f"\n{'pair':<26}{'fF':>8}  {'mirror':<26}{'fF':>8}{'diff':>8}")
    for a, b in PAIRS:
        twin = (mirror(a), mirror(b))
        value, other = between(a, b), between(*twin)
        print(f"{a + ' - ' + b:<26}{value:8.2f}  {twin[0] + ' - ' + twin[1]:<26}{other:8.2f}"
              f"{abs(value - other):8.2f}")

    for net in sys.argv[1:]:
        print(f"\n{net}: {total[net]:.2f} fF")
        rows = sorted(((value, next(iter(key - {net}), net)) for key, value in pair.items()
                       if net in key and value >= 0.005), reverse=True)
        for value, other in rows:
            print(f"  {other:<24}{value:8.2f}")


if __name__ == "__main__":
    main()
