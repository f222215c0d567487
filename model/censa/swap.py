# ============================================================================
# swap.py                           Behavioural loop, then blocks swapped in
# ============================================================================

import argparse
import dataclasses
import json
import pathlib

import numpy as np

from . import blocks, loop, loop_bench, ngspice

ORDER = ("ref_buffer", "loop_filter", "out_buffer", "ss_sampler", "ss_gm", "bias_cgm", "window_comparator",
         "fll_pfd", "fll_cp", "prescaler23", "swallow_counter", "ring_vco")
START_ERROR_PS = 3.0
LENGTH = 60e-9
BEHAVIOURAL_VCTRL = 0.325            # the behavioural ring's band 9 runs at 8 GHz here


def run_step(context, step):
    transistors = ORDER[:step]
    views = {name: "transistor" if name in transistors else "behavioural" for name in loop.BLOCKS}
    vdd = context.corner.vdd
    band, vctrl = 9, BEHAVIOURAL_VCTRL
    ics = loop_bench.start_ics(vdd, views["ring_vco"] == "transistor")
    if views["ss_gm"] == "behavioural":
        ics.pop(blocks.REPLICA)
    if views["ring_vco"] == "transistor":
        band = loop_bench.band_search(context)
        vctrl, _ = loop_bench.operating_point(context, band)
    setup = loop.Setup(swallow=loop_bench.SWALLOW, band=band, vctrl=vctrl, ref_delay=loop_bench.FIRST_EDGE, ics=ics,
                       enables=dict(loop_bench.CLOSED))
    setup, kpd, lag = loop_bench.align(context, views, setup, START_ERROR_PS)
    run = loop_bench.simulate(context, "closed", views, dataclasses.replace(setup, tstop=setup.ref_delay + LENGTH))
    table = loop.samples(run.data, vdd, kpd)
    return {"transistors": list(transistors), "kpd_mv_ps": float(kpd), "first_error_ps": float(table.error_ps[0]),
            "final_error_ps": float(np.max(np.abs(table.error_ps[-8:]))), "vctrl_final": float(table.vctrl[-1]),
            "analysis_s": round(run.wall_s, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.swap")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--steps", default=f"0-{len(ORDER)}", help="steps to run, such as 0-12 or 7")
    args = parser.parse_args(argv)

    first, _, last = args.steps.partition("-")
    folder = pathlib.Path(args.dir)
    record = folder / "swap.json"
    results = json.loads(record.read_text()) if record.is_file() else {}
    for step in range(int(first), int(last or first) + 1):
        context = ngspice.context(args.corner, folder / f"step{step:02d}", blocks=loop.BLOCKS)
        result = run_step(context, step)
        results[str(step)] = result
        swapped = ORDER[step - 1] if step else "none (all behavioural)"
        print(f"step {step:2d}  swapped {swapped:<22} first {result['first_error_ps']:6.2f} ps  "
              f"last 8 within {result['final_error_ps']:6.3f} ps  K_pd {result['kpd_mv_ps']:5.1f} mV/ps  "
              f"analysis {result['analysis_s']} s", flush=True)
        record.write_text(json.dumps(results, indent=1, sort_keys=True))


if __name__ == "__main__":
    main()
