import numpy as np

from .lock import _arrays, envelope


def period_means(time, trace, period, points=16):
    # mean over each whole period, so that a node's own ripple is not taken for a drift
    time, trace = _arrays(time, trace)
    if not period > 0:
        raise ValueError("the period must be above zero")
    grid = np.arange(time[0], time[-1], period / points)
    count = len(grid) // points
    if count < 2:
        raise ValueError(f"the trace lasts {time[-1] - time[0]:.4g} s, under two periods of {period:.4g} s")
    values = np.interp(grid[:count * points], time, trace).reshape(count, points).mean(axis=1)
    return grid[points - 1::points][:count], values


def _slope(ends, means, window):
    last = ends >= ends[-1] - window
    if last.sum() < 3:
        raise ValueError(f"fewer than three periods in the last {window:.4g} s")
    return float(np.polyfit(ends[last], means[last], 1)[0])


def end_rate(time, trace, period, window=1e-9):
    # slope of the period means over the last window, in the trace's unit per second
    return _slope(*period_means(time, trace, period), window)


def settle_time(time, trace, t_from, period, share=0.02, rate_share=2e6, window=1e-9):
    # time after t_from at which the node enters a band of share about its final value for good;
    # the final value must itself have settled, moving under rate_share of itself a second
    ends, means = period_means(time, trace, period)
    final = means[ends >= ends[-1] - window].mean()
    rate = _slope(ends, means, window)
    if abs(rate) > rate_share * abs(final):
        raise ValueError(f"not settled at the end of the run: it still moves {rate * 1e-9:.4g} a ns "
                         f"({100 * abs(rate) / abs(final) * 1e-9:.3g}% of its final value)")
    outside = np.flatnonzero(np.abs(means - final) > share * abs(final))
    return float(max(ends[outside[-1]] - t_from, 0.0)) if len(outside) else 0.0


def envelope_change(time, signal, window=1e-9):
    # change of the mean cycle amplitude from the second-last window to the last, a fraction of the last
    time, signal = _arrays(time, signal)
    centres, amplitudes = envelope(time, signal)
    end = time[-1]
    last = amplitudes[centres >= end - window]
    before = amplitudes[(centres >= end - 2 * window) & (centres < end - window)]
    if len(last) < 2 or len(before) < 2:
        raise ValueError(f"fewer than two cycles in one of the last two {window:.4g} s windows")
    return float((last.mean() - before.mean()) / last.mean())
