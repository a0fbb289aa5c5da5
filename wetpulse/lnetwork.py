# ------------------------------------------------------------------------------
# lnetwork.py : high-pass L network from clip node to antenna
# ------------------------------------------------------------------------------
import numpy as np
import skrf
from skrf.network import a2s

from .records import finite, positive, values

TANK_FREQUENCY = 915e6
Q_FREQUENCY = 4.8e9


def elements(c_hp, l_hp, q_l, r_load, c_pad):
    """Checked element values and the coil's series resistance for its Q at 4.8 GHz."""
    c_hp, l_hp, q_l = positive(c_hp, "c_hp"), positive(l_hp, "l_hp"), positive(q_l, "q_l")
    r_load = positive(r_load, "r_load")
    c_pad = finite(c_pad, "c_pad")
    if c_pad < 0:
        raise ValueError("c_pad must not be negative")
    r_coil = 2 * np.pi * Q_FREQUENCY * l_hp / q_l
    return c_hp, l_hp, r_coil, r_load, c_pad


def abcd(f, c_hp, l_hp, q_l, c_pad=100e-15):
    """ABCD matrices of series C_hp followed by the shunt coil and pad, one per frequency."""
    f = values(f, "f")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    c_hp, l_hp, r_coil, _, c_pad = elements(c_hp, l_hp, q_l, 50, c_pad)
    w = 2j * np.pi * f
    series = 1 / (w * c_hp)
    shunt = 1 / (r_coil + w * l_hp) + w * c_pad
    matrix = np.empty((f.size, 2, 2), complex)
    matrix[:, 0, 0] = 1 + series * shunt
    matrix[:, 0, 1] = series
    matrix[:, 1, 0] = shunt
    matrix[:, 1, 1] = 1
    return matrix


def l_network(c_hp, l_hp, q_l, r_load=50, c_pad=100e-15, f=None):
    """Two-port of the L network, port 1 at the clip node and port 2 at the antenna.

    The ports are referred to r_load, and the antenna is the termination of
    port 2 (default grid 10 MHz to 20 GHz).
    """
    r_load = positive(r_load, "r_load")
    f = np.linspace(10e6, 20e9, 2000) if f is None else values(f, "f")
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    matrix = abcd(f, c_hp, l_hp, q_l, c_pad)
    return skrf.Network(frequency=frequency, s=a2s(matrix, r_load), z0=r_load,
                        name="l_network")


def antenna_transfer(network, r_load=50):
    """Antenna voltage over clip-node voltage, for a clip node held by a stiff source."""
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise ValueError("network must be a two-port scikit-rf Network")
    r_load = positive(r_load, "r_load")
    matrix = network.a
    return r_load / (matrix[:, 0, 0] * r_load + matrix[:, 0, 1])


def transfer(f, c_hp, l_hp, q_l, r_load=50, c_pad=100e-15):
    """The same transfer straight from the elements."""
    c_hp, l_hp, r_coil, r_load, c_pad = elements(c_hp, l_hp, q_l, r_load, c_pad)
    f = values(f, "f")
    w = 2j * np.pi * f
    shunt = 1 / (1 / (r_coil + w * l_hp) + w * c_pad + 1 / r_load)
    return shunt / (shunt + 1 / (w * c_hp))


# ------------------------------------------------------------------------------
# Clip waveforms, one tank period each
# ------------------------------------------------------------------------------


def trapezoid(n, v_low, v_high, edge, period=1 / TANK_FREQUENCY, duty=0.5):
    """One period of a trapezoid with linear edges of length edge, midpoints at 0 and duty * period."""
    period, edge = positive(period, "period"), finite(edge, "edge")
    v_low, v_high, duty = finite(v_low, "v_low"), finite(v_high, "v_high"), finite(duty, "duty")
    if not 0 < duty < 1:
        raise ValueError("duty must lie between 0 and 1")
    if edge < 0 or edge >= min(duty, 1 - duty) * period:
        raise ValueError(f"edge {edge:.3e} s does not fit in the high and low parts")
    if n < 8:
        raise ValueError("n must be at least 8")
    half = edge / 2 if edge > 0 else 1e-9 * period
    corners = np.array([-half, half, duty * period - half, duty * period + half])
    levels = np.array([v_low, v_high, v_high, v_low])
    phase = period * np.arange(n) / n
    return np.interp(phase, corners, levels, period=period)


def clipped_sine(n, amplitude, v_low, v_high, offset=None):
    """One period of offset + amplitude * sin, clipped to v_low and v_high."""
    amplitude = positive(amplitude, "amplitude")
    v_low, v_high = finite(v_low, "v_low"), finite(v_high, "v_high")
    if v_high <= v_low:
        raise ValueError("v_high must lie above v_low")
    if n < 8:
        raise ValueError("n must be at least 8")
    offset = (v_low + v_high) / 2 if offset is None else finite(offset, "offset")
    return np.clip(offset + amplitude * np.sin(2 * np.pi * np.arange(n) / n), v_low, v_high)


def clip_band_fraction(samples, c_hp, l_hp, q_l, r_load=50, c_pad=100e-15,
                       period=1 / TANK_FREQUENCY, f_low=3e9, f_high=5e9):
    """Share of the antenna energy within f_low to f_high for a periodic clip waveform.

    samples hold one period, uniformly spaced, and the clip node is taken as
    a stiff source, so each harmonic is scaled by the network's transfer.
    """
    samples = values(samples, "samples", minimum=8)
    period = positive(period, "period")
    f_low, f_high = finite(f_low, "f_low"), positive(f_high, "f_high")
    if not 0 <= f_low < f_high:
        raise ValueError(f"band {f_low:.3e} to {f_high:.3e} Hz is not a band")
    harmonics = np.fft.rfft(samples)[1:samples.size // 2]
    f = np.arange(1, harmonics.size + 1) / period
    if f[-1] <= f_high:
        raise ValueError("too few samples a period to reach the band")
    power = np.abs(harmonics * transfer(f, c_hp, l_hp, q_l, r_load, c_pad)) ** 2
    total = power.sum()
    if total <= 0:
        raise ValueError("the waveform has no AC content")
    return float(power[(f >= f_low) & (f <= f_high)].sum() / total)
