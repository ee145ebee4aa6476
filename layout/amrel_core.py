import math
import os

import pya

# SIZES (um)
NPN_PITCH = 6.6      # merged substrate rings upset the deck, so the kit cells keep apart
QUAD_X = 3.8
QUAD_PITCH = 7.45    # pSD rings of stacked cells must clear 0.31
TAIL_PITCH = 7.7
EMITTER_OFFSET = 2.2
STUB = 0.6           # vertical Metal4 stubs
BAR = 0.6            # horizontal Metal3 bars
TAIL_BAR = 0.5
GM_ORDER = [1, 3, 2, 4, 4, 2, 3, 1, 3, 1, 4, 2, 2, 4, 1, 3]
RSIL_ORDER = [1, 2, 4, 3]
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


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# KIT NPN CELL
kit = pya.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def bipolar(x, y, toward):
    """The kit's npn13G2 with narrow stacks to Metal4; the emitter leaves on Metal2 toward x + toward.

    The stacks keep their Metal2 clear of the kit's emitter plate, since every overlap there
    is collector or base capacitance on a 60 GHz node."""
    top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(x, y)))
    shape("m1", x - 0.3, y + 1.01, x + 0.3, y + 1.5)
    stack(x - 0.3, y + 1.5, x + 0.3, y + 2.4, "m1", "m4")
    shape("m1", x - 0.3, y - 1.6, x + 0.3, y - 1.02)
    stack(x - 0.3, y - 2.5, x + 0.3, y - 1.6, "m1", "m4")
    ex = x + toward
    shape("m2", x + math.copysign(0.9, toward), y - 0.45, ex + math.copysign(STUB / 2, toward), y + 0.45)
    stack(ex - STUB / 2, y - 0.45, ex + STUB / 2, y + 0.45, "m2", "m4")
    return {"c": (x, y + 2.4), "b": (x, y - 2.5), "e": ex}


def inward(x):
    return EMITTER_OFFSET if x < 0 else -EMITTER_OFFSET


# GM PAIR
# Units of QG1 to QG4 in one common-centroid row, mirrored across x = 0 with p and n exchanged
GM_Y = 0.0
GM_BARS = {"qe_p": 3.0, "qe_n": 6.6, "gn": -3.3, "gp": -6.3, "ge1": -8.6, "ge2": -9.7, "ge3": -10.8, "ge4": -11.9}
taps = {net: [] for net in GM_BARS}
for i, device in enumerate(GM_ORDER):
    x = (i - 7.5) * NPN_PITCH
    pins = bipolar(x, GM_Y, inward(x))
    collector, base = ("qe_p", "gp") if device in (1, 2) else ("qe_n", "gn")
    emitter = f"ge{device}"
    vbar("m4", x, pins["c"][1], GM_BARS[collector] + BAR / 2)
    vbar("m4", x, GM_BARS[base] - BAR / 2, pins["b"][1])
    vbar("m4", pins["e"], GM_BARS[emitter] - BAR / 2, GM_Y)
    taps[collector].append(x)
    taps[base].append(x)
    taps[emitter].append(pins["e"])

# DEGENERATION
RSIL_X = [-12.1, -5.5, 5.5, 12.1]
RSIL_Y = -21.1
for x, device in zip(RSIL_X, RSIL_ORDER):
    pcell("rsil", RSIL_DEGENERATION, x - 1.0, RSIL_Y)
    stack(x - 0.98, RSIL_Y + 7.97, x + 0.98, RSIL_Y + 8.6, "m1", "m4")
    vbar("m4", x, RSIL_Y + 8.0, GM_BARS[f"ge{device}"] + BAR / 2)
    taps[f"ge{device}"].append(x)
    stack(x - 0.98, RSIL_Y - 0.7, x + 0.98, RSIL_Y - 0.07, "m1", "m4")

# TAIL
# Each row's collectors meet a bar above it, and its bases and emitters two bars below it.
# Spines at both ends join the rows.
TAIL_Y = [RSIL_Y - 4.8 - TAIL_PITCH * (TAIL_ROWS - 1 - row) for row in range(TAIL_ROWS)]
TAIL_BARS = {"tail": 2.9, "vb_tail": -4.05, "sense_tail": -3.1}
SPINES = {"tail": 34.2, "vb_tail": 35.4, "sense_tail": 36.6}
for y in TAIL_Y:
    for j in range(TAIL_COLUMNS):
        x = (j - 4.5) * NPN_PITCH
        pins = bipolar(x, y, inward(x))
        for net, stub, start in (("tail", x, pins["c"][1]), ("vb_tail", x, pins["b"][1]), ("sense_tail", pins["e"], y)):
            level = y + TAIL_BARS[net]
            vbar("m4", stub, start, level + math.copysign(TAIL_BAR / 2, level - start))
            tap(stub, level, TAIL_BAR)
