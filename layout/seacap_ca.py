# Seacap charge-amplifier core layout

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes (um)
INPUT_W, INPUT_L, INPUT_UNITS = 5.0, 1.5, 2            # XM1, XM2
CASCODE_W, CASCODE_L, CASCODE_UNITS = 8.0, 2.0, 2      # XM1C, XM2C
LOAD_W, LOAD_L, LOAD_UNITS = 12.0, 3.0, 2              # XM3, XM4
OUTPUT_W, OUTPUT_L, OUTPUT_NG = 70.0, 1.0, 10          # XM6
MIRROR_FINGER_W, MIRROR_L = 0.75, 8.0                  # XM8, XM5, XM7
BIAS_NG, TAIL_NG, SINK_NG = 1, 4, 19
SINK_ROW_NG = (8, 8, 3)                                 # XM7 fingers in each mirror row
CLAMP_W, CLAMP_L = 0.5, 0.13                           # XMPB, XMPD, XMPV
TAIL_SWITCH_W, TAIL_SWITCH_L = 2.0, 0.13               # XMPT
SWITCH_L = 0.5                                         # S1, S2, S3
S1_N_W, S1_P_W = 4.0, 2.0
S2_N_W, S2_P_W = 1.0, 1.0
S3_N_W, S3_P_W = 1.0, 2.0
PLATE_N_W, PLATE_P_W, PLATE_L = 1.0, 2.0, 0.13
KEEP_W, KEEP_L = 0.3, 0.5
CF_SIDE = 14.48
CC_SIDE = 32.7
RZ_W, RZ_L = 0.5, 90.0

# top plate net of each CF unit: lower left, lower right, upper left, upper right
CF_TOP_NETS = ("CTR", "CTR", "CTR", "CTR")

PORTS = ("VDD VSS VP VN VCM CTR TOP BOT OUTCA IBIAS PD PDB "
         "PH1 PH1B PH1E PH1EB PH2 PH2B").split()

# layers (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
METAL3_PIN = (30, 2)

# routing pitches (um)
TRACK_W, TRACK_PITCH = 0.3, 0.6
SPINE_W, SPINE_PITCH = 0.3, 0.8
DEVICE_GAP = 1.0
WELL_GAP = 2.0

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/seacap_ca.gds")
KLAYOUT_PATH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"

lib = gdstk.Library("seacap_ca", unit=1e-6, precision=1e-9)
top = gdstk.Cell("seacap_ca")
lib.add(top)
kit_cells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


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


# rows of transistors and taps

