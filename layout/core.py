"""nentsd layout: the drawn primitives, then the drawn cells. Run: $PYTHON_EXE layout/core.py

Sizes in um on the 5 nm grid. Every primitive draws into a klayout.db.Cell at a given origin and
returns its terminals as DBox shapes on metal (dict keys named in each docstring).
"""
import math
import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PNP_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/pymacros/cells"
                       "/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

# LAYERS (GDS layer, datatype)
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), polyres=(66, 13), licon=(66, 44),
         npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), rpm=(86, 20), li=(67, 20),
         mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
         via3=(70, 44), m4=(71, 20), capm=(89, 44))
CUT = dict(licon=(0.17, 0.17), mcon=(0.17, 0.19), via=(0.15, 0.17), via2=(0.2, 0.2), via3=(0.2, 0.2))
METALS = ["li", "m1", "m2", "m3", "m4"]
UP = dict(li="mcon", m1="via", m2="via2", m3="via3")           # the cut above each metal
ENC = dict(mcon=0.06, via=0.085, via2=0.085, via3=0.09)         # worst enclosure of each cut, both sides


# BASIC SHAPES
def snap(v):
    return round(v / 0.005) * 0.005


def dbox(x1, y1, x2, y2):
    """a DBox on the grid from any two corners"""
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(cell, layer, x1, y1, x2, y2):
    """draw a box on a named layer; returns it as a DBox"""
    box = dbox(x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(*L[layer])).insert(box)
    return box


