import klayout.db as db

from shapes import *


# OTP_CMP CELL
# Floorplan: the device block at the left, the ladder to its right (11 generic_po units stacked
# between two dummies, the ladder top IX at the bottom beside the input pair), Q3 beyond the ladder's
# far end under the VSS rail that runs along the top. The block has two tiers, each a row facing up,
# m3 tracks, and a mirrored row: analog NMOS and PMOS below, logic PMOS and NMOS above, with one
# n-well over both PMOS rows. O1, OTP and OTPB go between the tiers on m4.
# Above the rail, the trim tier sits at the left: an NMOS row with its taps in the rail (trim latch,
# output gate, trim-mode hold, then each bit's local inverter and switches), an NMOS band, a PMOS
# band, a mirrored PMOS row, a VDD strip and a row for the hold's two long PMOS above it. The DAC
# array sits at the right. Its bottom row's tracks are the bus, which runs left through the trim
# tier's NMOS row to the switches; m4 over the left dummies joins the other rows' tracks to it.

X0 = 1.8                   # left edge of the rows; the VSS spine is at 0-1
YNA = 1.6                  # analog NMOS diffusion bottoms
YPA = 30.9                 # analog PMOS diffusion tops (mirrored)
YPL = YPA + 3.4            # logic PMOS diffusion bottoms: the two tap rows' nsdm clear 0.38
RAIL = 59.6                # VSS rail along the top, 1.2 um tall
YNL = RAIL - 0.9           # logic NMOS diffusion tops (mirrored): taps in the rail, source bars 0.2 clear
YT = RAIL + 2.1            # trim row and DAC row 0 bottoms: taps 0.3 over the logic taps, in the rail
PITCH = 0.8                # m3 tracks 0.5 wide
ANALOG_TRACKS = ["IT", "TAIL", "VP", "IX", "D1", "O1", "OTPB", "OTP", "IPH", "IXH", "VON"]
# The logic rows share most nets, so each row has its own band of tracks (PMOS low, NMOS high)
# and their risers never meet; m4 joins a net's two tracks, and the links to the analog tier.
PMOS_TRACKS = ["O1", "DEC", "DECB", "Q", "QB", "OTPB", "OTP"]
NMOS_TRACKS = ["O1", "DEC", "DECB", "Q", "QB", "OTPB", "OTP", "OK", "RST", "TMR", "LDA"]
TD = [f"TD{k}" for k in range(5)]
TDB = [f"TDB{k}" for k in range(5)]
# Trim bands, bottom up; the nets of one entry share a track, the trim logic's at the left and the
# switches' at the right, and each bit's TD and TDB stay inside that bit's columns.
TRIM_N_TRACKS = [["TM"], ["TMB"], ["TGO", "IXH"], ["TCLR"] + TD, ["TCL"] + TDB, ["QT", "VDD"], ["QTB"],
                 ["DEC"], ["OK"], ["RST"], ["OTPB"], ["Q"], ["TMD"], ["TMH"], ["TMR"]]
TRIM_P_TRACKS = [["TM"], ["TMB"], ["TCLR"] + TD, ["TGO"] + TDB, ["TCL"], ["QT"], ["QTB"], ["AP"],
                 ["OTPB"], ["Q"], ["TMD"], ["TMH"], ["TMR"]]
LINKS = {"O1": 5.0, "OTPB": 5.8, "OTP": 6.6, "DEC": 7.4, "DECB": 8.2, "Q": 9.0, "QB": 9.8,    # m4 at x
         "OK": 10.6, "RST": 11.4, "TMB": 12.2, "TM": 13.0, "TCLR": 13.8, "TGO": 14.6, "TCL": 15.4,
         "QT": 16.2, "QTB": 17.0, "TMD": 17.8, "TMH": 18.6, "TMR": 19.4, "IXH": 29.3}
XVDD = 20.2                # m4 from the block's VDD strip to the trim tier's
WELL_MARGIN = 3.2          # n-well beyond the loads and the steering pair

# Rows, left to right: (name, kind, w, l, drain, gate, source). A dummy has no name and every
# terminal on its tap; a diode has no gate; a MOS capacitor has its drain on the supply too; a source
# of None is wired by the caller, and a source on any other net rises in the gap to its left.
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
           ("xpb", "pfet_01v8", 4, 0.5, "OTP", "OTPB", "VDD"),
           ("xcqb", "pfet_01v8", 2, 2, "VDD", "QB", "VDD")]
