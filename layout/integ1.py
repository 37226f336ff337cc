#!/usr/bin/env python3
# ------------------------------------------------------------------
# integ1.py  common-centroid layout of the first integrator
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout"
PCELLS = OUT / "pcells"
PYTHON_KLAYOUT = os.environ.get("PYTHON_EXE", "python3")

# ------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------

POLY    = (5, 0)
CONT    = (6, 0)
M1      = (8, 0)
M2      = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
M3      = (30, 0)
NWELL   = (31, 0)
VIA3    = (49, 0)
M4      = (50, 0)
VIA4    = (66, 0)
M5      = (67, 0)
M5_PIN  = (67, 2)
M5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TM1     = (126, 0)

# ------------------------------------------------------------------
# Wiring dimensions (um)
# ------------------------------------------------------------------

WIRE       = 0.4     # Metal2 to Metal5
VIA        = 0.19
PIN_STEP   = 0.8     # gate, drain and source pins right of a device
TRACK      = 1.0     # channel track pitch
TRUNK      = 1.5     # Metal5 trunk pitch
DEVICE_GAP = 1.5
ROW_GAP    = 1.2

PORTS = ["SA", "SB", "OUTP", "OUTN", "FBP", "FBN", "CMRST", "K1", "K1B", "K2", "K2B", "CA", "CAB",
                 "CB", "CBB", "RST", "RSTB", "VCM", "PB1", "PB2", "NB1", "NB2", "VDD", "VSS"]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pad(cell, layer, x, y, size=WIRE):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, layer, x, y):
    pad(cell, layer, x, y, VIA)


# ------------------------------------------------------------------
# PCells from the kit, one KLayout run each
# ------------------------------------------------------------------

CACHE = {}


def pcell(device, **params):
    key = device + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in CACHE:
        return CACHE[key]
    path = PCELLS / f"{key}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        args = [PYTHON_KLAYOUT, str(ROOT / "layout/pcell.py"), device, str(path), key]
        args += [f"{k}={v}" for k, v in params.items()]
        done = subprocess.run(args, capture_output=True, text=True)
        if done.returncode != 0 or not path.exists():
            sys.exit(f"integ1.py: PCell {device} {params} failed:\n{done.stdout}{done.stderr}")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"integ1.py: {path} holds {len(tops)} top cells")
    CACHE[key] = tops[0]
    return tops[0]


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

class Item:
    """A placed element of a row: its cell, size and pins relative to its origin."""

    def __init__(self, cell, width, height, pins):
        self.cell = cell
        self.width = width
        self.height = height
        self.pins = pins          # [(net, x, y)], pins end on Metal3 pads


