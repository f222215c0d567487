# ============================================================================
# plant.py                          Analog loop as the control logic sees it
# ============================================================================

import dataclasses
import math
import random

from . import model, setting

T_HALF = model.T_REF / 2
R_PRESET = 2e3                       # preset gate on vctrl, about 2 kOhm at mid-rail
COMPARE_DELAY = 0.6e-9               # reference edge to the comparators' decision
F_STOPPED = 1e6                      # below this the ring counts as stopped
DETECTOR_STEP = 0.0025               # ring frequency change that refits the detector


@dataclasses.dataclass
class Controls:
    """The control logic's outputs towards the analog top."""

    band: int = 8
    s: int = 8
    en_bias: int = 0
    en_ring: int = 0
    en_gm: int = 0
    en_pfd: int = 0
    en_cp: int = 0
    en_out: int = 0
    preset: int = 0
    gm: int = 1
    win: int = 2


@dataclasses.dataclass
class Fault:
    """Disturbances that the bench puts on the analog loop."""

    band_offset: int = 0             # ring runs this many bands from the code it is given
    divider_shift: float = 0.0       # ring cycles that the divider edge comes later than designed
    drift: float = 0.0               # ring frequency scale, 1 + drift
    jitter_rms: float = 0.0          # s of sampled jitter, Gaussian, at every reference edge
    offset: float = 0.0              # V added to the held sample as the window comparators see it
    stuck_ring: bool = False         # the ring never runs
    gm_scale: float = 1.0            # transconductor charge scale, 0 for a dead one
    pump_dead: bool = False          # the helper's pump gives no current
    window_stuck: str = ""           # "win_hi" or "win_lo" held high whatever the sample


