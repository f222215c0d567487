# ============================================================================
# logic_bench.py                    censa_ctrl around the loop model
# ============================================================================

import argparse
import json
import os
import pathlib
import resource
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

from . import ngspice, snapshot

ROOT = ngspice.ROOT
RTL = ("sync2", "reset_sync", "cdc_bundle", "sliding_count", "pulse_catch", "divider_count", "loop_table",
       "band_search", "handover", "lock_monitor", "selftest", "sequencer", "regs", "censa_ctrl")
CASES_MODULE = "logic_cases"
WORKERS = 4                          # simulators at once, one case list each


class BenchError(RuntimeError):
    pass


def sources():
    return [ROOT / "rtl" / f"{name}.sv" for name in RTL]


def build(folder):
    """censa_ctrl compiled for Icarus under cocotb, in a folder of its own."""
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not on PATH")
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="censa_ctrl", build_args=["-g2012"], timescale=("1ps", "1ps"),
                 build_dir=pathlib.Path(folder) / "sim_build", always=True, log_file=pathlib.Path(folder) / "build.log")
    return runner


def run_cases(folder, name, cases, fits, extra=None):
    """One simulator over a list of cases, in a process of its own; the result lines it wrote."""
    folder = pathlib.Path(folder)
    runner = build(folder / name)
    results = folder / f"{name}.jsonl"
    results.unlink(missing_ok=True)
    env = {"CENSA_CASES": ",".join(cases), "CENSA_RESULTS": str(results), "CENSA_FITS": str(fits),
           "CENSA_FOLDER": str(folder), "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(ROOT / "tb")])}
    env |= extra or {}
    runner.test(test_module=CASES_MODULE, hdl_toplevel="censa_ctrl", test_dir=ROOT / "tb",
                build_dir=folder / name / "sim_build", results_xml=str(folder / f"{name}.xml"), extra_env=env,
                seed=1729, log_file=folder / f"{name}.log")
    if not results.exists():
        raise BenchError(f"the simulator over {name} wrote no results (see {folder / f'{name}.log'})")
    found = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    missing = sorted(set(cases) - {row["case"] for row in found})
    if missing:
        raise BenchError(f"cases with no result: {', '.join(missing)} (see {folder / f'{name}.log'})")
    return found


def check_fits(fits, root=ROOT):
    """Refuse kept fits that carry no netlist digest or one that the netlists in spice/ no longer match."""
    paths = sorted(pathlib.Path(fits).glob("*.json"))
    if not paths:
        raise BenchError(f"no model fits in {fits}")
    current = snapshot.netlist_digest(root)
    for path in paths:
        data = json.loads(path.read_text())
        kept = data.get("netlist", {}).get("sha256")
        if not kept:
            raise BenchError(f"{path} carries no netlist digest; make fits writes one")
        if kept != current:
            raise BenchError(f"{path} was made from other netlists than those in {pathlib.Path(root) / 'spice'} "
                             f"(sha256 {kept[:12]} against {current[:12]}); make fits again")


def run_all(folder, cases, fits, workers=WORKERS, extra=None):
    check_fits(fits)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lists = [cases[k::workers] for k in range(workers) if cases[k::workers]]
    with ProcessPoolExecutor(len(lists)) as pool:
        jobs = [pool.submit(run_cases, folder, f"part{k}", part, fits, extra) for k, part in enumerate(lists)]
        rows = [row for job in jobs for row in job.result()]
    order = {case: k for k, case in enumerate(cases)}
    return sorted(rows, key=lambda row: order[row["case"]])


def reset_test(folder, files=None, episodes=None):
    """The Icarus reset test under random register traffic; its samples, x_outputs and reset_mismatches."""
    folder = pathlib.Path(folder)
    binary = folder / "reset_test.vvp"
    options = ["-P", f"reset_test.EPISODES={episodes}"] if episodes else []
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_test", *options,
                               "-o", str(binary), str(ROOT / "tb" / "reset_test.sv"), *map(str, files or sources())],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError("the reset test did not compile: " + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"the reset test exited with {run.returncode} (see {folder / 'reset_test.log'})")
    return reset_figures(run.stdout)


