# ============================================================================
# blocks.py                         Block runs that set the model's parameters
# ============================================================================

import dataclasses
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import helper_fit, loop, measure, model, ngspice, ring_bench

FIRST_EDGE = 4e-9
SWEEP_PERIODS = 26                   # reference periods of a detector sweep
SWEEP_SKIP = 2                       # first samples, while the bias and ladder settle
SWEEP_STEP = 1 / 24                  # ring cycles that the sampling phase moves each period
TRIM_LENGTH = 12e-9                  # open-loop run that sets the sweep's ring frequency
TRIM_SETTLE = 4e-9                   # ring start-up left out of that frequency
HALF_WINDOW = (0.076, 0.109, 0.156, 0.223)   # vhi - vref by win code, share of vdd, as designed
LADDER = {"vref": 0.330, "vpreset": 0.470, "vtune_hi": 0.64, "vtune_lo": 0.32}
KICK_N = 32                          # the sweep whose twin with the reference held gives the kick
TWIN_LENGTH = 28e-9                  # the twin's run, a quarter of the sweep's
TWIN_FIT_FROM = 8e-9                 # the twin's clk_out period is fitted from here to its end
RING_START = "xdut.xring.ring0"
REPLICA = "xdut.xgm.vref_rep"


def ladder_ics(vdd, win):
    """The ladder's taps at t = 0, since its decoupling would take 20 ns from zero.

    The transconductor's replica of vref starts on vref too. From zero its
    5 ns charge left it 127 mV low at the first sample and 45 mV low at the
    third, so the early samples sank far more charge than in lock.
    """
    taps = {f"xdut.{name}": share * vdd for name, share in LADDER.items()}
    taps |= {"xdut.vhi": (LADDER["vref"] + HALF_WINDOW[win]) * vdd, "xdut.vlo": (LADDER["vref"] - HALF_WINDOW[win]) * vdd}
    return taps | {REPLICA: LADDER["vref"] * vdd, RING_START: vdd}


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def ring(context):
    """f(vctrl) of every band, from the ring bench's tuning curves on the netlist under test."""
    return model.Ring(ring_bench.curves(context, ring_bench.probe(context)))


# ----------------------------------------------------------------------------
# Detector sweep
# ----------------------------------------------------------------------------
# The whole analog top runs with vctrl held by a source, so the ring keeps
# one frequency, a little off N times the reference, and the sampling phase
# walks through the ring period. The source's current is the transconductor's
# charge. A twin run with the reference held gives the ring undisturbed, and
# clk_out's shift between the two over each reference period is the kick.
# The undisturbed ring keeps one period, so the twin runs for TWIN_LENGTH
# alone and its edges are carried on by the period fitted to them. On the
# sign-off run's full-length twins the kick came out the same within 0.5 fs
# at every corner (-42.2 against -42.0 fs at typical, -113.5 against
# -113.8 slow, -36.9 against -37.2 fast).

def sweep_setup(band, n, vctrl, gm, win, vdd, tstop, transconductor=True, reference=True):
    """The sweep deck; without reference, clk_ref stays low for the whole run."""
    enables = {"en_bias": 1, "en_ring": 1, "en_gm": int(transconductor), "en_pfd": 0, "en_cp": 0, "en_out": 1, "preset": 0}
    return loop.Setup(swallow=n - 24, band=band, gm=gm, win=win, vctrl=vctrl,
                      ref_delay=FIRST_EDGE if reference else tstop + FIRST_EDGE, tstop=tstop,
                      hold_vctrl=True, ics=ladder_ics(vdd, win), enables=enables)


def sweep_views(divider=True):
    """Block views of a sweep's deck.

    The helper PFD is held in reset in every sweep, so the stand-in that the
    loop bench's settling run uses holds up and dn low in its place. A sweep
    that reads no divider phase leaves the swallow counter out, and the
    prescaler keeps loading ph2 with its modulus held at divide by two.
    """
    views = {block: "transistor" for block in loop.BLOCKS} | {"fll_pfd": "reset"}
    return views if divider else views | {"swallow_counter": "idle"}


def ring_phase(edges, times):
    """Ring cycles at each time, counted from the first rising edge of ph0."""
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(edges) - 1):
        raise ngspice.SimulationError("a time lies outside the ring's edges")
    return index + (times - edges[index]) / (edges[index + 1] - edges[index])


