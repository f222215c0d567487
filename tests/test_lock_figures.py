# ============================================================================
# test_lock_figures.py              Loop bench figures on synthetic runs
# ============================================================================

import math

import numpy as np
import pytest

from censa import lock_figures

F_REF   = 250e6
TARGET  = 8.0e9
VDD     = 0.7
STEP    = 1e-12
EDGE    = 20e-12
END     = 25.5e-9
START   = 2.001e-9


def clock(f=TARGET, amplitude=0.0, keep=lambda edges: edges, end=END, jitter=lambda edges: 0.0):
    """clk_out from 0.5 ns to end with straight 20 ps edges, phase modulated at F_REF.
    keep selects the rising edges that are drawn, and jitter(edges) is added to them.

    The modulation peaks at 12.125 ns, the middle of the five reference
    periods from START, so the line through the edges takes none of it.
    """
    nominal = 0.5e-9 + np.arange(int((end - 0.6e-9) * f) + 1) / f
    rise = keep(nominal + amplitude * np.cos(2 * np.pi * F_REF * (nominal - 12.125e-9)) + jitter(nominal))
    fall = rise + 0.5 / f
    knots = np.column_stack([rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]).ravel()
    time = np.arange(0, end, STEP)
    return time, np.interp(time, knots, np.tile([0, VDD, VDD, 0], len(rise)))


def figures(time, clk_out, start=START, periods=5):
    return lock_figures.clock_figures(time, clk_out, VDD, start, periods, F_REF, TARGET)


def sideband(amplitude):
    return 20 * math.log10(math.pi * TARGET * amplitude)


# ----------------------------------------------------------------------------
# Output clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [20.0, -20.0, 0.0])
def test_frequency_offset(ppm):
    found = figures(*clock(TARGET * (1 + ppm * 1e-6)))

    assert found["freq_offset_ppm"] == pytest.approx(ppm, abs=0.01)
    assert found["freq_error_ppm"] == pytest.approx(abs(ppm), abs=0.01)
    assert found["clock_periods"] == 5
    assert found["spur_dbc"] < -150


@pytest.mark.parametrize("amplitude", [0.1e-12, 0.2e-12])
def test_spur_and_jitter(amplitude):
    found = figures(*clock(amplitude=amplitude))

    assert found["spur_dbc"] == pytest.approx(sideband(amplitude), abs=0.01)
    assert found["pj_pp_ps"] == pytest.approx(2 * amplitude * 1e12, rel=1e-3)
    assert found["clock_periods"] == 5


def white(rms, seed):
    return lambda edges: rms * np.random.default_rng(seed).standard_normal(len(edges))


def sine_and_white(rms, seed):
    """A 2 ps peak-to-peak sine at F_REF whose peaks fall on edges, and white jitter."""
    return lambda edges: 1e-12 * np.sin(2 * np.pi * F_REF * (edges - 0.5e-9)) + white(rms, seed)(edges)


@pytest.mark.parametrize("seed", [5, 6])
def test_periodic_jitter_under_white_jitter(seed):
    found = figures(*clock(end=67.5e-9, jitter=sine_and_white(0.2e-12, seed)), periods=16)

    assert found["clock_periods"] == 16
    assert found["pj_pp_ps"] == pytest.approx(2.0, abs=5 * 0.2 / math.sqrt(16))
    assert found["tie_range_ps"] > found["pj_pp_ps"]


@pytest.mark.parametrize("rms, seed", [(0.4e-12, 7), (0.5e-12, 8)])
def test_white_jitter_is_not_periodic(rms, seed):
    found = figures(*clock(end=67.5e-9, jitter=white(rms, seed)), periods=16)

    assert found["pj_pp_ps"] < 1.0
    assert found["tie_range_ps"] > 2.0


