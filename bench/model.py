#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lock  # noqa: E402
from tripler.figures import holds_lock, line  # noqa: E402
from tripler.lock import phase_drift, worst_drift  # noqa: E402
from tripler.model import edge_error_pct, injection_ratio, resonance, search_edges  # noqa: E402
from tripler.ngspice import run_deck, whole_ip  # noqa: E402

AIN = 0.316
BACKOFF_DB = 3
# trials of one search step run side by side, one thread each
JOBS = int(os.environ.get("TRIPLER_JOBS", "4"))
# the bench's enable pulse starts low; reset restores it, so each analysis sets it again
EN_HIGH = "alter @ven[pulse] = [ 0 0 0 20p 20p 1 2 ]"


def block_deck():
    # the whole IP with three of its nodes reached from outside: the tank held at vdd
    # through probes, the oscillator's tail gate, and the generator's gate bias
    lines = [
        ".param hold=1e12 tailoff=1e12 force=1e12 vg=0.4",
        "vholdp vdd holdp 0",
        "vholdn vdd holdn 0",
        "rholdp holdp xdut.tp {hold}",
        "rholdn holdn xdut.tn {hold}",
        "rtailoff xdut.xcore.vb_osc 0 {tailoff}",
        "vforce forced 0 {vg}",
        "rforce forced xdut.xcore.vb_hg {force}",
        "itestp 0 xdut.tp dc 0 ac 1",
        "itestn 0 xdut.tn dc 0 ac 1 180",
        ".control",

        # tail current: the held tank's dc current with the tail on and off, input off
        "alterparam ain=0",
        "alterparam hold=1e-3",
        "reset",
        EN_HIGH,
        "op",
        "let with_tail = i(vholdp)+i(vholdn)",
        "alterparam tailoff=1e-3",
        "reset",
        EN_HIGH,
        "op",
        "let itail_ua = 1e6*(op1.with_tail-i(vholdp)-i(vholdn))",
        "echo \"block itail_ua = $&itail_ua\"",
    ]

    # under drive, tail off: the generator's dc current and the injected 60 GHz current,
    # at the rated input and 3 dB below it
    for tag, amplitude in (("rated", AIN), ("backoff", AIN * 10 ** (-BACKOFF_DB / 20))):
        lines += [
            f"alterparam ain={amplitude}",
            "reset",
            EN_HIGH,
            "tran 0.2p 3n 2n 0.25p",
            "meas tran hold_p avg i(vholdp) from=2n to=3n",
            "meas tran hold_n avg i(vholdn) from=2n to=3n",
            f"let idrive_{tag}_ua = 1e6*(hold_p+hold_n)",
            "linearize i(vholdp) i(vholdn)",
            "let phase = 2*pi*60e9*time",
            "let idiff = (i(vholdp)-i(vholdn))/2",
            "let ire = 2*mean(idiff*cos(phase))",
            "let iim = 2*mean(idiff*sin(phase))",
            f"let iinj_{tag}_ua = 1e6*sqrt(ire*ire+iim*iim)",
            f"echo \"block iinj_{tag}_ua = $&iinj_{tag}_ua\"",
            "setplot previous",
            f"echo \"block idrive_{tag}_ua = $&idrive_{tag}_ua\"",
            f"set idrive_{tag} = \"$&idrive_{tag}_ua\"",
        ]

    # gate bias that draws the rated drive's dc current with the input off
    lines += [
        "alterparam ain=0",
        "alterparam force=1e-3",
        "reset",
        EN_HIGH,
        "dc vforce 0.2 0.8 0.002",
        "let igen_ua = 1e6*(i(vholdp)+i(vholdn))",
        "meas dc vg_rated when igen_ua=$idrive_rated",
        "meas dc vg_backoff when igen_ua=$idrive_backoff",
        "echo \"block vg_rated = $&vg_rated\"",
        "set gate_rated = \"$&vg_rated\"",
        "set gate_backoff = \"$&vg_backoff\"",
        "alterparam hold=1e12",
    ]

    # tank impedance of each code with the tail off, quiescent and at each drive's gate bias
    for code in range(4):
        for state, force, gate in (("quiet", "1e12", "$gate_rated"), ("rated", "1e-3", "$gate_rated"),
                                   ("backoff", "1e-3", "$gate_backoff")):
            lines += [
                f"alterparam code1={code >> 1}",
                f"alterparam code0={code & 1}",
                f"alterparam force={force}",
                f"alterparam vg={gate}",
                "reset",
                EN_HIGH,
                "ac lin 801 40g 80g",
                f"wrdata tank_{state}_code{code}.txt v(xdut.tp)-v(xdut.tn)",
            ]
    return lines + [".endc"]


def simulate(name, lines):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, whole_ip(f"tripler model {name}", "tb_pins.spice") + lines)
    return folder


def block_figures(folder):
    log = (folder / "run.log").read_text()
    values = dict(re.findall(r"(?m)^block (\w+) = (\S+)$", log))
    names = ["itail_ua", "iinj_rated_ua", "iinj_backoff_ua", "idrive_rated_ua", "idrive_backoff_ua", "vg_rated"]
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"block run: no {', '.join(missing)} in {folder / 'run.log'}")
    figures = {name: float(values[name]) for name in names}
    for code in range(4):
        for state in ("quiet", "rated", "backoff"):
            data = np.loadtxt(folder / f"tank_{state}_code{code}.txt", ndmin=2)
            if data.shape[1] < 3:
                raise SystemExit(f"block run: tank_{state}_code{code}.txt has {data.shape[1]} columns")
            figures[f"{state}_code{code}"] = resonance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return figures


