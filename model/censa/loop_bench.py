# ============================================================================
# loop_bench.py                     Closed-loop bench at one corner
# ============================================================================

import argparse
import dataclasses
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import agreement, analysis, blocks, cosim, lock_figures, logic_bench, loop, measure, model, ngspice, setting, snapshot
from .model_bench import MODEL_PERIODS, children_cpu_min, show

F_REF = model.F_REF
PERIOD = model.T_REF
SWALLOW = 8
N = 24 + SWALLOW                     # ring periods a reference period
TARGET = N * F_REF
TAIL_PS = 0.3                        # settling tail below which spur and jitter are taken
STEP_PS = 10.0                       # phase step of the settling and whole-deck runs
LOCKED_PERIODS = 16                  # periods in lock that spur and jitter need
TRIMS = 4                            # open-loop frequency trims
LINEAR_MV = 40.0                     # held deviation within which the detector is taken as linear
POLARITY_MV = 20.0                   # held deviation from which the first pulse's charge shows the polarity
LAG_GUESS_PS = 9.0                   # crossing ahead of the sampling instant at lock, first cut at typical
FIT_LENGTH = 9e-9                    # open-loop run that settles the ring's frequency
FIT_SETTLE = 3e-9                    # ring start-up left out of its frequency
SEARCHES = 6                         # reference delays tried to find the linear range
KPD_STEP_PS = 2.0
WALL_LIMIT_MIN = 30.0
# The settling run is the longest chain of the sign-off, so the transistor
# run and its probes go at a lower priority beside it, as the model and
# logic benches do (signoff/censa.toml).
TRANSISTOR_NICE = 5
TRANSISTOR_PERIODS = 92              # the whole-deck run; at least the model's settling time plus LOCKED_PERIODS
FIRST_STEP_PERIODS = 92              # the settling run's first step, read before the small step; see the note on the sign-off time
SMALL_STEP_PS = 2.0                  # the settling run's second reference step, from period FIRST_STEP_PERIODS on
SETTLING_PERIODS = 122               # the settling run: both steps, and two count windows of the logic in lock
FIRST_EDGE = blocks.FIRST_EDGE       # the bias and the ring settle from zero before it
CHECK_PERIODS = 11                   # the transistor run, started in lock
START_PERIODS = 2                    # its first samples, while the bias and the transconductor's replica settle
READ_PERIODS = 8                     # its locked periods after those, which spur and jitter are read over
SIGN_PS = 2.0                        # start error of the probe that shows the correction's sign
POWER_SKIP = 2                       # its first periods, left out of its power
DIVIDER_PROBE = 10e-9                # open-loop run of the settling deck that places its divider's edge
DIVIDER_MATCH = 2e-12                # divider edge of the settling run against the whole deck's
# The settling run holds the ring and dividers behavioural. The helper PFD,
# which the loop keeps in reset in that run, is a stand-in that holds up
# and dn low (benches/behavioural/fll_pfd_reset.sp): as transistors it took
# a fifth of the run's time (60 ns of the deck at typical: 272 s against
# 217 s with a behavioural PFD, the same time points and held voltages
# within 1 uV). The behavioural PFD itself stopped its deck with too small a
# time step at a reference edge. The helper pump stays transistors, since
# its off leakage reaches vctrl and its sources and replica draw their
# current while it is isolated.
BEHAVIOURAL = ("ring_vco", "prescaler23", "swallow_counter")
HELD_IN_RESET = ("fll_pfd",)
# The settling run's behavioural ring cannot feel the sampler's kick, so its
# clock figures are printed under their own names beside the transistor run's.
SETTLING_NAMES = {"spur_dbc": "settle_spur_dbc", "pj_pp_ps": "settle_pj_pp_ps", "tie_range_ps": "settle_tie_range_ps"}
LOGIC_RESET = 2e-9                   # the control logic leaves reset, ahead of the first reference edge
COUNTS = ("ring_per_ref_min", "ring_per_ref_max", "ring_per_div_min", "ring_per_div_max")
SOURCES = ("note: lock_error_ps, freq_error_ppm and step_error_pct (its 10 ps and 2 ps steps) come from the "
           "settling run (behavioural ring and dividers), and so do settle_spur_dbc, settle_pj_pp_ps, "
           "settled_offset_mv and its window_hi_mv, window_lo_mv and window_room_mv, read at the samples in lock "
           "before the 2 ps step; spur_dbc, pj_pp_ps, the counts and correction_sign come from the eleven-period "
           "transistor run started at the settled state, and its sign probe; power_mw is the settling run's in lock plus the share of the ring, "
           "dividers and helper PFD from the transistor run; false_flags and the other figures of the control logic come from the "
           "settling run, in which the logic drives the analog controls from logic_drives_from_ns on, and the "
           "operating point before; the model, band and loop setting are the kept fit of the corner (model/censa/fits), "
           "refused if the netlists have changed since it was made")

# The PFD is held in reset while the pump is isolated, so no pump edge
# reaches the isolation switch.
OPEN = {"en_bias": 1, "en_ring": 1, "en_gm": 0, "en_pfd": 0, "en_cp": 0, "en_out": 1, "preset": 0}
CLOSED = {"en_bias": 1, "en_ring": 1, "en_gm": 1, "en_pfd": 0, "en_cp": 0, "en_out": 1, "preset": 0}


@dataclasses.dataclass
class Run:
    name: str
    data: dict
    wall_s: float                    # ngspice's transient analysis time, which is elapsed time


@dataclasses.dataclass
class Closed:
    """A closed-loop run and what its start gave."""

    run: Run
    kpd: float                       # mV/ps
    lag: float                       # ps
    first_edge: float                # s
    figures: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Calibration:
    """The ring bench's model, the code runs, and the band and loop setting chosen at N."""

    ring: model.Ring
    code_runs: tuple
    band: int
    guess: float                     # vctrl at 8 GHz by the ring model
    gm: int
    win: int


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(context, name, views, setup, logic=None):
    """One loop run; with logic, a compiled cosim.Logic, the run's log is kept for its figures."""
    folder = pathlib.Path(context.folder) / name
    netlist = context.netlist if context.under_signoff else None
    log = ngspice.run(loop.deck(views, setup, context.header, netlist, logic=logic), folder, name, context.nice)
    run = Run(name, ngspice.read_wrdata(folder / "loop.data", tstop=setup.tstop), analysis_seconds(log))
    return (run, log) if logic else run


