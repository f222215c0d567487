# ============================================================================
# swap.py                           Behavioural loop, then blocks swapped in
# ============================================================================

import argparse
import json
import pathlib

import numpy as np

from . import loop, ngspice

ORDER = ("ref_buffer", "loop_filter", "out_buffer", "ss_sampler", "ss_gm", "bias_cgm", "window_comparator",
         "fll_pfd", "fll_cp", "prescaler23", "swallow_counter", "ring_vco")


def run_step(folder, corner, transistors, setup):
    views = {name: "transistor" if name in transistors else "behavioural" for name in loop.BLOCKS}
    context = ngspice.context(corner, folder)
    log = ngspice.run(loop.deck(views, setup, context.header), folder, "loop")
    data = ngspice.read_wrdata(pathlib.Path(folder) / "loop.data")
    table = loop.samples(data, context.corner.vdd, loop.NOMINAL_KPD)
    final = table.held_mv[-16:]
    return {"transistors": list(transistors), "held_max_mv": float(np.max(np.abs(final))),
            "held_first_mv": float(table.held_mv[0]), "vctrl_final": float(table.vctrl[-1]),
            "vctrl_step_uv": float(np.ptp(table.vctrl[-16:]) * 1e6),
            "cpu_s": round(analysis_seconds(log), 1)}


def analysis_seconds(log):
    """CPU time of the transient as ngspice reports it."""
    for line in log.splitlines():
        if line.strip().lower().startswith("transient analysis time"):
            return float(line.split("=")[1])
    raise ngspice.SimulationError("the log gives no transient analysis time")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.swap")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--steps", type=int, default=len(ORDER), help="how many blocks of the order to swap in")
    parser.add_argument("--only", type=int, help="run only this step (0 = all behavioural)")
    parser.add_argument("--tstop", type=float, default=300e-9)
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--vctrl", type=float, default=0.325)
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir)
    steps = [args.only] if args.only is not None else range(args.steps + 1)
    record = folder / "swap.json"
    results = json.loads(record.read_text()) if record.is_file() else {}
    for step in steps:
        setup = loop.Setup(vctrl=args.vctrl, ring_phase=args.phase, tstop=args.tstop)
        result = run_step(folder / f"step{step:02d}", args.corner, ORDER[:step], setup)
        results[str(step)] = result
        swapped = ORDER[step - 1] if step else "none (behavioural)"
        print(f"step {step:2d}  swapped {swapped:<20} held over last 16 {result['held_max_mv']:7.2f} mV  "
              f"first {result['held_first_mv']:7.1f} mV  vctrl p-p {result['vctrl_step_uv']:7.1f} uV  cpu {result['cpu_s']} s", flush=True)
        record.write_text(json.dumps(results, indent=1, sort_keys=True))


if __name__ == "__main__":
    main()
