# ============================================================================
# test_mismatch.py                  Frozen draws and the mismatch figures
# ============================================================================

import math

import numpy as np
import pytest

from censa import detector_mismatch, measure, mismatch, model, ngspice

NETLIST = """\
.subckt inner vdd vss a y mc=0
.param sv=0.0212
Np y a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ pull-up
Nn y a vss vss nmos_rvt l=20n nfin=8 delvtrand={mc*agauss(0,sv/sqrt(8),1)}
.ends inner

.subckt outer vdd vss a y mc=0
.param sv=0.0212
Xone vdd vss a m inner mc={mc}
Xtwo vdd vss m y inner mc={mc}
Cw m vss 1f
.ends outer
"""


# ----------------------------------------------------------------------------
# Frozen draws
# ----------------------------------------------------------------------------

def test_every_instance_gets_its_own_draw():
    text, name, drawn = mismatch.freeze(NETLIST, "outer", 3, "seed3")
    assert name == "outer__seed3"
    assert [path for path, _, _ in drawn] == ["Xone.Np", "Xone.Nn", "Xtwo.Np", "Xtwo.Nn"]
    assert "agauss" not in text
    assert "inner__seed3__Xone" in text and "inner__seed3__Xtwo" in text
    values = [value for _, _, value in drawn]
    assert len(set(values)) == 4
    for value in values:
        assert f"delvtrand={value:.6e}" in text


def test_a_seed_draws_the_same_devices_every_time():
    first = mismatch.freeze(NETLIST, "outer", 5, "a")[2]
    again = mismatch.freeze(NETLIST, "outer", 5, "b")[2]
    other = mismatch.freeze(NETLIST, "outer", 6, "a")[2]
    assert first == again
    assert first != other


def test_an_added_device_leaves_every_other_draw_alone():
    grown = NETLIST.replace("Cw m vss 1f", "Cw m vss 1f\nNextra m a vss vss nmos_rvt l=20n nfin=2 "
                            "delvtrand={mc*agauss(0,sv/sqrt(2),1)}")
    grown = grown.replace("Nn y a vss vss", "Nkeep y vdd vss vss nmos_rvt l=20n nfin=4 "
                          "delvtrand={mc*agauss(0,sv/sqrt(4),1)}\nNn y a vss vss")
    before = {path: value for path, _, value in mismatch.freeze(NETLIST, "outer", 16, "s")[2]}
    after = {path: value for path, _, value in mismatch.freeze(grown, "outer", 16, "s")[2]}
    assert set(after) - set(before) == {"Xone.Nkeep", "Xtwo.Nkeep", "Nextra"}
    for path, value in before.items():
        assert after[path] == value
    reseeded = {path: value for path, _, value in mismatch.freeze(grown, "outer", 17, "s")[2]}
    for path, value in before.items():
        assert reseeded[path] != value

    # a device's draw hangs on its whole path, top included, in any case
    assert mismatch.draw(16, "outer.Xone.Np", 2) == before["Xone.Np"]
    assert mismatch.draw(16, "OUTER.xone.np", 2) == before["Xone.Np"]
    assert mismatch.draw(16, "inner.Np", 2) != before["Xone.Np"]
    lone = {path: value for path, _, value in mismatch.freeze(NETLIST, "inner", 16, "s")[2]}
    assert lone["Np"] == mismatch.draw(16, "inner.Np", 2)


def test_sigma_follows_the_fins():
    assert mismatch.sigma(2) == pytest.approx(15e-3)
    assert mismatch.sigma(8) == pytest.approx(7.5e-3)
    assert mismatch.sigma(1) == pytest.approx(15e-3 * math.sqrt(2))
    # the draws of many seeds have that spread
    twos, eights = [], []
    for seed in range(1, 401):
        for path, fins, value in mismatch.freeze(NETLIST, "inner", seed, "s")[2]:
            (twos if fins == 2 else eights).append(value)
    assert np.std(twos) == pytest.approx(15e-3, rel=0.1)
    assert np.std(eights) == pytest.approx(7.5e-3, rel=0.1)


def test_a_device_without_its_draw_is_refused():
    broken = NETLIST.replace(" delvtrand={mc*agauss(0,sv/sqrt(8),1)}", "")
    with pytest.raises(mismatch.MismatchError, match="no delvtrand"):
        mismatch.freeze(broken, "outer", 1, "s")
    wrong = NETLIST.replace("sqrt(8)", "sqrt(2)")
    with pytest.raises(mismatch.MismatchError, match="draws for 2 fins"):
        mismatch.freeze(wrong, "outer", 1, "s")
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.freeze(NETLIST, "nokit_cell", 1, "s")
    with pytest.raises(mismatch.MismatchError, match="no .ends"):
        mismatch.freeze(NETLIST.replace(".ends outer", ""), "outer", 1, "s")
    for seed in (0, -1, 1.5, True):
        with pytest.raises(mismatch.MismatchError):
            mismatch.freeze(NETLIST, "outer", seed, "s")
        with pytest.raises(mismatch.MismatchError):
            mismatch.draw(seed, "outer.Xone.Np", 2)


# ----------------------------------------------------------------------------
# Spur of a kick and a ripple
# ----------------------------------------------------------------------------

F0 = 8e9


def test_a_kick_alone_gives_the_sawtooth_sideband():
    times = (np.arange(4000) + 0.5) * model.T_REF / 4000
    still = np.zeros(4000)
    # a sawtooth of peak-to-peak k has fundamental k/pi: 20 log10(f0 k)
    assert detector_mismatch.spur_dbc(42e-15, times, still, 3e9, F0) == pytest.approx(20 * math.log10(F0 * 42e-15), abs=0.01)
    assert detector_mismatch.spur_dbc(-84e-15, times, still, 3e9, F0) == pytest.approx(20 * math.log10(F0 * 84e-15), abs=0.01)
    assert detector_mismatch.spur_dbc(0, times, still, 3e9, F0) == -np.inf


