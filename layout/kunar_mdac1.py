# ============================================================================
# kunar_mdac1.py   MDAC layouts of stages 1, 2 and 3
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import kunar_ota1  # noqa: E402
from devices import MET1 as M1, MET2 as M2, MET3 as M3, MET4 as M4, VIA2, rect, via  # noqa: E402

# ----------------------------------------------------------------------------
# Tracks and trunks
# ----------------------------------------------------------------------------
# Every horizontal run is met3 and every vertical run met2, except the
# summing trunks. A net that appears in more than one channel gets a trunk
# column at the left of the block, and each of its met3 tracks runs left
# to that column.

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH  = 0.3
TRUNK_PITCH = 0.7

# Trunks from the right: the summing nodes first, then the outputs and
# plates each between quiet nets, away from the clocks. The refresh bottom
# plates (RBP, RBN) are kept away from the clocks, the DAC plates and the
# nets that follow the outputs, because the charge that a swing couples
# onto them is lost at each refresh and moves the output common mode. They
# flank CMC, which they join in amplify and which sits near their level in
# sampling, so that CMC sees both sides alike. None leaves a slot empty.
TRUNK_ORDER = ["SN", None, "SP", "VSS", "VCMI", "OUTP", "VCM", "OUTN", "VREFP", "FP", "VREFN", "FN",
               "IB", "INP", "VDD", "INN", "AP", "BP", "AN", "BN", None,
               "RTP", "CSP", None, "RBP", "CMC", "RBN", None, "CSN", "RTN", None]

# The summing nodes float in amplify, and the tracks of every other net
# cross their trunks on the way to the devices. Their trunks are therefore
# met1, under a met2 shield that joins the VSS trunk, with a hole round
# each via. A decision line or DAC gate crossing a bare summing trunk
# moved the residue step by up to 0.14 %.
SUMMING      = ("SP", "SN")
SHIELD_NET   = "VSS"
SHIELD_OVER  = 0.5
SHIELD_HOLE  = (0.3, 0.33)


class Wiring:
    def __init__(self, cell, trunk_right):
        self.cell = cell
        self.trunk_right = trunk_right
        self.segments = {}

    def track(self, net, y, x_near, x_far):
        """A met3 track at y over [x_near, x_far], drawn by finish()."""
        self.segments.setdefault(net, []).append((y, x_near, x_far))

    def finish(self, ports):
        trunks = [net for net in TRUNK_ORDER if net in self.segments]
        trunks += [net for net in self.segments
                   if net not in trunks and (len(self.segments[net]) > 1 or net in ports)]
        slot = {net: TRUNK_ORDER.index(net) if net in TRUNK_ORDER else None for net in trunks}
        free = len(TRUNK_ORDER)
        for net in trunks:
            if slot[net] is None:
                slot[net] = free
                free += 1

        for net, segments in self.segments.items():
            if net not in slot:
                for y, x_near, x_far in segments:
                    rect(self.cell, M3, x_near - 0.25, y - TRACK_WIDTH / 2, x_far, y + TRACK_WIDTH / 2)
                continue
            x = self.trunk_right - TRUNK_PITCH * slot[net]
            ys = [y for y, _, _ in segments]
            bottom = "m1" if net in SUMMING else "m2"
            for y, _, x_far in segments:
                rect(self.cell, M3, x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x_far, y + TRACK_WIDTH / 2)
                via(self.cell, x, y, bottom, "m3")
            layer = M1 if net in SUMMING else M2
            rect(self.cell, layer, x - STUB_WIDTH / 2, min(ys) - 0.2, x + STUB_WIDTH / 2, max(ys) + 0.2)
            if net in ports:
                devices.label(self.cell, "m2", net, x, min(ys))
        self.shield(slot)

        # a port that no device uses keeps a labelled pad of its own
        y_label = min(y for segments in self.segments.values() for y, _, _ in segments) - 1.0
        for port in ports:
            if port not in self.segments:
                x = self.trunk_right - TRUNK_PITCH * free
                free += 1
                rect(self.cell, M2, x - 0.2, y_label - 0.4, x + 0.2, y_label + 0.4)
                devices.label(self.cell, "m2", port, x, y_label)

    def shield(self, slot):
        """The met2 cover of the summing trunks, from the VSS trunk rightwards."""
        xs = [self.trunk_right - TRUNK_PITCH * slot[net] for net in SUMMING]
        ys = [y for net in SUMMING for y, _, _ in self.segments[net]]
        x_shield = self.trunk_right - TRUNK_PITCH * slot[SHIELD_NET]
        snap = devices.snap
        cover = gdstk.rectangle((snap(x_shield - STUB_WIDTH / 2), snap(min(ys) - 1.0)),
                                (snap(max(xs) + SHIELD_OVER), snap(max(ys) + 1.0)))
        dx, dy = SHIELD_HOLE
        holes = [gdstk.rectangle((snap(x - dx), snap(y - dy)), (snap(x + dx), snap(y + dy)))
                 for net, x in zip(SUMMING, xs) for y, _, _ in self.segments[net]]
        for polygon in gdstk.boolean(cover, holes, "not", layer=M2[0], datatype=M2[1]):
            self.cell.add(polygon)


