import sys

from draw import (M1, M2, M3, M4, METALS, VIAS, Block, capacitor, column, common_centroid, draw_spines, flipped,
                  mos_row, pcell, row_of, spines, um, unit_array, with_taps, write)
import pya


def canceller_grid():
    centre = (3.5, 1.5)
    # the 32nd place is a dummy in the inner corner, tied to the ring
    pairs = {(0, 0): "dummy", (7, 3): "BT0"}
    rest = sorted({tuple(sorted([(c, r), (7 - c, 3 - r)])) for c in range(8) for r in range(4)} - {((0, 0), (7, 3))},
                  key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2, pair))
    for bit, pair in zip([4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4], rest):
        for place in pair:
            pairs[place] = f"BT{bit}"
    return common_centroid(8, 4, pairs)


def feedback_grid():
    return common_centroid(4, 2, {(0, 0): "BF2", (3, 1): "BF2", (3, 0): "BF2", (0, 1): "BF2",
                                  (1, 0): "BF1", (2, 1): "BF1", (2, 0): "FB", (1, 1): "BF0"})


# resistors

def resistor_chain(length, count, pitch=2.0):
    block = Block()
    cell = pcell("rppd", w=um(0.5), l=um(length), b="0")
    for k in range(count):
        block.inst(cell, pya.DTrans(3, False, 0, k * pitch + 0.5))
    for k in range(count - 1):
        x = length + 0.28 if k % 2 == 0 else -0.28
        block.box(METALS[M1], x - 0.2, k * pitch + 0.05, x + 0.2, (k + 1) * pitch + 0.45)
    block.pin("DRVS", -0.28, 0.25, M1, True)
    block.pin("DRV", length + 0.28 if count % 2 else -0.28, (count - 1) * pitch + 0.25, M1, True)
    return block


P, N = "p", "n"
switch_n, switch_p = [("mos", 1, 2, 1, "IN", "RST", "FB")], [("mos", 2, 2, 1, "IN", "RSTB", "FB")]
for b in range(3):
    switch_n += [("mos", 1, 0.45, 1, f"BF{b}", f"CFEN{b}", "FB"), ("mos", 1, 0.45, 1, f"BF{b}", f"CFENB{b}", "VREF"),
                 ("mos", 0.5, 0.45, 1, f"CFENB{b}", f"CFEN{b}", "VSS")]
    switch_p += [("mos", 2, 0.4, 1, f"BF{b}", f"CFENB{b}", "FB"), ("mos", 2, 0.4, 1, f"BF{b}", f"CFEN{b}", "VREF"),
                 ("mos", 1, 0.4, 1, f"CFENB{b}", f"CFEN{b}", "AVDD")]
switch_n += [("mos", 1, 0.45, 1, "VPOS", "CANB", "DRVS"), ("mos", 1, 0.45, 1, "VCAL", "CAN", "DRVS")]
switch_p += [("mos", 2, 0.4, 1, "VPOS", "CAN", "DRVS"), ("mos", 2, 0.4, 1, "VCAL", "CANB", "DRVS")]
for t in range(5):
    switch_n += [("mos", 1, 0.45, 1, f"BT{t}", f"TRIM{t}", "DRV"), ("mos", 1, 0.45, 1, f"BT{t}", f"TRIMB{t}", "VPOS"),
                 ("mos", 0.5, 0.45, 1, f"TRIMB{t}", f"TRIM{t}", "VSS")]
    switch_p += [("mos", 2, 0.4, 1, f"BT{t}", f"TRIMB{t}", "DRV"), ("mos", 2, 0.4, 1, f"BT{t}", f"TRIM{t}", "VPOS"),
                 ("mos", 1, 0.4, 1, f"TRIMB{t}", f"TRIM{t}", "AVDD")]

m1, m2 = ("mos", 25, 0.5, 12, "D1", "IN", "TAIL"), ("mos", 25, 0.5, 12, "D2", "VREF", "TAIL")
mk1, mk2 = ("mos", 25, 0.5, 8, "F1", "VSS", "D1"), ("mos", 25, 0.5, 8, "F2", "VSS", "D2")
mpt = ("mos", 7, 4, 8, "TAIL", "PB", "AVDD")
mp3, mp4 = ("mos", 12, 4, 1, "P3", "X", "AVDD"), ("mos", 12, 4, 1, "P4", "X", "AVDD")
mn1, mn2 = ("mos", 7, 8, 3, "F1", "IB", "VSS"), ("mos", 7, 8, 3, "F2", "IB", "VSS")

canceller = unit_array(canceller_grid(), 3.22, 5.0, [0, -0.3, 0.5, 2.7, 3.5, 0], 4)
# cf0 is 1 % under the other units, which takes back the loop-gain error at 0.5 pF and the
# extracted capacitance across it, so that the coded range still ends below 0.78 pC
feedback = unit_array(feedback_grid(), 18.2, 20.0, [0, 2.0, 4.0, 0], 2, {"FB": 18.11})

