# ============================================================================
# ngspice.py                        ngspice decks, runs and data files
# ============================================================================

import os
import pathlib
import re
import subprocess
import threading

import numpy as np

from . import corners

ROOT = corners.ROOT
DONE = "censa_deck_done"
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# Lines that make a run worthless. A failed .meas is handled by the caller,
# so its own error line is let through here. ngspice only warns of an .ic or
# .nodeset on a node that does not exist and runs on without it.
FATAL = re.compile(r"^\s*(error\b(?!:?\s*measure)|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open input file|too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|^undefined parameter|gmin stepping failed|"
                   r"\b(ic|nodeset) on non-existent node",
                   re.IGNORECASE | re.MULTILINE)

# An operating point that gmin stepping missed and source stepping then
# found is a valid one; without the last line the failure stands.
RECOVERED = re.compile(r"^Warning: Dynamic gmin stepping failed\s*\n(?:^(?:Note: Starting true gmin stepping|"
                       r"Warning: True gmin stepping failed|Note: Starting source stepping|"
                       r"Warning: singular matrix:.*|)\s*\n)*"
                       r"^Note: Source stepping completed\s*$", re.MULTILINE)

# For decks that also accept ngspice's last fallback for the operating
# point, a transient ramp: its note that gmin stepping failed is let
# through, and an operating point that no fallback finds still ends in an
# error line.
FATAL_BUT_GMIN = re.compile(FATAL.pattern.replace("gmin stepping failed|", ""), FATAL.flags)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner context
# ----------------------------------------------------------------------------

class Context:
    """Where a bench gets its models, corner parameters and block netlists.

    Under signoff the header and the netlist under test are the files that it
    names in SIGNOFF_HEADER and SIGNOFF_NETLIST. By hand they are written from
    the corner table and from spice/.
    """

    def __init__(self, corner, header, netlist, folder, nice=0):
        # ngspice runs inside a run folder, so every path that reaches a deck
        # is made absolute here, whatever folder the caller gave. nice is the
        # scheduling priority of its runs (nice(1)), which changes no figure.
        self.corner = corner
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.nice = int(nice)

    @property
    def under_signoff(self):
        return "SIGNOFF_HEADER" in os.environ

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


def header_text(corner, seed=1):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {root}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm",
             f".option seed={seed}", f".temp {corner.temp}"]
    lines += [f".param {name}={value}" for name, value in corner.params().items()]
    return "\n".join(lines) + "\n"


def block_files(names):
    return [ROOT / "spice" / f"{name}.sp" for name in names]


def context(corner_name=None, folder=None, blocks=()):
    """The signoff context when run under signoff, else one made for corner_name."""
    if "SIGNOFF_HEADER" in os.environ:
        env = os.environ
        corner = corners.Corner(env.get("SIGNOFF_CORNER", "signoff"), env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                                float(env["SIGNOFF_TEMP"]), float(env.get("SIGNOFF_RES_SCALE", 1.0)),
                                float(env.get("SIGNOFF_CAP_SCALE", 1.0)), float(env.get("SIGNOFF_WIRE_CAP", 0.15e-15)))
        return Context(corner, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env.get("SIGNOFF_DIR", folder or "."))
    corner = corners.by_name(corner_name or "typical")
    folder = pathlib.Path(folder or ROOT / "build" / "runs" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + header_text(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in block_files(blocks)))
    return Context(corner, header, netlist, folder)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _userinit(folder):
    """ngspice start-up file: one thread, and the kit's compiled BSIM-CMG."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    place = pathlib.Path(folder) / "spiceinit"
    place.mkdir(parents=True, exist_ok=True)
    text = f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n"

    # Runs side by side in one folder share the file, so it is replaced
    # whole: an ngspice that read it while another run rewrote it in place
    # found it empty and started without the kit's models.
    target = place / ".spiceinit"
    if not target.is_file() or target.read_text() != text:
        spare = place / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        os.replace(spare, target)
    return str(place)


def run(deck, folder, name="run", nice=0, fatal=FATAL):
    """Run a deck in folder and return its log; with nice, at that lower scheduling priority.

    The deck must hold a .control section. A line that echoes a marker is put
    before its last .endc, because ngspice can stop early on ASAP7 and still
    exit with code 0. Every file that the deck names in a wrdata line is
    deleted first, so that a run which fails to write it leaves nothing to read.
    """
    # ngspice runs inside the folder, so the start-up folder that it is
    # given must not be relative to where the caller stands.
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    at = deck.lower().rfind(".endc")
    if at < 0:
        raise SimulationError(f"{name}: the deck has no .control section")
    deck = deck[:at] + f"echo {DONE}\n" + deck[at:]

    # stale data files
    for written in WRDATA.findall(deck):
        (folder / written).unlink(missing_ok=True)

    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=_userinit(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        command = ["nice", "-n", str(nice)] * bool(nice) + ["ngspice", "-b", path.name]
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with code {done.returncode}; see {log}")
    if match := fatal.search(RECOVERED.sub("", text)):
        raise SimulationError(f"{name}: ngspice reported '{match.group(0).strip()}'; see {log}")
    if DONE not in text:
        raise SimulationError(f"{name}: the run stopped before its end; see {log}")
    return text


def measures(text, names):
    """Values of .meas or print lines 'name = number'. A missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s", text + "\n",
                          re.IGNORECASE | re.MULTILINE)
        if not match:
            raise SimulationError(f"the measure {name} gave no value")
        found[name] = float(match.group(1))
    return found


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_wrdata(path, tstop=None):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set.

    With tstop given, a file whose last time falls short of it is refused.
    """
    path = pathlib.Path(path)
    if tstop is not None:
        try:
            tstop = float(tstop)
        except (TypeError, ValueError):
            raise ValueError(f"tstop must be a number, got {tstop!r}") from None
        if not (np.isfinite(tstop) and tstop > 0):
            raise ValueError(f"tstop must be positive, got {tstop}")
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two rows of data")
    names = lines[0]
    if any(len(line) != len(names) for line in lines[1:]):
        raise SimulationError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: a row is not numeric ({error})") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: its first column is not in time order")

    if tstop is not None and data[-1, 0] < tstop * (1 - 1e-6):
        raise SimulationError(f"{path}: ends at {data[-1, 0]:.6g} s, short of its stop time {tstop:.6g} s")

    # ngspice writes a breakpoint's time twice; the later row holds the solution.
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Plain decks by hand
# ----------------------------------------------------------------------------

def plain_deck(path, corner):
    """A bench deck with the corner's header after its title and its .include paths made whole."""
    path = pathlib.Path(path).resolve()
    lines = path.read_text().splitlines()

    def whole(line):
        match = re.match(r"""(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?(.*)""", line, re.IGNORECASE)
        if not match or "/asap7/models/" in line:
            return line
        target = pathlib.Path(os.path.expandvars(match.group(2)))
        return f'{match.group(1)}"{target if target.is_absolute() else (path.parent / target).resolve()}"{match.group(3)}'

    body = [line for line in lines[1:] if "/asap7/models/" not in line]
    return "\n".join([lines[0], header_text(corner).rstrip(), *map(whole, body)]) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m censa.ngspice", description="Run a plain bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", help="run folder (default build/runs/DECK/CORNER)")
    args = parser.parse_args(argv)
    corner = corners.by_name(args.corner)
    stem = pathlib.Path(args.deck).stem
    folder = pathlib.Path(args.dir or ROOT / "build" / "runs" / stem / corner.name)
    text = run(plain_deck(args.deck, corner), folder, stem)
    print(text[text.find("Circuit:"):] if "Circuit:" in text else text)


if __name__ == "__main__":
    main()