class Mos:
    def __init__(self, name, kind, w, l, ng, drain, gate, source):
        self.name, self.kind, self.nets = name, kind, (drain, gate, source)
        self.cell = kit_cell(kind, w=w, l=l, ng=ng)
        self.width = max(b[1][0] for b in shapes(self.cell, ACTIV))
        self.height = max(b[1][1] for b in shapes(self.cell, ACTIV))

    def place(self, x, y):
        top.add(gdstk.Reference(self.cell, (x, y)))
        drain, gate, source = self.nets
        strips = [b for b in shapes(self.cell, METAL1) if b[0][1] > -0.01 and b[1][1] > 0.2]
        ups = []
        for index, ((x0, _), (x1, y1)) in enumerate(strips):
            ups.append((x + (x0 + x1) / 2, y + y1 - 0.145, (source, drain)[index % 2]))
        gates = [((b[0][0] + b[1][0]) / 2) for b in shapes(self.cell, GATPOLY)]

        # gate bar below the channel
        left, right = x + gates[0], x + gates[-1]
        box(GATPOLY, left - 0.16, y - 0.66, right + 0.16, y - 0.18)
        for center in gates:
            box(GATPOLY, x + center - 0.16, y - 0.66, x + center + 0.16, y - 0.18)
            square(CONT, x + center, y - 0.5, 0.08)
        box(METAL1, left - 0.15, y - 0.66, right + 0.15, y - 0.34)
        middle = x + gates[len(gates) // 2]
        return ups, [(middle, y - 0.5, gate)]


class Tap:
    def __init__(self, kind):
        self.kind = kind
        self.cell = kit_cell(kind, w=1.0, l=1.0)
        self.width, self.height = 1.0, 1.0

    def place(self, x, y):
        top.add(gdstk.Reference(self.cell, (x, y)))
        return [(x + 0.5, y + 0.5, "VSS" if self.kind == "ptap1" else "VDD")], []


def nmos(name, w, l, drain, gate, source, ng=1):
    return Mos(name, "nmos", w, l, ng, drain, gate, source)


def pmos(name, w, l, drain, gate, source, ng=1):
    return Mos(name, "pmos", w, l, ng, drain, gate, source)


def split(w, units):
    # the PCell leaves out the contacts of a finger that is off the 10 nm grid
    unit = round(w / units, 2)
    assert math.isclose(unit * units, w), f"{w} um does not split into {units} units on the 10 nm grid"
    return unit


def common_centroid(units):
    """Unit order ABBA, ABBAABBA and so on, for units of each of two devices."""
    order = ""
    for index in range(units):
        order += "AB" if index % 2 == 0 else "BA"
    return order


def input_row():
    unit = split(INPUT_W, INPUT_UNITS)
    pair = {"A": ("X1", "CTR"), "B": ("X2", "VCM")}
    devices = [Tap("ptap1"), nmos("XMDL", unit, INPUT_L, "VSS", "VSS", "VSS")]
    for letter in common_centroid(INPUT_UNITS):
        drain, gate = pair[letter]
        devices.append(nmos("XM1" if letter == "A" else "XM2", unit, INPUT_L, drain, gate, "TAIL"))
    devices += [nmos("XMDR", unit, INPUT_L, "VSS", "VSS", "VSS"), Tap("ptap1")]
    return devices


def cascode_row():
    unit = split(CASCODE_W, CASCODE_UNITS)
    pair = {"A": ("D", "X1"), "B": ("V1", "X2")}
    devices = [Tap("ptap1")]
    for letter in common_centroid(CASCODE_UNITS):
        drain, source = pair[letter]
        devices.append(nmos("XM1C" if letter == "A" else "XM2C", unit, CASCODE_L, drain, "D", source))
    devices += [nmos("XMPT", TAIL_SWITCH_W, TAIL_SWITCH_L, "TAIL", "PDB", "TAILD"),
                nmos("XMPB", CLAMP_W, CLAMP_L, "IBIAS", "PD", "VSS"), Tap("ptap1")]
    return devices


def load_row():
    unit = split(LOAD_W, LOAD_UNITS)
    devices = [Tap("ntap1"), pmos("XM6", OUTPUT_W, OUTPUT_L, "OUTCA", "V1", "VDD", ng=OUTPUT_NG)]
    for letter in common_centroid(LOAD_UNITS):
        devices.append(pmos("XM3" if letter == "A" else "XM4", unit, LOAD_L, "D" if letter == "A" else "V1", "D", "VDD"))
    devices += [pmos("XMPD", CLAMP_W, CLAMP_L, "D", "PDB", "VDD"), pmos("XMPV", CLAMP_W, CLAMP_L, "V1", "PDB", "VDD"),
                Tap("ntap1")]
    return devices


def reset_row():
    return [Tap("ptap1"),
            nmos("XKEEP", KEEP_W, KEEP_L, "CTR", "PD", "VCM"),
            nmos("XS1.XMN", S1_N_W, SWITCH_L, "OUTCA", "PH1E", "CTR"),
            nmos("XS1.XMND", S1_N_W / 2, SWITCH_L, "CTR", "PH1EB", "CTR"),
            None,
            pmos("XS1.XMP", S1_P_W, SWITCH_L, "OUTCA", "PH1EB", "CTR"),
            pmos("XS1.XMPD", S1_P_W / 2, SWITCH_L, "CTR", "PH1E", "CTR"),
            Tap("ntap1")]


def switch_row():
    return [Tap("ptap1"),
            nmos("XS2.XMN", S2_N_W, SWITCH_L, "F", "PH1", "VCM"),
            nmos("XS3.XMN", S3_N_W, SWITCH_L, "F", "PH2", "OUTCA"),
            nmos("XPL.XMTN", PLATE_N_W, PLATE_L, "TOP", "PH2", "VN"),
            nmos("XPL.XMBN", PLATE_N_W, PLATE_L, "BOT", "PH1", "VN"),
            None,
            pmos("XS2.XMP", S2_P_W, SWITCH_L, "F", "PH1B", "VCM"),
            pmos("XS3.XMP", S3_P_W, SWITCH_L, "F", "PH2B", "OUTCA"),
            pmos("XPL.XMTP", PLATE_P_W, PLATE_L, "TOP", "PH1B", "VP"),
            pmos("XPL.XMBP", PLATE_P_W, PLATE_L, "BOT", "PH2B", "VP"),
            Tap("ntap1")]


def mirror_rows():
    assert sum(SINK_ROW_NG) == SINK_NG
    finger = MIRROR_FINGER_W
    rows = [[Tap("ptap1"), nmos("XM7", finger * ng, MIRROR_L, "OUTCA", "IBIAS", "VSS", ng=ng), Tap("ptap1")]
            for ng in SINK_ROW_NG[:-1]]
    rows.append([Tap("ptap1"), nmos("XM8", finger * BIAS_NG, MIRROR_L, "IBIAS", "IBIAS", "VSS", ng=BIAS_NG),
                 nmos("XM5", finger * TAIL_NG, MIRROR_L, "TAILD", "IBIAS", "VSS", ng=TAIL_NG),
                 nmos("XM7", finger * SINK_ROW_NG[-1], MIRROR_L, "OUTCA", "IBIAS", "VSS", ng=SINK_ROW_NG[-1]),
                 Tap("ptap1")])
    return rows


# channel tracks: nets listed first sit nearest the row
TRACK_ORDER = "CTR VCM PH1E PH1EB PD PDB PH1 PH1B PH2 PH2B D V1 X1 X2 TAIL TAILD IBIAS F OUTCA TOP BOT VP VN VDD VSS".split()


def net_rank(net):
    return TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)


