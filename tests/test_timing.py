# ------------------------------------------------------------------------------
# test_timing.py : switch lead, phase error and lock time
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from signals import uneven_times
from wetpulse.records import zero_crossings
from wetpulse.timing import (grid_phase, lock_hold, lock_time, phase_error, polarity_errors, switch_lead,
                             tank_rises)

T = 1.0929e-9
BIT = 4 * T
QUARTER = 273.2e-12


def tank_reference(stop, phase=0.31e-9):
    """Rises of a sinusoidal tank current that turns positive at phase + k T."""
    t = uneven_times(stop, 4e-12, seed=5)
    return zero_crossings(t, np.sin(2 * np.pi * (t - phase) / T), "rising")


def switch_gate(crossings, stop, high=1.2, edge=40e-12, step=2e-12):
    """A gate that toggles at each crossing of high / 2, with linear edges."""
    corners, levels, level = [0.0], [0.0], 0.0
    for crossing in crossings:
        corners += [crossing - edge / 2, crossing + edge / 2]
        levels += [level, high - level]
        level = high - level
    corners.append(stop)
    levels.append(level)
    t = uneven_times(stop, step, seed=7)
    return t, np.interp(t, corners, levels)


def edges_with_lead(reference, lead_rising, lead_falling=None):
    """One switch edge a bit, 'lead' ahead of every fourth reference rise, rising first."""
    lead_falling = lead_rising if lead_falling is None else lead_falling
    targets = reference[4:-4:4]
    leads = np.where(np.arange(targets.size) % 2 == 0, lead_rising, lead_falling)
    return targets - leads


@pytest.mark.parametrize("lead, error", [
    (273.2e-12, 0.0),
    (180e-12, -93.2e-12),
    (400e-12, 126.8e-12),
    (-50e-12, -323.2e-12),
])
def test_phase_sign(lead, error):
    reference = tank_reference(60e-9)
    t, gate = switch_gate(edges_with_lead(reference, lead), 60e-9)
    found = switch_lead(t, gate, reference, 0.6)
    assert found.times.size == 12
    assert found.leads == pytest.approx(np.full(12, lead % T), abs=0.5e-12)
    assert phase_error(found.leads) == pytest.approx(np.full(12, error), abs=0.5e-12)


def test_both_polarities_keep_their_own_lead():
    reference = tank_reference(60e-9)
    t, gate = switch_gate(edges_with_lead(reference, 300e-12, 250e-12), 60e-9)
    found = switch_lead(t, gate, reference, 0.6)
    assert np.array_equal(found.rising, np.arange(12) % 2 == 0)
    assert found.leads[found.rising] == pytest.approx(np.full(6, 300e-12), abs=0.5e-12)
    assert found.leads[~found.rising] == pytest.approx(np.full(6, 250e-12), abs=0.5e-12)


def test_edges_without_reference_are_dropped():
    reference = tank_reference(60e-9)
    t, gate = switch_gate(edges_with_lead(reference, QUARTER), 60e-9)
    late = reference[reference > 20e-9]
    found = switch_lead(t, gate, late, 0.6)
    assert found.times.min() > 20e-9 - T
    assert found.leads == pytest.approx(np.full(found.leads.size, QUARTER), abs=0.5e-12)


def test_phase_error_without_wrap():
    assert phase_error([1.0e-9], period=None)[0] == pytest.approx(1.0e-9 - QUARTER, abs=1e-15)


@pytest.mark.parametrize("reference, threshold, message", [
    (None, 0.6, "missing"),
    ([3e-9, 2e-9, 4e-9], 0.6, "not strictly increasing"),
    ([2e-9, 3e-9, np.nan], 0.6, "not finite"),
    ([2e-9, 3e-9, 4e-9], 2.0, "never crosses"),
    ([1e-12, 2e-12, 3e-12], 0.6, "no switch edge"),
])
def test_switch_lead_bad_input_raises(reference, threshold, message):
    t, gate = switch_gate([10e-9, 14e-9], 20e-9)
    with pytest.raises(ValueError, match=message):
        switch_lead(t, gate, reference, threshold)


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def settling(stop=400e-9, release=40e-9, start=-250e-12, tau=50e-9):
    edges = 5e-9 + BIT * np.arange(int((stop - 5e-9) / BIT))
    errors = np.where(edges < release, start, start * np.exp(-(edges - release) / tau))
    return edges, errors


def test_lock_time_of_an_exponential():
    edges, errors = settling()
    enable = 2e-9
    expected = edges[edges >= 40e-9 + 50e-9 * np.log(250 / 40)][0] - enable
    assert lock_time(edges, errors, t_enable=enable) == pytest.approx(expected, abs=1e-15)
    assert lock_time(edges, -errors, t_enable=enable) == pytest.approx(expected, abs=1e-15)


