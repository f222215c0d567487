# ============================================================================
# logic_cases.py                    Cases of the censa_ctrl logic bench
# ============================================================================

import json
import os
import pathlib
import traceback

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import LogicArray

from censa import harness, model, snapshot
from censa.harness import CLEAR, CTRL, ENABLE, NDIV, SELFTEST, ST_LIMITS, ST_WINDOW

LOCKED_PS = 5.0                      # cold start ends with the error inside this
COLD_LIMIT = 3000                    # reference periods allowed for a cold start (12 us)
FAIL_LIMIT = 4000                    # reference periods allowed for cal_fail after two handover limits (16 us)
HOLD = 64                            # periods kept after lock to judge it
T_REF_US = model.T_REF * 1e6
FITS = {}
CURRENT = []                         # the bench of the running case


def fit(corner):
    if corner not in FITS:
        FITS[corner] = snapshot.load(corner, os.environ["CENSA_FITS"])
    return FITS[corner]


class Miss(Exception):
    """A check of a case that did not hold."""


def check(condition, text):
    if not condition:
        raise Miss(text)


# ----------------------------------------------------------------------------
# Common steps
# ----------------------------------------------------------------------------

async def fresh(dut, corner="typical", seed=1):
    fitted, vdd = fit(corner)
    bench = harness.Bench(dut, fitted, vdd, seed=seed)
    CURRENT.append(bench)
    await bench.start()
    await bench.reset()
    return bench


def settled_from(bench, first, tail=LOCKED_PS * 1e-12):
    """First period from which every sample lies within tail of the lock point, or None."""
    errors = np.array([abs(row.error) for row in bench.rows[first:]])
    outside = np.flatnonzero(errors >= tail)
    if len(outside) == len(errors):
        return None
    return first + (int(outside[-1]) + 1 if len(outside) else 0)


def ring_ratio(bench, periods=32):
    """Ring cycles a reference period over the last periods."""
    rows = bench.rows
    return (rows[-1].cycles - rows[-1 - periods].cycles) / periods


async def lock_up(bench, n, limit=COLD_LIMIT, since=None):
    """From now to the lock flag, then until the error has stayed inside LOCKED_PS for HOLD periods.

    Returns the time to the lasting error inside LOCKED_PS and the time to
    the flag, in us from since (s), or from now. A period's sample is taken
    at its start.
    """
    first = len(bench.rows)
    since = bench.rows[-1].time if since is None else since
    taken = await bench.until(lambda b: b.last.lock == 1, limit)
    check(taken is not None, f"no lock within {limit} periods (state {bench.state()}, band {bench.last.band})")
    inside = await bench.until(lambda b: all(abs(row.error) < LOCKED_PS * 1e-12 for row in b.rows[-HOLD:]), limit)
    check(inside is not None, f"the error did not stay inside {LOCKED_PS} ps for {HOLD} periods after lock")
    flagged = first + taken
    check(bench.rows[flagged - 1].state in ("HANDOVER", "SAMPLER", "LOCKED", "RECOVER"),
          f"lock raised in state {bench.rows[flagged - 1].state}")
    check(all(row.lock for row in bench.rows[flagged:]), "lock dropped after it was declared")
    settled = settled_from(bench, first)
    ratio = ring_ratio(bench)
    check(abs(ratio - n) < 0.01, f"ring runs {ratio:.4f} cycles a period, not {n}")
    sampled = bench.rows[settled].time - model.T_REF
    return (sampled - since) * 1e6, (bench.rows[flagged - 1].time - since) * 1e6


def save_rows(bench, name):
    folder = pathlib.Path(os.environ["CENSA_FOLDER"])
    rows = np.array([(row.time * 1e6, row.band, row.vctrl, row.error * 1e12, row.lock, harness.STATES.index(row.state)
                      if row.state in harness.STATES else -1, row.pulses) for row in bench.rows])
    np.savetxt(folder / f"{name}.csv", rows, delimiter=",", fmt="%.6g",
               header="time_us,band,vctrl_v,error_ps,lock,state,pulses", comments="")


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

