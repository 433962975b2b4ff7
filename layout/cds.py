import sys

from draw import (M1, M2, M4, M5, TM1, TM2, VIAS, METALS, STUB, TRACK, SPINE, TRACK_PITCH, SPINE_PITCH, ROW_GAP,
                  Block, capacitor, common_centroid, flipped, layout, mos_row, pcell, row_of, um, unit_array, write)
import pya

SIDE, PITCH = 12.86, 14.7
CENTRE = SIDE / 2


def plate_grid():
    # c1 on x, c2 split as fb 1, p0 1, p1 2, p2 4 units, every group about the array's centre
    places = {"X": [(0, 0), (3, 3), (3, 0), (0, 3), (1, 0), (2, 3), (0, 2), (3, 1)],
              "P2": [(2, 0), (1, 3), (0, 1), (3, 2)], "P1": [(1, 2), (2, 1)], "FB": [(1, 1)], "P0": [(2, 2)]}
    return common_centroid(4, 4, {place: net for net, group in places.items() for place in group})


def plates():
    block = unit_array(plate_grid(), SIDE, PITCH, [0, 8.0, 9.0, 10.0, 11.0, 0], 1)
    # sum leaves the array on its left side instead, so the stock exit below the array is dropped
    exit_x = PITCH + CENTRE
    block.shapes = [(layer, shape) for layer, shape in block.shapes
                    if not (abs(shape.center().x - exit_x) < 1e-6
                            and (abs(shape.center().y + 2.6) < 1e-6 or (layer == METALS[TM2] and shape.bottom < -3)))]
    block.pins = [pin for pin in block.pins if pin[0] != "IN"]
    return block


def resistor(low, high, length):
    block = Block()
    block.inst(pcell("rppd", w=um(0.5), l=um(length), b="0"), pya.DTrans(3, False, 0, 0.5))
    block.pin(low, -0.28, 0.25, M1, True)
    block.pin(high, length + 0.28, 0.25, M1, True)
    return block


P, N, TAP = "p", "n", ("tap",)


def switch(width, kind, drain, gate, source):
    return ("mos", width, 0.4 if kind == P else 0.45, 1, drain, gate, source)


bits = range(3)
switches_n = [TAP, switch(0.5, N, "IN", "SIN", "X")] + [switch(2, N, "FB", f"CDSEN{b}", f"P{b}") for b in bits] + \
             [switch(0.5, N, f"ENB{b}", f"CDSEN{b}", "VSS") for b in bits] + [TAP]
switches_p = [TAP, switch(0.5, P, "IN", "SINB", "X")] + [switch(4, P, "FB", f"ENB{b}", f"P{b}") for b in bits] + \
             [switch(1, P, f"ENB{b}", f"CDSEN{b}", "AVDD") for b in bits] + [TAP]
sum_n = [TAP, switch(0.5, N, "FB", "S1", "SUM"), TAP]
sum_p = [TAP, switch(3, P, "FB", "S1B", "SUM")] + [switch(1, P, "SUM", f"CDSEN{b}", f"P{b}") for b in bits] + [TAP]

m1, m2 = ("mos", 6, 2, 2, "D1", "SUM", "TAIL"), ("mos", 6, 2, 2, "O1", "VREF", "TAIL")
m3, m4 = ("mos", 4, 2, 1, "D1", "D1", "AVDD"), ("mos", 4, 2, 1, "O1", "D1", "AVDD")
m6 = ("mos", 6, 1, 4, "OUT", "O1", "AVDD")
mt, mb = ("mos", 4, 2, 2, "TAIL", "IB", "VSS"), ("mos", 4, 2, 2, "IB", "IB", "VSS")
m7 = ("mos", 4, 2, 6, "OUT", "IB", "VSS")

