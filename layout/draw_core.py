#!/usr/bin/env python3
"""Draws the GWAPS core of cells/core.sp with Magic and the kit's device generators."""

import math
from collections import defaultdict

from magic_kit import (BUILD, ROOT, Drawing, Frame, Mos, cap_variant, mos_variant, probe,
                       read_subckt, res_variant, snap, substrate_strip, switch_variant, write_gds)

SCHEMATIC = ROOT / "cells" / "core.sp"


# amplifier arrays

ROW_HALF = 1000      # row centre to the edge of the next band
BAND = 2000          # m2 band between rows, 5.6 mA
ROW_PITCH = 2 * ROW_HALF + BAND
STUB = 130           # half width of the widened source and drain metal
LINK = 480           # outer strip to the centre of a gate tap
EDGE_GAP = 1000      # strip to strip between regions
CENTRE_GAP = 2400    # around the replica, where its two columns run
CG_PITCH = 900       # cascode-gate columns of the slices
RING = 600           # substrate strips and guard rings
RING_SPACE = 1200    # from the outermost wiring to the guard ring

# Rows from the bottom as (unit, kind, drain goes up). The replica halves sit in the centre
# region of units 1 and 2, which share band 4, so that band carries only their cascode drains.
ROWS = [(0, "B", False), (0, "A", False), (1, "A", True), (1, "B", True),
        (2, "B", False), (2, "A", False), (3, "A", True), (3, "B", True)]


def split(total, parts):
    base, extra = divmod(total, parts)
    return [base + (1 if i < extra else 0) for i in range(parts)]