async def cold_start(dut, corner, n, keep=False):
    bench = await fresh(dut, corner)
    await bench.write(NDIV, n)
    settle_us, flag_us = await lock_up(bench, n, since=bench.released)
    if keep:
        save_rows(bench, f"cold_{corner}_n{n}")
    return {"cold_lock_us": settle_us, "lock_flag_us": flag_us, "band": bench.last.band}


# ----------------------------------------------------------------------------
# Locked loop
# ----------------------------------------------------------------------------

async def locked(dut, corner="typical", n=32, seed=1):
    bench = await fresh(dut, corner, seed)
    if n != 32:
        await bench.write(NDIV, n)
    await lock_up(bench, n)
    return bench


STATUS_LATENCY = 16                  # reference periods for a flag to cross into the bus domain


async def read_status(bench):
    """STATUS over the bus, after the flags have had time to cross, with the reference running or not."""
    await Timer(STATUS_LATENCY * harness.T_REF_PS, unit="ps")
    return await bench.status()


def move_lock_point(plant, lead):
    """Move the divider edge so that it lies lead after the reference edge at the sampler's lock point.

    The edge seen now is off by the sampled error until the sampler has pulled
    the loop in.
    """
    seen = plant.divider_lead if plant.divider_lead is not None else 0.0
    plant.shift_divider((lead - seen - plant.sampled_error) * plant.frequency(plant.v2))


def divider_seen(bench):
    """The last divider edge lies within half a period of the last reference edge, so divider_lead is current."""
    plant = bench.plant
    return abs(plant.divider_rise - plant.reference_time) < model.T_REF / 2


async def lock_point_beyond(bench, beyond=25e-12):
    """Move the lock point beyond the dead zone as the helper starts, so that the helper settles against it.

    Moved at handover, the edge would keep the sampled error that the settled
    helper left. Where that error is negative the edge lands beyond the dead
    zone, which no settled helper hands over, and the helper's pulses then
    throw the sampler a ring period.
    """
    taken = await bench.until(lambda b: b.state() == "HELPER" and divider_seen(b), COLD_LIMIT)
    check(taken is not None, f"the helper never started (state {bench.state()})")
    move_lock_point(bench.plant, bench.plant.p.helper.dead_zone_up + beyond)


def held_per_second(bench):
    """dV/dt of the held sample at the lock point, for an offset given in time."""
    plant = bench.plant
    detector, lock = plant.detector, plant.lock
    f = detector.f_ring
    step = 0.004
    return float(detector.held_at(lock + step) - detector.held_at(lock - step)) / (2 * step) * f


# ----------------------------------------------------------------------------
# Calibration that cannot succeed
# ----------------------------------------------------------------------------

def out_of_reach(n, side, margin=0.05):
    """Ring frequency scale that puts N f_ref beyond every band by a margin."""
    ring = fit("typical")[0].parameters.ring
    target = n * model.F_REF
    if side == "slow":
        top = max(max(ring.frequency(15, v) for v in ring.span(15)), target)
        return (1 - margin) * target / top - 1
    bottom = min(ring.frequency(0, v) for v in ring.span(0))
    return (1 + margin) * target / bottom - 1


def restarts(rows):
    """Entries to PRESET after the first."""
    states = [row.state for row in rows]
    return sum(1 for a, b in zip(states, states[1:]) if b == "PRESET" and a != "PRESET") - 1


