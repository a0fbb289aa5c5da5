# ------------------------------------------------------------------------------
# test_energy.py : band fraction, bit energies, decisions, errors and on/off
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from signals import burst_train, uneven_times
from wetpulse.energy import band_fraction, bit_energies, bit_errors, decide_bits, on_off_db
from wetpulse.prbs import prbs5

BIT = 4.3716e-9


def tone_energy(amplitude, omega, start, stop, r=50):
    return amplitude ** 2 * ((stop - start) / 2
                             - (np.sin(2 * omega * stop) - np.sin(2 * omega * start))
                             / (4 * omega)) / r


# ------------------------------------------------------------------------------
# Band fraction
# ------------------------------------------------------------------------------

def test_two_tones():
    t = uneven_times(20e-9, 2e-12)
    v = 0.2 * np.sin(2 * np.pi * 4e9 * t) + 0.1 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    assert band_fraction(t, v) == pytest.approx(0.8, abs=0.005)


def test_three_tones_and_band_edges():
    t = uneven_times(40e-9, 2e-12)
    v = (0.1 * np.sin(2 * np.pi * 2.5e9 * t) + 0.3 * np.sin(2 * np.pi * 4.575e9 * t)
         + 0.2 * np.sin(2 * np.pi * 7e9 * t) + 0.05)
    expected = 0.09 / 2 / (0.01 / 2 + 0.09 / 2 + 0.04 / 2 + 0.05 ** 2)
    assert band_fraction(t, v) == pytest.approx(expected, abs=0.005)
    assert band_fraction(t, v, 2e9, 3e9) == pytest.approx(0.005 / (0.07 + 0.0025), abs=0.005)


def test_window_selects_the_record():
    t = uneven_times(30e-9, 2e-12)
    v = np.where(t < 10e-9, 0.3 * np.sin(2 * np.pi * 1e9 * t), 0.2 * np.sin(2 * np.pi * 4e9 * t))
    assert band_fraction(t, v, t_start=10e-9, t_stop=30e-9) == pytest.approx(1.0, abs=0.005)
    assert band_fraction(t, v, t_start=0, t_stop=10e-9) == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("arguments, message", [
    (dict(t_stop=40e-9), "shorter than"),
    (dict(t_start=-1e-9), "shorter than"),
    (dict(dt=200e-12), "does not resolve"),
    (dict(f_low=5e9, f_high=3e9), "not a band"),
    (dict(r=0), "positive"),
])
def test_band_fraction_bad_arguments_raise(arguments, message):
    t = uneven_times(20e-9, 2e-12)
    with pytest.raises(ValueError, match=message):
        band_fraction(t, np.sin(2 * np.pi * 4e9 * t), **arguments)


def test_band_fraction_without_energy_raises():
    with pytest.raises(ValueError, match="no energy"):
        band_fraction(np.linspace(0, 1e-9, 500), np.zeros(500))


# ------------------------------------------------------------------------------
# Bit energies
# ------------------------------------------------------------------------------

def test_bit_energies_of_a_burst_train():
    bits = prbs5(31)
    start, amplitude, leak, guard, omega = 3e-9, 0.2, 0.002, 20e-12, 2 * np.pi * 4e9
    t, v = burst_train(bits, BIT, amplitude, 4e9, leak, t_first=start, guard=guard)
    energies = bit_energies(t, v, start, BIT, 31)
    expected = []
    for k, bit in enumerate(bits):
        a, b = start + k * BIT, start + (k + 1) * BIT
        if bit:
            expected.append(tone_energy(leak, omega, a, a + guard)
                            + tone_energy(amplitude, omega, a + guard, b - guard)
                            + tone_energy(leak, omega, b - guard, b))
        else:
            expected.append(tone_energy(leak, omega, a, b))
    assert energies == pytest.approx(expected, rel=0.01, abs=0)
    assert energies[bits == 1] == pytest.approx(0.2 ** 2 / 2 * (BIT - 2 * guard) / 50,
                                                rel=0.01, abs=0)


def test_bit_energies_scale_with_load():
    t, v = burst_train([1, 0, 1], BIT, 0.2, 4e9)
    assert bit_energies(t, v, 0, BIT, 3, r=100) == pytest.approx(bit_energies(t, v, 0, BIT, 3) / 2, abs=0)


def test_bit_energies_of_a_short_record_raise():
    t, v = burst_train(prbs5(31), BIT, 0.2, 4e9, t_first=1e-9)
    with pytest.raises(ValueError, match="shorter than"):
        bit_energies(t, v, 1e-9, BIT, 32)
    with pytest.raises(ValueError, match="shorter than"):
        bit_energies(t, v, -1e-9, BIT, 31)
    with pytest.raises(ValueError, match="n_bits"):
        bit_energies(t, v, 1e-9, BIT, 0)


# ------------------------------------------------------------------------------
# Decisions and bit errors
# ------------------------------------------------------------------------------

