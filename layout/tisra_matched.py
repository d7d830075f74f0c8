#!/usr/bin/env python3
# ============================================================================
# tisra_matched.py : drawn core of the RC calibration macro
# ============================================================================
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
POLY, CONT, NWELL, PSD, EXTBLOCK = (5, 0), (6, 0), (31, 0), (14, 0), (111, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIA   = [None, (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT  = 25

PITCH  = 1.40     # resistor column pitch, SalBlock abutted
TRACK  = 0.45     # arc track pitch on Metal1
WIRE   = 0.20     # arc and riser width
PAD    = 0.40     # via landing on Metal2 and above
M1PAD  = 0.29     # via landing on Metal1

# ----------------------------------------------------------------------------
# Schematic values
# ----------------------------------------------------------------------------
BASE_L = 46.67
TAP_L  = [3.20, 3.25, 3.32, 3.39, 3.45, 3.52, 3.58, 3.65, 3.72, 3.80, 3.87,
          3.94, 4.02, 4.10, 4.18, 4.25, 4.33, 4.41, 4.50, 4.58, 4.67, 4.76,
          4.85, 4.94, 5.03, 5.13, 5.22, 5.33, 5.43, 5.53, 5.63]
UNIT_L = [BASE_L] * 4 + TAP_L

# half arrays: cap end, drive end, NMOS and PMOS gate prefix
ARRAY = {"A": ("P",        "DP",  "S",  "SB"),
         "B": ("REP_OUTP", "RDP", "RS", "RSB"),
         "C": ("REP_OUTN", "RDN", "RS", "RSB"),
         "D": ("N",        "DN",  "S",  "SB")}

# groups per row (base row first), each tap row odd so it leaves at the top
ROWS   = [4, 11, 11, 9]
LEFT_Q = 1        # first unit column of every row


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tisra_matched")
cell = top
pcells, labels, rails = {}, [], []


def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(level, x1, x2, y, width=WIRE):
    box(METAL[level], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(level, x, y1, y2, width=WIRE):
    box(METAL[level], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(level, text, x, y):
    labels.append((METAL[level][0], text, x, y))


def via_stack(x, y, low, high):
    for level in range(low, high + 1):
        size = M1PAD if level == 1 else PAD
        box(METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(low, high):
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(x, y)))


def um(value):
    return f"{value:.3f}u"


def xc(q):
    return q * PITCH + 0.5


# ----------------------------------------------------------------------------
# Resistor rows
# ----------------------------------------------------------------------------
# Unit k of the four half arrays sits in one group of four columns, in the
# order ABCD for even k and DCBA for odd k, and the strings snake through the
# rows. Every unit's in-end carries the tap of its own switch.
def resistor_row(groups, first, base, leftward, in_top):
    start = LEFT_Q + 4 * groups - 1 if leftward else LEFT_Q
    step = -1 if leftward else 1
    lengths = [UNIT_L[first + g] for g in range(groups)]
    body, top_l = base + 2.6, max(lengths)
    low = [body - 0.85 - TRACK * i for i in range(4)]
    high = [body + top_l + 0.85 + TRACK * i for i in range(4)]
    column, ends = {}, []

    for g, length in enumerate(lengths):
        for t, letter in enumerate("ABCD" if (first + g) % 2 == 0 else "DCBA"):
            q = start + step * (4 * g + t)
            column[first + g, letter] = q
            place("rppd", q * PITCH, body, w="1u", l=um(length))

    # dummies, shorted and tied to the substrate just outside the row
    for q, length, out in ((start - step, lengths[0], -step), (start + step * 4 * groups, lengths[-1], step)):
        place("rppd", q * PITCH, body, w="1u", l=um(length))
        vwire(1, xc(q), body - 0.28, body + length + 0.28, 0.3)
        tie = xc(q) + out * 1.6
        place("ptap1", tie - 0.39, body + length / 2 - 0.39, w="0.78u", l="0.78u")
        hwire(1, xc(q), tie, body + length / 2, 0.3)
    x1, x2 = sorted((start - step, start + step * 4 * groups))
    for layer in (PSD, EXTBLOCK):
        box(layer, x1 * PITCH - 0.18, body - 0.61, x2 * PITCH + 1.18, body + top_l + 0.61)

    def head(q, unit, top_side):
        return body + UNIT_L[unit] + 0.28 if top_side else body - 0.28

    # junction arcs, nested by distance
    for g in range(groups - 1):
        on_top = in_top != (g % 2 == 0)
        for letter in "ABCD":
            qa, qb = column[first + g, letter], column[first + g + 1, letter]
            y = (high if on_top else low)[(abs(qa - qb) - 1) // 2]
            vwire(1, xc(qa), head(qa, first + g, on_top), y)
            vwire(1, xc(qb), head(qb, first + g + 1, on_top), y)
            hwire(1, xc(qa), xc(qb), y)
            ends.append((qb, letter, first + g + 1, y))

    # in-ends of the first group and out-ends of the last
    for letter in "ABCD":
        q = column[first, letter]
        y = high[0] if in_top else low[0]
        vwire(1, xc(q), head(q, first, in_top), y)
        ends.append((q, letter, first, y))
        q = column[first + groups - 1, letter]
        vwire(1, xc(q), head(q, first + groups - 1, True), high[0])
    return column, ends, high, body + top_l + 2.6


# ----------------------------------------------------------------------------
# Tap switch rows
# ----------------------------------------------------------------------------
# One NMOS and one PMOS under each column, both with their drive-end side on
# the left strip and their tap side on the right strip.
TG_NMOS   = 2.10     # active bottom
TG_PMOS   = 4.25
TG_WELL   = 3.92
TG_HEIGHT = 9.60
TG_LAND   = 6.60     # tap landing on the right strip
TG_BUS    = {"DP": 2.50, "RDP": 3.10, "RDN": 3.70, "DN": 4.30}
SPINE     = {"VSS": -1.0, "VDDA": -1.8, "DP": 65.0, "RDP": 65.8, "RDN": 66.6, "DN": 67.4}


def gate_contact(x, y):
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def switch(q, base, letter):
    x = xc(q)
    place("nmos", x - 0.66, base + TG_NMOS, w="1.5u", l="0.13u", ng=1)
    place("pmos", x - 0.66, base + TG_PMOS, w="3u", l="0.13u", ng=1)
    for strip in (x - 0.51, x):
        box(METAL[1], strip - 0.13, base + TG_NMOS, strip + 0.13, base + TG_PMOS + 3.0)
    gate = x - 0.255
    gate_contact(gate, base + 1.75)
    gate_contact(gate, base + 7.60)
    box(POLY, x - 0.32, base + 1.80, x - 0.19, base + 2.00)
    box(POLY, x - 0.32, base + 7.35, x - 0.19, base + 7.55)
    bus = base + TG_BUS[ARRAY[letter][1]]
    box(VIA[1], x - 0.605, bus - 0.095, x - 0.415, bus + 0.095)
    via_stack(x, base + TG_LAND, 1, 3)


def switch_row(base, slots):
    left = SPINE["VDDA"] - 0.4
    right = max(xc(q) for q, _, _ in slots) + 1.2
    for q, letter, _ in slots:
        switch(q, base, letter)

    # gate pairs: DCO ends on Metal2, replica middle on Metal1
    groups = {}
    for q, letter, k in slots:
        groups.setdefault(k, {})[letter] = xc(q) - 0.255
    for k, gates in groups.items():
        for y, dco, rep in ((1.75, "S", "RS"), (7.60, "SB", "RSB")):
            hwire(1, gates["B"], gates["C"], base + y, 0.30)
            label(1, f"{rep}{k}", (gates["B"] + gates["C"]) / 2, base + y)
            hwire(2, gates["A"], gates["D"], base + y, 0.40)
            for x in (gates["A"], gates["D"]):
                box(VIA[1], x - 0.095, base + y - 0.095, x + 0.095, base + y + 0.095)
            label(2, f"{dco}{k}", (gates["A"] + gates["B"]) / 2, base + y)

    # wells, ties, drive-end buses and rails to the spines
    box(NWELL, left + 0.5, base + TG_WELL, right, base + TG_HEIGHT)
    first, last = min(q for q, _, _ in slots), max(q for q, _, _ in slots)
    box(PSD, xc(first) - 0.84, base + TG_PMOS - 0.30, xc(last) + 0.33, base + TG_PMOS + 3.30)
    place("ptap1", left, base + 0.30, w=um(right - left), l="0.78u")
    place("ntap1", left + 0.3, base + 8.30, w=um(right - left - 0.9), l="1u")
    for net, y in TG_BUS.items():
        hwire(2, xc(first) - 0.6, SPINE[net], base + y, 0.30)
        via_stack(SPINE[net], base + y, 2, 3)
    via_stack(SPINE["VSS"], base + 0.69, 1, 3)
    via_stack(SPINE["VDDA"], base + 8.80, 1, 3)
    rails.append(base)


# A free end leaves its row sideways on its own track, the outermost column
# on the highest.
def staircase(column, unit, high, rightward, shift=5):
    qs = {letter: column[unit, letter] for letter in "ABCD"}
    steps = []
    for letter, q in qs.items():
        y = high[(max(qs.values()) - q) if rightward else (q - min(qs.values()))]
        target = q + (shift if rightward else -shift)
        vwire(1, xc(q), high[0], y)
        hwire(1, xc(q), xc(target), y)
        steps.append((target, letter, y))
    return steps


# ----------------------------------------------------------------------------
# Timing networks
# ----------------------------------------------------------------------------
# The base row has no taps. Each tap row sits on its own switch row, and the
# last unit's free end (tap 31) steps out beside the top row to four more
# switches.
def timing_networks(base):
    first, outs, cap_ends = 0, [], []
    for row, groups in enumerate(ROWS):
        switches = base
        if row:
            base += TG_HEIGHT
        column, ends, high, top_y = resistor_row(groups, first, base, row % 2 == 0, row == 0)
        last = first + groups - 1
        if row == 0:
            cap_ends = staircase(column, first, high, True, 0)
        else:
            slots = [(q, letter, unit - 4) for q, letter, unit, _ in ends]
            for q, _, _, y in ends:
                vwire(3, xc(q), y, switches + TG_LAND)
                via_stack(xc(q), y, 1, 3)
            for q, y in outs:
                vwire(3, xc(q), y, switches + TG_LAND)
            if row == len(ROWS) - 1:
                for q, letter, y in staircase(column, last, high, row % 2 == 1):
                    via_stack(xc(q), y, 1, 3)
                    vwire(3, xc(q), y, switches + TG_LAND)
                    slots.append((q, letter, 31))
            switch_row(switches, slots)
        outs = [(column[last, letter], high[0]) for letter in "ABCD"]
        for q, y in outs[:4 if row < len(ROWS) - 1 else 0]:
            via_stack(xc(q), y, 1, 3)
        first += groups
        base = top_y
    return cap_ends


def spine(low, low_supply):
    for net in ("DP", "RDP", "RDN", "DN"):
        vwire(3, SPINE[net], rails[0] + TG_BUS[net], rails[-1] + TG_BUS[net], 0.40)
        label(3, net, SPINE[net], rails[0] + TG_BUS[net])
    vwire(3, SPINE["VSS"], low, rails[-1] + 0.69, 0.40)
    vwire(3, SPINE["VDDA"], low_supply, rails[-1] + 8.80, 0.40)
    label(3, "VSS", SPINE["VSS"], rails[0] + 0.69)
    label(3, "VDDA", SPINE["VDDA"], rails[0] + 8.80)


# ----------------------------------------------------------------------------
# Capacitor quad
# ----------------------------------------------------------------------------
# Cross-quad of the two antiparallel pairs: each of P, N, REP_OUTP and
# REP_OUTN takes one top plate and one bottom plate, on opposite corners.
CAP_W    = {"dco": 25.82, "replica": 27.69}
CAP_CELL = max(CAP_W.values())
CAP_X    = 30.60    # origin of the left column
CAP_GAP  = 6.00     # between plate rows, for the node lines
CHANNEL  = {"P": 26.0, "N": 26.8, "REP_OUTP": 27.6, "REP_OUTN": 28.4}
QUAD     = {(0, 1): ("P", "N"), (1, 0): ("N", "P"),
            (0, 0): ("REP_OUTP", "REP_OUTN"), (1, 1): ("REP_OUTN", "REP_OUTP")}


# The two pairs differ in size, so each plate is centred in a cell of the
# larger size and both pairs keep their centroid at the middle of the quad.
def capacitor_quad(low_y):
    lower = low_y + 0.6
    gap_low = lower + CAP_CELL + 0.6
    gap_top = gap_low + CAP_GAP
    upper = gap_top + 0.6
    lines = {net: gap_low + 2.10 + 0.60 * i for i, net in enumerate(CHANNEL)}
    right = 0
    for (col, row), (plate_top, plate_bottom) in QUAD.items():
        side = CAP_W["dco" if plate_top in ("P", "N") else "replica"]
        inset = round((CAP_CELL - side) / 2, 3)
        ox, oy = CAP_X + col * (CAP_CELL + 2.2) + inset, (upper if row else lower) + inset
        place("cmim", ox, oy, w=um(side), l=um(side))
        edge = oy - 0.3 if row else oy + side + 0.3
        island = gap_top - 1.1 if row else gap_low + 1.1
        plate_x, top_x = ox + 4.0 + 12.0 * (1 - row), ox + 10.0 + 12.0 * (1 - row)

        via_stack(plate_x, edge, 3, 5)
        vwire(3, plate_x, edge, lines[plate_bottom], 0.30)
        via_stack(plate_x, lines[plate_bottom], 3, 4)

        box(METAL[6], top_x - 0.82, island - 0.63, top_x + 0.82, island + 0.63)
        box(METAL[6], top_x - 0.82, island, top_x + 0.82, oy + (1.0 if row else side - 1.0))
        box(METAL[5], top_x - 0.5, island - 0.5, top_x + 0.5, island + 0.5)
        box(VIA[5], top_x - 0.21, island - 0.21, top_x + 0.21, island + 0.21)
        via_stack(top_x, island, 3, 4)
        box(VIA[4], top_x - 0.095, island - 0.095, top_x + 0.095, island + 0.095)
        vwire(3, top_x, island, lines[plate_top], 0.30)
        via_stack(top_x, lines[plate_top], 3, 4)
        right = max(right, plate_x, top_x)

    for net, y in lines.items():
        hwire(4, CHANNEL[net], right, y, 0.30)
        via_stack(CHANNEL[net], y, 3, 4)
    return upper + CAP_CELL + 0.6


# ----------------------------------------------------------------------------
# Comparator blocks
# ----------------------------------------------------------------------------
# A block is an NMOS row over a substrate tie and a PMOS row under a well
# tie. Drain and source tracks run on Metal2 over their own row, gate tracks
# in a channel between the rows, and the devices reach them by Metal1
# verticals only. A net that meets in two places, and each port, gets a
# Metal3 column at the right. A PMOS well of its own comes first in its row.
GAP      = 0.34     # between device actives
WELL_GAP = 2.90     # between actives in wells of different nets
PITCH_CH = 0.50


# The kit draws a finger narrower than 0.3 um as a dog bone, its contacts on
# 0.3 um pads and its gate 0.03 um further in.
def pitch(w, l, ng):
    return l + (0.44 if w / ng < 0.3 else 0.38)


def device_width(w, l, ng):
    return 0.3 + ng * pitch(w, l, ng)


def channel(nets, bottom):
    return {net: bottom + 0.45 + PITCH_CH * i for i, net in enumerate(nets)}


def block(devices, ports):
    rows = {"n": [d for d in devices if d[1] == "n"], "p": [d for d in devices if d[1] != "n"]}
    wells = list(dict.fromkeys(d[1] for d in rows["p"]))
    sd, gates, band = {}, {}, {}
    for kind, group in rows.items():
        nets = [n for d in group for n in (d[5], d[7]) if n not in ("VSS", d[1])]
        nets += [d[1] for d in group if d[1] in nets]
        sd[kind] = list(dict.fromkeys(nets))
        gates[kind] = list(dict.fromkeys(d[6] for d in group))
        band[kind] = max(max(d[2] / d[4] for d in group), PITCH_CH * len(sd[kind]) + 0.4)

    n_top = 1.3 + band["n"]
    p_low = n_top + 1.0 + PITCH_CH * (len(gates["n"]) + len(gates["p"]))
    tie_y = p_low + band["p"] + 0.5
    tracks = {("sd", "n"): channel(sd["n"], n_top - band["n"] - 0.1),
              ("gate", "n"): channel(gates["n"], n_top + 0.35),
              ("gate", "p"): channel(gates["p"], n_top + 0.35 + PITCH_CH * len(gates["n"])),
              ("sd", "p"): channel(sd["p"], p_low - 0.1)}
    tie = {"n": 0.5, "p": tie_y + 0.5}
    nets = [net for key, group in tracks.items() for net in group]
    shared = [net for net in dict.fromkeys(nets) if nets.count(net) > 1 or net in ports]
    reach, spans = {}, []

    def land(key, net, x, y):
        box(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL[1], x - 0.13, y - 0.20, x + 0.13, y + 0.20)
        box(METAL[2], x - 0.20, y - 0.13, x + 0.20, y + 0.13)
        reach.setdefault((key, net), []).append(x)

    for kind, group in rows.items():
        x, last_well = 0.6, None
        for name, well, w, l, ng, drain, gate, source in group:
            if last_well and well != last_well:
                x += WELL_GAP - GAP
            finger, step = max(w / ng, 0.3), pitch(w, l, ng)
            y_act = n_top - finger if kind == "n" else p_low
            place("nmos" if kind == "n" else "pmos", x, y_act, w=um(w), l=um(l), ng=ng)

            # drains and sources
            for i in range(ng + 1):
                net = drain if i % 2 else source
                xs = x + 0.15 + i * step
                track = tracks["sd", kind].get(net)
                ends = [y_act, y_act + finger] + [y for y in (track, tie[kind] if net in ("VSS", well) else None) if y]
                box(METAL[1], xs - 0.13, min(ends), xs + 0.13, max(ends))
                if track is not None:
                    land(("sd", kind), net, xs, track)

            # fingers joined by a bar with one contact
            g1 = x + (0.37 if w / ng < 0.3 else 0.34)
            g2 = g1 + (ng - 1) * step + l
            xg = (g1 + g2) / 2
            bar = y_act + finger + 0.5 if kind == "n" else y_act - 0.5
            for i in range(ng):
                gx = g1 + i * step
                box(POLY, gx, bar, gx + l, y_act + finger / 2)
            box(POLY, min(g1, xg - 0.15), bar - 0.15, max(g2, xg + 0.15), bar + 0.15)
            box(CONT, xg - 0.08, bar - 0.08, xg + 0.08, bar + 0.08)
            track = tracks["gate", kind][gate]
            box(METAL[1], xg - 0.15, min(bar, track) - 0.15, xg + 0.15, max(bar, track) + 0.15)
            land(("gate", kind), gate, xg, track)

            spans.append((kind, well, x, x + device_width(w, l, ng)))
            x += device_width(w, l, ng) + GAP
            last_well = well
    right = max(span[3] for span in spans)

    # a column for each net that leaves its track
    column = {net: right + 0.9 + 0.6 * i for i, net in enumerate(shared)}
    for (key, net), xs in reach.items():
        ends = xs + ([column[net] + 0.07] if net in column else [])
        hwire(2, min(ends), max(ends), tracks[key][net], 0.26)
    for net, x in column.items():
        ys = [tracks[key][n] for key, n in reach if n == net]
        for y in ys:
            box(VIA[2], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if net in ports:
            ys += [1.0, tie_y]
        vwire(3, x, min(ys), max(ys), 0.30)

    # wells and ties
    high = max([right] + list(column.values())) + 0.6
    place("ptap1", 0.0, 0.1, w=um(high), l="0.78u")
    for well in wells:
        xs = [edge for kind, net, *edges in spans if kind == "p" and net == well for edge in edges]
        x1, x2 = min(xs) - 0.5, high if well == "VDDA" else max(xs) + 0.5
        box(NWELL, x1, p_low - 0.9, x2, tie_y + 1.24)
        box(PSD, min(xs) - 0.18, p_low - 0.3, max(xs) + 0.18, p_low + band["p"] + 0.1)
        place("ntap1", x1 + 0.3, tie_y, w=um(x2 - x1 - 0.6), l="1u")
    return column, high, (0.49, tie_y + 0.5), tie_y + 1.3


# ----------------------------------------------------------------------------
# Comparators and load copies
# ----------------------------------------------------------------------------
# Each input device is drawn as two halves in ABBA order, and parallel units
# of one size as the fingers of one device, both of which LVS merges back
# into the schematic's devices. A PMOS input pair sits in its own well, tied
# to its tail.
def comparator_n():
    return block([
        # name   well    w     l     ng  drain        gate      source
        ("MEN",  "n",    0.15, 0.13, 1,  "ENB",       "EN",     "VSS"),
        ("MS",   "n",    1.2,  0.13, 1,  "FOOT",      "EN",     "VSS"),
        ("MT",   "n",    8.0,  2.0,  2,  "TAIL",      "BIAS_N", "FOOT"),
        ("M1",   "n",    8.0,  1.0,  2,  "X",         "P",      "TAIL"),
        ("M2",   "n",    8.0,  1.0,  2,  "D",         "VREFP",  "TAIL"),
        ("M2",   "n",    8.0,  1.0,  2,  "D",         "VREFP",  "TAIL"),
        ("M1",   "n",    8.0,  1.0,  2,  "X",         "P",      "TAIL"),
        ("MRN",  "n",    0.5,  2.0,  1,  "NR",        "NR",     "VSS"),
        ("M6",   "n",    0.5,  2.0,  1,  "UP_TRIP",   "NR",     "VSS"),
        ("MCR",  "n",    0.5,  1.0,  1,  "NR",        "ENB",    "VSS"),
        ("MO",   "n",    0.5,  1.0,  1,  "UP_TRIP",   "ENB",    "VSS"),
        ("MEP",  "VDDA", 0.5,  1.0,  1,  "ENB",       "EN",     "VDDA"),
        ("MCD",  "VDDA", 0.5,  1.0,  1,  "D",         "EN",     "VDDA"),
        ("MCX",  "VDDA", 0.5,  1.0,  1,  "X",         "EN",     "VDDA"),
        ("ML",   "VDDA", 3.0,  1.0,  3,  "X",         "D",      "VDDA"),
        ("MLX",  "VDDA", 1.0,  1.0,  1,  "X",         "X",      "VDDA"),
        ("MLD",  "VDDA", 4.0,  1.0,  4,  "D",         "D",      "VDDA"),
        ("M5",   "VDDA", 1.0,  0.15, 1,  "UP_TRIP",   "X",      "VDDA"),
        ("MR",   "VDDA", 1.0,  0.15, 1,  "NR",        "D",      "VDDA"),
    ], ["P", "VREFP", "UP_TRIP", "BIAS_N", "EN"])


def comparator_p():
    return block([
        # name   well    w     l     ng  drain        gate      source
        ("MEN",  "n",    0.15, 0.13, 1,  "ENB",       "EN",     "VSS"),
        ("MCD",  "n",    0.5,  1.0,  1,  "D",         "ENB",    "VSS"),
        ("MCX",  "n",    0.5,  1.0,  1,  "X",         "ENB",    "VSS"),
        ("ML",   "n",    4.0,  1.0,  4,  "X",         "D",      "VSS"),
        ("MLX",  "n",    1.0,  1.0,  1,  "X",         "X",      "VSS"),
        ("MLD",  "n",    5.0,  1.0,  5,  "D",         "D",      "VSS"),
        ("MR",   "n",    1.0,  1.0,  1,  "PR",        "D",      "VSS"),
        ("M5",   "n",    4.0,  1.0,  4,  "DOWN_TRIP", "X",      "VSS"),
        ("MO",   "n",    0.5,  1.0,  1,  "DOWN_TRIP", "ENB",    "VSS"),
        ("M1",   "TAIL", 8.0,  1.0,  2,  "D",         "P",      "TAIL"),
        ("M2",   "TAIL", 8.0,  1.0,  2,  "X",         "VREFN",  "TAIL"),
        ("M2",   "TAIL", 8.0,  1.0,  2,  "X",         "VREFN",  "TAIL"),
        ("M1",   "TAIL", 8.0,  1.0,  2,  "D",         "P",      "TAIL"),
        ("MT",   "VDDA", 16.0, 2.0,  4,  "TAIL",      "BIAS_P", "HEAD"),
        ("MS",   "VDDA", 8.0,  1.0,  2,  "HEAD",      "ENB",    "VDDA"),
        ("M6",   "VDDA", 2.0,  1.0,  2,  "DOWN_TRIP", "PR",     "VDDA"),
        ("MRP",  "VDDA", 0.5,  1.0,  1,  "PR",        "PR",     "VDDA"),
        ("MCR",  "VDDA", 0.5,  1.0,  1,  "PR",        "EN",     "VDDA"),
        ("MEP",  "VDDA", 0.5,  1.0,  1,  "ENS",       "EN",     "VDDA"),
        ("MED1", "VDDA", 0.15, 1.0,  1,  "END",       "END",    "ENS"),
        ("MED2", "VDDA", 0.15, 1.0,  1,  "ENB",       "ENB",    "END"),
    ], ["P", "VREFN", "DOWN_TRIP", "BIAS_P", "EN"])


def load_copy(node):
    return block([
        # name   well     w     l     ng  drain    gate      source
        ("NT",   "n",     4.12, 2.0,  2,  "NSINK", "BIAS_N", "VSS"),
        ("NS1",  "n",     4.0,  0.13, 1,  "NTAIL", "ENABLE", "NMID"),
        ("NS2",  "n",     4.0,  0.13, 1,  "NMID",  "ENABLE", "NSINK"),
        ("ENN",  "n",     0.15, 12.0, 1,  "ENABLE", "BIAS_N", "VSS"),
        ("N1",   "n",     8.0,  1.0,  2,  "NX",    node,     "NTAIL"),
        ("N2",   "n",     8.0,  1.0,  2,  "ND",    "VREFP",  "NTAIL"),
        ("N2",   "n",     8.0,  1.0,  2,  "ND",    "VREFP",  "NTAIL"),
        ("N1",   "n",     8.0,  1.0,  2,  "NX",    node,     "NTAIL"),
        ("PL",   "n",     2.0,  1.0,  4,  "PX",    "PD",     "VSS"),
        ("PLX",  "n",     0.5,  1.0,  1,  "PX",    "PX",     "VSS"),
        ("PLD",  "n",     2.5,  1.0,  5,  "PD",    "PD",     "VSS"),
        ("P1",   "PTAIL", 8.0,  1.0,  2,  "PD",    node,     "PTAIL"),
        ("P2",   "PTAIL", 8.0,  1.0,  2,  "PX",    "VREFN",  "PTAIL"),
        ("P2",   "PTAIL", 8.0,  1.0,  2,  "PX",    "VREFN",  "PTAIL"),
        ("P1",   "PTAIL", 8.0,  1.0,  2,  "PD",    node,     "PTAIL"),
        ("PT",   "VDDA",  8.0,  2.0,  2,  "PTAIL", "BIAS_P", "VDDA"),
        ("NL",   "VDDA",  1.5,  1.0,  3,  "NX",    "ND",     "VDDA"),
        ("NLX",  "VDDA",  0.5,  1.0,  1,  "NX",    "NX",     "VDDA"),
        ("NLD",  "VDDA",  2.0,  1.0,  4,  "ND",    "ND",     "VDDA"),
        ("ENP",  "VDDA",  0.5,  4.0,  1,  "ENABLE", "BIAS_P", "VDDA"),
    ], [node, "VREFP", "VREFN", "BIAS_N", "BIAS_P"])


# ----------------------------------------------------------------------------
# Comparator band
# ----------------------------------------------------------------------------
# The blocks stand side by side, turned so that their columns face a bus of
# horizontal Metal3 lines above them, each as long as the band. A port
# column meets its line by a Metal4 stub at a height kept for that net, and
# the four capacitor nodes drop into the bus on Metal4 beside the channel.
BUS    = ["VSS", "VDDA", "P", "N", "REP_OUTP", "REP_OUTN", "VREFP", "VREFN", "BIAS_N", "BIAS_P", "EN"]
STUB   = {net: 1.4 + 0.6 * i for i, net in enumerate(BUS[2:])}
DROP   = {net: CHANNEL[net] - 2.0 - 0.2 * i for i, net in enumerate(CHANNEL)}
BLOCKS = [("xrln", lambda: load_copy("REP_OUTN")), ("xrlp", lambda: load_copy("REP_OUTP")),
          ("xl", lambda: load_copy("N")), ("xcn", comparator_n), ("xcp", comparator_p)]


def comparator_band(y):
    global cell
    x, placed = -1.0, []

    # each block in a cell of its own, turned on insertion
    for name, draw in BLOCKS:
        cell = layout.create_cell(name)
        column, length, supply, width = draw()
        cell = top
        top.insert(pya.DCellInstArray(layout.cell(name).cell_index(), pya.DTrans(1, False, x + width, y)))
        placed.append((x + width, column, length, supply))
        x += width + 0.5
    bus_y = max(y + length for _, _, length, _ in placed) + 1.0
    line = {net: bus_y + 0.6 * (len(BUS) - 1 - i) for i, net in enumerate(BUS)}

    # turned blocks: local (u, v) lands on (edge - v, y + u)
    for edge, column, length, (vss, vdda) in placed:
        for net, u in column.items():
            if net in STUB:
                # a stub must clear the capacitor node drops over the blocks
                assert min(abs(edge - STUB[net] - drop) for drop in DROP.values()) > 0.6
                vwire(4, edge - STUB[net], y + u, line[net], 0.30)
                via_stack(edge - STUB[net], y + u, 3, 4)
                via_stack(edge - STUB[net], line[net], 3, 4)
            elif net in ("UP_TRIP", "DOWN_TRIP"):
                label(3, net, edge - 1.0, y + u)
        for net, v in (("VSS", vss), ("VDDA", vdda)):
            vwire(1, edge - v, y + length - 1.0, line[net], 0.30)
            via_stack(edge - v, line[net], 1, 3)

    for net, level in line.items():
        hwire(3, SPINE[net] if net in ("VSS", "VDDA") else -0.5, x - 0.5, level, 0.30)
        if net in STUB and net not in CHANNEL:
            label(3, net, x - 1.0, level)
    return line


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# Built from the bottom: comparator band, capacitor quad, then the base row
# beside the quad and the tap rows above both.
line = comparator_band(0.0)
jog = {net: line["VSS"] + 0.6 * (4 - i) for i, net in enumerate(CHANNEL)}
quad_top = capacitor_quad(max(jog.values()) + 0.6)
cap_ends = timing_networks(quad_top + 0.5 - BASE_L - 5.2)

for q, letter, y in cap_ends:
    net = ARRAY[letter][0]
    hwire(1, xc(q), CHANNEL[net], y)
    via_stack(CHANNEL[net], y, 1, 3)
    vwire(3, CHANNEL[net], y, jog[net], 0.40)
    label(3, net, CHANNEL[net], y)
    hwire(4, CHANNEL[net], DROP[net], jog[net], 0.30)
    vwire(4, DROP[net], jog[net], line[net], 0.30)
    via_stack(CHANNEL[net], jog[net], 3, 4)
    via_stack(DROP[net], line[net], 3, 4)
spine(line["VSS"], line["VDDA"])

top.flatten(True)
for index in layout.layer_indexes():
    top.shapes(index).clear(pya.Shapes.STexts)
for number, text, x, y in labels:
    top.shapes(layout.layer(number, TEXT)).insert(pya.DText(text, x, y))
layout.write(sys.argv[1])
