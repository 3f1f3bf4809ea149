# ==========================================================================
#  stage.py   layout of the residue stage, drawn with gdstk
# ==========================================================================
"""Draws the residue stage into build/gds/stage.gds, top cell stage.

The eight capacitor units sit in one common-centroid array of two columns
with a dummy row above and below. The array's vertical axis is the mirror
axis: each column's outer side holds the switches of the plates beside it
and one follower in its own deep n-well, with a row of the follower's
sinks and the output switch beside the well. The spine between the columns
holds S0 and the runs that join each net's two units. The drive logic sits
above the array under the horizontal supply and signal lines.

Magic, whose netlist sign-off simulates, reads met4 over a capm as met4
over the substrate, so each top plate is reached through two small straps.
The B2 plates lie on met2 shields tied to X, whose load leaves the gain
alone. A trim tab makes each half's X see its two DAC plates alike, and a
finger of the other input beside X offsets the switches' input feedthrough.
"""

import argparse
from pathlib import Path

import gdstk

# ---- device sizes, W and L in um, as in the stage schematic
S1X = (3.0, 0.5)
S1G = (3.0, 0.5)
SG = (0.42, 0.5)
RA = (3.0, 0.5)
RB = (3.0, 0.5)
R2 = (6.0, 0.5)
S4 = (1.0, 0.35)
LA = (2.0, 0.35)
LAX = (2.0, 0.35)
LB = (2.0, 0.35)
LBX = (2.0, 0.35)
XF = (8.0, 0.5)
K1 = K2 = K3 = K4 = (5.3, 1.0)
S3 = (5.0, 0.15)
SO = (6.0, 0.15)
S0A = (1.0, 0.25)
S0B = (1.0, 0.25)
S02 = (1.2, 0.15)
SEI = (0.42, 0.15)
SEIP = (0.84, 0.15)
S0NA = S0NB = (0.84, 0.15)
S0PA = S0PB = (2.0, 0.15)
NAND_N = NAND_P = (0.84, 0.15)
UNIT = (8.66, 8.66)

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
# cut size, and the pads below and above it (x, y); met3 pads meet its minimum area
VIA = {
    "mcon": (170, (330, 170), (230, 290)),
    "via": (150, (260, 320), (260, 320)),
    "via2": (200, (280, 370), (500, 500)),
    "via3": (200, (500, 500), (330, 330)),
}
SD = 290  # source and drain length, as the schematic's ad and pd assume


def nm(um):
    return round(um * 1000)