def test_raw_range_beside_periodic_jitter():
    found = figures(*clock(amplitude=0.2e-12))
    assert found["tie_range_ps"] == pytest.approx(0.4, rel=1e-3)
    assert found["pj_pp_ps"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("f_ref", [245e6, 8.0e9, 16e9])
def test_target_not_a_multiple_of_the_reference(f_ref):
    time, clk_out = clock()
    with pytest.raises(ValueError, match="whole multiple"):
        lock_figures.clock_figures(time, clk_out, VDD, START, 2, f_ref, TARGET)


def test_window_starts_at_start():
    time, clk_out = clock()
    assert figures(time, clk_out, start=6.001e-9, periods=4)["clock_periods"] == 4


def test_too_few_reference_periods():
    with pytest.raises(ValueError, match="holds 5 whole reference periods, needs 6"):
        figures(*clock(), periods=6)


def gap(low, high):
    return lambda edges: edges[(edges < low) | (edges > high)]


DEAD = {
    "flat low":             (lambda: (clock()[0], np.zeros_like(clock()[0])), "no rising edge"),
    "stuck high":           (lambda: (clock()[0], np.full_like(clock()[0], VDD)), "no rising edge"),
    "one edge missing":     (lambda: clock(keep=gap(12.0e-9, 12.1e-9)), "no rising edge from"),
    "early gap":            (lambda: clock(keep=gap(3.0e-9, 3.6e-9)), "no rising edge from 2.8"),
    "late gap":             (lambda: clock(keep=gap(21.0e-9, 21.6e-9)), "no rising edge from 20.8"),
    "stops before end":     (lambda: clock(keep=lambda edges: edges[edges < 24e-9]), "no rising edge from 23.8"),
    "starts after start":   (lambda: clock(keep=lambda edges: edges[edges > 3e-9]), "no rising edge from 2.001"),
    "six gigahertz":        (lambda: clock(f=6.0e9), "rising edges after"),
}


@pytest.mark.parametrize("name", DEAD)
def test_dead_clock_is_refused(name):
    make, message = DEAD[name]
    with pytest.raises(ValueError, match=message):
        figures(*make())


BAD_CLOCK = {
    "start before run":     dict(start=-1e-9),
    "start after run":      dict(start=END),
    "no periods":           dict(periods=0),
    "one period":           dict(periods=1),
    "fractional periods":   dict(periods=4.5),
    "nan in clk_out":       dict(clk_out=np.r_[np.nan, clock()[1][1:]]),
    "short clk_out":        dict(clk_out=clock()[1][:-1]),
}


@pytest.mark.parametrize("name", BAD_CLOCK)
def test_clock_bad_input(name):
    time, clk_out = clock()
    arguments = dict(time=time, clk_out=clk_out, start=START, periods=5) | BAD_CLOCK[name]
    with pytest.raises(ValueError):
        figures(**arguments)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def test_power_of_steady_current():
    time = np.linspace(0, 10e-9, 11)
    assert lock_figures.power_mw(time, np.full(11, -1.1e-3), VDD, 0.0) == pytest.approx(0.77, rel=1e-12)


def test_power_weights_uneven_steps():
    time = np.array([0.0, 1e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3])

    # trapezoids: (1 ns * 1 mA + 3 ns * 2 mA) / 4 ns = 1.75 mA
    assert lock_figures.power_mw(time, current, VDD, 0.0) == pytest.approx(0.7 * 1.75, rel=1e-12)


def test_power_from_start():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([-9e-3, -9e-3, -2e-3, -2e-3])
    assert lock_figures.power_mw(time, current, VDD, 1.5e-9) == pytest.approx(1.4, rel=1e-12)


TIME = np.linspace(0, 4e-9, 5)

BAD_POWER = {
    "zero current":     (TIME, np.zeros(5), 0.0),
    "picoamperes":      (TIME, np.full(5, -70e-12), 0.0),
    "wrong sign":       (TIME, np.full(5, 1.1e-3), 0.0),
    "one point":        (TIME, np.full(5, -1.1e-3), 4e-9),
    "empty window":     (TIME, np.full(5, -1.1e-3), 5e-9),
    "nan current":      (TIME, np.r_[-1.1e-3, np.nan, -1.1e-3, -1.1e-3, -1.1e-3], 0.0),
    "short current":    (TIME, np.full(4, -1.1e-3), 0.0),
    "time backwards":   (TIME[::-1], np.full(5, -1.1e-3), 0.0),
}


@pytest.mark.parametrize("name", BAD_POWER)
def test_power_bad_input(name):
    time, current, start = BAD_POWER[name]
    with pytest.raises(ValueError):
        lock_figures.power_mw(time, current, VDD, start)


# ----------------------------------------------------------------------------
# Held sample against the window
# ----------------------------------------------------------------------------

def held_record(offset_mv=9.0, ripple_mv=2.0):
    """80 ns in which vref ramps from 230 to 234 mV under fixed taps of 300 and 170 mV, and vhold sits
    offset_mv above vref, ripple_mv up and down in turn, for each 4 ns period, judged in its middle."""
    time = np.linspace(0, 80e-9, 8001)
    vref = 0.230 + 4e-3 * time / 80e-9
    period = np.floor(time / 4e-9)
    vhold = vref + 1e-3 * (offset_mv + ripple_mv * (-1) ** period)
    judged = 2e-9 + 4e-9 * np.arange(20)
    return time, vhold, vref, np.full_like(time, 0.300), np.full_like(time, 0.170), judged


def test_window_offset_of_a_known_record():
    # mean vref at the samples is 232 mV, so the taps stand 68 mV above and 62 mV below it
    found = lock_figures.window_offset(*held_record())

    assert found["settled_offset_mv"] == pytest.approx(9.0, abs=1e-6)
    assert found["window_hi_mv"] == pytest.approx(68.0, abs=1e-6)
    assert found["window_lo_mv"] == pytest.approx(-62.0, abs=1e-6)
    assert found["window_room_mv"] == pytest.approx(59.0, abs=1e-6)
    assert found["offset_samples"] == 20


@pytest.mark.parametrize("offset, room", [(75.0, -7.0), (-60.0, 2.0), (-70.0, -8.0)])
def test_window_room_from_the_nearer_threshold(offset, room):
    found = lock_figures.window_offset(*held_record(offset_mv=offset))

    assert found["settled_offset_mv"] == pytest.approx(offset, abs=1e-6)
    assert found["window_room_mv"] == pytest.approx(room, abs=1e-6)


def test_window_offset_of_the_judged_samples_alone():
    time, vhold, vref, vhi, vlo, judged = held_record()
    found = lock_figures.window_offset(time, vhold, vref, vhi, vlo, judged[:3])

    assert found["settled_offset_mv"] == pytest.approx(9.0 + 2.0 / 3, abs=1e-6)
    assert found["offset_samples"] == 3


def bad_record(name):
    time, vhold, vref, vhi, vlo, judged = held_record()
    text = np.array([f"{value:.6f}" for value in vlo], dtype=object)
    text[40] = "x"
    return {"empty record":         ([], [], [], [], [], judged),
            "no judged sample":     (time, vhold, vref, vhi, vlo, []),
            "unparsable vlo":       (time, vhold, vref, vhi, text, judged),
            "nan in vhi":           (time, vhold, vref, np.r_[np.nan, vhi[1:]], vlo, judged),
            "short vref":           (time, vhold, vref[:-1], vhi, vlo, judged),
            "time backwards":       (time[::-1], vhold, vref, vhi, vlo, judged),
            "judged after the end": (time, vhold, vref, vhi, vlo, np.r_[judged, 81e-9]),
            "two-dimensional":      (time, np.column_stack([vhold, vhold]), vref, vhi, vlo, judged)}[name]


@pytest.mark.parametrize("name, message", [
    ("empty record", "time needs at least 2 values"),
    ("no judged sample", "judged instants needs at least 1"),
    ("unparsable vlo", "vlo must be numeric"),
    ("nan in vhi", "vhi holds a value that is not finite"),
    ("short vref", "8001 time points against 8000 points of vref"),
    ("time backwards", "not strictly increasing"),
    ("judged after the end", "outside the record"),
    ("two-dimensional", "vhold must be one-dimensional"),
])
def test_window_offset_bad_record(name, message):
    with pytest.raises(ValueError, match=message):
        lock_figures.window_offset(*bad_record(name))


# ----------------------------------------------------------------------------
# Correction sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, vctrl, sign", [
    ([1.0, 0.6], [0.330, 0.329], 1),
    ([1.0, 1.4], [0.330, 0.331], -1),
    ([-1.0, -0.6], [0.330, 0.331], 1),
    ([-1.0, -1.4], [0.330, 0.329], -1),
])
def test_correction_sign(error, vctrl, sign):
    assert lock_figures.correction_sign(error, vctrl) == sign


