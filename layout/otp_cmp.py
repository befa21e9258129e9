import klayout.db as db

from shapes import *


# OTP_CMP CELL
# Floorplan: the device block at the left, the ladder to its right (11 generic_po units stacked
# between two dummies, the ladder top IX at the bottom beside the input pair), Q3 beyond the ladder's
# far end under the VSS rail that runs along the top. The block has two tiers, each a row facing up,
# m3 tracks, and a mirrored row: analog NMOS and PMOS below, logic PMOS and NMOS above, with one
# n-well over both PMOS rows. O1, OTP and OTPB go between the tiers on m4.

X0 = 1.8                   # left edge of the rows; the VSS spine is at 0-1
YNA = 1.6                  # analog NMOS diffusion bottoms
YPA = 30.9                 # analog PMOS diffusion tops (mirrored)
YPL = YPA + 3.4            # logic PMOS diffusion bottoms: the two tap rows' nsdm clear 0.38
RAIL = 59.6                # VSS rail along the top, 1 um tall
YNL = RAIL - 0.9           # logic NMOS diffusion tops (mirrored): taps in the rail, source bars 0.2 clear
PITCH = 0.8                # m3 tracks 0.5 wide
ANALOG_TRACKS = ["IT", "TAIL", "VP", "IX", "D1", "O1", "OTPB", "OTP", "IPH", "IXH", "VON"]
# The logic rows share most nets, so each row has its own band of tracks (PMOS low, NMOS high)
# and their risers never meet; m4 joins a net's two tracks, and the links to the analog tier.
PMOS_TRACKS = ["O1", "DEC", "DECB", "Q", "QB", "OTPB", "OTP"]
NMOS_TRACKS = ["O1", "DEC", "DECB", "Q", "QB", "OTPB", "OTP", "OK", "RST"]
LINKS = {"O1": 5.0, "OTPB": 5.8, "OTP": 6.6, "DEC": 7.4, "DECB": 8.2, "Q": 9.0, "QB": 9.8}   # m4 at x
WELL_MARGIN = 3.2          # n-well beyond the loads and the steering pair

# Rows, left to right: (name, kind, w, l, drain, gate, source). A dummy has no name and every
# terminal on its tap; a diode has no gate; a source of None is wired by the caller.
ANALOG_N = [("xmb", "nfet_01v8", 2, 4, "IT", None, "VSS"),
            ("xmt", "nfet_01v8", 2, 4, "TAIL", "IT", "VSS"),
            (None, "nfet_01v8_lvt", 10, 2, None, None, None),
            ("xm2", "nfet_01v8_lvt", 10, 2, "O1", "VP", None),
            ("xm1", "nfet_01v8_lvt", 10, 2, "D1", "IX", None),
            (None, "nfet_01v8_lvt", 10, 2, None, None, None)]
ANALOG_P = [(None, "pfet_01v8", 4, 4, None, None, None),
            ("xm3", "pfet_01v8", 4, 4, "D1", None, "VDD"),
            ("xm4", "pfet_01v8", 4, 4, "O1", "D1", "VDD"),
            (None, "pfet_01v8", 4, 4, None, None, None),
            ("xmsa", "pfet_01v8_lvt", 8, 0.5, "IXH", "OTP", None),
            ("xmsb", "pfet_01v8_lvt", 8, 0.5, "VON", "OTPB", None)]
LOGIC_P = [("xpi", "pfet_01v8", 1, 2, "DEC", "O1", "VDD"),
           ("xpd", "pfet_01v8", 2, 0.15, "DECB", "DEC", "VDD"),
           ("xkp1", "pfet_01v8", 0.42, 1, "Q", "QB", "VDD"),
           ("xkp2", "pfet_01v8", 0.42, 1, "QB", "Q", "VDD"),
           ("xpo", "pfet_01v8", 2, 0.15, "OTPB", "Q", "VDD"),
           ("xpb", "pfet_01v8", 4, 0.5, "OTP", "OTPB", "VDD")]
