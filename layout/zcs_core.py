# ------------------------------------------------------------------------------
# zcs_core.py  Drawn cells of the zero-current core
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
    # contact slot 2 um long, at the inner end of each head
    for start, slot, net in ((x0, x0 + head - 2.0, nets[0]),
                             (end - head, end - head, nets[1])):
        cell.box("licon", slot, -0.095, slot + 2.0, 0.095)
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


# ==============================================================================
# Rail switch and sample latch
# ==============================================================================
PAIR_ROWS = 3        # rows of the rail pair, fingers split evenly
PAIR_GAP = 2.31      # diffusion to diffusion across a gate strap and tap
PAIR_PITCH_M3 = 6.4  # metal3 stripe pitch over the pair
PAIR_STRIPE = 5.4    # metal3 stripe width over the pair
BAR = 3.0            # metal3 bar width of lx_sw and rail
TRUNK = 2.0          # metal2 gate trunk of the pair, less 0.4 um

# The gate sense of the rail switch takes the lowest tracks: its skewed
# inverter pulls down through 0.42 um by 1 um, and 15 fF of channel wire
# on its output doubled the delay to pair_off.
SENSE_TRACKS = ["sense_low", "sense_high", "shift_a", "shift_b", "pair_off"]


def via_array(cell, layer, x1, y1, x2, y2, size, pitch, margin):
    """Fills a box, less its margin, with square vias at one pitch."""
    across = int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1
    up = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
    if across < 1 or up < 1:
        raise SystemExit(f"no room for {layer} in {x1:.2f},{y1:.2f} {x2:.2f},{y2:.2f}")
    sx = (x1 + x2) / 2 - (across - 1) * pitch / 2
    sy = (y1 + y2) / 2 - (up - 1) * pitch / 2
    for i in range(across):
        for j in range(up):
            cell.square(layer, sx + i * pitch, sy + j * pitch, size)


def label(cell, layer, net, x1, y1, x2, y2):
    """Port label and pin shape on a metal box already drawn."""
    text = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    cell.cell.shapes(cell.layout.layer(*LAYERS[layer + "_label"])).insert(text)
    cell.box(layer + "_pin", x1, y1, x2, y2)


def draw_narrow_resistor(cell, x0, w, l, nets):
    """Draws res_high_po of 0.35 um, one contact slot and mcon row a head."""
    head = 2.08
    end = x0 + 2 * head + l
    half = w / 2
    cell.box("poly", x0, -half, end, half)
    cell.box("polyres", x0 + head, -half, end - head, half)
    cell.box("npc", x0 - 0.095, -0.44, end + 0.095, 0.44)
    cell.box("rpm", x0 - 0.2, -0.635, end + 0.2, 0.635)
    cell.box("psdm", x0 - 0.33, -0.76, end + 0.33, 0.76)
    # contact slot 2 um long, at the inner end of each head
    for start, slot, net in ((x0, x0 + head - 2.0, nets[0]),
                             (end - head, end - head, nets[1])):
        cell.box("licon", slot, -0.095, slot + 2.0, 0.095)
        cell.box("li", start, -half, start + 2.16, half)
        for i in range(5):
            cell.square("mcon", start + 0.3 + i * 0.36, 0, 0.17)
        cell.box("met1", start + 0.03, -half, start + 2.13, half)
        cell.pad(start + 1.04, 0, net)
    return end + 0.33


def place_row(cell, devices, order, x):
    """Places devices left to right at x, with the entries of draw_cell.

    An entry name@3 is one finger of name with dummy gates, name@0-9 ten;
    a trailing ~ turns a resistor end for end. Returns the next free x.
    """
    named = {e.rstrip("~").split("@")[0] for e in order}
    missing = named - set(devices)
    if missing:
        raise SystemExit(f"no such devices {sorted(missing)}")
    for device in named:
        counts = [finger_count(e) for e in order if e.startswith(device + "@")]
        fingers = int(devices[device][3].get("nf", 1))
        if counts and sum(counts) != fingers:
            raise SystemExit(f"{device} has {fingers} fingers, {sum(counts)} placed")
    order = list(order) + [d for d in devices if d not in named]
    well = False
    for entry in order:
        flipped = entry.endswith("~")
        device, _, piece = entry.rstrip("~").partition("@")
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
            draw = draw_narrow_resistor if size["w"] < 0.69 else draw_resistor
            x = draw(cell, x, size["w"], size["l"], ends)
        elif kind.startswith("cap_mim"):
            x = draw_capacitor(cell, x, size["w"], size["l"], nets)
        else:
            raise SystemExit(f"cannot draw {model}")
        x += GAP
    return x


