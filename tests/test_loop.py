# ============================================================================
# test_loop.py                      Sampled phase error on synthetic runs
# ============================================================================

import numpy as np
import pytest

from censa import loop

VDD     = 0.7
VREF    = 0.33
KPD     = 15.0
PERIOD  = 4e-9
FIRST   = 1e-9
STEP    = 1e-12
EDGE    = 20e-12
HELD_MV = np.array([12.0, -6.0, 3.0, -1.5, 0.75, -0.3, 0.15, 0.0])


def pulses(rises, falls):
    knots = np.column_stack([rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2]).ravel()
    return knots, np.tile([0, VDD, VDD, 0], len(rises))


def run(judge_after=None, drop=()):
    """A run of len(HELD_MV) reference periods. cmp_clk rises judge_after each sampling instant,
    except in the periods listed in drop."""
    instants = FIRST + PERIOD * np.arange(len(HELD_MV))
    time = np.arange(0, instants[-1] + PERIOD / 2, STEP)
    judge_after = np.full(len(instants), 0.5e-9) if judge_after is None else np.asarray(judge_after)
    kept = np.setdiff1d(np.arange(len(instants)), drop)

    # samp is high for 1 ns and falls at the sampling instant
    samp = np.interp(time, *pulses(instants - 1e-9, instants))

    # cmp_clk is high for 0.2 ns
    judged = instants[kept] + judge_after[kept]
    cmp_clk = np.interp(time, *pulses(judged, judged + 0.2e-9)) if len(kept) else np.zeros_like(time)

    # vhold steps to its new value 0.1 ns after each instant
    steps = np.repeat(instants + 0.1e-9, 2) + np.tile([0, EDGE], len(instants))
    before = np.r_[0.0, HELD_MV[:-1]]
    levels = VREF + 1e-3 * np.r_[0.0, np.column_stack([before, HELD_MV]).ravel()]
    vhold = np.interp(time, np.r_[0.0, steps], levels)

    return {"time": time, "v(xdut.samp)": samp, "v(xdut.cmp_clk)": cmp_clk, "v(xdut.vhold)": vhold,
            "v(xdut.vref)": np.full_like(time, VREF), "v(vctrl)": 0.3 + 1e6 * time}


# ----------------------------------------------------------------------------
# Every period judged
# ----------------------------------------------------------------------------

def test_samples_of_judged_run():
    table = loop.samples(run(), VDD, KPD)
    instants = FIRST + PERIOD * np.arange(len(HELD_MV))

    assert table.time == pytest.approx(instants, abs=1e-15)
    assert table.held_mv == pytest.approx(HELD_MV, abs=1e-9)
    assert table.error_ps == pytest.approx(HELD_MV / KPD, abs=1e-9)
    assert table.error_ps[:2] == pytest.approx([0.8, -0.4], abs=1e-9)
    assert table.vctrl == pytest.approx(0.3 + 1e6 * instants, abs=1e-12)


def test_first_period_may_go_unjudged():
    table = loop.samples(run(drop=[0]), VDD, KPD)

    assert len(table.time) == len(HELD_MV) - 1
    assert table.held_mv == pytest.approx(HELD_MV[1:], abs=1e-9)


def test_judged_just_within_two_ns():
    assert len(loop.samples(run(judge_after=np.full(len(HELD_MV), 1.9e-9)), VDD, KPD).time) == len(HELD_MV)


# ----------------------------------------------------------------------------
# Periods without a comparator clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drop, period", [([3], 3), ([7], 7), ([2, 5], 2), ([0, 1], 1),
                                          (list(range(len(HELD_MV))), 1)])
def test_unjudged_period_is_refused(drop, period):
    with pytest.raises(ValueError, match=f"reference period {period} "):
        loop.samples(run(drop=drop), VDD, KPD)


def test_late_comparator_clock_is_refused():
    late = np.full(len(HELD_MV), 0.5e-9)
    late[4] = 2.5e-9
    with pytest.raises(ValueError, match="reference period 4 "):
        loop.samples(run(judge_after=late), VDD, KPD)


def test_missing_column_is_refused():
    data = run()
    del data["v(xdut.cmp_clk)"]
    with pytest.raises(KeyError):
        loop.samples(data, VDD, KPD)
