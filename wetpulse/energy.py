# ------------------------------------------------------------------------------
# energy.py : band energy, bit energies, bit errors and on/off ratio
# ------------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

from .prbs import bit_values
from .records import covers, finite, positive, record, resample, values

BitErrors = namedtuple("BitErrors", "errors lag compared")
OnOff = namedtuple("OnOff", "db one zero")

# An m-sequence differs from any shifted copy of itself in 16 of its 31 bits,
# so an alignment that leaves a quarter of the bits wrong or more is no alignment.
ALIGNED_FRACTION = 0.25


# ------------------------------------------------------------------------------
# Band fraction
# ------------------------------------------------------------------------------


def band_fraction(t, v, f_low=3e9, f_high=5e9, r=50, dt=None, t_start=None, t_stop=None):
    """Share of the energy of v^2 / r between f_low and f_high.

    The record, or its part from t_start to t_stop, is resampled at dt
    (default the finer of a twentieth of 1 / f_high and the median step).
    """
    t, v = record(t, v)
    f_low, f_high = finite(f_low, "f_low"), positive(f_high, "f_high")
    positive(r, "r")
    if not 0 <= f_low < f_high:
        raise ValueError(f"band {f_low:.3e} to {f_high:.3e} Hz is not a band")
    start = t[0] if t_start is None else finite(t_start, "t_start")
    stop = t[-1] if t_stop is None else finite(t_stop, "t_stop")
    if stop <= start:
        raise ValueError("t_stop must come after t_start")
    covers(t, start, stop)
    if dt is None:
        dt = min(0.05 / f_high, float(np.median(np.diff(t))))
    dt = positive(dt, "dt")
    if 0.5 / dt <= f_high:
        raise ValueError(f"dt = {dt:.3e} s does not resolve {f_high:.3e} Hz")

    inside = (t > start) & (t < stop)
    window_t = np.concatenate(([start], t[inside], [stop]))
    window_v = np.interp(window_t, t, v)
    _, uniform = resample(window_t, window_v, dt)

    # No taper: the rectangular window keeps Parseval exact, so the ratio is
    # the share of the record's own energy, and any taper would weight its middle.
    spectrum = np.abs(np.fft.rfft(uniform)) ** 2
    spectrum[1:(uniform.size + 1) // 2] *= 2
    f = np.fft.rfftfreq(uniform.size, dt)
    total = spectrum.sum()
    if total <= 0:
        raise ValueError("record holds no energy")
    return float(spectrum[(f >= f_low) & (f <= f_high)].sum() / total)


# ------------------------------------------------------------------------------
# Bit energies and decisions
# ------------------------------------------------------------------------------


def bit_energies(t, v, t_first, bit_period, n_bits, r=50):
    """Energy of v^2 / r in each of n_bits windows from t_first, in joules.

    v is taken as linear between samples and its square is integrated exactly.
    """
    t, v = record(t, v)
    t_first = finite(t_first, "t_first")
    bit_period = positive(bit_period, "bit_period")
    r = positive(r, "r")
    if isinstance(n_bits, bool) or not isinstance(n_bits, (int, np.integer)) or n_bits < 1:
        raise ValueError(f"n_bits must be a positive integer, got {n_bits!r}")
    bounds = t_first + bit_period * np.arange(n_bits + 1)
    covers(t, bounds[0], bounds[-1], "bit windows")
    bounds = np.clip(bounds, t[0], t[-1])

    grid = np.union1d(t, bounds)
    level = np.interp(grid, t, v)
    segment = np.diff(grid) * (level[:-1] ** 2 + level[:-1] * level[1:] + level[1:] ** 2) / 3
    running = np.concatenate(([0.0], np.cumsum(segment)))
    at = np.searchsorted(grid, bounds)
    return np.diff(running[at]) / r


def energy_values(energies):
    energies = values(energies, "energies")
    if np.any(energies < 0):
        raise ValueError(f"energies hold a negative value at index {int(np.argmax(energies < 0))}")
    return energies


def decision_threshold(energies, min_separation_db=3.0):
    """Threshold between the zeros and ones clusters, in joules.

    The clusters are the split of the energies in dB with the least spread
    within them, and the threshold lies midway between their means in dB.
    """
    energies = energy_values(energies)
    if energies.size < 2:
        raise ValueError("two or more bit energies are needed to tell ones from zeros")
    floor = energies.max() * 1e-15
    if floor <= 0:
        raise ValueError("every bit energy is zero")
    levels = np.sort(10 * np.log10(np.maximum(energies, floor)))

    best, split = np.inf, None
    for k in range(1, levels.size):
        spread = levels[:k].var() * k + levels[k:].var() * (levels.size - k)
        if spread < best:
            best, split = spread, k
    low, high = levels[:split].mean(), levels[split:].mean()
    if high - low < min_separation_db:
        raise ValueError(f"bit energies form no two clusters ({high - low:.2f} dB apart, "
                         f"at least {min_separation_db} dB needed)")
    return 10 ** ((low + high) / 20)


def decide_bits(energies, min_separation_db=3.0):
    """Ones where the bit energy lies above the cluster threshold."""
    threshold = decision_threshold(energies, min_separation_db)
    return (energy_values(energies) > threshold).astype(np.int8)


# ------------------------------------------------------------------------------
# Bit errors
# ------------------------------------------------------------------------------


def bit_errors(received, sent, max_lag):
    """Errors of received against sent at the best lag from 0 to max_lag.

    received[lag + k] is compared with sent[k] for every k, so received must
    hold at least len(sent) + max_lag decisions. The lag with the fewest
    errors wins, the smallest on a tie. A run that no lag aligns (a quarter
    of the bits wrong or more) counts every bit as an error, with lag None.
    """
    received = bit_values(received, "received")
    sent = bit_values(sent, "sent")
    if isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError(f"max_lag must be a non-negative integer, got {max_lag!r}")
    if received.size < sent.size + max_lag:
        raise ValueError(f"received holds {received.size} bits, {sent.size + max_lag} are needed "
                         f"for {sent.size} sent bits and lags up to {max_lag}")

    counts = [int(np.count_nonzero(received[lag:lag + sent.size] != sent))
              for lag in range(max_lag + 1)]
    lag = int(np.argmin(counts))
    if counts[lag] >= ALIGNED_FRACTION * sent.size:
        return BitErrors(sent.size, None, sent.size)
    return BitErrors(counts[lag], lag, sent.size)


# ------------------------------------------------------------------------------
# On/off ratio
# ------------------------------------------------------------------------------


def on_off_db(energies, sent_bits, after_change=True):
    """Weakest 1 over strongest 0 in dB, with the indices picked.

    With after_change only a 1 that follows a 0 and a 0 that follows a 1
    compete, which are where the weakest 1 and strongest 0 are expected.
    The first bit has no known predecessor and counts only without it.
    """
    energies = energy_values(energies)
    sent = bit_values(sent_bits, "sent_bits")
    if sent.size != energies.size:
        raise ValueError(f"{energies.size} energies for {sent.size} sent bits")

    ones, zeros = sent == 1, sent == 0
    if after_change:
        previous = np.concatenate(([-1], sent[:-1]))
        ones &= previous == 0
        zeros &= previous == 1
    if not ones.any() or not zeros.any():
        raise ValueError("sent_bits hold no 1 after a 0 or no 0 after a 1"
                         if after_change else "sent_bits need both ones and zeros")

    candidates_one, candidates_zero = np.flatnonzero(ones), np.flatnonzero(zeros)
    one = int(candidates_one[np.argmin(energies[candidates_one])])
    zero = int(candidates_zero[np.argmax(energies[candidates_zero])])
    if energies[zero] == 0:
        return OnOff(np.inf, one, zero)
    if energies[one] == 0:
        return OnOff(-np.inf, one, zero)
    return OnOff(float(10 * np.log10(energies[one] / energies[zero])), one, zero)