class Channel:
    """Met3 tracks between device rows, met2 stubs from the pins."""

    def __init__(self, wiring, y_base, upward):
        self.wiring = wiring
        self.y_base = y_base
        self.upward = upward
        self.pins = {}

    def pin(self, net, x, y, level="m1"):
        """A pin on met1 below the stub, or on met3 above it."""
        self.pins.setdefault(net, []).append((x, y, level))

    def height(self):
        return TRACK_PITCH * (len(self.pins) + 1)

    def draw(self, order=()):
        cell = self.wiring.cell
        nets = [net for net in order if net in self.pins]
        nets += sorted(set(self.pins) - set(nets))
        sign = 1 if self.upward else -1
        for index, net in enumerate(nets):
            y = self.y_base + sign * TRACK_PITCH * (index + 1)
            xs = [x for x, _, _ in self.pins[net]]
            for x, y_pin, level in self.pins[net]:
                via(cell, x, y_pin, *sorted((level, "m2")))
                rect(cell, M2, x - STUB_WIDTH / 2, y_pin, x + STUB_WIDTH / 2, y)
                via(cell, x, y, "m2", "m3")
            self.wiring.track(net, y, min(xs), max(xs) + 0.25)
        return self.y_base + sign * self.height()


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Unit 62.5 fF, the top plate (capm, met4 above) first in the netlist. Each
# row has one top-plate net on a met4 strap; each unit's bottom plate drops
# a via2 onto its net's met2 track under the row's plate extensions.
#
# A middle unit of a signal row has a summing-node plate on both sides, an
# end unit (Cf) on one only, which left Cf 0.2 % short against the Cs
# halves in the extraction. The strap of a signal row therefore runs half
# a gap past its last unit, and each end unit has a met4 tab over its own
# plate extension, sized in the extraction to make up the rest. In the
# two-column rows of stages 2 and 3 every unit is an end unit, so strap
# ends and tabs fall on Cf and Cs alike.

UNIT          = 5.44
HALF_UNIT     = 3.80
PITCH_X       = 7.6
PITCH_Y       = 10.4
PLATE         = 0.2
EXTENSION     = 2.75
BOTTOM_TRACKS = (-0.55, -1.45, -2.35)
RING          = 1.25
END_TAB       = (0.6, 0.8)

# Rows from the bottom, with the top-plate net, the bottom-plate net of
# each column and the unit size. The signal rows go P, N, N, P with
# mirrored halves, so Cf and Cs of a side have their centroid at the centre
# of the signal rows (in stage 1 each Cs half too). A split row has no
# signal row above it, because its right half leaves through the gap above
# and must not run beside a summing-node exit.
#
# The top-plate exit of a signal row passes the first unit of the row
# below, which is why the N rows of stages 2 and 3 start with A and F. The
# summing node of the row above then couples to a Cf plate of the other
# side or to an A plate of its own side, and the two DAC halves lose about
# the same share of their step. The former order (FN AN, BN FN) let SP
# couple to BN alone, which left the B half's step 0.16 % short against A
# in stage 3.
#
# Stage 2 has the signal rows of stage 1 with half the columns. Stage 3
# draws its signal and sense capacitors as 3.80 um half units and its
# refresh capacitors as 5.44 um units, all on the stage-1 pitch.
ARRAYS = {
    "kunar_mdac1": [
        (["RTP", "RTP", "RTP", "RTP"], ["RBP", "RBP", "RBP", "RBP"], UNIT),
        (["SP", "SP", "SP", "SP"],     ["FP", "AP", "BP", "FP"],     UNIT),
        (["SN", "SN", "SN", "SN"],     ["FN", "AN", "BN", "FN"],     UNIT),
        (["SN", "SN", "SN", "SN"],     ["FN", "BN", "AN", "FN"],     UNIT),
        (["SP", "SP", "SP", "SP"],     ["FP", "BP", "AP", "FP"],     UNIT),
        (["RTN", "RTN", "RTN", "RTN"], ["RBN", "RBN", "RBN", "RBN"], UNIT),
        (["CSP", "CSP", "CSN", "CSN"], ["CMC", "CMC", "CMC", "CMC"], UNIT),
    ],
    "kunar_mdac2": [
        (["SP", "SP"],   ["FP", "AP"],   UNIT),
        (["SN", "SN"],   ["AN", "FN"],   UNIT),
        (["SN", "SN"],   ["FN", "BN"],   UNIT),
        (["SP", "SP"],   ["BP", "FP"],   UNIT),
    ],
    "kunar_mdac3": [
        (["SP", "SP"],   ["FP", "AP"],   HALF_UNIT),
        (["SN", "SN"],   ["AN", "FN"],   HALF_UNIT),
        (["SN", "SN"],   ["FN", "BN"],   HALF_UNIT),
        (["SP", "SP"],   ["BP", "FP"],   HALF_UNIT),
    ],
}

