# ============================================================================
# noise.py                          Phase noise and jitter by source
# ============================================================================
# Every figure here is an estimate from simulated sensitivities and device
# noise, not a simulation of noise: ngspice has no periodic noise analysis
# and its devices are silent in transient.

import dataclasses
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import analysis, blocks, jitter, measure, model, ngspice

N = 32
F_OUT = N * model.F_REF
ELECTRON = 1.602176634e-19
BENCHES = ngspice.ROOT / "benches"
SWEEP = "dec 10 1k 100g 1"           # .noise sweep of every block but the ring
RING_SWEEP = "dec 10 1k 10g 1"
FREQUENCIES = np.geomspace(1e4, jitter.F_HIGH, 61)

# ring kicks
KICKS = 32
KICK_STRIDE = 11                     # kick k sits at (11 k mod 32)/32 of the cycle
KICK_SPACING = 4                     # ring periods between kicks, give or take the phase step
KICK_CHARGE = 0.1e-15                # C, about 1% of a ring node's swing
KICK_EDGE = 1e-12
KICK_TOP = 3e-12
KICK_START = 1.5e-9
STEPS = 200                          # least time steps a ring period
CHECK_KICKS = 6                      # kicks that the unkicked twin covers
LINEARITY = 0.1                      # largest even part of a kick's shift, share of the largest odd part
BIAS_POINTS = 24
RING_NODES = ("xring.ring0", "xring.ring1", "xring.ring2")
KICKED = 1                           # index in RING_NODES of the kicked node

HOLD_OFFSET = 2e-3                   # V, largest departure of a noise bench's node from its intended level

# reference path, in the order the sampling edge passes it
REFERENCE_PATH = (("ref_in", "rise"), ("xref.refb", "fall"), ("xref.refs", "rise"), ("samp", "fall"))

# detector-side sources reach the output through H, ring-side ones through 1 - H
DETECTOR_SIDE = ("reference", "sampler", "transconductor", "bias")
RING_SIDE = ("ring", "helper", "filter")


# ----------------------------------------------------------------------------
# Decks and files
# ----------------------------------------------------------------------------

def statement(text, name):
    """The span of the statement that begins with name, with its continuation lines."""
    match = re.search(rf"(?ims)^{re.escape(name)}\b.*?\n(?!\+)", text)
    if not match:
        raise ngspice.SimulationError(f"the deck holds no statement {name}")
    return match.span()