def write_samples(name, table, folder, edge_error=None):
    """The sampled error of each reference period, for plots."""
    count = len(table.time) if edge_error is None else min(len(table.time), len(edge_error))
    columns = [table.time[:count] * 1e9, table.error_ps[:count], table.held_mv[:count], table.vctrl[:count]]
    header = "time_ns,error_ps,held_mv,vctrl_v"
    if edge_error is not None:
        columns.append(edge_error[:count] * 1e12)
        header += ",edge_error_ps"
    np.savetxt(pathlib.Path(folder) / f"{name}_samples.csv", np.column_stack(columns), delimiter=",", fmt="%.6f",
               header=header, comments="")


def analysis_seconds(log):
    for line in log.splitlines():
        if line.strip().lower().startswith("transient analysis time"):
            return float(line.split("=")[1])
    raise ngspice.SimulationError("the log gives no transient analysis time")


def ring_frequency(run, vdd, after=0.6e-9):
    edges = measure.crossings(run.data["time"], loop.column(run.data, "xdut.ph0"), 0.5 * vdd, "rise")
    return measure.frequency(edges[edges > after])


def transistor_views():
    return {name: "transistor" for name in loop.BLOCKS}


def settling_views():
    views = {name: "behavioural" if name in BEHAVIOURAL else "transistor" for name in loop.BLOCKS}
    return views | {name: "reset" for name in HELD_IN_RESET}


def subcontext(context, name, nice=0):
    return ngspice.Context(context.corner, context.header, context.netlist, pathlib.Path(context.folder) / name, nice)


def start_ics(vdd, ring=True, win=setting.DEFAULT_WIN):
    """Nodes set at t = 0: a ring node, and the bias ladder's taps."""
    ics = blocks.ladder_ics(vdd, win)
    if not ring:
        ics.pop(blocks.RING_START)
    return ics


def open_setup(band, vctrl, tstop, vdd, gm=3, win=setting.DEFAULT_WIN, ref_delay=None):
    return loop.Setup(swallow=SWALLOW, band=band, gm=gm, win=win, vctrl=vctrl, ref_delay=ref_delay or FIRST_EDGE,
                      tstop=tstop, uic=True, ics=start_ics(vdd, win=win), enables=dict(OPEN))


def closed_setup(calibration, vctrl, vdd):
    return loop.Setup(swallow=SWALLOW, band=calibration.band, gm=calibration.gm, win=calibration.win, vctrl=vctrl,
                      tstop=0, ref_delay=FIRST_EDGE, ics=start_ics(vdd, win=calibration.win), enables=dict(CLOSED))


# ----------------------------------------------------------------------------
# Operating point at 8 GHz on the whole deck
# ----------------------------------------------------------------------------

def trim(context, band, vctrl, gm, win, slope_step=0.02):
    """vctrl for 8 GHz on the whole deck with the loop open, and the local tuning fit."""
    points = []
    for step in range(TRIMS):
        run = simulate(context, f"trim{step}", transistor_views(), open_setup(band, vctrl, 2e-9, context.corner.vdd, gm, win))
        points.append((vctrl, ring_frequency(run, context.corner.vdd)))
        if len(points) == 1:
            vctrl += slope_step
            continue
        (v0, f0), (v1, f1) = points[-2], points[-1]
        gain = (f1 - f0) / (v1 - v0)
        if abs(points[-1][1] / TARGET - 1) < 1e-5:
            break
        vctrl = v1 + (TARGET - f1) / gain
    volts, freqs = np.array(points).T
    fit = np.polyfit(volts - vctrl, freqs, min(2, len(points) - 1))
    return vctrl, fit, points


def settled_tune(context, band, vctrl, fit, gm, win):
    """One longer open-loop run, read after the ring's start-up, moves vctrl onto 8 GHz.

    The trims read the first 2 ns, while the bank's source ties are still
    settling, which leaves the ring several hundred ppm off.
    """
    run = simulate(context, "fit", transistor_views(), open_setup(band, vctrl, FIT_LENGTH, context.corner.vdd, gm, win))
    measured = ring_frequency(run, context.corner.vdd, after=FIT_SETTLE)
    fit = np.array(fit, dtype=float)
    fit[-1] += measured - np.polyval(fit, 0.0)
    moved = vctrl + (TARGET - measured) / np.polyval(np.polyder(fit), 0.0)
    return moved, measured


def operating_point(context, band=None, vctrl=0.325, gm=3, win=setting.DEFAULT_WIN):
    """vctrl at 8 GHz on the whole deck in the given band (by default the binary search's), and the fit run's frequency."""
    if band is None:
        band = band_search(context, vctrl)
    vctrl, fit, _ = trim(context, band, vctrl, gm, win)
    return settled_tune(context, band, vctrl, fit, gm, win)


def band_search(context, vmid=0.325):
    """Binary search of the band by frequency at mid-range vctrl, as the sequencer does."""
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        run = simulate(context, f"band{trial:02d}", transistor_views(), open_setup(trial, vmid, 2e-9, context.corner.vdd))
        if ring_frequency(run, context.corner.vdd) <= TARGET:
            band = trial
    return band


# ----------------------------------------------------------------------------
# Start near lock
# ----------------------------------------------------------------------------