def test_a_ripple_gives_its_frequency_modulation():
    times = (np.arange(4000) + 0.5) * model.T_REF / 4000
    kvco, amplitude = 3e9, 1e-3
    ripple = amplitude * np.cos(2 * np.pi * times / model.T_REF)
    # frequency kvco a cos, time error kvco a / (f0 w) in amplitude
    expected = 20 * math.log10(math.pi * F0 * kvco * amplitude / (F0 * 2 * np.pi * model.F_REF))
    assert detector_mismatch.spur_dbc(0, times, ripple, kvco, F0) == pytest.approx(expected, abs=0.01)
    assert detector_mismatch.spur_dbc(0, times, ripple, 2 * kvco, F0) == pytest.approx(expected + 6.02, abs=0.01)
    with pytest.raises(ValueError):
        detector_mismatch.spur_dbc(0, times, ripple[:-1], kvco, F0)


def test_the_filter_ripple_returns_the_static_charge():
    # a short time constant, so that between pulses v2 rises at I/(C1 + C2)
    filter_ = model.Filter(100, 32e-12, 1.5e-12)
    times, dv2 = detector_mismatch.ripple(filter_, 1e-9, 0.1e-9, 0.33e-9, points=2000, periods=20)
    late = (times > 2.5e-9) & (times < 3.5e-9)
    slope = np.polyfit(times[late], dv2[late], 1)[0]
    assert slope == pytest.approx(1e-9 / 33.5e-12, rel=0.1)
    _, opposite = detector_mismatch.ripple(filter_, -1e-9, 0.1e-9, 0.33e-9, points=2000, periods=20)
    assert np.allclose(opposite, -dv2)
    with pytest.raises(ValueError):
        detector_mismatch.ripple(filter_, 1e-9, 5e-9, 0.33e-9)


# ----------------------------------------------------------------------------
# Lock point, margin and kick of one draw
# ----------------------------------------------------------------------------

def draw(held, charge, hi=0.35, lo=0.12, kick_charge=None, reference=None, vctrl=0.224, seed=1):
    return detector_mismatch.Draw(seed=seed, tzero=1e-9, held=np.array(held), vref=0.23, vhi=hi, vlo=lo,
                                  charge=np.array(charge), threshold_hi=hi, threshold_lo=lo, kick_charge=kick_charge,
                                  reference=reference, vctrl=vctrl)


def test_the_lock_point_lies_where_the_charge_is_zero():
    one = draw([0.22, 0.25], [1e-15, -2e-15])
    assert one.lock_held == pytest.approx(0.23)
    assert one.kpd == pytest.approx(0.03 / 3e-12)
    assert one.charge_per_volt == pytest.approx(-1e-13)
    assert one.locked
    swapped = draw([0.25, 0.22], [-2e-15, 1e-15])
    assert swapped.lock_held == pytest.approx(0.23)


def test_a_draw_without_a_lock_point_sits_at_a_rail():
    # charge barely moves with the delay: the zero lies far beyond the runs
    dead = draw([0.22, 0.25], [1.000e-15, 0.999e-15])
    assert not dead.locked
    assert dead.lock_held == pytest.approx(0.7)
    assert dead.margin(0) == pytest.approx(0.35 - 0.7)
    flat = draw([0.22, 0.25], [-1e-18, -1e-18])
    assert not flat.locked and flat.lock_held == 0.0
    # on a falling edge positive charge drives the sample down
    falling = draw([0.25, 0.22], [1.000e-15, 0.999e-15])
    assert not falling.locked and falling.lock_held == 0.0


def test_a_lock_point_lies_within_one_step_of_the_runs():
    # runs at -1.5 and +1.5 ps: a zero at +2.5 ps is one, at +10.5 ps it is not
    near = draw([0.22, 0.25], [4e-15, 1e-15])
    assert near.line_delay == pytest.approx(2.5e-12)
    assert near.locked and near.lock_held == pytest.approx(0.22 + 0.03 * 4 / 3)
    far = draw([0.22, 0.25], [4e-15, 3e-15])
    assert far.line_delay == pytest.approx(10.5e-12)
    assert not far.locked and far.lock_held == pytest.approx(0.7)
    early = draw([0.22, 0.25], [-1e-15, -4e-15])
    assert early.line_delay == pytest.approx(-2.5e-12) and early.locked


# Charges of the review: the pair's inputs swapped turn (-0.33, +0.24) fC at
# the two delays into (+0.33, -0.24) fC, and a dead transconductor gives
# (0.012, 0.010) fC.

HELD = [0.215, 0.245]
NOMINAL = [-0.33e-15, 0.24e-15]


def test_a_swapped_pair_has_no_lock_point():
    reference = draw(HELD, NOMINAL).charge_per_volt
    assert reference == pytest.approx(0.57e-15 / 0.03)
    assert draw(HELD, NOMINAL, reference=reference).locked
    swapped = draw(HELD, [0.33e-15, -0.24e-15], reference=reference)
    assert swapped.line_held == pytest.approx(draw(HELD, NOMINAL).line_held)
    assert not swapped.locked
    assert swapped.lock_held == pytest.approx(0.7)
    assert swapped.margin(0) < 0

    # either sign of detector: the same pair against the opposite nominal
    opposite = draw(HELD, [0.33e-15, -0.24e-15]).charge_per_volt
    assert draw(HELD, [0.33e-15, -0.24e-15], reference=opposite).locked
    assert not draw(HELD, NOMINAL, reference=opposite).locked


def test_a_dead_transconductor_has_no_lock_point():
    reference = draw(HELD, NOMINAL).charge_per_volt
    dead = draw(HELD, [0.012e-15, 0.010e-15], reference=-reference)
    assert not dead.locked
    assert dead.margin(0) < 0
    # too weak even where its zero falls between the runs
    weak = draw(HELD, [0.05e-15, -0.05e-15], reference=-reference)
    assert weak.line_held == pytest.approx(0.23)
    assert abs(weak.charge_per_volt) < detector_mismatch.LOCK_SHARE * abs(reference)
    assert not weak.locked
    strong = draw(HELD, [0.1e-15, -0.1e-15], reference=-reference)
    assert abs(strong.charge_per_volt) > detector_mismatch.LOCK_SHARE * abs(reference)
    assert strong.locked