def reset_figures(text):
    """samples, x_outputs and reset_mismatches from the reset test's log, each printed exactly once."""
    figures = {}
    for name in ("samples", "x_outputs", "reset_mismatches"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(found) != 1:
            raise BenchError(f"the reset test printed {len(found)} lines of {name}, not one")
        figures[name] = int(found[0])
    if figures["samples"] <= 0:
        raise BenchError("the reset test checked no samples")
    return figures


def case_names():
    """The logic bench's cases; the drift cases belong to the model bench, and the harness's own to the tests."""
    sys.path.insert(0, str(ROOT / "tb"))
    import logic_cases

    return [name for name in logic_cases.case_table() if not name.startswith(("drift_", "harness_"))]


def cold_cases(corner, drift=True):
    """The model bench's case names: a cold start at each N = 24 to 32 and, with drift, the two drift cases."""
    return [f"cold_{corner}_n{n}" for n in range(24, 33)] + [f"drift_{corner}_{side}" for side in ("up", "down")] * drift


def cold_start(fit, vdd, corner, folder, drift=True):
    """The model bench's cold starts at N = 24 to 32 and, with drift, its drift cases, with this corner's fit.

    Returns the figures; the case rows go to cases.json in folder.
    """
    folder = pathlib.Path(folder)
    fits = folder / "fits"
    fits.mkdir(parents=True, exist_ok=True)
    snapshot.save(fit, corner, vdd, fits / f"{corner}.json")
    cases = cold_cases(corner, drift)
    rows = run_all(folder, cases, fits, extra={"CENSA_CORNERS": corner})
    for row in rows:
        print(f"case {row['case']}: {'pass' if row['pass'] else 'FAIL'}  {row.get('note', '')}")
    (folder / "cases.json").write_text(json.dumps(rows, indent=1) + "\n")
    found = {"cold_failures": sum(1 for row in rows if not row["pass"])}
    cold = [row for row in rows if row["case"].startswith("cold_")]
    if cold and all("cold_lock_us" in row for row in cold):
        found["cold_lock_us"] = max(row["cold_lock_us"] for row in cold)
    for row in cold:
        if "cold_lock_us" in row:
            found[f"n{row['case'].rsplit('_n', 1)[1]}_cold_lock_us"] = row["cold_lock_us"]
    for row in rows:
        if row["case"].startswith("drift_") and "drift_held_pct" in row:
            side = row["case"].rsplit("_", 1)[1]
            found |= {f"drift_{side}_held_pct": row["drift_held_pct"], f"drift_{side}_lost": row["drift_lost"],
                      f"drift_{side}_flag_pct": row["tune_flag_pct"]}
    return found


def figures(rows):
    """The bench's figures over its cases. A figure whose cases all failed is left out, so its row fails."""
    found = {"failures": sum(1 for row in rows if not row["pass"]),
             "cases": len(rows),
             "cal_fail_cases": sum(1 for row in rows if row["case"].startswith("cal_fail") and row.get("cal_fail") == 1)}
    for name in ("ref_loss_cycles", "wrong_band_cycles"):
        values = [row[name] for row in rows if name in row]
        if values:
            found[name] = max(values)
    for corner in ("typical", "slow", "fast"):
        values = [row["cold_lock_us"] for row in rows if row["case"].startswith(f"cold_{corner}_") and "cold_lock_us" in row]
        if values:
            found[f"cold_lock_us_{corner}"] = max(values)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.logic_bench", description="censa_ctrl around the loop model.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--fits", default=str(ROOT / "model" / "censa" / "fits"), help="folder of kept model fits")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    cases = args.case or case_names()
    try:
        rows = run_all(folder, cases, pathlib.Path(args.fits).resolve(), args.workers)
        found = figures(rows)
        if not args.case:
            found |= reset_test(folder)
    except BenchError as error:
        print(f"logic bench refused: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"case {row['case']}: {'pass' if row['pass'] else 'FAIL'}  {row.get('note', '')}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["bench_cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    (folder / "cases.json").write_text(json.dumps(rows, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
