# ============================================================================
# test_measure.py                   Clock measurements on synthetic clocks
# ============================================================================

import math

import numpy as np
import pytest

from censa import measure

F_CLOCK = 8.0e9
F_REF   = 250e6
STEP    = 0.25e-12
VDD     = 0.7


def waveform(rise, fall, edge=20e-12):
    """Clock sampled every STEP with straight 20 ps edges centred on the given times."""
    knots = np.column_stack([rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]).ravel()
    levels = np.tile([0, VDD, VDD, 0], len(rise))
    t = np.arange(knots[0] - 50e-12, knots[-1] + 50e-12, STEP)
    return t, np.interp(t, knots, levels)


def modulated(amplitude, cycles=12):
    """8 GHz rising edges with cosine phase modulation at 250 MHz, over a window symmetric about its peak."""
    half = 16 * cycles
    k = np.arange(-half, half + 1)
    return 20e-9 + k / F_CLOCK + amplitude * np.cos(2 * np.pi * F_REF * k / F_CLOCK)


def sideband(amplitude):
    return 20 * math.log10(math.pi * F_CLOCK * amplitude)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

RAMP_T = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
RAMP_V = [0.0, 1.0, 2.0, 1.0, 0.0, 2.0]


def test_crossings_of_ramp():
    assert measure.crossings(RAMP_T, RAMP_V, 1.5) == pytest.approx([1.5, 4.75], abs=1e-15)
    assert measure.crossings(RAMP_T, RAMP_V, 1.5, "fall") == pytest.approx([2.5], abs=1e-15)


def test_crossing_on_a_sample_counts_once():
    assert measure.crossings(RAMP_T, RAMP_V, 1.0, "rise") == pytest.approx([1.0, 4.5], abs=1e-15)
    assert measure.crossings(RAMP_T, RAMP_V, 1.0, "fall") == pytest.approx([3.0], abs=1e-15)


def test_no_crossing():
    assert len(measure.crossings(RAMP_T, RAMP_V, 2.5)) == 0


def test_crossings_of_sampled_clock():
    rise = modulated(0.1e-12, cycles=2)
    fall = rise + 0.5 / F_CLOCK
    t, v = waveform(rise, fall)

    assert measure.crossings(t, v, VDD / 2, "rise") == pytest.approx(rise, abs=1e-18)
    assert measure.crossings(t, v, VDD / 2, "fall") == pytest.approx(fall, abs=1e-18)


BAD_CROSSINGS = {
    "unequal lengths":  (RAMP_T, RAMP_V[:-1], 1.5, "rise"),
    "one point":        ([0.0], [1.0], 0.5, "rise"),
    "nan in waveform":  (RAMP_T, [0.0, 1.0, np.nan, 1.0, 0.0, 2.0], 1.5, "rise"),
    "inf in time":      ([0.0, 1.0, 2.0, 3.0, 4.0, np.inf], RAMP_V, 1.5, "rise"),
    "time repeated":    ([0.0, 1.0, 1.0, 3.0, 4.0, 5.0], RAMP_V, 1.5, "rise"),
    "time backwards":   (RAMP_T[::-1], RAMP_V, 1.5, "rise"),
    "bad direction":    (RAMP_T, RAMP_V, 1.5, "up"),
    "nan level":        (RAMP_T, RAMP_V, np.nan, "rise"),
    "text level":       (RAMP_T, RAMP_V, "half", "rise"),
    "text waveform":    (RAMP_T, ["0", "1", "x", "1", "0", "2"], 1.5, "rise"),
    "two dimensions":   (np.reshape(RAMP_T, (2, 3)), np.reshape(RAMP_V, (2, 3)), 1.5, "rise"),
}


@pytest.mark.parametrize("name", BAD_CROSSINGS)
def test_crossings_bad_input(name):
    with pytest.raises(ValueError):
        measure.crossings(*BAD_CROSSINGS[name])


# ----------------------------------------------------------------------------
# Frequency and time interval error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f", [8.0e9, 4.0e9])
def test_frequency_of_exact_clock(f):
    edges = 2e-9 + np.arange(400) / f
    assert measure.frequency(edges) == pytest.approx(f, rel=1e-9)
    assert measure.frequency(list(edges[:3])) == pytest.approx(f, rel=1e-9)