def test_the_reference_slope_pulls_the_loop_back():
    rising = ((-1.5e-12, 0.215, 0.33e-15), (1.5e-12, 0.245, -0.24e-15))
    assert detector_mismatch.pulls_back(rising, 3e9)
    assert detector_mismatch.reference_slope(rising, 3e9) == pytest.approx(-0.57e-15 / 0.03)
    # the same charges on a falling edge push the loop away; a lock needs the other sign
    falling = ((-1.5e-12, 0.245, 0.33e-15), (1.5e-12, 0.215, -0.24e-15))
    assert detector_mismatch.pulls_back(falling, 3e9)
    assert detector_mismatch.reference_slope(falling, 3e9) == pytest.approx(0.57e-15 / 0.03)
    inverted = ((-1.5e-12, 0.215, -0.33e-15), (1.5e-12, 0.245, 0.24e-15))
    assert not detector_mismatch.pulls_back(inverted, 3e9)
    assert detector_mismatch.reference_slope(inverted, 3e9) == pytest.approx(-0.57e-15 / 0.03)
    one = draw([0.215, 0.245], [-0.33e-15, 0.24e-15], reference=detector_mismatch.reference_slope(inverted, 3e9))
    assert not one.locked
    assert detector_mismatch.reference_slope(((-1.5e-12, 0.2, 1e-15), (1.5e-12, 0.2, -1e-15)), 3e9) == 0.0


def test_a_good_seed_gets_its_lock_point_spur_and_margin():
    from types import SimpleNamespace

    period = detector_mismatch.RING_PERIOD
    times = np.arange(0, 2e-9, 0.25e-12)
    rate = 1e-6 * np.sin(2 * np.pi * times / period)
    rate = rate + np.where(np.abs(times - 1.5e-9) < 2e-12, 0.05e-15 / 4e-12, 0.0)
    steps = np.diff(times) * (rate[1:] + rate[:-1]) / 2
    reference = detector_mismatch.reference_slope(((-1.5e-12, 0.215, 0.33e-15), (1.5e-12, 0.245, -0.24e-15)), 3e9)
    good = draw([0.235, 0.265], [0.30e-15, -0.27e-15], hi=0.33, lo=0.13, kick_charge=(times, steps, 1.2e-9),
                reference=reference)
    good.pulse, good.static = (20e-12, 325e-12), 20e-9
    assert good.locked
    assert good.lock_held == pytest.approx(0.235 + 0.03 * 0.30 / 0.57)
    filter_ = model.Filter(2400, 32e-12, 1.5e-12)
    fit = SimpleNamespace(parameters=SimpleNamespace(filter=filter_))
    isf = lambda phase: np.full_like(phase, 2e-12 / 1e-15)
    row = detector_mismatch.rows_of(fit, SimpleNamespace(kvco=3e9), [good], isf, 1e-12)[0]

    kick = detector_mismatch.kick_of(good, isf)
    assert kick == pytest.approx(0.1e-12, rel=0.05)
    ripple_times, dv2 = detector_mismatch.ripple(filter_, 20e-9, 20e-12, 325e-12)
    assert row["spur_dbc"] == pytest.approx(detector_mismatch.spur_dbc(kick, ripple_times, dv2, 3e9, 8e9))
    assert row["spur_dbc"] < -30
    lock = 0.235 + 0.03 * 0.30 / 0.57
    assert row["lock_mv"] == pytest.approx(1e3 * (lock - 0.23))
    assert row["margin_mv"] == pytest.approx(1e3 * (min(0.33 - lock, lock - 0.13) - 1e-12 * 0.03 / 3e-12))
    assert row["charge_per_volt_fc"] == pytest.approx(19.0)
    assert row["reference_fc"] == pytest.approx(19.0)
    assert row["locked"] == 1

    swapped = draw([0.235, 0.265], [-0.30e-15, 0.27e-15], hi=0.33, lo=0.13, kick_charge=(times, steps, 1.2e-9),
                   reference=reference)
    swapped.pulse, swapped.static = good.pulse, good.static
    row = detector_mismatch.rows_of(fit, SimpleNamespace(kvco=3e9), [swapped], isf, 1e-12)[0]
    assert row["locked"] == 0 and row["spur_dbc"] == 0.0 and row["margin_mv"] < 0
    assert row["charge_per_volt_fc"] == pytest.approx(-19.0)


def test_rows_without_the_noise_estimate_give_no_kick_and_leave_the_jitter_out():
    from types import SimpleNamespace

    locked = draw([0.235, 0.265], [0.30e-15, -0.27e-15], hi=0.33, lo=0.13)
    dead = draw([0.235, 0.265], [1.0e-15, 0.999e-15], hi=0.33, lo=0.13, seed=0)
    for one in (locked, dead):
        one.pulse, one.static = (20e-12, 325e-12), 20e-9
    fit = SimpleNamespace(parameters=SimpleNamespace(filter=model.Filter(2400, 32e-12, 1.5e-12)))
    rows = detector_mismatch.rows_of(fit, SimpleNamespace(kvco=3e9), [locked, dead], None, None)
    assert all(np.isnan(row["kick_fs"]) for row in rows)
    assert np.isnan(rows[0]["spur_dbc"]) and rows[1]["spur_dbc"] == 0.0
    assert rows[0]["margin_mv"] == pytest.approx(1e3 * locked.margin(0.0))
    assert rows[0]["margin_mv"] > 1e3 * locked.margin(1e-12)


def test_the_margin_is_taken_at_the_nearer_threshold_less_the_jitter():
    near_hi = draw([0.30, 0.33], [1e-15, -2e-15], hi=0.35, lo=0.12)
    assert near_hi.lock_held == pytest.approx(0.31)
    assert near_hi.margin(0) == pytest.approx(0.04)
    assert near_hi.margin(1e-12) == pytest.approx(0.04 - 0.01)
    near_lo = draw([0.13, 0.16], [1e-15, -2e-15], hi=0.35, lo=0.12)
    assert near_lo.margin(0) == pytest.approx(0.02)
    outside = draw([0.37, 0.40], [1e-15, -2e-15], hi=0.35, lo=0.12)
    assert outside.margin(0) == pytest.approx(-0.03)


