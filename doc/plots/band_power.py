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


series = {}
for kind in ("edge", "transistor"):
    for side in ("low", "high"):
        names = [f"{kind}_{side}{suffix(power)}_ghz" for power in POWERS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SystemExit(f"{log}: no {', '.join(missing)}")
        series[kind, side] = [figures[name][0] for name in names]
code = int(figures["trim_code"][0])
source = figures["transistor_low_ghz"][1]

figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
axes.axhspan(19.5, 20.5, color="0.9", label="specified inputs")
for side in ("low", "high"):
    axes.plot(POWERS, series["edge", side], "-", color="tab:blue", label="model" if side == "low" else None)
    axes.plot(POWERS, series["transistor", side], "o", color="tab:red", label=f"transistors ({source})" if side == "low" else None)
axes.set_xlabel("input power (dBm, available)")
axes.set_ylabel("lock edge, input (GHz)")
axes.set_title(f"locked band at typical, trim code {code}", fontsize=10)
axes.legend(fontsize=8, loc="lower left")
figure.tight_layout()
figure.savefig(ROOT / "doc/plots/band_power.png")
