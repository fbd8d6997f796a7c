# ============================================================================
# kunar_ota1.py   Miller OTA layouts of stages 1 to 6
# ============================================================================
"""Draws kunar_ota1, kunar_ota2 and kunar_ota3 into build/gds/.

The three OTAs share one placement and differ only in the sizes of SIZES.
draw(lib, name) adds one of them to a gdstk library and returns it, so that
a parent can place it as a reference; kunar_ota1(lib) draws stage 1. Every
port is a 0.5 um met3 trunk that ends on the cell's top or bottom edge.
STAGE_PORTS gives its label point, 0.25 um inside that edge, in the cell's
own micrometres; drawing stops if the layout disagrees. The cells use met4
only for the Miller capacitors' top plates and their straps to the nulling
resistors, and keep met4 elsewhere free.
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
    ("INP",  "m3",  6.130, 73.660),
    ("INN",  "m3",  2.630, 73.660),
    ("OUTP", "m3", 26.220,  0.250),
    ("OUTN", "m3", 27.110,  0.250),
    ("CMC",  "m3", 17.150, 73.660),
    ("VGD",  "m3", 29.760,  0.250),
    ("VGL",  "m3", 13.930,  0.250),
    ("IB",   "m3", 11.200, 73.660),
    ("PS",   "m3",  9.005,  0.250),
    ("PSB",  "m3",  9.535, 73.660),
    ("EN",   "m3", 13.210, 73.660),
    ("VDD",  "m3", 28.890, 73.660),
    ("VSS",  "m3", 18.830,  0.250),
]

STAGE_PORTS = {
    "kunar_ota1": PORTS,
    "kunar_ota2": [
        ("INP",  "m3",  6.130, 71.160),
        ("INN",  "m3",  2.630, 71.160),
        ("OUTP", "m3", 19.630,  0.250),
        ("OUTN", "m3", 14.420,  0.250),
        ("CMC",  "m3", 16.930, 71.160),
        ("VGD",  "m3", 26.250,  0.250),
        ("VGL",  "m3", 10.570,  0.250),
        ("IB",   "m3",  5.230, 71.160),
        ("PS",   "m3",  7.155,  0.250),
        ("PSB",  "m3", 15.365, 71.160),
        ("EN",   "m3", 12.290, 71.160),
        ("VDD",  "m3", 25.370, 71.160),
        ("VSS",  "m3",  5.280,  0.250),
    ],
    "kunar_ota3": [
        ("INP",  "m3",  9.830, 65.910),
        ("INN",  "m3", 10.730, 65.910),
        ("OUTP", "m3", 19.280,  0.250),
        ("OUTN", "m3", 20.170,  0.250),
        ("CMC",  "m3", 12.900, 65.910),
        ("VGD",  "m3", 27.160,  0.250),
        ("VGL",  "m3",  5.660,  0.250),
        ("IB",   "m3",  6.400, 65.910),
        ("PS",   "m3", 10.255,  0.250),
        ("PSB",  "m3", 15.335, 65.910),
        ("EN",   "m3", 14.460, 65.910),
        ("VDD",  "m3", 26.260, 65.910),
        ("VSS",  "m3", 13.990,  0.250),
    ],
}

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
RES_W      = 1.41

# The sampling clocks keep CLOCK_CLEAR from the input trunks and their drops,
# so that INP and INN see no clock edge at all, rather than unequal ones.
# The input trunks also keep off the output drops, and further off those of
# the output of their own sign, since that coupling closes a positive loop
# round the OTA which breaks the loop bench's return ratio.
CLOCKS       = ("PS", "PSB")
INPUTS       = ("INP", "INN")
OUTPUTS      = ("OUTP", "OUTN")
SAME_SIGN    = ({"INP", "OUTP"}, {"INN", "OUTN"})
CLOCK_CLEAR  = 2.5
SIGN_CLEAR   = 1.3
OUTPUT_CLEAR = 0.6
BOTTOM       = ("PS",)   # PS leaves at the bottom edge, below the input trunks

# The first-stage outputs keep their trunks apart, because the coupling
# between them loads the first stage twice in differential mode.
FIRST_STAGE  = ("D1P", "D1N")
FIRST_CLEAR  = 3.0


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

def device(name, model, l, wf, columns, gates, sides=None):
    return {"name": name, "model": model, "l": l, "wf": wf,
            "columns": columns, "gates": gates, "sides": sides}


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


def island(net, *items):
    """PMOS devices in their own well inside an NMOS row."""
    return {"island": net, "items": list(items), "wf": max(item["wf"] for item in items)}


N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width and pattern of the matched devices, finger widths of the
# single devices, and the source/drain columns of the shared diffusions.
# Letters come in pairs of fingers that share a drain, and a column list
# (S1P VSS S1N) gives one finger of each side.
#
# Fingers keep the schematic's width wherever a pattern allows, because a
# narrower finger falls in another model bin. Split into 0.5 um fingers, the
# 1 um loads of kunar_ota3 cost 4 deg of phase margin. The input pairs and
# the kunar_ota2 cascodes are split into narrower fingers, which LVS merges.
#
# The last three rows change stages 2 and 3 only, so that kunar_ota1 keeps
# the drawing extracted in kunar_mdac1. XMHP ends a short mirror row to keep
# its PSB drop off the input pair, the input trunks are placed first, and
# the D1P and D1N tracks of a channel are kept apart.
STAGE_NAMES = ("kunar_ota1", "kunar_ota2", "kunar_ota3")

#               kunar_ota1                     kunar_ota2                     kunar_ota3
SIZES = {
    "XM2":      ((2.0,  "AABBBBAA" * 3),       (2.0,  "AABBBBAAAABB"),       (1.0,  "AABBBBAA" * 2)),
    "XM3":      ((3.5,  "AABBBBAA" * 3),       (4.0,  "AABBBBAAAABB"),       (3.25, "AABBBBAA")),
    "XML":      ((1.0,  "AABBBBAA"),           (1.0,  "AABB"),               (1.0,  "S1P VSS S1N")),
    "XMI":      ((6.0,  "AABBBBAA"),           (3.0,  "AABBBBAA"),           (1.5,  "AABBBBAA")),
    "XMC":      ((2.0,  "ABBA"),               (1.0,  "ABBA"),               (1.0,  "AB")),
    "XMB2":     (2.0,                          2.0,                          1.0),
    "XMST":     (0.9,                          0.9,                          0.8),
    "XMSN":     ("VGD VSS VGD VSS",            "VGD VSS",                    "VGD VSS"),
    "XMSP":     ("DA VDD VGD VDD VGD VDD VGD VDD",
                 "DA VDD VGD VDD",
                 "DA VDD VGD VDD VGD"),
    "XMT":      ("IB VDD TAIL VDD TAIL VDD TAIL VDD VREF",
                 "IB VDD TAIL VDD TAIL",
                 "IB VDD TAIL VDD"),
    "XMB1":     (None,                         3.5,                          1.75),
    "XCC":      ((12.1, 12.1),                 (8.51, 8.51),                 (7.80, 7.80)),
    "XRZ":      (8.91,                         17.37,                        34.0),
    "bias":     ("XMT XMB3 XMHP XMK12 XMEP",
                 "XMT XMB1 XMB3 XMK12 XMEP XMHP",
                 "XMT XMB1 XMB3 XMK12 XMEP XMHP"),
    "trunks":   ("",                           "INP INN",                    "INP INN"),
    "D1 apart": (False,                        True,                         True),
}


def sizes(name):
    index = STAGE_NAMES.index(name)
    return {key: values[index] for key, values in SIZES.items()}


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

def swap(pattern):
    if " " in pattern:
        return " ".join({"S1P": "S1N", "S1N": "S1P"}.get(net, net) for net in pattern.split())
    return pattern.translate(str.maketrans("AB", "BA"))


def first_loads(name, wf, pattern):
    """One row of XMLP and XMLN; a column list gives one finger of each."""
    if " " in pattern:
        columns = pattern.split()
        return device(name, N, 2.0, wf, columns, ["VGL"] * (len(columns) - 1))
    return interleave(name, N, 2.0, wf, pattern, "VSS",
                      {"A": ("S1P", "VGL"), "B": ("S1N", "VGL")}, "VSS")


def stage_rows(size):
    driver_w, driver_pattern = size["XM2"]
    load_w, load_pattern = size["XM3"]
    first_w, first_pattern = size["XML"]
    pair_w, pair_pattern = size["XMI"]
    cascode_w, cascode_pattern = size["XMC"]
    cascodes = [
        device("XMCP1", N, 0.5, cascode_w, ["S1P", "D1P"], ["VCAS"]),
        device("XMCN", N, 0.5, cascode_w, ["D1N", "S1N", "D1N"], ["VCAS", "VCAS"]),
        device("XMCP2", N, 0.5, cascode_w, ["D1P", "S1P"], ["VCAS"]),
    ]
    if cascode_pattern == "AB":
        cascodes = [cascodes[0], device("XMCN", N, 0.5, cascode_w, ["D1N", "S1N"], ["VCAS"])]
    sink = size["XMSN"].split()
    control = size["XMSP"].split()
    mirror = size["XMT"].split()

    # XMB1 shares the mirror's diffusion where it has the mirror's finger width
    bias = {
        "XMT":   device("XMT", P, 0.5, 3.5, mirror, ["IB"] * (len(mirror) - 1)),
        "XMB1":  device("XMB1", P, 0.5, size["XMB1"], ["VDD", "VREF"], ["IB"]),
        "XMB3":  device("XMB3", P, 0.5, 1.75, ["VCAS", "VDD"], ["IB"]),
        "XMHP":  device("XMHP", PL, 0.35, 3.0, ["D1P", "D1N"], ["PSB"]),
        "XMK12": device("XMK12", P, 0.18, 1.0, ["IB", "VDD", "CMC"], ["EN", "EN"]),
        "XMEP":  device("XMEP", P, 0.18, 1.0, ["ENB", "VDD"], ["EN"]),
    }

    return [
        # second-stage drivers, ABBA in pairs of fingers
        {"well": None, "tap": "VSS", "items": [
            interleave("XM2", N, 0.5, driver_w, driver_pattern, "VSS",
                       {"A": ("OUTP", "D1P"), "B": ("OUTN", "D1N")}, "VSS"),
        ]},
        # first-stage loads, two rows in opposite order
        {"well": None, "tap": "VSS", "items": [first_loads("XML1", first_w, first_pattern)]},
        {"well": None, "tap": "VSS", "items": [first_loads("XML2", first_w, swap(first_pattern))]},
        # cascodes A BB A, bias and common-mode diodes
        {"well": None, "tap": "VSS", "items": cascodes + [
            device("XMB2", N, 0.5, size["XMB2"], ["VREF", "VSS"], ["VREF"]),
            device("XMSN", N, 2.0, 1.0, sink, ["VGD"] * (len(sink) - 1)),
            device("XMB4", N, 4.0, 0.5, ["VCAS", "VSS"], ["VCAS"]),
        ]},
        # power-down sinks, sampling short, split-gate pair round its diode loads
        {"well": None, "tap": "VSS", "items": [
            device("XMK45", N, 0.15, 0.5, ["D1P", "VSS", "D1N"], ["ENB", "ENB"]),
            device("XMK67", N, 0.15, 0.5, ["VGL", "VSS", "VREF"], ["ENB", "ENB"]),
            device("XMK8", N, 0.15, 0.5, ["VCAS", "VSS"], ["ENB"]),
            device("XMEN", N, 0.15, 0.5, ["ENB", "VSS"], ["EN"]),
            device("XMHN", NL, 0.15, 1.5, ["D1P", "D1N"], ["PS"]),
            device("XMST", N, 0.5, size["XMST"], ["STAIL", "VSS"], ["VREF"]),
            device("XMSA", NL, 1.0, 1.0, ["DA", "STAIL", "DA"], ["D1P", "D1N"]),
            # diode loads gated from below, so that DA and DB stay in one channel
            island("VDD",
                   device("XMSP", P, 0.5, 1.0, control, ["DA"] * (len(control) - 1),
                          "b" * (len(control) - 1)),
                   device("XMK3", P, 0.18, 0.5, ["DA", "VDD"], ["EN"]),
                   device("XMSPB", P, 0.5, 1.0, ["VDD", "DB"], ["DB"], "b")),
            device("XMSB", NL, 1.0, 1.0, ["DB", "STAIL", "DB"], ["VREF", "VREF"]),
        ]},
        # input pair in its own well on TAIL
        {"well": "TAIL", "tap": "TAIL", "items": [
            interleave("XMI", P, 1.0, pair_w, pair_pattern, "TAIL",
                       {"A": ("D1P", "INP"), "B": ("D1N", "INN")}, "TAIL"),
        ]},
        # tail mirror with its bias diode and replica, bias, power-down
        {"well": "VDD", "tap": "VDD", "items": [bias[item] for item in size["bias"].split()]},
        # second-stage loads
        {"well": "VDD", "tap": "VDD", "items": [
            interleave("XM3", P, 0.5, load_w, load_pattern, "VDD",
                       {"A": ("OUTP", "CMC"), "B": ("OUTN", "CMC")}, "VDD"),
        ]},
    ]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def place_device(cell, item, x, y, terminals):
    nf = len(item["gates"])
    mos = dev.mosfet(cell, item["model"], x, y, item["wf"] * nf, item["l"], nf,
                     sides=item["sides"], nets=item["gates"])
    for (cx, cy), net in zip(mos.columns, item["columns"]):
        terminals.append(("down", cx, cy, net, "m1"))
    for gx, gy, side, fingers in mos.gates:
        net = item["gates"][fingers[0]]
        terminals.append(("up" if side == "t" else "down", gx, gy, net, "li"))
    return mos.box[2]


def place_row(cell, row, y, terminals):
    """Draws one row with its taps; returns its right edge."""
    height = max(item["wf"] for item in row["items"])
    kind = "n" if row["well"] else "p"
    tap_h = max(height, 0.5)
    taps = []
    x = 0.0
    taps.append(dev.tap(cell, kind, x, y, x + TAP_W, y + tap_h))
    x += TAP_W + DEVICE_GAP
    for item in row["items"]:
        if "island" in item:
            left = x + 0.6
            x = left + dev.WELL_OVER
            tx, ty = dev.tap(cell, "n", x, y, x + TAP_W, y + tap_h)
            terminals.append(("down", tx, y + 0.25, item["island"], "m1"))
            x += TAP_W + DEVICE_GAP
            for part in item["items"]:
                x = place_device(cell, part, x, y, terminals) + DEVICE_GAP
            dev.well(cell, left, y - dev.WELL_OVER, x - DEVICE_GAP + dev.WELL_OVER,
                     y + tap_h + dev.WELL_OVER)
            x += 0.6
        else:
            x = place_device(cell, item, x, y, terminals) + DEVICE_GAP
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
    return draw(lib, "kunar_ota1")


def draw(lib, name):
    size = sizes(name)
    cell = lib.new_cell(name)

    # channel contents: nets of the row above that drop, of the row below that rise
    # A trial placement into a throwaway cell lists each row's terminals.
    rows = [{"row": row, "terms": []} for row in stage_rows(size)]
    for entry in rows:
        place_row(gdstk.Cell("trial"), entry["row"], 0.0, entry["terms"])
    channels = [{"lower": [], "upper": []} for _ in range(len(rows) + 1)]
    for index, entry in enumerate(rows):
        for direction, x, y, net, level in entry["terms"]:
            zone = channels[index]["upper"] if direction == "down" else channels[index + 1]["lower"]
            if net not in zone:
                zone.append(net)
    if size["D1 apart"]:
        for channel in channels:
            for zone in channel.values():
                separate(zone, *FIRST_STAGE)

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

    # trunks over the rows, each near the middle of its terminals
    ports = [port for port, *_ in PORTS]
    top = dev.snap(top_tracks + 0.75)
    nets_channels = {}
    for index, ys in enumerate(track_y):
        for zone, net in ys:
            nets_channels.setdefault(net, set()).add(index)
    segments = []
    for index, direction, x, y, net, level in terminals:
        channel = index if direction == "down" else index + 1
        ty = track_y[channel][("upper" if direction == "down" else "lower", net)]
        segments.append((x, min(y, ty), max(y, ty), net))
    trunk_nets = [net for net in nets_channels
                  if len(track_keys(track_y, net)) > 1 or net in ports]
    # clocks last among equals, so that they give way to the inputs
    trunk_nets.sort(key=lambda n: (-len(track_keys(track_y, n)), n in CLOCKS))
    first = size["trunks"].split()
    trunk_nets = first + [net for net in trunk_nets if net not in first]
    trunk_x, trunk_span, placed = {}, {}, []
    for net in trunk_nets:
        ys = [track_y[c][(zone, net)] for c, zone in track_keys(track_y, net)]
        span = (min(ys), max(ys))
        if net in ports:
            lower = net in BOTTOM or min(ys) + max(ys) < top
            span = (0.25, max(ys)) if lower else (min(ys), top - 0.25)
        xs = sorted(x for i, d, x, y, n, lv in terminals if n == net)
        target = xs[len(xs) // 2]
        if net in INPUTS:
            # both inputs look outwards from the middle of the input pair
            target = sum(xs) / len(xs)
        for step in range(int((right + 8.0) / 0.05)):
            for x in (target + step * 0.05, target - step * 0.05):
                x = dev.snap(x)
                if x < 0.5 or x > right + 6.0:
                    continue
                if any(abs(sx - x) < 0.6 and sy0 < ty + 0.55 and ty - 0.55 < sy1
                       for ty in ys for sx, sy0, sy1, _ in segments):
                    continue
                if any(abs(px - x) < max(0.85, clearance(net, other), apart(net, other))
                       and py0 < span[1] + 0.8 and span[0] < py1 + 0.8
                       for px, py0, py1, other in placed):
                    continue
                if any(abs(sx - x) < clearance(net, other)
                       and sy0 < span[1] and span[0] < sy1
                       for sx, sy0, sy1, other in segments):
                    continue
                break
            else:
                continue
            break
        else:
            raise RuntimeError(f"no room for the trunk of {net}")
        trunk_x[net] = x
        trunk_span[net] = span
        placed.append((x, span[0], span[1], net))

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

    # Miller capacitors beside the rows, on the bottom channel's output tracks
    cap_x = dev.snap(max([right] + [px + 1.0 for px, *_ in placed]) + 2.0)
    cap_w, cap_l = size["XCC"]
    capn_x = dev.snap(cap_x + cap_w + 2.0)
    cap_y = 0.5
    capp = dev.mim(cell, cap_x, cap_y, cap_w, cap_l)
    capn = dev.mim(cell, capn_x, cap_y, cap_w, cap_l)
    tabs = {"OUTP": capp["bottom"][0] - 0.6, "OUTN": capn["bottom"][2] + 0.6}
    for net, x in tabs.items():
        ty = track_y[0][("upper", net)]
        plate = capp["bottom"] if net == "OUTP" else capn["bottom"]
        dev.wire(cell, "m3", x, ty, plate[0] if net == "OUTP" else plate[2], ty, 0.5)
        dev.via(cell, x, ty, "m1", "m3")
        spans[(0, "upper", net)].append(x)

    # nulling resistors above them, D1 head down to a first-stage track
    res_y = cap_y + cap_l + 1.5
    for cap, rx, net in ((capp, cap_x + 2.0, "D1P"), (capn, capn_x + 2.0, "D1N")):
        low, high = dev.res_high_po(cell, rx, res_y, RES_W, size["XRZ"])
        dev.via(cell, high[0], high[1], "m1", "m4")
        dev.wire(cell, "m4", high[0], cap["top"][3] - 0.5, high[0], high[1], 1.0)
        key = min(track_keys(track_y, net), key=lambda k: abs(track_y[k[0]][(k[1], net)] - low[1]))
        ty = track_y[key[0]][(key[1], net)]
        dev.via(cell, low[0], low[1], "m1", "m2")
        dev.wire(cell, "m2", low[0], low[1], low[0], ty, DROP_W)
        dev.via(cell, low[0], ty, "m1", "m2")
        spans[(key[0], key[1], net)].append(low[0])

    # tracks
    for (channel, zone, net), xs in spans.items():
        ty = track_y[channel][(zone, net)]
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
            dev.via(cell, trunk_x[net], ty, "m1", "m3")
        dev.wire(cell, "m1", min(xs), ty, max(xs), ty, TRACK_W)

        # close pads closer than the met2 spacing
        xs = sorted(xs)
        for left, right_x in zip(xs, xs[1:]):
            if right_x - left < 0.6:
                w, h = dev.PAD["m2"]
                dev.rect(cell, dev.MET2, left - w / 2, ty - h / 2, right_x + w / 2, ty + h / 2)

    # trunks, ports at the nearer edge
    drawn = {}
    for net, x in trunk_x.items():
        low, high = trunk_span[net]
        dev.wire(cell, "m3", x, low, x, high, TRUNK_W)
        if net in ports:
            end = low if low == 0.25 else high
            dev.label(cell, "m3", net, x, end)
            drawn[net] = ("m3", dev.snap(x), dev.snap(end))
    expected = {port: (level, x, y) for port, level, x, y in STAGE_PORTS[name]}
    if drawn != expected:
        wrong = sorted(port for port in drawn if drawn[port] != expected.get(port))
        raise RuntimeError(f"{name}: ports {wrong} are drawn at {[drawn[p] for p in wrong]}, "
                           "not where STAGE_PORTS says")
    return cell


def clearance(net, other):
    """Least distance from the trunk of net to a trunk or drop of other."""
    pair = {net, other}
    if pair & set(INPUTS) and pair & set(CLOCKS):
        return CLOCK_CLEAR
    if pair in SAME_SIGN:
        return SIGN_CLEAR
    if pair & set(INPUTS) and pair & set(OUTPUTS):
        return OUTPUT_CLEAR
    return 0.0


def separate(zone, net, other):
    """Moves other to the far end of a zone where it lies beside net."""
    if net in zone and other in zone and len(zone) > 2:
        if abs(zone.index(net) - zone.index(other)) == 1:
            zone.remove(other)
            if zone.index(net) < len(zone) / 2:
                zone.append(other)
            else:
                zone.insert(0, other)


def apart(net, other):
    """Least distance between the trunks of the two first-stage outputs."""
    return FIRST_CLEAR if {net, other} == set(FIRST_STAGE) else 0.0


def track_keys(track_y, net):
    return [(channel, zone) for channel, ys in enumerate(track_y)
            for zone, name in ys if name == net]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for name in STAGE_NAMES:
        lib = gdstk.Library(name)
        cell = draw(lib, name)
        lib.write_gds(str(out / f"{name}.gds"))
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{out / name}.gds: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds")