def route_channel(cell, ports, floor, reach, last, last_width, first=(), wide=None):
    """One metal3 track a net above the row; the last net's track is a bar.

    reach maps a net to an x that its track must also cover, where a trunk
    from outside the channel lands on it. The nets in first take the lowest
    tracks in their order, so that paired nets get straps of equal length;
    a tuple there puts nets whose pins do not overlap on one track. wide
    gives some nets a track wider than the rest. Returns the track of every
    net.
    """
    wide = wide or {}
    shared = [(n,) if isinstance(n, str) else tuple(n) for n in first]
    placed = {net for group in shared for net in group}
    rest = sorted({p[2] for p in cell.pins} - {last} - placed,
                  key=lambda n: min(p[0] for p in cell.pins if p[2] == n))
    width = {net: wide.get(net, TRACK) for group in shared + [(n,) for n in rest]
             for net in group}
    width[last] = last_width
    track, edge = {}, floor - TRACK / 2 - (TRACK_PITCH - TRACK)
    for group in shared + [(n,) for n in rest]:
        size = max(width[net] if net else TRACK for net in group)
        for net in group:
            if net:
                track[net] = edge + TRACK_PITCH - TRACK + size / 2
        edge += TRACK_PITCH - TRACK + size
    for group in shared:
        spans = sorted((min(p[0] for p in cell.pins if p[2] == n),
                        max(p[0] for p in cell.pins if p[2] == n)) for n in group if n)
        if any(b[0] - a[1] < 1.0 for a, b in zip(spans, spans[1:])):
            raise SystemExit(f"nets {group} overlap on one track")
    track[last] = edge + TRACK_PITCH - TRACK / 2 + 0.2 + last_width / 2
    box = cell.bbox()
    for px, py, net in cell.pins:
        cell.box("met2", px - STRAP / 2, py - 0.16, px + STRAP / 2, track[net] + 0.2)
        cell.square("via2", px, track[net], 0.2)
    for net, y in track.items():
        xs = [p[0] for p in cell.pins if p[2] == net] + [reach.get(net, None)]
        xs = [x for x in xs if x is not None]
        half = width[net] / 2
        left, right = min(xs) - 0.17, max(max(xs) + 0.17, min(xs) + 0.63)
        if net == last:
            left, right = min(left, box.left), max(right, box.right)
        cell.box("met3", left, y - half, right, y + half)
        if net in ports:
            label(cell, "met3", net, left, y - half, left + 0.34, y + half)
    return track


