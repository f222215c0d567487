# ============================================================================
# loop_table.py                     Loop setting table from the corners
# ============================================================================

import argparse
import math
import pathlib
from concurrent.futures import ProcessPoolExecutor

from . import analysis, blocks, corners, loop, ngspice, setting

CORNERS = ("typical", "slow", "fast")
TARGET_BANDWIDTH = 10e6              # log middle of 5 to 20 MHz
TARGET_WINDOW_PS = 6.0
DISTANCES = range(-8, 9)
OUTPUT = pathlib.Path(__file__).with_name("loop_setting.py")


def corner_fit(name, folder):
    context = ngspice.context(name, pathlib.Path(folder) / name, blocks=loop.BLOCKS)
    return blocks.fit(context)


def choose(evidence, score):
    """For every N and distance, the code whose worst score over that N and distance's cases is least.

    A distance that no corner reached at that N takes the nearest one that
    did, so the crossings between the corners fall on the table too.
    """
    chosen = {}
    for n in sorted({row["n"] for row in evidence}):
        seen = {}
        for distance in sorted({row["distance"] for row in evidence if row["n"] == n}):
            cases = [row for row in evidence if row["n"] == n and row["distance"] == distance]
            seen[distance] = min(range(4), key=lambda code: max(score(row, code) for row in cases))
        chosen[n] = {distance: seen[min(seen, key=lambda s: (abs(s - distance), s))] for distance in DISTANCES}
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m censa.loop_table",
                                     description="Fit the model at the corners and write the loop setting table.")
    parser.add_argument("--dir", default=str(ngspice.ROOT / "build" / "runs" / "table"))
    args = parser.parse_args(argv)

    with ProcessPoolExecutor(len(CORNERS)) as pool:
        fits = dict(zip(CORNERS, pool.map(corner_fit, CORNERS, [args.dir] * len(CORNERS))))

    typical = fits["typical"]
    vdd = {name: corners.by_name(name).vdd for name in CORNERS}
    band_typical = {n: setting.calibrated_band(typical.parameters.ring, n, typical.tune_taps, vdd=vdd["typical"])[0]
                    for n in range(setting.LOWEST_N, setting.HIGHEST_N + 1)}

    evidence = []
    for name, fit in fits.items():
        for n in band_typical:
            band, vctrl = setting.calibrated_band(fit.parameters.ring, n, fit.tune_taps, vdd=vdd[name])
            row = {"corner": name, "n": n, "band": band, "distance": band - band_typical[n], "bandwidth": {}, "window": {}}
            for code in range(4):
                _, _, kpd, response = analysis.linear(fit, n, band, vctrl, code)
                row["bandwidth"][code] = response.bandwidth
                row["window"][code] = fit.windows[code] * 1e3 / abs(kpd)
            evidence.append(row)

    gm = choose(evidence, lambda row, code: abs(math.log(row["bandwidth"][code] / TARGET_BANDWIDTH)))
    win = choose(evidence, lambda row, code: abs(math.log(row["window"][code] / TARGET_WINDOW_PS)))

    lines = ["# " + "=" * 76,
             "# loop_setting.py                  Loop setting table (generated)",
             "# " + "=" * 76,
             "# Written by python3 -m censa.loop_table from model fits at " + ", ".join(CORNERS) + ".",
             "# Edit the generator, not this file.",
             "",
             "# Evidence: corner, N, band, distance, bandwidth in MHz by gm code 0..3, half-window in ps by win code 0..3"]
    for row in evidence:
        lines.append(f"#   {row['corner']:8s} {row['n']:2d} {row['band']:2d} {row['distance']:+d}  "
                     + " ".join(f"{row['bandwidth'][code] / 1e6:6.2f}" for code in range(4)) + "   "
                     + " ".join(f"{row['window'][code]:5.2f}" for code in range(4)))
    lines += ["", "BAND_TYPICAL = {" + ", ".join(f"{n}: {band}" for n, band in band_typical.items()) + "}",
              "", "# gm and win codes by N, then by the band's distance from BAND_TYPICAL[N]", "GM_CODE = {"]
    lines += [f"    {n}: {{" + ", ".join(f"{d}: {code}" for d, code in gm[n].items()) + "}," for n in gm]
    lines += ["}", "WIN_CODE = {"]
    lines += [f"    {n}: {{" + ", ".join(f"{d}: {code}" for d, code in win[n].items()) + "}," for n in win]
    lines += ["}", ""]
    OUTPUT.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
