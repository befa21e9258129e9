import klayout.db as db

from shapes import *


# PTAT CELL
# Floorplan, in um, origin at the lower left of the pnp array:
#   - 7 x 7 pnp units at the lower left: Q1 in the centre, the 24 Q2 units round it, a ring of dummies
#     (emitter on base and collector, VSS) outside; bases and collectors on an m1 mesh (VSS), Q2's
#     emitters on an m2 grid (E2), Q1's emitter up on m3 (VA).
#   - 5 x 11 PMOS units (8/11) at the lower right: three active rows between two dummy rows, each row
#     with a dummy at both ends. Drains go down on m2 to m3 tracks inside each row, and the tracks to
#     m2 columns at the right (the ports).
#   - the start-up leg and detector: the 1/20 chain and the detector pair in one row under the PMOS array,
#     the small devices between the pnp array and the PMOS array; their nets run on m3 tracks in a band
#     between that row and the PMOS array.
#   - R1 and Rp above everything: 23 generic_po units in one interdigitated row with a dummy each side.
# Nets cross only on different metals; every joint is a via at a crossing of a wire and a track.

# PNP ARRAY
PP = 6.44      # unit pitch: neighbours share their collector rings (core.pnp)
NQ = 7        # 5 x 5 units and a ring of dummies

# PMOS ARRAY: unit 8/11, slots -1 and 9 are dummies; A VA, B VB, C VP, H IPH, L IPL, T IPT, D IPD, P IPB,
# E IPE, S1 and S2 the series pair (xms1 on IPS, xms2 on MS). Point-symmetric about the centre H: A, B, C,
# H and L share the centroid, and each bias pair is mirrored through it.
GRID = [["T", "D", "B", "H", "A", "L", "C", "P", "E"],
        ["S1", "C", "A", "B", "H", "B", "A", "C", "S2"],
        ["E", "P", "C", "L", "A", "H", "B", "D", "T"]]
DRAIN = dict(A="VA", B="VB", C="VP", H="IPH", L="IPL", T="IPT", D="IPD", P="IPB", E="IPE", S1="IPS", S2="MS")
PTAT_TRACKS = ["VA", "VB", "VP", "IPH", "IPL", "IPT", "IPD", "IPB", "IPE", "IPS", "MS"]   # m3 tracks, bottom up
COLUMNS = PTAT_TRACKS[:-1]                                                                # m2 columns at the right: ports
MATCHED = ["VA", "VB", "VP", "IPH", "IPL"]
UNIT_W, UNIT_L = 8, 11
GAP_X = 1.0    # between units: psdm and nsdm 0.38 apart
ROW_Y = 11.2   # row pitch: tap 0.5 clear of the gate bar below
TW = 0.4       # m3 tracks and m2 columns: one via2 with 0.1 round it
TRACK_PITCH = 0.75      # track pitch inside a row; a row holds only its own nets' tracks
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
    r = _res_row(cell, 14.0, m["top"] + 4.5, q["e2"].left + 0.5)
    _join(cell, q, m, s, r)

    # MATCHING REPORT
    for net in MATCHED:
        matched(cell, net, m["units"][net])
    for group, places in (("R1", R1_POS), ("Rp", RP_POS)):
        matched(cell, group, [r["pos"][p]["box"] for p in places], r["vias"][group])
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
    """returns cols (net: x of its m2 column), vg (x of the m2 column over slot 0, y of the top active
    row's gate bar), vdd (m1 riser at the right), taps (m1 strips of all rows, the bottom dummy row's
    first), rows (per active row: net: track y, and the nets it holds), units (net: diffusion boxes),
    top (the array's top edge) and right"""
    pitch = UNIT_L + 2 * SD + GAP_X
    blank = [None] * len(GRID[0])
    # a dummy row below and above keeps every active unit 11 um inside the n-well (well proximity)
    plan = [blank] + GRID + [blank]
    right = x0 + (len(GRID[0]) + 2) * pitch
    rows, taps, units = [], [], {}
    for r, names in enumerate(plan):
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
            else:
                units.setdefault(DRAIN[name], []).append(db.DBox(x, y, x + pitch - GAP_X, y + UNIT_W))
            row[c] = (name, t)
        b = row[0][1]["b"]
        taps.append(rect(cell, "m1", x0, b.bottom, right, b.top))
        if names is not blank:
            rows.append((y, row))
    # one n-well; tap strips joined up the right side (VDD)
    top_row = y0 + (len(plan) - 1) * ROW_Y
    rect(cell, "nwell", x0 - 0.2, y0 - 1.55, right - GAP_X + 0.2, top_row + UNIT_W + 0.2)
    vdd = rect(cell, "m1", right - 0.6, taps[0].bottom, right, taps[-1].top)
    # gates: one m1 bar along each active row, and an m2 column over slot 0 (VG)
    gx = None
    for y, row in rows:
        g0, g1 = row[0][1]["g"], row[len(GRID[0]) - 1][1]["g"]
        rect(cell, "m1", g0.left, g0.bottom, g1.right, g0.top)
        gx = g0.left + 0.8
        _v1(cell, gx, g0.center().y)
    gtop = rows[-1][1][0][1]["g"].center().y
    # drains: m2 down to the row's track, the tracks out to the columns
    cols = {net: right + 0.8 + k * CP for k, net in enumerate(COLUMNS)}
    for r, (y, row) in enumerate(rows):
        held = {DRAIN[name] for name, t in row.values() if name is not None}
        ty = {net: y + 0.45 + TRACK_PITCH * k for k, net in enumerate(n for n in PTAT_TRACKS if n in held)}
        span = {}
        for c, (name, t) in row.items():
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
    return dict(cols=cols, vg=(gx, gtop), vdd=vdd, taps=taps, rows=rows, units=units,
                top=top_row + UNIT_W + 0.8, right=right)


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
    band["VSS"] -= 0.3                                                   # room for Rp's 2 x 2 via2 pads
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
    quad_via(cell, xv, vss.center().y, "via")
    rect(cell, "m2", xv - 0.25, band["VSS"], xv + 0.25, vss.center().y)
    quad_via(cell, xv, band["VSS"], "via2")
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
def _res_row(cell, x, y, xe):
    """23 units and two dummies stacked upwards from y; returns the ends each net leaves by (m2 columns),
    vias (R1 and Rp: via1 cuts on each unit's path, in unit order) and box. VP enters Rp at position 0's
    right end and the string leaves to VSS at 22's right end; R1 runs from VB (5, right) to E2 (17, left,
    a via at xe on E2's m2 spine)."""
    pos = {}
    res_po(cell, x, y, RW, RL, dummy=True)
    for p in range(23):
        pos[p] = res_po(cell, x, y + (p + 1) * R_PITCH, RW, RL)
    top = res_po(cell, x, y + 24 * R_PITCH, RW, RL, dummy=True)
    ca = pos[0]["a"].left            # left heads' m1
    cb = pos[0]["b"].right           # right heads' m1
    col = dict(left_near=ca - 0.9, left_far=ca - 1.9, right_near=cb + 0.9, right_far=cb + 1.9,
               VP=cb + 2.9, VB=cb + 3.9, VSS=cb + 4.9, E2=xe)
    cuts_on = {p: 0 for p in pos}

    def yc(p):
        return y + (p + 1) * R_PITCH + RW / 2

    # Neighbours are not joined in m1: every unit end leaves through its own 2 x 2 via1 to an m2 column,
    # so every unit has the same cuts and much the same metal on its path.
    def link(p1, p2, end):
        r1 = p1 in R1_POS                                                # R1's jumps lie outside Rp's
        xc = col[("left_" if end == "a" else "right_") + ("far" if r1 else "near")]
        for p in (p1, p2):
            cuts_on[p] += _stub(cell, pos[p][end], xc, yc(p))
        rect(cell, "m2", xc - 0.25, yc(min(p1, p2)) - 0.25, xc + 0.25, yc(max(p1, p2)) + 0.25)

    # Rp: unit k enters at b (k even) or a (k odd) and leaves at the other end
    for k in range(len(RP_POS) - 1):
        link(RP_POS[k], RP_POS[k + 1], "a" if k % 2 == 0 else "b")
    # R1: 5 (b to a), 11 (a to b), 17 (b to a)
    link(5, 11, "a")
    link(11, 17, "b")
    ends = {}
    for net, p, end in (("VP", 0, "b"), ("VB", 5, "b"), ("VSS", 22, "b"), ("E2", 17, "a")):
        cuts_on[p] += _stub(cell, pos[p][end], col[net], yc(p))
        ends[net] = (col[net], yc(p))
    vias = dict(R1=[cuts_on[p] for p in R1_POS], Rp=[cuts_on[p] for p in RP_POS])
    return dict(ends=ends, pos=pos, yc=yc, vias=vias, box=db.DBox(x - 0.45, y, x + RL + 0.45, top["box"].top),
                n=pos[0]["n"])


