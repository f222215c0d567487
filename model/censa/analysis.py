# ============================================================================
# analysis.py                       Loop figures from the fitted model
# ============================================================================

import dataclasses

import numpy as np

from . import model, setting

TAIL = 0.3e-12                       # settled within this of the final error
STEP = 10e-12                        # phase step of the step responses
LOCKED_PERIODS = 1000                # periods over which f_out is compared with N f_ref


@dataclasses.dataclass
class Point:
    """The loop at one N: the band it calibrates to and its linearised figures."""

    n: int
    band: int
    distance: int
    vctrl: float
    kvco: float                      # Hz/V
    gm: int
    win: int
    gain: float                      # C per cycle at the lock point, for the gm code
    kpd: float                       # held mV per ps at the lock point, signed
    window_ps: float                 # half-window referred to phase
    response: model.Response


def linear(fit, n, band, vctrl, gm):
    """Loop gain in C per cycle, K_vco, K_pd in mV/ps and the linearised response at one band and gm code."""
    p = fit.parameters
    f0 = n * model.F_REF
    detector = p.detector(f0)
    lock = detector.lock_phase(p.sign)
    gain = detector.slope(lock) * p.gm_ratio[gm] / p.gm_ratio[detector.code]
    kvco = p.ring.gain(band, vctrl)
    held_slope = (detector.held_at(lock + 0.004) - detector.held_at(lock - 0.004)) / 0.008
    matrices = model.period_matrices(p.filter, detector.pulse_delay, detector.pulse_width)
    return gain, kvco, held_slope * f0 * 1e-9, model.response(gain, kvco, matrices)


def operating_point(fit, n, vdd=None):
    """Band, vctrl and linearised response at N, with the table's loop setting."""
    from . import loop_setting

    band, vctrl = setting.calibrated_band(fit.parameters.ring, n, fit.tune_taps, vdd=vdd)
    gm, win = setting.loop_setting(n, band)
    gain, kvco, kpd, response = linear(fit, n, band, vctrl, gm)
    return Point(n=n, band=band, distance=band - loop_setting.BAND_TYPICAL[n], vctrl=vctrl, kvco=kvco, gm=gm, win=win,
                 gain=gain, kpd=kpd, window_ps=fit.windows[win] * 1e3 / abs(kpd) if kpd else float("nan"),
                 response=response)


def points(fit, vdd=None):
    return [operating_point(fit, n, vdd=vdd) for n in range(setting.LOWEST_N, setting.HIGHEST_N + 1)]


# ----------------------------------------------------------------------------
# Edge-by-edge runs
# ----------------------------------------------------------------------------

def settled_index(errors, tail=TAIL):
    """First edge after which the error stays within tail of zero."""
    outside = np.flatnonzero(np.abs(errors) >= tail)
    return int(outside[-1] + 1) if len(outside) else 0


def step(fit, point, error=STEP, periods=200):
    """The phase step response of the edge-by-edge loop, helper isolated."""
    loop = model.Loop(fit.parameters, point.n, point.band, point.gm).start(point.vctrl, error)
    return loop.run(periods)


def ratio_error_ppm(fit, point, settle=200):
    """f_out against N f_ref over LOCKED_PERIODS after a 10 ps step has settled."""
    trace = step(fit, point, periods=settle + LOCKED_PERIODS)
    cycles = trace.cycles[-1] - trace.cycles[settle]
    periods = len(trace.cycles) - 1 - settle
    return (cycles / (point.n * periods) - 1) * 1e6


def handover(fit, point, leads, periods=300):
    """The helper and sampler together, from a divider edge lead (s) at each given value.

    Returns, for each lead, the final error (s), the helper charge over the
    last 32 periods (C), and whether the last 32 samples lie inside the window.
    """
    rows = []
    for lead in leads:
        loop = model.Loop(fit.parameters, point.n, point.band, point.gm)
        loop.pfd_on = loop.pump_on = True
        trace = loop.start(point.vctrl, lead=lead).run(periods)
        window = point.window_ps * 1e-12
        rows.append((lead, trace.error[-1], float(np.sum(trace.up[-32:]) - np.sum(trace.dn[-32:])),
                     bool(np.all(np.abs(trace.error[-32:]) < window))))
    return rows