def test_the_kick_weighs_the_charge_by_the_sensitivity():
    period = detector_mismatch.RING_PERIOD
    times = np.arange(0, 2e-9, 0.25e-12)
    rate = 1e-6 * np.sin(2 * np.pi * times / period)
    # 0.1 fC pushed in 4 ps at 1.5 ns, a quarter cycle past the crossing
    at = 1.5e-9 + 0.25 * period
    rate = rate + np.where(np.abs(times - at) < 2e-12, 0.1e-15 / 4e-12, 0.0)
    steps = np.diff(times) * (rate[1:] + rate[:-1]) / 2
    one = draw([0.22, 0.25], [1e-15, -2e-15], kick_charge=(times, steps, 1.2e-9))
    flat = detector_mismatch.kick_of(one, lambda phase: np.full_like(phase, 2e-12 / 1e-15))
    assert flat == pytest.approx(0.2e-12, rel=0.02)
    shaped = detector_mismatch.kick_of(one, lambda phase: 2e-12 / 1e-15 * np.sin(2 * np.pi * phase))
    assert shaped == pytest.approx(0.2e-12, rel=0.05)
    late = draw([0.22, 0.25], [1e-15, -2e-15], kick_charge=(times, steps, 0.05e-9))
    with pytest.raises(ValueError, match="no whole ring period"):
        detector_mismatch.kick_of(late, lambda phase: np.ones_like(phase))


def test_the_lock_point_is_taken_where_the_charge_changes_sign():
    # runs at -1.5, 1.5, 14.5 and 17.5 ps: the sign changes between 1.5 and 14.5 ps
    points = [(-1.5e-12, 0.20, 3e-15), (1.5e-12, 0.24, 2.8e-15), (14.5e-12, 0.45, -1e-15), (17.5e-12, 0.47, -1.1e-15)]
    assert detector_mismatch.nearest_pair(points) == (points[1], points[2])
    assert detector_mismatch.nearest_pair(list(reversed(points))) == (points[1], points[2])
    # without a change of sign, the two of least charge
    same = [(-1.5e-12, 0.20, 3e-15), (1.5e-12, 0.24, 2e-15), (4.5e-12, 0.28, 1e-15)]
    assert detector_mismatch.nearest_pair(same) == (same[1], same[2])
    one = detector_mismatch.Draw(seed=1, tzero=16e-12, held=np.array([0.24, 0.45]), vref=0.23, vhi=0.35, vlo=0.12,
                                 charge=np.array([2.8e-15, -1e-15]), threshold_hi=0.35, threshold_lo=0.12,
                                 kick_charge=None, delays=(1.5e-12, 14.5e-12))
    assert one.locked
    assert one.lock_held == pytest.approx(0.24 + 0.21 * 2.8 / 3.8)
    assert one.kpd == pytest.approx(0.21 / 13e-12)


def test_a_zero_beyond_the_held_range_is_no_lock_point():
    # the line crosses zero 9 ps on, within half a ring period, but at -0.05 V
    beyond = draw([0.10, 0.07], [4e-15, 3e-15])
    assert not beyond.locked
    assert beyond.lock_held == 0.0


def test_a_draw_without_a_lock_point_gets_a_spur_of_0_dbc():
    from types import SimpleNamespace

    period = detector_mismatch.RING_PERIOD
    times = np.arange(0, 2e-9, 0.25e-12)
    rate = 1e-6 * np.sin(2 * np.pi * times / period)
    steps = np.diff(times) * (rate[1:] + rate[:-1]) / 2
    fit = SimpleNamespace(parameters=SimpleNamespace(filter=model.Filter(2400, 32e-12, 1.5e-12)))
    point = SimpleNamespace(kvco=3e9)
    locked = draw([0.22, 0.25], [1e-15, -2e-15], kick_charge=(times, steps, 1.2e-9))
    locked.pulse, locked.static = (20e-12, 325e-12), 20e-9
    dead = draw([0.22, 0.25], [1.000e-15, 0.999e-15], kick_charge=(times, steps, 1.2e-9))
    dead.pulse, dead.static = (20e-12, 325e-12), 20e-9
    rows = detector_mismatch.rows_of(fit, point, [locked, dead], lambda phase: np.full_like(phase, 2e-12 / 1e-15), 1e-12)
    assert rows[0]["locked"] == 1 and rows[0]["spur_dbc"] < -60
    assert rows[1]["locked"] == 0 and rows[1]["spur_dbc"] == 0.0
    assert rows[1]["margin_mv"] < 0


LOW, HIGH = 0.224, 0.448


def row(seed, spur, margin, locked=1, vctrl=LOW, charge=19.0, lock=None, clock=(10.0, 1400.0, 560.0)):
    return {"seed": seed, "vctrl_v": vctrl, "locked": locked, "lock_mv": 1.0 * seed if lock is None else lock,
            "threshold_hi_mv": 100.0, "threshold_lo_mv": -100.0, "kpd_mv_ps": 15.0, "charge_per_volt_fc": charge,
            "reference_fc": 19.0, "static_na": 20.0, "kick_fs": -40.0 - seed, "spur_dbc": spur, "margin_mv": margin,
            "clock_after_close_ps": clock[0] + seed, "clock_before_end_ps": clock[1] - seed,
            "clock_after_sample_ps": clock[2] + seed}


def test_the_worst_seed_is_picked_in_either_order_and_never_the_nominal():
    rows = [row(0, -30.0, -500.0, charge=2.0), row(0, -31.0, -400.0, vctrl=HIGH),
            row(1, -60.0, 80.0), row(1, -61.0, 81.0, vctrl=HIGH), row(2, -55.0, 20.0, charge=12.0),
            row(2, -57.0, 25.0, vctrl=HIGH), row(3, -70.0, 50.0, locked=0), row(3, -71.0, 55.0, vctrl=HIGH)]
    for order in (rows, [rows[0], *reversed(rows[1:])]):
        found = detector_mismatch.figures(order, 1e-12, -42e-15)
        assert found["spur_worst_dbc"] == -55.0 and found["spur_worst_seed"] == 2
        assert found["spur_worst_vctrl_v"] == LOW
        assert found["window_margin_mv"] == 20.0 and found["window_margin_seed"] == 2
        assert found["charge_per_volt_worst_fc"] == 12.0 and found["charge_per_volt_seed"] == 2
        assert found["charge_per_volt_nominal_fc"] == 2.0
        assert found["seeds_without_lock"] == 1 and found["seeds"] == 3
        assert found["kick_worst_fs"] == -43.0 and found["kick_fit_fs"] == pytest.approx(-42.0)
        assert found["spur_nominal_dbc"] == -30.0 and found["window_margin_nominal_mv"] == -500.0
        assert found["vtune_lo_v"] == LOW and found["vtune_hi_v"] == HIGH
    with pytest.raises(ValueError):
        detector_mismatch.figures([row for row in rows if row["seed"] != 0], 1e-12, -42e-15)
    with pytest.raises(ValueError, match="same two ends"):
        detector_mismatch.figures([row for row in rows if row["vctrl_v"] == LOW or row["seed"] != 2], 1e-12, -42e-15)