LOGIC_N = [("xni", "nfet_01v8", 1, 4, "DEC", "O1", "VSS"),
           ("xnd", "nfet_01v8", 1, 0.15, "DECB", "DEC", "VSS"),
           ("xkn1", "nfet_01v8", 0.42, 1, "Q", "QB", "VSS"),
           ("xkn2", "nfet_01v8", 0.42, 1, "QB", "Q", "VSS"),
           ("xns4", "nfet_01v8", 1, 0.15, None, "LDA", "VSS"),   # drain NS3: bridged to xns3
           ("xns3", "nfet_01v8", 1, 0.15, None, "TMR", None),    # drain NS2: bridged to xns2
           ("xns2", "nfet_01v8", 1, 0.15, None, "DEC", None),    # drain NS: bridged to xns1
           ("xns1", "nfet_01v8", 1, 0.15, "QB", "OK", None),
           ("xnc3", "nfet_01v8", 1, 0.15, None, "TMR", "VSS"),   # drain NC2: bridged to xnc2
           ("xnc2", "nfet_01v8", 1, 0.15, None, "DECB", None),   # drain NC: bridged to xnc1
           ("xnc1", "nfet_01v8", 1, 0.15, "Q", "OK", None),
           ("xnr", "nfet_01v8", 1, 0.15, "Q", "RST", "VSS"),
           ("xnb", "nfet_01v8", 2, 0.5, "OTP", "OTPB", "VSS")]
TRIM_N = [("xtmn", "nfet_01v8", 1, 0.15, "TMB", "TM", "VSS"),
          ("xtgn1", "nfet_01v8", 1, 0.15, "TGO", "TCLR", "VSS"),
          ("xtgn2", "nfet_01v8", 1, 0.15, "TGO", "TMB", "VSS"),
          ("xtcn", "nfet_01v8", 1, 0.15, "TCL", "TGO", "VSS"),
          ("xkn3", "nfet_01v8", 0.42, 1, "QT", "QTB", "VSS"),
          ("xkn4", "nfet_01v8", 0.42, 1, "QTB", "QT", "VSS"),
          ("xts3", "nfet_01v8", 1, 0.15, None, "DEC", "VSS"),    # drain TS2: bridged to xts2
          ("xts2", "nfet_01v8", 1, 0.15, None, "OK", None),      # drain TS1: bridged to xts1
          ("xts1", "nfet_01v8", 1, 0.15, "QTB", "TGO", None),
          ("xtc1", "nfet_01v8", 1, 0.15, "QT", "TCL", "VSS"),
          ("xtc2", "nfet_01v8", 1, 0.15, "QT", "RST", "VSS"),
          ("xan2", "nfet_01v8", 1, 0.15, None, "QT", "VSS"),     # drain AN1: bridged to xan1
          ("xan1", "nfet_01v8", 1, 0.15, "OTPB", "TM", None),
          ("xan4", "nfet_01v8", 1, 0.15, None, "Q", "VSS"),      # drain AN2: bridged to xan3
          ("xan3", "nfet_01v8", 1, 0.15, "OTPB", "TMB", None),
          ("xfn", "nfet_01v8", 1, 0.15, "TMD", "TM", "VSS"),
          ("xfc", "nfet_01v8", 5, 10, "VSS", "TMD", "VSS"),
          ("xfin", "nfet_01v8", 1, 0.15, "TMH", "TMD", "VSS"),
          ("xfrn", "nfet_01v8", 1, 0.15, "TMR", "TMH", "VSS"),
          ("xcq", "nfet_01v8", 2, 2, "VSS", "Q", "VSS")]
TRIM_P = [("xtmp", "pfet_01v8", 2, 0.15, "TMB", "TM", "VDD"),
          ("xtgp1", "pfet_01v8", 2, 0.15, None, "TCLR", "VDD"),  # drain TGM: bridged to xtgp2
          ("xtgp2", "pfet_01v8", 2, 0.15, "TGO", "TMB", None),
          ("xtcp", "pfet_01v8", 2, 0.15, "TCL", "TGO", "VDD"),
          ("xkp3", "pfet_01v8", 0.42, 1, "QT", "QTB", "VDD"),
          ("xkp4", "pfet_01v8", 0.42, 1, "QTB", "QT", "VDD"),
          ("xap1", "pfet_01v8", 2, 0.15, "AP", "TM", "VDD"),
          ("xap2", "pfet_01v8", 2, 0.15, "AP", "QT", "VDD"),
          ("xap3", "pfet_01v8", 2, 0.15, "OTPB", "TMB", None),   # source AP: shared with xap4
          ("xap4", "pfet_01v8", 2, 0.15, "OTPB", "Q", None),
          ("xfip", "pfet_01v8", 2, 0.15, "TMH", "TMD", "VDD"),
          ("xfrp", "pfet_01v8", 2, 0.15, "TMR", "TMH", "VDD")]