def first_held(run, vdd, edge=None):
    """(held mV, lead ps) of the first reference period: vhold - vref where the comparators judge it, and how
    far the sampled waveform's crossing of vref in the direction edge ('rise' or 'fall') precedes the sampling
    instant. Without edge the lead is None."""
    time = run.data["time"]
    instant = measure.crossings(time, loop.column(run.data, "xdut.samp"), 0.5 * vdd, "fall")[0]
    judged = measure.crossings(time, loop.column(run.data, "xdut.cmp_clk"), 0.5 * vdd, "rise")
    judged = judged[judged > instant]
    if not len(judged):
        raise ngspice.SimulationError(f"{run.name}: the comparator clock never rose after the first sampling instant")
    vref = loop.column(run.data, "xdut.vref")
    held = (np.interp(judged[0], time, loop.column(run.data, "xdut.vhold")) - np.interp(judged[0], time, vref)) * 1e3
    if edge is None:
        return held, None
    crossed = measure.crossings(time, loop.column(run.data, "xdut.xsamp.iso"), np.interp(instant, time, vref), edge)
    if not len(crossed):
        raise ngspice.SimulationError(f"{run.name}: the sampled waveform never crossed vref in the direction {edge}")
    return held, (instant - crossed[np.argmin(abs(crossed - instant))]) * 1e12


def lock_slope(run, vdd, held):
    """Sign of K_pd at the stable lock point, from the transconductor's first charge against the held value.

    A late sample must pull vctrl down, as correction_sign judges the loop,
    so the held value must fall with a later sample where charge flows into
    vctrl while vhold is above vref, and rise where it flows the other way.
    """
    if abs(held) < POLARITY_MV:
        raise ngspice.SimulationError(f"{run.name}: the held value of {held:.1f} mV is too small to show the "
                                      f"transconductor's polarity")
    instant = measure.crossings(run.data["time"], loop.column(run.data, "xdut.samp"), 0.5 * vdd, "fall")[0]
    step = pulse_step_mv(run, vdd, instant - 50e-12)
    if step == 0:
        raise ngspice.SimulationError(f"{run.name}: vctrl did not move across the first pulse")
    return -int(np.sign(step * held))


def align(context, views, setup, error_ps, lag_guess_ps=None):
    """Reference delay that puts the first sample error_ps from lock, the detector gain, and the lag at lock.

    Each probe holds one reference edge with the transconductor running, so
    the held value is read as in the loop, with the pair's own kickback. A
    later reference edge is a later sampling instant on the same ring
    waveform. The first probe's charge gives the sign of the gain at the
    stable lock point, and so the direction in which the sampled waveform
    crosses vref there. Two edges 2 ps apart in the linear range give the
    gain, and the held value gives the lock point.
    """
    vdd = context.corner.vdd
    name = "settle" if views["ring_vco"] == "behavioural" else "transistor"

    def probe(delay, tag):
        trial = dataclasses.replace(setup, ref_delay=delay, tstop=delay + 1.5e-9, enables=dict(CLOSED))
        return simulate(context, f"{name}_align{tag}", views, trial)

    # polarity, from a probe away from a crossing
    delay = setup.ref_delay
    run = probe(delay, 0)
    held, _ = first_held(run, vdd)
    if abs(held) < POLARITY_MV:
        delay += 0.25 / TARGET
        run = probe(delay, "0q")
        held, _ = first_held(run, vdd)
    sign = lock_slope(run, vdd, held)
    edge = "rise" if sign > 0 else "fall"
    held, lead = first_held(run, vdd, edge)

    # secant search of the lock point, starting from the guessed lag
    points = [(delay, held)]
    delay += ((lag_guess_ps or LAG_GUESS_PS) - lead) * 1e-12
    for tag in range(1, SEARCHES):
        held, lead = first_held(probe(delay, tag), vdd, edge)
        points.append((delay, held))
        if abs(held) < LINEAR_MV:
            break
        (d0, h0), (d1, h1) = points[-2], points[-1]
        slope = (h1 - h0) / (d1 - d0) if h1 != h0 else 0.0
        step = -h1 / slope if slope * sign > 0 else np.sign(-h1 * sign) * 5e-12
        delay = d1 + float(np.clip(step, -8e-12, 8e-12))
    else:
        raise ngspice.SimulationError(f"no reference delay within {SEARCHES} tries put the detector in its linear range")
    moved, _ = first_held(probe(delay + KPD_STEP_PS * 1e-12, "gain"), vdd)
    kpd = (moved - held) / KPD_STEP_PS
    if kpd * sign <= 0:
        raise ngspice.SimulationError(f"the detector gain came out at {kpd:.2f} mV/ps, where the transconductor's "
                                      f"polarity needs a {'positive' if sign > 0 else 'negative'} one")
    lock = delay - held / kpd * 1e-12
    return dataclasses.replace(setup, ref_delay=lock + error_ps * 1e-12), kpd, lead - held / kpd


# ----------------------------------------------------------------------------
# Figures of a closed-loop run
# ----------------------------------------------------------------------------

def edge_errors(time, clk_ref, clk_out, vdd, settled_from):
    """Phase error at each reference edge from clk_out's edges, relative to the settled phase, in s.

    The delay from each rising edge of clk_ref to the next rising edge of
    clk_out is taken modulo clk_out's period. A late sample means an early
    ring, so the error is the settled delay less this one.
    """
    references = measure.crossings(time, clk_ref, 0.5 * vdd, "rise")
    outputs = measure.crossings(time, clk_out, 0.5 * vdd, "rise")
    if len(outputs) < 3:
        raise ValueError(f"clk_out gave {len(outputs)} rising edges")
    period = float(np.median(np.diff(outputs)))
    if np.any(np.diff(outputs) > 1.5 * period) or outputs[-1] < time[-1] - 1.5 * period:
        raise ValueError("clk_out misses edges or stops before the end of the run")
    references = references[(references > outputs[0]) & (references < outputs[-1])]
    if len(references) < settled_from + 2:
        raise ValueError(f"{len(references)} reference edges with clk_out running, {settled_from + 2} needed")
    following = outputs[np.searchsorted(outputs, references)]
    delay = following - references
    final = float(np.angle(np.mean(np.exp(2j * np.pi * delay[settled_from:] / period))) / (2 * np.pi) * period)
    return references, -(((delay - final) / period + 0.5) % 1.0 - 0.5) * period


