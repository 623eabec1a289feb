"""Drawing helpers shared by the summing node's layout: kit devices, vias, pins."""

import hashlib
import math
import os
import subprocess
import tempfile

import klayout.db as db

PDK = os.path.join(os.environ["PDK_ROOT"], "sky130A")
MAGICRC = os.path.join(PDK, "libs.tech/magic/sky130A.magicrc")
STDCELL_GDS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
PCELL_DIR = os.path.join("build", "layout", "pcells")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "lvtn": (125, 44), "hvtp": (78, 44), "prbndry": (235, 4),
}
GRID = 0.005  # manufacturing grid, um
PIN_PURPOSE = 16
LABEL_PURPOSE = 5

# METAL STACK
# (cut layer, cut size, cut space, lower enclosure, upper enclosure); the larger
# of each rule's two enclosures is used on every side, so any direction is legal.
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "m1": ("via", 0.15, 0.17, 0.085, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "m3": ("via3", 0.20, 0.20, 0.09, 0.065),
    "m4": ("via4", 0.80, 0.80, 0.19, 0.31),
}
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30, "m5": 1.60}


class Kit:
    """One layout in um, with the kit's devices and standard cells read into it."""

    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self._devices = {}
        self._stdcells = {}
        self._stdlib = None

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    # KIT DEVICES

    def device(self, model, **params):
        """A kit PCell drawn by Magic's device generator, read once per parameter set."""
        words = " ".join(f"{key} {value}" for key, value in sorted(params.items()))
        key = hashlib.sha1(f"{model} {words}".encode()).hexdigest()[:10]
        if key in self._devices:
            return self._devices[key]
        os.makedirs(PCELL_DIR, exist_ok=True)
        gds = os.path.abspath(os.path.join(PCELL_DIR, f"{model}_{key}.gds"))
        if not os.path.exists(gds):
            _magic_pcell(model, words, gds)
        source = db.Layout()
        source.read(gds)
        cell = self.layout.create_cell(f"{model}_{key}")
        cell.copy_tree(source.top_cell())
        self._devices[key] = cell
        return cell

    def stdcell(self, name):
        """A sky130_fd_sc_hd cell copied from the kit's GDS."""
        if name not in self._stdcells:
            if self._stdlib is None:
                self._stdlib = db.Layout()
                self._stdlib.read(STDCELL_GDS)
            cell = self.layout.create_cell(name)
            cell.copy_tree(self._stdlib.cell(name))
            self._stdcells[name] = cell
        return self._stdcells[name]

    # PLACEMENT

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Places child with its bounding box's lower left corner at (x, y); returns the transform."""
        turned = db.DTrans(rotation // 90, mirror, 0, 0)
        box = child.dbbox().transformed(turned)
        trans = db.DTrans(rotation // 90, mirror, x - box.left, y - box.bottom)
        parent.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def shapes(self, cell, layer, trans=None):
        """Boxes of every shape on layer in cell and below, in cell's (or trans's) frame."""
        boxes = []
        found = cell.begin_shapes_rec(self.layer(layer))
        while not found.at_end():
            box = found.shape().dbbox().transformed(found.dtrans())
            boxes.append(box.transformed(trans) if trans is not None else box)
            found.next()
        return boxes

    def texts(self, cell, layer, trans=None):
        """Label texts and their points on layer's label purpose."""
        result = []
        found = cell.begin_shapes_rec(self.layer(layer, LABEL_PURPOSE))
        while not found.at_end():
            shape = found.shape()
            if shape.is_text():
                point = shape.dtext.trans.disp
                point = found.dtrans() * db.DPoint(point.x, point.y)
                if trans is not None:
                    point = trans * point
                result.append((shape.text_string, point))
            found.next()
        return result

    # DRAWING

    def rect(self, cell, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.layer(layer)).insert(box)
        return box

    def wire(self, cell, layer, points, width):
        """A Manhattan path of the given width through points, squared off at the ends."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            half = width / 2
            self.rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)

    def via(self, cell, box, lower, upper):
        """Cuts from layer lower up to layer upper filling box, with metal on every layer between."""
        box = _as_box(box)
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last):
            name = STACK[level]
            cut, size, space, enclosure_low, enclosure_high = CUTS[name]
            margin = max(enclosure_low, enclosure_high)
            inner = box.enlarged(-margin, -margin)
            if inner.width() < size - 1e-9 or inner.height() < size - 1e-9:
                shortfall = max(size - inner.width(), size - inner.height(), 0) / 2
                grown = math.ceil(shortfall / GRID - 1e-6) * GRID
                box = box.enlarged(grown, grown)
                inner = box.enlarged(-margin, -margin)
            self.rect(cell, name, box.left, box.bottom, box.right, box.top)
            self.rect(cell, STACK[level + 1], box.left, box.bottom, box.right, box.top)
            columns = max(1, int((inner.width() + space) // (size + space)))
            rows = max(1, int((inner.height() + space) // (size + space)))
            used_x = columns * size + (columns - 1) * space
            used_y = rows * size + (rows - 1) * space
            x0 = _snap(inner.left + (inner.width() - used_x) / 2)
            y0 = _snap(inner.bottom + (inner.height() - used_y) / 2)
            for column in range(columns):
                for row in range(rows):
                    x = x0 + column * (size + space)
                    y = y0 + row * (size + space)
                    self.rect(cell, cut, x, y, x + size, y + size)
        return box

    def pin(self, cell, layer, box, name):
        """A port: pin shape and label on metal, in cell."""
        box = _as_box(box)
        number, _ = LAYERS[layer]
        cell.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(box)
        self.label(cell, layer, (box.center().x, box.center().y), name)

    def pins(self, cell, ports):
        """Every port of a block's ports map as a pin, so the block can be signed off alone."""
        for name, (layer, box) in ports.items():
            self.pin(cell, layer, box, name)

    def label(self, cell, layer, point, name):
        """A net name on metal with no pin shape, for an inner net that benches probe."""
        number, _ = LAYERS[layer]
        cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(
            db.DText(name, db.DTrans(point[0], point[1])))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def _as_box(box):
    if isinstance(box, db.DBox):
        return box
    x1, y1, x2, y2 = box
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _snap(value, grid=GRID):
    return round(value / grid) * grid


def _magic_pcell(model, words, gds):
    """Runs Magic's sky130 device generator for one device and writes its GDS."""
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "pcell.tcl")
        with open(script, "w") as handle:
            handle.write(
                "load pcell_top -silent\n"
                "box 0 0 0 0\n"
                f"magic::gencell sky130::{model} x1 {words}\n"
                "select top cell\n"
                "set child [lindex [cellname list children pcell_top] 0]\n"
                "load $child\n"
                f"gds write {gds}\n"
                "quit -noprompt\n")
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
            cwd=folder, capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or not os.path.exists(gds) or os.path.getsize(gds) == 0:
            raise RuntimeError(f"Magic could not draw {model} {words}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