def lay_row(devices, x0, y0):
    """Place a row from x0 with its channels; return the pins that go up and down."""
    ups, downs, x, well, wells = [], [], x0, None, []
    for device in devices:
        if device is None:
            x += WELL_GAP
            continue
        is_p = device.kind in ("pmos", "ntap1")
        if is_p and well is None:
            well = [x, x]
        elif not is_p and well is not None:
            wells.append(well)
            well = None
        up, down = device.place(x, y0)
        ups += up
        downs += down
        x += device.width
        if well is not None:
            well[1] = x
        x += DEVICE_GAP
    if well is not None:
        wells.append(well)
    height = max(device.height for device in devices if device is not None)
    for left, right in wells:
        box(NWELL, left - 0.5, y0 - 0.5, right + 0.5, y0 + max(height, 1.0) + 0.5)
    return ups, downs, x - DEVICE_GAP, height


def channel(pins, base, direction):
    """Tracks for the pins' nets, from base outwards; returns {net: y}."""
    nets = sorted({pin[2] for pin in pins}, key=net_rank)
    return {net: base + direction * index * TRACK_PITCH for index, net in enumerate(nets)}


def stub(x, y_pin, y_track):
    square(VIA1, x, y_pin, 0.095)
    if y_track > y_pin:
        # reach down the drain strip, so that a 0.3 um wide device keeps the Metal1 area
        box(METAL1, x - 0.145, y_pin - 0.2, x + 0.145, y_pin + 0.145)
    else:
        square(METAL1, x, y_pin, 0.145)
    low, high = sorted((y_pin, y_track))
    box(METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    square(VIA2, x, y_track, 0.095)


class Router:
    """Channel tracks on Metal3 tied together by Metal4 spines."""

    def __init__(self):
        self.tracks = []          # (net, y, x0, x1)
        self.spine_x = {}
        self.spine_span = {}

    def channel(self, pins, base, direction):
        ys = channel(pins, base, direction)
        spans = {}
        for x, y_pin, net in pins:
            stub(x, y_pin, ys[net])
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            self.tracks.append([net, ys[net], low, high])
        return ys

    def reach(self, net, y):
        low, high = self.spine_span.get(net, (y, y))
        self.spine_span[net] = (min(low, y), max(high, y))

    def finish(self):
        counts = {}
        for net, *_ in self.tracks:
            counts[net] = counts.get(net, 0) + 1
        for net, y, low, high in self.tracks:
            assert net in self.spine_x or counts[net] == 1, f"{net} has tracks in several channels and no spine"
            if net in self.spine_x and (counts[net] > 1 or net in self.spine_span):
                x = self.spine_x[net]
                low, high = min(low, x), max(high, x)
                square(VIA3, x, y, 0.095)
                self.reach(net, y)
            box(METAL3, low - 0.3, y - TRACK_W / 2, high + 0.3, y + TRACK_W / 2)
        for net, (low, high) in self.spine_span.items():
            x = self.spine_x[net]
            box(METAL4, x - SPINE_W / 2, low - 0.3, x + SPINE_W / 2, high + 0.3)

    def label(self, net):
        net_tracks = [t for t in self.tracks if t[0] == net]
        name, y, low, high = min(net_tracks, key=lambda t: t[1])
        x = min(low, self.spine_x.get(net, low))
        box(METAL3_PIN, x - 0.3, y - TRACK_W / 2, x + 0.3, y + TRACK_W / 2)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))