def counts(run, vdd, start):
    """Ring periods in each reference period and in each divider period, from start."""
    time = run.data["time"]
    ring = measure.crossings(time, loop.column(run.data, "xdut.ph0"), 0.5 * vdd, "rise")
    ref = measure.crossings(time, loop.column(run.data, "clk_ref"), 0.5 * vdd, "rise")
    div = measure.crossings(time, loop.column(run.data, "clk_div"), 0.5 * vdd, "rise")
    ref, div = ref[ref >= start], div[div >= start]
    per_ref = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(ref[:-1], ref[1:])]
    per_div = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(div[:-1], div[1:])]
    if not per_ref or not per_div:
        raise ngspice.SimulationError("no whole reference or divider period after the start")
    return per_ref, per_div


def excursions(run, vdd, start):
    """Samples that the window comparators reported outside the window."""
    time = run.data["time"]
    judged = measure.crossings(time, loop.column(run.data, "xdut.cmp_clk"), 0.5 * vdd, "rise")
    judged = judged[judged >= start]
    late = judged + 150e-12
    high = np.interp(late, time, loop.column(run.data, "win_hi")) > 0.5 * vdd
    low = np.interp(late, time, loop.column(run.data, "win_lo")) > 0.5 * vdd
    return int(np.count_nonzero(high | low)), len(judged)


def window_figures(run, vdd, start):
    """Settled vhold - vref against the window comparator's thresholds, from the samples judged from start on."""
    data = run.data
    time = data["time"]
    judged = measure.crossings(time, loop.column(data, "xdut.cmp_clk"), 0.5 * vdd, "rise")
    judged = judged[judged >= start]
    if not len(judged):
        raise ngspice.SimulationError(f"{run.name}: the comparator judged no sample after {start * 1e9:.3f} ns")
    waves = [loop.column(data, name) for name in ("xdut.vhold", "xdut.vref", "xdut.vhi", "xdut.vlo")]
    return lock_figures.window_offset(time, *waves, judged)


def divider_delay(data, vdd, after):
    """Delay from a rising edge of ph0 to the next rising edge of clk_div, the median from after on, in s.

    The delay is taken within one ring period, because the ring cycle on which
    the count starts is set by the divider's state at t = 0, which no deck sets.
    """
    time = data["time"]
    ring = measure.crossings(time, loop.column(data, "xdut.ph0"), 0.5 * vdd, "rise")
    divider = measure.crossings(time, loop.column(data, "clk_div"), 0.5 * vdd, "rise")
    if not len(ring):
        raise ngspice.SimulationError("ph0 never rose")
    divider = divider[divider > max(after, ring[0])]
    if not len(divider):
        raise ngspice.SimulationError(f"clk_div never rose after {max(after, ring[0]) * 1e9:.3f} ns")
    return float(np.median(divider - ring[np.searchsorted(ring, divider) - 1]))


def phase_gap(first, second):
    """Distance of two delays within one ring period, in s."""
    period = 1 / TARGET
    return abs((first - second + period / 2) % period - period / 2)


def require_divider_match(placed, target):
    """The settling run's divider delay, refused when it lies more than DIVIDER_MATCH from the whole deck's."""
    if phase_gap(placed, target) > DIVIDER_MATCH:
        raise ngspice.SimulationError(f"the settling run's divider edge lies {placed * 1e12:.2f} ps after ph0, "
                                      f"the whole deck's {target * 1e12:.2f} ps")
    return placed


def count_figures(per_ref, per_div):
    return {"ring_per_ref_min": min(per_ref), "ring_per_ref_max": max(per_ref),
            "ring_per_div_min": min(per_div), "ring_per_div_max": max(per_div)}


def require_lock(figures, run):
    """Exit with a message when the run's counts are not N or its correction has the wrong sign."""
    wrong = [name for name in COUNTS if figures[name] != N]
    if wrong or figures["correction_sign"] != 1:
        sys.exit(f"loop_bench: the {run} does not hold N = {N} or corrects the wrong way ({', '.join(wrong) or 'correction_sign'})")


def require_length(error, periods, run):
    """Periods the model's step takes to settle, refused when they and LOCKED_PERIODS do not fit in the run."""
    settle_periods = analysis.settled_index(error)
    if settle_periods + LOCKED_PERIODS > periods:
        raise ngspice.SimulationError(f"the {run} of {periods} periods is shorter than the model's "
                                      f"settling ({settle_periods} periods) and {LOCKED_PERIODS} periods in lock")
    return settle_periods


def model_settling(fit, point, periods, run):
    predicted = analysis.step(fit, point, periods=MODEL_PERIODS)
    settle_periods = require_length(predicted.error, periods, run)
    return {"model_settle_ns": settle_periods * PERIOD * 1e9,
            "model_overshoot_pct": -predicted.error.min() / predicted.error[0] * 100}


def model_agreement(name, edge, steps, fit, point, folder):
    """Rise time and overshoot of the model against the run on each step, and step_error_pct, the worst difference.

    steps maps a label to the run's periods (first, stop) of one step
    response, with a third entry, the settled error before it, for a step
    taken from lock, which returns the loop to that error. The model starts
    at the lock point's vctrl with the run's step. Each pair of responses is
    written out. A step whose responses cannot be read is named in a note,
    and step_error_pct is then left out, so that its row fails while the
    run's other rows are still judged.
    """
    figures = {}
    for label, (first, stop, *before) in steps.items():
        measured = edge[first:stop]
        final = before[0] if before else None
        compare = model.Loop(fit.parameters, N, point.band, point.gm).start(point.vctrl, measured[0] - (final or 0.0))
        predicted = compare.run(len(measured)).error
        np.savetxt(pathlib.Path(folder) / f"{label}_compare.csv",
                   np.column_stack([np.arange(len(measured)), measured * 1e12, predicted * 1e12]),
                   delimiter=",", fmt="%.6f", header=f"period,{name}_ps,model_ps", comments="")
        try:
            found = agreement.step_agreement(measured, predicted, PERIOD, None if final is None else (final, 0.0))
        except ValueError as error:
            print(f"note: {name}, {label.replace('_', ' ')}: the model agreement cannot be read: {error}")
            continue
        figures |= {f"{label}_{key}": value for key, value in found.items()}
    if all(f"{label}_step_error_pct" in figures for label in steps):
        figures["step_error_pct"] = max(figures[f"{label}_step_error_pct"] for label in steps)
    return figures


