# ============================================================================
# loop_bench.py                     Closed-loop bench at one corner
# ============================================================================

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from . import loop, measure, ngspice

F_REF = 250e6
PERIOD = 1 / F_REF
SWALLOW = 8
N = 24 + SWALLOW                     # ring periods a reference period
TARGET = N * F_REF
TAIL_PS = 0.3                        # settling tail below which spur and jitter are taken
SETTLE_ERROR_PS = 10.0               # phase step of the settling run
START_ERROR_PS = 1.0                 # phase error of the transistor run, started in lock
TRIMS = 4                            # open-loop frequency trims
LINEAR_MV = 40.0                     # held deviation within which the detector is taken as linear
LAG_GUESS_PS = 9.0                   # crossing ahead of the sampling instant at lock, detector bench at typical
BEHAVIOURAL_DIVIDER_DELAY = 25e-12   # bridges and flip-flops of the behavioural divider, without its own delay
FIT_LENGTH = 9e-9                    # open-loop run for the fitted ring and divider
FIT_SETTLE = 3e-9                    # ring start-up left out of its frequency
SEARCHES = 6                         # reference delays tried to find the linear range
KPD_STEP_PS = 2.0
OPEN = {"en_bias": 1, "en_ring": 1, "en_gm": 0, "en_pfd": 0, "en_cp": 0, "en_out": 1, "preset": 0}
CLOSED = {"en_bias": 1, "en_ring": 1, "en_gm": 1, "en_pfd": 1, "en_cp": 0, "en_out": 1, "preset": 0}
SUBSTITUTE = ("ring_vco", "prescaler23", "swallow_counter")
FULL_RUN = 450e-9                    # the whole transistor run that the substitute stands in for
FIRST_EDGE = 4e-9                    # the comparator clock's RC and the bias settle from zero before it
RING_START = ("xdut.xring.ring0",)   # one ring node set high at t = 0, so the ring starts at once
LADDER = {"xdut.vref": 0.330, "xdut.vhi": 0.463, "xdut.vlo": 0.197, "xdut.vpreset": 0.470}


@dataclasses.dataclass
class Run:
    name: str
    data: dict
    cpu_s: float


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(context, name, views, setup):
    folder = context.folder / name
    netlist = context.netlist if context.under_signoff else None
    log = ngspice.run(loop.deck(views, setup, context.header, netlist), folder, name)
    return Run(name, ngspice.read_wrdata(folder / "loop.data"), analysis_seconds(log))


def write_samples(name, table, folder):
    """The sampled error of each reference period, for plots."""
    rows = np.column_stack([table.time * 1e9, table.error_ps, table.held_mv, table.vctrl])
    np.savetxt(pathlib.Path(folder) / f"{name}_samples.csv", rows, delimiter=",", fmt="%.6f",
               header="time_ns,error_ps,held_mv,vctrl_v", comments="")


def analysis_seconds(log):
    for line in log.splitlines():
        if line.strip().lower().startswith("transient analysis time"):
            return float(line.split("=")[1])
    raise ngspice.SimulationError("the log gives no transient analysis time")


def ring_frequency(run, vdd, after=0.6e-9):
    edges = measure.crossings(run.data["time"], loop.column(run.data, "xdut.ph0"), 0.5 * vdd, "rise")
    return measure.frequency(edges[edges > after])


def settled_tune(context, band, vctrl, fit):
    """One longer open-loop run, read after the ring's start-up, moves vctrl onto 8 GHz.

    The trims read the first 2 ns, while the bank's source ties are still
    settling, which leaves the ring several hundred ppm off.
    """
    run = simulate(context, "fit", transistor_views(), open_setup(band, vctrl, FIT_LENGTH, context.corner.vdd))
    measured = ring_frequency(run, context.corner.vdd, after=FIT_SETTLE)
    fit = np.array(fit, dtype=float)
    fit[-1] += measured - np.polyval(fit, 0.0)
    moved = vctrl + (TARGET - measured) / np.polyval(np.polyder(fit), 0.0)
    return moved, np.poly1d(fit)(np.poly1d([1.0, moved - vctrl])).coeffs, run, measured


def operating_point(context, band=None):
    """Band, vctrl at 8 GHz and the local tuning fit, with the loop open, and the fit run with its frequency."""
    if band is None:
        band = band_search(context)[0]
    vctrl, fit, _ = trim(context, band, 0.325)
    vctrl, fit, fitted, measured = settled_tune(context, band, vctrl, fit)
    return band, vctrl, fit, fitted, measured