def bench_deck(name, context, params=None, statements=None, control=None):
    """A deck of benches/ on the context's models and netlist, with .param values, statements or .control replaced."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*spice/", line, re.IGNORECASE)) + "\n"
    for key, value in (params or {}).items():
        body, count = re.subn(rf"(?im)^(\.param\b.*?\b{re.escape(key)}\s*=\s*)\S+",
                              lambda match: match.group(1) + f"{value:.9g}", body)
        if count != 1:
            raise ngspice.SimulationError(f"{name}: {count} .param lines set {key}")
    for key, text in (statements or {}).items():
        start, stop = statement(body, key)
        body = body[:start] + text.rstrip("\n") + "\n" + body[stop:]
    if control is not None:
        start, stop = body.lower().find(".control"), body.lower().find(".endc")
        if start < 0 or stop < start:
            raise ngspice.SimulationError(f"{name}: no .control section to replace")
        body = body[:start] + control.rstrip("\n") + "\n" + body[stop + len(".endc"):].lstrip("\n")
    return f"{lines[0]}\n{context.includes()}{body}"


def read_raw(path, plot="Noise Spectral Density Curves"):
    """Vectors of one ASCII raw file by name; a missing, cut or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    header, found, values = path.read_text(errors="replace").partition("\nValues:\n")
    if not found:
        raise ngspice.SimulationError(f"{path} holds no values")
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
    if fields.get("Plotname", "").strip() != plot:
        raise ngspice.SimulationError(f"{path} holds the plot {fields.get('Plotname', '').strip()!r}, not {plot!r}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError(f"{path}: no variable or point count in its header") from None
    rows = [line.split() for line in header.partition("\nVariables:\n")[2].splitlines() if line.strip()]
    if any(len(row) < 2 for row in rows):
        raise ngspice.SimulationError(f"{path}: a garbled line in its list of variables")
    names = [row[1] for row in rows]
    words = values.split()
    if len(names) != count or len(words) != points * (count + 1):
        raise ngspice.SimulationError(f"{path}: {len(names)} names and {len(words)} numbers for {count} variables "
                                      f"at {points} points")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ngspice.SimulationError(f"{path}: a value is not numeric") from None
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise ngspice.SimulationError(f"{path}: its rows are out of order or hold a value that is not finite")
    vectors = {}
    for index, vector in enumerate(names):
        vectors.setdefault(vector, table[:, index + 1])
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise ngspice.SimulationError(f"{path} holds no frequency or no onoise_spectrum")
    return vectors


def flicker(vectors):
    """Each device's flicker density at the output (unit^2/Hz), by device."""
    return {name[7:-7]: vectors[name] ** 2 for name in vectors if name.startswith("onoise_") and name.endswith("_1overf")}


def device_total(vectors, prefix):
    """Density at the output (unit^2/Hz) of the devices in one instance, such as xgm, and its flicker part."""
    devices = [device for device in flicker(vectors) if device.split(".")[1:2] == [prefix]]
    if not devices:
        raise ngspice.SimulationError(f"the noise output holds no device of {prefix}")
    total = sum(vectors[f"onoise_{device}"] ** 2 for device in devices)
    return total, sum(vectors[f"onoise_{device}_1overf"] ** 2 for device in devices)


def white_floor(frequencies, density, low=100e6, high=1e9):
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise ngspice.SimulationError(f"the noise sweep holds no frequency from {low:g} to {high:g} Hz")
    return float(np.median(density[inside]))


def regrid(frequencies, density, grid=FREQUENCIES):
    """A positive density taken onto grid, straight in log-log axes."""
    density = np.asarray(density, float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ngspice.SimulationError("a noise density is zero, negative or not finite")
    if grid[0] < frequencies[0] or grid[-1] > frequencies[-1]:
        raise ngspice.SimulationError("the noise sweep does not cover the estimate's frequencies")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


# ----------------------------------------------------------------------------
# Ring impulse sensitivity
# ----------------------------------------------------------------------------
# Charge kicks of alternating sign go into ring1 in run A, and of the
# opposite signs in run B. Across kick k the edges of A move against those
# of B by (dA - dB) = 2 s_k q h(theta_k), so
#
#   h(theta_k) = (dA - dB) / (2 s_k q)          s/C, later edges delayed > 0
#
# and any even part of the response cancels. A twin with no charge over the
# first kicks gives dA and dB alone, whose mean (dA + dB)/2 is that even part.

def kick_plan(period, count=KICKS):
    """Start of each kick (s) and its sign, with the phases spread over the cycle."""
    phases = (KICK_STRIDE * np.arange(count) % count) / count
    starts = KICK_START + (np.arange(count) * KICK_SPACING + phases) * period
    return starts, np.where(np.arange(count) % 2, -1.0, 1.0)


def kick_source(starts, charges):
    """Trapezoids of the given charges into ring1, as the bench's Ikick statement."""
    points = ["0 0"]
    for start, charge in zip(starts, charges):
        level = charge / (KICK_TOP + KICK_EDGE)
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {level:.6e} "
                      f"{start + KICK_EDGE + KICK_TOP:.6e} {level:.6e} {start + 2 * KICK_EDGE + KICK_TOP:.6e} 0")
    return f"Ikick  0 {RING_NODES[KICKED]} PWL(" + "\n+ ".join(points) + ")"


def kick_middles(starts):
    return np.asarray(starts) + KICK_EDGE + KICK_TOP / 2


def node_crossings(data, vdd):
    """Rising and falling vdd/2 crossings of every ring node, as a list of arrays."""
    return [measure.crossings(data["time"], data[f"v({node})"], vdd / 2, direction)
            for node in RING_NODES for direction in ("rise", "fall")]


def settled_offsets(edge_sets, reference_sets, marks, period, name="kicks"):
    """Mean offset of one run's edges from another's over the period before each mark (s).

    The two runs start alike, so their crossings pair by index; an offset
    of a quarter period means that the pairing has slipped.
    """
    times, offsets = [], []
    for edges, reference in zip(edge_sets, reference_sets):
        count = min(len(edges), len(reference))
        offset = np.asarray(edges[:count]) - np.asarray(reference[:count])
        if count < 2 or np.max(np.abs(offset)) > period / 4:
            raise ngspice.SimulationError(f"{name}: the runs' edges no longer pair")
        times.append(np.asarray(reference[:count]))
        offsets.append(offset)
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    found = []
    for mark in marks:
        inside = (times >= mark - period) & (times < mark)
        if not inside.any():
            raise ngspice.SimulationError(f"{name}: no edge in the period before {mark:.4e} s")
        found.append(offsets[inside].mean())
    return np.array(found)


def impulse_sensitivity(edges_a, edges_b, starts, signs, charge, period, rises_a, rises_b):
    """Phase (cycles past a rising crossing of the kicked node) and h (s/C) of each kick.

    edges_a and edges_b: crossing sets of runs A and B (node_crossings);
    rises_a and rises_b: the kicked node's rising crossings in each run.
    """
    marks = np.append(starts, starts[-1] + KICK_SPACING * period)
    steps = np.diff(settled_offsets(edges_a, edges_b, marks, period))
    sensitivity = steps / (2 * np.asarray(signs) * charge)
    middles = kick_middles(starts)
    phase_a = blocks.ring_phase(np.asarray(rises_a), middles) % 1.0
    phase_b = blocks.ring_phase(np.asarray(rises_b), middles) % 1.0
    phase = (phase_a + ((phase_b - phase_a + 0.5) % 1.0 - 0.5) / 2) % 1.0
    return phase, sensitivity


def even_share(edges_a, edges_b, edges_twin, starts, period, sensitivity, charge):
    """Largest even part of the checked kicks' shifts, as a share of the largest odd part."""
    marks = starts[:CHECK_KICKS + 1]
    step_a = np.diff(settled_offsets(edges_a, edges_twin, marks, period, "twin"))
    step_b = np.diff(settled_offsets(edges_b, edges_twin, marks, period, "twin"))
    return float(np.max(np.abs(step_a + step_b) / 2) / np.max(np.abs(sensitivity * charge)))


@dataclasses.dataclass(frozen=True)
class Isf:
    """h of the kicked node over the cycle, and each node's delay behind it in cycles."""

    phase: np.ndarray
    sensitivity: np.ndarray          # s/C
    delays: tuple                    # cycles, one a ring node

    def at(self, node, phase):
        order = np.argsort(self.phase)
        x = np.concatenate([self.phase[order] - 1, self.phase[order], self.phase[order] + 1])
        y = np.tile(self.sensitivity[order], 3)
        return np.interp((np.asarray(phase) - self.delays[node]) % 1.0, x, y)


def node_delays(data, vdd):
    """Each ring node's delay behind the kicked one, in cycles, from their rising crossings."""
    reference = measure.crossings(data["time"], data[f"v({RING_NODES[KICKED]})"], vdd / 2, "rise")
    delays = []
    for node in RING_NODES:
        rises = measure.crossings(data["time"], data[f"v({node})"], vdd / 2, "rise")
        rises = rises[(rises > reference[1]) & (rises < reference[-1])]
        turns = blocks.ring_phase(reference, rises) % 1.0
        delays.append(float(np.angle(np.mean(np.exp(2j * np.pi * turns))) / (2 * np.pi) % 1.0))
    return tuple(delays)


def isf_deck(context, band, vctrl, starts, charges, stop, step, tag):
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                         f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                         f"wrdata ring_isf_{tag}.data " + " ".join(f"v({node})" for node in RING_NODES), ".endc"])
    return bench_deck("ring_isf", context, params={"band": band, "vtune": vctrl, "charge": 0},
                      statements={"Ikick": kick_source(starts, charges)}, control=control)


