#!/usr/bin/env python3
# Drawn core of the track-and-hold

import math
import sys
from pathlib import Path

import klayout.db as db

# Device sizes in um, as in the core's schematic
CASCODE_WIDTH = 10
CASCODE_LENGTH = 0.15
CASCODE_FINGERS = 4
DUMMY_FINGERS = 3
EQUALIZER_LENGTH = 0.15
FOLLOWER_WIDTH = 10
FOLLOWER_LENGTH = 0.3
FOLLOWER_FINGERS = 8
HOLD_SIDE = 10.4

# Kit layers
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut sizes and spacings
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8),
}

# Spacings the kit's rules set
SOURCE_DRAIN = 0.29
END_CAP = 0.13
POLY_HEAD = 0.33
DIFF_TO_TAP = 0.34
TAP_WIDTH = 0.41
IMPLANT_MARGIN = 0.125
LVT_MARGIN = 0.18
WELL_INSIDE = 1.03
WELL_OUTSIDE = 0.4
PLATE_TO_OTHER_METAL3 = 1.4

# Floor plan
CENTRE_GAP = 1.6
CHANNEL = 2.2
STACK = 1.4
ROW_GAP = 1.6
PAD = 1.2
STRAP = 0.6
PLANE_MARGIN = 1.0
DEEP_WELL_SPACE = 6.3
GRID = 0.005
# The equalizer's gate contact sits this far below the cascode diffusion, past the hold bar's met1
EQUALIZER_DROP = 1.03


def snap(value):
    return round(value / GRID) * GRID


def pocket_margin():
    """Room in the p-well pocket between the follower's diffusion and the n-well ring."""
    return DIFF_TO_TAP + TAP_WIDTH + 0.5


def device_x():
    """Centre of each side's follower, with the deep n-wells apart."""
    follower = (FOLLOWER_FINGERS * (SOURCE_DRAIN + FOLLOWER_LENGTH) + SOURCE_DRAIN) / 2 + pocket_margin() + WELL_INSIDE
    return math.ceil(2 * (follower + DEEP_WELL_SPACE / 2)) / 2


