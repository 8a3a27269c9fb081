#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# packets.py  Wrong packets in a whole-circuit run
# ------------------------------------------------------------------------------
"""Reads packet logs that a whole-circuit deck wrote with wrdata (a time
column and the columns energize, drain and sample, each scaled so that 1 is
its supply) and prints the count of wrong packets over every log.

A packet is wrong when a drain starts with no energize since the last
sample, a sample rises inside an energize or with no drain since the last
sample, or a second energize starts before a sample.
"""

import glob
import os
import sys

COLUMNS = ("energize", "drain", "sample")
HALF = 0.5


class PacketError(Exception):
    pass


def read_log(lines):
    rows, header = [], None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if header is None:
            header = [word.lower() for word in words]
            missing = [name for name in ("time",) + COLUMNS if name not in header]
            if missing:
                raise PacketError("packet log lacks the columns " + ", ".join(missing))
            continue
        if len(words) != len(header):
            raise PacketError(f"line {number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PacketError(f"line {number}: not a number in {line.strip()!r}") from None
        rows.append(dict(zip(header, values)))
    if header is None or len(rows) < 2:
        raise PacketError("packet log is empty")
    for before, after in zip(rows, rows[1:]):
        if after["time"] < before["time"]:
            raise PacketError(f"time runs backwards at {after['time']:.6g} s")
    return rows


def rising(rows, name):
    edges = []
    for before, after in zip(rows, rows[1:]):
        if before[name] < HALF <= after[name]:
            edges.append(after["time"])
    return edges


def check(rows):
    events = sorted([(time, name) for name in COLUMNS for time in rising(rows, name)])
    energized = drained = False
    wrong = {"drain_without_energize": 0, "sample_inside_energize": 0, "sample_without_drain": 0,
             "second_energize": 0}
    high = {name: rows[0][name] >= HALF for name in COLUMNS}
    index = 0
    samples = 0
    for time, name in events:
        while index < len(rows) and rows[index]["time"] <= time:
            high = {column: rows[index][column] >= HALF for column in COLUMNS}
            index += 1
        if name == "energize":
            if energized:
                wrong["second_energize"] += 1
            energized = True
        elif name == "drain":
            if not energized:
                wrong["drain_without_energize"] += 1
            drained = True
        else:
            samples += 1
            if high["energize"]:
                wrong["sample_inside_energize"] += 1
            if not drained:
                wrong["sample_without_drain"] += 1
            energized = drained = False
    return samples, wrong


def main(argv):
    if len(argv) > 1:
        paths = argv[1:]
    elif "SIGNOFF_DIR" in os.environ:
        paths = sorted(glob.glob(os.path.join(os.environ["SIGNOFF_DIR"], "packets_*.txt")))
    else:
        print("packets: no log given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    if not paths:
        print("packets: no packet log found", file=sys.stderr)
        return 1
    total, samples = 0, 0
    try:
        for path in paths:
            with open(path, encoding="utf-8", errors="replace") as handle:
                count, wrong = check(read_log(handle))
            samples += count
            total += sum(wrong.values())
            for kind, number in wrong.items():
                if number:
                    print(f"packets: {os.path.basename(path)}: {number} {kind.replace('_', ' ')}", file=sys.stderr)
    except (OSError, PacketError) as error:
        print(f"packets: {error}", file=sys.stderr)
        return 1
    print(f"samples_logged = {samples}")
    print(f"wrong_packets = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
