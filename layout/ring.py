#!/usr/bin/env python3
"""GOASC ring oscillator, drawn from the kit's parameterised cells.

Run by $PYTHON_EXE (the klayout module) from the project's root: writes build/layout/ring.gds
and, with --png FILE, a picture of the drawn ring. The devices and nets are those of
circuits/ring.spice; the sizes are read from there, so the two cannot drift apart.

Floorplan (y grows upwards):
  resistors   the four rppd lie along the bottom, signal heads at the left, vss heads at the right
  channel C0  Metal3 tracks between the resistor heads and the nmos row
  nmos row    V-to-I and temperature-balance nmos on the left, then each stage's sink and switch
  channel C1  Metal3 tracks of pvco, ngate, the stage nodes and the local nets
  pmos row    diodes and switches on the left, then each stage's source, switch and load copy
  channel C2  Metal3 tracks of the switches' gate lines and vss, and of en, en_b, band5 and
              band5_b at the left end; band0 to band4 run from the decode to the plate pulls
  switch row  the decode inverters (kit cells) on the left, each stage's five bank switches
  pull row    over the switches' substrate tap, one plate pull per bit on its switch's drain
              riser, drawn upside down (gate below, source above) and gated by the bit's band
              input
  caps        each stage's fixed capacitor and its unit capacitors, a larger lead unit first in
              bits 0 to 2, top plates on TopMetal1
Each stage sits in its own column beside its own bank, with the V-to-I and decode at the left end.

Wiring: every transistor gets its gates on a Metal1 bar above its active, its sources on a
Metal1 bar below and its drains on a Metal2 bar across its middle. Each pin runs straight up or
down to its net's Metal3 track in a channel, on Metal4 from the nmos and switch rows and on
Metal2 from the pmos row and the resistor heads, so that wires from the rows on either side of a
channel never meet. Risers at the left edge join a net's tracks in different channels. Tracks
are given by hand below; the script checks that no two nets touch on Metal2 to Metal5 before it
writes.

The plate pulls' sources join the stage node without a track: bit 0's on Metal1 to the stage
node's riser beside the array, the others through Metal5 and TopVia1 to the TopMetal1 strip of
the nearest unit column, lengthened down to the pull row. Each pull adds about 0.8 fF to its
stage node, most of it the source's own Metal1 and the strip's extension. With the gates above,
the source bars lay beside the substrate tap and the extensions were longer, which cost about
0.8 fF more on every stage node.
"""

import os
import re
import sys

KLAYOUT_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits/ring.spice")
STDCELLS = os.path.join(os.environ["PDK_ROOT"],
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
GDS = os.path.join(ROOT, "build/layout/ring.gds")

LAYER = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

VIA = 0.19         # Via1 to Via4 cut
PAD = 0.40         # metal pad over one cut, 0.16 um2 clears the 0.144 um2 minimum area
WIRE = 0.30        # Metal2 to Metal4 signal wire
POWER = 0.50       # vdd and vss tracks
PITCH = 0.80       # track pitch in a channel: pads of 0.4 on wires of 0.3 keep 0.4 apart
EXT = 0.80         # a transistor's gate bar runs this far right of its active, its source bar
#                    left, so that a narrow device's gate and drain wires clear each other
GAP = 0.50         # between two transistors' extended bars
CAP_PITCH = 3.35   # unit capacitor grid: 2.9 um Metal5 plates 0.45 apart, and TopMetal1 strips
#                    of 1.64 um over the unit columns 1.71 um apart (1.64 um the minimum)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ring")
stdlib = db.Layout()
stdlib.read(STDCELLS)
nets = {}          # (net, layer) -> Region of the drawn metal, for the short check


def um(v):
    """um to database units on the kit's 5 nm drawing grid."""
    return 5 * int(round(v * 200))


def snap(v):
    return um(v) / 1000


def box(layer, x1, y1, x2, y2, net=None):
    b = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(ly.layer(*LAYER[layer])).insert(b)
    if net is not None and layer in METALS[1:]:
        nets.setdefault((net, layer), db.Region()).insert(b)


def label(layer, net, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(db.Text(net, db.Trans(um(x), um(y))))


def place(cellname, params, x, y, rot=0, mirror=False):
    """Places a kit PCell with its origin at (x, y); rot is a multiple of 90 degrees, and mirror
    flips the cell about its x axis first."""
    cell = ly.create_cell(cellname, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot // 90, mirror, um(x), um(y))))
    return cell


def via(x, y, lower, upper, net, skip_lower=False):
    """One cut per level between two metals, centred at (x, y), with a pad on each level; a
    kit cell's own Metal1 shape takes the place of the lowest pad where skip_lower is set."""
    x, y = snap(x), snap(y)
    i, j = sorted((METALS.index(lower), METALS.index(upper)))
    for k in range(i, j + 1):
        if not (k == i and skip_lower):
            box(METALS[k], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)
        if k < j:
            c = CUTS[METALS[k]]
            box(c, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def wire(layer, x1, y1, x2, y2, net, width=WIRE):
    """A straight wire from (x1, y1) to (x2, y2), horizontal or vertical."""
    h = width / 2
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    if y1 == y2:
        box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h, net)
    else:
        box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h, net)


# ---------------------------------------------------------------------------------------------
# THE SCHEMATIC: sizes and nets of every device
# ---------------------------------------------------------------------------------------------

def read_schematic():
    """Returns name -> (kind, nets, params) for every device line of the ring's subcircuit."""
    devices = {}
    for line in open(SCHEMATIC):
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0]] = (plain[-1], plain[:-1], params)
    return devices


