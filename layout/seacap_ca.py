# Seacap charge-amplifier core layout

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes (um)
INPUT_W, INPUT_L, INPUT_UNITS = 7.5, 1.5, 2            # XM1, XM2
CASCODE_W, CASCODE_L, CASCODE_UNITS = 12.0, 2.0, 2     # XM1C, XM2C
LOAD_W, LOAD_L, LOAD_UNITS = 18.0, 3.0, 2              # XM3, XM4
OUTPUT_W, OUTPUT_L, OUTPUT_NG = 70.0, 1.0, 10          # XM6
MIRROR_FINGER_W, MIRROR_L = 0.75, 8.0                  # XM8, XM5, XM7
BIAS_NG, TAIL_NG, SINK_NG = 1, 6, 19
SINK_ROW_NG = (5, 5, 5, 4)                             # XM7 fingers in each mirror row
CLAMP_W, CLAMP_L = 0.5, 0.13                           # XMPB, XMPD, XMPV
TAIL_SWITCH_W, TAIL_SWITCH_L = 2.0, 0.13               # XMPT
SWITCH_L = 0.5                                         # S1, S2, S3, XSN, XSP, XKP
S1_N_W, S1_P_W = 4.0, 2.0
S2_N_W, S2_P_W = 1.0, 1.0
S3_N_W, S3_P_W = 1.0, 2.0
PLATE_N_W, PLATE_P_W, PLATE_L = 1.0, 2.0, 0.13
KEEP_W, KEEP_L = 0.3, 0.5
RESET_N_W, RESET_P_W, PLATE_TIE_W = 2.0, 4.0, 0.3      # XSN, XSP, XKP
LOGIC_L, SLOW_W, SLOW_L = 0.13, 0.15, 2.0              # delay gate, XNB and XPB slow
NAND_N_W, NAND_P_W, INVERTER_N_W, INVERTER_P_W = 0.15, 0.3, 0.3, 0.5
CF_SIDE = 14.48
CC_SIDE, CB_SIDE, CR_SIDE, CD_SIDE = 40.0, 46.0, 52.0, 18.0
RZ_W, RZR_W, RZR_L, RD_W = 0.5, 0.5, 10.0, 0.5

# folded resistors, each segment and bend count as in the schematic
RZ_SEGMENT, RZ_BENDS = 21.95, 3
RD_SEGMENT, RD_BENDS = 21.84, 39

# top plate net of each CF unit: lower left, lower right, upper left, upper right
CF_TOP_NETS = ("CTR", "CTR", "CTR", "CTR")

PORTS = ("VDD VSS VP VN VCM CTR TOP BOT OUTCA IBIAS PD PDB "
         "PH1 PH1B PH1E PH1EB PH2 PH2B").split()

# layers (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
NWELL, PSD, SUBSTRATE = (31, 0), (14, 0), (40, 0)
METAL4_PIN, TOPMETAL2_PIN = (50, 2), (134, 2)

# wiring (um)
TRACK_PITCH, LINE_PITCH = 0.6, 0.8
ROW_GAP, WELL_GAP = 1.0, 2.0
UNIT_PITCH = 4.7

# least space between wires of different nets, for the check before writing
SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.24, TOPMETAL1: 1.64, TOPMETAL2: 2.0}

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/seacap_ca.gds")
KLAYOUT_PATH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"

lib = gdstk.Library("seacap_ca", unit=1e-6, precision=1e-9)
top = gdstk.Cell("seacap_ca")
lib.add(top)
kit_cells = {}
drawn = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, net_name=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    if net_name is not None and layer in SPACING:
        drawn.setdefault(layer, []).append((x0, y0, x1, y1, net_name))


def square(layer, x, y, half, net_name=None):
    box(layer, x - half, y - half, x + half, y + half, net_name)


def kit_cell(kind, **params):
    """The kit's PCell, made once by KLayout and read back."""
    text = {key: f"{value:g}u" if isinstance(value, float) else str(value) for key, value in params.items()}
    name = kind + "".join(f"_{key}{value}" for key, value in text.items()).replace(".", "p")
    if name not in kit_cells:
        # KLayout takes seconds a cell, so each one is kept beside the output. Delete
        # build/gds/kit after a kit update.
        path = OUT.parent / "kit" / f"{name}.gds"
        if not path.exists():
            print(f"layout: making kit cell {name}", flush=True)
            path.parent.mkdir(parents=True, exist_ok=True)
            env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), PCELL_KIND=kind, PCELL_NAME=name,
                       PCELL_PARAMS=json.dumps(text), PCELL_OUT=str(path))
            script = Path(__file__).with_name("kit_pcell.py")
            subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, check=True, stdout=subprocess.DEVNULL)
        cell = gdstk.read_gds(str(path)).cells[0]
        cell.name = name
        lib.add(cell)
        kit_cells[name] = cell
    return kit_cells[name]


def shapes(cell, layer):
    found = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


def place(cell, x, y, rotation=0.0):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


# wires of one net