TRIM_P2 = [("xfp1", "pfet_01v8", 0.42, 20, None, "TM", "VDD"),   # drain TMW: bridged to xfp2
           ("xfp2", "pfet_01v8", 0.42, 20, "TMD", "TM", None)]
TRIM_P2_TRACKS = ["TM", "TMD"]
BRIDGES = [("xns4", "xns3"), ("xns3", "xns2"), ("xns2", "xns1"), ("xnc3", "xnc2"), ("xnc2", "xnc1"),
           ("xts3", "xts2"), ("xts2", "xts1"), ("xan2", "xan1"), ("xan4", "xan3"), ("xtgp1", "xtgp2"),
           ("xfp1", "xfp2")]
# Switches: each pair is drawn with its unit side as the source, so both share one riser to the bus.
SWITCHES = [spec for k in range(5) for spec in (
            (f"xdin{k}", "nfet_01v8", 1, 0.15, f"TDB{k}", f"TD{k}", "VSS"),
            (f"xdl{k}", "nfet_01v8", 1, 0.5, "IXH", f"TD{k}", None),
            (f"xdv{k}", "nfet_01v8", 1, 0.5, "VDD", f"TDB{k}", None))]
SWITCHES += [("xdlh", "nfet_01v8", 1, 0.5, "IXH", "TM", None), ("xdvh", "nfet_01v8", 1, 0.5, "VDD", "TMB", None)]
BIT = 3                    # devices a bit in SWITCHES
INVERTERS = [(f"xdip{k}", "pfet_01v8", 2, 0.15, f"TDB{k}", f"TD{k}", "VDD") for k in range(5)]   # over their bits

# TRIM DAC: 5 x 9 units of 2/20 with a dummy at both ends of every row. Digit k is a unit of bit k,
# D the diode, H and h the half unit's upper and lower device, X a spare dummy. Rows 3 and 4 are
# rows 1 and 0 turned through 180 degrees, so every group is point-symmetric about bit 0.
DAC_GRID = ["X4D343D4X",
            "4H421D434",
            "43D202D34",
            "434D124h4",
            "X4D343D4X"]
