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


def row(top, channel, devices, model, x, y, mirror=False):
    """Devices left to right from x, 1 um apart; returns the right end and the tallest diffusion."""
    tallest = 0
    for name, width, length, columns, gates, *dummies in devices:
        cell, pins, (left, right) = fingers(name, model, width, length, columns, gates, bool(dummies))
        x -= left
        place(top, cell, x, y, mirror_y=mirror)
        for net, pin_x, pin_y in pins:
            channel.connect(net, x + pin_x, y - pin_y if mirror else y + pin_y)
        x += right + 1.0
        tallest = max(tallest, width)
    return x - 1.0, tallest


def clashes(stubs):
    """Stubs of two nets too close, and two vias of one net that would merge on its trunk."""
    found = []
    for index, (net, x, y0, y1) in enumerate(stubs):
        for other, other_x, other_y0, other_y1 in stubs[index + 1:]:
            if other == net and abs(other_x - x) < 0.5:
                found.append(f"{net} vias at x = {x:.2f} and {other_x:.2f} merge")
            elif other != net and abs(other_x - x) < 0.44 and other_y0 < y1 + 0.15 and y0 < other_y1 + 0.15:
                found.append(f"met2 stubs of {net} and {other} meet at x = {x:.2f}")
    return found


def main(path):
    top = layout.create_cell("mustra_comparator")

    # one channel; the first stage's pmos nets on top, where the second stage has no trunks, so
    # its pmos sit lower and its fast nodes SECOND and P stay short
    nets = ["VSS", "SECOND", "P", "OUTB", "OUT", "A", "VDD", "B", "INP", "INN", "TAIL", "H", "IBIAS"]
    channel = Channel(top, nets, 0.0)
    channel_top = len(nets) * 0.8
    second_top = (nets.index("B") + 1) * 0.8

    # first stage, all lvt
    # input pair interdigitated A A B B B B A A, so both centroids fall in the middle
    pair = ["INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP"]
    pair_columns = ["TAIL", "A", "TAIL", "B", "TAIL", "B", "TAIL", "A", "TAIL"]
    tail_width = 6
    first_stage = [("tail_0", tail_width, 2, ["VDD", "TAIL"], ["IBIAS"]),
                   ("bias", 4, 2, ["VDD", "IBIAS"], ["IBIAS"]),
                   ("tail_1", tail_width, 2, ["TAIL", "VDD"], ["IBIAS"]),
                   ("hysteresis_source", 0.42, 8, ["VDD", "H"], ["IBIAS"]),
                   ("input_pair", 5.0, 0.5, pair_columns, pair, "dummies"),
                   ("hysteresis_switch", 0.42, 0.35, ["A", "H", "B"], ["OUT", "OUTB"])]
    first_y = channel_top + 2.5
    first_end, first_height = row(top, channel, first_stage, "p", 1.5, first_y)
    first_top = first_y + first_height + 1.7
    box(top, LVTN, 1.0, first_y - 0.8, first_end + 0.5, first_top - 0.7)

    # second stage and inverters
    second_x = math.ceil(first_end * 10) / 10 + 2.5
    second_y = second_top + 2.5
    second_stage = [("second_load", 3.0, 0.75, ["SECOND", "VDD", "P", "VDD", "SECOND"], ["P"] * 4),
                    ("inverter_1p", 0.84, 0.15, ["OUTB", "VDD"], ["SECOND"]),
                    ("inverter_2p", 1.0, 0.15, ["VDD", "OUT"], ["OUTB"])]
    second_end, second_height = row(top, channel, second_stage, "p", second_x + 1.0, second_y)
    second_top_y = second_y + second_height + 1.7

    # nmos below the channel, mirrored so the pins face it
    # loads and cross pair in one diffusion, symmetric about its middle, under the input pair;
    # the second-stage mirrors under their loads
    nmos_y = -2.5
    load = [("load", 0.75, 0.75, ["A", "VSS", "A", "VSS", "B", "VSS", "B"], ["B", "A", "A", "B", "B", "A"])]
    mirrors = [("mirror", 1.5, 0.75, ["SECOND", "VSS", "P", "VSS", "SECOND"], ["A", "B", "B", "A"]),
               ("inverter_1n", 0.42, 0.15, ["OUTB", "VSS"], ["SECOND"]),
               ("inverter_2n", 0.42, 0.15, ["VSS", "OUT"], ["OUTB"])]
    # both starts were searched for in 0.05 um steps, so that no two stubs of different nets meet
    _, load_height = row(top, channel, load, "n", 26.9, nmos_y, mirror=True)
    nmos_end, mirror_height = row(top, channel, mirrors, "n", second_x + 3.55, nmos_y, mirror=True)
    nmos_bottom = nmos_y - max(load_height, mirror_height) - 1.7

    # wells and tap rings
    right_edge = math.ceil(max(second_end, nmos_end) * 10) / 10 + 1.0
    ring(top, TAP, PSDM, 0.0, nmos_bottom, right_edge, -0.8)
    square(top, VIA1, right_edge - 0.6, -0.8 + 0.205, 0.15)
    channel.connect("VSS", right_edge - 0.6, -0.8 + 0.205)
    for x0, x1, y0, y1 in ((0.0, second_x - 1.5, channel_top + 0.8, first_top),
                           (second_x, right_edge, second_top + 0.8, second_top_y)):
        ring(top, TAP, NSDM, x0, y0, x1, y1)
        box(top, NWELL, x0 - 1.0, y0 - 1.01, x1 + 1.0, y1 + 1.01)
        square(top, VIA1, x1 - 0.6, y0 - 0.205, 0.15)
        channel.connect("VDD", x1 - 0.6, y0 - 0.205)
    for clash in clashes(channel.stubs):
        raise SystemExit(clash)
    channel.draw()

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mustra_comparator.gds")