BAD_SIGN = {
    "zero start error":     ([0.0, 0.5], [0.330, 0.329]),
    "vctrl still":          ([1.0, 0.6], [0.330, 0.330]),
    "one vctrl":            ([1.0, 0.6], [0.330]),
    "no error":             ([], [0.330, 0.329]),
    "nan error":            ([np.nan, 0.6], [0.330, 0.329]),
}


@pytest.mark.parametrize("name", BAD_SIGN)
def test_correction_sign_bad_input(name):
    with pytest.raises(ValueError):
        lock_figures.correction_sign(*BAD_SIGN[name])


# ----------------------------------------------------------------------------
# Settling and windows
# ----------------------------------------------------------------------------

SETTLING = np.array([10.0, 4.0, -2.0, 1.0, 0.5, 0.2, -0.1, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])


def test_settled_from():
    # final value -0.00625, and 0.5 at index 4 is the last sample 0.3 or more away from it
    assert lock_figures.settled_from(SETTLING, 0.3) == 5
    assert lock_figures.settled_from(SETTLING, 0.2) == 6
    assert lock_figures.settled_from(SETTLING, 20.0) == 0


@pytest.mark.parametrize("excursion", [0.4, -0.4])
def test_late_excursion_moves_settling(excursion):
    errors = SETTLING.copy()
    errors[10] = excursion
    assert lock_figures.settled_from(errors, 0.3) == 11


