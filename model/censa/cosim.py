# ============================================================================
# cosim.py                          censa_ctrl inside a loop run
# ============================================================================

import dataclasses
import pathlib
import re
import shutil
import subprocess

import numpy as np

from . import logic_bench, loop, measure, ngspice

ROOT = ngspice.ROOT
WRAPPER = ROOT / "tb" / "ctrl_cosim.sv"
TOP = "ctrl_cosim"
VVP = "ctrl_cosim.vvp"
VCD = "ctrl_cosim.vcd"
PREFIX = "logic_"

# port order of the wrapper, top bit first
INPUTS = ("clk_ref", "clk_div", "up", "dn", "win_hi", "win_lo", "tune_hi", "tune_lo")
CONTROLS = ("band3", "band2", "band1", "band0", "s3", "s2", "s1", "s0",
            "en_bias", "en_ring", "en_gm", "en_pfd", "en_cp", "en_out", "preset", "gm1", "gm0", "win1", "win0")
DEPARTURES = tuple("departure_" + name for name in CONTROLS)
OUTPUTS = ("lock", "lol", "ref_lost", "wrong_band", "tune_edge") + CONTROLS + \
          ("ref_beat", "div_beat", "in_control", "count_check") + DEPARTURES
FLAGS = ("lol", "ref_lost", "wrong_band")

SENSE_DELAY  = 1e-12        # adc_bridge, both edges
OUTPUT_DELAY = 20e-12       # d_cosim, above the loop runs' largest step
DRIVE_EDGE   = 20e-12       # dac_bridge rise and fall
DRIVE_LOAD   = 1e-15        # dac_bridge input load
COUNT_WINDOWS = 2           # count checks that false_flags needs in lock
BEAT_EDGES   = 8            # clock edges for each toggle of ref_beat and div_beat
N_DEFAULT    = 32
WRITTEN      = "ctrl_cosim: registers written"

# d_cosim and the Icarus shim report these and run on
PROBLEMS = re.compile(r"mismatched XSPICE/co-simulator|time reversal|simulated event is in the past|behind vtime|"
                      r"event queue overflow|client simulator requested output in the past|cannot open shared library|"
                      r"d_cosim failed|icarus shim failed|no entry function", re.IGNORECASE)


class CosimError(ngspice.SimulationError):
    pass


class LockError(CosimError):
    pass


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def sources():
    """The wrapper first, so that the RTL takes its timescale, then the logic bench's RTL list."""
    rtl = logic_bench.sources()
    missing = [str(path) for path in rtl if not path.is_file()]
    if missing:
        raise CosimError(f"RTL files missing: {', '.join(missing)}")
    return [WRAPPER, *rtl]


def compile_command(output, band, gm, win, reset_release, n=N_DEFAULT):
    values = {"BAND": band, "GM": gm, "WIN": win, "N": n, "RESET_RELEASE": round(reset_release * 1e12)}
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", TOP, "-o", str(output)]
    for name, value in values.items():
        command += ["-P", f"{TOP}.{name}={int(value)}"]
    return command + [str(path) for path in sources()]


