#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cost.py  Time points, iterations and transistors a packet
# ------------------------------------------------------------------------------
"""Reads a cost run: the ngspice counters printed after `cost_mark first`
and `cost_mark last`, `cost_packets = N`, and the netlist that was
simulated (run.sp and cells.spice). Prints the cost of one packet.

A transistor is one BSIM4 instance of the kit's MOS models, counted through
the subcircuit hierarchy from the deck's top level; `m` copies are one
instance, as ngspice evaluates them.
"""

import os
import re
import sys

COUNTERS = {
    "Transient iterations": "iterations",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
}
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)


class CostError(Exception):
    pass


def read_counters(lines):
    marks, current = {}, None
    packets = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        mark = re.match(r"^cost_mark\s+(\w+)$", text)
        if mark:
            current = mark.group(1)
            if current in marks:
                raise CostError(f"line {number}: mark {current} printed twice")
            marks[current] = {}
            continue
        found = re.match(r"^cost_packets\s*=\s*(\S+)$", text)
        if found:
            try:
                packets = int(float(found.group(1)))
            except ValueError:
                raise CostError(f"line {number}: packet count is not a number: {found.group(1)!r}") from None
            continue
        for label, key in COUNTERS.items():
            if text.startswith(label) and current is not None and key not in marks[current]:
                value = text.split("=", 1)[-1].strip()
                if not re.fullmatch(r"\d+", value):
                    raise CostError(f"line {number}: {label} is not a count: {value!r}")
                marks[current][key] = int(value)
    for name in ("first", "last"):
        if name not in marks:
            raise CostError(f"no counters after cost_mark {name}")
        missing = [key for key in COUNTERS.values() if key not in marks[name]]
        if missing:
            raise CostError(f"cost_mark {name} lacks " + ", ".join(missing))
    if not packets or packets < 1:
        raise CostError("no cost_packets line, or no packet")
    return marks, packets


def joined(lines):
    out = []
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+") and out:
            out[-1] += " " + text[1:]
        else:
            out.append(text)
    return out


def count_transistors(lines):
    subcircuits, top, inside = {}, [], None
    control = False
    for line in joined(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if first == ".subckt":
            inside = words[1].lower()
            subcircuits[inside] = []
        elif first == ".ends":
            inside = None
        elif first[0] in "xm":
            target = [word for word in words[1:] if "=" not in word]
            if not target:
                continue
            (subcircuits[inside] if inside else top).append(target[-1].lower())

    memo = {}

    def count(name, trail):
        if MOS.match(name):
            return 1
        if name not in subcircuits:
            return 0
        if name in trail:
            raise CostError(f"subcircuit {name} instantiates itself")
        if name not in memo:
            memo[name] = sum(count(child, trail + (name,)) for child in subcircuits[name])
        return memo[name]

    total = sum(count(name, ()) for name in top)
    if total == 0:
        raise CostError("no transistor found in the netlist")
    return total


def cost(log_lines, netlist_lines):
    marks, packets = read_counters(log_lines)
    transistors = count_transistors(netlist_lines)
    figures = {}
    for key in COUNTERS.values():
        spent = marks["last"][key] - marks["first"][key]
        if spent <= 0:
            raise CostError(f"{key} did not grow between the marks")
        figures[key] = spent / packets
    figures["transistors"] = transistors
    figures["device_evaluations"] = figures["iterations"] * transistors
    return {
        "packets": packets,
        "points_per_packet": figures["accepted"],
        "rejected_per_packet": figures["rejected"],
        "iterations_per_packet": figures["iterations"],
        "transistors": transistors,
        "device_evaluations_per_packet_m": figures["device_evaluations"] / 1e6,
    }


def read_run(folder):
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        log_lines = handle.readlines()
    netlist = []
    for name in ("cells.spice", "run.sp"):
        with open(os.path.join(folder, name), encoding="utf-8", errors="replace") as handle:
            netlist += handle.readlines()
    return log_lines, netlist


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cost: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = cost(*read_run(folder))
    except (OSError, CostError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
