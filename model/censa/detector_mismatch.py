# ============================================================================
# detector_mismatch.py              Detector and window under fixed seeds
# ============================================================================

import argparse
import dataclasses
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import analysis, loop, measure, mismatch, model, ngspice, snapshot
from .model_bench import children_cpu_min

SEEDS = tuple(range(1, 21))          # fixed seeds, each a draw of every device
MISMATCHED = ("bias_cgm", "ref_buffer", "ss_sampler", "ss_gm", "window_comparator")
# The band, vctrl and K_vco, the filter and the helper's leakage come from the
# kept fit, which must still match these blocks. The others are run here.
FROM_FIT = ("ring_vco", "loop_filter", "fll_pfd", "fll_cp")
# The ph0 buffer stands for the ring's own, so it draws as those devices
BUFFER = (("ring_vco.nbuf0p", 20), ("ring_vco.nbuf0n", 20))
N = 32                               # 8 GHz
RING_PERIOD = 125e-12
STEP = 1.5e-12                       # reference delay either side of a pair's centre
REFINE = 2                           # further pairs of runs around a draw's own lock point
JUMP = 10e-12                        # s, largest move of a pair's centre, the widest half-window at typical
# Seeds run three at a time, each in its own folder. Under signoff the bench
# runs at nice 5, so beside the other benches it takes only spare cores, and
# in the planted fault's rerun, where three corners run alone, it fills them.
WORKERS = 3
SEARCH_RANGE = 0.09                  # V either side of its tap that each threshold search spans
SEARCH_STEPS = 9                     # bisection steps, 0.35 mV
TAPS_MOVED = 0.1e-3                  # V of vhi or vlo between the ends that calls for a second threshold search
FAILED_MEASURE = re.compile(r"^.*(measure.*(fail|out of interval)|meas.*failed).*$", re.IGNORECASE | re.MULTILINE)

# The crossover follows the charge per volt, and its budget spans 4 to
# 12.5 MHz. A seed with less than 0.3 of the nominal charge per volt would
# cross over below 4 MHz even where the nominal sits at the top of the
# budget, so it is given no lock point.
LOCK_SHARE = 0.3


# ----------------------------------------------------------------------------
# Ring waveform
# ----------------------------------------------------------------------------
# ph0's buffer is driven by ring0 of the transistor ring, one period of it
# repeated. The noise estimate runs the ring free (its ring_isf bench without
# charge) at the kept fit's band and vctrl for N = 32. Its last whole period
# is taken from ring0's lowest point and scaled to exactly 8 GHz.
#
# The period is given to ngspice as the sum of its first harmonics in a
# B source, not as a periodic PWL. A PWL of 250 points a period put a
# breakpoint every 0.5 ps and made a 3.2 ns run five times slower than the
# ideal pulse; twelve harmonics stay within 0.5 mV of the waveform and set
# no breakpoint.

FREE_RUN = "ring_isf_free.data"      # the noise estimate's free-running ring, in its folder
RING_POINTS = 1000                   # points of the period taken
RING_SPAN = 0.02                     # largest departure of the free period from 8 GHz
RING_HARMONICS = 12
RING_FIT = 2e-3                      # V, largest departure of the harmonics' sum from the waveform


@dataclasses.dataclass
class RingWave:
    times: np.ndarray                # one period from 0, RING_POINTS points, s
    volts: np.ndarray                # ring0, V
    free_period: float               # the transistor ring's own period, s
    vdd: float
    period: float = RING_PERIOD

    @property
    def harmonics(self):
        """The mean and the complex amplitude of each harmonic, so that v = re(sum c_k exp(j k w t))."""
        spectrum = np.fft.rfft(self.volts) / len(self.volts)
        return np.concatenate([[spectrum[0].real], 2 * spectrum[1:RING_HARMONICS + 1]])

    def drive(self, times):
        """The harmonics' sum at the given times, V."""
        omega = 2 * np.pi / self.period
        return np.real(sum(value * np.exp(1j * k * omega * np.asarray(times))
                           for k, value in enumerate(self.harmonics)))

    @property
    def crossing(self):
        """The drive's rising crossing of vdd/2 after the period's start, s."""
        fine = np.linspace(0, self.period, 20 * RING_POINTS + 1)
        found = measure.crossings(fine, self.drive(fine), self.vdd / 2, "rise")
        if len(found) != 1:
            raise ngspice.SimulationError(f"ring0's drive crosses vdd/2 rising {len(found)} times in one period")
        return float(found[0])

    @property
    def departure(self):
        return float(np.max(np.abs(self.drive(self.times) - self.volts)))

    def source(self):
        """The deck's B source of ring0's drive on node ring_src."""
        omega = 2 * np.pi / self.period
        terms = [f"{self.harmonics[0].real:.6f}"] + [
            f"{abs(value):.6f}*cos({k * omega:.9e}*time{np.angle(value):+.6f})"
            for k, value in enumerate(self.harmonics) if k]
        return "Bring       ring_src 0      V = " + "\n+ + ".join(terms)

    def write(self, path):
        pathlib.Path(path).write_text("time v(ring0) drive\n" + "".join(
            f"{time:.6e} {volt:.6f} {drive:.6f}\n"
            for time, volt, drive in zip(self.times, self.volts, self.drive(self.times))))


def ring_wave(path, vdd, period=RING_PERIOD, points=RING_POINTS):
    """One period of ring0 from a free run of the transistor ring, starting low and scaled to period."""
    data = ngspice.read_wrdata(path)
    times, volts = data["time"], data["v(xring.ring0)"]
    rises = measure.crossings(times, volts, vdd / 2, "rise")
    if len(rises) < 4:
        raise ngspice.SimulationError(f"{path}: ring0 gave {len(rises)} rising edges, fewer than 4")
    free = rises[-1] - rises[-2]
    if abs(free / period - 1) > RING_SPAN:
        raise ngspice.SimulationError(f"{path}: the ring runs at {1e-9 / free:.4f} GHz, more than {RING_SPAN:.0%} "
                                      f"from {1e-9 / period:g} GHz")
    inside = (times >= rises[-3]) & (times <= rises[-2])
    start = times[inside][np.argmin(volts[inside])]
    grid = start + np.arange(points) * free / points
    wave = RingWave(times=(grid - start) * period / free, volts=np.interp(grid, times, volts), free_period=float(free),
                    vdd=vdd, period=period)
    if wave.departure > RING_FIT:
        raise ngspice.SimulationError(f"{path}: {RING_HARMONICS} harmonics depart from ring0 by "
                                      f"{wave.departure * 1e3:.2f} mV, more than {RING_FIT * 1e3:g} mV")
    return wave