LOGIC_N = [("xni", "nfet_01v8", 1, 4, "DEC", "O1", "VSS"),
           ("xnd", "nfet_01v8", 1, 0.15, "DECB", "DEC", "VSS"),
           ("xkn1", "nfet_01v8", 0.42, 1, "Q", "QB", "VSS"),
           ("xkn2", "nfet_01v8", 0.42, 1, "QB", "Q", "VSS"),
           ("xns2", "nfet_01v8", 1, 0.15, None, "DEC", "VSS"),    # drain NS: bridged to xns1
           ("xns1", "nfet_01v8", 1, 0.15, "QB", "OK", None),
           ("xnc2", "nfet_01v8", 1, 0.15, None, "DECB", "VSS"),   # drain NC: bridged to xnc1
           ("xnc1", "nfet_01v8", 1, 0.15, "Q", "OK", None),
           ("xnr", "nfet_01v8", 1, 0.15, "Q", "RST", "VSS"),
           ("xno", "nfet_01v8", 1, 0.15, "OTPB", "Q", "VSS"),
           ("xnb", "nfet_01v8", 2, 0.5, "OTP", "OTPB", "VSS")]

# LADDER: units in path order E3, Ron 1-3, VON, Rth 1-8, IX; unit k at position 10 - k from the bottom
RW, RL = 4, 254
R_PITCH = RW + 0.6
UNITS = 11
RON = 3


def draw_otp_cmp(layout):
    cell = layout.create_cell("otp_cmp")

    # ANALOG TIER
    an = _row(cell, ANALOG_N, X0, YNA, 1.2)
    ap = _row(cell, ANALOG_P, X0, YPA, 1.2, flip=True)
    y = YNA + 10 + 0.8 + 0.85
    analog = _tier(cell, an + ap, {net: y + k * PITCH for k, net in enumerate(ANALOG_TRACKS)})
    dev = {t["name"]: t for t in an + ap if t["name"]}
    _source_pair(cell, dev["xm2"], dev["xm1"], "TAIL", analog)
    _source_pair(cell, dev["xmsa"], dev["xmsb"], "IPH", analog)
    rect(cell, "lvtn", an[2]["diff"].left - 0.18, YNA - 0.18, an[5]["diff"].right + 0.18, YNA + 10.18)

    # LOGIC TIER
    lp = _row(cell, LOGIC_P, X0, YPL, 1.0)
    ln = _row(cell, LOGIC_N, X0, YNL, 1.0, flip=True)
    y = YPL + 4 + 0.8 + 0.85
    pband = _tier(cell, lp, {net: y + k * PITCH for k, net in enumerate(PMOS_TRACKS)})
    y = YNL - 2 - 0.8 - 0.85 - (len(NMOS_TRACKS) - 1) * PITCH
    nband = _tier(cell, ln, {net: y + k * PITCH for k, net in enumerate(NMOS_TRACKS)})
    dev.update({t["name"]: t for t in lp + ln})
    for stack, top in (("xns2", "xns1"), ("xnc2", "xnc1")):             # NS and NC in m1
        a, b = dev[stack], dev[top]
        _local(cell, a, "m1", a["sx"] + 0.015, 0.25, b["x"] - a["x"] + 0.275, 0.75)

    # SUPPLIES: one n-well over both PMOS rows, VDD taps joined, VSS rails on a spine at the left
    right = ap[-1]["diff"].right
    rect(cell, "nwell", X0 - 0.2, YPA - 8 - WELL_MARGIN, right + WELL_MARGIN, YPL + 4.2)
    vdd = rect(cell, "m1", X0, YPA + 0.94, right, YPL - 0.94)
    vss = rect(cell, "m1", 0, YNA - 1.35, an[-1]["diff"].right, YNA - 0.94)
    rect(cell, "m1", 0, vss.bottom, 1.0, RAIL + 1.0)

    # LADDER AND Q3
    xcol = right + 1.0                                                  # IX gate tap, IXH, VON, joints
    cols = dict(IX=xcol, IXH=xcol + 0.8, VON=xcol + 1.6, left=xcol + 2.6)
    lad = _ladder(cell, cols["left"] + 0.9 + 0.45, 0.0, cols["left"])
    q = _q3(cell, lad)
    rect(cell, "m1", 0, RAIL, q["box"].right, RAIL + 1.0)

    # LADDER TOP: the pair's gate tap leaves Rth 8's head on its own m1, so no current flows between
    # the head and the gate; Ih and the port take the 2 x 2 via
    pos, yc = lad["pos"], lad["yc"]
    head = pos[0]["a"]
    tap = rect(cell, "m1", cols["IX"] - 0.25, head.bottom, head.right, head.bottom + 0.4)
    rect(cell, "via", cols["IX"] - 0.075, tap.center().y - 0.075, cols["IX"] + 0.075, tap.center().y + 0.075)
    _column(cell, cols["IX"], tap.bottom, analog["y"]["IX"])
    rect(cell, "m2", cols["IXH"] - 0.25, yc(0) - 0.25, cols["left"], yc(0) + 0.25)
    _column(cell, cols["IXH"], yc(0) - 0.25, analog["y"]["IXH"])
    rect(cell, "m2", cols["VON"] - 0.25, yc(UNITS - 1 - RON) - 0.25, cols["left"], yc(UNITS - 1 - RON) + 0.25)
    von = _column(cell, cols["VON"], yc(UNITS - 1 - RON) + 0.25, analog["y"]["VON"])
    for net in ("IX", "IXH", "VON"):
        analog["reach"][net].append(cols[net])

    # TRACKS, LINKS AND PORTS
    for net, x in LINKS.items():
        tiers = [t for t in (analog, pband, nband) if net in t["y"]]
        for tier in tiers:
            via(cell, x, tier["y"][net], "m3", "m4")
            tier["reach"][net].append(x)
        rect(cell, "m4", x - 0.25, tiers[0]["y"][net] - 0.25, x + 0.25, tiers[-1]["y"][net] + 0.25)
    for tier, ports in ((analog, ["VP", "IT", "IPH"]), (pband, []), (nband, ["OK", "RST", "OTP"])):
        for net, xs in tier["reach"].items():
            if net in ports:
                xs = xs + [0.25]
            box = rect(cell, "m3", min(xs) - 0.25, tier["y"][net] - 0.25, max(xs) + 0.25, tier["y"][net] + 0.25)
            if net in ports:
                port(cell, "m3", db.DBox(box.left, box.bottom, box.left + 0.5, box.top), net)
    port(cell, "m2", lad["ix"], "IX")
    port(cell, "m2", db.DBox(von.left, von.top - 1.0, von.right, von.top - 0.5), "VON")
    port(cell, "m1", db.DBox(vdd.left, vdd.bottom, vdd.left + 1.0, vdd.top), "VDD")
    port(cell, "m1", db.DBox(0, vss.bottom, 1.0, vss.top), "VSS")

    # MATCHING REPORT
    matched(cell, "pair", [dev["xm1"]["diff"], dev["xm2"]["diff"]])
    matched(cell, "loads", [dev["xm3"]["diff"], dev["xm4"]["diff"]])
    matched(cell, "steering", [dev["xmsa"]["diff"], dev["xmsb"]["diff"]])
    units = [pos[UNITS - 1 - k]["box"] for k in range(UNITS)]
    matched(cell, "Ron", units[:RON], lad["vias"][:RON])
    matched(cell, "Rth", units[RON:], lad["vias"][RON:])
    return cell