DEV = read_schematic()
UNIT = float(DEV["XCb1_1"][2]["w"].rstrip("u"))   # unit MIM side


# ---------------------------------------------------------------------------------------------
# DEVICES
# ---------------------------------------------------------------------------------------------

pins = []          # (net, x, y, metal, channel, drop, pad) for every pin that joins a track
last = {}          # the pins of the transistor placed last, by terminal: (net, x, y, metal)
riser_stops = []   # (net, y, metal): where a riser at the left edge meets a tap, rail or track


def pin(net, x, y, metal, channel, drop, pad=True):
    """A pin at (x, y) on metal, joined to its net's track in channel by a wire on drop."""
    if channel is not None:
        pins.append((net, x, y, metal, channel, drop, pad))


def mos(name, x, y, channel, drop, flip=False):
    """A transistor of the schematic with its active's lower left corner at (x, y).

    Gates join a poly bar above the active (a Metal1 bar over contacts), sources a Metal1 bar
    below, drains a Metal2 bar across the middle; flip mirrors the device about its middle, so
    that the gates lie below and the sources above. The pins go to the given channel (one name
    for all three, or a dict by terminal) on the drop metal. Returns the right end of the
    gate bar."""
    kind, (d, g, s, _b), p = DEV[name]
    pcell = "nmos" if kind.endswith("nmos") else "pmos"
    # a device of m in the schematic is drawn as one device with m times the fingers
    m = int(p.get("m", "1"))
    w = float(p["w"].rstrip("u")) * m
    ng = int(p.get("ng", "1")) * m
    height = w / ng
    cell = place(pcell, {"w": "%gu" % w, "l": p["l"], "ng": str(ng)}, x,
                 y + height if flip else y, mirror=flip)
    strips = sorted({(round(s_.dbbox().left, 3), round(s_.dbbox().right, 3))
                     for s_ in cell.each_shape(ly.layer(*LAYER["Metal1"]))
                     if s_.dbbox().bottom >= -1e-6})
    gates = sorted({(round(s_.dbbox().left, 3), round(s_.dbbox().right, 3))
                    for s_ in cell.each_shape(ly.layer(*LAYER["GatPoly"]))})
    width = max(r for _, r in strips) + 0.07
    wf = max(s_.dbbox().top for s_ in cell.each_shape(ly.layer(*LAYER["Metal1"])))
    assert not flip or abs(wf - height) < 1e-6, name

    def fy(v):
        return 2 * y + wf - v if flip else v

    ch = channel if isinstance(channel, dict) else {"d": channel, "g": channel, "s": channel}
    # gates: poly bar 0.18 above the active, one contact over each gate
    yb = y + wf + 0.18
    x0 = x + min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15)
    box("GatPoly", x0, fy(yb), x + width + EXT, fy(yb + 0.36))
    for gl, gr in gates:
        xc = x + (gl + gr) / 2
        box("Cont", xc - 0.08, fy(yb + 0.1), xc + 0.08, fy(yb + 0.26))
    box("Metal1", x0, fy(yb + 0.02), x + width + EXT, fy(yb + 0.42))
    last["g"] = (g, x + width + EXT - PAD / 2, fy(yb + 0.22), "Metal1")
    pin(*last["g"], ch["g"], drop)
    # sources (even strips) down to a bar below the active
    src = strips[0::2]
    for sl, sr in src:
        box("Metal1", x + sl, fy(y - 0.72), x + sr, fy(y))
    box("Metal1", x - EXT, fy(y - 0.72), x + src[-1][1], fy(y - 0.32))
    last["s"] = (s, x - EXT + PAD / 2, fy(y - 0.52), "Metal1")
    pin(*last["s"], ch["s"], drop)
    # drains (odd strips) up a via each to a Metal2 bar across the middle
    drn = strips[1::2]
    ym = snap(y + wf / 2)
    # a 0.3 um device's drain pad is cut to 0.34 to keep 0.18 from the gate bar, and widened
    # for the Metal1 area
    hp = min(0.2, wf / 2 + 0.02)
    wp = 0.115 if hp == 0.2 else 0.135
    for dl, dr in drn:
        xc = x + (dl + dr) / 2
        box("Metal1", xc - wp, ym - hp, xc + wp, ym + hp)
        box("Via1", xc - VIA / 2, ym - VIA / 2, xc + VIA / 2, ym + VIA / 2)
    xd1 = x + (drn[0][0] + drn[0][1]) / 2
    xd2 = x + (drn[-1][0] + drn[-1][1]) / 2
    box("Metal2", xd1 - PAD / 2, ym - PAD / 2, xd2 + PAD / 2, ym + PAD / 2, d)
    last["d"] = (d, (xd1 + xd2) / 2, ym, "Metal2")
    pin(*last["d"], ch["d"], drop)
    return x + width + EXT


