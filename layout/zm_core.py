# ---------------------------------------------------------------------------
# zm_core.py  layout of the mixer core from the kit's PCells
# ---------------------------------------------------------------------------
"""Draws zm_core (ip/zm_core.sp) into a GDS: run with $PYTHON_EXE zm_core.py OUT.gds.

Floorplan, bottom to top (y up, um); tracks listed bottom-up:
  tie, bottom channel  e5 rfp rfn e6
  converter row        Q5a Q6a Q6b Q5b                         (C up)
  channel              dxn dxp | tie | ca vls cb
  row B2               Q8c Q10c Q7c Q9c Q9d Q7d Q10d Q8d       (mirrored: C down)
  tie, middle channel  xp dxp tail dxn xn, shared by B1 and B2
  row B1               Q7a Q9a Q8a Q10a Q10b Q8b Q9b Q7b       (C up)
  channel, tie         loqp ca vls cb loqn
  quad row, tie        Q1 Q2 Q4 Q3                             (C up)
  top channel          qn qp
  RL bank              D RLn RLp D, horizontal
The RY bank D RYa RYb D stands right of the array. Every device pin goes on a
Metal2 stub to a Metal3 track in the channel beside it; nets in two channels
are joined by Metal4 spines at the left. Each differential pair's tracks have
like neighbours (p and n mirrored about a quiet middle track), which holds their
wiring capacitance within 1.5 fF of each other. Substrate ties (ptap1) run along
the channels on a Metal1 vss spine, so no N+ is farther than about 8 um from one.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib          # noqa: E402,F401  registers the library SG13_dev

# GDS layers (number, datatype)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
CUT = {M1: (19, 0), M2: (29, 0), M3: (49, 0)}           # via from this metal up
UP = {M1: M2, M2: M3, M3: M4}
LABEL = 25                                              # text purpose on a metal

VIA, PAD = 0.19, 0.39          # via cut; pad = cut + 0.1 each side
TRACK_W, TRACK_P = 0.40, 0.90  # Metal3 tracks
STUB_W = 0.30                  # Metal2 stubs and Metal4 spines
SLOT = 10.0                    # device pitch in a row: Nx=2 is 8.55 wide
NPN_PITCH = 1.85               # emitter pitch inside an Nx=2 npn13G2
GAP = 0.6                      # device outline to substrate tie or track
RES_P = 3.5                    # resistor bank pitch (2 um bodies, 1.5 um apart)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("zm_core")
cells = {}


# ---- helpers ----------------------------------------------------------------
def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layer, x0, y0, x1, y1, w):
    """A straight wire of width w from (x0, y0) to (x1, y1), ends covered by w/2."""
    h = w / 2
    box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def via(lower, x, y, upper_to=None, lower_pad=True):
    """Vias from metal `lower` up to `upper_to` (default one level) at (x, y), with pads."""
    upper_to = upper_to or UP[lower]
    layer = lower
    while layer != upper_to:
        c = VIA / 2
        box(CUT[layer], x - c, y - c, x + c, y + c)
        p = PAD / 2
        if layer != lower or lower_pad:
            box(layer, x - p, y - p, x + p, y + p)
        box(UP[layer], x - p, y - p, x + p, y + p)
        layer = UP[layer]


def label(layer, text, x, y):
    top.shapes(ly.layer(layer[0], LABEL)).insert(db.DText(text, x, y))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = ly.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def pin_boxes(cell, trans, layer):
    """The cell's pin shapes on a metal (purpose 2), moved into the top cell, low y first."""
    li = ly.layer(layer[0], 2)
    return sorted((s.dbbox().transformed(trans) for s in cell.shapes(li).each()), key=lambda b: b.center().y)


# ---- npn13G2 rows -----------------------------------------------------------
NPN_LO, NPN_HI = -3.33, 3.78     # outline (pSD) below and above the first emitter


class Npn:
    """One placed npn13G2, centred on its emitters; mirrored puts C below."""

    def __init__(self, name, nx, cx, cy, mirrored, nets):
        self.name, self.nx, self.cx, self.cy, self.nets = name, nx, cx, cy, nets
        cell = pcell("npn13G2", Nx=nx)
        x0 = cx - (nx - 1) * NPN_PITCH / 2
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x0, cy))
        place(cell, trans)
        m1 = pin_boxes(cell, trans, M1)                 # the B and the C strip
        self.c, self.b = (m1[0], m1[1]) if mirrored else (m1[1], m1[0])
        self.e = next(s.dbbox() for s in cell.shapes(ly.layer(*M2)).each()).transformed(trans)


