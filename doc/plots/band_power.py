#!/usr/bin/env python3
# Writes doc/plots/band_power.png from the band_power sweep at typical (make band-power):
# the model's lock edges and the transistors' edge search at each input power.
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tripler.figures import parse  # noqa: E402

LOG = ROOT / "build/signoff/sweeps.sim.band_power/spec/band_power/typical/command.log"
POWERS = (-6, -3, 0, 3)

log = Path(sys.argv[1]) if len(sys.argv) > 1 else LOG
if not log.is_file():
    raise SystemExit(f"no band_power run in {log}: run `make band-power` first")
figures = {}
for text in log.read_text().splitlines():
    if re.match(r"^\w+ = \S+ (model|schematic|extracted)$", text):
        name, value, source = parse(text)
        figures[name] = (value, source)


def suffix(power):
    return "" if power == 0 else f"_{'m' if power < 0 else 'p'}{abs(power):g}dbm"


# the model gives every edge; a transistor search that found no bracket leaves its power out
series = {}
for kind in ("edge", "transistor"):
    for side in ("low", "high"):
        names = {power: f"{kind}_{side}{suffix(power)}_ghz" for power in POWERS}
        missing = [name for name in names.values() if name not in figures]
        if kind == "edge" and missing:
            raise SystemExit(f"{log}: no {', '.join(missing)}")
        for name in missing:
            print(f"no {name} in {log}: its search found no edge, see the log")
        series[kind, side] = [(power, figures[name][0]) for power, name in names.items() if name in figures]
code = int(figures["trim_code"][0])
source = figures["trim_code"][1]

figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
axes.axhspan(19.5, 20.5, color="0.9", label="specified inputs")
for side in ("low", "high"):
    for kind, style, color, label in (("edge", "-", "tab:blue", "model"), ("transistor", "o", "tab:red", f"transistors ({source})")):
        points = series[kind, side]
        axes.plot([power for power, _ in points], [edge for _, edge in points], style, color=color,
                  label=label if side == "low" else None)
axes.set_xlabel("input power (dBm, available)")
axes.set_ylabel("lock edge, input (GHz)")
axes.set_title(f"locked band at typical, trim code {code}", fontsize=10)
axes.legend(fontsize=8, loc="lower left")
figure.tight_layout()
figure.savefig(ROOT / "doc/plots/band_power.png")
