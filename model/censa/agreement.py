# ============================================================================
# agreement.py                      Model against measured phase step response
# ============================================================================

import numpy as np

from . import measure

FINAL_SAMPLES  = 8           # samples averaged for the final value
LEAST_SAMPLES  = 16          # shortest response read
SETTLED_SHARE  = 0.05        # largest tail departure from the final value, share of the step
START_SHARE    = 0.05        # largest gap between the two first samples, share of the step
RISE_FROM      = 0.9         # rise read from 90% of the step left
RISE_TO        = 0.1         # to 10% left


# ----------------------------------------------------------------------------
# One response
# ----------------------------------------------------------------------------
# The rise is the time the phase error takes to fall from 90% to 10% of the
# step, and the overshoot the furthest it goes past the final value after
# that, as a share of the step. The rise follows the closed-loop bandwidth
# and the overshoot the phase margin. Both are read on the response scaled to
# run from 1 at the first sample to 0 at the final value.

def _period(period):
    try:
        period = float(period)
    except (TypeError, ValueError):
        raise ValueError(f"period must be a number, got {period!r}") from None
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive and finite, got {period}")
    return period


def _scaled(errors, name, final=None):
    """The response scaled from 1 at its first sample to 0 at its final value, its step, and the tail's departure.

    Where final is given, as for a step from a settled loop whose lock point
    the step does not move, the response need not settle within its record,
    and its tail is not judged.
    """
    errors = measure._vector(errors, name)
    if len(errors) < LEAST_SAMPLES:
        raise ValueError(f"{name} has {len(errors)} samples, needs {LEAST_SAMPLES}")
    known = final is not None
    final = float(final) if known else float(np.mean(errors[-FINAL_SAMPLES:]))
    if not np.isfinite(final):
        raise ValueError(f"{name}: the final value must be finite, got {final}")
    step = errors[0] - final
    if step == 0:
        raise ValueError(f"{name} starts at its final value, so it holds no step")
    scaled = (errors - final) / step
    if known:
        return scaled, step, 0.0
    tail = float(np.max(np.abs(scaled[-FINAL_SAMPLES:])))
    if tail > SETTLED_SHARE:
        raise ValueError(f"{name} does not settle: its last {FINAL_SAMPLES} samples lie up to {tail:.1%} "
                         f"of the step from their mean, over {SETTLED_SHARE:.0%}")
    return scaled, step, tail


def _crossing(scaled, level, tail=FINAL_SAMPLES):
    """Index, interpolated, at which the scaled response first falls to level before the tail, or None."""
    below = np.flatnonzero(scaled[1:len(scaled) - tail] <= level)
    if not len(below):
        return None
    k = int(below[0]) + 1
    return k - 1 + (scaled[k - 1] - level) / (scaled[k - 1] - scaled[k])


def step_figures(errors, period, name="response", final=None):
    """Rise time (s), overshoot (share of the step) and step of a phase step response sampled once a period.

    final is the value the response settles to where it is known beforehand;
    the overshoot's extreme must then lie inside the record, before its last
    sample.
    """
    period = _period(period)
    scaled, step, tail = _scaled(errors, name, final)
    tail_samples = 0 if final is not None else FINAL_SAMPLES
    start, stop, past = (_crossing(scaled, level, tail_samples) for level in (RISE_FROM, RISE_TO, 0.0))
    if stop is None:
        raise ValueError(f"{name} does not fall to {RISE_TO:.0%} of its step before its last {tail_samples} samples")
    if past is None:
        raise ValueError(f"{name} does not pass its final value before its last {tail_samples} samples")

    # The overshoot must stand clear of the tail, or it is the tail being read
    after = scaled[int(np.ceil(past)):]
    overshoot = float(-np.min(after))
    if overshoot <= 2 * tail:
        raise ValueError(f"{name} overshoots by {overshoot:.1%} of its step, not above twice its tail ({tail:.1%})")
    if final is not None and np.argmin(after) == len(after) - 1:
        raise ValueError(f"{name} is still overshooting at its last sample, so its extreme is not in the record")
    return {"rise": (stop - start) * period, "overshoot": overshoot, "step": float(step)}


# ----------------------------------------------------------------------------
# Two responses
# ----------------------------------------------------------------------------

def step_agreement(measured, predicted, period, finals=None):
    """Rise times (ns), overshoots (%) and their relative differences (%) of two phase step responses.

    Both are the phase error once a reference period, with the same step.
    step_error_pct is the larger of the two differences, each taken against
    the measured response. finals, where given, are the values that the
    measured and the model's responses settle to, known beforehand.
    """
    measured_final, predicted_final = finals if finals is not None else (None, None)
    measured_figures = step_figures(measured, period, "the measured response", measured_final)
    predicted_figures = step_figures(predicted, period, "the model's response", predicted_final)
    gap = abs(measured_figures["step"] - predicted_figures["step"])
    if gap > START_SHARE * abs(measured_figures["step"]):
        raise ValueError(f"the two responses start {gap:.4g} apart, over {START_SHARE:.0%} of the measured step")

    rise_error = abs(predicted_figures["rise"] / measured_figures["rise"] - 1) * 100
    overshoot_error = abs(predicted_figures["overshoot"] / measured_figures["overshoot"] - 1) * 100
    return {"measured_rise_ns": measured_figures["rise"] * 1e9, "model_rise_ns": predicted_figures["rise"] * 1e9,
            "measured_overshoot_pct": measured_figures["overshoot"] * 100,
            "model_overshoot_pct": predicted_figures["overshoot"] * 100,
            "rise_error_pct": rise_error, "overshoot_error_pct": overshoot_error,
            "step_error_pct": max(rise_error, overshoot_error)}