def free_period(context, band, vctrl, guess, folder):
    """The ring's period in the kick bench, from 8 periods after its start-up with no charge.

    The kicks are placed by it, because the ring model's period is off by
    up to 0.1%, which over 128 periods drew the kicks' phases into three
    groups with gaps of an eighth of a cycle.
    """
    stop = float(f"{KICK_START + 8.2 * guess:.6e}")
    starts, _ = kick_plan(guess, 2)
    deck = isf_deck(context, band, vctrl, starts, 0 * starts, stop, guess / STEPS, "free")
    ngspice.run(deck, folder, "ring_isf_free", context.nice)
    data = ngspice.read_wrdata(folder / "ring_isf_free.data", tstop=stop)
    rises = measure.crossings(data["time"], data[f"v({RING_NODES[KICKED]})"], context.corner.vdd / 2, "rise")
    return 1 / measure.frequency(rises[rises > KICK_START - guess])


def isf_runs(context, band, vctrl, period, folder):
    """Runs A, B and the twin of the kicks; their waveforms and the kick plan."""
    starts, signs = kick_plan(period)
    tstop = float(f"{starts[-1] + (KICK_SPACING + 0.2) * period:.6e}")
    twin_stop = float(f"{starts[CHECK_KICKS] + 0.2 * period:.6e}")
    runs = {"a": (signs * KICK_CHARGE, tstop), "b": (-signs * KICK_CHARGE, tstop), "twin": (0 * signs, twin_stop)}

    def run(tag):
        charges, stop = runs[tag]
        ngspice.run(isf_deck(context, band, vctrl, starts, charges, stop, period / STEPS, tag), folder,
                    f"ring_isf_{tag}", context.nice)
        return ngspice.read_wrdata(folder / f"ring_isf_{tag}.data", tstop=stop)

    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(runs, pool.map(run, runs)))
    return found, starts, signs