for net, x in SPINES.items():
    levels = [y + TAIL_BARS[net] for y in TAIL_Y]
    for level in levels:
        hbar("m3", -x - STUB / 2, x + STUB / 2, level, TAIL_BAR)
        tap(-x, level, TAIL_BAR)
        tap(x, level, TAIL_BAR)
    vbar("m4", -x, min(levels) - TAIL_BAR / 2, max(levels) + TAIL_BAR / 2)
    vbar("m4", x, min(levels) - TAIL_BAR / 2, max(levels) + TAIL_BAR / 2)
for x in RSIL_X:
    level = TAIL_Y[-1] + TAIL_BARS["tail"]
    vbar("m4", x, level - TAIL_BAR / 2, RSIL_Y - 0.07)
    tap(x, level, TAIL_BAR)

# TAIL DRAIN
# Right of the spines; its top crosses them on Metal5 to the tail spine.
DRAIN_X, DRAIN_Y = 42.0, -57.0
pcell("rppd", RPPD_DRAIN, DRAIN_X - 0.25, DRAIN_Y)
stack(DRAIN_X - 0.23, DRAIN_Y + 18.13, DRAIN_X + 0.23, DRAIN_Y + 18.8, "m1", "m5")
shape("m5", SPINES["tail"] - STUB / 2, DRAIN_Y + 18.13, DRAIN_X + 0.23, DRAIN_Y + 18.8)
via_array("v4", SPINES["tail"] - STUB / 2, DRAIN_Y + 18.13, SPINES["tail"] + STUB / 2, DRAIN_Y + 18.8)

# SENSE SEGMENTS
SENSE_Y = TAIL_Y[0] - 8.3
RING_BOTTOM = SENSE_Y - 2.2
for j in range(TAIL_COLUMNS):
    x = (j - 4.5) * NPN_PITCH - inward((j - 4.5) * NPN_PITCH)  # between the stubs of the lowest row
    level = TAIL_Y[0] + TAIL_BARS["sense_tail"]
    pcell("rppd", RPPD_SENSE, x - 1.0, SENSE_Y)
    stack(x - 0.98, SENSE_Y + 2.73, x + 0.98, SENSE_Y + 3.4, "m1", "m4")
    vbar("m4", x, SENSE_Y + 3.0, level + TAIL_BAR / 2)
    tap(x, level, TAIL_BAR)
    shape("m1", x - 0.98, RING_BOTTOM + 0.5, x + 0.98, SENSE_Y - 0.13)

# SWITCHING QUAD
# Cross-quad: each pair sharing an emitter sits on a diagonal, the bases of a column
# share an LO line, and the collectors of a row share a load.
QUAD_LOW = 10.0
QUAD_HIGH = QUAD_LOW + QUAD_PITCH
LO_TRACKS = {"lob_p": -8.0, "lob_n": 8.0}
QUAD = [  # device, x, y, emitter, base, emitter stub offset
    ("QQ1", -QUAD_X, QUAD_HIGH, "qe_p", "lob_p", EMITTER_OFFSET),
    ("QQ3", QUAD_X, QUAD_HIGH, "qe_n", "lob_n", -EMITTER_OFFSET),
    ("QQ4", -QUAD_X, QUAD_LOW, "qe_n", "lob_p", -EMITTER_OFFSET),
    ("QQ2", QUAD_X, QUAD_LOW, "qe_p", "lob_n", EMITTER_OFFSET),
]
for device, x, y, emitter, base, offset in QUAD:
    pins = bipolar(x, y, offset)
    vbar("m4", pins["e"], GM_BARS[emitter] - BAR / 2, y)
    taps[emitter].append(pins["e"])
    track = LO_TRACKS[base]
    shape("m3", x, y - 2.5, track + math.copysign(STUB / 2, track - x), y - 1.6)
    via_array("v3", track - STUB / 2, y - 2.5, track + STUB / 2, y - 1.6)
for y in (QUAD_LOW, QUAD_HIGH):
    shape("m3", -QUAD_X - 0.3, y + 1.5, QUAD_X + 0.3, y + 2.4)
for x in LO_TRACKS.values():
    vbar("m4", x, QUAD_LOW - 2.5, QUAD_HIGH - 1.6)

# QUAD BASE FEEDS
VB_QUAD_Y, VB_BLEED_Y = 21.0, 22.2
for x, net in ((-10.25, "lob_p"), (10.25, "lob_n")):
    pcell("rppd", RPPD_QUAD, x - 0.25, 10.5)
    stack(x - 0.23, 9.7, x + 0.23, 10.37, "m1", "m4")
    shape("m4", x, 9.7, LO_TRACKS[net], 10.37)
    stack(x - 0.23, 14.13, x + 0.23, 14.8, "m1", "m4")
    vbar("m4", x, 14.13, VB_QUAD_Y + BAR / 2, 0.46)
    via_array("v3", x - 0.23, VB_QUAD_Y - BAR / 2, x + 0.23, VB_QUAD_Y + BAR / 2)
hbar("m3", -10.48, 10.48, VB_QUAD_Y)

# BLEED SOURCES AND THEIR SENSE SEGMENTS
BLEED_Y, VDD_Y = 11.0, 31.2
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
    vbar("m4", sense, GM_BARS[sense_net] - BAR / 2, BLEED_Y - 1.13)
    taps[sense_net].append(sense)
