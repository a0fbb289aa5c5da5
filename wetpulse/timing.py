# ------------------------------------------------------------------------------
# timing.py : switch lead, DLL phase error and lock time
# ------------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

from .records import finite, positive, record, times, values, zero_crossings

TANK_PERIOD = 1.0929e-9
QUARTER = 273.2e-12

SwitchLeads = namedtuple("SwitchLeads", "times leads rising")
PolarityErrors = namedtuple("PolarityErrors", "worst rising falling")

# The clipper puts a dip near zero into each positive half wave of the tank
# current, so a rising crossing needs 60 % of the amplitude as hysteresis.
TANK_HYSTERESIS = 0.6


def switch_lead(t, v_switch, t_reference_rises, threshold, max_lead=None):
    """Switch-gate crossings of threshold and their lead to the next reference rise.

    Both polarities count (rising is True for a rising gate). An edge whose
    next reference rise lies beyond max_lead (default 1.5 median reference
    periods), or that has none, is dropped, because the reference is then
    absent or has a gap.
    """
    t, v_switch = record(t, v_switch, "v_switch")
    reference = times(t_reference_rises, "t_reference_rises", minimum=1)
    threshold = finite(threshold, "threshold")
    if max_lead is None:
        if reference.size < 2:
            raise ValueError("two or more reference rises are needed to set max_lead")
        max_lead = 1.5 * float(np.median(np.diff(reference)))
    max_lead = positive(max_lead, "max_lead")

    rising = zero_crossings(t, v_switch, "rising", threshold)
    falling = zero_crossings(t, v_switch, "falling", threshold)
    edges = np.concatenate((rising, falling))
    polarity = np.concatenate((np.ones(rising.size, bool), np.zeros(falling.size, bool)))
    order = np.argsort(edges, kind="stable")
    edges, polarity = edges[order], polarity[order]
    if edges.size == 0:
        raise ValueError(f"v_switch never crosses {threshold} V")

    after = np.searchsorted(reference, edges, side="right")
    known = after < reference.size
    leads = np.full(edges.size, np.inf)
    leads[known] = reference[after[known]] - edges[known]
    keep = leads <= max_lead
    if not keep.any():
        raise ValueError("no switch edge has a reference rise after it within max_lead")
    return SwitchLeads(edges[keep], leads[keep], polarity[keep])


def tank_rises(t, current, after=None, hysteresis=TANK_HYSTERESIS):
    """Rising zero crossings of the tank current, with hysteresis a share of its amplitude.

    The amplitude is the 95th percentile of |current| after the time after
    (default the whole record), so a ring-up before it does not set it.
    """
    t, current = record(t, current, "current")
    hysteresis = finite(hysteresis, "hysteresis")
    if not 0 <= hysteresis < 1:
        raise ValueError(f"hysteresis must be a share of the amplitude from 0 to 1, got {hysteresis}")
    later = np.ones(t.size, bool) if after is None else t > finite(after, "after")
    if not later.any():
        raise ValueError("the record ends before the time given as after")
    amplitude = float(np.percentile(np.abs(current[later]), 95))
    if amplitude <= 0:
        raise ValueError("the tank current is zero")
    rises = zero_crossings(t, current, "rising", 0.0, hysteresis=hysteresis * amplitude)
    return rises if after is None else rises[rises > after]


def polarity_errors(errors, rising):
    """Signed error of the worst single edge, over all edges and for each polarity.

    Each entry is the error of largest magnitude, so neither polarity's edges
    are hidden behind an average of both. Both polarities must be present.
    """
    errors = values(errors, "errors")
    rising = np.asarray(rising)
    if rising.shape != errors.shape or rising.dtype != bool:
        raise ValueError(f"rising must be {errors.size} booleans, one for each error")
    worst = []
    for name, chosen in (("rising", rising), ("falling", ~rising)):
        if not chosen.any():
            raise ValueError(f"no {name} edge among the errors")
        picked = errors[chosen]
        worst.append(float(picked[np.argmax(np.abs(picked))]))
    overall = worst[0] if abs(worst[0]) >= abs(worst[1]) else worst[1]
    return PolarityErrors(overall, worst[0], worst[1])


