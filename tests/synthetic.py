import numpy as np


def ngspice_steps(stop, seed, smallest=0.1e-12, largest=0.6e-12):
    # uneven time steps, as ngspice's transient gives them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)