# --------------------------------------------------------------------------
#  Drawing primitives (nm)
# --------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.bus_low = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if any(value % 5 for value in (x0, y0, x1, y1)) or x1 <= x0 or y1 <= y0:
            raise ValueError(f"{layer} box off grid or empty: {x0} {y0} {x1} {y1}")
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))
        return (x0, y0, x1, y1)

    def wire(self, layer, points, width=200):
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{layer} wire not Manhattan: {points}")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, x, y, low, high):
        """One cut of each level from metal low up to metal high, centred at (x, y), with pads."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            name = CUT[lower]
            size, below, above = VIA[name]
            half = size // 2
            self.box(name, x - half, y - half, x + half, y + half)
            for layer, (width, height) in ((lower, below), (upper, above)):
                self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, metal, text, x, y):
        number, kind = LABEL[metal]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))


def cut_run(start, stop, size, pitch):
    """Cut positions of the given pitch, centred in [start, stop]."""
    count = (stop - start - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = start + (stop - start - span) // 2
    return [first - first % 5 + pitch * i for i in range(count)]


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def mos(d, x, y, size, kind, gate="top", lvt_layer=True, short=False):
    """A transistor whose diffusion has its lower left corner at (x, y), with a
    vertical gate contacted above or below. Returns the met1 pads of its left
    and right terminals and of its gate, and its diffusion box. A short
    device has met1 only at the top of its left terminal and the bottom of
    its right one, which keeps the input off the plates it switches."""
    w, l = nm(size[0]), nm(size[1])
    right = x + 2 * SD + l
    d.box("diff", x, y, right, y + w)
    gate_x0, gate_x1 = x + SD, x + SD + l
    middle = (gate_x0 + gate_x1) // 2
    sign, edge = (1, y + w) if gate == "top" else (-1, y)
    far = edge + sign * 520
    d.box("poly", gate_x0, y - 130 if gate == "top" else y + w + 130, gate_x1, far)
    pad = max(330, l)
    d.box("poly", middle - pad // 2, edge + sign * 190, middle + pad // 2, far)
    cut = (edge + sign * 270, edge + sign * 440)
    d.box("licon", middle - 85, cut[0], middle + 85, cut[1])
    d.box("npc", middle - 185, edge + sign * 170, middle + 185, edge + sign * 540)
    d.box("li", middle - 165, cut[0] - sign * 10, middle + 165, cut[1] + sign * 10)
    d.box("mcon", middle - 85, cut[0], middle + 85, cut[1])
    gate_pad = d.box("met1", middle - 145, edge + sign * 210, middle + 145, edge + sign * 500)
    rows = cut_run(y + 40, y + w - 40, 170, 340)
    pads = []
    for side, column in enumerate((x + 65, gate_x1 + 55)):
        for row in rows:
            d.box("licon", column, row, column + 170, row + 170)
        d.box("li", column, rows[0] - 80, column + 170, rows[-1] + 250)
        mcons = cut_run(rows[0], rows[-1] + 170, 170, 360)
        if short:
            mcons = mcons[-1:] if side == 0 else mcons[:1]
        for row in mcons:
            d.box("mcon", column, row, column + 170, row + 170)
        low, high = mcons[0] - 60, mcons[-1] + 230
        if high - low < 370:
            low, high = (low + high) // 2 - 185, (low + high) // 2 + 185
        pads.append(d.box("met1", column - 30, low, column + 200, high))
    d.box("psdm" if kind.startswith("p") else "nsdm", x - 125, y - 125, right + 125, y + w + 125)
    if kind.endswith("lvt") and lvt_layer:
        d.box("lvtn", x - 180, y - 180, right + 180, y + w + 180)
    return {"left": pads[0], "right": pads[1], "gate": gate_pad, "box": (x, y, right, y + w)}


def tap(d, x0, y0, x1, y1, kind):
    """A contacted tap with li and a met1 strip along its length."""
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if x1 - x0 >= y1 - y0:
        cy = (y0 + y1) // 2 - 85
        cy -= cy % 5
        xs = cut_run(x0 + 120, x1 - 120, 170, 340)
        for cx in xs:
            d.box("licon", cx, cy, cx + 170, cy + 170)
        d.box("li", xs[0] - 80, cy, xs[-1] + 250, cy + 170)
        ms = cut_run(xs[0], xs[-1] + 170, 170, 360)
        for cx in ms:
            d.box("mcon", cx, cy, cx + 170, cy + 170)
        return d.box("met1", ms[0] - 60, cy - 30, ms[-1] + 230, cy + 200)
    cx = (x0 + x1) // 2 - 85
    cx -= cx % 5
    ys = cut_run(y0 + 120, y1 - 120, 170, 340)
    for cy in ys:
        d.box("licon", cx, cy, cx + 170, cy + 170)
    d.box("li", cx, ys[0] - 80, cx + 170, ys[-1] + 250)
    ms = cut_run(ys[0], ys[-1] + 170, 170, 360)
    for cy in ms:
        d.box("mcon", cx, cy, cx + 170, cy + 170)
    return d.box("met1", cx - 30, ms[0] - 60, cx + 200, ms[-1] + 230)


def mim(d, x, y):
    """A MIM unit whose capm has its lower left corner at (x, y). Its top
    plate is reached only through straps."""
    w, l = nm(UNIT[0]), nm(UNIT[1])
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - 140, y - 140, x + w + 140, y + l + 140)


def strap(d, x, y):
    """A met4 strap centred at (x, y) on a capm.

    Magic reads met4 over capm as met4 over the substrate, about 1.25 fF for a
    whole 150 fF top plate, so the plates carry two straps each instead."""
    half = STRAP // 2
    d.box("met4", x - half, y - half, x + half, y + half)
    for cx in cut_run(x - half + 100, x + half - 100, 200, 400):
        for cy in cut_run(y - half + 100, y + half - 100, 200, 400):
            d.box("via3", cx, cy, cx + 200, cy + 200)


def to_bus(d, x, y, bus_x):
    """From a met1 pad at (x, y) along met2 to a met3 bus."""
    d.via(x, y, "met1", "met2")
    d.wire("met2", [(x, y), (bus_x, y)])
    d.via(bus_x, y, "met2", "met3")
    d.bus_low[bus_x] = min(y, d.bus_low.get(bus_x, y))


def jump(d, x, y, lane_x):
    """From a met1 pad at (x, y) along met2 to a met1 lane."""
    d.via(x, y, "met1", "met2")
    d.wire("met2", [(x, y), (lane_x, y)])
    d.via(lane_x, y, "met1", "met2")


# --------------------------------------------------------------------------
#  Floorplan (nm)
# --------------------------------------------------------------------------

CAP_W, CAP_L = nm(UNIT[0]), nm(UNIT[1])
STRAP = 800                   # met4 strap on a top plate, 2 x 2 via3
STRAP_IN = 540                # strap centre to capm edge
INNER = 4000                  # capm edge at the spine
OUTER = INNER + CAP_W         # capm edge at the switches
PITCH = CAP_L + 1500          # row pitch; bottom plates 1.22 um apart
GAP_G = 4000                  # r2 to r1, where the halves' runs cross
B2_RUN = 300                  # met3 width of a B2 run under its G run
X_RUN = 2400                  # the X runs down the spine, on met2
CANCEL = 4700                 # X stub beside the other input's finger, set on the residue bench's memory
TRIM = 1600                   # DAC plate tab under the other half's X link, set on the extracted steps
# Rows from the bottom. The left column holds, from r0 down, X and BA of P,
# G and B2 of P, G and B2 of N, X and BB of N; the right column is its
# mirror image with the halves exchanged, so each net's two units share
# the array's centre.
ROW = {"dummy_low": 0, "r3": PITCH, "r2": 2 * PITCH}
ROW["r1"] = ROW["r2"] + CAP_L + GAP_G
ROW["r0"] = ROW["r1"] + PITCH
ROW["dummy_high"] = ROW["r0"] + PITCH
TOP = ROW["dummy_high"] + CAP_L

XR = -(OUTER + 2730)          # right edge of the switch column's diffusions
LANE_TOP = -(OUTER + 1630)    # met1 lane of X; its met3 keeps 1.34 um from capm
LANE_BOT = -(OUTER + 2230)    # met1 lane of the bottom-plate nets BA, B2, BB
TAB_X = -(OUTER + 320)        # via2 on a bottom-plate tab, outer side
BUS_X0, BUS_PITCH = -(OUTER + 18230), 800
# quiet buses stand between the inputs and the bias; clocks and DAC controls lie outside
BUSES = ["VSS", "IN_OWN", "VDD", "IN_OTHER", "REF_A", "VBN", "REF_B", "PSR", "PS", "PAB", "PA", "NH", "NHB", "NL", "NLB"]
# each bus's net on the left (P) side and on the right (N) side
SIDE_NET = {"IN_OWN": ("VIP", "VIN"), "IN_OTHER": ("VIN", "VIP"), "REF_A": ("REFN", "REFP"), "REF_B": ("REFP", "REFN")}
VSS_HIGH, VSS_LOW = TOP + 680, -700
LIFT = VSS_HIGH - 50600       # the logic and the lines sit above the array
S0G_DROP = VSS_HIGH + 300
BYPASS = 685                  # S0G beside an S0 switch, midway to its taps
LINE_Y0, LINE_PITCH = 57400 + LIFT, 1000
# the inputs lie lowest, between quiet lines, so that their buses are short
LINES = ["REFP", "VIP", "REFN", "VIN", "VBN", "VDD", "PSR", "PA", "PS", "PAB", "NH", "NHB", "NL", "NLB"]


def bus_x(name):
    return BUS_X0 - BUS_PITCH * BUSES.index(name)


def line_y(net):
    return LINE_Y0 + LINE_PITCH * LINES.index(net)


def side_net(bus, side):
    return SIDE_NET.get(bus, (bus, bus))[side]


# --------------------------------------------------------------------------
#  Capacitor array and dummies
# --------------------------------------------------------------------------

def array(d):
    for row, y in ROW.items():
        for x in (-OUTER, INNER):
            mim(d, x, y)
    # dummies: both plates on VSS, through the VSS lines above and below
    for sign in (-1, 1):
        for y, line, step in ((ROW["dummy_high"] + CAP_L, VSS_HIGH, 1), (ROW["dummy_low"], VSS_LOW, -1)):
            x = sign * (INNER + 2500)
            strap(d, x, y - step * STRAP_IN)
            d.box("met4", x - 500, y - step * STRAP_IN, x + 500, line + step * 150)
            tab = sign * (INNER + 4100)
            d.box("met3", tab - 400, y + step * 140, tab + 400, line + step * 200)
            d.via(tab, line, "met3", "met4")


# --------------------------------------------------------------------------
#  One side: switches, follower, sinks and buses (left side, P half)
# --------------------------------------------------------------------------

def column(d):
    """Stacks the switch column from the top down. Returns the devices."""
    dev = {}
    kinds = {"LA": "plvt", "LAX": "plvt", "RA": "nlvt", "S1X": "nlvt", "S4": "plvt", "S1G": "nlvt",
             "SG": "nlvt", "R2": "nlvt", "RB": "nlvt", "LB": "plvt", "LBX": "plvt"}
    sizes = {"LA": LA, "LAX": LAX, "RA": RA, "S1X": S1X, "S4": S4, "S1G": S1G, "SG": SG, "R2": R2,
             "RB": RB, "LB": LB, "LBX": LBX}
    gates = {"LA": "top", "LAX": "top"}

    def place(name, top):
        w, l = nm(sizes[name][0]), nm(sizes[name][1])
        dev[name] = mos(d, XR - 2 * SD - l, top - w, sizes[name], kinds[name], gates.get(name, "bottom"),
                        lvt_layer=False, short=name in ("RA", "S1X", "R2", "S1G", "SG", "RB"))
        return top - w

    bottom = place("LA", ROW["r0"] + CAP_L + 7250)
    for name in ("LAX", "RA", "S1X", "S4", "R2", "S1G", "SG"):
        bottom = place(name, bottom - 900)
    # follower block below SG
    ring_top = bottom - 340
    dnw = follower(d, dev, ring_top)
    bottom = place("RB", dnw["ring"][1] - 340)
    # the n-well of LB and LBX keeps 4.5 um from the deep n-well
    bottom = place("LB", min(bottom - 900, dnw["dnwell"][1] - 4500 - 180))
    bottom = place("LBX", bottom - 900)
    return dev, dnw


def follower(d, dev, ring_top):
    """XF in its own deep n-well, body tied to the source by a p-tap in the well."""
    w, l = nm(XF[0]), nm(XF[1])
    hole_top = ring_top - 400 - 1030
    diff_top = hole_top - 340 - 520 - 200
    diff_left = XR - 2 * SD - l
    dev["XF"] = mos(d, diff_left, diff_top - w, XF, "n", "top")
    tap_right = diff_left - 270
    well_tap = tap(d, tap_right - 410, diff_top - w, tap_right, diff_top, "p")
    # body on the source
    d.wire("met1", [(centre(well_tap)[0], diff_top - w // 2), (centre(dev["XF"]["left"])[0], diff_top - w // 2)])
    hole = (tap_right - 410 - 340, diff_top - w - 340, XR + 340, hole_top)
    dnwell = (hole[0] - 1030, hole[1] - 1030, hole[2] + 1030, hole[3] + 1030)
    ring = (dnwell[0] - 400, dnwell[1] - 400, dnwell[2] + 400, dnwell[3] + 400)
    d.box("dnwell", *dnwell)
    d.box("nwell", ring[0], ring[1], hole[0], ring[3])
    d.box("nwell", hole[2], ring[1], ring[2], ring[3])
    d.box("nwell", hole[0], ring[1], hole[2], hole[1])
    d.box("nwell", hole[0], hole[3], hole[2], ring[3])
    ring_tap = tap(d, dnwell[0] - 170, hole[1] + 500, dnwell[0] + 240, hole[3] - 500, "n")
    return {"dnwell": dnwell, "ring": ring, "hole": hole, "ring_tap": ring_tap}


def sinks(d, dnw):
    """SO, K1 to K4 and S3 in a row left of the follower's well."""
    dev = {}
    y = dnw["dnwell"][1] + 2000
    x = dnw["ring"][0] - 450 - 2 * SD - nm(SO[1])
    dev["SO"] = mos(d, x, y, SO, "nlvt", "bottom")
    x -= 700
    for name, size in (("K4", K4), ("K3", K3), ("K2", K2), ("K1", K1)):
        x -= 2 * SD + nm(size[1])
        dev[name] = mos(d, x, y, size, "n", "top")
        x -= 700
    x -= 2 * SD + nm(S3[1])
    dev["S3"] = mos(d, x, y, S3, "n", "top")
    dev["S3_TAP"] = tap(d, x - 270 - 410, y, x - 270, y + nm(S3[0]), "p")
    return dev