class Drawing:
    """Shapes by layer in um, and labels."""

    def __init__(self):
        self.boxes = {name: [] for name in LAYERS}
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        pitch = size + space
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for a {layer} cut in ({x0}, {y0}, {x1}, {y1})")
        left = snap(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
        bottom = snap(y0 + (y1 - y0 - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def mirrored(self):
        """The same shapes mirrored about x = 0."""
        other = Drawing()
        for layer, boxes in self.boxes.items():
            other.boxes[layer] = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes]
        return other

    def add(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes[layer] += boxes
        self.labels += other.labels


def contact_column(drawing, x0, y0, x1, y1):
    """Licon, li, mcon and met1 over a diffusion or tap strip."""
    middle = (x0 + x1) / 2
    drawing.cuts("licon", middle - 0.085, y0 + 0.1, middle + 0.085, y1 - 0.1)
    drawing.box("li", middle - 0.085, y0 + 0.02, middle + 0.085, y1 - 0.02)
    drawing.cuts("mcon", middle - 0.085, y0 + 0.11, middle + 0.085, y1 - 0.11)
    drawing.box("met1", middle - 0.13, y0 + 0.05, middle + 0.13, y1 - 0.05)
    return middle


def via_stack(drawing, x0, y0, x1, y1, lowest, highest):
    """Vias from one metal to another over the same box, with the metals between."""
    order = ["met1", "met2", "met3", "met4", "met5"]
    cut = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
    margin = {"via": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
    for below in order[order.index(lowest):order.index(highest)]:
        name = cut[below]
        drawing.cuts(name, x0 + margin[name], y0 + margin[name], x1 - margin[name], y1 - margin[name])
    for metal in order[order.index(lowest):order.index(highest) + 1]:
        drawing.box(metal, x0, y0, x1, y1)


def transistor(drawing, x0, y0, width, length, fingers):
    """Diffusion, gates and contacted strips. Returns the strips' centres and the gates' spans."""
    pitch = SOURCE_DRAIN + length
    x1 = x0 + fingers * pitch + SOURCE_DRAIN
    y1 = y0 + width
    drawing.box("diff", x0, y0, x1, y1)
    drawing.box("nsdm", x0 - DIFF_TO_TAP / 2, y0 - IMPLANT_MARGIN, x1 + DIFF_TO_TAP / 2, y1 + IMPLANT_MARGIN)
    drawing.box("lvtn", x0 - LVT_MARGIN, y0 - LVT_MARGIN, x1 + LVT_MARGIN, y1 + LVT_MARGIN)
    strips = [contact_column(drawing, x0 + i * pitch, y0, x0 + i * pitch + SOURCE_DRAIN, y1) for i in range(fingers + 1)]
    gates = [(x0 + SOURCE_DRAIN + k * pitch, x0 + SOURCE_DRAIN + k * pitch + length) for k in range(fingers)]
    for start, end in gates:
        drawing.box("poly", start, y0, end, y1)
    return strips, gates, (x0, y0, x1, y1)


def gate_contacts(drawing, groups, edge, up, grow=0):
    """Join each group of gates with a contacted poly bar beyond one diffusion edge. Returns the met1 bar's span in y.

    A bar too narrow for a contact grows to the right (grow = 1), to the left (-1) or both ways (0)."""
    sign = 1 if up else -1

    def at(offset):
        return edge + sign * offset

    bars = []
    for group in groups:
        bar_left, bar_right = group[0][0], group[-1][1]
        short = max(0.0, POLY_HEAD - (bar_right - bar_left))
        bar_left -= short * (1 - grow) / 2
        bar_right += short * (1 + grow) / 2
        bars.append((snap(bar_left), snap(bar_right)))
    left, right = min(bar[0] for bar in bars), max(bar[1] for bar in bars)
    for group, (bar_left, bar_right) in zip(groups, bars):
        for start, end in group:
            drawing.box("poly", start, at(0), end, at(0.2))
        drawing.box("poly", bar_left, at(0.2), bar_right, at(0.55))
        drawing.cuts("licon", bar_left + 0.08, at(0.29), bar_right - 0.08, at(0.46))
        drawing.cuts("mcon", bar_left + 0.08, at(0.29), bar_right - 0.08, at(0.46))
    drawing.box("npc", left - 0.02, at(0.19), right + 0.02, at(0.56))
    drawing.box("li", left, at(0.21), right, at(0.54))
    drawing.box("met1", left, at(0.23), right, at(0.83))
    return sorted((at(0.23), at(0.83)))


def end_caps(drawing, gates, edge, up):
    sign = 1 if up else -1
    for start, end in gates:
        drawing.box("poly", start, edge, end, edge + sign * END_CAP)


def tap_column(drawing, x0, y0, y1, implant):
    drawing.box("tap", x0, y0, x0 + TAP_WIDTH, y1)
    drawing.box(implant, x0 - DIFF_TO_TAP / 2, y0 - IMPLANT_MARGIN, x0 + TAP_WIDTH + DIFF_TO_TAP / 2, y1 + IMPLANT_MARGIN)
    return contact_column(drawing, x0, y0, x0 + TAP_WIDTH, y1)


def bus(drawing, strips, y0, y1, left=None, right=None):
    """A met2 bus over strips, with vias down to each strip's met1."""
    left = min(strips) - 0.16 if left is None else left
    right = max(strips) + 0.16 if right is None else right
    drawing.box("met2", left, y0, right, y1)
    for x in strips:
        drawing.cuts("via", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)


def cascodes(drawing, bottom):
    """Track and dummy cascodes of one side, interdigitated on one diffusion that runs to the axis.

    The two sides' diffusions meet under the equalizer's gate on the axis, so the equalizer shares
    each side's innermost drain strip and adds no strip of its own."""
    pitch = SOURCE_DRAIN + CASCODE_LENGTH
    fingers = CASCODE_FINGERS + DUMMY_FINGERS
    inner = -EQUALIZER_LENGTH / 2
    strips, gates, (x0, y0, x1, y1) = transistor(drawing, inner - fingers * pitch - SOURCE_DRAIN, bottom,
                                                 CASCODE_WIDTH, CASCODE_LENGTH, fingers)
    drawing.box("diff", x1, y0, 0, y1)

    # Order the strips dummy, drain, load, drain, dummy, drain, load, drain from the outer end
    # The lone dummy finger stands at the outer end, and a drain strip at the inner end.
    dummy = [gates[0:1], gates[3:5]]
    track = [gates[1:3], gates[5:7]]
    track_bar = gate_contacts(drawing, track, y1, up=True)
    hold_bar = gate_contacts(drawing, dummy, y0, up=False, grow=-1)
    end_caps(drawing, [gate for group in dummy for gate in group], y1, up=True)
    end_caps(drawing, [gate for group in track for gate in group], y0, up=False)

    # Substrate tap at the outer end
    outer = tap_column(drawing, x0 - DIFF_TO_TAP - TAP_WIDTH, y0, y1, "psdm")

    # Place the dummy bus farthest from the follower and the load bus nearest
    sources, loads, dummies = strips[1::2], strips[2::4], strips[0::4]
    port = outer - 2.0
    height = 0.12 * CASCODE_WIDTH
    levels = {name: (y0 + share * CASCODE_WIDTH, y0 + share * CASCODE_WIDTH + height)
              for name, share in (("load", 0.06), ("drain", 0.32), ("vss", 0.54), ("dummy", 0.8))}
    bus(drawing, loads, *levels["load"])
    bus(drawing, sources, *levels["drain"], left=port, right=sources[-1] + 0.13)
    bus(drawing, dummies, *levels["dummy"], left=port)
    bus(drawing, [outer], *levels["vss"], right=0)
    return {"track": track_bar, "hold": hold_bar, "levels": levels, "port": port, "loads": loads, "bottom": y0,
            "top": y1, "outer": x0}


def equalizer(drawing, bottom, top):
    """Gate of the pair-drain equalizer on the axis, between the two sides' inner drain strips.

    Its poly runs down under the hold bar to a contact of its own, whose met1 is the equalize pin.
    Returns that met1's span in y."""
    gate = (-EQUALIZER_LENGTH / 2, EQUALIZER_LENGTH / 2)
    contact = bottom - EQUALIZER_DROP
    drawing.box("poly", gate[0], contact, gate[1], top)
    end_caps(drawing, [gate], top, up=True)
    return gate_contacts(drawing, [[gate]], contact, up=False)


def follower(drawing, centre, bottom):
    """Switched follower of one side in its own deep n-well, p-well tied to its source."""
    pitch = SOURCE_DRAIN + FOLLOWER_LENGTH
    length = FOLLOWER_FINGERS * pitch + SOURCE_DRAIN
    strips, gates, (x0, y0, x1, y1) = transistor(drawing, centre - length / 2, bottom, FOLLOWER_WIDTH,
                                                 FOLLOWER_LENGTH, FOLLOWER_FINGERS)
    gate_bar = gate_contacts(drawing, [gates], y1, up=True)
    end_caps(drawing, gates, y0, up=False)

    # P-well taps on the source
    outer = tap_column(drawing, x0 - DIFF_TO_TAP - TAP_WIDTH, y0, y1, "psdm")
    inner = tap_column(drawing, x1 + DIFF_TO_TAP, y0, y1, "psdm")

    # Deep n-well with its n-well ring and tap
    pocket = (x0 - pocket_margin(), y0 - 0.6, x1 + pocket_margin(), y1 + 1.0)
    ring = WELL_INSIDE + WELL_OUTSIDE
    px0, py0, px1, py1 = pocket
    drawing.box("dnwell", px0 - WELL_INSIDE, py0 - WELL_INSIDE, px1 + WELL_INSIDE, py1 + WELL_INSIDE)
    for box in ((px0 - ring, py0 - ring, px0, py1 + ring), (px1, py0 - ring, px1 + ring, py1 + ring),
                (px0, py0 - ring, px1, py0), (px0, py1, px1, py1 + ring)):
        drawing.box("nwell", *box)
    middle = (ring - TAP_WIDTH) / 2
    tx0, ty0, tx1, ty1 = px0 - ring + middle, py0 - ring + middle, px1 + ring - middle, py1 + ring - middle
    sides = [(tx0, ty0, tx0 + TAP_WIDTH, ty1), (tx1 - TAP_WIDTH, ty0, tx1, ty1)]
    ends = [(tx0 + TAP_WIDTH, ty0, tx1 - TAP_WIDTH, ty0 + TAP_WIDTH), (tx0 + TAP_WIDTH, ty1 - TAP_WIDTH, tx1 - TAP_WIDTH, ty1)]
    for box in sides + ends:
        drawing.box("tap", *box)
        drawing.box("nsdm", box[0] - IMPLANT_MARGIN, box[1] - IMPLANT_MARGIN, box[2] + IMPLANT_MARGIN, box[3] + IMPLANT_MARGIN)
    for box in sides:
        contact_column(drawing, *box)
    for bx0, by0, bx1, by1 in ends:
        drawing.cuts("licon", bx0 + 0.2, by0 + 0.12, bx1 - 0.2, by1 - 0.12)
        drawing.box("li", tx0 + 0.12, by0 + 0.04, tx1 - 0.12, by1 - 0.04)
        drawing.cuts("mcon", bx0 + 0.2, by0 + 0.12, bx1 - 0.2, by1 - 0.12)
        drawing.box("met1", tx0 + 0.075, by0 + 0.045, tx1 - 0.075, by1 - 0.045)

    # Run the held bus below the vdd bus, and the vdd bus out to the ring's inner side
    ring_inner = tx1 - TAP_WIDTH / 2
    height = 0.24 * FOLLOWER_WIDTH
    held = (y0 + 0.1 * FOLLOWER_WIDTH, y0 + 0.1 * FOLLOWER_WIDTH + height)
    supply = (y0 + 0.6 * FOLLOWER_WIDTH, y0 + 0.6 * FOLLOWER_WIDTH + height)
    bus(drawing, [outer] + strips[0::2] + [inner], *held)
    bus(drawing, strips[1::2] + [ring_inner], *supply, right=0)
    return {"gate": gate_bar, "held": held, "supply": supply, "ring": (tx0, ty0, tx1, ty1), "outer": outer}


def side(top_of_array):
    """One side of the core, drawn at x < 0."""
    drawing = Drawing()
    centre = -device_x()

    # Follower above the array, cascodes above the follower
    follower_bottom = top_of_array + PLATE_TO_OTHER_METAL3 + 2.6
    switch = follower(drawing, centre, follower_bottom)
    ring_top = switch["ring"][3]
    cascode_bottom = ring_top + TAP_WIDTH + 2.6
    steering = cascodes(drawing, cascode_bottom)

    # Load from the track drains over to the follower gate, below the hold bar
    load_x = steering["loads"][0]
    load_top = steering["levels"]["load"][1]
    jog = (ring_top + 1.0, ring_top + 1.6)
    steering["load_at"] = ((load_x + centre) / 2, sum(jog) / 2)
    gate_bottom = switch["gate"][0]
    drawing.box("met2", load_x - 0.6, jog[0], load_x + 0.6, load_top)
    drawing.box("met2", centre - 0.6, jog[0], load_x + 0.6, jog[1])
    drawing.box("met2", centre - 0.6, gate_bottom, centre + 0.6, jog[1])
    drawing.cuts("via", centre - 0.6 + 0.085, gate_bottom + 0.085, centre + 0.6 - 0.085, switch["gate"][1] - 0.085)

    # Held node out to the array's channel
    channel = -(CENTRE_GAP / 2 + HOLD_SIDE + CHANNEL / 2)
    held_bottom, held_top = switch["held"]
    drawing.box("met2", channel - STACK / 2, held_bottom, switch["outer"], held_top)
    via_stack(drawing, channel - STACK / 2, held_bottom, channel + STACK / 2, held_top, "met2", "met4")
    drawing.box("met4", channel - STRAP / 2, top_of_array - PLANE_MARGIN, channel + STRAP / 2, held_top)

    # Vss from the cascode taps down the axis to the plate
    vss_bottom, vss_top = steering["levels"]["vss"]
    via_stack(drawing, -1.0, vss_bottom, 0, vss_top, "met2", "met3")
    drawing.box("met3", -1.0, top_of_array - PLANE_MARGIN, 0, vss_top)
    return drawing, steering, switch, channel


def array(drawing):
    """Hold capacitors in a common centroid, ABBA down the left column and BAAB down the right with p as A,
    and a column of dummy units at each end. Returns the top of the met3 plate."""
    step = HOLD_SIDE + ROW_GAP
    columns = {
        "outer_left": -(CENTRE_GAP / 2 + 2 * HOLD_SIDE + CHANNEL),
        "left": -(CENTRE_GAP / 2 + HOLD_SIDE),
        "right": CENTRE_GAP / 2,
        "outer_right": CENTRE_GAP / 2 + HOLD_SIDE + CHANNEL,
    }
    rows = 4
    top = PLANE_MARGIN + rows * HOLD_SIDE + (rows - 1) * ROW_GAP
    plane = (columns["outer_left"] - PLANE_MARGIN, 0, columns["outer_right"] + HOLD_SIDE + PLANE_MARGIN, top + PLANE_MARGIN)
    drawing.box("met3", *plane)

    # Contact each top plate at a small pad in its centre
    pads = {}
    for name, x in columns.items():
        for row in range(rows):
            y = top - row * step - HOLD_SIDE
            drawing.box("capm", x, y, x + HOLD_SIDE, y + HOLD_SIDE)
            centre = (x + HOLD_SIDE / 2, y + HOLD_SIDE / 2)
            drawing.cuts("via3", centre[0] - PAD / 2 + 0.1, centre[1] - PAD / 2 + 0.1, centre[0] + PAD / 2 - 0.1, centre[1] + PAD / 2 - 0.1)
            drawing.box("met4", centre[0] - PAD / 2, centre[1] - PAD / 2, centre[0] + PAD / 2, centre[1] + PAD / 2)
            pads[name, row] = centre

    def strap(start, end):
        (x0, y0), (x1, y1) = start, end
        drawing.box("met4", min(x0, x1) - STRAP / 2, min(y0, y1) - STRAP / 2, max(x0, x1) + STRAP / 2, max(y0, y1) + STRAP / 2)

    # Tie each dummy's top plate down to the bottom plate beside it
    for name, outward in (("outer_left", -1), ("outer_right", 1)):
        for row in range(rows):
            x, y = pads[name, row]
            edge = x + outward * (HOLD_SIDE / 2 + 0.5)
            strap((x, y), (edge, y))
            drawing.box("met4", edge - 0.3, y - 0.3, edge + 0.3, y + 0.3)
            drawing.cuts("via3", edge - 0.2, y - 0.2, edge + 0.2, y + 0.2)

    # Channel wires beside the active columns, with tabs to the outer-row units of their own side
    channels = {"p": -(CENTRE_GAP / 2 + HOLD_SIDE + CHANNEL / 2), "n": CENTRE_GAP / 2 + HOLD_SIDE + CHANNEL / 2}
    for x, column in zip(channels.values(), ("left", "right")):
        strap((x, pads[column, rows - 1][1]), (x, top + PLANE_MARGIN))
        for row in (0, rows - 1):
            strap((x, pads[column, row][1]), pads[column, row])

    # Join the inner-row units of each column
    for name in ("left", "right"):
        strap(pads[name, 1], pads[name, 2])

    # Cross the array on met5, p over row 1 to the right column and n over row 2 to the left
    # Land each link beside its pad, because Magic loses a MIM contact that has a via4 on it
    for channel, row, target in ((channels["p"], 1, "right"), (channels["n"], 2, "left")):
        x, y = pads[target, row]
        x += 1.5 if channel > x else -1.5
        strap(pads[target, row], (x, y))
        for middle in (channel, x):
            drawing.box("met4", middle - PAD / 2, y - PAD / 2, middle + PAD / 2, y + PAD / 2)
            drawing.cuts("via4", middle - 0.4, y - 0.4, middle + 0.4, y + 0.4)
        drawing.box("met5", min(channel, x) - 0.8, y - 0.8, max(channel, x) + 0.8, y + 0.8)
    return top + PLANE_MARGIN, plane, channels


def core():
    drawing = Drawing()
    top_of_array, plane, _ = array(drawing)
    left, steering, switch, channel = side(top_of_array)
    drawing.add(left)
    drawing.add(left.mirrored())

    # Equalizer gate on the axis, with its contact below the hold bar
    equalize = equalizer(drawing, steering["bottom"], steering["top"])

    # Clock buses across both sides
    for name in ("track", "hold"):
        y0, y1 = steering[name]
        drawing.box("met1", steering["outer"], y0, -steering["outer"], y1)

    # Port labels
    levels, port = steering["levels"], steering["port"]
    for sign, suffix in ((-1, "p"), (1, "n")):
        drawing.label("met2", f"drain_{suffix}", sign * -(port + 0.3), sum(levels["drain"]) / 2)
        drawing.label("met2", f"dummy_{suffix}", sign * -(port + 0.3), sum(levels["dummy"]) / 2)
        drawing.label("met2", f"load_{suffix}", sign * -steering["load_at"][0], steering["load_at"][1])
        drawing.label("met4", f"held_{suffix}", sign * -channel, top_of_array - PLANE_MARGIN / 2)
    drawing.label("met1", "track", 0, sum(steering["track"]) / 2)
    drawing.label("met1", "hold", 0, sum(steering["hold"]) / 2)
    drawing.label("met1", "equalize", 0, sum(equalize) / 2)
    drawing.label("met2", "vdd", 0, sum(switch["supply"]) / 2)
    drawing.label("met3", "vss", 0, plane[1] + PLANE_MARGIN / 2)
    return drawing


def write(drawing, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tha_core")
    for name, boxes in drawing.boxes.items():
        if not boxes:
            continue
        region = db.Region()
        for box in boxes:
            region.insert(db.DBox(*box).to_itype(layout.dbu))
        if not name.startswith(("licon", "mcon", "via")):
            region.merge()
        cell.shapes(layout.layer(*LAYERS[name])).insert(region)
    for layer, text, x, y in drawing.labels:
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.dbbox()
    print(f"tha_core: wrote {path}, {box.width():.2f} x {box.height():.2f} um", file=sys.stderr)


def main():
    if FOLLOWER_FINGERS % 2:
        sys.exit("tha_core: the follower finger count must be even, so that sources end its diffusion")
    if (CASCODE_FINGERS, DUMMY_FINGERS) != (4, 3):
        sys.exit("tha_core: the cascode strip order is drawn for four track and three dummy fingers")
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tha_core.gds")
    write(core(), path)


if __name__ == "__main__":
    main()
