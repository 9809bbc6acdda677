import math

import numpy as np
import pytest

from tripler.model import edge_error_pct, injection_ratio, resonance, search_edges


def parallel_tank(frequency, f0=60e9, q=4.0, r=300.0):
    w0 = 2 * math.pi * f0
    capacitance = q / (w0 * r)
    inductance = 1 / (w0 * w0 * capacitance)
    w = 2 * math.pi * np.asarray(frequency)
    return 1 / (1 / r + 1j * (w * capacitance - 1 / (w * inductance)))


def test_resonance_of_a_known_tank():
    frequency = np.linspace(40e9, 80e9, 801)
    centre, q = resonance(frequency, parallel_tank(frequency, 61.3e9, 4.2))
    assert centre == pytest.approx(61.3e9, rel=1e-4)
    assert q == pytest.approx(4.2, rel=0.01)


def test_resonance_in_either_order():
    frequency = np.linspace(40e9, 80e9, 801)
    impedance = parallel_tank(frequency, 58e9, 3.0)
    assert resonance(frequency[::-1], impedance[::-1]) == pytest.approx(resonance(frequency, impedance))


def test_resonance_outside_the_sweep_fails():
    frequency = np.linspace(40e9, 55e9, 301)
    with pytest.raises(ValueError, match="end"):
        resonance(frequency, parallel_tank(frequency, 60e9))


def test_resonance_of_a_garbled_sweep_fails():
    frequency = np.linspace(40e9, 80e9, 801)
    impedance = parallel_tank(frequency)
    impedance[300] = np.nan
    with pytest.raises(ValueError, match="finite"):
        resonance(frequency, impedance)
    with pytest.raises(ValueError):
        resonance(frequency[:3], impedance[:3])


def test_injection_ratio():
    # Iosc is (2/pi) of the tail current
    assert injection_ratio(241e-6, 1149e-6) == pytest.approx(0.3295, rel=1e-3)
    with pytest.raises(ValueError):
        injection_ratio(241e-6, 0)


def test_edge_error_in_either_order():
    assert edge_error_pct((19.2e9, 20.9e9), (19.3e9, 20.9e9)) == pytest.approx(6.25)
    assert edge_error_pct((20.9e9, 19.2e9), (20.9e9, 19.3e9)) == pytest.approx(6.25)
    assert edge_error_pct((19.3e9, 21.1e9), (19.3e9, 20.9e9)) == pytest.approx(12.5)
    with pytest.raises(ValueError):
        edge_error_pct((19.2e9, 20.9e9), (20e9, 20e9))


def band(low, high):
    calls = []

    def trial(frequencies):
        calls.append(list(frequencies))
        return [low < frequency < high for frequency in frequencies]

    return trial, calls


def test_search_finds_both_edges_within_the_step():
    trial, calls = band(19.31e9, 20.87e9)
    (low, high), trials = search_edges(trial, 19.23e9, 20.93e9)
    assert low == pytest.approx(19.31e9, abs=5e6)
    assert high == pytest.approx(20.87e9, abs=5e6)
    # both ends of both brackets go first, in one step
    assert sorted(calls[0]) == sorted([19.13e9, 19.33e9, 20.83e9, 21.03e9])


def test_search_widens_a_bracket_that_does_not_split():
    trial, calls = band(18.8e9, 21.4e9)
    (low, high), _ = search_edges(trial, 19.23e9, 20.93e9)
    assert low == pytest.approx(18.8e9, abs=5e6)
    assert high == pytest.approx(21.4e9, abs=5e6)


def test_search_without_an_unlocked_trial_gives_no_edge():
    trial, _ = band(10e9, 30e9)
    with pytest.raises(ValueError, match="not bracketed"):
        search_edges(trial, 19.23e9, 20.93e9)


def test_search_refuses_a_band_that_is_not_one_piece():
    def trial(frequencies):
        return [not (19.3e9 < frequency < 19.4e9) and 19.0e9 < frequency < 20.9e9 for frequency in frequencies]

    with pytest.raises(ValueError, match="not one piece"):
        search_edges(trial, 19.23e9, 20.93e9)


def test_search_follows_a_band_shifted_past_the_model():
    # the model's band lies below the transistors' and is narrower, as at low input power
    trial, calls = band(20.57e9, 20.95e9)
    (low, high), _ = search_edges(trial, 20.19e9, 20.45e9)
    assert low == pytest.approx(20.57e9, abs=5e6)
    assert high == pytest.approx(20.95e9, abs=5e6)


def fuzzy_band(low, high, fuzzy):
    # locked inside the band, except inside the fuzzy span just below its upper edge,
    # as the transistors read where the phase slips slowly
    def trial(frequencies):
        return [low < frequency < high and not (fuzzy[0] < frequency < fuzzy[1]) for frequency in frequencies]

    return trial


def test_search_closes_an_edge_that_reads_locked_beyond_an_unlocked_trial():
    # the high side as the model bench met it at typical: 21.0314 locked, 21.0388 not,
    # 21.0462 locked and 21.0536 not
    trial = fuzzy_band(19.35e9, 21.05e9, (21.035e9, 21.042e9))
    (low, high), trials = search_edges(trial, 19.3219e9, 20.9758e9)
    assert low == pytest.approx(19.35e9, abs=5e6)
    assert 21.03e9 < high < 21.055e9
    assert not trials[min(frequency for frequency in trials if 21.035e9 < frequency < 21.042e9)]


def test_search_refuses_a_wide_zone_of_mixed_verdicts():
    # the first split of the high bracket (20.876 to 21.076 GHz) reads unlocked at 20.943
    # and locked at 21.009 GHz, 67 MHz apart
    trial = fuzzy_band(19.35e9, 21.05e9, (20.93e9, 20.96e9))
    with pytest.raises(ValueError, match="do not split once"):
        search_edges(trial, 19.3219e9, 20.9758e9, fuzz=20e6)
