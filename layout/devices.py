# ============================================================================
# devices.py   sky130A drawing primitives for the KUNAR layouts
# ============================================================================
"""Primitives that draw sky130A devices into a gdstk cell.

Every function takes the cell first and places in micrometres on the
5 nm grid. Transistors leave their nwell to the caller, so that a row of
PMOS devices shares one well and its tap. Terminals are returned as
points on the layer named in the docstring, ready for via().
"""

import math
from dataclasses import dataclass, field

import gdstk

# ----------------------------------------------------------------------------
# Layers (sky130A.lyp)
# ----------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
NPC     = (95, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
LVTN    = (125, 44)
RPM     = (86, 20)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
SUBCUT  = (81, 53)

METAL = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN   = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
LEVELS = ["li", "m1", "m2", "m3", "m4"]

# ----------------------------------------------------------------------------
# Rules used (sky130A.tech, sky130A_mr.drc)
# ----------------------------------------------------------------------------

GRID     = 0.005
SD       = 0.38    # source/drain column, licon 0.17 with 0.105 to each gate
GAP      = 0.17    # diffusion to gate strap, keeps its licon 0.25 off p diffusion
ENDCAP   = 0.15    # gate past the diffusion where there is no strap
STRAP    = 0.33    # gate strap height, licon plus 0.08 above and below
IMPLANT  = 0.125   # nsdm/psdm around diffusion
LVT_OVER = 0.18    # lvtn around the gate
WELL_OVER = 0.2    # nwell around p diffusion or n tap

# cut size, spacing, and pad size of the metal above and below each cut
CUT = {
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
CUT_LAYER = {"mcon": MCON, "via1": VIA1, "via2": VIA2, "via3": VIA3}
CUT_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
PAD = {"li": (0.33, 0.23), "m1": (0.32, 0.32), "m2": (0.32, 0.37),
       "m3": (0.5, 0.5), "m4": (0.5, 0.5)}

MODELS = {
    "nfet_01v8":     ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8":     ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, level, text, x, y):
    """A port label and pin on a metal level, at a point on that metal."""
    layer, kind = LABEL[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=kind))
    pin = PIN[level]
    rect(cell, pin, x - 0.07, y - 0.07, x + 0.07, y + 0.07)


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit in [start, stop], centred on the grid.

    The work is done in whole grid steps: the first centre is snapped once
    and the rest follow at one pitch, so that no two cuts round towards
    each other and none leaves [start, stop].
    """
    pitch = math.ceil((size + space) / GRID - 1e-6)
    low = math.ceil((start + size / 2) / GRID - 1e-6)
    high = math.floor((stop - size / 2) / GRID + 1e-6)
    if high < low:
        return [snap((start + stop) / 2)]
    count = (high - low) // pitch + 1
    first = low + (high - low - (count - 1) * pitch) // 2
    return [snap((first + i * pitch) * GRID) for i in range(count)]


def cuts(cell, kind, x0, y0, x1, y1, space=None):
    """An array of cuts filling a box; returns the number drawn."""
    size, least = CUT[kind] if kind in CUT else (0.17, 0.17)
    layer = CUT_LAYER.get(kind, LICON)
    space = least if space is None else space
    count = 0
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            count += 1
    return count


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def via(cell, x, y, bottom, top):
    """A single-cut stack centred on (x, y) from level bottom to level top."""
    first, last = LEVELS.index(bottom), LEVELS.index(top)
    for level in LEVELS[first:last + 1]:
        w, h = PAD[level]
        rect(cell, METAL[level], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for level in LEVELS[first:last]:
        kind = CUT_ABOVE[level]
        size = CUT[kind][0]
        rect(cell, CUT_LAYER[kind], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, level, x0, y0, x1, y1, width):
    """A straight wire between two points on one axis, ends half its width past them."""
    half = width / 2
    if abs(x1 - x0) < abs(y1 - y0):
        y0, y1 = sorted((y0, y1))
        return rect(cell, METAL[level], x0 - half, y0 - half, x0 + half, y1 + half)
    x0, x1 = sorted((x0, x1))
    return rect(cell, METAL[level], x0 - half, y0 - half, x1 + half, y0 + half)


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def poly_contact(cell, x, y):
    """Poly pad, licon, npc and li centred on (x, y); returns the li point."""
    rect(cell, POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    return (x, y)


def diff_contact(cell, x, y, kind):
    """A contacted diffusion square of n or p type; returns the li point."""
    rect(cell, DIFF, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, NSDM if kind == "n" else PSDM,
         x - 0.165 - IMPLANT, y - 0.165 - IMPLANT, x + 0.165 + IMPLANT, y + 0.165 + IMPLANT)
    rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    return (x, y)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def tap(cell, kind, x0, y0, x1, y1):
    """A substrate (p) or n-well (n) tap strip with li and met1 over it.

    At least 0.41 um wide and tall. An n tap draws its own nwell; put it
    inside the devices' well or 1.27 um from any other well. Returns the
    strip's centre, on met1.
    """
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if kind == "n" else PSDM,
         x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if kind == "n":
        rect(cell, NWELL, x0 - WELL_OVER, y0 - WELL_OVER, x1 + WELL_OVER, y1 + WELL_OVER)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, MET1, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    return (snap((x0 + x1) / 2), snap((y0 + y1) / 2))


def well(cell, x0, y0, x1, y1):
    return rect(cell, NWELL, x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# MOSFET
# ----------------------------------------------------------------------------

@dataclass
class Mos:
    columns: list               # (x, y) of each source/drain column's met1, at its foot
    gates: list                 # (x, y, side, fingers) of each strap's li
    box: tuple                  # diffusion
    fingers: list = field(default_factory=list)   # x centre of each finger


def mosfet(cell, model, x, y, w, l, nf=1, sides=None, nets=None):
    """A row of nf gate fingers of width w/nf on one diffusion.

    (x, y) is the diffusion's lower-left corner. Column 0, 2, 4 ... are one
    terminal and 1, 3, 5 ... the other; the caller names them. sides holds
    't' or 'b' for each finger, the side of its gate strap (all 't' by
    default). Neighbouring fingers on one side share a strap unless nets,
    a gate net for each finger, tells them apart; two straps side by side
    need l of at least 0.33 um. Each
    column gets li, mcon and a met1 strip over the diffusion; its point is
    0.16 um above the diffusion's foot, where a via to met2 fits.
    """
    kind, lvt = MODELS[model]
    wf = snap(w / nf)
    sides = sides or "t" * nf
    nets = nets or [None] * nf
    pitch = SD + l
    x1 = x + (nf + 1) * SD + nf * l
    top = y + wf
    rect(cell, DIFF, x, y, x1, top)
    rect(cell, NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, x1 + IMPLANT, top + IMPLANT)
    if lvt:
        rect(cell, LVTN, x - LVT_OVER, y - LVT_OVER - 0.1, x1 + LVT_OVER, top + LVT_OVER + 0.1)

    # source/drain columns
    columns = []
    for i in range(nf + 1):
        cx = x + i * pitch + SD / 2
        for cy in cut_positions(y + 0.08, top - 0.08, 0.17, 0.17):
            rect(cell, LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, LI, cx - 0.085, y, cx + 0.085, top)
        for cy in cut_positions(y + 0.08, top - 0.08, 0.17, 0.19):
            rect(cell, MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, MET1, cx - 0.13, y, cx + 0.13, max(top, y + 0.32))
        columns.append((snap(cx), snap(y + 0.16)))

    # fingers
    fingers = []
    for i in range(nf):
        fx = x + SD + i * pitch
        below = GAP + STRAP if sides[i] == "b" else ENDCAP
        above = GAP + STRAP if sides[i] == "t" else ENDCAP
        rect(cell, POLY, fx, y - below, fx + l, top + above)
        fingers.append(snap(fx + l / 2))

    # gate straps, one for each run of neighbouring fingers on a side
    gates = []
    i = 0
    while i < nf:
        j = i
        while j + 1 < nf and sides[j + 1] == sides[i] and nets[j + 1] == nets[i]:
            j += 1
        side = sides[i]
        sy0 = top + GAP if side == "t" else y - GAP - STRAP
        sy1 = sy0 + STRAP
        fx0 = x + SD + i * pitch
        fx1 = x + SD + j * pitch + l
        grow = max(0.0, (STRAP - l) / 2)
        rect(cell, POLY, fx0 - grow, sy0, fx1 + grow, sy1)
        centres = fingers[i:j + 1]
        cy = (sy0 + sy1) / 2
        for cx in centres:
            rect(cell, LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, NPC, centres[0] - 0.185, cy - 0.185, centres[-1] + 0.185, cy + 0.185)
        rect(cell, LI, centres[0] - 0.165, cy - 0.115, centres[-1] + 0.165, cy + 0.115)
        middle = centres[len(centres) // 2]
        gates.append((middle, snap(cy), side, list(range(i, j + 1))))
        i = j + 1

    return Mos(columns=columns, gates=gates, box=(snap(x), snap(y), snap(x1), snap(top)),
               fingers=fingers)


def mos_width(l, nf):
    """Length of a mosfet() diffusion."""
    return snap((nf + 1) * SD + nf * l)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

def mim(cell, x, y, w, l):
    """A cap_mim_m3_1 of w by l with its capm corner at (x, y).

    The top plate is met4 over the capm; the bottom plate is met3, 0.2 um
    round the capm. Unrelated met3 must keep 1.34 um from the capm and
    another bottom plate 1.2 um from this one. Returns both plates' boxes.
    """
    rect(cell, CAPM, x, y, x + w, y + l)
    bottom = rect(cell, MET3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = rect(cell, MET4, x, y, x + w, y + l)
    cuts(cell, "via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, space=0.4)
    return {"top": top, "bottom": bottom}


# ----------------------------------------------------------------------------
# High-resistance poly resistor
# ----------------------------------------------------------------------------

HEAD = 2.16   # contact head of a precision poly resistor


def res_high_po(cell, x, y, w, l):
    """A vertical res_high_po of w by l, its lower head's corner at (x, y).

    Keep other poly and diffusion 0.6 um from its implant box. Returns the
    met1 points of the lower and upper heads.
    """
    top = y + 2 * HEAD + l
    rect(cell, POLY, x, y, x + w, top)
    rect(cell, POLYRES, x, y + HEAD, x + w, y + HEAD + l)
    rect(cell, RPM, x - 0.2, y - 0.2, x + w + 0.2, top + 0.2)
    rect(cell, PSDM, x - 0.2, y - 0.2, x + w + 0.2, top + 0.2)
    rect(cell, NPC, x - 0.1, y - 0.1, x + w + 0.1, top + 0.1)
    points = []
    for hy in (y, top - HEAD):
        for cx in cut_positions(x + 0.08, x + w - 0.08, 0.19, 0.21):
            rect(cell, LICON, cx - 0.095, hy + 0.08, cx + 0.095, hy + 2.08)
        rect(cell, LI, x + 0.04, hy, x + w - 0.04, hy + HEAD)
        cuts(cell, "mcon", x + 0.08, hy + 0.12, x + w - 0.08, hy + HEAD - 0.12)
        rect(cell, MET1, x + 0.04, hy + 0.06, x + w - 0.04, hy + HEAD - 0.06)
        points.append((snap(x + w / 2), snap(hy + HEAD / 2)))
    return points
