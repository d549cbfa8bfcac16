# isle_drive layout: the reference buffer drawn from the kit's SG13_dev PCells
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/isle_drive.py
import os
import pya

OUT = "build/gds/isle_drive.gds"
EDGE_BOTTOM = -0.03  # N-A's ptap

# Floorplan, drawn about the rows' origin and moved to the core's corner at
# the end (um):
#   N-A  y  0..8   bias NMOS at L 2u
#   N-B  y 10..24  cascodes, start-up, stage-1 mirror, M6 and Rz, power-down
#   P-C  y 25..43  M7's cascode, tail, PB diode, bias and enable PMOS; CH2
#                  over the mirror, out of the well
#   P-B  y 42..52  M7; CH1 under the pair's right end; the phase generator
#   P-A  y 52..65  input pair (ABBA); MB2a MB2b MB1 MB2c MB2d, a well each
#   Rb at the right edge; Cc over N-A and N-B, PB's MIM over the P rows
# Metal1 in the devices, Metal2 across, Metal3 up and down, Metal4 under Cc
# and for A over the pair; Metal5 and TopMetal1 are the MIM plates.  Pins on
# Metal2 and Metal3 at the edges; TopMetal2 is left to the chip.

# Size table: name: (kind, w um, l um, ng, x, y) with (x, y) the lower left of
# the active area.  Sizes are ip/'s; a device drawn in parts shares its
# fingers among them (LVS merges parallel parts).
DEVICES = {
    # N-A: tap rail y 0..1; the NB-gated devices top-aligned at y 6 so that
    # one gate strap runs along them; xmn2 and xmn1, the 1:1 mirror, side by
    # side in the same orientation, xmn3 (8 fingers) and xmn4 beside them,
    # all of the mirror's 2.5 um finger.
    "xmcd2": ("nmos", 1, 2, 1, 0.00, 2.0),
    "xmsn": ("nmos", 4, 2, 1, 3.88, 2.0),
    "xmn4": ("nmos", 2.5, 2, 1, 7.76, 3.5),
    "xmn2": ("nmos", 5, 2, 2, 11.64, 3.5),
    "xmn1": ("nmos", 5, 2, 2, 22.66, 3.5),
    "xmn3": ("nmos", 20, 2, 8, 33.68, 3.5),
    # N-B: tap rail y 10..11, source bar y 12..12.5 for the sources off VSS
    # (xms/xmcd1 on VD, xmc1 on X of the bias, xmc3 on X3); the VC-gated
    # devices top-aligned at y 14.15 and the ENB-gated ones at y 16, each
    # group on one gate strap.
    "xms": ("nmos", 4, 0.5, 1, 0.00, 12.9),
    "xmcd1": ("nmos", 0.5, 0.5, 1, 2.38, 13.65),
    "xmc1": ("nmos", 2.5, 0.5, 2, 4.76, 12.9),
    "xmc3": ("nmos", 10, 0.5, 8, 9.78, 12.9),
    "xmsh": ("nmos", 0.5, 0.13, 1, 20.08, 15.5),
    "xmcn": ("nmos", 1, 0.13, 1, 22.09, 15.0),
    "xnx": ("nmos", 2, 0.13, 1, 24.10, 14.0),
    "xno": ("nmos", 4, 0.13, 1, 26.11, 12.0),
    "xni": ("nmos", 0.5, 0.13, 1, 28.12, 12.0),
    # stage 1's mirror interdigitated, A B A B by fingers 1 2 2 1: xm4 (A)
    # and xm3 (B) each as a one- and a two-finger part, centroids 1.1 um apart
    "xm4a": ("nmos", 7, 1.5, 1, 30.13, 12.0),
    "xm3a": ("nmos", 14, 1.5, 2, 33.51, 12.0),
    "xm4b": ("nmos", 14, 1.5, 2, 38.77, 12.0),
    "xm3b": ("nmos", 7, 1.5, 1, 44.03, 12.0),
    # M6: stage 2's current, its seven source strips onto a tap of its own
    "xm6": ("nmos", 120, 0.2, 12, 47.41, 12.0),
    # P-C: ntap rail y 25.5..26.5 (VDD); xm7c's source bar (D7) at y 27.5.
    # The tail and the PB diode (same 5 um finger and L) side by side on one
    # gate strap; the enable clamps top-aligned at y 29.5 on one EN strap.
    "xm7c": ("pmos", 140, 0.3, 14, 0.00, 28.4),
    "xmt": ("pmos", 50, 0.5, 10, 11.02, 27.5),
    "xmpb": ("pmos", 20, 0.5, 4, 21.34, 27.5),
    "xmcb": ("pmos", 4, 1, 1, 47.14, 27.5),
    "xmpc": ("pmos", 1, 4, 1, 50.02, 27.5),
    "xpc": ("pmos", 1, 0.13, 1, 55.90, 28.5),
    "xpb": ("pmos", 2, 0.13, 1, 57.91, 27.5),
    "xpi": ("pmos", 1, 0.13, 1, 59.92, 28.5),
    "xmcp": ("pmos", 1, 0.13, 1, 61.93, 28.5),
    "xmsp": ("pmos", 0.3, 20, 1, 63.94, 27.5),
    # P-B: ntap rail y 42..43 (VDD); M7 (w=175u ng=35) in the PB diode's
    # finger, 18 source strips onto the rail (stage 2's current)
    "xm7": ("pmos", 175, 0.5, 35, 0.00, 44.0),
    # P-A: ntap rails y 52.5..53.5 on VDD and SB.  The pair ABBA, each
    # device as two halves of 5 fingers, all in one orientation, with a
    # dummy finger at each end (all its terminals on the VDD rail: off).
    # The pair's sources join on a bar between the rail and the row (CS).
    "xdum1": ("pmos", 10, 1, 1, 0.00, 54.5),
    "xm1a": ("pmos", 50, 1, 5, 2.88, 54.5),
    "xm2a": ("pmos", 50, 1, 5, 11.28, 54.5),
    "xm2b": ("pmos", 50, 1, 5, 19.68, 54.5),
    "xm1b": ("pmos", 50, 1, 5, 28.08, 54.5),
    "xdum2": ("pmos", 10, 1, 1, 36.48, 54.5),
    # MB2a MB2b MB1 MB2c MB2d, one well each (8.56 um pitch), each 1 um
    # from its well's edges: MB1 at MB2's centroid
    "xmb2a": ("pmos", 20, 1, 2, 43.80, 54.5),
    "xmb2b": ("pmos", 20, 1, 2, 52.36, 54.5),
    "xmb1": ("pmos", 20, 1, 2, 60.92, 54.5),
    "xmb2c": ("pmos", 20, 1, 2, 69.48, 54.5),
    "xmb2d": ("pmos", 20, 1, 2, 78.04, 54.5),
    # CH2 over the mirror, symmetric about its centre (x 36.67): xs6 xs5 |
    # xs8 xs7, the reflection swapping A with B and PH with PHB, so the two
    # phases see mirror images.  X on the inner bars, M on the outer.
    "xs6": ("nmos", 4, 0.13, 2, 30.49, 29.5),
    "xs5": ("nmos", 12, 0.13, 6, 32.81, 29.5),
    "xs8": ("nmos", 12, 0.13, 6, 37.17, 29.5),
    "xs7": ("nmos", 4, 0.13, 2, 41.53, 29.5),
    # CH1 below the pair's right end: xs2 xs1 | xs3 xs4, the reflection
    # swapping G1 with G2 and PH with PHB.  INP on the inner bars, FB on the
    # outer; the pair's gates on the drain side, the smaller junction.
    "xs2": ("nmos", 20, 0.13, 8, 32.20, 46.45),
    "xs1": ("nmos", 20, 0.13, 8, 37.38, 46.45),
    "xs3": ("nmos", 20, 0.13, 8, 42.56, 46.45),
    "xs4": ("nmos", 20, 0.13, 8, 47.74, 46.45),
    # Phase generator: eleven columns of a PMOS (tops at y 46.1) under an
    # NMOS (tops at y 50.6) on its own tie, one gate: the NMOS's poly down
    # through the tie to the PMOS's gate bar.  NAND, inverter, PH's NOR and
    # delay pair, PHB's NOR and delay pair.
    "xna1": ("pmos", 0.5, 0.13, 1, 54.785, 45.6),
    "xna2": ("pmos", 0.5, 0.13, 1, 56.595, 45.6),
    "xic1": ("pmos", 0.5, 0.13, 1, 58.405, 45.6),
    "xp1": ("pmos", 4, 0.13, 2, 60.215, 44.1),
    "xp2": ("pmos", 4, 0.13, 2, 62.535, 44.1),
    "xd1": ("pmos", 0.5, 0.5, 1, 65.035, 45.6),
    "xd3": ("pmos", 0.5, 0.5, 1, 67.535, 45.6),
    "xq1": ("pmos", 4, 0.13, 2, 70.035, 44.1),
    "xq2": ("pmos", 4, 0.13, 2, 72.355, 44.1),
    "xe1": ("pmos", 0.5, 0.5, 1, 74.855, 45.6),
    "xe3": ("pmos", 0.5, 0.5, 1, 77.355, 45.6),
    "xna3": ("nmos", 0.5, 0.13, 1, 54.785, 50.1),
    "xna4": ("nmos", 0.5, 0.13, 1, 56.595, 50.1),
    "xic2": ("nmos", 0.5, 0.13, 1, 58.405, 50.1),
    "xp3": ("nmos", 1, 0.13, 1, 60.215, 49.6),
    "xp4": ("nmos", 1, 0.13, 1, 62.535, 49.6),
    "xd2": ("nmos", 0.3, 0.5, 1, 65.035, 50.3),
    "xd4": ("nmos", 0.3, 0.5, 1, 67.535, 50.3),
    "xq3": ("nmos", 1, 0.13, 1, 70.035, 49.6),
    "xq4": ("nmos", 1, 0.13, 1, 72.355, 49.6),
    "xe2": ("nmos", 0.3, 0.5, 1, 74.855, 50.3),
    "xe4": ("nmos", 0.3, 0.5, 1, 77.355, 50.3),
}
PHASE_NMOS = ("xna3", "xna4", "xic2", "xp3", "xp4", "xd2", "xd4", "xq3", "xq4", "xe2", "xe4")

