# ============================================================================
# snapshot.py                       Model fits kept as files
# ============================================================================
# The logic bench closes the loop around the model at typical, slow and fast
# without rerunning the block benches, so the fits that the model bench makes
# are kept in model/censa/fits/<corner>.json. Each file is written by
#     python3 -m censa.snapshot
# and names that command and its corner inside. Edit the generator, not the
# files. Each file also carries the SHA-256 of the netlists that its fit was
# made from, so that a bench can refuse a fit whose circuit has changed since,
# and that of each block, so that a bench which simulates some blocks itself
# can hold the fit to the others alone.

import argparse
import dataclasses
import hashlib
import json
import pathlib
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import blocks, loop, model, ngspice, setting

CORNERS = ("typical", "slow", "fast")
FOLDER = pathlib.Path(__file__).with_name("fits")
GENERATOR = "python3 -m censa.snapshot"
STAMPER = GENERATOR + " --stamp"


def block_texts(root=ngspice.ROOT):
    """Each block's netlist as ngspice.context puts it into cells.spice, in that order."""
    return {name: (pathlib.Path(root) / "spice" / f"{name}.sp").read_text() + "\n" for name in loop.BLOCKS}


def netlist_digest(root=ngspice.ROOT):
    """SHA-256 of the blocks' netlists as ngspice.context joins them into cells.spice."""
    return hashlib.sha256("".join(block_texts(root).values()).encode()).hexdigest()


def block_digests(root=ngspice.ROOT):
    """SHA-256 of each block's netlist."""
    return {name: hashlib.sha256(text.encode()).hexdigest() for name, text in block_texts(root).items()}


def with_digest(data, writer=GENERATOR, root=ngspice.ROOT):
    """The fit's data with the digest of the current netlists and the command that wrote it."""
    return data | {"netlist": {"blocks": list(loop.BLOCKS), "sha256": netlist_digest(root),
                               "block_sha256": block_digests(root), "written_by": writer}}


def to_data(fit, corner, vdd):
    p = fit.parameters
    return {
        "generator": GENERATOR,
        "note": "model fit from block runs with ngspice at this corner; generated, do not edit",
        "corner": corner, "vdd": vdd,
        "ring": {str(band): [list(map(float, v)), list(map(float, f))] for band, (v, f) in p.ring.curves.items()},
        "detectors": [{"f_ring": d.f_ring, "code": d.code, "phase": d.phase.tolist(), "charge": d.charge.tolist(),
                       "held": d.held.tolist(), "kick": d.kick.tolist(), "pulse_delay": d.pulse_delay,
                       "pulse_width": d.pulse_width} for d in p.detectors],
        "gm_ratio": {str(code): float(value) for code, value in p.gm_ratio.items()},
        "filter": dataclasses.asdict(p.filter),
        "helper": dataclasses.asdict(p.helper),
        "divider_phase": float(p.divider_phase), "leak": float(p.leak), "sign": int(p.sign),
        "charge_per_volt": {str(code): float(value) for code, value in fit.charge_per_volt.items()},
        "windows": {str(code): float(value) for code, value in fit.windows.items()},
        "tune_taps": [float(value) for value in fit.tune_taps],
        "sweeps": {str(n): [int(band), float(vctrl), float(lag)] for n, (band, vctrl, lag) in fit.sweeps.items()},
        "c2_c1_pct": float(fit.c2_c1_pct),
    }


def from_data(data):
    ring = model.Ring({int(band): (np.array(v), np.array(f)) for band, (v, f) in data["ring"].items()})
    detectors = tuple(model.Detector(f_ring=d["f_ring"], code=d["code"], phase=np.array(d["phase"]),
                                     charge=np.array(d["charge"]), held=np.array(d["held"]), kick=np.array(d["kick"]),
                                     pulse_delay=d["pulse_delay"], pulse_width=d["pulse_width"])
                      for d in data["detectors"])
    parameters = model.Parameters(ring=ring, detectors=detectors,
                                  gm_ratio={int(code): value for code, value in data["gm_ratio"].items()},
                                  filter=model.Filter(**data["filter"]), helper=model.Helper(**data["helper"]),
                                  divider_phase=data["divider_phase"], leak=data["leak"], sign=data["sign"])
    return blocks.Fit(parameters=parameters,
                      charge_per_volt={int(code): value for code, value in data["charge_per_volt"].items()},
                      windows={int(code): value for code, value in data["windows"].items()},
                      tune_taps=tuple(data["tune_taps"]),
                      sweeps={int(n): tuple(row) for n, row in data["sweeps"].items()},
                      c2_c1_pct=data["c2_c1_pct"])