def test_decisions_of_a_burst_train():
    bits = prbs5(31)
    t, v = burst_train(bits, BIT, 0.2, 4e9, leak=0.01)
    assert np.array_equal(decide_bits(bit_energies(t, v, 0, BIT, 31)), bits)


def test_decisions_with_spread_clusters():
    bits = prbs5(31)
    rng = np.random.default_rng(3)
    energies = np.where(bits == 1, 1e-12 * rng.uniform(0.3, 1.5, 31), 1e-15 * rng.uniform(0, 5, 31))
    assert np.array_equal(decide_bits(energies), bits)


@pytest.mark.parametrize("energies, message", [
    ([1e-12] * 8, "no two clusters"),
    ([1e-12, 1.1e-12, 0.9e-12], "no two clusters"),
    ([1e-12, -1e-15, 1e-12], "negative"),
    ([0.0, 0.0], "zero"),
    ([], "empty"),
    ([1e-12, np.inf], "not finite"),
])
def test_decisions_without_clusters_raise(energies, message):
    with pytest.raises(ValueError, match=message):
        decide_bits(energies)


def test_bit_errors_finds_the_lag():
    sent = prbs5(31)
    received = np.concatenate(([0, 0], prbs5(36)))
    assert tuple(bit_errors(received, sent, 5)) == (0, 2, 31)

    received[[2, 10, 32]] ^= 1
    assert tuple(bit_errors(received, sent, 5)) == (3, 2, 31)


def test_bit_errors_unaligned_counts_every_bit():
    sent = prbs5(31)
    assert tuple(bit_errors(np.zeros(36, int), sent, 5)) == (31, None, 31)
    assert tuple(bit_errors(1 - prbs5(36), sent, 5)) == (31, None, 31)
    assert tuple(bit_errors(np.concatenate(([0] * 10, prbs5(31))), sent, 5)) == (31, None, 31)


@pytest.mark.parametrize("received, max_lag, message", [
    (prbs5(33), 3, "needed"),
    (np.r_[prbs5(35)[:-1], 2], 3, "not a bit"),
    (None, 3, "missing"),
    ([], 3, "non-empty"),
    (prbs5(35), -1, "max_lag"),
])
def test_bit_errors_bad_input_raises(received, max_lag, message):
    with pytest.raises(ValueError, match=message):
        bit_errors(received, prbs5(31), max_lag)


# ------------------------------------------------------------------------------
# On/off ratio
# ------------------------------------------------------------------------------

def on_off_case(weak_one, strong_zero):
    """PRBS5 energies with two unequal weak ones and two unequal strong zeros placed at given bits."""
    bits = prbs5(31)
    energies = np.where(bits == 1, 1e-12, 1e-15)
    for index, value in zip(weak_one, (4e-13, 6e-13)):
        energies[index] = value
    for index, value in zip(strong_zero, (3e-15, 2e-15)):
        energies[index] = value
    return energies, bits


# PRBS5 from 0b11111: a 1 follows a 0 at bits 8, 11, 15, 17, 22, 25, 27
# and a 0 follows a 1 at bits 5, 10, 14, 16, 18, 23, 26, 29.
def test_on_off_weakest_early_strongest_late():
    energies, bits = on_off_case((8, 27), (29, 10))
    result = on_off_db(energies, bits)
    assert (result.one, result.zero) == (8, 29)
    assert result.db == pytest.approx(10 * np.log10(4e-13 / 3e-15), abs=1e-9)


def test_on_off_weakest_late_strongest_early():
    energies, bits = on_off_case((27, 11), (5, 26))
    result = on_off_db(energies, bits)
    assert (result.one, result.zero) == (27, 5)
    assert result.db == pytest.approx(10 * np.log10(4e-13 / 3e-15), abs=1e-9)


def test_on_off_takes_only_changes_unless_asked():
    energies, bits = on_off_case((8, 27), (29, 10))
    energies[2], energies[7] = 1e-13, 5e-15
    result = on_off_db(energies, bits)
    assert (result.one, result.zero) == (8, 29)
    every = on_off_db(energies, bits, after_change=False)
    assert (every.one, every.zero) == (2, 7)
    assert every.db == pytest.approx(10 * np.log10(1e-13 / 5e-15), abs=1e-9)


def test_on_off_bad_input_raises():
    energies, bits = on_off_case((8, 27), (29, 10))
    with pytest.raises(ValueError, match="energies for"):
        on_off_db(energies[:-1], bits)
    with pytest.raises(ValueError, match="no 1 after a 0"):
        on_off_db(np.ones(6), np.ones(6, int))
    with pytest.raises(ValueError, match="not finite"):
        on_off_db(np.r_[energies[:-1], np.nan], bits)
    with pytest.raises(ValueError, match="not a bit"):
        on_off_db(energies, np.r_[bits[:-1], 3])