def stack(x, y, low, high):
    """Vias from metal level low up to high (1 to 6, 6 is TopMetal1) at one point."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
    vias = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
    for level in range(low, high + 1):
        if level == 6:
            square(TOPMETAL1, x, y, 1.0)
        elif level == 5:
            square(METAL5, x, y, 0.31)
        else:
            box(metals[level - 1], x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    for level in range(low, high):
        if level == 5:
            square(TOPVIA1, x, y, 0.21)
        else:
            square(vias[level - 1], x, y, 0.095)


# feedback capacitor array

def cf_array(center_x, bottom_y):
    """Four CF units in a 2x2 array; returns the CTR drop height and the F frame's left, right and top."""
    unit = kit_cell("cmim", w=CF_SIDE, l=CF_SIDE)
    gap = 4.0
    margin = 0.6
    pitch = CF_SIDE + 2 * margin + gap
    mid_y = bottom_y + 2.5 + margin + CF_SIDE + gap / 2 + margin
    f_left = center_x - gap / 2 - 2 * margin - CF_SIDE - 3.0
    f_right = center_x + gap / 2 + 2 * margin + CF_SIDE + 3.0
    f_top = mid_y + gap / 2 + 2 * margin + CF_SIDE + 1.5

    # F frame on Metal5, open at the bottom for CTR
    box(METAL5, f_left, mid_y - pitch / 2 - 1.0, f_left + 1.5, f_top + 1.5)
    box(METAL5, f_right - 1.5, mid_y - pitch / 2 - 1.0, f_right, f_top + 1.5)
    box(METAL5, f_left, f_top, f_right, f_top + 1.5)

    # CTR spine on TopMetal1 between the columns
    drop_y = bottom_y + 1.0
    box(TOPMETAL1, center_x - 1.0, drop_y - 1.0, center_x + 1.0, mid_y + pitch / 2 + 1.0)

    for index, top_net in enumerate(CF_TOP_NETS):
        side = -1 if index % 2 == 0 else 1
        level = -1 if index < 2 else 1
        x0 = center_x + side * (gap / 2 + margin) - (CF_SIDE if side < 0 else 0)
        y0 = mid_y + level * (gap / 2 + margin) - (CF_SIDE if level < 0 else 0)
        top.add(gdstk.Reference(unit, (snap(x0), snap(y0))))
        unit_y = y0 + CF_SIDE / 2
        inner = x0 + CF_SIDE if side < 0 else x0
        outer = x0 if side < 0 else x0 + CF_SIDE
        edge = outer + side * margin
        frame = f_left + 0.75 if side < 0 else f_right - 0.75
        if top_net == "CTR":
            # top plate inwards on TopMetal1, bottom plate outwards on Metal5
            box(TOPMETAL1, min(inner + side * 1.0, center_x), unit_y - 1.0, max(inner + side * 1.0, center_x), unit_y + 1.0)
            box(METAL5, min(edge, frame), unit_y - 1.0, max(edge, frame), unit_y + 1.0)
        else:
            # bottom plate inwards to a landing under the CTR spine, top plate outwards onto the frame
            box(METAL5, min(inner, center_x - side * 0.5), unit_y - 1.0, max(inner, center_x - side * 0.5), unit_y + 1.0)
            square(TOPVIA1, center_x, unit_y, 0.21)
            box(TOPMETAL1, min(outer - side * 1.0, frame + side * 1.0), unit_y - 1.0,
                max(outer - side * 1.0, frame + side * 1.0), unit_y + 1.0)
            square(TOPVIA1, frame, unit_y, 0.21)
    stack(center_x, drop_y, 4, 6)
    return drop_y, f_left, f_right, f_top


