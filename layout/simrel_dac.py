#!/usr/bin/env python3
# Layout of simrel_dac (run by `make layout`): the unit array with its dummy ring over two bands of rows.
import csv
import os
import sys

from kit import GATPOLY, CONT, NWELL, NBULAY, M1, M2, M3, M4, Sheet
from simrel_latch import Row, landing, devices, TRACK_PITCH, TRACK_W, STUB_W

PORTS = ["vdd", "vss", "iref", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "idac", "ibc", "ibo", "ibl"]
SOUTH_PINS = ["idac", "ibc", "ibo", "ibl"]
NORTH_PINS = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "iref"]
BITS = range(8)
CODE_NETS = ["b%d" % k for k in BITS] + ["bn%d" % k for k in BITS]

# unit array: 8 columns of 40 rows inside a ring of dummies
COLUMNS, ROWS = 8, 40
UNIT = (0.8, 40.0)
CASCODE = (0.5, 1.0)
ROW_PITCH = 1.8
COLUMN_PITCH = 43.6
TAP_ROWS = (12, 26)   # an ntap strip above each of these rows, and one below and above the ring
TAP_ROW = 1.6
CASCODE_X = 40.98     # cascode origin from the unit's origin
TRACK_X = 2.0         # first column track from the unit's origin
COLUMN_TRACK_PITCH = 0.8
BUS_PITCH = 0.5

# lanes of a unit row (from the row's origin)
LANE_DRAIN = 0.15     # cascode drain to its nd track
LANE_MIDDLE = 0.65    # unit drain to its ns track
LANE_GATE = 1.25      # vbp and vcp

STRAP_W = 2.0
EDGE = 6.0            # left of the rows and the array: the supply straps
ROW_START = EDGE + 4.0
PIN_MARGIN = 0.4

# The bands of rows below the array, bottom up. Lines as in the latch: name, drain, gate, source, w, l,
# one line a finger.
def fingers(name, d, g, s, w, l, count):
    return "".join("%s %s %s %s %g %g\n" % (name, d, g, s, w, l) for _ in range(count))


def steering():
    # one slice a bit, so that each bit's code lines stay short and share tracks with the other bits'
    groups = []
    for k in reversed(BITS):
        groups.append(("p", fingers("XMO%d" % k, "idac", "bn%d" % k, "nd%d" % k, 1, 0.3, 1)
                       + fingers("XMD%d" % k, "vss", "b%d" % k, "nd%d" % k, 1, 0.3, 1)
                       + fingers("XMIP%d" % k, "bn%d" % k, "b%d" % k, "vdd", 0.3, 0.13, 1)))
        groups.append(("n", fingers("XMIN%d" % k, "bn%d" % k, "b%d" % k, "vss", 0.15, 0.13, 1)))
    return groups


# MN1 and MN2 interdigitated over two rows, symmetric about the pair's middle
MIRROR = "AABAABAABAABAA"


def mirror(part):
    text = ""
    for c in part:
        if c == "A":
            text += fingers("XMN1", "nx1", "nx1", "vss", 1, 40, 1)
        else:
            text += fingers("XMN2", "nx2", "nx1", "vss", 0.995, 40, 1)
    return text


LOWER_1 = [
    ("n", fingers("XMN3", "nx3", "nx1", "vss", 1, 160, 1)
     + fingers("XMAS", "ngd", "nx1", "vss", 0.6, 160, 1)),
    ("n", fingers("XMAIN", "ngo", "ngd", "vss", 0.15, 0.5, 1)
     + fingers("XMAP", "vbp", "iref", "nap", 0.3, 1, 1)
     + fingers("XMAQ", "nap", "ngo", "vss", 0.15, 10, 1)
     + fingers("XMN2M", "na2", "na2", "vss", 0.5, 20, 1)
     + fingers("XMN2N", "ng2", "na2", "vss", 0.5, 20, 1)
     + fingers("XMN2C", "vbp", "ng2", "nx2", 1, 1, 16)),
]

