# ============================================================================
# test_agreement.py                 Step response comparison of model and run
# ============================================================================

import dataclasses
import functools

import numpy as np
import pytest

from censa import agreement, analysis, model, snapshot

T_REF = model.T_REF


def ramp(periods, overshoot, step=2.0, final=0.3, length=40):
    """A response that falls by step/periods a period to overshoot past final, and returns to final in 4 periods.

    Its rise is 0.8 periods' worth, exactly.
    """
    fall = 1 - np.arange(int(np.ceil((1 + overshoot) * periods)) + 1) / periods
    fall = np.maximum(fall, -overshoot)
    back = -overshoot * np.array([0.75, 0.5, 0.25])
    scaled = np.r_[fall, back, np.zeros(length)][:length]
    return final + step * scaled


# ----------------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step, final", [(2.0, 0.3), (10.0, 0.0), (-2.0, -1.0)])
def test_rise_and_overshoot_of_a_ramp(step, final):
    found = agreement.step_figures(ramp(10, 0.2, step, final), T_REF)
    assert found["rise"] == pytest.approx(8 * T_REF, rel=1e-9)
    assert found["overshoot"] == pytest.approx(0.2, rel=1e-9)
    assert found["step"] == pytest.approx(step, rel=1e-9)


def test_same_response_agrees():
    found = agreement.step_agreement(ramp(10, 0.2), ramp(10, 0.2), T_REF)
    assert found["step_error_pct"] == 0
    assert found["measured_rise_ns"] == found["model_rise_ns"] == pytest.approx(32, rel=1e-9)
    assert found["measured_overshoot_pct"] == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("periods, overshoot, rise_pct, overshoot_pct", [
    (12, 0.2, 20, 0), (8, 0.2, 20, 0), (10, 0.25, 0, 25), (10, 0.15, 0, 25), (15, 0.3, 50, 50)])
def test_differences_against_the_measured(periods, overshoot, rise_pct, overshoot_pct):
    found = agreement.step_agreement(ramp(10, 0.2), ramp(periods, overshoot), T_REF)
    assert found["rise_error_pct"] == pytest.approx(rise_pct, abs=1e-9)
    assert found["overshoot_error_pct"] == pytest.approx(overshoot_pct, abs=1e-9)
    assert found["step_error_pct"] == pytest.approx(max(rise_pct, overshoot_pct), abs=1e-9)


def test_period_scales_the_rise():
    assert agreement.step_agreement(ramp(10, 0.2), ramp(10, 0.2), 2 * T_REF)["model_rise_ns"] == pytest.approx(64)


# ----------------------------------------------------------------------------
# Responses that cannot be read
# ----------------------------------------------------------------------------

def ringing(length=40):
    return 0.3 + 2.0 * np.cos(np.pi * np.arange(length) / 6)


def decay(length=60):
    return 0.3 + 2.0 * 0.7 ** np.arange(length)


def tail_noise(size, overshoot=0.2):
    response = ramp(10, overshoot, length=60)
    response[-8:] += size * 2.0 * np.array([1, -1, 1, -1, 1, -1, 1, -1])
    return response


BAD_STEP = {
    "too short":            ramp(10, 0.2)[:15],
    "ends in the fall":     ramp(10, 0.2)[:17],
    "ends in the overshoot": ramp(10, 0.2, length=22),
    "never settles":        ringing(),
    "no overshoot":         decay(),
    "falls in the tail":    np.r_[np.full(20, 2.3), np.full(8, 0.3)],
    "noisy tail":           tail_noise(0.06),
    "overshoot in noise":   tail_noise(0.04, overshoot=0.06),
    "flat":                 np.full(30, 0.3),
    "nan":                  np.r_[ramp(10, 0.2)[:20], np.nan, ramp(10, 0.2)[21:]],
    "inf":                  np.r_[np.inf, ramp(10, 0.2)[1:]],
    "text":                 ["late"] * 40,
    "two dimensions":       ramp(10, 0.2).reshape(2, 20),
    "missing":              None,
}


@pytest.mark.parametrize("name", BAD_STEP)
def test_unreadable_response_is_refused(name):
    with pytest.raises(ValueError):
        agreement.step_figures(BAD_STEP[name], T_REF)
    with pytest.raises(ValueError):
        agreement.step_agreement(BAD_STEP[name], ramp(10, 0.2), T_REF)
    with pytest.raises(ValueError):
        agreement.step_agreement(ramp(10, 0.2), BAD_STEP[name], T_REF)


def test_tail_noise_within_limit_is_read():
    assert agreement.step_figures(tail_noise(0.04), T_REF)["overshoot"] == pytest.approx(0.2, abs=0.05)


