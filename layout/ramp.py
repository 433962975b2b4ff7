import sys

from draw import (M1, M2, M3, M4, M5, METALS, VIAS, STUB, TRACK, SPINE, TRACK_PITCH, SPINE_PITCH, ROW_GAP, Block,
                  common_centroid, mos_row, pcell, resistor, um, unit_array, write)
import pya

P, N, TAP = "p", "n", ("tap",)
UNIT_SIDE, UNIT_PITCH = 14.35, 16.15


def unit(drain):
    if drain == "dummy":
        return ("mos", 3, 12, 1, "AVDD", "AVDD", "AVDD")
    return ("mos", 3, 12, 1, drain, "GB", "AVDD")


def mirror_rows():
    # five by seven places, the output unit in the middle and two dummies in opposite corners
    places = {(column, row): "DIN" for column in range(5) for row in range(7)}
    places[2, 3] = "DOUT"
    places[0, 0] = places[4, 6] = "dummy"
    rows = []
    for row in range(7):
        units = [unit("dummy")] + [unit(places[column, row]) for column in range(5)] + [unit("dummy")]
        # a tap after every one or two units keeps each p+ within 20 um of one (LU.a)
        order = [TAP, units[0], TAP, units[1], units[2], TAP, units[3], TAP, units[4], units[5], TAP, units[6], TAP]
        rows.append(mos_row(order, P, "AVDD"))
    return rows


def stack_rows(rows):
    """Rows from the bottom, right-aligned, with a channel of metal3 tracks between each two, one track a net."""
    part, channels, placed, y = Block(), [], [], 0.0
    width = max(row.bbox().width() for row in rows)
    for index in range(len(rows) + 1):
        below = {pin[0] for pin in rows[index - 1].pins if pin[3]} if index else set()
        above = {pin[0] for pin in rows[index].pins if not pin[3]} if index < len(rows) else set()
        nets = sorted(below - above) + sorted(below & above) + sorted(above - below)
        channels.append({net: y + 0.6 + k * TRACK_PITCH for k, net in enumerate(nets)})
        if nets:
            y += max(ROW_GAP, 1.2 + TRACK_PITCH * (len(nets) - 1))
        if index < len(rows):
            box = rows[index].bbox()
            start = len(part.pins)
            part.add(rows[index], width - box.right, y - box.bottom)
            placed += [(pin, index) for pin in part.pins[start:]]
            y += box.height()

    tracks = {}
    for (net, x, pin_y, up), index in placed:
        track_y = channels[index + 1 if up else index][net]
        part.box(METALS[M2], x - STUB / 2, min(pin_y, track_y) - 0.15, x + STUB / 2, max(pin_y, track_y) + 0.15)
        part.square(VIAS[M2][0], x, track_y, 0.19)
        low, high = tracks.get((net, track_y), (x, x))
        tracks[net, track_y] = (min(low, x), max(high, x))
    return part, tracks


def shift(tracks, dx, dy):
    return {(net, y + dy): (low + dx, high + dx) for (net, y), (low, high) in tracks.items()}


def track_of(tracks, net):
    return next(key for key in tracks if key[0] == net)


def ground_bridges(block, grid, side, pitch):
    # metal5 joins the grounded bottom plates of the ramp units to the dummy ring, which unit_array ties to vss
    ground = {"dummy", "VSS"}
    for j, row in enumerate(grid):
        for i, net in enumerate(row):
            x, y = i * pitch, j * pitch
            if i + 1 < len(row) and {net, row[i + 1]} <= ground and {net, row[i + 1]} != {"dummy"}:
                block.box(METALS[M5], x + side, y - 0.6, x + pitch, y + side + 0.6)
            if j + 1 < len(grid) and {net, grid[j + 1][i]} <= ground and {net, grid[j + 1][i]} != {"dummy"}:
                block.box(METALS[M5], x - 0.6, y + side, x + side + 0.6, y + pitch)


def port_pad(block, x, y):
    # a metal4 pad over a metal3 track, for the label
    block.square(VIAS[M3][0], x, y, 0.19)
    block.square(METALS[M4], x, y, 0.4)


# current source: the resistor, the cascodes, then the mirror

MCI = ("mos", 8, 1, 8, "GB", "IB", "DIN")
MCO = ("mos", 2, 1, 1, "OUT", "IB", "DOUT")
source_rows = [resistor(40, "GB", "IB"), mos_row([TAP, MCI, MCO, TAP], P, "AVDD")] + mirror_rows()
source, source_tracks = stack_rows(source_rows)
source_right = source.bbox().right

# ramp capacitor: cs is the second unit of the bottom row, the ramp node leaves under the first