def row(cy, mirrored, devices):
    """devices: (name, Nx, slot, {pin: net}) -> [Npn]; slot 0 at x = 0."""
    return [Npn(name, nx, slot * SLOT, cy, mirrored, nets) for name, nx, slot, nets in devices]


def stub(y_from, x, y_to, strip=False):
    """Metal2 from a device pin at (x, y_from) to a track at y_to, with Via2 there.
    On a Metal1 strip the Via1 gets no pad: a square one would come within 0.16 um
    of the emitter's Metal2, so the stub covers it and ends 5 nm past its inner edge."""
    c, d = VIA / 2, 1 if y_to > y_from else -1
    start = y_from
    if strip:
        box(CUT[M1], x - c, y_from - c, x + c, y_from + c)
        start = y_from - d * (c + 0.005)
    box(M2, x - STUB_W / 2, start, x + STUB_W / 2, y_to)
    via(M2, x, y_to)


# ---- tracks and channels ------------------------------------------------------
tracks = {}   # (channel, net) -> y


def channel(name, y, nets):
    """Tracks bottom-up from y; returns the y above the last one."""
    for k, net in enumerate(nets):
        tracks[(name, net)] = y + TRACK_W / 2 + k * TRACK_P
    return y + len(nets) * TRACK_P


ties = []     # y of the bottom edge of each substrate tie strip
TIE_H = 0.78


def tie(y):
    ties.append(y)
    return y + TIE_H + GAP


# ---- floorplan, bottom to top -------------------------------------------------
y = 0.0
y = tie(y)
y = channel("bot", y, ["e5", "rfp", "rfn", "e6"]) + GAP
conv_y = y - NPN_LO
y = conv_y + NPN_HI + GAP
y = channel("cb2", y, ["dxn", "dxp"]) + GAP / 2
y = tie(y)
y = channel("b2c", y, ["ca", "vls", "cb"]) + GAP
b2_y = y + NPN_HI              # mirrored: outline reaches 3.78 below
y = b2_y - NPN_LO + GAP
y = tie(y)
y = channel("mid", y, ["xp", "dxp", "tail", "dxn", "xn"]) + GAP
b1_y = y - NPN_LO
y = b1_y + NPN_HI + GAP
y = channel("b1q", y, ["loqp", "ca", "vls", "cb", "loqn"]) + GAP / 2
y = tie(y)
y += GAP / 2
quad_y = y - NPN_LO
y = quad_y + NPN_HI + GAP
y = tie(y)
y = channel("top", y, ["qn", "qp"]) + GAP

# Converter pair: ABBA, so Q5 and Q6 share a centroid along the row (1 mA a side
# through RY makes their VBE match the first-order error of the tanh^-1 cell).
conv = row(conv_y, False, [
    ("Q5a", 2, 2, dict(C="dxp", B="rfp", E="e5")), ("Q6a", 2, 3, dict(C="dxn", B="rfn", E="e6")),
    ("Q6b", 2, 4, dict(C="dxn", B="rfn", E="e6")), ("Q5b", 2, 5, dict(C="dxp", B="rfp", E="e5"))])

# tanh^-1 diodes and lower pair in one 2 x 8 common-centroid array: each of Q7,
# Q8, Q9, Q10 has two units in each row, at mirrored slots, one outer and one
# inner, so all four share the array's centre; Q7/Q9 and Q8/Q10 alternate, so
# the diodes and the pair they must track see the same gradients.
diode_p, diode_n = dict(C="vls", B="vls", E="dxp"), dict(C="vls", B="vls", E="dxn")
lower_p, lower_n = dict(C="ca", B="xp", E="tail"), dict(C="cb", B="xn", E="tail")
b1 = row(b1_y, False, [
    ("Q7a", 1, 0, diode_p), ("Q9a", 2, 1, lower_p), ("Q8a", 1, 2, diode_n), ("Q10a", 2, 3, lower_n),
    ("Q10b", 2, 4, lower_n), ("Q8b", 1, 5, diode_n), ("Q9b", 2, 6, lower_p), ("Q7b", 1, 7, diode_p)])