# ROWS
def _row(cell, specs, x, y, gap, flip=False):
    """mos() devices left to right from x, their diffusions up from y (flip: down from y); each
    dict gains its spec, position and diffusion box"""
    row = []
    for name, kind, w, l, drain, gate, source in specs:
        t = mos(cell, kind, x, y, w, l, flip=flip)
        dx = l + 2 * SD
        t.update(name=name, x=x, y=y, w=w, l=l, dx=dx, sx=l + SD, flip=flip, drain=drain, gate=gate,
                 source=source, diff=dbox(x, y, x + dx, y - w if flip else y + w))
        row.append(t)
        x += dx + gap
    return row


def _local(cell, t, layer, x1, y1, x2, y2):
    """a box in a device's own frame: x from its diffusion's left edge, y from its tap-side edge
    towards its gate"""
    f = -1 if t["flip"] else 1
    return rect(cell, layer, t["x"] + x1, t["y"] + f * y1, t["x"] + x2, t["y"] + f * y2)


def _tier(cell, devices, ty):
    """wires every device of a tier to its m3 tracks (ty: net to track centre) with m2 risers;
    returns y (ty), reach (net: x of every via2 on its track), riser and via1"""
    reach = {net: [] for net in ty}

    def riser(t, net, xc, width, y0):
        f = -1 if t["flip"] else 1
        x, y0, y = snap(t["x"] + xc), t["y"] + f * y0, ty[net]
        rect(cell, "m2", x - width / 2, min(y0, y - 0.25), x + width / 2, max(y0, y + 0.25))
        rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        reach[net].append(x)

    def via1(t, xc, y):
        f = -1 if t["flip"] else 1
        x, y = snap(t["x"] + xc), t["y"] + f * y
        rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    for t in devices:
        w, l, dx, sx = t["w"], t["l"], t["dx"], t["sx"]
        if t["name"] is None:                                           # dummy: one m1 plate
            _local(cell, t, "m1", 0, -1.35, dx, w + 0.8)
            continue
        if t["source"] in ("VDD", "VSS"):
            _local(cell, t, "m1", 0.015, -1.35, 0.275, -0.2)
        if t["drain"]:
            riser(t, t["drain"], sx + 0.145, 0.32, w - 0.36)
        if t["gate"] is None:                                           # diode: drain strip to gate bar
            _local(cell, t, "m1", sx, w + 0.1, sx + 0.275, w + 0.8)
            _local(cell, t, "m1", sx - 0.1, w + 0.3, sx + 0.275, w + 0.8)
        elif l >= 0.8:                                                  # riser over the gate
            via1(t, SD + l / 2, w + 0.55)
            riser(t, t["gate"], SD + l / 2, 0.3, w + 0.39)
        else:                                                           # short gate: riser over the source
            _local(cell, t, "m1", -0.06, w + 0.3, SD + l / 2, w + 0.8)
            via1(t, 0.1, w + 0.55)
            riser(t, t["gate"], 0.1, 0.28, w + 0.39)
    return dict(y=ty, reach=reach, riser=riser, via1=via1)


