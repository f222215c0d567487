# ============================================================================
# test_mismatch.py                  Frozen draws and the mismatch figures
# ============================================================================

import math

import numpy as np
import pytest

from censa import detector_mismatch, mismatch, model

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
    text, name, drawn = mismatch.freeze(NETLIST, "outer", mismatch.generator(3), "seed3")
    assert name == "outer__seed3"
    assert [path for path, _, _ in drawn] == ["Xone.Np", "Xone.Nn", "Xtwo.Np", "Xtwo.Nn"]
    assert "agauss" not in text
    assert "inner__seed3__Xone" in text and "inner__seed3__Xtwo" in text
    values = [value for _, _, value in drawn]
    assert len(set(values)) == 4
    for value in values:
        assert f"delvtrand={value:.6e}" in text


def test_a_seed_draws_the_same_devices_every_time():
    first = mismatch.freeze(NETLIST, "outer", mismatch.generator(5), "a")[2]
    again = mismatch.freeze(NETLIST, "outer", mismatch.generator(5), "a")[2]
    other = mismatch.freeze(NETLIST, "outer", mismatch.generator(6), "a")[2]
    assert first == again
    assert first != other


def test_sigma_follows_the_fins():
    assert mismatch.sigma(2) == pytest.approx(15e-3)
    assert mismatch.sigma(8) == pytest.approx(7.5e-3)
    assert mismatch.sigma(1) == pytest.approx(15e-3 * math.sqrt(2))
    # the draws of many seeds have that spread
    twos, eights = [], []
    for seed in range(1, 401):
        for path, fins, value in mismatch.freeze(NETLIST, "inner", mismatch.generator(seed), "s")[2]:
            (twos if fins == 2 else eights).append(value)
    assert np.std(twos) == pytest.approx(15e-3, rel=0.1)
    assert np.std(eights) == pytest.approx(7.5e-3, rel=0.1)


def test_a_device_without_its_draw_is_refused():
    broken = NETLIST.replace(" delvtrand={mc*agauss(0,sv/sqrt(8),1)}", "")
    with pytest.raises(mismatch.MismatchError, match="no delvtrand"):
        mismatch.freeze(broken, "outer", mismatch.generator(1), "s")
    wrong = NETLIST.replace("sqrt(8)", "sqrt(2)")
    with pytest.raises(mismatch.MismatchError, match="draws for 2 fins"):
        mismatch.freeze(wrong, "outer", mismatch.generator(1), "s")
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.freeze(NETLIST, "nokit_cell", mismatch.generator(1), "s")
    with pytest.raises(mismatch.MismatchError, match="no .ends"):
        mismatch.freeze(NETLIST.replace(".ends outer", ""), "outer", mismatch.generator(1), "s")
    for seed in (0, -1, 1.5, True):
        with pytest.raises(mismatch.MismatchError):
            mismatch.generator(seed)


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

def draw(held, charge, hi=0.35, lo=0.12, kick_charge=None):
    return detector_mismatch.Draw(seed=1, tzero=1e-9, held=np.array(held), vref=0.23, vhi=hi, vlo=lo,
                                  charge=np.array(charge), threshold_hi=hi, threshold_lo=lo, kick_charge=kick_charge)


def test_the_lock_point_lies_where_the_charge_is_zero():
    one = draw([0.22, 0.25], [1e-15, -2e-15])
    assert one.lock_held == pytest.approx(0.23)
    assert one.kpd == pytest.approx(0.03 / 3e-12)
    assert one.locked
    swapped = draw([0.25, 0.22], [-2e-15, 1e-15])
    assert swapped.lock_held == pytest.approx(0.23)


def test_a_draw_without_a_lock_point_sits_at_a_rail():
    # charge barely moves with the delay: the zero lies far beyond half a ring period
    dead = draw([0.22, 0.25], [1.000e-15, 0.999e-15])
    assert not dead.locked
    assert dead.lock_held == pytest.approx(0.7)
    assert dead.margin(0) == pytest.approx(0.35 - 0.7)
    flat = draw([0.22, 0.25], [-1e-18, -1e-18])
    assert not flat.locked and flat.lock_held == 0.0
    # a zero 10.5 ps away is still a lock point
    near = draw([0.22, 0.25], [4e-15, 3e-15])
    assert near.locked and near.lock_held == pytest.approx(0.22 + 0.03 * 4)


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
    rows = detector_mismatch.rows_of(fit, point, [locked, dead], lambda phase: np.full_like(phase, 2e-12 / 1e-15), 1e-12,
                                     0.7)
    assert rows[0]["locked"] == 1 and rows[0]["spur_dbc"] < -60
    assert rows[1]["locked"] == 0 and rows[1]["spur_dbc"] == 0.0
    assert rows[1]["margin_mv"] < 0


def test_the_worst_seed_is_picked_in_either_order_and_never_the_nominal():
    def row(seed, spur, margin, locked=1):
        return {"seed": seed, "locked": locked, "lock_mv": 1.0 * seed, "threshold_hi_mv": 100.0,
                "threshold_lo_mv": -100.0, "kpd_mv_ps": 15.0, "static_na": 20.0, "kick_fs": -40.0 - seed,
                "spur_dbc": spur, "margin_mv": margin}

    rows = [row(0, -30.0, -500.0), row(1, -60.0, 80.0), row(2, -55.0, 20.0), row(3, -70.0, 50.0, locked=0)]
    for order in (rows, [rows[0], *reversed(rows[1:])]):
        found = detector_mismatch.figures(order, 1e-12, -42e-15)
        assert found["spur_worst_dbc"] == -55.0 and found["spur_worst_seed"] == 2
        assert found["window_margin_mv"] == 20.0 and found["window_margin_seed"] == 2
        assert found["seeds_without_lock"] == 1 and found["seeds"] == 3
        assert found["kick_worst_fs"] == -43.0 and found["kick_fit_fs"] == pytest.approx(-42.0)
    with pytest.raises(ValueError):
        detector_mismatch.figures(rows[1:], 1e-12, -42e-15)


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