def build(folder, band, gm, win, reset_release, n=N_DEFAULT):
    """The wrapper compiled into folder for one run, and any earlier run's waveform removed."""
    if not 0 <= band <= 15 or not 0 <= gm <= 3 or not 0 <= win <= 3 or not 24 <= n <= 32:
        raise ValueError(f"band {band}, gm {gm}, win {win} or N {n} is out of range")
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed, so the control logic cannot run in the loop")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / VCD).unlink(missing_ok=True)
    (folder / VVP).unlink(missing_ok=True)
    log = folder / "ctrl_cosim.compile.log"
    done = subprocess.run(compile_command(folder / VVP, band, gm, win, reset_release, n),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0 or not (folder / VVP).is_file():
        raise CosimError(f"iverilog failed with code {done.returncode}; see {log}\n{done.stdout[-2000:]}")
    return Logic(folder / VVP, band, gm, win, reset_release)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Logic:
    """The compiled wrapper of one run, and the register values it writes."""

    vvp: pathlib.Path
    band: int
    gm: int
    win: int
    reset_release: float             # s

    def netlist(self, tmax, levels):
        """The logic on the analog outputs, driving each control net l_<name> from its level in levels.

        The wrapper gives each control as its departure from the operating
        point, so the bridge of a control whose level is 1 maps 0 to vdd.
        d_cosim's outputs must lag its inputs by more than the run's largest
        step, or ngspice meets events in the past. ngspice lowercases the
        model line, quoted strings included, so the wrapper is named
        relative to the run folder, which must be the one it was built in.
        """
        if tmax >= OUTPUT_DELAY:
            raise CosimError(f"the run's largest step of {tmax * 1e12:g} ps is not below d_cosim's delay "
                             f"of {OUTPUT_DELAY * 1e12:g} ps")
        if set(levels) != set(CONTROLS) or not set(levels.values()) <= {0, 1}:
            raise CosimError(f"the deck's controls {levels} are not the logic's")
        sensed = " ".join(PREFIX + name for name in INPUTS)
        outputs = " ".join(PREFIX + name for name in OUTPUTS)
        lines = ["* control logic on the analog outputs, driving the controls",
                 f"Alogic_sense [{' '.join(INPUTS)}] [{sensed}] logic_sense",
                 f"Alogic [{sensed}] [{outputs}] logic_ctrl"]
        for level, (low, high) in enumerate((("0", "{vdd}"), ("{vdd}", "0"))):
            names = [name for name in CONTROLS if levels[name] == level]
            if names:
                lines.append(f"Alogic_drive{level} [{' '.join(PREFIX + 'departure_' + name for name in names)}] "
                             f"[{' '.join('l_' + name for name in names)}] logic_drive{level}")
            lines.append(f".model logic_drive{level} dac_bridge out_low={low} out_high={high} "
                         f"out_undef={{0.5*vdd}} input_load={DRIVE_LOAD:g} t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g}")
        lines += [f".model logic_sense adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} "
                  f"rise_delay={SENSE_DELAY:g} fall_delay={SENSE_DELAY:g}",
                  f'.model logic_ctrl d_cosim simulation="ivlng" sim_args=["{self.vvp.name}"] delay={OUTPUT_DELAY:g}']
        return "\n".join(lines)

    def control(self):
        return "eprvcd " + " ".join(PREFIX + name for name in OUTPUTS) + f" > {VCD}"

    def figures(self, log, data, levels, vdd, first_edge, step=None):
        """Monitor figures of a finished run: its log, wrdata columns, the operating point's control levels,
        and the time of a later reference step, if any."""
        check_log(log)
        traces = read_vcd(self.vvp.parent / VCD)
        time = data["time"]
        edges = {name: measure.crossings(time, loop.column(data, name), 0.5 * vdd, "rise") for name in ("clk_ref", "clk_div")}
        return monitor_figures(traces, levels, edges["clk_ref"], edges["clk_div"], first_edge, self.reset_release,
                               time[-1], step)


def check_log(log):
    if match := PROBLEMS.search(log):
        raise CosimError(f"the co-simulation reported '{match.group(0)}'")
    if WRITTEN not in log:
        raise CosimError("the wrapper never finished its register writes")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Trace:
    """One digital output: the times of its events and the values from them on (nan for x or z)."""

    time: np.ndarray
    value: np.ndarray

    def at(self, instants):
        """The value in force at each instant, events at the instant excluded."""
        index = np.searchsorted(self.time, np.asarray(instants, float), side="left") - 1
        return np.where(index >= 0, self.value[np.maximum(index, 0)], np.nan)

    def changes(self, after=0.0, to=1.0):
        """Times after a given time at which the value became to (nan for x or z) from anything else."""
        new = self.value[1:]
        old = self.value[:-1]
        target = np.isnan(new) if np.isnan(to) else new == to
        previous = ~np.isnan(old) if np.isnan(to) else (np.isnan(old) | (old != to))
        times = self.time[1:][target & previous]
        return times[times > after]


def read_vcd(path):
    """Traces by signal name, without the logic_ prefix, from a file written by eprvcd."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CosimError(f"{path} was not written, so the logic's outputs are unknown")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise CosimError(f"{path} has no timescale or no definitions")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name[len(PREFIX):] if name.startswith(PREFIX) else name
    missing = [name for name in OUTPUTS if name not in codes.values()]
    if missing:
        raise CosimError(f"{path} holds no {', '.join(missing)}")

    events = {name: ([], []) for name in codes.values()}
    now = 0.0
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    for word in body.split():
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            now = int(word[1:]) * unit
            continue
        state, code = word[0].lower(), word[1:]
        if state not in "01xz" or code not in codes:
            raise CosimError(f"{path}: cannot read '{word}'")
        times, values = events[codes[code]]
        times.append(now)
        values.append(float(state) if state in "01" else np.nan)
    traces = {}
    for name, (times, values) in events.items():
        if not times:
            raise CosimError(f"{path}: {name} has no initial value")
        traces[name] = Trace(np.array(times), np.array(values))
    return traces


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def require_beats(trace, edges, after, name):
    """A beat output that toggled once every BEAT_EDGES edges of its analog clock after the reset."""
    edges = edges[edges > after]
    expected = len(edges) // BEAT_EDGES
    if expected < 2:
        raise CosimError(f"{len(edges)} {name} edges after the logic's reset are too few to show it running")
    toggles = len(trace.changes(after, 1.0)) + len(trace.changes(after, 0.0))
    if abs(toggles - expected) > 1:
        raise CosimError(f"the logic counted {toggles * BEAT_EDGES} or so {name} edges against {len(edges)} "
                         f"on the analog net, so the co-simulation did not follow the run")


def departures(trace, level, start, stop):
    """(from, to) spans between start and stop in which a trace is not at level, x and z included."""
    ends = np.r_[trace.time[1:], stop]
    spans = []
    for begin, end, value in zip(trace.time, ends, trace.value):
        if end <= start and begin < start or begin > stop or value == level:
            continue
        spans.append((max(begin, start), min(end, stop)))
    return spans


def mismatch_periods(traces, levels, ref_edges, taken, stop):
    """Reference periods in which a control differed from the operating point, and the controls that did.

    The bridged controls are held to it over the whole run, and the logic's
    own from the moment it took them. The span before the first reference
    edge counts as a period.
    """
    bounds = np.r_[0.0, ref_edges[ref_edges < stop], stop]
    wrong = np.zeros(len(bounds) - 1, bool)
    names = []
    for name in CONTROLS:
        spans = departures(traces["departure_" + name], 0.0, 0.0, stop)
        spans += departures(traces[name], levels[name], taken, stop)
        for begin, end in spans:
            first = np.searchsorted(bounds, begin, side="right") - 1
            last = max(first, np.searchsorted(bounds, end, side="left") - 1)
            wrong[first:last + 1] = True
        if spans:
            names.append(name)
    return wrong, names


def raised(traces, after):
    """Flags that rose or went unknown after a time."""
    return sum(len(traces[name].changes(after, 1.0)) + len(traces[name].changes(after, np.nan)) for name in FLAGS)


def held_lock(lock, handover, stop):
    """The time at which the monitor declared lock after the handover, refused unless lock holds from then to stop.

    A declaration before the handover judged the loop while the operating
    point still stood in for the logic, so it does not count.
    """
    rises = lock.changes(-np.inf, 1.0)
    if lock.value[0] == 1.0:
        rises = np.r_[lock.time[0], rises]
    rises = rises[rises <= stop]
    if not len(rises):
        raise LockError("the lock monitor never declared lock")
    later = rises[rises > handover]
    if not len(later):
        raise LockError(f"the lock monitor declared lock only before the handover at {handover * 1e9:.3f} ns "
                        f"of the run, last at {rises[-1] * 1e9:.3f} ns")
    lost = np.r_[lock.changes(later[0], 0.0), lock.changes(later[0], np.nan)]
    lost = lost[lost <= stop]
    final = lock.value[np.searchsorted(lock.time, stop, side="right") - 1]
    if final != 1.0 and not len(lost):
        lost = np.array([stop])
    if len(lost):
        raise LockError(f"the lock monitor declared lock at {later[0] * 1e9:.3f} ns of the run, after the handover, "
                        f"and lost it at {lost.min() * 1e9:.3f} ns, before the end at {stop * 1e9:.3f} ns")
    return float(later[0])


def monitor_figures(traces, levels, ref_edges, div_edges, first_edge, reset_release, stop, step=None):
    """Flags, lock and control figures of the logic over one run.

    A run is refused when its logic did not see the analog clocks, never took
    the controls, let a control leave the operating point, did not hold lock
    from a declaration after the handover to the end, or made fewer than
    COUNT_WINDOWS count checks in lock. The flags are counted from the reset's
    release, because the run starts near lock and the monitor can raise none
    before it declares lock, except ref_lost. With step, the time of a later
    reference step, the flags from the step on are also given.
    """
    if reset_release >= first_edge:
        raise CosimError(f"the logic leaves reset at {reset_release * 1e9:.3f} ns, after the first reference edge")
    ref_edges, div_edges = np.asarray(ref_edges), np.asarray(div_edges)
    require_beats(traces["ref_beat"], ref_edges, reset_release, "clk_ref")
    require_beats(traces["div_beat"], div_edges, reset_release, "clk_div")

    figures = {"logic_unknown_outputs": sum(len(traces[name].changes(reset_release, np.nan)) for name in OUTPUTS)}

    # handover of the controls
    taken = traces["in_control"].changes(reset_release, 1.0)
    if not len(taken):
        raise CosimError("the logic never showed the sampler state, so it never drove the controls")
    wrong, names = mismatch_periods(traces, levels, ref_edges, taken[0], stop)
    figures |= {"logic_drives_from_ns": (taken[0] - first_edge) * 1e9,
                "control_mismatch_periods": int(wrong.sum()), "control_periods": len(wrong)}
    if wrong.any():
        raise CosimError(f"{', '.join(names)} left the operating point in {int(wrong.sum())} of {len(wrong)} "
                         f"reference periods, the first {int(np.argmax(wrong))}; the logic drove them from "
                         f"{figures['logic_drives_from_ns']:.3f} ns")

    # lock held from the handover on, and the count checks made in it
    declared = held_lock(traces["lock"], taken[0], stop)
    checks = traces["count_check"].changes(declared, 0.0)
    checks = checks[(checks <= stop) & (traces["lock"].at(checks) == 1.0)]
    figures |= {"lock_declared_ns": (declared - first_edge) * 1e9,
                "lock_drops": len(traces["lock"].changes(reset_release, 0.0)),
                "monitor_locked_ns": (stop - declared) * 1e9,
                "locked_count_windows": len(checks),
                "false_flags": raised(traces, reset_release),
                "tune_edge_flags": len(traces["tune_edge"].changes(reset_release, 1.0))}
    if len(checks) < COUNT_WINDOWS:
        raise CosimError(f"the lock monitor made {len(checks)} count checks in lock, {COUNT_WINDOWS} needed, "
                         f"from lock at {figures['lock_declared_ns']:.3f} ns to the end of the run")
    if step is not None:
        figures["small_step_flags"] = raised(traces, step)
    return figures