def test_the_worse_end_of_each_seed_is_taken_and_named():
    rows = [row(0, -68.0, 90.0, lock=4.6), row(0, -67.0, 85.0, vctrl=HIGH, lock=12.6),
            row(1, -60.0, 80.0, lock=10.0), row(1, -58.0, 14.0, vctrl=HIGH, lock=30.0),
            row(2, -59.0, 40.0, lock=-10.0), row(2, -62.0, 60.0, vctrl=HIGH, lock=-2.0),
            row(3, 0.0, 50.0, vctrl=HIGH, locked=0, charge=-19.0, lock=-30.0), row(3, -64.0, 45.0, lock=-38.0)]
    found = detector_mismatch.figures(rows, 1e-12, -42e-15)
    assert found["spur_worst_dbc"] == 0.0 and found["spur_worst_seed"] == 3 and found["spur_worst_vctrl_v"] == HIGH
    assert found["window_margin_mv"] == 14.0 and found["window_margin_seed"] == 1
    assert found["window_margin_vctrl_v"] == HIGH
    assert found["charge_per_volt_worst_fc"] == -19.0 and found["charge_per_volt_vctrl_v"] == HIGH
    assert found["seeds_without_lock"] == 1
    assert found["lock_nominal_lo_mv"] == 4.6 and found["lock_nominal_hi_mv"] == 12.6
    assert found["lock_lo_mean_mv"] == pytest.approx(-38 / 3)
    assert found["lock_hi_mean_mv"] == pytest.approx(-2 / 3)
    assert found["spur_nominal_dbc"] == -67.0 and found["window_margin_nominal_mv"] == 85.0


def test_a_failed_or_missing_measure_is_refused():
    good = "held0 = 2.1e-01\nheld1 = 2.5e-01\n"
    assert detector_mismatch.read(good, ("held0", "held1"), "run") == {"held0": 0.21, "held1": 0.25}
    failed = good + " meas tran lo_v find v(vlo) at=vexprint10 failed!\n"
    with pytest.raises(Exception, match="a measure failed"):
        detector_mismatch.read(failed, ("held0",), "run")
    interval = good + "Error: measure  judged  when(WHEN) : out of interval\n"
    with pytest.raises(Exception, match="a measure failed"):
        detector_mismatch.read(interval, ("held0",), "run")
    with pytest.raises(Exception, match="gave no value"):
        detector_mismatch.read(good, ("held0", "tzero"), "run")


# ----------------------------------------------------------------------------
# Ring waveform
# ----------------------------------------------------------------------------

def ring_file(path, period, stop=2.6e-9, low=0.1, high=0.7):
    times = np.arange(0, stop, 0.5e-12)
    phase = (times / period) % 1.0
    # a ring-like wave: 30 ps edges, rounded by a smoothstep
    rise = np.clip((phase - 0.1) * period / 30e-12, 0, 1)
    fall = np.clip((phase - 0.6) * period / 30e-12, 0, 1)
    level = rise - fall
    level = level * level * (3 - 2 * level)
    volts = low + (high - low) * level
    path.write_text("time v(xring.ring0)\n" + "".join(f"{t:.6e} {v:.6f}\n" for t, v in zip(times, volts)))
    return path


def test_one_period_of_ring0_is_scaled_to_8_ghz(tmp_path):
    wave = detector_mismatch.ring_wave(ring_file(tmp_path / "free.data", 125.2e-12), 0.7)
    assert wave.free_period == pytest.approx(125.2e-12, rel=1e-4)
    assert wave.times[0] == 0 and wave.times[-1] < detector_mismatch.RING_PERIOD
    assert len(wave.times) == detector_mismatch.RING_POINTS
    assert wave.volts[0] == pytest.approx(0.1, abs=1e-3)
    assert wave.crossing == pytest.approx(measure.crossings(wave.times, wave.volts, 0.35, "rise")[0], abs=0.3e-12)
    assert wave.departure < detector_mismatch.RING_FIT
    assert wave.drive(np.array([wave.crossing]))[0] == pytest.approx(0.35, abs=1e-6)
    text = wave.source()
    assert text.startswith("Bring       ring_src 0      V = ")
    assert text.count("cos(") == detector_mismatch.RING_HARMONICS and "%" not in text
    wave.write(tmp_path / "ring0_period.data")
    assert len((tmp_path / "ring0_period.data").read_text().splitlines()) == detector_mismatch.RING_POINTS + 1


def test_a_ring_off_8_ghz_or_cut_short_is_refused(tmp_path):
    with pytest.raises(Exception, match="GHz"):
        detector_mismatch.ring_wave(ring_file(tmp_path / "slow.data", 140e-12), 0.7)
    with pytest.raises(Exception, match="fewer than 4"):
        detector_mismatch.ring_wave(ring_file(tmp_path / "short.data", 125e-12, stop=0.4e-9), 0.7)
    with pytest.raises(Exception, match="was not written"):
        detector_mismatch.ring_wave(tmp_path / "missing.data", 0.7)


# ----------------------------------------------------------------------------
# Runs towards a draw's own lock point
# ----------------------------------------------------------------------------
# The detector deck is replaced by a held voltage that follows the delay at
# 15 mV/ps and a charge that saturates as a pair does, zero at offset from
# vref. Every run is logged, so that the tests can count them.