def transistor_views():
    return {name: "transistor" for name in loop.BLOCKS}


def start_ics(vdd, ring=True):
    """Nodes set at t = 0: a ring node, and the bias ladder's taps, whose decoupling would take 20 ns from zero."""
    kick = {node: vdd for node in RING_START} if ring else {}
    return kick | {node: share * vdd for node, share in LADDER.items()}


def open_setup(band, vctrl, tstop, vdd, ref_delay=None):
    return loop.Setup(swallow=SWALLOW, band=band, vctrl=vctrl, ref_delay=ref_delay or FIRST_EDGE, tstop=tstop, uic=True,
                      ics=start_ics(vdd), enables=dict(OPEN))


# ----------------------------------------------------------------------------
# Operating point at 8 GHz
# ----------------------------------------------------------------------------

def band_search(context, vmid=0.325):
    """Binary search of the band by frequency at mid-range vctrl, as the sequencer does."""
    band, found = 0, {}
    for bit in (8, 4, 2, 1):
        trial = band | bit
        run = simulate(context, f"band{trial:02d}", transistor_views(), open_setup(trial, vmid, 2e-9, context.corner.vdd))
        found[trial] = ring_frequency(run, context.corner.vdd)
        if found[trial] <= TARGET:
            band = trial
    if band not in found:
        run = simulate(context, f"band{band:02d}", transistor_views(), open_setup(band, vmid, 2e-9, context.corner.vdd))
        found[band] = ring_frequency(run, context.corner.vdd)
    return band, found


def trim(context, band, vctrl, slope_step=0.02):
    """vctrl for 8 GHz on the whole deck with the loop open, and the local tuning gain."""
    points = []
    for step in range(TRIMS):
        run = simulate(context, f"trim{step}", transistor_views(), open_setup(band, vctrl, 2e-9, context.corner.vdd))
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


def ring_fit(context, band, vctrl, fit, run):
    """Behavioural ring parameters fitted to the transistor ring at this corner."""
    vdd = context.corner.vdd
    time, ph0 = run.data["time"], loop.column(run.data, "xdut.ph0")
    low = measure.crossings(time, ph0, 0.1 * vdd, "rise")
    high = measure.crossings(time, ph0, 0.9 * vdd, "rise")
    low = low[low > 0.8e-9]
    rise = np.median([high[high > edge][0] - edge for edge in low[:-1]])
    f8 = np.polyval(fit, 0.0)
    k1 = np.polyval(np.polyder(fit), 0.0) / f8
    k2 = (fit[0] / f8) if len(fit) == 3 else 0.0
    sharp = 2.2 / (2 * np.pi * f8 * rise)
    return {"fnom": TARGET, "fcentre": f8, "bandref": band, "vmid": vctrl, "k1": k1, "k2": k2, "sharp": sharp}, rise


def divider_delay(run, vdd):
    """Delay from the ring's ph2 edge to the divider output edge, modulo one ring period, and that period."""
    time = run.data["time"]
    ring = measure.crossings(time, loop.column(run.data, "xdut.ph0"), 0.5 * vdd, "rise")
    ph2 = measure.crossings(time, loop.column(run.data, "xdut.ph2"), 0.5 * vdd, "rise")
    div = measure.crossings(time, loop.column(run.data, "clk_div"), 0.5 * vdd, "rise")
    period = np.median(np.diff(ring))
    delays = [(edge - ph2[ph2 < edge][-1]) % period for edge in div if np.any(ph2 < edge)]
    if not delays:
        raise ngspice.SimulationError(f"{run.name}: the divider gave no output edge")
    return float(np.median(delays)), float(period)


def first_held(run, vdd):
    """(held mV, lead ps) of the first reference period: vhold - vref where the comparators judge it,
    and how far the sampled waveform's crossing of vref precedes the sampling instant."""
    time = run.data["time"]
    instant = measure.crossings(time, loop.column(run.data, "xdut.samp"), 0.5 * vdd, "fall")[0]
    judged = measure.crossings(time, loop.column(run.data, "xdut.cmp_clk"), 0.5 * vdd, "rise")
    judged = judged[judged > instant]
    if not len(judged):
        raise ngspice.SimulationError(f"{run.name}: the comparator clock never rose after the first sampling instant")
    vref = loop.column(run.data, "xdut.vref")
    held = (np.interp(judged[0], time, loop.column(run.data, "xdut.vhold")) - np.interp(judged[0], time, vref)) * 1e3
    ups = measure.crossings(time, loop.column(run.data, "xdut.xsamp.iso"), np.interp(instant, time, vref), "rise")
    return held, (instant - ups[np.argmin(abs(ups - instant))]) * 1e12


