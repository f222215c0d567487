# ============================================================================
# test_analysis.py                  Linearised loop against a known z-domain loop
# ============================================================================

import math

import numpy as np
import pytest

from censa import analysis, blocks, model, setting

F0      = 8e9
KVCO    = 3.3e9
SLOPE   = 3e-14                      # C per cycle at code 3
HELD    = 0.1                        # V, peak of the held sine
DELAY   = 50e-12
WIDTH   = 375e-12
VCTRL   = np.array([0.15, 0.2375, 0.325, 0.4125, 0.5])
GM_RATIO = {0: 0.35, 1: 0.5, 2: 0.7, 3: 1.0}
WINDOWS  = {0: 0.05, 1: 0.076, 2: 0.11, 3: 0.156}


def synthetic_fit(filter_=model.Filter(2e3, 32e-12, 1.5e-12), lock=0.3, polarity=-1):
    """Linear ring bands 6.5% apart and a sine detector, so every slope is known exactly.

    polarity is the sign of the charge against the held value: +1 where
    charge flows into vctrl while vhold is above vref.
    """
    ring = model.Ring({band: (VCTRL, F0 * (1 + 0.065 * (band - 9)) + KVCO * (VCTRL - 0.325)) for band in range(16)})
    phase = np.linspace(0, 1, 256, endpoint=False)
    shape = np.sin(2 * np.pi * (phase - lock))
    detector = model.Detector(f_ring=F0, code=3, phase=phase, charge=-SLOPE / (2 * np.pi) * shape, held=-polarity * HELD * shape,
                              kick=np.zeros(256), pulse_delay=DELAY, pulse_width=WIDTH)
    parameters = model.Parameters(ring=ring, detectors=(detector,), gm_ratio=GM_RATIO, filter=filter_,
                                  helper=model.Helper(300e-12, 300e-12, 2e-4, 2e-4, 0.0), divider_phase=0.1, sign=-1)
    return blocks.Fit(parameters=parameters, charge_per_volt={3: 1e-14}, windows=WINDOWS, tune_taps=(0.2, 0.44),
                      sweeps={32: (9, 0.325, 0.0)}, c2_c1_pct=100 * filter_.c2 / filter_.c1)


# ----------------------------------------------------------------------------
# The sampled loop, written out by hand
# ----------------------------------------------------------------------------
# A unit charge into vctrl gives v2(t) = 1/Ct + C1/(C2 Ct) exp(-t/tau), with
# Ct = C1 + C2 and tau = R C1 C2 / Ct. Spread over a pulse of WIDTH from DELAY
# and integrated over reference period n, that is g[0] for the first period
# and Ct^-1 T + k r^n after it, with r = exp(-T/tau). The ring's phase moves
# by K_vco times the integral, so
#     L(z) = -G K_vco (g0 + (T/Ct)/(z - 1) + k r/(z - r)) / (z - 1)

def taps(filter_):
    r, c1, c2 = filter_.r, filter_.c1, filter_.c2
    period = model.T_REF
    total = c1 + c2
    tau = r * c1 * c2 / total
    a0, a1 = 1 / total, c1 / (c2 * total)
    fall = 1 - math.exp(-WIDTH / tau)
    first = (a0 * (period - DELAY - WIDTH / 2) + a1 * tau / WIDTH * (WIDTH - tau * fall)
             + a1 * tau**2 / WIDTH * fall * (1 - math.exp(-(period - DELAY - WIDTH) / tau)))
    decay = math.exp(-period / tau)
    k = a1 * tau**2 / WIDTH * (math.exp((DELAY + WIDTH) / tau) - math.exp(DELAY / tau)) * (1 - decay)
    return first, a0 * period, k, decay


def loop_gain(f, gain, filter_):
    first, ramp, k, decay = taps(filter_)
    z = np.exp(2j * np.pi * np.asarray(f, float) * model.T_REF)
    return -gain * KVCO * (first + ramp / (z - 1) + k * decay / (z - decay)) / (z - 1)


def first_below(function, low=1e4, high=0.999 * model.F_REF / 2):
    """The lowest frequency at which function(f) turns true, on a fine grid and then by bisection."""
    grid = np.geomspace(low, high, 20000)
    index = int(np.flatnonzero(function(grid))[0])
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if function(np.array([middle]))[0] else (middle, high)
    return math.sqrt(low * high)


def expected(gain, filter_):
    """Bandwidth, crossover (Hz) and phase margin (degrees) of the hand-written loop."""
    bandwidth = first_below(lambda f: np.abs(loop_gain(f, gain, filter_) / (1 + loop_gain(f, gain, filter_)))
                            < 1 / math.sqrt(2))
    crossover = first_below(lambda f: np.abs(loop_gain(f, gain, filter_)) < 1)
    margin = 180 + math.degrees(np.angle(loop_gain(crossover, gain, filter_)))
    return bandwidth, crossover, margin


# The model reads its figures on a grid 0.3% apart, so 1% and 0.3 degrees
# stay well inside the 5% and 2 degrees that must be caught
BANDWIDTH_REL = 0.01
MARGIN_ABS    = 0.3


# ----------------------------------------------------------------------------
# Hand-written loop
# ----------------------------------------------------------------------------

def test_taps_match_the_period_matrices():
    filter_ = model.Filter(2e3, 32e-12, 1.5e-12)
    a, b, c, d = model.period_matrices(filter_, DELAY, WIDTH)
    first, ramp, k, decay = taps(filter_)
    for n in (1, 2, 5, 20):
        assert c @ np.linalg.matrix_power(a, n - 1) @ b == pytest.approx(ramp + k * decay**n, rel=1e-6)
    assert d == pytest.approx(first, rel=1e-6)


