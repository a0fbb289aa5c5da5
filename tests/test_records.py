# ------------------------------------------------------------------------------
# test_records.py : wrdata reader, resampling and crossings
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from signals import uneven_times
from wetpulse.energy import bit_energies
from wetpulse.records import load_wrdata, resample, zero_crossings

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_burst_file_energy():
    t, (antenna, clock) = load_wrdata(CASES / "burst.wrdata", 2)
    assert t.size == 429 and t[-1] == pytest.approx(2e-9, abs=1e-15)
    assert clock.max() == pytest.approx(1.2)

    # burst.sp: 0.2 V at 4 GHz on ant from 0.2 ns to 2 ns
    duration, omega = 1.8e-9, 2 * np.pi * 4e9
    expected = 0.2 ** 2 * (duration / 2 - np.sin(2 * omega * duration) / (4 * omega)) / 50
    energy = bit_energies(t, antenna, 0.0, 2e-9, 1)[0]
    assert energy == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("name, message", [
    ("burst_garbled.wrdata", "garbled"),
    ("burst_truncated.wrdata", "fields"),
    ("absent.wrdata", "does not exist"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(ValueError, match=message):
        load_wrdata(CASES / name, 2)


def test_wrong_column_count_raises():
    with pytest.raises(ValueError, match="fields"):
        load_wrdata(CASES / "burst.wrdata", 3)


def test_empty_and_non_monotonic_files_raise(tmp_path):
    empty = tmp_path / "empty.wrdata"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        load_wrdata(empty, 1)
    backwards = tmp_path / "backwards.wrdata"
    backwards.write_text("0 1\n2e-12 1\n1e-12 1\n")
    with pytest.raises(ValueError, match="not strictly increasing"):
        load_wrdata(backwards, 1)
    apart = tmp_path / "apart.wrdata"
    apart.write_text("0 1 0 2\n1e-12 1 2e-12 2\n")
    with pytest.raises(ValueError, match="time column"):
        load_wrdata(apart, 2)


# ------------------------------------------------------------------------------
# Resampling
# ------------------------------------------------------------------------------

def test_resample_ramp_is_exact():
    t = uneven_times(1e-9, 7e-12)
    grid, v = resample(t, 3e9 * t + 0.1, 1e-12)
    assert grid[0] == 0 and grid[-1] == pytest.approx(1e-9, abs=1e-15)
    assert np.allclose(np.diff(grid), 1e-12, rtol=1e-6, atol=0)
    assert np.allclose(v, 3e9 * grid + 0.1)


def test_resample_sine():
    t = uneven_times(2e-9, 1e-12)
    grid, v = resample(t, np.sin(2 * np.pi * 4e9 * t), 3e-12)
    assert np.max(np.abs(v - np.sin(2 * np.pi * 4e9 * grid))) < 2e-3


@pytest.mark.parametrize("t, v, dt, message", [
    (None, [1, 2], 1e-12, "missing"),
    ([], [], 1e-12, "empty"),
    ([0, 1e-12, 2e-12], [0, np.nan, 1], 1e-12, "not finite"),
    ([0, 2e-12, 1e-12], [0, 1, 2], 1e-12, "not strictly increasing"),
    ([0, 1e-12, 1e-12], [0, 1, 2], 1e-12, "not strictly increasing"),
    ([0, 1e-12, 2e-12], [0, 1], 1e-12, "samples"),
    ([0, 1e-12, 2e-12], ["0", "x", "1"], 1e-12, "garbled"),
    ([0, 1e-12, 2e-12], [0, 1, 2], 0, "positive"),
    ([0, 1e-12, 2e-12], [0, 1, 2], 5e-12, "longer than the record"),
])
def test_resample_bad_input_raises(t, v, dt, message):
    with pytest.raises(ValueError, match=message):
        resample(t, v, dt)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_sine():
    period, delay = 1.0929e-9, 137e-12
    t = uneven_times(5.5 * period, 5e-12)
    v = np.sin(2 * np.pi * (t - delay) / period)
    rising = zero_crossings(t, v, "rising")
    falling = zero_crossings(t, v, "falling")
    assert np.allclose(rising, delay + period * np.arange(6), atol=0.2e-12)
    assert np.allclose(falling, delay + period * (np.arange(5) + 0.5), atol=0.2e-12)


def test_crossings_at_a_level():
    t = np.array([0, 1, 2, 3, 4]) * 1e-10
    v = np.array([0.0, 1.2, 1.2, 0.0, 1.2])
    assert np.allclose(zero_crossings(t, v, "rising", 0.3), [0.25e-10, 3.25e-10], rtol=1e-9, atol=0)
    assert np.allclose(zero_crossings(t, v, "falling", 0.3), [2.75e-10], rtol=1e-9, atol=0)


def test_hysteresis_ignores_ripple():
    period = 1e-9
    t = uneven_times(3.2 * period, 2e-12)
    v = np.sin(2 * np.pi * t / period) + 0.05 * np.sin(2 * np.pi * 40 * t / period)
    plain = zero_crossings(t, v, "rising")
    steady = zero_crossings(t, v, "rising", hysteresis=0.2)
    assert plain.size > 3
    assert steady.size == 3
    assert np.allclose(steady, plain[[np.argmin(np.abs(plain - k * period)) for k in (1, 2, 3)]], rtol=0, atol=1e-15)


def test_crossing_direction_is_checked():
    with pytest.raises(ValueError, match="direction"):
        zero_crossings([0, 1], [0, 1], "up")
