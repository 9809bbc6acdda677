import numpy as np
import pytest
from synthetic import ngspice_steps

from tripler.settling import end_rate, envelope_change, period_means, settle_time

PERIOD = 50e-12


def ramp_to(time, final, tau, ripple=0.01):
    return final * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * time / PERIOD)


def test_period_means_remove_the_ripple():
    time = ngspice_steps(2e-9, seed=3)
    ends, means = period_means(time, 0.4 + 0.05 * np.sin(2 * np.pi * time / PERIOD), PERIOD)
    assert np.max(abs(means - 0.4)) < 2e-3
    assert len(ends) == len(means) == 40


def test_end_rate_of_a_ramp():
    time = ngspice_steps(3e-9, seed=4)
    rate = end_rate(time, 0.3 + 7e6 * time, PERIOD)
    assert rate == pytest.approx(7e6, rel=0.02)


def test_settle_time_of_an_exponential():
    # 2% of the final value is reached at tau * ln(50)
    time = ngspice_steps(8e-9, seed=5)
    found = settle_time(time, ramp_to(time, 0.4, 0.5e-9), 0.0, PERIOD)
    assert found == pytest.approx(0.5e-9 * np.log(50), abs=0.08e-9)


def test_settle_time_counts_from_enable():
    time = ngspice_steps(8e-9, seed=5)
    trace = ramp_to(time, 0.4, 0.5e-9)
    assert settle_time(time, trace, 0.5e-9, PERIOD) == pytest.approx(settle_time(time, trace, 0.0, PERIOD) - 0.5e-9)


def test_a_node_still_moving_at_the_end_has_no_settling_time():
    # a slow tail of 7 mV/ns on 0.36 V, as the generator bias showed at the slow corner
    time = ngspice_steps(7e-9, seed=6)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(time, 0.36 - 7e6 * time, 0.0, PERIOD)


def test_falling_and_rising_nodes_alike():
    time = ngspice_steps(8e-9, seed=7)
    rising = settle_time(time, ramp_to(time, 0.4, 0.5e-9), 0.0, PERIOD)
    falling = settle_time(time, 0.8 - ramp_to(time, 0.4, 0.5e-9), 0.0, PERIOD)
    assert rising == pytest.approx(falling) and rising > 0


def test_envelope_change_of_a_decaying_and_a_growing_sine():
    time = ngspice_steps(4e-9, seed=8)
    carrier = np.sin(2 * np.pi * 60e9 * time)
    falling = envelope_change(time, np.exp(-time / 20e-9) * carrier)
    growing = envelope_change(time, np.exp(time / 20e-9) * carrier)
    assert falling == pytest.approx(np.exp(-1e-9 / 20e-9) - 1, rel=0.1, abs=0)
    assert growing == pytest.approx(1 - np.exp(-1e-9 / 20e-9), rel=0.1)
    assert abs(envelope_change(time, 0.3 * carrier)) < 1e-3


@pytest.mark.parametrize("call", [
    lambda: period_means([0.0], [0.0], PERIOD),
    lambda: period_means(np.linspace(0, 60e-12, 50), np.zeros(50), PERIOD),
    lambda: period_means(np.linspace(0, 1e-9, 50), np.zeros(49), PERIOD),
    lambda: period_means(np.linspace(0, 1e-9, 50), np.zeros(50), 0.0),
    lambda: envelope_change(np.linspace(0, 1e-9, 500), np.sin(np.linspace(0, 100, 500))),
])
def test_missing_or_short_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
