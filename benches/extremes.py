#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extremes.py  Worst case of each figure over a deck's runs
# ------------------------------------------------------------------------------
# A deck prints `run_FIGURE__RUN = VALUE` for each of its runs. Each argument
# names a figure, its worse side and the runs that must print it, for example
# rail_error_mv:max:lower,upper.

import math
import os
import re
import sys

LINE = re.compile(r"^\s*run_(\w+?)__(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SIDES = {"max": max, "min": min}


class ExtremeError(Exception):
    pass


def parse_wanted(arguments):
    wanted = {}
    for argument in arguments:
        parts = argument.split(":")
        if len(parts) != 3 or not parts[0] or parts[1] not in SIDES or not parts[2]:
            raise ExtremeError(f"bad figure argument {argument!r}: expected NAME:max|min:RUN,RUN")
        runs = parts[2].split(",")
        if any(not run for run in runs):
            raise ExtremeError(f"bad figure argument {argument!r}: empty run name")
        wanted[parts[0]] = (parts[1], runs)
    if not wanted:
        raise ExtremeError("no figures asked for")
    return wanted


def read_runs(lines):
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.lstrip().startswith("run_"):
            continue
        match = LINE.match(line)
        if not match:
            raise ExtremeError(f"line {number}: unreadable run line: {line.strip()}")
        name, run, text = match.groups()
        if not NUMBER.match(text):
            raise ExtremeError(f"line {number}: {name} of run {run} is not a number: {text!r}")
        value = float(text)
        runs = values.setdefault(name, {})
        if run in runs and runs[run] != value:
            raise ExtremeError(f"line {number}: {name} of run {run} printed twice")
        runs[run] = value
    return values


def extremes(values, wanted):
    figures = {}
    for name, (side, needed) in wanted.items():
        runs = values.get(name, {})
        absent = [run for run in needed if run not in runs]
        if absent:
            raise ExtremeError(f"{name}: missing from run(s) {', '.join(absent)}")
        figures[name] = SIDES[side](runs[run] for run in needed)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ExtremeError(f"{name} is not finite")
    return figures


def main(argv):
    try:
        wanted = parse_wanted(argv[1:])
        if "SIGNOFF_DIR" not in os.environ:
            raise ExtremeError("SIGNOFF_DIR unset")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        with open(path, encoding="utf-8", errors="replace") as handle:
            figures = extremes(read_runs(handle), wanted)
    except (OSError, ExtremeError) as error:
        print(f"extremes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