class Net:
    def __init__(self, name):
        self.name = name

    def track(self, y, x0, x1, layer=METAL3, half=0.15):
        """Horizontal wire reaching 0.3 um past both ends for their vias."""
        low, high = sorted((x0, x1))
        box(layer, low - 0.3, y - half, high + 0.3, y + half, self.name)

    def line(self, x, y0, y1, layer=METAL4, half=0.15):
        low, high = sorted((y0, y1))
        box(layer, x - half, low - 0.3, x + half, high + 0.3, self.name)

    def via3(self, x, y):
        square(VIA3, x, y, 0.095)

    def stack(self, x, y, low, high):
        """Vias from metal level low up to high at one point (6 is TopMetal1, 7 TopMetal2)."""
        for level in range(low, high + 1):
            if level == 7:
                square(TOPMETAL2, x, y, 1.5, self.name)
            elif level == 6:
                square(TOPMETAL1, x, y, 1.0, self.name)
            elif level == 5:
                square(METAL5, x, y, 0.31, self.name)
            elif level == 1:
                box(METAL1, x - 0.145, y - 0.18, x + 0.145, y + 0.18, self.name)
            else:
                layer = (METAL2, METAL3, METAL4)[level - 2]
                box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25, self.name)
        for level in range(low, high):
            if level == 6:
                square(TOPVIA2, x, y, 0.45)
            elif level == 5:
                square(TOPVIA1, x, y, 0.21)
            else:
                square((VIA1, VIA2, VIA3, VIA4)[level - 1], x, y, 0.095)

    def drop(self, pin, y_track):
        """Via1 at the end of a strip or on a gate bar, Metal2 to the track, Via2."""
        x, y0, y1 = pin.x, pin.y0, pin.y1
        if pin.bar:
            y_pin = (y0 + y1) / 2
        elif y_track > y1:
            y_pin = y1 - 0.145
            box(METAL1, x - 0.145, y1 - 0.36, x + 0.145, y1, self.name)
        else:
            y_pin = y0 + 0.145
            box(METAL1, x - 0.145, y0, x + 0.145, y0 + 0.36, self.name)
        square(VIA1, x, y_pin, 0.095)
        low, high = sorted((y_pin, y_track))
        if high - low < 0.45:
            # lengthen a short jog, which would miss the Metal2 area rule
            low, high = (low + high) / 2 - 0.225, (low + high) / 2 + 0.225
        box(METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145, self.name)
        square(VIA2, x, y_track, 0.095)


nets = {}


def net(name):
    return nets.setdefault(name, Net(name))


class Pin:
    def __init__(self, net_name, x, y0, y1, bar=False):
        self.net, self.x, self.y0, self.y1, self.bar = net_name, x, y0, y1, bar


# transistors and taps

