import math
from dataclasses import dataclass

import numpy as np

from .lock import _arrays, crossings, envelope

# input edge, window after it, and the checks on the tank in that window
FALL = 30e-12
WINDOW = (0.3e-9, 0.5e-9)
DRIVEN = 0.2e-9
SHARE = 0.5
HOLD = 0.8


@dataclass(frozen=True)
class Proof:
    free: bool
    reason: str
    driven: float
    amplitude: float
    frequency: float
    trend: float

    def __bool__(self):
        return self.free


def _pair(name, pair):
    values = sorted(float(value) for value in pair)
    if len(values) != 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} must be two finite numbers")
    return values


def runs_on_its_own(time, tank, cut, band, fall=FALL, window=WINDOW, driven=DRIVEN, share=SHARE, hold=HOLD):
    # cut is where the input starts to fall; the tank is judged over `window` after the
    # edge ends, against its mean amplitude over the `driven` span before the cut
    time, tank = _arrays(time, tank)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank))):
        raise ValueError("the time axis or the tank trace holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time axis does not rise strictly, so it is not a time axis")
    cut, fall, driven = float(cut), float(fall), float(driven)
    if not all(math.isfinite(value) for value in (cut, fall, driven)) or fall < 0 or driven <= 0:
        raise ValueError("cut, fall and driven must be finite, with fall at least 0 and driven above 0")
    low, high = _pair("band", band)
    first, last = _pair("window", window)
    if low <= 0 or first < 0 or last == first:
        raise ValueError("the band must be above 0 Hz and the window must start at or after the edge and have a width")
    if not (share > 0 and hold > 0):
        raise ValueError("share and hold must be above 0")
    start, stop = cut + fall + first, cut + fall + last
    if time[0] > cut - driven or time[-1] < stop:
        raise ValueError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {cut - driven:.4g} to {stop:.4g} s")

    # tank amplitude under drive
    centres, amplitudes = envelope(time, tank)
    before = (centres >= cut - driven) & (centres <= cut)
    if before.sum() < 2:
        raise ValueError(f"fewer than two tank cycles in the {driven:.4g} s before the cut")
    level = float(amplitudes[before].mean())

    # amplitude, its trend and the frequency after the edge
    after = (centres >= start) & (centres <= stop)
    edges = crossings(time, tank)
    edges = edges[(edges >= start) & (edges <= stop)]
    if after.sum() < 2 or len(edges) < 3:
        return Proof(False, f"the tank has fewer than three rising crossings from {first * 1e9:.2f} to {last * 1e9:.2f} ns after the "
                     "input has gone, so it rang down", level, math.nan, math.nan, math.nan)
    amplitude = float(amplitudes[after].mean())
    frequency = float((len(edges) - 1) / (edges[-1] - edges[0]))
    slope = np.polyfit(centres[after] - start, np.log(np.maximum(amplitudes[after], 1e-30)), 1)[0]
    trend = float(np.exp(slope * (stop - start)))

    span = f"from {first * 1e9:.2f} to {last * 1e9:.2f} ns after the input has gone"
    if amplitude < share * level:
        reason = f"the tank's amplitude {span} is {amplitude / level:.3g} of its driven amplitude, below {share:g}, so it rang down"
    elif trend < hold:
        reason = f"the tank's amplitude falls to {trend:.3g} of itself over the window {span}, below {hold:g}, so it is ringing down"
    elif not low <= frequency <= high:
        reason = f"the tank runs at {frequency / 1e9:.2f} GHz {span}, outside {low / 1e9:.4g} to {high / 1e9:.4g} GHz"
    else:
        reason = (f"the tank keeps {amplitude / level:.3g} of its driven amplitude {span}, trend {trend:.3g} over the window, "
                  f"at {frequency / 1e9:.2f} GHz")
        return Proof(True, reason, level, amplitude, frequency, trend)
    return Proof(False, reason, level, amplitude, frequency, trend)