def _source_pair(cell, a, b, net, tier):
    """joins two neighbours' source bars in m1 and takes them to their track on a riser in the gap"""
    _local(cell, a, "m1", 0.015, -0.7, b["x"] - a["x"] + 0.275, -0.2)
    xc = (a["dx"] + b["x"] - a["x"]) / 2
    tier["via1"](a, xc, -0.45)
    tier["riser"](a, net, xc, 0.3, -0.61)


def _column(cell, x, y0, yt):
    """an m2 column 0.5 wide at x from y0 to the track at yt, with its via2"""
    rect(cell, "via2", x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
    return rect(cell, "m2", x - 0.25, min(y0, yt - 0.25), x + 0.25, max(y0, yt + 0.25))


# LADDER
def _ladder(cell, x, y, xl):
    """the 11 units and two dummies stacked upwards from y, the bodies from x; every unit end leaves
    through its own 2 x 2 via1 to an m2 column (xl at the left, the same distance out at the right),
    so every unit has the same cuts on its path. Returns pos (res_po dicts by position), yc, vias
    (cuts on each unit's path, in path order), ix (the pad at the ladder top) and e3 (the pad at
    Ron 1's right end)."""
    res_po(cell, x, y, RW, RL, dummy=True)
    pos = [res_po(cell, x, y + (p + 1) * R_PITCH, RW, RL) for p in range(UNITS)]
    res_po(cell, x, y + (UNITS + 1) * R_PITCH, RW, RL, dummy=True)
    xr = pos[0]["b"].right + (pos[0]["a"].left - xl)
    column = dict(a=xl, b=xr)
    vias = [0] * UNITS

    def yc(p):
        return y + (p + 1) * R_PITCH + RW / 2

    def stub(k, end):
        p, head, xc = UNITS - 1 - k, pos[UNITS - 1 - k][end], column[end]
        rect(cell, "m1", min(head.left, xc - 0.25), yc(p) - 0.25, max(head.right, xc + 0.25), yc(p) + 0.25)
        vias[k] += quad_via(cell, xc, yc(p))
        return db.DBox(xc - 0.35, yc(p) - 0.35, xc + 0.35, yc(p) + 0.35)

    # unit k runs right to left for k even: joints at the left after even units, at the right after odd
    for k in range(UNITS - 1):
        end = "a" if k % 2 == 0 else "b"
        stub(k, end)
        stub(k + 1, end)
        xc = column[end]
        rect(cell, "m2", xc - 0.25, yc(UNITS - 2 - k) - 0.25, xc + 0.25, yc(UNITS - 1 - k) + 0.25)
    e3 = stub(0, "b")
    ix = stub(UNITS - 1, "a")
    return dict(pos=pos, yc=yc, vias=vias, ix=ix, e3=e3)


def _q3(cell, lad):
    """the kit's pnp beyond the right column, its emitter level with Ron 1's right end; base and
    collector strapped up to the VSS rail"""
    e3 = lad["e3"]
    x = e3.right + 0.65
    q = pnp(cell, x, e3.center().y - 3.35)
    e = q["e"].center()
    quad_via(cell, e.x, e.y)
    rect(cell, "m2", e3.left, e3.bottom, e.x + 0.35, e3.top)
    rect(cell, "m1", q["c"].left, q["c"].bottom, q["c"].right, RAIL + 0.1)
    rect(cell, "m1", x + 0.945, q["b"].bottom, x + 1.305, RAIL + 0.1)
    return q


if __name__ == "__main__":
    layout = new_layout()
    write(layout, draw_otp_cmp(layout))
