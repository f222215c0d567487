# ============================================================================
# lock_figures.py                   Figures of the loop bench's locked runs
# ============================================================================

import numbers

import numpy as np

from . import measure

FINAL_SAMPLES = 8           # samples averaged for the final error
GAP_PERIODS   = 1.5         # longest clk_out gap, in periods of the target
NO_CURRENT    = 1e-9        # A, mean supply current taken as none


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name, least=1):
    values = measure._vector(values, name)
    if len(values) < least:
        raise ValueError(f"{name} needs at least {least} values, has {len(values)}")
    return values


def _waveform(time, values, name):
    time = _vector(time, "time", 2)
    values = _vector(values, name, 2)
    if len(time) != len(values):
        raise ValueError(f"{len(time)} time points against {len(values)} points of {name}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, values


def _number(value, name, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be {'positive and ' if positive else ''}finite, got {value}")
    return value


def _count(value, name, least):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


# ----------------------------------------------------------------------------
# Output clock
# ----------------------------------------------------------------------------

def clock_figures(time, clk_out, vdd, start, periods, f_ref, target):
    """Spur, jitter and frequency offset of clk_out over the whole reference periods from start on."""
    time, clk_out = _waveform(time, clk_out, "clk_out")
    vdd = _number(vdd, "vdd")
    start = _number(start, "start", positive=False)
    periods = _count(periods, "periods", 2)
    f_ref = _number(f_ref, "f_ref")
    target = _number(target, "target")
    per_period = round(target / f_ref)
    if per_period < 2 or abs(target / f_ref - per_period) > 1e-9 * per_period:
        raise ValueError(f"target {target:.6g} Hz is not a whole multiple of at least 2 of f_ref {f_ref:.6g} Hz")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s is outside the run, {time[0]:.6g} to {time[-1]:.6g} s")

    # dead or stopped output
    edges = measure.crossings(time, clk_out, 0.5 * vdd, "rise")
    edges = edges[edges >= start]
    if not len(edges):
        raise ValueError(f"clk_out has no rising edge after {start * 1e9:.3f} ns")
    bounds = np.r_[start, edges, time[-1]]
    gaps = np.diff(bounds)
    worst = int(np.argmax(gaps))
    if gaps[worst] > GAP_PERIODS / target:
        raise ValueError(f"clk_out has no rising edge from {bounds[worst] * 1e9:.3f} to {bounds[worst + 1] * 1e9:.3f} ns")
    least = int(np.floor((time[-1] - start) * target)) - 1
    if len(edges) < least:
        raise ValueError(f"clk_out has {len(edges)} rising edges after {start * 1e9:.3f} ns, "
                         f"where {least} at least are due at {target:.6g} Hz")

    # whole reference periods, with rounding allowed
    whole = int(np.floor((edges[-1] - edges[0]) * f_ref + 1e-6))
    if whole < periods:
        raise ValueError(f"the window from {start * 1e9:.3f} ns holds {whole} whole reference periods, needs {periods}")
    edges = edges[(edges - edges[0]) * f_ref <= whole + 1e-6]

    # periodic jitter folds the edges of whole periods, without the closing edge
    if len(edges) < whole * per_period:
        raise ValueError(f"clk_out has {len(edges)} rising edges in {whole} reference periods, "
                         f"where {whole * per_period} are due")
    periodic = measure.periodic_jitter_pp(edges[:whole * per_period], per_period)

    # The row bounds the size of the error, and its sign is given apart
    offset = float((measure.frequency(edges) / target - 1) * 1e6)
    return {"spur_dbc": measure.spur_dbc(edges, f_ref), "pj_pp_ps": periodic * 1e12,
            "tie_range_ps": measure.tie_range(edges) * 1e12,
            "freq_offset_ppm": offset, "freq_error_ppm": abs(offset), "clock_periods": whole}


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def power_mw(time, supply_current, vdd, start):
    """Mean supply power in mW from start on. ngspice's i(vdd) is negative while the source delivers power."""
    time, current = _waveform(time, supply_current, "supply current")
    vdd = _number(vdd, "vdd")
    start = _number(start, "start", positive=False)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"the window from {start * 1e9:.3f} ns holds {np.count_nonzero(window)} points, needs 2")
    time, current = time[window], current[window]

    # A supply that is not connected still carries the shunts' picoamperes
    mean = np.trapezoid(current, time) / (time[-1] - time[0])
    if abs(mean) < NO_CURRENT:
        raise ValueError(f"the supply current averages {mean:.3g} A, which is taken as none")
    if mean > 0:
        raise ValueError(f"the supply current averages {mean:.3g} A, so the source takes power instead of delivering it")
    return float(-vdd * mean * 1e3)


# ----------------------------------------------------------------------------
# Held sample against the window
# ----------------------------------------------------------------------------

def window_offset(time, vhold, vref, vhi, vlo, judged):
    """Mean vhold - vref at the instants the window comparator judged, against its thresholds vhi and vlo, in mV.

    window_room_mv is the distance from the mean to the nearer threshold,
    negative when the mean lies outside the window.
    """
    time, vhold = _waveform(time, vhold, "vhold")
    waves = {"vref": vref, "vhi": vhi, "vlo": vlo}
    waves = {name: _waveform(time, values, name)[1] for name, values in waves.items()}
    judged = _vector(judged, "judged instants")
    if not np.all((judged >= time[0]) & (judged <= time[-1])):
        raise ValueError(f"a judged instant lies outside the record, {time[0]:.6g} to {time[-1]:.6g} s")

    vref = np.interp(judged, time, waves["vref"])
    offset = float(np.mean(np.interp(judged, time, vhold) - vref)) * 1e3
    high = float(np.mean(np.interp(judged, time, waves["vhi"]) - vref)) * 1e3
    low = float(np.mean(np.interp(judged, time, waves["vlo"]) - vref)) * 1e3
    return {"settled_offset_mv": offset, "window_hi_mv": high, "window_lo_mv": low,
            "window_room_mv": min(high - offset, offset - low), "offset_samples": len(judged)}


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def correction_sign(error_ps, vctrl):
    """+1 when vctrl first moves against the sign of the start error (down for a positive error), else -1."""
    error_ps = _vector(error_ps, "error_ps", 1)
    vctrl = _vector(vctrl, "vctrl", 2)
    if error_ps[0] == 0:
        raise ValueError("the start error is zero, so it gives no direction to judge")
    step = vctrl[1] - vctrl[0]
    if step == 0:
        raise ValueError("vctrl does not move in the first reference period")
    return int(-np.sign(error_ps[0]) * np.sign(step))


def settled_from(errors, tail):
    """Index of the first sample after which the error stays within tail of its final value.

    The final value is the mean of the last FINAL_SAMPLES samples. An error
    that never settles gives len(errors).
    """
    errors = _vector(errors, "errors", FINAL_SAMPLES)
    tail = _number(tail, "tail")
    final = np.mean(errors[-FINAL_SAMPLES:])
    outside = np.flatnonzero(np.abs(errors - final) >= tail)
    return int(outside[-1] + 1) if len(outside) else 0


def require_window(count, least, what):
    """The number of reference periods in a measurement window, refused when under least."""
    count = _count(count, f"{what}: count", 0)
    least = _count(least, f"{what}: least", 1)
    if count < least:
        raise ValueError(f"{what}: the window holds {count} reference periods, needs {least}")
    return count
