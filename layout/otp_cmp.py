import klayout.db as db

from shapes import *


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


if __name__ == "__main__":
    layout = new_layout()
    write(layout, draw_otp_cmp(layout))