async def cal_fail(dut, n, limit_restarts=None, **fault):
    """cal_fail and STATUS on a calibration that cannot succeed; limit_restarts, when given, is the restart count due."""
    fitted, vdd = fit("typical")
    bench = harness.Bench(dut, fitted, vdd, seed=1)
    CURRENT.append(bench)
    for name, value in fault.items():
        setattr(bench.plant.fault, name, value)
    await bench.start()
    await bench.reset()
    await bench.write(NDIV, n)
    taken = await bench.until(lambda b: b.last.cal_fail == 1, FAIL_LIMIT)
    check(taken is not None, f"no cal_fail within {FAIL_LIMIT} periods (state {bench.state()}, "
                             f"{restarts(bench.rows)} restarts)")
    check(not any(row.lock for row in bench.rows), "lock raised on a calibration that cannot succeed")
    status = await read_status(bench)
    check(status["cal_fail"] == 1 and status["lock"] == 0, f"STATUS reads {status}")
    found = restarts(bench.rows)
    if limit_restarts is not None:
        check(found == limit_restarts, f"{found} restarts before cal_fail, not {limit_restarts}")
    return {"cal_fail": 1, "cal_fail_us": taken * T_REF_US, "restarts": found}


# ----------------------------------------------------------------------------
# Reference removed and restored
# ----------------------------------------------------------------------------

async def reference_removed(dut, n):
    bench = await locked(dut, n=n)
    bench.reference_on = False
    removed = len(bench.rows)
    taken = await bench.until(lambda b: b.last.ref_lost == 1, 200)
    check(taken is not None, "ref_lost not raised within 200 periods")
    check(bench.last.lock == 0, "lock still asserted with ref_lost")
    await bench.periods(20)
    status = await read_status(bench)
    check(status["ref_lost"] == 1 and status["lock"] == 0 and status["lol"] == 1,
          f"STATUS over bus_clk with the reference stopped reads {status}")
    cycles = len(bench.rows) - removed - 20

    bench.reference_on = True
    await lock_up(bench, n)
    await bench.write(CLEAR, 0b110)
    await bench.periods(8)
    status = await read_status(bench)
    check(status["ref_lost"] == 0 and status["lol"] == 0 and status["lock"] == 1, f"after CLEAR, STATUS reads {status}")
    return {"ref_loss_cycles": taken, "stopped_status_read": 1, "cycles_to_flag": cycles}


# ----------------------------------------------------------------------------
# Wrong band and NDIV writes
# ----------------------------------------------------------------------------

async def wrong_band(dut, offset, n=28):
    bench = await locked(dut, n=n)
    bench.plant.fault.band_offset = offset
    taken = await bench.until(lambda b: b.last.wrong_band == 1, 200)
    check(taken is not None, "wrong_band not raised within 200 periods")
    status = await read_status(bench)
    check(status["wrong_band"] == 1, f"STATUS reads {status}")
    await lock_up(bench, n)
    return {"wrong_band_cycles": taken}


async def ndiv_write(dut, before, after):
    bench = await locked(dut, n=before)
    await bench.write(NDIV, after)
    dropped = await bench.until(lambda b: b.last.lock == 0, 64)
    check(dropped is not None, "lock still asserted 64 periods after the NDIV write")
    settle_us, _ = await lock_up(bench, after)
    return {"relock_us": settle_us, "lock_dropped_periods": dropped}


# ----------------------------------------------------------------------------
# R2: the divider edge on each side of the reference edge
# ----------------------------------------------------------------------------

async def divider_across(dut, reach=40e-12, rate=0.5e-12):
    bench = await locked(dut)
    plant = bench.plant
    start = plant.divider_lead
    check(start is not None, "no divider edge near the reference edge in lock")
    seen = []
    for target in (-reach, reach):
        lead = plant.divider_lead
        steps = int(abs(target - lead) / rate) + 1
        for _ in range(steps):
            plant.shift_divider(np.sign(target - lead) * rate * plant.frequency(plant.v2))
            await bench.periods(1)
            seen.append(plant.divider_lead)
        await bench.periods(48)
    check(min(seen) < 0 < max(seen), "the divider edge never crossed the reference edge")
    rows = bench.rows[-(len(seen) + 96):]
    check(all(row.lock for row in rows) and not any(row.lol for row in rows),
          "lock dropped while the divider edge crossed the reference edge")
    return {"lead_start_ps": start * 1e12, "lead_min_ps": min(seen) * 1e12, "lead_max_ps": max(seen) * 1e12}


# ----------------------------------------------------------------------------
# R18: balance and drift at handover
# ----------------------------------------------------------------------------