def save(fit, corner, vdd, path):
    pathlib.Path(path).write_text(json.dumps(with_digest(to_data(fit, corner, vdd)), indent=1) + "\n")


def stamp(path):
    """Add the current netlists' digest to a kept fit made before fits carried one.

    Only for fits made from the netlists now in spice/, which git log on
    spice/ and on the fits can show. Any other fit must be made again.
    """
    path = pathlib.Path(path)
    data = json.loads(path.read_text())
    if data.get("generator") != GENERATOR:
        raise ValueError(f"{path} was not written by {GENERATOR}")
    if "netlist" in data:
        raise ValueError(f"{path} already carries a netlist digest")
    path.write_text(json.dumps(with_digest(data, STAMPER), indent=1) + "\n")


def stamp_blocks(path, root=ngspice.ROOT):
    """Add each block's digest to a kept fit whose whole digest still matches the netlists in spice/."""
    path = pathlib.Path(path)
    data = json.loads(path.read_text())
    if data.get("generator") != GENERATOR:
        raise ValueError(f"{path} was not written by {GENERATOR}")
    netlist = data.get("netlist", {})
    if netlist.get("sha256") != netlist_digest(root):
        raise ValueError(f"{path} was made from other netlists than those in spice/; make fits again")
    if "block_sha256" in netlist:
        raise ValueError(f"{path} already carries the blocks' digests")
    data["netlist"] = netlist | {"block_sha256": block_digests(root)}
    path.write_text(json.dumps(data, indent=1) + "\n")


def check_blocks(corner, names, folder=FOLDER, root=ngspice.ROOT):
    """Refuse the kept fit of a corner if any of the named blocks has changed since it was made."""
    path = pathlib.Path(folder) / f"{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"no kept model fit for {corner}: {path} (make fits writes it)")
    kept = json.loads(path.read_text()).get("netlist", {}).get("block_sha256")
    if not kept:
        raise ValueError(f"{path} carries no digest of each block")
    current = block_digests(root)
    changed = [name for name in names if kept.get(name) != current[name]]
    if changed:
        raise ValueError(f"{path} was made from other netlists of {', '.join(changed)} than those in spice/; "
                         f"make fits again")


def load(corner, folder=FOLDER):
    """The kept fit of a corner and its supply."""
    path = pathlib.Path(folder) / f"{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"no kept model fit for {corner}: {path} (make fits writes it)")
    data = json.loads(path.read_text())
    if data.get("generator") != GENERATOR or data.get("corner") != corner:
        raise ValueError(f"{path} is not a model fit of {corner} written by {GENERATOR}")
    return from_data(data), data["vdd"]


def corner_fit(name, folder):
    context = ngspice.context(name, pathlib.Path(folder) / name, blocks=loop.BLOCKS)
    fit = blocks.fit(context, sweep_code=lambda n, band: setting.loop_setting(n, band)[0])
    return fit, context.corner.vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Fit the model at the corners and keep the fits.")
    parser.add_argument("--dir", default=str(ngspice.ROOT / "build" / "runs" / "fits"))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--stamp", action="store_true",
                        help="add the current netlists' digest to the kept fits instead of fitting again")
    parser.add_argument("--stamp-blocks", action="store_true",
                        help="add each block's digest to kept fits whose whole digest matches spice/")
    args = parser.parse_args(argv)
    names = args.corner or list(CORNERS)
    if args.stamp_blocks:
        for name in names:
            stamp_blocks(FOLDER / f"{name}.json")
            print(f"{name}: {FOLDER / f'{name}.json'} stamped with each block's digest")
        return
    if args.stamp:
        for name in names:
            stamp(FOLDER / f"{name}.json")
            print(f"{name}: {FOLDER / f'{name}.json'} stamped")
        return
    FOLDER.mkdir(exist_ok=True)
    with ProcessPoolExecutor(len(names)) as pool:
        for name, (fit, vdd) in zip(names, pool.map(corner_fit, names, [args.dir] * len(names))):
            save(fit, name, vdd, FOLDER / f"{name}.json")
            print(f"{name}: {FOLDER / f'{name}.json'}")


if __name__ == "__main__":
    main()
