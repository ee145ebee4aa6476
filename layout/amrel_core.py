import math
import os

import pya

# SIZES (um)
NPN_PITCH = 6.6      # merged substrate rings upset the deck, so the kit cells keep apart
QUAD_X = 4.6
QUAD_PITCH = 7.0     # the rows' pSD rings must clear 0.31 with their base sides facing
TAIL_PITCH = 7.7
EMITTER_OFFSET = 2.2
STUB = 0.6           # vertical Metal4 stubs
BAR = 0.6            # horizontal Metal3 bars
TAIL_BAR = 0.5
LO_LINE = 0.9        # as tall as a base pad
GM_ORDER = [1, 3, 2, 4, 4, 2, 3, 1, 3, 1, 4, 2, 2, 4, 1, 3]
RSIL_ORDER = [(1, 3), (4, 2)]  # upper and lower row, left and right
TAIL_ROWS, TAIL_COLUMNS = 4, 10

RPPD_SENSE = {"w": "2u", "l": "2.6u"}
RPPD_LOAD = {"w": "6u", "l": "7u"}
RPPD_QUAD = {"w": "0.5u", "l": "3.5u"}
RPPD_TERMINATION = {"w": "10u", "l": "0.75u"}
RPPD_DRAIN = {"w": "0.5u", "l": "18u"}
RSIL_DEGENERATION = {"w": "2u", "l": "7.9u"}
CMIM_FILTER = {"w": "29u", "l": "29u"}
CMIM_RF = {"w": "20u", "l": "20u"}
PMOS_BLEED = {"w": "100u", "l": "1u", "ng": "20"}

# LAYERS
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
          "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
          "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
PIN_LAYERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("amrel_core")