def settled_figures(run, kpd, lag, fit, point, vdd, folder):
    """Lock, clock and model figures of a run from a phase step, its samples, and the time it is locked from."""
    time = run.data["time"]
    table = loop.samples(run.data, vdd, kpd)
    held_settled = lock_figures.settled_from(table.error_ps, TAIL_PS)
    references, edge = edge_errors(time, loop.column(run.data, "clk_ref"), loop.column(run.data, "clk_out"), vdd,
                                   min(held_settled, len(table.time) - LOCKED_PERIODS))
    write_samples(run.name, table, folder, edge)
    settled = analysis.settled_index(edge, TAIL_PS * 1e-12)
    lock_figures.require_window(len(edge) - settled, LOCKED_PERIODS, "periods in lock after the tail is below 0.3 ps")
    locked_from = references[settled]
    outside, judged = excursions(run, vdd, locked_from)

    figures = {"kpd_mv_ps": kpd, "detector_lag_ps": lag, "first_error_ps": table.error_ps[0],
               "first_edge_error_ps": edge[0] * 1e12,
               "lock_error_ps": max(np.max(np.abs(table.error_ps[-LOCKED_PERIODS:])),
                                    np.max(np.abs(edge[-LOCKED_PERIODS:])) * 1e12),
               "held_error_ps": np.max(np.abs(table.error_ps[-LOCKED_PERIODS:])),
               "edge_error_ps": np.max(np.abs(edge[-LOCKED_PERIODS:])) * 1e12,
               "settle_ns": (locked_from - references[0]) * 1e9, "locked_periods": len(edge) - settled,
               "window_excursions": outside, "window_samples": judged}
    figures |= lock_figures.clock_figures(time, loop.column(run.data, "clk_out"), vdd, locked_from, LOCKED_PERIODS,
                                          F_REF, TARGET)
    figures |= model_agreement(run.name, edge, {"large_step": (0, settled + LOCKED_PERIODS)}, fit, point, folder)
    return figures, table, locked_from


# ----------------------------------------------------------------------------
# Settling run: behavioural ring and dividers
# ----------------------------------------------------------------------------

def ring_parameters(ring, band):
    """Parameters of the behavioural ring that give ring's f(vctrl) in band, a cubic about the middle of its span."""
    low, high = ring.span(band)
    middle = (low + high) / 2
    volts = np.linspace(low, high, 4)
    c3, c2, c1, c0 = np.polyfit(volts - middle, [ring.frequency(band, value) for value in volts], 3)
    return {"bandref": band, "vmid": float(middle), "vlow": float(low), "vhigh": float(high),
            "c0": float(c0), "c1": float(c1), "c2": float(c2), "c3": float(c3)}


def ring_against_model(run, ring, band, vdd):
    """The open-loop run's ring frequency against the ring model at the run's mean vctrl, in ppm.

    vctrl floats with the loop open and moves by tenths of a mV, so the ring
    is compared at the vctrl it had rather than against 8 GHz.
    """
    time = run.data["time"]
    window = time > FIT_SETTLE
    vctrl = np.trapezoid(loop.column(run.data, "vctrl")[window], time[window]) / (time[window][-1] - time[window][0])
    return (ring_frequency(run, vdd, after=FIT_SETTLE) / ring.frequency(band, vctrl) - 1) * 1e6


def settling_setup(ring, band, gm, win, vdd, out_delay=0.0):
    """The settling deck open at 8 GHz by the ring model, with the divider's output delay given in s."""
    vctrl = ring.tune(band, TARGET)
    if vctrl is None:
        raise ngspice.SimulationError(f"band {band} of the ring bench does not reach {TARGET / 1e9:g} GHz")
    params = {"ring_vco": ring_parameters(ring, band),
              "swallow_counter": {"swallow": SWALLOW, "out_delay": float(out_delay)}}
    return loop.Setup(swallow=SWALLOW, band=band, gm=gm, win=win, vctrl=vctrl, ref_delay=FIRST_EDGE, tstop=0,
                      uic=True, ics=start_ics(vdd, ring=False, win=win), enables=dict(OPEN), params=params)


def deck_point(context, calibration):
    """vctrl at 8 GHz on the whole deck, the fit run's frequency, and the delay from ph0 to clk_div in that run."""
    vctrl, measured = operating_point(context, calibration.band, calibration.guess, calibration.gm, calibration.win)
    data = ngspice.read_wrdata(pathlib.Path(context.folder) / "fit" / "loop.data", tstop=FIT_LENGTH)
    return vctrl, measured, divider_delay(data, context.corner.vdd, FIT_SETTLE)


def kept_divider_delay(fit):
    """Delay from ph0 to clk_div on the whole deck at N = 32, from the kept fit's detector sweep, in s.

    The sweep gives clk_div's phase on the ring as the PFD sees it, a
    sampling lag after the edge, so the delay is that phase less the lag,
    within one ring period.
    """
    band, vctrl, lag = fit.sweeps[N]
    f_ring = max(item.f_ring for item in fit.parameters.detectors)
    return (fit.parameters.divider_phase / f_ring - lag) % (1 / TARGET)


