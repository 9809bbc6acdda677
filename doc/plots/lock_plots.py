#!/usr/bin/env python3
# Writes doc/plots/lock_typical.png from the lock bench's 20.0 GHz run at typical.
# Run after `make sim-lock`, from the project's root.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tripler import read  # noqa: E402
from tripler.spectrum import harmonics  # noqa: E402

FIN = 20e9
runs = sorted(ROOT.glob("build/signoff/tripler.sim.lock/spec/lock/typical/lock20g0_code*/run.raw"))
if not runs:
    raise SystemExit("no 20.0 GHz lock run at typical: run `make sim-lock` first")
raw = read(runs[-1])
time = raw.time
outp, outn = raw.trace("v(outp)"), raw.trace("v(outn)")

figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)

# output against enable
wave.plot(time * 1e9, (outp - outn) * 1e3, linewidth=0.4)
wave.axvline(0.2, color="grey", linewidth=0.6, linestyle="--")
wave.set_xlabel("time (ns)")
wave.set_ylabel("outp - outn (mV)")
wave.set_title("20.0 GHz input, enable at 0.2 ns")

# harmonics of one leg over the last 40 input periods
orders = range(1, 6)
levels = harmonics(time, outp, FIN, orders=tuple(orders))
carrier = levels[3]
frequencies = [order * FIN / 1e9 for order in orders]
relative = [20 * np.log10(levels[order] / carrier) for order in orders]
spectrum.vlines(frequencies, -80, relative, linewidth=2)
spectrum.plot(frequencies, relative, "o")
spectrum.set_ylim(-80, 5)
spectrum.set_xlabel("frequency (GHz)")
spectrum.set_ylabel("dBc, outp")
spectrum.set_title("harmonics of the input")

figure.suptitle(f"schematic, typical corner, trim code {runs[-1].parent.name[-1]} (lock bench)", fontsize=9)
figure.tight_layout()
figure.savefig(ROOT / "doc/plots/lock_typical.png")