def detector(context, name, band, n, gm, win, ring_model, twin=True, divider=True):
    """Transfer of the detector at one band, from one sweep of the sampling phase.

    Without twin no run with the reference held is made, and the kick is left
    at zero for the caller to fill. Without divider the swallow counter is
    left out and no divider phase is given.
    """
    vdd = context.corner.vdd
    target = n * model.F_REF * (1 + SWEEP_STEP / n)
    vctrl = ring_model.tune(band, target)
    if vctrl is None:
        raise ngspice.SimulationError(f"{name}: band {band} cannot reach {target / 1e9:.4f} GHz")
    views = sweep_views(divider)
    netlist = context.netlist if context.under_signoff else None
    folder = pathlib.Path(context.folder) / name

    # The ring on the whole deck runs a little off the ring bench, so one
    # open-loop run sets its frequency before the sweep.
    setup = sweep_setup(band, n, vctrl, gm, win, vdd, TRIM_LENGTH, transconductor=False)
    ngspice.run(loop.deck(views, setup, context.header, netlist), folder / "trim", f"{name}_trim")
    data = ngspice.read_wrdata(folder / "trim" / "loop.data", tstop=setup.tstop)
    edges = measure.crossings(data["time"], loop.column(data, "xdut.ph0"), vdd / 2, "rise")
    vctrl += (target - measure.frequency(edges[edges > TRIM_SETTLE])) / ring_model.gain(band, vctrl)

    # the sweep and its twin with the reference held, side by side
    tstop = FIRST_EDGE + (SWEEP_PERIODS + 0.9) * model.T_REF
    runs = {"sweep": (folder, sweep_setup(band, n, vctrl, gm, win, vdd, tstop))}
    if twin:
        runs["held"] = (folder / "held", sweep_setup(band, n, vctrl, gm, win, vdd, TWIN_LENGTH, reference=False))
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ngspice.run, loop.deck(views, setup, context.header, netlist), place, f"{name}_{tag}")
                for tag, (place, setup) in runs.items()]
        for job in jobs:
            job.result()
    data = ngspice.read_wrdata(folder / "loop.data", tstop=tstop)
    held = ngspice.read_wrdata(folder / "held" / "loop.data", tstop=TWIN_LENGTH) if twin else None
    result, divider_phase, lag = transfer(data, vdd, gm, name, held, divider)
    return result, divider_phase, {"vctrl": vctrl, "lag_s": lag}


def free_edges(time, clk_out, vdd, count, name="sweep"):
    """count rising edges of clk_out on the undisturbed ring: a line through the twin's edges from TWIN_FIT_FROM on."""
    edges = measure.crossings(time, clk_out, vdd / 2, "rise")
    index = np.arange(len(edges))
    later = edges >= TWIN_FIT_FROM
    if later.sum() < 32:
        raise ngspice.SimulationError(f"{name}: the held twin gave {int(later.sum())} clk_out edges after "
                                      f"{TWIN_FIT_FROM * 1e9:g} ns, too few to fit its period")
    period, start = np.polyfit(index[later], edges[later], 1)
    return start + period * np.arange(count)


def kicks(time, clk_out, twin, instants, vdd, name="sweep"):
    """clk_out's shift against the twin's edges, over the reference period after each instant, in s.

    twin holds clk_out's rising edges on the ring with the reference held
    (free_edges). The shift is read at the last clk_out edge 0.2 ns before
    each instant, so each difference holds one whole reference period and
    one sample. A later edge in the sweep than in the twin is a delay, a
    positive kick.
    """
    edges = measure.crossings(time, clk_out, vdd / 2, "rise")
    twin = np.asarray(twin)
    count = min(len(edges), len(twin))
    if count < 3 or len(edges) - len(twin) not in (-1, 0, 1):
        raise ngspice.SimulationError(f"{name}: clk_out gave {len(edges)} rising edges against {len(twin)} in the held twin")
    edges, twin = edges[:count], twin[:count]
    period = float(np.median(np.diff(twin)))
    if np.max(np.abs(edges - twin)) > period / 4:
        raise ngspice.SimulationError(f"{name}: clk_out drifted {np.max(np.abs(edges - twin)) * 1e12:.1f} ps from the held "
                                      f"twin, so their edges no longer pair")
    marks = np.searchsorted(edges, np.asarray(instants) - 0.2e-9) - 1
    if marks[0] < 0 or marks[-1] >= count:
        raise ngspice.SimulationError(f"{name}: the sweep's samples lie outside clk_out's edges")
    shift = edges[marks] - twin[marks]
    return np.diff(shift)