def fake_detector(offset, size=0.4e-15, width=0.06, sign=-1.0, runs=None, after_slope=0.0):
    import re

    def run(context, frozen, text, folder, seed, name="detector"):
        centre = float(re.search(r"^let tzero = (\S+)$", text, re.MULTILINE).group(1))
        vctrl = float(re.search(r"^\.ic v\(vctrl\)=(\S+) ", text, re.MULTILINE).group(1))
        runs.append(centre)
        after = 0.02e-15 + after_slope * (centre - 0.874e-9)
        lines = {"tzero": centre, "after_q0": after, "tune_lo0": 0.224, "tune_hi0": 0.448, "hold_end0": 2.9e-9}
        for index, side in ((0, -1), (1, 1)):
            held = 0.231 + 15e-3 / 1e-12 * (centre + side * detector_mismatch.STEP - 0.874e-9)
            charge = sign * size * np.tanh((held - 0.231 - offset) / width)
            lines |= {f"held{index}": held, f"vref{index}": 0.231, f"vhi{index}": 0.307, f"vlo{index}": 0.155,
                      f"sampled{index}": 0.9e-9, f"before{index}": 0.85e-9, f"middle{index}": 2.25e-9,
                      f"tstop{index}": 5e-9, f"pulse_q{index}": charge - after, f"pulse_delay{index}": 20e-12,
                      f"pulse_width{index}": 325e-12, f"judged{index}": 1.265e-9}
        assert 0.2 < vctrl < 0.5
        return "".join(f"{key} = {value:.9e}\n" for key, value in lines.items())

    return run


def fake_setup(tmp_path):
    from types import SimpleNamespace

    times = np.arange(detector_mismatch.RING_POINTS) * 125e-12 / detector_mismatch.RING_POINTS
    ring = detector_mismatch.RingWave(times=times, volts=0.4 - 0.3 * np.cos(2 * np.pi * times / 125e-12),
                                      free_period=125e-12, vdd=0.7)
    context = SimpleNamespace(folder=tmp_path, nice=0, corner=SimpleNamespace(vdd=0.7),
                              includes=lambda: "* models\n")
    point = SimpleNamespace(gm=1, win=2, vctrl=0.344, kvco=3.3e9)
    blocks = detector_mismatch.Blocks(1, {name: name for name in detector_mismatch.MISMATCHED}, "", (0.0, 0.0))
    return detector_mismatch.Setup(context=context, netlist_text="", point=point, leak=0.0, ring=ring), blocks


def end_draw(end, reference):
    (d0, h0, q0), (d1, h1, q1) = end.pair
    return detector_mismatch.Draw(seed=1, tzero=end.found["tzero"], held=np.array([h0, h1]), vref=0.231, vhi=0.307,
                                  vlo=0.155, charge=np.array([q0, q1]), threshold_hi=0.307, threshold_lo=0.155,
                                  kick_charge=None, delays=(d0, d1), reference=reference)


REFERENCE = -0.4e-15 / 0.06


def test_a_seed_off_balance_is_run_again_at_its_own_lock_point(tmp_path, monkeypatch):
    setup, blocks = fake_setup(tmp_path)
    runs = []
    monkeypatch.setattr(detector_mismatch, "detector_run", fake_detector(0.12, runs=runs))
    end = detector_mismatch.run_end(setup, blocks, 0.224, "lo", 0.874e-9, REFERENCE)
    one = end_draw(end, REFERENCE)
    assert 2 <= len(runs) <= 1 + detector_mismatch.REFINE
    assert max(abs(centre - runs[0]) for centre in runs) > 3e-12
    assert one.locked
    assert one.lock_held == pytest.approx(0.231 + 0.12, abs=3e-3)


def test_the_lock_point_comes_from_one_pair_of_runs(tmp_path, monkeypatch):
    # each pair reads its own current after the pulse; across pairs it jumps
    setup, blocks = fake_setup(tmp_path)
    runs = []
    monkeypatch.setattr(detector_mismatch, "detector_run", fake_detector(0.05, runs=runs, after_slope=-0.02e-15 / 1e-12))
    end = detector_mismatch.run_end(setup, blocks, 0.224, "lo", 0.874e-9, REFERENCE)
    one = end_draw(end, REFERENCE)
    assert len(runs) == 2 and one.locked
    assert end.pair[1][0] - end.pair[0][0] == pytest.approx(2 * detector_mismatch.STEP)
    assert one.charge_per_volt == pytest.approx(REFERENCE, rel=0.3)


def test_a_seed_at_balance_takes_one_pair(tmp_path, monkeypatch):
    setup, blocks = fake_setup(tmp_path)
    runs = []
    monkeypatch.setattr(detector_mismatch, "detector_run", fake_detector(0.01, runs=runs))
    one = end_draw(detector_mismatch.run_end(setup, blocks, 0.448, "hi", 0.874e-9, REFERENCE), REFERENCE)
    assert len(runs) == 1 and one.locked
    assert one.lock_held == pytest.approx(0.241, abs=1e-3)


def test_a_swapped_or_dead_seed_finds_no_lock_point(tmp_path, monkeypatch):
    setup, blocks = fake_setup(tmp_path)
    runs = []
    monkeypatch.setattr(detector_mismatch, "detector_run", fake_detector(0.0, sign=1.0, runs=runs))
    swapped = end_draw(detector_mismatch.run_end(setup, blocks, 0.224, "lo", 0.874e-9, REFERENCE), REFERENCE)
    assert len(runs) == 1 and not swapped.locked

    runs.clear()
    monkeypatch.setattr(detector_mismatch, "detector_run", fake_detector(0.3, size=0.02e-15, runs=runs))
    dead = end_draw(detector_mismatch.run_end(setup, blocks, 0.224, "lo", 0.874e-9, REFERENCE), REFERENCE)
    # a flat line is followed once, by at most JUMP
    assert len(runs) == 2 and abs(runs[1] - runs[0]) <= detector_mismatch.JUMP + 1e-15
    assert not dead.locked and dead.margin(0) < 0


def test_the_decks_time_the_pulse_from_the_sample_and_search_either_edge():
    assert "meas tran opened when v(xgm.pulse)=half rise=1 from=$&sampled" in detector_mismatch.PAIR
    assert "meas tran closed when v(xgm.pulse)=half fall=1 from=$&opened" in detector_mismatch.PAIR
    for edge in ("rise", "fall"):
        text = detector_mismatch.SEARCH % {"edge": edge, "tmax": detector_mismatch.DETECTOR_STEP}
        assert f"v(xsamp.iso)=$&level {edge}=last" in text
        assert f"tran 1p $&tstop 0 {detector_mismatch.DETECTOR_STEP}\n" in text
    decks = detector_mismatch.DETECTOR_DECK + detector_mismatch.SEARCH + detector_mismatch.PAIR
    assert decks.lower().count("xgm.") == decks.lower().count("xgm.pulse") == 2
    # the fallback with uic finds the tran line by its step
    pair = detector_mismatch.PAIR % {"tzero": 1e-9, "step": 1.5e-12, "wave": "w.data",
                                     "tmax": detector_mismatch.DETECTOR_STEP}
    assert pair.count(f"tran 1p $&tstop 0 {detector_mismatch.DETECTOR_STEP}\n") == 1
    threshold = detector_mismatch.THRESHOLD % {"inside": 1e-9, "outside": 1.1e-9, "steps": 8, "span": 8e-10,
                                               "tmax": detector_mismatch.THRESHOLD_STEP, "side": "hi", "sense": -1}
    for text, step in ((pair, detector_mismatch.DETECTOR_STEP), (threshold, detector_mismatch.THRESHOLD_STEP)):
        assert text.count("tran 1p $&tstop 0 ") == 1
        started = detector_mismatch.with_uic(text)
        assert started.count(f"tran 1p $&tstop 0 {step} uic\n") == 1 and "uic uic" not in started


