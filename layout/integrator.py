import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  (the import registers the SG13_dev library)

ACTIV, GATPOLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [((19, 0), 0.19), ((29, 0), 0.19), ((49, 0), 0.19), ((66, 0), 0.19), ((125, 0), 0.42), ((133, 0), 0.9)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)

STUB, TRACK, SPINE = 0.24, 0.24, 0.3
TRACK_PITCH, SPINE_PITCH = 0.5, 0.7
ROW_GAP, DEVICE_GAP = 3.0, 1.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator")
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def um(value):
    return f"{round(value, 3):g}u"


def pad_size(level, up, down):
    if level == TM2:
        return 2.0
    if level == TM1:
        return 1.9 if up else 1.64
    if level == M5 and up:
        return 0.62
    return 0.4


class Block:
    def __init__(self):
        self.shapes, self.insts, self.pins = [], [], []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, pya.DBox(x1, y1, x2, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def inst(self, cell, trans):
        self.insts.append((cell, trans))

    def stack(self, x, y, low, high):
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, pad_size(level, level < high, level > low))
            if level < high:
                self.square(VIAS[level][0], x, y, VIAS[level][1])

    def pin(self, net, x, y, level, up):
        self.stack(x, y, min(level, M2), max(level, M2))
        self.pins.append((net, x, y, up))

    def bbox(self):
        result = pya.DBox()
        for _, shape in self.shapes:
            result += shape
        for cell, trans in self.insts:
            result += cell.dbbox().transformed(trans)
        return result

    def add(self, other, dx, dy, flip=False):
        sign = -1 if flip else 1
        move = pya.DTrans(dx, dy) * (pya.DTrans(pya.DTrans.M0) if flip else pya.DTrans())
        self.shapes += [(layer, shape.transformed(move)) for layer, shape in other.shapes]
        self.insts += [(cell, move * trans) for cell, trans in other.insts]
        self.pins += [(net, x + dx, sign * y + dy, up != flip) for net, x, y, up in other.pins]


# transistor rows

def mos_row(devices, kind, bulk):
    row, x = Block(), 0.0
    height = max(device[1] for device in devices if device[0] == "mos")
    for device in devices:
        if device[0] == "tap":
            cell = pcell("ntap1" if kind == "p" else "ptap1", w=um(1.0), l=um(height))
            row.inst(cell, pya.DTrans(x, 0))
            row.pin(bulk if kind == "p" else "VSS", x + 0.5, height - 0.2, M1, True)
            x += 1.0 + DEVICE_GAP
            continue
        _, finger, length, fingers, drain, gate, source = device
        name = "pmosHV" if kind == "p" else "nmosHV"
        row.inst(pcell(name, w=um(finger * fingers), l=um(length), ng=fingers), pya.DTrans(x, 0))
        pitch = length + 0.38
        polys = [x + 0.34 + k * pitch for k in range(fingers)]
        for left in polys:
            row.box(GATPOLY, left, -0.75, left + length, -0.1)
            row.square(CONT, left + length / 2, -0.57, 0.16)
        row.box(GATPOLY, polys[0], -0.75, polys[-1] + length, -0.39)
        row.box(METALS[M1], polys[0] - 0.06, -0.7, polys[-1] + length + 0.06, -0.44)
        row.pin(gate, polys[0] + length / 2, -0.57, M1, False)
        for k in range(fingers + 1):
            row.pin(drain if k % 2 else source, x + 0.15 + k * pitch, finger - 0.2, M1, True)
        x += fingers * pitch + 0.3 + DEVICE_GAP
    width = x - DEVICE_GAP
    top_edge = height + 0.62
    row.box(TGO, -0.62, -1.0, width + 0.62, top_edge)
    if kind == "p":
        row.box(NWELL, -0.62, -1.0, width + 0.62, top_edge)
    return row


def with_taps(devices, every=22.0):
    result, run = [("tap",)], 0.0
    for device in devices:
        size = device[3] * (device[2] + 0.38) + 1.3
        if run and run + size > every:
            result.append(("tap",))
            run = 0.0
        result.append(device)
        run += size
    return result + [("tap",)]


# capacitors

