#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tripler import read  # noqa: E402
from tripler.figures import band_figures, holds_lock, line  # noqa: E402
from tripler.lock import crossings, lock_time, phase_drift, start_time, worst_drift  # noqa: E402
from tripler.ngspice import core_source, run_deck, whole_ip  # noqa: E402
from tripler.settling import end_rate, envelope_change, settle_time  # noqa: E402
from tripler.spectrum import harmonics, hrr, worse_leg  # noqa: E402

T_EN = 0.20015e-9
# each stop sits 0.15 ps past a whole nanosecond, off the noise sources' time grid: a last
# step of a rounding residue (2.5e-25 s) stopped the HBT model at the end of some runs
FREE_STOP = 6.20015e-9
LOCK_STOP = 7.20015e-9
INPUTS = {"19g5": 19.5e9, "20g0": 20.0e9, "20g5": 20.5e9}
# a quarter of a gigahertz beyond the band, so that the chosen code holds the band with margin
EDGES = {"19g25": 19.25e9, "20g75": 20.75e9}
# under drive the locked band sits 2 to 2.5 GHz below the free-running frequency
# (the generator's current moves the tank), so codes are ranked against this rather than 60 GHz
FREE_TARGET = 62.5e9
NOMINAL_CODE = 1


SOURCE = core_source(Path(os.environ["SIGNOFF_NETLIST"]).read_text())


def inner(path):
    # the extracted core is flat, and its inner nets keep their path with underscores
    return path.replace(".", "_") if SOURCE == "extracted" else path


# ngspice runs at once within one corner; signoff already runs corners side by side on a
# shared machine, so two unless TRIPLER_JOBS sets more
JOBS = int(os.environ.get("TRIPLER_JOBS", "2"))
TAIL = f"v(xdut.xcore.{inner('xosc.tail')})"
WATCH = ["v(outp)", "v(outn)", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.tpb)", "v(xdut.tnb)", "i(vdd)", TAIL, "v(xdut.xbuf.tail)"]
SETTLING = ["v(xdut.xcore.vb_hg)", "v(xdut.xp)", "v(xdut.xn)", f"v(xdut.xcore.{inner('xcascode.gp')})", f"v(xdut.xcore.{inner('xcascode.gn')})"]


def simulate(name, params, stop, saved):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, whole_ip(f"tripler {name}", "tb_pins.spice") + [
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        ".control",
        "save " + " ".join(saved),
        f"tran 0.2p {stop} 0 0.2p",
        "write run.raw " + " ".join(saved),
        ".endc",
    ])
    return read(folder / "run.raw")


def free_deck(code):
    params = {"ain": 0, "code1": code >> 1, "code0": code & 1}
    return f"free{code}", params, FREE_STOP, WATCH


def free_figures(code, raw):
    tank = raw.trace("v(xdut.tp)") - raw.trace("v(xdut.tn)")
    try:
        start = start_time(raw.time, tank, T_EN, floor=0.02)
    except ValueError as error:
        # a dead tank still shows filtered noise crossings, which are no frequency
        print(f"free-running run at code {code}: {error}")
        return float("nan"), float("nan")
    edges = crossings(raw.time, tank)
    edges = edges[edges > raw.time[-1] - 1e-9]
    return (len(edges) - 1) / (edges[-1] - edges[0]), start


def lock_deck(tag, fin, code):
    params = {"fin": fin, "code1": code >> 1, "code0": code & 1}
    return f"lock{tag}_code{code}", params, LOCK_STOP, WATCH + SETTLING * (tag == "20g0")


def lock_figures(tag, fin, code, raw):
    time = raw.time
    outp, outn = raw.trace("v(outp)"), raw.trace("v(outn)")
    out = outp - outn
    figures = {"raw": raw}
    try:
        figures["drift"] = worst_drift(phase_drift(time, out, 3 * fin))
    except ValueError as error:
        print(f"{tag} at code {code}: {error}")
        figures["drift"] = float("nan")
    try:
        figures["locked_at"] = lock_time(time, out, 3 * fin, T_EN)
    except ValueError as error:
        print(f"{tag} at code {code}: {error}")
        figures["locked_at"] = float("nan")
    last = time > time[-1] - 1e-9
    figures["vout_ppd"] = float(out[last].max() - out[last].min())
    try:
        figures["envelope"] = abs(envelope_change(time, out))
    except ValueError as error:
        print(f"{tag} at code {code}: {error}")
        figures["envelope"] = float("nan")
    legs = [harmonics(time, leg, fin) for leg in (outp, outn)]
    figures["hrr1"] = worse_leg(*(hrr(levels, 1) for levels in legs))
    figures["hrr2"] = worse_leg(*(hrr(levels, 2) for levels in legs))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures["power"] = -vdd * float(np.mean(raw.trace("i(vdd)")[last]))
    tank_p, tank_n = raw.trace("v(xdut.tp)"), raw.trace("v(xdut.tn)")
    base_p, base_n = raw.trace("v(xdut.tpb)"), raw.trace("v(xdut.tnb)")
    tail_osc, tail_buf = raw.trace(TAIL), raw.trace("v(xdut.xbuf.tail)")
    after = time > T_EN
    figures["vce"] = max(float(np.max(node[after] - tail[after])) for node, tail in
                         ((tank_p, tail_osc), (tank_n, tail_osc), (outp, tail_buf), (outn, tail_buf)))
    figures["vbc"] = max(float(np.max(base[after] - collector[after])) for base, collector in
                         ((tank_n, tank_p), (tank_p, tank_n), (base_p, outp), (base_n, outn)))
    return figures


