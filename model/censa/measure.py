# ============================================================================
# measure.py                        Clock measurements from simulated waveforms
# ============================================================================

import numpy as np

INTERVAL_SPREAD = 0.25      # largest departure of an edge interval from the median, as a fraction


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, has shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _edges(edges, least=3):
    edges = _vector(edges, "edges")
    if len(edges) < least:
        raise ValueError(f"needs at least {least} edges, got {len(edges)}")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise ValueError("edge times are not strictly increasing")

    # A missed edge doubles one interval and an extra edge splits one
    typical = np.median(intervals)
    spread = np.abs(intervals / typical - 1)
    worst = int(np.argmax(spread))
    if spread[worst] > INTERVAL_SPREAD:
        raise ValueError(f"interval {worst} (from {edges[worst]:.6g} s) is {intervals[worst] / typical:.3f} of the median "
                         f"interval, outside {1 - INTERVAL_SPREAD:g} to {1 + INTERVAL_SPREAD:g}; an edge is missing or extra")
    return edges


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t = _vector(t, "time")
    v = _vector(v, "waveform")
    level = _scalar(level, "level")
    if len(t) != len(v):
        raise ValueError(f"{len(t)} time points against {len(v)} waveform points")
    if len(t) < 2:
        raise ValueError("needs at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")

    # A sample exactly on the level closes the crossing, so it is counted once
    if direction == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")

    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _line(edges):
    """Least-squares line t_k = t_mid + T*(k - k_mid) through edges numbered 0..n-1."""
    k = np.arange(len(edges)) - (len(edges) - 1) / 2
    period = np.sum(k * (edges - edges.mean())) / np.sum(k * k)
    return edges.mean() + period * k, period


# ----------------------------------------------------------------------------
# Frequency and jitter
# ----------------------------------------------------------------------------
# Edges must be consecutive. Every function below refuses a set of edges
# with an interval more than INTERVAL_SPREAD away from the median, because a
# missed or extra edge would otherwise spread into every figure.

def frequency(edges):
    """Mean frequency in Hz, from the slope of the least-squares line through the edges."""
    _, period = _line(_edges(edges))
    return 1 / period


def tie(edges):
    """Time interval error in s: each edge minus the least-squares line (late is positive)."""
    edges = _edges(edges)
    line, _ = _line(edges)
    return edges - line


def tie_range(edges):
    """Peak-to-peak time interval error in s, every edge against one line."""
    error = tie(edges)
    return float(error.max() - error.min())


def periodic_jitter_pp(edges, per_period):
    """Peak-to-peak of the time interval error averaged edge by edge over whole reference periods, in s.

    per_period is the number of clock edges in a reference period (N). The
    edges must be a whole number of reference periods, at least two, with
    the edge that opens the next period left out.
    """
    edges = _edges(edges)
    if not isinstance(per_period, (int, np.integer)) or isinstance(per_period, bool) or per_period < 2:
        raise ValueError(f"per_period must be an integer of at least 2, got {per_period!r}")
    periods, left = divmod(len(edges), per_period)
    if periods < 2:
        raise ValueError(f"{len(edges)} edges hold {periods} whole reference periods of {per_period} edges, needs 2")
    if left:
        raise ValueError(f"{len(edges)} edges are not a whole number of reference periods of {per_period} edges")
    folded = (edges - edges[0]).reshape(periods, per_period)

    # The clock period is taken from edges a whole reference period apart, so
    # that the periodic part cannot tilt the line that the error is read from
    index = np.arange(periods) - (periods - 1) / 2
    reference = np.sum(index[:, None] * (folded - folded.mean(axis=0))) / (per_period * np.sum(index * index))
    mean = folded.mean(axis=0) - reference / per_period * np.arange(per_period)
    return float(mean.max() - mean.min())


def spur_dbc(edges, f_offset, harmonics=3):
    """Phase-modulation sideband at f_offset from the carrier, in dBc."""
    edges = _edges(edges)
    f_offset = _scalar(f_offset, "f_offset")
    if f_offset <= 0:
        raise ValueError(f"f_offset must be positive, got {f_offset}")
    if not isinstance(harmonics, (int, np.integer)) or isinstance(harmonics, bool) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")
    # Allow rounding, so that a window of exactly two periods passes
    span = edges[-1] - edges[0]
    if span * f_offset < 2 * (1 - 1e-9):
        raise ValueError(f"edges span {span:.4g} s, under 2 periods of {f_offset:.4g} Hz")
    f_c = frequency(edges)

    # The edges sample the phase at f_c, so a harmonic at or above f_c/2 aliases onto the others
    if harmonics * f_offset >= f_c / 2:
        raise ValueError(f"harmonic {harmonics} of {f_offset:.4g} Hz is not below half the clock ({f_c:.4g} Hz)")

    # tie_k = c0 + c1*t_k + sum_h (a_h cos(2 pi h f t_k) + b_h sin(2 pi h f t_k))
    error = tie(edges)
    since = edges - edges[0]
    columns = [np.ones_like(since), 2 * since / span - 1]
    for h in range(1, harmonics + 1):
        angle = 2 * np.pi * h * f_offset * since
        columns += [np.cos(angle), np.sin(angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), error, rcond=None)
    a_1, b_1 = fit[2], fit[3]

    # beta = 2 pi f_c A, sideband = 20 log10(beta / 2)
    amplitude = np.hypot(a_1, b_1)
    if amplitude == 0:
        return -np.inf
    beta = 2 * np.pi * f_c * amplitude
    return float(20 * np.log10(beta / 2))