@pytest.mark.parametrize("start", [0, 17])
def test_tie_sign_and_size(start):
    offset = np.zeros(20)
    offset[start:start + 3] = [0.4e-12, -0.8e-12, 0.4e-12]
    edges = 1e-9 + np.arange(20) / F_CLOCK + offset

    assert measure.tie(edges) == pytest.approx(offset, abs=1e-18)
    assert measure.frequency(edges) == pytest.approx(F_CLOCK, rel=1e-9)


def test_tie_removes_offset_and_period():
    edges = 7e-9 + np.arange(50) / 7.25e9
    assert np.max(np.abs(measure.tie(edges))) < 1e-20


@pytest.mark.parametrize("early, late", [(1.0, 0.25), (0.25, 1.0)])
def test_tie_range_worst_early_or_late(early, late):
    pattern = np.array([0.4e-12, -0.8e-12, 0.4e-12])
    offset = np.zeros(40)
    offset[2:5] = early * pattern
    offset[34:37] = late * pattern
    edges = 1e-9 + np.arange(40) / F_CLOCK + offset

    assert measure.tie_range(edges) == pytest.approx(1.2e-12, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Periodic jitter
# ----------------------------------------------------------------------------

PER_PERIOD = 32
SAWTOOTH = 2e-12 * (np.arange(PER_PERIOD) / (PER_PERIOD - 1) - 0.5)
SINE = 1e-12 * np.sin(2 * np.pi * np.arange(PER_PERIOD) / PER_PERIOD)


def jittered(periodic, rms, periods, seed, ppm=3.0, first=0):
    """Edges of whole reference periods with a periodic part at F_REF and white jitter, from the first'th edge of a period."""
    k = np.arange(first, first + periods * PER_PERIOD)
    white = rms * np.random.default_rng(seed).standard_normal(len(k))
    return 20e-9 + k / (F_CLOCK * (1 + ppm * 1e-6)) + periodic[k % PER_PERIOD] + white


@pytest.mark.parametrize("amplitude", [0.1e-12, 0.2e-12])
def test_periodic_jitter_of_modulated_clock(amplitude):
    edges = modulated(amplitude)[:-1]
    assert measure.periodic_jitter_pp(edges, PER_PERIOD) == pytest.approx(2 * amplitude, rel=1e-6, abs=0)


@pytest.mark.parametrize("periods", [2, 16, 64])
@pytest.mark.parametrize("first", [0, 11])
def test_periodic_jitter_of_noiseless_sawtooth(periods, first):
    edges = jittered(SAWTOOTH, 0.0, periods, 0, first=first)
    assert measure.periodic_jitter_pp(edges, PER_PERIOD) == pytest.approx(2e-12, rel=1e-6, abs=0)


# The folded mean keeps rms/sqrt(periods) of the white jitter, so each
# tolerance is five times that
@pytest.mark.parametrize("periodic", [SAWTOOTH, SINE], ids=["sawtooth", "sine"])
@pytest.mark.parametrize("periods, seed", [(16, 1), (64, 2)])
def test_periodic_part_under_white_jitter(periodic, periods, seed):
    edges = jittered(periodic, 0.2e-12, periods, seed)
    tolerance = 5 * 0.2e-12 / math.sqrt(periods)

    assert measure.periodic_jitter_pp(edges, PER_PERIOD) == pytest.approx(2e-12, abs=tolerance)
    assert measure.tie_range(edges) > 2.5e-12


@pytest.mark.parametrize("periodic", [SAWTOOTH, SINE], ids=["sawtooth", "sine"])
@pytest.mark.parametrize("wrong", [31, 33])
def test_wrong_fold_misses_the_periodic_part(periodic, wrong):
    periods = 16
    edges = jittered(periodic, 0.2e-12, periods, 1)
    within = edges[:len(edges) // wrong * wrong]
    assert abs(measure.periodic_jitter_pp(within, wrong) - 2e-12) > 5 * 0.2e-12 / math.sqrt(periods)


@pytest.mark.parametrize("rms", [0.4e-12, 0.5e-12])
@pytest.mark.parametrize("periods, seed", [(16, 3), (64, 4)])
def test_white_jitter_alone(rms, periods, seed):
    edges = jittered(np.zeros(PER_PERIOD), rms, periods, seed)

    # about 4 rms/sqrt(periods), the range of 32 means of white jitter
    assert measure.periodic_jitter_pp(edges, PER_PERIOD) < 8 * rms / math.sqrt(periods)
    assert measure.periodic_jitter_pp(edges, PER_PERIOD) < 1e-12
    assert measure.tie_range(edges) > 2 * 1e-12


BAD_FOLD = {
    "one period":           (jittered(SAWTOOTH, 0.0, 1, 0), PER_PERIOD),
    "one edge short":       (jittered(SAWTOOTH, 0.0, 4, 0)[:-1], PER_PERIOD),
    "closing edge kept":    (modulated(0.1e-12), PER_PERIOD),
    "zero per period":      (jittered(SAWTOOTH, 0.0, 4, 0), 0),
    "one per period":       (jittered(SAWTOOTH, 0.0, 4, 0), 1),
    "fractional period":    (jittered(SAWTOOTH, 0.0, 4, 0), 32.0),
    "text period":          (jittered(SAWTOOTH, 0.0, 4, 0), "32"),
    "no period":            (jittered(SAWTOOTH, 0.0, 4, 0), None),
    "nan edge":             (np.r_[jittered(SAWTOOTH, 0.0, 4, 0)[:-1], np.nan], PER_PERIOD),
    "inf edge":             (np.r_[np.inf, jittered(SAWTOOTH, 0.0, 4, 0)[1:]], PER_PERIOD),
    "missing edges":        (None, PER_PERIOD),
}


@pytest.mark.parametrize("name", BAD_FOLD)
def test_periodic_jitter_bad_input(name):
    with pytest.raises(ValueError):
        measure.periodic_jitter_pp(*BAD_FOLD[name])


BAD_EDGES = {
    "two edges":        [1e-9, 1.125e-9],
    "none":             [],
    "nan":              [1e-9, np.nan, 1.25e-9, 1.375e-9],
    "inf":              [1e-9, 1.125e-9, np.inf],
    "repeated edge":    [1e-9, 1.125e-9, 1.125e-9, 1.25e-9],
    "backwards":        [1.375e-9, 1.25e-9, 1.125e-9, 1e-9],
    "text":             ["1e-9", "1.125e-9", "late"],
    "two dimensions":   [[1e-9, 1.125e-9], [1.25e-9, 1.375e-9]],
    "missing":          None,
}


@pytest.mark.parametrize("function", [measure.frequency, measure.tie, measure.tie_range,
                                      lambda edges: measure.periodic_jitter_pp(edges, 2)])
@pytest.mark.parametrize("name", BAD_EDGES)
def test_edges_bad_input(function, name):
    with pytest.raises(ValueError):
        function(BAD_EDGES[name])


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, expected", [(0.1e-12, -52.0), (0.2e-12, -46.0)])
def test_spur_of_sampled_clock(amplitude, expected):
    rise = modulated(amplitude)
    t, v = waveform(rise, rise + 0.5 / F_CLOCK)
    edges = measure.crossings(t, v, VDD / 2)

    assert measure.spur_dbc(edges, F_REF) == pytest.approx(expected, abs=0.1)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(sideband(amplitude), abs=0.01)
    assert measure.periodic_jitter_pp(edges[:-1], PER_PERIOD) == pytest.approx(2 * amplitude, rel=0.01, abs=0)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0])