# Tap rails: (kind, x0, x1, y) of the tap's active area, 1 um tall (l = 1u,
# which keeps ntap1's buried layer over 1 um wide, NBL.a); a rail runs under
# each row, so every device is within 12 um of its tie (LU.a, LU.b: 20 um).
TAPS = {
    "sub_na": ("ptap1", 0.00, 57.78, 0.0),    # VSS under N-A
    "sub_nb": ("ptap1", 0.00, 46.40, 10.0),   # VSS under N-B
    "sub_m6": ("ptap1", 47.30, 54.90, 10.0),  # M6's own, to the VSS pin
    "well_pc": ("ntap1", 0.00, 84.62, 25.5),  # VDD under P-C
    "well_pb": ("ntap1", 0.00, 79.08, 42.0),  # VDD under P-B
    "well_pa": ("ntap1", 0.00, 38.50, 52.5),  # the pair's well, VDD
    "well_2a": ("ntap1", 43.20, 47.46, 52.5),  # MB2a, on SB
    "well_2b": ("ntap1", 51.76, 56.02, 52.5),  # MB2b, on SB
    "well_b1": ("ntap1", 60.32, 64.58, 52.5),  # MB1, VDD
    "well_2c": ("ntap1", 68.88, 73.14, 52.5),  # MB2c, on SB
    "well_2d": ("ntap1", 77.44, 81.70, 52.5),  # MB2d, on SB
    "sub_ch2": ("ptap1", 29.20, 44.20, 27.35),  # VSS under CH2
    "sub_ch1": ("ptap1", 31.90, 53.00, 43.8),   # VSS under CH1
}
# The phase NMOS's tie, cut 0.3 um round each gate's poly on its way down
_cuts = sorted((DEVICES[n][4] + 0.04, DEVICES[n][4] + 0.64 + DEVICES[n][2]) for n in PHASE_NMOS)
_edges = [52.70] + [e for cut in _cuts for e in cut] + [79.20]
for k in range(0, len(_edges), 2):
    TAPS[f"sub_ph{k // 2}"] = ("ptap1", round(_edges[k], 3), round(_edges[k + 1], 3), 48.0)