def ring_isf(context, band, vctrl, period, folder):
    vdd = context.corner.vdd
    waves, starts, signs = isf_runs(context, band, vctrl, period, folder)
    edges = {tag: node_crossings(wave, vdd) for tag, wave in waves.items()}
    rises = {tag: edges[tag][2 * KICKED] for tag in waves}
    phase, sensitivity = impulse_sensitivity(edges["a"], edges["b"], starts, signs, KICK_CHARGE, period,
                                             rises["a"], rises["b"])
    share = even_share(edges["a"], edges["b"], edges["twin"], starts, period, sensitivity, KICK_CHARGE)
    if share > LINEARITY:
        raise ngspice.SimulationError(f"ring_isf: the kicks' even part is {share:.1%} of their odd part, over "
                                      f"{LINEARITY:.0%}; {KICK_CHARGE * 1e15:g} fC is not small enough to be linear")
    isf = Isf(phase=phase, sensitivity=sensitivity, delays=node_delays(waves["twin"], vdd))
    return isf, waves["twin"], share


# ----------------------------------------------------------------------------
# Ring device noise
# ----------------------------------------------------------------------------
# At each of BIAS_POINTS points of the cycle the three ring nodes are held at
# their voltages in the unkicked twin, and .noise gives the density of
#
#   y = dx/dt = sum over nodes k of h_k(theta) i_k(t)        (v(rate), s/s)
#
# with i_k the noise current into node k. The ring's time error x is the
# integral of y. Its white part gives, per Hz and one-sided,
#
#   S_y,white = < S_rate,white(theta) >_theta,   which is < sum_k h_k^2 S_ik > for independent nodes
#
# and the flicker of each device d, slow against the cycle, goes through
# the cycle's mean of its weighted noise current:
#
#   S_y,flicker(f) = sum_d < |sum_k h_k a_kd(theta)| sqrt(S_d(theta, f)) >_theta^2
#
# .noise gives no sign, so the mean takes magnitudes: an upper bound, and
# close to the value wherever a device's noise reaches the ring in one
# transition of the cycle. Then
#
#   S_x(f) = S_y(f) / (2 pi f)^2,      L(f) = (2 pi f0)^2 S_x(f) / 2

def ring_rate(points):
    """S_y(f) (1/Hz) of the ring from the v(rate) noise of each bias point (read_raw vectors)."""
    parts = [flicker(vectors) for vectors in points]
    if any(set(part) != set(parts[0]) for part in parts):
        raise ngspice.SimulationError("the bias points' noise outputs name different devices")
    rate = np.mean([vectors["onoise_spectrum"] ** 2 - sum(part.values()) for vectors, part in zip(points, parts)], axis=0)
    for device in parts[0]:
        rate = rate + np.mean([np.sqrt(part[device]) for part in parts], axis=0) ** 2
    return rate


