#!/usr/bin/env python3
"""Draws the detector of cells/detector.sp with Magic and the kit's device generators."""


from magic_kit import (BUILD, ROOT, Drawing, cap_variant, probe, read_subckt, res_variant, snap,
                       write_gds)

SCHEMATIC = ROOT / "cells" / "detector.sp"

STUB = 130           # half width of a strip under its via
GATE_JOIN = 1450     # device centre to the column that joins its gate pads
POCKET = 1800        # guard ring to the edge of the deep n-well
FOLLOWER_PITCH = 13500
ROW_T, ROW_B, ROW_R = 0, -17000, 20000

# follower row: both nfet followers in their own p-wells, then the pfet follower
FOLLOWERS = {"xmtop": 0, "xmdet": FOLLOWER_PITCH, "xmref": 24000}
# bias row, each sink under the follower whose source it carries
SINKS = {"xmbot": 0, "xmsinkdet": FOLLOWER_PITCH, "xmpmirror": 19000, "xmsourceref": 24000, "xmpdiode": 29000}

VSS_X, VDD_X = 33000, 35000      # supply trunks in metal 3
VDD_Y = 3000                     # metal 4 supply line over the follower row
IB_Y = 7000                      # metal 4 from the bias capacitor to ib_det
HOLD_Y = -23500                  # metal 4 into the hold capacitors
HOLD_TOP = -25000
HOLD_X = {"xcdet": 0, "xcref": 38000}
COUPLING_X = {"xcin": 5000, "xcinref": 29000}
BIAS_CAP = (-16000, -8000)


def mos_variant(device):
    nf = int(device.size("nf", 1))
    finger = device.size("w") / nf
    return (device.model, (("w", f"{finger:.4g}"), ("l", f"{device.size('l'):.4g}"), ("nf", str(nf)),
                           ("guard", "1"), ("topc", "1"), ("botc", "1" if nf > 1 else "0")))