b2 = row(b2_y, True, [
    ("Q8c", 1, 0, diode_n), ("Q10c", 2, 1, lower_n), ("Q7c", 1, 2, diode_p), ("Q9c", 2, 3, lower_p),
    ("Q9d", 2, 4, lower_p), ("Q7d", 1, 5, diode_p), ("Q10d", 2, 6, lower_n), ("Q8d", 1, 7, diode_n)])

# Switching quad: ABBA by LO phase (Q1, Q3 on loqp at the ends, Q2, Q4 on loqn
# inside), so a gradient shifts both phases alike and adds no LO-rate offset.
quad = row(quad_y, False, [
    ("Q1", 2, 2, dict(C="qp", B="loqp", E="ca")), ("Q2", 2, 3, dict(C="qn", B="loqn", E="ca")),
    ("Q4", 2, 4, dict(C="qp", B="loqn", E="cb")), ("Q3", 2, 5, dict(C="qn", B="loqp", E="cb"))])

# Stub positions across each device (um from its centre), chosen so that the
# stubs of two rows that share a channel never meet.
WIDE = dict(C=-1.3, B=-1.3, E=-0.5)
WIDE_B = dict(C=-1.3, B=0.3, E=1.1)        # row B2: its B and E stubs come up
NARROW = dict(C=-0.5, E=-0.5)
NARROW_B = dict(C=-0.5, E=0.5)
QUAD = dict(C=-1.3, B=0.3, E=1.1)          # comes down into the channel of B1's collectors


def connect(devices, below, above, offsets_wide, offsets_narrow):
    """C goes to the channel on its strip's side; B and E to the other one."""
    for d in devices:
        off = offsets_wide if d.nx == 2 else offsets_narrow
        c_up = d.c.center().y > d.cy
        for pin in ("C", "B", "E"):
            if pin == "B" and d.nets["B"] == d.nets["C"]:
                continue                                # diode: B strapped to C below
            ch = (above if c_up else below) if pin == "C" else (below if c_up else above)
            x = d.cx + off[pin]
            strip = {"C": d.c, "B": d.b, "E": d.e}[pin]
            if pin == "E":
                stub(strip.center().y, x, tracks[(ch, d.nets["E"])])
            else:
                stub(strip.center().y, x, tracks[(ch, d.nets[pin])], strip=True)
        if d.nets["B"] == d.nets["C"]:
            # diode: Metal1 straps join C and B on both sides of the emitter
            for s in (-1, 1):
                box(M1, d.cx + s * 0.6, min(d.b.bottom, d.c.bottom), d.cx + s * 0.925, max(d.b.top, d.c.top))


connect(conv, "bot", "cb2", WIDE, NARROW)
connect(b2, "b2c", "mid", WIDE_B, NARROW_B)
connect(b1, "mid", "b1q", WIDE, NARROW)
connect(quad, "b1q", "top", QUAD, NARROW)

# ---- tracks, spines, substrate ties ------------------------------------------
ARRAY_L, ARRAY_R = -SLOT / 2, 7 * SLOT + SLOT / 2
RY_X0 = ARRAY_R + 4.0                        # left edge of the RY bank
SPINES = {"dxp": -1.5, "dxn": -2.5, "vls": -3.5, "ca": -4.5, "cb": -5.5}
SPINE_X = {net: ARRAY_L + dx - 1.0 for net, dx in SPINES.items()}
TRACK_L = min(SPINE_X.values()) - 0.6

for (ch, net), ty in tracks.items():
    x1 = ARRAY_R - 3.0
    if net == "e5":
        x1 = RY_X0 + 1 * RES_P + 1.0
    if net == "e6":
        x1 = RY_X0 + 2 * RES_P + 1.0
    wire(M3, TRACK_L, ty, x1, ty, TRACK_W)

for net, sx in SPINE_X.items():
    ys = [ty for (ch, n), ty in tracks.items() if n == net]
    wire(M4, sx, min(ys), sx, max(ys), STUB_W)
    for ty in ys:
        via(M3, sx, ty)

tie_l, tie_r = TRACK_L - 3.0, ARRAY_R
for k, ty in enumerate(ties):
    right = RY_X0 + 3 * RES_P + 2.5 if k == 0 else tie_r   # the lowest runs under the RY bank
    tap = pcell("ptap1", w=f"{right - tie_l:.2f}u", l=f"{TIE_H:.2f}u")
    place(tap, db.DTrans(tie_l, ty))
