# ------------------------------------------------------------------------------
# zcs_core.py  Drawn trim DAC and zero-current comparator
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ==============================================================================
# Layers (GDS layer, datatype)
# ==============================================================================
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5), "met3_pin": (70, 16),
}

# ==============================================================================
# Rules used, in um
# ==============================================================================
SD = 0.29            # source or drain column between gates
ENDCAP = 0.13        # poly past diffusion
BAR_GAP = 0.25       # diffusion to gate bar
TAP_GAP = 0.40       # diffusion to body tap
TAP_W = 0.41         # body tap width
WELL = 0.25          # nwell past diffusion and tap
GAP = 0.30           # device to device
WELL_GAP = 0.90      # between two wells, for 1.27 um of nwell spacing
STRAP = 0.30         # metal2 strap width
TRACK = 0.34         # metal3 track width
TRACK_PITCH = 0.70
APART_GAP = 2        # empty tracks beside a net kept apart


class Cell:
    """Shapes of one cell, with the pins that its straps start from."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []                       # (x, y, net)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = (round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2),
                                               max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def bbox(self):
        return self.cell.dbbox()

    def contact_column(self, x1, x2, y1, y2, layer="licon"):
        """Contacts of 0.17 um at 0.34 um pitch, centred in a box."""
        count = max(1, int((y2 - y1 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34
        y0 = (y1 + y2) / 2 - span / 2
        for i in range(count):
            self.square(layer, (x1 + x2) / 2, y0 + i * 0.34, 0.17)

    def pad(self, x, y, net):
        """Metal1 landing with via1, where a strap starts."""
        self.square("met1", x, y, 0.32)
        self.square("via1", x, y, 0.15)
        self.pins.append((x, y, net))


# ==============================================================================
# MOS, fingers vertical, sources on the outer columns
# ==============================================================================
def draw_mos(cell, x0, kind, w, l, nf, nets, dummies=False):
    """Draws nf fingers at x0; nets is (d, g, s, b), d a net or one a drain."""
    drain, gate, source, body = nets
    if isinstance(drain, str):
        drain = [drain] * (nf // 2 + nf % 2)
    finger = w / nf
    pmos = kind.startswith("pfet")
    width = nf * l + (nf + 1) * SD
    gx = x0 + 0.7                      # diffusion starts right of the gate pad
    top = finger

    # Dummy gates stand just off both ends of the diffusion, short of the
    # gate bar, so they add no device to the extracted netlist. Each is tied
    # to the source (every matched piece has its source on its body), because
    # a floating dummy leaves the extracted netlist a node with no DC path.
    tap_gap = TAP_GAP
    if dummies:
        gx = x0 + max(0.7, l + 0.5)
        tap_gap = 0.075 + l + 0.3
        for left in (gx - 0.075 - l, gx + width + 0.075):
            cell.box("poly", left, -0.8, left + l, top - 0.05)
            cell.square("licon", left + l / 2, -0.6, 0.17)
            cell.square("npc", left + l / 2, -0.6, 0.37)
        cell.box("li", gx - 0.075 - l / 2 - 0.165, -0.685, gx + 0.23, -0.515)
        cell.box("li", gx + width + 0.075 + l / 2 - 0.165, -0.685,
                 gx + width + tap_gap + 0.29, -0.515)

    cell.box("diff", gx, 0, gx + width, top)
    columns = [gx + i * (l + SD) for i in range(nf + 1)]
    for i in range(nf):
        px = columns[i] + SD
        cell.box("poly", px, -ENDCAP, px + l, top + BAR_GAP + 0.3)
    cell.box("poly", gx - 0.7, top + BAR_GAP, columns[-1], top + BAR_GAP + 0.3)

    # gate contact at the left end of the bar
    gate_y = top + BAR_GAP + 0.15
    cell.box("poly", gx - 0.7, gate_y - 0.2, gx - 0.3, gate_y + 0.2)
    cell.square("licon", gx - 0.5, gate_y, 0.17)
    cell.square("npc", gx - 0.5, gate_y, 0.37)
    cell.square("li", gx - 0.5, gate_y, 0.37)
    cell.square("mcon", gx - 0.5, gate_y, 0.17)
    cell.pad(gx - 0.5, gate_y, gate)

    # sources down to a bar, drains up across the gate bar to one bar a net
    nets_up = list(dict.fromkeys(drain))
    level = {net: top + BAR_GAP + 0.65 + 0.5 * k for k, net in enumerate(nets_up)}
    source_y = -0.6
    for i, cx in enumerate(columns):
        cell.contact_column(cx + 0.06, cx + 0.23, 0.06, top - 0.06)
        if i % 2 == 0:
            cell.box("li", cx + 0.06, source_y - 0.1, cx + 0.23, top + 0.1)
            cell.square("mcon", cx + SD / 2, source_y, 0.17)
        else:
            y = level[drain[i // 2]]
            cell.box("li", cx + 0.06, -0.1, cx + 0.23, y + 0.1)
            cell.square("mcon", cx + SD / 2, y, 0.17)
    sources = columns[0::2]
    cell.box("met1", sources[0] + SD / 2 - 0.25, source_y - 0.15,
             sources[-1] + SD / 2 + 0.25, source_y + 0.15)
    cell.pad(sources[0] + SD / 2, source_y, source)
    for net in nets_up:
        xs = [cx for i, cx in enumerate(columns[1::2]) if drain[i] == net]
        cell.box("met1", xs[0] + SD / 2 - 0.25, level[net] - 0.15,
                 xs[-1] + SD / 2 + 0.25, level[net] + 0.15)
        cell.pad(xs[0] + SD / 2, level[net], net)

    # body tap to the right
    tx = gx + width + tap_gap
    tap_top = max(top, 0.5)
    cell.box("tap", tx, 0, tx + TAP_W, tap_top)
    cell.contact_column(tx + 0.12, tx + 0.29, 0.12, tap_top - 0.12)
    cell.box("li", tx + 0.12, source_y - 0.1, tx + 0.29, tap_top + 0.1)
    cell.square("mcon", tx + TAP_W / 2, source_y, 0.17)
    cell.pad(tx + TAP_W / 2, source_y, body)

    # A long NMOS also gets a substrate strip along its foot, so no part of
    # its diffusion lies 15 um from a tap.
    if not pmos and width > 13.0:
        cell.box("tap", gx, -1.4, tx + TAP_W, -1.05)
        cell.box("psdm", gx - 0.125, -1.525, tx + TAP_W + 0.125, -0.925)
        cell.box("li", gx, -1.31, tx + 0.29, -1.14)
        cell.box("li", tx + 0.12, -1.31, tx + 0.29, source_y)
        for i in range(int((tx - gx) / 0.34)):  # ends 0.12 um inside the strip
            cell.square("licon", gx + 0.25 + i * 0.34, -1.225, 0.17)

    # implants and well, split half way between diffusion and tap
    split = gx + width + tap_gap / 2
    device_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    high = max(top, tap_top) + 0.125
    cell.box(device_implant, gx - 0.125, -0.125, split, high)
    cell.box(tap_implant, split, -0.125, tx + TAP_W + 0.125, high)
    if pmos:
        cell.box("nwell", gx - WELL, -WELL, tx + TAP_W + WELL, max(top, tap_top) + WELL)
    if kind.endswith("_lvt"):
        cell.box("lvtn", gx - 0.18, -0.18, gx + width + 0.18, top + 0.18)
    return tx + TAP_W + WELL


def draw_interleaved(cell, x0, pair):
    """Draws two devices that differ only in drain on one diffusion, ABBA."""
    (_, model, nets_a, size_a), (_, _, nets_b, size_b) = pair
    if nets_a[1:] != nets_b[1:] or size_a != size_b or size_a["nf"] % 2:
        raise SystemExit(f"cannot interleave {pair[0][0]} and {pair[1][0]}")
    nf = int(size_a["nf"])
    drains = [(nets_a, nets_b, nets_b, nets_a)[i % 4][0] for i in range(nf)]
    kind = model.replace("sky130_fd_pr__", "")
    return draw_mos(cell, x0, kind, 2 * size_a["w"], size_a["l"], 2 * nf,
                    [drains] + list(nets_a[1:]), dummies=True)


# ==============================================================================
# High-resistance poly resistor, lying along x
# ==============================================================================
def draw_resistor(cell, x0, w, l, nets):
    """Draws res_high_po with its 2 um contact heads; nets is (left, right)."""
    head = 2.08
    end = x0 + 2 * head + l
    half = w / 2
    cell.box("poly", x0, -half, end, half)
    cell.box("polyres", x0 + head, -half, end - head, half)
    cell.box("npc", x0 - 0.095, -0.44, end + 0.095, 0.44)
    cell.box("rpm", x0 - 0.2, -0.635, end + 0.2, 0.635)
    cell.box("psdm", x0 - 0.33, -0.76, end + 0.33, 0.76)
    for start, net in ((x0, nets[0]), (end - head, nets[1])):
        cell.box("licon", start + 0.08, -0.095, start + 2.08, 0.095)
        cell.box("li", start, -half, start + 2.16, half)
        for i in range(5):
            for y in (-0.18, 0.18):
                cell.square("mcon", start + 0.3 + i * 0.36, y, 0.17)
        cell.box("met1", start + 0.03, -0.295, start + 2.13, 0.295)
        cell.pad(start + 1.04, 0, net)
    return end + 0.33


# ==============================================================================
# MIM capacitor, both plates brought down to metal2
# ==============================================================================
def draw_capacitor(cell, x0, w, l, nets):
    """Draws cap_mim_m3_1; nets is (top plate, bottom plate)."""
    top, bottom = nets
    cx = x0 + 1.0
    cell.box("capm", cx, 0, cx + w, l)
    cell.box("met3", x0, -0.14, cx + w + 0.14, l + 0.14)
    cell.square("via3", cx + w / 2, l / 2, 0.2)

    # bottom plate on the left
    cell.square("via2", x0 + 0.4, l / 2, 0.2)
    cell.square("met2", x0 + 0.4, l / 2, 0.4)
    cell.pins.append((x0 + 0.4, l / 2, bottom))

    # top plate over to an island on the right
    island = cx + w + 0.14 + 1.4         # clears the bottom plate by 1.34 um
    cell.box("met4", cx + w / 2 - 0.2, l / 2 - 0.2, island + 0.5, l / 2 + 0.2)
    cell.square("met3", island + 0.25, l / 2, 0.5)
    cell.square("via3", island + 0.25, l / 2, 0.2)
    cell.square("via2", island + 0.25, l / 2, 0.2)
    cell.square("met2", island + 0.25, l / 2, 0.4)
    cell.pins.append((island + 0.25, l / 2, top))
    return island + 0.5


# ==============================================================================
# Schematic reader
# ==============================================================================
def read_subcircuits(paths):
    """Returns name -> (ports, defaults, element lines) of every subcircuit."""
    lines = []
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    subcircuits, current = {}, None
    for text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=") for w in words[2:] if "=" in w)
            current = subcircuits[words[1]] = (ports, defaults, [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current[2].append(words)
    return subcircuits


def evaluate(text, params):
    text = text.strip("{}'")
    return float(eval(text, {"__builtins__": {}}, dict(params)))


def flatten(subcircuits, name, mapping=None, prefix="", params=None):
    """Returns the kit devices of a subcircuit as (name, model, nets, sizes)."""
    ports, defaults, elements = subcircuits[name]
    mapping = mapping or {p: p for p in ports}
    scope = {k: evaluate(v, {}) for k, v in defaults.items()}
    scope.update(params or {})
    devices = []
    for words in elements:
        if words[0][0].lower() == "c":
            raise SystemExit(f"{name}: ideal element {words[0]} cannot be drawn")
        nodes = [w for w in words[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        values = {k: evaluate(v, scope) for k, v in
                  (w.split("=") for w in words[1:] if "=" in w)}
        nets = [mapping.get(n, prefix + n) for n in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], nets))
            devices += flatten(subcircuits, model, inner,
                               prefix + words[0] + "_", values)
        else:
            devices.append((prefix + words[0], model, nets, values))
    return devices


# ==============================================================================
# Row and channel
# ==============================================================================
def finger_count(entry):
    """Fingers of a placed piece: name@3 is one finger, name@0-9 ten."""
    first, _, last = entry.rstrip("~").partition("@")[2].partition("-")
    return int(last) - int(first) + 1 if last else 1


def pack_tracks(pins, apart):
    """Returns net -> track and the track count of a packed channel.

    Nets whose spans do not overlap share a track. The nets in apart are
    placed first, lowest, and keep APART_GAP free tracks on both sides
    along their span, so no other net runs beside them.
    """
    spans = {}
    for px, _, net in pins:
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    rest = sorted((n for n in spans if n not in apart), key=lambda n: spans[n][0])
    used, kept = {}, {}                 # track -> [(x1, x2)] of nets, of gaps
    track = {}

    def clear(spans_at, level, x1, x2):
        return all(x2 < a or x1 > b for a, b in spans_at.get(level, []))

    for net in [n for n in apart if n in spans] + rest:
        gap = APART_GAP if net in apart else 0
        x1, x2 = spans[net][0] - 0.8, spans[net][1] + 0.8
        level = 0
        while not (clear(used, level, x1, x2) and clear(kept, level, x1, x2)
                   and all(clear(used, k, x1, x2)
                           for k in range(level - gap, level + gap + 1))):
            level += 1
        used.setdefault(level, []).append((x1, x2))
        for k in range(level - gap, level + gap + 1):
            kept.setdefault(k, []).append((x1, x2))
        track[net] = level
    return track, max(track.values()) + 1 + APART_GAP


def draw_cell(layout, name, schematic, order, ports, apart=()):
    """Places the devices of one schematic in order and routes the channel.

    The devices come from the schematic itself, so the drawing cannot drift
    from it. Every terminal rises on its own metal2 strap into a channel
    above the row, where each net owns one metal3 track, so a strap can only
    meet its own net's track. The nets in apart take the lowest tracks, in
    their given order, each with empty tracks on both sides.
    """
    sources = [ROOT / "cells" / "gates.spice", ROOT / "cells" / schematic]
    devices = {d[0]: d for d in flatten(read_subcircuits(sources), name)}
    cell = Cell(layout, name)
    named = {name for entry in order
             for name in entry.rstrip("~").split("@")[0].split("|")}
    missing = named - set(devices)
    if missing:
        raise SystemExit(f"{name}: no such devices {sorted(missing)}")
    for device in named:
        counts = [finger_count(e) for e in order if e.startswith(device + "@")]
        fingers = int(devices[device][3].get("nf", 1))
        if counts and sum(counts) != fingers:
            raise SystemExit(f"{name}: {device} has {fingers} fingers, "
                             f"{sum(counts)} placed")
    order = list(order) + [d for d in devices if d not in named]

    # devices, left to right
    x, well = 0.0, False
    for entry in order:
        flipped = entry.endswith("~")
        device, _, piece = entry.rstrip("~").partition("@")
        if "|" in device:
            x = draw_interleaved(cell, x, [devices[d] for d in device.split("|")])
            x += GAP
            well = False
            continue
        _, model, nets, size = devices[device]
        kind = model.replace("sky130_fd_pr__", "")
        if well and kind.startswith("pfet"):
            x += WELL_GAP - GAP
        well = kind.startswith("pfet")
        if kind.startswith(("nfet", "pfet")):
            nf = int(size.get("nf", 1))
            if piece:
                count = finger_count(entry)
                x = draw_mos(cell, x, kind, size["w"] / nf * count, size["l"],
                             count, nets, dummies=True)
            else:
                x = draw_mos(cell, x, kind, size["w"], size["l"], nf, nets)
        elif kind.startswith("res_high_po"):
            ends = nets[1::-1] if flipped else nets[:2]
            x += 0.6                   # psdm spacing to a tap before it
            x = draw_resistor(cell, x, size["w"], size["l"], ends)
        elif kind.startswith("cap_mim"):
            x = draw_capacitor(cell, x, size["w"], size["l"], nets)
        else:
            raise SystemExit(f"{name}: cannot draw {model}")
        x += GAP

    # one metal3 track a net, one metal2 strap a pin
    floor = cell.bbox().top + 1.0
    nets = sorted({p[2] for p in cell.pins},
                  key=lambda n: min(p[0] for p in cell.pins if p[2] == n))
    if apart:
        track, level = pack_tracks(cell.pins, apart)
        track = {net: floor + t * TRACK_PITCH for net, t in track.items()}
    else:
        track = {net: floor + i * TRACK_PITCH for i, net in enumerate(nets)}
        level = len(nets)
    for px, py, net in cell.pins:
        cell.box("met2", px - STRAP / 2, py - 0.16, px + STRAP / 2, track[net] + 0.2)
        cell.square("via2", px, track[net], 0.2)
    for net in nets:
        xs = [p[0] for p in cell.pins if p[2] == net]
        y = track[net]
        cell.box("met3", min(xs) - 0.17, y - TRACK / 2, max(xs) + 0.17, y + TRACK / 2)
        if net in ports:
            label = db.DText(net, db.DTrans(db.DVector(min(xs), y)))
            cell.cell.shapes(layout.layer(*LAYERS["met3_label"])).insert(label)
            cell.box("met3_pin", min(xs) - 0.17, y - TRACK / 2,
                     min(xs) + 0.17, y + TRACK / 2)

    # ports that no device uses get a labelled stub on a track of their own
    for i, net in enumerate(sorted(set(ports) - set(nets))):
        y = floor + (level + i) * TRACK_PITCH
        cell.box("met3", 0, y - TRACK / 2, 2.0, y + TRACK / 2)
        label = db.DText(net, db.DTrans(db.DVector(0.17, y)))
        cell.cell.shapes(layout.layer(*LAYERS["met3_label"])).insert(label)
        cell.box("met3_pin", 0, y - TRACK / 2, 0.34, y + TRACK / 2)
    return cell


def main(folder, names):
    for name, (schematic, order, *apart) in CELLS.items():
        if names and name not in names:
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        ports = read_subcircuits([ROOT / "cells" / schematic])[name][0]
        draw_cell(layout, name, schematic, order, ports, *apart)
        Path(folder).mkdir(parents=True, exist_ok=True)
        layout.write(str(Path(folder) / f"{name}.gds"))


# ==============================================================================
# Placement, left to right
# ==============================================================================
def common_centroid(half, middle):
    """Unit fingers in a line mirrored about its middle, as name@finger."""
    line = half + middle + half[::-1]
    used = {}
    placed = []
    for group in line:
        used[group] = used.get(group, -1) + 1
        placed.append(f"{group}@{used[group]}")
    return placed


# The units of both legs form one mirrored line, rail switches to its left
# and battery switches to its right, so the two legs see the same array.
DAC_HALF = ["xu_or8", "xu_and8", "xu_or4", "xu_and4", "xu_or8", "xu_and8",
            "xu_or2", "xu_and2", "xu_or8", "xu_and8", "xu_or4", "xu_and4",
            "xu_or8", "xu_and8"]
DAC_SWITCHES = ["en_or8", "bit_or8", "top_or8", "en_or4", "bit_or4", "top_or4",
                "en_or2", "bit_or2", "top_or2", "en_or1", "bit_or1", "top_or1",
                "en_mid", "upper", "en_and8", "bit_and8", "en_and4", "bit_and4",
                "en_and2", "bit_and2", "en_and1", "bit_and1"]
DAC_ORDER = ([f"xr_{s}" for s in DAC_SWITCHES]
             + common_centroid(DAC_HALF, ["xu_or1", "xu_mid", "xu_and1"])
             + [f"xb_{s}" for s in DAC_SWITCHES[::-1]])

# Each leg ends in its input pair (ABBA, dummy gates outside), with the
# switches to the shared sinks beside it, so the high-impedance drain and
# gate nets stay a few microns long. Both resistors lie on the outer side,
# where the longer wires land on the pair's sources, which the resistors
# drive at tens of kilohms. The hold switch and the fixed sink of the lx_sw
# side sit between the pair and its resistor, the sink next to its switch,
# because its drain idles at vss and its charge kicks the leg when the leg
# turns on. A trailing ~ turns a resistor end for end. The shared sinks
# interleave on one diffusion, with the second stage beside them.
RAIL_LEG = ["xpr_feed", "xrr_ref", "xpr_in", "xrr_sense", "xpr_hold",
            "xnr_fix_on", "xnr_fix", "xmr_ref@0", "xmr_sense@0",
            "xmr_sense@1", "xmr_ref@1", "xnr_ref_on", "xnr_out"]
SINKS = ["xn_ref|xn_out"]
SECOND_STAGE = ["xp_in_ref", "xp_in_out", "xp_tail", "xn_mirror",
                "xn_mirror_off", "xn_load", "xn_stage_off", "xn_stage3",
                "xp_stage3", "xp_stage3_off", "xp_diode", "xp_bias_off",
                "xn_diode_on", "xn_diode", "xs_trip_xp1", "xs_trip_xp2",
                "xs_trip_xp3", "xs_trip_xn1", "xs_trip_xn2", "xs_trip_xn3"]
BATTERY_LEG = ["xnb_out", "xnb_ref_on", "xnb_drain_on", "xnb_gate_on",
               "xnb_gate_sink|xnb_drain_sink", "xmb_sense@0", "xmb_ref@0",
               "xmb_ref@1", "xmb_sense@1", "xnb_fix", "xnb_fix_on",
               "xpb_hold", "xrb_sense~", "xpb_in", "xrb_ref~", "xpb_feed"]

# High-impedance and bias nets take the lowest tracks, the slowest first,
# spaced apart, so their straps are short and no switching net runs beside
# them.
QUIET = ["out", "drain_rail", "drain_bat", "stage2", "stage3", "reference",
         "gate_rail", "gate_bat", "mirror", "tail2", "bias_p", "nb",
         "sense_rail", "tap_rail", "sense_bat", "tap_bat"]

CELLS = {
    "trim_dac": ("trim_dac.spice", DAC_ORDER),
    "zero_current_comparator": ("zero_current_comparator.spice",
                                RAIL_LEG + SINKS + SECOND_STAGE + BATTERY_LEG,
                                QUIET),
}

if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