# N-wells (x0, y0, x1, y1): VDD for P-C and P-B, cut back round CH2, CH1
# and the phase NMOS (their ties 0.5 um clear of the ntaps' buried layer,
# NBL.f); in P-A the pair's and one for each MB unit, 3.5 um apart (NW.b1
# 1.8 um; the ties' buried layer, NBL.c/d, 3.2/2.2 um).
WELLS = {
    "VDD": (-0.50, 25.26, 25.50, 49.31),      # P-C left, M7
    "VDD_m7": (-0.50, 41.76, 31.50, 49.31),   # M7's right end
    "VDD_pc": (46.80, 25.26, 85.00, 43.24),   # P-C right, up to P-B's rail
    "VDD_ph": (54.475, 41.76, 79.20, 47.30),  # the phase PMOS
    "VDD_pa": (-0.60, 52.26, 39.30, 64.81),
    "SB_a": (42.80, 52.26, 47.86, 64.81),
    "SB_b": (51.36, 52.26, 56.42, 64.81),
    "VDD_b1": (59.92, 52.26, 64.98, 64.81),
    "SB_c": (68.48, 52.26, 73.54, 64.81),
    "SB_d": (77.04, 52.26, 82.10, 64.81),
}

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "nwell": (31, 0),
          "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
          "m2pin": (10, 2), "m2txt": (10, 25), "m3pin": (30, 2), "m3txt": (30, 25)}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("isle_drive")
L = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(kind, params, x, y):
    # one PCell at a time, as the kit asks; parameters as strings
    cell = ly.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


class Mos:
    """A placed transistor: strip centres (sources even, drains odd), gates.
    Sources run down to the row's tap rail or a source bar, drains up to a
    drain bar 0.4 um above the active area, gates up to a poly bar above it
    with a Metal1 strap (the phase generator's NMOS: down to its PMOS's)."""
    def __init__(self, name):
        kind, w, l, ng, x, y = DEVICES[name]
        pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        self.l, self.x, self.y, self.top = l, x, y, round(y + w / ng, 3)
        pitch = l + 0.38  # gate plus shared contact strip
        self.xs = [round(x + 0.15 + i * pitch, 3) for i in range(ng + 1)]
        self.gates = [(round(x + 0.34 + i * pitch, 3), round(x + 0.34 + i * pitch + l, 3)) for i in range(ng)]
        self.s, self.d = self.xs[0::2], self.xs[1::2]
        self.gc = [round((a + b) / 2, 3) for a, b in self.gates]
        t = self.top
        self.dbar = (self.d[0] - 0.25, t + 0.4, self.d[-1] + 0.25, t + 0.9)  # drain bar
        self.gbar = (self.gc[0] - 0.25, t + 1.37, self.gc[-1] + 0.25, t + 1.67)  # gate strap

    def source(self, y_to, bar=False):
        """Source strips down to y_to (a rail), or to a 0.5 um bar at y_to."""
        for x in self.s:
            box("m1", x - 0.08, self.y, x + 0.08, y_to)
        if bar:
            box("m1", self.s[0] - 0.25, y_to, self.s[-1] + 0.25, y_to + 0.5)

    def drain(self):
        for x in self.d:
            box("m1", x - 0.08, self.top, x + 0.08, self.top + 0.5)
        box("m1", *self.dbar)

    def gate(self):
        """Poly up past the drain bar, a poly bar with one contact a finger."""
        t, e = self.top, max(0.0, 0.15 - self.l / 2)
        for a, b in self.gates:
            box("poly", a, t + 0.1, b, t + 1.3)
        box("poly", self.gates[0][0] - e, t + 1.3, self.gates[-1][1] + e, t + 1.74)
        for c in self.gc:
            box("cont", c - 0.08, t + 1.44, c + 0.08, t + 1.6)
        box("m1", *self.gbar)

    def diode(self):
        """Drain to gate, for the mirror and bias diodes."""
        box("m1", min(self.dbar[0], self.gbar[0]), self.top + 0.4, max(self.dbar[2], self.gbar[2]), self.top + 1.67)


for name, (kind, x0, x1, y) in TAPS.items():
    pcell(kind, {"w": f"{round(x1 - x0, 3):g}u", "l": "1u"}, x0, y)
for name, (x0, y0, x1, y1) in WELLS.items():
    box("nwell", x0, y0, x1, y1)
dev = {name: Mos(name) for name in DEVICES}


# ---- Metal1 in the rows -------------------------------------------------
# Rails: Metal1 over each tap, 0.94 um wide (250 uA needs far less); the VSS
# rails of N-A and N-B and the VDD rails of P-C, P-B and P-A meet at x = -2..-1.
for name, (kind, x0, x1, y) in TAPS.items():
    left = -2.0 if name in ("sub_na", "sub_nb", "well_pc", "well_pb", "well_pa") else x0 - 0.3
    box("m1", left, y + 0.03, x1 + 0.3, y + 0.97)
box("m1", -2.0, 0.03, -1.0, 10.97)   # VSS spine
box("m1", -2.0, 25.53, -1.0, 53.47)  # VDD spine

# Sources: to the rail below, or to a bar at y 12 (N-B), 27.5 (P-C) or 53.75
# (the pair's CS, 0.28 um above P-A's rail) for the sources that are not on a
# supply, and the choppers' and the NOR stacks' bars.
on_bar = {"xms": 12.0, "xmcd1": 12.0, "xmc1": 12.0, "xmc3": 12.0, "xm7c": 27.5,
          "xm1a": 53.75, "xm2a": 53.75, "xm2b": 53.75, "xm1b": 53.75,
          "xs6": 28.6, "xs5": 28.6, "xs8": 28.6, "xs7": 28.6,
          "xs2": 45.05, "xs1": 45.05, "xs3": 45.05, "xs4": 45.05, "xp2": 43.25, "xq2": 43.25}