def beyond_dead_zone(plant):
    helper = plant.p.helper
    return plant.divider_lead > helper.dead_zone_up or plant.divider_lead < -helper.dead_zone_dn


async def handover(dut, balance):
    bench = await fresh(dut)
    plant = bench.plant
    if balance:
        await lock_point_beyond(bench)
    taken = await bench.until(lambda b: b.state() == "HANDOVER", COLD_LIMIT)
    check(taken is not None, f"handover never reached (state {bench.state()})")
    drifted = len(bench.rows)
    if not balance:
        plant.fault.drift = 2.5e-3
    await lock_up(bench, 32)
    found = {"sampler_seen": int(any(row.state == "SAMPLER" for row in bench.rows)), "restarts": restarts(bench.rows),
             "lead_ps": plant.divider_lead * 1e12}
    check(found["restarts"] == 0, f"calibration restarted {found['restarts']} times after handover")
    if balance:
        check(plant.divider_lead > plant.p.helper.dead_zone_up,
              f"the divider edge lies {found['lead_ps']:.0f} ps from the reference in lock, inside the dead zone")
        check(found["sampler_seen"], "the balance never isolated the helper")
        return found

    # A drift can leave the sampler on a lock point beyond the dead zone. The
    # helper's pull then ends inside the sampler's capture and only the balance
    # can finish, so isolation is wrong only before the helper has acted or
    # with the lock point inside the dead zone.
    rows = bench.rows[drifted:]
    acted = next((k for k, (a, b) in enumerate(zip(rows, rows[1:]), 1) if b.pulses > a.pulses), None)
    isolated = next((k for k, row in enumerate(rows) if row.state == "SAMPLER"), None)
    if isolated is not None:
        check(acted is not None and acted < isolated, "the helper was isolated on a drifting ring before it acted")
        check(beyond_dead_zone(plant), f"the helper was isolated on a drifting ring, and the divider edge lies "
                                       f"{found['lead_ps']:.0f} ps from the reference in lock, inside the dead zone")
    return found


# ----------------------------------------------------------------------------
# R19: window-only loss of lock
# ----------------------------------------------------------------------------

async def window_loss(dut, beyond):
    bench = await locked(dut)
    plant = bench.plant
    if beyond:
        lead = plant.divider_lead
        plant.shift_divider((plant.p.helper.dead_zone_up + 40e-12 - lead) * plant.frequency(plant.v2))
        await bench.periods(32)
    # Beyond the dead zone the helper returns and balances the sampler at a
    # positive error. The offset takes the sign of the held sample there, so
    # that it keeps those samples outside and cannot fake lock during the
    # balance.
    half = plant.fit.windows[harness.level(bench.dut.win)]
    plant.fault.offset = 2 * half * np.sign(held_per_second(bench))
    first = len(bench.rows)
    taken = await bench.until(lambda b: b.state() == "RECOVER", 64)
    check(taken is not None, "no window-only loss with every sample outside")
    await bench.periods(120 if beyond else 8)
    plant.fault.offset = 0.0
    await lock_up(bench, 32, limit=1000)
    rows = bench.rows[first:]
    states = [row.state for row in rows]
    check("PRESET" not in states, "a window-only loss restarted calibration")
    if not beyond:
        check("HANDOVER" not in states, "the helper came back although the sampler recovered")
    worst = max(abs(row.error) for row in rows)
    check(worst < 0.5 / plant.frequency(plant.v2), f"the return threw the sample {worst * 1e12:.1f} ps off lock")
    return {"worst_error_ps": worst * 1e12, "helper_back": int("HANDOVER" in states)}


# ----------------------------------------------------------------------------
# R20: a target on each side of a band edge
# ----------------------------------------------------------------------------