def nominal_with(tmp_path, monkeypatch, **fake):
    setup, _ = fake_setup(tmp_path)
    runs, edges = [], []

    def search(setup, blocks, edge):
        edges.append(edge)
        return 0.874e-9, (0.224, 0.448)

    def draw_of(setup, blocks, end, levels, reference):
        one = end_draw(end, reference)
        one.vctrl = end.vctrl
        return one

    monkeypatch.setattr(detector_mismatch, "detector_run", fake_detector(runs=runs, **fake))
    monkeypatch.setattr(detector_mismatch, "search", search)
    def thresholds(setup, blocks, end):
        return 0.307, 0.155

    monkeypatch.setattr(detector_mismatch, "thresholds", thresholds)
    monkeypatch.setattr(detector_mismatch, "switch_thresholds", lambda *args: (0.306, 0.156))
    monkeypatch.setattr(detector_mismatch, "draw_of", draw_of)
    return detector_mismatch.nominal_draws(setup), edges


def test_the_nominal_sets_the_slope_that_seeds_follow(tmp_path, monkeypatch):
    (draws, ends, centres, references), edges = nominal_with(tmp_path, monkeypatch, offset=0.005)
    assert edges == ["fall"] and ends == (0.224, 0.448)
    assert all(draw.locked for draw in draws)
    assert references[0] == pytest.approx(draws[0].charge_per_volt) and references[0] < 0


def test_a_nominal_that_pushes_away_or_is_dead_leaves_no_slope_to_follow(tmp_path, monkeypatch):
    (draws, _, _, references), edges = nominal_with(tmp_path, monkeypatch, offset=0.005, sign=1.0)
    assert edges == ["fall", "rise"]
    assert references == (0.0, 0.0) and not any(draw.locked for draw in draws)
    # tails off: only the current after the pulse, which the held value does not move
    (draws, _, _, references), _ = nominal_with(tmp_path, monkeypatch, offset=0.0, size=0.0)
    assert references == (0.0, 0.0) and not any(draw.locked for draw in draws)
    seed = draw(HELD, [0.33e-15, -0.24e-15], reference=references[0])
    assert not seed.locked


def test_detector_runs_accept_the_transient_ramp_but_not_a_lost_operating_point(monkeypatch, tmp_path):
    """An operating point found by ngspice's supply ramp is kept; one that no fallback finds still fails."""
    seen = []

    def fake_run(deck, folder, name="run", nice=0, fatal=ngspice.FATAL):
        seen.append(fatal)
        return "censa_deck_done"

    monkeypatch.setattr(ngspice, "run", fake_run)
    context = type("Context", (), {"includes": lambda self: "", "nice": 0})()
    detector_mismatch.detector_run(context, "", ".control\n%(options)s\n.endc\n", tmp_path, 1)
    assert seen == [ngspice.FATAL_BUT_GMIN]
    ramp = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
            "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert not ngspice.FATAL_BUT_GMIN.search(ramp)
    assert ngspice.FATAL.search(ramp)
    assert ngspice.FATAL_BUT_GMIN.search("Error: Transient op failed, timestep too small\n")


def test_without_a_nominal_lock_point_the_seeds_are_not_run(tmp_path, monkeypatch):
    from types import SimpleNamespace

    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* netlist\n")
    context = SimpleNamespace(folder=tmp_path, corner=SimpleNamespace(vdd=0.7), netlist=str(netlist))
    fit = SimpleNamespace(parameters=SimpleNamespace(helper=SimpleNamespace(leak=0.0)))
    locked = draw([0.22, 0.25], [1e-15, -2e-15])
    dead = draw([0.22, 0.25], [1.000e-15, 0.999e-15])
    seeded = []
    monkeypatch.setattr(detector_mismatch.analysis, "operating_point", lambda *args: SimpleNamespace(kvco=3e9))
    monkeypatch.setattr(detector_mismatch, "run_draw", lambda setup, seed, *args: seeded.append(seed) or [locked, locked])
    for nominal, runs in (([locked, dead], 0), ([dead, locked], 0), ([locked, locked], 3)):
        seeded.clear()
        monkeypatch.setattr(detector_mismatch, "nominal_draws", lambda setup: (nominal, (0.224, 0.448), (0, 0), (1, 1)))
        _, _, _, draws = detector_mismatch.run_all(context, None, (1, 2, 3), fit, workers=1)
        assert len(seeded) == runs and len(draws) == 2 + 2 * runs


def test_without_a_nominal_lock_point_both_rows_fail_on_the_nominal_figures():
    rows = [row(0, -68.0, 90.0), row(0, 0.0, -367.0, vctrl=HIGH, locked=0)]
    found = detector_mismatch.figures_without_seeds(rows, 1e-12)
    assert found["spur_worst_dbc"] == 0.0 and found["window_margin_mv"] == -367.0
    assert found["window_margin_vctrl_v"] == HIGH and found["seeds"] == 0
    assert found["seeds_without_lock"] == len(detector_mismatch.SEEDS) and found["nominal_ends_without_lock"] == 1
    assert found["sampled_jitter_ps"] == pytest.approx(1.0)

    # the noise estimate not run: no jitter, and no spur of the end that locks
    found = detector_mismatch.figures_without_seeds([row(0, float("nan"), 90.0), rows[1]])
    assert found["window_margin_mv"] == -367.0 and found["spur_worst_dbc"] == 0.0
    assert "sampled_jitter_ps" not in found and "spur_nominal_dbc" not in found
    with pytest.raises(ValueError, match="must be run"):
        detector_mismatch.figures_without_seeds([row(0, -68.0, 90.0), row(0, -67.0, 85.0, vctrl=HIGH)], 1e-12)
    with pytest.raises(ValueError, match="alone"):
        detector_mismatch.figures_without_seeds([*rows, row(1, -60.0, 80.0)], 1e-12)