def ring_noise(context, band, vctrl, isf, twin, period, folder):
    """S_x(f) of the free-running ring (s^2/Hz), on the sweep's frequencies."""
    rises = measure.crossings(twin["time"], twin[f"v({RING_NODES[KICKED]})"], context.corner.vdd / 2, "rise")
    start = rises[rises < KICK_START - period][-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, phase in enumerate(phases):
        time = start + phase * period
        for node, name in enumerate(RING_NODES):
            lines.append(f"alterparam v{node}={np.interp(time, twin['time'], twin[f'v({name})']):.6f}")
            lines.append(f"alterparam h{node}={isf.at(node, phase):.6e}")
        lines += ["reset", f"noise v(rate) Vctrl {RING_SWEEP}", "setplot previous", f"write ring_noise_{index:02d}.raw",
                  "destroy all"]
    deck = bench_deck("ring_noise", context, params={"band": band, "vtune": vctrl}, control="\n".join(lines + [".endc"]))
    ngspice.run(deck, folder, "ring_noise", context.nice, ngspice.FATAL_BUT_GMIN)

    points = [read_raw(folder / f"ring_noise_{index:02d}.raw") for index in range(BIAS_POINTS)]
    frequencies = points[0]["frequency"]
    rate = ring_rate(points)
    return frequencies, rate / (2 * np.pi * frequencies) ** 2


# ----------------------------------------------------------------------------
# Reference path
# ----------------------------------------------------------------------------
# Each inverter of the sampling edge's path is held at its terminal voltages
# at the instant its output crosses vdd/2, and gives the short-circuit
# noise current S_i into its output and its drive I there. Over the
# transition time tau = vdd / slope the white noise charge, over the drive,
# is a time error per edge, and slow flicker current moves the edge by
# i tau / I:
#
#   sigma_t^2 = S_i,white tau / (2 I^2),      S_t,flicker(f) = S_i,flicker(f) tau^2 / I^2
#
# This charges the noise over the whole transition and is an upper bound.
# The 50 Ohm input node is fast against its edge, and the first inverter
# averages its white noise voltage S_v over that inverter's own transition
# tau_1: sigma_t^2 = S_v / (2 tau_1) / slope^2.
# Each reference edge's errors are independent, so the white part is
# spread evenly from 0 to f_ref/2: S_t = 2 sigma_t^2 / f_ref.

def edge_variance(white, tau, drive):
    return white * tau / (2 * drive ** 2)


def edge_wander(slow, tau, drive):
    return slow * tau ** 2 / drive ** 2


def edge_points(data, vdd):
    """Instant (s), slope (V/s) and node voltages of each node of the path on the first sampling edge."""
    time = data["time"]
    points, after = {}, 0.0
    for node, direction in REFERENCE_PATH:
        wave = data[f"v({node})"]
        middle = measure.crossings(time, wave, vdd / 2, direction)
        middle = middle[middle > after]
        if not len(middle):
            raise ngspice.SimulationError(f"ref_buffer: {node} did not {direction} after {after:.4e} s")
        levels = (0.4 * vdd, 0.6 * vdd) if direction == "rise" else (0.6 * vdd, 0.4 * vdd)
        first = measure.crossings(time, wave, levels[0], direction)
        last = measure.crossings(time, wave, levels[1], direction)
        first, last = first[first < middle[0]][-1:], last[last > middle[0]][:1]
        if not len(first) or not len(last):
            raise ngspice.SimulationError(f"ref_buffer: no 40 to 60% span of {node} around {middle[0]:.4e} s")
        voltages = {name: float(np.interp(middle[0], time, data[f"v({name})"])) for name, _ in REFERENCE_PATH}
        points[node] = (middle[0], 0.2 * vdd / (last[0] - first[0]), voltages)
        after = middle[0]
    return points


def reference_noise(context, folder):
    """S_t(f) of the sampling edge (s^2/Hz) on the sweep's frequencies, and the per-edge white sigma (s)."""
    vdd = context.corner.vdd
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 1p 3n 0 1p",
                         "wrdata ref_edge.data " + " ".join(f"v({node})" for node, _ in REFERENCE_PATH), ".endc"])
    ngspice.run(bench_deck("ref_buffer", context, control=control), folder, "ref_edge", context.nice)
    points = edge_points(ngspice.read_wrdata(folder / "ref_edge.data", tstop=3e-9), vdd)

    keys = {"ref_in": "vin", "xref.refb": "vb", "xref.refs": "vs", "samp": "vp"}
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for node, _ in REFERENCE_PATH:
        _, _, voltages = points[node]
        lines += [f"alterparam {keys[name]}={value:.6f}" for name, value in voltages.items()]
        lines += ["reset", "op"]
        if node == "ref_in":
            lines.append(f"noise v(ref_in) Vsrc {SWEEP}")
        else:
            held = node.split(".")[-1]
            lines += [f"let drive_{held} = i(vheld_{held})", f"print drive_{held}", f"noise v(i{held}) Vsrc {SWEEP}"]
        lines += ["setplot previous", f"write ref_noise_{node.split('.')[-1]}.raw", "destroy all"]
    log = ngspice.run(bench_deck("ref_noise", context, control="\n".join(lines + [".endc"])), folder, "ref_noise",
                      context.nice, ngspice.FATAL_BUT_GMIN)

    vectors = read_raw(folder / "ref_noise_ref_in.raw")
    frequencies = vectors["frequency"]
    first = vdd / points[REFERENCE_PATH[1][0]][1]
    variance = white_floor(frequencies, vectors["onoise_spectrum"] ** 2, 1e6, 1e9) / (2 * first) / points["ref_in"][1] ** 2
    slow = np.zeros_like(frequencies)
    for node, _ in REFERENCE_PATH[1:]:
        held = node.split(".")[-1]
        vectors = read_raw(folder / f"ref_noise_{held}.raw")
        drive = abs(ngspice.measures(log, [f"drive_{held}"])[f"drive_{held}"])
        if drive <= 0:
            raise ngspice.SimulationError(f"ref_noise: {held} has no drive at its crossing")
        tau = vdd / points[node][1]
        current = vectors["onoise_spectrum"] ** 2
        slow_part = sum(flicker(vectors).values())
        variance += edge_variance(white_floor(frequencies, current - slow_part), tau, drive)
        slow += edge_wander(slow_part, tau, drive)
    return frequencies, 2 * variance / model.F_REF + slow, float(np.sqrt(variance))