def stack(cell, x, y, lowest):
    """Via stack from `lowest` metal (1 or 2) up to a Metal3 pad."""
    if lowest == 1:
        pad(cell, M1, x, y)
        via(cell, VIA1, x, y)
        rect(cell, M2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    else:
        rect(cell, M2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via(cell, VIA2, x, y)
    pad(cell, M3, x, y)


def mos(name, kind, w, l, ng, drain, gate, source):
    finger = round(w / ng, 3)
    base = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(base))

    stripes = sorted({round(p.bounding_box()[0][0], 3) for p in base.polygons
                      if (p.layer, p.datatype) == M1 and p.bounding_box()[1][1] - p.bounding_box()[0][1] > finger - 0.01})
    gates = sorted({round(p.bounding_box()[0][0], 3) for p in base.polygons if (p.layer, p.datatype) == POLY})
    if len(stripes) != ng + 1 or len(gates) != ng:
        sys.exit(f"integ1.py: {name}: {len(stripes)} contact stripes and {len(gates)} gates for ng={ng}")

    # gate bar over the finger ends
    height = finger
    y_gate = height + 0.33
    right = stripes[-1] + 0.16
    x_gate, x_drain, x_source = right + 0.7, right + 0.7 + PIN_STEP, right + 0.7 + 2 * PIN_STEP
    rect(cell, POLY, gates[0] + l / 2 - 0.16, height + 0.14, gates[-1] + l / 2 + 0.16, height + 0.52)
    for x in gates:
        rect(cell, CONT, x + l / 2 - 0.08, y_gate - 0.08, x + l / 2 + 0.08, y_gate + 0.08)
    rect(cell, M1, gates[0] + l / 2 - 0.13, height + 0.20, x_gate + 0.2, height + 0.46)
    stack(cell, x_gate, y_gate, 1)

    # drains on a Metal2 bar across the middle, sources on one below
    y_drain = height / 2
    y_source = -0.7
    for index, x in enumerate(stripes):
        xc = x + 0.08
        if index % 2:
            rect(cell, M1, xc - 0.145, y_drain - 0.195, xc + 0.145, y_drain + 0.195)
            via(cell, VIA1, xc, y_drain)
        else:
            rect(cell, M1, x, -0.95, x + 0.16, 0.0)
            rect(cell, M1, xc - 0.145, y_source - 0.195, xc + 0.145, y_source + 0.195)
            via(cell, VIA1, xc, y_source)
    rect(cell, M2, stripes[1] + 0.08 - 0.15, y_drain - 0.15, x_drain + 0.15, y_drain + 0.15)
    rect(cell, M2, stripes[0] + 0.08 - 0.15, y_source - 0.15, x_source + 0.15, y_source + 0.15)
    stack(cell, x_drain, y_drain, 2)
    stack(cell, x_source, y_source, 2)

    pins = [(gate, x_gate, y_gate), (drain, x_drain, y_drain), (source, x_source, y_source)]
    return Item(cell, x_source + 0.4, height + 0.6, pins)


# ------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------

class Layout:
    def __init__(self, top):
        self.top = top
        self.tracks = {}          # net -> [(y, x_min)] on Metal3
        self.y = 0.0
        self.right = 0.0
        self.names = set()

    def unique(self, name):
        if name in self.names:
            sys.exit(f"integ1.py: cell name {name} used twice")
        self.names.add(name)
        return name

    def row(self, items, tie, bulk):
        """Places items left to right over a strip of well or substrate ties,
        then a channel of Metal3 tracks above them."""
        base = self.y + 3.2
        x = 0.0
        pins = []
        top = base
        for item in items:
            self.top.add(gdstk.Reference(item.cell, (x, base)))
            for net, px, py in item.pins:
                pins.append((net, x + px, base + py))
            top = max(top, base + item.height)
            x += item.width + DEVICE_GAP

        # ties every 8 um keep every diffusion within the 20 um latch-up distance
        y_tie = base - 2.7
        tie_cell = pcell(tie, w="1u", l="1u")
        ties = [8.0 * index for index in range(int(x // 8.0) + 2)]
        for x_tie in ties:
            self.top.add(gdstk.Reference(tie_cell, (x_tie, y_tie)))
        rect(self.top, M1, 0.08, y_tie + 0.08, ties[-1] + 0.92, y_tie + 0.92)
        x_pin = ties[-1] + 0.5
        if x_pin < x:
            sys.exit("integ1.py: tie strip ends before its row")
        pad(self.top, M1, x_pin, y_tie + 0.5)
        via(self.top, VIA1, x_pin, y_tie + 0.5)
        stack(self.top, x_pin, y_tie + 0.5, 2)
        pins.append((bulk, x_pin, y_tie + 0.5))
        if tie == "ntap1":
            rect(self.top, NWELL, -1.0, y_tie - 0.6, ties[-1] + 2.0, top + 0.4)
        self.right = max(self.right, ties[-1] + 2.0)
        self.channel(pins, top + 0.8)

    def channel(self, pins, y0):
        nets = []
        for net, _, _ in pins:
            if net not in nets:
                nets.append(net)
        for index, net in enumerate(nets):
            y = y0 + 0.3 + index * TRACK
            xs = [px for n, px, _ in pins if n == net]
            self.tracks.setdefault(net, []).append((y, min(xs)))
            for n, px, py in pins:
                if n == net:
                    rect(self.top, M4, px - WIRE / 2, py - WIRE / 2, px + WIRE / 2, y + WIRE / 2)
                    via(self.top, VIA3, px, py)
                    via(self.top, VIA3, px, y)
        self.y = y0 + 0.3 + len(nets) * TRACK + ROW_GAP

    def trunks(self, x0, labels, probes):
        """Metal5 trunks right of everything, one a net, joining its tracks."""
        for index, net in enumerate(sorted(self.tracks)):
            x = x0 + index * TRUNK
            ys = [y for y, _ in self.tracks[net]]
            for y, xmin in self.tracks[net]:
                rect(self.top, M3, xmin - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
                pad(self.top, M4, x, y)
                via(self.top, VIA3, x, y)
                via(self.top, VIA4, x, y)
            y_top = max(ys) + 2.0
            rect(self.top, M5, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, y_top)
            if net in labels:
                rect(self.top, M5_PIN, x - WIRE / 2, y_top - 1.0, x + WIRE / 2, y_top)
                self.top.add(gdstk.Label(net, (x, y_top - 0.5), layer=M5_PIN[0], texttype=M5_PIN[1]))
            elif net in probes:
                self.top.add(gdstk.Label(probes[net], (x, y_top - 0.5), layer=M5_TEXT[0], texttype=M5_TEXT[1]))


# ------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------

def capacitor(name, width, height, top_net, bottom_net):
    """A cap_cmim unit with its top plate brought out on TopMetal1 below it."""
    base = pcell("cmim", w=f"{width:g}u", l=f"{height:g}u")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(base))
    x_top = width / 2
    x_bottom = min(8.0, width / 4)
    rect(cell, TM1, x_top - 1.0, 1.0, x_top + 1.0, -4.1)
    rect(cell, TOPVIA1, x_top - 0.21, -3.6, x_top + 0.21, -3.18)
    rect(cell, M5, x_top - 0.5, -3.8, x_top + 1.5, -2.9)
    via(cell, VIA4, x_top + 1.0, -3.35)
    pad(cell, M4, x_top + 1.0, -3.35)
    via(cell, VIA4, x_bottom, -0.4)
    pad(cell, M4, x_bottom, -0.4)
    pins = [(top_net, x_top + 1.0, -3.35), (bottom_net, x_bottom, -0.4)]
    return Item(cell, width + 0.6, height + 0.6, pins)


def cap_row(layout, caps, gap=3.0):
    """Caps in a row, Metal4 from each pin down to a channel of tracks below."""
    nets = []
    for cap in caps:
        for net, _, _ in cap.pins:
            if net not in nets:
                nets.append(net)
    y_channel = layout.y
    base = y_channel + 0.3 + len(nets) * TRACK + 4.8
    x = 0.0
    placed = []
    for cap in caps:
        layout.top.add(gdstk.Reference(cap.cell, (x, base)))
        for net, px, py in cap.pins:
            y = y_channel + 0.3 + nets.index(net) * TRACK
            rect(layout.top, M4, x + px - WIRE / 2, y - WIRE / 2, x + px + WIRE / 2, base + py + WIRE / 2)
            via(layout.top, VIA3, x + px, y)
            placed.append((net, x + px))
        x += cap.width + gap
    for index, net in enumerate(nets):
        y = y_channel + 0.3 + index * TRACK
        layout.tracks.setdefault(net, []).append((y, min(px for n, px in placed if n == net)))
    layout.right = max(layout.right, x)
    layout.y = base + max(cap.height for cap in caps) + ROW_GAP + 1.0


# ------------------------------------------------------------------
# integ1
# ------------------------------------------------------------------

def build():
    top = gdstk.Cell("integ1")
    layout = Layout(top)

    def nm(name, w, l, ng, d, g, s):
        return mos(layout.unique(name), "nmos", w, l, ng, d, g, s)

    def pm(name, w, l, ng, d, g, s):
        return mos(layout.unique(name), "pmos", w, l, ng, d, g, s)

    def tg(name, a, b, en, enb, wn, wp, nn, np):
        return nm(name + "_n", wn, 0.13, nn, a, en, b), pm(name + "_p", wp, 0.13, np, a, enb, b)

    # ------------------------------------------------------------------
    # C_int, 24 units of 6 pF
    # ------------------------------------------------------------------

    # ABBA along each row and mirrored from row to row, so both sides
    # share one centroid. The dummy ring is 20 um wide, because full
    # dummies would take the MIM area past the kit's recommended total.
    pattern = ["ABBAAB", "BAABBA", "BAABBA", "ABBAAB"]
    nets = {"A": ("IA", "OA"), "B": ("IB", "OB")}
    unit, ring = 63.2, 20.0
    for row in range(6):
        height = ring if row in (0, 5) else unit
        caps = []
        for column in range(8):
            width = ring if column in (0, 7) else unit
            if row in (0, 5) or column in (0, 7):
                top_net, bottom_net = "VSS", "VSS"
            else:
                top_net, bottom_net = nets[pattern[row - 1][column - 1]]
            caps.append(capacitor(layout.unique(f"cint_{row}_{column}"), width, height, top_net, bottom_net))
        cap_row(layout, caps)

    # ------------------------------------------------------------------
    # CMFB and booster capacitors
    # ------------------------------------------------------------------

    cap_row(layout, [capacitor(layout.unique(name), side, side, t, b) for name, side, t, b in
                     [("ccp", 7.0, "GP", "VSS"), ("csp", 36.5, "CMC", "OUTP"), ("crp", 36.5, "RPC", "RPO"),
                      ("crn", 36.5, "RNC", "RNO"), ("csn", 36.5, "CMC", "OUTN"), ("ccn", 7.0, "GN", "VSS")]])

    # ------------------------------------------------------------------
    # Folding sinks, NMOS cascodes and booster NMOS
    # ------------------------------------------------------------------

    layout.row([nm("ms1", 90, 2, 30, "FP", "NB1", "VSS"),
                nm("mc1", 75, 0.5, 15, "OUTP", "GP", "FP"),
                nm("bp_m3", 4, 2, 1, "GP", "BP_DREF", "VSS"),
                nm("bp_m4", 4, 2, 1, "BP_DREF", "BP_DREF", "VSS"),
                nm("bn_m4", 4, 2, 1, "BN_DREF", "BN_DREF", "VSS"),
                nm("bn_m3", 4, 2, 1, "GN", "BN_DREF", "VSS"),
                nm("mc2", 75, 0.5, 15, "OUTN", "GN", "FN"),
                nm("ms2", 90, 2, 30, "FN", "NB1", "VSS")], "ptap1", "VSS")

    # ------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------

    # swap switches of the A side, then the B side in mirror order
    swap = [("sa1", "IA", "SA", "CA", "CAB"), ("sa2", "OA", "FBP", "CA", "CAB"),
            ("sb1", "IA", "SB", "CB", "CBB"), ("sb2", "OA", "FBN", "CB", "CBB"),
            ("sb4", "OB", "FBP", "CB", "CBB"), ("sb3", "IB", "SA", "CB", "CBB"),
            ("sa4", "OB", "FBN", "CA", "CAB"), ("sa3", "IB", "SB", "CA", "CAB")]
    resets = [("ra1", "IA", "MA", "RST", "RSTB", 20, 40, 2, 4), ("ra2", "MA", "OA", "RST", "RSTB", 20, 40, 2, 4),
              ("ra3", "MA", "VCM", "RSTB", "RST", 1, 2, 1, 1), ("rb3", "MB", "VCM", "RSTB", "RST", 1, 2, 1, 1),
              ("rb2", "MB", "OB", "RST", "RSTB", 20, 40, 2, 4), ("rb1", "IB", "MB", "RST", "RSTB", 20, 40, 2, 4)]
    refresh = [("fp1", "RPO", "VCM", "K1", "K1B"), ("fp2", "RPC", "PB1", "K1", "K1B"),
               ("fp3", "RPO", "OUTP", "K2", "K2B"), ("fp4", "RPC", "CMC", "K2", "K2B"),
               ("fn4", "RNC", "CMC", "K2", "K2B"), ("fn3", "RNO", "OUTN", "K2", "K2B"),
               ("fn2", "RNC", "PB1", "K1", "K1B"), ("fn1", "RNO", "VCM", "K1", "K1B")]
    switches = [entry + (100, 200, 10, 20) for entry in swap] + resets
    switches += [entry + (2, 4, 1, 1) for entry in refresh]
    switches += [("fr", "CMC", "PB1", "CMRST", "CMRSTB", 1, 2, 1, 1)]
    pairs = [tg(*entry) for entry in switches]
    layout.row([n for n, _ in pairs] + [nm("mri", 0.5, 0.13, 1, "CMRSTB", "CMRST", "VSS")], "ptap1", "VSS")
    layout.row([p for _, p in pairs] + [pm("mrp", 1, 0.13, 1, "CMRSTB", "CMRST", "VDD")], "ntap1", "VDD")

    # ------------------------------------------------------------------
    # PMOS loads, cascodes, tail and booster PMOS
    # ------------------------------------------------------------------

    layout.row([pm("mp1", 300, 1, 30, "CP", "CMC", "VDD"),
                pm("mpc1", 150, 0.5, 15, "OUTP", "PB2", "CP"),
                pm("bp_mt", 30, 1, 3, "BP_TAIL", "PB1", "VDD"),
                pm("bp_m1", 4, 1, 1, "GP", "FP", "BP_TAIL"),
                pm("bp_m2", 4, 1, 1, "BP_DREF", "NB2", "BP_TAIL"),
                pm("mt", 600, 1, 60, "TAIL", "PB1", "VDD"),
                pm("bn_m2", 4, 1, 1, "BN_DREF", "NB2", "BN_TAIL"),
                pm("bn_m1", 4, 1, 1, "GN", "FN", "BN_TAIL"),
                pm("bn_mt", 30, 1, 3, "BN_TAIL", "PB1", "VDD"),
                pm("mpc2", 150, 0.5, 15, "OUTN", "PB2", "CN"),
                pm("mp2", 300, 1, 30, "CN", "CMC", "VDD")], "ntap1", "VDD")

    # ------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------

    # cross-coupled quad with a dummy at each end, wells on the tail
    layout.row([pm("dummy_q1a", 10, 0.5, 2, "TAIL", "TAIL", "TAIL"),
                pm("m1_a", 800, 0.5, 80, "FP", "SA", "TAIL"),
                pm("m2_a", 800, 0.5, 80, "FN", "SB", "TAIL"),
                pm("dummy_q1b", 10, 0.5, 2, "TAIL", "TAIL", "TAIL")], "ntap1", "TAIL")
    layout.row([pm("dummy_q2a", 10, 0.5, 2, "TAIL", "TAIL", "TAIL"),
                pm("m2_b", 800, 0.5, 80, "FN", "SB", "TAIL"),
                pm("m1_b", 800, 0.5, 80, "FP", "SA", "TAIL"),
                pm("dummy_q2b", 10, 0.5, 2, "TAIL", "TAIL", "TAIL")], "ntap1", "TAIL")

    # the tail carries its schematic name, so the ota1 bench reaches it
    # even when a layout slip leaves LVS without a match
    layout.trunks(layout.right + 4.0, PORTS, {"TAIL": "xota_tail"})
    missing = [net for net in PORTS if net not in layout.tracks]
    if missing:
        sys.exit(f"integ1.py: ports without a wire: {missing}")
    return top


def main():
    top = build()
    library = gdstk.Library("integ1", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "integ1.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"integ1.gds: {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