def pulse_timing(time, pulse, instants, vdd, name="sweep"):
    """Delay from each sampling instant to the pulse that opens next, within 1 ns, and that pulse's width, in s.

    A pulse that opens before the instant, such as one from the flops'
    start-up, is not taken.
    """
    opens = measure.crossings(time, pulse, vdd / 2, "rise")
    closes = measure.crossings(time, pulse, vdd / 2, "fall")
    delays, widths = [], []
    for instant in instants:
        start = opens[(opens > instant) & (opens < instant + 1e-9)]
        if not len(start):
            raise ngspice.SimulationError(f"{name}: the transconductor's pulse did not open after the sample at {instant:.4e} s")
        stop = closes[closes > start[0]]
        if not len(stop) or stop[0] - start[0] > 1e-9:
            raise ngspice.SimulationError(f"{name}: the transconductor's pulse did not close within 1 ns")
        delays.append(start[0] - instant)
        widths.append(stop[0] - start[0])
    return delays, widths


def divider_turn(time, clk_div, ring_edges, first, lag, vdd, name="sweep"):
    """clk_div's mean phase on the ring, in cycles, a sampling lag after each of its edges from first on."""
    edges = measure.crossings(time, clk_div, vdd / 2, "rise")
    edges = edges[(edges > first) & (edges + lag < ring_edges[-2])]
    if not len(edges):
        raise ngspice.SimulationError(f"{name}: the divider gave no edge")
    turns = ring_phase(ring_edges, edges + lag) % 1.0
    return float(np.angle(np.mean(np.exp(2j * np.pi * turns))) / (2 * np.pi) % 1.0)