def test_spur_in_window_of_broken_periods(phase):
    k = np.arange(330)
    edges = 1e-9 + k / F_CLOCK + 0.1e-12 * np.sin(2 * np.pi * F_REF * k / F_CLOCK + phase)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(sideband(0.1e-12), abs=0.01)


def test_spur_keeps_harmonics_apart():
    k = np.arange(32 * 12)
    angle = 2 * np.pi * F_REF * k / F_CLOCK
    edges = 1e-9 + k / F_CLOCK + 0.1e-12 * np.sin(angle) + 0.4e-12 * np.cos(2 * angle)

    assert measure.spur_dbc(edges, F_REF) == pytest.approx(sideband(0.1e-12), abs=0.01)
    assert measure.spur_dbc(edges, 2 * F_REF) == pytest.approx(sideband(0.4e-12), abs=0.01)


def test_spur_on_falling_edges_only():
    k = np.arange(32 * 12)
    rise = 1e-9 + k / F_CLOCK
    duty = 0.5 + 0.05 * np.sin(2 * np.pi * F_REF * rise)
    t, v = waveform(rise, rise + duty / F_CLOCK)

    assert measure.spur_dbc(measure.crossings(t, v, VDD / 2, "rise"), F_REF) < -150
    assert measure.spur_dbc(measure.crossings(t, v, VDD / 2, "fall"), F_REF) == pytest.approx(
        20 * math.log10(math.pi * F_CLOCK * 0.05 / F_CLOCK), abs=0.01)