async def band_edge(dut, side, n=28):
    fitted, vdd = fit("typical")
    from censa import setting
    ring = fitted.parameters.ring
    target = n * model.F_REF
    vmid = setting.PRESET_SHARE * vdd
    band = setting.search(ring, n, vmid)
    if side == "above":
        drift = target / 1.018 / ring.frequency(band, vmid) - 1
    else:
        drift = target * 1.018 / ring.frequency(band + 1, vmid) - 1
    bench = harness.Bench(dut, fitted, vdd, seed=1)
    CURRENT.append(bench)
    bench.plant.fault.drift = float(drift)
    await bench.start()
    await bench.reset()
    await bench.write(NDIV, n)
    await lock_up(bench, n)
    low, high = fitted.tune_taps
    check(low <= bench.last.vctrl <= high, f"locked with vctrl {bench.last.vctrl:.3f} V outside the taps")
    return {"drift_pct": drift * 100, "band": bench.last.band, "vctrl_v": bench.last.vctrl}


# ----------------------------------------------------------------------------
# R5 and R10: jitter held, slip caught
# ----------------------------------------------------------------------------

# The offset is the largest lock offset of any seed of the mismatch bench,
# in time: seed 2 at slow and vtune_lo, -19.13 mV at -8.46 mV/ps (python3 -m
# censa.detector_mismatch --corner slow, datasheet section 4.1), so the case
# runs at slow.
WORST_SEED_CORNER = "slow"
WORST_SEED_OFFSET = 2.26e-12


async def jitter_hold(dut, windows=1000, rms=2.5e-12, off_centre=WORST_SEED_OFFSET):
    bench = await locked(dut, corner=WORST_SEED_CORNER)
    plant = bench.plant
    plant.fault.jitter_rms = rms
    plant.fault.offset = held_per_second(bench) * off_centre
    first = len(bench.rows)
    await bench.periods(32 * windows)
    rows = bench.rows[first:]
    drops = sum(1 for a, b in zip(rows, rows[1:]) if a.lock and not b.lock)
    outside = float(np.mean([abs(row.error) for row in rows]))
    check(drops == 0 and all(row.lock for row in rows), f"lock dropped {drops} times under the budgeted jitter")
    return {"windows": windows, "lock_drops": drops, "mean_abs_error_ps": outside * 1e12}


async def slip(dut):
    bench = await locked(dut)
    bench.plant.fault.gm_scale = 0.0
    bench.plant.fault.drift = 4e-3
    taken = await bench.until(lambda b: b.last.lock == 0, 32 * 10)
    check(taken is not None, "a slipping loop kept lock for 10 windows")
    return {"windows_to_loss": taken / 32}


# ----------------------------------------------------------------------------
# Self-test
# ----------------------------------------------------------------------------

async def selftest(dut, fault):
    bench = await locked(dut)
    if fault == "excursions":
        bench.plant.fault.offset = 2 * bench.plant.fit.windows[harness.level(bench.dut.win)]
    elif fault == "frequency":
        bench.plant.fault.gm_scale = 0.0
        bench.plant.fault.drift = 4e-3
    await bench.write(ST_WINDOW, 10)
    await bench.write(ST_LIMITS, 16)
    await bench.write(CTRL, ENABLE | SELFTEST)
    taken = await bench.until(lambda b: harness.level(b.dut.u_selftest.done) == 1, 1100)
    check(taken is not None, "the self-test never finished")
    await bench.periods(8)
    status = await read_status(bench)
    excursions = await bench.read(harness.EXCURSIONS)
    error = await bench.read(harness.FREQ_ERROR)
    error = error - 65536 if error >= 32768 else error
    check(status["st_done"] == 1, f"STATUS reads {status}")
    expected = 1 if fault is None else 0
    check(status["st_pass"] == expected, f"self-test pass {status['st_pass']} (excursions {excursions}, error {error})")
    return {"excursions": excursions, "freq_error": error, "st_pass": status["st_pass"]}


# ----------------------------------------------------------------------------
# R11: drift after calibration
# ----------------------------------------------------------------------------

