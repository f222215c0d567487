# ============================================================================
# mismatch.py                       Fixed-seed threshold mismatch of netlists
# ============================================================================
# Every device of the kit carries delvtrand={mc*agauss(0,sv/sqrt(F),1)} with
# F its fins. A frozen copy of a subcircuit has each of those replaced by a
# number drawn with sigma = 15 mV sqrt(2/F), and each nested instance gets
# its own copy, so that two decks built from one seed hold the same devices
# and no two instances share a draw.
#
# Each device draws from its own generator, seeded by the seed and the
# device's instance path. A device added anywhere then leaves every other
# draw as it was, so a fix or a planted fault is judged on the same dice as
# the clean run.

import hashlib
import math
import re

import numpy as np

SIGMA_TWO_FIN = 15e-3                # V, threshold offset of a two-fin device

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
DELVT = re.compile(r"delvtrand=\{mc\*agauss\(0,sv/sqrt\((\d+)\),1\)\}", re.IGNORECASE)
NFIN = re.compile(r"\bnfin=(\d+)\b", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def sigma(fins):
    """Threshold offset sigma in V of a device of the given fins."""
    return SIGMA_TWO_FIN * math.sqrt(2 / fins)


def subcircuits(text):
    """Every .subckt of a netlist: lower-case name to its lines, the .subckt and .ends lines included."""
    found, current = {}, None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for line in lines:
        stripped = line.strip()
        start = SUBCKT.match(stripped)
        if start:
            if current is not None:
                raise MismatchError(f"subcircuit {current} holds a nested .subckt")
            current = start.group(1).lower()
            found[current] = [stripped]
        elif current is not None:
            found[current].append(stripped)
            if ENDS.match(stripped):
                current = None
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return found


def _instance_target(tokens, known):
    """Index of the subcircuit name in an X line: the last token without '=' that names a known subcircuit."""
    for index in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[index]:
            return index if tokens[index].lower() in known else None
    return None


def freeze(text, top, seed, suffix):
    """Frozen copies of top and everything under it, named with suffix.

    Returns the netlist text of the copies, the copy of top's name, and the
    list of (device path, fins, delvtrand in V) in the order drawn. A
    device's path runs from top, which it includes (ss_gm.Xf1.Np1).
    """
    check_seed(seed)
    known = subcircuits(text)
    if top.lower() not in known:
        raise MismatchError(f"the netlist holds no subcircuit {top}")
    written, drawn = [], []

    def copy(name, path):
        new_name = f"{name}__{suffix}" if not path else f"{name}__{suffix}__{path.replace('.', '_')}"
        body = []
        for line in known[name]:
            word = line.split()[0].lower() if line.split() else ""
            if SUBCKT.match(line):
                body.append(re.sub(r"^(\.subckt\s+)\S+", lambda m: m.group(1) + new_name, line, flags=re.IGNORECASE))
            elif word.startswith("n"):
                fins, token = NFIN.search(line), DELVT.search(line)
                if not fins or not token:
                    raise MismatchError(f"{name}: device {line.split()[0]} carries no delvtrand of its fins")
                if int(token.group(1)) != int(fins.group(1)):
                    raise MismatchError(f"{name}: device {line.split()[0]} draws for {token.group(1)} fins but has "
                                        f"{fins.group(1)}")
                device = f"{path}.{line.split()[0]}".lstrip(".")
                value = draw(seed, f"{top}.{device}", int(fins.group(1)))
                drawn.append((device, int(fins.group(1)), value))
                line = line.split("$")[0].rstrip()
                body.append(DELVT.sub(f"delvtrand={value:.6e}", line))
            elif word.startswith("x"):
                tokens = line.split("$")[0].split()
                index = _instance_target(tokens, known)
                if index is None:
                    body.append(line)
                    continue
                inner = copy(tokens[index].lower(), f"{path}.{tokens[0]}".lstrip("."))
                tokens[index] = inner
                body.append(" ".join(tokens))
            else:
                body.append(line)
        written.append("\n".join(body))
        return new_name

    name = copy(top.lower(), "")
    return "\n\n".join(reversed(written)) + "\n", name, drawn


def check_seed(seed):
    if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool) or seed < 1:
        raise MismatchError(f"a seed must be a positive integer, got {seed!r}")


def generator(seed, path):
    """The random stream of one device of one seed, fixed by the seed and the device's path alone."""
    check_seed(seed)
    digest = hashlib.sha256(f"{int(seed)}:{path.lower()}".encode()).digest()
    return np.random.default_rng(int.from_bytes(digest[:16], "little"))


def draw(seed, path, fins):
    """delvtrand in V of the device at path (ss_gm.Xf1.Np1) with the given fins."""
    return float(generator(seed, path).normal(0.0, sigma(fins)))