def emit(name, value, digits=2):
    # a figure that could not be taken is left out, so its row fails for want of a value
    if np.isfinite(value):
        print(line(name, value, SOURCE, digits))
    else:
        print(f"no figure {name}: see the messages above")


def side_by_side(decks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda deck: simulate(*deck), decks))


def ranked_codes(free):
    ranked = sorted((code for code in free if np.isfinite(free[code][0])), key=lambda code: abs(free[code][0] - FREE_TARGET))
    if not ranked:
        print(f"no code oscillates, so the band is run at the nominal code {NOMINAL_CODE}")
        ranked = [NOMINAL_CODE]
    return ranked


def band(code, inputs):
    raws = side_by_side([lock_deck(tag, fin, code) for tag, fin in inputs.items()])
    return {tag: lock_figures(tag, fin, code, raw) for (tag, fin), raw in zip(inputs.items(), raws)}


def main():
    # free-running runs: frequency and start of each code
    codes = range(4)
    raws = side_by_side([free_deck(code) for code in codes])
    free = {code: free_figures(code, raw) for code, raw in zip(codes, raws)}
    for code, (frequency, start) in free.items():
        emit(f"f0_code{code}_ghz", frequency / 1e9, 3)
        emit(f"start_code{code}_ns", start * 1e9, 3)
    print(line("codes_started", sum(np.isfinite(start) for _, start in free.values()), SOURCE, 0))

    # the three inputs at the code nearest the target, then the next-nearest once if the band fails;
    # the inputs beyond the band run only at the code taken
    ranked = ranked_codes(free)
    for code in ranked[:2]:
        runs = band(code, INPUTS)
        if all(holds_lock(run["drift"]) for run in runs.values()):
            break
    print(f"trim_code = {code} {SOURCE}")
    runs.update(band(code, EDGES))

    # drift, spurs and swing, each only where the runs bear it out
    plain = {tag: {"drift": runs[tag]["drift"], "lock_ns": (runs[tag]["locked_at"] - T_EN) * 1e9, "swing_mv": runs[tag]["vout_ppd"] * 1e3,
                   "hrr1": runs[tag]["hrr1"], "hrr2": runs[tag]["hrr2"]} for tag in INPUTS}
    figures, withheld = band_figures(plain, free[code][1] * 1e9, code)
    for name, reason in withheld.items():
        print(f"no figure {name}: {reason}")
    for name, value in figures.items():
        print(line(name, value, SOURCE, 1 if name.endswith("_mv") else 3 if name.endswith("_ns") else 2))

    # the inputs beyond the band, each only from an oscillator that starts on its own
    for tag in EDGES:
        if not np.isfinite(free[code][1]):
            print(f"no figure drift_{tag}_deg: the free-running run at code {code} did not start")
        else:
            emit(f"drift_{tag}_deg", runs[tag]["drift"])

    centre = runs["20g0"]
    emit("power_mw", centre["power"] * 1e3, 3)
    emit("vce_max_v", max(runs[tag]["vce"] for tag in INPUTS), 3)
    emit("vbc_max_v", max(runs[tag]["vbc"] for tag in INPUTS), 3)
    # the judged window: the output envelope and the generator bias must have come to rest
    emit("envelope_rate_pct_ns", 100 * float(np.max([runs[tag]["envelope"] for tag in INPUTS])), 3)
    raw = centre["raw"]
    ends = [raw.time[-1] - 1e-9, raw.time[-1]]
    rates = [abs(end_rate(raw.time[raw.time <= end], raw.trace(SETTLING[0])[raw.time <= end], 1 / INPUTS["20g0"])) for end in ends]
    emit("vb_hg_rate_mv_ns", max(rates) * 1e3 * 1e-9, 3)

    # settling after enable, against a final value that has itself come to rest
    for name in SETTLING:
        label = re.sub(r"\W+", "_", name.split(".")[-1]).strip("_")
        try:
            emit(f"settle_{label}_ns", settle_time(raw.time, raw.trace(name), T_EN, 1 / INPUTS["20g0"]) * 1e9, 3)
        except ValueError as error:
            print(f"no figure settle_{label}_ns: {error}")


if __name__ == "__main__":
    main()