def test_spur_of_exact_clock_is_minus_infinity():
    edges = np.arange(64) * 2.0 ** -33
    assert measure.spur_dbc(edges, 500e6) == -math.inf


BAD_SPUR = {
    "under two periods":    (modulated(0.1e-12)[:63], F_REF, 3),
    "zero offset":          (modulated(0.1e-12), 0.0, 3),
    "negative offset":      (modulated(0.1e-12), -F_REF, 3),
    "nan offset":           (modulated(0.1e-12), np.nan, 3),
    "text offset":          (modulated(0.1e-12), "250 MHz", 3),
    "no harmonics":         (modulated(0.1e-12), F_REF, 0),
    "fractional harmonics": (modulated(0.1e-12), F_REF, 1.5),
    "aliased harmonic":     (modulated(0.1e-12), 1.5e9, 3),
    "nan edge":             (np.r_[modulated(0.1e-12), np.nan], F_REF, 3),
    "edges out of order":   (modulated(0.1e-12)[::-1], F_REF, 3),
    "two edges":            ([1e-9, 1.125e-9], F_REF, 3),
}


@pytest.mark.parametrize("name", BAD_SPUR)
def test_spur_bad_input(name):
    with pytest.raises(ValueError):
        measure.spur_dbc(*BAD_SPUR[name])


def test_spur_needs_just_two_periods():
    edges = modulated(0.1e-12)[:65]
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(sideband(0.1e-12), abs=0.1)


# ----------------------------------------------------------------------------
# Missing and extra edges
# ----------------------------------------------------------------------------

EDGE_FUNCTIONS = {
    "frequency":            measure.frequency,
    "tie":                  measure.tie,
    "tie_range":            measure.tie_range,
    "periodic_jitter_pp":   lambda edges: measure.periodic_jitter_pp(edges[:len(edges) // 32 * 32], 32),
    "spur_dbc":             lambda edges: measure.spur_dbc(edges, F_REF),
}


def test_clean_clock_passes():
    edges = modulated(0.1e-12)

    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-52.0, abs=0.1)
    assert measure.periodic_jitter_pp(edges[:-1], 32) == pytest.approx(0.2e-12, rel=0.01, abs=0)
    assert measure.frequency(edges) == pytest.approx(F_CLOCK, rel=1e-9)


@pytest.mark.parametrize("function", EDGE_FUNCTIONS)
@pytest.mark.parametrize("at", [1, 150, 383])
def test_missing_edge_is_refused(function, at):
    edges = np.delete(modulated(0.1e-12), at)
    with pytest.raises(ValueError, match="missing or extra"):
        EDGE_FUNCTIONS[function](edges)


@pytest.mark.parametrize("function", EDGE_FUNCTIONS)
@pytest.mark.parametrize("at, share", [(1, 0.5), (150, 0.5), (383, 0.1)])
def test_extra_edge_is_refused(function, at, share):
    edges = modulated(0.1e-12)
    extra = edges[at - 1] + share * (edges[at] - edges[at - 1])
    with pytest.raises(ValueError, match="missing or extra"):
        EDGE_FUNCTIONS[function](np.insert(edges, at, extra))


@pytest.mark.parametrize("shift, refused", [(0.2, False), (-0.2, False), (0.3, True), (-0.3, True)])
def test_interval_spread_limit(shift, refused):
    edges = 1e-9 + np.arange(40) / F_CLOCK
    edges[20] += shift / F_CLOCK
    if refused:
        with pytest.raises(ValueError, match="missing or extra"):
            measure.tie(edges)
    else:
        assert measure.tie(edges)[20] == pytest.approx(shift / F_CLOCK, rel=0.05)


def test_missing_edge_among_three():
    with pytest.raises(ValueError, match="missing or extra"):
        measure.frequency([1e-9, 1.125e-9, 1.375e-9])