@pytest.mark.parametrize("period", [0, -T_REF, np.nan, "4 ns", None])
def test_bad_period_is_refused(period):
    with pytest.raises(ValueError):
        agreement.step_agreement(ramp(10, 0.2), ramp(10, 0.2), period)


def test_different_starts_are_refused():
    with pytest.raises(ValueError, match="start"):
        agreement.step_agreement(ramp(10, 0.2, step=2.0), ramp(10, 0.2, step=2.2), T_REF)


# ----------------------------------------------------------------------------
# Wrong models against the kept typical fit
# ----------------------------------------------------------------------------
# The 'measured' responses come from the edge-by-edge model on the kept fit.
# A model with 0.7 of the detector's charge lowers the bandwidth (the rise
# grows by about 30%), and one with three times C2 lowers the phase margin
# (the overshoot grows by about 30%).

PERIODS = 100


def wrong(parameters, name):
    if name == "charge":
        return dataclasses.replace(parameters, detectors=tuple(dataclasses.replace(item, charge=0.7 * item.charge)
                                                               for item in parameters.detectors))
    if name == "c2":
        return dataclasses.replace(parameters, filter=dataclasses.replace(parameters.filter, c2=3 * parameters.filter.c2))
    return parameters


@functools.cache
def response(corner, name, step):
    fit, vdd = snapshot.load(corner)
    point = analysis.operating_point(fit, 32, vdd)
    loop = model.Loop(wrong(fit.parameters, name), 32, point.band, point.gm)
    return loop.start(point.vctrl, step).run(PERIODS).error


@pytest.mark.parametrize("step", [2e-12, 10e-12])
def test_model_against_itself(step):
    assert agreement.step_agreement(response("typical", "right", step), response("typical", "right", step),
                                    T_REF)["step_error_pct"] < 0.01


# typical, 2 ps: 31.7% (rise) and 33.9% (overshoot); 10 ps: 27.1% and 26.1%
@pytest.mark.parametrize("name", ["charge", "c2"])
@pytest.mark.parametrize("step", [2e-12, 10e-12])
def test_wrong_model_fails(name, step):
    found = agreement.step_agreement(response("typical", "right", step), response("typical", name, step), T_REF)
    assert found["step_error_pct"] > 20


def test_wrong_model_moves_the_figure_it_should():
    right, charge, c2 = (response("typical", name, 2e-12) for name in ("right", "charge", "c2"))
    assert agreement.step_agreement(right, charge, T_REF)["rise_error_pct"] > 20
    assert agreement.step_agreement(right, c2, T_REF)["overshoot_error_pct"] > 20


def test_model_before_it_settles_is_refused():
    with pytest.raises(ValueError, match="settle|fall|pass"):
        agreement.step_agreement(response("typical", "right", 2e-12)[:20], response("typical", "right", 2e-12), T_REF)


# ----------------------------------------------------------------------------
# A step whose final value is known beforehand
# ----------------------------------------------------------------------------
# A reference step taken by a settled loop returns it to the lock point it
# had, so the record need only hold the rise and the overshoot's extreme.

def test_known_final_reads_an_unsettled_record():
    whole = ramp(10, 0.2, 2.0, 0.3, 40)
    found = agreement.step_figures(whole[:16], T_REF, final=0.3)
    assert found["rise"] == pytest.approx(8 * T_REF, rel=1e-9)
    assert found["overshoot"] == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(ValueError, match="settle"):
        agreement.step_figures(whole[:16], T_REF)


def test_known_final_refuses_a_record_still_overshooting():
    with pytest.raises(ValueError, match="still overshooting"):
        agreement.step_figures(ramp(15, 0.2, 2.0, 0.3, 40)[:19], T_REF, final=0.3)


@pytest.mark.parametrize("name, fails", [("right", False), ("charge", True), ("c2", True)])
def test_short_small_step_with_known_finals(name, fails):
    measured = response("typical", "right", 2e-12)[:40] + 0.05e-12
    found = agreement.step_agreement(measured, response("typical", name, 2e-12)[:40], T_REF, finals=(0.05e-12, 0.0))
    assert (found["step_error_pct"] > 20) == fails


@pytest.mark.parametrize("name", ["charge", "c2"])
def test_wrong_model_on_the_settling_runs_record_is_not_passed(name):
    """Over the 30 periods that the settling run keeps after its 2 ps step, a wrong model scores over 20% or is refused."""
    measured = response("typical", "right", 2e-12)[:30] + 0.05e-12
    try:
        found = agreement.step_agreement(measured, response("typical", name, 2e-12)[:30], T_REF, finals=(0.05e-12, 0.0))
    except ValueError as error:
        assert "still overshooting" in str(error)
    else:
        assert found["step_error_pct"] > 20
