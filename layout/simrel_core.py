#!/usr/bin/env python3
# Layout generator of simrel_core (run by `make layout`): the kit's PCells, placed and wired by coordinates.
import math
import os
import sys

from kit import Sheet, db  # the kit's PCells (library SG13_dev), loaded from a private temporary folder

# unit capacitors (um) and unit counts
TCAP_UNIT = 28.45
TCAP_UNITS = 8
SCI_UNIT = 18.25
CS_UNITS = 2
CI_UNITS = 5
CN_UNITS = 2

# device sizes (w, l in um), as in spice/
TCAP_STEER = (1.0, 0.2)
TCAP_RESET = (1.0, 0.13)
TCAP_SELECT = (0.3, 0.13)
TCAP_UPDATE = (1.0, 0.13)
TCAP_INV_N = (1.0, 0.13)
TCAP_INV_P = (0.3, 0.13)
CMP_BIAS = (1.0, 2.0)
CMP_PAIR = (4.0, 0.5)
CMP_MIRROR = (1.0, 1.0)
CMP_STAGE2 = (1.0, 1.0)
CMP_INV_P = (0.6, 0.13)
CMP_INV_N = (0.3, 0.13)
SCI_INV_P = (0.6, 0.13)
SCI_INV_N = (0.3, 0.13)
SCI_SWITCH = (1.0, 0.13)
SCI_SWITCH_DUMMY = (0.5, 0.13)
OTA_BIAS = (0.4, 10.0)
OTA_TAIL = (1.6, 10.0)
OTA_PAIR = (2.8, 5.0)
OTA_PAIR_CASCODE = (40.0, 2.0)
OTA_MIRROR = (4.0, 5.0)
OTA_MIRROR_CASCODE = (16.0, 1.0)