# ----------------------------------------------------------------------------
# Detector deck
# ----------------------------------------------------------------------------
# As the detector bench: the reference through 50 Ohm into ref_buffer, ph0
# from an inverter sized like the ring's phase buffer, driven by ring0's own
# waveform from Bring, and the filter on iout, which starts at the vctrl of
# the run.
# Vread_out reads the charge into vctrl, and Vring the charge that the
# sampler and the transconductor's flops push back into the ring node.
#
# Vtick drives nothing. Its corners put two breakpoints in every ring period,
# so that the time steps repeat from period to period. Without them the
# ring current's sensitivity-weighted charge wandered by up to 3 fs a period
# and the kick, which sums 30 periods against one, by more than its size.

DETECTOR_DECK = """\
.param aj=1.2e-15 pj=88n
.csparam supply={vdd}
.option method=trap rshunt=1e10%(options)s

Vdd         vdd 0           {vdd}
Ven         en 0            {vdd}
Ven_ring    en_ring 0       {vdd}
Vgm1        gm1 0           %(gm1)s
Vgm0        gm0 0           %(gm0)s
Vwin1       win1 0          %(win1)s
Vwin0       win0 0          %(win0)s
Vpreset     preset 0        0

Vsrc        src 0           PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rsrc        src ref_in      50
Xref        vdd 0 ref_in clk_ref samp %(ref_buffer)s

Vring       ring0 ring_src  0
%(ring)s
Vtick       tick 0          PULSE(0 1 0 62.5p 62.5p 0 125p)
Rtick       tick 0          1k
Nbuf_p      ph0 ring0 vdd vdd pmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand=%(buffer_p).6e
Nbuf_n      ph0 ring0 0 0     nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand=%(buffer_n).6e
Cw_ph0      ph0 0           {wire_cap}

Xbias       vdd 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo %(bias_cgm)s
Ndiode_cp   ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Xsamp       vdd 0 ph0 samp vhold %(ss_sampler)s
Xgm         vdd 0 vhold vref samp ph0 en gm1 gm0 ibias_gm iout cmp_clk en_ring %(ss_gm)s
Xcmp        vdd 0 vhold vhi vlo cmp_clk win_hi win_lo %(window_comparator)s
Vread_out   iout vctrl      0
Xfilt       vdd 0 vctrl vpreset preset loop_filter
.ic v(vctrl)=%(vctrl).4f v(xfilt.nc1)=%(vctrl).4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = supply/2
%(control)s
.endc
.end
"""

DETECTOR_STEP = "1.5p"               # largest time step of the detector runs


# Passes as in the detector bench: the first places the sampling instant lag
# after the isolation inverter's crossing of vref on the edge given, two more
# give the slope, and the fourth corrects the delay where the held voltage
# meets vref. The last pass also reads the tuning monitor's taps. Every pass
# after the first stops 50 ps after the comparator's clock.
#
# The runs step at 1.5 ps at most. Against 1 ps, over the nominal draw and
# the 20 seeds at typical, every lock point moved by less than 0.07 mV and
# the worst margin by 0.01 mV, and the worst spur went from -75.9 to
# -75.0 dBc; the kick of a single draw moved by up to 6 dB of its spur, far
# below the limit, for 17% less CPU.
#
# The reference edge comes about six ring periods into each run. The kick
# takes its baseline two periods before it, and the ring current repeats
# from the fourth period on at typical.

SEARCH = """\
let tref = 0.86e-9
let lag = 9e-12
let tzero = tref
let first_held = 0
let slope = 0
let tstop = 0
let tune_lo = 0
let tune_hi = 0
let span = 2.2e-9
foreach pass 1 2 3 4
  let tstop = tref + span
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 %(tmax)s
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
  meas tran held_v find v(vhold) at=$&judged
  meas tran ref_v find v(vref) at=$&judged
  let dv = held_v - ref_v
  if $pass = 1
    let span = judged - tref + 50e-12
    let early = sampled - 125e-12
    meas tran level find v(vref) at=$&sampled
    meas tran crossed when v(xsamp.iso)=$&level %(edge)s=last from=$&early to=$&sampled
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
    meas tran lo_tap find v(vtune_lo) at=$&judged
    meas tran hi_tap find v(vtune_hi) at=$&judged
    let tune_lo = lo_tap
    let tune_hi = hi_tap
  end
end
print tzero tune_lo tune_hi
"""

# A pair of runs STEP either side of tzero. The earlier one covers the whole
# reference period after the sample, because the current after the pulse
# decays over nanoseconds. The later one stops 50 ps after the charge window,
# which closes 200 ps after the comparator's clock. The pulse is timed from
# the sampling instant, so that a glitch of the pulse at start-up is not
# taken for it.

PAIR = """\
let tzero = %(tzero).6e
let step = %(step).6e
let span = 0
let tref = 0
let tstop = 0
let before = 0
let middle = 0
let period_end = 0
let after_q0 = 0
let hold_end0 = 0
foreach name held vref vhi vlo tune_lo tune_hi sampled judged before middle tstop pulse_q pulse_delay pulse_width
  let {$name}0 = 0
  let {$name}1 = 0
end
foreach index 0 1
  let tref = tzero + (2*$index - 1)*step
  let tstop = tref + 4.1e-9
  if $index = 1
    let tstop = tref + span
  end
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 %(tmax)s
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
  meas tran held_v find v(vhold) at=$&judged
  meas tran ref_v find v(vref) at=$&judged
  meas tran hi_v find v(vhi) at=$&judged
  meas tran lo_v find v(vlo) at=$&judged
  meas tran lo_tap find v(vtune_lo) at=$&judged
  meas tran hi_tap find v(vtune_hi) at=$&judged
  let before = sampled - 50e-12
  let middle = judged + 200e-12
  meas tran opened when v(xgm.pulse)=half rise=1 from=$&sampled
  meas tran closed when v(xgm.pulse)=half fall=1 from=$&opened
  meas tran pulse_q integ i(vread_out) from=$&before to=$&middle
  if $index = 0
    let span = middle - tref + 50e-12
    let period_end = before + 4e-9
    meas tran after_q integ i(vread_out) from=$&middle to=$&period_end
    meas tran hold_end when v(samp)=half rise=1 from=$&sampled
    let after_q0 = after_q
    let hold_end0 = hold_end
    wrdata %(wave)s i(vring) v(ring0)
  end
  let held{$index} = held_v
  let vref{$index} = ref_v
  let vhi{$index} = hi_v
  let vlo{$index} = lo_v
  let tune_lo{$index} = lo_tap
  let tune_hi{$index} = hi_tap
  let sampled{$index} = sampled
  let judged{$index} = judged
  let before{$index} = before
  let middle{$index} = middle
  let tstop{$index} = tstop
  let pulse_q{$index} = pulse_q
  let pulse_delay{$index} = opened - sampled
  let pulse_width{$index} = closed - opened
end
print tzero
print held0 held1 vref0 vref1 vhi0 vhi1 vlo0 vlo1 tune_lo0 tune_hi0
print sampled0 sampled1 before0 before1 middle0 middle1 tstop0 tstop1
print pulse_q0 pulse_q1 after_q0 pulse_delay0 pulse_width0 pulse_delay1 pulse_width1
print judged0 judged1 hold_end0
"""
PAIR_MEASURES = ["tzero", "after_q0", "tune_lo0", "tune_hi0", "hold_end0"] + [
    f"{name}{index}" for name in ("held", "vref", "vhi", "vlo", "sampled", "judged", "before", "middle", "tstop",
                                  "pulse_q", "pulse_delay", "pulse_width") for index in (0, 1)]


