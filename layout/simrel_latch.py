#!/usr/bin/env python3
# Layout of simrel_latch (run by `make layout`): the kit's PCells in two rows around one routing channel.
import sys

from kit import (ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY, M1, M2, M3, M4, M5, TM1, V4, Sheet)

PORTS = ["vdd", "vss", "enp", "cmp", "ib", "sel", "selb", "rsta", "rstb", "s1", "s2", "pre", "phi1", "phi2"]

# Devices by group: name, drain, gate, source, w, l (um). An "n" group sits on its own ptap rail, a "p"
# group under its own well. Copies of an m-device repeat the line, and a CAP line (top, bottom, side)
# places a cap_cmim in the row.
LOWER_ROW = [
    ("p", """
        XHP2  hsm   vss   vdd  0.15 80
    """),
    ("n", """
        XNB   ib    ib    vss  0.5  4
        XNPB  pb    ib    vss  0.5  16
        XHN   hs    ib    vss  0.5  8
        XHAn  ha    hs    vss  0.15 2
        XHBn  hb    hr    vss  0.15 1
        XHEn  enb   enp   vss  0.3  0.13
        XHG1n en    enb   vss  0.3  0.13
        XHG2n en    hb    vss  0.3  0.13
        XE1n  pre   en    vss  0.45 0.13
        XE2n  pres  en    vss  0.15 2
    """),
    ("n", """
        XC2n  cmpb  cmp   c2   0.3  0.13
        XC1n  c2    ib    vss  0.5  4
        XC1n  c2    ib    vss  0.5  4
        XC1n  c2    ib    vss  0.5  4
        XC1n  c2    ib    vss  0.5  4
        XC3n  cmpi  cmpb  vss  0.15 0.5
        XQ1n  q     qb    vss  0.3  0.13
        XQ2n  qb    q     vss  0.3  0.13
        XQ3n  qb    qdb   wq   1    0.13
        XQ4n  q     qd    wq   1    0.13
        XQ5n  wq    cmpi  wq1  1    0.13
        XQ6n  wq1   en    wq2  1    0.13
        XQ7n  wq2   rdy   vss  1    0.13
        XQ8n  qb    pre   vss  0.6  0.13
        XD1n  qd    qdb   vss  0.3  0.13
        XD2n  qdb   qd    vss  0.3  0.13
        XD3n  qdb   q     wd   1    0.13
        XD4n  qd    qb    wd   1    0.13
        XD5n  wd    tr    vss  1    0.13
        XD6n  qdb   pre   vss  0.6  0.13
    """),
    ("n", """
        XTN2  r     open  t1   0.3  0.13
        XTN1  t1    ib    vss  0.5  4
        XTD1n rd    r     vss  0.15 16
        XTD4n rd    trb   td   0.3  0.13
        XTD5n td    rsta  vss  0.3  0.13
        XTD6n td    rstb  vss  0.3  0.13
        XTD2n trb   rd    vss  0.15 0.5
        XTD3n tr    trb   vss  0.3  0.13
        XTG1n rdy   rd    vss  0.6  0.13
        XXN2  x     qb    xn   0.3  0.13
        XXN1  xn    ib    vss  0.5  4
        XXN1  xn    ib    vss  0.5  4
        XXN1  xn    ib    vss  0.5  4
        XXN1  xn    ib    vss  0.5  4
        XXD1n xd    x     vss  0.15 4
        XXE1n xe    xd    vss  0.15 0.13
        XXE2n xf    xe    vss  0.45 0.13
        XXS1n sel   xf    vss  0.45 0.13
        XXS2n selb  sel   vss  0.45 0.13
    """),
    ("n", """
        XRA1n rsta  q     ra1  0.6  0.13
        XRA2n rsta  qd    ra1  0.6  0.13
        XRA3n ra1   en    vss  0.6  0.13
        XRB1n rstb  qb    vss  0.45 0.13
        XRB2n rstb  qdb   vss  0.45 0.13
        XW1n  open  rsta  vss  0.3  0.13
        XW2n  open  rstb  vss  0.3  0.13
        XG1n  phi1  qb    vss  0.6  0.13
        XG2n  phi1  selb  vss  0.6  0.13
        XG3n  phi1  pres  vss  0.6  0.13
        XG4n  phi2  q     vss  0.6  0.13
        XG5n  phi2  sel   vss  0.6  0.13
        XF1n  t     first f1   0.45 0.13
        XF2n  f1    qd    vss  0.45 0.13
        XF3n  first t     f2   0.45 0.13
        XF4n  f2    en    vss  0.45 0.13
        XU1n  ua    open  u1   0.45 0.13
        XU2n  u1    t     u2   0.45 0.13
        XU3n  u2    phi1  vss  0.45 0.13
        XU4n  u2    phi2  vss  0.45 0.13
        XV1n  u     ua    vss  0.3  0.13
        XV2n  ud    ua    v2n  0.15 0.13
        XV2m  v2n   uad   vss  0.3  0.13
        XV2c  v2n   ib    vss  0.5  0.5
        XV3n  uad   ud    vss  0.3  0.13
        XS1n  s1    ua    vss  0.45 0.13
        XS2n  s1    uad   vss  0.45 0.13
        XS3n  s2    u     vss  0.45 0.13
        XS4n  s2    ud    vss  0.45 0.13
    """),
]

