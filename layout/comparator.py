import sys

from draw import (M2, M4, METALS, VIAS, STUB, TRACK, SPINE, TRACK_PITCH, SPINE_PITCH, ROW_GAP, Block,
                  common_centroid, draw_spines, flipped, mos_row, row_of, unit_array, with_taps, write)

P, N = "p", "n"


def nmos(finger, length, drain, gate, source):
    return ("mos", finger, length, 1, drain, gate, source)


pmos = nmos

# bias and reference
mirror_unit = nmos(2, 4, "IB", "IB", "VSS")
bias_n = [mirror_unit] * 4 + [nmos(2, 4, "pb", "IB", "VSS"), nmos(4, 1, "vm", "vm", "VSS"), nmos(4, 1, "vr", "vr", "vm")]
tails = [nmos(2, 4, "st", "IB", "VSS")] * 3 + [nmos(2, 4, "s2", "IB", "VSS")] * 2
loads = [pmos(4, 4, "pb", "pb", "AVDD"), pmos(4, 4, "vr", "pb", "AVDD"), pmos(1, 4, "a", "a", "AVDD"),
         pmos(1, 4, "b", "b", "AVDD"), pmos(4, 2, "d", "d", "AVDD"), pmos(4, 2, "o", "d", "AVDD")]

# input pair in halves, a b b a, between the second stage's pair
half_a, half_b = nmos(1.5, 0.45, "d", "vr", "st"), nmos(1.5, 0.45, "o", "X", "st")
pair = [nmos(1, 0.45, "b", "vr", "s2"), half_a, half_b, half_b, half_a, nmos(1, 0.45, "a", "o", "s2")]
zero = [nmos(0.6, 0.45, "X", "AZ", "o"), nmos(0.3, 0.45, "X", "AZB", "X")]

# strongarm latch and set inverters
latch_n = [nmos(1, 0.45, "tl", "CLK", "VSS"), nmos(1, 0.45, "xa", "b", "tl"), nmos(1, 0.45, "xb", "a", "tl"),
           nmos(1, 0.45, "oa", "ob", "xa"), nmos(1, 0.45, "ob", "oa", "xb"), nmos(0.6, 0.45, "set", "ob", "VSS"),
           nmos(0.6, 0.45, "dum", "oa", "VSS")]
latch_p = [pmos(1, 0.4, "oa", "ob", "AVDD"), pmos(1, 0.4, "ob", "oa", "AVDD"), pmos(0.5, 0.4, "oa", "CLK", "AVDD"),
           pmos(0.5, 0.4, "ob", "CLK", "AVDD"), pmos(0.5, 0.4, "xa", "CLK", "AVDD"), pmos(0.5, 0.4, "xb", "CLK", "AVDD"),
           pmos(1, 0.4, "set", "ob", "AVDD"), pmos(1, 0.4, "dum", "oa", "AVDD")]

# nor hold latch and the output inverter
hold_n = [nmos(0.6, 0.45, "q", "CLR", "VSS"), nmos(0.6, 0.45, "q", "qb", "VSS"), nmos(0.6, 0.45, "qb", "set", "VSS"),
          nmos(0.6, 0.45, "qb", "q", "VSS"), nmos(0.6, 0.45, "qn", "q", "VSS"), nmos(1, 0.45, "OUTL", "qn", "VSS")]
hold_p = [pmos(2, 0.4, "h1", "CLR", "AVDD"), pmos(2, 0.4, "q", "qb", "h1"), pmos(2, 0.4, "h2", "set", "AVDD"),
          pmos(2, 0.4, "qb", "q", "h2"), pmos(1, 0.4, "qn", "q", "AVDD")]
output_p = [pmos(2, 0.4, "OUTL", "qn", "DVDD")]

# the zero switches sit flipped above the pair, so that x keeps to the two channels around them and
# the az gates, like every switched net, stay above the top of the x spine
ROWS = [mos_row(with_taps(bias_n), N, "VSS"), mos_row(with_taps(tails), N, "VSS"),
        mos_row(with_taps(loads), P, "AVDD"), mos_row(with_taps(pair), N, "VSS"),
        flipped(mos_row(with_taps(zero), N, "VSS")),
        row_of([mos_row(with_taps(hold_n), N, "VSS"), mos_row(with_taps(latch_n), N, "VSS")]),
        row_of([mos_row(with_taps(output_p), P, "DVDD"), mos_row(with_taps(hold_p), P, "AVDD"),
                mos_row(with_taps(latch_p), P, "AVDD")])]