@pytest.mark.parametrize("final", [2.0, -3.5])
def test_settles_away_from_zero(final):
    errors = SETTLING + final
    assert lock_figures.settled_from(errors, 0.3) == 5
    assert lock_figures.settled_from(errors, 0.2) == 6
    assert lock_figures.settled_from(errors, 20.0) == 0


def test_never_settles():
    assert lock_figures.settled_from(np.tile([1.0, -1.0], 6), 0.3) == 12


@pytest.mark.parametrize("errors, tail", [(SETTLING[:7], 0.3), (SETTLING, 0.0), (SETTLING, -0.3),
                                          (np.r_[SETTLING, np.nan], 0.3)])
def test_settled_from_bad_input(errors, tail):
    with pytest.raises(ValueError):
        lock_figures.settled_from(errors, tail)


def test_require_window():
    assert lock_figures.require_window(16, 16, "spur") == 16
    assert lock_figures.require_window(40, 16, "spur") == 40
    with pytest.raises(ValueError, match="periodic jitter: the window holds 15 reference periods, needs 16"):
        lock_figures.require_window(15, 16, "periodic jitter")


@pytest.mark.parametrize("count, least", [(-1, 16), (15.5, 16), (16, 0), (True, 1)])
def test_require_window_bad_input(count, least):
    with pytest.raises(ValueError):
        lock_figures.require_window(count, least, "spur")