def side(d):
    """The left side. Returns points for the top cell's labels."""
    dev, dnw = column(d)
    dev.update(sinks(d, dnw))
    bx = bus_x

    # wells and lvt marker of the switch column
    def well(names, ntap_rows, vdd_y):
        boxes = [dev[name]["box"] for name in names]
        y0, y1 = min(b[1] for b in boxes), max(b[3] for b in boxes)
        x0 = boxes[0][0]
        tap_x1 = x0 - 360
        ntap = tap(d, tap_x1 - 410, y0, tap_x1, y0 + ntap_rows, "n")
        d.box("nwell", tap_x1 - 410 - 180, y0 - 180, XR + 180, y1 + 180)
        to_bus(d, centre(ntap)[0], y0 + vdd_y, bx("VDD"))

    # p-tap beside S1X, within 15 um of the n diffusions at the column's top
    s1x_box = dev["S1X"]["box"]
    tap_box = (s1x_box[0] - 730, s1x_box[1] - 50, s1x_box[0] - 320, s1x_box[3] + 50)
    p_tap = tap(d, *tap_box, "p")
    to_bus(d, centre(p_tap)[0], s1x_box[1] + 250, bx("VSS"))
    well(["LA", "LAX"], 2000, 1600)
    well(["S4"], nm(S4[0]), nm(S4[0]) // 2)
    well(["LB", "LBX"], 2000, 250)
    for group in (["LA", "LAX", "RA", "S1X", "S4", "R2", "S1G", "SG"], ["RB", "LB", "LBX"]):
        boxes = [dev[name]["box"] for name in group]
        x0 = min(b[0] for b in boxes)
        d.box("lvtn", x0 - 180, min(b[1] for b in boxes) - 180, XR + 180, max(b[3] for b in boxes) + 180)

    # plate access on the outer side: top-plate landings and bottom-plate tabs
    def landing(y):
        strap(d, -(OUTER - STRAP_IN), y)
        d.box("met4", -(OUTER - STRAP_IN), y - 150, LANE_TOP - 190, y + 150)
        d.via(LANE_TOP, y, "met1", "met4")
        return y

    def plate_tab(y, lane_x):
        d.box("met3", -OUTER - 140, y - 200, TAB_X - 200, y + 200)
        d.via(TAB_X, y, "met2", "met3")
        d.wire("met2", [(TAB_X, y), (lane_x, y)])
        d.via(lane_x, y, "met1", "met2")
        return y

    def mid(name, side_key):
        return centre(dev[name][side_key])

    def lane(x, ys):
        d.wire("met1", [(x, min(ys)), (x, max(ys))])

    # X of the own half: S1X, S4 and the r0 top plate
    s1x_right = mid("S1X", "right")
    d.wire("met1", [(s1x_right[0], s1x_right[1]), (LANE_TOP, s1x_right[1])])
    s4 = dev["S4"]
    s4_x_y = s4["right"][3] + 330
    d.box("met1", s4["right"][0], s4["right"][3] - 100, s4["right"][2], s4_x_y + 160)
    jump(d, centre(s4["right"])[0], s4_x_y, LANE_TOP)
    x_land = landing(s4["box"][1] - 600)
    lane(LANE_TOP, [s1x_right[1], s4_x_y, x_land])

    # Input feedthrough cancel: the switches' terminals couple the own input
    # into X, G and B2. A met4 finger of the other input runs beside X's
    # landing and a stub of it. The stub is sized on the residue bench, so
    # that the memory left with the feedthrough stays near zero. Each um of
    # stub adds 0.1 fF from the other input and takes 0.26 mV of residue
    # per volt of the next input off the feedthrough. Its last 4 um offset
    # the overlap that S1 gained at w=3.
    d.box("met4", LANE_TOP - CANCEL, x_land - 150, LANE_TOP, x_land + 150)
    finger_y = x_land + 650
    d.via(bus_x("IN_OTHER"), finger_y, "met3", "met4")
    d.wire("met4", [(bus_x("IN_OTHER"), finger_y), (-(OUTER + 300), finger_y)], 300)

    # G of the own half: one met1 run over the drains of S1G and SG down to
    # XF's gate, where it crosses the well ring once, and a met4 landing
    # from the r1 plate on S1G's drain, the run's top
    s1g = mid("S1G", "right")
    xf_gate = mid("XF", "gate")
    g_x = s1g[0]
    d.wire("met1", [(g_x, s1g[1]), (g_x, xf_gate[1]), (xf_gate[0], xf_gate[1])])
    g_land = s1g[1]
    if not ROW["r1"] + STRAP_IN <= g_land <= ROW["r1"] + CAP_L - STRAP_IN:
        raise ValueError("the G landing misses the r1 plate")
    strap(d, -(OUTER - STRAP_IN), g_land)
    d.box("met4", g_x, g_land - 150, -(OUTER - STRAP_IN), g_land + 150)
    d.via(g_x, g_land, "met1", "met4")
    if g_land + 700 > min(s1x_right[1], s4_x_y, x_land):
        raise ValueError("the X and G lanes overlap")

    # X shields under the B2 plates: r1 on the own X in the spine, r2 on the
    # other half's X through the r3 plate's outer strap
    for row in ("r1", "r2"):
        d.box("met2", -(OUTER - 150), ROW[row] - 540, -(INNER - 540), ROW[row] + CAP_L + 540)
    bridge_y = ROW["r1"] + CAP_L // 2
    d.wire("met2", [(-(INNER - 540), bridge_y), (-X_RUN, bridge_y)], 400)
    link_x, link_y = -(OUTER + 1640), ROW["r2"] - 1250
    x3_y = ROW["r3"] + CAP_L - STRAP_IN
    strap(d, -(OUTER - STRAP_IN), x3_y)
    d.wire("met4", [(-(OUTER - STRAP_IN), x3_y), (link_x, x3_y), (link_x, link_y)], 300)
    d.via(link_x, link_y, "met2", "met4")
    d.wire("met2", [(link_x, link_y), (-(OUTER - 500), link_y), (-(OUTER - 500), ROW["r2"] - 400)], 300)
    # X strips in the gap between the r1 and r2 plates, so that the two
    # halves' stack nodes face their own X instead of each other
    strip_end = -(INNER + 990)            # clear of the other column's B2 run
    for low, high, shield in ((ROW["r1"] - 1740, ROW["r1"] - 1340, ROW["r1"] - 540),
                              (ROW["r2"] + CAP_L + 1340, ROW["r2"] + CAP_L + 1740, ROW["r2"] + CAP_L + 540)):
        d.box("met3", -(OUTER + 200), low, strip_end, high)
        middle = (low + high) // 2
        d.box("via2", -9100, middle - 100, -8900, middle + 100)
        d.box("met2", -9140, middle - 185, -8860, middle + 185)
        d.wire("met2", [(-9000, middle), (-9000, shield)], 280)
    # the r2 plate's outer strap matches the strap count of the other units
    strap(d, -(OUTER - STRAP_IN), ROW["r2"] + CAP_L // 2)

    # BA: RA, LA, LAX and the r0 bottom plate
    ba_ys = []
    for name in ("RA", "LAX", "LA"):
        point = mid(name, "right")
        d.wire("met1", [point, (LANE_BOT, point[1])])
        ba_ys.append(point[1])
    ba_tab = plate_tab(ROW["r0"] + CAP_L - 400, LANE_BOT)
    lane(LANE_BOT, ba_ys + [ba_tab])

    # B2 of the own half: R2, S4 and the r1 bottom plate
    r2_right = mid("R2", "right")
    d.wire("met1", [r2_right, (LANE_BOT, r2_right[1])])
    s4_b2_y = centre(s4["left"])[1]
    jump(d, centre(s4["left"])[0], s4_b2_y, LANE_BOT)
    b2_tab = plate_tab(ROW["r1"] + CAP_L - 300, LANE_BOT)
    lane(LANE_BOT, [r2_right[1], s4_b2_y, b2_tab])

    # BB of the other half: RB, LB, LBX and the r3 bottom plate
    bb_ys = []
    for name in ("RB", "LB", "LBX"):
        point = mid(name, "right")
        d.wire("met1", [point, (LANE_BOT, point[1])])
        bb_ys.append(point[1])
    bb_tab = plate_tab(ROW["r3"] + CAP_L - 600, LANE_BOT)
    # DAC trim: the other half's X link passes over this tab, so that each
    # half's X sees its two DAC plates alike
    d.box("met3", -(OUTER + 140), bb_tab - 600, -(OUTER + 140 + TRIM), bb_tab + 200)
    d.box("met4", -(OUTER - STRAP_IN - STRAP // 2), bb_tab - 600, -(OUTER + 140 + TRIM), bb_tab + 200)
    lane(LANE_BOT, bb_ys + [bb_tab])

    # switch terminals to the buses
    left_nets = {"LA": "REF_A", "LAX": "REF_B", "RA": "IN_OWN", "S1X": "IN_OWN", "S1G": "IN_OWN", "R2": "IN_OWN",
                 "RB": "IN_OTHER", "LB": "REF_B", "LBX": "REF_A"}
    gate_nets = {"LA": "NH", "LAX": "NHB", "RA": "PSR", "S1X": "PS", "S4": "PAB", "S1G": "PS", "SG": "PS",
                 "R2": "PSR", "RB": "PSR", "LB": "NL", "LBX": "NLB"}
    for name, bus in left_nets.items():
        point = mid(name, "left")
        to_bus(d, point[0], point[1], bx(bus))
    for name, bus in gate_nets.items():
        point = mid(name, "gate")
        to_bus(d, point[0], point[1], bx(bus))

    # SOURCE: SG, the follower's source, SO and S3
    sg_left = mid("SG", "left")
    source = dev["XF"]["left"]
    d.wire("met1", [sg_left, (centre(source)[0], sg_left[1]), (centre(source)[0], source[3] - 100)])
    k = [dev[name] for name in ("K1", "K2", "K3", "K4")]
    s3 = dev["S3"]
    source_y = s3["box"][3] - 400
    for pad in (source, dev["SO"]["left"], s3["left"]):
        d.via(centre(pad)[0], source_y, "met1", "met2")
    d.wire("met2", [(centre(s3["left"])[0], source_y), (centre(source)[0], source_y)])

    # SINK: the sinks' drains and S3
    # VSS: the sinks' sources and the row's p-tap
    s3_tap = dev["S3_TAP"]
    sink_y = (k[0]["box"][1] + k[0]["box"][3]) // 2
    vss_y = k[0]["box"][1] + 400
    for one in k:
        d.via(centre(one["right"])[0], sink_y, "met1", "met2")
        d.via(centre(one["left"])[0], vss_y, "met1", "met2")
    d.via(centre(s3["right"])[0], sink_y, "met1", "met2")
    d.via(centre(s3_tap)[0], vss_y, "met1", "met2")
    d.wire("met2", [(centre(s3["right"])[0], sink_y), (centre(k[-1]["right"])[0], sink_y)])
    d.wire("met2", [(centre(s3_tap)[0], vss_y), (centre(k[-1]["left"])[0], vss_y)])
    to_bus(d, centre(s3_tap)[0], centre(s3_tap)[1] + 600, bx("VSS"))

    # gates: the sinks on VBN, S3 on PA
    gates = [centre(one["gate"]) for one in k]
    d.wire("met1", [gates[0], gates[-1]], 290)
    vbn_y = max(gates[0][1], centre(s3["gate"])[1]) + 700
    d.via(gates[-1][0], gates[-1][1], "met1", "met2")
    d.wire("met2", [gates[-1], (gates[-1][0], vbn_y), (bx("VBN"), vbn_y)])
    d.via(bx("VBN"), vbn_y, "met2", "met3")
    d.bus_low[bx("VBN")] = min(vbn_y, d.bus_low.get(bx("VBN"), vbn_y))
    to_bus(d, centre(s3["gate"])[0], centre(s3["gate"])[1], bx("PA"))

    # SO: OUT on its right pad alone. Its PA run leaves below the row, far
    # from the VBN run, because each PA edge already kicks VBN through S3.
    so_gate = centre(dev["SO"]["gate"])
    pa_y = so_gate[1] - 600
    d.wire("met1", [so_gate, (so_gate[0], pa_y)])
    to_bus(d, so_gate[0], pa_y, bx("PA"))

    # VDD: the follower's drain and its well ring
    xf_drain = dev["XF"]["right"]
    vdd_y = xf_drain[1] + 200
    d.via(centre(xf_drain)[0], vdd_y, "met1", "met2")
    d.via(centre(dnw["ring_tap"])[0], vdd_y, "met1", "met2")
    to_bus(d, centre(dnw["ring_tap"])[0], vdd_y, bx("VDD"))
    d.wire("met2", [(centre(xf_drain)[0], vdd_y), (centre(dnw["ring_tap"])[0], vdd_y)])

    # buses, from their lowest tap to their line
    for name in BUSES:
        x = bx(name)
        if name != "VSS" and x not in d.bus_low:
            continue  # no device taps it
        high = VSS_HIGH if name == "VSS" else max(line_y(side_net(name, 0)), line_y(side_net(name, 1)))
        low = VSS_LOW if name == "VSS" else d.bus_low[x]
        d.box("met3", x - 200, low - 250, x + 200, high + 250)
    return {"OUT": centre(dev["SO"]["right"])}


# --------------------------------------------------------------------------
#  Spine: S0 and the top-plate crossings
# --------------------------------------------------------------------------

def spine(d):
    """S0, and the runs that join each net's two units across the spine.

    G of each half runs on met4 over B2 of the same half on met3, where
    their coupling only adds to C2. The two halves' runs cross once, at
    right angles, and part far apart: P turns down near r1 and crosses in
    the gap, N turns down the other side and crosses in the middle of r2.
    X, whose load leaves the gain alone, passes on met2 under everything.
    S0G drops on met1 from the logic to the gates."""
    y_top = ROW["r1"] + STRAP_IN          # G and B2 leave r1 at its inner lower corner
    y_p = ROW["r1"] - 1980                # P's run across the gap
    y_p_end = ROW["r2"] + CAP_L - STRAP_IN
    y_n = ROW["r2"] + CAP_L // 2          # N's run across r2
    corner = INNER + STRAP_IN
    g_turn, x_run = 1300, X_RUN

    def bundle(points, lower=None):
        """G on met4 over B2 on met3 along points; lower lists segments left out of the B2 band."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            d.wire("met4", [(xa, ya), (xb, yb)], 300)
        for index, ((xa, ya), (xb, yb)) in enumerate(zip(points, points[1:])):
            if lower and index in lower:
                continue
            d.wire("met3", [(xa, ya), (xb, yb)], B2_RUN)

    # G and B2 of P: r1 left to r2 right, across the gap
    strap(d, -corner, y_top)
    strap(d, corner, y_p_end)
    bundle([(-corner, y_top), (-g_turn, y_top), (-g_turn, y_p), (corner, y_p), (corner, y_p_end)])
    # B2 of P reaches r2 right's plate from above
    d.wire("met3", [(corner, y_p), (corner, ROW["r2"] + CAP_L)], B2_RUN)

    # G and B2 of N: r1 right to r2 left, down the right side of the spine.
    # G dives to met2 and B2 jogs out to met2 where they pass under P.
    strap(d, corner, y_top)
    strap(d, -corner, y_n)
    dive_high, dive_low = y_p + 1300, y_p - 1300
    d.wire("met4", [(corner, y_top), (g_turn, y_top), (g_turn, dive_high)], 300)
    d.via(g_turn, dive_high, "met2", "met4")
    d.wire("met2", [(g_turn, dive_high), (g_turn, dive_low)], 300)
    d.via(g_turn, dive_low, "met2", "met4")
    d.wire("met4", [(g_turn, dive_low), (g_turn, y_n), (-corner, y_n)], 300)
    jog = g_turn + 500
    jog_high, jog_low = dive_high + 950, dive_low - 950
    d.wire("met3", [(corner, y_top), (g_turn, y_top), (g_turn, jog_high), (jog, jog_high)], B2_RUN)
    d.via(jog, jog_high, "met2", "met3")
    d.wire("met2", [(jog, jog_high), (jog, jog_low)], 300)
    d.via(jog, jog_low, "met2", "met3")
    d.wire("met3", [(jog, jog_low), (g_turn, jog_low), (g_turn, y_n), (-corner, y_n)], B2_RUN)
    for y in (jog_high, jog_low):
        d.box("met3", g_turn - B2_RUN // 2, y - 250, jog + 250, y + 250)

    # X of each half: r0 down the spine on met2 to the band above r3, then
    # across on met4 to r3 of the other column, so that no X run passes
    # beside the other half's DAC plate
    y_x = ROW["r0"] + CAP_L - 2300
    y_end = ROW["r3"] + CAP_L - STRAP_IN
    band = ROW["r3"] + CAP_L + (PITCH - CAP_L) // 2
    for sign, y_cross in ((-1, band - 350), (1, band + 350)):
        strap(d, sign * corner, y_x)
        strap(d, -sign * corner, y_end)
        d.wire("met4", [(sign * corner, y_x), (sign * x_run, y_x)], 300)
        d.via(sign * x_run, y_x, "met2", "met4")
        d.wire("met2", [(sign * x_run, y_x), (sign * x_run, y_cross)], 300)
        d.via(sign * x_run, y_cross, "met2", "met4")
        d.wire("met4", [(sign * x_run, y_cross), (-sign * corner, y_cross), (-sign * corner, y_end)], 300)

    def switch(size, y):
        w, l = nm(size[0]), nm(size[1])
        return mos(d, -(SD + l // 2), y - w // 2, size, "nlvt", "top")

    def taps(one, line):
        """p-taps on both sides of a switch, joined on met1 to a VSS line."""
        box = one["box"]
        for sign in (-1, 1):
            tap(d, min(sign * 900, sign * 1310), box[1] - 300, max(sign * 900, sign * 1310), box[3] + 300, "p")
            d.wire("met1", [(sign * 1105, (box[1] + box[3]) // 2), (sign * 1105, line)])
            d.via(sign * 1105, line, "met1", "met4")

    # S0A joins BA of both halves at r0, S0B joins BB at r3, each on met3 tabs
    switches = []
    for size, y, line in ((S0A, ROW["r0"] + 1860, VSS_HIGH), (S0B, ROW["r3"] + 6840, VSS_LOW)):
        one = switch(size, y)
        taps(one, line)
        for sign, key in ((-1, "left"), (1, "right")):
            pad = centre(one[key])
            d.wire("met3", [(sign * (INNER - 140), y), (sign * 1000, y)], 500)
            d.via(sign * 1000, y, "met2", "met3")
            d.wire("met2", [(sign * 1000, y), (pad[0], y)])
            d.via(pad[0], y, "met1", "met2")
        switches.append(one)

    # S02 joins B2 of both halves below P's run; it shares S0B's taps
    y_s = jog_low + 300
    s02 = switch(S02, y_s)
    switches.append(s02)
    left, right = centre(s02["left"]), centre(s02["right"])
    d.via(left[0], y_s, "met1", "met2")
    d.wire("met2", [(left[0], y_s), (left[0], y_p)])
    d.via(left[0], y_p, "met2", "met3")
    d.via(right[0], y_s, "met1", "met2")
    d.wire("met2", [(right[0], y_s), (jog, y_s)])

    # S0G rises from the lowest gate. The short channels leave no room for
    # it between a switch's terminals, so it parts around each higher switch
    # on both sides alike and loads both halves' plates equally.
    switches.sort(key=lambda one: one["box"][1])
    y = centre(switches[0]["gate"])[1]
    for one in switches[1:]:
        low, gate_y = one["box"][1] - 300, centre(one["gate"])[1]
        d.wire("met1", [(0, y), (0, low)])
        d.wire("met1", [(-BYPASS, low), (BYPASS, low)])
        for sign in (-1, 1):
            d.wire("met1", [(sign * BYPASS, low), (sign * BYPASS, gate_y), (0, gate_y)])
        y = gate_y
    d.wire("met1", [(0, y), (0, S0G_DROP)])


# --------------------------------------------------------------------------
#  Drive logic above the array
# --------------------------------------------------------------------------

def logic(d):
    """The S0 gate and the four DAC leg NANDs. Returns label points and the S0G drop."""
    n_top, p_bottom = 52940 + LIFT, 53650 + LIFT
    labels = {}

    def pair(x, n_size, p_size):
        """An n device and a p device on one gate, centred at x."""
        n = mos(d, x - SD - nm(n_size[1]) // 2, n_top - nm(n_size[0]), n_size, "n", "top")
        p = mos(d, x - SD - nm(p_size[1]) // 2, p_bottom, p_size, "p", "bottom")
        d.box("poly", x - 165, n["box"][3] + 190, x + 165, p["box"][1] - 190)
        d.box("npc", x - 185, n["box"][3] + 170, x + 185, p["box"][1] - 170)
        d.wire("met1", [centre(n["gate"]), centre(p["gate"])], 290)
        return n, p

    def down(pad, y):
        d.box("met1", pad[0], y, pad[2], pad[3])

    def up(pad, y):
        d.box("met1", pad[0], pad[1], pad[2], y)

    def link(a, b, y):
        d.wire("met1", [(centre(a)[0], y), (centre(b)[0], y)])

    rail_low = tap(d, -11400, 51200 + LIFT, 11400, 51610 + LIFT, "p")
    rail_high = tap(d, -11400, 56100 + LIFT, 11400, 56510 + LIFT, "n")
    d.box("nwell", -11580, 53400 + LIFT, 11580, 56690 + LIFT)
    vss, vdd = rail_low[3], rail_high[1]

    def gate_in(n, x, net):
        y = centre(n["gate"])[1]
        d.via(x, y, "met1", "met2")
        d.wire("met2", [(x, y), (x, line_y(net))])
        d.via(x, line_y(net), "met2", "met4")

    # inverter, then the S0 gate (S0G = NOR of PSEN and PSR)
    inv_n, inv_p = pair(-2700, SEI, SEIP)
    down(inv_n["left"], vss)
    up(inv_p["left"], vdd)
    psen_x = centre(inv_n["right"])[0]
    d.via(psen_x, centre(inv_n["right"])[1], "met1", "met2")
    d.via(psen_x, centre(inv_p["right"])[1], "met1", "met2")
    d.wire("met2", [(psen_x, centre(inv_n["right"])[1]), (psen_x, centre(inv_p["right"])[1])])
    labels["PSE"] = centre(inv_n["gate"])
    na, pb = pair(-700, S0NA, S0PB)
    nb, pa = pair(700, S0NB, S0PA)
    psen_y = centre(na["gate"])[1]
    d.wire("met2", [(psen_x, centre(inv_n["right"])[1]), (psen_x, psen_y), (-700, psen_y)])
    d.via(-700, psen_y, "met1", "met2")
    down(na["left"], vss)
    down(nb["right"], vss)
    up(pa["left"], vdd)
    y_n = centre(na["right"])[1]
    link(na["right"], nb["left"], y_n)
    y_p = pb["box"][1] + 300
    d.wire("met1", [(centre(pb["right"])[0], y_p), (0, y_p)])
    d.via(0, y_p, "met1", "met2")
    d.via(0, y_n, "met1", "met2")
    d.wire("met2", [(0, y_p), (0, S0G_DROP)])
    d.via(0, S0G_DROP, "met1", "met2")
    s0m_y = pb["box"][3] - 300
    for one in (pb["left"], pa["right"]):
        d.via(centre(one)[0], s0m_y, "met1", "met2")
    d.wire("met2", [(centre(pb["left"])[0], s0m_y), (centre(pa["right"])[0], s0m_y)])
    psr_x = 1500
    psr_y = centre(nb["gate"])[1]
    d.via(700, psr_y, "met1", "met2")
    d.wire("met2", [(700, psr_y), (psr_x, psr_y), (psr_x, line_y("PSR"))])
    d.via(psr_x, line_y("PSR"), "met2", "met4")

    # NANDs: Y = NAND(input, PA)
    for a, net, port in ((-10100, "NH", "H"), (-6700, "NHB", "HB"), (3700, "NL", "L"), (7100, "NLB", "LB")):
        b = a + 1400
        n_a, p_a = pair(a, NAND_N, NAND_P)
        n_b, p_b = pair(b, NAND_N, NAND_P)
        link(n_a["right"], n_b["left"], centre(n_a["right"])[1])
        down(n_b["right"], vss)
        up(p_a["left"], vdd)
        up(p_b["right"], vdd)
        y_link = centre(p_a["right"])[1]
        link(p_a["right"], p_b["left"], y_link)
        mid_x = a + 300
        y_low = centre(n_a["left"])[1]
        d.via(centre(n_a["left"])[0], y_low, "met1", "met2")
        d.wire("met2", [(centre(n_a["left"])[0], y_low), (centre(n_a["left"])[0], y_link), (mid_x, y_link), (mid_x, line_y(net))])
        d.via(mid_x, y_link, "met1", "met2")
        d.via(mid_x, line_y(net), "met2", "met4")
        gate_in(n_b, b, "PA")
        labels[port] = centre(n_a["gate"])

    # rails to the supply lines
    # the VSS drop keeps its met3 1.34 um from the dummy capacitors
    for sign in (-1, 1):
        x, rail_y = sign * (OUTER + 1930), centre(rail_low)[1]
        d.wire("met1", [(sign * 11000, rail_y), (x, rail_y)], 230)
        d.via(x, rail_y, "met1", "met2")
        d.wire("met2", [(x, rail_y), (x, VSS_HIGH)])
        d.via(x, VSS_HIGH, "met2", "met4")
    for x in (-11000, 11000):
        d.via(x, centre(rail_high)[1], "met1", "met2")
        d.wire("met2", [(x, centre(rail_high)[1]), (x, line_y("VDD"))])
        d.via(x, line_y("VDD"), "met2", "met4")
    return labels


# --------------------------------------------------------------------------
#  Top cell
# --------------------------------------------------------------------------

def build():
    top = Drawing("stage")
    array(top)
    left = Drawing("side")
    points = side(left)
    for polygon in left.cell.polygons:
        top.cell.add(polygon.copy())
        top.cell.add(polygon.copy().mirror((0, 0), (0, 1)))
    spine(top)
    marks = logic(top)

    # horizontal lines: VSS above and below the array, the others above
    span = -bus_x("VSS")
    top.wire("met4", [(-span, VSS_HIGH), (span, VSS_HIGH)], 300)
    top.wire("met4", [(bus_x("VSS"), VSS_LOW), (-bus_x("VSS"), VSS_LOW)], 300)
    for sign in (-1, 1):
        top.via(sign * -bus_x("VSS"), VSS_HIGH, "met3", "met4")
        top.via(sign * -bus_x("VSS"), VSS_LOW, "met3", "met4")
    ends = {}
    for net in LINES:
        y = line_y(net)
        xs = [sign * bus_x(bus) for bus in BUSES for index, sign in ((0, 1), (1, -1)) if side_net(bus, index) == net]
        ends[net] = min(xs)
        top.wire("met4", [(min(xs), y), (max(xs), y)], 300)
        for x in xs:
            top.via(x, y, "met3", "met4")

    # ports
    for net in LINES:
        top.label("met4", net, ends[net], line_y(net))
    top.label("met4", "VSS", -span, VSS_HIGH)
    for text, (x, y) in marks.items():
        top.label("met1", text, x, y)
    out = points["OUT"]
    top.label("met1", "VOP", out[0], out[1])
    top.label("met1", "VON", -out[0], out[1])
    top.box("met2", 12000, 52000 + LIFT, 12400, 52400 + LIFT)
    top.label("met2", "PSB", 12200, 52200 + LIFT)
    return top.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds/stage.gds")
    out = Path(parser.parse_args().out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