# Stages 2 and 3 draw their CMFB capacitors in an array of their own below
# the CMFB switch rows. In the signal array their plates reached the switches over
# met2 trunks 280 um long, side by side with CMC, and the 75 fF on each
# refresh bottom plate against a 62.5 fF refresh capacitor moved the output
# common mode by +35 mV (doc/failures/mdac3-layout-cmfb-trunks.rst). The
# two refresh rows hold the sense row between them. Stage 2's trunks of the
# same kind moved its output common mode about +17 mV at tt.
CMFB_ARRAYS = {
    "kunar_mdac2": [
        (["RTP", "RTN"], ["RBP", "RBN"], UNIT),
        (["CSP", "CSN"], ["CMC", "CMC"], UNIT),
        (["RTP", "RTN"], ["RBP", "RBN"], UNIT),
    ],
    "kunar_mdac3": [
        (["RTP", "RTN"], ["RBP", "RBN"], UNIT),
        (["CSP", "CSN"], ["CMC", "CMC"], HALF_UNIT),
        (["RTP", "RTN"], ["RBP", "RBN"], UNIT),
    ],
}
CMFB_ARRAY_GAP = 3.0


def unit(cell, x, y, size=UNIT):
    """One MIM unit with its capm at (x, y) and its plate extension below."""
    devices.mim(cell, x, y, size, size)
    rect(cell, M3, x - PLATE, y - EXTENSION, x + size + PLATE, y)


def capacitor_array(cell, wiring, array, x0, y0):
    rows, cols = len(array), len(array[0][0])

    # dummies take the size of their row, the rows above and below the
    # core that of the nearest core row; the ring is as wide as the largest
    sizes = [array[0][2]] + [size for _, _, size in array] + [array[-1][2]]
    widest = max(sizes)

    # core and dummy ring
    for r in range(-1, rows + 1):
        for c in range(-1, cols + 1):
            unit(cell, x0 + c * PITCH_X, y0 + r * PITCH_Y, sizes[r + 1])

    # dummy plates joined into one met3 ring, top plates tied to it
    left, right = x0 - PITCH_X, x0 + cols * PITCH_X
    bottom, top = y0 - PITCH_Y, y0 + rows * PITCH_Y
    rect(cell, M3, left - RING, bottom, left + widest + PLATE, top + sizes[-1])
    rect(cell, M3, right - PLATE, bottom, right + widest + RING, top + sizes[-1])
    for y, size in ((bottom, sizes[0]), (top, sizes[-1])):
        rect(cell, M3, left - RING, y - EXTENSION, right + widest + RING, y + size + PLATE)
    for r in range(-1, rows + 1):
        size = sizes[r + 1]
        for c in range(-1, cols + 1):
            x, y = x0 + c * PITCH_X, y0 + r * PITCH_Y
            if c == -1:
                rect(cell, M4, x - RING + 0.1, y + 2.2, x, y + 3.2)
                via(cell, x - RING + 0.4, y + 2.7, "m3", "m4")
            elif c == cols:
                rect(cell, M4, x + size, y + 2.2, x + widest + RING - 0.1, y + 3.2)
                via(cell, x + widest + RING - 0.4, y + 2.7, "m3", "m4")
            elif r in (-1, rows):
                rect(cell, M4, x + 2.2, y - 1.2, x + 3.2, y)
                via(cell, x + 2.7, y - 1.0, "m3", "m4")

    ring_y = bottom + sizes[0] / 2
    wiring.track("VSS", ring_y, left - RING, left - RING + 0.2)

    # bottom plates onto met2 tracks, tracks out to the left
    exit_x = left - RING - 1.6
    for r, (tops, bottoms, size) in enumerate(array):
        y = y0 + r * PITCH_Y
        nets = sorted(set(bottoms), key=bottoms.index)
        for net, dy in zip(nets, BOTTOM_TRACKS):
            rect(cell, M2, exit_x - 0.2, y + dy - 0.2, right + size, y + dy + 0.2)
            via(cell, exit_x, y + dy, "m2", "m3")
            wiring.track(net, y + dy, exit_x, exit_x)
        for c, net in enumerate(bottoms):
            dy = BOTTOM_TRACKS[nets.index(net)]
            x = x0 + c * PITCH_X + size / 2
            rect(cell, VIA2, x - 0.1, y + dy - 0.1, x + 0.1, y + dy + 0.1)

    # top plates: met4 strap along the row, out through the gap below it
    # (a split row's right half leaves through the gap above)
    for r, (tops, _, size) in enumerate(array):
        y = y0 + r * PITCH_Y
        segments = []
        for c, net in enumerate(tops):
            if segments and segments[-1][0] == net:
                segments[-1][2] = c
            else:
                segments.append([net, c, c])
        for index, (net, first, last) in enumerate(segments):
            xa, xb = x0 + first * PITCH_X, x0 + last * PITCH_X + size
            end = (PITCH_X - size) / 2 if set(tops) <= set(SUMMING) else 0
            rect(cell, M4, xa - (1.2 if index == 0 else 0), y + 1.5, xb + end, y + size - 1.5)
            if index == 0:
                gap_y = y - 3.25
                rect(cell, M4, xa - 1.2, gap_y - 0.25, xa - 0.4, y + size - 1.5)
                rect(cell, M4, exit_x - 0.25, gap_y - 0.25, xa - 0.4, gap_y + 0.25)
            else:
                gap_y = y + PITCH_Y - 4.15
                rect(cell, M4, xb - 1.0, y + size - 1.5, xb - 0.2, gap_y + 0.25)
                rect(cell, M4, exit_x - 0.25, gap_y - 0.25, xb - 0.2, gap_y + 0.25)
            via(cell, exit_x, gap_y, "m3", "m4")
            wiring.track(net, gap_y, exit_x, exit_x)

        # end tabs
        if set(tops) <= set(SUMMING):
            width, depth = END_TAB
            for x in (x0, x0 + (cols - 1) * PITCH_X + size - width):
                rect(cell, M4, x, y - depth, x + width, y)


# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------
# (name, model, w, l, nf, drain, gate, source); P-side devices on the left of
# each row, their N-side copies at the same places on the right. "tap" is a
# body tap. Even columns of a device are its source. The top-plate switches
# sit at the left end, so that the summing nodes stay short.

NL, PL, N, P = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"

ROWS = [
    ("n", [
        "tap",
        ("XTSP",  N,  3,    0.15, 1, "SP",   "PSE", "VCMI"),
        ("XTSN",  N,  3,    0.15, 1, "SN",   "PSE", "VCMI"),
        "tap",
        ("XIFPN", NL, 23.4, 0.15, 6, "FP",   "PS",  "INP"),
        ("XIAPN", NL, 11.7, 0.15, 3, "AP",   "PS",  "INP"),
        ("XIBPN", NL, 11.7, 0.15, 3, "BP",   "PS",  "INP"),
        ("XFPN",  NL, 4,    0.15, 1, "FP",   "PA",  "OUTP"),
        "tap",
        ("XOSN",  NL, 2,    0.15, 1, "OUTP", "PS",  "OUTN"),
        "tap",
        ("XIFNN", NL, 23.4, 0.15, 6, "FN",   "PS",  "INN"),
        ("XIANN", NL, 11.7, 0.15, 3, "AN",   "PS",  "INN"),
        ("XIBNN", NL, 11.7, 0.15, 3, "BN",   "PS",  "INN"),
        ("XFNN",  NL, 4,    0.15, 1, "FN",   "PA",  "OUTN"),
        "tap",
    ]),
    ("p", [
        "tap",
        ("XIFPP", PL, 46.8, 0.35, 12, "FP",   "PSB", "INP"),
        ("XIAPP", PL, 23.4, 0.35, 6, "AP",   "PSB", "INP"),
        ("XIBPP", PL, 23.4, 0.35, 6, "BP",   "PSB", "INP"),
        ("XFPP",  PL, 8,    0.35, 2, "FP",   "PAB", "OUTP"),
        "tap",
        ("XOSP",  PL, 4,    0.35, 1, "OUTP", "PSB", "OUTN"),
        "tap",
        ("XIFNP", PL, 46.8, 0.35, 12, "FN",   "PSB", "INN"),
        ("XIANP", PL, 23.4, 0.35, 6, "AN",   "PSB", "INN"),
        ("XIBNP", PL, 23.4, 0.35, 6, "BN",   "PSB", "INN"),
        ("XFNP",  PL, 8,    0.35, 2, "FN",   "PAB", "OUTN"),
        "tap",
    ]),
    ("p", [
        "tap",
        ("XDAPP", P, 4, 0.18, 1, "AP",   "GAPP", "VREFP"),
        ("XDBPP", P, 4, 0.18, 1, "BP",   "GBPP", "VREFP"),
        ("XG1P1", P, 1, 0.18, 1, "GAPP", "PA",   "VDD"),
        ("XG1P2", P, 1, 0.18, 1, "GAPP", "DL",   "VDD"),
        ("XG2P1", P, 1, 0.18, 1, "GBPP", "PA",   "VDD"),
        ("XG2P2", P, 1, 0.18, 1, "GBPP", "DH",   "VDD"),
        ("XG5P1", P, 2, 0.18, 1, "G5M",  "PAB",  "VDD"),
        ("XG5P2", P, 2, 0.18, 1, "GAPN", "DL",   "G5M"),
        ("XG6P1", P, 2, 0.18, 1, "G6M",  "PAB",  "VDD"),
        ("XG6P2", P, 2, 0.18, 1, "GBPN", "DH",   "G6M"),
        "tap",
        ("XDANP", P, 4, 0.18, 1, "AN",   "GANP", "VREFP"),
        ("XDBNP", P, 4, 0.18, 1, "BN",   "GBNP", "VREFP"),
        ("XG3P1", P, 1, 0.18, 1, "GANP", "PA",   "VDD"),
        ("XG3P2", P, 1, 0.18, 1, "GANP", "DLB",  "VDD"),
        ("XG4P1", P, 1, 0.18, 1, "GBNP", "PA",   "VDD"),
        ("XG4P2", P, 1, 0.18, 1, "GBNP", "DHB",  "VDD"),
        ("XG7P1", P, 2, 0.18, 1, "G7M",  "PAB",  "VDD"),
        ("XG7P2", P, 2, 0.18, 1, "GANN", "DLB",  "G7M"),
        ("XG8P1", P, 2, 0.18, 1, "G8M",  "PAB",  "VDD"),
        ("XG8P2", P, 2, 0.18, 1, "GBNN", "DHB",  "G8M"),
        "tap",
    ]),
    ("n", [
        "tap",
        ("XDAPN", N, 2,   0.15, 1, "AP",   "GAPN", "VREFN"),
        ("XDBPN", N, 2,   0.15, 1, "BP",   "GBPN", "VREFN"),
        ("XG1N1", N, 1,   0.15, 1, "GAPP", "PA",   "G1M"),
        ("XG1N2", N, 1,   0.15, 1, "G1M",  "DL",   "VSS"),
        ("XG2N1", N, 1,   0.15, 1, "GBPP", "PA",   "G2M"),
        ("XG2N2", N, 1,   0.15, 1, "G2M",  "DH",   "VSS"),
        ("XG5N1", N, 0.5, 0.15, 1, "GAPN", "PAB",  "VSS"),
        ("XG5N2", N, 0.5, 0.15, 1, "GAPN", "DL",   "VSS"),
        ("XG6N1", N, 0.5, 0.15, 1, "GBPN", "PAB",  "VSS"),
        ("XG6N2", N, 0.5, 0.15, 1, "GBPN", "DH",   "VSS"),
        "tap",
        ("XDANN", N, 2,   0.15, 1, "AN",   "GANN", "VREFN"),
        ("XDBNN", N, 2,   0.15, 1, "BN",   "GBNN", "VREFN"),
        ("XG3N1", N, 1,   0.15, 1, "GANP", "PA",   "G3M"),
        ("XG3N2", N, 1,   0.15, 1, "G3M",  "DLB",  "VSS"),
        ("XG4N1", N, 1,   0.15, 1, "GBNP", "PA",   "G4M"),
        ("XG4N2", N, 1,   0.15, 1, "G4M",  "DHB",  "VSS"),
        ("XG7N1", N, 0.5, 0.15, 1, "GANN", "PAB",  "VSS"),
        ("XG7N2", N, 0.5, 0.15, 1, "GANN", "DLB",  "VSS"),
        ("XG8N1", N, 0.5, 0.15, 1, "GBNN", "PAB",  "VSS"),
        ("XG8N2", N, 0.5, 0.15, 1, "GBNN", "DHB",  "VSS"),
        "tap",
    ]),
    ("n", [
        "tap",
        ("XK1N", NL, 1.5, 0.15, 1, "RTP",  "PAR",  "OUTP"),
        ("XK2N", NL, 1.5, 0.15, 1, "RBP",  "PAR",  "CMC"),
        ("XK3N", NL, 1.5, 0.15, 1, "RTP",  "REF",  "VCM"),
        ("XK4N", NL, 1.5, 0.15, 1, "RBP",  "REF",  "IB"),
        ("XQ4N", NL, 2,   0.15, 1, "CSP",  "PREB", "OUTP"),
        ("XQ1N", NL, 1.5, 0.15, 1, "CSP",  "PRE",  "VCM"),
        "tap",
        ("XR1N1", N, 1,   0.15, 1, "REF",  "PSB",  "R1M"),
        ("XR1N2", N, 1,   0.15, 1, "R1M",  "PREB", "VSS"),
        ("XR2N",  N, 0.5, 0.15, 1, "REFB", "REF",  "VSS"),
        ("XR3N1", N, 0.5, 0.15, 1, "PAR",  "PAB",  "VSS"),
        ("XR3N2", N, 0.5, 0.15, 1, "PAR",  "PRE",  "VSS"),
        ("XR4N",  N, 0.5, 0.15, 1, "PARB", "PAR",  "VSS"),
        ("XQ3N", NL, 1.5, 0.15, 1, "CMC",  "PRE",  "IB"),
        "tap",
        ("XK5N", NL, 1.5, 0.15, 1, "RTN",  "PAR",  "OUTN"),
        ("XK6N", NL, 1.5, 0.15, 1, "RBN",  "PAR",  "CMC"),
        ("XK7N", NL, 1.5, 0.15, 1, "RTN",  "REF",  "VCM"),
        ("XK8N", NL, 1.5, 0.15, 1, "RBN",  "REF",  "IB"),
        ("XQ5N", NL, 2,   0.15, 1, "CSN",  "PREB", "OUTN"),
        ("XQ2N", NL, 1.5, 0.15, 1, "CSN",  "PRE",  "VCM"),
        "tap",
    ]),
    ("p", [
        "tap",
        ("XK1P", PL, 3, 0.35, 1, "RTP",  "PARB", "OUTP"),
        ("XK2P", PL, 3, 0.35, 1, "RBP",  "PARB", "CMC"),
        ("XK3P", PL, 3, 0.35, 1, "RTP",  "REFB", "VCM"),
        ("XK4P", PL, 3, 0.35, 1, "RBP",  "REFB", "IB"),
        ("XQ4P", PL, 4, 0.35, 1, "CSP",  "PRE",  "OUTP"),
        ("XQ1P", PL, 3, 0.35, 1, "CSP",  "PREB", "VCM"),
        "tap",
        ("XR1P1", P, 1, 0.18, 1, "REF",  "PSB",  "VDD"),
        ("XR1P2", P, 1, 0.18, 1, "REF",  "PREB", "VDD"),
        ("XR2P",  P, 1, 0.18, 1, "REFB", "REF",  "VDD"),
        ("XR3P1", P, 2, 0.18, 1, "R3M",  "PAB",  "VDD"),
        ("XR3P2", P, 2, 0.18, 1, "PAR",  "PRE",  "R3M"),
        ("XR4P",  P, 1, 0.18, 1, "PARB", "PAR",  "VDD"),
        ("XQ3P", PL, 3, 0.35, 1, "CMC",  "PREB", "IB"),
        "tap",
        ("XK5P", PL, 3, 0.35, 1, "RTN",  "PARB", "OUTN"),
        ("XK6P", PL, 3, 0.35, 1, "RBN",  "PARB", "CMC"),
        ("XK7P", PL, 3, 0.35, 1, "RTN",  "REFB", "VCM"),
        ("XK8P", PL, 3, 0.35, 1, "RBN",  "REFB", "IB"),
        ("XQ5P", PL, 4, 0.35, 1, "CSN",  "PRE",  "OUTN"),
        ("XQ2P", PL, 3, 0.35, 1, "CSN",  "PREB", "VCM"),
        "tap",
    ]),
]