def row(names, x, y, channel, drop):
    """Transistors side by side from x, each with its bars; returns the row's right end."""
    for n in names:
        x = mos(n, x + EXT, y, channel, drop) + GAP
    return x


def resistor(name, x, y):
    """An rppd lying along x from its head at (x, y); returns the two heads' centres."""
    _kind, (a, b, _sub), p = DEV[name]
    length = float(p["l"].rstrip("u"))
    place("rppd", {"w": p["w"], "l": p["l"], "b": "0"}, x, y, rot=270)
    # rotated by 270 degrees the body runs from x to x + l, between y - w and y
    wr = float(p["w"].rstrip("u"))
    return (a, x - 0.215, y - wr / 2), (b, x + length + 0.215, y - wr / 2)


def stdcell(name, x, y):
    """Places a kit standard cell with its lower left corner at (x, y)."""
    idx = ly.cell_by_name(name) if ly.has_cell(name) else None
    if idx is None:
        cell = ly.create_cell(name)
        cell.copy_tree(stdlib.cell(name))
        idx = cell.cell_index()
    top.insert(db.CellInstArray(idx, db.Trans(um(x), um(y))))


# ---------------------------------------------------------------------------------------------
# FLOORPLAN
# ---------------------------------------------------------------------------------------------

# Tracks, lowest first. Names joined by '|' share a track in separate parts of the row; a name
# without its stage digit stands for all three stages. Each stage node has a track on either
# side that is empty under the stages (the neighbour's coupling was about 5 fF a side at one
# track's distance) and serves a net of the left section there. In C2 the decode outputs'
# lines start right of the enable and range lines that share their tracks.
TRACK = {
    "C0": ["vss", "vi_s", "pvco_r", "vb_s", "ct_s"],
    "C1": ["vss", "ct_g", "n3", "ct_d", "vdd", "ibias", "n1", "vctrl", "pvco", "band5_b", "n2",
           "band5", "ngate", "en", "en_b", "vi_d|ps", "vb_d|ns", "range_gate|tap|out"],
    "C2": ["vss", "en|bank_on0", "en_b|bank_on1", "band5|bank_on2", "band5_b|bank_on3",
           "bank_on4", "band0", "band1", "band2", "band3", "band4"],
}
C0_NETS = {"vi_s", "pvco_r", "vb_s", "ct_s"}
POWER_NETS = {"vdd", "vss"}

