# ============================================================================
# detector_mismatch.py              Detector and window under fixed seeds
# ============================================================================

import argparse
import dataclasses
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import analysis, loop, mismatch, model, ngspice, snapshot
from .model_bench import children_cpu_min

SEEDS = tuple(range(1, 21))          # fixed seeds, each a draw of every device
MISMATCHED = ("bias_cgm", "ss_sampler", "ss_gm", "window_comparator")
# The band, vctrl and K_vco, the filter and the helper's leakage come from the
# kept fit, which must still match these blocks. The others are run here.
FROM_FIT = ("ring_vco", "loop_filter", "fll_pfd", "fll_cp")
BUFFER_FINS = (20, 20)               # the ring's ph0 buffer, P and N, as in ring_vco
N = 32                               # 8 GHz
RING_PERIOD = 125e-12
STEP = 1.5e-12                       # reference delay either side of the nominal lock point
REFINE = 2                           # further pairs of runs around a seed's own lock point
# Seeds run three at a time, each in its own folder. Under signoff the bench
# runs at nice 5, so beside the other benches it takes only spare cores, and
# in the planted fault's rerun, where three corners run alone, it fills them.
WORKERS = 3
SEARCH_RANGE = 0.06                  # V below vlo and above vhi that the threshold search spans
SEARCH_STEPS = 9                     # bisection steps, 0.66 mV at typical
FAILED_MEASURE = re.compile(r"^.*(measure.*(fail|out of interval)|meas.*failed).*$", re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Detector deck
# ----------------------------------------------------------------------------
# As the detector bench: the reference through 50 Ohm into ref_buffer, ph0
# from an inverter sized like the ring's phase buffer, driven by an 8 GHz
# source with the swing and edges of a ring stage, and the filter on iout.
# Vread_out reads the charge into vctrl, and Vring the charge that the
# sampler and the transconductor's flops push back into the ring node. The
# first run covers the whole reference period after the sample, because the
# pulse's tail current decays over nanoseconds. The second stops after the
# pulse and takes the first run's charge after it.

DETECTOR_DECK = """\
.param aj=1.2e-15 pj=88n edge=38p
.csparam supply={vdd}
.option method=trap rshunt=1e10%(options)s

Vdd         vdd 0           {vdd}
Ven         en 0            {vdd}
Vgm1        gm1 0           %(gm1)s
Vgm0        gm0 0           %(gm0)s
Vwin1       win1 0          %(win1)s
Vwin0       win0 0          %(win0)s
Vpreset     preset 0        0

Vsrc        src 0           PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rsrc        src ref_in      50
Xref        vdd 0 ref_in clk_ref samp cmp_clk ref_buffer

Vring       ring0 0         PULSE(0.1 {vdd} 0 {edge} {edge} {62.5p-edge} 125p)
Nbuf_p      ph0 ring0 vdd vdd pmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand=%(buffer_p).6e
Nbuf_n      ph0 ring0 0 0     nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand=%(buffer_n).6e
Cw_ph0      ph0 0           {wire_cap}

Xbias       vdd 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo %(bias_cgm)s
Ndiode_cp   ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Xsamp       vdd 0 ph0 samp vhold %(ss_sampler)s
Xgm         vdd 0 vhold vref samp ph0 en gm1 gm0 ibias_gm iout %(ss_gm)s
Xcmp        vdd 0 vhold vhi vlo cmp_clk win_hi win_lo %(window_comparator)s
Vread_out   iout vctrl      0
Xfilt       vdd 0 vctrl vpreset preset loop_filter
.ic v(vctrl)=%(vctrl).4f v(xfilt.nc1)=%(vctrl).4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = supply/2
let tref = %(tzero).6e
let lag = 9e-12
let step = %(step).6e
let tzero = tref
let first_held = 0
let slope = 0
let tstop = 0
let before = 0
let middle = 0
let period_end = 0
let after_q0 = 0
foreach name held vref vhi vlo sampled before middle tstop pulse_q pulse_delay pulse_width
  let {$name}0 = 0
  let {$name}1 = 0
end
%(search)s
foreach index 0 1
  let tref = tzero + (2*$index - 1)*step
  let tstop = tref + 2.2e-9
  if $index = 0
    let tstop = tref + 4.1e-9
  end
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 1p
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1
  meas tran held_v find v(vhold) at=$&judged
  meas tran ref_v find v(vref) at=$&judged
  meas tran hi_v find v(vhi) at=$&judged
  meas tran lo_v find v(vlo) at=$&judged
  let before = sampled - 50e-12
  let middle = judged + 200e-12
  meas tran opened when v(xgm.pulse)=half rise=1
  meas tran closed when v(xgm.pulse)=half fall=1
  let pulse_delay{$index} = opened - sampled
  let pulse_width{$index} = closed - opened
  meas tran pulse_q integ i(vread_out) from=$&before to=$&middle
  if $index = 0
    let period_end = before + 4e-9
    meas tran after_q integ i(vread_out) from=$&middle to=$&period_end
    let after_q0 = after_q
  end
  let held{$index} = held_v
  let vref{$index} = ref_v
  let vhi{$index} = hi_v
  let vlo{$index} = lo_v
  let sampled{$index} = sampled
  let before{$index} = before
  let middle{$index} = middle
  let tstop{$index} = tstop
  let pulse_q{$index} = pulse_q
  if $index = 0
    wrdata ring_current.data i(vring) v(ring0)
  end
end
print tzero
print held0 held1 vref0 vref1 vhi0 vhi1 vlo0 vlo1
print sampled0 sampled1 before0 before1 middle0 middle1 tstop0 tstop1
print pulse_q0 pulse_q1 after_q0 pulse_delay0 pulse_width0
.endc
.end
"""

# Passes as in the detector bench: the first places the sampling instant lag
# after the isolation inverter's rising crossing, two more give the slope,
# and the fourth corrects the delay where the held voltage meets vref.
SEARCH = """\
foreach pass 1 2 3 4
  let tstop = tref + 2.2e-9
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 1p
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1
  meas tran held_v find v(vhold) at=$&judged
  meas tran ref_v find v(vref) at=$&judged
  let dv = held_v - ref_v
  if $pass = 1
    let early = sampled - 125e-12
    meas tran level find v(vref) at=$&sampled
    meas tran crossed when v(xsamp.iso)=$&level rise=last from=$&early to=$&sampled
    let tref = tref + lag - (sampled - crossed)
  end
  if $pass = 2
    let first_held = dv
    let tref = tref + 1e-12
  end
  if $pass = 3
    let slope = (dv - first_held)/1e-12
    let tzero = tref - 1e-12 - first_held/slope
    let tref = tzero
  end
  if $pass = 4
    let tzero = tzero - dv/slope
  end
end
"""


# ----------------------------------------------------------------------------
# Comparator deck
# ----------------------------------------------------------------------------
# As the window comparator bench, at a 2 ns period: a held value through a
# switch onto 6.5 fF, the clock from a 4-fin inverter 700 ps after the
# sample, and each output loaded by a 2-fin inverter.
# Two copies of the seed's comparator search the upper and lower threshold
# side by side, each with its own hold and clock, both from 60 mV below vlo
# to 60 mV above vhi, so that a threshold far from its tap is still found.
# The first sample of each run lies 50 mV on the far side, so that every
# decision must flip the latch.

COMPARATOR_DECK = """\
.param aj=1.2e-15 pj=88n
.csparam supply={vdd}
.option method=trap rshunt=1e10

Vdd         vdd 0           {vdd}
Vhi         vhi 0           %(vhi).6f
Vlo         vlo 0           %(vlo).6f
Vsamp       samp 0          PWL(0 1 0.3n 1 0.31n 0 1.6n 0 1.61n 1 2.3n 1 2.31n 0)
.model      hold_switch sw vt=0.5 vh=0 ron=200 roff=1e12
Vclock      clock_n 0       PULSE({vdd} 0 1.0n 30p 30p 0.57n 2n)

Vtrial_a    trial_a 0       %(vhi).6f
Vfirst_a    src_a trial_a   PWL(0 -0.05 1.6n -0.05 1.65n 0)
Shold_a     src_a vhold_a samp 0 hold_switch
Chold_a     vhold_a 0       {6.5e-15*cap_scale}
Nclk_p_a    clk_a clock_n vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nclk_n_a    clk_a clock_n 0 0     nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_clk_a    clk_a 0         {wire_cap}
Xwin_a      vdd 0 vhold_a vhi vlo clk_a hi_a lo_a %(window_comparator)s

Vtrial_b    trial_b 0       %(vlo).6f
Vfirst_b    src_b trial_b   PWL(0 0.05 1.6n 0.05 1.65n 0)
Shold_b     src_b vhold_b samp 0 hold_switch
Chold_b     vhold_b 0       {6.5e-15*cap_scale}
Nclk_p_b    clk_b clock_n vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nclk_n_b    clk_b clock_n 0 0     nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_clk_b    clk_b 0         {wire_cap}
Xwin_b      vdd 0 vhold_b vhi vlo clk_b hi_b lo_b %(window_comparator)s

.subckt output_load a vdd
Np          y a vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.2e-15} adej={2*1.2e-15} psej={2*88n} pdej={2*88n}
Nn          y a 0 0     nmos_rvt l=20n nfin=2 asej={2*1.2e-15} adej={2*1.2e-15} psej={2*88n} pdej={2*88n}
Cw          y 0 {wire_cap}
.ends output_load
Xload_hi_a  hi_a vdd output_load
Xload_lo_a  lo_a vdd output_load
Xload_hi_b  hi_b vdd output_load
Xload_lo_b  lo_b vdd output_load

.control
set num_threads=1
let half = supply/2
let low_a = %(vlo).6f - %(range).4f
let high_a = %(vhi).6f + %(range).4f
let low_b = %(vlo).6f - %(range).4f
let high_b = %(vhi).6f + %(range).4f
repeat %(steps)d
  let middle_a = (low_a + high_a)/2
  let middle_b = (low_b + high_b)/2
  alter vtrial_a dc = middle_a
  alter vtrial_b dc = middle_b
  tran 1p 3.6n 0 1p uic
  meas tran result_a find v(hi_a) at=3.59n
  meas tran result_b find v(lo_b) at=3.59n
  if result_a > half
    let high_a = middle_a
  else
    let low_a = middle_a
  end
  if result_b > half
    let low_b = middle_b
  else
    let high_b = middle_b
  end
  destroy all
end
let threshold_hi = (low_a + high_a)/2
let threshold_lo = (low_b + high_b)/2
print threshold_hi threshold_lo
.endc
.end
"""


# ----------------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Draw:
    seed: int                        # 0 for the nominal devices
    tzero: float                     # reference delay at the centre of its last two runs, s
    held: np.ndarray                 # vhold at the comparator's clock at the two delays nearest the lock point, V
    vref: float
    vhi: float
    vlo: float
    charge: np.ndarray               # into vctrl over a whole reference period at those delays, C
    threshold_hi: float              # held value at which win_hi turns, V
    threshold_lo: float
    kick_charge: tuple               # times, charge into ring0 per time step, reference edge of the first run
    static: float = 0.0              # current into vctrl between pulses, helper included, A
    pulse: tuple = (0.0, 0.0)        # transconductor pulse, delay after the sample and width, s
    rail: float = 0.7                # supply, the held range's top, V
    delays: tuple = (-STEP, STEP)    # reference delays of held and charge, s

    @property
    def kpd(self):
        """Held volts per second of reference delay, between the two delays."""
        return (self.held[1] - self.held[0]) / (self.delays[1] - self.delays[0])

    @property
    def line_held(self):
        """vhold where the line through the two delays gives zero charge, None where the charge does not change."""
        q0, q1 = self.charge
        if q0 == q1:
            return None
        return float(self.held[0] + (0 - q0) * (self.held[1] - self.held[0]) / (q1 - q0))

    @property
    def locked(self):
        """Whether the charge crosses zero at a held value inside the held range.

        The crossing must lie between the two delays, or on the line through
        them within half a ring period.
        """
        q0, q1 = self.charge
        if self.line_held is None:
            return False
        if q0 * q1 > 0:
            zero = self.delays[0] + (0 - q0) * (self.delays[1] - self.delays[0]) / (q1 - q0)
            if min(abs(zero - self.delays[0]), abs(zero - self.delays[1])) > RING_PERIOD / 2:
                return False
        return 0.0 < self.line_held < self.rail

    @property
    def lock_held(self):
        """vhold where the whole period's charge into vctrl is zero, on the line through the two delays.

        A draw without a lock point drifts until the sample sits at a rail of
        the held range, so the line's value is kept within 0 V and the supply.
        """
        if self.line_held is None:
            return self.rail if self.charge[0] > 0 else 0.0
        return min(max(self.line_held, 0.0), self.rail)

    def margin(self, jitter):
        """Distance in V from the lock point to the nearer threshold, less jitter (s) times the detector gain."""
        return min(self.threshold_hi - self.lock_held, self.lock_held - self.threshold_lo) - jitter * abs(self.kpd)


def nearest_pair(points):
    """The two (delay, held, charge) points around the lock point: a sign change of the charge nearest the
    least charge, or else the two of least charge."""
    points = sorted(points)
    brackets = [(a, b) for a, b in zip(points, points[1:]) if a[2] * b[2] <= 0 and a[2] != b[2]]
    if brackets:
        return min(brackets, key=lambda pair: min(abs(pair[0][2]), abs(pair[1][2])))
    least = sorted(points, key=lambda point: abs(point[2]))[:2]
    return tuple(sorted(least))


def blocks_for(netlist_text, seed):
    """Subcircuit names and netlist text of the mismatched blocks, and the ph0 buffer's delvtrand."""
    if seed == 0:
        return {name: name for name in MISMATCHED}, "", (0.0, 0.0)
    rng = mismatch.generator(seed)
    names, texts = {}, []
    for name in MISMATCHED:
        text, names[name], _ = mismatch.freeze(netlist_text, name, rng, f"seed{seed}")
        texts.append(text)
    return names, "\n".join(texts), tuple(mismatch.draw_devices(rng, BUFFER_FINS))


def read(log, names, run):
    if match := FAILED_MEASURE.search(log):
        raise ngspice.SimulationError(f"{run}: a measure failed ({match.group(0).strip()})")
    return ngspice.measures(log, names)


def detector_run(context, frozen, text, folder, seed):
    """The detector deck, with fallbacks where ngspice does not find its operating point.

    The dummy switch of ss_sampler, drain and source on one node, leaves an
    internal node of its model singular at the operating point. Gmin
    stepping gets past it at the nominal devices. For a few draws the deck
    runs again with gmin at 1e-13 S, and where that fails too, a plain
    operating point (which source stepping finds) gives every named node's
    voltage, and the runs start from it with uic.
    """
    title = f"* detector under mismatch, seed {seed}\n{context.includes()}{frozen}\n"

    def lost(log_name):
        log = (pathlib.Path(folder) / f"{log_name}.log").read_text(errors="replace")
        return "operating point could not be simulated" in log

    for options in ("", " gmin=1e-13"):
        try:
            return ngspice.run(title + text % {"options": options}, folder, "detector", context.nice)
        except ngspice.SimulationError:
            if not lost("detector"):
                raise
    deck = title + text % {"options": ""}
    start, end = deck.index(".control"), deck.index(".endc")
    log = ngspice.run(deck[:start] + ".control\nset num_threads=1\nop\nprint all\n" + deck[end:], folder,
                      "operating_point", context.nice)
    found = dict(re.findall(r"^([A-Za-z][^\s#=]*) = ([-+0-9.e]+)\s*$", log, re.MULTILINE))
    held = {"vctrl", "xfilt.nc1"}
    if len(found) < 20 or not held < set(found):
        raise ngspice.SimulationError(f"seed {seed}: the plain operating point gave {len(found)} node voltages")
    ics = "".join(f".ic v({name})={value}\n" for name, value in found.items() if name not in held)
    deck = deck[:start] + ics + deck[start:].replace("0 1p\n", "0 1p uic\n")
    return ngspice.run(deck, folder, "detector", context.nice)


def run_draw(context, netlist_text, point, seed, tzero, leak):
    """The detector's two runs and the comparator's thresholds for one seed (0: nominal devices)."""
    names, frozen, (buffer_p, buffer_n) = blocks_for(netlist_text, seed)
    folder = pathlib.Path(context.folder) / f"seed{seed:02d}"
    vdd = context.corner.vdd
    bits = {"gm1": (point.gm >> 1) & 1, "gm0": point.gm & 1, "win1": (point.win >> 1) & 1, "win0": point.win & 1}
    settings = {key: f"{{{value}*vdd}}" for key, value in bits.items()} | names
    keys = [f"{name}{index}" for name in ("held", "vref", "vhi", "vlo", "sampled", "before", "middle", "tstop",
                                          "pulse_q") for index in (0, 1)]

    # A seed whose lock point lies beyond its two runs is run again around
    # the delay where the charge crosses zero, between the runs so far where
    # they change sign, else on the line through the two of least charge.
    # One with no zero within half a ring period has no lock point.
    centre, points = tzero, []
    for _ in range(1 + REFINE):
        search = centre is None
        text = DETECTOR_DECK % (settings | {"options": "%(options)s", "buffer_p": buffer_p, "buffer_n": buffer_n,
                                            "vctrl": point.vctrl,
                                            "tzero": 0.985e-9 if search else centre, "step": STEP,
                                            "search": SEARCH if search else ""})
        log = detector_run(context, frozen, text, folder, seed)
        found = read(log, ["tzero", *keys, "after_q0", "pulse_delay0", "pulse_width0"], f"seed {seed} detector")

        # whole period: the pulse, then the static currents after it up to
        # the next sample, read over the long first run and taken for both,
        # and the helper's isolated pump
        after = found["after_q0"]
        static = after / (model.T_REF - (found["middle0"] - found["before0"])) + leak
        for index, side in ((0, -1), (1, 1)):
            points.append((found["tzero"] + side * STEP, found[f"held{index}"],
                           found[f"pulse_q{index}"] + after + leak * model.T_REF))
        first, second = nearest_pair(points)
        if first[2] == second[2]:
            break
        zero = first[0] + (0 - first[2]) * (second[0] - first[0]) / (second[2] - first[2])
        if abs(zero - found["tzero"]) <= 2 * STEP or min(abs(zero - first[0]), abs(zero - second[0])) > RING_PERIOD / 2:
            break
        centre = zero

    comparator = COMPARATOR_DECK % {"vhi": found["vhi0"], "vlo": found["vlo0"], "range": SEARCH_RANGE,
                                    "steps": SEARCH_STEPS, "window_comparator": names["window_comparator"]}
    log = ngspice.run(f"* window comparator under mismatch, seed {seed}\n{context.includes()}{frozen}\n{comparator}",
                      folder, "comparator", context.nice)
    thresholds = read(log, ("threshold_hi", "threshold_lo"), f"seed {seed} comparator")
    low, high = found["vlo0"] - SEARCH_RANGE, found["vhi0"] + SEARCH_RANGE
    resolution = (high - low) / 2 ** SEARCH_STEPS
    for side in ("hi", "lo"):
        if not low + resolution < thresholds[f"threshold_{side}"] < high - resolution:
            raise ngspice.SimulationError(f"seed {seed}: the {side} threshold lies at an end of the search")

    data = ngspice.read_wrdata(folder / "ring_current.data", found["tstop0"])
    times = data["time"]
    charge_steps = np.diff(times) * (data["i(vring)"][1:] + data["i(vring)"][:-1]) / 2
    return Draw(seed=seed, tzero=found["tzero"], held=np.array([first[1], second[1]]),
                vref=found["vref0"], vhi=found["vhi0"], vlo=found["vlo0"], charge=np.array([first[2], second[2]]),
                threshold_hi=thresholds["threshold_hi"], threshold_lo=thresholds["threshold_lo"],
                kick_charge=(times, charge_steps, found["tzero"] - STEP), static=float(static), rail=vdd,
                delays=(first[0], second[0]),
                pulse=(found["pulse_delay0"], found["pulse_width0"]))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
# In lock each reference period brings the kick, a step of the ring's later
# edges, and the pulse that returns the charge which the static currents
# take from vctrl between pulses. The filter turns that pulse into a ripple
# on vctrl, which the ring's gain turns into a ripple of frequency. With the
# sample at t = 0, over one period the time error of clk_out is
#
#   tau(t) = kick - (1/f0) integral_0^t K_vco dv2(s) ds
#
# and the loop's mean frequency takes off its slope, so the error repeats
# each period. Its fundamental A gives the sideband as measure.spur_dbc
# does: beta = 2 pi f0 A, spur = 20 log10(beta / 2).

def ripple(filter_, static, pulse_delay, pulse_width, points=4000, periods=40):
    """v2 less its mean over one period in lock, for a static current (A into vctrl) and the pulse that returns it."""
    h = model.T_REF / points
    times = (np.arange(points) + 0.5) * h
    current = np.full(points, float(static))
    inside = (times >= pulse_delay) & (times < pulse_delay + pulse_width)
    if not inside.any():
        raise ValueError("the pulse falls outside the reference period")
    current[inside] -= static * model.T_REF / (inside.sum() * h)
    v2 = v1 = 0.0
    trace = np.zeros(points)
    for _ in range(periods):
        for k in range(points):
            v2, v1 = filter_.advance(v2, v1, current[k], h)
            trace[k] = v2
    return times, trace - trace.mean()


def spur_dbc(kick, times, dv2, kvco, f0):
    """Sideband at the reference offset, in dBc, of a kick (s, later edges positive) and a vctrl ripple (V)."""
    if len(times) < 16 or len(times) != len(dv2):
        raise ValueError("the ripple needs one value a time point, at least 16")
    h = model.T_REF / len(times)
    drift = -np.cumsum(kvco * np.asarray(dv2, float)) * h / f0
    error = kick + drift
    error -= (kick + drift[-1]) * times / model.T_REF
    fundamental = 2 / model.T_REF * np.sum(error * np.exp(-2j * np.pi * times / model.T_REF)) * h
    amplitude = abs(fundamental)
    if amplitude == 0:
        return -np.inf
    return float(20 * np.log10(np.pi * f0 * amplitude))


def kick_of(draw, isf, ring_period=RING_PERIOD, vdd=None):
    """The delay of the ring's later edges (s) from the charge that the sample pushes into ring0.

    isf(phase) is the ring's delay per charge into ring0 (s/C), phase in
    cycles from ring0's rising crossing of vdd/2. The charge is taken
    against the same instants one or more ring periods before the
    reference edge, when ph0's load was still periodic.
    """
    times, steps, start = draw.kick_charge
    middle = (times[1:] + times[:-1]) / 2
    rate = steps / np.diff(times)
    grid = np.arange(start, middle[-1], ring_period / 500)
    current = np.interp(grid, middle, rate)
    back = np.ceil((grid - (start - ring_period)) / ring_period) * ring_period
    if (grid - back).min() < middle[0]:
        raise ValueError("the run holds no whole ring period before the reference edge")
    baseline = np.interp(grid - back, middle, rate)
    crossing = (0.5 * vdd - 0.1) / (vdd - 0.1) * 38e-12 if vdd else 0.0
    phase = ((grid - crossing) / ring_period) % 1.0
    return float(np.sum(isf(phase) * (current - baseline)) * (grid[1] - grid[0]))


def kept_fit(context):
    """The corner's kept fit, refused if the blocks that it stands for here have changed since."""
    snapshot.check_blocks(context.corner.name, FROM_FIT)
    fit, kept_vdd = snapshot.load(context.corner.name)
    if abs(kept_vdd - context.corner.vdd) > 1e-9:
        raise ngspice.SimulationError(f"the kept fit of {context.corner.name} is at {kept_vdd} V, the corner at "
                                      f"{context.corner.vdd} V")
    return fit


def sensitivity(context, fit):
    """The ring's delay per charge into ring0 (s/C, by its own phase) and one sigma of the sampled jitter (s).

    Both come from the noise estimate's runs at this corner. Its kicks go
    into one ring node; ring0 is taken to have the same sensitivity over
    its own cycle, although stage 0 is a NAND with en.
    """
    from . import noise

    result = noise.estimate(context, fit, pathlib.Path(context.folder) / "noise")
    return (lambda phase: result.isf.at(noise.KICKED, phase)), noise.sampled_jitter(fit, result, context.corner.vdd)


def run_all(context, seeds=SEEDS, fit=None):
    """The kept fit's operating point at 8 GHz, the nominal draw and every seed's draw."""
    vdd = context.corner.vdd
    fit = fit or kept_fit(context)
    point = analysis.operating_point(fit, N, vdd)
    netlist_text = pathlib.Path(context.netlist).read_text()
    leak = fit.parameters.helper.leak
    nominal = run_draw(context, netlist_text, point, 0, None, leak)
    with ThreadPoolExecutor(WORKERS) as pool:
        draws = list(pool.map(lambda seed: run_draw(context, netlist_text, point, seed, nominal.tzero, leak), seeds))
    return fit, point, [nominal, *draws]


def rows_of(fit, point, draws, isf, jitter, vdd):
    """Each draw's figures. isf(phase) is the ring's delay per charge into ring0 (s/C), jitter one sigma (s)."""
    rows = []
    for draw in draws:
        kick = kick_of(draw, isf, vdd=vdd)
        times, dv2 = ripple(fit.parameters.filter, draw.static, *draw.pulse)
        # A draw without a lock point holds no phase to the reference, so its
        # spur is taken as 0 dBc, the carrier's own level.
        spur = spur_dbc(kick, times, dv2, point.kvco, N * model.F_REF) if draw.locked else 0.0
        rows.append({"seed": draw.seed, "locked": int(draw.locked), "lock_mv": 1e3 * (draw.lock_held - draw.vref),
                     "threshold_hi_mv": 1e3 * (draw.threshold_hi - draw.vref),
                     "threshold_lo_mv": 1e3 * (draw.threshold_lo - draw.vref),
                     "kpd_mv_ps": draw.kpd * 1e-9, "static_na": draw.static * 1e9, "kick_fs": kick * 1e15,
                     "spur_dbc": spur,
                     "margin_mv": 1e3 * draw.margin(jitter)})
    return rows


def figures(rows, jitter, kick_fit):
    """The worst seed's spur and margin, the seeds that gave them, and the spread of the draws."""
    seeds = [row for row in rows if row["seed"] != 0]
    nominal = [row for row in rows if row["seed"] == 0]
    if len(seeds) < 2 or len(nominal) != 1:
        raise ValueError("the figures need the nominal draw and at least two seeds")
    spur = max(seeds, key=lambda row: row["spur_dbc"])
    margin = min(seeds, key=lambda row: row["margin_mv"])

    def spread(name):
        values = np.array([row[name] for row in seeds])
        return float(np.mean(values)), float(np.std(values, ddof=1))

    lock = spread("lock_mv")
    high = spread("threshold_hi_mv")
    low = spread("threshold_lo_mv")
    return {"spur_worst_dbc": spur["spur_dbc"], "spur_worst_seed": spur["seed"],
            "window_margin_mv": margin["margin_mv"], "window_margin_seed": margin["seed"],
            "seeds_without_lock": sum(1 for row in seeds if not row["locked"]),
            "kick_worst_fs": max((row["kick_fs"] for row in seeds), key=abs),
            "spur_nominal_dbc": nominal[0]["spur_dbc"], "window_margin_nominal_mv": nominal[0]["margin_mv"],
            "kick_nominal_fs": nominal[0]["kick_fs"], "kick_fit_fs": kick_fit * 1e15,
            "lock_nominal_mv": nominal[0]["lock_mv"], "lock_mean_mv": lock[0], "lock_sigma_mv": lock[1],
            "threshold_hi_mean_mv": high[0], "threshold_hi_sigma_mv": high[1],
            "threshold_lo_mean_mv": low[0], "threshold_lo_sigma_mv": low[1],
            "kpd_mv_ps": nominal[0]["kpd_mv_ps"], "sampled_jitter_ps": jitter * 1e12, "seeds": len(seeds)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.detector_mismatch",
                                     description="Sampler, transconductor and window comparators over fixed seeds.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first this many of the fixed seeds")
    args = parser.parse_args(argv)
    context = ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS)
    fit = kept_fit(context)
    isf, jitter = sensitivity(context, fit)
    fit, point, draws = run_all(context, SEEDS[:args.seeds], fit)
    rows = rows_of(fit, point, draws, isf, jitter, context.corner.vdd)
    names = list(rows[0])
    table = pathlib.Path(context.folder) / "detector_mismatch.csv"
    table.write_text(",".join(names) + "\n" + "".join(",".join(f"{row[name]:.6g}" for name in names) + "\n"
                                                       for row in rows))
    for row in rows:
        print("draw " + " ".join(f"{name}={row[name]:.4g}" for name in names))
    found = figures(rows, jitter, float(np.mean(fit.parameters.detector(N * model.F_REF).kick)))
    found["bench_cpu_min"] = children_cpu_min()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