def _stub(cell, head, xc, y):
    """m1 from a resistor head out to a 2 x 2 via1 at (xc, y); returns the cut count"""
    rect(cell, "m1", min(head.left, xc - 0.25), y - 0.25, max(head.right, xc + 0.25), y + 0.25)
    return quad_via(cell, xc, y, "via")


# JOINS BETWEEN THE BLOCKS, AND PORTS
def _join(cell, q, m, s, r):
    cols, band, span = m["cols"], s["band"], s["span"]
    # channel between the arrays and the resistor row: VA from Q1, VB and VP from the resistor ends
    # (VA's track is 1 um wide: Q1's current crosses the cell on it)
    ch = m["top"] + 1.5
    chan = dict(VA=ch, VB=ch + 1.4, VP=ch + 2.6)
    va = q["va"]
    rise = rect(cell, "m3", va.center().x - 1.0, va.center().y, va.center().x + 1.0, chan["VA"] + 0.5)
    rect(cell, "m3", va.center().x - 1.0, chan["VA"] - 0.5, cols["VA"] + 0.2, chan["VA"] + 0.5)
    _col(cell, cols["VA"], band["VA"], chan["VA"])
    _v2(cell, cols["VA"], chan["VA"])
    for net in ("VB", "VP"):
        xr, yr = r["ends"][net]
        rect(cell, "m3", cols[net] - 0.2, chan[net] - TW / 2, xr + 0.2, chan[net] + TW / 2)
        _col(cell, cols[net], m["rows"][0][0][net], chan[net])
        quad_via(cell, cols[net], chan[net], "via2")
        rect(cell, "m2", xr - 0.25, chan[net] - 0.2, xr + 0.25, yr)
        quad_via(cell, xr, chan[net], "via2")
    # E2: the pnp array's m2 spine up to R1's left end
    xe, ye = r["ends"]["E2"]
    e2 = q["e2"]
    rect(cell, "m2", e2.left, e2.top - 1.0, e2.left + 2.0, ye + 0.35)      # 2 um: in series with R1
    # VSS: the resistor string's end down the right side to the band, and on to the island and the pnp
    xv, yv = r["ends"]["VSS"]
    rect(cell, "m2", xv - 0.25, band["VSS"] - 0.2, xv + 0.25, yv)
    quad_via(cell, xv, band["VSS"], "via2")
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


if __name__ == "__main__":
    layout = new_layout()
    write(layout, draw_ptat(layout))