def settling_run(context, calibration, target):
    """SETTLING_PERIODS from a STEP_PS phase step with the behavioural ring and dividers, the PFD stand-in, and censa_ctrl.

    The reference steps again by SMALL_STEP_PS after FIRST_STEP_PERIODS.
    target is the whole deck's delay from ph0 to clk_div, which the
    divider's output delay is set to; the bench checks the run's against
    the whole deck's fit run afterwards.
    """
    vdd = context.corner.vdd
    views = settling_views()
    ring, band, gm, win = calibration.ring, calibration.band, calibration.gm, calibration.win

    # the divider's own delay, and the phase step's start
    probe = simulate(context, "settle_divider", views,
                     dataclasses.replace(settling_setup(ring, band, gm, win, vdd), tstop=DIVIDER_PROBE))
    start, kpd, lag = align(context, views, dataclasses.replace(settling_setup(ring, band, gm, win, vdd),
                                                                enables=dict(CLOSED)), STEP_PS)

    # divider edge placed as on the whole deck, and the small step once the first has settled
    out_delay = (target - divider_delay(probe.data, vdd, FIT_SETTLE)) % (1 / TARGET)
    setup = dataclasses.replace(settling_setup(ring, band, gm, win, vdd, out_delay), enables=dict(CLOSED))
    small_step = start.ref_delay + FIRST_STEP_PERIODS * PERIOD
    start = dataclasses.replace(setup, ref_delay=start.ref_delay, tstop=start.ref_delay + SETTLING_PERIODS * PERIOD,
                                ref_step=SMALL_STEP_PS * 1e-12, ref_step_period=FIRST_STEP_PERIODS)

    # The control logic is preset by its registers into the sampler state and
    # drives the analog controls. Its reference domain needs a few clk_ref
    # edges to leave reset and take the registers, so the wrapper holds the
    # controls at the operating point until the logic's outputs show the
    # sampler state. The run is refused if that never happens, or if a control
    # leaves the operating point.
    logic = cosim.build(pathlib.Path(context.folder) / "settle", band, gm, win, LOGIC_RESET, n=N)
    run, log = simulate(context, "settle", views, start, logic)
    monitor = logic.figures(log, run.data, loop.levels(start), vdd, start.ref_delay, small_step)

    placed = require_divider_match(divider_delay(run.data, vdd, start.ref_delay), target)
    figures = {"vctrl_settle_v": setup.vctrl, "settle_ring_model_ppm": ring_against_model(probe, ring, band, vdd),
               "divider_target_ps": target * 1e12, "divider_out_delay_ps": out_delay * 1e12,
               "settle_divider_delay_ps": placed * 1e12}
    return Closed(run, kpd, lag, start.ref_delay, figures | monitor)


def without_kick(fit):
    """The fit with the kick left out of every detector."""
    detectors = tuple(dataclasses.replace(item, kick=np.zeros_like(item.kick)) for item in fit.parameters.detectors)
    return dataclasses.replace(fit, parameters=dataclasses.replace(fit.parameters, detectors=detectors))


def settling_figures(settle, fit, calibration, vdd, folder):
    """The settling run's figures, and the time it is locked from.

    The lock and clock figures are read before the small step. The settling
    run's behavioural ring cannot feel the sampler's kick, so the model that
    it is compared with leaves the kick out too.
    """
    fit = without_kick(fit)
    point = model_point(fit, calibration, vdd)
    figures = model_settling(fit, point, FIRST_STEP_PERIODS, "settling run")
    figures |= {"band": calibration.band, "gm": calibration.gm, "win": calibration.win} | settle.figures

    # before the small step
    small_step = settle.first_edge + FIRST_STEP_PERIODS * PERIOD
    kept = settle.run.data["time"] <= small_step
    before = Run(settle.run.name, {name: values[kept] for name, values in settle.run.data.items()}, settle.run.wall_s)
    settled, _, locked_from = settled_figures(before, settle.kpd, settle.lag, fit, point, vdd, folder)
    figures |= window_figures(before, vdd, locked_from)

    outside, judged = excursions(settle.run, vdd, small_step)
    figures |= settled | {"small_step_excursions": outside, "small_step_samples": judged,
                          "settle_wall_min": settle.run.wall_s / 60, "settle_periods": SETTLING_PERIODS}

    # The small step is taken from lock, and returns the loop to the error it
    # had settled at before it, so its record need not settle.
    data = settle.run.data
    references, edge = edge_errors(data["time"], loop.column(data, "clk_ref"), loop.column(data, "clk_out"), vdd,
                                   FIRST_STEP_PERIODS - LOCKED_PERIODS)
    first = int(np.searchsorted(references, small_step))
    final = float(np.mean(edge[first - lock_figures.FINAL_SAMPLES:first]))
    small = model_agreement(settle.run.name, edge, {"small_step": (first, len(edge), final)}, fit, point, folder)
    figures = {name: value for name, value in figures.items() if name != "step_error_pct"} | small
    if "step_error_pct" in settled and "step_error_pct" in small:
        figures["step_error_pct"] = max(settled["step_error_pct"], small["step_error_pct"])
    return figures, locked_from


# ----------------------------------------------------------------------------
# Transistor run started in lock
# ----------------------------------------------------------------------------

def settled_held_mv(fit, calibration):
    """vhold - vref at the model's lock point for the calibration's band, in mV.

    The loop settles where the charge of a period is zero, a few mV from
    vref. The model's detector was swept on the whole deck, so its lock point
    is the whole deck's, which the settling run's behavioural ring only
    approaches.
    """
    parameters = fit.parameters
    detector = parameters.detector(TARGET)
    return float(detector.held_at(detector.lock_phase(parameters.sign))) * 1e3


def sign_probe(context, views, start, kpd):
    """(error ps, vctrl step mV) of one sample SIGN_PS late of lock, from vctrl's step across its pulse."""
    vdd = context.corner.vdd
    delay = start.ref_delay + SIGN_PS * 1e-12
    run = simulate(context, "transistor_sign", views,
                   dataclasses.replace(start, ref_delay=delay, tstop=delay + 1.5e-9))
    held, _ = first_held(run, vdd)
    instant = measure.crossings(run.data["time"], loop.column(run.data, "xdut.samp"), 0.5 * vdd, "fall")[0]
    return held / kpd, pulse_step_mv(run, vdd, instant - 50e-12)


def transistor_run(context, calibration, point_job, fit):
    """CHECK_PERIODS of the whole transistor deck, started at the settled state that the model gives."""
    vdd = context.corner.vdd
    views = transistor_views()
    setup = closed_setup(calibration, point_job.result()[0], vdd)
    lock, kpd, lag = align(context, views, setup, 0.0)
    held = settled_held_mv(fit, calibration)
    start = dataclasses.replace(lock, ref_delay=lock.ref_delay + held / kpd * 1e-12)
    error, step = sign_probe(context, views, start, kpd)
    run = simulate(context, "transistor", views, dataclasses.replace(start, tstop=start.ref_delay + CHECK_PERIODS * PERIOD))
    half_window = calibration.code_runs[2][calibration.win] * 1e3
    return Closed(run, kpd, lag, start.ref_delay, {"settled_held_mv": held, "sign_error_ps": error, "sign_step_mv": step,
                                                    "half_window_mv": half_window})