X_RISE = 0.6       # risers between channels run at the block's left edge, 0.8 um apart
RISERS = ["vss", "vdd", "en", "en_b", "band5", "band5_b"]
X_LEFT = 5.6       # first device of the left section
Y_RES = 1.5        # upper edge of the lowest resistor body; the others 1.4 um above
Y_C0 = 6.6                                       # lowest C0 track
Y_N = Y_C0 + (len(TRACK["C0"]) - 1) * PITCH + 2.6  # nmos row active; its substrate tap below
Y_C1 = Y_N + 7.4                                 # above the tallest nmos (6 um fingers)
Y_P = Y_C1 + (len(TRACK["C1"]) - 1) * PITCH + 1.4  # pmos row active
Y_NTAP = Y_P + 5.8                               # above the tallest pmos (4.8 um fingers)
Y_C2 = Y_NTAP + 2.0
Y_S = Y_C2 + (len(TRACK["C2"]) - 1) * PITCH + 1.4  # switch row active, decode cells' rail
Y_PTAP_S = Y_S + 1.5                             # substrate tap above the switches
Y_PULL = Y_S + 2.75                              # pull row active, gates down, sources up
Y_CAP = Y_S + 4.4                                # lowest Metal5 plate of the capacitor arrays
STAGE = 34.0       # stage pitch: riser column, nine capacitor columns and TopMetal1 spacing
ARRAY = 2.4        # capacitor array starts this far right of its stage's left edge
Y_CH = {"C0": Y_C0, "C1": Y_C1, "C2": Y_C2}

# unit capacitors by bit: (column, row) on the CAP_PITCH grid; the fixed capacitor takes
# columns 0 and 1 of rows 2 and 3
BANK = {0: [(0, 0)], 1: [(1, 0), (1, 1)], 2: [(2, r) for r in range(4)],
        3: [(c, r) for c in (3, 4) for r in range(4)],
        4: [(c, r) for c in (5, 6, 7, 8) for r in range(4)]}


def track_y(channel, net):
    for i, names in enumerate(TRACK[channel]):
        names = names.split("|")
        if net in names or re.sub(r"\d$", "", net) in names:
            return Y_CH[channel] + i * PITCH
    raise KeyError("no track for %s in %s" % (net, channel))


def nmos_channel(net):
    return "C0" if net in C0_NETS else "C1"


