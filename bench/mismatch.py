#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tripler import read  # noqa: E402
from tripler.cut import figure_lines, runs_on_its_own  # noqa: E402
from tripler.figures import line, spur_figures  # noqa: E402
from tripler.lock import phase_drift, worst_drift  # noqa: E402
from tripler.ngspice import kit_include, run_deck  # noqa: E402
from tripler.spectrum import harmonics, hrr, worse_leg  # noqa: E402

FIN = 20e9
FIGURES = ("drift_deg", "hrr1_db", "hrr2_db")

# the specification holds HRR2 under mismatch on the schematic, so the core's own
# schematic level goes over the leaves that signoff supplies
folder = Path(os.environ["SIGNOFF_DIR"])
deck = ROOT / "bench/mismatch.sp"
netlist = Path(os.environ["SIGNOFF_NETLIST"])
if re.search(r"(?im)^\.subckt\s+tripler_core\b", netlist.read_text()):
    raise SystemExit("the mismatch bench expects the core's leaves, not a core netlist")
run_deck(folder, [
    "* tripler mismatch sample",
    f".include {os.environ['SIGNOFF_HEADER']}",
    f".include {netlist}",
    f".include {ROOT}/spice/tripler_core.spice",
    kit_include(netlist.read_text()),
    f".include {deck}",
], log="ngspice.log")

raw = read(folder / "mismatch.raw")

# the oscillator on its own once the input has gone
found = re.search(r"(?m)^\.param\b.*\bt_cut=([0-9.]+)n\b", deck.read_text())
if not found:
    raise SystemExit(f"{deck} sets no t_cut in ns")
cut = float(found.group(1)) * 1e-9
tank = raw.trace("v(xdut.tp)") - raw.trace("v(xdut.tn)")
proof = runs_on_its_own(raw.time, tank, cut)
print(f"input cut at {cut * 1e9:.5f} ns: {proof.reason}")
print("\n".join(figure_lines(proof, "schematic")))
if not proof:
    for name in FIGURES:
        print(f"no figure {name}: the sample's oscillator does not run on its own once the input is cut")
    raise SystemExit(0)

# lock and spurs from the driven part of the run alone
driven = raw.time <= cut
time = raw.time[driven]
outp, outn = raw.trace("v(outp)")[driven], raw.trace("v(outn)")[driven]
try:
    drift = worst_drift(phase_drift(time, outp - outn, 3 * FIN))
    print(line("drift_deg", drift, "schematic"))
except ValueError as error:
    print(f"no figure drift_deg: {error}")
    drift = math.nan

# spurs only from a locked sample
legs = [harmonics(time, leg, FIN) for leg in (outp, outn)]
ratios = []
for order in (1, 2):
    try:
        ratios.append(worse_leg(*(hrr(levels, order) for levels in legs)))
    except ValueError as error:
        print(f"HRR{order}: {error}")
        ratios.append(math.nan)
figures, withheld = spur_figures(drift, *ratios, run="the sample")
for name, reason in withheld.items():
    print(f"no figure {name}: {reason}")
for name, value in figures.items():
    print(line(name, value, "schematic"))
