#!/usr/bin/env python3
"""Draws the bias reference of cells/bias_ref.sp with Magic and the kit's device generators."""

from collections import defaultdict

from magic_kit import (BUILD, ROOT, Device, Drawing, Mos, cap_variant, probe, read_subckt,
                       res_variant, write_gds)

SCHEMATIC = ROOT / "cells" / "bias_ref.sp"

# Every row of devices sends its pins in metal 3 stubs up or down into the channel over or
# under it, where each net has a metal 2 track. Tracks of a net in several channels meet in its
# metal 3 column. The pfet rows, their channels and the columns on the right sit in one n-well
# at vdd, so pgate, pgate_out, pcas and pout see vdd under them and not the substrate. Magic
# still gives every wire some capacitance to the substrate, in proportion to its length and
# about twice as much for metal 3 as for metal 1, so the bias lines are kept short.

TRACK_PITCH = 850
CHANNEL_MARGIN = 900     # row edge to the nearest track
SEGMENT_GAP = 2000       # last strip of a segment to the first strip of the next
GATE_TAP = 900           # first strip to the via stack on the gate bar
STRIP_PIN = 250          # strip end to its via stack
STUB = 150               # half width of a metal 3 stub
COLUMN_PITCH = 1100
TAP_WIDTH = 600
TAP_HALF = 1500
TAP_REACH = 22000        # tap to the far edge of the devices after it
WELL_MARGIN = 1500       # nfet row to the edge of the n-well

SUPPLIES = ("vdd", "vss")

# Output array: every unit column and every unit row holds one unit of each output mirror and
# one empty slot, so all four share one centroid.
OUTPUTS = [("xmpl", "xmplc"), ("xmpe", "xmpec"), ("xmplb", "xmplbc"), ("xmpeb", "xmpebc")]
ARRAY_SIZE = 5

# Track order in a channel, vss-held lines first
RANKS = ["vss", "ngate", "ncas", "n1_drain", "n2_drain", "n2_source", "n4_drain", "n5_drain", "start",
         "ib_det", "ib_cmp", "p1_drain", "p2_drain", "p3_drain", "det_mid", "cmp_mid", "lag_mid", "lead_mid",
         "lag_b_mid", "lead_b_mid", "pgate", "pcas", "pout", "pgate_out", "vdd",
         "ib_lag_b", "ib_lead_b", "ib_lag", "ib_lead"]

# Left of the rows: pgate_out's column in the n-well, then the output columns outside it
WELL_LEFT = -2500
PGATE_OUT_X = -1200
OUTPUT_X = -4500
OUTPUT_COLUMNS = ["ib_lag_b", "ib_lead_b", None, "ib_lag", "ib_lead"]


def rank(net):
    # Sets of names come in any order from one run to the next, so the name settles ties.
    return (RANKS.index(net) if net in RANKS else len(RANKS), net)


def margin(channel):
    # The outputs' channels leave the n-well a little way from the rows on either side.
    return CHANNEL_MARGIN + (WELL_MARGIN if channel.get("bare") else 0)


def symbol(row, column):
    return (column + 2 * row) % ARRAY_SIZE


class Layout(Drawing):
    ORDER = ["nwell", "nsubstratendiff"] + Drawing.ORDER[:1] + Drawing.ORDER[1:6] + \
        ["nsubstratencontact"] + Drawing.ORDER[6:]


def mos_variant(device, nf):
    finger = device.size("w") / device.size("nf", 1)
    return (device.model, (("w", f"{finger:.4g}"), ("l", f"{device.size('l'):.4g}"), ("nf", str(nf)),
                           ("guard", "0"), ("topc", "1"), ("botc", "0")))


def dummy(device, name, net, nf=None):
    """A copy of a device with every terminal on one supply."""
    params = dict(device.params)
    if nf is not None:
        params["w"] = device.size("w") / device.size("nf", 1) * nf
        params["nf"] = nf
    return Device(name, [net] * len(device.nets), device.model, params)