def pulse_close(found, index):
    """The transconductor's pulse's close in run index of a pair, s."""
    return found[f"sampled{index}"] + found[f"pulse_delay{index}"] + found[f"pulse_width{index}"]


class ClockError(ngspice.SimulationError):
    """The comparators' clock rose inside the transconductor's pulse or after the hold."""


def clock_times(found, seed):
    """The comparators' clock after the pulse's close and before the hold's end in a pair of runs (s), refused
    where either is not positive, since the latches then judge vhold while the pulse still reads it, or a tracking
    node.

    The hold's end is read in the first run alone, which covers the whole
    period; the second starts one reference step later and ends 250 ps after
    its clock.
    """
    after = min(found[f"judged{index}"] - pulse_close(found, index) for index in (0, 1))
    left = found["hold_end0"] - found["judged0"]
    if after <= 0:
        raise ClockError(f"seed {seed}: the comparators' clock rises {-after * 1e12:.1f} ps before the pulse closes")
    if left <= 0:
        raise ClockError(f"seed {seed}: the comparators' clock rises {-left * 1e12:.1f} ps after the hold ends")
    return after, left, found["judged0"] - found["sampled0"]


# ----------------------------------------------------------------------------
# Comparator deck
# ----------------------------------------------------------------------------
# The comparator alone, for the block study of comparator_mismatch: as the
# window comparator bench, at a 2 ns period, a held value through a switch
# onto the loop's hold node (5 fF scaled and 2 fF of gates and wire), the clock from a 4-fin inverter 700 ps after the
# sample, and each output loaded by a 2-fin inverter.
# Two copies of the seed's comparator search the upper and lower threshold
# side by side, each with its own hold and clock, each from SEARCH_RANGE
# below its tap to SEARCH_RANGE above.
# The first sample of each run lies 50 mV on the far side, so that every
# decision must flip the latch.
#
# The time step is held to 2 ps, half the cost of 1 ps. Over the nominal
# draw and the 20 seeds at typical, 40 of the 42 thresholds came out the same
# as at 1 ps and two lower latches moved by one bisection step (0.47 mV,
# with the eight steps over 60 mV of that run).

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
Chold_a     vhold_a 0       {5e-15*cap_scale + 2e-15}
Nclk_p_a    clk_a clock_n vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nclk_n_a    clk_a clock_n 0 0     nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_clk_a    clk_a 0         {wire_cap}
Xwin_a      vdd 0 vhold_a vhi vlo clk_a hi_a lo_a %(window_comparator)s

Vtrial_b    trial_b 0       %(vlo).6f
Vfirst_b    src_b trial_b   PWL(0 0.05 1.6n 0.05 1.65n 0)
Shold_b     src_b vhold_b samp 0 hold_switch
Chold_b     vhold_b 0       {5e-15*cap_scale + 2e-15}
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
let low_a = %(vhi).6f - %(range).4f
let high_a = %(vhi).6f + %(range).4f
let low_b = %(vlo).6f - %(range).4f
let high_b = %(vlo).6f + %(range).4f
repeat %(steps)d
  let middle_a = (low_a + high_a)/2
  let middle_b = (low_b + high_b)/2
  alter vtrial_a dc = middle_a
  alter vtrial_b dc = middle_b
  tran 1p 3.6n 0 2p uic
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
    reference: float = None          # charge per volt whose sign and share a lock point needs, C/V; None: its own
    vctrl: float = 0.0               # vctrl of the runs, V
    clock: tuple = (np.nan, np.nan, np.nan)  # comparators' clock after the pulse's close, before the hold's end,
                                             # and after the sample, s

    @property
    def kpd(self):
        """Held volts per second of reference delay, between the two delays."""
        return (self.held[1] - self.held[0]) / (self.delays[1] - self.delays[0])

    @property
    def charge_per_volt(self):
        """Charge per period per volt of vhold between the two delays, C/V; 0 where vhold does not move."""
        swing = self.held[1] - self.held[0]
        return float((self.charge[1] - self.charge[0]) / swing) if swing else 0.0

    def _at_zero_charge(self, values):
        """Where the line through the two delays gives zero charge, on the axis of values; None if charge is flat."""
        q0, q1 = self.charge
        if q0 == q1:
            return None
        return float(values[0] + (0 - q0) * (values[1] - values[0]) / (q1 - q0))

    @property
    def line_held(self):
        """vhold where the line through the two delays gives zero charge, None where the charge does not change."""
        return self._at_zero_charge(self.held)

    @property
    def line_delay(self):
        """Reference delay where the line through the two delays gives zero charge, None as line_held."""
        return self._at_zero_charge(self.delays)

    @property
    def locked(self):
        """Whether the charge changes sign as the reference's does, with enough of its charge per volt.

        The slope must have the reference's sign and at least LOCK_SHARE of
        its size, and the zero must lie between the two delays or within
        STEP of them, at a held value inside the held range.
        """
        slope = self.charge_per_volt
        reference = slope if self.reference is None else self.reference
        if self.line_held is None or slope * reference <= 0 or abs(slope) < LOCK_SHARE * abs(reference):
            return False
        low, high = sorted(self.delays)
        if not low - STEP <= self.line_delay <= high + STEP:
            return False
        return 0.0 < self.line_held < self.rail

    @property
    def lock_held(self):
        """vhold at the lock point.

        A draw without one drifts until the sample sits at a rail of the
        held range. Charge into vctrl speeds the ring, which moves the sample
        as a later reference does, so the held value runs in the direction
        of the charge times K_pd.
        """
        if self.locked:
            return self.line_held
        drift = self.charge[0] * (self.kpd or 1.0)
        return self.rail if drift > 0 else 0.0

    def margin(self, jitter):
        """Distance in V from the lock point to the nearer threshold, less jitter (s) times the detector gain."""
        return min(self.threshold_hi - self.lock_held, self.lock_held - self.threshold_lo) - jitter * abs(self.kpd)


