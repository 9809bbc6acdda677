import random

import pytest

from tripler.edges import lock_edges


def sweep(locked_low, locked_high, extra=()):
    frequencies = [18.0e9 + 0.25e9 * step for step in range(17)]
    return [(f, locked_low <= f <= locked_high or f in extra) for f in frequencies]


def test_edges_are_midpoints():
    assert lock_edges(sweep(19.0e9, 21.25e9)) == (18.875e9, 21.375e9)


def test_order_does_not_matter():
    trials = sweep(19.0e9, 21.25e9, extra=(18.25e9,))
    expected = lock_edges(trials)
    assert expected == (18.875e9, 21.375e9)
    assert lock_edges(list(reversed(trials))) == expected
    for seed in range(5):
        shuffled = trials[:]
        random.Random(seed).shuffle(shuffled)
        assert lock_edges(shuffled) == expected


def test_repeated_trials_agree():
    trials = sweep(19.0e9, 21.25e9)
    assert lock_edges(trials + trials[::3]) == lock_edges(trials)
    with pytest.raises(ValueError):
        lock_edges(trials + [(20.0e9, False)])


def test_unbracketed_edges_raise():
    with pytest.raises(ValueError, match="upper"):
        lock_edges(sweep(19.0e9, 22.0e9))
    with pytest.raises(ValueError, match="lower"):
        lock_edges(sweep(18.0e9, 21.0e9))


def test_unlocked_centre_raises():
    with pytest.raises(ValueError):
        lock_edges(sweep(18.5e9, 19.5e9))
    with pytest.raises(ValueError):
        lock_edges([])


def test_given_centre():
    trials = sweep(18.5e9, 19.0e9, extra=(20.5e9, 20.75e9))
    assert lock_edges(trials, centre=18.8e9) == (18.375e9, 19.125e9)
    assert lock_edges(trials, centre=20.6e9) == (20.375e9, 20.875e9)
