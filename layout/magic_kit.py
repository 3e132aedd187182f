"""Magic runs, subcircuit reading and kit device placement shared by the layout scripts."""

import math
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Every length is in nm on the 5 nm grid, which is also Magic's internal unit for this kit.
GRID = 5


def snap(value):
    return int(round(value / GRID)) * GRID


# schematic reader

class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    def size(self, key, default=None):
        return self.params.get(key, default)


def read_subckt(path, name):
    """Ports and kit devices of one subcircuit, by instance name."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            # A line with no kit model places a subcircuit, whose name ends its nets.
            kit = [i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            model = kit[0] if kit else max(i for i, word in enumerate(words) if "=" not in word)
            params = {}
            for word in words[model + 1:]:
                key, value = word.split("=")
                params[key.lower()] = float(value)
            devices[words[0]] = Device(words[0], words[1:model], words[model], params)
    if ports is None or not devices:
        sys.exit(f"no {name} subcircuit in {path}")
    return ports, devices


# drawing and Magic script

class Drawing:
    """Paint, generator instances and labels of the top cell, written out as a Magic script."""

    METALS = ["locali", "metal1", "metal2", "metal3", "metal4"]
    CUTS = {("locali", "metal1"): ("viali", 170), ("metal1", "metal2"): ("via1", 260),
            ("metal2", "metal3"): ("via2", 280), ("metal3", "metal4"): ("via3", 320)}
    ORDER = ["psubstratepdiff"] + METALS + ["psubstratepcontact", "viali", "via1", "via2", "via3"]

    def __init__(self):
        self.paint = defaultdict(list)
        self.instances = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        assert layer in self.ORDER, layer
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.paint[layer].append((x0, y0, x1, y1))

    def cut(self, lower, upper, x0, y0, x1, y1):
        """A contact area between two adjacent layers, with both metals grown around it."""
        kind, least = self.CUTS[(lower, upper)]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 < least:
            x0, x1 = (x0 + x1 - least) / 2, (x0 + x1 + least) / 2
        if y1 - y0 < least:
            y0, y1 = (y0 + y1 - least) / 2, (y0 + y1 + least) / 2
        grow = 80 if kind == "viali" else 60
        for layer in (lower, upper):
            # Pads on m3 and m4 are also grown to their 0.24 um2 minimum area.
            smallest = 520 if layer in ("metal3", "metal4") else 0
            grow_x = max(grow, (smallest - (x1 - x0)) / 2)
            grow_y = max(grow, (smallest - (y1 - y0)) / 2)
            self.rect(layer, x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)
        self.rect(kind, x0, y0, x1, y1)

    def stack(self, lower, upper, x, y):
        """Contacts from one layer up to another, centred on (x, y)."""
        levels = self.METALS[self.METALS.index(lower):self.METALS.index(upper) + 1]
        for low, high in zip(levels, levels[1:]):
            self.cut(low, high, x, y, x, y)

    def place(self, variant, name, x, y):
        """A generated device with its origin at (x, y)."""
        self.instances.append((variant, name, snap(x), snap(y)))

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, snap(x), snap(y)))

    def script(self, cell, ports, geometry, gds):
        lines = ["snap internal", "drc off", f"load {cell}",
                 "proc place {model name x y params} {",
                 "  box values $x $y $x $y",
                 "  magic::gencell sky130::$model $name {*}$params",
                 "}"]
        # The generator puts a new cell at a fixed offset from the box, which the probe found.
        for variant, name, x, y in self.instances:
            model, params = variant
            dx, dy = geometry[variant]["offset"]
            arguments = " ".join(f"{key} {value}" for key, value in params)
            lines.append(f"place {model} {name} {(x - dx) // GRID} {(y - dy) // GRID} {{{arguments}}}")
        lines.append("select top cell")
        for layer in self.ORDER:
            for x0, y0, x1, y1 in self.paint.get(layer, []):
                lines.append(f"box values {x0 // GRID} {y0 // GRID} {x1 // GRID} {y1 // GRID}")
                lines.append(f"paint {layer}")
        for net, layer, x, y in self.labels:
            lines.append(f"box values {x // GRID} {y // GRID} {x // GRID} {y // GRID}")
            lines.append(f"label {net} c {layer}")
            lines.append(f"port make {ports.index(net) + 1}")
        lines += [f"gds write {gds}", "quit -noprompt"]
        return "\n".join(lines) + "\n"


def run_magic(script, where):
    where.mkdir(parents=True, exist_ok=True)
    for stale in where.glob("*.mag"):
        stale.unlink()
    (where / "run.tcl").write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"],
                            cwd=where, capture_output=True, text=True)
    (where / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"magic failed, see {where / 'magic.log'}")


# generator probe

LAYERS = {"tap": (65, 44), "m1": (68, 20), "m3": (70, 20), "m4": (71, 20), "capm": (89, 44)}


def probe(variants, where=BUILD):
    """Generates every device variant once and reads back its shapes about its own origin."""
    variants = sorted(set(variants))
    step = 200000
    lines = ["snap internal", "drc off", "load probe"]
    for index, (model, params) in enumerate(variants):
        arguments = " ".join(f"{key} {value}" for key, value in params)
        lines += [f"box values {index * step // GRID} 0 {index * step // GRID} 0",
                  f"magic::gencell sky130::{model} p{index} {arguments}"]
    gds = where / "probe.gds"
    lines += [f"gds write {gds}", "quit -noprompt"]
    run_magic("\n".join(lines) + "\n", where / "probe")
    layout = kdb.Layout()
    layout.read(str(gds))
    result = {}
    for instance in layout.cell("probe").each_inst():
        assert instance.trans.rot == 0 and not instance.trans.is_mirror()
        index = round(instance.bbox().left / step)
        cell = instance.cell
        shapes = {"offset": (instance.trans.disp.x - index * step, instance.trans.disp.y)}
        for name, (layer, datatype) in LAYERS.items():
            found = layout.find_layer(layer, datatype)
            region = kdb.Region() if found is None else kdb.Region(cell.begin_shapes_rec(found)).merged()
            shapes[name] = sorted((box.left, box.bottom, box.right, box.top)
                                  for box in (polygon.bbox() for polygon in region.each()))
        box = cell.bbox()
        shapes["bbox"] = (box.left, box.bottom, box.right, box.top)
        result[variants[index]] = shapes
    assert len(result) == len(variants), "a generated device is missing from the probe"
    return result


def fmt(value):
    return f"{value:.4g}"


def mos_variant(device, nf):
    finger = round(device.size("w") / device.size("nf", 1) * 1000 / GRID) * GRID / 1000
    return (device.model, (("w", fmt(finger)), ("l", fmt(device.size("l"))), ("nf", str(nf)),
                           ("guard", "0")))


def switch_variant(device):
    # Wide devices are folded into fingers of at most 16 um. At l = 0.15 um they stay whole,
    # because the generator then puts every other gate contact at the bottom.
    w, l = device.size("w"), device.size("l")
    nf = 1 if l < 0.2 else max(1, math.ceil(w / 16))
    return (device.model, (("w", fmt(w / nf)), ("l", fmt(l)), ("nf", str(nf)), ("guard", "1"),
                           ("topc", "1"), ("botc", "0")))


def res_variant(device):
    return (device.model, (("l", fmt(device.size("l"))), ("guard", "0")))


def cap_variant(device):
    # The generator stops at 30 um unless its limits are raised.
    return (device.model, (("w", fmt(device.size("w"))), ("l", fmt(device.size("l"))),
                           ("wmax", "100"), ("lmax", "100")))


class Mos:
    """Pins of a generated transistor about its origin."""

    def __init__(self, shapes):
        metal = shapes["m1"]
        strips = sorted((r for r in metal if r[1] < 0 < r[3]), key=lambda r: r[0])
        self.xs = [(r[0] + r[2]) // 2 for r in strips]
        self.strip_y = (strips[0][1], strips[0][3])
        pads = [r for r in metal if r[1] > 0 or r[3] < 0]
        upper = [r for r in pads if r[1] > 0]
        lower = [r for r in pads if r[3] < 0]
        self.top = (min(r[1] for r in upper), max(r[3] for r in upper))
        self.bottom = (min(r[1] for r in lower), max(r[3] for r in lower)) if lower else None
        self.pads_x = (min(r[0] for r in pads), max(r[2] for r in pads))
        self.ring = shapes["tap"]
        self.bbox = shapes["bbox"]
        self.pitch = self.xs[1] - self.xs[0] if len(self.xs) > 1 else None


class Frame:
    """A local frame whose x axis points either way."""

    def __init__(self, drawing, x, y, sign):
        self.drawing, self.x, self.y, self.sign = drawing, x, y, sign

    def global_x(self, x):
        return self.x + self.sign * x

    def global_y(self, y):
        return self.y + y

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, self.global_x(x0), self.global_y(y0), self.global_x(x1), self.global_y(y1))

    def cut(self, lower, upper, x0, y0, x1, y1):
        self.drawing.cut(lower, upper, self.global_x(x0), self.global_y(y0),
                         self.global_x(x1), self.global_y(y1))


def substrate_strip(drawing, x0, y0, x1, y1, windows=()):
    """A p-tap strip up to metal 1, with via1 windows (centres along a horizontal strip)."""
    drawing.rect("psubstratepdiff", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) / 2
        drawing.rect("psubstratepcontact", x0 + 200, middle - 85, x1 - 200, middle + 85)
        drawing.rect("locali", x0 + 100, middle - 170, x1 - 100, middle + 170)
        drawing.rect("metal1", x0 + 100, middle - 230, x1 - 100, middle + 230)
        edges = [x0 + 300] + [edge for w in windows for edge in (w - 330, w + 330)] + [x1 - 300]
        for a, b in zip(edges[::2], edges[1::2]):
            if b - a >= 170:
                drawing.rect("viali", a, middle - 85, b, middle + 85)
        for w in windows:
            drawing.rect("via1", w - 130, middle - 130, w + 130, middle + 130)
    else:
        middle = (x0 + x1) / 2
        drawing.rect("psubstratepcontact", middle - 85, y0 + 200, middle + 85, y1 - 200)
        drawing.rect("locali", middle - 170, y0 + 100, middle + 170, y1 - 100)
        drawing.rect("metal1", middle - 230, y0 + 100, middle + 230, y1 - 100)
        drawing.rect("viali", middle - 85, y0 + 300, middle + 85, y1 - 300)


# hierarchy

def read_flat(path, name, prefix="", nets=None):
    """Ports and kit devices of a subcircuit with its subcircuit instances expanded in place.

    A device or inner net of instance x1 is named x1_NAME, as in signoff's flat extraction."""
    ports, devices = read_subckt(path, name)
    nets = dict(zip(ports, ports)) if nets is None else nets
    rename = lambda net: nets.get(net, prefix + net)
    flat = {}
    for device in devices.values():
        mapped = [rename(net) for net in device.nets]
        if device.model.startswith("sky130_fd_pr__"):
            flat[prefix + device.name] = Device(prefix + device.name, mapped, device.model, device.params)
            continue
        inner, _ = read_subckt(path, device.model)
        assert len(inner) == len(mapped), f"{device.name} has {len(mapped)} nets for {len(inner)} ports"
        _, expanded = read_flat(path, device.model, f"{prefix}{device.name}_", dict(zip(inner, mapped)))
        flat.update(expanded)
    return ports, flat


# output

def write_gds(cell, ports, drawing, geometry, where, extra=()):
    """Writes build/layout/CELL.gds from a drawing whose labels are exactly the ports.

    extra holds Magic commands that run just before the GDS is written.
    """
    labelled = sorted(net for net, *_ in drawing.labels)
    if labelled != sorted(ports):
        sys.exit(f"ports labelled {labelled}, expected {sorted(ports)}")
    gds = BUILD / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    script = drawing.script(cell, ports, geometry, gds).splitlines()
    at = next(k for k, line in enumerate(script) if line.startswith("gds write"))
    script[at:at] = list(extra)
    run_magic("\n".join(script) + "\n", where)
    if not gds.exists():
        sys.exit(f"no {gds} was written, see {where / 'magic.log'}")
    print(f"wrote {gds.relative_to(ROOT)}")