def nearest_pair(points, direction=None):
    """The two (delay, held, charge) points around the lock point.

    That is a change of sign of the charge, with its slope against held
    of the sign of direction where one is given, nearest the least charge,
    or else the two of least charge.
    """
    points = sorted(points)

    def follows(first, second):
        return direction is None or (second[2] - first[2]) * (second[1] - first[1]) * direction > 0

    brackets = [(a, b) for a, b in zip(points, points[1:]) if a[2] * b[2] <= 0 and a[2] != b[2] and follows(a, b)]
    if brackets:
        return min(brackets, key=lambda pair: min(abs(pair[0][2]), abs(pair[1][2])))
    least = sorted(points, key=lambda point: abs(point[2]))[:2]
    return tuple(sorted(least))


@dataclasses.dataclass
class Blocks:
    """The frozen blocks of one draw."""
    seed: int
    names: dict                      # block to its frozen subcircuit's name
    text: str                        # netlist of the frozen subcircuits
    buffer: tuple                    # delvtrand of the ph0 buffer's P and N, V

    @property
    def folder_name(self):
        return f"seed{self.seed:02d}"


def blocks_for(netlist_text, seed):
    """The mismatched blocks frozen for a seed (0: the nominal devices)."""
    if seed == 0:
        return Blocks(0, {name: name for name in MISMATCHED}, "", (0.0, 0.0))
    names, texts = {}, []
    for name in MISMATCHED:
        text, names[name], _ = mismatch.freeze(netlist_text, name, seed, f"seed{seed}")
        texts.append(text)
    return Blocks(seed, names, "\n".join(texts), tuple(mismatch.draw(seed, path, fins) for path, fins in BUFFER))


def read(log, names, run):
    if match := FAILED_MEASURE.search(log):
        raise ngspice.SimulationError(f"{run}: a measure failed ({match.group(0).strip()})")
    return ngspice.measures(log, names)


def detector_run(context, frozen, text, folder, seed, name="detector"):
    """The detector deck, with fallbacks where ngspice does not find its operating point.

    The dummy switch of ss_sampler, drain and source on one node, leaves an
    internal node of its model singular at the operating point. Gmin
    stepping gets past it at the nominal devices; where gmin and source
    stepping both fail, ngspice's transient ramp of the supplies finds it
    (its note that gmin stepping failed is let through). For a few draws the
    deck runs again with gmin at 1e-13 S, and where that fails too, a plain
    operating point (which source stepping finds) gives every named node's
    voltage, and the runs start from it with uic. Where the draw's own
    operating point is lost as well (about one run in forty on the steered
    transconductor, with the trouble at ref_in), the runs start from the
    nominal devices' operating point.
    """
    title = f"* detector under mismatch, seed {seed}\n{context.includes()}{frozen}\n"

    def lost():
        log = (pathlib.Path(folder) / f"{name}.log").read_text(errors="replace")
        return "operating point could not be simulated" in log

    for options in ("", " gmin=1e-13"):
        try:
            return ngspice.run(title + text % {"options": options}, folder, name, context.nice,
                               ngspice.FATAL_BUT_GMIN)
        except ngspice.SimulationError:
            if not lost():
                raise
    deck = title + text % {"options": ""}
    start, end = deck.index(".control"), deck.index(".endc")

    def operating_point(deck, tag):
        start, end = deck.index(".control"), deck.index(".endc")
        return ngspice.run(deck[:start] + ".control\nset num_threads=1\nop\nprint all\n" + deck[end:], folder,
                           f"{name}_{tag}", context.nice, ngspice.FATAL_BUT_GMIN)

    try:
        log = operating_point(deck, "operating_point")
    except ngspice.SimulationError:
        # The nominal devices' operating point, from the same deck with the
        # blocks' own subcircuits: vref and the taps come from the ladder's
        # resistors, so they start where the draw has them, and the bias
        # settles within the first nanosecond.
        nominal = re.sub(r"\b(\w+?)__seed\d+\b", r"\1", text % {"options": ""})
        log = operating_point(f"* detector, nominal devices\n{context.includes()}\n" + nominal,
                              "nominal_operating_point")
    found = dict(re.findall(r"^([A-Za-z][^\s#=]*) = ([-+0-9.e]+)\s*$", log, re.MULTILINE))
    held = {"vctrl", "xfilt.nc1"}
    if len(found) < 20 or not held < set(found):
        raise ngspice.SimulationError(f"seed {seed}: the plain operating point gave {len(found)} node voltages")
    ics = "".join(f".ic v({name})={value}\n" for name, value in found.items() if name not in held)
    deck = deck[:start] + ics + with_uic(deck[start:])
    return ngspice.run(deck, folder, name, context.nice)


def with_uic(control):
    """A control section whose every transient run starts from the .ic values (uic)."""
    return re.sub(r"(?m)^(\s*tran 1p \$&tstop 0 \S+)$", r"\1 uic", control)


@dataclasses.dataclass
class Setup:
    """What every draw's runs share: the corner, the netlist, the loop's point at 8 GHz and the ring's waveform."""
    context: object
    netlist_text: str
    point: object
    leak: float                      # the helper's isolated pump into vctrl, A
    ring: RingWave
    threshold_shift: tuple = (np.nan, np.nan)  # the nominal's thresholds on the detector deck less those on
                                               # the comparator alone (hi, lo), V; set by nominal_draws


def detector_deck(setup, blocks, vctrl, control):
    point = setup.point
    bits = {"gm1": (point.gm >> 1) & 1, "gm0": point.gm & 1, "win1": (point.win >> 1) & 1, "win0": point.win & 1}
    settings = {key: f"{{{value}*vdd}}" for key, value in bits.items()} | blocks.names
    return DETECTOR_DECK % (settings | {"options": "%(options)s", "ring": setup.ring.source(), "vctrl": vctrl,
                                        "buffer_p": blocks.buffer[0], "buffer_n": blocks.buffer[1],
                                        "control": control})


def search(setup, blocks, edge):
    """The nominal lock search on the isolation inverter's edge ('rise' or 'fall'), at the kept fit's vctrl.

    Returns the reference delay where the held voltage meets vref and the tuning monitor's taps.
    """
    folder = pathlib.Path(setup.context.folder) / blocks.folder_name
    deck = detector_deck(setup, blocks, setup.point.vctrl, SEARCH % {"edge": edge, "tmax": DETECTOR_STEP})
    log = detector_run(setup.context, blocks.text, deck, folder, blocks.seed, f"search_{edge}")
    found = read(log, ("tzero", "tune_lo", "tune_hi"), f"seed {blocks.seed} search")
    if not 0 < found["tune_lo"] < found["tune_hi"] < setup.context.corner.vdd:
        raise ngspice.SimulationError(f"the tuning monitor's taps read {found['tune_lo']:.4f} and "
                                      f"{found['tune_hi']:.4f} V")
    return found["tzero"], (found["tune_lo"], found["tune_hi"])


