#!/usr/bin/env python3
# ============================================================================
# check_logs.py                     Lint and synthesis logs against waivers
# ============================================================================

import argparse
import pathlib
import re
import sys


def read_waivers(path):
    waivers = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in re.split(r"\s+\|\s+", line.strip(), maxsplit=2)]
        if len(fields) != 3 or fields[0] not in ("verilator", "yosys") or not fields[1] or not fields[2]:
            raise ValueError(f"{path}:{number}: expected 'tool | pattern | reason'")
        waivers.append({"tool": fields[0], "pattern": re.compile(fields[1]), "reason": fields[2], "used": 0})
    return waivers


def lint_warnings(text):
    """Warnings of a Verilator log that ends in the recipe's exit status line."""
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"exit status \d+", lines[-1]):
        raise ValueError("lint log has no exit status line")
    if lines[-1] != "exit status 0":
        raise ValueError(f"verilator failed ({lines[-1]})")
    warnings = []
    for line in lines[:-1]:
        if line.startswith("%Warning"):
            warnings.append(line)
        elif line.startswith("%Error"):
            raise ValueError(f"verilator error: {line}")
        elif line.startswith(("- V e r i l a t i o n", "- Verilator:")):
            continue
        elif line.strip() and not line.startswith(" "):
            raise ValueError(f"lint log line not understood: {line}")
    return warnings


def synth_warnings(text, top):
    """Warnings of a Yosys log, and the cell count of the top's statistics."""
    if not re.search(r"^End of script\.", text, re.M):
        raise ValueError("synthesis log does not reach the end of its script")
    build = re.findall(r"^Build succeeded: (\d+) errors, (\d+) warnings", text, re.M)
    if not build or build[-1][0] != "0":
        raise ValueError("read_slang did not report a clean build")
    problems = re.findall(r"^Found and reported (\d+) problems", text, re.M)
    if not problems or any(count != "0" for count in problems):
        raise ValueError("the check pass is missing or found problems")
    if re.search(r"^ERROR:", text, re.M):
        raise ValueError("yosys reported an error")

    warnings = [line.strip() for line in text.splitlines()
                if re.match(r"\s*(ABC: )?Warning:", line) or re.search(r":\d+:\d+: warning:", line)]
    if int(build[-1][1]) > sum(": warning:" in line for line in warnings):
        raise ValueError("read_slang counted warnings that the log does not show")

    sections = text.split(f"=== {top} ===")
    if len(sections) < 2:
        raise ValueError(f"no statistics for {top}")
    last = sections[-1]
    match = re.search(r"^\s*(\d+)\s+cells\s*$", last, re.M) or re.search(r"Number of cells:\s*(\d+)", last)
    if not match:
        raise ValueError(f"no cell count in the statistics of {top}")
    return warnings, int(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on any lint or synthesis warning that is not waived.")
    parser.add_argument("--waivers", required=True)
    parser.add_argument("--lint", required=True)
    parser.add_argument("--synth", required=True)
    parser.add_argument("--top", default="censa_ctrl")
    args = parser.parse_args(argv)

    try:
        waivers = read_waivers(args.waivers)
        found = [("verilator", line) for line in lint_warnings(pathlib.Path(args.lint).read_text())]
        warnings, cells = synth_warnings(pathlib.Path(args.synth).read_text(), args.top)
        found += [("yosys", line) for line in warnings]
    except (OSError, ValueError) as error:
        print(f"rtl check failed: {error}")
        return 1

    failed = False
    for tool, line in found:
        match = next((waiver for waiver in waivers if waiver["tool"] == tool and waiver["pattern"].search(line)), None)
        if match:
            match["used"] += 1
            print(f"waived    {tool}: {line}")
        else:
            failed = True
            print(f"not waived {tool}: {line}")

    # a waiver that matches nothing is stale
    for waiver in waivers:
        if not waiver["used"]:
            failed = True
            print(f"stale waiver {waiver['tool']}: {waiver['pattern'].pattern}")

    print(f"cells = {cells}")
    print(f"warnings = {len(found)}")
    print("rtl check " + ("failed" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