def draw_pair(cell, x0, y0, pair, lower):
    """Draws a back-to-back PMOS pair as rows of shared diffusion.

    Columns run drain a, source, drain b, source, so each source column
    joins one finger of each device and carries the pair's current across
    without metal. Drains rise on metal1 into metal2 stripes along each row
    and from there into interleaved metal3 stripes, which end on a bar of
    their net above (device a) or below (device b) the rows. Returns the
    right edge of the stripes and the lower edge of the upper bar.
    """
    (name_a, model, nets_a, size_a), (name_b, model_b, nets_b, size_b) = pair
    drain_a, gate, source, body = nets_a
    drain_b = nets_b[0]
    fingers = int(size_a["nf"])
    if (model != model_b or nets_b[1:] != nets_a[1:] or source != body
            or size_a["w"] != size_b["w"] or size_a["l"] != size_b["l"]
            or int(size_b["nf"]) != fingers
            or (2 * fingers) % (4 * PAIR_ROWS)):
        raise SystemExit(f"cannot draw {name_a} and {name_b} as one pair")
    per_row = 2 * fingers // PAIR_ROWS
    finger = size_a["w"] / fingers
    length = size_a["l"]
    pitch = length + SD
    width = per_row * pitch + SD
    nets = {0: drain_a, 2: drain_b}

    # gate trunk on the left, source trunk on the right, both metal2
    gate_x = x0 - 1.0
    source_x = x0 + width + 1.2
    rows = [y0 + r * (finger + PAIR_GAP) for r in range(PAIR_ROWS)]
    high = rows[-1] + finger + PAIR_GAP - 0.25

    for y in rows:
        top = y + finger
        cell.box("diff", x0, y, x0 + width, top)
        cell.box("psdm", x0 - 0.125, y - 0.125, x0 + width + 0.125, top + 0.125)
        if model.endswith("_lvt"):
            cell.box("lvtn", x0 - 0.18, y - 0.18, x0 + width + 0.18, top + 0.18)

        # gates, barred and contacted along both ends
        for f in range(per_row):
            px = x0 + f * pitch + SD
            cell.box("poly", px, y - 0.25, px + length, top + 0.25)
        # npc past the last gate contact by 0.1 um, its least enclosure
        last = x0 + (per_row - 1) * pitch + SD + length / 2 + 0.085
        for bar in (y - 0.65, top + 0.25):
            cell.box("poly", x0 - 0.5, bar, x0 + width - SD, bar + 0.4)
            cell.box("npc", x0 - 0.5, bar + 0.015,
                     max(x0 + width - SD, last + 0.1), bar + 0.385)
            cell.box("li", x0 - 0.5, bar + 0.035, x0 + width - SD, bar + 0.365)
            for f in range(per_row):
                cx = x0 + f * pitch + SD + length / 2
                cell.square("licon", cx, bar + 0.2, 0.17)
                if f % 2 == 0:
                    cell.square("mcon", cx, bar + 0.2, 0.17)

        # Drain columns carry li and metal1 along the whole finger. A source
        # column passes the current straight across from one finger to the
        # next, so it is contacted only at the middle, where the source
        # stripe lands, which keeps its wire beside the gates short.
        for c in range(per_row + 1):
            cx = x0 + c * pitch
            if c % 2:
                middle = y + finger / 2
                cell.contact_column(cx + 0.06, cx + 0.23, middle - 0.6, middle + 0.6)
                cell.box("li", cx + 0.06, middle - 0.7, cx + 0.23, middle + 0.7)
                cell.square("mcon", cx + SD / 2, middle, 0.17)
                cell.box("met1", cx, middle - 0.3, cx + SD, middle + 0.3)
                continue
            cell.contact_column(cx + 0.06, cx + 0.23, y + 0.06, top - 0.06)
            cell.box("li", cx + 0.06, y + 0.06, cx + 0.23, top - 0.06)
            via_array(cell, "mcon", cx + 0.06, y + 0.06, cx + 0.23, top - 0.06,
                      0.17, 0.36, 0.0)
            cell.box("met1", cx, y + 0.03, cx + SD, top - 0.03)

        # metal2 stripes: drain a low, source in the middle, drain b high
        stripes = {drain_a: (y + 0.15, y + finger / 2 - 0.55),
                   source: (y + finger / 2 - 0.2, y + finger / 2 + 0.2),
                   drain_b: (y + finger / 2 + 0.55, top - 0.15)}
        for net, (s1, s2) in stripes.items():
            right = source_x + 0.2 if net == source else x0 + width + 0.3
            cell.box("met2", x0 - 0.1 if net != source else x0 + pitch - 0.1,
                     s1, right, s2)
        for c in range(per_row + 1):
            net = nets.get(c % 4, source)
            s1, s2 = stripes[net]
            cx = x0 + c * pitch + SD / 2
            via_array(cell, "via1", cx - 0.1, s1, cx + 0.1, s2, 0.15, 0.32, 0.0)

    # Gate straps over each pair of bars are metal1 only, joining the metal2
    # trunk at the left: metal2 under the metal3 stripes put 0.4 pF from
    # the gate onto lx_sw and the rail.
    straps = [(rows[0] - 0.65, rows[0] - 0.25)]
    straps += [(y + finger + 0.25, y + finger + PAIR_GAP - 0.25) for y in rows[:-1]]
    straps += [(rows[-1] + finger + 0.25, rows[-1] + finger + 0.65)]
    for s1, s2 in straps:
        cell.box("met1", gate_x - TRUNK, s1, x0 + width + 0.3, s2)
        via_array(cell, "via1", gate_x - TRUNK, s1, gate_x + 0.2, s2, 0.15, 0.32, 0.085)
    cell.box("met2", gate_x - TRUNK, straps[0][0], gate_x + 0.2, straps[-1][1])

    # well taps between the rows and outside them, tied to the source trunk
    taps = [rows[0] - 1.36] + [y + finger + 0.95 for y in rows]
    for t in taps:
        cell.box("tap", x0, t, source_x + 0.3, t + 0.41)
        cell.box("nsdm", x0 - 0.125, t - 0.125, source_x + 0.425, t + 0.535)
        cell.box("li", x0, t + 0.12, source_x + 0.3, t + 0.29)
        for i in range(int((source_x + 0.1 - x0) / 0.34)):
            cell.square("licon", x0 + 0.25 + i * 0.34, t + 0.205, 0.17)
        cell.square("mcon", source_x, t + 0.205, 0.17)
        cell.box("met1", source_x - 0.16, t + 0.04, source_x + 0.16, t + 0.37)
        cell.square("via1", source_x, t + 0.205, 0.15)
    cell.box("met2", source_x - 0.2, taps[0], source_x + 0.2, taps[-1] + 0.41)
    cell.box("nwell", x0 - 0.6, taps[0] - 0.3, source_x + 0.6, taps[-1] + 0.71)

    # metal3 stripes, drain a rising to the upper bar, drain b to the lower
    left, right = x0 - 0.1, x0 + width + 0.3
    count = int((right - left + PAIR_PITCH_M3 - PAIR_STRIPE) / PAIR_PITCH_M3)
    start = (left + right) / 2 - (count * PAIR_PITCH_M3 - (PAIR_PITCH_M3 - PAIR_STRIPE)) / 2
    upper = high + 0.6
    for k in range(count):
        sx = start + k * PAIR_PITCH_M3
        net = drain_a if k % 2 == 0 else drain_b
        y1, y2 = (rows[0], upper) if net == drain_a else (lower, rows[-1] + finger)
        cell.box("met3", sx, y1, sx + PAIR_STRIPE, y2)
        for y in rows:
            s1, s2 = (y + 0.15, y + finger / 2 - 0.55) if net == drain_a else \
                     (y + finger / 2 + 0.55, y + finger - 0.15)
            via_array(cell, "via2", max(sx, left), s1, min(sx + PAIR_STRIPE, right), s2,
                      0.2, 0.4, 0.1)
    return start + count * PAIR_PITCH_M3 - (PAIR_PITCH_M3 - PAIR_STRIPE), upper