# ca and cb in a checkerboard, which puts both centroids in the middle, inside a ring of dummies
def array_grid():
    return common_centroid(4, 4, {(c, r): "VCDS" if (c + r) % 2 == 0 else "VRAMP" for c in range(4) for r in range(4)})


caps = unit_array(array_grid(), 6.0, 7.8, [0, 0.6, 1.8, 4.2, 5.4, 0], 1)
caps.pins = [("X" if net == "IN" else net, x, y, up) for net, x, y, up in caps.pins]


def edge_first(nets):
    # x takes the track nearest its own pins, then a free track, then vss
    if "X" in nets:
        nets = nets | {""}
    return sorted(nets, key=lambda net: ({"X": 0, "": 1, "VSS": 2}.get(net, 3), net))


# the preamp's high-impedance outputs and the latch's nodes keep a free track either side, since
# coupling between neighbours slowed the preamp enough to move the trip between the two ramp
# rates of the bench, and doubled the latch's switched charge
SPACED = {"X", "d", "o", "a", "b", "oa", "ob", "xa", "xb", "dum", "set"}


def column(rows, side, level):
    part, channels, pins, y = Block(), [], [], 0.0
    for index in range(len(rows) + 1):
        below = edge_first({p[0] for p in rows[index - 1].pins if p[3]}) if index else []
        above = edge_first({p[0] for p in rows[index].pins if not p[3]})[::-1] if index < len(rows) else []
        nets = [(net, True) for net in below] + [(net, False) for net in above]
        places, place = {}, 0
        for k, key in enumerate(nets):
            if k and (key[0] in SPACED or nets[k - 1][0] in SPACED):
                place += 1
            places[key] = place
            place += 1
        channels.append({key: y + 0.6 + place * TRACK_PITCH for key, place in places.items()})
        y += max(ROW_GAP, 1.2 + TRACK_PITCH * max(place - 1, 0))
        if index < len(rows):
            box = rows[index].bbox()
            start = len(part.pins)
            part.add(rows[index], -box.right if side < 0 else -box.left, y - box.bottom)
            pins += [(pin, index) for pin in part.pins[start:]]
            y += box.height()

    # stubs into tracks one level up
    reach = {}
    for (net, x, pin_y, up), index in pins:
        track_y = channels[index + 1 if up else index][(net, up)]
        part.box(METALS[level], x - STUB / 2, min(pin_y, track_y) - 0.15, x + STUB / 2, max(pin_y, track_y) + 0.15)
        part.square(VIAS[level][0], x, track_y, 0.19)
        reach[net, track_y, level + 1] = max(reach.get((net, track_y, level + 1), side * x), side * x)
    return part, reach


transistors, left_reach = column(ROWS, -1, M2)
capacitors, right_reach = column([caps], 1, M4)

# x takes the spine next to the transistors, alone, so that no other track crosses it on the way in
# from the left; the cap tracks that cross it on the way in from the right are the plates' own
spans = {}
for net, track_y, _ in list(left_reach) + list(right_reach):
    low, high = spans.get(net, (track_y, track_y))
    spans[net] = min(low, track_y), max(high, track_y)
spans["CLKB"] = (spans["CLK"][1] + 1.5, spans["CLK"][1] + 1.5)

# the spaced nets take one spine column each, with an empty column either side
columns, column_of = [None], {"X": 0}
for net in ("o", "a", "b", "d", "oa", "ob", "xa", "xb", "dum", "set"):
    columns += [None, None]
    column_of[net] = len(columns) - 1
columns.append(None)
for net in sorted(set(spans) - SPACED, key=lambda name: (spans[name][0], name)):
    low, high = spans[net]
    k = 0
    while k < len(columns) and (columns[k] is None or any(low < end + 1.0 and high > start - 1.0
                                                          for start, end in columns[k])):
        k += 1
    if k == len(columns):
        columns.append([])
    columns[k].append(spans[net])
    column_of[net] = k
offset = 3.0 + (len(columns) - 1) * SPINE_PITCH

chip = Block()
chip.add(transistors, 0, 0)
chip.add(capacitors, offset, 0)
spine_x = {net: 1.5 + k * SPINE_PITCH for net, k in column_of.items()}
draw_spines(chip, spine_x, spans, left_reach, right_reach, offset)

PORTS = "AVDD VSS VCDS VRAMP AZ AZB CLK CLKB CLR IB DVDD OUTL".split()
write("comparator", chip, [(net, spine_x[net], sum(spans[net]) / 2) for net in PORTS], sys.argv[1])