UPPER_1 = steering() + [
    ("n", fingers("XMN1C", "iref", "iref", "nx1", 4, 1, 10) + fingers("XMN3C", "vcp", "iref", "nx3", 4, 1, 1)),
    ("p", fingers("XMBC", "nbc", "vbp", "vdd", 4.75, 10, 4)
     + fingers("XMBCC", "ibc", "vcp", "nbc", 4, 1, 10)
     + fingers("XMBO", "nbo", "vbp", "vdd", 4.75, 10, 2)
     + fingers("XMBOC", "ibo", "vcp", "nbo", 4, 1, 5)
     + fingers("XMBL", "nbl", "vbp", "vdd", 3.8, 10, 1)
     + fingers("XMBLC", "ibl", "vcp", "nbl", 4, 1, 2)
     + fingers("XMPB", "vcp", "vcp", "vdd", 0.6, 20, 1)),
    ("p", fingers("XMAIP", "ngo", "ngd", "vdd", 0.15, 0.5, 1)
     + fingers("XMARC", "ngd", "vcp", "nar", 0.5, 1, 4)
     + fingers("XMN2P", "na2", "nx1", "nt2", 0.5, 8, 1)
     + fingers("XMN2Q", "ng2", "nx2", "nt2", 0.5, 8, 1)
     + fingers("XMLD", "nx2", "vcp", "nx2", 0.5, 1, 32)
     + "CAP vdd ng2 8\n"),
]

LOWER_2 = [("n", mirror(MIRROR[:10]))]

UPPER_2 = [
    ("n", mirror(MIRROR[10:])),
    ("p", fingers("XMN2L", "nt2", "vbp", "vdd", 0.8, 40, 2) + fingers("XMAR", "nar", "vbp", "vdd", 0.8, 40, 4)),
]


def deepest(groups):
    return max(w for _, text in groups for *_, w, _l in devices(text))


def nets_of(groups):
    found = []
    for _, text in groups:
        for _name, d, g, s, _w, _l in devices(text):
            for net in (d, g, s):
                if net not in found:
                    found.append(net)
        for line in text.split("\n"):
            if line.startswith("CAP"):
                found += [n for n in line.split()[1:3] if n not in found]
    return found + [n for n in ("vdd", "vss") if n not in found]


class Band:
    """A lower row facing up and an upper row facing down around one channel of Metal3 tracks."""

    def __init__(self, sh, base, lower_groups, upper_groups, slot):
        self.nets = nets_of(lower_groups + upper_groups)
        depth = deepest(lower_groups)
        self.lower = Row(sh, base + depth + 2.0, True, depth)
        self.lower.x = ROW_START
        for kind, text in lower_groups:
            self.lower.group(kind, text)

        if slot is None:
            slot = {net: k for k, net in enumerate(self.nets)}
        self.low = self.lower.edge + 1.2
        self.track = {net: self.low + slot[net] * TRACK_PITCH for net in self.nets}
        self.high = self.low + max(slot[n] for n in self.nets) * TRACK_PITCH

        depth = deepest(upper_groups)
        self.upper = Row(sh, self.high + 1.3, False, depth)
        self.upper.x = ROW_START
        for kind, text in upper_groups:
            self.upper.group(kind, text)
        self.top = self.upper.edge + depth + 2.4
        self.right = max(self.lower.x, self.upper.x)

        self.reach = {net: [] for net in self.nets}
        for x, _y, net in self.lower.terminals + self.upper.terminals + self.upper.plates:
            self.reach[net].append(x)

    def blocked(self):
        # x spans where the upper row's Metal4 stubs and cap plates come down through the channel
        spans = [(x - 0.15, x + 0.15) for x, _y, _net in self.upper.terminals + self.upper.plates]
        plates = sorted(x for x, _y, _net in self.upper.plates)
        if plates:
            spans.append((plates[0] - 1.0, plates[-1] + 1.0))
        return spans

    def wire(self, sh, extra):
        for x, y, net in self.lower.terminals:
            sh.rect(M2, x - STUB_W / 2, y - 0.145, x + STUB_W / 2, self.track[net] + 0.145)
            sh.via23(x, self.track[net])
        for x, y, net in self.upper.terminals:
            landing(sh, x, y)
            sh.rect(M4, x - STUB_W / 2, self.track[net] - 0.145, x + STUB_W / 2, y + 0.145)
            sh.via34(x, self.track[net])
        for x, y, net in self.upper.plates:
            sh.rect(M4, x - STUB_W / 2, self.track[net] - 0.145, x + STUB_W / 2, y + 0.145)
            sh.via34(x, self.track[net])
        for net, xs in self.reach.items():
            xs = xs + extra.get(net, [])
            y = self.track[net]
            sh.rect(M3, min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)