rail = {0.0: 0.9, 10.0: 10.9, 25.5: 26.4, 42.0: 42.9, 48.0: 48.9, 52.5: 53.4}  # tap y: strip end
for name, d in dev.items():
    if name in ("xna3", "xna4"):
        continue  # the NAND's series pair: below
    if name in on_bar:
        d.source(on_bar[name], bar=True)
    else:
        y_rail = max(y for y in rail if y < d.y)
        d.source(rail[y_rail])
    if name.startswith("xdum"):
        # dummies: drain strip to the VDD rail as well, gate tied below
        for x in d.d:
            box("m1", x - 0.08, d.y, x + 0.08, 53.4)
    else:
        d.drain()
    if name in PHASE_NMOS:
        for a, b in d.gates:  # down to the PMOS's gate bar
            box("poly", a, 47.79, b, d.y - 0.1)
    else:
        d.gate()
box("m1", -0.1, 12.0, 2.78, 12.5)  # xms and xmcd1 share their source (VD)
# The pair's four source bars joined into one CS bar under the row
box("m1", dev["xm1a"].s[0] - 0.25, 53.75, dev["xm1b"].s[-1] + 0.25, 54.25)

# Dummy gates to the VDD rail, on the outer side of each dummy
box("m1", -0.5, 52.53, -0.2, dev["xdum1"].gbar[3])
box("m1", -0.5, dev["xdum1"].gbar[1], dev["xdum1"].gbar[2], dev["xdum1"].gbar[3])
box("m1", 38.36, 52.53, 38.66, dev["xdum2"].gbar[3])
box("m1", dev["xdum2"].gbar[0], dev["xdum2"].gbar[1], 38.66, dev["xdum2"].gbar[3])

# Diodes: the NB mirror, VC, PB and PC bias diodes, MB1 (stage 1's mirror
# is a diode through CH2)
for name in ("xmn2", "xmcd2", "xmcd1", "xmpb", "xmpc", "xmb1"):
    dev[name].diode()


def strap(a, b):
    """One gate strap along devices of a common gate, top-aligned in a row."""
    box("m1", dev[a].gbar[0], dev[a].gbar[1], dev[b].gbar[2], dev[a].gbar[3])


strap("xmsn", "xmn3")   # NB: xmsn, xmn4, xmn2, xmn1, xmn3
box("m1", dev["xmn3"].gbar[2] - 0.1, dev["xmn3"].gbar[1], 53.5, dev["xmn3"].gbar[3])  # on to NB's riser
strap("xmcd1", "xmc3")  # VC: xmcd1, xmc1, xmc3
strap("xmsh", "xno")    # ENB: xmsh, xmcn, xnx, xno
strap("xm4a", "xm3b")   # M
strap("xmt", "xmpb")    # PB: tail and PB diode
strap("xpc", "xmcp")    # EN: xpc, xpb, xpi, xmcp
strap("xm2a", "xm2b")   # G2: the pair's inner (B) halves
strap("xmb2a", "xmb2d")  # PG: the MB2 units and MB1
strap("xs6", "xs5")     # PH: CH2's left half
strap("xs8", "xs7")     # PHB: CH2's right half
strap("xs2", "xs1")     # PH: CH1's left half
strap("xs3", "xs4")     # PHB: CH1's right half

# ---- Wiring helpers ------------------------------------------------------
# Metal2 runs horizontally and Metal3 vertically, 0.4 um wide for signals and
# 0.6 um for the output current (OUT, D7, CS: 50 to 175 uA); two via cuts
# where that current changes layer.  Each call names the net it carries.
METALS = ("m1", "m2", "m3", "m4", "m5")