UPPER_ROW = [
    ("p", """
        XPB   pb    pb    vdd  0.5  16
        CAP   vdd   pb    8
        CAP   ib    vss   5
        XHP1  hs    vss   hsm  0.15 80
        CAP   vdd   hs    4
        XHAp  ha    hs    vdd  0.15 2
        XHBp  hb    hr    vdd  0.15 1
        XHEp  enb   enp   vdd  0.45 0.13
        XHG1p hg    enb   vdd  0.9  0.13
        XHG2p en    hb    hg   0.9  0.13
        XE1p  pre   en    vdd  0.9  0.13
        XE2p  pres  en    vdd  0.45 0.13
    """),
    ("p", """
        XC1p  c1    pb    vdd  0.5  4
        XC1p  c1    pb    vdd  0.5  4
        XC1p  c1    pb    vdd  0.5  4
        XC2p  cmpb  cmp   c1   0.3  0.13
        XC3p  cmpi  cmpb  vdd  0.3  0.5
        XQ1p  q     qb    vdd  0.3  0.2
        XQ2p  qb    q     vdd  0.3  0.2
        XD1p  qd    qdb   vdd  0.3  0.5
        XD2p  qdb   qd    vdd  0.3  0.5
    """),
    ("p", """
        XTP   r     open  vdd  0.6  0.13
        XTD1p rd    r     vdd  0.3  4
        CAP   r     vss   7.3
        XTD2p trb   rd    vdd  0.3  0.5
        XTD3p tr    trb   vdd  0.45 0.13
        XTG1p rdy   rd    vdd  0.15 2
        XXP1  xp    pb    vdd  0.5  4
        XXP1  xp    pb    vdd  0.5  4
        XXP1  xp    pb    vdd  0.5  4
        XXP2  x     qb    xp   0.3  0.13
        XXD1p xd    x     vdd  0.3  1.5
        XXE1p xe    xd    vdd  0.3  0.13
        XXE2p xf    xe    vdd  0.9  0.13
        XXS1p sel   xf    vdd  0.9  0.13
        XXS2p selb  sel   vdd  0.9  0.13
    """),
    ("p", """
        XRA1p rsa   q     vdd  1.2  0.13
        XRA2p rsta  qd    rsa  1.2  0.13
        XRA3p rsta  en    vdd  0.9  0.13
        XRB1p rsb   qb    vdd  1.2  0.13
        XRB2p rstb  qdb   rsb  1.2  0.13
        XW1p  wo    rsta  vdd  0.45 0.13
        XW2p  open  rstb  wo   0.45 0.13
        XG1p  g11   qb    vdd  1.8  0.13
        XG2p  g12   selb  g11  1.8  0.13
        XG3p  phi1  pres  g12  1.8  0.13
        XG4p  g21   q     vdd  1.8  0.13
        XG5p  phi2  sel   g21  1.8  0.13
        XF1p  t     first vdd  0.45 0.13
        XF2p  t     qd    vdd  0.45 0.13
        XF3p  first t     vdd  0.45 0.13
        XF4p  first en    vdd  0.45 0.13
        XU1p  ua    open  vdd  0.45 0.13
        XU2p  ua    t     vdd  0.45 0.13
        XU3p  u3    phi1  vdd  0.45 0.13
        XU4p  ua    phi2  u3   0.45 0.13
        XV1p  u     ua    vdd  0.45 0.13
        XV2s  v2p   pb    vdd  0.5  0.5
        XV2t  v2p   uad   vdd  0.3  0.13
        XV2p  ud    ua    v2p  0.15 0.13
        XV3p  uad   ud    vdd  0.45 0.13
        XS1p  s1a   ua    vdd  1.2  0.13
        XS2p  s1    uad   s1a  1.2  0.13
        XS3p  s2a   u     vdd  1.2  0.13
        XS4p  s2    ud    s2a  1.2  0.13
    """),
]