def draw_rail_switch(layout):
    """Driver row with its channel below, the rail pair above on the rail bar."""
    name = "rail_switch"
    sources = [ROOT / "cells" / "gates.spice", ROOT / "cells" / "rail_switch.spice"]
    subcircuits = read_subcircuits(sources)
    ports = subcircuits[name][0]
    devices = {d[0]: d for d in flatten(subcircuits, name)}
    pair = [devices.pop(n) for n in ("xmr1", "xmr2") if n in devices]
    if len(pair) != 2:
        raise SystemExit(f"{name}: no rail pair xmr1, xmr2")
    gate, rail, lx = pair[0][2][1], pair[1][2][0], pair[0][2][0]

    # driver devices, the output stage first, next to the gate trunk
    cell = Cell(layout, name)
    x0 = 1.0 + TRUNK
    place_row(cell, devices, ["xmpu", "xmpd", "xmpk", "xmpf"], x0)

    # channel, rail last as the wide bar the pair stands on
    floor = cell.bbox().top + 1.0
    track = route_channel(cell, ports, floor, {gate: x0 - 1.0 - TRUNK}, rail, BAR,
                          SENSE_TRACKS, {gate: 1.0, "vss": 1.0, "vbat": 1.0})

    # pair above the rail bar, gate trunk down to the gate track
    y0 = track[rail] + BAR / 2 + 3.0
    right, upper = draw_pair(cell, x0, y0, pair, track[rail])
    cell.box("met2", x0 - 1.0 - TRUNK, track[gate] - 0.5, x0 - 0.8, y0)
    via_array(cell, "via2", x0 - 1.0 - TRUNK, track[gate] - 0.5, x0 - 0.8,
              track[gate] + 0.5, 0.2, 0.4, 0.1)

    # Both bars run across the whole cell, lx_sw over the pair, and carry
    # metal4 as well, because 3 um of metal3 fed from one end adds about
    # 1 ohm to the pair; the level above can land on the metal4 anywhere.
    box = cell.bbox()
    for y1 in (track[rail] - BAR / 2, upper):
        cell.box("met3", box.left, y1, box.right, y1 + BAR)
        cell.box("met4", box.left, y1, box.right, y1 + BAR)
        via_array(cell, "via3", box.left, y1, box.right, y1 + BAR, 0.2, 0.4, 0.1)
    label(cell, "met3", lx, box.left, upper, box.left + 1.0, upper + BAR)
    return cell