def model_edges(parameters, code, power, folder):
    # the model in Icarus, with the fitted parameters; its own bench finds the edges
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "edges.vvp"
    overrides = [f"-Ptb_model_edges.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Ptb_model_edges.CODE={code}",
                    f"-Ptb_model_edges.POWER_DBM={power}", *overrides,
                    str(ROOT / "model/tripler_model.sv"), str(ROOT / "bench/tb_model_edges.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "edges.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^(edge_low_ghz|edge_high_ghz) = (\S+)$", done.stdout))
    if done.returncode or len(found) != 2:
        print(f"the model gave no edges: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
        return None
    return float(found["edge_low_ghz"]) * 1e9, float(found["edge_high_ghz"]) * 1e9


def lock_trials(code, power, frequencies):
    def one(frequency):
        name = f"edge{frequency / 1e9:.4f}_code{code}_{power:+g}dbm"
        params = {"fin": frequency, "code1": code >> 1, "code0": code & 1, "ain": AIN * 10 ** (power / 20)}
        raw = lock.simulate(name, params, lock.LOCK_STOP, ["v(outp)", "v(outn)"])
        try:
            drift = worst_drift(phase_drift(raw.time, raw.trace("v(outp)") - raw.trace("v(outn)"), 3 * frequency))
        except ValueError as error:
            print(f"trial at {frequency / 1e9:.4f} GHz: {error}")
            drift = math.nan
        print(f"trial at {frequency / 1e9:.4f} GHz, {power:+g} dBm: drift {drift:.2f} deg")
        return holds_lock(drift)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, frequencies))


def emit(name, value, source, digits=3):
    print(line(name, value, source, digits))


def main(search, powers):
    # free-running frequency and start of each code, as the lock bench runs them
    codes = range(4)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        raws = list(pool.map(lambda code: lock.simulate(*lock.free_deck(code)), codes))
    free = {code: lock.free_figures(code, raw) for code, raw in zip(codes, raws)}
    source = lock.SOURCE

    # injection, tail and tank from the block runs
    blocks = block_figures(simulate("blocks", block_deck()))
    k = injection_ratio(blocks["iinj_rated_ua"] * 1e-6, blocks["itail_ua"] * 1e-6)
    slope = 20 * math.log10(blocks["iinj_rated_ua"] / blocks["iinj_backoff_ua"]) / BACKOFF_DB
    emit("k_ratio", k, source)
    emit("k_slope_db_per_db", slope, source)
    emit("gate_drive_v", blocks["vg_rated"], source)

    # free-running frequency under drive: the input-off oscillation moved by the generator's
    # dc current, taken as the shift of the tank's peak between quiescent and driven gate bias,
    # and its pull with input power from the shifts at the rated input and 3 dB below it
    pulls = [(blocks[f"rated_code{each}"][0] - blocks[f"backoff_code{each}"][0]) / BACKOFF_DB for each in codes]
    parameters = {"K_RATED": k, "K_SLOPE": slope, "F0_PULL": float(np.mean(pulls))}
    emit("f0_pull_mhz_per_db", parameters["F0_PULL"] / 1e6, source, 1)
    for each in codes:
        quiet, _ = blocks[f"quiet_code{each}"]
        drive, q = blocks[f"rated_code{each}"]
        parameters[f"Q_CODE{each}"] = q
        emit(f"q_code{each}", q, source)
        if not np.isfinite(free[each][0]):
            print(f"code {each} does not start, and the model keeps it silent")
            parameters[f"F0_CODE{each}"] = 0.0
            continue
        parameters[f"F0_CODE{each}"] = free[each][0] + drive - quiet
        emit(f"free_code{each}_ghz", free[each][0] / 1e9, source)
        emit(f"f0_code{each}_ghz", parameters[f"F0_CODE{each}"] / 1e9, source)

    # the lock bench's code: the nearest to its target, or the next one once if the band fails there;
    # here the model, not a lock run, tells whether the band holds
    folder = Path(os.environ["SIGNOFF_DIR"])
    ranked = lock.ranked_codes(free)
    for code in ranked[:2]:
        parameters["T_START"] = free[code][1]
        rated = model_edges(parameters, code, 0, folder / f"model_code{code}")
        if rated and rated[0] < min(lock.INPUTS.values()) and rated[1] > max(lock.INPUTS.values()):
            break
    print(f"trim_code = {code} {source}")

    for power in powers:
        suffix = "" if power == 0 else f"_{'m' if power < 0 else 'p'}{abs(power):g}dbm"
        edges = rated if power == 0 else model_edges(parameters, code, power, folder / f"model_code{code}{suffix}")
        if edges is None:
            continue
        emit(f"edge_low{suffix}_ghz", edges[0] / 1e9, "model", 4)
        emit(f"edge_high{suffix}_ghz", edges[1] / 1e9, "model", 4)
        if not search:
            continue

        # transistor edges, bracketed about the model's
        try:
            found, trials = search_edges(lambda frequencies: lock_trials(code, power, frequencies), *edges)
        except ValueError as error:
            print(f"no transistor edges at {power:+g} dBm: {error}")
            continue
        emit(f"transistor_low{suffix}_ghz", found[0] / 1e9, source, 4)
        emit(f"transistor_high{suffix}_ghz", found[1] / 1e9, source, 4)
        print(f"edge search at {power:+g} dBm: {len(trials)} transistor runs")
        emit(f"edge_error{suffix}_pct", edge_error_pct(edges, found), "model", 2)


if __name__ == "__main__":
    arguments = argparse.ArgumentParser()
    arguments.add_argument("--fit-only", action="store_true", help="no transistor edge search")
    arguments.add_argument("--powers", default="0", help="input powers in dBm, comma-separated")
    options = arguments.parse_args()
    main(not options.fit_only, [float(power) for power in options.powers.split(",")])
