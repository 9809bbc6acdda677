#!/usr/bin/env python3
# Writes doc/plots/startup.png from the freerun bench's run at typical
# (`signoff sim signoff/tripler.toml freerun --corner typical`), or from the run folder given.
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tripler import RawFileError, read  # noqa: E402
from tripler.lock import envelope, start_time  # noqa: E402

# the lock bench's amplitude floor for a dead tank
FLOOR = 0.02


def deck_settings(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"no {deck}, so the enable time and trim code of the run are unknown")
    text = deck.read_text()

    # the deck's last setting of each parameter is the one in force
    found = {name: re.findall(rf"(?im)^\.param\b.*\b{name}=([0-9.]+)(n?)\b", text) for name in ("t_en", "code1", "code0")}
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise SystemExit(f"{deck} sets no {', '.join(missing)}")
    number, unit = found["t_en"][-1]
    t_enable = float(number) * (1e-9 if unit else 1)
    return t_enable, 2 * int(found["code1"][-1][0]) + int(found["code0"][-1][0])


def core_source(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"no {cells}, so the netlist of the run is unknown")
    body = re.search(r"(?ims)^\.subckt\s+tripler_core\b(.*?)^\.ends", cells.read_text())
    if not body:
        raise SystemExit(f"{cells} holds no tripler_core")
    return "schematic" if re.search(r"(?im)^x\S*\s.*\btripler_osc\b", body.group(1)) else "extracted"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/tripler.sim.freerun/spec/freerun/typical"
    try:
        raw = read(folder / "freerun.raw")
        tank = raw.trace("v(xdut.tp)") - raw.trace("v(xdut.tn)")
    except RawFileError as error:
        raise SystemExit(f"{error}: run `signoff sim signoff/tripler.toml freerun --corner typical` first")
    source = core_source(folder)
    t_enable, code = deck_settings(folder)
    try:
        start = start_time(raw.time, tank, t_enable, floor=FLOOR)
    except ValueError as error:
        raise SystemExit(f"{folder}: no start time, {error}")
    centres, amplitudes = envelope(raw.time, tank)

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
    axes.plot(raw.time * 1e9, tank * 1e3, linewidth=0.3, color="C0", label="v(tp) - v(tn)")
    axes.plot(centres * 1e9, amplitudes * 1e3, color="C1", linewidth=1.2, label="envelope")
    axes.plot(centres * 1e9, -amplitudes * 1e3, color="C1", linewidth=1.2)
    axes.axvline(t_enable * 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline((t_enable + start) * 1e9, color="black", linestyle=":", linewidth=0.8)
    axes.text(t_enable * 1e9, 0.95, " enable", transform=axes.get_xaxis_transform(), fontsize=8, va="top")
    axes.text((t_enable + start) * 1e9, 0.95, f" started {start * 1e9:.2f} ns after enable",
              transform=axes.get_xaxis_transform(), fontsize=8, va="top")
    axes.set_xlim(0, raw.time[-1] * 1e9)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("tank, differential (mV)")
    axes.set_title(f"free-running start-up at typical, trim code {code}, {source} core (freerun bench)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/startup.png")


if __name__ == "__main__":
    main()
