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
TRACK_PITCH, SPINE_PITCH = 0.45, 0.55
ROW_GAP, DEVICE_GAP = 3.0, 1.0

layout = pya.Layout()
layout.dbu = 0.001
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
    def __init__(self, floor=M2):
        self.shapes, self.insts, self.pins, self.floor = [], [], [], floor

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
        self.stack(x, y, min(level, self.floor), max(level, self.floor))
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
    block = Block(M4)
    mim(block, 0, 0, side)
    top_plate_pin(block, top_net, 0, 0, side)
    block.pin(bottom_net, side - 1.0, -0.3, M5, False)
    return block


def unit_array(grid, side, pitch, offsets, in_column, sides=None):
    block = Block(M4)
    sides = sides or {}
    columns, rows = len(grid[0]), len(grid)
    centre = side / 2

    def at(i, j):
        return grid[j][i] if 0 <= i < columns and 0 <= j < rows else None

    for j in range(rows):
        for i in range(columns):
            x, y, net = i * pitch, j * pitch, at(i, j)
            mim(block, x, y, sides.get(net, side))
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


# channel routing

def column(rows, side, level, start=0.0, keep_out=(), order=sorted):
    # rows stacked from start, each pin on its own track in the channel it faces. side -1 ends the rows
    # at x 0 and side 1 starts them there. order sorts a channel's nets outwards from the row edge, and
    # pins of keep_out nets get no track but come back in kept as (x, y, row).
    part, channels, pins, origins, y = Block(), [], [], [], start
    for index in range(len(rows) + 1):
        below = order({p[0] for p in rows[index - 1].pins if p[3]} - set(keep_out)) if index else []
        above = order({p[0] for p in rows[index].pins if not p[3]} - set(keep_out))[::-1] if index < len(rows) else []
        nets = [(net, True) for net in below] + [(net, False) for net in above]
        channels.append({key: y + 0.6 + k * TRACK_PITCH for k, key in enumerate(nets)})
        y += max(ROW_GAP, 1.2 + TRACK_PITCH * max(len(nets) - 1, 0))
        if index < len(rows):
            box = rows[index].bbox()
            first = len(part.pins)
            origins.append((-box.right if side < 0 else -box.left, y - box.bottom))
            part.add(rows[index], *origins[-1])
            pins += [(pin, index) for pin in part.pins[first:]]
            y += box.height()

    # stubs into tracks one level up
    reach, kept = {}, []
    for (net, x, pin_y, up), index in pins:
        if net in keep_out:
            kept.append((x, pin_y, index))
            continue
        track_y = channels[index + 1 if up else index][(net, up)]
        part.box(METALS[level], x - STUB / 2, min(pin_y, track_y) - 0.15, x + STUB / 2, max(pin_y, track_y) + 0.15)
        part.square(VIAS[level][0], x, track_y, 0.19)
        reach[net, track_y, level + 1] = max(reach.get((net, track_y, level + 1), side * x), side * x)
    return part, reach, kept, origins, y


def spines(left_reach, right_reach, alone=("VSS",), gap_after=()):
    # one metal4 spine a net between the two columns. nets in alone take the last spines, one each in
    # that order, and each net in gap_after leaves the next spine empty.
    # a net whose track comes from the left at the height of another net's track from the right must
    # take the spine further left, or the two tracks would overlap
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
        if net in alone:
            return 3 + alone.index(net), spans[net][0]
        return (net in right_nets) + (net not in left_nets), spans[net][0]

    columns, column_of = [], {}
    while len(column_of) < len(spans):
        net = min((n for n in spans if n not in column_of and after[n] <= set(column_of)), key=rank)
        low, high = spans[net]
        k = max((column_of[other] + 1 for other in after[net]), default=0)
        if net in alone:
            k = len(columns)
        while k < len(columns) and (columns[k] is None or any(low < end + 1.0 and high > start - 1.0
                                                              for start, end in columns[k])):
            k += 1
        if k == len(columns):
            columns.append(None if net in alone else [])
        if net in gap_after:
            columns.append(None)
        if columns[k] is not None:
            columns[k].append(spans[net])
        column_of[net] = k
    spine_x = {net: 1.5 + k * SPINE_PITCH for net, k in column_of.items()}
    return spine_x, spans, 3.0 + (len(columns) - 1) * SPINE_PITCH


def draw_spines(block, spine_x, spans, left_reach, right_reach, offset):
    for net, (low, high) in spans.items():
        block.box(METALS[M4], spine_x[net] - SPINE / 2, low - 0.3, spine_x[net] + SPINE / 2, high + 0.3)
    for reach, sign, dx in ((left_reach, -1, 0), (right_reach, 1, offset)):
        for (net, track_y, level), far in reach.items():
            x, end = spine_x[net], sign * far + dx
            block.box(METALS[level], min(x, end) - 0.15, track_y - TRACK / 2, max(x, end) + 0.15, track_y + TRACK / 2)
            block.square(VIAS[min(level, M4)][0], x, track_y, 0.19)


def resistor(length, left, right):
    block = Block()
    block.inst(pcell("rppd", w=um(0.5), l=um(length), b="0"), pya.DTrans(3, False, 0, 0.5))
    block.pin(left, -0.28, 0.25, M1, True)
    block.pin(right, length + 0.28, 0.25, M1, True)
    return block


def write(name, block, labels, path):
    top = layout.create_cell(name)
    text = layout.layer(50, 25)
    for net, x, y in labels:
        top.shapes(text).insert(pya.DText(net, x, y))
    for layer, shape in block.shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    for cell, trans in block.insts:
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"{name} {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