async def drift(dut, corner, sign, rate=3e-6, reach=0.08):
    """Lock, then scale the ring's frequency slowly until lock is lost or the reach is spent.

    A ramp leaves a type-2 loop a steady phase error of rate over its natural
    frequency squared; 3e-6 a period leaves under 1 ps at slow, where the
    window is narrowest.
    """
    bench = await locked(dut, corner)
    plant = bench.plant
    flagged = lost = None
    while abs(plant.fault.drift) < reach:
        plant.fault.drift += sign * rate
        await bench.periods(1)
        if flagged is None and harness.level(bench.dut.tune_edge):
            flagged = plant.fault.drift
        if not bench.last.lock:
            lost = plant.fault.drift
            break
    status = await read_status(bench)
    check(flagged is not None and (lost is None or abs(flagged) < abs(lost)),
          "the tuning monitor did not warn before lock was lost")
    return {"drift_held_pct": abs(lost if lost is not None else plant.fault.drift) * 100,
            "drift_lost": int(lost is not None), "tune_flag_pct": abs(flagged) * 100,
            "tune_edge_status": status["tune_edge"]}


# ----------------------------------------------------------------------------
# Reset in the middle of each state
# ----------------------------------------------------------------------------

RESET_SETTLE = 2                     # reference periods for the divider domain's flags to clear
RESET_OUTPUTS = ("en_bias", "en_ring", "en_gm", "en_pfd", "en_cp", "en_out", "preset", "lock", "lol", "ref_lost")


async def reach(bench, state):
    plant = bench.plant
    if state in ("LOCKED", "RECOVER"):
        await lock_up(bench, 32)
        if state == "RECOVER":
            plant.fault.offset = 2 * plant.fit.windows[harness.level(bench.dut.win)]
    elif state == "SAMPLER":
        await lock_point_beyond(bench)
    elif state == "FAILED":
        plant.fault.stuck_ring = True
    taken = await bench.until(lambda b: b.state() == state, COLD_LIMIT)
    check(taken is not None, f"{state} never reached")


async def reset_in(dut, state):
    bench = await fresh(dut)
    await reach(bench, state)
    await bench.periods(2)
    check(bench.state() == state, f"{state} left within two periods, before the reset")
    bench.plant.fault = type(bench.plant.fault)()
    bench.dut.rst_n.value = 0
    await bench.periods(RESET_SETTLE)
    during = {name: harness.level(getattr(bench.dut, name)) for name in RESET_OUTPUTS}
    check(not any(during.values()), f"outputs {RESET_SETTLE} periods into reset: {during}")
    await bench.reset()
    await lock_up(bench, 32)
    return {}


# ----------------------------------------------------------------------------
# R27: divider domain flags when the ring stops
# ----------------------------------------------------------------------------

async def disable_locked(dut, off_us=4.0):
    """enable written low while locked, then high again."""
    bench = await locked(dut)
    await bench.write(CTRL, 0)
    written = len(bench.rows)
    dropped = await bench.until(lambda b: b.last.lock == 0, 32)
    check(dropped is not None, "lock still asserted 32 periods after enable was written low")
    await bench.periods(round(off_us / T_REF_US))
    rows = bench.rows[written + dropped:]
    check(bench.state() == "OFF" and not harness.level(dut.en_ring), f"state {bench.state()} with enable low")
    check(not any(row.lock or row.lol or row.ref_lost for row in rows), "a flag was raised with the part disabled")
    off = await read_status(bench)
    check(off["lock"] == 0 and off["lol"] == 0 and off["ref_lost"] == 0, f"STATUS with the part disabled reads {off}")

    enabled = len(bench.rows)
    await bench.write(CTRL, ENABLE)
    await lock_up(bench, 32)
    check(not any(row.lol for row in bench.rows[enabled:]), "lol raised after the part was enabled again")
    on = await read_status(bench)
    check(on["lock"] == 1 and on["lol"] == 0, f"STATUS after the part was enabled again reads {on}")
    return {"lock_drop_periods": dropped}


