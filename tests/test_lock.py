import numpy as np
import pytest
from synthetic import ngspice_steps

from tripler.lock import crossings, is_locked, phase_drift, start_time, lock_time

F_REF = 60e9


def output(time, frequency, offset=0.0, amplitude=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * time + offset)


def test_crossings_of_a_sine():
    time = ngspice_steps(1e-9, seed=1)
    edges = crossings(time, output(time, F_REF, offset=-0.5))
    expected = (np.arange(61) + 0.5 / (2 * np.pi)) / F_REF
    expected = expected[expected < time[-1]]
    assert len(edges) == len(expected)
    assert np.max(abs(edges - expected)) < 0.05e-12


def test_locked_with_offset():
    time = ngspice_steps(4e-9, seed=2)
    drifts = phase_drift(time, output(time, F_REF, offset=np.radians(37)), F_REF)
    assert len(drifts) == 2
    assert max(drifts) < 1.0
    assert is_locked(drifts)


@pytest.mark.parametrize("beat", [1e9, 0.25e9, -1e9])
def test_beats_are_unlocked(beat):
    time = ngspice_steps(4e-9, seed=3)
    drifts = phase_drift(time, output(time, F_REF + beat), F_REF)
    for drift in drifts:
        assert drift == pytest.approx(360 * abs(beat) * 1e-9 * F_REF / (F_REF + beat), rel=0.05)
    assert not is_locked(drifts)


@pytest.mark.parametrize("divisor", [2, 1.5])
def test_sub_multiple_is_unlocked(divisor):
    time = ngspice_steps(4e-9, seed=10)
    assert not is_locked(phase_drift(time, output(time, F_REF / divisor, offset=np.pi), F_REF))


def test_slow_beat_is_locked():
    time = ngspice_steps(4e-9, seed=4)
    drifts = phase_drift(time, output(time, F_REF + 10e6), F_REF)
    assert max(drifts) == pytest.approx(3.6, rel=0.05)
    assert is_locked(drifts)


def test_wander_counts_maximum_minus_minimum():
    time = ngspice_steps(4e-9, seed=5)
    wander = np.radians(20) * np.sin(2 * np.pi * 1e9 * time)
    drifts = phase_drift(time, output(time, F_REF, offset=wander), F_REF)
    for drift in drifts:
        assert drift == pytest.approx(40, rel=0.05)
    assert not is_locked(drifts)


def test_no_figure_without_crossings():
    time = ngspice_steps(4e-9, seed=6)
    with pytest.raises(ValueError):
        phase_drift([], [], F_REF)
    with pytest.raises(ValueError):
        phase_drift(time[time < 1.5e-9], output(time[time < 1.5e-9], F_REF), F_REF)
    with pytest.raises(ValueError):
        phase_drift(time, output(time, F_REF / 3), F_REF)
    dying = output(time, F_REF) * (time < 3.2e-9)
    with pytest.raises(ValueError):
        phase_drift(time, dying, F_REF)
    with pytest.raises(ValueError):
        is_locked([])


def growing(time, middle, amplitude=0.3, rate=0.2e-9):
    return output(time, F_REF, amplitude=amplitude / (1 + np.exp(-(time - middle) / rate)))


def test_start_time_of_a_growing_sine():
    time = ngspice_steps(8e-9, seed=7)
    start = start_time(time, growing(time, 2.5e-9), t_enable=1e-9, floor=0.05)
    assert start == pytest.approx(2.5e-9 + 0.2e-9 * np.log(9) - 1e-9, abs=0.05e-9)


def test_start_time_of_a_dead_oscillator_raises():
    time = ngspice_steps(8e-9, seed=8)
    with pytest.raises(ValueError, match="dead"):
        start_time(time, growing(time, 2.5e-9, amplitude=1e-6), t_enable=1e-9, floor=0.05)
    with pytest.raises(ValueError, match="dead"):
        start_time(time, np.zeros_like(time), t_enable=1e-9, floor=0.05)


def test_start_time_still_growing_raises():
    time = ngspice_steps(8e-9, seed=9)
    with pytest.raises(ValueError, match="not within"):
        start_time(time, growing(time, 7.6e-9), t_enable=1e-9, floor=0.05)


def test_lock_time_finds_the_end_of_a_phase_step():
    f_ref = 60e9
    time = np.arange(0, 6e-9, 0.2e-12)
    step = 2.5e-9
    phase = np.where(time < step, 2 * np.pi * 2e9 * time, 2 * np.pi * 2e9 * step)
    signal = np.sin(2 * np.pi * f_ref * time + phase)
    found = lock_time(time, signal, f_ref, 0.0)
    assert abs(found - step) < 2 / f_ref


def test_lock_time_raises_on_a_beat_to_the_end():
    f_ref = 60e9
    time = np.arange(0, 4e-9, 0.2e-12)
    signal = np.sin(2 * np.pi * (f_ref + 1e9) * time)
    with pytest.raises(ValueError):
        lock_time(time, signal, f_ref, 0.0)


def test_lock_time_of_a_locked_record_is_its_first_crossing():
    f_ref = 60e9
    time = np.arange(0, 3e-9, 0.2e-12)
    signal = np.sin(2 * np.pi * f_ref * time + 0.4)
    assert lock_time(time, signal, f_ref, 1e-9) < 1e-9 + 1 / f_ref