def left_section():
    """Resistors, V-to-I, diodes, temperature balance and decode; returns its right end."""
    for i, name in enumerate(["XRfix", "XRboost", "XRdeg", "XRct"]):
        for net, x, y in resistor(name, X_LEFT + 0.9 * i, Y_RES + 1.4 * i):
            pin(net, x, y, "Metal1", "C0", "Metal2")
    xn = X_LEFT
    for name in ["XMvctl", "XMvctl_en", "XMfix_en", "XMboost", "XMboost_en", "XMct2", "XMct1",
                 "XMct_en", "XMref", "XMndio", "XMct_off", "XMoff_n"]:
        _k, (d, g, s, _b), _p = DEV[name]
        ch = {"d": nmos_channel(d), "g": nmos_channel(g), "s": nmos_channel(s)}
        xn = mos(name, xn + EXT, Y_N, ch, "Metal4") + GAP
    xp = row(["XMdio_a", "XMdio_b", "XMcopy", "XMct_p", "XMct_pb", "XMoff_p", "XMrange_on",
              "XMrange_off"], X_LEFT, Y_P, "C1", "Metal2")
    # decode: the kit's inverter, 1.44 um wide, VSS rail on y, A and Y pins on Metal1
    xd = X_LEFT
    for name in ["Xen_inv", "Xrange_inv", "Xbank_inv0", "Xbank_inv1", "Xbank_inv2",
                 "Xbank_inv3", "Xbank_inv4"]:
        _k, (y_net, a_net, _vdd, _vss), _p = DEV[name]
        stdcell("sg13g2_inv_1", xd, Y_S)
        pin(a_net, xd + 0.4675, Y_S + 1.685, "Metal1", "C2", "Metal2", pad=False)
        pin(y_net, xd + 0.97, Y_S + 2.6, "Metal1", "C2", "Metal4", pad=False)
        xd += 1.44
    for y, net in [(Y_S, "vss"), (Y_S + 3.78, "vdd")]:
        xr = X_RISE + RISERS.index(net) * 0.8
        box("Metal1", xr - PAD / 2, y - 0.22, X_LEFT, y + 0.22)
        riser_stops.append((net, y, "Metal1"))
    return max(xn, xp, xd) + 1.0


def stage(k, xs):
    """Stage k (1 to 3) in the column from xs: source, switch, sink, load copy, hold, bank."""
    node = "n%d" % k
    prow = ["XMps%d" % k, "XMpw%d" % k, "XMop%d" % k]
    nrow = ["XMns%d" % k, "XMnw%d" % k, "XMon%d" % k]
    (prow if DEV["XMhold%d" % k][0].endswith("pmos") else nrow).append("XMhold%d" % k)
    row(prow, xs, Y_P, "C1", "Metal2")
    row(nrow, xs, Y_N, "C1", "Metal4")
    xa = xs + ARRAY
    ncol = 9
    # top plates: a TopMetal1 strip down each column of units, joined by a bar above the
    # array, so that little TopMetal1 lies over the bottom plates' margins
    y_top = Y_CAP + 4 * CAP_PITCH - 0.45
    for c in range(ncol):
        xm = xa + c * CAP_PITCH + 0.6 + UNIT / 2
        box("TopMetal1", xm - 0.82, Y_CAP + 0.6, xm + 0.82, y_top + 0.6 + 1.64)
    box("TopMetal1", xs + 0.4, y_top + 0.6, xa + (ncol - 1) * CAP_PITCH + 0.6 + UNIT / 2 + 0.82,
        y_top + 0.6 + 1.64)
    # the stage node rises from its track beside the array to the bar
    xr = xs + 1.2
    yl = y_top + 0.6 + 0.82
    pin(node, xr, yl, "Metal4", "C1", "Metal4")
    via(xr, yl, "Metal4", "Metal5", node)
    box("Metal5", xr - 0.31, yl - 0.31, xr + 0.31, yl + 0.31, node)
    box("TopVia1", xr - 0.21, yl - 0.21, xr + 0.21, yl + 0.21)
    # substrate tap above the switches, tied to the vss track of C2 at the riser column
    place("ptap1", {"w": "%gu" % round(ARRAY + ncol * CAP_PITCH, 2), "l": "0.5u"}, xs, Y_PTAP_S)
    pin("vss", xs + 0.4, Y_PTAP_S + 0.25, "Metal1", "C2", "Metal4")
    # fixed capacitor, bottom plate to the substrate tap by a Metal4 wire down the array's edge
    _kk, (_t, _b), p = DEV["XCfix%d" % k]
    place("cmim", {"w": p["w"], "l": p["l"]}, xa + 0.6, Y_CAP + 2 * CAP_PITCH + 0.6)
    wfix, lfix = float(p["w"].rstrip("u")), float(p["l"].rstrip("u"))
    # The PCell's top plate stops short of the MIM's top edge where w and l differ, so the bar
    # that joins it to the strips' bar starts inside the MIM to leave no notch.
    box("TopMetal1", xa + 0.58, Y_CAP + 2 * CAP_PITCH + 0.2 + lfix, xa + 0.62 + wfix, y_top + 0.6)
    xv = xa + 0.3
    yv = Y_CAP + 2 * CAP_PITCH + 0.3
    via(xv, yv, "Metal4", "Metal5", "vss")
    wire("Metal4", xv, yv, xv, Y_PTAP_S + 0.25, "vss")
    via(xv, Y_PTAP_S + 0.25, "Metal1", "Metal4", "vss")
    # unit capacitors: Metal5 bottom plates of one bit joined across their gaps; the bit's
    # first cell holds its lead unit, centred on the cell so that its wider plate keeps its
    # spacing on both sides
    for bit, cells in BANK.items():
        lead = DEV.get("XCl%d_%d" % (k, bit))
        for c, r in cells:
            side = float(lead[2]["w"].rstrip("u")) if lead and (c, r) == cells[0] else UNIT
            shift = 0.6 - (side - UNIT) / 2
            place("cmim", {"w": "%gu" % side, "l": "%gu" % side},
                  xa + c * CAP_PITCH + shift, Y_CAP + r * CAP_PITCH + shift)
            x0, y0 = xa + c * CAP_PITCH, Y_CAP + r * CAP_PITCH
            if (c + 1, r) in cells:
                box("Metal5", x0 + 2.9, y0 + 1.0, x0 + CAP_PITCH, y0 + 1.9, "bank%d_%d" % (k, bit))
            if (c, r + 1) in cells:
                box("Metal5", x0 + 1.0, y0 + 2.9, x0 + 1.9, y0 + CAP_PITCH, "bank%d_%d" % (k, bit))
    # the switches side by side under the array, each drain rising to its bit's lowest plate;
    # the first starts 0.3 um in, so that bit 0's pull gate line clears the vss drop at xa + 0.3
    xsw = xa + 0.3
    for bit, cells in BANK.items():
        cols = sorted({c for c, _r in cells})
        name = "XMb%d_%d" % (k, bit)
        xsw = mos(name, xsw + EXT, Y_S, {"d": None, "g": "C2", "s": "C2"}, "Metal4") + GAP
        net, xd, yd, _m = last["d"]
        assert xa + cols[0] * CAP_PITCH + 0.3 < xd < xa + cols[-1] * CAP_PITCH + 2.6, name
        via(xd, yd, "Metal2", "Metal4", net)
        wire("Metal4", xd, yd, xd, Y_CAP + 0.3, net)
        via(xd, Y_CAP + 0.3, "Metal4", "Metal5", net)
        pull(k, bit, xs, xd)
    return xa + ncol * CAP_PITCH