async def ring_stopped_locked(dut):
    """The ring stops while locked: lock falls, calibration fails, and lock and cal_fail never stand together."""
    bench = await locked(dut)
    bench.plant.fault.stuck_ring = True
    stopped = len(bench.rows)
    dropped = await bench.until(lambda b: b.last.lock == 0, 64)
    check(dropped is not None, "lock still asserted 64 periods after the ring stopped")
    failed = await bench.until(lambda b: b.last.cal_fail == 1, COLD_LIMIT)
    check(failed is not None, f"no cal_fail after the ring stopped (state {bench.state()})")
    await bench.periods(64)
    rows = bench.rows[stopped + dropped:]
    check(not any(row.lock for row in rows), "lock rose again with the ring stopped")
    check(not any(row.lock and row.cal_fail for row in bench.rows), "lock and cal_fail asserted together")
    status = await read_status(bench)
    check(status["lock"] == 0 and status["cal_fail"] == 1 and status["wrong_band"] == 1 and status["lol"] == 0,
          f"STATUS with the ring stopped reads {status}")
    return {"lock_drop_periods": dropped, "cal_fail_us": (dropped + failed) * T_REF_US}


# ----------------------------------------------------------------------------
# R28: a search that ends at band 0
# ----------------------------------------------------------------------------

async def band_bottom(dut, drift, corner="fast", n=24):
    """A cold start on a ring faster than its fit, where the search ends at band 0 with a low count."""
    fitted, vdd = fit(corner)
    bench = harness.Bench(dut, fitted, vdd, seed=1)
    CURRENT.append(bench)
    bench.plant.fault.drift = drift
    await bench.start()
    await bench.reset()
    await bench.write(NDIV, n)
    settle_us, _ = await lock_up(bench, n, since=bench.released)
    check(not any(row.cal_fail for row in bench.rows), "cal_fail raised on a ring that locks")
    searched = [row.band for row, after in zip(bench.rows, bench.rows[1:]) if row.state == "SEARCH" != after.state]
    return {"drift_pct": drift * 100, "search_band": searched[-1], "band": bench.last.band, "cold_lock_us": settle_us}


# ----------------------------------------------------------------------------
# Self-test flags on a new calibration
# ----------------------------------------------------------------------------

async def selftest_cleared(dut):
    bench = await locked(dut)
    await bench.write(ST_WINDOW, 6)
    await bench.write(ST_LIMITS, 16)
    await bench.write(CTRL, ENABLE | SELFTEST)
    taken = await bench.until(lambda b: harness.level(b.dut.u_selftest.done) == 1, 100)
    check(taken is not None, "the self-test never finished")
    before = await read_status(bench)
    check(before["st_done"] == 1 and before["st_pass"] == 1, f"STATUS after the self-test reads {before}")
    await bench.write(NDIV, 32)
    restarted = await bench.until(lambda b: b.state() == "PRESET", 32)
    check(restarted is not None, "the NDIV write did not restart calibration")
    after = await read_status(bench)
    check(after["st_done"] == 0 and after["st_pass"] == 0, f"STATUS after the NDIV write reads {after}")
    await lock_up(bench, 32)
    return {}


# ----------------------------------------------------------------------------
# The harness itself
# ----------------------------------------------------------------------------

async def unknown_output(dut):
    """An X put on en_gm between two edges. It must fail the case, so it is run by the tests, not the bench."""
    bench = await fresh(dut)
    await bench.periods(40)
    await RisingEdge(dut.clk_ref)
    await Timer(100, unit="ps")
    dut.u_sequencer.en_gm.value = LogicArray("X")
    await bench.periods(4)
    return {}


# ----------------------------------------------------------------------------
# Dispatch
# ----------------------------------------------------------------------------

