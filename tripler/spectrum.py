import math

import numpy as np


def harmonics(time, signal, f_in, periods=40, orders=(1, 2, 3), points=256):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be 1-d arrays of equal length")
    if f_in <= 0 or periods < 1 or points < 2 * max(orders) + 1:
        raise ValueError("f_in, periods or points out of range")
    if len(time) < 2:
        raise ValueError("the waveform is empty")

    # last whole input periods on a uniform grid, end point excluded
    record = periods / f_in
    start = time[-1] - record
    if start < time[0]:
        raise ValueError(f"the waveform lasts {time[-1] - time[0]:.4g} s, shorter than {periods} input periods")
    count = periods * points
    grid = start + np.arange(count) * (record / count)
    samples = np.interp(grid, time, signal)
    samples -= samples.mean()

    # coherent dft at each harmonic of f_in
    levels = {}
    for order in orders:
        phasor = np.exp(-2j * np.pi * order * f_in * (grid - start))
        levels[order] = 2 * abs(np.dot(samples, phasor)) / count
    return levels


def hrr(levels, order, carrier=3):
    if not levels[order] > 0 or not levels[carrier] > 0:
        raise ValueError(f"harmonic {order} or {carrier} is zero, no ratio")
    return 20 * math.log10(levels[carrier] / levels[order])


def worse_leg(hrr_p, hrr_n):
    if math.isnan(hrr_p) or math.isnan(hrr_n):
        raise ValueError("an HRR is NaN")
    return min(hrr_p, hrr_n)