def reference_edges(lock, vdd):
    """clk_ref's rising edges from the short run's first reference edge on."""
    references = measure.crossings(lock.run.data["time"], loop.column(lock.run.data, "clk_ref"), 0.5 * vdd, "rise")
    references = references[references >= lock.first_edge]
    lock_figures.require_window(len(references) - 1, CHECK_PERIODS - 1, "transistor run, whole reference periods")
    return references


def window_mw(run, vdd, start, stop):
    """Mean supply power in mW from start to stop."""
    time = run.data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise ngspice.SimulationError(f"{run.name} ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    keep = time <= stop
    return lock_figures.power_mw(time[keep], run.data["i(vdd)"][keep], vdd, start)


def pulse_step_mv(run, vdd, after):
    """vctrl's step across the transconductor's first pulse after a time, in mV."""
    time = run.data["time"]
    pulse = loop.column(run.data, "xdut.xgm.pulse")
    opens = measure.crossings(time, pulse, 0.5 * vdd, "rise")
    opens = opens[opens > after]
    if not len(opens):
        raise ngspice.SimulationError(f"the transconductor's pulse never opened after {after * 1e9:.3f} ns")
    closes = measure.crossings(time, pulse, 0.5 * vdd, "fall")
    closes = closes[closes > opens[0]]
    if not len(closes):
        raise ngspice.SimulationError("the transconductor's first pulse never closed")
    vctrl = loop.column(run.data, "vctrl")
    return float(np.interp(closes[0] + 20e-12, time, vctrl) - np.interp(opens[0] - 20e-12, time, vctrl)) * 1e3


def correction_sign(error_ps, step_mv):
    """The sign of the first sample's correction, from vctrl's step across its pulse.

    Between samples vctrl also relaxes through the filter's resistor and
    drifts with the bias in the first periods, which can outweigh the
    correction of a start a few ps from lock. The step across the pulse holds
    the transconductor's charge alone.
    """
    return lock_figures.correction_sign(error_ps, np.array([0.0, step_mv]))


def transistor_figures(lock, vdd, folder):
    """Counts, spur, periodic jitter, correction sign and power of the transistor run started in lock."""
    run = lock.run
    time = run.data["time"]
    table = loop.samples(run.data, vdd, lock.kpd)
    references = reference_edges(lock, vdd)
    per_ref, per_div = counts(run, vdd, references[0])
    lock_figures.require_window(len(per_div), CHECK_PERIODS - 2, "transistor run, whole divider periods")

    # Locked periods are those after the start whose sample lies inside the
    # lock window, as the monitor judges lock. The loop is still taking up
    # the start's small disturbance, so the clock's drift is printed too.
    clk_out = loop.column(run.data, "clk_out")
    edges, edge = edge_errors(time, loop.column(run.data, "clk_ref"), clk_out, vdd, START_PERIODS)
    write_samples(run.name, table, folder, edge)
    window = lock.figures["half_window_mv"]
    outside = np.flatnonzero(np.abs(table.held_mv[START_PERIODS:]) >= window)
    locked = START_PERIODS + (int(outside[-1]) + 1 if len(outside) else 0)
    lock_figures.require_window(min(len(table.held_mv), len(edge)) - locked, READ_PERIODS,
                                "transistor run, periods after the start with the sample inside the lock window")
    clock = lock_figures.clock_figures(time, clk_out, vdd, edges[locked], READ_PERIODS, F_REF, TARGET)

    figures = {"transistor_kpd_mv_ps": lock.kpd, "transistor_first_error_ps": table.error_ps[0],
               "transistor_held_max_mv": float(np.max(np.abs(table.held_mv[locked:]))),
               "transistor_edge_error_ps": float(np.max(np.abs(edge[locked:]))) * 1e12,
               "transistor_locked_periods": len(table.held_mv) - locked,
               "transistor_drift_ppm": clock["freq_offset_ppm"]}
    figures |= {name: clock[name] for name in ("spur_dbc", "pj_pp_ps", "tie_range_ps")}
    figures |= count_figures(per_ref, per_div)
    figures |= {"settled_held_mv": lock.figures["settled_held_mv"], "half_window_mv": window,
                "sign_error_ps": lock.figures["sign_error_ps"],
                "sign_step_mv": lock.figures["sign_step_mv"],
                "correction_sign": correction_sign([lock.figures["sign_error_ps"]], lock.figures["sign_step_mv"]),
                "transistor_power_mw": window_mw(run, vdd, references[POWER_SKIP], time[-1]),
                "transistor_wall_min": run.wall_s / 60, "transistor_periods": CHECK_PERIODS}
    return figures


def power_figures(settle, locked_from, lock, vdd):
    """Supply power in lock, from both runs.

    The behavioural ring, dividers and helper PFD draw no supply current,
    and the helper pump's replica amplifier takes about 80 ns from 0 V to
    bring up its 390 uA, longer than the short run. The settling run gives
    the other blocks in lock, and the short run less the settling run over
    the same periods gives the ring, dividers and PFD, with the pump's start
    in both.
    """
    start, stop = reference_edges(lock, vdd)[POWER_SKIP], lock.run.data["time"][-1]
    share = window_mw(lock.run, vdd, start, stop) - window_mw(settle.run, vdd, start, stop)
    locked = window_mw(settle.run, vdd, locked_from, settle.run.data["time"][-1])
    return {"settle_power_mw": locked, "behavioural_blocks_mw": share, "power_mw": locked + share}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def calibrate(context, fit=None):
    """The band and loop setting at N, from the ring and code runs of a kept fit, or from runs made now."""
    if fit is None:
        ring, code_runs = blocks.ring_and_codes(context)
    else:
        ring = fit.parameters.ring
        code_runs = (fit.parameters.gm_ratio, fit.charge_per_volt, fit.windows, fit.tune_taps)
    band, guess = setting.calibrated_band(ring, N, code_runs[3], vdd=context.corner.vdd)
    gm, win = setting.loop_setting(N, band)
    return Calibration(ring, code_runs, band, guess, gm, win)


def kept_fit(context, folder=snapshot.FOLDER, root=ngspice.ROOT):
    """The kept model fit of the context's corner, refused if the netlists in spice/ have changed since it was made.

    The band and loop setting come from its ring and code runs, the
    settling run is compared with the model, and the transistor run starts
    at the model's lock point. All take the fit that the model bench makes
    and python3 -m censa.snapshot keeps, rather than run the ring bench and
    sweep the detector again here.
    """
    logic_bench.check_fits(folder, root)
    fit, vdd = snapshot.load(context.corner.name, folder)
    if abs(vdd - context.corner.vdd) > 1e-9:
        raise ngspice.SimulationError(f"the kept fit of {context.corner.name} is at {vdd} V, the corner at "
                                      f"{context.corner.vdd} V")
    return fit


def model_fit(context, calibration, kick=True):
    """The model at N alone; without kick, no twin run and a model without the kick."""
    code = lambda n, band: setting.loop_setting(n, band)[0]
    return blocks.fit(context, code, (N,), calibration.ring, calibration.code_runs, kick=kick)


def model_point(fit, calibration, vdd):
    point = analysis.operating_point(fit, N, vdd)
    if (point.band, point.gm, point.win) != (calibration.band, calibration.gm, calibration.win):
        raise ngspice.SimulationError("the model's operating point is not the one trimmed on the whole deck")
    return point


def whole_deck(context):
    """TRANSISTOR_PERIODS of the whole transistor deck from a STEP_PS phase step.

    The model at N = 32 is fitted beside the run, and its settling time is
    checked against the run's length afterwards.
    """
    vdd = context.corner.vdd
    calibration = calibrate(context)
    views = transistor_views()
    with ThreadPoolExecutor(1) as pool:
        job = pool.submit(model_fit, context, calibration)

        # band and vctrl at 8 GHz on the whole deck, loop open
        vctrl, measured = operating_point(context, calibration.band, calibration.guess, calibration.gm, calibration.win)

        # the whole transistor deck from a phase step
        start, kpd, lag = align(context, views, closed_setup(calibration, vctrl, vdd), STEP_PS)
        run = simulate(context, "transistor", views,
                       dataclasses.replace(start, tstop=start.ref_delay + TRANSISTOR_PERIODS * PERIOD))
        fit = job.result()

    point = model_point(fit, calibration, vdd)
    figures = model_settling(fit, point, TRANSISTOR_PERIODS, "transistor run")
    figures |= {"band": calibration.band, "gm": calibration.gm, "win": calibration.win, "vctrl_lock_v": vctrl,
                "fit_freq_error_ppm": (measured / TARGET - 1) * 1e6}
    settled, table, locked_from = settled_figures(run, kpd, lag, fit, point, vdd, context.folder)
    figures |= settled
    figures |= count_figures(*counts(run, vdd, locked_from))
    figures |= {"correction_sign": correction_sign(table.error_ps, pulse_step_mv(run, vdd, table.time[0])),
                "transistor_wall_min": run.wall_s / 60, "transistor_periods": TRANSISTOR_PERIODS,
                "power_mw": lock_figures.power_mw(run.data["time"], run.data["i(vdd)"], vdd, locked_from),
                "bench_cpu_min": children_cpu_min()}
    show(figures)
    require_lock(figures, "locked run")
    if run.wall_s / 60 > WALL_LIMIT_MIN:
        print(f"note: the whole transistor run took {run.wall_s / 60:.1f} min, over {WALL_LIMIT_MIN:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.loop_bench", description="Closed loop at one corner.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--whole-deck", action="store_true",
                        help=f"the whole transistor deck for {TRANSISTOR_PERIODS} periods, instead of the two runs")
    args = parser.parse_args(argv)
    context = ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS)
    if args.whole_deck:
        return whole_deck(context)
    try:
        two_runs(context)
    except cosim.LockError as error:
        sys.exit(f"loop_bench: the settling run does not hold lock: {error}")