# Stages 2 and 3 use the rows above with the following widths and drawn
# fingers (w, nf); every other device keeps its stage-1 size. The input
# gates are drawn in fingers of 3.25 um at most and merge in LVS.
SIZES = {
    "kunar_mdac1": {},
    "kunar_mdac2": {
        "XIFPN": (6.5,  2), "XIFNN": (6.5,  2), "XIFPP": (13,   4), "XIFNP": (13,   4),
        "XIAPN": (3.25, 1), "XIANN": (3.25, 1), "XIAPP": (6.5,  2), "XIANP": (6.5,  2),
        "XIBPN": (3.25, 1), "XIBNN": (3.25, 1), "XIBPP": (6.5,  2), "XIBNP": (6.5,  2),
        "XTSP":  (1.5,  1), "XTSN":  (1.5,  1),
        "XFPN":  (2,    1), "XFNN":  (2,    1), "XFPP":  (4,    1), "XFNP":  (4,    1),
        "XDAPP": (2,    1), "XDBPP": (2,    1), "XDANP": (2,    1), "XDBNP": (2,    1),
        "XDAPN": (1,    1), "XDBPN": (1,    1), "XDANN": (1,    1), "XDBNN": (1,    1),
    },
    "kunar_mdac3": {
        "XIFPN": (3.25, 1), "XIFNN": (3.25, 1), "XIFPP": (6.5,  2), "XIFNP": (6.5,  2),
        "XIAPN": (1.6,  1), "XIANN": (1.6,  1), "XIAPP": (3.25, 1), "XIANP": (3.25, 1),
        "XIBPN": (1.6,  1), "XIBNN": (1.6,  1), "XIBPP": (3.25, 1), "XIBNP": (3.25, 1),
        "XTSP":  (1,    1), "XTSN":  (1,    1),
        "XFPN":  (1.5,  1), "XFNN":  (1.5,  1), "XFPP":  (3,    1), "XFNP":  (3,    1),
        "XOSN":  (1.5,  1), "XOSP":  (3,    1),
        "XDAPP": (1,    1), "XDBPP": (1,    1), "XDANP": (1,    1), "XDBNP": (1,    1),
        "XDAPN": (0.5,  1), "XDBPN": (0.5,  1), "XDANN": (0.5,  1), "XDBNN": (0.5,  1),
    },
}


