#!/usr/bin/env python3
"""Layout of flash_preamp_array: 43 preamplifier slices in one row, with the range buffer at the left."""

import argparse
import math
import os
import subprocess
import sys

import gdstk

# layers (GDS layer, datatype)
LI = (67, 20)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
# cut, its size, lower metal and its pad, upper metal and its pad; the pads meet each cut's enclosure
# rules on every side and metal 3 and 4's minimum area
VIAS = {1: (VIA1, 0.15, M1, 0.32, M2, 0.32), 2: (VIA2, 0.2, M2, 0.4, M3, 0.5),
        3: (VIA3, 0.2, M3, 0.5, M4, 0.5), 4: (VIA4, 0.8, M4, 1.2, M5, 1.6)}
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

GRID = 0.005
SLOTS = 43
DUMMY_SLOTS = 6

# Each device is drawn once by Magic's own sky130 generator and placed here as a child cell.
DEVICES = {
    "input": ("sky130_fd_pr__nfet_01v8_lvt", "w 8 l 0.5 nf 1 topc 1 botc 0 viagb 100"),
    "tail": ("sky130_fd_pr__nfet_01v8", "w 14.04 l 1 nf 8 topc 1 botc 0 viagb 100"),
    "cascode": ("sky130_fd_pr__nfet_01v8_lvt", "w 4 l 0.35 nf 2 topc 1 botc 0 viagb 100"),
    "clamp": ("sky130_fd_pr__nfet_01v8_lvt", "w 4 l 0.35 nf 1 topc 1 botc 0 viagb 100"),
    "bleeder": ("sky130_fd_pr__pfet_01v8", "w 14.3 l 0.5 nf 2 topc 1 botc 0 viagb 100"),
    "switch": ("sky130_fd_pr__pfet_01v8", "w 4 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "r_long": ("sky130_fd_pr__res_high_po_0p35", "l 22.67 guard 0"),
    "r_load": ("sky130_fd_pr__res_high_po_0p35", "l 17.68 guard 0"),
    "r_short": ("sky130_fd_pr__res_high_po_0p35", "l 3.717 guard 0"),
    "cap_vcas": ("sky130_fd_pr__cap_mim_m3_1", "w 22 l 22 lmin 1 wmin 1"),
    "buf_p1": ("sky130_fd_pr__pfet_01v8", "w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_n1": ("sky130_fd_pr__nfet_01v8", "w 0.5 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_p2": ("sky130_fd_pr__pfet_01v8", "w 3 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_n2": ("sky130_fd_pr__nfet_01v8", "w 1.5 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_p3": ("sky130_fd_pr__pfet_01v8", "w 8 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_n3": ("sky130_fd_pr__nfet_01v8", "w 4 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_p4": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
    "buf_n4": ("sky130_fd_pr__nfet_01v8", "w 6 l 0.15 nf 1 topc 1 botc 0 viagb 100"),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def generate_devices(folder):
    """Run Magic once and return {name: path of its GDS}."""
    os.makedirs(folder, exist_ok=True)
    script = ["load top -silent", "box 0 0 0 0"]
    for name, (generator, params) in DEVICES.items():
        script.append(f"magic::gencell sky130::{generator} {name} {params}")
        script.append(f"foreach c [cellname list children top] {{ if {{![info exists seen($c)]}} "
                      f"{{ set seen($c) 1; set cell_{name} $c }} }}")
    for name in DEVICES:
        script.append(f"load $cell_{name}")
        script.append(f"gds write {name}.gds")
    script.append("quit -noprompt")
    with open(os.path.join(folder, "devices.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "devices.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    paths = {name: os.path.join(folder, f"{name}.gds") for name in DEVICES}
    missing = [name for name, path in paths.items() if not os.path.exists(path)]
    if result.returncode != 0 or missing:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"magic did not write {missing or 'its devices'}")
    return paths


class Device:
    """A generated device cell and the metal-1 shapes of its terminals, in its own coordinates."""

    def __init__(self, name, path):
        library = gdstk.read_gds(path)
        top = library.top_level()[0]
        self.cell = top.copy(f"flash_pa_{name}")
        self.cell.flatten()
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        boxes = [polygon.bounding_box() for polygon in self.cell.polygons
                 if (polygon.layer, polygon.datatype) == M1]
        low = min((b[0][1] for b in boxes), default=None)
        self.ring = [b for b in boxes if b[0][1] == low and b[1][0] - b[0][0] > 1.0
                     and b[1][1] - b[0][1] < 0.3]
        rest = [b for b in boxes if b not in self.ring]
        if name.startswith("r_"):
            self.strips = sorted(rest, key=lambda b: b[0][1])
            self.gates = []
        else:
            self.strips = sorted([b for b in rest if b[1][1] - b[0][1] >= 0.3], key=lambda b: b[0][0])
            self.gates = sorted([b for b in rest if b[1][1] - b[0][1] < 0.3], key=lambda b: b[0][0])
        self.m4 = sorted([polygon.bounding_box() for polygon in self.cell.polygons
                          if (polygon.layer, polygon.datatype) == M4], key=lambda b: b[0][0])

    @property
    def width(self):
        return self.x1 - self.x0


class Placed:
    """A placed device; terminal boxes in the top cell's coordinates.

    mirror flips x, and turn rotates a quarter turn counterclockwise (a vertical resistor lies
    along x, its top terminal on the left)."""

    def __init__(self, device, x, y, mirror=False, turn=False):
        self.device = device
        self.x = x
        self.y = y
        self.mirror = mirror
        self.turn = turn

    def _move(self, box):
        (a, b), (c, d) = box
        if self.turn:
            a, b, c, d = -d, a, -b, c
        if self.mirror:
            a, c = -c, -a
        return (a + self.x, b + self.y, c + self.x, d + self.y)

    def strip(self, index):
        return self._move(self.device.strips[index])

    def gate(self, index):
        return self._move(self.device.gates[index])

    def ring(self):
        return self._move(self.device.ring[0])

    def m4(self, index):
        return self._move(self.device.m4[index])


class Drawing:
    """Rectangles, vias and labels in one cell."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def pad(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y):
        """The cut from metal `level` to the one above, with both metals' pads."""
        cut, size, low, low_pad, high, high_pad = VIAS[level]
        self.pad(cut, x, y, size, size)
        self.pad(low, x, y, low_pad, low_pad)
        self.pad(high, x, y, high_pad, high_pad)

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` (1 to 4) at one point."""
        for level in range(low, high):
            self.via(level, x, y)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                                  texttype=LABEL[layer][1]))




# rows, in um from the bottom edge
# R0 and the links lie along the row. A 22.67 um resistor with its heads spans 27.2 um, so the pitch
# is 30 um and each link reaches from one output column to the next with short stubs. Standing
# resistors at 25 um needed 60 um output columns and long tracks, which cost 98 MHz at ss_hot.
PITCH = 30.0
Y_TAIL = 10.0
Y_VBN = 17.14
Y_INPUT = 23.3
Y_SOURCE = 20.5
Y_DRAIN_P = 22.7
Y_DRAIN_N = 25.3
Y_GATE_LOW = 28.9
Y_GATE_HIGH = 29.9
# holdn runs 2.8 um below holdp. Side by side at 0.5 um the two lines coupled 134 fF along the row,
# a differential load on the T/H; 2.8 um apart they couple 54 fF.
Y_HOLDN = 26.6
Y_HOLDP = Y_GATE_HIGH
# The cascodes stand at the ends of the input row, centred so that their strips reach both drain bars.
Y_CASCODE = 24.3
Y_CASCODE_DRAIN_N = 23.0
Y_CASCODE_DRAIN_P = 25.75
Y_VCAS = 32.6
Y_TERMINATION = 34.2
Y_R0N = 36.0
Y_R0P = 38.2
Y_RYN = 40.4
Y_RYP = 42.6
Y_RXN = 44.8
Y_RXP = 47.0
Y_PFET_RAIL = 48.5
# The clamps stand in the pfet row between its wells. Their tap rings reach the input row's vssa rail
# by a metal 3 column each, their drains the vdda plane, and a second vcas line runs above them.
Y_CLAMP = 52.0
Y_CLAMP_SOURCE = 50.5
Y_CLAMP_DRAIN = 53.2
Y_VCAS_HIGH = 58.5
TOP = 70.5

# supply planes on metal 4 and 5, and the vdda band over the R0 rows
Y_VSSA_LOW = 0.5
Y_VSSA_HIGH = 15.0
Y_BAND_LOW = 35.7
Y_BAND_HIGH = 38.6
Y_VDDA_LOW = 65.5
Y_VDDA_HIGH = TOP

# columns inside a slice
# op and on run 12.5 um apart, which keeps their coupling near 0.7 fF.
X_SUPPLY = 29.6
X_TAIL_A = 7.9
X_TAIL_B = 22.1
X_LINK_A = 9.0
X_LINK_B = 21.0
X_ON = 9.0
X_OP = 21.5
X_REFP = 11.14
X_REFN = 18.86
X_BLEED_N = 6.5
X_BLEED_P = 16.8
X_SWITCH_P = 11.05
X_SWITCH_N = 24.55
X_CASCODE_N = 2.9
X_CASCODE_P = 27.0
X_CLAMP_N = 2.5
X_CLAMP_P = 20.3
X_CLAMP_TAP_N = 4.8
X_CLAMP_TAP_P = 22.6
LINK_STUB = 2.0

# input quad, each pair ABBA with a dummy at both ends
QUAD = ["dummy", "a1", "a2", "a2", "a1", "b1", "b2", "b2", "b1", "dummy"]
QUAD_PITCH = 1.93
QUAD_X0 = 6.315


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


class Array:
    def __init__(self, devices):
        self.devices = devices
        self.cell = gdstk.Cell("flash_preamp_array")
        self.draw = Drawing(self.cell)

    def place(self, name, x, y, mirror=False, turn=False):
        device = self.devices[name]
        rotation = (math.pi / 2 if turn else 0) + (math.pi if mirror else 0)
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=mirror))
        return Placed(device, snap(x), snap(y), mirror, turn)

    def rail_of(self, name):
        """y of the device's guard-ring rail, from its centre."""
        ring = self.devices[name].ring[0]
        return (ring[0][1] + ring[1][1]) / 2

    def gate_of(self, name):
        """y of the device's gate contacts, from its centre."""
        (_, low), (_, high) = self.devices[name].gates[0]
        return (low + high) / 2

    @property
    def rail_tail(self):
        return snap(Y_TAIL) + self.rail_of("tail")

    @property
    def rail_input(self):
        return snap(Y_INPUT) + self.rail_of("input")

    @property
    def y_sel(self):
        return snap(Y_PFET_RAIL - self.rail_of("switch")) + self.gate_of("switch")

    @property
    def y_vbp(self):
        return snap(Y_PFET_RAIL - self.rail_of("bleeder")) + self.gate_of("bleeder")

    def to_rail(self, placed, index):
        """Extend a source strip down onto the device's guard-ring rail."""
        x_a, y_a, x_b, _ = placed.strip(index)
        self.draw.rect(M1, x_a, placed.ring()[3], x_b, y_a)

    def stub(self, terminal, x_column, y):
        """A resistor terminal along its row to an output column, and up to that column's metal 3."""
        self.draw.rect(M1, min(terminal[0], x_column - 0.16), y - 0.15, max(terminal[2], x_column + 0.16), y + 0.15)
        self.draw.stack(x_column, y, 1, 3)

    # one preamplifier and the links to its right-hand neighbour

    def slice(self, x0, slot):
        d = self.draw
        self.tails(x0)
        self.quad(x0)
        self.cascodes(x0)
        self.loads(x0)
        self.pfets(x0)
        self.clamps(x0)

        # supply column: both nfet rails to the vssa plane, the pfet rail and R0 band to vdda
        x = x0 + X_SUPPLY
        d.stack(x, self.rail_tail, 1, 4)
        d.stack(x0 + X_TAIL_A, self.rail_tail, 1, 4)
        d.stack(x0 + X_TAIL_B, self.rail_tail, 1, 4)
        d.stack(x, self.rail_input, 1, 3)
        d.vline(M3, x, self.rail_tail, self.rail_input, 0.5)
        d.via(3, x, (Y_BAND_LOW + Y_BAND_HIGH) / 2)
        d.stack(x, Y_PFET_RAIL, 1, 3)
        d.vline(M3, x, (Y_BAND_LOW + Y_BAND_HIGH) / 2, (Y_VDDA_LOW + Y_VDDA_HIGH) / 2, 0.5)
        d.via(3, x, (Y_VDDA_LOW + Y_VDDA_HIGH) / 2)
        d.via(4, x0 + PITCH / 2, (Y_VSSA_LOW + Y_VSSA_HIGH) / 2)
        d.via(4, x0 + PITCH / 2, (Y_VDDA_LOW + Y_VDDA_HIGH) / 2)

        # references from the ladder below to their gate tracks
        d.vline(M3, x0 + X_REFP, 0, Y_GATE_LOW + 0.25, 0.5)
        d.vline(M3, x0 + X_REFN, 0, Y_GATE_HIGH + 0.25, 0.5)

        # outputs, from the cascodes' drains straight up to the comparators
        d.vline(M3, x0 + X_OP, Y_CASCODE_DRAIN_P, TOP, 0.5)
        d.vline(M3, x0 + X_ON, Y_CASCODE_DRAIN_N, TOP, 0.5)

        # links to the next slice, or the cross-connected termination at the right end
        if slot < SLOTS - 1:
            self.link(x0 + X_ON, x0 + X_ON + PITCH, Y_RYN, Y_RXN, x0 + X_SWITCH_N)
            self.link(x0 + X_OP, x0 + X_OP + PITCH, Y_RYP, Y_RXP, x0 + PITCH + X_SWITCH_P)
        else:
            x_far = x0 + X_ON + PITCH
            self.link(x0 + X_ON, x_far, Y_RYN, Y_RXN, x0 + X_SWITCH_N)
            d.vline(M3, x_far, Y_TERMINATION, Y_RXN, 0.5)
            d.via(3, x_far, Y_TERMINATION)
            d.via(3, x0 + X_OP, Y_TERMINATION)
            d.hline(M4, x0 + X_OP, x_far + 0.25, Y_TERMINATION, 0.5)

    def tails(self, x0):
        d = self.draw
        for x_tail, x_link, gate_index in ((X_TAIL_A, X_LINK_A, 3), (X_TAIL_B, X_LINK_B, 4)):
            tail = self.place("tail", x0 + x_tail, Y_TAIL)
            for index in range(0, 9, 2):
                self.to_rail(tail, index)
            drains = [centre(tail.strip(index))[0] for index in range(1, 9, 2)]
            y_drain = Y_TAIL + 3.0
            for x in drains:
                d.via(1, x, y_drain)
            d.hline(M2, drains[0], drains[-1], y_drain, 0.32)
            gates = [tail.gate(index) for index in range(8)]
            d.rect(M1, gates[0][0], gates[0][1], gates[-1][2], gates[0][3])
            d.stack(centre(gates[gate_index])[0], Y_VBN, 1, 4)

            # tail node up to the quad's source bar
            d.via(2, x0 + x_link, y_drain)
            d.vline(M3, x0 + x_link, y_drain, Y_SOURCE, 0.5)
            d.via(2, x0 + x_link, Y_SOURCE)

    def quad(self, x0):
        d = self.draw
        tracks = {"a1": Y_GATE_HIGH, "a2": Y_GATE_LOW, "b1": Y_GATE_LOW, "b2": Y_GATE_HIGH}
        drains = {"a1": Y_DRAIN_N, "a2": Y_DRAIN_P, "b1": Y_DRAIN_P, "b2": Y_DRAIN_N}
        spans = {}

        def extend(key, y, x):
            low, high = spans.get((key, y), (x, x))
            spans[(key, y)] = (min(low, x), max(high, x))

        for index, role in enumerate(QUAD):
            device = self.place("input", x0 + QUAD_X0 + index * QUAD_PITCH, Y_INPUT)
            source, drain, gate = device.strip(0), device.strip(1), device.gate(0)
            if role == "dummy":
                # gate, source and drain all on the ring
                self.to_rail(device, 0)
                self.to_rail(device, 1)
                d.rect(M1, source[0], source[3] - 0.3, drain[2], gate[3])
                continue
            x_source, x_drain, x_gate = centre(source)[0], centre(drain)[0], centre(gate)[0]
            d.via(1, x_source, Y_SOURCE)
            d.via(1, x_drain, drains[role])
            d.rect(M1, x_gate - 0.13, gate[1], x_gate + 0.13, tracks[role] + 0.16)
            d.via(1, x_gate, tracks[role])
            extend(role[0], Y_SOURCE, x_source)
            extend("drain", drains[role], x_drain)
            extend(role, tracks[role], x_gate)
        # the drain bars reach the cascodes' sources at both ends of the row
        for x_cascode, y in ((X_CASCODE_N, Y_DRAIN_N), (X_CASCODE_P, Y_DRAIN_P)):
            for index in (0, 2):
                (x_low, _), (x_high, _) = self.devices["cascode"].strips[index]
                extend("drain", y, x0 + x_cascode + (x_low + x_high) / 2)
        for (key, y), (low, high) in spans.items():
            d.hline(M2, low, high, y, 0.32)

        # gate groups to their lines, drains to the outputs
        x_first = x0 + QUAD_X0
        d.stack(x_first + 3.5 * QUAD_PITCH, Y_HOLDP, 2, 4)
        x_holdn = x_first + 5.5 * QUAD_PITCH
        d.stack(x_holdn, Y_GATE_LOW, 2, 4)
        d.vline(M4, x_holdn, Y_HOLDN, Y_GATE_LOW, 0.5)
        d.via(2, x0 + X_REFP, Y_GATE_LOW)
        d.via(2, x0 + X_REFN, Y_GATE_HIGH)

    def cascodes(self, x0):
        """One cascode an output: sources on its drain bar, drain to the output column, gate to vcas."""
        d = self.draw
        # (centre, its drain bar, the row where its drain turns to the output, output column, gate used)
        for x_cascode, y_bar, y_out, x_out, gate_index in ((X_CASCODE_N, Y_DRAIN_N, Y_CASCODE_DRAIN_N, X_ON, 0),
                                                           (X_CASCODE_P, Y_DRAIN_P, Y_CASCODE_DRAIN_P, X_OP, 1)):
            cascode = self.place("cascode", x0 + x_cascode, Y_CASCODE)
            for index in (0, 2):
                d.via(1, centre(cascode.strip(index))[0], y_bar)
            x_drain = centre(cascode.strip(1))[0]
            d.via(1, x_drain, y_out)
            d.hline(M2, min(x_drain, x0 + x_out) - 0.16, max(x_drain, x0 + x_out) + 0.16, y_out, 0.32)
            d.via(2, x0 + x_out, y_out)
            # its tap ring down to the input row's rail
            ring = cascode.ring()
            d.rect(M1, ring[0], self.rail_input, ring[2], ring[3])
            # the gate contacts sit 0.16 um above the strips, so the via stands 0.3 um higher
            gates = [cascode.gate(index) for index in range(2)]
            x_gate, y_gate = centre(gates[gate_index])
            y_gate += 0.3
            d.rect(M1, gates[0][0], gates[0][1], gates[-1][2], y_gate + 0.16)
            d.stack(x_gate, y_gate, 1, 3)
            d.vline(M3, x_gate, y_gate, Y_VCAS, 0.5)
            d.via(3, x_gate, Y_VCAS)

    def loads(self, x0):
        """R0 of both outputs, lying along the row, from the output column to a vdda stack."""
        d = self.draw
        for x_out, y in ((X_ON, Y_R0N), (X_OP, Y_R0P)):
            (_, low), (_, high) = self.devices["r_load"].strips[1]
            x_left = -(low + high) / 2
            resistor = self.place("r_load", x0 + x_out - x_left, y, turn=True)
            d.stack(x0 + x_out, y, 1, 3)
            d.stack(centre(resistor.strip(0))[0], y, 1, 4)

    def link(self, x_left, x_right, y_long, y_short, x_switch):
        """R1 between two output columns: ry alone, and rx, the pfet switch, rx."""
        d = self.draw

        # ry, centred between the columns, with a stub at each end
        ry = self.place("r_long", (x_left + x_right) / 2, y_long, turn=True)
        self.stub(ry.strip(1), x_left, y_long)
        self.stub(ry.strip(0), x_right, y_long)

        # rx halves at the ends of their row, the switch in the pfet row above
        (_, low), (_, high) = self.devices["r_short"].strips[0]
        offset = (low + high) / 2
        rxa = self.place("r_short", x_left + LINK_STUB - offset, y_short, turn=True)
        rxb = self.place("r_short", x_right - LINK_STUB + offset, y_short, turn=True)
        self.stub(rxa.strip(1), x_left, y_short)
        self.stub(rxb.strip(0), x_right, y_short)
        switch = self.switch(x_switch)
        source, drain = switch.strip(0), switch.strip(1)
        y_source = centre(source)[1] - 1.2
        y_drain = centre(drain)[1] + 0.5
        x_ma = centre(rxa.strip(0))[0]
        x_mb = centre(rxb.strip(1))[0]
        for x_end, x_strip, y_strip, x_turn in ((x_ma, centre(source)[0], y_source, switch.x - 1.0),
                                                (x_mb, centre(drain)[0], y_drain, switch.x + 1.0)):
            d.via(1, x_end, y_short)
            d.hline(M2, min(x_end, x_turn) - 0.16, max(x_end, x_turn) + 0.16, y_short, 0.32)
            d.vline(M2, x_turn, y_short, y_strip, 0.32)
            d.hline(M2, min(x_turn, x_strip) - 0.16, max(x_turn, x_strip) + 0.16, y_strip, 0.32)
            d.via(1, x_strip, y_strip)

    def switch(self, x):
        d = self.draw
        switch = self.place("switch", x, Y_PFET_RAIL - self.rail_of("switch"))
        gate = switch.gate(0)
        x_stack = x - 0.8
        d.rect(M1, x_stack - 0.16, gate[1], gate[2], gate[3])
        d.stack(x_stack, centre(gate)[1], 1, 4)
        return switch

    def pfets(self, x0):
        d = self.draw
        for x_device, x_out, gate_index in ((X_BLEED_N, X_ON, 0), (X_BLEED_P, X_OP, 1)):
            bleeder = self.place("bleeder", x0 + x_device, Y_PFET_RAIL - self.rail_of("bleeder"))
            strips = len(bleeder.device.strips)
            for index in range(0, strips, 2):
                self.to_rail(bleeder, index)
            drains = [centre(bleeder.strip(index))[0] for index in range(1, strips, 2)]
            y_drain = centre(bleeder.strip(1))[1]
            for x in drains:
                d.via(1, x, y_drain)
            d.hline(M2, min(drains[0], x0 + x_out), max(drains[-1], x0 + x_out), y_drain, 0.32)
            d.via(2, x0 + x_out, y_drain)
            gates = [bleeder.gate(index) for index in range(len(bleeder.device.gates))]
            d.rect(M1, gates[0][0], gates[0][1], gates[-1][2], gates[0][3])
            gate = gates[gate_index]
            d.stack(centre(gate)[0], centre(gate)[1], 1, 4)

    def clamps(self, x0):
        """One clamp an output: source to the output column, drain to the vdda plane, gate to vcas, and
        its tap ring to the vssa rail of the input row. The drain's metal 3 rises on the side away
        from the output column and the gate's via stands on the other side."""
        d = self.draw
        for x_clamp, x_out, x_tap, side in ((X_CLAMP_N, X_ON, X_CLAMP_TAP_N, 1), (X_CLAMP_P, X_OP, X_CLAMP_TAP_P, -1)):
            clamp = self.place("clamp", x0 + x_clamp, Y_CLAMP)
            drain, source = (clamp.strip(0), clamp.strip(1)) if side > 0 else (clamp.strip(1), clamp.strip(0))
            x_source, x_drain = centre(source)[0], centre(drain)[0]
            d.via(1, x_source, Y_CLAMP_SOURCE)
            d.hline(M2, min(x_source, x0 + x_out) - 0.16, max(x_source, x0 + x_out) + 0.16, Y_CLAMP_SOURCE, 0.32)
            d.via(2, x0 + x_out, Y_CLAMP_SOURCE)
            y_vdda = (Y_VDDA_LOW + Y_VDDA_HIGH) / 2
            d.stack(x_drain, Y_CLAMP_DRAIN, 1, 3)
            d.vline(M3, x_drain, Y_CLAMP_DRAIN, y_vdda, 0.5)
            d.via(3, x_drain, y_vdda)
            # the gate contact sits 0.16 um above the strips: its via stands beside the device and higher
            gate = clamp.gate(0)
            x_gate, y_gate = clamp.x + side * 0.9, centre(gate)[1] + 0.3
            d.rect(M1, min(gate[0], x_gate - 0.16), gate[1], max(gate[2], x_gate + 0.16), gate[3])
            d.rect(M1, x_gate - 0.16, gate[1], x_gate + 0.16, y_gate + 0.16)
            d.stack(x_gate, y_gate, 1, 4)
            d.vline(M4, x_gate, y_gate, Y_VCAS_HIGH, 0.5)
            # tap ring to the vssa rail
            ring = clamp.ring()
            y_ring = (ring[1] + ring[3]) / 2
            d.rect(M1, min(ring[0], x0 + x_tap - 0.16), ring[1], max(ring[2], x0 + x_tap + 0.16), ring[3])
            d.stack(x0 + x_tap, y_ring, 1, 3)
            d.stack(x0 + x_tap, self.rail_input, 1, 3)
            d.vline(M3, x0 + x_tap, self.rail_input, y_ring, 0.5)

    def dummy_resistor(self, x, y):
        """A resistor shorted along its body and tied to the vdda metal 4 above it."""
        d = self.draw
        resistor = self.place("r_long", x, y, turn=True)
        left, right = resistor.strip(1), resistor.strip(0)
        d.rect(M1, left[0], y - 0.125, right[2], y + 0.125)
        d.stack(centre(left)[0], y, 1, 4)
        return resistor

    # cascode bias at the right end: twelve units as long as the links' ry in series, then its decoupling cap

    def divider(self, x_a):
        """Units in the six resistor rows, two a row, joined in a zigzag from vdda to vssa; the first
        junction is vcas. Returns the x where the row's lines may end."""
        d = self.draw
        rows = (Y_R0N, Y_R0P, Y_RYN, Y_RYP, Y_RXN, Y_RXP)
        x_b = x_a + PITCH
        ends = []
        for row, y in enumerate(rows):
            a = self.place("r_long", x_a, y, turn=True)
            b = self.place("r_long", x_b, y, turn=True)
            a_left, a_right, b_left, b_right = a.strip(1), a.strip(0), b.strip(1), b.strip(0)
            d.rect(M1, a_right[0], y - 0.15, b_left[2], y + 0.15)
            if row == 0:
                d.stack(centre(a_left)[0], y, 1, 4)
                x_vcas = (a_right[2] + b_left[0]) / 2
                d.stack(x_vcas, y, 1, 3)
                d.vline(M3, x_vcas, Y_VCAS, Y_VCAS_HIGH, 0.5)
                d.via(3, x_vcas, Y_VCAS)
                d.via(3, x_vcas, Y_VCAS_HIGH)
                self.x_vcas = x_vcas
            ends.append((centre(a_left)[0], centre(b_right)[0], y))
        # rows join at the b end after an even row and at the a end after an odd one
        for row in range(len(rows) - 1):
            x_left, x_right, y = ends[row]
            x = x_right if row % 2 == 0 else x_left
            y_next = ends[row + 1][2]
            d.via(1, x, y)
            d.via(1, x, y_next)
            d.vline(M2, x, y, y_next, 0.32)
        # the last unit's free end, at the a end of the top row, down to the vssa plane
        x_left, _, y = ends[-1]
        x_drop = x_left - 2.0
        d.rect(M1, x_drop - 0.16, y - 0.15, x_left, y + 0.15)
        d.stack(x_drop, y, 1, 3)
        d.vline(M3, x_drop, (Y_VSSA_LOW + Y_VSSA_HIGH) / 2, y, 0.5)
        d.via(3, x_drop, (Y_VSSA_LOW + Y_VSSA_HIGH) / 2)
        return x_b + 16.0

    def vcas_cap(self, x_left):
        """The 1 pF cap: its top plate meets the vcas line, its bottom plate's metal 4 drops to vssa."""
        d = self.draw
        device = self.devices["cap_vcas"]
        x = x_left - device.x0
        y = (Y_VCAS + Y_RXP) / 2 + 1.0
        cap = self.place("cap_vcas", x, y)
        self.x_cap = x
        plate = cap.m4(1)
        d.rect(M4, plate[0], (Y_VSSA_LOW + Y_VSSA_HIGH) / 2, plate[2], plate[3])
        return x + device.x1 + 2.0

    # range buffer, four inverters tapering up to the 86 link switches

    def buffer(self, x_start):
        d = self.draw
        stages = ((["buf_p1"], ["buf_n1"]), (["buf_p2"], ["buf_n2"]), (["buf_p3"], ["buf_n3"]),
                  (["buf_p4"] * 4, ["buf_n4"] * 2))
        nets = {}
        x = x_start
        well = []
        for stage, (pfets, nfets) in enumerate(stages):
            x_in = x
            x += 1.5
            outputs = []
            for names, rail in ((pfets, Y_PFET_RAIL), (nfets, self.rail_tail)):
                gates = []
                for index, name in enumerate(names):
                    device = self.devices[name]
                    placed = self.place(name, x + index * 2.6 + device.width / 2, rail - self.rail_of(name))
                    if name.startswith("buf_p"):
                        well.append(placed)
                    self.to_rail(placed, 0)
                    x_drain, y_drain = centre(placed.strip(1))
                    d.via(1, x_drain, y_drain)
                    outputs.append((x_drain, y_drain))
                    gates.append(placed.gate(0))
                y_gate = centre(gates[0])[1]
                d.rect(M1, x_in - 0.16, gates[0][1], gates[-1][2], gates[0][3])
                d.stack(x_in, y_gate, 1, 3)
                nets.setdefault(stage, []).append(y_gate)
            x += max(len(pfets), len(nfets)) * 2.6 + 0.9
            for x_drain, y_drain in outputs:
                d.hline(M2, x_drain - 0.16, x + 0.2, y_drain, 0.32)
                d.via(2, x, y_drain)
                nets.setdefault(stage + 1, []).append(y_drain)
        x_net = x_start
        for stage in range(len(stages) + 1):
            low, high = min(nets[stage]), max(nets[stage])
            if stage == 0:
                low = 0
                d.label(M3, x_net, 0.3, "range")
            if stage == len(stages):
                high = self.y_sel
                d.via(3, x_net, self.y_sel)
            d.vline(M3, x_net, low - 0.25, high + 0.25, 0.5)
            if stage < len(stages):
                x_net += max(len(stages[stage][0]), len(stages[stage][1])) * 2.6 + 2.4
        self.x_buffer_end = x_net

        # one well over the buffer's pfets
        d.rect((64, 20), min(p.x + p.device.x0 for p in well), min(p.y + p.device.y0 for p in well),
               max(p.x + p.device.x1 for p in well), max(p.y + p.device.y1 for p in well))

    def build(self):
        d = self.draw
        x0 = 80.0
        for slot in range(SLOTS):
            self.slice(x0 + slot * PITCH, slot)
        x_last = x0 + (SLOTS - 1) * PITCH

        # left end: the termination joins dp0 to dn0 as slot -1's link would join op to op
        x_dn = x0 + X_OP - PITCH
        self.link(x_dn, x0 + X_OP, Y_RYP, Y_RXP, x0 + X_SWITCH_P)
        d.vline(M3, x_dn, Y_TERMINATION, Y_RXP, 0.5)
        d.via(3, x_dn, Y_TERMINATION)
        d.via(3, x0 + X_ON, Y_TERMINATION)
        d.hline(M4, x_dn - 0.25, x0 + X_ON + 0.25, Y_TERMINATION, 0.5)

        # dummy resistors closing every row at both ends, on vdda
        rows = (Y_R0N, Y_R0P, Y_RYN, Y_RYP, Y_RXN, Y_RXP)
        for x_dummy in (x0 - 24.0, x_last + 64.0):
            for y in rows:
                self.dummy_resistor(x_dummy, y)
            d.rect(M4, x_dummy - 14.5, Y_BAND_LOW, x_dummy + 14.5, Y_RXP + 0.6)
        x_lines_end = self.divider(x_last + 96.0)
        self.x_right = self.vcas_cap(x_lines_end + 16.0)

        self.buffer(4.0)
        self.x_left = 0.0

        # rails on the guard rings
        d.rect(M1, self.x_left + 1.0, self.rail_tail - 0.45, self.x_right, self.rail_tail + 0.115)
        d.hline(M1, x0, self.x_right, self.rail_input, 0.23)
        d.hline(M1, self.x_left + 1.0, self.x_right, Y_PFET_RAIL, 0.23)

        # lines and planes along the row
        x_lines = x0 - 40.0
        for y in (Y_VBN, Y_HOLDN, Y_HOLDP, self.y_vbp):
            d.hline(M4, x_lines, x_lines_end, y, 0.5)
        d.hline(M4, self.x_buffer_end - 0.5, x_lines_end, self.y_sel, 0.5)
        d.hline(M4, x0 - 5.0, self.x_cap, Y_VCAS, 0.5)
        d.hline(M4, x0 - 5.0, self.x_vcas + 0.25, Y_VCAS_HIGH, 0.5)
        d.rect(M4, x_lines, Y_BAND_LOW, x_lines_end, Y_BAND_HIGH)
        for low, high in ((Y_VSSA_LOW, Y_VSSA_HIGH), (Y_VDDA_LOW, Y_VDDA_HIGH)):
            d.rect(M4, self.x_left + 1.0, low, self.x_right, high)
            d.rect(M5, self.x_left + 1.0, low + 0.5, self.x_right, high - 0.5)
        for name, y in (("vssa", Y_VSSA_LOW + 1.0), ("vbn", Y_VBN), ("holdn", Y_HOLDN), ("holdp", Y_HOLDP),
                        ("vbp", self.y_vbp), ("vdda", Y_VDDA_HIGH - 1.0)):
            d.label(M4, x_lines + 0.5, y, name)

        # ports along the edges
        for slot in range(SLOTS):
            x = x0 + slot * PITCH
            d.label(M3, x + X_REFP, 0.3, f"rp{slot}")
            d.label(M3, x + X_REFN, 0.3, f"rn{slot}")
            j = slot - DUMMY_SLOTS + 1
            if 1 <= j <= 31:
                d.label(M3, x + X_OP, TOP - 0.3, f"op{j}")
                d.label(M3, x + X_ON, TOP - 0.3, f"on{j}")
        return self.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/flash_preamp_array.gds")
    args = parser.parse_args()
    folder = os.path.dirname(args.out) or "."
    paths = generate_devices(os.path.join(folder, "devices"))
    devices = {name: Device(name, path) for name, path in paths.items()}
    top = Array(devices).build()
    library = gdstk.Library("flash_preamp_array")
    library.add(top, *[device.cell for device in devices.values()])
    library.write_gds(args.out)
    (x_low, y_low), (x_high, y_high) = top.bounding_box()
    print(f"{args.out}: {x_high - x_low:.1f} x {y_high - y_low:.1f} um")


if __name__ == "__main__":
    main()
