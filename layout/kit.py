# Drawing helpers on the kit's PCells, for the blocks drawn after the core.
import os
import shutil
import sys
import tempfile

_KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [_KIT, _KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402

# The PCell library preprocesses its modules into fixed file names in the temporary folder, so
# parallel layout builds must each import it from a folder of their own.
_scratch = tempfile.mkdtemp(prefix="simrel-kit-")
tempfile.tempdir = _scratch
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    tempfile.tempdir = None
    shutil.rmtree(_scratch, ignore_errors=True)

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TM1 = (126, 0)
LABEL = {M3: (30, 25), M4: (50, 25)}
PIN = {M3: (30, 2), M4: (50, 2)}


class Sheet:
    """One top cell and the kit's PCells placed in it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def kit_cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def put(self, cell, x, y, flip=False):
        trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def extent(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: b.left)

    # vias with their landing pads
    def via12(self, x, y):
        self.centred(M1, x, y, 0.31)
        self.centred(V1, x, y, 0.19)
        self.centred(M2, x, y, 0.29)

    def via23(self, x, y):
        self.centred(M2, x, y, 0.29)
        self.centred(V2, x, y, 0.19)
        self.centred(M3, x, y, 0.29)

    def via34(self, x, y):
        self.centred(M3, x, y, 0.29)
        self.centred(V3, x, y, 0.19)
        self.centred(M4, x, y, 0.29)

    def stack(self, x, y, bottom, top):
        self.put(self.kit_cell("via_stack", b_layer=bottom, t_layer=top), x, y)

    def pin(self, layer, x, y, name):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        self.centred(PIN[layer], x, y, 0.2)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
