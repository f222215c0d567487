# ============================================================================
# ring_bench.py                     Tuning curves of every ring band
# ============================================================================

import argparse
import csv
import pathlib
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bands, measure, ngspice

BANDS = tuple(range(16))
VCTRL = (0.15, 0.2375, 0.325, 0.4125, 0.5)

# Schedule of one band, in periods of its slowest point
STARTUP = 1.5
DWELL   = 3.3
RAMP    = 10e-12

# Edges are counted from this long after each vctrl step
SETTLE  = 15e-12

PROBE_STOP = 1.4e-9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The next stages are stand-ins: ph0 clocks the sampler's isolation inverter
# and the transconductor's pulse counter, ph1 the output buffer and ph2 the
# prescaler.

CIRCUIT = """\
.subckt ring_load a y vdd vss nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin={nfin} asej={nfin*1.2e-15} adej={nfin*1.2e-15} psej={nfin*88n} pdej={nfin*88n}
Nn y a vss vss nmos_rvt l=20n nfin={nfin} asej={nfin*1.2e-15} adej={nfin*1.2e-15} psej={nfin*88n} pdej={nfin*88n}
Cw_y y vss {wire_cap}
.ends ring_load

Vdd    vdd     0  {vdd}
Vload  vload   0  {vdd}
* vctrl through 100 Ohm: with the source straight on the fine-tune gates, a
* vctrl step stopped slow_passive_lo with a time step too small on the
* source's branch. 100 Ohm on a few fF settles well inside SETTLE.
Vctrl  vctrl_src 0  pwl(0 0.15 1n 0.15)
Rctrl  vctrl_src vctrl 100

Ven    en_in   0  pwl(0 0 20p 0 50p {vdd})
Ren    en_in   en 1k
Vband3 band3_in 0 0
Vband2 band2_in 0 0
Vband1 band1_in 0 0
Vband0 band0_in 0 0
Rband3 band3_in band3 1k
Rband2 band2_in band2 1k
Rband1 band1_in band1 1k
Rband0 band0_in band0 1k

Xring  vdd 0 vctrl band3 band2 band1 band0 en ph0 ph1 ph2 ring_vco
Xiso   ph0 iso     vload 0 ring_load nfin=2
Xcount ph0 count   vload 0 ring_load nfin=2
Xout   ph1 out_in  vload 0 ring_load nfin=4
Xpre   ph2 pre_clk vload 0 ring_load nfin=3

* The operating point starts from the stopped state. With en soft behind 1 kOhm,
* Newton closes the ring's loop and fails at the fast corner.
.ic v(xring.ring0)={vdd} v(xring.ring1)=0 v(xring.ring2)={vdd}
"""


def deck(context, runs):
    """One ngspice run holding a transient for every (band, vctrl breakpoints, stop, file)."""
    vdd = context.corner.vdd
    lines = ["* ring tuning curves", context.includes(), ".options method=trap", CIRCUIT, ".control",
             "set wr_singlescale", "set wr_vecnames"]
    for band, points, stop, name in runs:
        lines += [f"alter Vband{bit} dc={vdd * ((band >> bit) & 1)}" for bit in (3, 2, 1, 0)]
        lines.append("alter @Vctrl[pwl] = [ " + " ".join(f"{time:.4e} {value}" for time, value in points) + " ]")
        lines += [f"tran 1p {stop:.4e} 0 1p", f"wrdata {name} v(ph0)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rising_edges(path, vdd):
    wave = ngspice.read_wrdata(path)
    return measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2, "rise")


def window_frequency(edges, start, stop, label):
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) < 3:
        raise ngspice.SimulationError(f"{label}: {len(inside)} ph0 edges between {start:.3e} and {stop:.3e} s")
    return measure.frequency(inside)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def probe(context):
    """Frequency of bands 0 and 15 at the lowest vctrl, to size each band's schedule."""
    folder = context.folder
    runs = [(band, [(0, VCTRL[0]), (PROBE_STOP, VCTRL[0])], PROBE_STOP, f"probe_{band:02d}.txt") for band in (0, 15)]
    ngspice.run(deck(context, runs), folder, "ring_probe")
    found = {}
    for band, _, _, name in runs:
        # The first edge belongs to the start-up
        edges = rising_edges(folder / name, context.corner.vdd)[1:]
        if len(edges) < 3:
            raise ngspice.SimulationError(f"probe band {band}: the ring gave {len(edges)} edges after start-up")
        found[band] = measure.frequency(edges)
    return found


