# ============================================================================
# jitter.py                         Integrated jitter from phase noise
# ============================================================================
# Each noise source is a single-sideband phase noise L(f) in dBc/Hz at the
# output carrier, or a spectrum that the loop shapes first:
#
#   reference path, sampler:   L_out(f) = L_in(f) |H(f)|^2,   H = L/(1 + L)
#   ring:                      L_out(f) = L_ring(f) |1 - H(f)|^2
#
# with L(z) the model's open loop (model.open_loop). The phase variance is
# twice the integral of L over the band, and the rms jitter is its square
# root over 2 pi f_carrier:
#
#   sigma_t = sqrt(2 * integral of 10^(L/10) df) / (2 pi f_c)
#
# Between the given frequencies L is taken straight in log-log axes, so a
# power law such as 1/f^2 integrates exactly.

import numpy as np

from . import model

F_LOW = 100e3                        # the specification's band, at 8 GHz
F_HIGH = model.F_REF / 2             # 125 MHz, the reference's Nyquist frequency


def integral(frequencies, density, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a positive density (per Hz) from f_low to f_high, piecewise power law between the points."""
    f = np.asarray(frequencies, float)
    s = np.asarray(density, float)
    if np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies must rise and be positive, and the density must be positive")
    if f_low < f[0] * (1 - 1e-12) or f_high > f[-1] * (1 + 1e-12) or f_low >= f_high:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz lies outside the spectrum's {f[0]:g} to {f[-1]:g} Hz")
    # the band's ends as points of their own
    inside = (f > f_low) & (f < f_high)
    ends = np.interp(np.log([f_low, f_high]), np.log(f), np.log(s))
    f = np.r_[f_low, f[inside], f_high]
    s = np.r_[np.exp(ends[0]), s[inside], np.exp(ends[1])]
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)          # s = s0 (f/f0)^slope
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, l_dbc_hz, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s of a single-sideband phase noise L(f) in dBc/Hz, integrated from f_low to f_high."""
    variance = 2 * integral(frequencies, 10 ** (np.asarray(l_dbc_hz, float) / 10), f_low, f_high)
    return np.sqrt(variance) / (2 * np.pi * f_carrier)


def closed_loop(frequencies, gain, kvco, matrices):
    """H(f) = L/(1 + L) of the model's sampled loop, the transfer from the reference's phase to the output's."""
    loop = model.open_loop(frequencies, gain, kvco, matrices)
    return loop / (1 + loop)


def shaped(l_dbc_hz, transfer):
    """A source's phase noise at the output, in dBc/Hz, through a transfer given at the same frequencies."""
    return np.asarray(l_dbc_hz, float) + 20 * np.log10(np.maximum(np.abs(transfer), 1e-30))