@dataclasses.dataclass
class End:
    """A draw's detector runs at one vctrl."""
    vctrl: float
    tag: str                         # lo or hi, names the runs' files
    points: list                     # (delay, held, charge over the period) of every run
    pair: tuple                      # the two points around the lock point
    found: dict                      # measures of the last pair of runs
    static: float                    # current into vctrl between pulses, A
    wave: pathlib.Path               # ring current of the last pair's first run


def run_end(setup, blocks, vctrl, tag, centre, reference=None):
    """Pairs of runs at one vctrl, the first around centre, then around the draw's own lock point.

    A draw whose lock point lies beyond a pair is run again around the
    delay where the charge crosses zero, at most REFINE times and at most
    JUMP from the last pair: between runs where the charge changes sign
    with the reference's slope, else on the line through the two of least
    charge. A line flatter than LOCK_SHARE of the reference is followed
    once, because a pair far off balance is flat until it nears its own
    zero. It is not run again where the line has the wrong sign.

    The current after the pulse is read in the first run of a pair and
    taken for both, so a pair's own slope leaves out how that current moves
    with the held value. A pair whose own runs hold the lock point gives it.
    Otherwise the lock point is sought between the first runs of the pairs,
    each with its own current after the pulse. In seed 13 at typical two
    runs 0.1 ps apart, from different pairs, differed by 0.34 fC that way
    and gave 473 fC/V.
    """
    folder = pathlib.Path(setup.context.folder) / blocks.folder_name
    direction = None if reference is None else np.sign(reference)

    def trial(pair):
        return Draw(seed=blocks.seed, tzero=0.0, held=np.array([pair[0][1], pair[1][1]]), vref=0.0, vhi=0.0,
                    vlo=0.0, charge=np.array([pair[0][2], pair[1][2]]), threshold_hi=0.0, threshold_lo=0.0,
                    kick_charge=None, rail=setup.context.corner.vdd, delays=(pair[0][0], pair[1][0]),
                    reference=reference)

    points, firsts = [], []
    for refined in range(1 + REFINE):
        wave = f"ring_current_{tag}.data"
        control = PAIR % {"tzero": centre, "step": STEP, "wave": wave, "tmax": DETECTOR_STEP}
        log = detector_run(setup.context, blocks.text, detector_deck(setup, blocks, vctrl, control), folder,
                           blocks.seed, f"detector_{tag}")
        found = read(log, PAIR_MEASURES, f"seed {blocks.seed} detector at {vctrl:.3f} V")
        for index in (0, 1):
            if pulse_close(found, index) > found[f"middle{index}"]:
                raise ngspice.SimulationError(f"seed {blocks.seed}: the pulse closes after the charge window")
        clock_times(found, blocks.seed)

        # whole period: the pulse, then the static currents after it up to
        # the next sample, read over the long first run and taken for both,
        # and the helper's isolated pump
        after = found["after_q0"]
        static = after / (model.T_REF - (found["middle0"] - found["before0"])) + setup.leak
        own = tuple((found["tzero"] + side * STEP, found[f"held{index}"],
                     found[f"pulse_q{index}"] + after + setup.leak * model.T_REF) for index, side in ((0, -1), (1, 1)))
        points += own
        firsts.append(own[0])
        pair = own
        if trial(own).locked:
            break
        if len(firsts) > 1:
            pair = nearest_pair(firsts, direction)
        zero, slope = trial(pair).line_delay, trial(pair).charge_per_volt
        wanted = slope if reference is None else reference
        if zero is None or slope * wanted <= 0 or (refined and abs(slope) < LOCK_SHARE * abs(wanted)):
            break
        middle = (pair[0][0] + pair[1][0]) / 2
        centre = middle + float(np.clip(zero - middle, -JUMP, JUMP))
    return End(vctrl=vctrl, tag=tag, points=points, pair=pair, found=found, static=float(static), wave=folder / wave)


def switch_thresholds(setup, blocks, vhi, vlo):
    """The held values at which the seed's upper and lower latches turn, with taps at vhi and vlo, on the
    comparator alone (COMPARATOR_DECK)."""
    folder = pathlib.Path(setup.context.folder) / blocks.folder_name
    comparator = COMPARATOR_DECK % {"vhi": vhi, "vlo": vlo, "range": SEARCH_RANGE, "steps": SEARCH_STEPS,
                                    "window_comparator": blocks.names["window_comparator"]}
    log = ngspice.run(f"* window comparator under mismatch, seed {blocks.seed}\n{setup.context.includes()}"
                      f"{blocks.text}\n{comparator}", folder, "comparator", setup.context.nice)
    found = read(log, ("threshold_hi", "threshold_lo"), f"seed {blocks.seed} comparator")
    resolution = 2 * SEARCH_RANGE / 2 ** SEARCH_STEPS
    for side, tap in (("hi", vhi), ("lo", vlo)):
        if not tap - SEARCH_RANGE + resolution < found[f"threshold_{side}"] < tap + SEARCH_RANGE - resolution:
            raise ngspice.SimulationError(f"seed {blocks.seed}: the {side} threshold lies at an end of the search")
    return found["threshold_hi"], found["threshold_lo"]


# ----------------------------------------------------------------------------
# Thresholds on the detector deck
# ----------------------------------------------------------------------------
# Each latch's threshold is searched on the detector deck's own hold node,
# with its gates, the pulse and the other latch's kick, by bisecting the
# reference delay between the delays where the line through the draw's last
# pair lies SEARCH_RANGE either side of the tap. Each step reads the held
# value at the clock and the latch's own outputs 200 ps after it. A step
# whose latch has not decided by then, or a search that never steps on one
# side, fails.
#
# The runs step at 2 ps at most, as the comparator's own search does, and
# each stops 250 ps after its clock. The nominal draw is searched on the
# comparator alone as well, and the difference is printed.
THRESHOLD_STEP = "2p"

THRESHOLD = """\
let d_in = %(inside).6e
let d_out = %(outside).6e
let h_in = -1
let h_out = -1
let undecided = 0
repeat %(steps)d
  let tref = (d_in + d_out)/2
  let tstop = tref + %(span).6e
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 %(tmax)s
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
  let read_at = judged + 200e-12
  meas tran held_v find v(vhold) at=$&judged
  meas tran out_hold find v(xcmp.%(side)s_out_hold) at=$&read_at
  meas tran out_ref find v(xcmp.%(side)s_out_ref) at=$&read_at
  if abs(out_hold - out_ref) < half
    let undecided = undecided + 1
  end
  if (out_hold - out_ref)*(%(sense)d) > 0
    let d_out = tref
    let h_out = held_v
  else
    let d_in = tref
    let h_in = held_v
  end
  destroy all
end
let threshold_%(side)s = (h_in + h_out)/2
let inside_%(side)s = h_in
let outside_%(side)s = h_out
let undecided_%(side)s = undecided
print threshold_%(side)s inside_%(side)s outside_%(side)s undecided_%(side)s
"""
# The upper latch has passed where its hold-side output falls below its
# reference side's, the lower latch where its hold-side output rises above.
SENSE = {"hi": -1, "lo": 1}