# The clock driver stands next to the StrongARM. Its lx_sw and vbat halves
# mirror about the tail, input, bleed pull-up, latch, switch, idle switch,
# precharge and output load at equal distances, because the battery drain's
# trip moved by more than 25 mV for 2 fF more on one output. Each bleed
# stands between its half's latch and input, inside the span of its
# output's track, so neither track grows longer. Both bleed gates rise on
# straps of equal length across the two output tracks to cal_clk, so each
# output gains the same coupling to it. The rail input and its precharge
# sit at the right end, and the decision logic after them. The battery
# record sits with the clock's storage node, which it also loads.
SAMPLE_ORDER = [
    "xr_trig", "xm_trig_c", "xn_set", "xn_set_zen", "xp_clear",
    "xk_clk_xc", "xk_clk_xpk", "xk_clk_xnk", "xp_mode", "xn_mode",
    "xp_bat_c", "xp_bat_m", "xn_bat_c", "xn_bat_m",
    "xp_mode_b", "xn_mode_b", "xp_on", "xk_clk_xpo", "xk_clk_xno",
    "xn_clk_p", "xp_clk_p", "xp_pre_dp", "xp_pre_np", "xp_pre_op",
    "xm_sw_o", "xm_sw_p", "xm_latch_p", "xp_latch_p", "xp_bleed_p",
    "xm_in_p@0", "xm_tail", "xm_in_b@0",
    "xp_bleed_n", "xp_latch_n", "xm_latch_n", "xm_sw_b", "xm_sw_r",
    "xp_pre_on", "xp_pre_nn", "xp_pre_db", "xp_sample", "xn_sample",
    "xp_pre_dr", "xm_in_r@0",
]

# The clock takes the lowest track, away from the StrongARM's nodes. The
# nodes of the two halves share a track, one half each, and the crossed
# outputs lie side by side, with empty tracks between the groups, because
# 1 fF more on one output moves the battery drain's trip by 15 mV.
SAMPLE_TRACKS = ["clk", "", "", ("drain_p", "drain_b"), "", ("node_p", "node_n"),
                 "", "", "out_p", "out_n", "", "", "drain_r", "tail"]


def draw_sample_latch(layout):
    """One row with its channel above, vbat and vss the outer tracks."""
    name = "sample_latch"
    sources = [ROOT / "cells" / "gates.spice", ROOT / "cells" / "sample_latch.spice"]
    subcircuits = read_subcircuits(sources)
    ports = subcircuits[name][0]
    devices = {d[0]: d for d in flatten(subcircuits, name)}
    cell = Cell(layout, name)
    place_row(cell, devices, SAMPLE_ORDER, 0.0)
    route_channel(cell, ports, cell.bbox().top + 1.0, {}, "vbat", 1.0,
                  SAMPLE_TRACKS)
    return cell


DRAWN = {"rail_switch": draw_rail_switch, "sample_latch": draw_sample_latch}


def write_drawn(folder, names):
    """Writes the rail switch and the sample latch."""
    for name, draw in DRAWN.items():
        if names and name not in names:
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        Path(folder).mkdir(parents=True, exist_ok=True)
        layout.write(str(Path(folder) / f"{name}.gds"))



if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
    write_drawn(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