def align(context, views, setup, error_ps, lag_guess_ps=None):
    """Reference delay that puts the first sample error_ps from lock, and the detector gain.

    The loop is open, so the ring runs free and a later reference edge is a
    later sampling instant on the same ring waveform. Two edges 2 ps apart in
    the linear range give the gain, and the held value gives the lock point.
    """
    vdd = context.corner.vdd
    name = setup_name(views)

    def probe(delay, tag):
        trial = dataclasses.replace(setup, ref_delay=delay, tstop=delay + 1.5e-9, enables=dict(OPEN))
        return first_held(simulate(context, f"{name}_align{tag}", views, trial), vdd)

    # secant search of the lock point, starting from the guessed lag
    delay = setup.ref_delay
    held, lead = probe(delay, 0)
    points = [(delay, held)]
    delay += ((lag_guess_ps or LAG_GUESS_PS) - lead) * 1e-12
    for tag in range(1, SEARCHES):
        held, lead = probe(delay, tag)
        points.append((delay, held))
        if abs(held) < LINEAR_MV:
            break
        (d0, h0), (d1, h1) = points[-2], points[-1]
        slope = (h1 - h0) / (d1 - d0) if h1 != h0 else 0.0
        step = -h1 / slope if slope > 0 else np.sign(-h1) * 5e-12
        delay = d1 + float(np.clip(step, -8e-12, 8e-12))
    else:
        raise ngspice.SimulationError(f"no reference delay within {SEARCHES} tries put the detector in its linear range")
    moved, _ = probe(delay + KPD_STEP_PS * 1e-12, "gain")
    kpd = (moved - held) / KPD_STEP_PS
    if kpd <= 0:
        raise ngspice.SimulationError(f"the detector gain came out at {kpd:.2f} mV/ps")
    lock = delay - held / kpd * 1e-12
    return dataclasses.replace(setup, ref_delay=lock + error_ps * 1e-12), kpd, lead + held / kpd


def setup_name(views):
    return "settle" if views["ring_vco"] == "behavioural" else "transistor"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settled_from(errors, tail=TAIL_PS):
    """Index of the first sample after which the error stays within tail of its final value."""
    final = np.mean(errors[-8:])
    outside = np.nonzero(np.abs(errors - final) >= tail)[0]
    return int(outside[-1] + 1) if len(outside) else 0


def clock_figures(run, vdd, start):
    """Spur, periodic jitter and frequency error of clk_out from start to the end of the run."""
    time = run.data["time"]
    edges = measure.crossings(time, loop.column(run.data, "clk_out"), 0.5 * vdd, "rise")
    edges = edges[edges >= start]
    periods = int((edges[-1] - edges[0]) / PERIOD)
    edges = edges[edges <= edges[0] + periods * PERIOD]
    offset = (measure.frequency(edges) / TARGET - 1) * 1e6
    # The row bounds the size of the error; its sign is printed apart.
    return {"spur_dbc": measure.spur_dbc(edges, F_REF), "pj_pp_ps": measure.periodic_jitter_pp(edges) * 1e12,
            "freq_offset_ppm": offset, "freq_error_ppm": abs(offset), "clock_periods": periods}


def power_mw(run, vdd, start):
    time, current = run.data["time"], run.data["i(vdd)"]
    window = time >= start
    return -vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