def phase_error(leads, t_quarter=QUARTER, period=TANK_PERIOD):
    """Lead minus t_quarter in seconds, positive for more lead.

    The error is wrapped into one period centred on zero, so an edge just
    behind the reference rise, whose lead reads almost a whole period, counts
    as a lag. With period None no wrap is applied.
    """
    leads = values(leads, "leads")
    t_quarter = finite(t_quarter, "t_quarter")
    error = leads - t_quarter
    if period is None:
        return error
    period = positive(period, "period")
    return (error + period / 2) % period - period / 2


def lock_time(t_edges, errors, tolerance=40e-12, *, t_enable, min_settled=8):
    """Time from t_enable to the first edge after which every error stays within tolerance.

    At least min_settled edges must close the record within tolerance,
    otherwise the record does not show the loop settled and this raises.
    """
    t_edges = times(t_edges, "t_edges", minimum=1)
    errors = values(errors, "errors")
    if errors.size != t_edges.size:
        raise ValueError(f"{errors.size} errors for {t_edges.size} edges")
    tolerance = positive(tolerance, "tolerance")
    t_enable = finite(t_enable, "t_enable")
    if isinstance(min_settled, bool) or not isinstance(min_settled, (int, np.integer)) \
            or min_settled < 1:
        raise ValueError(f"min_settled must be a positive integer, got {min_settled!r}")

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    settled = t_edges.size - first
    if settled < min_settled:
        raise ValueError(f"phase error never settles within {tolerance * 1e12:.1f} ps: "
                         f"{settled} edges at the end are within it, {min_settled} are needed")
    if t_edges[first] < t_enable:
        raise ValueError("the loop reads as settled before enable")
    return float(t_edges[first] - t_enable)


def grid_phase(t_edges, period):
    """Phase in [0, period) of the periodic grid that the edges sit on.

    The phase is the circular mean of the edges modulo period, so edges that
    straddle the wrap, just below period and just above zero, agree.
    """
    t_edges = times(t_edges, "t_edges", minimum=1)
    period = positive(period, "period")
    angles = 2 * np.pi * (t_edges % period) / period
    mean = np.angle(np.mean(np.exp(1j * angles)))
    spread = np.abs(np.mean(np.exp(1j * angles)))
    if spread < 0.9:
        raise ValueError(f"the edges sit on no grid of period {period:.4e} s (coherence {spread:.2f})")
    return float((mean % (2 * np.pi)) * period / (2 * np.pi))


LockHold = namedtuple("LockHold", "first last drops")


def lock_hold(t, lock, threshold, *, t_enable, t_until):
    """LOCK's first rise, its last rise and its falls after the first, up to t_until.

    Times are from t_enable. last is the rise from which LOCK stays high
    through t_until, or None where LOCK is low at t_until; first is None
    where LOCK never rose before t_until.
    """
    t, lock = record(t, lock, "lock")
    threshold = finite(threshold, "threshold")
    t_enable = finite(t_enable, "t_enable")
    t_until = finite(t_until, "t_until")
    if not t_enable < t_until <= t[-1]:
        raise ValueError(f"t_until {t_until:.4e} s must lie after enable and within the record "
                         f"({t_enable:.4e} to {t[-1]:.4e} s)")

    inside = t <= t_until
    rises = zero_crossings(t[inside], lock[inside], "rising", threshold)
    falls = zero_crossings(t[inside], lock[inside], "falling", threshold)
    rises = rises[rises >= t_enable]
    if rises.size == 0:
        return LockHold(None, None, 0)
    drops = int(np.count_nonzero(falls > rises[0]))
    high = np.interp(t_until, t, lock) > threshold
    last = float(rises[-1] - t_enable) if high else None
    return LockHold(float(rises[0] - t_enable), last, drops)
