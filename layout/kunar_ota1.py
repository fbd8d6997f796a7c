# ============================================================================
# kunar_ota1.py   stage-1 Miller OTA layout
# ============================================================================
"""Draws kunar_ota1 into build/gds/kunar_ota1.gds.

kunar_ota1(lib) adds the cell to a gdstk library and returns it, so that a
parent can place it as a reference. Every port is a met3 trunk that ends
on the cell's top edge, labelled there; the table gives the label point in
the cell's own micrometres, and the script stops if the drawing disagrees.
The cell uses met4 only for the Miller capacitors' top plates and their
straps to the nulling resistors.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

#        port     layer   x        y
PORTS = [
    ("INP",  "m3", 39.280, 75.910),
    ("INN",  "m3", 38.280, 75.910),
    ("OUTP", "m3", 50.280, 75.910),
    ("OUTN", "m3", 80.180, 75.910),
    ("CMC",  "m3", 30.280, 75.910),
    ("VGD",  "m3", 47.280, 75.910),
    ("VGL",  "m3", 48.280, 75.910),
    ("IB",   "m3", 37.280, 75.910),
    ("PS",   "m3", 40.280, 75.910),
    ("PSB",  "m3", 41.280, 75.910),
    ("EN",   "m3", 35.280, 75.910),
    ("VDD",  "m3", 28.280, 75.910),
    ("VSS",  "m3", 29.280, 75.910),
]

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Floorplan constants
# ----------------------------------------------------------------------------

TRACK      = 0.5     # met1 channel track pitch
TRACK_W    = 0.32
DROP_W     = 0.26    # met2 from a terminal to its track
TRUNK      = 1.0     # met3 trunk pitch
TRUNK_W    = 0.5
DEVICE_GAP = 0.8
TAP_W      = 0.5
MARGIN     = 0.52    # gate strap pads beyond the diffusion
ZONE_GAP   = 0.7     # between a channel's gate tracks and its drain tracks
CAP_SIDE   = 12.1
RES_W      = 1.0
RES_L      = 6.0


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

def device(name, model, l, wf, columns, gates):
    return {"name": name, "model": model, "l": l, "wf": wf,
            "columns": columns, "gates": gates}


def interleave(name, model, l, wf, pattern, source, letters, dummy):
    """Fingers of two devices sharing one source, a dummy at each end.

    letters maps each letter of pattern to (drain, gate). Neighbouring
    fingers of one letter share their drain.
    """
    fingers = "d" + pattern + "d"
    gates = [dummy if f == "d" else letters[f][1] for f in fingers]
    columns = [source]
    for k in range(1, len(fingers) + 1):
        if k == len(fingers) or (k - 1) % 2 == 0:
            columns.append(source)
        else:
            columns.append(letters[fingers[k - 1]][0])
    return device(name, model, l, wf, columns, gates)


N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

ROWS = [
    # second-stage drivers, ABBA in pairs of fingers
    {"well": None, "tap": "VSS", "items": [
        interleave("XM2", N, 0.5, 2.0, "AABBBBAA" * 3, "VSS",
                   {"A": ("OUTP", "D1P"), "B": ("OUTN", "D1N")}, "VSS"),
    ]},
    # first-stage loads, two rows in opposite order
    {"well": None, "tap": "VSS", "items": [
        interleave("XML1", N, 2.0, 1.0, "AABBBBAA", "VSS",
                   {"A": ("S1P", "VGL"), "B": ("S1N", "VGL")}, "VSS"),
    ]},
    {"well": None, "tap": "VSS", "items": [
        interleave("XML2", N, 2.0, 1.0, "BBAAAABB", "VSS",
                   {"A": ("S1P", "VGL"), "B": ("S1N", "VGL")}, "VSS"),
    ]},
    # cascodes A BB A, bias and common-mode diodes
    {"well": None, "tap": "VSS", "items": [
        device("XMCP1", N, 0.5, 2.0, ["S1P", "D1P"], ["VCAS"]),
        device("XMCN", N, 0.5, 2.0, ["D1N", "S1N", "D1N"], ["VCAS", "VCAS"]),
        device("XMCP2", N, 0.5, 2.0, ["D1P", "S1P"], ["VCAS"]),
        device("XMB2", N, 0.5, 2.0, ["VREF", "VSS"], ["VREF"]),
        device("XMST", N, 0.5, 0.8, ["STAIL", "VSS"], ["VREF"]),
        device("XMSN", N, 2.0, 1.0, ["VGD", "VSS"], ["VGD"]),
        device("XMB4", N, 4.0, 0.5, ["VCAS", "VSS"], ["VCAS"]),
    ]},
    # split-gate pair, sampling short, power-down sinks
    {"well": None, "tap": "VSS", "items": [
        device("XMSA", NL, 1.0, 1.0, ["DA", "STAIL", "DA"], ["D1P", "D1N"]),
        device("XMSB", NL, 1.0, 1.0, ["DB", "STAIL", "DB"], ["VREF", "VREF"]),
        device("XMHN", NL, 0.15, 1.5, ["D1P", "D1N"], ["PS"]),
        device("XMK45", N, 0.15, 0.5, ["D1P", "VSS", "D1N"], ["ENB", "ENB"]),
        device("XMK67", N, 0.15, 0.5, ["VGL", "VSS", "VREF"], ["ENB", "ENB"]),
        device("XMK8", N, 0.15, 0.5, ["VCAS", "VSS"], ["ENB"]),
        device("XMEN", N, 0.15, 0.5, ["ENB", "VSS"], ["EN"]),
    ]},
    # input pair in its own well on TAIL
    {"well": "TAIL", "tap": "TAIL", "items": [
        interleave("XMI", P, 1.0, 6.0, "AABBBBAA", "TAIL",
                   {"A": ("D1P", "INP"), "B": ("D1N", "INN")}, "TAIL"),
    ]},
    # tail mirror with its bias diode and replica, bias, power-down
    {"well": "VDD", "tap": "VDD", "items": [
        device("XMT", P, 0.5, 3.5,
               ["IB", "VDD", "TAIL", "VDD", "TAIL", "VDD", "TAIL", "VDD", "VREF"], ["IB"] * 8),
        device("XMB3", P, 0.5, 1.75, ["VCAS", "VDD"], ["IB"]),
        device("XMSP", P, 0.5, 1.0, ["DA", "VDD", "VGD", "VDD"], ["DA"] * 3),
        device("XMSPB", P, 0.5, 1.0, ["DB", "VDD"], ["DB"]),
        device("XMHP", PL, 0.35, 3.0, ["D1P", "D1N"], ["PSB"]),
        device("XMK12", P, 0.18, 1.0, ["IB", "VDD", "CMC"], ["EN", "EN"]),
        device("XMEP", P, 0.18, 1.0, ["ENB", "VDD"], ["EN"]),
        device("XMK3", P, 0.18, 0.5, ["DA", "VDD"], ["EN"]),
    ]},
    # second-stage loads
    {"well": "VDD", "tap": "VDD", "items": [
        interleave("XM3", P, 0.5, 3.5, "AABBBBAA" * 3, "VDD",
                   {"A": ("OUTP", "CMC"), "B": ("OUTN", "CMC")}, "VDD"),
    ]},
]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def place_row(cell, row, y, terminals):
    """Draws one row with its taps; returns its right edge."""
    height = max(item["wf"] for item in row["items"])
    kind = "n" if row["well"] else "p"
    x = 0.0
    taps = []
    tap_h = max(height, 0.5)
    taps.append(dev.tap(cell, kind, x, y, x + TAP_W, y + tap_h))
    x += TAP_W + DEVICE_GAP
    for item in row["items"]:
        nf = len(item["gates"])
        mos = dev.mosfet(cell, item["model"], x, y, item["wf"] * nf, item["l"], nf,
                         nets=item["gates"])
        for (cx, cy), net in zip(mos.columns, item["columns"]):
            terminals.append(("down", cx, cy, net, "m1"))
        for gx, gy, side, fingers in mos.gates:
            net = item["gates"][fingers[0]]
            terminals.append(("up" if side == "t" else "down", gx, gy, net, "li"))
        x = mos.box[2] + DEVICE_GAP
    taps.append(dev.tap(cell, kind, x, y, x + TAP_W, y + tap_h))
    right = x + TAP_W
    for tx, ty in taps:
        terminals.append(("down", tx, y + 0.25, row["tap"], "m1"))
    if row["well"]:
        dev.well(cell, -dev.WELL_OVER, y - dev.WELL_OVER, right + dev.WELL_OVER,
                 y + tap_h + dev.WELL_OVER)
    return right


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def kunar_ota1(lib):
    cell = lib.new_cell("kunar_ota1")

    # channel contents: nets of the row above that drop, of the row below that rise
    rows = []
    for index, row in enumerate(ROWS):
        rows.append({"row": row, "terms": []})
    scratch = gdstk.Cell("scratch")
    for entry in rows:
        place_row(scratch, entry["row"], 0.0, entry["terms"])
    channels = [{"lower": [], "upper": []} for _ in range(len(rows) + 1)]
    for index, entry in enumerate(rows):
        for direction, x, y, net, level in entry["terms"]:
            zone = channels[index]["upper"] if direction == "down" else channels[index + 1]["lower"]
            if net not in zone:
                zone.append(net)

    # vertical floorplan
    y = 0.0
    track_y = []
    row_y = []
    for index, entry in enumerate(rows):
        channel = channels[index]
        ys = {}
        y += TRACK if index else 0.5
        for net in channel["lower"]:
            ys[("lower", net)] = y
            y += TRACK
        if channel["lower"]:
            y += ZONE_GAP - TRACK
        for net in channel["upper"]:
            ys[("upper", net)] = y
            y += TRACK
        y += 0.9 - TRACK
        if entry["row"]["well"] and index and not rows[index - 1]["row"]["well"]:
            y += 0.6
        track_y.append(ys)
        row_y.append(dev.snap(y + 0.3))
        height = max(item["wf"] for item in entry["row"]["items"])
        y = row_y[-1] + height + MARGIN + 0.3
    ys = {}
    y += TRACK
    for net in channels[-1]["lower"]:
        ys[("lower", net)] = y
        y += TRACK
    track_y.append(ys)
    top_tracks = y

    # rows
    right = 0.0
    terminals = []
    for index, entry in enumerate(rows):
        terms = []
        right = max(right, place_row(cell, entry["row"], row_y[index], terms))
        for term in terms:
            terminals.append((index,) + term)

    # trunks
    nets_channels = {}
    for index, ys in enumerate(track_y):
        for zone, net in ys:
            nets_channels.setdefault(net, set()).add((index, zone))
    ports = [name for name, *_ in PORTS]
    trunk_nets = [net for net in nets_channels
                  if len(nets_channels[net]) > 1 or net in ports]
    for net in ("D1P", "D1N"):
        if net not in trunk_nets:
            trunk_nets.append(net)
    trunk_nets = [n for n in trunk_nets if n not in ("OUTP", "OUTN")]
    trunk_nets.sort(key=lambda n: (n not in ("VSS", "VDD"), n))
    trunk_x = {}
    x = right + 1.5
    for net in trunk_nets + ["OUTP"]:
        trunk_x[net] = dev.snap(x)
        x += TRUNK
    cap_x = dev.snap(trunk_x["OUTP"] + TRUNK_W / 2 + 1.6)
    capn_x = dev.snap(cap_x + CAP_SIDE + 2.0)
    trunk_x["OUTN"] = dev.snap(capn_x + CAP_SIDE + 1.6 + TRUNK_W / 2)

    # drops and risers
    spans = {}
    for index, direction, x, y, net, level in terminals:
        channel = index if direction == "down" else index + 1
        zone = "upper" if direction == "down" else "lower"
        ty = track_y[channel][(zone, net)]
        dev.via(cell, x, y, level, "m2")
        dev.wire(cell, "m2", x, y, x, ty, DROP_W)
        dev.via(cell, x, ty, "m1", "m2")
        spans.setdefault((channel, zone, net), []).append(x)

    # tracks
    trunk_span = {}
    for (channel, zone, net), xs in spans.items():
        ty = track_y[channel][(zone, net)]
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
            dev.via(cell, trunk_x[net], ty, "m1", "m3")
            trunk_span.setdefault(net, []).append(ty)
        dev.wire(cell, "m1", min(xs), ty, max(xs), ty, TRACK_W)

    # Miller capacitors, bottom plates on the outputs
    cap_y = 4.0
    capp = dev.mim(cell, cap_x, cap_y, CAP_SIDE, CAP_SIDE)
    capn = dev.mim(cell, capn_x, cap_y, CAP_SIDE, CAP_SIDE)
    tab_y = cap_y + CAP_SIDE / 2
    dev.wire(cell, "m3", trunk_x["OUTP"], tab_y, capp["bottom"][0], tab_y, 1.0)
    dev.wire(cell, "m3", capn["bottom"][2], tab_y, trunk_x["OUTN"], tab_y, 1.0)
    trunk_span.setdefault("OUTP", []).append(tab_y)
    trunk_span.setdefault("OUTN", []).append(tab_y)

    # nulling resistors above them, top plates strapped on met4
    res_y = cap_y + CAP_SIDE + 1.0
    res_top = res_y + 2 * dev.HEAD + RES_L
    free = free_bands(track_y, res_top + 8.0)
    floor = res_top - dev.HEAD + 0.3
    for cap, rx, far in ((capp, cap_x + 2.0, "D1P"), (capn, capn_x + 2.0, "D1N")):
        low, high = dev.res_high_po(cell, rx, res_y, RES_W, RES_L)
        dev.via(cell, low[0], low[1], "m1", "m4")
        dev.wire(cell, "m4", low[0], cap["top"][3] - 0.5, low[0], low[1], 1.0)
        band = min(b for b in free if b > floor)
        dev.wire(cell, "m1", high[0], high[1], high[0], band, 0.5)
        dev.wire(cell, "m1", trunk_x[far], band, high[0], band, 0.5)
        dev.via(cell, trunk_x[far], band, "m1", "m3")
        trunk_span.setdefault(far, []).append(band)
        floor = max(floor, band + 1.0, res_top + 0.5)

    # trunk wires to the top edge
    top = dev.snap(max(top_tracks, floor) + 1.0)
    for net, x in trunk_x.items():
        low = min(trunk_span.get(net, [top]))
        dev.wire(cell, "m3", x, low - 0.25, x, top - 0.25, TRUNK_W)
    drawn = {}
    for net, x in trunk_x.items():
        if net in ports:
            dev.label(cell, "m3", net, x, top - 0.25)
            drawn[net] = ("m3", dev.snap(x), dev.snap(top - 0.25))
    return cell, drawn


def free_bands(track_y, below):
    """Heights up to below that are 0.6 um clear of every channel track."""
    used = [y for ys in track_y for y in ys.values()]
    bands = []
    y = 0.5
    while y < below:
        if all(abs(y - u) > 0.6 for u in used):
            bands.append(dev.snap(y))
        y += 0.25
    return bands


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    lib = gdstk.Library("kunar_ota1")
    cell, drawn = kunar_ota1(lib)
    out = ROOT / "build" / "gds" / "kunar_ota1.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    for name, level, x, y in PORTS:
        if drawn[name] != (level, x, y):
            sys.exit(f"port {name} is drawn at {drawn[name]}, not where PORTS says")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