DAC_UNIT = dict(D=("ITR", "VSS"), H=("DH", "HM"), h=("HM", "VSS"), **{str(k): (f"DA{k}", "VSS") for k in range(5)})
DAC_TRACKS = ["DA0", "DA1", "DA2", "DA3", "DA4", "DH", "HM"]   # bottom up inside each row, ITR on top
BUS_TRACKS = ["DA0", "DA1", "DA2", "DA3", "DA4", "ITR", "DH"]   # row 0, out to the switches
DAC_LINKS = ["ITR", "DA0", "DA1", "DA2", "DA3", "DA4", "DH", "HM"]    # m4 over the left dummies
DAC_PITCH = 6.0
DAC_GAP = 1.0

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

    # SUPPLIES: one n-well over both PMOS rows, VDD taps joined, VSS rails on a spine at the left
    right = ap[-1]["diff"].right
    rect(cell, "nwell", X0 - 0.2, YPA - 8 - WELL_MARGIN, right + WELL_MARGIN, YPL + 4.2)
    vdd = rect(cell, "m1", X0, YPA + 0.94, right, YPL - 0.94)
    vss = rect(cell, "m1", 0, YNA - 1.35, an[-1]["diff"].right, YNA - 0.94)
    rect(cell, "m1", 0, vss.bottom, 1.0, RAIL + 1.2)

    # TRIM TIER
    trim = _row(cell, TRIM_N, X0, YT, 1.0)
    switches = _row(cell, SWITCHES, trim[-1]["diff"].right + 1.5, YT, 1.0)
    bus_y = {net: YT - 1.2 + k * PITCH for k, net in enumerate(BUS_TRACKS)}
    y = bus_y["DH"] + PITCH
    trim_n = _tier(cell, trim + switches, {net: y + k * PITCH for k, row in enumerate(TRIM_N_TRACKS) for net in row})
    y += len(TRIM_N_TRACKS) * PITCH
    yp = y + (len(TRIM_P_TRACKS) - 1) * PITCH + 0.85 + 0.8 + 2
    tp = _row(cell, TRIM_P, X0, yp, 1.0, flip=True)
    inverters = [_row(cell, [spec], switches[BIT * k]["x"], yp, 1.0, flip=True)[0] for k, spec in enumerate(INVERTERS)]
    trim_p = _tier(cell, tp + inverters, {net: y + k * PITCH for k, row in enumerate(TRIM_P_TRACKS) for net in row})
    tp2 = _row(cell, TRIM_P2, X0, yp + 3.4, 1.0)                        # the long PMOS, facing up on the strip
    y = yp + 3.4 + max(t["w"] for t in tp2) + 0.8 + 0.85
    trim_p2 = _tier(cell, tp2, {net: y + k * PITCH for k, net in enumerate(TRIM_P2_TRACKS)})
    dev.update({t["name"]: t for t in trim + switches + tp + inverters + tp2})
    # STACKS: joined in m1 across the diffusion, kept under the gate bar on a 0.42 um device
    for a, b in BRIDGES:
        a, b = dev[a], dev[b]
        h = min(0.25, a["w"] / 2 - 0.05)
        _local(cell, a, "m1", a["sx"] + 0.015, a["w"] / 2 - h, b["x"] - a["x"] + 0.275, a["w"] / 2 + h)
    _source_pair(cell, dev["xap3"], dev["xap4"], "AP", trim_p)
    links = dict(LINKS)
    for k in range(5):                                                  # TD and TDB between the bands
        links[TD[k]] = switches[BIT * k]["x"] + 1.2
        links[TDB[k]] = switches[BIT * k]["x"] + 2.6

    # TRIM SUPPLIES: one n-well, one VDD strip over both tap rows, m4 down to the block's VDD
    rect(cell, "nwell", X0 - 0.2, yp - 2.2, inverters[-1]["diff"].right + 0.2, yp + 1.55)
    rect(cell, "nwell", X0 - 0.2, yp, tp2[-1]["diff"].right + 0.2, yp + 3.4 + max(t["w"] for t in tp2) + 0.2)
    xv = switches[-1]["diff"].right + 0.75                              # the switches' VDD up to the strip
    top_vdd = rect(cell, "m1", X0, yp + 0.94, xv + 0.25, yp + 2.46)
    yv = top_vdd.center().y
    _column(cell, xv, yv + 0.25, trim_n["y"]["VDD"])
    rect(cell, "via", xv - 0.075, yv - 0.075, xv + 0.075, yv + 0.075)
    trim_n["reach"]["VDD"].append(xv)
    via(cell, XVDD, vdd.center().y, "m1", "m4")
    via(cell, XVDD, yv, "m1", "m4")
    rect(cell, "m4", XVDD - 0.25, vdd.center().y, XVDD + 0.25, yv)

    # TRIM DAC
    dac = _dac(cell, xv + 1.2, bus_y)
    bus = dac["rows"][0]
    for k in range(5):
        _source_pair(cell, switches[BIT * k + 1], switches[BIT * k + 2], f"DA{k}", bus)
    _source_pair(cell, dev["xdlh"], dev["xdvh"], "DH", bus)
    links.update(dac["links"])

    # LADDER AND Q3
    xcol = right + 1.0                                                  # IX gate tap, IXH, VON, joints
    cols = dict(IX=xcol, IXH=xcol + 0.8, VON=xcol + 1.6, left=xcol + 2.6)
    lad = _ladder(cell, cols["left"] + 0.9 + 0.45, 0.0, cols["left"])
    q = _q3(cell, lad)
    rect(cell, "m1", 0, RAIL, max(q["box"].right, dac["right"]), RAIL + 1.2)
    # the logic and trim taps in the rail share one psdm: apart they would be 0.05 um from each other
    rect(cell, "psdm", X0 - 0.125, YNL + 0.815, dac["right"], YT - 0.815)

    # LADDER TOP: the pair's gate tap leaves Rth 8's head on its own m1, so no current flows between
    # the head and the gate; Ih, the DAC and the port take the 2 x 2 via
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
    tiers = [analog, pband, nband, trim_n, trim_p, trim_p2] + dac["rows"]
    for net, x in links.items():
        ys = []
        for tier in tiers:
            if net in tier["y"]:
                via(cell, x, tier["y"][net], "m3", "m4")
                tier["reach"][net].append(x)
                ys.append(tier["y"][net])
        rect(cell, "m4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    edge = {"VP": analog, "IT": analog, "IPH": analog, "OK": nband, "RST": nband, "OTP": nband,
            "LDA": nband, "TM": trim_n, "TCLR": trim_n, "TMH": trim_n}
    for tier in tiers:
        for net, xs in tier["reach"].items():
            if not xs:
                continue
            if edge.get(net) is tier:
                xs = xs + [0.25]
            box = rect(cell, "m3", min(xs) - 0.25, tier["y"][net] - 0.25, max(xs) + 0.25, tier["y"][net] + 0.25)
            if edge.get(net) is tier or (tier is trim_n and net in TD) or (tier is bus and net == "ITR"):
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
    for group in ["diode"] + [f"bit{k}" for k in range(5)] + ["half"]:
        matched(cell, group, dac["groups"][group])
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
    """wires every device of a tier to its m3 tracks (ty: net to track centre; nets may share one
    where their spans do not meet) with m2 risers; returns y (ty), reach (net: x of every via2 on its
    track), riser, via1 and devices"""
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
        elif t["source"]:                                               # source bar out to a riser in the gap
            _local(cell, t, "m1", -0.65, -0.7, 0.275, -0.2)
            via1(t, -0.5, -0.45)
            _local(cell, t, "m2", -0.65, -0.61, -0.35, -0.29)
            riser(t, t["source"], -0.5, 0.3, -0.61)
        if t["drain"] in ("VDD", "VSS") and t["drain"] == t["source"]:
            _local(cell, t, "m1", sx + 0.015, -1.35, sx + 0.275, w / 2)
        elif t["drain"]:
            riser(t, t["drain"], sx + 0.145, 0.32, w - 0.11)           # from inside the drain bar, either way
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
    return dict(y=ty, reach=reach, riser=riser, via1=via1, devices=devices)