hbar("m3", -30.3, 30.3, VB_BLEED_Y)

# LOADS AND IF FILTER
LOAD_Y = 24.0
MIX_STUBS = {"mix_p": -6.0, "mix_n": 6.0}
hbar("m3", MIX_STUBS["mix_p"] - STUB / 2, QUAD_X, QUAD_HIGH + 1.95, 0.9)
tap(MIX_STUBS["mix_p"], QUAD_HIGH + 1.95, 0.9)
vbar("m4", MIX_STUBS["mix_p"], QUAD_HIGH + 1.5, LOAD_Y - 0.8)
tap(0.0, QUAD_LOW + 1.95, 0.9)
vbar("m4", 0.0, QUAD_LOW + 1.5, 22.9)
shape("m4", -STUB / 2, 22.3, MIX_STUBS["mix_n"] + STUB / 2, 22.9)
vbar("m4", MIX_STUBS["mix_n"], 22.3, LOAD_Y - 0.8)
for sign, stub in ((-1, MIX_STUBS["mix_p"]), (1, MIX_STUBS["mix_n"])):
    pcell("rppd", RPPD_LOAD, sign * 6.0 - 3.0, LOAD_Y)
    stack(stub - 0.9, LOAD_Y - 0.8, stub + 0.9, LOAD_Y - 0.13, "m1", "m4")
    stack(sign * 6.0 - 2.98, LOAD_Y + 7.43, sign * 6.0 + 2.98, LOAD_Y + 8.1, "m1", "m3")

    # the top plate comes down through TopVia1 beside the load, clear of the bottom plate
    pcell("cmim", CMIM_FILTER, -41.0 if sign < 0 else 12.0, 23.0)
    drop = sign * 9.9
    shape("tm1", sign * 13.0, 23.2, sign * 9.0, 24.84)
    stack(drop - 0.5, 23.6, drop + 0.5, 24.6, "m4", "tm1")
    shape("m4", drop, 23.6, stub + sign * 0.9, 24.6)

    # bottom plate to the ring
    shape("m5", sign * 30.0, 52.0, sign * 24.0, 55.0)
    stack(sign * 30.0, 54.0, sign * 24.0, 55.0, "m1", "m5")
hbar("m3", -40.5, 40.5, VDD_Y, 1.0)

# RF COUPLING, TERMINATION AND ITS DECOUPLING
RF_TRACK = 63.1
VB_RF_Y = RING_BOTTOM - 1.8
for sign, net in ((-1, "gp"), (1, "gn")):
    pcell("cmim", CMIM_RF, -59.4 if sign < 0 else 39.4, -32.4)
    drop = sign * 51.0
    shape("tm1", sign * 52.0, -13.5, sign * 50.0, -9.9)
    stack(drop - 0.5, -11.2, drop + 0.5, -10.2, "m4", "tm1")
    vbar("m4", drop, -11.2, GM_BARS[net] + BAR / 2)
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
pcell("cmim", CMIM_RF, -59.4, -55.9)
shape("tm1", -58.0, -47.0, -RF_TRACK - 0.9, -45.36)
stack(-RF_TRACK - STUB / 2 - 0.2, -46.7, -RF_TRACK + STUB / 2 + 0.2, -45.7, "m4", "tm1")
shape("m5", -56.0, RING_BOTTOM, -44.0, -56.0)
stack(-56.0, RING_BOTTOM, -44.0, RING_BOTTOM + 1.0, "m1", "m5")

# SUBSTRATE TIES
RING_TOP = 54.0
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

# GM CHANNEL BARS
for net, xs in taps.items():
    hbar("m3", min(xs) - STUB / 2, max(xs) + STUB / 2, GM_BARS[net])
    for x in xs:
        tap(x, GM_BARS[net])

# LABELS
label("vdd", "m3", 0.0, VDD_Y)
label("vss", "m1", 0.0, RING_BOTTOM + 0.5)
label("rf_p", "m5", -49.4, -22.4)
label("rf_n", "m5", 49.4, -22.4)
label("lob_p", "m4", LO_TRACKS["lob_p"], 11.0)
label("lob_n", "m4", LO_TRACKS["lob_n"], 11.0)
label("mix_p", "m3", -2.0, QUAD_HIGH + 1.95)
label("mix_n", "m4", 0.0, 19.5)
label("vb_tail", "m4", -SPINES["vb_tail"], TAIL_Y[1])
label("vb_rf", "m4", -RF_TRACK, -30.0)
label("vb_quad", "m3", 0.0, VB_QUAD_Y)
label("vb_bleed", "m3", 0.0, VB_BLEED_Y)
label("sense_tail", "m4", -SPINES["sense_tail"], TAIL_Y[1])
label("tail", "m4", -SPINES["tail"], TAIL_Y[1])
label("bleed_p", "m2", -20.0, BLEED_Y + 1.0)
label("bleed_n", "m2", 20.0, BLEED_Y + 1.0)
for net in GM_BARS:
    label(net, "m3", min(taps[net]) + 0.5, GM_BARS[net])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/amrel_core.gds")