# ----------------------------------------------------------------------------
# Comparator clock and thresholds on the detector deck
# ----------------------------------------------------------------------------

CLOCKED = {"sampled0": 0.9e-9, "sampled1": 0.903e-9, "pulse_delay0": 150e-12, "pulse_delay1": 150e-12,
           "pulse_width0": 375e-12, "pulse_width1": 375e-12, "judged0": 1.435e-9, "judged1": 1.438e-9,
           "hold_end0": 2.9e-9}


def test_a_clock_inside_the_pulse_or_after_the_hold_is_refused():
    after, left, delay = detector_mismatch.clock_times(CLOCKED, 3)
    assert after == pytest.approx(10e-12) and left == pytest.approx(1.465e-9) and delay == pytest.approx(535e-12)
    inside = CLOCKED | {"judged1": 1.42e-9}
    with pytest.raises(detector_mismatch.ClockError, match="before the pulse closes"):
        detector_mismatch.clock_times(inside, 3)
    late = CLOCKED | {"hold_end0": 1.4e-9}
    with pytest.raises(detector_mismatch.ClockError, match="after the hold ends"):
        detector_mismatch.clock_times(late, 3)


def test_the_detector_runs_refuse_a_clock_inside_the_pulse(tmp_path, monkeypatch):
    setup, blocks = fake_setup(tmp_path)
    inner = fake_detector(0.01, runs=[])

    def early(*args, **kwargs):
        return inner(*args, **kwargs).replace("judged1 = 1.265000000e-09", "judged1 = 1.200000000e-09")

    monkeypatch.setattr(detector_mismatch, "detector_run", early)
    with pytest.raises(detector_mismatch.ClockError):
        detector_mismatch.run_end(setup, blocks, 0.224, "lo", 0.874e-9, REFERENCE)


def test_the_worst_clock_margins_are_printed_in_sigmas():
    rows = [row(0, -70.0, 60.0), row(0, -71.0, 61.0, vctrl=HIGH)]
    rows += [row(seed, -70.0, 60.0, vctrl=vctrl) for seed in (1, 2, 3) for vctrl in (LOW, HIGH)]
    found = detector_mismatch.figures(rows, 1e-12, -42e-15)
    assert found["clock_after_close_worst_ps"] == 11.0 and found["clock_after_close_seed"] == 1
    assert found["clock_before_end_worst_ps"] == 1397.0 and found["clock_before_end_seed"] == 3
    sigma = float(np.std([561.0, 561.0, 562.0, 562.0, 563.0, 563.0], ddof=1))
    assert found["clock_sigma_ps"] == pytest.approx(sigma)
    assert found["clock_after_close_sigmas"] == pytest.approx(11.0 / sigma)


def latch_detector(high, low=0.1489, slope=-15e-3 / 1e-12, centre=0.874e-9, held_at=0.231, undecided=()):
    """A fake detector_run that answers the threshold search with latches at high and low (V)."""
    import re

    def run(context, frozen, text, folder, seed, name="detector"):
        inside = float(re.search(r"^let d_in = (\S+)$", text, re.MULTILINE).group(1))
        outside = float(re.search(r"^let d_out = (\S+)$", text, re.MULTILINE).group(1))
        steps = int(re.search(r"^repeat (\d+)$", text, re.MULTILINE).group(1))
        side = re.search(r"xcmp\.(hi|lo)_out_hold", text).group(1)
        sense = -1 if side == "hi" else 1
        h_in = h_out = -1.0
        count = 0
        for step in range(steps):
            delay = (inside + outside) / 2
            held = held_at + slope * (delay - centre)
            past = held > high if side == "hi" else held < low
            if step in undecided:
                count += 1
            if past:
                outside, h_out = delay, held
            else:
                inside, h_in = delay, held
        values = {f"threshold_{side}": (h_in + h_out) / 2, f"inside_{side}": h_in, f"outside_{side}": h_out,
                  f"undecided_{side}": count}
        assert sense in (-1, 1)
        return "".join(f"{key} = {value:.9e}\n" for key, value in values.items())

    return run


def threshold_end(centre=0.874e-9, slope=-15e-3 / 1e-12):
    step = detector_mismatch.STEP
    pair = ((centre - step, 0.231 - slope * step, 0.0), (centre + step, 0.231 + slope * step, 0.0))
    found = {"vhi0": 0.307, "vlo0": 0.155, "judged0": 1.435e-9, "sampled0": 0.9e-9, "judged1": 1.438e-9,
             "sampled1": 0.903e-9, "tzero": centre}
    return detector_mismatch.End(vctrl=0.224, tag="lo", points=list(pair), pair=pair, found=found, static=0.0,
                                 wave=None)


def test_thresholds_are_bisected_on_the_detector_deck(tmp_path, monkeypatch):
    setup, blocks = fake_setup(tmp_path)
    monkeypatch.setattr(detector_mismatch, "detector_run", latch_detector(0.3123, 0.1489))
    high, low = detector_mismatch.thresholds(setup, blocks, threshold_end())
    resolution = 2 * detector_mismatch.SEARCH_RANGE / 2 ** detector_mismatch.SEARCH_STEPS
    assert high == pytest.approx(0.3123, abs=resolution) and low == pytest.approx(0.1489, abs=resolution)


def test_a_threshold_beyond_the_search_or_an_undecided_latch_fails(tmp_path, monkeypatch):
    setup, blocks = fake_setup(tmp_path)
    monkeypatch.setattr(detector_mismatch, "detector_run", latch_detector(0.307 + 0.10))
    with pytest.raises(ngspice.SimulationError, match="at an end of the search"):
        detector_mismatch.thresholds(setup, blocks, threshold_end())
    monkeypatch.setattr(detector_mismatch, "detector_run", latch_detector(0.31, undecided=(7,)))
    with pytest.raises(ngspice.SimulationError, match="had not decided"):
        detector_mismatch.thresholds(setup, blocks, threshold_end())
