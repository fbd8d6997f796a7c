# ============================================================================
# kunar_comparator.py   StrongARM comparator layout, mirrored about x = 0
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Floorplan constants
# ----------------------------------------------------------------------------

TRACK      = 0.55    # met1 track pitch, via pads 0.14 apart
TRACK_W    = 0.32
DROP_W     = 0.26
ZONE_GAP   = 0.2     # between the risers' tracks and the drops' tracks
TRUNK_W    = 0.5
TRUNK_GAP  = 0.85    # least trunk to trunk pitch
DEVICE_GAP = 0.65
TAP_W      = 0.5
STRAP_TOP  = 0.52    # gate strap above the diffusion
WELL_CLEAR = 0.6     # extra channel height where a row enters or leaves the well
EDGE       = 0.25    # port label inside the cell edge

# Each net has a mirror image; the latch and output sides swap A and B.
MIRROR = {"INP": "INN", "REFN": "REFP", "da": "db", "oa": "ob", "sa": "sb",
          "sna": "snb", "Q": "QB", "q_s": "qb_s"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

BOTTOM_PORTS = ("INP", "INN", "REFP", "REFN", "CK", "VSS")
TOP_PORTS    = ("Q", "QB", "VDD")

# The inputs keep this far from the clock and latch trunks, so that CK and
# the latch swing reach INP and INN only through the devices themselves.
QUIET       = ("INP", "INN", "REFP", "REFN")
NOISY       = ("CK", "oa", "ob", "Q", "QB", "sa", "sb", "sna", "snb")
QUIET_CLEAR = 1.5

# Once OA and OB have regenerated, a difference between the loads of the two
# output paths moves no threshold, so those pairs go without shields, which
# would only load them.
UNSHIELDED = ("sa", "sb", "sna", "snb", "Q", "QB", "q_s", "qb_s")

N, P = "nfet_01v8", "pfet_01v8"


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

def device(model, l, wf, columns, gates):
    return {"model": model, "l": l, "wf": wf, "columns": columns, "gates": gates}


def mirrored(item):
    return device(item["model"], item["l"], item["wf"],
                  [MIRROR.get(n, n) for n in reversed(item["columns"])],
                  [MIRROR.get(n, n) for n in reversed(item["gates"])])


def symmetric(*left):
    """A row of devices as drawn left of the axis, then their mirror images."""
    return list(left) + [mirrored(item) for item in reversed(left)]


def input_row(order):
    """Input fingers on one tail diffusion, a dummy at each end.

    Each letter is one finger: A = INP, B = INN, C = REFN, D = REFP. Pairs
    of fingers share a drain, so only A with C (DA) or B with D (DB) may
    stand side by side.
    """
    gate = {"A": "INP", "B": "INN", "C": "REFN", "D": "REFP", "x": "tail"}
    drain = {"A": "da", "C": "da", "B": "db", "D": "db"}
    fingers = "x" + order + "x"
    columns = ["tail"]
    for k in range(1, len(fingers) + 1):
        odd = k % 2 == 1 or k == len(fingers)
        columns.append("tail" if odd else drain[fingers[k - 1]])
    return device(N, 0.35, 1.5, columns, [gate[f] for f in fingers])


# The input and latch devices keep the schematic's finger widths or wider.
# The kit's continuous model scales threshold mismatch up for narrow and
# short devices beyond the area law, and the cell drawn with 0.75 um input
# fingers and halved latch devices read 18.5 mV of offset sigma against
# 9.2 mV for the schematic (doc/failures/comparator-layout-finger-mismatch.rst).

#  well    tap    devices, left to right
ROWS = [
    # tail switch
    (None, "VSS", [device(N, 0.15, 1.0, ["VSS", "tail", "VSS", "tail", "VSS"], ["CK"] * 4)]),
    # input pairs, the row its own mirror image with A and B, C and D swapped
    (None, "VSS", [input_row("ACBDCADB")]),
    # latch, reset switches and the first buffer inverter, drawn by place_block
    "core",
    # second buffer inverter and NAND SR latch, drawn by place_block
    "output",
]


# ----------------------------------------------------------------------------
# Latch core
# ----------------------------------------------------------------------------

# The cross-coupled pairs, reset switches and first buffer inverters are
# drawn as one block, NMOS below and PMOS above, so that OA and OB stay
# within the block on li and met1 and need no track, trunk or shield.
DRAIN_X   = 0.45    # OA drain columns of the latch, either side of the axis
GATE_X    = 0.9     # cross-coupled gate contacts, outside the drain columns
NMOS_TOP  = 1.0
CROSS_LOW = 1.8     # OB to the left gates, on li
CROSS_TOP = 2.21    # OA to the right gates, on li
OA_Y      = 2.005   # OA on met1 to the reset switch and the buffer
PMOS_Y    = 3.05
LINK_Y    = 1.335   # DA from the reset switch to the latch source, on met2
CORE_TOP  = 4.2
CORE_HALF = 5.66


def core_half(cell, terminals):
    """Left half of the latch core, its terminals added to terminals."""
    # latch NMOS and first inverter NMOS
    na = dev.mosfet(cell, N, -DRAIN_X - 0.19 - 0.53, NMOS_TOP - 1.0, 1.0, 0.15, 1, "t")
    ian = dev.mosfet(cell, N, -4.51, NMOS_TOP - 0.42, 0.42, 0.25, 1, "t")

    # latch PMOS, reset switches and first inverter PMOS
    pa = dev.mosfet(cell, P, -DRAIN_X - 0.19 - 0.56, PMOS_Y, 1.0, 0.18, 1, "b")
    reset = dev.mosfet(cell, P, -3.1, PMOS_Y, 1.2, 0.18, 2, "tt", ["CK", "CK"])
    iap = dev.mosfet(cell, P, -4.51, PMOS_Y, 0.84, 0.25, 1, "b")

    # taps
    dev.tap(cell, "p", -CORE_HALF, 0.0, -CORE_HALF + TAP_W, NMOS_TOP)
    dev.tap(cell, "n", -CORE_HALF, PMOS_Y, -CORE_HALF + TAP_W, PMOS_Y + 0.84)
    tap_x = dev.snap(-CORE_HALF + TAP_W / 2)

    # OA drains joined on met1
    drain = na.columns[1][0]
    dev.rect(cell, dev.MET1, drain - 0.13, NMOS_TOP - 0.1, drain + 0.13, PMOS_Y + 0.1)

    # OB gates joined on li, outside the drain column
    n_gate, p_gate = na.gates[0], pa.gates[0]
    dev.rect(cell, dev.LI, -GATE_X - 0.085, n_gate[1] - 0.115, -GATE_X + 0.085, p_gate[1] + 0.115)
    for gate in (n_gate, p_gate):
        dev.rect(cell, dev.LI, -GATE_X - 0.085, gate[1] - 0.115, gate[0], gate[1] + 0.115)

    # OA to the reset switch and the buffer gate
    buffer_x = -3.6
    dev.wire(cell, "m1", drain, OA_Y, buffer_x, OA_Y, 0.26)
    reset_oa = reset.columns[2][0]
    dev.rect(cell, dev.MET1, reset_oa - 0.13, OA_Y - 0.13, reset_oa + 0.13, PMOS_Y + 0.1)
    finger, strap_y = ian.fingers[0], iap.gates[0][1]
    dev.rect(cell, dev.POLY, finger - 0.125, ian.gates[0][1], finger + 0.125, strap_y)
    dev.rect(cell, dev.POLY, finger, strap_y - 0.165, buffer_x, strap_y + 0.165)
    dev.poly_contact(cell, buffer_x, strap_y)
    dev.via(cell, buffer_x, strap_y, "li", "m1")
    dev.rect(cell, dev.LI, finger, strap_y - 0.115, buffer_x, strap_y + 0.115)
    dev.rect(cell, dev.NPC, finger, strap_y - 0.185, buffer_x, strap_y + 0.185)
    dev.wire(cell, "m1", buffer_x, OA_Y, buffer_x, strap_y, 0.26)

    # implants merged across narrow gaps
    dev.rect(cell, dev.NSDM, na.box[2], na.box[1] - dev.IMPLANT, 0.0, na.box[3] + dev.IMPLANT)
    for left, right in ((pa, None), (reset, pa), (iap, reset)):
        x1 = 0.0 if right is None else right.box[0]
        top = min(left.box[3], PMOS_Y + 1.0 if right is None else right.box[3])
        dev.rect(cell, dev.PSDM, left.box[2], PMOS_Y - dev.IMPLANT, x1, top + dev.IMPLANT)

    # SA between the inverter devices
    sa = ian.columns[0][0]
    dev.rect(cell, dev.MET1, sa - 0.13, NMOS_TOP - 0.3, sa + 0.13, PMOS_Y + 0.3)

    # DA from the reset switch down to the latch source
    source = na.columns[0]
    reset_da = reset.columns[0]
    dev.via(cell, reset_da[0], reset_da[1], "m1", "m2")
    dev.via(cell, source[0], source[1], "m1", "m2")
    dev.wire(cell, "m2", reset_da[0], reset_da[1], reset_da[0], LINK_Y, DROP_W)
    dev.wire(cell, "m2", reset_da[0], LINK_Y, source[0], LINK_Y, DROP_W)
    dev.wire(cell, "m2", source[0], LINK_Y, source[0], source[1], DROP_W)

    terminals += [
        ("down", source[0], source[1], "da", "m1"),
        ("down", ian.columns[1][0], ian.columns[1][1], "VSS", "m1"),
        ("down", tap_x, 0.25, "VSS", "m1"),
        ("up", pa.columns[0][0], pa.columns[0][1], "VDD", "m1"),
        ("up", reset.columns[1][0], reset.columns[1][1], "VDD", "m1"),
        ("up", iap.columns[1][0], iap.columns[1][1], "VDD", "m1"),
        ("up", iap.columns[0][0], iap.columns[0][1], "sa", "m1"),
        ("up", tap_x, PMOS_Y + 0.25, "VDD", "m1"),
    ]

    # CK taken past the reset switch's OA column, clear of the VDD risers
    ck_x = -1.55
    strap = reset.gates[0]
    dev.rect(cell, dev.POLY, reset.fingers[-1], strap[1] - 0.165, ck_x, strap[1] + 0.165)
    dev.poly_contact(cell, ck_x, strap[1])
    dev.rect(cell, dev.LI, reset.fingers[-1], strap[1] - 0.115, ck_x, strap[1] + 0.115)
    dev.rect(cell, dev.NPC, reset.fingers[-1], strap[1] - 0.185, ck_x, strap[1] + 0.185)
    terminals.append(("up", ck_x, strap[1], "CK", "li"))


def core_crossing(cell, y):
    """OB to the left gates on the lower li track, OA to the right on the upper."""
    for net_x, gate_x, track in ((DRAIN_X, -GATE_X, CROSS_LOW), (-DRAIN_X, GATE_X, CROSS_TOP)):
        dev.via(cell, net_x, y + track, "li", "m1")
        dev.wire(cell, "li", net_x, y + track, gate_x, y + track, 0.23)


# ----------------------------------------------------------------------------
# Output block
# ----------------------------------------------------------------------------

# The second buffer inverter and the NAND SR latch are drawn as one block like
# the core, with each gate a poly line from its NMOS to its PMOS finger and
# VSS and VDD on rails along the block.
OUT_NMOS_Y = 0.5
Q_JOG      = 1.8     # Q from the NMOS to the PMOS drain, on met1
SNA_Y      = 2.15    # SNA to the latch gate, on li
Q_CROSS    = 2.65    # Q to the right gates, on li
QB_CROSS   = 3.15    # QB to the left gates, on li
OUT_PMOS_Y = 3.95
OUT_HALF   = 4.46
OUT_TOP    = OUT_PMOS_Y + 1.47


def output_half(cell, terminals):
    """Left half of the output block, its terminals added to terminals."""
    vss_y, vdd_y = OUT_NMOS_Y - 0.3, OUT_PMOS_Y + 0.84 + 0.3

    # NAND and inverter, NMOS below and PMOS above
    nand_n = dev.mosfet(cell, N, -1.9, OUT_NMOS_Y, 1.68, 0.25, 2, "tt", ["sna", "QB"])
    nand_p = dev.mosfet(cell, P, -1.9, OUT_PMOS_Y, 1.68, 0.25, 2, "bb", ["sna", "QB"])
    inv_n = dev.mosfet(cell, N, -3.31, OUT_NMOS_Y, 0.84, 0.25, 1, "t")
    inv_p = dev.mosfet(cell, P, -3.31, OUT_PMOS_Y, 0.84, 0.25, 1, "b")
    for finger in inv_n.fingers + nand_n.fingers:
        dev.rect(cell, dev.POLY, finger - 0.125, inv_n.gates[0][1], finger + 0.125, inv_p.gates[0][1])
    for mos in (nand_n, nand_p):
        strap = mos.gates[0][1]
        dev.rect(cell, dev.NPC, mos.fingers[0] - 0.185, strap - 0.185, mos.fingers[1] + 0.185, strap + 0.185)

    # implants merged across narrow gaps
    for layer, y0, y1 in ((dev.NSDM, OUT_NMOS_Y, OUT_NMOS_Y + 0.84),
                          (dev.PSDM, OUT_PMOS_Y, OUT_PMOS_Y + 0.84)):
        dev.rect(cell, layer, inv_n.box[2], y0 - dev.IMPLANT, nand_n.box[0], y1 + dev.IMPLANT)
        dev.rect(cell, layer, nand_n.box[2], y0 - dev.IMPLANT, 0.0, y1 + dev.IMPLANT)

    # rails and taps
    dev.tap(cell, "p", -OUT_HALF, OUT_NMOS_Y, -OUT_HALF + TAP_W, OUT_NMOS_Y + 0.84)
    dev.tap(cell, "n", -OUT_HALF, OUT_PMOS_Y, -OUT_HALF + TAP_W, OUT_PMOS_Y + 0.84)
    dev.wire(cell, "m1", -OUT_HALF + 0.13, vss_y, 0.0, vss_y, 0.26)
    dev.wire(cell, "m1", -OUT_HALF + 0.13, vdd_y, 0.0, vdd_y, 0.26)
    tap_x = dev.snap(-OUT_HALF + TAP_W / 2)
    dev.rect(cell, dev.MET1, tap_x - 0.13, vss_y, tap_x + 0.13, OUT_NMOS_Y + 0.3)
    dev.rect(cell, dev.MET1, tap_x - 0.13, OUT_PMOS_Y + 0.5, tap_x + 0.13, vdd_y)
    for x, _ in (inv_n.columns[0], nand_n.columns[2]):
        dev.rect(cell, dev.MET1, x - 0.13, vss_y, x + 0.13, OUT_NMOS_Y + 0.3)
    for x, _ in (inv_p.columns[0], nand_p.columns[0], nand_p.columns[2]):
        dev.rect(cell, dev.MET1, x - 0.13, OUT_PMOS_Y + 0.5, x + 0.13, vdd_y)

    # SNA from the inverter to the latch gate
    sna = inv_n.columns[1][0]
    dev.rect(cell, dev.MET1, sna - 0.13, OUT_NMOS_Y + 0.7, sna + 0.13, OUT_PMOS_Y + 0.1)
    dev.via(cell, sna, SNA_Y, "li", "m1")
    gate = nand_n.fingers[0]
    dev.wire(cell, "li", sna, SNA_Y, gate, SNA_Y, 0.23)
    dev.poly_contact(cell, gate, SNA_Y)
    dev.rect(cell, dev.POLY, gate - 0.165, nand_n.gates[0][1], gate + 0.165, SNA_Y)
    dev.rect(cell, dev.NPC, gate - 0.185, nand_n.gates[0][1], gate + 0.185, SNA_Y)

    # SA taken outside the inverter, clear of SNA
    sa_x, strap = -3.2, inv_n.gates[0][1]
    dev.rect(cell, dev.POLY, sa_x, strap - 0.165, inv_n.fingers[0], strap + 0.165)
    dev.poly_contact(cell, sa_x, strap)
    dev.rect(cell, dev.LI, sa_x, strap - 0.115, inv_n.fingers[0], strap + 0.115)
    dev.rect(cell, dev.NPC, sa_x - 0.185, strap - 0.185, inv_n.fingers[0] + 0.185, strap + 0.185)

    # Q from the NMOS drain over to the PMOS drain
    low, high = nand_n.columns[0][0], nand_p.columns[1][0]
    dev.rect(cell, dev.MET1, low - 0.13, OUT_NMOS_Y + 0.7, low + 0.13, Q_JOG + 0.13)
    dev.wire(cell, "m1", low, Q_JOG, high, Q_JOG, 0.26)
    dev.rect(cell, dev.MET1, high - 0.13, Q_JOG - 0.13, high + 0.13, OUT_PMOS_Y + 0.1)

    terminals += [
        ("down", sa_x, strap, "sa", "li"),
        ("down", tap_x, vss_y, "VSS", "m1"),
        ("up", tap_x, vdd_y, "VDD", "m1"),
        ("up", high, nand_p.columns[1][1], "Q", "m1"),
    ]


def output_crossing(cell, y):
    """Q to the right gates on the lower li track, QB to the left on the upper."""
    drain, gate = 1.08, 0.765
    strap = OUT_PMOS_Y - 0.335
    for net_x, gate_x, track in ((-drain, gate, Q_CROSS), (drain, -gate, QB_CROSS)):
        dev.via(cell, net_x, y + track, "li", "m1")
        dev.wire(cell, "li", net_x, y + track, gate_x, y + track, 0.23)
        dev.poly_contact(cell, gate_x, y + track)
    dev.rect(cell, dev.NPC, -gate - 0.185, y + QB_CROSS, -gate + 0.185, y + strap)
    dev.rect(cell, dev.POLY, -gate - 0.165, y + QB_CROSS, -gate + 0.165, y + strap)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

BLOCKS = {
    "core":   {"half": CORE_HALF, "top": CORE_TOP, "wells": (False, True),
               "draw": core_half, "crossing": core_crossing, "well_y": PMOS_Y - 0.4},
    "output": {"half": OUT_HALF, "top": OUT_TOP, "wells": (False, True),
               "draw": output_half, "crossing": output_crossing, "well_y": OUT_PMOS_Y - 0.4},
}


def place_block(cell, name, y, terminals, half_width):
    """A block at height y, its left half mirrored about x = 0.

    The crossing of a cross-coupled pair is the one part that is not
    mirrored: each net of the pair crosses on its own li track, over the
    same length as its twin.
    """
    block = BLOCKS[name]
    half = gdstk.Cell(name + "_half")
    local = []
    block["draw"](half, local)
    for polygon in half.polygons:
        for points in (polygon.points, [(-px, py) for px, py in polygon.points]):
            moved = gdstk.Polygon([(px, py + y) for px, py in points],
                                  layer=polygon.layer, datatype=polygon.datatype)
            cell.add(moved)
    for direction, x, ty, net, level in local:
        terminals.append((direction, x, dev.snap(ty + y), net, level))
        terminals.append((direction, -x, dev.snap(ty + y), MIRROR.get(net, net), level))
    block["crossing"](cell, y)
    dev.well(cell, -half_width - dev.WELL_OVER, y + block["well_y"],
             half_width + dev.WELL_OVER, y + block["top"] + 0.2)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def row_width(items):
    if isinstance(items, str):
        return 2 * BLOCKS[items]["half"]
    inner = sum(dev.mos_width(item["l"], len(item["gates"])) for item in items)
    return 2 * TAP_W + (len(items) + 1) * DEVICE_GAP + inner


def well_below(row):
    return BLOCKS[row]["wells"][0] if isinstance(row, str) else bool(row[0])


def well_above(row):
    return BLOCKS[row]["wells"][1] if isinstance(row, str) else bool(row[0])


def row_height(row):
    if isinstance(row, str):
        return BLOCKS[row]["top"]
    return max(item["wf"] for item in row[2]) + STRAP_TOP


def place_row(cell, row, y, terminals, half_width):
    """Draws one row centred on x = 0 with a tap at each end."""
    if isinstance(row, str):
        return place_block(cell, row, y, terminals, half_width)
    well, tap_net, items = row
    height = max(item["wf"] for item in items)
    kind = "n" if well else "p"
    tap_h = max(height, 0.5)
    x = -row_width(items) / 2
    for tx in (x, -x - TAP_W):
        dev.tap(cell, kind, tx, y, tx + TAP_W, y + tap_h)
        terminals.append(("down", dev.snap(tx + TAP_W / 2), y + 0.25, tap_net, "m1"))
    x += TAP_W + DEVICE_GAP
    for item in items:
        nf = len(item["gates"])
        mos = dev.mosfet(cell, item["model"], x, y, item["wf"] * nf, item["l"], nf,
                         nets=item["gates"])
        for (cx, cy), net in zip(mos.columns, item["columns"]):
            terminals.append(("down", cx, cy, net, "m1"))
        # each strap rises from its middle, so that mirrored devices rise alike
        for gx, gy, side, fingers in mos.gates:
            gx = dev.snap(sum(mos.fingers[f] for f in fingers) / len(fingers))
            terminals.append(("up", gx, gy, item["gates"][fingers[0]], "li"))
        x = mos.box[2] + DEVICE_GAP
    if well:
        dev.well(cell, -half_width - dev.WELL_OVER, y - dev.WELL_OVER,
                 half_width + dev.WELL_OVER, y + tap_h + dev.WELL_OVER)
    return tap_h


# ----------------------------------------------------------------------------
# Tracks and trunks
# ----------------------------------------------------------------------------

def slots(zone, shields):
    """Nets of one channel zone grouped by track, bottom up.

    A net whose terminals all lie on its trunk's side of the axis shares
    its track with its mirror image, so that the two see the same
    neighbours. A pair that crosses the axis takes two tracks, each between
    two VSS shields (named VSS/1, VSS/2 ...), and both are drawn to the
    same extent. Pairs after the latch take their two tracks side by side.
    """
    result, crossing, done = [], [], set()
    for net, xs in zone.items():
        if net in done:
            continue
        twin = MIRROR.get(net)
        done.update((net, twin))
        if twin not in zone:
            result.append([net])
            continue
        left, right = sorted((net, twin))
        if max(zone[left]) < -0.3 and min(zone[right]) > 0.3:
            result.append([left, right])
        else:
            crossing.append((left, right))
    shielded = [pair for pair in crossing if pair[0] not in UNSHIELDED]
    for pair in crossing:
        if pair[0] in UNSHIELDED:
            result += [[net] for net in pair]
    for pair in shielded:
        for net in pair:
            shields.append(f"VSS/{len(shields) + 1}")
            result += [[shields[-1]], [net]]
    if shielded:
        shields.append(f"VSS/{len(shields) + 1}")
        result.append([shields[-1]])
    return result


def base(net):
    return net.split("/")[0]


def clearance(net, other):
    if (net in QUIET and other in NOISY) or (net in NOISY and other in QUIET):
        return QUIET_CLEAR
    return 0.0


def free(x, net, ys, span, segments, placed):
    """True where a trunk of net at x meets no drop and keeps off other trunks."""
    for ty in ys:
        for sx, sy0, sy1, other in segments:
            if abs(sx - x) < 0.6 and sy0 < ty + 0.55 and ty - 0.55 < sy1:
                return False
    for px, py0, py1, other in placed:
        if abs(px - x) < max(TRUNK_GAP, clearance(net, other)) \
                and py0 < span[1] + 0.5 and span[0] < py1 + 0.5:
            return False
    for sx, sy0, sy1, other in segments:
        if abs(sx - x) < clearance(net, other) and sy0 < span[1] and span[0] < sy1:
            return False
    return True


def place_trunks(nets, track_y, segments, top, limit):
    """Trunk x for each net, a net left of the axis and its mirror right of it.

    A net that is its own mirror takes the axis where it is free, or else a
    trunk on each side.
    """
    trunks, placed, done = {}, [], set()
    for net in nets:
        if net in done:
            continue
        twin = MIRROR.get(net, net)
        if twin not in nets:
            twin = net
        group = [net] if twin == net else [net, twin]
        spans, ys = {}, {}
        for name in group:
            values = [y for (channel, zone, name_), y in track_y.items() if base(name_) == name]
            low, high = min(values), max(values)
            if name in BOTTOM_PORTS:
                low = EDGE
            if name in TOP_PORTS:
                high = top - EDGE
            spans[name], ys[name] = (low, high), values
        # twins' trunks run over the same height, so that they pass the same nets
        if len(group) == 2:
            low = min(span[0] for span in spans.values())
            high = max(span[1] for span in spans.values())
            spans = {name: (low, high) for name in group}
        left = net if twin == net or net < twin else twin
        right = MIRROR.get(left, left)
        candidates = [0.0] if twin == net else []
        candidates += [-dev.snap(0.45 + 0.05 * k) for k in range(int(limit / 0.05))]
        for x in candidates:
            xs = [(left, x)] if x == 0.0 else [(left, x), (right, -x)]
            trial = list(placed)
            for name, px in xs:
                if not free(px, name, ys[name], spans[name], segments, trial):
                    break
                trial.append((px, spans[name][0], spans[name][1], name))
            else:
                placed = trial
                for name, px in xs:
                    trunks.setdefault(name, []).append((px, spans[name]))
                break
        else:
            raise RuntimeError(f"no room for the trunk of {net}")
        done.update(group)
    return trunks


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def kunar_comparator(lib):
    cell = lib.new_cell("kunar_comparator")
    half_width = max(row_width(row if isinstance(row, str) else row[2]) for row in ROWS) / 2

    # nets of each channel: channel k lies below row k, channel len(ROWS) above the last
    trial = []
    for index, row in enumerate(ROWS):
        terms = []
        place_row(gdstk.Cell("trial"), row, 0.0, terms, half_width)
        trial.append(terms)
    channels = [{"lower": {}, "upper": {}} for _ in range(len(ROWS) + 1)]
    for index, terms in enumerate(trial):
        for direction, x, y, net, level in terms:
            zone = channels[index]["upper"] if direction == "down" else channels[index + 1]["lower"]
            zone.setdefault(net, []).append(x)

    # A net that both rises and drops into one channel takes one track there.
    merged = set()
    for index, channel in enumerate(channels):
        for net in [net for net in channel["upper"] if net in channel["lower"]]:
            channel["lower"][net] += channel["upper"].pop(net)
            merged.add((index, net))

    # vertical floorplan
    track_y, row_y, shields = {}, [], []
    y = 0.5
    for index in range(len(ROWS) + 1):
        for zone in ("lower", "upper"):
            for slot in slots(channels[index][zone], shields):
                for net in slot:
                    track_y[(index, zone, net)] = y
                y += TRACK
            if zone == "lower" and channels[index]["lower"]:
                y += ZONE_GAP
        if index == len(ROWS):
            break
        row = ROWS[index]
        y += 0.4
        if index and well_below(row) != well_above(ROWS[index - 1]):
            y += WELL_CLEAR
        row_y.append(dev.snap(y + 0.3))
        y = row_y[-1] + row_height(row) + 0.3
    top = dev.snap(y + 0.3)

    # rows
    terminals = []
    for index, row in enumerate(ROWS):
        terms = []
        place_row(cell, row, row_y[index], terms, half_width)
        terminals += [(index,) + term for term in terms]

    # tracks of crossing pairs and their shields, by channel zone
    crossing = {}
    for key, ty in track_y.items():
        channel, zone, net = key
        twin = (channel, zone, MIRROR.get(net))
        if net.startswith("VSS/") or twin in track_y and track_y[twin] != ty:
            crossing.setdefault(key[:2], []).append(key)

    # drops and risers to their tracks
    segments, spans = [], {}
    for index, direction, x, y, net, level in terminals:
        channel = index if direction == "down" else index + 1
        zone = "upper" if direction == "down" and (channel, net) not in merged else "lower"
        key = (channel, zone, net)
        ty = track_y[key]
        dev.via(cell, x, y, level, "m2")
        # A crossing pair's drops all run to the far track of its group, so
        # that both nets' drops are equally long beside their neighbours.
        end = ty
        if key in crossing.get(key[:2], []):
            ys = [track_y[other] for other in crossing[key[:2]] if not other[2].startswith("VSS/")]
            end = min(ys) if direction == "down" else max(ys)
        # a short drop is as wide as its pads, which leaves no notch between them
        dev.wire(cell, "m2", x, y, x, end, DROP_W if abs(end - y) > 0.9 else dev.PAD["m2"][0])
        dev.via(cell, x, ty, "m1", "m2")
        segments.append((x, min(y, end), max(y, end), net))
        spans.setdefault((channel, zone, net), []).append(x)

    # trunks for nets in more than one channel, and for every port
    count = {}
    for channel, zone, net in track_y:
        count[base(net)] = count.get(base(net), 0) + 1
    ports = BOTTOM_PORTS + TOP_PORTS
    nets = [net for net in count if count[net] > 1 or net in ports]
    nets.sort(key=lambda n: (n not in QUIET, -count[n], n))
    trunks = place_trunks(nets, track_y, segments, top, half_width + 4.0)

    # tracks, a crossing pair and its shields to one symmetric extent
    for key in track_y:
        spans.setdefault(key, [])
    reach = {key: max([abs(x) for x in xs] + [abs(tx) for tx, _ in trunks.get(base(key[2]), [])])
             for key, xs in spans.items()}
    spread = {}
    for place, members in crossing.items():
        extent = max(reach[key] for key in members)
        for key in members:
            spread[key] = extent
    for key, xs in spans.items():
        ty = track_y[key]
        for tx, _ in trunks.get(base(key[2]), []):
            xs = xs + [tx]
            dev.via(cell, tx, ty, "m1", "m3")
        ends = xs + ([-spread[key], spread[key]] if key in spread else [])
        dev.wire(cell, "m1", min(ends), ty, max(ends), ty, TRACK_W)
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                w, h = dev.PAD["m2"]
                dev.rect(cell, dev.MET2, left - w / 2, ty - h / 2, right + w / 2, ty + h / 2)

    # trunks, ports at their edge
    for net, pieces in trunks.items():
        for tx, (low, high) in pieces:
            dev.wire(cell, "m3", tx, low, tx, high, TRUNK_W)
        if net in ports:
            tx, (low, high) = pieces[0]
            dev.label(cell, "m3", net, tx, low if net in BOTTOM_PORTS else high)
    return cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    out_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds"
    lib = gdstk.Library("kunar_comparator")
    cell = kunar_comparator(lib)
    out = out_dir / "kunar_comparator.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