def sized(items, sizes):
    """A row of ROWS with the widths and fingers of one stage."""
    row = []
    for item in items:
        if item != "tap" and item[0] in sizes:
            name, model, _, l, _, drain, gate, source = item
            w, nf = sizes[name]
            item = (name, model, w, l, nf, drain, gate, source)
        row.append(item)
    return row


DEVICE_GAP = 0.8
TAP_WIDTH  = 0.6

# Source and drain tracks of the CMFB rows, nearest the devices first. The
# clocks and their inner nodes stay beside the devices, and the refresh
# bottom plates lie between quiet nets, for the reason given at
# TRUNK_ORDER. The N-side tracks run further to the right than the P-side
# ones, so a plate beside a net of its own side would be coupled unevenly.
CMFB_TRACKS = ["REF", "REFB", "PAR", "PARB", "R1M", "R3M", "VSS", "VDD",
               "RBP", "IB", "RBN", "VCM", "CMC", "RTP", "OUTP", "CSP", "CSN", "OUTN", "RTN"]

# Stages 2 and 3 lay each refresh bottom plate beside the refresh top plate of
# the other side and CMC, so that it couples to nets that move with it
# and not to a clock. A clock track beside a bottom plate moves the output
# common mode by C dV over 2 Cr (0.45 fF from PARB gave about +3 mV), and
# the clock and bottom-plate tracks run side by side left of the IB and
# VSS trunks, where those nets have no track between them. The crossing of
# the sides evens out the short P-side and long N-side tracks.
CMFB_ORDER = {
    name: ["REF", "REFB", "PAR", "PARB", "R1M", "R3M", "VSS", "VDD", "IB", "VCM",
           "RTN", "RBP", "CMC", "RBN", "RTP", "OUTP", "CSP", "CSN", "OUTN"]
    for name in ("kunar_mdac2", "kunar_mdac3")
}