def thresholds(setup, blocks, end):
    """The held values at which the draw's upper and lower latches turn (hi, lo), in V, on the detector deck at
    the end's vctrl, with the taps that the bias gives there."""
    folder = pathlib.Path(setup.context.folder) / blocks.folder_name
    (d0, h0, _), (d1, h1, _) = end.pair
    if h1 == h0:
        raise ngspice.SimulationError(f"seed {blocks.seed}: the held value does not move with the delay")
    slope = (h1 - h0) / (d1 - d0)
    found = end.found
    span = max(found["judged0"] - (found["tzero"] - STEP), found["judged1"] - (found["tzero"] + STEP)) + 250e-12
    delay = lambda volts: d0 + (volts - h0) / slope
    levels = {}
    for side, tap, outward in (("hi", found["vhi0"], 1), ("lo", found["vlo0"], -1)):
        control = THRESHOLD % {"inside": delay(tap - outward * SEARCH_RANGE), "outside": delay(tap + outward * SEARCH_RANGE),
                               "steps": SEARCH_STEPS, "span": span, "tmax": THRESHOLD_STEP, "side": side,
                               "sense": SENSE[side]}
        log = detector_run(setup.context, blocks.text, detector_deck(setup, blocks, end.vctrl, control), folder,
                           blocks.seed, f"threshold_{side}")
        names = [f"{name}_{side}" for name in ("threshold", "inside", "outside", "undecided")]
        values = dict(zip(("threshold", "inside", "outside", "undecided"),
                          (read(log, names, f"seed {blocks.seed} {side} threshold")[name] for name in names)))
        if values["undecided"]:
            raise ngspice.SimulationError(f"seed {blocks.seed}: the {side} latch had not decided 200 ps after its "
                                          f"clock in {values['undecided']:.0f} of {SEARCH_STEPS} steps")
        if values["inside"] < 0 or values["outside"] < 0:
            raise ngspice.SimulationError(f"seed {blocks.seed}: the {side} threshold lies at an end of the search")
        levels[side] = values["threshold"]
    return levels["hi"], levels["lo"]


def draw_of(setup, blocks, end, levels, reference):
    """The Draw of one end's runs, with the comparator's thresholds (hi, lo)."""
    found, (first, second) = end.found, end.pair

    # ngspice puts tstop into the tran line with six digits, so the run can
    # end up to 5 fs short of the value printed
    data = ngspice.read_wrdata(end.wave, found["tstop0"] - 1e-12)
    times = data["time"]
    charge_steps = np.diff(times) * (data["i(vring)"][1:] + data["i(vring)"][:-1]) / 2
    return Draw(seed=blocks.seed, tzero=found["tzero"], held=np.array([first[1], second[1]]),
                vref=found["vref0"], vhi=found["vhi0"], vlo=found["vlo0"], charge=np.array([first[2], second[2]]),
                threshold_hi=levels[0], threshold_lo=levels[1],
                kick_charge=(times, charge_steps, found["tzero"] - STEP), static=end.static,
                rail=setup.context.corner.vdd, delays=(first[0], second[0]),
                pulse=(found["pulse_delay0"], found["pulse_width0"]), reference=reference, vctrl=end.vctrl,
                clock=clock_times(found, blocks.seed))


def run_draw(setup, seed, ends, centres, references):
    """One seed's draws at both ends of the tuning monitor's range (vtune_lo, vtune_hi).

    centres are the nominal's lock delays at the two ends. The second end
    starts from the seed's own lock delay at the first, moved as the
    nominal's moved. The comparator's search is taken again only if the
    taps moved between the ends.
    """
    blocks = blocks_for(setup.netlist_text, seed)
    low = run_end(setup, blocks, ends[0], "lo", centres[0], references[0])
    levels = thresholds(setup, blocks, low)
    first = draw_of(setup, blocks, low, levels, references[0])
    centre = first.line_delay + centres[1] - centres[0] if first.locked else centres[1]
    high = run_end(setup, blocks, ends[1], "hi", centre, references[1])
    if max(abs(high.found["vhi0"] - low.found["vhi0"]), abs(high.found["vlo0"] - low.found["vlo0"])) > TAPS_MOVED:
        levels = thresholds(setup, blocks, high)
    return [first, draw_of(setup, blocks, high, levels, references[1])]


def pulls_back(pair, kvco):
    """Whether charge into vctrl falls as the reference comes later between the two (delay, held, charge) points,
    so that the loop, whose ring speeds up with vctrl at K_vco (Hz/V), pulls the sample back to the zero."""
    (d0, _, q0), (d1, _, q1) = pair
    return (q1 - q0) / (d1 - d0) * kvco < 0


def reference_slope(pair, kvco):
    """The charge per volt (C/V) whose sign and share a lock point needs, from the nominal's two points.

    Its size is the nominal's charge per volt, and its sign that which
    pulls the loop back on the edge of the pair. For a working detector
    that is the nominal's own slope.
    """
    (d0, h0, q0), (d1, h1, q1) = pair
    if h1 == h0:
        return 0.0
    return float(abs((q1 - q0) / (h1 - h0)) * -np.sign(kvco * (h1 - h0) / (d1 - d0)))


def nominal_draws(setup):
    """The nominal devices' draws at both ends, the ends, the lock delays and the reference slope at each end.

    The search starts on the isolation inverter's falling edge, where the
    steered transconductor locks. Where the nominal's charge there does not
    pull the loop back, the search is made again on the rising edge, so that
    the bench follows a detector of either sign.
    """
    blocks = blocks_for(setup.netlist_text, 0)
    for edge in ("fall", "rise"):
        tzero, ends = search(setup, blocks, edge)
        low = run_end(setup, blocks, ends[0], "lo", tzero)
        if pulls_back(low.pair, setup.point.kvco):
            break

    first_reference = reference_slope(low.pair, setup.point.kvco)
    levels = thresholds(setup, blocks, low)
    alone = switch_thresholds(setup, blocks, low.found["vhi0"], low.found["vlo0"])
    setup.threshold_shift = (levels[0] - alone[0], levels[1] - alone[1])
    for side, shift in zip(("hi", "lo"), setup.threshold_shift):
        print(f"threshold_shift_{side}_mv = {shift * 1e3:.4g}")
    first = draw_of(setup, blocks, low, levels, first_reference)
    centre = first.line_delay if first.locked else tzero
    high = run_end(setup, blocks, ends[1], "hi", centre)
    if max(abs(high.found["vhi0"] - low.found["vhi0"]), abs(high.found["vlo0"] - low.found["vlo0"])) > TAPS_MOVED:
        levels = thresholds(setup, blocks, high)
    second_reference = reference_slope(high.pair, setup.point.kvco)
    second = draw_of(setup, blocks, high, levels, second_reference)
    centres = tuple(draw.line_delay if draw.locked else draw.tzero for draw in (first, second))

    # Where the nominal devices have no lock point, no slope is given for
    # the seeds to follow, so none has one either.
    references = tuple(draw.reference if draw.locked else 0.0 for draw in (first, second))
    return [first, second], ends, centres, references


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