def test_lock_time_waits_for_a_late_excursion():
    edges, errors = settling()
    spike = np.argmin(np.abs(edges - 250e-9))
    errors[spike] = 45e-12
    assert lock_time(edges, errors, t_enable=0) == pytest.approx(edges[spike + 1], abs=1e-15)


def test_lock_time_tolerance():
    edges, errors = settling()
    tight = lock_time(edges, errors, 20e-12, t_enable=0)
    expected = edges[edges >= 40e-9 + 50e-9 * np.log(250 / 20)][0]
    assert tight == pytest.approx(expected, abs=1e-15)


def test_lock_time_never_settles_raises():
    edges, errors = settling(tau=500e-9)
    with pytest.raises(ValueError, match="never settles"):
        lock_time(edges, errors, t_enable=0)
    edges, errors = settling()
    errors[-3] = 50e-12
    with pytest.raises(ValueError, match="never settles"):
        lock_time(edges, errors, t_enable=0)


@pytest.mark.parametrize("edges, errors, message", [
    ([1e-9, 2e-9], [0.0], "errors for"),
    ([2e-9, 1e-9], [0.0, 0.0], "not strictly increasing"),
    ([], [], "empty"),
    ([1e-9, 2e-9], [0.0, np.nan], "not finite"),
])
def test_lock_time_bad_input_raises(edges, errors, message):
    with pytest.raises(ValueError, match=message):
        lock_time(edges, errors, t_enable=0, min_settled=1)


def test_lock_time_before_enable_raises():
    edges, errors = settling()
    with pytest.raises(ValueError, match="before enable"):
        lock_time(edges, np.zeros(edges.size), t_enable=10e-9)


# ------------------------------------------------------------------------------
# Edge grid
# ------------------------------------------------------------------------------


def test_grid_phase_of_edges_across_the_wrap():
    period = 4.3716e-9
    edges = np.array([3, 5, 9, 12]) * period + np.array([-10e-12, 10e-12, -5e-12, 5e-12])
    phase = grid_phase(edges, period)
    assert min(phase, period - phase) < 1e-12
    shifted = np.array([3, 5, 9, 12]) * period + 1.5e-9
    assert grid_phase(shifted, period) == pytest.approx(1.5e-9, abs=1e-13)


def test_grid_phase_refuses_scattered_edges():
    period = 4.3716e-9
    with pytest.raises(ValueError, match="no grid"):
        grid_phase(np.array([0.1, 1.2, 2.3, 3.4, 5.5]) * period, period)


# ------------------------------------------------------------------------------
# Worst edge of each polarity
# ------------------------------------------------------------------------------
def test_polarity_split_is_not_averaged_away():
    reference = tank_reference(60e-9)
    t, gate = switch_gate(edges_with_lead(reference, QUARTER + 60e-12, QUARTER - 62e-12), 60e-9)
    found = switch_lead(t, gate, reference, 0.6)
    worst = polarity_errors(phase_error(found.leads), found.rising)
    assert phase_error(found.leads).mean() == pytest.approx(-1e-12, abs=0.5e-12)
    assert worst.rising == pytest.approx(60e-12, abs=0.5e-12)
    assert worst.falling == pytest.approx(-62e-12, abs=0.5e-12)
    assert worst.worst == pytest.approx(-62e-12, abs=0.5e-12)


@pytest.mark.parametrize("errors, rising, expected", [
    ([10e-12, -30e-12, 5e-12, 20e-12], [True, True, False, False], (-30e-12, -30e-12, 20e-12)),
    ([5e-12, 20e-12, 10e-12, -30e-12], [True, True, False, False], (-30e-12, 20e-12, -30e-12)),
    ([45e-12, -3e-12], [False, True], (45e-12, -3e-12, 45e-12)),
    ([-3e-12, 45e-12], [False, True], (45e-12, 45e-12, -3e-12)),
])
def test_polarity_errors_pick_the_worst_in_either_order(errors, rising, expected):
    found = polarity_errors(np.array(errors), np.array(rising))
    assert (found.worst, found.rising, found.falling) == pytest.approx(expected)


@pytest.mark.parametrize("errors, rising, message", [
    ([1e-12, 2e-12], [True, True], "no falling edge"),
    ([1e-12, 2e-12], [False, False], "no rising edge"),
    ([1e-12, 2e-12], [True], "booleans"),
    ([1e-12, 2e-12], [1, 0], "booleans"),
    ([1e-12, np.nan], [True, False], "not finite"),
    (None, [True], "missing"),
])
def test_polarity_errors_bad_input_raises(errors, rising, message):
    with pytest.raises(ValueError, match=message):
        polarity_errors(errors, np.array(rising))