def cuts(cell, layer, box, ex, ey=None):
    """as many cuts as fit in box less margins ex (x) and ey (y), centred; returns (count, their outline)"""
    size, space = CUT[layer]
    ey = ex if ey is None else ey
    nx = int((box.width() - 2 * ex + space + 1e-6) // (size + space))
    ny = int((box.height() - 2 * ey + space + 1e-6) // (size + space))
    x0 = box.left + math.floor((box.width() - nx * (size + space) + space) / 0.01 + 1e-6) * 0.005   # floored: margins stay
    y0 = box.bottom + math.floor((box.height() - ny * (size + space) + space) / 0.01 + 1e-6) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)
    return nx * ny, dbox(x0, y0, x0 + nx * (size + space) - space, y0 + ny * (size + space) - space)


def stack(cell, box, lo, hi):
    """via stack over box between metals lo and hi (li m1 m2 m3 m4), every metal drawn as box; returns box"""
    a, b = sorted((METALS.index(lo), METALS.index(hi)))
    levels = METALS[a:b + 1]
    for metal in levels:
        rect(cell, metal, box.left, box.bottom, box.right, box.top)
    for metal in levels[:-1]:
        cuts(cell, UP[metal], box, ENC[UP[metal]])
    return box


def via(cell, x, y, lo, hi, size=0.5):
    """a square via stack centred on (x, y); 0.5 um holds one via2/via3 and meets m3's 0.24 um2 minimum"""
    return stack(cell, dbox(x - size / 2, y - size / 2, x + size / 2, y + size / 2), lo, hi)


def drop(cell, x, y0, lo, y1, hi, run="m2", w=0.5):
    """a vertical wire on metal run at x from y0 to y1, with a via stack to metal lo at y0 and one to
    metal hi at y1 (none where that metal is run); returns the wire"""
    wire = rect(cell, run, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)
    for y, metal in ((y0, lo), (y1, hi)):
        if metal != run:
            via(cell, x, y, metal, run)
    return wire


def join(cell, layer, *boxes):
    """one box on layer over the bounding box of boxes (e.g. two resistor heads one above the other)"""
    u = db.DBox()
    for b in boxes:
        u += b
    return rect(cell, layer, u.left, u.bottom, u.right, u.top)


def strap(cell, layer, x1, y1, x2, y2, w=0.3):
    """a straight wire of width w from (x1, y1) to (x2, y2), square ends reaching w/2 past both points"""
    return rect(cell, layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def port(cell, layer, box, name):
    """a port: pin shape (datatype 16) and text (datatype 5) on the metal under box, in the top cell"""
    num = L[layer][0]
    cell.shapes(cell.layout().layer(num, 16)).insert(box)
    cell.shapes(cell.layout().layer(num, 5)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


# TAPS
def tap(cell, kind, x1, y1, x2, y2):
    """a contacted substrate (kind "p") or n-well (kind "n", inside a well drawn by the caller) tap over
    the box, 0.41 um or more across; returns its m1 (the same box)"""
    box = rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
    cuts(cell, "licon", box, 0.12)                                          # licon.7: 0.12 of tap round licon
    rect(cell, "li", x1, y1, x2, y2)
    cuts(cell, "mcon", box, 0.06)
    return rect(cell, "m1", x1, y1, x2, y2)


# MOS
SD = 0.29     # source/drain strip: licon 0.17 plus 0.06 to the gate (licon.11 0.055) or to the diffusion edge
BAR = 0.33    # gate contact bar: licon 0.17 plus 0.08 poly each side (licon.8a)
GAP = 0.30    # diffusion to gate bar: poly licon to p-diffusion needs 0.235


def mos(cell, kind, x, y, w, l, nf=1, flip=False):
    """kind: nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt; nf fingers of width w and length l,
    the diffusion's lower left at (x, y). Strips alternate source, drain, source... from the left.
    Returns g (m1 gate bar above), d (m2 drain bar over the diffusion's top edge), s (m1 source bar
    below), b (m1 body tap bar below s: p-tap, or n-tap in the device's n-well), each 0.5 um tall so
    that via() fits on it, and box (outline). The tap's bottom is 1.35 below the diffusion and the
    gate bar's top 0.8 above it. flip=True mirrors it all about y (diffusion from y - w to y).
    Neighbours: diffusions 1.0 apart clear the implants and lvtn; a PMOS's own n-well is 0.2 round it,
    so PMOS neighbours share one well drawn over them (or sit 1.27 apart)."""
    fy = (lambda v: 2 * y - v) if flip else (lambda v: v)

    def r(layer, x1, y1, x2, y2):                                           # a box in the unflipped frame
        return rect(cell, layer, x1, fy(y1), x2, fy(y2))

    pmos = kind.startswith("p")
    dx = nf * l + (nf + 1) * SD
    top = y + w
    r("diff", x, y, x + dx, top)
    r("psdm" if pmos else "nsdm", x - 0.125, y - 0.125, x + dx + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        r("lvtn", x - 0.18, y - 0.18, x + dx + 0.18, top + 0.18)
    # gates joined by a contacted poly bar above the diffusion
    for i in range(nf):
        gx = x + SD + i * (l + SD)
        r("poly", gx, y - 0.15, gx + l, top + GAP + BAR)                    # 0.15 end cap (poly.8 0.13)
    g0, g1 = x + SD, x + dx - SD
    if g1 - g0 < 0.45:                                                      # room for one licon
        g0, g1 = (g0 + g1) / 2 - 0.225, (g0 + g1) / 2 + 0.225
    gate = r("poly", g0, top + GAP, g1, top + GAP + BAR)
    cuts(cell, "licon", gate, 0.08)
    r("npc", g0 - 0.05, top + GAP - 0.05, g1 + 0.05, top + GAP + BAR + 0.05)
    r("li", g0, top + GAP, g1, top + GAP + BAR)
    cuts(cell, "mcon", gate, 0.08)
    g = r("m1", g0, top + GAP, g1, top + GAP + 0.5)                         # 0.5: room for a via stack
    # source and drain strips: licon column, li, mcon column, m1
    nc = int((w - 0.12 + 0.17 + 1e-6) // 0.34)                              # licons 0.06 inside the diffusion
    c0 = y + math.floor((w - nc * 0.34 + 0.17) / 0.01 + 1e-6) * 0.005
    lo, hi = c0 - 0.08, c0 + nc * 0.34 - 0.09                               # li 0.08 past the licons (li.5)
    sbar, dbar = [], []
    for i in range(nf + 1):
        sx = x + i * (l + SD)
        for j in range(nc):
            r("licon", sx + 0.06, c0 + j * 0.34, sx + 0.23, c0 + j * 0.34 + 0.17)
        cuts(cell, "mcon", r("li", sx + 0.06, lo, sx + 0.23, hi), 0, 0.06)
        if i % 2 == 0:                                                      # source: m1 down to the source bar
            sbar.append(r("m1", sx + 0.015, y - 0.7, sx + 0.275, hi))
        else:                                                               # drain: m1 up to a via under the m2 bar
            dbar.append(r("m1", sx + 0.015, lo, sx + 0.275, top + 0.15))
            r("via", sx + 0.07, top - 0.085, sx + 0.22, top + 0.065)
    s = r("m1", sbar[0].left, y - 0.7, sbar[-1].right, y - 0.2)
    d = r("m2", dbar[0].left - 0.03, top - 0.36, dbar[-1].right + 0.03, top + 0.14)
    # body tap row under the source bar
    b = tap(cell, "n" if pmos else "p", x, fy(y - 1.35), x + dx, fy(y - 0.94))
    box = dbox(x - 0.125, fy(y - 1.475), x + dx + 0.125, fy(top + GAP + 0.5))
    if pmos:
        box = box + r("nwell", x - 0.2, y - 1.55, x + dx + 0.2, top + 0.2)   # diff/tap.8, .10: 0.18
    return dict(g=g, d=d, s=s, b=b, box=box)


# POLY RESISTORS
def res_po(cell, x, y, w, l, dummy=False):
    """sky130_fd_pr__res_generic_po, horizontal: body l x w with its lower left at (x, y), one column of
    poly contacts at each end, 0.45 um heads outside the body. A dummy is the same poly, uncontacted
    and unmarked (plain poly extracts as nothing). Returns a and b (m1 at the left and right ends,
    None for a dummy), n (contacts per end) and box."""
    poly = rect(cell, "poly", x - 0.45, y, x + l + 0.45, y + w)
    if dummy:
        return dict(a=None, b=None, n=0, box=poly)
    rect(cell, "polyres", x, y, x + l, y + w)
    ends, n = [], 0
    for hx in (x - 0.45, x + l + 0.12):                                     # licon 0.2 from the body
        head = db.DBox(hx, y, hx + 0.33, y + w)
        n, span = cuts(cell, "licon", head, 0.08, 0.05)                     # licon.8: 0.05 across, 0.08 along
        rect(cell, "npc", hx - 0.02, y - 0.05, hx + 0.35, y + w + 0.05)     # npc 0.1 round the licons
        li = span.enlarged(0.08, 0.08)
        rect(cell, "li", li.left, li.bottom, li.right, li.top)
        cuts(cell, "mcon", li, 0.08, 0.06)
        ends.append(rect(cell, "m1", li.left, li.bottom, li.right, li.top))
    return dict(a=ends[0], b=ends[1], n=n, box=poly)


def res_array(cell, x, y, w, l, n, space=0.6, series=False):
    """n generic_po units stacked upwards at pitch w + space (0.48 poly.9 for resistor poly), between a
    dummy below and one above; the first unit's body starts at (x, y + w + space). series=True joins
    them end to end in m1 (right ends of units 0-1, left ends of 1-2, ...). Returns units (the res_po
    dicts) and box."""
    pitch = w + space
    res_po(cell, x, y, w, l, dummy=True)
    units = [res_po(cell, x, y + (i + 1) * pitch, w, l) for i in range(n)]
    top = res_po(cell, x, y + (n + 1) * pitch, w, l, dummy=True)
    if series:
        for i in range(n - 1):
            end = "b" if i % 2 == 0 else "a"
            join(cell, "m1", units[i][end], units[i + 1][end])
    return dict(units=units, box=db.DBox(x - 0.45, y, x + l + 0.45, top["box"].top))


HP_W = 0.35   # sky130_fd_pr__res_high_po_0p35
HP_HEAD = 2.16  # licon 0.19 x 2.0 (licon.1b) with 0.08 poly at both ends (Magic: xpc extends the body 2.16)


def res_hpo(cell, x, y, l, n=1, space=0.5):
    """n sky130_fd_pr__res_high_po_0p35 units, horizontal, stacked upwards at pitch 0.35 + space (0.21 between
    precision resistors, m1 heads 0.14); the first body's lower left at (x, y). Body (b) is the substrate.
    Returns units (dicts a, b: m1 at the left and right ends) and box (the rpm outline)."""
    pitch = HP_W + space
    units = []
    for i in range(n):
        yi = y + i * pitch
        rect(cell, "poly", x - HP_HEAD, yi, x + l + HP_HEAD, yi + HP_W)
        rect(cell, "polyres", x, yi, x + l, yi + HP_W)
        ends = []
        for hx in (x - HP_HEAD, x + l):
            rect(cell, "licon", hx + 0.08, yi + 0.08, hx + 2.08, yi + 0.27)
            li = rect(cell, "li", hx, yi + 0.08, hx + HP_HEAD, yi + 0.27)
            cuts(cell, "mcon", li, 0.06, 0.0)
            ends.append(rect(cell, "m1", hx, yi, hx + HP_HEAD, yi + HP_W))
        units.append(dict(a=ends[0], b=ends[1]))
    y1 = y + (n - 1) * pitch + HP_W
    rect(cell, "npc", x - HP_HEAD - 0.095, y - 0.095, x + l + HP_HEAD + 0.095, y1 + 0.095)
    rect(cell, "psdm", x - HP_HEAD - 0.11, y - 0.11, x + l + HP_HEAD + 0.11, y1 + 0.11)
    ry = max(0.2, (1.27 - (y1 - y)) / 2)                                    # rpm 0.2 round the poly, 1.27 wide
    box = rect(cell, "rpm", x - HP_HEAD - 0.2, y - ry, x + l + HP_HEAD + 0.2, y1 + ry)
    return dict(units=units, box=box)


# MIM CAPACITOR
def mim(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1, capm w x l with its lower left at (x, y). The top plate (first in LVS) is
    m4 over the capm, through a full via3 array; the bottom plate is m3 0.14 round it with a 1.2 um tab
    below for via2 down. Returns top (m4), bot (the m3 tab) and box."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    cuts(cell, "via3", capm, 0.2)                                           # capm.4: 0.14 round via3
    top = rect(cell, "m4", x, y, x + w, y + l)
    rect(cell, "m3", x - 0.14, y - 1.34, x + w + 0.14, y + l + 0.14)
    bot = db.DBox(x - 0.14, y - 1.34, x + w + 0.14, y - 0.14)
    return dict(top=top, bot=bot, box=db.DBox(x - 0.14, y - 1.34, x + w + 0.14, y + l + 0.14))


# PNP
def pnp(cell, x, y):
    """the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 (6.7 um square) with its lower left at (x, y); its
    collector is the substrate. Returns e (the kit's m1 emitter), b (m1 over the base ring's lower side),
    c (m1 over the collector ring's upper side) and box. m1 may leave b and e across the rings' li.
    Units may overlap at a 6.44 um pitch, sharing their collector rings (6.7 apart fails diff/tap.3)."""
    lay = cell.layout()
    kit = lay.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    if kit is None:
        lay.read(PNP_GDS)
        kit = lay.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    cell.insert(db.DCellInstArray(kit.cell_index(), db.DTrans(x, y)))
    b = rect(cell, "m1", x + 0.945, y + 0.945, x + 5.755, y + 1.305)
    cuts(cell, "mcon", b, 0.06, 0.095)
    c = rect(cell, "m1", x + 0.13, y + 6.075, x + 6.57, y + 6.57)
    cuts(cell, "mcon", c, 0.2, 0.06)                                        # 0.2: units may share rings at 6.44 pitch
    return dict(e=db.DBox(x + 1.825, y + 1.825, x + 4.875, y + 4.875), b=b, c=c, box=db.DBox(x, y, x + 6.7, y + 6.7))


# CELLS
def new(name):
    lay = db.Layout()
    lay.dbu = 0.001
    return lay, lay.create_cell(name)


def write(lay, cell):
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    lay.write(os.path.join(ROOT, "build/gds", cell.name + ".gds"))


# CLAMP_AMP
# Left column, bottom to top: bias row (nfet 2/4), channel 1, input pair row ABBA, channel 2, pair row
# BAAB (flipped), load mirror row (m3a m4a, then m6), channel P, mirror row (m4b m3b, flipped). Right
# column: high_po string, the MOS caps beside the MIM above it. Channels carry m3 tracks; m2 risers
# come up from the device bars; m4 spines join channels.
T1 = dict(IBF=3.6, IB=4.4, OUT=5.2, TAIL=6.0)       # channel 1 tracks (y), m3 at 0.8 pitch
T2 = dict(INN=22.2, INP=23.0, D1=23.8, X=24.6)      # channel 2, between the pair rows
TP = dict(D1=47.5, X=48.3)                          # channel P, between the mirror rows
XS = dict(X=35.5, D1=36.5, VSS=38.06, OUT=38.7)     # verticals right of the pair: m4 spines, VSS in m2
XCAP, XMIM, XRES = 55.5, 77.8, 57.66                # right column: MOS caps, MIM, resistor bodies


def clamp_amp():
    lay, c = new("clamp_amp")
    xs = {}                                                                 # (net, track y): riser x's

    def rise(net, tracks, x, y, lo):                                        # m2 from a bar at y to its track
        drop(c, x, y, lo, tracks[net], "m3")
        xs.setdefault((net, tracks[net]), []).append(x)

    # BIAS ROW: m7 | mb | mt1 | mb | m7, symmetric about mt1; sources on the tap, VSS rail below
    x = 0.0
    for name, nf in (("m7", 3), ("mb", 2), ("mt", 1), ("mb", 2), ("m7", 3)):
        m = mos(c, "nfet_01v8", x, 0, 2, 4, nf)
        gate, drain = dict(m7=("IBF", "OUT"), mb=("IB", "IB"), mt=("IBF", "TAIL"))[name]
        join(c, "m1", m["s"], m["b"])
        rise(gate, T1, m["g"].left + 0.25, m["g"].center().y, "m1")
        rise(drain, T1, m["d"].right - 0.25, m["d"].center().y, "m2")
        x = m["b"].right + 1.0
    vss = rect(c, "m1", 0, m["b"].bottom, XCAP + 21.4, m["b"].top)        # on to the caps' VSS spine
    # INPUT PAIR: 8 units 25/2 as two fingers, ABBA over BAAB; risers in distinct columns per row
    xp, rails = 15.08, []                                                   # centred over the bias row
    for y, flip, order in ((8.2, False, "ABBA"), (38.6, True, "BAAB")):
        for i, k in enumerate(order):
            xu = xp + i * 5.87                                              # units 4.87 wide, 1.0 apart
            m = mos(c, "nfet_01v8_lvt", xu, y, 12.5, 2, 2, flip)
            gate, drain = ("INN", "D1") if k == "A" else ("INP", "X")
            xg, xd = (xu + 0.6, xu + 1.8) if not flip else (xu + 4.27, xu + 3.07)
            join(c, "m2", m["d"], dbox(xd - 0.25, m["d"].bottom, xd + 0.25, m["d"].top))
            rise(gate, T2, xg, m["g"].center().y, "m1")
            rise(drain, T2, xd, m["d"].center().y, "m2")
        rails.append((rect(c, "m1", xp - 0.75, m["s"].bottom, m["s"].right, m["s"].top),      # TAIL
                      rect(c, "m1", xp, m["b"].bottom, XS["VSS"] + 0.25, m["b"].top)))        # VSS
    rise("TAIL", T1, xp - 0.5, rails[1][0].center().y, "m1")               # TAIL: both rows and mt1
    via(c, xp - 0.5, rails[0][0].center().y, "m1", "m2")
    drop(c, XS["VSS"], vss.center().y, "m1", rails[1][1].center().y, "m1")  # VSS: both rows' taps
    via(c, XS["VSS"], rails[0][1].center().y, "m1", "m2")
    # LOAD MIRROR 4/16 lvt, m3a m4a over m4b m3b, and m6 (16/2 as 4 x 4/2) in one n-well with VDD rails
    vdd = []
    for y, flip, units in ((42.0, False, (("m3", 1.0), ("m4", 18.58), ("m6", 36.16))),
                           (53.75, True, (("m4", 1.0), ("m3", 18.58)))):
        for name, xu in units:
            m = mos(c, "pfet_01v8_lvt", xu, y, 4, 2 if name == "m6" else 16, 4 if name == "m6" else 1, flip)
            join(c, "m1", m["s"], m["b"])
            if name == "m6":                                                # gate X; drain OUT down an m4 spine
                rise("X", TP, m["g"].left + 0.25, m["g"].center().y, "m1")
                drop(c, XS["OUT"], m["d"].center().y, "m2", T1["OUT"], "m3", run="m4")
                continue
            xg, xd = (m["g"].left + 0.25, m["d"].right - 0.25) if not flip else (m["g"].center().x, m["d"].left - 0.9)
            join(c, "m2", m["d"], dbox(xd - 0.25, m["d"].bottom, xd + 0.25, m["d"].top))
            rise("D1", TP, xg, m["g"].center().y, "m1")
            rise("D1" if name == "m3" else "X", TP, xd, m["d"].center().y, "m2")
        vdd.append(rect(c, "m1", 0.25, m["b"].bottom, m["b"].right, m["b"].top))
    rect(c, "nwell", 0.8, 40.45, 45.81, 55.3)                               # one well over both rows
    drop(c, 0.5, vdd[0].center().y, "m1", vdd[1].center().y, "m1")
    for net in ("D1", "X"):                                                 # D1 and X up to channel P
        drop(c, XS[net], T2[net], "m3", TP[net], "m3", run="m4")
        xs[(net, T2[net])].append(XS[net])
        xs[(net, TP[net])].append(XS[net])
    xs[("X", T2["X"])].append(XMIM - 2.0)                                   # on to the MIM's top plate
    # RESISTORS: one high_po string of six units; Rz OUT-u0-u1-u2-u3-CZ, Rf IB-u4-u5-IBF
    u = res_hpo(c, XRES, -0.5, 47.8, n=6)["units"]
    for a, b, end in ((0, 1, "a"), (1, 2, "b"), (2, 3, "a"), (4, 5, "b")):
        join(c, "m1", u[a][end], u[b][end])
    rise("OUT", T1, 105.7, u[0]["b"].center().y, "m1")
    rise("IB", T1, 55.6, u[4]["a"].center().y, "m1")
    rise("IBF", T1, 56.6, u[5]["a"].center().y, "m1")
    # MOS CAPS: four 10/20 lvt units (xcf1, xcf2 as 2 x 2); gates up the IBF riser, the rest on a VSS spine
    for k in range(4):
        m = mos(c, "nfet_01v8_lvt", XCAP, 7.5 + 12.75 * k, 10, 20)
        join(c, "m1", m["s"], m["b"], dbox(m["b"].right, m["b"].bottom, XCAP + 21.4, m["b"].top))
        join(c, "m2", m["d"], dbox(XCAP + 20.9, m["d"].bottom, XCAP + 21.4, m["d"].top))
        via(c, XCAP + 21.15, m["d"].center().y, "m1", "m2")
        via(c, 56.6, m["g"].center().y, "m1", "m2")
    rect(c, "m1", XCAP + 20.9, vss.bottom, XCAP + 21.4, m["d"].top)
    drop(c, 56.6, u[5]["a"].center().y, "m1", m["g"].center().y, "m2")     # IBF: Rf's end up every gate bar
    # MIM: top plate X from channel 2 through m4; bottom plate CZ down to u3 in m3
    cap = mim(c, XMIM, 7.5, 35, 35)
    via(c, XMIM - 2.0, T2["X"], "m3", "m4")
    rect(c, "m4", XMIM - 2.25, T2["X"] - 0.25, XMIM + 1.0, T2["X"] + 0.25)
    drop(c, 107.1, u[3]["b"].center().y, "m1", cap["bot"].center().y, "m3", run="m3")
    # TRACKS AND PORTS
    tracks = {net: strap(c, "m3", min(v), y, max(v), y, 0.5) for (net, y), v in xs.items()}
    for net in ("INP", "INN", "OUT", "IB"):
        port(c, "m3", tracks[net], net)
    port(c, "m1", vdd[1], "VDD")
    port(c, "m1", vss, "VSS")
    return lay, c



# PTAT CELL
# Floorplan, in um, origin at the lower left of the pnp array:
#   - 7 x 7 pnp units at the lower left: Q1 in the centre, the 24 Q2 units round it, a ring of dummies
#     (emitter on base and collector, VSS) outside; bases and collectors on an m1 mesh (VSS), Q2's
#     emitters on an m2 grid (E2), Q1's emitter up on m3 (VA).
#   - 3 x 11 PMOS units (8/11) at the lower right: the 17 units of VA, VB, VP and IPH in common centroid
#     round the centre unit, the 10 bias copies round them, a dummy at each row end. Drains go down on m2
#     to m3 tracks inside each row, and the tracks to m2 columns at the right (the ports).
#   - the start-up leg and detector: the 1/20 chain and the detector pair in one row under the PMOS array,
#     the small devices between the pnp array and the PMOS array; their nets run on m3 tracks in a band
#     between that row and the PMOS array.
#   - R1 and Rp above everything: 23 generic_po units in one interdigitated row with a dummy each side.
# Nets cross only on different metals; every joint is a via at a crossing of a wire and a track.

# PNP ARRAY
PP = 6.44      # unit pitch: neighbours share their collector rings (core.pnp)
NQ = 7        # 5 x 5 units and a ring of dummies

# PMOS ARRAY: unit 8/11, slots -1 and 9 are dummies; A VA, B VB, C VP, H IPH, T IPT, D IPD, P IPB, E IPE,
# S1 and S2 the series pair (xms1 on IPS, xms2 on MS). Point-symmetric about the centre H: A, B, C and H
# share the centroid, and each bias pair is mirrored through it.
GRID = [["T", "D", "B", "H", "A", "H", "C", "P", "E"],
        ["S1", "C", "A", "B", "H", "B", "A", "C", "S2"],
        ["E", "P", "C", "H", "A", "H", "B", "D", "T"]]
DRAIN = dict(A="VA", B="VB", C="VP", H="IPH", T="IPT", D="IPD", P="IPB", E="IPE", S1="IPS", S2="MS")
PTAT_TRACKS = ["VA", "VB", "VP", "IPH", "IPT", "IPD", "IPB", "IPE", "IPS", "MS"]   # m3 tracks inside each row
COLUMNS = PTAT_TRACKS[:-1]                                                         # m2 columns at the right: ports
UNIT_W, UNIT_L = 8, 11
GAP_X = 1.0    # between units: psdm and nsdm 0.38 apart
ROW_Y = 11.2   # row pitch: tap 0.5 clear of the gate bar below
TW = 0.4       # m3 tracks and m2 columns: one via2 with 0.1 round it
TRACK_PITCH = 0.75      # track pitch inside a row
CP = 0.8       # column pitch

# R1 AND RP ROW: position 0 at the bottom; R1 at 5, 11, 17 so that its centroid is Rp's (11)
RW, RL = 1.7, 237
R_PITCH = RW + 0.6
R1_POS = [5, 11, 17]
RP_POS = [p for p in range(23) if p not in R1_POS]


def draw_ptat(layout):
    cell = layout.create_cell("ptat")
    q = _pnp_array(cell, 0, 0)
    # PMOS array to the right of the start-up devices; the 1/20 chain under it
    xp, yp = 100.0, 21.0
    m = _pmos_array(cell, xp, yp)
    s = _startup(cell, q, m, 8.0)
    r = _res_row(cell, 14.0, m["top"] + 4.5)
    _join(cell, q, m, s, r)
    return cell


# PNP ARRAY
def _pnp_array(cell, x0, y0):
    """returns va (Q1's m3 riser box), e2 (E2's m2 riser box), vss (the m1 bar under the array) and box"""
    n = NQ
    for i in range(n):
        for j in range(n):
            x, y = x0 + i * PP, y0 + j * PP
            t = pnp(cell, x, y)
            # base bar down to the collector bar of the unit below: one m1 mesh on VSS
            rect(cell, "m1", t["b"].left, y - PP + 6.075, t["b"].right, t["b"].top)
            if i in (0, n - 1) or j in (0, n - 1):                       # dummy: emitter on its base
                e = t["e"]
                rect(cell, "m1", e.center().x - 0.85, t["b"].top - 0.1, e.center().x + 0.85, e.bottom + 0.1)
            elif (i, j) == (n // 2, n // 2):                             # Q1: emitter up to m3
                va = stack(cell, db.DBox(x + 1.9, y + 1.9, x + 4.8, y + 4.8), "m1", "m3")
            else:                                                        # Q2: emitter up to m2
                stack(cell, db.DBox(x + 1.9, y + 1.9, x + 4.8, y + 4.8), "m1", "m2")
        # collector bars joined along the row
        rect(cell, "m1", x0 + 0.13, y0 + j * PP + 6.075, x0 + (n - 1) * PP + 6.57, y0 + j * PP + 6.57)
    vss = rect(cell, "m1", x0 + 0.13, y0 - PP + 6.075, x0 + (n - 1) * PP + 6.57, y0 - PP + 6.57)
    # the bottom bar holds only row 0's bases: join it to the collector bars at both sides
    for xs in (x0 + 0.13, x0 + (n - 1) * PP + 6.1):
        rect(cell, "m1", xs, vss.bottom, xs + 0.47, y0 + (n - 1) * PP + 6.57)
    # E2 grid: a strap along each row of Q2 units, and a spine up columns 1 and 5
    c1, c5 = x0 + PP + 1.9, x0 + 5 * PP + 1.9
    for j in range(1, n - 1):
        y = y0 + j * PP
        if j == n // 2:
            rect(cell, "m2", c1, y + 2.35, x0 + 2 * PP + 4.8, y + 4.35)
            rect(cell, "m2", x0 + 4 * PP + 1.9, y + 2.35, c5 + 2.9, y + 4.35)
        else:
            rect(cell, "m2", c1, y + 2.35, c5 + 2.9, y + 4.35)
    rect(cell, "m2", c5, y0 + PP + 1.9, c5 + 2.9, y0 + 5 * PP + 4.8)
    e2 = rect(cell, "m2", c1, y0 + PP + 1.9, c1 + 2.9, y0 + 5 * PP + 4.8)
    return dict(va=va, e2=e2, vss=vss, box=db.DBox(x0, y0, x0 + (n - 1) * PP + 6.7, y0 + (n - 1) * PP + 6.7))


# PMOS ARRAY
def _pmos_array(cell, x0, y0):
    """returns cols (net: x of its m2 column), vg (x of the m2 column over slot 0, y of row 2's gate bar),
    vdd (m1 riser at the right), taps (m1 strips of the rows), rows (per row: net: track y, and the
    nets it holds), top (the array's top edge) and right"""
    pitch = UNIT_L + 2 * 0.29 + GAP_X
    rows = []
    for r, names in enumerate(GRID):
        y = y0 + r * ROW_Y
        row = {}
        for c in range(-1, len(names) + 1):
            x = x0 + (c + 1) * pitch
            t = mos(cell, "pfet_01v8", x, y, UNIT_W, UNIT_L)
            s, g, d = t["s"], t["g"], t["d"]
            name = names[c] if 0 <= c < len(names) else None
            if name != "S1":                                             # source on the tap (VDD)
                rect(cell, "m1", s.left, t["b"].top - 0.05, s.right, s.bottom + 0.05)
            if name is None:                                             # dummy: gate and drain on the source
                rect(cell, "m1", s.left, y + UNIT_W - 0.6, g.left + 0.3, g.top)
                rect(cell, "m1", g.right - 0.3, y + UNIT_W - 0.2, d.right - 0.03, g.top)
            row[c] = (name, t)
        rows.append(row)
    right = x0 + (len(GRID[0]) + 2) * pitch
    # one n-well; tap strips joined along each row and up the right side (VDD)
    first = rows[0][-1][1]["box"]
    last = rows[-1][len(GRID[0])][1]["box"]
    rect(cell, "nwell", first.left, first.bottom, last.right, y0 + (len(GRID) - 1) * ROW_Y + UNIT_W + 0.2)
    taps = []
    for r in range(len(GRID)):
        b = rows[r][0][1]["b"]
        taps.append(rect(cell, "m1", x0, b.bottom, right, b.top))
    vdd = rect(cell, "m1", right - 0.6, taps[0].bottom, right, taps[-1].top)
    # gates: one m1 bar along each row's active units, and an m2 column over slot 0 (VG)
    gx = None
    for r in range(len(GRID)):
        g0, g1 = rows[r][0][1]["g"], rows[r][len(GRID[0]) - 1][1]["g"]
        rect(cell, "m1", g0.left, g0.bottom, g1.right, g0.top)
        gx = g0.left + 0.8
        _v1(cell, gx, g0.center().y)
    gtop = rows[-1][0][1]["g"].center().y
    # drains: m2 down to the row's track, the tracks out to the columns
    cols = {}
    for k, net in enumerate(COLUMNS):
        cols[net] = right + 0.8 + k * CP
    for r in range(len(GRID)):
        y = y0 + r * ROW_Y
        ty = {net: y + 0.45 + TRACK_PITCH * k for k, net in enumerate(PTAT_TRACKS)}
        span = {}
        for c, (name, t) in rows[r].items():
            if name is None:
                continue
            net = DRAIN[name]
            d = t["d"]
            xd = d.center().x
            rect(cell, "m2", d.left + 0.03, ty[net] - 0.2, d.right - 0.03, d.top)
            _v2(cell, xd, ty[net])
            span.setdefault(net, []).append(xd)
            if name == "S1":                                             # source on MS, up to its track
                s = t["s"]
                xs = s.center().x
                _v1(cell, xs, s.center().y)
                rect(cell, "m2", s.left, s.center().y - 0.16, s.right, ty["MS"] + 0.2)
                _v2(cell, xs, ty["MS"])
                span.setdefault("MS", []).append(xs)
        for net, xs in span.items():
            x1 = max(xs) if net == "MS" else cols[net]
            rect(cell, "m3", min(xs) - 0.2, ty[net] - TW / 2, x1 + 0.2, ty[net] + TW / 2)
            if net != "MS":
                _v2(cell, cols[net], ty[net])
        rows[r] = (ty, span)
    return dict(cols=cols, vg=(gx, gtop), vdd=vdd, taps=taps, rows=rows,
                top=y0 + (len(GRID) - 1) * ROW_Y + UNIT_W + 0.8, right=right)


# START-UP LEG AND DETECTOR
def _startup(cell, q, m, y1):
    """the 1/20 chain (xsw1-6) and the detector pair (xdc2, xdc1) in a row at y1 under the PMOS array;
    the small devices in an island between the pnp array (q) and the PMOS array (m), their tops level.
    Returns band (net: track y), span (net: x of the joints on its track) and the points the joins need."""
    out = {}
    xq = q["box"].right                                                  # the pnp array's right edge
    # THE ROW: xsw1..xsw6 (gates on VSS), then xdc2, xdc1 (gates on VG), each drain on the next source
    x, row = xq + 14.6, []
    for k in range(8):
        row.append(mos(cell, "pfet_01v8", x, y1, 1, 20))
        x += 20 + 2 * 0.29 + GAP_X
    rect(cell, "nwell", row[0]["box"].left, row[0]["box"].bottom, row[-1]["box"].right, row[0]["box"].top)
    for k in range(7):
        if k == 5:
            continue                                                     # xsw6 drain (XS), xdc2 source (VDD)
        a, b = row[k], row[k + 1]
        rect(cell, "m1", a["d"].left + 0.03, y1 + 0.2, b["s"].right, y1 + 0.7)
    for k in (0, 6):                                                     # xsw1 and xdc2 sources on the tap
        s = row[k]["s"]
        rect(cell, "m1", s.left, row[k]["b"].top - 0.05, s.right, s.bottom + 0.05)
    tap = rect(cell, "m1", row[0]["b"].left, row[0]["b"].bottom, m["right"], row[0]["b"].top)
    gss = rect(cell, "m1", row[0]["g"].left, row[0]["g"].bottom, row[5]["g"].right, row[0]["g"].top)
    gvg = rect(cell, "m1", row[6]["g"].left, row[6]["g"].bottom, row[7]["g"].right, row[6]["g"].top)
    # BAND: m3 tracks between the row and the PMOS array
    b0 = gss.top + 1.0
    band = {net: b0 + k * 0.8 for k, net in enumerate(["VSS", "XS", "DM", "VG", "VA", "IPB"])}
    # up from the row: VSS from the chain's gates, XS from xsw6's drain, VG from the detector gates,
    # DM from xdc1's drain
    _up(cell, row[3]["g"].center().x, gss.center().y, band["VSS"], from_m1=True)
    _up(cell, row[5]["d"].center().x, row[5]["d"].center().y, band["XS"], w=row[5]["d"].width() - 0.06)
    _up(cell, row[6]["g"].center().x, gvg.center().y, band["VG"], from_m1=True)
    _up(cell, row[7]["d"].center().x, row[7]["d"].center().y, band["DM"], w=row[7]["d"].width() - 0.06)
    span = dict(VSS=[row[3]["g"].center().x], XS=[row[5]["d"].center().x], VG=[row[6]["g"].center().x],
                DM=[row[7]["d"].center().x], VA=[], IPB=[])
    # THE ISLAND, tops level at yt: nfets xdm xdk xsd xsn, then pfets xsp xsb xsa
    yt = m["taps"][0].top + 9.55
    devs = [("xdm", "nfet_01v8", 0.5, 1, 1), ("xdk", "nfet_01v8", 4, 1, 1), ("xsd", "nfet_01v8", 0.5, 0.5, 1),
            ("xsn", "nfet_01v8", 7.5, 0.5, 1), ("xsp", "pfet_01v8", 2, 1, 1), ("xsb", "pfet_01v8", 8, 1, 2),
            ("xsa", "pfet_01v8", 1, 2, 1)]
    t, x = {}, xq + 5.2
    for name, kind, w, l, nf in devs:
        if name == "xsp":
            x += 2.5                                                      # n-well clear of the nfets
        t[name] = mos(cell, kind, x, yt - w, w, l, nf)
        x = x + nf * l + (nf + 1) * 0.29 + GAP_X
    p0, p1 = t["xsp"]["box"], t["xsa"]["box"]
    rect(cell, "nwell", p0.left, min(t[n]["box"].bottom for n in ("xsp", "xsb", "xsa")), p1.right, p0.top)
    # sources on their taps; taps down to a bus level with PMOS row 0's tap: VSS left to the pnp
    # array's collector bar, VDD right to the PMOS tap strip
    bus = m["taps"][0]
    for name in t:
        s, b = t[name]["s"], t[name]["b"]
        rect(cell, "m1", s.left, b.top - 0.05, s.left + 0.26, s.bottom + 0.05)
        if name == "xsb":
            rect(cell, "m1", s.right - 0.26, b.top - 0.05, s.right, s.bottom + 0.05)
        rect(cell, "m1", b.left, bus.bottom, b.left + 0.5, b.top)
    vss = rect(cell, "m1", xq - 1.3, bus.bottom, t["xsn"]["b"].left + 0.5, bus.top)
    rect(cell, "m1", t["xsp"]["b"].left, bus.bottom, bus.left + 0.1, bus.top)
    out["vss_bus"] = vss
    # gates: xdm and xdk on DM, xsd and xsn on XS, the three pfets on PD
    for a, b in (("xdm", "xdk"), ("xsd", "xsn"), ("xsp", "xsa")):
        ga, gb = t[a]["g"], t[b]["g"]
        rect(cell, "m1", ga.left, ga.bottom, gb.right, ga.top)
    # diodes xdm, xsd, xsp: drain strip up to the gate bar
    for name in ("xdm", "xsd", "xsp"):
        d, g = t[name]["d"], t[name]["g"]
        rect(cell, "m1", g.right - 0.2, d.bottom, d.right - 0.03, g.top)
    # XS: xdk drain to xsd drain on m2, down to the band between them
    dk, sd = t["xdk"]["d"], t["xsd"]["d"]
    rect(cell, "m2", dk.left, dk.bottom, sd.right, dk.top)
    xx = (t["xdk"]["box"].right + t["xsd"]["box"].left) / 2
    _down(cell, xx, dk.top, band["XS"])
    span["XS"].append(xx)
    # PD: xsn drain to xsp drain on m2
    sn, sp = t["xsn"]["d"], t["xsp"]["d"]
    rect(cell, "m2", sn.left, sn.bottom, sp.right, sn.top)
    # DM: xdm drain down; VA: xsa drain down; IPB: xsb drain down
    for name, net in (("xdm", "DM"), ("xsa", "VA"), ("xsb", "IPB")):
        d = t[name]["d"]
        _down(cell, d.center().x, d.top, band[net], w=d.width() - 0.06)
        span[net].append(d.center().x)
    # VSS: from the island's bus down to the band
    xv = xq + 3.2
    _v1(cell, xv, vss.center().y)
    _down(cell, xv, vss.center().y + 0.2, band["VSS"])
    span["VSS"].append(xv)
    out.update(band=band, span=span, tap=tap, row=row, isl=t)
    return out


def _up(cell, x, y, yt, w=TW, from_m1=False):
    """m2 from (x, y) up to the m3 track at yt; from_m1 puts a via1 at (x, y)"""
    if from_m1:
        _v1(cell, x, y)
    rect(cell, "m2", x - w / 2, y - 0.16, x + w / 2, yt + 0.2)
    _v2(cell, x, yt)


def _down(cell, x, y, yt, w=TW):
    """m2 from y down to the m3 track at yt"""
    rect(cell, "m2", x - w / 2, yt - 0.2, x + w / 2, y)
    _v2(cell, x, yt)


def _v1(cell, x, y):
    """one via1 with m1 and m2 pads 0.32 square (0.085 round the cut)"""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def _v2(cell, x, y):
    """one via2 where an m2 wire crosses an m3 track (0.4 wide), with an m2 pad 0.1 round the cut"""
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# R1 AND RP
def _res_row(cell, x, y):
    """23 units and two dummies stacked upwards from y; returns the ends each net leaves by (m2 columns)
    and box. VP enters Rp at position 0's right end and the string leaves to VSS at 22's right end; R1
    runs from VB (5, right) to E2 (17, left)."""
    pos = {}
    res_po(cell, x, y, RW, RL, dummy=True)
    for p in range(23):
        pos[p] = res_po(cell, x, y + (p + 1) * R_PITCH, RW, RL)
    top = res_po(cell, x, y + 24 * R_PITCH, RW, RL, dummy=True)
    ca = pos[0]["a"].left            # left heads' m1
    cb = pos[0]["b"].right           # right heads' m1
    col = dict(left_near=ca - 0.9, left_far=ca - 1.9, right_near=cb + 0.9, right_far=cb + 1.9,
               VP=cb + 2.9, VB=cb + 3.9, VSS=cb + 4.9)

    def yc(p):
        return y + (p + 1) * R_PITCH + RW / 2

    def link(p1, p2, end):
        a, b = pos[p1][end], pos[p2][end]
        if abs(p1 - p2) == 1:
            rect(cell, "m1", a.left, min(a.bottom, b.bottom), a.right, max(a.top, b.top))
            return
        r1 = p1 in R1_POS                                                # R1's jumps lie outside Rp's
        xc = col[("left_" if end == "a" else "right_") + ("far" if r1 else "near")]
        for p in (p1, p2):
            _stub(cell, pos[p][end], xc, yc(p))
        rect(cell, "m2", xc - 0.25, yc(min(p1, p2)) - 0.25, xc + 0.25, yc(max(p1, p2)) + 0.25)

    # Rp: unit k enters at b (k even) or a (k odd) and leaves at the other end
    for k in range(len(RP_POS) - 1):
        link(RP_POS[k], RP_POS[k + 1], "a" if k % 2 == 0 else "b")
    # R1: 5 (b to a), 11 (a to b), 17 (b to a)
    link(5, 11, "a")
    link(11, 17, "b")
    ends = {}
    for net, p, end in (("VP", 0, "b"), ("VB", 5, "b"), ("VSS", 22, "b")):
        _stub(cell, pos[p][end], col[net], yc(p))
        ends[net] = (col[net], yc(p))
    ends["E2"] = (pos[17]["a"], yc(17))
    return dict(ends=ends, pos=pos, yc=yc, box=db.DBox(x - 0.45, y, x + RL + 0.45, top["box"].top), n=pos[0]["n"])


def _stub(cell, head, xc, y):
    """m1 from a resistor head out to a via1 at (xc, y)"""
    rect(cell, "m1", min(head.left, xc - 0.25), y - 0.25, max(head.right, xc + 0.25), y + 0.25)
    via(cell, xc, y, "m1", "m2")


# JOINS BETWEEN THE BLOCKS, AND PORTS
def _join(cell, q, m, s, r):
    cols, band, span = m["cols"], s["band"], s["span"]
    # channel between the arrays and the resistor row: VA from Q1, VB and VP from the resistor ends
    # (VA's track is 1 um wide: Q1's current crosses the cell on it)
    ch = m["top"] + 1.5
    chan = dict(VA=ch, VB=ch + 1.1, VP=ch + 1.9)
    va = q["va"]
    rise = rect(cell, "m3", va.center().x - 1.0, va.center().y, va.center().x + 1.0, chan["VA"] + 0.5)
    rect(cell, "m3", va.center().x - 1.0, chan["VA"] - 0.5, cols["VA"] + 0.2, chan["VA"] + 0.5)
    _col(cell, cols["VA"], band["VA"], chan["VA"])
    _v2(cell, cols["VA"], chan["VA"])
    for net in ("VB", "VP"):
        xr, yr = r["ends"][net]
        rect(cell, "m3", cols[net] - 0.2, chan[net] - TW / 2, xr + 0.2, chan[net] + TW / 2)
        _col(cell, cols[net], m["rows"][0][0][net], chan[net])
        _v2(cell, cols[net], chan[net])
        rect(cell, "m2", xr - 0.25, chan[net] - 0.2, xr + 0.25, yr)
        _v2(cell, xr, chan[net])
    # E2: the pnp array's m2 spine up to R1's left end
    head, ye = r["ends"]["E2"]
    e2 = q["e2"]
    xe = e2.left + 0.5
    rect(cell, "m2", e2.left, e2.top - 1.0, e2.left + 2.0, ye + 0.25)      # 2 um: in series with R1
    _stub(cell, head, xe, ye)
    # VSS: the resistor string's end down the right side to the band, and on to the island and the pnp
    xv, yv = r["ends"]["VSS"]
    rect(cell, "m2", xv - 0.25, band["VSS"] - 0.2, xv + 0.25, yv)
    _v2(cell, xv, band["VSS"])
    span["VSS"].append(xv)
    bus = s["vss_bus"]                                                   # the island's VSS bus to row 2's collector bar
    rect(cell, "m1", bus.left, q["vss"].bottom + 3 * PP, bus.left + 3.0, bus.top)
    # VG: slot 0's column down to the band
    gx, gtop = m["vg"]
    rect(cell, "m2", gx - 0.25, band["VG"] - 0.2, gx + 0.25, gtop + 0.16)
    _v2(cell, gx, band["VG"])
    span["VG"].append(gx)
    # the band's other ends: VA and IPB columns
    for net in ("VA", "IPB"):
        span[net].append(cols[net])
        _v2(cell, cols[net], band[net])
    _col(cell, cols["IPB"], band["IPB"], m["rows"][0][0]["IPB"])
    for net, xs in span.items():
        rect(cell, "m3", min(xs) - 0.2, band[net] - TW / 2, max(xs) + 0.2, band[net] + TW / 2)
    # the other columns span their rows
    for net in cols:
        if net in ("VA", "VB", "VP", "IPB"):
            continue
        ys = [row[0][net] for row in m["rows"] if net in row[1]]
        _col(cell, cols[net], min(ys), max(ys))
    for net in ("VA", "IPB"):
        ys = [row[0][net] for row in m["rows"] if net in row[1]]
        _col(cell, cols[net], min(ys), max(ys))
    # VDD: the chain's tap strip up the right side to the PMOS taps
    rect(cell, "m1", m["vdd"].left, s["tap"].bottom, m["vdd"].right, m["vdd"].top)
    # PORTS: VA on Q1's riser, VB and VP at the resistor ends (no wire of R1's or Rp's current between
    # the sense point and the device); the copies at the foot of their columns
    port(cell, "m3", db.DBox(rise.left, chan["VA"] - 2.0, rise.right, chan["VA"] - 1.0), "VA")
    for net in ("VB", "VP"):
        xr, yr = r["ends"][net]
        port(cell, "m2", db.DBox(xr - 0.25, yr - 1.0, xr + 0.25, yr - 0.5), net)
    for net in cols:
        if net in ("VA", "VB", "VP"):
            continue
        ys = [row[0][net] for row in m["rows"] if net in row[1]]
        port(cell, "m2", db.DBox(cols[net] - 0.2, min(ys) - 0.2, cols[net] + 0.2, min(ys) + 0.2), net)
    port(cell, "m2", db.DBox(gx - 0.25, band["VG"] + 0.5, gx + 0.25, band["VG"] + 1.0), "VG")
    port(cell, "m1", m["vdd"], "VDD")
    port(cell, "m1", q["vss"], "VSS")


def _col(cell, x, y1, y2):
    rect(cell, "m2", x - TW / 2, min(y1, y2) - 0.2, x + TW / 2, max(y1, y2) + 0.2)


# OTP_CMP CELL
# Floorplan, left to right: the device block, the pnp Q3, then the ladder (Ron 2 + Rth 5 units of
# generic_po w 4 l 254 in one row, an end dummy each side). In the block the NMOS row sits at the
# bottom, faces up and has its p-tap rail (VSS) below; the PMOS row is mirrored at the top in one
# n-well with its n-tap rail (VDD) above; the nets run on m3 tracks between the rows, reached by m2
# risers from the gate bars, drain bars and source bars. The input pair xm1/xm2 is side by side in
# the same orientation between two shorted lvt dummies; the loads xm3/xm4 are side by side above it.

YN = 1.6                    # NMOS diffusion bottoms
YP = 31.0                   # PMOS mirror line: their diffusion bottoms, seen from above
DEVICE_GAP = 1.2                   # between device diffusions: room for a riser and the lvtn/nsdm margins
TRACK0, PITCH = 13.0, 0.8   # m3 tracks 0.5 wide at 0.8 pitch, bottom to top
CMP_TRACKS = ["IT", "TAIL", "VP", "D1", "O1", "IX", "OTPB", "OTP", "OK", "VON", "IPH"]
RISER_W = 0.3                    # m2 riser width

# NMOS row, left to right: (name, kind, w, l, drain, gate, source); None: handled locally
NROW = [("xmb", "nfet_01v8", 2, 4, "IT", None, "VSS"),           # diode: gate tied to drain in m1
        ("xmt", "nfet_01v8", 2, 4, "TAIL", "IT", "VSS"),
        ("dl", "nfet_01v8_lvt", 10, 2, None, None, None),         # dummy, all on VSS
        ("xm1", "nfet_01v8_lvt", 10, 2, "D1", "VP", "TAIL"),
        ("xm2", "nfet_01v8_lvt", 10, 2, "O1", "IX", "TAIL"),
        ("dr", "nfet_01v8_lvt", 10, 2, None, None, None),
        ("xne", "nfet_01v8", 2, 0.5, None, "OK", "VSS"),          # drain NS: to xni's source in m2
        ("xni", "nfet_01v8", 1, 4, "OTPB", "O1", None),
        ("xnb", "nfet_01v8", 2, 0.5, "OTP", "OTPB", "VSS")]
# PMOS row, left to right, drawn facing up and mirrored about YP
PROW = [("xm3", "pfet_01v8", 4, 4, "D1", None, "VDD"),            # diode
        ("xm4", "pfet_01v8", 4, 4, "O1", "D1", "VDD"),
        ("xpi", "pfet_01v8", 1, 2, "OTPB", "O1", "VDD"),
        ("xpe", "pfet_01v8", 1, 0.5, "OTPB", "OK", "VDD"),
        ("xpb", "pfet_01v8", 4, 0.5, "OTP", "OTPB", "VDD"),
        ("xmsa", "pfet_01v8_lvt", 8, 0.5, "IX", "OTP", "IPH"),
        ("xmsb", "pfet_01v8_lvt", 8, 0.5, "VON", "OTPB", "IPH")]


def draw_otp_cmp(layout):
    top = layout.create_cell("otp_cmp")
    ty = {net: TRACK0 + 0.25 + i * PITCH for i, net in enumerate(CMP_TRACKS)}
    reach = {net: [] for net in CMP_TRACKS}                     # x of every riser on a track

    def riser(net, x0, y_from):
        """m2 riser 0.3 wide from y_from to the net's track, with its via2"""
        y, x0 = ty[net], snap(x0)
        rect(top, "m2", x0, min(y_from, y - 0.25), x0 + RISER_W, max(y_from, y + 0.25))
        rect(top, "via2", x0 + RISER_W / 2 - 0.1, y - 0.1, x0 + RISER_W / 2 + 0.1, y + 0.1)
        reach[net].append(x0 + RISER_W / 2)

    def via1(xc, yc):
        xc, yc = snap(xc), snap(yc)
        rect(top, "via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)

    # NMOS ROW
    x, n = 0.8, {}
    for name, kind, w, l, *_ in NROW:
        n[name] = mos(top, kind, x, YN, w, l)
        x += l + 0.58 + DEVICE_GAP
    nmos_right = x - DEVICE_GAP
    rail = n["xmb"]["b"]
    rect(top, "m1", rail.left, rail.bottom, n["xnb"]["b"].right, rail.top)  # VSS rail over the p-taps
    rect(top, "lvtn", n["dl"]["b"].left - 0.18, YN - 0.18, n["dr"]["b"].right + 0.18, YN + 10.18)   # one lvt area: pair and dummies
    for name, kind, w, l, drain, gate, source in NROW:
        dev = n[name]
        g, d, s = dev["g"], dev["d"], dev["s"]
        if drain is None and gate is None:                                  # dummy: one m1 plate
            rect(top, "m1", dev["b"].left, dev["b"].bottom, dev["b"].right, g.top)
            continue
        if source == "VSS":
            rect(top, "m1", s.left, dev["b"].bottom, s.right, s.top)
        if drain:
            riser(drain, d.left, d.bottom)
        if gate:
            riser(gate, g.left, g.center().y - 0.16)
            via1(g.left + RISER_W / 2, g.center().y)
        else:
            rect(top, "m1", d.left + 0.015, g.bottom - 0.2, d.right - 0.03, g.top)   # diode: drain strip to gate bar
            rect(top, "m1", g.right - 0.1, g.bottom, d.right - 0.03, g.top)
    # TAIL: xm1 and xm2 sources joined in m1, one riser between them
    s1, s2 = n["xm1"]["s"], n["xm2"]["s"]
    rect(top, "m1", s1.left, s1.bottom, s2.right, s1.top)
    xt = (n["xm1"]["d"].right + n["xm2"]["g"].left) / 2 - RISER_W / 2
    riser("TAIL", xt, s1.center().y - 0.16)
    via1(xt + RISER_W / 2, s1.center().y)
    # NS: xne's drain bar right into the gap, down to xni's source bar
    de, sn = n["xne"]["d"], n["xni"]["s"]
    xs = (de.right + n["xni"]["g"].left) / 2 - RISER_W / 2
    rect(top, "m2", de.left, de.bottom, xs + RISER_W, de.top)
    rect(top, "m2", xs, sn.center().y - 0.16, xs + RISER_W, de.top)
    rect(top, "m1", xs - 0.1, sn.bottom, sn.right, sn.top)
    via1(xs + RISER_W / 2, sn.center().y)

    # PMOS ROW (mirrored: terminals face down to the tracks)
    flip = db.DTrans(db.DTrans.M0, db.DVector(0, 2 * YP))                  # y -> 2 YP - y
    x, p = 1.2, {}
    for name, kind, w, l, *_ in PROW:
        p[name] = mos_flipped(top, kind, x, YP, w, l, flip)
        x += l + 0.58 + DEVICE_GAP
    prail = p["xm3"]["b"]
    rect(top, "m1", prail.left, prail.bottom, p["xmsb"]["b"].right, prail.top)   # VDD rail over the n-taps
    rect(top, "nwell", prail.left - 0.2, YP - max(r[2] for r in PROW) - 0.2,
         p["xmsb"]["b"].right + 0.2, prail.top + 0.2)                        # one well for the row
    for name, kind, w, l, drain, gate, source in PROW:
        dev = p[name]
        g, d, s = dev["g"], dev["d"], dev["s"]
        if source == "VDD":
            rect(top, "m1", s.left, s.bottom, s.right, dev["b"].top)
        riser(drain, d.left, d.top)
        if gate:
            riser(gate, g.left, g.center().y + 0.16)
            via1(g.left + RISER_W / 2, g.center().y)
        else:
            rect(top, "m1", d.left + 0.015, g.bottom, d.right - 0.03, g.top + 0.2)
            rect(top, "m1", g.right - 0.1, g.bottom, d.right - 0.03, g.top)
    # IPH: xmsa and xmsb sources joined in m1, one riser between them
    sa, sb = p["xmsa"]["s"], p["xmsb"]["s"]
    rect(top, "m1", sa.left, sa.bottom, sb.right, sa.top)
    xi = (p["xmsa"]["d"].right + p["xmsb"]["g"].left) / 2 - RISER_W / 2
    riser("IPH", xi, sa.center().y + 0.16)
    via1(xi + RISER_W / 2, sa.center().y)

    # Q3: the kit's pnp right of the NMOS row; collector ring and base ring to the VSS rail in m1
    xq = nmos_right + 2.0
    q = pnp(top, xq, 0.0)
    rect(top, "m1", nmos_right - 0.5, rail.bottom, xq + 1.305, rail.top)
    rect(top, "m1", xq + 0.13, rail.bottom, xq + 0.6, q["c"].top)            # over the collector ring
    rect(top, "m1", xq + 0.945, rail.bottom, xq + 1.305, q["b"].top)         # up to the base bar

    # LADDER: E3 at unit 0's left end, VON at the joint of units 1 and 2, IX at unit 6's right end
    xa = xq + 6.7 + 2.0
    lad = res_array(top, xa, 0.0, 4, 254, 7, series=True)
    u = lad["units"]
    e3 = u[0]["a"]
    e = q["e"]                                                              # E3: m2 from the emitter to unit 0
    rect(top, "via", e.center().x - 0.075, e.center().y - 0.075, e.center().x + 0.075, e.center().y + 0.075)
    rect(top, "m2", e.center().x - 0.3, e.center().y - 0.3, e.center().x + 0.3, e3.center().y + 0.3)
    rect(top, "m2", e.center().x - 0.3, e3.center().y - 0.3, e3.right, e3.center().y + 0.3)
    via1(e3.center().x, e3.center().y)
    von = u[1]["a"] + u[2]["a"]
    riser("VON", von.center().x - RISER_W / 2, von.center().y - 0.16)
    via1(von.center().x, von.center().y)
    ix = u[6]["b"]
    riser("IX", ix.center().x - RISER_W / 2, ix.center().y + 0.16)
    via1(ix.center().x, ix.center().y)

    # TRACKS, and the ports on them at the block's left edge
    ports = ["VP", "IT", "OK", "IPH", "IX", "VON", "OTP"]
    for net in CMP_TRACKS:
        xs = reach[net] + ([0.25] if net in ports else [])
        box = rect(top, "m3", min(xs) - 0.25, ty[net] - 0.25, max(xs) + 0.25, ty[net] + 0.25)
        if net in ports:
            port(top, "m3", db.DBox(box.left, box.bottom, box.left + 0.5, box.top), net)
    port(top, "m1", db.DBox(rail.left, rail.bottom, rail.left + 1, rail.top), "VSS")
    port(top, "m1", db.DBox(prail.left, prail.bottom, prail.left + 1, prail.top), "VDD")
    return top


def mos_flipped(cell, kind, x, y, w, l, trans):
    """mos() drawn facing up with its diffusion bottom at y, then mirrored by trans into cell;
    returns its terminals transformed"""
    lay = cell.layout()
    tmp = lay.create_cell("otp_cmp_flip")
    dev = mos(tmp, kind, x, y, w, l)
    tmp.transform(trans)
    cell.copy_shapes(tmp)
    lay.delete_cell(tmp.cell_index())
    return {k: trans * v for k, v in dev.items()}


def main():
    write(*clamp_amp())
    for draw in (draw_ptat, draw_otp_cmp):
        lay = db.Layout()
        lay.dbu = 0.001
        write(lay, draw(lay))


if __name__ == "__main__":
    main()