# cap_cmim: top plate, bottom plate, side (um)
HOLD_CAP = ("hr", "vss", 36.0)
# the hold's rppd (0.5 x 480 um) as segments in series, joined on Metal1 at alternate ends
RES_SEGMENTS = 16
RES_W, RES_L = 0.5, 30.0
RES_PITCH = 1.4

TRACK_PITCH = 0.52
TRACK_W = 0.29
TRACK_GAP = 1.5     # between two nets on one slot
QUIET = ["ib", "vss", "pb", "vdd"]
STUB_W = 0.26
GATE_REACH = 0.8      # a short gate's contact sits this far right of its active area
GROUP_GAP = 2.0
LEFT_BLOCK = 66.0     # room for the hold's cap and resistor


def entries(text):
    return [line.split() for line in text.split("\n") if line.strip()]


def devices(text):
    for name, d, g, s, w, l in (e for e in entries(text) if e[0] != "CAP"):
        yield name, d, g, s, float(w), float(l)


class Row:
    """A row whose actives all end on one line, the edge that faces the channel."""

    def __init__(self, sheet, edge, facing_up, depth):
        self.sheet, self.edge, self.up, self.depth = sheet, edge, facing_up, depth
        self.x = 0.5
        self.terminals = []
        self.plates = []

    def y(self, toward):
        # toward > 0 points to the channel
        return self.edge + toward if self.up else self.edge - toward

    def terminal(self, x, toward, net):
        self.sheet.via12(x, self.y(toward))
        self.terminals.append((x, self.y(toward), net))

    def transistor(self, kind, d, g, s, w, l):
        sh = self.sheet
        cell = sh.kit_cell("nmos" if kind == "n" else "pmos", w="%gu" % w, l="%gu" % l, ng=1)
        x = self.x
        sh.put(cell, x, self.y(-w), flip=not self.up)
        active = sh.extent(cell, ACTIV)[0]
        strips = sh.extent(cell, M1)
        gate = sh.extent(cell, GATPOLY)[0]
        contact_row = min(-0.15, -w + 0.15)
        self.terminal(x + strips[0].center().x, contact_row, s)
        self.terminal(x + strips[-1].center().x, contact_row, d)
        pad = 0.45
        if l >= 1.0:
            gate_x = x + gate.center().x
            sh.rect(GATPOLY, x + gate.left, self.y(0), x + gate.right, self.y(pad + 0.15))
            self.x = x + active.right + 0.4
        else:
            gate_x = x + active.right + GATE_REACH
            sh.rect(GATPOLY, x + gate.left, self.y(0), x + gate.right, self.y(pad + 0.15))
            sh.rect(GATPOLY, x + gate.left, self.y(pad - 0.15), gate_x + 0.15, self.y(pad + 0.15))
            self.x = gate_x + 0.45
        sh.centred(CONT, gate_x, self.y(pad), 0.16)
        sh.centred(M1, gate_x, self.y(pad), 0.36)
        self.terminal(gate_x, pad, g)

    def cap(self, top, bottom, side):
        # a cap_cmim in the row, beyond the actives; its plates come down on Metal4 like the stubs
        assert not self.up, "caps sit only in the upper row"
        x = self.x + 0.6
        self.plates += place_cap(self.sheet, x, self.edge + 1.6, side, top, bottom, self.edge + 0.6)
        self.x = x + side + 5.0

    def tap_column(self, net):
        # Metal1 from the tap rail up into the row, reached by the net's own stub
        x = self.x + 0.15
        self.sheet.rect(M1, x - 0.15, self.y(-self.depth - 1.2), x + 0.15, self.y(-0.15 + 0.155))
        self.terminal(x, -0.15, net)
        self.x = x + 0.65
        return x

    def group(self, kind, text):
        sh = self.sheet
        rail_net = "vss" if kind == "n" else "vdd"
        start = self.x
        columns = [self.tap_column(rail_net)]
        for count, entry in enumerate(entries(text)):
            if count and count % 12 == 0:
                columns.append(self.tap_column(rail_net))
            if entry[0] == "CAP":
                self.cap(entry[1], entry[2], float(entry[3]))
            else:
                name, d, g, s, w, l = entry
                self.transistor(kind, d, g, s, float(w), float(l))
        columns.append(self.tap_column(rail_net))
        end = self.x

        # taps on a rail below the deepest device
        if kind == "n":
            tap, size, low = sh.kit_cell("ptap1"), 0.78, -self.depth - 1.5
        else:
            tap, size, low = sh.kit_cell("ntap1", w="1u", l="1u"), 1.0, -self.depth - 1.7
        pos = start + 0.5
        while pos + size <= end - 1.0:
            if all(pos + size + 0.3 < c - 0.15 or pos - 0.3 > c + 0.15 for c in columns):
                sh.put(tap, pos, self.y(low) if self.up else self.y(low + size))
            pos += 3.0
        sh.rect(M1, start, self.y(-self.depth - 1.2), end, self.y(-self.depth - 0.9))
        if kind == "p":
            sh.rect(NWELL, start - 0.5, self.y(low - 0.5), end + 0.5, self.y(1.0))
            sh.rect(NBULAY, start - 0.24, self.y(low - 0.24), end + 0.24, self.y(0.7))
            sh.rect(PSD, start + 0.4, self.y(-self.depth - 0.3), end - 0.4, self.y(1.0))
        self.x = end + GROUP_GAP


