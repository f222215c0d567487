# ============================================================================
# gm_check.py                       Transconductor codes against the kept fit
# ============================================================================
# The four code runs of the model's fit (blocks.codes: sampler, transconductor
# and bias with ph0 driven at 8 GHz, 13 ns each) are made again at one corner,
# and each code's charge per volt of held error is compared with the kept
# fit of that corner. The model, the loop setting table and the logic bench
# rest on those figures, so a netlist whose transconductor has moved from
# them by more than TOLERANCE fails here in about a minute, where the loop
# bandwidth rows would need the detector sweeps at every corner.

import argparse
import sys

from . import blocks, loop, model, ngspice, snapshot

# The kept fit and these runs are the same deck, so on the same netlists they
# agree to rounding; 15% stays well inside the 1.4 to 1.6 between adjacent
# codes, so a moved transconductor is not taken for its neighbouring code.
TOLERANCE = 0.15


def compare(found, kept, tolerance=TOLERANCE):
    """Rows (code, found C/V, kept C/V, relative difference, within) for each gm code."""
    rows = []
    for code in sorted(kept):
        difference = found[code] / kept[code] - 1
        rows.append((code, found[code], kept[code], difference, abs(difference) <= tolerance))
    return rows


def kept_charge(corner, folder=snapshot.FOLDER):
    """Charge per volt of each gm code in the kept fit of a corner, C/V."""
    fit, _ = snapshot.load(corner, folder)
    return dict(fit.charge_per_volt)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.gm_check",
                                     description="The transconductor's charge per volt at each gm code against the kept fit.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    context = ngspice.context(args.corner, args.dir or ngspice.ROOT / "build" / "runs" / "gm_check" / args.corner,
                              blocks=loop.BLOCKS)
    kept = kept_charge(context.corner.name)
    _, found, _, _ = blocks.codes(context, 32 * model.F_REF)
    rows = compare(found, kept)
    for code, value, reference, difference, within in rows:
        print(f"charge_per_volt_code{code}_fc = {value * 1e15:.4f}  (kept {reference * 1e15:.4f}, "
              f"{difference * 100:+.1f}%{'' if within else ', outside'})")
    off = [row[0] for row in rows if not row[4]]
    if off:
        print(f"FAIL: transconductor charge per volt off the kept fit by more than {TOLERANCE:.0%} at codes "
              f"{', '.join(map(str, off))}")
        return 1
    print(f"PASS: every gm code within {TOLERANCE:.0%} of the kept fit of {context.corner.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
