import klayout.db as db

from shapes import *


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


if __name__ == "__main__":
    write(*clamp_amp())