def mim(block, x, y, side):
    block.inst(pcell("cmim", w=um(side), l=um(side)), pya.DTrans(x, y))


def top_plate_pin(block, net, x, y, side):
    centre = x + min(1.6, side / 2)
    block.box(METALS[TM1], centre - 0.82, y - 2.4, centre + 0.82, y + 1.2)
    block.pin(net, centre, y - 1.6, TM1, False)


def capacitor(top_net, bottom_net, side):
    block = Block()
    mim(block, 0, 0, side)
    top_plate_pin(block, top_net, 0, 0, side)
    block.pin(bottom_net, side - 1.0, -0.3, M5, False)
    return block


def unit_array(grid, side, pitch, offsets, in_column):
    block = Block()
    columns, rows = len(grid[0]), len(grid)
    centre = side / 2

    def at(i, j):
        return grid[j][i] if 0 <= i < columns and 0 <= j < rows else None

    for j in range(rows):
        for i in range(columns):
            x, y, net = i * pitch, j * pitch, at(i, j)
            mim(block, x, y, side)
            if net != "dummy":
                block.pin(net, x + offsets[j], y - 0.3, M5, False)
            for di, dj in ((1, 0), (0, 1)):
                other = at(i + di, j + dj)
                if other is None or (net == "dummy") != (other == "dummy"):
                    continue
                if di:
                    block.box(METALS[TM1], x + centre, y + centre - 0.82, x + pitch + centre, y + centre + 0.82)
                else:
                    block.box(METALS[TM1], x + centre - 0.82, y + centre, x + centre + 0.82, y + pitch + centre)
                if net == "dummy":
                    if di:
                        block.box(METALS[M5], x + side, y - 0.6, x + pitch, y + side + 0.6)
                    else:
                        block.box(METALS[M5], x - 0.6, y + side, x + side + 0.6, y + pitch)

    # dummies tie to vss below the first column
    block.box(METALS[M5], centre - 0.31, -2.6, centre + 0.31, -0.5)
    block.box(METALS[TM1], centre - 0.82, -2.8, centre + 0.82, centre)
    block.stack(centre, -2.0, M5, TM1)
    block.pin("VSS", centre, -2.0, M5, False)

    # top plates leave on topmetal2 over the dummy row
    x = in_column * pitch + centre
    block.stack(x, pitch + centre, TM1, TM2)
    block.box(METALS[TM2], x - 1.0, -3.6, x + 1.0, pitch + centre + 1.0)
    block.stack(x, -2.6, M5, TM2)
    block.pin("IN", x, -2.6, M5, False)
    return block


def common_centroid(inner_columns, inner_rows, pairs):
    grid = [["dummy"] * (inner_columns + 2) for _ in range(inner_rows + 2)]
    for (c, r), net in pairs.items():
        grid[r + 1][c + 1] = net
    return grid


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


# rows

def row_of(blocks, gap=2.0):
    row, x = Block(), 0.0
    for block in blocks:
        box = block.bbox()
        row.add(block, x - box.left, 0)
        x += box.width() + gap
    return row


def flipped(block):
    result = Block()
    result.add(block, 0, 0, flip=True)
    return result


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
feedback = unit_array(feedback_grid(), 18.2, 20.0, [0, 2.0, 4.0, 0], 2)

