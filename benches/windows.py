#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# windows.py  Rail and battery windows combined by the rail balance
# ------------------------------------------------------------------------------
"""Reads the window figures that a whole-circuit deck printed (lines
`win_NAME_rail = VALUE` and `win_NAME_battery = VALUE`) and prints the
steady-state figures.

The rail's share of time x follows from the balance of the rail node,
x * net_rail + (1 - x) * net_battery = 0, where net is the power out of the
rail pin less the controller supply and the load in that window. Powers are
weighted by x; efficiency is formed from the weighted powers. Extremes take
the worse window.
"""

import math
import os
import re
import sys

WINDOWS = ("rail", "battery")
LINE = re.compile(r"^\s*win_(\w+?)_(rail|battery)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

NEEDED = ("ppv_uw", "prail_uw", "pvctl_uw", "pvbat_uw", "pload_uw", "vpv_v",
          "fpv_khz", "lxmax_v", "lxmin_v", "above_ns", "qvbat_pc", "qvctl_pc",
          "ring_mv", "pstatic_uw", "plegs_uw")


class WindowError(Exception):
    pass


def read_windows(lines):
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.lstrip().startswith("win_"):
            continue
        match = LINE.match(line)
        if not match:
            raise WindowError(f"line {number}: unreadable window line: {line.strip()}")
        name, window, text = match.groups()
        if not NUMBER.match(text):
            raise WindowError(f"line {number}: {name} in the {window} window is not a number: {text!r}")
        value = float(text)
        key = (name, window)
        if key in values and values[key] != value:
            raise WindowError(f"line {number}: {name} in the {window} window printed twice")
        values[key] = value
    missing = [f"{name}_{window}" for name in NEEDED for window in WINDOWS
               if (name, window) not in values]
    if missing:
        raise WindowError("missing window figures: " + ", ".join(missing))
    return values


def rail_share(values):
    net = {}
    for window in WINDOWS:
        net[window] = (values["prail_uw", window] - values["pvctl_uw", window]
                       - values["pload_uw", window])
    if net["rail"] <= 0:
        raise WindowError(f"rail packets do not hold the rail: net {net['rail']:.3f} uW")
    if net["battery"] >= 0:
        raise WindowError(f"the rail rises with packets steered to the battery: net {net['battery']:.3f} uW")
    return -net["battery"] / (net["rail"] - net["battery"])


def combine(values):
    share = rail_share(values)

    def mean(name):
        return share * values[name, "rail"] + (1 - share) * values[name, "battery"]

    def worst_high(name):
        return max(values[name, window] for window in WINDOWS)

    def worst_low(name):
        return min(values[name, window] for window in WINDOWS)

    delivered = (mean("prail_uw") - mean("pvctl_uw") + mean("pvbat_uw"))
    harvested = mean("ppv_uw")
    if harvested <= 0:
        raise WindowError(f"no PV power drawn: {harvested:.3f} uW")

    figures = {
        "rail_share_pct": 100 * share,
        "efficiency_pct": 100 * delivered / harvested,
        "battery_power_uw": mean("pvbat_uw"),
        "pv_power_uw": harvested,
        "bias_power_uw": mean("pvctl_uw") + mean("plegs_uw") + mean("pstatic_uw"),
        "vpv_avg_v": mean("vpv_v"),
        "fpv_khz": mean("fpv_khz"),
        "lx_sw_max_v": worst_high("lxmax_v"),
        "lx_sw_min_v": worst_low("lxmin_v"),
        "above_vbat_ns": worst_high("above_ns"),
        "ring_mv": worst_high("ring_mv"),
        "gate_charge_vbat_pc": values["qvbat_pc", "rail"],
        "charge_vctl_pc": mean("qvctl_pc"),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WindowError(f"{name} is not finite")
    return figures


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("windows: no run.log given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            figures = combine(read_windows(handle))
    except (OSError, WindowError) as error:
        print(f"windows: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