def _source_pair(cell, a, b, net, tier):
    """joins two neighbours' source bars in m1 and takes them to their track on a riser in the gap"""
    _local(cell, a, "m1", 0.015, -0.7, b["x"] - a["x"] + 0.275, -0.2)
    xc = (a["dx"] + b["x"] - a["x"]) / 2
    tier["via1"](a, xc, -0.45)
    _local(cell, a, "m2", xc - 0.15, -0.61, xc + 0.15, -0.29)         # the via's pad, for a track either way
    tier["riser"](a, net, xc, 0.3, -0.61)


def _column(cell, x, y0, yt):
    """an m2 column 0.5 wide at x from y0 to the track at yt, with its via2"""
    rect(cell, "via2", x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
    return rect(cell, "m2", x - 0.25, min(y0, yt - 0.25), x + 0.25, max(y0, yt + 0.25))


# TRIM DAC
def _dac(cell, x, bus_y):
    """the DAC array from x, row 0's diffusions at YT. Every unit has its own drain riser to its row's
    track and its own gate riser to ITR; row 0's tracks are the bus (bus_y). Returns rows (the tiers,
    bus first), links (net: x of its m4 over the left dummies), groups (name: diffusion boxes) and right."""
    dummy = (None, "nfet_01v8", 2, 20, None, None, None)
    count, rows, groups = {}, [], {}
    for r, line in enumerate(DAC_GRID):
        specs = [dummy]
        for kind in line:
            if kind == "X":
                specs.append(dummy)
                continue
            count[kind] = count.get(kind, 0) + 1
            name = dict(D=f"xdd{count[kind]}", H="xdh1", h="xdh2").get(kind, f"xdu{kind}_{count[kind]:02d}")
            drain, source = DAC_UNIT[kind]
            specs.append((name, "nfet_01v8", 2, 20, drain, "ITR", source))
        specs.append(dummy)
        y = YT + r * DAC_PITCH
        row = _row(cell, specs, x, y, DAC_GAP)
        if r == 0:
            ty = bus_y
        else:                                                           # ITR over the gate risers' vias
            nets = {net for spec in specs for net in spec[4:]}
            ty = {net: y - 1.2 + k * PITCH for k, net in enumerate(n for n in DAC_TRACKS if n in nets)}
            ty["ITR"] = y + 3.6
            rect(cell, "m1", x, y - 1.35, row[-1]["diff"].right + 0.9, y - 0.94)   # taps
        rows.append(_tier(cell, row, ty))
        for t, kind in zip(row[1:], line):
            if kind != "X":
                groups.setdefault(dict(D="diode", H="half", h="half").get(kind, f"bit{kind}"), []).append(t["diff"])
    # VSS: the tap strips down a spine at the right to the rail
    right = rows[0]["devices"][-1]["diff"].right + 0.9
    rect(cell, "m1", right - 0.5, RAIL, right, YT + (len(DAC_GRID) - 1) * DAC_PITCH - 0.94)
    links = {net: x + 1.0 + k * PITCH for k, net in enumerate(DAC_LINKS)}
    return dict(rows=rows, links=links, groups=groups, right=right)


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
