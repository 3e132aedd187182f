#!/usr/bin/env python3
"""Draws the auto-zeroed comparator of cells/comparator.sp with Magic and the kit's device generators."""

from collections import defaultdict

from magic_kit import BUILD, ROOT, Drawing, Mos, fmt, probe, read_flat, write_gds

SCHEMATIC = ROOT / "cells" / "comparator.sp"
WORK = BUILD / "comparator"

STUB = 130           # half width of a pin's metal-1 riser
TRACK = 700          # pitch of the metal-2 tracks beside each row
TRACK_HALF = 200
BAND_GAP = 800       # device edge to the nearest track
ROW_GAP = 1000       # last track of a row to the first of the next
COLUMN = 900         # pitch of the metal-3 columns
COLUMN_HALF = 260    # as wide as a via's pad, which needs 0.24 um2
CHANNEL_GAP = 2000   # rows to the first column
GAP_N = 800          # between nfets with their own rings
GAP_P = 1500         # next to a pfet, whose n-well needs room
GAP_ARRAY = 400      # between the units of a matched array
RING = 500           # substrate ring of a matched array
RING_SPACE = 1000
STRIP_GAP = 500      # between resistor strips
CAP_GAP = 2000       # between capacitor units
CAP_SPACE = 2500     # other metal 3 to a capacitor plate
CAP_COLUMN = 1100    # pitch of the gate columns, whose metal-3 pads under the plates' stubs are wider
TIE = 500            # ring edge to its contact

# The two sides of the comparator, left first. Every row is the mirror image of itself about
# x = 0 with these nets swapped, and so are the two channels of columns beside the rows, which
# keeps the kickback of the latch and the loads of its nodes alike on both sides.
PAIRS = [("outn", "outp"), ("xpreamp_gp", "xpreamp_gn"), ("xlatch_dp", "xlatch_dn"),
         ("xlatch_resetn", "xlatch_setn"), ("xlatch_resetb", "xlatch_setb"),
         ("xlatch_reseta", "xlatch_seta"), ("xlatch_heldb", "xlatch_held"),
         ("xlatch_sb", "xlatch_sa"), ("xlatch_dummyb", "xlatch_decisionb")]
SIDE = {net: side for pair in PAIRS for net, side in zip(pair, (-1, 1))}
PARTNER = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}

# The gates of the input pair run to a channel of their own beside the input capacitors.
CAP_NETS = ("xpreamp_gp", "xpreamp_gn")
SUPPLIES = ("vss", "vdd")


def mos(model, w, l, nf, guard):
    return (model, (("w", fmt(w)), ("l", fmt(l)), ("nf", str(nf)), ("guard", str(guard)),
                    ("topc", "1"), ("botc", "0")))


