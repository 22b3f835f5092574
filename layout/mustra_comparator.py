import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from mustra_core import (COLUMN, DIFF, LI, LICON, LVTN, MCON, MET1, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1,
                         Channel, box, contacts_along, layout, place, ring, square)


def fingers(name, model, width, length, columns, gates, dummies=False):
    """One diffusion of fingers between the listed columns. The first gate net is joined by a poly bar
    above the diffusion and brought out on the left, a second one by a bar below it on li, brought out
    on the right. Dummies at both ends are shorted to the end columns.
    Returns the cell, its pins [(net, x, y of the via)] and its extent in x."""
    cell = layout.create_cell(name)
    step = COLUMN + length
    first = step if dummies else 0
    count = len(gates) + (2 if dummies else 0)
    right = count * step + COLUMN
    box(cell, DIFF, 0, 0, right, width)
    box(cell, NSDM if model == "n" else PSDM, -0.125, -0.125, right + 0.125, width + 0.125)
    nets = [columns[0]] + columns + [columns[-1]] if dummies else columns
    pins = []
    for index, net in enumerate(nets):
        x = index * step + COLUMN / 2
        for y in contacts_along(width):
            square(cell, LICON, x, y, 0.17)
            square(cell, MCON, x, y, 0.17)
        reach = width + 0.63 if dummies and index in (0, len(nets) - 1) else width + 0.1
        box(cell, LI, x - 0.085, -0.1, x + 0.085, reach)
        box(cell, MET1, x - 0.13, -1.15, x + 0.13, width)
        square(cell, VIA1, x, -0.975, 0.15)
        pins.append((net, x, -0.975))

    # gates: top bar, bottom bar on li
    top_net = gates[0]
    bottom_net = next((net for net in gates if net != top_net), None)
    top, bottom = [], []
    for index, net in enumerate(gates):
        x0 = first + COLUMN + index * step
        centre = x0 + length / 2
        if net == top_net:
            box(cell, POLY, x0, -0.13, x0 + length, width + 0.35)
            top.append(centre)
        else:
            box(cell, POLY, x0, -0.35, x0 + length, width + 0.13)
            bottom.append(centre)
    for centres, y, bar in ((top, width + 0.525, (width + 0.35, width + 0.70)), (bottom, -0.525, (-0.70, -0.35))):
        if not centres:
            continue
        x0, x1 = min(centres[0] - 0.165, centres[0] - length / 2), max(centres[-1] + 0.165, centres[-1] + length / 2)
        box(cell, POLY, x0, bar[0], x1, bar[1])
        box(cell, NPC, x0 - 0.02, bar[0] - 0.01, x1 + 0.02, bar[1] + 0.01)
        for x in centres:
            square(cell, LICON, x, y, 0.17)
    box(cell, LI, top[0] - 0.165, width + 0.42, top[-1] + 0.165, width + 0.63)
    for x in top:
        square(cell, MCON, x, width + 0.525, 0.17)
    left_pin = -0.775
    box(cell, MET1, left_pin - 0.175, width + 0.395, top[-1] + 0.145, width + 0.655)
    square(cell, VIA1, left_pin, width + 0.525, 0.15)
    pins.append((top_net, left_pin, width + 0.525))
    extent = [left_pin - 0.2, right]
    if bottom:
        right_pin = right + 0.775
        box(cell, LI, bottom[0] - 0.165, -0.63, right_pin + 0.165, -0.42)
        square(cell, MCON, right_pin, -0.525, 0.17)
        box(cell, MET1, right_pin - 0.16, -0.675, right_pin + 0.16, -0.375)
        square(cell, VIA1, right_pin, -0.525, 0.15)
        pins.append((bottom_net, right_pin, -0.525))
        extent[1] = right_pin + 0.2

    # shorted dummies, gate to the end column on li
    if dummies:
        for index in (0, count - 1):
            x0 = COLUMN + index * step
            centre = x0 + length / 2
            box(cell, POLY, x0, -0.13, x0 + length, width + 0.70)
            square(cell, LICON, centre, width + 0.525, 0.17)
            column = COLUMN / 2 if index == 0 else right - COLUMN / 2
            box(cell, LI, min(column - 0.085, centre - 0.165), width + 0.42, max(column + 0.085, centre + 0.165), width + 0.63)
        box(cell, NPC, COLUMN - 0.02, width + 0.34, right - COLUMN + 0.02, width + 0.71)
    return cell, pins, extent


