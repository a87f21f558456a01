#!/usr/bin/env python3
# Layout of simrel, the top cell (run by `make layout` after the three blocks): their GDS as instances.
import os
import sys

from kit import M3, M4, M5, Sheet, db

PORTS = ["vdd", "vss", "iref", "vref", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "en", "phi1", "phi2"]
TEXT = 25

# the latch's controls to the core, and the comparator back
BUS = ["sel", "selb", "rsta", "rstb", "s1", "s2", "pre", "cmp"]
# channel tracks between the latch and the blocks above it, from the latch up; "vss*" is a shield
CHANNEL = ["ibl", "vss*", "en", "cmp", "sel", "selb", "rsta", "rstb", "s1", "s2", "pre", "vss*", "phi1", "phi2"]
# the latch's own name of a net
LATCH_NET = {"ibl": "ib", "en": "enp"}
# the DAC's outputs to the core, which run along the core's own tracks
DAC_TO_CORE = ["idac", "ibc", "ibo"]
CODE = ["iref", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]

WIRE = 0.3
PITCH = 0.6
SPACE = 0.22         # from any other shape on the same layer (Mx.b: 0.21)
MARGIN = 1.5         # a channel's first track from a block's edge
GAP = 4.0            # between the DAC and the core
RING_W = 3.0
RING_GAP = 1.5
RING_MARGIN = 3.0    # from the blocks and the channel to the vdd ring
PIN_STUB = 2.0       # past the vss ring to the top's edge


class Block:
    """One block's GDS, copied in as a cell and placed, with its labelled pins in top coordinates."""

    def __init__(self, sheet, name, path):
        source = db.Layout()
        source.read(path)
        top = source.top_cell()
        if top.name != name:
            raise SystemExit("%s: top cell %s, expected %s" % (path, top.name, name))
        self.sheet, self.name, self.source = sheet, name, source
        self.cell = sheet.layout.create_cell(name)
        self.cell.copy_tree(top)
        self.trans = db.DTrans()
        self.merged = {}
        self.pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != TEXT:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    if text.string in self.pins:
                        raise SystemExit("%s: pin %s labelled twice" % (path, text.string))
                    self.pins[text.string] = ((info.layer, 0), db.DPoint(text.x, text.y))

    def local_box(self):
        return self.source.top_cell().dbbox()

    def place(self, trans):
        self.trans = trans
        self.merged = {}
        self.sheet.top.insert(db.DCellInstArray(self.cell.cell_index(), trans))

    def box(self):
        return self.local_box().transformed(self.trans)

    def pin(self, net):
        if net not in self.pins:
            raise SystemExit("%s: no label %s" % (self.name, net))
        layer, point = self.pins[net]
        return layer, self.trans * point

    def shapes(self, layer):
        if layer not in self.merged:
            ly = self.sheet.layout
            region = db.Region(self.cell.begin_shapes_rec(ly.layer(*layer))).merged()
            self.merged[layer] = region.transformed(self.trans.to_itype(ly.dbu))
        return self.merged[layer]

    def track(self, net):
        """The drawn shape under a pin's label, in top coordinates."""
        layer, point = self.pin(net)
        dbu = self.sheet.layout.dbu
        spot = db.Point(round(point.x / dbu), round(point.y / dbu))
        for polygon in self.shapes(layer).each():
            if polygon.bbox().enlarged(1, 1).contains(spot):
                return layer, polygon.bbox().to_dtype(dbu)
        raise SystemExit("%s: label %s is on no %d/%d shape" % (self.name, net, layer[0], layer[1]))

    def clear(self, layer, x1, y1, x2, y2, own=None):
        # True when no shape of the block on this layer comes within SPACE of the box, other than
        # the one it connects to
        dbu = self.sheet.layout.dbu
        probe = db.Region(db.DBox(x1 - SPACE, y1 - SPACE, x2 + SPACE, y2 + SPACE).to_itype(dbu))
        hits = self.shapes(layer) & probe
        if own is not None:
            hits -= db.Region(own.to_itype(dbu))
        return hits.is_empty()