def two_runs(context):
    """The settling run and the transistor run, and their figures."""
    vdd = context.corner.vdd

    # The model is the kept fit of this corner, which the model bench makes
    # from the same netlists, with its ring and code runs; it is refused if
    # the netlists have changed since.
    # The transistor run waits for the whole deck's operating point; the
    # settling run places its divider's edge by the fit's sweep and is
    # checked against the operating point's fit run afterwards.
    fit = kept_fit(context)
    calibration = calibrate(context, fit)
    settling, transistor = subcontext(context, "settling"), subcontext(context, "transistor", TRANSISTOR_NICE)
    with ThreadPoolExecutor(3) as pool:
        point_job = pool.submit(deck_point, transistor, calibration)
        settle_job = pool.submit(settling_run, settling, calibration, kept_divider_delay(fit))
        lock_job = pool.submit(transistor_run, transistor, calibration, point_job, fit)
        settle, lock = settle_job.result(), lock_job.result()

    vctrl, measured, deck_delay = point_job.result()
    require_divider_match(settle.figures["settle_divider_delay_ps"] * 1e-12, deck_delay)
    figures, locked_from = settling_figures(settle, fit, calibration, vdd, context.folder)
    figures = {SETTLING_NAMES.get(name, name): value for name, value in figures.items()}
    figures |= {"vctrl_lock_v": vctrl, "fit_freq_error_ppm": (measured / TARGET - 1) * 1e6,
                "divider_delay_ps": deck_delay * 1e12}
    figures |= transistor_figures(lock, vdd, context.folder)
    figures |= power_figures(settle, locked_from, lock, vdd)
    figures["bench_cpu_min"] = children_cpu_min()
    show(figures)
    print(SOURCES)
    require_lock(figures, "transistor run")


if __name__ == "__main__":
    main()
