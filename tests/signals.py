# ------------------------------------------------------------------------------
# signals.py : synthetic variable-step records for the tests
# ------------------------------------------------------------------------------
import numpy as np


def uneven_times(stop, step, seed=1):
    """Times from 0 to stop with steps drawn between half and one and a half step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def burst_train(bits, bit_period, amplitude, frequency, leak=0.0, step=2e-12, t_first=0.0,
                guard=20e-12):
    """A tone of amplitude in every 1 window, guard inside its edges, and of leak elsewhere.

    The guard keeps the step between the levels, which linear interpolation
    smears over one time step, inside its own window.
    """
    t = uneven_times(t_first + len(bits) * bit_period, step)
    index = np.clip(((t - t_first) // bit_period).astype(int), 0, len(bits) - 1)
    offset = t - t_first - index * bit_period
    burst = (np.asarray(bits)[index] == 1) & (offset > guard) & (offset < bit_period - guard)
    level = np.where(burst, amplitude, leak)
    level = np.where(t < t_first, 0.0, level)
    return t, level * np.sin(2 * np.pi * frequency * t)