def transfer(data, vdd, gm, name="sweep", twin=None, divider=True):
    """The detector's transfer, the divider's phase and the sampling lag from one sweep's waveforms.

    twin is the run's waveforms with the reference held, which give the kick;
    without it the kick is zero. Without divider the divider's phase is None.
    """
    time = data["time"]
    column = lambda node: loop.column(data, node)

    ring_edges = measure.crossings(time, column("xdut.ph0"), vdd / 2, "rise")
    instants = measure.crossings(time, column("xdut.samp"), vdd / 2, "fall")
    clock = measure.crossings(time, column("clk_ref"), vdd / 2, "rise")
    judged = measure.crossings(time, column("xdut.cmp_clk"), vdd / 2, "rise")
    if len(instants) < SWEEP_PERIODS + 1:
        raise ngspice.SimulationError(f"{name}: {len(instants)} sampling instants, expected {SWEEP_PERIODS + 1}")
    # The kick of one sample scatters by some 40 fs from period to period,
    # as much as the kick itself, because the two runs take different time
    # steps after the first reference edge. A kick that followed the sampled
    # phase would act as a false feedback path, so the model takes the mean
    # over the swept period as a constant.
    kick = np.zeros(SWEEP_PERIODS - SWEEP_SKIP)
    if twin is not None:
        count = len(measure.crossings(time, column("clk_out"), vdd / 2, "rise"))
        free = free_edges(twin["time"], loop.column(twin, "clk_out"), vdd, count, name)
        kick += np.mean(kicks(time, column("clk_out"), free, instants[SWEEP_SKIP:SWEEP_PERIODS + 1], vdd, name))
    instants = instants[SWEEP_SKIP:SWEEP_PERIODS]
    period = float(np.median(np.diff(ring_edges)[len(ring_edges) // 4:]))

    # held voltage, charge and kick of each sample
    current = data["i(vhold)"]
    rows = []
    for instant in instants:
        later = judged[judged > instant]
        if not len(later) or later[0] - instant > 2e-9:
            raise ngspice.SimulationError(f"{name}: no comparator clock after the sample at {instant:.4e} s")
        held = np.interp(later[0], time, column("xdut.vhold")) - np.interp(later[0], time, column("xdut.vref"))
        # The charge is that of the whole reference period that follows the
        # sample, so the static currents and the comparators' kickback on
        # vctrl are in it as they are in the loop.
        period_window = (time >= instant - 0.2e-9) & (time <= instant - 0.2e-9 + model.T_REF)
        charge = np.trapezoid(current[period_window], time[period_window])
        phase = ring_phase(ring_edges, np.array([instant]))[0] % 1.0
        rows.append((phase, charge, held))
    phase, charge, held = np.array(rows).T

    # transconductor pulse, from its own gate signal
    delays, widths = pulse_timing(time, column("xdut.xgm.pulse"), instants, vdd, name)

    # divider edge as the PFD sees it, in ring cycles past a sample
    lag = float(np.median([instant - clock[np.argmin(np.abs(clock - instant))] for instant in instants]))
    divider_phase = divider_turn(time, column("clk_div"), ring_edges, instants[0], lag, vdd, name) if divider else None

    result = model.Detector(f_ring=1 / period, code=gm, phase=phase, charge=charge, held=held, kick=kick,
                            pulse_delay=float(np.median(delays)), pulse_width=float(np.median(widths)))
    return result, divider_phase, lag


# ----------------------------------------------------------------------------
# Transconductor codes and window taps
# ----------------------------------------------------------------------------
# ss_gm and bias_cgm alone. vhold steps around vref; tap is a buffered
# clock at the ring's frequency and samp a buffered reference whose inverted
# edges fall at 7 and 11 ns, once the bias has settled. vhold steps between
# the two samples. Each code is one run, and the charge of each sample is
# read from the source that holds iout over the 2 ns after it.

CODES_DECK = """\
.subckt stand_in a y vdd vss n=3
Np y a vdd vdd pmos_rvt l=20n nfin={n}
Nn y a vss vss nmos_rvt l=20n nfin={n}
.ends stand_in
Vdd    vdd 0 {vdd}
Vring  ring_in 0 PULSE(0 {vdd} 0.1n 15p 15p %(half).4e %(period).4e)
Xring  ring_in tap vdd 0 stand_in n=3
Vclk   clk_in 0 PULSE(0 {vdd} 7n 20p 20p 2n 4n)
Xclk   clk_in samp vdd 0 stand_in n=4
Ven    en 0 {vdd}
Vgm1   gm1 0 %(gm1)s
Vgm0   gm0 0 %(gm0)s
Vwin1  win1 0 %(win1)s
Vwin0  win0 0 %(win0)s
Vhold  vhold 0 PWL(0 %(low).5f 9n %(low).5f 9.1n %(high).5f)
Vout   iout 0 {0.33*vdd}
Xbias  vdd 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo bias_cgm
Rcp    ibias_cp 0 10k
Xgm    vdd 0 vhold vref samp tap en gm1 gm0 ibias_gm iout cmp_clk vdd ss_gm
.ic v(vref)={0.33*vdd} v(xgm.vref_rep)={0.33*vdd}
.options method=trap
.control
tran 1p 13n 0 2p uic
meas tran q_low integ i(vout) from=6.9n to=8.9n
meas tran q_high integ i(vout) from=10.9n to=12.9n
meas tran vref_v find v(vref) at=12.9n
meas tran vhi_v find v(vhi) at=12.9n
meas tran vlo_v find v(vlo) at=12.9n
meas tran tune_hi_v find v(vtune_hi) at=12.9n
meas tran tune_lo_v find v(vtune_lo) at=12.9n
.endc
.end
"""


def codes(context, f_ring, offset=0.012):
    """Charge per volt of every gm code and the window taps of every win code."""
    vdd = context.corner.vdd
    period = 1 / f_ring
    charge_per_volt, windows, tune = {}, {}, None

    def run(code):
        bits = {"gm1": (code >> 1) & 1, "gm0": code & 1, "win1": (code >> 1) & 1, "win0": code & 1}
        vref = 0.33 * vdd
        text = CODES_DECK % ({"half": period / 2 - 15e-12, "period": period, "low": vref - offset, "high": vref + offset}
                             | {key: f"{{{value}*vdd}}" for key, value in bits.items()})
        return ngspice.run(f"* transconductor codes\n{context.includes()}{text}", pathlib.Path(context.folder) / "codes",
                           f"code{code}")

    with ThreadPoolExecutor(4) as pool:
        logs = list(pool.map(run, range(4)))
    for code, log in enumerate(logs):
        found = ngspice.measures(log, ("q_low", "q_high", "vref_v", "vhi_v", "vlo_v", "tune_hi_v", "tune_lo_v"))
        charge_per_volt[code] = (found["q_high"] - found["q_low"]) / (2 * offset)
        windows[code] = ((found["vhi_v"] - found["vref_v"]) + (found["vref_v"] - found["vlo_v"])) / 2
        tune = (found["tune_lo_v"], found["tune_hi_v"])
    if any(value <= 0 for value in windows.values()) or any(value == 0 for value in charge_per_volt.values()):
        raise ngspice.SimulationError(f"codes: a window or a charge came out empty ({windows}, {charge_per_volt})")
    ratio = {code: charge_per_volt[code] / charge_per_volt[3] for code in range(4)}
    return ratio, charge_per_volt, windows, tune


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def filter_values(netlist_text, corner):
    """R1, C1 and C2 of loop_filter as the netlist under test gives them, at the corner's spread."""
    match = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", netlist_text)
    if not match:
        raise ngspice.SimulationError("the netlist holds no loop_filter")
    scope = {"res_scale": corner.res_scale, "cap_scale": corner.cap_scale}
    values = {}
    for name in ("R1", "C1", "C2"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", match.group(1))
        if not line:
            raise ngspice.SimulationError(f"loop_filter has no {name}")
        values[name] = spice_value(line.group(1), scope)
    return model.Filter(r=values["R1"], c1=values["C1"], c2=values["C2"])


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(text, scope):
    """A number, a number with a SPICE suffix, or {expression} of numbers, * and / and the scope's names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        words = re.findall(r"[A-Za-z_]\w*", text)
        if any(word not in scope and not re.fullmatch(r"e\d*", word) for word in words):
            raise ngspice.SimulationError(f"cannot read the value {text}")
        if not re.fullmatch(r"[\w.+\-*/() ]+", text[1:-1]):
            raise ngspice.SimulationError(f"cannot read the value {text}")
        return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text, re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

def ring_and_codes(context, ring_model=None, code_runs=None):
    """The ring model and the code runs, each made now where not given, side by side."""
    with ThreadPoolExecutor(2) as pool:
        ring_job = pool.submit(ring, context) if ring_model is None else None
        code_job = pool.submit(codes, context, 32 * model.F_REF) if code_runs is None else None
        return (ring_job.result() if ring_job else ring_model), (code_job.result() if code_job else code_runs)


@dataclasses.dataclass
class Fit:
    parameters: model.Parameters
    charge_per_volt: dict            # gm code: C/V at the ring's frequency for N = 32
    windows: dict                    # win code: half-window in V
    tune_taps: tuple                 # vtune_lo, vtune_hi in V
    sweeps: dict                     # n: (band, vctrl, lag)
    c2_c1_pct: float


def fit(context, sweep_code=None, sweeps=(24, 32), ring_model=None, code_runs=None, kick=True):
    """Every parameter of the model at the context's corner, from runs made now.

    sweep_code(n, band) gives the gm code of each detector sweep; code 3
    where it is not given. The detector sweeps run side by side, and the
    model interpolates between them in ring frequency. Without kick no twin
    is run and the model's kick is zero.
    """
    from . import setting

    vdd = context.corner.vdd
    netlist_text = pathlib.Path(context.netlist).read_text()
    ring_model, code_runs = ring_and_codes(context, ring_model, code_runs)
    ratio, charge_per_volt, windows, tune = code_runs
    bands, jobs, last = {}, {}, max(sweeps)
    with ThreadPoolExecutor(len(sweeps)) as pool:
        for n in sweeps:
            band, _ = setting.calibrated_band(ring_model, n, tune, vdd=vdd)
            code = sweep_code(n, band) if sweep_code else 3
            bands[n] = band
            jobs[n] = pool.submit(detector, context, f"sweep{n}", band, n, code, setting.DEFAULT_WIN, ring_model,
                                  twin=kick and n == KICK_N, divider=n == last)
        helper = helper_fit.measure(context, pathlib.Path(context.folder) / "helper")
        found = {n: job.result() for n, job in jobs.items()}
    if kick and KICK_N not in found:
        raise ngspice.SimulationError(f"the fit has no sweep at N = {KICK_N}, which gives the kick")
    # The kick is measured at 8 GHz alone, and the other sweeps take the same constant.
    for n in found:
        if kick and n != KICK_N:
            result = found[n][0]
            found[n] = (dataclasses.replace(result, kick=np.full_like(result.kick, np.mean(found[KICK_N][0].kick))),
                        *found[n][1:])
    detectors = tuple(sorted((found[n][0] for n in found), key=lambda item: item.f_ring))
    # Every block's static current into vctrl is inside the measured
    # transfer, so the model adds no leakage of its own with the pump isolated.
    parameters = model.Parameters(
        ring=ring_model, detectors=detectors, gm_ratio=ratio, filter=filter_values(netlist_text, context.corner),
        helper=model.Helper(dead_zone_up=helper["dead_zone_up_s"], dead_zone_dn=helper["dead_zone_dn_s"],
                            i_up=helper["i_up_a"], i_dn=helper["i_dn_a"], leak=helper["leak_a"]),
        divider_phase=found[last][1], leak=0.0, sign=-int(np.sign(ring_model.gain(bands[last], found[last][2]["vctrl"]))))
    filter_ = parameters.filter
    return Fit(parameters=parameters, charge_per_volt=charge_per_volt, windows=windows, tune_taps=tune,
               sweeps={n: (bands[n], found[n][2]["vctrl"], found[n][2]["lag_s"]) for n in found},
               c2_c1_pct=filter_.c2 / filter_.c1 * 100)