def main():
    router = Router()
    rows = mirror_rows() + [switch_row(), load_row(), cascode_row(), reset_row(), input_row()]

    # spines on the left, F outermost with VSS between it and V1
    left_nets = "F VSS V1 IBIAS D PD PDB TAILD TAIL X1 X2 VCM VDD".split()
    column = 1.0
    for index, net in enumerate(left_nets):
        router.spine_x[net] = column + index * SPINE_PITCH
    x_rows = column + len(left_nets) * SPINE_PITCH + 1.5

    # rows from the bottom, each with its gate channel below and drain channel above
    y = 0.0
    right = 0.0
    input_centre = None
    for devices in rows:
        x_start = x_rows
        if devices is rows[-1]:
            # centre the input pair under the CF array, clear of the left spines
            x_start = x_rows + 12.0
        gate_nets = {d.nets[1] for d in devices if isinstance(d, Mos)}
        gate_base = y
        row_y = gate_base + (len(gate_nets) - 1) * TRACK_PITCH + 1.3
        ups, downs, x_end, height = lay_row(devices, x_start, row_y)
        router.channel(downs, row_y - 1.3, -1)
        ys = router.channel(ups, row_y + height + 0.8, 1)
        y = max(ys.values()) + 1.0
        right = max(right, x_end)
        if devices is rows[-1]:
            pair = [pin[0] for pin in downs if pin[2] in ("CTR", "VCM")]
            input_centre = snap((min(pair) + max(pair)) / 2)

    # capacitors and the nulling resistor above the rows
    cap_y = y + 1.0
    router.spine_x["CTR"] = input_centre
    drop_y, f_left, f_right, f_top = cf_array(input_centre, cap_y)
    assert f_left > router.spine_x[left_nets[-1]] + 2.0, "CF array over the left spines"
    router.reach("CTR", drop_y)
    stack(router.spine_x["F"], f_top + 0.75, 4, 5)
    box(METAL5, router.spine_x["F"] - 0.31, f_top, f_left + 1.5, f_top + 1.5)
    router.reach("F", f_top + 0.75)

    cc = kit_cell("cmim", w=CC_SIDE, l=CC_SIDE)
    cc_x = f_right + 3.6
    cc_y = cap_y + 2.0
    router.spine_x["OUTCA"] = max(right + 2.0, cc_x + CC_SIDE + 2.6)
    top.add(gdstk.Reference(cc, (snap(cc_x), snap(cc_y))))
    out_y = cc_y + CC_SIDE / 2
    box(METAL5, cc_x + CC_SIDE, out_y - 1.0, router.spine_x["OUTCA"] + 0.31, out_y + 1.0)
    stack(router.spine_x["OUTCA"], out_y, 4, 5)
    router.reach("OUTCA", out_y)

    rz = kit_cell("rppd", w=RZ_W, l=RZ_L, b=0)
    rz_y = max(f_top + 4.0, cc_y + CC_SIDE + 5.0)
    rz_x = router.spine_x["V1"] + 3.0 + RZ_L + 0.43
    top.add(gdstk.Reference(rz, (snap(rz_x), snap(rz_y - 0.25)), rotation=math.pi / 2))
    ends = [(b[0][1] + b[1][1]) / 2 for b in shapes(rz, METAL1) if b[1][0] - b[0][0] > 0.3]
    v1_x, nz_x = sorted(snap(rz_x - end) for end in ends)
    stack(v1_x, rz_y, 1, 3)
    box(METAL3, router.spine_x["V1"] - 0.15, rz_y - 0.15, v1_x + 0.15, rz_y + 0.15)
    square(VIA3, router.spine_x["V1"], rz_y, 0.095)
    router.reach("V1", rz_y)

    # nulling node on TopMetal1 from the resistor down to the CC top plate
    stack(nz_x, rz_y, 1, 6)
    cc_mid = snap(cc_x + CC_SIDE / 2)
    box(TOPMETAL1, min(cc_mid, nz_x) - 1.0, rz_y - 1.0, max(cc_mid, nz_x) + 1.0, rz_y + 1.0)
    box(TOPMETAL1, cc_mid - 1.0, cc_y + CC_SIDE - 3.0, cc_mid + 1.0, rz_y + 1.0)

    router.finish()
    for net in PORTS:
        router.label(net)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