# ------------------------------------------------------------------------------
# Tank current crossings
# ------------------------------------------------------------------------------
def clipped_tank_current(stop, phase=0.31e-9, amplitude=3e-3):
    """A tank current with a dip to about -1.4 mA inside each positive half wave, as the clipper makes."""
    t = uneven_times(stop, 4e-12, seed=9)
    angle = 2 * np.pi * (t - phase) / T
    dip = np.where((np.sin(angle) > 0) & (np.cos(angle) < -0.2) & (np.cos(angle) > -0.5), 1, 0)
    return t, amplitude * np.sin(angle) - dip * 4e-3


def test_tank_rises_skip_the_clipper_dip():
    t, current = clipped_tank_current(30e-9)
    plain = zero_crossings(t, current, "rising", 0.0, hysteresis=0.1e-3)
    rises = tank_rises(t, current)
    assert plain.size > 1.8 * rises.size
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, T), abs=1e-12)
    assert (rises[0] - 0.31e-9) % T == pytest.approx(0, abs=1e-12)


def test_tank_rises_after_a_time_take_the_later_amplitude():
    t, current = clipped_tank_current(30e-9)
    current = np.where(t < 10e-9, 20 * current, current)
    assert tank_rises(t, current, after=10e-9).size == pytest.approx((20e-9 / T), abs=1)
    assert tank_rises(t, current, after=10e-9)[0] > 10e-9


@pytest.mark.parametrize("current, after, hysteresis, message", [
    (np.zeros(100), None, 0.6, "zero"),
    (np.ones(100), 1.0, 0.6, "ends before"),
    (np.ones(100), None, 1.5, "share of the amplitude"),
    (np.ones(99), None, 0.6, "samples"),
])
def test_tank_rises_bad_input_raises(current, after, hysteresis, message):
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError, match=message):
        tank_rises(t, current, after=after, hysteresis=hysteresis)


def lock_flag(corners, levels, stop=600e-9):
    """LOCK from 0 to 1.2 V with 100 ps edges at the given times."""
    t = uneven_times(stop, 50e-12, seed=11)
    knots, values = [0.0], [0.0]
    level = 0.0
    for corner, new in zip(corners, levels):
        knots += [corner, corner + 100e-12]
        values += [level, new]
        level = new
    knots.append(stop)
    values.append(level)
    return t, np.interp(t, knots, values)


def test_lock_hold_of_a_clean_lock():
    t, lock = lock_flag([280e-9], [1.2])
    hold = lock_hold(t, lock, 0.6, t_enable=30e-9, t_until=560e-9)
    assert hold.first == pytest.approx(250.05e-9, abs=0.1e-9)
    assert hold.last == pytest.approx(250.05e-9, abs=0.1e-9)
    assert hold.drops == 0


def test_lock_hold_counts_a_drop_and_takes_the_later_rise():
    # raised at 281 ns, dropped at 294 ns, raised again at 509 ns (times from a 30 ns enable)
    t, lock = lock_flag([281e-9, 294e-9, 539e-9], [1.2, 0.0, 1.2])
    hold = lock_hold(t, lock, 0.6, t_enable=30e-9, t_until=580e-9)
    assert hold.first == pytest.approx(251.05e-9, abs=0.1e-9)
    assert hold.last == pytest.approx(509.05e-9, abs=0.1e-9)
    assert hold.drops == 1


def test_lock_hold_low_at_the_end_has_no_held_time():
    t, lock = lock_flag([281e-9, 294e-9], [1.2, 0.0])
    hold = lock_hold(t, lock, 0.6, t_enable=30e-9, t_until=580e-9)
    assert hold.first == pytest.approx(251.05e-9, abs=0.1e-9)
    assert hold.last is None
    assert hold.drops == 1


def test_lock_hold_ignores_what_follows_t_until():
    t, lock = lock_flag([281e-9, 590e-9], [1.2, 0.0])
    hold = lock_hold(t, lock, 0.6, t_enable=30e-9, t_until=580e-9)
    assert (hold.last, hold.drops) == (pytest.approx(251.05e-9, abs=0.1e-9), 0)


def test_lock_hold_never_raised():
    t, lock = lock_flag([], [])
    assert lock_hold(t, lock, 0.6, t_enable=30e-9, t_until=580e-9) == (None, None, 0)


@pytest.mark.parametrize("t_until, lock_values, message", [
    (700e-9, None, "within the record"),
    (20e-9, None, "after enable"),
    (580e-9, np.full(3, np.nan), "samples|finite|nan"),
])
def test_lock_hold_bad_input_raises(t_until, lock_values, message):
    t, lock = lock_flag([281e-9], [1.2])
    if lock_values is not None:
        lock = lock_values
    with pytest.raises(ValueError, match=message):
        lock_hold(t, lock, 0.6, t_enable=30e-9, t_until=t_until)