def deepest(groups):
    return max(w for _, text in groups for *_, w, _l in devices(text))


def draw(slot=None):
    sh = Sheet("simrel_latch")

    # lower row, facing up into the channel
    lower_depth = deepest(LOWER_ROW)
    lower = Row(sh, lower_depth + 2.0, True, lower_depth)
    lower.x = LEFT_BLOCK
    for kind, text in LOWER_ROW:
        lower.group(kind, text)

    # channel: Metal3 tracks, each net on a slot that nets further left or right may share
    upper_depth = deepest(UPPER_ROW)
    nets = []
    for kind, text in LOWER_ROW + UPPER_ROW:
        for name, d, g, s, w, l in devices(text):
            for net in (d, g, s):
                if net not in nets:
                    nets.append(net)
    for net in ("vdd", "vss", "ib", "ha", "hr"):
        if net not in nets:
            nets.append(net)
    if slot is None:
        slot = {net: i for i, net in enumerate(nets)}
    channel_low = lower.edge + 1.2
    track = {net: channel_low + slot[net] * TRACK_PITCH for net in nets}
    channel_high = channel_low + max(slot.values()) * TRACK_PITCH

    # upper row, facing down into the channel
    upper = Row(sh, channel_high + 1.3, False, upper_depth)
    upper.x = LEFT_BLOCK
    for kind, text in UPPER_ROW:
        upper.group(kind, text)

    reach = {net: [] for net in nets}
    for x, y, net in lower.terminals:
        sh.rect(M2, x - STUB_W / 2, y - 0.145, x + STUB_W / 2, track[net] + 0.145)
        sh.via23(x, track[net])
        reach[net].append(x)
    for x, y, net in upper.terminals:
        landing(sh, x, y)
        sh.rect(M4, x - STUB_W / 2, track[net] - 0.145, x + STUB_W / 2, y + 0.145)
        sh.via34(x, track[net])
        reach[net].append(x)

    # the hold's cap and resistor left of the rows, above the channel
    base = channel_high + 2.5
    top, bottom, side = HOLD_CAP
    risers = place_cap(sh, 1.0, base, side, top, bottom, base - 1.2)
    risers += place_resistor(sh, side + 6.0, base, "ha", "hr")

    for rx, ry, net in risers + upper.plates:
        sh.rect(M4, rx - STUB_W / 2, track[net] - 0.145, rx + STUB_W / 2, ry + 0.145)
        sh.via34(rx, track[net])
        reach[net].append(rx)

    for net, xs in reach.items():
        sh.rect(M3, min(xs) - 0.3, track[net] - TRACK_W / 2, max(xs) + 0.3, track[net] + TRACK_W / 2)
    sh.reach = reach
    for net in PORTS:
        sh.pin(M3, min(reach[net]) - 0.15, track[net], net)
    return sh


