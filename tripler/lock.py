import math

import numpy as np


def _arrays(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be 1-d arrays of equal length")
    if len(time) < 2:
        raise ValueError("the waveform is empty")
    return time, signal


def crossings(time, signal):
    time, signal = _arrays(time, signal)
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    before, after = signal[rising], signal[rising + 1]
    return time[rising] + (time[rising + 1] - time[rising]) * (-before / (after - before))


def phase_drift(time, signal, f_ref, window=1e-9, windows=2):
    time, signal = _arrays(time, signal)
    end = time[-1]
    start = end - windows * window
    if start < time[0]:
        raise ValueError(f"the waveform lasts {end - time[0]:.4g} s, shorter than {windows} windows")

    # unwrap by counting output cycles rather than with np.unwrap, because an output at
    # half of f_ref would otherwise step 720 degrees a cycle and look steady
    edges = crossings(time, signal)
    edges = edges[edges >= start]
    phase = 360 * (f_ref * (edges - start) - np.arange(len(edges)))

    needed = math.ceil(round(0.5 * f_ref * window, 6))
    drifts = []
    for index in range(windows):
        low = start + index * window
        inside = phase[(edges >= low) & (edges <= low + window)]
        if len(inside) < needed:
            raise ValueError(f"{len(inside)} rising crossings in the window from {low:.4g} s, fewer than {needed:.0f}")
        drifts.append(float(inside.max() - inside.min()))
    return drifts


def is_locked(drifts, limit=10.0):
    drifts = [float(drift) for drift in drifts]
    if not drifts or any(math.isnan(drift) for drift in drifts):
        raise ValueError("no drift, or a NaN drift")
    return all(drift < limit for drift in drifts)


def worst_drift(drifts):
    drifts = [float(drift) for drift in drifts]
    if not drifts or any(math.isnan(drift) for drift in drifts):
        raise ValueError("no drift, or a NaN drift")
    return max(drifts)


def envelope(time, signal):
    time, signal = _arrays(time, signal)
    edges = crossings(time, signal)
    centres, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = signal[np.searchsorted(time, first):np.searchsorted(time, last, side="right")]
        centres.append((first + last) / 2)
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def start_time(time, signal, t_enable, floor, tolerance=0.1, window=1e-9):
    time, signal = _arrays(time, signal)
    centres, amplitudes = envelope(time, signal)
    last = centres >= time[-1] - window
    if last.sum() < 2:
        raise ValueError(f"fewer than two cycles in the last {window:.4g} s, the oscillator is dead")

    steady = amplitudes[last].mean()
    if steady < floor:
        raise ValueError(f"steady amplitude {steady:.4g} is below the floor {floor:.4g}, the oscillator is dead")
    if np.any(abs(amplitudes[last] - steady) > tolerance * steady):
        raise ValueError(f"the envelope over the last {window:.4g} s is not within {tolerance:.0%} of its mean")

    after = centres >= t_enable
    centres, amplitudes = centres[after], amplitudes[after]
    if len(centres) == 0:
        raise ValueError(f"no cycle after the enable time {t_enable:.4g} s")
    inside = abs(amplitudes - steady) <= tolerance * steady
    outside = np.flatnonzero(~inside)
    if len(outside) == 0:
        return float(centres[0] - t_enable)

    # interpolate where the envelope enters the band after its last excursion
    index = outside[-1]
    if amplitudes[index] < steady:
        level = (1 - tolerance) * steady
    else:
        level = (1 + tolerance) * steady
    fraction = (level - amplitudes[index]) / (amplitudes[index + 1] - amplitudes[index])
    return float(centres[index] + fraction * (centres[index + 1] - centres[index]) - t_enable)


def lock_time(time, signal, f_ref, t_from, limit=10.0, hold=1e-9):
    # earliest rising crossing after which the phase stays inside a band of `limit` degrees,
    # which must then hold for at least `hold` to the end of the record
    time, signal = _arrays(time, signal)
    edges = crossings(time, signal)
    edges = edges[edges >= t_from]
    if len(edges) < 2:
        raise ValueError("fewer than two rising crossings after the start")
    phase = 360 * (f_ref * (edges - edges[0]) - np.arange(len(edges)))
    high = np.maximum.accumulate(phase[::-1])[::-1]
    low = np.minimum.accumulate(phase[::-1])[::-1]
    settled = np.flatnonzero(high - low >= limit)
    found = float(edges[settled[-1] + 1] if len(settled) else edges[0])
    if edges[-1] - found < hold:
        raise ValueError("the phase is still moving near the end of the record")
    return found