def pull(k, bit, xs, xd):
    """The plate pull of bit in stage k from xs, its drain on the switch's riser at xd."""
    node = "n%d" % k
    name = "XMpl%d_%d" % (k, bit)
    mos(name, xd - 0.66, Y_PULL, None, None, flip=True)
    net, xp, yp, _m = last["d"]
    assert abs(xp - xd) < 1e-6, name
    via(xd, yp, "Metal2", "Metal4", net)

    # gate line down between the switch's source drop and the riser
    gate, _x, yg, _m = last["g"]
    box("Metal1", xd - 0.63, yg - 0.2, xd - 0.3, yg + 0.2)
    pin(gate, xd - 0.63, yg, "Metal1", "C2", "Metal4")

    # source to the stage node: bit 0 on Metal1 to the node's riser, the others up to the
    # TopMetal1 strip of the nearest unit column, lengthened down to the pull
    _s, xsrc, ysrc, _m = last["s"]
    if bit == 0:
        xr = xs + 1.2
        box("Metal1", xr - PAD / 2, ysrc - 0.2, xsrc, ysrc + 0.2)
        via(xr, ysrc, "Metal1", "Metal4", node)
        return
    xa = xs + ARRAY
    column = round((xsrc - xa - 0.6 - UNIT / 2) / CAP_PITCH)
    xm = xa + column * CAP_PITCH + 0.6 + UNIT / 2
    via(xsrc, ysrc, "Metal1", "Metal5", node)
    wire("Metal5", xsrc, ysrc, xm, ysrc, node)
    box("Metal5", xm - 0.31, ysrc - 0.31, xm + 0.31, ysrc + 0.31, node)
    box("TopVia1", xm - 0.21, ysrc - 0.21, xm + 0.21, ysrc + 0.21)
    box("TopMetal1", xm - 0.82, ysrc - 0.82, xm + 0.82, Y_CAP + 1.0)


