# ============================================================================
# loop.py                           Closed-loop decks and their analysis
# ============================================================================

import dataclasses
import pathlib
import re

import numpy as np

from . import measure, ngspice

ROOT = ngspice.ROOT
BLOCKS = ("ref_buffer", "ring_vco", "ss_sampler", "ss_gm", "fll_pfd", "fll_cp", "loop_filter",
          "prescaler23", "swallow_counter", "bias_cgm", "window_comparator", "out_buffer")
NOMINAL_KPD = -14.7           # mV/ps, the transistor detector at typical; by-hand runs only
RECORD = ("clk_ref", "xdut.samp", "xdut.cmp_clk", "xdut.xsamp.iso", "xdut.vhold", "xdut.vref", "xdut.vhi", "xdut.vlo", "vctrl",
          "xdut.ph0", "xdut.ph2", "clk_out", "clk_div", "up", "dn", "win_hi", "win_lo", "tune_hi", "tune_lo", "xdut.xgm.pulse")


@dataclasses.dataclass
class Setup:
    """Conditions of one loop run."""

    swallow: int = 8                 # S, so N = 24 + S
    band: int = 9
    gm: int = 3                      # transconductor slices, gm[1:0]
    win: int = 1                     # lock window taps, win[1:0]
    vctrl: float = 0.329             # preset of both filter nodes
    ring_phase: float = 0.0          # behavioural ring only: start phase in cycles
    ref_delay: float = 1.0e-9        # first reference edge
    ref_edge: float = 50e-12         # reference 0-100% edge through 50 Ohm
    ref_step: float = 0.0            # reference edges this much later from ref_step_period on
    ref_step_period: int = 0
    tstop: float = 450e-9
    tmax: float = 2.5e-12            # largest time step
    record_from: float = 0.0
    uic: bool = True                 # else an operating point with the .ic nodes held
    hold_vctrl: bool = False         # vctrl held by a source, whose current is the charge delivered
    ics: dict = dataclasses.field(default_factory=dict)
    params: dict = dataclasses.field(default_factory=dict)   # {block: {name: value}} for behavioural blocks
    enables: dict = dataclasses.field(default_factory=lambda: {"en_bias": 1, "en_ring": 1, "en_gm": 1, "en_pfd": 1,
                                                               "en_cp": 0, "en_out": 1, "preset": 0})


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def block_text(name, view, params=None):
    """A block's subcircuit: 'transistor' from spice/, 'behavioural' from benches/behavioural/, and any
    other view from benches/behavioural/NAME_VIEW.sp."""
    if view == "transistor":
        path = ROOT / "spice" / f"{name}.sp"
    elif view == "behavioural":
        path = ROOT / "benches" / "behavioural" / f"{name}.sp"
    else:
        path = ROOT / "benches" / "behavioural" / f"{name}_{view}.sp"
    text = path.read_text()
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^(\+.*?\s|\.subckt {name}\s.*?\s){key}=\S+", rf"\g<1>{key}={value}", text)
        if count != 1:
            raise ValueError(f"{name} has no parameter {key} to set")
    return text


def without(text, names):
    """A netlist with the named top subcircuits taken out, so that other views can stand in."""
    for name in names:
        text, count = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
        if count != 1:
            raise ValueError(f"the netlist under test holds {count} definitions of {name}")
    return text


def levels(setup):
    """Level of each analog control of the deck, 0 or 1, by net name."""
    bits = {f"band{bit}": (setup.band >> bit) & 1 for bit in range(4)} | {f"s{bit}": (setup.swallow >> bit) & 1 for bit in range(4)}
    bits |= {f"gm{bit}": (setup.gm >> bit) & 1 for bit in range(2)} | {f"win{bit}": (setup.win >> bit) & 1 for bit in range(2)}
    return bits | setup.enables


def reference(setup):
    """The reference source: a pulse train, or with a phase step, its edges written out one by one."""
    edge, period, vdd = setup.ref_edge, 4e-9, "{vdd}"
    if not setup.ref_step:
        return f"Vsrc src 0 PULSE(0 {vdd} {setup.ref_delay} {edge} {edge} {2e-9 - edge} 4e-9)"
    if not 0 < setup.ref_step < period / 2 - edge or setup.ref_step_period < 1:
        raise ValueError(f"a reference step of {setup.ref_step * 1e12:g} ps from period {setup.ref_step_period} "
                         f"cannot be placed")
    points = ["0 0"]
    for index in range(int((setup.tstop - setup.ref_delay) / period) + 2):
        start = setup.ref_delay + index * period + (setup.ref_step if index >= setup.ref_step_period else 0.0)
        points += [f"{start:.12g} 0", f"{start + edge:.12g} {vdd}",
                   f"{start + period / 2:.12g} {vdd}", f"{start + period / 2 + edge:.12g} 0"]
    return "Vsrc src 0 PWL(" + "\n+ ".join(" ".join(points[at:at + 8]) for at in range(0, len(points), 8)) + ")"


