#!/usr/bin/env python3
# Writes doc/plots/lock_typical.png from the lock bench's 20.0 GHz run at typical.
# Run after `make sim-lock`, from the project's root, or name the lock bench's typical folder of a whole run.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tripler import read  # noqa: E402
from tripler.figures import parse  # noqa: E402
from tripler.spectrum import harmonics  # noqa: E402

FIN = 20e9
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/tripler.sim.lock/spec/lock/typical"

# the code that the bench printed, because a band that fails leaves a second code's runs beside the first
log = RUNS / "command.log"
if not log.is_file():
    raise SystemExit(f"no lock bench output at typical in {log}: run `make sim-lock` first")
lines = [text for text in log.read_text().splitlines() if text.startswith("trim_code")]
if len(lines) != 1:
    raise SystemExit(f"{log} holds {len(lines)} trim_code lines, not one: run `make sim-lock` again")
try:
    _, code, source = parse(lines[0])
except ValueError as error:
    raise SystemExit(f"{log}: {error}")
if code not in range(4):
    raise SystemExit(f"{log}: trim code {code} is not one of 0 to 3")
code = int(code)
run = RUNS / f"lock20g0_code{code}/run.raw"
if not run.is_file():
    raise SystemExit(f"no 20.0 GHz run at the chosen trim code {code}: {run} is missing")
raw = read(run)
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

figure.suptitle(f"{source}, typical corner, trim code {code} (lock bench)", fontsize=9)
figure.tight_layout()
figure.savefig(ROOT / "doc/plots/lock_typical.png")