def counts(run, vdd):
    """Ring periods in each reference period and in each divider period."""
    time = run.data["time"]
    ring = measure.crossings(time, loop.column(run.data, "xdut.ph0"), 0.5 * vdd, "rise")
    ref = measure.crossings(time, loop.column(run.data, "clk_ref"), 0.5 * vdd, "rise")
    ref = ref[ref > FIRST_EDGE / 2]
    div = measure.crossings(time, loop.column(run.data, "clk_div"), 0.5 * vdd, "rise")
    per_ref = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(ref[:-1], ref[1:])]
    div = div[div > ref[0] + 2 * PERIOD]
    per_div = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(div[:-1], div[1:])]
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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.loop_bench", description="Closed loop at N = 32 at one corner.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--tstop", type=float, default=160e-9, help="length of the settling run after the first edge")
    parser.add_argument("--full", action="store_true", help="run the settling on the whole transistor deck")
    parser.add_argument("--band", type=int, help="skip the band search (by hand only)")
    args = parser.parse_args(argv)

    context = ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS)
    vdd = context.corner.vdd
    figures = {}

    # band and vctrl at 8 GHz, loop open
    band, vctrl, fit, fitted, measured = operating_point(context, args.band)
    figures |= {"band": band, "vctrl_lock_v": vctrl, "kvco_ghz_per_v": np.polyval(np.polyder(fit), 0.0) * 1e-9,
                "fit_freq_error_ppm": (measured / TARGET - 1) * 1e6}

    # settling run
    views = transistor_views()
    params = {}
    if not args.full:
        views |= {name: "behavioural" for name in SUBSTITUTE}
        ring, rise = ring_fit(context, band, vctrl, fit, fitted)
        delay, period = divider_delay(fitted, vdd)
        wait = (delay - BEHAVIOURAL_DIVIDER_DELAY) % period
        params = {"ring_vco": ring, "swallow_counter": {"delay": f"{wait + period * (wait < 5e-12):.4g}"}}
        figures |= {"ph0_rise_ps": rise * 1e12, "divider_delay_ps": delay * 1e12}
    start = loop.Setup(swallow=SWALLOW, band=band, vctrl=vctrl, tstop=0, ref_delay=FIRST_EDGE, params=params,
                       ics=start_ics(vdd, views["ring_vco"] == "transistor"), enables=dict(CLOSED))
    start, kpd, lag = align(context, views, start, SETTLE_ERROR_PS)
    settle = simulate(context, "settle", views, dataclasses.replace(start, tstop=start.ref_delay + args.tstop))
    table = loop.samples(settle.data, vdd, kpd)
    write_samples("settle", table, context.folder)
    settled = table.time[min(settled_from(table.error_ps), len(table.time) - 1)]
    outside, judged = excursions(settle, vdd, settled)
    figures |= {"kpd_mv_ps": kpd, "detector_lag_ps": lag, "lock_error_ps": np.max(np.abs(table.error_ps[-16:])),
                "first_error_ps": table.error_ps[0], "settle_ns": (settled - table.time[0]) * 1e9,
                "window_excursions": outside, "window_samples": judged, "settle_cpu_s": settle.cpu_s}
    if args.full:
        figures |= clock_figures(settle, vdd, max(settled, table.time[-1] - 3 * PERIOD))
        figures["power_mw"] = power_mw(settle, vdd, table.time[-16])
    else:
        figures["settle_freq_offset_ppm"] = clock_figures(settle, vdd, table.time[-16])["freq_offset_ppm"]

        # ten reference periods on transistors, started in lock
        lock = loop.Setup(swallow=SWALLOW, band=band, vctrl=vctrl, tstop=0, ref_delay=FIRST_EDGE, ics=start_ics(vdd),
                          enables=dict(CLOSED))
        lock, kpd_lock, _ = align(context, transistor_views(), lock, START_ERROR_PS, lag)
        run = simulate(context, "transistor", transistor_views(), dataclasses.replace(lock, tstop=lock.ref_delay + 10 * PERIOD))
        table = loop.samples(run.data, vdd, kpd_lock)
        write_samples("transistor", table, context.folder)
        per_ref, per_div = counts(run, vdd)
        settled = table.time[min(settled_from(table.error_ps), len(table.time) - 1)]
        figures |= {"transistor_kpd_mv_ps": kpd_lock, "ring_per_ref_min": min(per_ref), "ring_per_ref_max": max(per_ref),
                    "ring_per_div_min": min(per_div) if per_div else 0, "ring_per_div_max": max(per_div) if per_div else 0,
                    "start_error_ps": table.error_ps[0], "end_error_ps": table.error_ps[-1],
                    "correction_sign": -np.sign(table.error_ps[0]) * np.sign(table.vctrl[1] - table.vctrl[0]),
                    "transistor_cpu_s": run.cpu_s,
                    "full_run_projected_min": run.cpu_s / (lock.ref_delay + 10 * PERIOD) * FULL_RUN / 60}
        figures |= clock_figures(run, vdd, min(settled, table.time[-1] - 3 * PERIOD))
        figures["power_mw"] = power_mw(run, vdd, table.time[-5])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not args.full:
        # The settling run stands for the whole deck only if the transistor
        # run counts N ring periods in every reference and divider period and
        # corrects its start error in the right direction.
        wrong = [name for name in ("ring_per_ref_min", "ring_per_ref_max", "ring_per_div_min", "ring_per_div_max")
                 if figures[name] != N]
        if wrong or figures["correction_sign"] != 1:
            sys.exit(f"loop_bench: the transistor run does not confirm the settling run ({', '.join(wrong) or 'correction_sign'})")


if __name__ == "__main__":
    main()