def deck(views, setup, header, netlist=None, data="loop.data", logic=None):
    """A whole-loop deck. views maps each block to 'transistor', 'behavioural' or another view of block_text.

    Transistor blocks come from netlist (signoff's cells) where one is given,
    else from spice/. logic, a compiled cosim.Logic, places the control logic
    on the analog outputs and lets it drive the controls through the same
    1k resistors that the sources use otherwise.
    """
    lines = ["* CENSA closed loop", f'.include "{header}"']
    behavioural = [name for name in BLOCKS if views.get(name, "transistor") != "transistor"]
    if netlist:
        lines.append(without(pathlib.Path(netlist).read_text(), behavioural))
    for name in BLOCKS:
        if name in behavioural or not netlist:
            lines.append(block_text(name, views.get(name, "transistor"), setup.params.get(name)))
    lines.append((ROOT / "spice" / "censa_analog.sp").read_text())

    lines += ["Vdd vdd 0 {vdd}", reference(setup), "Rsrc src ref_in 50"]
    controls = levels(setup)
    for name, level in controls.items():
        if not logic:
            lines.append(f"V{name} l_{name} 0 {{{level}*vdd}}")
        lines.append(f"R{name} l_{name} {name} 1k")
    lines += ["Xdut vdd 0 ref_in band3 band2 band1 band0 s3 s2 s1 s0 en_bias en_ring en_gm en_pfd en_cp en_out preset",
              "+ gm1 gm0 win1 win0 clk_ref clk_div up dn win_hi win_lo tune_hi tune_lo vctrl clk_out censa_analog",
              "Cload clk_out 0 30f"]
    if logic:
        lines.append(logic.netlist(setup.tmax, controls))
    currents = "i(vdd)"
    if setup.hold_vctrl:
        lines.append(f"Vhold vctrl 0 {setup.vctrl}")
        currents += " i(vhold)"
    ics = {"vctrl": setup.vctrl, "xdut.xfilt.nc1": setup.vctrl} | setup.ics
    if views.get("ring_vco") == "behavioural":
        ics["xdut.xring.phase"] = setup.ring_phase
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in ics.items()))
    vectors = " ".join(f"v({name})" for name in RECORD)
    # The helper PFD holds stacked nodes between two off devices in reset; the
    # shunts keep those nodes defined, which the transient needs near lock.
    lines += [".option method=trap reltol=1e-3 rshunt=1e10",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"save {vectors} {currents}",
              f"tran 1p {setup.tstop} {setup.record_from} {setup.tmax}" + " uic" * setup.uic,
              f"wrdata {data} {vectors} {currents}",
              *([logic.control()] if logic else []),
              "rusage totiter traniter tranpoints trantime",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Samples:
    """One entry for each reference period."""

    time: np.ndarray          # sampling instants (samp falling through vdd/2)
    held_mv: np.ndarray       # vhold - vref where the window comparator judges it
    error_ps: np.ndarray      # held_mv referred to time by the detector gain
    vctrl: np.ndarray


def column(data, name):
    for key in (f"v({name})", name):
        if key in data:
            return data[key]
    raise KeyError(f"the run recorded no {name}")


def samples(data, vdd, kpd_mv_ps):
    """Sampled phase error of each reference period.

    The held value is read where cmp_clk rises, which is where the window
    comparator judges it. It is referred to time by the detector gain, which
    the caller measures by moving the reference edge with the loop open.
    """
    time = data["time"]
    vhold, vref, vctrl = (column(data, name) for name in ("xdut.vhold", "xdut.vref", "vctrl"))
    instants = measure.crossings(time, column(data, "xdut.samp"), 0.5 * vdd, "fall")
    judged = measure.crossings(time, column(data, "xdut.cmp_clk"), 0.5 * vdd, "rise")
    rows = []
    for period, instant in enumerate(instants):
        later = judged[judged > instant]
        if not len(later) or later[0] - instant > 2e-9:
            # Only the first period may go unjudged, while the ring and the flop chain start
            if period == 0:
                continue
            raise ValueError(f"reference period {period} (sampled at {instant * 1e9:.3f} ns) has no cmp_clk rise within 2 ns")
        held = (np.interp(later[0], time, vhold) - np.interp(later[0], time, vref)) * 1e3
        rows.append((instant, held, held / kpd_mv_ps, np.interp(instant, time, vctrl)))
    if not rows:
        raise ValueError("no reference period was sampled and judged")
    return Samples(*np.array(rows).T)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m censa.loop", description="Run the closed loop with a mix of block views.")
    parser.add_argument("--transistor", default="", help="blocks as transistors, comma-separated (all = every block)")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--tstop", type=float, default=450e-9)
    parser.add_argument("--phase", type=float, default=0.0, help="behavioural ring start phase, cycles")
    parser.add_argument("--vctrl", type=float, default=0.329)
    parser.add_argument("--band", type=int, default=9)
    args = parser.parse_args(argv)

    chosen = BLOCKS if args.transistor == "all" else [name for name in args.transistor.split(",") if name]
    views = {name: "transistor" if name in chosen else "behavioural" for name in BLOCKS}
    folder = pathlib.Path(args.dir)
    context = ngspice.context(args.corner, folder)
    setup = Setup(band=args.band, vctrl=args.vctrl, ring_phase=args.phase, tstop=args.tstop)
    text = deck(views, setup, context.header)
    log = ngspice.run(text, folder, "loop")
    data = ngspice.read_wrdata(folder / "loop.data")
    table = samples(data, context.corner.vdd, NOMINAL_KPD)
    for instant, held, vctrl in zip(table.time, table.held_mv, table.vctrl):
        print(f"{instant * 1e9:9.3f} ns  held {held:8.2f} mV  vctrl {vctrl:.5f} V")
    print(log[log.find("Total iterations"):] if "Total iterations" in log else "")


if __name__ == "__main__":
    main()