def shape(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_array(name, x1, y1, x2, y2):
    size, space, inset = (0.42, 0.42, 0.1) if name == "tv1" else (0.19, 0.29, 0.06)
    columns = int((x2 - x1 - 2 * inset + space + 1e-6) // (size + space))
    rows = int((y2 - y1 - 2 * inset + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in ({x1}, {y1}, {x2}, {y2})")
    # vias sit on the 5 nm drawing grid
    x0 = round((x1 + x2 - columns * size - (columns - 1) * space) / 2 / 0.005) * 0.005
    y0 = round((y1 + y2 - rows * size - (rows - 1) * space) / 2 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            x, y = round((x0 + i * (size + space)) * 1000), round((y0 + j * (size + space)) * 1000)
            top.shapes(layout.layer(*LAYERS[name])).insert(pya.Box(x, y, x + round(size * 1000), y + round(size * 1000)))


def stack(x1, y1, x2, y2, low, high):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        shape(level, x1, y1, x2, y2)
    for level in levels[:-1]:
        via_array(VIAS[level], x1, y1, x2, y2)


def hbar(level, x1, x2, y, width=BAR):
    shape(level, x1, y - width / 2, x2, y + width / 2)


def vbar(level, x, y1, y2, width=STUB):
    shape(level, x - width / 2, y1, x + width / 2, y2)


def tap(x, y, width=BAR):
    """A Metal4 stub meets the Metal3 bar below it."""
    via_array("v3", x - STUB / 2, y - width / 2, x + STUB / 2, y + width / 2)


def label(net, level, x, y):
    pin = layout.layer(PIN_LAYERS[level], 2)
    top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(pya.DText(net, x, y))


def pcell(name, params, x, y, rotation=pya.DTrans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))


# KIT NPN CELL
kit = pya.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def bipolar(x, y, toward, flipped=False):
    """The kit's npn13G2 with narrow stacks to Metal4; the emitter leaves on Metal2 toward x + toward.

    The stacks keep their Metal2 clear of the kit's emitter plate, since every overlap there
    is collector or base capacitance on a 60 GHz node. A flipped cell has its collector below."""
    turn = -1 if flipped else 1
    top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(pya.DTrans.M0 if flipped else pya.DTrans.R0, x, y)))
    shape("m1", x - 0.3, y + turn * 1.01, x + 0.3, y + turn * 1.5)
    stack(x - 0.3, y + turn * 1.5, x + 0.3, y + turn * 2.4, "m1", "m4")
    shape("m1", x - 0.3, y - turn * 1.6, x + 0.3, y - turn * 1.02)
    stack(x - 0.3, y - turn * 2.5, x + 0.3, y - turn * 1.6, "m1", "m4")
    ex = x + toward
    shape("m2", x + math.copysign(0.9, toward), y - 0.45, ex + math.copysign(STUB / 2, toward), y + 0.45)
    stack(ex - STUB / 2, y - 0.45, ex + STUB / 2, y + 0.45, "m2", "m4")
    return {"c": (x, y + turn * 2.4), "b": (x, y - turn * 2.5), "e": ex}


def inward(x):
    return EMITTER_OFFSET if x < 0 else -EMITTER_OFFSET


# CHANNELS
# The bars of each differential pair swap levels at x = 0, so each net runs half its length on
# each level and the left half of the cell mirrors the right half with p and n exchanged.
QUAD_LOW = 12.5
QUAD_HIGH = QUAD_LOW + QUAD_PITCH
PAIRS = [  # net on the upper level left of x = 0, its partner, upper and lower level
    ("mix_n", "mix_p", QUAD_LOW - 2.6, QUAD_LOW - 5.3),
    ("qe_p", "qe_n", 5.7, 3.0),
    ("gn", "gp", -3.3, -6.3),
    ("ge1", "ge3", -8.6, -11.6),
    ("ge2", "ge4", -12.6, -15.6),
]
CROSS_OUTER, CROSS_INNER = 1.3, 0.45  # Metal4 jogs of the two nets at each crossover
LEVELS = {}
for upper, lower, high, low in PAIRS:
    LEVELS[upper] = (high, low)
    LEVELS[lower] = (low, high)
taps = {net: [] for net in LEVELS}


def level(net, x):
    return LEVELS[net][0 if x < 0 else 1]


# GM PAIR
# Units of QG1 to QG4 in one common-centroid row, mirrored across x = 0 with p and n exchanged.
# The two middle units turn their emitters outward, which leaves x = 0 to the crossovers.
GM_Y = 0.0
for i, device in enumerate(GM_ORDER):
    x = (i - 7.5) * NPN_PITCH
    pins = bipolar(x, GM_Y, -inward(x) if abs(x) < NPN_PITCH else inward(x))
    collector, base = ("qe_p", "gp") if device in (1, 2) else ("qe_n", "gn")
    emitter = f"ge{device}"
    vbar("m4", x, pins["c"][1], level(collector, x) + BAR / 2)
    vbar("m4", x, level(base, x) - BAR / 2, pins["b"][1])
    vbar("m4", pins["e"], level(emitter, pins["e"]) - BAR / 2, GM_Y)
    taps[collector].append(x)
    taps[base].append(x)
    taps[emitter].append(pins["e"])

# DEGENERATION
# Two rows of two drawn along x, each side's pair on a diagonal. The ge contacts face outward
# and the tail contacts face each other across x = 0, where one stub a side takes both rows.
RSIL_WIDTH = float(RSIL_DEGENERATION["w"].rstrip("u"))
RSIL_LENGTH = float(RSIL_DEGENERATION["l"].rstrip("u"))
RSIL_OUTER = 9.5
RSIL_ROWS = [-19.2, -22.6]  # lower edges of the bodies
RSIL_JOG = 1.3              # the lower row's ge stubs pass outside the upper row's contacts
TAIL_TOP = -27.1
for row, (y, devices) in enumerate(zip(RSIL_ROWS, RSIL_ORDER)):
    for sign, device in zip((-1, 1), devices):
        if sign < 0:
            pcell("rsil", RSIL_DEGENERATION, -RSIL_OUTER, y + RSIL_WIDTH, pya.DTrans.R270)
        else:
            pcell("rsil", RSIL_DEGENERATION, RSIL_OUTER, y, pya.DTrans.R90)
        outer = sign * RSIL_OUTER
        inner = sign * (RSIL_OUTER - RSIL_LENGTH)
        stack(outer + sign * 0.07, y + 0.02, outer + sign * 0.7, y + RSIL_WIDTH - 0.02, "m1", "m4")
        stack(inner - sign * 0.07, y + 0.02, inner - sign * 0.7, y + RSIL_WIDTH - 0.02, "m1", "m4")
        net = f"ge{device}"
        if row == 0:
            stub = outer + sign * 0.385
            vbar("m4", stub, y + 0.02, level(net, stub) + BAR / 2)
        else:
            stub = outer + sign * RSIL_JOG
            hbar("m3", outer + sign * 0.07, stub + sign * STUB / 2, y + RSIL_WIDTH / 2)
            tap(stub, y + RSIL_WIDTH / 2)
            vbar("m4", stub, y + RSIL_WIDTH / 2 - BAR / 2, level(net, stub) + BAR / 2)
        taps[net].append(stub)

# TAIL
# Each row's collectors meet a bar above it, and its bases and emitters two bars below it.
# Spines at both ends join the rows.
TAIL_Y = [TAIL_TOP - TAIL_PITCH * (TAIL_ROWS - 1 - row) for row in range(TAIL_ROWS)]
TAIL_BARS = {"tail": 2.9, "vb_tail": -4.05, "sense_tail": -3.1}
SPINES = {"tail": 34.2, "vb_tail": 35.4, "sense_tail": 36.6}
for y in TAIL_Y:
    for j in range(TAIL_COLUMNS):
        x = (j - 4.5) * NPN_PITCH
        pins = bipolar(x, y, inward(x))
        for net, stub, start in (("tail", x, pins["c"][1]), ("vb_tail", x, pins["b"][1]), ("sense_tail", pins["e"], y)):
            level_y = y + TAIL_BARS[net]
            vbar("m4", stub, start, level_y + math.copysign(TAIL_BAR / 2, level_y - start))
            tap(stub, level_y, TAIL_BAR)
for net, x in SPINES.items():
    levels = [y + TAIL_BARS[net] for y in TAIL_Y]
    for level_y in levels:
        hbar("m3", -x - STUB / 2, x + STUB / 2, level_y, TAIL_BAR)
        tap(-x, level_y, TAIL_BAR)
        tap(x, level_y, TAIL_BAR)
    vbar("m4", -x, min(levels) - TAIL_BAR / 2, max(levels) + TAIL_BAR / 2)
    vbar("m4", x, min(levels) - TAIL_BAR / 2, max(levels) + TAIL_BAR / 2)
for sign in (-1, 1):
    x = sign * (RSIL_OUTER - RSIL_LENGTH - 0.385)
    level_y = TAIL_Y[-1] + TAIL_BARS["tail"]
    vbar("m4", x, level_y - TAIL_BAR / 2, RSIL_ROWS[0] + RSIL_WIDTH - 0.02)
    tap(x, level_y, TAIL_BAR)

# TAIL DRAIN
# Right of the spines; its top meets the second row's tail bar, carried across the spines on Metal3.
DRAIN_X = 42.0
DRAIN_LEVEL = TAIL_Y[1] + TAIL_BARS["tail"]
DRAIN_Y = DRAIN_LEVEL - 18.465
pcell("rppd", RPPD_DRAIN, DRAIN_X - 0.25, DRAIN_Y)
stack(DRAIN_X - 0.23, DRAIN_Y + 18.13, DRAIN_X + 0.23, DRAIN_Y + 18.8, "m1", "m3")
hbar("m3", SPINES["tail"], DRAIN_X + 0.23, DRAIN_LEVEL, TAIL_BAR)

# SENSE SEGMENTS
SENSE_Y = TAIL_Y[0] - 8.3
RING_BOTTOM = SENSE_Y - 2.2
for j in range(TAIL_COLUMNS):
    x = (j - 4.5) * NPN_PITCH - inward((j - 4.5) * NPN_PITCH)  # between the stubs of the lowest row
    level_y = TAIL_Y[0] + TAIL_BARS["sense_tail"]
    pcell("rppd", RPPD_SENSE, x - 1.0, SENSE_Y)
    stack(x - 0.98, SENSE_Y + 2.73, x + 0.98, SENSE_Y + 3.4, "m1", "m4")
    vbar("m4", x, SENSE_Y + 3.0, level_y + TAIL_BAR / 2)
    tap(x, level_y, TAIL_BAR)
    shape("m1", x - 0.98, RING_BOTTOM + 0.5, x + 0.98, SENSE_Y - 0.13)

# SWITCHING QUAD
# Cross-quad: each IF output's pair sits on a diagonal, each qe pair in a column and each LO
# line's pair in a row. The lower row is flipped, so both rows turn their bases to the LO lines
# between them. The emitters leave outward and the devices of a column share one stub, so the
# IF stubs rise between the columns, away from them.
QUAD = [  # device, column, row, emitter, base, collector
    ("QQ1", -1, QUAD_HIGH, "qe_p", "lob_p", "mix_p"),
    ("QQ4", 1, QUAD_HIGH, "qe_n", "lob_p", "mix_n"),
    ("QQ2", -1, QUAD_LOW, "qe_p", "lob_n", "mix_n"),
    ("QQ3", 1, QUAD_LOW, "qe_n", "lob_n", "mix_p"),
]
LO_LINES = {"lob_p": QUAD_HIGH - 2.05, "lob_n": QUAD_LOW + 2.05}
FEED_X = {"lob_p": -10.25, "lob_n": 10.25}
LO_REACH = QUAD_X + EMITTER_OFFSET + STUB / 2 + 0.3  # each LO line crosses all four stubs
MIX_X = QUAD_X - EMITTER_OFFSET
LOAD_X = 5.0
LOAD_Y = 25.5
for device, column, y, emitter, base, collector in QUAD:
    x = column * QUAD_X
    flipped = y == QUAD_LOW
    pins = bipolar(x, y, column * EMITTER_OFFSET, flipped)
    vbar("m4", pins["e"], level(emitter, pins["e"]) - BAR / 2, y)
    taps[emitter].append(pins["e"])
    pad = y + (2.05 if flipped else -2.05)
    if abs(pad - LO_LINES[base]) > 1e-6:
        vbar("m4", x, pad, LO_LINES[base])
        tap(x, LO_LINES[base], LO_LINE)
    if flipped:
        vbar("m4", x, level(collector, x) - BAR / 2, pins["c"][1])
        taps[collector].append(x)
    else:
        vbar("m4", x, pins["c"][1], LOAD_Y - 0.5)
for net, y in LO_LINES.items():
    feed = FEED_X[net]
    hbar("m3", feed + math.copysign(0.3, feed), -math.copysign(LO_REACH, feed), y, LO_LINE)

# the lower row's IF pair meets its stubs through the channel crossover below it
for net, x in (("mix_p", -MIX_X), ("mix_n", MIX_X)):
    vbar("m4", x, level(net, x) - BAR / 2, LOAD_Y - 0.5)
    taps[net].append(x)

# QUAD BASE FEEDS
# Each LO line meets its feed at its outer end, and the feeds' upper ends share the vb_quad bar.
VB_QUAD_Y, VB_BLEED_Y = 22.5, 23.7
for net, x in FEED_X.items():
    y = LO_LINES[net] + 0.15
    pcell("rppd", RPPD_QUAD, x - 0.25, y)
    stack(x - 0.23, LO_LINES[net] - LO_LINE / 2, x + 0.23, y - 0.13, "m1", "m3")
    stack(x - 0.23, y + 3.63, x + 0.23, y + 4.3, "m1", "m4")
    vbar("m4", x, y + 3.63, VB_QUAD_Y + BAR / 2, 0.46)
    via_array("v3", x - 0.23, VB_QUAD_Y - BAR / 2, x + 0.23, VB_QUAD_Y + BAR / 2)
hbar("m3", -10.48, 10.48, VB_QUAD_Y)

# BLEED SOURCES AND THEIR SENSE SEGMENTS
BLEED_Y, VDD_Y = 11.0, LOAD_Y + 7.2
for sign, sense_net in ((-1, "qe_p"), (1, "qe_n")):
    left = -43.5 if sign < 0 else 15.6
    pcell("pmosHV", PMOS_BLEED, left, BLEED_Y)
    pcell("ntap1", {"w": "27.9u", "l": "1u"}, left, BLEED_Y - 2.0)
    shape("nwell", left - 0.62, BLEED_Y - 2.24, left + 28.52, BLEED_Y + 6.2)
    shape("tgo", left - 0.62, BLEED_Y - 0.62, left + 28.52, BLEED_Y + 6.2)

    # Sources sit on the even fingers and drains on the odd ones. The PCell leaves its gates
    # apart, so a poly bar with contacts joins them beyond the drain ends.
    for k in range(21):
        x = left + 0.15 + 1.38 * k
        low = BLEED_Y + (0.4 if k % 2 else 3.4)
        shape("m1", x - 0.155, low, x + 0.155, low + 1.2)
        via_array("v1", x - 0.155, low, x + 0.155, low + 1.2)
        if k % 2 == 0:
            shape("m1", x - 0.08, BLEED_Y - 1.5, x + 0.08, BLEED_Y + 0.1)
    for k in range(20):
        x = left + 0.84 + 1.38 * k
        shape("cont", x - 0.08, BLEED_Y + 5.35, x + 0.08, BLEED_Y + 5.51)
    shape("gatpoly", left + 0.34, BLEED_Y + 5.18, left + 1.34 + 1.38 * 19, BLEED_Y + 5.68)
    shape("m1", left + 0.3, BLEED_Y + 5.25, left + 27.6, BLEED_Y + 5.75)
    shape("m2", left + 1.375, BLEED_Y + 0.4, left + 26.525, BLEED_Y + 1.6)
    shape("m2", left - 0.005, BLEED_Y + 3.4, left + 27.905, BLEED_Y + 4.6)

    gate = sign * 30.0
    stack(gate - 0.5, BLEED_Y + 5.25, gate + 0.5, BLEED_Y + 5.75, "m1", "m4")
    vbar("m4", gate, BLEED_Y + 5.25, VB_BLEED_Y + BAR / 2)
    tap(gate, VB_BLEED_Y)
    supply = sign * 40.0
    stack(supply - 0.5, BLEED_Y + 3.4, supply + 0.5, BLEED_Y + 4.6, "m2", "m4")
    vbar("m4", supply, BLEED_Y + 3.4, VDD_Y + 0.5)
    tap(supply, VDD_Y)

    sense = sign * 12.6
    pcell("rppd", RPPD_SENSE, sense - 1.0, BLEED_Y - 1.0)
    stack(sense - 0.98, BLEED_Y + 1.73, sense + 0.98, BLEED_Y + 2.4, "m1", "m2")
    shape("m2", left + (26.0 if sign < 0 else 1.5), BLEED_Y + 1.0, sense + sign * 0.98, BLEED_Y + 2.4)
    stack(sense - 0.98, BLEED_Y - 1.8, sense + 0.98, BLEED_Y - 1.13, "m1", "m4")
    vbar("m4", sense, level(sense_net, sense) - BAR / 2, BLEED_Y - 1.13)
    taps[sense_net].append(sense)
hbar("m3", -30.3, 30.3, VB_BLEED_Y)

# LOADS AND IF FILTER
# Each load's contact takes its upper-row collector and its stub from the lower row.
RING_TOP = LOAD_Y + 30.0
for sign in (-1, 1):
    pcell("rppd", RPPD_LOAD, sign * LOAD_X - 3.0, LOAD_Y)
    stack(sign * (MIX_X - STUB / 2), LOAD_Y - 0.8, sign * (QUAD_X + 0.3), LOAD_Y - 0.13, "m1", "m4")
    stack(sign * LOAD_X - 2.98, LOAD_Y + 7.43, sign * LOAD_X + 2.98, LOAD_Y + 8.1, "m1", "m3")

    # the top plate comes down through TopVia1 beside the load, clear of the bottom plate
    pcell("cmim", CMIM_FILTER, -41.0 if sign < 0 else 12.0, LOAD_Y - 1.0)
    drop = sign * 9.9
    shape("tm1", sign * 13.0, LOAD_Y - 0.8, sign * 9.0, LOAD_Y + 0.84)
    stack(drop - 0.5, LOAD_Y - 0.4, drop + 0.5, LOAD_Y + 0.6, "m4", "tm1")
    shape("m4", drop, LOAD_Y - 0.4, sign * (QUAD_X + 0.3), LOAD_Y + 0.6)

    # bottom plate to the ring
    shape("m5", sign * 30.0, RING_TOP - 2.0, sign * 24.0, RING_TOP + 1.0)
    stack(sign * 30.0, RING_TOP, sign * 24.0, RING_TOP + 1.0, "m1", "m5")
hbar("m3", -40.5, 40.5, VDD_Y, 1.0)

# RF COUPLING, TERMINATION AND ITS DECOUPLING
RF_TRACK = 63.1
VB_RF_Y = RING_BOTTOM - 1.8
for sign, net in ((-1, "gp"), (1, "gn")):
    pcell("cmim", CMIM_RF, -59.4 if sign < 0 else 39.4, -32.4)
    drop = sign * 51.0
    shape("tm1", sign * 52.0, -13.5, sign * 50.0, -9.9)
    stack(drop - 0.5, -11.2, drop + 0.5, -10.2, "m4", "tm1")
    vbar("m4", drop, -11.2, level(net, drop) + BAR / 2)
    taps[net].append(drop)

    pcell("rppd", RPPD_TERMINATION, -59.5 if sign < 0 else 49.5, -10.0)
    stack(drop - 0.9, -9.12, drop + 0.9, -8.5, "m1", "m4")
    feed = sign * 58.0
    stack(feed - 0.9, -10.8, feed + 0.9, -10.13, "m1", "m4")
    shape("m4", feed, -10.8, sign * (RF_TRACK + STUB / 2), -10.13)
    vbar("m4", sign * RF_TRACK, VB_RF_Y - BAR / 2, -10.13)
    stack(sign * RF_TRACK - STUB / 2, VB_RF_Y - BAR / 2, sign * RF_TRACK + STUB / 2, VB_RF_Y + BAR / 2, "m4", "m5")
hbar("m5", -RF_TRACK - STUB / 2, RF_TRACK + STUB / 2, VB_RF_Y)

# vb_rf decoupling
# The capacitor sits under the gp coupling capacitor. Its plates are copied under the gn one,
# without the MIM, so that both RF lines see the same vb_rf and vss plates beside them.
DECAP_Y = RING_BOTTOM + 3.6
for sign in (-1, 1):
    if sign < 0:
        pcell("cmim", CMIM_RF, -59.4, DECAP_Y)
    else:
        shape("m5", 38.8, DECAP_Y - 0.6, 60.0, DECAP_Y + 20.6)
        shape("tm1", 39.95, DECAP_Y + 0.55, 58.85, DECAP_Y + 19.45)
    shape("tm1", sign * 58.0, DECAP_Y + 8.9, sign * (RF_TRACK + 0.9), DECAP_Y + 10.54)
    stack(sign * RF_TRACK - STUB / 2 - 0.2, DECAP_Y + 9.2, sign * RF_TRACK + STUB / 2 + 0.2, DECAP_Y + 10.2, "m4", "tm1")
    shape("m5", sign * 56.0, RING_BOTTOM, sign * 44.0, DECAP_Y)
    stack(sign * 56.0, RING_BOTTOM, sign * 44.0, RING_BOTTOM + 1.0, "m1", "m5")

# SUBSTRATE TIES
pcell("ptap1", {"w": "132u", "l": "1u"}, -66.0, RING_BOTTOM)
pcell("ptap1", {"w": "132u", "l": "1u"}, -66.0, RING_TOP)
length = f"{RING_TOP - RING_BOTTOM - 1.8:.2f}u"  # the side strips keep clear of the others' contacts
pcell("ptap1", {"w": "1u", "l": length}, -66.0, RING_BOTTOM + 1.4)
pcell("ptap1", {"w": "1u", "l": length}, 65.0, RING_BOTTOM + 1.4)
for x in (-66.0, 65.0):
    shape("m1", x + 0.08, RING_BOTTOM + 0.08, x + 0.92, RING_TOP + 0.92)
for y in (RING_BOTTOM, RING_TOP):
    shape("m1", -65.92, y + 0.08, 65.92, y + 0.92)
shape("m1", DRAIN_X - 0.23, RING_BOTTOM + 0.5, DRAIN_X + 0.23, DRAIN_Y - 0.13)

# CHANNEL BARS
# At each crossover the net from the upper level takes the outer jogs and a run two thirds up,
# its partner the inner jogs and a run one third up, so both have the same lengths and vias.
for upper, lower, high, low in PAIRS:
    step = (high - low) / 3
    for net, jog, run in ((upper, CROSS_OUTER, low + 2 * step), (lower, CROSS_INNER, low + step)):
        left, right = LEVELS[net]
        hbar("m3", min(taps[net]) - STUB / 2, -jog + STUB / 2, left)
        hbar("m3", jog - STUB / 2, max(taps[net]) + STUB / 2, right)
        hbar("m3", -jog - STUB / 2, jog + STUB / 2, run)
        vbar("m4", -jog, min(left, run) - BAR / 2, max(left, run) + BAR / 2)
        vbar("m4", jog, min(right, run) - BAR / 2, max(right, run) + BAR / 2)
        for x, y in ((-jog, left), (-jog, run), (jog, run), (jog, right)):
            tap(x, y)
        for x in sorted(set(taps[net])):
            tap(x, level(net, x))

# LABELS
label("vdd", "m3", 0.0, VDD_Y)
label("vss", "m1", 0.0, RING_BOTTOM + 0.5)
label("rf_p", "m5", -49.4, -22.4)
label("rf_n", "m5", 49.4, -22.4)
label("lob_p", "m3", -8.0, LO_LINES["lob_p"])
label("lob_n", "m3", 8.0, LO_LINES["lob_n"])
label("vb_tail", "m4", -SPINES["vb_tail"], TAIL_Y[1])
label("vb_rf", "m4", -RF_TRACK, -30.0)
label("vb_quad", "m3", 0.0, VB_QUAD_Y)
label("vb_bleed", "m3", 0.0, VB_BLEED_Y)
label("sense_tail", "m4", -SPINES["sense_tail"], TAIL_Y[1])
label("tail", "m4", -SPINES["tail"], TAIL_Y[1])
label("bleed_p", "m2", -20.0, BLEED_Y + 1.0)
label("bleed_n", "m2", 20.0, BLEED_Y + 1.0)
for net in LEVELS:
    label(net, "m3", min(taps[net]) + 0.5, LEVELS[net][0])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/amrel_core.gds")
