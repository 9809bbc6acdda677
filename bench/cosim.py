#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tripler import read  # noqa: E402
from tripler.cut import FALL, figure_lines, runs_on_its_own  # noqa: E402
from tripler.figures import line  # noqa: E402
from tripler.lock import crossings, lock_time, phase_drift, worst_drift  # noqa: E402
from tripler.ngspice import core_source, run_deck, whole_ip  # noqa: E402

FIN = 20.0e9

# the lock bench's pick at each corner, held to it by the trim rows of signoff/tripler.toml
CODES = {"typical": 1, "slow": 0, "slow_cold": 1, "fast": 3}
NOMINAL_CODE = 1

# tripler_ctrl raises en on the second clock edge after reset when the request is the
# nominal code, and on the third otherwise. en reaches half supply at the pin 0.29 to 0.36 ns
# after its clock edge; the input is cut 7 ns after that, and the cut and the stop, like every
# edge of the bench, lie 0.15 ps off the 0.1 ps grid of the noise sources' steps
FIRST_EDGE = 0.30015e-9
PERIOD = 1e-9
EDGE_TO_PIN = 0.5e-9
AFTER_EN = 7e-9
SAVED = ["v(outp)", "v(outn)", "v(en)", "v(trim1)", "v(trim0)", "v(xdut.tp)", "v(xdut.tn)"]

# the run goes on past the window in which tripler.cut judges the tank, and the drift and
# the lock time come from the part before the cut
AFTER_CUT = 0.55e-9

# 0.19 ps rather than the lock bench's 0.2 ps: with 0.2 ps the steps land on the noise
# sources' 9.7 ps grid by sums alone, the rounding error of the time grows, and past
# about 7.5 ns it leaves steps of 1e-22 s at those points, on which the HBTs at en low stopped
STEP = 0.19e-12


def cut_time(code):
    edges = 2 if code == NOMINAL_CODE else 3
    return FIRST_EDGE + (edges - 1) * PERIOD + EDGE_TO_PIN + AFTER_EN


def compile_ctrl(folder):
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tripler_ctrl.vvp"), str(ROOT / "rtl/tripler_ctrl.sv")],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or done.stderr.strip():
        raise SystemExit(f"iverilog failed on rtl/tripler_ctrl.sv:\n{done.stdout}{done.stderr}")


def simulate(folder, code, cut, stop):
    run_deck(folder, whole_ip("tripler whole circuit with tripler_ctrl in d_cosim", "tb_ctrl.spice") + [
        f".param fin={FIN:.4g} code1={code >> 1} code0={code & 1} t_cut={cut:.8g} t_fall={FALL:.4g}",
        ".control",
        # XSPICE devices drop trtol to 1 for the whole circuit; 7 keeps the lock bench's step control
        "set xtrtol=7",
        "save " + " ".join(SAVED),
        f"tran {STEP:.3g} {stop:.8g} 0 {STEP:.3g}",
        "write run.raw " + " ".join(SAVED),
        ".endc",
    ])
    return read(folder / "run.raw")


def level_at(time, trace, moment):
    return float(np.interp(moment, time, trace))


def enable_edge(time, en, vdd):
    # the one rising edge of en at the pin: its 10%, 50% and 90% crossings
    middle = crossings(time, en - 0.5 * vdd)
    falls = crossings(time, 0.5 * vdd - en)
    if len(middle) != 1 or len(falls):
        raise ValueError(f"en crosses half supply rising {len(middle)} and falling {len(falls)} times, not once rising")
    low = crossings(time, en - 0.1 * vdd)
    high = crossings(time, en - 0.9 * vdd)
    low, high = low[low <= middle[0]], high[high >= middle[0]]
    if not len(low) or not len(high):
        raise ValueError("en does not pass 10% and 90% of the supply around its edge")
    return low[-1], middle[0], high[0]


def pin_code(time, raw, moment, vdd):
    bits = []
    for name in ("v(trim1)", "v(trim0)"):
        level = level_at(time, raw.trace(name), moment)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise ValueError(f"{name} is {level:.3f} V when en starts to rise, between the rails")
        bits.append(int(level > 0.5 * vdd))
    return 2 * bits[0] + bits[1]


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CODES:
        raise SystemExit(f"no trim code for corner {corner}")
    code = CODES[corner]
    source = core_source(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    compile_ctrl(folder)
    cut = cut_time(code)
    stop = cut + AFTER_CUT
    raw = simulate(folder, code, cut, stop)
    print(f"trim code {code} requested at {corner}, input cut at {cut * 1e9:.5f} ns, run to {stop * 1e9:.5f} ns")

    # the oscillator on its own once the input has gone
    tank = raw.trace("v(xdut.tp)") - raw.trace("v(xdut.tn)")
    proof = runs_on_its_own(raw.time, tank, cut)
    print(f"input cut: {proof.reason}")
    print("\n".join(figure_lines(proof, source)))

    driven = raw.time <= cut
    time = raw.time[driven]
    out = raw.trace("v(outp)")[driven] - raw.trace("v(outn)")[driven]

    # drift over the last two 1 ns windows before the cut, whatever en did
    if not proof:
        print("no figure drift_20g0_deg: the oscillator does not run on its own once the input is cut")
    else:
        try:
            print(line("drift_20g0_deg", worst_drift(phase_drift(time, out, 3 * FIN)), source))
        except ValueError as error:
            print(f"no figure drift_20g0_deg: {error}")

    # en at the IP's pin, the trim code on the pins as it rises, and the lock after it
    try:
        start, middle, end = enable_edge(time, raw.trace("v(en)")[driven], vdd)
    except ValueError as error:
        for name in ("t_en_ns", "en_rise_ps", "trim_code", "lock_ns"):
            print(f"no figure {name}: {error}")
        return
    if cut - middle < AFTER_EN:
        raise SystemExit(f"en rose at {middle * 1e9:.3f} ns, less than {AFTER_EN * 1e9:.0f} ns before the input is cut")
    print(line("t_en_ns", middle * 1e9, source, 3))
    print(line("en_rise_ps", (end - start) * 1e12, source, 1))
    try:
        print(f"trim_code = {pin_code(raw.time, raw, start, vdd)} {source}")
    except ValueError as error:
        print(f"no figure trim_code: {error}")
    if not proof:
        print("no figure lock_ns: the oscillator does not run on its own once the input is cut")
        return
    try:
        print(line("lock_ns", (lock_time(time, out, 3 * FIN, middle) - middle) * 1e9, source, 3))
    except ValueError as error:
        print(f"no figure lock_ns: {error}")


if __name__ == "__main__":
    main()
