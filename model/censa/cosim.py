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
OUTPUTS = ("lock", "lol", "ref_lost", "wrong_band", "tune_edge") + CONTROLS + ("ref_beat", "div_beat")
FLAGS = ("lol", "ref_lost", "wrong_band")

SENSE_DELAY  = 1e-12        # adc_bridge, both edges
OUTPUT_DELAY = 20e-12       # d_cosim, above the loop runs' largest step
BEAT_EDGES   = 8            # clock edges for each toggle of ref_beat and div_beat
N_DEFAULT    = 32
WRITTEN      = "ctrl_cosim: registers written"

# d_cosim and the Icarus shim report these and run on
PROBLEMS = re.compile(r"mismatched XSPICE/co-simulator|time reversal|simulated event is in the past|behind vtime|"
                      r"event queue overflow|client simulator requested output in the past|cannot open shared library|"
                      r"d_cosim failed|icarus shim failed|no entry function", re.IGNORECASE)


class CosimError(ngspice.SimulationError):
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

    def netlist(self):
        sensed = " ".join(PREFIX + name for name in INPUTS)
        driven = " ".join(PREFIX + name for name in OUTPUTS)
        return "\n".join([
            "* control logic, observing the analog outputs",
            f"Alogic_sense [{' '.join(INPUTS)}] [{sensed}] logic_sense",
            f"Alogic [{sensed}] [{driven}] logic_ctrl",
            f".model logic_sense adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} "
            f"rise_delay={SENSE_DELAY:g} fall_delay={SENSE_DELAY:g}",
            f'.model logic_ctrl d_cosim simulation="ivlng" sim_args=["{self.vvp}"] delay={OUTPUT_DELAY:g}'])

    def control(self):
        return "eprvcd " + " ".join(PREFIX + name for name in OUTPUTS) + f" > {VCD}"

    def figures(self, log, data, levels, vdd, first_edge):
        """Monitor figures of a finished run: its log, wrdata columns, the deck's control levels."""
        check_log(log)
        traces = read_vcd(self.vvp.parent / VCD)
        time = data["time"]
        edges = {name: measure.crossings(time, loop.column(data, name), 0.5 * vdd, "rise") for name in ("clk_ref", "clk_div")}
        return monitor_figures(traces, levels, edges["clk_ref"], edges["clk_div"], first_edge, self.reset_release,
                               time[-1])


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


def monitor_figures(traces, levels, ref_edges, div_edges, first_edge, reset_release, stop):
    """Flags, lock and control agreement of the logic over one run, and notes on what could not be counted.

    A run whose logic did not see the analog clocks is refused. The flags are
    counted from the reset's release, because the run starts near lock and
    the monitor can raise none before it declares lock, except ref_lost.
    """
    if reset_release >= first_edge:
        raise CosimError(f"the logic leaves reset at {reset_release * 1e9:.3f} ns, after the first reference edge")
    require_beats(traces["ref_beat"], np.asarray(ref_edges), reset_release, "clk_ref")
    require_beats(traces["div_beat"], np.asarray(div_edges), reset_release, "clk_div")

    figures, notes = {}, []
    unknown = sum(len(traces[name].changes(reset_release, np.nan)) for name in OUTPUTS)
    figures["logic_unknown_outputs"] = unknown

    # controls once the monitor runs
    active = traces["en_gm"].changes(reset_release, 1.0)
    if len(active):
        edges = np.asarray(ref_edges)
        edges = edges[edges > active[0]]
        wrong = np.zeros(len(edges), bool)
        for name in CONTROLS:
            wrong |= traces[name].at(edges) != levels[name]
        figures |= {"monitor_active_ns": (active[0] - first_edge) * 1e9, "control_mismatch_periods": int(wrong.sum()),
                    "control_periods": len(edges)}
    else:
        notes.append("the logic never reached the sampler state, so its controls were not compared")

    # lock and flags
    declared = traces["lock"].changes(reset_release, 1.0)
    if len(declared):
        flags = sum(len(traces[name].changes(reset_release, 1.0)) + len(traces[name].changes(reset_release, np.nan))
                    for name in FLAGS)
        figures |= {"lock_declared_ns": (declared[0] - first_edge) * 1e9,
                    "lock_drops": len(traces["lock"].changes(declared[0], 0.0)),
                    "monitor_locked_ns": (stop - declared[0]) * 1e9,
                    "false_flags": flags,
                    "tune_edge_flags": len(traces["tune_edge"].changes(reset_release, 1.0))}
    else:
        notes.append("the lock monitor never declared lock, so false_flags is not given")
    return figures, notes