class Plant:
    """The edge-by-edge loop of model.py, run half a reference period at a time.

    Each call advances to a time, with the controls the logic gives then, and
    returns the edges of clk_div, up and dn in that span and, after a
    reference edge, the comparators' decisions.
    """

    def __init__(self, fit, vdd, seed=1, step=model.T_REF / 32):
        self.fit, self.p = fit, fit.parameters
        self.vdd = vdd
        self.vpreset = setting.PRESET_SHARE * vdd
        self.random = random.Random(seed)
        self.step = step
        self.fault = Fault()
        self.time = 0.0
        self.v2 = self.v1 = 0.0
        self.phase = self.random.random()
        self.next_divider = 0.0
        self.divider_high = False
        self.running = False
        self.n = 32
        self.pulses = []
        self.up_since = self.dn_since = None
        self.up_out = self.dn_out = False
        self.controls = Controls()
        self.detectors = {}
        self.curves = {}
        self.detector, self.lock = None, 0.0
        self.sampled_error = 0.0
        self.reference_time = 0.0        # last reference edge, s
        self.divider_rise = -1.0         # last rising edge of clk_div, s
        self.divider_lead = None         # divider edge less reference edge, nearest in the last period
        self.helper_pulses = 0           # up and dn pulses since the start

    # ring
    def curve(self, band):
        """The ring model's cubic of a band as plain numbers, since the plant asks for it at every step."""
        if band not in self.curves:
            ring = self.p.ring
            low, high = (float(value) for value in ring.span(band))
            fit = [float(value) for value in ring._fits[band]]
            floor = 0.2 * min(float(ring.frequency(band, low)), float(ring.frequency(band, high)))
            self.curves[band] = (fit, low, high, floor)
        return self.curves[band]

    def frequency(self, vctrl):
        """The ring model's cubic held at the ends of the ring bench's vctrl span, times the drift.

        Beyond the measured span the plant does not extrapolate, so the fine
        tune ends there.
        """
        c = self.controls
        if not (c.en_bias and c.en_ring) or self.fault.stuck_ring:
            return 0.0
        fit, low, high, floor = self.curve(min(max(c.band + self.fault.band_offset, 0), 15))
        end = min(max(vctrl, low), high)
        value = 0.0
        for coefficient in fit:
            value = value * end + coefficient
        return max(value, floor) * (1 + self.fault.drift)

    def use_detector(self, f):
        key = round(math.log(f) / DETECTOR_STEP)
        if key not in self.detectors:
            detector = self.p.detector(math.exp(key * DETECTOR_STEP))
            self.detectors[key] = (detector, detector.lock_phase(self.p.sign))
        self.detector, self.lock = self.detectors[key]

    # currents into vctrl
    def current(self, at):
        c = self.controls
        total = sum(current for start, stop, current in self.pulses if start <= at < stop)
        if c.en_cp and c.en_pfd and c.en_bias and not self.fault.pump_dead:
            total += self.p.helper.i_up * self.up_out - self.p.helper.i_dn * self.dn_out
        else:
            total += self.p.helper.leak if c.en_bias else 0.0
        if c.preset:
            total += (self.vpreset - self.v2) / R_PRESET
        return total

    # edges
    def sample(self):
        """The reference edge: sample, transconductor pulse, kick, PFD."""
        c = self.controls
        self.reference_time = self.time
        f = self.frequency(self.v2)
        jitter = self.random.gauss(0.0, self.fault.jitter_rms) if self.fault.jitter_rms else 0.0
        if f > F_STOPPED:
            if self.detector is None or abs(f / self.detector.f_ring - 1) > DETECTOR_STEP:
                self.use_detector(f)
            sampled = (self.phase + jitter * f) % 1.0
            self.sampled_error = (((sampled - self.lock + 0.5) % 1.0) - 0.5) / f
            held = float(self.detector.held_at(sampled))
            if c.en_gm and c.en_bias:
                charge = self.p.charge(self.detector, sampled, c.gm) * self.fault.gm_scale
                start = self.time + self.detector.pulse_delay
                self.pulses.append((start, start + self.detector.pulse_width, charge / self.detector.pulse_width))
            self.phase -= float(self.detector.kick_at(sampled)) * f
        else:
            held = 0.0
        if c.en_pfd:
            if self.dn_since is not None:
                self.dn_since = None
            elif self.up_since is None:
                self.up_since = self.time
        half = self.fit.windows[c.win]
        held += self.fault.offset
        low, high = self.fit.tune_taps
        decisions = {"win_hi": int(held > half), "win_lo": int(held < -half),
                     "tune_hi": int(self.v2 > high), "tune_lo": int(self.v2 < low)}
        if self.fault.window_stuck:
            decisions[self.fault.window_stuck] = 1
        return decisions

    def divider_edge(self):
        if self.controls.en_pfd:
            if self.up_since is not None:
                self.up_since = None
            elif self.dn_since is None:
                self.dn_since = self.time

    def pfd_outputs(self):
        helper = self.p.helper
        up = self.up_since is not None and self.time >= self.up_since + helper.dead_zone_up - 1e-16
        dn = self.dn_since is not None and self.time >= self.dn_since + helper.dead_zone_dn - 1e-16
        return up, dn

    # pulse edges and the ends of the dead zones, on the same state as the model's loop
    breakpoints = model.Loop.breakpoints

    # time
    def integrate(self, h):
        middle = self.time + h / 2
        current = self.current(middle)
        before = self.frequency(self.v2)
        self.v2, self.v1 = self.p.filter.advance(self.v2, self.v1, current, h)
        self.phase += h * (before + self.frequency(self.v2)) / 2
        self.time += h

    def advance(self, until, controls, reference=False):
        """Half a period: an optional reference edge now, then run to until.

        Returns the decisions of the comparators (or None) and the edges as
        (time, name, level).
        """
        if not controls.en_pfd:
            self.up_since = self.dn_since = None
        self.controls = controls
        edges, decisions = [], None
        if reference:
            decisions = self.sample()
        self.n = setting.LOWEST_N + controls.s
        running = self.frequency(self.v2) > F_STOPPED
        if running and not self.running:
            self.align_divider()
        self.running = running
        self.emit_pfd(edges)
        while self.time < until - 1e-16:
            stop = min([until, self.time + self.step] + self.breakpoints())
            f = self.frequency(self.v2)
            divider = self.time + (self.next_divider - self.phase) / f if f > F_STOPPED else math.inf
            toggle = divider < stop
            if toggle:
                stop = max(divider, self.time + 1e-15)
            self.integrate(stop - self.time)
            if toggle:
                self.toggle_divider(edges)
            self.emit_pfd(edges)
        self.pulses = [pulse for pulse in self.pulses if pulse[1] > self.time]
        lead = self.divider_rise - self.reference_time
        if abs(lead) < T_HALF:
            self.divider_lead = lead
        return decisions, edges

    def align_divider(self):
        """On a ring start the divider's rising edge falls at its designed ring phase, after a random count."""
        self.divider_high = False
        target = self.p.divider_phase + self.fault.divider_shift
        self.next_divider = self.phase + (target - self.phase) % 1.0 + self.random.randrange(self.n)

    def shift_divider(self, cycles):
        """Move the divider's edges by a number of ring cycles from now on."""
        self.fault.divider_shift += cycles
        self.next_divider += cycles

    def toggle_divider(self, edges):
        """clk_div rises every N ring cycles and falls half-way."""
        self.divider_high = not self.divider_high
        edges.append((self.time, "clk_div", int(self.divider_high)))
        if self.divider_high:
            self.divider_rise = self.time
            self.divider_edge()
            self.next_divider += self.n // 2
        else:
            self.next_divider += self.n - self.n // 2

    def emit_pfd(self, edges):
        up, dn = self.pfd_outputs()
        self.helper_pulses += (up and not self.up_out) + (dn and not self.dn_out)
        if up != self.up_out:
            self.up_out = up
            edges.append((self.time, "up", int(up)))
        if dn != self.dn_out:
            self.dn_out = dn
            edges.append((self.time, "dn", int(dn)))