def case_table():
    table = {}
    for corner in os.environ.get("CENSA_CORNERS", "typical,slow,fast").split(","):
        for n in range(24, 33):
            table[f"cold_{corner}_n{n}"] = (lambda dut, corner=corner, n=n:
                                            cold_start(dut, corner, n, keep=(n == 32)))
        table[f"drift_{corner}_up"] = lambda dut, corner=corner: drift(dut, corner, 1)
        table[f"drift_{corner}_down"] = lambda dut, corner=corner: drift(dut, corner, -1)
    table |= {
        "cal_fail_ring_slow":     lambda dut: cal_fail(dut, 32, drift=out_of_reach(32, "slow")),
        "cal_fail_ring_fast":     lambda dut: cal_fail(dut, 24, drift=out_of_reach(24, "fast")),
        "cal_fail_ring_stopped":  lambda dut: cal_fail(dut, 32, stuck_ring=True),
        "cal_fail_helper_dead":   lambda dut: cal_fail(dut, 32, pump_dead=True),
        "cal_fail_gm_dead":       lambda dut: cal_fail(dut, 32, limit_restarts=1, gm_scale=0.0),
        "cal_fail_window_stuck":  lambda dut: cal_fail(dut, 32, limit_restarts=1, window_stuck="win_hi"),
        "disable_while_locked":   disable_locked,
        "ring_stopped_while_locked": ring_stopped_locked,
        "ref_removed_n32":        lambda dut: reference_removed(dut, 32),
        "ref_removed_n24":        lambda dut: reference_removed(dut, 24),
        "wrong_band_up":          lambda dut: wrong_band(dut, 1),
        "wrong_band_down":        lambda dut: wrong_band(dut, -1),
        "ndiv_28_to_29":          lambda dut: ndiv_write(dut, 28, 29),
        "ndiv_28_to_27":          lambda dut: ndiv_write(dut, 28, 27),
        "ndiv_24_to_32":          lambda dut: ndiv_write(dut, 24, 32),
        "ndiv_32_to_24":          lambda dut: ndiv_write(dut, 32, 24),
        "divider_across_reference": divider_across,
        "handover_balance":       lambda dut: handover(dut, balance=True),
        "handover_drift":         lambda dut: handover(dut, balance=False),
        "window_loss_inside":     lambda dut: window_loss(dut, beyond=False),
        "window_loss_beyond":     lambda dut: window_loss(dut, beyond=True),
        "band_edge_above":        lambda dut: band_edge(dut, "above"),
        "band_edge_below":        lambda dut: band_edge(dut, "below"),
        "jitter_hold":            jitter_hold,
        "slip_caught":            slip,
        "selftest_good":          lambda dut: selftest(dut, None),
        "selftest_excursions":    lambda dut: selftest(dut, "excursions"),
        "selftest_frequency":     lambda dut: selftest(dut, "frequency"),
        "selftest_cleared_by_ndiv": selftest_cleared,
        "harness_unknown_output": unknown_output,
    }
    for step in range(13):
        table[f"band_bottom_fast_n24_{25 * step:03d}"] = lambda dut, step=step: band_bottom(dut, 0.0025 * step)
    for state in ("BIAS", "PRESET", "SEARCH", "HELPER", "TUNE", "HANDOVER", "SAMPLER", "LOCKED", "RECOVER", "FAILED"):
        table[f"reset_in_{state.lower()}"] = lambda dut, state=state: reset_in(dut, state)
    return table


@cocotb.test()
async def run_cases(dut):
    """Every case named in CENSA_CASES, each from a fresh plant and a reset."""
    table = case_table()
    results = pathlib.Path(os.environ["CENSA_RESULTS"])
    for name in os.environ["CENSA_CASES"].split(","):
        row = {"case": name}
        try:
            if name not in table:
                raise Miss("no such case")
            row |= await table[name](dut) or {}
            row["pass"] = True
        except Miss as miss:
            row |= {"pass": False, "note": str(miss)}
        except harness.UnknownLevel as unknown:
            row |= {"pass": False, "note": f"unknown level on an output: {unknown}"}
        except Exception:
            row |= {"pass": False, "note": "error: " + traceback.format_exc(limit=3).replace("\n", " | ")}
        if not row["pass"] and CURRENT:
            save_rows(CURRENT[-1], name)
        while CURRENT:
            CURRENT.pop().stop()
        with results.open("a") as stream:
            stream.write(json.dumps(row) + "\n")
        dut._log.info("%s: %s %s", name, "pass" if row["pass"] else "FAIL", row.get("note", ""))