def taps(x_end):
    """The substrate tap under the nmos row, the n-well tap over the pmos row and the n-well
    itself; each tap joins its riser at the left edge on Metal1."""
    w = "%gu" % round(x_end - X_LEFT, 2)
    for y, kind, net, h in [(Y_N - 1.5, "ptap1", "vss", 0.5), (Y_NTAP, "ntap1", "vdd", 1.0)]:
        place(kind, {"w": w, "l": "%gu" % h}, X_LEFT, y)
        xr = X_RISE + RISERS.index(net) * 0.8
        box("Metal1", xr - PAD / 2, y + h / 2 - 0.2, X_LEFT + 0.5, y + h / 2 + 0.2)
        riser_stops.append((net, y + h / 2, "Metal1"))
    box("NWell", X_LEFT - 0.5, Y_P - 0.9, x_end + 0.5, Y_NTAP + 1.24)


def route():
    """Joins every pin to its net's track and draws the tracks and the risers."""
    spans = {}
    for net, x, y, metal, channel, drop, pad in pins:
        yt = track_y(channel, net)
        if metal != drop:
            via(x, y, metal, drop, net, skip_lower=not pad)
        wire(drop, x, y, x, yt, net)
        via(x, yt, drop, "Metal3", net)
        spans.setdefault((channel, net), []).append(x)
    for net in RISERS:
        xr = X_RISE + RISERS.index(net) * 0.8
        stops = list(riser_stops)
        for channel in TRACK:
            try:
                yt = track_y(channel, net)
            except KeyError:
                continue
            spans.setdefault((channel, net), []).append(xr)
            stops.append((net, yt, "Metal3"))
        ys = [y for n, y, _m in stops if n == net]
        wire("Metal4", xr, min(ys), xr, max(ys), net)
        for n, y, metal in stops:
            if n == net:
                via(xr, y, metal, "Metal4", net)
    for (channel, net), xs in spans.items():
        w = POWER if net in POWER_NETS else WIRE
        wire("Metal3", min(xs), track_y(channel, net), max(xs), track_y(channel, net), net, w)
    for net in ["vdd", "vss", "vctrl", "ibias", "en", "band0", "band1", "band2", "band3", "band4",
                "band5", "out"]:
        channel = next(c for c, n in spans if n == net)
        xs = spans[(channel, net)]
        label("Metal3", net, (min(xs) + max(xs)) / 2, track_y(channel, net))


def check_shorts():
    """Fails if two nets' wires come closer than 0.21 um on Metal2 to Metal5."""
    bad = []
    for layer in METALS[1:]:
        items = [(n, r.merged()) for (n, lay), r in nets.items() if lay == layer]
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                hit = items[i][1].sized(105) & items[j][1].sized(105)
                if not hit.is_empty():
                    bad.append("%s: %s and %s at %s" % (layer, items[i][0], items[j][0],
                                                        hit.bbox().to_dtype(ly.dbu)))
    return bad


def picture(path):
    """Draws the written GDS in a KLayout view with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1400, 660)
    print("ring: picture written to %s" % path)


def main():
    x = left_section()
    for k in (1, 2, 3):
        x_end = stage(k, x + (k - 1) * STAGE)
    taps(x_end)
    route()
    bad = check_shorts()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    ly.write(GDS)
    bb = top.dbbox()
    print("ring: %.1f x %.1f um, %.0f um2, written to %s" % (bb.width(), bb.height(),
                                                            bb.width() * bb.height(), GDS))
    if bad:
        print("\n".join(bad))
        sys.exit("ring: %d places where two nets come too close" % len(bad))
    if "--png" in sys.argv:
        picture(sys.argv[sys.argv.index("--png") + 1])


if __name__ == "__main__":
    main()
