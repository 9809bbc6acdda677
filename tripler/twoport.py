import numpy as np


def _arrays(frequency, *parameters):
    frequency = np.asarray(frequency, dtype=float)
    parameters = [np.asarray(parameter, dtype=complex) for parameter in parameters]
    if frequency.ndim != 1 or len(frequency) < 2:
        raise ValueError("need at least two frequency points")
    if any(parameter.shape != frequency.shape for parameter in parameters):
        raise ValueError("each parameter must have one value per frequency point")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(parameter)) for parameter in parameters)):
        raise ValueError("frequency or a parameter is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    return frequency, parameters


def current_gain(y11, y21):
    return np.asarray(y21) / np.asarray(y11)


def unilateral_gain(y11, y12, y21, y22):
    # mason's gain, which turns negative where the input or output conductance does
    y11, y12, y21, y22 = (np.asarray(y, dtype=complex) for y in (y11, y12, y21, y22))
    return abs(y21 - y12) ** 2 / (4 * (y11.real * y22.real - y12.real * y21.real))


def unity_crossing(frequency, gain):
    frequency, _ = _arrays(frequency)
    gain = np.asarray(gain, dtype=float)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise ValueError("gain must be finite, with one value per frequency point")
    if gain[0] <= 1:
        raise ValueError(f"gain is {gain[0]:.4g} at the lowest frequency, {frequency[0]:.4g} Hz, not above 1")
    falls = np.flatnonzero((gain[:-1] > 1) & (gain[1:] <= 1) & (gain[1:] > 0))
    if len(falls) == 0:
        raise ValueError(f"gain does not fall through 1 below {frequency[-1]:.4g} Hz")
    index = falls[0]
    if np.any(gain[index + 1:] > 1):
        raise ValueError(f"gain rises above 1 again past {frequency[index + 1]:.4g} Hz, so the crossing is ambiguous")

    # log-log interpolation, where a gain near its unity point falls along a straight line
    low, high = np.log(frequency[index:index + 2]), np.log(gain[index:index + 2])
    return float(np.exp(low[0] + (low[1] - low[0]) * (0 - high[0]) / (high[1] - high[0])))


def transit_frequency(frequency, y11, y21):
    frequency, (y11, y21) = _arrays(frequency, y11, y21)
    return unity_crossing(frequency, abs(current_gain(y11, y21)))


def max_oscillation_frequency(frequency, y11, y12, y21, y22):
    frequency, (y11, y12, y21, y22) = _arrays(frequency, y11, y12, y21, y22)
    return unity_crossing(frequency, unilateral_gain(y11, y12, y21, y22))


def extrapolated_transit_frequency(frequency, y11, y21, at):
    # f times |h21| at one frequency on the -20 dB/decade slope. The kit's devices feed through
    # their base-collector or gate-drain capacitance, which lifts |h21| above that slope near 1.
    frequency, (y11, y21) = _arrays(frequency, y11, y21)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.4g} Hz is outside the sweep")
    product = frequency * abs(current_gain(y11, y21))
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(product))))