def kick_of(draw, isf, ring_period=RING_PERIOD, crossing=0.0):
    """The delay of the ring's later edges (s) from the charge that the sample pushes into ring0.

    isf(phase) is the ring's delay per charge into ring0 (s/C), phase in
    cycles from ring0's rising crossing of vdd/2, which falls at crossing
    after each multiple of ring_period. The charge is taken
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


def free_ring(context, fit):
    """ring0's waveform and period from the noise estimate's free run of the transistor ring.

    The run's file is deleted first, so that only this run's is read, and
    the period taken from it is kept in the run folder.
    """
    from . import noise

    folder = pathlib.Path(context.folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / FREE_RUN).unlink(missing_ok=True)
    period = noise.ring_period(context, fit, folder)
    ring = ring_wave(folder / FREE_RUN, context.corner.vdd)
    ring.write(pathlib.Path(context.folder) / "ring0_period.data")
    return ring, period


def sensitivity(context, fit, period):
    """The ring's delay per charge into ring0 (s/C, by its own phase) and one sigma of the sampled jitter (s).

    Both come from the noise estimate's runs at this corner, on the ring's
    free period already found. Its kicks go into one ring node; ring0 is
    taken to have the same sensitivity over its own cycle, although stage 0
    is a NAND with en.
    """
    from . import noise

    result = noise.estimate(context, fit, pathlib.Path(context.folder) / "noise", period)
    return (lambda phase: result.isf.at(noise.KICKED, phase)), noise.sampled_jitter(fit, result, context.corner.vdd)


def run_all(context, ring, seeds=SEEDS, fit=None, workers=WORKERS):
    """The kept fit's operating point at 8 GHz, the two ends of the tuning monitor's range, and the nominal
    draws followed by every seed's, two a seed.

    Where the nominal devices have no lock point at an end, no seed can have
    one there (a lock point needs the nominal's slope), so the seeds are not
    run and the nominal draws alone are returned (figures_without_seeds).
    """
    vdd = context.corner.vdd
    fit = fit or kept_fit(context)
    point = analysis.operating_point(fit, N, vdd)
    setup = Setup(context=context, netlist_text=pathlib.Path(context.netlist).read_text(), point=point,
                  leak=fit.parameters.helper.leak, ring=ring)
    nominal, ends, centres, references = nominal_draws(setup)
    if not all(draw.locked for draw in nominal):
        return fit, point, ends, nominal
    with ThreadPoolExecutor(workers) as pool:
        seeded = list(pool.map(lambda seed: run_draw(setup, seed, ends, centres, references), seeds))
    return fit, point, ends, [*nominal, *(draw for pair in seeded for draw in pair)]


def rows_of(fit, point, draws, isf, jitter, crossing=0.0):
    """Each draw's figures. isf(phase) is the ring's delay per charge into ring0 (s/C), jitter one sigma (s),
    crossing ring0's rising crossing in its period (s).

    Without isf and jitter (no noise estimate) the kick and the spur of a
    draw with a lock point are not a number, and the margin leaves the
    jitter out.
    """
    rows = []
    for draw in draws:
        kick = kick_of(draw, isf, crossing=crossing) if isf is not None else np.nan
        times, dv2 = ripple(fit.parameters.filter, draw.static, *draw.pulse)
        # A draw without a lock point holds no phase to the reference, so its
        # spur is taken as 0 dBc, the carrier's own level.
        if not draw.locked:
            spur = 0.0
        elif isf is not None:
            spur = spur_dbc(kick, times, dv2, point.kvco, N * model.F_REF)
        else:
            spur = np.nan
        direction = np.sign(draw.reference) if draw.reference else 0.0
        rows.append({"seed": draw.seed, "vctrl_v": draw.vctrl, "locked": int(draw.locked),
                     "lock_mv": 1e3 * (draw.lock_held - draw.vref),
                     "threshold_hi_mv": 1e3 * (draw.threshold_hi - draw.vref),
                     "threshold_lo_mv": 1e3 * (draw.threshold_lo - draw.vref),
                     "kpd_mv_ps": draw.kpd * 1e-9,
                     "charge_per_volt_fc": draw.charge_per_volt * direction * 1e15 + 0.0,
                     "reference_fc": abs(draw.reference or 0.0) * 1e15,
                     "static_na": draw.static * 1e9, "kick_fs": kick * 1e15, "spur_dbc": spur,
                     "clock_after_close_ps": draw.clock[0] * 1e12, "clock_before_end_ps": draw.clock[1] * 1e12,
                     "clock_after_sample_ps": draw.clock[2] * 1e12,
                     "margin_mv": 1e3 * draw.margin(jitter or 0.0)})
    return rows


def figures(rows, jitter, kick_fit):
    """The worst seed's spur, margin and charge per volt over both ends, the seeds and ends that gave them, and
    the spread of the draws.

    A seed's charge per volt is given in the direction of the nominal's,
    so that a seed whose slope is reversed reads negative.
    """
    seeds = [row for row in rows if row["seed"] != 0]
    nominal = {row["vctrl_v"]: row for row in rows if row["seed"] == 0}
    ends = sorted(nominal)
    at = {seed: sorted(row["vctrl_v"] for row in seeds if row["seed"] == seed) for seed in {row["seed"] for row in seeds}}
    if len(at) < 2 or len(ends) != 2 or any(found != ends for found in at.values()):
        raise ValueError("the figures need the nominal draw and at least two seeds, each at the same two ends")
    spur = max(seeds, key=lambda row: row["spur_dbc"])
    margin = min(seeds, key=lambda row: row["margin_mv"])
    weakest = min(seeds, key=lambda row: row["charge_per_volt_fc"])

    def spread(name, end):
        values = np.array([row[name] for row in seeds if row["vctrl_v"] == end])
        return float(np.mean(values)), float(np.std(values, ddof=1))

    low, high = ends
    found = {"spur_worst_dbc": spur["spur_dbc"], "spur_worst_seed": spur["seed"], "spur_worst_vctrl_v": spur["vctrl_v"],
             "window_margin_mv": margin["margin_mv"], "window_margin_seed": margin["seed"],
             "window_margin_vctrl_v": margin["vctrl_v"],
             "charge_per_volt_worst_fc": weakest["charge_per_volt_fc"], "charge_per_volt_seed": weakest["seed"],
             "charge_per_volt_vctrl_v": weakest["vctrl_v"],
             "charge_per_volt_nominal_fc": nominal[weakest["vctrl_v"]]["charge_per_volt_fc"],
             "seeds_without_lock": len({row["seed"] for row in seeds if not row["locked"]}),
             "kick_worst_fs": max((row["kick_fs"] for row in seeds), key=abs),
             "spur_nominal_dbc": max(row["spur_dbc"] for row in nominal.values()),
             "window_margin_nominal_mv": min(row["margin_mv"] for row in nominal.values()),
             "kick_nominal_fs": max((row["kick_fs"] for row in nominal.values()), key=abs),
             "kick_fit_fs": kick_fit * 1e15}
    for name, end in (("lo", low), ("hi", high)):
        mean, sigma = spread("lock_mv", end)
        found |= {f"lock_nominal_{name}_mv": nominal[end]["lock_mv"], f"lock_{name}_mean_mv": mean,
                  f"lock_{name}_sigma_mv": sigma}
    for name in ("threshold_hi", "threshold_lo"):
        mean, sigma = spread(f"{name}_mv", low)
        found |= {f"{name}_mean_mv": mean, f"{name}_sigma_mv": sigma,
                  f"{name}_nominal_mv": nominal[low][f"{name}_mv"]}

    # The clock's spread over the seeds at both ends, of its time after the
    # sample and of each margin; each worst margin is given in units of the
    # larger of its own spread and the clock's.
    sigma = float(np.std([row["clock_after_sample_ps"] for row in seeds], ddof=1))
    found["clock_sigma_ps"] = sigma
    for name in ("clock_after_close", "clock_before_end"):
        worst = min(seeds, key=lambda row: row[f"{name}_ps"])
        own = float(np.std([row[f"{name}_ps"] for row in seeds], ddof=1))
        found |= {f"{name}_worst_ps": worst[f"{name}_ps"], f"{name}_seed": worst["seed"],
                  f"{name}_sigma_ps": own, f"{name}_sigmas": worst[f"{name}_ps"] / max(own, sigma)}
    return found | {"kpd_mv_ps": nominal[low]["kpd_mv_ps"], "sampled_jitter_ps": jitter * 1e12,
                    "vtune_lo_v": low, "vtune_hi_v": high, "seeds": len({row["seed"] for row in seeds})}


def figures_without_seeds(rows, jitter=None):
    """The figures where the nominal devices have no lock point at an end and the seeds were not run.

    At that end no seed has a lock point either, so each is given 0 dBc,
    and its held value lies at a rail of the held range, outside its own
    window: every seed's margin there is negative, whatever its thresholds.
    The margin printed is the nominal draw's at that end, which is not the
    worst seed's; both rows fail on either figure. Without jitter (the
    noise estimate not run) the margins leave the jitter out, and a figure
    that needs the estimate is not given.
    """
    nominal = [row for row in rows if row["seed"] == 0]
    if len(nominal) != 2 or len(rows) != 2:
        raise ValueError("the figures without seeds take the nominal draw at the two ends alone")
    unlocked = [row for row in nominal if not row["locked"]]
    if not unlocked:
        raise ValueError("the nominal devices lock at both ends, so the seeds must be run")
    worst = min(unlocked, key=lambda row: row["margin_mv"])
    low, high = sorted(row["vctrl_v"] for row in nominal)
    found = {"spur_worst_dbc": 0.0, "spur_worst_seed": 0, "spur_worst_vctrl_v": worst["vctrl_v"],
             "window_margin_mv": worst["margin_mv"], "window_margin_seed": 0, "window_margin_vctrl_v": worst["vctrl_v"],
             "seeds_without_lock": len(SEEDS), "nominal_ends_without_lock": len(unlocked),
             "spur_nominal_dbc": max(row["spur_dbc"] for row in nominal),
             "window_margin_nominal_mv": min(row["margin_mv"] for row in nominal),
             "kpd_mv_ps": nominal[0]["kpd_mv_ps"], "vtune_lo_v": low, "vtune_hi_v": high, "seeds": 0}
    if jitter is not None:
        found["sampled_jitter_ps"] = jitter * 1e12
    return {name: value for name, value in found.items() if np.isfinite(value)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.detector_mismatch",
                                     description="Sampler, transconductor and window comparators over fixed seeds.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first this many of the fixed seeds")
    parser.add_argument("--seed-list", default=None,
                        help="comma-separated seeds to run in place of the fixed ones, for runs by hand")
    parser.add_argument("--workers", type=int, default=WORKERS, help="seeds run side by side")
    args = parser.parse_args(argv)
    context = ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS)
    # The ring's own waveform drives the detector deck. The noise estimate,
    # which the spur and the margin of a draw with a lock point need, is run
    # once the nominal devices are known to lock at both ends.
    fit = kept_fit(context)
    ring, period = free_ring(context, fit)
    seeds = tuple(int(seed) for seed in args.seed_list.split(",")) if args.seed_list else SEEDS[:args.seeds]
    fit, point, ends, draws = run_all(context, ring, seeds, fit, args.workers)
    locked = all(draw.locked for draw in draws if draw.seed == 0)
    isf, jitter = sensitivity(context, fit, period) if locked else (None, None)
    rows = rows_of(fit, point, draws, isf, jitter, ring.crossing)
    names = list(rows[0])
    table = pathlib.Path(context.folder) / "detector_mismatch.csv"
    table.write_text(",".join(names) + "\n" + "".join(",".join(f"{row[name]:.6g}" for name in names) + "\n"
                                                       for row in rows))
    for row in rows:
        print("draw " + " ".join(f"{name}={row[name]:.4g}" for name in names))
    if locked:
        found = figures(rows, jitter, float(np.mean(fit.parameters.detector(N * model.F_REF).kick)))
    else:
        found = figures_without_seeds(rows)
        print("note: the nominal devices have no lock point at vctrl "
              + " and ".join(f"{row['vctrl_v']:.4g} V" for row in rows if not row["locked"])
              + "; no seed can have one there, as a lock point needs the nominal's slope, so the seeds were not "
              "run; spur_worst_dbc is the 0 dBc that a draw without a lock point is given, and window_margin_mv is "
              "the nominal draw's (each seed's held value there lies at a rail, outside its window); the noise "
              "estimate was not run, so the margins leave the sampled jitter out and no kick is given")
    found["ring_free_period_ps"] = ring.free_period * 1e12
    found["bench_cpu_min"] = children_cpu_min()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
