import math

import numpy as np


def resonance(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 5:
        raise ValueError("frequency and impedance must be 1-d arrays of equal length, five points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the impedance sweep holds values that are not finite")
    order = np.argsort(frequency)
    frequency, impedance = frequency[order], impedance[order]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep repeats a frequency")

    magnitude = abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(frequency) - 1):
        raise ValueError(f"the impedance peaks at the sweep's end ({frequency[peak]:.4g} Hz)")

    # parabola through the three points about the peak
    low, mid, high = magnitude[peak - 1:peak + 2]
    offset = 0.5 * (low - high) / (low - 2 * mid + high)
    spacing = frequency[peak + 1] - frequency[peak]
    centre = frequency[peak] + offset * spacing

    # loaded Q from the phase slope, because the cascode and the buffer add a second hump above the peak
    phase = np.unwrap(np.angle(impedance))
    slope = np.interp(centre, frequency, np.gradient(phase, frequency))
    return centre, -centre * slope / 2


def injection_ratio(injected, tail):
    injected, tail = float(injected), float(tail)
    if not (injected > 0 and tail > 0):
        raise ValueError(f"injected current {injected:.4g} A and tail current {tail:.4g} A must be positive")
    return injected / (2 / math.pi * tail)


def edge_error_pct(model, transistor):
    model_low, model_high = sorted(float(edge) for edge in model)
    low, high = sorted(float(edge) for edge in transistor)
    if not high > low:
        raise ValueError("the transistor lock range has no width")
    return 100 * max(abs(model_low - low), abs(model_high - high)) / (high - low)


def _brackets(trials):
    # the band's outermost locked trials, each with the nearest unlocked trial beyond it
    locked = sorted(frequency for frequency, verdict in trials.items() if verdict)
    if not locked:
        return {}
    holes = [frequency for frequency, verdict in trials.items() if not verdict and locked[0] < frequency < locked[-1]]
    if holes:
        raise ValueError(f"{holes[0]:.6g} Hz is unlocked between locked trials, the band is not one piece")
    below = [frequency for frequency, verdict in trials.items() if not verdict and frequency < locked[0]]
    above = [frequency for frequency, verdict in trials.items() if not verdict and frequency > locked[-1]]
    brackets = {}
    if below:
        brackets["low"] = (locked[0], max(below))
    if above:
        brackets["high"] = (locked[-1], min(above))
    return brackets


def search_edges(trial, model_low, model_high, start=100e6, step=10e6, widenings=4, jobs=4, fuzz=20e6):
    """Lock-range edges of `trial`, bracketed about the model's edges.

    trial takes a list of input frequencies and returns one lock verdict for each.
    Both ends of each bracket are simulated first. While an edge has no locked trial
    with an unlocked one beyond it, its bracket about the model's edge is widened,
    the span doubling at most `widenings` times, and an edge still open then raises.
    Trials that read locked beyond an unlocked one close the bracket about that
    zone when it spans at most `fuzz`, and raise otherwise.
    """
    trials = {}

    def run(frequencies):
        frequencies = [f for f in dict.fromkeys(frequencies) if f not in trials]
        if frequencies:
            verdicts = list(trial(frequencies))
            if len(verdicts) != len(frequencies):
                raise ValueError(f"{len(verdicts)} verdicts for {len(frequencies)} trials")
            trials.update(zip(frequencies, map(bool, verdicts)))

    edges = {"low": float(model_low), "high": float(model_high)}
    if not edges["high"] > edges["low"]:
        raise ValueError("the model's edges enclose no band")
    span = start
    for attempt in range(widenings + 1):
        brackets = _brackets(trials)
        run([edge + sign * span for name, edge in edges.items() if name not in brackets for sign in (-1, 1)])
        brackets = _brackets(trials)
        if len(brackets) == len(edges):
            break
        span *= 2
    missing = [name for name in edges if name not in brackets]
    if missing:
        raise ValueError(f"{' and '.join(missing)} edge not bracketed within {span / 2:.4g} Hz of the model's edge")

    # split the open brackets together, with as many trials as the run's threads
    closed = set()
    while True:
        open_edges = [name for name, (near, far) in brackets.items() if abs(far - near) > step and name not in closed]
        if not open_edges:
            break
        points = max(1, jobs // len(open_edges))
        plan = {}
        for name in open_edges:
            near, far = brackets[name]
            plan[name] = [near + (far - near) * index / (points + 1) for index in range(1, points + 1)]
        run([frequency for frequencies in plan.values() for frequency in frequencies])
        for name, frequencies in plan.items():
            near, far = brackets[name]
            ladder = [near, *frequencies, far]
            verdicts = [True, *(trials[frequency] for frequency in frequencies), False]
            first_unlocked = verdicts.index(False)
            last_locked = len(verdicts) - 1 - verdicts[::-1].index(True)
            if last_locked > first_unlocked:
                # near the edge the phase slips so slowly that a trial can read locked just
                # beyond one that does not; such a zone narrower than `fuzz` closes the bracket
                zone = abs(ladder[last_locked] - ladder[first_unlocked])
                if zone > fuzz:
                    raise ValueError(f"{name} edge: the trials between {near:.6g} and {far:.6g} Hz do not split once, "
                                     f"over {zone / 1e6:.3g} MHz")
                brackets[name] = (ladder[first_unlocked - 1], ladder[last_locked + 1])
                closed.add(name)
            else:
                brackets[name] = (ladder[first_unlocked - 1], ladder[first_unlocked])

    return (sum(brackets["low"]) / 2, sum(brackets["high"]) / 2), trials