class Mos:
    def __init__(self, kind, w, l, gate, strips, ng=1):
        assert len(strips) == ng + 1
        self.kind, self.gate_net, self.strip_nets = kind, gate, strips
        self.cell = kit_cell(kind, w=w, l=l, ng=ng)
        activ = shapes(self.cell, ACTIV)
        self.width = max(b[1][0] for b in activ)
        self.height = max(b[1][1] for b in activ)

    def place(self, x, y, gate_side="below"):
        place(self.cell, x, y)
        self.x, self.y = x, y
        strips = [b for b in shapes(self.cell, METAL1) if b[0][1] > -0.01 and b[1][1] > 0.2]
        self.strips = []
        for ((x0, y0), (x1, y1)), name in zip(strips, self.strip_nets):
            self.strips.append(Pin(name, x + (x0 + x1) / 2, y + y0, y + y1))
            box(METAL1, x + x0, y + y0, x + x1, y + y1, name)

        # gate bar with a contact on every finger
        polys = shapes(self.cell, GATPOLY)
        centres = [x + (b[0][0] + b[1][0]) / 2 for b in polys]
        self.fingers = centres
        left, right = centres[0], centres[-1]
        if gate_side == "below":
            bar_y = y - 0.5
            for (x0, y0), (x1, _) in polys:
                box(GATPOLY, x + x0, bar_y, x + x1, y + y0 + 0.01)
        else:
            bar_y = y + self.height + 0.5
            for (x0, _), (x1, y1) in polys:
                box(GATPOLY, x + x0, y + y1 - 0.01, x + x1, bar_y)
        box(GATPOLY, left - 0.16, bar_y - 0.16, right + 0.16, bar_y + 0.16)
        for centre in centres:
            square(CONT, centre, bar_y, 0.08)
        box(METAL1, left - 0.15, bar_y - 0.16, right + 0.15, bar_y + 0.16, self.gate_net)
        self.gate = Pin(self.gate_net, centres[len(centres) // 2], bar_y - 0.16, bar_y + 0.16, bar=True)
        self.bar_y = bar_y
        return self


class Tap:
    def __init__(self, kind):
        self.kind = kind
        self.cell = kit_cell(kind, w=1.0, l=1.0)
        self.width, self.height = 1.0, 1.0
        self.net_name = "VSS" if kind == "ptap1" else "VDD"

    def place(self, x, y, gate_side=None):
        place(self.cell, x, y)
        self.x, self.y = x, y
        box(METAL1, x + 0.08, y + 0.03, x + 0.92, y + 0.97, self.net_name)
        self.pin = Pin(self.net_name, x + 0.5, y + 0.03, y + 0.97)
        self.strips = [self.pin]
        return self


def nmos(w, l, gate, strips, ng=1):
    return Mos("nmos", w, l, gate, strips, ng)


def pmos(w, l, gate, strips, ng=1):
    return Mos("pmos", w, l, gate, strips, ng)


def split(w, units):
    # the PCell leaves out the contacts of a finger that is off the 10 nm grid
    unit = round(w / units, 2)
    assert math.isclose(unit * units, w), f"{w} um does not split into {units} units on the 10 nm grid"
    return unit


def alternate(first, second, ng):
    return tuple((first, second)[index % 2] for index in range(ng + 1))


def lay_row(devices, x, y, gate_sides=None):
    """Place devices left to right from x on one baseline."""
    for index, device in enumerate(devices):
        device.place(x, y, (gate_sides or {}).get(index, "below"))
        x += device.width + ROW_GAP
    return devices


def at_centre(device, centre, y, gate_side="below"):
    return device.place(snap(centre - device.width / 2), y, gate_side)


def nwell(x0, y0, x1, y1):
    box(NWELL, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


def cover(dummy, net_name):
    """Metal1 over a dummy, shorting its gate to both strips."""
    xs = [pin.x for pin in dummy.strips]
    low = min(dummy.bar_y - 0.16, dummy.y)
    high = max(dummy.bar_y + 0.16, dummy.y + dummy.height)
    box(METAL1, min(xs) - 0.08, low, max(xs) + 0.08, high, net_name)


def bridge(pin, x_to, net_name):
    """Metal1 from the foot of a strip across to x_to, at the height of a tap."""
    box(METAL1, pin.x, pin.y0 + 0.1, x_to, pin.y0 + 0.4, net_name)


def ring(x0, y0, x1, y1, width=0.5):
    """Substrate tie ring of p+ Activ with contacts under Metal1, round the box given."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    for side in [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]:
        box(ACTIV, *side)
        box(SUBSTRATE, *side)
        box(METAL1, *side, "VSS")
    implant = gdstk.rectangle((snap(outer[0] - 0.03), snap(outer[1] - 0.03)), (snap(outer[2] + 0.03), snap(outer[3] + 0.03)))
    hole = gdstk.rectangle((snap(x0 + 0.03), snap(y0 + 0.03)), (snap(x1 - 0.03), snap(y1 - 0.03)))
    top.add(*gdstk.boolean(implant, hole, "not", layer=PSD[0], datatype=PSD[1]))

    # contacts 0.36 um apart, the side rows kept clear of the corners
    half = width / 2
    count = int((outer[2] - outer[0] - 0.3) / 0.36)
    start = (outer[0] + outer[2]) / 2 - (count - 1) * 0.18
    for index in range(count):
        for y in (y0 - half, y1 + half):
            square(CONT, start + index * 0.36, y, 0.08)
    count = int((y1 - y0 - 0.3) / 0.36)
    start = (y0 + y1) / 2 - (count - 1) * 0.18
    for index in range(count):
        for x in (x0 - half, x1 + half):
            square(CONT, x, start + index * 0.36, 0.08)
    return outer


def mid_tie(row, row_top):
    """Substrate tie over the middle finger of a row, in the channel above it, on the channel's VSS track.
    The kit's latch-up rule LU.b wants each part of N+ Activ within 20 um of a tie, which ties at the
    ends of a 42 um row miss."""
    middle = (row[0].x + row[-1].x + row[-1].width) / 2
    longest = max((device for device in row if isinstance(device, Mos)), key=lambda device: device.width)
    finger = min(longest.fingers, key=lambda centre: abs(centre - middle))
    return Tap("ptap1").place(snap(finger - 0.5), row_top + 0.6).pin


def strips_of(devices):
    return [pin for device in devices for pin in device.strips]


def gates_of(devices):
    return [device.gate for device in devices if isinstance(device, Mos)]


# resistors and capacitors

def ends_of(cell, x, y, rotation=0.0):
    """Centres of a resistor's two Metal1 end pads, with the cell placed at (x, y) and turned."""
    centres = set()
    for (x0, y0), (x1, y1) in shapes(cell, METAL1):
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        turned_x = cx * math.cos(rotation) - cy * math.sin(rotation)
        turned_y = cx * math.sin(rotation) + cy * math.cos(rotation)
        centres.add((snap(x + turned_x), snap(y + turned_y)))
    return sorted(centres)


def end_pin(name, point):
    return Pin(name, point[0], point[1] - 0.1, point[1] + 0.1, bar=True)


def cf_array(centre_x, bottom_y):
    """Four CF units in a 2x2 array round a TopMetal1 CTR spine, inside a Metal5 F frame."""
    unit = kit_cell("cmim", w=CF_SIDE, l=CF_SIDE)
    gap, margin = 4.0, 0.6
    pitch = CF_SIDE + 2 * margin + gap
    mid_y = bottom_y + 2.5 + margin + CF_SIDE + gap / 2 + margin
    f_left = centre_x - gap / 2 - 2 * margin - CF_SIDE - 3.0
    f_right = centre_x + gap / 2 + 2 * margin + CF_SIDE + 3.0
    f_bottom = mid_y - pitch / 2 - 1.0
    f_top = mid_y + gap / 2 + 2 * margin + CF_SIDE + 1.5

    # F frame on Metal5, open at the bottom for CTR
    box(METAL5, f_left, f_bottom, f_left + 1.5, f_top + 1.5, "F")
    box(METAL5, f_right - 1.5, f_bottom, f_right, f_top + 1.5, "F")
    box(METAL5, f_left, f_top, f_right, f_top + 1.5, "F")

    # CTR spine on TopMetal1 between the columns
    drop_y = bottom_y + 1.0
    spine_top = mid_y + pitch / 2 + 1.0
    box(TOPMETAL1, centre_x - 1.0, drop_y - 1.0, centre_x + 1.0, spine_top, "CTR")

    for index, top_net in enumerate(CF_TOP_NETS):
        side = -1 if index % 2 == 0 else 1
        level = -1 if index < 2 else 1
        x0 = centre_x + side * (gap / 2 + margin) - (CF_SIDE if side < 0 else 0)
        y0 = mid_y + level * (gap / 2 + margin) - (CF_SIDE if level < 0 else 0)
        place(unit, x0, y0)
        unit_y = y0 + CF_SIDE / 2
        inner = x0 + CF_SIDE if side < 0 else x0
        outer = x0 if side < 0 else x0 + CF_SIDE
        edge = outer + side * margin
        frame = f_left + 0.75 if side < 0 else f_right - 0.75
        if top_net == "CTR":
            # top plate inwards on TopMetal1, bottom plate outwards on Metal5
            box(TOPMETAL1, inner + side * 1.0, unit_y - 1.0, centre_x, unit_y + 1.0, "CTR")
            box(METAL5, edge, unit_y - 1.0, frame, unit_y + 1.0, "F")
        else:
            # bottom plate inwards to a landing under the CTR spine, top plate outwards onto the frame
            box(METAL5, inner, unit_y - 1.0, centre_x - side * 0.5, unit_y + 1.0)
            square(TOPVIA1, centre_x, unit_y, 0.21)
            box(TOPMETAL1, outer - side * 1.0, unit_y - 1.0, frame + side * 1.0, unit_y + 1.0)
            square(TOPVIA1, frame, unit_y, 0.21)
    net("CTR").stack(centre_x, drop_y, 4, 6)
    return drop_y, spine_top, f_left, f_bottom, f_top


# channels of Metal3 tracks and lines of Metal4

def channel(base, names, direction=1):
    """Track heights of a channel by hand, the first name nearest the row."""
    return {name: base + direction * index * TRACK_PITCH for index, name in enumerate(names)}


def shared_channel(y_start, lower, upper):
    """Tracks between two rows: the lower row's nets from y_start up, then the upper row's, its first
    name nearest the upper row, so that no stub from below meets one from above. Returns the tracks
    and the upper row's baseline."""
    names = list(lower) + [name for name in reversed(upper) if name not in lower]
    tracks = channel(y_start, names)
    return tracks, max(tracks.values()) + 1.3


class Channel:
    def __init__(self, tracks, pins, side, also, extra):
        self.tracks, self.pins, self.side, self.also, self.extra = tracks, pins, side, list(also), extra


class Wiring:
    """Channels and the Metal4 lines between them, drawn once every row is placed."""

    def __init__(self):
        self.channels = []
        self.lines = {}
        self.heights = {}

    def connect(self, tracks, pins, side="left", also=(), extra=None):
        """Tracks reach the lines of their nets on their own side of OUTCA's line, and the lines in also."""
        entry = Channel(tracks, pins, side, also, extra or {})
        self.channels.append(entry)
        return entry

    def line(self, name, x, net_name=None):
        self.lines[name] = (net_name or name, x)
        self.heights.setdefault(name, [])

    def draw(self, out_x):
        for entry in self.channels:
            reach = {name: list(xs) for name, xs in entry.extra.items()}
            for name, (net_name, x) in self.lines.items():
                if net_name not in entry.tracks:
                    continue
                on_side = (x <= out_x + 0.01) == (entry.side == "left")
                if name in entry.also or (on_side and (name == net_name or entry.side == "right")):
                    y = entry.tracks[net_name]
                    reach.setdefault(net_name, []).append(x)
                    net(net_name).via3(x, y)
                    self.heights[name].append(y)
            spans = {}
            for pin in entry.pins:
                net(pin.net).drop(pin, entry.tracks[pin.net])
                spans.setdefault(pin.net, []).append(pin.x)
            for name, xs in reach.items():
                spans.setdefault(name, []).extend(xs)
            for name, xs in spans.items():
                net(name).track(entry.tracks[name], min(xs), max(xs))

        # lines, with every port but CTR on the bottom edge
        for name, (net_name, x) in self.lines.items():
            heights = self.heights[name]
            if name in PORTS and name != "CTR":
                heights = heights + [0.3]
                box(METAL4_PIN, x - 0.15, 0.0, x + 0.15, 0.6)
                top.add(gdstk.Label(name, (snap(x), 0.3), layer=METAL4_PIN[0], texttype=METAL4_PIN[1]))
            if heights:
                net(net_name).line(x, min(heights), max(heights))


def check_spacing():
    """Fail on wires of different nets that touch or sit closer than the layer's spacing."""
    for layer, rects in drawn.items():
        gap = SPACING[layer]
        rects = sorted(rects)
        for index, (x0, y0, x1, y1, name) in enumerate(rects):
            for other in rects[index + 1:]:
                if other[0] >= x1 + gap:
                    break
                if other[4] != name and other[1] < y1 + gap and other[3] > y0 - gap and other[2] > x0 - gap:
                    raise AssertionError(f"{name} and {other[4]} too close on layer {layer} near ({x0:.2f}, {y0:.2f})")


def main():
    wiring = Wiring()
    line = wiring.line

    # lines along the left edge
    for index, name in enumerate("PH1E PH1EB PD PDB VCM IBIAS VDD VSS".split()):
        line(name, 0.8 + index * LINE_PITCH)
    x_start = wiring.lines["VSS"][1] + 1.6
    axis = 27.5
    unit_x = [axis + (index - 2.5) * UNIT_PITCH for index in range(6)]
    input_unit = split(INPUT_W, INPUT_UNITS)
    cascode_unit = split(CASCODE_W, CASCODE_UNITS)
    load_unit = split(LOAD_W, LOAD_UNITS)

    # plate drivers and CF switches, phases from the bottom edge
    switch_y = 1.0 + 3 * TRACK_PITCH + 1.3
    switch_n = [Tap("ptap1"),
                nmos(S2_N_W, SWITCH_L, "PH1", ("F", "VCM")),
                nmos(S3_N_W, SWITCH_L, "PH2", ("F", "OUTCA")),
                nmos(PLATE_N_W, PLATE_L, "PH2", ("TOP", "VN")),
                nmos(PLATE_N_W, PLATE_L, "PH1", ("BOT", "VN"))]
    switch_p = [pmos(S2_P_W, SWITCH_L, "PH1B", ("F", "VCM")),
                pmos(S3_P_W, SWITCH_L, "PH2B", ("F", "OUTCA")),
                pmos(PLATE_P_W, PLATE_L, "PH1B", ("TOP", "VP")),
                pmos(PLATE_P_W, PLATE_L, "PH2B", ("BOT", "VP")),
                Tap("ntap1")]
    lay_row(switch_n, x_start, switch_y)
    lay_row(switch_p, switch_n[-1].x + switch_n[-1].width + WELL_GAP + 0.5, switch_y)
    nwell(switch_p[0].x, switch_y, switch_p[-1].x + 1.0, switch_y + 2.0)
    phase_tracks = channel(switch_y - 1.3, ["PH1", "PH2", "PH1B", "PH2B"], -1)
    phases = wiring.connect(phase_tracks, gates_of(switch_n + switch_p))
    for index, name in enumerate(["PH1", "PH2", "PH1B", "PH2B", "TOP", "BOT", "VN", "VP"]):
        line(name, x_start + 0.5 + index * 1.2)
    below = strips_of(switch_n + switch_p)
    below_nets = ["TOP", "BOT", "VN", "VP", "F", "OUTCA", "VCM", "VDD", "VSS"]
    row_top = switch_y + 2.0

    # bias mirror and sink in five rows
    assert sum(SINK_ROW_NG) == SINK_NG
    mirror = [[Tap("ptap1"), nmos(MIRROR_FINGER_W * ng, MIRROR_L, "IBIAS", alternate("VSS", "OUTCA", ng), ng),
               Tap("ptap1")] for ng in SINK_ROW_NG[:3]]
    ng = SINK_ROW_NG[3]
    mirror.append([Tap("ptap1"),
                   nmos(MIRROR_FINGER_W * ng, MIRROR_L, "IBIAS", alternate("VSS", "OUTCA", ng), ng),
                   nmos(MIRROR_FINGER_W * BIAS_NG, MIRROR_L, "IBIAS", ("VSS", "IBIAS")),
                   nmos(CLAMP_W, CLAMP_L, "PD", ("IBIAS", "VSS")),
                   Tap("ptap1")])
    mirror.append([Tap("ptap1"),
                   nmos(MIRROR_FINGER_W * TAIL_NG, MIRROR_L, "IBIAS", alternate("VSS", "TAILD", TAIL_NG), TAIL_NG),
                   nmos(TAIL_SWITCH_W, TAIL_SWITCH_L, "PDB", ("TAILD", "TAIL")),
                   Tap("ptap1")])

    # VSS runs between OUTCA and the next row's IBIAS, which would otherwise couple the sink's
    # drain to its gate
    mirror_nets = [["OUTCA", "VSS"]] * 3 + [["OUTCA", "VSS", "IBIAS"], ["TAILD", "TAIL", "VSS"]]
    first_channel = None
    for devices, nets_above in zip(mirror, mirror_nets):
        gate_nets = sorted({device.gate_net for device in devices if isinstance(device, Mos)},
                           key=["PD", "PDB", "IBIAS"].index)
        tracks, row_y = shared_channel(row_top + 0.8, below_nets, gate_nets)
        lay_row(devices, x_start, row_y)
        entry = wiring.connect(tracks, below + gates_of(devices))
        first_channel = first_channel or entry
        row_top = row_y + max(device.height for device in devices)
        below, below_nets = strips_of(devices) + [mid_tie(devices, row_top)], nets_above
    first_channel.also += ["IBIAS_R", "VSS_R", "VDD_R"]
    mirror_right = max(device.x + device.width for row in mirror for device in row)

    # mirror load, clamps and output stage in one n-well, tied dummies at the ends of the load
    load = [Tap("ntap1"), pmos(load_unit, LOAD_L, "VDD", ("VDD", "VDD")),
            pmos(load_unit, LOAD_L, "D", ("VDD", "D")), pmos(load_unit, LOAD_L, "D", ("VDD", "V1")),
            pmos(load_unit, LOAD_L, "D", ("V1", "VDD")), pmos(load_unit, LOAD_L, "D", ("D", "VDD")),
            pmos(load_unit, LOAD_L, "VDD", ("VDD", "VDD")), Tap("ntap1"),
            pmos(CLAMP_W, CLAMP_L, "PDB", ("VDD", "D")), pmos(CLAMP_W, CLAMP_L, "PDB", ("V1", "VDD")), Tap("ntap1"),
            pmos(OUTPUT_W, OUTPUT_L, "V1", alternate("VDD", "OUTCA", OUTPUT_NG), OUTPUT_NG), Tap("ntap1")]
    tracks, load_y = shared_channel(row_top + 0.8, below_nets, ["VDD", "OUTCA", "PDB"])
    for index in range(1, 7):
        at_centre(load[index], unit_x[index - 1], load_y, "above")
    load[0].place(load[1].x - ROW_GAP - 1.0, load_y)
    lay_row(load[7:], load[6].x + load[6].width + ROW_GAP, load_y, {4: "above"})
    cover(load[1], "VDD")
    cover(load[6], "VDD")
    bridge(load[1].strips[0], load[0].x + 0.5, "VDD")
    bridge(load[6].strips[-1], load[7].x + 0.5, "VDD")

    # tie the clamp sources straight to the taps, so that no stub runs beside a gate stub
    bridge(load[8].strips[0], load[7].x + 0.5, "VDD")
    bridge(load[9].strips[-1], load[10].x + 0.5, "VDD")
    load_top = load_y + max(device.height for device in load)
    nwell(load[0].x, load_y - 0.9, load[-1].x + 1.0, load_top + 0.9)
    down = [pin for device in load[2:6] + load[11:12] for pin in device.strips if pin.net in ("VDD", "OUTCA")]
    down += [load[index].pin for index in (0, 7, 10, 12)] + gates_of(load[8:10])
    up = [pin for device in load[2:6] + load[8:10] for pin in device.strips if pin.net in ("D", "V1")]
    up += gates_of(load[2:6]) + [load[11].gate]
    wiring.connect(tracks, below + down, also=["PDB_R"])
    out_x = max(mirror_right, load[-1].x + 1.0) + 1.5
    line("OUTCA", out_x)

    # cascodes under the pair, tied dummies at both ends
    cascode = [Tap("ptap1"), nmos(cascode_unit, CASCODE_L, "VSS", ("VSS", "VSS")),
               nmos(cascode_unit, CASCODE_L, "D", ("X1", "D")), nmos(cascode_unit, CASCODE_L, "D", ("V1", "X2")),
               nmos(cascode_unit, CASCODE_L, "D", ("X2", "V1")), nmos(cascode_unit, CASCODE_L, "D", ("D", "X1")),
               nmos(cascode_unit, CASCODE_L, "VSS", ("VSS", "VSS")), Tap("ptap1")]
    tracks, cascode_y = shared_channel(load_top + 0.8, ["D", "V1"], ["VSS"])
    v1_y = tracks["V1"]
    for index in range(1, 7):
        at_centre(cascode[index], unit_x[index - 1], cascode_y)
    cascode[0].place(cascode[1].x - ROW_GAP - 1.0, cascode_y)
    cascode[7].place(cascode[6].x + cascode[6].width + ROW_GAP, cascode_y)
    cover(cascode[1], "VSS")
    cover(cascode[6], "VSS")
    bridge(cascode[1].strips[0], cascode[0].x + 0.5, "VSS")
    bridge(cascode[6].strips[-1], cascode[7].x + 0.5, "VSS")
    cascode_top = cascode_y + cascode[2].height
    down = [pin for device in cascode[2:6] for pin in device.strips if pin.net in ("D", "V1")]
    down += gates_of(cascode[2:6]) + [cascode[0].pin, cascode[7].pin]
    miller = wiring.connect(tracks, up + down, also=["V1_J"])

    # input pair in its substrate ring, TAIL between X1 and X2
    x_tracks = channel(cascode_top + 0.8, ["X1", "TAIL", "X2"])
    input_y = x_tracks["X2"] + 2.0
    pair = [nmos(input_unit, INPUT_L, "VSS", ("VSS", "VSS")),
            nmos(input_unit, INPUT_L, "CTR", ("X1", "TAIL")), nmos(input_unit, INPUT_L, "VCM", ("TAIL", "X2")),
            nmos(input_unit, INPUT_L, "VCM", ("X2", "TAIL")), nmos(input_unit, INPUT_L, "CTR", ("TAIL", "X1")),
            nmos(input_unit, INPUT_L, "VSS", ("VSS", "VSS"))]

    # shift each unit so that its drain sits over the cascode source that it feeds
    shift = (cascode[2].width - pair[1].width) / 2
    for index, offset in enumerate([0.0, -shift, shift, -shift, shift, 0.0]):
        at_centre(pair[index], unit_x[index] + offset, input_y, "above")
    input_top = input_y + pair[1].height
    inner = (pair[0].x - 0.7, input_y - 0.7, pair[-1].x + pair[-1].width + 0.7, input_top + 1.11)
    outer = ring(*inner)
    cover(pair[0], "VSS")
    cover(pair[-1], "VSS")
    bridge(pair[0].strips[0], inner[0], "VSS")
    bridge(pair[-1].strips[-1], inner[2], "VSS")
    ring_y = (input_y + input_top) / 2
    vss = net("VSS")
    vss.stack(outer[0] + 0.25, ring_y, 1, 3)
    vss.track(ring_y, wiring.lines["VSS"][1], outer[0] + 0.25)
    vss.via3(wiring.lines["VSS"][1], ring_y)
    wiring.heights["VSS"].append(ring_y)
    line("TAIL", axis)
    up = [pin for device in cascode[2:6] for pin in device.strips if pin.net in ("X1", "X2")]
    down = strips_of(pair[1:5])
    x1_xs = [pin.x for pin in up + down if pin.net == "X1"]
    span = [min(x1_xs), max(x1_xs)]
    wiring.connect(x_tracks, up + down, extra={"X1": span, "X2": span})

    # S1 with its dummy and the summing-node keeper, the n-well centred over the pair
    keeper = nmos(KEEP_W, KEEP_L, "PD", ("VCM", "CTR"))
    s1_n = nmos(S1_N_W, SWITCH_L, "PH1E", ("OUTCA", "CTR"))
    s1_p = pmos(S1_P_W, SWITCH_L, "PH1EB", ("CTR", "OUTCA"))
    s1_tap = Tap("ntap1")
    s1_p_dummy = pmos(S1_P_W / 2, SWITCH_L, "PH1E", ("CTR", "CTR"))
    s1_n_dummy = nmos(S1_N_W / 2, SWITCH_L, "PH1EB", ("CTR", "CTR"))
    gate_tracks = channel(outer[3] + 0.8, ["CTR", "VCM", "OUTCA"])
    s1_y = gate_tracks["OUTCA"] + 1.3
    well_width = s1_p.width + s1_tap.width + s1_p_dummy.width + 2 * ROW_GAP
    lay_row([s1_p, s1_tap, s1_p_dummy], axis - well_width / 2, s1_y, {0: "above", 2: "above"})
    nwell(s1_p.x, s1_y, s1_p_dummy.x + s1_p_dummy.width, s1_y + S1_P_W)
    s1_n.place(s1_p.x - 0.5 - WELL_GAP - s1_n.width, s1_y, "above")
    s1_n_dummy.place(s1_p_dummy.x + s1_p_dummy.width + 0.5 + WELL_GAP, s1_y, "above")
    keeper.place(s1_n.x - ROW_GAP - 1.0 - keeper.width, s1_y, "above")
    s1 = [keeper, s1_n, s1_p, s1_p_dummy, s1_n_dummy]
    ctr_x = s1_n_dummy.x + s1_n_dummy.width + 1.0
    line("CTR", ctr_x)
    wiring.connect(gate_tracks, strips_of(s1) + gates_of(pair[1:5]))
    s1_tracks = channel(s1_y + S1_N_W + 1.3, ["PH1E", "PH1EB", "PD", "VDD"])
    wiring.connect(s1_tracks, gates_of(s1) + [s1_tap.pin])

    # CF array, CTR brought down to S1 right of the phase tracks and out on TopMetal2 at the top
    drop_y, spine_top, f_left, f_bottom, f_top = cf_array(axis, max(s1_tracks.values()) + 1.5)
    net("CTR").track(drop_y, axis, ctr_x, METAL4)
    wiring.heights["CTR"].append(drop_y)

    # F down the frame's left edge to the CF switches on Metal5
    f_x, f_y = f_left + 0.75, first_channel.tracks["F"]
    net("F").stack(f_x, f_y, 3, 5)
    box(METAL5, f_x - 0.5, f_y - 0.31, f_x + 0.5, f_bottom + 0.5, "F")
    first_channel.extra["F"] = [f_x]

    # lines between the middle and right columns
    x_mid = out_x + 1.2
    cb_x = x_mid + 1.2
    for index, name in enumerate(["IBIAS_R", "VSS_R", "VDD_R", "PDB_R", "DB", "PH1D", "V1_J"]):
        line(name, cb_x + CB_SIDE + 2.2 + index * LINE_PITCH, name.split("_")[0])
    x_right = wiring.lines["V1_J"][1] + 1.5
    vss_right = wiring.lines["VSS_R"][1]

    # delay meander and capacitor on the bottom edge, away from CTR
    rd = kit_cell("rhigh", w=RD_W, l=RD_SEGMENT, b=RD_BENDS)
    rd_x, rd_y = x_mid + 0.2, 2.0
    place(rd, rd_x, rd_y)
    ph1_end, dl_end = ends_of(rd, rd_x, rd_y)
    phases.pins.append(end_pin("PH1", ph1_end))
    line("PH1_M", x_mid + 0.6, "PH1")
    phases.also.append("PH1_M")
    cd = kit_cell("cmim", w=CD_SIDE, l=CD_SIDE)
    cd_x, cd_y = dl_end[0] + 2.2, rd_y
    place(cd, cd_x, cd_y)
    net("DL").stack(*dl_end, 1, 6)
    box(TOPMETAL1, dl_end[0] - 1.0, dl_end[1] - 1.0, cd_x + 3.0, cd_y + 3.0, "DL")
    line("DL", dl_end[0])
    wiring.heights["DL"].append(dl_end[1])
    vss.stack(vss_right, cd_y + CD_SIDE / 2, 4, 5)
    box(METAL5, cd_x + CD_SIDE, cd_y + CD_SIDE / 2 - 1.0, vss_right + 0.31, cd_y + CD_SIDE / 2 + 1.0, "VSS")
    wiring.heights["VSS_R"].append(cd_y + CD_SIDE / 2)

    # delay gate: NAND of PH1 and its delayed copy, then the inverter
    gate_y = max(cd_y + CD_SIDE + 0.6, rd_y + rd.bounding_box()[1][1]) + 1.0 + 2 * TRACK_PITCH + 1.3
    gate_n = [Tap("ptap1"),
              nmos(NAND_N_W, LOGIC_L, "PH1", ("DB", "DM")),
              nmos(SLOW_W, SLOW_L, "DL", ("DM", "VSS")),
              nmos(INVERTER_N_W, LOGIC_L, "DB", ("PH1D", "VSS"))]
    gate_p = [pmos(NAND_P_W, LOGIC_L, "PH1", ("DB", "VDD")),
              pmos(SLOW_W, SLOW_L, "DL", ("VDD", "DB")),
              pmos(INVERTER_P_W, LOGIC_L, "DB", ("PH1D", "VDD")),
              Tap("ntap1")]
    lay_row(gate_n, x_mid + 1.2, gate_y)
    lay_row(gate_p, gate_n[-1].x + gate_n[-1].width + WELL_GAP + 0.5, gate_y)
    nwell(gate_p[0].x, gate_y, gate_p[-1].x + 1.0, gate_y + 1.0)
    wiring.connect(channel(gate_y - 1.3, ["PH1", "DL", "DB"], -1), gates_of(gate_n + gate_p), "right")
    delay_tracks = channel(gate_y + 1.8, ["DB", "DM", "PH1D", "VSS", "VDD"])
    wiring.connect(delay_tracks, strips_of(gate_n + gate_p), "right")

    # Miller capacitor and nulling resistor level with the output stage
    rz = kit_cell("rppd", w=RZ_W, l=RZ_SEGMENT, b=RZ_BENDS)
    rz_x, rz_y = x_mid + 0.3, v1_y + 1.0
    place(rz, rz_x, rz_y)
    v1_end, nz_end = ends_of(rz, rz_x, rz_y)
    miller.pins.append(end_pin("V1", v1_end))
    cc = kit_cell("cmim", w=CC_SIDE, l=CC_SIDE)
    cc_x, cc_y = x_mid + 4.6, max(delay_tracks.values()) + 1.6
    place(cc, cc_x, cc_y)
    net("NZ").stack(*nz_end, 1, 6)
    box(TOPMETAL1, nz_end[0] - 1.0, nz_end[1] - 1.0, cc_x + 3.0, nz_end[1] + 1.0, "NZ")
    net("OUTCA").stack(out_x, cc_y + CC_SIDE / 2, 4, 5)
    box(METAL5, out_x - 0.31, cc_y + CC_SIDE / 2 - 1.0, cc_x, cc_y + CC_SIDE / 2 + 1.0, "OUTCA")
    wiring.heights["OUTCA"].append(cc_y + CC_SIDE / 2)

    # bias filter capacitor on top
    cb = kit_cell("cmim", w=CB_SIDE, l=CB_SIDE)
    cb_y = cc_y + CC_SIDE + 2.0
    place(cb, cb_x, cb_y)
    ibias_right = wiring.lines["IBIAS_R"][1]
    net("IBIAS").stack(ibias_right, cb_y + 3.0, 4, 6)
    box(TOPMETAL1, cb_x + CB_SIDE - 3.0, cb_y + 2.0, ibias_right + 1.0, cb_y + 4.0, "IBIAS")
    wiring.heights["IBIAS_R"].append(cb_y + 3.0)
    vss.stack(vss_right, cb_y + 8.0, 4, 5)
    box(METAL5, cb_x + CB_SIDE, cb_y + 7.0, vss_right + 0.31, cb_y + 9.0, "VSS")
    wiring.heights["VSS_R"].append(cb_y + 8.0)

    # reset capacitor units below and above their switch and resistor
    cr = kit_cell("cmim", w=CR_SIDE, l=CR_SIDE)
    place(cr, x_right + 0.6, 0.6)
    band_y = CR_SIDE + 1.2 + 1.0 + 2 * TRACK_PITCH + 1.3
    band_n = [Tap("ptap1"), nmos(RESET_N_W, SWITCH_L, "PH1D", ("OUTCA", "NS"))]
    band_p = [pmos(RESET_P_W, SWITCH_L, "DB", ("NS", "OUTCA")), pmos(PLATE_TIE_W, SWITCH_L, "PDB", ("NS", "VDD")),
              Tap("ntap1")]
    lay_row(band_n, x_right + 1.0, band_y)
    lay_row(band_p, band_n[-1].x + band_n[-1].width + WELL_GAP + 0.5, band_y)
    nwell(band_p[0].x, band_y, band_p[-1].x + 1.0, band_y + RESET_P_W)
    wiring.connect(channel(band_y - 1.3, ["PH1D", "DB", "PDB"], -1), gates_of(band_n + band_p), "right")
    band_tracks = channel(band_y + RESET_P_W + 0.8, ["NS", "OUTCA", "VDD", "VSS"])
    ns_x = x_right + 20.0
    wiring.connect(band_tracks, strips_of(band_n + band_p), "right", ["OUTCA"], {"NS": [ns_x]})
    cr_top_y = max(band_tracks.values()) + 2.1
    place(cr, x_right + 0.6, cr_top_y)
    net("NS").stack(ns_x, band_tracks["NS"], 3, 5)
    box(METAL5, ns_x - 0.5, CR_SIDE + 1.0, ns_x + 0.5, cr_top_y, "NS")

    rzr = kit_cell("rppd", w=RZR_W, l=RZR_L, b=0)
    rzr_x, rzr_y = x_right + 16.0, band_y + 2.0
    place(rzr, rzr_x, rzr_y, -math.pi / 2)
    v1_end, nr_end = ends_of(rzr, rzr_x, rzr_y, -math.pi / 2)
    wiring.connect({"V1": v1_end[1]}, [end_pin("V1", v1_end)], "right")
    net("NR").stack(*nr_end, 1, 6)
    box(TOPMETAL1, nr_end[0] - 1.0, CR_SIDE - 2.0, nr_end[0] + 1.0, cr_top_y + 3.0, "NR")

    # CTR pin on TopMetal2 at the top edge
    cell_top = max(f_top + 3.0, cb_y + CB_SIDE + 0.6)
    square(TOPVIA2, axis, spine_top - 1.0, 0.45)
    box(TOPMETAL2, axis - 1.5, spine_top - 2.5, axis + 1.5, cell_top, "CTR")
    box(TOPMETAL2_PIN, axis - 1.5, cell_top - 3.0, axis + 1.5, cell_top)
    top.add(gdstk.Label("CTR", (snap(axis), snap(cell_top - 1.5)), layer=TOPMETAL2_PIN[0],
                        texttype=TOPMETAL2_PIN[1]))

    wiring.draw(out_x)
    check_spacing()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
