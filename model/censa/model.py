# ============================================================================
# model.py                          Edge-by-edge loop model
# ============================================================================

import dataclasses
import math

import numpy as np

F_REF = 250e6
T_REF = 1 / F_REF


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Filter:
    """R in series with C1, C2 in shunt, driven by a current into vctrl (the C2 node)."""

    r: float
    c1: float
    c2: float

    @property
    def tau(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def advance(self, v2, v1, current, h):
        """Exact solution after h seconds of a constant current.

        The total charge q = C1 v1 + C2 v2 integrates the current, and the
        difference d = v2 - v1 relaxes through R into the series capacitance:
            dq/dt = i,   dd/dt = i/C2 - d/tau
        """
        c1, c2, tau = self.c1, self.c2, self.tau
        q = c1 * v1 + c2 * v2 + current * h
        decay = math.exp(-h / tau)
        d = (v2 - v1) * decay + current * tau / c2 * (1 - decay)
        return (q + c1 * d) / (c1 + c2), (q - c2 * d) / (c1 + c2)


# ----------------------------------------------------------------------------
# Ring oscillator
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ring:
    """f(vctrl) of every band, a cubic through the ring bench's points.

    Outside the measured vctrl range each curve goes on along its end tangent.
    """

    curves: dict                     # band: (vctrl, f in Hz)

    def __post_init__(self):
        fits = {band: np.polyfit(np.asarray(v, float), np.asarray(f, float), min(3, len(v) - 1))
                for band, (v, f) in self.curves.items()}
        object.__setattr__(self, "_fits", fits)

    def span(self, band):
        vctrl = np.asarray(self.curves[band][0], float)
        return vctrl.min(), vctrl.max()

    def frequency(self, band, vctrl):
        fit = self._fits[band]
        low, high = self.span(band)
        end = min(max(vctrl, low), high)
        return np.polyval(fit, end) + np.polyval(np.polyder(fit), end) * (vctrl - end)

    def gain(self, band, vctrl):
        """K_vco in Hz/V."""
        low, high = self.span(band)
        return np.polyval(np.polyder(self._fits[band]), min(max(vctrl, low), high))

    def tune(self, band, f):
        """vctrl that puts band at f, or None where the band cannot reach it."""
        low, high = self.span(band)
        f_low, f_high = sorted((self.frequency(band, low), self.frequency(band, high)))
        if not f_low <= f <= f_high:
            return None
        below, above = (low, high) if self.frequency(band, low) < self.frequency(band, high) else (high, low)
        for _ in range(60):
            middle = (below + above) / 2
            if self.frequency(band, middle) < f:
                below = middle
            else:
                above = middle
        return (below + above) / 2


# ----------------------------------------------------------------------------
# Sub-sampling detector
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Detector:
    """Measured transfer over the whole ring period, at one band and gm code.

    phase is the ring's phase at the sampling instant in cycles, from the
    rising crossing of ph0 at vdd/2. charge is what the transconductor
    delivers into vctrl for that sample, kick the delay of the ring's later
    edges caused by the sample, held the held voltage less vref.
    """

    f_ring: float
    code: int
    phase: np.ndarray
    charge: np.ndarray               # C
    held: np.ndarray                 # V
    kick: np.ndarray                 # s
    pulse_delay: float               # sampling instant to pulse start, s
    pulse_width: float               # s

    def _periodic(self, values, phase, smooth=True):
        order = np.argsort(self.phase)
        x = np.concatenate([self.phase[order] - 1, self.phase[order], self.phase[order] + 1])
        y = np.tile(np.asarray(values, float)[order], 3)
        if not smooth:
            return np.interp(phase % 1.0, x, y)
        return hermite(x, y, np.asarray(phase) % 1.0)

    def charge_at(self, phase):
        return self._periodic(self.charge, phase)

    def held_at(self, phase):
        return self._periodic(self.held, phase)

    def kick_at(self, phase):
        return self._periodic(self.kick, phase, smooth=False)

    def lock_phase(self, sign, points=4096):
        """Phase where the charge crosses zero with slope of the given sign (the stable point).

        The crossing is found on the same interpolation that the loop uses,
        so that the model settles exactly onto it.
        """
        phase = np.linspace(0, 1, points, endpoint=False)
        charge = self.charge_at(phase)
        after = np.roll(charge, -1)
        found = np.flatnonzero((np.sign(after - charge) == sign) & (charge <= 0) & (after >= 0) |
                               (np.sign(after - charge) == sign) & (charge >= 0) & (after <= 0))
        found = [k for k in found if charge[k] != after[k]]
        if not found:
            raise ValueError("the detector's charge has no zero crossing of the stable sign")
        k = max(found, key=lambda index: abs(after[index] - charge[index]))
        return float((phase[k] + charge[k] / (charge[k] - after[k]) / points) % 1.0)

    def slope(self, phase, step=0.004):
        """dQ/dphase in C per cycle."""
        return (self.charge_at(phase + step) - self.charge_at(phase - step)) / (2 * step)


def hermite(x, y, at):
    """Monotone piecewise cubic through the points (Fritsch and Butland slopes), so no overshoot between samples."""
    h = np.diff(x)
    secant = np.diff(y) / h
    slope = np.zeros_like(y)
    for k in range(1, len(y) - 1):
        if secant[k - 1] * secant[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slope[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    s = (at - x[k]) / h[k]
    return ((2 * s**3 - 3 * s**2 + 1) * y[k] + (s**3 - 2 * s**2 + s) * h[k] * slope[k]
            + (-2 * s**3 + 3 * s**2) * y[k + 1] + (s**3 - s**2) * h[k] * slope[k + 1])


def between(slow, fast, f_ring):
    """A detector at f_ring, interpolated linearly in frequency between two measured ones on a common phase grid."""
    grid = np.linspace(0, 1, 256, endpoint=False)
    share = float(np.clip((f_ring - slow.f_ring) / (fast.f_ring - slow.f_ring), 0, 1)) if fast.f_ring != slow.f_ring else 0.0

    def mix(name):
        return (1 - share) * getattr(slow, f"{name}_at")(grid) + share * getattr(fast, f"{name}_at")(grid)

    return Detector(f_ring=f_ring, code=slow.code, phase=grid, charge=mix("charge"), held=mix("held"), kick=mix("kick"),
                    pulse_delay=(1 - share) * slow.pulse_delay + share * fast.pulse_delay,
                    pulse_width=(1 - share) * slow.pulse_width + share * fast.pulse_width)


# ----------------------------------------------------------------------------
# Frequency-locked helper
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Helper:
    dead_zone_up: float              # s
    dead_zone_dn: float              # s
    i_up: float                      # A into vctrl
    i_dn: float                      # A out of vctrl
    leak: float                      # A into vctrl from the pump alone, isolated with the PFD in reset


# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    ring: Ring
    detectors: tuple                 # measured Detectors, lowest f_ring first
    gm_ratio: dict                   # gm code: charge relative to code 3
    filter: Filter
    helper: Helper
    divider_phase: float             # ring phase, in cycles past a sample, of the divider edge as the PFD sees it
    leak: float = 0.0                # A into vctrl between pulses from every block, pump isolated
    sign: int = 0                    # slope sign of the stable lock point, from K_vco and the detector

    def detector(self, f_ring):
        """The detector at f_ring for code 3: each measured one scaled by its code's ratio, then interpolated."""
        scaled = [dataclasses.replace(item, code=3, charge=item.charge / self.gm_ratio[item.code]) for item in self.detectors]
        if len(scaled) == 1:
            return scaled[0]
        return between(scaled[0], scaled[-1], f_ring)

    def charge(self, detector, phase, code):
        return detector.charge_at(phase) * self.gm_ratio[code] / self.gm_ratio[detector.code]


# ----------------------------------------------------------------------------
# Edge-by-edge loop
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Trace:
    """One entry for each reference edge."""

    time: np.ndarray                 # s
    error: np.ndarray                # sampling instant less the lock point, s
    vctrl: np.ndarray                # V at the edge
    charge: np.ndarray               # C from the transconductor
    cycles: np.ndarray               # ring cycles since the first edge
    up: np.ndarray                   # helper up charge in the period, C
    dn: np.ndarray                   # helper dn charge in the period, C


class Loop:
    """The loop at one N, band and loop setting.

    Between edges the ring phase advances by the integral of f(vctrl). At
    each sampling instant the transconductor's charge for the sampled phase
    is delivered as a pulse, and the kick is taken off the ring's phase. The
    helper's PFD acts on divider edges, which come when the ring phase
    passes the divider's count.
    """

    def __init__(self, parameters, n, band, gm, step=T_REF / 32):
        self.p = parameters
        self.n, self.band, self.gm = n, band, gm
        self.step = step
        self.time = 0.0
        self.v2 = self.v1 = 0.0
        self.phase = 0.0             # ring cycles
        self.next_divider = 0.0      # ring cycles at which the divider's next edge comes
        self.pulses = []             # (start, stop, current)
        self.up_since = self.dn_since = None
        self.charge_up = self.charge_dn = 0.0
        self.gm_on, self.pfd_on, self.pump_on = True, False, False
        self.use_detector(n * F_REF)

    def frequency(self, vctrl):
        return self.p.ring.frequency(self.band, vctrl)

    def start(self, vctrl, error=0.0, lead=None):
        """State at the first edge, with both filter nodes at vctrl.

        The sample lies error seconds from the lock point, or, where lead is
        given, the divider edge comes lead seconds after the reference edge
        (before it where negative) and sets the sample's phase.
        """
        self.v2 = self.v1 = vctrl
        f = self.frequency(vctrl)
        self.use_detector(f)
        if lead is None:
            self.phase = self.lock + error * f
            self.next_divider = self.phase + (self.p.divider_phase - self.phase) % 1.0
        else:
            self.phase = self.p.divider_phase - lead * f
            self.next_divider = self.p.divider_phase + (0 if lead >= 0 else self.n)
            if lead < 0 and self.pfd_on:
                self.dn_since = self.time + lead
        return self

    # currents into vctrl
    def transconductor(self, at):
        return sum(current for start, stop, current in self.pulses if start <= at < stop)

    def pump(self, at):
        if not self.pump_on:
            return self.p.leak
        current = 0.0
        if self.up_since is not None and at >= self.up_since + self.p.helper.dead_zone_up:
            current += self.p.helper.i_up
        if self.dn_since is not None and at >= self.dn_since + self.p.helper.dead_zone_dn:
            current -= self.p.helper.i_dn
        return current

    def breakpoints(self):
        points = [edge for start, stop, _ in self.pulses for edge in (start, stop)]
        if self.up_since is not None:
            points.append(self.up_since + self.p.helper.dead_zone_up)
        if self.dn_since is not None:
            points.append(self.dn_since + self.p.helper.dead_zone_dn)
        return [point for point in points if point > self.time + 1e-16]

    def advance(self, h):
        middle = self.time + h / 2
        pump = self.pump(middle)
        if self.pump_on:
            self.charge_up += max(pump, 0.0) * h
            self.charge_dn += max(-pump, 0.0) * h
        before = self.frequency(self.v2)
        self.v2, self.v1 = self.p.filter.advance(self.v2, self.v1, self.transconductor(middle) + pump, h)
        self.phase += h * (before + self.frequency(self.v2)) / 2
        self.time += h

    # edges
    def use_detector(self, f):
        self.detector = self.p.detector(f)
        self.lock = self.detector.lock_phase(self.p.sign)

    def reference_edge(self):
        f = self.frequency(self.v2)
        if abs(f / self.detector.f_ring - 1) > 0.005:
            self.use_detector(f)
        sampled = self.phase % 1.0
        charge = self.p.charge(self.detector, sampled, self.gm) if self.gm_on else 0.0
        if charge:
            start = self.time + self.detector.pulse_delay
            self.pulses.append((start, start + self.detector.pulse_width, charge / self.detector.pulse_width))
        self.phase -= self.detector.kick_at(sampled) * f
        if self.pfd_on:
            if self.dn_since is not None:
                self.dn_since = None
            elif self.up_since is None:
                self.up_since = self.time
        return (((sampled - self.lock + 0.5) % 1.0) - 0.5) / f, charge

    def divider_edge(self):
        if self.pfd_on:
            if self.up_since is not None:
                self.up_since = None
            elif self.dn_since is None:
                self.dn_since = self.time

    def run(self, periods, reference=None):
        """periods reference edges; reference[k] delays edge k, in seconds."""
        reference = np.zeros(periods + 1) if reference is None else np.asarray(reference, float)
        rows = []
        origin = self.time - reference[0]
        start_phase = self.phase
        for k in range(periods):
            self.charge_up = self.charge_dn = 0.0
            vctrl = self.v2
            error, charge = self.reference_edge()
            end = origin + (k + 1) * T_REF + reference[k + 1]
            while self.time < end - 1e-16:
                stop = min([end, self.time + self.step] + self.breakpoints())
                f = self.frequency(self.v2)
                divider = self.time + (self.next_divider - self.phase) / f
                edge = divider < stop
                if edge:
                    stop = max(divider, self.time + 1e-15)
                self.advance(stop - self.time)
                if edge:
                    self.divider_edge()
                    self.next_divider += self.n
            self.pulses = [pulse for pulse in self.pulses if pulse[1] > self.time]
            rows.append((self.time - T_REF, error, vctrl, charge, self.phase - start_phase, self.charge_up, self.charge_dn))
        return Trace(*np.array(rows).T)


# ----------------------------------------------------------------------------
# Linearised loop
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Response:
    bandwidth: float                 # closed-loop -3 dB, Hz
    crossover: float                 # |L| = 1, Hz
    margin: float                    # phase margin, degrees
    peaking: float                   # dB


def period_matrices(filter_, delay, width, points=4000):
    """Filter state over one reference period and the integral of vctrl, per unit initial state and unit charge.

    x[k+1] = A x[k] + B Q[k],   integral of v2 over the period = C x[k] + D Q[k]
    """
    times = np.linspace(0, T_REF, points + 1)
    h = times[1] - times[0]

    def propagate(v2, v1, charge):
        integral = 0.0
        for t in times[:-1]:
            middle = t + h / 2
            current = charge / width if delay <= middle < delay + width else 0.0
            start = v2
            v2, v1 = filter_.advance(v2, v1, current, h)
            integral += h * (start + v2) / 2
        return np.array([v2, v1]), integral

    columns = [propagate(1.0, 0.0, 0.0), propagate(0.0, 1.0, 0.0)]
    a = np.column_stack([column[0] for column in columns])
    c = np.array([column[1] for column in columns])
    b, d = propagate(0.0, 0.0, 1.0)
    return a, b, c, d


def open_loop(frequencies, gain, kvco, matrices):
    """L(z) = -G K_vco H(z) / (z - 1), G in C per cycle and K_vco in Hz/V."""
    a, b, c, d = matrices
    z = np.exp(2j * np.pi * np.asarray(frequencies) * T_REF)
    h = np.array([c @ np.linalg.solve(point * np.eye(2) - a, b) + d for point in z])
    return -gain * kvco * h / (z - 1)


def response(gain, kvco, matrices, f_min=1e4, points=3000):
    frequencies = np.geomspace(f_min, F_REF / 2 * 0.999, points)
    loop = open_loop(frequencies, gain, kvco, matrices)
    closed = np.abs(loop / (1 + loop))
    if np.abs(loop[0]) < 1:
        raise ValueError("the open loop is below unity at the lowest frequency")
    if loop[0].real >= 0:
        raise ValueError("the loop's feedback has the wrong sign")
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    if not len(below):
        raise ValueError(f"the closed loop never falls to -3 dB below {frequencies[-1] / 1e6:.1f} MHz")
    bandwidth = frequencies[below[0]]
    crossing = np.flatnonzero(np.abs(loop) < 1)
    if not len(crossing):
        raise ValueError(f"the open loop never falls below unity below {frequencies[-1] / 1e6:.1f} MHz")
    crossover = frequencies[crossing[0]]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round((phase[0] + 180) / 360)
    margin = 180 + np.interp(crossover, frequencies, phase)
    return Response(bandwidth=float(bandwidth), crossover=float(crossover), margin=float(margin),
                    peaking=float(20 * np.log10(closed.max())))
