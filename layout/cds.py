import sys

from draw import (M1, M2, M4, M5, TM1, TM2, VIAS, METALS, Block, capacitor, column, common_centroid, draw_spines,
                  flipped, layout, mos_row, pcell, resistor, row_of, spines, um, unit_array, write)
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
        resistor(12, "O1", "CZ")]


left, left_reach, sum_pins, _, _ = column(LEFT, -1, M2, keep_out=("SUM",))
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

spine_x, spans, offset = spines(left_reach, right_reach)
chip = Block()
for part, dx in ((left, 0), (left_caps, 0), (right_caps, offset)):
    chip.add(part, dx, 0)
draw_spines(chip, spine_x, spans, left_reach, right_reach, offset)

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