class Array(Frame):
    """One amplifier, drawn in a frame whose x grows from its outer edge towards the input.

    Rows A hold the input fingers and rows B the cascodes, each row in regions: slices (lead
    only), outer, centre (replica in units 1 and 2) and inner. Sources and drains rise or fall
    in m2 to the bands between the rows, and m3 columns join the bands and carry the nets out."""

    def __init__(self, drawing, geometry, roles, origin, mirror):
        super().__init__(drawing, origin[0], origin[1], -1 if mirror else 1)
        self.geometry = geometry
        amp, cascode, replica, replica_cascode, slices = roles
        self.amp, self.replica = amp, replica
        self.mid, self.gate, self.vss = amp.nets[:3]
        self.out, self.vcas = cascode.nets[:2]
        self.rep, self.ib = replica.nets[:2]
        self.rows = self.plan(amp, cascode, replica, replica_cascode, slices)
        self.columns, self.taps, self.exits, self.slice_gates = [], [], [], []

    @staticmethod
    def plan(amp, cascode, replica, replica_cascode, slices):
        replica_parts = split(int(replica.size("nf")), 2)
        replica_cascode_parts = split(int(replica_cascode.size("nf")), 2)
        amp_parts = split(int(amp.size("nf")) - 2 * replica_parts[0], 8)
        cascode_parts = split(int(cascode.size("nf")) - 2 * replica_cascode_parts[0], 8)
        rows = []
        for unit, kind, _ in ROWS:
            row = []
            for index, pair in enumerate(slices):
                if index % 4 == unit:
                    device = pair[0] if kind == "A" else pair[1]
                    row.append((f"S{index // 4}", device, int(device.size("nf"))))
            if kind == "A":
                centre = (replica, replica_parts[unit - 1]) if unit in (1, 2) else (amp, replica_parts[0])
                row += [("O", amp, amp_parts[2 * unit]), ("C",) + centre,
                        ("I", amp, amp_parts[2 * unit + 1])]
            else:
                centre = (replica_cascode, replica_cascode_parts[unit - 1]) if unit in (1, 2) \
                    else (cascode, replica_cascode_parts[0])
                row += [("O", cascode, cascode_parts[2 * unit]), ("C",) + centre,
                        ("I", cascode, cascode_parts[2 * unit + 1])]
            row.sort(key=lambda segment: Array.order(segment[0]))
            rows.append(row)
        return rows

    @staticmethod
    def order(region):
        return -int(region[1:]) if region[0] == "S" else 10 + "OCI".index(region)

    def mos(self, device, nf):
        return Mos(self.geometry[mos_variant(device, nf)])

    def variants(self):
        return {mos_variant(device, nf) for row in self.rows for _, device, nf in row} | \
               {mos_variant(self.amp, 2)}

    def band_span(self, index):
        low = index * ROW_PITCH - ROW_HALF - BAND
        return low, low + BAND

    def build(self):
        self.place_segments()
        self.bands = defaultdict(list)
        for index in range(len(ROWS)):
            self.draw_row(index, [s for s in self.segments if s["row"] == index])
        self.draw_bands()
        self.draw_columns()
        self.draw_ring()
        return self

    def place_segments(self):
        pitch = self.mos(self.amp, 2).pitch
        regions = sorted({segment[0] for row in self.rows for segment in row}, key=self.order)
        span = defaultdict(lambda: {"A": 0, "B": 0})
        for (_, kind, _), row in zip(ROWS, self.rows):
            for region, _, nf in row:
                span[region][kind] = max(span[region][kind], nf * pitch)
        self.extent = {}
        x = LINK + (CG_PITCH if regions[0][0] == "S" else 0)
        for index, region in enumerate(regions):
            if region[0] == "S":
                # Each unit's slice cascode starts one column further in, to leave its gate column free.
                width = max(span[region]["A"], 3 * CG_PITCH + span[region]["B"])
            else:
                width = max(span[region].values())
            self.extent[region] = (x, x + width)
            following = regions[index + 1] if index + 1 < len(regions) else ""
            x += width + (CENTRE_GAP if "C" in (region, following) else EDGE_GAP)
        self.regions = regions

        self.segments = []
        for index, ((unit, kind, drain_up), row) in enumerate(zip(ROWS, self.rows)):
            for region, device, nf in row:
                x0, x1 = self.extent[region]
                if region[0] == "S" and kind == "B":
                    centre = x0 + unit * CG_PITCH + nf * pitch / 2
                else:
                    centre = (x0 + x1) / 2
                mos = self.mos(device, nf)
                centre = snap(centre)
                self.segments.append(dict(row=index, kind=kind, unit=unit, up=drain_up, region=region,
                                          device=device, nf=nf, mos=mos, centre=centre,
                                          first=centre + mos.xs[0], last=centre + mos.xs[-1]))

        def pick(kind, region, device=None):
            return [s for s in self.segments if s["kind"] == kind and s["region"] == region
                    and (device is None or s["device"] is device)]

        self.outer_tap = 0
        self.inner_tap = max(s["last"] for s in pick("A", "I")) + LINK
        self.vcas_outer = min(s["first"] for s in pick("B", "O")) - LINK
        self.vcas_inner = max(s["last"] for s in pick("B", "I")) + LINK
        self.ib_x = min(s["first"] for s in pick("A", "C", self.replica)) - LINK
        self.rep_x = max(s["last"] for s in self.segments if s["region"] == "C") + LINK

    def draw_row(self, index, segments):
        y = index * ROW_PITCH
        runs = []
        for segment in segments:
            mos, centre, device = segment["mos"], segment["centre"], segment["device"]
            self.drawing.place(mos_variant(device, segment["nf"]), f"{device.name}_{index}_{segment['region']}",
                               self.global_x(centre), self.global_y(y))
            drain, gate, source = device.nets[:3]
            for k, strip in enumerate(mos.xs):
                x = centre + strip
                net = drain if k % 2 == 0 else source
                self.rect("metal1", x - STUB, y + mos.strip_y[0], x + STUB, y + mos.strip_y[1])
                if (net == drain) == segment["up"]:
                    self.rect("via1", x - STUB, y + 100, x + STUB, y + 360)
                    self.rect("metal2", x - STUB, y + 70, x + STUB, y + ROW_HALF + 100)
                    self.bands[index + 1].append((net, x - STUB, x + STUB))
                else:
                    self.rect("via1", x - STUB, y - 360, x + STUB, y - 100)
                    self.rect("metal2", x - STUB, y - ROW_HALF - 100, x + STUB, y - 70)
                    self.bands[index].append((net, x - STUB, x + STUB))
            left, right = centre + mos.pads_x[0], centre + mos.pads_x[1]
            if runs and runs[-1]["net"] == gate:
                runs[-1]["right"] = right
                runs[-1]["segments"].append(segment)
            else:
                runs.append(dict(net=gate, left=left, right=right, segments=[segment]))

        # The generator contacts every other gate at the top and the rest at the bottom, so a
        # bar runs along each side and a tap joins them on the way up to m3.
        top, bottom = segments[0]["mos"].top, segments[0]["mos"].bottom
        for number, run in enumerate(runs):
            regions = {s["region"] for s in run["segments"]}
            if run["net"] == self.vcas:
                taps = [self.vcas_outer] * ("O" in regions) + [self.vcas_inner] * ("I" in regions)
            elif run["net"] == self.gate:
                taps = [self.outer_tap] * (number == 0) + [self.inner_tap] * (number == len(runs) - 1)
            elif run["net"] == self.ib:
                taps = [self.ib_x]
            else:
                first = run["segments"][0]
                taps = [first["first"] - LINK]
                self.slice_gates.append((run["net"], taps[0], index))
            assert taps, f"gate run {run['net']} of row {index} has no tap"
            left = min([run["left"]] + [tap - 200 for tap in taps])
            right = max([run["right"]] + [tap + 200 for tap in taps])
            self.rect("metal1", left, y + top[0], right, y + top[1])
            self.rect("metal1", left, y + bottom[0], right, y + bottom[1])
            for tap in taps:
                self.rect("metal1", tap - 200, y + bottom[0], tap + 200, y + top[1])
                self.cut("metal1", "metal2", tap - 130, y - 130, tap + 130, y + 130)
                self.cut("metal2", "metal3", tap - 140, y - 140, tap + 140, y + 140)
                self.taps.append((run["net"], tap, y))

    def draw_bands(self):
        self.pieces = {}
        for index in sorted(self.bands):
            pieces = []
            for net, x0, x1 in sorted(self.bands[index], key=lambda piece: piece[1]):
                if pieces and pieces[-1][0] == net:
                    pieces[-1][2] = max(pieces[-1][2], x1)
                else:
                    pieces.append([net, x0, x1])
            # replica reaches its columns
            for piece in pieces:
                if piece[0] == self.ib:
                    piece[1] = self.ib_x - 400
                elif piece[0] == self.rep:
                    piece[2] = self.rep_x + 400
            for left, right in zip(pieces, pieces[1:]):
                assert right[1] - left[2] >= 300, ("band pieces too close", index, left, right)
            low, high = self.band_span(index)
            for net, x0, x1 in pieces:
                self.rect("metal2", x0, low, x1, high)
                if net == self.vss:
                    start, stop = x0 + 500, x1 - 500
                    windows = [start + 800 + i * 2000 for i in range(int((stop - start - 1600) // 2000) + 1)]
                    left, right = sorted((self.global_x(start), self.global_x(stop)))
                    substrate_strip(self.drawing, left, self.global_y(low + 700), right, self.global_y(high - 700),
                                    sorted(snap(self.global_x(w)) for w in windows))
            self.pieces[index] = pieces

    def column(self, net, x, width, y0, y1, exit=None):
        self.columns.append(dict(net=net, x=snap(x), width=width, y0=y0, y1=y1, exit=exit))

    def draw_columns(self):
        bottom = self.band_span(0)[0] - RING_SPACE - RING - 1000
        top = self.band_span(len(ROWS))[1] + RING_SPACE + RING + 1000
        full = (self.band_span(0)[0], self.band_span(len(ROWS))[1])

        # supply, drain and cascode-source buses
        for region in ("O", "I"):
            a0, a1 = self.extent[region]
            cascodes = [s for s in self.segments if s["kind"] == "B" and s["region"] == region]
            b0, b1 = min(s["first"] for s in cascodes), max(s["last"] for s in cascodes)
            outs = [b0 + (b1 - b0) / 4, b0 + 3 * (b1 - b0) / 4]
            for x in outs:
                self.column(self.out, x, 1500, full[0], top, "top")
            if region == "O":
                vss_room, mid_room = (a0 - STUB, self.vcas_outer - 500), (outs[1] + 1050, a1 + STUB)
            else:
                vss_room, mid_room = (self.vcas_inner + 500, a1 + STUB), (a0 - STUB, outs[0] - 1050)
            assert vss_room[1] - vss_room[0] >= 1500 and mid_room[1] - mid_room[0] >= 1000, region
            self.column(self.vss, sum(vss_room) / 2, 1500, bottom, full[1], "bottom")
            self.column(self.mid, sum(mid_room) / 2, 1000, full[0], full[1])

        # gate columns to the bottom
        for net, x in ((self.gate, self.outer_tap), (self.gate, self.inner_tap),
                       (self.vcas, self.vcas_outer), (self.vcas, self.vcas_inner), (self.ib, self.ib_x)):
            high = max(y for name, tap, y in self.taps if name == net and tap == x)
            if net == self.ib:
                high = max(high, self.band_span(4)[1])
            self.column(net, x, 400, bottom, high + 300, "bottom")
        replica_bands = [i for i, pieces in self.pieces.items() if any(p[0] == self.rep for p in pieces)]
        self.column(self.rep, self.rep_x, 400, self.band_span(min(replica_bands))[0],
                    self.band_span(max(replica_bands))[1])
        for net, x, row in self.slice_gates:
            self.column(net, x, 400, bottom, row * ROW_PITCH + 300, "bottom")

        # column and tap clearance
        boxes = [(c["x"] - c["width"] / 2, c["y0"], c["x"] + c["width"] / 2, c["y1"], c["net"])
                 for c in self.columns]
        boxes += [(tap - 200, y - 200, tap + 200, y + 200, net) for net, tap, y in self.taps]
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                if a[4] != b[4] and a[0] < b[2] + 300 and b[0] < a[2] + 300 \
                        and a[1] < b[3] + 300 and b[1] < a[3] + 300:
                    raise AssertionError(f"metal3 clash {a} {b}")

        for c in self.columns:
            x0, x1 = c["x"] - c["width"] / 2, c["x"] + c["width"] / 2
            self.rect("metal3", x0, c["y0"], x1, c["y1"])
            for index, pieces in self.pieces.items():
                low, high = self.band_span(index)
                if not (c["y0"] <= low and high <= c["y1"]):
                    continue
                for net, p0, p1 in pieces:
                    if net == c["net"] and p0 <= x0 and x1 <= p1:
                        half = max(140, c["width"] / 2 - 100)
                        self.rect("via2", c["x"] - half, low + 100, c["x"] + half, high - 100)
                    elif net == c["net"] and p0 < x1 and x0 < p1:
                        raise AssertionError(f"column {c['net']} half over its band piece")
            if c["exit"]:
                end = c["y0"] if c["exit"] == "bottom" else c["y1"]
                self.exits.append(dict(net=c["net"], x=self.global_x(c["x"]), width=c["width"],
                                       y=self.global_y(end), side=c["exit"]))

    def draw_ring(self):
        x0 = min([self.outer_tap - 200] + [c["x"] - c["width"] / 2 for c in self.columns]) - RING_SPACE - RING
        x1 = max([self.inner_tap + 200] + [c["x"] + c["width"] / 2 for c in self.columns]) + RING_SPACE + RING
        y0 = self.band_span(0)[0] - RING_SPACE - RING
        y1 = self.band_span(len(ROWS))[1] + RING_SPACE + RING
        for a, b, c, d in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                           (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)):
            left, right = sorted((self.global_x(a), self.global_x(c)))
            substrate_strip(self.drawing, left, self.global_y(b), right, self.global_y(d))
        # ring ties at vss exits
        for c in self.columns:
            if c["net"] == self.vss and c["exit"] == "bottom":
                self.cut("metal1", "metal2", c["x"] - 400, y0 + 170, c["x"] + 400, y0 + RING - 170)
                self.cut("metal2", "metal3", c["x"] - 400, y0 + 160, c["x"] + 400, y0 + RING - 160)
        left, right = sorted((self.global_x(x0), self.global_x(x1)))
        self.box = (left, self.global_y(y0), right, self.global_y(y1))

    def exit(self, net, side="bottom"):
        return sorted((e for e in self.exits if e["net"] == net and e["side"] == side), key=lambda e: e["x"])


# bias switches

def bias_switch(frame, geometry, switch):
    """The bias switch and its inverter in one row, with m2 tracks under and over it.

    The frame's x runs from the array side outwards. The strips of each device go down to the
    track of their net and the gates up to theirs, so the caller only joins the track ends."""
    order = ["onp", "on", "off", "ninv", "pinv"]
    below = ["off", "vdd", "vss", "ib", "bias"]
    devices = [(role, switch[role], Mos(geometry[switch_variant(switch[role])])) for role in order]
    height = max(mos.bbox[3] - mos.bbox[1] for _, _, mos in devices)
    track = {net: -1200 - i * 1000 for i, net in enumerate(below)}
    track["on"] = height + 1000
    track["off_top"] = height + 2000
    nets = {"vdd": switch["pinv"].nets[2], "vss": switch["ninv"].nets[2], "off": switch["pinv"].nets[0],
            "on": switch["pinv"].nets[1], "bias": switch["on"].nets[0], "ib": switch["on"].nets[2]}
    role_of = {net: role for role, net in nets.items()}
    extent = defaultdict(list)
    cursor = 0
    for role, device, mos in devices:
        width = mos.bbox[2] - mos.bbox[0]
        x, y = cursor + width / 2, -mos.bbox[1]
        frame.drawing.place(switch_variant(device), device.name, frame.global_x(x), frame.global_y(y))
        drain, gate, source = device.nets[:3]
        for k, strip in enumerate(sorted(frame.sign * offset for offset in mos.xs)):
            net = role_of[drain if k % 2 == 0 else source]
            frame.rect("metal1", x + strip - STUB, track[net] - 190, x + strip + STUB, y + mos.strip_y[1])
            frame.rect("via1", x + strip - STUB, track[net] - STUB, x + strip + STUB, track[net] + STUB)
            extent[net].append(x + strip)
        gate_track = "on" if role_of[gate] == "on" else "off_top"
        frame.rect("metal1", x + frame.sign * mos.pads_x[0], y + mos.top[0],
                   x + frame.sign * mos.pads_x[1], y + mos.top[1])
        frame.rect("metal1", x - 150, y + mos.top[0], x + 150, track[gate_track] + 190)
        frame.rect("via1", x - STUB, track[gate_track] - STUB, x + STUB, track[gate_track] + STUB)
        extent[gate_track].append(x)
        if device.model.startswith("sky130_fd_pr__pfet"):
            # n-well ring to vdd
            ring = mos.ring[0]
            side = x + frame.sign * (ring[0] + 85 if frame.sign > 0 else ring[2] - 85)
            tie = y + ring[1] + 500
            frame.rect("viali", side - 85, tie - 85, side + 85, tie + 85)
            frame.rect("metal1", side - STUB, track["vdd"] - 190, side + STUB, tie + 145)
            frame.rect("via1", side - STUB, track["vdd"] - STUB, side + STUB, track["vdd"] + STUB)
            extent["vdd"].append(side)
        cursor += width + 1800

    # inverter output to top track
    outer = cursor + 600
    extent["off"].append(outer)
    extent["off_top"].append(outer)
    frame.rect("metal3", outer - 200, track["off"] - 200, outer + 200, track["off_top"] + 200)
    for y in (track["off"], track["off_top"]):
        frame.cut("metal2", "metal3", outer - 140, y - 140, outer + 140, y + 140)
    return dict(track=track, extent=extent, outer=outer, nets=nets, bottom=track["bias"] - 300)


def draw_tracks(frame, switch, reach):
    """The switch's m2 tracks, from its own pins to the points the caller named."""
    for net, y in switch["track"].items():
        xs = switch["extent"][net] + reach.get(net, [])
        frame.rect("metal2", min(xs) - 300, y - 250, max(xs) + 300, y + 250)


# placing the other devices

def place_res(drawing, geometry, device, x, y):
    """A resistor strip centred on (x, y); returns its lower and upper metal-1 pads."""
    shapes = geometry[res_variant(device)]
    drawing.place(res_variant(device), device.name, x, y)
    pads = sorted(((r[0] + x, r[1] + y, r[2] + x, r[3] + y) for r in shapes["m1"]), key=lambda r: r[1])
    return pads[0], pads[-1]


def res_size(geometry, device):
    box = geometry[res_variant(device)]["bbox"]
    return box[2] - box[0], box[3] - box[1]


def lower_pad_centre(geometry, device):
    pad = sorted(geometry[res_variant(device)]["m1"], key=lambda r: r[1])[0]
    return (pad[1] + pad[3]) / 2


def place_cap(drawing, geometry, device, left, bottom):
    """A MIM capacitor whose bottom plate has its lower left corner at (left, bottom)."""
    shapes = geometry[cap_variant(device)]
    plate = shapes["m3"][0]
    x, y = left - plate[0], bottom - plate[1]
    drawing.place(cap_variant(device), device.name, x, y)
    move = lambda r: (r[0] + x, r[1] + y, r[2] + x, r[3] + y)
    top = max(shapes["m4"], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    return dict(plate=move(plate), top=move(top))


def cap_size(geometry, device):
    plate = geometry[cap_variant(device)]["m3"][0]
    return plate[2] - plate[0], plate[3] - plate[1]


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


# core floorplan

CENTRE = 8000        # half the space between the two arrays
CAP_GAP = 2000       # between neighbouring capacitors
TRACK = 800          # pitch of the channel tracks under the arrays
SLICE_PAD = 10200    # square of metal 3 under each slice cascode-gate capacitor


class Core:
    """The whole core. The two arrays are mirrored about the input, with the termination, the
    coupling and cascode-bias capacitors under them, the bias switches at their outer ends, the
    slice capacitors beside the lead array's slices and the drain loads and output network over
    them. Tracks in the channel under the arrays carry the gates, the supply return (whose two
    halves meet on the axis), the cascode bias and the replica currents."""

    def __init__(self, devices):
        self.devices = devices
        self.lag_roles, self.lead_roles = self.roles("lag"), self.roles("lead")
        variants = set()
        for roles in (self.lag_roles, self.lead_roles):
            variants |= Array(None, None, roles, (0, 0), False).variants()
        for device in devices.values():
            if "res_high_po" in device.model:
                variants.add(res_variant(device))
            elif "cap_mim" in device.model:
                variants.add(cap_variant(device))
        for tag in ("lag", "lead"):
            variants |= {switch_variant(device) for device in self.switch(tag).values()}
        variants |= {switch_variant(devices["xmcas"]), switch_variant(devices["xmcas2"])}
        self.geometry = probe(variants)
        self.drawing = Drawing()
        self.drawn = set()
        self.vdd_taps = []

    def roles(self, tag):
        devices = self.devices
        amp, cascode = devices[f"xm_{tag}"], devices[f"xmc_{tag}"]
        replica, replica_cascode = devices[f"xmr_{tag}"], devices[f"xmrc_{tag}"]
        slices = []
        for device in devices.values():
            if device.model == amp.model and device is not amp and device.nets[1] == amp.nets[1]:
                cascodes = [d for d in devices.values() if d.model == amp.model and d.nets[2] == device.nets[0]]
                assert len(cascodes) == 1, device.name
                slices.append((device, cascodes[0]))
        return amp, cascode, replica, replica_cascode, slices

    def switch(self, tag):
        devices = self.devices
        return {"pinv": devices[f"xmpi_{tag}"], "ninv": devices[f"xmni_{tag}"],
                "off": devices[f"xmoff_{tag}"], "on": devices[f"xmon_{tag}"], "onp": devices[f"xmonp_{tag}"]}

    def note(self, *names):
        self.drawn.update(names)

    def res(self, name, x, y):
        self.note(name)
        return place_res(self.drawing, self.geometry, self.devices[name], x, y)

    def cap(self, name, left, bottom):
        self.note(name)
        return place_cap(self.drawing, self.geometry, self.devices[name], left, bottom)

    def draw(self):
        self.input_zone()
        self.channel()
        self.supply_tracks()
        self.slice_grid()
        for tag in ("lag", "lead"):
            self.bias_switches(tag)
        self.cascode_bias()
        self.output_zone()
        missing = set(self.devices) - self.drawn
        assert not missing, f"devices not drawn: {sorted(missing)}"
        return self.drawing

    def input_zone(self):
        """Termination over the input bar, then the coupling and cascode-bias capacitors."""
        d, draw = self.devices, self.drawing
        strips = [name for name in d if "res" in d[name].model and d[name].nets[:2] == ["rf_in", "vss"]]
        width, height = res_size(self.geometry, d[strips[0]])
        pitch = width + 400
        pads = [self.res(name, (i - (len(strips) - 1) / 2) * pitch, height / 2) for i, name in enumerate(strips)]
        span = len(strips) * pitch / 2
        lower_top = max(low[3] for low, _ in pads)
        upper = (min(up[1] for _, up in pads), max(up[3] for _, up in pads))
        for low, up in pads:
            for pad in (low, up):
                draw.cut("metal1", "metal2", pad[0] + 200, pad[1] + 200, pad[2] - 200, pad[3] - 200)
                draw.cut("metal2", "metal3", pad[0] + 200, pad[1] + 200, pad[2] - 200, pad[3] - 200)

        ccas_width, ccas_height = cap_size(self.geometry, d["xccas"])
        cc_width, cc_height = cap_size(self.geometry, d["xcc_lag"])
        bottom = upper[1] + 1500
        self.caps = {"xccas": self.cap("xccas", -ccas_width / 2, bottom),
                     "xcc_lag": self.cap("xcc_lag", -ccas_width / 2 - CAP_GAP - cc_width, bottom),
                     "xcc_lead": self.cap("xcc_lead", ccas_width / 2 + CAP_GAP, bottom)}
        self.cap_top = bottom + max(cc_height, ccas_height)

        # rf_in bar and risers
        plates = [self.caps[name]["plate"] for name in ("xcc_lag", "xcc_lead")]
        draw.rect("metal3", plates[0][0], 0, plates[1][2], lower_top + 300)
        for plate in plates:
            draw.rect("metal3", plate[0], lower_top, plate[2], plate[1] + 500)
        draw.label("rf_in", "metal3", 0, 1000)
        # termination ground to xccas
        draw.rect("metal3", -span, upper[0] - 300, span, bottom + 500)
        self.term_span = span

    def channel(self):
        """The track heights under the arrays, and the arrays themselves."""
        stair = len(self.lead_roles[4]) * TRACK
        self.gate_y = self.cap_top + 1500 + stair + 1100 + 400
        self.vss_y = self.gate_y + 400 + 700 + 1000
        self.vcas_y = self.vss_y + 1000 + 1500 + 400
        self.ib_y = self.vcas_y + 400 + 600 + 400
        self.exit_y = self.ib_y + 400 + 600
        # Each array is drawn once aside to measure it, so that its inner edge sits at +-CENTRE.
        trial = Array(Drawing(), self.geometry, self.lag_roles, (0, 0), False).build()
        lag_box = trial.box
        lead_box = Array(Drawing(), self.geometry, self.lead_roles, (0, 0), True).build().box
        array_y = self.exit_y - trial.exit(trial.vss)[0]["y"]
        self.lag = Array(self.drawing, self.geometry, self.lag_roles, (-CENTRE - lag_box[2], array_y), False).build()
        self.lead = Array(self.drawing, self.geometry, self.lead_roles, (CENTRE - lead_box[0], array_y), True).build()
        for array in (self.lag, self.lead):
            self.note(*(device.name for row in array.rows for _, device, _ in row))

    def column_down(self, column, y, layer="metal3"):
        self.drawing.rect(layer, column["x"] - column["width"] / 2, y, column["x"] + column["width"] / 2, column["y"])

    def supply_tracks(self):
        """The supply return, the cascode bias and the two gate tracks."""
        draw, lag, lead = self.drawing, self.lag, self.lead
        vss_y, vcas_y, gate_y = self.vss_y, self.vcas_y, self.gate_y

        # source bar on the axis
        columns = lag.exit(lag.vss) + lead.exit(lead.vss)
        draw.rect("metal3", columns[0]["x"] - 1000, vss_y - 1000, columns[-1]["x"] + 1000, vss_y + 1000)
        for column in columns:
            self.column_down(column, vss_y)
        draw.rect("metal3", -self.term_span, self.caps["xccas"]["plate"][3] - 500, self.term_span, vss_y)
        draw.label("vss", "metal3", 0, vss_y)

        columns = lag.exit(lag.vcas) + lead.exit(lead.vcas)
        draw.rect("metal4", columns[0]["x"] - 600, vcas_y - 400, columns[-1]["x"] + 600, vcas_y + 400)
        for column in columns:
            self.column_down(column, vcas_y - 200)
            draw.cut("metal3", "metal4", column["x"], vcas_y, column["x"], vcas_y)
        draw.rect("metal4", -1500, self.caps["xccas"]["top"][3] - 500, 1500, vcas_y)
        draw.label("vcas", "metal4", 0, vcas_y)

        # gate columns to their tracks
        # The inner column crosses the supply bar in m4.
        self.stair_left = min(e["x"] for e in lead.exits if e["net"].startswith("cg")) - 1500
        self.gate_points = {}
        for array, cap in ((lag, "xcc_lag"), (lead, "xcc_lead")):
            gates = array.exit(array.gate)
            outer, inner = (gates[0], gates[-1]) if array is lag else (gates[-1], gates[0])
            self.column_down(outer, gate_y)
            draw.cut("metal3", "metal4", outer["x"], gate_y, outer["x"], gate_y)
            between = (vcas_y - 400 + vss_y + 1000) / 2
            self.column_down(inner, between - 200)
            draw.cut("metal3", "metal4", inner["x"], between, inner["x"], between)
            draw.rect("metal4", inner["x"] - 200, gate_y, inner["x"] + 200, between + 200)
            plate = self.caps[cap]["top"]
            straps = [x for x in (plate[0] + 3000, (plate[0] + plate[2]) / 2, plate[2] - 3000)
                      if x + 1000 < self.stair_left]
            for x in straps:
                draw.rect("metal4", x - 1000, plate[3] - 500, x + 1000, gate_y)
            self.gate_points[array.gate] = [outer["x"], inner["x"]] + straps

    def slice_grid(self):
        """Slice cascode-gate capacitors in a grid beside the lead coupling capacitor.

        The gate columns leave the array in order of x, turn on their own tracks and come down
        to the capacitor of the same rank: into the top row from above, into the rows under it
        along the gaps between the columns, so no two lines cross."""
        d, draw, lead = self.devices, self.drawing, self.lead
        caps = [name for name in d if "cap_mim" in d[name].model and d[name].nets[1] == "vss"
                and d[name].nets[0].startswith("cg")]
        exits = sorted((e for e in lead.exits if e["net"].startswith("cg")), key=lambda e: e["x"])
        assert len(exits) == len(caps), "one capacitor for every slice cascode gate"
        # Each capacitor sits in a square of vss metal 3 that joins its bottom plate, so the grid,
        # its mesh and its tie to the guard ring keep one pitch whatever the capacitors' size.
        width = height = SLICE_PAD
        columns = math.ceil(math.sqrt(len(caps)))
        rows = math.ceil(len(caps) / columns)
        column_pitch, row_pitch = width + 3200, height + 1500
        top = self.gate_y - 1100 - (len(exits) - 1) * TRACK - 400 - 1200
        left = self.caps["xcc_lead"]["plate"][2] + CAP_GAP + 2600
        bottom = top - rows * row_pitch + 1500
        assert bottom >= 0, "the slice capacitor grid does not fit under the channel"
        corners = {(r, c): (left + c * column_pitch, bottom + r * row_pitch)
                   for r in range(rows) for c in range(columns)}
        targets = []
        for c in range(columns):
            for r in range(rows):
                if r < rows - 1:
                    targets.append(((r, c), corners[(r, c)][0] - 700 - (rows - 2 - r) * 800))
                else:
                    targets.append(((r, c), None))

        landed, lines = {}, []
        for ((r, c), x), exit_ in zip(targets, exits):
            name = next(cap for cap in caps if d[cap].nets[0] == exit_["net"])
            x0, y0 = corners[(r, c)]
            plate_width, plate_height = cap_size(self.geometry, d[name])
            assert plate_width <= SLICE_PAD and plate_height <= SLICE_PAD, "slice capacitor over its pad"
            cap = self.cap(name, x0 + snap((SLICE_PAD - plate_width) / 2), y0 + snap((SLICE_PAD - plate_height) / 2))
            draw.rect("metal3", x0, y0, x0 + SLICE_PAD, y0 + SLICE_PAD)
            placed = dict(plate=(x0, y0, x0 + SLICE_PAD, y0 + SLICE_PAD), top=cap["top"])
            landed[(r, c)] = placed
            if x is None:
                x = centre(placed["top"])[0]
            lines.append((exit_, x, r, placed))
        rightwards = [i for i, (e, x, _, _) in enumerate(lines) if x >= e["x"]]
        leftwards = [i for i, (e, x, _, _) in enumerate(lines) if x < e["x"]]
        for depth, i in enumerate(leftwards + rightwards[::-1]):
            exit_, x, r, placed = lines[i]
            y = self.gate_y - 1100 - depth * TRACK
            self.column_down(exit_, y - 220)
            draw.cut("metal3", "metal4", exit_["x"], y, exit_["x"], y)
            draw.rect("metal4", min(exit_["x"], x) - 300, y - 200, max(exit_["x"], x) + 300, y + 200)
            plate_top = placed["top"]
            if r == rows - 1:
                draw.rect("metal4", x - 200, plate_top[3] - 500, x + 200, y)
            else:
                middle = centre(plate_top)[1]
                draw.rect("metal4", x - 200, middle - 200, x + 200, y)
                draw.rect("metal4", x - 200, middle - 200, plate_top[0] + 500, middle + 200)
            draw.label(exit_["net"], "metal4", x, y)

        # plate mesh and ring tie
        for (r, c), placed in landed.items():
            plate = placed["plate"]
            if (r, c + 1) in landed:
                other = landed[(r, c + 1)]["plate"]
                draw.rect("metal3", plate[2] - 200, plate[1] + 1000, other[0] + 200, plate[1] + 2000)
            if (r + 1, c) in landed:
                other = landed[(r + 1, c)]["plate"]
                draw.rect("metal3", plate[0] + 1000, plate[3] - 200, plate[0] + 2000, other[1] + 200)
        outer_gate = self.gate_points[lead.gate][0]
        riser = (outer_gate + lead.box[2]) / 2
        top_row = [landed[(rows - 1, c)]["plate"] for c in range(columns) if (rows - 1, c) in landed]
        near = min(top_row, key=lambda plate: abs(centre(plate)[0] - riser))
        if not near[0] + 500 <= riser <= near[2] - 500:
            # jog along the nearest pad
            edge = near[0] + 500 if riser < near[0] else near[2] - 500
            draw.rect("metal3", min(riser, edge) - 300, near[3] - 900, max(riser, edge) + 300, near[3] - 100)
        ring_y = lead.box[1] + RING / 2
        draw.rect("metal3", riser - 300, near[3] - 200, riser + 300, ring_y + 300)
        draw.cut("metal2", "metal3", riser, ring_y, riser, ring_y)
        draw.cut("metal1", "metal2", riser - STUB, ring_y - STUB, riser + STUB, ring_y + STUB)
        self.grid = dict(right=max(placed["plate"][2] for placed in landed.values()), bottom=bottom, top=top)

    def bias_switches(self, tag):
        """Bias switch, inverter and gate resistor beyond an array's outer end."""
        draw = self.drawing
        array = self.lag if tag == "lag" else self.lead
        switch = self.switch(tag)
        rb = self.devices[f"xrb_{tag}"]
        self.note(rb.name, *(device.name for device in switch.values()))
        height = max(Mos(self.geometry[switch_variant(device)]).bbox[3] -
                     Mos(self.geometry[switch_variant(device)]).bbox[1] for device in switch.values())
        base = self.gate_y - 400 - 1000 - height - 2300
        if tag == "lag":
            frame = Frame(draw, self.caps["xcc_lag"]["plate"][0] - 6700, base, -1)
        else:
            frame = Frame(draw, self.grid["right"] + 5900, base, 1)
        made = bias_switch(frame, self.geometry, switch)
        assert frame.global_y(made["bottom"]) >= 0, "bias switches do not fit under the channel"
        track = made["track"]

        # gate resistor on bias track
        resistor_x = frame.global_x(-1800)
        lower, upper = place_res(draw, self.geometry, rb, resistor_x,
                                 frame.global_y(track["bias"]) - lower_pad_centre(self.geometry, rb))
        frame.cut("metal1", "metal2", -1800 - STUB, track["bias"] - STUB, -1800 + STUB, track["bias"] + STUB)
        upper_y = centre(upper)[1]
        draw.stack("metal1", "metal4", resistor_x, upper_y)
        draw.rect("metal4", resistor_x - 200, upper_y - 200, resistor_x + 200, self.gate_y)
        points = self.gate_points[array.gate] + [resistor_x]
        draw.rect("metal4", min(points) - 1000, self.gate_y - 400, max(points) + 1000, self.gate_y + 400)

        # replica current track
        ib_y = self.ib_y
        column = array.exit(array.ib)[0]
        self.column_down(column, ib_y - 200)
        draw.cut("metal3", "metal4", column["x"], ib_y, column["x"], ib_y)
        drop = frame.global_x(-3600)
        draw.rect("metal4", min(column["x"], drop) - 600, ib_y - 400, max(column["x"], drop) + 600, ib_y + 400)
        turn = self.gate_y + 400 + 700
        draw.rect("metal4", drop - 200, turn - 200, drop + 200, ib_y)
        draw.cut("metal3", "metal4", drop, turn, drop, turn)
        draw.rect("metal3", drop - 200, frame.global_y(track["ib"]) - 200, drop + 200, turn + 200)
        frame.cut("metal2", "metal3", -3600 - 140, track["ib"] - 140, -3600 + 140, track["ib"] + 140)
        draw.label(array.ib, "metal4", (column["x"] + drop) / 2, ib_y)

        # The lag side is grounded at its guard ring and the lead side at the slice capacitors' plates.
        reach = {"bias": [-1800], "ib": [-3600], "vdd": [made["outer"] + 2000], "vss": [-5400]}
        if tag == "lag":
            ring_y = array.box[1] + RING / 2
            riser, land = frame.global_x(-5400), array.box[0] + 1000
            draw.rect("metal2", riser - 250, frame.global_y(track["vss"]), riser + 250, ring_y + 250)
            draw.rect("metal2", riser - 250, ring_y - 250, land + 250, ring_y + 250)
            draw.cut("metal1", "metal2", land - STUB, ring_y - STUB, land + STUB, ring_y + STUB)
        else:
            right = self.grid["right"]
            draw.rect("metal3", right - 1500, self.grid["bottom"], right - 500, self.grid["top"])
            y = frame.global_y(track["vss"])
            draw.rect("metal3", right - 1500, y - 300, frame.global_x(-5400) + 300, y + 300)
            frame.cut("metal2", "metal3", -5400 - 140, track["vss"] - 140, -5400 + 140, track["vss"] + 140)
        draw_tracks(frame, made, reach)
        on = made["extent"]["on"]
        draw.label(made["nets"]["on"], "metal2", frame.global_x(sum(on) / len(on)), frame.global_y(track["on"]))
        self.vdd_taps.append((frame.global_x(made["outer"] + 2000), frame.global_y(track["vdd"])))

    def cascode_bias(self):
        """The cascode-bias resistor from the supply bar down to its track, and the two diodes."""
        d, draw = self.devices, self.drawing
        x = -CENTRE + 3000
        self.rcas_upper = self.res("xrcas", x, self.vcas_y - lower_pad_centre(self.geometry, d["xrcas"]))[1]
        draw.stack("metal1", "metal4", x, self.vcas_y)
        pins = {}
        for name, x in (("xmcas", -1000), ("xmcas2", 3000)):
            device = d[name]
            mos = Mos(self.geometry[switch_variant(device)])
            y = self.exit_y + 1200 - mos.bbox[1]
            draw.place(switch_variant(device), name, x, y)
            self.note(name)
            pad = (x + mos.pads_x[0], y + mos.top[0], x + mos.pads_x[1], y + mos.top[1])
            pins[name] = (x + mos.xs[0], x + mos.xs[-1], y + mos.strip_y[0], y + mos.strip_y[1], pad)
        for name in pins:
            # diode drain to gate
            drain, _, low, high, pad = pins[name]
            draw.rect("metal1", drain - STUB, low, drain + STUB, pad[3])
            draw.rect("metal1", drain - STUB, pad[1], pad[2], pad[3])
        drain, source, low, high, _ = pins["xmcas"]
        draw.rect("metal1", drain - STUB, self.vcas_y - 200, drain + STUB, high)
        draw.stack("metal1", "metal4", drain, self.vcas_y)
        link = low - 700
        drain2, source2, low2, high2, _ = pins["xmcas2"]
        draw.rect("metal1", source - STUB, link - 150, source + STUB, high)
        draw.rect("metal1", drain2 - STUB, link - 150, drain2 + STUB, high2)
        draw.rect("metal1", source - STUB, link - 150, drain2 + STUB, link + 150)
        draw.rect("metal1", source2 - STUB, self.vss_y - 200, source2 + STUB, high2)
        draw.stack("metal1", "metal3", source2, self.vss_y)

    def output_zone(self):
        """Drain bars and loads over the arrays, the supply bar and the output network."""
        d, draw, geometry = self.devices, self.drawing, self.geometry
        bars, load_pads = {}, []
        for array in (self.lag, self.lead):
            outs = array.exit(array.out, "top")
            loads = [name for name in d if "res" in d[name].model and d[name].nets[:2] == ["vdd", array.out]]
            width, _ = res_size(geometry, d[loads[0]])
            pitch = width + 400
            middle = (outs[0]["x"] + outs[-1]["x"]) / 2
            y = outs[0]["y"] + 200 - sorted(geometry[res_variant(d[loads[0]])]["m1"], key=lambda r: r[1])[0][1]
            xs = [outs[0]["x"] - 750, outs[-1]["x"] + 750]
            for i, name in enumerate(loads):
                lower, upper = self.res(name, middle + (i - (len(loads) - 1) / 2) * pitch, y)
                for pad in (lower, upper):
                    draw.cut("metal1", "metal2", pad[0] + 200, pad[1] + 200, pad[2] - 200, pad[3] - 200)
                    draw.cut("metal2", "metal3", pad[0] + 200, pad[1] + 200, pad[2] - 200, pad[3] - 200)
                load_pads.append(upper)
                xs += [lower[0], lower[2]]
            bars[array.out] = [min(xs), outs[0]["y"] - 300, max(xs), outs[0]["y"] + 2700]

        # supply bar over the loads
        upper = self.rcas_upper
        draw.stack("metal1", "metal3", *centre(upper))
        low = min([pad[1] for pad in load_pads] + [upper[1]]) - 300
        high = max([pad[3] for pad in load_pads] + [upper[3]]) + 300
        xs = [x for x, _ in self.vdd_taps]
        draw.rect("metal3", min(xs) - 500, low, max(xs) + 500, high)
        for x, y in self.vdd_taps:
            draw.stack("metal2", "metal4", x, y)
            draw.rect("metal4", x - 500, y - 200, x + 500, (low + high) / 2)
            draw.stack("metal3", "metal4", x, (low + high) / 2)
        draw.label("vdd", "metal3", sum(xs) / 2, (low + high) / 2)

        # lag shunt capacitors
        lag = self.lag
        first_width, _ = cap_size(geometry, d["xc1_lag"])
        second_width, _ = cap_size(geometry, d["xc2_lag"])
        edge = lag.box[0] - 2000
        second = self.cap("xc2_lag", edge - second_width, lag.box[1] + 1000)
        first = self.cap("xc1_lag", edge - first_width, second["plate"][3] + CAP_GAP)
        ring_x = lag.box[0] + RING / 2
        for placed in (first, second):
            plate = placed["plate"]
            y = centre(plate)[1]
            draw.rect("metal3", plate[2] - 200, y - 500, ring_x + 300, y + 500)
            draw.cut("metal2", "metal3", ring_x - 140, y - 300, ring_x + 140, y + 300)
            draw.cut("metal1", "metal2", ring_x - STUB, y - 300, ring_x + STUB, y + 300)
        # lag_a to the first shunt
        # Metal 3 keeps 1.34 um off the MIM here (capm.11).
        x = centre(first["top"])[0]
        bar = bars[lag.out]
        bar[0] = min(bar[0], x - 1000)
        plate_top = first["plate"][3]
        draw.rect("metal3", x - 300, plate_top + 1700, x + 300, bar[1] + 300)
        draw.rect("metal4", x - 300, first["top"][3] - 500, x + 300, plate_top + 2300)
        draw.cut("metal3", "metal4", x, plate_top + 2000, x, plate_top + 2000)
        for x0, y0, x1, y1 in bars.values():
            draw.rect("metal3", x0, y0, x1, y1)
        draw.label(lag.out, "metal3", lag.exit(lag.out, "top")[0]["x"], bars[lag.out][1] + 1500)

        # DC block and series capacitors
        tier = high + 3000
        block_width, _ = cap_size(geometry, d["xcblk_lag"])
        block = self.cap("xcblk_lag", -2000 - block_width, tier)
        lead_first = self.cap("xc1_lead", 2000, tier)
        lead_second = self.cap("xc2_lead", lead_first["plate"][2] + CAP_GAP, tier)
        tier_top = max(placed["plate"][3] for placed in (block, lead_first, lead_second))

        # lag_b to the DC block
        x = min(first["plate"][0], second["plate"][0]) - 1500
        y = centre(second["top"])[1]
        draw.rect("metal4", x - 300, y - 300, second["top"][0] + 500, y + 300)
        tab = high + 1000
        draw.rect("metal4", x - 300, y - 300, x + 300, tab + 300)
        draw.cut("metal3", "metal4", x, tab, x, tab)
        inside = max(x, block["plate"][0] + 1000)
        draw.rect("metal3", min(x, inside) - 300, tab - 300, max(x, inside) + 300, tab + 300)
        draw.rect("metal3", inside - 300, tab - 300, inside + 300, block["plate"][1] + 500)
        draw.label(d["xcblk_lag"].nets[1], "metal3", inside, tab)

        # lead_m between series capacitors
        y = (lead_first["plate"][1] + min(lead_second["plate"][3], lead_first["plate"][3])) / 2
        draw.rect("metal3", lead_first["plate"][2] - 200, y - 1000, lead_second["plate"][0] + 200, y + 1000)
        draw.label(d["xc1_lead"].nets[1], "metal3", (lead_first["plate"][2] + lead_second["plate"][0]) / 2, y)

        # drain_lead to first capacitor
        bar = bars[self.lead.out]
        x = max(lead_first["top"][0] + 1000, min(bar[2] - 1000, centre(lead_first["top"])[0]))
        draw.cut("metal3", "metal4", x, bar[1] + 1500, x, bar[1] + 1500)
        draw.rect("metal4", x - 500, bar[1] + 1200, x + 500, lead_first["top"][1] + 500)

        # rf_out bridge and hold resistor
        bridge = tier_top + 1500
        xs = [centre(placed["top"])[0] for placed in (block, lead_second)]
        for x, placed in zip(xs, (block, lead_second)):
            draw.rect("metal4", x - 1000, placed["top"][3] - 500, x + 1000, bridge + 500)
        draw.rect("metal4", xs[0] - 1000, bridge - 500, xs[1] + 1000, bridge + 500)
        draw.label(d["xcblk_lag"].nets[0], "metal4", 0, bridge)
        _, height = res_size(geometry, d["xrhold"])
        lower, upper = self.res("xrhold", 0, tier_top - 1000 - height / 2)
        draw.stack("metal1", "metal4", 0, centre(upper)[1])
        draw.rect("metal4", -300, centre(upper)[1], 300, bridge)
        hold = centre(lower)[1]
        draw.stack("metal1", "metal4", 0, hold)
        # hold resistor ground riser
        riser, turn = CENTRE - 2000, high + 2000
        draw.rect("metal3", riser - 300, self.vss_y, riser + 300, self.vcas_y + 1200)
        draw.cut("metal3", "metal4", riser, self.vcas_y + 1000, riser, self.vcas_y + 1000)
        draw.rect("metal4", riser - 300, self.vcas_y + 700, riser + 300, turn + 300)
        draw.rect("metal4", -300, turn - 300, riser + 300, turn + 300)
        draw.rect("metal4", -300, turn - 300, 300, hold)


def main():
    ports, devices = read_subckt(SCHEMATIC, "core")
    core = Core(devices)
    write_gds("core", ports, core.draw(), core.geometry, BUILD / "magic")


if __name__ == "__main__":
    main()