# rows from the bottom. the sum switches sit right under the pair, so that every sum pin faces one channel.
LEFT = [mos_row(switches_n, N, "VSS"), mos_row(switches_p, P, "AVDD"),
        row_of([mos_row(sum_n, N, "VSS"), mos_row(sum_p, P, "AVDD")]),
        mos_row([TAP, m1, m2, m2, m1, TAP], N, "VSS"),
        mos_row([TAP, m3, m4, m4, m3, TAP, m6, TAP], P, "AVDD"),
        mos_row([TAP, mt, mb, mt, TAP], N, "VSS"),
        mos_row([TAP, m7, TAP, m7, TAP], N, "VSS"),
        resistor("O1", "CZ", 12)]


def column(rows, side, level, bottom=0.0, apart=("SUM",)):
    part, channels, pins, origins, y = Block(), [], [], [], bottom
    for index in range(len(rows) + 1):
        below = sorted({p[0] for p in rows[index - 1].pins if p[3]} - set(apart)) if index else []
        above = sorted({p[0] for p in rows[index].pins if not p[3]} - set(apart))[::-1] if index < len(rows) else []
        nets = [(net, True) for net in below] + [(net, False) for net in above]
        channels.append({key: y + 0.6 + k * TRACK_PITCH for k, key in enumerate(nets)})
        y += max(ROW_GAP, 1.2 + TRACK_PITCH * max(len(nets) - 1, 0))
        if index < len(rows):
            box = rows[index].bbox()
            start = len(part.pins)
            origins.append((-box.right if side < 0 else -box.left, y - box.bottom))
            part.add(rows[index], *origins[-1])
            pins += [(pin, index) for pin in part.pins[start:]]
            y += box.height()

    # stubs into tracks one level up
    reach, kept = {}, []
    for (net, x, pin_y, up), index in pins:
        if net in apart:
            kept.append((x, pin_y, index))
            continue
        track_y = channels[index + 1 if up else index][(net, up)]
        part.box(METALS[level], x - STUB / 2, min(pin_y, track_y) - 0.15, x + STUB / 2, max(pin_y, track_y) + 0.15)
        part.square(VIAS[level][0], x, track_y, 0.19)
        reach[net, track_y, level + 1] = max(reach.get((net, track_y, level + 1), side * x), side * x)
    return part, reach, kept, origins, y


left, left_reach, sum_pins, _, _ = column(LEFT, -1, M2)
sum_y = (max(y for _, y, index in sum_pins if index == 2) + min(y for _, y, index in sum_pins if index == 3)) / 2
sum_pins = [(x, y) for x, y, _ in sum_pins]

# the first inner row of the array is centred on the sum channel, and cc ends level with the array top
array = plates()
_, _, _, (unshifted,), _ = column([array], 1, M4)
right_caps, right_reach, _, (array_origin,), right_top = column([array], 1, M4, sum_y - PITCH - CENTRE - unshifted[1])
cc = flipped(capacitor("CZ", "OUT", 30))
_, _, _, _, cc_top = column([cc], -1, M4)
left_caps, reach, _, _, _ = column([cc], -1, M4, right_top - cc_top)
left_reach.update(reach)

# one metal4 spine a net. a net whose track comes from the left at the height of another net's track
# from the right must take the spine further left, or the two tracks would overlap.
spans, after = {}, {net: set() for net, _, _ in list(left_reach) + list(right_reach)}
for net, track_y, _ in list(left_reach) + list(right_reach):
    low, high = spans.get(net, (track_y, track_y))
    spans[net] = min(low, track_y), max(high, track_y)
for net, track_y, level in left_reach:
    for other, other_y, other_level in right_reach:
        if other != net and other_level == level and abs(other_y - track_y) < TRACK_PITCH + 0.01:
            after[other].add(net)
left_nets = {key[0] for key in left_reach}
right_nets = {key[0] for key in right_reach}


def rank(net):
    return 3 if net == "VSS" else (net in right_nets) + (net not in left_nets), spans[net][0]


