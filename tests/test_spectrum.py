import math

import numpy as np
import pytest
from synthetic import ngspice_steps

from tripler.spectrum import harmonics, hrr

F_IN = 20e9


def tones(time, amplitudes, offset=0.6):
    phases = {1: 0.3, 2: -1.1, 3: 2.0}
    wave = np.full_like(time, offset)
    for order, amplitude in amplitudes.items():
        wave += amplitude * np.cos(2 * np.pi * order * F_IN * time + phases[order])
    return wave


def test_levels_and_ratios():
    time = ngspice_steps(3e-9, seed=1)
    amplitudes = {1: 0.02, 2: 0.007, 3: 0.3}
    levels = harmonics(time, tones(time, amplitudes), F_IN)
    for order, amplitude in amplitudes.items():
        assert levels[order] == pytest.approx(amplitude, rel=0.01)
    assert hrr(levels, 1) == pytest.approx(20 * math.log10(0.3 / 0.02), abs=0.1)
    assert hrr(levels, 2) == pytest.approx(20 * math.log10(0.3 / 0.007), abs=0.1)


def test_swapped_tones_swap_ratios():
    time = ngspice_steps(3e-9, seed=2)
    plain = harmonics(time, tones(time, {1: 0.02, 2: 0.007, 3: 0.3}), F_IN)
    swapped = harmonics(time, tones(time, {1: 0.007, 2: 0.02, 3: 0.3}), F_IN)
    assert hrr(swapped, 1) == pytest.approx(hrr(plain, 2), abs=0.1)
    assert hrr(swapped, 2) == pytest.approx(hrr(plain, 1), abs=0.1)
    assert abs(hrr(swapped, 1) - hrr(plain, 1)) > 5


def test_only_the_last_40_periods_count():
    time = ngspice_steps(3e-9, seed=3)
    wave = tones(time, {1: 0.02, 3: 0.3})
    wave[time < 0.98e-9] += 0.5 * np.sin(2 * np.pi * F_IN * time[time < 0.98e-9])
    levels = harmonics(time, wave, F_IN)
    assert levels[1] == pytest.approx(0.02, rel=0.01)


def test_short_record_raises():
    time = ngspice_steps(1.9e-9, seed=4)
    with pytest.raises(ValueError):
        harmonics(time, tones(time, {3: 0.3}), F_IN)
    with pytest.raises(ValueError):
        harmonics([], [], F_IN)


def test_zero_harmonic_has_no_ratio():
    with pytest.raises(ValueError):
        hrr({1: 0.0, 3: 0.3}, 1)