rows = [
    resistor_chain(123, 3),
    row_of([flipped(capacitor("DRV", "VSS", 36.5)), flipped(capacitor("OUT", "VSS", 40)),
            flipped(capacitor("IN", "DRV", 7.38)), flipped(canceller)]),
    row_of([mos_row(with_taps(switch_n), N, "VSS"), mos_row(with_taps(switch_p), P, "AVDD")]),
    flipped(feedback),
    mos_row(with_taps([m1, m2, m2, m1, m1, m2, m2, m1, mk1, mk2]), P, "TAIL"),
    mos_row(with_taps([m2, m1, m1, m2, m2, m1, m1, m2, mk2, mk1]), P, "TAIL"),
    mos_row(with_taps([mpt, mpt, mp3, mp4, mp4, mp3]), P, "AVDD"),
    mos_row(with_taps([mpt, mpt, ("mos", 7, 4, 1, "PB", "PB", "AVDD"), ("mos", 3.5, 4, 1, "CN", "PB", "AVDD"),
                       ("mos", 2, 2, 1, "CP", "CP", "AVDD"), ("mos", 20, 1, 2, "X", "CP", "P3"),
                       ("mos", 20, 1, 2, "OUT", "CP", "P4")]), P, "AVDD"),
    mos_row(with_taps([("mos", 7, 8, 2, "IB", "IB", "VSS"), ("mos", 7, 8, 1, "PB", "IB", "VSS"),
                       ("mos", 1, 6, 1, "CN", "CN", "VSS"), ("mos", 3.5, 8, 1, "CP", "IB", "VSS"),
                       ("mos", 20, 2, 2, "OUT", "CN", "F1"), ("mos", 20, 2, 2, "X", "CN", "F2")]), N, "VSS"),
    mos_row(with_taps([mn1, mn2, mn2, mn1]), N, "VSS"),
    mos_row(with_taps([mn2, mn1, mn1, mn2]), N, "VSS"),
    mos_row(with_taps([mn1, mn2, mn2, mn1]), N, "VSS"),
]

# stack rows with a routing channel under each

chip, channels, y = Block(), [], 0.0
for index in range(len(rows) + 1):
    below = sorted({p[0] for p in rows[index - 1].pins if p[3]}) if index else []
    above = sorted({p[0] for p in rows[index].pins if not p[3]}) if index < len(rows) else []
    nets = [(net, True) for net in below] + [(net, False) for net in above]
    tracks = {key: y + 0.6 + k * TRACK_PITCH for k, key in enumerate(nets)}
    channels.append(tracks)
    y += max(ROW_GAP, 1.2 + TRACK_PITCH * max(len(nets) - 1, 0))
    if index < len(rows):
        box = rows[index].bbox()
        chip.add(rows[index], -box.left, y - box.bottom)
        rows[index].placed = len(chip.pins) - len(rows[index].pins), len(chip.pins)
        y += box.height()

# metal2 stubs into metal3 tracks

reach = {}
for index, row in enumerate(rows):
    for net, x, pin_y, up in chip.pins[row.placed[0]:row.placed[1]]:
        track_y = channels[index + 1 if up else index][(net, up)]
        chip.box(METALS[M2], x - STUB / 2, min(pin_y, track_y) - 0.15, x + STUB / 2, max(pin_y, track_y) + 0.15)
        chip.square(VIAS[M2][0], x, track_y, 0.19)
        key = (net, track_y)
        reach[key] = max(reach.get(key, x), x)

# metal4 spines, packed into columns by their spans

spans = {}
for net, track_y in reach:
    low, high = spans.get(net, (track_y, track_y))
    spans[net] = min(low, track_y), max(high, track_y)
columns, column_of = [], {}
# in takes the outermost spine with vss beside it as a shield
outer = ["VSS", "IN"]
for net in sorted(spans, key=lambda n: (outer.index(n) if n in outer else -1, spans[n][0])):
    for k, end in enumerate(columns):
        if end < spans[net][0] - 1.0 and net not in outer:
            columns[k] = spans[net][1]
            column_of[net] = k
            break
    else:
        columns.append(spans[net][1])
        column_of[net] = len(columns) - 1
for net, (low, high) in spans.items():
    x = -1.5 - column_of[net] * SPINE_PITCH
    chip.box(METALS[M4], x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)
    for (other, track_y), right in reach.items():
        if other == net:
            chip.box(METALS[M3], x - 0.15, track_y - TRACK / 2, right + 0.15, track_y + TRACK / 2)
            chip.square(VIAS[M3][0], x, track_y, 0.19)

PORTS = "AVDD VSS IN OUT FB VREF IB RST RSTB CFEN0 CFEN1 CFEN2 CAN CANB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VPOS VCAL".split()
labels = layout.layer(50, 25)
for net in PORTS:
    x = -1.5 - column_of[net] * SPINE_PITCH
    top.shapes(labels).insert(pya.DText(net, x, sum(spans[net]) / 2))

for layer, shape in chip.shapes:
    top.shapes(layout.layer(*layer)).insert(shape)
for cell, trans in chip.insts:
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
box = top.dbbox()
print(f"integrator {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