columns, column_of = [], {}
while len(column_of) < len(spans):
    net = min((n for n in spans if n not in column_of and after[n] <= set(column_of)), key=rank)
    low, high = spans[net]
    k = max((column_of[other] + 1 for other in after[net]), default=0)
    if net == "VSS":
        k = len(columns)
    while k < len(columns) and (columns[k] is None or any(low < end + 1.0 and high > start - 1.0
                                                          for start, end in columns[k])):
        k += 1
    if k == len(columns):
        columns.append(None if net == "VSS" else [])
    if columns[k] is not None:
        columns[k].append(spans[net])
    column_of[net] = k
offset = 3.0 + (len(columns) - 1) * SPINE_PITCH

chip = Block()
for part, dx in ((left, 0), (left_caps, 0), (right_caps, offset)):
    chip.add(part, dx, 0)
spine_x = {net: 1.5 + k * SPINE_PITCH for net, k in column_of.items()}
for net, (low, high) in spans.items():
    chip.box(METALS[M4], spine_x[net] - SPINE / 2, low - 0.3, spine_x[net] + SPINE / 2, high + 0.3)
for reach, sign, dx in ((left_reach, -1, 0), (right_reach, 1, offset)):
    for (net, track_y, level), far in reach.items():
        x, end = spine_x[net], sign * far + dx
        chip.box(METALS[level], min(x, end) - 0.15, track_y - TRACK / 2, max(x, end) + 0.15, track_y + TRACK / 2)
        chip.square(VIAS[min(level, M4)][0], x, track_y, 0.19)

# sum on topmetal1 over a grounded metal5 shield, dropping to each of its pins, and on topmetal2 over the
# dummy column into the array


def region(*boxes):
    result = pya.Region()
    for x1, y1, x2, y2 in boxes:
        result.insert(pya.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return result.merged()


def branches(pins, half=0.82, space=1.64):
    # pins on one side of the bar, their strips joined where the gap between them would be under the spacing
    groups = []
    for x, y in sorted(pins):
        if groups and x - groups[-1][-1][0] < 2 * half + space:
            groups[-1].append((x, y))
        else:
            groups.append([(x, y)])
    return [(group[0][0] - half, min(y for _, y in group), group[-1][0] + half, max(y for _, y in group))
            for group in groups]


array_left = offset + array_origin[0] - 0.6
for x, y in sum_pins:
    chip.stack(x, y, M2, TM1)
xs = [x for x, _ in sum_pins]
strips = [(x1, y1 - 0.82, x2, sum_y) for x1, y1, x2, _ in branches([p for p in sum_pins if p[1] < sum_y])]
strips += [(x1, sum_y, x2, y2 + 0.82) for x1, _, x2, y2 in branches([p for p in sum_pins if p[1] > sum_y])]
sum_metal = region((min(xs) - 0.82, sum_y - 0.82, array_left - 2.4, sum_y + 0.82), *strips)
chip.stack(array_left - 3.4, sum_y, TM1, TM2)
chip.box(METALS[TM2], array_left - 4.4, sum_y - 1.0, array_left + 0.6 + PITCH + CENTRE, sum_y + 1.0)

assert spans["VSS"][0] < sum_y - 2 and spans["VSS"][1] > sum_y + 2
shield = (sum_metal.sized(600) + region((min(xs), sum_y - 1.6, array_left - 0.3, sum_y + 1.6))).merged()
shield -= region(*[(x - 0.65, y - 0.65, x + 0.65, y + 0.65) for x, y in sum_pins])
shield = shield.sized(-100).sized(100)
assert shield.count() == 1
chip.square(VIAS[M4][0], spine_x["VSS"], sum_y, 0.19)

PORTS = "AVDD VSS IN OUT FB VREF IB S1 S1B SIN SINB CDSEN0 CDSEN1 CDSEN2".split()
labels = [(net, spine_x[net], sum(spans[net]) / 2) for net in PORTS] + [("SUM", *sum_pins[0])]
for layer, shapes in ((M5, shield), (TM1, sum_metal)):
    chip.shapes += [(METALS[layer], pya.DPolygon(polygon) * layout.dbu) for polygon in shapes.each()]
write("cds", chip, labels, sys.argv[1])