VSS_X = tie_l + 0.5                          # Metal1 vss spine over the ties' left ends


# ---- resistor banks -----------------------------------------------------------
def resistor(x, y, l, turned):
    """rsil 2u x l; turned runs it along +x from (x, y) (top edge), else along +y.
    Returns its two head boxes (Metal1), start end first."""
    cell = pcell("rsil", w="2u", l=f"{l}u")
    trans = db.DTrans(db.DTrans.R270 if turned else db.DTrans.R0, db.DVector(x, y))
    place(cell, trans)
    heads = sorted((s.dbbox().transformed(trans) for s in cell.shapes(ly.layer(8, 2)).each()),
                   key=lambda b: (b.center().x, b.center().y) if turned else (b.center().y, b.center().x))
    return heads


def dummy(heads):
    """A dummy's two heads joined on Metal2 along its body; returns the first head."""
    x0, x1 = heads[0].center().x, heads[1].center().x
    y0, y1 = heads[0].center().y, heads[1].center().y
    for h in heads:
        via(M1, h.center().x, h.center().y, lower_pad=False)
    wire(M2, x0, y0, x1, y1, 0.6)
    return heads[0]


# RY: split degeneration, vertical, D RYa RYb D. The two halves side by side with
# a dummy outside each, so both see the same neighbours and etch.
RY_L, RY_Y = 56.8, 2.0
ry = [resistor(RY_X0 + k * RES_P, RY_Y, RY_L, False) for k in range(4)]
# dummies: lower head down to the lowest substrate tie on Metal1
for k in (0, 3):
    h = dummy(ry[k])
    box(M1, h.left + 0.3, ties[0] + 0.4, h.right - 0.3, h.top)
# e5, e6: from the track end down a Metal2 jog to the lower heads
for k, net in ((1, "e5"), (2, "e6")):
    hx, hy = ry[k][0].center().x, ry[k][0].center().y
    ty = tracks[("bot", net)]
    via(M2, hx, ty)
    wire(M2, hx, ty, hx, hy, STUB_W)
    via(M1, hx, hy, lower_pad=False)
# emid: the two upper heads joined on Metal1
h1, h2 = ry[1][1], ry[2][1]
box(M1, h1.left, h1.bottom, h2.right, h2.top)
label(M1, "emid", (h1.right + h2.left) / 2, h1.center().y)

# RL: loads, D RLn RLp D as the RY bank, so the two IF loads match; horizontal
# across the top, since 191.7 um straight is longer than the array is tall (a bend
# would read w longer per bend in LVS); vcc at the left ends.
RL_L = 191.7
RL_X0 = tie_l + 3.5
RL_Y0 = y + 2.0 + 2.0          # top edge of the lowest body
rl = [resistor(RL_X0, RL_Y0 + k * RES_P, RL_L, True) for k in range(4)]
# dummies: left head across to the vss spine on Metal1
for k in (0, 3):
    h = dummy(rl[k])
    box(M1, VSS_X, h.bottom + 0.03, h.right, h.top - 0.03)
wire(M1, VSS_X, ties[0] + TIE_H / 2, VSS_X, rl[3][0].center().y, 0.6)
h1, h2 = rl[1][0], rl[2][0]
box(M1, h1.left, h1.bottom, h2.right, h2.top)
label(M1, "vcc", h1.center().x, (h1.top + h2.bottom) / 2)
label(M1, "ifnn", rl[1][1].center().x, rl[1][1].center().y)
label(M1, "ifnp", rl[2][1].center().x, rl[2][1].center().y)

# ---- port labels on the tracks -------------------------------------------------
for ch, net in [("bot", "rfp"), ("bot", "rfn"), ("mid", "xp"), ("mid", "xn"), ("mid", "tail"),
                ("mid", "dxp"), ("mid", "dxn"), ("b1q", "vls"), ("b1q", "loqp"), ("b1q", "loqn"),
                ("top", "qp"), ("top", "qn")]:
    label(M3, net, TRACK_L + 0.3, tracks[(ch, net)])
label(M1, "vss", VSS_X, ties[0] + TIE_H / 2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/zm_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
opt = db.SaveLayoutOptions()
opt.write_context_info = False   # plain shapes: no reader re-evaluates the PCells
top.write(out, opt)
b = top.dbbox()
print(f"wrote {out}: {b.width():.1f} x {b.height():.1f} um")