# Source and drain tracks of the input switch row, nearest the devices
# first. The summing nodes take the first tracks, on either side of VCMI,
# so that both see the same quiet neighbours and no output track.
SWITCH_TRACKS = ["SP", "VCMI", "SN", "VSS"]


def finger_width(item):
    return item[2] / item[4]


def device_row(cell, wiring, kind, items, x0, y_top, order=()):
    """Gate channel, devices and source/drain channel from y_top down."""
    height = max(finger_width(item) for item in items if item != "tap")
    gate_nets = {item[6] for item in items if item != "tap"}
    gates = Channel(wiring, y_top - TRACK_PITCH * (len(gate_nets) + 1), upward=True)
    y = round(gates.y_base - 1.0 - height, 2)
    body = "VDD" if kind == "p" else "VSS"
    sources = Channel(wiring, y - 0.3, upward=False)

    x = x0
    for item in items:
        if item == "tap":
            devices.tap(cell, kind == "p" and "n" or "p", x, y, x + TAP_WIDTH, y + min(height, 2.0))
            sources.pin(body, x + TAP_WIDTH / 2, y + 0.2)
            x += TAP_WIDTH + DEVICE_GAP
            continue
        _, model, w, l, nf, drain, gate, source = item
        mos = devices.mosfet(cell, model, x, y, w, l, nf)
        for index, (cx, cy) in enumerate(mos.columns):
            sources.pin(source if index % 2 == 0 else drain, cx, cy)
        for gx, gy, _, _ in mos.gates:
            via(cell, gx, gy, "li", "m1")
            gates.pin(gate, gx, gy)
        x = mos.box[2] + DEVICE_GAP
    if kind == "p":
        devices.well(cell, x0 - 0.3, y - 0.3, x - DEVICE_GAP + 0.3, y + height + 0.3)
    gates.draw()
    return sources.draw(order)


# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------
# The OTA's ports are met3 trunks ending on its top or bottom edge. Each is
# carried 0.85 um past the edge and dropped to met2 there, clear of the
# cell's own met2, into a channel above or below the cell.

OTA_NETS = {"INP": "SN", "INN": "SP", "VGD": "VG", "VGL": "VG"}

# Tracks from the top. The summing nodes are nearest the OTA, so that their
# drops stay short. PS enters from below and PSB well clear of the input
# ports, so that no clock drop runs beside a summing-node drop. IB lies
# between CMC and EN, away from PSB, because the refresh plates sample IB
# as PSB rises and a kick there moves the output common mode.
OTA_TRACKS = ["CMC", "IB", "EN", "PS", "PSB", "OUTP", "OUTN", "VDD", "VSS", "SP", "SN"]


def check_clock_ports(ports):
    """Refuses an OTA whose clock ports sit beside its input ports."""
    for clock in kunar_ota1.CLOCKS:
        for net in kunar_ota1.INPUTS:
            (_, cx, cy), (_, ix, iy) = ports[clock], ports[net]
            if cy == iy and abs(cx - ix) < kunar_ota1.CLOCK_CLEAR:
                raise RuntimeError(f"OTA port {clock} is {abs(cx - ix):.2f} um from {net}")


def ota_cell(library, name):
    """The OTA cell of a stage and its ports."""
    return kunar_ota1.draw(library, name), kunar_ota1.STAGE_PORTS[name]


def place_ota(cell, wiring, ota, ports, x0, y_top):
    check_clock_ports({port: (level, x, y) for port, level, x, y in ports})
    (_, low), (_, high) = ota.bounding_box()
    above = [(port, x, y) for port, _, x, y in ports if y > (low + high) / 2]
    below = [(port, x, y) for port, _, x, y in ports if y <= (low + high) / 2]
    upper = Channel(wiring, y_top, upward=False)
    y0 = y_top - TRACK_PITCH * (len({OTA_NETS.get(p, p) for p, _, _ in above}) + 1) - 1.2 - high
    lower = Channel(wiring, y0 + low - 1.2, upward=False)
    for port, x, y in above:
        x, y = x0 + x, y0 + y
        rect(cell, M3, x - 0.25, y, x + 0.25, y + 1.1)
        upper.pin(OTA_NETS.get(port, port), x, y + 0.85, level="m3")
    for port, x, y in below:
        x, y = x0 + x, y0 + y
        rect(cell, M3, x - 0.25, y - 1.1, x + 0.25, y)
        lower.pin(OTA_NETS.get(port, port), x, y - 0.85, level="m3")
    upper.draw(OTA_TRACKS)
    cell.add(gdstk.Reference(ota, (x0, y0)))
    return lower.draw(OTA_TRACKS)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

PORTS = ["INP", "INN", "OUTP", "OUTN", "DH", "DHB", "DL", "DLB", "PS", "PSB", "PSE", "PSEB",
         "PA", "PAB", "PRE", "PREB", "EN", "IB", "VCMI", "VCM", "VREFP", "VREFN", "VDD", "VSS"]


STAGES = ["kunar_mdac1", "kunar_mdac2", "kunar_mdac3"]
OTAS   = {"kunar_mdac1": "kunar_ota1", "kunar_mdac2": "kunar_ota2", "kunar_mdac3": "kunar_ota3"}


def draw(name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    wiring = Wiring(top, trunk_right=-1.0)
    capacitor_array(top, wiring, ARRAYS[name], 14.0, 20.0)
    rows = [(kind, sized(items, SIZES[name])) for kind, items in ROWS]
    y = 20.0 - PITCH_Y - EXTENSION - 2.0
    for index, (kind, items) in enumerate(rows[:4]):
        y = device_row(top, wiring, kind, items, 1.0, y, SWITCH_TRACKS if index == 0 else ())
    ota, ports = ota_cell(library, OTAS[name])
    y = place_ota(top, wiring, ota, ports, 12.0, y - 1.0)
    for kind, items in rows[4:]:
        y = device_row(top, wiring, kind, items, 1.0, y - 1.0, CMFB_ORDER.get(name, CMFB_TRACKS))
    if name in CMFB_ARRAYS:
        array = CMFB_ARRAYS[name]
        widest = max(size for _, _, size in array)
        capacitor_array(top, wiring, array, 14.0, y - CMFB_ARRAY_GAP - len(array) * PITCH_Y - widest)
    wiring.finish(PORTS)
    return library, ota


def build(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = set()
    for name in STAGES:
        library, ota = draw(name)
        library.write_gds(out / f"{name}.gds")
        if ota.name not in written:
            alone = gdstk.Library(unit=1e-6, precision=1e-9)
            alone.add(ota)
            alone.write_gds(out / f"{ota.name}.gds")
            written.add(ota.name)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