class BiasRef:
    def __init__(self, ports, devices):
        self.ports, self.devices = ports, devices
        self.rows = self.plan()
        variants = set()
        for row in self.rows:
            for segment in row["segments"]:
                if segment["kind"] == "mos":
                    variants.add(mos_variant(segment["device"], segment["nf"]))
                elif segment["kind"] == "res":
                    variants.add(res_variant(segment["device"]))
        for name in ("xcncas", "xcpcas", "xcpout"):
            variants.add(cap_variant(devices[name]))
        self.geometry = probe(variants, BUILD / "probe_bias_ref")
        self.drawing = Layout()
        self.drawn = set()
        self.pins = []
        self.stubs = []

    # floorplan

    def plan(self):
        d = self.devices
        mos = lambda name, nf=None, label=None: dict(kind="mos", device=d[name], nf=nf or int(d[name].size("nf", 1)),
                                                     name=label or name)
        half = lambda name, part: dict(kind="mos", device=d[name], nf=int(d[name].size("nf")) // 2,
                                       name=f"{name}_{part}")
        spare = lambda name, net, nf, part: dict(kind="mos", device=dummy(d[name], f"{name}_dummy{part}", net, nf),
                                                 nf=nf, name=f"{name}_dummy{part}")
        tap = lambda net: dict(kind="tap", net=net)
        res = lambda name, label=None, device=None: dict(kind="res", device=device or d[name], name=label or name)
        rset = d["xrset"]

        rows = []
        # set resistor between two dummies
        rows.append(dict(name="resistor", up={"vss", "n2_source"}, segments=[
            tap("vss"), res("xrset", "xrset_dummy0", dummy(rset, "xrset_dummy0", "vss")),
            dict(res("xrset"), pads=("vss", "n2_source")),
            res("xrset", "xrset_dummy1", dummy(rset, "xrset_dummy1", "vss")), tap("vss")]))
        # beta multiplier: xmn1 between the four copies, dummies at both ends
        rows.append(dict(name="nmirror", up={"n2_drain", "n1_drain", "ngate"}, segments=[
            tap("vss"), spare("xmn1", "vss", 2, 0), mos("xmn2a"), mos("xmn2b"), mos("xmn1"), mos("xmn2c"),
            mos("xmn2d"), spare("xmn1", "vss", 2, 1), tap("vss")]))
        rows.append(dict(name="ncascode", up={"pgate", "pcas", "pout", "ncas", "start"}, segments=[
            tap("vss"), mos("xmn2k"), mos("xmn1c"), mos("xmn4"), mos("xmn4c"), mos("xmn5"), mos("xmn5c"),
            mos("xmn3"), mos("xms2"), mos("xms3"), mos("xms4"), mos("xms5"), tap("vss")]))
        # pfet cascodes and the filter resistor, in the n-well from here up
        rows.append(dict(name="pcascode", well=True,
                         up={"p1_drain", "p2_drain", "p3_drain", "det_mid", "cmp_mid", "vdd", "pgate_out"},
                         segments=[tap("vdd"), dict(res("xrfilter"), pads=("pgate", "pgate_out")), half("xmp1c", "a"),
                                   half("xmp2c", "a"), half("xmp2c", "b"), half("xmp1c", "b"), mos("xmp3c"),
                                   mos("xmpdc"), mos("xmpcc"), mos("xmp4"), mos("xmp5"), mos("xms1"), tap("vdd")]))
        # xmp3 and xmpd have xmp1's finger, so they stand in for dummies beside the pair. A
        # dummy with every terminal on vdd would carry the whole vdd diffusion in Magic's
        # netlist, whose perimeter merge_fingers.py cannot read (2.27k).
        rows.append(dict(name="pmirror", well=True, up={"vdd"}, segments=[
            tap("vdd"), mos("xmpc"), mos("xmpd"), half("xmp1", "a"), half("xmp2", "a"), half("xmp2", "b"),
            half("xmp1", "b"), mos("xmp3"), tap("vdd")]))

        # output array, a mirror row and a cascode row for each unit row
        for index in range(ARRAY_SIZE):
            mirrors, cascodes = [], []
            for column in range(ARRAY_SIZE):
                which = symbol(index, column)
                if which < len(OUTPUTS):
                    mirror, cascode = OUTPUTS[which]
                    mirrors.append(mos(mirror, ARRAY_SIZE * 2, f"{mirror}_{index}"))
                    cascodes.append(mos(cascode, ARRAY_SIZE, f"{cascode}_{index}"))
                else:
                    # The fifth slot stays empty, for the same reason as in the pfet mirror row.
                    mirrors.append(dict(kind="empty"))
                    cascodes.append(dict(kind="empty"))
                mirrors[-1]["slot"] = cascodes[-1]["slot"] = column
            mirrors.append(tap("vdd"))
            cascodes.append(tap("vdd"))
            mids = {d[m].nets[0] for m, _ in OUTPUTS}
            outs = {d[c].nets[0] for _, c in OUTPUTS}
            lower = dict(name=f"mirror{index}", well=True, segments=mirrors)
            upper = dict(name=f"cascode{index}", well=True, segments=cascodes)
            # Every other unit row is flipped, so two cascode rows share one channel for the
            # outputs. That channel lies outside the n-well and holds nothing else.
            if index % 2 == 0:
                lower["up"], upper["up"], upper["bare_above"] = mids, outs, True
                rows += [lower, upper]
            else:
                lower["up"], upper["up"], upper["bare_below"] = {"vdd", "pgate_out"}, mids | {"pout", "vdd"}, True
                rows += [upper, lower]
        return rows

    def segment_shape(self, segment):
        """Strip offsets, pin rows and extent of a segment about its own origin."""
        if segment["kind"] == "mos":
            return Mos(self.geometry[mos_variant(segment["device"], segment["nf"])])
        if segment["kind"] == "res":
            return self.geometry[res_variant(segment["device"])]
        return None

    def extent(self, segment):
        """(left, bottom, right, top) about the segment's origin, gate tap included."""
        if segment["kind"] == "mos":
            mos = self.segment_shape(segment)
            left = min(mos.bbox[0], mos.xs[0] - GATE_TAP - 300)
            return left, mos.bbox[1], mos.bbox[2], mos.bbox[3]
        if segment["kind"] == "res":
            return self.segment_shape(segment)["bbox"]
        return -TAP_WIDTH // 2, -TAP_HALF, TAP_WIDTH // 2, TAP_HALF

    def place_rows(self):
        """x of every segment, with taps put in so that no device is far from one."""
        unit = 0
        for row in self.rows:
            for segment in row["segments"]:
                if "slot" in segment:
                    left, _, right, _ = self.extent(segment)
                    unit = max(unit, right - left)
        pitch = unit + 2 * SEGMENT_GAP + TAP_WIDTH
        for row in self.rows:
            placed, x, last_tap = [], 0, 0
            for segment in row["segments"]:
                left, bottom, right, top = self.extent(segment)
                if "slot" in segment:
                    centre = pitch + segment["slot"] * pitch
                    placed.append(dict(kind="tap", net="vdd", x=centre - pitch // 2))
                    segment["x"] = centre
                    x = centre + pitch // 2
                    placed.append(segment)
                    continue
                if segment["kind"] == "tap":
                    segment["x"] = x - left
                    last_tap = segment["x"]
                elif x - left + right - last_tap > TAP_REACH:
                    tap = dict(kind="tap", net=placed[0]["net"], x=x + TAP_WIDTH // 2)
                    placed.append(tap)
                    last_tap = tap["x"]
                    x = tap["x"] + TAP_WIDTH // 2 + SEGMENT_GAP
                    segment["x"] = x - left
                else:
                    segment["x"] = x - left
                x = segment["x"] + right + SEGMENT_GAP
                placed.append(segment)
            row["segments"] = placed
            row["low"] = min(self.extent(s)[1] for s in row["segments"])
            row["high"] = max(self.extent(s)[3] for s in row["segments"])
            row["right"] = x

    def pin_list(self, row):
        """(net, x, y about the row, direction) of every pin of a row."""
        pins = []
        going = lambda net: "up" if net in row["up"] else "down"
        for segment in row["segments"]:
            x = segment["x"]
            if segment["kind"] == "empty":
                continue
            if segment["kind"] == "tap":
                pins.append((segment["net"], x, 0, going(segment["net"])))
            elif segment["kind"] == "res":
                device = segment["device"]
                pads = sorted(self.geometry[res_variant(device)]["m1"], key=lambda r: r[1])
                low, high = pads[0], pads[-1]
                lower, upper = segment.get("pads", device.nets[:2])
                # The set resistor's stubs both rise, so they are set apart.
                offset = 700 if device.name == "xrset" else 0
                for net, pad, shift in ((lower, low, -offset), (upper, high, offset)):
                    pins.append((net, x + (pad[0] + pad[2]) // 2 + shift, (pad[1] + pad[3]) // 2, going(net)))
            else:
                mos = self.segment_shape(segment)
                drain, gate, source = segment["device"].nets[:3]
                for k, strip in enumerate(mos.xs):
                    net = source if k % 2 == 0 else drain
                    direction = going(net)
                    y = mos.strip_y[1] - STRIP_PIN if direction == "up" else mos.strip_y[0] + STRIP_PIN
                    pins.append((net, x + strip, y, direction))
                pins.append((gate, x + mos.xs[0] - GATE_TAP, sum(mos.top) // 2, going(gate)))
        return pins

    # channels and rows

    def layout_rows(self):
        self.place_rows()
        for row in self.rows:
            row["pins"] = self.pin_list(row)

        # nets of each channel; channel i lies under row i, and the last one over the top row
        count = len(self.rows)
        self.channels = [dict(up=set(), down=set(), below=[], above=[]) for _ in range(count + 1)]
        for index, row in enumerate(self.rows):
            for net, x, y, direction in row["pins"]:
                if direction == "up":
                    self.channels[index + 1]["down"].add(net)   # reaches the channel from below
                    self.channels[index + 1]["below"].append((net, x))
                else:
                    self.channels[index]["up"].add(net)
                    self.channels[index]["above"].append((net, x))

        # Nets from the row below take the lower tracks and nets from the row above the upper
        # ones, so no stub from below crosses one from above. A net with tracks in both halves
        # is joined at its column or by a link right of the rows.
        # Tracks are ordered so that the vdd-held lines meet in the middle of a channel and the
        # vss-held ones keep to its edges.
        # Where the stubs from both sides allow it, as between two mirror rows whose gates and
        # sources line up, each net keeps to one track, which halves the length of pgate_out.
        for index, channel in enumerate(self.channels):
            single = sorted(channel["down"] | channel["up"], key=rank)
            if self.compact(channel, single):
                channel["tracks"] = [(net, "both") for net in single]
            else:
                channel["tracks"] = [(net, "low") for net in sorted(channel["down"], key=rank)] + \
                    [(net, "high") for net in sorted(channel["up"], key=rank, reverse=True)]
            below = self.rows[index - 1] if index > 0 else {}
            above = self.rows[index] if index < len(self.rows) else {}
            channel["bare"] = below.get("bare_above", False) or above.get("bare_below", False)

        # heights from the bottom
        y = 0
        self.row_y = []
        for index, row in enumerate(self.rows):
            channel = self.channels[index]
            edge = margin(channel)
            height = 2 * edge + max(0, len(channel["tracks"]) - 1) * TRACK_PITCH
            if index == 0 and not channel["tracks"]:
                height = 0
            if row.get("well") and not self.rows[index - 1].get("well"):
                # the n-well edge runs through this channel
                height += 2 * WELL_MARGIN
                channel["well_edge"] = y + WELL_MARGIN
                first = y + 2 * WELL_MARGIN + edge
            else:
                first = y + edge
            channel["y"] = self.track_heights(channel, first)
            channel["span"] = (y, y + height)
            y += height - row["low"]
            self.row_y.append(y)
            y += row["high"]
        channel = self.channels[-1]
        channel["y"] = self.track_heights(channel, y + margin(channel))
        self.top = y + 2 * margin(channel) + max(0, len(channel["tracks"]) - 1) * TRACK_PITCH
        channel["span"] = (y, self.top)
        self.right = max(row["right"] for row in self.rows)

    @staticmethod
    def track_heights(channel, first):
        heights = {}
        for i, (net, half) in enumerate(channel["tracks"]):
            for key in ((net, "low"), (net, "high"), (net, "both")) if half == "both" else ((net, half),):
                heights[key] = first + i * TRACK_PITCH
        return heights

    @staticmethod
    def compact(channel, order):
        reach = 2 * STUB + 600
        for net_below, x_below in channel["below"]:
            for net_above, x_above in channel["above"]:
                if abs(x_below - x_above) >= reach or (net_below == net_above and x_below == x_above):
                    continue
                if net_below == net_above or order.index(net_below) >= order.index(net_above):
                    return False
        return True

    def draw_rows(self):
        draw = self.drawing
        for index, row in enumerate(self.rows):
            y = self.row_y[index]
            for segment in row["segments"]:
                x = segment["x"]
                if segment["kind"] == "empty":
                    continue
                if segment["kind"] == "tap":
                    self.tap(segment["net"], x, y)
                elif segment["kind"] == "res":
                    draw.place(res_variant(segment["device"]), segment["name"], x, y)
                    self.drawn.add(segment["device"].name)
                else:
                    device = segment["device"]
                    mos = self.segment_shape(segment)
                    draw.place(mos_variant(device, segment["nf"]), segment["name"], x, y)
                    self.drawn.add(device.name)
                    # gate bar over the top contacts, out to its via stack
                    tap = x + mos.xs[0] - GATE_TAP
                    draw.rect("metal1", tap - 200, y + mos.top[0], x + mos.pads_x[1], y + mos.top[1])
            for net, x, pin_y, direction in row["pins"]:
                channel = self.channels[index + 1] if direction == "up" else self.channels[index]
                track = channel["y"][(net, "low" if direction == "up" else "high")]
                self.stub(net, x, y + pin_y, track)

    def tap(self, net, x, y):
        draw = self.drawing
        diff, contact = ("nsubstratendiff", "nsubstratencontact") if net == "vdd" else \
            ("psubstratepdiff", "psubstratepcontact")
        half, reach = TAP_WIDTH // 2, TAP_HALF
        draw.rect(diff, x - half, y - reach, x + half, y + reach)
        draw.rect(contact, x - 85, y - reach + 200, x + 85, y + reach - 200)
        draw.rect("locali", x - 170, y - reach + 100, x + 170, y + reach - 100)
        draw.rect("viali", x - 85, y - reach + 300, x + 85, y - 500)
        draw.rect("viali", x - 85, y + 500, x + 85, y + reach - 300)
        draw.rect("metal1", x - 230, y - reach + 100, x + 230, y + reach - 100)

    def stub(self, net, x, y, track):
        draw = self.drawing
        draw.stack("metal1", "metal3", x, y)
        draw.rect("metal3", x - STUB, min(y, track), x + STUB, max(y, track))
        draw.cut("metal2", "metal3", x, track, x, track)
        self.stubs.append((net, x, min(y, track), max(y, track)))
        self.pins.append((net, x, track))

    def check_stubs(self):
        """Stubs must keep metal 3 spacing, pads included, unless they are one net on one line."""
        reach = STUB + 260 + 300
        for i, a in enumerate(self.stubs):
            for b in self.stubs[i + 1:]:
                if a[0] == b[0] and a[1] == b[1]:
                    continue
                if abs(a[1] - b[1]) < reach and a[2] < b[3] + 600 and b[2] < a[3] + 600:
                    raise AssertionError(f"metal 3 stubs clash: {a} {b}")

    # tracks and columns

    def draw_tracks(self):
        draw = self.drawing
        xs_of = defaultdict(list)
        for net, x, track in self.pins:
            xs_of[(net, track)].append(x)
        channels_of = defaultdict(set)
        for index, channel in enumerate(self.channels):
            for net, _ in channel["tracks"]:
                channels_of[net].add(index)

        # a column for every net in more than one channel, every port and every capacitor net
        column_nets = {net for net, found in channels_of.items() if len(found) > 1}
        column_nets |= set(self.ports) | {"ncas", "pcas", "pout"}
        order = ["vss", "ngate", "ncas", "ib_det", "ib_cmp", "start", "pgate", "pcas", "pout"]
        order += sorted(net for net in column_nets if net.endswith("_mid")) + ["vdd"]
        assert set(order) | set(OUTPUT_COLUMNS) | {"pgate_out"} >= column_nets, column_nets - set(order)
        order = [net for net in order if net in column_nets]

        # links for the other nets that arrive from both sides of a channel
        links = []
        for channel in self.channels:
            both = sorted({net for net, half in channel["tracks"] if net not in column_nets and half != "both"}
                          & channel["down"] & channel["up"])
            channel["links"] = {net: self.right + 1500 + i * COLUMN_PITCH for i, net in enumerate(both)}
            links.append(len(both))
        x = self.right + 1500 + max(links) * COLUMN_PITCH + 1000
        self.column_x = {}
        for net in order:
            width = 1000 if net in SUPPLIES else 400
            x += width // 2
            self.column_x[net] = x
            x += width // 2 + COLUMN_PITCH - 400
        self.column_right = x
        # pgate_out just left of the rows, which keeps its tracks short, and the outputs further
        # out, beyond the n-well
        self.column_x["pgate_out"] = PGATE_OUT_X
        x = OUTPUT_X
        for net in OUTPUT_COLUMNS:
            if net:
                self.column_x[net] = x
            x -= COLUMN_PITCH if net else 2 * COLUMN_PITCH
        self.column_left = x
        self.column_span = {net: [self.top, 0] for net in self.column_x}

        for channel in self.channels:
            for net, half in channel["tracks"]:
                track = channel["y"][(net, half)]
                xs = xs_of[(net, track)]
                assert xs, (net, half, track)
                reach = [self.column_x[net]] if net in self.column_x else \
                    [channel["links"][net]] if net in channel["links"] else []
                draw.rect("metal2", min(xs + reach) - 300, track - 200, max(xs + reach) + 300, track + 200)
                if net in self.column_x:
                    x = self.column_x[net]
                    width = 1000 if net in SUPPLIES else 400
                    draw.cut("metal2", "metal3", x - width / 2 + 60, track, x + width / 2 - 60, track)
                    span = self.column_span[net]
                    span[0], span[1] = min(span[0], track), max(span[1], track)
            for net, x in channel["links"].items():
                low, high = channel["y"][(net, "low")], channel["y"][(net, "high")]
                draw.rect("metal3", x - 200, low, x + 200, high)
                for y in (low, high):
                    draw.cut("metal2", "metal3", x, y, x, y)

    def draw_columns(self):
        draw = self.drawing
        for net, x in self.column_x.items():
            low, high = self.column_span[net]
            half = 500 if net in SUPPLIES else 200
            draw.rect("metal3", x - half, low - 300, x + half, high + 300)

    # capacitors

    def draw_caps(self):
        """The three line capacitors right of the columns. Each plate reaches its column in metal 4."""
        draw = self.drawing
        left = self.column_right + 3000
        edge = next(channel["well_edge"] for channel in self.channels if "well_edge" in channel)
        for name, y in (("xcncas", edge - 30000), ("xcpcas", edge + 3000), ("xcpout", edge + 30000)):
            device = self.devices[name]
            shapes = self.geometry[cap_variant(device)]
            plate = shapes["m3"][0]
            top = max(shapes["m4"], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            x0, y0 = left - plate[0], y - plate[1]
            draw.place(cap_variant(device), name, x0, y0)
            self.drawn.add(name)
            upper, lower = device.nets[:2]

            # top plate
            middle = y0 + (top[1] + top[3]) // 2
            self.strap(upper, x0 + top[0] + 1000, middle)
            # bottom plate, from a tab under it
            tab_x = x0 + plate[0] + 1500
            tab_y = y0 + plate[1] - 1500
            draw.rect("metal3", tab_x - 500, tab_y - 500, tab_x + 500, y0 + plate[1] + 100)
            draw.cut("metal3", "metal4", tab_x - 200, tab_y - 200, tab_x + 200, tab_y + 200)
            self.strap(lower, tab_x, tab_y)
            self.cap_edge = x0 + plate[2]

    def strap(self, net, x, y):
        """Metal 4 from (x, y) left to the net's column."""
        draw = self.drawing
        column = self.column_x[net]
        draw.rect("metal4", column - 400, y - 400, x + 400, y + 400)
        draw.cut("metal3", "metal4", column - 160, y - 160, column + 160, y + 160)
        span = self.column_span[net]
        span[0], span[1] = min(span[0], y), max(span[1], y)

    # wells and labels

    def draw_wells(self):
        """One n-well from the pfet rows up, with a gap over each output channel left of the columns."""
        draw = self.drawing
        edge = next(channel["well_edge"] for channel in self.channels if "well_edge" in channel)
        split = self.right + 1500
        draw.rect("nwell", split, edge, self.cap_edge + 1000, self.top)
        low = edge
        for channel in self.channels:
            if channel["bare"]:
                draw.rect("nwell", WELL_LEFT, low, split + 500, channel["span"][0] + WELL_MARGIN)
                low = channel["span"][1] - WELL_MARGIN
        if self.top - low > 2000:
            draw.rect("nwell", WELL_LEFT, low, split + 500, self.top)

    def draw_labels(self):
        for net in self.ports:
            low, high = self.column_span[net]
            self.drawing.label(net, "metal3", self.column_x[net], (low + high) / 2)

    def draw(self):
        self.layout_rows()
        self.draw_rows()
        self.check_stubs()
        self.draw_tracks()
        self.draw_caps()
        self.draw_columns()
        self.draw_wells()
        self.draw_labels()
        missing = set(self.devices) - self.drawn
        assert not missing, f"devices not drawn: {sorted(missing)}"
        return self.drawing


def main():
    ports, devices = read_subckt(SCHEMATIC, "bias_ref")
    block = BiasRef(ports, devices)
    write_gds("bias_ref", ports, block.draw(), block.geometry, BUILD / "magic_bias_ref")


if __name__ == "__main__":
    main()
