import math
from dataclasses import dataclass

import numpy as np

from .figures import line
from .lock import _arrays, crossings, envelope

# input edge, window after it, and the checks on the tank in that window
FALL = 30e-12
WINDOW = (0.3e-9, 0.5e-9)
DRIVEN = 0.2e-9
SHARE = 0.5
# the lock bench ranks its codes against 62.5 GHz, and one trim step (about 2.9 GHz) either
# side of that holds the free-running frequency of every code it takes
BAND = (59.5e9, 65.5e9)
# a tank that does not start on its own can still decay slowly once the input has gone
# (0.6 ns time constant at slow, code 1), so a fall of more than 5% across the window fails
HOLD = 0.95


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


def runs_on_its_own(time, tank, cut, band=BAND, fall=FALL, window=WINDOW, driven=DRIVEN, share=SHARE, hold=HOLD):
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
                     "input has gone", level, math.nan, math.nan, math.nan)
    amplitude = float(amplitudes[after].mean())
    frequency = float((len(edges) - 1) / (edges[-1] - edges[0]))
    slope = np.polyfit(centres[after] - start, np.log(np.maximum(amplitudes[after], 1e-30)), 1)[0]
    trend = float(np.exp(slope * (stop - start)))

    span = f"from {first * 1e9:.2f} to {last * 1e9:.2f} ns after the input has gone"
    faults = []
    if amplitude < share * level:
        faults.append(f"keeps {amplitude / level:.3g} of its driven amplitude (at least {share:g} needed)")
    if trend < hold:
        faults.append(f"falls to {trend:.3g} of its amplitude across the window (at least {hold:g} needed)")
    if not low <= frequency <= high:
        faults.append(f"runs at {frequency / 1e9:.2f} GHz (outside {low / 1e9:.4g} to {high / 1e9:.4g} GHz)")
    if faults:
        listed = faults[0] if len(faults) == 1 else ", ".join(faults[:-1]) + " and " + faults[-1]
        return Proof(False, f"{span}, the tank {listed}", level, amplitude, frequency, trend)
    reason = (f"{span}, the tank keeps {amplitude / level:.3g} of its driven amplitude, changes by a factor {trend:.3g} "
              f"across the window and runs at {frequency / 1e9:.2f} GHz")
    return Proof(True, reason, level, amplitude, frequency, trend)


def figure_lines(proof, source):
    values = (("free_share", proof.amplitude / proof.driven, 3), ("free_trend", proof.trend, 3), ("free_f_ghz", proof.frequency / 1e9, 2))
    return [line(name, value, source, digits) for name, value, digits in values if math.isfinite(value)]
