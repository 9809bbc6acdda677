#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tripler import read  # noqa: E402
from tripler.figures import line  # noqa: E402
from tripler.lock import phase_drift, worst_drift  # noqa: E402
from tripler.spectrum import harmonics, hrr, worse_leg  # noqa: E402

FIN = 20e9

raw = read(Path(os.environ["SIGNOFF_DIR"]) / "mismatch.raw")
legs = [harmonics(raw.time, raw.trace(name), FIN) for name in ("v(outp)", "v(outn)")]
print(line("hrr2_db", worse_leg(*(hrr(levels, 2) for levels in legs)), "schematic"))
print(line("hrr1_db", worse_leg(*(hrr(levels, 1) for levels in legs)), "schematic"))
try:
    drift = worst_drift(phase_drift(raw.time, raw.trace("v(outp)") - raw.trace("v(outn)"), 3 * FIN))
    print(line("drift_deg", drift, "schematic"))
except ValueError as error:
    print(f"no figure drift_deg: {error}")
