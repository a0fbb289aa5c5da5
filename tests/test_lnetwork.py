# ------------------------------------------------------------------------------
# test_lnetwork.py : L network and clip-waveform band fraction
# ------------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from wetpulse.lnetwork import (antenna_transfer, clip_band_fraction, clipped_sine, l_network,
                               transfer, trapezoid)

T = 1 / 915e6

# Near-flat network: 1 uF series, 1 mH shunt, no pad
FLAT = dict(c_hp=1e-6, l_hp=1e-3, q_l=1e6, c_pad=0.0)


def test_resonance_of_a_lossless_network():
    c_hp, l_hp = 0.5e-12, 2e-9
    f0 = 1 / (2 * np.pi * np.sqrt(l_hp * c_hp))
    network = l_network(c_hp, l_hp, 1e9, c_pad=0.0, f=[f0])
    assert isinstance(network, skrf.Network) and network.nports == 2

    # At resonance the antenna sees j R / (w L) of the clip node.
    gain = antenna_transfer(network)[0]
    assert gain == pytest.approx(1j * 50 / (2 * np.pi * f0 * l_hp), rel=1e-6)


def test_high_pass_shape():
    f = np.array([100e6, 4.8e9, 100e9])
    gain = np.abs(transfer(f, 0.3e-12, 3.66e-9, 15, c_pad=0.0))
    assert gain[0] < 0.02
    assert gain[2] == pytest.approx(1.0, abs=0.01)


def test_network_matches_the_elements():
    f = np.linspace(0.5e9, 12e9, 200)
    network = l_network(0.3e-12, 3.66e-9, 15, f=f)
    assert np.allclose(antenna_transfer(network), transfer(f, 0.3e-12, 3.66e-9, 15), rtol=1e-9)


def test_coil_loss_and_pad_lower_the_peak():
    f = [4.8e9]
    lossless = abs(transfer(f, 0.3e-12, 3.66e-9, 1e9, c_pad=0.0)[0])
    lossy = abs(transfer(f, 0.3e-12, 3.66e-9, 15, c_pad=0.0)[0])
    padded = abs(transfer(f, 0.3e-12, 3.66e-9, 15, c_pad=100e-15)[0])
    assert lossy < lossless and padded != pytest.approx(lossy, rel=0.01)


def odd_harmonic_fraction(edge):
    """Share of 3 to 5 GHz in a 50% trapezoid of edge, from its series."""
    n = np.arange(1, 200001, 2)
    power = (np.sinc(n * edge / T) / n) ** 2
    inside = (n / T >= 3e9) & (n / T <= 5e9)
    return power[inside].sum() / power.sum()


@pytest.mark.parametrize("edge", [0.0, 50e-12, 120e-12])
def test_trapezoid_through_a_flat_network(edge):
    samples = trapezoid(16384, 0.1, 0.9, edge)
    assert clip_band_fraction(samples, **FLAT) == pytest.approx(odd_harmonic_fraction(edge),
                                                                rel=0.01)


def test_square_wave_fraction_is_the_fifth_harmonic():
    assert odd_harmonic_fraction(0.0) == pytest.approx(8 / (25 * np.pi ** 2), rel=1e-3)


def test_network_weights_the_harmonics():
    samples = trapezoid(16384, 0.1, 0.9, 50e-12)
    harmonics = np.arange(1, 200001, 2)
    power = (np.sinc(harmonics * 50e-12 / T) / harmonics) ** 2
    power *= np.abs(transfer(harmonics / T, 0.3e-12, 3.66e-9, 15)) ** 2
    inside = (harmonics / T >= 3e9) & (harmonics / T <= 5e9)
    expected = power[inside].sum() / power.sum()
    assert clip_band_fraction(samples, 0.3e-12, 3.66e-9, 15) == pytest.approx(expected, rel=0.01)
    assert expected > 3 * odd_harmonic_fraction(50e-12)


def test_clipped_sine_levels():
    samples = clipped_sine(1000, 2.0, 0.1, 0.9)
    assert samples.min() == 0.1 and samples.max() == 0.9
    assert np.mean(samples == 0.9) == pytest.approx(0.5 - np.arcsin(0.4 / 2.0) / np.pi, abs=0.002)


@pytest.mark.parametrize("call, message", [
    (lambda: l_network(0, 3.66e-9, 15), "c_hp"),
    (lambda: l_network(0.3e-12, 3.66e-9, -1), "q_l"),
    (lambda: l_network(0.3e-12, 3.66e-9, 15, c_pad=-1e-15), "c_pad"),
    (lambda: l_network(0.3e-12, 3.66e-9, 15, f=[0, 1e9]), "positive"),
    (lambda: antenna_transfer("network"), "two-port"),
    (lambda: clip_band_fraction(np.full(64, 0.5), 0.3e-12, 3.66e-9, 15), "no AC"),
    (lambda: clip_band_fraction(trapezoid(8, 0, 1, 0), 0.3e-12, 3.66e-9, 15), "too few"),
    (lambda: clip_band_fraction([0.1, np.nan] * 8, 0.3e-12, 3.66e-9, 15), "not finite"),
    (lambda: trapezoid(1024, 0, 1, 0.6 * T), "does not fit"),
])
def test_bad_arguments_raise(call, message):
    with pytest.raises(ValueError, match=message):
        call()