def main(path):
    top = layout.create_cell("mustra_comparator")

    # channel order: nmos nets below, pmos nets above
    nets = ["VSS", "SECOND", "P", "OUTB", "OUT", "A", "B", "INP", "INN", "TAIL", "H", "IBIAS", "VDD"]
    channel_y = 0.0
    channel = Channel(top, nets, channel_y)
    channel_top = channel_y + len(nets) * 0.8

    # pmos row above the channel; the lvt devices first, under one lvtn region
    # input pair interdigitated A A B B B B A A, so both centroids fall in the middle
    pair = ["INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP"]
    pair_columns = ["TAIL", "A", "TAIL", "B", "TAIL", "B", "TAIL", "A", "TAIL"]
    # tail and bias as tail, bias, tail; the tail is the comparator's speed
    tail_width = 4
    row_p = channel_top + 3.0
    pmos = [("input_pair", 5.0, 0.5, pair_columns, pair, True),
            ("tail_0", tail_width, 2, ["VDD", "TAIL"], ["IBIAS"], False),
            ("bias", 4, 2, ["VDD", "IBIAS"], ["IBIAS"], False),
            ("tail_1", tail_width, 2, ["TAIL", "VDD"], ["IBIAS"], False),
            ("hysteresis_source", 0.42, 8, ["VDD", "H"], ["IBIAS"], False),
            ("hysteresis_switch", 0.42, 0.35, ["A", "H", "B"], ["OUT", "OUTB"], False),
            None,
            ("second_load", 3.0, 0.75, ["P", "VDD", "SECOND"], ["P", "P"], False),
            ("inverter_1p", 0.84, 0.5, ["OUTB", "VDD"], ["SECOND"], False),
            ("inverter_2p", 1.0, 0.15, ["VDD", "OUT"], ["OUTB"], False)]
    x = 1.5
    lvt_end = None
    top_y = 0
    for entry in pmos:
        if entry is None:
            lvt_end = x - 1.2
            x += 1.0
            continue
        name, width, length, columns, gates, dummies = entry
        cell, pins, (left, right) = fingers(name, "p", width, length, columns, gates, dummies)
        x -= left
        place(top, cell, x, row_p)
        for net, px, py in pins:
            channel.connect(net, x + px, row_p + py)
        x += right + 1.0
        top_y = max(top_y, width + 0.70)
    p_end = x - 1.0
    box(top, LVTN, 1.0, row_p - 0.8, lvt_end, row_p + top_y + 0.3)

    # nmos row below, mirrored so the pins face the channel
    # loads, cross pair and second-stage mirrors in one diffusion, symmetric about its middle
    load_columns = ["A", "VSS", "SECOND", "VSS", "A", "VSS", "B", "VSS", "P", "VSS", "B"]
    load_gates = ["B", "A", "A", "A", "A", "B", "B", "B", "B", "A"]
    row_n = channel_y - 3.0
    nmos = [("load", 0.75, 0.75, load_columns, load_gates),
            ("inverter_1n", 0.42, 0.5, ["OUTB", "VSS"], ["SECOND"]),
            ("inverter_2n", 0.42, 0.15, ["VSS", "OUT"], ["OUTB"])]
    x = 2.4
    for name, width, length, columns, gates in nmos:
        cell, pins, (left, right) = fingers(name, "n", width, length, columns, gates)
        x -= left
        place(top, cell, x, row_n, mirror_y=True)
        for net, px, py in pins:
            channel.connect(net, x + px, row_n - py)
        x += right + 1.0
    n_end = x - 1.0

    # wells and tap rings
    right_edge = math.ceil(max(p_end, n_end) * 10) / 10 + 1.0
    ring(top, TAP, PSDM, 0.0, row_n - 2.0, right_edge, channel_y - 0.8)
    square(top, VIA1, right_edge - 0.6, channel_y - 0.8 + 0.205, 0.15)
    channel.connect("VSS", right_edge - 0.6, channel_y - 0.8 + 0.205)
    ring(top, TAP, NSDM, 0.0, channel_top + 0.8, right_edge, row_p + top_y + 1.0)
    box(top, NWELL, -1.0, channel_top + 0.8 - 0.41 - 0.6, right_edge + 1.0, row_p + top_y + 1.0 + 0.41 + 0.6)
    square(top, VIA1, right_edge - 0.6, channel_top + 0.8 - 0.205, 0.15)
    channel.connect("VDD", right_edge - 0.6, channel_top + 0.8 - 0.205)
    channel.draw()
    # two vias of one net on a trunk must not merge
    for index, (net, x, _, _) in enumerate(channel.stubs):
        for other, other_x, _, _ in channel.stubs[index + 1:]:
            if other == net and abs(other_x - x) < 0.5:
                raise SystemExit(f"{net} vias at x = {x:.2f} and {other_x:.2f} merge")

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mustra_comparator.gds")
