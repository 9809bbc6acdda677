import math
import re

SOURCES = ("model", "schematic", "extracted")

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def _check(name, value, source):
    if source not in SOURCES:
        raise ValueError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    if not _NAME.fullmatch(name):
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not a figure")
    return value


def line(name, value, source, digits=2):
    value = _check(name, value, source)
    return f"{name} = {value:.{digits}f} {source}"


def parse(text):
    fields = text.split()
    if len(fields) != 4 or fields[1] != "=":
        raise ValueError(f"not a figure line: {text!r}")
    name, _, value, source = fields
    return name, _check(name, value, source), source


def lowest_swing(swings):
    swings = [float(swing) for swing in swings]
    if not swings or any(math.isnan(swing) for swing in swings):
        raise ValueError("no swing, or a NaN swing")
    return min(swings)


LOCK_LIMIT = 10.0


def holds_lock(drift, limit=LOCK_LIMIT):
    drift = float(drift)
    return math.isfinite(drift) and drift < limit


def _drift_words(drift):
    drift = float(drift)
    return f"drift {drift:.2f} deg" if math.isfinite(drift) else "no drift measured"


def spur_figures(drift, hrr1, hrr2, run="the run"):
    # an unlocked output is not at three times the input, so its ratios mean nothing
    if not holds_lock(drift):
        reason = f"{run} is not locked ({_drift_words(drift)})"
        return {}, {"hrr1_db": reason, "hrr2_db": reason}
    figures, withheld = {}, {}
    for name, value in (("hrr1_db", hrr1), ("hrr2_db", hrr2)):
        if math.isfinite(float(value)):
            figures[name] = float(value)
        else:
            withheld[name] = f"no ratio was measured in {run}"
    return figures, withheld


def band_figures(runs, start_ns, code, centre="20g0"):
    # runs: tag -> drift (deg), lock_ns (after enable), swing_mv, hrr1 and hrr2 (dB);
    # start_ns is NaN when the free-running run at this code did not start
    figures, withheld = {}, {}
    started = math.isfinite(float(start_ns))
    locked = {tag: holds_lock(run["drift"]) for tag, run in runs.items()}
    unlocked = [tag for tag in runs if not locked[tag]]

    # drift and lock time need an oscillator of its own, not the injected harmonic alone
    dead = f"the free-running run at code {code} did not start, so the output is the injected harmonic alone"
    for tag, run in runs.items():
        name = f"drift_{tag}_deg"
        if not started:
            withheld[name] = f"{dead} ({_drift_words(run['drift'])})"
        elif math.isfinite(float(run["drift"])):
            figures[name] = float(run["drift"])
        else:
            withheld[name] = f"no drift was measured in the {tag} run at code {code}"
    if not started:
        withheld["drift_band_deg"] = dead
        withheld["t_lock_ns"] = dead
    else:
        missing = [tag for tag, run in runs.items() if not math.isfinite(float(run["drift"]))]
        if missing:
            withheld["drift_band_deg"] = f"no drift was measured in the {', '.join(missing)} run at code {code}"
        else:
            figures["drift_band_deg"] = max(float(run["drift"]) for run in runs.values())
        times = [float(start_ns)] + [float(run["lock_ns"]) for run in runs.values()]
        if unlocked:
            withheld["t_lock_ns"] = f"the {', '.join(unlocked)} run at code {code} is not locked"
        elif not all(math.isfinite(value) for value in times):
            withheld["t_lock_ns"] = f"no lock time was measured at code {code}"
        else:
            figures["t_lock_ns"] = max(times)

    # spurs and swing only from locked runs
    hrr, reasons = spur_figures(runs[centre]["drift"], runs[centre]["hrr1"], runs[centre]["hrr2"],
                                f"the {centre} run at code {code}")
    figures.update(hrr)
    withheld.update(reasons)
    for tag, run in runs.items():
        name = f"vout_{tag}_mv"
        if locked[tag]:
            figures[name] = float(run["swing_mv"])
        else:
            withheld[name] = f"the {tag} run at code {code} is not locked ({_drift_words(run['drift'])})"
    if unlocked:
        withheld["vout_ppd_mv"] = f"the {', '.join(unlocked)} run at code {code} is not locked"
    else:
        figures["vout_ppd_mv"] = lowest_swing(run["swing_mv"] for run in runs.values())
    return figures, withheld
