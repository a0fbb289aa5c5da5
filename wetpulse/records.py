# ------------------------------------------------------------------------------
# records.py : checked transient records, resampling and crossings
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def values(x, name, minimum=1):
    """x as a finite 1-D float array of at least minimum entries."""
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is garbled: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} entries, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} is not finite at index {bad}")
    return array


def times(t, name="t", minimum=2):
    """Strictly increasing finite times."""
    array = values(t, name, minimum)
    steps = np.diff(array)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{name} is not strictly increasing at index {bad + 1} "
                         f"({array[bad]:.6e} then {array[bad + 1]:.6e})")
    return array


def record(t, v, name="v"):
    """A time and value pair of the same length, both checked."""
    t = times(t)
    v = values(v, name)
    if v.size != t.size:
        raise ValueError(f"{name} has {v.size} samples but t has {t.size}")
    return t, v


def positive(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {x!r}")
    return value


def finite(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {x!r}")
    return value


def covers(t, start, stop, what="window"):
    """Raise unless the record spans start to stop."""
    # Rounding in a caller's start + n * period must not read as a short record.
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"record from {t[0]:.6e} s to {t[-1]:.6e} s is shorter than the "
                         f"{what} from {start:.6e} s to {stop:.6e} s")


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------


def load_wrdata(path, columns, single_scale=False):
    """Time and value columns of an ngspice wrdata file, checked line by line.

    wrdata writes a time and value pair for every vector unless wr_singlescale
    is set, in which case one time column leads the values.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    width = 1 + columns if single_scale else 2 * columns
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number} has {len(fields)} fields, expected {width} "
                             "(garbled or truncated)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number} is garbled: {line.strip()[:60]!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")

    if single_scale:
        t, columns_found = data[:, 0], [data[:, k + 1] for k in range(columns)]
    else:
        t, columns_found = data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
        for k in range(1, columns):
            if not np.array_equal(data[:, 2 * k], t):
                raise ValueError(f"{path}: time column of vector {k + 1} differs from the first")
    times(t, f"{path} time")
    return t, columns_found


# ------------------------------------------------------------------------------
# Resampling and crossings
# ------------------------------------------------------------------------------


def resample(t, v, dt):
    """Linear interpolation of a variable-step record onto a uniform grid from t[0]."""
    t, v = record(t, v)
    dt = positive(dt, "dt")
    count = int(np.floor((t[-1] - t[0]) / dt * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError(f"dt = {dt:.3e} s is longer than the record ({t[-1] - t[0]:.3e} s)")
    grid = t[0] + dt * np.arange(count)
    grid[-1] = min(grid[-1], t[-1])
    return grid, np.interp(grid, t, v)


def zero_crossings(t, v, direction, level=0.0, hysteresis=0.0):
    """Interpolated times where v crosses level, rising or falling.

    With hysteresis, a crossing counts only once v has gone beyond level by
    that margin on both sides, so ripple near the level gives one crossing.
    """
    t, v = record(t, v)
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be 'rising' or 'falling', got {direction!r}")
    level = finite(level, "level")
    hysteresis = finite(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if direction == "falling":
        v, level = -v, -level

    high = v >= level
    raw = np.flatnonzero(~high[:-1] & high[1:])
    if hysteresis > 0 and raw.size:
        state = np.where(v > level + hysteresis, 1, np.where(v < level - hysteresis, -1, 0))
        armed = np.flatnonzero(state)
        if armed.size < 2:
            return np.empty(0)
        state = state[armed]
        arrivals = armed[1:][(state[:-1] < 0) & (state[1:] > 0)]
        raw = raw[np.searchsorted(raw, arrivals, side="left") - 1]

    start, stop = raw, raw + 1
    return t[start] + (level - v[start]) * (t[stop] - t[start]) / (v[stop] - v[start])