# ----------------------------------------------------------------------------
# Detector and bias
# ----------------------------------------------------------------------------
# The sampler tracks the lock point, and the hold node's whole noise
# voltage (kT/C through the switch, with the isolation inverter's) is
# frozen at each sample: sigma_t^2 = integral of S_vhold df / K_pd^2. The
# transconductor's replica of vref is sampled the same way, and its own
# devices' share of its noise (kT/C through its switch) adds to the held
# difference; vref's own noise reaches the charge through the pair and is
# counted with the bias below.
#
# During its pulse of width w the transconductor's output current noise
# becomes a charge per sample. Noise slow against the pulse gives w i(f);
# the white floor W aliases from up to 1/w:
#
#   S_q(f) = w^2 S_i(f) + W w (1/f_ref - w)
#
# and the charge is referred to the held voltage by the charge per volt
# C_pv of the gm code, and to time by K_pd: S_t = S_q / (C_pv K_pd)^2. The
# bias's share of the same current (vref through the pair, the tail
# current) is kept apart. The window thresholds' noise moves the
# comparators' decisions alone: S_t = (S_vhi + S_vlo) / 2 / K_pd^2.

def pulse_charge(current, floor, width):
    """S_q(f) (C^2/Hz) of the charge per sample from a current noise S_i(f) with white floor W in a pulse of width w."""
    return width ** 2 * current + floor * width * (1 / model.F_REF - width)


def detector_noise(context, point, charge_per_volt, width, folder):
    deck = bench_deck("detector_noise", context, params={"gm": point.gm, "win": point.win, "vlock": point.vctrl})
    log = ngspice.run(deck, folder, "detector_noise", context.nice, ngspice.FATAL_BUT_GMIN)
    held = ngspice.measures(log, ["v(vhold)", "v(vref)"])
    if abs(held["v(vhold)"] - held["v(vref)"]) > HOLD_OFFSET:
        raise ngspice.SimulationError(f"detector_noise: the hold node stands {held['v(vhold)'] - held['v(vref)']:+.4f} V "
                                      f"from vref, not at the lock point")
    kpd = point.kpd * 1e9                                   # V/s
    gain = abs(charge_per_volt) * kpd                       # C/s

    vectors = read_raw(folder / "detector_noise_vhold.raw")
    frequencies = vectors["frequency"]
    held = np.trapezoid(vectors["onoise_spectrum"] ** 2, frequencies)
    replica, _ = device_total(read_raw(folder / "detector_noise_vref_rep.raw"), "xgm")
    held += np.trapezoid(replica, frequencies)
    sampler = np.full_like(frequencies, 2 * held / kpd ** 2 / model.F_REF)

    vectors = read_raw(folder / "detector_noise_icharge.raw")
    shares = {}
    for name, instance in (("transconductor", "xgm"), ("bias", "xbias")):
        current, slow = device_total(vectors, instance)
        floor = white_floor(frequencies, current - slow)
        shares[name] = pulse_charge(current, floor, width) / gain ** 2

    thresholds = [read_raw(folder / f"detector_noise_{tap}.raw")["onoise_spectrum"] ** 2 for tap in ("vhi", "vlo")]
    return frequencies, sampler, shares["transconductor"], shares["bias"], sum(thresholds) / 2 / kpd ** 2


