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
def new_layout():
    lay = db.Layout()
    lay.dbu = 0.001
    return lay


def new(name):
    lay = new_layout()
    return lay, lay.create_cell(name)


def write(lay, cell):
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    lay.write(os.path.join(ROOT, "build/gds", cell.name + ".gds"))


# MATCHING REPORT
def well_distance(cell, box):
    """distance in um from a DBox to the nearest n-well edge in the cell and its subcells (0 where an
    edge touches or crosses the box)"""
    layout = cell.layout()
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*L["nwell"])))
    wells.merge()
    b = box.to_itype(layout.dbu)
    best = None
    for e in wells.edges().each():
        x1, x2 = sorted((e.p1.x, e.p2.x))
        y1, y2 = sorted((e.p1.y, e.p2.y))
        dx = max(x1 - b.right, b.left - x2, 0)
        dy = max(y1 - b.top, b.bottom - y2, 0)
        d = math.hypot(dx, dy)
        best = d if best is None else min(best, d)
    if best is None:
        raise ValueError(f"{cell.name}: no n-well")
    return best * layout.dbu


def matched(cell, group, boxes, vias=None):
    """print a matched group's distance to the nearest n-well edge and, for resistor units, the via
    count on each unit's path; returns the distance"""
    distance = min(well_distance(cell, box) for box in boxes)
    line = f"matched {cell.name} {group}: well {distance:.2f} um"
    if vias is not None:
        line += " vias " + " ".join(str(v) for v in vias)
    print(line)
    return distance


def quad_via(cell, x, y, cut="via"):
    """2 x 2 cuts of via (m1 to m2, 0.7 um pads) or via2 (m2 to m3, 0.8 um pads) centred on (x, y);
    returns the cut count"""
    half, lo, hi = (0.35, "m1", "m2") if cut == "via" else (0.4, "m2", "m3")
    box = rect(cell, lo, x - half, y - half, x + half, y + half)
    rect(cell, hi, box.left, box.bottom, box.right, box.top)
    count, _ = cuts(cell, cut, box, ENC[cut])
    return count