cs, cc, cb = flipped(capacitor("DRV", "VSS", 36.5)), flipped(capacitor("OUT", "VSS", 40)), capacitor("IN", "DRV", 7.38)
pair_a = mos_row(with_taps([m1, m2, m2, m1, m1, m2, m2, m1, mk1, mk2]), P, "TAIL")
pair_b = mos_row(with_taps([m2, m1, m1, m2, m2, m1, m1, m2, mk2, mk1]), P, "TAIL")
sinks = [mos_row(with_taps(order), N, "VSS")
         for order in ([mn1, mn2, mn2, mn1], [mn2, mn1, mn1, mn2], [mn1, mn2, mn2, mn1])]
bias_n = mos_row(with_taps([("mos", 7, 8, 2, "IB", "IB", "VSS"), ("mos", 7, 8, 1, "PB", "IB", "VSS"),
                            ("mos", 1, 6, 1, "CN", "CN", "VSS"), ("mos", 3.5, 8, 1, "CP", "IB", "VSS"),
                            ("mos", 20, 2, 2, "OUT", "CN", "F1"), ("mos", 20, 2, 2, "X", "CN", "F2")]), N, "VSS")
bias_p = mos_row(with_taps([mpt, mpt, ("mos", 7, 4, 1, "PB", "PB", "AVDD"), ("mos", 3.5, 4, 1, "CN", "PB", "AVDD"),
                            ("mos", 2, 2, 1, "CP", "CP", "AVDD"), ("mos", 20, 1, 2, "X", "CP", "P3"),
                            ("mos", 20, 1, 2, "OUT", "CP", "P4")]), P, "AVDD")
mirror = mos_row(with_taps([mpt, mpt, mp3, mp4, mp4, mp3]), P, "AVDD")
switches = row_of([mos_row(with_taps(switch_n[::-1]), N, "VSS"), mos_row(with_taps(switch_p[::-1]), P, "AVDD")])

# two columns, rows listed from the bottom, with the spines between them. the capacitors have their own
# channels on metal4 and metal5, so they are stacked over the transistors. the canceller and cb, whose bottom
# plates switch, lie over the resistors and the bias row with their pins facing down, and the input pair
# lies under cs and cc, whose bottom plates are vss.

LEFT = [switches, bias_n] + sinks + [mirror]
RIGHT = [resistor_chain(123, 3), bias_p, pair_b, pair_a]
LEFT_CAPS = [flipped(feedback)]
RIGHT_CAPS = [row_of([cb, canceller]), row_of([cs, cc])]


def edge_first(nets):
    # in takes the track nearest its own pins, then a free track, then vss
    if "IN" in nets:
        nets = nets | {""}
    return sorted(nets, key=lambda net: ({"IN": 0, "": 1, "VSS": 2}.get(net, 3), net))


left, left_reach, *_ = column(LEFT, -1, M2, order=edge_first)
right, right_reach, _, right_origins, _ = column(RIGHT, 1, M2, order=edge_first)
left_caps, reach, *_ = column(LEFT_CAPS, -1, M4, order=edge_first)
left_reach.update(reach)
right_caps, reach, _, cap_origins, caps_top = column(RIGHT_CAPS, 1, M4, order=edge_first)
right_reach.update(reach)

# vss and then in take the last spines, and the place after in stays free
spine_x, spans, offset = spines(left_reach, right_reach, alone=("VSS", "IN"), gap_after=("IN",))
chip = Block()
for part, dx in ((left, 0), (left_caps, 0), (right, offset), (right_caps, offset)):
    chip.add(part, dx, 0)
draw_spines(chip, spine_x, spans, left_reach, right_reach, offset)

# the pins and top channel of cs and cc cross pair_a, so a vss plate on metal3 covers that band across the
# whole row, both halves alike. it is tied through vias under the bottom plates' pins.
pair_box = pair_a.bbox().moved(offset + right_origins[-1][0], right_origins[-1][1])
cap_pins = [(net, x + offset + cap_origins[-1][0], y + cap_origins[-1][1]) for net, x, y, _ in RIGHT_CAPS[-1].pins]
low, high = min(y for _, _, y in cap_pins) - 1.0, caps_top + 0.3
assert pair_box.bottom + 1.0 < low and high < pair_box.top - 1.0
chip.box(METALS[M3], pair_box.left + 0.3, low, pair_box.right - 0.3, high)
for net, x, y in cap_pins:
    if net == "VSS":
        chip.square(VIAS[M3][0], x, y, 0.19)

PORTS = "AVDD VSS IN OUT FB VREF IB RST RSTB CFEN0 CFEN1 CFEN2 CAN CANB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VPOS VCAL".split()
write("integrator", chip, [(net, spine_x[net], sum(spans[net]) / 2) for net in PORTS], sys.argv[1])