# ----------------------------------------------------------------------------
# Linearised response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.5, 1.0, 2.0])
@pytest.mark.parametrize("c2", [1.5e-12, 4.5e-12])
def test_response_against_the_hand_written_loop(scale, c2):
    filter_ = model.Filter(2e3, 32e-12, c2)
    gain = -SLOPE * scale
    response = model.response(gain, KVCO, model.period_matrices(filter_, DELAY, WIDTH))
    bandwidth, crossover, margin = expected(gain, filter_)

    assert response.bandwidth == pytest.approx(bandwidth, rel=BANDWIDTH_REL)
    assert response.crossover == pytest.approx(crossover, rel=BANDWIDTH_REL)
    assert response.margin == pytest.approx(margin, abs=MARGIN_ABS)


# At 10 and 15 times the gain the open loop crosses unity near 60 and 86 MHz,
# while the closed loop stays above -3 dB up to f_ref/2
@pytest.mark.parametrize("scale, message", [(10, "-3 dB"), (15, "-3 dB"), (50, "-3 dB|unity")])
def test_response_refuses_a_loop_without_a_corner(scale, message):
    matrices = model.period_matrices(model.Filter(2e3, 32e-12, 1.5e-12), DELAY, WIDTH)
    with pytest.raises(ValueError, match=message):
        model.response(-SLOPE * scale, KVCO, matrices)


# ----------------------------------------------------------------------------
# Loop at a band and gm code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gm", [0, 1, 2])
@pytest.mark.parametrize("c2", [1.5e-12, 4.5e-12])
def test_linear_at_a_gm_code(gm, c2):
    fit = synthetic_fit(model.Filter(2e3, 32e-12, c2))
    gain, kvco, kpd, response = analysis.linear(fit, 32, 9, 0.325, gm)
    bandwidth, crossover, margin = expected(-SLOPE * GM_RATIO[gm], fit.parameters.filter)

    assert gain == pytest.approx(-SLOPE * GM_RATIO[gm], rel=1e-3)
    assert kvco == pytest.approx(KVCO, rel=1e-6)
    assert kpd == pytest.approx(2 * math.pi * HELD * F0 * 1e-9, rel=1e-3)
    assert response.bandwidth == pytest.approx(bandwidth, rel=BANDWIDTH_REL)
    assert response.crossover == pytest.approx(crossover, rel=BANDWIDTH_REL)
    assert response.margin == pytest.approx(margin, abs=MARGIN_ABS)


def test_operating_point():
    fit = synthetic_fit()
    band, vctrl = setting.calibrated_band(fit.parameters.ring, 32, fit.tune_taps)
    gm, win = setting.loop_setting(32, band)
    assert (band, gm) == (9, 2), "the loop table no longer gives gm code 2 at N = 32 on its typical band"

    point = analysis.operating_point(fit, 32)
    kpd = 2 * math.pi * HELD * F0 * 1e-9
    bandwidth, crossover, margin = expected(-SLOPE * GM_RATIO[gm], fit.parameters.filter)

    assert (point.band, point.distance, point.gm, point.win) == (9, 0, gm, win)
    assert point.vctrl == pytest.approx(0.325, abs=1e-6)
    assert point.kpd == pytest.approx(kpd, rel=1e-3)
    assert point.window_ps == pytest.approx(WINDOWS[win] * 1e3 / kpd, rel=1e-3)
    assert point.response.bandwidth == pytest.approx(bandwidth, rel=BANDWIDTH_REL)
    assert point.response.margin == pytest.approx(margin, abs=MARGIN_ABS)


def test_window_in_time_holds_either_polarity():
    # the same loop with the held value reversed: K_pd changes sign, the window referred to time does not
    before = analysis.operating_point(synthetic_fit(polarity=-1), 32)
    after = analysis.operating_point(synthetic_fit(polarity=1), 32)
    assert after.kpd == pytest.approx(-before.kpd, rel=1e-9) and after.kpd < 0
    assert after.window_ps == pytest.approx(before.window_ps, rel=1e-9) and after.window_ps > 0
    assert after.response.bandwidth == pytest.approx(before.response.bandwidth, rel=1e-9)


def test_half_crossover_margin_is_far_off():
    """The test above can tell the margin at the crossover from that at half of it."""
    filter_ = model.Filter(2e3, 32e-12, 1.5e-12)
    _, crossover, margin = expected(-SLOPE * GM_RATIO[1], filter_)
    half = 180 + math.degrees(np.angle(loop_gain(crossover / 2, -SLOPE * GM_RATIO[1], filter_)))
    assert abs(half - margin) > 2


# ----------------------------------------------------------------------------
# Edge-by-edge runs
# ----------------------------------------------------------------------------

def test_settled_index():
    assert analysis.settled_index(np.array([3.0, -1.0, 0.2, -0.1, 0.0]) * 1e-12) == 2
    assert analysis.settled_index(np.array([0.1, 0.0]) * 1e-12) == 0


def test_small_step_follows_the_hand_written_loop():
    """A 0.2 ps step against the impulse response of the closed hand-written loop."""
    fit = synthetic_fit()
    point = analysis.operating_point(fit, 32)
    trace = analysis.step(fit, point, error=0.2e-12, periods=80)

    first, ramp, k, decay = taps(fit.parameters.filter)
    gain = -SLOPE * GM_RATIO[point.gm]
    error, charges = [0.2e-12 * F0], []
    for n in range(79):
        charges.append(gain * error[-1])
        integral = first * charges[-1] + sum(q * (ramp + k * decay**(n - m)) for m, q in enumerate(charges[:-1]))
        error.append(error[-1] + KVCO * integral)
    assert np.max(np.abs(trace.error - np.array(error) / F0)) < 0.01 * 0.2e-12

