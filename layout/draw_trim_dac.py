#!/usr/bin/env python3
"""Draws the trim DAC of cells/trim_dac.sp with Magic and the kit's device generators."""


from magic_kit import BUILD, ROOT, Drawing, probe, read_subckt, write_gds

SCHEMATIC = ROOT / "cells" / "trim_dac.sp"

PITCH = 3000         # slice to slice
TRACK = 800          # slice centre to its metal 3 tracks
STUB = 130
BUS_GAP = 600        # bus centre to the guard ring of the row over it
END = 2000           # last slice to the supply straps at both ends

# Rows from the bottom: the inverter, then the switch that drives the cascode gate. Each device's
# strip on the bus side is its source, so the other strip carries the slice's signal.
ROWS = [("xminvn", "vss", "right"), ("xminvp", "vdd", "right"),
        ("xmcgn", "vss", "left"), ("xmcgp", "vcas", "left")]


class Layout(Drawing):
    ORDER = ["nwell"] + Drawing.ORDER


def variant(device):
    return (device.model, (("w", f"{device.size('w'):.4g}"), ("l", f"{device.size('l'):.4g}"), ("nf", "1"),
                           ("guard", "1"), ("topc", "1"), ("botc", "0")))


class TrimDac:
    def __init__(self, ports, devices):
        self.devices = devices
        self.slices = [name[len("cg"):] for name in ports if name.startswith("cg")]
        self.geometry = probe({variant(device) for device in devices.values()}, BUILD / "probe_trim_dac")
        self.drawing = Layout()
        self.drawn = set()

    def shapes(self, row):
        return self.geometry[variant(self.devices[f"{row}0"])]

    def plan_rows(self):
        """Heights of the buses and device rows, from the input edge up."""
        y = 1500
        self.rows = []
        for row, bus, side in ROWS:
            box = self.shapes(row)["bbox"]
            ring = self.shapes(row)["tap"][0]
            centre = y + BUS_GAP - ring[1]
            self.rows.append(dict(row=row, bus=bus, side=side, bus_y=y, y=centre, bbox=box, ring=ring))
            y = centre + box[3] + 500
        self.top = y + 1000

    def draw(self):
        self.plan_rows()
        x0 = 0
        for index, tag in enumerate(self.slices):
            self.slice(tag, x0 + index * PITCH)
        self.supplies(x0 - END, x0 + (len(self.slices) - 1) * PITCH + END)
        missing = set(self.devices) - self.drawn
        assert not missing, f"devices not drawn: {sorted(missing)}"
        return self.drawing

    def slice(self, tag, xc):
        draw = self.drawing
        pins = {}
        for spec in self.rows:
            name = f"{spec['row']}{tag}"
            device = self.devices[name]
            shapes = self.geometry[variant(device)]
            y = spec["y"]
            draw.place(variant(device), name, xc, y)
            self.drawn.add(name)
            strips = sorted((r for r in shapes["m1"] if r[1] < 0 < r[3]), key=lambda r: r[0])
            pad = next(r for r in shapes["m1"] if not r[1] < 0 < r[3])
            left, right = strips
            source, signal = (right, left) if spec["side"] == "right" else (left, right)

            # source strip and guard ring down to the bus
            sx = xc + (source[0] + source[2]) // 2
            ring_bottom = y + spec["ring"][1]
            draw.rect("metal1", sx - STUB, spec["bus_y"] - STUB - 60, sx + STUB, y + source[3])
            draw.rect("viali", sx - 85, ring_bottom, sx + 85, ring_bottom + 170)
            draw.rect("via1", sx - STUB, spec["bus_y"] - STUB, sx + STUB, spec["bus_y"] + STUB)

            # signal strip and gate out to the slice's tracks
            out = -TRACK if spec["side"] == "right" else TRACK
            mx = xc + (signal[0] + signal[2]) // 2
            my = y + (signal[1] + signal[3]) // 2
            draw.rect("metal1", min(mx, xc + out), my - 115, max(mx, xc + out), my + 115)
            draw.stack("metal1", "metal3", xc + out, my)
            gy = y + (pad[1] + pad[3]) // 2
            gate_out = TRACK if spec["side"] == "right" else -TRACK
            draw.rect("metal1", min(xc, xc + gate_out), y + pad[1], max(xc, xc + gate_out), y + pad[3])
            draw.stack("metal1", "metal3", xc + gate_out, gy)
            pins[spec["row"]] = dict(signal=my, gate=gy)

        # tracks: t_n on the left, then t below and cg above on the right
        inverter, switch = pins["xminvn"], pins["xmcgp"]
        self.track(xc - TRACK, inverter["signal"] - 260, switch["gate"] + 260)
        self.track(xc + TRACK, 0, pins["xminvp"]["gate"] + 260)
        self.track(xc + TRACK, pins["xmcgn"]["signal"] - 260, self.top)
        net = "half" if tag == "half" else f"t{tag}"
        draw.label(net, "metal3", xc + TRACK, 300)
        draw.label(f"cg{tag}", "metal3", xc + TRACK, self.top - 300)

    def track(self, x, y0, y1):
        self.drawing.rect("metal3", x - 200, y0, x + 200, y1)

    def supplies(self, left, right):
        draw = self.drawing
        for spec in self.rows:
            draw.rect("metal2", left - 300, spec["bus_y"] - 250, right + 300, spec["bus_y"] + 250)
            if spec["bus"] != "vss":
                draw.label(spec["bus"], "metal2", left, spec["bus_y"])
            # one n-well along each pfet row
            if "pfet" in self.devices[f"{spec['row']}0"].model:
                box = spec["bbox"]
                draw.rect("nwell", left + 1000, spec["y"] + box[1], right - 1000, spec["y"] + box[3])

        # both vss buses joined at the ends
        low, high = [spec["bus_y"] for spec in self.rows if spec["bus"] == "vss"]
        for x in (left, right):
            draw.rect("metal3", x - 300, low - 300, x + 300, high + 300)
            for y in (low, high):
                draw.cut("metal2", "metal3", x, y, x, y)
        draw.label("vss", "metal3", left, (low + high) / 2)


def main():
    ports, devices = read_subckt(SCHEMATIC, "trim_dac")
    dac = TrimDac(ports, devices)
    write_gds("trim_dac", ports, dac.draw(), dac.geometry, BUILD / "magic_trim_dac")


if __name__ == "__main__":
    main()