class Unit:
    """One generated transistor of a row: a whole device, one of its equal parts, or a dummy.

    A flipped single-finger unit has its source on the left, as the mirror image of one that
    is not. Units of two fingers are their own mirror images."""

    def __init__(self, device, parts=1, guard=1, flip=False, dummy_of=None, name=None):
        source = device or dummy_of
        fingers = int(source.size("nf", 1))
        l = source.size("l")
        # l = 0.15 devices are single fingers, because the generator puts alternate gate
        # contacts of a wider one at the bottom.
        nf = 1 if l < 0.2 else max(1, fingers // parts)
        finger = source.size("w") / parts / nf
        if device is None:
            self.nets = ["vdd" if "pfet" in source.model else "vss"] * 4
        else:
            drain, gate, source_net, body = device.nets
            self.nets = [source_net, gate, drain, body] if flip and nf % 2 else device.nets
        self.device, self.guard, self.width = device, guard, finger * nf
        self.name = name or device.name
        self.variant = mos(source.model, finger, l, nf, guard)
        self.pfet = "pfet" in source.model

    def setup(self, geometry):
        self.mos = Mos(geometry[self.variant])
        self.box = self.mos.bbox

    def pins(self, cx, base):
        """Pins as (kind, net, x, y): a strip's top, a gate pad's bottom, a ring tie's top."""
        mos, cy = self.mos, base - self.box[1]
        drain, gate, source, body = self.nets
        pins = [("sd", drain if k % 2 == 0 else source, cx + strip, cy + mos.strip_y[1])
                for k, strip in enumerate(mos.xs)]
        if self.device is not None:
            pins.append(("gate", gate, cx, cy + mos.top[0]))
        if self.guard:
            x, y = self.tie(cx, base)
            pins.append(("tie", body, x, y + 145))
        return pins

    def tie(self, cx, base):
        """Contact on the ring's outer side, on the left in the left half."""
        ring, cy = self.mos.ring[0], base - self.box[1]
        return cx + (ring[0] + 85 if cx <= 0 else ring[2] - 85), cy + ring[1] + TIE

    def draw(self, comparator, cx, base):
        draw, mos, cy = comparator.drawing, self.mos, base - self.box[1]
        draw.place(self.variant, self.name, cx, cy)
        comparator.note(self.device, self.width)
        pad = (cx + mos.pads_x[0], cy + mos.top[0], cx + mos.pads_x[1], cy + mos.top[1])
        if self.device is None:
            # dummy gate to both strips
            draw.rect("metal1", cx + mos.xs[0] - STUB, cy + mos.strip_y[1] - 300, cx + mos.xs[-1] + STUB, pad[3])
        else:
            draw.rect("metal1", *pad)
        if self.guard:
            x, y = self.tie(cx, base)
            draw.rect("viali", x - 85, y - 85, x + 85, y + 85)


class Loads:
    """The eight load strips between a dummy at each end, common-centroid as A B B A B A A B.

    The strips join in series over and under them, and the chains end on the upper pads, which
    face the input pair. Both chains are mirror images, so the ends at outn and outp sit at
    mirrored places, as do the two vdd ends."""

    ORDER = [None, 3, 4, 5, 2, 6, 1, 0, 7, None]   # chain index; under 4 the left side's

    def __init__(self, comparator):
        self.comparator = comparator
        names = comparator.loads()
        self.left = sorted(name for name in names if "loadn" in name)
        self.right = sorted(name for name in names if "loadp" in name)
        self.variant = comparator.res_variant(self.left[0])
        self.pfet, self.guard = False, False

    def setup(self, geometry):
        shapes = geometry[self.variant]
        self.strip_box = shapes["bbox"]
        self.pads = sorted(shapes["m1"], key=lambda r: r[1])
        self.pitch = self.strip_box[2] - self.strip_box[0] + STRIP_GAP
        width = len(self.ORDER) * self.pitch - STRIP_GAP + 2 * 700
        self.box = (-width / 2, self.strip_box[1], width / 2, self.strip_box[3])

    def strips(self, cx, base):
        """(device or None, x, lower pad, upper pad) for every strip, pads as (x, y0, y1)."""
        y = base - self.strip_box[1]
        first = cx - (len(self.ORDER) - 1) / 2 * self.pitch
        found = []
        for i, index in enumerate(self.ORDER):
            name = None if index is None else (self.left[index] if index < 4 else self.right[index - 4])
            x = first + i * self.pitch
            lower, upper = [(x + (r[0] + r[2]) / 2, y + r[1], y + r[3]) for r in (self.pads[0], self.pads[-1])]
            found.append((name, x, lower, upper))
        return found

    def ends(self, name):
        """(lower, upper) nets of a strip."""
        device = self.comparator.d(name)
        first, second = device.nets[:2]
        return (second, first) if int(name[-1]) % 2 == 0 else (first, second)

    @staticmethod
    def pinned(net):
        return net in SUPPLIES or net in SIDE

    def pins(self, cx, base):
        pins = []
        for name, x, lower, upper in self.strips(cx, base):
            net = "vss" if name is None else self.ends(name)[1]
            if self.pinned(net):
                pins.append(("gate", net, upper[0], upper[1]))
        return pins

    def draw(self, comparator, cx, base):
        draw = comparator.drawing
        joints = defaultdict(list)
        for i, (name, x, lower, upper) in enumerate(self.strips(cx, base)):
            draw.place(self.variant, name or f"load_dummy{i}", x, base - self.strip_box[1])
            if name is None:
                # dummy strip tied to vss at both ends
                side = x + (self.strip_box[0] - 300 if i == 0 else self.strip_box[2] + 300)
                for pad in (lower, upper):
                    draw.rect("metal1", min(side, pad[0]) - STUB, pad[1], max(side, pad[0]) + STUB, pad[2])
                draw.rect("metal1", side - STUB, lower[1], side + STUB, upper[2])
                continue
            comparator.note(comparator.d(name), comparator.d(name).size("l"))
            for end, net, pad in zip(("lower", "upper"), self.ends(name), (lower, upper)):
                if not self.pinned(net):
                    joints[(end, net)].append((i, pad))
        levels = defaultdict(list)
        for (end, net), found in sorted(joints.items()):
            assert len(found) == 2, (net, found)
            (i, a), (j, b) = sorted(found)
            middle = (a[1] + a[2]) / 2
            if j - i == 1:
                draw.rect("metal1", a[0] - 125, middle - 400, b[0] + 125, middle + 400)
                continue
            # Bars that overlap on one side of the strips take two heights on the pads.
            level = sum(1 for span in levels[end] if span[0] <= j and i <= span[1])
            assert level < 2, f"three load joints overlap at {net}"
            levels[end].append((i, j))
            y = middle + (-500 if level == 0 else 500)
            for x, _, _ in (a, b):
                draw.cut("metal1", "metal2", x - 130, y - 130, x + 130, y + 130)
            draw.rect("metal2", a[0] - 200, y - 200, b[0] + 200, y + 200)


class Row:
    def __init__(self, name, items, ring=False):
        self.name, self.items, self.ring = name, items, ring

    def setup(self, geometry):
        margin = RING + RING_SPACE if self.ring else 0
        for item in self.items:
            item.setup(geometry)
        width = sum(item.box[2] - item.box[0] for item in self.items)
        for left, right in zip(self.items, self.items[1:]):
            width += self.gap(left, right)
        x = -width / 2
        self.centres = []
        for i, item in enumerate(self.items):
            if i:
                x += self.gap(self.items[i - 1], item)
            self.centres.append(x - item.box[0])
            x += item.box[2] - item.box[0]
        self.half = width / 2 + margin
        self.height = max(item.box[3] - item.box[1] for item in self.items) + 2 * margin
        self.margin = margin
        self.bands = {"sd": defaultdict(list), "gate": defaultdict(list)}
        for item, cx in zip(self.items, self.centres):
            for kind, net, x, _ in item.pins(cx, 0):
                self.bands["gate" if kind == "gate" else "sd"][net].append(x)
        if self.ring:
            for x in self.ring_ties():
                self.bands["sd"]["vss"].append(x)

    def gap(self, left, right):
        if self.ring:
            return GAP_ARRAY
        return GAP_P if left.pfet or right.pfet else GAP_N

    def ring_ties(self):
        return [-self.half + RING / 2, self.half - RING / 2]


class Comparator:
    def __init__(self, devices, ports):
        self.devices, self.ports = devices, ports
        self.drawing = Drawing()
        self.drawn = defaultdict(float)
        self.rows = self.plan()
        variants = {item.variant for row in self.rows for item in row.items}
        variants |= {self.cap_variant(name) for name in self.caps()}
        self.geometry = probe(variants, WORK)
        for row in self.rows:
            row.setup(self.geometry)

    def d(self, name):
        return self.devices[name]

    def loads(self):
        return [name for name, device in self.devices.items() if "res_high_po" in device.model]

    def caps(self):
        return [name for name, device in self.devices.items() if "cap_mim" in device.model]

    def res_variant(self, name):
        return (self.d(name).model, (("l", fmt(self.d(name).size("l"))), ("guard", "0")))

    def cap_variant(self, name):
        device = self.d(name)
        return (device.model, (("w", fmt(device.size("w"))), ("l", fmt(device.size("l"))),
                               ("wmax", "100"), ("lmax", "100")))

    def note(self, device, width):
        if device is not None:
            self.drawn[device.name] += width

    def plan(self):
        """Rows from the bottom. The input pair is a quad of halves in two rows, common-centroid,
        and the latch pair one row of halves, each with a dummy at both ends in one ring."""
        unit = lambda name, flip=False: Unit(self.d(name), flip=flip)
        part = lambda name, i, guard=1: Unit(self.d(name), 2, guard, i == 1, name=f"{name}_{i}")
        dummy = lambda name, i: Unit(None, guard=0, dummy_of=self.d(name), name=f"{name}_dummy{i}")
        p = lambda *names: [unit("xpreamp_" + name) for name in names]
        left = lambda *names: [unit("xlatch_" + name) for name in names]
        right = lambda *names: [unit("xlatch_" + name, True) for name in names]
        inp, inn = "xpreamp_xminp", "xpreamp_xminn"
        lp, ln = "xlatch_xmlp", "xlatch_xmln"
        return [
            Row("bias", p("xmazbn", "xmazbp", "xmazdn", "xmazdp", "xmbleedd", "xmbias", "xmtail", "xmbleedn")),
            Row("loads", [Loads(self)]),
            Row("pair_a", [dummy(inp, 0), part(inp, 0, 0), part(inn, 0, 0), dummy(inp, 1)], True),
            Row("pair_b", [dummy(inp, 2), part(inn, 1, 0), part(inp, 1, 0), dummy(inp, 3)], True),
            Row("bleed", [part("xpreamp_xmbleedp", 0), part("xpreamp_xmbleedm", 0),
                          part("xpreamp_xmbleedm", 1), part("xpreamp_xmbleedp", 1)]),
            Row("switches", p("xmswpn", "xmswpp") + [unit("xpreamp_xmswnp", True), unit("xpreamp_xmswnn", True)]),
            Row("latch_pair", [dummy(ln, 0), part(ln, 0, 0), part(ln, 1, 0), part(lp, 1, 0), part(lp, 0, 0),
                               dummy(ln, 1)], True),
            Row("cross_n", left("xmxp") + [part("xlatch_xmclk", 0), part("xlatch_xmclk", 1)] + right("xmxn")),
            Row("cross_p", left("xmrdp", "xmrrn", "xmyp") + right("xmyn", "xmrsn", "xmrdn")),
            Row("logic_n", [Unit(None, dummy_of=self.d("xlatch_xmo2n"), name="xlatch_xmo2n_dummy")]
                + left("xmdbn", "xmbb1n", "xmbb2n", "xmsb3", "xmsb4")
                + right("xmsa4", "xmsa3", "xmba2n", "xmba1n", "xmo1n", "xmo2n")),
            Row("logic_p", [Unit(None, dummy_of=self.d("xlatch_xmo2p"), name="xlatch_xmo2p_dummy")]
                + left("xmdbp", "xmbb1p", "xmbb2p", "xmsb1", "xmsb2")
                + right("xmsa2", "xmsa1", "xmba2p", "xmba1p", "xmo1p", "xmo2p")),
        ]

    # tracks

    def classify(self):
        """Which nets need columns, and the order of every band's tracks."""
        count = defaultdict(int)
        for row in self.rows:
            for band in row.bands.values():
                for net in band:
                    count[net] += 1
        self.shared = {net for net, n in count.items() if n > 1 or net in self.ports} | set(CAP_NETS)
        for row in self.rows:
            row.slots = {kind: self.slots(band) for kind, band in row.bands.items()}

    def slots(self, band):
        """Tracks of a band from the row outwards, each a list of nets (two for a split track).

        A pair whose sides stay in their own halves shares one track split at x = 0. Pairs that
        cross over get a track each, next to each other between a vss and a vdd track."""
        split, common, crossing = [], [], []
        for net in sorted(band):
            if net in SIDE:
                partner = PARTNER[net]
                if SIDE[net] > 0 and partner in band:
                    continue
                xs, other = band[net], band.get(partner)
                confined = (other is not None and net not in CAP_NETS and max(xs) < 0 < min(other)
                            and sorted(round(-x) for x in other) == sorted(round(x) for x in xs))
                if confined:
                    split.append([net, partner])
                else:
                    crossing.append(net)
            elif net not in SUPPLIES:
                common.append(net)
        ordered = split + [[net] for net in common]
        if crossing:
            block = [[net] for net in crossing] + [[PARTNER[net]] for net in reversed(crossing) if PARTNER[net] in band]
            ordered += [["vss"]] + block + [["vdd"]]
        for net in SUPPLIES:
            if net in band and [net] not in ordered:
                ordered.insert(0, [net])
        return ordered

    def extent(self, net, xs):
        """x span of a track: over its pins and to its columns, and symmetric for a common net."""
        xs = list(xs) + self.columns.get(net, [])
        if net in SIDE:
            return (min(xs) - 300, max(xs) + 300)
        half = max(abs(x) for x in xs) + 300
        return (-half, half)

    # drawing

    def draw(self):
        self.classify()
        draw = self.drawing
        self.place_rows()
        self.side_columns()
        cap_x = max(x for xs in self.columns.values() for x in xs) + CHANNEL_GAP
        self.columns.update({net: [cap_x + i * CAP_COLUMN] for i, net in enumerate(CAP_NETS)})
        self.vias = defaultdict(list)
        for row in self.rows:
            self.draw_row(row)
        self.draw_caps(cap_x + CAP_COLUMN + CAP_SPACE, 0)
        self.draw_columns()
        self.draw_risers()
        missing = [name for name in self.devices if name not in self.drawn]
        assert not missing, f"devices not drawn: {missing}"
        for name, device in self.devices.items():
            expected = device.size("l") if "res_high_po" in device.model else device.size("w")
            assert abs(self.drawn[name] - expected) < 1e-6, (name, self.drawn[name], expected)
        return draw

    def place_rows(self):
        """Heights of the rows and their tracks, from the bottom."""
        bottom = 0
        for row in self.rows:
            below, above = row.slots["sd"], row.slots["gate"]
            row.base = bottom + (BAND_GAP + (len(below) - 1) * TRACK + BAND_GAP if below else 0) + row.margin
            row.top = row.base + row.height - 2 * row.margin
            row.track_y = {}
            for i, slot in enumerate(below):
                for net in slot:
                    row.track_y[("sd", net)] = row.base - row.margin - BAND_GAP - i * TRACK
            for i, slot in enumerate(above):
                for net in slot:
                    row.track_y[("gate", net)] = row.top + row.margin + BAND_GAP + i * TRACK
            row.span = (bottom, max([row.top + row.margin] + list(row.track_y.values())))
            bottom = row.span[1] + ROW_GAP

    def side_columns(self):
        """Columns in the same order on both sides: a pair has its left net on the left and its
        right net on the right, and a common net one column on each side. Each column runs as
        close to the rows it joins as the columns before it allow, pairs first."""
        nets = sorted(net for net in self.shared if net not in CAP_NETS)
        commons = sorted((net for net in nets if net not in SIDE), key=lambda net: (net not in SUPPLIES, net))
        pairs = [(a, b) for a, b in PAIRS if a in self.shared or b in self.shared]
        slots = [[(a, -1), (b, 1)] for a, b in pairs] + [[(net, -1), (net, 1)] for net in commons]
        self.columns, placed = {}, []
        for slot in slots:
            ys = [y for row in self.rows for (_, net), y in row.track_y.items() if net in dict(slot)]
            low, high = min(ys) - 300, max(ys) + 300
            x = max(row.half for row in self.rows if row.span[0] <= high and low <= row.span[1]) + CHANNEL_GAP
            while True:
                clash = [px for px, py0, py1 in placed if abs(px - x) < COLUMN and py0 - 800 < high and low < py1 + 800]
                if not clash:
                    break
                x = max(clash) + COLUMN
            placed.append((x, low, high))
            for net, sign in slot:
                self.columns.setdefault(net, []).append(sign * x)

    def draw_row(self, row):
        draw = self.drawing
        below, above = row.slots["sd"], row.slots["gate"]
        base, top, track_y = row.base, row.top, row.track_y
        for item, cx in zip(row.items, row.centres):
            item.draw(self, cx, base)
            for kind, net, x, y in item.pins(cx, base):
                if kind == "gate":
                    ty = track_y[("gate", net)]
                    draw.rect("metal1", x - 150, y, x + 150, ty + 190)
                else:
                    ty = track_y[("sd", net)]
                    draw.rect("metal1", x - STUB, ty - 190, x + STUB, y)
                draw.rect("via1", x - STUB, ty - STUB, x + STUB, ty + STUB)
        if row.ring:
            box = (-row.half, base - row.margin, row.half, top + row.margin)
            self.tap_ring(box)
            ty = track_y[("sd", "vss")]
            for x in row.ring_ties():
                draw.rect("viali", x - 85, box[1] + RING / 2 - 85, x + 85, box[1] + RING / 2 + 85)
                draw.rect("metal1", x - STUB, ty - 190, x + STUB, box[1] + RING / 2 + 145)
                draw.rect("via1", x - STUB, ty - STUB, x + STUB, ty + STUB)

        # tracks, mirrored for a pair
        for kind, slots in (("sd", below), ("gate", above)):
            band = row.bands[kind]
            spans = {}
            for slot in slots:
                for net in slot:
                    spans[net] = self.extent(net, band.get(net) or [0])
            for net in list(spans):
                partner = PARTNER.get(net)
                if partner in spans and SIDE[net] < 0:
                    a, b = spans[net], spans[partner]
                    mirror = (-a[1], -a[0])
                    if mirror[0] <= b[0] and b[1] <= mirror[1]:
                        spans[partner] = mirror
                    else:
                        spans[net] = spans[partner] = (min(a[0], b[0]), max(a[1], b[1]))
            for net, (x0, x1) in spans.items():
                ty = track_y[(kind, net)]
                draw.rect("metal2", x0, ty - TRACK_HALF, x1, ty + TRACK_HALF)
                for x in self.columns.get(net, []):
                    if x0 < x < x1:
                        self.vias[net].append((x, ty))

    def tap_ring(self, box):
        """A p-tap ring in local interconnect only, so that metal-1 risers cross it freely."""
        draw = self.drawing
        x0, y0, x1, y1 = box
        half = RING / 2
        for a, b, c, d in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                           (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)):
            draw.rect("psubstratepdiff", a, b, c, d)
        for a, b, c, d in ((x0 + half, y0 + half, x1 - half, y0 + half), (x0 + half, y1 - half, x1 - half, y1 - half),
                           (x0 + half, y0 + half, x0 + half, y1 - half), (x1 - half, y0 + half, x1 - half, y1 - half)):
            draw.rect("psubstratepcontact", a - 85, b - 85, c + 85, d + 85)
            draw.rect("locali", a - 170, b - 170, c + 170, d + 170)

    # input capacitors

    def draw_caps(self, left, bottom):
        """Four units stacked as A B B A. Top plates go left to the gate columns, bottom plates
        right to the detector-side risers."""
        draw = self.drawing
        a = sorted(n for n in self.caps() if "cinp" in n)
        b = sorted(n for n in self.caps() if "cinn" in n)
        self.cap_stubs = defaultdict(list)
        y = bottom
        for name in (a[0], b[0], b[1], a[1]):
            shapes = self.geometry[self.cap_variant(name)]
            plate = shapes["m3"][0]
            top = max(shapes["m4"], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            x0, y0 = left - plate[0], y - plate[1]
            draw.place(self.cap_variant(name), name, x0, y0)
            self.note(self.d(name), self.d(name).size("w"))
            gate, detector = self.d(name).nets[:2]
            middle = y0 + (top[1] + top[3]) / 2
            self.cap_stubs[gate].append(("metal4", x0 + top[0], middle))
            self.cap_stubs[detector].append(("metal3", x0 + plate[2], middle))
            y += plate[3] - plate[1] + CAP_GAP
        self.cap_right = left + plate[2] - plate[0]

    def draw_columns(self):
        draw = self.drawing
        for net, stubs in self.cap_stubs.items():
            if net in self.columns:
                x = self.columns[net][0]
                for _, edge, y in stubs:
                    draw.rect("metal4", x - 300, y - 1000, edge + 500, y + 1000)
                    draw.cut("metal3", "metal4", x - 160, y - 160, x + 160, y + 160)
                    self.vias[net].append((x, None, y))
        spans = {}
        for net, xs in self.columns.items():
            ys = [via[-1] for via in self.vias[net]]
            assert ys, f"column of {net} joins nothing"
            spans[net] = [min(ys) - 300, max(ys) + 300]
        for a, b in PAIRS:
            if a in spans and b in spans:
                low, high = min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1])
                spans[a] = spans[b] = [low, high]
        for net, xs in self.columns.items():
            for x in xs:
                draw.rect("metal3", x - COLUMN_HALF, spans[net][0], x + COLUMN_HALF, spans[net][1])
            for via in self.vias[net]:
                if len(via) == 2:
                    x, y = via
                    draw.cut("metal2", "metal3", x - 140, y - 140, x + 140, y + 140)
            if net in self.ports:
                draw.label(net, "metal3", xs[0], sum(spans[net]) / 2)

    def draw_risers(self):
        """Detector-side risers right of the capacitors, with their labels."""
        draw = self.drawing
        nets = sorted((net for net, stubs in self.cap_stubs.items() if stubs[0][0] == "metal3"),
                      key=lambda net: -abs(self.cap_stubs[net][0][2] - self.cap_stubs[net][1][2]))
        for i, net in enumerate(nets):
            x = self.cap_right + CAP_SPACE + (len(nets) - 1 - i) * COLUMN
            ys = [stub[2] for stub in self.cap_stubs[net]]
            for _, edge, stub_y in self.cap_stubs[net]:
                draw.rect("metal3", edge - 500, stub_y - 1000, x + COLUMN_HALF, stub_y + 1000)
            draw.rect("metal3", x - COLUMN_HALF, min(ys) - 1000, x + COLUMN_HALF, max(ys) + 1000)
            draw.label(net, "metal3", x, sum(ys) / 2)


def main():
    ports, devices = read_flat(SCHEMATIC, "comparator")
    comparator = Comparator(devices, ports)
    write_gds("comparator", ports, comparator.draw(), comparator.geometry, WORK / "magic")


if __name__ == "__main__":
    main()