class Detector:
    def __init__(self, devices):
        self.devices = devices
        variants = set()
        for device in devices.values():
            if "fet" in device.model:
                variants.add(mos_variant(device))
            elif "res_high_po" in device.model:
                variants.add(res_variant(device))
            else:
                variants.add(cap_variant(device))
        self.geometry = probe(variants, BUILD / "probe_detector")
        self.drawing = Drawing()
        self.pockets = []
        self.drawn = set()

    # device placement

    def mos(self, name, x, y):
        device = self.devices[name]
        shapes = self.geometry[mos_variant(device)]
        self.drawing.place(mos_variant(device), name, x, y)
        self.drawn.add(name)
        metal = shapes["m1"]
        strips = sorted((r for r in metal if r[1] < 0 < r[3]), key=lambda r: r[0])
        pads = [r for r in metal if not r[1] < 0 < r[3]]
        return dict(device=device, x=x, y=y, xs=[x + (r[0] + r[2]) // 2 for r in strips],
                    strip=(y + strips[0][1], y + strips[0][3]),
                    pads=[(x + r[0], y + r[1], x + r[2], y + r[3]) for r in pads],
                    ring=[(x + r[0], y + r[1], x + r[2], y + r[3]) for r in shapes["tap"]][0])

    def res(self, name, x, y):
        device = self.devices[name]
        self.drawing.place(res_variant(device), name, x, y)
        self.drawn.add(name)
        pads = sorted(((r[0] + x, r[1] + y, r[2] + x, r[3] + y) for r in self.geometry[res_variant(device)]["m1"]),
                      key=lambda r: r[1])
        return pads[0], pads[-1]

    def cap(self, name, x, y, edge=None):
        """A MIM capacitor centred on x, and on y or with its plate's top or bottom edge there;
        returns its bottom plate and top plate metal."""
        device = self.devices[name]
        shapes = self.geometry[cap_variant(device)]
        plate = shapes["m3"][0]
        if edge == "bottom":
            y -= plate[1]
        elif edge == "top":
            y -= plate[3]
        self.drawing.place(cap_variant(device), name, x, y)
        self.drawn.add(name)
        move = lambda r: (r[0] + x, r[1] + y, r[2] + x, r[3] + y)
        top = max(shapes["m4"], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        return move(shapes["m3"][0]), move(top)

    # wiring helpers

    def strap(self, placed, strips, y):
        """Via1 on the given strips at height y, under a metal 2 bar."""
        draw = self.drawing
        xs = [placed["xs"][k] for k in strips]
        for x in xs:
            draw.rect("metal1", x - STUB, y - STUB - 60, x + STUB, y + STUB + 60)
            draw.rect("via1", x - STUB, y - STUB, x + STUB, y + STUB)
        return min(xs), max(xs)

    def bar(self, x0, x1, y, half=250):
        self.drawing.rect("metal2", x0, y - half, x1, y + half)

    def ring_tie(self, placed, y):
        """The guard ring's left side up to metal 1, and a via1 at height y."""
        draw = self.drawing
        ring = placed["ring"]
        x = ring[0] + 85
        low, high = ring[1] + 400, ring[3] - 400
        draw.rect("metal1", ring[0] - 60, low - 145, ring[0] + 230, high + 145)
        count = int((high - low) // 600)
        for i in range(count + 1):
            yy = low + i * (high - low) / count
            # keep contacts off the via1 above
            if abs(yy - y) > 400:
                draw.rect("viali", x - 85, yy - 85, x + 85, yy + 85)
        draw.rect("via1", ring[0] - 45, y - STUB, ring[0] + 215, y + STUB)
        return ring[0] - 45

    def gate_join(self, placed, x):
        """Metal 1 bars along the gate pads, joined at x, with a via1 at the device's centre height."""
        draw = self.drawing
        top = [p for p in placed["pads"] if p[1] > placed["y"]]
        bottom = [p for p in placed["pads"] if p[3] < placed["y"]]
        for pads in (top, bottom):
            if pads:
                draw.rect("metal1", min(p[0] for p in pads), min(p[1] for p in pads), x + 110, max(p[3] for p in pads))
        low = min(p[1] for p in bottom) if bottom else placed["y"] - 300
        high = max(p[3] for p in top)
        draw.rect("metal1", x - 110, low, x + 110, high)
        draw.cut("metal1", "metal2", x, placed["y"], x, placed["y"])

    def column(self, x, y0, y1, half=200):
        self.drawing.rect("metal3", x - half, y0, x + half, y1)

    def deep_nwell(self, ring):
        box = (snap(ring[0] - POCKET), snap(ring[1] - POCKET), snap(ring[2] + POCKET), snap(ring[3] + POCKET))
        self.pockets.append(box)
        return box

    # blocks

    def draw(self):
        self.followers()
        self.sinks()
        self.upper()
        self.hold()
        missing = set(self.devices) - self.drawn
        assert not missing, f"devices not drawn: {sorted(missing)}"
        return self.drawing

    def followers(self):
        """Both nfet followers and the pfet follower, drawn alike: source bar low, drain bar high,
        gate column on the right, guard ring (the body) tied to the source."""
        draw = self.drawing
        self.follower = {}
        for name, x in FOLLOWERS.items():
            placed = self.mos(name, x, ROW_T)
            sources, drains = [0, 2, 4], [1, 3]
            left = self.ring_tie(placed, ROW_T - 3000)
            s0, s1 = self.strap(placed, sources, ROW_T - 3000)
            self.bar(left, s1 + STUB, ROW_T - 3000)
            d0, d1 = self.strap(placed, drains, ROW_T + 3000)
            self.gate_join(placed, x + GATE_JOIN)
            placed["drain_bar"] = (d0 - STUB, d1 + STUB)
            self.bar(d0 - STUB, d1 + STUB, ROW_T + 3000)
            self.follower[name] = placed
            if "nfet" in placed["device"].model:
                self.deep_nwell(placed["ring"])

        # diode connection of the bias copy
        top = self.follower["xmtop"]
        x = FOLLOWERS["xmtop"]
        self.bar(top["drain_bar"][0], x + GATE_JOIN + 200, ROW_T + 3000)
        draw.rect("metal2", x + GATE_JOIN - 200, ROW_T, x + GATE_JOIN + 200, ROW_T + 3000)

        # supply line and the pockets' rings
        xdet = FOLLOWERS["xmdet"]
        draw.stack("metal2", "metal4", xdet, VDD_Y)
        for box in self.pockets:
            ring_x = box[0] - 30
            draw.stack("locali", "metal4", ring_x, VDD_Y)
        draw.rect("metal4", self.pockets[0][0] - 400, VDD_Y - 400, VDD_X + 400, VDD_Y + 400)

        # pfet follower's drain to the supply return
        ref = self.follower["xmref"]
        self.bar(ref["drain_bar"][0], VSS_X + 300, ROW_T + 3000)
        draw.cut("metal2", "metal3", VSS_X, ROW_T + 3000, VSS_X, ROW_T + 3000)

    def sinks(self):
        """The bias row: three lvt sinks on mid, then the pfet mirror of the reference follower."""
        draw = self.drawing
        y = ROW_B
        placed = {name: self.mos(name, x, y) for name, x in SINKS.items()}
        gate_y, pbias_y, drain_y, vss_y, vdd_y = y + 6500, y + 1000, y + 2000, y - 3000, y - 4200
        for name, part in placed.items():
            pfet = "pfet" in part["device"].model
            supply_y = vdd_y if pfet else vss_y
            self.ring_tie(part, supply_y)
            self.strap(part, [1], supply_y)
            pad = part["pads"][0]
            middle = (pad[0] + pad[2]) / 2
            draw.rect("metal1", middle - 150, pad[1], middle + 150, gate_y + 200)
            draw.cut("metal1", "metal2", middle, gate_y, middle, gate_y)
            drain = part["xs"][0]
            if name == "xmpmirror" or name == "xmpdiode":
                self.strap(part, [0], pbias_y)
            else:
                self.strap(part, [0], drain_y)
                # drain column up to the follower's source bar
                draw.cut("metal2", "metal3", drain, drain_y, drain, drain_y)
                draw.cut("metal2", "metal3", drain, ROW_T - 3000, drain, ROW_T - 3000)
                top = ROW_T - 3000 + 140
                bottom = HOLD_Y - 140 if name in ("xmsinkdet", "xmsourceref") else drain_y - 140
                self.column(drain, bottom, top)
        self.sink = placed

        # mid gates, with the bias copy's sink as the diode
        xs = [SINKS[name] for name in ("xmbot", "xmsinkdet", "xmpmirror")]
        self.bar(placed["xmbot"]["xs"][0] - 300, xs[-1] + 300, gate_y)
        draw.cut("metal2", "metal3", placed["xmbot"]["xs"][0], gate_y, placed["xmbot"]["xs"][0], gate_y)

        # pbias gates and the mirror's drain, with the pfet diode
        xs = [SINKS["xmsourceref"], SINKS["xmpdiode"]]
        diode = placed["xmpdiode"]["xs"][0]
        self.bar(xs[0] - 300, xs[1] + 300, gate_y)
        self.bar(placed["xmpmirror"]["xs"][0] - 300, diode + 300, pbias_y)
        for yy in (gate_y, pbias_y):
            draw.cut("metal2", "metal3", diode, yy, diode, yy)
        self.column(diode, pbias_y - 140, gate_y + 140)

        # supply buses and trunks
        self.bar(BIAS_CAP[0] - 500, VSS_X + 300, vss_y)
        self.bar(placed["xmsourceref"]["ring"][0] - 300, VDD_X + 300, vdd_y)
        draw.cut("metal2", "metal3", VSS_X, vss_y, VSS_X, vss_y)
        draw.cut("metal2", "metal3", VDD_X, vdd_y, VDD_X, vdd_y)
        self.column(VDD_X, vdd_y - 300, VDD_Y + 300, 300)
        draw.cut("metal3", "metal4", VDD_X, VDD_Y, VDD_X, VDD_Y)
        draw.label("vdd", "metal3", VDD_X, (vdd_y + VDD_Y) / 2)

    def upper(self):
        """Gate resistors over the followers, the coupling capacitors over them, and the bias capacitor."""
        draw = self.drawing
        for name, resistor, cap in (("xmdet", "xrdet", "xcin"), ("xmref", "xrref", "xcinref")):
            x = FOLLOWERS[name] + GATE_JOIN
            lower, upper = self.res(resistor, x, ROW_R)
            lower_y = (lower[1] + lower[3]) / 2
            draw.stack("metal1", "metal3", x, lower_y)
            plate, top = self.cap(cap, COUPLING_X[cap], upper[3] + 2500, "bottom")
            draw.cut("metal2", "metal3", x, ROW_T, x, ROW_T)
            self.column(x, ROW_T, plate[1] + 500)
            upper_y = snap((upper[1] + upper[3]) / 2)
            draw.cut("metal1", "metal2", x, upper_y, x, upper_y)
            if resistor == "xrdet":
                self.bar(FOLLOWERS["xmtop"] + GATE_JOIN - 200, x + 200, upper_y)
                self.ib_top = upper_y
            else:
                self.bar(x - 200, VSS_X + 300, upper_y)
                draw.cut("metal2", "metal3", VSS_X, upper_y, VSS_X, upper_y)
                self.vss_top = upper_y
            self.coupling_top = max(getattr(self, "coupling_top", 0), top[3])
            setattr(self, f"{cap}_top", top)

        # rf_out over both coupling capacitors
        bridge = self.coupling_top + 2000
        for cap in ("xcin", "xcinref"):
            x = COUPLING_X[cap]
            top = getattr(self, f"{cap}_top")
            draw.rect("metal4", x - 1000, top[3] - 1000, x + 1000, bridge + 500)
        draw.rect("metal4", COUPLING_X["xcin"] - 1000, bridge - 500, COUPLING_X["xcinref"] + 1000, bridge + 500)
        draw.label("rf_out", "metal4", (COUPLING_X["xcin"] + COUPLING_X["xcinref"]) / 2, bridge)

        # ib_det: diode column, gate resistor and bias capacitor
        x = FOLLOWERS["xmtop"] + GATE_JOIN
        draw.cut("metal2", "metal3", x, ROW_T, x, ROW_T)
        draw.cut("metal2", "metal3", x, self.ib_top, x, self.ib_top)
        self.column(x, ROW_T - 140, self.ib_top + 140)
        plate, top = self.cap("xcbias", *BIAS_CAP)
        cap_x = BIAS_CAP[0]
        draw.rect("metal4", cap_x - 300, top[3] - 500, cap_x + 300, IB_Y + 300)
        draw.rect("metal4", cap_x - 300, IB_Y - 300, x + 300, IB_Y + 300)
        draw.cut("metal3", "metal4", x, IB_Y, x, IB_Y)
        draw.label("ib_det", "metal4", (cap_x + x) / 2, IB_Y)
        # bias capacitor's plate down to the supply return
        vss_y = ROW_B - 3000
        draw.rect("metal3", cap_x - 300, vss_y - 140, cap_x + 300, plate[1] + 300)
        draw.cut("metal2", "metal3", cap_x, vss_y, cap_x, vss_y)

        self.column(VSS_X, ROW_B - 3000 - 300, self.vss_top + 300, 300)
        draw.label("vss", "metal3", VSS_X, (ROW_T + ROW_B) / 2)

    def hold(self):
        """Both hold capacitors side by side and alike, each fed from its follower's column."""
        draw = self.drawing
        for cap, source, net in (("xcdet", "xmsinkdet", "vdet"), ("xcref", "xmsourceref", "vref")):
            plate, top = self.cap(cap, HOLD_X[cap], HOLD_TOP, "top")
            column = self.sink[source]["xs"][0]
            draw.cut("metal3", "metal4", column, HOLD_Y, column, HOLD_Y)
            x = HOLD_X[cap]
            draw.rect("metal4", min(x, column) - 300, HOLD_Y - 300, max(x, column) + 300, HOLD_Y + 300)
            draw.rect("metal4", x - 300, top[3] - 500, x + 300, HOLD_Y)
            draw.label(net, "metal3", column, (HOLD_Y + ROW_B) / 2)
            # plate to the supply return
            if cap == "xcdet":
                strap = x - 10000
                vss_y = ROW_B - 3000
                draw.rect("metal3", strap - 300, plate[3] - 300, strap + 300, vss_y + 140)
                draw.cut("metal2", "metal3", strap, vss_y, strap, vss_y)
            else:
                self.column(VSS_X, plate[3] - 300, ROW_B - 3000, 300)

    def script_extra(self):
        """Deep n-well pockets, which the drawing module does not paint."""
        lines = []
        for x0, y0, x1, y1 in self.pockets:
            lines += [f"box values {x0 // 5} {y0 // 5} {x1 // 5} {y1 // 5}", "sky130::deep_nwell_draw"]
        return lines


def main():
    ports, devices = read_subckt(SCHEMATIC, "detector")
    detector = Detector(devices)
    write_gds("detector", ports, detector.draw(), detector.geometry, BUILD / "magic_detector",
              detector.script_extra())


if __name__ == "__main__":
    main()