def via(n, x, y, cuts=1):
    """Via n (1..4: Metal n to n+1), one or two cuts side by side, with pads."""
    half = 0.2 + 0.205 * (cuts - 1)
    for k in range(cuts):
        cx = x + 0.41 * k - 0.205 * (cuts - 1)
        box(f"v{n}", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
    for m in METALS[n - 1:n + 1]:
        box(m, x - half, y - 0.2, x + half, y + 0.2)


def stack(net, x, y, lo, hi, cuts=1):
    """Vias from Metal lo up to Metal hi at (x, y)."""
    for n in range(lo, hi):
        via(n, x, y, cuts)


def h(net, layer, y, x0, x1, w=0.4):
    box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def v(net, layer, x, y0, y1, w=0.4):
    box(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def jog(net, x0, y0, y, x1, y1):
    """A dog-leg between two Metal1 pads: up to Metal3 at (x0, y0), Metal3 to
    y, Metal2 across to x1, Metal3 to y1, down to Metal1 at (x1, y1)."""
    stack(net, x0, y0, 1, 3)
    v(net, "m3", x0, y0, y)
    via(2, x0, y)
    h(net, "m2", y, x0, x1)
    via(2, x1, y)
    v(net, "m3", x1, y1, y)
    stack(net, x1, y1, 1, 3)


def riser(net, x, y0=46.75, y1=51.25):
    """A phase generator column's output: Metal3 from the PMOS's drain bar
    (or source bar) to the NMOS's, across the gate bar and the tie."""
    stack(net, x, y0, 1, 3)
    v(net, "m3", x, y0, y1)
    stack(net, x, y1, 1, 3)


def hop(net, x0, name):
    """From a riser at x0 to the next column's gate bar, on Metal2 at y 47.62."""
    x1 = dev[name].gc[0]
    via(2, x0, 47.62)
    h(net, "m2", 47.62, x0, x1)
    via(1, x1, 47.62)


def pin(net, layer, x0, y0, x1, y1):
    """A port on the core's edge: drawn metal, pin shape and text."""
    box(layer, x0, y0, x1, y1)
    box(layer + "pin", x0, y0, x1, y1)
    top.shapes(L[layer + "txt"]).insert(pya.DText(net, (x0 + x1) / 2, (y0 + y1) / 2))


# ---- Passives --------------------------------------------------------------
# Rb: straight, 50 um, at the right edge; its upper head on MB2d's SB rail
# (y 53), the lower one on VDD at y 2.6.
pcell("rppd", {"w": "1u", "l": "50u", "b": "0"}, 86.0, 3.0)
# Rz: in N-B beside M6; the upper head takes X, the lower one C.
pcell("rppd", {"w": "2u", "l": "9.02u", "b": "0"}, 57.0, 12.3)
# Cc over the NMOS rows: its bottom plate is OUT, so a Metal4 sheet on VSS
# lies between it and the rows' wiring.
pcell("cmim", {"w": "40.5u", "l": "18u"}, 12.0, 4.9)
box("m4", 11.4, 4.3, 53.1, 23.5)
# PB's capacitor over the PMOS rows: its bottom plate (Metal5) is VDD, the
# rows' own supply, so it shields them.
pcell("cmim", {"w": "85u", "l": "42.35u"}, 0.0, 25.05)

# ---- Nets ----------------------------------------------------------------
# VDD: the spine joins the P-C, P-B and P-A rails; P-C's rail up to the PB
# capacitor's bottom plate, and on to Rb's lower head; MB1's well and source.
for x in (5.0, 70.0):
    stack("VDD", x, 26.0, 1, 5)
box("m1", 84.6, 25.53, 85.5, 26.47)
box("m1", 85.0, 2.27, 85.5, 26.47)
box("m1", 85.0, 2.27, 86.5, 2.87)
stack("VDD", dev["xmb1"].s[0], 54.3, 1, 5)
pin("VDD", "m2", -2.0, 30.0, 0.0, 32.0)
for y in (30.5, 31.5):
    via(1, -1.5, y)

# VSS: the pin joins the spine and N-A's rail; M6's tap returns to it alone
# on Metal2 (y 1), so its current stays off the mirror's source rail.
pin("VSS", "m2", -2.0, 0.1, 0.0, 2.1)
for y in (0.5, 1.6):
    via(1, -1.5, y)
stack("VSS", 54.9, 10.5, 1, 3, cuts=2)
v("VSS", "m3", 54.9, 1.0, 10.5, w=0.6)
via(2, 54.9, 1.0, cuts=2)
box("m2", -2.0, 0.7, 55.3, 1.3)

# SB: the MB2 units' rails joined in pairs on Metal1 and over MB1 on Metal2
# (y 67.5; the phase generator's hops hold y 52 to 54), on to Rb's upper head.
box("m1", 47.7, 52.53, 51.5, 53.47)
box("m1", 56.3, 52.53, 58.1, 53.47)
box("m1", 73.4, 52.53, 77.2, 53.47)
box("m1", 81.9, 52.53, 86.98, 53.47)
for x in (57.9, 80.0):
    stack("SB", x, 52.75, 1, 3)
    v("SB", "m3", x, 52.75, 67.5)
    via(2, x, 67.5)
h("SB", "m2", 67.5, 57.9, 80.0)

# CS: the tail's drain bar up to the pair's source bar at the pair's centre
# (x 19.08), so that both halves of each device see the same feed.
stack("CS", 19.08, 33.15, 1, 3, cuts=2)
v("CS", "m3", 19.08, 33.15, 54.0, w=0.6)
stack("CS", 19.08, 54.0, 1, 3, cuts=2)

# D7: M7's drain bar joined on Metal2 over it, down to M7c's source bar.
for x in dev["xm7"].d[::2]:
    via(1, x, 49.65)
h("D7", "m2", 49.65, dev["xm7"].d[0], dev["xm7"].d[-1], w=0.5)
for x in (3.0, 7.0):
    via(2, x, 49.65)
    v("D7", "m3", x, 27.75, 49.65, w=0.6)
    stack("D7", x, 27.75, 1, 3, cuts=2)

# OUT: M7c's drain bar, xno's and M6's, and Cc's bottom plate (Metal5).
stack("OUT", 8.5, 39.05, 1, 3, cuts=2)
v("OUT", "m3", 8.5, 24.5, 44.3, w=0.6)
via(2, 8.5, 24.5, cuts=2)
via(2, 8.5, 44.3, cuts=2)
box("m2", -2.0, 43.8, 8.9, 44.8)
pin("OUT", "m2", -2.0, 43.8, 0.0, 44.8)
h("OUT", "m2", 24.5, 8.5, 55.6, w=0.6)
stack("OUT", 51.0, 22.65, 1, 3, cuts=2)
v("OUT", "m3", 51.0, 22.65, 24.5, w=0.6)
via(2, 51.0, 24.5, cuts=2)
stack("OUT", 26.77, 16.65, 1, 3)
v("OUT", "m3", 26.77, 16.65, 24.5)
via(2, 26.77, 24.5)
v("OUT", "m3", 55.6, 23.0, 24.5, w=0.6)
via(2, 55.6, 24.5, cuts=2)
stack("OUT", 55.6, 23.0, 3, 5, cuts=2)
box("m5", 53.0, 22.6, 56.0, 23.4)

# PB: the tail's and the PB diode's gate strap, M7's gate strap, xmc3's
# drain (the PB feed), the clamp xpb and the PB capacitor's top plate.
stack("PB", 23.0, 34.02, 1, 3)
v("PB", "m3", 23.0, 34.02, 50.52)
stack("PB", 23.0, 50.52, 1, 3)
stack("PB", 14.3, 14.8, 1, 3)
v("PB", "m3", 14.3, 14.8, 34.02)
stack("PB", 14.3, 34.02, 1, 3)
stack("PB", 58.57, 30.15, 1, 3)
v("PB", "m3", 58.57, 30.15, 35.5)
via(2, 58.57, 35.5)
via(2, 23.0, 35.5)
h("PB", "m2", 35.5, 23.0, 86.5)
stack("PB", 86.5, 35.5, 2, 5)
box("m5", 86.05, 35.05, 86.95, 35.95)
box("tv1", 86.29, 35.29, 86.71, 35.71)
box("tm1", 84.0, 34.5, 87.15, 36.5)

# PC: the PC diode, the clamp xpc, xmn4's drain (its feed) and M7c's gate.
box("m1", 54.3, 29.9, 56.81, 30.4)
jog("PC", 55.3, 30.15, 41.0, 5.0, 39.92)
via(2, 10.3, 41.0)
v("PC", "m3", 10.3, 6.65, 41.0)
stack("PC", 10.3, 6.65, 1, 3)

# Pair: A on Metal4 along the top edge, off the gate lines (with CH1); B
# joins the inner halves in Metal1.
box("m1", 18.5, 64.9, 21.0, 65.4)  # B: xm2a to xm2b drain bars
for x in (7.0, 31.16):  # A: xm1a, xm1b drains, symmetric about x 19.08
    stack("A", x, 65.15, 1, 3)
    v("A", "m3", x, 65.15, 67.8)
    via(3, x, 67.8)
box("m4", 6.8, 67.6, 31.36, 68.0)

# A and B down to N-B on Metal3, then on Metal2 (y 22.6, 23.4) to CH2.
via(3, 17.8, 67.8)
v("A", "m3", 17.8, 22.6, 67.8)
via(2, 17.8, 22.6)
h("A", "m2", 22.6, 17.8, 40.8)
stack("B", 20.3, 65.15, 1, 3)
v("B", "m3", 20.3, 23.4, 65.15)
via(2, 20.3, 23.4)
h("B", "m2", 23.4, 20.3, 46.06)

# X: CH2's inner bars, xnx's drain, M6's gate and Rz's upper head.
h("X", "m2", 21.8, 24.76, 58.0)
for x, y in ((49.6, 23.52), (24.76, 16.65)):
    stack("X", x, y, 1, 3)
    v("X", "m3", x, y, 21.8)
    via(2, x, 21.8)
box("m1", 57.5, 20.7, 58.5, 22.0)
via(1, 58.0, 21.8)

# CH2: B (xs6, xs8) and A (xs5, xs7) drain bars joined on Metal2 over the
# quad (y 34.6, 33.8), each down to its mirror device's drain (B to xm3, A
# to xm4) past the feeds; the outer drain bars reach in for their risers.
box("m1", dev["xs6"].dbar[2], 31.9, 32.45, 32.4)
box("m1", 40.89, 31.9, dev["xs7"].dbar[0], 32.4)
box("m1", dev["xs5"].s[0] - 0.25, 28.6, dev["xs8"].s[-1] + 0.25, 29.1)  # X: inner bars
for net, y, xs in (("B", 34.6, (32.2, 39.34)), ("A", 33.8, (34.0, 41.14))):
    for x in xs:
        stack(net, x, 32.15, 1, 3)
        v(net, "m3", x, 32.15, y)
        via(2, x, y)
    h(net, "m2", y, *xs)
# (A's riser meets xs7's stack, and its via, on Metal3)
for net, x, y, y_feed in (("B", dev["xm3a"].d[0], 34.6, 23.4), ("A", dev["xm4b"].d[0], 33.8, 22.6)):
    if net == "B":
        via(2, x, y)
    v(net, "m3", x, 19.65, y)
    via(2, x, y_feed)
    stack(net, x, 19.65, 1, 3)
# the mirror's other drains to the feeds
for net, x, y_feed in (("A", dev["xm4a"].d[0], 22.6), ("B", dev["xm3b"].d[0], 23.4)):
    stack(net, x, 19.65, 1, 3)
    v(net, "m3", x, 19.65, y_feed)
    via(2, x, y_feed)
# M from the outer bars to the mirror's gate strap, X from the inner ones.
for x in (31.1, 42.24):
    stack("M", x, 28.85, 1, 3)
    v("M", "m3", x, 20.52, 28.85)
    stack("M", x, 20.52, 1, 3)
stack("X", 36.67, 28.85, 1, 3)
v("X", "m3", 36.67, 21.8, 28.85)
via(2, 36.67, 21.8)

# VSS for the choppers' and the phase generator's ties: from N-B's rail on
# Metal3 (x 29.6) through CH2's tie to CH1's, on in Metal1 to the phase
# NMOS's tie.
stack("VSS", 29.6, 10.5, 1, 4)  # and Cc's shield
v("VSS", "m3", 29.6, 10.5, 44.3)
stack("VSS", 29.6, 27.85, 1, 3)
via(2, 29.6, 44.3)
h("VSS", "m2", 44.3, 29.6, 32.2)
via(1, 32.2, 44.3)
box("m1", 52.7, 44.3, 53.0, 48.5)
box("m1", 52.4, 48.03, 79.5, 48.97)  # the phase NMOS's tie rail, over its cuts

# CH1: INP on the inner bars, up to the top edge on Metal3; FB on the outer
# ones joined over them on Metal2 (y 47.4), out to the left edge at y 45.3,
# beside OUT.
box("m1", dev["xs1"].s[0] - 0.25, 45.05, dev["xs3"].s[-1] + 0.25, 45.55)  # INP
stack("INP", 40.5, 45.3, 1, 3)
box("m3", 40.3, 45.1, 40.7, 68.0)
pin("INP", "m3", 40.3, 66.0, 40.7, 68.0)
for x in (33.0, 51.3):
    stack("FB", x, 45.3, 1, 3)
    v("FB", "m3", x, 45.3, 47.4)
    via(2, x, 47.4)
h("FB", "m2", 47.4, 33.0, 51.3)
box("m2", -2.0, 45.1, 33.0, 45.5)
pin("FB", "m2", -2.0, 45.1, 0.0, 45.5)
# G1, G2: equal length
# One shape, G2's 5.18 um left of G1's as CH1's halves are; over the pair
# G1 on its straps, G2 by Metal1 tabs, both symmetric about x 19.08.
for net, x0, x1, y_low, y_top in (("G1", 38.38, 48.74, 52.13, 66.02),
                                  ("G2", 33.2, 43.56, 51.15, 67.0)):
    for x in (x0, x1):
        stack(net, x, 49.6, 1, 3)
        via(2, x, y_low)
    v(net, "m3", x0, 49.6, y_top)
    v(net, "m3", x1, 49.6, y_low)
    h(net, "m2", y_low, x0, x1)
    via(2, x0, y_top)
    h(net, "m2", y_top, x0 - 33.38, x0)
for x in (5.0, 33.16):
    via(1, x, 66.02)
for x in (12.5, 25.66):
    box("m1", x - 0.2, 66.02, x + 0.2, 67.2)
    via(1, x, 67.0)

# PH and PHB: one riser each (x 31.3, 42.04, mirror images about CH2's
# centre) from CH2's gate strap to CH1's, which reaches out to it; the phase
# generator's lines join them on Metal2 (y 43.5, 44.5).
box("m1", 31.1, dev["xs2"].gbar[1], dev["xs2"].gbar[0], dev["xs2"].gbar[3])
box("m1", 41.84, dev["xs3"].gbar[1], dev["xs3"].gbar[0], dev["xs3"].gbar[3])
for net, x, y in (("PH", 31.3, 43.5), ("PHB", 42.04, 44.5)):
    stack(net, x, 33.02, 1, 3)
    v(net, "m3", x, 33.02, 50.47)
    via(2, x, y)
    stack(net, x, 50.47, 1, 3)

# Phase generator, eleven columns.  A column's gate is its PMOS's poly bar
# (y 47.62); its drains meet on a Metal3 riser from the PMOS's drain bar
# (y 46.75) to the NMOS's (y 51.25).  An output reaches the next column's
# gate on Metal2 at the gate bars' height, longer hops run above the NMOS
# (y 52.1 to 53.6), PH and PHB leave below the PMOS (y 43.5, 44.5).
for name in ("xd1", "xd3", "xe1", "xe3", "xd2", "xd4", "xe2", "xe4", "xp4", "xq4"):
    d = dev[name]  # drain bars out to the column's riser
    box("m1", d.dbar[0], d.dbar[1], d.x + 1.5, d.dbar[3])

# NAND: CHOP and EN gates, CB from xna1 and xna2 (their drain bars joined)
# and from xna3's drain bar; xna3 and xna4 in series through NA.
box("m1", dev["xna1"].dbar[2], 46.5, dev["xna2"].dbar[0], 47.0)  # CB
# NA: xna3's source and xna4's left strip on a bar above the tie; xna4's
# right strip to VSS
a, b = dev["xna3"], dev["xna4"]
a.drain()
for x in (a.s[0], b.s[0]):
    box("m1", x - 0.08, 49.2, x + 0.08, a.y)
box("m1", a.s[0] - 0.08, 49.2, b.s[0] + 0.08, 49.6)  # NA
box("m1", b.d[0] - 0.08, 48.9, b.d[0] + 0.08, b.y)
for d in (a, b):
    for g0, g1 in d.gates:
        box("poly", g0, 47.79, g1, d.y - 0.1)
x_cb = dev["xna1"].d[0]
riser("CB", x_cb)
# CHOP: xna1's gate down to the bottom edge (x 67.5) through the empty
# corner under P-C
via(1, dev["xna1"].gc[0], 47.62)
h("CHOP", "m2", 47.62, 54.1, dev["xna1"].gc[0])
via(2, 54.1, 47.62)
v("CHOP", "m3", 54.1, 40.2, 47.62)
via(2, 54.1, 40.2)
h("CHOP", "m2", 40.2, 54.1, 67.5)
via(2, 67.5, 40.2)
box("m3", 67.3, EDGE_BOTTOM, 67.7, 40.2)
pin("CHOP", "m3", 67.3, EDGE_BOTTOM, 67.7, EDGE_BOTTOM + 2.0)
v("EN", "m3", 57.0, 38.5, 47.62)
stack("EN", 57.0, 47.62, 1, 3)
# Inverter: CB to its gate in Metal1 round xna2's drain bar; CR to the PH
# NOR's first gate.
box("m1", dev["xna2"].dbar[2], 46.5, 58.0, 47.0)
box("m1", 57.8, 46.5, 58.0, 47.77)
box("m1", 57.8, 47.47, dev["xic1"].gbar[0], 47.77)
riser("CR", dev["xic1"].d[0])
hop("CR", dev["xic1"].d[0], "xp1")
# PH = nor(CR, PBD): the series PMOS through P1, PH from xp2's source bar
# and the NMOS drains.
box("m1", dev["xp1"].dbar[2], 46.5, dev["xp2"].dbar[0], 47.0)  # P1
box("m1", dev["xp3"].dbar[2], 51.0, dev["xp4"].dbar[0], 51.5)  # PH
x_ph = dev["xp2"].x + 1.3
riser("PH", x_ph, 43.5)
hop("PH", x_ph, "xd1")
h("PH", "m2", 43.5, 31.3, x_ph)
# PHB = nor(CB, PHD), drawn as PH's.
box("m1", dev["xq1"].dbar[2], 46.5, dev["xq2"].dbar[0], 47.0)  # Q1
box("m1", dev["xq3"].dbar[2], 51.0, dev["xq4"].dbar[0], 51.5)  # PHB
x_phb = dev["xq2"].x + 1.3
riser("PHB", x_phb, 43.5)
hop("PHB", x_phb, "xe1")
via(2, x_phb, 44.5)
h("PHB", "m2", 44.5, 42.04, x_phb)
# Delay pairs: D1 and E1 on to their second inverters.
for net, a, b in (("D1", "xd1", "xd3"), ("E1", "xe1", "xe3")):
    riser(net, dev[a].x + 1.3)
    hop(net, dev[a].x + 1.3, b)
# Over the NMOS: PHD to the PHB NOR (y 52.1), PBD to the PH NOR (y 52.85),
# CB to the PHB NOR's first gate (y 53.6), down to the gate bars on Metal3.
for net, a in (("PHD", "xd3"), ("PBD", "xe3")):
    riser(net, dev[a].x + 1.3)
for net, x0, b, y in (("PHD", dev["xd3"].x + 1.3, "xq2", 52.1),
                      ("PBD", dev["xe3"].x + 1.3, "xp2", 52.85),
                      ("CB", x_cb, "xq1", 53.6)):
    x1 = dev[b].gc[0]
    v(net, "m3", x0, 51.25, y)
    via(2, x0, y)
    stack(net, x1, 47.62, 1, 3)
    v(net, "m3", x1, 47.62, y)
    via(2, x1, y)
    h(net, "m2", y, x0, x1)

# C: Rz's lower head to Cc's top plate (TopMetal1) through a Metal5 island.
box("m1", 57.0, 11.8, 60.55, 12.2)
stack("C", 60.35, 12.0, 1, 5)
box("m5", 60.0, 11.6, 60.8, 12.4)
box("tv1", 60.14, 11.79, 60.56, 12.21)
box("tm1", 50.0, 11.0, 61.0, 13.0)

# PG: MB1/MB2 gate strap down to y 36.5, across to xms and xmc1 (drains),
# xmcb's gate and the clamp xmcp.
stack("PG", 49.6, 66.02, 1, 3)
v("PG", "m3", 49.6, 36.5, 66.02)
via(2, 49.6, 36.5)
h("PG", "m2", 36.5, 1.35, 62.59)
stack("PG", 47.98, 33.02, 1, 3)
v("PG", "m3", 47.98, 33.02, 36.5)
via(2, 47.98, 36.5)
stack("PG", 62.59, 30.15, 1, 3)
v("PG", "m3", 62.59, 30.15, 36.5)
via(2, 62.59, 36.5)
via(2, 1.35, 36.5)
v("PG", "m3", 1.35, 14.8, 36.5)
stack("PG", 1.35, 17.55, 1, 3)
via(2, 1.35, 14.8)
h("PG", "m2", 14.8, 1.35, dev["xmc1"].d[0])
via(1, dev["xmc1"].d[0], 14.8)

# NB: MB2's drain bars, down to the N-A gate strap; xmcn's drain.
for name in ("xmb2a", "xmb2b", "xmb2c", "xmb2d"):
    via(1, dev[name].d[0], 65.15)
h("NB", "m2", 65.15, dev["xmb2a"].d[0], dev["xmb2d"].d[0])
via(2, 53.3, 65.15)
v("NB", "m3", 53.3, 7.52, 65.15)
stack("NB", 53.3, 7.52, 1, 3)
stack("NB", 22.75, 16.65, 1, 3)
v("NB", "m3", 22.75, 7.52, 16.65)
stack("NB", 22.75, 7.52, 1, 3)

# VC: xmcb's drain down to the VC gate strap of N-B.
jog("VC", 48.67, 32.15, 18.6, 16.3, 15.67)

# VD, BX (the bias mirror's cascode node X) and X3: N-B source bars to N-A.
stack("VD", 2.5, 12.25, 1, 3)
v("VD", "m3", 2.5, 3.65, 12.25)
stack("VD", 2.5, 3.65, 1, 3)
jog("BX", 5.79, 12.25, 9.0, dev["xmn1"].d[0], 6.65)
jog("X3", 17.0, 12.25, 9.8, 36.5, 6.65)

# ST: xmsp's drain (far right of P-C) over to x 12, down to xmsh's drain and
# xms's gate (N-B) and xmsn's drain (N-A).
stack("ST", 84.47, 28.45, 1, 3)
v("ST", "m3", 84.47, 28.45, 39.5)
via(2, 84.47, 39.5)
h("ST", "m2", 39.5, 12.0, 84.47)
via(2, 12.0, 39.5)
v("ST", "m3", 12.0, 5.0, 39.5)
via(2, 12.0, 16.65)
h("ST", "m2", 16.65, 0.45, 20.74)
via(1, 20.74, 16.65)
via(2, 0.45, 16.65)
v("ST", "m3", 0.45, 16.65, 18.42)
stack("ST", 0.45, 18.42, 1, 3)
via(2, 12.0, 5.0)
h("ST", "m2", 5.0, 6.41, 12.0)
via(2, 6.41, 5.0)
v("ST", "m3", 6.41, 5.0, 6.65)
stack("ST", 6.41, 6.65, 1, 3)

# ENB: xpi's drain and xmsp's gate (P-C) on Metal2 at y 37.5, down at x 28.75
# to the ENB gate strap and xni's drain (N-B).
stack("ENB", 60.58, 30.15, 1, 3)
v("ENB", "m3", 60.58, 30.15, 37.5)
via(2, 60.58, 37.5)
stack("ENB", 74.28, 29.32, 1, 3)
v("ENB", "m3", 74.28, 29.32, 37.5)
via(2, 74.28, 37.5)
h("ENB", "m2", 37.5, 28.75, 74.28)
via(2, 28.75, 37.5)
v("ENB", "m3", 28.75, 13.15, 37.5)
stack("ENB", 28.75, 13.15, 1, 3)
via(2, 28.75, 17.52)
h("ENB", "m2", 17.52, 26.0, 28.75)
via(1, 26.0, 17.52)

# EN: the enable gate strap of P-C (xpc, xpb, xpi, xmcp) and xni's gate.
stack("EN", 57.0, 31.02, 1, 3)
v("EN", "m3", 57.0, 31.02, 38.5)
via(2, 57.0, 38.5)
h("EN", "m2", 38.5, 27.6, 66.0)
via(2, 27.6, 38.5)
v("EN", "m3", 27.6, 14.02, 38.5)
via(2, 27.6, 14.02)
h("EN", "m2", 14.02, 27.6, 28.4)
via(1, 28.4, 14.02)
via(2, 66.0, 38.5)
box("m3", 65.8, EDGE_BOTTOM, 66.2, 38.5)
pin("EN", "m3", 65.8, EDGE_BOTTOM, 66.2, EDGE_BOTTOM + 2.0)

# pins end on the core's edges; the core's lower left moved to (0, 0), the
# LEF's origin
edge = top.dbbox()
assert (edge.left, edge.bottom, edge.top) == (-2.0, EDGE_BOTTOM, 68.0), edge
top.transform(pya.DTrans(-edge.left, -edge.bottom))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False  # the same bytes on every build
ly.write(OUT, options)

