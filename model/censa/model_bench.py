# ============================================================================
# model_bench.py                    Block fits and the loop model at one corner
# ============================================================================

import argparse
import pathlib
import resource

import numpy as np

from . import analysis, blocks, corners, logic_bench, loop, model, ngspice, noise, setting

PERIOD = model.T_REF
MODEL_PERIODS = 100                  # a step that the model does not settle in this many periods fails the bench


def children_cpu_min():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (cpu.ru_utime + cpu.ru_stime) / 60


def cpu_s():
    """CPU seconds of this process and its finished children."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_figures(fit, vdd):
    """The model's rows at this corner, and the operating points behind them."""
    points = analysis.points(fit, vdd)
    responses = [point.response for point in points]
    figures = {"bw_min_mhz": min(r.bandwidth for r in responses) / 1e6,
               "bw_max_mhz": max(r.bandwidth for r in responses) / 1e6,
               "pm_min_deg": min(r.margin for r in responses),
               "crossover_min_mhz": min(r.crossover for r in responses) / 1e6,
               "crossover_max_mhz": max(r.crossover for r in responses) / 1e6,
               "peaking_max_db": max(r.peaking for r in responses),
               "c2_c1_pct": fit.c2_c1_pct,
               "ratio_error_ppm": max(abs(analysis.ratio_error_ppm(fit, point)) for point in points),
               "window_min_ps": min(point.window_ps for point in points),
               "window_max_ps": max(point.window_ps for point in points)}
    for point in points:
        figures |= {f"n{point.n}_band": point.band, f"n{point.n}_gm": point.gm, f"n{point.n}_win": point.win,
                    f"n{point.n}_bw_mhz": point.response.bandwidth / 1e6, f"n{point.n}_pm_deg": point.response.margin}
    p = fit.parameters
    figures["kick_fs"] = float(np.mean(p.detector(32 * model.F_REF).kick)) * 1e15
    figures |= {"helper_leak_na": p.helper.leak * 1e9, "dead_zone_ps": min(p.helper.dead_zone_up, p.helper.dead_zone_dn) * 1e12,
                "gm_ratio_code0": p.gm_ratio[0], "gm_ratio_code1": p.gm_ratio[1], "gm_ratio_code2": p.gm_ratio[2]}
    return figures, points


def model_cases(fit, points, folder):
    """Step responses at N = 24 and 32, and the handover swept across the dead zone at N = 32, written for the datasheet."""
    figures = {}
    for point in (points[0], points[-1]):
        trace = analysis.step(fit, point, periods=120)
        settled = analysis.settled_index(trace.error)
        figures |= {f"n{point.n}_settle_ns": settled * PERIOD * 1e9,
                    f"n{point.n}_overshoot_pct": -trace.error.min() / trace.error[0] * 100}
        np.savetxt(pathlib.Path(folder) / f"model_step_n{point.n}.csv",
                   np.column_stack([trace.time * 1e9, trace.error * 1e12, trace.vctrl]), delimiter=",", fmt="%.6f",
                   header="time_ns,error_ps,vctrl_v", comments="")
    helper = fit.parameters.helper
    reach = max(helper.dead_zone_up, helper.dead_zone_dn) + 150e-12
    rows = analysis.handover(fit, points[-1], np.arange(-reach, reach + 1e-12, 50e-12))
    np.savetxt(pathlib.Path(folder) / "model_handover.csv",
               np.array([(lead * 1e12, error * 1e12, charge * 1e15, locked) for lead, error, charge, locked in rows]),
               delimiter=",", fmt="%.4f", header="lead_ps,final_error_ps,helper_charge_last32_fc,locked", comments="")
    figures |= {"handover_leads": len(rows), "handover_locked": sum(row[3] for row in rows),
                "handover_balanced": sum(1 for row in rows if not row[3] and abs(row[2]) > 0)}
    return figures


def model_bench(context):
    vdd = context.corner.vdd
    fit = blocks.fit(context, sweep_code=lambda n, band: setting.loop_setting(n, band)[0])
    figures, points = model_figures(fit, vdd)
    predicted = analysis.step(fit, points[-1], periods=MODEL_PERIODS)
    figures |= {"model_settle_ns": analysis.settled_index(predicted.error) * PERIOD * 1e9,
                "model_overshoot_pct": -predicted.error.min() / predicted.error[0] * 100}
    figures |= model_cases(fit, points, context.folder)

    # Phase noise and jitter, an estimate from .noise and the ring's impulse
    # sensitivity. The jitter row is judged at the slow corner and printed at
    # the three signed-off corners; the crossings judge the loop's bandwidth,
    # margin and cold start alone, so the estimate and the drift cases are
    # left out there.
    crossing = corners.crossing_of(context.corner)
    if crossing is None:
        start = cpu_s()
        estimate = noise.estimate(context, fit)
        figures |= noise.figures(fit, estimate, vdd) | estimate.figures
        noise.write_spectra(fit, estimate, pathlib.Path(context.folder) / "noise" / "phase_noise.csv", vdd)
        figures["noise_cpu_s"] = cpu_s() - start

    # cold start and drift with censa_ctrl around the model
    figures |= logic_bench.cold_start(fit, vdd, context.corner.name, pathlib.Path(context.folder) / "cold",
                                      drift=crossing is None)
    figures["bench_cpu_min"] = children_cpu_min()
    show(figures)
    if crossing is not None:
        print(f"note: the corner is the crossing {crossing}, where no row takes the noise estimate or the drift "
              f"cases, so they were not run")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.model_bench",
                                     description="Block runs, the model's fit and its figures at one corner.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    model_bench(ngspice.context(args.corner, args.dir, blocks=loop.BLOCKS))


if __name__ == "__main__":
    main()