# end dummies of the matched groups are this long at most
DUMMY_L_MAX = 2.0
# a short device's gate contact sits this far beyond its drain edge; the wider gap keeps the switch
# clocks' stubs off the integrator's nodes
GATE_SIDE = 0.8

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, NBULAY, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (32, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = \
    (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA2, TOPMETAL1, TOPMETAL2 = (133, 0), (126, 0), (134, 0)
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}
PIN = {METAL3: (30, 2), METAL4: (50, 2)}

PORTS = ["vdd", "vss", "idac", "vref", "ibc", "ibo", "sel", "selb", "rsta", "rstb", "s1", "s2", "pre", "cmp"]
PROBED = ["vth", "sum", "ramp", "p", "q", "ca", "cb"]

# channel tracks, from the top (next to the upper device row) down; "vss*" and "vdd*" are shield
# tracks. The quiet analog nets sit next to the upper row, each between shields, and the switch
# clocks at the bottom, so a clock stub only crosses them.
TRACKS = ["ha", "vss*", "hb", "vss*", "vref", "q", "vss*", "p", "vss*", "sum", "vss*", "ramp", "vss*",
          "ca", "vss*", "cb", "vss*", "vth", "vss*", "idac", "vss*", "ibc", "ibo", "vss",
          "cmp_tail", "cmp_d1", "cmp_o1", "vss*", "ota_tail", "vss*", "ota_m1", "vss*", "ota_m2",
          "vss*", "ota_x", "vdd*", "ota_m3", "vdd*", "ota_m4", "vdd",
          "cmp_o2", "cmp", "tcap_selbn", "sel", "selb", "rsta", "rstb", "s1", "s1b", "s2", "sci_s2b", "pre",
          "sci_preb"]
CLOCKS = ["s1", "s2", "pre", "s1b", "sci_s2b", "sci_preb"]
SHIELD_RISER_X = {"vss": 0.25, "vdd": 0.95}
TRACK_PITCH = 0.6
TRACK_W = 0.3
STUB_W = 0.26
RISER_W = 0.3

# floorplan (um)
# a 1.7 um vss TopMetal1 shield between top plates, one Metal5 plate. The PCell insets its TopMetal1
# by only 0.365 um at 28.45 um (0.54 um at 28.8 um), so the gap is 4.25 um to keep TM1.b (1.64 um)
TCAP_PITCH = TCAP_UNIT + 4.25
SCI_PITCH = SCI_UNIT + 1.8            # bottom plates apart: MIM enclosure 0.6 twice, wide Metal5 space 0.6
X_TCAP = 4.0
Y_TCAP = 9.0
ROW1_BASE = 2.6
GROUP_GAP = 2.0
# a row taller than this gets a second tap rail on its channel side (LU.a, LU.b: 20 um to a tie)
TIE_REACH = 15.0
# a tie column's active lies this far from its neighbours' active; its pSD, 0.03 um beyond its active, then
# keeps pSD.d (0.18 um to N+ active) and pSD.j (0.3 um to a gate) with room
TIE_SPACE = 0.7


SHIELD = "shield"
# a substrate tie as tall as the row, between two NMOS devices: at its middle a device of 40 um is
# 20.7 um from the lower rail and 21.4 um from the upper one, beyond LU.b's 20 um, so a group of devices
# taller than 2 x TIE_REACH has a tie column at its centre
TIE = "tie"


class Device:
    def __init__(self, name, kind, size, d, g, s):
        self.name, self.kind, self.d, self.g, self.s = name, kind, d, g, s
        self.w, self.l = size


def supply(kind):
    return "vss" if kind == "n" else "vdd"


def dummy(name, kind, size):
    w, l = size
    return Device(name, kind, (w, min(l, DUMMY_L_MAX)), supply(kind), supply(kind), supply(kind))


def matched(kind, size, a, b, names, size_b=None):
    # a pair side by side between end dummies. Not split into halves: in the kit's model two halves
    # differ from the whole device (a 10/2 um cascode as two 5/2 um halves costs the OTA 2 dB)
    size_b = size_b or size
    return [dummy(names[0] + "_dl", kind, size), Device(names[0], kind, size, *a),
            Device(names[1], kind, size_b, *b), dummy(names[0] + "_dr", kind, size_b)]


def abba(kind, size, a, b, names):
    # a pair as two halves each, A B B A between end dummies, so a linear gradient cancels. The
    # schematic has the halves too, because the kit's model does not scale a split device exactly (F9)
    half = (size[0] / 2, size[1])
    return [dummy(names[0] + "_dl", kind, half), Device(names[0] + "a", kind, half, *a),
            Device(names[1] + "a", kind, half, *b), Device(names[1] + "b", kind, half, *b),
            Device(names[0] + "b", kind, half, *a), dummy(names[0] + "_dr", kind, half)]


def tied(devices):
    # a tie column at the centre of a matched group, as far from each side of the pair
    half = len(devices) // 2
    return devices[:half] + [TIE] + devices[half:]


# --- netlist as drawn (nets of the children prefixed by the child's name) ---

def ota_devices():
    # the input pair next to its cascodes and the mirror
    nmos = (matched("n", OTA_BIAS, ("ibo", "ibo", "vss"), ("ota_tail", "ibo", "vss"), ("ota_m6", "ota_m5"),
                    OTA_TAIL)
            + tied(matched("n", OTA_PAIR_CASCODE, ("ota_x", "vref", "ota_m1"), ("vth", "sum", "ota_m2"),
                           ("ota_m1c", "ota_m2c")))
            + abba("n", OTA_PAIR, ("ota_m1", "vref", "ota_tail"), ("ota_m2", "sum", "ota_tail"),
                   ("ota_m1", "ota_m2")))
    pmos = (matched("p", OTA_MIRROR, ("ota_m3", "ota_x", "vdd"), ("ota_m4", "ota_x", "vdd"), ("ota_m3", "ota_m4"))
            + matched("p", OTA_MIRROR_CASCODE, ("ota_x", "ota_x", "ota_m3"), ("vth", "ota_x", "ota_m4"),
                      ("ota_m3c", "ota_m4c")))
    return nmos, pmos


def cmp_devices():
    bias = [dummy("cmp_bias_dl", "n", CMP_BIAS),
            Device("cmp_m6a", "n", CMP_BIAS, "cmp_o2", "ibc", "vss"),
            Device("cmp_mta", "n", CMP_BIAS, "cmp_tail", "ibc", "vss"),
            Device("cmp_mb", "n", CMP_BIAS, "ibc", "ibc", "vss"),
            Device("cmp_mtb", "n", CMP_BIAS, "cmp_tail", "ibc", "vss"),
            Device("cmp_m6b", "n", CMP_BIAS, "cmp_o2", "ibc", "vss"),
            dummy("cmp_bias_dr", "n", CMP_BIAS)]
    nmos = (bias + matched("n", CMP_PAIR, ("cmp_d1", "ramp", "cmp_tail"), ("cmp_o1", "vth", "cmp_tail"),
                           ("cmp_m1", "cmp_m2"))
            + [Device("cmp_m8", "n", CMP_INV_N, "cmp", "cmp_o2", "vss")])
    pmos = (matched("p", CMP_MIRROR, ("cmp_d1", "cmp_d1", "vdd"), ("cmp_o1", "cmp_d1", "vdd"), ("cmp_m3", "cmp_m4"))
            + [Device("cmp_m5a", "p", CMP_STAGE2, "cmp_o2", "cmp_o1", "vdd"),
               Device("cmp_m5b", "p", CMP_STAGE2, "cmp_o2", "cmp_o1", "vdd"),
               Device("cmp_m7", "p", CMP_INV_P, "cmp", "cmp_o2", "vdd")])
    return nmos, pmos


def tcap_devices():
    nmos = [Device("tcap_san", "n", TCAP_STEER, "idac", "sel", "ca"),
            Device("tcap_man", "n", TCAP_SELECT, "ca", "sel", "ramp"),
            Device("tcap_han", "n", TCAP_SELECT, "ha", "tcap_selbn", "p"),
            Device("tcap_hbn", "n", TCAP_SELECT, "hb", "sel", "p"),
            Device("tcap_mbn", "n", TCAP_SELECT, "cb", "tcap_selbn", "ramp"),
            Device("tcap_sbn", "n", TCAP_STEER, "idac", "tcap_selbn", "cb")]
    resets = [Device("tcap_ra", "n", TCAP_RESET, "ca", "rsta", "vss"),
              Device("tcap_rb", "n", TCAP_RESET, "cb", "rstb", "vss")]
    pmos = [Device("tcap_sap", "p", TCAP_STEER, "idac", "selb", "ca"),
            Device("tcap_map", "p", TCAP_SELECT, "ca", "selb", "ramp"),
            Device("tcap_hap", "p", TCAP_SELECT, "ha", "sel", "p"),
            Device("tcap_hbp", "p", TCAP_SELECT, "hb", "selb", "p"),
            Device("tcap_mbp", "p", TCAP_SELECT, "cb", "sel", "ramp"),
            Device("tcap_sbp", "p", TCAP_STEER, "idac", "sel", "cb")]
    # the update switches and the local complement of sel
    update = ([Device("tcap_uan", "n", TCAP_UPDATE, "ca", "s1", "ha"),
               Device("tcap_ubn", "n", TCAP_UPDATE, "cb", "s1", "hb"),
               Device("tcap_in", "n", TCAP_INV_N, "tcap_selbn", "sel", "vss")],
              [Device("tcap_uap", "p", TCAP_UPDATE, "ca", "s1b", "ha"),
               Device("tcap_ubp", "p", TCAP_UPDATE, "cb", "s1b", "hb"),
               Device("tcap_ip", "p", TCAP_INV_P, "tcap_selbn", "sel", "vdd")])
    return nmos, pmos, resets, update


def sci_devices():
    nmos = [Device("sci_i1n", "n", SCI_INV_N, "s1b", "s1", "vss"),
            Device("sci_i2n", "n", SCI_INV_N, "sci_s2b", "s2", "vss"),
            Device("sci_i3n", "n", SCI_INV_N, "sci_preb", "pre", "vss"),
            Device("sci_s2an", "n", SCI_SWITCH, "p", "s2", "vref"),
            Device("sci_s2bn", "n", SCI_SWITCH, "q", "s2", "vref"),
            Device("sci_d2n", "n", SCI_SWITCH_DUMMY, "q", "sci_s2b", "q"),
            Device("sci_s1bn", "n", SCI_SWITCH, "q", "s1", "sum"),
            Device("sci_d1n", "n", SCI_SWITCH_DUMMY, "sum", "s1b", "sum"),
            Device("sci_spn", "n", SCI_SWITCH, "sum", "pre", "vth")]
    pmos = [Device("sci_spp", "p", SCI_SWITCH, "sum", "sci_preb", "vth"),
            Device("sci_d1p", "p", SCI_SWITCH_DUMMY, "sum", "s1", "sum"),
            Device("sci_s1bp", "p", SCI_SWITCH, "q", "s1b", "sum"),
            Device("sci_d2p", "p", SCI_SWITCH_DUMMY, "q", "s2", "q"),
            Device("sci_s2bp", "p", SCI_SWITCH, "q", "sci_s2b", "vref"),
            Device("sci_s2ap", "p", SCI_SWITCH, "p", "sci_s2b", "vref"),
            Device("sci_i3p", "p", SCI_INV_P, "sci_preb", "pre", "vdd"),
            Device("sci_i2p", "p", SCI_INV_P, "sci_s2b", "s2", "vdd"),
            Device("sci_i1p", "p", SCI_INV_P, "s1b", "s1", "vdd")]
    # a tap column between switches: its supply stub shields each clock stub from the next switch's
    # plate or summing-node stub
    return shielded(nmos), shielded(pmos[:6]) + pmos[6:]


def shielded(devices):
    out = []
    for dev in devices:
        out += [SHIELD, dev]
    return out + [SHIELD]


# --- drawing ---

class Drawing(Sheet):
    def __init__(self):
        super().__init__("simrel_core")
        self.stubs = []     # (layer, x, y_from, y_to, net)
        self.risers = []    # M4 stubs: (x, y_from, y_to, net)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def label(self, spec, x, y, text):
        self.top.shapes(self.layer(TEXT[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.centred(PIN[spec], x, y, 0.2)

    def shapes_of(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((b.to_dtype(self.layout.dbu) for b in region.merged().each()), key=lambda b: b.bbox().left)


class Row:
    """A row of devices; mirrored rows face the channel below them."""

    def __init__(self, drawing, base, mirror, height):
        self.dw, self.base, self.mirror, self.height = drawing, base, mirror, height
        self.x = 0.0
        self.extent = height + 1.0
        self.terminals = []   # (x, y, net)

    def y(self, local):
        return self.base - local if self.mirror else self.base + local

    def box(self, spec, x1, y1, x2, y2):
        self.dw.rect(spec, x1, self.y(y1), x2, self.y(y2))

    def terminal(self, x, local_y, net):
        self.dw.via12(x, self.y(local_y))
        self.terminals.append((x, self.y(local_y), net))

    def device(self, dev, x):
        # every device ends at the row's channel side, so that the stubs of short devices are short too
        base = self.base
        self.base += -(self.height - dev.w) if self.mirror else self.height - dev.w
        result = self.drawn_device(dev, x)
        self.base = base
        return result

    def drawn_device(self, dev, x):
        dw = self.dw
        cell = dw.kit_cell("nmos" if dev.kind == "n" else "pmos", w="%gu" % dev.w, l="%gu" % dev.l, ng=1)
        dw.put(cell, x, self.base, self.mirror)
        activ = dw.shapes_of(cell, ACTIV)[0].bbox()
        strips = dw.shapes_of(cell, METAL1)
        gate = dw.shapes_of(cell, GATPOLY)[0].bbox()
        width = activ.right
        pad_y = dev.w + 0.45
        terminal_y = max(dev.w - 0.15, 0.15)
        left = (strips[0].bbox().left + strips[0].bbox().right) / 2
        right = (strips[-1].bbox().left + strips[-1].bbox().right) / 2
        self.terminal(x + left, terminal_y, dev.s)
        self.terminal(x + right, terminal_y, dev.d)
        if dev.l >= 1.0:
            gate_x = (gate.left + gate.right) / 2
            self.box(GATPOLY, x + gate.left, dev.w, x + gate.right, pad_y + 0.15)
            extra = 0.4
        else:
            # short gate: the contact sits beside the drain, reached by a poly bar above the active area
            gate_x = width + GATE_SIDE
            self.box(GATPOLY, x + gate.left, dev.w, x + gate.right, pad_y + 0.15)
            self.box(GATPOLY, x + gate.left, pad_y - 0.15, x + gate_x + 0.15, pad_y + 0.15)
            extra = GATE_SIDE + 0.45
        cy = self.y(pad_y)
        dw.centred(CONT, x + gate_x, cy, 0.16)
        dw.centred(METAL1, x + gate_x, cy, 0.36)
        dw.via12(x + gate_x, cy)
        self.terminals.append((x + gate_x, cy, dev.g))
        return width + extra, self.height + 0.6

    def tap_column(self, x, net):
        # tie from the tap rail up into the row, where its stub starts
        x = self.legal(x, [(0.0, net)])
        self.box(METAL1, x - 0.15, -1.2, x + 0.15, 0.3)
        self.terminal(x, 0.15, net)
        return x

    def tie_column(self, x):
        # a ptap as tall as the row, its Metal1 taken down to the lower rail (and up to the upper rail,
        # once the group has drawn it); returns its Metal1's centre
        tap = self.dw.kit_cell("ptap1", w="0.78u", l="%gu" % self.height)
        self.dw.put(tap, x, self.y(self.height) if self.mirror else self.y(0.0))
        self.box(METAL1, x + 0.14, -1.2, x + 0.64, 0.3)
        return x + 0.39

    def legal(self, x, offsets):
        return x

    def group(self, devices, kind):
        dw = self.dw
        start = self.x
        columns = [self.tap_column(self.x + 0.15, supply(kind))]
        self.x = columns[-1] + 0.65
        height = 0.0
        ties = []
        for dev in devices:
            if dev == TIE:
                assert kind == "n"
                ties.append(self.tie_column(self.x - 0.4 + TIE_SPACE))
                self.x = ties[-1] + 0.39 + TIE_SPACE
                continue
            if dev == SHIELD:
                columns.append(self.tap_column(self.x + 0.15, supply(kind)))
                self.x = columns[-1] + 0.65
                continue
            x = self.legal(self.x, terminal_offsets(dev))
            step, top = self.device(dev, x)
            height = max(height, top)
            self.x = x + step
        columns.append(self.tap_column(self.x + 0.15, supply(kind)))
        self.x = end = columns[-1] + 0.65
        # taps under the devices, on one rail
        if kind == "n":
            tap, size, y0 = dw.kit_cell("ptap1", **{}), 0.78, -1.5
        else:
            tap, size, y0 = dw.kit_cell("ntap1", **{"w": "1u", "l": "1u"}), 1.0, -1.7
        rails = [y0]
        well_top, buried_top = height + 0.4, height + 0.1
        if self.height > TIE_REACH:
            upper = height + 0.8
            rails.append(upper)
            well_top, buried_top = upper + size + 0.5, upper + size + 0.24
            self.extent = max(self.extent, well_top)
            self.box(METAL1, start, upper + size / 2 - 0.15, end, upper + size / 2 + 0.15)
            for c in columns:
                dw.via12(c, self.y(upper + size / 2))
            for t in ties:
                self.box(METAL1, t - 0.25, self.height - 0.3, t + 0.25, upper + size / 2 + 0.15)

        def fits(pos):
            return start + 0.5 <= pos and pos + size <= end - 1.0 and \
                all(pos + size + 0.3 < c - 0.15 or pos - 0.3 > c + 0.15 for c in columns)
        # taps on a 3 um pitch; a gap between two columns that the pitch leaves empty gets one at its
        # centre, so that the devices between close shield columns have a tie under them too (LU.b)
        taps = [start + 0.5 + 3.0 * k for k in range(int((end - start) / 3.0) + 1)]
        taps = [pos for pos in taps if fits(pos)]
        for a, b in zip(columns, columns[1:]):
            mid = (a + b - size) / 2
            if not any(a < pos < b for pos in taps) and fits(mid):
                taps.append(mid)
        for rail in rails:
            ty = self.y(rail + size) if self.mirror else self.y(rail)
            for pos in taps:
                dw.put(tap, pos, ty)
        self.box(METAL1, start, -1.2, end, -0.9)
        if kind == "p":
            self.box(NWELL, start - 0.5, y0 - 0.5, end + 0.5, well_top)
            # the rule deck grows a buried layer inside every well: one rectangle keeps it from
            # forming slivers against the taps' own
            self.box(NBULAY, start - 0.24, y0 - 0.24, end + 0.24, buried_top)
            self.box(PSD, start + 0.4, -0.3, end - 0.4, height + 0.4)
        self.x = end + GROUP_GAP
        return start, end



def terminal_offsets(dev):
    width = dev.l + 0.68
    gate = 0.34 + dev.l / 2 if dev.l >= 1.0 else width + GATE_SIDE
    return [(0.15, dev.s), (width - 0.15, dev.d), (gate, dev.g)]


def draw():
    dw = Drawing()
    # rows and the channel between them
    ota_n, ota_p = ota_devices()
    cmp_n, cmp_p = cmp_devices()
    tcap_n, tcap_p, (reset_a, reset_b), (update_n, update_p) = tcap_devices()
    sci_n, sci_p = sci_devices()

    row1 = Row(dw, ROW1_BASE, False, max(d.w for d in ota_n + ota_p if d not in (SHIELD, TIE)))
    row1.x = 0.5
    row1.group(ota_n, "n")
    row1.group(ota_p, "p")
    row1_top = ROW1_BASE + row1.extent

    channel_bottom = row1_top + 0.6
    track_y, shields = {}, []
    for i, net in enumerate(reversed(TRACKS)):
        if net.endswith("*"):
            shields.append((net[:-1], channel_bottom + i * TRACK_PITCH))
        else:
            track_y[net] = channel_bottom + i * TRACK_PITCH
    channel_top = channel_bottom + len(TRACKS) * TRACK_PITCH

    # outlines of the timing-cap array and the integrator array, both drawn below
    side = int(round(math.sqrt(TCAP_UNITS * 2)))
    assert side * side == 2 * TCAP_UNITS and side % 2 == 0
    n = side + 2
    tcap_right = X_TCAP + (n - 1) * TCAP_PITCH + TCAP_UNIT
    tcap_top = Y_TCAP + (n - 1) * TCAP_PITCH + TCAP_UNIT

    # integrator array: Cs at the centre, then Ci, then Cn, rest dummies; a dummy row at each end
    active = CS_UNITS + CI_UNITS + CN_UNITS
    cols = 2
    rows_in = int(math.ceil(active / cols))
    slots = [(c, r) for r in range(rows_in) for c in range(cols)]
    cx, cy = (cols - 1) / 2, (rows_in - 1) / 2
    slots.sort(key=lambda s: (round((s[0] - cx) ** 2 + (s[1] - cy) ** 2, 6), (s[0] + s[1]) % 2, s[1]))
    kinds = ["cs"] * CS_UNITS + ["ci"] * CI_UNITS + ["cn"] * CN_UNITS
    plates = {"cs": ("q", "p"), "ci": ("sum", "vth"), "cn": ("vth", "vss"), "dummy": ("vss", "vss")}
    unit = {}
    for i, s in enumerate(slots):
        unit[(s[0], s[1] + 1)] = kinds[i] if i < len(kinds) else "dummy"
    for c in range(cols):
        unit[(c, 0)] = "dummy"
        unit[(c, rows_in + 1)] = "dummy"
    x_sci = tcap_right + 0.6 + 0.6 + 0.6
    # top aligned with the timing caps. The lower dummy row may reach down over the channel's upper
    # tracks, which its vss plates then shield, but no active unit does
    y_sci = max(channel_top + 5.0 - SCI_PITCH, tcap_top - (rows_in + 1) * SCI_PITCH - SCI_UNIT)
    y_sci = min(y_sci, channel_top + 5.0)
    scell = dw.kit_cell("cmim", **{"w": "%gu" % SCI_UNIT, "l": "%gu" % SCI_UNIT})
    top_lines = {"q": 2.0, "vss": 6.2, "sum": 10.4, "vth": 14.6}
    bottom_lines = {"p": 4.1, "vth": 8.3, "vss": 12.5}

    # comparator, timing-cap switches, integrator switches: ramp and p each link two neighbours,
    # the integrator's switches sit next to its array, and each reset switch next to a feed of its cap
    row2_groups = [(cmp_p, "p"), (cmp_n + [reset_b] + tcap_n + [reset_a] + update_n, "n"),
                   (update_p + tcap_p + sci_p, "p"), (sci_n, "n")]
    row2_height = max(d.w for group, _ in row2_groups for d in group if d not in (SHIELD, TIE))
    row2_base = channel_top + 0.6 + row2_height + 0.7
    row2 = Row(dw, row2_base, True, row2_height)
    row2.x = 0.5
    blocked = [(x, net, track_y[net]) for (x, y, net) in row1.terminals]
    # the integrator's top-plate lines come down into the channel from under its array: the switch
    # clocks' stubs keep 1 um off them (an s2 stub under the q line gave 0.2 fF more from s2 than s2b)
    descents = []
    for c in range(cols):
        for net, offset in top_lines.items():
            drawn = any(plates[unit[(c, r)]][0] == net for r in range(rows_in + 2))
            if net != "vss" and drawn and y_sci - 3.0 < track_y[net]:
                descents.append(x_sci + c * SCI_PITCH + offset)

    def legal(x, offsets):
        # keep this row's stubs off the lower row's stubs that reach higher tracks, and apart from
        # those that run beside them for a while: a comparator output beside a vth stub made the
        # integrator's threshold ring in .noise
        while True:
            clash = False
            for ox, net in offsets:
                for bx, bnet, by in blocked:
                    gap = abs(x + ox - bx)
                    if (gap < 0.52 and by >= track_y[net] - 0.4) or \
                            (gap < 2.0 and by > track_y[net] + 1.0 and bnet != net):
                        clash = True
                if net in CLOCKS and any(abs(x + ox - dx) < 1.0 for dx in descents):
                    clash = True
            if not clash:
                return x
            x += 0.1

    row2.legal = legal
    for group, kind in row2_groups:
        row2.group(group, kind)

    # timing capacitor array: 4 x 4 common centroid (rows ABBA, BAAB) in a ring of dummies
    tcell = dw.kit_cell("cmim", **{"w": "%gu" % TCAP_UNIT, "l": "%gu" % TCAP_UNIT})
    pattern = {}
    for r in range(side):
        for c in range(side):
            first = "ca" if (c in (0, side - 1)) == (r % 2 == 0) else "cb"
            pattern[(c + 1, r + 1)] = first
    for r in range(n):
        for c in range(n):
            dw.put(tcell, X_TCAP + c * TCAP_PITCH, Y_TCAP + r * TCAP_PITCH)
    dw.rect(METAL5, X_TCAP - 0.6, Y_TCAP - 0.6, tcap_right + 0.6, tcap_top + 0.6)
    # vss shields on TopMetal1 in every gap, joined to the ring's top plates
    gap = TCAP_PITCH - TCAP_UNIT
    for k in range(n - 1):
        x = X_TCAP + k * TCAP_PITCH + TCAP_UNIT + gap / 2
        dw.rect(TOPMETAL1, x - 0.85, Y_TCAP + 0.54, x + 0.85, tcap_top - 0.54)
        y = Y_TCAP + k * TCAP_PITCH + TCAP_UNIT + gap / 2
        dw.rect(TOPMETAL1, X_TCAP + 0.54, y - 0.85, tcap_right - 0.54, y + 0.85)
    # the ring's top plates joined on TopMetal1, down to the vss bottom plate beside the corners
    ring = [(c, r) for r in range(n) for c in range(n) if (c, r) not in pattern]
    for c, r in ring:
        x0, y0 = X_TCAP + c * TCAP_PITCH, Y_TCAP + r * TCAP_PITCH
        if (c + 1, r) in ring:
            dw.rect(TOPMETAL1, x0 + TCAP_UNIT - 1, y0 + 9, x0 + TCAP_PITCH + 1, y0 + TCAP_UNIT - 9)
        if (c, r + 1) in ring:
            dw.rect(TOPMETAL1, x0 + 9, y0 + TCAP_UNIT - 1, x0 + TCAP_UNIT - 9, y0 + TCAP_PITCH + 1)
    for r in (0, n - 1):
        y0 = Y_TCAP + r * TCAP_PITCH
        dw.rect(METAL5, X_TCAP, y0 - 0.6, X_TCAP - 3.6, y0 + TCAP_UNIT + 0.6)
        dw.rect(TOPMETAL1, X_TCAP + 1, y0 + 9, X_TCAP - 3.4, y0 + 19)
        for k in range(3):
            dw.stack(X_TCAP - 2.4, y0 + 11 + 3 * k, "Metal5", "TopMetal1")
    # CA and CB top plates: TopMetal2 lines in the gaps between columns, CA and CB gaps alternating, so
    # that no line crosses a plate of the other cap; each unit reaches its gap by a short tab
    descent_y = Y_TCAP - 4.0
    for k in range(n - 1):
        net = "ca" if k % 2 == 0 else "cb"
        x = X_TCAP + k * TCAP_PITCH + TCAP_UNIT + (TCAP_PITCH - TCAP_UNIT) / 2
        served = [(c, r) for (c, r), name in pattern.items() if name == net and c in (k, k + 1)]
        top_y = Y_TCAP + max(r for _, r in served) * TCAP_PITCH + TCAP_UNIT / 2 + 1.0
        dw.rect(TOPMETAL2, x - 1.0, descent_y - 1.0, x + 1.0, top_y)
        for c, r in served:
            unit_x = X_TCAP + c * TCAP_PITCH
            via_x = unit_x + 2.2 if c == k + 1 else unit_x + TCAP_UNIT - 2.2
            y = Y_TCAP + r * TCAP_PITCH + TCAP_UNIT / 2
            dw.rect(TOPMETAL2, x, y - 1.0, via_x + (0.95 if via_x > x else -0.95), y + 1.0)
            dw.centred(TOPVIA2, via_x, y, 0.9)
        dw.stack(x, descent_y, "Metal4", "TopMetal2")
        dw.risers.append((x, descent_y, track_y[net], net))
    # vss bottom plate to the vss track
    for c in (1, n - 2):
        x = X_TCAP + c * TCAP_PITCH + 14.0
        dw.risers.append((x, track_y["vss"], row2_base + 4.0, "vss"))
        dw.stack(x, row2_base + 4.0, "Metal4", "Metal5")

    for c in range(cols):
        x0 = x_sci + c * SCI_PITCH
        for r in range(rows_in + 2):
            dw.put(scell, x0, y_sci + r * SCI_PITCH)
        for net, offset in top_lines.items():
            rows = [r for r in range(rows_in + 2) if plates[unit[(c, r)]][0] == net]
            if not rows:
                continue
            x = x0 + offset
            dw.rect(TOPMETAL2, x - 1.0, y_sci - 4.0, x + 1.0, y_sci + max(rows) * SCI_PITCH + SCI_UNIT / 2 + 1.5)
            for r in rows:
                dw.centred(TOPVIA2, x, y_sci + r * SCI_PITCH + SCI_UNIT / 2, 0.9)
            dw.stack(x, y_sci - 3.0, "Metal4", "TopMetal2")
            dw.risers.append((x, track_y[net], y_sci - 3.0, net))
        for net, offset in bottom_lines.items():
            rows = [r for r in range(rows_in + 2) if plates[unit[(c, r)]][1] == net]
            if not rows:
                continue
            x = x0 + offset
            top_y = y_sci + max(rows) * SCI_PITCH + SCI_UNIT / 2 + 2.0
            dw.risers.append((x, track_y[net], top_y, net))
            for r in rows:
                for dy in (-1.5, 1.5):
                    dw.centred(VIA4, x, y_sci + r * SCI_PITCH + SCI_UNIT / 2 + dy, 0.19)

    # stubs down/up to the tracks, the tracks, and the risers on Metal4
    extent = {}
    for row, sign in ((row1, 1), (row2, -1)):
        for x, y, net in row.terminals:
            ty = track_y[net]
            dw.rect(METAL2, x - STUB_W / 2, y - sign * 0.145, x + STUB_W / 2, ty + sign * 0.15)
            dw.via23(x, ty)
            extent.setdefault(net, []).append(x)
    for x, y1, y2, net in dw.risers:
        ty = track_y[net]
        dw.rect(METAL4, x - RISER_W / 2, min(y1, y2) - 0.15, x + RISER_W / 2, max(y1, y2) + 0.15)
        dw.via34(x, ty)
        extent.setdefault(net, []).append(x)
    for net, y in shields:
        x = SHIELD_RISER_X[net]
        dw.rect(METAL4, x - RISER_W / 2, min(y, track_y[net]) - 0.15, x + RISER_W / 2, max(y, track_y[net]) + 0.15)
        dw.via34(x, y)
        dw.via34(x, track_y[net])
        extent[net].append(x)
    left = min(min(xs) for xs in extent.values())
    right = max(max(xs) for xs in extent.values())
    for net, y in shields:
        dw.rect(METAL3, left - 0.3, y - TRACK_W / 2, right + 0.3, y + TRACK_W / 2)
    for net, xs in extent.items():
        ty = track_y[net]
        dw.rect(METAL3, min(xs) - 0.3, ty - TRACK_W / 2, max(xs) + 0.3, ty + TRACK_W / 2)
    for net in PORTS + PROBED:
        dw.label(METAL3, min(extent[net]) - 0.15, track_y[net], net)
    return dw


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/simrel_core.gds"
    dw = draw()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    dw.layout.write(out)
    box = dw.top.dbbox()
    print("simrel_core: %.1f x %.1f um, %.0f um2 -> %s" % (box.width(), box.height(), box.width() * box.height(), out))


if __name__ == "__main__":
    main()