class Top(Sheet):
    def __init__(self):
        super().__init__("simrel")
        self.columns = []    # M4 columns drawn so far: (x, y1, y2)

    def hline(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def column(self, x, y1, y2):
        # an M4 column from one M3 line to another, with a via at each end
        low, high = min(y1, y2), max(y1, y2)
        for cx, clow, chigh in self.columns:
            if abs(cx - x) < PITCH - 0.01 and clow < high + SPACE and low < chigh + SPACE:
                raise SystemExit("M4 columns at x %.2f and %.2f collide" % (x, cx))
        self.columns.append((x, low, high))
        self.vline(M4, x, low - 0.145, high + 0.145)
        self.via34(x, y1)
        self.via34(x, y2)

    def label(self, layer, x, y, name):
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        self.centred((layer[0], 2), x, y, 0.2)


def drop(top, block, net, edge_y, near_x):
    """An M4 column from a pin's M3 track to the block's edge at edge_y, as near near_x as is clear."""
    layer, track = block.track(net)
    if layer != M3:
        raise SystemExit("%s: pin %s is not on Metal3" % (block.name, net))
    y = track.center().y
    low, high = min(y, edge_y), max(y, edge_y)
    candidates = []
    x = track.left + 0.2
    while x <= track.right - 0.2 + 1e-6:
        candidates.append(round(x, 3))
        x += 0.05
    candidates.sort(key=lambda c: abs(c - near_x))
    for x in candidates:
        if any(abs(cx - x) < PITCH - 0.01 for cx, _, _ in top.columns):
            continue
        if block.clear(M4, x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145):
            return x, y
    raise SystemExit("%s: no clear Metal4 column from %s to the edge" % (block.name, net))


def extend(top, block, net, side):
    """The pin's M3 track continued to the block's left or right edge; returns its end."""
    layer, track = block.track(net)
    box = block.box()
    y = track.center().y
    if side == "left":
        x1, x2, end = box.left - 0.3, track.left, box.left - 0.3
    else:
        x1, x2, end = track.right, box.right + 0.3, box.right + 0.3
    if not block.clear(layer, x1, y - WIRE / 2, x2, y + WIRE / 2, own=track):
        raise SystemExit("%s: %s cannot run to the %s edge on its own track" % (block.name, net, side))
    top.hline(layer, x1, x2, y)
    return end, y


def place(top, dac, core, latch):
    """The latch at the bottom, the channel over it, the core above with its controls over the
    latch's, and the DAC left of the core."""
    core_box, latch_box = core.local_box(), latch.local_box()
    shift = core.track("sel")[1].center().x - core_box.left - latch.track("sel")[1].center().x
    # mirrored, so that the latch's lower row (no Metal4) faces the channel
    latch.place(db.DTrans(db.DTrans.M0, db.DVector(shift, latch_box.top)))
    channel, shields = {}, []
    for k, name in enumerate(CHANNEL):
        y = round(latch.box().top + MARGIN + k * PITCH, 3)
        if name.endswith("*"):
            shields.append(y)
        else:
            channel[name] = y
    channel_top = latch.box().top + 2 * MARGIN + (len(CHANNEL) - 1) * PITCH
    core.place(db.DTrans(db.DVector(-core_box.left, channel_top - core_box.bottom)))

    # the DAC left of the core, its outputs on its lower edge at the end next to the core, that edge
    # just above the level of the core's idac track and its shields
    turn = facing(dac)
    box = dac.local_box().transformed(turn)
    level = core.track("idac")[1].center().y + PITCH + WIRE / 2 + MARGIN
    dac.place(db.DTrans(db.DVector(core.box().left - GAP - box.right, level - box.bottom)) * turn)
    return channel, shields


def facing(block):
    """The orientation that puts the edge nearest the DAC's outputs at the bottom, outputs at the right."""
    box = block.local_box()
    points = [block.pins[net][1] for net in DAC_TO_CORE + ["ibl"]]
    centre = db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    distances = {"left": centre.x - box.left, "right": box.right - centre.x,
                 "bottom": centre.y - box.bottom, "top": box.top - centre.y}
    nearest = min(distances, key=distances.get)
    turn = db.DTrans({"bottom": db.DTrans.R0, "top": db.DTrans.R180,
                      "left": db.DTrans.R90, "right": db.DTrans.R270}[nearest])
    moved = box.transformed(turn)
    if (turn * centre).x < moved.center().x:
        turn = db.DTrans(db.DTrans.M90) * turn
    return turn


def wire_bus(top, core, latch, channel):
    # a column down from each core track and one up from the latch's, joined in the channel
    for net in BUS:
        y = channel[net]
        own = LATCH_NET.get(net, net)
        x_core, y_core = drop(top, core, net, y, latch.track(own)[1].center().x)
        top.column(x_core, y, y_core)
        x_latch, y_latch = drop(top, latch, own, y, x_core)
        top.column(x_latch, y_latch, y)
        top.hline(M3, min(x_core, x_latch) - 0.15, max(x_core, x_latch) + 0.15, y)


def wire_dac(top, dac, core, latch, channel):
    # each output on its core track continued under the DAC's edge and up into the DAC's pin
    for net in DAC_TO_CORE:
        end, y = extend(top, core, net, "left")
        x = dac_pin(top, dac, net, y)
        top.hline(M3, x - 0.15, end, y)
    shield_idac(top, core, dac)

    # ibl down into the channel and up from the latch's ib
    x_dac = dac_pin(top, dac, "ibl", channel["ibl"])
    x_latch, y_latch = drop(top, latch, "ib", channel["ibl"], x_dac)
    top.column(x_latch, y_latch, channel["ibl"])
    top.hline(M3, min(x_dac, x_latch) - 0.15, max(x_dac, x_latch) + 0.15, channel["ibl"])


def dac_pin(top, dac, net, y):
    """An M4 line from a DAC pin on the DAC's lower edge down to an M3 line at y; returns its x."""
    layer, stub = dac.track(net)
    if layer != M4 or abs(stub.bottom - dac.box().bottom) > 0.5:
        raise SystemExit("simrel_dac: pin %s is not on Metal4 at its lower edge" % net)
    x = stub.center().x
    for cx, low, high in top.columns:
        if abs(cx - x) < PITCH - 0.01 and low < stub.bottom + SPACE and y < high + SPACE:
            raise SystemExit("simrel_dac: the line from %s meets a column at x %.2f" % (net, cx))
    top.columns.append((x, y, stub.bottom))
    top.vline(M4, x, y - 0.145, stub.bottom + 0.3, stub.width())
    top.via34(x, y)
    return x


def shield_idac(top, core, dac):
    # the core's vss shield tracks beside idac continued past the DAC's idac pin
    track = core.track("idac")[1]
    y = track.center().y
    stop = dac.track("idac")[1].center().x - PITCH
    box, dbu = core.box(), top.layout.dbu
    for side in (-PITCH, PITCH):
        line = db.DBox(box.left - 1.0, y + side - 0.05, track.left, y + side + 0.05)
        ends = [p.bbox().to_dtype(dbu) for p in core.shapes(M3).each() if p.bbox().to_dtype(dbu).overlaps(line)]
        if not ends:
            raise SystemExit("simrel_core: no shield beside idac")
        top.hline(M3, stop - 0.15, min(e.left for e in ends) + 0.3, y + side)


def wire_supplies(top, dac, core, latch, shields):
    """Two Metal5 rings around the blocks, vdd inside; each block's supply tracks run out to them."""
    inner = (dac.box() + core.box() + latch.box()).enlarged(RING_MARGIN + RING_W, RING_MARGIN + RING_W)
    outer = inner.enlarged(RING_W + RING_GAP, RING_W + RING_GAP)
    rings = {"vdd": ring(top, inner), "vss": ring(top, outer)}

    # the core and the latch on Metal3 to the right, the DAC on Metal4 up
    for block in (core, latch):
        for net, centre in rings.items():
            end, y = extend(top, block, net, "right")
            top.hline(M3, end, centre.right, y)
            top.stack(centre.right, y, "Metal3", "Metal5")
    for net, centre in rings.items():
        layer, stub = dac.track(net)
        if layer != M4 or abs(stub.top - dac.box().top) > 0.5:
            raise SystemExit("simrel_dac: %s is not on Metal4 at the edge away from the channel" % net)
        x = stub.center().x
        top.vline(M4, x, stub.top - 0.3, centre.top + 0.305, stub.width())
        top.stack(x, centre.top, "Metal4", "Metal5")

    # the channel's shields to vss on the left
    right = max(x for x, _, _ in top.columns) + 1.0
    for y in shields:
        top.hline(M3, rings["vss"].left, right, y)
        top.stack(rings["vss"].left, y, "Metal3", "Metal5")
    return rings, outer.enlarged(PIN_STUB, PIN_STUB)


def ring(top, box):
    """A Metal5 ring of RING_W whose outer edge is box; returns the box of its centre line."""
    half = RING_W / 2
    top.rect(M5, box.left, box.bottom, box.right, box.bottom + RING_W)
    top.rect(M5, box.left, box.top - RING_W, box.right, box.top)
    top.rect(M5, box.left, box.bottom, box.left + RING_W, box.top)
    top.rect(M5, box.right - RING_W, box.bottom, box.right, box.top)
    return db.DBox(box.left + half, box.bottom + half, box.right - half, box.top - half)


def wire_pins(top, dac, core, latch, channel, rings, edge):
    # the top's pins at its edge: the code and iref straight up from the DAC on Metal4, the rest on
    # Metal3 at the right
    pins = {}
    end, y = extend(top, core, "vref", "right")
    top.hline(M3, end, edge.right, y)
    pins["vref"] = (M3, edge.right - 0.15, y)
    for net, centre in rings.items():
        y = centre.top - 2 * RING_W
        top.stack(centre.right, y, "Metal3", "Metal5")
        top.hline(M3, centre.right, edge.right, y)
        pins[net] = (M3, edge.right - 0.15, y)
    for net in ("en", "phi1", "phi2"):
        own = LATCH_NET.get(net, net)
        x, y = drop(top, latch, own, channel[net], latch.track(own)[1].right)
        top.column(x, y, channel[net])
        top.hline(M3, x - 0.15, edge.right, channel[net])
        pins[net] = (M3, edge.right - 0.15, channel[net])
    for net in CODE:
        layer, stub = dac.track(net)
        if layer != M4 or abs(stub.top - dac.box().top) > 0.5:
            raise SystemExit("simrel_dac: %s is not on Metal4 at the edge away from the channel" % net)
        x = stub.center().x
        top.vline(M4, x, stub.top - 0.3, edge.top, stub.width())
        pins[net] = (M4, x, edge.top - 0.15)
    for net in PORTS:
        top.label(*pins[net], net)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/simrel.gds"
    folder = os.path.dirname(out) or "."
    top = Top()
    dac = Block(top, "simrel_dac", os.path.join(folder, "simrel_dac.gds"))
    core = Block(top, "simrel_core", os.path.join(folder, "simrel_core.gds"))
    latch = Block(top, "simrel_latch", os.path.join(folder, "simrel_latch.gds"))

    channel, shields = place(top, dac, core, latch)
    wire_bus(top, core, latch, channel)
    wire_dac(top, dac, core, latch, channel)
    rings, edge = wire_supplies(top, dac, core, latch, shields)
    wire_pins(top, dac, core, latch, channel, rings, edge)

    # origin at the lower left corner
    box = top.top.dbbox()
    top.top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    top.write(out)
    box = top.top.dbbox()
    print("simrel: %.1f x %.1f um, %.0f um2 -> %s" % (box.width(), box.height(), box.width() * box.height(), out))


if __name__ == "__main__":
    main()