# ----------------------------------------------------------------------------
# vctrl
# ----------------------------------------------------------------------------
# A voltage noise S_v on vctrl moves the ring's frequency by K_vco v, so
#
#   S_x(f) = (K_vco / f0)^2 S_v(f) / (2 pi f)^2
#
# The filter's own noise comes from .noise of loop_filter. The helper's
# isolated pump leaks I into vctrl with shot noise 2 q |I| through the
# filter's impedance Z = 1 / (j w C2 + 1 / (R + 1 / (j w C1))).

def filter_impedance(filter_, frequencies):
    omega = 2j * np.pi * np.asarray(frequencies)
    return 1 / (omega * filter_.c2 + 1 / (filter_.r + 1 / (omega * filter_.c1)))


def vctrl_to_time(density, frequencies, kvco):
    return (kvco / F_OUT) ** 2 * density / (2 * np.pi * np.asarray(frequencies)) ** 2


def filter_noise(context, point, folder):
    deck = bench_deck("filter_noise", context, params={"vlock": point.vctrl})
    log = ngspice.run(deck, folder, "filter_noise", context.nice, ngspice.FATAL_BUT_GMIN)
    if abs(ngspice.measures(log, ["v(vctrl)"])["v(vctrl)"] - point.vctrl) > HOLD_OFFSET:
        raise ngspice.SimulationError("filter_noise: vctrl is not at the lock point")
    vectors = read_raw(folder / "filter_noise.raw")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


def helper_noise(filter_, leak, frequencies):
    return 2 * ELECTRON * abs(leak) * np.abs(filter_impedance(filter_, frequencies)) ** 2


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Estimate:
    """Each source's time error density before the loop (s^2/Hz, one-sided) on FREQUENCIES."""

    sources: dict
    threshold: np.ndarray            # the window comparators' thresholds, seen by them alone
    figures: dict                    # by-products of the runs
    isf: Isf = None                  # the ring's impulse sensitivity


def ring_period(context, fit, folder):
    """The transistor ring's own period at N = 32 and the fit's lock point, from its free run in folder."""
    point = analysis.operating_point(fit, N, context.corner.vdd)
    guess = 1 / fit.parameters.ring.frequency(point.band, point.vctrl)
    return free_period(context, point.band, point.vctrl, guess, folder)


def estimate(context, fit, folder=None, period=None):
    """Every source from its runs at the context's corner, at N = 32 and the fit's lock point.

    period is the ring's own period where its free run has been made already.
    """
    vdd = context.corner.vdd
    folder = pathlib.Path(folder or pathlib.Path(context.folder) / "noise").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    p = fit.parameters
    point = analysis.operating_point(fit, N, vdd)
    period = period or ring_period(context, fit, folder)
    detector = p.detector(F_OUT)

    isf, twin, share = ring_isf(context, point.band, point.vctrl, period, folder)
    with ThreadPoolExecutor(2) as pool:
        ring_job = pool.submit(ring_noise, context, point.band, point.vctrl, isf, twin, period, folder)
        reference_job = pool.submit(reference_noise, context, folder)
        ring_f, ring = ring_job.result()
        reference_f, reference, edge_sigma = reference_job.result()
    with ThreadPoolExecutor(2) as pool:
        detector_job = pool.submit(detector_noise, context, point, fit.charge_per_volt[point.gm], detector.pulse_width,
                                   folder)
        filter_job = pool.submit(filter_noise, context, point, folder)
        detector_f, sampler, transconductor, bias, threshold = detector_job.result()
        filter_f, filter_v = filter_job.result()

    sources = {"ring": regrid(ring_f, ring),
               "reference": regrid(reference_f, reference),
               "sampler": regrid(detector_f, sampler),
               "transconductor": regrid(detector_f, transconductor),
               "bias": regrid(detector_f, bias),
               "helper": vctrl_to_time(helper_noise(p.filter, p.helper.leak, FREQUENCIES), FREQUENCIES, point.kvco),
               "filter": vctrl_to_time(regrid(filter_f, filter_v), FREQUENCIES, point.kvco)}
    figures = {"isf_peak_ps_per_fc": float(np.max(np.abs(isf.sensitivity))) * 1e-3,
               "isf_mean_ps_per_fc": float(np.mean(isf.sensitivity)) * 1e-3,
               "isf_even_pct": share * 100,
               "edge_sigma_fs": edge_sigma * 1e15,
               "ring_period_ps": period * 1e12}
    return Estimate(sources=sources, threshold=regrid(detector_f, threshold), figures=figures, isf=isf)