def pack(reach, order):
    """Slots for each group of nets in turn, bottom up; within a group, left-edge packing."""
    slot, base = {}, 0
    for group in order:
        ends = []
        for net in sorted(group, key=lambda n: min(reach[n])):
            left, right = min(reach[net]), max(reach[net])
            for k, end in enumerate(ends):
                if end + 1.5 < left:
                    slot[net], ends[k] = base + k, right
                    break
            else:
                slot[net] = base + len(ends)
                ends.append(right)
        base += len(ends)
    return slot


# --- placement of the units ---

def places():
    """Bit (0..7, "ref" or "dummy") of every inner place (row, column), as point-symmetric pairs."""
    bit = {}
    centre_r, centre_c = (ROWS - 1) / 2, (COLUMNS - 1) / 2
    central = range(ROWS // 2 - 4, ROWS // 2 + 4)

    # MSB on the checkerboard outside the central rows; the reference next in, bit 6 outermost
    for r in range(ROWS):
        for c in range(COLUMNS):
            if r in central:
                continue
            if (r + c) % 2 == 0:
                bit[r, c] = 7
            else:
                bit[r, c] = "ref" if abs(r - centre_r) < 12 else 6

    # the small bits in the central rows, the smallest nearest the centre
    pairs = sorted({min((r, c), (ROWS - 1 - r, COLUMNS - 1 - c)) for r in central for c in range(COLUMNS)},
                   key=lambda p: (abs(p[1] - centre_c) * COLUMN_PITCH, abs(p[0] - centre_r) * ROW_PITCH, p))
    order = [0] + [k for k in range(1, 6) for _ in range(2 ** (k - 1))]
    for (r, c), k in zip(pairs, order):
        mirror_place = (ROWS - 1 - r, COLUMNS - 1 - c)
        if k == 0:
            bit[r, c], bit[mirror_place] = 0, "dummy"
        else:
            bit[r, c] = bit[mirror_place] = k
    return bit


def column_nets():
    return ["vbp", "vcp", "npr"] + ["ns%d" % k for k in reversed(BITS)] + ["nd%d" % k for k in reversed(BITS)]


class Array:
    """The units, their cascodes, the column tracks and the buses below."""

    def __init__(self, sh, x0, y0):
        self.sh = sh
        self.x0 = x0
        self.bus_top = y0 + len(column_nets()) * BUS_PITCH + 0.6
        self.y0 = self.bus_top + 3.8               # origin of the ring's bottom row
        self.width = (COLUMNS + 2) * COLUMN_PITCH
        self.height = (ROWS + 2) * ROW_PITCH + len(TAP_ROWS) * TAP_ROW
        self.top = self.y0 + self.height + 3.0
        self.bus = {net: self.bus_top - 0.3 - i * BUS_PITCH for i, net in enumerate(column_nets())}
        self.tracks = {}                           # (column, net) -> highest y that the track reaches
        self.bit = places()
        self.table = []

    def origin(self, r, c):
        # ring included: r, c from -1 to ROWS, COLUMNS
        taps = sum(1 for t in TAP_ROWS if t < r)
        return self.x0 + 0.5 + (c + 1) * COLUMN_PITCH, self.y0 + (r + 1) * ROW_PITCH + taps * TAP_ROW

    def track_x(self, c, net):
        return self.origin(0, c)[0] + TRACK_X + column_nets().index(net) * COLUMN_TRACK_PITCH

    def free_spans(self):
        # bus band x spans where column tracks come down (no via of a line may land there)
        return [(self.origin(0, c)[0] + TRACK_X - 0.4,
                 self.origin(0, c)[0] + TRACK_X + len(column_nets()) * COLUMN_TRACK_PITCH) for c in range(COLUMNS)]

    def draw(self):
        sh = self.sh
        unit = sh.kit_cell("pmos", w="%gu" % UNIT[0], l="%gu" % UNIT[1], ng=1)
        cascode = sh.kit_cell("pmos", w="%gu" % CASCODE[0], l="%gu" % CASCODE[1], ng=1)
        number = 0
        for r in range(-1, ROWS + 1):
            for c in range(-1, COLUMNS + 1):
                bit = self.bit.get((r, c), "dummy")
                x, y = self.origin(r, c)
                sh.put(unit, x, y)
                self.heads(x, y)
                # A dummy gets no cascode: the sign-off simulates every extracted device, dummies
                # included, and the cascodes' own matching does not matter.
                if bit == "dummy":
                    self.tie_dummy(x, y)
                else:
                    sh.put(cascode, x + CASCODE_X, y)
                    self.cascode_head(x, y)
                    self.connect(r, c, x, y, bit)
                self.table.append((number, bit, x + 0.34 + UNIT[1] / 2, y + UNIT[0] / 2))
                number += 1

        # ntap strips between rows (a strip within 20 um of every P+ active), the wells and each
        # column's supply bar
        left = self.x0 - 0.2
        right = self.origin(0, COLUMNS)[0] + CASCODE_X + CASCODE[1] + 1.2
        strip = sh.kit_cell("ntap1", w="%gu" % round(right - left - 0.8, 2), l="1u")
        rows = []
        for r in (-2,) + TAP_ROWS + (ROWS,):
            y = self.origin(r + 1, 0)[1] - 1.6 if r < 0 else self.origin(r, 0)[1] + 2.0
            sh.put(strip, left + 0.4, y)
            rows.append(y)
        bottom, top = rows[0] - 0.4, rows[-1] + 1.4
        for c in range(-1, COLUMNS + 1):
            x = self.origin(0, c)[0]
            sh.rect(M1, x - 0.3, bottom, x + 0.23, top)
        sh.rect(NWELL, left, bottom - 0.5, right, top + 0.5)
        sh.rect(NBULAY, left + 0.26, bottom - 0.24, right - 0.26, top + 0.24)
        self.vdd_bars = [(bottom - 1.2, bottom + 0.1), (top - 0.1, top + 1.2)]
        for low, high in self.vdd_bars:
            sh.rect(M1, self.x0 - EDGE + 0.5, low, right, high)

        # column tracks down to their buses
        ends = {}
        for (c, net), high in self.tracks.items():
            x = self.track_x(c, net)
            sh.rect(M3, x - 0.145, self.bus[net] - 0.145, x + 0.145, high + 0.145)
            sh.via23(x, self.bus[net])
            ends.setdefault(net, []).append(x)
        self.bus_ends = ends

    def buses(self, extra):
        for net, xs in self.bus_ends.items():
            xs = xs + extra.get(net, [])
            y = self.bus[net]
            self.sh.rect(M2, min(xs) - 0.3, y - 0.13, max(xs) + 0.3, y + 0.13)

    def heads(self, x, y):
        # gate contacts on poly extended above the actives
        sh = self.sh
        sh.rect(GATPOLY, x + 0.34, y + 0.9, x + 0.34 + UNIT[1], y + 1.4)
        for k in range(int(UNIT[1] / 2)):
            sh.centred(CONT, x + 1.34 + 2 * k, y + LANE_GATE, 0.16)
        sh.rect(M1, x + 0.6, y + 1.11, x + UNIT[1] + 0.08, y + 1.39)

    def cascode_head(self, x, y):
        sh = self.sh
        gx = x + CASCODE_X + 0.34
        sh.rect(GATPOLY, gx, y + 0.6, gx + CASCODE[1], y + 1.4)
        sh.centred(CONT, gx + CASCODE[1] / 2, y + LANE_GATE, 0.16)
        sh.centred(M1, gx + CASCODE[1] / 2, y + LANE_GATE, 0.36)
        # unit drain to cascode source
        sh.rect(M1, x + 40.45, y, x + CASCODE_X + 0.23, y + 0.5)

    def tie_dummy(self, x, y):
        sh = self.sh
        sh.rect(M1, x + 0.07, y + 1.11, x + 40.61, y + 1.39)
        sh.rect(M1, x + 40.45, y + 0.5, x + 40.61, y + 1.2)

    def connect(self, r, c, x, y, bit):
        sh = self.sh
        middle = "npr" if bit == "ref" else "ns%d" % bit
        drain = "vbp" if bit == "ref" else "nd%d" % bit
        gate_x = x + CASCODE_X + 0.34 + CASCODE[1] / 2
        for net, lane, start in (("vbp", LANE_GATE, None), ("vcp", LANE_GATE, gate_x),
                                 (middle, LANE_MIDDLE, x + 40.53), (drain, LANE_DRAIN, x + CASCODE_X + 1.53)):
            tx = self.track_x(c, net)
            if start is None:
                sh.via12(tx, y + lane)
                sh.centred(M2, tx, y + lane, 0.52, 0.29)
            else:
                sh.via12(start, y + lane)
                sh.rect(M2, tx, y + lane - STUB_W / 2, start, y + lane + STUB_W / 2)
            sh.via23(tx, y + lane)
            self.tracks[c, net] = max(self.tracks.get((c, net), 0), y + lane)

    def write_table(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        with open(path, "w", newline="") as f:
            out = csv.writer(f)
            out.writerow(["unit", "bit", "x_um", "y_um"])
            for number, bit, x, y in self.table:
                out.writerow([number, bit, "%.3f" % x, "%.3f" % y])


# --- vertical Metal4 lines between the channels, the buses and the pins ---

SOUTH, CHANNEL_1, ROW_1, CHANNEL_2, ROW_2, BUS, NORTH = range(7)


def place_lines(bands, array, width):
    """One Metal4 line a net that has to reach more than one level, each at an x that no stub blocks."""
    levels = {}
    for net in SOUTH_PINS:
        levels.setdefault(net, set()).add(SOUTH)
    for net in NORTH_PINS:
        levels.setdefault(net, set()).add(NORTH)
    for level, band in ((CHANNEL_1, bands[0]), (CHANNEL_2, bands[1])):
        for net in band.nets:
            if net not in ("vdd", "vss"):
                levels.setdefault(net, set()).add(level)
    for net in ("vbp", "vcp") + tuple("nd%d" % k for k in BITS):
        levels[net].add(BUS)

    obstacles = [(x0, x1, CHANNEL_1, ROW_1) for x0, x1 in bands[0].blocked()]
    obstacles += [(x0, x1, CHANNEL_2, ROW_2) for x0, x1 in bands[1].blocked()]
    obstacles += [(x0, x1, BUS, BUS) for x0, x1 in array.free_spans()]

    # A line that comes down through channel 1 to a track under the idac trunk keeps out of the
    # steering block, where it would cross the code lines and the trunk.
    steering = [x for x, _y, net in bands[0].upper.terminals if net in switched()]
    start, end = min(steering) - 3.0, max(steering) + 3.0
    lines = {}
    for net in sorted(levels, key=lambda n: n not in switched()):
        if len(levels[net]) < 2:
            continue
        low, high = min(levels[net]), max(levels[net])
        terminals = [x for band in bands for x in band.reach.get(net, [])]
        near = sum(terminals) / len(terminals)
        candidates = sorted(frange(EDGE + 1.0, width - 1.0, 0.1), key=lambda x: abs(x - near))
        if net not in switched() and low <= CHANNEL_1 < high:
            candidates = [x for x in candidates if x < start or x > end]
        if net == "iref":
            # left of b7, so that the top edge has the schematic's port order
            candidates = [x for x in candidates if x < start]
        for x in candidates:
            if all(not (low <= hi and lo <= high) or x < x0 - 0.5 or x > x1 + 0.5
                   for x0, x1, lo, hi in obstacles):
                break
        else:
            raise SystemExit("simrel_dac: no room for the line of %s" % net)
        lines[net] = (x, low, high)
        obstacles.append((x - 0.15, x + 0.15, low, high))
    return lines, levels


def switched():
    return CODE_NETS + ["idac"] + ["nd%d" % k for k in BITS]


def frange(start, stop, step):
    count = int((stop - start) / step)
    return [round(start + k * step, 3) for k in range(count)]


def draw(slots=None):
    sh = Sheet("simrel_dac")
    bands = []
    base = PIN_MARGIN + 0.6
    for k, (lower, upper) in enumerate(((LOWER_1, UPPER_1), (LOWER_2, UPPER_2))):
        band = Band(sh, base, lower, upper, None if slots is None else slots[k])
        bands.append(band)
        base = band.top + 0.6
    array = Array(sh, EDGE, base)
    array.draw()
    width = max(max(b.right for b in bands), array.x0 + array.width) + 1.0
    lines, levels = place_lines(bands, array, width)
    top = array.top + PIN_MARGIN

    extra = [{}, {}]
    for net, (x, low, high) in lines.items():
        for k, level in enumerate((CHANNEL_1, CHANNEL_2)):
            if level in levels[net]:
                extra[k].setdefault(net, []).append(x)
    full = [0.5, width + 5.5]
    for k in range(2):
        extra[k]["vdd"] = extra[k]["vss"] = full

    if slots is not None:
        for band, more in zip(bands, extra):
            band.wire(sh, more)
        array.buses({net: [x] for net, (x, low, high) in lines.items() if BUS in levels[net]})
        y_of = lambda net, level: {SOUTH: 0.2, NORTH: top - 0.2, BUS: array.bus.get(net),
                                   CHANNEL_1: bands[0].track.get(net), CHANNEL_2: bands[1].track.get(net)}[level]
        for net, (x, low, high) in lines.items():
            ys = [y_of(net, level) for level in levels[net]]
            sh.rect(M4, x - 0.145, min(ys) - 0.145, x + 0.145, max(ys) + 0.145)
            for level in levels[net]:
                y = y_of(net, level)
                if level in (CHANNEL_1, CHANNEL_2):
                    sh.via34(x, y)
                elif level == BUS:
                    sh.via23(x, y)
                    sh.via34(x, y)
                    sh.centred(M3, x, y, 0.29, 0.52)
            if SOUTH in levels[net]:
                sh.pin(M4, x, 0.2, net)
            if NORTH in levels[net]:
                sh.pin(M4, x, top - 0.2, net)
        supplies(sh, bands, array, width, top)
        pinned = [net for net in lines if levels[net] & {SOUTH, NORTH}] + ["vss", "vdd"]
        if sorted(pinned) != sorted(PORTS):
            raise SystemExit("simrel_dac: pins %s, ports %s" % (sorted(pinned), sorted(PORTS)))

    sh.bands, sh.array, sh.width, sh.height = bands, array, width + 6.0, top
    return sh


def supplies(sh, bands, array, width, top):
    # vss and vdd as wide Metal4 straps on both sides, joined by the channels' supply tracks and the
    # array's Metal1 bars
    for side, (vss_x, vdd_x) in (("left", (1.0, 3.6)), ("right", (width + 5.0, width + 2.4))):
        for net, x in (("vss", vss_x), ("vdd", vdd_x)):
            sh.rect(M4, x - STRAP_W / 2, 0.0, x + STRAP_W / 2, top)
            for band in bands:
                for dx in (-0.5, 0.0, 0.5):
                    sh.via34(x + dx, band.track[net])
        for low, high in array.vdd_bars:
            for dx in (-0.5, 0.0, 0.5):
                for dy in (0.3, 0.9):
                    sh.via12(vdd_x + dx, low + dy)
                    sh.via23(vdd_x + dx, low + dy)
                    sh.via34(vdd_x + dx, low + dy)
            sh.rect(M2, vdd_x - 0.8, low + 0.1, vdd_x + 0.8, high - 0.1)
            sh.rect(M3, vdd_x - 0.8, low + 0.1, vdd_x + 0.8, high - 0.1)
        if side == "left":
            sh.pin(M4, vss_x, top - 1.0, "vss")
            sh.pin(M4, vdd_x, top - 1.0, "vdd")
    for low, high in array.vdd_bars:
        sh.rect(M1, 1.0, low, width + 5.0, high)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/simrel_dac.gds"
    table = sys.argv[2] if len(sys.argv) > 2 else "build/simrel_dac_placement.csv"
    first = draw()
    lines, levels = place_lines(first.bands, first.array, first.width - 6.0)
    slots = []
    for k, band in enumerate(first.bands):
        reach = {net: xs[:] for net, xs in band.reach.items()}
        level = (CHANNEL_1, CHANNEL_2)[k]
        for net, (x, low, high) in lines.items():
            if level in levels[net]:
                reach[net].append(x)
        span = [0.5, first.width - 0.5]
        reach["vss"] = reach["vss"] + span
        reach["vdd"] = reach["vdd"] + span
        # the idac trunk right under the code lines' and nd tracks: the upper row's stubs to the code
        # tracks end above it, and its way down to the pin crosses no code line
        rest = [n for n in band.nets if n not in switched() + ["vdd", "vss"]]
        code = [n for n in band.nets if n in switched() and n != "idac"]
        order = [["vss"], ["vdd"], rest] + ([["idac"], code] if "idac" in band.nets else [])
        slots.append(pack(reach, order))
    sh = draw(slots)
    sh.write(out)
    sh.array.write_table(table)
    print("simrel_dac: %.1f x %.1f um, %.0f um2 -> %s, %s"
          % (sh.width, sh.height, sh.width * sh.height, out, table))


if __name__ == "__main__":
    main()