def schedule(f_slowest):
    """vctrl breakpoints, level windows and stop time for a band whose lowest frequency is f_slowest."""
    period = 1 / f_slowest
    start = STARTUP * period
    points, windows = [(0, VCTRL[0])], []
    for index, level in enumerate(VCTRL):
        begin = start + index * DWELL * period
        if index:
            points += [(begin, VCTRL[index - 1]), (begin + RAMP, level)]
        windows.append((begin + RAMP + SETTLE if index else begin, begin + DWELL * period))
    stop = start + len(VCTRL) * DWELL * period
    points.append((stop, VCTRL[-1]))
    return points, windows, stop


def curves(context, found, decks=4):
    """Frequency at every band and vctrl in VCTRL, from decks runs side by side, each with every decks-th band."""
    folder = context.folder
    ratio = found[15] / found[0]
    plans, runs = {}, []
    for band in BANDS:
        # Leave room for a band that falls below the geometric line
        f_slowest = 0.95 * found[0] * ratio ** (band / 15)
        points, windows, stop = schedule(f_slowest)
        name = f"band_{band:02d}.txt"
        plans[band] = (windows, name)
        runs.append((band, points, stop, name))
    with ThreadPoolExecutor(decks) as pool:
        jobs = [pool.submit(ngspice.run, deck(context, runs[part::decks]), folder, f"ring_curves{part}")
                for part in range(decks)]
        for job in jobs:
            job.result()

    table = {}
    for band, (windows, name) in plans.items():
        edges = rising_edges(folder / name, context.corner.vdd)
        table[band] = (np.array(VCTRL), np.array([window_frequency(edges, start, stop, f"band {band} vctrl {level}")
                                                  for (start, stop), level in zip(windows, VCTRL)]))
    return table


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gains(table):
    """K_vco/f per volt on every segment of every curve, and K_vco at the point nearest 8 GHz."""
    relative = []
    nearest, distance = None, np.inf
    for band, (vctrl, freq) in table.items():
        slope = np.diff(freq) / np.diff(vctrl)
        middle = (freq[1:] + freq[:-1]) / 2
        relative += list(slope / middle)
        for k in range(len(slope)):
            if abs(middle[k] - 8e9) < distance:
                distance = abs(middle[k] - 8e9)
                nearest = (band, (vctrl[k] + vctrl[k + 1]) / 2, slope[k])
    return min(relative), max(relative), nearest


def write_csv(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl", "f_hz"])
        for band, (vctrl, freq) in table.items():
            for value, f in zip(vctrl, freq):
                writer.writerow([band, f"{value:.4f}", f"{f:.6e}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.ring_bench", description="Tuning curves of all ring bands.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", help="run folder (default build/runs/ring/CORNER)")
    args = parser.parse_args(argv)
    folder = args.dir or ngspice.ROOT / "build" / "runs" / "ring" / args.corner
    context = ngspice.context(args.corner, folder, blocks=["ring_vco"])

    table = curves(context, probe(context))
    write_csv(pathlib.Path(context.folder) / "ring_curves.csv", table)
    reach = bands.coverage(table)
    low, high, (band, vctrl, kvco) = gains(table)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"f_low_ghz = {reach.f_low_hz / 1e9:.4f}")
    print(f"f_high_ghz = {reach.f_high_hz / 1e9:.4f}")
    print(f"overlap_min_pct = {reach.overlap_min_pct:.2f}")
    print(f"worst_pair_band = {reach.worst_pair[0]}")
    print(f"gaps = {len(reach.gaps_hz)}")
    print(f"misordered = {len(reach.misordered)}")
    print(f"kvco_rel_min_per_v = {low:.4f}")
    print(f"kvco_rel_max_per_v = {high:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kvco_band = {band}")
    print(f"kvco_vctrl = {vctrl:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
