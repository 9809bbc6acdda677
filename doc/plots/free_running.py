#!/usr/bin/env python3
# Writes doc/plots/free_running.png from the lock bench's free-running runs in a whole run of
# `signoff run signoff/tripler.toml`: build/signoff/tripler, or the run folder given as the argument.
import ast
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tripler.figures import parse  # noqa: E402

CORNERS = ("typical", "slow", "slow_cold", "fast")
CODES = range(4)
OUTPUT = 60.0


def free_target():
    # the lock bench's own ranking target, so that the plot cannot drift from it
    tree = ast.parse((ROOT / "bench/lock.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "FREE_TARGET" for target in node.targets):
            return ast.literal_eval(node.value) / 1e9
    raise SystemExit("bench/lock.py defines no FREE_TARGET")


def corner_figures(log):
    if not log.is_file():
        raise SystemExit(f"no lock bench output in {log}: run `signoff run signoff/tripler.toml` first")
    frequencies, sources, messages, chosen = {}, set(), [], None
    for text in log.read_text().splitlines():
        name = text.split("=")[0].strip()
        absent = re.fullmatch(r"no figure f0_code(\d)_ghz: .*", text)
        code = re.fullmatch(r"f0_code(\d)_ghz", name)
        if absent:
            frequencies.setdefault(int(absent.group(1)), []).append(None)
        elif code or name == "trim_code":
            try:
                name, value, source = parse(text)
            except ValueError as error:
                raise SystemExit(f"{log}: {error}")
            sources.add(source)
            if name == "trim_code":
                chosen = int(value)
            else:
                frequencies.setdefault(int(code.group(1)), []).append(value)
        elif text.startswith("free-running run at code"):
            messages.append(text)

    # each code once, as a figure or as a figure the bench says it could not take
    for code in CODES:
        if len(frequencies.get(code, [])) != 1:
            raise SystemExit(f"{log}: {len(frequencies.get(code, []))} lines for f0_code{code}_ghz, not one")
    if chosen not in CODES:
        raise SystemExit(f"{log}: no trim_code line")
    return {code: frequencies[code][0] for code in CODES}, chosen, sources, messages


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/tripler"
    target = free_target()
    corners = {corner: corner_figures(run / "spec/lock" / corner / "command.log") for corner in CORNERS}
    sources = set().union(*(figures[2] for figures in corners.values()))
    if len(sources) != 1:
        raise SystemExit(f"the corners' figures come from {', '.join(sorted(sources)) or 'no netlist'}, not one")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    taken = [value for figures in corners.values() for value in figures[0].values() if value is not None]
    floor = min(taken + [OUTPUT]) - 3
    for index, (corner, (frequencies, chosen, _, messages)) in enumerate(corners.items()):
        colour = f"C{index}"
        codes = [code for code in CODES if frequencies[code] is not None]
        axes.plot(codes, [frequencies[code] for code in codes], "o-", color=colour, label=corner)
        if frequencies[chosen] is not None:
            axes.plot(chosen, frequencies[chosen], "o", markersize=12, markerfacecolor="none", color=colour)
        dead = [code for code in CODES if frequencies[code] is None]
        axes.plot(dead, [floor + 0.4 + 0.5 * index] * len(dead), "x", color=colour)
        for message in messages:
            print(f"{corner}: {message}")

    axes.axhline(target, color="black", linestyle="--", linewidth=0.8, label=f"ranking target, {target:g} GHz")
    axes.axhline(OUTPUT, color="grey", linestyle=":", linewidth=1, label=f"output, {OUTPUT:g} GHz")
    axes.set_xticks(list(CODES))
    axes.set_ylim(floor, None)
    axes.set_xlabel("trim code")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title(f"lock bench, {sources.pop()}: ring marks the code taken, x a code with no figure", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/free_running.png")


if __name__ == "__main__":
    main()