pairs = {(column, row): "VSS" for column in range(4) for row in range(3)}
pairs[1, 0] = "BP"
grid = common_centroid(4, 3, pairs)
caps = unit_array(grid, UNIT_SIDE, UNIT_PITCH, [UNIT_SIDE / 2] * 5, 1)
ground_bridges(caps, grid, UNIT_SIDE, UNIT_PITCH)
centre = UNIT_SIDE / 2
out_x, step_x, ground_x = UNIT_PITCH + centre, 2 * UNIT_PITCH + centre, 5 * UNIT_PITCH + centre
caps.stack(ground_x, -0.3, M4, M5)

# reset switches, the reset level on the left, the step plate's pull-down on the right

MSR = ("mos", 1, 0.45, 1, "VRAMP0", "RRST", "OUT")
MBU = ("mos", 1, 0.45, 1, "BP", "RRST", "VRAMP0")
MBD = ("mos", 0.5, 4, 1, "VSS", "RRSTB", "BP")
switches, switch_tracks = stack_rows([mos_row([TAP, MSR, MBU, MBD, TAP], N, "VSS")])

# floorplan: the source column on the left with its spines, the capacitor over the switches on the right

spine_nets = ["AVDD", "IB", "GB", "DIN", "DOUT", "OUT"]
spine_x = {net: source_right + 1.0 + k * SPINE_PITCH for k, net in enumerate(spine_nets)}
caps_x = spine_x["OUT"] + 2.5 - caps.bbox().left
msr_source = min(x for net, x, _, up in switches.pins if net == "OUT")
switch_x = caps_x + out_x + 0.8 - msr_source
switch_tracks = shift(switch_tracks, switch_x, 0)
caps_y = switches.bbox().top + 1.5 - caps.bbox().bottom

chip = Block()
chip.add(source, 0, 0)
chip.add(switches, switch_x, 0)
chip.add(caps, caps_x, caps_y)

# ramp node: from the cascode's track down its spine, then under the switches to the exit of the capacitor
out_track = track_of(switch_tracks, "OUT")
switch_tracks[out_track] = (spine_x["OUT"], max(switch_tracks[out_track][1], caps_x + out_x))
source_tracks[("OUT", out_track[1])] = (spine_x["OUT"], spine_x["OUT"])
chip.box(METALS[M4], caps_x + out_x - SPINE / 2, out_track[1] - 0.3, caps_x + out_x + SPINE / 2, caps_y - 2.3)
chip.square(VIAS[M3][0], caps_x + out_x, out_track[1], 0.19)

for (net, y), (low, high) in source_tracks.items():
    x = spine_x[net]
    chip.box(METALS[M3], min(low, x) - 0.15, y - TRACK / 2, max(high, x) + 0.15, y + TRACK / 2)
    chip.square(VIAS[M3][0], x, y, 0.19)
spans = {}
for net, y in source_tracks:
    low, high = spans.get(net, (y, y))
    spans[net] = min(low, y), max(high, y)
for net, (low, high) in spans.items():
    chip.box(METALS[M4], spine_x[net] - SPINE / 2, low - 0.3, spine_x[net] + SPINE / 2, high + 0.3)

# the step plate rises on metal4 under a dummy, whose grounded plates shield it from the ramp node
for net, x, top in (("BP", caps_x + step_x, caps_y + UNIT_PITCH - 0.3), ("VSS", caps_x + ground_x, caps_y - 0.3)):
    key = track_of(switch_tracks, net)
    low, high = switch_tracks[key]
    switch_tracks[key] = (min(low, x), max(high, x))
    chip.box(METALS[M4], x - SPINE / 2, key[1] - 0.3, x + SPINE / 2, top + 0.2)
    chip.square(VIAS[M3][0], x, key[1], 0.19)

for key, (low, high) in switch_tracks.items():
    switch_tracks[key] = low, max(high, low + 0.6)
for (net, y), (low, high) in switch_tracks.items():
    chip.box(METALS[M3], low - 0.15, y - TRACK / 2, high + 0.15, y + TRACK / 2)

# port labels
labels = [(net, spine_x[net], sum(spans[net]) / 2) for net in ("AVDD", "IB", "OUT")]
labels.append(("VSS", caps_x + ground_x, caps_y - 2.0))
for net, end in (("RRST", 0), ("RRSTB", 1), ("VRAMP0", 0)):
    key = track_of(switch_tracks, net)
    x = switch_tracks[key][end]
    port_pad(chip, x, key[1])
    labels.append((net, x, key[1]))

write("ramp", chip, labels, sys.argv[1])
