# ============================================================================
# comparator_mismatch.py            Window comparator thresholds over seeds
# ============================================================================
# The window comparator alone, under the mismatch bench's draws and with its
# threshold search. Both latches are searched at the window taps of the kept
# fit's win code at N = 32: vref at its ladder share of vdd, and vhi and vlo
# the fit's half-window either side of it. The bias bench gives vhi - vref
# and vref - vlo within 0.2 mV of each other, so the fit's mean of the two
# stands for both.

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import analysis, blocks, detector_mismatch, loop, ngspice
from .model_bench import children_cpu_min

SEEDS = detector_mismatch.SEEDS
N = detector_mismatch.N


def taps(fit, vdd, n=N):
    """The win code of the fit's loop setting at n and its taps (vhi, vlo) in V."""
    win = analysis.operating_point(fit, n, vdd).win
    vref = blocks.LADDER["vref"] * vdd
    half = fit.windows[win]
    return win, vref + half, vref - half


def search(setup, seed, vhi, vlo):
    """One seed's thresholds (hi, lo) in V; seed 0 is the nominal draw."""
    frozen = detector_mismatch.blocks_for(setup.netlist_text, seed)
    return detector_mismatch.switch_thresholds(setup, frozen, vhi, vlo)


def rows_of(found, vhi, vlo):
    """Each seed's thresholds and offsets from its tap, in mV, from {seed: (hi, lo)} in V."""
    return [{"seed": seed, "threshold_hi_v": hi, "threshold_lo_v": lo,
             "offset_hi_mv": 1e3 * (hi - vhi), "offset_lo_mv": 1e3 * (lo - vlo)}
            for seed, (hi, lo) in sorted(found.items())]


def figures(rows):
    """The nominal draw's offsets and the seeds' mean and sigma of each offset, in mV."""
    nominal = [row for row in rows if row["seed"] == 0]
    seeds = [row for row in rows if row["seed"] != 0]
    if len(nominal) != 1 or len(seeds) < 2:
        raise ValueError("the figures need the nominal draw and at least two seeds")
    found = {}
    for side in ("hi", "lo"):
        values = np.array([row[f"offset_{side}_mv"] for row in seeds])
        if not np.all(np.isfinite(values)):
            raise ValueError(f"a seed's {side} threshold is not a number")
        found |= {f"threshold_{side}_sigma_mv": float(np.std(values, ddof=1)),
                  f"threshold_{side}_mean_mv": float(np.mean(values)),
                  f"offset_{side}_nominal_mv": nominal[0][f"offset_{side}_mv"],
                  f"offset_{side}_worst_mv": float(values[np.argmax(np.abs(values))])}
    return found | {"seeds": len(seeds)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.comparator_mismatch",
                                     description="Window comparator thresholds over the mismatch bench's seeds.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first this many of the fixed seeds")
    parser.add_argument("--workers", type=int, default=1, help="seeds run side by side")
    args = parser.parse_args(argv)
    if not 2 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must lie between 2 and {len(SEEDS)}")

    context = ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS)
    vdd = context.corner.vdd
    try:
        fit = detector_mismatch.kept_fit(context)
    except (FileNotFoundError, ValueError, ngspice.SimulationError) as error:
        sys.exit(f"comparator_mismatch: no kept fit for the taps: {error}")
    win, vhi, vlo = taps(fit, vdd)
    setup = detector_mismatch.Setup(context=context, netlist_text=pathlib.Path(context.netlist).read_text(),
                                    point=None, leak=0.0, ring=None)
    seeds = (0, *SEEDS[:args.seeds])
    try:
        with ThreadPoolExecutor(args.workers) as pool:
            found = dict(zip(seeds, pool.map(lambda seed: search(setup, seed, vhi, vlo), seeds)))
    except ngspice.SimulationError as error:
        sys.exit(f"comparator_mismatch: {error}")

    rows = rows_of(found, vhi, vlo)
    names = list(rows[0])
    table = pathlib.Path(context.folder) / "comparator_mismatch.csv"
    table.write_text(",".join(names) + "\n" + "".join(",".join(f"{row[name]:.6g}" for name in names) + "\n"
                                                       for row in rows))
    for row in rows:
        print("draw " + " ".join(f"{name}={row[name]:.5g}" for name in names))
    results = {"win_code": win, "tap_hi_v": vhi, "tap_lo_v": vlo} | figures(rows)
    results["bench_cpu_min"] = children_cpu_min()
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