def share_tracks(reach):
    # The bias lines come first, each beside a supply, because a switching neighbour over a few
    # hundred um kicks a 0.1 uA mirror and slows every starved stage. The rest is left-edge packing:
    # a net takes the lowest slot that is free from its left end on.
    slot = {net: k for k, net in enumerate(QUIET)}
    ends = [float("inf")] * len(QUIET)
    for net, xs in sorted(reach.items(), key=lambda item: min(item[1])):
        if net in slot:
            continue
        left, right = min(xs), max(xs)
        for k, end in enumerate(ends):
            if end + TRACK_GAP < left:
                slot[net], ends[k] = k, right
                break
        else:
            slot[net] = len(ends)
            ends.append(right)
    return slot


def landing(sh, x, y):
    # Metal2 and Metal3 pads of a stacked via, long enough for the minimum area
    sh.via23(x, y)
    sh.via34(x, y)
    sh.centred(M2, x, y, 0.29, 0.52)
    sh.centred(M3, x, y, 0.29, 0.52)


def place_cap(sh, x, y, side, top, bottom, landing_y):
    """A cap_cmim with its bottom plate reached below it and its top plate beside it, both on Metal4."""
    sh.put(sh.kit_cell("cmim", w="%gu" % side, l="%gu" % side), x, y)
    # bottom plate: Metal5 reaches past the MIM, down to a Metal4 pad through Via4
    sh.rect(M5, x - 0.6, landing_y - 0.7, x + 1.4, y)
    sh.rect(M4, x - 0.4, landing_y - 0.5, x + 1.2, landing_y + 0.5)
    sh.centred(V4, x + 0.4, landing_y, 0.19)
    # top plate: a TopMetal1 tab to the right, down through a via stack to Metal4
    tab_y = y + min(side, 4.0) / 2
    sh.rect(TM1, x + side - 1.0, tab_y - 0.9, x + side + 3.2, tab_y + 0.9)
    sh.stack(x + side + 2.2, tab_y, "Metal4", "TopMetal1")
    return [(x + 0.4, landing_y, bottom), (x + side + 2.2, tab_y, top)]


def place_resistor(sh, x, y, first, last):
    cell = sh.kit_cell("rppd", w="%gu" % RES_W, l="%gu" % RES_L, b=0)
    low, high = sorted(sh.extent(cell, M1), key=lambda b: b.bottom)
    for k in range(RES_SEGMENTS):
        sh.put(cell, x + k * RES_PITCH, y + 0.6)
    for k in range(RES_SEGMENTS - 1):
        end = high if k % 2 == 0 else low
        sh.rect(M1, x + k * RES_PITCH + end.left, y + 0.6 + end.bottom,
                x + (k + 1) * RES_PITCH + end.right, y + 0.6 + end.top)
    # the two ends: Metal1 down to a via and a Metal4 riser
    risers = []
    for k, net in ((0, first), (RES_SEGMENTS - 1, last)):
        end = low if k == 0 or (RES_SEGMENTS - 1) % 2 == 1 else high
        ex = x + k * RES_PITCH + end.center().x
        ey = y + 0.6 + end.center().y
        sh.via12(ex, ey)
        landing(sh, ex, ey)
        risers.append((ex, ey, net))
    return risers


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/simrel_latch.gds"
    sh = draw(share_tracks(draw().reach))
    sh.write(out)
    box = sh.top.dbbox()
    print("simrel_latch: %.1f x %.1f um, %.0f um2 -> %s" % (box.width(), box.height(), box.width() * box.height(), out))


if __name__ == "__main__":
    main()
