"""Kit devices and drawing primitives"""

import os
import subprocess
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# Label and pin purposes of each routing layer
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# Cut, spacing and the two enclosures (narrow side, long side) of each via, lower metal first
VIAS = {
    "li": ("mcon", 0.17, 0.19, 0.03, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.055, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.065, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.065, 0.09),
}

# Smallest width of each routing layer
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def box(x, y, width, height):
    """Rectangle of the given size centred on (x, y)."""
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def center(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


class Device:
    """A generated kit cell, with its terminals found by position."""

    def __init__(self, key, cell):
        self.key = key
        self.cell = cell
        self.bbox = rect_of(cell)
        self.shapes = {}
        for polygon in cell.polygons:
            layer = (polygon.layer, polygon.datatype)
            self.shapes.setdefault(layer, []).append(rect_of(polygon))
        met1 = sorted(self.shapes.get(LAYERS["met1"], []))
        diff = self.shapes.get(LAYERS["diff"])
        if diff:
            # MOSFET: strips across the diffusion, gate contacts beyond it
            x0, y0, x1, y1 = diff[0]
            self.diff = diff[0]
            self.strips = [r for r in met1 if r[1] < y1 and r[3] > y0]
            self.gates = [r for r in met1 if r[1] >= y1 or r[3] <= y0]
        elif LAYERS["capm"] in self.shapes:
            # MIM: the wide met4 is the top plate, the narrow one the bottom plate's contact
            plates = sorted(self.shapes[LAYERS["met4"]], key=lambda r: r[2] - r[0])
            self.top = plates[-1]
            self.bottom_contact = plates[0]
            self.bottom = self.shapes[LAYERS["met3"]][0]
        else:
            # Resistor: one met1 head at each end
            self.heads = sorted(met1, key=lambda r: r[1])

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def generate(specs, folder):
    """Have Magic's kit generators write each device once, and read them back."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for key, (generator, params) in specs.items():
        words = " ".join(f"{name} {value}" for name, value in params.items())
        lines.append(f"set name [magic::gencell_makecell sky130::{generator} {words}]")
        lines.append("load $name")
        lines.append(f"gds write {key}.gds")
    lines.append("quit -noprompt")
    script = folder / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    for old in folder.glob("*.gds"):
        old.unlink()

    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed, see {folder / 'magic.log'}")

    devices = {}
    for key in specs:
        path = folder / f"{key}.gds"
        if not path.exists():
            raise RuntimeError(f"magic wrote no {path.name}, see {folder / 'magic.log'}")
        library = gdstk.read_gds(str(path))
        tops = library.top_level()
        if len(tops) != 1:
            raise RuntimeError(f"{path.name} holds {len(tops)} top cells")
        cell = tops[0]
        cell.name = f"{key}_{cell.name}"
        devices[key] = Device(key, cell)
    return devices


class Placed:
    """A device placed in the drawing, mirrored about its own axes if asked."""

    def __init__(self, device, x, y, flip_x=False, flip_y=False):
        self.device = device
        self.x, self.y = snap(x), snap(y)
        self.flip_x, self.flip_y = flip_x, flip_y

    def point(self, px, py):
        if self.flip_x:
            px = -px
        if self.flip_y:
            py = -py
        return self.x + px, self.y + py

    def map(self, rect):
        xa, ya = self.point(rect[0], rect[1])
        xb, yb = self.point(rect[2], rect[3])
        return (snap(min(xa, xb)), snap(min(ya, yb)), snap(max(xa, xb)), snap(max(ya, yb)))

    def reference(self):
        # gdstk reflects about x before it rotates
        if self.flip_x and self.flip_y:
            return gdstk.Reference(self.device.cell, (self.x, self.y), rotation=3.141592653589793)
        if self.flip_x:
            return gdstk.Reference(self.device.cell, (self.x, self.y), rotation=3.141592653589793,
                                   x_reflection=True)
        return gdstk.Reference(self.device.cell, (self.x, self.y), x_reflection=self.flip_y)

    @property
    def bbox(self):
        return self.map(self.device.bbox)

    def strips(self):
        return sorted((self.map(r) for r in self.device.strips), key=lambda r: r[0])

    def gates(self):
        return sorted((self.map(r) for r in self.device.gates), key=lambda r: r[0])

    def heads(self):
        return [self.map(r) for r in self.device.heads]


class Drawing:
    """The top cell, with straight wires, vias, taps and pins."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.placed = []

    def place(self, device, x, y, flip_x=False, flip_y=False):
        placed = Placed(device, x, y, flip_x, flip_y)
        self.cell.add(placed.reference())
        self.placed.append(placed)
        return placed

    def mos(self, placed, gap=0.2, width=0.4, drain_at=0.5):
        """Terminals of a MOSFET: the gate contacts joined on met1, the sources joined
        on met1 beyond the diffusion's edge away from the gate, the drains on met2."""
        device = placed.device
        x0, y0, x1, y1 = device.diff
        strips = sorted(device.strips)
        sources, drains = strips[0::2], strips[1::2]
        gates = device.gates
        gate = (min(r[0] for r in gates), gates[0][1], max(r[2] for r in gates), gates[0][3])
        above = gate[1] >= y1
        if above:
            bar = (sources[0][0], y0 - gap - width, sources[-1][2], y0 - gap)
        else:
            bar = (sources[0][0], y1 + gap, sources[-1][2], y1 + gap + width)
        self.rect("met1", placed.map(gate))
        self.rect("met1", placed.map(bar))
        for strip in sources:
            self.rect("met1", placed.map((strip[0], min(bar[1], strip[1]), strip[2], max(bar[3], strip[3]))))
        middle = y0 + drain_at * (y1 - y0)
        for strip in drains:
            cx = (strip[0] + strip[2]) / 2
            self.via("met1", "met2", placed.map((cx - 0.13, middle - 0.16, cx + 0.13, middle + 0.16)))
        drain = (drains[0][0] + 0.115 - 0.13, middle - 0.16, drains[-1][2] - 0.115 + 0.13, middle + 0.16)
        self.rect("met2", placed.map(drain))
        return {"gate": placed.map(gate), "source": placed.map(bar), "drain": placed.map(drain)}

    def merge(self, layer, placed):
        """Fill the gaps in one layer between devices that sit closer than its spacing."""
        rects = [p.map(r) for p in placed for r in p.device.shapes.get(LAYERS[layer], [])]
        self.rect(layer, span(rects))

    def rect(self, layer, rect):
        x0, y0, x1, y1 = (snap(v) for v in rect)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on {layer}: {rect}")
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def hwire(self, layer, x0, x1, y, width):
        """Horizontal wire centred on y."""
        self.rect(layer, (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))

    def vwire(self, layer, x, y0, y1, width):
        """Vertical wire centred on x."""
        self.rect(layer, (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))

    def cuts(self, layer, rect, size, space, margin_x, margin_y=None):
        x0, y0, x1, y1 = rect
        if margin_y is None:
            margin_y = margin_x
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin_x - size + 1e-6) // pitch + 1)
        rows = int((y1 - y0 - 2 * margin_y - size + 1e-6) // pitch + 1)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {layer} cut in {rect}")
        start_x = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
        start_y = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = start_x + column * pitch
                cy = start_y + row * pitch
                self.rect(layer, (cx, cy, cx + size, cy + size))

    def via(self, lower, upper, rect):
        """Stack of vias from metal lower to metal upper, both drawn over rect."""
        first, last = METALS.index(lower), METALS.index(upper)
        if last <= first:
            raise ValueError(f"no via from {lower} up to {upper}")
        for metal in METALS[first:last + 1]:
            self.rect(metal, rect)
        # Put the larger enclosure at the ends of the longer side
        wide = rect[2] - rect[0] >= rect[3] - rect[1]
        for metal in METALS[first:last]:
            name, size, space, narrow, long = VIAS[metal]
            if wide:
                self.cuts(name, rect, size, space, long, narrow)
            else:
                self.cuts(name, rect, size, space, narrow, long)

    def tap(self, kind, rect, metal=True):
        """Substrate (p) or well (n) tap strip on li, with contacts up to met1 if asked."""
        x0, y0, x1, y1 = rect
        self.rect("tap", rect)
        self.rect("li", rect)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, (x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125))
        if kind == "n":
            self.rect("nwell", (x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18))
        self.cuts("licon", rect, 0.17, 0.17, 0.12)
        if metal:
            self.rect("met1", rect)
            self.cuts("mcon", rect, 0.17, 0.19, 0.1)

    def ring(self, kind, rect, width):
        """Tap strips around rect, which is the ring's outer edge."""
        x0, y0, x1, y1 = rect
        self.tap(kind, (x0, y0, x1, y0 + width))
        self.tap(kind, (x0, y1 - width, x1, y1))
        self.tap(kind, (x0, y0 + width, x0 + width, y1 - width))
        self.tap(kind, (x1 - width, y0 + width, x1, y1 - width))

    def pin(self, net, layer, rect):
        """Port: pin shape and label on the metal's own purposes."""
        self.rect(layer, rect)
        self.rect(PIN[layer], rect)
        self.label(net, layer, rect)

    def label(self, net, layer, rect):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(net, center(rect), layer=number, texttype=datatype))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


def span(rects):
    """Smallest rectangle holding every one of rects."""
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))