# ----------------------------------------------------------------------------
# Shaping by the loop
# ----------------------------------------------------------------------------

def closed_loop(fit, vdd=None, frequencies=FREQUENCIES):
    """H(f) of the model's loop at N = 32 and the fit's lock point, as analysis.points finds it."""
    point = analysis.operating_point(fit, N, vdd)
    detector = fit.parameters.detector(F_OUT)
    matrices = model.period_matrices(fit.parameters.filter, detector.pulse_delay, detector.pulse_width)
    return jitter.closed_loop(frequencies, point.gain, point.kvco, matrices)


def output_spectra(fit, result, vdd=None):
    """Each source's time error density at the output (s^2/Hz): ring side through 1 - H, detector side through H."""
    h = closed_loop(fit, vdd)
    shaped = {}
    for name, density in result.sources.items():
        if name not in DETECTOR_SIDE + RING_SIDE:
            raise ValueError(f"source {name} has no path through the loop")
        transfer = h if name in DETECTOR_SIDE else 1 - h
        shaped[name] = np.abs(transfer) ** 2 * density
    return shaped


def phase_noise_dbc(density):
    """L(f) in dBc/Hz at the 8 GHz output of a time error density S_x (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * F_OUT) ** 2 * np.asarray(density) / 2)


def rms(density, frequencies=FREQUENCIES):
    """rms time error (s) from 100 kHz to 125 MHz."""
    return jitter.rms_jitter(frequencies, phase_noise_dbc(density), F_OUT)


def sampled_jitter(fit, result, vdd=None):
    """rms phase error (s) that the sampler and the window comparators see, 100 kHz to 125 MHz.

    Every source moves the held sample by (1 - H) of its own error, and the
    thresholds' noise adds to it unshaped.
    """
    h = closed_loop(fit, vdd)
    return rms(np.abs(1 - h) ** 2 * sum(result.sources.values()) + result.threshold)


def figures(fit, result, vdd=None):
    shaped = output_spectra(fit, result, vdd)
    found = {"jitter_rms_ps": rms(sum(shaped.values())) * 1e12,
             "sampled_jitter_ps": sampled_jitter(fit, result, vdd) * 1e12}
    found |= {f"jitter_{name}_ps": rms(density) * 1e12 for name, density in shaped.items()}
    return found


def write_spectra(fit, result, path, vdd=None):
    """Phase noise at the output by source and in total, dBc/Hz, as CSV for the plots."""
    shaped = output_spectra(fit, result, vdd)
    names = list(shaped)
    columns = [FREQUENCIES] + [phase_noise_dbc(shaped[name]) for name in names]
    columns.append(phase_noise_dbc(sum(shaped.values())))
    np.savetxt(path, np.column_stack(columns), delimiter=",", fmt="%.6g",
               header=",".join(["f_hz"] + [f"{name}_dbc" for name in names] + ["total_dbc"]), comments="")


# ----------------------------------------------------------------------------
# On the kept fits
# ----------------------------------------------------------------------------

def main(argv=None):
    import argparse

    from . import logic_bench, loop, snapshot
    from .model_bench import cpu_s

    parser = argparse.ArgumentParser(prog="python3 -m censa.noise",
                                     description="Phase noise and jitter estimate at 8 GHz on the kept model fit of a corner.")
    parser.add_argument("--corner", default="typical", choices=snapshot.CORNERS)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    context = ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS)
    logic_bench.check_fits(snapshot.FOLDER)
    fit, vdd = snapshot.load(args.corner)
    result = estimate(context, fit)
    write_spectra(fit, result, pathlib.Path(context.folder) / "noise" / "phase_noise.csv", vdd)
    found = figures(fit, result, vdd) | result.figures
    found["noise_cpu_s"] = cpu_s()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
